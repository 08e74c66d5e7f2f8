# Hubeam datasheet

Hubeam is a 6-bit current DAC that sinks up to 25.2 mA from the cathode of an LED or VCSEL, for the optical front end of a wearable PPG and pulse-oximetry chip on IHP SG13G2. It has two ranges, 0.2 mA per LSB to 12.6 mA and 0.4 mA per LSB to 25.2 mA. The current is set without trim and holds against cathode voltage, supply and temperature.

The output is a feedback-tail mirror. A binary-weighted PMOS DAC sets 4 to 252 uA into a reference device (MREF, two output units). An error amplifier compares MREF's drain with the drains of the output devices and drives all their gates, so that the output carries MREF's current times the area ratio (50 in the low range and 100 in the high range, with 100 units a slice) at equal drain voltage, even in triode. Thick-oxide cascodes between the output devices and the cathode take the LED supply. Their gates come from a replica on VLED that carries a copy of the DAC current, so that the cascodes hold the output devices' drains at the reference's level at every code, and they are switched to set the enable edges. Once the output is on, an AC-coupled amplifier regulates the output devices' drains against ripple on VLED. Every figure in this datasheet is untrimmed.

## Block diagram

```
            VDD                                   VLED
             |                                     |
  IREF --> hb_bias ----VBP, VBPC----> hb_dac       hb_cgsw (CASON and SENSE delays, cascode gates
             |  VY, VCG, PARK, IBEA      | R        |        VCG1 VCG2 on VCG, or on VY or PARK while off)
  EN, RNG,   |                           v          |
  D5..D0 --> hb_drv --ENI RNGI DP DN ZERO--> hb_core: hb_ea (R against X or VY) drives G
                                                  MREF (2 units) on G, drain R
                                                  slice 1 and slice 2: 100 units each on G,
                                                  drains X, hv cascodes on VCG1 and VCG2 --> OUT

  clk, rst_n, wr, wr_code, wr_rng, req --> hubeam_ctrl --> EN, RNG, D5..D0
```

| block | file | function |
|---|---|---|
| hb_drv | spice/hb_drv.sp | input buffers, code-0 detection, range gated by the internal enable |
| hb_bias | spice/hb_bias.sp | IREF diode and mirrors, amplifier and DAC biases, VY, the cascode-gate replica VCG on the copy DAC's current, the park level PARK, supply detectors |
| hb_dac | spice/hb_dac.sp | six binary-weighted cells of 4 uA cascoded PMOS units with switch pairs, and a copy at a sixteenth of the current for the VCG replica (RC) |
| hb_cgsw | spice/hb_cgsw.sp | level shifters, the CASON and SENSE delays, cascode-gate switches, followers and slew sources, and the ripple boost on X |
| hb_core | spice/hb_core.sp, hb_ea.sp, hb_slice.sp | error amplifier, MREF, two slices of 100 lv units under hv cascodes (drawn, layout/hb_core.py) |
| hubeam_ctrl | rtl/hubeam_ctrl.sv | slot control logic at 50 MHz |

## Pins

| pin | type | direction | level | function |
|---|---|---|---|---|
| VDD | supply | input | 1.08 to 1.32 V | core supply |
| VLED | supply | input | 2.7 to 3.6 V, peak values with ripple | LED supply, feeds the cascode-gate replica and drive |
| VSS | ground | | 0 V | ground and substrate, carries the output current |
| IREF | analog | input | 0.45 to 0.65 V | 10 uA reference current sunk into its own diode, kept flowing while disabled |
| EN | digital | input | VDD logic | 1 turns the output on, 0 turns every branch from VDD and VLED off |
| RNG | digital | input | VDD logic | 0 selects 0.2 mA per LSB, 1 selects 0.4 mA per LSB |
| D5..D0 | digital | input | VDD logic | code, D5 is the MSB; code 0 turns the output off as EN low does |
| OUT | analog | output | 0.4 to 3.6 V | LED cathode |

