Model fit: output core ratio and compliance

.include setup.sp

Xcore vdd 0 r out x vcg1 vcg2 vy eni enb rngi rngb sense senseb zero ibea g g hb_core

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* 252 uA into R, the code-63 DAC current, through a 0 V meter
Ir vdd rin 252u
Rir vdd rin 10meg
Vmr rin r 0
* The DAC is a PMOS source and cannot lift R above VDD. Without this clamp the ideal source
* has a second solution, R at 7.6 V with the amplifier's output at VSS, which Newton finds at
* slow_cold.
Dclamp r vdd clamp
.model clamp d(is=1e-14)

* cascode gates from an hv replica at the cascodes' density
Icg vled vcgr 25u
Ricg vled vcgr 10meg
Xmcg vcgr vcgr vcgs 0 sg13_hv_nmos w=2u l=0.6u ng=1
Xrc0 vcgs rc1 0 rppd w=1u l=19.6u b=0
Xrc1 rc1 0 0 rppd w=1u l=19.6u b=0
Rcg1 vcgr vcg1 1k

* slice 2's cascode gate on VY while it is off, then on the replica level
Vcg2s vcg2s 0 0.25
Rcg2 vcg2s vcg2 1k

* VY from a copy of the reference through five rppd segments
Iy vdd vyr 10u
Riy vdd vyr 10meg
Xry0 vyr ry1 0 rppd w=1u l=19.6u b=0
Xry1 ry1 ry2 0 rppd w=1u l=19.6u b=0
Xry2 ry2 ry3 0 rppd w=1u l=19.6u b=0
Xry3 ry3 ry4 0 rppd w=1u l=19.6u b=0
Xry4 ry4 0 0 rppd w=1u l=19.6u b=0
Rvy vyr vy 1k

* amplifier bias sink
Ibea ibea 0 10u
Ribea ibea 0 10meg

* enabled, sense on X, code not zero, range from Vrngi and Vrngb
Veni enis 0 {vdd}
Reni enis eni 50
Venb enbs 0 0
Renb enbs enb 50
Vrngi rngis 0 0
Rrngi rngis rngi 50
Vrngb rngbs 0 {vdd}
Rrngb rngbs rngb 50
Vsense senses 0 {vdd}
Rsense senses sense 50
Vsenseb sensebs 0 0
Rsenseb sensebs senseb 50
Vzero zeros 0 0
Rzero zeros zero 50

* OUT at 0.6 V through 1 ohm
Vout outs 0 0.6
Rout outs out 1

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

foreach slices 1 2
  set range = lo
  if $slices eq 2
    set range = hi
    alter Vrngi dc = $high
    alter Vrngb dc = 0
    alter Vcg2s dc = $vcg
  end

  * operating point at 0.6 V
  op
  set high = $&v(vdd)
  set vcg = $&v(vcgr)
  let iout_{$range} = -i(Vout)
  let ir_{$range} = i(Vmr)
  let ratio_{$range} = iout_{$range}/ir_{$range}
  let vr_{$range} = v(r)
  let vx_{$range} = v(x)
  let vg_{$range} = v(g)
  let vout_{$range} = v(out)
  print ratio_{$range} iout_{$range} ir_{$range} vr_{$range} vx_{$range} vg_{$range} vout_{$range}

  * sweep the cathode from below the knee to 3.3 V
  dc Vout 0.02 3.3 0.01
  let vout = v(out)
  let iout = -i(Vout)
  let ir = i(Vmr)
  wrdata compliance_{$range}.txt vout iout ir
  echo "written compliance_{$range}.txt"
end
.endc
.end
