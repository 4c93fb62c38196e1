# Headroom of the saturated devices

Every device that is meant to be saturated must keep at least 50 mV of vds
over the PSP model's own saturation voltage vdss at every corner, and the aim
is 100 mV. No static operating point holds the loop's states, so the headroom
bench (`benches/headroom.py`) takes the least vds - vdss over a whole-circuit
transient: the 1 us ramp, the 32-period wait, the whole calibration, and 64
periods at +0.9 FS. It prints headroom.min_margin_mv, the time that set it as
min_margin_time_us, and the device as a line of text, and writes every
device's least margin to headroom_devices.csv in its run folder.

## Devices and windows

The bench reads the netlists that ngspice is given (the cells and the level
above), walks the hierarchy from the core, and saves vds and vdss of every
kit MOS device that no rule below leaves out, so a new device is checked
without an edit. PSP gives both values in the device's own sense, positive
for PMOS too and whichever way round the extraction names drain and source
(checked on a one-device case deck, `tests/cases/headroom_one_device.sp`).
A negative vds is taken as a value read in the wrong sense and fails the
bench.

| Left out | Devices | Reason |
|---|---|---|
| logic level | every sg13_lv device, the kit's logic cells, the level shifters and switch drivers | they swing rail to rail |
| switches | every device whose gate is driven by a level shifter or switch driver (DAC switches, steering, input isolation, integrator reset and bank switches, reference precharge switches, comparator strobe and equaliser devices) | off or closed by design |
| comparator latch | ML1, ML2, MT1 to MT6, MH1, MH2, MU1, MU2 and the clamps MK1, MK2 | regenerate or switch by design, and a clamp is off until the losing node falls to it |
| triode | ref M14 (the copy of the input switch in Rref's branch), bias M6 (holds the start-up node low) | in triode by design |
| idle | ref M23 (precharge devices, drain open in conversion), bias M7 (start-up kick) | no current after reset |

Of 380 MOS devices, 105 are checked. The DAC switches break before they
make, so at ff_hot the DAC cell's output node runs up to its cascode's source
for up to 0.7 ns at each switch edge, within 1.5 ns of the logic's edge. The
dac_array devices are therefore left out for 2 ns after every edge of a DAC
control at the logic's output, 4.4% of the time after the wait. The charge
that such an edge costs is judged by the skew bench. The bench also fails
when the bitstream over the 64 periods holds only one value or its mean after
16 periods falls more than 0.15 FS below the input, so a dead or stuck
circuit gives no figure.

## Failures met

The first runs, on the second stage's netlists with int1 extracted, showed:

| Device | ss_cold | tt | ff_hot | Cause |
|---|---|---|---|---|
| ref M4, M5 (OTA sinks) | 23 mV | 34 mV | 65 mV | vbnc only 0.35 V over a cascode Vgs |
| ref M8 (mirror cascode) | 517 mV | 315 mV | -8 mV | the mirror M10, M11 at too little overdrive for vbpc |
| int1 output copies, calibration | 9 mV | 20 mV | 62 mV | kicks on vbnc_int, and a cascode gate that rose with temperature |
| int2 output copies, calibration | 1 mV | 14 mV | 56 mV | the same |
| int1 output cascodes, calibration | 394 mV | 247 mV | 34 mV | the same kicks |
| DAC1 P and N cascodes | | | -89 mV, -43 mV | switch edges, now left out as above |

The fixes, each checked in the run that follows it:

- The vbnc diode in the bias (M11) is 3u/15u instead of 3u/10u. vbnc rises
  by 0.11 V at ss_cold and 0.20 V at ff_hot, and the sinks keep 108 mV or
  more.
- The OTA mirror M10, M11 is 5u/10u instead of 10u/10u. Its larger Vsg puts
  d1 lower, so M8 keeps 386 mV at ff_hot. The reference loop's DC gain rose
  from 84 to 98 dB at tt, so the ref_loop sweep now starts at 1 Hz, where
  the loop's phase is still near zero.
- int1's reset line couples 7 fF into the output cascode gate vbnc_int in
  int1's layout. Each reset edge kicked vbnc_int by about 0.1 V for some
  tens of ns, and the copies and cascodes of both integrators lost that much
  headroom at every edge. A 3 pF MIM capacitor in the bias now holds the
  gate.
- The cascode gate is one cascode Vgs over a foot q that carried the unit
  current in rppd, so q rose from 0.26 V at ss_cold to 0.45 V at ff_hot with
  the unit current. The copies need a higher q when cold, and int2's node,
  which sits above int1's output stack, is lowest when hot. The foot is now
  rppd and rhigh in series (125 and 24 squares), whose temperature
  coefficients hold q between 0.37 V at ss_cold and 0.44 V at ff_hot.
- int2's output cascodes are 40u/1u instead of 10u/1u, so their lower Vgs
  lifts int2's copies 45 mV above int1's under the shared gate. int2's
  output sits at the comparator's input, which leaves the room.

## Conversion after calibration

The first runs stepped the input to +0.9 FS four periods after calibration.
The loop then held 1 for 55 periods at every corner (bits 0000, then 55
ones, then 001), and the project's ideal loop in Python does the same from
the states that the last trial leaves (runs of 40 to 127 ones), while from
zero states its longest run is 31. In that excursion int2's node on one side
fell to 0.52 V at ff_hot, and int1's output cascode M15 (-2 mV at tt,
-102 mV at ff_hot) and the comparator's input followers MF1 and MF2 (-59 to
-105 mV) left saturation. The copy and cascode under int2's node need about
0.63 V with 50 mV each at ff_hot, so no cascode gate could hold both.

