Model check: whole circuit at full scale

.include setup.sp
.include pins.sp

Xdut vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out hubeam

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* code 63, low range in the first pulse and high range in the second
Vd5s d5s 0 {vdd}
Vd4s d4s 0 {vdd}
Vd3s d3s 0 {vdd}
Vd2s d2s 0 {vdd}
Vd1s d1s 0 {vdd}
Vd0s d0s 0 {vdd}
Vrngs rngs 0 pwl(0 0 1.7u 0 1.701u {vdd})
Vens ens 0 pwl(0 0 0.1u 0 0.101u {vdd} 1.5u {vdd} 1.501u 0 2.0u 0 2.001u {vdd} 3.4u {vdd} 3.401u 0)

* OUT at 0.6 V through 1 ohm
Vout outs 0 0.6
Rout outs out 1

* Each burst of Vtick corners holds the step to 2.5 ns through the enable and disable sequences,
* where the CASON and SENSE timers switch and a longer step can jump a timer edge.
Vtick1 tick1 0 pulse(0 1 0.1u 2.5n 2.5n 2.5n 10n 80)
Vtick2 tick2 0 pulse(0 1 1.5u 2.5n 2.5n 2.5n 10n 35)
Vtick3 tick3 0 pulse(0 1 2.0u 2.5n 2.5n 2.5n 10n 80)
.tran 1n 3.45u 0 20n

.control
set num_threads=1
save i(Vout) v(en)
run
let iout = -i(Vout)
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata whole.txt iout en
echo "written whole.txt"
.endc
.end
