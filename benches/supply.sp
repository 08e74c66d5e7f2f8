Supply current at full scale

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

Xdut vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out hubeam
.include benches/led.sp

* supplies, the LED battery apart from the chip's VLED pin
Vdd vdd 0 {vdd}
Vled vled 0 {vled}
Vbat bat 0 {vled}
Xled bat out led_ppg

* code 63, low range in the first pulse and high range in the second
Vd5s d5s 0 {vdd}
Vd4s d4s 0 {vdd}
Vd3s d3s 0 {vdd}
Vd2s d2s 0 {vdd}
Vd1s d1s 0 {vdd}
Vd0s d0s 0 {vdd}
Vrngs rngs 0 pwl(0 0 3.3u 0 3.301u {vdd})
Vens ens 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.0u {vdd} 3.001u 0 3.6u 0 3.601u {vdd} 6.4u {vdd} 6.401u 0)

.tran 1n 6.5u 0 5n

.control
set num_threads=1

* Take the first operating point from a 4 us power-up in steps of at most 2 ns. At slow_cold
* Newton, gmin stepping and source stepping all fail on the disabled circuit.
optran 0 0 0 2n 4u 0

run
let isup = -i(Vdd) - i(Vled)
meas tran iq_lo avg isup from=2.6u to=3.0u > /dev/null
meas tran iq_hi avg isup from=6.0u to=6.4u > /dev/null
let lo_ua = iq_lo*1e6
let hi_ua = iq_hi*1e6
echo "lo $&lo_ua" > supply.txt
echo "hi $&hi_ua" >> supply.txt
echo "supply current, uA: low range $&lo_ua, high range $&hi_ua"
.endc
.end
