poise_rf droop bench: reads after training at 1.62 V, undrooped and during 100 mV supply droops

.include ../spice/poise_rf.sp

.param period=10n
.param droop=0.1
.param clock_stop=1

* SUPPLY
* Four droops of 100 mV with 1 ns edges, each placed differently against a
* read: whole read low, falling during the access, rising during the access,
* and reaching the bottom just after the edge.
vsource source 0 pwl(0 {vdd} 192.5n {vdd} 193.5n {vdd-droop} 202.5n {vdd-droop} 203.5n {vdd}
+ 215n {vdd} 216n {vdd-droop} 219n {vdd-droop} 220n {vdd}
+ 231.5n {vdd} 232.5n {vdd-droop} 234.5n {vdd-droop} 235.5n {vdd}
+ 254.5n {vdd} 255.5n {vdd-droop} 263n {vdd-droop} 264n {vdd})

.model vectors d_source(input_file="$ROOT/tests/cases/droop_vectors.txt")
.include macro_rig.inc
.include $ROOT/build/benches/array_ic.inc

.save clk v(vpwr) ready failed xdut.cal_t0 xdut.cal_t1 xdut.cal_t2 xdut.cal_t3 xdut.cal_t4
.save rdata_a0 rdata_a1 rdata_a2 rdata_a3 rdata_a4 rdata_a5 rdata_a6 rdata_a7 rdata_a8 rdata_a9 rdata_a10 rdata_a11 rdata_a12 rdata_a13 rdata_a14 rdata_a15
.save rdata_b0 rdata_b1 rdata_b2 rdata_b3 rdata_b4 rdata_b5 rdata_b6 rdata_b7 rdata_b8 rdata_b9 rdata_b10 rdata_b11 rdata_b12 rdata_b13 rdata_b14 rdata_b15

.option noinit
.csparam vhalf={vdd/2}

.control
tran 10p 260n 0 500p uic

* TRAINING RESULT
meas tran done_level find v(ready) at=184.5n
meas tran t_bit0 find v(xdut.cal_t0) at=184.5n
meas tran t_bit1 find v(xdut.cal_t1) at=184.5n
meas tran t_bit2 find v(xdut.cal_t2) at=184.5n
meas tran t_bit3 find v(xdut.cal_t3) at=184.5n
meas tran t_bit4 find v(xdut.cal_t4) at=184.5n
let train_done = done_level gt vhalf
let cal_code = (t_bit0 gt vhalf) + 2*(t_bit1 gt vhalf) + 4*(t_bit2 gt vhalf) + 8*(t_bit3 gt vhalf) + 16*(t_bit4 gt vhalf)

* READS
* Read k happens at the rising edge at 165 + 10k ns. Port A reads word 15
* (the reference word A53C) on odd k and word 14 on even k, port B the
* other. Reads 3, 5, 7 and 9 are drooped. Read 1 follows the last read of
* training, so it gives no access time. Bits are sampled 4.5 ns after the
* clock source's rising edge, which reaches clk up to 0.71 ns later
* (ss_cold).
let reference = 42300
let complement = 23235
let drooped = 0*vector(10)
let drooped[3] = 1
let drooped[5] = 1
let drooped[7] = 1
let drooped[9] = 1
let droop_errors = 0
let read_errors = 0
let access_flat = 0
let access_droop = 0
let port_index = 0
foreach port a b
  let k = 1
  while k le 9
    let rise = (165 + 10*k)*1e-9
    let start = rise - 1e-9
    let sample = rise + 4.5e-9
    meas tran clock_rise when v(clk)=$&vhalf rise=1 td=$&start
    let odd = k - 2*floor(k/2)
    let word_a = reference*odd + complement*(1 - odd)
    let word = word_a*(1 - port_index) + (reference + complement - word_a)*port_index
    let access = 0
    let j = 0
    while j lt 16
      let bit = floor(word / 2^j) - 2*floor(word / 2^(j+1))
      meas tran level find v(rdata_$port{$&j}) at=$&sample
      let wrong = abs((level gt vhalf) - bit)
      let read_errors = read_errors + wrong
      let droop_errors = droop_errors + wrong*drooped[k]
      if k gt 1
        let crossing = 0
        meas tran crossing when v(rdata_$port{$&j})=$&vhalf cross=1 td=$&clock_rise
        let delay = crossing - clock_rise
        if crossing gt 0
          let access = access + (delay - access)*(delay gt access)
        end
      end
      let j = j + 1
    end
    if drooped[k] gt 0
      let access_droop = access_droop + (access - access_droop)*(access gt access_droop)
    else
      let access_flat = access_flat + (access - access_flat)*(access gt access_flat)
    end
    let k = k + 1
  end
  let port_index = port_index + 1
end

* FIGURES
let access_ns = access_flat*1e9
let droop_access_ns = access_droop*1e9
let growth_pct = (access_droop/access_flat - 1)*100
echo "train_done = $&train_done"
echo "cal_code = $&cal_code"
echo "read_errors = $&read_errors"
echo "droop_errors = $&droop_errors"
echo "access_ns = $&access_ns"
echo "droop_access_ns = $&droop_access_ns"
echo "growth_pct = $&growth_pct"
.endc
