"""Starts of the ring from its preset under threshold mismatch: end swing, frequency and
quadrature of each draw against a seedless run made the same way."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
import ringdeck
import sampler_offset
import spice
from measure import MeasureError

NS = 1e-9
RUN_NS = 3.5
# A draw that is still losing swing at the end of its run, or whose swing is under DOUBT_SHARE of
# the seedless run's, is run again for LONG_NS: a slow draw at the slow end can read 2% off its
# settled frequency at 3.5 ns, and one that fades slowly can still pass the dead test there.
LONG_NS = 10.0
DOUBT_SHARE = 0.8
FADE_SHARE = 0.97
SWING_NS = 0.5
WINDOW_NS = 1.5
STEPS_PER_PERIOD = 50
# a draw whose end swing is under this share of the seedless run's has latched
DEAD_SHARE = 0.5
SEEDS = tuple(range(1, 11))
PROBES = ("ri_p", "ri_n", "rq_p", "rq_n")
TARGETS = {"4p8": 4.8e9, "3p2": 3.2e9}


# measurements

def checked(time, *traces):
    time = np.asarray(time, dtype=float)
    traces = [np.asarray(trace, dtype=float) for trace in traces]
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError(f"{time.size} time points, a measurement needs two or more")
    for trace in traces:
        if trace.shape != time.shape:
            raise MeasureError(f"{trace.shape} values against {time.shape} times")
    if not all(np.all(np.isfinite(values)) for values in [time, *traces]):
        raise MeasureError("nan or inf in the run")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, traces


def end_swing(time, vi, window_s=SWING_NS * NS):
    """Peak-to-peak of vi over the last window_s of the run."""
    time, (vi,) = checked(time, vi)
    inside = time >= time[-1] - window_s
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points in the last {window_s / NS:g} ns")
    return float(vi[inside].max() - vi[inside].min())


def fading(time, vi, window_s=SWING_NS * NS):
    """Whether the swing of vi over the last window is under FADE_SHARE of the window's before."""
    time, (vi,) = checked(time, vi)
    before = (time >= time[-1] - 2 * window_s) & (time < time[-1] - window_s)
    if before.sum() < 2 or time[-1] - time[0] < 2 * window_s:
        raise MeasureError(f"the run is shorter than two windows of {window_s / NS:g} ns")
    return end_swing(time, vi, window_s) < FADE_SHARE * float(vi[before].max() - vi[before].min())


def doubtful(time, signals, reference):
    """Whether a run from the preset must be run again for longer before it is judged."""
    vi = np.asarray(signals["ri_p"]) - np.asarray(signals["ri_n"])
    return (end_swing(time, vi) < DOUBT_SHARE * reference.swing_v) or fading(time, vi)


def window_crossings(time, trace, edge, window_s):
    """Zero crossings of one direction in the last window_s of the run."""
    found = measure.crossings(time, trace, 0.0, edge)
    return found[found >= time[-1] - window_s]


def frequency(time, vi, window_s=WINDOW_NS * NS):
    """Frequency of vi from its rising crossings in the last window_s."""
    time, (vi,) = checked(time, vi)
    rises = window_crossings(time, vi, "rise", window_s)
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising crossings in the last {window_s / NS:g} ns, "
                           "a frequency needs two")
    return float((len(rises) - 1) / (rises[-1] - rises[0]))


def edge_quadrature(time, vi, vq, edge, window_s=WINDOW_NS * NS):
    """Phase of vq's crossings less vi's, less 90 degrees, in each whole cycle of vi in the
    last window_s, for crossings of one direction."""
    time, (vi, vq) = checked(time, vi, vq)
    reference = window_crossings(time, vi, edge, window_s)
    if len(reference) < 2:
        raise MeasureError(f"{len(reference)} {edge} crossings of vi in the last "
                           f"{window_s / NS:g} ns, a whole cycle needs two")
    found = measure.crossings(time, vq, 0.0, edge)
    found = found[(found >= reference[0]) & (found < reference[-1])]
    cycle = np.searchsorted(reference, found, side="right") - 1
    if not np.array_equal(cycle, np.arange(len(reference) - 1)):
        raise MeasureError(f"{len(found)} {edge} crossings of vq in {len(reference) - 1} cycles "
                           "of vi, one in each expected")
    _, phase = measure.edge_phase(found, reference)
    return phase - 90.0


