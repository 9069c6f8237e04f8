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


def write_run(path, stop, phase_deg, codes):
    """A loop run with a known output phase (degrees against time) and dac code steps."""
    time = np.arange(0, stop, 1e-12)
    ring = 2 * FORWARDED
    reference = np.sin(2 * np.pi * FORWARDED * time)
    output = np.sin(2 * np.pi * ring * time - np.radians(phase_deg(time)))
    columns = {"ip": VDD / 2 * (1 + output), "in": VDD / 2 * (1 - output),
               "ckin_p": 0.35 + 0.075 * reference, "ckin_n": 0.35 - 0.075 * reference,
               "locked": np.zeros_like(time)}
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
    unary, binary = loop.code_lines(356)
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


def test_bus_value_reads_bit_zero_first():
    data = {"delay0": np.array([VDD, 0.0]), "delay1": np.array([VDD, 0.0]),
            "delay2": np.array([0.0, VDD])}
    assert list(loop.bus_value(data, "delay", 3, VDD)) == [3, 4]


# steps of the forwarded clock

import step_response  # noqa: E402

PERIOD = 1 / FORWARDED
DELAY = loop.PHASE_STEP_SHARE * PERIOD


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


def stepped_run(tau, shift_deg, settle_tau=2 * NS, offset_deg=-110.0):
    """Output edges that relock with tau after the phase step and move by shift_deg after the
    frequency step, against the bench's own stepped clock."""
    steps = (loop.PHASE_STEP_NS, loop.FREQUENCY_STEP_NS)
    times, _ = loop.clock_edges(loop.STOP_NS + 1, 933.0, steps=steps)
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
    return edges[edges < loop.STOP_NS * NS], crossings, steps


@pytest.mark.parametrize("tau, shift", [(3 * NS, 12.0), (1.5 * NS, -20.0)])
def test_step_figures_of_a_known_relock_and_static_shift(tau, shift):
    edges, crossings, steps = stepped_run(tau, shift)
    figures = loop.step_figures(edges, crossings, steps, loop.STOP_NS)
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
    figures = loop.step_figures(edges, crossings, steps, loop.STOP_NS)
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
        loop.step_figures(edges, crossings, steps, loop.STOP_NS)


def test_step_figures_without_edges_after_a_step_fail():
    edges, crossings, steps = stepped_run(3 * NS, 12.0)
    with pytest.raises(MeasureError):
        loop.step_figures(edges[edges < 104 * NS], crossings, steps, loop.STOP_NS)
    with pytest.raises(MeasureError):
        loop.step_figures(edges, crossings[crossings < 99 * NS], steps, loop.STOP_NS)


def test_frequency_step_that_has_not_settled_fails():
    edges, crossings, steps = stepped_run(3 * NS, 12.0, settle_tau=30 * NS)
    with pytest.raises(MeasureError):
        loop.step_figures(edges, crossings, steps, loop.STOP_NS)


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


def test_gating_phase_without_gaps_is_none():
    half = PERIOD / 2
    assert step_response.gating_phase(50 * NS + half * np.arange(200), 90 * NS, 27 * NS, half) is None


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
