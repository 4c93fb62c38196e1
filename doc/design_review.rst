Design review
=============

The plan was read by reviewers who had no part in it, with only the
specification and the plan in hand. Each finding below was worked by hand
from the plan's numbers and the PDK model files, and the plan was changed
before design started. A second reading of the plan later added the last
row. The right-hand column names the row or run that must show each fix.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Int2 left reset after two periods and integrated the int1 ramp while
       DAC1 pulsed, so the search settled with A1 about 16% low at every
       corner, and the model would have repeated it.
     - serious
     - Int2 is held in reset through the whole int1 integrate step.
     - ``int1_gain`` and ``int2_gain`` at every corner. The Icarus
       calibration testbench checks int2's reset across each integrate step.
   * - With the input isolated, int1's input offset current ramps open loop
       through a trial. A 150 nA offset at 3 sigma moves the result by about
       4%.
     - serious
     - Each trial is chopped. The second half pulses DAC1 negative and swaps
       int1's output into int2, so int1's input and output offsets cancel.
       A trial lasts 21 periods.
     - ``int1_gain_mismatch`` and ``int2_gain_mismatch``. The calibration
       testbench checks the swapped second compare.
   * - A five-trial search truncates, so its error runs from 0 to +1 LSB.
       At ss_cold one LSB is 2.3% of A1, which leaves no room for the other
       terms of the gain budget.
     - serious
     - A half-LSB element is off during the search and on afterwards, so the
       code rounds. The bank spans about 0.77 to 1.32 of the capacitance
       that gives A1 = 1/8 at tt (trim bench at tt, int1 extracted).
     - ``int1_gain`` at ss_cold and ff_hot.
   * - The search started 1.25 us after reset release, while a 1 us supply
       ramp leaves the bias and reference unsettled, and a wrong MSB is
       never undone.
     - serious
     - The logic waits 32 periods, and reset is released only with vdda in
       range.
     - The project row ``startup_wait`` (0.1% at 2.5 us after a 1 us ramp).
       The modulator bench releases reset at the end of a 1 us ramp.
   * - Three RZ DAC1 pulses were weighed against a reference held on for
       whole periods, so any pulse-width error entered A1 one for one.
     - serious
     - The reference (DAC2 plus the 6-unit calibration cell) pulses with the
       same RZ controls, so the width cancels.
     - Gain rows, and the project row ``pulse_skew`` at every corner.
   * - Int2 had its own sizes and A2 = 1/4, so its untrimmed share of C
       differed from int1's and the shared code left int2 near 4% off at the
       corners.
     - serious
     - A2 = A1 = 1/8, and int2 is int1 at a quarter width with the same
       lengths and current density. Its bank is built from a quarter-size
       unit with the same counts.
     - ``int2_gain`` at every corner.
   * - The 1/f allowance was not backed by device areas.
     - serious
     - Each int1 mirror device is 3400 um2, and its gate is counted in C1.
       The bias sources and the reference OTA input pair were enlarged after
       the first noise run.
     - ``noise`` at every corner, with each device's share in the log.
   * - The lock implies 8 modulator runs, 8 gain runs and 16 start-up runs,
       which could exceed the CI time.
     - serious
     - DAC groups are kit devices with m, start-up simulates only bias, ref
       and dac_array, and a modulator run is one transient.
     - CI time printed by ``.ci/run`` and the bench time table in the
       README.
   * - Rref = 48 kOhm left int1's 2.9% input leak uncorrected, which is
       0.015 FS at 0.5 FS.
     - serious
     - Rref is 49.4 kOhm in Rin's resistor, with a copy of the isolation
       switch in series.
     - ``bitstream_pos`` and ``bitstream_neg`` at every corner.
   * - Rows with samples run at the typical corner only.
     - serious
     - Each calibrated and bitstream row has a corner row and a mismatch row.
     - The locked limits.
   * - The noise bench connected DAC1 for good, which pushes 24 uA into
       int1's node with only Rin to carry it, and counted the reference term
       twice.
     - minor
     - The noise bench parks DAC1's P and N cells on the same int1 node and
       takes the reference term from its own run, scaled by FS/vref.
     - ``noise``. The bench prints int1's node voltage.
   * - Power came from the transient alone, and d_cosim draws no supply
       current.
     - minor
     - The power bench adds OpenSTA's power for the synthesized logic and
       labels it an estimate.
     - ``power``.
   * - Int1's droop and its square-law compression both lower the charge
       that int2 sees in a trial, and chopping cancels neither. With a cross
       pair 3% weaker than the diode, the search sets the small-signal A1 about
       2% high.
     - serious
     - The cross pair is 1.2% weaker than the diode instead of a few percent,
       which cuts the droop share by more than half. The remaining error
       shows as the difference between the calibrated code and the
       small-signal gain.
     - ``int1_gain`` and ``int2_gain`` at every corner and over mismatch.
       After calibration int1 reads -0.09% at tt, -0.16% at ss_cold,
       +0.07% at ff_hot and -0.28% to +0.72% over five samples (CI run of
       74905cf, int1 extracted), so the larger post-search capacitor was
       not added.

