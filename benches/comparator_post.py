# Comparator decisions, timing and thin-oxide stress

import math
import os
import pathlib
import re
import sys

import numpy as np

PERIOD = 78.125e-9
WAVES = "comparator_waves.txt"
LIBERTY_FOLDER = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY_BY_VDDD = {
    1.08: "sg13g2_stdcell_slow_1p08V_125C.lib",
    1.2: "sg13g2_stdcell_typ_1p20V_25C.lib",
    1.32: "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CAPTURE_CELL = "sg13g2_dfrbp_1"
THIN_OXIDE_CELLS = ("comparator", "level_shifter")

# Differential and common input of each decision in nA, as in the deck
CASES = [
    (1000, 0), (-1000, 0), (50, 1000), (-50, 1000), (20000, 0), (1000, 0), (-1000, -1000), (-20000, 0),
    (-1000, 0), (50, -1000), (-50, 0), (20000, 1000), (-20000, 0), (-1000, 0), (50, 0),
    (20000, 1000), (-1000, 0), (50, 0), (-20000, -1000), (1000, 0), (-50, 0), (20000, 0), (-50, 0),
    (-20000, 0), (50, 0),
    (-1000, 0), (50, 0), (1000, 0), (-50, 0), (-1000, 0), (5000, 0), (1000, 0), (-5000, 0),
]
STAIRCASE = [(-120 + 10 * step, 0) for step in range(25)]
STAIRCASE_STEP_NA = 10

# Decisions after an opposite 1 uA period, for the regeneration time constant
SMALL_DECISIONS = (27, 29)
LARGE_DECISIONS = (31, 33)
SIZE_RATIO = 100


class MeasureError(RuntimeError):
    pass


# Waveforms

def read_waves(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} columns")
    if names[0] != "time" or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: no rising time column")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"no waveform {name}")
    values = waves[name]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"waveform {name} is not finite")
    return values


