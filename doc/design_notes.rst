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
and PH1D were then made RC ramps (10 kohm rppd into a cap_cmim) feeding the NOR
and AND gates directly, later changed as in 1.4. The same 500 ns then took 9.3 s
with 96 transistors. With 10 kohm and 0.33 pF, PH1D rose 3.1 ns after PH1 at
tt, 4.1 ns at ss_hot, 4.5 ns at ss_cold and 2.3 ns at ff_cold, and the gaps were
1.7, 2.3, 2.5 and 1.3 ns (a 400 ns transient of the clock generator alone at
each corner).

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

1.4 Time-step stop at the delayed phase edges
---------------------------------------------

The whole-modulator transient stopped with a too-small time step a few clocks
after reset (section 6.1), at PH1D at tt and where PH2 comes out of the other
delay at the other corners. The RC ramps of 1.1 were smooth, so ngspice grew its
time step along them to 0.5 to 0.65 ns, and the next step took the gate's edge,
the phase buffer and the switches and DAC drivers behind it at once. Newton then
failed at every smaller step.

Each delay is still an RC ramp, but the ramp now drives an unloaded inv_1 and
then inv_1 stages loaded by cap_cmim, 90 and 60 fF for the gaps and 110, 75 and
50 fF after the longer PH1D ramp. Every loaded stage starts with a corner that
the step control sees and cuts the step by about a quarter, so the step is down
to 0.1 to 0.4 ns, depending on the corner, when a phase edge comes. In the
whole-modulator runs below no phase moved by more than four fifths of the supply
in one time step. The NOR and AND gates became nand2 cells driving inv_8, the
output stage of buf_8, which leaves one internal node fewer on each delayed edge.
The clock generator has 108 transistors instead of 96.

Other delays were tried on the clock generator alone. A chain of equal loaded
stages without a ramp also resolves the edges but costs about 190 time points a
clock against about 110. Series RC stages after the first inverter, and
capacitive positive feedback around it, left each phase edge within one or two
time steps. A loaded stage helps only if it is slower than the step it meets, so
the first stage after a long ramp is the largest.

The clock generator alone gives the figures below, from a 1.2 us transient at
each corner with the bench clock through 50 ohm, 90 to 250 fF for the switch
loads of each output and the whole-modulator settings of the KLU and 5 ns rows
(trapezoidal, relative tolerance 1e-3). The gap to phase 2 runs from the 50 %
fall of PH1 or PH1D, whichever is later, to the 50 % rise of PH2E, and the gap to
phase 1 from PH2 to PH1E. The step is the largest in the 0.5 ns before each
rising phase edge. The first cut is given in parentheses.

======= ============= ============= ============= ============= ==============
Corner  Gap to        Gap to        PH1D after    Step before   Accepted points
        phase 2 (ns)  phase 1 (ns)  PH1 (ns)      an edge (ns)  a clock
======= ============= ============= ============= ============= ==============
tt      1.50 (1.40)   1.62 (1.46)   2.79 (2.94)   0.21 (0.50)   131 (113)
ss_hot  2.28 (1.87)   2.50 (2.13)   4.28 (4.05)   0.28 (0.69)   129 (108)
ss_cold 2.45 (2.08)   2.70 (2.40)   4.44 (4.32)   0.25 (0.74)   137 (109)
ff_cold 1.03 (1.01)   1.13 (1.26)   1.90 (2.18)   0.21 (0.35)   137 (119)
======= ============= ============= ============= ============= ==============

About two thirds of each gap is now gate delay, so the gaps spread from 1.03 ns
at ff_cold to 2.70 ns at ss_cold, against the plan's 1.5 to 2.5 ns. Both ends
are safe. At ff_cold the phases fall in 50 to 110 ps (10 to 90 %), so the
switches of the two phases stay apart by most of a nanosecond. At ss_cold
integrator 1 still has 23.2 ns from PH1D to the fall of PH1E, where it settles in
15.4 ns, and the flash has 7.7 ns from LATCH to PH1D, where it needs 2.5 ns
(whole-modulator run at ss_cold below). At ss_hot phase 2 starts 0.4 ns later
than in the first cut. Integrator 2 needs 29.0 ns there in the settling bench
(29.1 ns before), longer than phase 2 either way, and that row stays in
``signoff/pending``. Integrator 1 settles in 13.3 and 19.6 ns at tt and ss_hot in
the same bench, as before.

The whole modulator ran with the modulator bench's deck, 34 reset clocks and 25
counted clocks, at the settings below. Every run that passed the supply ramp
went through and gave the 4 MHz tone in the codes. Points are accepted time
points a clock over clocks 2 to 24 after the release. Rejected is the share of
time points rejected, iterations are the Newton iterations of the whole run over
its accepted points, and the step is the largest in the 0.5 ns before a rising
phase edge.

======= ========= ========================== =============== ======== ================== =========
Corner  Settings  Result                     Points a clock  Rejected Iterations a point Step (ns)
======= ========= ========================== =============== ======== ================== =========
tt      KLU, 5 ns through                    144.8 (122.6)   24 %     6.4 (6.7)          0.20
ss_hot  KLU, 5 ns through                    136.0           24 %     6.9                0.37
ss_cold KLU, 5 ns stop at 53 ns, bias ``vp`` (stop at 58 ns)
ss_cold KLU, 1 ns through                    173.9           20 %     6.2                0.33
ff_cold KLU, 5 ns through                    152.9           25 %     6.3                0.18
tt      1 ns      through (stop at 2.755 us) 177.5 (154.6)   20 %     5.7 (6.0)          0.19
======= ========= ========================== =============== ======== ================== =========

The first cut is given in parentheses. Its tt rows come from runs with 4 reset
clocks and 12 counted clocks, which end before the stop, except the stop itself
(section 6.1). The ss_cold run with a 5 ns largest step stops in the supply ramp
at the bias cell's ``vp`` with either clock generator, before the first
delayed edge (53 ns with this one and KLU, and in runs of one clock 58 ns with
the first cut and KLU and 53 ns with the first cut without KLU). The ss_cold row
was therefore run again with the default 1 ns largest step. At tt the cure costs 15 to 18 % more time points a
clock and, with fewer iterations a point, 9 to 12 % more Newton iterations,
against 65 to 85 % more iterations for a 0.2 ns largest step.

1.5 Gate stages in series and the stop at ss_cold
-------------------------------------------------

The clock generator of 1.4 still stopped the whole-modulator run at ss_cold
(section 6.3), at a PH2 edge that came out of an RC ramp, and it set most of the
time points of a clock. Each delay hung behind the other phase, so about ten gate
stages lay between CLK and the fall of PH1 (buf_2, inverter, nand2, inv_8,
dlygate4sd1 and buf_8) and about twenty between CLK and each delayed rising edge.
Every stage that switches after the one before costs the run about five time
points a clock.

Every phase edge is now taken from one chain of eleven inv_1 stages driven by
CLK, each loaded by a cap_cmim. A phase is the AND of two taps, a nand2 into an
inv_8. Its fall follows an early tap (c1 for PH2E, c2 for PH2, c1 for PH1E, c3 for
PH1 and PH1D), and its rise waits for a late tap (c6 for phase 2, c7 for phase 1,
c11 for PH1D). The taps c1 to c3 (30 fF) set the lead of the early phases, c4 to
c6 (165, 80 and 40 fF) set the gaps, and c8 to c11 (300, 150, 75 and 40 fF) set
the PH1D delay. There is no RC ramp, and each loaded stage is about half as
slow as the one before. Each inv_8 input carries 30 fF, so the phases fall in 80
to 320 ps (10 to 90 %). In the clock generator alone no phase moved by more than
0.58 of the supply in one time step (0.61 before). The phases no longer wait for
each other, and the order of the taps alone keeps them apart.

The stages in series from a CLK edge to each phase edge are given below.

========================= ===== ======
Edge                      Now   Before
========================= ===== ======
PH2E falls, LATCH rises   2, 3  4, 5
PH1E falls                3     5
PH2 falls                 4     10
PH1 and PH1D fall         5     11, 13
PH2E and PH2 rise         8     16, 22
PH1E and PH1 rise         9     15, 21
PH1D rises                13    27
========================= ===== ======

The CMFB phases of the three OTAs (CON1 and CON2, each phase unless reset, REF1
and REF2, each phase or reset) are now made once, from the phase nand outputs and
the reset flip-flop, by two nor2_2 and two nand2_2. These 16 transistors replace
the seven cells (22 transistors) in each OTA. The OTAs keep RST for the switches
that tie their CMFB control node to the output common mode. RST now comes from
an inv_8 on the flip-flop's Q. The clock generator has 106 transistors (108
before), each OTA 45 (67), and the loop 1,163 (1,231).

The clock generator alone gives the figures below, measured as in 1.4 with 0.1 pF
more on each CMFB phase. Windows run from PH2 rising to PH2E falling (phase 2)
and from PH1D rising to PH1E falling. The figures of the previous clock
generator, from the same deck, are given in parentheses.

======= ============= ============= ============= ============= ============= ==========
Corner  Gap to        Gap to        PH1D after    Phase 2       PH1D window   Points a
        phase 2 (ns)  phase 1 (ns)  PH1 (ns)      window (ns)   (ns)          clock
======= ============= ============= ============= ============= ============= ==========
tt      1.50 (1.50)   1.71 (1.62)   2.69 (2.79)   29.21 (28.94) 26.77 (26.28) 118 (131)
ss_hot  2.68 (2.28)   3.04 (2.50)   4.87 (4.28)   27.64 (27.60) 23.23 (23.48) 117 (129)
ss_cold 2.74 (2.45)   3.09 (2.70)   4.85 (4.44)   27.62 (27.41) 23.23 (23.13) 128 (137)
ff_cold 0.87 (1.03)   1.03 (1.13)   1.58 (1.90)   30.05 (29.70) 28.59 (27.82) 119 (137)
======= ============= ============= ============= ============= ============= ==========

The gaps are now gate delay only, so they spread from 0.87 ns at ff_cold to
3.09 ns at ss_cold, against the plan's 1.5 to 2.5 ns. Both ends are safe for the
reasons of 1.4. At ff_cold the phases fall in 80 to 140 ps and the early phases
lead by 0.18 ns or more. At the slow corners the early phases fall sooner than
before, so the phase 2 window and the time from PH1D to the end of phase 1 stay
within 0.25 ns of the previous ones, and at tt and ff_cold both are longer. The
flash has 2.66 ns from LATCH to PH1D at ff_cold and 8.1 ns at ss_cold, where it
needs 2.5 ns.

In the settling bench integrator 1 settles in 13.64 ns at tt and 20.13 ns at
ss_hot, and integrator 2 in 18.60 and 29.24 ns (13.48 and 18.46 ns at tt with
the previous clock generator in the same bench, 19.7 and 29.0 ns at ss_hot in
section 2). The ota_loop figures at tt moved by less than 0.6 dB and 0.1 degree.

The whole modulator was run with the modulator bench's deck (KLU, 5 ns largest
step) in scratch runs, with other ngspice runs on the build machine. The tt
figures of the previous clock generator, from the same deck and clock count,
are given in parentheses. Figures a clock divide the whole run, supply ramp
included, by its length in clocks.

======= ============ ======== =========== ============ ============ ==========
Corner  Reset and    Result   CPU a       Accepted     Rejected     Iterations
        counted                clock (s)  points a     points a     a clock
        clocks                            clock        clock
======= ============ ======== =========== ============ ============ ==========
tt      4 and 12     through  14.1 (13.1) 179 (193)    35 (43)      942 (1,026)
ff_cold 4 and 12     through  13.9        183          37           903
ss_cold 34 and 60    through  13.5        144          40           883
======= ============ ======== =========== ============ ============ ==========

The tt codes are those of the previous clock generator (6 5 10 11 5 4 9 11 6 5
9 11 5), and the ff_cold and ss_cold codes follow the tone throughout. Over the
counted clocks at tt the run takes 130 accepted points a clock against 146. The
CPU time a Newton iteration was 14.9 ms against 12.7 ms, because the machine was
more heavily loaded, so the iteration count is the fairer measure: 8 % fewer.

The ss_cold run passed the point where the CI run stopped. The same run with the
previous clock generator stopped there with a too-small time step, at 5.847 us
as in CI (54 clocks after reset). The largest step in the 0.5 ns before a PH2
rise was still 0.30 ns (median 0.27 ns), and 0.31 ns before a PH1D rise, so the
step control has not changed there. The pass shows that this step sequence gets
through, not that the hazard is gone.

2 Integrators
=============

With a packet of 9.6 levels, integrator 1 settles within 0.1 % of its own final
value 13.7, 20.1, 15.8 and 8.9 ns after PH1D at tt, ss_hot, ss_cold and ff_cold,
against the specification's 28 ns and the plan's 24 ns. Integrator 2, with a
packet of 4 levels, takes 14.6, 23.6, 16.7 and 13.1 ns from the start of phase 2
against the plan's 26 ns. Before the change to OTA 2's output stage (3.6) the
whole sign-off run gave 18.4, 29.1, 20.7 and 12.5 ns. The new figures are from
runs of the settling bench without mismatch.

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

2.3 Integrator 1 at the calibration swing
-----------------------------------------

The settling bench has one packet for integrator 1, the largest of
conversion, which starts near zero and ends 9.6 levels from it. Integrator 1
was also run at ss_hot in the top cell's own wiring: the bias cell, the clock
generator, the DAC with its drivers, integrators 2 and 3 and the flash input
as loads, references and common modes through 10 ohm, x2 held at VCM and no
input. The codes were driven through kit buffers after the falling CLK edge,
and phase 1 was stretched to 125 ns so that the value just before PH1 falls
is the final one. That deck is not one of the project's benches. Steps
between zero and 1 or 7 levels, either way, and from zero to 11 levels
settled within the specification's 28 ns; steps from zero to 13 levels on
either side and to 15 levels did not. Cause: when one side of x1 falls low,
OTA 1's output sink leaves saturation and the last millivolts creep in
slowly, the creep that 2.2 met on the first clock after reset. The plan's
range of x1 in conversion, 9.4 levels, lies within the bench's packet, but
the calibration dither drives x1 to 14.1 to 14.5 levels with no input or at
-20 dBFS (8.5). No fix is made in this version: the swing stays open as
dither_swing in signoff/pending, and its fix has to bring integrator 1 back
within 28 ns at that swing.

