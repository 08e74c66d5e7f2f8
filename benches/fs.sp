Full-scale accuracy

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

Xdut vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out hubeam

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* code 63, EN high, range set below
Vd5s d5s 0 {vdd}
Vd4s d4s 0 {vdd}
Vd3s d3s 0 {vdd}
Vd2s d2s 0 {vdd}
Vd1s d1s 0 {vdd}
Vd0s d0s 0 {vdd}
Vrngs rngs 0 0
Vens ens 0 {vdd}

* OUT at 0.6 V through 1 ohm
Vout outs 0 0.6
Rout outs out 1

.control
set num_threads=1

* Each range's operating point comes from a 4 us power-up in steps of at most 2 ns, because
* Newton, gmin stepping and source stepping do not find the enabled circuit's. The IREF node
* carries about 20 pF of gates and takes 3 us from zero, so 2 us left full scale 2 % low at slow_hot.
* The relative tolerance is 1e-3, as in the linearity bench. At 1e-4 the power-up stopped at
* IREF in mismatch sample 28, and 1e-3 reads full scale within 0.0004 % in a quarter less time.
option reltol=1e-3
optran 0 0 0 2n 4u 0
op
let ilo = -i(Vout)
let glo = v(xdut.g)
let err_lo = (ilo/12.6e-3 - 1)*100
echo "low range: $&ilo A, G $&glo V"
echo "err_lo_pct = $&err_lo"
echo "g_lo_v = $&glo"

let level = v(d5s)
alter Vrngs dc=$&level
op
let ihi = -i(Vout)
let ghi = v(xdut.g)
let err_hi = (ihi/25.2e-3 - 1)*100
echo "high range: $&ihi A, G $&ghi V"
echo "err_hi_pct = $&err_hi"
echo "g_hi_v = $&ghi"
.endc
.end
