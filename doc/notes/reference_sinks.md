# Reference OTA sinks

The OTA's folded-cascode sinks (M4, M5) are 20u/20u, 400 um2 each, against
their 1/f noise in the reference term. Their overdrive is that of the bias
core diode (the same current density), and no more overdrive fits.

Put on vbn, the two sinks added about 2.4 pF of gate to a node that the bias
keeps light on purpose. In the 1 us start-up the bias current then reached
4.97 uA 2.5 us after the ramp, against 5.65 uA with the 5u/5u sinks. The
sinks therefore take their gate nb from their own diode (M20, 40u/20u),
which four core units on vbpr (M19, 20u/5u) feed with 21.4 uA at tt. The
diode's noise is common to both sinks and cancels at the output mirror.

## Headroom

The sinks' vds is vbnc less the cascode's Vgs, so it is set in the bias
cell and not by the sinks. With vbnc from a 3u/10u diode the sinks kept only
26 mV over the model's vdss at ss_cold, 36 mV at tt and 67 mV at ff_hot. The
vbnc diode (bias M11) is now 3u/15u, which raises vbnc by 0.11 V at ss_cold
and 0.20 V at ff_hot. The runs below are of the schematic netlists: the
operating point at the end of the startup bench's deck, and the least margin
over the headroom bench's transient.

| Corner | Vds | vdss | Current | Least margin in the transient |
|---|---|---|---|---|
| ss_cold | 0.42 V | 0.31 V | 8.0 uA | 108 mV |
| tt | 0.52 V | 0.38 V | 10.6 uA | 140 mV |
| ff_hot | 0.73 V | 0.51 V | 16.3 uA | 220 mV |
