# First user edge after training

The datasheet said that training takes 11 cycles after train falls. A user
who counted on it would write while the training mux still selects the
controller, and the write would be lost without any sign, because the macro
has no busy pin.

Cause: the count left out cycles. train passes two falling-edge flip-flops,
the start state takes one more falling edge, then come two writes and four
trials of two reads. Counting the first rising edge that samples train low
as edge 1, and with train falling 2 ns after a falling edge, as in the macro
bench, the controller releases the array at the falling edge after edge 13.

Fix: the datasheet gives edge 14 as the first usable edge. The macro bench
writes its first word there by its stimulus, not by watching busy, reads it
back with the pattern, and prints first_write_edge, which an own row holds to
at most 14.

The first run of that figure printed 16 at tt. With `uic` the train buffer's
output starts low and rises in the first picoseconds, so `fall=1` found that
edge at 2 ps. The bench now takes the last fall of train, and the same run
then printed 14, as the CI run at commit d8772a3 did at all five corners.

## After the confirming trial

The confirming trial adds two read cycles. Counted as above, with train
falling 2 ns after a falling edge, the controller owns the array up to edge
15 and releases it at the falling edge after edge 15, so edge 16 is the
first usable edge, and the macro bench writes there. ready or failed is
registered at the falling edge after the first user edge. The logic bench
runs the RTL on an ideal clock with the same phase of train, checks busy at
every edge from 2 to 20 and takes the verdict at edge 17.

With train in the high phase, or just after a falling edge, the array is
handed back one edge earlier, so edge 16 is the latest first user edge
(the datasheet's Training section).
