# Training with mismatch in the whole circuit

The own rows training_mismatch, pattern_mismatch and access_mismatch run the
macro bench at ss_cold with three fixed-seed mismatch samples of every
device in the macro, the drawn timing core extracted. Without mismatch the
same bench trains to T = 2 at every corner. In the CI run of 2026-12-23 at
commit 2f20ab4:

| Run | Trials (code: split at SAE, mV) | T | Access (ns) |
|---|---|---|---|
| no mismatch | 8: 1567, 4: 900, 2: 10.1, 1: 0.20 | 2 | 1.751 |
| sample 1 | 8: 1499, 4: 607, 2: 0.02, 1: 0.004 | 2 | 1.818 |
| sample 2 | 8: 1519, 4: 598, 2: 0.01, 3: 165 | 3 | 2.016 |
| sample 3 | 8: 1530, 4: 713, 2: 0.22, 1: 0.02 | 2 | 1.777 |

The split is the bench's print for each trial: the least magnitude at SAE
over both reads of the trial, every column and both ports. A trial that reads right moves the search down, so the fourth trial
at code 1 means the trial at code 2 passed, and at code 3 that it failed.

## Why sample 2 trains to T = 3

At code 2 SAE fires as the read wordline starts to rise. With mismatch the
least split at SAE there fell from 10.1 mV to 0.01 to 0.22 mV: mismatch in
the line, the read clock delay, the wordline path and the read stacks moves
SAE and the bitlines against each other, and the bench does not print which
of them moved most. With so little split at SAE, a trial reads right only if every one
of the 32 amplifiers, with its own offset, takes both polarities the right
way. In samples 1 and 3 all of them did, and in sample 2 at least one did
not, so the search went up to code 3 (165 mV at SAE) and applied code 4,
one step later: 2.016 ns against 1.818 and 1.777 ns.

That a trial can pass with 0.02 mV at SAE, against amplifier offsets of
sigma 8.2 mV (drawn, timing_core run), means the amplifiers decide on more
than the split at SAE: their input pair keeps its gates on the bitlines
while the latch regenerates, and the bitlines go on splitting at about
1.2 V/ns at ss_cold (the model bench's slew). We read this from the figures
above; no run has probed the amplifiers of these samples.

Either way the applied code carries the guard step: 172, 597 and 210 mV at
SAE in the three samples, against the 120 mV that split_over_offset asks
without mismatch, and the access stays within the 2.4 ns target and the
3.0 ns limit.
