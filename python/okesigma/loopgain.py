# Loop gain by double injection

import math
import pathlib

import numpy as np

VOLTAGE_RUN = "loop_v.txt"
CURRENT_RUN = "loop_i.txt"
DC_GAIN_MIN_DB = 20.0
DC_PHASE_MAX_DEG = 45.0
LOAD_ANGLE_DEG = (-10.0, 100.0)


class LoopError(RuntimeError):
    pass


def read_probe(path):
    # wrdata writes frequency, real and imaginary part for each vector
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 9:
        raise LoopError(f"{path}: expected v(vr), v(fb) and i(vinj), found {rows.shape[1]} columns")
    freq = rows[:, 0]
    returned = rows[:, 1] + 1j * rows[:, 2]
    driven = rows[:, 4] + 1j * rows[:, 5]
    probe = rows[:, 7] + 1j * rows[:, 8]
    return freq, returned, driven, probe


def middlebrook(voltage_ratio, current_ratio):
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_gain(folder):
    # The probe source runs from the load side (fb, +) to the driving side (vr, -),
    # and the test current enters vr, so -i(vinj) is the current into the load.
    folder = pathlib.Path(folder)
    freq, returned_v, driven_v, probe_v = read_probe(folder / VOLTAGE_RUN)
    freq_i, _, _, probe_i = read_probe(folder / CURRENT_RUN)
    if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
        raise LoopError("the two injection runs have different frequencies")

    voltage_ratio = -returned_v / driven_v
    into_load = -probe_i
    current_ratio = (1 - into_load) / into_load
    load = -probe_v / driven_v
    return freq, middlebrook(voltage_ratio, current_ratio), voltage_ratio, load


def phase_deg(values):
    return np.degrees(np.unwrap(np.angle(values)))


def check_low_end(name, values):
    # A swapped probe or a sign error turns a ratio negative at low frequency.
    gain_db = 20 * math.log10(abs(values[0]))
    phase = math.degrees(np.angle(values[0]))
    if abs(phase) > DC_PHASE_MAX_DEG:
        raise LoopError(f"{name} has {phase:.1f} deg at the lowest frequency, not about 0: "
                        "the loop is not negative feedback or the probe is swapped")
    if gain_db < DC_GAIN_MIN_DB:
        raise LoopError(f"{name} is {gain_db:.1f} dB at the lowest frequency: the loop is dead")
    return gain_db


def check_load(freq, load, unity_hz):
    # The load side must look passive (a gate or a resistor). A reversed probe
    # source shows it as a negative capacitance or resistance.
    for at in (freq[0], unity_hz):
        angle = math.degrees(np.angle(np.interp(at, freq, load.real) + 1j * np.interp(at, freq, load.imag)))
        if not LOAD_ANGLE_DEG[0] <= angle <= LOAD_ANGLE_DEG[1]:
            raise LoopError(f"the load admittance has {angle:.1f} deg at {at:.3g} Hz, so it is not passive: "
                            "the probe source is reversed")


def crossings(freq, gain):
    # log-frequency interpolation of each downward unity crossing
    level = 20 * np.log10(np.abs(gain))
    found = []
    for k in range(len(freq) - 1):
        if level[k] >= 0 > level[k + 1]:
            share = level[k] / (level[k] - level[k + 1])
            found.append((k, share, freq[k] * (freq[k + 1] / freq[k]) ** share))
    return found


def phase_margin(freq, gain):
    phase = phase_deg(gain)
    found = crossings(freq, gain)
    if not found:
        raise LoopError("the loop gain never falls through unity")
    margins = []
    for k, share, _ in found:
        at_unity = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append(180.0 + at_unity)
    worst = int(np.argmin(margins))
    return margins[worst], found[worst][2]


def measure(folder):
    freq, gain, voltage_ratio, load = loop_gain(folder)
    check_low_end("voltage ratio", voltage_ratio)
    dc_gain_db = check_low_end("loop gain", gain)
    margin, unity_hz = phase_margin(freq, gain)
    check_load(freq, load, unity_hz)
    return {"dc_gain_db": dc_gain_db, "unity_mhz": unity_hz / 1e6, "phase_margin_deg": margin}
