Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Every finding below was fixed in the plan before
the first circuit was drawn. The last column says which bench, test or run
covers the finding and what it has shown so far. Figures are from the runs
named in the README's results table, on schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result so far
   * - 1
     - T0 below code 0: with the read address predecoded in the low phase the
       wordline trails clk by 0.3 to 0.5 ns, while code 0 already costs
       0.57 ns or more, so every trial passes and T = 1 at every corner.
     - serious
     - The line is launched from the clock pin, each sense amplifier tail has
       a local inverter, and the read final gates are clocked through a fixed
       delay of seven of the line's own stages (rf_wl_delay).
     - code_range in the macro bench at every corner. The delay_line bench
       prints D0 and the mean step: T = 4 at all five corners, D0 from 0.44 ns (ff_cold) to 1.13 ns
       (ss_cold), mean step from 73 to 163 ps.
   * - 2
     - One guard step gives less than 80 mV when T ends a few millivolts above
       zero split and the step at T + 1 is short.
     - serious
     - Shortest step at least 1.2 t80 at every corner, mean step near 1.5 t80,
       DNL within 0.2 LSB.
     - bitline_split at every corner, delay_dnl, and the step from T to T + 1
       printed by the macro bench: split at least 166 mV (sf_hot), DNL at most 0.041 LSB (sf_hot), the mean
       step 2.2 to 3.5 times the bitline's 80 mV time, and the step from T
       to T + 1 104 ps at tt.
   * - 3
     - A trial that is too late is scored as too early: with a high phase
       shorter than the trial's access time the output latch still holds the
       previous word, the trial fails and the search runs to 15.
     - serious
     - An SAE flag per port (rf_sae_flag), set by SAE and cleared at the
       rising edge, sampled with the data. A trial with a clear flag counts as
       too long and moves the code down.
     - The controller test (make cosim-test) has cases where the flags stay
       clear above a code. A whole-circuit training run with the high phase
       just above the access time at the applied code: with a 1.6 ns high phase (1.52 ns at the clk pin) at tt, against 1.49 ns
       access at the applied code, training still ends at T = 4 with zero bit
       errors (make late-trial, outside CI). The flag marks SAE, not the data,
       so a trial whose SAE comes before the falling edge and its data after
       it still counts as an error. That window is the sense amplifier and
       output delay, about 0.3 ns at tt, and it is not covered.
   * - 4
     - The sense amplifier tail stays on into precharge, because SAE followed
       the tap alone and fell one line delay after clk; a code change at the
       falling edge can fire SAE again.
     - serious
     - SAE is the selected tap ANDed with clk, and the sense nodes precharge
       only while SAE is low.
     - power, and the time SAE stays high after clk falls, printed by the
       macro bench: SAE falls 0.14 ns (ff_cold) to 0.32 ns (ss_cold) after clk, and
       power is 1.45 mW at tt.
   * - 5
     - The write wordline ignored the write enable, so a cycle with wen low
       and waddr on a word wrote floating bitlines into it.
     - serious
     - The write final gates take wclk, which is the captured enable ANDed
       with clk low and rises only after the driver is on (rf_write_ctl).
     - The macro bench has a cycle with wen low and waddr on word 7, then
       reads word 7: word 7 reads back unchanged at every corner (wen_low_errors = 0).
   * - 6
     - A full-size replica of the read stack per line draws about 0.72 mW.
     - serious
     - One bias for both lines, the replica at a fraction of the read current,
       at most 30 uA static.
     - power; the delay_line bench prints the bias current and the ratio of
       the mean step to the bitline's 80 mV time at every corner: power 1.45 mW at tt. The bias draws 7.8 uA (ss_hot) to 28.9 uA
       (ff_cold), and the step over the 80 mV time stays between 2.2 and 3.5.
   * - 7
     - CI time and memory: about 6,500 transistors give 5.2 GB a run, so at
       most four run at once.
     - serious
     - The macro is held to 7,000 transistors, CI runs signoff with -j 4, each
       whole-circuit bench runs at most 25 cycles.
     - CPU time and peak memory of each whole-circuit bench at tt and CI's
       elapsed time are recorded in the README: about 20 CPU minutes and 5.2 GB a run, over the CPU budget by
       about 35%. CI took 60 min 34 s here and 75 min 57 s on the CI machine at
       commit 6185241, and 68 min 46 s here at d8772a3
       (doc/notes/run_costs.md).
   * - 8
     - The search overflows: if every trial fails, T = 16 wraps to 0 in four
       bits.
     - moderate
     - T held in five bits, T + 1 clamped at 15, and the bench reads T from
       the controller's output vector.
     - make cosim-test, cases with T0 = 16 (every trial fails, T = 16, code
       15) and T0 = 0 (every trial passes, T = 1): both pass. The logic bench
       on the model is not built yet.
   * - 9
     - No power-on state: the sequencer can start in a training state, and a
       train pulse that misses a falling edge does nothing.
     - moderate
     - Every unused state decodes to the start state, train passes two
       falling-edge flip-flops, and train must be high for two running
       clock cycles.
     - The Icarus reset test and the logic bench case with a short train
       pulse are not built yet. Verilator starts the controller at zero, so
       the whole-circuit benches hold train high for two cycles first.
   * - 10
     - The macro exceeded 6,000 transistors.
     - moderate
     - Budget raised to 7,000 with the bench cells.
     - The macro bench prints the transistor count from ngspice's expanded
       netlist: 6,555 with the bench cells.
   * - 11
     - Droop growth at ss_cold is about 20%, not 12%, because logic edges
       slow more than the replica-tracked steps.
     - moderate
     - Droop budgeted at 20%, and the guard step must also cover the
       wordline slowing faster than the line.
     - droop_growth and droop_errors at every corner, with the droop placed
       four ways against a read: zero errors at every corner, and the
       growth at most 18.1% (ss_cold).

