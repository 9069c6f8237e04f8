"""Phase response of the injection-locked ring to slimmer pulses, one run per clock edge."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ringdeck  # noqa: E402
import spice  # noqa: E402

FREQUENCIES = {"4g8": 4.8e9, "3g2": 3.2e9}
EDGES = ("rise", "fall")
POSITIONS = 24
LEAD_CYCLES = 2         # free-running cycles before the first pulse
COMPARED_CYCLES = 2     # cycles of crossings averaged for one shift
SPREAD_DEG = 0.3        # shift spread over the compared crossings that counts as recovered
# With pulses 12 cycles apart (tt, 3.2 and 4.8 GHz, both edges) the compared crossings of every
# pulse spread over 0.3 degree or less from 2.8 cycles after it on. Three settling cycles left a
# spread of 0.22 degree at tt, so four leave room at the other corners.
SETTLE_CYCLES = 4
# Successive pulses lie SPACING_CYCLES and POSITION_STEP 24ths of a cycle apart. A step of 5,
# prime to 24, still visits every position once, and it leaves over 60 degrees between the last
# compared crossing of one pulse and the start of the next.
SPACING_CYCLES = SETTLE_CYCLES + COMPARED_CYCLES
POSITION_STEP = 5
# Every later pulse's compared crossings carry the slow end of the recovery from the pulse before
# it, about 0.3 degree at 4.8 GHz, but the first pulse's do not. The first pulse is therefore
# placed near an extreme of the response, away from the zeros whose slopes are read.
FIRST_POSITION_DEG = 52.5
TAIL_CYCLES = 0.5       # run past the last compared crossing
LATENCY_PS = 75.0       # clock source edge to pulse centre, for the plan only
CLOCK_SLEW_PS = 40.0
SKIP_SLEW_PS = 20.0
STEP_PS = ringdeck.STEP_PS
# a slimmer started from zero with its clock held has settled well within this
REST_NS = 1.5
PROBES = ("ri_p", "ri_n", "inj", "ck")
# the slimmer drives these ring inputs, so its own rest state sets them
DRIVEN = ("inj", "injb", "rel", "relb")
SOURCES = ("vdd", "ck_src", "skip")
CLOCK = """* forwarded clock through two bench inverters
{clock}
Nb1p ck_a ck_src vdd vdd pmos_lvt nfin=3
Nb1n ck_a ck_src 0 0 nmos_lvt nfin=3
Nb2p ck ck_a vdd vdd pmos_lvt nfin=8
Nb2n ck ck_a 0 0 nmos_lvt nfin=8
{skip}
xslimmer ck 0 skip 0 0 0 inj injb rel relb pick vdd 0 slimmer"""


@dataclass
class Plan:
    centres: np.ndarray
    pulsed: np.ndarray
    blanked: np.ndarray
    stop: float


@dataclass
class Response:
    band: int
    code: int
    edge: str
    f_hz: float
    vv: float
    f_run_hz: float
    fall_phase: float
    points: list
    spreads: np.ndarray = field(repr=False)
    recovery: np.ndarray = field(repr=False)


def next_rise(time, vi, period):
    """The first rising crossing after the end of a run, continued at the given period, in the
    time of a run that starts where this one ended."""
    rises = measure.crossings(time, vi, 0.0, "rise")
    if len(rises) == 0 or period <= 0:
        raise measure.MeasureError("the settled run has no rising I crossing to continue")
    return float(rises[-1] - time[-1] + period * np.floor((time[-1] - rises[-1]) / period + 1))


def plan(first_rise, period, spacing=SPACING_CYCLES, count=POSITIONS, step=POSITION_STEP,
         latency=LATENCY_PS * 1e-12):
    """Pulse centres, pulsed and blanked clock edges, and the stop of one run."""
    if np.gcd(step, count) != 1:
        raise ValueError(f"a step of {step} does not visit all {count} positions")
    index = np.arange(count)
    centres = first_rise + (LEAD_CYCLES + FIRST_POSITION_DEG / 360
                            + index * (spacing + step / count)) * period
    pulsed = centres - latency
    return Plan(centres, pulsed, pulsed + period,
                float(centres[-1] + (SETTLE_CYCLES + COMPARED_CYCLES + TAIL_CYCLES) * period))


def pwl(name, node, points):
    """A pwl source over (time, level) points, one point a line."""
    lines = [f"{name} {node} 0 pwl(0 {points[0][1]}"]
    lines += [f"+ {time:.6e} {level}" for time, level in points[1:]]
    return "\n".join(lines) + ")"


def stimulus(edge, pulses, period):
    """Clock, skip and slimmer. Every pulse is a pulsed edge followed a cycle later by an edge of
    the other polarity, which skip blanks."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge}")
    low, high = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
    slew, skip_slew = CLOCK_SLEW_PS * 1e-12, SKIP_SLEW_PS * 1e-12
    clock, skip = [(0.0, low)], [(0.0, "0")]
    for on, off in zip(pulses.pulsed, pulses.blanked):
        clock += [(on, low), (on + slew, high), (off, high), (off + slew, low)]

        # skip moves half a cycle from each edge, because the slimmer retimes it for the rising
        # edge while the clock is low and for the falling edge while it is high
        skip += [(on + period / 2, "0"), (on + period / 2 + skip_slew, "{vdd}"),
                 (off + period / 2, "{vdd}"), (off + period / 2 + skip_slew, "0")]
    return CLOCK.format(clock=pwl("vck", "ck_src", clock), skip=pwl("vskip", "skip", skip))


