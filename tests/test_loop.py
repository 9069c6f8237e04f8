import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
VDD = 0.7
FORWARDED = 2.4e9


def write_run(path, stop, phase_deg, codes, first_pulse=0.3 * NS):
    """A loop run with a known output phase (degrees against time), dac code steps and 10 ps
    injection pulses every half period from first_pulse."""
    time = np.arange(0, stop, 1e-12)
    ring = 2 * FORWARDED
    reference = np.sin(2 * np.pi * FORWARDED * time)
    output = np.sin(2 * np.pi * ring * time - np.radians(phase_deg(time)))
    since = time - first_pulse
    inj = VDD * ((since > -5e-12) & ((since + 5e-12) % (0.5 / FORWARDED) < 10e-12))
    columns = {"ip": VDD / 2 * (1 + output), "in": VDD / 2 * (1 - output),
               "ckin_p": 0.35 + 0.075 * reference, "ckin_n": 0.35 - 0.075 * reference,
               "xdut.inj": inj, "locked": np.zeros_like(time)}
    code = np.full(time.shape, codes[0][1])
    for at, value in codes:
        code[time >= at] = value
    for i in range(15):
        columns[f"dac_u{i}"] = VDD * ((code >> 5) > i)
    for i in range(5):
        columns[f"dac_b{i}"] = VDD * ((code >> i) & 1)
    header = "time " + " ".join(columns)
    np.savetxt(path, np.column_stack([time, *columns.values()]), header=header, comments=" ",
               fmt="%.9e")
    return path


def test_code_lines_decode_both_ways():
    unary, binary = loop.ringdeck.code_lines(356)
    assert unary == [1] * 11 + [0] * 4
    assert binary == [0, 0, 1, 0, 0]
    data = {f"dac_u{i}": np.array([VDD * bit]) for i, bit in enumerate(unary)}
    data.update({f"dac_b{i}": np.array([VDD * bit]) for i, bit in enumerate(binary)})
    assert loop.dac_code(data, VDD)[0] == 356


@pytest.mark.parametrize("start, tau", [(90.0, 4 * NS), (-60.0, 6 * NS)])
def test_lock_time_of_an_exponential_approach(tmp_path, start, tau):
    final = 20.0
    path = write_run(tmp_path / "run.txt", 80 * NS,
                     lambda t: final + (start - final) * np.exp(-t / tau), [(0.0, 300)])
    figures, _ = loop.evaluate(path, VDD)
    expected = tau * np.log(abs(start - final) / 5.0) / NS
    assert figures["lock_ns"] == pytest.approx(expected, abs=0.25)
    # read on the first ring cycles, so slightly decayed, with its sign
    assert 0.85 < figures["initial_error_deg"] / (start - final) <= 1.0
    assert figures["slipped"] == 0
    assert figures["code_moving"] == 0


@pytest.mark.parametrize("pulse", [0.3 * NS, 2.05 * NS])
@pytest.mark.parametrize("start", [70.0, -55.0])
def test_initial_error_is_read_before_the_first_pulse(tmp_path, pulse, start):
    # the phase holds until the first pulse and then relocks fast, so an edge read after the
    # pulse, as the second output edge at 0.3 ns, is some 10 degrees short
    final, tau = 15.0, 1 * NS
    phase = lambda t: final + (start - final) * np.exp(-np.clip(t - pulse, 0, None) / tau)
    path = write_run(tmp_path / "run.txt", 60 * NS, phase, [(0.0, 300)], first_pulse=pulse)
    figures, _ = loop.evaluate(path, VDD)
    assert figures["initial_error_deg"] == pytest.approx(start - final, abs=0.5)
    assert figures["final_phase_deg"] == pytest.approx(final, abs=0.5)


def test_initial_error_before_the_first_crossing_uses_the_crossings_continued_back():
    half = 0.5 / FORWARDED
    reference = 1 * NS + half * np.arange(10)
    # an output edge 30 degrees into the half period before the first crossing
    edges = np.array([1 * NS - half + 30 / 360 * half, 1 * NS + 60 / 360 * half])
    assert loop.error_before(edges, reference, 1 * NS + 20 * PS, -20.0) == pytest.approx(50.0)
    assert loop.error_before(edges, reference, 2 * NS, -20.0) == pytest.approx(80.0)
    with pytest.raises(MeasureError):
        loop.error_before(edges, reference, 0.5 * NS, -20.0)
    with pytest.raises(MeasureError):
        loop.error_before(edges, reference[:2], 2 * NS, -20.0)


def test_a_run_without_pulses_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", 40 * NS, lambda t: 10 + 0 * t, [(0.0, 300)],
                     first_pulse=50 * NS)
    with pytest.raises(MeasureError):
        loop.evaluate(path, VDD)


def test_late_code_step_counts_as_moving(tmp_path):
    path = write_run(tmp_path / "run.txt", 60 * NS, lambda t: 10 + 0 * t,
                     [(0.0, 300), (50 * NS, 301)])
    figures, _ = loop.evaluate(path, VDD)
    assert figures["code_moving"] == 1
    assert figures["code_start"] == 300
    assert figures["code_end"] == 301
    assert figures["code_last_change_ns"] == pytest.approx(50, abs=0.01)


def test_early_code_step_is_not_moving(tmp_path):
    path = write_run(tmp_path / "run.txt", 60 * NS, lambda t: 10 + 0 * t,
                     [(0.0, 301), (20 * NS, 300)])
    figures, _ = loop.evaluate(path, VDD)
    assert figures["code_moving"] == 0
    assert figures["code_end"] == 300


def test_a_slip_is_reported(tmp_path):
    path = write_run(tmp_path / "run.txt", 60 * NS,
                     lambda t: 400 * np.clip(t / (20 * NS), 0, 1), [(0.0, 300)])
    figures, _ = loop.evaluate(path, VDD)
    assert figures["slipped"] == 1


def test_a_missing_vector_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time ip in\n 0 0 0.7\n 1e-12 0.1 0.6\n 2e-12 0.2 0.5\n")
    with pytest.raises(MeasureError):
        loop.evaluate(path, VDD)


def test_a_run_that_never_settles_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", 40 * NS, lambda t: 40 * np.sin(t / NS),
                     [(0.0, 300)])
    with pytest.raises(MeasureError):
        loop.evaluate(path, VDD)


PS = 1e-12


@pytest.mark.parametrize("latency", [60 * PS, 150 * PS])
def test_clock_start_puts_the_first_pulse_45_degrees_before_a_rising_crossing(latency):
    period = 208.3 * PS
    crossings = 0.41e-9 + period * np.arange(3)
    start, found = loop.plan_clock_start(crossings, latency, 800 * PS)
    assert found == pytest.approx(period)
    assert 800 * PS <= start < 800 * PS + period
    pulse = start + latency
    following = crossings[0] + period * np.ceil((pulse - crossings[0]) / period)
    # the next rising crossing comes an eighth of a cycle after the pulse, not seven eighths
    assert following - pulse == pytest.approx(period / 8, abs=0.01 * PS)