3 OTAs
======

3.1 Operating points by gmin stepping
-------------------------------------

The loop-gain bench first held each summing node with 1e11 ohm; the input
pairs' gate leakage then pushed the inputs to 0.75 V. The bias resistors are
now 100 Mohm and 10 Gohm. Each operating point still took about 1,000
iterations, so the bench keeps one OTA instance for each stage and phase, with
both the differential and the common-mode probes on it.

3.2 Common-mode loop
--------------------

The CMFB first forced its control node to the bias ``vbn`` during reset, which
opened the common-mode loop and sent the outputs to a rail. Reset now ties the
control node to the output common mode through two switches. The common-mode
phase margin was 52 degrees because the output common mode coupled into
``vbn``; the output stage now has its own reference ``vbs`` with decoupling.

3.3 Hold-phase margin
---------------------

With Cf alone on the summing node the feedback factor nears 0.9 and the margin
was 53 degrees. A nulling resistor in series with the Miller capacitor and an
L = 0.2 um second stage raised it to 66 degrees or more at every corner.

3.4 Flicker noise
-----------------

Flicker noise was dominated by the current sources. They moved to longer
channels (fold sinks L = 2 um, top sources L = 1 um) at lower cascode current,
which leaves the input pair dominant with a corner near 370 kHz at tt (a .noise
run of OTA 1 alone, outside the benches).

3.5 Bias current at the corners
-------------------------------

The loop-gain bench takes each OTA's IB from an output of a bias cell, as the
modulator does. Two cells serve the six OTA instances, one for the integrating
and one for the holding phase, so every output is loaded by an OTA. The
following table gives the lowest figure of each OTA type over its instances,
with the former fixed 20 uA and with the bias cell (both before the change of
3.6). OTA power is that of one instance.

=========  ===========  ==========  ==========  ==========  ==========  ===========
Corner     IB           OTA 1 gain  OTA 1 PM    OTA 2 gain  OTA 2 PM    OTA 2 CM PM
=========  ===========  ==========  ==========  ==========  ==========  ===========
tt         fixed        79.7 dB     68.4 deg    77.8 dB     71.7 deg    64.8 deg
tt         bias cell    79.3 dB     68.4 deg    77.3 dB     71.7 deg    64.8 deg
ss_hot     fixed        75.6 dB     69.6 deg    72.2 dB     72.7 deg    67.3 deg
ss_hot     bias cell    74.7 dB     71.0 deg    72.7 dB     74.1 deg    67.4 deg
ss_cold    fixed        79.2 dB     70.5 deg    77.6 dB     75.5 deg    64.0 deg
ss_cold    bias cell    80.5 dB     69.7 deg    78.7 dB     72.3 deg    63.4 deg
ff_cold    fixed        82.7 dB     66.3 deg    80.8 dB     70.1 deg    62.8 deg
ff_cold    bias cell    83.1 dB     65.8 deg    80.6 dB     69.4 deg    62.8 deg
=========  ===========  ==========  ==========  ==========  ==========  ===========

The lowest OTA 1 common-mode margin is 68.7 degrees (ff_cold, bias cell). The power of OTA 2 shows the current that the bias cell gives. It
draws 632, 702, 366 and 627 uW at tt, ss_hot, ss_cold and ff_cold, against 632,
567, 555 and 702 uW at 20 uA, so the current is 24 % higher at ss_hot, 34 %
lower at ss_cold and 11 % lower at ff_cold. The gain at ss_hot and the margins
at ff_cold move by less than 1.5 dB and 1 degree.

3.6 Settling tail of OTA 2
--------------------------

At ss_hot the error of integrator 2 falls with a time constant of 3.6 ns down
to about 5 %, which then lengthens to about 5.5 ns below 0.3 %. The .ac loop gain of
the same stage in the loop-gain bench is a single pole up to its 49 MHz
crossover, with no doublet. The tail comes from the end of the transfer, where
x2n is at 0.156 V and x2p at 0.456 V. The second-stage sink M11 (81/2 um,
about 200 uA at ss_hot) is then at the edge of saturation. In a slow sweep of
OTA 2 alone in resistive feedback at ss_hot the gain falls from 72.7 dB at
balance to about 42 dB with one output at 0.15 V. The output common mode also
moves by about 5 mV in the transfer and returns with the 20 MHz common-mode
loop, and with unequal outputs part of that return appears as a differential
error.

Three changes were tried at ss_hot. The following table gives integrator 2's
settling for each, with the loop-gain rows where they moved.

======================================================  ==========  ===============================
Change                                                  int2        Loop-gain bench
======================================================  ==========  ===============================
none                                                    29.2 ns     as in 3.5
1: M11 and MBS at L = 1 um, same widths                 26.7 ns     OTA 2 gain 70.1 dB at ss_hot
2: MPC 4.5 to 7 um and MPF 8 to 5.5 um                  28.2 ns     CM margin 51.4 deg at ff_cold
3: M11 at L = 1 um and twice the width, at 162 uA       26.1 ns     CM margin 62.1 deg at ff_cold
3, as first run, about 120 uA in M11                    23.7 ns     CM margin 59.3 deg at ss_cold
======================================================  ==========  ===============================

Change 2 gives the common-mode loop more gain and speed, and costs more
common-mode margin than the row allows. In the first run of change 3 the
reference MBS was a single 20 um finger against 16 fingers of 10.1 um in M11.
The narrow fingers left about 120 uA in each sink, and OTA 2 drew 538 uW at tt
instead of 632 uW. With matched fingers and the full current the saving was
small, so the current density of the sink sets the tail, not its channel
length alone. The cell now
sets that density on purpose: MBS is 30/1 um in three fingers and M11 is 180/1
um in 18 fingers, both of 10 um, which mirrors about 6 times the 20 uA into each sink.
The following table gives the loop-gain bench and the settling bench at each
corner with this output stage.

=========  ===========  ==========  ==========  ===========  ==========  ==========
Corner     OTA 2 power  OTA 2 gain  OTA 2 PM    OTA 2 CM PM  int1        int2
=========  ===========  ==========  ==========  ===========  ==========  ==========
tt         549 uW       74.5 dB     68.5 deg    62.5 deg     13.7 ns     14.6 ns
ss_hot     616 uW       69.0 dB     71.1 deg    65.5 deg     20.1 ns     23.6 ns
ss_cold    313 uW       76.1 dB     68.5 deg    60.6 deg     15.8 ns     16.7 ns
ff_cold    543 uW       78.0 dB     65.9 deg    60.2 deg     8.9 ns      13.1 ns
=========  ===========  ==========  ==========  ===========  ==========  ==========

OTA 2 and OTA 3 each draw 83 uW less at tt, 166 uW for the pair. Integrator 2
at ff_cold takes 13.1 ns against 12.5 ns before, as its output stage runs at
less current. Integrator 1 took 20.12 ns at ss_hot before the change and 20.13
ns after it.

3.7 Noise of OTA 1
------------------

The model bench put OTA 1 at 5.36 units of the input branch's kT/C against
the plan's 2, with a 1/f coefficient K of 4.1e-9 V2 (265 uV rms from 0.1 to
10 kHz). Each device's share was read from the ota_noise deck's stage 1 at
tt, with the per-device densities of .noise integrated over 1 kHz to 1 GHz
(the folded white part) and over 10 to 40 kHz (the calibration band).

Half of the output noise from 10 to 40 kHz came from the deck itself. The
100 Mohm resistors that hold the summing nodes at their DC drive their noise
current into Cf, which rises as 1/f2 at the output, and the fit read it as
flicker of OTA 1. They stand for the switches of the modulator, whose kT/C
is counted on its own, so the deck now makes rf and rg noiseless. K then fell
to 8.6e-10 V2 and the calibration band's noise to 102 uV rms. The folded
figure rose from 5.36 to 6.14 units, because the smaller K no longer took
part of the white noise away with the 1/f part.

The following table gives the shares of OTA 1's devices in its output noise
with the quiet resistors, as first drawn. Each figure counts both devices of
a pair.

=====================  ==================  ==================
Device                 1 kHz to 1 GHz      10 to 40 kHz
=====================  ==================  ==================
input pair M1          48 %                70 % (55 % 1/f)
NMOS sinks M3          24 %                16 % (15 % 1/f)
top sources M6         16 %                14 % (13 % 1/f)
nulling resistors RZ   11 %                below 1 %
M10 and M11            5 %                 below 1 %
=====================  ==================  ==================

The sinks ran at a gm of 1.28 mS against 1.44 mS for the input pair, with
0.18 V of saturation voltage in the 0.23 V of the fold nodes. The folded
figure is the white density times the closed-loop bandwidth, which follows
gm1/Cc, so a larger gm1 alone does not lower it. The attempts are given in
the next table, all at tt in the ota_noise deck with the quiet resistors,
with integrator 1's settling at ss_hot from the settling bench (the first
row from section 3.6). The input density is that at 4 MHz referred to the
input branch, and the folded figure is in units of the input branch's kT/C.

==========================================  ===========  =======  ========  ========  =========
Change                                      Density      Folded   K         0.1-10k   int1
==========================================  ===========  =======  ========  ========  =========
none                                        26.9 nV/rHz  6.14 u   8.6e-10   102 uV    20.1 ns
1: M1 L 0.5 to 0.75 um                      31.1 nV/rHz  7.00 u   1.0e-9    114 uV    not run
2: M1 W 152 to 228 um in 24 fingers         25.5 nV/rHz  6.11 u   8.6e-10   106 uV    not run
3: NMOS mirrors at half width               25.8 nV/rHz  5.58 u   8.5e-10   101 uV    24.03 ns
4: 3 with MCN at L = 1 um                   25.9 nV/rHz  5.72 u   8.6e-10   102 uV    20.76 ns
5: NMOS mirrors at 0.75 of their width      not run      not run  not run   not run   21.75 ns
==========================================  ===========  =======  ========  ========  =========

A longer input pair loses gm1 and a wider one raises the bandwidth with it,
and K did not fall with either's larger gate area. Change 3 narrows every
device on ``vbn`` (MBN, M3, MPF, MPC and MBC2) by the same factor, so the
currents stay and the overdrive rises. The sinks' gm fell to 0.92 mS, but
their saturation voltage of 0.22 V then filled the fold nodes' 0.24 V, and
at ss_hot integrator 1 took 24.03 ns against the 24 ns budget. Change 4
lengthens the cascode bias diode MCN, which lifts the fold nodes to 0.29 V
at tt and gives the settling back. It is kept. The sinks' gm is 0.95 mS,
0.66 of the input pair's, and their share of the folded noise falls from 24
to 20 %. The top sources now carry 29.5 uA against 33.1 uA, and OTA 1 draws
1,489 uW at tt against 1,508 uW (operating point of the ota_noise deck).

The following table gives OTA 1's figures in the loop-gain bench (lower of
its two phases) and integrator 1's settling with change 4, beside the gain
of the same bench before it and the settling of section 3.6.

=========  ===========  ===========  ===========  ===========  ===========  ===========
Corner     Gain before  Gain         PM           CM PM        int1 before  int1
=========  ===========  ===========  ===========  ===========  ===========  ===========
tt         80.0 dB      80.5 dB      68.6 deg     72.2 deg     13.7 ns      13.83 ns
ss_hot     74.7 dB      71.4 dB      71.5 deg     73.2 deg     20.1 ns      20.76 ns
ss_cold    80.4 dB      82.0 dB      69.8 deg     72.0 deg     15.8 ns      15.29 ns
ff_cold    83.1 dB      84.5 dB      66.0 deg     69.9 deg     8.9 ns       11.21 ns
=========  ===========  ===========  ===========  ===========  ===========  ===========

The phase margins moved by 0.5 degrees or less and the common-mode margins
rose by 1.0 to 1.5 degrees. The gain at ss_hot fell by 3.3 dB, and
integrator 1 at ff_cold is 2.3 ns slower than before, both well inside their
rows.

The noise left is mostly that of the input pair and of Cc itself. A further
cut calls for a larger Cc with gm1 raised to match, at more tail current,
which was not tried.

4 Quantizer
===========

4.1 Hysteresis
--------------

The first SR latch loaded OX and OY differently depending on Q, so an input
20 mV past the threshold kept the old decision. OX and OY then drove equal
o21ai loads, and later equal nor2 loads whose outputs were high in either latch
state (4.6).

A latch of two cross-coupled nor2 driven directly by OX and OY was tried for
the run time (4.7). The nor2 on the side that last lost has its output high,
and that output starts to fall while OX and OY rise together before the
decision. Its gate-drain capacitance holds that side back, which favours a
repeat of the last decision. OX and OY therefore drive one inv_1 each, and the
two inverters drive a nand2 latch, so the load on OX and OY does not depend on
the latch state. The following table gives the thresholds found when every
search step follows a decision forced by 100 mV either way (scratch copy of
the quantizer bench, tt, no mismatch, 0.06 mV resolution).

===========================  ==========  ==========  ==========
Threshold shift              Lowest      Mid         Highest
===========================  ==========  ==========  ==========
nor2 latch, after a high     2.93 mV     1.93 mV     1.18 mV
nor2 latch, after a low      -1.18 mV    -1.93 mV    -2.93 mV
nor2 latch, hysteresis       4.1 mV      3.9 mV      4.1 mV
inverters and nand2 latch    0.00 mV     0.12 mV     0.00 mV
===========================  ==========  ==========  ==========

The nor2 latch's 4 mV is 8 % of the 50 mV step between thresholds, and it
would also let the binary search of the quantizer bench end anywhere within
that band. With the inverters the shift lies within the search's resolution.

4.2 Offset
----------

Early cuts had an offset sigma of 10 to 19 mV (16 to 20 mismatch samples):
the tails' and resets' timing and the latch dominated, because integration
lasted about 50 ps and the gain before the latch was below one. Pairing INP
with REFP and INN with REFN, each with its own tail, made tail mismatch common
to both sides. Narrow tails, 3 um2 input devices and a reset of DX and DY
released two gate delays after the tails gave 7.3 mV over 120 values of 40
samples at 1.08 V. A double-tail latch (20 to 50 mV) and series switches at the
drains (10 to 16 mV) were dropped.