def rest_deck(edge):
    """The slimmer alone from zero with the clock at rest before a pulsed edge, writing its final
    state."""
    level = "0" if edge == "rise" else "{vdd}"
    return f"""slimmer at rest before a {edge} clock edge
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
{CLOCK.format(clock=f"vck ck_src 0 {level}", skip="vskip skip 0 0")}
.control
tran {STEP_PS}p {REST_NS}n uic
set filetype=binary
write rest.raw
echo run_done
.endc
.end
"""


def rest_state(folder, corner, edge):
    """The slimmer's state at rest, which the pulse run holds with the ring's state.

    Left to the whole deck, the slimmer's nodes converge only by source stepping, and at ff its
    latches give no operating point at all, as in the slimmer bench. A short transient from zero
    with the clock held settles them at every corner for a tenth of the processor time that a
    failed operating point takes.
    """
    folder = spice.prepare(folder, corner)
    (folder / "rest.sp").write_text(rest_deck(edge))
    spice.run(folder / "rest.sp", folder)
    state = ringdeck.read_state(folder / "rest.raw", required=DRIVEN + ("ck",))
    (folder / "rest.raw").unlink()
    return {node: value for node, value in state.items() if node not in SOURCES}


def pulse_deck(settled, rest, edge, pulses, step_ps=STEP_PS, stop=None):
    """One run from a settled state of the ring and the slimmer's rest state, with the slimmer
    on the ring's injection inputs."""
    period = 1.0 / settled.f_hz
    held = {node: value for node, value in settled.state.items() if node not in DRIVEN}
    held.update(rest)
    body = ringdeck.netlist(settled.band, settled.code, stimulus(edge, pulses, period))
    vectors = " ".join(f"v({node})" for node in PROBES)
    if stop is None:
        stop = ringdeck.stop_time(pulses.stop, step_ps)
    return f"""phase response at band {settled.band} code {settled.code}, {edge} clock edge
{body}
{ringdeck.start_lines(held)}
.save {vectors}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step_ps}p {stop:.6e}
wrdata prc.txt {vectors}
echo run_done
.endc
.end
"""


