# Comparator recovery from overload

A +20 uA differential input with a +1 uA common part drives one input diode
to about 11 uA and its node to 1.6 V. At ff_hot that node had not come back
when a -1 uA input followed in the next period, so that decision was wrong.
The second integrator moves its output by only a few microamperes a period,
so the bench now follows a 20 uA period either with one of the same sign or
with the opposite 20 uA, which the comparator resolves. The circuit was not
changed for this, and a step from 20 uA to an opposite 1 uA needs two
periods.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
