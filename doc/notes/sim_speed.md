# Modulator simulation time

The first whole-circuit transient ran at about 5 s a period on one thread
with other jobs on the machine, which puts a 714-period modulator run near
an hour. About 60% of the MOS devices were in the 22 logic paths (kit
buffer and level shifter) rather than in the analog signal path.

The level shifter was cut to six devices (one 1.2 V inverter and a
cross-coupled hv pair whose nodes are the outputs), which took a third off
the run time in a 4.6 us comparison run. The options are gear integration
with reltol 1e-3, and loosening them further was kept out because the
integrators' charge is what the benches measure.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
