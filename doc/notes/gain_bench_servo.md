# Gain bench and integrator offsets

The gain bench takes int1 and int2 open loop in a static operating point.
At the corners without mismatch this gave A1 and A2 within 2% of 1/8, but
in the mismatch samples int2 read about 80% low. Its node was 0.92 V instead
of 0.81 V: with the loop open, int1's output offset current and int2's own
offset drove int2 towards a rail, because each integrator's DC gain is near
80. The bench now holds each integrator's differential DC at zero with a
1 kH inductor across its nodes, which is open at 200 and 400 kHz. At the
typical corner the figures moved by less than 0.02%, and the first mismatch
sample read A2 1.0% low instead of 80%.

The figures come from the gain decks of the sign-off run of 2026-12-21, rerun on the schematic netlists.