Review of the first transistor cut
----------------------------------

A second reading worked cases through the first transistor cut and its
benches, and then through the revised plan. Each row below gives the failing
case, the fix taken and the row or run that shows it. The figures in the
right-hand column come from the CI run of 2026-12-22 on commit 74905cf, at
tt, ss_cold and ff_hot, with int1 as its extracted layout and the other
blocks as schematics. The figures of the failing cases are the review's, on
the first cut's schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The reference loop bench broke the loop with a voltage source at vr,
       a high-impedance node, and read 62 and 60 degrees where double
       injection gives 51 and 48.
     - serious
     - ref_loop measures by double injection at vr (Middlebrook), and a
       pytest case runs the same measurement on a linear two-pole loop of
       known margin. A 7.3 kOhm nulling resistor sits in series with the
       compensation capacitor.
     - ``ref_stability``: 72.6 to 74.3 degrees at the three corners.
   * - The noise bench let the reference copy's noise cancel and counted
       the reference term as 18.9 uV instead of about 28 uV. The log named
       no device shares.
     - serious
     - The reference term comes from a DAC1 cell's own current, less that
       cell's devices, and the log prints every device's integrated total.
     - ``noise``.
   * - Noise missed 60 uVrms, with flicker from int1's sources, the DAC
       cells and the OTA sinks.
     - serious
     - int1's sources are 3200 um2 and its NMOS mirror devices 3400 um2, the
       DAC units 100 um2 (P) and 125 um2 (N), the OTA sinks 400 um2.
     - ``noise``: 51.1 uVrms at tt, 47.3 at ss_cold, 57.2 at ff_hot. The aim
       of 50 uVrms is missed at tt and ff_hot.
   * - The comparator bench drove each input from 5 MOhm and 50 fF, while
       int2 loads it with about 150 fF. With that load 8 decisions were
       wrong at ff_hot, and two recorded cases had left the sequence.
     - serious
     - The bench loads the comparator with int2 itself (devices and bank).
       Both cases (+20 uA then -1 uA, +50 nA after -1 uA) are back. The
       input mirror nodes are equalised from T/4 to 3T/4 by the logic's
       cmp_eq output. The vddd hold latch has no ratioed set.
     - ``comparator_decisions``: 0 at every corner.
   * - startup_wait missed, with gp slewing from a 5 uA OTA, and a dead
       bias read 0.25%.
     - serious
     - gp is precharged during reset by 96 diode-connected units into a
       13 kOhm rppd (about 120 uA). The bench measures the bias current,
       the unit current and vr, so a dead bias reads as a large error.
     - ``startup_wait`` and the planted start-up fault, which reads 102% at
       tt.
   * - Supply currents were averaged over samples, not over time.
     - serious
     - Currents are integrated with the trapezoidal rule, with a test on
       unevenly sampled data of known mean.
     - ``power``.
   * - The SNDR script was right only for a tone on an FFT bin, and -inf
       THD passed.
     - serious
     - A Kaiser window (beta 20) with the tone and its harmonics taken over
       eight bins each side. Non-finite results and a missing harmonic
       raise an error. Tests cover a 70 dB sine at 51.2 and 51.5 bins, a DC
       offset, and the mutations named in the finding.
     - The spectrum tests. sndr and thd wait for the model.
   * - The skew bench fed the switches from an ideal source into fixed
       nodes, and its worst figure was 0.01 ns from the limit.
     - serious
     - The bench drives the real DAC array into int1's real nodes from the
       bias and reference, starting from a supply ramp, and runs the 1.08 V
       logic with 3.6 V analog as well.
     - ``pulse_skew`` (-0.37 ns worst, ff_hot) and ``pulse_skew_crossing``
       (-0.10 ns worst).
   * - One modulator run took over an hour, and CI 90 minutes.
     - serious
     - The gain and power figures come from the modulator bench's own
       transient, which prints its points and Newton iterations per
       period. The remaining levers are in the simulation time-step note.
     - The modulator's ``iterations_per_period`` row and the CI time that
       ``.ci/run`` prints.
   * - int1's output cascodes and the DAC N cascodes had under their vdsat
       across them at ff_hot.
     - minor
     - vbnc for the integrators comes from a replica of the output branch
       (the bias's vbnc_int), and the DAC N cascode gate sits higher.
     - The gain and bitstream rows at ff_hot, and the crossings.
   * - The bank was off centre (codes 11, 19 and 30).
     - serious
     - 4 LSB more fixed capacitance, with the range kept.
     - ``int1_gain`` at every corner and at the crossings.
   * - pytest judged the locked logic_bench and logic_reset figures.
     - minor
     - They become signoff command benches with the logic bench.
     - Open, with the logic bench.
   * - Equalising the comparator input while the strobe is low released it
       at the decision edge.
     - serious
     - Equalise from T/4 to 3T/4 (cmp_eq), so the input settles for T/4
       before the strobe.
     - ``comparator_decisions``, and ``int1_gain_mismatch`` and
       ``int2_gain_mismatch``.
   * - A unit copy moves the 41 pF gp too slowly in a 1 us ramp.
     - serious
     - The 96-unit precharge above, and a bias that settles within the
       ramp: the integrators' 60 pF of source gates now hang on a 91 uA
       diode, and the reference OTA takes the bias core's own gate. The
       OTA's sink gate takes four core units and the 91 uA copy its own
       diode, so at the hot slow-resistor crossings the OTA starts 0.2 to
       0.4 us after the ramp (about 0.55 us before).
     - ``startup`` and ``startup_wait`` at a 1 us ramp, with int1, int2
       and the comparator on the bias in the startup bench, at the
       corners and the crossings.
   * - An NMOS sink sized for ss_cold leaves saturation at ff_hot.
     - serious
     - The DAC N units are 5u/25u, sized to the ff_hot headroom.
     - ``function``, ``bitstream_pos`` and ``bitstream_neg`` at ff_hot,
       and the crossings.
   * - The plan gave the codes in the wrong order and asked for a wider
       bank.
     - minor
     - The range is kept and the fixed part grows by about 4 LSB.
     - ``int1_gain`` at every corner and at the crossings.
   * - The simulation levers had been measured on 2.5 us windows only.
     - minor
     - A lever is adopted only after whole modulator decks at all three
       corners have run with it.
     - The simulation time-step note, and the CI time.

Review of the second stage
--------------------------

The second stage was read as a designer reads it, with probes added to its
block benches and one whole CI run on a clean clone. Its faults lay where no
row looked. The right-hand column names the row, test or run that covers
each fix, and says where one still fails.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Two sg13_lv pull-ups of the comparator's hold latch sat on nodes
       that the hv cut-offs kicked 0.38 V above vddd, so they saw 1.70 V
       at ss, -40 C, 3.6 V and 1.32 V, above the kit's 1.6 V.
     - serious
     - The cut-offs and their floating nodes are gone. The hold latch is
       set from both ends, with hv NMOS pull-ups whose drains sit on vddd.
     - ``comparator_lv_stress`` at every corner and
       ``comparator_lv_stress_supplies`` at 3.6 V and 1.32 V. The largest
       excess is now set by a level shifter's input node, kicked by its
       own hv pull-down, and is close to its 0.1 V limit at ss_cold.
   * - Five flops captured each decision, so a decision reaching the edge
       could set up and dn together, leave a DAC cell with no path, or give
       a bs that differs from the feedback applied.
     - serious
     - One decision flop on the undelayed T/4 edge, with bs, every rail
       select and the window derived from the logic's own registers.
     - pytest finds one flop in cmp's fan-out of the synthesized logic;
       the calibration testbench checks that each DAC is on exactly one of
       up, dn and dump in every phase.
   * - comparator_delay was timed from the strobe at the comparator, which
       left 0.2 to 0.4 ns of the quarter period unseen at ss_cold.
     - serious
     - The comparator bench launches the strobe and captures the decision
       in kit flops on the logic's clock, and adds the library's setup
       time. The comparator's hold latch no longer waits for a cut-off.
     - ``comparator_delay`` at every corner, with the spare and the
       regeneration time constant printed. The 5 ns aim for the spare is
       missed at ss_cold.
   * - Several measurements behind judged rows had no known-answer test,
       and halving the period in the gain formula passed every test.
     - serious
     - One gain function for the modulator and trim benches, and the
       noise, start-up, skew, comparator, headroom and power arithmetic in
       tested Python.
     - pytest, including a linear case deck for the gain formula.
   * - Devices sat within 30 mV of saturation in conversion, and one
       reference cascode was 7 mV short at ff_hot.
     - serious
     - Higher vbnc for the reference sinks, a new reference mirror, a
       temperature-shaped and held cascode gate for the integrators' output
       stages, and wider int2 output cascodes.
     - ``headroom`` at every corner. The 100 mV aim is missed by a few
       millivolts at ss_cold and ff_hot.
   * - Size comments, notes and the first table disagreed with the runs,
       the trim bench's falling steps were judged by no row, MEQ2 never
       conducted, and the comparator's offset exceeded its share.
     - minor
     - Comments and notes follow the runs, MEQ2 is removed, and a project
       row judges the steps.
     - ``bank_steps`` in the int1 configuration. The offset still misses
       its share and is listed under the README's known issues.
   * - LVS accepts a cross pair drawn 0.9% too wide, which halves the
       margin against runaway, and a swap of two units.
     - minor
     - The maps and units of the layout script are checked by a test.
     - pytest.
   * - A window that opens on the same edge as the decision flop gives a
       pulse after a change of decision a different start from one after
       no change, which lands in band as distortion.
     - serious
     - The window opens and closes through a kit delay cell into kit rail
       gates, simulated as those cells in the transistor benches.
     - ``pulse_isi`` at every corner and ``pulse_isi_crossing`` at 3.6 V
       and 1.08 V.
   * - The comparator bench's launch and capture were RTL with no
       clock-to-output or setup.
     - serious
     - Kit flops with every delay real.
     - ``comparator_delay``.
   * - The strobe fired while int2 was in reset, so the latch started from
       a balanced input and resolved late at an unpredictable time.
     - minor
     - The strobe is held low while int2 is in reset.
     - The calibration testbench.
   * - The margin rule had no state to be measured in, since no static
       operating point holds the loop's states.
     - serious
     - A whole-circuit headroom bench takes vds less the model's vdss over
       calibration and conversion at +0.9 FS. It showed that conversion
       started from the last trial's states, so the logic now resets both
       integrators once more before conversion.
     - ``headroom`` at every corner.
   * - Whole-circuit runs with nearly balanced decisions (a tone, an input
       of exactly 0) stopped with "timestep too small" 7 to 10 ns after a
       strobe edge, where no sign-off row looked.
     - serious
     - The strobe is held low while int2 is in reset. The stop was traced
       to the solver's step history rather than to a state of the circuit:
       a halt and resume with nothing changed gets through. Every
       whole-circuit run now uses breakpoints 0.5 ns apart, which ran every
       record made with them through, at a cost over the
       modulator_iterations row.
     - ``make tone`` (doc/tone.md). Still open: the
       tone and zero-input records made with breakpoints 1 ns apart stopped
       at tt and ff_hot and were not run again with 0.5 ns, and
       modulator_iterations is missed; all are listed in
       ``signoff/pending``.
   * - The transistor tone read several dB below the ideal loop, and the
       share of the solver in that loss was not known, while the model's
       SNDR is to agree with the transistors.
     - serious
     - Tone records at the three corners and at tt with reltol 1e-4.
     - ``make tone``. Still fails: no tone record finished, so there is no
       transistor SNDR to compare with (``signoff/pending``).
   * - No document gave the input common mode. Each 10 mV off vcm drives
       0.25 uA (10 mV/40 kOhm) into each int1 node, which calibration, run
       isolated, cannot remove.
     - serious
     - README pin table: drive inp, inn at vcm.
     - Documents only.
