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

## Reading the models (2026-12-25)

Two clean-clone CI runs on 2026-12-25 (idle 8-core machine, `.ci/run` with
an empty HOME, nothing else running), on the circuits and benches of commit
4484782 with documents changed alone, took 156 min 7 s and 157 min 20 s,
both SIGNOFF PASS, peaks 17,096 and 17,092 MiB used. In the second the
spec phase of poise_rf took 8,115 s and its planted faults 1,192 s. The
fourteen whole-circuit runs took 966 to 1,528 s each, three at once, and the
spec phase's runs add up to about three times its length, so its three slots
stay full and only less work shortens it. The faults phase is the model
bench's five corners in a row (read_stack_length) and sense_regen's
(latch_hold_gate).

Runs of the macro bench's deck at tt from that CI run, with ngspice's
`rusage all` after the transient:

- 1,412 s in all: 28,626 iterations over 6,243 time points, 1,538 of them
  rejected, in 1,306 s of transient analysis, 851 s of it loading the matrix
  and 272 s factoring it. The accepted points lie about 30 to 40 a
  nanosecond for 3 ns after each clock edge and 2 a nanosecond between, with
  no cluster elsewhere.
- Reading the deck took the other 106 s, most of it (104 s) expanding
  subcircuits and parameters. The run holds 5.66 GB. The kit's nfet_01v8
  subcircuit carries 48 binned model cards, which ngspice copies into each
  instance: a deck of 400 such transistors alone holds 330 MB.
- With `set skywaterpdk` in the start-up file the same deck was read in 42 s
  (1,112 s in all, 1,070 s of analysis), and gave the same iterations, time
  points and printed figures, every one equal, in the same 5.66 GB. The
  delay_line bench at tt also printed the same 43 figures with it as in the
  CI run.
- On the first 60 ns of the deck: an iteration limit of 40 (itl4) left the
  7,953 iterations unchanged, so the rejected points are the truncation
  test's; a 200 ps step limit gave 7,853 iterations and 100 ps 8,335,
  against 7,953 at 500 ps; Gear integration had not ended when those had. Three such runs at
  once took 398 s of analysis each, two at once 337 s. None of these was
  kept. The same full deck's analysis took 1,070 s in a later run with the
  same iterations, so times on this machine are compared by iterations.

The model bench wrote a start-up file of its own with only the thread count,
which ngspice reads in place of sign-off's, so its block runs went without
sign-off's model check setting and compatibility mode. Its read path deck at
tt took 90 s to read (269 s in all) and held 1.89 GB; with sign-off's file
it takes 8 s (238 s in all) and holds 1.48 GB. The bench now copies
sign-off's file into its folder. With it, at tt and 1.62 V, model_access
went from 1.416 to 1.417 ns and model_split from 408.79 to 409.16 mV
(`signoff sim ... model --corner tt --at vdd=1.62`, working tree of
2026-12-25).

Both changes shorten reading alone: about 64 s of each whole-circuit run and
82 s of each model corner's read path, about 8 minutes of the spec phase and
3 of the faults, at the speed of the runs above. The transient analyses,
most of the time, are as before, and three whole-circuit runs at once remain
what 19 GB allows.

The clean-clone CI with both changes (2026-12-25, idle 8-core machine, `.ci/run` with an empty HOME, nothing else running), took
148 min 44 s, both configurations SIGNOFF PASS, peak 17,127 MiB used. Its
spec phase took 7,598 s against 8,115 s and its planted faults 1,199 s
against 1,192 s: the model fault's five corners took about 4 minutes each,
as before. CI stays over its 120 minutes on this machine.

## Where the floor is (2026-12-25)

We looked again for a cut that keeps every row, sample and fault. The runs
below used the macro bench's deck at tt as `signoff sim` writes it (working
tree of 2026-12-25, with both changes above), cut to its first 40 or 60 ns, with ngspice's
rusage after the transient.

- Memory is held by the kit's transistors. A deck of nothing but
  nfet_01v8 instances (W = 0.42, L = 0.15) held 21 MB with one, 97 MB with
  100 and 330 MB with 400, so 0.77 MB an instance, with sign-off's start-up
  file. The compatibility mode hs gave the same, spice3 mode 418 MB. The
  macro deck has 7,197 kit transistors: 6,814 in the core, of which 4,832
  are in the array (3,584 in the bit cells) and 307 in each extracted delay
  line, and 383 in the controller's cells, the status buffers and the
  bench's cells. After 40 ns ngspice reported 5,948 MB at most and
  5,522 MB still in use, so nothing is freed once the deck is read, and
  three runs at once remain what 19 GB allows.
