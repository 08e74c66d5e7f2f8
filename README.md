# Hubeam

Hubeam is a 6-bit current DAC that sinks up to 25.2 mA from the cathode of a PPG LED, for the optical front end of a wearable pulse-oximetry chip on IHP SG13G2. It has two ranges, 0.2 mA per LSB up to 12.6 mA and 0.4 mA per LSB up to 25.2 mA, runs from a 1.08 to 1.32 V core supply and a 2.7 to 3.6 V LED supply, and holds its current against cathode voltage, supply and temperature without trim. It is a feedback-tail mirror: an error amplifier compares the drain of a reference device, which carries the DAC current, with the drains of the output devices and drives all their gates, so that both carry their area ratio at equal drain voltage. Thick-oxide cascodes on a gate replica from the LED supply take the cathode voltage and set the enable edges. While the output is off, the cascode gates rest on PARK, a diode of cascode fingers fed from VLED, so that an off cascode leaks a fixed multiple of that feed at any corner.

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

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core supply |
| VLED | supply | 2.7 to 3.6 V | LED supply, feeds the cascode-gate replica and drive |
| VSS | ground | 0 V | ground and substrate |
| IREF | input | 0.45 to 0.65 V | 10 uA reference current into its own diode, kept flowing while disabled |
| EN | input | VDD logic | 1 turns the output on; 0 turns every branch from VDD and VLED off |
| RNG | input | VDD logic | 0 selects 0.2 mA per LSB, 1 selects 0.4 mA per LSB |
| D5..D0 | input | VDD logic | code, D5 is the MSB; code 0 turns the output off as EN low does; keep the code and RNG stable while EN is high |
| OUT | output | 0.4 to 3.6 V | LED cathode |

## Results

Every figure below is untrimmed. The output core (hb_core) is simulated from its extracted layout (capacitance only, parallel devices merged), and hb_drv, hb_bias, hb_dac and hb_cgsw from their schematics with estimated loads on the wires between blocks; this is the source "extracted core, schematic blocks". signoff's own table (build/signoff/hubeam/spec/table.md) says "met on the schematic" for these rows, because four of the five blocks have no layout. The figures come from `signoff run signoff/hubeam.toml` inside `.ci/run` on a clean clone of commit e145bb4. The worst figure is taken over the four corners (typ, slow_cold, slow_hot, fast_hot), or over the 30 fixed-seed mismatch samples at typ for the rows that end in _mismatch, and the range is that of every corner or sample. The rows come from the specification, and the device-stress, hb_drv, restart, enable_peak, enable_dip, noise and ripple rows are the project's own.

