# The model's split and its trained code

The model decides each amplifier on the bitline split at its sense enable.
Until this change it drew that split as a straight line from the read
wordline's 50% point through the point where the bitlines reach 80 mV, and
it trained one code later than the transistors at every corner (T = 3
against 2 in the CI run at commit 5a22486). Its access at the transistors'
code was also 2 to 6% short.

## Causes

- The read path deck timed the sense enable at the line's `sae` output,
  which only drives the SAE flag, and took the split there. The column's
  own enable `sl0` carries the amplifier and rises about 80 ps later. In a
  one-off copy of the CI's read path deck at ss_cold and 1.62 V
  (2026-12-24), the split at code 2 was 0.22 mV at `sae` and 10.7 mV at
  `sl0`, against 10.1 mV in the macro bench, and at code 3 it was 157 and
  381 mV against 341 mV. With 0.2 to 1.2 mV at code 2 the model failed that
  code at every corner.
- The straight line missed the wordline's rise. At code 2 it gave -48 to
  -89 mV over the corners of that CI run, where its own deck measured +0.2
  to +1.2 mV.
- The deck's clk carried one port. The other port's line, read clock delay
  and flag draw 28 to 34 fF from the macro's clk. With those cells added to
  a copy of the deck at ss_cold, the access at code 3 went from 1.680 to
  1.749 ns, against 1.745 ns in the droop bench, and with a 30 fF
  capacitor in their place to 1.738 ns.
- Before the wordline rises the column's leakage leaves up to about 2 mV on
  the bitlines in the same direction whatever the data. One split for both
  data let code 0 pass for ones and zeros alike.

## Fix

- The read path deck times and splits at `sl0`, carries 30 fF for the other
  port on clk, and has a second column with the opposite data on the same
  words, so that every cycle gives the split of a one and of a zero at the
  same sense enable. Both columns' done stacks are on the done line.
- The model reads each bit's split from the curve of its own data
  (split_one_mv and split_zero_mv in the corner file), interpolated between
  codes.
- The transistors' corner runs have no mismatch, so the model trains with
  the offset of the amplifier without mismatch (offset_mv, the sense_offset
  deck on the corner's own header). The ten mismatch samples stay in the
  file for a die with mismatch.

With these, the model bench at 1.62 V (working tree of 2026-12-24) trains
to T = 2 and applies code 3 at all five corners, and codes 0 and 1 fail in
the pass map:

| Corner | Split at code 2, one and zero (mV) | Offset without mismatch (mV) | Model access at code 3 (ns) | Droop bench at code 3 (ns) | Difference |
|---|---|---|---|---|---|
| tt | 32.5, 29.8 | -0.44 | 1.416 | 1.439 | -1.6% |
| fs_cold | 12.4, 11.5 | -0.97 | 1.423 | 1.452 | -2.0% |
| ss_cold | 10.3, 9.8 | -1.03 | 1.739 | 1.745 | -0.3% |
| ff_cold | 17.7, 17.0 | -0.85 | 1.195 | 1.216 | -1.7% |
| sf_hot | 69.3, 69.0 | -1.26 | 1.382 | 1.397 | -1.1% |

The droop column is the CI run at commit 5a22486, before the done line was
added to the columns.

With each amplifier drawn from the ten samples instead (the same files
without offset_mv, seeds 1 to 10), the model trains to T = 3 with seven
seeds at ss_cold and four at fs_cold, and to T = 2 with every seed at the
other corners. The macro's three mismatch samples at ss_cold trained to 2,
3 and 2 (doc/notes/mismatch_training.md), so the model, which decides on
the split at the sense enable alone, is the more pessimistic there.

## Planted fault at sf_hot

The planted fault tests/faults/read_stack_length.patch was moved to
L = 4.5 for the new split curve, and checked at ss_cold alone, where the
model trained to T = 9 and missed model_split at 44.95 mV. In the CI run
at commit 6ed5505 the fault's run at sf_hot gave no value: with the slow
stacks no two reads of the read path reach 80 mV, so the bench cannot take
the sense-to-output and flag delays (figures.tcl) and exits, and signoff
failed the fault check because a run gave no value rather than a failed
row.

Fix: when fewer than two reads reach 80 mV, read_path_parameters takes the
output and flag delays at the two codes with the largest split (lsort is
stable, so of equal splits the lower code), and says so in the corner file
and on the bench's error stream. A smaller split resolves later, so those
delays are the path's own at its best reads. The model then runs
and its split falls below 80 mV, which is what model_split checks. The
fault is left at L = 4.5. tests/test_model_figures.tcl checks the choice
with the largest splits at the highest codes and at the lowest, with one
read of 80 mV beside smaller ones, and fails a chosen code without output.
