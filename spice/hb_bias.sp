* Hubeam bias

.subckt hb_bias VDD VLED VSS IREF ENI ENB VBP VBPC IBEA VY VCG VCGF VBNC VBPD VDDOK BIASEN VMID

* reference diode
XMREF IREF IREF VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=1    ; 32 um2 unit, 10 uA near 0.53 V, stays on while disabled
XCREF IREF VSS cap_cmim w=26u l=26u m=1                     ; 1 pF soaks up the switch kicks on the mirror gates

* sinks to the DAC and EA
XMBP  nbp  IREF VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=1    ; 10 uA into the DAC diode, sets full scale
XSBP  VBP  ENI  nbp VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; minimum L leaks least when off
XMEA  nea  IREF VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=1    ; 10 uA EA bias
XSEA  IBEA ENI  nea VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPC  npc  IREF VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=1    ; 10 uA as hb_dac asks, m counts 10 uA cells
XSPC  VBPC ENI  npc VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* park the DAC diodes at VDD
XUBP  VBP  ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XUPC  VBPC ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* internal enable
* BIASEN comes from hb_cgsw and stays high until the cascode gates are parked, so the park clamp keeps its pull-up through the fall.
XPBE  biasenb BIASEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNBE  biasenb BIASEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* PMOS reference
XMPB  npb  IREF VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=1    ; 10 uA, same cell as the VLED feed
XSPB  VBPD BIASEN npb VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XPB   VBPD VBPD VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1   ; 32 um2, VSG near 0.65 V
XUPB  VBPD BIASEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* NMOS reference for hb_cgsw
XPBN  VBNC VBPD VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m=1    ; 5 uA
XNBN  VBNC VBNC VSS VSS sg13_lv_nmos w=2u l=8u ng=1 m=1    ; half the reference cell
XDBN  VBNC biasenb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* VY reference
XPYR  vya  VBPD VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1   ; 10 uA
XNYR  vya  vya  vyr VSS sg13_lv_nmos w=4u l=1u ng=1 m=1    ; level shift at the follower's density
XRY0  vyr  ry1  VSS rppd w=1u l=19.6u b=0 m=1              ; five 5.1 kohm segments in series
XRY1  ry1  ry2  VSS rppd w=1u l=19.6u b=0 m=1
XRY2  ry2  ry3  VSS rppd w=1u l=19.6u b=0 m=1
XRY3  ry3  ry4  VSS rppd w=1u l=19.6u b=0 m=1
XRY4  ry4  VSS  VSS rppd w=1u l=19.6u b=0 m=1

* VY flipped follower
XPYF  vyd  VBPD VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=2   ; 20 uA, also the largest current VY can source
XNYF  vyd  vya  VY  VSS sg13_lv_nmos w=4u l=1u ng=1 m=2    ; two level shifts at twice the current
XNYS  VY   vyd  VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=2    ; shunt, sinks the 30 uA disturbance
XDYD  vyd  biasenb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDY   VY   biasenb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* VLED reference
XMRP  nrp  IREF VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=1    ; 10 uA, tracks the VY current
XSRP  nrs  BIASEN nrp VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCRP  vpr  VMID nrs VSS sg13_hv_nmos w=40u l=0.6u ng=4 m=1  ; gate on VMID bounds VGD and the lv drain, wide for headroom at VLED 2.7 V
XPR   vpr  vpr  VLED VLED sg13_hv_pmos w=4u l=1u ng=1 m=2

* VCG replica
XPCG  VCGF vpr  VLED VLED sg13_hv_pmos w=4u l=1u ng=1 m=5  ; 25 uA through the level-shift diode in hb_cgsw
XMR   VCG  VCG  vcgs VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1 ; cascode density 6.2 uA/um, narrowest finger within 20 mV of its 20 um ones
XRR0  vcgs rr1  VSS rppd w=1u l=19.6u b=0 m=1              ; two VY segments at 2.5 times its current
XRR1  rr1  VSS  VSS rppd w=1u l=19.6u b=0 m=1

* VDD detector
* VDDOK stays low until VDD clears the drop of IREF/4 across 230 kohm plus an inverter threshold, about 0.8 to 1.0 V over corners.
XPOK  okr  ENB  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; off while disabled, weak at low VDD
XROK  okr  okm  VSS rppd w=0.5u l=116u b=3 m=1            ; 230 kohm
XMOK  okm  IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1    ; 2.3 uA, valid as long as IREF flows
XPO1  okb  okm  VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XNO1  okb  okm  VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XPO2  VDDOK okb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNO2  VDDOK okb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
