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

## Results

RESULTS_TABLE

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

## Bench run times

BENCH_TABLE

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
