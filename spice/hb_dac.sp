* Binary PMOS current DAC

* One unit, 4 uA at width=4u. The switches are PMOS because an NMOS switch would need its
* gate near R + 0.45 V, above VDD = 1.08 V once R reaches 0.65 V.
.subckt hb_dac_unit vdd vbp vbpc dp dn r dump width=4u length=2u switch=2u
XMS source vbp vdd vdd sg13_lv_pmos w={width} l={length} ng=1 m=1      ; 8 um2 for 0.64 % unit sigma and half the 1/f noise
XMC steer vbpc source vdd sg13_lv_pmos w={1.125*width} l=0.6u ng=1 m=1 ; short, so that VBPC keeps up with VBP on its 10 uA sink
XSR r dn steer vdd sg13_lv_pmos w={switch} l=0.13u ng=1 m=1       ; R side, VSG is at least R when on
XSD dump dp steer vdd sg13_lv_pmos w={switch} l=0.13u ng=1 m=1    ; dump side
.ends

* hb_bias sinks 40 uA from VBP and 10 uA from VBPC while ENI is high.
.subckt hb_dac VDD VBP VBPC DP5 DP4 DP3 DP2 DP1 DP0 DN5 DN4 DN3 DN2 DN1 DN0 R RC DUMP
* reference diode
XMR ref_source VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=10     ; 10 units, 80 um2 against 1/f noise
XMRC VBP VBPC ref_source VDD sg13_lv_pmos w=4.5u l=0.6u ng=1 m=10 ; same cascode, so XMR sees the units' VSD

* cascode bias
XMB1 bias_source VBPC VDD VDD sg13_lv_pmos w=4.5u l=2u ng=1 m=1   ; triode, holds the units' VSD at 0.2 to 0.27 V
XMB2 VBPC VBPC bias_source VDD sg13_lv_pmos w=2.25u l=0.6u ng=1 m=5 ; cascode unit at the same density

* bits
XB5 VDD VBP VBPC DP5 DN5 R DUMP hb_dac_unit m=32
XB4 VDD VBP VBPC DP4 DN4 R DUMP hb_dac_unit m=16
XB3 VDD VBP VBPC DP3 DN3 R DUMP hb_dac_unit m=8
XB2 VDD VBP VBPC DP2 DN2 R DUMP hb_dac_unit m=4
XB1 VDD VBP VBPC DP1 DN1 R DUMP hb_dac_unit m=2
XB0 VDD VBP VBPC DP0 DN0 R DUMP hb_dac_unit m=1

* copy for the VCG replica
* A sixteenth of each unit, 0.25 uA, on the same switch lines. hb_bias runs its replica on RC.
* The switches stay at the kit's smallest width, 0.15 um. The sources are 2.6 um long, because at
* 0.25 um wide and 2 um long they carried 29 % more than their share at typ.
XC5 VDD VBP VBPC DP5 DN5 RC DUMP hb_dac_unit width=0.25u length=2.6u switch=0.15u m=32
XC4 VDD VBP VBPC DP4 DN4 RC DUMP hb_dac_unit width=0.25u length=2.6u switch=0.15u m=16
XC3 VDD VBP VBPC DP3 DN3 RC DUMP hb_dac_unit width=0.25u length=2.6u switch=0.15u m=8
XC2 VDD VBP VBPC DP2 DN2 RC DUMP hb_dac_unit width=0.25u length=2.6u switch=0.15u m=4
XC1 VDD VBP VBPC DP1 DN1 RC DUMP hb_dac_unit width=0.25u length=2.6u switch=0.15u m=2
XC0 VDD VBP VBPC DP0 DN0 RC DUMP hb_dac_unit width=0.25u length=2.6u switch=0.15u m=1
.ends
