Enable edges into the LED

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

Xdut vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out hubeam
.include benches/led.sp
.include benches/enable_pins.sp

* supplies, the LED battery apart from the chip's VLED pin
Vdd vdd 0 {vdd}
Vled vled 0 {vled}
Vbat bat 0 {vled}
Xled bat out led_ppg

* Hold the step to 2 ns. At 2.5 ns the fast_hot run stopped at the LED diode 45 ns after the
* last EN rise, with every node smooth up to that point. The pin file's bursts add breakpoints
* through every turn-off, where the timers inside hb_cgsw switch.
.tran 0.5n {tstop} 0 2n

.control
set num_threads=1

* Take the first operating point from a 4 us power-up in steps of at most 2 ns. At slow_cold
* Newton, gmin stepping and source stepping all fail on the disabled circuit.
optran 0 0 0 2n 4u 0

run
write enable.raw
let iled = i(v.xled.vlight)
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata enable.txt iled en
echo "written enable.txt and enable.raw"
.endc
.end
