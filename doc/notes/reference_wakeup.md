# Reference OTA waking after the ramp

## Failure

At two crossings of the specification's ranges, ff_hot_low (3.0 V, 125 C,
fast passives) and ff_slow_passives (3.6 V, 125 C, slow passives),
startup_wait read 0.110% and 0.135% 2.5 us after a 1 us ramp. The
precharge lands gp within 11% (ff_slow_passives) and 29% (ff_hot_low) of
its final value, and the OTA must take it from there. Waveforms of the
startup bench at ff_slow_passives showed that the OTA did nothing until
about 0.6 us after the ramp: gp stayed at its precharge level while vr sat
0.07 V above vref, because both folding nodes f1 and f2 were pinned near
vdda. Their sinks had no current yet.

## Cause

Two gates were late, both for the same reason: a small diode carried a
large gate.

| Node | Load | Drive | Seen at the end of the ramp |
|---|---|---|---|
| vbn (bias core) | 292 um2 of gate, 200 um2 of it M14 (the 16x copy that feeds the 91 uA vbp diode) | core diode at 5.4 uA, settling with about 3 Rb C at loop gain 2/3 | core current at 74% of its final value at ff_hot_low, settled only 1 us after the ramp |
| nb (OTA sink gate) | 1000 um2 (M20 and the two 400 um2 sinks) | one core unit, 5.4 uA | 0.66 V against 1.01 V at ff_slow_passives, so the sinks carried a fraction of the tail |

## Fix

- The bias gives M14 its own copy of the core diode (M25, one core unit on
  vbpr, into M26, 2.5u/5u). vbn now carries 92 um2 and the core settles
  within the ramp; M14 keeps its ratio of 16 (91.2 uA at tt).
- The OTA's sink gate comes from four core units (M19 20u/5u, 21.4 uA at
  tt) into a diode of four times the width (M20 40u/20u), so each sink
  still copies 10.6 uA, and nb moves its 1600 um2 about three times
  faster.

Together they add about 21 uA, about 70 uW at 3.3 V.

A first try that gave the cascode gate vbpc four times its current (M8 and
M9 at 10u) changed nothing at ff_slow_passives (0.138%), because the sinks
were the late part, so it was not kept.

## Results

`signoff sim` of the startup bench on 2026-12-22, schematic with int1 as
its merged extraction, error 2.5 us after a 1 us ramp (wait_error_pct), and
its largest term:

| Corner | Before | After | Largest term after |
|---|---|---|---|
| tt | 0.015% | 0.022% | bias |
| ss_cold | 0.034% | 0.053% | bias |
| ff_hot | 0.022% | 0.012% | bias |
| ff_hot_low | 0.110% | 0.062% | vr |
| ss_fast_passives | 0.005% | 0.007% | bias |
| ff_slow_passives | 0.135% | 0.070% | bias |
| fast_passives_cold | 0.003% | 0.004% | bias |
| slow_passives_hot | 0.064% | 0.086% | bias |

The "before" figures are those of the first crossing runs and of the last
CI run before the change (sign-off corners). The first crossing block runs
were made on an earlier tree, with int1's unmerged extraction. The
same deck as the slow_passives_hot run above, with the two changes taken
out again, reads 0.085%, so the change does not move that crossing. The bias term now sets the worst case: vbp has to fall
about 1.3 V with its 60 pF of integrator source gates on the 91 uA diode,
which takes about 0.8 us of slewing after the core is up. ref_loop is
unchanged (72.2 to 75.0 deg over the corners and crossings).
