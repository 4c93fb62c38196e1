# Time step in the skew bench

The skew bench stopped with "timestep too small" at the first falling control
edge (58.49 ns) at every corner, and a single buf_2 driven by the same PWL
source did the same. After the long flat stretch the step had grown so large
that Newton iteration failed at the edge breakpoint. A 50 ps maximum step on
the tran line fixes it.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
