Design review
=============

The architecture was reviewed before any circuit was designed, by reviewers who had no part in it and worked only from the requirements and the plan. They worked concrete cases through it by hand and reported the faults below, each with the case that shows it. A second review of the plan later added the cases R2-1 to R2-4, and a review of the changes made while building the first circuit (code 0 as a full turn-off, the supply detectors, the park reference on the IREF mirrors' common source, the R hold and the timer-node capacitors) added R3-1 and R3-2. A review of the whole first circuit, from its netlists, a clean-clone CI run and waveforms at slow_cold, added R4-1 to R4-5. The change that followed it (the bias reference held on VSS, the park level from a diode of cascode fingers, the halved cascode and the shorter output unit, the reset CASON timer) was reviewed before it was built, by a reviewer who had no part in it and rebuilt the change from its description, and added R5-1 to R5-5. A review of the extracted design at a clean-clone CI run added R6-1 to R6-11, and a review of the plan's new sections on light quality and the enable sequence added P3-1 to P3-5. The change that followed (noise, ripple and a monotonic turn-on) was reviewed before it was built, by a reviewer who had no part in it and worked concrete cases through it on the circuit of that time, and added R7-1 to R7-6. A check of the datasheet's claims against runs outside the benches' conditions added R8-1, and runs of the stability bench at every -40 C crossing of the supply limits added R8-2. The design notes describe each change as built. The plan was fixed before the first circuit; the last column names the test or run of this project that now covers each line.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - EN rising at code 8 (low range) and code 63: the sense input moves from VY to X while X is still 0 V, so the amplifier winds G up before the cascode conducts, and the LED sees 1.2 to 13 times its setting for about 100 ns. The same wind-up follows a start-up with VLED last.
     - Serious
     - The sense input stays on VY until SENSE, a second delay after the cascode gates are up. On EN falling, SENSE returns the input to VY before the gates fall.
     - enable bench (peak_pct at codes 1, 8 and 63); startup bench with VLED last
   * - DR-2
     - Code 1, every corner: MREF at 2 uA makes R an integrator and the positive path through the slices is near unity, so the loop has two integrators. A series R-C at G needs over 100 pF, and a slow amplifier then takes microseconds to settle G.
     - Serious
     - Code 1 was solved first in the stability bench. A kit resistor between R and the sense input makes R resistive without a DC error, the amplifier has a slew boost until SENSE, and a two-stage amplifier with Miller compensation sets the crossover (see the design notes).
     - stability bench (codes 1 and 63, both ranges, OUT 0.6 and 3.3 V); enable bench
   * - DR-3
     - Full scale at slow_hot, OUT 0.6 V: the slices sized for G at the amplifier's ceiling and an lv-diode VY that falls when hot leave full scale 9 to 16 % low.
     - Serious
     - VY and the replica's source level come from copies of IREF through kit rppd resistors. Each slice is 100 units of 8 squares, so G stays below VDD - 0.35 V. X is sensed at the output drains.
     - fs bench at every corner, which prints G (g_lo_v, g_hi_v)
   * - DR-4
     - Codes 0 and 1 at fast_hot: the long-channel lv threshold leaves G near 0.13 V at code 1, below a folded cascode's output floor, and at code 0 the slices carry about half an LSB.
     - Serious
     - The folded cascode drives a PMOS common-source stage with an NMOS sink, which reaches 0.1 V. At code 0, hb_drv drops its internal enable, so the whole circuit turns off as with EN low and the cascodes park; ZERO also pulls G to VSS. G at code 1 stays below 0.2 V at fast_hot (0.135 V), which the unit's area cannot avoid; the output stage still regulates there.
     - linearity bench (codes 0 and 1 on the end-point line); sequence bench's code-0 pulses
   * - DR-5
     - fast_hot, VLED 3.6 V, EN low: level-shifter and pull-down devices see 3.6 V across gate oxide, and an off cascode with its gate at VSS sees 3.6 V gate to drain.
     - Serious
     - hv pull-downs are driven from VDD-level signals, level shifters sit on a rail one hv diode below VLED, and off cascode gates park at 0.3 V or more.
     - enable, disabled and startup benches print the largest lv and hv device voltages, held by project goals
   * - DR-6
     - Back-to-back slots: the request falls and rises one clock later, so the code would change while the output is still on.
     - Serious
     - The control logic holds EN low for at least 25 clocks (26 as built) with the active register frozen; a request inside that window is held and served when it ends. Reset starts the same window.
     - logic bench (back-to-back slots 1 and 4 clocks apart and at both edges of the window, reset in a pulse with a new request at once); sequence bench, whose last request rises 0.2 us after the one before it falls
   * - DR-7
     - EN falling at code 1 and 85 C: the LED's 50 pF discharges through the diode alone, a 145 ns fall, and the light stays above 5 uA for 0.6 to 0.8 us, so an off check on the light fails every pulse.
     - Serious
     - The enable bench runs code 1 in both ranges. The off state is judged on the OUT current from 300 ns after EN falls, with pulses 3 us apart. The LED model's 50 pF is a linear capacitor.
     - enable bench; sequence bench
   * - DR-8
     - Full scale, 30 mismatch samples at typ: MREF of 3 um2, the IREF copies and a bench resistor across IREF give 5.8 to 7.1 % worst case against 6 %.
     - Serious
     - MREF is a full 8 um2 output unit, the IREF copies are 32 um2 each, and the bench's 10 Mohm goes to a 0.5 V node.
     - fs bench with 30 mismatch samples (fs_lo_mismatch, fs_hi_mismatch)
   * - R2-1
     - Control logic: a request that rises and falls inside the 25-clock off window is served after it has already fallen, so EN rises with no falling request to end it, and the LED stays on.
     - Serious
     - EN follows the request level: a held request is served only if it is still high when the window ends, and EN clears on any clock where the request is low.
     - logic bench (short requests of one and two clocks from idle, and requests that rise and fall inside the window)
   * - R2-2
     - Start-up with a slow VDD ramp and EN high: the delays can expire before the amplifier works, and a dead output scored a settle time of 0 ns.
     - Serious
     - The startup figure fails unless the final LED current lies within 4 % of 25.2 mA. hb_bias combines a VDD detector and a VLED detector into SUPPLYOK, and hb_cgsw holds both delays until it rises, so the sequence starts afresh once both supplies carry the bias.
     - startup bench (10 us VDD ramp with VDD last, 2 us VLED ramp with VLED last); test of benches/figures.py startup
   * - R2-3
     - Control logic: a request held during the off window would be served with a code and range written after it rose.
     - Serious
     - Code and range are captured when the request rises and loaded when the window ends.
     - logic bench (a write while a request is held, and a write in the clock of a held rise); the planted logic fault, which loads the shadow at the window's end, is caught by it
   * - R2-4
     - VLED at 3.6 V with VDD at 0 V: nothing from VDD defines the level shifters or parks the cascode gates.
     - Serious
     - hb_cgsw derives its park level and its middle rail from VLED alone when VDD is down, and its level shifters default to off.
     - benches/blocks/hb_cgsw_vdd_off.sp (DC operating point with VDD at 0 V and VLED at 3.6 V, park levels and device voltages at four corners); disabled bench (VDD dropped to 0 V late in the run, device voltages printed)
   * - R3-1
     - EN high, code 63 high range, then code 0 for 80 ns and back to 63, slow_cold: the turn-off has not discharged the CASON timer, so CASON fires at once on return, SENSE moves to X about 200 ns later while G is still near 0.05 V, X rises to 0.96 V, and the LED current settles 1128 ns after the code returns. Windows of 20 to 60 ns settle in 470 to 741 ns.
     - Moderate
     - The CASON timer is reset within 10 ns whenever hold rises, and BIASEN has a timer of its own, so every restart runs the whole delay. The restart bench settles in 457 ns at slow_cold after windows of 20, 80 and 40 ns, against 1295 ns before the fix.
     - restart bench (project row restart and its goal, every corner)
   * - R3-2
     - EN low: IREF rides on the park level and sits at 0.86 V (fast_hot) to 1.01 V (slow_hot), and up to 1.11 V at slow_cold just after EN falls, where the plan gives about 0.5 V. A reference generator on VDD cannot source 10 uA there. The park level itself is 0.302 V at ff, -40 C, so 0.7 % less IREF puts the off cascode's gate-drain voltage past 3.3 V with OUT at 3.6 V.
     - Moderate
     - The IREF diode and every mirror have their sources on VSS in every state, so IREF stays on its diode (0.51 to 0.63 V through every enable and disable). The park level comes from its own diode of cascode fingers fed from VLED (R5-1).
     - every transient bench (IREF is no longer switched); disabled bench, which prints the largest hv gate-drain voltage
   * - R4-1
     - 30 fs and 30 linearity mismatch samples at typ: 12 stop with "trouble with node iref", each 75 to 230 ns after EN rises or falls or after code 0.
     - Serious
     - The step bursts that should hold the step near 2.5 ns at the timer edges were pulses of zero width, for which ngspice sets no breakpoints, so steps of 5 to 8 ns jumped the CASON edge. The bursts now have flat tops, and linearity has them too. IREF is also held on its diode (R3-2).
     - fs and linearity with 30 samples, every run finishing
   * - R4-2
     - Disabled, fast_hot, OUT 3.6 V, cascode gate 0.30 V: one slice leaks 2.69 uA, so the two slices alone exceed the budget.
     - Serious
     - The cascode is halved to 1000 um in 20 um fingers and the output unit is 5.66 by 0.7 um (4 um2, 8 squares). The disabled bench reads 4.39 uA at fast_hot (OUT 3.38, VDD 0.48, VLED 0.52 uA).
     - disabled bench, which prints the VDD, VLED and OUT currents apart
   * - R4-3
     - Enable at slow_cold, code 63 high range: R winds up while G is held, G starts late, the LED current peaks at +24 %, and the handover from VY to X steps it by -2.6 %.
     - Moderate
     - Open. The causes are located (the first stage's output starts at VDD and reaches its floor before G moves, so G overshoots while R is wound up; at low codes X sits above VY before SENSE), and the attempts so far are in the design notes.
     - enable bench peak_pct; listed in signoff/pending (enable_peak)
   * - R4-4
     - make sim on a fresh machine stops at its plot, because matplotlib is not installed.
     - Moderate
     - .ci/run and the README's set-up install matplotlib, and CI draws the plot from the typical sequence run it has just made.
     - .ci/run
   * - R4-5
     - The sequence check accepts 4 % plus 1 LSB, so a code-1 pulse of 0 mA passes.
     - Moderate
     - A code-1 pulse must also stand half an LSB above the code-0 pulse of its range.
     - tests of benches/figures.py sequence with a dead code-1 pulse and with the floor in both orders
   * - R5-1
     - PARK fed from VDD through a kit rhigh resistor: with ff devices at 85 C and OUT at 3.6 V, PARK is 0.310 V at bcs passives but 0.291 V at wcs and 0.281 V with VDD at 1.08 V, so the off cascode's gate-drain voltage reaches 3.31 to 3.32 V. While VDD ramps down, PARK follows it with the switches still on (3.301 V at fast_hot). A feed large enough for 0.30 V everywhere gives 5.70 uA of disabled current at fast_hot.
     - Serious
     - The feed now comes from VLED, so PARK stays put while VDD ramps, and it is set for 0.307 V at fast_hot (disabled bench, 3.293 V gate-drain). The resistor spread remains: ff devices with wcs passives give 0.286 V, 3.314 V with OUT at 3.6 V, which the crossings list.
     - disabled bench at every corner (VDD ramped to 0 V); make crossings
   * - R5-2
     - The new BIASEN timer node has only its 5 uA sink, which stops with the bias, so the node floats and settles mid-rail: the disabled bench at fast_hot draws 229 uA.
     - Serious
     - The node is reset by the bias-off signal, as the CASON timer is.
     - disabled bench (4.39 uA at fast_hot)
   * - R5-3
     - The switch from each gate to PARK has its source on PARK and its gate at VDD, so it passes 7 pA at ss and -40 C. EN falling kicks VCG1 to 1.94 V, and at slow_cold the gate stays at 1.87 V for 1.5 us, X rests at 1.15 V, and the next pulse conducts before CASON (+36 %).
     - Moderate
     - While the bias runs, each off gate is pulled to VY (0.25 V, below PARK at every corner) by an hv switch whose source is on VY. At slow_cold the gate falls from 1.63 V to 0.38 V within the 85 ns of BIASEN after EN falls. The PARK switch then only holds the level, reached from below.
     - enable bench at every corner
   * - R5-4
     - Sequence at fast_hot: the code-0 pulse reads 5.04 uA at 300 ns after EN falls, a 2.2 uA spike from the code edges while EN is low on a floor of 2.8 to 3.8 uA.
     - Moderate
     - As built, with the gates pulled to VY while the bias runs, the sequence bench at fast_hot has no bad pulse.
     - sequence bench (function row, every corner)
   * - R5-5
     - The halved cascode gate with an unchanged 35 uA slew source reaches VCG in 50 ns while G is still settling, and the peak at typ grows from +3.7 to +13.1 %.
     - Minor
     - The slew sources are scaled to 20 uA. The enable peak stays open (R4-3).
     - enable bench peak_pct
   * - R6-1
     - Code 63 in the high range, typ, OUT 0.6 V: the LED current carries 1/f noise of 1.98 uA/rtHz at 1 Hz, 168 ppm rms from 0.1 to 10 Hz (75.5 dB below the setting), and about 530 ppm at code 1. No bench simulated noise.
     - Serious
     - The noise bench measures both codes at every corner, with each device's share. MREF is two output units at twice the DAC current, the DAC's PMOS diode ten units at 40 uA, the IREF cells 8 by 16 um, and the amplifier's input pair, sinks, loads and damping resistor larger (design notes, Reference-path noise and Amplifier share of the LED-current noise).
     - noise bench (noise_fs and noise_c1, project rows and goals at every corner)
   * - R6-2
     - 100 mV peak to peak at 1 MHz on VLED, code 63 high range, typ: the LED current ripples by 0.17 % of its setting, through the cascode gates and X.
     - Serious
     - hb_cgsw regulates X at MHz: an AC-coupled amplifier on X drives the followers' shared gate, so the cascode gates move against a ripple on X (design notes, LED current ripple from VLED).
     - ripple bench at 100 kHz, 1 MHz and 2 MHz (ripple, project row and goal at every corner)
   * - R6-3
     - Code 1 high range, fast_hot, enable: the current peaks at +24 % at SENSE with X at 0.54 V while R is held at VY, then dips by 37 % as the sense input steps, and R winds up to 1.07 to 1.28 V while G waits.
     - Moderate
     - VCG comes from a replica that carries a copy of the DAC current, so X sits at VY before SENSE at every code, and hb_ea presets its first stage and its output stage's bias at ENA (design notes, VCG from the DAC's own current and Enable overshoot). The peak and the dip that remain come after SENSE.
     - enable bench peak_pct and dip_pct over codes 1, 8, 40 and 63 in both ranges (enable_peak and enable_dip, listed in signoff/pending where unmet)
   * - R6-4
     - CI used 334 minutes of CPU, which a 2-core machine cannot finish within CI's 120 minutes.
     - Serious
     - Partly met. The static benches take their operating points from power-ups (optran), linearity steps the code with EN high and takes three power-ups a run, and the transient benches drop their step bursts except at turn-offs (design notes, CI time of the benches). .ci/run prints its CPU time, which is still over 150 minutes, because the circuit grew and every power-up takes about 20 s.
     - .ci/run on a clean clone (its last line); listed in signoff/pending (ci_cpu)
   * - R6-5
     - make sim on a fresh machine stops because nothing installs matplotlib.
     - Moderate
     - make sim depends on a target that installs the Python packages that the plots import.
     - make sim run in an environment without matplotlib; .ci/run calls the same target
   * - R6-6
     - doc/crossings.md was made with uncommitted changes, and PARK at ff, 85 C, wcs passives gives 3.312 V gate to drain on an off cascode.
     - Moderate
     - PARK's feed is a copy of IREF through an hv mirror from VLED, so no resistor spread reaches it, and the crossings are rerun on a commit of this design.
     - make crossings; doc/crossings.md names its commit
   * - R6-7
     - The hv cascodes at 25.2 mA and OUT 3.3 V inject 117 uA of substrate current with no guard ring, an estimated 2.3 mV more substrate lift at MREF than at the average unit (-0.17 % of ratio).
     - Serious
     - Open: a substrate ring with its own VSS return and ties under the OUT bar belong to the layout issue that follows this one.
     - listed in signoff/pending (layout_substrate_ring)
   * - R6-8
     - hb_ea's layout has no end dummies, an asymmetric well edge at the input pair, and sinks and cascodes side by side.
     - Moderate
     - Open, with the layout issue that follows.
     - listed in signoff/pending (layout_ea_matching)
   * - R6-9
     - hb_core has no LEF and no pin on its boundary, and the VSS label sits at the strap's centre.
     - Moderate
     - Open, with the layout issue that follows.
     - listed in signoff/pending (layout_pins_lef)
   * - R6-10
     - hb_core's density against the kit's deck is below every minimum (Activ 21.1 % against 35 %), with no no-fill marker.
     - Moderate
     - Open, with the layout issue that follows.
     - listed in signoff/pending (layout_density)
   * - R6-11
     - The Miller capacitor takes 21 % of the core's area beside the amplifier.
     - Minor
     - Open, with the layout issue that follows.
     - listed in signoff/pending (layout_miller_area)
   * - P3-1
     - Noise at full scale: MREF alone holds about 77 ppm, so 85 dB could not close; code 1 is dominated by bit 0's unit and MREF at 2 uA.
     - Serious
     - Goals of 80 dB at full scale and 68 dB at code 1, the shares measured per device at both codes before any lever was built, and MREF doubled as the one lever that reaches 80 dB.
     - noise bench; the share table in the design notes (Reference-path noise)
   * - P3-2
     - A DAC diode of five times the area on 10 uA settles VBP 1.1 us after EN, and a ninefold input pair moves R's pole at code 1 from 20 to 3 MHz.
     - Serious
     - The DAC diode's current grew with its area (40 uA for ten units), and the input pair grew to 56 by 0.7 um in four fingers only, the rest of the amplifier's area going into sinks and loads.
     - enable bench (settle at every corner); stability bench (pm_lo, pm_hi)
   * - P3-3
     - A first stage held at its working level while disabled drives about 80 uA into the pull-down that holds G.
     - Moderate
     - The first stage stays at VDD while disabled, and a pulse of about 23 ns at ENI rising ties it to a replica of the output device.
     - supply bench (ioff at fast_hot); enable bench
   * - P3-4
     - A replica of X on the sense input before SENSE puts it near 0.5 V at code 1, outside the input pair's range at VDD 1.08 V and -40 C.
     - Moderate
     - VCG tracks the code, so X equals VY at every code and the sense input stays on VY until SENSE.
     - enable bench at every corner; make crossings (hb_cgsw_enable)
   * - P3-5
     - A copy of the DAC current for the enable would cost 126 to 252 uA against the 650 uA supply row.
     - Moderate
     - The copy DAC that sets VCG runs at a sixteenth of the DAC current, and the supply budget in the design notes carries the measured figure and a line for each new branch.
     - supply bench (iq at typ)
   * - R7-1
     - IREF cells of 4 by 32 um as proposed: the longer devices lift the IREF pin to 0.85 to 0.97 V, the VDD detector's copy starves and SUPPLYOK never rises, and XMBP leaves saturation.
     - Serious
     - The cells are 8 by 16 um, which give the same area at the old pin voltage.
     - startup bench; noise bench (the IREF share)
   * - R7-2
     - Code 8 at typ with VCG tracking alone: X meets VY before SENSE, but the current still dips by about 40 % within 20 ns of SENSE, when the amplifier's slew boost ends and G falls.
     - Moderate
     - Open. The boost's end is the cause, and the attempts so far are in the design notes (Enable overshoot).
     - enable bench dip_pct; listed in signoff/pending (enable_dip)
   * - R7-3
     - The first stage preset alone at ENA: G still starts late, because the output stage's sink and the Miller node start from their disabled levels, so R still winds up.
     - Moderate
     - The preset pulse also takes the Miller node to a replica of the output device and the sink's bias to its working level, and holds G until the pulse ends.
     - enable bench (peak_pct at every corner)
   * - R7-4
     - A low impedance on the cascode gates alone, with ideal 1 uF gates: 0.13 % at typ, 0.19 % at fast_hot and 0.27 % at slow_cold at 2 MHz, because the cascode's own output conductance carries OUT's ripple to X.
     - Serious
     - X is regulated at MHz by an AC-coupled amplifier that drives the followers' gate (R6-2).
     - ripple bench
   * - R7-5
     - A follower bias raised for the ripple moves VCG1 away from the replica's level by the change in the follower's VGS, so X no longer sits at VY before SENSE.
     - Moderate
     - The followers keep a fixed current density (0.42 uA/um at L 0.6 um) against the 0.5 uA/um of the level shift XMS, whose larger VDS it offsets, so VCG1 lands on the replica's level whatever the follower current. hb_bias sets VCGF for that density.
     - enable bench (X against VY before SENSE, codes 1 and 8)
   * - R7-6
     - Sizing without MREF doubled reaches about 77 dB at code 63, not 80 dB; doubling it costs 126 uA more supply, about 630 uA at typ with the rest of the change.
     - Serious
     - MREF is two output units at twice the DAC current, and the supply is held to the 650 uA row by cutting other branches (design notes, Supply budget).
     - noise bench; supply bench (iq)
   * - R8-1
     - A 100 ns supply rise, or a code change while enabled at fast_hot, settles after more than 1 us, against the datasheet.
     - Moderate
     - The datasheet names the startup bench's ramps and asks for changes only while EN is low.
     - None (text only)
   * - R8-2
     - Full scale, high range, ss, -40 C, VDD 1.32 V: the main loop keeps 41.6 deg, against 50; its bench read a power-up's end.
     - Serious
     - Miller capacitor 12 pF, XRZ 4 um; bench solves the DC operating point.
     - benches/stability.py, signoff/hubeam_cold.toml
