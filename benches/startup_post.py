# Start-up settling and wait error

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from okesigma import bench  # noqa: E402

WAVES = "startup_waves.txt"
COLUMNS = ["v(vdda)", "i(vcmp)", "i(vp1)", "v(vr)", "v(vref)"]
HOLD = 20e-6
WAIT = 32 * bench.PERIOD
TOLERANCE = 0.01
DAC1_UNITS = 32


def ramp_end(time, supply):
    # first sample at the supply's final value, where the ramp's breakpoint lands
    if supply[-1] <= 0:
        raise bench.BenchError("the supply never ramps up")
    at_final = np.nonzero(supply >= supply[-1] * (1 - 1e-9))[0]
    if at_final[0] == 0:
        raise bench.BenchError("the supply starts at its final value, with no ramp")
    end = time[at_final[0]]
    if abs(time[-1] - end - HOLD) > 1e-9:
        raise bench.BenchError(f"the record ends {(time[-1] - end) * 1e6:.4g} us after the ramp, "
                               f"not {HOLD * 1e6:g} us")
    return end


def at_time(time, values, when):
    # interpolate between the samples on either side of when
    k = int(np.searchsorted(time, when, side="left"))
    if k == 0 or k == len(time):
        raise bench.BenchError(f"{when * 1e6:.4g} us lies outside the record")
    share = (when - time[k - 1]) / (time[k] - time[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def startup_figures(table):
    """Settling after the ramp and the error at the end of the 32-period wait.

    Both currents are taken against their final values and vr against vref.
    The vr term is absolute, so a dead bias or reference reads as a large
    error although its currents sit still at zero or at the precharge level.
    """
    time = np.asarray(table["time"], dtype=float)
    columns = [np.asarray(table[name], dtype=float) for name in COLUMNS]
    if time.size < 3 or any(column.shape != time.shape for column in columns):
        raise bench.BenchError("the record is too short or its columns differ in length")
    if not all(np.all(np.isfinite(column)) for column in [time] + columns) or np.any(np.diff(time) < 0):
        raise bench.BenchError("the record holds NaN or time that runs backwards")
    supply, bias, unit_total, vr, vref = columns
    end = ramp_end(time, supply)

    # errors of both currents and of vr
    unit = unit_total / DAC1_UNITS
    if bias[-1] <= 0 or unit[-1] <= 0 or np.any(vref <= 0):
        raise bench.BenchError("a final current or vref is not positive: the circuit is dead or a probe is reversed")
    bias_error = np.abs(bias / bias[-1] - 1)
    unit_error = np.abs(unit / unit[-1] - 1)
    vr_error = np.abs(vr / vref - 1)
    error = np.maximum(np.maximum(bias_error, unit_error), vr_error)

    # time from the ramp end to the last sample outside 1%
    outside = np.nonzero(error > TOLERANCE)[0]
    settle = max(time[outside[-1]] - end, 0.0) if outside.size else 0.0

    # errors at the end of the wait
    wait = end + WAIT
    return {"bias_ua": bias[-1] * 1e6, "unit_ua": unit[-1] * 1e6, "ref_vr_v": vr[-1],
            "bias_wait_pct": 100 * at_time(time, bias_error, wait),
            "unit_wait_pct": 100 * at_time(time, unit_error, wait),
            "vr_wait_pct": 100 * at_time(time, vr_error, wait),
            "wait_error_pct": 100 * at_time(time, error, wait),
            "settle_us": settle * 1e6}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"startup: reading {WAVES}", flush=True)
    try:
        figures = startup_figures(bench.read_table(folder / WAVES, COLUMNS))
    except bench.BenchError as error:
        print(f"startup: no figures: {error}")
        return 1
    bench.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
