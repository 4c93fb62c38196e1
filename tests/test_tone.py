# Tone record helpers

import importlib.util
import pathlib

import numpy as np
import pytest

from okesigma import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_tone():
    spec = importlib.util.spec_from_file_location("tone", ROOT / "benches" / "tone.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_table(path, strobe_rises):
    # a strobe high for T/2 from each rise, every other watched line low
    time = np.linspace(0.0, 2e-6, 20001)
    strobe = np.zeros_like(time)
    for rise in strobe_rises:
        strobe[(time >= rise) & (time < rise + bench.PERIOD / 2)] = 1.2
    names = bench.WATCHED
    columns = [strobe if name == "strobe_l" else np.zeros_like(time) for name in names]
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


def test_stop_point_reads_time_and_phase(tmp_path):
    print("tone: a stop's time and its phase after the last strobe rise")
    tone = load_tone()
    rises = [1e-6 + k * bench.PERIOD for k in range(8)]
    write_table(tmp_path / "modulator.txt", rises)
    stop = rises[5] + 7.3e-9
    log = f"doAnalyses: TRAN:  Timestep too small; time = {stop:.6e}, timestep = 1.25e-20: trouble\n"
    time, phase = tone.stop_point(log, tmp_path / "modulator.txt", 1.2)
    assert time == pytest.approx(stop, rel=1e-6)
    assert phase == pytest.approx(7.3e-9, abs=0.2e-9)


def test_stop_point_without_a_stop_or_table(tmp_path):
    print("tone: no stop in the log gives no point, and a missing table no phase")
    tone = load_tone()
    assert tone.stop_point("Note: Simulation executed\n", tmp_path / "none.txt", 1.2) is None
    time, phase = tone.stop_point("Timestep too small; time = 2.5e-05, timestep", tmp_path / "none.txt", 1.2)
    assert time == pytest.approx(2.5e-5)
    assert phase is None
