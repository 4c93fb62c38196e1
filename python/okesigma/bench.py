# Transistor bench decks

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
PERIOD = 78.125e-9
RAMP = 1e-6
CAL_PERIODS_MAX = 160
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LOGIC_OUTPUTS = [
    "strobe", "dac1_up", "dac1_dn", "dac1_dump", "dac2_up", "dac2_dn", "dac2_dump",
    "calc_up", "calc_dn", "calc_dump", "int1_rst", "int2_rst",
    "steer_straight", "steer_swap", "steer_dump", "in_en",
    "code4", "code3", "code2", "code1", "code0", "half", "bs", "frame", "cal_done",
]

CORE_CONTROLS = [
    "strobe", "dac1_up", "dac1_dn", "dac1_dump", "dac2_up", "dac2_dn", "dac2_dump",
    "calc_up", "calc_dn", "calc_dump", "int1_rst", "int2_rst",
    "steer_straight", "steer_swap", "steer_dump", "in_en",
    "code0", "code1", "code2", "code3", "code4", "half",
]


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
        f".include {os.path.expandvars(STDCELL)}",
    ])


def core_instance(name="xdut"):
    ports = ["vdda", "vddd", "0", "inp", "inn", "vcm", "vref"] + [f"{c}_l" for c in CORE_CONTROLS] + ["cmp_l"]
    lines = [f"{name} " + " ".join(ports[:7])]
    for start in range(7, len(ports), 8):
        lines.append("+ " + " ".join(ports[start:start + 8]))
    lines[-1] += " okesigma"
    return "\n".join(lines)


def logic_block(cal_en, code_in=0):
    # Bridge thresholds are equal on purpose: a gap passes each edge through X,
    # and Icarus then counts two edges.
    vvp = ROOT / "build" / "rtl" / "okesigma_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing, run make rtl")
    code_sources = "\n".join(
        f"vcode{bit} code_in{bit}_s 0 {'{vddd}' if (code_in >> bit) & 1 else '0'}\n"
        f"rcode{bit} code_in{bit}_s code_in{bit}_a 100"
        for bit in range(5)
    )
    outputs = " ".join(LOGIC_OUTPUTS)
    analog = " ".join(f"{name}_l" for name in LOGIC_OUTPUTS)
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
* The decision reaches the logic through 10 kOhm and 50 fF, a 0.5 ns edge far
* inside T/4. It was put in against the "timestep too small" stops, which it
* only moved; it stays because the sign-off run that shows every row has it.
rcmp cmp_l cmp_f 10k
ccmp cmp_f 0 50f
abridge_in [code_in4_a code_in3_a code_in2_a code_in1_a code_in0_a cal_en_a cmp_f rst_n_a clk_a]
+ [code_in4 code_in3 code_in2 code_in1 code_in0 cal_en cmp rst_n clk] to_digital
alogic [code_in4 code_in3 code_in2 code_in1 code_in0 cal_en cmp rst_n clk]
+ [{outputs}] okesigma_logic
* The 0.3 ns output delay stands for the flops' clock-to-output. Icarus can't
* step back, so with a shorter delay d_cosim cut the analog step after each
* clock edge, and a step rejected after such a cut stopped the run with
* "time reversal".
.model okesigma_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=0.3e-9
abridge_out [{outputs}]
+ [{analog}] to_analog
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


def run(deck, folder, name):
    # run one deck, fail on any ngspice error
    folder = pathlib.Path(folder)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        kit = pathlib.Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
        spiceinit.write_text(kit.read_text())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment_vars = dict(os.environ, PDK="ihp-sg13g2")
    print(f"bench: running {path.name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment_vars)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}, see {log}")
    for marker in ("Error", "error:", "aborted", "Timestep too small", "doAnalyses"):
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


def bits_at_frames(table, vddd, start, count):
    # sample bs at each frame rise after start, so each bit is read mid-pulse
    frames = rising_edges(table["time"], table["frame_l"], vddd / 2)
    frames = frames[frames > start]
    if len(frames) < count:
        raise BenchError(f"only {len(frames)} frames after {start:.3g} s, {count} needed")
    bits = sample(table["time"], table["bs_l"], frames[:count] + 1e-9) > vddd / 2
    return frames[:count], bits.astype(int)


