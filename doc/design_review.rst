.. ------------------------------------------------------------------------------
.. design_review.rst    findings of the plan's review and their cover
.. ------------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The plan was read by reviewers who had only the specification and the plan, and
who worked concrete cases through it by hand and with the plan's state
equations. A second review of the revised plan added four cases (C1 to C4). The
table below gives each finding's failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A cover that names a part
not yet built stands in ``signoff/pending`` until that part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The resonator branch of integrator 1 was missing from its budgets; at
       the first plan's states Cg is 3.65 pF and 0.1 % settling takes 41 ns.
     - Serious
     - Input feedforward cuts the resonator states to a third, so Cg is
       0.8 pF and beta about 0.27 with Cg counted.
     - ``int1_settling`` and the settling bench; ``ota_loop`` runs OTA 1 with
       Cg on its summing node.
   * - R2
     - Thermal noise referred to the input at unity gain; integrator 2 and
       OTA 1 have larger referral gains.
     - Serious
     - Each source is budgeted with its own gain (section 6 of the plan).
     - The model bench's noise budget, printed per source: kT/C of each
       branch, and OTA 1 and OTA 2 from .noise runs in their networks, folded
       into a clock (estimates). At tt OTA 1 is 5.7 units against 2 and the
       total -75.1 dBFS against -77.5 (design notes, section 8.1).
   * - R3
     - Finite gain or settling of integrator 2 detunes the resonator; 3 % of
       g c moves the notch to 3.88 MHz.
     - Serious
     - 0.3 % budget for g c. The capacitor sizes give g c = 1.9991 by hand
       calculation from the kit's cap_cmim area and perimeter values.
       OTA 2 gain and settling get their own rows.
     - ``int2_settling`` (project row, 26 ns) and ``ota_dc_gain``; the model
       bench takes g c as the circuit transfers it (design notes, section 8).
   * - R4
     - A paired estimate makes the fine steps of the calibration search
       coin flips.
     - Serious
     - The search works on the band's second-moment matrix over the whole
       record.
     - Model rows over seeds (model bench). The logic bench checks the RTL's
       weights, word for word, against a bit-exact model of its band filter
       (CIC and bandpass at 250 kHz, as in the model) and of the search on the
       same records, and all six cases match (``logic_bench``, design notes,
       section 7.4).
   * - R5
     - An exact 4 MHz carrier hides DAC errors and makes bits 0 and 1
       collinear.
     - Serious
     - Dither while calibrating; the model's tone set includes one within
       2 kHz of 4 MHz.
     - Model rows (model bench). The dither capacitors are built in
       integrator 3 and held off. The RTL enables the step only when DSIGN
       changes, as the model does. The logic bench runs it with its own
       dither on a tone 1.5 kHz from 4 MHz and on an exact 4 MHz carrier,
       and checks DSIGN and the enabled step on every clock
       (``logic_bench``).
   * - R6
     - Without a reset every OTA starts open loop and the first latch gives an
       end code.
     - Serious
     - RST shorts every integrating capacitor and returns the summing nodes
       to VCMI; the feedforward capacitor is disconnected from the input and
       discharged; the comparators' SR latches are forced to mid code; the
       CMFB capacitors are preset.
     - ``overload_typ``, ``overload`` and ``overload_mismatch``; the bench
       holds reset for 34 clocks.
   * - R7
     - The latch decides while phase-1 switches move y through the d path.
     - Moderate
     - LATCH rises as PH2E falls, before any phase-1 switch closes.
     - ``tone`` and ``overload`` rows.
   * - R8
     - OTA 1's phase margin was checked in one phase only.
     - Moderate
     - The ``ota_loop`` bench runs each stage in both phases with its own
       network and load.
     - ``ota_phase_margin``, ``ota_cm_phase_margin``.
   * - R9
     - A DAC twice the intended size gives a = 2b and an unstable loop.
     - Moderate
     - The LSB is two half units a side; the array is 0.6 pF a side.
     - The dac bench prints the DAC's full-scale charge against the input
       branch; ``tone_typ``.
   * - R10
     - The whole-modulator transient takes 13 to 26 minutes a run.
     - Moderate
     - Delays in the clock generator are RC ramps and the modulator deck
       saves only the codes and supply currents. The finding held and is
       worse than estimated: over an hour a run on one core (design notes,
       section 6). It is carried on as W1 in section 2.
     - Still open (W1). The modulator bench prints its run time; its rows
       stand in ``signoff/pending``.
   * - R11
     - Systematic wiring capacitance of the drawn DAC uses up the 1 % budget.
     - Moderate
     - Identical leads and dummies; each bit's signed error is printed.
     - ``dac_weight_error`` on the extracted array, in signoff/dac.toml
       and in every bench of signoff/dorcal.toml. The drawn array's wiring
       gives the LSB 0.046 fF a half unit more than the MSB, 0.175 % of
       bit-weight error at tt (design notes, section 9).
   * - R12
     - Weights cannot be identified for small inputs or an exact carrier.
     - Serious
     - Dither raised in steps until the condition number is below 10.
     - Model cases at no input, -20 dBFS and an exact carrier (model bench).
       The logic bench runs the RTL on the same three with the model's
       differenced dither, and the no-input and -20 dBFS cases raise the
       dither to 4 levels (``logic_bench``).
   * - R13
     - The search grid and an ill-conditioned matrix lose more than 1.5 dB.
     - Serious
     - Search down to 1/2048 LSB with repeated sweeps; the model also solves
       the matrix exactly.
     - ``model_sndr_loss``; the model bench prints the search's distance
       from the exact solution. The weight error came from the dither's and
       OTA 1's 1/f noise in the band, not from the search, which ends within
       0.0003 LSB of the exact solution. A differenced dither and a 10 to
       40 kHz band brought the loss to 1.21 dB at tt and 1.93 to 2.43 dB at
       the other corners. With the noise bench's own resistors made quiet,
       OTA 1's 1/f noise fell by a factor of 4.8, and the loss is 1.18 dB at
       tt and 1.79 dB at ss_hot (design notes, sections 3.7, 8.3 and 8.4).
   * - R14
     - The plan's GBW leaves integrator 1 unsettled at the end of phase 1.
     - Moderate
     - PH1D 3 ns into phase 1; OTA 1 at 230 MHz and OTAs 2 and 3 at 170 MHz.
     - The settling bench with its project rows at 24 ns and 26 ns.
   * - R15
     - The model's run time in plain Python.
     - Moderate
     - Tones and seeds batched along one numpy axis.
     - The model bench's recorded time: 5.8 to 8.5 minutes a corner on the
       loaded machine, 1.0 to 1.7 of them for the loop model and engine and
       3.3 to 4.4 for the model's short settling deck, against the plan's
       5 minutes (design notes, section 8.6).
   * - R16
     - RSTN released between the start of phase 1 and PH1D integrates the
       input against the reset code.
     - Moderate
     - A flip-flop in the clock generator releases RST on the rising clock
       edge that starts phase 2.
     - ``overload`` rows.
   * - C1
     - Calibration dither drives the integrators past their range. A run of
       the plan's state equations with one level of random dither (20,000
       clocks) gave x2 at 5 levels with no input and 7.7 levels at -3 dBFS,
       against 4 at -3 dBFS without dither.
     - Serious
     - Still open. The model bench prints the peaks of x1, x2 and y over
       every calibration record against the plan's range, and every case
       exceeds it. The differenced dither and int3_sc's dither capacitors
       halved to the plan's 1, 2 and 4 levels lower the peaks (x2 6.1 to 6.4
       levels at -3 dBFS with one level, against 3.75), but the steps that
       the condition number needs still do not fit the range (design notes,
       section 8.5).
     - Listed in ``signoff/pending`` (``dither_swing``); the model bench's
       ``dither_cases_over_range``.
   * - C2
     - Dither chosen on a pre-record freezes wrong weights when the input
       level changes.
     - Serious
     - The engine checks the condition number on the calibration record
       itself and records again with more dither when it is 10 or more.
     - A model case whose input level changes between records is not built
       yet. The logic bench shows the RTL testing each record on its own R
       and recording again with more dither, with its filters restarted for
       every record, bit for bit with the reference (``logic_bench``).
   * - C3
     - Only the mid comparator's offset was to be measured; the outer ones,
       whose references sit at 0.125 V and 0.475 V, are worse.
     - Moderate
     - The input pairs are INP/REFP and INN/REFN, each with its own tail. The
       quantizer bench measures the lowest, mid and highest comparators at
       their own taps, and the row holds every one of them.
     - ``quantizer_offset``.
   * - C4
     - No clock edge was defined for the codes and the dither sign between
       the modulator and the engine.
     - Moderate
     - Phase 1 runs while CLK is low and phase 2 while it is high. The codes
       change shortly after CLK falls and are captured on the rising CLK
       edge, on which DSIGN is also launched. The modulator bench measures
       the code delay after the falling edge.
     - ``code_delay`` (project row, read from the whole-modulator run, which
       times out in CI). The engine's SDC captures the codes 25 ns after the
       falling edge and times DSIGN to the next one, with 5 % derates
       (``logic_setup_slack``, ``logic_hold_slack``). The flow does not finish
       within its 20 minutes yet: with 16,641 cells and the settings of the
       design notes, section 7.5, it reached the second detailed-routing
       iteration, after 5,582 violations in the first, when stopped.

