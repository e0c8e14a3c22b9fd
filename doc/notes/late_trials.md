# Training with a short high phase

`make late-trial` runs the macro bench at tt with the clock's high phase cut
from 5 ns to 1.6 ns (1.52 ns at the clk pin after the bench buffer). The
access time at the applied code is 1.49 ns, so the clock just covers a read
at the trained code but not at the first trial codes. On 2026-12-21 the run
trained to T = 4, as with the full high phase, and read the whole pattern
with zero bit errors at 1.49 ns.

The SAE flag is set by SAE itself. A trial whose SAE fires before the falling
edge but whose data reaches the output latch after it is therefore scored as
an error, not as too long, and moves the code up. That window is the sense
amplifier's resolution plus the output latch and pin driver, about 0.3 ns at
tt. A flag set by the sense amplifier's completion would close most of it.
The plan's rule that the high phase exceed the access time at code 15 keeps
normal operation out of the window.

That run was made before the read timing was redesigned and has not been
repeated since; the access at the applied code at tt is now 1.147 ns (CI run
at commit 2f20ab4).

## Confirming trial

Training used to apply T + 1 without reading at it, so a one-code window
(reads right from 12 and late from 13) ended on code 13 with no sign, and
the logic bench passed it. The controller now reads the reference words
straight and crossed at the applied code before it releases the array, and
raises failed if either read is wrong or late, or if no code read (T = 16).
The logic bench judges what training leaves, not the search's path
(controller_bench.md).

## Flag before the data

The model's corner files (model/corners/, CI run at commit 5a22486) give
the flag 0.08 to 0.12 ns after SAE and the data 0.38 to 0.51 ns after it,
as the first SAE flag cell did. A code whose flag comes before the falling
edge and whose data comes after it reads stale data that looks like an
error, so the search moves up from it. The logic bench's flag-before-data
cases (flag 0.12 ns, data 0.38 ns) show both outcomes of such a stale code:

- as the applied code, with code 12 working and code 13 stale, training
  raises failed, where the controller without the confirming trial had
  ended on 13;
- above the window, with codes 4 to 8 working and 9 stale, the search
  never reaches it and ends ready on code 5.

A stale first trial code is a listed miss of the logic bench (known_miss
in verif/logic.tcl, printed as listed_misses). With codes 2 to 7 working
and 8 stale, the search goes up from 8 into the late codes and ends failed,
although two codes work (a one-off logic bench run of that corner on a
copy of the working tree, 2026-12-24). No flag that comes before the data
can tell such a code from one that reads wrong, so the flag must follow
the data, which the flag taken from the output latch does. Normal
operation stays out of this region as long as the high phase exceeds the
access at code 15.
