# Controller logic bench

The logic bench (verif/logic.tcl and verif/logic_tb.sv) runs the controller
inside the model in Icarus. The first bench computed the search's expected
T from the corner and compared it with the controller's, so it repeated the
search instead of judging what training left behind, and a training that
ended on a late code passed. The bench now judges the result.

## What a case checks

Each case trains once from power-up, or again after a second rise of
train, and then acts as a user:

- busy is high and ready and failed are low from edge 2 to edge 15, busy is
  low from edge 16, and at edge 17 exactly one of ready and failed is high
  and stays so, with sae_code at T + 1 (15 at most) and failed whenever
  T is 16;
- the user reads words 15 and 14 straight and crossed and a word of its own
  at edges 16 to 18;
- the gated clock carries no pulse after the verdict.

The model then maps every code at each high phase of the case (the
straight and crossed training reads and the user's cycles), with the code
forced as the model bench does. A read is right when its word arrives in
its own high phase (wrong at the rising edge, right at the falling edge),
late when its flag misses the falling edge, and stale when the flag is in
time and the word only arrives after the edge. A code works when every read
of both words on both ports is right at every phase.

A ready controller must leave a code that works and at which the user's
reads were right. A failed one is wrong only where two adjacent codes from
1 to 15 work, because the search ends at or below the lower of them.

The runner also holds each corner to its case: the least code from which a
port reads right or late, the least late code and the least stale code must
be the case's, and a lone_read case must fail in that read alone below T.

## Cases

Besides the cases of the first bench, the bench holds one-code windows made
late by the sense enable, the clock and the flag, corners with no working
code, one port late from the first trial code with a wide window below,
flag-before-data corners (late_trials.md), a restart after the gated clock
has stopped, and the five corner files in model/corners/ as they are, once
with the 5 ns high phase and once with the least high phase that the rule
allows, the access at code 15 and 0.1 ns. The runner reads delay_ns (or
delay_a_ns and delay_b_ns), sense_to_output_ns and flag_ns from each corner
file and stops on a missing key.

Two planted faults are caught: late_flag_and.patch fails four cases and
confirm_straight_only.patch four (logic bench on patched copies of the
working tree, 2026-12-24).

## Icarus

Icarus 13 crashed (segmentation fault) on a return from inside a loop in an
automatic function and on indexing a string parameter. The bench's
functions let their loops run out and build strings with if statements.
