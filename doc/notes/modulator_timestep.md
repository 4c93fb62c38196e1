# Modulator transient stops during comparator regeneration

The whole-circuit transient stopped with "timestep too small". Every stop
fell 5 to 12 ns after the strobe rose, while the comparator latch
regenerates. Where every node was saved, the comparator's vddd hold latch
was half-way through its flip: x_lost rising and hold_n pulled from 1.2 V
towards 0.9 V by MH1, after a slow, nearly metastable decision. ngspice
named int2's output cascode sources, DAC1's N cell or the vref pin, or no
node at all. Those nodes hang on the bias lines that the comparator shares,
so they are where a failed Newton solve shows, not its cause.

The stops are repeatable. The ff_hot deck of the last sign-off run of
2026-12-21 stopped at 21.1791 us twice. A replay of the core
with the logic's outputs as sources and every node voltage of the stopped
run as its initial condition ran through the same flip from 100 ns, 1 ns
and 0.3 ns before it, so the stop depends on the time-step history and not
on one bias point.

These did not remove the stops:

| Change | Result |
|---|---|
| 1 ns in the comparator's bridge | same stop time |
| 10 kOhm and 50 fF between the decision and its bridge | moved the stops; in the last sign-off run of 2026-12-21, ended after 25 minutes, 4 of 8 runs had stopped, at 20.1 to 47.3 us |
| trtol 7 for the XSPICE devices (`set xtrtol=7`), reruns of those decks | stops sooner, 5 of 8 runs by 26 us |
| vntol 1e-6 and abstol 1e-12, reruns | 3 of 5 runs stopped by 24 us, the other two ended at 19 and 32 us |
| 10 fF on the hold latch nodes, with trtol 7, reruns | 1 of 5 runs stopped, at 7.4 us, the others ended near 9 us |

Gear integration with reltol 1e-4 ran eight decks of that sign-off run
(three corners, five mismatch samples) for 172 us of simulated time in all,
up to 40 us each before they were ended, with no stop, where reltol 1e-3
had stopped about once every 30 us. The benches' transients now use reltol
1e-4. The first 3 us of the tt deck took twice as long as at 1e-3 on the
same loaded machine, and a whole modulator run about 1.4 times the 45
minutes that the tt run at 1e-3 was heading for before it was ended. In the `.ci/run` of 2026-12-22 all
eight modulator runs, eight gain runs and the power run went through, each
modulator run in 64 to 67 minutes with eight runs on the machine's eight
cores.

The stop times come from sign-off runs of 2026-12-21 and from reruns of
their decks, all on the schematic netlists.
