import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import slimmer  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
VDD = 0.7
PERIOD = 400 * PS
STEP = 0.25 * PS
EDGE = 4 * PS


def trapezoids(time, pulses, high=True, edge=EDGE):
    """Sum of trapezoid pulses (start, width at half height, peak fraction) on a rail."""
    v = np.zeros_like(time)
    for start, width, peak in pulses:
        rise = np.clip((time - start + edge / 2) / edge, 0, 1)
        fall = np.clip((start + width + edge / 2 - time) / edge, 0, 1)
        v = np.maximum(v, peak * np.minimum(rise, fall))
    v = VDD * v
    return v if high else VDD - v


def clock(time, duty=0.5):
    return trapezoids(time, [(k * PERIOD, duty * PERIOD, 1.0)
                             for k in range(int(time[-1] / PERIOD) + 2)])


def edges(time, duty=0.5):
    count = int(time[-1] / PERIOD) + 1
    rises = np.arange(count) * PERIOD
    falls = rises + duty * PERIOD
    return rises, falls


def shape_case(width_rise=8 * PS, width_fall=12 * PS, delay=30 * PS, pick_delay=20 * PS,
               injb_lag=0.0):
    time = np.arange(0, 5 * PERIOD, STEP)
    rises, falls = edges(time)
    inj = [(edge + delay - width_rise / 2, width_rise, 1.0) for edge in rises]
    inj += [(edge + delay - width_fall / 2, width_fall, 1.0) for edge in falls]
    injb = [(start + injb_lag, width, peak) for start, width, peak in inj]
    pick = [(edge + pick_delay - 6 * PS, 12 * PS, 1.0) for edge in rises]
    data = {"ck": clock(time), "inj": trapezoids(time, inj),
            "injb": trapezoids(time, injb, high=False), "pick": trapezoids(time, pick)}
    return time, data


# pulse shape

def test_widths_and_delays_of_known_pulses():
    time, data = shape_case()
    shape = slimmer.pulse_figures(time, data, VDD, PERIOD, 100 * PS)
    assert shape["width_rise_ps"] == pytest.approx(8, abs=0.1)
    assert shape["width_fall_ps"] == pytest.approx(12, abs=0.1)
    assert shape["width_difference_ps"] == pytest.approx(-4, abs=0.1)
    assert shape["delay_rise_ps"] == pytest.approx(30, abs=0.1)
    assert shape["delay_difference_ps"] == pytest.approx(0, abs=0.1)
    assert shape["inj_minus_pick_ps"] == pytest.approx(10, abs=0.1)
    assert shape["pick_width_ps"] == pytest.approx(12, abs=0.1)
    assert shape["inj_peak_mv"] == pytest.approx(700, abs=1)


def test_swapped_widths_change_sign():
    time, data = shape_case(width_rise=12 * PS, width_fall=8 * PS)
    shape = slimmer.pulse_figures(time, data, VDD, PERIOD, 100 * PS)
    assert shape["width_difference_ps"] == pytest.approx(4, abs=0.1)


def test_injb_lag_is_the_skew():
    for lag in (1.5 * PS, -1.5 * PS):
        time, data = shape_case(injb_lag=lag)
        shape = slimmer.pulse_figures(time, data, VDD, PERIOD, 100 * PS)
        assert shape["inj_injb_skew_ps"] == pytest.approx(lag / PS, abs=0.05)


def test_late_pulse_is_found_up_to_half_a_cycle():
    time, data = shape_case(delay=150 * PS)
    shape = slimmer.pulse_figures(time, data, VDD, PERIOD, 100 * PS)
    assert shape["delay_rise_ps"] == pytest.approx(150, abs=0.1)


def test_low_peak_is_reported():
    time = np.arange(0, 5 * PERIOD, STEP)
    _, data = shape_case()
    rises, falls = edges(time)
    data["inj"] = trapezoids(time, [(edge + 26 * PS, 8 * PS, 0.8) for edge in np.sort(
        np.concatenate([rises, falls]))])
    shape = slimmer.pulse_figures(time, data, VDD, PERIOD, 100 * PS)
    assert shape["inj_peak_mv"] == pytest.approx(560, abs=1)


