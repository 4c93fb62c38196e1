# Decision filter

The comparator's output reached the logic's bridge through 10 kOhm and
50 fF from the first transistor cut on. It was put in against the "timestep
too small" stops of the whole-circuit transient, which it only moved, and it
stayed because the sign-off runs that showed every row had it. It also took
about 0.45 ns of the decision's quarter period.

With the revised comparator (its hold latch set from both ends) and the
strobe held low while int2 is in reset, the modulator bench ran through at
tt, ss_cold and ff_hot with the filter taken out and the comparator loaded
by a kit cell's input in its place (signoff sim of the modulator bench,
int1 extracted, 2026-12-23). It found codes 13, 5 and 23, read window errors
of at most 0.0078 FS and took 971 to 976 Newton iterations a period, the
same as the run with the filter (969 at tt).

The filter is therefore removed from the core's logic bridge and from the
comparator bench, where the comparator now drives the capture flop's D
directly.
