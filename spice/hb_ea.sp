* Error amplifier

.subckt hb_ea VDD VSS INP INN G IBEA ENI ENB ZERO SENSE SENSEB
* bias from the 10 uA sunk at IBEA
XPB0 IBEA IBEA VDD VDD sg13_lv_pmos w=10u l=1u ng=1        ; reference diode, 10 uA
XPB1 nb1 IBEA VDD VDD sg13_lv_pmos w=10u l=1u ng=1         ; 10 uA into the sink diode
XNB1 nb1 nb1 VSS VSS sg13_lv_nmos w=8u l=2u ng=1           ; sink reference
XPB2 nb2 IBEA VDD VDD sg13_lv_pmos w=5u l=1u ng=1          ; 5 uA for the n cascode bias
XNB2 nb2 nb2 VSS VSS sg13_lv_nmos w=1u l=4u ng=1           ; W/L 0.25 keeps the sinks saturated at the boosted 40 uA
XNB3 pb2 nb1 VSS VSS sg13_lv_nmos w=4u l=2u ng=1           ; 5 uA for the p cascode bias
XPB3 pb2 pb2 VDD VDD sg13_lv_pmos w=1u l=4u ng=1           ; W/L 0.25 for the p cascode gate

* input pair, n-well at the common source
XPT  tail IBEA VDD VDD sg13_lv_pmos w=10u l=1u ng=1        ; 10 uA tail
XP1  fa INN tail tail sg13_lv_pmos w=20u l=1u ng=2         ; weak inversion so that VSG fits at VDD 1.08 V
XP2  fb INP tail tail sg13_lv_pmos w=20u l=1u ng=2

* NMOS pair for inputs above the PMOS pair's range, at low codes and after code 0
XPC  nsw nb2 tail tail sg13_lv_pmos w=20u l=1u ng=2         ; steals the tail once the inputs pass VBN2, and holds the tail node up
XND  nsw nsw VSS VSS sg13_lv_nmos w=8u l=2u ng=1
XNT  ntail nsw VSS VSS sg13_lv_nmos w=8u l=2u ng=1          ; the stolen current feeds the NMOS pair
XM1  la INN ntail VSS sg13_lv_nmos w=10u l=1u ng=2          ; drains fold into the mirror sources
XM2  lb INP ntail VSS sg13_lv_nmos w=10u l=1u ng=2

* folded cascode
XN1  fa nb1 VSS VSS sg13_lv_nmos w=8u l=2u ng=1            ; 10 uA sinks, 16 um2 for offset
XN2  fb nb1 VSS VSS sg13_lv_nmos w=8u l=2u ng=1
XN3  ca nb2 fa VSS sg13_lv_nmos w=10u l=0.5u ng=1          ; n cascodes, weak inversion
XN4  o1 nb2 fb VSS sg13_lv_nmos w=10u l=0.5u ng=1
XP3  ca pb2 la VDD sg13_lv_pmos w=10u l=0.5u ng=1          ; p cascodes
XP4  o1 pb2 lb VDD sg13_lv_pmos w=10u l=0.5u ng=1
XP5  la ca VDD VDD sg13_lv_pmos w=8u l=2u ng=1             ; mirror load, 16 um2 for offset
XP6  lb ca VDD VDD sg13_lv_pmos w=8u l=2u ng=1

* output stage, reaches VSS
XPO  G o1 VDD VDD sg13_lv_pmos w=80u l=0.5u ng=8           ; weak inversion at 80 uA keeps o1 mid-rail
XNO  G nb1 VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=8         ; 80 uA sink, saturated down to G 0.1 V

* Miller compensation
XCC  cm G cap_cmim w=73u l=73u                             ; 8 pF sets the full-scale crossover near 6 MHz
XRZ  o1 cm VSS rppd w=0.5u l=4u b=0                        ; about 2 kohm, near 1/gm of the output stage

* slew boost until SENSE
XPS  bt SENSE VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1
XPTB tail IBEA bt VDD sg13_lv_pmos w=10u l=1u ng=1 m=5     ; 50 uA more tail
XNS  bs SENSEB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XN1B fa nb1 bs VSS sg13_lv_nmos w=8u l=2u ng=1 m=3         ; 30 uA more sink each side
XN2B fb nb1 bs VSS sg13_lv_nmos w=8u l=2u ng=1 m=3

* power-down and code 0
XZI  zb ZERO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XZN  zb ZERO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPD0 IBEA ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD1 pb2 ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD2 o1 ENI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPD3 o1 zb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XND1 nb1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XND2 nb2 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNG0 G ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1          ; G to VSS, 15 pF in a few ns
XNG1 G ZERO VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* starting point for the DC solution, which the folded cascode does not find from 0 V
.nodeset v(fa)=0.29 v(fb)=0.29 v(ca)=0.66 v(la)=0.76 v(lb)=0.79 v(tail)=0.9 v(o1)=0.75
.ends
