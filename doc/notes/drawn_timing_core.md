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

Runs of 2026-12-22 with `signoff sim`, the schematic ones with --schematic.
Each tap node carries about 1.7 fF of wiring, each inner node 1.1 fF and each
starved source 2.9 fF, which the starved edges feel in full. The tree, sel
(8 fF) and saeb (24 fF) add most of the 0.33 to 0.64 ns on D0.

- The read wordlines are clocked by rf_wl_delay, a replica of the line's tap
  and tree path. Left as a schematic it would have fired the wordline 0.28 ns
  (tt) to 0.49 ns (ss_cold) earlier against D0 than the schematics did, and
  training would have found T near 1. rf_wl_delay is drawn with the same tap
  and tree wiring, and its tree output now leads D0 by the same margin as in
  the schematics, within 0.03 ns at tt and ff_cold and 0.07 ns at ss_cold.
- At ss_cold codes 14 and 15 fire about 4.95 and 5.2 ns after clk, past the
  5 ns high phase of a 100 MHz clock. Training never reaches them there,
  because T is at most 13 (code_range), and a trial whose SAE misses the
  high phase is scored as too late by the SAE flag. The delay-line benches
  clock at 12 ns so that the whole curve is measured.
- The replica stack was shortened from L 3.3 to 2.64, which raises the bias
  by 17% (23 uA at ff_cold with mismatch, within the 30 uA). At ss_cold it
  shortened the step by only 5%, because the unstarved switching devices and
  the wiring set most of the drawn step.

A faster line would need wider switching devices in the taps or a tighter
tap drawing. Neither is done here.
