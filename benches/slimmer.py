"""Slimmer testbench: pulse shape, coarse delay table and skip blanking at one corner."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
CODES = range(8)
SETTLE = 1.2e-9
PROBES = "v(ck) v(inj) v(injb) v(rel) v(relb) v(pick) v(skip)"
SKIP_EDGES = 16
SKIP_START = 1.5e-9
SKIP_SPACING = (2.5 + 1 / SKIP_EDGES) * PERIOD
SKIP_SLEW = 20e-12

DECK = """slimmer testbench
.include header.spice
.include cells.spice

.param per={period}
.param code0=0 code1=0 code2=0 edge=0

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vmid mid 0 {{vdd/2}}

* clock as the receiver delivers it, with the logic divider on it
Vsrc src 0 pulse(0 {{vdd}} {{per/2}} 40p 40p {{per/2-40p}} {{per}})
Xs1 src s1 vdd vss bench_inverter nfin_n=3 nfin_p=3
Xs2 s1 ck vdd vss bench_inverter nfin_n=8 nfin_p=8
Xdiv ck vdd vdd ck2 ck2_n vdd vss div2

* controls
Vsel pick_edge 0 {{vdd*edge}}
Vd0 delay0 0 {{vdd*code0}}
Vd1 delay1 0 {{vdd*code1}}
Vd2 delay2 0 {{vdd*code2}}
{skip}

Xdut ck pick_edge skip delay0 delay1 delay2 inj injb rel relb pick vdd vss slimmer

* injection switch gates, two stacks on each side
Nia1 mid vdd ia1 vss nmos_lvt nfin=2
Nia2 ia1 inj mid vss nmos_lvt nfin=2
Nib1 mid vdd ib1 vss nmos_lvt nfin=2
Nib2 ib1 inj mid vss nmos_lvt nfin=2
Npa1 mid vss pa1 vdd pmos_lvt nfin=2
Npa2 pa1 injb mid vdd pmos_lvt nfin=2
Npb1 mid vss pb1 vdd pmos_lvt nfin=2
Npb2 pb1 injb mid vdd pmos_lvt nfin=2
Cinj inj vss {{0.3f*cscale}}
Cinjb injb vss {{0.3f*cscale}}

* release latch transmission gate
Nrl_n mid rel latch vss nmos_lvt nfin=1
Nrl_p mid relb latch vdd pmos_lvt nfin=1

* sampler clock-latch set path
Nsp1 set_m pick vdd vdd pmos_lvt nfin=4
Nsp2 set_n vss set_m vdd pmos_lvt nfin=4
Nsn1 set_n pick vss vss nmos_lvt nfin=2
Nsn2 set_n vss vss vss nmos_lvt nfin=2
Nop sample set_n vdd vdd pmos_lvt nfin=6
Non sample set_n vss vss nmos_lvt nfin=4

Cw_s1 s1 vss {{cwire}}
Cw_ck ck vss {{cwire}}
Cw_ck2 ck2 vss {{cwire}}
Cw_inj inj vss {{cwire}}
Cw_injb injb vss {{cwire}}
Cw_rel rel vss {{cwire}}
Cw_relb relb vss {{cwire}}
Cw_pick pick vss {{cwire}}
Cw_ia1 ia1 vss {{cwire}}
Cw_ib1 ib1 vss {{cwire}}
Cw_pa1 pa1 vss {{cwire}}
Cw_pb1 pb1 vss {{cwire}}
Cw_latch latch vss {{cwire}}
Cw_set_m set_m vss {{cwire}}
Cw_set_n set_n vss {{cwire}}
Cw_sample sample vss {{cwire}}

.subckt bench_inverter a y vdd vss nfin_n=1 nfin_p=1
Np y a vdd vdd pmos_lvt nfin={{nfin_p}}
Nn y a vss vss nmos_lvt nfin={{nfin_n}}
.ends

