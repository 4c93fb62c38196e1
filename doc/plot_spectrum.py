#!/usr/bin/env python3
# Ideal loop spectrum plot

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from okesigma import loop, spectrum  # noqa: E402

POINTS = 2 ** 16
CYCLES = 51
LEVEL_DB = -6.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", help="PNG to write")
    arguments = parser.parse_args()

    # run the ideal loop on a coherent -6 dBFS tone
    print("plot: running the ideal loop", flush=True)
    settle = 1024
    tone = loop.sine_input(settle + POINTS, CYCLES, POINTS, LEVEL_DB)
    bits = loop.simulate(tone)[settle:]
    figures = spectrum.measure_bitstream(bits)
    print(f"plot: SNDR {figures.sndr_db:.1f} dB, THD {figures.thd_db:.1f} dBc", flush=True)

    # draw the windowed spectrum in dBFS
    power = spectrum.power_spectrum(2.0 * bits - 1.0)
    frequency = np.arange(len(power)) * 12.8e6 / POINTS
    level = 10 * np.log10(power / power.max() + 1e-30) + LEVEL_DB
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.semilogx(frequency[1:], level[1:], linewidth=0.5)
    axis.axvline(50e3, color="grey", linewidth=0.5)
    axis.set_xlim(1e3, 6.4e6)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"ideal loop, k1 = 2, k2 = 3, -6 dBFS at {CYCLES * 12.8e6 / POINTS / 1e3:.2f} kHz: "
                   f"SNDR {figures.sndr_db:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)
    print(f"plot: wrote {arguments.output}", flush=True)


if __name__ == "__main__":
    main()
