"""Logic benches in Icarus and synthesis in yosys."""

import json
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOGIC = ROOT / "rtl" / "okesigma_logic.sv"
RAILS = ROOT / "rtl" / "okesigma_rails.sv"
CELL_MODELS = ROOT / "tb" / "kit_cell_models.sv"
WRAPPER = ROOT / "rtl" / "okesigma_cosim.sv"
TWO_CAPTURES = ROOT / "tests" / "cases" / "two_captures.sv"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(command, cwd, env=None):
    print("running:", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=600)
    return result


def figure(text, name):
    match = re.search(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    assert match, f"no '{name} = N' line in the output"
    return int(match.group(1))


def run_bench(bench, tmp_path):
    image = tmp_path / f"{bench}.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-o", image, ROOT / "tb" / f"{bench}.sv", LOGIC, RAILS,
                    CELL_MODELS], tmp_path)
    print(compiled.stdout + compiled.stderr, flush=True)
    assert compiled.returncode == 0, f"iverilog failed on {bench}"

    simulated = run([tool("vvp"), "-n", image], tmp_path)
    print(simulated.stdout + simulated.stderr, flush=True)
    return simulated


def test_calibration_bench(tmp_path):
    result = run_bench("tb_calibration", tmp_path)
    failures = figure(result.stdout, "failures")
    print(f"tb_calibration: failures = {failures}, exit code {result.returncode}")
    assert failures == 0
    assert result.returncode == 0


def test_reset_bench(tmp_path):
    result = run_bench("tb_reset", tmp_path)
    unknown = figure(result.stdout, "reset_unknown_outputs")
    print(f"tb_reset: reset_unknown_outputs = {unknown}, exit code {result.returncode}")
    assert unknown == 0
    assert result.returncode == 0


def test_cosim_wrapper_compiles(tmp_path):
    result = run([tool("iverilog"), "-g2012", "-o", tmp_path / "okesigma_cosim.vvp", WRAPPER, LOGIC], tmp_path)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0


def test_synthesis(tmp_path):
    # abc writes its scratch files under TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    script = f"read_slang {LOGIC}; synth -top okesigma_logic; stat"
    result = run([tool("yosys"), "-p", script], tmp_path, env)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-4000:]

    statistics = log[log.rfind("Printing statistics"):]
    print(statistics, flush=True)
    assert "okesigma_logic" in statistics
    assert not re.search(r"latch", statistics, re.IGNORECASE), "latches in the netlist"
    assert not re.search(r"^\s*\d+\s+\$_DLATCH", log, re.MULTILINE), "latches in the netlist"
    flops = sum(int(count) for count in re.findall(r"^\s*(\d+)\s+\$_DFF\w*", statistics, re.MULTILINE))
    print(f"yosys: {flops} flip-flops, no latches")
    assert flops > 0


def synthesized(source, top, tmp_path):
    # synthesize to yosys's own gates and flops, as JSON
    env = dict(os.environ, TMPDIR="/tmp")
    netlist = tmp_path / f"{top}.json"
    script = f"read_slang {source}; synth -top {top}; write_json {netlist}"
    result = run([tool("yosys"), "-q", "-p", script], tmp_path, env)
    assert result.returncode == 0, (result.stdout + result.stderr)[-4000:]
    return json.loads(netlist.read_text())["modules"][top]


def is_flop(cell_type):
    return "DFF" in cell_type.upper() or "LATCH" in cell_type.upper()


def capturing_flops(module, port):
    """Flops reached from an input port through combinational cells alone."""
    sinks = {}
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) == "input":
                for bit in bits:
                    sinks.setdefault(bit, []).append(name)
    if port not in module["ports"]:
        raise KeyError(f"no port {port}")
    frontier = list(module["ports"][port]["bits"])
    seen_bits = set(frontier)
    flops = set()
    while frontier:
        bit = frontier.pop()
        for name in sinks.get(bit, []):
            cell = module["cells"][name]
            if is_flop(cell["type"]):
                flops.add(name)
                continue
            for pin, bits in cell["connections"].items():
                if cell["port_directions"].get(pin) == "output":
                    for out in bits:
                        if out not in seen_bits:
                            seen_bits.add(out)
                            frontier.append(out)
    return flops


def test_capture_count_on_a_known_case(tmp_path):
    print("yosys: a case with two flops that capture the same input")
    module = synthesized(TWO_CAPTURES, "two_captures", tmp_path)
    assert len(capturing_flops(module, "data")) == 2
    assert len(capturing_flops(module, "enable")) == 1


def test_one_flop_captures_the_decision(tmp_path):
    print("yosys: flops in the fan-out of cmp")
    module = synthesized(LOGIC, "okesigma_logic", tmp_path)
    flops = capturing_flops(module, "cmp")
    print(f"yosys: {len(flops)} flop(s) capture cmp: {sorted(flops)}")
    assert len(flops) == 1
