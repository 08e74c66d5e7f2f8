* Core-domain input buffers

.subckt hb_drv_inv in out vdd vss wn=0.15u wp=0.4u
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1     ; shortest L leaks least on this NMOS
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.3u ng=1 m=1      ; 0.3 um cuts PMOS leakage eight times
.ends

.subckt hb_drv_nand3 a b c out vdd vss
XMN1 out a n1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMN2 n1 b n2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMN3 n2 c vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP1 out a vdd vdd sg13_lv_pmos w=0.4u l=0.3u ng=1 m=1
XMP2 out b vdd vdd sg13_lv_pmos w=0.4u l=0.3u ng=1 m=1
XMP3 out c vdd vdd sg13_lv_pmos w=0.4u l=0.3u ng=1 m=1
.ends

.subckt hb_drv_nor2 a b out vdd vss
XMN1 out a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN2 out b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP1 out a n1 vdd sg13_lv_pmos w=0.8u l=0.3u ng=1 m=1
XMP2 n1 b vdd vdd sg13_lv_pmos w=0.8u l=0.3u ng=1 m=1
.ends

.subckt hb_drv VDD VSS EN RNG D5 D4 D3 D2 D1 D0 ENI ENB RNGI RNGB DP5 DP4 DP3 DP2 DP1 DP0 DN5 DN4 DN3 DN2 DN1 DN0 ZERO
* enable and range, 1 pF loads
XE1 EN en_inv VDD VSS hb_drv_inv
XE2 en_inv en_buf VDD VSS hb_drv_inv
XE3 en_inv ENI VDD VSS hb_drv_inv wn=1.2u wp=5u             ; 1 pF in about 3 ns at typ
XE4 en_buf ENB VDD VSS hb_drv_inv wn=1.2u wp=5u

XR1 RNG rng_inv VDD VSS hb_drv_inv
XR2 rng_inv rng_buf VDD VSS hb_drv_inv
XR3 rng_inv RNGI VDD VSS hb_drv_inv wn=1.2u wp=5u
XR4 rng_buf RNGB VDD VSS hb_drv_inv wn=1.2u wp=5u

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

* all code bits low
XZ1 d5_inv d4_inv d3_inv upper_set VDD VSS hb_drv_nand3
XZ2 d2_inv d1_inv d0_inv lower_set VDD VSS hb_drv_nand3
XZ3 upper_set lower_set zero_int VDD VSS hb_drv_nor2
XZ4 zero_int zero_inv VDD VSS hb_drv_inv
XZ5 zero_inv ZERO VDD VSS hb_drv_inv wn=1.2u wp=5u
.ends
