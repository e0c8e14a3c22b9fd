# Read timing: short path, read-stack starving, guard from the wordline's start

The read timing was redesigned so that less of the cycle is spent waiting
and the guard step holds its split with the amplifier's worst offset.

- Tap 0 of each line is clk itself, and tap k follows k stages. The tree is
  two levels of one-hot 4:1 transmission gates with a 2.52/1.28 buffer
  between them, selected by NOR and NAND decoders inside the line, so the
  code's four bits reach at most two gates in series. The code is static
  while a read runs, so the decoders cost no read time.
- sel and clk meet in a 2/2 NAND onto saeb, which drives the 17 local SAE
  inverters as before.
- Each stage's falling edge is starved by two series 1.26/0.15 devices with
  their gates on vpwr, the shape of the read stack at three times its width,
  so that its current follows the read current over process, temperature
  and supply droop. The rising edge is starved from the shared replica bias
  (9/0.15 on vbp). The bias lost its vbn branch, which nothing uses now.
- The read clock delay is one stage and a copy of the line's path to sel at
  code 0, then the NAND3 with clk and saeb.
- The read wordline gate takes rclk on the device next to its output, with
  2.0 um nfets, and its driver has a 6 um pfet.

## Why the step is not 1.2 to 1.6 times t80

We aimed at a step of 1.2 to 1.6 times the bitline's 80 mV time (t80) at
every corner. Scratch decks of one stage chain, the bias and a column, run
at the five corners and three crossings (one-off runs of 2026-12-23, not
kept, estimated wiring of 1.1 fF inside a stage and 1.7 fF on a tap) showed
why no sizing of this line reaches it:

- Two inverters with no starving at all step 2.0 t80 at tt, with the taps'
  buffers and wiring on them. The ratio runs from 1.36 (fs_hot) to 2.62
  (ff_cold), because t80 follows the read current while the step follows
  the logic.
- Starving from the first replica (two 0.42/2.64 devices) widened that
  spread to 2.1 to 2.4. The read current over the bias current ran from
  6.8 to 12.3 over the corners, because the long replica sits in triode
  under the pfet diode and does not share the short device's physics.
- A replica of 12 to 24 short devices in series tracked the read current
  within 17%, but to starve with it the mirrors needed ratios of 30 to 45.
  Within the 30 uA bias budget that means starvers about 13 um wide, whose
  own drain capacitance takes the starving over, or stacked diodes, whose
  ratio to a single starver moved by a factor of 3 over the corners.
- A line of one inverter a step, two coupled chains of opposite polarity,
  stepped evenly (DNL 0.14 to 0.23 LSB) at 1.34 to 2.53 t80, but its
  three-branch bias drew 35 uA at ff_cold.
- t80 itself is not the read current alone. t80 times the read current
  varied by 1.34 over the corners (the wordline's rise is in it), and an
  inverter's swing grows with the supply while 80 mV does not, 22% between
  1.62 V and 1.98 V.

The starving devices shaped as the read stack are the replica that tracks
best, so the falling edge uses them directly.

## The guard step and the wordline's start

The first macro runs of the new line (schematic, tt and ff_cold, one-off
runs of 2026-12-23) trained to T = 2 and met every row but the split: the
applied code gave 25.6 mV at tt and 72 mV at ff_cold. The trial at T had
fired SAE when the wordline had reached a tenth of the supply, with
0.01 to 0.02 mV on the bitlines, and the decisive amplifier, which has no
offset in these runs, resolved that correctly before the falling edge.
Splits from leakage before the wordline rises do not pass, because every
trial reads both polarities.

So the guard step must cover the bitline from the wordline's first tenth to
the split needed, not from its half point as t80 does. With the first
wordline driver that took 103 ps at tt and 181 ps at ss_cold against steps
of 79 and 119 ps. Two changes fixed it:

- The faster wordline gate and driver above cut the wordline's rise from a
  tenth to a half of the supply from 53 to 23 ps at tt and from 85 to 49 ps
  at ss_cold (read path deck, one-off runs).
- The starving stack went from 2.5 to 1.26 um, which lengthens the step most
  where the read current is lowest. The step over the time from the
  wordline's tenth to 120 mV is then 1.23 (fs_hot) or more at the five
  corners and three crossings (scratch read path decks with estimated
  wiring).

The macro at tt, ss_cold and ff_cold then trained to T = 2 with 8, 0.005
and 21 mV at T and gave 260, 122 and 351 mV at the applied code (schematic,
one-off runs of 2026-12-23). The step is therefore 2.4 to 4.0 times t80,
which is the price of a guard that starts from the wordline's first tenth.

## D0 at tt

The CI run at commit 2f20ab4 gave D0 = 0.453 ns at tt (target 0.45 ns) and
0.718 ns at ss_cold (target 0.9 ns). A copy of that run's delay_line deck at
tt with the code-0 path's nodes probed (one-off, 2026-12-23) split it as:

| Segment | ps |
|---|---|
| clk to tb0, the tap buffer | 85 |
| tb0 to u0, the first transmission-gate level | 58 |
| u0 to v0, the buffer between the levels | 63 |
| v0 to sel, the second level | 40 |
| sel to saeb, the 2/2 NAND with the 17 local SAE inverters on saeb | 149 |
| saeb to sae, the local inverter | 58 |

The NAND onto saeb is the longest segment. A wider NAND, or a NAND and an
inverter pair tapered to saeb's load, would take the missing 3 ps and more,
at the cost of a redraw of the line's second row; it has not been made.
