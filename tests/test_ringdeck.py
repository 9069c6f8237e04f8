import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ringdeck  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9


# deck

def test_code_lines_decode_both_ways():
    unary, binary = ringdeck.code_lines(356)
    assert sum(unary) == 11 and unary[:11] == [1] * 11
    assert binary == [0, 0, 1, 0, 0]
    assert sum(unary) * 32 + sum(bit << i for i, bit in enumerate(binary)) == 356


def test_the_netlist_keeps_every_load_and_drives_boost_from_band_t2():
    text = ringdeck.netlist(4, 256)
    for load in ("xbuf_i", "xbuf_q", "xsampler", "xdiv", "cip ip 0 10f"):
        assert load in text
    assert "xring inj injb rel relb bt2 run" in text
    assert "\nvbt2 bt2 0 {vdd*1}" in text
    assert "\nvbt2 bt2 0 {vdd*0}" in ringdeck.netlist(2, 256)


def test_a_state_starts_without_uic_and_the_preset_with_it():
    state = {"ri_p": 0.1, "xring.vr": 0.45, "vv": 0.5}
    held = ringdeck.deck("t", ringdeck.netlist(1, 3), 1.25e-9, state)
    assert "tran 2.5p 1.250000e-09\n" in held
    assert ".ic v(xring.vr)=0.45" in held and ".ic v(ri_p)=0.1" in held
    assert ringdeck.PRESET not in held
    preset = ringdeck.deck("t", ringdeck.netlist(1, 3), 1.25e-9)
    assert "tran 2.5p 1.250000e-09 uic\n" in preset and ringdeck.PRESET in preset
    assert "write state.raw" in preset and "set filetype=binary" in preset


def test_stops_fall_between_grid_points():
    assert ringdeck.stop_time(1.0e-9) == pytest.approx(1.00125e-9, rel=1e-9)
    assert ringdeck.stop_time(1.0e-9, fraction=0.3) == pytest.approx(1.00075e-9, rel=1e-9)
    assert ringdeck.stop_time(1.0019e-9) == pytest.approx(1.00125e-9, rel=1e-9)


def test_a_vanishing_step_counts_only_at_the_stop(tmp_path):
    log = tmp_path / "ring.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 3.17375e-09, timestep = 3e-24\n")
    assert ringdeck.ended_at_stop(log, 3.17375e-9)
    assert not ringdeck.ended_at_stop(log, 3.5e-9)
    assert not ringdeck.ended_at_stop(tmp_path / "none.log", 3.17375e-9)
    log.write_text("run_done\n")
    assert not ringdeck.ended_at_stop(log, 3.17375e-9)


# final state

def raw_file(path, names, rows, points=None):
    listed = "".join(f"\t{i}\t{name}\t{kind}\n" for i, (name, kind) in enumerate(names))
    head = (f"Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
            f"No. Points: {points or len(rows)}\nVariables:\n{listed}Binary:\n")
    path.write_bytes(head.encode() + np.asarray(rows, dtype="<f8").tobytes())
    return path


NAMES = [("time", "time"), ("v(ri_p)", "voltage"), ("v(ri_n)", "voltage"), ("v(vv)", "voltage"),
         ("v(xring.vr)", "voltage"), ("v(xring.n1p#dbody)", "voltage"), ("i(vdd)", "current")]


def test_the_state_is_the_last_point_without_internal_nodes(tmp_path):
    rows = [[0.0, 0.1, 0.2, 0.5, 0.45, 0.3, 1e-4], [1e-9, 0.4, 0.05, 0.51, 0.44, 0.2, 2e-4]]
    state = ringdeck.read_state(raw_file(tmp_path / "s.raw", NAMES, rows))
    assert state == {"ri_p": 0.4, "ri_n": 0.05, "vv": 0.51, "xring.vr": 0.44}


