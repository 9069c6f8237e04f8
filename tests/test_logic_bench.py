import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

VERILATOR_TAIL = """\
- tb/tb_logic.sv:579: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
- Verilator: $finish at 12us; walltime 1.475 s; speed 7.868 us/s
"""

COLD_PASS = """\
  forwarded clock 1600.0 MHz at 48.0% duty, locked 1982.9 ns after release
  0 code changes in 10000 ns, 28000 pulses at -1.03 degrees from the crossing at 0
cold_start_ns = 1982.9
code_changes = 0
static_phase_deg = -1.025
case cold: pass
""" + VERILATOR_TAIL

DRIFT_MISS = """\
  locked at 1586.3 ns, drift of -2500 ppm over 10000 ns moved the code from 233 to 231
case drift: MISS code 230 is 1.847 LSB off after the drift; lock dropped
""" + VERILATOR_TAIL


# case logs

def test_a_passing_case():
    assert logic_bench.parse_case_log(COLD_PASS, "cold") == (True, "")


def test_a_missed_case_keeps_its_reason():
    passed, reason = logic_bench.parse_case_log(DRIFT_MISS, "drift")
    assert not passed
    assert reason == "code 230 is 1.847 LSB off after the drift; lock dropped"


@pytest.mark.parametrize("text", [
    "cold_start_ns = 1982.9\n" + VERILATOR_TAIL,
    "",
    COLD_PASS.replace("case cold: pass", "case cold: pas"),
    COLD_PASS.replace("case cold: pass", "case cold: MISS"),
    COLD_PASS.replace("case cold: pass", "case cold: pass and more"),
    COLD_PASS + "case cold: pass\n",
])
def test_a_case_without_one_clean_closing_line_fails(text):
    with pytest.raises(BenchError):
        logic_bench.parse_case_log(text, "cold")


def test_a_log_that_closes_another_case_fails():
    with pytest.raises(BenchError):
        logic_bench.parse_case_log(DRIFT_MISS, "cold")


# reset test

def reset_vector(unknown=()):
    bits = ["0"] * 85
    for index in unknown:
        bits[index] = "x"
    return "".join(bits)


def test_a_clean_reset_test():
    assert logic_bench.parse_reset_log("20 passed, 0 failed\n") == (True, 0)


def test_unknown_outputs_count_once_each():
    text = (f"FAIL unknown output while reset is held: {reset_vector([3, 40])}\n"
            f"FAIL unknown output after release: {reset_vector([40, 84])}\n"
            "18 passed, 2 failed\n")
    assert logic_bench.parse_reset_log(text) == (False, 3)


def test_an_unknown_in_another_copy_is_not_a_zero():
    text = (f"FAIL unknown output after release: {reset_vector()}\n"
            f"FAIL unknown output after 200 cycles: {reset_vector()}\n"
            "18 passed, 2 failed\n")
    assert logic_bench.parse_reset_log(text) == (False, 1)
    text = (f"FAIL unknown output after release: {reset_vector([7])}\n"
            f"FAIL unknown output after 200 cycles: {reset_vector()}\n"
            "18 passed, 2 failed\n")
    assert logic_bench.parse_reset_log(text) == (False, 2)


def test_a_wrong_register_fails_without_unknowns():
    text = "FAIL address 11 reads 1c after reset, not 4c\n19 passed, 1 failed\n"
    assert logic_bench.parse_reset_log(text) == (False, 0)


@pytest.mark.parametrize("text", [
    "",
    f"FAIL unknown output after release: {reset_vector([3])}\n",
    "FAIL unknown output after release: 00q1\n19 passed, 1 failed\n",
    f"FAIL unknown output after release: {reset_vector([3])}\n20 passed, 0 failed\n",
    "0 passed, 0 failed\n",
    "20 passed, 0 failed\n20 passed, 0 failed\n",
])
def test_a_missing_or_garbled_reset_log_fails(text):
    with pytest.raises(BenchError):
        logic_bench.parse_reset_log(text)


# step times

