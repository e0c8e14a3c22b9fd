// Training, pass map and pattern reads of the poise_rf model at one corner.
`timescale 1ns / 1ps

module poise_rf_tb;

  localparam real PERIOD = 10.0;
  localparam logic [15:0] REFERENCE = 16'hA53C;
  localparam logic [15:0] CHECKERBOARD = 16'h5555;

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

  // CLOCK
  // Rising edges at 5 + 10k ns, as in the macro benches.
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // ACCESS TIME
  // From the rising edge to the last rdata bit that changes in the cycle.
  real rise_time;
  real change_a;
  real change_b;

  always @(posedge clk) rise_time = $realtime;
  always @(rdata_a) change_a = $realtime;
  always @(rdata_b) change_b = $realtime;

  // Each cycle starts at a falling edge. Inputs change 1 ns later, as the
  // macro benches apply them, and the task returns at the falling edge that
  // ends the cycle's read.
  task automatic cycle(input logic write, input logic [3:0] write_word, input logic [15:0] data,
                       input logic [3:0] word_a, input logic [3:0] word_b);
    #1;
    wen = write;
    waddr = write_word;
    wdata = data;
    raddr_a = word_a;
    raddr_b = word_b;
    @(negedge clk);
  endtask

  // Time of the cycle's last rdata change on both ports, -1 if a port's word did not change
  function automatic real read_time();
    real latest;
    latest = -1.0;
    if (change_a > rise_time && change_b > rise_time)
      latest = change_a > change_b ? change_a - rise_time : change_b - rise_time;
    return latest;
  endfunction

  // Reads are judged at the falling edge that ends them, where the controller samples.
  integer bit_errors = 0;
  real    access = 0.0;
  integer reads = 0;

  task automatic judge(input logic [15:0] expected_a, input logic [15:0] expected_b,
                       input logic timed);
    bit_errors += $countones(rdata_a ^ expected_a) + $countones(rdata_b ^ expected_b)
                  + $countones(^rdata_a === 1'bx ? 16'hFFFF : 16'h0)
                  + $countones(^rdata_b === 1'bx ? 16'hFFFF : 16'h0);
    if (timed) begin
      if (change_a > rise_time && change_a - rise_time > access) access = change_a - rise_time;
      if (change_b > rise_time && change_b - rise_time > access) access = change_b - rise_time;
    end
    reads += 1;
  endtask

  // SEQUENCE
  integer code;
  integer pass [0:15];
  real    code_access [0:15];
  real    straight_time;
  real    crossed_time;
  integer lowest_pass;
  logic   right;
  integer trained;
  integer edges = 0;
  integer ready_edge;
  real    split_a;
  real    split_b;

  always @(posedge clk) if (!train) edges += 1;

  initial begin
    // Train falls 2 ns after a falling edge, the synchroniser's slowest case,
    // so the rising edge at 25 ns is the first that sees it low.
    #22 train = 1'b0;

    // TRAINING
    // Edges count from the first that sees train low, as edge 1.
    wait (ready === 1'b1 || failed === 1'b1);
    @(posedge clk);
    ready_edge = edges;
    @(negedge clk);
    trained = dut.cal_threshold;
    if (ready !== 1'b1 || failed !== 1'b0) begin
      $display("FAIL: training ended with ready %b and failed %b", ready, failed);
      bit_errors += 1;
    end

    // PASS MAP
    // Words 15 and 14 hold the reference and its complement after training.
    // Each code reads them straight, crossed and straight again, so that a
    // late read that leaves the previous word in place counts as a failure.
    // The access at the code is timed on the last two reads, because the
    // first may find the word that the code before left.
    for (code = 0; code < 16; code++) begin
      force dut.code = code[3:0];
      right = 1'b1;
      cycle(1'b0, 4'd0, 16'h0, 4'd15, 4'd14);
      right &= rdata_a === REFERENCE && rdata_b === ~REFERENCE;
      cycle(1'b0, 4'd0, 16'h0, 4'd14, 4'd15);
      right &= rdata_a === ~REFERENCE && rdata_b === REFERENCE;
      crossed_time = read_time();
      cycle(1'b0, 4'd0, 16'h0, 4'd15, 4'd14);
      right &= rdata_a === REFERENCE && rdata_b === ~REFERENCE;
      straight_time = read_time();
      pass[code] = right;
      code_access[code] = straight_time < 0.0 || crossed_time < 0.0 ? -1.0
                          : straight_time > crossed_time ? straight_time : crossed_time;
    end
    release dut.code;

    // PATTERN
    // Checkerboard to words 0, 7, 8 and 15, read back on both ports, then its inverse.
    cycle(1'b1, 4'd0, CHECKERBOARD, 4'd0, 4'd0);
    cycle(1'b1, 4'd7, ~CHECKERBOARD, 4'd0, 4'd0);
    cycle(1'b1, 4'd8, CHECKERBOARD, 4'd0, 4'd0);
    cycle(1'b1, 4'd15, ~CHECKERBOARD, 4'd0, 4'd0);
    cycle(1'b0, 4'd0, 16'h0, 4'd0, 4'd7);
    judge(CHECKERBOARD, ~CHECKERBOARD, 1'b0);
    cycle(1'b0, 4'd0, 16'h0, 4'd7, 4'd8);
    judge(~CHECKERBOARD, CHECKERBOARD, 1'b1);
    cycle(1'b0, 4'd0, 16'h0, 4'd8, 4'd15);
    judge(CHECKERBOARD, ~CHECKERBOARD, 1'b1);
    cycle(1'b0, 4'd0, 16'h0, 4'd15, 4'd0);
    judge(~CHECKERBOARD, CHECKERBOARD, 1'b1);
    cycle(1'b1, 4'd0, ~CHECKERBOARD, 4'd15, 4'd0);
    judge(~CHECKERBOARD, CHECKERBOARD, 1'b0);
    cycle(1'b1, 4'd7, CHECKERBOARD, 4'd0, 4'd0);
    judge(~CHECKERBOARD, ~CHECKERBOARD, 1'b1);
    cycle(1'b1, 4'd8, ~CHECKERBOARD, 4'd7, 4'd0);
    judge(CHECKERBOARD, ~CHECKERBOARD, 1'b1);
    cycle(1'b1, 4'd15, CHECKERBOARD, 4'd8, 4'd7);
    judge(~CHECKERBOARD, CHECKERBOARD, 1'b1);
    cycle(1'b0, 4'd0, 16'h0, 4'd15, 4'd8);
    judge(CHECKERBOARD, ~CHECKERBOARD, 1'b1);
    cycle(1'b0, 4'd0, 16'h0, 4'd0, 4'd15);
    judge(~CHECKERBOARD, CHECKERBOARD, 1'b1);

    // FIGURES
    lowest_pass = 16;
    for (code = 15; code >= 0; code--)
      if (pass[code]) lowest_pass = code;
    split_a = dut.split_at(0, 1'b1, dut.delay_a[sae_code]);
    if (dut.split_at(0, 1'b0, dut.delay_a[sae_code]) < split_a)
      split_a = dut.split_at(0, 1'b0, dut.delay_a[sae_code]);
    split_b = dut.split_at(1, 1'b1, dut.delay_b[sae_code]);
    if (dut.split_at(1, 1'b0, dut.delay_b[sae_code]) < split_b)
      split_b = dut.split_at(1, 1'b0, dut.delay_b[sae_code]);
    $display("train_ready = %0d", ready === 1'b1);
    $display("train_failed = %0d", failed !== 1'b0);
    $display("ready_edge = %0d", ready_edge);
    $display("cal_code = %0d", trained);
    $display("applied_code = %0d", sae_code);
    $display("t0_code = %0d", lowest_pass);
    $display("bit_errors = %0d", bit_errors);
    $display("access_ns = %0.4f", access);
    $display("split_mv = %0.2f", split_a < split_b ? split_a : split_b);
    for (code = 0; code < 16; code++)
      $display("pass_code_%0d = %0d", code, pass[code]);
    for (code = 0; code < 16; code++)
      $display("access_ns_%0d = %0.4f", code, code_access[code]);
    $finish;
  end

  initial begin
    #2000;
    $fatal(1, "poise_rf_tb: no result after 2 us");
  end

endmodule
