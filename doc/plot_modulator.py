#!/usr/bin/env python3
# Modulator transient plot

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from okesigma import bench  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="modulator.txt written by the modulator bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vddd", type=float, default=1.2)
    parser.add_argument("--label", default="")
    arguments = parser.parse_args()

    # read the bench record
    print(f"plot: reading {arguments.table}", flush=True)
    table = bench.read_table(arguments.table, bench.WATCHED + ["idda"])
    count = len(bench.falling_edges(table["time"], table["strobe_l"], arguments.vddd / 2)) - 1
    frames, bits = bench.bits_at_frames(table, arguments.vddd, 0.0, count)

    # running mean of the bitstream over 32 periods
    window = 32
    level = 2 * bits.astype(float) - 1
    mean = np.convolve(level, np.ones(window) / window, mode="valid")

    # draw
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    axes[0].plot(table["time"] * 1e6, table["cal_done_l"] / arguments.vddd, label="cal_done")
    axes[0].step(frames * 1e6, bits, where="post", linewidth=0.6, label="bs")
    axes[0].set_ylabel("logic")
    axes[0].legend(loc="upper left", fontsize=8)
    axes[1].plot(frames[window - 1:] * 1e6, mean)
    axes[1].axhline(0.5, color="grey", linewidth=0.5)
    axes[1].axhline(-0.5, color="grey", linewidth=0.5)
    axes[1].set_ylabel("32-period mean (FS)")
    axes[1].set_xlabel("time (us)")
    figure.suptitle(arguments.label, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)
    print(f"plot: wrote {arguments.output}", flush=True)


if __name__ == "__main__":
    main()
