* Hubeam cascode-gate switch

.subckt hb_cgsw VLED VDD VSS ENI RNGI VCG VCG1 VCG2 SENSE SENSEB VCGF VBNC VBPD SUPPLYOK BIASEN VMID PARK VY X

* hold while disabled or a supply low
* In the hold, slice-select and clamp stacks the input that switches while the other is off sits at the rail end and is narrow, so its edge couples little into the floating inner node. Equal devices let that node swing 0.15 V past the rail.
XPH1  hold  ENI   VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPH2  hold  SUPPLYOK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNH1  hold  ENI   nhold VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNH2  nhold SUPPLYOK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPE1  enoff ENI   VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNE1  enoff ENI   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* delayed hold
* CASON falls about 5 ns after SENSE, so the EA sense input is back on VY before the gates move.
XPW1  holdn hold  VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNW1  holdn hold  VSS   VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XCW1  holdn VSS   cap_cmim w=8u l=8u m=1
XPW2  holdd holdn VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNW2  holdd holdn VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* CASON timer
* The timer sources keep their gates on VBPD and are switched at the drain. Switching the gates between VBPD and VDD tied the two together while a switch changed over, which fed back through the bias and stalled ngspice's operating point.
XPT1  t1s   VBPD  VDD   VDD sg13_lv_pmos w=4u l=4u ng=1 m=1    ; 1.25 uA from the IREF copy
XCT1S t1s   VSS   cap_cmim w=5u l=5u m=1                        ; holds the source node while the switch is open, so Newton cannot swing it
XST1  t1    hold  t1s   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; its drain charge lifts t1 by about 20 mV at the start
XKT1  t1s   holdn VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; holds the idle source node at VDD, which VBPD's rise at bias-off kicked to 1.54 V
XRT1  t1    hold  VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1  ; resets within 10 ns of hold, so every restart runs the whole delay
XCT1  t1    VSS   cap_cmim w=19.6u l=19.6u m=1                  ; 0.58 pF, 6 % more for the charge XCT1S shares at the start
XPC1  t1b   t1    VDD   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XNC1  t1b   t1    VSS   VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1

* bias hold timer
* t3 follows hold at once and falls slowly after it, so BIASEN keeps the bias on about 90 ns after EN falls, which covers the gate fall.
XPT3  t3    hold  VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDT3  t3    hold  t3d   VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMT3  t3d   VBNC  VSS   VSS sg13_lv_nmos w=2u l=8u ng=1 m=1     ; 5 uA discharge
XCT3D t3d   VSS   cap_cmim w=5u l=5u m=1
XRT3  t3    biasenb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCT3  t3    VSS   cap_cmim w=19.6u l=19.6u m=1                  ; 0.58 pF
XPC3  t3b   t3    VDD   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XNC3  t3b   t3    VSS   VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1

* bias enable
* BIASEN is EN or t3.
XPB1  BIASEN enoff VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPB2  BIASEN t3b  VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNB1  BIASEN enoff nbias VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XNB2  nbias t3b   VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XPB3  biasenb BIASEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNB3  biasenb BIASEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* CASON
XPO1  con1  t1b   VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPO2  cason holdd con1  VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNO1  cason t1b   VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNO2  cason holdd VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPO3  casonb cason VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNO3  casonb cason VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* SENSE timer, starts at CASON
XPT2  t2s   VBPD  VDD   VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XCT2S t2s   VSS   cap_cmim w=5u l=5u m=1
XST2  t2    casonb t2s  VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XKT2  t2s   cason VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XRT2  t2    hold  VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCT2  t2    VSS   cap_cmim w=18.3u l=18.3u m=1                  ; 0.50 pF, 9 % more for the charge XCT2S shares at the start
XPS1  t2b   t2    VDD   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XNS1  t2b   t2    VSS   VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1

