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
* XPT is 8 by 1.15 um because at 7 by 1 um the enable bench found no operating point
* while disabled at slow_cold.
XPT  tail IBEA VDD VDD sg13_lv_pmos w=8u l=1.15u ng=1      ; 7 uA tail, since the pair's gm sets the code-1 crossover
XP1  fa INN tail tail sg13_lv_pmos w=56u l=0.7u ng=4       ; weak inversion for VDD 1.08 V, 39 um2 for 1/f noise
XP2  fb INP tail tail sg13_lv_pmos w=56u l=0.7u ng=4

* NMOS pair for inputs above the PMOS pair's range, at low codes and after code 0
XPC  nsw nb2 tail tail sg13_lv_pmos w=20u l=1u ng=2         ; steals the tail once the inputs pass VBN2, and holds the tail node up
XND  nsw nsw VSS VSS sg13_lv_nmos w=8u l=2u ng=1
XNT  ntail nsw VSS VSS sg13_lv_nmos w=8u l=2u ng=1          ; the stolen current feeds the NMOS pair
XM1  la INN ntail VSS sg13_lv_nmos w=10u l=1u ng=2          ; drains fold into the mirror sources
XM2  lb INP ntail VSS sg13_lv_nmos w=10u l=1u ng=2

* folded cascode
XN1  fa nb1 VSS VSS sg13_lv_nmos w=18u l=8u ng=1           ; 10 uA, L 8 for 1/f noise, W/L 2.25 for XNB1's current at L 8
XN2  fb nb1 VSS VSS sg13_lv_nmos w=18u l=8u ng=1
XN3  ca nb2 fa VSS sg13_lv_nmos w=10u l=0.5u ng=1          ; n cascodes, weak inversion
XN4  o1 nb2 fb VSS sg13_lv_nmos w=10u l=0.5u ng=1
XP3  ca pb2 la VDD sg13_lv_pmos w=10u l=0.5u ng=1          ; p cascodes
XP4  o1 pb2 lb VDD sg13_lv_pmos w=10u l=0.5u ng=1
XP5  la ca VDD VDD sg13_lv_pmos w=16u l=4u ng=1            ; mirror load, 64 um2 for 1/f noise, held down by the code-1 margin
XP6  lb ca VDD VDD sg13_lv_pmos w=16u l=4u ng=1

* output stage, reaches VSS
XPO  G o1 VDD VDD sg13_lv_pmos w=80u l=0.5u ng=8           ; weak inversion at 80 uA keeps o1 mid-rail
XNO  G nb1 VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=8         ; 80 uA sink, saturated down to G 0.1 V

* Miller compensation
* The Miller capacitor sets the full-scale crossover, highest at -40 C with VDD 1.32 V and slow
* devices (19 to 22 MHz), and the margin falls as that crossover rises. XRZ puts the zero below the
* code-1 crossover; a longer XRZ moves the zero onto the full-scale crossover.
XCC1 cm G cap_cmim w=63.2u l=63.2u                         ; 12 pF in two halves, each under the kit's largest MIM device
XCC2 cm G cap_cmim w=63.2u l=63.2u
XRZ  o1 cm VSS rppd w=0.5u l=4u b=0                        ; about 2.1 kohm, a zero near 6 MHz

* slew boost until SENSE
* Keep the boost sinks small, because their sources jump at SENSE and kick nb1 through their gates,
* and XNO passes the kick on to G. Sized like the sinks, they kicked nb1 up by 80 mV.
XPS  bt SENSE VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1
XPTB tail IBEA bt VDD sg13_lv_pmos w=10u l=1u ng=1 m=5     ; 50 uA more tail
XNS  bs SENSEB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XN1B fa nb1 bs VSS sg13_lv_nmos w=8u l=2u ng=1 m=3         ; 30 uA more sink each side, at the sinks' current density
XN2B fb nb1 bs VSS sg13_lv_nmos w=8u l=2u ng=1 m=3

* Make a start pulse on ENI rising
* ENB resets the delay node within a few ns, so that a short code-0 window still gives a full pulse.
XRDL ENI dl VSS rppd w=0.5u l=115u b=0                     ; 60 kohm into 0.6 pF, 19 to 30 ns over the corners
XCDL dl VSS cap_cmim w=20u l=20u
XNDR dl ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPDI dlb dl VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XNDI dlb dl VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XPN1 pn ENI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPN2 pn dlb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNN1 pn ENI nn VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNN2 nn dlb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPPI pp pn VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XNPI pp pn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPV  vp pn VDD VDD sg13_lv_pmos w=30u l=0.3u ng=2           ; feeds both presets, about 480 uA during the pulse only; L 0.3 leaks a fifth while disabled
XCV  vp VSS cap_cmim w=12u l=12u                           ; 0.2 pF, without it pn's edge kicked vp to -0.15 V through XPV

* Preset o1 to a replica of the output device
* Without it o1 starts at VDD and the first stage must slew it through the Miller capacitor
* before XPO sources into G, so G starts late and R winds up towards VDD. The switches tie the
* capacitor's own plate cm, not o1, because XRZ and the capacitor take 16 ns to follow o1.
XRNB vp nr VSS rppd w=0.5u l=63u b=0                       ; about 20 uA, ready before the bias from IBEA
XNRB nr nr VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1
XSR  rd pp rs VSS sg13_lv_nmos w=8u l=0.13u ng=1            ; stacked on XNR, whose leakage alone drew 0.3 uA through XPR while disabled at fast_hot
XNR  rs nr VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=16     ; 320 uA charges the Miller capacitor within the pulse
XPR  rd rd VDD VDD sg13_lv_pmos w=320u l=0.5u ng=32        ; four times XPO at four times its 80 uA
XSN  cm pp rd VSS sg13_lv_nmos w=8u l=0.13u ng=1           ; wide enough for rd at 0.58 V, ss and -40 C
XSP  cm pn rd VDD sg13_lv_pmos w=16u l=0.13u ng=2
XNG2 G pp VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1           ; holds G while o1 moves, so the Miller capacitor cannot pull it below VSS

* Preset nb1 to a replica of the sink diode
* XPB1 alone took 45 ns to bring nb1 within 10 % even before the sinks grew, and until then
* the first stage has no sinks and drives o1 back up.
XRNK vp nk VSS rppd w=1u l=28u b=0                         ; about 7.3 kohm, 120 uA charges nb1 within 15 ns
XNK  nk nk VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=12        ; 12 copies of XNB1 at 10 uA each
XSK  nb1 pp nk VSS sg13_lv_nmos w=4u l=0.13u ng=1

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
