DAC leakage while disabled

* supplies
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vr r 0 0
Vrc rc 0 0
Vdump dump 0 0

* hb_bias stand-in, pull-ups held on by ENI low
Veni eni 0 0
XPU1 vbp eni vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XPU2 vbpc eni vlogic vlogic sg13_lv_pmos w=1u l=0.13u

* code levels from the logic supply through 50 ohm
.subckt bitdrive sel vlogic dp dn
Ep ps 0 sel 0 1
En ns 0 vlogic ps 1
Rp ps dp 50
Rn ns dn 50
.ends
Vsel sel 0 0
Bsel selr 0 v = v(sel)*v(vlogic)
Xs5 selr vlogic dp5 dn5 bitdrive
Xs4 selr vlogic dp4 dn4 bitdrive
Xs3 selr vlogic dp3 dn3 bitdrive
Xs2 selr vlogic dp2 dn2 bitdrive
Xs1 selr vlogic dp1 dn1 bitdrive
Xs0 selr vlogic dp0 dn0 bitdrive

Xdac vdd vbp vbpc dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 r rc dump hb_dac

.control
set num_threads=1

* average the supply current in each state
let worst = 0
foreach code 0 63
  foreach level 0 0.65
    if $code = 0
      alter Vsel dc = 0
    else
      alter Vsel dc = 1
    end
    alter Vr dc = $level
    tran 1n 200n
    linearize i(Vdd) i(Vlogic)
    let total = i(Vdd) + i(Vlogic)
    let leak = -1e9*mean(total[100,200])
    echo "code $code, R at $level V: $&leak nA"
    if leak > worst
      let worst = leak
    end
  end
end
echo "leak_na = $&worst"
.endc
.end
