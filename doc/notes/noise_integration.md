# Integrated noise from ngspice

For this circuit the inoise_total vector of ngspice's integrated-noise plot
read 7.7 mVrms, while integrating the inoise_spectrum vector of the same run
from 1 Hz to 50 kHz gives about 61 uVrms. The spectrum itself is smooth and
plausible (17.7 uV/rtHz at 1 Hz and 188 nV/rtHz white). The noise bench
therefore integrates the input-referred spectrum itself with integ() and adds
the white density from the last point up to 50 kHz. The per-device totals of
the integrated plot are printed only as relative shares.

The figures here come from ngspice runs of the schematic netlists (no layout, no model) made while the block was designed, not from a sign-off run.
