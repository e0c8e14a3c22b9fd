# Replica bias current at ff_cold

With the replica stack at L = 1.6 um the shared bias drew 27 uA at tt but
51 uA at ff_cold and 1.98 V, over the 30 uA allowed for it.

Fix: the replica devices are 0.42/3.3 and the starving devices were widened
to keep the step. In the CI run of 2026-12-21 the delay-line bench reads
15.2 uA at tt and 28.9 uA at ff_cold.

The starved inverters now starve only the edge that the rising clock
travels: the first inverter of a tap its pull-down, the second its pull-up.
The reset edge after clk falls runs at full speed, each line has 33 fewer
devices, and the bias nodes carry half the gate load, so they settle faster.

## Mirror mismatch

Thirty fixed-seed samples of the bias at ff_cold gave a sigma of 1.2 to 1.4 uA
around 28.9 uA, with samples above 30 uA. The mirror devices (Xpd, Xpm, Xnd)
were 0.42/0.15, where the kit's mismatch is steep, and the mean left 1.1 uA
of margin.

Fix: the mirror is 1.68/0.6 (Xpd) to 0.84/0.6 (Xpm and Xnd). The longer
devices have 8 to 16 times the area, and the vbn branch carries half the
replica current into a diode of half the W/L, so vbn stays where it was. The
delay-line bench read 19.4 uA at ff_cold and 10.6 uA at tt with the
step within 5% of the first circuit's (schematic runs of 2026-12-22). The bias
current under mismatch at ff_cold is an own row (bias_current_mismatch).

The replica was later shortened to L 2.64 for the drawn line
(drawn_timing_core.md). With it the bias draws 8.2 uA (sf_hot) to 23.0 uA
(ff_cold), and at most 23.9 uA over the 30 mismatch samples at ff_cold (CI
run at commit 5813894).
