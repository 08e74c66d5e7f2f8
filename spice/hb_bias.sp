* Hubeam bias

.subckt hb_bias VDD VLED VSS IREF ENI ENB VBP VBPC IBEA VY VCG VCGF VBNC VBPD SUPPLYOK BIASEN VMID PARK RC

* reference diode
XMREF IREF IREF VSS VSS sg13_lv_nmos w=8u l=16u ng=1 m=1   ; 128 um2 against 1/f noise, 10 uA near 0.51 V, stays on while disabled
XCREF IREF VSS cap_cmim w=45u l=45u m=1                     ; 3 pF against the drain-switch kicks

* kick cancel at enable
* The switched copies leave triode as ENI lifts their drains and give back part of their channel
* charge, which lifted IREF by 70 to 110 mV for about 1 us. This MOS capacitor of the same cell
* takes the charge back as ENB turns its channel on, within 2 mV at every corner.
XMCAN ENB IREF ENB VSS sg13_lv_nmos w=7u l=16u ng=1 m=3     ; a third of the switched copies' area

* park level
* The cascode gates sit on PARK while the bias is off. The diode is made of cascode fingers, so an off cascode leaks a fixed multiple of the feed at any corner. The feed is a copy of IREF turned round from VLED, so PARK stays put while VDD ramps and no resistor spread reaches it. It is set for 0.305 V at fast_hot, where an off cascode sees OUT at 3.6 V.
XKP1  npk1 IREF VSS  VSS sg13_lv_nmos w=0.3u l=46u ng=1 m=1  ; two long narrow copies in series, about 70 nA at fast_hot
XKP2  npk2 IREF npk1 VSS sg13_lv_nmos w=0.3u l=46u ng=1 m=1
XCPK  vpk  VMID npk2 VSS sg13_hv_nmos w=5u l=1u ng=1 m=1    ; gate on VMID keeps the lv drains below VDD, wide to leave them 0.25 V when VMID sits at 0.7 V with VDD down
XPPK  vpk  vpk  VLED VLED sg13_hv_pmos w=1u l=2u ng=1 m=1
XMPK  PARK vpk  VLED VLED sg13_hv_pmos w=1u l=2u ng=1 m=6   ; 1:6, about 0.43 uA at fast_hot
XDPK  PARK PARK VSS VSS sg13_hv_nmos w=400u l=0.6u ng=20 m=1 ; cascode fingers

* sinks to the DAC and EA
XMBP  nbp  IREF VSS VSS sg13_lv_nmos w=8u l=16u ng=1 m=4    ; 40 uA into the DAC diode, sets full scale
XSBP  VBP  ENI  nbp VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1 ; minimum L leaks least when off
XMEA  nea  IREF VSS VSS sg13_lv_nmos w=8u l=16u ng=1 m=1    ; 10 uA EA bias
XSEA  IBEA ENI  nea VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPC  npc  IREF VSS VSS sg13_lv_nmos w=8u l=16u ng=1 m=1    ; 10 uA as hb_dac asks
XSPC  VBPC ENI  npc VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* park the DAC diodes at VDD
XUBP  VBP  ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XUPC  VBPC ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* internal enable
* BIASEN comes from hb_cgsw and stays high until the cascode gates are parked, so the park clamp keeps its pull-up through the fall.
XPBE  biasenb BIASEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNBE  biasenb BIASEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* PMOS reference
XMPB  npb  IREF VSS VSS sg13_lv_nmos w=8u l=16u ng=1 m=1    ; 10 uA, same cell as the VLED feed
XSPB  VBPD BIASEN npb VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XPB   VBPD VBPD VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1   ; 32 um2, VSG near 0.65 V
XUPB  VBPD BIASEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* NMOS reference for hb_cgsw
XPBN  VBNC VBPD VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m=1    ; 5 uA
XNBN  VBNC VBNC VSS VSS sg13_lv_nmos w=2u l=8u ng=1 m=1    ; half the reference cell's W/L
XDBN  VBNC biasenb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* VY reference
XPYR  vya  VBPD VDD VDD sg13_lv_pmos w=7.5u l=2u ng=1 m=1  ; 5 uA, where 8 um gave 5.4 uA
XNYR  vya  vya  vyr VSS sg13_lv_nmos w=2u l=1u ng=1 m=1    ; level shift at the follower's density
XRY0  vyr  ry1  VSS rppd w=1u l=19.6u b=0 m=1              ; ten 5.1 kohm segments in series
XRY1  ry1  ry2  VSS rppd w=1u l=19.6u b=0 m=1
XRY2  ry2  ry3  VSS rppd w=1u l=19.6u b=0 m=1
XRY3  ry3  ry4  VSS rppd w=1u l=19.6u b=0 m=1
XRY4  ry4  ry5  VSS rppd w=1u l=19.6u b=0 m=1
XRY5  ry5  ry6  VSS rppd w=1u l=19.6u b=0 m=1
XRY6  ry6  ry7  VSS rppd w=1u l=19.6u b=0 m=1
XRY7  ry7  ry8  VSS rppd w=1u l=19.6u b=0 m=1
XRY8  ry8  ry9  VSS rppd w=1u l=19.6u b=0 m=1
XRY9  ry9  VSS  VSS rppd w=1u l=19.6u b=0 m=1