* SENSE outputs
XPS2  sns1  t2b   VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPS3  SENSE hold  sns1  VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNS2  SENSE t2b   VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNS3  SENSE hold  VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPS4  SENSEB SENSE VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNS4  SENSEB SENSE VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* boost timer, starts at SENSE
* The boost loop is AC-coupled and remembers X as it is when the loop closes. SENSE can come while
* the gates still rise, so the loop closes 150 to 200 ns later, once X has settled.
XPT4  t4s   VBPD  VDD   VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XCT4S t4s   VSS   cap_cmim w=5u l=5u m=1
XST4  t4    SENSEB t4s  VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XKT4  t4s   SENSE VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XRT4  t4    SENSEB VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCT4  t4    VSS   cap_cmim w=18.3u l=18.3u m=1
XPK1  t4b   t4    VDD   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XNK1  t4b   t4    VSS   VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XPK2  boost t4b   VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNK2  boost t4b   VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPK3  boostb boost VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNK3  boostb boost VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* slice 2 select
XPR1  off2  cason VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPR2  off2  RNGI  VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNR1  off2  cason nsel  VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XNR2  nsel  RNGI  VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPR3  on2   off2  VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNR3  on2   off2  VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* park clamp enables
* The clamps also fire as soon as EN falls. The amplifier drops G at once, X jumps by 0.6 V, and through the cascode's gate capacitance it lifted the gates to 1.64 V during the 5 ns before CASON fell.
XPP1  pdn1  BIASEN VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPP2  pdn1  casonb pp1  VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPP7  pp1   enoff VDD   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNP1  pdn1  casonb npd1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNP7  pdn1  enoff npd1  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNP2  npd1  BIASEN VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPP3  pd1   pdn1  VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNP3  pd1   pdn1  VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPP4  pdn2  BIASEN VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPP5  pdn2  off2  pp2   VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPP8  pp2   enoff VDD   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNP4  pdn2  off2  npd2  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNP8  pdn2  enoff npd2  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNP5  npd2  BIASEN VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPP6  pd2   pdn2  VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNP6  pd2   pdn2  VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* VMID rail
* VMID follows VDD while VDD is up and a third of VLED while it is down, so the hv devices keep their gate-drain voltage under 3 V in either supply order.
XVS   VMID  vsg   VDD   VMID sg13_lv_pmos w=2u l=0.13u ng=1 m=1  ; wells on VMID, so nothing conducts into a dead VDD
XVH   VMID  VDD   vmh   VMID sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; passes the stack only while VDD is down
XVI1  vsg   VDD   VMID  VMID sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XVI2  vsg   VDD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XVP1  vm1   vm1   VLED  VLED sg13_hv_pmos w=0.5u l=1u ng=1 m=1  ; nA diode stack, six over three, never loaded
XVP2  vm2   vm2   vm1   vm1  sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XVP3  vm3   vm3   vm2   vm2  sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XVP4  vm4   vm4   vm3   vm3  sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XVP5  vm5   vm5   vm4   vm4  sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XVP6  vmh   vmh   vm5   vm5  sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XVN1  vmh   vmh   vm6   VSS  sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XVN2  vm6   vm6   vm7   VSS  sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XVN3  vm7   vm7   VSS   VSS  sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XVC1  VLED  vmh   cap_cmim w=47u l=47u m=1                      ; capacitive divider follows VLED ramps, ten times the gate load on VMID
XVC2  vmh   VSS   cap_cmim w=66u l=66u m=1

* follower level shift
XMS   VCGF  VCGF  VCG   VSS sg13_hv_nmos w=50u l=0.6u ng=5 m=1  ; 0.5 uA/um at 25 uA

* follower gate keeper
* VCGF is held one diode below VMID while disabled, otherwise the followers see all of VLED across gate and drain.
XFM   VMID  VMID  VCGF  VSS  sg13_hv_nmos w=1u l=2u ng=1 m=1    ; reverse biased while enabled; weak, its current runs on through XMS into the park

