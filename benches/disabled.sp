Disabled current

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

Xdut vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out hubeam

* supplies; VDD drops to 0 V late in the run while VLED stays
Vdd vdd 0 pwl(0 {vdd} 20u {vdd} 21u 0)
Vled vled 0 {vled}

* code 63, high range, following VDD; EN low; OUT at 3.6 V through 1 ohm
Vd5s d5s 0 pwl(0 {vdd} 20u {vdd} 21u 0)
Vd4s d4s 0 pwl(0 {vdd} 20u {vdd} 21u 0)
Vd3s d3s 0 pwl(0 {vdd} 20u {vdd} 21u 0)
Vd2s d2s 0 pwl(0 {vdd} 20u {vdd} 21u 0)
Vd1s d1s 0 pwl(0 {vdd} 20u {vdd} 21u 0)
Vd0s d0s 0 pwl(0 {vdd} 20u {vdd} 21u 0)
Vrngs rngs 0 pwl(0 {vdd} 20u {vdd} 21u 0)
Vens ens 0 0
Vout outs 0 3.6
Rout outs out 1

* The step is capped at 5 ns because a longer one can jump a timer edge inside hb_cgsw, and
* ngspice's Newton, with no voltage limiting in the MOS model, then diverges.
.tran 5n 30u 0 5n

.control
set num_threads=1

* Take the first operating point from a 4 us power-up in steps of at most 2 ns. At slow_cold
* Newton, gmin stepping and source stepping all fail on the disabled circuit.
optran 0 0 0 2n 4u 0

run
write disabled.raw
let ioff = abs(i(Vdd)) + abs(i(Vled)) + abs(i(Vout))
meas tran ioff_a avg ioff from=15u to=20u > /dev/null
let ivdd = abs(i(Vdd))
let ivled = abs(i(Vled))
let iout = abs(i(Vout))
meas tran ivdd_a avg ivdd from=15u to=20u > /dev/null
meas tran ivled_a avg ivled from=15u to=20u > /dev/null
meas tran iout_a avg iout from=15u to=20u > /dev/null
meas tran vcg1_off avg v(xdut.xtop.vcg1) from=28u to=30u > /dev/null
let ioff_ua = ioff_a*1e6
echo "cascode gate with VDD at 0 V: $&vcg1_off V"
let ivdd_ua = ivdd_a*1e6
let ivled_ua = ivled_a*1e6
let iout_ua = iout_a*1e6
echo "ioff_ua = $&ioff_ua"
echo "ioff_vdd_ua = $&ivdd_ua"
echo "ioff_vled_ua = $&ivled_ua"
echo "ioff_out_ua = $&iout_ua"
.endc
.end
