import pytest

from ratchet import trims


def linear_cco(start_hz, step_hz):
    return lambda code: start_hz + step_hz * code


def test_half_step_comes_from_the_logic():
    assert trims.logic_constant("HALF_STEP_256") == 3
    assert trims.logic_constant("TARGET_COUNT") == 128
    # 3/256 of a code-16 frequency 6% above the target
    assert trims.keep_limit_hz(1.06 * trims.TARGET_HZ) == pytest.approx(trims.TARGET_HZ * (1 + 3 * 1.06 / 256))


def test_search_ends_on_the_nearest_code():
    # 2.4% steps from a centre 6% high: code 14 is 0.9% high, code 13 1.6% low
    step = 0.024 * 1.06 * trims.TARGET_HZ
    cco = linear_cco(1.06 * trims.TARGET_HZ - 16 * step, step)
    assert trims.trim_search(cco) == 14
    # 0.85 of the target: code 23 is 0.7% low and code 24 1.3% high
    step = 0.024 * 0.85 * trims.TARGET_HZ
    assert trims.trim_search(linear_cco(0.85 * trims.TARGET_HZ - 16 * step, step)) == 23


def test_search_ends_at_the_rails():
    assert trims.trim_search(linear_cco(30e6, 0.1e6)) == 0
    assert trims.trim_search(linear_cco(5e6, 0.1e6)) == 31


def test_missing_constant_fails():
    with pytest.raises(Exception):
        trims.logic_constant("NO_SUCH_CONSTANT")


def test_two_ccos_are_searched_at_once_each_on_its_own_half_step():
    step1 = 0.024 * 1.06 * trims.TARGET_HZ
    step2 = 0.024 * 0.85 * trims.TARGET_HZ
    trials = []

    def both(codes):
        trials.append(codes)
        return (1.06 * trims.TARGET_HZ + (codes[0] - 16) * step1, 0.85 * trims.TARGET_HZ + (codes[1] - 16) * step2)

    assert trims.search(both, 2) == [14, 23]
    assert trials[0] == (16, 16) and len(trials) == 5
