import pytest

from ratchet import plots
from ratchet.measure import MeasureError


def log_text(codes):
    return "\n".join(f"code {code} cco1 {1e7 + code * 4e5:.6E} Hz cco2 {0.9e7 + code * 5e5:.6E} Hz" for code in codes) + "\n"


def test_trim_curve_reads_both_ccos_in_code_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise line\n" + log_text(reversed(range(32))))
    curve = plots.trim_curve(log)
    assert curve[0] == pytest.approx((1e7, 0.9e7))
    assert curve[31] == pytest.approx((1e7 + 31 * 4e5, 0.9e7 + 31 * 5e5))


def test_trim_curve_with_a_missing_code_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text([code for code in range(32) if code != 7]))
    with pytest.raises(MeasureError):
        plots.trim_curve(log)


def test_trim_curve_of_a_garbled_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text(range(32)).replace("cco2", "cc02"))
    with pytest.raises(MeasureError):
        plots.trim_curve(log)
