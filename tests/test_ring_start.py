import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring_start  # noqa: E402
import ringdeck  # noqa: E402
import sampler_offset  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
GHZ = 1e9


def ring_wave(frequency=4.8 * GHZ, lag_deg=90.0, swing=0.8, q_offset=0.0, stop=3.5 * NS):
    """Differential I and Q pairs of a sine ring, Q lagging I by lag_deg."""
    time = np.arange(0.0, stop, 0.5 * PS)
    phase = 2 * np.pi * frequency * time
    vi = swing / 2 * np.sin(phase)
    vq = swing / 2 * (np.sin(phase - np.radians(lag_deg)) + q_offset)
    signals = {"ri_p": 0.35 + vi / 2, "ri_n": 0.35 - vi / 2, "rq_p": 0.35 + vq / 2,
               "rq_n": 0.35 - vq / 2}
    return time, signals


def differential(signals):
    return signals["ri_p"] - signals["ri_n"], signals["rq_p"] - signals["rq_n"]


def write_wrdata(path, time, signals):
    header = "time " + " ".join(f"v({name})" for name in signals)
    np.savetxt(path, np.column_stack([time, *signals.values()]), header=header, comments=" ",
               fmt="%.10e")
    return path


def figures(lines):
    return spice.figures("\n".join(lines))


# swing and frequency

def test_the_swing_is_taken_over_the_end_of_the_run_only():
    time = np.arange(0.0, 3.5 * NS, 0.5 * PS)
    # a ring that dies away: 0.8 V peak to peak for 2 ns, then 0.2 V
    amplitude = np.where(time < 2 * NS, 0.4, 0.1)
    vi = amplitude * np.sin(2 * np.pi * 4 * GHZ * time)
    assert ring_start.end_swing(time, vi) == pytest.approx(0.2, rel=1e-3)
    assert ring_start.end_swing(time, vi, 2.0 * NS) == pytest.approx(0.8, rel=1e-3)


def test_a_triangle_wave_gives_its_frequency_and_swing():
    time = np.arange(0.0, 3.5 * NS, 1 * PS)
    period = 250 * PS
    vi = 0.6 * (2 * np.abs((time / period) % 1 - 0.5) - 0.5)
    assert ring_start.frequency(time, vi) == pytest.approx(4 * GHZ, rel=1e-6)
    assert ring_start.end_swing(time, vi) == pytest.approx(0.6, rel=1e-6)


def test_the_frequency_comes_from_the_last_rising_crossings():
    # 3 GHz for the first 1.8 ns, then 4 GHz, phase continuous
    time = np.arange(0.0, 3.5 * NS, 0.5 * PS)
    frequency = np.where(time < 1.8 * NS, 3 * GHZ, 4 * GHZ)
    vi = np.sin(2 * np.pi * np.cumsum(frequency) * 0.5 * PS)
    assert ring_start.frequency(time, vi) == pytest.approx(4 * GHZ, rel=1e-4)


def test_a_flat_signal_has_no_frequency():
    time = np.arange(0.0, 3.5 * NS, 1 * PS)
    with pytest.raises(MeasureError, match="rising crossings"):
        ring_start.frequency(time, np.full_like(time, 0.45))


# quadrature

@pytest.mark.parametrize("error_deg", [5.0, -7.0])
def test_the_quadrature_error_has_its_sign_and_size(error_deg):
    time, signals = ring_wave(lag_deg=90.0 + error_deg)
    vi, vq = differential(signals)
    assert ring_start.quadrature(time, vi, vq) == pytest.approx(error_deg, abs=0.02)