- The first 40 ns, alone, took 1,144 time points (291 rejected) and
  5,161 iterations in 158 s: 107 s loading the matrix and 27 s factoring
  it, for 39,298 equations. A voltage tolerance of 1e-5 or 1e-4 V (vntol),
  and a current tolerance of 1e-10 A (abstol) with the first, took 2% fewer
  iterations and no less time.
- Looser charge tolerances save time but move the delay line. On the first
  60 ns, three decks at once, the deck as it is took 7,953 iterations in
  342 s. With chgtol = 1e-14 and a 100 ps step limit it took 4,345 in 173 s,
  but tap 15 of line A crossed 141 to 143 ps later (of about 1.5 ns from
  clk) and the flags 27 ps earlier. With chgtol = 3e-15 and a 200 ps limit
  it took 6,148 in 244 s, with tap 15 53 to 76 ps later. Neither was kept
  (simulator_tolerances.md).
- The short benches at tt, one run each and four at once, took 173 s
  (sense_regen), 106 s (delay_line), 78 s (weak_cell), 15 s (bias_start),
  6 s (sense_offset) and 3 s (write_margin).

The fourteen whole-circuit runs are about 3,800 simulated nanoseconds,
at about 4 to 5 s a nanosecond when three run at once (the whole macro
decks of the section before). That is 85 to 105 minutes of the spec phase
on three cores before any short bench or planted fault. The plan's 25 clock
cycles a bench and eleven runs are exceeded: the macro bench takes 27.2
cycles, the droop bench 26 and the power bench 33.5, and the mismatch
samples add three runs. The CI machine ran commit 4484782 in 7,166 s, 34 s
inside its limit, where the same commit took 100 min 3 s here.

A second clean-clone CI of that tree (2026-12-25, idle 8-core machine,
`.ci/run` with an empty HOME, nothing else running) took 151 min 29 s, both
configurations SIGNOFF PASS, peak 17,159 MiB used. Its spec phase took
7,836 s and its planted faults 1,118 s. The whole-circuit runs took 1,035
to 1,472 s each, 17,455 s in all, about 97 minutes of the three slots.
After the last of them ended, the spec phase ran for 16 more minutes on
the own rows' short benches alone (bias_start, delay_line's mismatch
samples, sense_regen, write_margin and weak_cell), three at a time, with
1.2 to 4.8 GB in use.

Not tried yet, beside the shorter training window and the power bench's
windows listed after commit 6ed5505: the own rows on short benches
(bias_start, delay_line's mismatch samples, sense_regen, weak_cell and
write_margin, about 2,700 s of runs) judged in a configuration that runs
beside poise_rf rather than in its three slots.

## Short benches (2026-12-25)

The macro bench alone at tt took 21 min 26 s on this machine on
2026-12-25 (`signoff sim ... macro --corner tt --samples 0`, short benches
beside it for part of the time), against 1,112 s for the same deck
alone in the section before: the machine is as slow as on the earlier runs
of that day, or slower.

- sense_regen: its seventeen bisection runs and three resolve runs now end at
  9 ns in place of 14 ns. At all five corners every printed figure is the
  same as with the longer runs, and at tt the bench took 125 s against 175 s
  (working tree of 2026-12-25, the two decks side by side). The slowest
  decision, 0.1 mV from balance, resolves 0.88 ns after SAE (sf_hot), so
  3.8 ns after SAE is room enough. Kept. It is run
  five times in the spec phase and five more by the planted fault
  latch_hold_gate.
- A larger time-step limit than their 100 ps was tried on the delay_line
  bench and the model's read path deck, and not kept. The
  delay_line bench at tt took 115 s with 250 ps and 124 s with 500 ps,
  against 130 s with its 100 ps. The model's read path deck at tt took 221 s
  with 250 ps and 217 s with 500 ps against 231 s, and its figures moved,
  by up to 7 ps of delay and 3.7 mV (250 ps) or 13.6 mV (500 ps) of split.
  Neither deck spends its time in quiet stretches.
- Memory, on a deck of 200 nfet_01v8 instances (W = 0.42, L = 0.15) with
  sign-off's start-up file: 182 MB with the kit's subcircuit, which carries
  48 binned model cards into every instance, and 79 MB, as for one instance,
  with a copy that keeps only the card those sizes use, at the same drain
  current. So the 0.5 to 0.8 MB a transistor comes with the kit's
  subcircuit, copied into each instance; the last section finds that it is
  the subcircuit's text, unused cards included. Sign-off supplies the kit's
  models, so this stays.

