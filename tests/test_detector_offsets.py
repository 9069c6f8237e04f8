import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import detector_offsets as bench  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
VDD = 0.7
LEAD = 2 * bench.RAMP


def levels_at(edges, moments):
    """Logic level of a pin at each moment, from its (time, level) edges."""
    times = np.array([edge[0] for edge in edges])
    values = np.array([edge[1] for edge in edges])
    index = np.searchsorted(times, moments, side="right") - 1
    return np.where(index < 0, 1 - values[0], values[np.maximum(index, 0)])


def synthetic_run(frequency, latency=30 * PS, stretch=0.0, skew=0.0, offset=0.0, broken_chop=False):
    """Drivers of an ideal detector: what its mode measures, delayed by latency, inverted with
    chop, into d_p - d_n = +-vdd plus offset after the swap.

    stretch (% of duty) lengthens the high time of every pin and skew (degrees) delays both Q
    pins as the detector sees them, both ahead of the swap. Every edge gets samples 1 fs either
    side, so the mean over a window is exact.
    """
    segments, periods, stop = bench.schedule(frequency, LEAD)
    period = 1 / frequency
    seen = [(mode, setting + (stretch if bench.kind(mode) == "duty" else skew))
            for mode, setting in periods]
    pins = {pin: bench.transitions(pin, seen, period, LEAD) for pin in bench.PINS}
    switches = np.array(bench.switch_times(segments, frequency, LEAD))
    edges = np.array([moment for name in bench.PINS for moment, _ in pins[name]] + list(switches))
    edges = edges + latency
    time = np.unique(np.concatenate((np.arange(0.0, stop + 10 * PS, 0.5 * PS), edges - 1e-15,
                                     edges + 1e-15)))
    seen_at = time - latency
    which = np.searchsorted(switches, seen_at, side="right")
    modes = np.array([segment["mode"] for segment in segments])[which]
    chops = np.array([0 if broken_chop else segment["chop"] for segment in segments])[which]
    level = {pin: levels_at(pins[pin], seen_at) for pin in bench.PINS}
    state = np.select([modes == 0, modes == 1, modes == 2, modes == 3, modes == 4],
                      [level["ip"], level["in"], level["qp"], level["qn"],
                       level["ip"] ^ level["qp"]], level["in"] ^ level["qn"]) ^ chops
    drive_p = VDD * state + offset / 2
    drive_n = VDD * (1 - state) - offset / 2
    return time, {"xdut.d_p": drive_p, "xdut.d_n": drive_n}, segments, periods


@pytest.mark.parametrize("frequency", [4.8e9, 3.2e9])
def test_an_ideal_detector_reads_zero_in_every_mode_and_chop_state(frequency):
    time, signals, segments, periods = synthetic_run(frequency)
    levels, latency = bench.drive_levels(time, signals, segments, periods, frequency, LEAD, VDD)
    assert latency == pytest.approx(30 * PS, abs=0.5 * PS)
    result = bench.offsets_from_levels(levels, 0.0, VDD)
    for mode in bench.MODES:
        for chop in (0, 1):
            assert result[(mode, chop)] == pytest.approx(0.0, abs=0.005)


def test_a_stretch_ahead_of_the_swap_stays_and_an_offset_after_it_cancels():
    # the detector sees every pin 0.4% longer and Q 1.5 degrees late; after the swap d_p - d_n
    # carries 20 mV, 1.43% of duty at 14 mV a % and 2.57 degrees at 7.78 mV a degree
    frequency = 4.8e9
    time, signals, segments, periods = synthetic_run(frequency, latency=42 * PS, stretch=0.4,
                                                     skew=1.5, offset=0.020)
    levels, _ = bench.drive_levels(time, signals, segments, periods, frequency, LEAD, VDD)
    result = bench.offsets_from_levels(levels, 0.0, VDD)
    duty_gain, quad_gain = 2 * VDD / 100, 2 * VDD / 180
    for mode in bench.DUTY_MODES:
        assert result[(mode, 0)] == pytest.approx(-0.4 - 0.020 / duty_gain, abs=0.01)
        assert result[(mode, 1)] == pytest.approx(-0.4 + 0.020 / duty_gain, abs=0.01)
        assert result[(mode, "residual")] == pytest.approx(-0.4, abs=0.01)
    for mode in bench.QUAD_MODES:
        assert result[(mode, 0)] == pytest.approx(-1.5 - 0.020 / quad_gain, abs=0.02)
        assert result[(mode, 1)] == pytest.approx(-1.5 + 0.020 / quad_gain, abs=0.02)
        assert result[(mode, "residual")] == pytest.approx(-1.5, abs=0.02)


