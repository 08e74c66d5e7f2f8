Loop stability

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* code, range and OUT set by alter
Vd5s d5s 0 0
Vd4s d4s 0 0
Vd3s d3s 0 0
Vd2s d2s 0 0
Vd1s d1s 0 0
Vd0s d0s 0 {vdd}
Vrngs rngs 0 0
Vens ens 0 {vdd}
Vout outs 0 0.6
Rout outs out 1

* loop opened at the amplifier output: voltage and current injection
Vinj g ga dc 0 ac 0
Iinj 0 ga dc 0 ac 0
Xopen vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out ga g hubeam_open

.control
set num_threads=1
op
let vddv = v(vdd)
set vddn = "$&vddv"

* code 1 and 63, both ranges, OUT 0.6 and 3.3 V
foreach code 1 63
  foreach range lo hi
    foreach vout 0v6 3v3
      let lv5 = $vddn*(floor($code/32) - 2*floor($code/64))
      let lv4 = $vddn*(floor($code/16) - 2*floor($code/32))
      let lv3 = $vddn*(floor($code/8) - 2*floor($code/16))
      let lv2 = $vddn*(floor($code/4) - 2*floor($code/8))
      let lv1 = $vddn*(floor($code/2) - 2*floor($code/4))
      let lv0 = $vddn*($code - 2*floor($code/2))
      alter Vd5s dc = lv5
      alter Vd4s dc = lv4
      alter Vd3s dc = lv3
      alter Vd2s dc = lv2
      alter Vd1s dc = lv1
      alter Vd0s dc = lv0
      if $range eq hi
        alter Vrngs dc = $vddn
      else
        alter Vrngs dc = 0
      end
      if $vout eq 3v3
        alter Vout dc = 3.3
      else
        alter Vout dc = 0.6
      end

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
      set wr_singlescale
      set wr_vecnames
      wrdata loop_{$range}_{$code}_{$vout}.txt tre tim
      echo "written loop_{$range}_{$code}_{$vout}.txt"
    end
  end
end
.endc
.end
