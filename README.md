# okesigma

okesigma is a self-calibrating, second-order, current-mode continuous-time
sigma-delta modulator on IHP SG13G2 for sensor front ends. It samples at
12.8 MHz with an oversampling ratio of 128, so the signal band is 50 kHz,
and it targets 70 dB peak SNDR. Two fully differential cascode
current-mirror integrators (gain gm/(sC)) form a cascade of integrators
with distributed feedback from a return-to-zero current DAC, whose pulse runs
from T/4 to 3T/4. Both integrators carry a 5-bit cap_cmim bank on one shared
code, which a SAR calibration sets after reset so that gm/(C fs) meets its
design value of 1/8 at every corner.

```
            Rin 40k          int1                        int2
 inp ----/\/\/--+--x1--[gm1/sC1]-->steer--+--x2--[gm2/sC2]--> comparator --> logic --> bs
 inn ----/\/\/--+   |   with bank         |   |  with bank        ^ strobe      |
                    |                     |   |                  |              |
              DAC1 (32 units)       DAC2 (6) + cal cell (6)      +--------------+
                    ^                     ^                                     |
                    +------ RZ pulse T/4..3T/4, up / dn / dump <----------------+
 bias (constant gm, 91 uA distribution)   ref (OTA forces vref across Rref)   unit array
```

The analog section runs from vdda (3.0 to 3.6 V, sg13_hv devices) and the
logic from vddd (1.08 to 1.32 V, sg13g2_stdcell), from -40 to 125 C. Every
leaf block is an xschem schematic in `xschem/`, the level above is
`spice/okesigma.spice`, and the logic in `rtl/` runs inside the transistor
benches through ngspice's d_cosim with Icarus. The first integrator with its
bank is drawn by one Magic Tcl script, `layout/int1.tcl`, and every bench
simulates int1 from its extraction (doc/int1_layout.png).

Besides the supplies vdda, vddd and vss, the analog core (`okesigma` in
`spice/okesigma.spice`) has the pins below; its other ports connect to the
logic. The logic (`okesigma_logic` in `rtl/okesigma_logic.sv`)
takes clk, rst_n, cal_en and code_in from outside and gives bs, frame and
cal_done.

| Pin | Direction | Use |
|---|---|---|
| inp, inn | input | differential input, full scale 1.0 V peak differential. Each enters one of int1's input nodes through a 40 kOhm rppd resistor (nominal; it moves with the resistor corner) and an isolation switch. Drive inp and inn with their common mode at vcm. |
| vcm | output | the common mode of int1's input nodes, from a replica inside int1; its level moves with the corner. It is rated for at most 1 uA of load, a design value that no bench has checked. |
| vref | input | 1.2 V reference, into a gate of the reference OTA (high impedance) |

For every 10 mV that the driver's common mode sits off vcm, about 0.25 uA
(10 mV over the nominal 40 kOhm) flows into each of int1's input nodes,
which moves int1's operating point and so its gain. Calibration runs with
the input isolated and does not remove that error, so take the driver's
common mode from vcm, for instance as the target of its common-mode loop,
not from a fixed voltage. No tolerance is given, because no bench offsets
the common mode or loads vcm: every bench that drives inp and inn takes
the common mode from vcm through an ideal unity buffer. The 40 kOhm is
the input resistors' schematic value and full scale is the
specification's; no figure in the pin table or this paragraph comes from a run.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of
commit 74905cf on 2026-12-22, whose `signoff run` ended SIGNOFF OPEN for
okesigma and SIGNOFF PASS for int1. int1 runs as its extracted layout
(capacitance only, parallel units merged) in every bench, and the other
blocks as schematics with junction areas and estimated wire loads. Nothing
comes from a model yet. The corners are tt (3.3 V, 1.2 V, 27 C), ss_cold
(3.0 V, 1.08 V, -40 C, slow resistors and capacitors) and ff_hot (3.6 V,
1.32 V, 125 C, fast resistors and capacitors). Mismatch rows use five
fixed-seed samples at tt.

