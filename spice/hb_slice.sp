* Output slice

.subckt hb_slice OUT X G VCGK SEL SELB VDD VSS
* gate switch to G or VSS
XNSW G SEL GS VSS sg13_lv_nmos w=20u l=0.13u ng=4            ; passes G near 0.1 to 0.4 V
XPSW G SELB GS VDD sg13_lv_pmos w=40u l=0.13u ng=8          ; passes G above 0.4 V
XNOF GS SELB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1          ; deselected gate to VSS

* output devices, 100 units
XMO X GS VSS VSS sg13_lv_nmos w=8u l=1u ng=2 m=100           ; 8 um2 unit as MREF, 12.6 mA at VDS 0.225 V with G 0.65 V at slow_hot

* hv cascode
XMC OUT VCGK X VSS sg13_hv_nmos w=2000u l=0.6u ng=100        ; VDSAT near 0.2 V at 12.6 mA slow_cold, saturated at OUT 0.6 V
.ends
