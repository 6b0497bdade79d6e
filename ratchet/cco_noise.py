import re
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from ratchet import cco_jitter, measure, runs, spice

BENCHES = spice.ROOT / "benches"

# groups of the noise at the cco1 node, by instance path in benches/cco1_noise.sp
GROUPS = [
    ("bias bank", r"^xbias\."),
    ("dac", r"^xdac\."),
    ("centre reference", r"^xn\.x(ref|rref|rsh|fa|fb|fbyp|cng|kfa|kfb|kbyp|khold)\."),
    ("centre sinks", r"^xn\.x(c\d[ab]|cf[ab]|rc\d|rcf)\."),
    ("cascodes", r"^xn\.xk[ab]\."),
    ("mirror input", r"^xn\.x(min|rmin)\."),
    ("mirror outputs", r"^xn\.x(g\d[ab]|gf[ab]|rm\d|rmf)\."),
    ("trim switches", r"^xn\.xw\d\."),
]


def read_raw(path):
    """Vectors of a one-point ngspice ascii raw file, by name."""
    try:
        lines = Path(path).read_text().split("\n")
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
        names = [line.split("\t")[2] for line in lines[start + 1:values_at]]
        values = [float(line.split()[-1]) for line in lines[values_at + 1:] if line.strip()]
    except (OSError, ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if len(values) != len(names):
        raise measure.MeasureError(f"{path}: {len(values)} values for {len(names)} vectors")
    return dict(zip(names, values))


def device_densities(vectors):
    """Each device's whole output noise density squared, keyed by its instance path."""
    found = {}
    for name, value in vectors.items():
        parts = name.split(".")
        if name.startswith("onoise.m.") and parts[-1].startswith("msky130"):
            found[".".join(parts[2:])] = value ** 2
        elif name.startswith("onoise_r.") and parts[-1] in ("rbody", "rhead"):
            found[".".join(parts[1:])] = value ** 2
    if not found:
        raise measure.MeasureError("no device noise contributions in the record")
    return found


def split(densities, fourkt_core):
    """k_n of each group of sources, in 1/V."""
    if not fourkt_core > 0:
        raise measure.MeasureError(f"4kT times the core current must be positive, got {fourkt_core}")
    shares = Counter()
    for path, density in densities.items():
        group = next((label for label, pattern in GROUPS if re.match(pattern, path)), "remaining devices")
        shares[group] += density / fourkt_core
    return shares


def logged_value(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not found:
        raise measure.MeasureError(f"{name} is not in the log")
    return float(found[-1])


def on_level(path, start=cco_jitter.START_S, least_swing=0.1):
    """The on drain's level of the free-running copy: the median of drain 1's samples below mid-swing."""
    columns = measure.read_columns(path, ["time", "v(xt.d1)"])
    drain = columns["v(xt.d1)"][columns["time"] >= start]
    if drain.size < 2:
        raise measure.MeasureError(f"{path}: no drain samples after {start} s")
    low, high = float(np.min(drain)), float(np.max(drain))
    if high - low < least_swing:
        raise measure.MeasureError(f"{path}: drain 1 swings {1e3 * (high - low):.0f} mV, so the copy does not oscillate")
    return float(np.median(drain[drain < (low + high) / 2]))


def main():
    header, netlist, folder = spice.signoff_files()
    deck = spice.inline(BENCHES / "cco1_jitter.sp")

    def transient(name, values):
        place = Path(folder) / name
        place.mkdir(exist_ok=True)
        spice.run(name, runs.with_params(deck, **values), place, header, netlist)
        return place

    # the quiet run gives the on drain's level, which biases the held copy's pull-up in .noise
    quiet = transient("quiet", {"son": 0, "soff": 0})
    d_on = on_level(quiet / "drain.txt")
    measure.print_figure("on_drain_v", d_on)
    noise_deck = runs.with_params(spice.inline(BENCHES / "cco1_noise.sp"), d_on=f"{d_on:.4f}")
    log = spice.run("noise", noise_deck, folder, header, netlist).log
    fourkt_core = logged_value(log, "fourkt_core")
    measure.print_figure("kn_per_v", logged_value(log, "kn_per_v"))
    shares = split(device_densities(read_raw(Path(folder) / "contributions.raw")), fourkt_core)
    for group, share in shares.most_common():
        print(f"k_n from the {group}: {share:.3f} per V at 3 kHz")
    measure.print_figure("kn_dac_per_v", shares["dac"])

    densities = {"son": logged_value(log, "son_density"), "soff": logged_value(log, "soff_density")}
    noisy = transient("noisy", densities)
    quiet_edges = cco_jitter.edges(quiet / "ramp.txt")
    noisy_edges = cco_jitter.edges(noisy / "ramp.txt")
    for lag in (1, 2, 8):
        print(f"walk over {lag} periods: {cco_jitter.walk_ps(quiet_edges, noisy_edges, lag):.2f} ps a period")
    measure.print_figure("jitter_ps", cco_jitter.walk_ps(quiet_edges, noisy_edges))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        sys.exit(f"cco1_noise: {error}")
