# Sense amplifier regeneration

The sense amplifier is the StrongARM latch of sense_amplifier_offset.md with
low-Vt latch pfets, and its output latch now holds its word when both
amplifier outputs fall together. The input pair is drawn as one diffusion.
Sizes, in um:

| Device | W/L | Reason |
|---|---|---|
| tail | 3.5/0.15 | regeneration current, trimmed from 4 for energy |
| input pair | 4/0.5, two fingers of 2 | offset and bitline load, unchanged |
| latch nfets | 2.5/0.3 | offset, trimmed from 3 for energy |
| latch pfets | 1.5/0.35, pfet_01v8_lvt | regeneration at 1.62 V and -40 C |
| output resets | 0.6/0.3 | trimmed from 1 for the SAE load |
| x resets | 0.42/0.15 | unchanged |
| input pair dummies (dl, dr, dcl, dcr) | 2/0.5, gates on vgnd | drawing of the input pair |
| output latch inverters | 1.0/0.15 and 0.5/0.15 | load on the amplifier, trimmed from 1.26 and 0.64 |
| output latch gates (gn, gnb) | 1.5/0.15 | hold when both outputs are low |

The sense_regen bench measures the regeneration. It sets a static split on a
column's bitlines as the sense_offset bench does, finds the amplifier's balance
point by bisection, and reads the time from SAE to an output difference of half
the supply at 10, 1 and 0.1 mV above it. tau_ns is the slope of that time
against the natural log of the split, and resolve_ns the same time at 100 mV.
The bench tightens the simulator's tolerances after each reset, because at the
project's options the balance point wanders by about 0.1 mV.

## The bench's time step

The first `make crossings` of the new amplifier (2026-12-23) failed
sense_regen at ff_hot_low_supply: the run at 0.1 mV above the balance point
decided the other way, so its resolve time was never measured. The bisection
had run with a largest time step of 50 ps, and near the balance point the
decision then follows where the time points fall on the SAE edge more than
it follows a split of 0.1 mV. With a largest step of 5 ps in the bisection
and resolve runs (the step that the 100 mV run keeps at 50 ps) the same
corner gives a balance point of -0.042 mV and resolve times of 0.436, 0.567
and 0.651 ns at 10, 1 and 0.1 mV, tau 0.047 ns (one-off run of
crossings/poise_rf.toml at ff_hot_low_supply, 2026-12-23). At 50 ps the
1 mV time there was 0.664 ns, so the coarse step also made the slope too
steep. The bench takes about 80 s a corner at the 5 ps step. A
faster bisection, seven trials at 50 ps and nine at 5 ps in a bracket
widened by 0.5 mV, took 85 s in place of 99 s a corner beside other runs,
but at ff_hot_low_supply it settled on +0.052 mV and the 0.1 mV run again
resolved the other way (one-off runs, 2026-12-24), so the bench keeps its
17 trials at 5 ps. The
figures in the tables below were taken at the 50 ps step; the CI run's
figures at the 5 ps step are in the README.

## Cause of the stall

With standard devices the latch has no point at ss_cold where both its
transistors are in strong inversion. At ss, -40 C the kit's threshold is
0.735 V for the 3/0.3 nfet and 1.04 V for the 1.5/0.3 pfet (one-off operating
point deck of 2026-12-23), 1.77 V together against a 1.62 V supply. Both
outputs fall until the nfets leave strong inversion, and the pfets have not
turned on by then. In a one-off transient of the sense_regen circuit at
ss_cold (1.2 mV split, 2026-12-23) both outputs sat between 0.6 and 0.75 V for
1.3 ns, with x1, x2 and the tail within 10 mV of ground, and the pair
regenerated on subthreshold current only.

A 1.5/0.35 pfet_01v8_lvt carries 21.5 uA at 0.9 V of gate drive at ss, -40 C,
where a standard pfet of the same size carries 20 nA (one-off DC deck, same
date). With it in the latch, both pairs conduct at the metastable point at
every corner.

## What we tried

One-off runs of the sense_regen bench on copies of the cells, not kept, all of
2026-12-23:

