#!/usr/bin/env python3
# Headroom bench on transistors

import csv
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from okesigma import bench  # noqa: E402

LEVEL = 0.9
FULL_SCALE = 1.0
CONVERSION_PERIODS = 64
SETTLE_PERIODS = 16
WAIT_PERIODS = 32
LEVEL_TOLERANCE = 0.15

# The DAC switches break before they make, so for up to 0.7 ns at each switch
# edge a DAC cell has no path and its output node runs up to the cascode's
# source (ff_hot, within 1.5 ns of the logic's edge). The DAC cells' devices
# are therefore left out for 2 ns after each edge of a DAC control at the
# logic's output. The charge that this costs is the skew bench's.
DAC_CONTROLS = ["dac1_up", "dac1_dn", "dac1_dump", "dac2_up", "dac2_dn", "dac2_dump",
                "calc_up", "calc_dn", "calc_dump"]
# the rails leave the core's rail gates inside the core
DAC_CONTROL_NODES = [f"v(xdut.{name})" for name in DAC_CONTROLS]
SWITCHED_CELLS = {"dac_array"}
SWITCH_WINDOW = 2e-9

KIT_MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
THIN_OXIDE = {"sg13_lv_nmos", "sg13_lv_pmos"}
KIT_PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}

# Output ports of the cells that turn a logic level into a gate drive
DRIVER_OUTPUTS = {
    "level_shifter": ("out", "out_n"),
    "logic_port": ("out", "out_n"),
    "dac_driver": ("gn", "gp"),
}

# Cells whose hv devices switch rail to rail on logic levels
LOGIC_CELLS = {"level_shifter", "dac_driver"}

# Devices left out by name, with their reasons
LEFT_OUT = {
    ("comparator", "xml1"): "latch",
    ("comparator", "xml2"): "latch",
    ("comparator", "xmt1"): "latch",
    ("comparator", "xmt2"): "latch",
    ("comparator", "xmt3"): "latch",
    ("comparator", "xmt4"): "latch",
    ("comparator", "xmt5"): "latch",
    ("comparator", "xmt6"): "latch",
    ("comparator", "xmh1"): "latch",
    ("comparator", "xmh2"): "latch",
    ("comparator", "xmu1"): "latch",
    ("comparator", "xmu2"): "latch",
    ("comparator", "xmk1"): "latch",
    ("comparator", "xmk2"): "latch",
    ("ref", "xm14"): "triode",
    ("bias", "xm6"): "triode",
    ("ref", "xm23"): "idle",
    ("bias", "xm7"): "idle",
}

REASONS = {
    "logic": "thin-oxide devices, the kit's logic cells and the hv inverters of the level shifters "
             "and switch drivers, which swing rail to rail",
    "switch": "gate driven by a level shifter or switch driver, so the device is either off or a closed switch",
    "latch": "the comparator's regenerative latch, its clamps, decision detectors and down-shifter, "
             "which switch by design (a clamp is off until the losing node falls to it)",
    "triode": "in triode by design (the copy of the input switch in Rref's branch, the start-up node's hold-down)",
    "idle": "carries no current after reset (the precharge devices, whose drain is open in conversion, "
            "and the start-up kick, which is off once the core runs)",
}


class Device:
    def __init__(self, path, cell, name, model, nets, top_nets):
        self.path = path
        self.cell = cell
        self.name = name
        self.model = model
        self.nets = nets
        self.top_nets = top_nets

    @property
    def vector(self):
        return f"n.{self.path}.n{self.model}"


def logical_lines(text):
    # join continuation lines, drop comments, lower the case
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise bench.BenchError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(*texts):
    # subcircuit name -> (ports, instances as (name, nodes, model))
    cells = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            fields = line.split()
            if fields[0] == ".subckt":
                if current is not None:
                    raise bench.BenchError(f"subcircuit {current} has no .ends")
                ports = [field for field in fields[2:] if "=" not in field]
                current = fields[1]
                cells[current] = (ports, [])
            elif fields[0] == ".ends":
                if current is None:
                    raise bench.BenchError(".ends without .subckt")
                current = None
            elif fields[0].startswith("x") and current is not None:
                positional = [field for field in fields[1:] if "=" not in field]
                if len(positional) < 2:
                    raise bench.BenchError(f"instance line is garbled: {line}")
                cells[current][1].append((fields[0], positional[:-1], positional[-1]))
    if current is not None:
        raise bench.BenchError(f"subcircuit {current} has no .ends")
    return cells


