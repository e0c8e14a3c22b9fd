# Controller vectors wider than 32 bits

The first cosimulation returned wrong bits above bit 31 of both vectors (36
inputs, 40 outputs).

Cause: ngspice's stock Verilator adapter packs port bits with `1 << n` on a
plain int, so bits 32 and up alias onto bits 0 to 7.

Fix: the build compiles the adapter from a copy that shifts a 64-bit one
(Makefile, rule for build/rtl/rf_cal_cosim.so). The controller test
(`make cosim-test`) uses the flags, the code and T, which sit above bit 31.
