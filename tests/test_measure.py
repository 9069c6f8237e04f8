import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from plot_lock import plot_lock  # noqa: E402

PS = 1e-12
NS = 1e-9


def uneven_grid(stop, step, seed=1):
    """Time points with steps between half and twice step, as a variable-step transient gives."""
    steps = np.random.default_rng(seed).uniform(0.5 * step, 2 * step, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def write_wrdata(path, time, columns):
    header = "time " + " ".join(columns)
    np.savetxt(path, np.column_stack([time, *columns.values()]), header=header, comments=" ",
               fmt="%.10e")
    return path


# crossings

def test_crossings_of_a_sine_at_an_offset_level():
    frequency, phase = 1e9, 0.3
    time = uneven_grid(5 * NS, 1 * PS)
    v = np.sin(2 * np.pi * frequency * time + phase)
    k = np.arange(5)
    rises = (k + (np.pi / 6 - phase) / (2 * np.pi)) / frequency
    falls = (k + (5 * np.pi / 6 - phase) / (2 * np.pi)) / frequency
    rises, falls = rises[rises > 0], falls[falls < 5 * NS]

    assert np.allclose(measure.crossings(time, v, 0.5, "rise"), rises, rtol=0, atol=0.1 * PS)
    assert np.allclose(measure.crossings(time, v, 0.5, "fall"), falls, rtol=0, atol=0.1 * PS)
    both = measure.crossings(time, v, 0.5, "both")
    assert np.allclose(both, np.sort(np.concatenate([rises, falls])), rtol=0, atol=0.1 * PS)


def test_crossings_of_ngspice_differential_output():
    time, data = measure.read_wrdata(CASES / "sine_wrdata.txt", ["p", "n"])
    difference = data["p"] - data["n"]
    assert np.allclose(measure.crossings(time, difference, 0, "rise"), [11 / 12 * NS, 23 / 12 * NS],
                       rtol=0, atol=0.1 * PS)
    assert np.allclose(measure.crossings(time, difference, 0, "fall"), [5 / 12 * NS, 17 / 12 * NS],
                       rtol=0, atol=0.1 * PS)


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


# period and duty

def test_period_of_a_ring_rate_sine():
    frequency = 4.8e9
    time = uneven_grid(10 * NS, 1 * PS, seed=2)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * frequency * time + 1.0)
    assert measure.period(time, v, 0.35) == pytest.approx(1 / frequency, abs=0.01 * PS)


def test_duty_of_a_sine_cut_above_and_below_centre():
    time = uneven_grid(10 * NS, 1 * PS, seed=3)
    v = np.sin(2 * np.pi * 1e9 * time)
    assert measure.duty(time, v, 0.5) == pytest.approx(1 / 3, abs=1e-4)
    assert measure.duty(time, v, -0.5) == pytest.approx(2 / 3, abs=1e-4)


def test_duty_of_a_pulse_train():
    period, high, edge = 400 * PS, 192 * PS, 20 * PS
    corners_t, corners_v = [], []
    for k in range(20):
        start = k * period + 50 * PS
        corners_t += [start, start + edge, start + edge + high, start + 2 * edge + high]
        corners_v += [0.0, 0.7, 0.7, 0.0]
    time = uneven_grid(20 * period, 1 * PS, seed=4)
    v = np.interp(time, corners_t, corners_v)
    assert measure.duty(time, v, 0.35) == pytest.approx((high + edge) / period, abs=1e-4)
    assert measure.period(time, v, 0.35) == pytest.approx(period, abs=0.01 * PS)


def test_period_needs_two_rising_crossings():
    time = np.linspace(0, 1 * NS, 101)
    with pytest.raises(MeasureError):
        measure.period(time, np.sin(2 * np.pi * 0.6e9 * time), 0.0)


# edge phase

def reference_train(count, period=1 / 4.8e9, seed=5):
    """Injection edges with a period that wanders by 1%."""
    steps = period * (1 + 0.01 * np.random.default_rng(seed).standard_normal(count - 1))
    return np.concatenate([[1 * NS], 1 * NS + np.cumsum(steps)])


@pytest.mark.parametrize("fraction, expected", [(0.25, 90.0), (0.1, 36.0), (0.9, -36.0),
                                                (0.75, -90.0)])
def test_edge_phase_of_a_fixed_fraction_of_each_period(fraction, expected):
    ref = reference_train(50)
    edges = ref[:-1] + fraction * np.diff(ref)
    times, phase = measure.edge_phase(edges, ref)
    assert np.array_equal(times, edges)
    assert np.allclose(phase, expected, atol=1e-9)


def test_edge_phase_drops_edges_outside_the_reference_train():
    ref = reference_train(10)
    edges = np.concatenate([[ref[0] - 50 * PS], ref[:-1] + 0.2 * np.diff(ref), [ref[-1] + 50 * PS]])
    times, phase = measure.edge_phase(edges, ref)
    assert len(times) == 9
    assert np.allclose(phase, 72.0)


