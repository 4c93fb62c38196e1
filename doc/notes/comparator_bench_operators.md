# Comparisons in ngspice control blocks

The first comparator bench reported every decision wrong. In an ngspice
control block, "let bit = out_early > half_d" is read as output redirection,
so it wrote a file named half_d and set bit to the sampled voltage. The
comparator and skew decks now compare with gt, lt, ge, le, eq and ne.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
