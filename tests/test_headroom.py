# Headroom bench tests

import importlib.util
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from okesigma import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "headroom_one_device.sp"

spec = importlib.util.spec_from_file_location("headroom", ROOT / "benches" / "headroom.py")
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def two_devices():
    # an NMOS whose margin dips to 0.12 V at 6 us, and a PMOS that sits at 0.05 V from 4 us
    time = np.linspace(0, 10e-6, 1001)
    nmos_vds = np.full_like(time, 0.50)
    nmos_vds[600] = 0.35
    nmos_vdss = np.full_like(time, 0.23)
    pmos_vds = np.where(time < 4e-6, 0.80, 0.45)
    pmos_vdss = np.full_like(time, 0.40)
    vds = {"nmos": nmos_vds, "pmos": pmos_vds}
    vdss = {"nmos": nmos_vdss, "pmos": pmos_vdss}
    return time, vds, vdss


def test_margin_known_answer():
    print("headroom: least vds - vdss of each device and its time")
    time, vds, vdss = two_devices()
    result = headroom.margins(time, vds, vdss, start=0.0)
    margin, at, drain, saturation = result["nmos"]
    assert margin == pytest.approx(0.12, abs=1e-12)
    assert at == pytest.approx(6e-6)
    assert (drain, saturation) == (pytest.approx(0.35), pytest.approx(0.23))
    margin, at, _, _ = result["pmos"]
    assert margin == pytest.approx(0.05, abs=1e-12)
    assert at == pytest.approx(4e-6, abs=10e-9)
    assert headroom.smallest(result) == "pmos"


def test_margin_window_starts_after_the_wait():
    print("headroom: a dip before the start of the window is not counted")
    time, vds, vdss = two_devices()
    vds["nmos"][100] = 0.10
    assert headroom.margins(time, vds, vdss, start=0.0)["nmos"][0] == pytest.approx(-0.13)
    assert headroom.margins(time, vds, vdss, start=2e-6)["nmos"][0] == pytest.approx(0.12)


def test_smallest_is_order_free():
    print("headroom: the least margin wins in either order of the devices")
    first = {"a": (0.08, 1e-6, 0.5, 0.42), "b": (0.03, 2e-6, 0.4, 0.37)}
    second = dict(reversed(list(first.items())))
    assert headroom.smallest(first) == headroom.smallest(second) == "b"


def test_pmos_in_the_wrong_sense_fails():
    print("headroom: a PMOS read as v(d) - v(s) fails instead of reading as a margin")
    time, vds, vdss = two_devices()
    vds["pmos"] = -vds["pmos"]
    with pytest.raises(bench.BenchError, match="wrong sense"):
        headroom.margins(time, vds, vdss, start=0.0)


@pytest.mark.parametrize("damage", ["missing", "short", "nan", "zero_vdss", "no_devices", "backwards"])
def test_garbled_input_fails(damage):
    print(f"headroom: {damage} input fails")
    time, vds, vdss = two_devices()
    if damage == "missing":
        del vdss["pmos"]
    elif damage == "short":
        vds["nmos"] = vds["nmos"][:-5]
    elif damage == "nan":
        vdss["nmos"][500] = np.nan
    elif damage == "zero_vdss":
        vdss["pmos"][:] = 0.0
    elif damage == "no_devices":
        vds, vdss = {}, {}
    elif damage == "backwards":
        time = time[::-1]
    with pytest.raises(bench.BenchError):
        headroom.margins(time, vds, vdss, start=0.0)


def test_window_with_no_points_fails():
    print("headroom: a run that ends before the wait gives no margin")
    time, vds, vdss = two_devices()
    with pytest.raises(bench.BenchError):
        headroom.margins(time, vds, vdss, start=20e-6)


def test_conversion_mean_known_answer():
    print("headroom: 45 ones in the 48 periods after settling read 0.875 FS")
    bits = ([1] * 15 + [0]) * 4
    assert headroom.conversion_mean(bits, 0.9, settle=16) == pytest.approx(0.875)


def test_long_run_after_a_step_is_live():
    print("headroom: a loop that holds 1 for 59 periods after a step near full scale is live")
    bits = [0] * 5 + [1] * 59
    assert headroom.conversion_mean(bits, 0.9, settle=16) == pytest.approx(1.0)


@pytest.mark.parametrize("bits", [[1] * 64, [0] * 64, [1, 0] * 32, [0] * 60 + [1] * 4, [], [1, 2, 1] * 20])
def test_stuck_dead_or_garbled_loop_fails(bits):
    print("headroom: a stuck, dead, wrong-signed or garbled bitstream fails")
    with pytest.raises(bench.BenchError):
        headroom.conversion_mean(bits, 0.9, settle=16)


