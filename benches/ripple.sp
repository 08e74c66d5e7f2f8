LED-current ripple from VLED

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

Xdut vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out hubeam
.include benches/led.sp

* code 63, high range, enabled at 0.1 us
Vd5s d5s 0 {vdd}
Vd4s d4s 0 {vdd}
Vd3s d3s 0 {vdd}
Vd2s d2s 0 {vdd}
Vd1s d1s 0 {vdd}
Vd0s d0s 0 {vdd}
Vrngs rngs 0 {vdd}
Vens ens 0 pwl(0 0 0.1u 0 0.101u {vdd})

* 100 mV peak to peak on VLED, which also feeds the LED, in two segments of sine that each
* start and end at a zero
* The centre sits 50 mV below 3.6 V at the top of the supply range, so that the peak stays in it.
.param vcentre={min(vled, 3.55)} fa=100k fb=1meg t1=2.5u t2=72.5u t3=72.5u
Vdd vdd 0 {vdd}
Bled vled 0 v={vcentre} + 50m*(sin(2*pi*fa*(time-t1))*u(time-t1)*u(t2-time)
+ + sin(2*pi*fb*(time-t2))*u(time-t2)*u(t3-time))
Xled vled out led_ppg

* The burst of Vtick corners holds the step to 2.5 ns through the enable sequence, where the
* CASON and SENSE timers switch. The flat top matters: ngspice sets no breakpoints at the
* corners of a pulse of zero width.
Vtick tick 0 pulse(0 1 0.1u 2.5n 2.5n 2.5n 10n 100)

.control
set num_threads=1
let worst = 0

* Take the first operating point from a 4 us power-up in steps of at most 2 ns. At slow_cold
* Newton, gmin stepping and source stepping all fail on the disabled circuit.
optran 0 0 0 2n 4u 0

* 100 kHz, then 1 and 2 MHz
* Each frequency gets two periods or 2 us, whichever is longer, to settle, then five periods
* are read. The step is held to a 50th of the shortest period: with 100 ns at 2 MHz, ngspice's
* own step control read 7 % more peak to peak.
tran 1n 72.5u 0 200n
let iled = i(v.xled.vlight)
let period = 10u
let from = 2.5u + 2*period
let to = from + 5*period
let pp = -1
meas tran pp pp iled from=$&from to=$&to > /dev/null
meas tran average avg iled from=$&from to=$&to > /dev/null
if pp < 0
  echo "ripple.sp: no peak to peak at 100 kHz"
  quit 1
end
let percent = pp/25.2e-3*100
echo "100 kHz: $&pp A peak to peak on $&average A, $&percent %"
if percent > worst
  let worst = percent
end
destroy all

alterparam fa=1meg
alterparam fb=2meg
alterparam t2=9.5u
alterparam t3=14u
reset
tran 1n 14u 0 10n
let iled = i(v.xled.vlight)
let period = 1u
let from = 2.5u + 2u
let to = from + 5*period
let pp = -1
meas tran pp pp iled from=$&from to=$&to > /dev/null
meas tran average avg iled from=$&from to=$&to > /dev/null
if pp < 0
  echo "ripple.sp: no peak to peak at 1 MHz"
  quit 1
end
let percent = pp/25.2e-3*100
echo "1 MHz: $&pp A peak to peak on $&average A, $&percent %"
if percent > worst
  let worst = percent
end
let period = 0.5u
let from = 9.5u + 2u
let to = from + 5*period
let pp = -1
meas tran pp pp iled from=$&from to=$&to > /dev/null
meas tran average avg iled from=$&from to=$&to > /dev/null
if pp < 0
  echo "ripple.sp: no peak to peak at 2 MHz"
  quit 1
end
let percent = pp/25.2e-3*100
echo "2 MHz: $&pp A peak to peak on $&average A, $&percent %"
if percent > worst
  let worst = percent
end
echo "ripple_pct = $&worst"
.endc
.end
