Stability bench: power-up towards the operating point

.include circuit.sp

.control
set num_threads=1

* A power-up from the unpowered state in steps of at most 1.5 ns, the only start from which
* ngspice reaches the enabled circuit (Newton, gmin stepping and source stepping fail from
* zero). Its end is a starting point only: the ripple boost's AC-coupled loop is still moving
* after it, so loop.sp solves the DC operating point by Newton from these node voltages. Its
* length, tpowerup, comes from case.sp.
optran 0 0 0 1.5n $&tpowerup 0
op
set filetype=ascii
write powerup.raw
.endc
.end
