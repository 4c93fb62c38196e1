# Stops on nearly balanced decisions

With the strobe held low while int2 is in reset, the revised comparator and
the decision filter gone, the modulator bench's DC steps run through at
every corner. An input that keeps the comparator's decisions nearly balanced
still stops the whole-circuit transient with "timestep too small" at the
sign-off's options (Gear, reltol 1e-3, KLU, `set xtrtol=7`, breakpoints
1 ns apart from 1 to 20 ns after each strobe):

| Record | Corner | Stop | Periods after release | After a strobe rise |
|---|---|---|---|---|
| zero input | tt | 23.99 us | 294 | 8.9 ns |
| -6 dBFS tone at 9,375 Hz | tt | 22.43 us | 274 | 9.7 ns |

Both are from `make tone` on 2026-12-23 (tone note). A rerun of an earlier
zero-input deck that saved every node stopped at the same time, while the
detector output y_lost rose at about 1 V/ns through 0.6 V and the latch
nodes x and y were 1 V apart. Nothing moved faster than that, and the time
steps had grown 0.07, 0.14 and 0.28 ns from the last breakpoint before the
step that could not be completed. The detector outputs x_lost and y_lost
float at about -0.1 V from the strobe's rise until a detector fires, kicked
there by the strobe's clear devices.

## Attempts

Each attempt was first run on the stopped zero-input deck from 25.0 us, then
where it passed, over the whole record at the three corners.

| Attempt | Result |
|---|---|
| rshunt 1e9 instead of 1e12 | the whole records stopped earlier, at 10.09 us at tt and ff_hot, in calibration |
| Sparse 1.3 instead of KLU | the stopped deck stopped earlier, at 23.84 us |
| reltol 1e-4 | ff_hot stopped at 53.06 us, 666 periods after release and 7.9 ns after a strobe rise |
| 10 MOhm from each detector output to vss | the stopped deck stopped earlier, at 8.37 us |
| 10 fF on each detector output | the stopped deck ran past the stop; not adopted, because no layout puts that load there |
| breakpoints 0.5 ns apart (two splits) | the whole zero-input records ran through at tt, ss_cold and ff_hot, at 1,190 to 1,200 Newton iterations a period against about 1,010 with the sign-off's breakpoints |

The runs of the table were made with the circuit of this note (the
reference, bias and int2 of the headroom note, the comparator with its clamp
at 1.4 V) on 2026-12-23, except the detector-output attempts and the first
stopped deck, which had the comparator's earlier clamp.

Breakpoints 0.5 ns apart are the only attempt that ran the records through.
They cost the modulator bench about 18% more iterations, past the 990 a
period that its row allows (977 at most with 1 ns).

## The modulator bench at ff_hot

With the circuit above, the sign-off's own modulator bench at ff_hot stops
too, at 54.148 us, 680 periods after release in the -0.5 FS window and
6.8 ns after a strobe rise, naming node cm_s (CI run of commit 1a28ffc, and
`signoff sim signoff/okesigma.toml modulator --corner ff_hot` on
2026-12-23). The rows that this run measures at ff_hot (function, cal_time,
bitstream_pos, bitstream_neg, int1_gain, int2_gain and
modulator_iterations) are listed in `signoff/pending` with this stop.

Runs on the stopped zero-input deck at tt (stop at 23.994 us), each from
time zero to 24.1 us, 2026-12-23:

| Change | Result |
|---|---|
| itl4 100 instead of 10 | the same stop at the same time, with the same iteration count |
| cshunt 1e-17 | the same stop, the same iteration count |
| logic bridge fed from the load buffer's output instead of cmp | ran past the stop, at the same cost |
| four more breakpoints, 7.5 to 10.5 ns of each period | ran past the stop |
| the run halted at 23.9935 us and resumed with nothing changed | ran past the stop |
| the same halt with the hold latch's or the detector outputs' wire capacitance raised from 2 fF to 10 fF | ran past the stop, like the halt alone |

A halt and resume with nothing changed restarts the integration at first
order from the same state and gets through, so the stop comes from the
solver's step history after the 9 ns breakpoint (steps of 0.06, 0.13 and
0.25 ns, then one of 0.5 ns that can't be completed while the detector
output rises through the hold latch's trip point), not from a state of the
circuit that has no solution. Changes that move the step history move the
stop rather than remove it.

Attempts on the modulator bench's stop at ff_hot:

| Attempt | Result |
|---|---|
| 1. breakpoints 0.5 ns apart from 1 to 20 ns | ran through to 55 us, past the stop, at 1,148 Newton iterations a period against the modulator_iterations row's 990 |
| 2. no breakpoints and a 0.4 ns maximum step | on the zero-input deck's first 12 us, 11.4% more iterations than the sign-off's breakpoints, which puts the modulator bench over 990; its run on the ff_hot deck was stopped at 6.3 us, for time, before the point of the stop |
| (also) the logic bridge fed from the load buffer's output, at the same cost | its run on the ff_hot deck was stopped at 7.3 us, for time, before the point of the stop |
| 3. breakpoints 0.5 ns apart from 3.5 to 14.5 ns only, 1 ns elsewhere | on the same 12 us, 12.6% more iterations, over 990 as well; not run to the stop, for time |

Breakpoints 0.5 ns apart from 1 to 20 ns cost 20.5% more iterations on the
same 12 us. Every setting that ran the stopped records through costs more than the 2%
that the modulator_iterations row leaves. With 1 ns breakpoints the CI run
of commit bd8dfb3 stopped twice, at ff_hot (above) and at tt sample 4 at
41.964 us (524 periods after release, 10.7 ns after a strobe rise), and a
stopped run leaves its rows unjudged. So every whole-circuit run now uses
breakpoints 0.5 ns apart (`bench.DECISION_SPLITS`), and modulator_iterations
stays open in `signoff/pending` with the attempts above.
