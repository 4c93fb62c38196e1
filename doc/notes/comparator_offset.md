# Comparator offset

The input offset comes from the diode and copy pair of each input (about
16 nA sigma for both sides together, from a gm of 7 uS at 1.5 uA) and from
the PMOS latch pair and precharge switches (about 14 nA). Forty fixed-seed
mismatch samples at the typical corner give a sigma of 21.5 nA and a mean of
-3.5 nA, so the 3 sigma figure is about 65 nA against the 60 nA target.
Larger diode pairs or 1.25 uA in each input slowed the input node until a
decision after a large step failed at the hot corners, and a larger latch
pushed the worst delay to 18 ns or more. A latch enabled by a bias-current
timer was tried as well and gained too little for its extra delay.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
