# Skew bench start

With the larger DAC units the skew deck's direct operating point failed at
ff_hot and at 1.08 V logic with 3.6 V analog, so the pulse_skew rows were
not measured there. The deck now starts as the chip does: vdda ramps in
1 us with the reference precharge on, the precharge is released at the end
of the ramp, and the pulses start 4 us later. Each run then costs about
4.5 us of transient.

The first runs of that deck failed at ss_cold. DAC1 carried 17.3 uA against
its 22.3 uA, below the bench's 20 uA guard, because the bias and with it the
reference OTA were still settling 3.3 us after the ramp. With the faster bias
(bias start-up note) every corner passes the guard.

Results of `signoff sim signoff/okesigma.toml skew` on 2026-12-22, schematic:

| Corner | pulse_skew_ns | At 3.6 V with 1.08 V logic |
|---|---|---|
| tt | -0.28 | -0.03 |
| ss_cold | -0.10 | -0.00 |
| ff_hot | -0.37 | -0.10 |

ff_hot stays within 0.03 ns of the 0.4 ns limit.
