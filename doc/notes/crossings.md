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
| mean read split at SAE, code 6 (mV) | | 739 | 393 | 346 | 847 | 642 |
| weakest of 1,024 stacks, code 6 (mV) | 89 or more | 655 | 360 | 312 | 665 | 593 |
| read wordline fall after SAE (ns) | | 0.39 | 0.28 | 0.33 | 0.35 | 0.20 |

No block stopped working and no row was missed. The weak_cell figures are
at code 6, the code that training applies at ss_cold, and without mismatch,
so their sigma is that of the data pattern and the position along the line
only. They were run after the rest, with the sources of commit 62c4ee8, which
takes out the wordline stop device (read_wordline_end.md) and holds the
bench's write wordlines low. The least split is at fs_hot, where the read
stack is slowest against the line.

The delay-line and bias rows were run with the sources of commit 8000993,
whose delay-line bench still carried the stop devices' 64 um of gate on
saeb. Without it D0 is up to 0.15 ns shorter (1.71 ns against 1.86 ns at
ss_cold), and the steps are unchanged.

## Macro at the worst crossing

ss_cold_rc_low gave the longest delays, so the macro bench ran there once,
with the sources of commit 62c4ee8: training completes at T = 5 (code 6
applied), the pattern reads with no bit error, the first user write lands at
the 14th edge, the least split at SAE is 723 mV, and the access time is
3.63 ns at 1.62 V. The access time misses the 3.0 ns limit there as it does
at ss_cold (signoff/pending).
