# poise_rf datasheet

poise_rf is a 16-word by 16-bit register file with two read ports and one
write port, built as a transistor-level hard macro on sky130 with 1.8 V
devices. It runs from 1.62 to 1.98 V between -40 and 125 C. Reads are timed
by a sense enable whose delay is trained against the array itself. A
calibration controller inside the macro writes a reference word, reads it
back at trial codes of a tapped current-starved delay line, settles by
successive approximation on the least code that reads correctly, adds one
guard step, and confirms the result with two more reads at the applied code.
The read path therefore carries one step of margin at every corner instead
of a delay sized for the slowest one. The line's steps are biased from a
replica of the read stack, so they follow the bitline over process,
temperature and supply.

The technique follows *A low latency register file based on adjustable access
latency* (Institute of Computing Technology, Chinese Academy of Sciences),
sections 1 and 2.

## Block diagram

```
            clk ─┬────────────────────────────┬──────────────┐
                 │                            │              │
raddr_a/b ──► training mux ──► latches ──► predecoders ──► final gates ──► read wordlines
waddr/wdata/wen ──► mux ──► flip-flops ──► predecoders ──► write gates ──► write wordlines
                 ▲                                 ▲ rclk (fixed delay, rf_wl_delay)
                 │                                 │
     rf_cal (calibration controller,        ┌─────┴──────────────┐
     gated clock, ready, failed)            │                    │
     reference word, compare, search ──code──►  delay line, port A │──► SAE ─► 16 sense amps ─► output latches ─► rdata_a
                 ▲                           │  delay line, port B │──► SAE ─► 16 sense amps ─► output latches ─► rdata_b
                 │                           └─────┬──────────────┘
                 └──── rdata, SAE flags            replica bias (shared)

             256 cells: 6T core, two read stacks per port on RBL/RBLB, PMOS precharge
```

## Pins

| Pin | Direction | Width | Capacitance (fF) | Function |
|---|---|---|---|---|
| clk | in | 1 | 77 | clock; every timing figure counts from its rising edge at 50% |
| raddr_a, raddr_b | in | 4 each | 6.2 | read addresses, latched at the rising edge |
| waddr, wdata, wen | in | 4, 16, 1 | 6.2 | write address, data and enable, captured at the rising edge |
| train | in | 1 | 1.1 | high over at least two falling edges resets the controller; training starts when it falls |
| rdata_a, rdata_b | out | 16 each | | read words, held from one sense enable to the next |
| sae_code | out | 4 | | sense-enable code in use |
| ready | out | 1 | | high once the confirming reads at the applied code were right and in time |
| failed | out | 1 | | high when they were not; the reads are then not guaranteed |
| vpwr, vgnd | supply | | | 1.62 to 1.98 V |

Each output can drive a sky130_fd_sc_hd__inv_1 and 10 fF of wire, as in
every bench. ready and failed are both low from the reset until the verdict,
and exactly one of them is high after it.

The capacitance is the largest over tt, ss_cold and ff_cold, both edges and
both clk levels, measured by charge on the blocks that each pin drives
(`make pin-capacitance`, benches/pin_capacitance.sp, working tree of
2026-12-24). Each pin is driven by a 100 ps ramp through 2 kohm, about the
output resistance of the kit's buf_2, and the charge that it draws until it
has settled is divided by the swing. The bench holds rf_control, rf_decoder
and rf_timing with the drawn delay lines extracted, and the controller's
cells on clk and train as placed in poise_rf: the train synchroniser's
clkinv_1 and two dfxtp_1, and the dlclkp_1 clock gate with the clkbuf_4
that stands for its tree's root. A 10 fF reference on the same drive reads
within 0.3% of 10 fF at every corner. No wire from the pin to its blocks is
estimated at the macro level, so the figures hold only the blocks' own
wiring.

