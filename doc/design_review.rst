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
       code rounds. The bank spans about 0.77 to 1.24 of the typical
       capacitance.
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
       After calibration int1 reads +0.71% at tt, +0.89% at ss_cold,
       -0.29% at ff_hot and -0.1% to +1.4% over five samples, so the
       larger post-search capacitor was not added.
