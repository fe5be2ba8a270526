.. ------------------------------------------------------------------------------
.. datasheet.rst    Dorcal bandpass delta-sigma ADC datasheet
.. ------------------------------------------------------------------------------

==========================================
Dorcal bandpass delta-sigma ADC, datasheet
==========================================

1 Description
=============

Dorcal is a bandpass delta-sigma ADC on IHP SG13G2 for a 4 MHz IF, 100 kHz
wide. It runs at a 16 MHz clock (OSR 80) from one 1.08 to 1.32 V supply at
-40 to 125 C. A second-order switched-capacitor resonator at fs/4 is followed
by an observation integrator, which places a zero of the noise transfer
function at DC. A 4-bit flash of 15 StrongARM comparators drives a
binary-weighted (8-4-2-1) cap_cmim feedback DAC. The DAC's mismatch passes to
the output near DC, where the quantization noise is notched, so at power-up a
calibration engine searches each bit's digital weight to minimise the noise
power in a low band, with the MSB held as the gain reference. The weights are
then frozen and applied to the output.

The block diagram is shown below. The calibration engine is logic outside the
analog core. It reads D0 to D3 and drives the dither controls.

.. code-block:: text

                 +--------------------- feedforward u ----------------------+
                 |                                                           |
    INP, INN ----+--> integrator 1 --x1--> integrator 2 --x2--+              v
                       ^        ^                              |   integrator 3 --y--> flash --> D0..D3
                       |        +-------- resonator -g x2 -----+   (x1, x2, u, d x1)       |         |
                       |                                                                   |         v
                       +--------------------- DAC (8-4-2-1) <-----------------------------+   calibration
                                                                                                engine
                                         DSIGN, DAMP0..2 (dither into integrator 3) <-----------+

Every analog block is transistors on the kit's devices. The bias is a beta
multiplier with start-up. Each stage has a two-stage Miller fully differential
OTA with switched-capacitor common-mode feedback. The encoder, clock
generator and DAC drivers are kit standard cells.

2 Ports
=======

The analog core is the subcircuit ``dorcal``. Its ports are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - analog supply, 1.08 to 1.32 V
   * - VDDD, VSSD
     - supply
     - encoder, clock phases and DAC drivers, at the level of VDD
   * - INP, INN
     - input
     - differential input around VCMI, 0.40 V differential peak at 0 dBFS
   * - VREFP, VREFN
     - input
     - DAC references, 0.90 V and 0.10 V
   * - VCM, VCMI
     - input
     - OTA output common mode 0.30 V, summing nodes and input 0.25 V
   * - VQP, VQN
     - input
     - ladder ends, 0.50 V and 0.10 V
   * - CLK
     - input
     - 16 MHz clock, phase 1 while low and phase 2 while high
   * - RSTN
     - input
     - reset, active low, released at the start of phase 2
   * - DSIGN, DAMP0..DAMP2
     - input
     - dither sign and the 1, 2 and 4 level enables, low outside calibration
   * - D0..D3
     - output
     - code, LSB first, valid from the falling CLK edge to the next one;
       read as 2 x code - 15 DAC levels, and 0 dBFS is 15 levels peak

The calibration engine is the module ``calibration_engine`` (rtl/). It takes
CLK, an active-low reset and D0 to D3 on the rising CLK edge, and returns
the three lower weights as 15-bit words (2048 counts to one LSB), a done
flag and the dither controls.

3 Operating conditions
======================

The figures of section 4 hold over the conditions below. The four corners at
which every row is judged are given in the second table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - Supply VDD and VDDD
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - Clock
     -
     - 16 MHz
     -
   * - Reference and common-mode source impedance
     -
     - 10 ohm
     -
   * - Input source impedance, a side
     -
     - 50 ohm
     -

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.08 V
     - 125 C
     - wcs
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
     - wcs
   * - ff_cold
     - fast
     - 1.32 V
     - -40 C
     - bcs

4 Electrical characteristics
============================