def test_rising_and_falling_crossings_are_averaged():
    # an offset on Q moves its rising crossings early and its falling ones late by as much
    time, signals = ring_wave(lag_deg=95.0, q_offset=0.1)
    vi, vq = differential(signals)
    shift = np.degrees(np.arcsin(0.1))
    rise = ring_start.edge_quadrature(time, vi, vq, "rise")
    fall = ring_start.edge_quadrature(time, vi, vq, "fall")
    assert rise == pytest.approx(np.full(len(rise), 5.0 - shift), abs=0.02)
    assert fall == pytest.approx(np.full(len(fall), 5.0 + shift), abs=0.02)
    assert ring_start.quadrature(time, vi, vq) == pytest.approx(5.0, abs=0.02)


def test_only_whole_cycles_of_the_last_window_count():
    time, signals = ring_wave(frequency=3.2 * GHZ)
    vi, vq = differential(signals)
    # 1.5 ns at 3.2 GHz holds four whole cycles
    assert len(ring_start.edge_quadrature(time, vi, vq, "rise")) == 4
    # Q out by 20 degrees before the window, in quadrature inside it
    early = ring_wave(frequency=3.2 * GHZ, lag_deg=110.0)[1]
    inside = time >= time[-1] - 1.6 * NS
    for name in ("rq_p", "rq_n"):
        signals[name] = np.where(inside, signals[name], early[name])
    vi, vq = differential(signals)
    assert ring_start.quadrature(time, vi, vq) == pytest.approx(0.0, abs=0.02)


def test_q_leading_i_is_far_from_quadrature():
    time, signals = ring_wave(lag_deg=-90.0)
    vi, vq = differential(signals)
    assert abs(ring_start.quadrature(time, vi, vq)) == pytest.approx(180.0, abs=0.05)


def test_a_q_that_does_not_cross_once_a_cycle_fails():
    time, signals = ring_wave()
    vi, vq = differential(signals)
    with pytest.raises(MeasureError, match="crossings of vq"):
        ring_start.quadrature(time, vi, np.full_like(vq, 0.2))
    # twice the frequency on Q
    doubled = np.sin(2 * np.pi * 9.6 * GHZ * time - 1.0)
    with pytest.raises(MeasureError, match="one in each"):
        ring_start.quadrature(time, vi, doubled)


def test_nan_or_mismatched_traces_fail():
    time, signals = ring_wave()
    vi, vq = differential(signals)
    broken = vi.copy()
    broken[-100] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        ring_start.end_swing(time, broken)
    with pytest.raises(MeasureError, match="nan"):
        ring_start.quadrature(time, vi, np.where(time > 3 * NS, np.nan, vq))
    with pytest.raises(MeasureError):
        ring_start.frequency(time, vi[:-5])


# dead seeds, worst and spread

def fading_wave(decay_per_ns, stop=3.5 * NS):
    time = np.arange(0.0, stop, 0.5 * PS)
    return time, 0.4 * np.exp(-decay_per_ns * time / NS) * np.sin(2 * np.pi * 4.8 * GHZ * time)


def test_a_swing_that_still_falls_is_fading_and_a_steady_or_growing_one_is_not():
    # 5% a nanosecond over the half nanosecond between the two windows is 2.5%, inside 3%;
    # 10% a nanosecond is 5%, past it
    assert ring_start.fading(*fading_wave(0.10))
    assert not ring_start.fading(*fading_wave(0.05))
    assert not ring_start.fading(*fading_wave(0.0))
    assert not ring_start.fading(*fading_wave(-0.10))


def test_a_run_shorter_than_two_windows_cannot_tell_fading():
    with pytest.raises(MeasureError):
        ring_start.fading(*fading_wave(0.1, stop=0.9 * NS))


def test_a_doubtful_run_is_low_or_fading():
    reference = ring_start.Start(0.8, 4.8 * GHZ, 0.0)
    time, signals = ring_wave()
    assert not ring_start.doubtful(time, signals, reference)
    # 0.62 V is over half the seedless 0.8 V, so not dead, but under 80% of it
    time, low = ring_wave(swing=0.62)
    assert ring_start.doubtful(time, low, reference)
    assert not ring_start.is_dead(0.62, 0.8)
    time, vi = fading_wave(0.2)
    fade = {"ri_p": 0.35 + vi / 2, "ri_n": 0.35 - vi / 2, "rq_p": 0.35 + vi / 2, "rq_n": 0.35 - vi / 2}
    assert ring_start.doubtful(time, fade, ring_start.Start(0.8 * float(np.exp(-0.7)), 4.8 * GHZ))


