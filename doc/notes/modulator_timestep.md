# Modulator transient stops during comparator regeneration

Every stop of the whole-circuit transient so far fell 9 to 12 ns after the
start of a period, while the comparator latch regenerates: at 4.07 us with
1 ps bridge delays, at 37.0 us with 10 ps delays, and, with the kick-back
capacitors on int2's outputs, at 30.9 us at tt and at 13.4 us in mismatch
sample 5. ngspice names a node on the int2 side each time (int2's output
cascode sources or DAC2's N cell). Gear or trapezoidal integration, a
larger gmin and more iterations per time point did not move the stop. An earlier
9 us run at tt with a preset code (15) and no calibration, made with a draft
comparator before the bias rework, converted +0.5 FS for about 68 periods
with a bitstream density near 3/4, which is a mean near +0.5.

The stops are repeatable, so the sign-off lists the modulator rows as open.
The next step is to take the comparator decision into the logic through a
kit buffer and a bridge with a 1 ns delay, so the digital event lands well
after the regeneration, and to check the latch's follower devices for the
edge that reaches int2.
