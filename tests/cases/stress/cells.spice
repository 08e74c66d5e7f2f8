* Stress test cells

.subckt inner ctl top bot sub
XN1 top ctl x x sg13_lv_nmos w=1u l=1u
XC1 x bot cap_cmim w=5u l=5u
.ends inner

.subckt outer vl vd g o vs params: size=1
* core and cascodes
Xcore g vd mid vs inner
XHV o g mid vs sg13_hv_nmos w=10u l=0.6u ng=2 m=1
XHP o vd vl vl sg13_hv_pmos w=10u l=0.6u
+ ng=2 $ pull-up
.ends
