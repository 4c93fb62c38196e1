# int2 wiring estimate after int1's extraction

Both integrators run on one bank code, so their gains track only if the
part of each integrating capacitance that the bank does not trim is the same
share in both. Once int1 ran as its extraction, its A1 at code 0 fell 5.0%
(0.1705 to 0.1623 at tt in the trim bench, schematic against extraction of
2026-12-22), so calibration picked two codes lower, 13 instead of 15. int2,
still a schematic with 20 fF node estimates, lost those two codes of bank
capacitance with nothing to make up for it, and its gain rose. The CI run of
2026-12-22 on commit fc02981 read int2 at +1.87% (tt), +2.38% (ss_cold) and
+1.59% (ff_hot), and one mismatch sample at +3.44%, outside the 3% of
int2_gain_mismatch.

int2 is int1 at a quarter of gm, so it now carries a quarter of what the
extraction adds to int1, as an estimate between its nodes. A capacitor
between the nodes counts twice in the differential half circuit, so the
estimate is 0.49 pF. A first try with 0.98 pF, which missed that factor,
moved int2 by 7.2% instead of 3.6% (-5.3% at tt).

Calibration runs of the crossings configuration at the sign-off corners
(`signoff sim signoff/crossings/crossings.toml calibration`, 2026-12-22)
then give:

| Corner | Code | int1 | int2 |
|---|---|---|---|
| tt | 13 | -0.09% | -1.87% |
| ss_cold | 5 | -0.16% | -1.76% |
| ff_hot | 23 | +0.07% | -1.79% |

int2 now sits 1.8% low at every corner, about where the first cut put it
on the schematic of both integrators. The 5.0% fall of A1 held more than
int1's capacitance, so this estimate was too large. The note on int2's gain
offset from int1 gives the cause and the 0.43 pF that replaced it. The
estimate goes once int2 is drawn and extracted.