def test_edge_phase_unwraps_a_drifting_ring():
    ref = np.arange(600) * 200 * PS
    edges = 30 * PS + np.arange(500) * 201 * PS
    times, phase = measure.edge_phase(edges, ref)
    assert len(times) == 500
    assert np.allclose(np.diff(phase), 1.8)
    assert phase[-1] == pytest.approx(360 * (30 + 499) / 200 - 1080)


# settling

TAU = 8 * NS
RING = 1 / 4.8e9


def decay(start, final, stop=20 * TAU):
    times = np.arange(0, stop, RING)
    return times, final + (start - final) * np.exp(-times / TAU)


@pytest.mark.parametrize("start, final, tolerance", [(90, 0, 5), (90, 0, 10), (-90, 0, 5),
                                                     (60, -30, 5)])
def test_settle_time_of_an_exponential(start, final, tolerance):
    times, phase = decay(start, final)
    settled, found = measure.settle_time(times, phase, tolerance, tail=16)
    assert found == pytest.approx(final, abs=1e-3)
    assert settled == pytest.approx(TAU * np.log(abs(start - final) / tolerance), abs=1 * PS)


def test_settle_time_waits_for_a_late_excursion():
    times, phase = decay(90, 0)
    late = np.searchsorted(times, 100 * NS)
    phase[late] = 20.0
    settled, _ = measure.settle_time(times, phase, 5, tail=16)
    assert times[late] < settled < times[late + 1]


def test_settle_time_when_settled_from_the_start():
    times = np.arange(64) * RING
    settled, final = measure.settle_time(times, np.full(64, 12.0), 5, tail=16)
    assert settled == 0.0 and final == 12.0


def test_settle_time_final_is_the_mean_of_the_tail():
    phase = np.concatenate([np.full(16, 50.0), np.full(16, 13.0), np.full(8, 9.0), np.full(8, 11.0)])
    settled, final = measure.settle_time(np.arange(48) * RING, phase, 5, tail=16)
    assert final == 10.0
    assert 15 * RING < settled < 16 * RING


def test_settle_time_refuses_an_undecided_tail():
    times = np.arange(200) * RING
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(times, 0.5 * np.arange(200), 5, tail=16)


def test_settle_time_refuses_a_short_series():
    times, phase = decay(90, 0, stop=31 * RING)
    with pytest.raises(MeasureError):
        measure.settle_time(times, phase, 5, tail=16)


# slips and initial error

@pytest.mark.parametrize("phase, expected", [([90, 40, 0], False), ([90, 270, 450], True),
                                             ([-90, -300, -450], True), ([0, 400, 20], True),
                                             ([0, 359, 0], False)])
def test_slipped(phase, expected):
    assert measure.slipped(phase) is expected


@pytest.mark.parametrize("start", [90, -90])
def test_initial_error_is_taken_at_the_end_of_the_first_cycle(start):
    times, phase = decay(start, 0)
    error = measure.initial_error(times, phase, 0.0)
    assert error == pytest.approx(start * np.exp(-RING / TAU), abs=1e-9)


def test_initial_error_wraps_against_the_final_branch():
    assert measure.initial_error([0, 1], [200, 200], -150) == pytest.approx(-10)
    assert measure.initial_error([0, 1], [-200, -200], 150) == pytest.approx(10)


# worst

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_in_every_order(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0


@pytest.mark.parametrize("values", [[-4.0, 3.0], [3.0, -4.0]])
def test_worst_magnitude_keeps_its_sign(values):
    assert measure.worst(values, "abs") == -4.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_key(order):
    rows = [{"corner": "ss", "lock_ns": 31.0}, {"corner": "ff", "lock_ns": 19.0},
            {"corner": "tt", "lock_ns": 24.0}][::order]
    assert measure.worst_by(rows, "lock_ns", "max")["corner"] == "ss"
    assert measure.worst_by(rows, lambda row: row["lock_ns"], "min")["corner"] == "ff"


def test_worst_refuses_empty_nan_and_unknown_sense():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])
    with pytest.raises(ValueError):
        measure.worst([1.0], "largest")


# reading wrdata

def test_read_wrdata_matches_bare_and_full_names(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", np.array([0, 1e-12, 2e-12]),
                        {"v(ri_p)": np.array([0.1, 0.2, 0.3]), "inj": np.array([0.0, 0.7, 0.0])})
    time, data = measure.read_wrdata(path, ["ri_p", "inj"])
    assert np.array_equal(time, [0, 1e-12, 2e-12])
    assert np.array_equal(data["ri_p"], [0.1, 0.2, 0.3])
    assert np.array_equal(data["inj"], [0.0, 0.7, 0.0])


