Cascode-gate park with VLED ramped first

* supplies and reference
* VLED ramps first with VDD at 0 V, then VDD, then one EN pulse
Vdd vdd 0 pwl(0 0 20u 0 30u {vdd})
Vled vled 0 pwl(0 0 10u {vled})
Vss vss 0 0
Vrefsup refsup 0 1.5
Iref refsup iref 10u
Vhalf half 0 0.5
Rref iref half 10meg

* convergence aids: the nA diode stacks leave nodes at fA when cold, and
* the default truncation tolerance stalls at some switching edges
.nodeset v(iref)=0.55
.option rshunt=1e14 trtol=1

* EN and RNG pins, 50 ohm and 1 ns edges
Ven enpin 0 pwl(0 0 35u 0 35.001u {vdd} 37u {vdd} 37.001u 0)
Vrng rngpin 0 pwl(0 0 30u 0 30.001u {vdd})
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
XC vled vdd vss eni rngi vcg vcg1 vcg2 sense senseb vcgf vbnc vbpd supplyok biasen vmid park vy ks1 hb_cgsw

* DAC and EA diodes, each through a 0 V meter, VBPC as the DAC's cascode-bias pair
Vmbp vdd mbp 0
Vmpc vdd mpc 0
Vmea vdd mea 0
XLBP vbp vbp mbp mbp sg13_lv_pmos w=4u l=2u m=10
XLPB mpb vbpc mpc mpc sg13_lv_pmos w=4.5u l=2u
XLPC vbpc vbpc mpb mpc sg13_lv_pmos w=2.25u l=0.6u m=5
XLEA ibea ibea mea mea sg13_lv_pmos w=10u l=1u

* EA sense input on VY: switch, 0.3 pF and 10 kohm to R
XSW vy senseb inn vss sg13_lv_nmos w=2u l=0.13u
XCI inn vss cap_cmim w=14u l=14u
XRI inn rnode vss rppd w=1u l=38u
Vr rnode 0 0.25

* SENSE moves the sense input to X
XSX inn sense xnode vss sg13_lv_nmos w=2u l=0.13u
Vx xnode 0 0.25

* cascodes of both slices
XK1 kd1 vcg1 ks1 vss sg13_hv_nmos w=1000u l=0.6u ng=50
XK2 kd2 vcg2 ks2 vss sg13_hv_nmos w=1000u l=0.6u ng=50
* OUT follows VLED through the dark LED, each cascode over an off output device
Rout1 vled kd1 1
Rout2 vled kd2 1
XO1 ks1 vss vss vss sg13_lv_nmos w=8u l=1u m=100
XO2 ks2 vss vss vss sg13_lv_nmos w=8u l=1u m=100

.control
set num_threads=1
tran 1n 40u 0 5n

* raw file for benches/stress.py
write hb_cgsw_vled_first.raw

* the run must reach its end
let t_last = time[length(time) - 1]
if t_last lt 39.9u
  echo "error: the transient stopped at $&t_last s, no figures printed"
else

  * gate levels while VDD is still 0 and VLED is above 2.7 V
  let t_ok = 10u * 2.7 / v(vled)[length(v(vled)) - 1]
  let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
  let gmin1 = 1e3
  let gmax1 = -1e3
  let gmin2 = 1e3
  let gmax2 = -1e3
  let t_cason = -1
  let t_sense = -1
  meas tran gmin1 min v(vcg1) from=$&t_ok to=20u > /dev/null
  meas tran gmax1 max v(vcg1) from=$&t_ok to=20u > /dev/null
  meas tran gmin2 min v(vcg2) from=$&t_ok to=20u > /dev/null
  meas tran gmax2 max v(vcg2) from=$&t_ok to=20u > /dev/null
  meas tran gmin1v min v(vcg1) from=20u to=35u > /dev/null
  meas tran gmax1v max v(vcg1) from=20u to=35u > /dev/null
  meas tran t_cason when v(xc.cason)=$&half rise=1 > /dev/null
  meas tran t_sense when v(sense)=$&half rise=1 > /dev/null
  let park_min = gmin1
  let park_max = gmax1
  if gmin2 lt park_min
    let park_min = gmin2
  end
  if gmax2 gt park_max
    let park_max = gmax2
  end
  echo "VLED up, VDD at 0: VCG1 $&gmin1 to $&gmax1 V, VCG2 $&gmin2 to $&gmax2 V; VDD ramping, EN low: VCG1 $&gmin1v to $&gmax1v V"
  echo "park_min_v = $&park_min"
  echo "park_max_v = $&park_max"
  if (t_cason lt 0) or (t_sense lt 0)
    echo "error: the enable pulse after the supply ramps gave no CASON or no SENSE"
  else
    let cason_ns = (t_cason - 35u) * 1e9
    let sense_ns = (t_sense - 35u) * 1e9
    echo "cason_ns = $&cason_ns"
    echo "sense_ns = $&sense_ns"
  end
end
.endc
.end
