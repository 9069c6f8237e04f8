"""Forwarded-clock phase and frequency steps, their response figures and the model run."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent


class ModelError(RuntimeError):
    pass


# stimulus

def clock_edges(start, stop, period, duty=0.5, phase_step_at=None, phase_delay=0.0,
                frequency_step_at=None, period_change=0.0):
    """Start times and polarities of the forwarded clock's edges up to stop.

    Every edge whose undelayed start lies at or after phase_step_at is delayed by phase_delay,
    and every half period that starts at or after frequency_step_at is scaled by
    1 + period_change. The first edge rises.
    """
    if period <= 0 or not 0 < duty < 1:
        raise ValueError(f"period {period} and duty {duty} out of range")
    if abs(period_change) >= 0.5 or not 0 <= phase_delay < min(duty, 1 - duty) * period / 2:
        raise ValueError(f"step of {phase_delay} s or {period_change} of the period out of range")
    times, rising = [], []
    t, high = start, True
    while t < stop:
        late = phase_step_at is not None and t >= phase_step_at
        times.append(t + (phase_delay if late else 0.0))
        rising.append(high)
        changed = frequency_step_at is not None and t >= frequency_step_at
        scale = 1.0 + period_change if changed else 1.0
        t += (duty if high else 1.0 - duty) * period * scale
        high = not high
    return np.array(times), np.array(rising)


def pwl_points(times, rising, low, high, edge):
    """(time, value) corners of a clock that ramps over edge seconds from each start time."""
    points = [(0.0, low)]
    for t, up in zip(times, rising):
        before, after = (low, high) if up else (high, low)
        points += [(t, before), (t + edge, after)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("clock edges overlap")
    return points


def pwl_source(name, node, points, per_line=6):
    words = [f"{t * 1e12:.4f}p {v:.6g}" for t, v in points]
    lines = [f"{name} {node} 0 pwl("]
    for i in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[i:i + per_line]))
    lines[-1] += ")"
    return "\n".join(lines)


# response figures

def _window(times, values, start, stop):
    inside = (times >= start) & (times < stop)
    if np.count_nonzero(inside) < 4:
        raise measure.MeasureError(f"{np.count_nonzero(inside)} edges between {start * 1e9:.3f} "
                                   f"and {stop * 1e9:.3f} ns")
    return times[inside], values[inside]


def level(times, phase, start, stop):
    """Mean output phase over a window."""
    return float(_window(times, phase, start, stop)[1].mean())


def skip_rises(time_s, skip, threshold):
    """Times at which skip rises through threshold, each the start of a gating."""
    return measure.crossings(time_s, skip, threshold, "rise")


def trace_rises(rows):
    """Gating starts from the skip lines of a model trace (time, value)."""
    rows = np.asarray(rows, dtype=float)
    if rows.size == 0:
        return np.array([])
    if rows.ndim != 2 or rows.shape[1] != 2 or not np.all(np.isin(rows[:, 1], (0.0, 1.0))):
        raise measure.MeasureError("skip lines hold something other than a time and 0 or 1")
    high = rows[:, 1] == 1.0
    low_before = np.concatenate([[True], ~high[:-1]])
    return rows[high & low_before, 0]


def gating_period(starts, start, stop):
    """Median spacing of the gatings that start between start and stop.

    None when fewer than two start there, because the phase then carries no gating ripple to
    average out.
    """
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or not np.all(np.isfinite(starts)) or np.any(np.diff(starts) <= 0):
        raise measure.MeasureError("gating starts are not a rising list of times")
    inside = starts[(starts >= start) & (starts < stop)]
    if len(inside) < 2:
        return None
    return float(np.median(np.diff(inside)))


def whole_periods(span, period):
    """The shortest whole number of gating periods that covers span, or span without gating.

    A mean over any whole number of periods, wherever it starts, takes out a periodic ripple.
    A measured period can come out a time step short, so a span up to 2% over a whole number of
    periods still takes that number.
    """
    if period is None:
        return span
    if not period > 0:
        raise ValueError(f"gating period {period}")
    return max(1, math.ceil(span / period - 0.02)) * period


def phase_step(times, phase, baseline, at, until, step_deg, window, period=None):
    """Relock after a phase step of the reference at time at, judged up to until.

    step_deg is the jump that the step puts on the measured phase before the ring moves. The
    remaining fraction r is the phase against its level over the window that ends at baseline,
    divided by step_deg. tau is the area under r (for an exponential relock, its time
    constant), t63 the first time r falls to 1/e, and overshoot the largest excursion past
    the old level, in % of the step. With a gating period, the windows are stretched to whole
    periods and the area ends a whole number of periods after at, so gating ripple adds nothing
    to either.
    """
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if len(times) != len(phase):
        raise ValueError(f"{len(times)} times against {len(phase)} phases")
    if step_deg == 0 or not np.isfinite(step_deg):
        raise ValueError(f"step of {step_deg} degrees")
    if not baseline <= at < until:
        raise ValueError(f"baseline {baseline}, step {at} and end {until} out of order")
    window = whole_periods(window, period)
    before = level(times, phase, baseline - window, baseline)
    t, p = _window(times, phase, at, until)
    if measure.slipped(p):
        raise measure.MeasureError("a cycle slipped after the phase step")
    remaining = (p - before) / step_deg
    if not 0.75 < remaining[0] < 1.25:
        raise measure.MeasureError(f"the first edge after the step moved "
                                   f"{remaining[0] * step_deg:.3g} degrees, the step is {step_deg:.3g}")
    tail = remaining[t >= until - window]
    if len(tail) < 4:
        raise measure.MeasureError("too few edges at the end of the relock window")
    if abs(tail.mean()) > 0.2:
        raise measure.MeasureError(f"{100 * tail.mean():.3g}% of the phase step is left at the end "
                                   "of the window: no relock")

    # the phase holds its step from the step itself to the first edge
    t_area, r_area = t, remaining
    if period is not None:
        end = at + math.floor((until - at) / period) * period
        if end <= t[0]:
            raise measure.MeasureError(f"no whole gating period of {period * 1e9:.3g} ns between "
                                       "the phase step and the end of its window")
        inside = t < end
        t_area = np.append(t[inside], end)
        r_area = np.append(remaining[inside], np.interp(end, t, remaining))
    area = remaining[0] * (t[0] - at) + np.trapezoid(r_area, t_area)
    below = np.flatnonzero(remaining <= 1 / math.e)
    if len(below) == 0 or below[0] == 0:
        raise measure.MeasureError("the relock never crosses 1/e of the step")
    i = below[0]
    fraction = (remaining[i - 1] - 1 / math.e) / (remaining[i - 1] - remaining[i])
    t63 = t[i - 1] + fraction * (t[i] - t[i - 1]) - at
    return {"tau_ns": area * 1e9, "t63_ns": t63 * 1e9,
            "overshoot_pct": float(100 * max(0.0, -remaining.min()))}


def running_mean(times, values, span):
    """Mean of the values within span/2 of each time, for the times whose span lies inside."""
    times = np.asarray(times, dtype=float)
    sums = np.concatenate([[0.0], np.cumsum(values)])
    low = np.searchsorted(times, times - span / 2, side="left")
    high = np.searchsorted(times, times + span / 2, side="left")
    inside = (times - span / 2 >= times[0]) & (times + span / 2 <= times[-1])
    return times[inside], (sums[high] - sums[low])[inside] / (high - low)[inside]


def frequency_step(times, phase, baseline, at, until, window, settle_share=0.2, period=None):
    """Static phase change after a frequency step at time at, and the time to settle.

    baseline is the end of a settled window before any step. The change is the mean phase
    over the final window before until less that over the window before baseline. Settling is
    the time after at when the running mean over half the final window last leaves a band of
    settle_share of the change around the final level. Settling must come before the final
    window, whose halves must agree within half that band. Without a gating period the final
    window is window long. With one, each half of it is the fewest whole gating periods that
    cover half a window, so the means and the running mean carry no gating ripple.
    """
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if len(times) != len(phase):
        raise ValueError(f"{len(times)} times against {len(phase)} phases")
    half = whole_periods(window / 2, period)
    before = level(times, phase, baseline - whole_periods(window, period), baseline)
    if until - 2 * half <= at:
        raise measure.MeasureError(f"the final window of {2 * half * 1e9:.3g} ns does not fit "
                                   "after the frequency step")
    final = level(times, phase, until - 2 * half, until)
    t, p = _window(times, phase, at, until)
    if measure.slipped(p):
        raise measure.MeasureError("a cycle slipped after the frequency step")
    change = final - before
    band = settle_share * abs(change)
    halves = _window(times, phase, until - 2 * half, until - half)[1].mean(), \
        _window(times, phase, until - half, until)[1].mean()
    if abs(halves[1] - halves[0]) > band / 2:
        raise measure.MeasureError(f"the phase still moves by {halves[1] - halves[0]:.3g} degrees "
                                   f"over the final window of {2 * half * 1e9:.3g} ns")
    t, p = running_mean(t, p, half)
    if len(t) == 0:
        raise measure.MeasureError("no running mean fits between the frequency step and the end")
    outside = np.flatnonzero(np.abs(p - final) > band)
    if len(outside) == 0:
        # the first running mean comes half a span after the step and may already lie late
        if t[0] >= until - 2 * half:
            raise measure.MeasureError(f"the phase has not settled before the final window of "
                                       f"{2 * half * 1e9:.3g} ns")
        settle = t[0] - at
    else:
        i = outside[-1]
        if i + 1 >= len(t) or t[i + 1] >= until - 2 * half:
            raise measure.MeasureError(f"the phase has not settled before the final window of "
                                       f"{2 * half * 1e9:.3g} ns")
        edge = np.sign(p[i] - final) * band
        fraction = (p[i] - final - edge) / (p[i] - p[i + 1])
        settle = t[i] + fraction * (t[i + 1] - t[i]) - at
    return {"shift_deg": float(change), "settle_ns": settle * 1e9}


def error_pct(model, transistors):
    """Distance of the model's figure from the transistors', in % of the transistors'."""
    if not (np.isfinite(model) and np.isfinite(transistors)) or transistors == 0:
        raise measure.MeasureError(f"no error from model {model} against transistors {transistors}")
    return 100.0 * abs(model - transistors) / abs(transistors)


