Linearity over all codes

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

Xdut vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out hubeam
.include benches/linearity_pins.sp

* supplies
Vdd vdd 0 {vdd}
Vled vled 0 {vled}

* OUT at 0.6 V through 1 ohm
Vout outs 0 0.6
Rout outs out 1

* staircase timing, read back by the control block
Vtstart tstart 0 {tstart}
Vdwell dwell 0 {dwell}
Vrecover recover 0 {recover}

* The step may grow to 20 ns between code steps. Near the timer edges inside hb_cgsw the pin file's
* bursts hold it near 2.5 ns, because a longer step can jump an edge, and ngspice's Newton, with
* no voltage limiting in the MOS model, then diverges.
.tran 1n {tstop} 0 20n

.control
set num_threads=1
run
let iout = -i(Vout)
let t0 = v(tstart)[0]
let dw = v(dwell)[0]
let rec = v(recover)[0]

* mean current over the last 50 ns of each step
echo "code ilo ihi" > linearity.txt
let code = 0
while code < 64
  let lo_end = t0 + (64 - code)*dw - 1n
  let lo_begin = lo_end - 50n
  let hi_end = t0 + (128 - code)*dw + rec - 1n
  let hi_begin = hi_end - 50n
  meas tran ilo avg iout from=$&lo_begin to=$&lo_end > /dev/null
  meas tran ihi avg iout from=$&hi_begin to=$&hi_end > /dev/null
  echo "$&code $&ilo $&ihi" >> linearity.txt
  let ilo = 0
  let ihi = 0
  let code = code + 1
end
echo "written linearity.txt"
.endc
.end