def test_a_seed_under_half_the_seedless_swing_is_dead():
    assert ring_start.is_dead(0.39, 0.8)
    assert not ring_start.is_dead(0.41, 0.8)
    for swing, reference in ((0.3, 0.0), (np.nan, 0.8), (0.3, np.nan)):
        with pytest.raises(MeasureError):
            ring_start.is_dead(swing, reference)


def test_a_dead_seed_gives_only_its_swing_and_a_live_one_everything():
    reference = ring_start.measure_start(*ring_wave())
    assert reference.swing_v == pytest.approx(0.8, rel=1e-3)
    assert reference.f_hz == pytest.approx(4.8 * GHZ, rel=1e-5)
    assert reference.quad_deg == pytest.approx(0.0, abs=0.02)

    # a latched ring, both I nodes high and both Q nodes low
    time = np.arange(0.0, 3.5 * NS, 1 * PS)
    latched = {"ri_p": np.full_like(time, 0.6), "ri_n": np.full_like(time, 0.6),
               "rq_p": np.full_like(time, 0.05), "rq_n": np.full_like(time, 0.05)}
    dead = ring_start.measure_start(time, latched, reference)
    assert dead.dead and dead.swing_v == 0.0 and dead.quad_deg is None
    with pytest.raises(MeasureError):
        ring_start.measure_start(time, latched)

    live = ring_start.measure_start(*ring_wave(4.9 * GHZ, 93.0, 0.5), reference)
    assert not live.dead
    assert ring_start.freq_pct(live, reference) == pytest.approx(100 * (4.9 / 4.8 - 1), abs=1e-3)
    assert live.quad_deg == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("values, expected", [({1: 3.0, 2: -5.0}, (2, -5.0)),
                                              ({1: -5.0, 2: 3.0}, (1, -5.0)),
                                              ({1: 6.0, 2: -5.0}, (1, 6.0)),
                                              ({1: -5.0, 2: 6.0}, (2, 6.0))])
def test_the_worst_is_the_largest_magnitude_with_its_sign(values, expected):
    assert ring_start.worst(values) == expected


@pytest.mark.parametrize("values", [[0.5, -1.2, 0.3], [0.3, -1.2, 0.5]])
def test_the_spread_is_the_lowest_and_highest(values):
    assert ring_start.spread(values) == (-1.2, 0.5)


def test_no_values_or_a_nan_has_no_worst_or_spread():
    with pytest.raises(MeasureError):
        ring_start.worst({})
    with pytest.raises(MeasureError):
        ring_start.worst({1: np.nan, 2: 1.0})
    with pytest.raises(MeasureError):
        ring_start.spread([])
    with pytest.raises(MeasureError):
        ring_start.spread([1.0, np.nan])


# files

def test_a_run_reads_back_from_its_wrdata_file(tmp_path):
    time, signals = ring_wave(lag_deg=97.0)
    start = ring_start.measure_start(*ring_start.read_run(write_wrdata(tmp_path / "ring.txt", time,
                                                                       signals)))
    assert start.quad_deg == pytest.approx(7.0, abs=0.05)
    assert start.f_hz == pytest.approx(4.8 * GHZ, rel=1e-5)


def test_a_file_without_a_probe_or_with_a_nan_fails(tmp_path):
    time, signals = ring_wave()
    without = {name: values for name, values in signals.items() if name != "rq_n"}
    with pytest.raises(MeasureError, match="no vector rq_n"):
        ring_start.measure_start(*ring_start.read_run(write_wrdata(tmp_path / "short.txt", time,
                                                                   without)))
    signals["ri_p"] = signals["ri_p"].copy()
    signals["ri_p"][10] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        ring_start.measure_start(*ring_start.read_run(write_wrdata(tmp_path / "nan.txt", time,
                                                                   signals)))
    with pytest.raises(MeasureError, match="no such file"):
        ring_start.read_run(tmp_path / "none.txt")
    with pytest.raises(MeasureError, match="no rq_n"):
        ring_start.measure_start(time, without)


