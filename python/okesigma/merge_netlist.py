"""Merge parallel devices of an extracted netlist for simulation."""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
CAP_MODELS = {"cap_cmim"}
AREA_KEYS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(fields):
    values = OrderedDict()
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"expected name=value, got {field!r}")
        name, value = field.split("=", 1)
        values[name] = value
    return values


def merge(lines):
    """Return the lines with parallel MOS and MIM devices merged into one each.

    MOS devices merge when model, gate, bulk, length and the drain and source
    pair (either way round) agree: widths, junction areas and perimeters add,
    and ng counts the merged fingers. A MOS device with all four terminals on
    one net carries nothing and is dropped, as is a MIM capacitor with both
    plates on one net. Equal MIM units between the same plates become one
    device with m set to their count.
    """
    out = []
    mos = OrderedDict()
    caps = OrderedDict()
    dropped = 0
    inside = False
    for line in lines:
        fields = line.split()
        if fields[:1] == [".subckt"]:
            inside = True
            out.append(line)
            continue
        if fields[:1] == [".ends"]:
            out.extend(emit(mos, caps))
            mos.clear()
            caps.clear()
            inside = False
            out.append(line)
            continue
        if not inside or not fields or not fields[0].upper().startswith("X"):
            out.append(line)
            continue
        if len(fields) >= 6 and fields[5] in MOS_MODELS:
            drain, gate, source, bulk = fields[1:5]
            values = parameters(fields[6:])
            if drain == gate == source == bulk:
                dropped += 1
                continue
            if "m" in values and number(values["m"]) != 1:
                raise NetlistError(f"{fields[0]} has m={values['m']}")
            ends = tuple(sorted((drain, source)))
            key = (fields[5], gate, bulk, values["l"], ends, values.get("pre_layout", ""))
            entry = mos.setdefault(key, {"nodes": (drain, gate, source, bulk), "w": 0.0,
                                          "ng": 0, "areas": {},
                                          "count": 0})
            entry["w"] += number(values["w"])
            entry["ng"] += int(values.get("ng", "1"))
            entry["count"] += 1
            same_way = (drain, source) == (entry["nodes"][0], entry["nodes"][2])
            for name in AREA_KEYS:
                if name in values:
                    # a reversed unit brings its drain figures to the source side
                    target = name if same_way else {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name]
                    entry["areas"][target] = entry["areas"].get(target, 0.0) + number(values[name])
            continue
        if len(fields) >= 4 and fields[3] in CAP_MODELS:
            top, bottom = fields[1:3]
            values = parameters(fields[4:])
            if top == bottom:
                dropped += 1
                continue
            key = (fields[3], top, bottom, values["w"], values["l"])
            caps[key] = caps.get(key, 0) + int(values.get("m", "1"))
            continue
        raise NetlistError(f"unknown device line: {line.strip()}")
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    return out, dropped


def emit(mos, caps):
    lines = []
    for index, ((model, _, _, length, _, pre_layout), entry) in enumerate(mos.items()):
        drain, gate, source, bulk = entry["nodes"]
        areas = " ".join(f"{name}={entry['areas'][name]:.6g}" for name in AREA_KEYS
                         if name in entry["areas"])
        layout = f" pre_layout={pre_layout}" if pre_layout else ""
        lines.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {areas} "
                     f"w={entry['w']:.6g} l={length} ng={entry['ng']}{layout}")
    for index, ((model, top, bottom, width, length), count) in enumerate(caps.items()):
        lines.append(f"XC{index} {top} {bottom} {model} w={width} l={length} m={count}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    with open(args.source) as handle:
        lines = handle.read().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"{args.source} holds no subcircuit")
    try:
        merged, dropped = merge(lines)
    except NetlistError as error:
        raise SystemExit(f"{args.source}: {error}")
    devices = sum(1 for line in lines if line[:1] in "Xx")
    kept = sum(1 for line in merged if line[:1] in "Xx")
    with open(args.target, "w") as handle:
        handle.write("* merged for simulation by python/okesigma/merge_netlist.py from "
                     f"{args.source}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_netlist: {devices} devices in, {kept} out, {dropped} shorted dropped",
          file=sys.stderr)


if __name__ == "__main__":
    main()
