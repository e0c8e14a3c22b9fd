* Each output drives a kit inverter and 10 fF of wire.

xload_rdata_a0 rdata_a0 0 0 vbench vbench rdata_a0_load sky130_fd_sc_hd__inv_1
cwire_rdata_a0 rdata_a0 0 10f
xload_rdata_a1 rdata_a1 0 0 vbench vbench rdata_a1_load sky130_fd_sc_hd__inv_1
cwire_rdata_a1 rdata_a1 0 10f
xload_rdata_a2 rdata_a2 0 0 vbench vbench rdata_a2_load sky130_fd_sc_hd__inv_1
cwire_rdata_a2 rdata_a2 0 10f
xload_rdata_a3 rdata_a3 0 0 vbench vbench rdata_a3_load sky130_fd_sc_hd__inv_1
cwire_rdata_a3 rdata_a3 0 10f
xload_rdata_a4 rdata_a4 0 0 vbench vbench rdata_a4_load sky130_fd_sc_hd__inv_1
cwire_rdata_a4 rdata_a4 0 10f
xload_rdata_a5 rdata_a5 0 0 vbench vbench rdata_a5_load sky130_fd_sc_hd__inv_1
cwire_rdata_a5 rdata_a5 0 10f
xload_rdata_a6 rdata_a6 0 0 vbench vbench rdata_a6_load sky130_fd_sc_hd__inv_1
cwire_rdata_a6 rdata_a6 0 10f
xload_rdata_a7 rdata_a7 0 0 vbench vbench rdata_a7_load sky130_fd_sc_hd__inv_1
cwire_rdata_a7 rdata_a7 0 10f
xload_rdata_a8 rdata_a8 0 0 vbench vbench rdata_a8_load sky130_fd_sc_hd__inv_1
cwire_rdata_a8 rdata_a8 0 10f
xload_rdata_a9 rdata_a9 0 0 vbench vbench rdata_a9_load sky130_fd_sc_hd__inv_1
cwire_rdata_a9 rdata_a9 0 10f
xload_rdata_a10 rdata_a10 0 0 vbench vbench rdata_a10_load sky130_fd_sc_hd__inv_1
cwire_rdata_a10 rdata_a10 0 10f
xload_rdata_a11 rdata_a11 0 0 vbench vbench rdata_a11_load sky130_fd_sc_hd__inv_1
cwire_rdata_a11 rdata_a11 0 10f
xload_rdata_a12 rdata_a12 0 0 vbench vbench rdata_a12_load sky130_fd_sc_hd__inv_1
cwire_rdata_a12 rdata_a12 0 10f
xload_rdata_a13 rdata_a13 0 0 vbench vbench rdata_a13_load sky130_fd_sc_hd__inv_1
cwire_rdata_a13 rdata_a13 0 10f
xload_rdata_a14 rdata_a14 0 0 vbench vbench rdata_a14_load sky130_fd_sc_hd__inv_1
cwire_rdata_a14 rdata_a14 0 10f
xload_rdata_a15 rdata_a15 0 0 vbench vbench rdata_a15_load sky130_fd_sc_hd__inv_1
cwire_rdata_a15 rdata_a15 0 10f
xload_rdata_b0 rdata_b0 0 0 vbench vbench rdata_b0_load sky130_fd_sc_hd__inv_1
cwire_rdata_b0 rdata_b0 0 10f
xload_rdata_b1 rdata_b1 0 0 vbench vbench rdata_b1_load sky130_fd_sc_hd__inv_1
cwire_rdata_b1 rdata_b1 0 10f
xload_rdata_b2 rdata_b2 0 0 vbench vbench rdata_b2_load sky130_fd_sc_hd__inv_1
cwire_rdata_b2 rdata_b2 0 10f
xload_rdata_b3 rdata_b3 0 0 vbench vbench rdata_b3_load sky130_fd_sc_hd__inv_1
cwire_rdata_b3 rdata_b3 0 10f
xload_rdata_b4 rdata_b4 0 0 vbench vbench rdata_b4_load sky130_fd_sc_hd__inv_1
cwire_rdata_b4 rdata_b4 0 10f
xload_rdata_b5 rdata_b5 0 0 vbench vbench rdata_b5_load sky130_fd_sc_hd__inv_1
cwire_rdata_b5 rdata_b5 0 10f
xload_rdata_b6 rdata_b6 0 0 vbench vbench rdata_b6_load sky130_fd_sc_hd__inv_1
cwire_rdata_b6 rdata_b6 0 10f
xload_rdata_b7 rdata_b7 0 0 vbench vbench rdata_b7_load sky130_fd_sc_hd__inv_1
cwire_rdata_b7 rdata_b7 0 10f
xload_rdata_b8 rdata_b8 0 0 vbench vbench rdata_b8_load sky130_fd_sc_hd__inv_1
cwire_rdata_b8 rdata_b8 0 10f
xload_rdata_b9 rdata_b9 0 0 vbench vbench rdata_b9_load sky130_fd_sc_hd__inv_1
cwire_rdata_b9 rdata_b9 0 10f
xload_rdata_b10 rdata_b10 0 0 vbench vbench rdata_b10_load sky130_fd_sc_hd__inv_1
cwire_rdata_b10 rdata_b10 0 10f
xload_rdata_b11 rdata_b11 0 0 vbench vbench rdata_b11_load sky130_fd_sc_hd__inv_1
cwire_rdata_b11 rdata_b11 0 10f
xload_rdata_b12 rdata_b12 0 0 vbench vbench rdata_b12_load sky130_fd_sc_hd__inv_1
cwire_rdata_b12 rdata_b12 0 10f
xload_rdata_b13 rdata_b13 0 0 vbench vbench rdata_b13_load sky130_fd_sc_hd__inv_1
cwire_rdata_b13 rdata_b13 0 10f
xload_rdata_b14 rdata_b14 0 0 vbench vbench rdata_b14_load sky130_fd_sc_hd__inv_1
cwire_rdata_b14 rdata_b14 0 10f
xload_rdata_b15 rdata_b15 0 0 vbench vbench rdata_b15_load sky130_fd_sc_hd__inv_1
cwire_rdata_b15 rdata_b15 0 10f
xload_sae_code0 sae_code0 0 0 vbench vbench sae_code0_load sky130_fd_sc_hd__inv_1
cwire_sae_code0 sae_code0 0 10f
xload_sae_code1 sae_code1 0 0 vbench vbench sae_code1_load sky130_fd_sc_hd__inv_1
cwire_sae_code1 sae_code1 0 10f
xload_sae_code2 sae_code2 0 0 vbench vbench sae_code2_load sky130_fd_sc_hd__inv_1
cwire_sae_code2 sae_code2 0 10f
xload_sae_code3 sae_code3 0 0 vbench vbench sae_code3_load sky130_fd_sc_hd__inv_1
cwire_sae_code3 sae_code3 0 10f
xload_ready ready 0 0 vbench vbench ready_load sky130_fd_sc_hd__inv_1
cwire_ready ready 0 10f
xload_failed failed 0 0 vbench vbench failed_load sky130_fd_sc_hd__inv_1
cwire_failed failed 0 10f
