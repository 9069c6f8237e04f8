import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import prc  # noqa: E402
import ringdeck  # noqa: E402

PERIOD = 208e-12
VDD = 0.7
CLOCK_TO_PULSE = 42e-12
WIDTH = 11e-12


# settled run and plan

def test_the_next_rise_continues_the_settled_run():
    time = np.arange(0, 1.03e-9, 0.5e-12)
    vi = np.sin(2 * np.pi * (time - 30e-12) / PERIOD)
    # rises at 30 ps + n * 208 ps, the last at 862 ps, 168 ps before the end
    assert prc.next_rise(time, vi, PERIOD) == pytest.approx(862e-12 + PERIOD - time[-1], abs=0.05e-12)


def test_a_settled_run_without_a_rise_fails():
    time = np.arange(0, 100e-12, 1e-12)
    with pytest.raises(measure.MeasureError):
        prc.next_rise(time, np.ones_like(time), PERIOD)


def test_the_plan_visits_every_position_once():
    pulses = prc.plan(50e-12, PERIOD)
    phases = ((pulses.centres - 50e-12) / PERIOD) % 1.0
    assert sorted(np.round(phases * prc.POSITIONS - 0.5).astype(int)) == list(range(prc.POSITIONS))
    gaps = np.diff(pulses.centres) / PERIOD
    assert gaps == pytest.approx(np.full(prc.POSITIONS - 1, prc.SPACING_CYCLES
                                         + prc.POSITION_STEP / prc.POSITIONS))
    assert pulses.centres[0] == pytest.approx(50e-12 + (prc.LEAD_CYCLES + 52.5 / 360) * PERIOD)
    assert pulses.pulsed == pytest.approx(pulses.centres - prc.LATENCY_PS * 1e-12)
    assert pulses.blanked - pulses.pulsed == pytest.approx(np.full(prc.POSITIONS, PERIOD))
    assert pulses.stop - pulses.centres[-1] > (prc.SETTLE_CYCLES + prc.COMPARED_CYCLES) * PERIOD


def test_a_step_that_repeats_positions_is_refused():
    with pytest.raises(ValueError):
        prc.plan(0.0, PERIOD, step=4)


# stimulus and decks

def source_points(deck, name):
    """(time, level in volts) of a pwl source of a deck."""
    text = deck[deck.index(f"\n{name} ") + 1:]
    text = text[:text.index(")")].replace("\n+", " ")
    words = text[text.index("pwl(") + 4:].split()
    levels = {"0": 0.0, "{vdd}": VDD}
    return np.array([float(t) for t in words[0::2]]), np.array([levels[v] for v in words[1::2]])


def level_at(deck, name, when):
    times, levels = source_points(deck, name)
    return np.interp(when, times, levels)


@pytest.mark.parametrize("edge, rest", [("rise", 0.0), ("fall", VDD)])
def test_the_clock_makes_the_pulsed_edge_and_skip_blanks_the_other(edge, rest):
    pulses = prc.plan(50e-12, PERIOD)
    deck = prc.stimulus(edge, pulses, PERIOD)
    after = prc.CLOCK_SLEW_PS * 1e-12 + 1e-12
    assert level_at(deck, "vck", pulses.pulsed - 1e-12) == pytest.approx(np.full(24, rest))
    assert level_at(deck, "vck", pulses.pulsed + after) == pytest.approx(np.full(24, VDD - rest))
    assert level_at(deck, "vck", pulses.blanked + after) == pytest.approx(np.full(24, rest))

    # skip low through every pulsed edge, high through every blanked one
    for edges, level in ((pulses.pulsed, 0.0), (pulses.blanked, VDD)):
        for offset in (-0.4 * PERIOD, 0.0, 0.4 * PERIOD):
            assert level_at(deck, "vskip", edges + offset) == pytest.approx(np.full(24, level))
    assert "xslimmer ck 0 skip 0 0 0 inj injb rel relb pick vdd 0 slimmer" in deck


def test_an_unknown_edge_is_refused():
    with pytest.raises(ValueError):
        prc.stimulus("both", prc.plan(0.0, PERIOD), PERIOD)


@pytest.mark.parametrize("edge, level", [("rise", "0"), ("fall", "{vdd}")])
def test_the_rest_deck_holds_the_clock_before_its_pulsed_edge(edge, level):
    deck = prc.rest_deck(edge)
    assert f"\nvck ck_src 0 {level}\n" in deck and "\nvskip skip 0 0\n" in deck
    assert "uic\n" in deck and "write rest.raw" in deck


