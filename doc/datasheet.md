# poise_rf datasheet

poise_rf is a 16-word by 16-bit register file with two read ports and one
write port, built as a transistor-level hard macro on sky130 with 1.8 V
devices. It runs from 1.62 to 1.98 V between -40 and 125 C. Reads are timed
by a sense enable whose delay is trained against the array itself: a
calibration controller inside the macro writes a reference word, reads it
back at trial codes of a tapped current-starved delay line, and settles by
successive approximation on the least code that reads correctly, plus one
guard step. The read path therefore carries one step of margin at every
corner instead of a delay sized for the slowest one.

## Block diagram

```
            clk ─┬────────────────────────────┬──────────────┐
                 │                            │              │
raddr_a/b ──► training mux ──► latches ──► predecoders ──► final gates ──► read wordlines
waddr/wdata/wen ──► mux ──► flip-flops ──► predecoders ──► write gates ──► write wordlines
                 ▲                                 ▲ rclk (fixed delay, rf_wl_delay)
                 │                                 │
     rf_cal (calibration controller)        ┌─────┴──────────────┐
     reference word, compare, search ──code──►  delay line, port A │──► SAE ─► 16 sense amps ─► output latches ─► rdata_a
                 ▲                           │  delay line, port B │──► SAE ─► 16 sense amps ─► output latches ─► rdata_b
                 │                           └─────┬──────────────┘
                 └──── rdata, SAE flags            replica bias (shared)

             256 cells: 6T core, two read stacks per port on RBL/RBLB, PMOS precharge
```

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | clock; every timing figure counts from its rising edge at 50% |
| raddr_a, raddr_b | in | 4 each | read addresses, latched at the rising edge |
| waddr, wdata, wen | in | 4, 16, 1 | write address, data and enable, captured at the rising edge |
| train | in | 1 | high over at least two falling edges resets the controller; training starts when it falls |
| rdata_a, rdata_b | out | 16 each | read words, held from one sense enable to the next |
| sae_code | out | 4 | sense-enable code in use; 15 after training marks a failed search |
| vpwr, vgnd | supply | | 1.62 to 1.98 V |

Each output can drive a sky130_fd_sc_hd__inv_1 and 10 fF of wire, as in
every bench.

## Operation

A read and a write take one clock cycle each, and a cycle can hold both
reads and a write.

- While clk is low, the read addresses pass transparent latches and the
  predecoders, the read bitlines are precharged, and the write captured at
  the last rising edge is done.
- At the rising edge the read latches close and the write address, data and
  enable are captured.
- While clk is high, each port's read wordline rises after a fixed delay,
  the selected cells pull one of each pair of read bitlines down, and the
  port's delay line fires the sense enable at the trained code. The sense
  amplifiers latch, the output latches take the word and the wordline ends.
- A read returns the word as it stood before the write of the same cycle.

Access time is measured from clk at 50% to the last rdata bit at 50%, on a
read whose word differs from the one before.

## Training

Training starts when train falls and holds the array up to the 13th rising
edge after that, counted as in the table below. train passes two
falling-edge flip-flops, so the controller is in its start state
from the third falling edge after train rises, and train must be high over
at least two falling edges. The controller then writes the reference word
A53C to word 15 and its complement to word 14, and makes four trials of two
reads each at codes 8, then 4 or 12, then plus or minus 2, then plus or
minus 1. Each trial reads word 15 on port A with word 14 on port B, then the
reverse, so that every sense amplifier reads both polarities. A wrong bit
moves the code up, a clean read moves it down, and a trial whose sense
enable has not fired by the falling edge counts as too long and moves it
down. The applied code is T + 1, clamped at 15, where T is the least code
found to read.

| Rule | Value |
|---|---|
| first rising edge that the user owns, counted from the first that sees train low | 14 |
| words overwritten by training | 14 and 15 |
| train high after the supply is up, for the bias to settle | 0.5 us |
| T found at the five corners (transistors, CI run at commit 5a22486) | 2 |

The first usable edge holds for the synchroniser's slowest case, train
falling just after a falling edge. There is no busy pin, so the user counts
edges.

## Clock

While training, the controller samples the read words at the falling edge
that ends each read, and chooses the next code in the low phase that
follows. The phases below come from the controller routed on sky130hd with a
5% derate (flow bench, CI run at commit 5a22486), with the macro's access at
code 15 as the input delay and the macro's own setup needs as output delays
(doc/notes/controller_half_cycle.md).

