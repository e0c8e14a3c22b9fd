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

RESULTS_TABLE

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | all timing counts from the rising edge |
| raddr_a, raddr_b | in | 4 each | read addresses, set up before the rising edge |
| waddr, wdata, wen | in | 4, 16, 1 | write, captured at the rising edge and done in the low phase after it |
| train | in | 1 | high for at least two clock cycles resets the controller; training starts when it falls and takes 11 cycles |
| rdata_a, rdata_b | out | 16 each | read words, held from one sense enable to the next |
| sae_code | out | 4 | sense-enable code in use; 15 after training marks a failed search |
| vpwr, vgnd | supply | | named so because ngspice confuses a node called vdd with the parameter vdd (doc/notes/supply_pin_names.md) |

Training overwrites words 14 and 15.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, with the reasons for their sizes beside the devices |
| spice/ | hand-written levels above the leaves, up to the macro poise_rf |
| rtl/ | the calibration controller and its d_cosim top |
| benches/ | plain ngspice testbenches |
| scripts/ | Tcl: the bench power-up state, the power bench's random vectors, the transistor count |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the controller's cosimulation test, the script tests and their cases |
| doc/ | the design review table and the design notes |

## Running

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45, xschem, Verilator and the sky130A kit under $PDK_ROOT. Only a
run whose last line is SIGNOFF PASS is signed off. Everything else (OPEN,
PARTIAL, FAIL) is not.

```
make            # controller library, cell netlists, bench inputs
make test       # script and controller tests, then signoff run -j 4 on each configuration
```

`make macro` runs the macro bench at tt and prints its figures. CI runs
`.ci/run`, which installs what the build needs and calls `make test`.

RUN_COSTS
