# Comparator hold latch stress

The hold latch on vddd used to take its pull-ups MQ1 and MQ3 through the hv
PMOS cut-offs MC1 and MC2, whose gates swing from 0 to vdda. When a cut-off
turned off while its keeper was already off, the node between them
(h_up or hn_up) floated, and the gate edge kicked it about 0.4 V above
vddd. The lv keeper then saw that node against a drain at 0 V. The comparator
bench read an excess over vddd of 0.30 V at tt, 0.34 V at ss_cold and 0.38 V
at ss_cold with 3.6 V and 1.32 V (1.70 V across MQ1 and MQ3), against the
0.1 V that the design allows.

The cut-offs are gone, so no node floats next to a thin-oxide device. The
keepers sit on vddd, and each side of the latch is now set from both ends:
MH2 pulls hold down while the hv NMOS MU1, drain on vddd and gate on y_lost,
pulls hold_n up (MH1 and MU2 for the other decision). A source follower with
its drain on vddd cannot lift hold_n above the supply, and with vdda on the
gates the hv devices overpower the narrow keepers, which are only 0.3 um
wide. The fight lasts until the latch flips (26 uA against 12 uA at
ss_cold, 36 uA against 24 uA at ff_hot).

| Run | Comparator lv devices | Level shifters |
|---|---|---|
| tt | 0.031 V | 0.049 V |
| tt, 3.6 V and 1.32 V | 0.031 V | 0.035 V |
| ss_cold | 0.038 V | 0.093 V |
| ss_cold, 3.6 V and 1.32 V | 0.032 V | 0.069 V |
| ff_hot (3.6 V and 1.32 V) | 0.031 V | 0.030 V |

The level shifters' input inverter (XM1) now sets the figure. Its input is
kicked by the gate of the shifter's hv pull-down, so its margin is smallest
at ss_cold with 1.08 V logic, where 0.093 V is close to the limit.

The figures are the bench's lv_excess_v from `signoff sim` of the comparator
bench on the schematic, on 2026-12-23.