def quadrature(time, vi, vq, window_s=WINDOW_NS * NS):
    """Mean quadrature error in degrees, the rising and the falling crossings weighted alike.

    Positive when vq lags vi by more than 90 degrees.
    """
    means = [float(np.mean(edge_quadrature(time, vi, vq, edge, window_s)))
             for edge in ("rise", "fall")]
    return (means[0] + means[1]) / 2


def is_dead(swing, reference_swing):
    if not (np.isfinite(swing) and np.isfinite(reference_swing)) or reference_swing <= 0:
        raise MeasureError(f"swing {swing:g} V against a seedless swing of {reference_swing:g} V")
    return swing < DEAD_SHARE * reference_swing


@dataclass
class Start:
    swing_v: float
    f_hz: float | None = None
    quad_deg: float | None = None

    @property
    def dead(self):
        return self.f_hz is None


def measure_start(time, signals, reference=None):
    """Figures of one run; against a reference run, a dead one gives only its swing."""
    missing = [name for name in PROBES if name not in signals]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the run")
    vi = np.asarray(signals["ri_p"]) - np.asarray(signals["ri_n"])
    vq = np.asarray(signals["rq_p"]) - np.asarray(signals["rq_n"])
    swing = end_swing(time, vi)
    if reference is not None and is_dead(swing, reference.swing_v):
        return Start(swing)
    return Start(swing, frequency(time, vi), quadrature(time, vi, vq))


def read_run(path):
    """Time and the probes of a start run's wrdata file."""
    return measure.read_wrdata(path, list(PROBES))


def worst(values):
    """The key and the value of largest magnitude, sign kept."""
    return measure.worst_by(values.items(), 1, "abs")


