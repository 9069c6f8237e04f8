import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import prc  # noqa: E402

PERIOD = 200e-12


def crossings(offset, count=12):
    rises = np.arange(count) * PERIOD + offset
    return rises, rises + PERIOD / 2


def test_an_earlier_ring_reads_as_an_advance():
    reference = crossings(0.0)
    advanced = crossings(-5e-12)
    shift, spread = prc.phase_shift(reference, advanced, 1e-9, 2)
    assert shift == pytest.approx(9.0)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_a_later_ring_reads_as_a_retard():
    shift, _ = prc.phase_shift(crossings(0.0), crossings(2.5e-12), 1e-9, 2)
    assert shift == pytest.approx(-4.5)


def test_the_shift_uses_the_local_reference_period():
    reference = crossings(0.0)
    slow = tuple(times * 2 for times in reference)
    shift, _ = prc.phase_shift(slow, tuple(times - 4e-12 for times in slow), 2e-9, 2)
    assert shift == pytest.approx(3.6)


def test_a_run_that_ends_before_the_window_fails():
    with pytest.raises(measure.MeasureError):
        prc.phase_shift(crossings(0.0), crossings(0.0, count=5), 1e-9, 2)


def test_a_crossing_far_from_every_reference_fails():
    reference = (np.array([0.0, 1e-9]), np.array([0.5e-9, 1.5e-9]))
    with pytest.raises(measure.MeasureError):
        prc.phase_shift(reference, crossings(0.0), 0.1e-9, 1)


def test_lock_range_is_the_span_of_the_shifts():
    assert prc.lock_range(4.8e9, [-2.25, 0.5, 2.25]) == pytest.approx(60e6)


@pytest.mark.parametrize("shifts", [[-1.0, 3.5, 0.0], [3.5, 0.0, -1.0]])
def test_lock_range_takes_the_extremes_in_either_order(shifts):
    assert prc.lock_range(3.6e9, shifts) == pytest.approx(45e6)


@pytest.mark.parametrize("shifts", [[1.0, 2.0], [1.0, float("nan"), 2.0]])
def test_lock_range_of_too_few_or_nan_shifts_fails(shifts):
    with pytest.raises(measure.MeasureError):
        prc.lock_range(4.8e9, shifts)


def sampled(response, count=24):
    positions = np.arange(count) * 360.0 / count + 3.0
    return positions, response(positions)


def test_zero_and_slope_of_a_known_response():
    # falling zeros at 10 and 190 degrees, slope -0.05 degree per degree
    positions, shifts = sampled(lambda x: -0.05 * 180 / (2 * np.pi) * np.sin(np.radians(2 * (x - 10))))
    zero, slope = prc.stable_zero(positions, shifts, 0.0)
    assert zero == pytest.approx(10.0, abs=0.3)
    assert slope == pytest.approx(-0.05, rel=0.05)
    zero, _ = prc.stable_zero(positions, shifts, 180.0)
    assert zero == pytest.approx(190.0, abs=0.3)
    assert prc.zero_count(shifts) == 4


def test_a_swapped_sign_moves_the_zero_a_quarter_cycle():
    positions, shifts = sampled(lambda x: 2.0 * np.sin(np.radians(2 * (x - 10))))
    zero, slope = prc.stable_zero(positions, shifts, 0.0)
    assert zero == pytest.approx(280.0, abs=0.5)
    assert slope < 0


def test_a_response_without_a_falling_zero_fails():
    positions = np.arange(24) * 15.0
    with pytest.raises(measure.MeasureError):
        prc.stable_zero(positions, np.ones(24), 0.0)


def test_pulse_centre_and_width():
    time = np.linspace(0, 100e-12, 1001)
    inj = np.where((time > 40e-12) & (time < 50e-12), 0.7, 0.0)
    centre, width = prc.pulse_centre(time, inj, 0.7)
    assert centre == pytest.approx(45e-12, abs=0.2e-12)
    assert width == pytest.approx(10e-12, abs=0.2e-12)