* VY flipped follower
XPYF  vyd  VBPD VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=2   ; 20 uA, also the largest current VY can source
XNYF  vyd  vya  VY  VSS sg13_lv_nmos w=4u l=1u ng=1 m=2    ; two level shifts at twice the current
XNYS  VY   vyd  VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=2    ; shunt, sinks the 30 uA disturbance
XDYD  vyd  biasenb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDY   VY   biasenb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* VLED reference
XMRP  nrp  IREF VSS VSS sg13_lv_nmos w=4.4u l=16u ng=1 m=1  ; 5 uA for one finger of the VLED mirrors, where 4 um gave 4.6 uA
XSRP  nrs  BIASEN nrp VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCRP  vpr  VMID nrs VSS sg13_hv_nmos w=40u l=0.6u ng=4 m=1  ; gate on VMID bounds VGD and the lv drain, wide for headroom at VLED 2.7 V
XPR   vpr  vpr  VLED VLED sg13_hv_pmos w=4u l=1u ng=1 m=1

* VCG replica
* The replica carries the copy DAC's current, so its density follows the code and the cascodes
* put X near VY before SENSE. A shunt takes the rest of the feed.
XPCG  VCGF vpr  VLED VLED sg13_hv_pmos w=4u l=1u ng=1 m=5  ; 25 uA, 0.5 uA/um in the 50 um level shift of hb_cgsw
XMR   VCG  VCG  vcgs VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1  ; code x 0.25 uA/um
XNRC  RC   RC   VSS  VSS sg13_lv_nmos w=8u l=2u ng=1 m=1   ; copy current in
XNRS  vcgs RC   VSS  VSS sg13_lv_nmos w=8u l=2u ng=1 m=1   ; 1:1 into the replica, saturated at VY up to 16 uA
XDRS  vcgs biasenb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; a path for the stack from VCGF while the bias is off
XSH   VCG  vsh  VSS  VSS sg13_hv_nmos w=20u l=0.6u ng=2 m=1 ; 9 to 25 uA
XCSH  vsh  VCG  cap_cmim w=18u l=18u m=1                    ; 0.5 pF Miller around the shunt

* replica source held at VY
* S on the side whose load drives the output sink, so a high S raises vsh.
XPOT  otail VBPD VDD VDD sg13_lv_pmos w=3.2u l=2u ng=1 m=1 ; 2 uA
XPOA  oa   VY   otail otail sg13_lv_pmos w=8u l=1u ng=1 m=1 ; weak inversion
XPOB  ob   vcgs otail otail sg13_lv_pmos w=8u l=1u ng=1 m=1
XNOA  oa   oa   VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XNOB  ob   ob   VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XNOC  om   oa   VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XPOM  om   om   VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XPON  vsh  om   VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XNON  vsh  ob   VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XDSH  vsh  biasenb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* VDD detector
* okm rises once a copy of the PMOS reference can source twice what an IREF copy sinks, so the delays wait until VDD carries the bias.
XPOK  okm  VBPD VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m=1    ; 5 uA once the reference runs, off while disabled
XMOK  okm  IREF VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1  ; 2.3 uA, more while nsrc is still up, so okm errs low; small, its gate charge pulled okm below VSS as IREF fell
XPO1  okb  okm  VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XNO1  okb  okm  VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XCOK  okm  VSS  cap_cmim w=5u l=5u m=1                     ; 37 fF against the same kick

* VLED detector
* okv falls once one finger of the replica source can push its current up a stack as tall as VCGF, so the delays also wait until VCG is near its level.
XPV   vds  vpr  VLED VLED sg13_hv_pmos w=4u l=1u ng=1 m=1   ; 5 uA, same density as XPCG
XCPV  vd1  VMID vds  VLED sg13_hv_pmos w=2u l=0.6u ng=1 m=1 ; the gate-drive cascode at its density, also keeps the source's gate-drain voltage under 3 V while the stack is dark
XDV1  vd1  vd1  vd2  VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=1 ; the follower level shift at its density
XDV2  vd2  vd2  vd3  VSS sg13_hv_nmos w=0.8u l=0.6u ng=1 m=1 ; the replica diode at its density
XNV   vd3  vd3  VSS  VSS sg13_lv_nmos w=4u l=1u ng=1 m=1   ; stands in for the replica resistor, leaves the stack 50 to 120 mV above VCGF
XNVM  okv  vd3  nvs  VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XSVM  nvs  BIASEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; opens the mirror while disabled, where it leaked 60 nA from VDD at fast_hot
XPVM  okv  VBPD VDD  VDD sg13_lv_pmos w=6.4u l=2u ng=1 m=1 ; 4 uA, trips at 80 % of the stack current
XUV   okv  BIASEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* VDD level detector
* okh falls once a long hv NMOS gated by VDD sinks more than a 1 uA copy of the PMOS reference, at 0.9 to 1 V of VDD.
* The boost reset latch in hb_cgsw pulls down through an hv NMOS on VMID and cannot flip below about 0.75 V at fast_hot, so the sequence must wait for this level. Without it the boost closed on an unreset gb with VDD last.
XPOH  okh  VBPD VDD  VDD sg13_lv_pmos w=1.6u l=2u ng=1 m=1  ; 1 uA
XNOH  okh  VDD  noh  VSS sg13_hv_nmos w=0.5u l=3u ng=1 m=1
XSOH  noh  BIASEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XUOH  okh  BIASEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCOH  okh  VSS  cap_cmim w=5u l=5u m=1                     ; 37 fF, BIASEN's edge kicked okh through XUOH to 1.48 V

* all supplies good
XPO2  oks  okb  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPO4  okt  okh  oks VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPO3  SUPPLYOK okv okt VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNO2  SUPPLYOK okb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNO3  SUPPLYOK okv VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNO4  SUPPLYOK okh VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
