Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Every finding below was fixed in the plan before
the first circuit was drawn. The last column says which bench, test or run
covers the finding and what it has shown so far. Figures are from the runs
named in the README's results table, with the drawn timing core extracted
and the other cells as schematics with estimated wire loads.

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
       delay (rf_wl_delay), which since the redesign of the read timing is
       one stage and a copy of the line's code-0 path.
     - code_range in the macro bench at every corner. The delay_line bench
       prints D0 and the mean step at the corner's own supply: T = 2 at all
       five corners, D0 from 0.315 ns (ff_cold, 1.98 V) to 0.718 ns
       (ss_cold, 1.62 V), mean step from 76 to 163 ps (CI run at commit
       5a22486).
   * - 2
     - One guard step gives less than 80 mV when T ends a few millivolts above
       zero split and the step at T + 1 is short.
     - serious
     - The plan asked for the shortest step at least 1.2 t80 at every corner,
       a mean step near 1.5 t80 and a DNL within 0.2 LSB. The line now steps
       2.56 to 3.81 t80 with a DNL of up to 0.281 LSB, because the guard must
       cover the bitline from the wordline's first tenth
       (doc/notes/read_timing.md).
     - bitline_split at every corner, delay_dnl, and the step from T to T + 1
       printed by the macro bench: split at least 307 mV (fs_cold, 1.62 V),
       DNL at most 0.281 LSB (ff_cold), the mean step 2.56 to 3.81 times the
       bitline's 80 mV time (own row step_over_t80), and the step from T to
       T + 1 74 ps (ff_cold, 1.98 V) to 161 ps (ss_cold, 1.62 V) (CI run at
       commit 5a22486).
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
       just above the access time at the applied code, on the schematics of the earlier read timing (not rerun since its redesign): with a 1.6 ns high phase (1.52 ns at the clk pin) at tt, against 1.49 ns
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
       macro bench: SAE falls 0.24 ns (ff_cold) to 0.51 ns (ss_cold) after clk.
       Power is 1.495 mW at tt against 1.6 (CI run at commit 5a22486).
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
       the mean step to the bitline's 80 mV time at every corner. The bias
       draws 7.6 uA (sf_hot) to 23.0 uA (ff_cold), and the step over the
       80 mV time stays between 2.1 and 3.0 (CI run at commit 9c5c3ac).
   * - 7
     - CI time and memory: about 6,500 transistors give 5.2 GB a run, so at
       most four run at once.
     - serious
     - The macro is held to 7,000 transistors, CI runs signoff with -j 4, each
       whole-circuit bench runs at most 25 cycles.
     - CPU time and peak memory of each whole-circuit bench at tt and CI's
       elapsed time are recorded in the README: about 20 CPU minutes and 5.2 GB a run, over the CPU budget by
       about 35%. CI took 60 min 34 s here and 75 min 57 s on the CI machine at
       commit 6185241, 68 min 46 s here at d8772a3, and 45 min 59 s here at
       cf88779, 43 min 57 s at 5813894 and 40 min 55 s at 9c5c3ac with the
       drawn core (doc/notes/run_costs.md). Since then the macro has grown to
       7,187 transistors with its bench cells and the benches to 26 to 34
       cycles, three run at once, and CI took 148 to 157 minutes on
       2026-12-25, over its 120 minutes. With ngspice's skywaterpdk setting
       (the kit's models read in 42 s in place of 106 s a run) and the bias
       start-up judged in timing_core beside poise_rf, CI took 79 min 12 s
       at 15692ef, on a day when this machine ran 1.5 to 1.7 times faster.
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
       netlist: 7,002 with the bench cells (CI run at commit 5a22486).
   * - 11
     - Droop growth at ss_cold is about 20%, not 12%, because logic edges
       slow more than the replica-tracked steps.
     - moderate
     - Droop budgeted at 20%, and the guard step must also cover the
       wordline slowing faster than the line.
     - droop_growth and droop_errors at every corner, with the droop placed
       four ways against a read: the growth is at most 17.4% (ss_cold), with
       no read error at any corner (CI run at commit 9c5c3ac). The first
       drawing of the core read 96 bits late in the drooped reads at
       ss_cold (doc/notes/drawn_timing_core.md).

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
     - The controller registers the read words at the falling edge and
       compares them in the low phase that follows, choosing between both
       outcomes of the trial registered ahead. The code is driven into the
       tap trees by a stronger buffer, rf_code_buf. The flow clocks the
       controller at 100 MHz with equal phases, with the access at code 15
       as input delay and the macro's setup needs, measured by
       benches/controller_paths.sp, as output delays.
     - route_violations and the four slack rows (flow bench, sky130hd,
       ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate): setup slack
       0.265 ns at ss and 1.858 ns at ff, hold slack 0.654 and 0.187 ns,
       no violation. The least training phases are 3.48 ns high and 4.74 ns
       low (doc/notes/controller_half_cycle.md, CI run at commit 5a22486).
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

Review of the first circuit
---------------------------

The first circuit was reviewed from its netlists, benches, a waveform of one
read at tt, its CI run and block runs with fixed-seed mismatch. The cases
below held, and the last column gives the run that now covers each. Figures
are from the CI run of 2026-12-23 at commit 9c5c3ac unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result so far
   * - 14
     - No slow-NMOS, fast-PMOS corner ran. In this kit's models fs is slow
       NMOS, so the five corners held no case where the read stack is
       slowest against the replica (0.42/3.3, which barely moves with it)
       and a write is hardest.
     - serious
     - ss_hot, which held no row's worst value, became fs_cold in the
       locked corners. The step over the bitline's 80 mV time is an own
       row at every corner (step_over_t80, at least 1), so the margin that
       training absorbs is printed.
     - Every row runs at fs_cold. step_over_t80 from 2.09 (fs_cold) to 2.95 (sf_hot).
       Writes under mismatch at fs, both temperatures: 16 of 16 cells in
       every one of 10 samples (write_mismatch).
   * - 15
     - The shared bias went over 30 uA under mismatch at ff_cold (sigma
       1.2 to 1.4 uA around 28.9 uA), from 0.42/0.15 mirror devices.
     - moderate
     - Mirror devices at L 0.6 (1.68/0.6 diode, 0.84/0.6 mirror and vbn
       diode), the vbn branch at half the replica current
       (doc/notes/bias_current.md).
     - bias_current_mismatch, 30 samples at ff_cold: at most 23.9 uA.
   * - 16
     - The sense amplifier's offset had a mean of -16 mV over its 30
       samples, from the output latch loading outp and outn unequally.
     - moderate
     - Each output drives one inverter and nothing else, whatever bit is
       stored (doc/notes/output_latch_load.md).
     - sense_offset_mean on the sigma row's 30 samples, with the drawn
       amplifier: +0.9 mV, sigma 6.5 mV.
   * - 17
     - The read wordline stayed on 0.35 ns after SAE at tt, the low bitline
       fell to 0.22 V, and the kickback pulled the high one down by 0.74 V,
       about 6 pJ a cycle to restore.
     - moderate
     - The kickback is smaller: the input pair is 4/0.5, a third less gate
       on each bitline (doc/notes/sense_amplifier_kickback.md). The
       wordline's end is not moved. A stop device that ended it one stage
       after SAE saved 0.12 V of swing but cost more gate energy than it
       saved, and was taken out (doc/notes/read_wordline_end.md). rclk
       falls faster. The power limit is met by the lines stopping after
       the taps in use (doc/notes/line_stop.md).
     - power at tt: 1.495 mW against 1.6 (CI run at commit 5a22486; 1.74 mW
       with the first drawing, CI run at commit 5813894).
   * - 18
     - No run showed the weakest read stack, because training reads only
       words 14 and 15.
     - moderate
     - A run, not an estimate: the weak_cell bench reads 128 mismatched
       stacks at the code training applies at ss_cold and takes the mean
       less 3.2 sigma as the weakest of 1,024.
     - weak_cell_split at ss_cold, 2 samples: at least 202 mV against
       89 mV (the worst offset that the limits allow, 59 mV, plus 30 mV).
   * - 19
     - Every whole-circuit bench set the bias nodes by .ic, so its start-up
       was never shown.
     - moderate
     - The bias_start bench ramps the supply from zero with no .ic, with
       both lines and both read clock delays on the bias. The whole-circuit
       benches keep their .ic (doc/notes/power_up_state.md).
     - bias_settle at every corner: at most 241 ns (sf_hot) against 350.

The corners that CI leaves out were run once with `make crossings`
(doc/notes/crossings.md): every block works at each, and the macro trains
and reads with no error at ss_cold_rc_low.

Review of the drawn core, the model and the controller's flow
-------------------------------------------------------------

The drawn core, the model and the controller's flow were reviewed from the
CI run at commit dca5590, block runs and whole-circuit runs with fixed-seed
mismatch. This review numbers its findings from 18 again, so 18 and 19 here
are not the rows of the same numbers above. The rows below are the findings
on the read timing, followed by the power count, the confirming trial, the
model's pass map and the flow's clock terms (22, 24, 25 and 26). Figures
are from the CI run of 2026-12-24 at commit 5a22486 unless another run is
named. The fixes of 22, 24, 25 and 26 landed at commit 6ed5505, and their
last column gives the run that covers each, with its figures before the
fix and from the CI run of 2026-12-24 at commit 6ed5505.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result so far
   * - 18
     - Training settled on the edge of the bitline: at the trained code SAE
       fired within 0.04 ns of the wordline's 50% point with 1 to 7 mV of
       split, amplifiers without offset resolved it, and mismatch in the
       timing path alone left 1.3% of margin on the access row.
     - serious
     - Steps that cover the bitline from the wordline's first tenth to the
       split needed, a decisive amplifier, the guard row split_over_offset
       (split at the applied code at least the drawn amplifier's worst
       offset plus 80 mV), and the macro run with fixed-seed mismatch in the
       whole circuit (doc/notes/read_timing.md).
     - Own rows training_mismatch, pattern_mismatch and access_mismatch, the
       macro at ss_cold with three fixed-seed mismatch samples: training completes with no bit error in all three, T = 2, 3 and 2, access 1.818, 2.016 and 1.777 ns against the 3.0 ns limit and the 2.4 ns target; why sample 2 trains one code later is in doc/notes/mismatch_training.md.
       split_over_offset at every corner: 307 mV (fs_cold) to 531 mV (ff_cold) against 120 mV.
   * - 19
     - The amplifier hardly regenerated at ss_cold: tau 0.5 to 0.6 ns, both
       outputs stalled near 0.65 V, and the output latch could take a wrong
       word when both outputs were low together.
     - serious
     - Low-Vt latch pfets 1.5/0.35, so that both latch pairs conduct at the
       metastable point at every corner, and an output latch whose hold gates
       keep the word while both outputs are low
       (doc/notes/sense_amplifier_regeneration.md).
     - Own rows sense_regen_tau (0.1 ns or less) and latch_hold at every
       corner, from benches/sense_regen.sp: tau 0.034 ns (ff_cold) to 0.081 ns (ss_cold), and 0.034 to 0.081 ns at the five crossings (doc/notes/crossings.md); no hold error at any corner. The planted fault
       tests/faults/latch_hold_gate.patch fails latch_hold.
   * - 20
     - 70% of the worst access passed before the read wordline rose: D0 was
       1.47 ns at ss_cold and the access margin 4%.
     - serious
     - Tap 0 is clk, two one-hot transmission-gate levels with a buffer
       between them and decoders inside the line, a NAND onto saeb, and a
       read clock delay of one stage and a copy of the code-0 path.
     - D0 from the delay_line bench at every corner, at the corner's own supply: 0.453 ns at tt (1.8 V) against the 0.45 ns target, 0.718 ns at ss_cold (1.62 V) against 0.9 ns (0.85 and 1.47 ns before). access_time
       from the droop bench: 1.745 ns at ss_cold, 42% under the 3.0 ns limit (4% before). The crossings, outside CI
       (doc/notes/crossings.md): the macro trains to T = 2 at
       ss_cold_rc_low and ff_hot_low_supply with no bit error.
   * - 21
     - The step followed the logic, not the bitline: 2.1 to 3.0 t80, and the
       split jumped from a few mV to 236 to 343 mV in one code.
     - serious
     - The falling edge of each stage is starved by two series devices
       shaped as the read stack, with their gates on vpwr, so that the step
       follows the read current. The target of 1.2 to 1.6 t80 is not met:
       no sizing of this line reaches it, and a guard that starts from the
       wordline's first tenth needs more (doc/notes/read_timing.md).
     - step_over_t80 at every corner: 2.56 (fs_cold) to 3.81 (ff_cold), against the target of 1.2
       to 1.6, not met. The split at the applied code: 10 to 93 mV at T and 307 to 531 mV at the applied code, so the guard step still adds several hundred millivolts.
   * - 22
     - The power row left out the controller. Its d_cosim model drew
       nothing, but routed (62 flip-flops and a clock tree of nine
       clkbuf_16) it draws 0.71 to 0.81 mW at tt and 100 MHz (OpenSTA on the
       routed netlist), and it was clocked on every falling edge after
       training. Counted, the macro drew about 2.3 mW against 1.6. The power
       bench's reads saw mostly zero words (32% of output bits toggled).
     - serious
     - The controller's clock is gated after training by the kit's
       dlclkp_1, and train reaches the controller through a synchroniser of
       two dfxtp_1 on the free clock, whose clock passes an always-open
       dlclkp_1, a clkbuf_4 and a clkinv_1 so that it keeps the gated
       clock's insertion delay. These cells and the root buffer of the gated
       tree are in the macro netlist, so the power bench counts them. The search itself stays in d_cosim, and OpenSTA
       puts it at 69 uW at tt once its clock is gated
       (doc/notes/controller_clock_gate.md). The bench starts from random
       words of a fixed seed and prints the fraction of output bits that
       toggle.
     - power at tt from the power bench, with the clock gate and the
       synchroniser counted, and its training, idle and stopped-clock
       figures; the macro bench's training power at every corner. Before
       the fix: 1.495 mW at tt with nothing counted for the controller (CI
       run at commit 5a22486). After: 1.577 mW at tt from the power bench, with the clock gate,
       the synchroniser and the clk pin's load in transistors and 47% of
       the output bits toggling; 1.585 mW while training, 1.266 mW idle and
       15.9 uW with the clock stopped. OpenSTA puts the gated controller at
       69 uW, so the whole macro draws at most 1.646 mW, 46 uW over 1.6 mW
       (doc/notes/power_count.md). The power by block (make power-blocks)
       has not been run on this change.
   * - 23
     - The input pair was common-centroid in its gates only, about +10 mV of
       systematic offset that no run saw because Magic writes no sa/sb.
     - serious
     - One continuous diffusion of eight gates, dummy, in, inb, inb, in,
       dummy, with the dummies on it.
     - Own rows of signoff/timing_core.toml, benches/core_sense_stress.sp,
       the drawn amplifier with sa/sb set from the drawing: +0.50 to +1.49 mV over the five corners against the schematic's +0.1 mV and the 2 mV row; over 30 fixed seeds at tt the drawn mean is -2.89 mV and the sigma 8.16 mV.
   * - 24
     - Training could end on a late code with no sign. T + 1 was applied
       unchecked, so with reads late from code 13 and T0 = 12 the
       controller applied 13 and port A read stale data, and the logic
       bench passed it. No late case ended at 15, so "15 marks a failed
       search" was false. The flag was set 0.09 to 0.14 ns after SAE but the
       data 0.32 to 0.43 ns, so a trial could be scored on time with late
       data, and the bench's oracle repeated the search instead of judging
       its result.
     - serious
     - Two confirming reads at the applied code, the status outputs ready
       and failed, a flag that is set only once the port's output latches
       hold the word (rf_done_stack on each amplifier,
       doc/notes/flag_from_data.md), and an oracle that judges whether the
       applied code reads right in time.
     - The logic bench's cases with a one-code window, late in each way a
       corner can make it late, with no working code, with the flag ahead
       of the data as the first flag cell had it, and on the model's own
       corner files at the 5 ns high phase and at the least that training
       allows. The planted fault tests/faults/confirm_straight_only.patch
       must fail logic_bench. The macro bench prints the flag's least lead
       over the data (flag_after_data_ns) and ready and failed at every
       corner. Before the fix the logic bench had none of these cases, and
       every corner trained with no status pin (CI run at commit 5a22486).
       After: the logic bench has 0 failures and one listed miss, a
       stale first trial code with the flag ahead of the data, which no
       controller that trusts such a flag can tell from a wrong read
       (doc/notes/late_trials.md); both planted logic faults, late_flag_and and confirm_straight_only, fail logic_bench in CI. The macro trains ready at
       all five corners, with the flag 0.166 ns (ff_cold) to 0.449 ns
       (sf_hot) behind the last data bit (own row flag_after_data).
   * - 25
     - The model's pass map was wrong at the trained code. It drew the split
       as a line through the wordline's 50% point and the 80 mV point, which
       gave -5 to +32 mV at code 4 where the block runs measured 1 to 7 mV,
       and with zero offset it still trained to T = 5 at three corners, so
       the datasheet's reason for its later code was not the cause. At the
       same code as the transistors it was 1.8 to 4.1% fast, and its +2.9 to
       +4.6% came from reading one code later. The agreement goal compared
       the worst values, not each corner, and every corner file was at
       1.62 V, so ff_cold's was 0.8 ns slow for a hold check.
     - serious
     - The model takes the split over time from the block run itself (the
       read path's split at each code's sense enable, at the column's own
       SAE), agreement is judged per corner at the same code, the model
       bench writes corner files at each corner's own supply and at 1.62 V,
       and the model checks setup, hold and write timing.
     - The model's rows at every corner (model_access, model_split,
       model_pattern, model_ready and model_failed) and the agreement per
       corner. Before the fix the model trained to T = 3 against the
       transistors' 2 at every corner and was 5.1 to 8.9% slower at 1.62 V
       (CI run at commit 5a22486). At code 2 its sense enable fires 31 to
       55 ps before the wordline's 50% point, so its straight-line split was
       negative there, and the block run measured the split at the line's
       sae output, about 80 ps before the column's own enable
       (doc/notes/model_split.md). After: the model trains to T = 2 and applies code 3 at every
       corner, as the transistors do, and at code 3 and 1.62 V its access
       is 1.7 to 3.5% shorter than the droop bench's (ss_cold the largest),
       with model_split 313 mV or more (CI run at commit 6ed5505; 1.5 to
       3.6% and 317 mV at 15692ef); the corner files at both supplies
       are in model/corners/. The planted fault
       tests/faults/read_stack_length.patch fails model_split: 39.8 mV at
       tt and under 80 mV at four corners (CI run at commit 15692ef), since
       the model bench takes the output delays from the reads with the
       largest split when fewer than two reach 80 mV.
   * - 26
     - The controller's setup slack of 71 ps at the slow corner assumed an
       ideal clock: rf_cal.sdc had no uncertainty or duty-cycle term, and
       the 4.41 ns least high phase was below the 4.61 ns access at code 15.
     - moderate
     - flow/rf_cal.sdc carries 0.15 ns of period jitter on every setup check,
       0.25 ns of duty-cycle error either way on the half-cycle paths
       (0.4 ns in all there) and 0.05 ns on hold. Since the read timing's
       redesign the access at code 15 is 3.68 ns at ss_cold and 1.62 V, and
       the flag, which now follows the data, comes at 4.12 ns (model bench
       block runs); the own row training_high_margin holds the 4.6 ns that
       the clock terms leave above the larger of that and the paths' need.
     - The flow's four slack rows (setup and hold at ss_n40C_1v60 and
       ff_n40C_1v95, 5% derate) with these terms, and the least training
       phases that the flow prints. Before the terms: setup slack 0.265 and
       1.858 ns, hold slack 0.654 and 0.187 ns, least phases 3.48 ns high
       and 4.74 ns low (CI run at commit 5a22486). After: setup slack 0.217 and 1.860 ns, hold slack
       0.596 and 0.134 ns, least phases at the pin without the clock terms
       4.04 ns high and 4.38 ns low, and training_high_margin 0.48 ns
       against the flag at code 15 (4.12 ns).
   * - 27
     - Wire capacitance does not follow the corners.
     - moderate
     - signoff moves only the kit's capacitor devices with a corner's cap,
       so the row wire_capacitance_corners stays in signoff/pending with a
       reason that starts with 'tool:'.
     - `make wire-cap`, the macro at ss_cold with every capacitor in the
       macro 15% higher, outside CI: T = 2, no bit error, 356 mV at the applied code and an access of 1.830 ns against 1.751 ns as extracted, +4.5% (run of 2026-12-23 with the sources of commit 2f20ab4).
   * - 28
     - The documents gave edge 15 to training when train falls just after a
       falling edge; the late-clocked synchroniser then hands it to the user.
     - moderate
     - Documents give edge 15 or 16 by train's phase.
     - No macro bench drops train there.

