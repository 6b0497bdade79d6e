import os
import re
import sys
from pathlib import Path

import numpy as np

SWEEPS = {"inp": "gm_dc_inp.txt", "inn": "gm_dc_inn.txt", "cm": "gm_dc_cm.txt", "diff": "gm_dc_diff.txt",
          "load_low": "gm_dc_low.txt", "load_high": "gm_dc_high.txt"}
COLUMN = re.compile(r"@m\.(?:[^.\s]+\.)*?(x[^.\s]+)\.m[^.\s\[]+\[(vds|vdsat)\]$", re.IGNORECASE)


def load(path):
    """Each device's Vds and Vdsat over one sweep, from a wrdata table with a single scale and vector names."""
    with open(path) as handle:
        header = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if table.size == 0 or table.shape[1] != len(header):
        raise ValueError(f"{path}: {table.shape[1] if table.size else 0} columns under {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: the table holds a value that is not finite")
    columns = {}
    for index, name in enumerate(header[1:], 1):
        match = COLUMN.match(name)
        if match:
            columns.setdefault(match[1], {})[match[2].lower()] = table[:, index]
    pairs = {device: found for device, found in columns.items() if len(found) == 2}
    if not pairs or len(pairs) != len(columns):
        raise ValueError(f"{path}: no complete vds and vdsat pair for {sorted(set(columns) - set(pairs)) or 'any device'}")
    return table[:, 0], pairs


def margins(pairs):
    """Smallest |Vds| - |Vdsat| of each device over the sweep, in volts."""
    return {device: float(np.min(np.abs(found["vds"]) - np.abs(found["vdsat"]))) for device, found in pairs.items()}


def worst(tables):
    """The smallest margin over every sweep, with its device and sweep."""
    found = []
    for sweep, pairs in tables.items():
        for device, margin in margins(pairs).items():
            found.append((margin, device, sweep))
    if not found:
        raise ValueError("no sweep to judge")
    return min(found)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        tables = {sweep: load(folder / name)[1] for sweep, name in SWEEPS.items()}
        margin, device, sweep = worst(tables)
        by_load = {sweep: min(margins(tables[sweep]).values()) for sweep in ("load_low", "load_high")}
    except (KeyError, OSError, ValueError) as error:
        print(f"gm_dc: {error}", file=sys.stderr)
        return 1
    print(f"margin_mv = {margin * 1e3:.2f}")
    print(f"margin_load_low_mv = {by_load['load_low'] * 1e3:.2f}")
    print(f"margin_load_high_mv = {by_load['load_high'] * 1e3:.2f}")
    print(f"worst device {device} in the {sweep} sweep")
    return 0


if __name__ == "__main__":
    sys.exit(main())