* ripple boost amplifier
* X reaches the amplifier through XCX only, so the boost acts on ripple and leaves the DC level of
* the gates to the replica. Before the boost timer runs out, the reset switches close the amplifier
* on itself and precharge its filter node, so the loop closes on the X of that moment.
XAL   bo    VBPD  VDD   VDD sg13_lv_pmos w=16u l=2u ng=2 m=1    ; 10 uA
XAN   bo    ba    VSS   VSS sg13_lv_nmos w=32u l=4u ng=4 m=1    ; weak inversion, long for gain at VDS = VGS
XAS   ba    boostb bo   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XAM   bm    boostb bo   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XAD   bo    biasenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; grounds the idle amplifier, which otherwise stalled the DC solution at slow_cold
XRA1  ba    bm    VSS   rhigh w=0.5u l=1690u b=0 m=1           ; 5 Mohm, DC feedback split by XCM so that its Miller copy stays off the input
XRA2  bm    bo    VSS   rhigh w=0.5u l=1690u b=0 m=1
XCM   bm    VSS   cap_cmim w=26u l=26u m=1
XCX   X     ba    cap_cmim w=36u l=36u m=1                      ; 2 pF against about 1.2 pF on ba with the Miller part of XAN
XCO   bo    VSS   cap_cmim w=10u l=10u m=1                      ; 0.15 pF, about 45 degrees in the boost loop at typ and slow_cold

* follower gate, boosted
* gb follows VCGF through XGS until the boost timer runs out and through XRG from then on. XGS's
* gate swings between 0 V and VCGF by a latch that takes no static current. Pulling that gate up to
* VLED put VLED's ripple onto gb through XGS's overlap and doubled the LED ripple at 2 MHz.
XRG   VCGF  gb    VSS   rhigh w=0.5u l=1690u b=0 m=1           ; 5 Mohm, with XCG a 30 kHz high pass
XCGF  VCGF  VSS   cap_cmim w=26u l=26u m=1                      ; 1 pF absorbs the latch's charge when XGS opens
XCG   bo    gb    cap_cmim w=26u l=26u m=1                      ; 1 pF, ten times the rest of gb
XGS   gb    sw    VCGF  VCGF sg13_hv_pmos w=4u l=0.6u ng=1 m=1
XWU1  sw    swb   VCGF  VCGF sg13_hv_pmos w=0.5u l=1u ng=1 m=1  ; weak, so the pull-downs win
XWU2  swb   sw    VCGF  VCGF sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XWC   sw    VMID  swc   VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XWE   swc   ENI   swn   VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XWS   swn   boostb VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XWD   swb   VMID  swd   VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XWR   swd   rstn  VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPN1  rstn  ENI   VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPN2  rstn  boostb VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNN1  rstn  ENI   rsn   VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNN2  rsn   boostb VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* slice 1 level shifter
XLS1  ls1   ls1   VLED  VLED sg13_hv_pmos w=2u l=1u ng=1 m=1    ; rail about 0.8 V below VLED at 2.5 uA
XLC1  ls1   VMID  lsc1  VSS sg13_hv_nmos w=40u l=0.6u ng=4 m=1  ; gate on VMID bounds VGD and the lv drain
XLE1  lsc1  cason lsn1  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XLN1  lsn1  VBNC  VSS   VSS sg13_lv_nmos w=1u l=8u ng=1 m=1     ; 2.5 uA, half the VBNC cell
XLB1  lb1   lb1   VLED  VLED sg13_hv_pmos w=2u l=1u ng=1 m=1
XRB1  VLED  lb1   VSS   rhigh w=0.5u l=676u b=0 m=1          ; 2 Mohm pins lb1 to VLED while both branches are off, so the DC solution never rests on leakage
XLD1  lb1   VMID  lbc1  VSS sg13_hv_nmos w=40u l=0.6u ng=4 m=1
XLF1  lbc1  casonb lbn1  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XLM1  lbn1  VBNC  VSS   VSS sg13_lv_nmos w=2u l=8u ng=1 m=1
XLU1  ls1   lb1   VLED  VLED sg13_hv_pmos w=0.5u l=4u ng=1 m=1  ; holds the slew source off before CASON; weak, a strong one stalls the DC solution