def spread(values):
    """Lowest and highest of the values."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values for a spread")
    if not np.all(np.isfinite(values)):
        raise MeasureError("nan or inf among the values")
    return min(values), max(values)


def freq_pct(start, reference):
    return 100.0 * (start.f_hz / reference.f_hz - 1.0)


# runs

def max_step_ps(target_hz):
    """A fiftieth of the target period, in whole picoseconds."""
    return math.floor(1e12 / target_hz / STEPS_PER_PERIOD + 1e-9)


def mismatch_cells(seed, sigma=sampler_offset.SIGMA_V):
    """Ring and bank copies in which every FinFET has its own draw, the ring drawn first."""
    text = sampler_offset.inline_includes(spice.cells_text())
    rng = np.random.default_rng(seed)
    ring_text, ring = sampler_offset.mismatched(text, "ring", f"seed{seed}", rng, sigma)
    bank_text, bank = sampler_offset.mismatched(text, "bank", f"seed{seed}", rng, sigma)
    return ringdeck.Cells(ring_text + "\n" + bank_text, ring, bank)


def start_deck(settled, step_ps, cells, label, stop_s):
    title = f"ring start at band {settled.band} code {settled.code}, {label}"
    body = ringdeck.netlist(settled.band, settled.code, cells=cells)
    return ringdeck.deck(title, body, stop_s, probes=PROBES, step_ps=step_ps,
                         supplies=(settled.vv, settled.vr), final_state=False)


def start_run(folder, corner, settled, target_hz, cells=ringdeck.Cells(), label="seedless",
              stop_ns=RUN_NS):
    """One run from the preset with the supplies of the settled run, as (time, signals).

    A run that ngspice gives up on is run again at smaller steps: some draws at the slow end
    stop on a vanishing step at 8 ps in the release latch's first switching.
    """
    folder = spice.prepare(folder, corner)
    ringdeck.run_at_smaller_steps(
        folder, "start", stop_ns * NS,
        lambda stop, step: start_deck(settled, step, cells, label, stop), max_step_ps(target_hz))
    return read_run(folder / "ring.txt")


@dataclass
class Setting:
    name: str
    settled: ringdeck.Settled
    target_hz: float
    reference: Start = None
    starts: dict = None
    long_runs: list = None


def run_starts(workdir, corner, settings, seeds=SEEDS, jobs=1):
    """The seedless run and every seed's run at each setting, measured.

    The same seed draws the same devices at every setting. A doubtful draw is run again for
    LONG_NS and judged on that run. Any run that fails or cannot be measured raises.
    """
    workdir = Path(workdir)
    cells = {seed: mismatch_cells(seed) for seed in seeds}
    tasks = []
    for setting in settings:
        tasks.append((setting, None))
        tasks += [(setting, seed) for seed in seeds]

    def one(task, stop_ns=RUN_NS):
        setting, seed = task
        folder = workdir / f"start_{setting.name}" / ("seedless" if seed is None else f"seed{seed}")
        if stop_ns != RUN_NS:
            folder = folder / "long"
        if seed is None:
            return start_run(folder, corner, setting.settled, setting.target_hz, stop_ns=stop_ns)
        return start_run(folder, corner, setting.settled, setting.target_hz, cells[seed],
                         f"seed {seed}", stop_ns)

    def all_of(tasks, stop_ns=RUN_NS):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(one, task, stop_ns) for task in tasks]
            try:
                return [future.result() for future in futures]
            except BaseException:
                for future in futures:
                    future.cancel()
                raise

    runs = {(setting.name, seed): run for (setting, seed), run in zip(tasks, all_of(tasks))}
    for setting in settings:
        setting.reference = measure_start(*runs[(setting.name, None)])
    doubts = [(setting, seed) for setting, seed in tasks
              if seed is not None and doubtful(*runs[(setting.name, seed)], setting.reference)]
    for (setting, seed), run in zip(doubts, all_of(doubts, LONG_NS)):
        runs[(setting.name, seed)] = run
    for setting in settings:
        setting.starts = {seed: measure_start(*runs[(setting.name, seed)], setting.reference)
                          for seed in seeds}
        setting.long_runs = [seed for doubted, seed in doubts if doubted is setting]
    return settings


def draw_line(seeds):
    seeds = list(seeds)
    listed = ", ".join(str(seed) for seed in seeds)
    if len(seeds) > 2 and seeds == list(range(seeds[0], seeds[-1] + 1)):
        listed = f"{seeds[0]} to {seeds[-1]}"
    return (f"# ring mismatch: every FinFET of the ring and bank gets its own delvtrand drawn at "
            f"{sampler_offset.SIGMA_V * 1e3:g} mV sigma, seeds {listed} (numpy default_rng), "
            "ring first")


def setting_lines(setting):
    """Figure lines of one setting; a setting without a live seed gives no quadrature or spread."""
    name, reference = setting.name, setting.reference
    lines = [f"ring_start_{name}_band = {setting.settled.band}",
             f"ring_start_{name}_code = {setting.settled.code}",
             f"ring_start_{name}_seedless_swing_v = {reference.swing_v:.4f}",
             f"ring_start_{name}_seedless_ghz = {reference.f_hz / 1e9:.4f}",
             f"ring_start_{name}_seedless_quad_deg = {reference.quad_deg:+.2f}"]
    for seed, start in sorted(setting.starts.items()):
        lines.append(f"ring_start_{name}_seed{seed}_swing_v = {start.swing_v:.4f}")
        if not start.dead:
            lines.append(f"ring_start_{name}_seed{seed}_freq_pct = {freq_pct(start, reference):+.3f}")
            lines.append(f"ring_start_{name}_seed{seed}_quad_deg = {start.quad_deg:+.2f}")
    if setting.long_runs:
        lines.append(f"# ring_start_{name}: seeds {', '.join(str(seed) for seed in setting.long_runs)} "
                     f"judged on runs of {LONG_NS:g} ns")
    lines.append(f"ring_start_{name}_long_runs = {len(setting.long_runs or [])}")
    dead = [seed for seed, start in sorted(setting.starts.items()) if start.dead]
    live = {seed: start for seed, start in setting.starts.items() if not start.dead}
    if dead:
        lines.append(f"# ring_start_{name}: seeds {', '.join(str(seed) for seed in dead)} dead")
    lines.append(f"ring_dead_seeds_{name} = {len(dead)}")
    if live:
        seed, quad = worst({seed: start.quad_deg for seed, start in live.items()})
        low, high = spread(freq_pct(start, reference) for start in live.values())
        lines.append(f"ring_quad_worst_{name}_deg = {quad:+.2f}")
        lines.append(f"ring_quad_worst_{name}_seed = {seed}")
        lines.append(f"ring_freq_low_{name}_pct = {low:+.3f}")
        lines.append(f"ring_freq_high_{name}_pct = {high:+.3f}")
    else:
        lines.append(f"# ring_start_{name}: every seed dead, no quadrature or frequency spread")
    return lines


def figure_lines(settings, seeds=SEEDS):
    lines = [draw_line(seeds)]
    for setting in settings:
        lines += setting_lines(setting)
    dead = sum(start.dead for setting in settings for start in setting.starts.values())
    runs = sum(len(setting.starts) for setting in settings)
    lines.append(f"ring_dead_seeds = {dead}")
    lines.append(f"ring_start_runs = {runs + len(settings)}")
    return lines
