* Stability bench: the whole circuit with its loop opened at the amplifier output

.include setup.sp
.include case.sp
.include pins.sp

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* code, range and OUT from case.sp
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
