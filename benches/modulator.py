#!/usr/bin/env python3
# Modulator bench on transistors

import argparse
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from okesigma import bench  # noqa: E402

SETTLE = 32
WINDOW = 256
LEVEL = 0.5
FULL_SCALE = 1.0
DESIGN_GAIN = 1 / 8
LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def deck(settings, calibration_only=False):
    period = bench.PERIOD
    start_pos = bench.RAMP + 140 * period
    start_neg = start_pos + (SETTLE + WINDOW) * period
    if calibration_only:
        stop = start_pos + 2 * period
        return bench.transient_deck(settings, "okesigma calibration", [], stop, "modulator.txt"), \
            start_pos, start_neg, stop
    stop = start_neg + (SETTLE + WINDOW + 2) * period
    steps = [(start_pos, LEVEL * FULL_SCALE), (start_neg, -LEVEL * FULL_SCALE)]
    text = bench.transient_deck(settings, "okesigma modulator: calibration, then +0.5 and -0.5 FS",
                                steps, stop, "modulator.txt")
    return text, start_pos, start_neg, stop


def gain_figures(settings, folder, code):
    # small-signal gain at the found code, half-LSB element on
    bench.run(bench.gain_deck(settings, code), folder, "gain_ac")
    gain1, gain2 = bench.deck_gains(folder)
    print(f"modulator: A1 = {gain1:.5f}, A2 = {gain2:.5f} at code {code}", flush=True)
    return {"int1_gain": gain1, "int2_gain": gain2,
            "int1_error_pct": (gain1 / DESIGN_GAIN - 1) * 100,
            "int2_error_pct": (gain2 / DESIGN_GAIN - 1) * 100}


def logic_power(folder):
    # synthesize the logic and ask OpenSTA for its power at half activity
    liberty = os.path.expandvars(LIBERTY)
    netlist = folder / "logic_synth.v"
    yosys = (f"read_slang {bench.ROOT / 'rtl' / 'okesigma_logic.sv'}; "
             f"synth -top okesigma_logic; dfflibmap -liberty {liberty}; "
             f"abc -liberty {liberty}; opt_clean; write_verilog -noattr {netlist}")
    environment = dict(os.environ, TMPDIR="/tmp")
    print("modulator: synthesizing the logic", flush=True)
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
    print("modulator: running OpenSTA", flush=True)
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder,
                            capture_output=True, text=True)
    (folder / "logic_power.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise bench.BenchError(f"OpenSTA exited {result.returncode}, see logic_power.log")
    return bench.opensta_total_power(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="calibration, DC windows, gain and power on transistors")
    parser.add_argument("--calibration-only", action="store_true",
                        help="stop after calibration and give its code and gain")
    arguments = parser.parse_args()
    settings = bench.environment()
    vddd = float(settings["SIGNOFF_VDDD"])
    vdd = float(settings["SIGNOFF_VDD"])
    folder = pathlib.Path(settings["SIGNOFF_DIR"])

    # calibrate, then convert +0.5 and -0.5 FS
    text, start_pos, start_neg, stop = deck(settings, arguments.calibration_only)
    log = bench.run(text, folder, "modulator")
    cost = bench.transient_cost(log)
    periods = stop / bench.PERIOD
    print(f"modulator: {cost['points']} time points, {cost['iterations']} iterations "
          f"over {periods:.1f} periods", flush=True)

    # calibration time and code
    table = bench.read_table(folder / "modulator.txt", bench.WATCHED + ["idda", "iddd"])
    cal_periods, code = bench.calibration_result(table, vddd)
    print(f"modulator: calibration done after {cal_periods:.2f} periods, code {code}", flush=True)
    if arguments.calibration_only:
        bench.report({"cal_periods": cal_periods, "code": code, **gain_figures(settings, folder, code)})
        return

    # bitstream mean in each window
    errors = {}
    for name, start, level in (("pos", start_pos, LEVEL), ("neg", start_neg, -LEVEL)):
        frames, bits = bench.bits_at_frames(table, vddd, start, SETTLE + WINDOW)
        errors[name] = bench.window_error(bits[SETTLE:], level)
        print(f"modulator: {name} window mean {errors[name] + level:+.4f} at {level:+.2f} FS", flush=True)

    # supply currents over conversion
    conversion = table["time"] >= start_pos
    idda = bench.time_average(table["time"][conversion], table["idda"][conversion])
    iddd = bench.time_average(table["time"][conversion], table["iddd"][conversion])
    logic = logic_power(folder)
    power = bench.power_figures(idda, vdd, iddd, vddd, logic)
    print(f"modulator: vdda {idda * 1e6:.1f} uA, vddd cells {iddd * 1e6:.1f} uA, "
          f"logic estimate {logic * 1e3:.4f} mW", flush=True)

    bench.report({"cal_periods": cal_periods, "code": code,
                  "error_pos_fs": errors["pos"], "error_neg_fs": errors["neg"],
                  "track_error_fs": bench.track_error(errors["pos"], errors["neg"]),
                  **gain_figures(settings, folder, code),
                  "idda_ua": idda * 1e6, "iddd_ua": iddd * 1e6, **power,
                  "points_per_period": cost["points"] / periods,
                  "iterations_per_period": cost["iterations"] / periods})


if __name__ == "__main__":
    bench.guarded("modulator", main)
