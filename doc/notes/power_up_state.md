# Whole-circuit runs start from a power-up state

A DC operating point of the whole macro did not finish in 15 CPU minutes.
ngspice fell back to dynamic gmin stepping on the 256 bistable cells, the
output latches and the flip-flops.

Fix: the whole-circuit benches skip the operating point (`uic`) and start from
a written state. scripts/array_ic.tcl writes an `.ic` for every cell (all
zeros), and the benches set the supply and the two bias nodes. A run with no
cell state was also tried: the cells sat near their metastable point and the
first nanosecond took minutes, so the cell state stays.

## Bias start-up

The bias_start bench ramps the supply from zero in 20 ns with no initial
condition anywhere, and loads the bias with both delay lines and both read
clock delays, as in the macro. The bias nodes come within 5 mV of their final
values 101 ns (ff_cold) to 252 ns (sf_hot) after the ramp ends, and the line
then fires SAE at its code-8 delay (CI run at commit 5813894). The bias_settle row holds this under
350 ns at every corner, and the README asks for train to stay high for 0.5 us
after the supply is up.

The whole-circuit benches keep the `.ic` on vbp and vbn. Without it each of
them would spend up to 252 ns of simulated time, about as long as the rest of
the run, on a start-up that the short bench already shows, and the training
would have to start later. The `.ic` values lie within 0.3 V of the settled
ones (vbp is 0.27 V high at ff_cold). Started from them with the supply already up, the bias_start deck
came within 5 mV after 34 ns (tt), 48 ns (ss_cold) and 72 ns (sf_hot), before
the first training trial reads at 75 ns (one-off runs of 2026-12-22 with the
schematic line, not kept).
