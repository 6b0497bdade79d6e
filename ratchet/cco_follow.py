"""Each CCO's output against its own core over the loop's input currents.

Both ccos sit on the bias bank (benches/model_cco.sp) with a current staircase into each in pin, at
trim codes 0, 16, 31 and the code that the logic's search finds at the calibration current. In each
level the output's full-swing edges are counted against the core's cycles, counted where the Schmitt
pair's drains cross. An output that follows its core with any fixed delay differs from it by at most one
count in a window; every further count is an edge that the output lost or added.
"""
import os
import sys
from pathlib import Path

import numpy as np

from ratchet import cco_sweep, measure, model, runs, spice
from ratchet.measure import MeasureError

LEVELS_A = np.arange(1, 9) * 1e-6
DWELL_S = 1.0e-6
# the first 0.2 us of each level is left out, twice the input's lag (cco_input); the core and the output are
# counted in the same window, so the count needs no settled frequency
SETTLE_S = 0.2e-6
RAMP_S = 10e-9
STEP = "0.5n"
# mean current into each in pin during calibration
CALIBRATION_A = {1: cco_sweep.CCOS["cco1"][1], 2: cco_sweep.CCOS["cco2"][1]}
# an output edge runs from below a tenth of the supply to above nine tenths
LOW, HIGH = 0.1, 0.9
COLUMNS = ["time", "v(cco1_out)", "v(cco2_out)", "v(xcco1.d1)", "v(xcco1.d2)", "v(xcco2.d1)", "v(xcco2.d2)"]


def staircase(name, node):
    """A PWL current source into node, one level each DWELL_S, with RAMP_S between levels."""
    points = [(0.0, LEVELS_A[0])]
    for index, level in enumerate(LEVELS_A[1:], 1):
        points += [(index * DWELL_S, LEVELS_A[index - 1]), (index * DWELL_S + RAMP_S, level)]
    return f"{name} 0 {node} pwl(" + " ".join(f"{t:.6g} {a:.6g}" for t, a in points) + ")"


def follow_deck(trim1, trim2):
    """Both ccos at their codes with the staircase into each in pin in place of its fixed source."""
    lines = [runs.with_params(spice.inline(model.BENCHES / "model_cco.sp"), trim1=trim1, trim2=trim2),
             staircase("istair1", "cco1_in"), staircase("istair2", "cco2_in"),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             "alter iin1 dc = 0", "alter iin2 dc = 0", "save " + " ".join(COLUMNS[1:]),
             f"tran {STEP} {len(LEVELS_A) * DWELL_S:.4g} 0 {STEP}", "wrdata follow.txt " + " ".join(COLUMNS[1:]),
             ".endc"]
    return "\n".join(lines)


def full_edges(time, wave, vdd):
    """Times at which the wave rises through half the supply on an edge that starts below LOW and ends
    above HIGH of the supply."""
    edges = []
    armed = False
    rising_at = None
    for index in range(1, time.size):
        value = wave[index]
        if value < LOW * vdd:
            armed = True
            rising_at = None
        elif armed and rising_at is None and wave[index - 1] < 0.5 * vdd <= value:
            fraction = (0.5 * vdd - wave[index - 1]) / (value - wave[index - 1])
            rising_at = time[index - 1] + fraction * (time[index] - time[index - 1])
        if armed and rising_at is not None and value > HIGH * vdd:
            edges.append(rising_at)
            armed = False
            rising_at = None
    return np.asarray(edges)


def rate(edges, start, stop):
    inside = edges[(edges >= start) & (edges < stop)]
    return inside.size, (inside.size - 1) / (inside[-1] - inside[0]) if inside.size > 1 else 0.0


def level_counts(columns, cco, vdd):
    """Per level: core cycles and frequency, output edges and frequency, and the edges lost or added."""
    time = columns["time"]
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    core = measure.rising_crossings(time, columns[f"v(xcco{cco}.d1)"][keep] - columns[f"v(xcco{cco}.d2)"][keep], 0.0)
    out = full_edges(time, columns[f"v(cco{cco}_out)"][keep], vdd)
    rows = []
    for index, level in enumerate(LEVELS_A):
        start, stop = index * DWELL_S + SETTLE_S, (index + 1) * DWELL_S
        core_cycles, core_hz = rate(core, start, stop)
        if core_cycles < 2:
            raise MeasureError(f"cco{cco}'s core ran {core_cycles} cycles at {level * 1e6:.0f} uA, too few to judge its output")
        out_cycles, out_hz = rate(out, start, stop)
        rows.append((level, core_cycles, core_hz, out_cycles, out_hz, max(0, abs(core_cycles - out_cycles) - 1)))
    return rows


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    calibrated, _, _ = model.search_codes(folder, header, netlist, vdd, CALIBRATION_A)
    print(f"calibrated codes: cco1 {calibrated[0]}, cco2 {calibrated[1]}")
    sets = [(0, 0), (16, 16), calibrated, (31, 31)]
    lost = {1: 0, 2: 0}
    fastest = {1: 0.0, 2: 0.0}
    for trim1, trim2 in dict.fromkeys(sets):
        place = Path(folder) / f"follow_{trim1:02d}_{trim2:02d}"
        place.mkdir(exist_ok=True)
        spice.run(place.name, follow_deck(trim1, trim2), place, header, netlist)
        read = measure.read_columns(place / "follow.txt", COLUMNS)
        for cco, code in ((1, trim1), (2, trim2)):
            for level, core_cycles, core_hz, out_cycles, out_hz, missed in level_counts(read, cco, vdd):
                print(f"cco{cco} code {code:2d} at {level * 1e6:.0f} uA: core {core_cycles} cycles, "
                      f"{core_hz / 1e6:.3f} MHz; out {out_cycles} edges, {out_hz / 1e6:.3f} MHz; {missed} lost or added")
                lost[cco] += missed
                fastest[cco] = max(fastest[cco], core_hz)
    for cco in (1, 2):
        measure.print_figure(f"cco{cco}_lost_edges", lost[cco])
        measure.print_figure(f"cco{cco}_fastest_mhz", fastest[cco] / 1e6)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"cco_follow: {error}")
