# Retraining over temperature

Training settles on a code at the die's temperature of the moment, and the
macro may then run anywhere from -40 to 125 C. The line's steps come from a
replica of the read stack, so the code should keep its meaning as the
temperature moves, but nothing had shown it. We ran the read path at both
ends of the range for the process and supply of each corner, and asked
whether a code trained at one end still gives the sense amplifier its split
at the other.

## Run

`make retrain` runs model/read_path.sp, one read port from clk to rdata at
all 16 codes with the drawn line extracted, at -40 and at 125 C for each of
the five corners' process and supply (tt at 1.80 V, fs, ss and sf at
1.62 V, ff at 1.98 V). scripts/retrain.tcl reads the split at the column's
own sense enable at each code.

Training settles on the least code that reads right with every code above
it right too, and the script takes that code as T from the read path's
amplifier, which has no offset. The applied code is T + 1, and the split
and the delay to rdata at the applied code are read at both temperatures.
A die with mismatch trains at that code or later, as the macro's three
mismatch samples at ss_cold do (T = 2, 3 and 2 against 2 without mismatch),
and a later code only gains split.

## Result

| Corner | Trained at | T | Applied | Split there (mV) | Split at the other end (mV) | clk to rdata there (ns) | clk to rdata at the other end (ns) |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V | -40 C | 2 | 3 | 467.1 | 436.6 | 1.052 | 1.182 |
| tt, 1.80 V | 125 C | 2 | 3 | 436.6 | 467.1 | 1.182 | 1.052 |
| fs, 1.62 V | -40 C | 2 | 3 | 317.3 | 316.8 | 1.388 | 1.537 |
| fs, 1.62 V | 125 C | 2 | 3 | 316.8 | 317.3 | 1.537 | 1.388 |
| ss, 1.62 V | -40 C | 2 | 3 | 375.7 | 354.0 | 1.672 | 1.710 |
| ss, 1.62 V | 125 C | 2 | 3 | 354.0 | 375.7 | 1.710 | 1.672 |
| ff, 1.98 V | -40 C | 2 | 3 | 553.4 | 491.5 | 0.754 | 0.885 |
| ff, 1.98 V | 125 C | 2 | 3 | 491.5 | 553.4 | 0.885 | 0.754 |
| sf, 1.62 V | -40 C | 2 | 3 | 528.5 | 489.0 | 1.376 | 1.360 |
| sf, 1.62 V | 125 C | 2 | 3 | 489.0 | 528.5 | 1.360 | 1.376 |

At every process and supply the reads are wrong at codes 0 and 1 and right
from code 2 at both temperatures, so the code does not move with
temperature at all: T = 2 and the applied code 3 wherever training runs.
The least split read at the other end is 316.8 mV (fs at 1.62 V, trained
cold, read hot), 2.6 times the 120 mV of the own row split_over_offset and
four times the specification's 80 mV. The delay to rdata at the applied
code moves by 0.149 ns or less between the two ends. No rule against
training at one end and reading at the other is needed, and the datasheet
says so.

The split at code 2, where training settles, is smaller cold than hot at
every corner: 7.9 against 47.4 mV at ss, 11.1 against 39.9 mV at fs, 19.9
against 69.9 mV at sf, 33.7 against 66.7 mV at tt and 72.0 against 85.6 mV
at ff. A die whose amplifiers fail code 2 when cold therefore trains to
T = 3 there, as one of the three mismatch samples at ss_cold does
(doc/notes/mismatch_training.md), and applies code 4, which only adds
split when it later runs hot (768 mV at ss, 125 C).

At codes 0 and 1 the splits are under 1.7 mV of either sign, because the
sense enable fires before the wordline has risen. The script therefore
counts a right read only when every code above it also reads right. A first
version took the code after the last split of zero or less, which put T at
0 for ff at -40 C, where both early codes happen to split by +0.2 to
+0.4 mV and still read wrong.

The figures are from the read path's one column and its nominal
amplifier, in the working tree of 2026-12-24 (`make retrain`), with the
split taken at the column's own sense enable. They say nothing about a die
whose supply moves after training, which is a separate case (the datasheet
asks for training again after the supply's setpoint moves).