Checked and not a fault: read bitline leakage at fast-hot, about 0.1 uA a
bitline, a few millivolts before SAE.

Second reading of the plan
--------------------------

A second reading of the plan, with no simulation, raised two cases that held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result so far
   * - 12
     - The controller's half-cycle paths to and from the macro are never
       timed. With a high phase just over the access time at code 15, the
       compare and next-code logic get a fraction of a nanosecond, and the
       Verilated controller, having no gate delay, can't show it.
     - serious
     - The datasheet gives the rules for both training phases. The flow, when
       built, runs at those phases with input delays of the access time at
       code 15 and output delays covering the training mux, latches and
       predecoders.
     - An unsized Yosys mapping timed in OpenSTA needs 4.6 ns from the read
       words to the flip-flops at ss, -40 C, against about 4.0 ns of access
       at code 15 at ss_cold (doc/notes/controller_half_cycle.md). The
       phases stay open as controller_phases in signoff/pending until the
       flow runs.
   * - 13
     - A user who waits the plan's 11 cycles after training writes while the
       training mux still selects the controller, and the write is lost.
     - serious
     - The datasheet gives the first usable edge: the 14th rising edge,
       counting the first that samples train low, for train falling just
       after a falling edge. The controller's start state takes one cycle
       more than the plan counted.
     - The macro bench counts edges from train, not busy, writes word 0 at
       the 14th and reads it back among the pattern reads, and prints
       first_write_edge, an own row of at most 14. At all five corners the
       first write lands at the 14th edge and reads back with zero bit
       errors (CI run at d8772a3).

Changes after the review
------------------------

These follow from simulation and do not change the architecture. Each has a
note under doc/notes.

- The supply pins are vpwr and vgnd, because ngspice substitutes the deck
  parameter vdd into nodes of that name.
- Each starved inverter starves only the edge that the rising clock travels.
- The sense amplifier's devices are larger and longer than a first cut, for
  the offset limit.
- The replica stack is 0.42/3.3 so that the bias stays within 30 uA at
  ff_cold.
