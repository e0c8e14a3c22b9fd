# Whole-circuit run costs

The plan budgets 15 CPU minutes and 5.6 GB for a whole-circuit run and
60 minutes for CI. The runs below were made at tt on 2026-12-21 with
`signoff sim`, four at once on the 8-core machine, and timed with
`/usr/bin/time -v`.

| Bench | CPU time | Peak memory |
|---|---|---|
| macro | 20.3 min | 5.21 GB |
| droop (1.62 V) | 19.8 min | 5.20 GB |
| power | 20.3 min | 5.20 GB |

Memory is within its budget. CPU time is over it by about 35%.

- The macro had 6,555 transistors with its bench cells (6,810 now). The first whole
  macro run (6,651 transistors, default tolerances) took 28,969 Newton
  iterations in 1,453 s, 50 ms each, about half the plan's per-transistor
  figure, over 5,056 time points.
- The plan assumed about 2,000 time points a run. On every rising and every
  falling clock edge the two delay lines ripple through 32 starved inverters
  and the two fixed delays through 14, and each inverter needs its own time
  points. In that first run about 95 points followed each rising edge and 80
  each falling edge.
- Accurate delays need a charge tolerance ten times tighter than ngspice's
  default (simulator_tolerances.md). That costs about 2.5 times the time
  points, and xtrtol = 7 wins back a factor of 2.3.
- Bypassing unchanged devices (bypass = 1) cut the CPU time of a one-column
  scratch bench from 22 s to 16 s, with the same delays to 0.1 ps.

A full `signoff run -j 4` holds eleven whole-circuit runs, so CI needs three
waves of about 22 minutes each (four at once run slower than one) plus the
block benches. The CI run of 2026-12-21 took 60 min 34 s, 1% over the plan's
60 minutes, and twice the specification's aim of 30 minutes. The CI machine's run
of the same commit took 75 min 57 s, 27% over the plan. Its load and cores
are not known to us, so that run is not compared with ours. The run of
2026-12-22 here, at commit d8772a3 with the same benches and one more
figure, took 68 min 46 s, 15% over the plan. Reaching 30
minutes would need each whole-circuit run near 10 CPU minutes.

## With the drawn timing core

The clean-clone CI at commit cf88779 (2026-12-22, idle 8-core machine, both
configurations, the drawn core extracted, the new own rows and two planted
faults) took 45 min 59 s, and the run at commit 5813894, on the same circuits, 43 min
57 s. The run at commit 9c5c3ac (2026-12-23), with the redrawn line and the
line stop, took 40 min 55 s. All three are within the 55 minutes allowed
for this stage. The
first wave of four macro runs took about 14 minutes. timing_core runs on two
cores beside poise_rf's four and finished in a few minutes. Four
whole-circuit runs held 21 GB of the machine's 23 GB, so nothing else of
that size may run beside CI: an earlier CI run of commit 8000993, with two
weak_cell runs started by hand beside it, lost eight of its whole-circuit
runs to the kernel's out-of-memory killer.

## With the model and the flow

The clean-clone CI at commit dca5590 (2026-12-23, idle 8-core machine) took
64 min 7 s, over the 60 minutes allowed for this stage. Its spec runs took
43 minutes and its planted faults 21 minutes.

- The model bench takes about 4.3 minutes a corner on one core: 2 minutes
  for the read path deck (16 cycles of the line, a wordline path and a
  column) and 13 s for each of the ten offset samples, of which 2.7 s is
  setting up and the rest eleven bisection transients.
- Its five corners run among the short benches beside the whole-circuit
  waves. The flow takes about 3 minutes, and the logic bench and the reset
  test a few seconds.
- The planted fault on the model (tests/faults/read_stack_length.patch)
  reruns the model bench at all five corners, and the faults ran them one
  after another, from 05:55 to 06:16. That is the whole overrun.

At commit 5025c67 the model bench runs its ten offset samples four at a
time, each in its own process on one thread, with the same figures. A corner
then takes about 2.7 minutes. The clean-clone CI at that commit (2026-12-23,
idle 8-core machine) took 59 min 14 s: 46 minutes of spec runs and
13 minutes of planted faults, so it is back within the 60 minutes, by less
than a minute. The spec runs took 3 minutes longer than at dca5590 because a
weak_cell sample ran last and alone. Running the fault's corners side by
side, or a shorter read path deck, would give more room, and neither has
been tried.
