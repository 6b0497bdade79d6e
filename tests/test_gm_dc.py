import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ratchet import gm_dc

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "ratchet.gm_dc"], cwd=ROOT, env=environment, capture_output=True, text=True)


def write_sweep(path, pmos_margin, nmos_margin):
    x = np.linspace(-0.5, 0.5, 11)
    names = ["v-sweep", "@m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vds]", "@m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vdsat]",
             "@m.xgm.xkp.msky130_fd_pr__nfet_01v8[vds]", "@m.xgm.xkp.msky130_fd_pr__nfet_01v8[vdsat]"]
    columns = [x, -(0.08 + pmos_margin + 0.1 * (x + 0.5)), np.full_like(x, -0.08), 0.07 + nmos_margin + x**2, np.full_like(x, 0.07)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def test_known_margins():
    _, pairs = gm_dc.load(CASES / "gm_dc_sweep.txt")
    found = gm_dc.margins(pairs)
    assert found["xip"] == pytest.approx(0.12, abs=1e-6)
    assert found["xkp"] == pytest.approx(0.08, abs=1e-6)


def test_worst_in_both_orders():
    first = {"xip": {"vds": np.array([-0.3]), "vdsat": np.array([-0.1])}}
    second = {"xkp": {"vds": np.array([0.15]), "vdsat": np.array([0.07])}}
    assert gm_dc.worst({"inp": first, "cm": second}) == (pytest.approx(0.08), "xkp", "cm")
    assert gm_dc.worst({"cm": second, "inp": first}) == (pytest.approx(0.08), "xkp", "cm")


def test_script_prints_worst(tmp_path):
    for sweep, name in gm_dc.SWEEPS.items():
        write_sweep(tmp_path / name, 0.2, 0.3)
    write_sweep(tmp_path / gm_dc.SWEEPS["load_low"], 0.2, 0.045)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(values["margin_mv"]) == pytest.approx(45.0, abs=0.01)
    assert float(values["margin_load_low_mv"]) == pytest.approx(45.0, abs=0.01)
    assert float(values["margin_load_high_mv"]) == pytest.approx(200.0, abs=0.01)
    assert "worst device xkp in the load_low sweep" in done.stdout


def test_missing_table(tmp_path):
    for sweep, name in gm_dc.SWEEPS.items():
        if sweep != "cm":
            write_sweep(tmp_path / name, 0.2, 0.3)
    assert run(tmp_path).returncode != 0


def test_garbled_table(tmp_path):
    for name in gm_dc.SWEEPS.values():
        shutil.copy(CASES / "gm_dc_garbled.txt", tmp_path / name)
    assert run(tmp_path).returncode != 0


def test_not_finite(tmp_path):
    for name in gm_dc.SWEEPS.values():
        write_sweep(tmp_path / name, 0.2, 0.3)
    text = (tmp_path / gm_dc.SWEEPS["diff"]).read_text().replace("7.000000000000000666e-02", "nan", 1)
    assert "nan" in text
    (tmp_path / gm_dc.SWEEPS["diff"]).write_text(text)
    assert run(tmp_path).returncode != 0