| Phase | Least value | Set by |
|---|---|---|
| high, while training | 3.48 ns | ss_cold: access at code 15 (3.68 ns) to the controller's capture flip-flops |
| low, while training | 4.74 ns | ss_cold: the compare and code choice, and the code's lead of 0.18 ns at the macro |
| high, after training | access time at the applied code | |

Training holds at 100 MHz with equal phases at every corner.

## Setup and hold at the pins

From benches/controller_paths.sp (2026-12-23), which drives the macro's
control block from the training side, one buffer more than a user pin sees,
so the setup figures are upper bounds.

| Input | Setup (ns), ss_cold | Setup (ns), ff_cold | Hold (ns), ss_cold | Hold (ns), ff_cold |
|---|---|---|---|---|
| raddr_a, raddr_b | 1.02 | 0.47 | 0.64 | 0.29 |
| waddr, wdata, wen | -0.18 | -0.07 | 0.64 | 0.29 |

The hold figures are the delay from clk to the internal clock that closes
the latches and flip-flops, which the inputs must outlast.

## Results

Figures at 1.62 V unless marked, from the clean-clone CI run of 2026-12-24
at commit 5a22486. Transistor figures come from the whole circuit with the
drawn timing core extracted and the other cells as schematics with
estimated wire loads. Model figures come from the model bench at the same
corners. D0 is at the corner's own supply (1.8 V at tt, 1.98 V at ff_cold).

| Figure | Limit | tt | fs_cold | ss_cold | ff_cold | sf_hot | Source |
|---|---|---|---|---|---|---|---|
| access time (ns) | 3.0 or less | 1.44 | 1.45 | 1.74 | 1.22 | 1.40 | transistors, extracted core (droop) |
| access time (ns) | | 1.54 | 1.53 | 1.88 | 1.31 | 1.52 | model |
| model against transistors | 10% or less | +7.2% | +5.1% | +7.5% | +7.4% | +8.9% | model and droop |
| T after training | 2 to 13 | 2 | 2 | 2 | 2 | 2 | transistors |
| T after training | | 3 | 3 | 3 | 3 | 3 | model |
| access growth under a 100 mV droop | 25% or less | 12.8% | 13.9% | 18.2% | 14.4% | 10.6% | transistors (droop) |
| read errors under the droop | 0 | 0 | 0 | 0 | 0 | 0 | transistors (droop) |
| access at the corner's supply (ns) | | 1.15 | 1.45 | 1.75 | 0.80 | 1.40 | transistors (macro) |
| bitline split at the sense enable, corner's supply (mV) | 80 or more | 455 | 307 | 341 | 531 | 478 | transistors (macro) |
| delay at code 0, D0, corner's supply (ns) | | 0.45 | 0.57 | 0.72 | 0.32 | 0.55 | transistors (delay_line) |
| mean delay step, corner's supply (ns) | | 0.106 | 0.129 | 0.163 | 0.076 | 0.130 | transistors (delay_line) |

With fixed-seed mismatch in the whole macro at ss_cold, three samples
trained to T = 2, 3 and 2 and read with no bit error, with access times of
1.82, 2.02 and 1.78 ns (doc/notes/mismatch_training.md).

The access time limit of the specification applies at 1.62 V, which the
droop bench runs at every corner. The access time at tt and 1.8 V is
1.15 ns, within the stretch goal of 1.5 ns.

![Access time against corner](datasheet_access.png)

The model trains one code later than the transistors at every corner. It
decides each amplifier on the split at the sense enable against an offset
drawn from the corner's mean and sigma. At code 2 the sense enable fires as
the read wordline starts to rise, and the model bench's read path gives
0.2 to 1.2 mV there, so the model fails code 2, while the transistors pass
it (10 to 93 mV at the sense enable without mismatch, and in two of the
three mismatch samples). The guard step then carries the transistors to
code 3, where the macro bench measures splits of 307 to 531 mV at the
corners' own supplies.

## Delay line

![Delay against code](datasheet_delay.png)

The line is monotonic at every corner with a DNL of 0.29 LSB or less on the
drawn and extracted cells in the macro's bench, 0.24 LSB or less in the drawn
core's own bench, and under fixed-seed mismatch at tt its DNL is 0.37 LSB or
less (CI run at commit 5a22486).