Keep the code and RNG stable while EN is high. hubeam_ctrl guarantees this. A code or range change while enabled does not overstress any device, but the output can take longer than 1 us to settle again (failing at fast_hot), so change the code and range only while EN is low.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| VLED, peak values with its ripple | 2.7 | 3.3 | 3.6 | V |
| junction temperature | -40 | 27 | 85 | C |
| IREF | | 10 | | uA |
| OUT, full scale within 1 % of its value at 3.3 V | see LED headroom | | 3.3 | V |
| OUT while disabled | 0 | | 3.6 | V |

The corners of every table below are typ (tt, 1.20 V, 3.3 V, 27 C, typical passives), slow_cold (ss, 1.08 V, 2.7 V, -40 C, wcs passives), slow_hot (ss, 1.08 V, 2.7 V, 85 C, wcs) and fast_hot (ff, 1.32 V, 3.6 V, 85 C, bcs). The phase margin is also held at the other eleven crossings at -40 C of slow (wcs passives), typical and fast (bcs passives) devices with VDD 1.08 or 1.32 V and VLED 2.7 or 3.6 V. Mismatch figures are the worst of 30 fixed-seed samples at typ.

## Electrical characteristics

Every figure comes from one clean-clone run of `.ci/run` on commit e145bb4 (`signoff run signoff/hubeam.toml`, `signoff run signoff/hubeam_cold.toml` for the phase margin at the cold crossings, and `signoff run signoff/hb_core.toml` for the core alone). Min and max are taken over the four corners, and typ is the typ corner. The source "extracted" means the extracted hb_core (capacitance only) with hb_drv, hb_bias, hb_dac and hb_cgsw as schematics and estimated wire loads between the blocks. Every figure is untrimmed.

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| full-scale error, low range | code 63, OUT 0.6 V, against 12.6 mA | -1.31 | +0.89 | +2.22 | ±4 | % | extracted |
| full-scale error, high range | code 63, OUT 0.6 V, against 25.2 mA | -1.31 | +0.89 | +2.19 | ±4 | % | extracted |
| full-scale move, high range | OUT 0.6 to 3.3 V, against OUT 3.3 V | 0.42 | 0.49 | 0.58 | 1 | % | extracted |
| full-scale move, high range | OUT 0.4 to 3.3 V (stretch) | 0.55 | 0.55 | 0.70 | 1 | % | extracted |
| lowest OUT within 1 % | high range, code 63, against the current at OUT 3.3 V | 0.374 | 0.375 | 0.375 |  | V | extracted |
| DNL, low range | all 64 codes, end-point line | 0.0006 | 0.0016 | 0.020 | 0.5 | LSB | extracted |
| DNL, high range | all 64 codes, end-point line | 0.0005 | 0.0016 | 0.016 | 0.5 | LSB | extracted |
| INL, low range | all 64 codes, end-point line | 0.001 | 0.003 | 0.045 | 1 | LSB | extracted |
| INL, high range | all 64 codes, end-point line | 0.001 | 0.003 | 0.039 | 1 | LSB | extracted |
| loop phase margin, low range | codes 1 and 63, OUT 0.6 and 3.3 V, worst, at the DC operating point | 69.0 | 71.1 | 75.9 | 50 min | deg | extracted |
| loop phase margin, high range | codes 1 and 63, OUT 0.6 and 3.3 V, worst, at the DC operating point | 67.3 | 68.8 | 74.1 | 50 min | deg | extracted |
| loop phase margin at the cold crossings, low range | as above, at the eleven crossings at -40 C | 63.8 | | 73.7 | 50 min | deg | extracted |
| loop phase margin at the cold crossings, high range | as above | 60.9 | | 70.6 | 50 min | deg | extracted |
| LED current rise, 10 to 90 % | LED model, codes 1, 8, 40 and 63, both ranges, worst | 46 | 58 | 70 | 200 | ns | extracted |
| LED current fall, 90 to 10 % | as above | 104 | 120 | 148 | 200 | ns | extracted |
| settling within 1 % after EN | as above | 618 | 749 | 841 | 1000 | ns | extracted |
| LED current overshoot after EN | as above | 5.4 | 6.8 | 11.6 | 5 (project) | % | extracted |
| LED current dip after first passing 90 % | as above | 31.6 | 40.0 | 42.1 | 5 (project) | % | extracted |
| start-up settling | both supplies valid, EN high, code 63 high range, VDD or VLED last, VDD ramped over 10 us or VLED over 2 us, IREF flowing first | 232 | 232 | 353 | 1000 | ns | extracted |
| restart after a code-0 window | 20, 40 and 80 ns at code 0, EN high | 379 | 379 | 444 | 1000 | ns | extracted |
| supply current, VDD and VLED | full scale, worst range, LED excluded | | 608 | | 650 | uA | extracted, typ only |
| disabled current, VDD, VLED and OUT | EN low, OUT 3.6 V | | | 4.36 | 5 | uA | extracted, fast_hot only |
| sequence pulses out of bounds | hubeam_ctrl driving twelve pulses | 0 | 0 | 0 | 0 | | extracted |
| core mirror ratio, high range | hb_core alone, 252 uA into R, OUT 0.6 V | +0.050 | +0.065 | +0.121 | ±4 | % | extracted core alone |
| model full scale against the transistors, low range | code 63, OUT 0.6 V through 1 ohm | +0.003 | +0.006 | +0.075 | ±1 | % | model |
| model full scale against the transistors, high range | as above | +0.006 | +0.013 | +0.096 | ±1 | % | model |

