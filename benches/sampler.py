"""Sampler on the ring's own waveforms: decision zero, trim, t0, resolve time and kickback."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ringdeck  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
FREQUENCIES = (3.2e9, 4.8e9)
CORNERS = ("tt", "ss", "ff", "ss_wires", "ff_wires")
PICK_RISE = 4 * PS
PICK_FLAT = 6 * PS
SETTLE = 1.5 * NS
DUT = ("xsampler ri_p ri_n rq_p rq_n pick ckl short_inputs offset0 offset1 offset2 offset3 "
       "offset4 offset5 bb qpol vdd 0 sampler")
IDLE = "xsampler ri_p ri_n rq_p rq_n 0 0 0 0 0 0 0 0 vdd bb qpol vdd 0 sampler"
CHECK_OFFSETS = (-1.5, 1.5, -0.5, 0.5)
SPLIT_CODES = (0, 31, 33, 63)


def code_bits(code):
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} outside 0 to 63")
    return [(code >> i) & 1 for i in range(6)]


def split(offsets, decisions):
    """Offset at which a monotonic run of 0/1 decisions changes, the bracket's midpoint.

    Returns (midpoint, low, high, first), where first is the decision at the low end.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions)
    if len(offsets) != len(decisions) or len(offsets) < 2:
        raise MeasureError("need at least two decisions, one per offset")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError(f"decisions must be 0 or 1, got {decisions.tolist()}")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if len(changes) == 0:
        raise MeasureError(f"decisions do not split between {offsets[0]:g} and {offsets[-1]:g}")
    if len(changes) > 1:
        raise MeasureError(f"decisions change {len(changes)} times: {decisions.tolist()}")
    i = changes[0]
    return (offsets[i] + offsets[i + 1]) / 2, offsets[i], offsets[i + 1], int(decisions[0])


def logic_level(value, vdd, what):
    """0 or 1 for a full-swing node, an error for anything between."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise MeasureError(f"{what} at {value:.3f} V is not a logic level")


def crossing_list(t, vi):
    """Every zero crossing of vi as (time, +1 for rising or -1 for falling, slope in V/s)."""
    found = []
    for edge, sign in (("rise", 1), ("fall", -1)):
        for time in measure.crossings(t, vi, 0.0, edge):
            i = min(max(np.searchsorted(t, time), 1), len(t) - 1)
            slope = (vi[i] - vi[i - 1]) / (t[i] - t[i - 1])
            found.append((time, sign, slope))
    return sorted(found)


def ring_figures(t, signals, start):
    """Frequency, crossing level and slope of the I pair after start."""
    vi = signals["ri_p"] - signals["ri_n"]
    edges = [edge for edge in crossing_list(t, vi) if edge[0] >= start]
    rises = [edge[0] for edge in edges if edge[1] > 0]
    if len(rises) < 3:
        raise MeasureError("fewer than three rising I crossings after the ring settled")
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    level = float(np.mean([np.interp(edge[0], t, signals["ri_p"]) for edge in edges]))
    slope = float(np.mean([abs(edge[2]) for edge in edges]))
    return {"frequency": frequency, "level": level, "slope": slope,
            "mv_per_deg": slope / frequency / 360 * 1e3}


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def pick_points(centres, vdd_text="{vdd}"):
    points = [(0.0, "0")]
    for centre in centres:
        start = centre - PICK_RISE - PICK_FLAT / 2
        points += [(start, "0"), (start + PICK_RISE, vdd_text),
                   (start + PICK_RISE + PICK_FLAT, vdd_text), (start + 2 * PICK_RISE + PICK_FLAT, "0")]
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def ckl_source(period, first_fall):
    """ckl high first, falling at first_fall and every period after it."""
    low = period / 2 - 15 * PS
    return f"vckl ckl 0 pulse({{vdd}} 0 {first_fall:.6e} 15p 15p {low:.6e} {period:.6e})"


def ring_deck(band, code, stop, ckl_period, picks, name):
    """The oscillator deck of the loop bench with this sampler clocked by the bench."""
    text = ringdeck.ring_deck(band, code, stop_ns=stop / NS)
    if IDLE not in text:
        raise spice.SimError("the loop bench's ring deck no longer carries the idle sampler")
    head = text.split(".control")[0].replace(IDLE, DUT)
    head = head.replace(f"ring frequency at band {band} code {code}",
                        f"sampler on the ring at band {band} code {code}")
    sources = [ckl_source(ckl_period, SETTLE), "vsh short_inputs 0 0"]
    sources += [f"voff{i} offset{i} 0 {{vdd*{bit}}}" for i, bit in enumerate(code_bits(32))]
    sources.append(f"vpick pick 0 pwl({pick_points(picks)})" if picks else "vpick pick 0 0")
    head = head.replace(".option method=trap", "\n".join(sources) + "\n.option method=trap")
    return head + f""".control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt v(ri_p) v(ri_n) v(rq_p) v(rq_n) v(bb) v(qpol) v(pick) v(ckl)
