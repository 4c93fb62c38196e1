# Crossings

The sign-off corners move process, supply, temperature and passives
together. The crossings below pull them apart, as the specification's
ranges allow, and run each block's shortest bench and one calibration with
its gain there. They are not part of CI; `make crossings` runs them.

| Crossing | Devices | vdda | vddd | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| ff_hot_low | ff | 3.0 V | 1.08 V | 125 C | fast |
| ss_fast_passives | ss | 3.0 V | 1.08 V | -40 C | fast |
| ff_slow_passives | ff | 3.6 V | 1.32 V | 125 C | slow |
| fast_passives_cold | tt | 3.3 V | 1.2 V | -40 C | fast |
| slow_passives_hot | tt | 3.3 V | 1.2 V | 125 C | slow |

## Results

All runs were made on 2026-12-22 with `signoff sim signoff/crossings/crossings.toml`,
on the schematic with int1 as its extraction. The block benches ran on the
tree of the first bias revision with the unmerged extraction of int1, the
calibrations and the second skew runs on the tree with the merged
extraction. The calibrations ran before int2 took its share of int1's
extracted capacitance (int2 wiring note), so int2's figures here are about
3.6% higher than they would be now. Limits are those of
the rows that the same benches feed at the sign-off corners.

| Bench, figure (limit) | ff_hot_low | ss_fast_passives | ff_slow_passives | fast_passives_cold | slow_passives_hot |
|---|---|---|---|---|---|
| comparator, wrong decisions (0) | 0 | 0 | 0 | 0 | 0 |
| comparator, delay (19.5 ns) | 10.56 | 13.16 | 12.56 | 12.14 | 13.11 |
| skew, pulse_skew_ns (±0.4) | -0.370 | -0.068 | -0.383 | -0.244 | -0.352 |
| skew at 3.6 V with 1.08 V logic (±0.4 ns) | -0.101 | +0.010 | -0.123 | -0.029 | -0.056 |
| ref_loop, phase margin (60 deg) | 74.2 | 72.3 | 74.9 | 72.2 | 75.0 |
| startup, settle_us after 1 us ramp (10 us) | 1.77 | 1.43 | 1.75 | 1.33 | 1.77 |
| startup, settle_us after 1 ms ramp (10 us) | 0.36 | 0.24 | 1.62 | 0.55 | 1.15 |
| startup_wait after 1 us ramp (0.1%) | **0.110** | 0.005 | **0.135** | 0.003 | 0.064 |
| noise, uVrms (60) | 56.9 | 43.3 | **61.1** | 43.1 | **61.6** |
| calibration, code (0 to 31) | 22 | 24 | 4 | 24 | 4 |
| calibration, int1 gain error (±3%) | +0.77% | +0.43% | -0.75% | +0.92% | -0.71% |
| calibration, int2 gain error (±3%) | +2.42% | +2.18% | +1.41% | +2.65% | +1.50% |

Every calibration ended after 137.96 periods. Four of the skew runs at 3.6 V
with 1.08 V logic were stopped before they ended in the first run, and were
run again on their own. The skew at ff_slow_passives, -0.383 ns, is within
0.02 ns of the limit.

## Misses

- startup_wait at ff_hot_low and ff_slow_passives. The bias settles, but the
  reference loop does not. At ff_slow_passives the gp precharge lands with
  the unit current 11% high, because the precharge current follows gp over
  its 13 kOhm resistor and gp rises with vdda, while the unit current
  follows vref over the slower Rref. The OTA then settles the loop with a
  time constant near 0.4 us (its 0.39 MHz crossover), which leaves 0.13% at
  the end of the wait. A precharge that follows Rref, or a faster loop,
  would mend it. It is listed in signoff/pending.

  Three attempts with the precharge resistor alone (R3 in the reference,
  2 um wide) show that no length serves both ends of the supply, because
  the worst crossings want the precharge current to move in opposite
  directions. Worst startup_wait over the three sign-off corners and five
  crossings, `signoff sim` of the startup bench on 2026-12-22, schematic
  with int1 extracted:

  | R3 length | ff_hot_low | ff_slow_passives | slow_passives_hot | Worst |
  |---|---|---|---|---|
  | 90 um | 0.062% | 0.227% | 0.063% | 0.227% |
  | 100 um (kept) | 0.110% | 0.135% | 0.064% | 0.135% |
  | 110 um | 0.174% | 0.071% | 0.146% | 0.174% |
  | 120 um | 0.254% | 0.053% | 0.260% | 0.260% |

  The sign-off corners stay within 0.083% in every case.
- noise at ff_slow_passives and slow_passives_hot, both 125 C with slow
  resistors, 1 to 1.6 uVrms over the limit. It is listed in signoff/pending.

Neither is a row at the sign-off corners, where both are met.
