"""Receiver edge spread and duty under common-mode noise on the forwarded clock, at one corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
# by name, because measure() below would hide the module
from measure import MeasureError, crossings, read_wrdata, worst  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
SWING = 0.2
EDGE = 40e-12
PAD_LEVEL = 0.45
NOISE_HZ = 330e6
NOISE_AMPLITUDE = 0.05
NOISE_PERIODS = 3
START = 0.1e-9
# The self-bias moves from its operating point to its level under the clock with a time constant
# of a few ns, which drifted the edges by 0.7 ps over a window opened after 2 cycles, so the
# window opens after 20 ns.
LEAD_CYCLES = 48
TAIL = 0.3e-9
# ff stopped on a vanishing step near 0.85 ns with a 2 ps maximum step, so 1 ps is used
STEP = 1e-12
MAX_STEP = 1e-12
LANES = ("clean", "noisy")
PROBES = " ".join(f"v(x{lane}.src_p) v(x{lane}.src_n) v(ck_{lane})" for lane in LANES)


def window():
    """Start and end of the measured stretch, whole periods of the common-mode sine."""
    start = START + LEAD_CYCLES * PERIOD
    return start, start + NOISE_PERIODS / NOISE_HZ


def clock_points(stop):
    """PWL points of one side of the source, relative to its common mode.

    The clock rests at zero until START, so the operating point sees no differential level, and
    then opens with half an edge into the middle of a high phase. The charge that the coupling
    capacitors take from the clock then swings about their bias from the first cycle on.
    """
    high = SWING / 2
    points = [(0.0, 0.0), (START, 0.0), (START + EDGE / 2, high)]
    level = high
    centre = START + PERIOD / 4
    while centre - EDGE / 2 < stop:
        points += [(centre - EDGE / 2, level), (centre + EDGE / 2, -level)]
        level = -level
        centre += PERIOD / 2
    return points


def pwl(points, sign):
    return "pwl(" + " ".join(f"{t:.6e} {sign * v:.6g}" for t, v in points) + ")"


def deck(cell="rx"):
    stop = window()[1] + TAIL
    points = clock_points(stop)
    return f"""receiver common-mode testbench
.include header.spice
.include cells.spice

* one lane: forwarded clock through 50 ohm a side into the receiver, ck loaded as in the top
.subckt bench_lane cm ck vdd_rx vdd_load
Vp src_p cm {pwl(points, 1)}
Vn src_n cm {pwl(points, -1)}
Rsp src_p ckin_p 50
Rsn src_n ckin_n 50
Xdut ckin_p ckin_n ck vdd_rx 0 {cell}
Xload ck load vdd_load 0 bench_inverter nfin_p=18 nfin_n=13
Cw_ck ck 0 {{cwire}}
Cw_load load 0 {{cwire}}
.ends

* gates on ck of the slimmer and the first logic divider, summed into one inverter
.subckt bench_inverter a y vdd vss nfin_n=1 nfin_p=1
Np y a vdd vdd pmos_lvt nfin={{nfin_p}}
Nn y a vss vss nmos_lvt nfin={{nfin_n}}
.ends

