# Noise reference term tests

import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

from okesigma import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_post.py"


def load_script():
    spec = importlib.util.spec_from_file_location("noise_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise_post = load_script()


def known_values(**changes):
    # 25 uA cells: own 0.3 nV gives 12 uV, common 0.5 nV leaves 0.4 nV, so 16 uV,
    # and with 63 uV of front end the total is 65 uV
    values = {"int1_node": 0.81, "int1_node_n": 0.809, "cell_p": 25e-6, "cell_n": 25e-6,
              "front_top": 49999.93, "front_total": 63e-6, "common_total": 5e-10, "own_total": 3e-10}
    values.update(changes)
    return values


def write_values(path, values):
    # lines as ngspice's print writes them with numdgt 15
    path.write_text("".join(f"{name} = {value:.15e}\n" for name, value in values.items()))
    return path


def test_known_total():
    print("noise: 63 uV front end and 16 uV reference make 65 uV")
    figures, live = noise_post.noise_figures(known_values())
    print(f"noise: {figures}")
    assert live
    assert figures["cell_own_uvrms"] == pytest.approx(12.0, rel=1e-12)
    assert figures["ref_uvrms"] == pytest.approx(16.0, rel=1e-12)
    assert figures["front_uvrms"] == pytest.approx(63.0, rel=1e-12)
    assert figures["vin_uvrms"] == pytest.approx(65.0, rel=1e-12)
    assert figures["dac1_cell_ua"] == pytest.approx(25.0, rel=1e-12)


def test_cell_current_scales_the_reference():
    print("noise: the reference term goes as FS over the mean of both cells")
    figures, _ = noise_post.noise_figures(known_values(cell_p=20e-6, cell_n=30e-6))
    assert figures["ref_uvrms"] == pytest.approx(16.0, rel=1e-12)
    figures, _ = noise_post.noise_figures(known_values(cell_p=20e-6, cell_n=20e-6))
    assert figures["ref_uvrms"] == pytest.approx(20.0, rel=1e-12)
    assert figures["cell_own_uvrms"] == pytest.approx(15.0, rel=1e-12)


@pytest.mark.parametrize("changes", [
    {"int1_node": 0.02, "int1_node_n": 0.02},
    {"int1_node": 3.2},
    {"cell_p": 0.1e-6, "cell_n": 0.1e-6},
    {"cell_n": -25e-6},
    {"cell_p": 50e-6, "cell_n": 50e-6},
])
def test_dead_front_end_gives_no_figure(changes):
    print(f"noise: {changes} leaves vin_uvrms out")
    figures, live = noise_post.noise_figures(known_values(**changes))
    assert not live
    assert "vin_uvrms" not in figures


@pytest.mark.parametrize("changes", [
    {"common_total": 2e-10},
    {"own_total": -3e-10},
    {"front_total": -63e-6},
    {"front_top": 25e3},
    {"front_top": 100e3},
])
def test_rejects_inconsistent_totals(changes):
    print(f"noise: {changes} fails")
    with pytest.raises(bench.BenchError):
        noise_post.noise_figures(known_values(**changes))


def test_reads_printed_values(tmp_path):
    print("noise: values read back from a print file")
    path = write_values(tmp_path / "noise_values.txt", known_values())
    assert bench.read_values(path, noise_post.NAMES) == pytest.approx(known_values(), rel=1e-14)


@pytest.mark.parametrize("damage", ["missing file", "missing name", "twice", "letter", "nan", "empty"])
def test_rejects_damaged_values(tmp_path, damage):
    print(f"noise: a values file with {damage} fails")
    path = write_values(tmp_path / "noise_values.txt", known_values())
    text = path.read_text()
    if damage == "missing file":
        path.unlink()
    elif damage == "missing name":
        path.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("own_total")))
    elif damage == "twice":
        path.write_text(text + "own_total = 1e-10\n")
    elif damage == "letter":
        path.write_text(text.replace("own_total = 3", "own_total = x"))
    elif damage == "nan":
        path.write_text(text.replace("own_total = 3.000000000000000e-10", "own_total = nan"))
    else:
        path.write_text("")
    with pytest.raises(bench.BenchError):
        bench.read_values(path, noise_post.NAMES)


def test_script_prints_figures(tmp_path):
    print("noise: the post script prints vin_uvrms only for a live front end")
    write_values(tmp_path / "noise_values.txt", known_values())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    assert "vin_uvrms = 65" in result.stdout.splitlines()
    write_values(tmp_path / "noise_values.txt", known_values(int1_node=0.02))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "vin_uvrms" not in result.stdout
    (tmp_path / "noise_values.txt").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