def expand(cells, top="okesigma", path="xdut"):
    """Every kit MOS device under the top cell, and the nets that logic drives."""
    if top not in cells:
        raise bench.BenchError(f"no subcircuit {top} in the netlists")
    devices = []
    controls = set()
    logic_instances = []

    def walk(cell, prefix, netmap, stack):
        ports, instances = cells[cell]

        def resolve(net):
            return netmap.get(net, f"{prefix}.{net}")

        for name, nodes, model in instances:
            if model in KIT_MOS:
                if len(nodes) != 4:
                    raise bench.BenchError(f"{prefix}.{name} has {len(nodes)} terminals")
                devices.append(Device(f"{prefix}.{name}", cell, name, model, tuple(nodes),
                                      tuple(resolve(node) for node in nodes)))
            elif model in cells:
                if model in stack:
                    raise bench.BenchError(f"subcircuit {model} instantiates itself")
                child_ports = cells[model][0]
                if len(child_ports) != len(nodes):
                    raise bench.BenchError(f"{prefix}.{name} gives {len(nodes)} nodes to "
                                           f"{model}'s {len(child_ports)} ports")
                mapping = dict(zip(child_ports, (resolve(node) for node in nodes)))
                for port in DRIVER_OUTPUTS.get(model, ()):
                    controls.add(mapping[port])
                walk(model, f"{prefix}.{name}", mapping, stack + [model])
            elif model in KIT_PASSIVES:
                continue
            elif model.startswith("sg13g2_"):
                logic_instances.append(f"{prefix}.{name}")
            else:
                raise bench.BenchError(f"{prefix}.{name} uses {model}, which no netlist defines")

    top_ports = cells[top][0]
    walk(top, path, {port: port for port in top_ports}, [top])
    if not devices:
        raise bench.BenchError(f"no kit MOS device under {top}")
    return devices, controls, logic_instances


def classify(device, controls):
    # the reason a device is left out, or None where it must be saturated
    if device.model in THIN_OXIDE or device.cell in LOGIC_CELLS:
        return "logic"
    if (device.cell, device.name) in LEFT_OUT:
        return LEFT_OUT[(device.cell, device.name)]
    if device.top_nets[1] in controls:
        return "switch"
    return None


def summary(group, devices):
    # name whole instances where every device of one is in the group
    def parent(device):
        return device.path.rsplit(".", 1)[0]

    totals = {}
    for device in devices:
        totals[parent(device)] = totals.get(parent(device), 0) + 1
    counts = {}
    for device in group:
        counts[parent(device)] = counts.get(parent(device), 0) + 1
    names = []
    for device in group:
        instance = parent(device)
        if counts[instance] == totals[instance]:
            label = f"{instance.removeprefix('xdut.')} (all {totals[instance]})"
            if label not in names:
                names.append(label)
        else:
            names.append(device.path.removeprefix("xdut."))
    return ", ".join(names)


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data."""
    path = pathlib.Path(path)
    if not path.exists():
        raise bench.BenchError(f"{path} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise bench.BenchError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise bench.BenchError(f"{path} has a garbled variable line: {line!r}")
            name = parts[1]
            # ngspice writes a saved device parameter of voltage type as v(@...)
            if name.startswith("v(@") and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise bench.BenchError(f"{path} holds complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise bench.BenchError(f"{path} has no variable or point count") from error
    if count != len(names) or count < 2:
        raise bench.BenchError(f"{path} lists {len(names)} variables for {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise bench.BenchError(f"{path} holds {len(body)} bytes for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def margins(time, vds, vdss, start, stop=None, windows=None):
    """Smallest vds - vdss of each device from start on, as (margin, time, vds, vdss).

    windows maps a device to the (from, to) intervals that are left out for it.

    PSP gives vds and vdss in the device's own sense, so both are positive for
    PMOS too, and a negative vds means a value read in the wrong sense.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise bench.BenchError("time is missing or garbled")
    if np.any(np.diff(time) < 0):
        raise bench.BenchError("time does not increase")
    window = time >= start
    if stop is not None:
        window &= time <= stop
    if np.count_nonzero(window) < 2:
        raise bench.BenchError(f"fewer than two time points after {start:.4g} s")
    if set(vds) != set(vdss) or not vds:
        raise bench.BenchError("vds and vdss name different devices or none")
    result = {}
    for name in sorted(vds):
        drain = np.asarray(vds[name], dtype=float)
        saturation = np.asarray(vdss[name], dtype=float)
        if drain.shape != time.shape or saturation.shape != time.shape:
            raise bench.BenchError(f"{name}: vectors do not match the time vector")
        kept = window.copy()
        for left, right in (windows or {}).get(name, ()):
            kept &= (time < left) | (time > right)
        if np.count_nonzero(kept) < 2:
            raise bench.BenchError(f"{name}: the windows leave fewer than two time points")
        drain = drain[kept]
        saturation = saturation[kept]
        if not (np.all(np.isfinite(drain)) and np.all(np.isfinite(saturation))):
            raise bench.BenchError(f"{name}: vds or vdss holds NaN or infinity")
        if np.any(drain < 0):
            raise bench.BenchError(f"{name}: vds is negative, so it was read in the wrong sense")
        if np.any(saturation <= 0):
            raise bench.BenchError(f"{name}: vdss is not positive")
        margin = drain - saturation
        index = int(np.argmin(margin))
        result[name] = (float(margin[index]), float(time[kept][index]),
                        float(drain[index]), float(saturation[index]))
    return result