| Pin (fF) | tt | ss_cold | ff_cold |
|---|---|---|---|
| clk | 75.9 | 71.9 | 76.7 |
| raddr_a, raddr_b, clk low | 6.2 | 6.0 | 5.9 |
| waddr, wdata, wen, clk low | 6.2 | 6.1 | 5.9 |
| raddr, waddr, wdata, wen, clk high | 2.9 | 2.9 | 2.7 |
| train | 1.1 | 1.0 | 1.1 |

A data pin is largest while clk is low, when its mux passes it to an open
address latch or flip-flop master. clk moves by 1% or less between code 0,
code 15 and the gated controller clock.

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

## Clock

| Phase | While training | After training |
|---|---|---|
| high | 3.48 ns or more | the access time at the applied code or more |
| low | 4.74 ns or more | 5 ns, the only low phase run |

While training, the controller samples the read words at the falling edge
that ends each read, and chooses the next code in the low phase that
follows. Its phases come from the controller routed on sky130hd with a 5%
derate, the macro's access at code 15 as the input delay and the macro's
own setup needs as output delays (flow bench, CI run at commit 5a22486; both
set at ss_cold, doc/notes/controller_half_cycle.md). With equal phases the
least period while training is therefore 9.48 ns, and training holds at
100 MHz.

After training, the read must resolve and reach the output latches before
clk falls, because the sense enable is the selected tap ANDed with clk. The
high phase must therefore cover the access time at the applied code, at most
1.745 ns at 1.62 V, 2.063 ns under a 100 mV droop and 2.016 ns in the worst
of three mismatch samples (ss_cold, CI run at commit 5a22486). Every bench
runs the low phase at 5 ns, and no shorter one has been simulated, so the
least period after training that has been shown is 10 ns.

## Input setup and hold

Setup and hold are taken against clk at 50% at the pin.

| Figure (ns) | tt | fs_cold | ss_cold | ff_cold | sf_hot |
|---|---|---|---|---|---|
| setup, raddr_a and raddr_b | 0.643 | 0.772 | 1.015 | 0.470 | 0.736 |
| setup, waddr, wdata and wen | -0.106 | -0.173 | -0.229 | -0.070 | -0.106 |
| hold, every input but train | 0.416 | 0.549 | 0.686 | 0.288 | 0.464 |

The figures come from benches/controller_paths.sp at every corner, with the
drawn timing core extracted (`make setup-hold`, working tree of 2026-12-24).
The bench drives the macro's control block from the controller's side, and
its figures are turned into pin figures as follows:

- The read address setup is the time that the predecoded lines take to
  settle within 10% of the rail after the address moves, taken as the lead
  that the address needs over clk. The bench's path passes one rf_buf more
  than a pin's, so the figure is an upper bound.
- The write setup is the least lead of the data over clk that is still
  captured, for both directions. It is negative, so the data may change
  after clk has risen, and the same rf_buf makes it an upper bound.
- The hold time is the delay from clk to ck, which closes the address
  latches and the write flip-flops. A change at the pin reaches the latch
  only through the mux, so the true hold is shorter and the figure is an
  upper bound.

At the worst corner the read address must be stable 1.015 ns before clk,
and every input must be held 0.686 ns after it (ss_cold). The write inputs
may arrive up to 0.070 ns after clk at every corner (ff_cold).

train is asynchronous. It reaches only the first flip-flop of a two-stage
synchroniser and has no setup or hold, only the rule that it is high over
at least two falling edges.

## Outputs

| Figure (ns) | tt | fs_cold | ss_cold | ff_cold | sf_hot | Run |
|---|---|---|---|---|---|---|
| clk to rdata, largest, 1.62 V | 1.439 | 1.452 | 1.745 | 1.216 | 1.397 | droop bench, CI run at commit 5a22486 |
| clk to rdata, largest, corner's own supply | 1.147 | 1.454 | 1.751 | 0.795 | 1.404 | macro bench, same run |
| clk to rdata, largest, under a 100 mV droop at 1.62 V | 1.623 | 1.655 | 2.063 | 1.391 | 1.546 | droop bench, same run |
| clk to rdata, least, applied code, corner's own supply, -40 and 125 C | 1.052 | 1.388 | 1.672 | 0.754 | 1.360 | read path block runs, `make retrain`, working tree of 2026-12-24 |

