import pytest

from ratchet import cco_noise, measure

RAW = """Title: test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise.m.xdac.xs0a.msky130_fd_pr__pfet_01v8_lvt\tvoltage-density
\t2\tonoise.m.xdac.xs0a.msky130_fd_pr__pfet_01v8_lvt.1overf\tvoltage-density
\t3\tonoise.m.xn.xc4a.msky130_fd_pr__nfet_01v8\tvoltage-density
\t4\tonoise_r.xn.xrc4.x0.rbody\tvoltage-density
\t5\tonoise_r.xn.xrc4.x0.rbody_thermal\tvoltage-density
\t6\tonoise.m.xn.xmin.msky130_fd_pr__nfet_01v8_lvt\tvoltage-density
Values:
 0\t3.000000e+03
\t2.0e-12
\t1.9e-12
\t1.0e-12
\t3.0e-12
\t3.0e-12
\t1.0e-12
"""


def write(tmp_path, text):
    path = tmp_path / "contributions.raw"
    path.write_text(text)
    return path


def test_groups_hold_their_devices_and_skip_sub_generators(tmp_path):
    densities = cco_noise.device_densities(cco_noise.read_raw(write(tmp_path, RAW)))
    shares = cco_noise.split(densities, 1e-24)
    assert shares["dac"] == pytest.approx(4.0)
    assert shares["centre sinks"] == pytest.approx(1.0 + 9.0)
    assert shares["mirror input"] == pytest.approx(1.0)
    assert sum(shares.values()) == pytest.approx(15.0)


def test_a_larger_reference_halves_every_share(tmp_path):
    densities = cco_noise.device_densities(cco_noise.read_raw(write(tmp_path, RAW)))
    assert cco_noise.split(densities, 2e-24)["dac"] == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        cco_noise.split(densities, 0.0)


def test_missing_short_and_empty_records_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        cco_noise.read_raw(tmp_path / "none.raw")
    with pytest.raises(measure.MeasureError):
        cco_noise.read_raw(write(tmp_path, RAW.replace("\t1.0e-12\n", "", 1)))
    with pytest.raises(measure.MeasureError):
        cco_noise.device_densities({"frequency": 3e3})


def test_logged_value_takes_the_last_and_fails_when_absent():
    text = "fourkt_core = 1e-25\nother = 2\nfourkt_core = 3.1e-25\n"
    assert cco_noise.logged_value(text, "fourkt_core") == pytest.approx(3.1e-25)
    with pytest.raises(measure.MeasureError):
        cco_noise.logged_value(text, "kn_per_v")


def drain_record(tmp_path, low, high):
    import numpy as np
    time = np.arange(0, 3e-6, 1e-9)
    drain = np.where((time // 30e-9) % 2 == 0, low, high) + 0.002 * np.sin(time * 1e9)
    path = tmp_path / "drain.txt"
    path.write_text("time v(xt.d1)\n" + "\n".join(f"{t:.12e} {v:.9f}" for t, v in zip(time, drain)) + "\n")
    return path


def test_on_level_is_the_low_plateau_of_drain_one(tmp_path):
    assert cco_noise.on_level(drain_record(tmp_path, 1.16, 1.75)) == pytest.approx(1.16, abs=0.003)
    assert cco_noise.on_level(drain_record(tmp_path, 1.415, 1.93)) == pytest.approx(1.415, abs=0.003)


def test_on_level_fails_without_a_swing_or_a_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        cco_noise.on_level(drain_record(tmp_path, 1.5, 1.55))
    with pytest.raises(measure.MeasureError):
        cco_noise.on_level(tmp_path / "none.txt")
