poise_rf power bench: ten cycles at 100 MHz of two reads and one write on random words, idle and stopped

.include ../spice/poise_rf.sp

.param period=10n
.param clock_stop=311n

* SUPPLY
vsource source 0 {vdd}

.model vectors d_source(input_file="$ROOT/build/benches/power_vectors.txt")
.include macro_rig.inc
.include $ROOT/build/benches/power_array_ic.inc

.save clk v(vpwr) i(vsource) ready failed xdut.cal_enable
.save rdata_a0 rdata_a1 rdata_a2 rdata_a3 rdata_a4 rdata_a5 rdata_a6 rdata_a7 rdata_a8 rdata_a9 rdata_a10 rdata_a11 rdata_a12 rdata_a13 rdata_a14 rdata_a15
.save rdata_b0 rdata_b1 rdata_b2 rdata_b3 rdata_b4 rdata_b5 rdata_b6 rdata_b7 rdata_b8 rdata_b9 rdata_b10 rdata_b11 rdata_b12 rdata_b13 rdata_b14 rdata_b15

.option noinit
.csparam vhalf={vdd/2}

.control
tran 10p 335n 0 500p uic

* TRAINING RESULT
* Training hands the array over at the falling edge at 170 ns and registers
* its verdict at the one at 180 ns, and the controller's clock is gated from
* the rising edge at 185 ns on.
meas tran ready_level find v(ready) at=184.5n
meas tran failed_level find v(failed) at=184.5n
meas tran enable_level find v(xdut.cal_enable) at=184.5n
let train_done = (ready_level gt vhalf) and (failed_level lt vhalf)
let clock_gated = enable_level lt vhalf

* MODES
* Training from the first rising edge that sees train low to the verdict,
* then the ten rising edges from 185 ns with the write that follows each one,
* three idle cycles with the addresses held and wen low, and the clock
* stopped low from 310 ns, where only leakage and the bias current remain.
let macro_power = -v(vpwr)*i(vsource)
meas tran training_power avg macro_power from=25n to=185n
meas tran average_power avg macro_power from=185n to=285n
meas tran idle_power avg macro_power from=285n to=315n
meas tran stopped_power avg macro_power from=325n to=335n

* OUTPUT ACTIVITY
* Each bit is sampled 4.5 ns after the clock source's rising edge, from the
* read before the window to its last.
let toggles = 0
let previous = 0*vector(32)
let k = 0
while k le 10
  let sample = (175 + 10*k)*1e-9 + 4.5e-9
  let index = 0
  foreach port a b
    let j = 0
    while j lt 16
      meas tran level find v(rdata_$port{$&j}) at=$&sample
      let state = level gt vhalf
      if k gt 0
        let toggles = toggles + abs(state - previous[index])
      end
      let previous[index] = state
      let index = index + 1
      let j = j + 1
    end
  end
  let k = k + 1
end
let toggle_fraction = toggles/320

* FIGURES
let power_mw = average_power*1e3
let power_training_mw = training_power*1e3
let power_idle_mw = idle_power*1e3
let power_stopped_uw = stopped_power*1e6
echo "train_done = $&train_done"
echo "clock_gated = $&clock_gated"
echo "power_mw = $&power_mw"
echo "power_training_mw = $&power_training_mw"
echo "power_idle_mw = $&power_idle_mw"
echo "power_stopped_uw = $&power_stopped_uw"
echo "toggle_fraction = $&toggle_fraction"
.endc
