# Dorcal

Dorcal is a bandpass delta-sigma ADC for a 4 MHz IF, 100 kHz wide, on IHP
SG13G2. It runs at a 16 MHz clock (OSR 80) from one 1.08 to 1.32 V supply at
-40 to 125 C, and is meant to reach 66 dB SNDR once it has calibrated the
weights of its own binary-weighted feedback DAC at power-up. A second-order
switched-capacitor resonator at fs/4 is followed by an observation integrator
that puts a zero of the noise transfer function at DC, where DAC errors pass
and quantization noise is notched. A 4-bit flash drives the DAC.

```
              +------------------- feedforward u ---------------------+
              |                                                        |
 INP, INN ----+--> integrator 1 --x1--> integrator 2 --x2--+           v
                    ^        ^                              |    integrator 3 --y--> flash --> D0..D3
                    |        +-------- resonator -2 x2 -----+    (x1, x2, u, d x1)        |
                    |                                                                     |
                    +----------------------- DAC (8-4-2-1) <------------------------------+
```

Every block is transistors on the kit's devices: bias (beta multiplier with
start-up), three two-stage Miller OTAs with switched-capacitor common-mode
feedback, the integrators' capacitor branches, the 8-4-2-1 cap_cmim DAC, 15
StrongARM comparators on an rppd ladder, a thermometer-to-binary encoder and
the clock generator, the last two of kit standard cells. The calibration
engine (SystemVerilog, rtl/) passes its reset test and its logic bench, which
checks it word for word against a bit-exact model on streams of the loop
model, and its flow does not finish yet. The loop model takes its
coefficients, dither steps and noise (kT/C and the OTAs' .noise runs, as
estimates) from the netlist and block runs at its corner. Both the model's
Python engine and the RTL use a differenced dither and a CIC decimator
followed by a 10 to 40 kHz bandpass (design notes, sections 7 and 8).

The DAC's capacitor array and switches (cell `dac_core`) are drawn
common-centroid by the Magic script layout/dac_core.tcl, which `make layout`
runs, and every bench simulates their capacitance-only extraction (design
notes, section 9). The picture below shows the drawn core, 130.9 um by
64.6 um: the P and N arrays in a ring of dummies, their buses and switch row
underneath, and the top-plate switches above.

![Drawn DAC core](layout/dac_core.png)

Every other block stays schematic only: bias, the three OTAs, the
integrators' capacitor branches, the DAC drivers, the comparators, the flash
clocking, the ladder, the encoder and the clock generator.

## Ports

The top cell `dorcal` (spice/dorcal.sp) has the following ports.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | encoder, clock phases and DAC drivers; follows VDD |
| INP, INN | input | differential input around VCMI, 0.40 V differential peak at 0 dBFS |
| VREFP, VREFN | input | DAC references, 0.90 V and 0.10 V |
| VCM, VCMI | input | OTA output common mode 0.30 V, summing nodes and input 0.25 V |
| VQP, VQN | input | ladder ends, 0.50 V and 0.10 V |
| CLK | input | 16 MHz clock; phase 1 while low, phase 2 while high |
| RSTN | input | reset, low active; released on the rising CLK edge |
| DSIGN, DAMP0..DAMP2 | input | dither sign and 1, 2 and 4 level enables, low while not calibrating |
| D0..D3 | output | code, LSB first; changes after the falling CLK edge, read on the rising one; read as 2 x code - 15 DAC levels, and 0 dBFS is 15 levels peak |

## Results

The datasheet (doc/datasheet.rst) gives every row with its limit, its worst
figure, whether it comes from the model, the schematic or the extracted
layout, and the run that made it. The main figures are summarised below.
The fresh-clone CI run at commit 5d8f0c5 gave the same figure for every row
of the table that CI judges.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| Recovered -6 dBFS tone at 4 MHz, typical | within 0.5 dB | -0.019 dB | tt | make typical, commit 089a59a |
| Power from all supplies | at most 6 mW | 2.78 mW | tt | make typical, commit 089a59a |
| OTA DC gain in its SC loop, each stage and phase | at least 60 dB | 69.0 dB | ss_hot | ota_loop, four corners |
| OTA phase margin, differential and common mode | at least 55 deg | 65.8, 60.2 deg | ff_cold | ota_loop, four corners |
| Integrator 1 and 2 settling to 0.1 %, largest packets of conversion (9.6 levels from zero, 4 levels) | at most 24 and 26 ns | 20.8, 23.8 ns | ss_hot | settling, four corners |
| Quantizer offset sigma, 1.08 V | at most 15 mV | 8.14 mV | 40 samples at tt | CI at commit d4818e8 |
| DAC worst bit-weight error, 3 sigma, extracted | at most 1 % | 0.553 % | 40 samples at tt | signoff/dac.toml |
| Bias start-up after the supply ramp | at most 5 us | 0.61 us | ss_hot | CI at commit d4818e8 |
| Model: SNDR at -3 dBFS after calibration | at least 66 dB | 65.94 dB (missed) | ss_hot | model, four corners |
| Model: SNDR loss against an ideal DAC | at most 1.5 dB | 1.81 dB (missed) | tt | model, four corners |
| Model: clocks to record and search | at most 1,048,576 | 1,034,016 | ss_cold | model, four corners |
| Engine: logic bench failures, unknown outputs | 0 | 0, 0 | Icarus | calibration |