The table below gives every row of the specification, and the project's own
rows, with its limit, its worst figure over the corners or samples it is
judged at, where the figure comes from and the run that made it. The runs
are named in the second table. A row marked missed, or with no figure, stands
in signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 14 10 12

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source
     - Run
   * - Recovered -6 dBFS tone at 4 MHz, typical
     - within 0.5 dB
     - -0.019 dB
     - tt
     - schematic
     - A
   * - Clocks at an end code, typical
     - 0
     - 0
     - tt
     - schematic
     - A
   * - Recovered tone and end codes, every corner
     - within 0.5 dB, 0
     - no figure
     -
     - schematic
     - C
   * - Recovered tone and end codes under mismatch
     - within 0.5 dB, 0
     - no figure
     -
     - schematic
     - C
   * - Power from all supplies
     - at most 6 mW
     - 2.78 mW
     - tt
     - schematic
     - A
   * - Model less transistors, recovered tone
     - within 0.3 dB
     - no figure
     -
     - model
     - C
   * - OTA DC gain in its SC loop, each stage
     - at least 60 dB
     - 69.0 dB
     - ss_hot
     - schematic
     - B
   * - OTA loop phase margin, differential
     - at least 55 deg
     - 65.8 deg
     - ff_cold
     - schematic
     - B
   * - OTA common-mode loop phase margin
     - at least 55 deg
     - 60.2 deg
     - ff_cold
     - schematic
     - B
   * - Integrator 1 settling to 0.1 %, largest packet of conversion,
       9.6 levels from zero
     - at most 28 ns
     - 20.8 ns
     - ss_hot
     - schematic
     - B
   * - Quantizer offset sigma, 1.08 V
     - at most 15 mV
     - 8.14 mV
     - 40 samples, tt
     - schematic
     - D
   * - Worst DAC bit-weight error, 3 sigma
     - at most 1 %
     - 0.553 %
     - 40 samples, tt
     - extracted
     - E
   * - Bias start-up after the supply ramp
     - at most 5 us
     - 0.61 us
     - ss_hot
     - schematic
     - D
   * - Calibrated SNDR at -3 dBFS
     - at least 66 dB
     - 65.94 dB, missed
     - ss_hot
     - model
     - F
   * - SNDR loss against an ideal DAC
     - at most 1.5 dB
     - 1.81 dB, missed
     - tt
     - model
     - F
   * - Clocks until the weights are frozen
     - at most 1,048,576
     - 1,034,016
     - ss_cold
     - model
     - F
   * - Calibrated SNDR at -3 dBFS, stretch
     - at least 69 dB
     - 65.94 dB, missed
     - ss_hot
     - model
     - F
   * - Logic bench of the engine, failures
     - 0
     - 0
     - Icarus
     - RTL
     - G
   * - Unknown outputs after reset
     - 0
     - 0
     - Icarus
     - RTL
     - G
   * - Routing violations, setup and hold slack
     - 0, at least 0 ns
     - no figure
     -
     - flow
     - H
   * - Integrator 1 settling, project row, largest packet of conversion,
       9.6 levels from zero
     - at most 24 ns
     - 20.8 ns
     - ss_hot
     - schematic
     - B
   * - Integrator 2 settling, project row, packet of 4 levels
     - at most 26 ns
     - 23.8 ns
     - ss_hot
     - schematic
     - B
   * - Mid and highest comparator offset sigma
     - at most 15 mV
     - 7.05, 8.19 mV
     - 40 samples, tt
     - schematic
     - D
   * - Codes settled after the falling CLK edge
     - at most 25 ns
     - 2.09 ns
     - tt
     - schematic
     - A
   * - Last code-bit move ahead of PH1D
     - at least 0 ns
     - 2.97 ns
     - tt
     - schematic
     - A
   * - Resonator NTF zero from 4 MHz
     - within 20 kHz
     - -5.80 kHz
     - ss_hot
     - model
     - F

