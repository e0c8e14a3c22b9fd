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
