Compliance of the high-range full scale

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* code 63, high range, OUT swept through 1 ohm
Vd5s d5s 0 {vdd}
Vd4s d4s 0 {vdd}
Vd3s d3s 0 {vdd}
Vd2s d2s 0 {vdd}
Vd1s d1s 0 {vdd}
Vd0s d0s 0 {vdd}
Vrngs rngs 0 {vdd}
Vens ens 0 {vdd}
Vout outs 0 3.3
Rout outs out 1

.control
set num_threads=1

* sweep up to 3.3 V
dc Vout 0.4 3.3 0.01
let iout = -i(Vout)
let iref = iout[length(iout)-1]
let move = abs(iout/iref - 1)*100
meas dc move_max max move from=0.6 to=3.3
meas dc move_max_0v4 max move from=0.4 to=3.3
meas dc i06 find iout at=0.6
echo "OUT 3.3 V: $&iref A; OUT 0.6 V: $&i06 A"
echo "move_hi_pct = $&move_max"
echo "move_hi_0v4_pct = $&move_max_0v4"
.endc
.end
