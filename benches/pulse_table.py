"""Slimmer pulse widths, pick latency and injection against pick for every coarse code, in one run."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import slimmer  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
FREQUENCY = 1.6e9
PERIOD = 1 / FREQUENCY
CODES = range(8)
FIRST_CYCLE = 2
# the controls change this long before a source rise, after the falling-edge pulse has ended
SWITCH_LEAD = 80 * PS
SOURCE_LINES = ("Vsel ", "Vd0 ", "Vd1 ", "Vd2 ")


def settings():
    """(code, pick edge) of each forwarded-clock cycle: every code on the rising edge, then
    code 0 with the pick on the falling edge."""
    return [(code, 0) for code in CODES] + [(0, 1)]


def source_rise(cycle, period=PERIOD):
    """Start of the bench source's rising edge in a cycle, as slimmer.DECK places it."""
    return period / 2 + cycle * period


def switch_times(period=PERIOD):
    """Times at which each setting starts, and the end of the last one."""
    count = len(settings())
    return [source_rise(FIRST_CYCLE + k, period) - SWITCH_LEAD for k in range(count + 1)]


def control_source(name, node, bits):
    """A PWL source that holds bits[k] through setting k."""
    times = switch_times()
    points = [f"0 {{vdd*{bits[0]}}}"]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            points += [f"{times[k]:.6e} {{vdd*{bits[k - 1]}}}",
                       f"{times[k] + 10 * PS:.6e} {{vdd*{bits[k]}}}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def deck(period=PERIOD):
    stop = switch_times(period)[-1] + 0.2 * period
    run = "\n".join(["tran 0.5p {:.6e} 0 0.5p uic".format(stop),
                     f"wrdata pulses.txt {slimmer.PROBES}"])
    text = slimmer.DECK.format(period=f"{period:.6g}", skip="Vskip skip 0 0", runs=run)
    table = settings()
    controls = [control_source("Vsel", "pick_edge", [edge for _, edge in table])]
    controls += [control_source(f"Vd{bit}", f"delay{bit}", [(code >> bit) & 1 for code, _ in table])
                 for bit in range(3)]
    lines = [line for line in text.splitlines() if not line.startswith(SOURCE_LINES)]
    place = next(i for i, line in enumerate(lines) if line.startswith("Xdut "))
    return "\n".join(lines[:place] + controls + lines[place:]) + "\n"


def one_edge(t, data, vdd, start, end, edge):
    """The clock crossing of one polarity inside (start, end)."""
    found = measure.crossings(t, data["ck"], vdd / 2, edge)
    found = found[(found > start) & (found < end)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {edge} ck edges between {start * 1e9:.3f} and "
                           f"{end * 1e9:.3f} ns")
    return found[0]


def pulse(t, data, name, vdd, edge, end, window):
    """Centre, width and peak of the pulse after an edge, which must end before end."""
    start, stop, peak = slimmer.pulse_after(t, data[name], vdd, edge, window)
    if stop >= end:
        raise MeasureError(f"the {name} pulse after {edge * 1e9:.3f} ns runs past the control "
                           "change that follows it")
    return (start + stop) / 2, stop - start, peak


def table_figures(t, data, vdd, period=PERIOD):
    times = switch_times(period)
    window = period / 2
    rows = []
    for k, (code, pick_edge) in enumerate(settings()):
        begin, end = times[k], times[k + 1]
        rise = one_edge(t, data, vdd, begin, end, "rise")
        fall = one_edge(t, data, vdd, rise, end, "fall")
        inj_rise = pulse(t, data, "inj", vdd, rise, end, window)
        inj_fall = pulse(t, data, "inj", vdd, fall, end, window)
        pick_at = fall if pick_edge else rise
        pick = pulse(t, data, "pick", vdd, pick_at, end, window)
        rows.append({"code": code, "pick_edge": pick_edge, "rise": rise, "fall": fall,
                     "inj_rise": inj_rise, "inj_fall": inj_fall, "pick": pick,
                     "pick_at": pick_at})
    rising = [row for row in rows if row["pick_edge"] == 0]
    falling = [row for row in rows if row["pick_edge"] == 1]
    if [row["code"] for row in rising] != list(CODES) or len(falling) != 1:
        raise MeasureError("settings do not cover every code once and one falling pick")

    figures = {}
    delay_fall = [row["inj_fall"][0] - row["fall"] for row in rising]
    fall_zero = falling[0]["inj_fall"][0] - falling[0]["pick"][0]
    for row in rising:
        code = row["code"]
        figures[f"inj_minus_pick_code{code}_ps"] = (row["inj_rise"][0] - row["pick"][0]) / PS
        figures[f"inj_minus_pick_fall_code{code}_ps"] = (fall_zero + delay_fall[code]
                                                         - delay_fall[0]) / PS
    rise_widths = np.array([row["inj_rise"][1] for row in rows]) / PS
    fall_widths = np.array([row["inj_fall"][1] for row in rows]) / PS
    figures["width_rise_ps"] = float(rise_widths.mean())
    figures["width_fall_ps"] = float(fall_widths.mean())
    figures["width_min_ps"] = float(min(rise_widths.min(), fall_widths.min()))
    figures["width_max_ps"] = float(max(rise_widths.max(), fall_widths.max()))
    figures["width_difference_worst_ps"] = float(measure.worst(rise_widths - fall_widths, "abs"))
    latency_rise = [(row["pick"][0] - row["pick_at"]) / PS for row in rising]
    latency_fall = (falling[0]["pick"][0] - falling[0]["pick_at"]) / PS
    figures["pick_latency_rise_ps"] = float(np.mean(latency_rise))
    figures["pick_latency_fall_ps"] = float(latency_fall)
    figures["pick_latency_ps"] = float((np.mean(latency_rise) + latency_fall) / 2)
    figures["pick_width_ps"] = float(np.mean([row["pick"][1] for row in rows]) / PS)
    figures["inj_peak_mv"] = 1e3 * min(min(row["inj_rise"][2], row["inj_fall"][2]) for row in rows)
    figures["pick_peak_mv"] = 1e3 * min(row["pick"][2] for row in rows)
    steps = np.diff([figures[f"inj_minus_pick_code{code}_ps"] for code in CODES])
    figures["coarse_step_min_ps"] = float(steps.min())
    figures["coarse_step_max_ps"] = float(steps.max())
    return figures


def measure_table(workdir, corner):
    folder = spice.prepare(Path(workdir), corner)
    (folder / "pulses.sp").write_text(deck())
    spice.run(folder / "pulses.sp", folder)
    t, data = slimmer.read(folder / "pulses.txt")
    return table_figures(t, data, spice.corner_value(folder, "vdd"))
