#!/usr/bin/env python3
# Integrator gain after calibration

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from okesigma import bench  # noqa: E402

DESIGN_GAIN = 1 / 8
FREQUENCIES = (200e3, 400e3)


def gain_lines(name, probe_p, probe_n, low, high, period):
    # A = T gm/C from the change of 1/|H|^2 between the sweep's ends
    return f"""ac dec 10 {low:g} {high:g}
let h = mag(i({probe_p}) - i({probe_n}))
let last = length(h) - 1
let w = 2*pi*real(frequency)
let {name} = {period:g} / sqrt((1/h[last]^2 - 1/h[0]^2) / (w[last]^2 - w[0]^2))
print {name}
"""


def ac_deck(settings, code):
    low, high = FREQUENCIES
    period = bench.PERIOD
    gates = bench.parked_gates(code)
    return f"""okesigma integrator gain at code {code}
{bench.includes(settings)}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vref_src vref_s 0 1.2
rref_src vref_s vref 1k
cpin_vref vref 0 1p
ecm cm_s 0 vcm 0 1
rinp cm_s inp 100
rinn cm_s inn 100
{bench.static_core(gates)}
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
* A shunt on every node keeps the floating bank nodes of off switches defined.
option rshunt=1e12
op
let node1 = v(x1p)
let node2 = v(x2p)
echo "int1_node_v = $&node1"
echo "int2_node_v = $&node2"
* The input resistors leak int1's node, so take two frequencies and keep
* the capacitive part: 1/|H|^2 = (w^2 C^2 + g^2)/gm^2 is linear in w^2.
{gain_lines("a1", "vam_p", "vam_n", low, high, period)}alter @iac1p[acmag] = 0
alter @iac1n[acmag] = 0
alter @iac2p[acmag] = 0.5
alter @iac2n[acmag] = 0.5
alter @iac2n[acphase] = 180
{gain_lines("a2", "vac_p", "vac_n", low, high, period)}.endc
.end
"""


def value(text, name):
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1].split()[0].rstrip(","))
    raise bench.BenchError(f"{name} not printed")


def main():
    settings = bench.environment()
    vddd = float(settings["SIGNOFF_VDDD"])
    folder = pathlib.Path(settings["SIGNOFF_DIR"])

    # calibrate on the whole circuit
    stop = bench.RAMP + 142 * bench.PERIOD
    text = bench.transient_deck(settings, "okesigma calibration", [], stop, "calibration.txt")
    bench.run(text, folder, "calibration")
    table = bench.read_table(folder / "calibration.txt", bench.WATCHED + ["idda", "iddd"])
    periods, code = bench.calibration_result(table, vddd)
    print(f"gain: calibration found code {code} after {periods:.2f} periods", flush=True)

    # small-signal gain at that code, half-LSB element on
    log = bench.run(ac_deck(settings, code), folder, "gain_ac")
    gain1 = value(log, "a1")
    gain2 = value(log, "a2")
    print(f"gain: A1 = {gain1:.5f}, A2 = {gain2:.5f}", flush=True)

    bench.report({"code": code, "int1_gain": gain1, "int2_gain": gain2,
                  "int1_error_pct": (gain1 / DESIGN_GAIN - 1) * 100,
                  "int2_error_pct": (gain2 / DESIGN_GAIN - 1) * 100})


if __name__ == "__main__":
    bench.guarded("gain", main)