* slice 1 rise boost
* A second sink joins the level shifter from CASON until SENSE, so the slew source runs at twice
* its standing current only while the gate rises.
XLR1  lsn1  SENSEB lsr1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1  ; minimum switch
XLQ1  lsr1  VBNC  VSS   VSS sg13_lv_nmos w=1u l=8u ng=1 m=1     ; 2.5 uA
XCR1  lsr1  VSS   cap_cmim w=5u l=5u m=1                        ; holds the node while the switch is open, so Newton cannot swing it

* slice 1 hold while disabled
* With the bias off, ls1, fs1 and lsn1 had no DC path but leakage. These paths carry nothing
* while disabled. fs1 goes to VMID, which keeps the slew source's gate-drain voltage at VLED - VMID.
XRL1  VLED  ls1   VSS   rhigh w=0.5u l=3380u b=0 m=1         ; 10 Mohm, takes 3 % of the level shifter's current
XRS1  fs1   VMID  VSS   rhigh w=0.5u l=3380u b=0 m=1         ; 10 Mohm, takes 0.4 % of the slew current
XLK1  lsn1  biasenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum, holds a node only

* slice 1 gate drive
XPF1  fs1   ls1   VLED  VLED sg13_hv_pmos w=2u l=1u ng=1 m=9    ; 22.5 uA, 7.5 uA over the follower bias, 45 uA while the gate rises
XFC1  fd1   VMID  fs1   VLED sg13_hv_pmos w=14u l=0.6u ng=2 m=1 ; gate on VMID keeps the slew source's VGD under 3 V
XCF1  fs1   VLED  cap_cmim w=5u l=5u m=1                        ; holds the slew source's drain while its cascode is off
* The clamp holds the follower's drain one VSG above its source and takes the slew current the
* follower does not need, so the drain no longer follows VLED. XRK1 gives the drain a DC path
* while the slice is off, where it otherwise rested on leakage and stalled the DC solution.
XKC1  VSS   VCG1  fd1   fd1 sg13_hv_pmos w=10u l=0.6u ng=1 m=1
XRK1  fd1   VCG1  VSS   rhigh w=0.5u l=1690u b=0 m=1
XMF1  fd1   gb    VCG1  VSS sg13_hv_nmos w=36u l=0.6u ng=4 m=1  ; 0.42 uA/um, below the level shift's density to offset its smaller VDS; hb_bias sets VCGF for this density
XBC1  VCG1  cason bn1   VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=1
XBN1  bn1   VBNC  VSS   VSS sg13_lv_nmos w=6u l=8u ng=1 m=1     ; 15 uA, keeps the gate pole above the boost loop's crossover

* slice 1 park
* While the bias runs, an off gate is pulled to VY, below PARK at every corner, so that it meets PARK from below once the bias stops.
XPW1  VCG1  pd1   VY    VSS sg13_hv_nmos w=40u l=0.6u ng=2 m=1  ; the falling edge
XPG1  VCG1  biasenb PARK  VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1   ; holds the gate on PARK while the bias is off
XHP11 hp11  hp11  VLED  VLED sg13_hv_pmos w=0.5u l=8u ng=1 m=1  ; VLED-only hold near VLED/4, six diodes over two, long so that little reaches the park at 85 C
XHP12 hp12  hp12  hp11  hp11 sg13_hv_pmos w=0.5u l=8u ng=1 m=1
XHP13 hp13  hp13  hp12  hp12 sg13_hv_pmos w=0.5u l=8u ng=1 m=1
XHP14 hp14  hp14  hp13  hp13 sg13_hv_pmos w=0.5u l=8u ng=1 m=1
XHP15 hp15  hp15  hp14  hp14 sg13_hv_pmos w=0.5u l=8u ng=1 m=1
XHP16 VCG1  VCG1  hp15  hp15 sg13_hv_pmos w=0.5u l=8u ng=1 m=1
XHN11 VCG1  VCG1  hn1   VSS sg13_hv_nmos w=0.5u l=8u ng=1 m=1
XHN12 hn1   hn1   VSS   VSS sg13_hv_nmos w=0.5u l=8u ng=1 m=1

