# Read wordline end and bitline swing

The read wordline of the first circuit stayed on about 0.35 ns after SAE at
tt, because it ends only when rclk falls: saeb gates the NAND3 that makes
rclkb, rf_invbig drives rclk into 16 wordline gates, and each wordline's
NAND3 and driver follow. Two changes were tried.

- A faster rclk fall. rf_invbig's nfet is as wide as its pfet (4 um) and the
  saeb pfet of the NAND3 is 4 um. This is kept. With a 2 um stop device in
  place it moved the wordline's end at ss_cold from 0.32 to 0.23 ns after
  SAE. Without the stop device the wordline ends 0.30 ns after SAE at tt
  (weak_cell deck, below), against 0.35 ns in the first circuit.
- A stop device in each read wordline driver: a pfet from vpwr onto the
  driver's input, gated by saeb, so that the wordline falls one stage after
  SAE. At 2 um it fought the NAND3 stack until rclk fell and gained little
  (0.32 ns after SAE at ss_cold). At 4 um it ended the wordline 0.20 ns
  after SAE at ss_cold and 0.11 ns at tt. It was taken out again.

The stop device was measured in the weak_cell deck at tt with the drawn core
and the same mismatch seed, with and without it (one-off runs of
2026-12-22):

| | without | with 4 um stop |
|---|---|---|
| wordline fall after SAE (ns) | 0.30 | 0.11 |
| lowest low bitline (V) | 0.14 | 0.26 |
| supply energy a cycle, 8 columns and the line (pJ) | 7.58 | 7.95 |

It saved 0.12 V of swing on the low bitline, about 0.2 pJ a cycle over 32
bitlines, but its 64 um of gate on each saeb cost about 0.65 pJ, and it
moved SAE 0.15 ns later at ss_cold. The energy saved is therefore negative,
and the device is not used.

The swing is set before SAE, not after it. With the drawn line a step is 2.5
to 3.6 times the bitline's 80 mV time, and training ends up to two steps
above the least code that reads, so the split at SAE is 0.5 to 0.9 V at tt
and the low bitline is near 1 V when the amplifier fires. A finer step, or
a line that stops at the selected tap, would save more than any change to
the wordline's end.

The amplifier's kickback is not limited. Isolating the input pair from the
bitlines with pass devices that open at SAE was sized on paper: the gate
capacitance of the 6/0.5 pair (about 26 fF) behind a 1 um pfet lags the
bitline by about 100 ps, which at the tt slope loses most of the split, and
a pass device wide enough to avoid that loads the bitline more than the
kickback costs.
