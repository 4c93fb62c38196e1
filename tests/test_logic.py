"""Logic benches in Icarus and synthesis in yosys."""

import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOGIC = ROOT / "rtl" / "okesigma_logic.sv"
WRAPPER = ROOT / "rtl" / "okesigma_cosim.sv"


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
    compiled = run([tool("iverilog"), "-g2012", "-o", image, ROOT / "tb" / f"{bench}.sv", LOGIC], tmp_path)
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
