# Bench measurement tests

import numpy as np
import pytest

from okesigma import bench
from okesigma.merge_netlist import number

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
    # strobe is high from 0 to T/2 and bs changes just after T/4, as the logic drives them
    time = np.linspace(start, start + len(bits) * PERIOD, len(bits) * 400 + 1)
    strobe = square(time, start, 0.0, 0.5)
    index = np.clip(((time - start - 0.3 * PERIOD) // PERIOD).astype(int), 0, len(bits) - 1)
    bs = np.where(np.array(bits)[index] == 1, VDDD, 0.0)
    bs[time < start + 0.3 * PERIOD] = 0.0
    return {"time": time, "strobe_l": strobe, "bs_l": bs}


def test_bits_at_frames_reads_each_bit():
    print("bench: bits sampled at 3T/4, a quarter period after strobe falls")
    pattern = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0]
    table = bitstream_waves(pattern)
    frames, bits = bench.bits_at_frames(table, VDDD, 0.0, len(pattern))
    assert list(bits) == pattern
    assert np.allclose(np.diff(frames), PERIOD, rtol=1e-3)
    assert np.allclose(frames % PERIOD, 0.75 * PERIOD, atol=PERIOD / 200)


def test_time_average_of_uneven_samples():
    print("bench: time average of a current sampled densely at its edges")
    # A 10 uA base with 100 uA pulses whose edges take 0.01 T and whose top
    # lasts 0.09 T has a mean of 19 uA. Every corner of the pulse is a sample,
    # so the trapezoidal rule is exact here.
    pulse = [np.linspace(k, k + 0.11, 221) for k in range(20)]
    quiet = [np.linspace(k + 0.11, k + 1.0, 4)[1:-1] for k in range(20)]
    time = np.sort(np.concatenate(pulse + quiet + [[20.0]])) * PERIOD
    current = 10e-6 + 90e-6 * np.interp((time / PERIOD) % 1.0, [0.0, 0.01, 0.10, 0.11, 1.0],
                                        [0.0, 1.0, 1.0, 0.0, 0.0])
    mean = bench.time_average(time, current)
    print(f"bench: time average {mean * 1e6:.2f} uA, sample mean {np.mean(current) * 1e6:.2f} uA")
    assert mean == pytest.approx(19e-6, rel=1e-3)
    assert abs(np.mean(current) - 19e-6) > 19e-6


@pytest.mark.parametrize("time, values", [
    ([0.0], [1.0]),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
    ([0.0, 1.0], [1.0, float("nan")]),
    ([0.0, 1.0, 2.0], [1.0, 1.0]),
])
def test_time_average_rejects_garbage(time, values):
    print(f"bench: time average rejects {time} / {values}")
    with pytest.raises(bench.BenchError):
        bench.time_average(time, values)


def test_transient_cost_parses_rusage():
    print("bench: points and iterations from rusage")
    log = "Total analysis time (seconds) = 3.2\nTransient timepoints = 1234\nTransient iterations = 5678\n"
    assert bench.transient_cost(log) == {"points": 1234, "iterations": 5678}
    with pytest.raises(bench.BenchError):
        bench.transient_cost("Transient timepoints = 1234\n")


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
    good.write_text(" time bs_l strobe_l\n 0 0 0\n 1e-9 1.2 0\n 2e-9 1.2 1.2\n")
    table = bench.read_table(good, ["bs_l", "strobe_l"])
    assert table["bs_l"][1] == pytest.approx(1.2)
    with pytest.raises(bench.BenchError):
        bench.read_table(good, ["cal_done_l"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time bs_l strobe_l\n 0 0 0\n 1e-9 1.2\n 2e-9 1.2 1.2\n")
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


def breakpoint_corners(text):
    corners = set()
    for line in text.splitlines():
        if not line.startswith("vstep"):
            continue
        args = line.split("pulse(")[1].rstrip(")").split()
        delay, rise, width, fall, period = (number(value) for value in args[2:7])
        assert period == pytest.approx(PERIOD)
        for edge in (delay, delay + rise, delay + rise + width, delay + rise + width + fall):
            corners.add(round(edge * 1e9, 6))
    return corners


def test_decision_breakpoints_cover_decision():
    print("bench: breakpoints 1 ns apart from 1 to 20 ns after each strobe")
    assert breakpoint_corners(bench.decision_breakpoints(1)) == {float(ns) for ns in range(1, 21)}
    assert breakpoint_corners(bench.decision_breakpoints()) == breakpoint_corners(bench.decision_breakpoints(2))


def test_decision_breakpoints_split():
    print("bench: breakpoints 0.5 ns apart from 1 to 20.5 ns with two splits")
    corners = breakpoint_corners(bench.decision_breakpoints(2))
    assert corners == {1.0 + 0.5 * step for step in range(40)}


def test_run_fails_on_a_dead_logic(tmp_path, monkeypatch):
    print("bench: a d_cosim that could not open its logic fails the run")
    log = ("/work/case/build/rtl/okesigma_cosim.vvp: Unable to open input file.\n"
           "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 9/0.\n")

    class Finished:
        returncode = 0

    def fake_run(command, cwd, stdout, stderr, env):
        stdout.write(log)
        return Finished()

    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").write_text("* kit\n")
    with pytest.raises(bench.BenchError, match="Unable to open"):
        bench.run("* deck\n.end\n", tmp_path, "dead")
