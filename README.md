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
| D0..D3 | output | code, LSB first; changes after the falling CLK edge, read on the rising one |

## Results

The table below gives the figures of the last CI run of `make test` on a
fresh clone (`signoff run signoff/dorcal.toml`, verdict SIGNOFF OPEN, 65
minutes on the 8-core build machine), worst case over the four corners (tt,
ss_hot, ss_cold, ff_cold) unless the row says otherwise. The transistor
figures are from the schematic, simulated in ngspice with the kit's models,
and the model rows from the Python loop model fed by block runs on the
schematic. None is from an extracted layout, because the DAC core was
drawn after that run; its own figures follow the table.

| Row | Limit | Figure | Where |
|---|---|---|---|
| OTA DC gain in its SC loop, each stage and phase | at least 60 dB | 69.0 dB | ss_hot |
| OTA phase margin, differential | at least 55 deg | 65.8 deg | ff_cold |
| OTA phase margin, common mode | at least 55 deg | 60.2 deg | ff_cold |
| Integrator 1 settling to 0.1 %, from PH1D | at most 28 ns | 20.1 ns | ss_hot |
| Quantizer offset sigma, lowest comparator, 1.08 V | at most 15 mV | 8.14 mV | 40 samples at tt |
| DAC worst bit-weight error, 3 sigma (schematic) | at most 1 % | 0.51 % | 40 samples at tt |
| Bias start-up after the supply ramp | at most 5 us | 0.61 us | ss_hot |
| Model: SNDR at -3 dBFS after calibration | at least 66 dB | 65.3 dB (missed) | ss_hot |
| Model: SNDR loss against an ideal DAC | at most 1.5 dB | 4.3 dB (missed) | ss_hot |
| Model: clocks to record and search | at most 1,048,576 | 1,034,064 | tt |
| Engine: unknown outputs after reset | 0 | 0 | Icarus |
| Engine: logic bench failures | 0 | 0 | Icarus |
| Integrator 1 settling, project row | at most 24 ns | 20.1 ns | ss_hot |
| Integrator 2 settling, project row | at most 26 ns | 23.6 ns | ss_hot |
| Quantizer offset sigma, mid and highest comparators | at most 15 mV | 7.05, 8.19 mV | 40 samples at tt |

The drawn DAC core is judged on its own by `signoff run signoff/dac.toml`
(SIGNOFF PASS, 9.4 minutes on two cores), with the results below. The same
row in signoff/dorcal.toml now runs on the extracted core too.

| Check | Limit | Result |
|---|---|---|
| DRC, kit KLayout deck | no violation | no violation |
| LVS | match | 96 devices and 41 ports match |
| DAC worst bit-weight error, 3 sigma (extracted) | at most 1 % | 0.553 %, 40 samples at tt |
| Planted fault dac_bus_index | caught | caught by LVS |

The extracted core raises the DAC's full-scale charge by 2.6 % against the
input branch. A model run at tt on it needed a second calibration record in
one case (2,000,496 clocks against 1,048,576), so the model's convergence row
is missed there (design notes, section 9.3).

The whole-modulator rows (tone, overload, power, and the project rows
code_delay and dac_margin) are not met in CI. The loop is 1,085 transistors,
after three recorded rounds of cuts (design notes, sections 6.2, 6.3 and 6.5),
and one clock still takes about 17 s of one core with the build machine
loaded as in CI, so a 434-clock run needs about 2 hours against the bench's
45-minute limit. Runs with the 34-clock reset and 60 counted clocks went
through at ss_hot and ss_cold, and 20 at ff_cold, with the codes following
the tone (design notes, sections 6.4 and 6.5). One whole run at tt with
`make typical`, outside CI and before the OTA 2 change of design note 3.6,
took 102 minutes and met tone_typ (-0.019 dB), overload_typ (no clock at an
end code) and power (2.94 mW), with code_delay 2.24 ns and dac_margin 2.79 ns
(design notes, section 6.5). Those rows stand
in `signoff/pending` with that reason, as do the parts not built yet.

The picture below is OTA 1 as xschem draws it, with the bias branches on the
left, the folded-cascode first stage between the two Miller output stages, and
the switched-capacitor common-mode feedback underneath.

![OTA 1 schematic](doc/plots/ota1.png)

## Use

On a fresh machine of the project's kind (ngspice, xschem, Magic, netgen,
KLayout, signoff and the IHP SG13G2 kit under `$PDK_ROOT`), with Python 3 and
pip:

    python3 -m pip install -r requirements.txt
    make typical        # whole modulator at typical: prints the codes and its figures
    make test           # measurement tests, then the whole sign-off

`make test` is what CI runs. It netlists every xschem cell, draws the DAC
core (`make layout`, about 2 s), runs the pytest cases of the measurement
code, prints `signoff/pending` and runs `signoff run signoff/dac.toml` and
`signoff run signoff/dorcal.toml`. Before the DAC core was drawn, the whole of
`.ci/run` on a fresh clone took 65 minutes on the 8-core build machine, of which the seven whole-modulator
runs took 45 side by side, each stopped at the bench's limit. `make typical` runs the modulator
bench at tt through benches/typical.toml, the same configuration with four
times its time-outs, because one run takes about 2 hours. It prints the codes
and every figure of the bench, and then ends with an error, because the
model_agreement row has no figure yet.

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
| doc | design notes, the review of the plan, and pictures in doc/plots |
