# Trim bench fixture

The trim bench (benches/trim.sp) measures A1 of int1 at each of the 32 bank
codes with the half-LSB element on, and reports the code nearest the design
gain of 1/8. The int1 configuration judges int1 on its extracted layout, and
a row of kind analog must hold on extracted netlists. The bias, input,
int1_steer, int2 and comparator cells have no layout yet, so while the deck
instantiated them the row could only be met on the schematic. The deck now
keeps int1 as its only project cell and surrounds it with copies of its
neighbours built from kit devices.

## Fixture

| Part of the deck | Copied from | Contents |
|---|---|---|
| trim_bias | bias | constant-gm core M1 to M4 with R1, start-up M5 to M7, vbpc from M8 and M9, vbp from M13 and M14, vbnc_int from M15, M16 and R2 |
| trim_input | input | both rppd resistors (2u x 308u) and both 20u/0.5u switches, on |
| XMstraight, XMswap, XMdump | int1_steer | straight switches on, swap and dump switches off |
| trim_load | int2 | diode and cross pair, PMOS sources and cascodes, reset switch off, output mirror inputs with their cascodes, and the whole bank on int1's code |

The integrators' gm follows the rppd resistor of the bias core, so the copied
core keeps the spread of A1 over corners that the chip has. At tt the copied
bias lines agree with those of the bias cell within 1 uV.

The comparator and int2's output stage are left out, because A1 is read as
the current into int2's node and int2's cascodes keep them off that node.
int2's bank must stay in the fixture. Without it int2's node floats
differentially, and A1 at code 0 falls by 3% at tt.

When you change bias, input, int1_steer or int2, update their copies in
benches/trim.sp as well.

## Results

All runs are from 2026-12-22. Each entry gives the chosen code and
gain_error_pct.

| Run | Deck | int1 | Neighbours | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| `signoff sim signoff/int1.toml trim --schematic` | previous | schematic | schematic cells | 15, +0.28% | 7, -0.14% | 26, -0.56% |
| `signoff sim signoff/int1.toml trim` | previous | extracted | schematic cells | 13, -0.12% | 5, -0.20% | 23, +0.05% |
| `signoff sim signoff/int1.toml trim --schematic` | fixture | schematic | kit copies | 15, +0.44% | 7, +0.03% | 26, -0.42% |
| `signoff run signoff/int1.toml` | fixture | extracted | kit copies | 13, +0.04% | 5, -0.02% | 23, +0.19% |

The previous deck run by hand in ngspice with the schematic netlists gave the
same figures as the first row. `signoff sim` with `--corner` at each corner
gave the same figures as the last row.

The layout lowers A1 at code 0 by 4.6% to 5.0%, and the trim takes this up
two or three codes lower at every corner. The fixture reads 0.14% to 0.18%
higher than the neighbours' schematics. That difference is the estimated
wiring (ideal capacitors Cw) in those schematics, which the fixture leaves out
because it holds kit devices only. With the estimates added by hand to the
fixture's signal nodes, the extracted runs gave -0.12%, -0.20% and +0.05%,
the same as the previous deck.

In the sign-off run the row int1_trimmed_gain was judged on the extracted
layout and met at every corner. The spec group still failed, because
signoff/pending lists the row as met only on the schematic.

The benches simulate int1's extraction with its parallel units merged and
its shorted dummies dropped (python/okesigma/merge_netlist.py). The
`signoff run signoff/int1.toml` of 2026-12-22 on that netlist gave the same
codes and errors as the last row of the table (-0.02% to +0.19%).