# model inputs from the transistor run

def injection_latency(rises, falls, centres, guess):
    """Mean time from a rising and from a falling reference crossing to its injection pulse.

    Each pulse centre is paired with the crossing nearest to centre - guess.
    """
    rises, falls = (np.asarray(x, dtype=float) for x in (rises, falls))
    if len(rises) < 2 or len(falls) < 2:
        raise measure.MeasureError("too few crossings or pulses for the injection latency")
    crossings = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    latency, nearest = _pairs(crossings, centres, guess)
    up = rising[nearest]
    if not up.any() or up.all():
        raise measure.MeasureError("pulses from only one edge of the reference")
    return float(latency[up].mean()), float(latency[~up].mean())


def _pairs(crossings, centres, guess):
    crossings = np.asarray(crossings, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if len(crossings) < 4 or len(centres) < 4:
        raise measure.MeasureError("too few crossings or pulses for the injection latency")
    spacing = np.median(np.diff(np.sort(crossings)))

    # a pulse whose crossing falls before the first one read is left out
    expected = centres - guess
    inside = (expected >= crossings.min() - spacing / 4) & (expected <= crossings.max() + spacing / 4)
    if np.count_nonzero(inside) < 4:
        raise measure.MeasureError("too few pulses follow the crossings that were read")
    centres = centres[inside]
    nearest = np.abs(crossings[None, :] - (centres - guess)[:, None]).argmin(axis=1)
    latency = centres - crossings[nearest]
    if np.any(np.abs(latency - guess) > spacing / 2):
        raise measure.MeasureError("a pulse lies over half a period from its guessed latency")
    return latency, nearest


def paired_latencies(crossings, centres, guess):
    """Time from each pulse back to the reference crossing nearest centre - guess."""
    return _pairs(np.sort(np.asarray(crossings, dtype=float)), centres, guess)[0]


def first_pulse_position(ring_rises, centres, start):
    """Position in degrees of the first pulse after start within the ring cycle that holds it."""
    ring_rises = np.asarray(ring_rises, dtype=float)
    centres = np.asarray(centres, dtype=float)
    later = centres[centres > start]
    if len(later) == 0:
        raise measure.MeasureError(f"no injection pulse after {start * 1e9:.3g} ns")
    k = np.searchsorted(ring_rises, later[0], side="right") - 1
    if k < 0 or k + 1 >= len(ring_rises):
        raise measure.MeasureError("the first pulse lies outside the ring's cycles")
    return float(360.0 * (later[0] - ring_rises[k]) / (ring_rises[k + 1] - ring_rises[k]))


def free_ring(ring_rises, centres, start):
    """Last rising crossing of the free-running ring before the first pulse after start, and
    the mean period of the three crossings up to it."""
    ring_rises = np.asarray(ring_rises, dtype=float)
    centres = np.asarray(centres, dtype=float)
    later = centres[centres > start]
    if len(later) == 0:
        raise measure.MeasureError(f"no injection pulse after {start * 1e9:.3g} ns")
    free = ring_rises[ring_rises < later[0]]
    if len(free) < 3:
        raise measure.MeasureError(f"{len(free)} ring crossings before the first pulse, need three")
    return float(free[-1]), float(np.mean(np.diff(free[-3:])))


def free_position(ring, at):
    """Position in degrees at a time on a free-running ring given as free_ring gives it."""
    last, period = ring
    return float(360.0 * (((at - last) / period) % 1.0))


def missed_cycles(clock_rises, logic_rises):
    """Rising forwarded-clock crossings ahead of the one that the logic clock's first rise follows."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    if len(logic_rises) == 0:
        raise measure.MeasureError("no logic clock edge")
    ahead = int(np.count_nonzero(clock_rises < logic_rises[0]))
    if ahead == 0:
        raise measure.MeasureError("the logic clock rises before the forwarded clock")
    return ahead - 1


def following_delay(edges, marks):
    """Mean delay from each mark's latest edge before it."""
    edges, marks = np.asarray(edges, dtype=float), np.asarray(marks, dtype=float)
    k = np.searchsorted(edges, marks, side="right") - 1
    marks, k = marks[k >= 0], k[k >= 0]
    if len(marks) < 2:
        raise measure.MeasureError("fewer than two marks after the edges")
    return float(np.mean(marks - edges[k]))


def _cycle_position(marks, rises):
    """Position in degrees of each mark within the cycle of rises that holds it."""
    marks, rises = np.asarray(marks, dtype=float), np.asarray(rises, dtype=float)
    k = np.searchsorted(rises, marks, side="right") - 1
    inside = (k >= 0) & (k < len(rises) - 1)
    if np.count_nonzero(inside) < 4:
        raise measure.MeasureError("too few marks inside the ring's cycles")
    k = k[inside]
    return 360.0 * (marks[inside] - rises[k]) / (rises[k + 1] - rises[k])


def circular_mean(degrees):
    radians = np.radians(np.asarray(degrees, dtype=float))
    return float(np.degrees(np.arctan2(np.sin(radians).mean(), np.cos(radians).mean())) % 360.0)


def pulse_position(ring_rises, centres):
    """Mean position of the injection pulses after the ring's rising I crossing, 0 to 360."""
    return circular_mean(_cycle_position(centres, ring_rises))


def output_delay(ring_rises, output_rises):
    """Mean delay from the ring's rising I crossing to the next rising output edge."""
    ring_rises = np.asarray(ring_rises, dtype=float)
    period = np.median(np.diff(ring_rises))
    return circular_mean(_cycle_position(output_rises, ring_rises)) / 360.0 * period


def pulses(time, inj, vdd):
    """Centres and widths of the injection pulses."""
    rises = measure.crossings(time, inj, vdd / 2, "rise")
    falls = measure.crossings(time, inj, vdd / 2, "fall")
    if len(rises) < 2:
        raise measure.MeasureError("fewer than two injection pulses")
    falls = falls[falls > rises[0]]
    count = min(len(rises), len(falls))
    rises, falls = rises[:count], falls[:count]
    if np.any(falls <= rises) or (count > 1 and np.any(falls[:-1] >= rises[1:])):
        raise measure.MeasureError("injection pulses out of order")
    return 0.5 * (rises + falls), falls - rises


def gating_phase(centres, at, span, half_period, period=None):
    """Time from the last pulse that ends a gap to at, modulo the gating period, and that period.

    A gap is a spacing of more than 1.5 half periods. The period is the median spacing of the
    gaps, or the given period where the window holds one gap only, as in a model run whose start
    was delayed to align its gating. Returns None when the window of span before at holds fewer
    than two gaps and no period is given, or no gap at all.
    """
    centres = np.asarray(centres, dtype=float)
    centres = centres[(centres >= at - span) & (centres < at)]
    if len(centres) < 2:
        return None
    gaps = np.flatnonzero(np.diff(centres) > 1.5 * half_period)
    if len(gaps) < (1 if period else 2):
        return None
    resumes = centres[gaps + 1]
    if len(gaps) >= 2:
        period = float(np.median(np.diff(resumes)))
    return float((at - resumes[-1]) % period), float(period)


def start_shift(transistor_phase, model_phase, forwarded_period, gating_period):
    """Forwarded cycles to delay the model's start by, so its gaps fall on the transistors'."""
    cycles = int(round(gating_period / forwarded_period))
    if cycles < 1:
        raise measure.MeasureError(f"gating period {gating_period} s under one forwarded cycle")
    return int(round((model_phase - transistor_phase) / forwarded_period)) % cycles


def gating_offset(transistor_phase, model_phase, gating_period):
    """Signed distance between two gating phases, wrapped into half a gating period."""
    return float((model_phase - transistor_phase + gating_period / 2) % gating_period
                 - gating_period / 2)


# model run

def make_sources(makefile, variable, folder):
    """The files that a makefile's `VARIABLE := $(addprefix ...,names)` lists."""
    if not Path(makefile).is_file():
        raise ModelError(f"{makefile}: no such file")
    text = Path(makefile).read_text().replace("\\\n", " ")
    match = re.search(rf"^{variable}\s*:=\s*\$\(addprefix\s+[^,]*,([^)]*)\)", text, re.M)
    if not match:
        raise ModelError(f"{makefile}: no {variable}")
    return [Path(folder) / name for name in match.group(1).split()]


def model_sources(logic_folder=None):
    """The models, the logic from a folder that holds rtl.mk and its sources, and tb_step."""
    logic_folder = Path(logic_folder or ROOT / "rtl")
    model = make_sources(ROOT / "model" / "model.mk", "MODEL_SOURCES", ROOT / "model")
    logic = make_sources(logic_folder / "rtl.mk", "RTL_SOURCES", logic_folder)
    logic = [path for path in logic if path.name != "suwquad_cosim.sv"]
    return model + logic + [ROOT / "tb" / "tb_step.sv"]


RESET_PARAMETERS = {"band": ("BAND_RESET", 7), "code": ("CODE_RESET", 511),
                    "t0": ("T0_RESET", 63), "delay": ("DELAY_RESET", 7)}
LOCKED_PARAMETER = ("LOCKED_RESET", 1)


def reset_parameters(preset):
    """tb_step's parameter settings that make the preset codes the logic's reset values.

    A preset may also give locked, which starts the logic in the locked state.
    """
    if set(preset) - {"locked"} != set(RESET_PARAMETERS):
        raise ModelError(f"preset {preset} does not give exactly {', '.join(RESET_PARAMETERS)}"
                         " and perhaps locked")
    parameters = dict(RESET_PARAMETERS)
    if "locked" in preset:
        parameters["locked"] = LOCKED_PARAMETER
    args = []
    for name, (parameter, top) in parameters.items():
        value = preset[name]
        if int(value) != value or not 0 <= value <= top:
            raise ModelError(f"preset {name} {value} out of range")
        args.append(f"-G{parameter}={int(value)}")
    return args


def build_model(folder, preset, logic_folder=None):
    """tb_step with the models and the logic, built into its own folder with the preset codes
    (band, code, t0 and delay) as the logic's reset values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "tb_step"
    binary.unlink(missing_ok=True)
    args = ["verilator", "--binary", "--timing", "--assert", "--timescale", "1ps/1fs", "-Wno-fatal",
            "--build-jobs", "1", "--top-module", "tb_step", "-Mdir", str(folder), "-o", "tb_step"]
    args += reset_parameters(preset)
    args += [str(path) for path in model_sources(logic_folder)]
    with open(folder / "build.log", "w") as log:
        subprocess.run(args, stdout=log, stderr=subprocess.STDOUT, check=False)
    if not binary.exists():
        raise ModelError(f"model build failed; see {folder / 'build.log'}")
    return binary


def write_params(path, entries, title, nominal):
    """A parameter file with the measured entries first, then the nominal ones under a comment."""
    lines = [f"# {title}"]
    for group in (entries, nominal):
        if group is nominal:
            lines.append("# nominal, not from this run")
        for name, values in group.items():
            values = np.atleast_1d(np.asarray(values, dtype=float))
            if not np.all(np.isfinite(values)):
                raise ModelError(f"model parameter {name} is not finite")
            lines.append(f"{name} = " + " ".join(f"{value:.9g}" for value in values))
    names = [line.split("=")[0].strip() for line in lines if "=" in line]
    if len(names) != len(set(names)):
        raise ModelError("a model parameter is given twice")
    Path(path).write_text("\n".join(lines) + "\n")


def line_through(frequency, slope, code):
    """Band table (codes 0, 256 and 511) on the line through a code's frequency at a slope."""
    if slope <= 0:
        raise ModelError(f"frequency slope {slope} per code is not positive")
    return [frequency - slope * code, frequency + slope * (256 - code),
            frequency + slope * (511 - code)]


TRACE_KINDS = {"ip": 1, "kick": 2, "skip": 2, "state": 5}


def read_trace(path):
    """ip edges, kicks, skip changes and logic states of a tb_step trace, times in s."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    found = {kind: [] for kind in TRACE_KINDS}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] not in TRACE_KINDS or len(words) != TRACE_KINDS[words[0]] + 1:
            raise measure.MeasureError(f"{path}: line {number} is not a trace line: {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise measure.MeasureError(f"{path}: line {number} holds a non-number") from None
        values[0] *= 1e-12
        found[words[0]].append(values)
    for kind in ("ip", "kick", "state"):
        if not found[kind]:
            raise measure.MeasureError(f"{path}: no {kind} lines")
    return {kind: np.array(rows) for kind, rows in found.items()}


def state_at(states, at):
    """code, offset, delay and locked of the last state line before at."""
    before = states[states[:, 0] < at]
    if len(before) == 0:
        raise measure.MeasureError(f"no model state before {at * 1e9:.3g} ns")
    return [int(value) for value in before[-1, 1:]]


def run_model(binary, folder, crossings, settings, params, stop):
    """One model run on the given crossings; returns the trace."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    edges = folder / "crossings.txt"
    edges.write_text("".join(f"{t * 1e12:.4f}\n" for t in crossings))
    trace = folder / "trace.txt"
    trace.unlink(missing_ok=True)
    args = [str(binary), f"+edges={edges}", f"+trace={trace}", f"+model_params={params}",
            f"+stop_ns={stop * 1e9:.4f}"]
    args += [f"+{name}={value}" for name, value in settings.items()]
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(args, cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=False)
    text = (folder / "run.log").read_text(errors="replace")
    if proc.returncode != 0 or "tb_step done" not in text or re.search(r"%Error|\$fatal", text):
        raise ModelError(f"model run failed (exit {proc.returncode}); see {folder / 'run.log'}")
    return read_trace(trace)
