# Reference gate precharge

The unit gate gp carries about 41 pF with the units of the noise budget.
Until the bias is up, neither the OTA nor the cascode gate gpc is biased, so
gp has to be set during reset by a path that needs no bias.

## Operation

While pre is high (rst_n low, until the first falling clock edge after its
release), the reference branch is diode-connected:

| Device | Function in reset |
|---|---|
| M15, M16 | open the OTA output (node ota) from gp |
| M17, M18 | connect gp to g1, the drain of the 32 units |
| M21, M22 | connect g1 to rp, around the cascode M13 |
| M23 | 64 devices of 1u/10u on gp, with their drains on rp |
| R3, M24 | Rp (13 kOhm rppd) from rp to vss |

The branch then carries gp/Rp. M23's devices are not units, and each
carries 1.7 times a unit's current at the precharge level. At the end of a
1 us ramp, with pre held high for 1.5 us more (a copy of the startup bench's
deck, schematic), the branch reads:

| Corner | gp | Rp current | 32 units | M23 | Rp |
|---|---|---|---|---|---|
| ss_cold | 1.41 V | 98 uA | 22.1 uA | 76.0 uA | 14.1 kOhm |
| tt | 1.62 V | 122 uA | 27.8 uA | 94.5 uA | 13.0 kOhm |
| ff_hot | 1.79 V | 146 uA | 33.7 uA | 112.9 uA | 11.9 kOhm |

gp therefore lands near the gate voltage of a unit, at 0.87 uA a unit at tt
against 0.76 uA in conversion. When pre falls,
M24 opens, so M23 and Rp carry no current, and the OTA takes gp from there.
The compensation capacitor stays on vss, because in the ramp it holds gp low
and the diode pulls it up with a current that grows with the error.

## Failures met

The first precharge tied gp to vr and left the branch current to pass the
cascode. In the ramp gpc is not biased, so the cascode carried nothing and
Rref discharged gp to 0.66 V at tt. The bypass switches M21 and M22 were
added for this. With Rref alone as the load the precharge landed at about
1.5 times the unit current, and the 4u switches dropped about 0.15 V at
ss_cold, so they were widened to 16u.

## Results

Errors 2.5 us after a 1 us ramp, from the startup bench (bias_wait_pct,
unit_wait_pct and vr_wait_pct), with the unit array of today:

| Corner | Bias | Unit current | vr | settle_us |
|---|---|---|---|---|
| tt | 1.01% | 0.022% | 0.029% | 2.51 |
| ss_cold | 1.43% | 0.037% | 0.050% | 2.63 |
| ff_hot | 2.07% | 0.057% | 0.079% | 2.78 |

The reference meets 0.1%, and startup_wait is set by the bias term, which the
reference cannot move. With 34 pF of kit MIM added from gp to vdda the unit
current errs by 0.79% at tt, 1.37% at ss_cold and 4.5% at ff_hot at the same
instant, and settles within 1% by 2.5 to 2.9 us. The precharge lands within
about 0.1 V, but the OTA has no bias until 0.5 to 1.4 us after the ramp, and
its 10 uA then needs about 1 us to move 41 pF. startup_wait with the larger
units needs the bias to start within the ramp and more OTA current.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.

## With the faster bias

The table above was made before the integrators loaded the startup bench.
With that load the OTA waited for vbp, and at ss_cold gp sat 0.1 V from its
final value (unit current 23% low) until 2 us after the ramp. The OTA tail,
its sink gate and vbnc now come from the bias core's own PMOS gate (vbpr),
which settles within the ramp, so the OTA takes over from about 0.5 us after
it. The figures are in the bias start-up note.