- Low-Vt latch nfets alone leave the threshold sum at 1.68 V at ss_cold. With
  both latch pairs low-Vt, tau at ss_cold was 0.053 ns against 0.070 ns with
  the pfets alone (old output latch), which the 0.1 ns limit does not need.
- Low-Vt pfets of 0.7, 1.0 and 1.5 um gave tau of 0.094, 0.081 and 0.069 ns at
  ss_cold with the old output latch, and 262, 265 and 270 fJ a decision at tt
  against 256 fJ with standard pfets. With the new output latch on the outputs
  the 1.0 um pfet gave 0.093 ns, so the pfets stay at 1.5 um.
- A 0.5 um length for the low-Vt pfets resolved 10 to 30 ps later at 100 mV and
  saved no energy.

The low-Vt pfets conduct early in the common-mode fall, and with the hold
latch the amplifier and latch took 289 fJ a decision at tt against 256 fJ.
The power bench then gave 1.640 mW at tt against the 1.6 mW limit (one-off
run of 2026-12-23). Trimming the tail, the latch nfets, the output resets and
the output latch, as in the table above, brought it to 1.582 mW, against
1.574 mW for the cells of commit cfebfb7 (one-off runs of the same date).

## Output latch

When both amplifier outputs were low, dn and dnb both pulled their nodes down
and q took a half-driven value. Now each pull-down runs through a gate device
(gn, gnb) driven by the other output, so a side pulls only while the other
output is still high. The gate devices sit next to vgnd, where their channels
stay at ground whatever bit is stored. Each output therefore drives one
inverter and one gate of the same size on either side. Without mismatch the
sense_offset bench gives -0.03 mV with a one stored and with a zero stored,
and +0.03 mV with the latch's inputs swapped (one-off runs at tt, 2026-12-23).

The sense_regen bench's second latch sees both outputs fall to 0 V and to
0.8 V, once holding each bit, and makes no error at the five corners. A
one-off sweep of the same latch, with both outputs held at 0 to 1.2 V after
ramps of 0.1 to 4 ns, kept q within 7% of its rail at the five corners.

Other latches we tried, in one-off runs with the new amplifier before the trim
(sense_regen circuit, 2026-12-23). The first four rows had 1.0 um low-Vt pfets
in the amplifier, the rest 1.5 um:

| Latch | SAE to pin, worse bit, ss_cold (ns) | Energy a decision, tt (fJ) |
|---|---|---|
| old latch, no hold | 0.371 | 265 |
| gate devices gn, gnb | 0.399 | 285 |
| transmission gate between inverter and pull-down, gated by the other output | 0.464 to 0.499 | 277 to 282 |
| C-element on outp and the inverted outn | 0.570 to 1.159 | 245 to 254 |
| old latch, no hold | 0.377 | 270 |
| input inverters fed from the other output | 0.498 | 286 |
| gate devices gn, gnb, 2 um | 0.404 | 289 |

Input inverters whose pull-ups are blocked by the other side's inverter hold
at ss_cold but lose the word at tt, ff_cold and sf_hot, where the blocked
inverter still drives dn above its threshold (one-off latch runs, same date).

## Input pair drawing

The pair is one diffusion of eight gates: dummy, in, inb, dummy, dummy, inb,
in, dummy. The dummies' gates are on vgnd, the strip between the two middle
dummies and the two outer strips are vgnd, and the diffusion runs 0.7 um on
past the outer strips. x1 and x2 each have two strips, each faces two dummy
gate edges, and each has a tail strip and a vgnd strip beside it.

The row of six gates (dummy, in, inb, inb, in, dummy) would leave x2 on one
shared strip against two for x1, and only x1 facing the dummies. The x nodes
are sensitive to such differences. Adding 0.05 fF from x1 to vgnd moved the
drawn offset by 1.6 mV, and from x1 to sae by 3.3 mV (one-off
core_sense_offset runs on the extracted netlist at tt, 2026-12-23). A single
middle dummy with both sides on x2 does not work either, because Magic then
assigns the whole x2 diffusion area to that dummy a second time.

The wiring is balanced the same way. The x1, tail and x2 lines span the same
length, the tail line sits between the other two, x1 and x2 each cross the in
line and the inb line once, the tail rises to its device on metal3 and crosses
each bitline line once, and sense enable runs up the middle on metal3 and
metal4.

