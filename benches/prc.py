"""Phase response of the injection-locked ring to one slimmer pulse."""

import argparse
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

FREQUENCIES = {"4g8": 4.8e9, "3g2": 3.2e9}
EDGES = ("rise", "fall")
POSITIONS = 24
START_CYCLES = 2        # first pulse, once the preset ring has shed its start transient
SETTLE_CYCLES = 4       # cycles from the pulse to the first crossing that is compared
COMPARED_CYCLES = 2     # cycles of crossings averaged for one shift
TAIL_CYCLES = 0.6       # run past the last compared crossing, room for a shift
SPREAD_DEG = 0.3        # shift spread over the compared crossings that counts as recovered
STEADY = 0.05           # reference period spread over the pulsed window, of its mean
FREE_NS = 5.0           # free run that settles vv, whose final state presets the pulse runs
STEP_PS = 2.5           # 3.9 and 6.25 ps steps abort at the release latch at ff
SOURCE_LINES = ("vinj", "vinjb", "vrel", "vrelb")
def pulse_deck(band, code, edge, runs, step_ps=2.5, preset=None):
    """The ring frequency deck with the slimmer on the pulse inputs and one tran per run.

    runs is a list of (edge time in s, stop time in s); a run whose edge lies after its stop
    is the reference without a pulse. preset maps node names to start voltages and replaces
    the deck's own .ic lines. Without it, the one run is a free run whose final state is
    written to state.raw.
    """
    text = loop.ring_deck(band, code)
    lines = text.splitlines()
    found = [line.split()[0] for line in lines if line.split()[:1] and line.split()[0] in SOURCE_LINES]
    if sorted(found) != sorted(SOURCE_LINES):
        raise spice.SimError(f"ring deck has pulse sources {found}, expected {SOURCE_LINES}")
    if not any(line.startswith(".ic ") for line in lines):
        raise spice.SimError("ring deck has no .ic line")
    lines = [line for line in lines if not (line.split()[:1] and line.split()[0] in SOURCE_LINES)]
    if preset is not None:
        lines = [line for line in lines if not line.startswith(".ic ")]
    tail = next(i for i, line in enumerate(lines) if line.startswith(".option method"))
    low, high = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")

    body = lines[:tail] + [
        "",
        "* forwarded clock, one edge, through two bench inverters",
        ".param tedge=1",
        f"vck ck_src 0 pwl(0 {low} {{tedge}} {low} {{tedge+40p}} {high})",
        "Nb1p ck_a ck_src vdd vdd pmos_lvt nfin=3",
        "Nb1n ck_a ck_src 0 0 nmos_lvt nfin=3",
        "Nb2p ck ck_a vdd vdd pmos_lvt nfin=8",
        "Nb2n ck ck_a 0 0 nmos_lvt nfin=8",
        "xslimmer ck 0 0 0 0 0 inj injb rel relb pick vdd 0 slimmer",
        "",
        "* every run starts with uic, because the operating point of the whole deck with the",
        "* slimmer does not converge; the free run settles the supply and the pulse runs start",
        "* from its final state",
    ]
    if preset is None:
        if len(runs) != 1:
            raise ValueError("the free run takes exactly one run")
    else:
        body += [f".ic v({node})={value:.6g}" for node, value in sorted(preset.items())]
    body += [".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (edge_time, stop) in enumerate(runs):
        # a stop on the step grid can end in a step of 1e-24 s, which ngspice aborts on
        stop = (math.floor(stop / (step_ps * 1e-12)) + 0.5) * step_ps * 1e-12
        start = f" {0.99 * stop:.6e}" if preset is None else " 0"
        body += [
            f"alterparam tedge={edge_time:.6e}",
            "reset",
            f"tran {step_ps}p {stop:.6e}{start} {step_ps}p uic",
            f"wrdata run{index:02d}.txt v(ri_p) v(ri_n) v(inj) v(vv)",
        ]
        if preset is None:
            body += ["set filetype=ascii", "write state.raw"]
        body.append("destroy all")
    body += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(body)


def final_state(path):
    """Node voltages at the last point of an ascii raw file, device-internal nodes left out."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    head, _, values = text.partition("Values:")
    match = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    if not match or "Variables:" not in head:
        raise measure.MeasureError(f"{path}: not an ascii raw file")
    count = int(match.group(1))
    variables = head.split("Variables:")[-1].split("\n")[1:count + 1]
    names = [line.split()[1] for line in variables]
    kinds = [line.split()[2] for line in variables]
    numbers = values.split()
    if len(numbers) < count + 1:
        raise measure.MeasureError(f"{path}: no values")
    block = count + 1
    if len(numbers) % block:
        raise measure.MeasureError(f"{path}: truncated values")
    last = numbers[-block:]
    state = {}
    for name, kind, value in zip(names, kinds, last[1:]):
        if kind == "voltage" and "#" not in name:
            state[name.removeprefix("v(").removesuffix(")")] = float(value)
    if not {"ri_p", "ri_n", "vv"} <= set(state):
        raise measure.MeasureError(f"{path}: ring nodes missing")
    return state


def pulse_centre(time, inj, vdd):
    """Midpoint of the one inj pulse between its half-swing crossings."""
    rises = measure.crossings(time, inj, vdd / 2, "rise")
    falls = measure.crossings(time, inj, vdd / 2, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise measure.MeasureError(f"expected one inj pulse, found {len(rises)} rising and "
                                   f"{len(falls)} falling edges")
    return 0.5 * (rises[0] + falls[0]), falls[0] - rises[0]


def phase_shift(reference, crossed, start, count):
    """Mean advance in degrees of crossings after start against the reference crossings.

    reference and crossed are (rising times, falling times). The first count crossings of
    each polarity after start are compared with the nearest reference crossing of the same
    polarity, in degrees of the reference cycle that follows it. Returns (mean, spread).
    """
    shifts = []
    for ref_times, times in zip(reference, crossed):
        ref_times = np.asarray(ref_times, dtype=float)
        times = np.asarray(times, dtype=float)
        times = times[times >= start][:count]
        if len(times) < count or len(ref_times) < 2:
            raise measure.MeasureError(f"{len(times)} crossings after the pulse, need {count}")
        nearest = np.abs(ref_times[None, :] - times[:, None]).argmin(axis=1)
        nearest = np.minimum(nearest, len(ref_times) - 2)
        period = ref_times[nearest + 1] - ref_times[nearest]
        if np.any(period <= 0):
            raise measure.MeasureError("reference crossings out of order")
        shift = ref_times[nearest] - times
        if np.any(np.abs(shift) > period / 4):
            raise measure.MeasureError("a crossing has no reference crossing within a quarter cycle")
        shifts += list(360.0 * shift / period)
    shifts = np.array(shifts)
    return float(shifts.mean()), float(np.ptp(shifts))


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


def reduce_curve(folder, vdd, runs):
    """Positions and shifts of every pulse run against run 0, the reference."""
    names = ["ri_p", "ri_n", "inj"]
    time, data = measure.read_wrdata(folder / "run00.txt", names)
    vi = data["ri_p"] - data["ri_n"]
    reference = (measure.crossings(time, vi, 0.0, "rise"), measure.crossings(time, vi, 0.0, "fall"))
    if np.any(data["inj"] > vdd / 2):
        raise measure.MeasureError("the reference run carries a pulse")
    if len(runs) < 2:
        raise measure.MeasureError("no pulse runs to compare with the reference")

    # pulse positions and shifts are read in the reference's own cycles, so it must hold
    # its period from a cycle before the first pulse to the end. A slow drift shared with
    # the pulse runs cancels in the shift, but a ring that stalls, skips or is still
    # starting does not. The first cycle is left out because the preset cannot set the
    # devices' internal nodes, which start from zero and shorten that cycle by up to 12%.
    rises = reference[0]
    if len(rises) < 3:
        raise measure.MeasureError("the reference ring does not run")
    first_edge = min(edge for edge, _ in runs[1:])
    window = rises[rises >= first_edge - np.median(np.diff(rises))]
    periods = np.diff(window)
    if len(periods) < 4 or np.ptp(periods) > STEADY * periods.mean():
        raise measure.MeasureError("the reference ring does not run at a steady period")

    curve = []
    for index in range(1, len(runs)):
        time, data = measure.read_wrdata(folder / f"run{index:02d}.txt", names)
        centre, width = pulse_centre(time, data["inj"], vdd)
        vi = data["ri_p"] - data["ri_n"]
        crossed = (measure.crossings(time, vi, 0.0, "rise"), measure.crossings(time, vi, 0.0, "fall"))
        before = np.flatnonzero(reference[0] <= centre)
        if len(before) == 0 or before[-1] + 1 >= len(reference[0]):
            raise measure.MeasureError(f"run {index}: pulse outside the reference crossings")
        start, end = reference[0][before[-1]], reference[0][before[-1] + 1]
        period = end - start
        shift, spread = phase_shift(reference, crossed, centre + SETTLE_CYCLES * period,
                                    COMPARED_CYCLES)
        if spread > SPREAD_DEG:
            raise measure.MeasureError(f"run {index}: shifts spread over {spread:.3f} degrees, "
                                       "the ring has not recovered")
        curve.append((360.0 * (centre - start) / period, shift, width))
    rise = reference[0][-4]
    fall = reference[1][reference[1] > rise][0]
    return 1.0 / periods[-4:].mean(), 360.0 * (fall - rise) / (reference[0][-3] - rise), sorted(curve)


def pulse_runs(period, latency):
    """(edge time, stop) of the reference and of one pulse per position over a cycle.

    The reference runs a cycle past the last pulse run, so that every compared crossing
    has a reference crossing after it.
    """
    first = START_CYCLES * period
    stop_after = (SETTLE_CYCLES + COMPARED_CYCLES + TAIL_CYCLES) * period
    runs = [(1.0, first + latency + 2 * period + stop_after)]
    for k in range(POSITIONS):
        edge_time = first + k * period / POSITIONS
        runs.append((edge_time, edge_time + latency + stop_after))
    return runs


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


def plot_corners(folders, path):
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
    figure.suptitle("ring phase response to one slimmer pulse, schematic", fontsize=11)
    figure.tight_layout(rect=(0, 0.12 if len(folders) > 1 else 0.08, 1, 1))
    figure.savefig(path)


def measure_curve(workdir, corner, band, code, frequency, edge, latency_ps=60.0, step_ps=None):
    period = 1.0 / frequency
    step_ps = step_ps or STEP_PS
    folder = spice.prepare(workdir, corner)
    free = spice.prepare(folder / "free", corner)
    (free / "prc.sp").write_text(pulse_deck(band, code, edge, [(1.0, FREE_NS * 1e-9)], step_ps))
    spice.run(free / "prc.sp", free)
    preset = final_state(free / "state.raw")

    runs = pulse_runs(period, latency_ps * 1e-12)
    deck = folder / "prc.sp"
    deck.write_text(pulse_deck(band, code, edge, runs, step_ps, preset))
    spice.run(deck, folder)
    vdd = spice.corner_value(folder, "vdd")
    return (preset["vv"],) + reduce_curve(folder, vdd, runs)


def main(argv):
    parser = argparse.ArgumentParser(description="phase response of the ring to one pulse")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="write a PNG of the measured curves")
    parser.add_argument("--compare", action="append", default=[], metavar="CORNER=DIR",
                        help="plot the tables of earlier runs instead of simulating (needs --plot)")
    parser.add_argument("--setting", action="append", default=[],
                        help="FREQ:BAND:CODE, skips the search and the frequency deck (4g8:2:265)")
    parser.add_argument("--step-ps", type=float,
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
            plot_corners(folders, args.plot)
        except measure.MeasureError as error:
            print(f"prc: {error}", file=sys.stderr)
            return 1
        return 0

    given = {}
    for item in args.setting:
        match = re.fullmatch(r"(4g8|3g2):(\d):(\d+)", item)
        if not match:
            print(f"prc: bad --setting {item}", file=sys.stderr)
            return 2
        given[match.group(1)] = (int(match.group(2)), int(match.group(3)))

    def setting(name):
        if name in given:
            band, code = given[name]
            return band, code, None
        band, code, _, known = loop.nearest_setting(workdir / name, FREQUENCIES[name],
                                                    corner=args.corner)
        return band, code, known[code]

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            settings = dict(zip(FREQUENCIES, pool.map(setting, FREQUENCIES)))
            jobs = {(name, edge): pool.submit(measure_curve, workdir / f"{name}_{edge}", args.corner,
                                              settings[name][0], settings[name][1],
                                              settings[name][2] or FREQUENCIES[name], edge,
                                              step_ps=args.step_ps)
                    for name in FREQUENCIES for edge in EDGES}
            curves = {key: job.result() for key, job in jobs.items()}
    except (spice.SimError, measure.MeasureError) as error:
        print(f"prc: {error}", file=sys.stderr)
        return 1

    ranges = {}
    try:
        for name in FREQUENCIES:
            band, code, frequency = settings[name]
            print(f"band_{name} = {band}")
            print(f"code_{name} = {code}")
            if frequency:
                print(f"f_ring_{name}_ghz = {frequency / 1e9:.4f}")
            per_edge = []
            for edge in EDGES:
                supply, measured, fall_phase, curve = curves[(name, edge)]
                print(f"vv_{name}_{edge} = {supply:.4f}")
                print(f"f_run_{name}_{edge}_ghz = {measured / 1e9:.4f}")
                positions = [point[0] for point in curve]
                shifts = [point[1] for point in curve]
                for index, (_, shift, _) in enumerate(curve):
                    print(f"prc_{name}_{edge}_{index:02d} = {shift:.4f}")
                write_table(workdir / f"{name}_{edge}" / "prc_table.txt", curve)
                per_edge.append(lock_range(measured, shifts))
                rise_zero, rise_slope = stable_zero(positions, shifts, 0.0)
                fall_zero, fall_slope = stable_zero(positions, shifts, fall_phase)
                print(f"lock_range_{name}_{edge}_mhz = {per_edge[-1] / 1e6:.2f}")
                print(f"zero_{name}_{edge}_at_rising_deg = {measure.wrap(rise_zero):.2f}")
                print(f"slope_{name}_{edge}_at_rising = {rise_slope:.4f}")
                print(f"zero_{name}_{edge}_at_falling_deg = {measure.wrap(fall_zero - fall_phase):.2f}")
                print(f"slope_{name}_{edge}_at_falling = {fall_slope:.4f}")
                print(f"zeros_{name}_{edge} = {zero_count(shifts)}")
                print(f"shift_max_{name}_{edge}_deg = {max(shifts):.4f}")
                print(f"shift_min_{name}_{edge}_deg = {min(shifts):.4f}")
                print(f"shift_mean_{name}_{edge}_deg = {np.mean(shifts):.4f}")
                print(f"pulse_width_{name}_{edge}_ps = {np.mean([p[2] for p in curve]) * 1e12:.2f}")
            ranges[name] = min(per_edge)
            print(f"lock_range_{name}_mhz = {ranges[name] / 1e6:.2f}")
    except measure.MeasureError as error:
        print(f"prc: {error}", file=sys.stderr)
        return 1
    print(f"lock_range_mhz = {min(ranges.values()) / 1e6:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_core_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")

    if args.plot:
        plot_corners([(args.corner, workdir)], args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
