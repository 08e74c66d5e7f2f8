Cascode-gate switch and bias, enable transient

* supplies and reference
Vdd vdd 0 {vdd}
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
Ven enpin 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0)
Vrng rngpin 0 pwl(0 0 3.5u 0 3.501u {vdd})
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
* R pushes 30 uA into VY in the first pulse and pulls 25 uA in the second
Vr rnode 0 pwl(0 0 1u 0 1.01u 0.55 1.05u 0.55 1.1u 0.25 3u 0.25 3.1u 0 4u 0 4.1u 0 4.15u 0.25)

* SENSE moves the sense input to X
XSX inn sense xnode vss sg13_lv_nmos w=2u l=0.13u
Vx xnode 0 0.25

* cascodes of both slices
XK1 kd1 vcg1 ks1 vss sg13_hv_nmos w=2000u l=0.6u ng=100
XK2 kd2 vcg2 ks2 vss sg13_hv_nmos w=2000u l=0.6u ng=100
Vkd1 kd1 0 2
Vkd2 kd2 0 2
Vks1 ks1 0 0.3
Vks2 ks2 0 0.3

.control
set num_threads=1
tran 0.5n 7u 0 2n

* the run must reach its end
let t_last = time[length(time) - 1]
if t_last lt 6.99u
  echo "error: the transient stopped at $&t_last s, no figures printed"
