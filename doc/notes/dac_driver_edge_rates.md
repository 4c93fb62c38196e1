# Driver edge rates

The first driver had 2 um output devices, and its 0.1 ns edges coupled 20 to
70 uA spikes into the outputs through the switch overlap and channel
capacitance, so the half-height crossing jumped or was not found. Very slow
break edges (3 to 4 um long devices) failed the other way, because both
switches then sat fully on and the current stayed at half height for up to a
nanosecond. The make devices are now 0.4 to 0.8 um wide at minimum length and
the break devices 0.3/1.5 um. While the block was designed, on its own
bench, the PMOS gates crossed at 0.2 to 0.8 V and the NMOS gates at 2.1 to
2.9 V, ps moved less than 0.1 V and ns less than 20 mV.

## In the skew bench

Runs of the skew bench on 2026-12-22 (schematic, with the level shifters,
the real DAC array and int1's extraction) disagree on the NMOS side. The
PMOS gate pair crosses at 0.84 V at tt (25% of vdda), as intended, but
the NMOS gate pair crosses at 1.05 V at tt, 1.60 V at ss_cold, 1.03 V at
ff_hot and 0.72 V at tt with a 3.0 V supply, below the NMOS switch's
turn-on near 1.57 V. Both NMOS switches are then off for about 0.1 ns at
each change, because the shifter's falling output leads its rising one by
about 0.6 ns. pulse_skew is met at every corner and crossing with this
driver (-0.383 ns worst), so the driver is unchanged, and the short break
is listed under known issues in the README.
