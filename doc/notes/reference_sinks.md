# Reference OTA sinks

The OTA's folded-cascode sinks (M4, M5) are 20u/20u, 400 um2 each, against
their 1/f noise in the reference term. Their overdrive is that of the bias
core diode (the same current density), and the run shows that no more fits:

| Corner | Vds | vdsat | Current |
|---|---|---|---|
| ss_cold | 0.35 V | 0.32 V | 8.6 uA |
| tt | 0.42 V | 0.39 V | 11.4 uA |
| ff_hot | 0.59 V | 0.52 V | 17.3 uA |

Vds is set by vbnc less the cascode's Vgs, so it is not the sinks' to choose.

Put on vbn, the two sinks added about 2.4 pF of gate to a node that the bias
keeps light on purpose. In the 1 us start-up the bias current then reached
4.97 uA 2.5 us after the ramp, against 5.65 uA with the 5u/5u sinks. The
sinks now take their gate from their own diode (M20, 10u/20u), fed with 5 uA
by a copy of a bias unit (M19 on vbp). The diode's noise is common to both
sinks and cancels at the output mirror.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
