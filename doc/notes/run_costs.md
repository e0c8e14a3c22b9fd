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

## With the new read timing and the mismatch runs

The clean-clone CI at commit 2f20ab4 (2026-12-23, idle 8-core machine,
`.ci/run` with an empty HOME, nothing else running) took 84 min 8 s, over
the 75 minutes allowed for this stage. Both configurations ended in SIGNOFF
PASS. Its peak memory was 17,851 MiB (18.7 GB) of used memory, read from
`free -m` every 5 s over the whole run, under the 19 GB allowed. poise_rf
ran with -j 3 and timing_core with -j 2 beside it.

- poise_rf's spec runs took 69.5 minutes (4,167 s) and its planted faults
  14.4 minutes (866 s). timing_core was done by 22:32, under 3 minutes
  after the start.
- The fourteen whole-circuit runs (the macro at five corners, the droop
  bench at five, the power bench and the three mismatch samples) took 9.2
  to 12.1 minutes each, three at once, from 22:30 to 23:30. The signoff
  queue started the power bench at 23:05 and the three mismatch samples at
  23:16, after short benches, and the last short benches, among them sense_regen
  at five corners and weak_cell's two samples, ran from 23:30 to 23:39.
- The faults run side by side, but each fault reruns its bench's corners one
  after another. The model fault (tests/faults/read_stack_length.patch) took
  14.4 minutes for the model bench at five corners, and the new latch_hold
  fault 8.3 minutes for sense_regen at five, whose bisection now runs at a
  5 ps step (sense_amplifier_regeneration.md).

Three whole-circuit runs at once is the most that the 19 GB allows, so the
fourteen runs, 152 core-minutes in this run, need at least 51 minutes, and
the short benches of poise_rf take most of the other 56 core-minutes of the
spec runs' 208 on the same three cores.
What would bring CI under 75 minutes, none of it tried yet: a shorter read
path deck in the model bench (2 of its 2.7 minutes a corner), which the
model fault runs five times in series; a coarse first half of the
sense_regen bisection; and the short benches of the drawn amplifier moved
to the timing_core configuration, whose two cores are idle after its first
3 minutes.

Attempt to shorten it (commit 5a22486): the delay_line bench and the
model's read path deck clock at the macro's 10 ns in place of 12 ns, and the
model bench runs its read path beside its offset samples. The clean-clone
CI at that commit (2026-12-24, idle 8-core machine, empty HOME) took
81 min 46 s, peak 17,833 MiB used. The planted faults took 12.1 minutes in
place of 14.4, but the spec runs took 4,164 s against 4,167 s: the fourteen
whole-circuit runs set that phase, and the shorter short benches did not
shorten it. The figures are the same as at
2f20ab4 but for the delay line's DNL (0.281 LSB at ff_cold, the worst,
against 0.275) and the model's read-path figures, which moved by 2% or
less. A faster sense_regen bisection was tried and dropped
(sense_amplifier_regeneration.md). CI stays over its 75 minutes; the
fourteen whole-circuit runs at three at once, about 51 minutes, and the
faults' serial corners are what remain to cut.

## With the confirming trial and the controller's cells

The clean-clone CI at commit 6ed5505 (2026-12-24, idle 8-core machine,
`.ci/run` with an empty HOME, nothing else running) took 107 min 18 s, over the
75 minutes allowed. timing_core ended in SIGNOFF PASS and poise_rf in SIGNOFF FAIL, on the
planted fault read_stack_length (README.md). Its peak was
18,225 MiB of used memory (19.1 GB, 17.8 GiB), read from `free -m` every
5 s, 0.1 GB over the 19 GB allowed as the earlier runs counted it. It came
in the first minute, when three macro runs of 5.65 GB each (5.5 GB before
the added transistors) started beside the drawn core's benches.

- The macro has 7,187 transistors with its bench cells, 185 more than at
  commit 5a22486: the done stacks (64), the flag cells' pull-ups and
  inverters, the controller's kit cells on clk and train, the status pins'
  buffers and the bench's clock gate.
- The whole-circuit benches simulate longer: the macro bench 272 ns
  (252 before), the droop bench 260 ns (250) and the power bench 335 ns
  (255), for the two confirming reads, the verdict and the power bench's
  idle and stopped-clock windows.
- The first three macro runs (tt, fs_cold, ss_cold, three at once) took
  14 to 20 minutes each, against 9.2 to 12.1 minutes at commit 5a22486.
  The spec phase of poise_rf took 5,496 s (91.6 minutes) against 4,164 s,
  and the three mismatch samples started only at about 07:13, an hour
  after the start, behind the droop and power runs.
- The model bench now runs its read path and eleven offset decks at two
  supplies, 24 decks in one four-wide batch, about 3 to 4 minutes a corner
  where it took 2.4. Its planted fault runs the five corners one after
  another.

Nothing was tried in this change to shorten CI. The whole-circuit runs at
three at once set the spec phase, and the model fault's five serial
corners the faults phase. What would bring CI back toward 75 minutes, and the peak under 19 GB: one
read path deck at the corner's own supply with the offsets taken from the
1.62 V samples (ten of the 24 decks), a shorter training window in the
macro bench by starting train's fall one cycle earlier, and the power
bench's idle and stopped windows moved to a make target.

## Attempt to shorten it after commit 6ed5505

Two changes, from the timings of the CI run at 6ed5505:

- Peak memory. After the drawn core's benches ended, under 3 minutes from
  the start, the highest reading was 17,129 MiB (07:26, three whole-circuit
  runs and short benches). The 18,225 MiB peak came only while timing_core
  ran beside the first three macro runs. `make test` now runs timing_core
  first and alone, with -j 6, and poise_rf after it; that adds the drawn
  core's run, 2.5 minutes at -j 2 beside poise_rf, to the total.
- The model bench, tried and dropped. Each corner took 3.0 to 3.8 minutes,
  and its read path deck alone (16.5 cycles) set that time. The deck was
  run as two halves side by side: codes 0 to 7 in 8.5 cycles, and codes 8
  to 15 in 10.5 cycles with two unprinted cycles ahead of them, because
  without those codes 8 and 9 split 10 to 22 mV less, the column starting
  there from its operating point. With the two cycles, the figures at tt
  matched the CI run at 6ed5505 to 0.1 ps at codes 0 to 7, and to 5 ps of
  access and 3 mV of split (of about 1,600 mV) at codes 8 to 15 (`signoff
  sim ... model --corner tt --at vdd=1.62`, working tree of 2026-12-24).
  With the four halves of tt's two supplies at once the corner took
  2 min 11 s against 3 min 3 s. But one half holds 1,891,084 kB
  (/usr/bin/time), so four halves hold 7.6 GB, twice the two whole decks of
  before, and two such corners beside a whole-circuit run would pass the
  19 GB. With at most two halves at once, the corner took 4 min 2 s. The
  halves would gain only at the three corners with one supply, about a
  minute each, so the deck stays whole.

The kept change does not touch the fourteen whole-circuit runs, which
were 213 core-minutes of the 6ed5505 run's spec phase. Three at once is what
19 GB allows, so that phase stays near 90 minutes on this machine, and CI stays
over its 75 minutes.