Changes after the review
------------------------

These follow from simulation and do not change the architecture. Each has a
note under doc/notes.

- The supply pins are vpwr and vgnd, because ngspice substitutes the deck
  parameter vdd into nodes of that name.
- Each starved inverter starves only the edge that the rising clock travels.
- The sense amplifier's devices are larger and longer than a first cut, for
  the offset limit.
- The replica stack was 0.42/3.3 so that the bias stays within 30 uA at
  ff_cold, and is 0.42/2.64 with the drawn line.
- The output latch loads outp and outn with one inverter each, so the
  amplifier's mean offset no longer depends on the stored bit.
- The bias mirror is at L 0.6.
- rclk falls faster once SAE fires (rf_invbig's nfet at 4 um).
- The delay line, the read clock delay, the sense amplifier, the precharge
  and the bias are drawn, and the estimated wire loads that they now carry
  (saeb, the amplifier's part of the bitline) are gone from the levels and
  benches. The read clock delay was drawn with the line's own tap so that
  the wordline keeps tracking D0.
- The drawn line was redrawn faster: the switching devices in series with
  the starvers are twice as wide, the mux devices are all 0.84, the tree's
  rebuffer is 2.52/1.28, and the read clock delay has six stages in place of
  seven (doc/notes/drawn_timing_core.md).
- The sense amplifier's input pair is 4/0.5, for less kickback and gate
  capacitance on the read bitlines (doc/notes/sense_amplifier_kickback.md).
- Stage 8 of each line has an enable from the code's top bit, so the line
  stops at tap 7 for codes below 8 (doc/notes/line_stop.md).
- The read timing was redesigned for margin (doc/notes/read_timing.md): tap
  0 of each line is clk, the tree is two one-hot transmission-gate levels
  with a buffer between them and decoders inside the line, each stage's
  falling edge is starved by two series devices shaped as the read stack,
  the bias keeps only vbp, stage 4 is gated as stage 8 is, so the line
  stops at tap 3 for codes below 4, and rf_wl_delay is one stage and a copy
  of the code-0 path. The lines and the bias were redrawn
  (doc/notes/drawn_line_redraw.md).
- The sense amplifier's latch pfets are low-Vt, its output latch has hold
  gates, and its input pair is one diffusion with its dummies
  (doc/notes/sense_amplifier_regeneration.md).