GOOD = " time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n 2e-12 0.5 0.6\n"


@pytest.mark.parametrize("text, names", [
    ("", ["a"]),
    (" time v(a) v(b)\n", ["a"]),
    (GOOD, ["c"]),
    (GOOD.replace(" 0.3 0.4", " 0.3"), ["a"]),
    (GOOD.replace(" 0.3 0.4", " 0.3 0.4 0.5"), ["a"]),
    (GOOD.replace("0.4", "0.4x"), ["a"]),
    (GOOD.replace("0.4", "nan"), ["a"]),
    (GOOD.replace(" time", " v(t)"), ["a"]),
    (GOOD.replace("1e-12", "3e-12"), ["a"]),
])
def test_read_wrdata_refuses_garbled_input(tmp_path, text, names):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, names)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


# lock command

START = 2 * NS
LOCK_TAU = 2 * NS


def lock_run(path, phase_of, stop=40 * NS, ring_swing=0.3):
    """A differential ring lagging its injection pulses by phase_of(t) degrees."""
    time = np.arange(0, stop, 4 * PS)
    period = 1 / 4.8e9
    ring = ring_swing * np.sin(2 * np.pi * (time / period - phase_of(time) / 360))
    offset = (time + period / 2) % period - period / 2
    inj = 0.7 * np.clip((offset + 5 * PS) / (10 * PS), 0, 1) * np.clip((25 * PS - offset) / (10 * PS), 0, 1)
    return write_wrdata(path, time, {"v(ri_p)": 0.35 + ring / 2, "v(ri_n)": 0.35 - ring / 2,
                                     "v(inj)": inj})


def settling_phase(time):
    return -30 + 90 * np.exp(-np.clip(time - START, 0, None) / LOCK_TAU)


@pytest.fixture(scope="module")
def lock_file(tmp_path_factory):
    return lock_run(tmp_path_factory.mktemp("lock") / "lock.txt", settling_phase)


def test_lock_figures(lock_file):
    figures = measure.lock(lock_file, "ri_p,ri_n", "inj", START / NS, 5.0)
    assert figures["lock_ns"] == pytest.approx(LOCK_TAU / NS * np.log(90 / 5), abs=0.01)
    assert figures["final_phase_deg"] == pytest.approx(-30, abs=0.01)
    assert 90 * np.exp(-2 * RING / LOCK_TAU) < figures["initial_error_deg"] <= 90
    assert figures["slipped"] == 0


def test_lock_reports_a_slip(tmp_path):
    path = lock_run(tmp_path / "slip.txt",
                    lambda time: 400 * (1 - np.exp(-np.clip(time - START, 0, None) / LOCK_TAU)))
    figures = measure.lock(path, "ri_p,ri_n", "inj", START / NS, 5.0)
    assert figures["slipped"] == 1
    assert figures["final_phase_deg"] == pytest.approx(40, abs=0.01)


def test_lock_command_line(lock_file):
    result = subprocess.run([sys.executable, str(BENCHES / "measure.py"), "lock", str(lock_file),
                             "--ring", "ri_p,ri_n", "--ref", "inj", "--start", "2",
                             "--tolerance", "5"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"lock_ns", "initial_error_deg", "final_phase_deg", "slipped"}
    assert float(figures["lock_ns"]) == pytest.approx(LOCK_TAU / NS * np.log(18), abs=0.01)


def test_lock_fails_without_settling(tmp_path, capsys):
    path = lock_run(tmp_path / "drift.txt", lambda time: 2e10 * time, stop=20 * NS)
    assert measure.main(["lock", str(path), "--ring", "ri_p,ri_n", "--ref", "inj"]) != 0
    assert "not settled" in capsys.readouterr().err


def test_lock_fails_on_a_dead_ring(tmp_path):
    path = lock_run(tmp_path / "dead.txt", settling_phase, stop=10 * NS, ring_swing=0.0)
    assert measure.main(["lock", str(path), "--ring", "ri_p,ri_n", "--ref", "inj"]) != 0


def test_lock_fails_on_missing_input(tmp_path):
    assert measure.main(["lock", str(tmp_path / "absent.txt"), "--ring", "ri_p,ri_n",
                         "--ref", "inj"]) != 0


def test_lock_fails_on_a_missing_vector(lock_file):
    assert measure.main(["lock", str(lock_file), "--ring", "ri_p,ri_x", "--ref", "inj"]) != 0


# plot

def test_plot_writes_a_png(tmp_path):
    times, phase = decay(90, 0)
    path = plot_lock(tmp_path / "lock.png", times, phase, 0.0, TAU * np.log(18))
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (width, height) == (600, 300)


def test_lock_plot(lock_file, tmp_path):
    measure.lock(lock_file, "ri_p,ri_n", "inj", START / NS, 5.0, plot=tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 0