The corners' own supplies are 1.80 V at tt, 1.98 V at ff_cold and 1.62 V at
the other three. With fixed-seed mismatch in the whole macro at ss_cold and
1.62 V, three samples read in 1.818, 2.016 and 1.777 ns (macro bench, CI run
at commit 5a22486, doc/notes/mismatch_training.md).

rdata holds the previous word until the least figure after the next rising
edge, so a flip-flop that takes rdata at that edge sees a hold time of at
least 0.754 ns (ff_cold at -40 C and 1.98 V). The least figures are from one
column of the read path at code 3, the least code that training applies in
any run. The macro bench prints the least delay over every bit of both ports
(rdata_min_ns) from the next CI run on.

sae_code, ready and failed change only at falling edges while the
controller's clock runs, and are stable from the next rising edge.

## Training

Training starts when train falls. train passes two falling-edge flip-flops
on the free clock, so the controller is in its start state from the third
falling edge after train rises, and train must be high over at least two
falling edges. The controller then writes the reference word A53C to word 15
and its complement to word 14, and makes four trials of two reads each at
codes 8, then 4 or 12, then plus or minus 2, then plus or minus 1. Each
trial reads word 15 on port A with word 14 on port B, then the reverse, so
that every sense amplifier reads both polarities. A wrong bit moves the code
up, a clean read moves it down, and a read whose SAE flag is clear at the
falling edge counts as too long and moves it down. The flag is set only once
the port's output latches hold the word (doc/notes/flag_from_data.md). The
applied code is T + 1, clamped at 15, where T is the least code found to
read. Two confirming reads at the applied code then set ready if both are
right and in time, and failed otherwise. The controller's clock is gated off
once the verdict is registered, and a new train pulse starts it again.

| Rule | Value |
|---|---|
| first rising edge that the user owns, counted from the first that sees train low | 14 (macro bench, CI run at commit 5a22486) |
| words overwritten by training | 14 and 15 |
| train high after the supply is up, for the bias to settle | 0.5 us |
| T found at the five corners, transistors | 2 (macro bench, CI run at commit 5a22486) |
| training completes with no bit error in the pattern after it | at all five corners (same run) |

The first usable edge holds for the synchroniser's slowest case, train
falling just after a falling edge. A user can watch ready or failed instead
of counting edges. The shared bias has no start-up circuit and settles from
the supply alone, within 76 ns of the supply ramp at the slowest corner
(sf_hot, bias_start bench, CI run at commit 5a22486) against the 350 ns that
the 0.5 us rule allows for.

## Retraining

The code does not need retraining when the temperature moves. We ran the
read path at -40 and at 125 C for the process and supply of every corner
(`make retrain`, doc/notes/retraining.md, working tree of 2026-12-24). At
both ends of every corner the reads are wrong at codes 0 and 1 and right
from code 2, so training settles on T = 2 and applies code 3 wherever it
runs. A code trained at one end gives 317 to 553 mV at the other, at least
2.6 times the 120 mV that the own row split_over_offset asks for, and its
clk to rdata moves by 0.149 ns or less. A die with offsets large enough to
fail code 2 trains later and only gains split.

Train again (a train pulse over at least two falling edges, with the clock
running) in these cases:

- after every power-up, with train held high until 0.5 us after the supply
  is up;
- after the supply's setpoint moves. The droop bench shows that a 100 mV
  droop after training at 1.62 V costs at most 18.2% of access and no read
  error (ss_cold, CI run at commit 5a22486), but training at one setpoint
  and reading at another has not been run;
- whenever failed is high, or when a read error is seen.

Training takes the array for its whole length and overwrites words 14 and
15, so the user must save them first if they are in use. The training mux
ignores the user's addresses, data and wen until the controller hands the
array back.

