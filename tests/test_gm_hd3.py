import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ratchet import gm_hd3

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
AMPLITUDE = 0.354


def expected(a1, a3, amplitude=AMPLITUDE):
    # x = A sin t gives x^3 = A^3 (3 sin t - sin 3t) / 4
    return 20 * np.log10(abs(a3) * amplitude**3 / 4 / abs(a1 * amplitude + 0.75 * a3 * amplitude**3))


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "ratchet.gm_hd3"], cwd=ROOT, env=environment, capture_output=True, text=True)


def write_table(path, a3_out1, a3_out2):
    vin = np.linspace(-0.5, 0.5, 101)
    out1 = -4.8e-6 * vin + a3_out1 * vin**3
    out2 = 2.6e-6 * vin + a3_out2 * vin**3
    np.savetxt(path, np.column_stack([vin, out1, vin, out2]))


def figures(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_known_cubic():
    vin, out1, out2 = gm_hd3.load(CASES / "gm_hd3_cubic.txt")
    assert gm_hd3.hd3_db(vin, out1) == pytest.approx(expected(-4.8e-6, -1.536e-7), abs=0.1)
    assert gm_hd3.hd3_db(vin, out2) == pytest.approx(expected(2.6e-6, 3.072e-7), abs=0.1)


def test_sign_of_cubic():
    vin = np.linspace(-0.5, 0.5, 201)
    compressive = gm_hd3.hd3_db(vin, -4.8e-6 * vin - 1.536e-7 * vin**3)
    expansive = gm_hd3.hd3_db(vin, -4.8e-6 * vin + 1.536e-7 * vin**3)
    assert compressive == pytest.approx(expansive, abs=0.1)
    assert compressive == pytest.approx(-60.0, abs=0.1)


def test_factor_two():
    vin = np.linspace(-0.5, 0.5, 201)
    single = gm_hd3.hd3_db(vin, 4.8e-6 * vin + 1.536e-7 * vin**3)
    double = gm_hd3.hd3_db(vin, 4.8e-6 * vin + 3.072e-7 * vin**3)
    assert double - single == pytest.approx(6.0, abs=0.1)


def test_script_prints_every_level(tmp_path):
    for name in gm_hd3.TABLES.values():
        shutil.copy(CASES / "gm_hd3_cubic.txt", tmp_path / name)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done)
    for level in gm_hd3.TABLES:
        assert values[f"hd3_{level}_db"] == pytest.approx(expected(-4.8e-6, -1.536e-7), abs=0.1)
        assert values[f"hd3_out2_{level}_db"] == pytest.approx(expected(2.6e-6, 3.072e-7), abs=0.1)
    assert values["hd3_db"] == pytest.approx(expected(-4.8e-6, -1.536e-7), abs=0.1)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_level_in_both_orders(tmp_path, order):
    worse, better = order
    write_table(tmp_path / gm_hd3.TABLES["nominal"], 1e-9, 1e-9)
    write_table(tmp_path / gm_hd3.TABLES[worse], 3e-8, 1e-9)
    write_table(tmp_path / gm_hd3.TABLES[better], 1e-9, 2e-8)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done)
    assert values["hd3_db"] == pytest.approx(values[f"hd3_{worse}_db"], abs=0.01)
    assert values["hd3_db"] == pytest.approx(expected(-4.8e-6, 3e-8), abs=0.1)
    assert values["hd3_out2_db"] == pytest.approx(expected(2.6e-6, 2e-8), abs=0.1)


def test_missing_table(tmp_path):
    assert run(tmp_path).returncode != 0


def test_missing_end_of_range(tmp_path):
    shutil.copy(CASES / "gm_hd3_cubic.txt", tmp_path / gm_hd3.TABLES["nominal"])
    shutil.copy(CASES / "gm_hd3_cubic.txt", tmp_path / gm_hd3.TABLES["low"])
    assert run(tmp_path).returncode != 0


def test_garbled_table(tmp_path):
    for name in gm_hd3.TABLES.values():
        shutil.copy(CASES / "gm_hd3_garbled.txt", tmp_path / name)
    assert run(tmp_path).returncode != 0


def test_short_sweep(tmp_path):
    vin = np.linspace(-0.2, 0.2, 41)
    for name in gm_hd3.TABLES.values():
        np.savetxt(tmp_path / name, np.column_stack([vin, vin, vin, vin]))
    assert run(tmp_path).returncode != 0
