# Port pins on short trunks

Every port is labelled at the top end of its Metal4 trunk, and the label
was first drawn 1 um tall. A trunk whose net has a single track (rst, vbnc,
vbpc, code0 to code4, half) was only 0.6 um long. Magic resized those nine
labels, but five of their pin shapes still reached past the metal, and
KLayout's deck reported five Pin.f_M4 violations (Metal4 must enclose its
pin). Every trunk is now drawn 2 um long at least, so the label lies inside
it.

The figures here come from `signoff run ... --only drc` on build/layout/int1.gds while the layout was drawn, with a copy of signoff/int1.toml, not from a sign-off run.