## Power

Power at 100 MHz, in mW unless marked:

| Mode | tt | fs_cold | ss_cold | ff_cold | sf_hot | Run |
|---|---|---|---|---|---|---|
| reading and writing: two reads and one write a cycle, random data | 1.495 | | | | | power bench, CI run at commit 5a22486 |
| training | | | | | | macro bench (power_training_mw) |
| reading and writing the pattern | | | | | | macro bench (power_pattern_mw) |
| idle: clock running, no read or write | | | | | | power bench (power_idle_mw) |
| clock stopped: leakage and the bias (uW) | | | | | | power bench (power_stopped_uw) |
| shared bias current (uA) | 8.3 | 6.8 | 5.6 | 15.4 | 5.1 | delay_line bench, CI run at commit 5a22486 |

The 1.495 mW of the CI run at commit 5a22486 leaves out the controller,
whose model drew nothing. The power bench now counts the controller's kit
cells on clk (the synchroniser and the clock gate) and reads random words
from a random array. The empty cells are filled by the next CI run, which
prints power at tt from the power bench and the training and pattern power
from the macro bench at all five corners. The power bench at the other four
corners is `make power-corners`, outside CI. The routed controller's own
logic is not in the transistor figures. OpenSTA at the kit's tt Liberty puts
it at 575 uW while training and 69 uW once its clock is gated (flow bench,
working tree of 2026-12-24, doc/notes/controller_clock_gate.md), an estimate
from propagated activity.

## Area and outline

The drawn cells' areas are the bounding boxes of their layouts (layout/,
unchanged since commit 2f20ab4), and the controller's is the die of the flow
bench in the CI run at commit 5a22486.

| Block | Width by height (um) | Area (um2) | In the macro |
|---|---|---|---|
| rf_delay_line, drawn | 55.5 by 41.7 | 2,312 | 2 |
| rf_wl_delay, drawn | 20.9 by 35.4 | 742 | 2 |
| rf_sense_amp, drawn | 8.2 by 14.5 | 119 | 32 |
| rf_precharge, drawn | 7.6 by 3.4 | 26 | 32 |
| rf_bias, drawn | 4.5 by 7.5 | 34 | 1 |
| rf_cal, routed on sky130hd (die) | | 9,978 | 1 |

The drawn cells take 10,782 um2 in the macro, and the controller's die
9,978 um2. The array, the decoders, the control block and the output
latches are still schematics, so no macro outline or pin placement is given
yet. The macro has 7,002 transistors with its bench cells (macro bench, CI
run at commit 5a22486).

![Delay line layout](layout_rf_delay_line.png)

## Results

Figures from the clean-clone CI run of 2026-12-24 at commit 5a22486, at the
corner's own supply unless marked. Transistor figures come from the whole
circuit with the drawn timing core extracted and the other cells as
schematics with estimated wire loads. Model figures come from the model
bench at 1.62 V.

| Figure | Limit | tt | fs_cold | ss_cold | ff_cold | sf_hot | Run |
|---|---|---|---|---|---|---|---|
| corner's own supply (V) | | 1.80 | 1.62 | 1.62 | 1.98 | 1.62 | |
| T after training | 2 to 13 | 2 | 2 | 2 | 2 | 2 | macro |
| bitline split at the sense enable, applied code (mV) | 80 or more, and 120 in the own row | 455 | 307 | 341 | 531 | 478 | macro |
| bitline split at T (mV) | | 67.0 | 20.4 | 10.1 | 93.4 | 83.4 | macro |
| first user edge | 14 or less in that run | 14 | 14 | 14 | 14 | 14 | macro |
| access growth under the droop, 1.62 V | 25% or less | 12.8% | 13.9% | 18.2% | 14.4% | 10.6% | droop |
| read errors under the droop, 1.62 V | 0 | 0 | 0 | 0 | 0 | 0 | droop |
| delay at code 0, D0 (ns) | | 0.453 | 0.575 | 0.718 | 0.315 | 0.547 | delay_line |
| mean delay step (ns) | | 0.106 | 0.129 | 0.163 | 0.076 | 0.130 | delay_line |
| model: T after training, 1.62 V | | 3 | 3 | 3 | 3 | 3 | model |
| model: access, 1.62 V (ns) | | 1.543 | 1.527 | 1.875 | 1.306 | 1.522 | model |
| model against transistors, 1.62 V | 10% or less | +7.2% | +5.1% | +7.5% | +7.4% | +8.9% | model and droop |