4.3 Kickback
------------

The tail nodes swing about 0.5 V at the latch edge and kicked the end
comparators' thresholds by 8 to 25 mV. Dummy PMOS on the input gates, driven by
CLKB and sized half the input devices, brought this within 2 mV in the quantizer
bench (3.1 mV with the reset hold of 4.5). Linear capacitors in their place
kicked the inputs harder and left a memory of the last decision at ff_cold
(4.7), so the dummies stay. In the whole flash the 15
comparators kick INP and INN together; with an OTA-like drive (500 ohm, 1 pF)
the lowest comparator moved by 1.4 to 15 mV over the corners (scratch runs of
spice/quantizer.sp alone). This stays open until
the whole-modulator runs show it with OTA 3.

4.4 Decision time
-----------------

At 1.08 V and -40 C the decision takes 2.04 ns at 1 mV against the plan's
1.5 ns, because Vtn + Vtp is nearly the supply and the tails are narrow (4.5).
The modulator's code_delay and dac_margin rows give the decision and the
encoder together in the loop (section 6).

4.5 Reset dip below VSS
-----------------------

In a whole-modulator run at tt with every node saved, DX and DY of every
comparator fell to about -0.4 V for 0.1 ns at each latch edge. The cause is
the channel charge of the 3 um2 input devices. As CLKB falls, the tail nodes
rise by about 0.5 V in 0.15 ns and the input channels form, and the drain share
of that charge is drawn from DX and DY. CLKR released DX and DY 0.05 ns after
CLKB, while the tail nodes were still rising, so the drains floated and were
pulled below VSS until their junctions conducted. Releasing them before the
tails with a slow CLKB (0.7 ns) still gave -0.55 V, because the charge is the
same (scratch deck of the bench's comparators with the column's load).

The reset of DX and DY is now held until the tail nodes have settled. CLKR comes
from the shared driver of 4.6 and falls 0.13 ns after CLKB at tt, so the reset
switches supply that charge and DX and DY move only by the switches' IR drop.
The hold starts integration at full tail current, which lowered the gain ahead
of the latch: with the tails at 1.5 um the offset sigma of the mid comparator
rose from 5.8 to 9.2 mV (quantizer bench, 40 samples). Tails of 0.75 um lower the overdrive of the input pairs
and restore most of that gain, at the cost of the decision time in 4.4.

The quantizer bench prints the lowest DX or DY of its three comparators as
``dip_mv``. The following table gives it and the other figures of that bench
before and after the change, without mismatch at each corner (before, the
landed bench with the same print added). Without mismatch, ``offset_mv`` is the
lowest comparator's systematic offset.

=============================  ==========  ==========  ==========  ==========
Figure                         tt          ss_cold     ss_hot      ff_cold
=============================  ==========  ==========  ==========  ==========
dip_mv, before                 -459        -278        -337        -588
dip_mv, after                  -73         -47         -57         -103
delay_ns, before               1.17        1.74        1.68        0.73
delay_ns, after                1.24        2.05        1.90        0.81
offset_mv, before              0.06        1.31        1.06        -1.93
offset_mv, after               1.31        3.06        2.93        -2.31
=============================  ==========  ==========  ==========  ==========

Over 40 mismatch samples at tt and 1.08 V the offset sigmas of the lowest, mid
and highest comparators are 8.10, 7.75 and 8.41 mV, against 8.13, 5.8 and
7.7 mV before, and the dip lies between -77 and -57 mV. The flash of 4.7
changes these figures, and its table gives them.

4.6 Flash run time
------------------

Each comparator had its own clock inverters (inv_4 for CLKB, two inv_1 for
CLKR), its own SET and CLR inverters and an o21ai and nand2 latch, 30 of its 48
transistors, and the flash was 818 of the loop's 1,401. CLKB and CLKR are now
driven once for all 15 comparators by the cell ``flashclock`` (two inv_16, then
inv_1 and inv_2 for CLKR), which the quantizer and its bench both place. The
latch is two nor2, with RST as the set or clear input, and two nand2. Each nor2
output is high in either latch state, so OX and OY see the same load, and no
inverter of RST is needed. The comparator has 34 transistors, the flash 616
(flashclock 8, encoder 98) and the loop 1,199.

Two cross-coupled nor3 cells (12 transistors) were tried for the latch. The
nor3 whose output is high loads its input with its Miller capacitance, which
moved the mid comparator's threshold by 4.1 mV between a decision after a high
one and a decision after a low one. The nor2 latch shows no such shift within
the 0.06 mV resolution of the same search (scratch deck at tt).
The latch of 4.7 keeps the inverters and the nand2 pair.

The table below compares scratch runs of the whole modulator at tt with 4 reset
clocks and 12 counted clocks (1.425 us in all), one core each, on the landed
cut and with this change.

===============================  ===========  ===========  ===========  ===========
Run                              CPU time     Accepted     Rejected     Newton
                                              points       points       iterations
===============================  ===========  ===========  ===========  ===========
landed, trap, 1 ns largest step  486 s        3,418        751          20,484
this change, same settings       369 s        3,441        753          20,221
landed, klu, 5 ns largest step   399 s        2,704        769          18,221
this change, same settings       303 s        2,733        770          17,892
===============================  ===========  ===========  ===========  ===========

The codes after reset are 6 5 10 11 5 4 9 11 6 5 9 11 5 in all four runs, the
4 MHz tone. The saving is the cost of each iteration. The number of points is
unchanged, because the 15 comparators already switched at the same instants,
and in both runs the smallest step of each clock falls 0.2 ns after a CLK edge
(13.4 ps after the falling edge, 14.7 ps after the rising one, where the flash
does not switch), so the dip of 4.5 did not set it.

4.7 Flash run time, second cut
------------------------------

After 4.6 the flash was still 616 of the loop's 1,231 transistors. Each
comparator carried 16 transistors of SR latch and preset and four dummy PMOS,
and the encoder put up to seven gate stages in series after a decision (the
input inverter of nand2b, nand2 or nand4, then two xor2 of two stages each).
The following changes were made.

* The SR latch is one inv_1 on each of OX and OY, which are low in reset and
  of which exactly one rises at the decision, and a nand2 pair. The SET and CLR
  inputs and the preset are gone, and 4.8 gives the reset code, so the latch
  is 12 transistors instead of 16. Two cross-coupled nor2 driven directly by
  OX and OY would save four more, but they have the hysteresis given in 4.1.
* The four dummy PMOS that offset the kick (4.3) stay. Linear cap_cmim from
  CLKB to each gate were tried in their place. Without any compensation the
  end comparators' thresholds moved outwards by 6.6 mV, and capacitors of
  2 x 2, 3 x 3 and 4 x 4 um left 4.6, 2.3 and -0.3 mV of that move (tt, no
  mismatch). A linear capacitor couples over the whole CLKB swing and the
  dummy channel only over its upper part, so the matching capacitor is larger
  than the dummy's gate, and it kicks the inputs harder (next table). With the
  4 x 4 um capacitors the lowest comparator at ff_cold decided wrongly for
  the bench's delay test (1 mV above its threshold after a decision 20 mV
  below, delay_ns 3.85 against 0.80 with the dummies): its threshold after a
  large decision of either sign sat 2.1 mV from the one that the bench's
  search finds. A third inv_16 had to drive CLKB as well, because the
  capacitors load it at all times.
* The encoder takes each code bit straight from the latches' Q and QB as a sum
  of products, so no inverter is needed. B3 and B2 take one level (nand2,
  a221oi), B1 two (a22oi and a21oi, then a21oi) and B0 three (seven nor2 that
  decode the odd codes, two nor4, then a21oi). It has 86 transistors.

The following table gives the kick at the latch edge in whole-modulator runs at
tt with 4 reset clocks and 3 counted clocks (scratch runner, the flash of this
note with each compensation, and two inv_16 for CLKB with the dummies). Each
figure is the largest move from 0.3 ns
before the falling CLKB edge to 1.5 ns after it, over the 4 edges after reset.

=============================  ==========  ==========  ==========  ==========
Figure                         none        dummies     2 x 2 um    4 x 4 um
=============================  ==========  ==========  ==========  ==========
INP and INN, common mode       -1 mV       -127 mV     -94 mV      -246 mV
INP less INN                   37 mV       22 mV       35 mV       40 mV
TAP1                           24 mV       33 mV       17 mV       60 mV
TAP15                          14 mV       18 mV       20 mV       65 mV
=============================  ==========  ==========  ==========  ==========

So the input pairs alone kick the inputs little in common mode, and most of the
common-mode kick comes from the compensation. The dummies put about half the
charge of the 4 x 4 um capacitors on the inputs and taps.

A single comparator in error next-but-one to the transition (a bubble) gives a
code within one of the number of ones, checked on every code with a model of
the gates. The Gray encoder of 4.6 gave up to two codes of error for the same
bubbles.

The following table gives the transistor counts.

=====================  ==========  ==========
Cell                   4.6         now
=====================  ==========  ==========
comparator             34          30
flashclock             8           8
encoder                98          86
flash                  616         544
=====================  ==========  ==========

The next table gives the quantizer bench without mismatch at each corner.
The values before are those of the table in 4.5.

=============================  ==========  ==========  ==========  ==========
Figure                         tt          ss_cold     ss_hot      ff_cold
=============================  ==========  ==========  ==========  ==========
dip_mv, before                 -73         -47         -57         -103
dip_mv, now                    -73         -47         -57         -103
delay_ns, before               1.24        2.05        1.90        0.81
delay_ns, now                  1.23        2.04        1.89        0.80
offset_mv, now                 1.31        3.06        2.93        -2.31
offset_mid_mv, now             -0.06       0.06        -0.06       0.06
offset_high_mv, now            -1.31       -3.06       -2.93       2.31
=============================  ==========  ==========  ==========  ==========

Over 40 mismatch samples at tt and 1.08 V (quantizer bench) the offset sigmas
of the lowest, mid and highest comparators are 8.14, 7.05 and 8.19 mV, against
8.10, 7.75 and 8.41 mV before, the dip lies between -75 and -57 mV and the
delay between 1.51 and 1.59 ns.
The bench now loads QB as well as Q with 2 x 2 um of cap_cmim, because the
encoder reads both.

