Stress two-level hierarchy
.lib /nowhere/cornerMOSlv.lib mos_tt
.include cells.spice
.param vdd=1.2
.option method=gear

* supplies and pins
Vdd vdd 0 {vdd}
Vled VLED 0 3.3
Vgate gate 0 0.95
Rout out vled 1k   ; feed

* device under test
XDUT VLED vdd gate
+ out 0 outer
XMT gate gate vdd vdd sg13_lv_pmos w = 2u l = {2 * 0.5u}   ; keeper
XRT out 0 0 rppd w=1u l=10u

.control
set num_threads=1
tran 1n 2n
xdut_not_an_instance
.endc
.end
XLATE out out out out no_such_cell
