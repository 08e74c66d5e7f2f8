DAC bit currents against R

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

* sweep R with one bit on at a time
let worst = 0
let worst_bit = -1
foreach bit 0 1 2 3 4 5
  alter Vs{$bit} dc = 1
  dc Vr 0.2 0.65 0.01
  let ir = i(Vr)
  let move = 100*(ir - ir[0])/ir[0]
  let big = vecmax(abs(move))
  let start_ua = 1e6*ir[0]
  echo "bit $bit: $&start_ua uA at 0.2 V, largest move $&big %"
  if big > worst
    let worst = big
    let worst_bit = $bit
  end
  alter Vs{$bit} dc = 0
end
echo "worst bit: $&worst_bit"
echo "bit_move_pct = $&worst"
.endc
.end
