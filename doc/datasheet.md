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

| Phase at the clk pin, nominal | While training | After training |
|---|---|---|
| high | 4.52 ns or more | the access time at the applied code or more |
| low | 4.78 ns or more | 5 ns, the only low phase run |
| period | 9.30 ns or more | 10 ns, the only period run |

The chip's clock is budgeted 0.15 ns of period jitter and 0.25 ns of
duty-cycle error either way (47.5 to 52.5% at 100 MHz), so the half-cycle
paths carry 0.4 ns (flow/rf_cal.sdc). While training, the controller takes
the read compares and the SAE flags at the falling edge that ends each
read, and chooses the next code in the low phase that follows. Routed on
sky130hd with a 5% derate, its paths need 4.04 ns of high phase and 4.38 ns
of low phase at the pin without the clock terms, and a trial at code 15 has
its flag 4.12 ns after clk at ss_cold and 1.62 V, where its data comes at
3.68 ns (flow bench, CI run of 2026-12-24 at commit 6ed5505; the macro figures from the model bench's
block runs, working tree of 2026-12-24). The table adds the 0.4 ns to the
larger need of each phase. At 100 MHz with the budgeted clock the high phase
is at least 4.60 ns, 0.48 ns more than code 15 needs (the own row
training_high_margin), and the setup slack is 0.217 ns at
ss_n40C_1v60 (doc/notes/controller_half_cycle.md, late_trials.md).

After training, the read must resolve and reach the output latches before
clk falls, because the sense enable is the selected tap ANDed with clk. The
high phase must therefore cover the access time at the applied code, at most
1.802 ns at 1.62 V, 2.094 ns under a 100 mV droop and
1.993 ns in the worst of three mismatch samples (ss_cold, CI run of 2026-12-24 at commit 6ed5505).
Every bench runs the low phase at 5 ns, and no shorter one has been
simulated, so the least period after training that has been shown is 10 ns.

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
| clk to rdata, largest, 1.62 V | 1.440 | 1.458 | 1.802 | 1.227 | 1.405 | droop bench, CI run of 2026-12-24 at commit 6ed5505 |
| clk to rdata, largest, corner's own supply | 1.155 | 1.460 | 1.790 | 0.802 | 1.410 | macro bench, same run |
| clk to rdata, largest, under a 100 mV droop at 1.62 V | 1.642 | 1.665 | 2.094 | 1.398 | 1.556 | droop bench, same run |
| clk to rdata, least, corner's own supply | 1.115 | 1.416 | 1.710 | 0.755 | 1.373 | macro bench, same run |

The corners' own supplies are 1.80 V at tt, 1.98 V at ff_cold and 1.62 V at
the other three. With fixed-seed mismatch in the whole macro at ss_cold and
1.62 V, three samples read in 1.836, 1.993 and 1.798 ns (macro bench, same run,
doc/notes/mismatch_training.md).

rdata holds the previous word until the least figure after the next rising
edge, so a flip-flop that takes rdata at that edge sees a hold time of at
least 0.755 ns (ff_cold, 1.98 V). The least figure is the earliest
crossing of any bit of either port over the pattern reads whose word
changes. The read path block runs at -40 and 125 C give 0.754 ns at
ff_cold for one column at code 3 (`make retrain`, working tree of
2026-12-24).

sae_code, ready and failed change only at falling edges while the
controller's clock runs, and are stable from the next rising edge.

## Training

Training starts when train falls. train passes two falling-edge flip-flops
on the free clock, so the controller is in its start state from the third
falling edge after train rises, and train must be high over at least two
falling edges. These flip-flops are clocked through the clock gate's cells,
so they take train a little after the falling edge at the clk pin. The
controller then writes the reference word A53C to word 15 and its
complement to word 14, and makes four trials of two reads each at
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
| first rising edge that the user owns, counted from the first that sees train low | 15 or 16, by the phase of train, and 16 at the latest (16 in the macro bench at all five corners, with train falling 2 ns after a falling edge, CI run of 2026-12-24 at commit 6ed5505) |
| verdict on ready and failed | at the falling edge after the first user edge |
| words overwritten by training | 14 and 15 |
| train high after the supply is up, for the bias to settle | 0.5 us |
| T found at the five corners, transistors | 2, applied code 3 (macro bench, same run) |
| training ends ready, with no bit error in the pattern after it | at all five corners (same run) |

