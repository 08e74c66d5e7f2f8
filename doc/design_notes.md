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