# figures

def settled(band=2, code=172, f_hz=4.8 * GHZ):
    return ringdeck.Settled(band, code, f_hz, 0.48, 0.43, {}, np.zeros(2), {})


def setting(name, starts, reference=ring_start.Start(0.8, 4.8 * GHZ, 0.1)):
    return ring_start.Setting(name, settled(), 4.8 * GHZ, reference, starts)


def test_figures_leave_out_dead_seeds_and_take_the_worst_of_the_live():
    starts = {1: ring_start.Start(0.82, 4.9 * GHZ, 2.0), 2: ring_start.Start(0.1),
              3: ring_start.Start(0.79, 4.7 * GHZ, -3.0)}
    found = figures(ring_start.setting_lines(setting("4p8", starts)))
    assert found["ring_start_4p8_band"] == 2 and found["ring_start_4p8_code"] == 172
    assert found["ring_start_4p8_seed2_swing_v"] == pytest.approx(0.1)
    assert "ring_start_4p8_seed2_freq_pct" not in found
    assert "ring_start_4p8_seed2_quad_deg" not in found
    assert found["ring_start_4p8_seed1_freq_pct"] == pytest.approx(100 * (4.9 / 4.8 - 1), abs=1e-3)
    assert found["ring_start_4p8_seed3_quad_deg"] == pytest.approx(-3.0)
    assert found["ring_dead_seeds_4p8"] == 1
    assert found["ring_quad_worst_4p8_deg"] == pytest.approx(-3.0)
    assert found["ring_quad_worst_4p8_seed"] == 3
    assert found["ring_freq_low_4p8_pct"] == pytest.approx(100 * (4.7 / 4.8 - 1), abs=1e-3)
    assert found["ring_freq_high_4p8_pct"] == pytest.approx(100 * (4.9 / 4.8 - 1), abs=1e-3)


def test_a_setting_with_every_seed_dead_prints_no_quadrature_or_spread():
    dead = setting("3p2", {1: ring_start.Start(0.01), 2: ring_start.Start(0.02)})
    live = setting("4p8", {1: ring_start.Start(0.8, 4.8 * GHZ, 1.0),
                           2: ring_start.Start(0.8, 4.8 * GHZ, -1.5)})
    lines = ring_start.figure_lines([live, dead], seeds=(1, 2))
    found = figures(lines)
    assert found["ring_dead_seeds_3p2"] == 2
    assert found["ring_dead_seeds_4p8"] == 0
    assert found["ring_dead_seeds"] == 2
    assert found["ring_start_runs"] == 6
    assert found["ring_quad_worst_4p8_deg"] == pytest.approx(-1.5)
    assert not [name for name in found if re.match(r"ring_(quad|freq)_.*3p2", name)]
    assert any("every seed dead" in line for line in lines)


def test_the_draw_line_names_the_seeds_and_sigma():
    line = ring_start.draw_line(range(1, 11))
    assert line.startswith("# ring mismatch:")
    assert "12 mV sigma, seeds 1 to 10 (numpy default_rng), ring first" in line


# decks

CELLS = """.subckt ring a b vdd vss
N1 a b vdd vdd pmos_lvt nfin=4 l=42n  $ latch
N2 a b vss vss nmos_lvt nfin=4 l=42n
C1 a vss 1f
.ends
.subckt bank a b line vdd vss
Nd line a vdd vdd pmos_lvt nfin=1
xe0 a b line vdd bank_element nfin=6
xe1 a b line vdd bank_element nfin=7
.ends
.subckt bank_element a b line vdd nfin=1
Na line a line vdd pmos_lvt nfin={nfin} l=42n
Nb line b line vdd pmos_lvt nfin={nfin} l=42n
.ends
"""


