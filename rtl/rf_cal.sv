// Sense timing calibration controller for the register file.
module rf_cal (
  input  logic        clk,
  input  logic        train,
  input  logic [15:0] rdata_a,
  input  logic [15:0] rdata_b,
  input  logic        flag_a,     // port A sense enable fired
  input  logic        flag_b,     // port B sense enable fired
  output logic        busy,
  output logic        wen,
  output logic [3:0]  raddr_a,
  output logic [3:0]  raddr_b,
  output logic [3:0]  waddr,
  output logic [15:0] wdata,
  output logic [3:0]  code,
  output logic [4:0]  threshold,  // lowest passing code, 16 if none
  output logic        done
);

  localparam logic [15:0] REFERENCE = 16'hA53C;
  localparam logic [3:0]  WORD_TRUE = 4'd15;
  localparam logic [3:0]  WORD_COMPLEMENT = 4'd14;
  localparam logic [3:0]  CODE_SAFE = 4'd15;
  localparam logic [3:0]  CODE_FIRST = 4'd8;

  typedef enum logic [2:0] {
    START            = 3'd0,
    WRITE_TRUE       = 3'd1,
    WRITE_COMPLEMENT = 3'd2,
    READ_STRAIGHT    = 3'd3,
    READ_CROSSED     = 3'd4,
    FINISHED         = 3'd5
  } state_t;

  // Keep the binary encoding so that synthesis does not recode the unused states.
  (* fsm_encoding = "none" *)
  state_t     state;
  logic       train_meta;
  logic       train_sync;
  logic [1:0] trial;

  // TRAIN SYNCHRONISER
  always_ff @(negedge clk) begin
    train_meta <= train;
    train_sync <= train_meta;
  end

  // READ CAPTURE
  // The read words and flags are only registered at the end of the high
  // phase, so that a trial at code 15 has the whole phase to deliver its data.
  // They are compared in the low phase that follows.
  logic [15:0] word_a;
  logic [15:0] word_b;
  logic        fired_a;
  logic        fired_b;

  always_ff @(negedge clk) begin
    word_a <= rdata_a;
    word_b <= rdata_b;
    fired_a <= flag_a;
    fired_b <= flag_b;
  end

  // READ CHECK
  logic       straight_error;
  logic       crossed_error;
  logic       late;
  logic       step_up;
  logic [3:0] step;
  logic       pending;         // the last trial's crossed read is still to be applied
  logic       up_unless_late;  // the straight read failed in time, so only lateness can hold the code down
  logic       up_if_error;     // the straight read passed in time, so a crossed error moves the code up
  logic [3:0] code_held;
  logic [3:0] code_up;         // code if the trial moves up, while pending
  logic [4:0] threshold_held;
  logic [4:0] threshold_up;

  assign straight_error = (word_a != REFERENCE) || (word_b != ~REFERENCE);
  assign crossed_error = (word_a != ~REFERENCE) || (word_b != REFERENCE);
  assign late = !fired_a || !fired_b;
  assign step = 4'd4 >> trial;

  // A late trial moves the code down like a clean one, because its data is
  // stale. The straight read is judged a cycle ahead, so in the low phase
  // after the crossed read only its compare and flags remain.
  assign step_up = (up_unless_late || (up_if_error && crossed_error)) && !late;

  // While a trial is pending, the held registers carry its outcome for a
  // move down and the up registers its outcome for a move up. The choice is
  // registered at the next falling edge, when the captured words move on.
  assign code = step_up ? code_up : code_held;
  assign threshold = step_up ? threshold_up : threshold_held;

  function automatic logic [3:0] applied(input logic [4:0] found);
    applied = found >= 5'd14 ? CODE_SAFE : found[3:0] + 4'd1;
  endfunction

  // SEARCH
  // Training takes ten cycles from the first falling edge that sees the
  // synchronised train low. That edge sets up the first write, and the tenth
  // falling edge after it applies the final code and clears busy.
  always_ff @(negedge clk) begin
    if (train_sync || state == START) begin
      if (train_sync)
        state <= START;
      else
        state <= WRITE_TRUE;
      code_held <= CODE_SAFE;
      code_up <= CODE_SAFE;
      threshold_held <= '0;
      threshold_up <= '0;
      trial <= '0;
      pending <= 1'b0;
      up_unless_late <= 1'b0;
      up_if_error <= 1'b0;
    end else begin
      case (state)
        WRITE_TRUE: state <= WRITE_COMPLEMENT;

        WRITE_COMPLEMENT: begin
          code_held <= CODE_FIRST;
          state <= READ_STRAIGHT;
        end

        READ_STRAIGHT: begin
          if (pending) begin
            code_held <= code;
            trial <= trial + 2'd1;
          end
          pending <= 1'b0;
          up_unless_late <= 1'b0;
          up_if_error <= 1'b0;
          state <= READ_CROSSED;
        end

        // The straight read was captured a cycle ago and is judged now.
        READ_CROSSED: begin
          pending <= 1'b1;
          up_unless_late <= straight_error && !late;
          up_if_error <= !late;
          if (trial == 2'd3) begin
            code_held <= applied({1'b0, code_held});
            code_up <= applied({1'b0, code_held} + 5'd1);
            threshold_held <= {1'b0, code_held};
            threshold_up <= {1'b0, code_held} + 5'd1;
            state <= FINISHED;
          end else begin
            code_held <= code_held - step;
            code_up <= code_held + step;
            state <= READ_STRAIGHT;
          end
        end

        FINISHED: begin
          if (pending) begin
            code_held <= code;
            threshold_held <= threshold;
          end
          pending <= 1'b0;
          up_unless_late <= 1'b0;
          up_if_error <= 1'b0;
          state <= FINISHED;
        end

        default: state <= START;
      endcase
    end
  end

  // OUTPUT DECODE
  always_comb begin
    busy = state != FINISHED;
    done = state == FINISHED;
    wen = 1'b0;
    waddr = '0;
    wdata = '0;
    raddr_a = '0;
    raddr_b = '0;

    case (state)
      WRITE_TRUE: begin
        wen = 1'b1;
        waddr = WORD_TRUE;
        wdata = REFERENCE;
      end

      WRITE_COMPLEMENT: begin
        wen = 1'b1;
        waddr = WORD_COMPLEMENT;
        wdata = ~REFERENCE;
      end

      READ_STRAIGHT: begin
        raddr_a = WORD_TRUE;
        raddr_b = WORD_COMPLEMENT;
      end

      READ_CROSSED: begin
        raddr_a = WORD_COMPLEMENT;
        raddr_b = WORD_TRUE;
      end

      default: ;
    endcase
  end

endmodule
