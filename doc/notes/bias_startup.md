# Bias creep after start-up

The first bias ran its constant-gm core in moderate inversion at 5 uA, as
quarter-size copies of int1's mirror devices, and drove every PMOS source of
the integrators from its own diode. With the whole circuit on the bias, the
core took over 10 us to settle after a 1 us ramp. Near 1 to 3 uA the core
sits close to its weak-inversion equilibrium (n·UT·ln 4 across Rb), so its
loop gain stays near 1 over a wide range, and its tiny current had to charge
the gates of every integrator source.

The core now runs in strong inversion (10u/20u and 40u/20u with Rb at 34 kOhm)
and drives only its own gates. A separate 20 uA diode carries the heavy PMOS
load, NMOS mirrors on vbn use short channels to keep that node light, and the
start-up kick is stronger and releases later. The reference gate capacitor
sits on vss, and gp is set in reset by the precharge of the reference
branch. In the full
circuit the bias and unit current now settle about 2.6 us after the ramp.
The 0.1% point at the end of the 32-period wait is still missed by the bias
itself: 1.01% at tt, 1.43% at ss_cold and 2.07% at ff_hot, and 0.89% at tt
with no load on the bias at all.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