def test_a_comparator_threshold_moves_the_offsets_but_not_the_residual():
    frequency = 3.2e9
    time, signals, segments, periods = synthetic_run(frequency, stretch=-0.3)
    levels, _ = bench.drive_levels(time, signals, segments, periods, frequency, LEAD, VDD)
    plain = bench.offsets_from_levels(levels, 0.0, VDD)
    shifted = bench.offsets_from_levels(levels, 0.014, VDD)
    assert shifted[(0, 0)] - plain[(0, 0)] == pytest.approx(1.0, abs=0.01)
    assert shifted[(0, 1)] - plain[(0, 1)] == pytest.approx(-1.0, abs=0.01)
    for mode in bench.MODES:
        assert shifted[(mode, "residual")] == pytest.approx(plain[(mode, "residual")], abs=1e-3)


def test_a_chop_that_does_not_invert_fails():
    frequency = 4.8e9
    time, signals, segments, periods = synthetic_run(frequency, broken_chop=True)
    with pytest.raises(MeasureError, match="chop 1"):
        bench.drive_levels(time, signals, segments, periods, frequency, LEAD, VDD)


def test_a_detector_on_the_wrong_pin_fails():
    frequency = 4.8e9
    time, signals, segments, periods = synthetic_run(frequency)
    # mode 1 reads ip instead of in, which is high where in is low
    swapped = [dict(segment, mode=0 if segment["mode"] == 1 else segment["mode"])
               for segment in segments]
    with pytest.raises(MeasureError):
        bench.drive_levels(time, signals, swapped, periods, frequency, LEAD, VDD)


def test_a_flat_or_truncated_run_fails():
    frequency = 4.8e9
    time, signals, segments, periods = synthetic_run(frequency)
    flat = {name: np.full_like(values, VDD / 3) for name, values in signals.items()}
    with pytest.raises(MeasureError):
        bench.drive_levels(time, flat, segments, periods, frequency, LEAD, VDD)
    half = len(time) // 2
    short = {name: values[:half] for name, values in signals.items()}
    with pytest.raises(MeasureError, match="before its last window"):
        bench.drive_levels(time[:half], short, segments, periods, frequency, LEAD, VDD)


def test_a_delay_outside_its_range_fails():
    frequency = 4.8e9
    time, signals, segments, periods = synthetic_run(frequency, latency=5 * PS)
    with pytest.raises(MeasureError, match="delay"):
        bench.drive_levels(time, signals, segments, periods, frequency, LEAD, VDD)


def test_the_flip_point_of_a_line_in_either_order_and_from_one_point():
    # level = 12 mV a % through zero at +0.6%, threshold 3 mV: flip at 0.85%
    line = [(-1.5, 0.012 * (-1.5 - 0.6)), (1.5, 0.012 * (1.5 - 0.6))]
    for points in (line, line[::-1]):
        flip, gain = bench.flip_point(points, 0.003)
        assert flip == pytest.approx(0.85)
        assert gain == pytest.approx(0.012)
    flip, _ = bench.flip_point([(0.0, 0.012 * -0.6)], 0.003, 0.012)
    assert flip == pytest.approx(0.85)
    flip, _ = bench.flip_point([(0.0, -0.012 * -0.6)], 0.003, -0.012)
    assert flip == pytest.approx(0.35)


@pytest.mark.parametrize("points, gain", [([(1.0, 0.01), (1.0, 0.02)], None),
                                          ([(0.0, 0.01)], None), ([(0.0, 0.01)], 0.0),
                                          ([(0.0, float("nan"))], 0.01), ([], 0.01)])
def test_a_flip_point_without_a_line_fails(points, gain):
    with pytest.raises(MeasureError):
        bench.flip_point(points, 0.0, gain)