Magic writes no sa or sb, so layout/rf_sense_amp.tcl extracts the drawing once
more and writes build/layout/rf_sense_amp_lod.spice, with every device's
distances from its gate to the ends of its diffusion:

| Device | sa (um) | sb (um) |
|---|---|---|
| in fingers | 1.725 | 5.675 |
| inb fingers | 2.515 | 4.885 |
| end dummies | 0.935 | 6.465 |
| middle dummies | 3.305 | 4.095 |
| tail fingers | 0.29 | 0.73 |
| latch nfets | 0.285 | 0.31 |
| latch pfets | 0.345 | 0.305 |
| output resets | 1.625 | 2.215 |
| x resets | 0.285 | 3.705 |

The input pair's values follow from the row as drawn. The others are mirror
pairs, whose stress cannot move the offset, and are read at the middle of each
gate's width. The core_sense_stress bench runs that netlist beside the plain
extraction, each in its own column. The stress moves the offset by +1.11 to
+1.29 mV, to between +0.50 and +1.49 mV at the five corners, against 0.09 mV
for the schematic (core_sense_offset with --schematic at tt). The old drawing's
stress values, set on the schematic, gave +11.1 mV (one-off sense_offset run at
tt, 2026-12-23).

## Results

Regeneration, sense_regen bench, one-off runs of 2026-12-23 at each corner's
own supply. Old is the cells of commit cfebfb7. Drawn is the extracted
amplifier and precharge with the schematic latch, as the macro runs them.

| Corner | tau (ns), old, schematic / drawn | tau (ns), new, schematic / drawn | resolve at 100 mV (ns), new, schematic / drawn |
|---|---|---|---|
| tt | 0.107 / 0.120 | 0.048 / 0.052 | 0.194 / 0.218 |
| fs_cold | 0.486 / 0.570 | 0.052 / 0.058 | 0.201 / 0.233 |
| ss_cold | 0.912 / 1.085 | 0.072 / 0.080 | 0.206 / 0.245 |
| ff_cold | 0.064 / 0.071 | 0.031 / 0.034 | 0.134 / 0.147 |
| sf_hot | 0.063 / 0.147 | 0.079 / 0.072 | 0.254 / 0.289 |

The same runs, drawn, old against new:

| Figure | Old | New |
|---|---|---|
| SAE to pin, worse bit, ss_cold (ns) | 0.409 | 0.453 |
| SAE to pin, worse bit, tt (ns) | 0.288 | 0.332 |
| energy of a decision that turns the latch over, amplifier and latch, tt (fJ) | 274 | 299 |
| same, ss_cold (fJ) | 209 | 227 |
| charge into the SAE pin over supply, tt (fF) | 14.2 | 12.2 |

In the macro the later pin costs 45 ps of access time at ss_cold. The droop
bench gave 2.928 ns at 1.62 V against 2.883 ns for the cells of commit
cfebfb7, both within the 3.0 ns limit, with no droop errors and growth of
17.8 and 18.1% (one-off runs at ss_cold, 2026-12-23). The power bench figures
are in the section above.

Offset, 30 fixed seeds at tt, 2026-12-23:

| Run | Sigma (mV) | Mean (mV) |
|---|---|---|
| sense_offset, schematic, old | 7.26 | +0.28 |
| sense_offset, schematic | 7.63 | +0.35 |
| sense_offset, drawn amplifier and precharge, old | 6.58 | +1.00 |
| sense_offset, drawn amplifier and precharge | 7.23 | +0.40 |
| core_sense_offset (timing_core), old drawing | 8.80 | +1.98 |
| core_sense_offset (timing_core) | 8.16 | -2.89 |

Without mismatch, core_sense_offset gives +0.09 mV both drawn and on the
schematic at tt.

The input capacitance at the in pin, from a one-off AC deck at tt with in and
inb at vpwr less 50 mV, is 4.1 fF on the schematic before and after, and
6.61 fF drawn before against 6.91 fF now with SAE low (19.3 and 19.6 fF with
SAE high). The extra 0.3 fF is the longer in line of the wider row. The cell
grew from 110 to 119 um2.
