# Transistor bench decks

import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
PERIOD = 78.125e-9
RAMP = 1e-6
CAL_PERIODS_MAX = 160
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LOGIC_OUTPUTS = [
    "strobe", "window", "dac1_up_sel", "dac1_dn_sel", "dac2_up_sel", "dac2_dn_sel",
    "calc_up_sel", "calc_dn_sel", "int1_rst", "int2_rst",
    "steer_straight", "steer_swap", "steer_dump", "in_en",
    "code4", "code3", "code2", "code1", "code0", "half", "bs", "frame", "cal_done",
    "cmp_eq", "ref_pre",
]

CORE_CONTROLS = [
    "strobe", "window", "dac1_up_sel", "dac1_dn_sel", "dac2_up_sel", "dac2_dn_sel",
    "calc_up_sel", "calc_dn_sel", "int1_rst", "int2_rst",
    "steer_straight", "steer_swap", "steer_dump", "in_en",
    "code0", "code1", "code2", "code3", "code4", "half", "cmp_eq", "ref_pre",
]

# Controls that hold still during conversion. They reach the core through
# 1 kOhm, which stands for a logic cell's output, because their edges set no
# figure and a kit buffer on each would cost device evaluations.
STATIC_CONTROLS = [
    "int1_rst", "int2_rst", "steer_straight", "steer_swap", "steer_dump", "in_en",
    "code0", "code1", "code2", "code3", "code4", "half", "ref_pre",
]

# frame is not bridged back, so bs is read a quarter period after strobe falls
ANALOG_OUTPUTS = [name for name in LOGIC_OUTPUTS if name != "frame"]


class BenchError(RuntimeError):
    pass


def environment():
    # read what signoff sets for a command bench
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    settings = {name: os.environ[name] for name in names}
    settings["SIGNOFF_VDDD"] = os.environ.get("SIGNOFF_VDDD", "")
    if not settings["SIGNOFF_VDDD"]:
        raise BenchError("missing environment: SIGNOFF_VDDD")
    return settings


def includes(settings):
    return "\n".join([
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'okesigma.spice'}",
        f".include {ROOT / 'spice' / 'okesigma_rails.spice'}",
        f".include {os.path.expandvars(STDCELL)}",
    ])


def control_node(name):
    return f"{name}_s" if name in STATIC_CONTROLS else f"{name}_l"


def core_instance(name="xdut", subckt="okesigma", extra=()):
    ports = (["vdda", "vddd", "0", "inp", "inn", "vcm", "vref"] + [control_node(c) for c in CORE_CONTROLS]
             + ["cmp_l"] + list(extra))
    lines = [f"{name} " + " ".join(ports[:7])]
    for start in range(7, len(ports), 8):
        lines.append("+ " + " ".join(ports[start:start + 8]))
    lines[-1] += f" {subckt}"
    return "\n".join(lines)


