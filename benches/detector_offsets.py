"""Input-referred offsets of the detector and comparator in every mode and chop state, over
fixed threshold-mismatch seeds."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import sampler_offset  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
SEEDS = (1, 2, 3, 4, 5)
CORNERS = ("tt", "ss", "ff")
# ring frequency and ckl, ckl being the ring divided by 8
FREQUENCIES = {4.8e9: 600e6, 3.2e9: 400e6}
DUTY_MODES = (0, 1, 2, 3)
QUAD_MODES = (4, 5)
# quadrature first, so that no mode change follows a window ending late in its period
MODES = QUAD_MODES + DUTY_MODES
TARGETS = {"duty": 0.5, "quad": 0.75}

# 0 to vdd in 11.25 ps is 9 ps from 10% to 90%, as the buffers' own edges
RAMP = 11.25 * PS
# The slope of each kind and chop state is taken from two inputs either side of the ideal in
# the reference modes. Every other mode and chop state is read at the ideal input alone.
STEPS = {"duty": 1.5, "quad": 4.0}
REFERENCE_MODES = (0, 4)
SETTLE_PERIODS = 1
# A 2 ps step leaves the residuals 0.03% and 0.03 degrees off those at 0.5 ps, and 1 ps leaves
# them within 0.01. Some ff runs stop with a vanishing step at 2 ps and are run again at 1 ps.
MAX_STEP = 2 * PS
# detector delay from a pin to its drivers, measured in each run and held to this range
LATENCY = (10 * PS, 50 * PS)
# a driver edge this close to a window end fails the run, since the window would cut it
GUARD = 4 * PS
SWITCH_GAP = 10 * PS
MIN_SETTLE = 60 * PS
# a level check of the drivers keeps this far from an expected edge
CHECK_CLEARANCE = 15 * PS
# least slope, as a share of 2 vdd over 100% of duty or over 180 degrees of phase
GAIN_SHARE = 0.7

# comparator threshold, bisected on settled inputs through the detector's own filters
THRESHOLD_RANGE = 0.05
THRESHOLD_STEPS = 9
THRESHOLD_STEP = 5 * PS
DETECTOR_STREAM = 2


def kind(mode):
    if mode not in MODES:
        raise MeasureError(f"mode {mode!r} is not one of {sorted(MODES)}")
    return "duty" if mode in DUTY_MODES else "quad"


# stimulus

def pin_edges(mode, setting, period):
    """Rise and fall of each pin's pulse in one period, at half supply, from the period's start.

    Duty modes move the fall of every pin, so each duty mode sees its own pin at the setting.
    Quadrature modes hold every pin at 50% and move both Q pins by the phase error.
    """
    if kind(mode) == "duty":
        high, shift = (0.5 + setting / 100) * period, 0.0
    else:
        high, shift = 0.5 * period, setting / 360 * period
    rises = {"ip": 0.0, "in": 0.5 * period, "qp": 0.25 * period + shift,
             "qn": 0.75 * period + shift}
    return {pin: (rise, rise + high) for pin, rise in rises.items()}


# Where a window starts in its period, before the detector's delay: in the middle of a quiet
# stretch of the driver outputs, with every edge that the period's setting moves inside it.
WINDOW_PHASE = {0: 0.25, 1: 0.25, 2: 0.5, 3: 0.5, 4: 0.125, 5: 0.625}


def schedule(frequency, lead, modes=MODES):
    """The segments in run order and the (mode, setting) of every period.

    Each segment is one mode and chop state: SETTLE_PERIODS, then one period at each of its
    settings. Returns (segments, periods, stop).
    """
    period = 1 / frequency
    segments, periods = [], []
    for mode in modes:
        for chop in (0, 1):
            step = STEPS[kind(mode)]
            settings = (-step, step) if mode in REFERENCE_MODES else (0.0,)
            first = len(periods) + SETTLE_PERIODS
            segments.append({"mode": mode, "chop": chop, "settings": settings,
                             "periods": [first + k for k in range(len(settings))]})
            periods += [(mode, settings[0])] * SETTLE_PERIODS + [(mode, s) for s in settings]
    periods.append((modes[-1], 0.0))
    stop = windows(segments[-1], frequency, lead, LATENCY[1])[-1][1] + 2 * GUARD
    return segments, periods, stop


def windows(segment, frequency, lead, latency):
    """(start, stop) of the measuring window of each setting of a segment."""
    period = 1 / frequency
    phase = WINDOW_PHASE[segment["mode"]] * period + latency
    return [(lead + index * period + phase, lead + (index + 1) * period + phase)
            for index in segment["periods"]]


def switch_times(segments, frequency, lead):
    """When det_sel and chop change for each segment after the first: after the last window of
    the segment before at the longest delay, and MIN_SETTLE before the first window of the next
    at the shortest."""
    times = []
    for before, segment in zip(segments, segments[1:]):
        at = windows(before, frequency, lead, LATENCY[1])[-1][1] + SWITCH_GAP
        first = windows(segment, frequency, lead, LATENCY[0])[0][0]
        if first - at < MIN_SETTLE:
            raise MeasureError(f"mode {segment['mode']} chop {segment['chop']}: "
                               f"{(first - at) / PS:.0f} ps to settle after its switch")
        times.append(at)
    return times


def transitions(pin, periods, period, lead):
    """(time, level) of every edge of one pin at half supply, in time order."""
    found = []
    for index, (mode, setting) in enumerate(periods):
        rise, fall = pin_edges(mode, setting, period)[pin]
        found += [(lead + index * period + rise, 1), (lead + index * period + fall, 0)]
    found.sort()
    for (first, level), (second, other) in zip(found, found[1:]):
        if level == other:
            raise MeasureError(f"pin {pin}: two edges of one direction at {first / PS:.1f} and "
                               f"{second / PS:.1f} ps")
        if second - first < 2 * RAMP:
            raise MeasureError(f"pin {pin}: edges {(second - first) / PS:.1f} ps apart")
    return found


def pin_points(pin, periods, period, vdd, lead, ramp=RAMP):
    """PWL points of one pin over the whole run, period k starting at lead + k period."""
    edges = transitions(pin, periods, period, lead)
    level = 1 - edges[0][1]
    points = [(0.0, level * vdd)]
    for moment, level in edges:
        if moment - ramp / 2 <= points[-1][0]:
            raise MeasureError(f"pin {pin}: an edge at {moment / PS:.1f} ps is too early")
        points += [(moment - ramp / 2, (1 - level) * vdd), (moment + ramp / 2, level * vdd)]
    return points


def control_points(segments, times, name, vdd, ramp=10 * PS):
    """PWL points of det_sel0, det_sel1, det_sel2 or chop."""
    def bit(segment):
        if name == "chop":
            return segment["chop"]
        return (segment["mode"] >> int(name[-1])) & 1

    points = [(0.0, bit(segments[0]) * vdd)]
    for before, segment, at in zip(segments, segments[1:], times):
        if bit(segment) != bit(before):
            points += [(at, bit(before) * vdd), (at + ramp, bit(segment) * vdd)]
    return points


def pwl_source(name, node, points, per_line=6):
    pairs = [f"{moment:.6e} {value:.6g}" for moment, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[index:index + per_line]))
    lines.append("+ )")
    return "\n".join(lines)


def level_at(edges, moment):
    """Logic level of a pin at a moment, from its (time, level) edges."""
    times = [edge[0] for edge in edges]
    index = int(np.searchsorted(times, moment, side="right")) - 1
    return 1 - edges[0][1] if index < 0 else edges[index][1]


def measured_level(mode, pins, moment):
    """What the detector measures at a moment, before the chop: the selected pin in a duty mode,
    the xor of the mode's I and Q pins in a quadrature mode."""
    if kind(mode) == "duty":
        return level_at(pins[("ip", "in", "qp", "qn")[mode]], moment)
    first, second = ("ip", "qp") if mode == 4 else ("in", "qn")
    return level_at(pins[first], moment) ^ level_at(pins[second], moment)


