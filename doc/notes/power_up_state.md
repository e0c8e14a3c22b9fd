# Whole-circuit runs start from a power-up state

A DC operating point of the whole macro did not finish in 15 CPU minutes.
ngspice fell back to dynamic gmin stepping on the 256 bistable cells, the
output latches and the flip-flops.

Fix: the whole-circuit benches skip the operating point (`uic`) and start from
a written state. scripts/array_ic.tcl writes an `.ic` for every cell (all
zeros), and the benches set the supply and the two bias nodes. A run with no
cell state was also tried: the cells sat near their metastable point and the
first nanosecond took minutes, so the cell state stays.

The bias nodes reach their operating point within a few nanoseconds, well
before training starts at 50 ns.
