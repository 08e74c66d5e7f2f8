# Design notes

Each entry is a failure met while designing Hubeam, with its cause and the fix. Figures are from schematic simulations at the corner named, in the development benches of the block concerned unless a project bench is named.

## Error amplifier offset at low codes

The first hb_ea was a plain PMOS-input folded cascode driving G directly. With the loop closed at code 1 (typ), R sat 6 mV below X and the output current was 28 % high. At code 1, G is only 0.23 V (typ) and about 0.13 V at fast_hot, because the long-channel lv threshold is low. The folded cascode's NMOS sink and cascode cannot both stay saturated there, so the amplifier develops a systematic offset. The offset alone would do little, because MREF and the slices are saturated at code 1, but the damping resistor between R and the sense node (next note) turns it into a current error of offset/20 kohm. Lowering the cascode bias made it worse (19 mV), because the sinks then left saturation at every code.

Fix: the folded cascode now drives a PMOS common-source output stage with an NMOS current sink, which reaches 0.1 V. The folded cascode's own output stays near VDD - 0.45 V at every code, so its offset no longer depends on G. The systematic offset is now 0.3 to 0.45 mV, and the code-1 error 1.2 % of 0.2 mA (typ, dev bench with an ideal DAC).

## Two integrators at code 1

At code 1, MREF carries 2 uA and is saturated, so R is an integrator (gm of MREF over the 0.1 to 0.2 pF on R), and the amplifier integrates on its own compensation capacitor. Two integrators give no phase margin, and a series R-C at G would need more than 100 pF.

Fix: a kit rppd resistor of about 20 kohm between R and the amplifier's sense input. It carries no current once the loop has set R equal to the sense node, so it costs no accuracy beyond the amplifier offset divided by its value. Dynamically it makes R a resistive node, with gain gm(MREF) x 20 kohm from G, so the loop has one integrator. The same resistor takes the positive path through the slices (G up pulls X down) out of the loop below the frequency gm(MREF)/C(R).

## Phase margin at full scale

With the resistor in place, the loop gain at full scale is about ten times that at code 1 (gm of MREF scales with its current), and with a 40 uA output stage and 5.4 pF of Miller capacitance the phase margin at code 63 was 35 to 44 degrees (typ, high range, OUT 3.3 V). Fix: 80 uA in the output stage, which moves its pole (gm over the 7 to 15 pF of gates on G) up, and 8 pF of Miller capacitance with a 2 kohm series resistor whose zero adds phase near the crossover. The dev bench then gave 62 to 90 degrees at typ and fast_hot.

## Cascode source level at low codes

The hv cascode's VGS falls by about 0.25 V from 12.6 mA to 0.2 mA, so X rises from about 0.25 V at full scale to about 0.5 V at code 1 (0.43 V at slow_hot with the replica's X at 0.16 V, measured on the cascode alone). The amplifier's PMOS input pair, with its n-well at the common source, keeps its tail saturated up to about 0.55 V of input at VDD 1.08 V, so the range holds, with little margin at slow_cold.

## Pre-settle at code 1 too slow

In the first enable transients (typ), G stayed near 0 V for 400 ns after EN at code 1, the LED current reached its value only after 1.2 us, and the light at code 1 was 30 uA instead of 0.2 mA at the end of a 1.5 us pulse. Two causes. The output-stage sink was boosted with the first stage, so the first stage had to pull its output o1 from VDD down to where the PMOS output device beats 160 uA before G moved at all. And at code 1 the only error signal the amplifier sees is the DAC current times the damping resistor, 40 mV with 20 kohm. Fix: the output sink is no longer boosted, the first stage's cascode bias (VBN2) was raised so that its sinks stay saturated at the boosted 40 uA, and the damping resistor is now 40 kohm, which doubles the code-1 error signal and halves the DC error from the amplifier's offset. The code-1 rise then fell from 193 to 92 ns and the settle time from 1.27 us to 0.55 us (enable bench, typ).

## Amplifier starved after code 0

With the code stepped while EN stayed high, code 1 after code 0 read as zero in the low range. At code 0, ZERO holds G at VSS, so the cascode carries no current and X, and with it the sense input, rises to about 0.8 V, above the PMOS input pair's range: its tail starves and the loop never restarts. Fix: a PMOS device beside the input pair, with its gate at VBN2 (about 0.45 V), takes the tail current once the inputs rise above VBN2 and feeds it to an NMOS input pair whose drains fold into the mirror sources. The tail node can no longer collapse, and the loop now recovers from code 0. The linearity bench steps each range down from code 63 to code 0, so its end-point line is not disturbed by this recovery.

## DC operating point of the folded cascode

ngspice could not find the operating point of hb_core at code 1 from its zero starting point (Newton, gmin stepping and source stepping failed, and only the transient fallback succeeded), while a full set of node voltages from that solution as a starting point converged at once. The folded cascode's inner nodes are the ones that matter. hb_ea now carries a `.nodeset` of its inner nodes at their typical values. It sets only the starting point of the DC solution, never the solution.

## DC solution of the whole circuit

With EN high, ngspice finds no DC solution of the whole circuit by Newton, gmin stepping or source stepping, at any corner. A full set of node voltages from a converged solution as the starting point converges at once, but only when it covers hb_bias, hb_cgsw and the nets between the blocks, so no small `.nodeset` serves. ngspice's transient fallback, a power-up from zero, does find it, but inside a DC sweep that fallback stops with "timestep too small". The benches were changed to suit: fs reads both ranges from one transient that starts disabled (the disabled circuit converges at once), compliance ramps OUT down at 0.1 V/us in a transient instead of sweeping it, and stability, which needs a DC solution for its AC runs, goes straight to a 2 us power-up in steps of at most 2 ns (`optran`); with 5 ns steps that power-up still failed at slow_cold. The startup bench starts each run the same way from its unpowered state, because Newton from scratch diverged there at slow_cold too. The ramp's charging current through the cascode is below 1 uA; the transient compliance gave 0.598 % where the DC sweep gave 0.588 %, and the transient fs figures equal the DC ones to 0.001 % (typ).

## Newton divergence at the timer edges

Transients stopped with "timestep too small" at random places, often 150 to 200 ns after EN, and small changes of options moved the failure. The PSP model of the kit has no voltage limiting, so a Newton iteration can overshoot freely, and ngspice retries a rejected step from the last iterate, not from the accepted point. When a long step jumped the CASON edge, the high-impedance nodes between a current source and an open switch (the timer sources t1s and t2s, t1d, and the slew-source drains fs1 and fs2) swung to tens of volts, then to 1e7 V, and the solution became NaN. The CASON and SENSE timers ramp linearly, so the step control lets the step grow to its maximum right up to the edge. Fix: small kit capacitors hold those five nodes (the timer capacitors grew by 6 and 9 % to keep the delays), and the benches keep the step short wherever a timer can switch. Most cap it at 5 ns (2 ns in enable and sequence). fs and compliance let it grow to 50 ns in their quiet stretches and hold it near 2.5 ns with bursts of source corners through each enable and disable sequence.

## Step bursts that set no breakpoints

Even with the node capacitors, 7 of 30 fs mismatch samples at typ stopped, every one with "trouble with node iref", 210 to 370 ns after EN, just as the CASON timer crossed its inverter's threshold. The node was a red herring. In a stopped sample the accepted steps before the failure were 5 to 8 ns long, although the fs bench holds the step to 2.5 ns there with a burst of pulse corners. The burst pulses had zero width, and ngspice 45 sets no breakpoints at the corners of a zero-width pulse (a test deck with 400 such corners in 1 us took 52 time points). With a flat top every corner is a breakpoint, and all 30 samples of fs ran to their end (fs at typ, -1.90 to +2.72 % over 30 samples). The bursts now have 2.5 ns ramps and tops, 10 ns a period; a first try with 10 ps tops worked too but took four times the time points, because ngspice shortens the step after every breakpoint. The same bursts went into compliance, and into linearity around its three enable sequences, where they replaced a 5 ns cap on the whole 53 us run. Changing options instead (gmin 1e-11, vntol, trtol) only moved the failures to other samples (gmin 1e-11 stopped 9 of 30).

## Loop dead after code 0 at slow_cold

With EN held high, the linearity bench read zero for high-range codes 63 to 56 after code 0 at slow_cold. At code 0 the sense input stayed on X, which rose above the amplifier's input range, and at VDD 1.08 V and -40 C the steering device that hands the tail to the NMOS pair never turns on, so nothing pulled G up again. Fix: hb_drv makes ENA, which is EN with code 0 removed, and hb_cgsw runs on it. Code 0 now parks the cascodes and returns the sense input to VY, as EN low does, and the next code starts the whole enable sequence. The slow_cold linearity then read 0.001 LSB of DNL in both ranges.

## R kicked below VSS while disabled

With EN low, a code change kicked the floating node R through the DAC switches down to -0.17 V at fast_hot, which put 1.49 V across the DAC switches. Fix: a small NMOS in hb_core holds R at VSS while EN is low.

## Start-up with VLED last

With VDD up first and VLED ramping later, the CASON and SENSE delays expired before VLED could carry the cascode-gate drive, the amplifier wound up, and the LED current settled 1260 ns after both supplies were valid (typ), against 1000 ns. Fix: hb_bias adds a VLED detector, one finger of the replica source pushing into a stack as tall as VCGF, which trips at 80 % of its current. It is combined with the VDD detector into SUPPLYOK, and hb_cgsw holds both delays until SUPPLYOK rises. The delays release at VLED 2.25 to 2.53 V over corners, and the startup settle time is now 227 ns at typ and 332 ns at slow_hot.

## Mirrors overdriven at enable

The enable bench showed 1.92 V on the drain of an IREF mirror in hb_bias (typ), past the 1.45 V transient limit. The 1 pF capacitor on IREF returned to VSS, so when BIASEN pulled the common mirror source nsrc from the 0.34 V park level to VSS, IREF stayed high for a while and overdrove every mirror; VCG rose to 1.7 V with it. Fix: the capacitor returns to nsrc, so IREF follows nsrc, and a switched 0.66 pF capacitor cancels the remaining body-effect step. The largest lv voltage in the enable bench fell to 1.35 V at typ.