| Row | Limit | Result | Status |
|---|---|---|---|
| function_typical | track error at most 0.04 FS | 0 FS at tt (code 13) | met |
| function | track error at most 0.04 FS | 0, 0.0078 and 0.0078 FS at tt, ss_cold, ff_hot (codes 13, 5, 23) | met |
| cal_time | at most 160 periods | 137.96 periods at every corner and sample | met |
| bitstream_pos, bitstream_neg | within 0.04 FS | 0.0078 FS worst in size (ff_hot at +0.5 FS, ss_cold at -0.5 FS) | met |
| bitstream_pos_mismatch, bitstream_neg_mismatch | within 0.04 FS | -0.0078 to +0.0078 FS (codes 13, 13, 12, 12, 13) | met |
| int1_gain | within 3% | -0.09% tt, -0.16% ss_cold, +0.07% ff_hot | met |
| int1_gain_mismatch | within 3% | -0.28% to +0.72% | met |
| int2_gain | within 3% | -1.87% tt, -1.76% ss_cold, -1.79% ff_hot | met |
| int2_gain_mismatch | within 3% | -2.52% to -1.03% | met |
| int1_gain_stretch, int2_gain_stretch | within 1.5% | int2 is -1.76% to -1.87% | stretch, int2 missed |
| noise (.noise estimate) | at most 60 uVrms | 51.1 tt, 47.3 ss_cold, 57.2 ff_hot (aim 50) | met |
| power | at most 2.4 mW | 1.66 mW at tt (1.59 vdda, 0.004 vddd cells, 0.064 logic estimate from OpenSTA) | met |
| ref_stability (double injection) | at least 60 deg | 72.6 deg worst (ss_cold), up to 74.3 | met |
| startup | at most 10 us | 1.84 us worst (ss_cold, 1 us ramp) | met |
| startup_mismatch | at most 10 us | 1.66 us worst | met |
| int1_trimmed_gain (int1 configuration; int1 extracted, neighbours schematic copies) | within 3% | -0.15% to +0.08% (codes 13, 5, 23) | met |
| int1 DRC and LVS | zero errors, match | clean, match; 199,405 um2 | met |
| startup_wait (project) | at most 0.1% | 0.022% tt, 0.053% ss_cold, 0.012% ff_hot | met |
| pulse_skew (project) | within 0.4 ns | -0.28 tt, -0.10 ss_cold, -0.37 ff_hot ns | met |
| pulse_skew_crossing (project) | within 0.4 ns | -0.10 ns worst (ff_hot, 3.6 V with 1.08 V logic) | met |
| comparator_decisions (project) | 0 | 0 at every corner, with int2 as its load | met |
| comparator_delay (project) | at most 19.5 ns | 10.3 to 16.5 ns | met |
| modulator_iterations (project) | at most 990 | 868 to 907 iterations a period | met |
| sndr, thd, model_agreement | | the model is not written yet | open |
| logic_bench, logic_reset, flow rows | | not signoff benches yet | open |

Since that run the decision path, the comparator, int2, the bias and the
reference changed (design notes in doc/notes/). The rows added since, and
the changed rows measured so far, come from `signoff sim` runs on the
schematic (int1 extracted) on 2026-12-23, except the last two rows, which
come from the CI run named in them:

| Row | Limit | Result | Status |
|---|---|---|---|
| comparator_delay (project), from the clock edge to the capture flop's D plus its setup | at most 19.5 ns | 13.49 tt, 17.35 ss_cold, 10.86 ff_hot ns (spare 6.11, 2.27, 8.72 ns) | met |
| comparator_decisions (project) | 0 | 0 at every corner | met |
| comparator_lv_stress, comparator_lv_stress_supplies (project) | at most 0.1 V | 0.049 tt, 0.090 ss_cold, 0.039 ff_hot V; 0.093 V at 3.6 V and 1.32 V | met |
| pulse_isi, pulse_isi_crossing (project) | within 0.05 ns | 0.009 ns worst at the corners, 0.016 at 3.6 V and 1.08 V | met |
| pulse_skew (project) | within 0.4 ns | -0.32 tt, -0.16 ss_cold, -0.384 ff_hot ns | met |
| headroom (project) | at least 50 mV | 99.3 tt, 94.2 ss_cold, 79.0 ff_hot mV | met |
| modulator rows, CI run of commit e33d0d9 on a clean clone (2026-12-23) | | codes 13, 5, 23; track error 0.0078, 0, 0.0078 FS; cal_time 139.96 periods; int1_gain +0.30%, +0.41%, -0.00%; int2_gain +0.37%, +0.70%, +0.21% (tt, ss_cold, ff_hot); power 1.71 mW at tt | met |
| modulator_iterations (project), same run | at most 990 | 1,150 to 1,177 iterations a period with breakpoints 0.5 ns apart | missed, open |

