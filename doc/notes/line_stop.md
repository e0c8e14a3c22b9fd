# A line that stops after the taps in use

Every rising and falling clock edge rippled through all 16 stages of both
delay lines, although training settles at T = 4 (code 5 applied) at every
corner and only taps 0 to 5 are then read. In the extracted line at ss_cold
the ripple beyond tap 7 cost 0.58 of the line's 2.14 pJ a cycle (delay_line
deck with stage 8 held, one-off run of 2026-12-22).

The first halves of stages 6 and 8 are rf_csinv_ng, the n-starved inverter
with an enable. Stage 8 is enabled by the code's top bit c3, stage 6 by c3
or c2 and c1 (two NAND2 gates in the line). So the line runs to tap 5 for
codes 0 to 5, to tap 7 for codes 6 and 7, and through all 16 taps for the
codes above, which training tries. A disabled stage's 0.42 keeper holds its
output high through both edges.

- The enable nfet (1.68) sits between the switching nfet and the starver.
  Placed below the starver, its node floated up while the enable was low,
  and when the enable rose it pulled vbn down through the starver's gate.
  That slowed every stage for the rest of the cycle and the gated step by
  38%, and the DNL rose from 0.09 to 0.37 LSB (extracted netlist with the
  devices added, one-off runs). Between switch and starver the DNL stayed
  at 0.07 LSB.
- Each gated step is about 9 ps longer at tt than its neighbours, from the
  enable device and the keeper's drain (0.08 to 0.10 LSB). The delay_line
  bench reads a DNL of 0.18 LSB at tt with the gates against 0.10 without,
  but a rerun of the same deck with bypass off and a 5 ps time step gives
  0.100 and 0.102 LSB, with the largest error at step 12 in both. The
  bench's tolerances (simulator_tolerances.md) move single steps by a few
  picoseconds (one-off runs of 2026-12-22).
- The code changes 1 ns after a falling edge, while the line is low and a
  gated stage's output is high whatever its enable, so a code change never
  makes an edge of its own.

| Power at tt (power bench, one-off runs of 2026-12-22) | mW |
|---|---|
| redrawn line, 4/0.5 amplifier pair, no stop | 1.747 |
| line stops at tap 7 for codes below 8 | 1.602 |
| and at tap 5 for codes below 6 | 1.573 |
