poise_rf macro bench: training, checkerboard on words 0, 7, 8 and 15, access time, bitline split

.include ../spice/poise_rf.sp

.param period=10n
.param clock_stop=1

* SUPPLY
vsource source 0 {vdd}

.model vectors d_source(input_file="$ROOT/tests/cases/macro_vectors.txt")
.include macro_rig.inc
.include $ROOT/build/benches/array_ic.inc

.save clk train wen v(vpwr) i(vsource) ready failed xdut.cal_t0 xdut.cal_t1 xdut.cal_t2 xdut.cal_t3 xdut.cal_t4
.save xdut.flag_a xdut.flag_b xdut.xcore.xtim.sae_a xdut.xcore.xtim.sae_b sae_code0 sae_code1 sae_code2 sae_code3
.save rdata_a0 rdata_a1 rdata_a2 rdata_a3 rdata_a4 rdata_a5 rdata_a6 rdata_a7 rdata_a8 rdata_a9 rdata_a10 rdata_a11 rdata_a12 rdata_a13 rdata_a14 rdata_a15
.save rdata_b0 rdata_b1 rdata_b2 rdata_b3 rdata_b4 rdata_b5 rdata_b6 rdata_b7 rdata_b8 rdata_b9 rdata_b10 rdata_b11 rdata_b12 rdata_b13 rdata_b14 rdata_b15
.save xdut.xcore.sae_a0 xdut.xcore.sae_a1 xdut.xcore.sae_a2 xdut.xcore.sae_a3 xdut.xcore.sae_a4 xdut.xcore.sae_a5 xdut.xcore.sae_a6 xdut.xcore.sae_a7 xdut.xcore.sae_a8 xdut.xcore.sae_a9 xdut.xcore.sae_a10 xdut.xcore.sae_a11 xdut.xcore.sae_a12 xdut.xcore.sae_a13 xdut.xcore.sae_a14 xdut.xcore.sae_a15
.save xdut.xcore.sae_b0 xdut.xcore.sae_b1 xdut.xcore.sae_b2 xdut.xcore.sae_b3 xdut.xcore.sae_b4 xdut.xcore.sae_b5 xdut.xcore.sae_b6 xdut.xcore.sae_b7 xdut.xcore.sae_b8 xdut.xcore.sae_b9 xdut.xcore.sae_b10 xdut.xcore.sae_b11 xdut.xcore.sae_b12 xdut.xcore.sae_b13 xdut.xcore.sae_b14 xdut.xcore.sae_b15
.save xdut.xcore.xarr.xcol0.rbla xdut.xcore.xarr.xcol0.rblba xdut.xcore.xarr.xcol0.rblb xdut.xcore.xarr.xcol0.rblbb
.save xdut.xcore.xarr.xcol1.rbla xdut.xcore.xarr.xcol1.rblba xdut.xcore.xarr.xcol1.rblb xdut.xcore.xarr.xcol1.rblbb
.save xdut.xcore.xarr.xcol2.rbla xdut.xcore.xarr.xcol2.rblba xdut.xcore.xarr.xcol2.rblb xdut.xcore.xarr.xcol2.rblbb
.save xdut.xcore.xarr.xcol3.rbla xdut.xcore.xarr.xcol3.rblba xdut.xcore.xarr.xcol3.rblb xdut.xcore.xarr.xcol3.rblbb
.save xdut.xcore.xarr.xcol4.rbla xdut.xcore.xarr.xcol4.rblba xdut.xcore.xarr.xcol4.rblb xdut.xcore.xarr.xcol4.rblbb
.save xdut.xcore.xarr.xcol5.rbla xdut.xcore.xarr.xcol5.rblba xdut.xcore.xarr.xcol5.rblb xdut.xcore.xarr.xcol5.rblbb
.save xdut.xcore.xarr.xcol6.rbla xdut.xcore.xarr.xcol6.rblba xdut.xcore.xarr.xcol6.rblb xdut.xcore.xarr.xcol6.rblbb
.save xdut.xcore.xarr.xcol7.rbla xdut.xcore.xarr.xcol7.rblba xdut.xcore.xarr.xcol7.rblb xdut.xcore.xarr.xcol7.rblbb
.save xdut.xcore.xarr.xcol8.rbla xdut.xcore.xarr.xcol8.rblba xdut.xcore.xarr.xcol8.rblb xdut.xcore.xarr.xcol8.rblbb
.save xdut.xcore.xarr.xcol9.rbla xdut.xcore.xarr.xcol9.rblba xdut.xcore.xarr.xcol9.rblb xdut.xcore.xarr.xcol9.rblbb
.save xdut.xcore.xarr.xcol10.rbla xdut.xcore.xarr.xcol10.rblba xdut.xcore.xarr.xcol10.rblb xdut.xcore.xarr.xcol10.rblbb
.save xdut.xcore.xarr.xcol11.rbla xdut.xcore.xarr.xcol11.rblba xdut.xcore.xarr.xcol11.rblb xdut.xcore.xarr.xcol11.rblbb
.save xdut.xcore.xarr.xcol12.rbla xdut.xcore.xarr.xcol12.rblba xdut.xcore.xarr.xcol12.rblb xdut.xcore.xarr.xcol12.rblbb
.save xdut.xcore.xarr.xcol13.rbla xdut.xcore.xarr.xcol13.rblba xdut.xcore.xarr.xcol13.rblb xdut.xcore.xarr.xcol13.rblbb
.save xdut.xcore.xarr.xcol14.rbla xdut.xcore.xarr.xcol14.rblba xdut.xcore.xarr.xcol14.rblb xdut.xcore.xarr.xcol14.rblbb
.save xdut.xcore.xarr.xcol15.rbla xdut.xcore.xarr.xcol15.rblba xdut.xcore.xarr.xcol15.rblb xdut.xcore.xarr.xcol15.rblbb
.save xdut.xcore.xtim.xdla.t1 xdut.xcore.xtim.xdla.t2 xdut.xcore.xtim.xdla.t3 xdut.xcore.xtim.xdla.t4 xdut.xcore.xtim.xdla.t5 xdut.xcore.xtim.xdla.t6 xdut.xcore.xtim.xdla.t7 xdut.xcore.xtim.xdla.t8 xdut.xcore.xtim.xdla.t9 xdut.xcore.xtim.xdla.t10 xdut.xcore.xtim.xdla.t11 xdut.xcore.xtim.xdla.t12 xdut.xcore.xtim.xdla.t13 xdut.xcore.xtim.xdla.t14 xdut.xcore.xtim.xdla.t15