echo run_done
.endc
.end
"""


def run_deck(folder, name, text, corner):
    spice.prepare(folder, corner)
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    spice.run(deck, folder)
    return measure.read_wrdata(Path(folder) / f"{name}.txt",
                               ["ri_p", "ri_n", "rq_p", "rq_n", "bb", "qpol", "pick", "ckl"])


def build_replay(window, ckl_period, vcm, vdd, guesses, dc_tests=True):
    """A sampler-only deck: ring replay for the zero, and DC inputs for trim, t0 and resolve time."""
    t, signals, rise_time, fall_time = window
    read = 0.1 * NS + ckl_period / 2 - 20 * PS
    stop = read + 5 * PS
    lines = ["sampler replay on the ring's waveforms", ".include header.spice", ".include cells.spice",
             "vdd vdd 0 {vdd}"]

    # ring replay and dc inputs, selected by the mode source
    for node in ("ri_p", "ri_n", "rq_p", "rq_n"):
        lines.append(f"vr_{node} ring_{node} 0 pwl({pwl(zip(t, signals[node]))})")
    lines += [f"vd_ip dc_ip 0 pwl(0 {vcm:.6g} 1n {vcm:.6g})", f"vd_in dc_in 0 pwl(0 {vcm:.6g} 1n {vcm:.6g})",
              f"vd_qp dc_qp 0 {vcm + 0.1:.6g}", f"vd_qn dc_qn 0 {vcm - 0.1:.6g}", "vmode mode 0 1"]
    for node, dc in (("ri_p", "dc_ip"), ("ri_n", "dc_in"), ("rq_p", "dc_qp"), ("rq_n", "dc_qn")):
        lines.append(f"b_{node} {node} 0 v=v(mode)*v(ring_{node}) + (1 - v(mode))*v({dc})")
    lines += [ckl_source(ckl_period, 0.1 * NS), "vsh short_inputs 0 0"]
    lines += [f"voff{i} offset{i} 0 {{vdd*{bit}}}" for i, bit in enumerate(code_bits(32))]
    lines += ["vpick pick 0 pwl(0 0 1n 0)", DUT.replace("xsampler", "xdut"), "cbb bb 0 1f",
              "cqpol qpol 0 1f", ".option method=trap", ".control", "set num_threads=1",
              f"let vsup = {vdd}", "let errors = 0"]

    def set_pick(centre):
        lines.extend([f"  let p0 = {centre} - {PICK_RISE + PICK_FLAT / 2:.6e}",
                      f"  let p1 = p0 + {PICK_RISE:.6e}", f"  let p2 = p1 + {PICK_FLAT:.6e}",
                      f"  let p3 = p2 + {PICK_RISE:.6e}",
                      "  alter @vpick[pwl] = [ 0 0 $&p0 0 $&p1 $&vsup $&p2 $&vsup $&p3 0 ]"])

    def decide():
        # results leave the tran plot through a shell variable, because destroy all drops it
        lines.extend([f"  tran 1p {stop:.6e} 0 1p", f"  meas tran level find v(bb) at={read:.6e}",
                      '  set level_value = "$&level"', "  destroy all", "  let level = $level_value",
                      "  if abs(level - vsup/2) lt 0.3*vsup", "    let errors = errors + 1", "  end",
                      "  let bit = level gt vsup/2"])

    def set_code(code_expr):
        for i in range(6):
            lines.append(f"  let lv{i} = vsup*(floor(({code_expr})/{2 ** i}) - 2*floor(({code_expr})/{2 ** (i + 1)}))")
            lines.append(f"  alter voff{i} dc = $&lv{i}")

    # zero on each edge, pick centre bisected against the recorded crossing
    for edge, crossing in (("rise", rise_time), ("fall", fall_time)):
        guess = guesses[edge]
        lines += [f"let low = {guess - 25 * PS:.6e}", f"let high = {guess + 25 * PS:.6e}",
                  "let n = 0", "while n lt 8", "  let mid = (low + high)/2"]
        set_pick(f"{crossing:.6e} - mid")
        decide()
        # a crossing later than the zero leaves the rising pair below threshold (bit 0)
        early_bit = 1 if edge == "rise" else 0
        lines += [f"  if bit = {early_bit}", "    let low = mid", "  else", "    let high = mid", "  end",
                  "  let n = n + 1", "end", "let zero = (low + high)/2*1e12",
                  f"let span = (high - low)*1e12", f'echo "replay_zero_{edge}_ps = $&zero"']
        # the bracket must have closed inside the search window
        lines += [f"if abs(zero - {guess / PS:.3f}) gt 24.9", '  echo "replay_zero_open = 1"', "end"]

    if not dc_tests:
        lines += ['echo "replay_errors = $&errors"', "echo run_done", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    # dc inputs from here on
    lines += ["alter vmode dc = 0"]
    centre = 0.1 * NS + 0.3 * NS

    # trim splits, input difference bisected for each code
    for code in SPLIT_CODES:
        set_code(str(code))
        lines += ["let low = -0.25", "let high = 0.25", "let n = 0", "while n lt 10",
                  "  let mid = (low + high)/2", f"  let vp = {vcm} + mid/2", f"  let vn = {vcm} - mid/2",
                  "  alter @vd_ip[pwl] = [ 0 $&vp 1n $&vp ]", "  alter @vd_in[pwl] = [ 0 $&vn 1n $&vn ]"]
        set_pick(f"{centre:.6e}")
        decide()
        lines += ["  if bit = 1", "    let high = mid", "  else", "    let low = mid", "  end",
                  "  let n = n + 1", "end", "let split_mv = (low + high)/2*1000",
                  f'echo "split_mv_code{code} = $&split_mv"']

    # t0: shorted inputs, split code by bisection
    lines += [f"alter @vd_ip[pwl] = [ 0 {vcm + 0.05:.6g} 1n {vcm + 0.05:.6g} ]",
              f"alter @vd_in[pwl] = [ 0 {vcm - 0.05:.6g} 1n {vcm - 0.05:.6g} ]",
              "alter vsh dc = $&vsup", "let low = 0", "let high = 63",
              "while high - low gt 1",
              "  let mid = floor((low + high)/2)"]
    set_code("mid")
    set_pick(f"{centre:.6e}")
    decide()
    lines += ["  if bit = 1", "    let low = mid", "  else", "    let high = mid", "  end", "end"]
    # the ends are checked, so a split outside the range is reported and not clipped
    for end, want in ((0, 1), (63, 0)):
        set_code(str(end))
        decide()
        lines += [f"  if bit ne {want}", f'    echo "t0_outside = {end}"', "  end"]
    lines += ['echo "t0_code = $&high"', "alter vsh dc = 0"]

    # resolve time at 40 mV, three decisions in one run so that bb starts from the other state
    set_code("32")
    first = 0.1 * NS + 0.3 * NS
    second, third = first + ckl_period, first + 2 * ckl_period
    step = [0.0, -1, second - 0.3 * NS, -1, second - 0.28 * NS, 1, third - 0.3 * NS, 1, third - 0.28 * NS, -1]
    for source, sign in (("vd_ip", 1), ("vd_in", -1)):
        points = " ".join(f"{time:.6e} {vcm + sign * level * 0.02:.6g}"
                          for time, level in zip(step[0::2], step[1::2]))
        lines.append(f"alter @{source}[pwl] = [ {points} ]")
    lines.append("alter @vpick[pwl] = [ " + pick_points([first, second, third], "$&vsup") + " ]")
    lines += [f"tran 1p {third + ckl_period / 2:.6e} 0 1p"]
    for tag, centre in (("rise", second), ("fall", third)):
        start = centre - 20 * PS
        lines += [f"meas tran pick_{tag} when v(pick)={vdd / 2} rise=1 td={start:.6e}",
                  f"meas tran bb_{tag} when v(bb)={vdd / 2} {tag}=1 td={start:.6e}",
                  f"let resolve = (bb_{tag} - pick_{tag})*1e12",
                  f'echo "resolve_40mv_{tag}_ps = $&resolve"']
    lines += ["destroy all"]
    lines += ['echo "replay_errors = $&errors"', "echo run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def setting(folder, corner, frequency, given):
    """Band and code near the frequency, from the loop bench's search unless given."""
    if frequency in given:
        return given[frequency]
    band, code, _ = ringdeck.nearest_setting(ringdeck.Ring(folder / "search", corner), frequency, tries=2)
    return band, code