def test_a_truncated_or_foreign_state_fails(tmp_path):
    rows = [[0.0, 0.1, 0.2, 0.5, 0.45, 0.3, 1e-4]]
    with pytest.raises(MeasureError, match="truncated"):
        ringdeck.read_state(raw_file(tmp_path / "short.raw", NAMES, rows, points=2))
    (tmp_path / "text.raw").write_text("Title: t\nValues:\n0 1 2\n")
    with pytest.raises(MeasureError, match="not a binary"):
        ringdeck.read_state(tmp_path / "text.raw")
    with pytest.raises(MeasureError, match="no such file"):
        ringdeck.read_state(tmp_path / "none.raw")
    without_supply = [name for name in NAMES if name[0] != "v(xring.vr)"]
    with pytest.raises(MeasureError, match="no xring.vr"):
        ringdeck.read_state(raw_file(tmp_path / "ring.raw", without_supply, [[0.0] * 6]))


# cycles and extrapolation

def test_cycles_give_each_period_and_the_mean_over_it():
    time = np.arange(0.0, 2 * NS, 0.5e-12)
    vi = np.sin(2 * np.pi * 5e9 * time + 0.2)
    supply = 0.45 + 0.01 * np.sin(2 * np.pi * 10e9 * time) + 2e6 * time
    ends, periods, means = ringdeck.cycles(time, vi, {"vr": supply})
    assert len(periods) == 9
    assert periods == pytest.approx(np.full(9, 200e-12), rel=1e-4)
    # the ripple averages out over a whole cycle, the ramp gives its mean over the cycle
    assert means["vr"] == pytest.approx(0.45 + 2e6 * (ends - 100e-12), abs=2e-6)


@pytest.mark.parametrize("start", [0.44, 0.46])
def test_a_geometric_approach_extrapolates_to_its_end_from_either_side(start):
    series = 0.45 + (start - 0.45) * 0.7 ** np.arange(9)
    assert ringdeck.extrapolate(series) == pytest.approx(0.45, abs=1e-6)
    assert abs(ringdeck.extrapolate(series[:6]) - 0.45) < 1e-4


def test_flat_or_alternating_series_give_their_last_window():
    assert ringdeck.extrapolate([0.45] * 6) == pytest.approx(0.45)
    alternating = [0.45, 0.46, 0.45, 0.47, 0.45, 0.44]
    assert ringdeck.extrapolate(alternating) == pytest.approx(np.mean(alternating[4:]))
    with pytest.raises(MeasureError):
        ringdeck.extrapolate([0.45, 0.46])


# the run procedure, on a ring whose frequency follows its supply

class FakeRing(ringdeck.Ring):
    """A first-order supply with a 0.9 ns time constant that sets the frequency."""

    TAU = 0.9e-9
    GAIN = 30e9

    def __init__(self, workdir, settled=None):
        super().__init__(workdir, "tt")
        self.calls = []
        self.settled = settled or (lambda band, code: (0.40 + 1e-4 * code, 5e9 / 1.19 ** band))

    def simulate(self, folder, band, code, stop_s, state):
        self.calls.append((band, code))
        vr_end, f_end = self.settled(band, code)
        vr0 = 0.47 if state is None else state["xring.vr"]
        time = np.arange(0.0, stop_s, 1e-12)
        vr = vr_end + (vr0 - vr_end) * np.exp(-time / self.TAU)
        frequency = f_end + self.GAIN * (vr - vr_end)
        phase = np.cumsum(frequency) * 1e-12
        vi = np.sin(2 * np.pi * phase + 0.3)
        signals = {"ri_p": 0.2 + vi / 10, "ri_n": 0.2 - vi / 10, "rq_p": 0 * vi, "rq_n": 0 * vi,
                   "vv": vr + 0.05, "xring.vr": vr}
        final = {"ri_p": signals["ri_p"][-1], "ri_n": signals["ri_n"][-1], "vv": vr[-1] + 0.05,
                 "xring.vr": vr[-1]}
        Path(folder).mkdir(parents=True, exist_ok=True)
        return time, signals, final


def test_runs_settle_near_the_true_frequency_and_are_not_repeated(tmp_path):
    ring = FakeRing(tmp_path)
    first = ring.run(2, 256)
    assert first.runs >= 2
    assert first.f_hz == pytest.approx(5e9 / 1.19 ** 2, rel=3e-5)
    assert first.vr == pytest.approx(0.4256, abs=2e-4)
    calls = len(ring.calls)
    assert ring.run(2, 256) is first and len(ring.calls) == calls
    later = ring.run(3, 300)
    assert later.f_hz == pytest.approx(5e9 / 1.19 ** 3, rel=3e-5)
    assert (tmp_path / "ring_b3_c300" / "settled.txt").is_file()
    assert ring.frequency(3, 300) == later.f_hz


