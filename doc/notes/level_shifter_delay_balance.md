# Level shifter delay balance

The first level shifter had 2 um pull-downs and equal output inverters, and
its output fell 330 ps later than it rose at the typical corner (370 ps at
ff_hot). The falling edge has to wait for the opposite node to fall before
the weak PMOS can pull its own node up. A balanced version with 4 um
pull-downs, a second vddd inverter on the fast path and skewed output
inverters held rise and fall within 90 ps (pulse skew -0.07 to -0.08 ns),
but it had 12 devices.

With 22 shifters in the whole circuit that cost about a third of the
modulator run time, so the shifter is back to six devices: one 1.2 V
inverter and the cross-coupled hv pair, whose nodes are the outputs. The
pulse skew is then -0.30 ns at tt, -0.10 ns at ss_cold and -0.39 ns at
ff_hot (signoff sim of the skew bench on the schematic), inside the 0.4 ns
limit but close to it at ff_hot. The charge of each pulse, which is what sets
full scale, is within 0.01 ns of the ideal width at all three corners,
because the up and dump switches trade the current symmetrically.