The weak_cell bench at tt took 254 s and held 2.1 GB, delay_line 131 s and
786 MB, bias_start 24 s and 589 MB, write_margin 4 s and 320 MB, sense_regen
170 s and 242 MB, and the model bench 258 s with its read paths at 1.48 GB
each (`signoff sim` one at a time, beside the macro run above).

The clean-clone CI with the shorter sense_regen runs, on the circuits and
benches of commit 49435ca (2026-12-25 to 26, idle 8-core machine, `.ci/run` with an empty HOME,
nothing else running), took 156 min 20 s, both configurations SIGNOFF PASS,
peak 17,120 MiB used (read from `free -m` every 5 s). Its spec phase took
7,926 s and its planted faults 1,334 s, the model fault's five corners in a
row again the longest. The first three macro runs took 21 minutes each,
three at once, within the 1,035 to 1,472 s of the whole-circuit runs in
the second run of the section before, so this machine ran at about the
speed of that day, and the cut of about 250 s of sense_regen runs does not
show against the spread of the runs.

## Bias start-up beside poise_rf (2026-12-26)

The macro bench alone at tt took 12 min 45 s on this machine on 2026-12-26
(`signoff sim ... macro --corner tt --samples 0`, working tree of that day,
a timing_core run beside it for part of the time), against 1,112 s and
1,286 s alone on 2026-12-25: the machine ran about 1.5 times faster than
on the runs above.

Memory, looked at again on a deck of 200 nfet_01v8 instances (W = 0.42,
L = 0.15) with sign-off's header and start-up file: 175 MB. After
subcircuit expansion ngspice keeps one model card an instance, the bin
that fits (`listing e` shows nshort_model.48 alone for each instance), yet
each instance holds 0.77 MB. A copy of the kit's subcircuit with that card
alone held 29 MB for the 200, and the same copy with the other 47 cards
turned into comment lines 186 MB: ngspice copies every line of the
subcircuit's text into each instance, comments and unused cards included,
and keeps them. The compatibility modes hsa, hs and spe gave the same, ps
more. Sign-off supplies the kit's models, so this stays, and three
whole-circuit runs at once remain what 19 GB allows.

The own rows on short benches were tried in a configuration beside
poise_rf, as proposed above:

- A configuration must include locked limits (sign-off's lock check), so
  only poise_rf and timing_core can hold rows. timing_core's kind, analog,
  runs a bench that uses a cell with no layout on schematics alone and
  fails its rows ("has no layout yet; met on the schematic"). In
  `signoff run signoff/timing_core.toml -j 4` on the working tree of
  2026-12-26, with the rows moved there, sense_regen (which uses rf_cell,
  rf_out_latch and rf_done_stack) and delay_line's mismatch samples (rf_cell,
  rf_code_buf, rf_sae_flag, rf_done_stack and rf_wordline) failed so, with
  other figures than on the drawn amplifier and line (sense_regen_tau
  0.076 ns at sf_hot against 0.088 ns, DNL 0.392 against 0.370 LSB). They
  stay in poise_rf.
- bias_start uses the drawn bias, lines and wordline delays alone. In the
  same run it gave the same figures as in poise_rf (75.8 ns at sf_hot,
  15.65 uA at ff_cold). Kept: bias_settle and bias_current_mismatch are
  judged in timing_core, and `make test` starts timing_core on one core
  beside poise_rf in place of before it. Its largest run, bias_start,
  holds 590 MB.

The clean-clone CI at commit 15692ef, with this change (2026-12-26, idle
8-core machine, `.ci/run` with an empty HOME, nothing else running, memory
read from `free -m` every 5 s), took 79 min 12 s, both configurations
SIGNOFF PASS, with the same figures as the runs of 2026-12-25. timing_core
took its 556 s of spec runs and was done about 10 minutes after the start.
poise_rf's spec phase took 4,173 s and its planted faults 563 s. The
fourteen whole-circuit runs took 609 to 845 s each, 10,161 s in all,
against 17,455 s in the second run of 2026-12-25: the machine's speed, not
the change, made most of the difference. The 35 bias_start runs that left
poise_rf's slots took 12 to 23 s each, 635 s in all, about 3.5 minutes of
the three slots. The peak was 17,901 MiB used (04:50), and the readings
were above 17,600 MiB from 04:45 to 04:54, while timing_core's bias_start
and delay_line runs went beside the first three macro runs: 219 MiB under
the 19 GB. Once timing_core was done the readings stayed under 17,300 MiB.
