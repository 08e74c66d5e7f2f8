Full-scale accuracy

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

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
Vrngs rngs 0 pwl(0 0 3.3u 0 3.301u {vdd})
Vens ens 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.0u {vdd} 3.001u 0 3.6u 0 3.601u {vdd})

* OUT at 0.6 V through 1 ohm
Vout outs 0 0.6
Rout outs out 1

* time steps
* Each burst of Vtick corners holds the step to 2.5 ns or less for the enable and disable sequences,
* where the CASON and SENSE timers switch. A longer step can jump a timer edge, and ngspice's
* Newton, with no voltage limiting in the MOS model, then diverges. The flat top matters:
* ngspice sets no breakpoints at the corners of a pulse of zero width.
Vtick1 tick1 0 pulse(0 1 0.2u 2.5n 2.5n 2.5n 10n 100)
Vtick2 tick2 0 pulse(0 1 3.0u 2.5n 2.5n 2.5n 10n 160)
.tran 1n 6.4u 0 50n

.control
set num_threads=1

* Read each range 2.4 us after EN, long after the 1 us settling limit. ngspice finds no DC
* solution of the enabled circuit by Newton or stepping, but the disabled one converges at once.
run
let iout = -i(Vout)
let g = v(xdut.g)
meas tran ilo avg iout from=2.6u to=3.0u > /dev/null
meas tran glo avg g from=2.6u to=3.0u > /dev/null
meas tran ihi avg iout from=6.0u to=6.4u > /dev/null
meas tran ghi avg g from=6.0u to=6.4u > /dev/null
let err_lo = (ilo/12.6e-3 - 1)*100
let err_hi = (ihi/25.2e-3 - 1)*100
echo "low range: $&ilo A, G $&glo V; high range: $&ihi A, G $&ghi V"
echo "err_lo_pct = $&err_lo"
echo "g_lo_v = $&glo"
echo "err_hi_pct = $&err_hi"
echo "g_hi_v = $&ghi"
.endc
.end
