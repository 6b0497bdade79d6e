import math
import os
import sys

import numpy as np

from ratchet import measure, spice

TARGET_HZ = 16.384e6
WINDOW_S = 32 / 4.096e6
TARGET_COUNT = 128
HALF_STEP_256 = 3

# reference and calibration input currents of each cco, both into the pin
CCOS = {"cco1": (1e-6, 4e-6), "cco2": (0.5e-6, 4.5e-6)}
CORE_AMPS = {"cco1": 20e-6, "cco2": 6e-6}
# each output drives the logic's clock pins and about 200 um of route
LOADS = {"cco1": "30f", "cco2": "35f"}

SCALES = np.linspace(0.5, 1.5, 9)
GAIN_STEP_AMPS = 1e-6
CYCLES = 100
SEARCH_CYCLES = 40
SETTLE = 0.5e-6
STEP = "1n"


def window_count(frequency):
    """Cycles that the calibration logic counts in its 32-clock window."""
    return math.floor(frequency * WINDOW_S)


def keeps(count, first):
    """The logic keeps a trial bit while its count is at most 128 plus half a trim step, the step
    taken as 3/256 of the count of the first window (code 16)."""
    return count * 256 <= TARGET_COUNT * 256 + HALF_STEP_256 * first


def trim_search(frequency_at):
    """The logic's binary search from the msb, which ends on the code nearest the target."""
    code = 0
    first = None
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        count = window_count(frequency_at(trial))
        if first is None:
            first = count
        if keeps(count, first):
            code = trial
    return code


def span_for(frequency, cycles=CYCLES):
    """Simulated time for the settling plus a margin over the cycles at a frequency not below the one given."""
    if not frequency > 0:
        raise measure.MeasureError(f"no usable frequency estimate: {frequency}")
    return SETTLE + 1.1 * (cycles + 2) / frequency


def frequency_of(path, column, threshold, cycles=CYCLES):
    """Mean frequency over every rising edge after settling, at least the given periods."""
    columns = measure.read_columns(path, ["time", column])
    return measure.frequency_from_crossings(columns["time"], columns[column], threshold, start=SETTLE,
                                            least=cycles + 1)


def gain_mhz_per_ua(below, above):
    """Slope of frequency against the in current across the two gain points."""
    return (above - below) / (2 * GAIN_STEP_AMPS) / 1e12


def bench(vdd, codes, points):
    """Deck body: both ccos at their trim codes, one transient per (scale, extra in current, span, file) point."""
    lines = [f".param vdd={vdd}", "vsupply vdd 0 {vdd}", "vbyp byp 0 {vdd}"]
    for index, (cell, code) in enumerate(codes.items(), 1):
        reference, current = CCOS[cell]
        for bit in range(5):
            lines += [f"vt{index}{bit} tb{index}{bit} 0 {vdd * ((code >> bit) & 1)}",
                      f"rt{index}{bit} tb{index}{bit} t{index}{bit} 1k"]
        trims = " ".join(f"t{index}{bit}" for bit in range(5))
        lines += [f"iib{index} 0 ib{index} {reference}", f"rib{index} ib{index} 0 1g",
                  f"iin{index} 0 in{index} {current}", f"rin{index} in{index} 0 1g",
                  f"x{cell} vdd 0 ib{index} in{index} {trims} byp out{index} {cell}",
                  f"cw_out{index} out{index} 0 {LOADS[cell]}", f"cw_in{index} in{index} 0 25f", f"cw_ib{index} ib{index} 0 15f"]
    lines += [".ic " + " ".join(f"v(x{cell}.d1)=1.0" for cell in codes),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"v(out{index})" for index in range(1, len(codes) + 1))]
    for scale, extra, span, name in points:
        for index, cell in enumerate(codes, 1):
            reference, current = CCOS[cell]
            lines += [f"alter iib{index} dc = {scale * reference:.6g}",
                      f"alter iin{index} dc = {scale * current + extra:.6g}"]
        outputs = " ".join(f"v(out{index})" for index in range(1, len(codes) + 1))
        lines += [f"tran {STEP} {span:.4g}", f"wrdata {name} {outputs}"]
    lines += [".endc"]
    return "\n".join(lines)


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = list(CCOS)
    found = {cell: {} for cell in cells}
    estimate = [8e6]

    def run_codes(name, codes, points):
        spice.run(name, bench(vdd, codes, points), folder, header, netlist)

    # both searches advance together, one deck a bit; a step only has to fall on the right side of
    # half a trim step, so it needs fewer cycles than the figures below
    codes = {cell: 0 for cell in cells}
    first = {}
    for bit in range(4, -1, -1):
        trial = {cell: codes[cell] | (1 << bit) for cell in cells}
        name = f"search_{bit}"
        run_codes(name, trial, [(1.0, 0.0, span_for(0.7 * estimate[0], SEARCH_CYCLES), f"{name}.txt")])
        for index, cell in enumerate(cells, 1):
            frequency = frequency_of(folder / f"{name}.txt", f"v(out{index})", vdd / 2, SEARCH_CYCLES)
            found[cell][trial[cell]] = frequency
            print(f"{cell} search code {trial[cell]}: {frequency / 1e6:.4f} MHz")
            count = window_count(frequency)
            first.setdefault(cell, count)
            if keeps(count, first[cell]):
                codes[cell] = trial[cell]
        estimate[0] = min(found[cell][trial[cell]] for cell in cells)

    # centre and gain at the found codes, then cco1 over its core current
    slowest = min(found[cell].get(codes[cell], estimate[0]) for cell in cells)
    span = span_for(0.7 * slowest)
    points = [(1.0, 0.0, span, "centre.txt"),
              (1.0, -GAIN_STEP_AMPS, span_for(0.6 * slowest), "gain_below.txt"),
              (1.0, GAIN_STEP_AMPS, span, "gain_above.txt")]
    points += [(scale, 0.0, span_for(0.8 * scale * slowest), f"sweep_{index}.txt") for index, scale in enumerate(SCALES)]
    run_codes("final", codes, points)

    figures = {}
    for index, cell in enumerate(cells, 1):
        column = f"v(out{index})"
        centre = frequency_of(folder / "centre.txt", column, vdd / 2)
        gain = gain_mhz_per_ua(frequency_of(folder / "gain_below.txt", column, vdd / 2),
                               frequency_of(folder / "gain_above.txt", column, vdd / 2))
        nominal = TARGET_HZ / 1e6 / (CORE_AMPS[cell] * 1e6)
        figures[f"{cell}_code"] = codes[cell]
        figures[f"{cell}_centre_mhz"] = centre / 1e6
        figures[f"{cell}_gain_mhz_per_ua"] = gain
        figures[f"{cell}_gain_error_pct"] = 100 * (gain / nominal - 1)

    sweep = [frequency_of(folder / f"sweep_{index}.txt", "v(out1)", vdd / 2) for index in range(len(SCALES))]
    print("core current driven through ib and in together, in proportion: "
          f"ib = scale x {CCOS['cco1'][0] * 1e6:g} uA, in = scale x {CCOS['cco1'][1] * 1e6:g} uA")
    for scale, frequency in zip(SCALES, sweep):
        print(f"scale {scale:.3f}: {frequency / 1e6:.4f} MHz")
    for name, value in figures.items():
        measure.print_figure(name, value)
    measure.print_figure("linearity_pct_span", measure.linearity_pct_span(SCALES, sweep))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"cco_sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
