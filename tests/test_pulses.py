# DAC pulse measurement tests

import importlib.util
import pathlib

import numpy as np
import pytest

from okesigma import bench, pulses

PERIOD = bench.PERIOD
LEVEL = 24e-6
EDGE = 0.2e-9
ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_post():
    spec = importlib.util.spec_from_file_location("skew_post", ROOT / "benches" / "skew_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pulse_train(signs, extra, start=1e-6):
    """Trapezoidal pulses from T/4 to 3T/4 of each period, each stretched at
    its end by extra[k] seconds, on an uneven grid dense at the edges."""
    points = [0.0]
    for k in range(len(signs)):
        base = start + k * PERIOD
        for edge in (base + PERIOD / 4, base + 3 * PERIOD / 4 + extra[k]):
            points += list(np.linspace(edge - EDGE, edge + EDGE, 21))
        points += list(np.linspace(base, base + PERIOD, 7))
    points.append(start + len(signs) * PERIOD + 1e-9)
    time = np.unique(np.array(points))
    current = np.zeros_like(time)
    for k, sign in enumerate(signs):
        base = start + k * PERIOD
        rise = base + PERIOD / 4
        fall = base + 3 * PERIOD / 4 + extra[k]
        shape = np.clip(np.minimum((time - rise + EDGE / 2) / EDGE, (fall + EDGE / 2 - time) / EDGE), 0, 1)
        current += sign * LEVEL * shape
    return time, current


def test_charge_of_a_trapezoid_on_an_uneven_grid():
    print("pulses: charge of one trapezoidal pulse")
    time, current = pulse_train([1], [0.0])
    expected = LEVEL * PERIOD / 2
    assert pulses.charge(time, current, 1e-6, 1e-6 + PERIOD) == pytest.approx(expected, rel=1e-9)


def test_charge_window_outside_the_record_fails():
    print("pulses: a window past the record must fail")
    time, current = pulse_train([1], [0.0])
    with pytest.raises(pulses.PulseError):
        pulses.charge(time, current, 1e-6, 1e-6 + 2 * PERIOD)


def test_garbled_records_fail():
    print("pulses: NaN, mismatched or reversed records must fail")
    time, current = pulse_train([1, -1], [0.0, 0.0])
    broken = current.copy()
    broken[5] = np.nan
    with pytest.raises(pulses.PulseError):
        pulses.charge(time, broken, 1e-6, 1e-6 + PERIOD)
    with pytest.raises(pulses.PulseError):
        pulses.charge(time[:-1], current, 1e-6, 1e-6 + PERIOD)
    with pytest.raises(pulses.PulseError):
        pulses.charge(time[::-1], current, 1e-6, 1e-6 + PERIOD)


def test_intersymbol_known_stretch():
    print("pulses: pulses after a change 0.1 ns longer up and 0.04 ns shorter down")
    signs = [1, -1, 1, 1, -1, -1, 1, 1, -1, -1, 1, -1]
    extra = [0.0]
    for k in range(1, len(signs)):
        changed = signs[k] != signs[k - 1]
        extra.append((0.1e-9 if signs[k] > 0 else -0.04e-9) if changed else 0.0)
    time, current = pulse_train(signs, extra)
    charges = pulses.period_charges(time, current, 1e-6, PERIOD, len(signs))
    level = pulses.plateau(time, current, 1e-6, PERIOD, len(signs), 5e-9)
    assert level == pytest.approx(LEVEL, rel=1e-9)
    result = pulses.intersymbol(charges, level, PERIOD)
    assert result["isi_up"] == pytest.approx(0.1e-9, abs=1e-13)
    assert result["isi_dn"] == pytest.approx(-0.04e-9, abs=1e-13)
    assert result["isi"] == pytest.approx(0.1e-9, abs=1e-13)


def test_intersymbol_needs_every_sequence():
    print("pulses: an alternating train has no pulse after no change")
    signs = [1, -1] * 5
    time, current = pulse_train(signs, [0.0] * len(signs))
    charges = pulses.period_charges(time, current, 1e-6, PERIOD, len(signs))
    with pytest.raises(pulses.PulseError):
        pulses.intersymbol(charges, LEVEL, PERIOD)


def test_missing_pulse_fails():
    print("pulses: a period with no pulse must fail, not read as a short pulse")
    signs = [1, -1, 1, 1, 0, -1, 1, -1]
    time, current = pulse_train(signs, [0.0] * len(signs))
    charges = pulses.period_charges(time, current, 1e-6, PERIOD, len(signs))
    with pytest.raises(pulses.PulseError):
        pulses.intersymbol(charges, LEVEL, PERIOD)


def test_half_height_width_known():
    print("pulses: half-height width of a pulse 0.3 ns longer than T/2")
    time, current = pulse_train([1], [0.3e-9])
    width = pulses.half_height_width(time, current, 1e-6, 1e-6 + PERIOD, 0.0, LEVEL)
    assert width == pytest.approx(PERIOD / 2 + 0.3e-9, abs=1e-13)
    with pytest.raises(pulses.PulseError):
        pulses.half_height_width(time, current, 1e-6, 1e-6 + PERIOD, LEVEL, 0.0)


def test_skew_post_figures_on_a_known_train():
    print("skew_post: figures of a train with known skew and intersymbol charge")
    signs = [-1, 1, -1, 1, -1, 1, 1, -1, -1, 1, 1, -1, -1, 1, -1, 1]
    extra = [-0.2e-9]
    for k in range(1, len(signs)):
        extra.append(-0.2e-9 + (0.03e-9 if signs[k] != signs[k - 1] else 0.0))
    time, current = pulse_train(signs, extra)
    # the p side carries the pulse and the n side its mirror image
    table = {"time": time, "dac_p": current, "dac_n": -current}
    values = load_post().figures(table, 1e-6, PERIOD)
    assert values["pulses"] == len(signs)
    assert values["pulse_skew_ns"] == pytest.approx(-0.2 + 0.03, abs=1e-4)
    assert values["isi_ns"] == pytest.approx(0.03, abs=1e-4)
    assert values["dac1_source_ua"] == pytest.approx(24.0, rel=1e-6)
    mean_extra = np.mean(extra) * 1e9
    assert values["charge_skew_ns"] == pytest.approx(mean_extra, abs=1e-4)


def test_skew_post_reads_the_start_once():
    print("skew_post: the analysis start is read from its one log line")
    post = load_post()
    assert post.analysis_start("x = 1\nanalysis_start_s = 3.984375e-06\nDRAM = 2 MB\n") == pytest.approx(3.984375e-6)
    for log in ("", "analysis_start_s = 1e-6\nanalysis_start_s = 2e-6\n", "analysis_start_s = nan1\n"):
        with pytest.raises(pulses.PulseError):
            post.analysis_start(log)