## Pass map

The model reads the reference words at every code at every corner. A
filled square is a code whose reads are right, and the heavy outline marks
the code that training applies.

![Pass map](datasheet_pass_map.png)

## One read

The read of word 1 at code 3, tt and 1.62 V, from the model bench's block
run of the read path (CI run at commit 5a22486). The sense enable at code 2
would fire 37 ps before the wordline reaches 50%, the split reaches 80 mV
50 ps after that point, and at code 3 the sense enable fires 90 ps after it,
with 176 mV on the bitlines. In the 0.3 ns after the sense enable the low
bitline falls to 0.30 V and the high one by about 0.5 V, and the wordline
ends about 0.4 ns after the sense enable.

![One read](datasheet_read.png)

## Power

1.495 mW at tt, 1.8 V and 100 MHz, with two reads and one write a cycle on
random data (limit 1.6 mW, CI run at commit 5a22486). The controller is
logic outside this figure.

## Area

The drawn cells' areas are the bounding boxes of their layouts at commit
2f20ab4, and the controller's is the die of the flow bench in the CI run at
that commit.

| Block | Area (um2) |
|---|---|
| rf_delay_line, drawn (two in the macro) | 2,312 |
| rf_wl_delay, drawn (two) | 742 |
| rf_sense_amp, drawn (32) | 119 |
| rf_precharge, drawn (32) | 26 |
| rf_bias, drawn (one) | 34 |
| rf_cal, routed on sky130hd (die) | 9,978 |

The rest of the macro is still schematic, so no macro outline is given. The
macro has 7,002 transistors with its bench cells.

![Delay line layout](layout_rf_delay_line.png)

## Model

model/poise_rf.sv is a timed real-number model of the macro with the same
pins, for chip-level simulation. A read at code c fires the sense enable
D(c) after the rising edge if clk is still high. Each amplifier sees a split
of the bitline slew times the time since its wordline reached 50%, and
resolves against its own offset, drawn once from the corner's mean and
sigma. The word appears a sense-to-output delay later, and the SAE flag a
flag delay after the sense enable. Writes, the read latches, the training
mux and the controller (rtl/rf_cal.sv itself) behave as in the macro.

The parameters that the model bench measured in the same CI run, at 1.62 V:

| Parameter | tt | fs_cold | ss_cold | ff_cold | sf_hot |
|---|---|---|---|---|---|
| wordline at 50% (ns) | 0.84 | 0.85 | 1.07 | 0.72 | 0.81 |
| bitline slew (mV/ns) | 1,613 | 1,329 | 1,223 | 2,078 | 1,937 |
| sense to output (ns) | 0.45 | 0.43 | 0.51 | 0.38 | 0.46 |
| SAE flag after the sense enable (ns) | 0.10 | 0.10 | 0.12 | 0.08 | 0.09 |
| offset mean (mV), 10 seeds | -0.4 | -0.5 | -0.4 | -0.4 | +0.1 |
| offset sigma (mV), 10 seeds | 5.3 | 4.6 | 4.8 | 4.9 | 6.2 |

The delays at the 16 codes are in the corner files. The slew is 80 mV over
the time from the wordline's 50% point to an 80 mV split, so it takes in the
wordline's own rise, and the model's split is a straight line through those
two points.

Integration:

- Compile model/poise_rf.sv with rtl/rf_cal.sv (Icarus: `iverilog -g2012`).
- Give the corner file with `+poise_rf_corner=FILE` or the parameter
  CORNER_FILE. The model bench writes one for each corner (corner.txt in its
  run folder), and model/corners/ holds those of the runs above, all at
  1.62 V. A file has lines of a key and its values: delay_ns (16 values),
  wordline_ns, slew_mv_per_ns, offset_mean_mv, offset_sigma_mv,
  sense_to_output_ns, flag_ns, and optionally setup_ns for a read address
  setup check and seed.
- Define USE_POWER_PINS to get vpwr and vgnd. Reads then return an unknown
  word unless vpwr is 1 and vgnd is 0.
- A read whose address or code is unknown, or whose address changed within
  setup_ns of the edge, returns an unknown word.

The model has no supply droop, no power and no metastability, and it
does not check write setup or hold.
