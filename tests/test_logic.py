import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ratchet_logic.sv"
BENCH = ROOT / "tests" / "tb_ratchet_logic.sv"


def icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    assert not missing, f"Icarus Verilog is needed: {', '.join(missing)} not found"


def run(command):
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"{' '.join(map(str, command))} failed:\n{done.stdout}\n{done.stderr}"
    return done.stdout


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    icarus()
    image = tmp_path_factory.mktemp("logic") / "tb.vvp"
    run(["iverilog", "-g2012", "-o", image, RTL, BENCH])
    return run(["vvp", "-n", image])


def figure(text, name):
    found = re.findall(rf"(?m)^{name} = (\d+)$", text)
    assert len(found) == 1, f"the bench printed {name} {len(found)} times"
    return int(found[0])


def test_bench_passes(bench_output):
    failures = [line for line in bench_output.split("\n") if line.startswith("FAIL")]
    assert not failures, "\n".join(failures)
    assert figure(bench_output, "failures") == 0


def test_outputs_known_after_reset(bench_output):
    assert figure(bench_output, "reset_unknowns") == 0


def test_calibration_sweep_ran(bench_output):
    runs = re.findall(r"(?m)^calibration (\S+) (\S+): trims (\d+) (\d+), errors \S+ \S+, (\d+) clocks$", bench_output)
    assert len(runs) == 11
    assert {float(first) for first, *_ in runs} >= {0.6, 1.0, 1.6}
    assert all(int(clocks) <= 200 for *_, clocks in runs)
    # a centre 6% high lands two steps below code 16, and a slow one beyond reach rails at 31
    by_ratio = {float(first): int(trim) for first, _, trim, _, _ in runs}
    assert by_ratio[1.06] == 14
    assert by_ratio[0.6] == 31


def test_cosim_image_has_one_top(tmp_path):
    icarus()
    image = tmp_path / "ratchet_logic.vvp"
    run(["iverilog", "-g2012", "-o", image, RTL])
    scopes = re.findall(r'(?m)^\S+ \.scope module, "(\w+)" "\w+"', image.read_text())
    assert scopes == ["ratchet_logic"]


def test_broken_rtl_fails_the_bench(tmp_path):
    icarus()
    broken = tmp_path / "broken.sv"
    broken.write_text(RTL.read_text().replace("raw < 3'd2 ? 3'd2", "raw < 3'd1 ? 3'd1"))
    image = tmp_path / "tb.vvp"
    run(["iverilog", "-g2012", "-o", image, broken, BENCH])
    output = run(["vvp", "-n", image])
    assert figure(output, "failures") > 0
