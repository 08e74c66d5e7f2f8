Cascode-gate park with VDD at 0 V and VLED up, operating point

* supplies and reference
* VDD is held at 0 V while VLED and the bench reference stay up
Vdd vdd 0 0
Vled vled 0 {vled}
Vddnominal vddnominal 0 {vdd}
Vss vss 0 0
Vrefsup refsup 0 1.5
Iref refsup iref 10u
Vhalf half 0 0.5
Rref iref half 10meg

* convergence aid: the nA diode stacks leave nodes at fA when cold
.nodeset v(iref)=0.55

* EN and RNG pins, 50 ohm, driven from the dead core supply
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
XC vled vdd vss eni rngi vcg vcg1 vcg2 sense senseb vcgf vbnc vbpd supplyok biasen vmid park vy x hb_cgsw

* DAC and EA diodes, VBPC as the DAC's cascode-bias pair
XLBP vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u m=10
XLPB mpb vbpc vdd vdd sg13_lv_pmos w=4.5u l=2u
XLPC vbpc vbpc mpb vdd sg13_lv_pmos w=2.25u l=0.6u m=5
XLEA ibea ibea vdd vdd sg13_lv_pmos w=10u l=1u

* EA sense input on VY: switch, 0.3 pF and 10 kohm to R
XSW vy senseb inn vss sg13_lv_nmos w=2u l=0.13u
XCI inn vss cap_cmim w=14u l=14u
XRI inn rnode vss rppd w=1u l=38u
XMR rnode vss vss vss sg13_lv_nmos w=8u l=1u

* output path: OUT at 3.6 V through 1 ohm, both cascodes onto X, 200 off lv units
Vout outs 0 3.6
Rout outs out 1
XK1 out vcg1 x vss sg13_hv_nmos w=1000u l=0.6u ng=50
XK2 out vcg2 x vss sg13_hv_nmos w=1000u l=0.6u ng=50
XO x vss vss vss sg13_lv_nmos w=8u l=1u ng=2 m=200

.control
set num_threads=1

* operating points at the corner's VLED (1) and at the highest VLED (2), each from scratch
foreach level 1 2
  if $level eq 2
    alter vled dc = 3.6
  end
  let op_ok = 0
  op
  let op_ok = 1 + 0 * v(vcg1)
  if op_ok lt 0.5
    echo "error: no operating point at VLED case $level, no figures printed for it"
  else
    * raw files for benches/stress.py
    if $level eq 1
      write hb_cgsw_vdd_off_1.raw
    else
      write hb_cgsw_vdd_off_2.raw
    end

    * slew sources and clamp pull-ups must be off, with their gates near VLED
    let vsg_ls1 = v(vled) - v(xc.ls1)
    let vsg_ls2 = v(vled) - v(xc.ls2)
    let vsg_lb1 = v(vled) - v(xc.lb1)
    let vsg_lb2 = v(vled) - v(xc.lb2)
    let shift_vsg = vsg_ls1
    if vsg_ls2 gt shift_vsg
      let shift_vsg = vsg_ls2
    end
    if vsg_lb1 gt shift_vsg
      let shift_vsg = vsg_lb1
    end
    if vsg_lb2 gt shift_vsg
      let shift_vsg = vsg_lb2
    end
    let park_min = v(vcg1)
    let park_max = v(vcg2)
    if v(vcg2) lt park_min
      let park_min = v(vcg2)
      let park_max = v(vcg1)
    end
    let gate_drain = v(out) - park_min
    let iled_ua = -i(vled) * 1e6
    let iout_ua = -i(vout) * 1e6
    let iref_v = v(iref)
    echo "VLED $&v(vled) V: VCG1 $&v(vcg1) V, VCG2 $&v(vcg2) V, VCG $&v(vcg) V, VCGF $&v(vcgf) V, VMID $&v(vmid) V, X $&v(x) V"
    echo "VLED $&v(vled) V: ls1 $&v(xc.ls1) V, lb1 $&v(xc.lb1) V, ls2 $&v(xc.ls2) V, lb2 $&v(xc.lb2) V, IREF $&iref_v V"
    echo "park_min_v_$level = $&park_min"
    echo "park_max_v_$level = $&park_max"
    echo "cascode_vgd_v_$level = $&gate_drain"
    echo "x_v_$level = $&v(x)"
    echo "vmid_v_$level = $&v(vmid)"
    echo "vcgf_v_$level = $&v(vcgf)"
    echo "shifter_vsg_max_v_$level = $&shift_vsg"
    echo "iled_ua_$level = $&iled_ua"
    echo "iout_ua_$level = $&iout_ua"
  end
end
echo "case 1 is the corner VLED, case 2 is 3.6 V"
.endc
.end
