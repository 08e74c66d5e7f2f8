* Output core

.subckt hb_core VDD VSS R OUT X VCG1 VCG2 VY ENI ENB RNGI RNGB SENSE SENSEB ZERO IBEA GA G
* error amplifier
XEA VDD VSS R INN GA IBEA ENI ENB ZERO SENSE SENSEB hb_ea

* sense input: VY before SENSE, then X
XNY VY SENSEB INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPY VY SENSE INN VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNX X SENSE INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPX X SENSEB INN VDD sg13_lv_pmos w=2u l=0.13u ng=1

* damping between the amplifier inputs
XRD R INN VSS rppd w=0.5u l=92u b=0                             ; about 48 kohm for the amplifier's code-1 noise, carries no current once R = INN

* R held at VSS while disabled
* A code change while EN is low kicks the floating R node through the DAC switches, down to -0.17 V at fast_hot.
XRP R ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1                ; long enough to leak under 1 nA into R when enabled

* reference device
XMR R G VSS VSS sg13_lv_nmos w=5.66u l=0.7u ng=2 m=2           ; two output units, a ratio of 50 to each slice and half the 1/f noise of one

* slices
XS1 OUT X G VCG1 ENI ENB VDD VSS hb_slice
XS2 OUT X G VCG2 RNGI RNGB VDD VSS hb_slice
.ends
