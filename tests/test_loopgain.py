# Loop gain measurement tests

import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from okesigma import loopgain

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "loop_two_pole.sp"
BENCH = ROOT / "benches" / "ref_loop.sp"

# the case deck's elements
GM1, R1, C1 = 1e-3, 1e6, 600e-12
GM2, R2, C2, CFB = 100e-6, 50e3, 0.5e-12, 1.5e-12

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def two_pole_margin():
    # unity crossing of A/((1 + s/p1)(1 + s/p2)) from the quadratic in f^2
    gain = GM1 * R1 * GM2 * R2
    pole1 = 1 / (2 * math.pi * R1 * C1)
    pole2 = 1 / (2 * math.pi * R2 * (C2 + CFB))
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2)), unity


def run_case(folder, replace=None):
    text = CASE.read_text()
    if replace:
        old, new = replace
        assert old in text
        text = text.replace(old, new)
    deck = folder / "case.sp"
    deck.write_text(text)
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True)
    return folder


def probe_lines(path):
    # the probe elements and the control lines from the first ac to the last wrdata
    lines = [line.strip() for line in path.read_text().splitlines()]
    elements = [line for line in lines if line.startswith(("vinj ", "iinj "))]
    start = next(k for k, line in enumerate(lines) if line.startswith("ac "))
    end = max(k for k, line in enumerate(lines) if line.startswith("wrdata "))
    return elements + lines[start:end + 1]


def test_middlebrook_on_known_impedances():
    print("loopgain: both injections combine to A Zl/(Zs + Zl)")
    omega = 2 * math.pi * np.logspace(1, 8, 50)
    gain = 1e4 / (1 + 1j * omega / 1e3)
    source = 5e4 / (1 + 1j * omega * 5e4 * 0.5e-12)
    load = 1 / (1j * omega * 1.5e-12)
    voltage_ratio = gain + source / load
    current_ratio = (1 + gain) * load / source
    expected = gain * load / (source + load)
    assert np.allclose(loopgain.middlebrook(voltage_ratio, current_ratio), expected, rtol=1e-9)


def test_bench_uses_the_case_probe():
    print("loopgain: ref_loop and the case deck share the probe and its runs")
    assert probe_lines(BENCH) == probe_lines(CASE)


@needs_ngspice
def test_known_margin(tmp_path):
    print("loopgain: two-pole loop against its margin by hand")
    margin, unity = two_pole_margin()
    figures = loopgain.measure(run_case(tmp_path))
    print(f"loopgain: by hand {margin:.2f} deg at {unity / 1e6:.3f} MHz, "
          f"measured {figures['phase_margin_deg']:.2f} deg at {figures['unity_mhz']:.3f} MHz")
    assert abs(figures["phase_margin_deg"] - margin) < 1.0
    assert abs(figures["unity_mhz"] * 1e6 / unity - 1) < 0.01
    assert abs(figures["dc_gain_db"] - 20 * math.log10(GM1 * R1 * GM2 * R2)) < 0.1


@needs_ngspice
def test_voltage_alone_misreads(tmp_path):
    print("loopgain: the voltage ratio alone misses the load's pole")
    margin, _ = two_pole_margin()
    freq, _, voltage_ratio, _ = loopgain.loop_gain(run_case(tmp_path))
    alone, _ = loopgain.phase_margin(freq, voltage_ratio)
    print(f"loopgain: voltage ratio alone {alone:.2f} deg, true {margin:.2f} deg")
    assert alone - margin > 15


@needs_ngspice
@pytest.mark.parametrize("name, replace, message", [
    ("current into the load side", ("iinj 0 vr", "iinj 0 fb"), "not negative feedback"),
    ("reversed probe source", ("vinj fb vr", "vinj vr fb"), "not passive"),
    ("positive feedback", ("g2 vr 0 o1 0", "g2 0 vr o1 0"), "not negative feedback"),
    ("dead first stage", ("g1 0 o1 fb 0 1m", "g1 0 o1 fb 0 1n"), "loop is dead"),
])
def test_faults_fail(tmp_path, name, replace, message):
    print(f"loopgain: {name} must fail")
    with pytest.raises(loopgain.LoopError, match=message):
        loopgain.measure(run_case(tmp_path, replace))


def test_no_unity_crossing_fails():
    print("loopgain: a loop that never falls through unity has no margin")
    freq = np.logspace(1, 9, 100)
    with pytest.raises(loopgain.LoopError, match="never falls"):
        loopgain.phase_margin(freq, 100 / (1 + 1j * freq / 1e15))
