Model fit: DAC bit currents

.include setup.sp

* supplies and reference as on the pins
Vdd vdd 0 {vdd}
Vled vled 0 {vled}
Virs irefsup 0 2.5
Iref irefsup iref 10u
Rirl iref irefmid 10meg
Virm irefmid 0 0.5

* enabled, through 50 ohm
Veni enis 0 {vdd}
Reni enis eni 50
Venb enbs 0 0
Renb enbs enb 50

* bit drives, complementary levels through 50 ohm
Vp5 dp5s 0 {vdd}
Vp4 dp4s 0 {vdd}
Vp3 dp3s 0 {vdd}
Vp2 dp2s 0 {vdd}
Vp1 dp1s 0 {vdd}
Vp0 dp0s 0 {vdd}
Vn5 dn5s 0 0
Vn4 dn4s 0 0
Vn3 dn3s 0 0
Vn2 dn2s 0 0
Vn1 dn1s 0 0
Vn0 dn0s 0 0
Rp5 dp5s dp5 50
Rp4 dp4s dp4 50
Rp3 dp3s dp3 50
Rp2 dp2s dp2 50
Rp1 dp1s dp1 50
Rp0 dp0s dp0 50
Rn5 dn5s dn5 50
Rn4 dn4s dn4 50
Rn3 dn3s dn3 50
Rn2 dn2s dn2 50
Rn1 dn1s dn1 50
Rn0 dn0s dn0 50

* blocks under test
Xbias vdd vled 0 iref eni enb vbp vbpc ibea vy vcg vcgf vbnc vbpd supplyok biasen vmid park rc hb_bias
Xdac vdd vbp vbpc dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 r rc 0 hb_dac

* hb_cgsw's side from the bench: BIASEN and VMID high, and the follower level shift from VCGF to VCG
* ngspice found no operating point of hb_bias, hb_cgsw and hb_dac enabled together, so hb_cgsw stays out.
Vbiasen biasens 0 {vdd}
Rbiasen biasens biasen 50
Vvmid vmid 0 {vdd}
XLS vcgf vcgf vcg 0 sg13_hv_nmos w=50u l=0.6u ng=5

* amplifier bias diode as in hb_ea
XLEA ibea ibea vdd vdd sg13_lv_pmos w=10u l=1u

* R held at the core's working level
Vr r 0 {r_level}

.csparam high = {vdd}

.control
set num_threads=1
set numdgt=10

* codes 0, each bit alone, then 63
foreach code 0 1 2 4 8 16 32 63
  let rest = $code
  foreach bit 5 4 3 2 1 0
    let on = floor(rest/(2^$bit))
    let rest = rest - on*(2^$bit)
    if on > 0
      alter Vp{$bit} dc = $&high
      alter Vn{$bit} dc = 0
    else
      alter Vp{$bit} dc = 0
      alter Vn{$bit} dc = $&high
    end
  end
  op
  let code_{$code} = i(Vr)
  print code_{$code}
end
print v(vbp) v(vbpc)
.endc
.end
