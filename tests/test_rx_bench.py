import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rx_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
VDD = 0.7
PERIOD = 400 * PS
STEP = 0.5 * PS
EDGE = 20 * PS
COUNT = 24
START = 2 * PERIOD
END = 20 * PERIOD


def ramp(time, edges, low, high):
    """Trapezoid clock between low and high, rising at edges[0], falling at edges[1]."""
    v = np.full_like(time, low)
    for rise, fall in zip(*edges):
        up = np.clip((time - rise + EDGE / 2) / EDGE, 0, 1)
        down = np.clip((fall + EDGE / 2 - time) / EDGE, 0, 1)
        v = np.maximum(v, low + (high - low) * np.minimum(up, down))
    return v


def waves(rise_delay, fall_delay):
    """Reference clock and a ck whose k-th rising and falling edges lag by the given delays."""
    time = np.arange(0.0, (COUNT + 1) * PERIOD, STEP)
    rises = (np.arange(COUNT) + 0.25) * PERIOD
    falls = rises + PERIOD / 2
    reference = ramp(time, (rises, falls), -0.1, 0.1)
    ck = ramp(time, (rises + rise_delay, falls + fall_delay), 0.0, VDD)
    return time, ck, reference


def test_known_delays_give_spreads_and_duty():
    k = np.arange(COUNT)
    rise = 30 * PS + 2 * PS * np.sin(2 * np.pi * k / 8)
    fall = 40 * PS + 0.5 * PS * np.cos(2 * np.pi * k / 8)
    figures = rx_bench.lane_figures(*waves(rise, fall), VDD, START, END)
    assert figures["rise_spread_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["fall_spread_ps"] == pytest.approx(1.0, abs=0.05)
    assert figures["edge_spread_ps"] == pytest.approx(4.0, abs=0.05)
    # falling edges later than rising ones: ck high longer than half a period
    cycles = np.arange(2, 20)
    duty = ((PERIOD / 2 + fall[cycles] - rise[cycles])
            / (PERIOD + rise[cycles + 1] - rise[cycles]))
    assert figures["duty_distortion_pct"] > 2
    assert figures["duty_distortion_pct"] == pytest.approx(100 * (duty.max() - 0.5), abs=0.02)
    assert figures["delay_ps"] == pytest.approx(35.0, abs=0.3)


def test_steady_ck_has_no_spread():
    figures = rx_bench.lane_figures(*waves(np.full(COUNT, 25 * PS), np.full(COUNT, 25 * PS)),
                                    VDD, START, END)
    assert figures["edge_spread_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["duty_distortion_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_duty_keeps_its_sign_in_either_order(order):
    # one cycle 4 ps short, a later one 6 ps long, and the reverse
    fall = np.full(COUNT, 30 * PS)
    fall[6], fall[12] = 30 * PS - order * 4 * PS, 30 * PS + order * 6 * PS
    figures = rx_bench.lane_figures(*waves(np.full(COUNT, 30 * PS), fall), VDD, START, END)
    assert figures["duty_distortion_pct"] == pytest.approx(order * 100 * 6 / 400, abs=0.02)
    fall[6], fall[12] = fall[12], fall[6]
    figures = rx_bench.lane_figures(*waves(np.full(COUNT, 30 * PS), fall), VDD, START, END)
    assert figures["duty_distortion_pct"] == pytest.approx(order * 100 * 6 / 400, abs=0.02)


def test_delay_across_the_reference_edge_is_matched():
    # ck edges that jitter to either side of their reference edge are still one edge each
    rise = np.where(np.arange(COUNT) % 2 == 0, 3 * PS, -3 * PS)
    figures = rx_bench.lane_figures(*waves(rise, np.full(COUNT, 0.0)), VDD, START, END)
    assert figures["rise_spread_ps"] == pytest.approx(6.0, abs=0.05)


def test_a_missed_cycle_fails():
    time, ck, reference = waves(np.full(COUNT, 30 * PS), np.full(COUNT, 30 * PS))
    gap = (time > 8.2 * PERIOD) & (time < 9.2 * PERIOD)
    ck[gap] = 0.0
    with pytest.raises(MeasureError, match="no ck edge"):
        rx_bench.lane_figures(time, ck, reference, VDD, START, END)


def test_a_glitch_fails():
    time, ck, reference = waves(np.full(COUNT, 30 * PS), np.full(COUNT, 30 * PS))
    glitch = (time > 8.5 * PERIOD) & (time < 8.5 * PERIOD + 10 * PS)
    ck[glitch] = VDD - ck[glitch]
    with pytest.raises(MeasureError, match="more than one"):
        rx_bench.lane_figures(time, ck, reference, VDD, START, END)


def test_nan_fails():
    time, ck, reference = waves(np.full(COUNT, 30 * PS), np.full(COUNT, 30 * PS))
    ck[100] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        rx_bench.lane_figures(time, ck, reference, VDD, START, END)


def test_flat_ck_fails():
    time, _, reference = waves(np.full(COUNT, 30 * PS), np.full(COUNT, 30 * PS))
    with pytest.raises(MeasureError):
        rx_bench.lane_figures(time, np.zeros_like(time), reference, VDD, START, END)


def write_run(path, columns):
    """A wrdata file with time first, as the bench writes it."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in columns])
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_run_file_names_both_lanes(tmp_path):
    time, ck, reference = waves(np.full(COUNT, 30 * PS), np.full(COUNT, 30 * PS))
    noisy = waves(np.full(COUNT, 30 * PS), np.full(COUNT, 34 * PS))[1]
    columns = {"time": time, "v(xclean.src_p)": reference / 2, "v(xclean.src_n)": -reference / 2,
               "v(ck_clean)": ck, "v(xnoisy.src_p)": reference / 2 + 0.45,
               "v(xnoisy.src_n)": 0.45 - reference / 2, "v(ck_noisy)": noisy}
    path = tmp_path / "rx.txt"
    write_run(path, columns)
    figures = rx_bench.run_figures(path, VDD, START, END)
    assert figures["rx_duty_distortion_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["rx_cm_duty_distortion_pct"] == pytest.approx(100 * 4 / 400, abs=0.02)


def test_run_file_without_a_lane_fails(tmp_path):
    time, ck, reference = waves(np.full(COUNT, 30 * PS), np.full(COUNT, 30 * PS))
    path = tmp_path / "rx.txt"
    write_run(path, {"time": time, "v(xclean.src_p)": reference / 2,
                     "v(xclean.src_n)": -reference / 2, "v(ck_clean)": ck})
    with pytest.raises(MeasureError, match="no vector"):
        rx_bench.run_figures(path, VDD, START, END)


def test_log_without_currents_fails():
    with pytest.raises(MeasureError, match="current_noisy"):
        rx_bench.supply_figures("current_clean = -2.2e-05\nrun_done\n")
    assert rx_bench.supply_figures("current_clean = -2.2e-05\ncurrent_noisy = -2.3e-05\n") == \
        pytest.approx({"rx_supply_ua": 22.0, "rx_cm_supply_ua": 23.0})