def settled(band=2, code=172):
    state = {"ri_p": 0.41, "ri_n": 0.01, "xring.vr": 0.45, "vv": 0.49, "inj": 0.0, "rel": 0.0,
             "relb": 0.7, "injb": 0.7}
    return ringdeck.Settled(band, code, 1 / PERIOD, 0.49, 0.45, state, np.zeros(2), {})


def test_the_pulse_deck_starts_from_both_states_without_uic():
    rest = {"inj": 5e-6, "injb": 0.69999, "ck": 1e-6, "xslimmer.en_rise_x": 0.69}
    pulses = prc.plan(50e-12, PERIOD)
    deck = prc.pulse_deck(settled(), rest, "fall", pulses)
    assert deck.startswith("phase response at band 2 code 172, fall clock edge\n")
    assert ".ic v(ri_p)=0.41" in deck and ".ic v(xring.vr)=0.45" in deck
    assert ".ic v(xslimmer.en_rise_x)=0.69" in deck and ".ic v(inj)=5e-06" in deck
    assert ".ic v(inj)=0\n" not in deck and ".ic v(rel)=" not in deck
    assert "vinj " not in deck and "vrel " not in deck
    assert "\nxring inj injb rel relb bt2 run ri_p ri_n " in deck
    assert "xbank" in deck and "xsampler" in deck and "xdiv" in deck
    tran = re.search(r"\ntran 2.5p (\S+)\n", deck)
    assert tran and float(tran.group(1)) == pytest.approx(ringdeck.stop_time(pulses.stop))
    assert "wrdata prc.txt v(ri_p) v(ri_n) v(inj) v(ck)" in deck


# pulses

def clock_and_pulses(time, pulsed, blanked, edge, leaks=(), missing=()):
    high = edge == "rise"
    ck = np.full_like(time, 0.0 if high else VDD)
    inj = np.zeros_like(time)
    for index, (on, off) in enumerate(zip(pulsed, blanked)):
        ck[(time >= on) & (time < off)] = VDD if high else 0.0
        if index not in missing:
            inj += pulse(time, on + CLOCK_TO_PULSE)
        if index in leaks:
            inj += pulse(time, off + CLOCK_TO_PULSE)
    return ck, inj


def pulse(time, centre, ramp=4e-12):
    """A pulse of WIDTH at half swing, with straight edges."""
    return VDD * np.clip((WIDTH / 2 - np.abs(time - centre)) / ramp + 0.5, 0, 1)


@pytest.mark.parametrize("edge", prc.EDGES)
def test_pulses_follow_their_clock_edges(edge):
    time = np.arange(0, 3e-9, 0.25e-12)
    pulsed = np.array([0.3e-9, 1.3e-9, 2.3e-9])
    ck, inj = clock_and_pulses(time, pulsed, pulsed + PERIOD, edge)
    starts, ends = prc.edge_pulses(time, inj, ck, VDD, edge)
    assert (starts + ends) / 2 == pytest.approx(pulsed + CLOCK_TO_PULSE, abs=0.3e-12)
    assert ends - starts == pytest.approx(np.full(3, WIDTH), abs=0.3e-12)
    other = "fall" if edge == "rise" else "rise"
    with pytest.raises(measure.MeasureError):
        prc.edge_pulses(time, inj, ck, VDD, other)


@pytest.mark.parametrize("change", [{"leaks": (1,)}, {"missing": (2,)}])
def test_a_leaked_or_missing_pulse_fails(change):
    time = np.arange(0, 3e-9, 0.25e-12)
    pulsed = np.array([0.3e-9, 1.3e-9, 2.3e-9])
    ck, inj = clock_and_pulses(time, pulsed, pulsed + PERIOD, "rise", **change)
    with pytest.raises(measure.MeasureError):
        prc.edge_pulses(time, inj, ck, VDD, "rise")


