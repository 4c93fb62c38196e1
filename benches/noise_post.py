# Noise total with the reference term

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from okesigma import bench  # noqa: E402

FULL_SCALE = 1.0
BAND_TOP = 50e3
VALUES = "noise_values.txt"
NAMES = ["int1_node", "int1_node_n", "cell_p", "cell_n", "front_top", "front_total",
         "common_total", "own_total"]

# operating point of a live front end
NODE_RANGE = (0.5, 1.2)
CELL_RANGE_UA = (19.0, 30.0)


def noise_figures(values):
    """Input-referred noise in uVrms from the deck's totals.

    The reference term is the noise common to both DAC1 cells less each
    cell's own devices, referred to the input as a fraction of the cell
    current times FS. vin_uvrms is left out unless the front end sits at its
    operating point, because a dead bias or reference makes less noise.
    """
    if abs(values["front_top"] / BAND_TOP - 1) > 1e-4:
        raise bench.BenchError(f"the noise sweep ends at {values['front_top']:.6g} Hz, not {BAND_TOP:g}")
    if values["front_total"] < 0 or values["own_total"] < 0 or values["common_total"] < values["own_total"]:
        raise bench.BenchError("the common noise of the DAC1 cells is below their own, or a total is negative")

    # reference term and cell share at the input
    cell = (values["cell_p"] + values["cell_n"]) / 2
    cell_ua = cell * 1e6
    figures = {"int1_node_v": values["int1_node"], "int1_node_n_v": values["int1_node_n"],
               "dac1_cell_ua": cell_ua, "front_top_hz": values["front_top"],
               "front_uvrms": values["front_total"] * 1e6}
    live = (NODE_RANGE[0] < values["int1_node"] < NODE_RANGE[1]
            and CELL_RANGE_UA[0] < cell_ua < CELL_RANGE_UA[1])
    if not live:
        return figures, False
    reference_power = values["common_total"] ** 2 - values["own_total"] ** 2
    figures["cell_own_uvrms"] = values["own_total"] / cell * FULL_SCALE * 1e6
    figures["ref_uvrms"] = math.sqrt(reference_power) / cell * FULL_SCALE * 1e6

    # total with the front end
    figures["vin_uvrms"] = math.hypot(figures["front_uvrms"], figures["ref_uvrms"])
    return figures, True


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"noise: reading {VALUES}", flush=True)
    try:
        figures, live = noise_figures(bench.read_values(folder / VALUES, NAMES))
    except bench.BenchError as error:
        print(f"noise: no figures: {error}")
        return 1
    bench.report(figures)
    if not live:
        print("noise: front end not at its operating point, no figure")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