def write_raw(path, names, values, flags="real", points=None):
    values = np.asarray(values, dtype="<f8")
    header = ["Title: case", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or values.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())


def test_read_raw_known_values(tmp_path):
    print("headroom: a binary raw file reads back by name")
    values = np.array([[0.0, 0.5, 0.2], [1e-9, 0.6, 0.25], [2e-9, 0.7, 0.3]])
    write_raw(tmp_path / "case.raw", ["time", "v(@n.xm1.nsg13_hv_nmos[vds])", "v(dn)"], values)
    vectors = headroom.read_raw(tmp_path / "case.raw")
    assert np.allclose(vectors["time"], values[:, 0])
    assert np.allclose(vectors["@n.xm1.nsg13_hv_nmos[vds]"], values[:, 1])
    assert np.allclose(vectors["v(dn)"], values[:, 2])


@pytest.mark.parametrize("damage", ["truncated", "complex", "count", "absent", "text"])
def test_read_raw_rejects_garbage(tmp_path, damage):
    print(f"headroom: a {damage} raw file fails")
    path = tmp_path / "case.raw"
    values = np.array([[0.0, 0.5], [1e-9, 0.6], [2e-9, 0.7]])
    if damage == "truncated":
        write_raw(path, ["time", "a"], values, points=4)
    elif damage == "complex":
        write_raw(path, ["time", "a"], values, flags="complex")
    elif damage == "count":
        write_raw(path, ["time", "a", "b"], values)
    elif damage == "text":
        path.write_text("Title: case\nValues:\n0 0 0.5\n")
    with pytest.raises(bench.BenchError):
        headroom.read_raw(path)


NETLIST = """
.subckt level_shifter vdda vddd vss in out out_n
xm1 out_n in vss vss sg13_hv_nmos w=1u l=1u
.ends level_shifter
.subckt mirror vdda vss in out ctl
xm1 in in vss vss sg13_hv_nmos w=1u l=1u
xm2 out in vss vss sg13_hv_nmos
+ w=1u l=1u
xm3 in ctl out vss sg13_hv_nmos w=1u l=1u
xm4 out out vdda vdda sg13_lv_pmos w=1u l=1u
xr1 in vss vss rppd w=1u l=10u
.ends mirror
.subckt okesigma vdda vddd vss a b en
xls vdda vddd vss en ctl_a ctl_b level_shifter
xmir vdda vss a b ctl_a mirror
xbuf mid en vddd vss sg13g2_buf_2
.ends okesigma
"""


def test_expand_finds_and_sorts_devices():
    print("headroom: mirrors checked, switch and logic devices left out")
    devices, controls, logic = headroom.expand(headroom.read_subcircuits(NETLIST))
    reasons = {device.path: headroom.classify(device, controls) for device in devices}
    assert reasons == {"xdut.xls.xm1": "logic", "xdut.xmir.xm1": None, "xdut.xmir.xm2": None,
                       "xdut.xmir.xm3": "switch", "xdut.xmir.xm4": "logic"}
    assert logic == ["xdut.xbuf"]
    device = next(device for device in devices if device.path == "xdut.xmir.xm2")
    assert device.vector == "n.xdut.xmir.xm2.nsg13_hv_nmos"
    assert device.top_nets == ("b", "a", "vss", "vss")


def test_new_device_is_checked_without_an_edit():
    print("headroom: a device added to a cell is checked")
    text = NETLIST.replace(".ends mirror", "xm5 b vss vdda vdda sg13_hv_pmos w=1u l=20u\n.ends mirror")
    devices, controls, _ = headroom.expand(headroom.read_subcircuits(text))
    added = next(device for device in devices if device.path == "xdut.xmir.xm5")
    assert headroom.classify(added, controls) is None


@pytest.mark.parametrize("damage", ["unknown", "ports", "no_ends", "no_top"])
def test_expand_rejects_broken_netlists(damage):
    print(f"headroom: a netlist with {damage} fails")
    text = NETLIST
    if damage == "unknown":
        text = text.replace("sg13g2_buf_2", "nokit_buf")
    elif damage == "ports":
        text = text.replace("xmir vdda vss a b ctl_a mirror", "xmir vdda vss a b mirror")
    elif damage == "no_ends":
        text = text.replace(".ends mirror", "")
    elif damage == "no_top":
        text = text.replace("okesigma", "other")
    with pytest.raises(bench.BenchError):
        headroom.expand(headroom.read_subcircuits(text))


