# Sense amplifier input pair and bitline energy

With the drawn core the power at tt was 1.74 mW against the 1.6 mW limit,
and 1.80 mW once the taps and the tree were widened for the access time
(drawn_timing_core.md). We split the macro's supply in a one-off copy of the
power deck at tt (commit 5813894, 1.74 mW in all):

| Block | Power (mW) |
|---|---|
| array: cells, precharge, sense amplifiers, output latches, write drivers | 0.82 |
| timing: two delay lines, two read clock delays, bias, flags | 0.66 |
| controller, clock, latches and flip-flops | 0.20 |
| decoders and wordline drivers | 0.07 |

A read at ss_cold (droop deck, one-off run with probes, same commit) showed
where the array's share goes. At SAE the split was already 0.74 V, and
while SAE stayed high the high bitline fell from 1.62 to 1.09 V and the low
one to 0.18 V. The high bitline falls because the StrongARM pulls x1 and x2
to ground, and the 6/0.5 input pair couples that step onto the bitlines
through about 26 fF of gate each, several times the bitline's own wiring.
Every read column then restores about 2 V of swing on 40 fF.

Fix: the input pair is 4/0.5, which takes a third off the largest
capacitance on each read bitline and off the kickback charge. The same change costs
offset, which is the pair's only reason to be large:

| Input pair | Offset sigma, 30 samples at tt (mV) | Energy a cycle, 8 columns and the line, tt (pJ) |
|---|---|---|
| 6/0.5 schematic | 5.97 | 6.24 |
| 4/0.5 schematic | 7.26 | 5.68 |
| 4/0.5 drawn | 8.80 | |

The offsets are from the sense_offset bench (`signoff sim`, one-off runs of
2026-12-22), the drawn one from the timing_core configuration. The energies
are from the weak_cell deck at tt with the schematics and an average of the
supply current over 14 cycles, also one-off runs. Scaled to the macro's 32
amplifiers that predicted about 0.2 mW, but the power bench at tt went only
from 1.80 to 1.75 mW (one-off runs of 2026-12-22 with the redrawn line,
before and after). We have not found why the saving in the macro is a
quarter of the prediction. The weakest read stack still splits by at least
202 mV at ss_cold (weak_cell_split, against 89 mV, CI run at commit
9c5c3ac).

The input pair stays at L 0.5, because the kit's mismatch rises steeply at
shorter lengths (sense_amplifier_offset.md).
