Pulse sequence of the whole circuit

.include spice/hb_core.sp
.include spice/hubeam.sp
.include benches/pins.sp

Xdut vdd vled 0 iref en rng d5 d4 d3 d2 d1 d0 out hubeam
.include benches/led.sp

* hubeam_ctrl with its clock and inputs, driving the pins through dac_bridge
.include benches/sequence_pins.sp

* supplies, the LED battery apart from the chip's VLED pin
Vdd vdd 0 {vdd}
Vled vled 0 {vled}
Vbat bat 0 {vled}
Xled bat kled led_ppg
Vcath kled out 0

* The step may grow to 20 ns. The pin file's bursts hold it near 2.5 ns through every enable
* sequence and turn-off, where the timers inside hb_cgsw switch and the edges are measured.
.tran 0.5n {tstop} 0 2.5n

.control
set num_threads=1

* XSPICE devices make ngspice cut trtol from 7 to 1 for the whole circuit, which made this run
* a third longer. xtrtol keeps the step control of the benches with PWL pins.
set xtrtol=7

save v(en) i(v.xled.vlight) i(Vcath)
run
let iled = i(v.xled.vlight)
let iout = i(Vcath)
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata sequence.txt iled iout en
echo "written sequence.txt"
.endc
.end