With a supply that rises in 100 ns, the LED current takes longer than 1 us after both supplies are valid to settle within 1 % at fast_hot (failing the start-up row's 1000 ns), and longer still if IREF rises with VDD.

Mismatch, 30 fixed-seed samples at typ, every sample held to the limit:

| parameter | least | worst | limit | unit | source |
|---|---|---|---|---|---|
| full-scale error, low range | -0.67 | +2.83 (sample 27) | ±6 | % | extracted |
| full-scale error, high range | -0.57 | +2.78 (sample 27) | ±6 | % | extracted |
| DNL, low range | 0.029 | 0.239 (sample 6) | 0.5 | LSB | extracted |
| DNL, high range | 0.029 | 0.239 (sample 6) | 0.5 | LSB | extracted |
| INL, low range | 0.044 | 0.332 (sample 23) | 1 | LSB | extracted |
| INL, high range | 0.038 | 0.331 (sample 23) | 1 | LSB | extracted |

The largest device voltages in the enable, disabled and startup benches are 1.44 V on lv devices (limit 1.45 V in transients), 3.58 V drain to source and 3.299 V gate to drain on hv devices (limits 3.6 and 3.3 V), all at fast_hot. The lowest-OUT row comes from benches/plot_datasheet.py on the compliance runs of the same CI run.

## Curves

Each curve is drawn by benches/plot_datasheet.py from the runs of the same CI run (extracted core, schematic blocks). CI draws them again into build/datasheet/ on every run.

![output current against code, with DNL and INL](datasheet_transfer.png)

Output current against code at typ in both ranges, with DNL and INL against the end-point line (linearity bench, OUT 0.6 V).

![full scale against cathode voltage](datasheet_compliance.png)

High-range full scale against OUT at the four corners, as OUT ramps down from 3.3 V (compliance bench). The grey band is ±1 %.

![LED current after EN](datasheet_enable.png)

LED current after EN rises, as a share of its final value, for codes 1, 8, 40 and 63 in both ranges at typ (enable bench, LED model). The peaks above 100 % are the overshoot listed under Limits of this release. At low codes the fall after EN drops is set by the LED's own 50 pF discharging through its diode, not by the sink.

![hb_core as drawn](hb_core_layout.png)

hb_core as drawn by layout/hb_core.py: 335.9 by 117.4 um, the 202 output units in one common-centroid array with MREF's two units at its centre, the hv cascodes above, the error amplifier below, and its capacitors to the right (the Miller capacitor's two halves, then the two small ones stacked).

## Light quality

The LED current's noise and its ripple from the LED supply land on the PPG measurement, whose signal is 0.05 to 2 % of the light. The noise bench runs the whole circuit enabled at code 63 and at code 1 in the high range, with OUT at 0.6 V through 1 ohm, and integrates the noise of the OUT current from 0.1 to 10 Hz. Its figures are the setting's current over that rms noise. The bench IREF is noiseless.

