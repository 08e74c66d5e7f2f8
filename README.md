# Hubeam

Hubeam is a 6-bit current DAC that sinks up to 25.2 mA from the cathode of a PPG LED, for the optical front end of a wearable pulse-oximetry chip on IHP SG13G2. It has two ranges, 0.2 mA per LSB up to 12.6 mA and 0.4 mA per LSB up to 25.2 mA, runs from a 1.08 to 1.32 V core supply and a 2.7 to 3.6 V LED supply, and holds its current against cathode voltage, supply and temperature without trim. It is a feedback-tail mirror: an error amplifier compares the drain of a reference device, which carries the DAC current, with the drains of the output devices and drives all their gates, so that both carry their area ratio at equal drain voltage. Thick-oxide cascodes on a gate replica from the LED supply take the cathode voltage and set the enable edges.

```
            VDD                                   VLED
             |                                     |
  IREF --> hb_bias ----VBP, VBPC----> hb_dac       hb_cgsw (replica VCG, CASON and SENSE delays,
             |  VY, VCG, IBEA            | R        |        cascode gates VCG1 VCG2, park level)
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
| IREF | input | about 0.5 V | 10 uA reference current, kept flowing while disabled |
| EN | input | VDD logic | 1 turns the output on; 0 turns every branch from VDD and VLED off |
| RNG | input | VDD logic | 0 selects 0.2 mA per LSB, 1 selects 0.4 mA per LSB |
| D5..D0 | input | VDD logic | code, D5 is the MSB; code 0 turns the output off as EN low does; keep the code and RNG stable while EN is high |
| OUT | output | 0.4 to 3.6 V | LED cathode |

## Results

All figures are from the schematic (no layout is extracted yet) and untrimmed. They come from `signoff run signoff/hubeam.toml` inside `.ci/run` on a clean clone of commit fbdf418. A figure is the worst over the four corners (typ, slow_cold, slow_hot, fast_hot) or over the mismatch samples at typ.

| row | limit | figure | corner | source | status |
|---|---|---|---|---|---|
| fs_lo | -4 to +4 % | -2.13 to +2.50 % | slow_cold, fast_hot | schematic | met |
| fs_hi | -4 to +4 % | -2.13 to +2.45 % | slow_cold, fast_hot | schematic | met |
| fs_lo_mismatch | -6 to +6 %, 30 samples | -1.58 to +2.08 % in 23 samples | typ | schematic | pending: 7 samples stop in ngspice |
| fs_hi_mismatch | -6 to +6 %, 30 samples | -1.50 to +2.24 % in 23 samples | typ | schematic | pending: 7 samples stop in ngspice |
| compliance_hi | 1 % | 0.66 % | slow_cold | schematic | met |
| compliance_0v4 (stretch) | 1 % | 1.23 % | slow_hot | schematic | missed, gates nothing |
| dnl_lo | 0.5 LSB | 0.035 LSB | slow_hot | schematic | met |
| dnl_hi | 0.5 LSB | 0.0066 LSB | slow_hot | schematic | met |
| inl_lo | 1 LSB | 0.048 LSB | slow_hot | schematic | met |
| inl_hi | 1 LSB | 0.034 LSB | fast_hot | schematic | met |
| dnl_lo_mismatch | 0.5 LSB, 30 samples | 0.264 LSB in 24 samples | typ | schematic | pending: 6 samples stop in ngspice |
| dnl_hi_mismatch | 0.5 LSB, 30 samples | 0.265 LSB in 24 samples | typ | schematic | pending: 6 samples stop in ngspice |
| inl_lo_mismatch | 1 LSB, 30 samples | 0.414 LSB in 24 samples | typ | schematic | pending: 6 samples stop in ngspice |
| inl_hi_mismatch | 1 LSB, 30 samples | 0.412 LSB in 24 samples | typ | schematic | pending: 6 samples stop in ngspice |
| pm_lo | at least 50 deg | 78.1 deg | typ | schematic | met |
| pm_hi | at least 50 deg | 64.7 deg | typ | schematic | met |
| rise | 200 ns | 156 ns | slow_hot | schematic | met |
| fall | 200 ns | 149 ns | fast_hot | schematic | met |
| settle | 1000 ns | 788 ns | slow_hot | schematic | met |
| rise_100ns (stretch) | 100 ns | 156 ns | slow_hot | schematic | missed, gates nothing |
| fall_100ns (stretch) | 100 ns | 149 ns | fast_hot | schematic | missed, gates nothing |
| iq | 650 uA | 412 uA | typ | schematic | met |
| ioff | 5 uA | 6.48 uA | fast_hot | schematic | pending: output-path leakage |
| startup | 1000 ns | 395 ns | slow_cold | schematic | met |
| function_typ | 0 bad pulses | 0 | typ | schematic | met |
| function | 0 bad pulses | 12, each for its off-state current | fast_hot | schematic | pending: same leakage as ioff |
| model_lo, model_hi | -1 to +1 % | none | | model | pending: not built |
| logic_bench, logic_reset | 0 | none | | logic | pending: not built |
| flow_routed, flow_setup, flow_hold | 0, 0 ns, 0 ns | none | | flow | pending: not built |

![LED current and EN through the sequence bench at typ](doc/sequence.png)

The plot shows the sequence bench at typ (schematic), drawn by benches/plot_sequence.py from the typ run of `signoff run` on commit 6efa464, whose circuit and sequence bench are those of fbdf418: twelve pulses 3 us apart through codes 63, 1, 31, 32 and 0 in both ranges, then back-to-back pulses.

The project also holds its own rows on device stress in the enable, disabled and startup benches (lv 1.45 V, hv VDS 3.6 V, hv VGS and VGD 3.3 V) and on hb_drv's outputs. The largest were lv 1.43 V (enable, fast_hot), hv VDS 3.58 V (disabled, slow_cold) and hv VGD 3.29 V (disabled, fast_hot).

## Using it

You need ngspice, Python 3, make, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which judges every row of the specification and is not part of this project. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

    make sim     # the pulse sequence at the typical corner: each pulse's LED current against its ideal value, and doc/sequence.png
    make test    # everything CI runs: the project's own tests, then signoff run on each configuration in signoff/

CI runs `.ci/run`, which installs what is missing, runs `make test` and prints signoff/pending. On a clean clone with 8 cores, `.ci/run` took 2136 s (commit fbdf418) and 1908 s (commit 868f6a1), 32 to 36 min against the 30 min aim; this miss is listed in signoff/pending.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file: hb_drv, hb_bias, hb_dac, hb_ea, hb_slice, hb_core, hb_cgsw, and the top level hubeam |
| benches/ | ngspice decks, one for each row, the LED model, the pin stimulus generator and the scripts that compute figures from the decks' output |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the figure scripts, their cases, and the planted faults |
| doc/ | design review, design notes, plots |