def switch_windows(table, names, vddd, length=SWITCH_WINDOW):
    # (edge, edge + length) for every edge of the named logic outputs
    edges = []
    for name in names:
        wave = table[name]
        edges.extend(bench.rising_edges(table["time"], wave, vddd / 2))
        edges.extend(bench.falling_edges(table["time"], wave, vddd / 2))
    return [(edge, edge + length) for edge in sorted(edges)]


def covered(intervals):
    # total length of a union of intervals
    total = 0.0
    reach = -np.inf
    for left, right in sorted(intervals):
        if right > reach:
            total += right - max(left, reach)
            reach = right
    return total


def smallest(result):
    # the device with the least margin, the same whatever the order of the devices
    if not result:
        raise bench.BenchError("no device margins")
    return min(result, key=lambda name: (result[name][0], name))


def conversion_mean(bits, level, settle=SETTLE_PERIODS, tolerance=LEVEL_TOLERANCE):
    """Bitstream mean in FS after settling, failing a stuck, dead or wrong-signed loop.

    Near full scale a second-order loop can hold one value for 50 periods and
    more after a step, so the loop counts as live when both values occur in the
    whole window and the mean after settling lies on the input's side.
    """
    bits = np.asarray(bits)
    if bits.size <= settle or not np.isin(bits, (0, 1)).all():
        raise bench.BenchError("bitstream is too short or holds values other than 0 and 1")
    if np.all(bits == bits[0]):
        raise bench.BenchError(f"bitstream is stuck at {int(bits[0])}")
    mean = float(np.mean(2 * bits[settle:] - 1))
    if mean < level - tolerance or mean > 1.0:
        raise bench.BenchError(f"bitstream mean {mean:+.3f} FS does not follow {level:+.2f} FS")
    return mean


def deck(settings, probes):
    # Hold the input at +0.9 FS from the start. The input is isolated through
    # calibration, and conversion starts from reset integrators 140 periods
    # after release, as it would with a sensor already near full scale.
    period = bench.PERIOD
    start = bench.RAMP + 140 * period
    stop = start + (CONVERSION_PERIODS + 1) * period
    text = bench.transient_deck(settings, "okesigma headroom: calibration, then conversion at +0.9 FS",
                                [(10e-9, LEVEL * FULL_SCALE)], stop, "headroom.txt", probes=probes)
    return text, start, stop


