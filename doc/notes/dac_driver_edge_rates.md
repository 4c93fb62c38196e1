# Driver edge rates

The first driver had 2 um output devices, and its 0.1 ns edges coupled 20 to
70 uA spikes into the outputs through the switch overlap and channel
capacitance, so the half-height crossing jumped or was not found. Very slow
break edges (3 to 4 um long devices) failed the other way, because both
switches then sat fully on and the current stayed at half height for up to a
nanosecond. The make devices are now 0.4 to 0.8 um wide at minimum length and
the break devices 0.3/1.5 um. The PMOS gates cross at 0.2 to 0.8 V and the
NMOS gates at 2.1 to 2.9 V, ps moves less than 0.1 V and ns less than 20 mV.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
