# Controller clock gate

After training the controller has nothing to do until train rises again, so
its search stops on a gated clock. rf_cal holds three parts:

| Part | File | Clock |
|---|---|---|
| train synchroniser, two flip-flops | rtl/rf_cal.sv | falling edge of clk |
| clock gate rf_cal_gate | rtl/rf_cal_gate.sv, flow/rf_cal_gate.v in the flow | latch open while clk is low |
| search rf_cal_core | rtl/rf_cal_core.sv | falling edge of the gated clock |

The gate's enable is `train_sync || !(ready || failed)`. It falls at the
falling edge that registers the verdict, in the low phase, where the latch
passes it, so the gated clock carries no further high phase and the
search's last falling edge is that one. The synchroniser stays on the free
clock, so a rise of train reaches train_sync two falling edges later and
opens the gate for the next high phase. The falling edge after it puts the
search in its start state and clears ready and failed. From the rise of
train that is the third falling edge, as before.

In Icarus the gate is a behavioural latch ANDed with clk. The flow reads
flow/rf_cal_gate.v instead, which places sky130_fd_sc_hd__dlclkp_1, and
the flow bench fails unless the routed netlist holds exactly one. In the
macro's netlist the synchroniser and the gate are kit cells around the
cosimulated search (rtl/rf_cal_cosim.sv), and the cosimulation test
stands in for them with XSPICE gates.

## Synchroniser skew in the macro

The first whole-circuit run with the kit cells (macro and droop benches at
tt, working tree of 2026-12-24) trained one cycle early. The trial splits
that the macro bench prints at its fixed trial times were those of the next
read (64 mV at "code 4", the figure code 2 had had), and the droop bench's
first user read followed a read of word 0, so half its bits did not toggle
and its access came out at 11.4 ns.

Cause: the synchroniser's flip-flops were clocked from clk through one
inverter, and the search from clk through the gate, its root buffer and
the cosimulation's input bridge. At the falling edge where train_sync fell,
it fell before the search sampled it, a hold race that a flow would close
by balancing the two trees.

Fix: the synchroniser takes its clock through an always-open dlclkp_1 and
clkbuf_4, the same insertion as the gated clock, ahead of its inverter, so
its output changes after the search has sampled it. The flow builds its
tree on the gated net and times the path from the synchroniser with a hold
check.

## Reset test

The first reset test with the gate passed a controller whose enable left
out train_sync, so that the gate never opened again. The test waited for
ready or failed after the second fall of train, and the ready of the first
training was still high. It now waits for busy high with ready and failed
low before it waits for the verdict, and that controller then fails on the
time-out.

## Power

OpenSTA at the kit's tt Liberty on the routed controller, with the power
bench's activity: clk at 100 MHz, every rdata bit toggling every other cycle
and each flag twice a cycle (flow bench, working tree, 2026-12-24):

| Mode | Power (uW) |
|---|---|
| training, gated clock running | 574.8 |
| after training, gated clock stopped | 69.4 |

The clock tree and the flip-flops take 440 uW of the training figure. With
the gated clock stopped, the rdata port buffers and the word compares take
most of what remains, because the read words still toggle into them, and
the gate and the synchroniser's two flip-flops run with clk. The training
figure is OpenSTA's estimate from its propagated activity, not a count of
the search's own switching.

An AND of each read word with busy ahead of the compares was tried, to keep
the user's reads out of them after training. OpenSTA gave 70.0 uW gated
with busy held low, against 71.7 uW for the same flow without that
activity setting, and the slow setup slack fell from 0.217 to 0.070 ns
(flow bench, working tree, 2026-12-24), so it was dropped. What remains
after training is mostly the rdata port buffers and the flags' inputs. The
power row counts the gate, the synchroniser and the clock pin load in
transistors (power bench), and the flow prints the gated controller beside
it; the two overlap in the gate and the synchroniser.

