// Sense timing calibration controller for the register file.
module rf_cal (
  input  logic        clk,
  input  logic        train,
  input  logic [15:0] rdata_a,
  input  logic [15:0] rdata_b,
  input  logic        flag_a,     // port A output latch has the word
  input  logic        flag_b,
  output logic        busy,
  output logic        ready,
  output logic        failed,
  output logic        wen,
  output logic [3:0]  raddr_a,
  output logic [3:0]  raddr_b,
  output logic [3:0]  waddr,
  output logic [15:0] wdata,
  output logic [3:0]  code,
  output logic [4:0]  threshold   // lowest passing code, 16 if none
);

  logic train_meta;
  logic train_sync;
  logic clock_enable;
  logic gclk;

  // TRAIN SYNCHRONISER
  // On the free clock, so that a rise of train can open the gate again.
  always_ff @(negedge clk) begin
    train_meta <= train;
    train_sync <= train_meta;
  end

  // CLOCK GATE
  rf_cal_gate gate (
    .clk    (clk),
    .enable (clock_enable),
    .gclk   (gclk)
  );

  // SEARCH
  rf_cal_core core (
    .clk          (gclk),
    .train_sync   (train_sync),
    .rdata_a      (rdata_a),
    .rdata_b      (rdata_b),
    .flag_a       (flag_a),
    .flag_b       (flag_b),
    .busy         (busy),
    .ready        (ready),
    .failed       (failed),
    .clock_enable (clock_enable),
    .wen          (wen),
    .raddr_a      (raddr_a),
    .raddr_b      (raddr_b),
    .waddr        (waddr),
    .wdata        (wdata),
    .code         (code),
    .threshold    (threshold)
  );

endmodule