Two changes mended it. The logic now resets both integrators for two periods
after loading the code (conversion start note), and the bench holds the
input at +0.9 FS from the start, so conversion starts from zero states with
the input present. The comparator's clamp level is 1.4 V instead of about
1.3 V, because with the clamp at 1.3 V the followers kept only 50 mV at
ss_cold once the latch had decided. The comparator's new hold-latch
pull-ups MU1 and MU2 switch rail to rail and are left out with the latch.

## Results

Headroom bench, `signoff sim signoff/okesigma.toml headroom` on 2026-12-23,
int1 extracted and the other blocks as schematics:

| Corner | Code | min_margin_mv | Device | Next |
|---|---|---|---|---|
| tt | 13 | 99.3 | DAC1 N unit (dac_array M15) at 11.78 us | other DAC N units, 100.4 mV |
| ss_cold | 5 | 94.2 | DAC1 N unit (dac_array M15) at 11.78 us | other DAC N units, 95.2 mV |
| ff_hot | 23 | 79.0 | DAC1 N cascode (dac_array M16) at 3.97 us | int1's output cascode M15, 86.0 mV |

The row is met at every corner. The 100 mV aim is missed by the DAC N units
at tt and ss_cold, just as conversion starts, and by DAC1's N cascode and
int1's output cascodes at ff_hot, in the first trial. The bitstream holds
runs of 17 to 20 ones between single zeros, for a mean of +0.875 FS over the
48 periods after settling.

## Block benches after the changes

| Bench | ss_cold | tt | ff_hot |
|---|---|---|---|
| ref_loop phase margin | 73.4 deg | 74.4 deg | 74.9 deg |
| startup settle_us, 1 us ramp | 1.83 | 1.64 | 1.50 |
| startup wait_error_pct, 1 us ramp | 0.055% | 0.023% | 0.012% |
| noise (.noise estimate) | 47.3 uVrms | 51.2 uVrms | 57.4 uVrms |
| pulse_skew | -0.10 ns | -0.28 ns | -0.37 ns |
| comparator_delay, decisions | 16.5 ns, 0 | 12.9 ns, 0 | 10.3 ns, 0 |

All of them come from `signoff sim` runs of the same netlists (int1
extracted), one corner at a time, made before the rail gates and the revised
comparator were merged, so the skew and comparator rows are those of the
second stage's benches.
