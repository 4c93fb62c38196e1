# Comparator bench arithmetic
import importlib.util
import math
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("comparator_post", ROOT / "benches" / "comparator_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

T = post.PERIOD
VDDD = 1.2


def library(text=None):
    return post.parse_liberty(text if text is not None else (CASES / "setup_constraint.lib").read_text())


def ramp(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def edge_points(crossing, rising, length, low=0.0, high=VDDD):
    # a linear edge of the given 0-100% length crossing the middle at crossing
    start, stop = (low, high) if rising else (high, low)
    return [(crossing - length / 2, start), (crossing + length / 2, stop)]


def synthetic_waves(d_crossings, bits, d_length=0.5e-9, q_delay=0.3e-9):
    # three decisions whose D crosses vddd/2 at known times after each launch edge
    time = np.arange(0, (len(bits) + 0.6) * T, 5e-12)
    waves = {"time": time, "v(vddd)": np.full_like(time, VDDD)}
    launch = [(0.0, 0.0)]
    for index in range(1, 2 * len(bits) + 2):
        launch += edge_points(index * T / 2, True, 0.2e-9)
        launch += edge_points(index * T / 2 + T / 4, False, 0.2e-9)
    waves["v(clk)"] = ramp(time, launch)
    capture = [(0.0, VDDD)]
    for index in range(1, 2 * len(bits) + 2):
        capture += edge_points(index * T / 2 + 0.05e-9, False, 0.1e-9)
        capture += edge_points(index * T / 2 + T / 4 + 0.05e-9, True, 0.1e-9)
    waves["v(clk_n)"] = ramp(time, capture)
    d_points = [(0.0, 0.0)]
    q_points = [(0.0, 0.0)]
    level = 0
    for decision, (bit, crossing) in enumerate(zip(bits, d_crossings), 1):
        if bit != level:
            d_points += edge_points(decision * T + crossing, bool(bit), d_length)
            capture_time = decision * T + T / 4 + 0.05e-9
            q_points += edge_points(capture_time + q_delay, bool(bit), 0.1e-9)
            level = bit
    waves["v(decision_d)"] = ramp(time, d_points)
    waves["v(decision)"] = ramp(time, q_points)
    return waves


def rise_setup(d_slew, clock_slew):
    return 0.10 + 0.5 * (d_slew - 0.1) + 0.25 * (clock_slew - 0.1)


def fall_setup(d_slew, clock_slew):
    return 0.15 + 1.0 * (d_slew - 0.1) + 0.25 * (clock_slew - 0.1)


# Liberty tables

def test_setup_tables_read_known_values():
    tables = post.setup_tables(library())
    for d_slew, clock_slew in [(0.1, 0.1), (0.3, 0.3), (0.5, 0.2), (0.9, 0.05)]:
        assert post.interpolate(tables["rise_constraint"], d_slew, clock_slew) == pytest.approx(
            rise_setup(d_slew, clock_slew), abs=1e-9)
        assert post.interpolate(tables["fall_constraint"], d_slew, clock_slew) == pytest.approx(
            fall_setup(d_slew, clock_slew), abs=1e-9)


def test_setup_tables_follow_swapped_template():
    text = (CASES / "setup_constraint.lib").read_text()
    text = text.replace("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                        "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;")
    assert "variable_1 : related_pin_transition" in text
    tables = post.setup_tables(library(text))
    # the same numbers now mean CLK along rows, so the D slope is 0.25
    assert post.interpolate(tables["rise_constraint"], 0.5, 0.1) == pytest.approx(0.20, abs=1e-9)


def test_slew_settings():
    slews = post.slew_settings(library())
    assert slews["slew_lower_threshold_pct_rise"] == pytest.approx(0.2)
    assert slews["slew_upper_threshold_pct_fall"] == pytest.approx(0.8)
    assert slews["derate"] == 1
    assert slews["nom_voltage"] == pytest.approx(1.2)


def test_missing_setup_arc_fails():
    text = (CASES / "setup_constraint.lib").read_text().replace("setup_rising", "setup_falling")
    with pytest.raises(post.MeasureError):
        post.setup_tables(library(text))


def test_missing_cell_fails():
    text = (CASES / "setup_constraint.lib").read_text().replace("sg13g2_dfrbp_1", "sg13g2_dfrbp_2")
    with pytest.raises(post.MeasureError):
        post.setup_tables(library(text))


def test_garbled_liberty_fails():
    text = (CASES / "setup_constraint.lib").read_text()
    with pytest.raises(post.MeasureError):
        post.parse_liberty(text[: len(text) // 2])
    with pytest.raises(post.MeasureError):
        post.setup_tables(library(text.replace('"0.30, 0.40"', '"0.30"')))


def test_liberty_chosen_by_supply():
    assert post.liberty_for(1.08, "lib").name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert post.liberty_for(1.2, "lib").name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert post.liberty_for(1.32, "lib").name == "sg13g2_stdcell_fast_1p32V_m40C.lib"
    with pytest.raises(post.MeasureError):
        post.liberty_for(1.5, "lib")


def test_kit_setup_table_corner_value():
    # typed from the kit's typical library, first entry of the setup rise table
    path = post.liberty_for(1.2)
    tables = post.setup_tables(post.parse_liberty(path.read_text()))
    assert post.interpolate(tables["rise_constraint"], 0.0186, 0.0186) == pytest.approx(0.112479, abs=1e-6)
    assert post.interpolate(tables["fall_constraint"], 0.0186, 0.0186) == pytest.approx(0.114924, abs=1e-6)


# Edges, decisions and timing

def test_transition_of_a_known_ramp():
    time = np.linspace(0, 10e-9, 10001)
    wave = ramp(time, [(2e-9, 0.0), (3e-9, VDDD)])
    assert post.transition(time, wave, 2.5e-9, 0.2 * VDDD, 0.8 * VDDD, +1) == pytest.approx(0.6e-9, abs=2e-12)
    with pytest.raises(post.MeasureError):
        post.transition(time, wave, 2.5e-9, 0.2 * VDDD, 0.8 * VDDD, -1)


def test_decision_timing_known_answer():
    bits = [1, 0, 1]
    waves = synthetic_waves([9e-9, 12e-9, 14e-9], bits)
    edges = post.decision_edges(waves, 3, VDDD)
    assert edges[1][0] == pytest.approx(2 * T, abs=1e-12)
    assert edges[1][1] == pytest.approx(2 * T + T / 4 + 0.05e-9, abs=1e-12)
    assert post.read_bits(waves, edges, VDDD) == bits
    slews = post.slew_settings(library())
    timings = post.decision_timing(waves, edges, bits, VDDD, post.setup_tables(library()), slews)
    assert sorted(timings) == [2, 3]
    # a 0.5 ns edge is 0.3 ns from 20% to 80%, the clock's 0.1 ns edge 0.06 ns
    falling = fall_setup(0.3, 0.06) * 1e-9
    rising = rise_setup(0.3, 0.06) * 1e-9
    assert timings[2]["d_slew"] == pytest.approx(0.3e-9, abs=2e-12)
    assert timings[2]["clock_slew"] == pytest.approx(0.06e-9, abs=2e-12)
    assert timings[2]["to_d"] == pytest.approx(12e-9, abs=2e-12)
    assert timings[2]["setup"] == pytest.approx(falling, abs=2e-12)
    assert timings[2]["delay"] == pytest.approx(12e-9 + falling, abs=4e-12)
    assert timings[2]["spare"] == pytest.approx(T / 4 + 0.05e-9 - 12e-9 - falling, abs=4e-12)
    assert timings[3]["setup"] == pytest.approx(rising, abs=2e-12)
    assert timings[3]["delay"] == pytest.approx(14e-9 + rising, abs=4e-12)
    assert timings[3]["spare"] == pytest.approx(T / 4 + 0.05e-9 - 14e-9 - rising, abs=4e-12)


def test_wrong_decision_is_read():
    waves = synthetic_waves([9e-9, 12e-9, 14e-9], [1, 0, 1])
    edges = post.decision_edges(waves, 3, VDDD)
    assert post.read_bits(waves, edges, VDDD) != [0, 1, 0]


def test_missing_output_edge_fails():
    waves = synthetic_waves([9e-9, 12e-9, 14e-9], [1, 1, 1])
    edges = post.decision_edges(waves, 3, VDDD)
    slews = post.slew_settings(library())
    with pytest.raises(post.MeasureError):
        post.decision_timing(waves, edges, [1, 0, 1], VDDD, post.setup_tables(library()), slews)


def test_late_edge_reads_as_late():
    waves = synthetic_waves([9e-9, 25e-9, 14e-9], [1, 0, 1])
    edges = post.decision_edges(waves, 3, VDDD)
    slews = post.slew_settings(library())
    timings = post.decision_timing(waves, edges, [1, 0, 1], VDDD, post.setup_tables(library()), slews)
    assert timings[2]["spare"] < -5e-9


def test_missing_waveform_fails():
    waves = synthetic_waves([9e-9, 12e-9, 14e-9], [1, 0, 1])
    del waves["v(clk_n)"]
    with pytest.raises(post.MeasureError):
        post.decision_edges(waves, 3, VDDD)


def test_missing_clock_edge_fails():
    waves = synthetic_waves([9e-9, 12e-9, 14e-9], [1, 0, 1])
    waves["v(clk)"] = np.zeros_like(waves["time"])
    with pytest.raises(post.MeasureError):
        post.decision_edges(waves, 3, VDDD)


def test_time_constant_known_answer():
    timings = {27: {"to_d": 13e-9}, 29: {"to_d": 12e-9}, 31: {"to_d": 7e-9}, 33: {"to_d": 6e-9}}
    slow, fast, tau = post.time_constant(timings)
    assert slow == pytest.approx(13e-9)
    assert fast == pytest.approx(7e-9)
    assert tau == pytest.approx(6e-9 / math.log(100))
    del timings[31]
    with pytest.raises(post.MeasureError):
        post.time_constant(timings)


def test_threshold_known_answer():
    staircase = [(-150 + 20 * step, 0) for step in range(16)]
    assert post.threshold_na([0] * 8 + [1] * 8, staircase, 20) == pytest.approx(0)
    assert post.threshold_na([0] * 9 + [1] * 7, staircase, 20) == pytest.approx(20)
    assert post.threshold_na([0] * 3 + [1] * 13, staircase, 20) == pytest.approx(-100)
    assert post.threshold_na([0] * 13 + [1] * 12, post.STAIRCASE) == pytest.approx(5)
    with pytest.raises(post.MeasureError):
        post.threshold_na([0] * 8 + [1, 0] + [1] * 6, staircase, 20)
    with pytest.raises(post.MeasureError):
        post.threshold_na([1] * 8 + [0] * 8, staircase, 20)
    with pytest.raises(post.MeasureError):
        post.threshold_na([0] * 8 + [1] * 7, staircase, 20)


# Waveform file

def test_read_waves(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n 2e-9 2 3\n")
    waves = post.read_waves(path)
    assert waves["v(b)"][2] == 3
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 x\n")
    with pytest.raises(post.MeasureError):
        post.read_waves(path)
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5\n 2e-9 2 3\n")
    with pytest.raises(post.MeasureError):
        post.read_waves(path)
    with pytest.raises(post.MeasureError):
        post.read_waves(tmp_path / "absent.txt")


def test_missing_run_prints_no_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    assert not re.search(r"^\w+ = ", capsys.readouterr().out, flags=re.M)


# Thin-oxide stress

NETLIST = """* stress case
.subckt level_shifter vdda vddd vss in out out_n
XM1 in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u
XM3 out_n in vss vss sg13_hv_nmos w=2u l=0.45u
.ends
.subckt comparator vdda vddd vss node
XMQ1 node vss top
+ vddd sg13_lv_pmos w=0.6u l=0.13u
XMC1 top node vdda vdda sg13_hv_pmos w=1u l=0.45u
.ends
.subckt other vddd vss a
XN0 a vddd vss vss sg13_lv_nmos w=1u l=0.13u
.ends
Xcmp vdda vddd_cmp 0 mid comparator
Xls vdda vddd 0 drive out out_b level_shifter
Xother vddd 0 free other
"""


def stress_waves(top_peak):
    time = np.linspace(0, 10e-9, 101)
    waves = {"time": time}
    for name in ["vdda", "vddd", "vddd_cmp", "mid", "drive", "xls.in_b", "xcmp.top", "free"]:
        waves[f"v({name})"] = np.full_like(time, VDDD)
    waves["v(vdda)"][:] = 3.6
    waves["v(free)"][:] = 3.6
    waves["v(mid)"][:] = 0.0
    waves["v(xcmp.top)"][40] = top_peak
    return waves


def test_thin_oxide_devices_from_netlist():
    devices = dict(post.thin_oxide_devices(NETLIST))
    assert devices == {
        "xcmp.xmq1": ["mid", "0", "xcmp.top", "vddd_cmp"],
        "xls.xm1": ["xls.in_b", "drive", "0", "0"],
    }


def test_thin_oxide_excess_known_answer():
    devices = post.thin_oxide_devices(NETLIST)
    excess, device, when = post.thin_oxide_excess(stress_waves(1.7), devices, VDDD)
    assert excess == pytest.approx(0.5)
    assert device == "xcmp.xmq1"
    assert when == pytest.approx(4e-9)
    excess, _, _ = post.thin_oxide_excess(stress_waves(-0.3), devices, VDDD)
    assert excess == pytest.approx(0.3)
    excess, _, _ = post.thin_oxide_excess(stress_waves(VDDD), devices, VDDD)
    assert excess == pytest.approx(0.0)


def test_thin_oxide_missing_node_fails():
    devices = post.thin_oxide_devices(NETLIST)
    waves = stress_waves(1.7)
    del waves["v(xcmp.top)"]
    with pytest.raises(post.MeasureError):
        post.thin_oxide_excess(waves, devices, VDDD)


def test_thin_oxide_needs_both_cells():
    with pytest.raises(post.MeasureError):
        post.thin_oxide_devices(NETLIST.replace("level_shifter", "shifter"))


# The deck's inputs against the expected decisions

def pwl_values(text, name):
    match = re.search(rf"^{name} 0 \w+ PWL\((.*?)\)", text, flags=re.S | re.M)
    words = match.group(1).replace("+", " ").split()
    scale = {"n": 1e-9, "u": 1e-6}

    def value(word):
        return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)

    return [(value(words[i]), value(words[i + 1])) for i in range(0, len(words), 2)]


def test_deck_inputs_match_cases():
    text = (ROOT / "benches" / "comparator.sp").read_text()
    positive = pwl_values(text, "Iinp")
    negative = pwl_values(text, "Iinn")
    cases = post.CASES + post.STAIRCASE
    for decision, (difference, common) in enumerate(cases, 1):
        at = decision * T
        p = np.interp(at, *zip(*positive))
        n = np.interp(at, *zip(*negative))
        assert (p - n) * 1e9 == pytest.approx(difference, abs=1e-3), decision
        assert (p + n) / 2 * 1e9 == pytest.approx(common, abs=1e-3), decision
    assert post.expected_bits(post.CASES)[:5] == [1, 0, 1, 0, 1]
    for decision in post.SMALL_DECISIONS + post.LARGE_DECISIONS:
        bits = post.expected_bits(post.CASES)
        assert bits[decision - 1] != bits[decision - 2]
    assert {abs(post.CASES[d - 1][0]) for d in post.SMALL_DECISIONS} == {50}
    assert {abs(post.CASES[d - 1][0]) for d in post.LARGE_DECISIONS} == {5000}