@pytest.mark.parametrize("windows", [[], [(20e-12, 30e-12), (60e-12, 70e-12)]])
def test_no_pulse_or_two_pulses_fail(windows):
    time = np.linspace(0, 100e-12, 1001)
    inj = np.zeros_like(time)
    for start, end in windows:
        inj[(time > start) & (time < end)] = 0.7
    with pytest.raises(measure.MeasureError):
        prc.pulse_centre(time, inj, 0.7)


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        prc.reduce_curve(tmp_path, 0.7, [(1.0, 1e-9), (0.5e-9, 1e-9)])


def test_garbled_run_file_fails(tmp_path):
    (tmp_path / "run00.txt").write_text("time v(ri_p) v(ri_n) v(inj)\n0 0 0.4 x\n1e-12 0.1 0.3 0\n")
    with pytest.raises(measure.MeasureError):
        prc.reduce_curve(tmp_path, 0.7, [(1.0, 1e-9), (0.5e-9, 1e-9)])


def test_deck_keeps_the_ring_loads_and_drives_the_pulse_from_the_slimmer():
    deck = prc.pulse_deck(2, 265, "fall", [(1.0, 1e-9), (0.6e-9, 2e-9)],
                          preset={"ri_p": 0.1, "xring.vr": 0.47})
    assert "xslimmer ck 0 0 0 0 0 inj injb rel relb pick vdd 0 slimmer" in deck
    assert "xbank" in deck and "xsampler" in deck and "xdiv" in deck
    assert "vinj " not in deck and "vrel " not in deck
    assert "pwl(0 {vdd} {tedge} {vdd} {tedge+40p} 0)" in deck
    assert deck.count("\ntran ") == 2
    assert "\nxring inj injb rel relb bt2 run ri_p ri_n " in deck


@pytest.mark.parametrize("period", [208e-12, 312e-12])
def test_positions_span_a_cycle_and_the_reference_outlasts_them(period):
    runs = prc.pulse_runs(period, 60e-12)
    edges = np.array([edge for edge, _ in runs[1:]])
    assert len(edges) == prc.POSITIONS
    assert np.diff(edges) == pytest.approx(np.full(prc.POSITIONS - 1, period / prc.POSITIONS))
    assert edges[0] == pytest.approx(prc.START_CYCLES * period)
    assert runs[0][0] > runs[0][1]
    assert runs[0][1] - max(stop for _, stop in runs[1:]) >= period
    assert all(stop - edge > 5 * period for edge, stop in runs[1:])


def test_run_ends_lie_off_the_step_grid():
    deck = prc.pulse_deck(2, 265, "rise", [(1.0, 1e-9), (0.6e-9, 2e-9)], step_ps=2.5, preset={})
    assert "\ntran 2.5p 1.001250e-09 0 2.5p uic" in deck
    assert "\ntran 2.5p 2.001250e-09 0 2.5p uic" in deck


def test_deck_without_the_pulse_sources_fails(monkeypatch):
    deck = "title\nxring inj injb rel relb bt2 run ri_p\nvbt2 bt2 0 0\nvinj inj 0 0\n.option method=trap\n"
    monkeypatch.setattr(prc.loop, "ring_deck", lambda band, code: deck)
    with pytest.raises(prc.spice.SimError):
        prc.pulse_deck(2, 265, "rise", [(1.0, 1e-9)])


def test_the_ring_deck_drives_boost_from_band_t2():
    deck = prc.loop.ring_deck(4, 256)
    assert "\nxring inj injb rel relb bt2 run " in deck
    assert "\nvbt2 bt2 0 {vdd*1}" in deck
    assert "\nvbt2 bt2 0 {vdd*0}" in prc.loop.ring_deck(2, 256)


RAW = """Title: ring
Plotname: Transient Analysis
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tri_p\tvoltage
\t2\tn.xring.ni1#di\tvoltage
\t3\tvv\tvoltage
Values:
 0\t1.0e-9
\t0.1
\t0.2
\t0.47
 1\t1.1e-9
\t0.3
\t0.25
\t0.48
"""