def edge_pulses(time, inj, ck, vdd, edge):
    """Start and end of every inj pulse, each of which must follow a clock edge of the given
    polarity, and every such edge must make one."""
    starts = measure.crossings(time, inj, vdd / 2, "rise")
    ends = measure.crossings(time, inj, vdd / 2, "fall")
    if len(starts) == 0:
        raise measure.MeasureError("no inj pulse in the run")
    ends = ends[ends > starts[0]]
    if len(ends) != len(starts) or np.any(ends <= starts) or np.any(ends[:-1] >= starts[1:]):
        raise measure.MeasureError(f"{len(starts)} inj pulse starts against {len(ends)} ends")
    pulsed = measure.crossings(time, ck, vdd / 2, edge)
    other = measure.crossings(time, ck, vdd / 2, "fall" if edge == "rise" else "rise")
    if len(pulsed) == 0:
        raise measure.MeasureError(f"no {edge} clock edge in the run")
    edges = np.concatenate([pulsed, other])
    kinds = np.concatenate([np.ones(len(pulsed), bool), np.zeros(len(other), bool)])
    order = np.argsort(edges)
    edges, kinds = edges[order], kinds[order]
    after = np.searchsorted(edges, starts) - 1
    if np.any(after < 0):
        raise measure.MeasureError("an inj pulse comes before the first clock edge")
    if not np.all(kinds[after]):
        stray = starts[~kinds[after]][0]
        raise measure.MeasureError(f"an inj pulse at {stray * 1e9:.4f} ns follows a clock edge "
                                   "that skip should blank")
    made = np.bincount(after, minlength=len(edges))[kinds]
    if np.any(made != 1):
        raise measure.MeasureError(f"{np.sum(made == 0)} {edge} clock edges made no pulse and "
                                   f"{np.sum(made > 1)} made more than one")
    return starts, ends


def anchor(times, period):
    """Time of the last crossing on a line of the given period through the crossings."""
    times = np.asarray(times, dtype=float)
    cycles = np.round((times - times[-1]) / period)
    return float(np.mean(times - cycles * period))


def advance(reference, times, period):
    """Advance in degrees of each crossing against a reference crossing continued at period."""
    times = np.asarray(times, dtype=float)
    shift = reference + np.round((times - reference) / period) * period - times
    if np.any(np.abs(shift) >= period / 4):
        raise measure.MeasureError("a crossing lies a quarter cycle or more from its reference")
    return 360.0 * shift / period


def pulse_shifts(rises, falls, starts, ends, period, settle=SETTLE_CYCLES,
                 compared=COMPARED_CYCLES):
    """Position, shift, spread and reference spread in degrees of every pulse.

    Each polarity's last compared crossings before a pulse, continued at period, are its
    reference, and the reference spread is their range about that line. The shift is the mean
    advance of the first compared crossings of each polarity from settle cycles after the pulse
    centre on, and the spread is their range. The position is the centre's phase after the
    reference's last rising crossing.
    """
    starts, ends = np.asarray(starts, dtype=float), np.asarray(ends, dtype=float)
    centres = (starts + ends) / 2
    limits = np.append(starts[1:], np.inf)
    rows = []
    for index, centre in enumerate(centres):
        references, shifts, residuals = [], [], []
        for times in (np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)):
            before = times[times < starts[index]][-compared:]
            if len(before) < compared:
                raise measure.MeasureError(f"pulse {index}: fewer than {compared} crossings of "
                                           "each polarity before it")
            after = times[times >= centre + settle * period][:compared]
            if len(after) < compared or after[-1] >= limits[index]:
                raise measure.MeasureError(f"pulse {index}: its compared crossings run into the "
                                           "next pulse or past the end of the run")
            references.append(anchor(before, period))
            residuals.append(advance(references[-1], before, period))
            shifts.append(advance(references[-1], after, period))
        shifts, residuals = np.concatenate(shifts), np.concatenate(residuals)
        position = 360.0 * ((centre - references[0]) % period) / period
        rows.append((position, float(shifts.mean()), float(np.ptp(shifts)),
                     float(np.ptp(residuals))))
    return rows