Whole-modulator runs at tt and ss_cold with 4 reset clocks and 12 counted
clocks (scratch runner, the bench's own deck) gave the figures below, with
the nor2 latch and the 4 x 4 um capacitors tried first. The run
before the change was made on the design of 4.6 on another day. The runs after
it shared the machine with up to six other ngspice runs (load average 12 to
15 on 8 cores).

=============================  ==============  ==============  ==============
Figure                         tt, before      tt, now         ss_cold, now
=============================  ==============  ==============  ==============
CPU time                       298 s           290 s           313 s
accepted time points           4,395           4,368           4,378
rejected time points           983             926             921
Newton iterations              23,388          23,059          24,608
codes settled after CLK falls  1.99 ns         1.90 ns         3.13 ns
last code-bit move to PH1D     3.26 ns         3.44 ns         5.35 ns
=============================  ==============  ==============  ==============

The codes after reset are 6 5 10 11 6 4 9 10 6 4 10 11 5 at tt and
6 5 10 11 5 4 9 11 6 5 9 11 5 at ss_cold, the 4 MHz tone, against
6 5 10 11 5 4 9 11 6 5 9 11 5 before.

The number of time points did not fall. The codes settle within 2 ns of the
falling CLK edge, where the clock generator's chains for LATCH, PH2 falling and
PH1 rising already hold the step between 13 and 110 ps, so the encoder's levels
add few time points of their own. In the tt runs the points of the first
0.65 ns after the falling CLK edge are the same in both (13.6 a clock), and
from there to 2 ns after the edge there are 17.4 a clock against 18.7 before.
The saving is in the cost of each Newton iteration, and the whole-modulator
runs do not show it. The tt run was repeated with the machine less loaded
(load average 4 to 5) and took 293 s with the same points and iterations, and
its matrix load took 11.5 ms an iteration against 11.6 ms in the run before
the change, which was made on another day. The flash was therefore compared
alone, old and new side by side on the same machine (scratch deck of
spice/quantizer.sp, tt, a 4 MHz input through 500 ohm and 1 pF, 10 clocks).
Its matrix load took 6.68 ms an iteration before and 4.82 ms with the
variant tried first (426 transistors), 28 % less,
which is about 1.9 ms of the loop's 11.6 ms. Whole-modulator runs made on
different days or under different loads cannot resolve a change of this size.

4.8 Mid code in reset
---------------------

The comparators' SR latches used to be preset to the mid code while RST was
high. The encoder now forces its outputs to code 8 (B3 high, B2 to B0 low)
while RST is high, through RST on one input of each output gate and an inverter
for B3. After RST falls at the start of phase 2 the code follows the last
decision made in reset until the first latch at the end of phase 2, and no DAC
charge is taken in that time. In both runs of 4.7 the code was 8 at every
rising CLK edge of the reset after the supply ramp, and from the release of RST
to the next latch.

5 DAC and bias
==============

5.1 DAC driver size
-------------------

The first drivers (and2 and a21o cells) gave 236 devices. Each NMOS gate is
the complement of the opposite side's PMOS gate, so the drivers now share
them, which halved the bench time.

5.2 DAC driver cross-conduction
-------------------------------

Each bottom plate has a PMOS to VREFP and an NMOS to VREFN. The drivers of
5.1 decoded the two gates of a plate from PH1D and the code bit in different
cells, so a bit that moved while PH1D was high, as it does when a comparator
resolves late, turned one switch on before the other was off. The charge then
arrived late and VREFP was joined to VREFN for the difference in gate delays.

The four gates of a bit that drive the P side now each read the bit, their own
phase and the gate of the other switch of the same plate through its inverter.
Four inverters give the N side its gates, as before. A switch therefore turns
on only after the other switch of its plate is off, whatever the order of the
bit, PH1D and PH2 edges, and a late bit still takes its plates to the new code.
A switch that precharges a plate stays on while the bit leaves that plate in
place, so a plate that does not move is driven through PH1D and its gates do
not toggle. The gates of bit i are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 12 33 30

   * - Gate
     - Cell
     - Inputs
     - Switch
   * - ``gpa_pi``
     - o21ai
     - PH2, Bi, ``gpb_ni``
     - P side, half a, PMOS
   * - ``gna_pi``
     - nor3
     - ``gnb_ni``, Bi, inverted PH1D
     - P side, half a, NMOS
   * - ``gnb_pi``
     - a21oi
     - inverted PH2, Bi, ``gna_ni``
     - P side, half b, NMOS
   * - ``gpb_pi``
     - nand3
     - PH1D, Bi, ``gpa_ni``
     - P side, half b, PMOS
   * - ``gnb_ni``, ``gpb_ni``, ``gpa_ni``, ``gna_ni``
     - inv
     - ``gpa_pi``, ``gna_pi``, ``gnb_pi``, ``gpb_pi``
     - N side, the same plates' complements

The three-input gates make the drivers 132 transistors (32 a bit and the two
shared phase inverters) against 120 before. Two arrangements of 116
transistors with two-input gates were simulated and dropped. A latched one
still joined the references by up to 19 uA at tt when the bit moved 0.4 ns
after a PH1D edge, and by 54 uA for a 0.2 ns pulse on the bit. One that chained
the eight gates in a ring took 15 % more Newton iterations in the 12-clock run
below.

The shoot-through was measured in a scratch deck outside the benches. It uses
the dac bench's phases and moves all four bits together in 36 ways: before,
with and after each PH1D edge, 5 ns into PH1D with 0.1 and 3 ns edges, at the
PH2 edge, and as pulses of 0.1 to 1 ns inside PH1D. The current from VREFP to
VREFN through a plate is taken as the smaller of the currents in its two
switches. On the clocks where the bit moves 4 ns after PH2, both designs show 1
to 3.5 uA, which is displacement current in the off switch. The worst figures
are given below, with the largest charge of a clock where it is above this
level.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Before, one edge
     - Before, pulse
     - After, one edge
     - After, pulse
   * - tt
     - 414 uA, 75 fC
     - 409 uA, 91 fC
     - 3.9 uA
     - 10 uA
   * - ss_cold
     - 318 uA, 74 fC
     - 332 uA, 109 fC
     - 1.3 uA
     - 3.2 uA
   * - ff_cold
     - 473 uA, 51 fC
     - 457 uA, 59 fC
     - 4.6 uA
     - 5.8 uA

After the change no clock carries more than 2.7 fC of this current at any of
the three corners. The extra stage before the moving switch delays the bit-3
plates by 0.1 to 0.3 ns. At ss_cold they cross mid-swing 0.56 to 0.75 ns after
PH1D, against 0.43 to 0.53 ns before (a scratch run of the dac bench's
stimulus). The settling bench gives integrator 1 13.45 ns at tt and 19.91 ns at
ss_hot, against 13.28 and 19.72 ns before.

The dac bench gives the figures below before and after the change. Nominal
runs agree within 0.004 % on every bit weight and to all printed digits on the
charge ratio.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Before
     - After
   * - tt, 40 samples, worst weight error as 3 sigma
     - 0.440 %
     - 0.506 %
   * - tt, 40 samples with seed 2, the same
     - 0.400 %
     - 0.416 %
   * - tt, nominal, worst weight error and charge ratio
     - -0.0004 %, 0.99734
     - 0.0012 %, 0.99734
   * - ss_cold, nominal, the same
     - 0.0002 %, 0.99507
     - 0.0017 %, 0.99507
   * - ff_cold, nominal, the same
     - 0.0011 %, 1.0001
     - -0.0027 %, 1.0001

The sampled runs draw mismatch in instance order, so the new driver instances
give every capacitor of a sample another value, and the two 40-sample sets are
not the same draws. In a scratch run of the bench with mismatch on the
capacitors alone, where both designs get the same draws, the weights of six
seeds agreed within 0.002 % and the charge ratios within 0.00002. Mismatch on
the transistors alone moved the weights by 0.002 % at most.

A 12-clock whole-modulator run at tt with four reset clocks (scratch runner)
gave the figures below. The run before the change is the baseline made on the
unchanged design with the same deck, and the analysis times come from a machine
shared with other runs.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before
     - After
   * - Newton iterations
     - 20,484
     - 20,063
   * - Accepted and rejected time points
     - 3,418 and 751
     - 3,413 and 752
   * - Analysis time
     - 486 s
     - 422 s
   * - Codes after reset
     - 6 5 10 11 5 4 9 11 6 5 9 11 5
     - 6 5 10 11 5 4 9 11 6 5 9 11 5

5.3 Bias supply rejection and start-up
--------------------------------------

Plain mirrors moved the bias current by 3.5 to 4.9 % for a 5 % supply drop,
which delayed the 100 us ramp's start to about 7 us. NMOS cascodes fixed it. A
start-up that sensed ``vn`` then missed a second near-zero state with the
cascode bias low (1.04 us at ss_cold); it now senses ``vc``. In the first
whole-modulator runs the transient stopped with a too-small time step that
ngspice put at ``vp``, just after reset. 1 pF from ``vp`` to VDD and from ``vn``
to VSS were added to hold both gates against supply steps; the stop remained,
because its cause was in the clock generator (section 1.4).

5.4 Driver and dither gate count
--------------------------------

Device evaluation takes most of the whole-modulator run time, so the DAC
drivers and the dither gates of integrator 3 were checked for transistors and
gate stages that their function does not need.

The dither gates were six and2 cells and two inverters, 40 transistors. Each
and2 is now a nor2 of the inverted enable and the inverted sign (the sign
itself on the N side), with one inverter for each of DAMP0 to DAMP2. The
function is the same in 34 transistors, and an idle plate is still held at
VSSD. A nand2 form with the sign inputs crossed between the sides needs only
28, but with the enables low it holds the dither plates (about 0.29 pF a side)
at VDDD, which couples the digital supply into the summing nodes, so it was
dropped.

The DAC drivers of 5.2 are unchanged. Each bit needs eight gate nets, because
a PMOS to VREFP and an NMOS to VREFN that switch together on opposite sides
need opposite gate levels. Each of the four first-stage gates needs its phase,
the bit and the other switch of its plate, and the inverters that give the
N side its gates are the interlock inputs. The two variants below were
simulated and dropped.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Variant
     - Driver transistors
     - Result
   * - PH1D-side gates without the bit (nor2 and nand2 for nor3 and nand3)
     - 116
     - A bit that rose 0.2 ns after PH1D rose joined VREFP to VREFN by 69.5 uA
       (9.1 fC) at tt, and a 0.2 ns pulse by 63 uA, in the shoot-through deck
       of 5.2.
   * - Both pairs of a bit decoded alike from the inverted bit, so every
       switch is at most two gates from PH1D
     - 138
     - 4,384 accepted points and 23,304 Newton iterations in the 12-clock run
       at tt, against 4,400 and 23,422 with the drivers of 5.2.

Without the bit, the gate that a late bit races is turned off only through the
interlock, so both switches of a plate conduct for about a gate delay. The
drivers switch among the clock generator's and the OTAs' edges, so their depth
adds few time points of its own.

The loop is now 1,225 transistors against 1,231. Scratch runs of the modulator
bench's deck with 12 counted clocks gave the figures below. Analysis times come
from a machine shared with other runs, so only the points and iterations
compare.

.. list-table::
   :header-rows: 1
   :widths: 22 10 20 14 12 22

   * - Run
     - Reset clocks
     - Accepted and rejected points
     - Newton iterations
     - Analysis time
     - Codes after reset
   * - tt, before
     - 4
     - 4,395 and 983
     - 23,388
     - 298 s
     - 6 5 10 11 5 4 9 11 6 5 9 11 5
   * - tt, after
     - 4
     - 4,387 and 970
     - 23,325
     - 329 s
     - 6 5 10 11 5 4 9 11 6 5 9 11 5
   * - ss_cold, before
     - 4
     - 4,433 and 994
     - 24,901
     - 594 s
     - 6 5 10 11 6 4 9 11 5 5 9 11 5
   * - ss_cold, after
     - 4
     - stopped at 0.752 us
     -
     -
     -
   * - ss_cold, before
     - 5
     - 4,585 and 1,043
     - 25,827
     - 381 s
     - 5 10 11 6 4 9 11 6 5 9 11 5 4
   * - ss_cold, after
     - 5
     - 4,591 and 1,047
     - 25,902
     - 413 s
     - 5 10 11 6 4 9 11 6 5 9 11 5 4

The ss_cold run with 4 reset clocks stopped with a too-small time step 1.9 ns
after a falling CLK edge, three clocks after reset, and ngspice again named the
bias cell's ``vp``. With 5 reset clocks both designs went through with the same
codes, which points to the clock generator's hazard of 6.3 met on another step
sequence rather than to the new gates. The gain in run time is about the 0.5 %
of the transistors, because the points and iterations moved by less than their
spread between runs.

The dac bench gave the figures of 5.2 again (0.506 % as 3 sigma of 40 samples
at tt, and 0.0017 % and -0.0027 % nominal at ss_cold and ff_cold, with charge
ratios of 0.99507 and 1.0001). The settling bench gives integrators 1 and 2
13.48 and 18.47 ns at tt, against 13.45 ns for integrator 1 in 5.2.

6 Whole-modulator run time
==========================

The whole loop is 1,401 transistors, 818 of them in the flash. With gear
integration and a relative tolerance of 1e-3, scratch runs of the whole
modulator at tt took about 10 Newton iterations a time point and 20 to 34 s a
clock (up to 12 ngspice runs sharing the 8 cores). Trapezoidal integration took
a third fewer iterations on the flash alone (7,979 against 12,736 for 600 ns).
A trapezoidal run with 6 reset clocks and 12 counted clocks gave the codes
9 10 5 4 10 11 6 4 9 10 6 4 10, the 4 MHz tone at about -6 dBFS, in 504 s.
At that speed a 434-clock run takes over an hour, against the plan's 12
minutes, so the bench stops at that limit in CI and the modulator's rows stand
in ``signoff/pending``. Fewer devices in the flash (shared clock inverters, a
leaner SR latch) and fewer edges in the clock generator are the next steps.

6.1 Time step too small after reset
-----------------------------------

Every 400-clock scratch run at tt stopped with a too-small time step that
ngspice put at the bias cell's ``vp``: gear at 1e-3 at 2.596 us (the start of
phase 2, two clocks after reset) and trapezoidal at 1e-3 at 2.755 us (PH1D of
the fifth clock after reset). The trapezoidal stop did not move with 0.15 pF
on the start-up node, with gmin at 1e-10, or with the start-up pull-down
removed; at a relative tolerance of 1e-4 it came later, at 2.971 us, and ``vp`` sat at 0.7088 V within 0.2 mV through the last 3 ns of
each run. The fault therefore lies with an event at that phase edge rather than
in the bias cell. It was the step control swallowing the edges that the clock
generator's RC delays snapped out, and section 1.4 gives the fix.

6.2 Run time and step control
-----------------------------

The figures below are from scratch runs of the modulator bench's own deck,
made outside CI with up to eight ngspice runs side by side on the build
machine, so they are slower than a run on an idle core. With 4 reset clocks
and 12 counted clocks at tt the deck as landed took 493 s, with 150 accepted
and 33 rejected time points and 4.9 Newton iterations a point, a clock.
KLU and a largest step of 5 ns took it to 404 s, with 119 accepted and 34
rejected points a clock. An iteration limit of 30 a point changed neither
the points nor the iterations, so every rejected point comes from the
truncation-error test rather than from Newton failing. The bench now uses
KLU and the 5 ns step.

With the 5 ns step the run stopped in the supply ramp at ss_cold (52.7 ns,
at the bias cell's ``vp``), with KLU and without it. A source of the bench,
connected to nothing of the IP, now puts a time point at every nanosecond of
the first 300 ns, and the same run at ss_cold went through.

6.3 Whole loop after the changes
--------------------------------

With the clock generator of section 1.4, the DAC drivers of section 5.2 and
the flash of section 4.6, runs with the bench's 34-clock reset and 10 counted
clocks went through at tt and ss_cold with no time-step stop, the codes
following the tone (9 10 5 4 10 11 6 4 9 10 6 at tt). They took 1,084 s and
1,119 s with the machine fully loaded, about 207 time points and 943 Newton
iterations a clock, or 21 s a clock. At that speed a 434-clock run takes
about 2.5 hours against the 45-minute budget of a run, so the modulator's
rows still stop at the bench's limit and stand in ``signoff/pending``.

The time-step stop is not cured at ss_cold. In the CI run of the sign-off
(the seven long runs side by side) the ss_cold run stopped with a too-small
time step at 5.847 us, 54 clocks after reset and 3.25 ns after a rising CLK
edge, where PH2 comes out of its delay, after 35 minutes (24 s a clock). Its
time step had grown from 65 to 300 ps over the 2.5 ns before, and ngspice
again named the bias cell's ``vp``. The other six runs were stopped at the 45-minute limit before that
point could be judged. The loaded stages of section 1.4 keep the step near
0.2 ns before a phase edge at tt and ff_cold but reach about 0.3 ns at the
slow corners, so the fix must still shorten the step there or remove the
long ramp before PH2.

6.4 What the time-step stop is
------------------------------

The CI stop at ss_cold was reproduced outside CI with the bench's own deck
(34 reset clocks, every node saved from 5.75 us): it stopped at exactly
5.847 us again, after 26 minutes. The last accepted step was 276 ps long,
with ``p1fbn`` halfway up (0.19 to 0.56 V) and the NAND gate that releases
PH2E about to switch, so the next step had to take PH2E, LATCH, PH2 and every
switch they drive at once.

The node that ngspice names is no guide. It is the first node of the netlist:
with the bias cell replaced by ideal current sinks (a scratch run, not the
product) the same stop named ``ib1``, the first node left. With
``rshunt=1e12`` every rppd resistor of the loop warned in each failed attempt
that its terminal voltage was beyond the model's ``vmax``, so the failed
Newton solutions are wrong everywhere at once, not at one node. Once one
attempt fails, every shorter step fails too, down to 6e-21 s.

Scratch runs at tt with a smooth (tanh-shaped) bench clock, which has no
breakpoint at its edges, stopped the same way at 406 ns: a 3.7 ns step ended
with CLK at 0.2 V, at the start of its edge. Gear (at 310 ns), Sparse 1.3
instead of KLU (at 310 ns), MOS capacitors instead of cap_cmim on the bias
lines (at 468 ns), and the comparators' dummy kickback capacitors removed (at
469 ns) stopped as well. So the hazard is any step of a few hundred
picoseconds or more that lands at the start of a fast edge with a large fan-out,
and the cure is to keep the step short there: the phase edges must come out
of gate stages that keep switching up to the edge, not out of a quiet ramp.