def test_final_state_takes_the_last_point_without_internal_nodes(tmp_path):
    (tmp_path / "state.raw").write_text(RAW.replace("\tvv\t", "\tri_n\t") + "")
    with pytest.raises(measure.MeasureError):
        prc.final_state(tmp_path / "state.raw")
    text = RAW.replace("No. Variables: 4", "No. Variables: 5").replace(
        "\t3\tvv\tvoltage", "\t3\tvv\tvoltage\n\t4\tri_n\tvoltage")
    text = text.replace("\t0.47\n", "\t0.47\n\t0.2\n").replace("\t0.48\n", "\t0.48\n\t0.05\n")
    (tmp_path / "state.raw").write_text(text)
    state = prc.final_state(tmp_path / "state.raw")
    assert state == {"ri_p": 0.3, "vv": 0.48, "ri_n": 0.05}


def test_truncated_raw_file_fails(tmp_path):
    (tmp_path / "state.raw").write_text(RAW[:-8])
    with pytest.raises(measure.MeasureError):
        prc.final_state(tmp_path / "state.raw")


LATENCY = 60e-12


def write_run(path, rises, stop, centre=None, step=0.5e-12):
    """A wrdata file of a ring whose rising I crossings are rises, with one inj pulse at centre."""
    time = np.arange(1, int(stop / step)) * step
    phase = np.interp(time, rises, 2 * np.pi * np.arange(len(rises)))
    vi = 0.2 * np.sin(phase)
    inj = np.zeros_like(time)
    if centre is not None:
        inj[np.abs(time - centre) < 10e-12] = 0.7
    rows = ["time v(ri_p) v(ri_n) v(inj) v(vv)"]
    rows += [f"{t:.6e} {0.35 + v:.6f} {0.35 - v:.6f} {i:.3f} 0.5" for t, v, i in zip(time, vi, inj)]
    path.write_text("\n".join(rows) + "\n")


def reference_rises(periods):
    """Rising crossings from 20 ps on, with the given periods, then steady at the last one."""
    periods = list(periods) + [periods[-1]] * 20
    return np.concatenate([[20e-12 - periods[0], 20e-12], 20e-12 + np.cumsum(periods)])


def lay_runs(folder, rises, advances, first=None):
    """The reference and one pulse run per advance at the bench's first pulse positions."""
    period = rises[-1] - rises[-2]
    runs = prc.pulse_runs(period, LATENCY)[:len(advances) + 1]
    if first is not None:
        runs = [runs[0]] + [(first + edge - runs[1][0], stop) for edge, stop in runs[1:]]
    write_run(folder / "run00.txt", rises, runs[0][1])
    for index, ((edge, stop), advance) in enumerate(zip(runs[1:], advances), start=1):
        centre = edge + LATENCY
        write_run(folder / f"run{index:02d}.txt", np.where(rises > centre, rises - advance, rises),
                  stop, centre)
    return runs


def test_shifts_and_positions_of_known_pulse_runs(tmp_path):
    period = 312e-12
    rises = reference_rises([0.88 * period, period])
    advances = [2e-12, -3e-12, 1e-12]
    runs = lay_runs(tmp_path, rises, advances)
    frequency, fall_phase, curve = prc.reduce_curve(tmp_path, 0.7, runs)
    assert frequency == pytest.approx(1 / period, rel=1e-3)
    assert fall_phase == pytest.approx(180.0, abs=1.0)
    for (position, shift, width), (edge, _), advance in zip(curve, runs[1:], advances):
        previous = rises[rises <= edge + LATENCY][-1]
        assert position == pytest.approx(360 * (edge + LATENCY - previous) / period, abs=0.5)
        assert shift == pytest.approx(360 * advance / period, abs=0.05)
        assert width == pytest.approx(20e-12, abs=1e-12)


def test_a_short_first_cycle_before_the_window_is_accepted(tmp_path):
    period = 208e-12
    rises = reference_rises([0.85 * period, 0.99 * period, period])
    runs = lay_runs(tmp_path, rises, [1e-12, 1e-12, 1e-12, 1e-12])
    prc.reduce_curve(tmp_path, 0.7, runs)


def test_a_drift_shared_with_the_pulse_runs_cancels(tmp_path):
    period = 312e-12
    rises = reference_rises(period * np.array([0.88, 0.984, 0.99, 0.994, 0.997, 0.999, 1.0]))
    runs = lay_runs(tmp_path, rises, [3e-12, -3e-12])
    _, _, curve = prc.reduce_curve(tmp_path, 0.7, runs)
    assert [shift for _, shift, _ in curve] == pytest.approx([3.46, -3.46], abs=0.05)


