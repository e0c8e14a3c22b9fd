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

Every figure comes from the schematics with estimated wire loads, because
no block is drawn yet. The figures are those of the CI run of 2026-12-22
(`signoff run -j 4` at commit d8772a3), one run for each bench and corner,
with the droop bench at 1.62 V at every corner. It ended in SIGNOFF OPEN.
The CI run of 2026-12-21 at commit 6185241, on the same circuit, gave the
same figures. `make test` repeats every run.

| Row | Limit | Worst value | At | Status | Run |
|---|---|---|---|---|---|
| function_tt | 0 bit errors at tt | 0 | tt | met | macro, tt |
| training | completes at every corner | completes | all five | met | macro, five corners |
| pattern | 0 bit errors | 0 | all five | met | macro, five corners |
| code_range | T from 2 to 13 | 4 | all five | met | macro, five corners |
| first_write_edge (own row) | 14 or less | 14 | all five | met | macro, five corners |
| access_time | 3.0 ns or less at 1.62 V | 2.43 ns | ss_cold | met | droop, five corners |
| access_typical (stretch) | 1.5 ns or less | 1.49 ns | tt | met | macro, tt |
| bitline_split | 80 mV or more | 166 mV | sf_hot | met | macro, five corners |
| droop_errors | 0 at 1.62 V | 0 | all five | met | droop, five corners |
| droop_growth | 25% or less at 1.62 V | 18.1% | ss_cold | met | droop, five corners |
| sense_offset | sigma 12 mV or less, 30 samples | 6.6 mV | tt | met | sense_offset, tt, 30 seeds |
| delay_monotonic | monotonic | monotonic | all five | met | delay_line, five corners |
| delay_dnl | 0.5 LSB or less | 0.041 LSB | sf_hot | met | delay_line, five corners |
| power | 1.6 mW or less at tt | 1.45 mW | tt | met | power, tt |
| model_access (stretch) | 3.0 ns or less at 1.62 V | none | | not measured: the model is not built | |
| model_access_error_pct (goal) | 10% or less | none | | pending: the model is not built | |
| logic_bench | 0 failures | none | | pending: not built | |
| logic_reset | 0 unknown outputs | none | | pending: not built | |
| route_violations | 0 | none | | pending: the flow is not built | |
| setup_slack_slow, hold_slack_slow | 0 ns or more | none | | pending: the flow is not built | |
| setup_slack_fast, hold_slack_fast | 0 ns or more | none | | pending: the flow is not built | |

Other figures of the same runs:

| Figure | tt | ss_hot | ss_cold | ff_cold | sf_hot |
|---|---|---|---|---|---|
| T found by training | 4 | 4 | 4 | 4 | 4 |
| step from T to T + 1 (ns) | 0.104 | 0.152 | 0.166 | 0.073 | 0.121 |
| SAE high after clk falls (ns) | 0.20 | 0.29 | 0.32 | 0.14 | 0.23 |
| access at the corner's supply (ns) | 1.49 | 2.24 | 2.41 | 1.02 | 1.74 |
| delay at code 0, D0 (ns) | 0.67 | 1.01 | 1.13 | 0.44 | 0.78 |
| mean delay-line step (ns) | 0.104 | 0.153 | 0.163 | 0.073 | 0.120 |
| mean step over the bitline's 80 mV time | 2.8 | 2.2 | 2.5 | 3.5 | 3.0 |
| shared bias current (uA) | 15.2 | 7.8 | 10.0 | 28.9 | 9.4 |

The macro has 6,555 transistors with its bench cells (the macro bench counts
them from ngspice's expanded netlist). The whole macro trains and reads at a
1.6 ns clock high phase at tt too (`make late-trial`).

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

At power-up the shared bias has no start-up circuit and settles from the
supply alone, within 350 ns of the supply entering its range at every corner
(bias_settle). train must therefore stay high until 0.5 us after the supply
is up.

The controller samples the read words at the falling edge that ends each
training read and sets the next code and addresses at that edge. While
training, the clock's phases must therefore meet two rules:

- The high phase must exceed the access time at code 15 plus the controller's
  path from the read words through its compare and next-code logic to its
  flip-flops, with their setup.
- The low phase must exceed the controller's clock-to-output delay plus the
  training mux, the read-address latches and the predecoders, and also the
  delay line's reset time at code 15.

The access time at code 15 is about 4.0 ns at ss_cold, taken as D0 plus 15
mean steps from the delay_line run plus the sense-to-data time of the trained
reads, both from the CI run at commit d8772a3. The controller's own figures come from its flow, which is not built yet, so
the minimum phases are still open (signoff/pending, controller_phases). An
unsized mapping of the controller already needs up to 4.6 ns from the read
words to its flip-flops at ss, -40 C (doc/notes/controller_half_cycle.md), so
training at ss_cold needs a longer high phase than 5 ns with such a netlist.
After training, the reads only need the access time at the applied code.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, with the reasons for their sizes beside the devices |
| spice/ | hand-written levels above the leaves, up to the macro poise_rf |
| rtl/ | the calibration controller and its d_cosim top |
| benches/ | plain ngspice testbenches |
| layout/ | one Magic Tcl script for each drawn cell of the timing core |
| scripts/ | Tcl: the bench power-up state, the power bench's random vectors, the transistor count, the layout pictures |
| signoff/ | the two sign-off configurations (poise_rf for the macro, timing_core for the drawn cells alone), the locked limits and the pending list |
| crossings/ | the configuration of the corners that CI leaves out, run by `make crossings` |
| tests/ | the controller's cosimulation test, the script tests, their cases and the planted faults |
| doc/ | the design review table, the design notes and the layout pictures |

## Running

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45, xschem, Verilator, Magic and the sky130A kit under $PDK_ROOT. Only a
run whose last line is SIGNOFF PASS is signed off. Everything else (OPEN,
PARTIAL, FAIL) is not.

```
make            # controller library, cell netlists, layouts, bench inputs
make test       # script and controller tests, then signoff run on both configurations
make pictures   # doc/layout_CELL.png from the layouts, with scripts/layout_png.tcl
make crossings  # the short benches at the corners CI leaves out, then the macro at the worst
```

`make macro` runs the macro bench at tt and prints its figures. CI runs
`.ci/run`, which installs what the build needs and calls `make test`.

## Run costs

At tt each whole-circuit bench takes about 20 CPU minutes and 5.2 GB with
four running at once (doc/notes/run_costs.md), over the plan's 15 minutes. CI
runs eleven of them, four at a time, and took 60 min 34 s on 2026-12-21,
just over the plan's 60 minutes and twice the specification's aim of 30.
The CI machine's run of that commit took 75 min 57 s, and the run of
2026-12-22 at commit d8772a3 took 68 min 46 s here.
