# Comparator offset

The input offset comes from the diode and copy pair of each input and from
the PMOS latch pair, which competes with the voltage that the input
difference builds on x and y while both nodes fall from vdda. Samples with
mismatch switched on for one group at a time gave 17.1 nA sigma from the
latch pair, 3.2 nA from the precharge switches and about 18 nA from the
rest, mostly the input mirrors.

The offset is measured with a tracking input. A scratch copy of the
comparator bench replaces the input sources by one that steps the input
difference against each captured decision (8 nA, then 2 nA, then 0.5 nA a
period) and reads the threshold as the mean input over the last 11 of 44
periods. Each sample is a fixed seed of the kit's mismatch models at tt,
and int2 is left out, so that only the comparator's own devices count.

| Comparator | Valid samples | Mean | Sigma | Mean plus 3 sigma |
|---|---|---|---|---|
| previous | 22 of 24 | 6.5 nA | 28.5 nA | 92 nA |
| revised | 21 of 24 | -4.1 nA | 26.0 nA | 82 nA |

Both miss the 60 nA share at 3 sigma. Over the seeds that both ran, the two
comparators agree within the scatter of 12 samples, so the revision neither
mended nor worsened the offset. An earlier set of 40 samples had read
21.5 nA sigma. At 82 nA the compare path's share of the calibrated gain
grows from 1.0% to about 1.4% at 3 sigma, and the gain budget then sums to
about 3.3% against the 3% limit.

Five of the 48 sample runs (two previous, three revised) stopped with
"timestep too small" 15.4 to 18.9 ns after a launch edge, while a decision
close to the threshold regenerated late. They are left out of the table.
The same stop can come in any transient that holds a nearly balanced
decision. A shorter latch pair (0.5 um), which would be faster, read 36.5 nA
sigma on the same seeds, because the kit's length mismatch is not scaled
with area.

Larger diode pairs or 1.25 uA in each input had slowed the input node until a
decision after a large step failed at the hot corners, and a larger latch
pushed the worst delay to 18 ns or more in the first design. A latch enabled
by a bias-current timer gained too little for its extra delay.

The figures come from ngspice runs of scratch copies of the comparator bench
on the schematic, on 2026-12-23. `signoff sim --samples` was not used for
them.
