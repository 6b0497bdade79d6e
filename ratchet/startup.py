import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ratchet import measure, spice
from ratchet.measure import MeasureError

BENCHES = spice.ROOT / "benches"
TOLERANCE = 0.02
SETTLED_FROM = 1e-6
AFTER_RELEASE = 5e-6


def periods(time, wave, threshold):
    edges = measure.rising_crossings(time, wave, threshold)
    return edges[1:], np.diff(edges)


def start_time(time, wave, settled_hz, threshold, tolerance=TOLERANCE):
    """End of the first period from which every period to the end of the record lies within tolerance of the settled one.

    An oscillator that never gets there is given the record's end, which fails the row.
    """
    if not settled_hz > 0:
        raise MeasureError(f"no settled frequency: {settled_hz}")
    ends, lengths = periods(time, wave, threshold)
    outside = np.nonzero(np.abs(lengths * settled_hz - 1) > tolerance)[0]
    if ends.size < 2 or (outside.size and outside[-1] >= ends.size - 2):
        return float(time[-1])
    return float(ends[outside[-1] + 1] if outside.size else ends[0])


def main():
    header, netlist, folder = spice.signoff_files()

    def simulate(name):
        spice.run(name, spice.inline(BENCHES / f"{name}.sp"), folder, header, netlist, minutes=60)
        return name

    with ThreadPoolExecutor(2) as pool:
        list(pool.map(simulate, ["startup_ramp", "startup_settled"]))

    settled = measure.read_columns(folder / "settled_wave.txt", ["time", "v(cco1_out)", "v(cco2_out)"])
    ramp = measure.read_columns(folder / "startup_wave.txt", ["time", "v(cco1_out)", "v(cco2_out)", "v(bypass_n)"])
    threshold = 0.5 * np.max(ramp["v(bypass_n)"])
    release = measure.rising_crossings(ramp["time"], ramp["v(bypass_n)"], threshold)
    if release.size != 1:
        raise MeasureError(f"the bias bypass opens {release.size} times, not once")
    if ramp["time"][-1] < release[0] + AFTER_RELEASE:
        raise MeasureError("the record ends too soon after the bypass opens")

    times = []
    for cco in (1, 2):
        name = f"v(cco{cco}_out)"
        settled_hz = measure.frequency_from_crossings(settled["time"], settled[name], threshold, start=SETTLED_FROM, least=20)
        times.append(start_time(ramp["time"], ramp[name], settled_hz, threshold))
        measure.print_figure(f"cco{cco}_settled_mhz", settled_hz / 1e6)
        measure.print_figure(f"cco{cco}_start_us", times[-1] * 1e6)
    measure.print_figure("bypass_release_us", release[0] * 1e6)
    measure.print_figure("start_us", max(times) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"startup: {error}")