Edge 16 is always the user's. Edge 15 is the user's too when train falls in
the high phase, or so soon after a falling edge that the synchroniser still
takes it at that edge, so the user's pins must ask for no unwanted write
from edge 15 on. No bench of the macro drops train in the high phase or
just after a falling edge. A user can watch ready or failed instead of
counting edges. The shared bias has no start-up circuit and settles from
the supply alone, within 76 ns of the supply ramp at the slowest corner
(sf_hot, bias_start bench, CI run of 2026-12-24 at commit 6ed5505) against the 350 ns that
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
  droop after training at 1.62 V costs at most 16.2% of access and no read
  error (ss_cold, CI run of 2026-12-24 at commit 6ed5505), but training at one setpoint
  and reading at another has not been run;
- whenever failed is high, or when a read error is seen.

Training takes the array for its whole length and overwrites words 14 and
15, so the user must save them first if they are in use. The training mux
ignores the user's addresses, data and wen until the controller hands the
array back.

## Power

Power at 100 MHz and the corner's own supply, in mW unless marked:

| Mode | tt | fs_cold | ss_cold | ff_cold | sf_hot | Run |
|---|---|---|---|---|---|---|
| reading and writing: two reads and one write a cycle, random words | 1.577 | | | | | power bench, CI run of 2026-12-24 at commit 6ed5505 |
| training | 1.585 | | | | | power bench, same run |
| idle: clock running, addresses held, no write | 1.266 | | | | | power bench, same run |
| clock stopped: leakage and the bias (uW) | 15.9 | | | | | power bench, same run |
| training | 1.586 | 1.254 | 1.221 | 1.900 | 1.306 | macro bench, same run |
| reading and writing the checkerboard pattern | 1.691 | 1.345 | 1.306 | 2.015 | 1.384 | macro bench, same run |
| shared bias current (uA) | 8.3 | 6.8 | 5.6 | 15.4 | 5.1 | delay_line bench, same run |

The power bench starts from random words of a fixed seed, reads random
addresses and writes random words, and 47% of the output bits toggle
from read to read. Its figures count the controller's kit cells on clk in
transistors: the clock gate, the train synchroniser with its own copy of
the gate's insertion, and the root buffer of the gated tree. The search
itself runs in d_cosim and draws nothing in these runs. OpenSTA on the
routed controller at the kit's tt Liberty, with the bench's activity, puts
the whole controller at 575 uW while training and 69 uW once its clock
is gated after training (flow bench, same run,
doc/notes/controller_clock_gate.md). That gated figure includes the cells
already counted above, so the macro with its whole controller draws at
most 1.646 mW at tt while reading and writing random words, 46 uW over the
specification's 1.6 mW. The power row holds the 1.6 mW to the power bench
(1.577 mW), whose controller is its kit cells on clk; the rest is the
routed controller's estimate. The idle and
stopped figures at the other four corners are `make power-corners`, which
has not been run. doc/notes/power_count.md gives the count, and says that
the split by block (`make power-blocks`) has not been run on this change.

## Area and outline

The drawn cells' areas are the bounding boxes of their layouts (layout/,
unchanged since commit 2f20ab4), and the controller's is the die of the flow
bench in the CI run of 2026-12-24 at commit 6ed5505.

| Block | Width by height (um) | Area (um2) | In the macro |
|---|---|---|---|
| rf_delay_line, drawn | 55.5 by 41.7 | 2,312 | 2 |
| rf_wl_delay, drawn | 20.9 by 35.4 | 742 | 2 |
| rf_sense_amp, drawn | 8.2 by 14.5 | 119 | 32 |
| rf_precharge, drawn | 7.6 by 3.4 | 26 | 32 |
| rf_bias, drawn | 4.5 by 7.5 | 34 | 1 |
| rf_cal, routed on sky130hd with its clock gate (die) | | 9,098 | 1 |

