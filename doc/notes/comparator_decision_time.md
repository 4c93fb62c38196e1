# Comparator decision time

The decision must reach the logic within a quarter period of the clock edge
that launches the strobe. The comparator bench therefore launches the strobe
from a kit flop on the rising clock, through the core's buffer and level
shifter, and captures the decision in a second kit flop on the falling clock
through the core's 10 kOhm and 50 fF. Timed that way, the previous
comparator had 0.26 ns to spare at ss_cold, for a -50 nA decision that
carries a +1 uA common part (decision 4 of the bench).

## Where the time goes

At ss_cold, for decision 4 of the previous comparator:

| Step | Time |
|---|---|
| clock edge to the strobe at the comparator (flop, buffer, level shifter) | 1.7 ns |
| x and y fall from vdda to the onset of the PMOS pair, at 0.12 V/ns | 7 ns |
| regeneration, from about 14 mV to the detector threshold of about 0.85 V (time constant about 1.35 ns) | 6 ns |
| detector, hold latch and output inverter | 3.2 ns |
| filter to the flop's D | 0.45 ns |

The common-mode fall is not dead time. The input current difference
integrates on the latch nodes while the PMOS pair is off, and the voltage
that it builds there is what the pair's threshold mismatch competes with.
The latch's share of the offset is therefore about the pair's mismatch times
the node capacitance over the integration time. Fixed-seed samples at tt
with mismatch switched on for one group at a time gave 17.1 nA sigma from
ML1 and ML2, 3.2 nA from the precharge switches and about 18 nA from the
rest (mostly the input mirrors), 25.4 nA in all (12 samples each). With the
input decision at +1 uA common, the followers carry less current, so the
fall is slower than at zero common current.

## Attempts

Times are from the launch edge to D for decision 4 at ss_cold, and offsets
are sigma over the same 12 seeds at tt.

| Change | Decision 4 | Offset | Outcome |
|---|---|---|---|
| previous comparator | 18.84 ns | 25.4 nA | |
| reset by shorting x to y, so the pair starts at its diode level | 13.3 ns | not run | rejected: the pair then carries the sink current at release, so its mismatch (30 uS at 3.2 mV sigma) faces the input directly |
| hold latch set from both ends, detectors 1 um (adopted) | 18.08 ns | | |
| and ML1, ML2 at 4u/0.5u | 13.68 ns | 35.0 nA | rejected |
| and ML1, ML2 at 8u/0.5u in two fingers | 16.04 ns | 40.2 nA | rejected: the kit's 3 nm length mismatch is not scaled with area, so it weighs on 0.5 um devices |
| and followers at 1.5u/0.5u | 15.73 ns | 42.7 nA | rejected: the bench stopped with "timestep too small" at 1.42 us at ss_cold, 14 ns after a launch edge |
| detectors 2 um | 16.14 ns | | slower, because they load x and y |
| pull-downs on x and y gated by the detectors | 15.83 ns | | no gain |
| ML1, ML2 at 4u/1u in two fingers (adopted) | 17.68 ns | 27.2 nA | |

The adopted comparator keeps the latch's offset and gains its speed from the
hold latch, which no longer waits for a cut-off, from the wider detectors and
from the shared drains of the latch pair.

## Results

From the clock edge, with the setup time of the kit library whose supply
matches vddd:

| Run | Delay | Spare | 50 nA | 5 uA | Time constant |
|---|---|---|---|---|---|
| tt, previous | 14.80 ns | 4.80 ns | 13.27 ns | 7.25 ns | 1.31 ns |
| tt | 14.14 ns | 5.45 ns | 12.64 ns | 6.71 ns | 1.29 ns |
| tt, 3.6 V and 1.32 V | 13.64 ns | 5.95 ns | 12.36 ns | 6.39 ns | 1.30 ns |
| ss_cold, previous | 19.35 ns | 0.26 ns | 16.82 ns | 9.39 ns | 1.61 ns |
| ss_cold | 18.18 ns | 1.43 ns | 15.70 ns | 8.30 ns | 1.61 ns |
| ss_cold, 3.6 V and 1.32 V | 16.44 ns | 3.15 ns | 14.29 ns | 7.27 ns | 1.52 ns |
| ff_hot, previous | 11.91 ns | 7.67 ns | 11.10 ns | 6.00 ns | 1.11 ns |
| ff_hot (3.6 V and 1.32 V) | 11.44 ns | 8.13 ns | 10.66 ns | 5.60 ns | 1.10 ns |

The aim of 5 ns to spare is met at tt and ff_hot and missed at ss_cold,
where the two 50 nA decisions with a 1 uA common part leave 1.43 and 1.69 ns,
and the 50 nA decisions at zero common current leave 3.4 ns. Every decision
is right at every corner, with int2's real load.

The bench's own cost did not change: 30,184, 29,404 and 30,695 time points
with 81,571, 80,376 and 83,131 iterations at tt, ss_cold and ff_hot, against
30,217, 29,372 and 30,855 points with 81,899, 80,222 and 82,756 iterations
for the previous comparator in the same bench (`rusage all`, 59 periods).

The figures come from `signoff sim` of the comparator bench on the schematic
and from copies of its deck run by hand with the candidate netlists, on
2026-12-23.

## Without the decision filter, with the clamp raised

Once whole runs at every corner had run through without the 10 kOhm and
50 fF filter (decision filter note), the comparator drives the capture
flop's D directly. The clamp level was then raised from about 1.3 V to
1.4 V (M9 12 um long instead of 10 um), so the input followers keep their
headroom after the latch has decided (headroom note). The comparator bench
then reads (signoff sim, schematic, 2026-12-23):

| Run | Delay | Spare | 50 nA | 5 uA | Time constant | lv excess |
|---|---|---|---|---|---|---|
| tt | 13.49 ns | 6.11 ns | 12.16 ns | 6.24 ns | 1.29 ns | 0.049 V |
| tt, 3.6 V and 1.32 V | 13.04 ns | 6.55 ns | 11.91 ns | 6.00 ns | 1.29 ns | 0.041 V |
| ss_cold | 17.35 ns | 2.27 ns | 15.14 ns | 7.78 ns | 1.60 ns | 0.090 V |
| ss_cold, 3.6 V and 1.32 V | 15.74 ns | 3.86 ns | 13.83 ns | 6.84 ns | 1.52 ns | 0.069 V |
| ff_hot (3.6 V and 1.32 V) | 10.86 ns | 8.72 ns | 10.31 ns | 5.14 ns | 1.12 ns | 0.039 V |

Every decision is right at every corner. The aim of 5 ns to spare is still
missed at ss_cold.