2 Review of the first cut
=========================

The first cut of the whole modulator was read and run at its review, with
every node saved in one run at tt. The table below gives the findings (W1 to
W8, and W9 from a later run of integrator 1) in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover
   * - W1
     - The 434-clock whole-modulator transient takes about 95 minutes at tt on
       one core: about 1,400 MOSFETs, 180 time points a clock and 4.4 Newton
       iterations a point, 78 % of the CPU in PSP evaluation.
     - Serious
     - Three rounds of cuts, each measured (design notes, sections 6.2, 6.3
       and 6.5): comparator clock drivers made once, KLU, SR latches and an
       encoder with fewer stages, the OTAs' CMFB phases made once, and a
       clock generator of one gate chain. The loop is 1,085 MOSFETs and needs
       about 17 s a clock on a machine loaded as in CI, against 6 s. Still
       open after three recorded attempts.
     - The modulator bench prints its run time; its rows stand in
       ``signoff/pending`` with their reason. ``make typical`` runs the bench
       with four times its time-out.
   * - W2
     - The run stops with 'Timestep too small' at PH1D of the fifth clock
       after reset at tt, and at PH2 at other corners: the step control grows
       its step along the clock generator's RC ramps and swallows the edge
       that a gate snaps out of them.
     - Serious
     - The phase edges come from one chain of loaded inverters with no RC
       ramp (design notes, section 1.5), and the bench's largest step is
       1 ns (section 6.5). A step that lands on a fast edge with a large
       fan-out makes every later Newton attempt fail (section 6.4). Runs of
       60 clocks after the 34-clock reset went through at ss_cold and ss_hot,
       and of 20 at ff_cold, where the 5 ns step stopped.
     - Short runs of the whole modulator at the corners (design notes,
       sections 6.4 and 6.5); ``tone_typ`` and ``overload_typ`` once the run
       fits its limit.
   * - W3
     - A code bit that moves while PH1D is high switches the PMOS and NMOS of
       a DAC bottom plate at once, which delivers charge late and shorts
       VREFP to VREFN.
     - Moderate
     - Each bottom plate's PMOS and NMOS gates are interlocked, so one turns
       on only after the other is off (design notes, section 5.2).
     - Project row ``dac_margin`` from the modulator run (least time from the
       last code-bit move to PH1D, positive), pending with the modulator
       rows.
   * - W4
     - The ota_loop bench biases every OTA with a fixed 20 uA at every
       corner, while the bias cell gives -25 % to +30 % over the corners.
     - Moderate
     - Two bias cells in the bench give each OTA its IB as in the modulator
       (design notes, section 3.5). The current is 24 % above typical at
       ss_hot and 34 % below at ss_cold.
     - ``ota_dc_gain``, ``ota_phase_margin`` and ``ota_cm_phase_margin``.
   * - W5
     - Integrator 2 needs 29.1 ns at ss_hot to settle within 0.1 %.
     - Moderate
     - The tail came from OTA 2's output sink near the edge of saturation at
       the end of the transfer. The sink now runs at lower current density
       (design notes, section 3.6), and integrator 2 settles in 23.6 ns at
       ss_hot.
     - ``int2_settling`` (project row, 26 ns).
   * - W6
     - ``make typical`` stops at the bench's time limit and prints no figure.
     - Moderate
     - ``make typical`` runs the modulator bench at tt through
       benches/typical.toml, the sign-off configuration with four times its
       time-outs (3 hours for the bench).
     - A run of ``make typical`` at tt took 102 minutes and printed the codes
       and every figure (design notes, section 6.5), and one at commit
       089a59a took 91 minutes. The bench now also runs the model beside
       the transistors and prints model_gap_db, which no whole run has
       printed yet.
   * - W7
     - No leaf schematic has a wire, so the topology of the analog cells
       cannot be seen in xschem.
     - Moderate
     - Every analog leaf cell is drawn as a circuit, with its devices joined
       by wires: OTA 1, OTA 2 and 3, the comparator, the bias, the three
       integrators, the clock generator, the encoder, the flash clock, the
       ladder, the DAC drivers and the DAC core. Labels are kept on ports,
       supplies, bias lines, clock phases, the nets shared by the two sides
       and the nodes that benches probe or comments name. A node with no
       label is numbered by xschem, so a bench that probes a node must label
       it in the sheet first. The DAC core keeps its plate names (top_p,
       top_n and bot_*) and its instance order, so its netlist is unchanged
       for LVS.
     - Each redrawn cell netlists to the same devices, sizes and nets as
       before, and the ota_loop, settling, quantizer and bias benches give the
       same figures at tt. The DAC core's netlist is identical line for line,
       and DRC, LVS and the weight-error rows of the DAC sign-off pass on it.
   * - W8
     - At every latch DX and DY of each StrongARM dip about 0.4 V below VSS
       for about 0.1 ns, which forward-biases drain junctions and sets the
       smallest time steps of every clock.
     - Moderate
     - CLKR now releases DX and DY about 0.13 ns after CLKB (tt), once the
       tail nodes have settled. The dip is 47 to 103 mV over the corners
       (design notes, section 4.5).
     - The quantizer bench prints the lowest DX and DY voltage around the
       latch edge (``dip_mv``), and the offset rows.
   * - W9
     - Integrator 1 misses 28 ns settling at ss_hot on steps ending 13 levels
       or more from zero, which calibration's dither reaches.
     - Serious
     - None yet; open with C1 (design notes, section 2.3).
     - ``signoff/pending`` (``dither_swing``).