def logic_block(cal_en, code_in=0):
    # Bridge thresholds are equal on purpose: a gap passes each edge through X,
    # and Icarus then counts two edges.
    if not LOGIC_IMAGE.exists():
        raise BenchError(f"{LOGIC_IMAGE} is missing, run make rtl")
    code_sources = "\n".join(
        f"vcode{bit} code_in{bit}_s 0 {'{vddd}' if (code_in >> bit) & 1 else '0'}\n"
        f"rcode{bit} code_in{bit}_s code_in{bit}_a 100"
        for bit in range(5)
    )
    outputs = " ".join(LOGIC_OUTPUTS)
    bridged = " ".join(ANALOG_OUTPUTS)
    analog = " ".join(f"{name}_l" for name in ANALOG_OUTPUTS)
    static_lines = "\n".join(f"rs_{name} {name}_l {name}_s 1k" for name in STATIC_CONTROLS)
    return f"""
* logic inputs through 100 Ohm
vclk clk_s 0 pulse(0 {{vddd}} {PERIOD / 2:.6g} 200p 200p {PERIOD / 4 - 200e-12:.6g} {PERIOD / 2:.6g})
rclk clk_s clk_a 100
crclk clk_a 0 5f
vrst rst_s 0 pwl(0 0 {RAMP:.6g} 0 {RAMP + 200e-12:.6g} {{vddd}})
rrst rst_s rst_n_a 100
vcal cal_s 0 {'{vddd}' if cal_en else '0'}
rcal cal_s cal_en_a 100
{code_sources}

.model to_digital adc_bridge(in_low={{vddd/2}} in_high={{vddd/2}} rise_delay=10e-12 fall_delay=10e-12)
.model to_analog dac_bridge(out_low=0 out_high={{vddd}} out_undef={{vddd/2}} input_load=1e-15 t_rise=50p t_fall=50p)
* the decision flop's input, as a kit cell's
xcmp_load cmp_load cmp_l vddd 0 sg13g2_buf_1
abridge_in [code_in4_a code_in3_a code_in2_a code_in1_a code_in0_a cal_en_a cmp_l rst_n_a clk_a]
+ [code_in4 code_in3 code_in2 code_in1 code_in0 cal_en cmp rst_n clk] to_digital
alogic [code_in4 code_in3 code_in2 code_in1 code_in0 cal_en cmp rst_n clk]
+ [{outputs}] okesigma_logic
* The 0.3 ns output delay stands for the flops' clock-to-output. Icarus can't
* step back, so with a shorter delay d_cosim cut the analog step after each
* clock edge, and a step rejected after such a cut stopped the run with
* "time reversal".
.model okesigma_logic d_cosim simulation="ivlng" sim_args=["{LOGIC_IMAGE.name}"] delay=0.3e-9
abridge_out [{bridged}]
+ [{analog}] to_analog

* static controls through 1 kOhm
{static_lines}
"""


def supplies(ramp=RAMP):
    return f"""
* supplies, reference and input
vdda vdda 0 pwl(0 0 {ramp:.6g} {{vdd}})
vddd vddd 0 {{vddd}}
vref_src vref_s 0 1.2
rref_src vref_s vref 1k
cpin_vref vref 0 1p
ecm cm_s 0 vcm 0 1
"""


def input_steps(steps):
    # differential input: list of (time, volts) held until the next step
    points = ["0 0"]
    for time, volts in steps:
        points.append(f"{time:.9g} {points[-1].split()[1]}")
        points.append(f"{time + 1e-9:.9g} {volts / 2:.6g}")
    wave = " ".join(points)
    return f"""vdp inp_s cm_s pwl({wave})
vdn cm_s inn_s pwl({wave})
rinp inp_s inp 100
rinn inn_s inn 100
"""


# The compiled logic is copied into each run folder and named without a
# path, because ngspice lowers the case of d_cosim's path. A d_cosim that
# cannot open its logic only warns and leaves the logic dead, so that
# warning fails a run too.
LOGIC_IMAGE = ROOT / "build" / "rtl" / "okesigma_cosim.vvp"
LOG_FAILURES = ("Error", "error:", "aborted", "Timestep too small", "doAnalyses",
                "Unable to open input file", "mismatched XSPICE/co-simulator")


def run(deck, folder, name):
    # run one deck, fail on any ngspice error
    folder = pathlib.Path(folder)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        kit = pathlib.Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
        spiceinit.write_text(kit.read_text())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if LOGIC_IMAGE.name in deck:
        shutil.copy(LOGIC_IMAGE, folder / LOGIC_IMAGE.name)
    log = folder / f"{name}.log"
    environment_vars = dict(os.environ, PDK="ihp-sg13g2")
    print(f"bench: running {path.name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment_vars)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}, see {log}")
    for marker in LOG_FAILURES:
        if marker in text:
            line = next(l for l in text.splitlines() if marker in l)
            raise BenchError(f"ngspice reported '{line.strip()}' in {log}")
    return text


