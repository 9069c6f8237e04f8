import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sampler  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9


def ring_like(frequency, stop, amplitude=0.2, level=0.2, phase=0.0, step=0.5 * PS):
    time = np.arange(0.0, stop, step)
    angle = 2 * np.pi * frequency * time + phase
    return time, {"ri_p": level + amplitude * np.sin(angle), "ri_n": level - amplitude * np.sin(angle)}


# split

def test_split_finds_the_bracket_of_a_falling_run():
    mid, low, high, first = sampler.split([-1.5, 1.5, -0.5, 0.5], [1, 0, 1, 0])
    assert (low, high, first) == (-0.5, 0.5, 1)
    assert mid == pytest.approx(0.0)


def test_split_is_the_same_in_either_order():
    offsets = [3.0, 1.0, 2.0, 4.0]
    decisions = [1, 0, 1, 1]
    forward = sampler.split(offsets, decisions)
    backward = sampler.split(offsets[::-1], decisions[::-1])
    assert forward == backward
    assert forward[:3] == (1.5, 1.0, 2.0)
    assert forward[3] == 0


def test_split_without_a_change_fails():
    with pytest.raises(MeasureError, match="do not split"):
        sampler.split([1.0, 2.0, 3.0], [1, 1, 1])


def test_split_with_two_changes_fails():
    with pytest.raises(MeasureError, match="change 2 times"):
        sampler.split([1.0, 2.0, 3.0, 4.0], [1, 0, 1, 1])


@pytest.mark.parametrize("offsets, decisions", [([1.0, 2.0], [1, 0.5]), ([1.0], [1]), ([], []),
                                                ([1.0, 2.0], [2, 0])])
def test_split_rejects_garbled_decisions(offsets, decisions):
    with pytest.raises(MeasureError):
        sampler.split(offsets, decisions)


def test_split_rejects_mismatched_lengths():
    with pytest.raises(MeasureError):
        sampler.split([1.0, 2.0, 3.0], [1, 0])


# logic levels

def test_logic_level_of_full_swing_and_between():
    assert sampler.logic_level(0.69, 0.7, "bb") == 1
    assert sampler.logic_level(0.01, 0.7, "bb") == 0
    with pytest.raises(MeasureError, match="not a logic level"):
        sampler.logic_level(0.35, 0.7, "bb")


# ring figures

def test_ring_figures_of_a_known_sine():
    frequency, amplitude = 4.0e9, 0.2
    time, signals = ring_like(frequency, 3 * NS, amplitude=amplitude, level=0.21)
    figures = sampler.ring_figures(time, signals, 0.5 * NS)
    assert figures["frequency"] == pytest.approx(frequency, rel=1e-4)
    assert figures["level"] == pytest.approx(0.21, abs=1e-3)
    # differential amplitude 2A, so the slope at the crossing is 2A x 2 pi f
    slope = 2 * amplitude * 2 * np.pi * frequency
    assert figures["slope"] == pytest.approx(slope, rel=1e-3)
    assert figures["mv_per_deg"] == pytest.approx(2 * amplitude * 2 * np.pi / 360 * 1e3, rel=1e-3)


def test_ring_figures_fail_on_a_stopped_ring():
    time = np.arange(0.0, 3 * NS, PS)
    signals = {"ri_p": np.full_like(time, 0.3), "ri_n": np.full_like(time, 0.1)}
    with pytest.raises(MeasureError, match="fewer than three"):
        sampler.ring_figures(time, signals, 0.5 * NS)


def test_crossing_list_tells_rising_from_falling():
    frequency, phase = 4.0e9, 0.3
    time, signals = ring_like(frequency, 1 * NS, phase=phase)
    vi = signals["ri_p"] - signals["ri_n"]
    edges = sampler.crossing_list(time, vi)
    rising = np.array([edge[0] for edge in edges if edge[1] > 0])
    falling = np.array([edge[0] for edge in edges if edge[1] < 0])
    first_rise = (1 - phase / (2 * np.pi)) / frequency
    assert rising == pytest.approx(first_rise + np.arange(len(rising)) / frequency, abs=0.05 * PS)
    assert falling == pytest.approx(first_rise - 0.5 / frequency + np.arange(len(falling)) / frequency,
                                    abs=0.05 * PS)
    assert all(edge[2] > 0 for edge in edges if edge[1] > 0)
    assert all(edge[2] < 0 for edge in edges if edge[1] < 0)