| parameter | conditions | typ | slow_cold | slow_hot | fast_hot | goal | unit |
|---|---|---|---|---|---|---|---|
| noise, full scale | 25.2 mA over the rms noise from 0.1 to 10 Hz | 81.0 | 80.8 | 81.1 | 81.1 | 80 min | dB |
| noise density at 1 Hz, full scale | | 1.05 | 1.07 | 1.03 | 1.03 | | uA/rtHz |
| noise, code 1 | 0.4 mA over the rms noise from 0.1 to 10 Hz | 69.9 | 69.5 | 70.2 | 70.2 | 68 min | dB |
| noise density at 1 Hz, code 1 | | 59.4 | 62.4 | 57.6 | 57.4 | | nA/rtHz |
| IREF to LED current, relative | at 1 Hz, full scale | 0.968 | 0.973 | 0.965 | 0.964 | | |
| ripple, 100 kHz | 100 mV peak to peak on VLED and the LED feed, code 63 high range | 0.0010 | 0.0015 | 0.0016 | 0.0017 | | % |
| ripple, 1 MHz | as above | 0.0059 | 0.0079 | 0.014 | 0.0091 | | % |
| ripple, 2 MHz | as above | 0.013 | 0.017 | 0.037 | 0.026 | 0.05 max | % |

At full scale, 81.0 dB is 89 ppm of the current. The LED current follows the IREF pin with a relative gain of 0.97 at 1 Hz, so the noise of your reference adds 0.97 times its own relative noise in quadrature. An IREF with 46 ppm rms from 0.1 to 10 Hz (for example 0.46 nA rms on 10 uA) takes the full-scale figure to 80 dB at typ, and a quieter one leaves it nearer 81 dB. The noise bench's design notes list each device's share at both codes (Reference-path noise). Ripple on VLED is held off the light by an AC-coupled amplifier on the output devices' drains, whose action begins 150 to 200 ns after SENSE. VLED's limits of 2.7 and 3.6 V are peak values with the ripple included, so a supply with 100 mV of ripple must be centred at 3.55 V or lower. The ripple figures come from the ripple bench, where at fast_hot the sine is centred at 3.55 V.

## LED headroom

The LED, its feed and the output must fit under VLED at full scale:

VLED >= VF(LED at 25.2 mA) + 25.2 mA x R(feed) + OUT(min)

OUT(min) is the lowest cathode voltage at which the high-range full scale stays within 1 % of its value at 3.3 V: 0.375 V at typ, slow_cold and slow_hot and 0.374 V at fast_hot (compliance runs of the same CI run, extracted). The accuracy rows hold at OUT 0.6 V, so take OUT(min) = 0.6 V where you rely on the full-scale figures above. The plot gives the least VLED against the LED's forward voltage at 25.2 mA for a 1 ohm feed. The bench LED model drops 1.8 V at 20 mA and 27 C, with 2 mV/K less when hot.

![least VLED against the LED forward voltage](datasheet_headroom.png)

## Control logic

hubeam_ctrl (rtl/hubeam_ctrl.sv) runs on the chip's 50 MHz clock and drives EN, RNG and D5..D0 from registers, so that the code never changes while the output is on.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | 50 MHz clock, rising edge |
| rst_n | input | 1 | asynchronous reset, active low |
| wr | input | 1 | loads wr_code and wr_rng into the shadow register |
| wr_code | input | 6 | code of the next slot |
| wr_rng | input | 1 | range of the next slot |
| req | input | 1 | LED slot request, synchronous to clk |
| en, rng, d | output | 1, 1, 6 | to the pins EN, RNG and D5..D0 |

A rising request copies the shadow register into rng and d, and EN rises one clock later. EN falls on the first clock where the request is low. EN then stays low for 26 clocks (at least 25, 0.5 us), which gives the analog side time to turn off and reset its delays, and rng and d stay frozen. A request that rises inside that window is held with the shadow value of the moment it rose, and it is served when the window ends only if it is still high. A write in the same clock as a request's rise serves the next request. Reset clears every register, holds EN low and starts an off window, and a request held high through reset is served only after it falls and rises again.

The logic bench (benches/logic.py) runs two Icarus testbenches. The first drives hubeam_ctrl and the real-number model through directed slots and checks every clock against a prediction and against the rules above, and the LED current 1 us after each EN rise against its ideal value within 4 % plus 1 LSB. The second fails on any unknown or floating output after reset. The slots are single pulses in both ranges, back-to-back requests 1 and 4 clocks apart and at both edges of the window, short requests (one or two clocks from idle, and inside the window), a write while a request is held, a write while the output is on, reset in the middle of a pulse, and a new request right after that reset. The sequence bench runs the same RTL inside the transistor simulation through ngspice's d_cosim with Icarus, at every corner.

