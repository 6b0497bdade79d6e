import re
from pathlib import Path

import numpy as np

from ratchet import codes, measure, spice
from ratchet.measure import MeasureError

BENCHES = spice.ROOT / "benches"
CLOCK = 4.096e6
TARGET = 16.384e6
POWER_FROM = 4
POWER_CLOCKS = 64
COLUMNS = ["time", "v(clk)", "v(xcore.cpl)", "v(inp)", "v(inn)", "v(overrange)", *codes.BITS]


def with_params(text, **values):
    """The fragment with each named .param line set to its new value."""
    for name, value in values.items():
        text, count = re.subn(rf"(?im)^\.param {name}=.*$", f".param {name}={value}", text)
        if count != 1:
            raise spice.SimulationError(f"the deck has {count} lines '.param {name}=', not one")
    return text


def code_of(columns, prefix, at, threshold):
    bits = [np.interp(at, columns["time"], columns[f"v({prefix}_{bit})"]) > threshold for bit in range(5)]
    return int(sum(int(bit) << index for index, bit in enumerate(bits)))


def calibration_run(folder, header, netlist, vdd, start_phase=0.0, name="calibrate_run"):
    """Run the sequencer at transistor level and return its trims, its clocks and the power after it."""
    folder = Path(folder) / name
    folder.mkdir(exist_ok=True)
    body = with_params(spice.inline(BENCHES / "calibrate_run.sp"), start_phase=start_phase)
    # about 300 clocks at up to 60 s of CPU each
    spice.run(name, body, folder, header, netlist, minutes=480)
    names = ["time", "v(clk)", "v(cal_start)", "v(cal_done)", "i(vsupply)"]
    names += [f"v(t{cco}_{bit})" for cco in (1, 2) for bit in range(5)]
    return summarize_calibration(measure.read_columns(folder / "calibrate_wave.txt", names), vdd)


def summarize_calibration(columns, vdd):
    threshold = vdd / 2
    time = columns["time"]
    started = measure.rising_crossings(time, columns["v(cal_start)"], threshold)
    if started.size == 0:
        raise MeasureError("cal_start never rose")
    done = measure.rising_crossings(time, columns["v(cal_done)"], threshold)
    done = done[done > started[0]]
    if done.size == 0:
        raise MeasureError(f"cal_done never rose in {(time[-1] - started[0]) * CLOCK:.0f} clocks after cal_start")
    clocks = int(np.ceil((done[0] - started[0]) * CLOCK - 1e-6))
    period = 1 / CLOCK
    window = (done[0] + POWER_FROM * period, done[0] + (POWER_FROM + POWER_CLOCKS) * period)
    power = measure.mean_power(time, -columns["i(vsupply)"], vdd, *window)
    return {
        "trim1": code_of(columns, "t1", time[-1], threshold),
        "trim2": code_of(columns, "t2", time[-1], threshold),
        "clocks": clocks,
        "power_uw": power * 1e6,
    }


def centre_run(folder, header, netlist, trim1, trim2, name="centre_run", start=10e-6):
    """Free-running CCO frequencies at the given trims under the calibration conditions."""
    folder = Path(folder) / name
    folder.mkdir(exist_ok=True)
    body = with_params(spice.inline(BENCHES / "centre_run.sp"), trim1=trim1, trim2=trim2)
    spice.run(name, body, folder, header, netlist)
    return centre_frequencies(measure.read_columns(folder / "centre_wave.txt", ["time", "v(xcore.cco1_out)", "v(xcore.cco2_out)"]), start)


def centre_frequencies(columns, start):
    frequencies = {}
    for cco in (1, 2):
        wave = columns[f"v(xcore.cco{cco}_out)"]
        frequencies[cco] = measure.frequency_from_crossings(columns["time"], wave, 0.5 * np.max(wave), start=start, least=101)
    return frequencies


def error_pct(frequency):
    return 100 * (frequency / TARGET - 1)


def dc_point(folder, header, netlist, trim1, trim2, volts, name):
    """Sinc2 mean of the last 96 codes and the over-range clocks for one DC input, trims as pins."""
    folder = Path(folder) / name
    folder.mkdir(exist_ok=True)
    body = with_params(spice.inline(BENCHES / "dc_point.sp"), trim1=trim1, trim2=trim2, vd=volts)
    # 140 clocks at up to 60 s of CPU each
    spice.run(name, body, folder, header, netlist, minutes=240)
    columns = measure.read_columns(folder / "loop_wave.txt", COLUMNS)
    found = codes.summarize(columns, (volts,))[volts]
    found["seconds_per_clock"] = codes.analysis_seconds(folder / f"{name}.log") / ((columns["time"][-1] - columns["time"][0]) * CLOCK)
    return found
