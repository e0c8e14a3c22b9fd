// Successive-approximation search of the sense-enable code, on the gated clock.
module rf_cal_core (
  input  logic        clk,           // gated clock
  input  logic        train_sync,
  input  logic [15:0] rdata_a,
  input  logic [15:0] rdata_b,
  input  logic        flag_a,        // port A output latch has the word
  input  logic        flag_b,
  output logic        busy,
  output logic        ready,
  output logic        failed,
  output logic        clock_enable,
  output logic        wen,
  output logic [3:0]  raddr_a,
  output logic [3:0]  raddr_b,
  output logic [3:0]  waddr,
  output logic [15:0] wdata,
  output logic [3:0]  code,
  output logic [4:0]  threshold      // lowest passing code, 16 if none
);

  localparam logic [15:0] REFERENCE = 16'hA53C;
  localparam logic [3:0]  CODE_SAFE = 4'd15;
  localparam logic [3:0]  CODE_FIRST = 4'd8;

  typedef enum logic [3:0] {
    START            = 4'd0,
    WRITE_TRUE       = 4'd1,
    WRITE_COMPLEMENT = 4'd2,
    READ_STRAIGHT    = 4'd3,
    READ_CROSSED     = 4'd4,
    CONFIRM_STRAIGHT = 4'd5,
    CONFIRM_CROSSED  = 4'd6,
    JUDGE            = 4'd7,
    FINISHED         = 4'd8
  } state_t;

  // Keep the binary encoding so that synthesis does not recode the unused states.
  (* fsm_encoding = "none" *)
  state_t     state;
  logic [1:0] trial;

  // READ CAPTURE
  // Each port's word is compared with the reference and its complement as
  // it arrives, and the four results and the flags are registered at the end
  // of the high phase. The gated clock reaches these flip-flops late enough
  // to carry the compares, which leaves the low phase only the few gates
  // that choose the next code.
  logic a_true;         // port A read the reference
  logic a_complement;   // port A read its complement
  logic b_true;
  logic b_complement;
  logic fired_a;
  logic fired_b;

  always_ff @(negedge clk) begin
    a_true <= rdata_a == REFERENCE;
    a_complement <= rdata_a == ~REFERENCE;
    b_true <= rdata_b == REFERENCE;
    b_complement <= rdata_b == ~REFERENCE;
    fired_a <= flag_a;
    fired_b <= flag_b;
  end

  // READ CHECK
  logic       straight_right;
  logic       crossed_right;
  logic       late;
  logic       step_down;
  logic       straight_passed;    // the trial's straight read was right and in time
  logic       confirm_straight;   // the confirming straight read was right and in time
  logic       confirmed;
  logic [3:0] step;
  logic [3:0] code_held;          // code if the pending trial moves down
  logic [3:0] code_up;            // code if it moves up
  logic [4:0] threshold_held;
  logic [4:0] threshold_up;

  assign straight_right = a_true && b_complement;
  assign crossed_right = a_complement && b_true;
  assign late = !fired_a || !fired_b;
  assign step = 4'd4 >> trial;

  // A late read moves the code down like a clean trial, because its data is
  // stale. The straight read is judged a cycle ahead, and a late one sets
  // code_up to code_held, so in the low phase after the crossed read only its
  // registered compares and flags choose between the two codes.
  assign step_down = late || (straight_passed && crossed_right);
  assign code = step_down ? code_held : code_up;

  // T of 16 means no code read, and the confirming reads must both be right
  // and in time at the applied code.
  assign confirmed = confirm_straight && !late && crossed_right && !threshold_held[4];

  function automatic logic [3:0] applied(input logic [4:0] found);
    applied = found >= 5'd14 ? CODE_SAFE : found[3:0] + 4'd1;
  endfunction

  // SEARCH
  // The first falling edge that sees the synchronised train low sets up the
  // first write. The tenth falling edge after it applies the code, the
  // twelfth ends the confirming reads and clears busy, and the thirteenth
  // registers the verdict.
  state_t state_next;

  always_comb begin
    state_next = state;
    if (train_sync)
      state_next = START;
    else
      case (state)
        START:            state_next = WRITE_TRUE;
        WRITE_TRUE:       state_next = WRITE_COMPLEMENT;
        WRITE_COMPLEMENT: state_next = READ_STRAIGHT;
        READ_STRAIGHT:    state_next = READ_CROSSED;
        READ_CROSSED:
          if (trial == 2'd3)
            state_next = CONFIRM_STRAIGHT;
          else
            state_next = READ_STRAIGHT;
        CONFIRM_STRAIGHT: state_next = CONFIRM_CROSSED;
        CONFIRM_CROSSED:  state_next = JUDGE;
        JUDGE:            state_next = FINISHED;
        FINISHED:         state_next = FINISHED;
        default:          state_next = START;
      endcase
  end

  always_ff @(negedge clk) begin
    state <= state_next;
    if (train_sync || state == START) begin
      code_held <= CODE_SAFE;
      code_up <= CODE_SAFE;
      threshold_held <= '0;
      threshold_up <= '0;
      trial <= '0;
      straight_passed <= 1'b0;
      confirm_straight <= 1'b0;
      ready <= 1'b0;
      failed <= 1'b0;
    end else begin
      case (state)
        WRITE_COMPLEMENT: begin
          code_held <= CODE_FIRST;
          code_up <= CODE_FIRST;
        end

        READ_STRAIGHT: begin
          code_held <= code;
          code_up <= code;
        end

        // The straight read was captured a cycle ago and is judged now.
        READ_CROSSED: begin
          straight_passed <= !late && straight_right;
          trial <= trial + 2'd1;
          if (trial == 2'd3) begin
            code_held <= applied({1'b0, code_held});
            code_up <= late ? applied({1'b0, code_held}) : applied({1'b0, code_held} + 5'd1);
            threshold_held <= {1'b0, code_held};
            threshold_up <= late ? {1'b0, code_held} : {1'b0, code_held} + 5'd1;
          end else begin
            code_held <= code_held - step;
            code_up <= late ? code_held - step : code_held + step;
          end
        end

        CONFIRM_STRAIGHT: begin
          code_held <= code;
          code_up <= code;
          threshold_held <= step_down ? threshold_held : threshold_up;
          threshold_up <= step_down ? threshold_held : threshold_up;
        end

        CONFIRM_CROSSED: confirm_straight <= !late && straight_right;

        JUDGE: begin
          ready <= confirmed;
          failed <= !confirmed;
        end

        default: ;
      endcase
    end
  end

  // CLOCK GATE ENABLE
  // The gated clock stops once the verdict is registered. The synchronised
  // train runs on the free clock and opens the gate again for the reset.
  assign clock_enable = train_sync || !(ready || failed);

  // OUTPUT REGISTERS
  // Every output to the array leaves a flip-flop set from the next state,
  // because the gated clock reaches the flip-flops about 1 ns after clk and
  // a decode behind them would not reach the macro before the rising edge.
  logic write_true;
  logic write_complement;
  logic read_straight;
  logic read_crossed;
  logic reading;

  always_ff @(negedge clk) begin
    busy <= state_next != JUDGE && state_next != FINISHED;
    wen <= state_next == WRITE_TRUE || state_next == WRITE_COMPLEMENT;
    write_true <= state_next == WRITE_TRUE;
    write_complement <= state_next == WRITE_COMPLEMENT;
    read_straight <= state_next == READ_STRAIGHT || state_next == CONFIRM_STRAIGHT;
    read_crossed <= state_next == READ_CROSSED || state_next == CONFIRM_CROSSED;
    reading <= state_next == READ_STRAIGHT || state_next == CONFIRM_STRAIGHT
               || state_next == READ_CROSSED || state_next == CONFIRM_CROSSED;
  end

  // OUTPUT DECODE
  // Word 15 holds the reference and word 14 its complement.
  assign waddr = {wen, wen, wen, write_true};
  assign raddr_a = {reading, reading, reading, read_straight};
  assign raddr_b = {reading, reading, reading, read_crossed};
  assign threshold = threshold_held;

  always_comb
    for (int k = 0; k < 16; k++)
      wdata[k] = REFERENCE[k] ? write_true : write_complement;

endmodule
