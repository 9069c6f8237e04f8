import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 1 / 4.8e9
EDGE = 20 * PS


def symmetric_pattern(cycles, burst_ps, alternation_ps, every=64, width=4):
    """Edge displacements with zero mean and no slope against the cycle number, so the fitted
    grid is the ideal one and the peak-to-peak is the pattern's own: early bursts of width
    cycles every every cycles and an even-odd alternation, mirrored about the record's middle."""
    k = np.arange(cycles + 1)
    raw = -burst_ps * ((k % every) < width) + alternation_ps * (2 * (k % 2) - 1)
    pattern = raw + raw[::-1]
    return (pattern - pattern.mean()) * PS


def pair(rises, falls, time):
    """p and n of a differential clock whose difference ramps through zero at each crossing."""
    corners, values = [], []
    for up, down in zip(rises, falls):
        corners += [up - EDGE / 2, up + EDGE / 2, down - EDGE / 2, down + EDGE / 2]
        values += [-1.0, 1.0, 1.0, -1.0]
    difference = np.interp(time, corners, values)
    return 0.35 + 0.175 * difference, 0.35 - 0.175 * difference


def quadrature_run(cycles, i_rise, q_rise, fall_ps=1.5, step=0.5 * PS, start=1 * NS):
    """ip, in, qp and qn over cycles + 1 rising crossings each, falls carrying their own larger
    pattern so that a measurement on the wrong edge or pair gives another answer."""
    k = np.arange(cycles + 1)
    grid = start + k * PERIOD
    fall = symmetric_pattern(cycles, fall_ps, 0.0, every=16)
    time = np.arange(0.0, grid[-1] + PERIOD, step)
    data = {}
    data["ip"], data["in"] = pair(grid + i_rise, grid + PERIOD / 2 + fall, time)
    q_grid = grid + PERIOD / 4
    data["qp"], data["qn"] = pair(q_grid + q_rise, q_grid + PERIOD / 2 + fall, time)
    return time, data, (start - PERIOD / 4, grid[-1] + PERIOD * 0.6)


def test_a_known_pattern_gives_its_peak_to_peak():
    cycles = 220
    pattern = symmetric_pattern(cycles, 0.6, 0.1)
    expected = np.ptp(pattern) / PS
    time, data, window = quadrature_run(cycles, pattern, pattern)
    figures = measure.deterministic_jitter(time, data, *window, max_step=1 * PS)
    assert expected == pytest.approx(1.0, abs=1e-9)
    assert figures["dj_pp_i_ps"] == pytest.approx(expected, abs=0.01)
    assert figures["dj_pp_q_ps"] == pytest.approx(expected, abs=0.01)
    assert figures["dj_pp_ps"] == pytest.approx(expected, abs=0.01)
    assert figures["dj_period_ps"] == pytest.approx(PERIOD / PS, abs=1e-3)
    assert figures["dj_cycles_i"] == cycles


def test_a_clean_clock_gives_no_jitter():
    time, data, window = quadrature_run(210, np.zeros(211), np.zeros(211))
    figures = measure.deterministic_jitter(time, data, *window)
    assert figures["dj_pp_ps"] < 0.01


@pytest.mark.parametrize("i_scale, q_scale", [(1.0, 2.0), (2.0, 1.0)])
def test_the_larger_of_i_and_q_in_either_order(i_scale, q_scale):
    cycles = 220
    pattern = symmetric_pattern(cycles, 0.3, 0.05)
    time, data, window = quadrature_run(cycles, i_scale * pattern, q_scale * pattern)
    figures = measure.deterministic_jitter(time, data, *window)
    small, large = np.ptp(pattern) / PS, 2 * np.ptp(pattern) / PS
    assert figures["dj_pp_i_ps"] == pytest.approx(i_scale * small, abs=0.01)
    assert figures["dj_pp_q_ps"] == pytest.approx(q_scale * small, abs=0.01)
    assert figures["dj_pp_ps"] == pytest.approx(large, abs=0.01)


def test_a_slope_and_an_offset_are_taken_out_by_the_grid():
    cycles = 220
    drift = np.arange(cycles + 1) * 0.02 * PS + 3 * PS
    pattern = symmetric_pattern(cycles, 0.5, 0.0)
    time, data, window = quadrature_run(cycles, drift + pattern, drift + pattern)
    figures = measure.deterministic_jitter(time, data, *window)
    assert figures["dj_pp_ps"] == pytest.approx(np.ptp(pattern) / PS, abs=0.01)
    assert figures["dj_period_ps"] == pytest.approx(PERIOD / PS + 0.02, abs=1e-3)


def test_fewer_than_200_cycles_fail():
    time, data, window = quadrature_run(150, np.zeros(151), np.zeros(151))
    with pytest.raises(MeasureError, match="150 cycles"):
        measure.deterministic_jitter(time, data, *window)


def test_a_coarse_time_step_fails():
    time, data, window = quadrature_run(210, np.zeros(211), np.zeros(211), step=2 * PS)
    with pytest.raises(MeasureError, match="time step"):
        measure.deterministic_jitter(time, data, *window, max_step=1 * PS)


def test_a_window_outside_the_run_fails():
    time, data, window = quadrature_run(210, np.zeros(211), np.zeros(211))
    with pytest.raises(MeasureError, match="outside the run"):
        measure.deterministic_jitter(time, data, window[0], time[-1] + 1 * NS)


def test_a_missing_or_doubled_edge_fails():
    edges = np.arange(230) * PERIOD
    with pytest.raises(MeasureError, match="missing"):
        measure.peak_to_peak_jitter(np.delete(edges, 100))
    with pytest.raises(MeasureError, match="missing"):
        measure.peak_to_peak_jitter(np.sort(np.append(edges, edges[50] + PERIOD / 2)))


def test_garbled_edges_fail():
    edges = np.arange(230) * PERIOD
    edges[7] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.peak_to_peak_jitter(edges)
    with pytest.raises(MeasureError):
        measure.peak_to_peak_jitter(np.arange(230)[::-1] * PERIOD)


def test_q_at_another_frequency_fails():
    cycles = 220
    k = np.arange(cycles + 1)
    time, data, window = quadrature_run(cycles, np.zeros(cycles + 1), k * 0.5 * PS)
    with pytest.raises(MeasureError, match="periods"):
        measure.deterministic_jitter(time, data, *window)
