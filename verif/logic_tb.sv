// Self-checking testbench of the calibration controller inside the macro model.
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 10.0;
  localparam logic [15:0] REFERENCE = 16'hA53C;
  localparam logic [15:0] USER_WORD = 16'h3C96;
  localparam logic [3:0]  USER_ADDRESS = 4'd3;
  localparam int LAST_TRAINING_EDGE = 15;
  localparam int LAST_EDGE = 20;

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
  wire         ready;
  wire         failed;

  poise_rf dut (.*);

  // CASE
  real straight_high = PERIOD / 2;   // high phase of the straight training reads (ns)
  real crossed_high = PERIOD / 2;
  real user_high = PERIOD / 2;       // high phase of every other cycle
  int  train_edges = 2;              // falling edges that see train high at power-up
  int  restart_after = 0;            // falling edges from the fall of train to its second rise, 0 for none

  task automatic read_case;
    void'($value$plusargs("straight_high_ns=%f", straight_high));
    void'($value$plusargs("crossed_high_ns=%f", crossed_high));
    void'($value$plusargs("user_high_ns=%f", user_high));
    void'($value$plusargs("train_edges=%d", train_edges));
    void'($value$plusargs("restart_after=%d", restart_after));
  endtask

  // CLOCK
  // Rising edges at 5 + 10k ns, as in the model's own bench. A training read
  // is told straight or crossed by the word that the controller sends to
  // port A, so that either kind can be given its own high phase. The pass
  // map sets the phase itself.
  bit  mapping = 1'b0;
  real map_high;

  function automatic real high_phase();
    if (mapping)
      return map_high;
    if (dut.cal_busy === 1'b1 && dut.cal_raddr_a === 4'd15)
      return straight_high;
    if (dut.cal_busy === 1'b1 && dut.cal_raddr_a === 4'd14)
      return crossed_high;
    return user_high;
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

  // CHECKS
  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures += 1;
      $display("fail: %0s", what);
    end
  endtask

  // A read is right when the word arrives in the high phase of its own
  // cycle: wrong at the rising edge and right at the falling edge. A word
  // that was already there can't tell a read from a late one.
  function automatic bit arrived(input logic [15:0] at_rise, input logic [15:0] at_fall,
                                 input logic [15:0] expected);
    return at_rise !== expected && at_fall === expected;
  endfunction

  // PASS MAP
  // The model reads the reference words at every code, at each high phase
  // of the case, four cycles a code and phase: a priming read, two measured
  // reads (straight and crossed) and one more whose rising edge shows what
  // each measured read left behind. Each read is right, wrong, late (no flag
  // by the falling edge) or stale (flag in time, data after the edge).
  typedef enum int {RIGHT, WRONG, LATE, STALE} outcome_t;

  outcome_t outcome [0:15][0:2][0:1][0:1];   // code, phase, port, word (0 reads 15, 1 reads 14)

  function automatic real phase_high(input int phase);
    return phase == 0 ? straight_high : phase == 1 ? crossed_high : user_high;
  endfunction

  function automatic outcome_t judge_read(input logic flagged, input logic [15:0] at_rise,
                                          input logic [15:0] at_fall, input logic [15:0] at_next,
                                          input logic [15:0] expected);
    if (flagged !== 1'b1)
      return LATE;
    if (arrived(at_rise, at_fall, expected))
      return RIGHT;
    if (at_fall !== expected && at_next === expected)
      return STALE;
    return WRONG;
  endfunction

  task automatic set_reads(input logic [3:0] address_a, input logic [3:0] address_b);
    raddr_a = address_a;
    raddr_b = address_b;
  endtask

  logic [3:0] forced_code;

  task automatic map_codes;
    logic [15:0] at_rise [0:1][0:1];   // measured read, port
    logic [15:0] at_fall [0:1][0:1];
    logic [15:0] at_next [0:1][0:1];
    logic        flagged [0:1][0:1];
    wen = 1'b0;
    mapping = 1'b1;
    forced_code = '0;
    force dut.code = forced_code;
    for (int code = 0; code < 16; code++)
      for (int phase = 0; phase < 3; phase++) begin
        forced_code = code[3:0];
        map_high = phase_high(phase);
        set_reads(4'd14, 4'd15);
        @(posedge clk);
        @(negedge clk);
        for (int read = 0; read < 2; read++) begin
          #1 set_reads(read == 0 ? 4'd15 : 4'd14, read == 0 ? 4'd14 : 4'd15);
          @(posedge clk);
          if (read == 1) begin
            at_next[0][0] = rdata_a;
            at_next[0][1] = rdata_b;
          end
          at_rise[read][0] = rdata_a;
          at_rise[read][1] = rdata_b;
          @(negedge clk);
          at_fall[read][0] = rdata_a;
          at_fall[read][1] = rdata_b;
          flagged[read][0] = dut.cal.flag_a;
          flagged[read][1] = dut.cal.flag_b;
        end
        #1 set_reads(4'd15, 4'd14);
        @(posedge clk);
        at_next[1][0] = rdata_a;
        at_next[1][1] = rdata_b;
        @(negedge clk);
        #1;

        // Read 0 has port A on word 15 and port B on word 14, read 1 the reverse.
        for (int read = 0; read < 2; read++)
          for (int port = 0; port < 2; port++) begin
            logic [15:0] expected;
            int word;
            word = read ^ port;
            expected = word == 0 ? REFERENCE : ~REFERENCE;
            outcome[code][phase][port][word] = judge_read(flagged[read][port], at_rise[read][port],
                at_fall[read][port], at_next[read][port], expected);
          end
      end
    release dut.code;
    mapping = 1'b0;
  endtask

  // MAP SUMMARY
  // Icarus 13 crashes on a return from inside a loop, so the loops run out.
  function automatic bit working(input int code);
    bit all_right = 1'b1;
    for (int phase = 0; phase < 3; phase++)
      for (int port = 0; port < 2; port++)
        for (int word = 0; word < 2; word++)
          all_right &= outcome[code][phase][port][word] == RIGHT;
    return all_right;
  endfunction

  function automatic bit port_has(input int port, input int code, input outcome_t kind);
    bit found = 1'b0;
    for (int phase = 0; phase < 2; phase++)
      for (int word = 0; word < 2; word++)
        found |= outcome[code][phase][port][word] == kind;
    return found;
  endfunction

  // The least code from which every code reads right or late, the least
  // late code and the least stale code of a port in the training reads, for
  // the runner to hold against the case. A stale read counts as late here.
  function automatic int lowest_right(input int port);
    int lowest = 16;
    bit wrong = 1'b0;
    for (int code = 15; code >= 0; code--) begin
      wrong |= port_has(port, code, WRONG) && !port_has(port, code, LATE) && !port_has(port, code, STALE);
      if (!wrong)
        lowest = code;
    end
    return lowest;
  endfunction

  function automatic int lowest_late(input int port);
    int lowest = 16;
    for (int code = 15; code >= 0; code--)
      if (port_has(port, code, LATE) || port_has(port, code, STALE))
        lowest = code;
    return lowest;
  endfunction

  function automatic int lowest_stale(input int port);
    int lowest = 16;
    for (int code = 15; code >= 0; code--)
      if (port_has(port, code, STALE))
        lowest = code;
    return lowest;
  endfunction

  // The reads of the training phases that fail at one code, named as in the runner's cases.
  function automatic string read_name(input int port, input int word);
    if (port == 0)
      return word == 0 ? " a_straight" : " a_crossed";
    return word == 0 ? " b_crossed" : " b_straight";
  endfunction

  function automatic string failing_reads(input int code);
    string reads = "";
    if (code < 0 || code > 15)
      return reads;
    for (int port = 0; port < 2; port++)
      for (int word = 0; word < 2; word++)
        if (outcome[code][0][port][word] != RIGHT || outcome[code][1][port][word] != RIGHT)
          reads = {reads, read_name(port, word)};
    return reads;
  endfunction

  function automatic string map_text();
    string text = "";
    for (int code = 0; code < 16; code++) begin
      outcome_t worst = RIGHT;
      for (int phase = 0; phase < 3; phase++)
        for (int port = 0; port < 2; port++)
          for (int word = 0; word < 2; word++)
            if (outcome[code][phase][port][word] > worst)
              worst = outcome[code][phase][port][word];
      case (worst)
        RIGHT: text = {text, "o"};
        WRONG: text = {text, "x"};
        LATE: text = {text, "l"};
        default: text = {text, "s"};
      endcase
    end
    return text;
  endfunction

  // GATED CLOCK
  // Once the verdict is registered the search's clock must stay low.
  bit verdict_seen = 1'b0;
  int gated_pulses = 0;

  always @(posedge dut.cal.gclk)
    if (verdict_seen)
      gated_pulses += 1;

  // TRAIN
  // Train falls 2 ns after a falling edge, the synchroniser's slowest case.
  task automatic hold_train(input int edges);
    train = 1'b1;
    repeat (edges) @(negedge clk);
    #2 train = 1'b0;
  endtask

  // USER CYCLES
  // At edge 16 the user reads the reference words straight and writes a word
  // of its own, at edge 17 it reads them crossed, and at edge 18 both ports
  // read its word back.
  function automatic logic [3:0] user_address(input int edge_count, input bit port_b);
    if (edge_count == LAST_TRAINING_EDGE + 1)
      return port_b ? 4'd14 : 4'd15;
    if (edge_count == LAST_TRAINING_EDGE + 2)
      return port_b ? 4'd15 : 4'd14;
    return USER_ADDRESS;
  endfunction

  function automatic logic [15:0] user_expected(input int edge_count, input bit port_b);
    logic [3:0] address = user_address(edge_count, port_b);
    return address == 4'd15 ? REFERENCE : address == 4'd14 ? ~REFERENCE : USER_WORD;
  endfunction

  // SEQUENCE
  bit          status_ready;
  bit          status_failed;
  int          threshold;
  int          code;
  int          user_misses = 0;
  logic [15:0] rise_a;
  logic [15:0] rise_b;

  initial begin
    read_case();

    // The model loads its corner at time zero.
    #1;
    hold_train(train_edges);
    if (restart_after > 0) begin
      repeat (restart_after) @(negedge clk);
      #2 hold_train(2);
    end

    // Edge 1 is the first rising edge that sees train low. The controller's
    // outputs are defined from the falling edge after it.
    for (int edge_count = 1; edge_count <= LAST_EDGE; edge_count++) begin
      @(posedge clk);
      rise_a = rdata_a;
      rise_b = rdata_b;
      if (edge_count >= 2 && edge_count <= LAST_TRAINING_EDGE)
        check(dut.cal_busy === 1'b1 && ready === 1'b0 && failed === 1'b0,
              $sformatf("busy %b, ready %b, failed %b at edge %0d, training should still own the array",
                        dut.cal_busy, ready, failed, edge_count));
      if (edge_count > LAST_TRAINING_EDGE)
        check(dut.cal_busy === 1'b0,
              $sformatf("busy %b at edge %0d, training should be over", dut.cal_busy, edge_count));

      // The verdict is registered at the falling edge after edge 16.
      if (edge_count == LAST_TRAINING_EDGE + 2) begin
        status_ready = ready === 1'b1;
        status_failed = failed === 1'b1;
        threshold = dut.cal_threshold;
        code = sae_code;
        verdict_seen = 1'b1;
        check(status_ready != status_failed && (ready === 1'b0 || failed === 1'b0),
              $sformatf("ready %b and failed %b at edge %0d, exactly one should be high",
                        ready, failed, edge_count));
        check(threshold >= 1 && threshold <= 16, $sformatf("T %0d out of 1 to 16", threshold));
        check(code == (threshold >= 15 ? 15 : threshold + 1),
              $sformatf("sae_code %0d with T %0d, the applied code is T + 1 up to 15", code, threshold));
        check(threshold != 16 || status_failed, "T 16 without failed");
      end
      if (edge_count > LAST_TRAINING_EDGE + 2)
        check(ready === status_ready && failed === status_failed && sae_code === code,
              $sformatf("ready %b, failed %b, sae_code %0d at edge %0d moved after the verdict",
                        ready, failed, sae_code, edge_count));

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
      if (edge_count > LAST_TRAINING_EDGE && edge_count <= LAST_TRAINING_EDGE + 3) begin
        bit right;
        right = arrived(rise_a, rdata_a, user_expected(edge_count, 1'b0))
                && arrived(rise_b, rdata_b, user_expected(edge_count, 1'b1));
        if (!right) begin
          user_misses += 1;
          $display("user read at edge %0d gave %h and %h, expected %h and %h", edge_count,
                   rdata_a, rdata_b, user_expected(edge_count, 1'b0), user_expected(edge_count, 1'b1));
        end
      end

      #1;
      wen = edge_count == LAST_TRAINING_EDGE;
      waddr = USER_ADDRESS;
      wdata = USER_WORD;
      raddr_a = user_address(edge_count + 1, 1'b0);
      raddr_b = user_address(edge_count + 1, 1'b1);
    end

    map_codes();
    check(ready === status_ready && failed === status_failed,
          $sformatf("ready %b and failed %b after the pass map", ready, failed));

    // JUDGEMENT
    // A ready controller must have left a code at which the user reads right
    // and in time, and at which every read of the case's phases works. A
    // failed one is only wrong where two adjacent codes in the search's reach
    // work, because the search ends at or below the lower one of them.
    begin
      bit pair;
      pair = 1'b0;
      for (int lower = 1; lower < 15; lower++)
        pair |= working(lower) && working(lower + 1);
      if (status_ready) begin
        check(user_misses == 0, $sformatf("ready, but %0d user reads at code %0d missed", user_misses, code));
        check(working(code), $sformatf("ready, but code %0d does not work at every phase (map %0s)",
                                       code, map_text()));
      end
      check(!pair || status_ready, $sformatf("failed, but two adjacent codes work (map %0s)", map_text()));
      check(gated_pulses == 0,
            $sformatf("the gated clock pulsed %0d times after the verdict", gated_pulses));
      $display("status %0s, T %0d, code %0d, working pair %0s", status_ready ? "ready" : "failed",
               threshold, code, pair ? "yes" : "no");
    end

    $display("map %0s", map_text());
    $display("corner t0_a %0d t0_b %0d late_a %0d late_b %0d", lowest_right(0), lowest_right(1),
             lowest_late(0), lowest_late(1));
    $display("stale_a %0d stale_b %0d", lowest_stale(0), lowest_stale(1));
    $display("failing reads below T:%0s", failing_reads(threshold - 1));
    $display("result: %0s", failures == 0 ? "pass" : "fail");
    $finish;
  end

  initial begin
    #6000;
    $fatal(1, "logic_tb: no result after 6 us");
  end

endmodule