def test_probes_leave_other_decks_alone():
    print("bench: the transient deck without probes has no raw file")
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    plain = bench.transient_deck(settings, "t", [(2e-6, 0.5)], 3e-6, "run.txt")
    probed = bench.transient_deck(settings, "t", [(2e-6, 0.5)], 3e-6, "run.txt",
                                  probes=["@n.a[vds]", "@n.a[vdss]"])
    assert "write" not in plain.replace("wrdata", "") and "filetype" not in plain
    extra = [line for line in probed.splitlines() if line not in plain.splitlines()]
    assert extra == ["save @n.a[vds] @n.a[vdss]", "set filetype=binary", "write run.raw"]


@needs_ngspice
def test_kit_devices_read_in_their_own_sense(tmp_path):
    print("headroom: PSP gives vds and vdss positive for NMOS and PMOS, either way round")
    shutil.copy(CASE, tmp_path / CASE.name)
    kit = pathlib.Path(bench.os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    shutil.copy(kit, tmp_path / ".spiceinit")
    environment = dict(bench.os.environ, PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", CASE.name], cwd=tmp_path, check=True, capture_output=True,
                   env=environment)
    vectors = headroom.read_raw(tmp_path / "headroom_one_device.raw")
    time = vectors["time"]
    names = {"nmos": "@n.xn.nsg13_hv_nmos", "pmos": "@n.xp.nsg13_hv_pmos", "swapped": "@n.xq.nsg13_hv_pmos"}
    vds = {key: vectors[f"{name}[vds]"] for key, name in names.items()}
    vdss = {key: vectors[f"{name}[vdss]"] for key, name in names.items()}

    # drain voltages are the sources' own, in each device's sense
    assert np.allclose(vds["nmos"], vectors["v(dn)"], atol=1e-9)
    assert np.allclose(vds["pmos"], 3.3 - vectors["v(dp)"], atol=1e-9)
    assert np.allclose(vds["swapped"], vds["pmos"], atol=1e-9)
    assert np.allclose(vdss["swapped"], vdss["pmos"], atol=1e-9)
    for key in names:
        assert 0.1 < vdss[key].min() and vdss[key].max() < 0.4

    # each margin is least at the end of the sweep, where vds is 0.1 V
    result = headroom.margins(time, vds, vdss, start=0.0)
    for key in names:
        margin, at, drain, saturation = result[key]
        assert at == pytest.approx(10e-9)
        assert drain == pytest.approx(0.1, abs=1e-9)
        assert margin == pytest.approx(0.1 - vdss[key][-1], abs=1e-12)

    # the PMOS read in its terminal sense fails
    vds["pmos"] = vectors["v(dp)"] - 3.3
    with pytest.raises(bench.BenchError, match="wrong sense"):
        headroom.margins(time, vds, vdss, start=0.0)


def test_windows_leave_out_switch_edges():
    print("headroom: a dip inside a device's window is left out, one outside is not")
    time, vds, vdss = two_devices()
    windows = {"nmos": [(5.9e-6, 6.1e-6)]}
    result = headroom.margins(time, vds, vdss, start=0.0, windows=windows)
    assert result["nmos"][0] == pytest.approx(0.27)
    assert result["pmos"][0] == pytest.approx(0.05)
    with pytest.raises(bench.BenchError):
        headroom.margins(time, vds, vdss, start=0.0, windows={"nmos": [(-1.0, 1.0)]})


def test_switch_windows_follow_both_edges():
    print("headroom: a window opens at each rising and falling edge")
    time = np.linspace(0, 100e-9, 10001)
    wave = np.where((time > 20e-9) & (time < 60e-9), 1.2, 0.0)
    windows = headroom.switch_windows({"time": time, "up": wave}, ["up"], 1.2, length=3e-9)
    assert len(windows) == 2
    assert windows[0][0] == pytest.approx(20e-9, abs=0.02e-9)
    assert windows[1][0] == pytest.approx(60e-9, abs=0.02e-9)
    assert windows[1][1] - windows[1][0] == pytest.approx(3e-9)


def test_covered_merges_overlaps():
    print("headroom: overlapping windows count once")
    assert headroom.covered([(0, 2), (1, 3), (5, 6)]) == pytest.approx(4)
    assert headroom.covered([(5, 6), (1, 3), (0, 2)]) == pytest.approx(4)
