Cascode-gate park with VDD at 0 V

* supplies and reference
* VDD is held at 0 V, VLED alone defines the gates
Vdd vdd 0 0
Vled vled 0 {vled}
Vddnominal vddnominal 0 {vdd}
Vss vss 0 0
Vrefsup refsup 0 1.5
Iref refsup iref 10u
Vhalf half 0 0.5
Rref iref half 10meg

* convergence aids: the nA diode stacks leave nodes at fA when cold, and
* the default truncation tolerance stalls at some switching edges
.nodeset v(iref)=0.55
.option rshunt=1e14 trtol=1

* EN and RNG pins, 50 ohm and 1 ns edges
Ven enpin 0 0
Vrng rngpin 0 0
Ren enpin en 50
Rrng rngpin rng 50

* drive stand-in, two inverters a signal as in hb_drv
XDP1 eninv en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDN1 eninv en vss vss sg13_lv_nmos w=1u l=0.13u
XDP2 eni eninv vdd vdd sg13_lv_pmos w=4u l=0.13u
XDN2 eni eninv vss vss sg13_lv_nmos w=2u l=0.13u
XDP3 enb eni vdd vdd sg13_lv_pmos w=4u l=0.13u
XDN3 enb eni vss vss sg13_lv_nmos w=2u l=0.13u
XDP4 rngb rng vdd vdd sg13_lv_pmos w=2u l=0.13u
XDN4 rngb rng vss vss sg13_lv_nmos w=1u l=0.13u
XDP5 rngi rngb vdd vdd sg13_lv_pmos w=2u l=0.13u
XDN5 rngi rngb vss vss sg13_lv_nmos w=1u l=0.13u

* blocks under test
XB vdd vled vss iref eni enb vbp vbpc ibea vy vcg vcgf vbnc vbpd supplyok biasen vmid park rc hb_bias

* the copy DAC's current at code 63 into RC, on with ENI
Brc vdd rc i = 15.75u*min(max(v(eni)/{vdd}, 0), 1)
XC vled vdd vss eni rngi vcg vcg1 vcg2 sense senseb vcgf vbnc vbpd supplyok biasen vmid park vy ks1 hb_cgsw

* DAC and EA diodes, each through a 0 V meter, VBPC as the DAC's cascode-bias pair
Vmbp vdd mbp 0
Vmpc vdd mpc 0
Vmea vdd mea 0
XLBP vbp vbp mbp mbp sg13_lv_pmos w=4u l=2u m=10
XLPB mpb vbpc mpc mpc sg13_lv_pmos w=4.5u l=2u
XLPC vbpc vbpc mpb mpc sg13_lv_pmos w=2.25u l=0.6u m=5
XLEA ibea ibea mea mea sg13_lv_pmos w=10u l=1u

* EA sense input on VY: switch, 0.3 pF and 10 kohm to R
XSW vy senseb inn vss sg13_lv_nmos w=2u l=0.13u
XCI inn vss cap_cmim w=14u l=14u
XRI inn rnode vss rppd w=1u l=38u
Vr rnode 0 0

* SENSE moves the sense input to X
XSX inn sense xnode vss sg13_lv_nmos w=2u l=0.13u
Vx xnode 0 0.25

* cascodes of both slices
XK1 kd1 vcg1 ks1 vss sg13_hv_nmos w=1000u l=0.6u ng=50
XK2 kd2 vcg2 ks2 vss sg13_hv_nmos w=1000u l=0.6u ng=50
* OUT at the highest VLED, each cascode over an off output device
Vout kd1 0 3.6
Rout kd1 kd2 1
XO1 ks1 vss vss vss sg13_lv_nmos w=8u l=1u m=100
XO2 ks2 vss vss vss sg13_lv_nmos w=8u l=1u m=100

.control
set num_threads=1

* operating point at the corner's VLED, then at the highest VLED
let op_ok = 0
op
let op_ok = 1 + 0 * v(vcg1)
if op_ok lt 0.5
  echo "error: no operating point at the corner's VLED"
end
set vdd_nominal = $&v(vddnominal)
let vcg1_corner = v(vcg1)
let vcg2_corner = v(vcg2)
let vmid_corner = v(vmid)
echo "VLED at the corner: VCG1 $&vcg1_corner V, VCG2 $&vcg2_corner V, VMID $&vmid_corner V"
alter vled dc = 3.6
op
let op_ok = 1 + 0 * v(vcg1)
if op_ok lt 0.5
  echo "error: no operating point at VLED = 3.6 V, no figures printed"
else
  * raw file for benches/stress.py
  write hb_cgsw_park.raw
  let iled_ua = -i(vled) * 1e6
  echo "vled_v = $&v(vled)"
  echo "vcg1_park_v = $&v(vcg1)"
  echo "vcg2_park_v = $&v(vcg2)"
  echo "vmid_v = $&v(vmid)"
  echo "vcgf_v = $&v(vcgf)"
  echo "iled_ua = $&iled_ua"
end

* for comparison, the same with VDD up and EN low
alter vdd dc = $vdd_nominal
op
let iled_ua = -i(vled) * 1e6
let idd_ua = -i(vdd) * 1e6
echo "VDD at $vdd_nominal V, EN low: VCG1 $&v(vcg1) V, VCG2 $&v(vcg2) V, VLED $&iled_ua uA, VDD $&idd_ua uA"
.endc
.end
