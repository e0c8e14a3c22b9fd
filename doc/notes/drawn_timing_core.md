# The drawn timing core

The delay line, the read clock delay (rf_wl_delay), the sense amplifier, the
precharge and the bias are drawn in Magic (layout/), and every bench of both
configurations simulates their capacitance-only extraction. The delay line
came out much slower than its schematic:

| Figure (delay_line bench) | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted |
|---|---|---|---|---|
| D0 (ns) | 0.76 | 1.09 | 1.22 | 1.86 |
| mean step (ns) | 0.100 | 0.128 | 0.162 | 0.221 |
| DNL (LSB) | 0.057 | 0.056 | 0.042 | 0.044 |

Runs of 2026-12-22 with `signoff sim`, the schematic ones with --schematic,
while the bench still carried the 64 um of stop-device gate on saeb that was
later taken out (read_wordline_end.md). Without it the extracted D0 at
ss_cold is 1.73 ns (CI run at commit 5813894).
Each tap node carries about 1.7 fF of wiring, each inner node 1.1 fF and each
starved source 2.9 fF, which the starved edges feel in full. The tree, sel
(8 fF) and saeb (24 fF) add most of the 0.33 to 0.64 ns on D0.

- The read wordlines are clocked by rf_wl_delay, a replica of the line's tap
  and tree path. Left as a schematic it would have fired the wordline 0.28 ns
  (tt) to 0.49 ns (ss_cold) earlier against D0 than the schematics did, and
  training would have found T near 1. rf_wl_delay is drawn with the same tap
  and tree wiring, and its tree output now leads D0 by the same margin as in
  the schematics, within 0.03 ns at tt and ff_cold and 0.07 ns at ss_cold.
  layout/rf_wl_delay.tcl holds a copy of the line's tap drawing and drawing
  procedures, so an edit to the tap in one script must be made in the other.
- At ss_cold codes 14 and 15 fire about 4.95 and 5.2 ns after clk, past the
  5 ns high phase of a 100 MHz clock. Training never reaches them there,
  because T is at most 13 (code_range), and a trial whose SAE misses the
  high phase is scored as too late by the SAE flag. The delay-line benches
  clock at 12 ns so that the whole curve is measured.
- The replica stack was shortened from L 3.3 to 2.64, which raises the bias
  by 17% (at most 23.9 uA at ff_cold over 30 mismatch samples in the CI run
  of commit 8000993, within the 30 uA). At ss_cold it shortened the step by
  only 5%, because the unstarved switching devices and the wiring set most
  of the drawn step.

## What it costs

The slower line moves SAE, and the wordline that tracks it, later in the
cycle. With the drawn core the macro trains to T = 5 at every corner, and
the access time at 1.62 V is 3.63 ns at ss_cold against the 3.0 ns limit,
where the droop bench also reads 96 bits wrong in its drooped reads. Their
settling bits take at most 4.32 ns, inside the 4.5 ns sample point, so the
cause of those errors is not found yet. The lines' wiring switches every cycle, and
the power at tt rose from 1.45 mW to 1.74 mW against the 1.6 mW limit (CI
run at commit cf88779). These rows are on the pending list. The access time has a floor of D0 plus
three steps (T at least 2, plus the guard step) plus the amplifier and the
output latch, about 2.9 ns at ss_cold, so moving the wordline alone cannot
meet it. A faster line needs a faster tree and SAE path (wider transmission
gates, a shorter sel and saeb) and shorter tap wiring, redrawn in both the
line and its replica.
