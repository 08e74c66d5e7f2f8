DAC code sweep

* supply and bias sinks
Vdd vdd 0 {vdd}
Ibp vbp 0 40u
Ibc vbpc 0 10u
Vr r 0 0.25
Vrc rc 0 0.35
Vdump dump 0 0

* code select, complementary levels through 50 ohm
.subckt bitdrive sel vdd dp dn
Ep ps 0 sel 0 {vdd}
En ns 0 vdd ps 1
Rp ps dp 50
Rn ns dn 50
.ends
Vs5 s5 0 0
Vs4 s4 0 0
Vs3 s3 0 0
Vs2 s2 0 0
Vs1 s1 0 0
Vs0 s0 0 0
Xs5 s5 vdd dp5 dn5 bitdrive
Xs4 s4 vdd dp4 dn4 bitdrive
Xs3 s3 vdd dp3 dn3 bitdrive
Xs2 s2 vdd dp2 dn2 bitdrive
Xs1 s1 vdd dp1 dn1 bitdrive
Xs0 s0 vdd dp0 dn0 bitdrive

Xdac vdd vbp vbpc dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 r rc dump hb_dac

.control
set num_threads=1
let ideal_lsb = 4e-6
let ir_r250 = vector(64)
let ir_r600 = vector(64)
let weight = vector(6)
let weight = 2^weight

* sweep the codes at both R levels
foreach level 0.25 0.6
  echo "sweeping 64 codes with R at $level V"
  alter Vr dc = $level
  let code = 0
  while code < 64
    let rest = code
    foreach bit 5 4 3 2 1 0
      let on = floor(rest/weight[$bit])
      let rest = rest - on*weight[$bit]
      alter Vs{$bit} dc = $&on
    end
    op
    if $level = 0.25
      let ir_r250[code] = i(Vr)
    else
      let ir_r600[code] = i(Vr)
    end
    let code = code + 1
  end
end

* list the currents
let code = 0
while code < 64
  let r250_ua = 1e6*ir_r250[code]
  let r600_ua = 1e6*ir_r600[code]
  echo "code $&code: $&r250_ua uA at R 0.25 V, $&r600_ua uA at R 0.6 V"
  let code = code + 1
end

* compare full scale and steps with the end-point line
foreach name r250 r600
  let ir = ir_{$name}
  let fs_err = 100*(ir[63]/(63*ideal_lsb) - 1)
  let lsb = (ir[63] - ir[0])/63
  let steps = ir[1,63] - ir[0,62]
  let step_err = vecmax(abs(steps/lsb - 1))
  let line = ir[0] + lsb*vector(64)
  let inl = vecmax(abs((ir - line)/lsb))
  let zero_na = 1e9*ir[0]
  echo "$name: code 0 carries $&zero_na nA"
  echo "fs_err_{$name}_pct = $&fs_err"
  echo "step_err_{$name}_lsb = $&step_err"
  echo "inl_{$name}_lsb = $&inl"
end
let fs_move = 100*(ir_r600[63]/ir_r250[63] - 1)
echo "fs_move_pct = $&fs_move"
.endc
.end