Vload vdd_load 0 {{vdd}}
Vdd_clean vdd_clean 0 {{vdd}}
Vdd_noisy vdd_noisy 0 {{vdd}}
Vcm_clean cm_clean 0 {PAD_LEVEL}
Vcm_noisy cm_noisy 0 sin({PAD_LEVEL} {NOISE_AMPLITUDE} {NOISE_HZ:.6g})
Xclean cm_clean ck_clean vdd_clean vdd_load bench_lane
Xnoisy cm_noisy ck_noisy vdd_noisy vdd_load bench_lane

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran {STEP:.3g} {stop:.6e} 0 {MAX_STEP:.3g}
meas tran current_clean avg i(vdd_clean) from={window()[0]:.6e} to={window()[1]:.6e}
meas tran current_noisy avg i(vdd_noisy) from={window()[0]:.6e} to={window()[1]:.6e}
echo "current_clean = $&current_clean"
echo "current_noisy = $&current_noisy"
wrdata rx.txt {PROBES}
echo run_done
.endc
.end
"""


def matched_delays(t, ck, reference, level, edge, start, end):
    """Delay of ck's edges after the reference's zero crossings of the same direction.

    Each reference edge in the window owns the stretch of one period centred on it plus the
    median delay, and exactly one ck edge must fall in it, so a missed or extra edge fails.
    """
    every = crossings(t, reference, 0.0, edge)
    found = crossings(t, ck, level, edge)
    ideal = every[(every >= start) & (every < end)]
    if len(ideal) < 2:
        raise MeasureError(f"{len(ideal)} {edge} reference edges in the window, need two")
    if len(found) == 0:
        raise MeasureError(f"no {edge} ck edge")
    spacing = float(np.mean(np.diff(ideal)))
    after = np.clip(np.searchsorted(found, ideal), 0, len(found) - 1)
    before = np.clip(after - 1, 0, len(found) - 1)
    lags = np.where(np.abs(found[after] - ideal) <= np.abs(found[before] - ideal),
                    found[after] - ideal, found[before] - ideal)
    centre = float(np.median(lags))
    low = np.searchsorted(found, ideal + centre - spacing / 2)
    high = np.searchsorted(found, ideal + centre + spacing / 2)
    counts = high - low
    if np.any(counts != 1):
        single = counts == 1
        spread = np.ptp(found[low[single]] - ideal[single]) * 1e12 if np.any(single) else np.nan
        raise MeasureError(f"{np.sum(counts == 0)} of {len(ideal)} {edge} reference edges have no "
                           f"ck edge and {np.sum(counts > 1)} have more than one (the others "
                           f"spread over {spread:.3g} ps)")
    return found[low] - ideal


def cycle_duties(t, ck, level, start, end):
    """High share of every whole ck period that starts in the window."""
    rises = crossings(t, ck, level, "rise")
    falls = crossings(t, ck, level, "fall")
    first = np.flatnonzero(rises >= start)
    if len(first) == 0:
        raise MeasureError("no rising ck edge in the window")
    rises = rises[first[0]:]
    starts = rises[:-1][rises[:-1] < end]
    if len(starts) == 0:
        raise MeasureError("no whole ck period in the window")
    ends = rises[1:len(starts) + 1]
    index = np.searchsorted(falls, starts, side="right")
    if np.any(index >= len(falls)) or np.any(falls[np.minimum(index, len(falls) - 1)] >= ends):
        raise MeasureError("a ck period without a falling edge")
    return (falls[index] - starts) / (ends - starts)


def lane_figures(t, ck, reference, vdd, start, end):
    if not np.all(np.isfinite(ck)) or not np.all(np.isfinite(reference)):
        raise MeasureError("nan or inf in the traces")
    level = vdd / 2
    rise = matched_delays(t, ck, reference, level, "rise", start, end)
    fall = matched_delays(t, ck, reference, level, "fall", start, end)
    duty = cycle_duties(t, ck, level, start, end)
    return {
        "rise_spread_ps": float(np.ptp(rise)) * 1e12,
        "fall_spread_ps": float(np.ptp(fall)) * 1e12,
        "edge_spread_ps": float(max(np.ptp(rise), np.ptp(fall))) * 1e12,
        "delay_ps": float(np.mean(np.concatenate([rise, fall]))) * 1e12,
        "duty_distortion_pct": 100 * float(worst(duty - 0.5, "abs")),
    }


def run_figures(path, vdd, start, end):
    names = [name for lane in LANES for name in (f"x{lane}.src_p", f"x{lane}.src_n", f"ck_{lane}")]
    t, data = read_wrdata(path, names)
    figures = {}
    for lane in LANES:
        reference = data[f"x{lane}.src_p"] - data[f"x{lane}.src_n"]
        try:
            found = lane_figures(t, data[f"ck_{lane}"], reference, vdd, start, end)
        except MeasureError as error:
            raise MeasureError(f"{lane} lane: {error}") from None
        prefix = "rx_cm_" if lane == "noisy" else "rx_"
        figures.update({prefix + name: value for name, value in found.items()})
    return figures


def supply_figures(text):
    found = spice.figures(text)
    missing = [name for name in ("current_clean", "current_noisy") if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the log")
    # the supply sources report the current flowing into their positive node
    return {"rx_supply_ua": -1e6 * found["current_clean"],
            "rx_cm_supply_ua": -1e6 * found["current_noisy"]}


def netlist_cell(path, name="rx_under_test"):
    """Another receiver netlist under its own subcircuit name, so it sits beside the cells."""
    text = Path(path).read_text()
    renamed, count = re.subn(r"^\.subckt\s+rx\b", f".subckt {name}", text, flags=re.M | re.I)
    if count != 1:
        raise spice.SimError(f"{path}: expected one .subckt rx, found {count}")
    return renamed, name


def measure(workdir, corner, netlist=None):
    """Figures of the receiver at one corner, of spice/rx.sp or of another rx netlist."""
    folder = spice.prepare(Path(workdir), corner)
    cell = "rx"
    if netlist:
        text, cell = netlist_cell(netlist)
        (folder / "cells.spice").write_text(spice.cells_text() + "\n" + text + "\n")
    (folder / "rx.sp").write_text(deck(cell))
    text = spice.run(folder / "rx.sp", folder)
    vdd = spice.corner_value(folder, "vdd")
    figures = run_figures(folder / "rx.txt", vdd, *window())
    figures.update(supply_figures(text))
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="receiver common-mode bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/rx/CORNER)")
    parser.add_argument("--netlist", help="an rx netlist to run in place of spice/rx.sp")
    args = parser.parse_args(argv)
    workdir = Path(args.dir or ROOT / "build" / "rx" / args.corner)
    try:
        figures = measure(workdir, args.corner, args.netlist)
    except (spice.SimError, MeasureError) as error:
        print(f"rx_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for line in spice.core_minutes_lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
