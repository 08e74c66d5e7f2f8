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
XB vdd vled vss iref eni enb vbp vbpc ibea vy vcg vcgf vbnc vbpd vddok biasen vmid hb_bias
XC vled vdd vss eni rngi vcg vcg1 vcg2 sense senseb vcgf vbnc vbpd vddok biasen vmid hb_cgsw

* DAC and EA diodes, each through a 0 V meter, VBPC as the DAC's cascode-bias pair
Vmbp vdd mbp 0
Vmpc vdd mpc 0
Vmea vdd mea 0
XLBP vbp vbp mbp mbp sg13_lv_pmos w=2u l=2u m=5
XLPB mpb vbpc mpc mpc sg13_lv_pmos w=4.5u l=2u
XLPC vbpc vbpc mpb mpc sg13_lv_pmos w=6u l=0.8u m=5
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
XK1 kd1 vcg1 ks1 vss sg13_hv_nmos w=2000u l=0.6u ng=100
XK2 kd2 vcg2 ks2 vss sg13_hv_nmos w=2000u l=0.6u ng=100
* OUT follows VLED through the dark LED, each cascode over an off output device
Rout1 vled kd1 1
Rout2 vled kd2 1
XO1 ks1 vss vss vss sg13_lv_nmos w=8u l=1u m=100
XO2 ks2 vss vss vss sg13_lv_nmos w=8u l=1u m=100

