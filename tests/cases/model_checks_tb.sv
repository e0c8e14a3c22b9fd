// Pin timing checks of the poise_rf model, one case a run.
`timescale 1ns / 1ps

module model_checks_tb;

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

  initial begin
    #5;
    forever begin
      clk = 1'b1;
      #5;
      clk = 1'b0;
      #5;
    end
  end

  // Inputs that a case moves
  localparam integer NONE = 0;
  localparam integer WDATA = 1;
  localparam integer WADDR = 2;
  localparam integer WEN = 3;
  localparam integer RADDR = 4;

  // One cycle from a falling edge: the inputs are set 1 ns later, and the
  // change, if any, comes at offset from the rising edge. The task returns at
  // the falling edge after the read.
  task automatic cycle(input logic write, input logic [3:0] word, input logic [15:0] data,
                       input logic [3:0] address, input integer moving, input real offset);
    #1;
    wen = write;
    waddr = word;
    wdata = data;
    raddr_a = address;
    raddr_b = address;
    if (moving != NONE) begin
      #(4.0 + offset);
      case (moving)
        WDATA: wdata = ~data;
        WADDR: waddr = word + 4'd1;
        WEN: wen = !write;
        RADDR: raddr_a = address + 4'd1;
      endcase
    end
    @(negedge clk);
  endtask

  integer moving;
  real    offset;

  initial begin
    if (!$value$plusargs("moving=%d", moving)) moving = NONE;
    if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
    #22 train = 1'b0;
    wait (ready === 1'b1 || failed === 1'b1);
    @(negedge clk);

    cycle(1'b1, 4'd3, 16'h5555, 4'd0, NONE, 0.0);
    cycle(1'b1, 4'd4, 16'h0F0F, 4'd0, NONE, 0.0);
    cycle(1'b1, 4'd5, 16'h00FF, 4'd0, NONE, 0.0);
    cycle(1'b1, 4'd3, 16'h1234, 4'd0, moving == RADDR ? NONE : moving, offset);
    cycle(1'b0, 4'd0, 16'h0, 4'd4, moving == RADDR ? RADDR : NONE, offset);
    $display("read_word = %0d", rdata_a);
    $display("port_b_word = %0d", rdata_b);
    $display("word_3 = %0d", dut.memory[3]);
    $display("word_4 = %0d", dut.memory[4]);
    $finish;
  end

  initial begin
    #1000;
    $fatal(1, "model_checks_tb: no result after 1 us");
  end

endmodule