The block goes through the kit's stock OpenROAD flow (flow/flow.py) with slow and fast Liberty and a 5 % derate. In the same CI run it routed with 0 violations (router, antenna, and the kit's DRC deck without its density rules), with 13.3 ns of setup slack and 0.147 ns of hold slack, the worst of the two corners. The logic bench counted 0 failures and the reset test 0 unknown outputs.

## Model

model/hubeam.sv is a real-number SystemVerilog model of the whole IP. It maps EN, RNG, D5..D0 and the cathode voltage to the current sunk at OUT, with the LED excluded.

| parameter | meaning | typ |
|---|---|---|
| I_BIT0..I_BIT5 | DAC bit currents into R | 4.035 to 129.1 uA |
| RATIO_LO, RATIO_HI | mirror ratio at 0.6 V, one slice and both | 50.013, 100.024 |
| SLOPE, RISE_TOP, V_RISE | change of the ratio with cathode voltage above the knee | -1.5e-4 per V, 0.64 % at 3.3 V |
| R_SLICE, KNEE_ORDER | drop-out of one slice below the knee | 10.8 ohm |
| T_ON, TAU_RISE | EN to the start of the rise, and the rise's time constant | 331 ns, 13.6 ns |
| TAIL, TAU_TAIL | share and time constant of a slow settling tail | 1.7 %, 190 ns |
| T_OFF, TAU_FALL | EN low to the start of the fall, and its time constant | 1.6 ns, 1.5 ns |
| I_OFF | OUT current with EN low | 166 nA |

The defaults are the typical corner, from the model bench's typ run in the CI run on commit e145bb4, and every CI run fits them again at every corner. The model bench (benches/model.py) fits every parameter at each corner from block simulations of the extracted core and the schematic blocks: the DAC's bit currents from hb_dac on hb_bias, the ratio and the cathode sweep from hb_core alone, and the edges from the cascode-gate switch with G held at its full-scale level. It then runs the fitted model in Icarus and the whole transistor circuit at code 63 in both ranges, and prints the model's full-scale error against the transistors. The edges are those of OUT's current with the amplifier's gate already settled, so the model leaves out the overshoot and the slower settling of the LED current that the enable bench shows (see Limits of this release), and the LED's own capacitance, which sets the light's fall at low codes.

## Limits of this release

These items stand in signoff/pending with their figures, except the stretch rows, which gate nothing:

- The LED current overshoots its final value after EN by 5.4 to 11.6 % (worst at code 8, high range, fast_hot) and dips by 32 to 42 % at SENSE (worst at code 1, high range, slow_cold), against the 5 % each that the project holds. The dip comes from the end of the amplifier's slew boost at SENSE. The attempts are recorded in the design notes (Enable overshoot, Dip at SENSE). The settling row (1 % within 1 us) is met at every corner.
- The stretch row fall_100ns is missed (148 ns at slow_hot).
- The block benches miss 8 figures at crossings of the corners outside CI (doc/crossings.md, made on commit 919023d, before the last changes of XRZ and the Miller capacitor, and not run again since, four items in signoff/pending). An off cascode sees 3.301 V gate to drain at ff, 85 C, VDD 1.08 V, VLED 2.7 V and bcs passives with OUT at 3.6 V, against the project's 3.3 V (3.299 V with wcs passives). The others are cascode-gate timing at that crossing, VCG 1.07 % short of its final value at SENSE at ss, -40 C with bcs passives, and VY figures that leave their planned range. The whole-circuit rows at the four CI corners are met.
- The flow's DRC of hubeam_ctrl does not run the kit's density rules.
- A whole CI run can take longer than the 30-minute aim, and it takes more CPU time than the 150 minutes that a 2-core machine allows.

The mismatch rows run at typ only. The model's edges are those of OUT's current with the amplifier's gate already settled, so the model does not show the overshoot or the dip. The noise and ripple figures exclude the reference's own noise and the LED's.