6.5 Third round of run-time cuts
--------------------------------

The third round joined the clock generator of 1.5, the flash of 4.7 (latch
behind inverters, encoder of 86 transistors, the dummies of 4.3 kept), the
OTAs' CMFB phases made once (1.5) and integrator 3's dither gates as nor2
(5.4). The loop is 1,085 transistors against 1,231. The following table
compares the bench's deck on the design of 6.3 and on this one, run side by
side at the same time on the loaded build machine (scratch runner, tt, 4 reset
clocks and 12 counted clocks, 1.425 us in all).

==============================  ==============  ==============
Figure                          6.3             now
==============================  ==============  ==============
transistors                     1,231           1,085
CPU time                        466 s           398 s
accepted time points            4,395           4,082
rejected time points            983             788
Newton iterations               23,388          21,300
matrix load an iteration        18.1 ms         16.9 ms
==============================  ==============  ==============

Both gave the codes 6 5 10 11 5 4 9 11 6 5 9 11 5 after reset. So the round
cut the CPU time by 15 %: 9 % fewer iterations and 7 % less work an
iteration. With 34 reset clocks and 60 counted clocks the runs went
through at ss_hot and ss_cold with the codes following the tone throughout,
at 13.4 and 15.0 s a clock with up to eleven runs on the 8 cores. At ff_cold
the same run stopped with a too-small time step at 3.531 us, 18 clocks after
reset, at the breakpoint of a rising CLK edge, and the rppd resistors again
warned of voltages beyond ``vmax`` in the failed attempts (6.4).
With a largest step of 1 ns the same ff_cold run went through the point of
the stop and 20 clocks after reset with the tone in the codes (10 10 5 4 9 11
6 4 9 10 6 4 10 11 5 5 9 11 6 4 9), at about 12 % more time a clock than the
5 ns deck up to its stop (16.2 against 14.5 s, both on the loaded machine).
The bench now uses a 1 ns largest step. That also puts a point at every
nanosecond of the supply ramp, which the start-up guard source of 6.2 did, so
the guard source is gone.
In the CI run of the sign-off at the end of this round (commit d4818e8, the
seven long runs side by side) every run reached the bench's 45-minute limit,
and none stopped with a too-small time step.

One whole run of the bench was made with ``make typical`` at tt (commit
d85e71b, before the OTA 2 change of 3.6), 34 reset clocks and 400 counted
clocks, with the machine loaded by the CI run for most of its time. It took
102 minutes (6,120 s of analysis, 13.9 s a clock), with 72,989 accepted and
16,254 rejected time points and 428,080 Newton iterations. The figures it
printed are given below, against the specification's limits.

=========================  ==============  ==============
Row                        Figure          Limit
=========================  ==============  ==============
tone_typ (tone error)      -0.019 dB       within 0.5 dB
overload_typ               0 clocks        0
power                      2.94 mW         at most 6 mW
code_delay                 2.24 ns         at most 25 ns
dac_margin                 2.79 ns         at least 0
=========================  ==============  ==============

The codes lay between 3 and 11 over the 400 clocks. ``model_agreement`` has
no figure, because the bench does not run the model beside it yet, so
``make typical`` ends with an error after printing the others.

Three rounds of cuts (6.2, 6.3 and this one) have taken the loop from 13 s a
clock on an idle core (6.2) to about 11 s (that figure less the 15 % of the
side-by-side runs above, not measured on its own), and to about 17 s a clock
on a machine loaded as in CI, against the 6 s that a 434-clock run needs to
fit 45 minutes. The remaining cost is spread over every block: the flash is half
of the transistors, and the points of a clock are set by the chains of gates
that follow each CLK edge. A run of 434 clocks takes about 2 hours on a
loaded core, so the whole-modulator rows stay in ``signoff/pending`` and
``make typical`` runs the bench with four times its time-out.

7 Calibration engine
====================

The engine is synthesisable SystemVerilog in rtl/, one module a file. It
captures the code bits D0 to D3 on the rising CLK edge and passes each bit
through a second-order CIC decimator by 64 and a bandpass from 10 to 40 kHz at
the decimated rate (250 kHz). Every second output of the bandpass (a set, 128
clocks) goes into the second-moment matrix R of the four filtered bits, which
is accumulated over a record. A coordinate search with step halving on w'Rw
then runs over the three lower weights, with the MSB weight held at 8. While
it records, the engine drives the dither sign DSIGN (launched on the rising
edge) and enables one of DAMP0 to DAMP2 on every clock on which DSIGN
changes, so the dither is 0 or the step with the new sign. Each record is
tested on its own R and, when the lower 3 x 3 block fails the test, taken
again with twice the step (1, 2 and then 4 levels). The fourth record is never
taken, and the last one is searched whether it passed or not (CONDITIONED then
stays low). The weights are then frozen, DONE is asserted and the dither is
off.

7.1 Modules
-----------

The modules are listed below.

======================= ==========================================================
Module                  Function
======================= ==========================================================
calibration_engine      Top level, reset synchronizer, code capture
band_filter             CIC integrators per bit, and one datapath for the four
                        bits in turn: combs, DC difference and the two all-pole
                        sections of the bandpass
moment_accumulator      Nine entries of R, rotated through one adder and one
                        Booth multiplier
booth_multiplier        Signed radix-4 Booth multiplier, two bits a clock
serial_multiplier       Signed shift-add multiplier, one bit a clock (condition
                        test)
condition_check         Test tr(A) tr(A^-1) < 20 on the lower block A of R
weight_search           Coordinate search with step halving, one shifter and one
                        adder for the gradient, the step tests and the updates
weight_registers        Weights, reset to 1, 2, 4 and 8 LSB, frozen when done
dither_generator        23-bit LFSR for DSIGN, step enabled on a change of sign
calibration_control     Decimation phase, filter restart, settle, record, test
                        and search sequence
======================= ==========================================================

The bandpass is the second-order Butterworth design of section 8.2 at
250 kHz, split into two all-pole sections and the zeros. The poles are
rounded to 1/64, so each section is a handful of shifted adds:

============== ====================== ======================================
Section        Feedback               Shifted adds
============== ====================== ======================================
first          58/64, -29/64          1 - 1/16 - 1/32, -(1/2 - 1/32 - 1/64)
second         108/64, -49/64         2 - 1/4 - 1/16, -(1 - 1/4 + 1/64)
============== ====================== ======================================

The zeros are kept exact, with a difference ahead of the first section,
(1 + z^-1)^2 after it and (1 - z^-1) after the second. Rounding the poles
moves the -3 dB edges to 10.4 and 39.0 kHz. The model (dorcal/calibration.py)
uses the same rounded poles and the same CIC, so both engines filter alike.

The datapath takes bit b on phase b of every 64-clock window, so bit b enters
its integrators b clocks late and all four bits are decimated on the same edge.
A skew between the bits would filter each bit slightly differently, which
w'Rw cannot tell from a weight error. The per-bit states sit in rings of four that rotate once for every bit,
so they need no multiplexers. Only the odd windows write the samples, which
then stay put for the 99 clocks that the nine products take.

The filters restart (integrators and states cleared) 60 to 187 clocks into
the settling of every record, and the sections are held at zero for three
windows until the combs hold a full CIC window, so that a record never
starts from a step. The restart also makes every record depend only on
codes of its own dither step. The LFSR holds its sign for at most 23 clocks,
so the new step has been applied at least once by then.

The test on the lower block uses tr(A) tr(A^-1), which is the sum of the
eigenvalues times the sum of their inverses. It is at least 20.06 whenever the
condition number is 10 or more, so passing it proves a condition number below
10. At a condition number of exactly 10 it lies between 20.06 and 25.2, so the
test can ask for more dither than an exact one would, never less. It is
computed as tr(A) c1(A) < 20 det(A) from the block scaled to 16-bit entries.

The search holds G = 2 R w rather than R w. The change of w'Rw for a step s
of weight k is then s (G_k + s R_kk), so the step test is the same shifted add
as the gradient update and uses the same adder, and only its sign and zero
flag are read.

7.2 Word lengths
----------------

The word lengths below follow from the record of 2048 sets (2^18 clocks)
after 32 sets of settling. Three records and the search take about 800,000
clocks, within the 2^20 that the specification allows.

==================== ======= ================================================
Word                 Bits    Reason
==================== ======= ================================================
CIC state            13      Gain 64^2 = 2^12, output 0 to 2^12 inclusive
Bandpass input       14      Difference of two CIC outputs
Fraction             8       Fraction bits of the section states
First section        23      Input times its gain sum 2.98, and the fraction
Second section       29      Input times its gain sum 147, and the fraction
Sample               16      Output saturated at +-(2^15 - 1)
Entry of R           42      Products below 2^30, 2048 sets a record
Weight               15      11 fraction bits (1/2048 LSB), range 0 to 16 LSB
Gradient 2 R w       61      Below 2^59, with the step test below 2^60
Scaled entry of A    16      Largest diagonal entry below 2^15
==================== ======= ================================================

The section widths hold the sum of the absolute impulse response times the
largest input, so no bit stream can overflow them. The samples of the loop
streams peaked at 3,370 to 5,393 in the records checked, so the saturation is
not reached in use, and it keeps a product below 2^30 for any input. A 14-bit
sample (saturated at 8,191) was tried and is not used, for the reason given
in section 7.5. The sections are not narrowed to what the streams need,
because no bound on their states for the loop's streams has been measured. The
samples are whole numbers with an rms of 85 to 180, and their rounding moved the exact solution of a
record with no input and 4 levels of dither by up to 0.00011 LSB, against a
filter with 14 fraction bits whose samples keep 8 of them. That is a tenth of
the 0.001 LSB that tones near the carrier need.

7.3 Reset test and search test
------------------------------

Both testbenches run in Icarus Verilog 13 (``make calibration``, bench
``calibration``). The reset testbench holds RSTN low with the codes unknown,
releases it, drives random codes through a shortened calibration (2 settling
sets and 16-set records) until DONE, and resets again between clock edges. It
checks all 66 output bits on every clock and counts every bit that was ever X
or Z.

The search testbench closes an error-feedback model of the loop's NTF around
the engine, with true DAC weights of 1.004, 1.993, 4.010 and 8.080 LSB, a
-6 dBFS tone at 4.0137 MHz and the engine's own dither at the quantizer input,
and compares the frozen weights with the true ones scaled to an MSB weight of
8. The results of ``signoff sim signoff/dorcal.toml calibration --out
build/s_cal`` at the commit that adds the bandpass to the RTL are given
below.

============================== ==========
Figure                         Value
============================== ==========
unknown_outputs                0
reset_checks                   3,329
search_clocks                  266,804
search_dither_levels           1
search_conditioned             1
search_weight0_error_lsb       0.00008
search_weight1_error_lsb       -0.00061
search_weight2_error_lsb       0.00041
============================== ==========

The record was well conditioned with one level of dither. The three
testbenches instantiate the engine through one harness (rtl/tb), which groups
the dither amplitude, the weights and the code into vectors.

7.4 Logic bench
---------------

The logic bench (``python3 -m dorcal.logic_bench``, the last step of ``make
calibration``) runs the engine on code streams of the Python loop model and
prints ``failures``, the number of cases missed. Its reference is
dorcal/engine.py, a bit-exact model of the RTL's arithmetic and sequence: the
CIC integrators clock by clock from each record's restart, the combs and
sections window by window with the RTL's truncations, the nine moments over
the record's sets, the conditioning test with the RTL's word lengths and the
search step by step. The conditioning test spans two set strobes, which the
reference takes as a constant of the sequence.

The engine's dither acts on the loop, so the loop is closed as follows. For
every case the loop model (dorcal/loop.py, ideal coefficients, no thermal
noise) is run three times over 3 records and 2^16 clocks, with steps of 1, 2
and 4 levels. Its dither on every clock is the step times the engine's own
applied sign: the change of DSIGN since the clock before, from the LFSR
sequence with DSIGN high out of reset. Each line of the stream file holds
the codes of the three runs for one clock, DSIGN and whether a step was
applied. The testbench applies the code of the step that DAMP0 to DAMP2 last
enabled. The step changes only between records, and each record's filters
restart in its first settling set, after the new step has been enabled, so
every set of a record comes from the loop run at its own step. The reference
takes the same sets from the same run, and it does so on its own, without
reading anything back from the RTL.

A case is missed when any of the checks below fails.

============================== ============================================= ==========
Check                          Compared with                                 Tolerance
============================== ============================================= ==========
DSIGN on every clock           Sign that the stream was written for          exact
Step applied on every clock    Change of sign that the stream was written    exact
                               for (any of DAMP0 to DAMP2 high)
DAMP0 to DAMP2 on every clock  One of 0, 1, 2 and 4 levels                   exact
Four weight words at DONE      Bit-exact reference                           0 words
Dither of the last record      Bit-exact reference                           exact
CONDITIONED                    Bit-exact reference                           exact
DONE within the stream         Stream of 3 records and 2^16 clocks           none
SNDR of the RTL's weights      SNDR of the floating-point engine's weights   0.5 dB
============================== ============================================= ==========

