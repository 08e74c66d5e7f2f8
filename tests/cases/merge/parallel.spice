* test netlist, extracted style
.subckt core A B G VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X1 A G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 VSS G A VSS sg13_lv_nmos ad=1p pd=4u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X3 A G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.5u pre_layout=0
X4 B G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 A G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=1p ps=4u w=4u l=0.5u pre_layout=0
X6 A B cap_cmim l=10u w=10u
C0 A VSS 1.5f
.ends
