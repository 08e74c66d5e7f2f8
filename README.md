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

RESULTS_TABLE

## Using it

You need ngspice, Python 3, make, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which judges every row of the specification and is not part of this project. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

    make sim     # the pulse sequence at the typical corner: each pulse's LED current against its ideal value, and doc/sequence.png
    make test    # everything CI runs: the project's own tests, then signoff run on each configuration in signoff/

CI runs `.ci/run`, which installs what is missing, runs `make test` and prints signoff/pending. CI_TIME

## Files

| folder | contents |
|---|---|
| spice/ | one block a file: hb_drv, hb_bias, hb_dac, hb_ea, hb_slice, hb_core, hb_cgsw, and the top level hubeam |
| benches/ | ngspice decks, one for each row, the LED model, the pin stimulus generator and the scripts that compute figures from the decks' output |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the figure scripts, their cases, and the planted faults |
| doc/ | design review, design notes, plots |
