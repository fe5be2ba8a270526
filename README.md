# Dorcal

Dorcal is a bandpass delta-sigma ADC for a 4 MHz IF, 100 kHz wide, on IHP
SG13G2. It runs at a 16 MHz clock (OSR 80) from one 1.08 to 1.32 V supply at
-40 to 125 C, and is meant to reach 66 dB SNDR once it has calibrated the
weights of its own binary-weighted feedback DAC at power-up. A second-order
switched-capacitor resonator at fs/4 is followed by an observation integrator
that puts a zero of the noise transfer function at DC, where DAC errors pass
and quantization noise is notched. A 4-bit flash drives the DAC.

```
           +-------------------- feedforward u --------------------------+
           |                                                              v
 INP/INN --+--> [integrator 1] --x1--> [integrator 2] --x2--+   [integrator 3] --y--> [flash] --> D0..D3
                 ^     ^   ^                                 |    ^  ^  ^   ^              |
                 |     |   +------------ -2 x2 --------------+    |  |  |   +-- dither      |
                 |     +-- DAC <------------------------------------------------------------+
                 |                                        x1, x2, u branches
               OTA 1, Cs1, Cg, Cf1                          OTA 3, Cf3
```

Every block is transistors on the kit's devices: bias (beta multiplier with
start-up), three two-stage Miller OTAs with switched-capacitor common-mode
feedback, the integrators' capacitor branches, the 8-4-2-1 cap_cmim DAC, 15
StrongARM comparators on an rppd ladder, a thermometer-to-binary encoder and
the clock generator, the last two of kit standard cells. The calibration engine,
the loop model and the DAC layout are not built yet (see `signoff/pending`).

## Results

The table below gives the block figures of the sign-off run recorded in the
datasheet section of `doc/design_notes.rst`, worst case over the four corners
(tt, ss_hot, ss_cold, ff_cold) unless a row says otherwise. Every figure is from
the schematic, simulated in ngspice with the kit's models; none is from the
model or an extracted layout yet.

RESULTS_TABLE

The whole-modulator rows (tone, overload, power) are not met yet: one 434-clock
transient of the 1,401-transistor loop takes about two hours on one core of the
build machine, which CI cannot hold at seven corners and samples. They stand in
`signoff/pending` with that reason, as do the model, the calibration engine,
its flow and the DAC layout, which are not built yet.

## Use

On a fresh machine of the project's kind (ngspice, xschem, signoff and the
IHP SG13G2 kit under `$PDK_ROOT`), with Python 3 and pip:

    python3 -m pip install -r requirements.txt
    make typical        # whole modulator at typical: prints the codes and its figures
    make test           # measurement tests, then the whole sign-off

`make test` is what CI runs. It netlists every xschem cell, runs the pytest
cases of the measurement code, prints `signoff/pending` and runs
`signoff run signoff/dorcal.toml`.

`signoff` is the project's sign-off tool and is needed to run the benches. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

## Layout of the repository

The following folders hold the design.

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics |
| spice | the levels above as hand-written SPICE (integrator1 to 3, quantizer, dorcal) |
| benches | ngspice testbenches, one for each group of rows |
| dorcal | measurement code and the whole-modulator bench command |
| signoff | sign-off configuration, the specification's limits and the pending list |
| tests | pytest cases of the measurement code, with their inputs in tests/cases |
| doc | design notes and the review of the plan |
