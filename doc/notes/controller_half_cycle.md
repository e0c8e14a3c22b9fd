# Controller half-cycle paths

The controller samples the read words at the falling edge that ends each
training read, and sets the next code and the next addresses at that same
edge. So two half-cycle paths run between the controller and the macro:

- In the high phase, the read words become valid one access time after the
  rising edge and must pass the 32-bit compare and the next-code logic before
  the controller's flip-flops close.
- In the low phase, the new addresses must pass the training mux, the
  read-address latches and the predecoders, and the new code the line's tap
  tree, before the rising edge.

The whole-circuit runs can't show either path, because the Verilated
controller has no gate delay. The slack rows can't show them until the flow
gives the controller a clock with these phases and input and output delays.

## Estimate

We mapped rtl/rf_cal.sv onto sky130_fd_sc_hd with Yosys (`synth -flatten`,
`dfflibmap` and `abc` with the ss_n40C_1v60 Liberty, lpflow cells left out)
and timed the netlist in OpenSTA with ideal wires and clocks: a 10 ns clock
with a 5 ns high phase, zero input delay on the read words and flags after the
rising edge, 0.2 ns input slews and 10 fF loads. The netlist is unsized, with
none of the buffering and repair that the flow will do, so these are upper
figures, not slack.

| Liberty | read words to flip-flops, with setup (ns) | flip-flop to outputs (ns) |
|---|---|---|
| ss_n40C_1v60 | 4.56 | 7.98 |
| ss_100C_1v60 | 3.87 | 5.59 |
| tt_025C_1v80 | 1.95 | 2.90 |

The output figure comes from one nor3b_1 driving the whole output decode,
which repair would buffer. The input path runs through the compare and then
the adder's carry.

From the delay-line runs of the CI run at commit 6185241, code 15 at ss_cold
gives the sense enable 1.13 + 15 x 0.163 = 3.58 ns after clk. The trained
reads there take about 0.47 ns more from sense enable to data (2.41 ns of
access at code 5, against 1.95 ns to its sense enable), so the access at code
15 is about 4.0 ns. With the unsized controller a training trial at code 8
needs about 7.6 ns of high phase at ss_cold, and one at code 15 about 8.6 ns.
The benches' 5 ns high phase would not serve such a controller at ss_cold.

With the drawn timing core (CI run at commit cf88779) code 15 at ss_cold
gives the sense enable 1.73 + 15 x 0.220 = 5.03 ns after clk, and the trained
reads take 0.58 ns more to data, so the access at code 15 is about 5.6 ns,
longer than the 5 ns high phase on its own. With the redrawn line (CI run at
commit 9c5c3ac) the delay at code 15 is 4.10 ns and the access at code 15
about 4.6 ns, which still leaves well under 1 ns of a 5 ns high phase for the
controller.

Precomputing every next code from the registered search, so that the read
words only select one, brought the unsized path at ss_n40C_1v60 to 4.45 ns
with setup. That gain is too small to matter before the flow sizes the
netlist, so the controller was left as it is.

## Rule for the flow

The flow clocks the controller at the training phases of the datasheet. The
read words and SAE flags get input delays equal to the access time at code 15
at the flow's corner, and the code, addresses, data and write request get
output delays that cover the training mux, the read-address latches and the
predecoders. Until that runs, the datasheet gives the rule for the phases
without the controller's figure, and the case stays in signoff/pending as
controller_phases.

If the high-phase path can't close at a useful clock, the controller can
capture the compare result at the next rising edge instead. The output
latches hold a read's word until the next sense enable, so that path gets a
whole cycle, for one more cycle a trial.
