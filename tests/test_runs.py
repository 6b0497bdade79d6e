import numpy as np
import pytest

from ratchet import runs
from ratchet.measure import MeasureError
from ratchet.spice import SimulationError

PERIOD = 1 / 4.096e6
VDD = 1.8


def test_with_params_sets_exactly_one_line():
    text = ".param trim1=16\n.param trim2=16\nvx a 0 {trim1}\n"
    assert ".param trim1=9\n.param trim2=16" in runs.with_params(text, trim1=9)
    with pytest.raises(SimulationError):
        runs.with_params(text, trim3=1)
    with pytest.raises(SimulationError):
        runs.with_params(text + ".param trim1=2\n", trim1=1)


def calibration_columns(trim1=22, trim2=9, start=10, done=190, clocks=300, current=80e-6, release=6):
    time = np.arange(0, clocks * PERIOD, 2e-9)
    cycles = time / PERIOD
    columns = {
        "time": time,
        "v(clk)": VDD * (cycles % 1 < 0.5),
        "v(cal_start)": VDD * ((cycles > start) & (cycles < start + 2)),
        "v(cal_done)": VDD * (cycles > start + done - 0.5),
        "i(vsupply)": -np.where(cycles > start + done, current, 2 * current),
        "v(bypass_n)": VDD * ((cycles > release) & ~((cycles > start + 3) & (cycles < start + done + 5))),
    }
    for prefix, code in (("t1", trim1), ("t2", trim2)):
        for bit in range(5):
            columns[f"v({prefix}_{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    return columns


def test_summarize_calibration():
    found = runs.summarize_calibration(calibration_columns(), VDD)
    assert found == {"trim1": 22, "trim2": 9, "clocks": 190, "power_uw": pytest.approx(144, rel=1e-3)}
    later = runs.summarize_calibration(calibration_columns(trim1=9, trim2=22, done=120), VDD)
    assert (later["trim1"], later["trim2"], later["clocks"]) == (9, 22, 120)


def test_summarize_calibration_fails_without_done_or_window():
    with pytest.raises(MeasureError):
        runs.summarize_calibration(calibration_columns(done=400), VDD)
    with pytest.raises(MeasureError):
        runs.summarize_calibration(calibration_columns(done=250), VDD)


def test_calibration_must_start_after_the_bypass_opens():
    with pytest.raises(MeasureError, match="bypass"):
        runs.summarize_calibration(calibration_columns(release=12), VDD)
    columns = calibration_columns()
    columns["v(bypass_n)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="bypass"):
        runs.summarize_calibration(columns, VDD)


def test_calibration_must_reopen_the_bypass_after_done():
    columns = calibration_columns()
    columns["v(bypass_n)"] = VDD * (columns["time"] / PERIOD > 6)
    with pytest.raises(MeasureError, match="bypass"):
        runs.summarize_calibration(columns, VDD)
    late = calibration_columns()
    cycles = late["time"] / PERIOD
    late["v(bypass_n)"] = VDD * ((cycles > 6) & ~((cycles > 13) & (cycles < 10 + 190 + 12)))
    with pytest.raises(MeasureError, match="bypass"):
        runs.summarize_calibration(late, VDD)


def test_centre_frequencies_and_error():
    time = np.arange(0, 24e-6, 0.1e-9)
    columns = {"time": time,
               "v(cco1_out)": VDD * ((time * 16.384e6 * 1.02) % 1 < 0.5),
               "v(cco2_out)": VDD * ((time * 16.384e6 * 0.97) % 1 < 0.5)}
    found = runs.centre_frequencies(columns, 10e-6)
    assert runs.error_pct(found[1]) == pytest.approx(2, abs=0.01)
    assert runs.error_pct(found[2]) == pytest.approx(-3, abs=0.01)
    with pytest.raises(MeasureError):
        runs.centre_frequencies(columns, 20e-6)


def test_calibration_without_power_window():
    found = runs.summarize_calibration(calibration_columns(clocks=215), VDD, power=False)
    assert found == {"trim1": 22, "trim2": 9, "clocks": 190}
