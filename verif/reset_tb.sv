// Power-up reset test of the calibration controller.
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 10.0;
  localparam int RESET_EDGES = 2;      // falling edges with train high, as the README asks
  localparam int HELD_EDGES = 4;       // further falling edges with train still high
  localparam int AFTER_EDGES = 5;      // falling edges watched after training ends
  localparam int RESTART_EDGES = 2;    // falling edges with train high for the second training
  localparam int PASSING_CODE = 6;     // least code at which the stand-in reads right

  logic        clk = 1'b0;
  logic        train = 1'b1;
  logic [15:0] rdata_a;
  logic [15:0] rdata_b;
  logic        flag_a;
  logic        flag_b;
  wire         busy;
  wire         ready;
  wire         failed;
  wire         wen;
  wire  [3:0]  raddr_a;
  wire  [3:0]  raddr_b;
  wire  [3:0]  waddr;
  wire  [15:0] wdata;
  wire  [3:0]  code;
  wire  [4:0]  threshold;

  rf_cal dut (.*);

  // CLOCK
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // ARRAY STAND-IN
  // Read data and flags stay unknown until train falls. From then on a read
  // returns the stored word 2 ns after the rising edge, inverted below
  // PASSING_CODE, and writes land in the low phase.
  logic [15:0] memory [0:15];
  logic [3:0]  write_address;
  logic [15:0] write_data;
  logic        write_enable = 1'b0;
  bit          driven = 1'b0;

  initial
    for (int word = 0; word < 16; word++)
      memory[word] = '0;

  always @(negedge train)
    if (!driven) begin
      driven = 1'b1;
      rdata_a = '0;
      rdata_b = '0;
      flag_a = 1'b0;
      flag_b = 1'b0;
    end

  always @(posedge clk)
    if (driven) begin
      write_address <= waddr;
      write_data <= wdata;
      write_enable <= wen;
      flag_a <= 1'b0;
      flag_b <= 1'b0;
      rdata_a <= #2 code >= PASSING_CODE ? memory[raddr_a] : ~memory[raddr_a];
      rdata_b <= #2 code >= PASSING_CODE ? memory[raddr_b] : ~memory[raddr_b];
      flag_a <= #2 1'b1;
      flag_b <= #2 1'b1;
    end

  always @(negedge clk)
    if (write_enable)
      memory[write_address] <= write_data;

  // UNKNOWN OUTPUTS
  // Every output bit and the clock gate's enable are looked at 0.1 ns after
  // each edge, once the edge's updates have settled. The count starts at the
  // third falling edge, where the state register first sees the synchronised
  // train. Before it, a clean simulation takes the else branch on an unknown
  // train_sync, which hardware need not do.
  logic [41:0] outputs;
  assign outputs = {busy, ready, failed, dut.clock_enable, wen, raddr_a, raddr_b, waddr, wdata,
                    code, threshold};

  int falls = 0;
  bit finished = 1'b0;
  int unknown = 0;
  int samples = 0;

  always @(negedge clk)
    falls += 1;

  always @(clk) begin
    #0.1;
    if (falls > RESET_EDGES && !finished) begin
      samples += 1;
      for (int k = 0; k < $bits(outputs); k++)
        unknown += $isunknown(outputs[k]);
      if ($isunknown(outputs))
        $display("unknown outputs at %0.1f ns: busy %b ready %b failed %b clock_enable %b wen %b raddr_a %b raddr_b %b waddr %b wdata %b code %b threshold %b",
                 $realtime, busy, ready, failed, dut.clock_enable, wen, raddr_a, raddr_b, waddr,
                 wdata, code, threshold);
    end
  end

  // SEQUENCE
  // Training runs from power-up, then again after train is raised over the
  // least two falling edges with the gated clock stopped.
  task automatic await_training(input string which);
    fork : training
      begin
        wait (ready === 1'b0 && failed === 1'b0 && busy === 1'b1);
        wait (ready === 1'b1 || failed === 1'b1);
        disable training;
      end
      begin
        #(20 * PERIOD);
        $display("%0s training did not end within 20 cycles of the fall of train", which);
        $fatal(1);
      end
    join
    repeat (AFTER_EDGES) @(negedge clk);
  endtask

  initial begin
    repeat (RESET_EDGES + HELD_EDGES) @(negedge clk);
    #2 train = 1'b0;
    await_training("first");

    #1 train = 1'b1;
    repeat (RESTART_EDGES) @(negedge clk);
    #2 train = 1'b0;
    await_training("second");
    #1 finished = 1'b1;

    $display("checked %0d edges, training ended with code %0d, T %0d, ready %b, failed %b",
             samples, code, threshold, ready, failed);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
