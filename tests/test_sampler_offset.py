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
xinv2 out y vdd vss inverter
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

    # each instance names its own copy, parameters and continuation lines kept
    assert "xinv x out vdd vss inverter_xinv_seed3 drive=2" in text
    assert "xinv2 out y vdd vss inverter_xinv2_seed3" in text
    assert ".subckt inverter_xinv_seed3 a y vdd vss drive=1" in text
    assert "+ extra" in text
    assert "R1 y vss 1k" in text
    assert "; input" not in text and "$ reference" not in text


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
    assert "if bit != 0" in text and "if bit != 1" in text
    assert re.search(r"^xdut .* sampler_seed1$", text, re.M)
    bits = [line.split()[3] for line in text.splitlines() if line.startswith("voff")]
    assert bits == ["{vdd*1}", "{vdd*0}", "{vdd*0}", "{vdd*0}", "{vdd*0}", "{vdd*1}"]
    assert "echo run_done" in text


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
