# Comparator mirror settling

The first comparator copied the follower and diode currents through PMOS
mirrors into an NMOS latch that was reset to ground. Sized for about 20 nA
of offset at 1 uA, the PMOS mirror nodes took 20 to 30 ns to settle, so a
50 nA decision after a 1.5 uA input step came out wrong. The follower drain
and an NMOS copy of the diode current now sink straight from the latch
nodes, which leaves the input node (about 6 ns) as the only pole in the
signal path.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
