# int2 gain offset from int1

int2 is int1 at a quarter of the width, so on one bank code its integrating
capacitance must be a quarter of int1's and its gm a quarter of int1's. After
int1 ran as its extraction, int2 still read about 1.8% below int1 at every
corner (-1.87%, -1.76% and -1.79% at tt, ss_cold and ff_hot, against -0.09%,
-0.16% and +0.07% for int1).

## Cause

The gain deck's .ac at a fixed code was run with the int1 extraction and with
int1's schematic, and with voltage probes on both integrators' nodes, so that
each node's capacitance (the imaginary part of its admittance) and each
output gm could be read apart. Ammeters between each node and the blocks on
it split the capacitance by block. At code 13 and tt, per side in
differential mode:

| Part | int1 | int2 | a quarter of int1 |
|---|---|---|---|
| the integrator itself, extracted int1 | 104.67 pF | 26.42 pF | 26.17 pF |
| the integrator itself, schematic int1 | 101.24 pF | | 25.31 pF |
| neighbours on the node | 0.13 pF (input, DAC1 switch) | 0.31 pF (int1's output and the steering, DAC2 and calibration switches) | 0.03 pF |
| diode gm | 170.6 uS at 22.94 uA | 42.27 uS at 5.71 uA | 42.64 uS |

Four things made int2 heavy or weak against a quarter of int1:

- The estimate between int2's nodes (0.49 pF, counted twice) was taken from
  the 5.0% that A1 fell at code 0 once int1 was extracted. The extraction adds
  3.2 to 3.4 pF a side to int1's own nodes, which is 4.1% at code 0. The rest
  of the 5.0% is the gain deck's int1 output current, which falls by the
  share that int1's larger extracted output capacitance takes at int2's node.
  The estimate was 0.12 pF a side too large.
- int1's output stage and the steering switches put 0.29 pF a side on int2's
  node, where int1's own neighbours put 0.13 pF on its node. Nothing in int2
  made up for the 0.26 pF difference.
- int2 kept 20 fF node estimates to vss on xp and xn in two places (0.04 pF
  a side), on top of the estimate between the nodes.
- int2's mirror devices had five fingers of 8.5 um against int1's 17 um.
  The narrow fingers needed 2 mV more vgs, so gm/I was 0.5% lower. Three
  fingers of 14 um give int1's vgs within 0.1 mV.

The wider bank switches of int2 (half of int1's width, not a quarter) and the
reset switch add only 0.015 pF a side.

## Fix

In int2's schematic:

- The mirror devices M1 to M4, M10 and M12 have three fingers.
- The estimate between the nodes is 0.43 pF, a quarter of the 3.4 pF a side
  that the extraction adds at code 13, counted twice. The node estimates to
  vss on xp and xn are removed, because the extraction that the estimate
  scales already holds int1's wiring. Note that the extraction also counts
  int1's gate poly as poly-to-substrate capacitance, so part of the estimate
  copies that.
- The fixed bank part keeps 25 halves on each side at 8.66 um instead of
  8.73 um, 1.6% less MIM, which takes off 0.18 pF a side for int1's output
  and the steering on int2's node.

## Results

Gain deck at the codes that calibration found before the fix, with the int1
extraction and int2's schematic (scratch runs of bench.gain_deck):

| Corner | Code | int1 after | int2 before | int2 after |
|---|---|---|---|---|
| tt | 13 | -0.11% | -1.87% | -0.01% |
| ss_cold | 5 | -0.18% | -1.76% | +0.33% |
| ff_hot | 23 | +0.06% | -1.79% | -0.13% |

The calibration bench of the crossings configuration at tt
(`signoff sim signoff/crossings/crossings.toml calibration --corner tt`)
then found code 13 and read int1 at -0.11% and int2 at -0.01%.

The headroom work that followed raised the integrators' output cascode gate
at ss_cold and tt and widened int2's output cascodes (note on the headroom
of the saturated devices). The copies' higher drains raise both gains a
little, and int2 keeps tracking int1:

| Corner | Code | int1 | int2 | Run |
|---|---|---|---|---|
| tt | 13 | +0.30% | +0.37% | calibration bench of the crossings configuration |
| ss_cold | 5 | +0.41% | +0.70% | gain deck at the fixed code |
| ff_hot | 23 | +0.00% | +0.21% | gain deck at the fixed code |

Note that the gain deck takes int1's output current through ammeters after
int1's output capacitance and the steering, which int2 integrates too, so A1
reads about 1.1% under gm1·T/C1 (0.12487 against 0.1262 at tt). int2, centred
on the design value, therefore sits about 1% under int1's own gm1·T/C1 at the
same code.
