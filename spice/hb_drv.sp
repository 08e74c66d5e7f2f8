* Core-domain input buffers

.subckt hb_drv_inv in out vdd vss wn=0.15u wp=0.4u
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1     ; shortest L leaks least on this NMOS
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.3u ng=1 m=1      ; 0.3 um cuts PMOS leakage eight times
.ends

* NOR2 with no stack node. The PMOS takes its source from bl, a complement of b that switches
* no later than b, so no node is ever left floating at a rail where an input edge could couple
* it past VDD or below VSS.
.subckt hb_drv_nor2 a b bl out vdd vss
XMN1 out a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN2 out b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP out a bl vdd sg13_lv_pmos w=0.4u l=0.3u ng=1 m=1         ; small channel, small kick into bl as it turns off
.ends

.subckt hb_drv VDD VSS EN RNG D5 D4 D3 D2 D1 D0 ENI ENB RNGI RNGB DP5 DP4 DP3 DP2 DP1 DP0 DN5 DN4 DN3 DN2 DN1 DN0 ZERO
* enable, low at code 0, and range, 1 pF loads
* Code 0 turns everything off as EN low does, so the next code starts the whole enable sequence.
* With the sense input left on X at code 0, X rose above the amplifier's input range and the
* loop stayed dead after it at slow_cold.
XE1 EN en_inv VDD VSS hb_drv_inv
XE2 zero_int en_inv EN en_act VDD VSS hb_drv_nor2              ; EN is the earlier complement of en_inv
XE3 en_act act_inv VDD VSS hb_drv_inv
XE4 act_inv act_buf VDD VSS hb_drv_inv
XE5 act_inv ENI VDD VSS hb_drv_inv wn=1.2u wp=5u            ; 1 pF in about 3 ns at typ
XE6 act_buf ENB VDD VSS hb_drv_inv wn=1.2u wp=5u

* Range follows RNG only while the output is on. A range edge while EN was low switched slice 2's
* gate switches, and their charge turned its units on for a moment: 2.5 uA more into OUT at fast_hot.
XR1 RNG rng_inv VDD VSS hb_drv_inv
XR2 rng_inv act_inv act_buf rng_act VDD VSS hb_drv_nor2      ; RNG and the internal enable
XR5 rng_act rng_act_inv VDD VSS hb_drv_inv
XR3 rng_act_inv RNGI VDD VSS hb_drv_inv wn=1.2u wp=5u
XR4 rng_act RNGB VDD VSS hb_drv_inv wn=1.2u wp=5u

* code bits into the DAC switch gates
XD51 D5 d5_inv VDD VSS hb_drv_inv
XD52 d5_inv d5_buf VDD VSS hb_drv_inv
XD53 d5_inv DP5 VDD VSS hb_drv_inv wn=0.3u wp=0.8u          ; 0.4 ns into the 32 switch gates of the MSB
XD54 d5_buf DN5 VDD VSS hb_drv_inv wn=0.3u wp=0.8u
XD41 D4 d4_inv VDD VSS hb_drv_inv
XD42 d4_inv d4_buf VDD VSS hb_drv_inv
XD43 d4_inv DP4 VDD VSS hb_drv_inv wn=0.3u wp=0.8u
XD44 d4_buf DN4 VDD VSS hb_drv_inv wn=0.3u wp=0.8u
XD31 D3 d3_inv VDD VSS hb_drv_inv
XD32 d3_inv d3_buf VDD VSS hb_drv_inv
XD33 d3_inv DP3 VDD VSS hb_drv_inv wn=0.3u wp=0.8u
XD34 d3_buf DN3 VDD VSS hb_drv_inv wn=0.3u wp=0.8u
XD21 D2 d2_inv VDD VSS hb_drv_inv
XD22 d2_inv d2_buf VDD VSS hb_drv_inv
XD23 d2_inv DP2 VDD VSS hb_drv_inv wn=0.3u wp=0.8u
XD24 d2_buf DN2 VDD VSS hb_drv_inv wn=0.3u wp=0.8u
XD11 D1 d1_inv VDD VSS hb_drv_inv
XD12 d1_inv d1_buf VDD VSS hb_drv_inv
XD13 d1_inv DP1 VDD VSS hb_drv_inv wn=0.3u wp=0.8u
XD14 d1_buf DN1 VDD VSS hb_drv_inv wn=0.3u wp=0.8u
XD01 D0 d0_inv VDD VSS hb_drv_inv
XD02 d0_inv d0_buf VDD VSS hb_drv_inv
XD03 d0_inv DP0 VDD VSS hb_drv_inv wn=0.3u wp=0.8u
XD04 d0_buf DN0 VDD VSS hb_drv_inv wn=0.3u wp=0.8u

* all code bits low, in pairs and then together
XZ1 d5_buf d4_buf d4_inv zero54 VDD VSS hb_drv_nor2
XZ2 d3_buf d2_buf d2_inv zero32 VDD VSS hb_drv_nor2
XZ3 d1_buf d0_buf d0_inv zero10 VDD VSS hb_drv_nor2
XZ4 zero54 set54 VDD VSS hb_drv_inv
XZ5 zero32 set32 VDD VSS hb_drv_inv
XZ6 zero10 set10 VDD VSS hb_drv_inv
XZ7 set32 set10 zero10 zero30 VDD VSS hb_drv_nor2
XZ8 zero30 set30 VDD VSS hb_drv_inv
XZ9 set54 set30 zero30 zero_int VDD VSS hb_drv_nor2
XZ10 zero_int zero_inv VDD VSS hb_drv_inv
XZ11 zero_inv ZERO VDD VSS hb_drv_inv wn=1.2u wp=5u

* Load each small node of the ZERO path with 13 fF. Without it, Miller and channel kicks
* on these 1 to 2 fF nodes reach 150 to 220 mV past the rails; with it they stay under 40 mV.
XC1 zero54 VSS cap_cmim w=3u l=3u m=1
XC2 zero32 VSS cap_cmim w=3u l=3u m=1
XC3 zero10 VSS cap_cmim w=3u l=3u m=1
XC4 set54 VSS cap_cmim w=3u l=3u m=1
XC5 set32 VSS cap_cmim w=3u l=3u m=1
XC6 set10 VSS cap_cmim w=3u l=3u m=1
XC7 zero30 VSS cap_cmim w=3u l=3u m=1
XC8 set30 VSS cap_cmim w=3u l=3u m=1
XC9 zero_int VSS cap_cmim w=3u l=3u m=1
XC10 en_act VSS cap_cmim w=3u l=3u m=1
XC11 rng_act VSS cap_cmim w=3u l=3u m=1
.ends