def static_core(gates, vdda="vdda"):
    # leaf blocks with static switch gates and ammeters between stages
    high = "{vdd}"
    levels = "\n".join(f"vg_{name} g_{name} 0 {high if on else 0}" for name, on in sorted(gates.items()))
    return f"""
* static gate levels
{levels}

* blocks
xbias {vdda} 0 vbp vbpc vbn vbnc icmp bias
xref {vdda} 0 vref gp gpc vbp vbpc vbn vbnc vr vr ref
xdac {vdda} 0 vbn gp gpc p1 n1 p2 n2 pc nc dac_array
xin inp inn x1p x1n g_in_en 0 input
xint1 {vdda} 0 x1p x1n o1p o1n vbp vbpc vbnc g_int1_rst vcm vdump int1
xbank1 x1p x1n g_code0 g_code1 g_code2 g_code3 g_code4 g_half 0 capbank1
xsteer o1n o1p s2p s2n vdump g_straight g_swap g_dumpc 0 int1_steer
vam_p s2p x2p 0
vam_n s2n x2n 0
xint2 {vdda} 0 x2p x2n o2p o2n vbp vbpc vbnc g_int2_rst int2
xbank2 x2p x2n g_code0 g_code1 g_code2 g_code3 g_code4 g_half 0 capbank2
vac_p o2n cip 0
vac_n o2p cin 0
xcmp {vdda} vddd 0 cip cin icmp g_strobe cmp comparator
xsw1 {vdda} 0 p1 n1 x1p x1n vdump g_p1_up g_p1_dn g_p1_dump g_n1_up g_n1_dn g_n1_dump dac_switch
xsw2 {vdda} 0 p2 n2 x2p x2n vdump g_p2_up g_p2_dn g_p2_dump g_n2_up g_n2_dn g_n2_dump dac_switch
xswc {vdda} 0 pc nc x2p x2n vdump g_pc_up g_pc_dn g_pc_dump g_nc_up g_nc_dn g_nc_dump dac_switch
"""


def parked_gates(code, half=True):
    # normal conversion with every DAC on its dump node; PMOS gates are active low
    gates = {"in_en": True, "int1_rst": False, "int2_rst": False, "straight": True, "swap": False,
             "dumpc": False, "strobe": False, "half": half}
    for bit in range(5):
        gates[f"code{bit}"] = bool((code >> bit) & 1)
    for group in ("1", "2", "c"):
        gates.update({f"p{group}_up": True, f"p{group}_dn": True, f"p{group}_dump": False,
                      f"n{group}_up": False, f"n{group}_dn": False, f"n{group}_dump": True})
    return gates


# Gear with reltol 1e-4: at 1e-3 most whole-circuit runs stopped
# with "timestep too small" while the comparator's hold latch flipped.
# This line overrides the reltol 1e-3 of [spice] options, which the block
# decks keep.
OPTIONS = "option method=gear reltol=1e-4 vntol=1e-5 abstol=1e-10 rshunt=1e12"
WATCHED = ["bs_l", "frame_l", "cal_done_l"] + [f"code{bit}_l" for bit in range(5)]


def transient_deck(settings, title, steps, stop, output, cal_en=True, code_in=0):
    # whole circuit with the logic, supplies ramped, input stepped
    saves = " ".join(f"v({name})" for name in WATCHED) + " i(vdda) i(vddd)"
    return f"""{title}
{includes(settings)}
{supplies()}
{input_steps(steps)}
{core_instance()}
{logic_block(cal_en=cal_en, code_in=code_in)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{OPTIONS}
save {saves}
tran 0.1n {stop:.9g} 0 2n
let idda = -i(vdda)
let iddd = -i(vddd)
wrdata {output} {' '.join(WATCHED)} idda iddd
.endc
.end
"""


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
