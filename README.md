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
corner. The figures are those of the clean-clone CI run of 2026-12-23 at
commit dca5590 (`.ci/run`, both configurations), one run for each bench,
corner and sample, with the droop and model benches at 1.62 V at every
corner. Both configurations ended in SIGNOFF PASS, and the CI run at commit
5025c67, which only runs the model's offset samples side by side, gave the
same figures. `make test` repeats every run.

| Row | Limit | Worst value | At | Status | Run |
|---|---|---|---|---|---|
| function_tt | 0 bit errors at tt | 0 | tt | met | macro, tt |
| training | completes at every corner | completes | all five | met | macro, five corners |
| pattern | 0 bit errors | 0 | all five | met | macro, five corners |
| code_range | T from 2 to 13 | 4 | all five | met | macro, five corners |
| first_write_edge (own row) | 14 or less | 14 | all five | met | macro, five corners |
| access_time | 3.0 ns or less at 1.62 V | 2.88 ns | ss_cold | met | droop, five corners |
| access_typical (stretch) | 1.5 ns or less | 1.67 ns | tt | not met | macro, tt |
| bitline_split | 80 mV or more | 236 mV | ff_cold | met | macro, five corners |
| droop_errors | 0 at 1.62 V | 0 | all five | met | droop, five corners |
| droop_growth | 25% or less at 1.62 V | 18.1% | ss_cold | met | droop, five corners |
| sense_offset | sigma 12 mV or less, 30 samples | 6.5 mV | tt | met | sense_offset, tt, 30 seeds |
| sense_offset_mean (own row) | within 5 mV of zero, same samples | +0.9 mV | tt | met | sense_offset, tt, 30 seeds |
| delay_monotonic | monotonic | monotonic | all five | met | delay_line, five corners |
| delay_dnl | 0.5 LSB or less | 0.103 LSB | sf_hot | met | delay_line, five corners |
| delay_monotonic_mismatch, delay_dnl_mismatch (own rows) | monotonic, 0.5 LSB or less | monotonic, 0.20 LSB | tt | met | delay_line, tt, 10 seeds |
| step_over_t80 (own row) | 1 or more | 2.09 | fs_cold | met | delay_line, five corners |
| bias_current_mismatch (own row) | 30 uA or less | 23.9 uA | ff_cold | met | bias_start, ff_cold, 30 seeds |
| bias_settle (own row) | 350 ns or less | 241 ns | sf_hot | met | bias_start, five corners |
| write_mismatch (own row) | 16 of 16 cells written | 16 | fs_cold, -40 and 125 C | met | write_margin, 10 seeds at each temperature |
| weak_cell_split (own row) | 89 mV or more | 202 mV | ss_cold | met | weak_cell, ss_cold, 2 seeds |
| power | 1.6 mW or less at tt | 1.57 mW | tt | met | power, tt |
| model_access (stretch) | 3.0 ns or less at 1.62 V | 2.77 ns | ss_cold | met | model, five corners (model) |
| model_access_error_pct (goal) | 10% or less | 3.8% | ss_cold | met | model and droop |
| model_pattern (own row) | 0 bit errors | 0 | all five | met | model, five corners (model) |
| model_split (own row) | 80 mV or more | 155 mV | fs_cold | met | model, five corners (model) |
| logic_bench | 0 failures | 0 of 55 cases | | met | logic (Icarus, model) |
| logic_reset | 0 unknown outputs | 0 | | met | reset (Icarus) |
| route_violations | 0 | 0 | | met | flow |
| setup_slack_slow, hold_slack_slow | 0 ns or more | 0.071 ns, 0.640 ns | ss_n40C_1v60 | met | flow |
| setup_slack_fast, hold_slack_fast | 0 ns or more | 1.859 ns, 0.183 ns | ff_n40C_1v95 | met | flow |

The drawn cells alone (signoff/timing_core.toml, same run):

| Row | Limit | Worst value | At | Status |
|---|---|---|---|---|
| delay_monotonic | monotonic | monotonic | all five | met |
| delay_dnl | 0.5 LSB or less | 0.181 LSB | tt | met |
| sense_offset | sigma 12 mV or less, 30 samples | 8.8 mV | tt | met |
| DRC (KLayout deck and Magic), LVS | clean, match | clean, match | five cells | met |

| Cell | Area (um2) |
|---|---|
| rf_delay_line | 2,805 |
| rf_wl_delay | 1,236 |
| rf_sense_amp | 110 |
| rf_precharge | 26 |
| rf_bias | 39 |

With the first drawing of the core the access time, the droop errors at
ss_cold and the power missed their limits (3.63 ns, 96 late bits and
1.74 mW, CI run at commit 5813894). The line was then redrawn with wider
switching devices and tree, the read clock delay lost one stage, the
amplifier's input pair became 4/0.5, and the lines stop after the taps in
use (doc/notes/drawn_timing_core.md, sense_amplifier_kickback.md,
line_stop.md). The droop errors had been late reads, not wrong ones,
because the benches sample 4.5 ns after the clock source's edge, which
reaches clk up to 0.71 ns later. On the schematics at commit d8772a3 the
same rows gave 2.43 ns, no droop errors and 1.45 mW.

Other figures of the same runs (the model's reasons for reading one code
later at three corners are in the datasheet):