def test_a_start_is_taken_from_the_same_code_before_the_nearest_code(tmp_path):
    ring = FakeRing(tmp_path)
    ring.run(2, 256)
    ring.run(2, 0)
    assert ring.nearest(3, 0).code == 0
    assert ring.nearest(2, 200).code == 256


def test_a_strict_run_settles_further_from_a_tail(tmp_path):
    ring = FakeRing(tmp_path)
    ring.run(2, 256)
    loose = ring.run(2, 356)
    assert ringdeck.DRIFT < loose.drift <= ringdeck.TAIL
    assert loose.f_hz == pytest.approx(5e9 / 1.19 ** 2, rel=5e-5)
    strict = ring.run(2, 356, strict=True)
    assert strict.drift <= ringdeck.DRIFT and strict.runs > loose.runs
    assert ring.run(2, 356) is strict


def test_a_wave_is_long_enough_for_the_replay(tmp_path):
    ring = FakeRing(tmp_path)
    ring.run(0, 0)
    short = ring.run(0, 511)
    assert short.time[-1] < ringdeck.WAVE_NS * 1e-9
    wave = ring.run(0, 511, wave=True)
    assert wave.time[-1] >= 0.99 * ringdeck.WAVE_NS * 1e-9 and wave.runs > short.runs
    assert ring.run(0, 511, wave=True) is wave


def test_a_ring_that_never_settles_fails(tmp_path):
    ring = FakeRing(tmp_path)
    ring.TAU = 10e-9
    ring.GAIN = 3e12
    with pytest.raises(spice.SimError, match="did not settle"):
        ring.run(2, 256)
    assert len(ring.calls) == ringdeck.RUNS


def test_a_kept_setting_reads_back_and_a_missing_one_fails(tmp_path):
    ring = FakeRing(tmp_path)
    run = ring.run(1, 40)
    assert ringdeck.read_settled(tmp_path, 1, 40) == pytest.approx(run.f_hz, rel=1e-8)
    with pytest.raises(spice.SimError):
        ringdeck.read_settled(tmp_path, 1, 41)
    (tmp_path / "ring_b1_c40" / "settled.txt").write_text("vv = 0.5\n")
    with pytest.raises(spice.SimError):
        ringdeck.read_settled(tmp_path, 1, 40)


def test_a_run_ending_at_its_stop_is_made_again_and_any_other_failure_stands(tmp_path, monkeypatch):
    stops = []

    def failing_at(times):
        def run(deck, folder):
            stop = stops[-1]
            if len(stops) <= times:
                (tmp_path / "ring.log").write_text(
                    f"Timestep too small; time = {stop:.6e}, timestep = 3e-24\n")
                raise spice.SimError("vanishing step")
            return "run_done"
        return run

    def write(stop):
        stops.append(stop)
        return f"deck {stop}"

    monkeypatch.setattr(spice, "run", failing_at(2))
    assert ringdeck.run_to_stop(tmp_path, "ring", 3.17e-9, write) == "run_done"
    assert [round(s / 2.5e-12 % 1, 3) for s in stops] == [0.5, 0.3, 0.8]
    assert (tmp_path / "ring.sp").read_text() == f"deck {stops[-1]}"

    stops.clear()
    monkeypatch.setattr(spice, "run", failing_at(3))
    with pytest.raises(spice.SimError):
        ringdeck.run_to_stop(tmp_path, "ring", 3.17e-9, write)
    assert len(stops) == 3

    stops.clear()

    def elsewhere(deck, folder):
        (tmp_path / "ring.log").write_text("Timestep too small; time = 1.0e-10, timestep = 3e-24\n")
        raise spice.SimError("early stop")

    monkeypatch.setattr(spice, "run", elsewhere)
    with pytest.raises(spice.SimError):
        ringdeck.run_to_stop(tmp_path, "ring", 3.17e-9, write)
    assert len(stops) == 1
