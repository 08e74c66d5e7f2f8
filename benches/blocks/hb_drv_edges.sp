Input buffer edges and leakage

* supplies, separate so that the buffers' own current is seen
Vdrv vdrv 0 {vdd}
Vdac vdac 0 {vdd}

* inputs through 50 ohm, 1 ns edges
.param edge=1n
Ven ens 0 pwl(0 0 100n 0 {100n+edge} {vdd} 200n {vdd} {200n+edge} 0 300n 0 {300n+edge} {vdd} 400n {vdd} {400n+edge} 0)
Vrng rngs 0 pwl(0 0 100n 0 {100n+edge} {vdd} 200n {vdd} {200n+edge} 0 400n 0 {400n+edge} {vdd})
Vodd odds 0 pwl(0 0 100n 0 {100n+edge} {vdd} 200n {vdd} {200n+edge} 0 300n 0 {300n+edge} {vdd} 400n {vdd} {400n+edge} 0)
Veven evens 0 pwl(0 0 100n 0 {100n+edge} {vdd} 200n {vdd} {200n+edge} 0 400n 0 {400n+edge} {vdd})
Ren ens en 50
Rrng rngs rng 50
Rd5 odds d5 50
Rd4 evens d4 50
Rd3 odds d3 50
Rd2 evens d2 50
Rd1 odds d1 50
Rd0 evens d0 50

Xdrv vdrv 0 en rng d5 d4 d3 d2 d1 d0 eni enb rngi rngb dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 zero hb_drv

* loads: 1 pF for the later blocks, the DAC on the code lines
Ceni eni 0 1p
Cenb enb 0 1p
Crngi rngi 0 1p
Crngb rngb 0 1p
Czero zero 0 1p
Ibp vbp 0 40u
Ibc vbpc 0 20u
Vr r 0 0.25
Vrc rc 0 0.35
Xdac vdac vbp vbpc dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 r rc 0 hb_dac

.control
set num_threads=1
echo "running 500 ns through four input states"
save v(vdrv) i(Vdrv) v(eni) v(enb) v(rngi) v(rngb) v(zero) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
tran 10p 500n 0 0.5n
linearize
let vd = v(vdrv)[0]
let dt = 10p

* check the levels in the four states
let levels_ok = 1
foreach name eni enb rngi rngb zero dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0
  foreach at 9000 19000 39000 49000
    let level = v($name)[$at]/vd
    if level > 0.02 & level < 0.98
      echo "$name sits at $&level of VDD at index $at"
      let levels_ok = 0
    end
  end
end
if levels_ok = 0
  echo "error: an output is not at a rail"
end
echo "state 1 EN=0 RNG=0 D=000000, 2 all high, 3 EN=1 RNG=0 D=101010, 4 EN=0 RNG=1 D=010101"
foreach name eni enb rngi rngb zero dp5 dn5 dp0 dn0
  let s1 = v($name)[9000]/vd
  let s2 = v($name)[19000]/vd
  let s3 = v($name)[39000]/vd
  let s4 = v($name)[49000]/vd
  echo "$name: $&s1 $&s2 $&s3 $&s4"
end

* time the 10 to 90 % edges after 100 and 200 ns
let worst = 0
foreach name eni enb rngi rngb zero dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0
  foreach start 10000 20000
    let stop = $start + 5000
    let wave = v($name)[$start,stop]
    let count = length(wave)
    let low = mean(wave lt 0.1*vd)*count
    let high = mean(wave lt 0.9*vd)*count
    let edge_ns = 1e9*abs(high - low)*dt
    echo "$name edge at index $start: $&edge_ns ns"
    if edge_ns > worst
      let worst = edge_ns
    end
  end
end

* average the supply current in each state
let leak_worst = 0
foreach at 6000 16000 36000 46000
  let stop = $at + 4000
  let leak = -1e9*mean(i(Vdrv)[$at,stop])
  echo "supply current over index $at: $&leak nA"
  if leak > leak_worst
    let leak_worst = leak
  end
end
if levels_ok = 1
  echo "edge_max_ns = $&worst"
  echo "leak_max_na = $&leak_worst"
end
.endc
.end
