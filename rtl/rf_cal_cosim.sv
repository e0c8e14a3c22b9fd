// Single-vector wrapper that loads the calibration search into d_cosim.
module rf_cal_cosim (
  input  logic [35:0] in_vec,
  output logic [41:0] out_vec
);

  // d_cosim takes each node list MSB first, so the first nodes are in_vec[35] and out_vec[41].
  // The synchroniser and the clock gate are kit cells in the netlist around it.
  rf_cal_core core (
    .clk          (in_vec[0]),
    .train_sync   (in_vec[1]),
    .rdata_a      (in_vec[17:2]),
    .rdata_b      (in_vec[33:18]),
    .flag_a       (in_vec[34]),
    .flag_b       (in_vec[35]),
    .busy         (out_vec[0]),
    .wen          (out_vec[1]),
    .raddr_a      (out_vec[5:2]),
    .raddr_b      (out_vec[9:6]),
    .waddr        (out_vec[13:10]),
    .wdata        (out_vec[29:14]),
    .code         (out_vec[33:30]),
    .threshold    (out_vec[38:34]),
    .ready        (out_vec[39]),
    .failed       (out_vec[40]),
    .clock_enable (out_vec[41])
  );

endmodule
