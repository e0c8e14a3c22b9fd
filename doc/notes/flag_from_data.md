# Flag from the data

The SAE flag told the controller that a read was on time once the port's
sense enable had fired. The output latches take the word 0.3 to 0.4 ns
later, so a trial whose sense enable fired just before the sampling edge was
scored on time with stale data in the latches.

The flag now follows the data. Each column has a two-NMOS stack
(rf_done_stack) on its amplifier's outputs onto the port's done line. Both
outputs are high until the amplifier resolves, so every column that has not
resolved holds the line low. The flag cell pulls the line up while SAE is
high, and a done inverter with a weak NMOS sets the flag latch when the line
rises, that is after the last column of the port has resolved. The stacks
add one 0.84 um gate to each amplifier output, the same on both sides.

Sizing was set on one amplifier with its output latch, its stack, 15 idle
stacks and the flag cell, with a static split of 3 mV and 100 mV
(scratch deck from the sense_offset bench, tt, ss_cold and ff_cold,
working tree of 2026-12-24):

| Pull-up, done inverter NMOS (um) | ss_cold, 3 mV: data, flag after SAE (ns) | ss_cold, 100 mV | ff_cold, 100 mV |
|---|---|---|---|
| 0.42, 0.42 | 0.744, 1.076 | 0.470, 1.046 | 0.248, 0.399 |
| 0.64, 0.64 | 0.784, 0.755 | 0.470, 0.729 | 0.246, 0.292 |
| 0.55, 0.42 | 0.764, 0.897 | 0.470, 0.870 | 0.246, 0.332 |

The second sizing failed: with a 3 mV split at ss_cold both amplifier
outputs sag together while the latch regenerates, the half-open stack lets
the stronger pull-up raise the line, and the flag came 29 ps before the
data. The third is used. It keeps the flag 0.09 to 0.40 ns behind the data
in these runs, and costs about 0.75 ns of the training high phase at
ss_cold against the old flag (0.12 ns after SAE). The macro bench prints the
flag's least lead over the last data bit of its port over every training
read as flag_after_data_ns.