def draws(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_the_ring_draws_first_and_the_bank_after_from_one_generator(tmp_path, monkeypatch):
    (tmp_path / "cells.sp").write_text(CELLS)
    monkeypatch.setattr(spice, "cells_text", lambda: f".include {tmp_path / 'cells.sp'}\n")
    cells = ring_start.mismatch_cells(3)
    assert (cells.ring, cells.bank) == ("ring_seed3", "bank_seed3")
    blocks = {name: "\n".join(lines)
              for name, lines in sampler_offset.subckt_blocks(cells.text).items()}
    assert sorted(blocks) == ["bank_element_xe0_seed3", "bank_element_xe1_seed3", "bank_seed3",
                              "ring_seed3"]
    assert "xe0 a b line vdd bank_element_xe0_seed3 nfin=6" in blocks["bank_seed3"]
    assert "xe1 a b line vdd bank_element_xe1_seed3 nfin=7" in blocks["bank_seed3"]

    # ring, then the bank's own device, then each element copy in turn
    expected = np.random.default_rng(3).normal(0.0, 0.012, 7)
    assert draws(blocks["ring_seed3"]) == pytest.approx(expected[:2], rel=1e-5)
    assert draws(blocks["bank_seed3"]) == pytest.approx(expected[2:3], rel=1e-5)
    assert draws(blocks["bank_element_xe0_seed3"]) == pytest.approx(expected[3:5], rel=1e-5)
    assert draws(blocks["bank_element_xe1_seed3"]) == pytest.approx(expected[5:7], rel=1e-5)
    assert draws(ring_start.mismatch_cells(3).text) == draws(cells.text)
    assert draws(ring_start.mismatch_cells(4).text) != draws(cells.text)


def test_the_start_deck_runs_the_copies_from_the_preset_with_the_settled_supplies():
    cells = ringdeck.Cells(".subckt ring_seed3 a\n.ends ring_seed3", "ring_seed3", "bank_seed3")
    text = ring_start.start_deck(settled(), 4, cells, "seed 3", 3.502e-9)
    assert text.startswith("ring start at band 2 code 172, seed 3\n")
    assert ".subckt ring_seed3 a" in text
    assert re.search(r"^xring .* ring_seed3$", text, re.M)
    assert re.search(r"^xbank .* bank_seed3$", text, re.M)
    assert ringdeck.PRESET_NODES in text and ".ic v(vv)=0.48 v(xring.vr)=0.43" in text
    assert "tran 4p 3.502000e-09 uic\n" in text
    assert "wrdata ring.txt v(ri_p) v(ri_n) v(rq_p) v(rq_n)\n" in text
    assert "state.raw" not in text and ".option method=trap" in text
    plain = ring_start.start_deck(settled(), 6, ringdeck.Cells(), "seedless", 3.503e-9)
    assert re.search(r"^xring .* ring$", plain, re.M) and "delvtrand" not in plain


def test_the_largest_step_is_a_fiftieth_of_the_period_in_whole_picoseconds():
    assert ring_start.max_step_ps(4.8 * GHZ) == 4
    assert ring_start.max_step_ps(3.2 * GHZ) == 6
    assert ring_start.max_step_ps(5.0 * GHZ) == 4


# runs, without ngspice

def test_runs_are_measured_against_their_seedless_run(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "cells_text", lambda: CELLS)
    time = np.arange(0.0, 3.5 * NS, 1 * PS)
    latched = {name: np.full_like(time, 0.3) for name in ring_start.PROBES}
    waves = {None: ring_wave(), 1: ring_wave(4.9 * GHZ, 92.0), 2: (time, latched)}
    made = []

    def fake_run(folder, corner, settled, target_hz, cells=ringdeck.Cells(), label="seedless",
                 stop_ns=ring_start.RUN_NS):
        seed = None if label == "seedless" else int(label.split()[-1])
        made.append((Path(folder).relative_to(tmp_path).as_posix(), cells.ring))
        return waves[seed]

    monkeypatch.setattr(ring_start, "start_run", fake_run)
    settings = [ring_start.Setting("4p8", settled(), 4.8 * GHZ)]
    ring_start.run_starts(tmp_path, "tt", settings, seeds=(1, 2), jobs=2)
    # the latched draw is doubtful and runs again for longer before it is judged
    assert sorted(made) == [("start_4p8/seed1", "ring_seed1"), ("start_4p8/seed2", "ring_seed2"),
                            ("start_4p8/seed2/long", "ring_seed2"),
                            ("start_4p8/seedless", "ring")]
    found = settings[0]
    assert found.long_runs == [2]
    assert not found.starts[1].dead and found.starts[2].dead
    assert found.starts[1].quad_deg == pytest.approx(2.0, abs=0.02)


def test_a_failing_run_fails_the_whole_start(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "cells_text", lambda: CELLS)

    def fake_run(folder, corner, settled, target_hz, cells=ringdeck.Cells(), label="seedless",
                 stop_ns=ring_start.RUN_NS):
        if label == "seed 2":
            raise spice.SimError("ngspice failed")
        return ring_wave()

    monkeypatch.setattr(ring_start, "start_run", fake_run)
    with pytest.raises(spice.SimError):
        ring_start.run_starts(tmp_path, "tt", [ring_start.Setting("4p8", settled(), 4.8 * GHZ)],
                              seeds=(1, 2, 3))


def test_a_live_seed_that_cannot_be_measured_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "cells_text", lambda: CELLS)
    time, signals = ring_wave()
    # full swing on I, but Q never crosses
    broken = dict(signals, rq_p=np.full_like(time, 0.4), rq_n=np.full_like(time, 0.3))
    monkeypatch.setattr(ring_start, "start_run",
                        lambda folder, corner, settled, target_hz, cells=ringdeck.Cells(),
                        label="seedless", stop_ns=ring_start.RUN_NS:
                        (time, broken) if label == "seed 1" else (time, signals))
    with pytest.raises(MeasureError):
        ring_start.run_starts(tmp_path, "tt", [ring_start.Setting("4p8", settled(), 4.8 * GHZ)],
                              seeds=(1,))


