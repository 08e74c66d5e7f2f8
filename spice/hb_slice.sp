* Output slice

.subckt hb_slice OUT X G VCGK SEL SELB VDD VSS
* gate switch to G or VSS
XNSW G SEL GS VSS sg13_lv_nmos w=20u l=0.13u ng=4            ; passes G near 0.1 to 0.4 V
XPSW G SELB GS VDD sg13_lv_pmos w=40u l=0.13u ng=8          ; passes G above 0.4 V
XNOF GS SELB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1          ; deselected gate to VSS

* output devices, 100 units
XMO X GS VSS VSS sg13_lv_nmos w=5.66u l=0.7u ng=2 m=100      ; 4 um2 and 8 squares a unit as MREF, 12.6 mA at VDS 0.225 V

* hv cascode
XMC OUT VCGK X VSS sg13_hv_nmos w=1000u l=0.6u ng=50         ; 20 um fingers at half the former width, to halve the off leakage
.ends
