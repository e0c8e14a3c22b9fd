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
  logic       error_seen;      // wrong bit in the straight read
  logic       late_seen;       // flag clear in the straight read

  // TRAIN SYNCHRONISER
  always_ff @(negedge clk) begin
    train_meta <= train;
    train_sync <= train_meta;
  end

  // READ CHECK
  logic       straight_error;
  logic       crossed_error;
  logic       late;
  logic       trial_up;
  logic [3:0] step;
  logic [4:0] result;

  assign straight_error = (rdata_a != REFERENCE) || (rdata_b != ~REFERENCE);
  assign crossed_error = (rdata_a != ~REFERENCE) || (rdata_b != REFERENCE);
  assign late = !flag_a || !flag_b;

  // A late trial moves the code down like a clean one, because its data is stale.
  assign trial_up = (error_seen || crossed_error) && !(late_seen || late);
  assign step = 4'd4 >> trial;
  assign result = {1'b0, code} + {4'd0, trial_up};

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
      code <= CODE_SAFE;
      threshold <= '0;
      trial <= '0;
      error_seen <= 1'b0;
      late_seen <= 1'b0;
    end else begin
      case (state)
        WRITE_TRUE: state <= WRITE_COMPLEMENT;

        WRITE_COMPLEMENT: begin
          code <= CODE_FIRST;
          state <= READ_STRAIGHT;
        end

        READ_STRAIGHT: begin
          error_seen <= straight_error;
          late_seen <= late;
          state <= READ_CROSSED;
        end

        READ_CROSSED: begin
          if (trial == 2'd3) begin
            threshold <= result;
            code <= result >= 5'd14 ? CODE_SAFE : result[3:0] + 4'd1;
            state <= FINISHED;
          end else begin
            code <= trial_up ? code + step : code - step;
            trial <= trial + 2'd1;
            state <= READ_STRAIGHT;
          end
        end

        FINISHED: state <= FINISHED;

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
