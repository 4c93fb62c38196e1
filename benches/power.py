#!/usr/bin/env python3
# Power at the typical corner

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from okesigma import bench  # noqa: E402

CONVERSION = 64
LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def logic_power(folder):
    # synthesize the logic and ask OpenSTA for its power at half activity
    liberty = os.path.expandvars(LIBERTY)
    netlist = folder / "logic_synth.v"
    yosys = (f"read_slang {bench.ROOT / 'rtl' / 'okesigma_logic.sv'}; "
             f"synth -top okesigma_logic; dfflibmap -liberty {liberty}; "
             f"abc -liberty {liberty}; opt_clean; write_verilog -noattr {netlist}")
    environment = dict(os.environ, TMPDIR="/tmp")
    print("power: synthesizing the logic", flush=True)
    result = subprocess.run(["yosys", "-q", "-p", yosys], cwd=folder, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0 or not netlist.exists():
        raise bench.BenchError("yosys failed: " + result.stderr[-400:])
    script = folder / "logic_power.tcl"
    script.write_text(f"""read_liberty {liberty}
read_verilog {netlist}
link_design okesigma_logic
create_clock -name clk -period {bench.PERIOD * 1e9 / 2:.4f} [get_ports clk]
set_power_activity -input -activity 0.5
report_power
exit
""")
    print("power: running OpenSTA", flush=True)
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder,
                            capture_output=True, text=True)
    (folder / "logic_power.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise bench.BenchError("OpenSTA gave no total power, see logic_power.log")
    return float(match.group(4))


def main():
    settings = bench.environment()
    vddd = float(settings["SIGNOFF_VDDD"])
    vdd = float(settings["SIGNOFF_VDD"])
    folder = pathlib.Path(settings["SIGNOFF_DIR"])

    # calibrate, then convert a zero input
    start = bench.RAMP + 140 * bench.PERIOD
    stop = start + CONVERSION * bench.PERIOD
    text = bench.transient_deck(settings, "okesigma power: calibration, then conversion", [], stop, "power.txt")
    bench.run(text, folder, "power")
    table = bench.read_table(folder / "power.txt", bench.WATCHED + ["idda", "iddd"])
    periods, code = bench.calibration_result(table, vddd)
    window = table["time"] >= start
    idda = np.mean(table["idda"][window])
    iddd = np.mean(table["iddd"][window])
    analog = idda * vdd
    buffers = iddd * vddd
    logic = logic_power(folder)
    print(f"power: code {code}, vdda {idda * 1e6:.1f} uA, vddd {iddd * 1e6:.1f} uA, "
          f"logic estimate {logic * 1e3:.4f} mW", flush=True)

    bench.report({"idda_ua": idda * 1e6, "iddd_ua": iddd * 1e6, "analog_mw": analog * 1e3,
                  "buffers_mw": buffers * 1e3, "logic_estimate_mw": logic * 1e3,
                  "total_mw": (analog + buffers + logic) * 1e3})


if __name__ == "__main__":
    bench.guarded("power", main)
