Stress naming against ngspice
.global vb

* resistive stand-ins for the kit devices
.subckt sg13_lv_nmos d g s b w=1u l=1u
Rds d s 100k
Rgb g b 100k
.ends
.subckt sg13_hv_nmos d g s b w=1u l=0.6u
Rds d s 100k
Rgb g b 100k
.ends

* two levels, with gnd and a global node inside
.subckt leg top ctl
XN top ctl mid gnd sg13_lv_nmos w=1u l=1u
Rmid mid gnd 100k
XH top ctl vb gnd sg13_hv_nmos w=1u l=0.6u
.ends
.subckt pair top ctl
Xleg top ctl leg
.ends

Vb vb 0 0.25
Vtop top 0 pwl(0 0 1n 0 2n 3.3 3n 3.3 4n 0)
Vctl ctl 0 1.2
Xa top ctl pair

.control
set num_threads=1
op
write standin_op.raw
tran 0.1n 5n
write standin_binary.raw
set filetype=ascii
write standin_ascii.raw
.endc
.end
