Cascode-gate switch under a slow VDD ramp with EN high

* supplies and reference
* VDD ramps over 10 us with EN tied to it
Vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
Vled vled 0 {vled}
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
Ven enpin vdd 0
Vrng rngpin vdd 0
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
Vkd1 kd1 0 2
Vkd2 kd2 0 2
Vks1 ks1 0 0.3
Vks2 ks2 0 0.3

.control
set num_threads=1
tran 1n 14u 0 5n

* the run must reach its end
let t_last = time[length(time) - 1]
if t_last lt 13.9u
  echo "error: the transient stopped at $&t_last s"
else
  let vdd_end = v(vdd)[length(v(vdd)) - 1]
  let half = 0.5 * vdd_end
  let t_ok = -1
  let t_cason = -1
  let t_sense = -1
  meas tran t_ok when v(xc.hold)=$&half fall=last > /dev/null
  meas tran t_cason when v(xc.cason)=$&half rise=1 > /dev/null

  * count CASON rising edges without a failing measurement
  let high = v(xc.cason) gt half
  let n = length(high)
  let steps = high[1,n - 1] - high[0,n - 2]
  let cason_edges = mean(steps gt 0.5) * (n - 1)
  meas tran t_sense when v(sense)=$&half rise=1 > /dev/null
  if (t_ok lt 0) or (t_cason lt 0) or (t_sense lt 0)
    echo "error: no release, no CASON or no SENSE during the ramp"
  else
    meas tran vdd_ok find v(vdd) at=$&t_ok > /dev/null
    meas tran vdd_cason find v(vdd) at=$&t_cason > /dev/null
    meas tran vdd_sense find v(vdd) at=$&t_sense > /dev/null
    meas tran vy_cason find v(vy) at=$&t_cason > /dev/null
    meas tran vy_end find v(vy) at=13.9u > /dev/null
    meas tran ibp_cason find i(vmbp) at=$&t_cason > /dev/null
    meas tran ibp_end find i(vmbp) at=13.9u > /dev/null
    meas tran vcg_cason find v(vcg) at=$&t_cason > /dev/null
    meas tran vcg_end find v(vcg) at=13.9u > /dev/null
    meas tran vg_sense find v(vcg1) at=$&t_sense > /dev/null
    meas tran vcg_sense find v(vcg) at=$&t_sense > /dev/null
    let cason_after_ok_ns = (t_cason - t_ok) * 1e9
    let sense_after_ok_ns = (t_sense - t_ok) * 1e9
    let vy_err_mv = (vy_cason - vy_end) * 1000
    let ibp_err_pct = (ibp_cason - ibp_end) / ibp_end * 100
    let vcg_err_pct = (vcg_cason - vcg_end) / vcg_end * 100
    let gate_err_pct = (vg_sense - vcg_sense) / vcg_sense * 100
    echo "release at $&t_ok s, CASON at $&t_cason s, SENSE at $&t_sense s"
    echo "vdd_release_v = $&vdd_ok"
    echo "vdd_cason_v = $&vdd_cason"
    echo "vdd_sense_v = $&vdd_sense"
    echo "cason_after_release_ns = $&cason_after_ok_ns"
    echo "sense_after_release_ns = $&sense_after_ok_ns"
    echo "cason_edges = $&cason_edges"
    echo "vy_err_cason_mv = $&vy_err_mv"
    echo "ibp_err_cason_pct = $&ibp_err_pct"
    echo "vcg_err_cason_pct = $&vcg_err_pct"
    echo "gate_err_sense_pct = $&gate_err_pct"
  end
end
.endc
.end
