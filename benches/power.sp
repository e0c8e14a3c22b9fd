poise_rf power bench: ten cycles at 100 MHz of two reads and one write on random words

.include ../spice/poise_rf.sp

.param period=10n

* SUPPLY
vsource source 0 {vdd}

.model vectors d_source(input_file="$ROOT/build/benches/power_vectors.txt")
.include macro_rig.inc

.save clk v(vpwr) i(vsource) xdut.cal_done

.option noinit
.csparam vhalf={vdd/2}

.control
tran 10p 255n 0 500p uic

* Training ends at 150 ns. The window holds the ten rising edges from 155 ns
* and the write that follows each one.
meas tran done_level find v(xdut.cal_done) at=154.5n
let macro_power = -v(vpwr)*i(vsource)
meas tran average_power avg macro_power from=155n to=255n
let power_mw = average_power*1e3
let train_done = done_level gt vhalf
echo "train_done = $&train_done"
echo "power_mw = $&power_mw"
.endc
