Output core mirror ratio

Xdut vdd 0 r out x vcg1 vcg2 vy eni enb rngi rngb sense senseb zero ibea g g hb_core

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* 252 uA into R, the code-63 DAC current into MREF's two units
Ir vdd r 252u
Rir vdd r 10meg

* R no higher than a diode above VDD, as the DAC's PMOS output holds it
* At slow_cold ngspice's operating point falls back to a transient, in which the ideal source drove R
* to 7.6 V while G was still low. With both inputs far above VDD the amplifier has no gain, so G stayed at VSS.
Dclamp r vdd clamp
.model clamp d(is=1e-14)

* cascode gates from an hv replica at the cascodes' density
Icg vled vcgr 25u
Ricg vled vcgr 10meg
Xmcg vcgr vcgr vcgs 0 sg13_hv_nmos w=2u l=0.6u ng=1
Xrc0 vcgs rc1 0 rppd w=1u l=19.6u b=0
Xrc1 rc1 0 0 rppd w=1u l=19.6u b=0
Rcg1 vcgr vcg1 1k
Rcg2 vcgr vcg2 1k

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

* enabled, high range, sense on X, code not zero
Reni vdd eni 50
Renb 0 enb 50
Rrngi vdd rngi 50
Rrngb 0 rngb 50
Rsense vdd sense 50
Rsenseb 0 senseb 50
Rzero 0 zero 50

* OUT at 0.6 V through 1 ohm
Vout outs 0 0.6
Rout outs out 1

.control
set num_threads=1
op
let iout = -i(Vout)
let err_hi = (iout/(100*252e-6) - 1)*100
echo "OUT $&iout A, R $&v(r) V, X $&v(x) V, G $&v(g) V, VCG $&v(vcgr) V, VY $&v(vy) V"
echo "err_hi_pct = $&err_hi"
.endc
.end
