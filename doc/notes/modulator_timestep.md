# Modulator transient stops during comparator regeneration

The whole-circuit transient stopped with "timestep too small" 5 to 8 ns
after a strobe, while the comparator's latch began to regenerate. The first
cut's comparator had a vddd hold latch set by a ratioed overwrite, and the
stops fell while that latch was half-flipped. The revised comparator sets
its hold latch with no ratioed fight (MC1 and MC2 cut the pull-up of the side
being pulled down), but the stops stayed.

## Where the revised comparator stops

At tt (reltol 1e-3, KLU) the deck stopped at 7.5073 us, 7.3 ns after the
strobe. Every node of the last 2 ns was saved in a rerun of the same deck,
which stopped at the same time. Nothing moved fast. x and y were at 2.40 and
2.50 V, falling at under 0.1 V/ns, just where the PMOS cross pair begins to
conduct. The time step had grown to 0.07, 0.13, 0.27, 0.54 and then 1.08 ns
through the slow fall, and the next step, taken into the onset of
regeneration, was cut down to 1.25e-20 s. ngspice named no node at tt
("cause unrecorded"), and at ss_cold it named cm_s, the bench's input common
mode, which only shows where a failed Newton solve was noticed.

## Attempts

| Attempt | Runs | Result |
|---|---|---|
| The measured levers (`set xtrtol=7`, KLU, 10 ns maximum step, no analog frame, 1 kOhm static lines) at reltol 1e-3 | whole decks at tt, ss_cold, ff_hot | stopped at 7.51, 34.31 and 23.99 us |
| itl4 40 and 100 (Newton iterations a time point) | the tt deck | same stop at 7.5073 us, so the step is not cut for want of iterations |
| Sparse 1.3 instead of KLU | the tt deck, then whole decks with the revised bias | the tt deck ran past 7.51 us to 12 us, but the whole decks stopped at 7.90 us (tt) and 25.24 us (ff_hot) |
| trtol 1 (no xtrtol) with KLU | the tt deck to 12 us | no stop, at twice the time points (56,914 against 28,171) |
| reltol 1e-4 with KLU and the levers | whole decks | tt and ff_hot ran all 730.8 periods (481 and 486 points, 1,577 and 1,564 iterations a period), ss_cold stopped at 40.55 us |
| Breakpoints 2 ns apart from 2 to 16 ns after each strobe, reltol 1e-3, with and without KLU | whole decks, int1 as its extraction | no stop at any corner with either solver: all 730.8 periods, codes 13, 5 and 23, 225 to 238 points and 758 to 803 iterations a period |
| The same in CI (three corners and five mismatch samples, int1's extraction merged) | the CI run of 2026-12-22 on commit fc02981 | seven decks ran through, mismatch sample 2 at tt stopped at 23.60 us, 8.6 ns after a strobe, between two breakpoints |
| Breakpoints 1 ns apart from 1 to 20 ns, and separately a 0.5 ns maximum step with the 2 ns breakpoints | the stopped sample 2 deck, whole | both ran all 730.8 periods; 274 and 326 points, 877 and 961 iterations a period |

The stop depends on the step history, since the same deck with another
solver or tolerance passes the point and stops elsewhere. What the runs
agree on is that a large step accepted at the onset of regeneration is
followed by a step that cannot be completed. The breakpoints restart the
integration at first order and cap the step while the latch decides. The
benches use them 1 ns apart, from 1 to 20 ns after each strobe, with KLU and
the other levers at reltol 1e-3, which costs less than a global 0.5 ns
maximum step.

The comparator itself was not changed for this. Its decision is slow by
design (x and y fall for 6 ns on the input mirror currents before the cross
pair takes over), and a circuit change that made the onset abrupt would also
change the decision it is meant to make. The 10 kOhm and 50 fF between the
comparator and its bridge, put in against the first cut's stops, stay in the
bench, because every whole deck above ran with them and a run without them
has not been made.

The runs above are whole-circuit transients on the schematic (int1 as its
extraction where the breakpoints were tried), made with `signoff sim` on
2026-12-22, and reruns of their decks by hand.
