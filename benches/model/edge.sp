Model fit: enable edge of the output

.include setup.sp
.include pins.sp

* the cascode-gate switch with its bias and drive, into the output core
* G is cut off from the amplifier and held at its full-scale level, where the amplifier is meant to
* have brought it before CASON, so the edge is that of the cascode gates.
XDRV vdd 0 en rng d5 d4 d3 d2 d1 d0 eni enb rngi rngb dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 zero hb_drv
XBIAS vdd vled 0 iref eni enb vbp vbpc ibea vy vcg vcgf vbnc vbpd supplyok biasen vmid park rc hb_bias

* the copy DAC's current at code 63 into RC, on with ENI
Brc vdd rc i = 15.75u*min(max(v(eni)/{vdd}, 0), 1)
XCGSW vled vdd 0 eni rngi vcg vcg1 vcg2 sense senseb vcgf vbnc vbpd supplyok biasen vmid park vy x hb_cgsw
XCORE vdd 0 r out x vcg1 vcg2 vy eni enb rngi rngb sense senseb zero ibea ga g hb_core
Vg gs 0 {g_level}
Rg gs g 50

* DAC diodes as loads of the bias
XLBP vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u m=10
XLPB lpb vbpc vdd vdd sg13_lv_pmos w=4.5u l=2u
XLPC vbpc vbpc lpb vdd sg13_lv_pmos w=2.25u l=0.6u m=5

* wire loads as in the top level
CWR r 0 30f
CWO out 0 500f
CWC1 vcg1 0 100f
CWC2 vcg2 0 100f
CWY vy 0 50f

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* code 63, high range, one EN pulse
Vd5s d5s 0 {vdd}
Vd4s d4s 0 {vdd}
Vd3s d3s 0 {vdd}
Vd2s d2s 0 {vdd}
Vd1s d1s 0 {vdd}
Vd0s d0s 0 {vdd}
Vrngs rngs 0 {vdd}
Vens ens 0 pwl(0 0 0.1u 0 0.101u {vdd} 1.4u {vdd} 1.401u 0)

* OUT at 0.6 V through 1 ohm
Vout outs 0 0.6
Rout outs out 1

* Each burst of Vtick corners holds the step to 2.5 ns through the enable and disable sequences,
* where the CASON and SENSE timers switch and a longer step can jump a timer edge.
Vtick1 tick1 0 pulse(0 1 0.1u 2.5n 2.5n 2.5n 10n 80)
Vtick2 tick2 0 pulse(0 1 1.4u 2.5n 2.5n 2.5n 10n 10)
.tran 1n 1.5u 0 20n
.csparam cathode_off = {vled}

.control
set num_threads=1
set numdgt=10
save i(Vout) v(en)

* disabled, cathode at the LED supply
alter Vout dc = $&cathode_off
op
let i_off = -i(Vout)
print i_off
alter Vout dc = 0.6

* EN pulse
run
let iout = -i(Vout)
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata edge.txt iout en
echo "written edge.txt"
.endc
.end