| row | limit | worst | at | range | unit | source | status |
|---|---|---|---|---|---|---|---|
| fs_lo | -4 to 4 | 2.22 | fast_hot | -1.31 to 2.22 | % | extracted core, schematic blocks | met |
| fs_hi | -4 to 4 | 2.19 | fast_hot | -1.31 to 2.19 | % | extracted core, schematic blocks | met |
| fs_lo_mismatch | -6 to 6 | 2.83 | typ sample 27 | -0.667 to 2.83 | % | extracted core, schematic blocks | met |
| fs_hi_mismatch | -6 to 6 | 2.78 | typ sample 27 | -0.570 to 2.78 | % | extracted core, schematic blocks | met |
| compliance_hi | <= 1 | 0.579 | slow_cold | 0.421 to 0.579 | % | extracted core, schematic blocks | met |
| compliance_0v4 | <= 1 | 0.697 | fast_hot | 0.545 to 0.697 | % | extracted core, schematic blocks | met |
| dnl_lo | <= 0.5 | 0.0197 | fast_hot | 0.000626 to 0.0197 | LSB | extracted core, schematic blocks | met |
| dnl_hi | <= 0.5 | 0.0155 | fast_hot | 0.000513 to 0.0155 | LSB | extracted core, schematic blocks | met |
| inl_lo | <= 1 | 0.0452 | fast_hot | 0.000959 to 0.0452 | LSB | extracted core, schematic blocks | met |
| inl_hi | <= 1 | 0.0390 | fast_hot | 0.00102 to 0.0390 | LSB | extracted core, schematic blocks | met |
| dnl_lo_mismatch | <= 0.5 | 0.239 | typ sample 6 | 0.0285 to 0.239 | LSB | extracted core, schematic blocks | met |
| dnl_hi_mismatch | <= 0.5 | 0.238 | typ sample 6 | 0.0288 to 0.238 | LSB | extracted core, schematic blocks | met |
| inl_lo_mismatch | <= 1 | 0.332 | typ sample 23 | 0.0444 to 0.332 | LSB | extracted core, schematic blocks | met |
| inl_hi_mismatch | <= 1 | 0.331 | typ sample 23 | 0.0380 to 0.331 | LSB | extracted core, schematic blocks | met |
| pm_lo | >= 50 | 69.0 | fast_hot | 69.0 to 75.9 | deg | extracted core, schematic blocks | met |
| pm_hi | >= 50 | 67.3 | fast_hot | 67.3 to 74.1 | deg | extracted core, schematic blocks | met |
| rise | <= 200 | 70.1 | slow_hot | 46.0 to 70.1 | ns | extracted core, schematic blocks | met |
| fall | <= 200 | 148 | slow_hot | 104 to 148 | ns | extracted core, schematic blocks | met |
| settle | <= 1000 | 841 | slow_cold | 618 to 841 | ns | extracted core, schematic blocks | met |
| rise_100ns | <= 100 | 70.1 | slow_hot | 46.0 to 70.1 | ns | extracted core, schematic blocks | met |
| fall_100ns | <= 100 | 148 | slow_hot | 104 to 148 | ns | extracted core, schematic blocks | missed (stretch) |
| iq | <= 650 | 608 | typ | 608 | uA | extracted core, schematic blocks | met |
| ioff | <= 5 | 4.36 | fast_hot | 4.36 | uA | extracted core, schematic blocks | met |
| startup | <= 1000 | 353 | slow_cold | 232 to 353 | ns | extracted core, schematic blocks | met |
| function_typ | <= 0 | 0 | typ | 0 |  | extracted core, schematic blocks | met |
| function | <= 0 | 0 | typ | 0 |  | extracted core, schematic blocks | met |
| model_lo | -1 to 1 | 0.0753 | fast_hot | 0.00257 to 0.0753 | % | model and extracted core | met |
| model_hi | -1 to 1 | 0.0962 | fast_hot | 0.00611 to 0.0962 | % | model and extracted core | met |
| logic_bench | <= 0 | 0 | typ | 0 |  | RTL in Icarus | met |
| logic_reset | <= 0 | 0 | typ | 0 |  | RTL in Icarus | met |
| flow_routed | <= 0 | 0 | typ | 0 |  | routed hubeam_ctrl | met |
| flow_setup | >= 0 | 13.3 | typ | 13.3 | ns | routed hubeam_ctrl | met |
| flow_hold | >= 0 | 0.147 | typ | 0.147 | ns | routed hubeam_ctrl | met |
| enable_lv | <= 1.45 | 1.44 | fast_hot | 1.22 to 1.44 | V | extracted core, schematic blocks | met |
| enable_hv_vds | <= 3.6 | 3.40 | fast_hot | 2.59 to 3.40 | V | extracted core, schematic blocks | met |
| enable_hv_vgs | <= 3.3 | 2.50 | slow_cold | 2.24 to 2.50 | V | extracted core, schematic blocks | met |
| enable_hv_vgd | <= 3.3 | 3.20 | fast_hot | 2.53 to 3.20 | V | extracted core, schematic blocks | met |
| disabled_lv | <= 1.45 | 1.32 | fast_hot | 1.08 to 1.32 | V | extracted core, schematic blocks | met |
| disabled_hv_vds | <= 3.6 | 3.58 | fast_hot | 3.34 to 3.58 | V | extracted core, schematic blocks | met |
| disabled_hv_vgs | <= 3.3 | 1.32 | fast_hot | 1.08 to 1.32 | V | extracted core, schematic blocks | met |
| disabled_hv_vgd | <= 3.3 | 3.30 | fast_hot | 2.93 to 3.30 | V | extracted core, schematic blocks | met |
| startup_lv | <= 1.45 | 1.43 | fast_hot | 1.15 to 1.43 | V | extracted core, schematic blocks | met |
| startup_hv_vds | <= 3.6 | 3.36 | fast_hot | 2.50 to 3.36 | V | extracted core, schematic blocks | met |
| startup_hv_vgs | <= 3.3 | 2.62 | slow_cold | 2.26 to 2.62 | V | extracted core, schematic blocks | met |
| startup_hv_vgd | <= 3.3 | 3.07 | fast_hot | 2.43 to 3.07 | V | extracted core, schematic blocks | met |
| drv_outputs | <= 0 | 0 | typ | 0 |  | schematic (hb_drv) | met |
| drv_lv | <= 1.45 | 1.37 | fast_hot | 1.16 to 1.37 | V | schematic (hb_drv) | met |
| enable_peak | <= 5 | 11.6 | fast_hot | 5.39 to 11.6 | % | extracted core, schematic blocks | missed, in signoff/pending |
| enable_dip | <= 5 | 42.1 | slow_cold | 31.6 to 42.1 | % | extracted core, schematic blocks | missed, in signoff/pending |
| noise_fs | >= 80 | 80.8 | slow_cold | 80.8 to 81.1 | dB | extracted core, schematic blocks | met |
| noise_c1 | >= 68 | 69.5 | slow_cold | 69.5 to 70.2 | dB | extracted core, schematic blocks | met |
| ripple | <= 0.05 | 0.0374 | slow_hot | 0.0134 to 0.0374 | % | extracted core, schematic blocks | met |
| restart | <= 1000 | 444 | slow_hot | 379 to 444 | ns | extracted core, schematic blocks | met |

