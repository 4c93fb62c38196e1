# Reference OTA 1/f noise

The first noise run gave 51 uVrms from the reference loop alone (after the
FS/vref scaling), because the OTA input pair was 20u/2u and its 1/f noise
goes straight into the DAC unit current. The pair was enlarged to trade
noise against the pole that its gate capacitance adds at the Rref node. At
100u/8u the phase margin fell to 45 degrees, so the pair was set at 40u/4u.
The 60 degrees of that time came from the earlier loop bench, which broke the
loop at vr with a voltage source. Double injection later read 51 degrees,
and the compensation was mended for it (reference loop margin note).

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
