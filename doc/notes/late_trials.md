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