The bitstream mean is taken over 256 periods, so it moves in steps of
0.0078 FS. At the crossings of the specification's ranges, outside CI,
noise misses at the two crossings that put 125 C together with slow
resistors (61.3 and 61.7 uVrms, doc/crossings.md), and is listed in
`signoff/pending` with three recorded attempts. Apart from the
table, calibration also runs in Icarus against a behavioural plant in
`tb/tb_calibration.sv`, and the ideal loop in Python, an equation model and
not the real-number model of the specification, gives 84.2 dB SNDR at
-6 dBFS (doc/ideal_loop_spectrum.png, made by `doc/plot_spectrum.py`).
doc/modulator_tt.png, made by `doc/plot_modulator.py` (`make plots`) from the tt
modulator run of that CI run, shows calibration ending at 137.96 periods and
the bitstream mean settling on +0.5 and then -0.5 FS. The
open rows and their reasons are listed in `signoff/pending`.

## Known issues

These were found in runs and left as they are. Every row that they touch
is met, except where a bullet says otherwise:

- Both switch pairs of the DAC driver break before they make, which the
  driver's sizing did not mean. The NMOS switch gates cross at 0.72 to
  1.60 V, below the switch's turn-on, so both NMOS switches are off for
  about 0.1 ns at each change. The PMOS switch gates cross at 0.84 V at tt,
  while a PMOS switch conducts only below about 0.5 to 0.6 V, so both carry
  under 10% of the cell current for about 0.09 ns and p1 rises by 0.24 V
  (skew bench runs on the schematic, driver edge-rate note).
- The level shifter's pull-downs carry only 1.3 times the PMOS current at
  1.08 V gate drive (0.97 at DC at ss_cold with 3.6 V analog), and the
  shifter switches in every run through its cross-coupled pair (DC runs of
  the shifter's devices and the skew bench, schematic, 2026-12-22).
- With breakpoints 1 ns apart, whole-circuit transients stopped with
  "timestep too small" on some nearly balanced decisions, 7 to 11 ns after
  a strobe rise: the tone and zero-input records of `make tone` at tt and
  ff_hot, and the modulator bench at ff_hot (54.148 us) and at tt sample 4
  (41.964 us). Every whole-circuit run now has breakpoints 0.5 ns apart,
  at about 18% more Newton iterations a period, so modulator_iterations
  is missed and open (doc/tone.md, note Stops on nearly balanced
  decisions, `signoff/pending`). The tone records were not run again with
  the new spacing.
- The comparator's offset, mean plus three sigma, is 82 nA against the
  plan's 60 nA share, which moves the integrator gains by about 1.4%
  against a budget of about 3.3% (comparator bench over mismatch,
  schematic, 2026-12-23). Its spare before the capture edge for a 50 nA
  input is 6.11 ns at tt, 2.27 ns at ss_cold and 8.72 ns at ff_hot, below
  the 5 ns aim at ss_cold, and its thin-oxide excess is 0.090 V at
  ss_cold against the 0.1 V limit (same runs).
- pulse_skew reads -0.32 ns at tt, -0.16 at ss_cold and -0.384 at ff_hot,
  outside the ±0.2 ns aim, with -0.398 ns at the ff_slow_passives crossing,
  because the level shifter rises slowly and the driver breaks before it
  makes; the charge difference after a change of decision (pulse_isi)
  stays within 0.016 ns (skew bench, schematic, 2026-12-23).
- headroom's least margin is 99.3 mV at tt, 94.2 at ss_cold and 79.0 at
  ff_hot, met against 50 mV and below the 100 mV aim at ss_cold and ff_hot
  (headroom bench, schematic, 2026-12-23).
- The startup bench's vr term compares vr with vref, so the reference
  OTA's offset counts as settling error (up to 0.2% over mismatch at the
  1 ms ramp; startup_wait has no mismatch row).
