# Code lead at every corner

`make setup-hold` runs benches/controller_paths.sp at all five corners with
the drawn timing core extracted (working tree of 2026-12-24). Its address,
write, select and clock figures agree with those that flow/rf_cal.sdc took
from the one-off runs of 2026-12-23 at ss_cold and ff_cold, within 51 ps:

| Figure (ns) | ss_cold, sdc | ss_cold, now | ff_cold, sdc | ff_cold, now |
|---|---|---|---|---|
| address | 1.015 | 1.015 | 0.471 | 0.470 |
| write | -0.178 | -0.229 | -0.067 | -0.070 |
| select | 1.595 | 1.595 | 0.749 | 0.748 |
| clk to ck | 0.635 | 0.686 | 0.286 | 0.288 |

The code's lead (code_setup_ns, the largest over the bench's four code
steps) is not usable at two corners:

| Step | tt | fs_cold | ss_cold | ff_cold | sf_hot |
|---|---|---|---|---|---|
| 7 to 8 | -0.375 | -0.458 | -0.413 | -0.443 | -0.412 |
| 8 to 7 | -0.312 | -0.420 | -0.565 | 5.342 | -0.370 |
| 0 to 15 | -0.042 | 0.982 | no pass | -0.093 | -0.025 |
| 15 to 0 | 0.387 | 0.420 | 0.543 | 5.350 | 0.520 |

- At ff_cold, 8 to 7 and 15 to 0 start with code bit 3 high, and the
  measure of its edge (`cross=1` on cal_code3) finds a crossing at 7.5 ps,
  as the bench's buffer settles from the operating point. The lead is then
  counted from there. The measure needs a `td` past the start, as the write
  capture's has.
- At ss_cold, 0 to 15 never passes. With the code set 4.5 ns ahead, as the
  reference run has it, the sense enable fires 3.246 ns after clk, and with
  the code set 1.2 to 4.4 ns ahead it fires 8 to 15 ps earlier, outside the
  bench's 5 ps window. The step starts the line's stages above taps 3 and 7
  from their stop, and the runs point to a settling tail of several
  nanoseconds at ss_cold after that start, which has not been probed yet.
  At fs_cold the same step needs 0.98 ns.

The search never steps from 0 to 15, but it does start the stopped stages,
for example from code 3 to 4 or from 7 to 8, and the bench does not try 3
to 4. The flow's code budget (0.181 ns at ss_cold) still comes from the runs
of 2026-12-23 and should be taken again once the bench measures the edge
after the start and tries the steps that start the line's stages. The pin
figures of the datasheet do not depend on the code's lead.