D0 is the delay from clk to SAE at code 0, at the corner's own supply in the
first row. The sense amplifier's offset sigma is 7.29 mV over 30 fixed seeds
at tt (limit 12 mV), with a mean of +0.35 mV (sense_offset bench, same run).

![Access time against corner](datasheet_access.png)

## Delay line

![Delay against code](datasheet_delay.png)

The line is monotonic at every corner with a DNL of 0.281 LSB or less on the
drawn and extracted cells in the macro's bench, 0.242 LSB or less in the
drawn core's own bench, and under fixed-seed mismatch at tt its DNL is
0.373 LSB or less (CI run at commit 5a22486).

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

## Model

model/poise_rf.sv is a timed real-number model of the macro with the same
pins, for chip-level simulation. A read at code c fires the sense enable
D(c) after the rising edge if clk is still high. Each amplifier sees the
bitline split at that time and resolves against its own offset, drawn once
from the corner's mean and sigma. The word appears a sense-to-output delay
later, and the SAE flag a flag delay after the sense enable. Writes, the
read latches, the training mux and the controller (the RTL itself) behave
as in the macro.

The parameters that the model bench measured in the CI run at commit
5a22486, at 1.62 V:

| Parameter | tt | fs_cold | ss_cold | ff_cold | sf_hot |
|---|---|---|---|---|---|
| wordline at 50% (ns) | 0.84 | 0.85 | 1.07 | 0.72 | 0.81 |
| bitline slew (mV/ns) | 1,613 | 1,329 | 1,223 | 2,078 | 1,937 |
| sense to output (ns) | 0.45 | 0.43 | 0.51 | 0.38 | 0.46 |
| SAE flag after the sense enable (ns) | 0.10 | 0.10 | 0.12 | 0.08 | 0.09 |
| offset mean (mV), 10 seeds | -0.4 | -0.5 | -0.4 | -0.4 | +0.1 |
| offset sigma (mV), 10 seeds | 5.3 | 4.6 | 4.8 | 4.9 | 6.2 |

In that run the model trained one code later than the transistors at every
corner (T = 3 against 2), for two reasons (doc/notes/model_split.md). Its
split was a straight line from the wordline's 50% point at the bitline
slew, and at code 2 the sense enable fires 31 to 55 ps before that point
(sae_ns_2 against wordline_ns of the same block runs), so the line gave a
negative split there and the model failed code 2 whatever the amplifier's
offset. The block run also timed the sense enable at the line's sae output
instead of the column's own enable, about 80 ps earlier at ss_cold, and
measured only 0.2 to 1.2 mV at code 2, where the macro sees 10 to 93 mV at
the corners' own supplies. The model's access was therefore compared at its
own applied code, one step later than the transistors'. The model now reads
the split of each code from the block run's curve at the column's enable,
and the next CI run gives its code and agreement.

Integration:

- Compile model/poise_rf.sv with the controller's RTL (Icarus: `iverilog -g2012`).
- Give the corner file with `+poise_rf_corner=FILE` or the parameter
  CORNER_FILE. The model bench writes one for each corner (corner.txt in its
  run folder), and model/corners/ holds those of the last CI run.
- Define USE_POWER_PINS to get vpwr and vgnd. Reads then return an unknown
  word unless vpwr is 1 and vgnd is 0.
- A read whose address or code is unknown, or whose address changed within
  setup_ns of the edge, returns an unknown word.

The model has no supply droop, no power and no metastability.
