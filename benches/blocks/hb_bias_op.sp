Bias operating point, enabled

* supplies and reference
Vdd vdd 0 pwl(0 0 1u {vdd})
Vled vled 0 pwl(0 0 1u {vled})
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
Ven enpin 0 pwl(0 0 2u 0 2.001u {vdd})
Vrng rngpin 0 pwl(0 0 1.5u 0 1.501u {vdd})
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

* settle from zero: supplies up by 1 us, EN at 2 us, read at 4 us
tran 1n 4u uic
let t_last = time[length(time) - 1]
if t_last lt 3.99u
  echo "error: the transient stopped at $&t_last s, no figures printed"
else
  meas tran iref_v find v(iref) at=4u > /dev/null
  meas tran vy_v find v(vy) at=4u > /dev/null
  meas tran vcg_v find v(vcg) at=4u > /dev/null
  meas tran vcgf_v find v(vcgf) at=4u > /dev/null
  meas tran vcg1_v find v(vcg1) at=4u > /dev/null
  meas tran vcg2_v find v(vcg2) at=4u > /dev/null
  meas tran vmid_v find v(vmid) at=4u > /dev/null
  meas tran vbp_v find v(vbp) at=4u > /dev/null
  meas tran vbpc_v find v(vbpc) at=4u > /dev/null
  meas tran ibea_v find v(ibea) at=4u > /dev/null
  meas tran vcgs find v(xb.vcgs) at=4u > /dev/null
  meas tran vbpd find v(vbpd) at=4u > /dev/null
  meas tran vbnc find v(vbnc) at=4u > /dev/null
  meas tran sense find v(sense) at=4u > /dev/null
  meas tran ibp avg i(vmbp) from=3.5u to=4u > /dev/null
  meas tran ibpc avg i(vmpc) from=3.5u to=4u > /dev/null
  meas tran iea avg i(vmea) from=3.5u to=4u > /dev/null
  meas tran idd avg i(vdd) from=3.5u to=4u > /dev/null
  meas tran iled avg i(vled) from=3.5u to=4u > /dev/null
  let ibp_ua = ibp * 1e6
  let ibpc_ua = ibpc * 1e6
  let ibea_ua = iea * 1e6
  let idd_ua = -idd * 1e6
  let iled_ua = -iled * 1e6
  let own_ua = idd_ua - ibp_ua - ibpc_ua - ibea_ua
  echo "iref_v = $&iref_v"
  echo "vy_v = $&vy_v"
  echo "vcg_v = $&vcg_v"
  echo "vcgf_v = $&vcgf_v"
  echo "vcg1_v = $&vcg1_v"
  echo "vcg2_v = $&vcg2_v"
  echo "vmid_v = $&vmid_v"
  echo "vbp_v = $&vbp_v"
  echo "vbpc_v = $&vbpc_v"
  echo "ibea_v = $&ibea_v"
  echo "ibp_ua = $&ibp_ua"
  echo "ibpc_ua = $&ibpc_ua"
  echo "ibea_ua = $&ibea_ua"
  echo "idd_ua = $&idd_ua"
  echo "iled_ua = $&iled_ua"
  echo "idd_own_ua = $&own_ua"
  echo "replica source $&vcgs V against VY, VBPD $&vbpd V, VBNC $&vbnc V, SENSE $&sense V"
end
.endc
.end
