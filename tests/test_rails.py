# The rail gates in SPICE against the logic's RTL

import os
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
STDCELL = pathlib.Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))


def kit_pins():
    pins = {}
    for line in STDCELL.read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            pins[fields[1]] = fields[2:]
    return pins


def rtl_instances(text):
    instances = {}
    for cell, name, body in re.findall(r"^\s*(sg13g2_\w+)\s+(\w+)\s*\((.*?)\);", text, re.MULTILINE | re.DOTALL):
        instances[name] = (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", body)))
    return instances


def spice_instances(text, pins):
    instances = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1].startswith("sg13g2_"):
            cell = fields[-1]
            nets = fields[1:-1]
            assert len(nets) == len(pins[cell]), f"{fields[0]} has {len(nets)} nets for {cell}"
            connections = {pin: net for pin, net in zip(pins[cell], nets) if pin not in ("VDD", "VSS")}
            instances[fields[0][1:]] = (cell, connections)
    return instances


def test_spice_rails_match_the_rtl():
    print("rails: comparing spice/okesigma_rails.spice with rtl/okesigma_rails.sv")
    rtl = rtl_instances((ROOT / "rtl" / "okesigma_rails.sv").read_text())
    spice = spice_instances((ROOT / "spice" / "okesigma_rails.spice").read_text(), kit_pins())
    assert len(rtl) == 10
    assert rtl == spice


def test_comparison_catches_a_swapped_pin():
    print("rails: a gate fed from the undelayed window must not match")
    text = (ROOT / "spice" / "okesigma_rails.spice").read_text()
    broken = text.replace("xdac2_dn_gate dac2_dn dac2_dn_sel window_delayed", "xdac2_dn_gate dac2_dn dac2_dn_sel window")
    assert broken != text
    rtl = rtl_instances((ROOT / "rtl" / "okesigma_rails.sv").read_text())
    assert rtl != spice_instances(broken, kit_pins())
