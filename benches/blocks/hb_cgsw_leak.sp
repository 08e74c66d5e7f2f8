Cascode-gate park and output leakage with EN low

* supplies and reference
Vdd vdd 0 {vdd}
Vled vled 0 {vled}
Vss vss 0 0
Vrefsup refsup 0 1.5
Iref refsup iref 10u
Vhalf half 0 0.5
Rref iref half 10meg

* convergence aid: the default truncation tolerance stalls at some switching edges
.option trtol=1

* EN pulse from 1 us to 3 us, RNG high; 50 ohm and 1 ns edges
Ven enpin 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
Vrng rngpin 0 {vdd}
Ren enpin en 50
Rrng rngpin rng 50

* drive stand-in, two inverters a signal as in hb_drv
XDP1 eninv en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDN1 eninv en vss vss sg13_lv_nmos w=1u l=0.13u
XDP2 eni eninv vdd vdd sg13_lv_pmos w=4u l=0.13u
XDN2 eni eninv vss vss sg13_lv_nmos w=2u l=0.13u
XDP3 enb eni vdd vdd sg13_lv_pmos w=4u l=0.13u
XDN3 enb eni vss vss sg13_lv_nmos w=2u l=0.13u
XDP4 rngb rng vdd vdd sg13_lv_pmos w=2u l=0.13u
XDN4 rngb rng vss vss sg13_lv_nmos w=1u l=0.13u
XDP5 rngi rngb vdd vdd sg13_lv_pmos w=2u l=0.13u
XDN5 rngi rngb vss vss sg13_lv_nmos w=1u l=0.13u

* blocks under test
XB vdd vled vss iref eni enb vbp vbpc ibea vy vcg vcgf vbnc vbpd supplyok biasen vmid park rc hb_bias

* the copy DAC's current at code 63 into RC, on with ENI
Brc vdd rc i = 15.75u*min(max(v(eni)/{vdd}, 0), 1)
XC vled vdd vss eni rngi vcg vcg1 vcg2 sense senseb vcgf vbnc vbpd supplyok biasen vmid park vy x hb_cgsw

* DAC and EA diodes, VBPC as the DAC's cascode-bias pair
XLBP vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u m=10
XLPB mpb vbpc vdd vdd sg13_lv_pmos w=4.5u l=2u
XLPC vbpc vbpc mpb vdd sg13_lv_pmos w=2.25u l=0.6u m=5
XLEA ibea ibea vdd vdd sg13_lv_pmos w=10u l=1u

* EA sense input on VY: switch, 0.3 pF and 10 kohm to R, which sits at 0 V while disabled
XSW vy senseb inn vss sg13_lv_nmos w=2u l=0.13u
XCI inn vss cap_cmim w=14u l=14u
XRI inn rnode vss rppd w=1u l=38u
Vr rnode 0 0
XSX inn sense x vss sg13_lv_nmos w=2u l=0.13u

* output path: OUT at 3.6 V through a meter, both cascodes into X, 201 off lv units
Vout out 0 3.6
XK1 out vcg1 x vss sg13_hv_nmos w=1000u l=0.6u ng=50
XK2 out vcg2 x vss sg13_hv_nmos w=1000u l=0.6u ng=50
XU x vss vss vss sg13_lv_nmos w=8u l=1u ng=2 m=201

.control
set num_threads=1
tran 1n 10u 0 5n

* the run must reach its end
let t_last = time[length(time) - 1]
if t_last lt 9.99u
  echo "error: the transient stopped at $&t_last s, no figures printed"
else

  * static state from the operating point, before the pulse
  let park_op1 = v(vcg1)[0]
  let park_op2 = v(vcg2)[0]
  let iout_op = -i(vout)[0] * 1e6
  echo "operating point, EN low: VCG1 $&park_op1 V, VCG2 $&park_op2 V, OUT $&iout_op uA"

  * settled state 5 to 7 us after EN falls
  meas tran park1 avg v(vcg1) from=8u to=10u > /dev/null
  meas tran park2 avg v(vcg2) from=8u to=10u > /dev/null
  meas tran vcg_off avg v(vcg) from=8u to=10u > /dev/null
  meas tran vpk avg v(park) from=8u to=10u > /dev/null
  meas tran iref_off avg v(iref) from=8u to=10u > /dev/null
  meas tran x_off avg v(x) from=8u to=10u > /dev/null
  meas tran idd avg i(vdd) from=8u to=10u > /dev/null
  meas tran iled avg i(vled) from=8u to=10u > /dev/null
  meas tran iout avg i(vout) from=8u to=10u > /dev/null
  meas tran park_min min v(vcg1) from=3u to=10u > /dev/null
  meas tran park_min2 min v(vcg2) from=3u to=10u > /dev/null
  if park_min2 lt park_min
    let park_min = park_min2
  end

  * settling of the park after EN falls, to within 5 mV
  let band = park1 + 5m
  let t_band = -1
  meas tran t_band when v(vcg1)=$&band fall=last from=3u > /dev/null
  let idd_off_ua = -idd * 1e6
  let iled_off_ua = -iled * 1e6
  let ioff_ua = idd_off_ua + iled_off_ua
  let iout_ua = -iout * 1e6
  echo "EN low: VCG $&vcg_off V, PARK $&vpk V, IREF $&iref_off V, X $&x_off V"
  echo "park1_v = $&park1"
  echo "park2_v = $&park2"
  echo "park_min_v = $&park_min"
  echo "idd_off_ua = $&idd_off_ua"
  echo "iled_off_ua = $&iled_off_ua"
  echo "ioff_blocks_ua = $&ioff_ua"
  echo "iout_leak_ua = $&iout_ua"
  if t_band lt 0
    echo "error: VCG1 never came within 5 mV of its final level"
  else
    let park_settle_ns = (t_band - 3u) * 1e9
    echo "park_settle_ns = $&park_settle_ns"
  end
end
.endc
.end
