"""Merging of parallel devices in extracted netlists."""

import pytest

from okesigma.merge_netlist import NetlistError, merge

UNITS = """.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=2u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=2u pre_layout=0
X2 vss vss vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=2u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=1u pre_layout=0
X4 a b cap_cmim l=17.5u w=17.5u
X5 a b cap_cmim l=17.5u w=17.5u
X6 vss vss cap_cmim l=17.5u w=17.5u
C0 a vss 1e-15
.ends"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_units_merge_with_areas_on_their_own_side():
    merged, dropped = merge(UNITS.splitlines())
    mos = [fields for fields in devices(merged) if fields[5] == "sg13_hv_nmos"]
    assert dropped == 2
    assert len(mos) == 2
    first = dict(field.split("=") for field in mos[0][6:])
    assert mos[0][1:5] == ["a", "g", "b", "vss"]
    assert float(first["w"]) == pytest.approx(20e-6)
    assert first["ng"] == "2"
    # X1 runs from b to a, so its source figures land on the drain side
    assert float(first["ad"]) == pytest.approx(1e-12 + 7e-12)
    assert float(first["as"]) == pytest.approx(3e-12 + 5e-12)
    assert float(first["pd"]) == pytest.approx(2e-6 + 8e-6)
    assert float(first["ps"]) == pytest.approx(4e-6 + 6e-6)


def test_other_length_stays_apart_and_caps_count_units():
    merged, _ = merge(UNITS.splitlines())
    lengths = sorted(fields[-3] for fields in devices(merged) if fields[5] == "sg13_hv_nmos")
    assert lengths == ["l=1u", "l=2u"]
    caps = [fields for fields in devices(merged) if fields[3] == "cap_cmim"]
    assert caps == [["XC0", "a", "b", "cap_cmim", "w=17.5u", "l=17.5u", "m=2"]]
    assert "C0 a vss 1e-15" in merged


def test_garbled_or_unknown_lines_fail():
    with pytest.raises(NetlistError):
        merge([".subckt cell a", "X0 a g b vss sg13_hv_nmos w=ten l=1u", ".ends"])
    with pytest.raises(NetlistError):
        merge([".subckt cell a", "X0 a b mystery w=1u", ".ends"])
    with pytest.raises(NetlistError):
        merge([".subckt cell a", "X0 a g b vss sg13_hv_nmos w=1u l=1u m=2", ".ends"])
    with pytest.raises(NetlistError):
        merge([".subckt cell a", "X0 a g b vss sg13_hv_nmos w=1u l=1u"])