def test_a_run_that_ngspice_gives_up_on_runs_again_at_a_half_and_a_third_of_the_step(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "prepare", lambda folder, corner: Path(folder))
    steps = []

    def fake_stop(folder, name, stop_s, write, step_ps):
        steps.append(step_ps)
        if len(steps) == 1:
            raise spice.SimError("timestep too small")
        write_wrdata(Path(folder) / "ring.txt", *ring_wave())

    monkeypatch.setattr(ringdeck, "run_to_stop", fake_stop)
    ring_start.start_run(tmp_path, "tt", settled(), 3.2 * GHZ)
    assert steps == [6, 3]

    steps.clear()

    def fails_twice(folder, name, stop_s, write, step_ps):
        steps.append(step_ps)
        if len(steps) < 3:
            raise spice.SimError("timestep too small")
        write_wrdata(Path(folder) / "ring.txt", *ring_wave())

    monkeypatch.setattr(ringdeck, "run_to_stop", fails_twice)
    ring_start.start_run(tmp_path, "tt", settled(), 3.2 * GHZ)
    assert steps == [6, 3, 2]

    steps.clear()

    def always_fails(folder, name, stop_s, write, step_ps):
        steps.append(step_ps)
        raise spice.SimError("timestep too small")

    monkeypatch.setattr(ringdeck, "run_to_stop", always_fails)
    with pytest.raises(spice.SimError):
        ring_start.start_run(tmp_path, "tt", settled(), 4.8 * GHZ)
    assert steps == [4, 2, 1]
