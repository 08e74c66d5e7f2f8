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

Transients stopped with "timestep too small" at random places, often 150 to 200 ns after EN, and small changes of options moved the failure. The PSP model of the kit has no voltage limiting, so a Newton iteration can overshoot freely, and ngspice retries a rejected step from the last iterate, not from the accepted point. When a long step jumped the CASON edge, the high-impedance nodes between a current source and an open switch (the timer sources t1s and t2s, t1d, and the slew-source drains fs1 and fs2) swung to tens of volts, then to 1e7 V, and the solution became NaN. The CASON and SENSE timers ramp linearly, so the step control lets the step grow to its maximum right up to the edge. Fix: small kit capacitors hold those five nodes (the timer capacitors grew by 6 and 9 % to keep the delays), and the benches keep the step short wherever a timer can switch. Most cap it at 5 ns (2 ns in enable and sequence); fs and compliance, whose long stretches are quiet, hold it to 2.5 ns with bursts of source corners through each enable and disable sequence and let it grow to 50 ns elsewhere. Each alone only lowered the odds (a 1 us reproduction passed 18 of 24 option sets with the capacitors, every set with a step of 3 ns or less), and together they still leave 6 to 7 of 30 mismatch samples stopping in fs and linearity, which signoff/pending lists.

## Loop dead after code 0 at slow_cold

With EN held high, the linearity bench read zero for high-range codes 63 to 56 after code 0 at slow_cold. At code 0 the sense input stayed on X, which rose above the amplifier's input range, and at VDD 1.08 V and -40 C the steering device that hands the tail to the NMOS pair never turns on, so nothing pulled G up again. Fix: hb_drv makes ENA, which is EN with code 0 removed, and hb_cgsw runs on it. Code 0 now parks the cascodes and returns the sense input to VY, as EN low does, and the next code starts the whole enable sequence. The slow_cold linearity then read 0.001 LSB of DNL in both ranges.

## R kicked below VSS while disabled

With EN low, a code change kicked the floating node R through the DAC switches down to -0.17 V at fast_hot, which put 1.49 V across the DAC switches. Fix: a small NMOS in hb_core holds R at VSS while EN is low.

## Start-up with VLED last

With VDD up first and VLED ramping later, the CASON and SENSE delays expired before VLED could carry the cascode-gate drive, the amplifier wound up, and the LED current settled 1260 ns after both supplies were valid (typ), against 1000 ns. Fix: hb_bias adds a VLED detector, one finger of the replica source pushing into a stack as tall as VCGF, which trips at 80 % of its current. It is combined with the VDD detector into SUPPLYOK, and hb_cgsw holds both delays until SUPPLYOK rises. The delays release at VLED 2.25 to 2.53 V over corners, and the startup settle time is now 227 ns at typ and 332 ns at slow_hot.

## Mirrors overdriven at enable

The enable bench showed 1.92 V on the drain of an IREF mirror in hb_bias (typ), past the 1.45 V transient limit. The 1 pF capacitor on IREF returned to VSS, so when BIASEN pulled the common mirror source nsrc from the 0.34 V park level to VSS, IREF stayed high for a while and overdrove every mirror; VCG rose to 1.7 V with it. Fix: the capacitor returns to nsrc, so IREF follows nsrc, and a switched 0.66 pF capacitor cancels the remaining body-effect step. The largest lv voltage in the enable bench fell to 1.35 V at typ.