# cells

def cells(seed, sigma=sampler_offset.SIGMA_V):
    """(netlist, detector, comparator): nothing and the project's cell names when seed is None,
    else copies in which every FinFET has its own draw, the detector drawn first."""
    if seed is None:
        return "", "detector", "comparator"
    text = sampler_offset.inline_includes(spice.cells_text())
    # a stream of its own, so that no draw repeats one that another bench takes from the same seed
    rng = np.random.default_rng([seed, DETECTOR_STREAM])
    detector_text, detector = sampler_offset.mismatched(text, "detector", f"seed{seed}", rng, sigma)
    comparator_text, comparator = sampler_offset.mismatched(text, "comparator", f"seed{seed}", rng,
                                                            sigma)
    return detector_text + "\n" + comparator_text, detector, comparator


def held(netlist, detector):
    """A copy of the detector whose filters have capacitors 10^4 times larger, as (text, name).

    Each filter then holds the level it starts from, so the drivers work into the load that they
    see once settled there, and the run needs no settling.
    """
    blocks = sampler_offset.subckt_blocks(
        sampler_offset.inline_includes(spice.cells_text()) + "\n" + netlist)
    if "detector_filter" not in blocks or detector not in blocks:
        raise MeasureError(f"no detector_filter or {detector} subcircuit in the cells")
    filter_lines = [blocks["detector_filter"][0].replace("detector_filter", "detector_filter_held")]
    for line in blocks["detector_filter"][1:-1]:
        words = sampler_offset.strip_comment(line).split()
        if words and words[0][0] in "Cc":
            if len(words) != 4:
                raise MeasureError(f"filter capacitor line {line!r} is not NAME A B VALUE")
            words[3] = "{(" + words[3].strip("{}") + ")*1e4}"
        filter_lines.append(" ".join(words))
    filter_lines.append(".ends detector_filter_held")

    name = f"{detector}_held"
    lines = [f".subckt {name} " + " ".join(blocks[detector][0].split()[2:])]
    filters = 0
    for line in blocks[detector][1:-1]:
        words = sampler_offset.strip_comment(line).split()
        if words and words[0][0] in "Xx":
            index = sampler_offset.instance_target(words)
            if words[index].startswith("detector_filter"):
                words[index] = "detector_filter_held"
                filters += 1
        lines.append(" ".join(words))
    if filters != 2:
        raise MeasureError(f"{detector} has {filters} filter instances, not 2")
    lines.append(f".ends {name}")
    return "\n".join(filter_lines) + "\n\n" + "\n".join(lines) + "\n", name