The runs behind the figures are listed below. Runs B, E, F and G are of the
circuit and RTL of this version. The fresh-clone CI sign-off at commit
5d8f0c5 (``.ci/run``, 85 minutes, SIGNOFF PASS for signoff/dac.toml and
SIGNOFF OPEN for signoff/dorcal.toml) gave the same worst figure for every
row of runs B, D, E, F and G, and caught the four planted faults. Run A is of an earlier commit, whose
circuit differs from this one in OTA 1's mirrors (design notes, section 3.7),
in integrator 3's dither capacitors, which are off in that run, and in the
DAC, then simulated as a schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What was run
   * - A
     - ``make typical`` at commit 089a59a: the whole modulator at tt, 34 reset
       and 400 counted clocks, 91 minutes of simulation
   * - B
     - ``signoff sim signoff/dorcal.toml ota_loop`` and ``settling`` at the
       four corners, after the OTA 1 change of design notes section 3.7
   * - C
     - the modulator bench in CI, stopped by its 45-minute limit at every
       corner and sample
   * - D
     - the last CI sign-off before this version's DAC layout, at commit
       d4818e8 (the comparator, ladder and bias circuits are unchanged since)
   * - E
     - ``signoff run signoff/dac.toml`` on the drawn DAC core
   * - F
     - ``signoff sim signoff/dorcal.toml model`` at the four corners, on the
       extracted DAC core and this version's OTAs and engine
   * - G
     - ``signoff sim signoff/dorcal.toml calibration``
   * - H
     - ``signoff sim signoff/dorcal.toml flow``, stopped by its 20-minute limit
       in detailed routing

5 Calibration
=============

Calibration runs once after reset with the loop closed and the input live.
The shipped engine (``calibration_engine``) first lets the loop and its band
filters settle for 4,096 clocks and then records the 4 x 4 band second-moment
matrix over 262,144 clocks, with the dither at 1 level. It tests the lower 3 x 3
block of that record's own matrix. A record that fails the test is discarded
and taken again, with its own settling, at twice the dither, so at most three
records are taken (1, 2 and 4 levels). The last record is searched whether
it passed or not, and CONDITIONED stays low when it did not. The search moves
the three lower weights by coordinates, halving the step from 1/8 to
1/2048 LSB, with the MSB weight held at 8. The weights are frozen when the
search ends, DONE is raised and the dither is turned off.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Settling before each record
     - 4,096 clocks (32 sets of 128 clocks), the filters restarted in it
   * - Record of the band second-moment matrix
     - 262,144 clocks (2,048 sets of 128 clocks), one a dither step tried
   * - Test of each record
     - tr(A) tr(A^-1) < 20 on the lower 3 x 3 block A, which proves a
       condition number below 10
   * - Band filter of each bit
     - second-order CIC decimating by 64, then a second-order Butterworth
       bandpass, 10 to 40 kHz; every second output enters the matrix
   * - Dither
     - 0 or the step with either sign, enable s[n] XOR s[n-1], DSIGN s[n]
   * - Dither steps (DAMP0, DAMP1, DAMP2)
     - 1, 2 and 4 levels
   * - Weight words
     - 15 bits, 2048 counts to one LSB, MSB held at 8
   * - Time from reset to frozen weights
     - 266,827 clocks (16.7 ms at 16 MHz; 1 level, a -6 dBFS tone) to
       800,085 clocks (50.0 ms; 4 levels, no input), in the logic bench of
       run G (design notes, section 7.4)

The figures below are the model engine's (dorcal/calibration.py), from the
model bench at tt on the extracted DAC core (``signoff sim
signoff/dorcal.toml model --corner tt``, 24 cases: eight inputs with three
seeds each), with the DAC's own weights and a 1 % MSB error added. The model
engine uses the shipped one's filters and search in floating point, but it
takes a pre-record of 16,384 clocks at each dither step in turn, keeps the
first step whose lower block has a condition number below 10, and then
records 983,040 clocks, again with the next step if that record fails the
same limit. Those pre-records and that record are not the shipped
engine's, so the calibrated SNDR on the shipped engine's record is not
shown.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Time from reset to frozen weights
     - at most 1,033,936 clocks (64.6 ms at 16 MHz)
   * - Pre-records, one a dither step tried
     - 16,384 clocks
   * - Record of the band second-moment matrix
     - 983,040 clocks
   * - Search
     - 16 clocks a trial, steps 1/8 to 1/2048 LSB
   * - Dither chosen
     - 1 level with a tone at -3 dBFS (2 levels in one carrier case), 4 levels with no input or at -20 dBFS
   * - Condition number of the lower 3 x 3 block
     - 1.5 to 7.4
   * - Largest error of a calibrated weight
     - 0.0035 LSB

