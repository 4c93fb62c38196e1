# Bench measurement tests

import numpy as np
import pytest

from okesigma import bench

VDDD = 1.2
PERIOD = bench.PERIOD


def square(time, start, high_from, high_to, period=PERIOD):
    # logic level that is high between two fractions of each period
    phase = ((time - start) / period) % 1.0
    return np.where((phase >= high_from) & (phase < high_to), VDDD, 0.0)


def test_rising_edges_known_times():
    print("bench: rising edges of a ramped square")
    time = np.linspace(0, 10 * PERIOD, 20001)
    wave = square(time, 0.0, 0.75, 1.0)
    edges = bench.rising_edges(time, wave, VDDD / 2)
    expected = (np.arange(10) + 0.75) * PERIOD
    assert len(edges) == 10
    assert np.allclose(edges, expected, atol=PERIOD / 1000)


def test_rising_edges_ignore_falling():
    print("bench: a falling-only waveform has no rising edge")
    time = np.linspace(0, 1e-6, 101)
    wave = np.linspace(VDDD, 0, 101)
    assert len(bench.rising_edges(time, wave, VDDD / 2)) == 0


def bitstream_waves(bits, start=0.0):
    # frame rises at 3T/4 and bs changes just after T/4, as the logic drives them
    time = np.linspace(start, start + len(bits) * PERIOD, len(bits) * 400 + 1)
    frame = square(time, start, 0.75, 1.0)
    index = np.clip(((time - start - 0.3 * PERIOD) // PERIOD).astype(int), 0, len(bits) - 1)
    bs = np.where(np.array(bits)[index] == 1, VDDD, 0.0)
    bs[time < start + 0.3 * PERIOD] = 0.0
    return {"time": time, "frame_l": frame, "bs_l": bs}


def test_bits_at_frames_reads_each_bit():
    print("bench: bits sampled at the frame edges")
    pattern = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0]
    table = bitstream_waves(pattern)
    frames, bits = bench.bits_at_frames(table, VDDD, 0.0, len(pattern))
    assert list(bits) == pattern
    assert np.allclose(np.diff(frames), PERIOD, rtol=1e-3)


def test_bits_at_frames_too_short_fails():
    print("bench: a short record fails")
    table = bitstream_waves([1, 0, 1])
    with pytest.raises(bench.BenchError):
        bench.bits_at_frames(table, VDDD, 0.0, 10)


def test_window_error_sign_and_scale():
    print("bench: window error of a 3/4 density against +0.5 FS")
    bits = [1, 1, 1, 0] * 64
    assert bench.window_error(bits, 0.5) == pytest.approx(0.0)
    assert bench.window_error(bits, -0.5) == pytest.approx(1.0)
    assert bench.window_error([1, 0, 0, 0] * 64, -0.5) == pytest.approx(0.0)
    assert bench.window_error([1, 1, 1, 1] * 64, 0.5) == pytest.approx(0.5)


def test_window_error_rejects_garbage():
    print("bench: an empty or non-binary bitstream fails")
    with pytest.raises(bench.BenchError):
        bench.window_error([], 0.5)
    with pytest.raises(bench.BenchError):
        bench.window_error([1, 0, 2], 0.5)


def test_track_error_order_free():
    print("bench: worst window error in either order")
    assert bench.track_error(0.01, -0.03) == pytest.approx(0.03)
    assert bench.track_error(-0.03, 0.01) == pytest.approx(0.03)
    assert bench.track_error(0.02, 0.005) == pytest.approx(0.02)
    with pytest.raises(bench.BenchError):
        bench.track_error()


def test_code_at_reads_bits():
    print("bench: code read from the code bits")
    time = np.array([0.0, 1.0])
    table = {"time": time}
    for bit in range(5):
        table[f"code{bit}_l"] = np.full(2, VDDD if (22 >> bit) & 1 else 0.0)
    assert bench.code_at(table, 0.5, VDDD) == 22


def test_read_table_checks_columns(tmp_path):
    print("bench: wrdata tables, good, garbled and missing")
    good = tmp_path / "good.txt"
    good.write_text(" time bs_l frame_l\n 0 0 0\n 1e-9 1.2 0\n 2e-9 1.2 1.2\n")
    table = bench.read_table(good, ["bs_l", "frame_l"])
    assert table["bs_l"][1] == pytest.approx(1.2)
    with pytest.raises(bench.BenchError):
        bench.read_table(good, ["cal_done_l"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time bs_l frame_l\n 0 0 0\n 1e-9 1.2\n 2e-9 1.2 1.2\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(garbled, ["bs_l"])
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "missing.txt", ["bs_l"])


def test_calibration_result_counts_periods():
    print("bench: calibration periods from the cal_done edge")
    time = np.linspace(0, 200 * PERIOD + bench.RAMP, 40001)
    done = np.where(time > bench.RAMP + 138.2 * PERIOD, VDDD, 0.0)
    table = {"time": time, "cal_done_l": done}
    for bit in range(5):
        table[f"code{bit}_l"] = np.full(len(time), VDDD if (13 >> bit) & 1 else 0.0)
    periods, code = bench.calibration_result(table, VDDD)
    assert periods == pytest.approx(138.2, abs=0.05)
    assert code == 13
    table["cal_done_l"] = np.zeros(len(time))
    with pytest.raises(bench.BenchError):
        bench.calibration_result(table, VDDD)
