# d_cosim path case

ngspice lowers the case of a model's string parameters, so a d_cosim whose
compiled logic lies under a folder with capital letters cannot open it. It
then only warns ("Unable to open input file", "mismatched XSPICE/co-simulator
input counts: 9/0") and runs the whole transient with the logic dead: no
strobe, no DAC pulse and cal_done low. Three zero-input records run from such
a folder read no loaded code at their end and failed on that check, after
50 minutes each.

The bench helper now copies the compiled logic into each run folder and
names it there without a path, so the project's own path no longer matters,
and it fails a run on either warning, so a dead logic cannot pass for a quiet
loop.