def main():
    settings = bench.environment()
    vddd = float(settings["SIGNOFF_VDDD"])
    folder = pathlib.Path(settings["SIGNOFF_DIR"])

    # find every MOS device in the netlists that ngspice reads
    netlists = [pathlib.Path(settings["SIGNOFF_NETLIST"]).read_text(),
                (bench.ROOT / "spice" / "okesigma.spice").read_text(),
                (bench.ROOT / "spice" / "okesigma_rails.spice").read_text()]
    devices, controls, logic_instances = expand(read_subcircuits(*netlists))
    checked = []
    left_out = {}
    for device in devices:
        reason = classify(device, controls)
        if reason:
            left_out.setdefault(reason, []).append(device)
        else:
            checked.append(device)
    print(f"headroom: {len(checked)} devices checked, {len(devices) - len(checked)} left out, "
          f"and {len(logic_instances)} kit logic cells", flush=True)
    for reason, group in left_out.items():
        print(f"headroom: left out ({REASONS[reason]}): {summary(group, devices)}", flush=True)

    # calibrate, then convert +0.9 FS
    probes = [f"@{device.vector}[{name}]" for device in checked for name in ("vds", "vdss")]
    controls_saved = DAC_CONTROL_NODES
    probes += controls_saved
    text, start, stop = deck(settings, probes)
    log = bench.run(text, folder, "headroom")
    cost = bench.transient_cost(log)
    periods = stop / bench.PERIOD
    print(f"headroom: {cost['points']} time points, {cost['iterations']} iterations "
          f"over {periods:.1f} periods", flush=True)

    # code and the loop's response to the input
    table = bench.read_table(folder / "headroom.txt", bench.WATCHED)
    cal_periods, code = bench.calibration_result(table, vddd)
    print(f"headroom: calibration done after {cal_periods:.2f} periods, code {code}", flush=True)
    _, bits = bench.bits_at_frames(table, vddd, start, CONVERSION_PERIODS)
    print(f"headroom: bits at {LEVEL:+.2f} FS {''.join(str(bit) for bit in bits)}", flush=True)

    # margins after the wait
    vectors = read_raw(folder / "headroom.raw")
    try:
        vds = {device.path: vectors[f"@{device.vector}[vds]"] for device in checked}
        vdss = {device.path: vectors[f"@{device.vector}[vdss]"] for device in checked}
    except KeyError as error:
        raise bench.BenchError(f"headroom.raw has no vector {error}") from error
    wait_end = bench.RAMP + WAIT_PERIODS * bench.PERIOD
    try:
        edges = switch_windows({"time": vectors["time"], **{name: vectors[name] for name in controls_saved}},
                               controls_saved, vddd)
    except KeyError as error:
        raise bench.BenchError(f"headroom.raw has no vector {error}") from error
    after_wait = [(max(left, wait_end), right) for left, right in edges if right > wait_end]
    share = covered(after_wait) / (vectors["time"][-1] - wait_end)
    print(f"headroom: DAC cells left out for {SWITCH_WINDOW * 1e9:.1f} ns after each of {len(after_wait)} "
          f"DAC control edges, {share * 100:.1f}% of the time after the wait", flush=True)
    windows = {device.path: edges for device in checked if device.cell in SWITCHED_CELLS}
    result = margins(vectors["time"], vds, vdss, wait_end, windows=windows)
    os.remove(folder / "headroom.raw")

    # write each device's least margin
    cells = {device.path: device.cell for device in checked}
    ordered = sorted(result, key=lambda name: (result[name][0], name))
    with open(folder / "headroom_devices.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "cell", "margin_mv", "time_us", "vds_v", "vdss_v"])
        for name in ordered:
            margin, time, drain, saturation = result[name]
            writer.writerow([name, cells[name], f"{margin * 1e3:.2f}", f"{time * 1e6:.4f}",
                             f"{drain:.4f}", f"{saturation:.4f}"])
    for name in ordered[:8]:
        margin, time, drain, saturation = result[name]
        print(f"headroom: {name} ({cells[name]}) {margin * 1e3:.1f} mV at {time * 1e6:.4f} us, "
              f"vds {drain:.3f} V, vdss {saturation:.3f} V", flush=True)

    # print figures only for a live loop
    mean = conversion_mean(bits, LEVEL)
    print(f"headroom: bitstream mean {mean:+.4f} FS after {SETTLE_PERIODS} periods", flush=True)
    worst = smallest(result)
    margin, time, drain, saturation = result[worst]
    print(f"headroom: least margin {margin * 1e3:.1f} mV on {worst} at {time * 1e6:.4f} us", flush=True)
    bench.report({"min_margin_mv": margin * 1e3, "min_margin_time_us": time * 1e6,
                  "devices": len(checked), "code": code, "cal_periods": cal_periods,
                  "conversion_mean_fs": mean,
                  "points_per_period": cost["points"] / periods,
                  "iterations_per_period": cost["iterations"] / periods})


if __name__ == "__main__":
    bench.guarded("headroom", main)