The whole-modulator rows are not met in CI. The loop is 1,085 transistors,
after three recorded rounds of cuts (design notes, sections 6.2, 6.3 and 6.5),
and one clock still takes about 17 s of one core with the build machine
loaded as in CI, so a 434-clock run needs about 2 hours against the bench's
45-minute limit. Outside CI, `make typical` at commit 089a59a (schematic DAC,
before the OTA 1 change of design note 3.7) took 91 minutes of simulation and
met tone_typ (-0.019 dB), overload_typ (no clock at an end code) and power
(2.78 mW), with code_delay 2.09 ns and dac_margin 2.97 ns. `make crossings`
ran the loop once more at ff, 125 C and 1.08 V, and met the same rows there
(design notes, section 10). The flow of the calibration engine does not
finish within its 20 minutes (design notes, section 7.5). Every row not met
stands in `signoff/pending` with its reason.

The picture below is OTA 1 as xschem draws it, with the bias branches on the
left, the folded-cascode first stage between the two Miller output stages, and
the switched-capacitor common-mode feedback underneath.

![OTA 1 schematic](doc/plots/ota1.png)

## Use

On a fresh machine of the project's kind (ngspice, xschem, Magic, netgen,
KLayout, signoff and the IHP SG13G2 kit under `$PDK_ROOT`), with Python 3 and
pip:

    python3 -m pip install -r requirements.txt
    make test           # measurement tests, then the whole sign-off
    make typical        # whole modulator at tt, beside the model: codes and every figure
    make plots          # the datasheet's curves, from a model run and the last make typical
    make crossings      # block benches at three more corners, and the modulator at ff, 125 C, 1.08 V

`make test` is what CI runs. It netlists every xschem cell, draws the DAC
core (`make layout`, about 2 s), runs the pytest cases of the measurement
code, prints `signoff/pending` and runs `signoff run signoff/dac.toml` and
`signoff run signoff/dorcal.toml`. The fresh-clone `.ci/run` at commit
5d8f0c5 took 85 minutes on the 8-core build machine: 4 minutes for the DAC
core (SIGNOFF PASS) and 81 for the rest (SIGNOFF OPEN), of which the seven
whole-modulator runs took 45 side by side, each stopped at the bench's limit,
and its three planted faults 16.

`make typical` runs the modulator bench at tt through benches/typical.toml,
the same configuration with four times its time-outs, because one run takes
about 2 hours. It prints the codes and every figure of the bench, including
the model's tone beside the transistors' (model_agreement). `make crossings`
runs benches/crossings.toml, whose corners and results are in design notes
section 10. `make plots` writes the PNGs of doc/plots from a model run at tt
and the codes of the last `make typical`. The datasheet is doc/datasheet.rst.

`signoff` is the project's sign-off tool and is needed to run the benches. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

## Layout of the repository

The following folders hold the design.

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics |
| spice | the levels above as hand-written SPICE (dac, integrator1 to 3, quantizer, dorcal) |
| layout | the Magic script that draws the DAC core, and the script of its picture |
| benches | ngspice testbenches, one for each group of rows |
| dorcal | measurement code, the whole-modulator bench command, and the loop model with its calibration engine |
| rtl | calibration engine in SystemVerilog, with its Icarus testbenches in rtl/tb |
| flow | the engine's OpenROAD-flow-scripts settings and figures script |
| signoff | sign-off configuration, the specification's limits and the pending list |
| tests | pytest cases of the measurement code, with their inputs in tests/cases |
| doc | datasheet, design notes, the review of the plan, and the curves and pictures in doc/plots |
