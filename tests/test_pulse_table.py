import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pulse_table  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
VDD = 0.7
PERIOD = pulse_table.PERIOD
STEP = 0.25 * PS
EDGE = 4 * PS
CK_DELAY = 30 * PS


def trapezoids(time, pulses):
    """Sum of trapezoid pulses (start, width at half height) of full swing."""
    v = np.zeros_like(time)
    for start, width in pulses:
        rise = np.clip((time - start + EDGE / 2) / EDGE, 0, 1)
        fall = np.clip((start + width + EDGE / 2 - time) / EDGE, 0, 1)
        v = np.maximum(v, np.minimum(rise, fall))
    return VDD * v


def waves(rise_width=10 * PS, fall_width=11 * PS, base=40 * PS, step=5 * PS, fall_extra=3 * PS,
          pick_rise=35 * PS, pick_fall=33 * PS, late=None):
    """The slimmer's nodes over the table's settings: the injection centre sits base + step x
    code after its clock edge, falling-edge pulses fall_extra later, and the pick's centre
    pick_rise or pick_fall after the edge that it follows."""
    time = np.arange(0.0, pulse_table.switch_times()[-1] + 0.2 * PERIOD, STEP)
    rises = [pulse_table.source_rise(k) + CK_DELAY for k in range(12)]
    ck = trapezoids(time, [(edge, PERIOD / 2) for edge in rises])
    inj, pick = [], []
    for k, (code, pick_edge) in enumerate(pulse_table.settings()):
        rise = rises[pulse_table.FIRST_CYCLE + k]
        fall = rise + PERIOD / 2
        centre = base + step * code
        inj.append((rise + centre - rise_width / 2, rise_width))
        inj.append((fall + centre + fall_extra - fall_width / 2, fall_width))
        if pick_edge:
            pick.append((fall + pick_fall - 5 * PS, 10 * PS))
        else:
            pick.append((rise + pick_rise - 5 * PS, 10 * PS))
    if late is not None:
        inj[late] = (inj[late][0] + 0.28 * PERIOD, inj[late][1])
    return time, {"ck": ck, "inj": trapezoids(time, inj), "pick": trapezoids(time, pick)}


def test_known_pulses_give_the_table():
    figures = pulse_table.table_figures(*waves(), VDD)
    for code in range(8):
        assert figures[f"inj_minus_pick_code{code}_ps"] == pytest.approx(5.0 + 5.0 * code, abs=0.05)
        # falling injection against a falling pick: 40 + 5 x code + 3 - 33
        assert figures[f"inj_minus_pick_fall_code{code}_ps"] == pytest.approx(10.0 + 5.0 * code,
                                                                              abs=0.05)
    assert figures["width_rise_ps"] == pytest.approx(10.0, abs=0.05)
    assert figures["width_fall_ps"] == pytest.approx(11.0, abs=0.05)
    assert figures["width_difference_worst_ps"] == pytest.approx(-1.0, abs=0.05)
    assert figures["pick_latency_rise_ps"] == pytest.approx(35.0, abs=0.05)
    assert figures["pick_latency_fall_ps"] == pytest.approx(33.0, abs=0.05)
    assert figures["pick_latency_ps"] == pytest.approx(34.0, abs=0.05)
    assert figures["pick_width_ps"] == pytest.approx(10.0, abs=0.05)
    assert figures["coarse_step_min_ps"] == pytest.approx(5.0, abs=0.05)


def test_wider_falling_pulses_swap_the_width_difference():
    figures = pulse_table.table_figures(*waves(rise_width=12 * PS, fall_width=9 * PS), VDD)
    assert figures["width_difference_worst_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["width_min_ps"] == pytest.approx(9.0, abs=0.05)
    assert figures["width_max_ps"] == pytest.approx(12.0, abs=0.05)


def test_a_pulse_past_the_next_control_change_fails():
    # the falling-edge pulse of code 3 moved late enough to run into the next setting
    with pytest.raises(MeasureError, match="runs past the control change"):
        pulse_table.table_figures(*waves(late=7), VDD)


def test_a_missing_pick_fails():
    time, data = waves()
    data["pick"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="0 pulse starts"):
        pulse_table.table_figures(time, data, VDD)


def test_every_code_has_its_own_setting_and_one_falling_pick():
    table = pulse_table.settings()
    assert [code for code, edge in table if edge == 0] == list(range(8))
    assert [code for code, edge in table if edge == 1] == [0]


def test_controls_change_between_edges():
    deck = pulse_table.deck()
    assert "Vsel pick_edge 0 pwl(" in deck
    assert "Vd2 delay2 0 pwl(" in deck
    assert "{vdd*code0}" not in deck
    times = pulse_table.switch_times()
    for k in range(len(times) - 1):
        rise = pulse_table.source_rise(pulse_table.FIRST_CYCLE + k)
        assert times[k] < rise < rise + PERIOD / 2 < times[k + 1]