During calibration the dither drives the integrators beyond the plan's
output range (section 8), so the weights above hold for OTAs that swing that
far.

6 Typical performance curves
============================

The curves are made by ``make plots`` (dorcal/plots.py). The model curves
come from the model run at tt of run F, whose block parameters come from the
dac, ota_loop, ota_noise and settling decks on the extracted DAC core and the
schematic of every other block, with the DAC's weights and a 1 % MSB error.
The calibrated weights are those of its first case (3.958 MHz, seed 1). The
transistor curve is the 400-clock run of ``make typical`` (run A).

.. figure:: plots/spectrum_model.png

   Output spectrum at -3 dBFS with the nominal and the calibrated weights
   (model, tt).

.. figure:: plots/sndr_level_model.png

   SNDR in the 100 kHz band against input level (model, tt).

.. figure:: plots/weights_model.png

   The three lower weights during the search, less their nominal values
   (model, tt).

.. figure:: plots/transistor_tt.png

   Codes and spectrum of the 400-clock transistor run at tt, -6 dBFS at
   4 MHz, nominal weights.

7 Layout
========

The DAC core (cell ``dac_core``: the 60 cap_cmim half units of both sides,
their dummy ring and the sg13_lv top-plate and bottom-plate switches) is
drawn common-centroid by the Magic script layout/dac_core.tcl. It is
130.9 um by 64.6 um. The run of ``signoff run signoff/dac.toml`` at the
commit that adds the layout gave no DRC violation in the kit's KLayout deck,
an LVS match of 96 devices and 41 ports, 710 fF of extracted wiring in all,
and a worst bit-weight error of 0.553 % as 3 sigma of 40 samples. Every bench
simulates the core's capacitance-only extraction. Every other block is
schematic only.

.. figure:: ../layout/dac_core.png

   Drawn DAC core: the P and N arrays in a ring of dummies, their buses and
   switch row underneath, and the top-plate switches above.

8 What is not verified
======================

The following items are not verified, or are verified only in part.

- The whole modulator on transistors is not judged in CI. The 434-clock
  transient takes about 17 s a clock on one core with the build machine
  loaded, about 2 hours a run, against the bench's 45-minute limit, so the
  tone, overload, power, code-delay and DAC-margin rows have no CI figure at
  any corner or mismatch sample. One whole run at tt (``make typical`` at
  commit 089a59a, schematic DAC, before the redraw and layout of this
  version) met the tone, overload and power rows. The corners, the three
  mismatch samples and the extracted DAC were not run as whole loops.
- The model's agreement with the transistors (model_agreement) has no
  figure, because it is printed by the whole-modulator run above.
- The model misses model_sndr at ss_hot (65.94 dB) and model_sndr_loss at tt
  and ss_hot (1.81 and 1.52 dB), where OTA 1's noise limits the calibrated
  weights (design notes, sections 3.7, 8.3 and 8.4).
  The stretch row (69 dB) is missed at every corner. These figures come from
  the model engine's 983,040-clock record, not from the shipped engine's
  record of 262,144 clocks, whose calibrated SNDR is not shown (section 5).
- Noise is an estimate. ngspice devices are silent in a transient, so kT/C
  noise is computed from the capacitors and OTA noise comes from .noise runs
  folded into one clock.
- During calibration the dither drives x1, x2 and y beyond the plan's output
  range of the OTAs (x1 up to 15.3, x2 up to 8.4 and y up to 18.0 levels at
  tt, against 9.4, 3.75 and 16), and the model leaves the states unclipped.
  Near the largest x1 that the dither drives, OTA 1's output sink leaves
  saturation, and integrator 1 fails the specification's 28 ns settling at
  ss_hot (design notes, section 2.3).
- The comparators' offsets in the model are a fixed-seed draw from the plan's
  8 mV sigma, not the quantizer deck's figures. The kickback of the 15
  comparators on the flash inputs was not judged in a whole-loop run.
- The calibration engine's flow does not finish within its bench's time, so
  routing, setup and hold are not verified.
- Only the DAC core is drawn and extracted. Every other block is simulated
  as a schematic with estimated wire loads.
- The corner crossings of ``make crossings`` were run once on the block
  benches (design notes, section 10), nominal only.