def test_missing_pulse_fails():
    time, data = shape_case()
    data["inj"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        slimmer.pulse_figures(time, data, VDD, PERIOD, 100 * PS)


def test_pulse_that_never_ends_fails():
    time = np.arange(0, 200 * PS, STEP)
    v = trapezoids(time, [(150 * PS, 100 * PS, 1.0)])
    with pytest.raises(MeasureError):
        slimmer.pulse_after(time, v, VDD, 100 * PS, 100 * PS)


# coarse steps

def test_steps_in_both_orders():
    assert slimmer.monotonic_steps([0, 5, 11, 15]) == (4, 6)
    low, high = slimmer.monotonic_steps([15, 11, 5, 0])
    assert low == -6 and high == -4


def test_steps_need_two_codes():
    with pytest.raises(MeasureError):
        slimmer.monotonic_steps([3.0])


# runts and blanking

def test_runt_is_counted_once():
    time = np.arange(0, 300 * PS, STEP)
    v = trapezoids(time, [(50 * PS, 10 * PS, 1.0), (150 * PS, 10 * PS, 0.5), (250 * PS, 10 * PS, 0.05)])
    rows = slimmer.excursions(time, v, VDD)
    assert [row[2] for row in rows] == [True, False]


def test_low_runt_is_counted():
    time = np.arange(0, 300 * PS, STEP)
    v = trapezoids(time, [(50 * PS, 10 * PS, 1.0), (150 * PS, 10 * PS, 0.6)], high=False)
    rows = slimmer.excursions(time, v, VDD, high=False)
    assert [row[2] for row in rows] == [True, False]


def skip_case(leak=False, runt=False):
    time = np.arange(0, 16 * PERIOD, STEP)
    rises, falls = edges(time)
    all_edges = np.sort(np.concatenate([rises, falls]))
    skip_on, skip_off = 5.3 * PERIOD, 10.3 * PERIOD
    skip = trapezoids(time, [(skip_on, skip_off - skip_on, 1.0)])
    inj = []
    for edge in all_edges:
        blank = skip_on + PERIOD / 2 < edge < skip_off + PERIOD / 2
        if not blank or (leak and edge == all_edges[15]):
            inj.append((edge + 30 * PS, 10 * PS, 1.0))
    if runt:
        inj.append((all_edges[16] + 30 * PS, 10 * PS, 0.5))
    rel = [(edge + 30 * PS, 10 * PS, 1.0) for edge in all_edges]
    data = {"ck": clock(time), "skip": skip, "inj": trapezoids(time, inj),
            "injb": trapezoids(time, inj, high=False), "rel": trapezoids(time, rel),
            "relb": trapezoids(time, rel, high=False)}
    return time, data


def test_clean_blanking():
    time, data = skip_case()
    found = slimmer.skip_figures(time, data, VDD, PERIOD, 50 * PS)
    assert found["inj_runts"] == 0 and found["injb_runts"] == 0
    assert found["pulses_leaked"] == 0 and found["pulses_missing"] == 0
    assert found["blanked_edges"] >= 8
    assert found["rel_pulses_while_skip_high"] == found["blanked_edges"]
    assert found["rel_pulses_missing"] == 0


def test_leak_and_runt_are_caught():
    time, data = skip_case(leak=True, runt=True)
    found = slimmer.skip_figures(time, data, VDD, PERIOD, 50 * PS)
    assert found["pulses_leaked"] == 2
    assert found["inj_runts"] == 1 and found["injb_runts"] == 1


def test_skip_that_never_rises_fails():
    time, data = skip_case()
    data["skip"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        slimmer.skip_figures(time, data, VDD, PERIOD, 50 * PS)


# input files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        slimmer.read(tmp_path / "code0.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "code0.txt"
    path.write_text(" time v(ck) v(inj)\n 0 0 0\n 1e-12 0.1 nan\n 2e-12 0.2\n")
    with pytest.raises(MeasureError):
        slimmer.read(path)


def test_decks_carry_every_code_and_the_skip_edges():
    deck = slimmer.pulse_deck()
    assert all(f"wrdata code{code}.txt" in deck for code in range(8))
    assert "alterparam code2 = 1" in deck and "run_done" in deck
    skip = slimmer.skip_deck()
    assert skip.count("{vdd*1}") == slimmer.SKIP_EDGES
