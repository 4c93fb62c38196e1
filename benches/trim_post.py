# Trim search over the bank codes

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from okesigma import bench  # noqa: E402

CODES = 32
DESIGN_GAIN = 1 / 8


def code_gains(folder):
    # A1 at every code from the files that the deck wrote
    folder = pathlib.Path(folder)
    return np.array([bench.gain_from_file(folder / f"trim_ac_{code}.txt", "vam_p", "vam_n")
                     for code in range(CODES)])


def search(gains):
    """The code nearest the design gain and the steps of the code that lower A1."""
    gains = np.asarray(gains, dtype=float)
    if gains.shape != (CODES,) or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise bench.BenchError(f"need {CODES} positive gains, got {gains.shape}")
    errors = (gains / DESIGN_GAIN - 1) * 100
    best = int(np.argmin(np.abs(errors)))
    return {"steps_falling": int(np.sum(np.diff(gains) < 0)), "code": best,
            "gain_at_0": gains[0], "gain_at_31": gains[-1], "gain_error_pct": errors[best]}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        gains = code_gains(folder)
        figures = search(gains)
    except bench.BenchError as error:
        # print no figure, so every row of the bench fails as missing
        print(f"trim: no figures: {error}")
        return 1
    for code, gain in enumerate(gains):
        print(f"trim: code {code} A1 {gain:.6g} error {(gain / DESIGN_GAIN - 1) * 100:.4f} %")
    bench.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
