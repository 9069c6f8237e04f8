import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sampler_offset  # noqa: E402
from measure import MeasureError  # noqa: E402

NETLIST = """* cells
.subckt pair a b out vdd vss
+ extra
Nin x a vdd vdd pmos_lvt nfin=4 ; input
Nref x b vdd vdd pmos_lvt nfin=4 $ reference
xinv x out vdd vss inverter drive=2
xinv2 out y vdd vss
+ inverter
R1 y vss 1k
.subckt inverter a y vdd vss drive=1
Np y a vdd vdd pmos_lvt nfin={drive}
Nn y a vss vss nmos_lvt nfin={drive}
.ends inverter
.ends pair
.subckt other a vss
Nx a a vss vss nmos_lvt nfin=1
.ends
"""


def draws(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_every_device_gets_its_own_draw():
    text, name = sampler_offset.mismatched(NETLIST, "pair", "seed3", np.random.default_rng(3))
    assert name == "pair_seed3"

    # two devices of the pair and two in each of its two inverter copies, none in the other cell
    values = draws(text)
    assert len(values) == 6
    assert len(set(values)) == 6
    assert "Nx" not in text
    expected = np.random.default_rng(3).normal(0.0, 0.012, 6)
    assert sorted(values) == pytest.approx(sorted(expected), rel=1e-5)

    # each instance names its own copy, parameters kept and continuation lines joined, also
    # where the subcircuit's name is on the continuation line
    assert "xinv x out vdd vss inverter_xinv_seed3 drive=2" in text
    assert "xinv2 out y vdd vss inverter_xinv2_seed3" in text
    assert ".subckt inverter_xinv_seed3 a y vdd vss drive=1" in text
    assert ".subckt pair_seed3 a b out vdd vss extra" in text
    assert "\ninverter\n" not in text and not re.search(r"\s\+", text)
    assert "R1 y vss 1k" in text
    assert "; input" not in text and "$ reference" not in text


def test_a_continuation_line_after_a_comment_joins_its_own_line():
    text = (".subckt two a vss\nxone a vss $ first\n* note\n+ leaf\nN2 a a vss vss nmos_lvt nfin=1\n"
            ".ends\n.subckt leaf a vss\nN1 a a vss vss nmos_lvt nfin=1\n.ends\n")
    copy, _ = sampler_offset.mismatched(text, "two", "s", np.random.default_rng(1))
    assert "xone a vss leaf_xone_s" in copy
    assert len(draws(copy)) == 2
    with pytest.raises(MeasureError, match="nothing to continue"):
        sampler_offset.mismatched("+ a\n.subckt two a vss\n.ends\n", "two", "s",
                                  np.random.default_rng(1))


def test_the_same_seed_draws_the_same_values_and_another_seed_does_not():
    first = draws(sampler_offset.mismatched(NETLIST, "pair", "a", np.random.default_rng(1))[0])
    again = draws(sampler_offset.mismatched(NETLIST, "pair", "a", np.random.default_rng(1))[0])
    other = draws(sampler_offset.mismatched(NETLIST, "pair", "a", np.random.default_rng(2))[0])
    assert first == again
    assert first != other


def test_the_draws_have_the_given_sigma():
    big = "\n".join([".subckt many a vss"] + [f"N{i} a a vss vss nmos_lvt nfin=1"
                                             for i in range(4000)] + [".ends"])
    values = draws(sampler_offset.mismatched(big, "many", "s", np.random.default_rng(5))[0])
    assert np.std(values) == pytest.approx(0.012, rel=0.05)
    assert abs(np.mean(values)) < 0.001


def test_a_device_with_m_draws_sigma_over_its_root():
    # 4000 devices of m=4 spread half as much as single ones, and m=1 as none
    for line, spread in (("nfin=1 m=4", 0.006), ("nfin=4 m=1", 0.012), ("nfin=2", 0.012)):
        big = "\n".join([".subckt many a vss"] + [f"N{i} a a vss vss nmos_lvt {line}"
                                                 for i in range(4000)] + [".ends"])
        values = draws(sampler_offset.mismatched(big, "many", "s", np.random.default_rng(5))[0])
        assert np.std(values) == pytest.approx(spread, rel=0.05)


def test_a_garbled_m_fails():
    for value in ("two", "0", "1.5"):
        text = f".subckt one a vss\nN1 a a vss vss nmos_lvt nfin=1 m={value}\n.ends"
        with pytest.raises(MeasureError, match="m="):
            sampler_offset.mismatched(text, "one", "s", np.random.default_rng(1))


def test_a_missing_subcircuit_or_ends_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        sampler_offset.mismatched(NETLIST, "sampler", "s", np.random.default_rng(1))
    with pytest.raises(MeasureError, match="has no .ends"):
        sampler_offset.mismatched(NETLIST.replace(".ends pair", ""), "pair", "s",
                                  np.random.default_rng(1))


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_offset_is_the_largest_magnitude_in_either_order(order):
    offsets = dict(list({1: 4.0, 2: -9.5, 3: 7.0}.items())[::order])
    assert sampler_offset.worst_offset(offsets) == (2, -9.5)
    offsets = dict(list({1: 12.0, 2: -9.5, 3: 7.0}.items())[::order])
    assert sampler_offset.worst_offset(offsets) == (1, 12.0)


def test_no_seeds_fail():
    with pytest.raises(MeasureError):
        sampler_offset.worst_offset({})


def test_the_true_zero_moves_against_the_split():
    # a split 6 mV above zero at code 32 with 3 mV a code: the threshold is zero two codes lower
    assert sampler_offset.true_zero(6.0, 3.0) == pytest.approx(30.0)
    assert sampler_offset.true_zero(-3.0, 1.5) == pytest.approx(34.0)
    with pytest.raises(MeasureError, match="positive"):
        sampler_offset.true_zero(1.0, -3.0)


def test_the_offset_deck_checks_both_ends_before_it_bisects():
    text = sampler_offset.offset_deck(0.2, 0.7, "sampler_seed1", ".subckt sampler_seed1\n.ends", 33)
    assert text.count("  tran 2p ") == 3
    assert f"while n lt {sampler_offset.STEPS}" in text
    lines = text.splitlines()
    ends = [line for line in lines if line.startswith("  let vp = ")][:2]
    assert ends == ["  let vp = 0.2 + (-0.12)/2", "  let vp = 0.2 + (0.12)/2"]
    assert [line for line in lines if line.startswith("if bit ne ")] == ["if bit ne 0", "if bit ne 1"]

    # a decision of 1 means the split lies below the tried difference
    after = lines.index("  if bit = 1")
    assert lines[after + 1:after + 4] == ["    let high = mid", "  else", "    let low = mid"]
    assert re.search(r"^xdut .* sampler_seed1$", text, re.M)
    bits = [line.split()[3] for line in text.splitlines() if line.startswith("voff")]
    assert bits == ["{vdd*1}", "{vdd*0}", "{vdd*0}", "{vdd*0}", "{vdd*0}", "{vdd*1}"]
    assert "echo run_done" in text


def test_the_deck_has_no_inequality_that_ngspice_reads_as_false():
    # ngspice reads != in a control block as a vector named ! and the comparison as false
    text = sampler_offset.offset_deck(0.2, 0.7)
    control = text.split(".control", 1)[1]
    assert "!=" not in control


def held_state(text):
    ic = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(ic) == 1
    return dict(item[2:].split(")=") for item in ic[0].split()[1:])


def test_the_operating_point_is_solved_in_the_reset_state():
    text = sampler_offset.offset_deck(0.2, 0.7)
    held = held_state(text)
    assert held["xdut.q"] == "0" and held["xdut.hold_n"] == "{vdd}"
    assert held["xdut.clk"] == "0" and held["xdut.clk_n"] == "{vdd}"
    assert held["qpol"] == "{vdd}" and held["xdut.xlatch_q.out_n"] == "0"

    # ckl is high when the operating point is solved, so the clock latch is cleared
    assert re.search(r"^vckl ckl 0 pulse\(\{vdd\} 0 1\.0+e-10 ", text, re.M)

    # no decision skips the operating point, and its fallback steps finer than the circuit's edges
    trans = [line.split() for line in text.splitlines() if line.startswith("  tran ")]
    assert len(trans) == 3 and not any("uic" in words for words in trans)
    control = text.split(".control\n", 1)[1].splitlines()
    assert control[0] == "optran 1 1 1 10p 100n 0"


def test_bb_starts_from_the_previous_decision():
    after_zero = held_state(sampler_offset.offset_deck(0.2, 0.7, previous=0))
    after_one = held_state(sampler_offset.offset_deck(0.2, 0.7, previous=1))
    assert after_zero["bb"] == "0" and after_zero["xdut.xlatch_i.out_n"] == "{vdd}"
    assert after_one["bb"] == "{vdd}" and after_one["xdut.xlatch_i.out_n"] == "0"
    assert held_state(sampler_offset.offset_deck(0.2, 0.7)) == after_one
    with pytest.raises(MeasureError, match="previous decision"):
        sampler_offset.offset_deck(0.2, 0.7, previous=2)


@pytest.mark.parametrize("after_zero, after_one", [(2.0, 2.5), (2.5, 2.0)])
def test_both_ways_gives_the_mean_and_the_hysteresis(monkeypatch, tmp_path, after_zero, after_one):
    def run(deck, folder):
        previous = 1 if held_state(Path(deck).read_text())["bb"] == "{vdd}" else 0
        split = (after_zero, after_one)[previous]
        return f"split_mv = {split}\nsplit_errors = 0\nsplit_missing = 0\nrun_done\n"

    monkeypatch.setattr(sampler_offset.spice, "run", run)
    mean, hysteresis = sampler_offset.split_both_ways(tmp_path, "tt", 0.2, 0.7)
    assert mean == pytest.approx(2.25)
    assert hysteresis == pytest.approx(after_one - after_zero)
    assert (tmp_path / "after0" / "offset.sp").exists() and (tmp_path / "after1" / "offset.sp").exists()


def test_the_decision_is_read_after_the_pick_and_before_ckl_rises():
    text = sampler_offset.offset_deck(0.2, 0.7)
    reads = [float(value) for value in re.findall(r"find v\(\S+\) at=(\S+)", text)]
    assert len(reads) == 9 and reads == pytest.approx([0.53e-9] * 9)
    stop = float(re.search(r"^  tran 2p (\S+) ", text, re.M).group(1))
    assert stop == pytest.approx(0.535e-9)
    pick = re.search(r"^vpick pick 0 pwl\((.*)\)$", text, re.M).group(1).split()
    assert float(pick[4]) < 0.22e-9 < float(pick[6])
    ckl = re.search(r"^vckl ckl 0 pulse\((.*)\)$", text, re.M).group(1).split()
    assert ckl[3] == "15p"
    rises_at = float(ckl[2]) + 15e-12 + float(ckl[5])
    assert rises_at == pytest.approx(0.55e-9)


def test_a_failed_measure_reads_as_no_decision():
    lines = sampler_offset.offset_deck(0.2, 0.7).splitlines()
    for name in ("level", "above", "below"):
        measures = [i for i, line in enumerate(lines) if line.startswith(f"  meas tran {name} ")]
        assert len(measures) == 3
        assert all(lines[i - 1] == f"  let {name} = vsup/2" for i in measures)
    assert "  if abs(above - below) lt 0.6*vsup" in lines
    assert "  if bit ne (above gt below)" in lines


def fake_log(monkeypatch, text):
    monkeypatch.setattr(sampler_offset.spice, "run", lambda deck, folder: text + "run_done\n")


def test_the_split_is_read_from_the_log(monkeypatch, tmp_path):
    fake_log(monkeypatch, "split_mv = -2.5\nsplit_errors = 0\nsplit_missing = 0\n")
    assert sampler_offset.split_mv(tmp_path, "tt", 0.2, 0.7) == pytest.approx(-2.5)
    fake_log(monkeypatch, "split_mv = 3.75\nsplit_errors = 0\nsplit_missing = 0\n")
    assert sampler_offset.split_mv(tmp_path, "tt", 0.2, 0.7) == pytest.approx(3.75)


@pytest.mark.parametrize("log, message", [
    ("split_mv = 1.0\nsplit_errors = 0\nsplit_missing = 2\n", "2 decisions missing"),
    ("split_mv = 1.0\nsplit_errors = 0\n", "no count of decisions missing"),
    ("split_mv = 1.0\nsplit_errors = 1\nsplit_missing = 0\n", "1 decisions at no logic level"),
    ("split_mv = 1.0\nsplit_missing = 0\n", "no count of decisions"),
    ("split_errors = 0\nsplit_missing = 0\n", "no split"),
    ("split_mv = 119.8\nsplit_errors = 0\nsplit_missing = 0\n", "end of the 120 mV range"),
    ("split_mv = -119.8\nsplit_errors = 0\nsplit_missing = 0\n", "end of the 120 mV range"),
    ("split_mv = garbled\nsplit_errors = 0\nsplit_missing = 0\n", "no split"),
])
def test_a_missing_or_bad_split_fails(monkeypatch, tmp_path, log, message):
    fake_log(monkeypatch, log)
    with pytest.raises(MeasureError, match=message):
        sampler_offset.split_mv(tmp_path, "tt", 0.2, 0.7)


def test_the_pick_takes_the_slimmers_width_at_half_supply(monkeypatch):
    import sampler
    monkeypatch.setattr(sampler, "PICK_FLAT", sampler.PICK_FLAT)
    sampler_offset.set_pick_width(18e-12)
    assert sampler.PICK_FLAT == pytest.approx(14e-12)
    points = sampler.pick_points([1e-9]).split()
    times = [float(value) for value in points[0::2]]
    # half height is crossed halfway up each 4 ps edge, 18 ps apart and centred on 1 ns
    assert times[1] + 2e-12 == pytest.approx(1e-9 - 9e-12)
    assert times[3] + 2e-12 == pytest.approx(1e-9 + 9e-12)
    with pytest.raises(MeasureError, match="cannot be drawn"):
        sampler_offset.set_pick_width(6e-12)


def test_included_cells_are_inlined_for_the_mismatch_copies(tmp_path):
    inner = tmp_path / "pair.sp"
    inner.write_text(NETLIST)
    outer = tmp_path / "cells.sp"
    outer.write_text(f'* cells\n.include "{inner}"\n')
    text = sampler_offset.inline_includes(f".include {outer}\n* tail\n")
    assert ".subckt pair" in text and "* tail" in text and ".include" not in text
    copy, name = sampler_offset.mismatched(text, "pair", "s", np.random.default_rng(1))
    assert name == "pair_s" and "delvtrand=" in copy


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        sampler_offset.inline_includes(f'.include "{tmp_path / "gone.sp"}"\n')


def test_an_offset_copy_puts_each_given_offset_on_its_own_device_and_none_elsewhere():
    text, name = sampler_offset.offset_copy(NETLIST, "pair", "case",
                                            {"Nref": -0.0244, "xinv2.Nn": 0.0105})
    assert name == "pair_case"
    blocks = sampler_offset.subckt_blocks(text)
    values = {(block, line.split()[0]): float(re.search(r"delvtrand=(\S+)", line).group(1))
              for block, lines in blocks.items() for line in lines
              if line.startswith("N")}
    assert values == {("pair_case", "Nin"): 0.0, ("pair_case", "Nref"): -0.0244,
                      ("inverter_xinv_case", "Np"): 0.0, ("inverter_xinv_case", "Nn"): 0.0,
                      ("inverter_xinv2_case", "Np"): 0.0, ("inverter_xinv2_case", "Nn"): 0.0105}


def test_an_offset_on_a_device_that_is_not_there_fails():
    with pytest.raises(MeasureError, match="no FinFET xinv3.Nn"):
        sampler_offset.offset_copy(NETLIST, "pair", "case", {"Nin": 0.001, "xinv3.Nn": 0.001})
    with pytest.raises(MeasureError, match="no FinFET R1"):
        sampler_offset.offset_copy(NETLIST, "pair", "case", {"R1": 0.001})
