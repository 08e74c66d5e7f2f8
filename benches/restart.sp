Restart after a short code-0 window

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

* EN high from 0.5 us, code 63 in the high range, with code-0 windows of 20, 80 and 40 ns
Vens ens 0 pwl(0 0 0.5u 0 0.501u {vdd})
Vrngs rngs 0 {vdd}
Vd5s d5s 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0 2.52u 0 2.521u {vdd} 5u {vdd} 5.001u 0 5.08u 0 5.081u {vdd} 7.5u {vdd} 7.501u 0 7.54u 0 7.541u {vdd})
Vd4s d4s 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0 2.52u 0 2.521u {vdd} 5u {vdd} 5.001u 0 5.08u 0 5.081u {vdd} 7.5u {vdd} 7.501u 0 7.54u 0 7.541u {vdd})
Vd3s d3s 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0 2.52u 0 2.521u {vdd} 5u {vdd} 5.001u 0 5.08u 0 5.081u {vdd} 7.5u {vdd} 7.501u 0 7.54u 0 7.541u {vdd})
Vd2s d2s 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0 2.52u 0 2.521u {vdd} 5u {vdd} 5.001u 0 5.08u 0 5.081u {vdd} 7.5u {vdd} 7.501u 0 7.54u 0 7.541u {vdd})
Vd1s d1s 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0 2.52u 0 2.521u {vdd} 5u {vdd} 5.001u 0 5.08u 0 5.081u {vdd} 7.5u {vdd} 7.501u 0 7.54u 0 7.541u {vdd})
Vd0s d0s 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0 2.52u 0 2.521u {vdd} 5u {vdd} 5.001u 0 5.08u 0 5.081u {vdd} 7.5u {vdd} 7.501u 0 7.54u 0 7.541u {vdd})

* the windows again, as a marker for the figure script
Vzero zero 0 pwl(0 0 2.5u 0 2.501u 1 2.52u 1 2.521u 0 5u 0 5.001u 1 5.08u 1 5.081u 0 7.5u 0 7.501u 1 7.54u 1 7.541u 0)

.tran 0.5n 10u 0 2n

.control
set num_threads=1

* Take the first operating point from a 4 us power-up in steps of at most 2 ns. At slow_cold
* Newton, gmin stepping and source stepping all fail on the disabled circuit.
optran 0 0 0 2n 4u 0

run
let iled = i(v.xled.vlight)
let zero = v(zero)
set wr_singlescale
set wr_vecnames
wrdata restart.txt iled zero
echo "written restart.txt"
.endc
.end
