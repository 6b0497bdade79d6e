import os
import subprocess
import sys
from pathlib import Path

import pytest

from ratchet import gm_loop, measure, spice

ROOT = Path(__file__).parent.parent
NETLIST = """.subckt bias vdd vss
.ends bias
.subckt gm vdd vss ibp ibn inp inn cal out1 out2
xcp diode_p cascode_gate_p fold_p vss sky130_fd_pr__nfet_01v8 w=40 l=2
xcn diode_n cascode_gate_n fold_n vss sky130_fd_pr__nfet_01v8 w=40 l=2
.ends gm
"""


def log(phases, gains=(37.0, 37.0, 36.0, 37.0, 35.0), unities=(9e5, 9e5, 8e5, 9e5, 4e5)):
    return "\n".join(f"point {point} loop_db {gain} unity_hz {unity} phase_deg {phase}"
                     for point, gain, unity, phase in zip(gm_loop.POINTS, gains, unities, phases))


def test_loop_opened_at_the_p_cascode():
    text = gm_loop.broken(NETLIST)
    assert ".subckt gm vdd vss ibp ibn inp inn cal out1 out2 injection" in text
    assert "xcp diode_p loop_test fold_p vss" in text
    assert "xcn diode_n cascode_gate_n fold_n vss" in text
    assert "lbreak cascode_gate_p loop_test 1e9" in text
    assert text.index("cbreak loop_test injection 1") < text.index(".ends gm")


def test_no_cascode_fails():
    with pytest.raises(spice.SimulationError):
        gm_loop.broken(NETLIST.replace("xcp ", "xcq "))


def test_cascode_on_another_gate_fails():
    with pytest.raises(spice.SimulationError):
        gm_loop.broken(NETLIST.replace("xcp diode_p cascode_gate_p", "xcp diode_p ibn"))


@pytest.mark.parametrize("phases", [(-97, -98, -105, -96, -121), (-121, -98, -105, -96, -97)])
def test_worst_margin_in_both_orders(phases):
    gain, unity, margin = gm_loop.figures(log(phases))
    assert margin == pytest.approx(59.0)
    assert gain == pytest.approx(35.0)
    assert unity == pytest.approx(4e5)


def test_missing_point_fails():
    text = "\n".join(log((-97, -98, -105, -96, -121)).splitlines()[:-1])
    with pytest.raises(measure.MeasureError):
        gm_loop.figures(text)


def test_garbled_line_fails():
    with pytest.raises(measure.MeasureError):
        gm_loop.figures(log((-97, -98, -105, -96, -121)).replace("phase_deg -121", "phase_deg"))


def test_without_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "ratchet.gm_loop"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
