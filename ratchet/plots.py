"""Datasheet plots from a signoff run folder.

python3 -m ratchet.plots [RUN] writes doc/plots/trim_curves.png from the trim bench's logs
under RUN (default build/signoff/adc), first mismatch sample of each corner.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ratchet.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
LINE = re.compile(r"(?m)^code (\d+) cco1 (\S+) Hz cco2 (\S+) Hz\s*$")


def trim_curve(log):
    found = {int(code): (float(f1), float(f2)) for code, f1, f2 in LINE.findall(Path(log).read_text(errors="replace"))}
    if sorted(found) != list(range(32)):
        raise MeasureError(f"{log} has {len(found)} of the 32 trim codes")
    return [found[code] for code in range(32)]


def trim_plot(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        curve = trim_curve(Path(run) / "spec" / "trim" / f"{corner}_sample_1" / "run.log")
        for index, style in ((0, "-"), (1, "--")):
            axes.plot(range(32), [pair[index] / 1e6 for pair in curve], style, marker=".", label=f"cco{index + 1} {corner}")
    axes.axhline(16.384, color="black", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency under calibration inputs (MHz)")
    axes.set_title("CCO trim curves, schematic, trim bench, mismatch sample 1", fontsize=9)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "adc"
    try:
        trim_plot(run, ROOT / "doc" / "plots" / "trim_curves.png")
    except (MeasureError, OSError) as error:
        sys.exit(f"plots: {error}")
