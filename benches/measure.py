"""Lock time, phase and crossing measurements on ngspice transient data."""

import sys
import tomllib
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def case_tables(path, what):
    """The [[case]] tables of a cases file, each with a plain name given once.

    what names the file in errors ("trim cases"). A missing or garbled file, a file with no
    case, a case without a plain name and a name given twice fail.
    """
    try:
        found = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{what} {path}: {error}") from None
    tables = found.get("case", [])
    if not tables:
        raise MeasureError(f"{what} {path}: no case")
    names = [table.get("name") for table in tables]
    if not all(isinstance(name, str) and name.isidentifier() for name in names):
        raise MeasureError(f"{what} {path}: a case without a plain name")
    if len(set(names)) != len(names):
        raise MeasureError(f"{what} {path}: a name given twice")
    return tables


def read_wrdata(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A name matches its header column either exactly or as v(name), ignoring case.
    Returns (time, {name: values}).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [word.lower() for word in lines[0]]
    if header[0] != "time":
        raise MeasureError(f"{path}: header does not start with time (set wr_vecnames and wr_singlescale)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    columns = []
    for name in names:
        wanted = [name.lower(), f"v({name.lower()})"]
        found = [header.index(key) for key in wanted if key in header]
        if not found:
            raise MeasureError(f"{path}: no vector {name} in header {' '.join(lines[0])}")
        columns.append(found[0])

    for number, row in enumerate(lines[1:], start=1):
        if len(row) != len(header):
            raise MeasureError(f"{path}: row {number} has {len(row)} values for {len(header)} names")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: non-numeric value ({error})") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: nan or inf in the data")

    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: table[:, column] for name, column in zip(names, columns)}


def crossings(t, v, level, edge):
    """Linearly interpolated times at which v passes level ("rise", "fall" or "both")."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge}")
    t = np.asarray(t, dtype=float)
    d = np.asarray(v, dtype=float) - level
    if t.shape != d.shape:
        raise ValueError(f"{t.shape} times against {d.shape} values")
    above = d >= 0
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    mask = {"rise": rise, "fall": fall, "both": rise | fall}[edge]
    i = np.flatnonzero(mask)
    return t[i] + (t[i + 1] - t[i]) * d[i] / (d[i] - d[i + 1])


def wrap(degrees):
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def edge_phase(edges, ref_edges):
    """Phase in degrees of each edge within its reference period, unwrapped.

    Edges outside the reference train are dropped. The whole series is shifted by
    whole turns so that its last value lies in -180..180.
    """
    edges = np.asarray(edges, dtype=float)
    ref = np.asarray(ref_edges, dtype=float)
    if len(ref) < 2:
        raise MeasureError("fewer than two reference edges")
    k = np.searchsorted(ref, edges, side="right") - 1
    inside = (k >= 0) & (k < len(ref) - 1)
    times, k = edges[inside], k[inside]
    if len(times) == 0:
        raise MeasureError("no edge inside the reference train")
    phase = np.unwrap(360.0 * (times - ref[k]) / (ref[k + 1] - ref[k]), period=360.0)
    phase += wrap(phase[-1]) - phase[-1]
    return times, phase


def settle_time(times, phase, tolerance_deg, tail=16):
    """Time after which the phase stays within tolerance of the mean of its last tail points.

    The entry into the band is interpolated between the last point outside and the next one.
    Returns (settle time, final value).
    """
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if len(phase) < 2 * tail:
        raise MeasureError(f"{len(phase)} points, settling needs at least {2 * tail}")
    final = phase[-tail:].mean()
    if np.ptp(phase[-tail:]) > tolerance_deg:
        raise MeasureError(f"last {tail} points spread over {np.ptp(phase[-tail:]):.3g} degrees, "
                           f"more than {tolerance_deg}: not settled")

    error = phase - final
    outside = np.flatnonzero(np.abs(error) > tolerance_deg)
    if len(outside) == 0:
        return times[0], final
    i = outside[-1]
    edge = np.sign(error[i]) * tolerance_deg
    fraction = (error[i] - edge) / (error[i] - error[i + 1])
    return times[i] + fraction * (times[i + 1] - times[i]), final


def slipped(phase):
    """True when the unwrapped phase spans a whole turn or more (a cycle slip)."""
    return bool(np.ptp(np.asarray(phase, dtype=float)) >= 360.0)


def initial_error(times, phase, final):
    """Phase error against final, taken at the edge that closes the first full ring cycle."""
    if len(times) != len(phase):
        raise ValueError(f"{len(times)} times against {len(phase)} phases")
    if len(phase) < 2:
        raise MeasureError("initial error needs two edges or more")
    return float(wrap(phase[1] - final))


def _rises(t, v, level):
    rises = crossings(t, v, level, "rise")
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising crossings of {level}, need a whole period")
    return rises


def period(t, v, level):
    """Mean period between the first and last rising crossings."""
    rises = _rises(t, v, level)
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def duty(t, v, level):
    """Share of time above level over the whole periods between rising crossings."""
    rises = _rises(t, v, level)
    falls = crossings(t, v, level, "fall")
    i = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(i >= len(falls)) or np.any(falls[np.minimum(i, len(falls) - 1)] >= rises[1:]):
        raise MeasureError("a period without a falling crossing")
    return np.sum(falls[i] - rises[:-1]) / (rises[-1] - rises[0])


def grid_residuals(edges, minimum_cycles):
    """Residuals of edge times against the least-squares uniform grid through them, and its period.

    The edges must be one a cycle, so every spacing lies within a quarter of the median; a
    missing, doubled or garbled edge fails.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edge times are not a list of finite numbers")
    if len(edges) < minimum_cycles + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} cycles, the jitter needs {minimum_cycles}")
    spacing = np.diff(edges)
    period = float(np.median(spacing))
    if not period > 0 or np.any(np.abs(spacing / period - 1.0) > 0.25):
        raise MeasureError("an edge is missing, doubled or out of order")
    cycles = np.arange(len(edges), dtype=float)
    slope, intercept = np.polyfit(cycles, edges - edges[0], 1)
    return edges - edges[0] - (intercept + slope * cycles), float(slope)


