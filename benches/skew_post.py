# DAC pulse figures from the skew deck's currents

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from okesigma import bench, pulses  # noqa: E402

MARGIN = 5e-9


def analysis_start(log):
    # the deck's one "analysis_start_s = value" line
    found = re.findall(r"^analysis_start_s = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise pulses.PulseError(f"the log gives analysis_start_s {len(found)} times, once expected")
    try:
        return float(found[0])
    except ValueError as error:
        raise pulses.PulseError(f"analysis_start_s is {found[0]!r}") from error


def figures(table, start, period):
    time = table["time"]
    count = int(np.floor((time[-1] - start) / period + 1e-6))
    if count < 8:
        raise pulses.PulseError(f"only {count} whole periods after {start:.6g} s")
    differential = (table["dac_p"] - table["dac_n"]) / 2
    charges = pulses.period_charges(time, differential, start, period, count)
    level = pulses.plateau(time, differential, start, period, count, MARGIN)
    intersymbol = pulses.intersymbol(charges, level, period)

    # half-height width of the p side in the first up pulse after a down pulse
    signs = np.sign(charges)
    first = next((k for k in range(1, count) if signs[k] > 0 > signs[k - 1]), None)
    if first is None:
        raise pulses.PulseError("no up pulse after a down pulse")
    begin = start + first * period
    inside = (time >= begin + period / 4 + MARGIN) & (time <= begin + 3 * period / 4 - MARGIN)
    before = (time >= begin + MARGIN / 2) & (time <= begin + period / 4 - MARGIN / 2)
    high = float(np.mean(table["dac_p"][inside]))
    low = float(np.mean(table["dac_p"][before]))
    width = pulses.half_height_width(time, table["dac_p"], begin + period / 8, begin + 7 * period / 8, low, high)

    return {
        "pulses": count,
        "pulse_width_ns": width * 1e9,
        "pulse_skew_ns": (width - period / 2) * 1e9,
        "charge_skew_ns": (np.mean(intersymbol["widths"]) - period / 2) * 1e9,
        "isi_up_ns": intersymbol["isi_up"] * 1e9,
        "isi_dn_ns": intersymbol["isi_dn"] * 1e9,
        "isi_ns": intersymbol["isi"] * 1e9,
        "dac1_source_ua": level * 1e6,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print("skew_post: reading the DAC1 currents", flush=True)
    try:
        start = analysis_start((folder / "run.log").read_text(errors="replace"))
        table = bench.read_table(folder / "skew.txt", ["dac_p", "dac_n"])
        values = figures(table, start, bench.PERIOD)
    except (bench.BenchError, pulses.PulseError, OSError) as error:
        # print no figure, so every row of this bench fails
        print(f"skew_post: no figures: {error}")
        return 1
    bench.report(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
