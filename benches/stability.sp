Loop stability

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* code, range and OUT set by parameters
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=1 hi=0 vo=0.6
Vd5s d5s 0 {vdd*b5}
Vd4s d4s 0 {vdd*b4}
Vd3s d3s 0 {vdd*b3}
Vd2s d2s 0 {vdd*b2}
Vd1s d1s 0 {vdd*b1}
Vd0s d0s 0 {vdd*b0}
Vrngs rngs 0 {vdd*hi}
Vens ens 0 {vdd}
Vout outs 0 {vo}
Rout outs out 1

* loop opened at the amplifier output: voltage and current injection
Vinj g ga dc 0 ac 0
Iinj 0 ga dc 0 ac 0
Xopen vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out ga g hubeam_open

.control
set num_threads=1
set wr_singlescale
set wr_vecnames


* code 1 and 63, both ranges, OUT 0.6 and 3.3 V
foreach code 1 63
  foreach hi 0 1
    foreach vout 0.6 3.3
      if $code = 63
        alterparam b5=1
        alterparam b4=1
        alterparam b3=1
        alterparam b2=1
        alterparam b1=1
      else
        alterparam b5=0
        alterparam b4=0
        alterparam b3=0
        alterparam b2=0
        alterparam b1=0
      end
      alterparam hi=$hi
      alterparam vo=$vout
      reset

      * Find the DC solution by a 4 us power-up in steps of at most 1.5 ns. Newton, gmin
      * stepping and source stepping do not find it, the IREF node takes 3 us from zero, and
      * reset clears this setting. The power-up starts where the failed Newton attempt stopped,
      * so whether it finishes depends on the step: with XRZ at 6 um, 2 ns stopped at typ,
      * 3 ns at slow_cold and 4 ns at ff and -40 C, while 1.5 ns finished every case at
      * the seven corners of hubeam.toml and hubeam_cold.toml.
      optran 0 0 0 1.5n 4u 0

      * voltage injection
      alter @Vinj[acmag] = 1
      alter @Iinj[acmag] = 0
      ac dec 20 100 1g
      let vx = v(ga)
      let vy = v(g)
      set first = $curplot

      * current injection, then Middlebrook's general loop gain
      alter @Vinj[acmag] = 0
      alter @Iinj[acmag] = 1
      ac dec 20 100 1g
      let iy = -i(Vinj)
      let tv = -{$first}.vx/{$first}.vy
      let ti = (1 - iy)/iy
      let tl = (tv*ti - 1)/(tv + ti + 2)
      let tre = real(tl)
      let tim = imag(tl)
      wrdata loop_{$hi}_{$code}_{$vout}.txt tre tim
      echo "written loop_{$hi}_{$code}_{$vout}.txt"
    end
  end
end
.endc
.end