def recovery(rises, falls, starts, ends, period, spread=SPREAD_DEG, compared=COMPARED_CYCLES):
    """Cycles from each pulse centre to the first crossing from which every window of compared
    cycles of crossings up to the next pulse spreads over spread degrees or less."""
    starts, ends = np.asarray(starts, dtype=float), np.asarray(ends, dtype=float)
    centres = (starts + ends) / 2
    limits = np.append(starts[1:], np.inf)
    size = 2 * compared
    cycles = []
    for index, centre in enumerate(centres):
        times, shifts = [], []
        for crossings in (np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)):
            before = crossings[crossings < starts[index]][-compared:]
            after = crossings[(crossings >= centre) & (crossings < limits[index])]
            if len(before) < compared:
                raise measure.MeasureError(f"pulse {index}: fewer than {compared} crossings of "
                                           "each polarity before it")
            times.append(after)
            shifts.append(advance(anchor(before, period), after, period))
        times, shifts = np.concatenate(times), np.concatenate(shifts)
        order = np.argsort(times)
        times, shifts = times[order], shifts[order]
        if len(times) < size:
            raise measure.MeasureError(f"pulse {index}: {len(times)} crossings before the next "
                                       f"pulse, fewer than a window of {size}")
        windows = np.lib.stride_tricks.sliding_window_view(shifts, size)
        wide = np.flatnonzero(np.ptp(windows, axis=1) > spread)
        if len(wide) and wide[-1] == len(windows) - 1:
            raise measure.MeasureError(f"pulse {index}: the ring has not recovered before the "
                                       "next pulse")
        first = wide[-1] + 1 if len(wide) else 0
        cycles.append((times[first] - centre) / period)
    return np.array(cycles)


def run_period(rises, falls, starts, ends, period, settle=SETTLE_CYCLES):
    """The ring's period between pulses, one line of common slope through the crossings of each
    polarity in each stretch from settle cycles after a pulse to the next."""
    starts, ends = np.asarray(starts, dtype=float), np.asarray(ends, dtype=float)
    opens = np.append(-np.inf, (starts + ends) / 2 + settle * period)
    closes = np.append(starts, np.inf)
    sums = [0.0, 0.0]
    for low, high in zip(opens, closes):
        for crossings in (np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)):
            times = crossings[(crossings >= low) & (crossings < high)]
            if len(times) < 2:
                continue
            cycles = np.round((times - times[0]) / period)
            cycles -= cycles.mean()
            sums[0] += np.sum(cycles * (times - times.mean()))
            sums[1] += np.sum(cycles * cycles)
    if sums[1] == 0:
        raise measure.MeasureError("no stretch between pulses holds two crossings of a polarity")
    return sums[0] / sums[1]


def fall_phase(rises, falls, before, period):
    """Phase in degrees of the falling I crossing after the rising one, from the crossings
    before a time."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    rises, falls = rises[rises < before], falls[falls < before]
    if len(rises) < 1 or len(falls) < 1:
        raise measure.MeasureError("no free-running crossings of both polarities before the "
                                   "first pulse")
    return 360.0 * ((anchor(falls, period) - anchor(rises, period)) % period) / period


def reduce_run(path, vdd, edge, period, count=POSITIONS):
    """Curve, spreads, recovery, falling crossing phase and period between pulses of one run."""
    time, data = measure.read_wrdata(path, list(PROBES))
    starts, ends = edge_pulses(time, data["inj"], data["ck"], vdd, edge)
    if len(starts) != count:
        raise measure.MeasureError(f"{len(starts)} pulses in the run, expected {count}")
    vi = data["ri_p"] - data["ri_n"]
    rises, falls = measure.crossings(time, vi, 0.0, "rise"), measure.crossings(time, vi, 0.0, "fall")

    rows = pulse_shifts(rises, falls, starts, ends, period)
    for index, (position, _, spread, reference) in enumerate(rows):
        if reference > SPREAD_DEG:
            raise measure.MeasureError(f"pulse {index} at {position:.1f} degrees: the crossings "
                                       f"before it spread over {reference:.3f} degrees about "
                                       "the settled period")
        if spread > SPREAD_DEG:
            raise measure.MeasureError(f"pulse {index} at {position:.1f} degrees: shifts spread "
                                       f"over {spread:.3f} degrees, the ring has not recovered")
    spreads = np.array([max(row[2], row[3]) for row in rows])
    curve = sorted((position, shift, width)
                   for (position, shift, _, _), width in zip(rows, ends - starts))

    # the period between pulses carries the slow end of every recovery, about 2e-4 fast at tt,
    # so it is printed and not judged
    return (curve, spreads, recovery(rises, falls, starts, ends, period),
            fall_phase(rises, falls, starts[0], period),
            1.0 / run_period(rises, falls, starts, ends, period))


def measure_response(folder, ring, band, code, edge, spacing=SPACING_CYCLES, step_ps=STEP_PS):
    """The phase response at one setting and clock edge, from the ring's settled run there."""
    settled = ring.run(band, code, strict=True)
    period = 1.0 / settled.f_hz
    first = next_rise(settled.time, settled.signals["ri_p"] - settled.signals["ri_n"], period)
    pulses = plan(first, period, spacing)
    rest = rest_state(Path(folder) / "rest", ring.corner, edge)
    folder = spice.prepare(folder, ring.corner)
    ringdeck.run_to_stop(folder, "prc", pulses.stop,
                         lambda stop: pulse_deck(settled, rest, edge, pulses, step_ps, stop), step_ps)
    vdd = spice.corner_value(folder, "vdd")
    curve, spreads, cycles, phase, f_run = reduce_run(folder / "prc.txt", vdd, edge, period)
    return Response(band, code, edge, settled.f_hz, settled.vv, f_run, phase, curve, spreads,
                    cycles)


