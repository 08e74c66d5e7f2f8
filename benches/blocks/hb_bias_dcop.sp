Bias and cascode-gate switch, static operating point

* supplies and reference
Vdd vdd 0 {vdd}
Vled vled 0 {vled}
Vss vss 0 0
Vrefsup refsup 0 1.5
Iref refsup iref 10u
Vhalf half 0 0.5
Rref iref half 10meg

* EN and RNG pins at VDD, 50 ohm
Ven enpin 0 {vdd}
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

* EN high, then EN low, each from a fresh operating point
foreach state 1 0
  if $state eq 1
    echo "operating point with EN high"
  else
    alter ven dc = 0
    echo "operating point with EN low"
  end
  op
  let idd_ua = -i(vdd) * 1e6
  let iled_ua = -i(vled) * 1e6
  let iref_v = v(iref)
  echo "EN $state: VY $&v(vy) V, VCG $&v(vcg) V, VCG1 $&v(vcg1) V, VCG2 $&v(vcg2) V, IREF $&iref_v V"
  echo "EN $state: BIASEN $&v(biasen) V, SUPPLYOK $&v(supplyok) V, SENSE $&v(sense) V, CASON $&v(xc.cason) V, VMID $&v(vmid) V"
  echo "vy_v_en$state = $&v(vy)"
  echo "vcg_v_en$state = $&v(vcg)"
  echo "vcg1_v_en$state = $&v(vcg1)"
  echo "vcg2_v_en$state = $&v(vcg2)"
  echo "sense_v_en$state = $&v(sense)"
  echo "idd_ua_en$state = $&idd_ua"
  echo "iled_ua_en$state = $&iled_ua"
end
.endc
.end
