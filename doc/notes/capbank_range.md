# Capacitor bank range off centre

The first bank put the typical gain target near code 5, because the gate and
bottom-plate capacitance at int1's nodes came out larger than the estimate
(about 88 pF at code 0 where 75 pF was planned). The search would then have
run out of range at the fast corner, where the MIM layer is 10% thin.

The fixed part was cut from 27 to 21 unit halves each side and the unit was
enlarged from 16.7 um to 17.5 um square. An AC run of int1 at the typical
corner now gives A1 = 0.173, 0.124 and 0.095 at codes 0, 15 and 31, so the
design value of 1/8 sits at code 15 with about 30% of range each side.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
