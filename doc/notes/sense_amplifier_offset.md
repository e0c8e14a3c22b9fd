# Sense amplifier offset

The first StrongARM latch had a 2/0.3 input pair and minimum-length
cross-coupled devices (1/0.15 and 0.84/0.15). Its offset sigma over 30 seeds
was 27 mV against the 12 mV limit, with some samples beyond the 60 mV search
range.

Cause: the kit's mismatch grows steeply at short channel length. A 1/0.15
nfet showed 22% current sigma at 0.9 V gate drive, a 4/0.5 device 1.7%. With
the inputs precharged near vpwr the input pair is far above threshold and
gives little gain before the latch turns on, so the cross-coupled nfets'
mismatch reaches the input almost undivided.

Sweeps of 24 seeds at tt, made with a one-off deck that is not kept (a lone
amplifier whose inputs are set through 20 kohm onto 25 fF, bisection on the
split as in the sense_offset bench). Sizes are W/L of the input pair, the
latch nfet and the latch pfet, then the tail width, in um:

| Sizes | Sigma (mV) | Resolve at 100 mV (ps) |
|---|---|---|
| 2/0.3, 1/0.15, 0.84/0.15, 1.5 | 43 | 107 |
| 4/0.5, 2/0.5, 1/0.3, 4 | 16 | 374 |
| 6/0.5, 4/0.5, 2/0.3, 4 | 10.7 | 396 |
| 6/0.5, 3/0.3, 1.5/0.3, 4, output reset 1/0.3 | 9.5 | 184 |

A double-tail latch was tried as well and did worse (over 45 mV), because its
first stage discharges too fast at this input level to build gain.

Fix: the last row. The sense_offset bench gives 6.6 mV sigma at tt over its
30 samples (CI run of 2026-12-21). The mean of those samples is -16 mV, a
bias toward reading a one, which the output latch's unequal loads on outp
and outn may explain. It is not a row, and the guard step leaves more than
150 mV of split at every corner. The input pair adds about 27 fF to each
read bitline, which the delay line tracks.

The pair was later cut to 4/0.5 to save bitline energy
(sense_amplifier_kickback.md).
