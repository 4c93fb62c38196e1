# Reference loop margin from the double injection

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from okesigma import loopgain  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = loopgain.measure(folder)
    except (loopgain.LoopError, OSError, ValueError) as error:
        # print no margin, so the row fails as missing
        print(f"ref_loop: no phase margin: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