.option noinit
.csparam vhalf={vdd/2}
.csparam clock_high={high}
.csparam clock_period={period}

.control
* TRANSISTORS
* A failed count must void the run, which an error line does.
listing e > listing.txt
shell tclsh $ROOT/scripts/count_transistors.tcl listing.txt
if $shellstatus gt 0
  echo "Error: the transistor count failed"
end

tran 10p 272n 0 500p uic

* TRAINING RESULT
meas tran done_level find v(ready) at=269n
meas tran failed_level find v(failed) at=269n
meas tran t_bit0 find v(xdut.cal_t0) at=269n
meas tran t_bit1 find v(xdut.cal_t1) at=269n
meas tran t_bit2 find v(xdut.cal_t2) at=269n
meas tran t_bit3 find v(xdut.cal_t3) at=269n
meas tran t_bit4 find v(xdut.cal_t4) at=269n
meas tran code_bit0 find v(sae_code0) at=269n
meas tran code_bit1 find v(sae_code1) at=269n
meas tran code_bit2 find v(sae_code2) at=269n
meas tran code_bit3 find v(sae_code3) at=269n
let train_done = done_level gt vhalf
let train_failed = failed_level gt vhalf
let cal_code = (t_bit0 gt vhalf) + 2*(t_bit1 gt vhalf) + 4*(t_bit2 gt vhalf) + 8*(t_bit3 gt vhalf) + 16*(t_bit4 gt vhalf)
let applied_code = (code_bit0 gt vhalf) + 2*(code_bit1 gt vhalf) + 4*(code_bit2 gt vhalf) + 8*(code_bit3 gt vhalf)

