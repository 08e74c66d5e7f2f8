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
* R pushes 30 uA into VY in the first pulse and pulls 25 uA in the second
Vr rnode 0 pwl(0 0 1u 0 1.01u 0.55 1.05u 0.55 1.1u 0.25 3u 0.25 3.1u 0 4u 0 4.1u 0 4.15u 0.25)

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
tran 0.5n 7u 0 2n

* raw file for benches/stress.py
write hb_cgsw_enable.raw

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

    * gate levels: before CASON, on, 400 ns after EN falls and lowest after it
    let t_before = t_cason - 2n
    meas tran v_park find gate at=$&t_before > /dev/null
    meas tran v_on find gate at=$&t_end > /dev/null
    meas tran v_late find gate at=$&t_late > /dev/null
    let t_next = toff + 900n
    meas tran v_low min gate from=$&toff to=$&t_next > /dev/null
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

    * fall, against the clamp level held until the bias turns off; the park
    * reference then takes the gate on down slowly, after the current has stopped
    let v_clamp = v_late
    if t_biasf gt 0
      let t_clamp = t_biasf - 2n
      meas tran v_clamp find gate at=$&t_clamp > /dev/null
    end
    let f90 = v_clamp + 0.9 * (v_on - v_clamp)
    let f10 = v_clamp + 0.1 * (v_on - v_clamp)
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
      echo "pulse $pulse: gate before CASON $&v_park V, on $&v_on V, clamped $&v_clamp V, 400 ns after EN falls $&v_late V, VCG $&vcg_end V"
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
      echo "gate_low_v_$pulse = $&v_low"
      echo "vy_err_200ns_mv_$pulse = $&vy_err"
      echo "vy: final $&vy_end V, from $&vy_min to $&vy_max V in the first 200 ns"
      echo "idd_on_ua_$pulse = $&idd_on_ua"
      echo "iled_on_ua_$pulse = $&iled_on_ua"
      echo "idd_off_ua_$pulse = $&idd_off_ua"
      echo "iled_off_ua_$pulse = $&iled_off_ua"
    end
  end
end
.endc
.end