.option method=trap
.control
set wr_singlescale
set wr_vecnames
{runs}
echo run_done
.endc
.end
"""


def run_lines(name, stop, settings):
    # the operating point of the enable latches and the divider fails at ff, so every run starts
    # from zero (uic) and the measurements wait SETTLE for the divider and latches to settle
    lines = [f"alterparam {key} = {value}" for key, value in settings.items()]
    lines += ["reset", f"tran 0.5p {stop:.4g} 0 0.5p uic", f"wrdata {name}.txt {PROBES}"]
    return "\n".join(lines)


def skip_source(vdd_name="vdd"):
    """skip toggles SKIP_EDGES times, each edge a 16th of a cycle later in ck phase than a whole
    number of half cycles after the one before, so the edges visit every phase on both clock levels."""
    points = ["0 0"]
    level = 0
    for k in range(SKIP_EDGES):
        start = SKIP_START + k * SKIP_SPACING
        points.append(f"{start:.6g} {{{vdd_name}*{level}}}")
        level = 1 - level
        points.append(f"{start + SKIP_SLEW:.6g} {{{vdd_name}*{level}}}")
    return "Vskip skip 0 pwl(" + " ".join(points) + ")"


def pulse_deck(period=PERIOD, codes=CODES):
    runs = []
    for code in codes:
        bits = {f"code{bit}": (code >> bit) & 1 for bit in range(3)}
        runs.append(run_lines(f"code{code}", SETTLE + 4 * period, {**bits, "edge": 0}))
    runs.append(run_lines("edge1", SETTLE + 4 * period,
                          {"code0": 0, "code1": 0, "code2": 0, "edge": 1}))
    return DECK.format(period=f"{period:.6g}", skip="Vskip skip 0 0", runs="\n\n".join(runs))


def skip_deck(period=PERIOD, codes=(0, 7)):
    stop = SKIP_START + SKIP_EDGES * SKIP_SPACING + period
    runs = []
    for code in codes:
        bits = {f"code{bit}": (code >> bit) & 1 for bit in range(3)}
        runs.append(run_lines(f"skip{code}", stop, {**bits, "edge": 0}))
    return DECK.format(period=f"{period:.6g}", skip=skip_source(), runs="\n\n".join(runs))


# measurements

def clock_edges(t, ck, vdd, start):
    """Rising and falling crossings of ck at half supply after start."""
    rises = measure.crossings(t, ck, vdd / 2, "rise")
    falls = measure.crossings(t, ck, vdd / 2, "fall")
    return rises[rises > start], falls[falls > start]


def pulse_after(t, v, vdd, edge, window, high=True):
    """The pulse that starts in (edge, edge + window): start and end at half supply, and its peak
    (high pulses) or trough (low pulses). The pulse must end inside the record."""
    level = vdd / 2
    on = measure.crossings(t, v, level, "rise" if high else "fall")
    off = measure.crossings(t, v, level, "fall" if high else "rise")
    starts = on[(on > edge) & (on < edge + window)]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} pulse starts within {window * 1e12:.0f} ps of the edge "
                           f"at {edge * 1e9:.4f} ns")
    ends = off[off > starts[0]]
    if not len(ends):
        raise MeasureError(f"the pulse at {starts[0] * 1e9:.4f} ns does not end")
    inside = (t >= starts[0]) & (t <= ends[0])
    extreme = v[inside].max() if high else v[inside].min()
    return starts[0], ends[0], extreme


def edge_pulses(t, v, vdd, edges, window, high=True):
    """Start, end, centre, width and extreme of the pulse after every edge, as arrays."""
    rows = np.array([pulse_after(t, v, vdd, edge, window, high) for edge in edges])
    if not len(rows):
        raise MeasureError("no clock edges to measure from")
    start, end, extreme = rows.T
    return {"start": start, "end": end, "centre": (start + end) / 2, "width": end - start,
            "extreme": extreme}


def excursions(t, v, vdd, high=True):
    """Peak (high) or trough (low) of every excursion of v past 10% of the supply from its
    resting rail, and whether it reached 90%."""
    rest = 0.1 * vdd if high else 0.9 * vdd
    away = v > rest if high else v < rest
    starts = np.flatnonzero(~away[:-1] & away[1:]) + 1
    ends = np.flatnonzero(away[:-1] & ~away[1:]) + 1
    if away[0]:
        ends = ends[1:]
    starts = starts[:len(ends)]
    rows = []
    for begin, end in zip(starts, ends):
        segment = v[begin:end]
        extreme = segment.max() if high else segment.min()
        whole = extreme >= 0.9 * vdd if high else extreme <= 0.1 * vdd
        rows.append((t[begin], extreme, bool(whole)))
    return rows


def pulse_figures(t, data, vdd, period, start, pick_high_edges="rise"):
    """Shape of the inj, injb and pick pulses after every ck edge from start on."""
    window = period / 2
    rises, falls = clock_edges(t, data["ck"], vdd, start)
    rises, falls = rises[rises < t[-1] - window], falls[falls < t[-1] - window]
    inj_rise = edge_pulses(t, data["inj"], vdd, rises, window)
    inj_fall = edge_pulses(t, data["inj"], vdd, falls, window)
    injb_rise = edge_pulses(t, data["injb"], vdd, rises, window, high=False)
    injb_fall = edge_pulses(t, data["injb"], vdd, falls, window, high=False)
    pick_edges = rises if pick_high_edges == "rise" else falls
    pick = edge_pulses(t, data["pick"], vdd, pick_edges, window)
    skew = np.concatenate([injb_rise["start"] - inj_rise["start"], injb_rise["end"] - inj_rise["end"],
                           injb_fall["start"] - inj_fall["start"], injb_fall["end"] - inj_fall["end"]])
    return {
        "width_rise_ps": 1e12 * inj_rise["width"].mean(),
        "width_fall_ps": 1e12 * inj_fall["width"].mean(),
        "width_difference_ps": 1e12 * (inj_rise["width"].mean() - inj_fall["width"].mean()),
        "delay_rise_ps": 1e12 * (inj_rise["centre"] - rises).mean(),
        "delay_fall_ps": 1e12 * (inj_fall["centre"] - falls).mean(),
        "delay_difference_ps": 1e12 * ((inj_rise["centre"] - rises).mean()
                                       - (inj_fall["centre"] - falls).mean()),
        "inj_peak_mv": 1e3 * min(inj_rise["extreme"].min(), inj_fall["extreme"].min()),
        "injb_trough_mv": 1e3 * max(injb_rise["extreme"].max(), injb_fall["extreme"].max()),
        "inj_injb_skew_ps": 1e12 * measure.worst(skew, "abs"),
        "pick_width_ps": 1e12 * pick["width"].mean(),
        "pick_peak_mv": 1e3 * pick["extreme"].min(),
        "inj_minus_pick_ps": 1e12 * (inj_rise["centre"] - pick["centre"]).mean()
        if pick_high_edges == "rise" else 1e12 * (inj_fall["centre"] - pick["centre"]).mean(),
    }


def skip_figures(t, data, vdd, period, start):
    """Whole pulses, runts and blanking errors of inj and injb, and release pulses, while skip
    toggles. An edge expects a pulse when skip was low for the whole cycle before it and a blank
    when skip was high for that cycle. Other edges may go either way, but never as a runt."""
    keep = t > start
    t = t[keep]
    data = {name: values[keep] for name, values in data.items()}
    found = {}
    for name, high in (("inj", True), ("injb", False), ("rel", True), ("relb", False)):
        rows = excursions(t, data[name], vdd, high)
        found[name] = rows
        found[f"{name}_whole"] = np.array([row[0] for row in rows if row[2]])
        found[f"{name}_runts"] = sum(1 for row in rows if not row[2])

    rises, falls = clock_edges(t, data["ck"], vdd, t[0] + period)
    edges = np.sort(np.concatenate([rises, falls]))
    edges = edges[edges < t[-1] - period / 2]
    skip_high = data["skip"] > vdd / 2

    def level_before(edge):
        inside = (t > edge - period) & (t <= edge)
        return skip_high[inside]

    def pulse_count(name, edge):
        starts = found[f"{name}_whole"]
        return int(np.sum((starts > edge) & (starts < edge + period / 2)))

    expected = blanked = missing = leaked = rel_while_high = rel_missing = 0
    for edge in edges:
        before = level_before(edge)
        for name in ("rel", "relb"):
            if pulse_count(name, edge) != 1:
                rel_missing += 1
        if before.all():
            blanked += 1
            leaked += pulse_count("inj", edge) + pulse_count("injb", edge)
            rel_while_high += pulse_count("rel", edge)
        elif not before.any():
            expected += 1
            missing += (pulse_count("inj", edge) != 1) + (pulse_count("injb", edge) != 1)
    if not blanked or not expected:
        raise MeasureError("skip test has no whole cycles with skip high or with skip low")
    return {
        "skip_edges_tested": int(np.sum(np.abs(np.diff(skip_high.astype(int))))),
        "inj_whole_pulses": len(found["inj_whole"]),
        "injb_whole_pulses": len(found["injb_whole"]),
        "inj_runts": found["inj_runts"],
        "injb_runts": found["injb_runts"],
        "rel_runts": found["rel_runts"] + found["relb_runts"],
        "blanked_edges": blanked,
        "pulses_leaked": leaked,
        "pulses_missing": missing,
        "rel_pulses_while_skip_high": rel_while_high,
        "rel_pulses_missing": rel_missing,
    }


def monotonic_steps(delays):
    steps = np.diff(np.asarray(delays, dtype=float))
    if len(steps) < 1:
        raise MeasureError("need at least two codes")
    return steps.min(), steps.max()


def read(path):
    names = ["ck", "inj", "injb", "rel", "relb", "pick", "skip"]
    return measure.read_wrdata(path, names)


def report(corner, run_dir, skip_only=False, period=PERIOD, skip_codes=(0,)):
    run_dir = Path(run_dir)
    vdd = spice.corner_value(run_dir, "vdd")
    figures = {}
    if not skip_only:
        delays = []
        worst_width_difference = []
        worst_delay_difference = []
        widths = []
        for code in CODES:
            t, data = read(run_dir / f"code{code}.txt")
            shape = pulse_figures(t, data, vdd, period, SETTLE)
            if code == 0:
                figures.update({key: value for key, value in shape.items()
                                if key != "inj_minus_pick_ps"})
                figures["pick_width_rise_ps"] = figures.pop("pick_width_ps")
                figures["pick_peak_rise_mv"] = figures.pop("pick_peak_mv")
            delays.append(shape["inj_minus_pick_ps"])
            figures[f"inj_minus_pick_code{code}_ps"] = shape["inj_minus_pick_ps"]
            widths += [shape["width_rise_ps"], shape["width_fall_ps"]]
            worst_width_difference.append(shape["width_difference_ps"])
            worst_delay_difference.append(shape["delay_difference_ps"])
        t, data = read(run_dir / "edge1.txt")
        shape = pulse_figures(t, data, vdd, period, SETTLE, pick_high_edges="fall")
        figures["pick_width_fall_ps"] = shape["pick_width_ps"]
        figures["pick_peak_fall_mv"] = shape["pick_peak_mv"]
        figures["inj_minus_pick_fall_code0_ps"] = shape["inj_minus_pick_ps"]
        step_min, step_max = monotonic_steps(delays)
        figures["coarse_step_min_ps"] = step_min
        figures["coarse_step_max_ps"] = step_max
        figures["coarse_range_ps"] = delays[-1] - delays[0]
        figures["width_min_all_codes_ps"] = min(widths)
        figures["width_max_all_codes_ps"] = max(widths)
        figures["width_difference_worst_ps"] = measure.worst(worst_width_difference, "abs")
        figures["delay_difference_worst_ps"] = measure.worst(worst_delay_difference, "abs")
    for code in skip_codes:
        path = run_dir / f"skip{code}.txt"
        if skip_only or path.exists():
            t, data = read(path)
            for key, value in skip_figures(t, data, vdd, period, SKIP_START - period).items():
                figures[f"skip_code{code}_{key}"] = value
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", help="run folder (default build/slimmer/<corner>)")
    parser.add_argument("--part", choices=["all", "pulse", "skip"], default="all")
    parser.add_argument("--skip-codes", default="0", help="coarse codes of the skip test, comma separated")
    args = parser.parse_args(argv)
    run_dir = Path(args.dir or ROOT / "build" / "slimmer" / args.corner)
    spice.prepare(run_dir, args.corner)
    try:
        if args.part in ("all", "pulse"):
            (run_dir / "slimmer_pulse.sp").write_text(pulse_deck())
            spice.run(run_dir / "slimmer_pulse.sp", run_dir)
        codes = [int(code) for code in args.skip_codes.split(",")]
        if args.part in ("all", "skip"):
            (run_dir / "slimmer_skip.sp").write_text(skip_deck(codes=codes))
            spice.run(run_dir / "slimmer_skip.sp", run_dir)
        figures = report(args.corner, run_dir, skip_only=args.part == "skip", skip_codes=codes)
    except (spice.SimError, MeasureError) as error:
        print(f"slimmer bench at {args.corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
