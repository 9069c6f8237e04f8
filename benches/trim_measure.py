"""Duty and quadrature of the four outputs in a window of a run."""

import numpy as np

import measure
from measure import MeasureError

OUTPUTS = ("ip", "in", "qp", "qn")
# the detector's quadrature modes and the outputs each one compares
PAIRS = {4: ("ip", "qp"), 5: ("in", "qn")}


def window(time, traces, start, stop):
    """The samples of each trace from start to stop."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise MeasureError("time must be one increasing vector")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the run, "
                           f"{time[0]:g} to {time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    out = {}
    for name, trace in traces.items():
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace)):
            raise MeasureError(f"{name}: not a finite trace of the run's length")
        out[name] = trace[keep]
    return time[keep], out


def cycles(time, trace, level):
    """Rising and falling crossings of whole cycles, each fall between its two rises."""
    rises = measure.crossings(time, trace, level, "rise")
    falls = measure.crossings(time, trace, level, "fall")
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising crossings, a whole cycle needs two")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1 or np.any(np.searchsorted(rises, falls) != np.arange(1, len(rises))):
        raise MeasureError(f"{len(falls)} falls in {len(rises) - 1} cycles, one in each expected")
    return rises, falls


def duty_pct(time, trace, level):
    """Mean high time over whole cycles, in percent of the mean period."""
    rises, falls = cycles(time, trace, level)
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    return float(100.0 * np.mean(falls - rises[:-1]) / period)


def lag_deg(time, lead, lag, level, lag_level=None, most=0.5, lag_time=None):
    """Phase of lag's edges behind lead's, rising and falling edges averaged, in degrees.

    With one level this is the XOR of the two at that level: its duty is this lag over 180
    degrees. lag_level, if given, is the level of lag's crossings, and the lag must be under
    most of a period. lag_time, if given, is the time of lag's samples, a window that can run
    on past lead's so that its last edges find their later ones.
    """
    rises, falls = cycles(time, lead, level)
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    lag_level = level if lag_level is None else lag_level
    lag_time = time if lag_time is None else lag_time
    later_rises = measure.crossings(lag_time, lag, lag_level, "rise")
    later_falls = measure.crossings(lag_time, lag, lag_level, "fall")
    delays = []
    for edges, own in ((rises[:-1], later_rises), (falls, later_falls)):
        index = np.searchsorted(own, edges)
        if np.any(index >= len(own)):
            raise MeasureError("an edge with no later edge of the other output in the window")
        delays.append(own[index] - edges)
    delay = np.concatenate(delays)
    if np.any(delay >= most * period):
        raise MeasureError(f"the later output lags by {most:g} of a period or more")
    return float(360.0 * np.mean(delay) / period)


def outputs(time, traces, start, stop, level):
    """Every figure of the four outputs over whole cycles from start to stop.

    Duties and edges are read at level (vdd/2) and quadrature on the differential crossings.
    Each output's edge phase is its mean edge behind the ring's differential I crossing, less
    the 180 degrees of in and qn and the 90 of qp and qn, and the XOR figures are the detector's
    quadrature modes less 90 degrees.
    """
    names = OUTPUTS + ("ri_p", "ri_n")
    missing = [name for name in names if name not in traces]
    if missing:
        raise MeasureError(f"no trace of {', '.join(missing)}")
    t, v = window(time, {name: traces[name] for name in names}, start, stop)
    figures = {f"duty_{name}": duty_pct(t, v[name], level) for name in OUTPUTS}
    # the later edges of each window's last cycle are read up to a period past its stop
    rises, _ = cycles(t, v["ri_p"] - v["ri_n"], 0.0)
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    tx, vx = window(time, {name: traces[name] for name in OUTPUTS}, start,
                    min(stop + period, float(np.asarray(time)[-1])))
    ring = v["ri_p"] - v["ri_n"]
    for name, nominal in zip(OUTPUTS, (0.0, 180.0, 90.0, 270.0)):
        trace = vx[name] if nominal < 180 else level * 2 - vx[name]
        figures[f"edge_{name}"] = lag_deg(t, ring, trace, 0.0, level, most=1.0,
                                          lag_time=tx) - nominal % 180
    for mode, (lead, lag) in PAIRS.items():
        figures[f"xor_{mode}"] = lag_deg(t, v[lead], vx[lag], level, lag_time=tx) - 90.0
    figures["quad"] = lag_deg(t, v["ip"] - v["in"], vx["qp"] - vx["qn"], 0.0,
                              lag_time=tx) - 90.0
    return figures


def frequency(time, ri_p, ri_n):
    """Frequency of the ring's differential I over the whole run's last half."""
    time = np.asarray(time, dtype=float)
    vi = np.asarray(ri_p, dtype=float) - np.asarray(ri_n, dtype=float)
    half = time >= time[-1] / 2
    rises = measure.crossings(time[half], vi[half], 0.0, "rise")
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising crossings of the ring in the run's last half")
    return float((len(rises) - 1) / (rises[-1] - rises[0]))
