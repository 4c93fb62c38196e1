# Modulator transient stops during comparator regeneration

The whole-circuit transient stopped with "timestep too small". The first
stops fell 9 to 12 ns after the start of a period, while the comparator latch
regenerates: at 4.07 us with 1 ps bridge delays and at 37.0 us with 10 ps
delays. With the kick-back capacitors on int2's outputs, the sign-off run of
2026-12-21 stopped at 30.9 us at tt, 54.5 us at ss_cold, and at 42.0, 27.6,
19.4 and 13.4 us in mismatch samples 1, 2, 4 and 5. ngspice names int2's
output cascode sources, DAC2's N cell or the vref pin. The ff_hot run went
through all 714 periods and tracked +0.5 and -0.5 FS within 0.008 FS, and
so did mismatch sample 3. Gear or trapezoidal integration, a larger gmin and
more iterations per time point did not move the stop. An earlier
9 us run at tt with a preset code (15) and no calibration, made with a draft
comparator before the bias rework, converted +0.5 FS for about 68 periods
with a bitstream density near 3/4, which is a mean near +0.5.

The tt stop came at the same simulated time in two identical runs, and the
sample 5 deck, run again, stopped at exactly 13.4471 us, so the stops are
repeatable. A 1 ns delay in the comparator's bridge left that stop where it
was, so the digital event itself is not the cause. Taking the decision to
the bridge through 10 kOhm and 50 fF, which slows the edge that the bridge
and the logic see to about 0.5 ns, let the same deck run through 15 us and
calibrate to the same code. The benches now do that. It adds about 0.35 ns
to the decision, against 3.7 ns of margin to the T/4 sampling edge at the
comparator's slowest corner. A tt deck with the change also ran to 32 us, past its
30.9 us stop. Whether every modulator run now completes is not shown yet.

The stop times and figures come from the sign-off run of 2026-12-21 and from reruns of its decks, all on the schematic netlists.
