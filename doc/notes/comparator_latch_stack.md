# Comparator latch without a stack

A StrongARM-style latch stacked on the input sinks discharged the losing
node with only the 3 uA of sink current, so decisions were slow, and its
internal node then pulled the follower drains below the input level and
moved inp by 50 mV. With the inputs near 1.1 V, an NMOS latch device and a
PMOS threshold in series, that stack also does not fit in 3.0 V. The sinks
now connect straight to a PMOS cross-coupled pair precharged to vdda, and
NMOS clamps hold the losing node near 1.3 V so the sinks stay saturated.
Differential PMOS detectors read the decision, because the losing node never
goes below the clamp level.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
