# Reference start-up limited by slew

With a 10 pF compensation capacitor on the unit array gate and 2u/20u
units, the gate node carried about 32 pF. The OTA could only sink about
2.5 uA into it, so after a 1 us supply ramp the unit current needed about
8 us to arrive, because the gate starts at vdda and must fall by 1.4 V.

The units were shrunk to 1u/10u (same ratio, a quarter of the area), the
OTA branch current raised to 5 uA and the capacitor cut to 6 pF. The unit
current now settles within about 2 us of the ramp end. Those margins came from a voltage source alone at vr and read about
10 degrees high. On double injection the loop had 52.8 degrees at tt before
the nulling resistor (see the note on the reference loop margin). Start-up
of gp now comes from the precharge in reset.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
