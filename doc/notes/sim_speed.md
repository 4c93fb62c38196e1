# Modulator simulation time

The modulator bench runs about 730 periods (supply ramp, the 32-period
wait, 138 periods of calibration, then 288 periods at +0.5 FS and 288 at
-0.5 FS) with every analog block as transistors and the logic in Icarus
through d_cosim. Its cost is counted in time points and Newton iterations
per period, from `rusage all`, and the bench prints both.

| Run | Options | Points a period | Iterations a period |
|---|---|---|---|
| first cut, from its review | Gear, reltol 1e-4 | about 364 in the wait, 634 in calibration | about 1,300 in the wait, 2,400 in calibration |
| revised blocks, whole deck at tt and ff_hot | reltol 1e-4 with the levers below and KLU | 481 and 486 | 1,577 and 1,564 |
| revised blocks and bias, int1 as its extraction, whole decks at tt, ss_cold, ff_hot | reltol 1e-3 with the levers, KLU and breakpoints 2 ns apart in the decision | 225, 228, 238 | 758, 803, 797 |
| CI run of 2026-12-22 on commit 2e60022, three corners and five samples, int1's extraction merged | reltol 1e-3 with the levers, KLU and breakpoints 1 ns apart from 1 to 20 ns | 272 to 283 | 868 to 908 |

The last row is the setting in use. With breakpoints 2 ns apart one
mismatch sample still stopped in CI, and 1 ns apart cost about 12% more
iterations. Its levers are `set xtrtol=7` (ngspice
sets trtol to 1 whenever XSPICE devices are present), KLU for the transient
alone, a 10 ns maximum step, no analog copy of the logic's frame output, and
the controls that hold still during conversion reaching their level
shifters through 1 kOhm from the logic instead of through a kit buffer.
Breakpoints 2 ns apart from 2 to 16 ns after each strobe keep the step small
while the comparator decides, which is what lets reltol 1e-3 run through
(time-step note). In the CI run each modulator deck took 23 to 24 minutes
on one thread, with all eight decks and the block benches on the 8 cores,
and the whole of CI 29 minutes and 221 CPU-minutes. The row
modulator_iterations holds the iterations a period at 990, 1.09 times the
worst of that run (908 at ss_cold).

The benches simulate int1's extraction with its parallel units merged and
shorted dummies dropped (python/okesigma/merge_netlist.py), which keeps its
29 devices instead of the 214 that the drawn units and dummies give. The
whole decks of the third row had the unmerged extraction and took about 43
minutes each, with seven to nine runs on the 8 cores.

The runs are `signoff sim signoff/okesigma.toml modulator` on 2026-12-22.
