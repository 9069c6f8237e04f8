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
