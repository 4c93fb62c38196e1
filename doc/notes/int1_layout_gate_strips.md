# Joined gate strips of the kit generator

The first drawing of int1 made every transistor with the kit's Magic
generator and conn_gates 1, which joins the gate contacts of all fingers in
one strip across the top of the device. KLayout's deck found 478 M2.b
violations (Metal2 space 0.21 um) in it, because the joined Metal2 strip
lies 0.15 um above the top of every source and drain column. With
conn_gates 0 the generator ends each finger's own strip 0.2 um short of the
columns, so layout/int1.tcl now keeps one strip per finger and takes each
finger's gate up to its track on a Metal2 stub of its own. The deck then
found no violation.

The figures here come from `signoff run ... --only drc` on build/layout/int1.gds while the layout was drawn, with a copy of signoff/int1.toml, not from a sign-off run.
