Linearity over all codes

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

Xdut vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out hubeam

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* EN high, codes 63 down to 1 from the pin file, range set below
Vens ens 0 {vdd}
Vrngs rngs 0 0
.include benches/linearity_pins.sp
Vtstart tstart 0 {tstart}
Vdwell dwell 0 {dwell}
.csparam stop_time = {tstop}

* OUT at 0.6 V through 1 ohm
Vout outs 0 0.6
Rout outs out 1

.control
set num_threads=1

* Each range starts from its operating point at code 63, which the transient finds by a 4 us
* power-up in steps of at most 2 ns, and steps down to code 1 with EN high. The relative
* tolerance is 1e-3 in this bench. It read the same currents as 1e-4 to 0.01 % in a third of
* the time, and it stopped earlier versions only where a timer switched, which the code steps
* never make it do.
option reltol=1e-3
optran 0 0 0 2n 4u 0
foreach range 0 1
  alter Vrngs dc=$range
  tran 1n $&stop_time 0 50n
  let iout = -i(Vout)
  let t0 = v(tstart)[0]
  let dw = v(dwell)[0]

  * current at the end of each step
  * The step grows to 50 ns once a code has settled, so a window average may hold one point.
  let current = vector(64)
  let code = 63
  while code > 0
    let step_end = t0 + (64 - code)*dw - 1n
    let settled = 0
    meas tran settled find iout at=$&step_end > /dev/null
    let current[code] = settled
    let code = code - 1
  end
  let top = current[63]
  let bottom = current[1]
  echo "range $range: code 63 $&top A, code 1 $&bottom A"

  * keep the currents where the next runs leave them alone
  set steps = $curplot
  setplot const
  let current{$range} = {$steps}.current
end

* code 0 from the operating point with every code pin low
* hb_drv gates the range with its internal enable, so code 0 is the same in both ranges.
alter @vd5s[pwl] = [ 0 0 ]
alter @vd4s[pwl] = [ 0 0 ]
alter @vd3s[pwl] = [ 0 0 ]
alter @vd2s[pwl] = [ 0 0 ]
alter @vd1s[pwl] = [ 0 0 ]
alter @vd0s[pwl] = [ 0 0 ]
echo "code ilo ihi" > linearity.txt
op
let off = -i(Vout)
set zero = $curplot
setplot const
let current0[0] = {$zero}.off
let current1[0] = {$zero}.off
let code = 0
while code < 64
  let low = current0[code]
  let high = current1[code]
  echo "$&code $&low $&high" >> linearity.txt
  let code = code + 1
end
echo "written linearity.txt"
.endc
.end