else
  let half = v(vdd)[0] / 2

  foreach pulse 1 2
    if $pulse eq 1
      let ton = 1u
      let toff = 3u
      let gate = v(vcg1)
    else
      let ton = 4u
      let toff = 6u
      let gate = v(vcg2)
    end
    let t_park = ton - 20n
    let t_end = toff - 10n
    let t_late = toff + 400n
    let t_vy = ton + 200n
    let t_on1 = toff - 210n
    let t_off0 = ton - 210n

    * clear every result, a failed measurement keeps its old value
    let t_rise = -1
    let t_fall = -1
    let t_cason = -1
    let t_sense = -1
    let t_sensef = -1
    let t_biasf = -1
    let t_g10 = -1
    let t_g90 = -1
    let t_g99 = -1
    let t_f90 = -1
    let t_f10 = -1

    * ENI edges and internal timing
    meas tran t_rise when v(eni)=$&half rise=$pulse > /dev/null
    meas tran t_fall when v(eni)=$&half fall=$pulse > /dev/null
    meas tran t_cason when v(xc.cason)=$&half rise=$pulse > /dev/null
    meas tran t_sense when v(sense)=$&half rise=$pulse > /dev/null
    meas tran t_sensef when v(sense)=$&half fall=$pulse > /dev/null
    meas tran t_biasf when v(biasen)=$&half fall=$pulse > /dev/null

    * gate levels: parked before CASON, on, and 400 ns after EN falls
    let t_before = t_cason - 2n
    meas tran v_park find gate at=$&t_before > /dev/null
    meas tran v_on find gate at=$&t_end > /dev/null
    meas tran v_late find gate at=$&t_late > /dev/null
    meas tran vcg_end find v(vcg) at=$&t_end > /dev/null

    * rise and settling
    let v10 = v_park + 0.1 * (v_on - v_park)
    let v90 = v_park + 0.9 * (v_on - v_park)
    let v99 = v_on - 0.01 * v_on
    meas tran t_g10 when gate=$&v10 rise=1 from=$&ton > /dev/null
    meas tran t_g90 when gate=$&v90 rise=1 from=$&ton > /dev/null
    meas tran t_g99 when gate=$&v99 rise=1 from=$&ton > /dev/null
    meas tran vg_sense find gate at=$&t_sense > /dev/null
    meas tran vcg_sense find v(vcg) at=$&t_sense > /dev/null
    meas tran vg_peak max gate from=$&t_cason to=$&t_end > /dev/null

    * fall, against the level reached 400 ns later
    let f90 = v_late + 0.9 * (v_on - v_late)
    let f10 = v_late + 0.1 * (v_on - v_late)
    meas tran t_f90 when gate=$&f90 fall=1 from=$&toff > /dev/null
    meas tran t_f10 when gate=$&f10 fall=1 from=$&toff > /dev/null

    * VY and supply currents
    meas tran vy_200 find v(vy) at=$&t_vy > /dev/null
    meas tran vy_end find v(vy) at=$&t_end > /dev/null
    meas tran vy_max max v(vy) from=$&ton to=$&t_vy > /dev/null
    meas tran vy_min min v(vy) from=$&ton to=$&t_vy > /dev/null
    meas tran idd_on avg i(vdd) from=$&t_on1 to=$&t_end > /dev/null
    meas tran iled_on avg i(vled) from=$&t_on1 to=$&t_end > /dev/null
    meas tran idd_off avg i(vdd) from=$&t_off0 to=$&t_park > /dev/null
    meas tran iled_off avg i(vled) from=$&t_off0 to=$&t_park > /dev/null

    * report
    let missing = (t_rise lt 0) + (t_fall lt 0) + (t_cason lt 0) + (t_sense lt 0) + (t_sensef lt 0) + (t_biasf lt 0)
    let missing = missing + (t_g10 lt 0) + (t_g90 lt 0) + (t_g99 lt 0) + (t_f90 lt 0) + (t_f10 lt 0)
    if missing gt 0
      echo "error: pulse $pulse, $&missing edges not found, no figures printed for it"
    else
      let cason_ns = (t_cason - t_rise) * 1e9
      let sense_ns = (t_sense - t_rise) * 1e9
      let rise_ns = (t_g90 - t_g10) * 1e9
      let settle_ns = (t_g99 - t_rise) * 1e9
      let gate_err = (vg_sense - vcg_sense) / vcg_sense * 100
      let gate_peak = (vg_peak - v_on) / v_on * 100
      let vcg_err = (vcg_sense - vcg_end) / vcg_end * 100
      let sense_fall_ns = (t_sensef - t_fall) * 1e9
      let fall_start_ns = (t_f90 - t_fall) * 1e9
      let fall_ns = (t_f10 - t_f90) * 1e9
      let bias_off_ns = (t_biasf - t_fall) * 1e9
      let vy_err = (vy_200 - vy_end) * 1000
      let idd_on_ua = -idd_on * 1e6
      let iled_on_ua = -iled_on * 1e6
      let idd_off_ua = -idd_off * 1e6
      let iled_off_ua = -iled_off * 1e6
      echo "pulse $pulse: gate parked $&v_park V, on $&v_on V, 400 ns after EN falls $&v_late V, VCG $&vcg_end V"
      echo "cason_ns_$pulse = $&cason_ns"
      echo "sense_ns_$pulse = $&sense_ns"
      echo "gate_rise_ns_$pulse = $&rise_ns"
      echo "gate_1pct_ns_$pulse = $&settle_ns"
      echo "gate_err_sense_pct_$pulse = $&gate_err"
      echo "gate_peak_pct_$pulse = $&gate_peak"
      echo "vcg_err_sense_pct_$pulse = $&vcg_err"
      echo "sense_fall_ns_$pulse = $&sense_fall_ns"
      echo "gate_fall_start_ns_$pulse = $&fall_start_ns"
      echo "gate_fall_ns_$pulse = $&fall_ns"
      echo "bias_off_ns_$pulse = $&bias_off_ns"
      echo "vy_err_200ns_mv_$pulse = $&vy_err"
      echo "vy: final $&vy_end V, from $&vy_min to $&vy_max V in the first 200 ns"
      echo "idd_on_ua_$pulse = $&idd_on_ua"
      echo "iled_on_ua_$pulse = $&iled_on_ua"
      echo "idd_off_ua_$pulse = $&idd_off_ua"
      echo "iled_off_ua_$pulse = $&iled_off_ua"
    end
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

  * largest device voltages over both pulses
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
