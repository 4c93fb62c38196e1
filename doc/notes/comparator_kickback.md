# Comparator kick-back into int2

With 10 ps bridge delays the whole-circuit transient still stopped, now at
36.96 us, with "timestep too small" at int2's output cascode source. Both
stops fell 9 to 12 ns after the strobe rose, while the latch regenerates.
The comparator's input followers tie the latch nodes to int2's outputs, and
int2's outputs have only wiring and junction capacitance, so the latch edge
drove them hard. Adding gmin or more Newton iterations did not move the stop;
100 fF of MIM from each int2 output to vss did, in the deck that had failed
at 4.07 us. The capacitors are now part of int2.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
