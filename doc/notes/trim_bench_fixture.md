# Trim bench neighbours

The trim bench (benches/trim.sp) measures A1 of int1 at each of the 32 bank
codes with the half-LSB element on, and reports the code nearest the design
gain of 1/8. The int1 configuration judges int1 on its extracted layout, and
a row of kind analog must hold on extracted netlists. The bias, input,
int1_steer, int2 and comparator cells have no layout yet, so while the deck
instantiated them by their own names the row could only be met on the
schematic.

## Neighbours

`make netlists` writes build/bench/trim_neighbours.spice, the schematic
netlists of bias, input, int1_steer, int2 and comparator with their
subcircuits renamed trim_bias, trim_input and so on, and the deck includes
it. int1 is the only project cell in the deck, so it runs as its extraction,
and its neighbours are exactly their schematics, estimated wire loads
included. They are schematic copies, not layouts, and the row's figure
stands for int1 on its layout loaded by schematic neighbours.

A first fix copied the neighbours into the deck by hand in kit devices. The
copies left out the wire estimates (0.14% to 0.18% on A1) and went out of
step as soon as int2 took its estimate between its nodes, so they were
replaced by the generated file.

## Results

All runs are from 2026-12-22. Each entry gives the chosen code and
gain_error_pct.

| Run | int1 | Neighbours | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `signoff sim signoff/int1.toml trim --schematic`, previous deck | schematic | cells by name | 15, +0.28% | 7, -0.14% | 26, -0.56% |
| `signoff sim signoff/int1.toml trim`, previous deck | extracted | cells by name | 13, -0.12% | 5, -0.20% | 23, +0.05% |
| `signoff run signoff/int1.toml`, hand copies | extracted | kit copies, no estimates | 13, +0.04% | 5, -0.02% | 23, +0.19% |
| `signoff sim signoff/int1.toml trim`, generated copies, int2 with its 0.49 pF estimate | extracted | schematic copies | 13, -0.08% | 5, -0.15% | 23, +0.08% |

The layout lowers A1 at code 0 by 4.6% to 5.0%, and the trim takes this up
two or three codes lower at every corner. The codes of the last row are
those that calibration found in the CI run of commit 2e60022.
