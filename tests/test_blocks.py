import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402

OUTPUT = """cold start at 2000 MHz, duty 48%
cold_start_ns = 2875.5
code_changes = 0
static_phase_deg = -3.25
case cold: pass
- tb/tb_logic.sv:580: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046
"""


def test_a_cold_case_is_read_as_printed():
    found = blocks.cold_result(OUTPUT)
    assert found == {"cold_start_ns": 2875.5, "code_changes": 0, "static_phase_deg": -3.25,
                     "locked": True, "pass": True}
    missed = OUTPUT.replace("case cold: pass", "case cold: MISS 1 code changes in the hold")
    assert not blocks.cold_result(missed)["pass"]


@pytest.mark.parametrize("change, message", [
    (("code_changes = 0\n", ""), "printed code_changes 0 times"),
    (("cold_start_ns = 2875.5", "cold_start_ns = 2875.5x"), "not a number"),
    (("code_changes = 0", "code_changes = 1.5"), "not a number"),
    (("static_phase_deg = -3.25", "static_phase_deg = nan"), "not finite"),
    (("case cold: pass\n", "case cold: pass\n$finish\n"), "last line"),
    (("case cold: pass\n", ""), "last line"),
    (("case cold: pass", "case cold: passed"), "last line"),
    (("code_changes = 0", "code_changes = 0\ncode_changes = 0"), "2 times"),
])
def test_a_missing_or_garbled_cold_line_fails(change, message):
    assert change[0] in OUTPUT
    with pytest.raises(blocks.BenchError, match=message):
        blocks.cold_result(OUTPUT.replace(*change))


NEVER = """cold start at 2000 MHz, duty 48%
  forwarded clock 2000.0 MHz at 48.0% duty, locked -1.0 ns after release
case cold: MISS never locked in 20000 ns
- tb/tb_logic.sv:636: Verilog $finish
"""


def test_a_case_that_never_locked_gives_no_figures():
    assert blocks.cold_result(NEVER) == {"locked": False, "pass": False}
    with pytest.raises(blocks.BenchError, match="printed lock figures"):
        blocks.cold_result(NEVER.replace("case cold", "code_changes = 0\ncase cold"))
    with pytest.raises(blocks.BenchError, match="printed cold_start_ns 0 times"):
        blocks.cold_result(NEVER.replace("MISS never locked", "MISS locked late"))


def test_an_empty_output_fails():
    with pytest.raises(blocks.BenchError):
        blocks.cold_result("")


def result(start, changes, phase):
    return {"cold_start_ns": start, "code_changes": changes, "static_phase_deg": phase,
            "locked": True, "pass": True}


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_takes_the_worst_of_each_figure_in_either_order(order):
    results = dict(list({1600: result(3100.0, 0, 1.5), 2000: result(2500.0, 2, -4.5),
                         2400: result(2200.0, 1, 3.0)}.items())[::order])
    assert blocks.cold_summary(results) == {
        "cold_start_us": 3.1, "cold_start_worst_mhz": 1600, "code_changes": 2,
        "code_changes_worst_mhz": 2000, "static_phase_deg": 4.5, "static_phase_worst_mhz": 2000}


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_names_the_lowest_of_equal_clocks_in_either_order(order):
    results = dict(list({1650: result(2000.0, 0, -2.0), 2150: result(2000.0, 0, 2.0),
                         2350: result(1500.0, 0, 1.0)}.items())[::order])
    summary = blocks.cold_summary(results)
    assert (summary["cold_start_worst_mhz"], summary["code_changes_worst_mhz"],
            summary["static_phase_worst_mhz"]) == (1650, 1650, 1650)


def test_the_sweep_covers_the_range_every_50_mhz():
    assert blocks.FORWARDED_MHZ[0] == 1600 and blocks.FORWARDED_MHZ[-1] == 2400
    assert len(blocks.FORWARDED_MHZ) == 17
    assert set(b - a for a, b in zip(blocks.FORWARDED_MHZ, blocks.FORWARDED_MHZ[1:])) == {50}


@pytest.mark.parametrize("order", [1, -1])
def test_a_clock_that_never_locked_leaves_every_row_without_a_figure(order):
    results = dict(list({1600: result(3100.0, 0, 1.5),
                         2000: {"locked": False, "pass": False}}.items())[::order])
    assert blocks.cold_summary(results) == {}


def test_no_results_fail():
    with pytest.raises(blocks.BenchError):
        blocks.cold_summary({})


def test_the_model_testbench_takes_the_models_and_the_logic_without_its_wrapper():
    names = [path.name for path in blocks.model_sources()]
    assert names[0] == "suwquad_model_file.sv"
    assert "suwquad_analog_model.sv" in names
    assert "suwquad_logic.sv" in names
    assert "suwquad_cosim.sv" not in names
    assert all(path.exists() for path in blocks.model_sources())


@pytest.mark.parametrize("mhz, name", [(1600, "3g2"), (1950, "3g2"), (1960, "4g8"),
                                       (2000, "4g8"), (2400, "4g8")])
def test_each_clock_runs_with_the_response_nearest_its_ring(mhz, name):
    assert blocks.nearest_response(mhz) == name
