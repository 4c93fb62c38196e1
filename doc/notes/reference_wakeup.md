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

The OTA's sink gate was late because a small diode carried a large gate.

| Node | Load | Drive | Seen at the end of the ramp (ff_slow_passives) |
|---|---|---|---|
| nb (OTA sink gate) | 1000 um2 (M20 and the two 400 um2 sinks) | one core unit, 5.4 uA | 0.66 V against 1.01 V, so the sinks carried a fraction of the tail and the folding nodes stayed up until about 1.55 us |

The bias core itself is not settled at the end of a 1 us ramp at 125 C
either. Its current is at 53 to 72% of its final value there and reaches
about 98% 0.6 us later, as it did before the change below.

## Fix

- The OTA's sink gate comes from four core units (M19 20u/5u, 21.4 uA at
  tt) into a diode of four times the width (M20 40u/20u), so each sink
  still copies 10.6 uA.
- The four units load the core's PMOS gate vbpr, and alone they slowed the
  core and left the bias term of startup_wait at 0.108%
  (ff_slow_passives) and 0.135% (slow_passives_hot). The bias therefore
  gives M14, whose 200 um2 of gate was most of vbn's 292 um2, its own copy
  of the core diode (M25, one core unit on vbpr, into M26, 2.5u/5u). M14
  keeps its ratio of 16 (91.2 uA at tt). At slow_passives_hot the core
  then reaches 93% of its current 0.4 us after the ramp, against 86% with
  the sink change alone.

With both, the folding nodes come down 0.2 us (ff_slow_passives) and
0.4 us (slow_passives_hot) after the ramp, where at ff_slow_passives they
stayed up for about 0.55 us before. Both
add about 21 uA, about 70 uW at 3.3 V.

A first try that gave the cascode gate vbpc four times its current (M8 and
M9 at 10u) changed nothing at ff_slow_passives (0.138%), because the sinks
were the late part, so it was not kept.

The waveform figures in this section come from copies of the startup
bench's decks as `signoff sim` made them on 2026-12-22 (schematic, int1 as
its merged extraction), run by hand with node voltages written out and,
for the comparisons, with one of the two changes taken out of cells.spice.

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