* TRIALS
* The least split at SAE over both reads of a trial, every column and both
* ports, is kept with its code, so that the split at T can be printed.
* Trial n reads at the rising edges at 55 + 20n and 65 + 20n ns with the
* code that the controller set half a cycle before, and trial 5 is the
* confirming one at the applied code. A flag that is clear at the falling
* edge marks a read whose data came too late. Every bit of a training read
* but the first toggles, so each read also gives the flag's lead over the
* last bit of its port's data.
let late_reads = 0
let flag_margin = 1
let trial_splits = 0*vector(6)
let trial_codes = -1 + 0*vector(6)
let trial = 1
while trial le 5
  let first_read = (55 + 20*trial)*1e-9
  let during = first_read + 1e-9
  meas tran c0 find v(sae_code0) at=$&during
  meas tran c1 find v(sae_code1) at=$&during
  meas tran c2 find v(sae_code2) at=$&during
  meas tran c3 find v(sae_code3) at=$&during
  let trial_code = (c0 gt vhalf) + 2*(c1 gt vhalf) + 4*(c2 gt vhalf) + 8*(c3 gt vhalf)
  echo "trial{$&trial}_code = $&trial_code"
  let trial_split = 10
  let read = 0
  while read lt 2
    let edge = first_read + read*10e-9 + clock_high - 0.5e-9
    meas tran trial_fall when v(clk)=$&vhalf fall=1 td=$&edge
    meas tran flag_a_level find v(xdut.flag_a) at=$&trial_fall
    meas tran flag_b_level find v(xdut.flag_b) at=$&trial_fall
    let late_reads = late_reads + (flag_a_level lt vhalf) + (flag_b_level lt vhalf)
    let trial_rise = first_read + read*10e-9 - 1e-9
    meas tran trial_clock when v(clk)=$&vhalf rise=1 td=$&trial_rise
    let window_end = trial_clock + clock_period - 0.5e-9
    foreach port a b
      let flag_rise = 0
      meas tran flag_rise when v(xdut.flag_$port)=$&vhalf rise=1 td=$&trial_clock
      let data_last = 0
      let j = 0
      while j lt 16
        let crossing = 0
        meas tran crossing when v(rdata_$port{$&j})=$&vhalf cross=1 td=$&trial_clock
        if (crossing gt 0) and (crossing lt window_end)
          let data_last = data_last + (crossing - data_last)*(crossing gt data_last)
        end
        let j = j + 1
      end
      if (flag_rise gt 0) and (flag_rise lt window_end) and (data_last gt 0)
        let lead = flag_rise - data_last
        let flag_margin = flag_margin - (flag_margin - lead)*(lead lt flag_margin)
      end
      let j = 0
      while j lt 16
        let sense = 0
        meas tran sense when v(xdut.xcore.sae_$port{$&j})=$&vhalf rise=1 td=$&trial_clock
        if sense gt 0
          let bitline = v(xdut.xcore.xarr.xcol{$&j}.rbl$port) - v(xdut.xcore.xarr.xcol{$&j}.rblb$port)
          meas tran difference find bitline at=$&sense
          let trial_split = trial_split - (trial_split - abs(difference))*(abs(difference) lt trial_split)
        else
          let trial_split = 0
        end
        let j = j + 1
      end
    end
    let read = read + 1
  end
  let trial_splits[trial] = trial_split
  let trial_codes[trial] = trial_code
  let trial_split_mv = trial_split*1e3
  echo "trial{$&trial}_split_mv = $&trial_split_mv"
  let trial = trial + 1
end

* EXPECTED WORDS
* Read k of the pattern happens at the rising edge at 165 + 10k ns.
let expect_a = 0*vector(11)
let expect_b = 0*vector(11)
let expect_a[2] = 21845
let expect_a[3] = 43690
let expect_a[4] = 21845
let expect_a[5] = 43690
let expect_a[6] = 43690
let expect_a[7] = 21845
let expect_a[8] = 43690
let expect_a[9] = 21845
let expect_a[10] = 21845
let expect_b[3] = 21845
let expect_b[4] = 43690
let expect_b[5] = 21845
let expect_b[6] = 43690
let expect_b[7] = 43690
let expect_b[8] = 21845
let expect_b[9] = 43690
let expect_b[10] = 21845

