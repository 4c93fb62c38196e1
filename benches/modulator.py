#!/usr/bin/env python3
# Modulator bench on transistors

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from okesigma import bench  # noqa: E402

SETTLE = 32
WINDOW = 256
LEVEL = 0.5
FULL_SCALE = 1.0


def deck(settings):
    period = bench.PERIOD
    start_pos = bench.RAMP + 140 * period
    start_neg = start_pos + (SETTLE + WINDOW) * period
    stop = start_neg + (SETTLE + WINDOW + 2) * period
    steps = [(start_pos, LEVEL * FULL_SCALE), (start_neg, -LEVEL * FULL_SCALE)]
    text = bench.transient_deck(settings, "okesigma modulator: calibration, then +0.5 and -0.5 FS",
                                steps, stop, "modulator.txt")
    return text, start_pos, start_neg


def main():
    settings = bench.environment()
    vddd = float(settings["SIGNOFF_VDDD"])
    vdd = float(settings["SIGNOFF_VDD"])
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    text, start_pos, start_neg = deck(settings)
    bench.run(text, folder, "modulator")

    # calibration time and code
    table = bench.read_table(folder / "modulator.txt", bench.WATCHED + ["idda", "iddd"])
    cal_periods, code = bench.calibration_result(table, vddd)
    print(f"modulator: calibration done after {cal_periods:.2f} periods, code {code}", flush=True)

    # bitstream mean in each window
    errors = {}
    for name, start, level in (("pos", start_pos, LEVEL), ("neg", start_neg, -LEVEL)):
        frames, bits = bench.bits_at_frames(table, vddd, start, SETTLE + WINDOW)
        errors[name] = bench.window_error(bits[SETTLE:], level)
        print(f"modulator: {name} window mean {errors[name] + level:+.4f} at {level:+.2f} FS", flush=True)

    # supply currents over conversion
    conversion = table["time"] >= start_pos
    idda = np.mean(table["idda"][conversion])
    iddd = np.mean(table["iddd"][conversion])

    bench.report({"cal_periods": cal_periods, "code": code,
                  "error_pos_fs": errors["pos"], "error_neg_fs": errors["neg"],
                  "track_error_fs": bench.track_error(errors["pos"], errors["neg"]),
                  "idda_ua": idda * 1e6, "iddd_ua": iddd * 1e6, "analog_mw": idda * vdd * 1e3})


if __name__ == "__main__":
    bench.guarded("modulator", main)