def crossings(time, wave, level, direction):
    # interpolate every crossing of level in one direction (+1 rising, -1 falling)
    above = wave > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = wave[index], wave[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def nearest(times, target, window):
    # pick the one crossing within window of target
    near = times[np.abs(times - target) <= window]
    if len(near) != 1:
        raise MeasureError(f"{len(near)} edges within {window * 1e9:.3g} ns of {target * 1e9:.4g} ns")
    return float(near[0])


def transition(time, wave, when, low, high, direction):
    # measure the edge through when between its low and high thresholds
    if direction > 0:
        start = crossings(time, wave, low, +1)
        stop = crossings(time, wave, high, +1)
    else:
        start = crossings(time, wave, high, -1)
        stop = crossings(time, wave, low, -1)
    start = start[start <= when]
    stop = stop[stop >= when]
    if len(start) == 0 or len(stop) == 0:
        raise MeasureError(f"edge at {when * 1e9:.4g} ns does not span its thresholds")
    return float(stop[0] - start[-1])


# Liberty

def liberty_tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    return re.findall(r'"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]', text)


def parse_liberty(text):
    tokens = liberty_tokens(text)
    position = 0

    def group(name, arguments):
        nonlocal position
        node = {"name": name, "args": arguments, "attrs": {}, "groups": []}
        while position < len(tokens) and tokens[position] != "}":
            key = tokens[position]
            position += 1
            if position >= len(tokens):
                raise MeasureError("Liberty text ends inside a statement")
            if tokens[position] == ":":
                position += 1
                node["attrs"][key] = tokens[position].strip('"')
                position += 1
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
            elif tokens[position] == "(":
                position += 1
                values = []
                while position < len(tokens) and tokens[position] != ")":
                    if tokens[position] != ",":
                        values.append(tokens[position].strip('"'))
                    position += 1
                position += 1
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    node["groups"].append(group(key, values))
                    if position >= len(tokens) or tokens[position] != "}":
                        raise MeasureError(f"Liberty group {key} is not closed")
                    position += 1
                else:
                    node["attrs"][key] = values
                    if position < len(tokens) and tokens[position] == ";":
                        position += 1
            else:
                raise MeasureError(f"Liberty statement {key} is garbled")
        return node

    root = group("root", [])
    if position != len(tokens):
        raise MeasureError("Liberty text has an unmatched brace")
    libraries = [node for node in root["groups"] if node["name"] == "library"]
    if len(libraries) != 1:
        raise MeasureError("Liberty text holds no single library")
    return libraries[0]


def subgroups(node, name, argument=None):
    return [child for child in node["groups"]
            if child["name"] == name and (argument is None or child["args"][:1] == [argument])]


def numbers(value):
    return [float(item) for item in ",".join(value).replace(",", " ").split()]


def setup_tables(library, cell_name=CAPTURE_CELL, pin_name="D"):
    # read the setup_rising tables of a pin, indexed as (D transition, CLK transition)
    cells = subgroups(library, "cell", cell_name)
    if len(cells) != 1:
        raise MeasureError(f"no cell {cell_name} in the Liberty file")
    pins = subgroups(cells[0], "pin", pin_name)
    if len(pins) != 1:
        raise MeasureError(f"no pin {pin_name} on {cell_name}")
    timings = [node for node in subgroups(pins[0], "timing")
               if node["attrs"].get("timing_type") == "setup_rising"]
    if len(timings) != 1:
        raise MeasureError(f"no single setup_rising arc on {cell_name}/{pin_name}")
    tables = {}
    for edge in ("rise_constraint", "fall_constraint"):
        found = subgroups(timings[0], edge)
        if len(found) != 1:
            raise MeasureError(f"no {edge} in the setup arc of {cell_name}/{pin_name}")
        table = found[0]
        templates = subgroups(library, "lu_table_template", table["args"][0] if table["args"] else None)
        if len(templates) != 1:
            raise MeasureError(f"no template for the {edge} table")
        variables = [templates[0]["attrs"].get("variable_1"), templates[0]["attrs"].get("variable_2")]
        try:
            first = numbers(table["attrs"]["index_1"])
            second = numbers(table["attrs"]["index_2"])
            values = np.array(numbers(table["attrs"]["values"]))
        except (KeyError, ValueError):
            raise MeasureError(f"the {edge} table is incomplete") from None
        if values.size != len(first) * len(second):
            raise MeasureError(f"the {edge} table has {values.size} values for {len(first)} by {len(second)}")
        values = values.reshape(len(first), len(second))
        if variables == ["constrained_pin_transition", "related_pin_transition"]:
            tables[edge] = (np.array(first), np.array(second), values)
        elif variables == ["related_pin_transition", "constrained_pin_transition"]:
            tables[edge] = (np.array(second), np.array(first), values.T)
        else:
            raise MeasureError(f"the {edge} template has variables {variables}")
    return tables


def slew_settings(library):
    # read the slew thresholds as fractions of the supply
    settings = {}
    for key in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        if key not in library["attrs"]:
            raise MeasureError(f"the Liberty file has no {key}")
        settings[key] = float(library["attrs"][key]) / 100
    settings["derate"] = float(library["attrs"].get("slew_derate_from_library", 1))
    settings["nom_voltage"] = float(library["attrs"].get("nom_voltage", "nan"))
    return settings


def interpolate(table, data_slew, clock_slew):
    # interpolate bilinearly, extrapolating from the outer intervals as timing tools do
    first, second, values = table

    def locate(index, value):
        cell = int(np.clip(np.searchsorted(index, value) - 1, 0, len(index) - 2))
        return cell, (value - index[cell]) / (index[cell + 1] - index[cell])

    row, u = locate(first, data_slew)
    col, v = locate(second, clock_slew)
    return float((1 - u) * (1 - v) * values[row, col] + u * (1 - v) * values[row + 1, col]
                 + (1 - u) * v * values[row, col + 1] + u * v * values[row + 1, col + 1])


def liberty_for(vddd, folder=LIBERTY_FOLDER):
    # pick the library whose supply matches vddd
    for supply, name in LIBERTY_BY_VDDD.items():
        if abs(supply - vddd) < 1e-3:
            return pathlib.Path(os.path.expandvars(folder)) / name
    raise MeasureError(f"no Liberty file for vddd = {vddd:.4g} V")


# Decisions and timing

def expected_bits(cases):
    return [1 if difference > 0 else 0 for difference, _ in cases]


def decision_edges(waves, count, vddd):
    # find each decision's launch and capture edges
    time = column(waves, "time")
    launches = crossings(time, column(waves, "v(clk)"), vddd / 2, +1)
    captures = crossings(time, column(waves, "v(clk_n)"), vddd / 2, +1)
    edges = []
    for decision in range(1, count + 1):
        launch = nearest(launches, decision * PERIOD, PERIOD / 8)
        capture = nearest(captures, decision * PERIOD + PERIOD / 4, PERIOD / 8)
        edges.append((launch, capture))
    return edges


def read_bits(waves, edges, vddd):
    # read the capture flop's Q an eighth of a period after each capture edge
    time = column(waves, "time")
    q = column(waves, "v(decision)")
    bits = []
    for _, capture in edges:
        level = float(np.interp(capture + PERIOD / 8, time, q))
        bits.append(1 if level > vddd / 2 else 0)
    return bits


def decision_timing(waves, edges, expected, vddd, tables, slews):
    # time each output change from its launch edge to D, with the setup of its capture edge
    time = column(waves, "time")
    d = column(waves, "v(decision_d)")
    clock = column(waves, "v(clk_n)")
    timings = {}
    for decision in range(2, len(expected) + 1):
        if expected[decision - 1] == expected[decision - 2]:
            continue
        launch, capture = edges[decision - 1]
        direction = 1 if expected[decision - 1] else -1
        found = crossings(time, d, vddd / 2, direction)
        found = found[(found > launch) & (found < launch + PERIOD / 2)]
        if len(found) == 0:
            raise MeasureError(f"decision {decision}: D does not cross vddd/2 within T/2 of its launch edge")
        d_time = float(found[-1])
        suffix = "rise" if direction > 0 else "fall"
        d_slew = transition(time, d, d_time, slews[f"slew_lower_threshold_pct_{suffix}"] * vddd,
                            slews[f"slew_upper_threshold_pct_{suffix}"] * vddd, direction) / slews["derate"]
        clock_slew = transition(time, clock, capture, slews["slew_lower_threshold_pct_rise"] * vddd,
                                slews["slew_upper_threshold_pct_rise"] * vddd, +1) / slews["derate"]
        # Liberty tables are in ns
        setup = 1e-9 * interpolate(tables[f"{suffix}_constraint"], d_slew * 1e9, clock_slew * 1e9)
        timings[decision] = {
            "to_d": d_time - launch,
            "setup": setup,
            "delay": d_time - launch + setup,
            "spare": capture - d_time - setup,
            "d_slew": d_slew,
            "clock_slew": clock_slew,
        }
    return timings


def time_constant(timings, small=SMALL_DECISIONS, large=LARGE_DECISIONS, ratio=SIZE_RATIO):
    missing = [decision for decision in small + large if decision not in timings]
    if missing:
        raise MeasureError(f"decisions {missing} have no timing")
    slow = max(timings[decision]["to_d"] for decision in small)
    fast = max(timings[decision]["to_d"] for decision in large)
    return slow, fast, (slow - fast) / math.log(ratio)


def threshold_na(bits, staircase=STAIRCASE, step=STAIRCASE_STEP_NA):
    # place the threshold midway between the last 0 and the first 1 of one clean switch
    if len(bits) != len(staircase):
        raise MeasureError("staircase decisions are missing")
    changes = sum(1 for before, after in zip(bits, bits[1:]) if before != after)
    if changes != 1 or bits[0] != 0:
        raise MeasureError(f"staircase switched {changes} times, starting at {bits[0]}")
    zeros = bits.count(0)
    return staircase[0][0] + step * zeros - step / 2


# Thin-oxide stress

def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def read_netlist(text):
    # split a netlist into top-level instances and subcircuit definitions
    subcircuits = {}
    top = []
    current = None
    for line in spice_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            subcircuits[current] = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            (subcircuits[current]["lines"] if current else top).append(words)
    return top, subcircuits


def instance_parts(words):
    # separate an X line into its nodes and the subcircuit it calls
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def thin_oxide_devices(text, cells=THIN_OXIDE_CELLS):
    # list every sg13_lv device inside the named cells with its terminal nets
    top, subcircuits = read_netlist(text)
    devices = []

    def walk(lines, mapping, prefix, inside):
        for words in lines:
            nodes, called = instance_parts(words)
            local = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
            if called.startswith("sg13_lv"):
                if inside:
                    if len(local) != 4:
                        raise MeasureError(f"{prefix}{words[0]} has {len(local)} terminals")
                    devices.append((prefix + words[0], local))
            elif called in subcircuits:
                definition = subcircuits[called]
                if len(definition["ports"]) != len(local):
                    raise MeasureError(f"{words[0]} does not match the ports of {called}")
                walk(definition["lines"], dict(zip(definition["ports"], local)),
                     f"{prefix}{words[0]}.", inside or called in cells)

    walk(top, {}, "", False)
    for cell in cells:
        if cell not in subcircuits:
            raise MeasureError(f"the netlist defines no {cell}")
    if not devices:
        raise MeasureError("the netlist holds no thin-oxide device in " + ", ".join(cells))
    return devices


def thin_oxide_excess(waves, devices, vddd):
    # take the largest voltage across any two terminals of each device, less vddd
    samples = len(column(waves, "time"))
    worst = None
    for name, nets in devices:
        terminals = np.vstack([np.zeros(samples) if net == "0" else column(waves, f"v({net})") for net in nets])
        spread = terminals.max(axis=0) - terminals.min(axis=0)
        index = int(np.argmax(spread))
        if worst is None or spread[index] > worst[1]:
            worst = (name, float(spread[index]), float(waves["time"][index]))
    return worst[1] - vddd, worst[0], worst[2]


def supply_level(waves):
    vddd = float(np.median(column(waves, "v(vddd)")))
    if not 0.5 < vddd < 2.0:
        raise MeasureError(f"vddd reads {vddd:.4g} V")
    return vddd


def deck_text(folder):
    # read the run's deck with the files that it includes from its folder
    deck = folder / "run.sp"
    if not deck.exists():
        raise MeasureError(f"{deck} is missing")
    text = deck.read_text()
    parts = [text]
    for name in re.findall(r"^\.include\s+(\S+)", text, flags=re.M | re.I):
        path = pathlib.Path(name.strip("'\""))
        if not path.is_absolute() and (folder / path).exists():
            parts.append((folder / path).read_text())
    return "\n".join(parts)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"comparator_post: reading {folder / WAVES}")
    try:
        waves = read_waves(folder / WAVES)
        vddd = supply_level(waves)
    except MeasureError as error:
        print(f"comparator_post: no figures: {error}")
        return 1
    status = 0
    expected = expected_bits(CASES)

    # decisions and threshold
    try:
        edges = decision_edges(waves, len(CASES) + len(STAIRCASE), vddd)
        bits = read_bits(waves, edges, vddd)
    except MeasureError as error:
        print(f"comparator_post: no decisions: {error}")
        return 1
    wrong = [decision for decision, (bit, want) in enumerate(zip(bits, expected), 1) if bit != want]
    for decision in wrong:
        print(f"comparator_post: wrong decision {decision}")
    print(f"cmp_errors = {len(wrong)}")
    try:
        print(f"cmp_threshold_na = {threshold_na(bits[len(CASES):]):.4g}")
    except MeasureError as error:
        print(f"comparator_post: no threshold: {error}")
        status = 1

    # timing against the capture flop's setup
    try:
        library_path = liberty_for(vddd)
        print(f"comparator_post: setup from {library_path.name}")
        library = parse_liberty(library_path.read_text())
        slews = slew_settings(library)
        if abs(slews["nom_voltage"] - vddd) > 1e-3:
            raise MeasureError(f"{library_path.name} is for {slews['nom_voltage']} V")
        timings = decision_timing(waves, edges[:len(CASES)], expected, vddd, setup_tables(library), slews)
        for decision, timing in timings.items():
            print(f"comparator_post: decision {decision}: {timing['to_d'] * 1e9:.3f} ns to D, "
                  f"setup {timing['setup'] * 1e9:.3f} ns (D {timing['d_slew'] * 1e9:.3f} ns, "
                  f"CLK {timing['clock_slew'] * 1e9:.3f} ns), spare {timing['spare'] * 1e9:.3f} ns")
        worst_delay = max(timings.values(), key=lambda timing: timing["delay"])
        worst_spare = min(timings.values(), key=lambda timing: timing["spare"])
        slow, fast, tau = time_constant(timings)
        print(f"cmp_delay_ns = {worst_delay['delay'] * 1e9:.4g}")
        print(f"cmp_spare_ns = {worst_spare['spare'] * 1e9:.4g}")
        print(f"cmp_delay_50na_ns = {slow * 1e9:.4g}")
        print(f"cmp_delay_5ua_ns = {fast * 1e9:.4g}")
        print(f"cmp_tau_ns = {tau * 1e9:.4g}")
    except (MeasureError, OSError) as error:
        print(f"comparator_post: no timing: {error}")
        status = 1

    # thin-oxide stress
    try:
        devices = thin_oxide_devices(deck_text(folder))
        excess, device, when = thin_oxide_excess(waves, devices, vddd)
        print(f"comparator_post: {len(devices)} thin-oxide devices, worst {device} at {when * 1e9:.4g} ns")
        print(f"lv_excess_v = {excess:.4g}")
    except MeasureError as error:
        print(f"comparator_post: no thin-oxide stress: {error}")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
