# Crossings of the ranges outside CI

CI runs five corners. The supply, temperature and process ranges allow more
combinations, and the ones below were run once outside CI with `make
crossings` (crossings/poise_rf.toml adds them as corners to the macro's
configuration). Each block's short bench ran once at each crossing without
mismatch, on the drawn timing core, on 2026-12-23 with the sources committed
together with this table (the line with tap 0 at clk and the read-stack
starvers, the low-Vt latch amplifier, its output latch with hold gates, and
weak_cell at code 3).

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 125 C | low |
| fs_hot | fs | 1.62 V | 125 C | high |
| sf_cold | sf | 1.62 V | -40 C | high |
| ff_cold_rc_high | ff | 1.98 V | -40 C | high |

## Block benches

`make crossings`, the block benches of crossings/poise_rf.toml at the five
crossings with no mismatch (`--samples 0`), 2026-12-23:

| Figure | Limit | ss_cold_rc_low | ff_hot_low_supply | fs_hot | sf_cold | ff_cold_rc_high |
|---|---|---|---|---|---|---|
| delay line D0 (ns) | | 0.718 | 0.477 | 0.575 | 0.599 | 0.315 |
| mean step (ns) | | 0.163 | 0.112 | 0.134 | 0.142 | 0.076 |
| DNL (LSB) | 0.5 or less | 0.216 | 0.214 | 0.207 | 0.289 | 0.275 |
| monotonic | yes | yes | yes | yes | yes | yes |
| step over the 80 mV time | 1 or more | 2.95 | 3.10 | 2.25 | 4.05 | 3.81 |
| bias current (uA) | 30 or less | 5.6 | 5.9 | 5.0 | 6.2 | 15.4 |
| bias settling after the ramp (ns) | 350 or less | 59 | 71 | 82 | 49 | 29 |
| amplifier offset, no mismatch (mV) | | -0.62 | -0.15 | -0.15 | -0.21 | +0.21 |
| regeneration tau (ns) | 0.1 or less | 0.081 | 0.047 | 0.070 | 0.074 | 0.034 |
| output latch hold errors | 0 | 0 | 0 | 0 | 0 | 0 |
| cells written, of 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| slowest write (ns) | | 0.22 | 0.13 | 0.15 | 0.19 | 0.08 |
| mean read split at SAE, code 3 (mV) | | 194 | 230 | 182 | 258 | 290 |
| weakest of 1,024 stacks, code 3 (mV) | 89 or more | 165 | 210 | 177 | 238 | 273 |
| read wordline fall after SAE (ns) | | 0.44 | 0.32 | 0.38 | 0.39 | 0.22 |

No block stopped working and no row was missed. The bias current is the
bias cell's own, from the delay_line bench.

The first run of these benches failed sense_regen at ff_hot_low_supply: the
run at 0.1 mV above the balance point decided the wrong way, because the
bench's 50 ps largest step moved the balance by more than that. The bench
now holds the step to 5 ps near the decision
(doc/notes/sense_amplifier_regeneration.md), and the table is from the
rerun. The weak_cell figures are at code 3, the code that training applies
at ss_cold, without mismatch, so their sigma is that of the data pattern
and the position along the line only; the first run of this table had
weak_cell still at code 5, and was rerun.

## Macro at the crossings

`make crossings-macro`, the macro bench at ss_cold_rc_low (slowest) and
ff_hot_low_supply (where T0 is least), 2026-12-23, with the same sources:

| Figure | ss_cold_rc_low | ff_hot_low_supply |
|---|---|---|
| training completes | yes | yes |
| T found | 2 | 2 |
| bit errors | 0 | 0 |
| first user write edge | 14 | 14 |
| split at T (mV) | 10.1 | 58.2 |
| split at the applied code (mV), limit 120 | 341 | 411 |
| access (ns) | 1.751 | 1.258 |

ss_cold_rc_low gives the same figures as ss_cold to the last digit: the
corner's res and cap move only the kit's resistor and capacitor devices,
which the macro's extracted wiring does not use (the pending row
wire_capacitance_corners).
