# Bias settling within the 32-period wait

## First cut

The first bias ran its constant-gm core in moderate inversion at 5 uA, as
quarter-size copies of int1's mirror devices, and drove every PMOS source of
the integrators from its own diode. With the whole circuit on the bias, the
core took over 10 us to settle after a 1 us ramp. Near 1 to 3 uA the core
sits close to its weak-inversion equilibrium (n·UT·ln 4 across Rb), so its
loop gain stays near 1 over a wide range, and its tiny current had to charge
the gates of every integrator source. The core was moved to strong
inversion (10u/20u and 40u/20u with Rb at 34 kOhm), driving only its own
gates, with a 20 uA diode for the PMOS load.

## Loaded start-up bench

The startup bench then loaded the bias with the reference and the DAC array
only. With int1, int2 and the comparator added, as they hang on the bias in
the modulator, startup_wait read 65% at tt and startup 6.0 us. Three causes
showed in the waveforms:

| Cause | Seen at tt | Fix |
|---|---|---|
| The 0.5u/100u start-up pull-up never lifted st, because its own channel charge held the node near 0 V during the ramp, so the core only crept up by leakage after the ramp. | vbn 0.03 V at 0.8 us, core current zero until 1.5 us after the ramp began | M5 is 1u/20u (4.3 uA while M6 holds st low), and the core fires near 2 V of the ramp. |
| The core settles with a time constant of about 3·Rb·C(vbn) at K = 4 (loop gain 2/3 at the operating point). 1000 um2 of gate on vbn gave 0.4 to 0.5 us. | vbn error 0.011 V at 2.5 us | Core devices at L = 5u (M3 2.5u/5u, M4 10u/5u, M1 and M2 5u/5u), Rb 286 um long to keep the 5.4 uA core current. The vbn copies (M9, M14, the DAC cascode bias) now have the core's length as well. |
| The integrators' PMOS sources put about 60 pF on vbp, which the 20 uA diode (63 uS) slewed at 0.5 V/us and settled with 0.7 us. The reference OTA's tail and the vbnc diode hung on vbp too, so the reference waited for it. | vbp 2.65 V at 2.5 us against 1.98 V | M13 is 320u/20u at 91 uA (270 uS, 0.22 us), with M14 at 16 times the core diode. The reference OTA's tail, its sink gate and the vbnc diode take the core's PMOS gate (port vbpr), which is settled about 1 us before vbp. |

The extra diode current costs about 0.24 mW at 3.3 V.

## Results

startup bench, 2.5 us after a 1 us ramp, on the schematic with int1 still a
schematic, from `signoff sim` runs of the startup bench on 2026-12-22:

| Corner | Bias | Unit current | vr | settle_us |
|---|---|---|---|---|
| tt | 0.013% | 0.002% | 0.001% | 1.51 |
| ss_cold | 0.028% | 0.010% | 0.014% | 1.69 |
| ff_hot | 0.008% | 0.022% | 0.020% | 1.40 |

With the planted start-up fault (M5's gate on vdda) the same bench reads
startup 20 us and startup_wait 102% at tt, from the measured bias current
(fault runs of the CI run of commit 2e60022).

The vr term compares vr with vref, so the reference OTA's offset counts as
settling error. Over five mismatch samples at the 1 ms ramp it reads up to
0.2%, which is offset, not settling. startup_wait has no mismatch row.
