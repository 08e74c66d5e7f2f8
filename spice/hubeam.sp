* Hubeam top level

.subckt hubeam VDD VLED VSS IREF EN RNG D5 D4 D3 D2 D1 D0 OUT
XTOP VDD VLED VSS IREF EN RNG D5 D4 D3 D2 D1 D0 OUT G G hubeam_open
.ends

* the loop opened at the amplifier output, for the stability bench
.subckt hubeam_open VDD VLED VSS IREF EN RNG D5 D4 D3 D2 D1 D0 OUT GA G
XDRV VDD VSS EN RNG D5 D4 D3 D2 D1 D0 ENI ENB RNGI RNGB DP5 DP4 DP3 DP2 DP1 DP0
+ DN5 DN4 DN3 DN2 DN1 DN0 ZERO hb_drv
XBIAS VDD VLED VSS IREF ENI ENB VBP VBPC IBEA VY VCG VCGF VBNC VBPD SUPPLYOK BIASEN VMID PARK RC hb_bias
XDAC VDD VBP VBPC DP5 DP4 DP3 DP2 DP1 DP0 DN5 DN4 DN3 DN2 DN1 DN0 R RC VSS hb_dac
XCGSW VLED VDD VSS ENI RNGI VCG VCG1 VCG2 SENSE SENSEB VCGF VBNC VBPD SUPPLYOK BIASEN VMID PARK VY X hb_cgsw
XCORE VDD VSS R OUT X VCG1 VCG2 VY ENI ENB RNGI RNGB SENSE SENSEB ZERO IBEA GA G hb_core

* estimated loads of the top-level wires between blocks
* The wiring inside hb_core (G and X among it) comes from its extraction.
CWR R VSS 30f
CWRC RC VSS 30f
CWO OUT VSS 500f
CWC1 VCG1 VSS 100f
CWC2 VCG2 VSS 100f
CWY VY VSS 50f
.ends