def window_from(t, signals, rise_time, length):
    """The ring's nodes from 0.4 ns before a rising crossing, shifted to start at 0."""
    start = rise_time - 0.4 * NS
    keep = (t >= start) & (t <= start + length)
    shifted = t[keep] - start
    return shifted, {node: signals[node][keep] for node in ("ri_p", "ri_n", "rq_p", "rq_n")}


def run_frequency(folder, corner, band, code, vdd, dc_tests=True, decisions=9):
    """Idle ring run, sampler replay on its waveforms, then the deciding ring run."""
    folder = Path(folder)

    # idle run, the ring with this sampler as load and ckl running, long enough for the decisions
    t, signals = run_deck(folder / "probe", "probe", ring_deck(band, code, SETTLE + 1.2 * NS, 2 * NS, [], "probe"),
                          corner)
    ring = ring_figures(t, signals, SETTLE - 0.5 * NS)
    ckl_period = 8 / ring["frequency"]
    stop = SETTLE + (decisions + 0.5) * ckl_period
    t_idle, idle = run_deck(folder / "idle", "idle", ring_deck(band, code, stop, ckl_period, [], "idle"), corner)

    # replay of one stretch of the idle ring, a rising crossing at 0.4 ns and the next falling one
    edges = crossing_list(t_idle, idle["ri_p"] - idle["ri_n"])
    rise_time = next(edge[0] for edge in edges if edge[1] > 0 and edge[0] > SETTLE)
    fall_time = next(edge[0] for edge in edges if edge[1] < 0 and edge[0] > rise_time)
    shifted_t, window = window_from(t_idle, idle, rise_time, 1.1 * NS)
    shift = rise_time - 0.4 * NS
    text = build_replay((shifted_t, window, rise_time - shift, fall_time - shift), ckl_period,
                        ring["level"], vdd, {"rise": 12 * PS, "fall": 12 * PS}, dc_tests)
    spice.prepare(folder / "replay", corner)
    (folder / "replay" / "replay.sp").write_text(text)
    replay = spice.figures(spice.run(folder / "replay" / "replay.sp", folder / "replay"))
    for flag in ("replay_zero_open", "t0_outside"):
        if flag in replay:
            raise MeasureError(f"{folder}: {flag} = {replay[flag]:g}")
    if replay.get("replay_errors") != 0:
        raise MeasureError(f"{folder}: bb not at a logic level in {replay.get('replay_errors')} replay decisions")

    # deciding run, picks at the replay zero and either side of it on both edges
    plan = []
    for k in range(decisions):
        edge = "rise" if k % 2 == 0 else "fall"
        offset = replay[f"replay_zero_{edge}_ps"] + (0.0 if k == 0 else CHECK_OFFSETS[(k - 1) // 2 % 4])
        plan.append((SETTLE + k * ckl_period, edge, offset * PS))
    centres, _ = place_picks(t_idle, idle, plan)
    t_busy, busy = run_deck(folder / "busy", "busy", ring_deck(band, code, stop, ckl_period, centres, "busy"),
                            corner)
    decided = read_decisions(t_busy, busy, centres, vdd)
    return ring, replay, decided, kickback(t_idle, idle, t_busy, busy, centres[0], centres[1])


def place_picks(t, signals, plan):
    """Pick centres for the planned offsets, from crossings at least 0.25 ns after each ckl fall."""
    edges = crossing_list(t, signals["ri_p"] - signals["ri_n"])
    centres, targets = [], []
    for fall_of_ckl, edge, offset in plan:
        sign = 1 if edge == "rise" else -1
        crossing = next((e[0] for e in edges if e[1] == sign and e[0] > fall_of_ckl + 0.25 * NS), None)
        if crossing is None:
            raise MeasureError(f"no {edge} crossing after {fall_of_ckl / NS:.3f} ns in the idle run")
        centres.append(crossing - offset)
        targets.append(crossing)
    return centres, targets


def read_decisions(t, signals, centres, vdd):
    """bb and qpol just before the ckl rise after each pick, and the pick's measured crossing offset."""
    vi = signals["ri_p"] - signals["ri_n"]
    edges = crossing_list(t, vi)
    found = []
    for centre in centres:
        nearest = min(edges, key=lambda e: abs(e[0] - centre - 10 * PS))
        ckl_rise = measure.crossings(t, signals["ckl"], vdd / 2, "rise")
        later = ckl_rise[ckl_rise > centre]
        if len(later) == 0:
            raise MeasureError(f"no ckl rise after the pick at {centre / NS:.3f} ns")
        at = later[0] - 5 * PS
        bb = logic_level(np.interp(at, t, signals["bb"]), vdd, f"bb at {at / NS:.3f} ns")
        qpol = logic_level(np.interp(at, t, signals["qpol"]), vdd, f"qpol at {at / NS:.3f} ns")
        found.append({"offset": nearest[0] - centre, "edge": "rise" if nearest[1] > 0 else "fall",
                      "bb": bb, "qpol": qpol})
    return found


def kickback(t_idle, idle, t_busy, busy, first_pick, second_pick):
    """Largest shift of the I crossings between the idle and deciding runs before the second pick."""
    a = [e[0] for e in crossing_list(t_idle, idle["ri_p"] - idle["ri_n"])]
    b = [e[0] for e in crossing_list(t_busy, busy["ri_p"] - busy["ri_n"])]
    a = np.array([x for x in a if first_pick - 0.2 * NS < x < second_pick])
    b = np.array([x for x in b if first_pick - 0.2 * NS < x < second_pick])
    if len(a) != len(b) or len(a) < 4:
        raise MeasureError(f"{len(a)} idle against {len(b)} deciding crossings around the first decision")
    if np.max(np.abs(a - b)) > 20 * PS:
        raise MeasureError("crossings of the two runs do not pair up")
    return float(np.max(np.abs(a - b)))


def summary(ring, replay, decided, kick, band, code):
    """Figures at one frequency from the three runs."""
    zeros = {}
    for edge, early, qpol in (("rise", 1, 0), ("fall", 0, 1)):
        rows = [row for row in decided[1:] if row["edge"] == edge]
        mid, low, high, first = split([row["offset"] / PS for row in rows], [row["bb"] for row in rows])
        if first != early:
            raise MeasureError(f"{edge} crossing: decisions split the wrong way round")
        zeros[edge] = (mid, high - low)
        wrong = [row for row in decided if row["edge"] == edge and row["qpol"] != qpol]
        if wrong:
            raise MeasureError(f"qpol wrong on {len(wrong)} {edge} crossings")
    figures = {
        "band": band, "code": code, "f_ghz": ring["frequency"] / 1e9,
        "level_v": ring["level"], "mv_per_deg": ring["mv_per_deg"],
        "zero_rise_ps": zeros["rise"][0], "zero_fall_ps": zeros["fall"][0],
        "zero_bracket_ps": max(zeros["rise"][1], zeros["fall"][1]),
        "replay_zero_rise_ps": replay["replay_zero_rise_ps"],
        "replay_zero_fall_ps": replay["replay_zero_fall_ps"],
        "kick_ps": kick / PS, "kick_deg": kick * ring["frequency"] * 360,
    }
    if "t0_code" not in replay:
        return figures

    # dc figures, taken at one frequency a corner
    splits = [replay[f"split_mv_code{code_}"] for code_ in SPLIT_CODES]
    if np.any(np.diff(splits) <= 0):
        raise MeasureError(f"trim splits not monotonic: {splits}")
    step_mv = (replay["split_mv_code33"] - replay["split_mv_code31"]) / 2
    figures.update({
        "t0_code": replay["t0_code"], "trim_step_mv": step_mv,
        "trim_mean_step_mv": (splits[-1] - splits[0]) / 63,
        "trim_range_mv": splits[-1] - splits[0],
        "resolve_40mv_ps": max(replay["resolve_40mv_rise_ps"], replay["resolve_40mv_fall_ps"]),
    })
    return figures


def measure_corner(root, corner, given, frequencies=FREQUENCIES):
    root = Path(root)
    spice.prepare(root, corner)
    vdd = spice.corner_value(root, "vdd")

    def one(frequency):
        folder = root / f"f{frequency / 1e9:.1f}".replace(".", "p")
        band, code = setting(folder, corner, frequency, given)
        dc_tests = frequency == FREQUENCIES[-1]
        return summary(*run_frequency(folder, corner, band, code, vdd, dc_tests), band, code)

    # one chain of runs per frequency, two ngspice processes at most
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {frequency: pool.submit(one, frequency) for frequency in frequencies}
        results, errors = {}, []
        for frequency, job in jobs.items():
            try:
                results[frequency] = job.result()
            except (MeasureError, spice.SimError) as error:
                errors.append(f"{frequency / 1e9:.1f} GHz: {error}")

    # the trim step in degrees at each frequency, from the one dc measurement
    steps = [figures["trim_step_mv"] for figures in results.values() if "trim_step_mv" in figures]
    for figures in results.values():
        if steps:
            figures["trim_step_deg"] = steps[0] / figures["mv_per_deg"]
    return results, errors


def parse_setting(text):
    try:
        frequency, band, code = text.split(":")
        return float(frequency), (int(band), int(code))
    except ValueError:
        raise argparse.ArgumentTypeError(f"setting {text!r} is not FREQUENCY:BAND:CODE") from None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--dir", default=None, help="run folder (default build/sampler/CORNER)")
    parser.add_argument("--setting", type=parse_setting, action="append", default=[],
                        help="FREQUENCY:BAND:CODE, skips the band and code search at that frequency")
    parser.add_argument("--pick-ps", type=float, default=10.0,
                        help="width of the bench pick at half vdd (default 10 ps)")
    parser.add_argument("--frequency", type=float, action="append", choices=FREQUENCIES,
                        help="one of the two frequencies only (default both)")
    args = parser.parse_args(argv)
    if not PICK_RISE / PS < args.pick_ps <= 15:
        parser.error("the pick must be wider than its 4 ps edge and at most 15 ps")
    global PICK_FLAT
    PICK_FLAT = args.pick_ps * PS - PICK_RISE
    root = Path(args.dir or spice.ROOT / "build" / "sampler" / args.corner)
    try:
        results, errors = measure_corner(root, args.corner, dict(args.setting),
                                         tuple(args.frequency or FREQUENCIES))
    except (MeasureError, spice.SimError) as error:
        results, errors = {}, [str(error)]
    for frequency, figures in results.items():
        mhz = int(round(frequency / 1e6))
        for name, value in figures.items():
            print(f"{name}_{mhz} = {value:.6g}")
    for error in errors:
        print(f"sampler bench failed at {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
