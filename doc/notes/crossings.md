# Crossings of the ranges outside CI

CI runs five corners. The supply, temperature and process ranges allow more
combinations, and the ones below were run once outside CI with `make
crossings` (crossings/poise_rf.toml adds them as corners to the macro's
configuration). Each block's short bench ran once at each crossing without
mismatch, on the drawn timing core, on 2026-12-22 with the sources of commit
8000993.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 125 C | low |
| fs_hot | fs | 1.62 V | 125 C | high |
| sf_cold | sf | 1.62 V | -40 C | high |
| ff_cold_rc_high | ff | 1.98 V | -40 C | high |

## Block benches

| Figure | Limit | ss_cold_rc_low | ff_hot_low_supply | fs_hot | sf_cold | ff_cold_rc_high |
|---|---|---|---|---|---|---|
| delay line D0 (ns) | | 1.89 | 1.11 | 1.40 | 1.50 | 0.73 |
| mean step (ns) | | 0.220 | 0.125 | 0.159 | 0.185 | 0.088 |
| DNL (LSB) | 0.5 or less | 0.053 | 0.065 | 0.040 | 0.105 | 0.051 |
| monotonic | yes | yes | yes | yes | yes | yes |
| step over the 80 mV time | 1 or more | 3.07 | 2.81 | 2.19 | 4.13 | 3.62 |
| bias current (uA) | 30 or less | 8.3 | 18.9 | 13.9 | 9.2 | 23.0 |
| bias settling after the ramp (ns) | 350 or less | 231 | 229 | 274 | 198 | 101 |
| amplifier offset, no mismatch (mV) | | -0.15 | 0.91 | 0.56 | 0.32 | 0.79 |
| cells written, of 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| slowest write (ns) | | 0.22 | 0.13 | 0.15 | 0.19 | 0.08 |
| mean read split at SAE, code 5 (mV) | | 542 | 262 | 256 | 582 | 499 |
| weakest of 1,024 stacks, code 5 (mV) | 89 or more | 437 | 172 | 206 | 336 | 486 |
| read wordline fall after SAE (ns) | | 0.13 | 0.10 | 0.13 | 0.12 | 0.07 |

No block stopped working and no row was missed. The weak_cell figures here
are at code 5, the bench's value before the trained code at ss_cold was read
from the macro bench, and without mismatch, so their sigma is that of the
data pattern and position along the line only. The least split is at
ff_hot_low_supply, where the bias is high and the bitline slow.
