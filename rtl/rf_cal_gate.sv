// Latch-based clock gate of the controller's search, for simulation.
module rf_cal_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

  logic enable_latched;

  // The latch is open while clk is low, so the enable settles in the low
  // phase and the gated clock carries only whole high phases.
  always_latch
    if (!clk)
      enable_latched = enable;

  assign gclk = clk && enable_latched;

endmodule
