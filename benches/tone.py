#!/usr/bin/env python3
# Tone and zero-input records on transistors

import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from okesigma import bench, loop, spectrum  # noqa: E402

FULL_SCALE = 1.0
TONE_CYCLES = 3
SETTLE = 64
# conversion starts 36 periods after release (synchronizer, wait, load and
# the integrators' reset)
FIRST_PERIOD = 40

# Codes that the modulator bench's calibration found at each corner in the
# sign-off run named in doc/tone.md. The records preset them through cal_en
# low, as the specification's bitstream runs do.
CODES = {"tt": 13, "ss_cold": 5, "ff_hot": 23}


def stop_point(log, table_path, vddd):
    """Time of a "timestep too small" stop and its phase after the last strobe."""
    match = re.search(r"timestep too small.*?time\s*=\s*([0-9.eE+-]+)", log, re.IGNORECASE | re.DOTALL)
    if not match:
        return None
    time = float(match.group(1))
    phase = None
    try:
        table = bench.read_table(table_path, bench.WATCHED)
        strobes = bench.rising_edges(table["time"], table["strobe_l"], vddd / 2)
        earlier = strobes[strobes <= time]
        if len(earlier):
            phase = time - earlier[-1]
    except bench.BenchError:
        pass
    return time, phase


def main():
    parser = argparse.ArgumentParser(description="a long tone or zero-input record on transistors")
    parser.add_argument("--level-db", type=float, help="tone level in dBFS; without it the input is 0")
    parser.add_argument("--periods", type=int, default=4096, help="periods in the analysed record")
    parser.add_argument("--reltol", type=float, help="reltol of the transient, in place of the sign-off's")
    parser.add_argument("--breakpoint-splits", type=int, default=bench.DECISION_SPLITS,
                        help="breakpoints in each nanosecond of the decision, 2 in the sign-off")
    arguments = parser.parse_args()
    settings = bench.environment()
    vddd = float(settings["SIGNOFF_VDDD"])
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    corner = settings["SIGNOFF_CORNER"].split("_vdd")[0]
    if corner not in CODES:
        raise bench.BenchError(f"no preset code for corner {corner}")
    code = CODES[corner]

    # input, code and length
    start = bench.RAMP + FIRST_PERIOD * bench.PERIOD
    record_start = start + SETTLE * bench.PERIOD
    stop = record_start + (arguments.periods + 2) * bench.PERIOD
    if arguments.level_db is None:
        peak = 0.0
        source = None
        title = f"okesigma zero input, code {code}"
    else:
        peak = FULL_SCALE * 10.0 ** (arguments.level_db / 20.0)
        frequency = TONE_CYCLES / (arguments.periods * bench.PERIOD)
        source = bench.input_sine(peak, frequency)
        title = f"okesigma {arguments.level_db:g} dBFS tone at {frequency:.1f} Hz, code {code}"
    options = bench.OPTIONS
    if arguments.reltol is not None:
        options = re.sub(r"reltol=\S+", f"reltol={arguments.reltol:g}", options)
    print(f"tone: {title}, {arguments.periods} periods, {options}, "
          f"{arguments.breakpoint_splits} breakpoints a nanosecond in the decision", flush=True)

    # run, and say where a stop fell
    text = bench.transient_deck(settings, title, [], stop, "modulator.txt", cal_en=False, code_in=code,
                                source=source, options=options, breakpoint_splits=arguments.breakpoint_splits)
    try:
        log = bench.run(text, folder, "tone")
    except bench.BenchError:
        log = (folder / "tone.log").read_text(errors="replace")
        point = stop_point(log, folder / "modulator.txt", vddd)
        if point is not None:
            time, phase = point
            periods = (time - bench.RAMP) / bench.PERIOD
            phase_text = f"{phase * 1e9:.1f} ns after a strobe rise" if phase is not None else "phase unknown"
            print(f"tone: stopped at {time * 1e6:.3f} us, {periods:.0f} periods after release, {phase_text}")
            print(f"stopped_at_us = {time * 1e6:.4f}")
            if phase is not None:
                print(f"stopped_phase_ns = {phase * 1e9:.2f}")
        raise
    cost = bench.transient_cost(log)
    print(f"tone: {cost['points']} time points, {cost['iterations']} iterations "
          f"over {stop / bench.PERIOD:.0f} periods", flush=True)

    # bitstream of the record
    table = bench.read_table(folder / "modulator.txt", bench.WATCHED)
    if bench.code_at(table, record_start, vddd) != code:
        raise bench.BenchError(f"the logic did not load code {code}")
    _, bits = bench.bits_at_frames(table, vddd, record_start, arguments.periods)
    (folder / "bitstream.txt").write_text("".join(f"{bit}\n" for bit in bits))
    figures = {"code": code, "ran_through": 1, "bit_mean": 2.0 * np.mean(bits) - 1.0,
               "points_per_period": cost["points"] / (stop / bench.PERIOD),
               "iterations_per_period": cost["iterations"] / (stop / bench.PERIOD)}

    # spectrum of the tone, and of the ideal loop under the same analysis
    if arguments.level_db is not None:
        analysis = dict(points=arguments.periods, kind=spectrum.SHORT_WINDOW,
                        tone_half_width=spectrum.SHORT_TONE_HALF_WIDTH, dc_bins=spectrum.SHORT_DC_BINS)
        measured = spectrum.measure(2.0 * bits - 1.0, **analysis)
        ideal_input = loop.sine_input(FIRST_PERIOD + SETTLE + arguments.periods, TONE_CYCLES,
                                      arguments.periods, arguments.level_db)
        ideal = spectrum.measure_bitstream(loop.simulate(ideal_input)[-arguments.periods:], **analysis)
        figures.update({"tone_hz": measured.tone_hz, "sndr_db": measured.sndr_db, "thd_db": measured.thd_db,
                        "ideal_sndr_db": ideal.sndr_db, "ideal_thd_db": ideal.thd_db})
        for order, level in measured.harmonics_dbc:
            figures[f"hd{order}_dbc"] = level
    bench.report(figures)


if __name__ == "__main__":
    bench.guarded("tone", main)
