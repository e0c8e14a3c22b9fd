# poise_rf

poise_rf is a 16-word by 16-bit register file with two read ports and one
write port, built as a transistor-level hard macro on sky130 (1.8 V devices,
1.62 to 1.98 V, -40 to 125 C). Its sense-enable delay is not a fixed chain
sized for the slow corner. A calibration controller writes a reference word,
reads it back at trial codes of a tapped current-starved delay line, and
settles by successive approximation on the least code that reads correctly,
plus one guard step. The line's steps are biased from a replica of the read
stack, so they follow the bitline over process, temperature and supply.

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
     rf_cal (SystemVerilog, d_cosim)         ┌─────┴──────────────┐
     reference word, compare, search ──code──►  delay line, port A │──► SAE ─► 16 sense amps ─► output latches ─► rdata_a
                 ▲                           │  delay line, port B │──► SAE ─► 16 sense amps ─► output latches ─► rdata_b
                 │                           └─────┬──────────────┘
                 └──── rdata, SAE flags            replica bias (shared)

             256 cells: 6T core, two read stacks per port on RBL/RBLB, PMOS precharge
```

## Results

The timing core (both delay lines, both read clock delays, the sense
amplifiers, the precharge and the bias) is drawn, and every transistor figure
below is simulated with its capacitance-only extraction. The other cells are
still schematics with estimated wire loads, and the model's figures come from
the model (model/poise_rf.sv) with its parameters from block runs at the same
corner. The figures are those of the clean-clone CI run of 2026-12-26 at
commit 15692ef (`.ci/run` with an empty HOME, both configurations), one run
for each bench, corner and sample, with the droop and model benches at
1.62 V at every corner. Both configurations ended in SIGNOFF PASS: poise_rf
met its 38 rows and its goal, and each of its five planted faults failed
its row (tests/faults/read_stack_length.patch takes model_split to 39.8 mV
at tt and below 80 mV at four corners); timing_core met its 8 rows, the
bias start-up's among them, and its planted fault failed LVS. Its
transistor figures are the same as in the CI run of 2026-12-24 at commit
6ed5505; the model bench's have moved a little since it reads sign-off's
start-up file (doc/notes/run_costs.md), and the datasheet's table of model
parameters and the corner files in model/corners/ are still those of the
run at 6ed5505.
`make test` repeats every run.

| Row | Limit | Worst value | At | Status | Run |
|---|---|---|---|---|---|
| function_tt | 0 bit errors at tt | 0 | tt | met | macro, tt |
| training | completes (ready) at every corner | ready, failed low | all five | met | macro, five corners |
| pattern | 0 bit errors | 0 | all five | met | macro, five corners |
| code_range | T from 2 to 13 | 2 | all five | met | macro, five corners |
| first_write_edge (own row) | 16 or less | 16 | all five | met | macro, five corners |
| flag_after_data (own row) | 0 ns or more | 0.166 ns | ff_cold | met | macro, five corners |
| access_time | 3.0 ns or less at 1.62 V | 1.802 ns | ss_cold | met | droop, five corners |
| access_typical (stretch) | 1.5 ns or less | 1.155 ns | tt | met | macro, tt |
| bitline_split | 80 mV or more | 312 mV | fs_cold | met | macro, five corners |
| split_over_offset (own row) | 120 mV or more (drawn worst offset 39.6 mV plus 80) | 312 mV | fs_cold | met | macro, five corners |
| training_mismatch (own row) | completes in every sample | completes, ready | ss_cold, 3 samples | met | macro, ss_cold, 3 seeds |
| pattern_mismatch (own row) | 0 bit errors in every sample | 0 | ss_cold, 3 samples | met | macro, ss_cold, 3 seeds |
| access_mismatch (own row) | 3.0 ns or less in every sample | 1.993 ns | ss_cold | met | macro, ss_cold, 3 seeds |
| droop_errors | 0 at 1.62 V | 0 | all five | met | droop, five corners |
| droop_growth | 25% or less at 1.62 V | 16.2% | ss_cold | met | droop, five corners |
| sense_offset | sigma 12 mV or less, 30 samples | 7.27 mV | tt | met | sense_offset, tt, 30 seeds |
| sense_offset_mean (own row) | within 5 mV of zero, same samples | -0.34 mV | tt | met | sense_offset, tt, 30 seeds |
| sense_regen_tau (own row) | 0.1 ns or less | 0.088 ns | sf_hot | met | sense_regen, five corners |
| latch_hold (own row) | 0 hold errors | 0 | all five | met | sense_regen, five corners |
| delay_monotonic | monotonic | monotonic | all five | met | delay_line, five corners |
| delay_dnl | 0.5 LSB or less | 0.284 LSB | ff_cold | met | delay_line, five corners |
| delay_monotonic_mismatch, delay_dnl_mismatch (own rows) | monotonic, 0.5 LSB or less | monotonic, 0.370 LSB | tt | met | delay_line, tt, 10 seeds |
| step_over_t80 (own row) | 1 or more | 2.56 | fs_cold | met | delay_line, five corners |
| bias_current_mismatch (own row) | 30 uA or less | 15.7 uA | ff_cold | met | bias_start (timing_core), ff_cold, 30 seeds |
| bias_settle (own row) | 350 ns or less | 76 ns | sf_hot | met | bias_start (timing_core), five corners |
| write_mismatch (own row) | 16 of 16 cells written | 16 | fs_cold, -40 and 125 C | met | write_margin, 10 seeds at each temperature |
| weak_cell_split (own row) | 89 mV or more | 154 mV | ss_cold | met | weak_cell, ss_cold, 2 seeds, code 3 |
| power | 1.6 mW or less at tt | 1.577 mW | tt | met | power, tt, with the clock gate, synchroniser and clk load of the controller |
| model_access (stretch) | 3.0 ns or less at 1.62 V | 1.737 ns | ss_cold | met | model, five corners (model) |
| model_access_error_pct (goal) | 10% or less | 3.6% | ss_cold | met | model and droop |
| model_ready, model_failed (own rows) | ready set, failed clear | ready | all five | met | model, five corners (model) |
| model_pattern (own row) | 0 bit errors | 0 | all five | met | model, five corners (model) |
| model_split (own row) | 80 mV or more | 317 mV | fs_cold | met | model, five corners (model) |
| logic_bench | 0 failures | 0 (1 listed miss) | | met | logic (Icarus, model) |
| logic_reset | 0 unknown outputs | 0 | | met | reset (Icarus) |
| route_violations | 0 | 0 | | met | flow |
| setup_slack_slow, hold_slack_slow | 0 ns or more | 0.217 ns, 0.596 ns | ss_n40C_1v60 | met | flow |
| setup_slack_fast, hold_slack_fast | 0 ns or more | 1.860 ns, 0.134 ns | ff_n40C_1v95 | met | flow |
| training_high_margin (own row) | 0 ns or more | 0.480 ns | ss_n40C_1v60 | met | flow |

The drawn cells alone (signoff/timing_core.toml, same run):

| Row | Limit | Worst value | At | Status |
|---|---|---|---|---|
| delay_monotonic | monotonic | monotonic | all five | met |
| delay_dnl | 0.5 LSB or less | 0.242 LSB | tt | met |
| sense_offset | sigma 12 mV or less, 30 samples | 8.16 mV | tt | met |
| sense_offset_mean (own row) | within 5 mV of zero, same samples | -2.89 mV | tt | met |
| sense_stress_offset (own row) | within 2 mV of zero without mismatch, sa and sb from the drawing | +1.49 mV | ff_cold | met |
| DRC (KLayout deck and Magic), LVS | clean, match | clean, match | five cells | met |

| Cell | Area (um2) |
|---|---|
| rf_delay_line | 2,312 |
| rf_wl_delay | 742 |
| rf_sense_amp | 119 |
| rf_precharge | 26 |
| rf_bias | 34 |

### Targets of the read timing

The read timing was redesigned for margin (doc/notes/read_timing.md,
sense_amplifier_regeneration.md, drawn_line_redraw.md). Its targets, with
the runs that show them (the CI run above unless marked):

| Target | Aim | Figure | Run | Status |
|---|---|---|---|---|
| access at 1.62 V at the worst corner, with mismatch, 2.4 ns or less | 2.0 ns | 1.993 ns (ss_cold, sample 2); 1.802 ns without mismatch (ss_cold) | macro at ss_cold, 3 seeds; droop, five corners | met, and the aim |
| typical access 1.2 ns or less | 1.0 ns | 1.155 ns | macro, tt | met; aim not met |
| split at the applied code at least the drawn amplifier's worst offset plus 80 mV (120 mV) at every corner | | 312 mV (fs_cold) | macro, five corners | met |
| weak_cell_split still met | | 154 mV against 89 mV | weak_cell, ss_cold, 2 seeds | met |
| D0, clk to SAE at code 0, 0.45 ns or less at tt and 0.9 ns at ss_cold | | 0.453 ns at tt, 0.718 ns at ss_cold (0.85 and 1.47 before the redesign) | delay_line, five corners | ss_cold met; tt missed by 3 ps |
| T0 two codes above 0 at the fastest corner, two spare codes at each end | | T = 2 at all five corners; 2, 3 and 2 in the mismatch samples | macro | met |
| step 1.2 to 1.6 times the bitline's 80 mV time at every corner | | 2.56 to 3.88 | delay_line | not met; below |
| regeneration time constant 0.1 ns or less at ss_cold | | 0.086 ns (0.036 to 0.088 ns over the corners, sf_hot the largest) | sense_regen | met |
| a defined word when both amplifier outputs are low together | | 0 hold errors | sense_regen | met |
| input pair in one diffusion: offset without mismatch with the drawn sa and sb within 2 mV of the schematic's | | +0.50 to +1.49 mV against +0.1 mV | sense_stress (timing_core), five corners | met |

The step stays above its target because the guard must cover the bitline
from the wordline's first tenth, where training now settles, to the split
the amplifier's offset needs, not from the wordline's half point as t80
does. Two inverters a step with no starving at all already step 1.36 to
2.62 t80 over the corners, because t80 follows the read current while the
step follows the logic (doc/notes/read_timing.md). D0 at
tt splits as 85 ps in the tap buffer, 58 ps in the first transmission-gate
level, 63 ps in the buffer after it, 40 ps in the second level, 149 ps in
the NAND onto saeb, which carries the 17 local SAE inverters, and 58 ps in
the local inverter (a one-off copy of the CI's delay_line deck at tt with
these nodes probed, 2026-12-23; doc/notes/read_timing.md). The NAND is
where the 3 ps would come from, and it has not been redrawn.

Other figures of the same runs (the corner's own supply unless marked):

| Figure | tt | fs_cold | ss_cold | ff_cold | sf_hot |
|---|---|---|---|---|---|
| T found by training | 2 | 2 | 2 | 2 | 2 |
| split at SAE at T (mV) | 73.0 | 24.4 | 12.1 | 89.8 | 77.8 |
| split at SAE at the applied code (mV) | 440 | 312 | 336 | 514 | 476 |
| split at the confirming reads (mV) | 468 | 341 | 351 | 533 | 484 |
| step from T to T + 1 (ns) | 0.104 | 0.124 | 0.162 | 0.075 | 0.126 |
| SAE high after clk falls (ns) | 0.34 | 0.43 | 0.53 | 0.25 | 0.40 |
| flag after the last data bit, least (ns) | 0.241 | 0.228 | 0.364 | 0.166 | 0.449 |
| access at the corner's supply (ns) | 1.155 | 1.460 | 1.790 | 0.802 | 1.410 |
| clk to rdata, least, at the corner's supply (ns) | 1.115 | 1.416 | 1.710 | 0.755 | 1.373 |
| access at 1.62 V (ns) | 1.440 | 1.458 | 1.802 | 1.227 | 1.405 |
| access under the droop (ns) | 1.642 | 1.665 | 2.094 | 1.398 | 1.556 |
| power while training (mW) | 1.586 | 1.254 | 1.221 | 1.900 | 1.306 |
| power reading and writing the pattern (mW) | 1.691 | 1.345 | 1.306 | 2.015 | 1.384 |
| model: T at 1.62 V | 2 | 2 | 2 | 2 | 2 |
| model: access at the applied code, 1.62 V (ns) | 1.417 | 1.418 | 1.737 | 1.192 | 1.384 |
| model against transistors at the same code | -1.6% (code 3) | -2.7% (code 3) | -3.6% (code 3) | -2.9% (code 3) | -1.5% (code 3) |
| delay at code 0, D0, at the corner's supply (ns) | 0.453 | 0.575 | 0.718 | 0.315 | 0.547 |
| mean delay-line step (ns) | 0.106 | 0.129 | 0.163 | 0.076 | 0.130 |
| bitline's 80 mV time, t80 (ns) | 0.034 | 0.051 | 0.055 | 0.020 | 0.037 |
| mean step over t80 | 3.10 | 2.56 | 2.97 | 3.88 | 3.48 |
| amplifier regeneration tau (ns) | 0.055 | 0.062 | 0.086 | 0.036 | 0.088 |
| amplifier resolve at 100 mV (ns) | 0.224 | 0.237 | 0.248 | 0.152 | 0.298 |
| shared bias current (uA) | 8.3 | 6.8 | 5.6 | 15.4 | 5.1 |
| bias settling after a supply ramp (ns) | 51 | 53 | 59 | 29 | 76 |

The model now trains to the same T as the transistors at every corner and
is compared with the droop bench at the same applied code. It reads each
bit's split from the read path block run's curve for that bit's data at the
column's own sense enable, and every amplifier takes the offset without
mismatch, as in the transistors' corner runs (doc/notes/model_split.md).
The corner files at the corners' own supplies are in model/corners/ beside
those at 1.62 V.

The power row's 1.577 mW counts the controller's kit cells on clk (the
clock gate, the synchroniser and the gated tree's root) in transistors,
with random words in the array (47% of output bits toggle). The search's
logic draws nothing in the cosimulation. The flow bench's OpenSTA puts the
routed controller at 575 uW while training and 69 uW with its clock gated,
so the macro with its whole controller draws at most 1.646 mW at tt, 46 uW
over 1.6 mW (doc/notes/power_count.md).

### The macro with mismatch

The macro bench at ss_cold with fixed-seed mismatch in the whole circuit
(the own rows training_mismatch, pattern_mismatch and access_mismatch),
against the same bench without mismatch:

| Run | T | Applied code | Split at T (mV) | Split at the applied code (mV) | Access (ns) | Bit errors | ready |
|---|---|---|---|---|---|---|---|
| no mismatch | 2 | 3 | 12.14 | 336 | 1.790 | 0 | 1 |
| sample 1 | 2 | 3 | 21.96 | 335 | 1.836 | 0 | 1 |
| sample 2 | 3 | 4 | 185.28 | 527 | 1.993 | 0 | 1 |
| sample 3 | 2 | 3 | 2.83 | 268 | 1.798 | 0 | 1 |

Sample 2 trains one code later, as it did before the confirming reads; doc/notes/mismatch_training.md says why.

### Wire capacitance at the slow corner

signoff moves only the kit's capacitor devices with a corner's cap, so the
extracted and estimated wiring is the same at every corner (the pending row
wire_capacitance_corners). `make wire-cap` stands in: the macro at ss_cold
with every capacitor inside the macro 15% higher (1,574 capacitors,
scripts/wire_cap.tcl), run once outside CI on 2026-12-23 with the macro sources of
commit 2f20ab4. It trained to T = 2 with no bit error, the split at the
applied code was 356 mV and the access 1.830 ns, against 341 mV and
1.751 ns as extracted (+4.5%).

The macro has 7,187 transistors with its bench cells (the macro bench counts
them from ngspice's expanded netlist). The corners that CI leaves out were
run once with `make crossings` (doc/notes/crossings.md): every block row is
met at each, and the macro trains to T = 2 with no bit error at
ss_cold_rc_low and ff_hot_low_supply.

Open items are listed in signoff/pending, which `make test` prints.

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | all timing counts from the rising edge |
| raddr_a, raddr_b | in | 4 each | read addresses, set up before the rising edge |
| waddr, wdata, wen | in | 4, 16, 1 | write, captured at the rising edge and done in the low phase after it |
| train | in | 1 | high for at least two clock cycles resets the controller, and training starts when it falls |
| rdata_a, rdata_b | out | 16 each | read words, held from one sense enable to the next |
| sae_code | out | 4 | sense-enable code in use |
| ready | out | 1 | training has ended and its confirming reads at the applied code were right and in time |
| failed | out | 1 | training has ended without a confirmed code; both are low while training runs |
| vpwr, vgnd | supply | | named so because ngspice confuses a node called vdd with the parameter vdd (doc/notes/supply_pin_names.md) |

## Training and clock phases

Training starts when train falls. After the four trials of the search the
controller reads the reference words once more at the applied code T + 1,
straight and crossed, and raises ready if both reads were right and their
flags in time, or failed if not (or if no code read). Counting the first
rising edge after train falls as edge 1, edge 16 is always the user's. Edge
15 is the user's too when train falls in the high phase or just after a
falling edge, because the synchroniser's flip-flops are clocked through the
clock gate's cells and take train a little after the falling edge at the
pin. The user's pins must ask for no unwanted write from edge 15 on. ready
or failed is registered at the falling edge after the first user edge. A
user may count edges or wait for ready. Training overwrites
words 14 and 15. train must be high over at least two falling edges, and the
controller's outputs are defined from the third. After the verdict the
controller's clock stops at its kit clock gate (sky130_fd_sc_hd__dlclkp_1)
until train rises again (doc/notes/controller_clock_gate.md).

The SAE flag that tells the controller a read was on time now rises only
when every column of the port has resolved and its output latch has the
word (doc/notes/flag_from_data.md).

At power-up the shared bias has no start-up circuit and settles from the
supply alone, within 350 ns of the supply entering its range at every corner
(bias_settle). train must therefore stay high until 0.5 us after the supply
is up.

The controller registers its read compares and the SAE flags at the falling
edge that ends each training read, and chooses the next code in the low
phase that follows. Routed on sky130hd with a 5% derate, 0.15 ns of clock
jitter and 0.25 ns of duty-cycle error on the half-cycle paths
(flow/rf_cal.sdc), it needs while training (flow bench, CI run of 2026-12-24 at commit 6ed5505):

| Phase at the clk pin | Least value without the clock terms | With them |
|---|---|---|
| high | 4.04 ns (paths), 4.12 ns (flag at code 15, ss_cold) | 4.52 ns |
| low | 4.38 ns | 4.78 ns |

So training holds at 100 MHz with a 47.5 to 52.5% duty cycle, with 0.48 ns
to spare on the high phase (the own row training_high_margin,
doc/notes/controller_half_cycle.md). The low phase must also exceed the
delay line's reset time at the code in use. After training, the high phase
only needs the access time at the applied code.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, with the reasons for their sizes beside the devices |
| spice/ | hand-written levels above the leaves, up to the macro poise_rf |
| rtl/ | the calibration controller (synchroniser, clock gate and search) and the d_cosim top of its search |
| model/ | the timed real-number model of the macro, its bench (block runs, training, pass map, pattern) and the read path deck it takes its parameters from |
| verif/ | the controller's self-checking bench on the model and its Icarus reset test |
| flow/ | the controller's stock OpenROAD flow script, its constraints and the kit clock gate it places |
| benches/ | plain ngspice testbenches |
| layout/ | one Magic Tcl script for each drawn cell of the timing core, and line_cells.tcl, the drawing procedures and tap cell that the two lines share |
| scripts/ | Tcl: the bench power-up state (zeros, or random words for the power bench), the power bench's random vectors, the transistor count, the layout pictures, the datasheet's plots, the wire capacitance scaling of `make wire-cap`, the metered copy of `make power-blocks`, and the pin capacitance, setup and hold and retraining figures of the make targets below |
| signoff/ | the two sign-off configurations (poise_rf for the macro, timing_core for the drawn cells alone and the bias start-up on them), the locked limits and the pending list |
| crossings/ | the configuration of the corners that CI leaves out, run by `make crossings` |
| tests/ | the controller's cosimulation test, the script tests, their cases and the planted faults |
| doc/ | the datasheet, the design review table, the design notes and the pictures |

## Running

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45, xschem, Verilator, Icarus Verilog, Magic, OpenROAD with the
stock flow scripts under $FLOW_HOME, and the sky130A kit under $PDK_ROOT. Only a
run whose last line is SIGNOFF PASS is signed off. Everything else (OPEN,
PARTIAL, FAIL) is not.

```
make            # controller library, cell netlists, layouts, bench inputs
make test       # script and controller tests, then signoff run on both configurations
make pictures   # doc/layout_CELL.png from the layouts, with scripts/layout_png.tcl
make plots      # doc/datasheet_*.png from the last signoff run, with scripts/datasheet_plots.tcl
make crossings  # the short benches at the corners CI leaves out, then the macro at the slowest and fastest
```

`make macro` runs the macro bench at tt and prints its figures, `make
model` the model bench (MODEL_CORNER, tt by default), `make wire-cap` the
macro at ss_cold with the capacitors inside it raised by WIRE_CAP (1.15),
`make crossings-macro` the macro alone at the two crossings, `make
power-blocks` the power bench at tt with each block on its own metered
supply, `make power-corners` the power bench at the other corners, `make
pin-capacitance` the input pins' capacitance, `make setup-hold` the input
setup and hold at every corner and `make retrain` the read path at both
ends of the temperature range. None of these runs in CI. The datasheet is
doc/datasheet.md. CI runs
`.ci/run`, which installs what the build needs and calls `make test`.

## Run costs

Each whole-circuit bench needs about 5.6 GB, so poise_rf runs three at once
and its short benches share those three cores (doc/notes/run_costs.md).
timing_core, with the bias start-up's rows, runs beside it on one core. The
clean-clone CI at commit 15692ef took 79 min 12 s on an idle 8-core
machine, with a peak of 17,901 MiB used while timing_core ran beside the
first three macro runs: poise_rf's spec runs took 4,173 s and its planted
faults 563 s, and timing_core was done within 10 minutes. This machine's
speed varies from day to day: the macro bench alone at tt took 764 s that
day and 1,112 to 1,286 s the day before, when CI took 148 to 157 minutes.
