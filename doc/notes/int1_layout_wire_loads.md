# Estimated wire loads and LVS

While int1 was drawn, its schematic still carried the estimated wiring as
ideal capacitors (Cw1 to Cw14 and CwB1 to CwB8, 282 fF in all). Signoff's LVS
refuses ideal elements, so LVS on signoff/int1.toml failed with "the
schematic holds ideal elements". The estimates have since left
xschem/int1.sch, and the layout matches the schematic in all 43 devices and
32 nets, once the parallel units are merged and the shorted dummies dropped.

The extracted netlist holds 7.49 pF of wiring in place of the estimates. The
largest parts are xp and xn to vss (1.53 pF and 1.34 pF) and vbp to vdda
(1.21 pF). About 1 pF of each of these is gate area, because the kit's Magic
rules give poly over a channel the same area capacitance to substrate as
field poly (34 fF on a 17 um by 20 um finger), on top of the gate charge in
the transistor model. The bank's lines under the plates add 141 fF from s4
to xp and 66 fF from s3 to xp. Bit 4 holds 32 units and bit 3 holds 16, half
of them in each orientation, and a 17.5 um unit is 462 fF at tt (area and
fringe from the kit's cap_cmim model), so the lines make the two upper bits
0.95% and 0.90% heavier.

The figures here come from `signoff run signoff/int1.toml --only drc,lvs,pex,faults` on build/layout/int1.gds and from a copy of that configuration run before the estimates left the schematic, not from a sign-off run.