The drawn cells take 10,782 um2 in the macro, and the controller's die
9,098 um2. The array, the decoders, the control block and the output
latches are still schematics, so no macro outline or pin placement is given
yet. The macro has 7187 transistors with its bench cells (macro bench,
same run).

![Delay line layout](layout_rf_delay_line.png)

## Results

Figures from the clean-clone CI run of 2026-12-24 at commit 6ed5505, at the corner's own supply unless
marked. Transistor figures come from the whole circuit with the drawn
timing core extracted and the other cells as schematics with estimated wire
loads. Model figures come from the model bench at 1.62 V.

| Figure | Limit | tt | fs_cold | ss_cold | ff_cold | sf_hot | Run |
|---|---|---|---|---|---|---|---|
| corner's own supply (V) | | 1.80 | 1.62 | 1.62 | 1.98 | 1.62 | |
| T after training | 2 to 13 | 2 | 2 | 2 | 2 | 2 | macro |
| bitline split at the sense enable, applied code (mV) | 80 or more, and 120 in the own row | 440 | 312 | 336 | 514 | 476 | macro |
| bitline split at T (mV) | | 73.0 | 24.4 | 12.1 | 89.8 | 77.8 | macro |
| first user write edge, train 2 ns after a falling edge | 16 or less | 16 | 16 | 16 | 16 | 16 | macro |
| flag after the last data bit, least (ns) | 0 or more | 0.241 | 0.228 | 0.364 | 0.166 | 0.449 | macro |
| access growth under the droop, 1.62 V (%) | 25 or less | 14.0 | 14.2 | 16.2 | 13.9 | 10.7 | droop |
| read errors under the droop, 1.62 V | 0 | 0 | 0 | 0 | 0 | 0 | droop |
| delay at code 0, D0, corner's own supply (ns) | | 0.453 | 0.575 | 0.718 | 0.315 | 0.547 | delay_line |
| mean delay step (ns) | | 0.106 | 0.129 | 0.163 | 0.076 | 0.130 | delay_line |
| model: T after training, 1.62 V | | 2 | 2 | 2 | 2 | 2 | model |
| model: access at the applied code, 1.62 V (ns) | | 1.416 | 1.423 | 1.739 | 1.195 | 1.382 | model |
| model against transistors at the same code, 1.62 V | 10% or less (goal, worst values) | -1.7% (code 3) | -2.4% (code 3) | -3.5% (code 3) | -2.6% (code 3) | -1.7% (code 3) | model and droop |

D0 is the delay from clk to SAE at code 0: 0.453 ns at tt and 1.8 V, and
0.718 ns at ss_cold and 1.62 V. The sense amplifier's offset sigma is
7.27 mV over 30 fixed seeds at tt (limit 12 mV), with a mean of -0.34 mV
(sense_offset bench, same run).

![Access time against corner](datasheet_access.png)

## Delay line

![Delay against code](datasheet_delay.png)

The line is monotonic at every corner with a DNL of 0.284 LSB or less on the
drawn and extracted cells in the macro's bench, 0.242 LSB or less in the
drawn core's own bench, and under fixed-seed mismatch at tt its DNL is
0.370 LSB or less (CI run of 2026-12-24 at commit 6ed5505).

## Pass map

The model reads the reference words at every code at every corner. A
filled square is a code whose reads are right, and the heavy outline marks
the code that training applies.

![Pass map](datasheet_pass_map.png)

## One read

The read of word 1 at code 3, tt and 1.62 V, from the model bench's block
run of the read path (CI run of 2026-12-24 at commit 6ed5505). At code 3 the column's own sense enable fires 1.033 ns after clk,
with 409 mV on the bitlines for a one and 410 mV for a zero. At code 2 it
would fire 0.127 ns earlier with 32.5 and 29.8 mV, and at code 1 the split
is under 3 mV, which the pass map fails. The word reaches the output
0.383 ns after the sense enable and the SAE flag 0.641 ns after it.

![One read](datasheet_read.png)

## Model

