Full-scale accuracy

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* code 63, enabled, OUT at 0.6 V through 1 ohm
Vd5s d5s 0 {vdd}
Vd4s d4s 0 {vdd}
Vd3s d3s 0 {vdd}
Vd2s d2s 0 {vdd}
Vd1s d1s 0 {vdd}
Vd0s d0s 0 {vdd}
Vrngs rngs 0 0
Vens ens 0 {vdd}
Vout outs 0 0.6
Rout outs out 1

.control
set num_threads=1

* low range
op
let vddv = v(vdd)
set vddn = "$&vddv"
let ilo = -i(Vout)
let glo = v(xdut.g)
let err_lo = (ilo/12.6e-3 - 1)*100
echo "low range: $&ilo A, G $&glo V"
echo "err_lo_pct = $&err_lo"
echo "g_lo_v = $&glo"

* high range
alter Vrngs dc = $vddn
op
let ihi = -i(Vout)
let ghi = v(xdut.g)
let err_hi = (ihi/25.2e-3 - 1)*100
echo "high range: $&ihi A, G $&ghi V"
echo "err_hi_pct = $&err_hi"
echo "g_hi_v = $&ghi"
.endc
.end