The SNDR is read on a -3 dBFS tone at 4.0237 MHz through the case's DAC
without dither, 2^16 points after 4,096 clocks. The floating-point engine
(dorcal/calibration.py) filters the same record with the same CIC and rounded
poles in floating point, and takes its samples at its own phase, so its
weights differ from the RTL's by a few words. That moves the SNDR by a few
hundredths of a dB, and 0.5 dB is well above it. The weights themselves need
no tolerance, because the reference is bit-exact.

A stream file that is missing or garbled, a testbench that does not compile
or stops with an error, and a report line that is not found all stop the bench
with an error, so no figure is printed. A stream that ends before DONE is a
miss of its case. The pytest cases in tests/test_engine.py check these paths
on the hand-written files tests/cases/streams_garbled.txt and
tests/cases/streams_short.txt.

The cases and their results are given below, from the run of section 7.3
(SNDR in dB).

============== ========= ========= ================== ======== ======== ====== ====== ======
Case           Tone      Frequency True weights       Dither   Clocks   RTL    Python True
               dBFS      MHz       (LSB)              levels   to DONE  SNDR   SNDR   SNDR
============== ========= ========= ================== ======== ======== ====== ====== ======
tone_6dbfs     -6        4.0137    1.004 1.993 4.010  1        266,827  72.72  72.72  72.71
                                   8.080
tone_3dbfs     -3        4.0310    0.995 2.012 3.985  1        266,829  73.15  73.15  73.17
                                   7.950
near_carrier   -6        4.0015    1.006 1.990 4.014  1        266,851  73.69  73.69  73.69
                                   8.040
exact_carrier  -6        4.0000    1.004 1.993 4.010  1        266,865  72.71  72.71  72.71
                                   8.080
tone_20dbfs    -20       3.9720    1.003 2.006 3.980  4        800,063  73.54  73.53  73.54
                                   7.970
no_input       none                0.994 2.008 3.990  4        800,085  72.73  72.73  72.86
                                   8.060
============== ========= ========= ================== ======== ======== ====== ====== ======

Every case matched the reference word for word, with DSIGN and the applied
step right on every clock and CONDITIONED high, so failures is 0 and the
logic_bench row is met. The RTL's SNDR is within 0.01 dB of the
floating-point engine's in every case. The no-input and -20 dBFS cases failed
the test at 1 and 2 levels and passed at 4, and the exact carrier passed at
1 level. The bench, with the reset and search testbenches, took 6.0 minutes
on one core beside the planted-fault run.

The planted fault tests/faults/moment_wrong_bit.patch accumulates entry R12
from bits 1 and 3. Run on a copy of the engine with the first case alone, it
gave the weights 1637, 0 and 6550 against 2034, 4041 and 8129, and 44.33 dB
against 72.72 dB, so the case was missed and failures was 1.

7.5 Flow
--------

``make flow`` (bench ``flow``) copies rtl/ and flow/ into build/flow and runs
the kit's stock OpenROAD flow for ihp-sg13g2 through routing and the final
report, with the slang front end of Yosys. It repairs the slow and fast
corners (1.08 V, 125 C and 1.32 V, -40 C) with a hold margin of 0.1 ns, reads
the SDC again once the clock tree is built, and uses tracks on the cells' grid.
The SDC applies 5 % early and late derates. The codes arrive at most 25 ns
after the falling CLK edge (the modulator's code_delay row) and are captured
on the rising one, and DSIGN must settle 10 ns ahead of the next falling edge.
A last OpenROAD session reads the routed database and its extracted SPEF at
both corners and prints the worst setup and hold slack, and the violations as
the detailed router's DRC markers plus check_antennas.

The area of each module is given below, from Yosys synthesis of the module
alone with the kit's typical Liberty, before and after the bandpass of
section 7.1 and the Booth multiplier.

======================= ======== ========= ======== ========= ==========
Module                  Cells    Area um2  Cells    Area um2  Registers
                        before   before    after    after     after
======================= ======== ========= ======== ========= ==========
band_filter (4 bits)    4,660    82,468    4,269    71,854    748
condition_check         3,449    49,818    3,441    49,343    388
moment_accumulator      2,043    36,620    1,831    33,182    422
weight_search           2,354    33,534    2,205    31,405    215
weight_registers        389      5,339     389      5,339     46
calibration_control     118      2,453     123      2,482     33
dither_generator        52       1,493     56       1,530     27
Whole engine            13,078   211,130   12,120   194,040   1,885
======================= ======== ========= ======== ========= ==========

The four band filters of before had 824 registers and twelve 28-bit adders
at the clock rate. The CIC integrators now take 104 registers and eight
13-bit adders, and the shared datapath about ten adders of up to 31 bits,
but the rings still hold 636 registers, because a bandpass at 250 kHz needs
wide states where the old filter needed none. The entries of R lost 4 bits
each and the gradient registers 4 bits each.

The stock flow's synthesis mapped the bandpass engine to 17,496 cells
(226,675 um2, 1,885 registers), against 17,968 cells (234,937 um2, 2,017
registers) before it. Its flow was stopped by the 20-minute limit 40 % into
the first detailed-routing iteration, with 808 violations, after 5.8 minutes
of global routing and 4.3 minutes of pin access in the detailed router.

The flow was then set up as follows, and the run below also tried samples
of 14 bits and entries of R of 38 bits, which take 4 bits off each gradient
register and the Booth multiplier as well.

* The core utilization is 35 % and the placement density 0.55, against 45 %
  and 0.65, to leave the detailed router more room.
* Global placement is not timing driven, because nothing is near critical at
  62.5 ns.
* The repair after global routing is skipped (SKIP_INCREMENTAL_REPAIR), since
  setup and hold are repaired once the clock tree is built, with the 0.1 ns
  hold margin.
* The global router's own pin-access pass is replaced by a no-op in
  flow/global_route_pre.tcl. The detailed router runs pin access on every
  instance again and does not reuse the first pass.

With the narrower words the stock flow's synthesis maps the engine to 16,641
cells (217,485 um2, 1,824 registers). ``signoff sim signoff/dorcal.toml flow
--out build/s_flow`` on that engine, with the settings above, was again stopped by its 20-minute
limit in detailed routing, with the machine loaded by two other runs. Its
steps took the times below (two threads), read from the flow's logs.

======================================== ========== ==========
Step                                     Before     Now
======================================== ========== ==========
Synthesis                                0.6 min    0.5 min
Floorplan and power grid                 0.3 min    0.2 min
Placement, global and detailed           3.0 min    1.6 min
Clock tree and repair                    1.1 min    0.7 min
Global route                             5.8 min    0.9 min
Detailed route, pin access               4.3 min    3.0 min
Detailed route, first iteration          40 % in    10.1 min
                                         3.9 min
Detailed route, second iteration                    20 % in
                                                    1.6 min
======================================== ========== ==========

Pin access ran on 18,427 instances. The first iteration ended with 5,582
violations (4,123 at its last progress line), almost all on Metal2 (2,435
shorts, 1,415 spacing and 1,009 recheck markers) and Metal3, and Metal2
carried 287,092 um of the 592,171 um of wire. The steps up to the first
routing iteration now take 6.9 minutes instead of 15.1, but the first iteration alone
takes 10 minutes and leaves too many violations for the next ones to clear
within the limit. So the wider spacing has not relieved Metal2, and the
engine must still shrink, by a bit-serial condition test and search that share
one adder and the Booth multiplier with the accumulator, and by section rings
no wider than the loop's streams need (their samples peaked at 5,393 against
a bound of about 184,000). The logic_route, logic_setup_slack and
logic_hold_slack rows are not met.

The narrower words kept every logic bench case word for word with the Python
engine and left every weight as it was, with failures 0 and unknown_outputs 0
(``signoff sim signoff/dorcal.toml calibration --out build/s_cal`` on that
engine). The search testbench, whose loop is a simpler model than the loop
model, gave weight errors of -0.00041, -0.00061 and 0.00334 LSB against
0.00008, -0.00061 and 0.00041 LSB with 16-bit samples. The saturation is the
only arithmetic that changes, so that testbench's samples reach 8,191, and a
margin of 1.5 over the loop model's peak is too thin. The samples and R were
therefore kept at 16 and 42 bits, and the flow settings stay.

8 Loop model and calibration
============================

The model bench runs the loop's state equations in numpy, with coefficients
taken from four block runs at its own corner, and then the calibration
engine on every case. It writes the dac, ota_loop and ota_noise decks and a
short settling deck with the corner's header and netlist, runs them one after
the other and reads their results. A block run that fails, or a figure that
cannot be read, stops the bench with an error. The following table gives the
source of each parameter.

=================================== ==========================================
Parameter                           Source
=================================== ==========================================
Bit weights, a                      dac deck, charge of each bit into a held
                                    node, and full scale against the input
                                    branch (schematic, no mismatch)
MSB error                           +1 % added to the weight of bit 3
OTA DC gain                         ota_loop deck, lower of the two phases of
                                    each stage, read by case name
Settling of integrators 1 and 2     short settling deck, 0.1 % time and the
                                    phase window at the full clock rate
g, c, k1 and the branch capacitors  cap_cmim sizes in the netlist, 1.5 fF/um2
                                    and 40 aF/um of edge
d, c1, c2 c, b3, feedforward        int3_sc capacitors in the netlist, with
                                    the plan's signs
Dither steps                        int3_sc dither capacitors and VDDD
DAC capacitance, 0.6 pF a side      plan (noise and feedback factor)
Comparator offsets                  plan sigma of 8 mV, one draw of seed 7
Output range                        plan, switch nodes at most VCM + 0.15 V,
                                    quantizer 16 levels
kT/C noise                          computed per branch, an estimate
OTA noise                           ota_noise deck, .noise of each OTA in its
                                    integrating network, an estimate
=================================== ==========================================

Each integrator's finite gain gives a leak pole and a settled share, and the
settling residual scales the settled share further. The settling deck runs
its clock at half rate, so the full-rate window is its own window less
31.25 ns. The residual is then taken as one exponential tail that reaches
0.1 % at the measured settling time, 0.001 to the power window over settling
time. This is an estimate, because the deck gives no value beyond the end of
its phase. The OTA gains come from the ota_loop deck, which still biases every
OTA with a fixed 20 uA. Integrator 3's coefficients are its branch
capacitors over Cf3, scaled by the volts a level of x1 (16 mV a side), x2
(40 mV) and the input (13.3 mV) against y (12.5 mV). At tt they are 1.0002,
-0.4998, 0.4997, -0.2501 and 1.0000 (d, c1, c2 c, b3, feedforward).

The settling bench puts its packet at the fifth PH1D after reset. The model's
deck is the same deck with the packet at the second, which shortens both
runs from 1.13 to 0.755 us. The table below compares the two decks at tt
(``signoff sim`` of the settling bench, and the same deck cut as in the
model, run by hand).

============================== ============ ============
Figure                         Bench deck   Model deck
============================== ============ ============
integrator 1 settling          13.72 ns     12.84 ns
integrator 2 settling          14.60 ns     14.10 ns
integrator 1 residual          1.7e-6       0.7e-6
integrator 2 residual          1.2e-6       0.8e-6
run time, loaded machine       5.8 min      3.3 min
============================== ============ ============

The common mode has not settled as far after one quiet clock, so the model
deck reads 0.5 to 0.9 ns fast. The residuals stay below 1e-5 at tt, where
they move g c by less than 0.001 %, so the short deck is good enough for
the model. It is not used for the settling rows.

8.1 Noise
---------

Every branch into integrator 1 (input, DAC and resonator) adds its kT/C noise
as white noise at the input of integrator 1, and the sampling branch of
integrator 2 adds its own at the input of integrator 2. Each source is
4kT C of charge per clock, differential, referred to the 32 fC of one level,
so the noise follows the corner's temperature. These figures are computed
from the capacitors and are estimates, because ngspice devices make no noise
in a transient.

The ota_noise deck runs .noise (Sparse 1.3, because KLU gives wrong noise)
on each OTA in its integrating network, biased from a bias cell, with the
branch that the noise is referred to driven by one source: the input branch
Cs1 for OTA 1, Cs2 for integrator 2 and c1 for integrator 3. The resistors
that hold the summing nodes' DC are noiseless (section 3.7). The reader
integrates the densities that the deck writes, because ngspice gave
``inoise_total`` as NaN on every run after the first. Each stage gives the
input-referred noise in the signal band and in the calibration band, and
its output noise from 1 kHz to 1 GHz. The sampled stage folds that output
noise into one clock, so the model takes the output noise, less its 1/f
part, referred back through the band gain as a white variance a clock. This
is an estimate of the clocked circuit. The 1/f coefficient K of S(f) = K/f
+ W is fitted to the calibration band's density and drives a sum of ten
one-pole sections (two a decade, 3 Hz to 100 kHz) at the input of
integrator 1. The deck also runs .noise on an rppd resistor of the bias
cell's size, and the bench fails unless its density is within 10 % of 4kTR
(1.0000 at tt). The stage of integrator 3 enters at the quantizer and is
shaped like quantization noise, so it is left out of the budget.

The budget below is printed by the bench at tt (27 C), against the plan's
section on budgets at 125 C, in dBFS and in units of the input branch's
4kT/(Cs1 OSR).

============== ============ ======== ==============
Source         tt (dBFS)    Units    Plan (units)
============== ============ ======== ==============
input branch   -86.7        1.00     1.0
DAC            -89.7        0.50     0.5
resonator      -88.4        0.67     0.7
integrator 2   -84.4        1.67     2.0
OTA 1          -79.1        5.72     2.0
OTA 2          -79.9        4.75     none
total          -75.1                 -77.5 dBFS
============== ============ ======== ==============

OTA 1's folded noise is 2.9 times the plan's allowance, and OTA 2 has no
allowance in the plan, so the total at tt is 2.4 dB above the plan's budget
at 125 C. The input-referred density of OTA 1 at 4 MHz is 26 nV/sqrt(Hz)
at the modulator's input (-90.7 dBFS over the band), and its output noise
spreads over about 100 MHz, which the sampling folds by 13. Its 1/f noise
is K = 8.6e-10 V2 (0.93 uV/sqrt(Hz) at 1 kHz), 102 uV rms from 0.1 to
10 kHz, about 17 times the branches' kT/C (6 uV) in the same band. Before
the deck's resistors were made quiet the budget gave OTA 1 5.36 units,
OTA 2 3.53 units and a total of -75.6 dBFS, with K = 4.1e-9 V2 and 265 uV
rms for OTA 1. Section 3.7 gives the shares of OTA 1's devices and the
changes tried.