def start_up_pulses(early):
    """Clock crossings from 1 ns and pulses 120 ps after them, the rising edges' early by a
    share of early that halves every pulse and the falling edges' as late."""
    half = 0.5 / FORWARDED
    crossings = 1 * NS + half * np.arange(16)
    sign = np.where(np.arange(16) % 2 == 0, -1.0, 1.0)
    centres = crossings + 120 * PS + sign * early * 0.5 ** np.arange(16)
    time = np.arange(0, 9 * NS, 0.2 * PS)
    clock = np.where(((time - 1 * NS) // half) % 2 == 0, 1.0, -1.0)
    clock[time < 1 * NS] = -1.0
    inj = np.zeros_like(time)
    for centre in centres:
        inj[np.abs(time - centre) < 5 * PS] = VDD
    return time, clock, inj, crossings


@pytest.mark.parametrize("early", [40 * PS, -40 * PS])
def test_settled_latency_is_the_mean_of_both_edges_from_the_edge_start(early):
    time, clock, inj, crossings = start_up_pulses(early)
    found = loop.settled_latency(time, inj, clock, 1 * NS + 1.5 * PS, VDD)
    # the first four pulses after the time are off by -40, +20, -10 and +5 ps, their mean by -6.25
    assert found == pytest.approx(120 * PS - 6.25 * PS * np.sign(early) + loop.CLOCK_EDGE / 2,
                                  abs=0.3 * PS)
    settled = loop.settled_latency(time, inj, clock, 3 * NS, VDD)
    assert settled == pytest.approx(120 * PS + loop.CLOCK_EDGE / 2, abs=0.3 * PS)


def test_settled_latency_refuses_an_odd_count_or_too_few_pulses():
    time, clock, inj, _ = start_up_pulses(40 * PS)
    with pytest.raises(ValueError):
        loop.settled_latency(time, inj, clock, 3 * NS, VDD, count=3)
    with pytest.raises(MeasureError):
        loop.settled_latency(time, inj, clock, 4.2 * NS, VDD)


def test_clock_start_needs_three_crossings():
    with pytest.raises(MeasureError):
        loop.plan_clock_start([0.4e-9, 0.6e-9], 60 * PS, 800 * PS)


def test_first_pulse_is_the_centre_of_the_first_whole_pulse_after_the_time():
    time = np.arange(0, 400 * PS, 0.1 * PS)
    inj = np.zeros_like(time)
    inj[(time > 50 * PS) & (time < 60 * PS)] = VDD
    inj[(time > 210 * PS) & (time < 222 * PS)] = VDD
    assert loop.first_pulse(time, inj, 100 * PS, VDD) == pytest.approx(216 * PS, abs=0.1 * PS)
    assert loop.first_pulse(time, inj, 0.0, VDD) == pytest.approx(55 * PS, abs=0.1 * PS)
    with pytest.raises(MeasureError):
        loop.first_pulse(time, inj, 300 * PS, VDD)


def test_subckt_ports_join_continuation_lines_and_drop_parameters(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(".subckt other a b\n.ends\n.subckt top a b\n+ c vss w=2\nx1 a b other\n.ends\n")
    assert loop.subckt_ports(path, "top") == ["a", "b", "c", "vss"]
    with pytest.raises(Exception):
        loop.subckt_ports(path, "missing")


def test_instance_nodes_ground_vss_and_the_register_port():
    nodes = loop.instance_nodes(["ckl", "reg_addr0", "reg_we", "standby", "run", "vss"])
    assert nodes == "ckl 0 0 0 run 0"


def instance_line(deck, name):
    """Nodes of one instance line of a deck, continuation lines joined, the cell name dropped."""
    lines = deck.replace("\n+", " ").splitlines()
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"{len(found)} lines of {name}"
    return found[0][1:-1]


def test_the_loop_deck_joins_the_analog_top_and_the_logic_glue_by_name():
    import logic_glue
    deck = loop.loop_deck(85.0, 100.0, "", (0.49, 0.44))
    analog = instance_line(deck, "xdut")
    logic = instance_line(deck, "xlogic")
    assert analog == loop.instance_nodes(
        loop.subckt_ports(loop.ROOT / "spice" / "suwquad_analog.sp", "suwquad_analog")).split()

    inputs, vectors = logic_glue.vectors(logic_glue.WRAPPER.read_text())
    outputs = [bit for _, bits in vectors for bit in bits]
    assert logic == loop.instance_nodes(inputs + outputs + ["vdd", "vss"]).split()

    # every logic output but the status pins and the register port's read data drives a port
    # of the analog top, and every port of the analog top that is not a pin of suwquad is a
    # node of the logic
    status = {"locked", "cal_fail", "clock_lost"} | {f"reg_rdata{i}" for i in range(8)}
    pins = {"ckin_p", "ckin_n", "ip", "in", "qp", "qn", "vdd", "0"}
    assert sorted(set(outputs) - status - set(analog)) == []
    assert sorted(set(analog) - pins - set(logic)) == []
    for name in ("det_sel2", "chop", "skew5", "duty_ip0", "duty_in4", "duty_qp2", "duty_qn4"):
        assert name in analog and name in logic


def test_bus_value_reads_bit_zero_first():
    data = {"delay0": np.array([VDD, 0.0]), "delay1": np.array([VDD, 0.0]),
            "delay2": np.array([0.0, VDD])}
    assert list(loop.bus_value(data, "delay", 3, VDD)) == [3, 4]


# steps of the forwarded clock

import step_response  # noqa: E402

PERIOD = 1 / FORWARDED
DELAY = loop.PHASE_STEP_SHARE * PERIOD
NO_GATING = np.array([])


def test_clock_edges_delay_every_edge_after_the_phase_step_and_scale_after_the_frequency_step():
    times, rising = step_response.clock_edges(1 * NS, 30 * NS, PERIOD, 0.5, 10 * NS, DELAY,
                                              20 * NS, -0.002)
    assert rising[0] and not rising[1] and rising[2]
    nominal = 1 * NS + 0.5 * PERIOD * np.arange(len(times))
    early = nominal < 10 * NS
    assert np.allclose(times[early], nominal[early], atol=1e-15)
    middle = (nominal >= 10 * NS) & (nominal < 20 * NS)
    assert np.allclose(times[middle] - nominal[middle], DELAY, atol=1e-15)
    spacing = np.diff(times)
    assert spacing[-1] == pytest.approx(0.5 * PERIOD * 0.998, rel=1e-9)
    assert spacing[np.flatnonzero(middle)[-1] - 5] == pytest.approx(0.5 * PERIOD, rel=1e-9)


def test_clock_edges_refuse_a_step_that_would_swallow_an_edge():
    with pytest.raises(ValueError):
        step_response.clock_edges(0, 10 * NS, PERIOD, 0.5, 5 * NS, PERIOD / 3, None, 0.0)


def test_pwl_ramps_each_edge_and_refuses_overlaps():
    points = step_response.pwl_points([1 * NS, 1.2 * NS], [True, False], 0.275, 0.425, 40 * PS)
    assert points == [(0.0, 0.275), (1 * NS, 0.275), (1 * NS + 40 * PS, 0.425),
                      (1.2 * NS, 0.425), (1.2 * NS + 40 * PS, 0.275)]
    with pytest.raises(ValueError):
        step_response.pwl_points([1 * NS, 1.02 * NS], [True, False], 0.275, 0.425, 40 * PS)


def stepped_run(tau, shift_deg, settle_tau=2 * NS, offset_deg=-110.0, stop_ns=loop.STOP_NS):
    """Output edges that relock with tau after the phase step and move by shift_deg after the
    frequency step, against the bench's own stepped clock."""
    steps = (loop.PHASE_STEP_NS, loop.FREQUENCY_STEP_NS)
    times, _ = loop.clock_edges(stop_ns + 1, 933.0, steps=steps)
    crossings = times + loop.CLOCK_EDGE / 2
    first = crossings[crossings > steps[0] * NS + 30 * PS][0]
    half = PERIOD / 2
    delay = (offset_deg % 360) / 360 * half
    since = np.clip(crossings + delay - first, 0, None)
    lag = np.where(crossings >= first, -DELAY * np.exp(-since / tau), 0.0)
    since = np.clip(crossings + delay - steps[1] * NS, 0, None)
    lag += np.where(crossings >= steps[1] * NS,
                    shift_deg / 360 * half * (1 - np.exp(-since / settle_tau)), 0.0)
    edges = crossings + delay + lag
    return edges[edges < stop_ns * NS], crossings, steps


@pytest.mark.parametrize("tau, shift", [(3 * NS, 12.0), (1.5 * NS, -20.0)])
def test_step_figures_of_a_known_relock_and_static_shift(tau, shift):
    edges, crossings, steps = stepped_run(tau, shift)
    figures = loop.step_figures(edges, crossings, steps, loop.STOP_NS, NO_GATING)
    assert figures["tau_ns"] == pytest.approx(tau / NS, rel=0.05)
    assert figures["t63_ns"] == pytest.approx(tau / NS, rel=0.08)
    assert figures["overshoot_pct"] < 1.0
    # a fixed delay of 250 degrees reads as 0.2% more of the shorter period
    fixed = 250.0 * (1 / (1 + loop.PERIOD_CHANGE) - 1)
    assert figures["shift_deg"] == pytest.approx(shift + fixed, abs=0.05)
    # settles into 20% of the change after ln 5 time constants
    assert figures["settle_ns"] == pytest.approx(2 * np.log(5), abs=0.3)


def test_gating_ripple_does_not_hide_the_settling():
    edges, crossings, steps = stepped_run(3 * NS, 12.0)
    # pull-in gating: the ring drifts 6 degrees during each blank and relocks between them
    gating = 8 * PERIOD
    after = edges >= steps[1] * NS
    saw = 6.0 * np.abs(((edges - steps[1] * NS) / gating) % 1 - 0.5)
    edges = edges + np.where(after, (saw - 1.5) / 360 * PERIOD / 2, 0.0)
    figures = loop.step_figures(edges, crossings, steps, loop.STOP_NS, NO_GATING)
    fixed = 250.0 * (1 / (1 + loop.PERIOD_CHANGE) - 1)
    assert figures["shift_deg"] == pytest.approx(12.0 + fixed, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(2 * np.log(5), abs=0.4)


def test_running_mean_over_whole_periods_removes_a_ripple():
    t = np.arange(0, 20 * NS, 0.1 * NS)
    values = 3.0 + np.sin(2 * np.pi * t / (2 * NS))
    kept, mean = step_response.running_mean(t, values, 2 * NS)
    assert kept[0] >= 1 * NS and kept[-1] <= 19 * NS
    # one sample more or less at the window's ends leaves a twentieth of the ripple
    assert np.allclose(mean, 3.0, atol=0.06)
    assert np.ptp(values) == pytest.approx(2.0, abs=0.01)


def test_phase_step_reads_overshoot():
    t = np.arange(0, 40 * NS, 0.2 * NS)
    at, tau = 20 * NS, 2 * NS
    after = np.clip(t - at, 0, None)
    remaining = np.where(t >= at, np.exp(-after / tau) * np.cos(after / tau), 0.0)
    phase = 30.0 - 45.0 * remaining
    figures = step_response.phase_step(t, phase, at, at, 38 * NS, -45.0, 5 * NS)
    expected = 100 * np.max(-np.exp(-after / tau) * np.cos(after / tau))
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.5)
    assert figures["overshoot_pct"] > 1.0


def test_phase_step_with_the_wrong_sign_or_no_relock_fails():
    edges, crossings, steps = stepped_run(3 * NS, 12.0)
    times, phase = loop.output_phase(edges, crossings)
    first = crossings[crossings > steps[0] * NS + 30 * PS][0]
    window = loop.WINDOW_CYCLES * PERIOD
    with pytest.raises(MeasureError):
        step_response.phase_step(times, phase, first - PERIOD / 2, first, steps[1] * NS, 45.0,
                                 window)
    edges, crossings, steps = stepped_run(30 * NS, 12.0)
    with pytest.raises(MeasureError):
        loop.step_figures(edges, crossings, steps, loop.STOP_NS, NO_GATING)


def test_step_figures_without_edges_after_a_step_fail():
    edges, crossings, steps = stepped_run(3 * NS, 12.0)
    with pytest.raises(MeasureError):
        loop.step_figures(edges[edges < (steps[0] + 4) * NS], crossings, steps, loop.STOP_NS,
                          NO_GATING)
    with pytest.raises(MeasureError):
        loop.step_figures(edges, crossings[crossings < (steps[0] - 1) * NS], steps, loop.STOP_NS,
                          NO_GATING)


def test_frequency_step_that_has_not_settled_fails():
    stop_ns = loop.FREQUENCY_STEP_NS + 20.0
    edges, crossings, steps = stepped_run(3 * NS, 12.0, settle_tau=30 * NS, stop_ns=stop_ns)
    with pytest.raises(MeasureError):
        loop.step_figures(edges, crossings, steps, stop_ns, NO_GATING)


def gated_run(tau, shift, period, stop_ns=loop.STOP_NS, settle_tau=2 * NS, first=1.37 * NS):
    """A stepped run whose phase also jumps by 5 degrees at each gating and drifts back over
    2 ns, the gatings starting every period from an odd time."""
    edges, crossings, steps = stepped_run(tau, shift, settle_tau=settle_tau, stop_ns=stop_ns)
    starts = np.arange(first, stop_ns * NS, period)
    k = np.searchsorted(starts, edges, side="right") - 1
    since = np.where(k >= 0, edges - starts[np.maximum(k, 0)], np.inf)
    bump = 5.0 * np.clip(1 - since / (2 * NS), 0, 1)
    return edges + bump / 360 * PERIOD / 2, crossings, steps, starts


def smoothed_settle(settle_tau, span, share=0.2):
    """Settle time of an exponential approach seen through a running mean over span."""
    return span / 2 + settle_tau * np.log(settle_tau * (1 - np.exp(-span / settle_tau))
                                          / (share * span))


# the logic paces gating in whole forwarded cycles
@pytest.mark.parametrize("tau, shift, period", [(3 * NS, 12.0, 15 * PERIOD),
                                                (1.5 * NS, -20.0, 11 * PERIOD)])
def test_gating_bumps_at_an_unknown_period_leave_the_step_figures(tau, shift, period):
    edges, crossings, steps, starts = gated_run(tau, shift, period)
    figures = loop.step_figures(edges, crossings, steps, loop.STOP_NS, starts)
    assert figures["gating_period_ns"] == pytest.approx(period / NS, rel=1e-6)
    assert figures["tau_ns"] == pytest.approx(tau / NS, rel=0.05)
    fixed = 250.0 * (1 / (1 + loop.PERIOD_CHANGE) - 1)
    assert figures["shift_deg"] == pytest.approx(shift + fixed, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(smoothed_settle(2 * NS, period) / NS, abs=0.3)


def test_gating_bumps_fail_the_settle_check_when_the_period_is_ignored():
    # the first gating placed so that a bump falls inside the final window
    edges, crossings, steps, starts = gated_run(3 * NS, 12.0, 15 * PERIOD, first=0.37 * NS)
    figures = loop.step_figures(edges, crossings, steps, loop.STOP_NS, starts)
    assert figures["gating_period_ns"] == pytest.approx(15 * PERIOD / NS, rel=1e-6)
    with pytest.raises(MeasureError, match="still moves"):
        loop.step_figures(edges, crossings, steps, loop.STOP_NS, NO_GATING)


def test_a_frequency_step_needs_two_whole_gating_periods_after_it_settles():
    period = 20 / FORWARDED
    short, full = loop.FREQUENCY_STEP_NS + 20.0, loop.FREQUENCY_STEP_NS + 30.0
    edges, crossings, steps, starts = gated_run(3 * NS, 12.0, period, stop_ns=short)
    with pytest.raises(MeasureError, match="final window"):
        loop.step_figures(edges, crossings, steps, short, starts)
    edges, crossings, steps, starts = gated_run(3 * NS, 12.0, period, stop_ns=full)
    figures = loop.step_figures(edges, crossings, steps, full, starts)
    assert figures["settle_ns"] == pytest.approx(smoothed_settle(2 * NS, period) / NS, abs=0.3)


def test_gating_starts_that_are_garbled_fail():
    edges, crossings, steps, starts = gated_run(3 * NS, 12.0, 15 * PERIOD)
    for bad in (starts[::-1], np.append(starts, np.nan), starts.reshape(-1, 1)[:4]):
        with pytest.raises(MeasureError):
            loop.step_figures(edges, crossings, steps, loop.STOP_NS, bad)
    with pytest.raises(ValueError):
        step_response.whole_periods(5 * NS, -1 * NS)


def test_whole_periods_cover_the_span():
    assert step_response.whole_periods(6.67 * NS, None) == 6.67 * NS
    assert step_response.whole_periods(6.67 * NS, 8.33 * NS) == pytest.approx(8.33 * NS)
    assert step_response.whole_periods(6.67 * NS, 3.335 * NS) == pytest.approx(6.67 * NS)
    assert step_response.whole_periods(6.67 * NS, 3.3 * NS) == pytest.approx(9.9 * NS)
    assert step_response.whole_periods(6.6667 * NS, 3.3332 * NS) == pytest.approx(6.6664 * NS)
    assert step_response.whole_periods(1 * NS, 8.33 * NS) == pytest.approx(8.33 * NS)


def test_gating_starts_from_skip():
    t = np.arange(0, 20 * NS, 10 * PS)
    skip = np.where((t % (8.33 * NS)) < 1.67 * NS, VDD, 0.0)
    skip[t < 2 * NS] = 0.0
    rises = step_response.skip_rises(t, skip, VDD / 2)
    assert np.allclose(rises, [8.33 * NS, 16.66 * NS], atol=10 * PS)
    assert step_response.gating_period(rises, 0, 20 * NS) == pytest.approx(8.33 * NS, abs=20 * PS)
    assert step_response.gating_period(rises[:1], 0, 20 * NS) is None


def test_gating_starts_from_a_model_trace():
    rows = [(1e-9, 0), (2e-9, 1), (3e-9, 0), (4e-9, 1), (4.5e-9, 1), (6e-9, 0), (7e-9, 1)]
    assert np.allclose(step_response.trace_rises(rows), [2e-9, 4e-9, 7e-9])
    assert len(step_response.trace_rises(np.array([]))) == 0
    with pytest.raises(MeasureError):
        step_response.trace_rises([(1e-9, 2)])
    with pytest.raises(MeasureError):
        step_response.trace_rises([(1e-9, 1, 0)])


def gated_trim(end_ns):
    """skip, logic clock and trim up to end_ns: the zero is 40, then 41 after the first gating
    and 40 after the second, and the split (44, then 36) stands from half a logic cycle after
    skip opens to half a cycle after it closes."""
    cycle = 1.667 * NS
    t = np.arange(0, end_ns * NS, 10 * PS)
    skip = ((t >= 10 * NS) & (t < 10 * NS + cycle)) | ((t >= 18.33 * NS) & (t < 18.33 * NS + cycle))
    trim = np.full(t.shape, 40)
    for opens, split, after in ((10 * NS, 44, 41), (18.33 * NS, 36, 40)):
        trim[t >= opens + cycle / 2] = split
        trim[t >= opens + 1.5 * cycle] = after
    clock = np.arange(0.2 * NS, end_ns * NS, cycle)
    return t, skip, clock, trim


@pytest.mark.parametrize("end_ns, zero", [(12.2, 40), (12.4, 40), (12.6, 40), (15.0, 41),
                                          (20.6, 41), (21.0, 41), (25.0, 40)])
def test_the_zero_is_read_clear_of_every_gated_split(end_ns, zero):
    t, skip, clock, trim = gated_trim(end_ns)
    i = loop.ungated_sample(t, skip, clock)
    assert trim[i] == zero
    assert not skip[i]


def test_the_zero_is_read_between_gatings_that_leave_one_logic_cycle():
    cycle = 1.667 * NS
    t = np.arange(0, 28 * NS, 2 * PS)
    k = np.floor(t / cycle).astype(int)
    skip = (k >= 4) & (k % 2 == 0)
    # the split, and the zero after it, change as skip does, and the bus shows each a step early
    trim = np.where(skip, 50 + k % 3, 30 + k)
    trim[k < 4] = 30
    trim[:-1] = np.where(np.diff(skip.astype(int)) != 0, trim[1:], trim[:-1])
    i = loop.ungated_sample(t, skip, np.arange(0, 28 * NS, cycle))
    assert not skip[i]
    assert trim[i] == 30 + k[-1] - (1 if k[-1] % 2 == 0 else 0)


@pytest.mark.parametrize("end_ns, zero", [(45.0, 40), (47.0, 41)])
def test_the_zero_is_read_late_in_a_run_that_has_not_gated(end_ns, zero):
    # the trim acquires at 13 up to 30 ns and then moves between 40 and 41 at every clock edge,
    # so the middle of the run would read 13
    cycle = 1.667 * NS
    t = np.arange(0, end_ns * NS, 10 * PS)
    clock = 0.2 * NS + cycle * np.arange(40)
    k = np.floor((t - 0.2 * NS) / cycle).astype(int)
    trim = np.where(t < clock[18], 13, 40 + k % 2)
    i = loop.ungated_sample(t, np.zeros(t.shape, bool), clock)
    assert trim[i] == zero
    assert np.min(np.abs(clock - t[i])) == pytest.approx(cycle / 2, abs=20 * PS)


def test_the_zero_read_fails_without_an_ungated_sample_or_a_clock():
    t, skip, clock, trim = gated_trim(15.0)
    with pytest.raises(MeasureError):
        loop.ungated_sample(t, np.ones_like(skip), clock)
    with pytest.raises(MeasureError):
        loop.ungated_sample(t, skip, clock[:1])
    with pytest.raises(MeasureError):
        loop.ungated_sample(t[:-1], skip, clock)


def test_step_response_rejects_garbled_traces():
    with pytest.raises(ValueError):
        step_response.phase_step(np.arange(10.0), np.arange(9.0), 5, 5, 9, -45, 2)
    with pytest.raises(ValueError):
        step_response.phase_step(np.arange(10.0), np.arange(10.0), 6, 5, 9, -45, 2)
    with pytest.raises(ValueError):
        step_response.frequency_step(np.arange(10.0), np.arange(9.0), 3, 5, 9, 2)


@pytest.mark.parametrize("model, transistors, expected", [(2.4, 2.0, 20.0), (1.6, 2.0, 20.0),
                                                          (-9.0, -12.0, 25.0), (3.0, 2.0, 50.0)])
def test_error_pct_against_the_transistors(model, transistors, expected):
    assert step_response.error_pct(model, transistors) == pytest.approx(expected)


def test_error_pct_without_a_transistor_figure_fails():
    with pytest.raises(MeasureError):
        step_response.error_pct(1.0, 0.0)
    with pytest.raises(MeasureError):
        step_response.error_pct(float("nan"), 1.0)


# model inputs read from the transistor run

def test_injection_latency_pairs_each_pulse_with_its_edge():
    half = PERIOD / 2
    rises = 1 * NS + PERIOD * np.arange(20)
    falls = rises + half
    centres = np.sort(np.concatenate([rises + 290 * PS, falls + 297 * PS]))
    rise, fall = step_response.injection_latency(rises, falls, centres, 280 * PS)
    assert rise == pytest.approx(290 * PS, abs=1e-15)
    assert fall == pytest.approx(297 * PS, abs=1e-15)
    # pulses of edges before the window, and one edge without a pulse, change nothing
    early = np.concatenate([rises[:2] - PERIOD + 290 * PS, centres[1:]])
    assert step_response.injection_latency(rises, falls, early, 280 * PS) == pytest.approx(
        (rise, fall), abs=1e-15)
    with pytest.raises(MeasureError):
        step_response.injection_latency(rises, falls, rises[:6] + 290 * PS, 280 * PS)
    with pytest.raises(MeasureError):
        step_response.injection_latency(rises, falls, rises + 290 * PS, 280 * PS)


def test_pulse_position_and_output_delay():
    ring = 1 * NS + 208 * PS * np.arange(30)
    assert step_response.pulse_position(ring, ring + 10.4 * PS) == pytest.approx(18.0, abs=0.01)
    assert step_response.pulse_position(ring, ring - 10.4 * PS) == pytest.approx(342.0, abs=0.01)
    assert step_response.output_delay(ring, ring + 61 * PS) == pytest.approx(61 * PS, abs=1e-15)
    with pytest.raises(MeasureError):
        step_response.pulse_position(ring, ring[:2] + 5 * PS)


def test_following_delay_takes_the_latest_edge_before_each_mark():
    edges = 1 * NS + PERIOD * np.arange(40)
    marks = edges[4::4] + 59 * PS
    assert step_response.following_delay(edges, marks) == pytest.approx(59 * PS, abs=1e-15)
    assert step_response.following_delay(edges, np.concatenate([[0.5 * NS], marks])) == \
        pytest.approx(59 * PS, abs=1e-15)
    with pytest.raises(MeasureError):
        step_response.following_delay(edges, [0.5 * NS, 0.6 * NS])


def test_pulses_give_centres_and_widths():
    time = np.arange(0, 1 * NS, 0.5 * PS)
    inj = np.where(((time > 100 * PS) & (time < 112 * PS)) | ((time > 400 * PS) & (time < 410 * PS)),
                   VDD, 0.0)
    centres, widths = step_response.pulses(time, inj, VDD)
    assert np.allclose(centres, [106 * PS, 405 * PS], atol=0.5 * PS)
    assert np.allclose(widths, [12 * PS, 10 * PS], atol=0.6 * PS)


def gated_train(start, at, skip_first):
    """Pulses every half period with 8 of every 16 blanked, the gaps starting at skip_first."""
    half = PERIOD / 2
    centres = start + half * np.arange(int((at - start) / half))
    blanked = ((np.arange(len(centres)) - skip_first) % 16) < 8
    return centres[~blanked]


def test_gating_phase_and_the_model_start_shift():
    at = 100 * NS
    transistors = step_response.gating_phase(gated_train(50 * NS, at, 3), at, 27 * NS, PERIOD / 2)
    model = step_response.gating_phase(gated_train(50 * NS, at, 9), at, 27 * NS, PERIOD / 2)
    assert transistors[1] == pytest.approx(8 * PERIOD)
    # the model's gaps come six pulses (three cycles) later, so its start is delayed by 5 cycles
    assert step_response.gating_offset(transistors[0], model[0], model[1]) == pytest.approx(
        -3 * PERIOD)
    shift = step_response.start_shift(transistors[0], model[0], PERIOD, model[1])
    assert shift == 5
    later = step_response.gating_phase(gated_train(50 * NS + 5 * PERIOD, at, 9), at, 27 * NS,
                                       PERIOD / 2)
    assert step_response.gating_offset(transistors[0], later[0], later[1]) == pytest.approx(
        0.0, abs=1e-15)


def gated_model_runs(moves, transistor_phase, first_offset_cycles, gating_period=20 * PERIOD):
    """A model run whose gating moves by moves[shift] cycles for a start delayed by shift."""
    runs = []

    def run(shift, name):
        runs.append((shift, name))
        cycles = first_offset_cycles - moves.get(shift, 0)
        return f"trace{shift}", ((transistor_phase + cycles * PERIOD) % gating_period,
                                 gating_period)
    return run, runs


def test_the_model_start_is_corrected_until_its_gating_falls_on_the_transistors():
    # a start 16 cycles later moves the gating by 20, one 12 cycles later by 16
    run, runs = gated_model_runs({0: 0, 16: 20, 12: 16}, 1 * NS, 16)
    shift, trace, gating = loop.align_gating(run, (1 * NS, 20 * PERIOD), PERIOD)
    assert (shift, trace) == (12, "trace12")
    assert runs == [(0, "first"), (16, "aligned"), (12, "aligned2")]
    assert step_response.gating_offset(1 * NS, gating[0], gating[1]) == pytest.approx(0.0, abs=1e-15)


def test_the_closest_model_run_is_kept_when_the_corrections_do_not_meet():
    # the closest run comes first in one case and second in the other
    for moves, expected in (({0: 0, 16: 15, 17: 11}, 16), ({0: 0, 16: 11, 1: 17}, 1)):
        run, runs = gated_model_runs(moves, 1 * NS, 16)
        shift, trace, _ = loop.align_gating(run, (1 * NS, 20 * PERIOD), PERIOD)
        assert (shift, trace) == (expected, f"trace{expected}")
        assert len(runs) <= 1 + loop.ALIGN_RUNS


def test_an_ungated_model_run_is_kept_without_a_shift():
    runs = []

    def run(shift, name):
        runs.append(shift)
        return "ungated", None
    assert loop.align_gating(run, (1 * NS, 20 * PERIOD), PERIOD) == (0, "ungated", None)
    assert runs == [0]


def test_gating_phase_of_one_gap_takes_the_given_period():
    at, period = 100 * NS, 8 * PERIOD
    # one gap only in the window: its phase from the given period, and none without it
    train = gated_train(50 * NS, at, 9)
    resumes = train[1:][np.diff(train) > 0.75 * PERIOD]
    one = train[train >= resumes[-2]]
    assert step_response.gating_phase(one, at, 27 * NS, PERIOD / 2) is None
    found = step_response.gating_phase(one, at, 27 * NS, PERIOD / 2, period)
    assert found == pytest.approx(step_response.gating_phase(train, at, 27 * NS, PERIOD / 2),
                                  abs=1e-15)
    assert found[1] == pytest.approx(period)
    # a period that differs from the gaps' own is not used where two gaps give one
    assert step_response.gating_phase(train, at, 27 * NS, PERIOD / 2, 2 * period) == \
        pytest.approx(found, abs=1e-15)
    # no gap at all is still no phase
    half = PERIOD / 2
    assert step_response.gating_phase(50 * NS + half * np.arange(200), 90 * NS, 27 * NS, half,
                                      period) is None


def test_gating_phase_without_gaps_is_none():
    half = PERIOD / 2
    assert step_response.gating_phase(50 * NS + half * np.arange(200), 90 * NS, 27 * NS, half) is None


def test_first_pulse_position_passes_over_pulses_before_the_clock():
    ring = 100 * PS + 200 * PS * np.arange(10)
    centres = np.array([150.0, 470.0, 650.0]) * PS
    assert step_response.first_pulse_position(ring, centres, 400 * PS) == pytest.approx(306.0)
    assert step_response.first_pulse_position(ring, centres, 100 * PS) == pytest.approx(90.0)
    with pytest.raises(MeasureError):
        step_response.first_pulse_position(ring, centres, 700 * PS)
    with pytest.raises(MeasureError):
        step_response.first_pulse_position(ring[3:], centres, 400 * PS)


def test_free_ring_ends_at_the_first_pulse_after_the_start_and_continues_at_its_period():
    # the ring runs at 200 ps until the pulse at 1070 ps and then at 180 ps
    ring = np.concatenate([100 * PS + 200 * PS * np.arange(5), 1080 * PS + 180 * PS * np.arange(4)])
    centres = np.array([150.0, 1070.0, 1250.0]) * PS
    free = step_response.free_ring(ring, centres, 400 * PS)
    assert free == pytest.approx((900 * PS, 200 * PS))
    # 125 ps after the 1100 ps crossing it would have made without the pulse
    assert step_response.free_position(free, 1225 * PS) == pytest.approx(225.0)
    assert step_response.free_position(free, 850 * PS) == pytest.approx(270.0)
    with pytest.raises(MeasureError):
        step_response.free_ring(ring, centres, 1300 * PS)
    with pytest.raises(MeasureError):
        step_response.free_ring(ring[3:], centres, 400 * PS)


@pytest.mark.parametrize("start_delay, expected", [(3, 18.0), (5, 28.8)])
def test_model_start_places_the_first_pulse_by_time_on_the_free_ring(start_delay, expected):
    # rx 30 ps, pick 15 ps and code 3 at 11 ps put the first pulse 56 ps after the crossing,
    # 10 ps into a ring cycle; code 5 puts it 6 ps later
    entries = {"rx_delay_ps": 30.0, "pick_latency_ps": 15.0,
               "injection_rise_ps": 2.0 + 3.0 * np.arange(8)}
    state = {"free_ring": (1000 * PS, 200 * PS), "start_delay": start_delay}
    assert loop.model_start(state, entries, 1154 * PS) == pytest.approx(expected, abs=1e-6)
    assert loop.model_start(state, entries, 1254 * PS) == pytest.approx(expected + 180, abs=1e-6)


def test_missed_cycles_before_the_logic_clock_starts():
    rises = 976 * PS + PERIOD * np.arange(20)
    assert step_response.missed_cycles(rises, [rises[1] + 48 * PS, rises[5] + 48 * PS]) == 1
    assert step_response.missed_cycles(rises, [rises[0] + 48 * PS]) == 0
    assert step_response.missed_cycles(rises, [rises[3] + 48 * PS]) == 3
    with pytest.raises(MeasureError):
        step_response.missed_cycles(rises, [])
    with pytest.raises(MeasureError):
        step_response.missed_cycles(rises, [500 * PS])


def test_preset_codes_become_the_model_logic_reset_values(tmp_path):
    preset = {"band": 3, "code": 199, "t0": 32, "delay": 3}
    assert step_response.reset_parameters(preset) == [
        "-GBAND_RESET=3", "-GCODE_RESET=199", "-GT0_RESET=32", "-GDELAY_RESET=3"]
    for bad in ({"band": 3, "code": 199, "t0": 32}, {**preset, "code": 512},
                {**preset, "t0": -1}, {**preset, "delay": 2.5}):
        with pytest.raises(step_response.ModelError):
            step_response.reset_parameters(bad)
    with pytest.raises(step_response.ModelError):
        step_response.build_model(tmp_path / "build", {"band": 3, "code": 199})


def test_a_locked_preset_adds_the_locked_reset_value():
    preset = {"band": 3, "code": 199, "t0": 32, "delay": 3, "locked": 1}
    assert step_response.reset_parameters(preset)[-1] == "-GLOCKED_RESET=1"
    with pytest.raises(step_response.ModelError):
        step_response.reset_parameters({**preset, "locked": 2})
    with pytest.raises(step_response.ModelError):
        step_response.reset_parameters({**preset, "zero": 4})


def test_band_line_passes_through_the_parked_code():
    low, mid, high = step_response.line_through(4.8e9, 1.64e6, 408)
    assert mid + (high - mid) / 255 * (408 - 256) == pytest.approx(4.8e9)
    assert (mid - low) / 256 == pytest.approx(1.64e6)
    with pytest.raises(step_response.ModelError):
        step_response.line_through(4.8e9, -1.0, 408)


def test_parameter_file_refuses_a_repeat_or_a_nan(tmp_path):
    path = tmp_path / "params.txt"
    step_response.write_params(path, {"rx_delay_ps": 240.0, "injection_rise_ps": [0, 2.5]}, "test",
                               {"noise_v": 1e-3})
    assert path.read_text().splitlines()[1:] == ["rx_delay_ps = 240", "injection_rise_ps = 0 2.5",
                                                 "# nominal, not from this run", "noise_v = 0.001"]
    with pytest.raises(step_response.ModelError):
        step_response.write_params(path, {"noise_v": 1.0}, "test", {"noise_v": 1e-3})
    with pytest.raises(step_response.ModelError):
        step_response.write_params(path, {"rx_delay_ps": float("nan")}, "test", {})


def test_trace_is_read_and_a_garbled_or_short_one_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("ip 100.0\nkick 110.5 1\nskip 120.0 1\nstate 0.0 408 24 3 0\nip 308.3\n")
    trace = step_response.read_trace(path)
    assert np.allclose(trace["ip"][:, 0], [100e-12, 308.3e-12])
    assert trace["kick"][0, 1] == 1
    assert step_response.state_at(trace["state"], 1e-9) == [408, 24, 3, 0]
    path.write_text("ip 100.0\nkick 110.5 x\nstate 0.0 408 24 3 0\n")
    with pytest.raises(MeasureError):
        step_response.read_trace(path)
    path.write_text("ip 100.0\nstate 0.0 408 24 3 0\n")
    with pytest.raises(MeasureError):
        step_response.read_trace(path)
    with pytest.raises(MeasureError):
        step_response.read_trace(tmp_path / "missing.txt")


def fake_model(tmp_path, body):
    binary = tmp_path / "tb_step"
    binary.write_text("#!/bin/sh\n" + body)
    binary.chmod(0o755)
    return binary


def test_model_run_that_does_not_finish_fails(tmp_path):
    binary = fake_model(tmp_path, "echo model_kicks = 3\nexit 0\n")
    with pytest.raises(step_response.ModelError):
        step_response.run_model(binary, tmp_path / "run", [1e-9, 2e-9], {"band": 3}, tmp_path / "p",
                                5e-9)
    binary = fake_model(tmp_path, "echo tb_step done\nexit 1\n")
    with pytest.raises(step_response.ModelError):
        step_response.run_model(binary, tmp_path / "run", [1e-9, 2e-9], {"band": 3}, tmp_path / "p",
                                5e-9)


def test_model_run_passes_the_settings_and_reads_its_trace(tmp_path):
    body = ('for arg in "$@"; do case $arg in +trace=*) trace=${arg#+trace=};; esac; done\n'
            'printf "ip 10\\nkick 12 0\\nstate 0 408 24 3 0\\n" > "$trace"\n'
            'echo "$@" > args.txt\necho tb_step done\n')
    binary = fake_model(tmp_path, body)
    trace = step_response.run_model(binary, tmp_path / "run", [1e-9, 2e-9], {"band": 3, "code": 408},
                                    tmp_path / "p", 5e-9)
    assert trace["ip"][0, 0] == pytest.approx(10e-12)
    args = (tmp_path / "run" / "args.txt").read_text().split()
    assert "+band=3" in args and "+code=408" in args and "+stop_ns=5.0000" in args
    assert (tmp_path / "run" / "crossings.txt").read_text().split() == ["1000.0000", "2000.0000"]


# pairing of pulses with their own clock edge

# from 15 ns before the phase step to just after the frequency step
SPAN = ((loop.PHASE_STEP_NS - 15) * NS, (loop.FREQUENCY_STEP_NS + 1) * NS)


def clock_and_pulses(latency, start=SPAN[0], stop=SPAN[1]):
    """Clock crossings with the bench's steps and pulses a fixed latency after each crossing."""
    steps = (loop.PHASE_STEP_NS, loop.FREQUENCY_STEP_NS)
    times, rising = loop.clock_edges(stop / NS, 933.0, steps=steps)
    crossings = times + loop.CLOCK_EDGE / 2
    keep = (crossings > start) & (crossings < stop - 2 * PERIOD)
    return crossings[keep], rising[keep], crossings[keep] + latency, steps


def write_pulse_run(path, crossings, rising, centres, start=SPAN[0], stop=SPAN[1],
                    width=10 * PS):
    time = np.arange(start, stop, 1 * PS)
    last = np.searchsorted(crossings, time) - 1
    high = np.where(last >= 0, rising[np.clip(last, 0, None)], ~rising[0])
    clock = np.where(high, 1.0, -1.0)
    inj = np.zeros_like(time)
    for centre in centres:
        inj[np.abs(time - centre) < width / 2] = VDD
    columns = {"v(ckin_p)": 0.35 + 0.075 * clock, "v(ckin_n)": 0.35 - 0.075 * clock,
               "v(xdut.inj)": inj}
    np.savetxt(path, np.column_stack([time, *columns.values()]),
               header="time " + " ".join(columns), comments=" ", fmt="%.9e")
    return path


def test_each_pulse_pairs_with_the_latest_crossing_before_it():
    crossings, rising, _, _ = clock_and_pulses(0.0)
    centres = np.sort(np.concatenate([crossings[rising] + 63 * PS, crossings[~rising] + 66 * PS]))
    rise, fall = step_response.injection_latency(crossings[rising], crossings[~rising], centres,
                                                 loop.PAIRING_GUESS)
    assert rise == pytest.approx(63 * PS, abs=1e-15)
    assert fall == pytest.approx(66 * PS, abs=1e-15)
    # a guess a half period long pairs every pulse with the crossing before its own
    swapped = step_response.injection_latency(crossings[rising], crossings[~rising], centres,
                                              63 * PS + PERIOD / 2)
    assert swapped[0] == pytest.approx(66 * PS + PERIOD / 2, abs=0.01 * PS)


def test_paired_latencies_of_a_known_train():
    crossings = 1 * NS + PERIOD / 2 * np.arange(20)
    centres = crossings[3:15] + 70 * PS
    found = step_response.paired_latencies(crossings[::-1], centres, loop.PAIRING_GUESS)
    assert np.allclose(found, 70 * PS, atol=1e-15)
    with pytest.raises(MeasureError):
        step_response.paired_latencies(crossings[:3], centres, loop.PAIRING_GUESS)


def test_pairing_check_passes_its_own_edge_and_fails_the_edge_before(tmp_path):
    crossings, rising, centres, steps = clock_and_pulses(65 * PS)
    path = write_pulse_run(tmp_path / "own.txt", crossings, rising, centres)
    loop.check_pairing(path, VDD, steps, loop.PAIRING_GUESS)
    # pulses that follow the crossing before the latest one, as the slimmer never makes them
    late = write_pulse_run(tmp_path / "late.txt", crossings, rising, crossings[:-1] + 273 * PS)
    with pytest.raises(MeasureError):
        loop.check_pairing(late, VDD, steps, loop.PAIRING_GUESS)
    with pytest.raises(MeasureError):
        loop.check_pairing(tmp_path / "missing.txt", VDD, steps, loop.PAIRING_GUESS)


# the comparison's parameter file

def test_injection_positions_from_the_pulse_table():
    figures = {f"inj_minus_pick_code{code}_ps": 2.0 + 3.5 * code for code in range(8)}
    assert np.allclose(loop.injection_positions(figures), 2.0 + 3.5 * np.arange(8))
    with pytest.raises(MeasureError):
        loop.injection_positions({k: v for k, v in figures.items() if "code7" not in k})
    figures["inj_minus_pick_code4_ps"] = 1.0
    with pytest.raises(MeasureError):
        loop.injection_positions(figures)


def read_params(path):
    return {line.split("=")[0].strip(): [float(x) for x in line.split("=")[1].split()]
            for line in path.read_text().splitlines() if "=" in line and not line.startswith("#")}


def lock(rise=64 * PS, fall=66 * PS, delay=3, pick=45 * PS, pick_deg=330.0):
    return {"code": 300, "t0": 36, "delay": delay, "lock_deg": 8.0, "rise_latency": rise,
            "fall_latency": fall, "pick_latency": pick, "pick_deg": pick_deg,
            "pulse_width": 10 * PS, "logic_delay": 60 * PS, "output_delay": 50 * PS,
            "gating": None}


def response_tables(tmp_path):
    tables = {}
    for edge in ("rise", "fall"):
        tables[edge] = tmp_path / f"{edge}.txt"
        rows = [f"{15.0 * i:.2f} {-4.0 * np.sin(np.radians(30.0 * i)):.4f} 10.0" for i in range(24)]
        tables[edge].write_text("position_deg shift_deg pulse_ps\n" + "\n".join(rows) + "\n")
    return tables


@pytest.mark.parametrize("rise, fall", [(64 * PS, 66 * PS), (66 * PS, 64 * PS)])
def test_model_params_put_the_pick_and_the_pulses_where_the_run_has_them(tmp_path, rise, fall):
    injection = 2.0 + 3.0 * np.arange(8)
    path = tmp_path / "params.txt"
    loop.model_params(path, lock(rise, fall), 4, 4.8e9, 2.5e6, response_tables(tmp_path), injection,
                      "test")
    found = read_params(path)
    rx = 60.0 - 2 * 15.0
    assert found["rx_delay_ps"] == pytest.approx([rx])
    assert found["pick_latency_ps"] == pytest.approx([45.0 - rx])
    # the table's 3 ps steps, with code 3 where the run's pulses follow its pick
    assert found["injection_rise_ps"] == pytest.approx(list(rise / PS - 45.0 + 3.0 * (np.arange(8) - 3)))
    assert found["injection_fall_ps"] == pytest.approx(list(fall / PS - 45.0 + 3.0 * (np.arange(8) - 3)))
    assert found["noise_v"] == [0.0]
    with pytest.raises(step_response.ModelError):
        loop.model_params(path, lock(), 4, 4.8e9, 2.5e6, response_tables(tmp_path), injection[::-1],
                          "test")
    with pytest.raises(step_response.ModelError):
        loop.model_params(path, lock(), 4, 4.8e9, 2.5e6, response_tables(tmp_path), injection[:7],
                          "test")
    # a pick within half a pulse of the receiver's delay leaves the pick no delay of its own
    with pytest.raises(step_response.ModelError):
        loop.model_params(path, lock(pick=34 * PS), 4, 4.8e9, 2.5e6, response_tables(tmp_path),
                          injection, "test")


@pytest.mark.parametrize("pick_deg, decision_deg", [(330.0, 347.28), (20.0, 37.28)])
def test_model_split_sits_at_the_run_trim_where_its_picks_find_the_ring(tmp_path, pick_deg,
                                                                         decision_deg):
    path = tmp_path / "params.txt"
    loop.model_params(path, lock(pick_deg=pick_deg), 4, 4.8e9, 2.5e6, response_tables(tmp_path),
                      2.0 + 3.0 * np.arange(8), "test")
    # the decision 15 ps after the pick rises, half of the 10 ps pulse before its centre
    swing = 0.5 * np.sin(np.radians(decision_deg))
    assert read_params(path)["t0_true"] == pytest.approx([36 - swing / 3.05e-3], abs=0.05)


# kept runs

def test_parked_slope_and_error():
    error, lsb, f_code = loop.parked_slope(4, 300, 4.78e9, 4.7976e9, 4.82e9)
    assert lsb == pytest.approx(2.5e6)
    assert error == pytest.approx(-2.4e6 / 2.5e6)
    assert f_code == 4.7976e9
    assert loop.parked_neighbours(3) == (0, 11)
    with pytest.raises(Exception):
        loop.parked_slope(4, 300, 4.82e9, 4.8e9, 4.78e9)


def test_kept_clock_start_reads_the_deck_and_refuses_another_clock(tmp_path):
    steps = (loop.PHASE_STEP_NS, loop.FREQUENCY_STEP_NS)
    deck = tmp_path / "loop.sp"
    deck.write_text("title\n" + loop.clock_lines(loop.clock_edges(loop.STOP_NS, 951.2345, steps=steps))
                    + "\nrsp sp ckin_p 50\n")
    assert loop.kept_clock_start(deck, loop.STOP_NS, steps) == pytest.approx(951.2345)
    with pytest.raises(loop.spice.SimError):
        loop.kept_clock_start(deck, loop.STOP_NS, (steps[0] + 1, steps[1]))
    with pytest.raises(loop.spice.SimError):
        loop.kept_clock_start(deck, loop.STOP_NS - 5, steps)
    deck.write_text("title\nvsp sp 0 pwl(\n+ 0.0000p 0.275 x 0.275)\n")
    with pytest.raises(loop.spice.SimError):
        loop.kept_clock_start(deck, loop.STOP_NS, steps)


def test_kept_folder_readers(tmp_path):
    (tmp_path / "loop").mkdir()
    (tmp_path / "loop" / "header.spice").write_text("* ff_wires\n.param vdd=0.735\n")
    assert loop.kept_corner(tmp_path / "loop") == "ff_wires"
    ring = tmp_path / "ring" / "ring_b3_c268"
    ring.mkdir(parents=True)
    (ring / "settled.txt").write_text("f_hz = 4.79842e+09\nvv = 0.5\nvr = 0.45\nruns = 2\n")
    assert loop.ringdeck.read_settled(tmp_path / "ring", 3, 268) == pytest.approx(4.79842e9)
    (tmp_path / "preset.txt").write_text("band = 3\ncode = 268\n")
    assert loop.kept_setting(tmp_path) == (3, 268)
    (ring / "settled.txt").write_text("vv = 0.5\n")
    with pytest.raises(loop.spice.SimError):
        loop.ringdeck.read_settled(tmp_path / "ring", 3, 268)
    with pytest.raises(loop.spice.SimError):
        loop.ringdeck.read_settled(tmp_path / "ring", 3, 276)
    (tmp_path / "preset.txt").write_text("band = 3\n")
    with pytest.raises(loop.spice.SimError):
        loop.kept_setting(tmp_path)
    (tmp_path / "preset.txt").unlink()
    with pytest.raises(loop.spice.SimError):
        loop.kept_setting(tmp_path)
    (tmp_path / "loop" / "header.spice").write_text(".param vdd=0.735\n")
    with pytest.raises(loop.spice.SimError):
        loop.kept_corner(tmp_path / "loop")


def write_reset_run(path, change_ns, before, after):
    """Logic outputs that hold (code, trim, delay) before change_ns and another set after it."""
    time = np.arange(0, 3 * NS, 10 * PS)
    columns = {}
    values = [np.where(time < change_ns * NS, b, a) for b, a in zip(before, after)]
    code, trim, delay = values
    for i in range(6):
        columns[f"v(offset{i})"] = VDD * ((trim >> i) & 1)
    for i in range(3):
        columns[f"v(delay{i})"] = VDD * ((delay >> i) & 1)
    for i in range(15):
        columns[f"v(dac_u{i})"] = VDD * ((code >> 5) > i)
    for i in range(5):
        columns[f"v(dac_b{i})"] = VDD * ((code >> i) & 1)
    np.savetxt(path, np.column_stack([time, *columns.values()]),
               header="time " + " ".join(columns), comments=" ", fmt="%.9e")
    return path


def test_reset_codes_are_read_before_the_first_clock_edge(tmp_path):
    path = write_reset_run(tmp_path / "loop.txt", 1.2, (199, 32, 3), (200, 38, 2))
    assert loop.reset_codes(path, VDD, 3, 199, 1.0 * NS) == {"band": 3, "code": 199, "t0": 32,
                                                            "delay": 3}
    with pytest.raises(MeasureError):
        loop.reset_codes(path, VDD, 3, 200, 1.0 * NS)
    with pytest.raises(MeasureError):
        loop.reset_codes(path, VDD, 3, 199, 5 * PS)
    with pytest.raises(MeasureError):
        loop.reset_codes(tmp_path / "missing.txt", VDD, 3, 199, 1.0 * NS)


def test_a_missing_kept_run_fails(tmp_path, capsys):
    assert loop.main(["--kept", str(tmp_path / "nothing"), "--dir", str(tmp_path / "out")]) == 1
    assert "kept run" in capsys.readouterr().err


def test_model_sources_take_the_logic_from_a_given_folder(tmp_path):
    (tmp_path / "rtl.mk").write_text("RTL_SOURCES := $(addprefix $(RTL_ROOT)/rtl/,a.sv \\\n"
                                     "\tsuwquad_cosim.sv b.sv)\n")
    sources = step_response.model_sources(tmp_path)
    assert sources[-1].name == "tb_step.sv"
    logic = [path for path in sources if path.parent == tmp_path]
    assert [path.name for path in logic] == ["a.sv", "b.sv"]
    with pytest.raises(step_response.ModelError):
        step_response.model_sources(tmp_path / "missing")


def test_step_figures_of_a_run_without_skip_fail(tmp_path):
    path = write_run(tmp_path / "run.txt", 2 * NS, lambda t: 0 * t, [(0, 256)])
    with pytest.raises(MeasureError):
        loop.run_steps(path, VDD, (1.0, 1.5), 2.0)


def test_a_run_folder_with_a_capital_letter_fails_before_any_simulation(tmp_path):
    with pytest.raises(loop.spice.SimError, match="capital"):
        loop.check_tools(False, tmp_path / "Loop")


def test_a_lowercase_run_folder_passes_the_folder_check(tmp_path):
    folder = Path("/tmp/loop_run")
    try:
        loop.check_tools(False, folder)
    except loop.spice.SimError as error:
        assert "capital" not in str(error)


def test_the_lock_plot_of_a_kept_folder(tmp_path, capsys):
    import plot_lock
    run_dir = tmp_path / "loop"
    run_dir.mkdir()
    (run_dir / "header.spice").write_text("* tt\n.param vdd=0.7\n")
    write_run(run_dir / "loop.txt", 60 * NS, lambda t: 20 + 70 * np.exp(-t / (4 * NS)),
              [(0.0, 300)])
    png = tmp_path / "lock.png"
    assert plot_lock.main([str(tmp_path), "--plot", str(png), "--phase-step-ns", "55",
                           "--run", "a named run"]) == 0
    expected = 4 * np.log(70 / 5.0)
    lock_ns = float(capsys.readouterr().out.split("=")[1])
    assert lock_ns == pytest.approx(expected, abs=0.3)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert plot_lock.main([str(tmp_path / "none"), "--plot", str(png)]) == 1


# jitter run

JITTER_PERIOD = 1 / 4.8e9
HALF = 0.5 / FORWARDED


def write_jitter_run(path, stop=47 * NS, gap_at=(5 * NS, 18.3 * NS, 31.6 * NS, 44.9 * NS),
                     blanked=(4, 4, 4, 4), locked_low=None, code_step=None):
    """A locked jitter run: I and Q with an early burst of 0.4 ps after each gap, 48% duty
    pulses with the given counts blanked after each gap start, skip over each gap."""
    time = np.arange(0, stop, 1e-12)
    k = np.arange(int(stop / JITTER_PERIOD) + 2)
    grid = 0.1 * NS + k * JITTER_PERIOD
    early = np.zeros(len(k))
    for at in gap_at:
        early[(grid > at) & (grid < at + 1 * NS)] = 0.4e-12
    columns = {}
    for name, shift in (("i", 0.0), ("q", JITTER_PERIOD / 4)):
        rises = grid + shift - early
        corners = np.sort(np.concatenate([rises - 10e-12, rises + 10e-12,
                                          rises + JITTER_PERIOD / 2 - 10e-12,
                                          rises + JITTER_PERIOD / 2 + 10e-12]))
        values = np.tile([-1.0, 1.0, 1.0, -1.0], len(rises))
        difference = np.interp(time, corners, values)
        columns[f"{name}p"] = VDD / 2 * (1 + difference)
        columns[f"{name}n"] = VDD / 2 * (1 - difference)
    starts = 0.2 * NS + np.cumsum(np.tile([0.48, 0.52], 400) * 2 * HALF)
    keep = np.ones(len(starts), bool)
    skip = np.zeros_like(time)
    for at, count in zip(gap_at, blanked):
        first = np.searchsorted(starts, at)
        keep[first:first + count] = False
        skip[(time >= at - 0.1 * NS) & (time < starts[first + count] - 0.05 * NS)] = VDD
    inj = np.zeros_like(time)
    for start in starts[keep]:
        inj[(time >= start) & (time < start + 10e-12)] = VDD
    columns.update({"xdut.inj": inj, "skip": skip, "locked": np.full(time.shape, VDD)})
    if locked_low is not None:
        columns["locked"][(time > locked_low) & (time < locked_low + 1 * NS)] = 0.0
    code = np.full(time.shape, 301)
    if code_step is not None:
        code[time >= code_step] = 302
    for i in range(15):
        columns[f"dac_u{i}"] = VDD * ((code >> 5) > i)
    for i in range(5):
        columns[f"dac_b{i}"] = VDD * ((code >> i) & 1)
    for i, bit in enumerate((1, 1, 0)):
        columns[f"delay{i}"] = np.full(time.shape, VDD * bit)
    header = "time " + " ".join(columns)
    np.savetxt(path, np.column_stack([time, *columns.values()]), header=header, comments=" ",
               fmt="%.9e")
    return path


WINDOW = (1 * NS, 46 * NS)


def test_the_jitter_run_reads_the_locked_gating(tmp_path):
    path = write_jitter_run(tmp_path / "loop.txt")
    figures = loop.jitter_figures(path, VDD, *WINDOW)
    assert figures["dj_pp_i_ps"] == pytest.approx(0.4, abs=0.02)
    assert figures["dj_pp_q_ps"] == pytest.approx(0.4, abs=0.02)
    assert figures["dj_pp_ps"] == pytest.approx(0.4, abs=0.02)
    assert figures["jitter_blanked_pulses"] == 4
    assert figures["jitter_gatings"] == 4
    assert figures["jitter_gating_period_ns"] == pytest.approx(13.3, abs=0.01)
    assert figures["jitter_code"] == 301
    assert figures["jitter_delay"] == 3
    assert figures["jitter_gating_excursion_i_ps"] == pytest.approx(0.4, abs=0.02)
    assert figures["jitter_ungated_pp_q_ps"] < 0.02


def test_the_gating_split_sets_the_edges_after_each_gating_apart():
    edges = np.arange(240) * JITTER_PERIOD
    mirror = edges[-1] - 11 * NS
    for start in (10 * NS, mirror):
        edges[(edges > start) & (edges < start + 1 * NS)] -= 0.5e-12
    edges[1::2] += 0.1e-12
    excursion, spread = loop.gating_split(edges, [10 * NS, mirror])
    assert excursion == pytest.approx(0.55, abs=0.01)
    assert spread == pytest.approx(0.1, abs=0.01)
    with pytest.raises(MeasureError):
        loop.gating_split(edges, [])


@pytest.mark.parametrize("change", [{"locked_low": 20 * NS}, {"code_step": 30 * NS},
                                    {"blanked": (4, 8, 4, 4)},
                                    {"gap_at": (5 * NS, 18.3 * NS), "blanked": (4, 4)}])
def test_a_jitter_run_out_of_the_locked_gating_fails(tmp_path, change):
    path = write_jitter_run(tmp_path / "loop.txt", **change)
    with pytest.raises(MeasureError):
        loop.jitter_figures(path, VDD, *WINDOW)


def test_blanked_pulses_count_each_gap():
    centres = np.delete(np.arange(60) * HALF, [10, 11, 12, 13, 40, 41])
    assert loop.blanked_pulses(centres, 0.0, 1.0, HALF).tolist() == [4, 2]
    with pytest.raises(MeasureError):
        loop.blanked_pulses(np.arange(60) * HALF * 1.4, 0.0, 1.0, HALF)


def test_a_kept_jitter_run_that_is_missing_fails(tmp_path, capsys):
    assert loop.main(["--kept-jitter", str(tmp_path / "absent"), "--dir", str(tmp_path)]) == 1
    assert "jitter run" in capsys.readouterr().err