def reference_levels(gain_duty=0.014, gain_quad=0.0078, pre=0.2, post=0.01, chop_sign=-1):
    levels = {}
    for mode in bench.MODES:
        gain = gain_duty if bench.kind(mode) == "duty" else gain_quad
        step = bench.STEPS[bench.kind(mode)]
        settings = (-step, step) if mode in bench.REFERENCE_MODES else (0.0,)
        for chop in (0, 1):
            slope = gain * (chop_sign if chop else 1)
            levels[(mode, chop)] = [(s, slope * (s + pre) + post) for s in settings]
    return levels


def test_the_residual_is_the_mean_of_the_chop_states_and_keeps_only_the_pre_swap_part():
    result = bench.offsets_from_levels(reference_levels(), 0.004, VDD)
    for mode in bench.DUTY_MODES:
        assert result[(mode, 0)] == pytest.approx(-0.2 + (0.004 - 0.01) / 0.014)
        assert result[(mode, 1)] == pytest.approx(-0.2 - (0.004 - 0.01) / 0.014)
        assert result[(mode, "residual")] == pytest.approx(-0.2)
    assert result[(5, "residual")] == pytest.approx(-0.2)


def test_a_slope_of_the_wrong_sign_or_too_small_or_a_missing_mode_fails():
    with pytest.raises(MeasureError, match="wrong sign"):
        bench.offsets_from_levels(reference_levels(chop_sign=1), 0.0, VDD)
    with pytest.raises(MeasureError, match="under"):
        bench.offsets_from_levels(reference_levels(gain_duty=0.004), 0.0, VDD)
    levels = reference_levels()
    del levels[(3, 1)]
    with pytest.raises(MeasureError, match="mode 3 chop 1"):
        bench.offsets_from_levels(levels, 0.0, VDD)


def test_a_pin_crosses_half_supply_at_its_setting_with_9_ps_edges():
    period = 1 / 4.8e9
    periods = [(0, 1.5)] * 3
    points = np.array(bench.pin_points("ip", periods, period, VDD, LEAD))
    time, volts = points[:, 0], points[:, 1]
    fine = np.linspace(0, time[-1], 400001)
    wave = np.interp(fine, time, volts)
    rises = fine[1:][(wave[:-1] < VDD / 2) & (wave[1:] >= VDD / 2)]
    falls = fine[1:][(wave[:-1] >= VDD / 2) & (wave[1:] < VDD / 2)]
    assert (falls[0] - rises[0]) / period == pytest.approx(0.515, abs=1e-4)
    low = fine[1:][(wave[:-1] < 0.1 * VDD) & (wave[1:] >= 0.1 * VDD)][0]
    high = fine[1:][(wave[:-1] < 0.9 * VDD) & (wave[1:] >= 0.9 * VDD)][0]
    assert (high - low) / PS == pytest.approx(9.0, abs=0.05)


