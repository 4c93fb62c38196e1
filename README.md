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
 bias (constant gm, 20 uA distribution)   ref (OTA forces vref across Rref)   unit array
```

The analog section runs from vdda (3.0 to 3.6 V, sg13_hv devices) and the
logic from vddd (1.08 to 1.32 V, sg13g2_stdcell), from -40 to 125 C. Every
leaf block is an xschem schematic in `xschem/`, the level above is
`spice/okesigma.spice`, and the logic in `rtl/` runs inside the transistor
benches through ngspice's d_cosim with Icarus.

## Results

Every figure below is from the schematic (xschem leaves with junction areas
and estimated wire loads), from one run of `.ci/run` on a clean clone on
2026-12-22, whose `signoff run` ended SIGNOFF OPEN. The corners are tt
(3.3 V, 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, -40 C, slow resistors and
capacitors) and ff_hot (3.6 V, 1.32 V, 125 C, fast resistors and
capacitors). Mismatch rows use five fixed-seed samples at tt. Nothing here
comes from a model or a drawn layout yet.

| Row | Limit | Result | Status |
|---|---|---|---|
| function_typical | track error at most 0.04 FS | 0.0078 FS at tt (code 19) | met |
| function | track error at most 0.04 FS | 0.0078 FS at tt, ss_cold and ff_hot (codes 19, 11, 30) | met |
| cal_time | at most 160 periods | 137.96 periods at every corner and sample | met |
| bitstream_pos, bitstream_neg | within 0.04 FS | +0.000 and -0.008 FS at tt and ss_cold, +0.008 and +0.000 FS at ff_hot | met |
| bitstream_pos_mismatch, bitstream_neg_mismatch | within 0.04 FS | -0.008 to +0.000 and +0.000 to +0.008 FS (codes 19, 19, 18, 19, 19) | met |
| int1_gain | within 3% | +0.71% tt, +0.89% ss_cold, -0.29% ff_hot | met |
| int1_gain_mismatch | within 3% | +0.10% to +1.37% | met |
| int2_gain | within 3% | -0.81% tt, -0.41% ss_cold, -2.02% ff_hot | met |
| int2_gain_mismatch | within 3% | -1.37% to -0.08% | met |
| int1_gain_stretch, int2_gain_stretch | within 1.5% | int2 at ff_hot is -2.02% | stretch, missed |
| noise (.noise estimate) | at most 60 uVrms | 66.3 tt, 61.2 ss_cold, 75.5 ff_hot | open |
| power | at most 2.4 mW | 1.69 mW at tt (1.55 vdda, 0.08 vddd cells, 0.06 logic estimate from OpenSTA) | met |
| ref_stability | at least 60 deg | 60.3 deg worst (ss_cold), up to 63.6 | met |
| startup | at most 10 us | 2.89 us worst (ff_hot, 1 us ramp) | met |
| startup_mismatch | at most 10 us | 2.63 us worst | met |
| startup_wait (project) | at most 0.1% | 1.34% tt, 2.62% ff_hot | open |
| pulse_skew (project) | within 0.4 ns | -0.30 tt, -0.10 ss_cold, -0.39 ff_hot ns | met |
| comparator_decisions (project) | 0 | 0 at every corner | met |
| comparator_delay (project) | at most 19.5 ns | 13.5 to 15.0 ns | met |
| sndr, thd, model_agreement | | the model is not written yet | open |
| logic_bench, logic_reset, flow rows | | not signoff benches yet | open |

The bitstream mean is taken over 256 periods, so it moves in steps of
0.0078 FS. doc/modulator_tt.png, made by `doc/plot_modulator.py` (`make
plots`) from the tt modulator run, shows calibration ending at 137.96
periods and the 32-period bitstream mean settling on +0.5 and then -0.5 FS.
Apart from the table, calibration also runs in Icarus against a behavioural
plant in `tb/tb_calibration.sv`, and the ideal loop in Python, an equation
model and not the real-number model of the specification, gives 84.2 dB
SNDR at -6 dBFS (doc/ideal_loop_spectrum.png, made by `doc/plot_spectrum.py`). The
open rows and their reasons are listed in `signoff/pending`.

## Set-up

You need the tools of this machine (ngspice 45, xschem, Icarus Verilog,
Yosys with read_slang, OpenSTA), Python 3 with numpy and pytest, and the IHP
SG13G2 PDK in `$PDK_ROOT`. `signoff` is a tool that the project needs: it
judges every figure against the specification, and only a run that ends in
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list in `signoff/pending`.

Build the netlists and the logic, then run the sign-off:

    make signoff

Build everything, run the tests, then the sign-off (this is what CI runs):

    make check

## Bench run times

Times of one run on one thread, from the run above, with eight runs sharing
the 8 cores.

| Bench | Runs in a sign-off | Time of one run |
|---|---|---|
| modulator (calibration, then 288 periods at +0.5 and -0.5 FS) | 8 | 64 to 67 min |
| gain (calibration, then .ac) | 8 | about 14 min |
| power (calibration, then 64 periods) | 1 | about 20 min |
| noise, ref_loop, startup, skew, comparator | 3 to 16 | under 1 min |

The whole of `.ci/run` took 90 minutes, three times the 30-minute aim. Each
modulator run carries about 440 PSP devices through 714 periods, and the
whole-circuit transients run at reltol 1e-4, because at 1e-3 most of them
stopped with "timestep too small" (doc/notes/modulator_timestep.md).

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
| doc/ | design review table and design notes |
