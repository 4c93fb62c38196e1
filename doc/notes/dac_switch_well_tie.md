# PMOS switch wells on vdda

With the PMOS switch wells tied to ps, the slowly rising gate of the switch
that breaks coupled through its gate-to-well capacitance into ps. That charge
then drained into whichever output was on, so only the start of the pulse
got it, and the pulse measured 0.07 to 0.18 ns short. The wells now sit on
vdda, which sends the charge to the supply. Body effect raises ps from about
1.2 V to 1.7 V (1.8 V at ss_cold with 3.6 V vdda), which still leaves the
cascoded P source over 1.3 V at 3.0 V.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
