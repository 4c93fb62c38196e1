# Power sum and OpenSTA report tests

import pathlib

import pytest

from okesigma import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
REPORT = ROOT / "tests" / "cases" / "opensta_power.txt"

# the banner that OpenSTA prints before the report
BANNER = "OpenSTA 3.1.0\nLicense GPLv3\n"


def test_report_total():
    print("power: the case report's total is 50 uW")
    assert bench.opensta_total_power(BANNER + REPORT.read_text()) == pytest.approx(50e-6, rel=1e-12)


@pytest.mark.parametrize("damage, old, new", [
    ("no Total row", "Total                  4.30e-05", "Sum                    4.30e-05"),
    ("a letter in the total", "5.00e-05 100.0%", "5.00e-0S 100.0%"),
    ("nan in the total", "5.00e-05 100.0%", "nan 100.0%"),
    ("a halved total", "5.00e-05 100.0%", "2.50e-05 100.0%"),
    ("a doubled group", "4.30e-05  86.0%", "8.60e-05  86.0%"),
    ("a negative part", "1.50e-06   5.00e-05", "-1.50e-06   5.00e-05"),
    ("a cut Total row", "   1.50e-06   5.00e-05 100.0%", ""),
    ("power in mW", "Power (Watts)", "Power (mW)"),
    ("no header", "Group                  Internal", "Group                  Inside"),
    ("no Clock row", "Clock                  2.00e-06", "Clocks                 2.00e-06"),
])
def test_report_damage_fails(damage, old, new):
    print(f"power: a report with {damage} fails")
    text = REPORT.read_text()
    assert old in text
    with pytest.raises(bench.BenchError):
        bench.opensta_total_power(text.replace(old, new, 1))


def test_report_twice_fails():
    print("power: two reports in one log fail")
    with pytest.raises(bench.BenchError):
        bench.opensta_total_power(REPORT.read_text() * 2)


def test_empty_report_fails():
    print("power: OpenSTA's banner alone fails")
    with pytest.raises(bench.BenchError):
        bench.opensta_total_power(BANNER)


def test_power_sum():
    print("power: 480 uA at 3.3 V, 3.5 uA at 1.2 V and 64 uW of logic")
    figures = bench.power_figures(480e-6, 3.3, 3.5e-6, 1.2, 64e-6)
    print(f"power: {figures}")
    assert figures["analog_mw"] == pytest.approx(1.584, rel=1e-12)
    assert figures["cells_mw"] == pytest.approx(0.0042, rel=1e-12)
    assert figures["logic_estimate_mw"] == pytest.approx(0.064, rel=1e-12)
    assert figures["total_mw"] == pytest.approx(1.6522, rel=1e-12)


def test_power_sum_keeps_supplies_apart():
    print("power: each current goes with its own supply")
    figures = bench.power_figures(100e-6, 3.0, 10e-6, 1.0, 0.0)
    assert figures["total_mw"] == pytest.approx(0.31, rel=1e-12)
    swapped = bench.power_figures(10e-6, 1.0, 100e-6, 3.0, 0.0)
    assert swapped["analog_mw"] == pytest.approx(0.01, rel=1e-12)


@pytest.mark.parametrize("values", [
    (-480e-6, 3.3, 3.5e-6, 1.2, 64e-6),
    (480e-6, 3.3, -3.5e-6, 1.2, 64e-6),
    (480e-6, 0.0, 3.5e-6, 1.2, 64e-6),
    (480e-6, 3.3, 3.5e-6, 1.2, -64e-6),
    (float("nan"), 3.3, 3.5e-6, 1.2, 64e-6),
    (480e-6, 3.3, 3.5e-6, 1.2, float("inf")),
])
def test_power_sum_rejects(values):
    print(f"power: rejects {values}")
    with pytest.raises(bench.BenchError):
        bench.power_figures(*values)
