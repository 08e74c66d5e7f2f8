DAC settling after enable

* supplies
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Vr r 0 0.25
Vrc rc 0 0.35
Vdump dump 0 0

* enable through 50 ohm, rising at 50 ns
Ven ens 0 pwl(0 0 50n 0 51n {vdd})
Ren ens eni 50

* hb_bias stand-in: switched NMOS sinks and PMOS pull-ups
Iref vbias nref 10u
XMN0 nref nref 0 0 sg13_lv_nmos w=4u l=4u
XMN1 vbp nref s1 0 sg13_lv_nmos w=4u l=4u m=4
XMS1 s1 eni 0 0 sg13_lv_nmos w=8u l=0.13u
XMN2 vbpc nref s2 0 sg13_lv_nmos w=4u l=4u m=2
XMS2 s2 eni 0 0 sg13_lv_nmos w=4u l=0.13u
XMP1 vbp eni vbias vbias sg13_lv_pmos w=1u l=0.13u
XMP2 vbpc eni vbias vbias sg13_lv_pmos w=1u l=0.13u

* code 63
Vhi hi 0 {vdd}
Xdac vdd vbp vbpc hi hi hi hi hi hi 0 0 0 0 0 0 r rc dump hb_dac

.control
set num_threads=1
echo "enabling at 50 ns, code 63"
save i(Vr) i(Vdd) v(vbp) v(vbpc)
tran 1n 2u 0 1n
linearize
let ir = i(Vr)
let last = length(ir) - 1
let final = ir[last]
let err = abs(ir/final - 1)
let index = vector(length(ir))

* find the last sample outside each band, counted from EN
let late1 = vecmax((err gt 0.01)*index)
let late01 = vecmax((err gt 0.001)*index)
let settle_1 = late1 + 1 - 50
let settle_01 = late01 + 1 - 50
let peak = 100*(vecmax(ir)/final - 1)
let final_ua = 1e6*final
let idd_ua = -1e6*i(Vdd)[last]
let vbp_end = v(vbp)[last]
let vbpc_end = v(vbpc)[last]
echo "final DAC current: $&final_ua uA, VBP $&vbp_end V, VBPC $&vbpc_end V"
if err[last - 100] > 0.001
  echo "error: the DAC current has not settled by the end of the run"
else
  echo "settle_1pct_ns = $&settle_1"
  echo "settle_01pct_ns = $&settle_01"
  echo "peak_pct = $&peak"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
