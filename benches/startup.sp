Start-up with EN high

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

Xdut vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out hubeam
.include benches/led.sp

* supply ramps, moved between the two runs
.param tdd=2u rdd=10u tled=0.1u rled=1u
Vdd vdd 0 pwl(0 0 {tdd} 0 {tdd+rdd} {vdd})
Vled vled 0 pwl(0 0 {tled} 0 {tled+rled} {vled})
Vbat bat 0 pwl(0 0 {tled} 0 {tled+rled} {vled})
Xled bat out led_ppg

* EN, code 63 and the high range follow VDD, as the core logic would
Vd5s d5s 0 pwl(0 0 {tdd} 0 {tdd+rdd} {vdd})
Vd4s d4s 0 pwl(0 0 {tdd} 0 {tdd+rdd} {vdd})
Vd3s d3s 0 pwl(0 0 {tdd} 0 {tdd+rdd} {vdd})
Vd2s d2s 0 pwl(0 0 {tdd} 0 {tdd+rdd} {vdd})
Vd1s d1s 0 pwl(0 0 {tdd} 0 {tdd+rdd} {vdd})
Vd0s d0s 0 pwl(0 0 {tdd} 0 {tdd+rdd} {vdd})
Vrngs rngs 0 pwl(0 0 {tdd} 0 {tdd+rdd} {vdd})
Vens ens 0 pwl(0 0 {tdd} 0 {tdd+rdd} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Start each run from a transient solution of the unpowered circuit; Newton from scratch can
* diverge here, and ngspice then retries from its last iterate.
optran 0 0 0 5n 1u 0

* VLED first, then a slow VDD ramp
* The step is held to 2 ns. With 5 ns, runs stopped at the LED diode while VDD ramped (slow_cold and typ).
tran 1n 16u 0 2n
write startup_vdd_last.raw
let iled = i(v.xled.vlight)
let vdd = v(vdd)
let vled = v(vled)
wrdata startup_vdd_last.txt iled vdd vled

* VDD first, then VLED
alterparam tdd=0.1u
alterparam rdd=1u
alterparam tled=2u
alterparam rled=2u
reset
optran 0 0 0 5n 1u 0
tran 1n 16u 0 2n
write startup_vled_last.raw
let iled = i(v.xled.vlight)
let vdd = v(vdd)
let vled = v(vled)
wrdata startup_vled_last.txt iled vdd vled
echo "written startup_vdd_last and startup_vled_last"
.endc
.end
