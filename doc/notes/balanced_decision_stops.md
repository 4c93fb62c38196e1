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
They would cost the modulator bench about 18% more iterations, past the
990 a period that its row allows (974 at most at the corners now), so the
sign-off keeps breakpoints 1 ns apart, and `make tone-dense` runs the tone
and zero-input records with breakpoints 0.5 ns apart.