# decisions read from waveforms

def decision_trace(centres, bits, stop, vdd=0.7, frequency=4.0e9):
    time, signals = ring_like(frequency, stop)
    ckl = np.zeros_like(time)
    bb = np.zeros_like(time)
    for centre, bit in zip(centres, bits):
        ckl[time >= centre + 0.5 * NS] = vdd
        ckl[time >= centre + 1.0 * NS] = 0
        bb[time >= centre + 30 * PS] = bit * vdd
    signals.update({"ckl": ckl, "bb": bb, "qpol": np.zeros_like(time)})
    return time, signals


def test_read_decisions_offsets_and_edges():
    frequency = 4.0e9
    period = 1 / frequency
    # picks 3 ps before a rising crossing and 5 ps before a falling one
    centres = [4 * period - 3 * PS, 12.5 * period - 5 * PS]
    time, signals = decision_trace(centres, [1, 0], 4 * NS)
    found = sampler.read_decisions(time, signals, centres, 0.7)
    assert [row["edge"] for row in found] == ["rise", "fall"]
    assert found[0]["offset"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert found[1]["offset"] == pytest.approx(5 * PS, abs=0.05 * PS)
    assert [row["bb"] for row in found] == [1, 0]


def test_read_decisions_fails_without_a_ckl_edge():
    centres = [0.5 * NS]
    time, signals = decision_trace(centres, [1], 1.2 * NS)
    signals["ckl"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="no ckl rise"):
        sampler.read_decisions(time, signals, centres, 0.7)


# kickback

def test_kickback_is_the_largest_shift_whichever_run_is_late():
    frequency = 4.0e9
    time, idle = ring_like(frequency, 3 * NS)
    shift = 0.4 * PS
    late_time, late = ring_like(frequency, 3 * NS, phase=-2 * np.pi * frequency * shift)
    assert sampler.kickback(time, idle, late_time, late, 1 * NS, 2 * NS) == pytest.approx(shift, abs=0.02 * PS)
    assert sampler.kickback(late_time, late, time, idle, 1 * NS, 2 * NS) == pytest.approx(shift, abs=0.02 * PS)


def test_kickback_fails_when_the_runs_do_not_pair():
    frequency = 4.0e9
    time, idle = ring_like(frequency, 3 * NS)
    other_time, other = ring_like(2 * frequency, 3 * NS)
    with pytest.raises(MeasureError):
        sampler.kickback(time, idle, other_time, other, 1 * NS, 2 * NS)


# inputs

def test_code_bits_lsb_first_and_range():
    assert sampler.code_bits(33) == [1, 0, 0, 0, 0, 1]
    assert sampler.code_bits(6) == [0, 1, 1, 0, 0, 0]
    with pytest.raises(ValueError):
        sampler.code_bits(64)


def test_setting_argument():
    assert sampler.parse_setting("4.8e9:2:265") == (4.8e9, (2, 265))
    with pytest.raises(Exception):
        sampler.parse_setting("4.8e9:2")


def test_replay_deck_carries_every_search():
    time, signals = ring_like(4.0e9, 1.1 * NS)
    signals.update({"rq_p": signals["ri_p"], "rq_n": signals["ri_n"]})
    text = sampler.build_replay((time, signals, 0.4 * NS, 0.525 * NS), 2 * NS, 0.2, 0.7,
                                {"rise": 12 * PS, "fall": 12 * PS})
    for name in ("replay_zero_rise_ps", "replay_zero_fall_ps", "t0_code", "resolve_40mv_rise_ps",
                 "resolve_40mv_fall_ps", "replay_errors", "run_done"):
        assert name in text
    for code in sampler.SPLIT_CODES:
        assert f"split_mv_code{code} " in text
    # ngspice reads > as a redirection, so the control block must not use it
    control = text.split(".control")[1]
    assert ">" not in control and "<" not in control
