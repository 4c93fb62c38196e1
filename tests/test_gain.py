# Integrator gain formula tests

import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from okesigma import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "integrator_gain.sp"
TRIM = ROOT / "benches" / "trim.sp"

# the modulator period, 1/12.8 MHz, typed in so that a changed constant fails
PERIOD = 78.125e-9

# the case deck's elements
GM, CAP, LEAK = 160e-6, 100e-12, 1 / 40e3

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def response(frequency, gm=GM, cap=CAP, leak=LEAK, drive=1.0):
    # output current of a leaky integrator driven by a current of amplitude drive
    return drive * gm / (leak + 2j * np.pi * np.asarray(frequency) * cap)


def write_ac(path, frequency, currents, header=None):
    # a file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames
    names = header or ["frequency"] + [f"i({probe})" for probe in currents for _ in range(2)]
    rows = [" ".join(f"{name:<24}" for name in names)]
    for k, value in enumerate(frequency):
        fields = [value] + [part for current in currents.values()
                            for part in (current[k].real, current[k].imag)]
        rows.append(" ".join(f"{field: .15e}" for field in fields))
    path.write_text("\n".join(rows) + "\n")
    return path


def run_case(folder, replace=()):
    text = CASE.read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    (folder / "case.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "case_gain.txt"


def sweep_lines(text):
    # each ac line with the wrdata line after it
    lines = [line.strip() for line in text.splitlines()]
    return [lines[k] + "\n" + lines[k + 1] + "\n" for k, line in enumerate(lines) if line.startswith("ac ")]


def drives(text, names):
    # AC magnitudes of the named current sources
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in names:
            found[fields[0].lower()] = float(fields[fields.index("ac") + 1])
    return [found[name] for name in names]


def test_period_is_the_modulator_period():
    print("gain: the formula's period is 1/12.8 MHz")
    assert bench.PERIOD == pytest.approx(PERIOD, rel=1e-12)
    assert PERIOD == pytest.approx(1 / 12.8e6, rel=1e-12)


def test_known_integrator():
    print("gain: A = T gm/C of a leaky integrator on an uneven grid")
    frequency = np.array([200e3, 251.8e3, 317e3, 399.05e3])
    gain = bench.integrator_gain(frequency, response(frequency), 1.0)
    print(f"gain: {gain:.9f} against {PERIOD * GM / CAP:.9f}")
    assert gain == pytest.approx(PERIOD * GM / CAP, rel=1e-12)
    assert gain == pytest.approx(0.125, rel=1e-12)


@pytest.mark.parametrize("leak", [0.0, 1e-6, 25e-6, 1e-3])
def test_leak_drops_out(leak):
    print(f"gain: a leak of {leak * 1e6:g} uS leaves A alone")
    frequency = np.array([200e3, 400e3])
    assert bench.integrator_gain(frequency, response(frequency, leak=leak), 1.0) == pytest.approx(0.125, rel=1e-12)


def test_drive_scales_out():
    print("gain: the output is taken over the input current")
    frequency = np.array([200e3, 400e3])
    assert bench.integrator_gain(frequency, response(frequency, drive=0.5), 0.5) == pytest.approx(0.125, rel=1e-12)
    assert bench.integrator_gain(frequency, response(frequency, drive=0.5), 1.0) == pytest.approx(0.0625, rel=1e-12)


def test_second_integrator_values():
    print("gain: gm 40 uS into 25 pF gives 1/8, 50 pF gives 1/16")
    frequency = np.array([200e3, 400e3])
    assert bench.integrator_gain(frequency, response(frequency, gm=40e-6, cap=25e-12), 1.0) == pytest.approx(0.125)
    assert bench.integrator_gain(frequency, response(frequency, gm=40e-6, cap=50e-12), 1.0) == pytest.approx(0.0625)


@pytest.mark.parametrize("frequency, output", [
    ([200e3], [1e-3]),
    ([], []),
    ([400e3, 200e3], list(response([400e3, 200e3]))),
    ([200e3, 200e3], list(response([200e3, 200e3]))),
    ([200e3, 400e3], [1e-3, 1e-3]),
    ([200e3, 400e3], list(response([400e3, 200e3]))),
    ([200e3, 400e3], [1e-3, 0.0]),
    ([200e3, 400e3], [1e-3, float("nan")]),
    ([200e3, 400e3, 500e3], list(response([200e3, 400e3]))),
])
def test_rejects_bad_sweeps(frequency, output):
    print(f"gain: rejects {frequency} / {np.round(np.abs(output), 6)}")
    with pytest.raises(bench.BenchError):
        bench.integrator_gain(frequency, output, 1.0)


def test_reads_differential_file(tmp_path):
    print("gain: the file's two ammeters give the differential output")
    frequency = np.array([200e3, 251.8e3, 317e3, 399.05e3])
    output = response(frequency)
    path = write_ac(tmp_path / "gain.txt", frequency, {"vam_p": output / 2, "vam_n": -output / 2})
    assert bench.gain_from_file(path, "vam_p", "vam_n") == pytest.approx(0.125, rel=1e-12)
    # one ammeter alone carries half the current
    path = write_ac(tmp_path / "single.txt", frequency, {"vam_p": output / 2, "vam_n": 0 * output})
    assert bench.gain_from_file(path, "vam_p", "vam_n") == pytest.approx(0.0625, rel=1e-12)


@pytest.mark.parametrize("damage", ["missing", "one point", "no header", "other probe", "letter", "nan", "short row"])
def test_rejects_damaged_file(tmp_path, damage):
    print(f"gain: a file with {damage} fails")
    frequency = np.array([200e3, 251.8e3, 317e3, 399.05e3])
    output = response(frequency)
    path = write_ac(tmp_path / "gain.txt", frequency, {"vam_p": output / 2, "vam_n": -output / 2})
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "one point":
        path.write_text("\n".join(lines[:2]) + "\n")
    elif damage == "no header":
        path.write_text("\n".join(lines[1:]) + "\n")
    elif damage == "other probe":
        path.write_text(path.read_text().replace("i(vam_n)", "i(vac_n)"))
    elif damage == "letter":
        path.write_text(path.read_text().replace("e-0", "x-0", 1))
    elif damage == "nan":
        lines[2] = re.sub(r"\S+$", "nan", lines[2])
        path.write_text("\n".join(lines) + "\n")
    else:
        lines[3] = " ".join(lines[3].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError):
        bench.gain_from_file(path, "vam_p", "vam_n")


@needs_ngspice
def test_case_deck(tmp_path):
    print("gain: the linear case deck through ngspice reads T gm/C")
    gain = bench.gain_from_file(run_case(tmp_path), "vam_p", "vam_n")
    print(f"gain: {gain:.9f} against {PERIOD * GM / CAP:.9f}")
    assert gain == pytest.approx(PERIOD * GM / CAP, rel=1e-6)


@needs_ngspice
@pytest.mark.parametrize("leak", ["10k", "1meg"])
def test_case_deck_leak(tmp_path, leak):
    print(f"gain: the case deck with {leak} leaks still reads T gm/C")
    path = run_case(tmp_path, [("rleakp xp 0 40k", f"rleakp xp 0 {leak}"), ("rleakn xn 0 40k", f"rleakn xn 0 {leak}")])
    assert bench.gain_from_file(path, "vam_p", "vam_n") == pytest.approx(0.125, rel=1e-6)


@needs_ngspice
def test_case_deck_capacitance(tmp_path):
    print("gain: doubling C in the case deck halves A")
    path = run_case(tmp_path, [("cp xp 0 100p", "cp xp 0 200p"), ("cn xn 0 100p", "cn xn 0 200p")])
    assert bench.gain_from_file(path, "vam_p", "vam_n") == pytest.approx(0.0625, rel=1e-6)


def test_decks_share_the_sweep():
    print("gain: the case deck, the trim bench and the gain deck write the same sweep")
    case = CASE.read_text()
    trim = TRIM.read_text()
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}
    deck = bench.gain_deck(settings, 13)
    assert sweep_lines(case) == [bench.gain_lines("case_gain.txt", "vam_p", "vam_n", 200e3, 400e3)]
    assert sweep_lines(trim) == [bench.gain_lines("trim_ac_{$tag}.txt", "vam_p", "vam_n", 200e3, 400e3)]
    assert sweep_lines(deck) == [bench.gain_lines(bench.GAIN_FILES[0], "vam_p", "vam_n", 200e3, 400e3),
                                 bench.gain_lines(bench.GAIN_FILES[1], "vac_p", "vac_n", 200e3, 400e3)]


def test_decks_drive_one_ampere():
    print("gain: every gain deck drives 0.5 A into each side in opposite phase")
    assert bench.GAIN_DRIVE == 1.0
    assert drives(CASE.read_text(), ["iinp", "iinn"]) == [0.5, -0.5]
    assert drives(TRIM.read_text(), ["iac1p", "iac1n"]) == [0.5, -0.5]
    deck = bench.gain_deck({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, 13)
    assert drives(deck, ["iac1p", "iac1n"]) == [0.5, -0.5]
    # int2 is driven by 0.5 A on each side with the n side's phase at 180 deg
    assert "alter @iac2p[acmag] = 0.5" in deck and "alter @iac2n[acmag] = 0.5" in deck
    assert "alter @iac2n[acphase] = 180" in deck
    assert "alter @iac1p[acmag] = 0" in deck and "alter @iac1n[acmag] = 0" in deck
