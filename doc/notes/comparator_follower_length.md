# Comparator follower length

With the followers at L = 0.5 um, the losing latch node fell by 2 V after a
decision, and the follower whose drain sits on that node moved its input by
up to 16 mV. Followers of 3 um by 1 um cut that kick-back to 1.4 to 4 mV at
every corner, and the worst delay grew by about 1 ns.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
