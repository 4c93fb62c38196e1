# Timestep collapse at the first comparator decision

The first calibration transient stopped at 4.075 us with "timestep too
small" at int2's output cascode node, exactly 12 ns after the strobe rose,
whatever the integration method or shunt options. That is the moment the
latch hands its decision to the logic. The bridges and the d_cosim logic had
1 ps delays, so the logic's events landed within femtoseconds of the analog
edge that caused them, and ngspice warned of an output scheduled with an
impossible delay.

The bridges and d_cosim then had 10 ps delays, and the same deck ran
through the decision and on.

In the last sign-off run of 2026-12-21, mismatch sample 1 of the gain
bench stopped at 2.207 us, on a clock edge during the wait, with
"time reversal in Icarus Shim VPI". Icarus can't step back. When the logic
answers a clock edge inside an analog step that is longer than d_cosim's
delay, d_cosim cuts the step back to just after the edge, and a step that
ngspice then rejects at an earlier time asks Icarus to go back. The d_cosim
delay is now 0.3 ns, about a flop's clock-to-output, which is longer than
the analog steps around a clock edge, so the cut is rarely needed.

The 4.075 us stop comes from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed. The 2.207 us stop comes from that sign-off run, also on the schematic. In the `.ci/run` of 2026-12-22, with the 0.3 ns delay, every gain run went through.