8.2 Calibration engine
----------------------

The engine decimates each bit stream by 64 through a second-order CIC,
filters it at the decimated rate (250 kHz) with a second-order Butterworth
bandpass from 10 to 40 kHz (four poles, rounded to 1/64 as in the RTL,
section 7.1), and accumulates every second output into the 4 x 4
second-moment matrix R. The bandpass has two zeros at DC, so no mean is
removed. The MSB weight is held at 8,
and a coordinate search with step halving from 1/8 to 1/2048 LSB, in 15-bit
words, minimizes w'Rw over the three lower weights. Each step size is swept
until no single step lowers the band power. The engine also solves R
exactly, and the bench prints the search's largest distance from that
solution.

The dither is added at the quantizer input through the dither capacitors of
integrator 3. On every clock it is the step times half the change of a
pseudo-random sign since the last clock, so it is 0 or the step with the new
sign, and its spectrum has a zero at DC. In int3_sc the enable of the step
is the change of sign and DSIGN is the new sign. The steps are 1, 2 and 4
levels. The engine takes a pre-record of 2^14 clocks at each step in turn
and keeps the first whose lower 3 x 3 block of R has a condition number
below 10. It then checks the condition number again on the calibration
record itself, and records again with the next step when it is 10 or more.
The settings are given below.

======================= =====================================
Setting                 Value
======================= =====================================
band filter             CIC by 64, bandpass 10 to 40 kHz, 4 poles
decimation              64, then every second output for R
dither                  differenced sign, steps 1, 2, 4 levels
pre-record              2^14 clocks a dither step
calibration record      2^20 - 2^16 clocks
search step             1/8 to 1/2048 LSB
search trial            16 clocks (one 4 x 4 quadratic form)
condition limit         10
======================= =====================================

The convergence figure counts the pre-records used, every calibration record
and the search trials. The cases are five tones at -3 dBFS across the band
(3.958, 3.985, 4.0015, 4.022 and 4.046 MHz), an exact 4 MHz carrier at
-3 dBFS, no input and -20 dBFS at 4.013 MHz, each over seeds 1, 2 and 3. Each
case's weights are judged on a -3 dBFS tone over 2^17 points with a Hann
window, at its own frequency, and at 4.0371 MHz for the carrier and the case
with no input. The ideal-DAC figure reads the same record with the DAC's true
weights, so that the loss holds no spread between records. A loop with an
ideal DAC on the same input and noise is run beside it and printed as
``ideal_loop_sndr_db``. From record to record its SNDR moves by up to
2.5 dB against the calibrated one (3.985 MHz at tt), which is why it does
not carry the loss. The worst case counts for every figure.

8.3 What limits the search
--------------------------

The first cut left the lower weights 0.002 to 0.0025 LSB from the DAC's true
weights at tt, and gave ``sndr_db`` 65.3 dB at ss_hot and ``sndr_loss_db``
2.4 to 4.3 dB. The search ended within 0.0006 LSB of R's exact solution, so
the error lay in R. Scratch runs of the plan's loop (ideal OTAs, 2^20 - 2^16
clocks, seeds 1 to 3) then measured the exact solution's largest error. The
table below gives the runs with the first cut's white sign dither, with and
without the branches' kT/C noise.

======================= ======= ================= =================
Case                    Dither  No noise (LSB)    kT/C (LSB)
======================= ======= ================= =================
-3 dBFS, 4.0015 MHz     1       0.00042           0.00081
-3 dBFS, 4.0015 MHz     4       0.00182           0.00175
-3 dBFS, 3.985 MHz      1       0.00066           0.00081
-3 dBFS, 3.985 MHz      4       0.00198           0.00194
no input                2       0.0086            0.0096
no input                4       0.0028            0.0029
======================= ======= ================= =================

The kT/C noise was therefore not the limit. The error grew with the dither,
because a white dither leaves part of its power, shaped by the NTF, in the
calibration band, where it adds to the band power beside the DAC error. The
cases with no input and at -20 dBFS need 4 levels for their condition
number, so they were the worst. Each attempt that followed is given below,
with its scratch run and its figures.

1. Differenced dither. A dither of 0 or the step, with a zero at DC, leaves
   far less power in the band. With kT/C noise the case with no input gave
   0.00088 and 0.00116 LSB at 4 levels (condition 3.7 to 4.2, against 6.9 to
   7.7 with the white sign), and -20 dBFS 0.00062 and 0.00085 LSB. Two
   levels left both cases ill-conditioned (condition above 80). A tone at
   1 level gave 0.00031 to 0.00061 LSB. Kept.
2. A dither shaped by (1 - z^-1)(1 + z^-2), which also has a zero at the
   resonator. It gave no smaller error and larger peaks (y 17.9 levels at the
   smallest step at -3 dBFS). Dropped.
3. OTA noise in the model. The first bench run with the ota_noise deck at tt
   (differenced dither, 10 kHz lowpass) gave ``sndr_db`` 54.4 dB,
   ``sndr_loss_db`` 14.2 dB and weight errors up to 0.071 LSB. OTA 1's 1/f
   noise enters with unity gain near DC, like a DAC error, and swamps the
   band power below 10 kHz.
4. Band filter. Scratch runs of the plan's loop with the bench's noise
   (white 0.0134 and 0.0087 levels a clock, K = 5.8e-6 levels2) compared the
   filters below on the same records. The figures are the largest error over
   seeds 1 to 3, for -3 dBFS at 4.0015 and 3.985 MHz (1 level), no input and
   -23 dBFS (4 levels).

   =================================== ================================
   Filter                              Largest error (LSB)
   =================================== ================================
   lowpass 10 kHz, 4 poles             0.0235 0.0126 0.0281 0.0246
   highpass 3 kHz and lowpass 10 kHz   0.0052 0.0073 0.0077 0.0119
   bandpass 5 to 20 kHz                0.0041 0.0049 0.0037 0.0058
   bandpass 10 to 40 kHz               0.0016 0.0035 0.0035 0.0028
   bandpass 20 to 60 kHz               0.0014 0.0038 0.0043 0.0035
   =================================== ================================

   Without the 1/f noise the 10 to 40 kHz band gave 0.0007 to 0.0021 LSB,
   against 0.0008 to 0.0029 LSB for the lowpass. The quantization noise
   rises above 40 kHz, and the 1/f noise below 10 kHz. The bandpass from 10
   to 40 kHz was kept.
5. Band shape. On the same records with 1/f noise, bandpasses of 8 to
   50 kHz, 12 to 30 kHz, 15 to 45 kHz and 10 to 60 kHz, three and four
   pole pairs, and decimation by 16 gave 0.0022 to 0.0027 LSB rms over the
   twelve records, against 0.0023 LSB for the kept filter. The band's shape
   no longer sets the error. The remaining 0.0015 to 0.0035 LSB comes from
   OTA 1's white and 1/f noise over 2^20 clocks, because the same records
   with the white noise alone gave 0.0007 to 0.0021 LSB. A quieter OTA 1 is
   the next step.