STEP = """\
  locked at 2301.5 ns at band 2 code 180, step of +1.5% flagged 12.5 ns later
flag_ns = 12.5
relock_ns = 1830.0
case lock_loss: pass
""" + VERILATOR_TAIL


def test_step_times_are_read_as_printed():
    assert logic_bench.parse_step_times(STEP, "lock_step_up") == {"flag_ns": 12.5,
                                                                  "relock_ns": 1830.0}
    never = STEP.replace("relock_ns = 1830.0", "relock_ns = -1.0")
    assert logic_bench.parse_step_times(never, "lock_step_up")["relock_ns"] == -1.0


@pytest.mark.parametrize("change", [
    ("flag_ns = 12.5\n", ""),
    ("relock_ns = 1830.0", "relock_ns = 1830.0x"),
    ("flag_ns = 12.5", "flag_ns = 12.5\nflag_ns = 12.5"),
])
def test_missing_or_garbled_step_times_fail(change):
    assert change[0] in STEP
    with pytest.raises(BenchError):
        logic_bench.parse_step_times(STEP.replace(*change), "lock_step_up")


# figures

def test_failures_count_every_miss_in_either_order():
    first = {"cold_1600_50": (True, ""), "drift_up": (False, "lock dropped")}
    second = dict(reversed(list(first.items())))
    for results in (first, second):
        lines = logic_bench.figures(results, True, 0)
        assert "case_drift_up = 1" in lines
        assert "case_cold_1600_50 = 0" in lines
        assert "failures = 1" in lines
    lines = logic_bench.figures(first, False, 2)
    assert lines[-2:] == ["failures = 2", "reset_unknowns = 2"]
    assert "case_reset = 1" in lines


# make's variables

VARIABLES = """\
MODEL_VERILATOR=verilator --binary --timing --assert --timescale 1ps/1fs -Wno-fatal
MODEL_SOURCES=/p/model/a.sv /p/model/b.sv
LOGIC_SOURCES=/p/rtl/suwquad_logic.sv
"""


def test_variables_from_make():
    values = logic_bench.parse_variables(VARIABLES)
    assert values["MODEL_VERILATOR"][:2] == ["verilator", "--binary"]
    assert values["MODEL_SOURCES"] == ["/p/model/a.sv", "/p/model/b.sv"]


@pytest.mark.parametrize("text", [
    VARIABLES.replace("LOGIC_SOURCES=/p/rtl/suwquad_logic.sv", "LOGIC_SOURCES="),
    VARIABLES.replace("MODEL_SOURCES", "MODEL_SOURCE"),
    VARIABLES + "MODEL_SOURCES=/p/model/c.sv\n",
])
def test_missing_or_repeated_variables_fail(text):
    with pytest.raises(BenchError):
        logic_bench.parse_variables(text)


def test_the_flow_prints_its_variables():
    values = logic_bench.make_variables()
    assert any(path.endswith("suwquad_ring_model.sv") for path in values["MODEL_SOURCES"])
    assert not any(path.endswith("suwquad_cosim.sv") for path in values["LOGIC_SOURCES"])


# running a case

def fake_bench(tmp_path, body):
    script = tmp_path / "tb_logic"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


def test_a_case_run_reads_its_closing_line(tmp_path):
    binary = fake_bench(tmp_path, "echo 'case cold: MISS 1 code changes in the hold'\n")
    result = logic_bench.run_case(binary, "cold_2000_50", ["+case=cold"], None, tmp_path)
    assert result == (False, "1 code changes in the hold")


@pytest.mark.parametrize("body", [
    "echo 'cold_start_ns = 1000'\nexit 1\n",
    "echo 'case cold: pass'\nexit 1\n",
    "echo 'case stop_restart: pass'\n",
])
def test_a_case_that_stops_or_crashes_fails(tmp_path, body):
    binary = fake_bench(tmp_path, body)
    with pytest.raises(BenchError):
        logic_bench.run_case(binary, "cold_2000_50", ["+case=cold"], None, tmp_path)


def test_no_run_folder_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        logic_bench.main([])
