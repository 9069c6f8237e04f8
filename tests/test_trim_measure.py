import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trim_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 4.8e9
LEVEL = 0.35


def square(time, delay, duty, edge=8e-12):
    """0.7 V clock of PERIOD rising at delay with the given duty, linear edges of edge."""
    points = []
    for k in range(-1, int(time[-1] / PERIOD) + 2):
        rise = delay + k * PERIOD
        fall = rise + duty * PERIOD
        points += [(rise - edge / 2, 0), (rise + edge / 2, 0.7), (fall - edge / 2, 0.7),
                   (fall + edge / 2, 0)]
    at, level = zip(*points)
    return np.interp(time, at, level)


def traces(time, delays, duties, ring_delay=0.0):
    out = {name: square(time, delay, duty) for name, delay, duty in
           zip(trim_measure.OUTPUTS, delays, duties)}
    out["ri_p"] = 0.2 * np.sin(2 * np.pi * (time - ring_delay) / PERIOD)
    out["ri_n"] = -out["ri_p"]
    return out


TIME = np.arange(0, 12 * PERIOD, 0.1e-12)


def quarter(offset_ps=0.0):
    return PERIOD / 4 + offset_ps * 1e-12


def test_duty_known():
    for duty in (0.45, 0.5, 0.53):
        value = trim_measure.duty_pct(TIME, square(TIME, 20e-12, duty), LEVEL)
        assert value == pytest.approx(100 * duty, abs=0.01)


def test_duty_tells_high_from_low():
    # a clock high 46% of the time is not read as 54%
    assert trim_measure.duty_pct(TIME, square(TIME, 0, 0.46), LEVEL) < 50


def test_figures_of_known_outputs():
    # in and qn are the complements of ip and qp shifted by 2 ps, qp 3 ps late on a quarter
    delay = 30e-12
    delays = (delay, delay + PERIOD / 2 + 2e-12, delay + quarter(3), delay + quarter(3) + PERIOD / 2)
    duties = (0.48, 0.5, 0.52, 0.5)
    found = trim_measure.outputs(TIME, traces(TIME, delays, duties), 2 * PERIOD, 11 * PERIOD,
                                 LEVEL)
    assert found["duty_ip"] == pytest.approx(48, abs=0.01)
    assert found["duty_qp"] == pytest.approx(52, abs=0.01)
    degrees_per_ps = 360e-12 / PERIOD
    # qp's mean edge is 3 ps late plus half the duty difference, 0.04 of a period, on its fall
    xor4 = (3 + 0.5 * 0.04 * PERIOD * 1e12) * degrees_per_ps
    assert found["xor_4"] == pytest.approx(xor4, abs=0.02)
    # inverted, in rises 2 ps after ip and falls 2 ps plus 1% of a period after ip's fall
    edge_in = (2 + 0.01 * PERIOD * 1e12) * degrees_per_ps
    assert found["edge_in"] - found["edge_ip"] == pytest.approx(edge_in, abs=0.02)
    assert found["quad"] > 0


def test_quadrature_sign():
    # Q early by 2 ps gives a negative error, late by 2 ps a positive one of the same size
    early = trim_measure.outputs(
        TIME, traces(TIME, (0, PERIOD / 2, quarter(-2), quarter(-2) + PERIOD / 2), (0.5,) * 4),
        2 * PERIOD, 11 * PERIOD, LEVEL)
    late = trim_measure.outputs(
        TIME, traces(TIME, (0, PERIOD / 2, quarter(2), quarter(2) + PERIOD / 2), (0.5,) * 4),
        2 * PERIOD, 11 * PERIOD, LEVEL)
    step = 2e-12 / PERIOD * 360
    assert early["quad"] == pytest.approx(-step, abs=0.02)
    assert late["quad"] == pytest.approx(step, abs=0.02)
    assert late["xor_5"] == pytest.approx(step, abs=0.02)


def test_edge_against_ring():
    found = trim_measure.outputs(
        TIME, traces(TIME, (40e-12, 40e-12 + PERIOD / 2, 40e-12 + quarter(), 40e-12 + quarter()
                            + PERIOD / 2), (0.5,) * 4, ring_delay=10e-12),
        2 * PERIOD, 11 * PERIOD, LEVEL)
    for name in trim_measure.OUTPUTS:
        assert found[f"edge_{name}"] == pytest.approx(30e-12 / PERIOD * 360, abs=0.02)


def test_missing_trace_fails():
    found = traces(TIME, (0, PERIOD / 2, quarter(), quarter() + PERIOD / 2), (0.5,) * 4)
    del found["qn"]
    with pytest.raises(MeasureError):
        trim_measure.outputs(TIME, found, 2 * PERIOD, 11 * PERIOD, LEVEL)


def test_window_outside_run_fails():
    found = traces(TIME, (0, PERIOD / 2, quarter(), quarter() + PERIOD / 2), (0.5,) * 4)
    with pytest.raises(MeasureError):
        trim_measure.outputs(TIME, found, 2 * PERIOD, 13 * PERIOD, LEVEL)


def test_stopped_output_fails():
    found = traces(TIME, (0, PERIOD / 2, quarter(), quarter() + PERIOD / 2), (0.5,) * 4)
    found["in"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError):
        trim_measure.outputs(TIME, found, 2 * PERIOD, 11 * PERIOD, LEVEL)


def test_garbled_trace_fails():
    found = traces(TIME, (0, PERIOD / 2, quarter(), quarter() + PERIOD / 2), (0.5,) * 4)
    found["qp"] = found["qp"].copy()
    found["qp"][100] = np.nan
    with pytest.raises(MeasureError):
        trim_measure.outputs(TIME, found, 2 * PERIOD, 11 * PERIOD, LEVEL)
