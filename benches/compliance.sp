Compliance of the high-range full scale

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

Xdut vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out hubeam

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* code 63, high range, enabled at 0.1 us
Vd5s d5s 0 {vdd}
Vd4s d4s 0 {vdd}
Vd3s d3s 0 {vdd}
Vd2s d2s 0 {vdd}
Vd1s d1s 0 {vdd}
Vd0s d0s 0 {vdd}
Vrngs rngs 0 {vdd}
Vens ens 0 pwl(0 0 0.1u 0 0.101u {vdd})

* OUT held at 3.3 V, then ramped down to 0.4 V at 0.1 V/us
* The ramp is slow enough for the loop to follow, and its charging current through the cascode is below 1 uA.
Vout outs 0 pwl(0 3.3 2u 3.3 31u 0.4)
Rout outs out 1

* The burst of Vtick corners holds the step to 2.5 ns through the enable sequence, where the
* CASON and SENSE timers switch. A longer step can jump a timer edge, and ngspice's Newton, with
* no voltage limiting in the MOS model, then diverges. The flat top matters: ngspice sets no
* breakpoints at the corners of a pulse of zero width.
Vtick tick 0 pulse(0 1 0.1u 2.5n 2.5n 2.5n 10n 100)
.tran 2n 31u 0 50n

.control
set num_threads=1

* Take the first operating point from a 4 us power-up in steps of at most 2 ns. At slow_cold
* Newton, gmin stepping and source stepping all fail on the disabled circuit.
optran 0 0 0 2n 4u 0

run
let iout = -i(Vout)
meas tran iref find iout at=2u > /dev/null
let move = abs(iout/iref - 1)*100
meas tran move_max max move from=2u to=29u > /dev/null
meas tran move_max_0v4 max move from=2u to=31u > /dev/null
meas tran i06 find iout at=29u > /dev/null
echo "OUT 3.3 V: $&iref A; OUT 0.6 V: $&i06 A"
echo "move_hi_pct = $&move_max"
echo "move_hi_0v4_pct = $&move_max_0v4"

* write the sweep for the datasheet
let vout = v(out)
set wr_singlescale
set wr_vecnames
wrdata compliance.txt vout iout
.endc
.end