The startup row holds for the startup bench's own ramps, with VDD ramped over 10 us or VLED over 2 us and IREF flowing first. The datasheet says what a supply that rises faster does.

The stability bench (benches/stability.py) takes the main loop's gain at its DC operating point: for each code and range it powers the whole circuit up from zero, solves the operating point by Newton from the power-up's node voltages, and opens the loop at the amplifier's output there. The phase-margin rows also bind at crossings that the four corners leave out, so signoff/hubeam_cold.toml runs the same bench on the same extracted core at the other eleven crossings at -40 C: slow devices with wcs passives, typical devices and fast devices with bcs passives, each with VDD 1.08 or 1.32 V and VLED 2.7 or 3.6 V (slow_cold_1v32_3v6 is ss, VDD 1.32 V, VLED 3.6 V). In the same CI run it read pm_lo 63.8 to 73.7 deg and pm_hi 60.9 to 70.6 deg (both worst at fast_cold_1v08_3v6, code 1, OUT 3.3 V), against 50. The full-scale crossover is highest at slow_cold_1v32_3v6, 21.6 MHz in the low range, where the margin is 81.1 deg.

![LED current and EN through the sequence bench at typ](doc/sequence.png)

The plot shows the sequence bench at typ, drawn by benches/plot_sequence.py from the typ run of the same CI run: hubeam_ctrl, inside the transistor simulation through d_cosim, serves twelve requests 3 us apart through codes 63, 1, 31, 32 and 0 in both ranges, then a request that rises 0.2 us after the one before it falls and is held until the 26-clock off window ends. The datasheet (doc/datasheet.md) has the curves and the per-corner figures.

The project also holds its own rows on device stress in the enable, disabled and startup benches (lv 1.45 V, hv VDS 3.6 V, hv VGS and VGD 3.3 V), on hb_drv's outputs, on the restart after a short code-0 window, on the light's noise and VLED ripple, and on the enable overshoot and dip, each with a goal. The noise rows hold the setting's current over its rms noise from 0.1 to 10 Hz to at least 80 dB at code 63 and 68 dB at code 1 (high range), and the ripple row the LED current's peak to peak with 100 mV on VLED at 100 kHz, 1 MHz and 2 MHz to 0.05 % of the setting. Every project row is met except enable_peak and enable_dip. The LED current overshoots its final value by up to 11.6 % (code 8, high range, fast_hot) and dips by up to 42.1 % at SENSE (code 1, high range, slow_cold) against 5 % each, and both stand in signoff/pending with their figures and the attempts recorded in doc/design_notes.md (Enable overshoot, Dip at SENSE). The stretch row fall_100ns is missed and gates nothing. The three planted faults of hubeam.toml are caught: the DAC's MSB weight by fs_lo, bit 1's swapped switch drives at the top level by model_hi, and a held request loaded from the shadow register at the window's end by logic_bench.

## Control logic and model

hubeam_ctrl (rtl/hubeam_ctrl.sv) loads code and range from a shadow register when a slot request rises, raises EN one clock later, drops it on the first clock with the request low, and then holds EN low and the code frozen for 26 clocks at 50 MHz, with a request that rises in that window held until it ends. Its Icarus testbench around the real-number model (model/hubeam.sv) counts 0 failed checks and its reset test 0 unknown outputs. The stock OpenROAD flow routes it with 0 violations, and OpenSTA on the routed block gives 13.3 ns of setup slack and 0.147 ns of hold slack, the worst of the slow and fast Liberty with a 5 % derate (flow/flow.py). The flow's DRC runs the kit's deck without its density rules, which a 135 by 135 um block can't meet alone. signoff/pending lists that. The model bench fits the model's parameters at each corner from block simulations and compares its full scale with the whole transistor circuit: within +0.004 to +0.094 % in both ranges at the four corners, against ±1 %. The model's default parameters are its typical fit from the model bench's typ run in the same CI run.

## Layout

![hb_core as drawn](doc/hb_core_layout.png)

