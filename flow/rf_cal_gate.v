// Clock gate of the controller's search as the kit's integrated gating cell, for the flow.
module rf_cal_gate (
  input  clk,
  input  enable,
  output gclk
);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gclk)
  );

endmodule