def test_a_short_cycle_inside_the_window_fails(tmp_path):
    period = 312e-12
    rises = reference_rises([0.88 * period, period])
    runs = lay_runs(tmp_path, rises, [1e-12, 1e-12, 1e-12, 1e-12], first=period / 2)
    with pytest.raises(measure.MeasureError, match="steady period"):
        prc.reduce_curve(tmp_path, 0.7, runs)


@pytest.mark.parametrize("sense", [1, -1])
def test_a_drifting_reference_fails_either_way(tmp_path, sense):
    period = 312e-12
    rises = reference_rises(period * (1 + sense * 0.015 * np.arange(8)))
    runs = lay_runs(tmp_path, rises, [1e-12, 1e-12, 1e-12, 1e-12])
    with pytest.raises(measure.MeasureError, match="steady period"):
        prc.reduce_curve(tmp_path, 0.7, runs)


def test_a_reference_without_pulse_runs_fails(tmp_path):
    rises = reference_rises([312e-12])
    runs = lay_runs(tmp_path, rises, [])
    with pytest.raises(measure.MeasureError):
        prc.reduce_curve(tmp_path, 0.7, runs)


TABLE = "position_deg shift_deg pulse_ps\n" + "".join(
    f"{15.0 * k + 3:.2f} {4 * np.sin(np.radians(2 * (15.0 * k + 3))):.4f} 21.50\n" for k in range(24))


def test_a_table_reads_back_in_seconds(tmp_path):
    (tmp_path / "prc_table.txt").write_text(TABLE)
    curve = prc.read_table(tmp_path / "prc_table.txt")
    assert len(curve) == 24
    assert curve[1][0] == pytest.approx(18.0)
    assert curve[1][1] == pytest.approx(4 * np.sin(np.radians(36)), abs=1e-4)
    assert curve[1][2] == pytest.approx(21.5e-12)


@pytest.mark.parametrize("text", [
    "",
    TABLE.replace("position_deg", "position"),
    TABLE.replace("21.50\n", "x\n", 1),
    TABLE.replace(" 21.50\n", "\n", 1),
    TABLE.replace("21.50\n", "nan\n", 1),
    "\n".join(TABLE.splitlines()[:3]) + "\n",
])
def test_a_garbled_table_fails(tmp_path, text):
    (tmp_path / "prc_table.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        prc.read_table(tmp_path / "prc_table.txt")


def test_plotting_a_folder_without_tables_fails(tmp_path):
    for name in prc.FREQUENCIES:
        for edge in prc.EDGES:
            (tmp_path / "tt" / f"{name}_{edge}").mkdir(parents=True)
            (tmp_path / "tt" / f"{name}_{edge}" / "prc_table.txt").write_text(TABLE)
    prc.plot_corners([("tt", tmp_path / "tt")], tmp_path / "tt.png")
    assert (tmp_path / "tt.png").stat().st_size > 0
    with pytest.raises(measure.MeasureError):
        prc.plot_corners([("tt", tmp_path / "tt"), ("ss", tmp_path / "ss")], tmp_path / "both.png")
    assert not (tmp_path / "both.png").exists()


@pytest.mark.parametrize("argv", [["--compare", "tt=build"], ["--compare", "tt", "--plot", "x.png"],
                                  ["--compare", "=build", "--plot", "x.png"]])
def test_compare_needs_a_plot_and_named_folders(argv):
    assert prc.main(argv) == 2


def test_a_written_table_reads_back(tmp_path):
    curve = [(15.0 * k, 1.25 - k, (10.0 + k) * 1e-12) for k in range(4)]
    path = prc.write_table(tmp_path / "prc_table.txt", curve)
    assert path.read_text().splitlines()[:2] == ["position_deg shift_deg pulse_ps", "0.00 1.2500 10.00"]
    rows = prc.read_table(path)
    assert [row[1] for row in rows] == pytest.approx([1.25, 0.25, -0.75, -1.75])