layout/hb_core.py draws hb_core with klayout.db and the kit's PCells. The 202 output units (MREF's two and both slices' 200) stand in one common-centroid array of 3 rows by 68, with MREF's units side by side at its centre, a ring of dummies and one more dummy at each end of the middle row. Each slice takes a checkerboard on the left half of the array, mirrored onto the right half, so that both slices' centroids fall on MREF's, which the script checks each time it draws the core. The hv cascodes stand above the array in their own thick-oxide region. The error amplifier lies below it in two rows, with its input pair and loads in ABBA and a dummy at each end of every matched pair, and its enable presets to the right. Its MIM capacitors stand right of the array: the Miller capacitor's two halves, each in its own column because the kit allows at most 5625 um2 for one MIM device, then the two small ones stacked. The core is 335.9 by 117.4 um (39452 um2). `signoff run signoff/hb_core.toml` finds no DRC error (the kit's KLayout deck; density and antenna rules are not run), an LVS match, and the high-range mirror ratio of the extracted core alone (ratio_hi, OUT against 100 times the 252 uA into R, OUT at 0.6 V) within +0.050 to +0.121 % of ideal at the four corners against ±4 %, and its planted layout fault (the X sense tap moved onto MREF's drain) is caught by LVS. These figures come from the same CI run. The row's description in the locked signoff/hb_core.limits.toml still names 200 times 126 uA, the same 25.2 mA with the former one-unit MREF. The IR drops on the output path, which no simulation sees, are computed in doc/design_notes.md (Output current wiring).

## Using it

You need ngspice, Icarus Verilog (13, whose libvvp ngspice's d_cosim loads), Python 3 with matplotlib, make, KLayout's Python module in `$PYTHON_EXE`, Magic and netgen, Yosys and OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command, which judges every row of the specification and is not part of this project. `make sim` and CI install matplotlib from PyPI if your Python lacks it (the python_packages target). Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

    make sim        # the pulse sequence at the typical corner, driven by hubeam_ctrl: each pulse's LED current against its ideal value, and doc/sequence.png
    make cosim      # hubeam_ctrl compiled by Icarus for the sequence bench's d_cosim (make sim and make test build it)
    make test       # everything CI runs: the project's own tests, then signoff run on each configuration in signoff/
    make python_packages  # matplotlib for the plot scripts, from PyPI if missing (make sim runs it)
    make layout     # build/gds/hb_core.gds (never committed)
    make extract    # hb_core's extraction with parallel devices merged, which the whole-circuit benches simulate
    make crossings  # each block's shortest bench at five crossings of the corners, outside CI, into doc/crossings.md

CI runs `.ci/run`, which installs what is missing, runs `make test`, draws the sequence plot and the datasheet's curves from the runs it has just made (build/sequence.png, build/datasheet/) and prints signoff/pending. On a clean clone with 8 cores and an empty HOME, alone on the machine, `.ci/run` took 3183 s on commit e145bb4 and printed a CPU time of 356.7 minutes (user plus sys), with the stability bench at fifteen corners, 2915 s and 336.9 minutes on commit 6e7219a and 3191 s and 364.9 minutes on commit f0cb92c, which changed only the stability bench's error handling and documents; their figures equal those of commit e145bb4, and `make sim` in the f0cb92c clone passes with 0 bad pulses. Runs in earlier sessions, with the stability bench at seven corners, took 1788 to 2252 s and 183.0 to 236.0 minutes, and varied by a quarter between runs of the same commit's content. Every one of these CPU times is over the 150 minutes that a 2-core machine allows within CI's 120 minutes, and every run but the one on commit 5311e8b took longer than the 30-minute aim. Both misses are listed in signoff/pending. The crossings (doc/crossings.md, from `make crossings` on commit 919023d, before the last changes of XRZ and the Miller capacitor, and not run again since) miss 8 figures, each listed there and in signoff/pending.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file: hb_drv, hb_bias, hb_dac, hb_ea, hb_slice, hb_core, hb_cgsw, and the top level hubeam |
| rtl/ | hubeam_ctrl, the slot control logic |
| model/ | the real-number model of the whole IP |
| flow/ | the script, configuration and constraints that take hubeam_ctrl through the stock OpenROAD flow |
| layout/ | the klayout.db script that draws hb_core, its picture script, and the merge of the extraction's parallel devices |
| benches/ | ngspice decks, one for each row, the LED model, the pin stimulus generator, the scripts that compute figures from the decks' output, the model bench (benches/model.py and benches/model/), the stability bench (benches/stability.py and benches/stability/), the logic bench (benches/logic.py and benches/logic/), the plot scripts, and benches/blocks/ with each block's own decks and the crossing configuration |
| signoff/ | the three configurations (hubeam, the whole circuit; hubeam_cold, its phase margin at the cold crossings; hb_core, the drawn core alone), the circuit and loop-gain bench that hubeam and hubeam_cold share (signoff/parts/hubeam_circuit.toml), their locked limits and the pending list |
| tests/ | tests of the figure, merge, model, stability, logic, flow and stimulus scripts, their cases, and the planted faults |
| doc/ | datasheet, design review, design notes, crossings, plots |