def read_table(path, names):
    # read a wrdata file written with wr_singlescale and wr_vecnames
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    header = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path} has {data.shape} values for {len(header)} names")
    table = {"time": data[:, 0]}
    for name in names:
        if name not in header:
            raise BenchError(f"{path} has no column {name}")
        table[name] = data[:, header.index(name)]
    return table


def rising_edges(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, at):
    return np.interp(at, time, wave)


def code_at(table, at, vddd):
    code = 0
    for bit in range(5):
        if sample(table["time"], table[f"code{bit}_l"], at) > vddd / 2:
            code |= 1 << bit
    return code


def falling_edges(time, wave, level):
    return rising_edges(time, -np.asarray(wave), -level)


def bits_at_frames(table, vddd, start, count):
    # Sample bs where frame rises, a quarter period after strobe falls, so
    # each bit is read mid-pulse.
    frames = falling_edges(table["time"], table["strobe_l"], vddd / 2) + PERIOD / 4
    frames = frames[frames > start]
    if len(frames) < count:
        raise BenchError(f"only {len(frames)} frames after {start:.3g} s, {count} needed")
    bits = sample(table["time"], table["bs_l"], frames[:count] + 1e-9) > vddd / 2
    return frames[:count], bits.astype(int)


def time_average(time, values):
    # average over time with the trapezoidal rule, since time points cluster at edges
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise BenchError(f"need matching time and value vectors, got {time.shape} and {values.shape}")
    if not np.all(np.diff(time) >= 0) or time[-1] <= time[0]:
        raise BenchError("time does not increase")
    if not np.all(np.isfinite(values)):
        raise BenchError("values hold NaN or infinity")
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def ac_core():
    """The analog core with ammeters between int1 and int2 and between int2 and
    the comparator, and its integrator nodes brought out as ports.

    The core is copied from the same top netlist with its instances in the same
    order, so a mismatch sample draws the same devices as in the transient.
    """
    text = (ROOT / "spice" / "okesigma.spice").read_text()
    body = re.search(r"^\.subckt okesigma (.*?)^\.ends okesigma", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise BenchError("spice/okesigma.spice holds no okesigma subcircuit")
    lines = body.group(0).splitlines()
    rewired = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "xsteer":
            # int1's output reaches int2 through ammeters
            fields[3:5] = ["s2p", "s2n"]
        elif fields and fields[0] == "xcmp":
            # int2's output reaches the comparator through ammeters
            fields[4:6] = ["c2p", "c2n"]
        rewired.append(" ".join(fields) if fields and fields[0] in ("xsteer", "xcmp") else line)
    if sum(1 for line in rewired if line.split()[:1] in (["xsteer"], ["xcmp"])) != 2:
        raise BenchError("the core has no single xsteer and xcmp to probe")
    rewired[0] = rewired[0].replace(".subckt okesigma", ".subckt okesigma_ac", 1)
    ports_end = next(index for index, line in enumerate(rewired[1:], 1) if not line.startswith("+"))
    rewired.insert(ports_end, "+ x1p x1n x2p x2n s2p s2n o2p o2n c2p c2n")
    rewired[-1] = ".ends okesigma_ac"
    return "\n".join(rewired)


AC_PORTS = ["x1p", "x1n", "x2p", "x2n", "s2p", "s2n", "o2p", "o2n", "c2p", "c2n"]


def parked_controls(code, half=True):
    """Logic levels of conversion between pulses, with the window shut, so every
    DAC sits on its dump node."""
    levels = {name: False for name in CORE_CONTROLS}
    levels.update({"steer_straight": True, "in_en": True, "half": half})
    for bit in range(5):
        levels[f"code{bit}"] = bool((code >> bit) & 1)
    return levels


# Differential AC current of the gain decks, 0.5 A into each side in opposite phase
GAIN_DRIVE = 1.0


def gain_lines(output, probe_p, probe_n, low, high):
    # sweep and write both ammeters' currents for integrator_gain
    return f"""ac dec 10 {low / 1e3:g}k {high / 1e3:g}k
wrdata {output} i({probe_p}) i({probe_n})
"""


def read_ac(path, probes):
    # read a wrdata file of complex vectors written with wr_singlescale and wr_vecnames
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    header = lines[0].split()
    expected = ["frequency"] + [f"i({probe})" for probe in probes for _ in range(2)]
    if header != expected:
        raise BenchError(f"{path} has columns {header}, expected {expected}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from error
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} has {data.shape} values for {len(header)} columns, or holds NaN")
    currents = {probe: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, probe in enumerate(probes)}
    return data[:, 0], currents


def integrator_gain(frequency, output, drive, period=PERIOD):
    """A = T gm/C of an integrator from its output current at the first and last
    frequency of a sweep, for an input current of amplitude drive.

    A leak g at the integrator's node makes 1/|H|^2 = (w^2 C^2 + g^2)/gm^2,
    which is linear in w^2, so its slope gives C/gm whatever g is.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(output)) / abs(drive)
    if frequency.shape != magnitude.shape or frequency.size < 2:
        raise BenchError(f"need two or more points, got {frequency.shape} and {magnitude.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise BenchError("the sweep holds NaN or infinity")
    if np.any(magnitude <= 0) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("the sweep has a zero response or frequencies that do not rise")
    omega = 2 * np.pi * frequency
    slope = (1 / magnitude[-1] ** 2 - 1 / magnitude[0] ** 2) / (omega[-1] ** 2 - omega[0] ** 2)
    if not slope > 0:
        raise BenchError("1/|H|^2 does not rise with frequency, so the response is no integrator's")
    return float(period / np.sqrt(slope))


def gain_from_file(path, probe_p, probe_n, drive=GAIN_DRIVE):
    # integrator gain from a file that gain_lines wrote
    frequency, currents = read_ac(path, [probe_p, probe_n])
    return integrator_gain(frequency, currents[probe_p] - currents[probe_n], drive)


GAIN_FILES = ("gain_int1.txt", "gain_int2.txt")


def gain_deck(settings, code, low=200e3, high=400e3):
    """Small-signal gain of int1 and int2 at a code, each loaded by its next stage."""
    levels = "\n".join(f"vc_{name} {control_node(name)} 0 {'{vddd}' if on else 0}"
                        for name, on in parked_controls(code).items())
    return f"""okesigma integrator gain at code {code}
{includes(settings)}
{ac_core()}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vref_src vref_s 0 1.2
rref_src vref_s vref 1k
cpin_vref vref 0 1p
ecm cm_s 0 vcm 0 1
rinp cm_s inp 100
rinn cm_s inn 100
vc_cmp cmp_l 0 0

* static logic levels
{levels}

{core_instance(subckt="okesigma_ac", extra=AC_PORTS)}
vam_p s2p x2p 0
vam_n s2n x2n 0
vac_p o2n c2p 0
vac_n o2p c2n 0

* DC servos: with no loop around them the integrators' offsets would drive
* them to a rail in the operating point, while 1 kH is open at 200 kHz.
lservo1 x1p x1n 1k
lservo2 x2p x2n 1k
iac1p 0 x1p dc 0 ac 0.5
iac1n 0 x1n dc 0 ac -0.5
iac2p 0 x2p dc 0 ac 0
iac2n 0 x2n dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* A shunt on every node keeps the floating bank nodes of off switches defined.
option rshunt=1e12
op
let node1 = v(x1p)
let node2 = v(x2p)
echo "int1_node_v = $&node1"
echo "int2_node_v = $&node2"
* The input resistors leak int1's node, so integrator_gain takes two
* frequencies and keeps the capacitive part.
{gain_lines(GAIN_FILES[0], "vam_p", "vam_n", low, high)}alter @iac1p[acmag] = 0
alter @iac1n[acmag] = 0
alter @iac2p[acmag] = 0.5
alter @iac2n[acmag] = 0.5
alter @iac2n[acphase] = 180
{gain_lines(GAIN_FILES[1], "vac_p", "vac_n", low, high)}.endc
.end
"""


def deck_gains(folder):
    # A1 and A2 from the files that gain_deck wrote
    folder = pathlib.Path(folder)
    return (gain_from_file(folder / GAIN_FILES[0], "vam_p", "vam_n"),
            gain_from_file(folder / GAIN_FILES[1], "vac_p", "vac_n"))


def read_values(path, names):
    # read "name = value" lines that an ngspice print wrote, each name exactly once
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    found = {}
    for line in path.read_text().splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip()
        if name in found:
            raise BenchError(f"{path} gives {name} twice")
        try:
            found[name] = float(parts[1].strip())
        except ValueError as error:
            raise BenchError(f"{path} gives {name} as {parts[1].strip()!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path} gives no " + ", ".join(missing))
    values = {name: found[name] for name in names}
    if not all(np.isfinite(value) for value in values.values()):
        raise BenchError(f"{path} holds NaN or infinity")
    return values


POWER_COLUMNS = ["Group", "Internal", "Switching", "Leakage", "Total"]
POWER_GROUPS = ["Sequential", "Combinational", "Clock", "Macro", "Pad"]


def opensta_total_power(report):
    """Total power in watts from OpenSTA's report_power.

    The parts of the Total row must add up to its total, and the group rows
    to the Total row, within the three digits that the report prints.
    """
    lines = report.splitlines()
    header = [k for k, line in enumerate(lines) if line.split()[:5] == POWER_COLUMNS]
    if len(header) != 1 or header[0] + 1 >= len(lines) or "(Watts)" not in lines[header[0] + 1]:
        raise BenchError("the power report has no single header in watts")

    # read the group rows and the Total row
    rows = {}
    for line in lines[header[0] + 2:]:
        fields = line.split()
        if not fields or fields[0] not in POWER_GROUPS + ["Total"]:
            continue
        if fields[0] in rows:
            raise BenchError(f"the power report has two {fields[0]} rows")
        try:
            values = np.array([float(value) for value in fields[1:5]])
        except ValueError as error:
            raise BenchError(f"the power report's {fields[0]} row is garbled: {line!r}") from error
        if values.size != 4 or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise BenchError(f"the power report's {fields[0]} row is garbled: {line!r}")
        rows[fields[0]] = values
    missing = [name for name in POWER_GROUPS + ["Total"] if name not in rows]
    if missing:
        raise BenchError("the power report has no " + ", ".join(missing) + " row")

    # check the sums
    total = rows["Total"]
    groups = sum(rows[name] for name in POWER_GROUPS)
    tolerance = 0.01 * total[3] + 1e-12
    if abs(total[:3].sum() - total[3]) > tolerance or np.any(np.abs(groups - total) > tolerance):
        raise BenchError("the power report's rows do not add up to its Total row")
    return float(total[3])


def power_figures(analog_current, analog_supply, cells_current, logic_supply, logic_power):
    # power of both supplies in mW, from average currents in A, supplies in V and the logic estimate in W
    values = [analog_current, analog_supply, cells_current, logic_supply, logic_power]
    if not all(np.isfinite(value) for value in values):
        raise BenchError("a current, supply or power is NaN or infinite")
    if min(analog_current, analog_supply, cells_current, logic_supply) <= 0 or logic_power < 0:
        raise BenchError("a supply current or voltage is not positive: a probe is reversed")
    analog = analog_current * analog_supply * 1e3
    cells = cells_current * logic_supply * 1e3
    logic = logic_power * 1e3
    return {"analog_mw": analog, "cells_mw": cells, "logic_estimate_mw": logic,
            "total_mw": analog + cells + logic}


# Whole-circuit transient options. This line overrides the [spice] options,
# which the block decks keep.
OPTIONS = "option method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 rshunt=1e12 klu"
# ngspice forces trtol to 1 with XSPICE devices, and xtrtol sets it back.
XTRTOL = 7
MAX_STEP = 10e-9
WATCHED = ["bs_l", "strobe_l", "cal_done_l"] + [f"code{bit}_l" for bit in range(5)]


# Two breakpoints a nanosecond: with one, whole runs still stopped on nearly
# balanced decisions (note Stops on nearly balanced decisions); with two,
# every run made so far ran through, at about 18% more Newton iterations.
DECISION_SPLITS = 2


def decision_breakpoints(splits=DECISION_SPLITS):
    # Breakpoints 1 ns apart while the comparator decides (1 to 20 ns after the
    # strobe) cut the time step there and restart the integration at first
    # order. With steps near 1 ns at the onset of regeneration, Gear at
    # reltol 1e-3 stopped with "timestep too small" 5 to 9 ns after a strobe,
    # and breakpoints 2 ns apart still let one mismatch sample stop. splits
    # puts that many breakpoints in each nanosecond.
    starts = [first + part / splits for part in range(splits) for first in (1, 5, 9, 13, 17)]
    return "\n".join(
        f"vstep{index} step{index} 0 pulse(0 1 {start:g}n 1n 1n 1n {PERIOD:.6g})\n"
        f"rstep{index} step{index} 0 1meg"
        for index, start in enumerate(starts)
    )


def input_sine(peak, frequency):
    # differential sine of the given peak, from time zero
    return f"""vdp inp_s cm_s sin(0 {peak / 2:.6g} {frequency:.9g})
vdn cm_s inn_s sin(0 {peak / 2:.6g} {frequency:.9g})
rinp inp_s inp 100
rinn inn_s inn 100
"""


def transient_deck(settings, title, steps, stop, output, cal_en=True, code_in=0, source=None,
                   options=OPTIONS, probes=(), breakpoint_splits=DECISION_SPLITS):
    # whole circuit with the logic, supplies ramped, input stepped unless a source is given
    saves = " ".join(f"v({name})" for name in WATCHED) + " i(vdda) i(vddd)"
    # probes go to a binary raw file beside the output, saved 8 to a line
    probe_saves = "".join(f"save {' '.join(probes[start:start + 8])}\n" for start in range(0, len(probes), 8))
    probe_write = f"set filetype=binary\nwrite {pathlib.Path(output).stem}.raw\n" if probes else ""
    return f"""{title}
{includes(settings)}
{supplies()}
{input_steps(steps) if source is None else source}
{core_instance()}
{logic_block(cal_en=cal_en, code_in=code_in)}
{decision_breakpoints(breakpoint_splits)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set xtrtol={XTRTOL}
{options}
save {saves}
{probe_saves}tran 0.1n {stop:.9g} 0 {MAX_STEP:g}
rusage all
let idda = -i(vdda)
let iddd = -i(vddd)
wrdata {output} {' '.join(WATCHED)} idda iddd
{probe_write}.endc
.end
"""


def transient_cost(log):
    # time points and Newton iterations of the transient from rusage all
    figures = {}
    for name, label in (("points", "Transient timepoints"), ("iterations", "Transient iterations")):
        match = re.search(rf"^{label}\s*=\s*(\d+)", log, re.MULTILINE)
        if not match:
            raise BenchError(f"rusage printed no '{label}'")
        figures[name] = int(match.group(1))
    return figures


def calibration_result(table, vddd):
    done = rising_edges(table["time"], table["cal_done_l"], vddd / 2)
    if len(done) == 0:
        raise BenchError("cal_done never rose")
    periods = (done[0] - RAMP) / PERIOD
    code = code_at(table, done[0] + PERIOD, vddd)
    return periods, code


def window_error(bits, level):
    # bitstream mean as a signed fraction of FS, less the input level
    bits = np.asarray(bits)
    if bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise BenchError("bitstream is empty or holds values other than 0 and 1")
    return float(np.mean(2 * bits - 1) - level)


def track_error(*errors):
    # worst magnitude of the window errors, independent of their order
    if not errors:
        raise BenchError("no window errors")
    return max(abs(error) for error in errors)


def report(figures):
    # print each figure as "name = value" for signoff
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def guarded(name, main):
    # run a bench script and turn a bench failure into exit status 1
    try:
        main()
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