# drive levels

DRIVE_VECTORS = ("xdut.d_p", "xdut.d_n")
PINS = ("ip", "in", "qp", "qn")


def drive_deck(netlist, detector, frequency, vdd, hold_p, hold_n, modes=MODES, step=MAX_STEP):
    """The run of every segment with the filters held at hold_p and hold_n, as
    (deck, segments, periods, lead).

    The run starts from zero (uic) with only the filters set, because at ff and -40 C the
    operating point of some draws diverges. Every node but the filters' settles within the first
    segment's settling period.
    """
    period = 1 / frequency
    lead = 2 * RAMP
    segments, periods, stop = schedule(frequency, lead, modes)
    times = switch_times(segments, frequency, lead)
    text, name = held(netlist, detector)
    lines = [f"detector drive levels at {frequency / 1e9:g} GHz", ".include header.spice",
             ".include cells.spice", netlist, text, "vdd vdd 0 {vdd}"]
    for pin in PINS:
        lines.append(pwl_source(f"v{pin}", pin, pin_points(pin, periods, period, vdd, lead)))
    for control in ("det_sel0", "det_sel1", "det_sel2", "chop"):
        lines.append(pwl_source(f"v{control}", control,
                                control_points(segments, times, control, vdd)))
    lines.append(f"xdut ip in qp qn det_sel0 det_sel1 det_sel2 chop det_p det_n vdd 0 {name}")
    lines.append(f".ic v(xdut.xfilter_p.mid)={hold_p:.6g} v(det_p)={hold_p:.6g} "
                 f"v(xdut.xfilter_n.mid)={hold_n:.6g} v(det_n)={hold_n:.6g}")
    lines += [".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 {step:.3e} uic",
              "wrdata drive.txt " + " ".join(f"v({vector})" for vector in DRIVE_VECTORS),
              "echo run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n", segments, periods, lead


def window_mean(time, values, start, stop):
    """Mean of a sampled waveform over [start, stop], linear between samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start / PS:.1f} to {stop / PS:.1f} ps outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def edge_clear(time, values, level, moments, guard=GUARD):
    """Whether no crossing of level lies within guard of any of the moments."""
    found = measure.crossings(time, values, level, "both")
    return all(np.all(np.abs(found - moment) > guard) for moment in moments)


def latency_of(time, drive_p, drive_n, level, edge, period):
    """Delay from a pin edge to the later of the two drivers' first crossings after it."""
    delays = []
    for trace in (drive_p, drive_n):
        found = measure.crossings(time, trace, level, "both")
        found = found[(found > edge) & (found < edge + period / 4)]
        if not len(found):
            raise MeasureError(f"no driver edge within a quarter period of the pin edge at "
                               f"{edge / PS:.1f} ps")
        delays.append(found[0] - edge)
    delay = max(delays)
    if not LATENCY[0] <= delay <= LATENCY[1]:
        raise MeasureError(f"detector delay {delay / PS:.1f} ps outside "
                           f"{LATENCY[0] / PS:g} to {LATENCY[1] / PS:g} ps")
    return delay


def check_levels(time, difference, segment, pins, start, stop, latency, vdd):
    """Fail unless d_p - d_n follows what the segment's mode measures, inverted with chop set,
    at points CHECK_CLEARANCE or more from any expected edge within the window."""
    edges = np.array(sorted(moment + latency for name in PINS for moment, _ in pins[name]
                            if start - latency < moment < stop))
    points = np.linspace(start, stop, 33)[1:-1]
    points = points[np.all(np.abs(points[:, None] - edges[None, :]) >= CHECK_CLEARANCE, axis=1)]
    if len(points) < 4:
        raise MeasureError(f"mode {segment['mode']}: too few points clear of edges to check")
    for point in points:
        want = measured_level(segment["mode"], pins, point - latency) ^ segment["chop"]
        got = np.interp(point, time, difference)
        if abs(got) < 0.6 * vdd or (got > 0) != bool(want):
            raise MeasureError(f"mode {segment['mode']} chop {segment['chop']}: d_p - d_n is "
                               f"{got:.3f} V at {point / PS:.1f} ps where the mode gives "
                               f"{'high' if want else 'low'}")


def drive_levels(time, signals, segments, periods, frequency, lead, vdd):
    """Mean of d_p - d_n over each window, as {(mode, chop): [(setting, level), ...]}, and the
    detector's delay."""
    period = 1 / frequency
    drive_p, drive_n = signals[DRIVE_VECTORS[0]], signals[DRIVE_VECTORS[1]]
    difference = drive_p - drive_n
    pins = {pin: transitions(pin, periods, period, lead) for pin in PINS}
    end = windows(segments[-1], frequency, lead, LATENCY[1])[-1][1]
    if time[-1] < end:
        raise MeasureError(f"the run ends at {time[-1] / PS:.1f} ps, before its last window")
    first = segments[0]
    reference = lead + first["periods"][0] * period
    latency = latency_of(time, drive_p, drive_n, vdd / 2, reference, period)
    levels = {}
    for segment in segments:
        spans = windows(segment, frequency, lead, latency)
        ends = [moment for span in spans for moment in span]
        for trace in (drive_p, drive_n):
            if not edge_clear(time, trace, vdd / 2, ends):
                raise MeasureError(f"mode {segment['mode']} chop {segment['chop']}: a driver edge "
                                   f"within {GUARD / PS:g} ps of a window end")
        points = []
        for setting, (start, stop) in zip(segment["settings"], spans):
            check_levels(time, difference, segment, pins, start, stop, latency, vdd)
            points.append((setting, window_mean(time, difference, start, stop)))
        levels[(segment["mode"], segment["chop"])] = points
    return levels, latency


# offsets

def flip_point(points, threshold, gain=None):
    """The input at which the level reaches threshold, with the slope used: through two
    (input, level) points, or through one point at the given slope."""
    if len(points) == 2:
        (first, low), (second, high) = points
        if first == second or not all(np.isfinite([first, second, low, high, threshold])):
            raise MeasureError(f"points {points} give no line")
        gain = (high - low) / (second - first)
    elif len(points) != 1 or gain is None:
        raise MeasureError(f"{len(points)} points and slope {gain}, a flip point needs two "
                           "points or one and a slope")
    setting, level = points[0]
    if gain == 0 or not np.isfinite(gain) or not np.isfinite(level):
        raise MeasureError(f"slope {gain} through {points} gives no flip point")
    return setting + (threshold - level) / gain, gain


def least_gain(mode, vdd):
    """The smallest slope a working detector gives, in volts per % or per degree."""
    full = 2 * vdd / (100 if kind(mode) == "duty" else 180)
    return GAIN_SHARE * full


def offsets_from_levels(levels, threshold, vdd, modes=MODES):
    """Offsets of every mode and chop state and each mode's residual after the chop.

    An offset is the input at which det flips, less its ideal (50% of duty, or 90 degrees of Q
    after I), in % of the period or in degrees, on the same axis in both chop states: a positive
    offset means the detector calls the quantity 50% when it is above. With chop low the search
    settles where the input equals the chop-off offset and with chop high where it equals the
    chop-on offset. An offset after the swap moves the two by the same amount in opposite
    directions, so the mean of the two codes lands at their mean, and the residual is
    (offset_off + offset_on) / 2.
    """
    gains = {}
    for mode in REFERENCE_MODES:
        for chop in (0, 1):
            if (mode, chop) not in levels:
                raise MeasureError(f"no levels of reference mode {mode} chop {chop}")
            _, gain = flip_point(levels[(mode, chop)], threshold)
            if (gain > 0) != (chop == 0):
                raise MeasureError(f"mode {mode} chop {chop}: slope {gain:.4g} V per unit has the "
                                   "wrong sign")
            if abs(gain) < least_gain(mode, vdd):
                raise MeasureError(f"mode {mode} chop {chop}: slope {gain:.4g} V per unit is under "
                                   f"{least_gain(mode, vdd):.4g}")
            gains[(kind(mode), chop)] = gain
    result = {}
    for mode in modes:
        for chop in (0, 1):
            if (mode, chop) not in levels:
                raise MeasureError(f"no levels of mode {mode} chop {chop}")
            result[(mode, chop)], _ = flip_point(levels[(mode, chop)], threshold,
                                                 gains[(kind(mode), chop)])
        result[(mode, "residual")] = (result[(mode, 0)] + result[(mode, 1)]) / 2
    return result


# comparator threshold

def threshold_deck(netlist, comparator, ckl_hz, vcm, vdd, step=THRESHOLD_STEP):
    """Bisection of the comparator's threshold, one decision per run from a settled input.

    The inputs reach the comparator through the detector's own filters, so its kickback acts on
    the same impedance as in the cell.
    """
    period = 1 / ckl_hz
    fall = 0.1 * NS
    read = fall + period / 2 - 10 * PS
    lines = ["comparator threshold through the detector filters", ".include header.spice",
             ".include cells.spice", netlist, "vdd vdd 0 {vdd}",
             f"vdp drive_p 0 dc {vcm:.6g}", f"vdn drive_n 0 dc {vcm:.6g}",
             "xfp drive_p det_p 0 detector_filter", "xfn drive_n det_n 0 detector_filter",
             f"vckl ckl 0 pulse({vdd:.6g} 0 {fall:.4e} 10p 10p {period / 2 - 10 * PS:.4e} "
             f"{period:.4e})",
             f"xcmp det_p det_n ckl det vdd 0 {comparator}", "cw_det det 0 {cwire}",
             ".option method=trap klu", ".control", f"let vsup = {vdd:.6g}", "let errors = 0"]

    def decide(difference):
        lines.extend([f"  let vp = {vcm:.6g} + ({difference})/2",
                      f"  let vn = {vcm:.6g} - ({difference})/2",
                      "  alter vdp dc = $&vp", "  alter vdn dc = $&vn",
                      f"  tran 1p {read + 5 * PS:.6e} 0 {step:.3e}",
                      "  let level = vsup/2",
                      f"  meas tran level find v(det) at={read:.6e}",
                      '  set level_value = "$&level"', "  destroy all",
                      "  let level = $level_value",
                      "  if abs(level - vsup/2) lt 0.3*vsup", "    let errors = errors + 1", "  end",
                      "  let bit = level gt vsup/2"])

    for difference, want in ((-THRESHOLD_RANGE, 0), (THRESHOLD_RANGE, 1)):
        decide(f"{difference}")
        lines += [f"if bit ne {want}", "  let errors = errors + 1", "end"]
    lines += [f"let low = {-THRESHOLD_RANGE}", f"let high = {THRESHOLD_RANGE}", "let n = 0",
              f"while n lt {THRESHOLD_STEPS}", "  let mid = (low + high)/2"]
    decide("mid")
    lines += ["  if bit = 1", "    let high = mid", "  else", "    let low = mid", "  end",
              "  let n = n + 1", "end", "let threshold_mv = (low + high)/2*1000",
              'echo "threshold_mv = $&threshold_mv"', 'echo "threshold_errors = $&errors"',
              "echo run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def threshold(folder, corner, netlist, comparator, ckl_hz, vcm):
    """det_p - det_n at which det flips, in volts."""
    folder = spice.prepare(folder, corner)
    vdd = spice.corner_value(folder, "vdd")
    # at ff some decisions stop with a vanishing step at 5 ps; the deck then runs at 2 ps
    for step in (THRESHOLD_STEP, 2 * PS):
        (folder / "threshold.sp").write_text(threshold_deck(netlist, comparator, ckl_hz, vcm, vdd,
                                                            step))
        try:
            found = spice.figures(spice.run(folder / "threshold.sp", folder))
            break
        except spice.SimError:
            if step < THRESHOLD_STEP:
                raise
    if found.get("threshold_errors") != 0:
        count = f"{found['threshold_errors']:g}" if "threshold_errors" in found else "an unknown number of"
        raise MeasureError(f"{folder}: {count} decisions at no logic level or the wrong way at the "
                           "ends of the range")
    if "threshold_mv" not in found:
        raise MeasureError(f"{folder}: no threshold")
    if abs(found["threshold_mv"]) > 0.99e3 * THRESHOLD_RANGE:
        raise MeasureError(f"{folder}: threshold at the end of the "
                           f"{THRESHOLD_RANGE * 1e3:.0f} mV range")
    return found["threshold_mv"] / 1e3


# one draw at one frequency

def offsets(workdir, corner, seed, frequency, step=MAX_STEP):
    """Offsets of every (mode, chop) and each mode's (mode, "residual"), for one seed (None for
    the cells as drawn) at one ring frequency, in % of duty or degrees.

    Also gives "threshold_mv", the comparator's own threshold through the filters, and
    "latency_ps", the detector's delay in the run.
    """
    if frequency not in FREQUENCIES:
        raise MeasureError(f"frequency {frequency:g} is not one of {sorted(FREQUENCIES)}")
    folder = Path(workdir) / corner / frequency_name(frequency) / draw_name(seed)
    netlist, detector, comparator = cells(seed)
    drive = spice.prepare(folder / "drive", corner)
    vdd = spice.corner_value(drive, "vdd")
    vcm = vdd / 2
    level = threshold(folder / "threshold", corner, netlist, comparator, FREQUENCIES[frequency],
                      vcm)

    for tried in (step, step / 2):
        deck, segments, periods, lead = drive_deck(netlist, detector, frequency, vdd,
                                                   vcm + level / 2, vcm - level / 2, step=tried)
        (drive / "drive.sp").write_text(deck)
        try:
            spice.run(drive / "drive.sp", drive)
            break
        except spice.SimError:
            if tried < step:
                raise
    time, signals = measure.read_wrdata(drive / "drive.txt", DRIVE_VECTORS)
    levels, latency = drive_levels(time, signals, segments, periods, frequency, lead, vdd)
    result = offsets_from_levels(levels, level, vdd)
    result["threshold_mv"] = level * 1e3
    result["latency_ps"] = latency / PS
    return result


# figures

def frequency_name(frequency):
    return f"{frequency / 1e9:.1f}".replace(".", "p")


def draw_name(seed):
    return "seedless" if seed is None else f"seed{seed}"


def unit(mode):
    return "pct" if kind(mode) == "duty" else "deg"


def worst(values):
    """The key and value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("nothing to take the worst of")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def draw_residuals(results, seed, frequencies):
    """The worst duty residual, the worst quadrature residual, and the worst mean of the two
    quadrature modes' residuals (what the mean of the four skew codes keeps) of one draw."""
    duty = {(f, m): results[(seed, f)][(m, "residual")] for f in frequencies for m in DUTY_MODES}
    quad = {(f, m): results[(seed, f)][(m, "residual")] for f in frequencies for m in QUAD_MODES}
    pair = {f: (results[(seed, f)][(4, "residual")] + results[(seed, f)][(5, "residual")]) / 2
            for f in frequencies}
    return worst(duty)[1], worst(quad)[1], worst(pair)[1]


def figure_lines(results, seeds, frequencies, sigma=sampler_offset.SIGMA_V):
    listed = ", ".join(str(seed) for seed in seeds)
    if len(seeds) > 2 and list(seeds) == list(range(seeds[0], seeds[-1] + 1)):
        listed = f"{seeds[0]} to {seeds[-1]}"
    lines = [f"# detector_offsets: every FinFET of the detector and comparator gets its own "
             f"delvtrand at {sigma * 1e3:g} mV sigma ({sigma * 1e3:g}/sqrt(k) mV for m=k), seeds "
             f"{listed} (numpy default_rng of the seed and stream 2), detector drawn first; seedless is the cells as drawn",
             "# offsets are the input at which det flips less 50% of duty or 90 degrees, the same "
             "axis in both chop states; residual = (chop off + chop on) / 2"]
    for seed in (None, *seeds):
        name = draw_name(seed)
        for frequency in frequencies:
            result, band = results[(seed, frequency)], frequency_name(frequency)
            lines.append(f"detector_threshold_mv_{band}_{name} = {result['threshold_mv']:+.3f}")
            for mode in MODES:
                for chop in (0, 1):
                    lines.append(f"detector_offset_{band}_{name}_mode{mode}_chop{chop}_"
                                 f"{unit(mode)} = {result[(mode, chop)]:+.3f}")
                lines.append(f"detector_residual_{band}_{name}_mode{mode}_{unit(mode)} = "
                             f"{result[(mode, 'residual')]:+.3f}")
        duty, quad, pair = draw_residuals(results, seed, frequencies)
        label = "seedless" if seed is None else str(seed)
        lines += [f"detector_residual_duty_pct_{label} = {duty:+.3f}",
                  f"detector_residual_quad_deg_{label} = {quad:+.3f}",
                  f"detector_residual_quad_pair_deg_{label} = {pair:+.3f}"]
    for index, (name, target) in enumerate((("duty_pct", TARGETS["duty"]),
                                            ("quad_deg", TARGETS["quad"]),
                                            ("quad_pair_deg", TARGETS["quad"]))):
        seed, value = worst({seed: draw_residuals(results, seed, frequencies)[index]
                             for seed in seeds})
        lines += [f"detector_residual_{name}_worst = {value:+.3f}",
                  f"detector_residual_{name}_worst_seed = {seed}",
                  f"detector_residual_{name}_target = {target:g}"]
    lines += [f"detector_seeds = {len(seeds)}", f"detector_sigma_mv = {sigma * 1e3:g}"]
    return lines


def run_all(workdir, corner, seeds=SEEDS, frequencies=tuple(FREQUENCIES), jobs=2,
            step=MAX_STEP):
    """Every draw, the cells as drawn first, at every frequency, as {(seed, frequency): dict}."""
    tasks = [(seed, frequency) for seed in (None, *seeds) for frequency in frequencies]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {task: pool.submit(offsets, workdir, corner, task[0], task[1], step)
                   for task in tasks}
        try:
            return {task: future.result() for task, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--dir", default=None, help="run folder (default build/detector_offsets)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help="seeds 1 to N (default 5)")
    parser.add_argument("--frequency", type=float, action="append", choices=sorted(FREQUENCIES),
                        help="one ring frequency only (default both)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                        help="ngspice runs at once (default 2)")
    parser.add_argument("--step-ps", type=float, default=MAX_STEP / PS,
                        help="largest time step of the drive runs (default 2)")
    args = parser.parse_args(argv)
    if args.seeds < 1:
        parser.error("at least one seed")
    if not 0.25 <= args.step_ps <= 2:
        parser.error("the step must lie between 0.25 and 2 ps")
    root = Path(args.dir or spice.ROOT / "build" / "detector_offsets")
    seeds = tuple(range(1, args.seeds + 1))
    frequencies = tuple(args.frequency or FREQUENCIES)
    try:
        results = run_all(root, args.corner, seeds, frequencies, args.jobs, args.step_ps * PS)
        lines = figure_lines(results, seeds, frequencies)
    except (MeasureError, spice.SimError) as error:
        print(f"detector offset bench failed: {error}", file=sys.stderr)
        for line in spice.core_minutes_lines():
            print(line)
        return 1
    for line in lines + spice.core_minutes_lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