.control
set num_threads=1
tran 1n 40u 0 5n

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
  * device table for the voltage check
  set hvn = ( xb.xcrp xb.xpr xb.xpcg xb.xmr xc.xvp1 xc.xvp2 xc.xvp3 xc.xvp4 xc.xvp5 xc.xvp6 xc.xvn1 xc.xvn2 xc.xvn3 xc.xms xc.xfm xc.xls1 xc.xlc1 xc.xlb1 xc.xld1 xc.xlu1 xc.xpf1 xc.xfc1 xc.xmf1 xc.xbc1 xc.xpd1 xc.xpk1 xc.xpu1 xc.xuc1 xc.xhp11 xc.xhp12 xc.xhp13 xc.xhp14 xc.xhp15 xc.xhn11 xc.xhn12 xc.xls2 xc.xlc2 xc.xlb2 xc.xld2 xc.xlu2 xc.xpf2 xc.xfc2 xc.xmf2 xc.xbc2 xc.xpd2 xc.xpk2 xc.xpu2 xc.xuc2 xc.xhp21 xc.xhp22 xc.xhp23 xc.xhp24 xc.xhp25 xc.xhn21 xc.xhn22 xk1 xk2 )
  set hvd = ( xb.vpr xb.vpr vcgf vcg xc.vm1 xc.vm2 xc.vm3 xc.vm4 xc.vm5 xc.vmh xc.vmh xc.vm6 xc.vm7 vcgf vmid xc.ls1 xc.ls1 xc.lb1 xc.lb1 xc.ls1 xc.fs1 xc.fd1 xc.fd1 vcg1 xc.np1 vcg1 xc.pu1 vcg1 xc.hp11 xc.hp12 xc.hp13 xc.hp14 vcg1 vcg1 xc.hn1 xc.ls2 xc.ls2 xc.lb2 xc.lb2 xc.ls2 xc.fs2 xc.fd2 xc.fd2 vcg2 xc.np2 vcg2 xc.pu2 vcg2 xc.hp21 xc.hp22 xc.hp23 xc.hp24 vcg2 vcg2 xc.hn2 kd1 kd2 )
  set hvg = ( vmid xb.vpr xb.vpr vcg xc.vm1 xc.vm2 xc.vm3 xc.vm4 xc.vm5 xc.vmh xc.vmh xc.vm6 xc.vm7 vcgf vmid xc.ls1 vmid xc.lb1 vmid xc.lb1 xc.ls1 vmid vcgf xc.cason xc.pd1 vcg1 xc.lb1 vmid xc.hp11 xc.hp12 xc.hp13 xc.hp14 vcg1 vcg1 xc.hn1 xc.ls2 vmid xc.lb2 vmid xc.lb2 xc.ls2 vmid vcgf xc.on2 xc.pd2 vcg2 xc.lb2 vmid xc.hp21 xc.hp22 xc.hp23 xc.hp24 vcg2 vcg2 xc.hn2 vcg1 vcg2 )
  set hvs = ( xb.nrs vled vled xb.vcgs vled xc.vm1 xc.vm2 xc.vm3 xc.vm4 xc.vm5 xc.vm6 xc.vm7 vss vcg vcgf vled xc.lsc1 vled xc.lbc1 vled vled xc.fs1 vcg1 xc.bn1 vss xc.np1 vled xc.pu1 vled xc.hp11 xc.hp12 xc.hp13 xc.hp14 xc.hn1 vss vled xc.lsc2 vled xc.lbc2 vled vled xc.fs2 vcg2 xc.bn2 vss xc.np2 vled xc.pu2 vled xc.hp21 xc.hp22 xc.hp23 xc.hp24 xc.hn2 vss ks1 ks2 )
  set lvn = ( xb.xmref xb.xmbp xb.xsbp xb.xmea xb.xsea xb.xmpc xb.xspc xb.xubp xb.xupc xb.xpbe xb.xnbe xb.xmpb xb.xspb xb.xpb xb.xupb xb.xpbn xb.xnbn xb.xdbn xb.xpyr xb.xnyr xb.xpyf xb.xnyf xb.xnys xb.xdyd xb.xdy xb.xmrp xb.xsrp xb.xpok xb.xmok xb.xpo1 xb.xno1 xb.xpo2 xb.xno2 xc.xph1 xc.xph2 xc.xnh1 xc.xnh2 xc.xpe1 xc.xne1 xc.xpw1 xc.xnw1 xc.xpw2 xc.xnw2 xc.xpt1 xc.xgt1 xc.xht1 xc.xut1 xc.xdt1 xc.xmt1 xc.xrt1 xc.xpc1 xc.xnc1 xc.xpb1 xc.xpb2 xc.xnb1 xc.xnb2 xc.xpb3 xc.xnb3 xc.xpo1 xc.xpo2 xc.xno1 xc.xno2 xc.xpo3 xc.xno3 xc.xpt2 xc.xgt2 xc.xht2 xc.xut2 xc.xrt2 xc.xps1 xc.xns1 xc.xps2 xc.xps3 xc.xns2 xc.xns3 xc.xps4 xc.xns4 xc.xpr1 xc.xpr2 xc.xnr1 xc.xnr2 xc.xpr3 xc.xnr3 xc.xpp1 xc.xpp2 xc.xnp1 xc.xnp2 xc.xpp3 xc.xnp3 xc.xpp4 xc.xpp5 xc.xnp4 xc.xnp5 xc.xpp6 xc.xnp6 xc.xvs xc.xvh xc.xvi1 xc.xvi2 xc.xle1 xc.xln1 xc.xlf1 xc.xlm1 xc.xbn1 xc.xle2 xc.xln2 xc.xlf2 xc.xlm2 xc.xbn2 )
  set lvd = ( iref xb.nbp vbp xb.nea ibea xb.npc vbpc vbp vbpc xb.biasenb xb.biasenb xb.npb vbpd vbpd vbpd vbnc vbnc vbnc xb.vya xb.vya xb.vyd xb.vyd vy xb.vyd vy xb.nrp xb.nrs xb.okr xb.okm xb.okb xb.okb vddok vddok xc.hold xc.hold xc.hold xc.nhold xc.enoff xc.enoff xc.holdn xc.holdn xc.holdd xc.holdd xc.t1 xc.t1g xc.t1g xc.t1g xc.t1 xc.t1d xc.t1 xc.t1b xc.t1b biasen biasen biasen xc.nbias xc.biasenb xc.biasenb xc.con1 xc.cason xc.cason xc.cason xc.casonb xc.casonb xc.t2 xc.t2g xc.t2g xc.t2g xc.t2 xc.t2b xc.t2b xc.sns1 sense sense sense senseb senseb xc.off2 xc.off2 xc.off2 xc.nsel xc.on2 xc.on2 xc.pdn1 xc.pdn1 xc.pdn1 xc.npd1 xc.pd1 xc.pd1 xc.pdn2 xc.pdn2 xc.pdn2 xc.npd2 xc.pd2 xc.pd2 vmid vmid xc.vsg xc.vsg xc.lsc1 xc.lsn1 xc.lbc1 xc.lbn1 xc.bn1 xc.lsc2 xc.lsn2 xc.lbc2 xc.lbn2 xc.bn2 )
  set lvg = ( iref iref eni iref eni iref eni eni eni biasen biasen iref biasen vbpd biasen vbpd vbnc xb.biasenb vbpd xb.vya vbpd xb.vya xb.vyd xb.biasenb xb.biasenb iref biasen enb iref xb.okm xb.okm xb.okb xb.okb eni vddok eni vddok eni eni xc.hold xc.hold xc.holdn xc.holdn xc.t1g xc.holdn xc.hold xc.holdn xc.hold vbnc xc.biasenb xc.t1 xc.t1 xc.enoff xc.t1b xc.enoff xc.t1b biasen biasen xc.t1b xc.holdd xc.t1b xc.holdd xc.cason xc.cason xc.t2g xc.cason xc.casonb xc.cason xc.hold xc.t2 xc.t2 xc.t2b xc.hold xc.t2b xc.hold sense sense xc.cason rngi xc.cason rngi xc.off2 xc.off2 xc.casonb biasen xc.casonb biasen xc.pdn1 xc.pdn1 xc.off2 biasen xc.off2 biasen xc.pdn2 xc.pdn2 xc.vsg vdd vdd vdd xc.cason vbnc xc.casonb vbnc vbnc xc.on2 vbnc xc.off2 vbnc vbnc )
  set lvs = ( vss vss xb.nbp vss xb.nea vss xb.npc vdd vdd vdd vss vss xb.npb vdd vdd vdd vss vss vdd xb.vyr vdd vy vss vss vss vss xb.nrp vdd vss vdd vss vdd vss vdd vdd xc.nhold vss vdd vss vdd vss vdd vss vdd vbpd vbpd vdd xc.t1d vss vss vdd vss vdd vdd xc.nbias vss vdd vss vdd xc.con1 vss vss vdd vss vdd vbpd vbpd vdd vss vdd vss vdd xc.sns1 vss vss vdd vss vdd vdd xc.nsel vss vdd vss vdd vdd xc.npd1 vss vdd vss vdd vdd xc.npd2 vss vdd vss vdd xc.vmh vmid vss xc.lsn1 vss xc.lbn1 vss vss xc.lsn2 vss xc.lbn2 vss vss )

  * largest device voltages over both ramps and the pulse
  let hv_gate = 0
  let hv_ds = 0
  let lv_max = 0
  set hv_gate_dev = none
  set hv_ds_dev = none
  set lv_dev = none
  let k = 0
  foreach dev $hvn
    let k = k + 1
    set nd = $hvd[$&k]
    set ng = $hvg[$&k]
    set ns = $hvs[$&k]
    let gs = vecmax(abs(v($ng) - v($ns)))
    let gd = vecmax(abs(v($ng) - v($nd)))
    let ds = vecmax(abs(v($nd) - v($ns)))
    if gs gt hv_gate
      let hv_gate = gs
      set hv_gate_dev = $dev
    end
    if gd gt hv_gate
      let hv_gate = gd
      set hv_gate_dev = $dev
    end
    if ds gt hv_ds
      let hv_ds = ds
      set hv_ds_dev = $dev
    end
  end
  let k = 0
  foreach dev $lvn
    let k = k + 1
    set nd = $lvd[$&k]
    set ng = $lvg[$&k]
    set ns = $lvs[$&k]
    let gs = vecmax(abs(v($ng) - v($ns)))
    let gd = vecmax(abs(v($ng) - v($nd)))
    let ds = vecmax(abs(v($nd) - v($ns)))
    if gs gt lv_max
      let lv_max = gs
      set lv_dev = $dev
    end
    if gd gt lv_max
      let lv_max = gd
      set lv_dev = $dev
    end
    if ds gt lv_max
      let lv_max = ds
      set lv_dev = $dev
    end
  end
  echo "largest hv gate voltage at $hv_gate_dev, hv VDS at $hv_ds_dev, lv voltage at $lv_dev"
  echo "hv_gate_max_v = $&hv_gate"
  echo "hv_vds_max_v = $&hv_ds"
  echo "lv_max_v = $&lv_max"
end
.endc
.end
