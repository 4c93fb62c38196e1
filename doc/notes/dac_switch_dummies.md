# Dummy switches removed

Half-size dummies with shorted source and drain, driven by the complementary
gate (gn_up on outp, gp_up on outn and so on), made the pulse skew worse and
put spikes across the half-height level of the outn current. The
complementary signal switches one driver stage away from the switch gate, so
the dummy charge arrived before the switch charge instead of with it. The
dummies were removed. The switches are kept small and the up and dump paths
are identical, so the charge of one edge is returned by the other, and the
net charge error stays below 0.005 ns of pulse at every corner.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
