import os
import sys
from pathlib import Path

import numpy as np

TONE = 0.354
FIT_RANGE = 0.4
ORDER = 5
TABLES = {"nominal": "gm_hd3.txt", "low": "gm_hd3_low.txt", "high": "gm_hd3_high.txt"}


def load(path):
    """Differential input and the out1 and out2 currents from the deck's wrdata table."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected four finite columns (input, out1, input, out2)")
    if not np.array_equal(table[:, 0], table[:, 2]) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: the input column is not one rising sweep")
    return table[:, 0], table[:, 1], table[:, 3]


def hd3_db(vin, current, amplitude=TONE):
    """Third harmonic over fundamental for a sine of the given peak through the fitted transfer."""
    inside = np.abs(vin) <= FIT_RANGE
    if vin.min() > -amplitude or vin.max() < amplitude or inside.sum() < 4 * ORDER:
        raise ValueError(f"the sweep must cover +-{amplitude} V with at least {4 * ORDER} points")
    coefficients = np.polynomial.polynomial.polyfit(vin[inside], current[inside], ORDER)
    phase = np.linspace(0, 2 * np.pi, 1024, endpoint=False)
    spectrum = np.fft.rfft(np.polynomial.polynomial.polyval(amplitude * np.sin(phase), coefficients))
    if abs(spectrum[1]) == 0:
        raise ValueError("the transfer has no gain")
    return 20 * np.log10(abs(spectrum[3]) / abs(spectrum[1]))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        figures = {}
        for level, name in TABLES.items():
            vin, out1, out2 = load(folder / name)
            figures[level] = hd3_db(vin, out1), hd3_db(vin, out2)
    except (KeyError, OSError, ValueError) as error:
        print(f"gm_hd3: {error}", file=sys.stderr)
        return 1

    # the row takes the worst load level, because the cco can put its input anywhere in the range
    print(f"hd3_db = {max(first for first, _ in figures.values()):.2f}")
    print(f"hd3_out2_db = {max(second for _, second in figures.values()):.2f}")
    for level, (first, second) in figures.items():
        print(f"hd3_{level}_db = {first:.2f}")
        print(f"hd3_out2_{level}_db = {second:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