def test_the_window_mean_of_a_sampled_pulse_train():
    period = 200 * PS
    time = np.arange(0, 1000 * PS, 0.5 * PS)
    wave = np.where((time % period) < 0.3 * period, VDD, 0.0)
    assert bench.window_mean(time, wave, 110 * PS, 510 * PS) == pytest.approx(0.3 * VDD, abs=2e-3)
    with pytest.raises(MeasureError):
        bench.window_mean(time, wave, 900 * PS, 1100 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_the_largest_magnitude_in_either_order(order):
    values = dict(list({1: 0.21, 2: -0.34, 3: 0.3}.items())[::order])
    assert bench.worst(values) == (2, -0.34)
    values = dict(list({1: 0.41, 2: -0.34, 3: 0.3}.items())[::order])
    assert bench.worst(values) == (1, 0.41)
    with pytest.raises(MeasureError):
        bench.worst({})


def results_for(residuals):
    """Bench results whose residual of every mode at both frequencies is given per seed."""
    results = {}
    for seed, (duty, quad) in residuals.items():
        for frequency in bench.FREQUENCIES:
            result = {"threshold_mv": 1.0, "latency_ps": 30.0}
            for mode in bench.MODES:
                value = duty if bench.kind(mode) == "duty" else quad
                result[(mode, 0)], result[(mode, 1)] = value + 1, value - 1
                result[(mode, "residual")] = value
            results[(seed, frequency)] = result
    return results


@pytest.mark.parametrize("order", [1, -1])
def test_the_figure_lines_name_each_seed_and_the_worst_in_either_order(order):
    residuals = dict(list({None: (0.05, -0.1), 1: (0.2, -0.3), 2: (-0.45, 0.6),
                           3: (0.1, -0.7)}.items())[::order])
    lines = bench.figure_lines(results_for(residuals), (1, 2, 3), tuple(bench.FREQUENCIES))
    figures = spice.figures("\n".join(lines))
    assert figures["detector_residual_duty_pct_2"] == pytest.approx(-0.45)
    assert figures["detector_residual_quad_deg_3"] == pytest.approx(-0.7)
    assert figures["detector_residual_duty_pct_seedless"] == pytest.approx(0.05)
    assert figures["detector_residual_duty_pct_worst"] == pytest.approx(-0.45)
    assert figures["detector_residual_duty_pct_worst_seed"] == 2
    assert figures["detector_residual_quad_deg_worst"] == pytest.approx(-0.7)
    assert figures["detector_residual_quad_deg_worst_seed"] == 3
    assert figures["detector_offset_4p8_seed1_mode0_chop0_pct"] == pytest.approx(1.2)
    assert figures["detector_sigma_mv"] == 12
    assert "seeds 1 to 3" in lines[0]


CELLS = """.subckt detector_filter drive out vss
R1 drive mid {15k*rscale}
C1 mid vss {100f*cscale}
R2 mid out {100k*rscale}
C2 out vss {15f*cscale}
.ends detector_filter
.subckt detector a b det_p det_n vdd vss
Nx d_p a vss vss nmos_lvt nfin=1
xfilter_p d_p det_p vss detector_filter
xfilter_n d_n det_n vss detector_filter
.ends detector
"""


def test_the_held_copy_scales_only_the_filter_capacitors(monkeypatch):
    monkeypatch.setattr(spice, "cells_text", lambda: CELLS)
    text, name = bench.held("", "detector")
    assert name == "detector_held"
    assert "C1 mid vss {(100f*cscale)*1e4}" in text
    assert "R2 mid out {100k*rscale}" in text
    assert "xfilter_p d_p det_p vss detector_filter_held" in text
    assert ".subckt detector_held a b det_p det_n vdd vss" in text
    monkeypatch.setattr(spice, "cells_text", lambda: CELLS.replace("xfilter_n", "* xfilter_n"))
    with pytest.raises(MeasureError, match="1 filter instances"):
        bench.held("", "detector")
    monkeypatch.setattr(spice, "cells_text", lambda: CELLS.replace("detector_filter", "other"))
    with pytest.raises(MeasureError, match="no detector_filter"):
        bench.held("", "detector")


@pytest.mark.parametrize("log, match", [("threshold_mv = 3.5\nthreshold_errors = 2\n", "2 decisions"),
                                        ("threshold_errors = 0\n", "no threshold"),
                                        ("threshold_mv = 49.9\nthreshold_errors = 0\n", "end of"),
                                        ("garbled\n", "decisions")])
def test_a_threshold_run_with_errors_or_without_its_figure_fails(monkeypatch, tmp_path, log, match):
    monkeypatch.setattr(spice, "cells_text", lambda: CELLS)
    monkeypatch.setattr(spice, "run", lambda deck, folder: log)
    with pytest.raises(MeasureError, match=match):
        bench.threshold(tmp_path / "threshold", "tt", "", "comparator", 600e6, 0.35)


def test_a_threshold_run_gives_volts(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "cells_text", lambda: CELLS)
    monkeypatch.setattr(spice, "run",
                        lambda deck, folder: "threshold_mv = -8.5\nthreshold_errors = 0\n")
    assert bench.threshold(tmp_path / "t", "tt", "", "comparator", 600e6, 0.35) == -0.0085


def test_the_threshold_deck_checks_both_ends_and_bisects():
    text = bench.threshold_deck("", "comparator_seed1", 400e6, 0.35, 0.7)
    assert text.count("  tran 1p ") == 3
    assert f"while n lt {bench.THRESHOLD_STEPS}" in text
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("if bit ne ")] == ["if bit ne 0", "if bit ne 1"]
    after = lines.index("  if bit = 1")
    assert lines[after + 1:after + 4] == ["    let high = mid", "  else", "    let low = mid"]
    assert "xcmp det_p det_n ckl det vdd 0 comparator_seed1" in text
    assert "echo run_done" in text
