# Hubeam

Hubeam is a 6-bit current DAC that sinks up to 25.2 mA from the cathode of a PPG LED, for the optical front end of a wearable pulse-oximetry chip on IHP SG13G2. It has two ranges, 0.2 mA per LSB up to 12.6 mA and 0.4 mA per LSB up to 25.2 mA, runs from a 1.08 to 1.32 V core supply and a 2.7 to 3.6 V LED supply, and holds its current against cathode voltage, supply and temperature without trim. It is a feedback-tail mirror: an error amplifier compares the drain of a reference device, which carries the DAC current, with the drains of the output devices and drives all their gates, so that both carry their area ratio at equal drain voltage. Thick-oxide cascodes on a gate replica from the LED supply take the cathode voltage and set the enable edges. While the output is off, the cascode gates rest on PARK, a diode of cascode fingers fed from VLED, so that an off cascode leaks a fixed multiple of that feed at any corner.

```
            VDD                                   VLED
             |                                     |
  IREF --> hb_bias ----VBP, VBPC----> hb_dac       hb_cgsw (CASON and SENSE delays, cascode gates
             |  VY, VCG, PARK, IBEA      | R        |        VCG1 VCG2 on VCG, or on VY or PARK while off)
  EN, RNG,   |                           v          |
  D5..D0 --> hb_drv --ENI RNGI DP DN ZERO--> hb_core: hb_ea (R against X or VY) drives G
                                                  MREF (1 unit) on G, drain R
                                                  slice 1 and slice 2: 100 units each on G,
                                                  drains X, hv cascodes on VCG1 and VCG2 --> OUT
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

Every figure below is untrimmed. The output core (hb_core) is simulated from its extracted layout (capacitance only, parallel devices merged), and the other blocks from their schematics with estimated loads on the wires between blocks. The figures come from `signoff run signoff/hubeam.toml` inside `.ci/run` on a clean clone of commit CICOMMIT. A figure is the worst over the four corners (typ, slow_cold, slow_hot, fast_hot) or over the 30 mismatch samples at typ.

RESULTS_TABLE

![LED current and EN through the sequence bench at typ](doc/sequence.png)

The plot shows the sequence bench at typ (schematic, before the core was drawn), drawn by benches/plot_sequence.py from the typ run of `signoff run` on commit 6efa464: twelve pulses 3 us apart through codes 63, 1, 31, 32 and 0 in both ranges, then back-to-back pulses. CI draws the same plot from its own typ run into build/sequence.png.

The project also holds its own rows on device stress in the enable, disabled and startup benches (lv 1.45 V, hv VDS 3.6 V, hv VGS and VGD 3.3 V), on hb_drv's outputs, and on the restart after a short code-0 window. STRESS_SENTENCE

## Layout

![hb_core as drawn](doc/hb_core_layout.png)

layout/hb_core.py draws hb_core with klayout.db and the kit's PCells: the 201 output units (MREF and both slices) in one common-centroid array of 3 rows by 67 with MREF at its centre and a ring of dummies, the hv cascodes above it in their own thick-oxide region, and the error amplifier with its input pair and loads in ABBA, its Miller capacitor and damping resistor. The core is 244.2 by 107.0 um (26134 um2). `signoff run signoff/hb_core.toml` finds no DRC error (the kit's KLayout deck; density and antenna rules are not run), an LVS match, and the mirror ratio within HB_RATIO at the four corners, and its planted layout fault (the X sense tap moved onto MREF's drain) is caught by LVS. The IR drops on the output path, which no simulation sees, are computed in doc/design_notes.md (Output current wiring).

## Using it

You need ngspice, Icarus Verilog (13, whose libvvp ngspice's d_cosim loads), Python 3 with matplotlib, make, KLayout's Python module in `$PYTHON_EXE`, Magic and netgen, Yosys and OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command, which judges every row of the specification and is not part of this project. Install matplotlib with `python3 -m pip install matplotlib` if your Python lacks it. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

    make sim        # the pulse sequence at the typical corner, driven by hubeam_ctrl: each pulse's LED current against its ideal value, and doc/sequence.png
    make cosim      # hubeam_ctrl compiled by Icarus for the sequence bench's d_cosim (make sim and make test build it)
    make test       # everything CI runs: the project's own tests, then signoff run on each configuration in signoff/
    make layout     # build/gds/hb_core.gds (never committed)
    make extract    # hb_core's extraction with parallel devices merged, which the whole-circuit benches simulate
    make crossings  # each block's shortest bench at five crossings of the corners, outside CI, into doc/crossings.md

CI runs `.ci/run`, which installs what is missing, runs `make test`, draws the sequence plot and the datasheet's curves from the runs it has just made (build/sequence.png, build/datasheet/) and prints signoff/pending. On a clean clone with 8 cores, `.ci/run` took CITIME on commit CICOMMIT, against the 30 min aim; the miss is listed in signoff/pending. The crossings (doc/crossings.md, from `make crossings` on commit 087b7e6 with uncommitted changes, before the blocks changed in later commits, and not rerun since) miss 13 figures, listed there and in signoff/pending.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file: hb_drv, hb_bias, hb_dac, hb_ea, hb_slice, hb_core, hb_cgsw, and the top level hubeam |
| rtl/ | hubeam_ctrl, the slot control logic |
| model/ | the real-number model of the whole IP |
| flow/ | the script, configuration and constraints that take hubeam_ctrl through the stock OpenROAD flow |
| layout/ | the klayout.db script that draws hb_core, its picture script, and the merge of the extraction's parallel devices |
| benches/ | ngspice decks, one for each row, the LED model, the pin stimulus generator, the scripts that compute figures from the decks' output, the model bench (benches/model.py and benches/model/), the logic bench (benches/logic.py and benches/logic/), the plot scripts, and benches/blocks/ with each block's own decks and the crossing configuration |
| signoff/ | the two configurations (hubeam, the whole circuit; hb_core, the drawn core alone), their locked limits and the pending list |
| tests/ | tests of the figure, merge, model, logic, flow and stimulus scripts, their cases, and the planted faults |
| doc/ | datasheet, design review, design notes, crossings, plots |