model/poise_rf.sv is a timed real-number model of the macro with the same
pins, for chip-level simulation. A read at code c fires the sense enable
D(c) after the rising edge if clk is still high. Each amplifier sees the
split that the read path block run measured at that code for the data it
reads (a one or a zero), interpolated between codes, and resolves against
its offset. The word appears a sense-to-output delay later, and the SAE
flag a flag delay after the sense enable, which is after the word. Writes,
the read latches, the training mux and the controller (the RTL itself)
behave as in the macro, except that its synchroniser takes train at the
falling edge itself, so when train falls just after a falling edge the
model hands the array back one edge later than the macro. The model checks
read address setup and hold and write address, data and enable setup and
hold, returning or writing an unknown word when one is missed.

The model bench writes two corner files at each corner, one at 1.62 V for
the access row and one at the corner's own supply and temperature
(model/corners/CORNER.txt and CORNER_own.txt, copied from the CI run named
below). Every amplifier of a corner file takes the offset of the amplifier
without mismatch (offset_mv), as the transistors' corner runs have no
mismatch. The offset mean and sigma of ten fixed-seed samples stay in the
file for a die with mismatch, and the model draws from them when offset_mv
is left out. The setup and hold figures come from the controller paths runs
recorded in model/model_bench.tcl, because that deck takes too long for the
model bench.

The parameters that the model bench measured in the CI run of 2026-12-24
at commit 6ed5505, at 1.62 V:

| Parameter at 1.62 V | tt | fs_cold | ss_cold | ff_cold | sf_hot |
|---|---|---|---|---|---|
| clk to sense enable at code 0, D(0) (ns) | 0.703 | 0.712 | 0.901 | 0.603 | 0.669 |
| clk to sense enable at code 3 (ns) | 1.033 | 1.050 | 1.304 | 0.872 | 0.994 |
| mean step (ns) | 0.129 | 0.127 | 0.160 | 0.109 | 0.128 |
| split at code 2, one and zero (mV) | 32.5, 29.8 | 12.4, 11.5 | 10.3, 9.8 | 17.7, 17.0 | 69.3, 69.0 |
| split at code 3, one and zero (mV) | 409, 410 | 313, 316 | 375, 378 | 447, 450 | 491, 493 |
| sense enable to output (ns) | 0.383 | 0.373 | 0.434 | 0.323 | 0.388 |
| sense enable to flag (ns) | 0.641 | 0.669 | 0.922 | 0.521 | 0.597 |
| offset without mismatch (mV) | -0.44 | -0.97 | -1.03 | -0.85 | -1.26 |
| offset sigma, 10 seeds (mV) | 5.4 | 4.8 | 4.9 | 4.9 | 6.3 |
| read address setup, hold (ns) | 0.770, 0.521 | 0.772, 0.549 | 1.015, 0.686 | 0.668, 0.435 | 0.736, 0.464 |
| write setup, hold (ns) | -0.132, 0.521 | -0.173, 0.549 | -0.229, 0.686 | -0.104, 0.435 | -0.106, 0.464 |

With them the model trains to T = 2 and applies code 3 at every corner, as
the transistors do, and its access at code 3 is 1.7 to 3.5% shorter than
the droop bench's (Results above).

Integration:

- Compile model/poise_rf.sv with the controller's RTL, rtl/rf_cal.sv,
  rtl/rf_cal_core.sv and rtl/rf_cal_gate.sv (Icarus: `iverilog -g2012`).
- Give the corner file with `+poise_rf_corner=FILE` or the parameter
  CORNER_FILE. The model bench writes two for each corner (corner.txt and
  corner_own.txt in its run folder), and model/corners/ holds those of the
  last CI run.
- Define USE_POWER_PINS to get vpwr and vgnd. Reads then return an unknown
  word unless vpwr is 1 and vgnd is 0.
- A read whose address or code is unknown, or whose address changed within
  setup_ns before or hold_ns after the edge, returns an unknown word. A
  write whose address, data or enable changed within write_setup_ns before
  or write_hold_ns after the edge writes an unknown word.
- ready and failed behave as the macro's pins.

The model has no supply droop, no power and no metastability.
