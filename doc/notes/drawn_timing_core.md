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
  and tree wiring. In the first drawing its tree output led D0 by the same
  margin as in the schematics, within 0.03 ns at tt and ff_cold and 0.07 ns
  at ss_cold. It now has one stage fewer (below).
  Both scripts now take the tap drawing and the drawing procedures from
  layout/line_cells.tcl, so the two taps cannot drift apart.
- At ss_cold codes 14 and 15 fire about 4.95 and 5.2 ns after clk, past the
  5 ns high phase of a 100 MHz clock. Training never reaches them there,
  because T is at most 13 (code_range), and a trial whose SAE misses the
  high phase is scored as too late by the SAE flag. The delay-line benches
  clocked at 12 ns so that the whole curve was measured. Since the line was
  redrawn for the short code-0 path, code 15 fires 3.16 ns after clk at
  ss_cold, and the delay_line bench and the model's read path clock at the
  macro's 10 ns.
- The replica stack was shortened from L 3.3 to 2.64, which raises the bias
  by 17% (at most 23.9 uA at ff_cold over 30 mismatch samples in the CI run
  of commit 8000993, within the 30 uA). At ss_cold it shortened the step by
  only 5%, because the unstarved switching devices and the wiring set most
  of the drawn step.

## What the first drawing cost

The slower line moved SAE, and the wordline that tracks it, later in the
cycle. The macro trained to T = 5 at every corner, and the access time at
1.62 V was 3.63 ns at ss_cold against the 3.0 ns limit, where the droop
bench also read 96 bits wrong, all in its drooped reads. The power at tt
rose from 1.45 mW to 1.74 mW against the 1.6 mW limit (CI runs at commits
cf88779 and 5813894).

The droop errors were late reads, not wrong ones. Both whole-circuit benches
sample every bit 4.5 ns after the rising edge of the clock source, and the
bench's clock buffer brings that edge to the macro's clk pin 0.71 ns later
at ss_cold, so a read must settle within 3.79 ns of clk. The drooped reads
settled in up to 4.32 ns. A probed run of the droop deck (one-off, commit
5813894) showed at SAE a correct split of 0.74 to 0.81 V in read 3, drooped
for its whole cycle, with the output settling to the right value 0.4 ns
after the sample point. The errors therefore follow from the access time.

## Faster taps and tree

The wordline fires a fixed number of starved stages (seven, now six) plus
the replica tree after clk, and
training adds steps until the bitline has split. The access time therefore
goes as the wordline's delay, the bitline's development, up to two steps of
training and guard, and the amplifier and output latch. The step counts
about eight times in it and the tree once. A probe of the extracted line at
ss_cold split the drawn delay as follows (delay_line deck, code 0, one-off
run of 2026-12-22):

| Segment | ns |
|---|---|
| clk to tap 0 (one stage) | 0.32 |
| tap 0 to sel (tap inverter, four mux levels, rebuffer) | 0.84 |
| sel to saeb (NAND) | 0.38 |
| saeb to the local SAE output | 0.24 |

Scaling the devices of the extracted netlist one group at a time showed
that the switching devices in series with the starvers set most of the
drawn step, not the starvers or the wiring. Doubling them (nfet 0.84,
pfet 1.68) cut the step at ss_cold from 0.218 to 0.152 ns. Wider mux
devices (all 0.84) and a 2.52/1.28 rebuffer took a further 0.13 ns off the
replica's tree output. We redrew the tap, the mux rows and the rebuffer in both layouts,
with the n and p rows of the tap closer together, and took one stage out of
rf_wl_delay (six in place of seven), so that the wordline fires one step
earlier and training settles one code lower. With the new layout at ss_cold
(delay_line bench, one-off run of 2026-12-22):

| Figure | first drawing | redrawn |
|---|---|---|
| D0 (ns) | 1.73 | 1.46 |
| mean step (ns) | 0.220 | 0.175 |
| DNL (LSB) | 0.059 | 0.084 |
| replica tree output after clk (ns) | 2.03 | 1.47 |
| step over the 80 mV time | 3.07 | 2.44 |

The macro then trained to T = 4 at ss_cold and ff_cold, and the droop bench
at ss_cold gave an access time of 2.88 ns, 3.39 ns drooped, with no bit
error (one-off runs of 2026-12-22). The CI figures are in the README.

The wider devices add switching charge. The line and its replica took 2.45
pJ a cycle at ss_cold against 2.21 pJ before, and the power at tt rose to
1.80 mW (one-off run). The amplifier's input pair (sense_amplifier_kickback.md)
and a line that stops after the taps in use (line_stop.md) take it back.

The line, the read clock delay and the bias were later redrawn again for
the short code-0 path and the read-stack starvers (read_timing.md,
drawn_line_redraw.md). The figures above are those of the drawings of
2026-12-22, and the README has the current ones.
