# Tone and zero-input records on transistors

`make tone` runs, outside CI, the whole circuit (int1 extracted, every other
block from its schematic, the logic in d_cosim) with the code preset through
cal_en low (13 at tt, 5 at ss_cold, 23 at ff_hot), from `benches/tone.py`:

- a -6 dBFS tone at 9,375 Hz over 4,096 periods after the wait, at tt,
  ss_cold and ff_hot with the sign-off's options (Gear, reltol 1e-3, KLU,
  trtol 7, breakpoints 1 ns apart from 1 to 20 ns of each period), and at
  tt once more with reltol 1e-4;
- an input of exactly 0 over 1,024 periods at the three corners.

The records below were made with breakpoints 1 ns apart. After them, the
sign-off's whole-circuit runs, and so `make tone`, moved to breakpoints
0.5 ns apart; the separate dense target of that day, which repeated these
records with 0.5 ns, was removed as a duplicate.

The spectrum of a record is taken by `python/okesigma/spectrum.py` over the
last 4,096 decisions with a Hann window, the tone counted over ±1 bin around
its bin and DC over the first 2 bins, harmonics 2 to 5 over the 50 kHz band.
The ideal loop under the same analysis reads 85.8 dB SNDR at -6 dBFS.

## Records of 2026-12-23 (commit d3083d6, schematic with int1 extracted)

| Record | Corner | Result |
|---|---|---|
| tone | tt | stopped with "timestep too small" at 22.432 us, 274 periods after release, 9.7 ns after a strobe rise |
| tone | ss_cold | ran to 71.3 us (about 900 periods after release) without a stop, then cut off by a restart of the machine; not finished |
| tone | ff_hot | stopped at 55.869 us, 702 periods after release, 8.9 ns after a strobe rise |
| tone, reltol 1e-4 | tt | ran to 38.4 us (about 479 periods after release), then cut off by the same restart; not finished |
| zero | tt | stopped at 23.994 us, 294 periods after release, 8.9 ns after a strobe rise |
| zero | ss_cold | ran to 68.8 us (about 868 periods after release), then cut off by the restart; not finished |
| zero | ff_hot | stopped at 53.681 us, 674 periods after release, 8.9 ns after a strobe rise |

No tone record finished, so there is no SNDR or harmonic figure on
transistors yet, and the share of the loss against the ideal loop that is
the solver's (the two tt records) is not known. The records were not run
again, because each takes 3 to 6 hours on one thread and the time went to
the stop of the modulator bench at ff_hot (below).

With breakpoints 0.5 ns apart, the zero-input records ran through at tt,
ss_cold and ff_hot (1,024 periods each, 1,190 to 1,200 Newton iterations a
period). The dense tone records were started and cut off by the same
restart, before any finished.

## The modulator bench at ff_hot

The sign-off's own modulator bench at ff_hot, with this circuit, stops at
54.148 us, 680 periods after release in the -0.5 FS window and 6.8 ns
after a strobe rise, naming node cm_s (`signoff sim signoff/okesigma.toml
modulator --corner ff_hot`, 2026-12-23, and the CI run of commit 1a28ffc).
The attempts on it are in the note on the stops of nearly balanced
decisions; the rows that the run measures at ff_hot are listed in
`signoff/pending` with that stop.