The RTL engine follows both changes (section 7). So that one bandpass
datapath serves the four bits at the decimated rate, the model's filter then
became a second-order CIC by 64 followed by the bandpass at 250 kHz with its
poles rounded to 1/64, and R takes every second output (125 kHz, still above
twice the band's upper edge). The search, the record lengths, the condition
test and the steps are unchanged. The model bench at tt gave the figures
below before and after that change (``signoff sim signoff/dorcal.toml model
--corner tt --samples 0 --out build/s_model``, the second run beside the
logic bench).

============================== ============== ==============
Figure                         Bandpass at    CIC and
                               16 MHz         bandpass at
                                              250 kHz
============================== ============== ==============
``sndr_db``                    67.00          67.25
``sndr_loss_db``               1.21           0.86
``converge_clocks``            1,033,904      1,034,000
``weight_error_lsb``           0.0083         0.0083
``search_distance_lsb``        0.00028        0.00046
``condition_max``              9.36           9.43
bench time                     8.5 min        6.8 min
============================== ============== ==============

``model_sndr``, ``model_sndr_loss`` and ``model_convergence`` are met at tt
with both filters. The 96 more clocks are six more search trials, well
inside the 14,576 clocks left below 2^20. The other corners of 8.4 were not
run again with the new filter.

8.4 Figures
-----------

The figures below are from ``signoff sim`` runs of the model bench at the
four corners with no mismatch, with the bandpass at 16 MHz that 8.3 replaced, on the loaded build machine with two other
whole-modulator runs going (tt and ss_hot one after the other, then ss_cold
and ff_cold side by side). Every figure is from the model on schematic block
runs. SNDR rows are worst cases over the 24 cases.

============================== ========== ========== ========== ========== ==============
Figure                         tt         ss_hot     ss_cold    ff_cold    Limit
============================== ========== ========== ========== ========== ==============
``sndr_db``                    67.00      65.28      66.31      66.32      at least 66
``sndr_loss_db``               1.21       2.43       1.93       2.06       at most 1.5
``converge_clocks``            1,033,904  1,033,984  1,033,952  1,034,000  at most 2^20
``ideal_sndr_db``              67.73      67.01      67.94      68.25
``uncalibrated_sndr_db``       48.02      48.03      48.04      48.06
``ideal_loop_sndr_db``         65.79      65.25      66.12      66.09
``weight_error_lsb``           0.0083     0.0039     0.0039     0.0049
``search_distance_lsb``        0.00028    0.00029    0.00036    0.00035
``condition_max``              9.36       4.14       4.11       6.74
``gc``                         1.9970     1.9947     1.9972     1.9977
``thermal_noise_dbfs``         -75.6      -74.6      -77.1      -76.4
smallest dither step           1.00       0.90       0.90       1.10       levels
bench time                     8.5 min    6.7 min    6.0 min    5.8 min
============================== ========== ========== ========== ========== ==============

``model_convergence`` is met at the four corners, and ``model_sndr`` at tt,
ss_cold and ff_cold. ``model_sndr`` is missed at ss_hot by 0.7 dB, and
``model_sndr_loss`` is met at tt and missed at the other three by 0.4 to
0.9 dB. The first cut gave 67.21, 65.30, 66.67 and 67.88 dB and losses of
3.04, 4.30, 3.40 and 2.44 dB, without OTA noise. The worst SNDR at every
corner is the tone at 3.985 MHz, whose third harmonic folds to 4.045 MHz,
inside the band. The largest weight error at tt (0.0083 LSB) is the case
with no input, judged at 4.0371 MHz, where it costs 0.1 dB. The tones were
0.0008 to 0.0024 LSB off at tt and 0.0004 to 0.0039 LSB at ss_hot, where the
dither steps are 10 % smaller and OTA 1's noise is 0.9 dB higher. The three
seeds of the 3.985 MHz case spread by 1.7 dB at ss_hot, so the shortfall
there is of the order of that spread.

After the quiet resistors of the ota_noise deck and the NMOS mirrors of
section 3.7, the model bench was run again at the four corners (no
mismatch). The following table gives those runs beside a run at tt just
before the change.

============================== ============ ========== ========== ========== ========== ==============
Figure                         tt, before   tt         ss_hot     ss_cold    ff_cold    Limit
============================== ============ ========== ========== ========== ========== ==============
``sndr_db``                    66.87        66.92      66.41      67.57      67.81      at least 66
``sndr_loss_db``               1.45         1.18       1.79       1.11       0.58       at most 1.5
``converge_clocks``            1,034,016    1,033,920  1,034,000  1,983,952  1,033,920  at most 2^20
``weight_error_lsb``           0.0069       0.0045     0.0028     0.0038     0.0032
``thermal_noise_dbfs``         -75.6        -75.1      -74.2      -76.6      -75.9
============================== ============ ========== ========== ========== ========== ==============

``model_sndr`` is now met at every corner, and ``model_sndr_loss`` at all but
ss_hot, where it is missed by 0.3 dB. ``model_convergence`` is now missed at
ss_cold. In the carrier case with seed 1 the calibration record's condition
number came out at 10 or more, so the engine recorded again with the next
dither step (1.80 levels) and took 1,983,952 clocks. This was not looked
into further.

8.5 Dither swing
----------------

The bench prints the peaks of x1, x2 and y over every calibration record
against the plan's range: 9.4 levels for x1 (16 mV a level a side), 3.75
levels for x2 (40 mV a level) and 16 levels for y at the quantizer. This range
is the plan's, not a simulation of the OTAs. Every case still exceeds it. At
tt the tones at 1 level of the differenced dither give x1 8.9 to 9.3, x2 6.1
to 6.4 and y 15.4 to 15.8. The carrier at 2 levels (two seeds of three) gives
x1 11.6, x2 6.8 and y 18.0, and no input and -20 dBFS at 4 levels give x1 14.1
to 14.5, x2 7.9 to 8.3 and y 13.6 to 15.0. In the scratch runs of 8.3 the
white sign at 4 levels with no input gave x1 14.9, x2 9.9 and y 16.2 against
x1 13.9, x2 7.9 and y 13.5 for the differenced dither, so the change lowers
the peaks but does not bring them in range. Without dither x2 already peaks at
4.1 levels at -3 dBFS. The range of x2, and of x1 for small inputs, must
therefore grow before calibration runs within range, and the OTAs' real output
range should come from a simulation of each OTA in its network.

The dither capacitors of int3_sc gave 2, 4 and 8 levels at 1.2 V (41.7, 83.3
and 167 fF), twice the plan's steps. An enabled plate moves its own side by
VDDD, so a plate gives C VDDD of differential charge, and one level needs
C VDDD = 25 mV x Cf3.
They are now 3.67, 5.22 and 7.4 um squares (20.9, 41.7 and 83.3 fF), which
the bench reads as 0.998, 2.001 and 3.999 levels at 1.2 V. The steps follow
VDDD, so they are 10 % smaller at 1.08 V. With the differenced dither an
enabled plate moves one side by VDDD and an idle one neither, so the common
mode at y steps by 12.5 mV a level of the step whenever the enable changes.
The comparators' rejection of that step is not checked yet.

8.6 Run time
------------

The bench's time per part in the runs of 8.4 is given below, in minutes.
Every run went beside two other whole-modulator runs on the build machine.

============================== ========== ========== ========== ==========
Part                           tt         ss_hot     ss_cold    ff_cold
============================== ========== ========== ========== ==========
dac deck                       0.54       0.49       0.37       0.37
ota_loop deck                  0.76       0.28       0.44       0.41
ota_noise deck                 1.05       0.23       0.69       0.64
short settling deck            4.35       4.09       3.44       3.31
loop model and engine          1.69       1.54       1.03       1.03
whole bench                    8.5        6.7        6.0        5.8
============================== ========== ========== ========== ==========

The short settling deck took 3.3 minutes when it ran by hand beside fewer
jobs, against 5.8 minutes for the bench's deck. The bench is still above
the plan's 5 minutes, by about the settling deck, and the SNDR cases take
1.0 to 1.7 minutes of it.

8.7 Planted fault
-----------------

The fault int2_large_feedback draws integrator 2's feedback capacitors as
17.28 um squares in place of 16.28 um (tests/faults/int2_large_feedback.patch).
Cf2 is then 12.6 % large and g c falls to 1.77, which moves the resonator's
NTF zero 288 kHz below 4 MHz, out of the band. No block bench has a row on
Cf2, so the fault is aimed at the model bench. The project row
``model_notch`` holds the NTF zero within 20 kHz of 4 MHz. On a clean copy
it was -2.3 to -5.1 kHz at the four corners (model bench on the extracted
DAC, section 9.3).

Planted by hand in a copy of the project and run with ``signoff sim`` at tt,
first with the model's first cut and then with the engine of section 7
(CIC decimator and 10 to 40 kHz bandpass), it gave the figures below.

============================== ============ ============ ============
Figure                         Clean, first Fault, first Fault, now
============================== ============ ============ ============
``gc``                         1.9970       1.7733       1.7733
NTF zero                       3.997 MHz    3.712 MHz    3.712 MHz
``sndr_db``                    67.00        46.79        47.42
``converge_clocks``            1,033,904    1,984,144    1,034,000
============================== ============ ============ ============

With the first cut of the engine the condition test failed on a record and
the engine recorded again, so the fault was first aimed at
``model_convergence``. With the present band filter it records once, so that
row no longer catches it, and ``model_notch`` was added as the fault's row.
``model_sndr`` is not used, because the clean copy misses it at ss_hot.

8.8 Model beside the transistors
--------------------------------

The modulator bench now runs the model's block decks and 400 clocks of the
loop at its own corner and prints model_gap_db. Its first trial, on the
block runs of the model bench at tt, gave a model tone 27 dB too high. The
loop returns its codes as unsigned bytes, and the level 2 code - 15 wrapped
around for codes below 8. The conversion to levels now casts the codes to
signed integers itself, with a pytest case of unsigned codes. The same trial
then gave -0.22 dB, the 2.6 % DAC charge of section 9.3. No whole 400-clock
transistor run has yet printed model_gap_db.

9 DAC layout
============

The DAC is split into two leaf cells. ``dac_core`` holds the 60 cap_cmim half
units of both sides and the sg13_lv top-plate and bottom-plate switches, and is
drawn by ``layout/dac_core.tcl`` in Magic (``make layout``). ``dac_drivers``
holds the kit standard cells that drive the switches and stays schematic.
spice/dac.sp joins them as subcircuit ``dac`` with the old ports. Flattened
to kit devices and standard cells, the new netlist holds the same 130
elements on the same nets as the old ``dac`` cell. Only the two 30 fF
cap_cpara top-plate wire loads of the old schematic (``Cw_p`` and ``Cw_n``)
are gone, because the extraction replaces them.

9.1 Floorplan
-------------

The array is 15 columns by 7 rows of 3.6 um square half units at a pitch of
8.2 um by 5.6 um. The P side takes columns 1 to 6 and the N side columns 8 to
13, five rows each, and a ring of dummies surrounds both. Every dummy has its
top plate jumped to its own bottom plate, and the dummies' Metal5 is joined
into one ring that is tied to VSSD through a substrate tap, so LVS drops them.
The units of each side are placed as in the table below (top row first). Each
bit is point-symmetric about the centre of its side, and bits 1 to 3 are so in
each group (a precharged to VREFP, b to VREFN) too. The script refuses a plan
whose bits are not.

====== ====== ====== ====== ====== ======
Col 0  Col 1  Col 2  Col 3  Col 4  Col 5
====== ====== ====== ====== ====== ======
3a     3b     2a     2b     3a     3b
3b     2b     1b     1a     2a     3a
3a     3b     0a     0b     3b     3a
3a     2a     1a     1b     2b     3b
3b     3a     2b     2a     3b     3a
====== ====== ====== ====== ====== ======

Every active unit has the same bottom-plate lead. A Metal5 tab leaves the
plate to the right and crosses the column's channel of five Metal4 leads, one
for each row, and a via lands it on the lead of its own row. All 60 leads run
the same length, from below the buses to the top active row, and end on one of
16 Metal3 buses (bit and group for each side) by a via. A lead therefore
crosses the same tabs and buses whatever its unit, and only the positions of
its two vias differ. Each top plate reaches a TopMetal2 sheet over its side by
one TopVia2 on its own contact, so the top-plate leads are identical as well.
The sheet lies about 4 um above the leads.

Below the buses, each bus drops in Metal2 to its own switch pair: the PMOS to
VREFP and the NMOS to VREFN, in one row under the side that they serve. The
schematic's fingers are drawn as parallel single-finger devices, which LVS
merges. The generator's Metal2 on a 0.5 um finger comes within 0.12 um of its
gate pad, so the bit-0 NMOS fingers are drawn without it and reach Metal2
above their diffusion. The top-plate switches (two fingers of 3 um each) sit
above the middle dummy column, where the two sides share PH2 and VCMI, and
each sheet steps down to them through a via stack. Every port is labelled on
Metal3 in the top cell, the supplies on their tap strips.

9.2 Checks
----------

``signoff run signoff/dac.toml`` judges the core alone, with the drivers'
netlist read as a fixture of the dac deck. The results of the run at the
commit that adds this section are given below (SIGNOFF PASS, 9.4 minutes on
two cores, of which the 40 mismatch samples took 9.3).

============================== ==========================================
Check                          Result
============================== ==========================================
DRC, kit KLayout deck          no violation
LVS                            96 devices and 41 ports match
Area                           8,451 um2 (130.9 um by 64.6 um)
Extraction                     capacitance only, 710 fF of wiring in all
dac_weight_error, 3 sigma      0.553 % (at most 1 %), 40 samples at tt
Planted fault dac_bus_index    caught by LVS
============================== ==========================================

The 40 samples range from -0.159 % to 0.553 % as mean less and plus 3 sigma,
so the mean is 0.197 % and sigma 0.119 %. The schematic gave 0.51 % in the
last CI run before the layout. The fault patch transposes bit and group in
each unit's bus index, and LVS then finds 12 bottom-plate groups where the
schematic has 16.

The extracted wiring capacitance from each top plate to the bottom plates of
a bit is given below, for the P side (the N side agrees within 0.001 fF). The
inner units gain about 0.05 fF more than the outer ones, because the plates
of their neighbours are top plates where the ring's are ground.

===== ============ ============ ============
Bit   Half units   Wiring (fF)  A half unit
===== ============ ============ ============
0     2            1.100        0.550
1     4            2.104        0.526
2     8            4.172        0.522
3     16           8.064        0.504
===== ============ ============ ============

Each top plate also has 15.7 fF to VSSD, 2.0 fF to its output and 1.8 fF to
VCMI, and the two top plates have 0.008 fF between them. A TopMetal2 sheet
that also covered the dummy ring was tried, and the spread between bits grew
to 0.059 fF a half unit with 1.3 fF between the two top plates, so it was not
kept.

9.3 Weights before and after extraction
---------------------------------------

The dac bench at tt, nominal, gives the figures below on the old schematic
with its 30 fF wire loads and on the extracted core
(``signoff sim signoff/dorcal.toml dac --corner tt --samples 0``).

=================== ============= ==============
Figure              Schematic     Extracted core
=================== ============= ==============
bit0_error_pct      0.0012        0.175
bit1_error_pct      0.00042       0.055
bit2_error_pct      0.000027      0.033
bit3_error_pct      -0.00027      -0.052
weight_error_pct    0.0012        0.175
charge_ratio        0.9973        1.0231
settle_pct          0.0010        0.0010
=================== ============= ==============

The bit-0 error of 0.175 % is the wiring spread of 9.2. The full-scale charge
rises by 2.6 % against the input branch, since each half unit gains about
0.5 fF of wiring on 22.2 fF. The model reads both the weights and this charge
ratio from the same deck, so its loop figures now take the extracted array.

Two benches of signoff/dorcal.toml were run again at tt, nominal, on the
extracted core (``signoff sim signoff/dorcal.toml BENCH --corner tt
--samples 0``). The settling bench gave 14.1 ns for integrator 1 and 14.6 ns
for integrator 2. The model bench, with a = 1.026, gave the figures below
against its tt column in 8.3. That run was of the first cut of the model,
with the plain dither and the 10 kHz lowpass.

======================= ============= ==============
Figure                  Schematic     Extracted core
======================= ============= ==============
``sndr_db``             67.21         66.87
``sndr_loss_db``        3.04          3.50
``converge_clocks``     1,034,100     2,000,496
``weight_error_lsb``    0.0025        0.0025
``condition_max``       6.38          5.40
======================= ============= ==============

The case at -20 dBFS with seed 1 passed the condition test on its pre-record,
failed it on the record and was recorded again, so ``model_convergence`` was
missed at tt (limit 2^20 clocks).

With the model of section 8 (differenced dither, 10 to 40 kHz band, OTA
noise), the model bench was run on the extracted core at the four corners
(``signoff sim signoff/dorcal.toml model --corner C --samples 0``, at the
commit that merges the layout with that model). No case was recorded twice.

=================== ========= ========= ========= =========
Figure              tt        ss_hot    ss_cold   ff_cold
=================== ========= ========= ========= =========
``sndr_db``         66.87     65.13     67.70     67.98
``sndr_loss_db``    1.45      2.59      1.33      1.08
``converge_clocks`` 1,034,016 1,033,952 1,034,016 1,033,920
=================== ========= ========= ========= =========

``model_sndr`` and ``model_sndr_loss`` are missed at ss_hot only, and
``model_convergence`` is met at every corner. The 2.6 % larger DAC charge
lowers the STF's gain at 4 MHz by about 0.2 dB (b/a), which the tone rows of
the whole modulator will show. It was not trimmed out here.

10 Corner crossings
===================

The four CI corners put slow transistors with wcs passives at 1.08 V and fast
transistors with bcs passives at 1.32 V. ``make crossings`` runs each block
bench once, nominal only (no mismatch), at the three crossings that the
specification's ranges add in benches/crossings.toml, and the whole modulator
once at the hottest fast one. The crossing of slow transistors at -40 C and
1.08 V is the CI corner ss_cold and is not repeated.

The block figures of the first run of ``make crossings`` (commit df0c33f,
schematic DAC) are given in the following table. Every block row that these
benches judge was met at every crossing. The quantizer and DAC figures are
of the nominal circuit, so they show the systematic offset and weight error
only, and the rows that are a sigma of 40 samples were not judged there.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ff_hot_low (ff, 1.08 V, 125 C, bcs)
     - ss_hot_bcs (ss, 1.08 V, 125 C, bcs)
     - ff_cold_wcs (ff, 1.32 V, -40 C, wcs)
   * - OTA DC gain, least of the six
     - 62.5 dB
     - 67.5 dB
     - 79.2 dB
   * - OTA phase margin, least
     - 65.4 deg
     - 65.6 deg
     - 69.7 deg
   * - OTA common-mode phase margin, least
     - 63.8 deg
     - 61.9 deg
     - 63.4 deg
   * - Integrator 1 settling from PH1D
     - 12.0 ns
     - 15.5 ns
     - 14.1 ns
   * - Integrator 2 settling from phase 2
     - 17.6 ns
     - 17.0 ns
     - 14.1 ns
   * - Largest systematic comparator offset
     - 2.9 mV
     - 3.7 mV
     - 4.4 mV
   * - Comparator decision time
     - 1.25 ns
     - 1.86 ns
     - 0.81 ns
   * - Largest systematic bit-weight error
     - 0.0011 %
     - 0.0003 %
     - 0.0017 %
   * - Bias start-up and current
     - 0.20 us, 34.5 uA
     - 0.58 us, 33.7 uA
     - 0.10 us, 13.6 uA

The bias current follows the rppd resistor of the beta multiplier more than
the transistors. With bcs passives at 125 C it is 33.7 to 34.5 uA, against
25.1 uA at ss_hot (wcs), and with wcs passives at -40 C it is 13.6 uA, against
17.8 uA at ff_cold (bcs) and 13.1 uA at ss_cold (CI run at commit d4818e8).
The OTA gain at ff_hot_low is the lowest of any corner run so far, 2.5 dB above
the limit, at the highest bias current. At 13.6 uA the OTAs still settle in
14.1 ns. ss_cold, with 13.1 uA, is judged in CI already.

The whole modulator ran once at ff_hot_low in the same run of
``make crossings`` (commit df0c33f, schematic DAC, 34 reset clocks and 400
counted, four times the bench's time-out). It took 76.8 minutes of simulation
on one core and met every row that its bench prints, as the table below
gives. model_agreement had no figure, because the model was not yet run
beside the transistors at that commit.

================== ============== ==============
Figure             ff_hot_low     Limit
================== ============== ==============
tone_error_db      -0.066 dB      within 0.5 dB
end_code_clocks    0              0
power_mw           4.20 mW        6 mW (at tt)
code_delay_ns      2.13 ns        at most 25 ns
dac_margin_ns      2.48 ns        at least 0 ns
================== ============== ==============

No block or the loop stopped working at a crossing, so nothing was mended,
and no crossing became a project row.
