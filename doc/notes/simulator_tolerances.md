# Time-step tolerances for the starved delay chains

In a scratch bench of one delay line with its bias, with ngspice's default
charge tolerance (chgtol = 1e-14 C) and a 500 ps maximum step, the code-15
delay came out 10% longer than with a 5 ps step. The starved nodes move only a few femtocoulombs, so the truncation
error test never cut the step.

Fix: chgtol = 1e-15 in every run, which brings the code-15 delay within 1% of
the fine-step result (the delay-line bench uses 2e-16 for its DNL).

ngspice also drops the truncation tolerance to 1 whenever XSPICE devices are
present, which the controller's bridges are. That doubled the time points of a
whole-circuit run. `xtrtol = 7` restores the default. On the delay-line bench
with one bridge added, the code-15 delay moved by 0.8% and the time points
fell from 872 to 378.
