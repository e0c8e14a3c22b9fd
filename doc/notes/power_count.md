# Power with the controller counted

The power row is the power bench at tt: 100 MHz, two reads and one write a
cycle on random addresses and words, over the ten cycles after training.
Until commit 6ed5505 it left out the controller, whose d_cosim model draws
nothing, and its reads saw mostly zero words, because the array started
from zeros (32% of output bits toggled).

The bench now starts from random words of a fixed seed
(scripts/array_ic.tcl, seed 7411), and 47% of the output bits toggle
from read to read. The controller's cells on clk are in the macro netlist
as the kit's transistors: the clock gate (dlclkp_1) with the root buffer of
its tree (clkbuf_4), and the train synchroniser (two dfxtp_1) behind its
own always-open dlclkp_1, clkbuf_4 and clkinv_1. After training the gate
holds the search's clock still, so these cells and the clk pin's load are
what the controller draws in the row's window. The search's own logic is
timed and estimated by the flow bench with OpenSTA.

| Figure at tt, 1.8 V, 100 MHz | Value | Run |
|---|---|---|
| power row: reading and writing random words | 1.577 mW | power bench, CI run of 2026-12-24 at commit 6ed5505 |
| training | 1.585 mW | same |
| idle, clock running | 1.266 mW | same |
| clock stopped | 15.9 uW | same |
| routed controller, training (OpenSTA) | 575 uW | flow bench, same run |
| routed controller, clock gated (OpenSTA) | 69 uW | same |
| before: power row with nothing counted for the controller, zero words | 1.495 mW | power bench, CI run at commit 5a22486 |

The power row is met by 23 uW. The routed controller's gated figure
includes the gate and the synchroniser, which the power bench already
counts, so the macro with the whole controller draws at most 1.646 mW at
tt, 46 uW over 1.6 mW; the controller's rdata port buffers and flag inputs
are most of what OpenSTA finds after training
(doc/notes/controller_clock_gate.md). That sum is an estimate from
OpenSTA's propagated activity beside a transistor figure, and no run
simulates the routed controller in transistors.

The power by block is `make power-blocks`: the power bench at tt with each
block of the macro (control, decoder, timing, array, the controller's kit
cells) on its own supply, metered by a 0 V source (scripts/power_blocks.tcl,
tested by tests/test_power_blocks.tcl). It has not been run on this
change, because nothing may run beside CI and the CI run ended too late in
this session for a further whole-circuit run, so no split by block is
given here.

