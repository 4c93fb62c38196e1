# Start-up settling tests

import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from okesigma import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "startup_post.py"
US = 1e-6
BIAS = 5.7e-6
UNIT = 0.76e-6
VREF = 1.2


def load_script():
    spec = importlib.util.spec_from_file_location("startup_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


startup_post = load_script()


def stepped_waves():
    """A 1 us ramp with hand-placed errors on an uneven grid.

    The unit current is 2% low until 4.0 us, so the settling time is 3.0 us.
    At the end of the wait (3.5 us), a third of the way from 3.4 to 3.7 us,
    the bias error falls from 0.3% to 0.2% and vr is 0.05% low.
    """
    time = np.array([0, 0.3, 1.0, 1.2, 1.25, 2.0, 3.4, 3.7, 4.0, 4.000001, 5, 9, 21]) * US
    bias_error = np.array([-1, -1, -0.9, -0.5, -0.5, -0.5, 0.003, 0, 0, 0, 0, 0, 0])
    unit_error = np.array([-1, -1, -0.9, -0.5, -0.5, -0.5, -0.02, -0.02, -0.02, 0, 0, 0, 0])
    vr_error = np.array([-1, -1, -1, -0.6, -0.3, -0.3, -0.0005, -0.0005, 0, 0, 0, 0, 0])
    return {"time": time, "v(vdda)": np.interp(time, [0, 1 * US], [0, 3.3]),
            "i(vcmp)": BIAS * (1 + bias_error), "i(vp1)": 32 * UNIT * (1 + unit_error),
            "v(vr)": VREF * (1 + vr_error), "v(vref)": np.full(time.shape, VREF)}


def exponential_waves(tau=0.5 * US, points=4001, ramp=1 * US):
    # bias settling as 1 - exp(-t/tau) from the ramp end, on a seeded uneven grid
    generator = np.random.default_rng(7)
    inner = np.sort(generator.uniform(0, ramp + 20 * US, points))
    time = np.unique(np.concatenate([[0.0, ramp, ramp + 20 * US], inner]))
    after = np.clip(time - ramp, 0, None)
    return {"time": time, "v(vdda)": np.interp(time, [0, ramp], [0, 3.3]),
            "i(vcmp)": BIAS * (1 - np.exp(-after / tau)) + 1e-12, "i(vp1)": np.full(time.shape, 32 * UNIT),
            "v(vr)": np.full(time.shape, VREF), "v(vref)": np.full(time.shape, VREF)}


def write_table(path, table):
    # a wrdata file with wr_singlescale and wr_vecnames
    names = ["time"] + startup_post.COLUMNS
    rows = [" ".join(names)] + [" ".join(f"{table[name][k]: .15e}" for name in names)
                                for k in range(len(table["time"]))]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_stepped_waves():
    print("startup: hand-placed errors give 3.0 us and 2% at the wait")
    figures = startup_post.startup_figures(stepped_waves())
    print(f"startup: {figures}")
    assert figures["settle_us"] == pytest.approx(3.0, abs=1e-9)
    assert figures["bias_wait_pct"] == pytest.approx(0.2, rel=1e-9)
    assert figures["unit_wait_pct"] == pytest.approx(2.0, rel=1e-9)
    assert figures["vr_wait_pct"] == pytest.approx(0.05, rel=1e-9)
    assert figures["wait_error_pct"] == pytest.approx(2.0, rel=1e-9)
    assert figures["bias_ua"] == pytest.approx(5.7, rel=1e-12)
    assert figures["unit_ua"] == pytest.approx(0.76, rel=1e-12)
    assert figures["ref_vr_v"] == pytest.approx(1.2, rel=1e-12)


def test_wait_counts_from_the_ramp_end():
    print("startup: a 2 us ramp moves the wait end to 4.5 us, where every error is gone")
    table = stepped_waves()
    table["v(vdda)"] = np.interp(table["time"], [0, 2 * US], [0, 3.3])
    table["time"] = table["time"].copy()
    table["time"][-1] = 22 * US
    figures = startup_post.startup_figures(table)
    assert figures["settle_us"] == pytest.approx(2.0, abs=1e-9)
    assert figures["wait_error_pct"] == 0


def test_exponential_settling():
    print("startup: a 0.5 us time constant settles to 1% in tau ln 100")
    table = exponential_waves()
    figures = startup_post.startup_figures(table)
    expected = 0.5 * math.log(100 * (1 - math.exp(-40)))
    spacing = np.max(np.diff(table["time"])) / US
    print(f"startup: {figures['settle_us']:.4f} us against {expected:.4f} us, grid up to {spacing:.4f} us")
    assert expected - spacing <= figures["settle_us"] <= expected
    assert figures["bias_wait_pct"] == pytest.approx(100 * math.exp(-5), rel=1e-3)


def test_dead_bias_fails_both_figures():
    print("startup: a dead bias with vr at zero reads 20 us and 100%")
    table = stepped_waves()
    table["i(vcmp)"] = np.full(table["time"].shape, 1e-15)
    table["i(vp1)"] = np.full(table["time"].shape, 1e-15)
    table["v(vr)"] = np.zeros(table["time"].shape)
    figures = startup_post.startup_figures(table)
    assert figures["settle_us"] == pytest.approx(20.0)
    assert figures["wait_error_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("damage", ["truncated", "reversed bias", "reversed unit", "nan", "backwards",
                                    "no ramp", "short column", "dead supply"])
def test_rejects_damaged_waves(damage):
    print(f"startup: {damage} fails")
    table = stepped_waves()
    if damage == "truncated":
        table = {name: values[:-1] for name, values in table.items()}
    elif damage == "reversed bias":
        table["i(vcmp)"] = -table["i(vcmp)"]
    elif damage == "reversed unit":
        table["i(vp1)"] = -table["i(vp1)"]
    elif damage == "nan":
        table["v(vr)"][5] = np.nan
    elif damage == "backwards":
        table["time"][[6, 7]] = table["time"][[7, 6]]
    elif damage == "no ramp":
        table["v(vdda)"] = np.full(table["time"].shape, 3.3)
    elif damage == "short column":
        table["i(vp1)"] = table["i(vp1)"][:-1]
    else:
        table["v(vdda)"] = np.zeros(table["time"].shape)
    with pytest.raises(bench.BenchError):
        startup_post.startup_figures(table)


def test_script_prints_figures(tmp_path):
    print("startup: the post script prints the figures, and none for a missing column")
    write_table(tmp_path / "startup_waves.txt", stepped_waves())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    assert "settle_us = 3" in result.stdout.splitlines()
    assert "wait_error_pct = 2" in result.stdout.splitlines()
    text = (tmp_path / "startup_waves.txt").read_text().replace("v(vr)", "v(vx)")
    (tmp_path / "startup_waves.txt").write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
