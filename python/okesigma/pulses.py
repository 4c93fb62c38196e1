# DAC pulse width and intersymbol charge

import numpy as np


class PulseError(ValueError):
    pass


def _check(time, current):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise PulseError(f"need matching time and current vectors, got {time.shape} and {current.shape}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)):
        raise PulseError("time or current holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise PulseError("time does not increase")
    return time, current


def charge(time, current, start, stop):
    """Integral of the current from start to stop, trapezoidal, with the ends
    interpolated onto the time grid."""
    time, current = _check(time, current)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise PulseError(f"window {start:.6g} to {stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points))


def period_charges(time, current, start, period, count):
    """Charge in each of count periods from start."""
    if period <= 0 or count < 1:
        raise PulseError("need a positive period and at least one period")
    return np.array([charge(time, current, start + k * period, start + (k + 1) * period)
                     for k in range(count)])


def plateau(time, current, start, period, count, margin):
    """Median magnitude of the current over the middle of each pulse, which
    runs from T/4 to 3T/4 of its period."""
    time, current = _check(time, current)
    levels = []
    for k in range(count):
        begin = start + k * period + period / 4 + margin
        end = start + k * period + 3 * period / 4 - margin
        inside = (time >= begin) & (time <= end)
        if not np.any(inside):
            raise PulseError(f"no samples in the middle of pulse {k}")
        levels.append(np.abs(current[inside]))
    return float(np.median(np.concatenate(levels)))


def intersymbol(charges, level, period):
    """Pulse widths from their charges, and the width after a change of
    decision less the width after no change, for up (positive) and down
    (negative) pulses.

    The first pulse only sets the previous decision of the second.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size < 3:
        raise PulseError("need at least three pulses")
    if not np.all(np.isfinite(charges)) or not np.isfinite(level) or level <= 0:
        raise PulseError("charges or plateau level not finite and positive")
    widths = np.abs(charges) / level
    # a missing or stuck pulse must not read as a short one
    if np.any(widths < 0.25 * period) or np.any(widths > 0.75 * period):
        raise PulseError(f"pulse widths {widths.min():.4g} to {widths.max():.4g} s are not half a period")
    signs = np.sign(charges)
    result = {}
    for name, sign in (("up", 1.0), ("dn", -1.0)):
        this = signs[1:] == sign
        changed = this & (signs[:-1] != sign)
        same = this & (signs[:-1] == sign)
        if not np.any(changed) or not np.any(same):
            raise PulseError(f"{name} pulses need both a change and no change before them")
        result[name] = float(np.mean(widths[1:][changed]) - np.mean(widths[1:][same]))
    worst = result["up"] if abs(result["up"]) >= abs(result["dn"]) else result["dn"]
    return {"widths": widths, "isi_up": result["up"], "isi_dn": result["dn"], "isi": worst}


def half_height_width(time, current, begin, end, low, high):
    """Width of a pulse between the crossings of the level halfway from low
    to high, searched from begin to end."""
    time, current = _check(time, current)
    if not high > low:
        raise PulseError("the pulse's high level is not above its low level")
    middle = (low + high) / 2
    inside = (time >= begin) & (time <= end)
    t = time[inside]
    above = current[inside] > middle
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise PulseError(f"{len(rises)} rises and {len(falls)} falls through half height, one each expected")

    def crossing(index):
        y0, y1 = current[inside][index], current[inside][index + 1]
        return t[index] + (middle - y0) / (y1 - y0) * (t[index + 1] - t[index])

    return float(crossing(falls[0]) - crossing(rises[0]))