* READS
* Every bit is sampled 4.5 ns after the clock source's rising edge, which the
* bench's buffer brings to clk up to 0.71 ns later (ss_cold). A read whose word
* differs from the one before on its port also gives the access time, from
* clk to the last bit, and every read gives the split of each column at its
* own sense enable.
let bit_errors = 0
let wen_low_errors = 0
let access = 0
let earliest = 1
let split = 10
let sae_late = 0
let port_index = 0
foreach port a b
  let first = 2 + port_index
  let k = first
  while k le 10
    let rise = (165 + 10*k)*1e-9
    let start = rise - 1e-9
    let fall = rise + clock_high
    let fall_start = fall - 0.5e-9
    let sample = rise + 4.5e-9
    meas tran clock_rise when v(clk)=$&vhalf rise=1 td=$&start
    meas tran clock_fall when v(clk)=$&vhalf fall=1 td=$&fall_start
    let word = expect_a[k]*(1 - port_index) + expect_b[k]*port_index
    let previous = expect_a[k-1]*(1 - port_index) + expect_b[k-1]*port_index
    let toggles = (k gt first) and (word ne previous)
    let j = 0
    while j lt 16
      let bit = floor(word / 2^j) - 2*floor(word / 2^(j+1))
      meas tran level find v(rdata_$port{$&j}) at=$&sample
      let wrong = abs((level gt vhalf) - bit)
      let bit_errors = bit_errors + wrong
      if (port_index eq 0) and (k eq 10)
        let wen_low_errors = wen_low_errors + wrong
      end
      if toggles
        let crossing = 0
        meas tran crossing when v(rdata_$port{$&j})=$&vhalf cross=1 td=$&clock_rise
        let delay = crossing - clock_rise
        if crossing gt 0
          let access = access + (delay - access)*(delay gt access)
          let earliest = earliest - (earliest - delay)*(delay lt earliest)
        end
      end
      let sense = 0
      meas tran sense when v(xdut.xcore.sae_$port{$&j})=$&vhalf rise=1 td=$&clock_rise
      if sense gt 0
        let bitline = v(xdut.xcore.xarr.xcol{$&j}.rbl$port) - v(xdut.xcore.xarr.xcol{$&j}.rblb$port)
        meas tran difference find bitline at=$&sense
        let split = split - (split - abs(difference))*(abs(difference) lt split)
      else
        let split = 0
      end
      let j = j + 1
    end
    meas tran sae_fall when v(xdut.xcore.xtim.sae_$port)=$&vhalf fall=1 td=$&fall_start
    let late = sae_fall - clock_fall
    let sae_late = sae_late + (late - sae_late)*(late gt sae_late)
    let k = k + 1
  end
  let port_index = port_index + 1
end

* FIRST USER WRITE
* Edges are counted from the first rising edge that sees train low, as a user
* who does not watch the ready pin must count them. The bench's train falls 2 ns after a
* falling edge, where training hands the array back latest, and the word written at the
* counted edge (word 0) is read back among the pattern reads. The last fall
* of train is taken, because the input buffers start from the uic state.
meas tran train_fall when v(train)=$&vhalf fall=last
meas tran write_start when v(wen)=$&vhalf rise=1 td=$&train_fall
meas tran edge_one when v(clk)=$&vhalf rise=1 td=$&train_fall
meas tran write_edge when v(clk)=$&vhalf rise=1 td=$&write_start
let first_write_edge = 1 + floor((write_edge - edge_one)/clock_period + 0.5)

* SPLIT AT T
* T is always a code that training tried and read right, so one trial holds it.
let split_t = -1
let trial = 1
while trial le 4
  if trial_codes[trial] eq cal_code
    let split_t = trial_splits[trial]
  end
  let trial = trial + 1
end

* STEP FROM T TO T + 1
let step = 0
if (cal_code ge 0) and (cal_code le 14)
  let next = cal_code + 1
  meas tran tap_t when v(xdut.xcore.xtim.xdla.t{$&cal_code})=$&vhalf rise=1 td=184e-9
  meas tran tap_next when v(xdut.xcore.xtim.xdla.t{$&next})=$&vhalf rise=1 td=184e-9
  let step = tap_next - tap_t
end

* POWER
* Training runs from the first rising edge that sees train low to the end of
* the confirming reads. The pattern window holds the writes and reads.
let macro_power = -v(vpwr)*i(vsource)
meas tran training_power avg macro_power from=25n to=175n
meas tran pattern_power avg macro_power from=175n to=265n

* FIGURES
let access_ns = access*1e9
let rdata_min_ns = earliest*1e9
let flag_after_data_ns = flag_margin*1e9
let confirm_split_mv = trial_splits[5]*1e3
let power_training_mw = training_power*1e3
let power_pattern_mw = pattern_power*1e3
let split_mv = split*1e3
let split_t_mv = split_t*1e3
let step_ns = step*1e9
let sae_after_fall_ns = sae_late*1e9
echo "train_done = $&train_done"
echo "train_failed = $&train_failed"
echo "cal_code = $&cal_code"
echo "applied_code = $&applied_code"
echo "bit_errors = $&bit_errors"
echo "wen_low_errors = $&wen_low_errors"
echo "access_ns = $&access_ns"
echo "split_mv = $&split_mv"
echo "split_t_mv = $&split_t_mv"
echo "step_ns = $&step_ns"
echo "sae_after_fall_ns = $&sae_after_fall_ns"
echo "late_reads = $&late_reads"
echo "first_write_edge = $&first_write_edge"
echo "rdata_min_ns = $&rdata_min_ns"
echo "flag_after_data_ns = $&flag_after_data_ns"
echo "confirm_split_mv = $&confirm_split_mv"
echo "power_training_mw = $&power_training_mw"
echo "power_pattern_mw = $&power_pattern_mw"
.endc
