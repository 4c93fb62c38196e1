# Conversion start

Conversion used to start on the edge that loaded the code, with both
integrators still holding what the last calibration trial left in them.
The headroom bench, which stepped the input to +0.9 FS four periods after
calibration, then read a run of 55 ones at every corner, with int2's node
falling to 0.52 V at ff_hot and int1's output cascode and the comparator's
input followers out of saturation (headroom note). The ideal loop in Python
does the same from those states, with runs of 40 to 127 ones, while from
zero states its longest run at +0.9 FS is 31.

The logic now holds both integrators in reset for two more periods after
the code is loaded, with every DAC on its dump node and the strobe held low,
and raises cal_done as it releases them. The code is still loaded 138
periods after the logic leaves reset, and cal_done rises 140 periods after
it (139.96 periods after rst_n in the modulator bench), inside the
specification's 160. With a preset code cal_done rises 35 periods after
the logic leaves reset.

The headroom bench now holds the input at +0.9 FS from the start, as a
sensor already near full scale would be. The input is isolated through
calibration, so conversion starts from the reset states with the input
present. Its bitstream then holds runs of 17 to 20 ones between single
zeros at every corner (signoff sim of the headroom bench, int1 extracted,
2026-12-23).