def peak_to_peak_jitter(edges, minimum_cycles=200):
    """Peak-to-peak of the edges against their fitted grid, and the grid's period."""
    residuals, period = grid_residuals(edges, minimum_cycles)
    return float(np.ptp(residuals)), period


def deterministic_jitter(time, data, start, stop, minimum_cycles=200, max_step=None):
    """Peak-to-peak jitter of the rising differential crossings of I (ip - in) and Q (qp - qn)
    between start and stop, each against its own fitted grid, in ps; dj_pp_ps is the larger.

    With max_step, every time step of the run inside the window must be that long or shorter.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns outside the run")
    inside = (time >= start) & (time <= stop)
    if max_step is not None:
        longest = float(np.max(np.diff(time[inside])))
        if longest > max_step * (1.0 + 1e-6):
            raise MeasureError(f"a time step of {longest * 1e12:.3g} ps in the window, over "
                               f"{max_step * 1e12:.3g} ps")
    figures, periods = {}, {}
    for name, plus, minus in (("i", "ip", "in"), ("q", "qp", "qn")):
        edges = crossings(time[inside], data[plus][inside] - data[minus][inside], 0.0, "rise")
        spread, periods[name] = peak_to_peak_jitter(edges, minimum_cycles)
        figures[f"dj_pp_{name}_ps"] = spread * 1e12
        figures[f"dj_cycles_{name}"] = len(edges) - 1
    if abs(periods["q"] / periods["i"] - 1.0) > 1e-3:
        raise MeasureError(f"I and Q periods {periods['i'] * 1e12:.3f} and "
                           f"{periods['q'] * 1e12:.3f} ps differ")
    figures["dj_period_ps"] = periods["i"] * 1e12
    figures["dj_pp_ps"] = worst([figures["dj_pp_i_ps"], figures["dj_pp_q_ps"]])
    return figures


SENSES = {"max": lambda x: x, "min": lambda x: -x, "abs": abs}


def worst_by(items, key, sense):
    """The item whose key is worst: largest ("max"), smallest ("min") or largest in magnitude ("abs").

    key is a callable or an index into each item. Ties go to the first item.
    """
    if sense not in SENSES:
        raise ValueError(f"sense must be max, min or abs, not {sense}")
    items = list(items)
    if not items:
        raise MeasureError("no values to choose from")
    get = key if callable(key) else (lambda item: item[key])
    values = [float(get(item)) for item in items]
    if any(np.isnan(values)):
        raise MeasureError("nan among the values")
    score = [SENSES[sense](value) for value in values]
    return items[score.index(max(score))]


def worst(values, sense="max"):
    return worst_by(values, lambda value: value, sense)


def signal(data, spec):
    """One trace from 'a' (single ended) or 'a,b' (differential, a - b)."""
    names = spec.split(",")
    if len(names) == 1:
        return data[names[0]]
    if len(names) == 2:
        return data[names[0]] - data[names[1]]
    raise MeasureError(f"signal {spec}: give one name or two")


def midpoint(values):
    return 0.5 * (values.min() + values.max())


def lock(path, ring, ref, start_ns, tolerance, tail=16, plot=None):
    names = ring.split(",") + ref.split(",")
    time, data = read_wrdata(path, names)
    start = start_ns * 1e-9
    if start >= time[-1]:
        raise MeasureError(f"start {start_ns} ns is after the end of the run")

    # differential pairs cross at 0, single-ended traces at mid swing
    ring_trace = signal(data, ring)
    ref_trace = signal(data, ref)
    later = time >= start
    ring_level = 0.0 if "," in ring else midpoint(ring_trace[later])
    ref_level = 0.0 if "," in ref else midpoint(ref_trace[later])
    edges = crossings(time, ring_trace, ring_level, "rise")
    edges = edges[edges >= start]
    ref_edges = crossings(time, ref_trace, ref_level, "rise")
    if len(edges) == 0:
        raise MeasureError(f"no rising crossing of {ring} after {start_ns} ns")

    times, phase = edge_phase(edges, ref_edges)
    settled, final = settle_time(times, phase, tolerance, tail)
    figures = {
        "lock_ns": (settled - start) * 1e9,
        "initial_error_deg": initial_error(times, phase, final),
        "final_phase_deg": float(wrap(final)),
        "slipped": int(slipped(phase)),
    }
    if plot:
        from plot_lock import plot_lock
        plot_lock(plot, times, phase, final, settled, tolerance, start)
    return figures


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(description="measurements on ngspice wrdata output")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("lock", help="lock time and phase of the ring against the injection")
    command.add_argument("wrdata")
    command.add_argument("--ring", required=True, help="ring output, a or a,b for a differential pair")
    command.add_argument("--ref", required=True, help="reference pulses, a or a,b")
    command.add_argument("--start", type=float, default=0.0,
                         help="time in ns at which the loop is released; lock_ns counts from here")
    command.add_argument("--tolerance", type=float, default=5.0, help="lock band in degrees")
    command.add_argument("--tail", type=int, default=16, help="edges averaged for the final phase")
    command.add_argument("--plot", help="also write a PNG of the phase")
    args = parser.parse_args(argv)

    try:
        figures = lock(args.wrdata, args.ring, args.ref, args.start, args.tolerance, args.tail,
                       args.plot)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
