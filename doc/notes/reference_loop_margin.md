# Reference loop margin

The reference OTA drives the unit gate gp, and the loop closes through the
32-unit branch, its cascode and Rref back to the sense input at vr. The
dominant pole is at gp (the compensation capacitor and the unit gates). The
second pole is at vr, where Rref (49.4 kOhm) meets the 160 um2 sense gate,
the cascode drain and the copy of the isolation switch.

## Measurement

The first bench broke the loop with a voltage source between vr and fb and
read the margin from that ratio alone. The sense gate was then driven by the
source instead of loading vr, so the pole at vr was lost and the bench read
62.1 deg at tt and 60.3 deg at ss_cold. ref_loop now measures by
Middlebrook's double injection. The deck runs two .ac analyses on the same
probe (a voltage source from fb to vr, then a current into vr) and writes
both with wrdata. `benches/ref_loop_post.py` combines them in
`okesigma.loopgain` as T = (Tv Ti - 1)/(Tv + Ti + 2) and prints
phase_margin_deg, unity_mhz and dc_gain_db.

The measurement prints no margin, so the row fails, when:

| Condition | Reading |
|---|---|
| loop gain or voltage ratio under 20 dB at 10 Hz | the loop is dead |
| loop gain or voltage ratio more than 45 deg from 0 at 10 Hz | positive feedback, or the current injected on the load side |
| load admittance outside -10 to 100 deg at 10 Hz or at crossover | the probe source is reversed |
| no downward unity crossing | no margin exists |

tests/test_loopgain.py runs the same probe on tests/cases/loop_two_pole.sp,
a two-pole loop whose margin by hand is 55.53 deg. The measurement reads it
within 0.01 deg, while the voltage ratio alone reads 81.8 deg. The test also
checks that the bench and the case deck carry the same probe lines.

## Compensation

On the double injection the first cut had 52.8 deg at tt and 50.3 deg at
ss_cold, with crossover near 2.1 MHz. A 7.3 kOhm rppd (1u/28u) in series with
the 6.9 pF compensation capacitor puts a zero near 3 MHz on the pole at vr.
With the unit array of today the margin is:

| Corner | Margin | Crossover | DC loop gain |
|---|---|---|---|
| tt | 69.3 deg | 1.85 MHz | 87.8 dB |
| ss_cold | 67.8 deg | 2.12 MHz | 92.0 dB |
| ff_hot | 69.8 deg | 1.64 MHz | 82.5 dB |

A longer resistor moves the crossover up faster than the zero adds phase at
ss_cold (59.6 deg with 1u/40u, 46.9 deg with 1u/60u). With 34 pF of added
kit MIM on gp, which stands for the larger units of the noise budget, the
crossover falls to 0.50 to 0.55 MHz and the margin is 80.5 to 81.3 deg at
the three corners, whether the capacitor goes to vdda or to vss. The
resistor is in series with the capacitor only, so it adds nothing to the
zero once the unit gates dominate gp.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