* slice 2 level shifter
XLS2  ls2   ls2   VLED  VLED sg13_hv_pmos w=2u l=1u ng=1 m=1
XLC2  ls2   VMID  lsc2  VSS sg13_hv_nmos w=40u l=0.6u ng=4 m=1
XLE2  lsc2  on2   lsn2  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XLN2  lsn2  VBNC  VSS   VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XLB2  lb2   lb2   VLED  VLED sg13_hv_pmos w=2u l=1u ng=1 m=1
XRB2  VLED  lb2   VSS   rhigh w=0.5u l=676u b=0 m=1
XLD2  lb2   VMID  lbc2  VSS sg13_hv_nmos w=40u l=0.6u ng=4 m=1
XLF2  lbc2  off2  lbn2  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XLM2  lbn2  VBNC  VSS   VSS sg13_lv_nmos w=2u l=8u ng=1 m=1
XLU2  ls2   lb2   VLED  VLED sg13_hv_pmos w=0.5u l=4u ng=1 m=1

* slice 2 rise boost
XLR2  lsn2  SENSEB lsr2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XLQ2  lsr2  VBNC  VSS   VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XCR2  lsr2  VSS   cap_cmim w=5u l=5u m=1

* slice 2 hold while disabled
XRL2  VLED  ls2   VSS   rhigh w=0.5u l=3380u b=0 m=1
XRS2  fs2   VMID  VSS   rhigh w=0.5u l=3380u b=0 m=1
XLK2  lsn2  biasenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* slice 2 gate drive
XPF2  fs2   ls2   VLED  VLED sg13_hv_pmos w=2u l=1u ng=1 m=9
XFC2  fd2   VMID  fs2   VLED sg13_hv_pmos w=14u l=0.6u ng=2 m=1
XCF2  fs2   VLED  cap_cmim w=5u l=5u m=1
XKC2  VSS   VCG2  fd2   fd2 sg13_hv_pmos w=10u l=0.6u ng=1 m=1
XRK2  fd2   VCG2  VSS   rhigh w=0.5u l=1690u b=0 m=1
XMF2  fd2   gb    VCG2  VSS sg13_hv_nmos w=36u l=0.6u ng=4 m=1
XBC2  VCG2  on2   bn2   VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=1
XBN2  bn2   VBNC  VSS   VSS sg13_lv_nmos w=6u l=8u ng=1 m=1

* slice 2 park
* While the bias runs, an off gate is pulled to VY, below PARK at every corner, so that it meets PARK from below once the bias stops.
XPW2  VCG2  pd2   VY    VSS sg13_hv_nmos w=40u l=0.6u ng=2 m=1  ; the falling edge
XPG2  VCG2  biasenb PARK  VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1   ; holds the gate on PARK while the bias is off
XHP21 hp21  hp21  VLED  VLED sg13_hv_pmos w=0.5u l=8u ng=1 m=1
XHP22 hp22  hp22  hp21  hp21 sg13_hv_pmos w=0.5u l=8u ng=1 m=1
XHP23 hp23  hp23  hp22  hp22 sg13_hv_pmos w=0.5u l=8u ng=1 m=1
XHP24 hp24  hp24  hp23  hp23 sg13_hv_pmos w=0.5u l=8u ng=1 m=1
XHP25 hp25  hp25  hp24  hp24 sg13_hv_pmos w=0.5u l=8u ng=1 m=1
XHP26 VCG2  VCG2  hp25  hp25 sg13_hv_pmos w=0.5u l=8u ng=1 m=1
XHN21 VCG2  VCG2  hn2   VSS sg13_hv_nmos w=0.5u l=8u ng=1 m=1
XHN22 hn2   hn2   VSS   VSS sg13_hv_nmos w=0.5u l=8u ng=1 m=1

* starting point for the DC solution
* vmh hangs on nA diodes. From 0 V, Newton found no disabled solution at slow_cold with code 0.
.nodeset v(vmh)=0.7
.ends
