"""The band nearest a frequency, and the DAC's steps at its unary carries."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402

ENDS = (0, 256, 511)
CARRIES = (32, 256, 480)


def nearest_band(middles, target):
    """The band whose code-256 frequency is nearest the target on a log scale."""
    if not middles:
        raise MeasureError("no band frequencies")
    return min(middles, key=lambda band: abs(np.log(middles[band] / target)))


def carry_steps(frequencies):
    """Step at each unary carry in LSB of its half of the DAC range.

    frequencies maps codes to frequencies of one band and must hold 0, 256, 511 and both
    codes of every carry. The LSB below code 256 is (f256 - f0) / 256 and above it
    (f511 - f256) / 255, the same split as the model's frequency table.
    """
    needed = set(ENDS) | set(CARRIES) | {code - 1 for code in CARRIES}
    missing = sorted(needed - set(frequencies))
    if missing:
        raise MeasureError(f"no frequency at codes {missing}")
    lower = (frequencies[256] - frequencies[0]) / 256
    upper = (frequencies[511] - frequencies[256]) / 255
    if lower <= 0 or upper <= 0:
        raise MeasureError("the ring does not speed up with the code")
    return {code: (frequencies[code] - frequencies[code - 1]) / (lower if code <= 256 else upper)
            for code in CARRIES}


def worst_carry(steps):
    """The carry step farthest from one LSB, sign kept."""
    if not steps:
        raise MeasureError("no carry steps")
    return steps[max(steps, key=lambda code: abs(steps[code] - 1.0))]