## Off leakage of the output path

With EN low, OUT at 3.6 V and the cascode gates parked at 0.31 V, the disabled current at fast_hot was 6.48 uA, of which 5.95 uA came in through OUT. An off slice is a stack: the hv cascode at a gate-source voltage of about 0.28 V feeds X, and the 100 output units with their gates at VSS drain it, so X settles near 23 mV where both carry the same current. The long-channel lv unit has a low threshold, so the units leak about 6 nA per square with drain bias, and the wide cascode passes 5.4 uA at 0.30 V with its source at VSS. A longer unit at equal squares leaks more, and the park cannot move down because the cascode's gate-drain voltage must stay within 3.3 V. Measured with the kit's models at ff and 85 C on one slice with its gate at 0.30 V, in development runs that are not kept in the project:

| cascode | unit | slice leakage | G at full scale, slow_hot | unit mismatch (ratio sigma) |
|---|---|---|---|---|
| 2000 um | 8 by 1 um | 2.69 uA | 0.650 V | 0.72 % |
| 2000 um | 5.66 by 0.7 um | 2.10 uA | 0.676 V | 1.11 % |
| 1000 um | 8 by 1 um | 1.86 uA | 0.650 V | 0.72 % |
| 1000 um | 5.66 by 0.7 um | 1.55 uA | 0.676 V | 1.11 % |
| 2000 um | 4.8 by 0.3 um | 1.30 uA | 0.626 V | 2.31 % |

The shortest units leak least but mismatch too much for the full-scale rows. The cascode is now 1000 um in 20 um fingers and the unit 5.66 by 0.7 um (4 um2, 8 squares), with the replica diode halved to keep its density. The cascode gate then needs about 0.1 V more at slow_cold to carry 12.6 mA at OUT 0.6 V, which the replica supplies. The disabled bench at fast_hot now reads 3.94 uA (OUT 3.41 uA, VDD 0.48 uA, VLED 0.04 uA), the fs bench at typ -1.90 to +2.72 % over 30 mismatch samples, and compliance at slow_cold 0.70 %.

## Output current wiring

The high-range full scale, 25.2 mA, runs from the OUT strap through the four cascode halves into the X bar, down the drain straps of the 200 output units, and out through their source straps into the VSS bar and strap. Every width on that path is held to the maximum current densities of the SG13G2 Process Specification (section 2.15, 11 years at 105 C), and layout/hb_core.py repeats the check on the three straps each time it draws the core.

| path | layer | drawn width | limit | current at full scale |
|---|---|---|---|---|
| OUT strap | TopMetal2, over Metal3 to TopMetal1 | 5.0 um | 80 mA | 25.2 mA |
| VSS strap | TopMetal2 over TopMetal1 | 11.2 um | 179 mA on TopMetal2 alone | 25.2 mA |
| X bar | Metal3, Metal4 and Metal5 | 5.0 um | 30 mA | 1.7 mA along it, the rest enters and leaves vertically |
| cascode source and drain strips | Metal2, 26 of each per slice | 0.4 um | 0.8 mA | 0.48 mA |
| array drain and source straps | Metal3 | 0.7 um | 1.4 mA | 0.38 mA, 0.50 mA in the two drain straps that also take the units under MREF |
| cuts from a cascode strip into its bar | Via2, 9 per strip | | 3.6 mA | 0.48 mA |
| cuts from a unit strip to its strap | Via1 and Via2, 6 each per strip | | 2.4 mA | 0.13 mA |

The extracted netlist carries capacitance only, so no simulation sees the IR drops. They were computed by hand from the typical sheet resistances of section 2.13 of the same specification (88 mohm/sq for Metal2 to Metal5, 18 for TopMetal1, 11 for TopMetal2) and the script's dimensions, with each unit's 126 uA entering its straps at the middle of its row.

Each source strap carries 378 uA from the three rows to the VSS bar, whose edge lies 6.8 um from the first row's centre, with 4.4 um between rows. The units' sources sit 0.32, 0.46 and 0.53 mV above the bar, 0.44 mV on average. MREF's two units share the source diffusion of the middle row at the array's centre, so their sources tap that mesh at the current centroid and sit 0.024 mV above the units' average. The drain straps carry the same current up to the X bar, 9.4 um from the top row's centre, and the drains sit 0.45, 0.59 and 0.66 mV below it. The two units under MREF reach the X bar through a Metal4 bridge into the second drain strap on either side, whose units then sit 0.30 mV lower, so the drains sit 0.57 mV below the bar on average. The X sense tap is a Metal4 line that carries no current, taken from the drain strap beside MREF in the middle row, which the bridge passes over. It sits 0.60 mV below the bar, so the drains sit 0.032 mV above it on average. Along the X bar (5.9 mohm per um) the cascode halves, slice 1 at both ends and slice 2 in the middle, feed the columns with a spread of 0.22 mV, and the columns' average lies 0.039 mV below the bar at the tap, which cancels the strap part to under 0.01 mV. These X bar figures were computed for the former array of 67 columns with one MREF unit. A model of the bar with each cascode strip and each drain strap in its place moves them by under 0.01 mV for the present array. In the low range only the end halves conduct, and the columns' average lies 0.31 mV above the tap.

Along the VSS strap (0.57 mohm per um with every level, 87 mohm over its 151.5 um) the drop depends on where the level above takes the current. Taken at one end or at both ends, MREF's source sits 0.09 mV above the units' average. Taken at the centre alone, it sits 0.18 mV below. Taken along the whole length, the strap adds nothing.