| Figure | tt | fs_cold | ss_cold | ff_cold | sf_hot |
|---|---|---|---|---|---|
| T found by training | 4 | 4 | 4 | 4 | 4 |
| step from T to T + 1 (ns) | 0.097 | 0.127 | 0.171 | 0.065 | 0.118 |
| SAE high after clk falls (ns) | 0.29 | 0.37 | 0.46 | 0.21 | 0.34 |
| access at the corner's supply (ns) | 1.67 | 2.24 | 2.87 | 1.11 | 2.02 |
| access at 1.62 V (ns) | 2.20 | 2.25 | 2.88 | 1.87 | 2.03 |
| model: T at 1.62 V | 5 | 4 | 4 | 5 | 5 |
| model: access at 1.62 V (ns) | 2.26 | 2.16 | 2.77 | 1.93 | 2.12 |
| model against transistors | +2.9% | -4.1% | -3.8% | +3.1% | +4.6% |
| delay at code 0, D0 (ns) | 0.85 | 1.15 | 1.47 | 0.56 | 1.01 |
| mean delay-line step (ns) | 0.100 | 0.131 | 0.176 | 0.066 | 0.122 |
| mean step over the bitline's 80 mV time | 2.6 | 2.1 | 2.6 | 2.9 | 3.0 |
| shared bias current (uA) | 12.4 | 10.1 | 8.3 | 23.0 | 7.6 |
| bias settling after a supply ramp (ns) | 166 | 194 | 221 | 97 | 241 |

The macro has 6,842 transistors with its bench cells (the macro bench counts
them from ngspice's expanded netlist). The corners that CI leaves out were
run once with `make crossings` (doc/notes/crossings.md).

Open items are listed in signoff/pending, which `make test` prints.

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | all timing counts from the rising edge |
| raddr_a, raddr_b | in | 4 each | read addresses, set up before the rising edge |
| waddr, wdata, wen | in | 4, 16, 1 | write, captured at the rising edge and done in the low phase after it |
| train | in | 1 | high for at least two clock cycles resets the controller, and training starts when it falls |
| rdata_a, rdata_b | out | 16 each | read words, held from one sense enable to the next |
| sae_code | out | 4 | sense-enable code in use; 15 after training marks a failed search |
| vpwr, vgnd | supply | | named so because ngspice confuses a node called vdd with the parameter vdd (doc/notes/supply_pin_names.md) |

## Training and clock phases

Training starts when train falls. Counting the first rising edge that samples
train low as edge 1, the controller owns the array up to edge 13, and edge 14
is the first whose reads and writes are the user's. This holds for the
synchroniser's slowest case, train falling just after a falling edge. There is
no busy pin, so the user counts edges. Training overwrites words 14 and 15.
train must be high over at least two falling edges, and the controller's
outputs are defined from the third.

At power-up the shared bias has no start-up circuit and settles from the
supply alone, within 350 ns of the supply entering its range at every corner
(bias_settle). train must therefore stay high until 0.5 us after the supply
is up.

The controller registers the read words and SAE flags at the falling edge
that ends each training read, and chooses the next code in the low phase that
follows. Routed on sky130hd and timed with a 5% derate, with the macro's
access at code 15 as the input delay and the macro's own setup needs as
output delays (flow/rf_cal.sdc), it needs while training (flow bench, CI run
at commit dca5590):

| Phase | Least value | Set at |
|---|---|---|
| high | 4.41 ns | ss_cold |
| low | 4.93 ns | ss_cold |

So training holds at 100 MHz with equal phases at every corner
(doc/notes/controller_half_cycle.md). The low phase must also exceed the
delay line's reset time at the code in use. After training, the high phase
only needs the access time at the applied code.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, with the reasons for their sizes beside the devices |
| spice/ | hand-written levels above the leaves, up to the macro poise_rf |
| rtl/ | the calibration controller and its d_cosim top |
| model/ | the timed real-number model of the macro, its bench (block runs, training, pass map, pattern) and the read path deck it takes its parameters from |
| verif/ | the controller's self-checking bench on the model and its Icarus reset test |
| flow/ | the controller's stock OpenROAD flow script and its constraints |
| benches/ | plain ngspice testbenches |
| layout/ | one Magic Tcl script for each drawn cell of the timing core |
| scripts/ | Tcl: the bench power-up state, the power bench's random vectors, the transistor count, the layout pictures, the datasheet's plots |
| signoff/ | the two sign-off configurations (poise_rf for the macro, timing_core for the drawn cells alone), the locked limits and the pending list |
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

`make macro` runs the macro bench at tt and prints its figures, and `make
model` the model bench (MODEL_CORNER, tt by default). The datasheet is
doc/datasheet.md. CI runs
`.ci/run`, which installs what the build needs and calls `make test`.

## Run costs

Each whole-circuit bench needs about 5.2 GB, so four run at once
(doc/notes/run_costs.md). CI runs eleven of them, with the short benches of
both configurations on the remaining cores. A clean clone took 40 min 55 s
at commit 9c5c3ac and 64 min 7 s at commit dca5590, which added the model
bench and the flow, over the 60 minutes allowed for this stage, because the
planted fault on the model reruns the model bench at five corners one after
another. With the model's offset samples run four at a time (commit
5025c67), the same CI took 59 min 14 s, with both configurations in SIGNOFF
PASS and the same figures.