def test_a_pulse_that_does_not_end_fails():
    time = np.arange(0, 1e-9, 0.25e-12)
    ck = np.where(time > 0.3e-9, VDD, 0.0)
    inj = np.where(time > 0.35e-9, VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        prc.edge_pulses(time, inj, ck, VDD, "rise")


# shifts

def test_an_earlier_crossing_reads_as_an_advance():
    reference = prc.anchor([100e-12, 100e-12 + PERIOD], PERIOD)
    assert reference == pytest.approx(100e-12 + PERIOD)
    later = 100e-12 + 4 * PERIOD + np.array([-5.2e-12, 2.6e-12])
    assert prc.advance(reference, later, PERIOD) == pytest.approx([9.0, -4.5])


def test_the_anchor_averages_its_crossings_on_the_given_period():
    assert prc.anchor([0.0, PERIOD + 2e-12], PERIOD) == pytest.approx(PERIOD + 1e-12)


def test_a_crossing_a_quarter_cycle_off_fails():
    with pytest.raises(measure.MeasureError):
        prc.advance(0.0, [3 * PERIOD + 0.26 * PERIOD], PERIOD)


def ring_crossings(first, period, stop, kicks, tail=0.0, decay=1.0):
    """Rising and falling crossings of a ring advanced by each (centre, degrees) kick, plus a
    further tail (a share of the kick) reached with a time constant of decay cycles."""
    rises = first + np.arange(int((stop - first) / period) + 1) * period
    falls = rises + period / 2
    result = []
    for times in (rises, falls):
        shifted = times.copy()
        for centre, degrees in kicks:
            late = shifted > centre
            reached = 1 + tail * (1 - np.exp(-(shifted[late] - centre) / (decay * period)))
            shifted[late] -= degrees / 360 * period * reached
        result.append(shifted)
    return result


def pulse_edges(centres):
    centres = np.asarray(centres, dtype=float)
    return centres - WIDTH / 2, centres + WIDTH / 2


def test_shifts_and_positions_of_known_pulses():
    pulses = prc.plan(20e-12, PERIOD)
    kicks = list(zip(pulses.centres, 3.0 * np.sin(np.radians(2 * np.arange(24) * 75 + 40))))
    rises, falls = ring_crossings(20e-12, PERIOD, pulses.stop, kicks)
    rows = prc.pulse_shifts(rises, falls, *pulse_edges(pulses.centres), PERIOD)
    done = 0.0
    for (position, shift, spread, reference), (centre, kick) in zip(rows, kicks):
        planned = 360 * ((centre - 20e-12) / PERIOD % 1)
        assert position == pytest.approx((planned + done) % 360, abs=1e-6)
        assert shift == pytest.approx(kick, abs=1e-9)
        assert spread == pytest.approx(0.0, abs=1e-9)
        assert reference == pytest.approx(0.0, abs=1e-9)
        done += kick


def test_the_shift_and_spread_of_a_slow_tail():
    pulses = prc.plan(20e-12, PERIOD)
    kicks = [(centre, 2.0) for centre in pulses.centres]
    rises, falls = ring_crossings(20e-12, PERIOD, pulses.stop, kicks, tail=-0.5, decay=2.5)
    rows = prc.pulse_shifts(rises, falls, *pulse_edges(pulses.centres), PERIOD)

    # the first pulse against a steady reference: crossings from SETTLE_CYCLES after it
    steady = ring_crossings(20e-12, PERIOD, pulses.stop, [])
    offsets = (np.concatenate(steady) - pulses.centres[0]) / PERIOD
    compared = np.sort(offsets[offsets >= prc.SETTLE_CYCLES])[:2 * prc.COMPARED_CYCLES]
    reached = 2.0 * (1 - 0.5 * (1 - np.exp(-compared / 2.5)))
    assert rows[0][1] == pytest.approx(reached.mean(), abs=1e-6)
    assert rows[0][2] == pytest.approx(np.ptp(reached), abs=1e-6)
    assert rows[0][2] > 0.05
    assert rows[0][3] == pytest.approx(0.0, abs=1e-9)


def test_compared_crossings_that_run_into_the_next_pulse_fail():
    pulses = prc.plan(20e-12, PERIOD, spacing=prc.SETTLE_CYCLES + 1)
    rises, falls = ring_crossings(20e-12, PERIOD, pulses.stop, [])
    with pytest.raises(measure.MeasureError, match="next pulse"):
        prc.pulse_shifts(rises, falls, *pulse_edges(pulses.centres), PERIOD)


def test_a_lead_too_short_for_a_reference_fails():
    pulses = prc.plan(20e-12, PERIOD)
    rises, falls = ring_crossings(pulses.centres[0] - 1.2 * PERIOD, PERIOD, pulses.stop, [])
    with pytest.raises(measure.MeasureError, match="before it"):
        prc.pulse_shifts(rises, falls, *pulse_edges(pulses.centres), PERIOD)


def test_a_run_that_ends_before_the_last_window_fails():
    pulses = prc.plan(20e-12, PERIOD)
    rises, falls = ring_crossings(20e-12, PERIOD, pulses.centres[-1] + 3.5 * PERIOD, [])
    with pytest.raises(measure.MeasureError):
        prc.pulse_shifts(rises, falls, *pulse_edges(pulses.centres), PERIOD)


@pytest.mark.parametrize("decay", [1.0, 2.0])
def test_recovery_of_a_known_tail(decay):
    # a window of four crossings spans 1.5 cycles, so a tail of 2 degrees spreads the window that
    # starts x cycles after the pulse by 2 exp(-x / decay) (1 - exp(-1.5 / decay)) degrees
    pulses = prc.plan(20e-12, PERIOD, spacing=14)
    kicks = [(centre, 1.0) for centre in pulses.centres]
    rises, falls = ring_crossings(20e-12, PERIOD, pulses.stop, kicks, tail=2.0, decay=decay)
    cycles = prc.recovery(rises, falls, *pulse_edges(pulses.centres), PERIOD)
    assert len(cycles) == prc.POSITIONS
    expected = decay * np.log(2.0 * (1 - np.exp(-1.5 / decay)) / prc.SPREAD_DEG)
    assert cycles.min() >= expected - 0.01
    assert cycles.max() <= expected + 0.52


def test_a_ring_still_moving_at_the_next_pulse_has_not_recovered():
    pulses = prc.plan(20e-12, PERIOD)
    kicks = [(centre, 1.0) for centre in pulses.centres]
    rises, falls = ring_crossings(20e-12, PERIOD, pulses.stop, kicks, tail=20.0, decay=4.0)
    with pytest.raises(measure.MeasureError, match="recovered"):
        prc.recovery(rises, falls, *pulse_edges(pulses.centres), PERIOD)


@pytest.mark.parametrize("scale", [1.0003, 0.9996])
def test_the_period_between_pulses_is_read_either_way(scale):
    pulses = prc.plan(20e-12, PERIOD)
    kicks = [(centre, 2.5) for centre in pulses.centres]
    rises, falls = ring_crossings(20e-12, PERIOD * scale, pulses.stop, kicks)
    found = prc.run_period(rises, falls, *pulse_edges(pulses.centres), PERIOD)
    assert found == pytest.approx(PERIOD * scale, rel=2e-6)


def test_no_stretch_between_pulses_fails():
    with pytest.raises(measure.MeasureError):
        prc.run_period([1e-10], [2e-10], [5e-10], [5.1e-10], PERIOD)


@pytest.mark.parametrize("fall_delay, degrees", [(0.5, 180.0), (0.47, 169.2), (0.53, 190.8)])
def test_the_falling_crossing_phase(fall_delay, degrees):
    rises = 20e-12 + np.arange(4) * PERIOD
    assert prc.fall_phase(rises, rises + fall_delay * PERIOD, 1e-9, PERIOD) == pytest.approx(degrees)


def test_no_free_running_crossings_fail():
    with pytest.raises(measure.MeasureError):
        prc.fall_phase([3e-10], [4e-10], 2e-10, PERIOD)


# whole runs

PLANNED = (52.5 + np.arange(24) * 75.0) % 360

def write_run(path, edge, kicks=None, tail=0.0, decay=1.0, leaks=(), jump=0.0, step=1e-12):
    """A prc.txt file of a ring at PERIOD with a pulse of the plan on every pulsed clock edge,
    its phase moved by jump degrees three quarters of a cycle after its first rising crossing."""
    first = 20e-12
    pulses = prc.plan(first, PERIOD)
    if kicks is None:
        kicks = 2.0 * np.sin(np.radians(2 * (PLANNED - 10)))
    time = np.arange(step, pulses.stop, step)
    phase = 2 * np.pi * (time - first) / PERIOD + np.radians(jump) * (time > first + 0.75 * PERIOD)
    for centre, kick in zip(pulses.centres, kicks):
        reached = np.clip((time - centre + WIDTH / 2) / WIDTH, 0, 1)
        late = np.clip((time - centre) / (decay * PERIOD), 0, None)
        phase += np.radians(kick) * (reached + tail * (1 - np.exp(-late)))
    vi = 0.2 * np.sin(phase)
    pulsed = pulses.centres - CLOCK_TO_PULSE
    ck, inj = clock_and_pulses(time, pulsed, pulsed + PERIOD, edge, leaks=leaks)
    rows = ["time v(ri_p) v(ri_n) v(inj) v(ck)"]
    rows += [f"{t:.6e} {0.25 + v / 2:.7f} {0.25 - v / 2:.7f} {i:.2f} {c:.2f}"
             for t, v, i, c in zip(time, vi, inj, ck)]
    path.write_text("\n".join(rows) + "\n")
    return kicks


@pytest.mark.parametrize("edge", prc.EDGES)
def test_a_known_run_reduces_to_its_curve(tmp_path, edge):
    kicks = write_run(tmp_path / "prc.txt", edge)
    curve, spreads, cycles, fall, f_run = prc.reduce_run(tmp_path / "prc.txt", VDD, edge, PERIOD)
    assert len(curve) == 24
    assert [row[0] for row in curve] == sorted(row[0] for row in curve)
    expected = sorted(zip((PLANNED + np.cumsum(kicks) - kicks) % 360, kicks))
    for (position, shift, width), (planned, kick) in zip(curve, expected):
        assert position == pytest.approx(planned, abs=0.01)
        assert shift == pytest.approx(kick, abs=0.005)
        assert width == pytest.approx(WIDTH, abs=0.05e-12)
    assert spreads.max() < 0.05
    assert fall == pytest.approx(180.0, abs=0.05)
    assert f_run == pytest.approx(1 / PERIOD, rel=1e-5)
    assert cycles.max() < 1.0


def test_a_run_whose_pulses_have_not_recovered_fails(tmp_path):
    write_run(tmp_path / "prc.txt", "rise", kicks=np.full(24, 2.0), tail=-1.5, decay=3.0)
    with pytest.raises(measure.MeasureError, match="spread"):
        prc.reduce_run(tmp_path / "prc.txt", VDD, "rise", PERIOD)


def test_a_run_with_a_leaked_pulse_fails(tmp_path):
    write_run(tmp_path / "prc.txt", "fall", leaks=(7,))
    with pytest.raises(measure.MeasureError, match="skip"):
        prc.reduce_run(tmp_path / "prc.txt", VDD, "fall", PERIOD)


@pytest.mark.parametrize("scale", [1.001, 0.999])
def test_a_run_against_the_wrong_period_fails(tmp_path, scale):
    write_run(tmp_path / "prc.txt", "rise")
    with pytest.raises(measure.MeasureError, match="spread"):
        prc.reduce_run(tmp_path / "prc.txt", VDD, "rise", PERIOD * scale)


def test_a_ring_that_jumps_before_the_first_pulse_fails(tmp_path):
    write_run(tmp_path / "prc.txt", "rise", jump=0.4)
    with pytest.raises(measure.MeasureError, match="before it"):
        prc.reduce_run(tmp_path / "prc.txt", VDD, "rise", PERIOD)


def test_a_run_with_too_few_pulses_fails(tmp_path):
    write_run(tmp_path / "prc.txt", "rise")
    with pytest.raises(measure.MeasureError, match="expected 25"):
        prc.reduce_run(tmp_path / "prc.txt", VDD, "rise", PERIOD, count=25)


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        prc.reduce_run(tmp_path / "prc.txt", VDD, "rise", PERIOD)
    (tmp_path / "prc.txt").write_text("time v(ri_p) v(ri_n) v(inj) v(ck)\n0 0.1 0.3 0 x\n"
                                      "1e-12 0.1 0.3 0 0\n")
    with pytest.raises(measure.MeasureError):
        prc.reduce_run(tmp_path / "prc.txt", VDD, "rise", PERIOD)


# benches' entry

class Ring:
    def __init__(self, workdir):
        self.workdir = workdir
        self.corner = "tt"
        self.runs = []

    def run(self, band, code, strict=False):
        assert strict, "the pulse runs continue the ring, so its run must be strict"
        self.runs.append((band, code))
        return settled(band, code)


def response(edge, frequency, shifts):
    positions = np.arange(len(shifts)) * 360.0 / len(shifts) + 7.5
    points = [(p, s, 11e-12) for p, s in zip(positions, shifts)]
    return prc.Response(2, 172, edge, frequency, 0.49, frequency, 180.0, points,
                        np.full(len(shifts), 0.1), np.full(len(shifts), 2.0))


def sine(amplitude):
    return -amplitude * np.sin(np.radians(2 * (np.arange(24) * 15.0 + 7.5 - 10)))


def test_curves_run_every_setting_first_and_write_every_table(tmp_path, monkeypatch):
    ring = Ring(tmp_path)
    made = []

    def measured(folder, ring_, band, code, edge, spacing, step_ps):
        made.append((band, code, edge))
        return response(edge, 4.8e9, sine(2.0))

    monkeypatch.setattr(prc, "measure_response", measured)
    found = prc.curves(ring, {"4g8": (2, 172), "3g2": (4, 300)}, jobs=1)
    assert ring.runs == [(2, 172), (4, 300)]
    assert sorted(made) == [(2, 172, "fall"), (2, 172, "rise"), (4, 300, "fall"), (4, 300, "rise")]
    assert sorted(found) == sorted((name, edge) for name in ("4g8", "3g2") for edge in prc.EDGES)
    for name in ("4g8", "3g2"):
        for edge in prc.EDGES:
            assert len(prc.read_table(tmp_path / f"{name}_{edge}" / "prc_table.txt")) == 24


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("amplitudes", [(2.0, 3.0, 1.5, 2.5), (3.0, 2.0, 2.5, 1.5)])
def test_the_lock_range_is_the_least_over_edges_and_frequencies(amplitudes):
    keys = [("4g8", "rise"), ("4g8", "fall"), ("3g2", "rise"), ("3g2", "fall")]
    frequencies = {"4g8": 4.8e9, "3g2": 3.2e9}
    responses = {(name, edge): response(edge, frequencies[name], sine(amplitude))
                 for (name, edge), amplitude in zip(keys, amplitudes)}
    found = figures(prc.report(responses))
    span = {key: np.ptp(sine(amplitude)) for key, amplitude in zip(keys, amplitudes)}
    assert found["lock_range_4g8_mhz"] == pytest.approx(
        4.8e3 * min(span[keys[0]], span[keys[1]]) / 360, abs=0.01)
    assert found["lock_range_3g2_mhz"] == pytest.approx(
        3.2e3 * min(span[keys[2]], span[keys[3]]) / 360, abs=0.01)
    assert found["lock_range_mhz"] == pytest.approx(
        min(found["lock_range_4g8_mhz"], found["lock_range_3g2_mhz"]))
    assert found["zero_4g8_rise_at_rising_deg"] == pytest.approx(10.0, abs=0.5)
    assert found["zero_4g8_rise_at_falling_deg"] == pytest.approx(10.0, abs=0.5)
    assert found["slope_4g8_rise_at_rising"] < 0
    assert found["zeros_3g2_fall"] == 4
    assert found["prc_3g2_fall_23"] == pytest.approx(sine(amplitudes[3])[23], abs=1e-4)
    assert found["pulse_width_4g8_fall_ps"] == pytest.approx(11.0)
    assert found["recovery_max_4g8_rise_cycles"] == pytest.approx(2.0)


def test_a_report_without_every_response_fails():
    with pytest.raises(measure.MeasureError):
        prc.report({})
    responses = {(name, edge): response(edge, 4.8e9, sine(2.0))
                 for name in prc.FREQUENCIES for edge in prc.EDGES}
    del responses[("3g2", "fall")]
    with pytest.raises(measure.MeasureError, match="3g2_fall"):
        prc.report(responses)


# lock range, zeros and tables

def test_lock_range_is_the_span_of_the_shifts():
    assert prc.lock_range(4.8e9, [-2.25, 0.5, 2.25]) == pytest.approx(60e6)


@pytest.mark.parametrize("shifts", [[-1.0, 3.5, 0.0], [3.5, 0.0, -1.0]])
def test_lock_range_takes_the_extremes_in_either_order(shifts):
    assert prc.lock_range(3.6e9, shifts) == pytest.approx(45e6)


@pytest.mark.parametrize("shifts", [[1.0, 2.0], [1.0, float("nan"), 2.0]])
def test_lock_range_of_too_few_or_nan_shifts_fails(shifts):
    with pytest.raises(measure.MeasureError):
        prc.lock_range(4.8e9, shifts)


def sampled(response, count=24):
    positions = np.arange(count) * 360.0 / count + 3.0
    return positions, response(positions)


def test_zero_and_slope_of_a_known_response():
    # falling zeros at 10 and 190 degrees, slope -0.05 degree per degree
    positions, shifts = sampled(lambda x: -0.05 * 180 / (2 * np.pi) * np.sin(np.radians(2 * (x - 10))))
    zero, slope = prc.stable_zero(positions, shifts, 0.0)
    assert zero == pytest.approx(10.0, abs=0.3)
    assert slope == pytest.approx(-0.05, rel=0.05)
    zero, _ = prc.stable_zero(positions, shifts, 180.0)
    assert zero == pytest.approx(190.0, abs=0.3)
    assert prc.zero_count(shifts) == 4


def test_a_swapped_sign_moves_the_zero_a_quarter_cycle():
    positions, shifts = sampled(lambda x: 2.0 * np.sin(np.radians(2 * (x - 10))))
    zero, slope = prc.stable_zero(positions, shifts, 0.0)
    assert zero == pytest.approx(280.0, abs=0.5)
    assert slope < 0


def test_a_response_without_a_falling_zero_fails():
    positions = np.arange(24) * 15.0
    with pytest.raises(measure.MeasureError):
        prc.stable_zero(positions, np.ones(24), 0.0)


TABLE = "position_deg shift_deg pulse_ps\n" + "".join(
    f"{15.0 * k + 3:.2f} {4 * np.sin(np.radians(2 * (15.0 * k + 3))):.4f} 21.50\n" for k in range(24))


def test_a_table_reads_back_in_seconds(tmp_path):
    (tmp_path / "prc_table.txt").write_text(TABLE)
    curve = prc.read_table(tmp_path / "prc_table.txt")
    assert len(curve) == 24
    assert curve[1][0] == pytest.approx(18.0)
    assert curve[1][1] == pytest.approx(4 * np.sin(np.radians(36)), abs=1e-4)
    assert curve[1][2] == pytest.approx(21.5e-12)


@pytest.mark.parametrize("text", [
    "",
    TABLE.replace("position_deg", "position"),
    TABLE.replace("21.50\n", "x\n", 1),
    TABLE.replace(" 21.50\n", "\n", 1),
    TABLE.replace("21.50\n", "nan\n", 1),
    "\n".join(TABLE.splitlines()[:3]) + "\n",
])
def test_a_garbled_table_fails(tmp_path, text):
    (tmp_path / "prc_table.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        prc.read_table(tmp_path / "prc_table.txt")


def test_plotting_a_folder_without_tables_fails(tmp_path):
    for name in prc.FREQUENCIES:
        for edge in prc.EDGES:
            (tmp_path / "tt" / f"{name}_{edge}").mkdir(parents=True)
            (tmp_path / "tt" / f"{name}_{edge}" / "prc_table.txt").write_text(TABLE)
    prc.plot_corners([("tt", tmp_path / "tt")], tmp_path / "tt.png")
    assert (tmp_path / "tt.png").stat().st_size > 0
    with pytest.raises(measure.MeasureError):
        prc.plot_corners([("tt", tmp_path / "tt"), ("ss", tmp_path / "ss")], tmp_path / "both.png")
    assert not (tmp_path / "both.png").exists()


@pytest.mark.parametrize("argv", [["--compare", "tt=build"], ["--compare", "tt", "--plot", "x.png"],
                                  ["--compare", "=build", "--plot", "x.png"],
                                  ["--setting", "4g8:2"], ["--setting", "4g8:2:600"],
                                  ["--spacing", str(prc.SETTLE_CYCLES)]])
def test_bad_options_are_refused(argv, tmp_path):
    assert prc.main(argv + ["--dir", str(tmp_path)]) == 2
    assert not (tmp_path / "ring").exists()


def test_a_written_table_reads_back(tmp_path):
    curve = [(15.0 * k, 1.25 - k, (10.0 + k) * 1e-12) for k in range(4)]
    path = prc.write_table(tmp_path / "prc_table.txt", curve)
    assert path.read_text().splitlines()[:2] == ["position_deg shift_deg pulse_ps", "0.00 1.2500 10.00"]
    rows = prc.read_table(path)
    assert [row[1] for row in rows] == pytest.approx([1.25, 0.25, -0.75, -1.75])