def curve(folder, ring, band, code, edge):
    """Rows of (position, shift, pulse width in s) at one setting and clock edge."""
    return measure_response(folder, ring, band, code, edge).points


def curves(ring, settings, edges=EDGES, jobs=2, workdir=None, spacing=SPACING_CYCLES,
           step_ps=STEP_PS):
    """Responses of every (name, edge), with a prc_table.txt in each {name}_{edge} folder.

    settings maps names of FREQUENCIES to (band, code). The settled runs are taken from the ring
    one after another, so that no setting is run twice, and the pulse runs go jobs at a time.
    """
    workdir = Path(workdir or ring.workdir)
    for band, code in settings.values():
        ring.run(band, code, strict=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {(name, edge): pool.submit(measure_response, workdir / f"{name}_{edge}", ring,
                                             band, code, edge, spacing, step_ps)
                   for name, (band, code) in settings.items() for edge in edges}
        found = {key: job.result() for key, job in running.items()}
    for (name, edge), response in found.items():
        (workdir / f"{name}_{edge}").mkdir(parents=True, exist_ok=True)
        write_table(workdir / f"{name}_{edge}" / "prc_table.txt", response.points)
    return found


def lock_range(frequency, shifts):
    """Full lock range in Hz for one pulse per ring cycle."""
    shifts = np.asarray(shifts, dtype=float)
    if len(shifts) < 3 or not np.all(np.isfinite(shifts)):
        raise measure.MeasureError("a lock range needs three or more finite shifts")
    return frequency * (shifts.max() - shifts.min()) / 360.0


def stable_zero(positions, shifts, centre):
    """The falling zero of a periodic response nearest centre (degrees).

    positions are in degrees over one cycle, in any order. Returns (position, slope in
    degrees per degree).
    """
    positions = np.asarray(positions, dtype=float) % 360.0
    shifts = np.asarray(shifts, dtype=float)
    if len(positions) != len(shifts) or len(positions) < 4:
        raise measure.MeasureError("a zero needs four or more points")
    order = np.argsort(positions)
    x, y = positions[order], shifts[order]
    x = np.append(x, x[0] + 360.0)
    y = np.append(y, y[0])
    zeros = []
    for i in range(len(x) - 1):
        if y[i] > 0 >= y[i + 1]:
            slope = (y[i + 1] - y[i]) / (x[i + 1] - x[i])
            zeros.append((x[i] - y[i] / slope, slope))
    if not zeros:
        raise measure.MeasureError("the response has no falling zero")
    zero, slope = min(zeros, key=lambda item: abs(measure.wrap(item[0] - centre)))
    return float(measure.wrap(zero - centre) + centre) % 360.0, float(slope)


def zero_count(shifts_in_order):
    """Sign changes of a periodic response sampled in position order."""
    signs = np.sign(np.asarray(shifts_in_order, dtype=float))
    return int(np.sum(signs != np.roll(signs, 1)))


def report(responses):
    """Figure lines of the responses of every frequency and edge, and the lock range, the
    lesser over the frequencies of the lesser over the edges."""
    missing = [f"{name}_{edge}" for name in FREQUENCIES for edge in EDGES
               if (name, edge) not in responses]
    if missing:
        raise measure.MeasureError(f"no response for {', '.join(missing)}")
    lines, ranges = [], {}
    for name in FREQUENCIES:
        found = [(edge, responses[(name, edge)]) for edge in EDGES]
        first = found[0][1]
        lines += [f"band_{name} = {first.band}", f"code_{name} = {first.code}",
                  f"f_ring_{name}_ghz = {first.f_hz / 1e9:.4f}"]
        per_edge = []
        for edge, response in found:
            label = f"{name}_{edge}"
            positions = [point[0] for point in response.points]
            shifts = [point[1] for point in response.points]
            per_edge.append(lock_range(response.f_hz, shifts))
            rise_zero, rise_slope = stable_zero(positions, shifts, 0.0)
            fall_zero, fall_slope = stable_zero(positions, shifts, response.fall_phase)
            lines += [f"vv_{label} = {response.vv:.4f}",
                      f"f_run_{label}_ghz = {response.f_run_hz / 1e9:.4f}"]
            lines += [f"prc_{label}_{index:02d} = {shift:.4f}" for index, shift in enumerate(shifts)]
            lines += [
                f"lock_range_{label}_mhz = {per_edge[-1] / 1e6:.2f}",
                f"zero_{label}_at_rising_deg = {measure.wrap(rise_zero):.2f}",
                f"slope_{label}_at_rising = {rise_slope:.4f}",
                f"zero_{label}_at_falling_deg = {measure.wrap(fall_zero - response.fall_phase):.2f}",
                f"slope_{label}_at_falling = {fall_slope:.4f}",
                f"zeros_{label} = {zero_count(shifts)}",
                f"shift_max_{label}_deg = {max(shifts):.4f}",
                f"shift_min_{label}_deg = {min(shifts):.4f}",
                f"shift_mean_{label}_deg = {np.mean(shifts):.4f}",
                f"pulse_width_{label}_ps = {np.mean([p[2] for p in response.points]) * 1e12:.2f}",
                f"spread_max_{label}_deg = {response.spreads.max():.4f}",
                f"recovery_max_{label}_cycles = {response.recovery.max():.2f}",
            ]
        ranges[name] = min(per_edge)
        lines.append(f"lock_range_{name}_mhz = {ranges[name] / 1e6:.2f}")
    lines.append(f"lock_range_mhz = {min(ranges.values()) / 1e6:.2f}")
    return lines


def write_table(path, curve):
    """A prc_table.txt file from rows of (position, shift, pulse width in s)."""
    lines = ["position_deg shift_deg pulse_ps"]
    lines += [f"{position:.2f} {shift:.4f} {width * 1e12:.2f}" for position, shift, width in curve]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_table(path):
    """Rows of (position, shift, pulse width in s) of a prc_table.txt file."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["position_deg", "shift_deg", "pulse_ps"]:
        raise measure.MeasureError(f"{path}: not a phase response table")
    curve = []
    for number, row in enumerate(lines[1:], start=1):
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise measure.MeasureError(f"{path}: row {number} is not numeric") from None
        if len(values) != 3 or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{path}: row {number} does not hold three finite values")
        curve.append((values[0], values[1], values[2] * 1e-12))
    if len(curve) < 4:
        raise measure.MeasureError(f"{path}: {len(curve)} rows, a curve needs four or more")
    return curve


def plot_corners(folders, path, run=None):
    """Phase response of each (corner, run folder) pair, one panel per frequency."""
    curves = {(corner, name, edge): read_table(Path(folder) / f"{name}_{edge}" / "prc_table.txt")
              for corner, folder in folders for name in FREQUENCIES for edge in EDGES}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(FREQUENCIES), figsize=(9, 4.2), dpi=100, sharey=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for panel, name in zip(axes, FREQUENCIES):
        for colour, (corner, _) in zip(colours, folders):
            for edge, style in zip(EDGES, ("-", "--")):
                curve = curves[(corner, name, edge)]
                panel.plot([p[0] for p in curve], [p[1] for p in curve], style, color=colour,
                           marker=".", markersize=4, label=f"{corner}, {edge} clock edge")
        panel.axhline(0.0, color="0.6", linewidth=0.8)
        panel.set_xlim(0, 360)
        panel.set_xticks(range(0, 361, 90))
        panel.set_xlabel("pulse position after the rising I crossing (degrees)")
        panel.set_title(f"{FREQUENCIES[name] / 1e9:.1f} GHz", fontsize=10)
    axes[0].set_ylabel("phase shift (degrees)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=8, loc="lower center", ncol=len(folders) * len(EDGES) // 2,
                  frameon=False)
    title = "ring phase response to one slimmer pulse, schematic"
    figure.suptitle(f"{title}\n{run}" if run else title, fontsize=11 if not run else 9)
    figure.tight_layout(rect=(0, 0.12 if len(folders) > 1 else 0.08, 1, 1))
    figure.savefig(path)


def main(argv):
    parser = argparse.ArgumentParser(description="phase response of the ring to one pulse")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="write a PNG of the measured curves")
    parser.add_argument("--run", help="the run that made the curves, named in the plot's title")
    parser.add_argument("--compare", action="append", default=[], metavar="CORNER=DIR",
                        help="plot the tables of earlier runs instead of simulating (needs --plot)")
    parser.add_argument("--setting", action="append", default=[],
                        help="FREQ:BAND:CODE, skips the search for that frequency (4g8:2:265)")
    parser.add_argument("--spacing", type=int, default=SPACING_CYCLES,
                        help=f"whole cycles between pulses (default {SPACING_CYCLES}); a wider "
                             "spacing measures the recovery")
    parser.add_argument("--step-ps", type=float, default=STEP_PS,
                        help=f"pulse run step (default {STEP_PS})")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    args = parser.parse_args(argv)
    workdir = Path(args.dir or spice.ROOT / "build" / "prc" / args.corner).resolve()

    if args.compare:
        folders = [item.split("=", 1) for item in args.compare]
        if not args.plot or any(len(pair) != 2 or not all(pair) for pair in folders):
            print("prc: --compare takes CORNER=DIR and needs --plot", file=sys.stderr)
            return 2
        try:
            plot_corners(folders, args.plot, args.run)
        except measure.MeasureError as error:
            print(f"prc: {error}", file=sys.stderr)
            return 1
        return 0

    given = {}
    for item in args.setting:
        match = re.fullmatch(r"(4g8|3g2):(\d):(\d+)", item)
        if not match or int(match.group(3)) > 511:
            print(f"prc: bad --setting {item}", file=sys.stderr)
            return 2
        given[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    if args.spacing < SETTLE_CYCLES + COMPARED_CYCLES:
        print(f"prc: a spacing under {SETTLE_CYCLES + COMPARED_CYCLES} cycles leaves no room for "
              "the settling and the compared crossings", file=sys.stderr)
        return 2

    try:
        ring = ringdeck.Ring(workdir / "ring", args.corner)
        settings = {name: given.get(name) or ringdeck.nearest_setting(ring, target)[:2]
                    for name, target in FREQUENCIES.items()}
        responses = curves(ring, settings, jobs=args.jobs, workdir=workdir, spacing=args.spacing,
                           step_ps=args.step_ps)
        lines = report(responses)
    except (spice.SimError, measure.MeasureError) as error:
        print(f"prc: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for line in spice.core_minutes_lines():
        print(line)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_core_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")

    if args.plot:
        plot_corners([(args.corner, workdir)], args.plot, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
