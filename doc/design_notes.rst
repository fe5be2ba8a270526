.. ------------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ------------------------------------------------------------------------------

============
Design notes
============

Each note gives a failure met while the design was built, its cause and the fix
that was made. The runs named are those of the project's benches unless a note
says otherwise.

1 Clock generator
=================

1.1 Whole-modulator transient too slow
--------------------------------------

The first clock generator made its non-overlap gaps and the 3 ns PH1D delay
from chains of 14 kit delay cells. On its own it took 57 s of ngspice time for
500 ns at tt (208 transistors, 6,733 accepted time points), so it alone would
have cost about 50 minutes of the 400-clock run. The cause is the number of
distinct sharp edges: every delay cell adds four internal transitions a clock at
its own instant, and each transition needs its own short time steps. The gaps
and PH1D are now RC ramps (10 kohm rppd into a cap_cmim) feeding the NOR and AND
gates directly. The same 500 ns then took 9.3 s with 96 transistors. With 10 kohm and
0.33 pF, PH1D rises 3.1 ns after PH1 at tt, 4.1 ns at ss_hot, 4.5 ns at ss_cold
and 2.3 ns at ff_cold, and the gaps are 1.7, 2.3, 2.5 and 1.3 ns (a 400 ns
transient of the clock generator alone at each corner).

1.2 Plan's gap with kit delay cells
-----------------------------------

With two delay cells in each feedback path the non-overlap gap was 1.05 ns at
tt and 0.7 ns at ff_cold, below the plan's 1.5 ns. A third cell fixed it before
the delay cells were replaced as in 1.1.

1.3 No operating point at ss_cold
---------------------------------

With the supply applied at time zero the operating point of the clock generator
failed at ss_cold (timestep too small at the initial time point). The NOR pair
of the non-overlap generator is a latch, so the DC solution is not unique and
gmin stepping does not find one when cold. Every bench now ramps the supplies
and references from zero, which also exercises the bias cell's start-up.

2 Integrators
=============

2.1 Reset that fought the OTA
-----------------------------

Reset shorts each feedback capacitor and ties the summing nodes to VCMI. Three
other arrangements were tried in the settling bench at ss_hot before this one.
Reset switches of 0.5/0.13 um, chosen for low leakage, were too weak at 1.08 V
and 125 C: the OTA lifted its summing nodes to 0.39 V through the shorting
switch, which starves the PMOS input pair, and the outputs stayed 0.1 V apart.
Holding the outputs at VCM and the summing nodes at VCMI left each OTA open
loop with its inputs shorted, so 0.1 mV between the summing nodes drove the
outputs 0.17 V apart and left that charge on Cf1 at release. Leaving the CMFB
free during reset, with the OTA's own reset of its CMFB control removed, let the
output common mode run up to 0.9 V after the supply ramp. The fix keeps the
OTA's reset of its CMFB (the control node tied to the output common mode) and
uses 2/0.3 um switches across Cf and from each summing node to VCMI, with the
OTA in unity-gain feedback throughout reset.

2.2 Settling measured on the first clock after reset
----------------------------------------------------

Measured on the first PH1D after reset, integrator 1 at ss_hot crept by 0.7 mV
over 35 ns, because the output common mode was still 80 mV below VCM and x1n
was at 0.07 V, where the output sink leaves saturation. The packet now comes at
the fifth PH1D after reset, after four quiet clocks (codes 8 and 7, no input),
as it would in running operation. The final value is read as PH1E (PH2E for
integrator 2) starts to fall, because the sampling switches of the next stage
then open and kick the output by about 0.5 mV.
