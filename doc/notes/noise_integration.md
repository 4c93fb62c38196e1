# Integrated noise from ngspice

An early noise run seemed to show ngspice's inoise_total at 7.7 mVrms
against about 61 uVrms from integrating inoise_spectrum by hand, and the
bench then integrated the spectrum itself. That difference did not come back
in later runs. ngspice integrates between frequency points as a power law,
which is exact for 1/f and white noise. In a tt run of the noise deck on
2026-12-22 (schematic), inoise_total of the front end read 48.57 uV, and a
power-law integration of the written inoise_spectrum from 1 Hz to 50 kHz
gave 48.01 uV (trapezoidal 48.02 uV), 1.2% lower. The bench keeps ngspice's
larger figure.

The noise bench therefore takes inoise_total and onoise_total directly. Its
decade grid starts 0.24% below 1 Hz, so that the last point falls exactly on
50 kHz (the bench prints front_top_hz to show it). Each device's integrated
total is printed in the log with print all, so the shares can be read from
every run.
