import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tuning  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9


# carry steps

def band(lsb=2e6, steps=None):
    """Frequencies of a band whose LSB doubles above code 256, with given carry steps."""
    steps = steps or {}
    frequencies = {}
    total = 4.0e9
    for code in range(512):
        if code:
            unit = lsb if code <= 256 else 2 * lsb
            total += unit * steps.get(code, 1.0)
        frequencies[code] = total
    return frequencies


def test_carry_steps_are_in_the_lsb_of_their_half():
    frequencies = band(steps={32: -4.0, 256: 0.5, 480: 1.6})
    steps = tuning.carry_steps(frequencies)

    # each half's mean LSB includes its carries, as the model's table does
    lower = (frequencies[256] - frequencies[0]) / 256
    assert lower == pytest.approx(2e6 * (254 - 4.0 + 0.5) / 256)
    assert steps[32] == pytest.approx(-4.0 * 2e6 / lower)
    assert steps[256] == pytest.approx(0.5 * 2e6 / lower)
    upper = (frequencies[511] - frequencies[256]) / 255
    assert steps[480] == pytest.approx(1.6 * 4e6 / upper)


def test_a_missing_carry_code_fails():
    frequencies = band()
    del frequencies[479]
    with pytest.raises(MeasureError, match=r"codes \[479\]"):
        tuning.carry_steps(frequencies)


def test_a_band_that_slows_with_the_code_fails():
    frequencies = {code: -value for code, value in band().items()}
    with pytest.raises(MeasureError, match="does not speed up"):
        tuning.carry_steps(frequencies)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_carry_is_farthest_from_one_lsb_in_either_order(order):
    steps = dict(list({32: 1.8, 256: 0.9, 480: -0.5}.items())[::order])
    assert tuning.worst_carry(steps) == -0.5
    steps = dict(list({32: 2.6, 256: 0.9, 480: -0.5}.items())[::order])
    assert tuning.worst_carry(steps) == 2.6


def test_no_carries_fail():
    with pytest.raises(MeasureError):
        tuning.worst_carry({})


@pytest.mark.parametrize("order", [1, -1])
def test_the_nearest_band_is_nearest_on_a_log_scale(order):
    middles = dict(list({2: 5.8e9, 3: 4.1e9, 4: 3.4e9}.items())[::order])
    assert tuning.nearest_band(middles, 4.8e9) == 3
    assert tuning.nearest_band(middles, 5.0e9) == 2