- Magic's extraction counts int1's gate poly over the channel as
  poly-to-substrate capacitance as well, about 1 pF each on xp, xn and
  vbp. The bank's lines under the plates make each of its two upper bits
  about 0.9% heavier. No LEF is made for int1.
- The noise aim of 50 uVrms is missed at tt and ff_hot, and pulse_skew
  sits 0.016 ns inside its 0.4 ns limit at ff_hot and 0.002 ns inside it at
  the ff_slow_passives crossing (skew bench, schematic, 2026-12-23).

## Set-up

You need the tools of this machine (ngspice 45, xschem, Magic, KLayout,
Icarus Verilog, Yosys with read_slang, OpenSTA), Python 3 with numpy and
pytest, and the IHP SG13G2 PDK in `$PDK_ROOT`. `signoff` is a tool that the
project needs: it judges every figure against the specification, and only a
run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list in `signoff/pending`.

Build the netlists, the logic and the int1 layout, then run the sign-off:

    make signoff

Build everything, run the tests, then the sign-off (this is what CI runs):

    make check

The crossings of the specification's ranges run outside CI with `make
crossings`. Their results, misses included, are in doc/crossings.md.

The long transistor records run outside CI: `make tone` (a -6 dBFS tone
over 4,096 periods and an input of exactly 0 over 1,024 periods at the
three corners, and the tone at tt with reltol 1e-4), with the sign-off's
breakpoints 0.5 ns apart. Each record takes 3 to 6 hours
on one thread; their results are in doc/tone.md.

The DAC rails' window delay and gates are kit cells (`rtl/okesigma_rails.sv`
for synthesis), and the transistor benches simulate them as those cells from
`spice/okesigma_rails.spice`, inside the core between the logic's outputs
and the level shifters, so their hazards are in every whole-circuit run.

## Bench run times

Times of one run on one thread in the CI run above, with eight modulator
runs and the block benches sharing the 8 cores. Points and iterations are
per modulator period over the whole run, from `rusage all`.

| Bench | Runs in a sign-off | Time of one run | Points a period | Iterations a period |
|---|---|---|---|---|
| modulator (ramp, calibration, 288 periods at +0.5 and -0.5 FS, then the gain .ac and power) | 8 | 27 to 28 min of transient | 272 to 283 | 868 to 907 |
| the first cut's modulator, for comparison | 8 | 64 to 67 min | about 364 in the wait, 634 in calibration | about 1,300 in the wait, 2,400 in calibration |
| skew | 6 | about 3 min | | |
| noise, ref_loop, startup, comparator, trim | 3 to 16 | under 1 min | | |

With breakpoints 0.5 ns apart, the whole of `.ci/run` on a clean clone of
commit e33d0d9 took 42 minutes and 295 CPU-minutes, ending SIGNOFF OPEN
with int1 SIGNOFF PASS. Before that change it took 34 minutes and 259 CPU-minutes (its user time),
against 45 minutes and an aim of 200 CPU-minutes, which is missed. Earlier
runs with the same modulator deck took 29 minutes and 221 CPU-minutes
(commit 2e60022) and 37 minutes and 277 CPU-minutes (commit 0000083).
The whole-circuit transients run Gear at reltol 1e-3 with KLU, trtol 7, a
10 ns maximum step and breakpoints 0.5 ns apart while the comparator
decides. Breakpoints 1 ns apart (the figures above) took away most
"timestep too small" stops but left some on nearly balanced decisions; the
0.5 ns spacing costs about 18% more Newton iterations a period, which
misses the modulator_iterations row (note Stops on nearly balanced
decisions, doc/notes/modulator_timestep.md and doc/notes/sim_speed.md).

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one block a file |
| spice/ | the analog core above the leaves |
| rtl/ | the logic and its d_cosim wrapper |
| python/okesigma/ | loop coefficients, ideal loop, spectrum and SNDR, bench support |
| benches/ | ngspice decks and command-bench scripts |
| tb/ | SystemVerilog testbenches |
| signoff/ | configuration, copy of the locked limits, pending list |
| tests/ | pytest, cases/ and faults/ |
| layout/ | the Magic Tcl script that draws int1 |
| doc/ | design review table, crossings, design notes and plots |
