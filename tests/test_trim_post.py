# Trim search tests

import importlib.util
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from okesigma import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trim_post.py"
PERIOD = 78.125e-9


def load_script():
    spec = importlib.util.spec_from_file_location("trim_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim_post = load_script()


def falling_gains():
    # A1 falls by 0.0021 a code, so code 17 (-0.56%) is nearest 1/8
    return 0.16 - 0.0021 * np.arange(32)


def write_codes(folder, gains):
    # wrdata files of a leaky integrator whose C sets each code's gain
    frequency = np.array([200e3, 251.8e3, 317e3, 399.05e3])
    gm, leak = 160e-6, 25e-6
    for code, gain in enumerate(gains):
        cap = PERIOD * gm / gain
        output = gm / (leak + 2j * np.pi * frequency * cap)
        rows = ["frequency " + " ".join(["i(vam_p)"] * 2 + ["i(vam_n)"] * 2)]
        for k, value in enumerate(frequency):
            half = output[k] / 2
            rows.append(" ".join(f"{field: .15e}" for field in
                                 (value, half.real, half.imag, -half.real, -half.imag)))
        (folder / f"trim_ac_{code}.txt").write_text("\n".join(rows) + "\n")


def test_nearest_code_and_steps():
    print("trim: code 17 of a falling bank is nearest 1/8")
    figures = trim_post.search(falling_gains())
    print(f"trim: {figures}")
    assert figures["code"] == 17
    assert figures["gain_error_pct"] == pytest.approx((0.1243 * 8 - 1) * 100, rel=1e-9)
    assert figures["gain_error_pct"] < 0
    assert figures["steps_falling"] == 31
    assert figures["gain_at_0"] == pytest.approx(0.16)
    assert figures["gain_at_31"] == pytest.approx(0.16 - 0.0021 * 31)


def test_error_sign_above_design():
    print("trim: a gain above 1/8 reads as a positive error")
    gains = falling_gains() + 0.0015
    figures = trim_post.search(gains)
    assert figures["code"] == 17
    assert figures["gain_error_pct"] == pytest.approx((0.1258 * 8 - 1) * 100, rel=1e-9)
    assert figures["gain_error_pct"] > 0


def test_miswired_bits_lose_steps():
    print("trim: swapped bits 3 and 4 leave rising steps")
    weights = np.array([1, 2, 4, 16, 8])
    codes = np.arange(32)
    capacitance = 6.2 + 0.14 * np.array([sum(weights[bit] for bit in range(5) if code >> bit & 1) for code in codes])
    figures = trim_post.search(1 / capacitance)
    print(f"trim: {figures['steps_falling']} of 31 steps fall")
    assert figures["steps_falling"] < 31
    right = 6.2 + 0.14 * codes
    assert trim_post.search(1 / right)["steps_falling"] == 31


def test_flat_step_does_not_count():
    print("trim: a code step that leaves A1 unchanged does not fall")
    gains = falling_gains()
    gains[5] = gains[4]
    assert trim_post.search(gains)["steps_falling"] == 30


@pytest.mark.parametrize("gains", [np.full(31, 0.125), np.full(33, 0.125),
                                   np.where(np.arange(32) == 5, np.nan, 0.125),
                                   np.where(np.arange(32) == 5, 0.0, 0.125)])
def test_rejects_bad_gains(gains):
    print(f"trim: rejects {len(gains)} gains with {np.sum(~np.isfinite(gains))} NaN")
    with pytest.raises(bench.BenchError):
        trim_post.search(gains)


def test_reads_every_code(tmp_path):
    print("trim: gains read back from 32 written sweeps")
    write_codes(tmp_path, falling_gains())
    assert np.allclose(trim_post.code_gains(tmp_path), falling_gains(), rtol=1e-12)


def test_missing_code_fails(tmp_path):
    print("trim: a missing code file fails")
    write_codes(tmp_path, falling_gains())
    (tmp_path / "trim_ac_31.txt").unlink()
    with pytest.raises(bench.BenchError):
        trim_post.code_gains(tmp_path)


def test_script_prints_figures(tmp_path):
    print("trim: the post script prints the figures, and none for a missing code")
    write_codes(tmp_path, falling_gains())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    assert "code = 17" in result.stdout.splitlines()
    assert "steps_falling = 31" in result.stdout.splitlines()
    (tmp_path / "trim_ac_0.txt").write_text("frequency i(vam_p)\n")
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
