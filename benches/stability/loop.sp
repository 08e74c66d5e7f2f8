Stability bench: loop gain at the DC operating point

.include circuit.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Newton alone from the node voltages of case.sp: no gmin or source stepping and no power-up,
* so a case that does not converge stops here rather than settling for a transient's end.
optran 1 0 0 0 4u 0
op
set filetype=ascii
write dcop.raw

* voltage injection
alter @Vinj[acmag] = 1
alter @Iinj[acmag] = 0
ac dec 20 1 1g
let vx = v(ga)
let vy = v(g)
set first = $curplot

* current injection, then Middlebrook's general loop gain
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 20 1 1g
let iy = -i(Vinj)
let tv = -{$first}.vx/{$first}.vy
let ti = (1 - iy)/iy
let tl = (tv*ti - 1)/(tv + ti + 2)
let tre = real(tl)
let tim = imag(tl)
wrdata loop.txt tre tim
.endc
.end
