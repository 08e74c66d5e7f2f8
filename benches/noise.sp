LED-current noise

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

Xdut vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out hubeam

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* enabled in the high range, code set by parameters
.param b5=1 b4=1 b3=1 b2=1 b1=1
Vd5s d5s 0 {vdd*b5}
Vd4s d4s 0 {vdd*b4}
Vd3s d3s 0 {vdd*b3}
Vd2s d2s 0 {vdd*b2}
Vd1s d1s 0 {vdd*b1}
Vd0s d0s 0 {vdd}
Vrngs rngs 0 {vdd}
Vens ens 0 {vdd}

* OUT at 0.6 V through 1 ohm, its current sensed without noise
Vout outs 0 dc 0.6 ac 1
Rout outs out 1
Hsense sense 0 Vout 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The operating point comes from a 4 us power-up in steps of at most 2 ns, because Newton,
* gmin stepping and source stepping do not find it, and the IREF node takes 3 us from zero.
* KLU is not used, it breaks .noise.
optran 0 0 0 2n 4u 0

* full scale, then code 1
foreach code 63 1
  if $code = 1
    alterparam b5=0
    alterparam b4=0
    alterparam b3=0
    alterparam b2=0
    alterparam b1=0
    reset
  end
  op
  let iout = -i(Vout)
  echo "code $code: OUT current $&iout A"
  echo "dc $&iout" > noise_dc_{$code}.txt
  set setting = "$&iout"
  noise v(sense) Vout dec 20 0.1 10meg 1
  setplot noise1
  let density = onoise_spectrum
  wrdata noise_{$code}.txt density
  write noise_{$code}.raw
  echo "written noise_{$code}.txt and noise_{$code}.raw"
  destroy all

  * relative gain from the IREF pin to the LED current at 1 Hz, for the datasheet's reference noise
  if $code = 63
    alter @Vout[acmag] = 0
    alter @Iref[acmag] = 1
    ac lin 1 1 1
    let iref_rel_gain = abs(i(Vout))*10e-6/$setting
    echo "iref_rel_gain = $&iref_rel_gain"
    alter @Iref[acmag] = 0
    alter @Vout[acmag] = 1
    destroy all
  end
end
.endc
.end
