# int1 layout matching tests

import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "int1.tcl"
SCHEMATIC = ROOT / "xschem" / "int1.sch"

# schematic device of each map letter
NMOS_DEVICES = {"A": "M1", "B": "M2", "C": "M3", "D": "M4", "E": "M10", "F": "M12"}
PMOS_DEVICES = {"A": "M5", "B": "M7", "C": "M14", "D": "M16", "E": "M19", "F": "M22"}

# The replica sources M19 and M22 are one unit each, so they are matched as a pair.
PMOS_GROUPS = ["A", "B", "C", "D", "EF"]
NMOS_GROUPS = ["A", "B", "C", "D", "E", "F"]
BANK_GROUPS = {"a": 2, "b": 4, "c": 8, "d": 16, "e": 32, "h": 2, "f": 50}

# The cross pair is about 1.2% weaker than the diode (architecture, Blocks).
CROSS_WEAKER = (0.010, 0.014)
SIZE_TOLERANCE = 0.001


class LayoutError(AssertionError):
    pass


def braced(text, name):
    # the body of "set NAME {...}", which ends at a closing brace alone on a line
    match = re.search(rf"^set {name} \{{\n(.*?)^\}}", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise LayoutError(f"no {name} in the script")
    return match.group(1)


def device_map(text, name):
    # rows of a device map, top row first, as lists of letters
    rows = [re.fullmatch(r"\s*\{([^}]*)\}\s*", line) for line in braced(text, name).splitlines()]
    if not rows or None in rows:
        raise LayoutError(f"{name} has a row that is not in braces")
    return [row.group(1).split() for row in rows]


def bank_map(text):
    return [list(line.strip()) for line in braced(text, "bank").splitlines() if line.strip()]


def devices(text):
    # cells made by "set NAME [device TYPE W L NF]"
    return {name: (kind, float(width), float(length), int(fingers)) for name, kind, width, length, fingers in
            re.findall(r"^set (\w+) \[device (\S+) ([\d.]+) ([\d.]+) (\d+)\]", text, re.MULTILINE)}


def nmos_units(text):
    # letter: (cell, fingers, length, width, gate, nets) from the dict create of nmos_units
    body = re.search(r"set nmos_units \[dict create(.*?)\]\n", text, re.DOTALL)
    if not body:
        raise LayoutError("no nmos_units in the script")
    units = {}
    for letter, cell, fingers, length, width, gate, nets in re.findall(
            r"(\S) \[list \$(\w+) (\d+) ([\d.]+) ([\d.]+) (\w+) \{([^}]*)\}\]", body.group(1)):
        units[letter] = (cell, int(fingers), float(length), float(width), gate, nets.split())
    return units


def pmos_units(text):
    # letter: (fingers, length, width, drain) from the foreach over the PMOS sources
    source = re.search(r"set source \[device (\S+) ([\d.]+) ([\d.]+) (\d+)\]", text)
    pairs = re.search(r"foreach \{letter drain\} \{([^}]*)\} \{\s*dict set pmos_units \$letter "
                      r"\[list \$source (\d+) ([\d.]+) ([\d.]+) vbp", text)
    if not source or not pairs:
        raise LayoutError("no PMOS source units in the script")
    fields = pairs.group(1).split()
    return {letter: (int(pairs.group(2)), float(pairs.group(3)), float(pairs.group(4)), drain)
            for letter, drain in zip(fields[0::2], fields[1::2])}


def schematic_sizes():
    # name: (w, l, ng) in microns from the int1 schematic
    sizes = {}
    for name, length, width, fingers in re.findall(
            r"name=(M\d+) l=([\d.]+)u w=([\d.]+)u ng=(\d+) m=1", SCHEMATIC.read_text()):
        sizes[name] = (float(width), float(length), int(fingers))
    return sizes


def centroid_errors(rows, groups, key=lambda letter: letter):
    # offset of each group's centroid from the array's centre, in unit pitches
    grid = np.array(rows)
    if len({len(row) for row in rows}) != 1:
        raise LayoutError("the map's rows differ in length")
    centre = (np.array(grid.shape) - 1) / 2
    errors = {}
    for group in groups:
        places = np.argwhere(np.isin(np.vectorize(key)(grid), list(group)))
        if len(places) == 0:
            raise LayoutError(f"group {group} has no unit")
        errors[group] = float(np.max(np.abs(places.mean(axis=0) - centre)))
    return errors


def check_centroids(text):
    # every matched group's centroid on the array's centre
    misplaced = {}
    for name, groups, rows in (("nmos_map", NMOS_GROUPS, device_map(text, "nmos_map")),
                               ("pmos_map", PMOS_GROUPS, device_map(text, "pmos_map")),
                               ("bank", BANK_GROUPS, bank_map(text))):
        key = str.lower if name == "bank" else (lambda letter: letter)
        for group, error in centroid_errors(rows, groups, key).items():
            print(f"layout: {name} {group} centroid {error:.3f} pitch off centre")
            if error > 1e-9:
                misplaced[f"{name} {group}"] = error
    if misplaced:
        raise LayoutError(f"centroids off centre: {misplaced}")


def check_bank_counts(text):
    # binary counts, with each group's units split evenly between the two plate orientations
    letters = [letter for row in bank_map(text) for letter in row if letter != "."]
    for group, count in BANK_GROUPS.items():
        upper = letters.count(group.upper())
        lower = letters.count(group)
        if upper + lower != count or upper != lower:
            raise LayoutError(f"bank group {group} has {upper} + {lower} units, expected {count // 2} + {count // 2}")


def nmos_widths(text):
    # total width, length and fingers of each NMOS letter, from its map count and its cell
    cells = devices(text)
    units = nmos_units(text)
    counts = {letter: sum(row.count(letter) for row in device_map(text, "nmos_map")) for letter in units}
    widths = {}
    for letter, (cell, fingers, length, width, gate, nets) in units.items():
        kind, cell_width, cell_length, cell_fingers = cells[cell]
        if (cell_width, cell_length, cell_fingers) != (width, length, fingers):
            raise LayoutError(f"unit {letter} says {width}/{length} x{fingers}, its cell is "
                              f"{cell_width}/{cell_length} x{cell_fingers}")
        widths[letter] = (counts[letter] * fingers * width, length, counts[letter] * fingers, gate, nets)
    return widths


def check_sizes(text):
    # every NMOS and PMOS group at its schematic size, within 0.1%
    sizes = schematic_sizes()
    for letter, (width, length, fingers, _, _) in nmos_widths(text).items():
        if letter in NMOS_DEVICES:
            expected = sizes[NMOS_DEVICES[letter]]
            if abs(width / expected[0] - 1) > SIZE_TOLERANCE or (length, fingers) != expected[1:]:
                raise LayoutError(f"NMOS {letter} is {width}/{length} x{fingers}, "
                                  f"{NMOS_DEVICES[letter]} is {expected}")
    rows = device_map(text, "pmos_map")
    for letter, (fingers, length, width, _) in pmos_units(text).items():
        count = sum(row.count(letter) for row in rows)
        expected = sizes[PMOS_DEVICES[letter]]
        total = count * fingers * width
        if abs(total / expected[0] - 1) > SIZE_TOLERANCE or (length, count * fingers) != expected[1:]:
            raise LayoutError(f"PMOS {letter} is {total}/{length} x{count * fingers}, "
                              f"{PMOS_DEVICES[letter]} is {expected}")


def cross_ratios(text):
    # cross-pair over diode width on each integrator node
    widths = nmos_widths(text)
    ratios = {}
    for node, other in (("xp", "xn"), ("xn", "xp")):
        # the drain is the middle column of a two-finger unit
        diode = [w for w, _, _, gate, nets in widths.values() if gate == node and nets[1] == node]
        cross = [w for w, _, _, gate, nets in widths.values() if gate == other and nets[1] == node]
        if len(diode) != 1 or len(cross) != 1:
            raise LayoutError(f"node {node} has {len(diode)} diodes and {len(cross)} cross devices")
        ratios[node] = cross[0] / diode[0]
    return ratios


def check_cross_pair(text):
    sizes = schematic_sizes()
    designed = sizes["M2"][0] / sizes["M1"][0]
    if not CROSS_WEAKER[0] <= 1 - designed <= CROSS_WEAKER[1]:
        raise LayoutError(f"the schematic's cross pair is {(1 - designed) * 100:.2f}% weaker than its diode")
    for node, ratio in cross_ratios(text).items():
        print(f"layout: cross pair on {node} is {(1 - ratio) * 100:.3f}% weaker than the diode")
        if abs(ratio / designed - 1) > SIZE_TOLERANCE:
            raise LayoutError(f"the cross pair on {node} is {(1 - ratio) * 100:.3f}% weaker, "
                              f"the schematic {(1 - designed) * 100:.3f}%")


def swap_map_units(text, name, first, second):
    # exchange two units of a device map, given as (row, column)
    rows = device_map(text, name)
    (row_a, column_a), (row_b, column_b) = first, second
    assert rows[row_a][column_a] != rows[row_b][column_b]
    rows[row_a][column_a], rows[row_b][column_b] = rows[row_b][column_b], rows[row_a][column_a]
    body = braced(text, name)
    indent = re.match(r"\s*", body).group(0)
    return text.replace(body, "".join(f"{indent}{{{' '.join(row)}}}\n" for row in rows), 1)


def test_centroids():
    print("layout: every matched group is centred")
    check_centroids(SCRIPT.read_text())


def test_bank_counts():
    print("layout: the bank's groups are binary and balanced in orientation")
    check_bank_counts(SCRIPT.read_text())


def test_sizes_match_schematic():
    print("layout: every device group is drawn at its schematic size")
    check_sizes(SCRIPT.read_text())


def test_cross_pair_ratio():
    print("layout: the cross pair is drawn 1.2% weaker than the diode")
    check_cross_pair(SCRIPT.read_text())


@pytest.mark.parametrize("name, first, second", [
    ("nmos_map", (0, 0), (0, 2)),
    ("nmos_map", (1, 0), (1, 2)),
    ("pmos_map", (0, 0), (0, 2)),
    ("pmos_map", (2, 2), (2, 3)),
])
def test_swapped_units_fail(name, first, second):
    print(f"layout: units {first} and {second} of {name} swapped")
    text = swap_map_units(SCRIPT.read_text(), name, first, second)
    with pytest.raises(LayoutError):
        check_centroids(text)


def test_swapped_bank_units_fail():
    print("layout: a bit-4 and a fixed unit of the bank swapped")
    text = SCRIPT.read_text()
    body = braced(text, "bank")
    lines = body.splitlines()
    assert lines[0].strip().startswith(".Efe")
    lines[0] = lines[0].replace(".Efe", ".fEe", 1)
    with pytest.raises(LayoutError):
        check_centroids(text.replace(body, "\n".join(lines) + "\n", 1))


def test_wide_cross_pair_fails():
    print("layout: a cross pair drawn 0.9% wider fails")
    text = SCRIPT.read_text()
    old = "set narrow [device sg13_hv_nmos 16.8 20 2]"
    assert old in text
    text = text.replace(old, f"set narrow [device sg13_hv_nmos {16.8 * 1.009:.4f} 20 2]")
    text = re.sub(r"\[list \$narrow 2 20 16\.8 ", f"[list $narrow 2 20 {16.8 * 1.009:.4f} ", text)
    with pytest.raises(LayoutError):
        check_cross_pair(text)


def test_unit_at_the_wrong_size_fails():
    print("layout: a cross unit that disagrees with its cell fails")
    text = SCRIPT.read_text().replace("B [list $narrow 2 20 16.8 ", "B [list $narrow 2 20 17 ", 1)
    with pytest.raises(LayoutError):
        check_cross_pair(text)


def test_missing_map_fails():
    print("layout: a script without its NMOS map fails")
    text = SCRIPT.read_text().replace("set nmos_map {", "set nmos_layout {", 1)
    with pytest.raises(LayoutError):
        check_centroids(text)
