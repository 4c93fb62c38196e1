# Start-up bench with the slow ramp

With the 1 ms ramp and a maximum step of ramp/200 (5 us), the startup deck
stopped with "timestep too small" at about 0.31 ms in one of five mismatch
samples at tt, and at 0.17 ms at ff_hot. The stop came when vdda reached
about 1.0 V, where the bias core fires its start-up and vbp falls from 0.9
to 0.4 V within about 1.5 us. A step of 0.5 us still stopped there. The
maximum step is now max(ramp/5000, 5 ns), which is 0.2 us for the 1 ms ramp
and leaves the 1 us ramp at 5 ns. The failing sample then ran in 5259 time
points and 10844 iterations, and every corner and sample runs through.

A run that stops still lets the control script print from the part it
reached, so a stopped run must be read as void (signoff does so from the
ngspice error).

## Figures of the bench

The bench reports the error of the bias current and of the DAC unit current
against their final values, and of vr against vref. The vr term is absolute,
so a dead bias or a dead reference reads as a large error although its
currents sit still at zero or at the precharge level. settle_us is the time
from the ramp end to the last sample outside 1%, so a circuit that never
settles reads the whole 20 us window. wait_error_pct is the largest of the
three at 2.5 us after the ramp, and each term is printed on its own
(bias_wait_pct, unit_wait_pct, vr_wait_pct). With the planted start-up
fault, startup reads 20 us and startup_wait 99.6% to 10756% at the three
corners.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
