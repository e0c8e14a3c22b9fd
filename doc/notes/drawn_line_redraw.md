# The redrawn line, read clock delay and bias

The delay line, the read clock delay and the bias are redrawn for their new
schematics. Tap 0 of the line is clk itself, and stages 1 to 15 follow it,
with stages 4 and 8 gated. Every n-starved inverter now starves through two
series 1.26/0.15 nfets with their gates on vpwr, so vbn is gone and rf_bias
keeps only the pfet diode on vbp and the replica stack. The select decoders
and the two-level one-hot tree are drawn in full. All five drawn cells are
DRC clean in the KLayout deck and in Magic, match in LVS and extract
(`signoff run signoff/timing_core.toml --only drc,lvs,pex`, 2026-12-23).

| Cell | Area (um2) | Before | Wiring (fF) |
|---|---|---|---|
| rf_delay_line | 2,312 | 2,805 | 530 |
| rf_wl_delay | 742 | 1,236 | 112 |
| rf_bias | 34 | 39 | 4.6 |

## Drawing

The line has four rows. From the top they are the taps, the first tree
level with the four tree inverters (mirrored under the taps' vgnd rail), the
second level with the SAE NAND and the local inverters, and the decoders
(mirrored again). Tap 0, its tree group, the second level and the NAND sit
at the left end, so the code-0 path stays short.

- The tap cell is 17.82 um tall (24.16 before). The starver pair sits under
  the switch on one gate poly, which lands on an m2 vpwr track where vbn
  used to run. The starved node carries 0.76 to 0.81 fF of wiring, against
  2.9 fF in the first drawing.
- Tap 0's cell holds the tap inverter alone. Taps 4 and 8 put the enable
  nfet under the switch in column A and move the starver pair into column B.
  Their enables land on one m3 strap each, en4 from its NAND in the decoder
  row and c3 straight from its code track.
- Each level-1 gate sits under its tap's drop. The last gate of a group is
  mirrored so that the u joint ends on its output, and the input strips
  cross the gap on li, under the joint.
- The tree inverter is two fingers on one diffusion sharing the drain
  strip. The four second-level gates are two pairs on shared diffusion with
  sel in the middle, right under tree inverter 0, whose output drops straight
  onto the first gate.
- The local inverters after sae are pairs on a shared source strip, with one
  gate contact between the gates. saeb runs over the gap, so their drains
  cross it on li.
- clk comes down the left edge and runs in to the NAND on its own track
  under the second-level gates. The sb1i decoders sit at the left end of the
  decoder row, so their tracks keep off the local inverters' gates.

The shared-diffusion pairs, the tree inverter and the local inverter pairs
are drawn by hand, not by the kit's generator, because the generator gives
every finger its own diffusion. LVS compares W and L only, and the
extraction takes the smaller shared junctions from the drawing.

rf_wl_delay copies the tap cell and the drawing procedures from the line's
script, so an edit there must be made in both. Its stage takes the place of
the line's tap 0, and the tree group, tree inverter, v and the second-level
gates use the line's coordinates. The idle gates have their inputs on vgnd
and their gate tracks on m1 posts to the supplies. The NAND3 takes the place
of the line's NAND, and the 4/4 output inverter is two fingers of 2/2. The
copied nodes carry nearly the line's wiring.

| Node (extracted wiring, fF) | Line, code 0 | rf_wl_delay |
|---|---|---|
| tap inverter output (tb0, tb) | 2.37 | 2.54 |
| first-level joint (u0, u) | 3.74 | 3.82 |
| tree inverter output (v0, v) | 2.84 | 2.96 |
| second-level joint (sel, x) | 2.38 | 2.37 |
| clk | 5.65 | 5.30 |

rf_bias draws Xpd in two mirrored 0.84 fingers with their drains facing the
vbp line between them. The replica stack is unchanged.

## Figures

The line in its timing-core bench (`signoff sim signoff/timing_core.toml
delay_line`) and step_over_t80 from the macro configuration's delay_line
bench (`signoff sim signoff/poise_rf.toml delay_line`), each run once with
the extracted cells and once with `--schematic`, all on 2026-12-23:

| Figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_cold schematic | ff_cold extracted |
|---|---|---|---|---|---|---|
| D0 (ns) | 0.377 | 0.447 | 0.575 | 0.702 | 0.265 | 0.312 |
| mean step (ns) | 0.088 | 0.107 | 0.132 | 0.164 | 0.065 | 0.077 |
| DNL (LSB) | 0.110 | 0.242 | 0.095 | 0.180 | 0.120 | 0.195 |
| step_over_t80 | 2.95 | 3.14 | 2.69 | 2.95 | 3.76 | 3.81 |

Every corner is monotonic. D0 stays within 0.45 ns at tt and 0.9 ns at
ss_cold. The same macro-configuration runs drew the 10 fixed-seed mismatch
samples at tt, all of them monotonic, with a DNL of at most 0.37 LSB
extracted and 0.22 LSB on the schematic.

## Where the drawn delay goes

A probe of the tt deck at code 0 splits D0 as follows (one-off runs of
2026-12-23):

| Segment | Schematic (ps) | Extracted (ps) |
|---|---|---|
| clk to tb0 | 50 | 78 |
| tb0 to u0 | 40 | 53 |
| u0 to v0 | 52 | 64 |
| v0 to sel | 40 | 40 |
| sel to saeb | 138 | 148 |
| saeb to sae | 56 | 65 |

Taking each net's parasitic capacitors out of the extracted netlist in turn
showed what its wiring costs, in the drawing before the shared diffusion (D0
0.473 ns at tt). The clk wiring of the line and of rf_wl_delay together cost
26 ps, because both hang on the same node. saeb, sel and u0 cost 23 to 26 ps
each and tb0 14 ps, at 6 to 9 ps for each fF on the small nodes. Shared
diffusion for the second-level gates and the tree inverter then took D0 to
0.451 ns, and the paired local inverters and the shorter clk route to
0.447 ns. The li joins alone changed little, because li lies closer to the
substrate than m1 and gains back what it saves in coupling.

## Steps

The gated steps are the longest, as in the schematic, but more so. Step 4 is
+0.20 LSB and step 8 +0.23 LSB at tt, against +0.11 and +0.08 in the
schematic. The extra part is the wiring of the node between switch and
enable (0.87 fF) and of the keeper's drain. Step 1 is the shortest (−0.15
LSB), because stage 1 is driven by clk itself (one-off probe of the tt
deck). Taps 1 to 15 carry 1.61 to 1.66 fF each and the tap inverter outputs
2.37 to 2.70 fF.

rf_wl_delay's second-level output trails the line's sel at code 0 by 100 ps
extracted and 86 ps in the schematic at tt, about one step in each (same
probe). The read wordline therefore keeps its place relative to the steps.

The two scripts share their drawing procedures and the tap cell through
layout/line_cells.tcl. Moving them there left both GDS files the same,
record for record apart from the time stamps (a one-off comparison of the
builds before and after, 2026-12-23).
