# Crossings of the ranges outside CI

CI runs five corners. The supply, temperature and process ranges allow more
combinations, and the ones below were run once outside CI with `make
crossings` (crossings/poise_rf.toml adds them as corners to the macro's
configuration). Each block's short bench ran once at each crossing without
mismatch, on the drawn timing core, on 2026-12-23 with the sources committed
together with this table (the redrawn line, which stops after the taps in
use, and the 4/0.5 amplifier pair).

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
| delay line D0 (ns) | | 1.47 | 0.89 | 1.10 | 1.19 | 0.56 |
| mean step (ns) | | 0.176 | 0.104 | 0.120 | 0.161 | 0.066 |
| DNL (LSB) | 0.5 or less | 0.068 | 0.083 | 0.129 | 0.117 | 0.149 |
| monotonic | yes | yes | yes | yes | yes | yes |
| step over the 80 mV time | 1 or more | 2.63 | 2.53 | 1.75 | 3.95 | 2.94 |
| bias current (uA) | 30 or less | 8.3 | 8.8 | 7.5 | 9.2 | 23.0 |
| bias settling after the ramp (ns) | 350 or less | 221 | 219 | 263 | 190 | 97 |
| amplifier offset, no mismatch (mV) | | -0.50 | -0.50 | -0.09 | -0.21 | 0.09 |
| cells written, of 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| slowest write (ns) | | 0.22 | 0.13 | 0.15 | 0.19 | 0.08 |
| mean read split at SAE, code 5 (mV) | | 427 | 173 | 158 | 493 | 220 |
| weakest of 1,024 stacks, code 5 (mV) | 89 or more | 390 | 134 | 145 | 409 | 199 |
| read wordline fall after SAE (ns) | | 0.39 | 0.27 | 0.33 | 0.35 | 0.20 |

No block stopped working and no row was missed. The weak_cell figures are
at code 5, the code that training applies at ss_cold, and without mismatch,
so their sigma is that of the data pattern and the position along the line
only. The least split is at ff_hot_low_supply and fs_hot, where the read
stack is slowest against the line, and it is still 1.5 times the 89 mV that
the row asks at ss_cold. The bias current is the bias cell's own, from the delay_line bench.

## Macro at the worst crossing

ss_cold_rc_low gave the longest delays, so the macro bench ran there once
with the same sources: training completes at T = 4 (code 5 applied), the
pattern reads with no bit error, the first user write lands at the 14th
edge, the least split at SAE is 409 mV, and the access time is 2.86 ns at
1.62 V, within the 3.0 ns limit.