At the full-scale operating point a unit changes its current by 0.34 to 0.63 % per mV of gate-source voltage and 0.17 to 0.34 % per mV of drain-source voltage over the four corners (one unit at each corner's operating point, kit models). A source rise lowers both, about 1 % per mV together. The output then reads 0.024 % high from the source mesh, under 0.01 % from the drains, and 0.09 % high from the strap with VSS taken at its ends, 0.11 % in all, within the 0.3 % of full scale allowed for both drops together. VSS taken at the strap's centre alone gives -0.16 %. At the highest sheet resistances of the specification and 85 C these figures grow by up to 60 %, to +0.18 % with the ends and -0.26 % with the centre, so you must take VSS from the strap's ends or along its length.

MREF's drains take the DAC current on their own Metal4 line, which carries the R port, and the amplifier senses R on a second line that carries no current. The sense line taps the force line midway between MREF's two drains. Each drain takes half of the current there, so that point sits at the drains' mean. The force line (80.7 um of 0.7 um Metal4 from the R port to the nearer drain) drops 2.6 mV at 252 uA, which on MREF's drains would cost about 0.6 % of current.

## Bias reference held still

IREF's diode and every IREF mirror used to return to one node, which the bias tied to VSS while it ran and which carried IREF through a 34 kohm rppd while it was off, to make the cascodes' park level at no supply cost. The IREF pin rode 0.3 to 0.6 V up and down at every enable and code-0 step, and up to 1.11 V while disabled. The diode and the mirrors now have their sources on VSS in every state, and the park level has a source of its own.

PARK is the gate-source voltage of a diode of 20 cascode fingers (400 um by 0.6 um) fed from VLED through a kit rhigh resistor of about 9 Mohm. Because the diode is made of cascode fingers, an off cascode on PARK leaks a fixed multiple of the feed at any corner, where a fixed voltage would leak ten times more per 90 mV of threshold shift. The feed is set for 0.307 V at fast_hot (0.48 uA), which keeps the off cascode's gate-drain voltage at 3.293 V with OUT at 3.6 V. The level is 0.43 V at typ, 0.38 V at slow_hot and 0.56 V at slow_cold. A feed from VDD was tried first: PARK then followed VDD down while VDD ramped off with the gate switches still closed, which took the gate-drain voltage past 3.3 V at fast_hot. The rhigh spread still moves PARK by about 22 mV: ff devices with wcs passives give 0.286 V.

The diode sinks strongly above its level and feeds only 0.48 uA below it, so a gate that reaches PARK from above settles slowly, by about 400 ns per 40 mV. While the bias runs, each off gate is therefore pulled to VY (0.25 V at every corner, below PARK) by an hv switch, and only when the bias stops does a second hv switch hand it to PARK, which then charges it up from below. At slow_cold the gate falls from 1.63 V (kicked up as G drops at EN falling) to 0.38 V within the 85 ns that BIASEN stays on. The disabled bench reads 4.39 uA at fast_hot (OUT 3.38 uA, VDD 0.48 uA, VLED 0.52 uA with the PARK feed).

## Restart after a short code-0 window

A code-0 window of 20 to 80 ns with EN high left the CASON timer partly charged, because the same timer also kept the bias on for 90 ns after EN fell and so discharged slowly. CASON then fired at once on return, SENSE moved to X while G was still low, and the LED current settled 1295 ns after the code returned (restart bench, slow_cold). The CASON timer is now reset within 10 ns whenever hold rises, and the bias hold has a timer of its own, charged at once while enabled and discharged by 5 uA after hold rises. Its node is reset when the bias stops, because the 5 uA sink stops with the bias and the node otherwise floated mid-rail and held BIASEN half on. The restart bench now settles in 457 ns at slow_cold.

## Enable overshoot

The enable bench shows the LED current peaking above its final value, against the 5 % that the plan's enable budget allows. Two causes were found in the waveforms. At full scale, R winds up to near VDD as soon as the DAC starts, because G is still at VSS. The amplifier's first stage must first pull its output from VDD down past the output device's threshold through the 8 pF Miller capacitor, and at slow_cold that output then sits at its floor (about 0.52 V) with the output device weak, so G starts 240 ns after EN and is still rising at CASON; it overshoots while R comes back down. At low and middle codes, the cascode's gate-source voltage at the code's current is smaller than at full scale, so X sits above VY before SENSE (0.41 V against 0.25 V at code 8, typ), the output units run at a larger drain voltage than MREF, and the current is 10 % high until SENSE moves the sense input to X.

Attempts, each on the whole circuit in the enable bench:

| attempt | change | result |
|---|---|---|
| 1 | output device twice as wide, twice the slew boost in the first stage's tail and sinks | worse: +23 % at slow_cold and +30 % at typ, because G swings faster into the same late reversal |
| 2 | the cascode-gate slew sources scaled to the halved cascode (35 to 20 uA) | kept: code 63 peaks +0.2 to +5.7 %, code 8 still +10 to +13 % |
| 3 | before SENSE, the sense input taken from a replica of X (a 10 um cascode on VCG over one output unit on G) | dropped: code 8 +0.003 % at typ, but codes 40 and 63 rise to +5 to +6 % with a 206 ns rise at typ, +14 % at fast_hot, and code 1 never turns on at slow_cold, because the replica's unit adds a positive path from G to the sense input that is half of the main path at code 1 |
| 4 | o1 and nb1 preset to replicas for the first 19 to 30 ns after ENI (next note) | kept: code 63 peaks +0.2 to +1.8 % at typ, slow_cold and fast_hot, but code 1 in the high range now peaks +26 to +29 % and dips 41 to 50 % at SENSE |

The enable bench now runs codes 1, 8, 40 and 63 in both ranges, and a project row holds its largest peak to 5 %. It is not met, and signoff/pending lists it with its figure.

## Late start of G at enable

While EN is low, the amplifier's first-stage output o1 is held at VDD. After ENI rises, the first stage had to slew o1 down through the 8 pF Miller capacitor before XPO sourced into G, and its sinks could not help at first: nb1 took 45 ns to come within 10 % of its level (10 uA into about 2 pF of sink gates), and until then the PMOS loads drove o1 back up. G crossed 0.1 V only 130 ns after ENI at typ and 198 ns at slow_cold (code 63, high range), while the DAC had been running into R since about 40 ns, so R wound up towards VDD.

hb_ea now makes its own pulse of 19 to 30 ns from ENI (a 60 kohm rppd into 0.6 pF, an inverter and a NAND with ENI), and during the pulse it presets three nodes:

- cm, the Miller capacitor's plate at o1's end, is tied to a PMOS diode four times the size of XPO, carrying four times XPO's 80 uA, so that o1 starts at XPO's working level;
- nb1 is tied to a diode of 12 copies of XNB1 at 10 uA each, so that the sinks and XNO have their bias at the pulse's end;
- G is held at VSS, so that the Miller capacitor cannot pull it below VSS while cm moves.

Both replicas take their current through rppd resistors from a PMOS switch that conducts only during the pulse (about 480 uA for the pulse's length), because the bias from IBEA itself needs 15 ns after ENI. ENB resets the delay node, so a code-0 window of 20 ns already gives a full pulse. The pulse widths are 23.3 ns at typ, 30.3 ns at slow_cold and 18.6 ns at fast_hot. The rppd and cmim spreads (10 % each, in the same direction as the MOS corner) set most of that range, so no RC trim fits every corner between 20 and 30 ns. The presets settle within 8 ns at fast_hot, so the short end does no harm.

Five failures came first. With the replicas fed from the pulse gate's own output, that node reached only 0.85 V. With a replica current copied from IBEA, the preset started 12 ns late. With the switch on o1 instead of cm, cm was still 0.1 V above o1 at the pulse's end at slow_cold (XRZ and the capacitor make a 16 ns time constant), and o1 jumped back up to cm when the switch opened. While disabled at fast_hot, the replica sink's own leakage drew 0.3 uA from VDD through XPR, so a switch (XSR) is stacked on it, and XPV has L 0.3 um. hb_ea now adds 0.09 uA to the disabled current (disabled bench 4.47 uA at fast_hot, 4.38 uA before), most of it gate leakage of the larger loads. The wider XPV then kicked vp to -0.15 V through its gate at the pulse's start (1.47 V on it at fast_hot), which 0.2 pF on vp removes.

Enable bench, code 63 high range, schematic:

| corner | G above 0.1 V | G at 90 % | R above 0.6 V | largest R | peak |
|---|---|---|---|---|---|
| typ, before | 130 ns | 221 ns | 203 ns | 1.176 V | +1.0 % |
| typ, now | 44 ns | 131 ns | 113 ns | 1.158 V | +0.8 % |
| slow_cold, before | 198 ns | 329 ns | 309 ns | 1.065 V | +0.002 % |
| slow_cold, now | 79 ns | 195 ns | 176 ns | 1.064 V | +0.2 % |
| fast_hot, before | 93 ns | 158 ns | 138 ns | 1.280 V | +4.8 % |
| fast_hot, now | 39 ns | 102 ns | 80 ns | 1.235 V | +0.6 % |

R still winds up at full scale. Once the DAC current arrives, G can rise no faster than the boosted first stage's 40 uA into the 8 pF Miller capacitor, about 5 V/us, so it needs about 100 ns more to reach its level. At code 8, R now stays below 0.6 V at fast_hot (83 ns above it before) and 24 ns above it at typ (131 ns before).

At code 1, G now settles before CASON, so the light is up before SENSE and shows the SENSE step that it used to miss. In the high range the current peaks +27 % and dips 47 % at typ (+0.01 % and no dip before), and the low-range rise stretches to 118 ns. Two steps add up at SENSE. The sense input moves from VY (0.25 V) to X (0.5 V at code 1), which the cascode-gate level that tracks the code removes, and the boost ends, which kicks nb1 up by 20 mV through the boost sinks' gates, so XNO pulls G down. A development run with a bench source holding the sense input at X's level (0.508 V) before SENSE, in place of the code-tracking level, still dipped 48 %. In the same set-up, filtering XNO's gate from nb1 (100 kohm) and slowing the boost's end (100 kohm and 0.3 pF on each switch gate) took the dip to 39 %, but raised the code-63 peak from +1.6 to +5.3 % and the code-1 settle time by 110 ns, so neither was kept.

The restart bench now settles in 433 ns at typ (375 ns before) and 449 ns at slow_cold (461 ns before), and the startup bench in 234 and 433 ns (271 and 454 ns before). At typ the restart takes longer because the current overshoots +1.15 % after SENSE (+0.41 % before), whose cause was not isolated.

## Amplifier share of the LED-current noise

At typ the amplifier took 21 % of the 0.1 to 10 Hz noise power of the LED current at code 63 and 38 % at code 1 (high range). Its input noise reaches the current through the difference between MREF's and the output units' drain voltages at full scale, and through the damping resistor XRD at code 1, where MREF is saturated. The sinks, the loads and the input pair were given area, and XRD grew from 40 to 48 kohm. Noise bench at typ, each group's power as a share of the old total:

| group | size before | size now | code 63 | code 1 |
|---|---|---|---|---|
| input pair XP1, XP2 | 20 by 1 um | 56 by 0.7 um | 7.7 to 3.6 % | 12.0 to 5.2 % |
| sinks XN1, XN2 | 8 by 2 um | 18 by 8 um | 9.3 to 0.4 % | 17.1 to 0.6 % |
| loads XP5, XP6 | 8 by 2 um | 16 by 4 um | 4.1 to 0.6 % | 9.1 to 0.9 % |
| whole amplifier | | | 21.1 to 4.5 % | 38.4 to 6.7 % |

The amplifier's noise power fell 4.7 times at code 63 and 5.7 times at code 1, and noise_fs_db and noise_c1_db read 76.27 and 66.98 dB (75.47 and 65.32 dB before). The input pair now sets most of what is left. Its area is held at twice the old one because its gate loads R, and the shorter L keeps it deeper in weak inversion, which lowers what the sinks and loads add at its input.

Each lever costs phase margin at code 1, where the crossover rose from 3.3 to 4.7 MHz (typ). Measured in the stability bench at typ:

| change | code-1 phase margin |
|---|---|
| before | 83.4 deg |
| all of the above | 64.8 deg |
| loads at 24 by 6 um instead of 16 by 4 um | about 6 deg less |
| pair at 40 by 1 um instead of 20 by 1 um, other sizes equal | 3 deg less |
| XRD at 80 instead of 40 kohm (four times less code-1 noise from the amplifier) | 21 deg less, down to 47 deg |

The loads' cost comes from the pole at their common gate, which falls with their area while the crossover stays put. XRD costs twice: the crossover rises with it, and with R's own capacitance it makes a pole that falls with it.

Note that the kit's NMOS carries more current per square at long L (reverse short-channel effect). A sink of 32 by 8 um, at XNB1's W/L of 4, carried 22 uA at the gate voltage where XNB1 carries 10 uA, so the folded cascode ran at the wrong bias and the noise figures of the first sizes were wrong. The sinks are 18 by 8 um, which carry 9.9 uA at typ, 12.2 uA at ss and -40 C, and 8.6 uA at ff and 85 C when mirrored from XNB1 at 10 uA (a mirror deck at 0.25 V of drain voltage). The PMOS loads take their gate level from the fold current, so they keep the old W/L.

The boost sinks stay at 8 by 2 um, three copies a side at the sinks' current density, because they only conduct before SENSE and area there buys no noise. Made like the sinks, they put 1500 um2 of gate on nb1. Switched at the source, the jump of their sources at SENSE kicked nb1 up by 80 mV, XNO pulled G down with it, and the code-1 current dipped 78 %. Switched at the gate instead, they turned off before the tail's boost did, so both fold nodes fell, o1 dropped and G rose: the code-1 current peaked +296 %.

The phase margins are now 64.8 to 71.6 deg over the four corners, and the full-scale supply current at typ is 413.9 uA (413.1 uA before).

## VMID pulled down when VDD drops at -40 C

With VLED at 3.6 V, ss devices at -40 C and VDD dropped to 0 V (disabled bench at a crossing, see doc/crossings.md), the level-shifter cascode in hb_cgsw saw 3.45 V from gate to drain. VMID follows VDD down until its VLED-only tap takes over, and the tap's capacitive divider (1 pF) then shares its charge with about 1 pF of hv gates on VMID, so VMID fell to 0.15 V and the nA diode stack, nearly off at -40 C, could not restore it. The divider is now ten times larger (3.3 and 6.5 pF, same ratio), so the shared charge moves VMID by a tenth as much. The same crossing now reads 3.10 V.

## Simulation time of the extracted core

Magic extracts each finger of the output array as its own device, 890 MOS devices with 288 dummies, where the schematic has one device with m=100 per group. Every transient on the extracted core took about ten times as long. make extract therefore merges devices that share all four terminals (drain and source in either order) and every size into one device with m, with the group's mean junction areas, and drops the dummies, whose terminals all sit on VSS. Every capacitor is kept. The merged netlist has 56 MOS devices and gives the same fs figures at typ as the unmerged one to five digits (0.62135 %). The kit gives m copies one mismatch draw with its sigma divided by the square root of m, as in the schematic, so the mismatch runs see the same spread.

A relative tolerance of 1e-3 in the linearity bench, rather than the project's 1e-4, took 188 s in place of 300 s at typ and moved no DNL or INL figure by more than 0.001 LSB. Once RNGI was held low while disabled (Range edges while disabled), the typ run stopped at the last code-0 turn-off with it ("trouble with node iref" at 52.9 us), so the bench is back at 1e-4.

## Ratio bench stuck at slow_cold

Once hb_ea had its enable presets and larger devices, the ratio bench on the extracted core read -100 % at slow_cold. ngspice found no operating point by gmin or source stepping and fell back to a transient, in which the bench's ideal 252 uA source drove R to 7.6 V while G was still low. With R and INN far above VDD the PMOS input pair was off, XPC passed no tail current at ss and -40 C, and the NMOS pair's gates joined la, lb and ntail, so the amplifier had no gain and G stayed at VSS. A diode from R to VDD in the bench now stands for the DAC's PMOS output, which cannot lift R above VDD. It is reverse-biased at the working point, so the other corners move by under 0.0001 %, and slow_cold reads +0.042 %. A 20 us transient from that operating point holds OUT at 25.211 mA, although signoff still notes the transient fallback.

## Range edges while disabled

The sequence bench at fast_hot read 5.02 uA of OUT current after a code-0 pulse, against 5 uA, on a floor of about 2.5 uA. The code and range change half way through EN's low time, and a range edge switched slice 2's gate switches (40 and 20 um), whose channel charge lifted the slice's gate line for about a nanosecond and turned its units on. hb_drv now passes RNG to RNGI and RNGB only while the internal enable is high, so slice 2 is never selected while the output is off. The same pulse now reads 4.43 uA. The rest of the spike comes from the code edges and is still there.

## LED model and the step control

With the step allowed to grow to 20 ns outside the bursts, the sequence bench at fast_hot stopped at the first turn-off with "trouble with xled:dled_ppg-instance d.xled.d1". The LED's series resistance was the diode model's rs, and the 50 pF sat across the whole LED, so the node between rs and the junction had no capacitance and Newton could not settle it while the current fell in 2 ns. The series resistance is now a resistor outside the junction, with the 50 pF across the junction itself, where it belongs physically. The 2 ohm by 50 pF time constant is 100 ps, so no edge figure moves. With no series resistance left in the diode model, the start-up bench then stopped at the diode at typ while VDD ramped with VLED up, so the model keeps 10 mohm of its own. The start-up bench still stopped there at slow_cold, with either LED model, once hb_drv gated RNGI, and a shorter run of the same deck did not stop, so the failure depends on the step sequence. Its step is now held to 2 ns (from 5 ns), and all four corners run.

## Reset that cut a pulse

The first hubeam_ctrl dropped EN at reset and returned to idle, so a request that fell and rose again just after a short reset raised EN about 4 clocks (80 ns) later, well inside the time that the analog side needs to turn off and reset its delays. Reset now starts the same 26-clock off window as the end of a pulse. A request that rises inside it is held and served when it ends, and a request already high when reset came (held through it) is not served until it falls and rises again, for which the window keeps a flag of its own. The logic bench has a slot for the case (reset in a pulse, then a new request at once), which the earlier logic fails with EN rising 5 clocks after reset (a development run of the logic bench on the earlier RTL).

## Clock edges inside the transient

With hubeam_ctrl inside the sequence bench through d_cosim, the first run stopped with "time reversal" in Icarus' shim. ngspice rejected a long analog step across a clock edge that the logic had already taken, and d_cosim cannot take an edge back. The step bursts now begin on the falling clock edge before each load and each EN drop, so that the step is short when the logic moves. Any XSPICE device also makes ngspice cut trtol from 7 to 1, which took the sequence bench from 33290 to 41317 time points and from 297 to 393 s at typ (two development runs side by side, not kept). The deck sets xtrtol to 7, the value that every other bench runs with.

## Model edge without the loop

The model's enable edge was first fitted with R fed from an ideal current source and the loop closed. At slow_cold R ran to 5.7 V and the loop never started, because nothing limits an ideal source. The edge deck now holds G at the core's full-scale level with the amplifier cut off from the gates, so the edge it fits is that of the cascode gates. The model therefore has no slewing of G and no sense handover, and its settling tail fits to zero at every corner. Its DAC deck runs hb_bias with BIASEN and VMID from bench sources, because hb_bias, hb_cgsw and hb_dac enabled together found no operating point at typ.

## Flow settings for hubeam_ctrl

The stock flow's synthesis ran ABC with a delay target of 0, because it reads the clock period from an SDC only when that sets clk_period, so flow/config.mk gives ABC_CLOCK_PERIOD_IN_PS of 20000. A hold uncertainty of 0.25 ns, the same as for setup, made the flow insert 56 hold buffers into a block of 109 cells. The SDC now keeps 0.25 ns for setup and 0.05 ns for hold, and the routed block meets hold at both corners with a small margin (development runs of the flow bench, not kept).

## CI time of the benches

CI used 334 minutes of CPU on commit 65ffa01, which a machine with 2 cores cannot finish within 120 minutes. Most of it went to benches that wait out transients for static figures, and to step bursts that cost more than they saved. Every row, corner, code and sample is kept; the benches now reach the same figures in fewer time points.

- fs reads each range from an operating point that ngspice finds by a 4 us power-up in steps of at most 2 ns (`optran`, see Power-ups for the operating point), in place of a 6.4 us transient through two enable sequences. The before and after figures below were taken with a 2 us power-up in 10 ns steps, which the larger DAC of a later commit no longer allowed.
- linearity starts each range from such an operating point at code 63, which the range's transient finds by its own power-up, and steps the code down to 1 with EN high, 400 ns a code, with the step allowed to grow to 50 ns. Code 0 comes once from an operating point with every code pin low, because hb_drv gates the range off at code 0. No timer switches during the steps, so the bench runs at a relative tolerance of 1e-3, which read the currents of every code within 0.01 % of 1e-4 in a third of the time. A dwell of 300 ns left codes 52 to 58 up to 0.016 % short, and of 200 ns up to 0.14 %, so the dwell stays at 400 ns. Each code is read at the end of its step rather than as a 50 ns mean, because the step there is often 50 ns long and ngspice's mean needs two points.
- A DC sweep of the code would have been cheaper still, but ngspice's Newton does not follow the enabled circuit from one code to the next: a sweep through a behavioural code source needed gmin stepping at every point and stopped at code 57, and operating points from a `.nodeset` of the code-63 solution converged at codes 63 and 62 only.
- The enable and sequence benches hold the step to 2.5 ns throughout. Their step bursts (a pulse corner every 2.5 ns for 0.8 us after each enable and 0.35 us after each turn-off) made ngspice cut the step after every corner, and held 95 % of the enable bench's 21954 time points. Without them the sequence bench stopped at typ 90 ns after a turn-off, at the LED diode, just as the bias hold timer handed the gates to PARK, so a burst of 150 ns stays at each turn-off. The sequence's requests are now 1.2 us long and 0.8 us apart (1.5 and 1.5 us before), which still reads each pulse 1 us after EN and its off state from 300 ns after EN falls.
- The stability bench finds each of its eight operating points by the same power-up as fs in place of a transient through the enable sequence; 10 ns steps stopped at slow_cold at code 63 in the high range.
- The input buffer bench lets the step grow to 5 ns (0.5 ns before). A relative tolerance of 1e-3 halved its time again but read the largest lv voltage 17 mV low, so it keeps 1e-4.

The rewritten benches against their predecessors, on the same circuit (commit 75c5d41), typ unless a corner is named:

| bench | figure | before | after |
|---|---|---|---|
| fs | err_lo_pct, err_hi_pct | 0.621349, 0.621151 | 0.621462, 0.621246 |
| linearity | dnl_lo_lsb, inl_lo_lsb | 0.00539, 0.0161 | 0.00497, 0.0141 |
| linearity | dnl_hi_lsb, inl_hi_lsb | 0.00472, 0.0146 | 0.00453, 0.0145 |
| stability, slow_cold | pm_lo_deg, pm_hi_deg | 82.2667, 79.9895 | 82.2667, 79.9895 |
| enable | rise_ns, fall_ns, settle_ns | 88.06, 119.11, 543.15 | 87.82, 119.11, 542.77 |
| enable | peak_pct, dip_pct | 13.08, 41.38 | 13.55, 41.44 |
| enable | lv_vmax_v, hv_vds_max_v, hv_vgd_max_v | 1.34899, 2.91580, 2.65292 | 1.34899, 2.91605, 2.65274 |
| sequence | bad_steps | 0 | 0 |
| drv_stress | lv_vmax_v, bad_outputs | 1.28541, 0 | 1.28522, 0 |
| drv_stress, fast_hot | lv_vmax_v, bad_outputs | not run | 1.38504, 0 |

The tolerance that these rows show is 0.0002 % of full scale, 0.002 LSB of DNL and INL (the code-0 current is now a settled operating point, 53 nA, where the old bench read -14 nA 400 ns after code 0), 0.5 ns of edge time and 0.5 % of the enable peak, whose sharpest part the finer step resolves better. The enable bench took 16639 time points after the change, against 21954 before.

## LED current ripple from VLED

With 100 mV peak to peak on VLED and the LED feed at code 63 high range, the LED current rippled 0.017, 0.174 and 0.382 % of 25.2 mA at 100 kHz, 1 and 2 MHz (ripple bench, typ), against the 0.05 % goal. Below about 100 kHz the loop holds R equal to X, so a ripple on X costs nothing. From 1 MHz up the loop has little gain left, and a ripple on X moves the output units' current directly, about 0.1 % per mV of X at 2 MHz. An AC probe of the enabled circuit (`optran` power-up, then AC on VLED with the LED attached) split the X ripple at 2 MHz (typ, per volt of VLED) as follows.

| change in the probe | VCG1 | X | LED current (100 mV at 2 MHz) |
|---|---|---|---|
| none | 40 mV | 39 mV | 0.379 % |
| VCGF held by an ideal 1 uF | 22 mV | 28 mV | 0.268 % |
| VCG1 and VCG2 held by an ideal 1 uF | 0 | 13 mV | 0.131 % |

The gates' own ripple came from the followers, whose drains sat at VLED (1/57 of it through their output conductance) and whose gates were on VCGF (22 mV/V at 2 MHz through the feed). The gate-drain capacitance of the cascode is only 17 fF and played no part. The 13 mV/V that remains with the gates held is the cascode's own output conductance (gm/gds about 57 at OUT 1.45 V, 1.4 % of OUT reaches X), 2.3 % at slow_cold, so no low gate impedance alone reaches 0.05 % at any corner (0.13, 0.19 and 0.27 % at typ, fast_hot and slow_cold with ideal gates).

hb_cgsw now regulates X at MHz. An lv amplifier senses X through 2 pF and drives the shared follower gate gb through 1 pF, so the cascode gates move against any ripple on X (a regulated cascode, AC-coupled so that the replica still sets the DC level). The loop gain at 2 MHz is 8.8, 6.3 and 10.6 at typ, fast_hot and slow_cold, with 45, 53 and 43 degrees of phase margin (loop broken at the input capacitor). The follower bias doubled to 20 uA to keep the gate pole above the crossover, and a PMOS clamp holds each follower's drain one VSG above its gate node, so the drain no longer follows VLED. The ripple bench now reads 0.020, 0.047, 0.026 and 0.048 % at typ, fast_hot, slow_cold and slow_hot, at 61 uA more supply current at typ (474 against 413 uA): 10 uA in the amplifier, 26 uA in the two followers and 28 uA of slew current that the clamps take.

Failures met on the way, each on the whole circuit:

| attempt | result | cause and fix |
|---|---|---|
| amplifier output into a PMOS pull-down on each gate | loop gain 5 at 1 MHz | the pull-down's source is the gate itself, so it shares the signal with the follower and only half reaches the gate; the amplifier drives the follower gate instead |
| boost loop closed at SENSE | amplifier output at its floor for tens of us, ripple worse | SENSE came while the gates still rose, and an AC-coupled loop settles a step of X with its high-pass time constant times the loop gain; a boost timer now closes the loop 150 to 200 ns after SENSE |
| follower gate reset by a switch whose gate was pulled up by 2 Mohm from VCGF | VCGF 19 mV low through the whole reset | the pull-up current loaded the replica; a latch without static current drives the switch |
| the same switch's gate pulled up to VLED | 2 MHz ripple doubled (AC probe, 0.050 against 0.026 %) | VLED reached gb through the switch's overlap; the latch swings between 0 V and VCGF |
| boost timer of 1 pF | enable bench stopped at slow_cold ("trouble with xled", 1.33 us) | the boost edge came 830 ns after EN, just after the bench's step burst ends; the timer is back to 0.5 pF, so the edge falls inside the burst at every corner run |
| follower drain clamp straight to VSS | no operating point at slow_cold | the follower drain rested on leakage at -40 C; 5 Mohm from each drain to its gate node gives it a DC path |
| clamp switched off with CASON instead | 3.32 V gate to drain on the switch at typ | the open clamp let the drain float to VLED; dropped for the 5 Mohm path |
| slew source at 30 uA with the 20 uA bias | 34 % peak at code 40, typ | the gates rose 40 % slower and SENSE came at 65 % of the rise; the slew source is 35 uA |

The enable figures against the previous commit are rise 74.8 (88.1), fall 120.5 (119.1) and settle 537.7 ns (543.2) at typ. The largest peak is 12.0 % at typ (13.1) but 38.8 % at fast_hot (25.0), at code 1 high range: the follower gate now carries 1.2 pF, which slows VCGF and VCG at EN, and the gate overshoots by 60 mV at SENSE. The deepest dip at typ grew from 41.4 to 50.0 %, at code 1 high range. The disabled current at fast_hot is 4.44 uA (4.38). At the fast_hot_low crossing, hb_cgsw_enable reads a first gate rise of 329 ns (302) and the gate 30 % below VCG at SENSE (19 %), because the follower gate's charge slows VCGF at the first enable; the other crossings were not rerun.

## Reference-path noise

The 1/f noise of the LED current from 0.1 to 10 Hz was 75.5 dB below full scale at code 63 and 65.3 dB below the setting at code 1 (noise bench, typ, high range), against goals of 80 and 68 dB. MREF alone held about 77 ppm at full scale, so no sizing of the other devices could reach 80 dB. Three changes were made, each measured with the per-device shares of the noise bench at typ.

| step | change | code 63 | code 1 |
|---|---|---|---|
| before | | 75.5 dB | 65.3 dB |
| 1 | MREF two output units, every DAC unit 4 uA at twice the width (252 uA at code 63, ratio 50 a slice) | 77.6 dB | 69.1 dB |
| 2 | DAC diode ten units at 40 uA from four IREF copies, VBPC sink 20 uA | 78.5 dB | 69.2 dB |
| 3 | IREF diode and every IREF copy 8 by 16 um | 79.0 dB | 69.3 dB |
| 4 | VCG from the DAC current (next notes), X at VY at full scale | 80.1 dB | 68.7 dB |

The last step moved no noise source. It raised X at code 63 with OUT at 0.6 V from 0.19 to 0.22 V, so MREF sits further from triode, and the amplifier's input noise reaches the current about half as strongly while MREF's own share grows. Every corner then reads 79.3 to 80.3 dB at code 63 and 68.6 to 68.8 dB at code 1. At code 63 the amplifier's input pair, sinks and loads hold 23 % of the power at typ and 45 % at fast_hot, so the hot corners reach 80 dB only with larger sinks and loads in hb_ea. The copies are 8 by 16 um rather than 4 by 32 um because the longer devices lift the IREF pin to 0.85 to 0.97 V, where the VDD detector's 0.5 by 4 um copy starves and SUPPLYOK never rises.

## IREF kicked up at enable

With the IREF cells at 8 by 16 um, the enable bench at typ read a 48 % peak and a settling time of 933 ns. IREF rose from 0.51 to 0.59 V at EN and took about 1 us to return. The switched copies sit in triode with their drains at VSS while disabled, and as ENI lifts their drains they keep only about two thirds of their channel charge, which flows onto IREF. The switched area grew about seven times while the node's capacitance grew about three times, so the kick tripled (70 to 110 mV over the corners), and the larger gate load slowed the recovery through the 10 uA diode. The DAC then ran up to twice its current until SENSE, and the CASON and SENSE timers ran 20 % fast.

A larger capacitor on IREF does not help, because the error integrated over the recovery is the injected charge over the diode's gm. A kit capacitor from IREF to ENB cancelled the kick at typ but left -18 to +18 mV over the corners. The fix is a MOS capacitor of the same cell (XMCAN, 8.4 by 16 um, m=3) with its source and drain on ENB, whose channel forms as ENB falls and takes back charge in proportion to the same overdrive. IREF now moves by at most 2 mV from 20 ns after EN at all four corners (first EN pulse of the enable bench, development runs).

## VBPC behind VBP at enable

With the DAC cascodes scaled to 12 um with the 4 uA units, VBP fell below its final level by 150 mV for about 200 ns after EN (enable bench, typ). VBPC, pulled from VDD by its 20 uA sink, had twice the gate area per uA of the VBP side, and while VBPC was still high the diode's cascode blocked the diode, so nothing stopped VBP. The DAC overshot with it, and at code 63 the copy DAC's current passed the 40 uA feed of the VCG replica, which left VCG 100 mV high at SENSE. The cascodes and XMB2 are now 6 um at 4 uA, which restores the old ratio of gate area to current on both nodes. The DAC current at code 63 stays within 0.1 % of its value at R = 0.25 V up to R = 0.65 V at slow_hot (hb_dac with ideal sinks, development run), as it does with 12 um.

## VCG from the DAC's own current

The cascodes put X at VCG1 less VGS of the cascode at the code's current, so with VCG fixed at the full-scale density X sat 150 to 260 mV above VY at codes 1 and 8, and the output units ran at a larger drain voltage than MREF until SENSE. VCG now comes from a replica that carries the code's current. hb_dac holds a copy of the DAC with units of an eighth of the width (0.5 uA, 31.5 uA at code 63) on the same switch lines, whose output RC feeds an lv mirror in hb_bias. The mirror sinks the copy current through a 2.5 um hv replica diode from VCG, which gives the replica the slices' density of code times 0.2 uA/um in either range. A small amplifier (PMOS pair in weak inversion, 2 uA tail, 4 uA in all) holds the replica's source at VY with an hv shunt from VCG to VSS that takes the rest of the 40 uA feed, 8.5 to 39.5 uA. A 0.5 pF capacitor across the shunt compensates the loop, which has 55 to 72 degrees of phase margin at 3.5 to 6.5 MHz at codes 1 and 63 over the four corners (loop broken at the amplifier's input, development runs). The feed grew from 25 to 40 uA, and XMSP in hb_bias (30 um) stands beside the 50 um level shift in hb_cgsw to keep its 0.5 uA/um. The two rppd segments under the old replica are gone. Everything runs while the bias runs, after SENSE too.

Just before SENSE in the enable bench, X now sits 1 to 11 mV above VY at codes 1 and 8 at typ (was 145 to 261 mV) and 14 to 27 mV at fast_hot (was 104 to 314 mV). Where the LED current has risen by then, it is within -0.1 to +2.6 % of its final value (was +7.6 to +11.2 % at code 8, and +22.9 % at code 1 in the high range once MREF was doubled). The peaks and dips that remain come after SENSE. When the amplifier's boost ends, G falls and the current dips by 33 to 43 % at codes 1 and 8 within 20 ns, then overshoots by up to 14 % (code 8) as the loop recovers. At codes 40 and 63 the cascode gates are still 130 to 340 mV below VCG when SENSE comes, so X is 100 to 160 mV below VY and the current 14 to 56 % low at that moment.

## Disabled operating point without the replica resistor

Once the rppd segments under the replica were gone, the enable bench at typ stopped at its first time point with "trouble with xled:dled_ppg-instance d.xled.d1". While disabled, the stack from VCGF through the level shift and the replica ended in the mirror, which is off, so its nodes were set by leakage alone and Newton, gmin and source stepping all failed. A small NMOS (XDRS) now holds the replica's source at VSS while the bias is off, as the resistor did, and the disabled operating point converges at once.

## Power-ups for the operating point

Newton does not find the enabled circuit's operating point, so the fs, noise, stability and linearity benches take it from a power-up (optran). With the larger DAC, the noise bench's power-up in 5 ns steps stopped at typ with "trouble with node iref", and the fs bench stopped at slow_cold and fast_hot in 10 ns steps on the unchanged circuit too. In 2 ns steps every one of them converged, and the noise bench's power-up took 7 s instead of failing after 48 s. The IREF node now carries about 20 pF of gates, which the 10 uA reference charges from zero in about 1 us, and a 2 us power-up left full scale 2 % low at slow_hot and 0.6 % low at typ. The gate current of XMCAN read 43 nA there, which was the node still charging, against 1 nA of true leakage. A 4 us power-up agrees with 5 and 8 us within 0.01 % (fs at slow_hot, development runs), so these benches now power up for 4 us in 2 ns steps. Steps of 5 ns read full scale at the four corners as 2 ns steps do in three quarters of the time, but the CI run on commit 610a20a lost 3 of the 30 mismatch samples of fs and 5 of linearity at typ, each stopping at IREF. Samples 6, 22 and 24 of fs finish in 2 ns steps (and in 4 ns steps), so every power-up stays at 2 ns. The linearity figures at slow_hot fell from 0.13 to 0.01 LSB with it, because IREF no longer drifted under the code steps.

## Supply cut in hb_bias and hb_dac

With MREF doubled, the VCG replica and the ripple boost, the supply bench read 696.9 uA at typ against the 650 uA row. hb_bias and hb_dac now take 56.5 uA less (640.4 uA, supply bench at typ on the extracted core, before hb_cgsw's own cut). The copy DAC runs at a sixteenth of each unit, 15.75 uA at code 63, with the replica diode XMR narrowed to keep the slices' density. The VCG feed is 25 uA, and the extra level shift XMSP is gone, because at 25 uA the 50 um level shift in hb_cgsw is back at its 0.5 uA/um. The VBPC sink is 10 uA. PARK is fed from a copy of IREF through an hv mirror from VLED in place of the rhigh resistor, so the resistor's spread no longer reaches it: PARK reads 0.3045 V at fast_hot with bcs and with wcs passives (0.2894 V with wcs before), so an off cascode sees 3.2955 V gate to drain with OUT at 3.6 V (schematic block benches). The 1:6 mirror is built from 1 by 2 um hv PMOS, and no mismatch sample was run on it, so PARK's margin of 4.5 mV is nominal.

Five failures came on the way:

| attempt | result | cause and fix |
|---|---|---|
| the VLED detector halved | with VDD last at typ the LED current never settled (24.06 mA at 4.2 us) | SUPPLYOK rose with VDD at 0.84 V, because the VDD detector already reads good from about 0.6 V and only the VLED detector's delay held SUPPLYOK back; the boost loop then latched a wrong X. The detector keeps its size and the VY reference gives the 5 uA instead. The VDD detector's low trip point stays a hazard during a slow VDD ramp |
| a 20 uA VCG feed | VCG1 12 to 13 mV below VCG | the level shift in hb_cgsw ran at 0.4 uA/um against the followers' 0.42 uA/um; the feed stays at 25 uA |
| XMRP as two IREF cells in series | IREF kicked by +11 mV at enable, peak 15.5 %, settle 653 ns | one 4.4 um cell gives the 5 uA, and XMCAN is trimmed from 8.4 to 7 um, so the kick stays within 1.3 mV at typ and fast_hot |
| the VBPC sink at 10 uA with 6 by 0.8 um DAC cascodes | VBP dipped 125 to 200 mV at enable, VCG 8 to 13 % high at SENSE at code 63 | the cascodes in the units, XMRC and XMB2 are 0.6 um long at the same W/L, which halves their gate load; 0.4 um removed the dip but moved full scale by 0.15 % at the outer corners |
| the copy DAC's 0.25 um sources at L 2 um | 20.3 uA in place of 15.75 uA at code 63 (22.4 uA at fast_hot), 2.6 uA left for the shunt | narrow-width effect; the sources are 2.6 um long (16.1 uA at typ) and XMR 1 um |

## Follower and slew currents in hb_cgsw

The ripple boost had doubled the followers to 20 uA and the slew sources to 35 uA, most of which ended in the followers' drain clamps once the gates were up. The followers now run at 15 uA in 36 um, the same 0.42 uA/um as before, so that VCG1 still lands on the replica's level, and the slew sources stand at 22.5 uA. A second sink joins each level shifter from CASON until SENSE, so the slew current doubles only while the gate rises. The level shifters run at 2.5 uA. hb_cgsw takes 34 uA less at typ (supply bench on the extracted core, 697.0 to 663.0 uA before the cut in hb_bias and hb_dac). Followers at 20 uA with the 22.5 uA slew source left 2.5 uA of margin, and the cascode gates never came up at slow_cold (sequence bench, 10 bad steps), so the follower current had to fall with the slew current.

## Disabled operating point at slow_cold

The sequence bench starts at code 0 with EN low, and at slow_cold its operating point failed ("Transient op failed"). With the bias off, ls1, fs1 and lsn1 in hb_cgsw rested on leakage alone, and vmh hung on nA diodes at -40 C. Each slice now has 10 Mohm from VLED to its level-shifter rail, 10 Mohm from its slew source's drain to VMID and a minimum switch that holds lsn while the bias is off, and a nodeset puts vmh at 0.7 V. Neither the hold paths nor the nodeset converged alone; together they do, and the sequence bench passes at slow_cold and typ. The new paths draw 0.2 uA a slice while it is on.

## Tail of the ripple boost

The boost loop is AC-coupled, so it forgets an error of gb only with its high-pass time constant. After an enable or a power-up the cascode gates move for several microseconds: at fast_hot VCG1 is 45 mV off at the end of the 4 us power-up and the LED current 0.07 % low, and in the enable bench 2 us after EN the current is within 0.014 % at fast_hot and 0.001 % at slow_hot (transients of hb_cgsw's development, code 63 high range, final value at 12 to 16 us). Closing the loop 270 to 360 ns after SENSE in place of 150 to 200 ns put the current within 0.009 % 2 us after EN at every corner, but moved the stability bench's pm_lo at fast_hot from 50.18 to 49.96 degrees, because that bench reads its loop at the end of a 4 us power-up and the boost loop's state at that moment. Closing it 0.65 us after SENSE left gb within 1 mV, but the ripple bench at slow_hot and the sequence bench at slow_cold then stopped at the LED model about 1.1 us after EN, where the benches' small-step window ends. 1 Mohm for XRG barely shortened the tail. The boost timer therefore stays as it was, and the tail remains: the linearity bench at fast_hot reads INL 0.087 to 0.090 LSB, part of it from this drift under the code steps, against 1 LSB.

## Phase margin at code 1 with MREF doubled

Doubling MREF halved the pole at R at code 1, where MREF carries 4 uA in twice the gate area, and the drawn parasitics (93 fF on R, 56 fF on o1) added more lag, so the stability bench read 46.35 degrees at typ in the high range on the extracted core (55.5 on the schematic), against 50. The amplifier's tail is now 7 uA in place of 10 uA (XPT 8 by 1.15 um), which lowers the input pair's gm and the code-1 crossover from 6.7 to 5.8 MHz at typ without moving the amplifier's first pole. The worst case over the four corners is now 54.0 degrees (code 1, OUT 3.3 V), and code 63 reads 68.6 to 86.6 degrees. The Miller capacitor cannot grow: at slow_cold the loop's phase at 100 Hz is already -44 degrees, and 12 pF made it -55, which the stability script rejects as a loop gain of the wrong sign. A larger XRZ gave up to 63 degrees at typ but at most 52.8 at slow_cold and deepened the code-1 dip. A capacitor across XRD, smaller loads and a smaller mirror of the NMOS pair gave the same margin or less. The smaller tail costs noise at fast_hot (noise_fs 80.74 to 80.38 dB; a 6 uA tail read 80.15 dB), and the enable peak there rose from 11.7 to 14.1 % (code 40, low range), while typ and slow_cold improved (13.2 to 9.9 % and 16.4 to 12.2 %).

With XPT at 7 by 1 um, the enable bench at slow_cold found no disabled operating point (gmin stepping, source stepping and the transient start all failed, with no node named), and a 10 by 1.4 um tail failed the same way, while 8 by 1.15 um and 14 by 2 um converge. The disabled operating point there is reached by gmin stepping, so it depends on small differences in the netlist.

## Dip at SENSE

With VCG tracking the code, X sits near VY before SENSE, but the LED current still dips at SENSE: at typ by 43 % at code 1 and 28 to 32 % at code 8, and by 13 % at code 40 in the high range (enable bench, extracted core). The amplifier's slew boost ends at SENSE by switching its sources, and the switched sources kick nb1 up by 21 mV and IBEA down by 28 mV through the boost devices' gate capacitance. XNO and XPB1 then pull G down, and because G sits near 0.25 V in weak inversion at code 1, the current falls by 40 %. At codes 40 and 63 SENSE comes while the current is still rising (58 % of final at code 63 in the low range, X 0.10 V against VY at 0.25 V), so any boost left after SENSE adds slew and a peak.

Three attempts were made on the schematic of hb_core at typ (enable bench; peak and dip in %, the worst of the eight pulses, settle the longest):

| attempt | change | worst peak | worst dip | longest settle |
|---|---|---|---|---|
| before | | 11.0 (code 8 high) | 42.6 (code 1 high) | 511 ns |
| 1 | the boost's gates on their own bias nodes, faded out after SENSE through a device scaled from MREF, so that the fade runs in proportion to the code's current | 17.6 (code 63 low) | 6.9 (code 1 high) | 626 ns |
| 2 | the boost's gates fed from nb1 and IBEA through 200 kohm | 9.2 (code 1 high) | 34.3 (code 1 high) | 536 ns |
| 3 | attempt 1 with a 45 uA tail boost, ended at once at SENSE above about code 20 by a detector on G, and otherwise cut once the fade reaches a tenth | 5.1 (code 63 low) | 7.9 (code 40 high) | 843 ns |

Fourteen variants of these (fade lengths, boost sizes, the detector's load and threshold) moved the misses between codes but none met 5 % for both figures at every code. Own bias nodes for the boost remove the kick, and a slow fade holds the low-code dips to 1 to 4 %, but at code 40 the sense step rings (R swings from 0.21 to 0.38 V in the high range), so an abrupt end leaves a 7 to 8 % dip there and a slow fade a 7 to 9 % peak in the low range. Codes 40 in the low and high range run at the same G (0.52 V), so no detector on G can tell them apart. The remaining misses come from SENSE arriving before the current has settled and from the loop's damping at that moment, not from the boost, so nothing was kept, and enable_dip stays in signoff/pending with its figure.

## Disabled operating point after the supply cut

After the cuts in hb_bias and hb_cgsw, the enable and sequence benches at slow_cold found no operating point for the disabled circuit at their first time point (Newton, dynamic and true gmin stepping and source stepping failed, and the transient fallback stopped with every node at NaN). While the bias is off, VCGF, VCG and the follower gate gb rest on leakage alone (0.74, 0.37 and 0.74 V in a solution that converged), and with the extra level shift XMSP gone only one subthreshold diode at -40 C joins VCGF to VCG. Restoring a 30 um diode there converged, and a 1 um one did not, and neither did a 10 Mohm resistor, an hv switch from VCGF (or VCGF and VCG) to VSS while disabled, nodesets on VCGF, VCG and gb, or more gmin and source steps. A smaller shunt resistance on every node (ngspice's rshunt, 1e12 ohm in place of 1e14 ohm, 1 pA per volt) converged at once, so the whole-circuit configuration now uses it. It adds at most a few nA to any current that a row reads. The transient benches that start disabled (compliance, disabled, enable, restart, ripple and supply) also take their first operating point from a 4 us power-up with EN low, as the static benches do. The sequence bench cannot, because its d_cosim logic does not follow the power-up, and EN then never rose.

## Supply budget

The supply row is 650 uA at typ, with the LED excluded, at full scale in either range. The supply bench reads SUPPLY_TOTAL at typ on the extracted core (CI_RUN), against 413 uA before MREF was doubled and the branches for light quality were added. The branches that this work added or changed, at typ and code 63 in the high range, with their currents from the development runs of each block:

| branch | block | current | note |
|---|---|---|---|
| DAC at code 63 | hb_dac | 252 uA | twice the former 126 uA, for MREF's second unit |
| DAC diode | hb_dac, hb_bias | 40 uA | ten units, four IREF copies |
| VBPC sink | hb_bias | 10 uA | as before the noise work |
| copy DAC for the VCG replica | hb_dac | 16.1 uA | a sixteenth of the DAC, while the bias runs |
| VCG feed (XPCG), the replica and its shunt | hb_bias | 25.2 uA | 9 to 25 uA of it in the shunt, from VLED |
| replica amplifier | hb_bias | 2 uA | |
| VLED reference (XPR) and VY reference (XPYR) | hb_bias | 5.0 and 4.9 uA | halved with the feed |
| PARK copy of IREF and its mirror | hb_bias | 0.06 and 0.37 uA | from VLED, also while disabled |
| followers | hb_cgsw | 2 x 15 uA | 0.42 uA/um |
| slew sources | hb_cgsw | 2 x 22.5 uA | doubled only from CASON to SENSE |
| level shifters | hb_cgsw | 2 x 2.5 uA | |
| ripple boost amplifier | hb_cgsw | 10 uA | |
| hold paths while disabled | hb_cgsw | 0.2 uA a slice | while the slice is on |
| amplifier tail | hb_ea | 7 uA | 10 uA before |
| enable presets | hb_ea | about 480 uA for 19 to 30 ns | counted as transient current, nothing static |
| rise boost sinks in hb_cgsw | hb_cgsw | 2 x 2.5 uA from CASON to SENSE | nothing static |

## LED-current noise shares

The noise bench prints each device's share of the 0.1 to 10 Hz noise power of the OUT current. On the circuit as it stands (CI run on commit e82267f, typ, high range, extracted core; the names of the drawn devices are those of the merged extraction):

| device | what it is | code 63 | code 1 |
|---|---|---|---|
| MREF (X525, two units) | reference device, 5.66 by 0.7 um a unit | 46.0 % | 63.1 % |
| hb_dac XMR | the DAC's PMOS diode, ten units at 40 uA | 32.4 % | 2.5 % |
| hb_dac bit units XMS | bit 5 2.7 %, bit 4 1.3 %, bit 3 0.7 %, bit 2 0.3 % | about 5 % in all | 25.9 % (bit 0) |
| hb_bias XMREF and XMBP | IREF diode and the DAC diode's copy, 8 by 16 um | 5.5 % | 0.4 % |
| amplifier input pair (X28, X32) | 56 by 0.7 um each | 7.1 % | 5.1 % |
| amplifier loads (X851, X89) | 16 by 4 um each | 1.7 % | 1.2 % |
| amplifier sinks (X29, X931) | 18 by 8 um each | 1.0 % | 0.8 % |
| output units of the slices (X9, X2) | 200 units each | below 0.4 % | 0.6 % |

The whole LED current carries 2253 nA rms at full scale (89.4 ppm, 80.97 dB) and 127.7 nA at code 1 (319 ppm, 69.92 dB). MREF and the DAC's diode set the full-scale figure, and MREF with bit 0's single unit the code-1 figure. A third MREF unit or a larger DAC diode would each cost supply current (126 uA for a third MREF unit) that the 650 uA row no longer leaves.

## CPU time of CI after the light-quality work

The clean-clone CI run on commit e82267f took 1932 s on 8 cores and 230.8 minutes of CPU, against 150 minutes. The circuit grew (the copy DAC, the replica amplifier, the ripple boost and its timers), and about 100 minutes went to 4 us power-ups: every ngspice analysis that needs an operating point repeats the power-up from zero, so linearity took six a run, stability sixteen (two AC analyses for each of its eight cases) and noise five. One power-up takes about 7300 Newton iterations, most of them in its first microsecond, so a shorter power-up saves little (2 us took as long as 4 us and read full scale 0.29 % low).

| attempt | result |
|---|---|
| linearity takes its power-up inside each range's transient and reads code 0 once, since the range is gated off at code 0 | three power-ups a run in place of six, the same figures (dnl_hi 0.00249948 LSB, inl_lo 0.00321375 against 0.00321341 at typ), about 35 minutes less; kept |
| power-ups in steps of 4 ns | fs lost mismatch sample 26 at typ ("trouble with node iref"); dropped |
| KLU in place of Sparse | 6 % faster on fs; not kept |
| a supply ramp in the power-up (optran's last argument, 1 us) | full scale 48 % low; dropped |
| a relative tolerance of 1e-3 in fs, as in linearity | a quarter less time and full scale within 0.002 % at the four corners; kept, because at 1e-4 the power-up also stopped at IREF in mismatch sample 28 of the CI run on commit 19de5f8, which 1e-3 (and steps of 1.5 or 3 ns, or trapezoidal integration) finish; all 34 runs of fs finish at 1e-3 |

The clean-clone run on commit 19de5f8, with three power-ups a linearity run, used 183.6 minutes of CPU in 1577 s. The CPU time stays over 150 minutes and is listed in signoff/pending (ci_cpu) with the figure of the last clean-clone run.

## Start-up with VDD last at fast_hot

The clean-clone CI run on commit e82267f failed the startup row at fast_hot: with VDD ramping last, the LED current ended at 40.9 mA and never settled. SUPPLYOK rose at about 0.67 V of VDD, and CASON, SENSE and the ripple boost followed within 0.4 us, with VDD at 0.72 V when the boost closed. The boost's reset latch in hb_cgsw never flipped to reset, because its pull-down is an hv NMOS gated by VMID, which follows VDD here, and it cannot beat the latch's pull-up below about 0.75 V at ff (0.80 V at tt, 0.85 V at ss). The follower gate gb was therefore never reset to VCGF, the loop closed with gb 0.88 V low and X at 17 mV, and the AC-coupled loop held that X while XRG pulled gb back over microseconds. At typ the same happened more mildly (gb 0.12 V low at the end of the run).

SUPPLYOK now also waits for a VDD level detector in hb_bias: a 1 uA copy of the PMOS reference (XPOH) against a long hv NMOS gated by VDD (XNOH, 0.5 by 3 um), whose output is a third input of the SUPPLYOK NOR. It trips at 0.91 V at fast_hot, 0.96 V at typ and 1.00 V at the slow corners, 74 mV below the 1.08 V minimum at slow_cold (no mismatch sample was run on it). The branch is off while the bias is off. BIASEN's edge kicked its output to 1.48 V through the gate capacitance, over the lv limit, so it carries 37 fF. The startup bench now settles in 227 ns at fast_hot (25.757 mA), 215 ns at typ, 346 ns at slow_cold and 300 ns at slow_hot (development runs on the extracted core), and the supply bench reads 1.2 uA more at typ.

## Phase margin with fast devices at -40 C

The stability bench ran only at the four CI corners, none of which has typical or fast devices at -40 C. There the input pair and MREF, both in weak inversion, have their most gm, so the code-1 crossover rises to about 8.5 MHz (5.8 MHz at typ), and the zero that XRZ (4 um, about 2.1 kohm) makes with the Miller capacitor lay too far above it. `signoff run signoff/hubeam_cold.toml` on commit 78f56b6 read pm_hi 45.0 deg at fast_cold (ff, -40 C, 1.32 V, 3.6 V, bcs passives), 45.1 deg at fast_cold_low (1.08 V, 2.7 V) and 49.8 deg at typ_cold (tt, -40 C, 1.08 V, 3.6 V), and pm_lo 48.7 deg, against 50, always at code 1.

XRZ was lengthened in steps, each drawn into the extracted core's netlist and run through the stability bench at code 1 and code 63 in the high range with OUT at 3.3 V (development runs, degrees):

| XRZ | fast_cold, code 1 | fast_cold, code 63 | slow_cold, code 1 | typ, code 1 |
|---|---|---|---|---|
| 4 um | 45.0 | 58.0 | 54.2 | 54.0 |
| 5 um | 51.0 | 62.8 | 59.2 | 59.9 |
| 6 um | 55.4 | 61.4 | 60.9 | 64.8 |
| 7 um | 58.3 | 50.9 | 59.9 | not run |
| 8 um | 59.5 | 37.7 | 57.0 | 70.6 |

Above 6 um the code-63 crossover at fast_cold climbs to 26 to 30 MHz, where XRZ and the capacitance of o1 add a pole, so the full-scale margin falls faster than the code-1 margin gains. XRZ is now 6 um (about 3.2 kohm), redrawn in layout/hb_core.py within the same row, and the core's area is unchanged. The enable bench moved little with it (typ, slow_cold and slow_hot: settle 750, 841 and 756 ns, dip 45.7, 47.4 and 43.2 %, development runs on the extracted core). In the clean-clone CI run on commit 5311e8b the four corners read pm_lo 65.4 to 74.2 deg and pm_hi 60.9 to 71.5 deg, and hubeam_cold pm_lo 59.7 to 63.5 deg and pm_hi 55.4 to 59.3 deg (worst at fast_cold, code 1, OUT 3.3 V). That run used 183.0 minutes of CPU in 1788 s, about the same as commit 19de5f8 with the stability bench at four corners, because the other benches ran faster; the seven stability runs in 1.5 ns steps, one thread each, took 2428 s of wall time together in it.

## Stability power-ups after the XRZ change

With XRZ at 6 um, the stability bench's power-up in 2 ns steps stopped at typ for code 63 in the high range with OUT at 3.3 V ("Transient op failed, timestep too small", every node NaN, "trouble with node iref"), while the same case finished at the three cold corners. ngspice's power-up without a supply ramp does not start from zero: it takes the node voltages and device states where the failed Newton attempt before it stopped, so whether it finishes depends on the step and on small changes of the circuit. Over the seven corners of hubeam.toml and hubeam_cold.toml (development runs, all eight cases each), 4 ns steps stopped at fast_cold in the same case and 3 ns steps at slow_cold at code 63 in the low range with OUT at 3.3 V, and 1.5 ns steps finished all 56 power-ups with the same margins to 0.01 deg. The bench now steps at 1.5 ns. Each of its seven runs in the CI run on commit 5311e8b took 326 to 363 s of wall time, against 327 s of CPU for the 2 ns run at typ before the change, taken with less load on the machine. A relative tolerance of 1e-3 in the stability bench, tried for its time before the change, saved only 6 % (306 s of CPU against 327 s at typ) and was not kept.

Three other ways were tried and dropped. Skipping the Newton attempt (optran's first argument), so that the power-up starts from zero, took about three times as long and stopped at fast_hot. Repeating a stopped power-up with another step from a reset circuit reached every figure, but signoff fails a run whose log holds ngspice's error for the stopped power-up. A transient power-up with `uic` followed by the AC analysis solved the first analysis of a case by Newton from the transient's end point, but the AC solution overwrites that point, so the second analysis of the case needs its own power-up and nothing is saved.

## Enable bench stopped at the LED at fast_hot

The first clean-clone CI run with XRZ at 6 um (commit f0e7c14) lost the enable bench at fast_hot: the transient stopped 45 ns after the eighth EN rise (code 63, high range) with "trouble with xled:dled_ppg-instance d.xled.d1", while OUT, the LED current and every node of the circuit were smooth up to the last accepted point. As in LED model and the step control, the stop depends on the step sequence, not on the circuit at the diode. With the step held to 2 ns in place of 2.5 ns the bench ran to its end at all four corners, with the same edge and settling times within 0.2 ns and the same peak and dip within 0.03 % at typ (development runs on the extracted core), for about 200 s a corner.

## Phase margin at full scale with VDD 1.32 V at -40 C

The stability bench read its loop at the end of a 4 us power-up, and at that moment the ripple boost's AC-coupled loop was still moving: at ff, -40 C, VDD 1.32 V, VLED 3.6 V, code 63 in the high range with OUT at 3.3 V, the power-up ended with X at 0.2227 V and the boost's follower gate gb at 2.0775 V, where the DC solution has 0.2350 and 2.0951 V, and the margin read 61.5 deg there against 50.1 deg at the DC solution. The XRZ sweep of the entry before (Phase margin with fast devices at -40 C) was read the same way, so its code-63 column is too high. The bench is now benches/stability.py, a command bench: for each code and range it powers the whole circuit up from zero with OUT at 3.3 V, writes the node voltages of the power-up's end, and benches/stability/loop.sp solves the DC operating point from them (as .nodeset) by Newton alone, with no gmin or source stepping and no fall-back power-up, then takes the loop gain there. OUT at 0.6 V starts from the 3.3 V case's DC solution. A second `op` in the same ngspice run, after the power-up's, found no solution (NaN at every node), so the node voltages go through a file. At that corner, Newton from 1, 2 and 4 us power-ups reached the same solution (X 0.2350377 V, gb 2.095130 V) and the same margins to 0.01 deg, except that a 1 us power-up left Newton without a solution at code 1 in the low range; from code 63 in the high range, Newton found no solution for code 1 or for the low range. The bench powers up for 2 us, and for 4 us where Newton does not converge from the 2 us end (in the CI run on commit e145bb4 no case needed it). A power-up with a 1.5 us supply ramp in 10 ns steps also served and took 25 to 30 s against 33 to 35 s, but one with 5 ns steps and a 1 us ramp failed at code 1 in the low range, so the ramp was not kept. Each corner now takes about 140 to 220 s of wall time in CI (eight solutions, four power-ups) against 326 to 363 s before.

signoff/hubeam_cold.toml held -40 C only at three crossings. It now holds every crossing at -40 C of slow (wcs passives), typical and fast (bcs passives) devices with VDD 1.08 or 1.32 V and VLED 2.7 or 3.6 V, leaving out slow_cold, which the locked corners hold. On the circuit of commit c503c8c (`signoff run signoff/hubeam_cold.toml` on commit 4a20da5, extracted core) it read pm_hi 41.56 deg at slow_cold_1v32_3v6 (ss, VDD 1.32 V, VLED 3.6 V), 42.28 at slow_cold_1v32_2v7, 44.75 and 45.09 at typ_cold_1v32_3v6 and typ_cold_1v32_2v7 and 50.08 at fast_cold_1v32_3v6, all at code 63 with OUT at 3.3 V, where the crossover was 25.5 to 30.1 MHz; with VDD at 1.08 V the same cases kept 58.7 deg or more at 21.5 to 24.6 MHz. Code 1 kept 55.4 deg or more and the low range 57.1 deg or more.

XRZ at 6 um was the first attempt at this row (entry before). The second was the Miller capacitor, swept with XRZ on the extracted core's netlist at the fifteen corners of hubeam.toml and hubeam_cold.toml, every code, range and OUT, each solved by Newton from the unchanged circuit's DC solutions (the capacitor and XRZ do not move the DC point; development runs, worst margin of all 120 cases, degrees):

| Miller capacitor | XRZ | worst | where |
|---|---|---|---|
| 8 pF | 6 um | 41.6 | code 63, slow_cold_1v32_3v6 |
| 10 pF | 6 um | 44.2 | code 63, slow_cold_1v32_3v6 |
| 12 pF | 6 um | 45.9 | code 63, slow_cold_1v32_3v6 |
| 12 pF | 5 um | 58.2 | code 63, slow_cold_1v32_3v6 |
| 12 pF | 4 um | 61.0 | code 1, fast_cold_1v08_3v6 |
| 16 pF | 4 um | 71.9 | code 1, fast_cold_1v08_2v7 |

On eight of those corners (codes 1 and 63 in both ranges with OUT at 3.3 V), 10 pF read 53.8 deg with 4 um and 55.5 with 5 um, and 11 pF 57.6 with 4 um and 57.0 with 5 um. The capacitor lowers the full-scale crossover in proportion (30.1 to 19.3 MHz at slow_cold_1v32_3v6 in the high range from 8 to 12 pF), and XRZ then sets its zero below the code-1 crossover: a longer XRZ moves the zero onto the full-scale crossover, a shorter one leaves code 1 without its lift. 12 pF with 4 um (about 2.1 kohm, a zero near 6 MHz) was kept over 16 pF for the capacitor's area and for the enable bench: with it the enable bench read settle 618 to 841 ns, rise 46 to 70 ns, peak 5.4 to 11.6 % and dip 31.6 to 42.0 % at the four CI corners (development runs on the patched extraction), against 622 to 841 ns, 46 to 70 ns, 6.9 to 11.9 % and 37.7 to 47.5 % before. 10 pF with 5 um read the same settling at the three corners where its enable run finished; at typ it stopped at the LED diode 6.55 us in.

The kit's DRC allows at most 5625 um2 for one MIM device, so the 12 pF is two halves of 63.2 by 63.2 um, XCC1 and XCC2, each in its own column right of the array; layout/hb_core.py gives every capacitor with its own bottom plate a column. hb_core grew from 34918 to 39452 um2 and passes DRC, LVS and ratio_hi. In the clean-clone CI run on commit e145bb4 the four corners read pm_lo 69.0 to 75.9 deg and pm_hi 67.3 to 74.1 deg, and hubeam_cold pm_lo 63.8 to 73.7 deg and pm_hi 60.9 to 70.6 deg (worst at fast_cold_1v08_3v6, code 1 in the high range, OUT 3.3 V); the full scale's highest crossover is 21.6 MHz (slow_cold_1v32_3v6, low range, 81.1 deg). Every other row held at every corner. The lower loop bandwidth shows in the figures that settle under code steps or ripple: the worst INL at fast_hot rose from 0.027 to 0.045 LSB, the ripple at 2 MHz at slow_hot from 0.028 to 0.037 % (against 0.05 %), and the worst mismatch sample's full-scale error from 2.77 to 2.83 %.
