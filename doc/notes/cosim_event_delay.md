# Timestep collapse at the first comparator decision

The first calibration transient stopped at 4.075 us with "timestep too
small" at int2's output cascode node, exactly 12 ns after the strobe rose,
whatever the integration method or shunt options. That is the moment the
latch hands its decision to the logic. The bridges and the d_cosim logic had
1 ps delays, so the logic's events landed within femtoseconds of the analog
edge that caused them, and ngspice warned of an output scheduled with an
impossible delay.

The bridges and d_cosim now have 10 ps delays. The same deck then runs
through the decision and on.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
