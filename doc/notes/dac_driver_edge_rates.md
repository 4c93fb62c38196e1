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

The driver was sized to make before it breaks, with a strong device that
pulls the new gate fast and a long one that releases the old gate slowly.
Runs of the skew bench (schematic, with the level shifters, the real DAC
array and int1's extraction) show that both switch pairs break before they
make instead.

The PMOS gate pair crosses at 0.84 V at tt (25% of vdda). With p1 at 1.68 V,
a PMOS switch conducts only below about 0.5 to 0.6 V, so both are off at the
crossing. The deck that `signoff sim` wrote for the skew bench at tt was run
again by hand on 2026-12-23, with the switch gates, p1 and the drain
currents of the PMOS up and dump switches saved as well. Both edges of the
up pulse gave the same figures:

| Quantity | Value |
|---|---|
| gate crossing | 0.835 V |
| both PMOS switches at the crossing | 0.39 uA of the cell's 24.3 uA |
| gate of the breaking switch at 10% of the cell current | 0.58 V |
| gate of the making switch at 10% of the cell current | 0.92 V, with p1 at 1.90 V |
| time with both under 10% of the cell current | 0.085 ns |
| time with both under half of the cell current | 0.27 ns |
| p1 during the break | 1.67 V rising to 1.91 V |
| peak current of the making switch | 44 uA |

The NMOS gate pair crosses at 1.05 V at tt, 1.60 V at ss_cold, 1.03 V at
ff_hot and 0.72 V at tt with a 3.0 V supply (skew bench runs on 2026-12-22),
below the NMOS switch's turn-on near 1.57 V. Both NMOS switches are then off
for about 0.1 ns at each change, because the shifter's falling output leads
its rising one by about 0.6 ns.

pulse_skew is met at every corner and crossing with this driver (-0.383 ns
worst, and -0.2805 ns at tt in the run above), so the driver is unchanged.
Both breaks are listed under known issues in the README.
