// Self-checking testbench of the calibration controller inside the macro model.
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 10.0;
  localparam logic [15:0] REFERENCE = 16'hA53C;
  localparam logic [15:0] USER_WORD = 16'h3C96;
  localparam logic [3:0]  USER_ADDRESS = 4'd3;
  localparam int LAST_TRAINING_EDGE = 13;
  localparam int LAST_EDGE = 16;

  logic        clk = 1'b0;
  logic [3:0]  raddr_a = '0;
  logic [3:0]  raddr_b = '0;
  logic [3:0]  waddr = '0;
  logic [15:0] wdata = '0;
  logic        wen = 1'b0;
  logic        train = 1'b1;
  wire  [15:0] rdata_a;
  wire  [15:0] rdata_b;
  wire  [3:0]  sae_code;

  poise_rf dut (.*);

  // CASE
  real straight_high = PERIOD / 2;   // high phase of the straight training reads (ns)
  real crossed_high = PERIOD / 2;
  int  train_edges = 2;              // falling edges that see train high at power-up
  int  restart_after = 0;            // falling edges from the fall of train to its second rise, 0 for none

  task automatic read_case;
    void'($value$plusargs("straight_high_ns=%f", straight_high));
    void'($value$plusargs("crossed_high_ns=%f", crossed_high));
    void'($value$plusargs("train_edges=%d", train_edges));
    void'($value$plusargs("restart_after=%d", restart_after));
  endtask

  // CLOCK
  // Rising edges at 5 + 10k ns, as in the model's own bench. A training read
  // is told straight or crossed by the word that the controller sends to
  // port A, so that either kind can be given its own high phase.
  function automatic real high_phase();
    if (dut.cal_busy === 1'b1 && dut.cal_raddr_a === 4'd15)
      return straight_high;
    if (dut.cal_busy === 1'b1 && dut.cal_raddr_a === 4'd14)
      return crossed_high;
    return PERIOD / 2;
  endfunction

  initial begin : clock
    real high;
    #(PERIOD / 2);
    forever begin
      high = high_phase();
      clk = 1'b1;
      #(high);
      clk = 1'b0;
      #(PERIOD - high);
    end
  end

  // REFERENCE
  // Reads are judged from the corner that the model has loaded. A read is
  // late when its flag comes after the falling edge, which covers a sense
  // enable that never fires. The corners keep sense_to_output_ns no longer
  // than flag_ns, so a read whose flag is in time has its data in time too.
  function automatic real sense_time(input bit port_b, input int code);
    return port_b ? dut.delay_b[code] : dut.delay_a[code];
  endfunction

  function automatic bit read_late(input bit port_b, input int code, input real high);
    return sense_time(port_b, code) + dut.flag_delay >= high;
  endfunction

  // Every bit needs a split that beats its amplifier's offset in the direction of the stored value.
  function automatic bit read_right(input bit port_b, input logic [15:0] word, input int code);
    real split;
    real offset;
    split = dut.slew * (sense_time(port_b, code) - (port_b ? dut.wordline_b : dut.wordline_a));
    for (int k = 0; k < 16; k++) begin
      offset = port_b ? dut.offset_b[k] : dut.offset_a[k];
      if (word[k] ? split <= offset : -split > offset)
        return 1'b0;
    end
    return 1'b1;
  endfunction

  // A trial reads word 15 on port A and word 14 on port B, then the reverse.
  function automatic bit trial_late(input int code);
    return read_late(0, code, straight_high) || read_late(1, code, straight_high)
        || read_late(0, code, crossed_high) || read_late(1, code, crossed_high);
  endfunction

  function automatic bit port_right(input bit port_b, input int code);
    return read_right(port_b, REFERENCE, code) && read_right(port_b, ~REFERENCE, code);
  endfunction

  function automatic bit trial_right(input int code);
    return port_right(0, code) && port_right(1, code);
  endfunction

  // SEARCH RULE
  // Codes 8, then 4 or 12, then +-2 and +-1. An error moves the code up
  // unless the trial is late, and the last trial sets T.
  function automatic bit moves_up(input int code);
    return !trial_right(code) && !trial_late(code);
  endfunction

  function automatic int expected_threshold();
    int code = 8;
    for (int step = 4; step > 0; step /= 2)
      code = moves_up(code) ? code + step : code - step;
    return moves_up(code) ? code + 1 : code;
  endfunction

  function automatic int expected_code(input int threshold);
    return threshold + 1 > 15 ? 15 : threshold + 1;
  endfunction

  // CORNER SUMMARY
  // Per port, the least code from which every code reads right or is late,
  // and the least late code, for the runner to hold against the case.
  function automatic int lowest_right(input bit port_b);
    int lowest = 16;
    for (int code = 15; code >= 0; code--) begin
      if (!(port_right(port_b, code) || read_late(port_b, code, straight_high)
            || read_late(port_b, code, crossed_high)))
        break;
      lowest = code;
    end
    return lowest;
  endfunction

  function automatic int lowest_late(input bit port_b);
    int lowest = 16;
    for (int code = 15; code >= 0; code--)
      if (read_late(port_b, code, straight_high) || read_late(port_b, code, crossed_high))
        lowest = code;
    return lowest;
  endfunction

  // The reads that fail at one code, named as in the runner's cases.
  function automatic string failing_reads(input int code);
    string reads = "";
    if (!read_right(0, REFERENCE, code)) reads = {reads, " a_straight"};
    if (!read_right(0, ~REFERENCE, code)) reads = {reads, " a_crossed"};
    if (!read_right(1, ~REFERENCE, code)) reads = {reads, " b_straight"};
    if (!read_right(1, REFERENCE, code)) reads = {reads, " b_crossed"};
    return reads;
  endfunction

  // CHECKS
  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures += 1;
      $display("fail: %0s", what);
    end
  endtask

  // TRAIN
  // Train falls 2 ns after a falling edge, the synchroniser's slowest case.
  task automatic hold_train(input int edges);
    train = 1'b1;
    repeat (edges) @(negedge clk);
    #2 train = 1'b0;
  endtask

  // SEQUENCE
  int  threshold;
  int  code;
  bit  reference_readable;
  bit  user_word_readable;

  initial begin
    read_case();

    // The model loads its corner at time zero.
    #1;
    threshold = expected_threshold();
    code = expected_code(threshold);
    reference_readable = !read_late(0, code, PERIOD / 2) && !read_late(1, code, PERIOD / 2)
                         && read_right(0, REFERENCE, code) && read_right(1, ~REFERENCE, code);
    user_word_readable = reference_readable
                         && read_right(0, USER_WORD, code) && read_right(1, USER_WORD, code);
    $display("corner t0_a %0d t0_b %0d late_a %0d late_b %0d", lowest_right(0), lowest_right(1),
             lowest_late(0), lowest_late(1));
    $display("failing reads below T:%0s", failing_reads(threshold - 1));
    $display("expected T %0d, code %0d, user reads %0s", threshold, code,
             reference_readable ? "checked" : "not checked");

    hold_train(train_edges);
    if (restart_after > 0) begin
      repeat (restart_after) @(negedge clk);
      #2 hold_train(2);
    end

    // Edge 1 is the first rising edge that sees train low.
    for (int edge_count = 1; edge_count <= LAST_EDGE; edge_count++) begin
      @(posedge clk);
      if (edge_count <= LAST_TRAINING_EDGE)
        check(dut.cal_busy === 1'b1 && dut.cal_done === 1'b0,
              $sformatf("busy %b, done %b at edge %0d, training should still own the array",
                        dut.cal_busy, dut.cal_done, edge_count));
      else begin
        check(dut.cal_busy === 1'b0 && dut.cal_done === 1'b1,
              $sformatf("busy %b, done %b at edge %0d, training should be over",
                        dut.cal_busy, dut.cal_done, edge_count));
        check(dut.cal_threshold === threshold,
              $sformatf("T %0d at edge %0d, expected %0d", dut.cal_threshold, edge_count, threshold));
        check(sae_code === code,
              $sformatf("sae_code %0d at edge %0d, expected %0d", sae_code, edge_count, code));
      end

      if (edge_count == LAST_TRAINING_EDGE + 1)
        check(dut.memory[15] === REFERENCE && dut.memory[14] === ~REFERENCE,
              $sformatf("words 15 and 14 hold %h and %h at edge %0d", dut.memory[15], dut.memory[14],
                        edge_count));
      if (edge_count == LAST_TRAINING_EDGE + 2)
        check(dut.memory[USER_ADDRESS] === USER_WORD,
              $sformatf("word %0d holds %h at edge %0d after the user's write", USER_ADDRESS,
                        dut.memory[USER_ADDRESS], edge_count));

      @(negedge clk);

      // USER ACCESS
      // At edge 14 the user reads the reference words and writes a word of
      // its own, which both ports read back at edge 15.
      if (reference_readable && edge_count == LAST_TRAINING_EDGE + 1)
        check(rdata_a === REFERENCE && rdata_b === ~REFERENCE,
              $sformatf("user read at edge %0d gave %h and %h", edge_count, rdata_a, rdata_b));
      if (user_word_readable && edge_count == LAST_TRAINING_EDGE + 2)
        check(rdata_a === USER_WORD && rdata_b === USER_WORD,
              $sformatf("user word read at edge %0d as %h and %h", edge_count, rdata_a, rdata_b));

      #1;
      wen = edge_count == LAST_TRAINING_EDGE;
      waddr = USER_ADDRESS;
      wdata = USER_WORD;
      raddr_a = edge_count == LAST_TRAINING_EDGE ? 4'd15 : USER_ADDRESS;
      raddr_b = edge_count == LAST_TRAINING_EDGE ? 4'd14 : USER_ADDRESS;
    end

    $display("result: %0s", failures == 0 ? "pass" : "fail");
    $finish;
  end

  initial begin
    #2000;
    $fatal(1, "logic_tb: no result after 2 us");
  end

endmodule
