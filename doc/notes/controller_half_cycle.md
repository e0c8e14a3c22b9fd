# Controller half-cycle paths

The controller samples the read words at the falling edge that ends each
training read, and the code of the next trial must reach the macro before the
next rising edge. Two half-cycle paths therefore run between the controller
and the macro:

- In the high phase, the read words and SAE flags become valid one access
  time after the rising edge and must reach the controller's flip-flops.
- In the low phase, the next code must be chosen from the read just captured
  and reach the delay lines' tap trees, and the next addresses must pass the
  training mux, the read-address latches and the predecoders.

The whole-circuit runs can't show either path, because the Verilated
controller has no gate delay. The flow (flow/rf_cal.tcl) times both.

## First controller

The first controller compared the live read words at the falling edge and set
the next code there. Mapped onto sky130_fd_sc_hd without sizing (Yosys and
OpenSTA, ss_n40C_1v60 Liberty, ideal wires), the path from the read words
through the compare and the next-code adder to the flip-flops took 4.56 ns
with setup. With the drawn core the access at code 15 is about 4.6 ns at
ss_cold, so a trial at code 15 would have needed a high phase of about 9 ns.

## Fix

The read words and flags are now only registered at the falling edge. The
straight read of a trial is compared in the following cycle, and both
outcomes of the trial (one step up, one step down, or for the last trial the
two applied codes and values of T) are registered when its crossed read
starts. In the low phase after the crossed read, the compare of the captured
words and the two flags only selects between those registers, and the choice
is registered at the next falling edge. Training keeps its ten cycles, so the
first usable edge is still edge 14, and the cosimulation test, the logic bench
and the whole-circuit benches see the same search.

The first routed run with the words registered at the falling edge still
computed the next code with an adder after the compare, and missed setup in
the low phase at ss by 7.3 ns. Four changes closed it:

- Both outcomes of a trial are registered ahead, as above, so only a mux
  follows the compare.
- The macro drove the code wires into both tap trees from one rf_buf, whose
  first inverter (0.42 um NMOS) drives the complement wire. The code took
  3.2 ns to settle at ss_cold. A new leaf, rf_code_buf, with both stages four
  times rf_buf's first, settles it in 0.88 ns.
- At ss and -40 C the flow's three- and four-input ORs and NORs took 0.9 to
  1.5 ns each in the 32-bit compare. The flow leaves them out.
- The code's output delay is the least lead of the code over clk that still
  fires the sense enable within 5 ps of its settled time
  (benches/controller_paths.sp), 0.66 ns at ss_cold and 0.34 ns at ff_cold,
  instead of the time the wires take to settle to 10% of the rail.

## Result

Routed on sky130hd, with a 5% derate and the input and output delays of
flow/rf_cal.sdc (flow bench, CI run at commit dca5590):

| Figure | ss_n40C_1v60 | ff_n40C_1v95 |
|---|---|---|
| setup slack (ns) | 0.071 | 1.859 |
| hold slack (ns) | 0.640 | 0.183 |

The least high phase for training is 4.41 ns and the least low phase
4.93 ns, each the larger of the two corners and both set at ss. Training
holds at 100 MHz with equal phases at every corner, with 71 ps to spare in
the low phase at ss_cold.

With the redesigned read timing (read_timing.md), where the code drives
decoders inside the line, benches/controller_paths.sp gives a lead of
0.18 ns at ss_cold and 0.12 ns at ff_cold (one-off schematic runs of
2026-12-23), and the access at code 15, the controller's input delay, is
3.68 ns at ss_cold, 1.62 V, and 1.72 ns at ff_cold, 1.98 V (model bench
block runs of 2026-12-23). The flow bench then gives (CI run at commit
2f20ab4):

| Figure | ss_n40C_1v60 | ff_n40C_1v95 |
|---|---|---|
| setup slack (ns) | 0.265 | 1.858 |
| hold slack (ns) | 0.654 | 0.187 |

The least high phase for training is 3.48 ns and the least low phase
4.74 ns, both set at ss.

## Gated clock and clock terms

The search now runs on a clock gated by the kit's sky130_fd_sc_hd__dlclkp_1
(controller_clock_gate.md), and flow/rf_cal.sdc carries the chip clock's
terms. Every setup check has 0.15 ns of period jitter, and the half-cycle
paths have a duty-cycle error of 0.25 ns on top, 0.4 ns in all. The SDC
gives the reasons for both numbers.

The first routed run of the gated controller missed setup at ss by 1.18 ns,
on the code's low-phase path (flow bench, working tree, 2026-12-24). The
stock CTS had put two clkbuf_16 levels ahead of the gate for its three
sinks and two more behind it, so the search's flip-flops saw clk 1.86 ns
late at ss, against 0.90 ns without the gate. Every low-phase path starts
at those flip-flops and ends at the macro's pins, which are timed from the
clk pin, so it lost that time and the 0.4 ns of clock terms as well. Three
changes closed it:

- Each port's word is compared with the reference and with its complement
  before the capture flip-flops, which now hold the four results and the
  flags instead of the 32 bits. The high phase carries the compares, since
  the late gated clock gives the capture flip-flops the time, and the low
  phase keeps a few gates and the code mux.
- Busy, the write and read enables and the word selects are registered from
  the next state, so each output to the array leaves a flip-flop through
  its port buffer alone. With the compares moved but the decode still
  behind the state register, busy missed by 1.12 ns and the read addresses
  by 0.82 ns.
- CTS builds the gated net alone (CTS_ARGS with -clk_nets core.clk). clk
  drives the gate and the synchroniser straight from the pin, which puts
  the search's flip-flops 1.19 ns after clk at ss.

With these, the flow bench gives (working tree, 2026-12-24):

| Figure | ss_n40C_1v60 | ff_n40C_1v95 |
|---|---|---|
| setup slack (ns) | 0.217 | 1.860 |
| hold slack (ns) | 0.596 | 0.134 |

The half-cycle paths need a high phase of 4.04 ns and a low phase of
4.38 ns at the clk pin, both set at ss. The clock terms leave at least
4.60 ns for either phase, and that also covers the macro's access at code
15 (3.68 ns at ss_cold), so a training high phase of the 5 ns clock keeps
0.56 ns in hand (the own row training_high_margin). The code's path to the
macro still sets the low phase, with 0.22 ns to spare at ss.
