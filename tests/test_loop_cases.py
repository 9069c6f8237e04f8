import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

CASE = """[[case]]
name = "ss_trim_end"
corner = "ss"
band = 1
code = 235
t0 = 32
delay = 3
phase_step_ns = 45.0
frequency_step_ns = 60.0
stop_ns = 85.0
frequency_step_pct = 0.2
"""
STEPS = (45.0, 60.0)


def write(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


def test_a_case_reads_its_codes_and_steps(tmp_path):
    (case,) = loop.read_cases(write(tmp_path, CASE))
    assert (case.name, case.corner, case.band, case.code, case.t0, case.delay) == (
        "ss_trim_end", "ss", 1, 235, 32, 3)
    assert case.steps_ns == (45.0, 60.0, 85.0)
    assert case.frequency_step_pct == pytest.approx(0.2)


def test_the_projects_case_is_the_sign_off_comparison_at_ss():
    (case,) = loop.read_cases()
    assert (case.corner, case.band, case.code, case.t0, case.delay) == ("ss", 1, 235, 32, 3)
    assert case.steps_ns == (loop.PHASE_STEP_NS, loop.FREQUENCY_STEP_NS, loop.STOP_NS)
    assert case.frequency_step_pct == pytest.approx(-100 * loop.PERIOD_CHANGE)


@pytest.mark.parametrize("text, message", [
    ("", "no case"),
    ("[[case]\n", "loop cases"),
    (CASE.replace('"ss_trim_end"', '"ss trim end"'), "plain name"),
    (CASE.replace('corner = "ss"', "corner = 3"), "corner"),
    (CASE.replace("code = 235", "code = 512"), "code 512"),
    (CASE.replace("code = 235", 'code = "235"'), "code"),
    (CASE.replace("delay = 3", "delay = true"), "delay"),
    (CASE.replace("t0 = 32", "t0 = -1"), "t0 -1"),
    (CASE.replace("band = 1\n", ""), "band None"),
    (CASE.replace("stop_ns = 85.0", "stop_ns = -85.0"), "positive"),
    (CASE.replace("frequency_step_pct = 0.2", 'frequency_step_pct = "0.2"'), "positive"),
    (CASE + "kinder = 1\n", "unknown kinder"),
    (CASE + CASE, "given twice"),
    (CASE + CASE.replace('"ss_trim_end"', '"other"'), "two cases at one corner"),
])
def test_a_garbled_case_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        loop.read_cases(write(tmp_path, text))


def test_a_missing_cases_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="loop cases"):
        loop.read_cases(tmp_path / "none.toml")


def test_a_case_gives_its_preset_and_takes_the_same_codes_given():
    (case,) = loop.read_cases()
    given = {"band": None, "code": None, "t0": None, "delay": None}
    assert loop.case_preset(case, STEPS, 85.0, given) == {"band": 1, "code": 235, "t0": 32,
                                                         "delay": 3}
    given.update(code=235, delay=3)
    assert loop.case_preset(case, STEPS, 85.0, given)["code"] == 235


@pytest.mark.parametrize("steps, stop, given, message", [
    ((45.0, 60.0), 85.0, {"delay": 2}, "delay 2 against the case's 3"),
    ((45.0, 60.0), 85.0, {"code": 234}, "code 234 against the case's 235"),
    ((55.0, 60.0), 85.0, {}, "steps at 55.0"),
    ((45.0, 70.0), 85.0, {}, "steps at 45.0 and 70.0"),
    ((45.0, 60.0), 100.0, {}, "a stop at 100.0"),
])
def test_a_case_runs_only_as_it_stands(steps, stop, given, message):
    (case,) = loop.read_cases()
    with pytest.raises(MeasureError, match=message):
        loop.case_preset(case, steps, stop, given)


def test_a_case_with_another_frequency_step_fails():
    (case,) = loop.read_cases()
    with pytest.raises(MeasureError, match="frequency step of 0.2% against the case's .* 0.1%"):
        loop.case_preset(case._replace(frequency_step_pct=0.1), STEPS, 85.0, {})


def test_the_bench_refuses_a_case_changed_on_its_command_line(tmp_path, capsys):
    cases = write(tmp_path, CASE)
    code = loop.main(["--corner", "ss", "--dir", str(tmp_path / "run"), "--cases", str(cases),
                      "--delay", "2"])
    assert code == 2
    assert "delay 2 against the case's 3" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_the_bench_fails_on_a_garbled_cases_file(tmp_path, capsys):
    code = loop.main(["--corner", "tt", "--dir", str(tmp_path / "run"), "--cases",
                      str(write(tmp_path, "[[case]\n"))])
    assert code == 2
    assert "loop cases" in capsys.readouterr().err
