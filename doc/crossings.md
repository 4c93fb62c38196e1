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

All runs were made on 2026-12-22 with `signoff sim signoff/crossings/crossings.toml`
(the benches of `make crossings`, into build/crossings), on the schematic
with int1 as its merged extraction and int2 with its wiring estimate, after
the reference OTA's wake-up was mended (reference wake-up note). Limits are
those of the rows that the same benches feed at the sign-off corners.

| Bench, figure (limit) | ff_hot_low | ss_fast_passives | ff_slow_passives | fast_passives_cold | slow_passives_hot |
|---|---|---|---|---|---|
| comparator, wrong decisions (0) | 0 | 0 | 0 | 0 | 0 |
| comparator, delay (19.5 ns) | 10.56 | 13.16 | 12.56 | 12.14 | 13.11 |
| skew, pulse_skew_ns (±0.4) | -0.370 | -0.068 | -0.383 | -0.244 | -0.353 |
| skew at 3.6 V with 1.08 V logic (±0.4 ns) | -0.101 | +0.010 | -0.123 | -0.029 | -0.056 |
| ref_loop, phase margin (60 deg) | 74.2 | 72.3 | 74.9 | 72.2 | 75.0 |
| startup, settle_us after 1 us ramp (10 us) | 1.63 | 1.53 | 1.80 | 1.43 | 1.86 |
| startup, settle_us after 1 ms ramp (10 us) | 0.43 | 0.20 | 1.64 | 0.64 | 1.07 |
| startup_wait after 1 us ramp (0.1%) | 0.062 | 0.007 | 0.070 | 0.004 | 0.086 |
| noise, uVrms (60) | 57.0 | 43.4 | **61.3** | 43.2 | **61.7** |
| calibration, code (0 to 31) | 23 | 24 | 4 | 24 | 4 |
| calibration, int1 gain error (±3%) | -0.61% | +0.46% | -0.70% | +0.96% | -0.65% |
| calibration, int2 gain error (±3%) | -2.45% | -1.21% | -2.73% | -0.74% | -2.68% |

Every calibration ended after 137.96 periods. The skew at ff_slow_passives,
-0.383 ns, is within 0.02 ns of the limit, and int2's gain error at the two
slow-resistor crossings is within 0.3% of it.

## Comparator and skew after the decision path and comparator revision

The comparator and skew benches were run again on 2026-12-23 with
`signoff sim signoff/crossings/crossings.toml comparator skew` at the five
crossings, after the logic got its one decision flop and kit rail gates,
the comparator its revised hold latch and clamp, and the decision filter
was removed. The comparator runs again with 3.6 V and 1.32 V, and the skew
bench with 3.6 V and 1.08 V, at each crossing. The other rows of the table
above predate the third stage's changes to the bias, the reference and
int2, and were not run again.

| Bench, figure (limit) | ff_hot_low | ss_fast_passives | ff_slow_passives | fast_passives_cold | slow_passives_hot |
|---|---|---|---|---|---|
| comparator, wrong decisions (0) | 0 | 0 | 0 | 0 | 0 |
| comparator, delay from the clock edge (19.5 ns) | 11.57 | 14.08 | 13.19 | 12.66 | 13.97 |
| comparator, spare before the capture edge | 8.02 | 5.54 | 6.38 | 6.94 | 5.63 |
| comparator, regeneration time constant (ns) | 1.13 | 1.22 | 1.35 | 1.17 | 1.38 |
| comparator, lv excess (0.1 V) | 0.032 | 0.093 | 0.039 | 0.060 | 0.035 |
| comparator at 3.6 V and 1.32 V, delay | 10.86 | 12.69 | 13.19 | 12.21 | 13.59 |
| comparator at 3.6 V and 1.32 V, lv excess (0.1 V) | 0.039 | 0.069 | 0.039 | 0.052 | 0.034 |
| skew, pulse_skew_ns (±0.4) | -0.394 | -0.131 | **-0.398** | -0.276 | -0.383 |
| skew, charge after a change of decision (±0.05 ns) | 0.007 | 0.007 | 0.008 | 0.006 | 0.004 |
| skew at 3.6 V with 1.08 V logic, pulse_skew_ns (±0.4) | -0.125 | -0.051 | -0.147 | -0.073 | -0.091 |
| skew at 3.6 V with 1.08 V logic, charge after a change (±0.05 ns) | 0.008 | 0.016 | 0.009 | 0.011 | 0.009 |

Every figure meets its row. pulse_skew at ff_slow_passives is within 2 ps
of its limit and at ff_hot_low within 6 ps, about 0.015 ns worse than with
the second stage's buffers, while the charge of each pulse stays within
0.04 ns of half a period at every crossing. The 5 ns aim for the
comparator's spare is met at every crossing.

## Misses

- noise at ff_slow_passives and slow_passives_hot, both 125 C with slow
  resistors, 1.3 and 1.7 uVrms over the limit. The front end alone gives
  58.8 uVrms there, three quarters of it from int1's drawn devices, and
  the input-referred noise rises as the square root of the sheet
  resistance at fixed full scale. Three recorded attempts (the note on
  noise at 125 C with slow resistors) did not meet it within the DAC N
  cell's headroom. It is listed in signoff/pending.

## Mended

- startup_wait missed at ff_hot_low (0.110%) and ff_slow_passives
  (0.135%) in the first crossing runs. The reference OTA did nothing until
  about 0.6 us after the ramp, because the bias core's vbn and the OTA's
  sink gate were slow to come up. M14 now has its own copy of the core
  diode, and the sink gate is fed by four core units (reference wake-up
  note). Three earlier attempts with the precharge resistor alone had
  only moved the miss between supply ends (worst startup_wait of the
  startup bench over the sign-off corners and crossings, before the fix):

  | R3 length | ff_hot_low | ff_slow_passives | slow_passives_hot | Worst |
  |---|---|---|---|---|
  | 90 um | 0.062% | 0.227% | 0.063% | 0.227% |
  | 100 um (kept) | 0.110% | 0.135% | 0.064% | 0.135% |
  | 110 um | 0.174% | 0.071% | 0.146% | 0.174% |
  | 120 um | 0.254% | 0.053% | 0.260% | 0.260% |
