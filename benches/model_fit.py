"""Parameter file of the real-number model at one corner, from the block benches' figures."""

import argparse
import math
import re
import sys
from pathlib import Path

FREQUENCIES = {"4g8": 4800, "3g2": 3200}
EDGES = ("rise", "fall")
CODES = 8
BANDS = 8

# timing that no block bench reports yet; each enters the file under a comment that says so
NOMINAL = {
    "rx_delay_ps": 30.0,
    "div2_delay_ps": 15.0,
    "buffer_delay_ps": 62.0,
    "duty_step_ps": 1.00,
    "skew_step_ps": 0.43,
    "detector_tau_ps": 1000.0,
    "comparator_offset_v": 0.0,
    **{f"detector_offset_mode{mode}_chop{chop}_pct": 0.0 for mode in range(6) for chop in range(2)},
    "comparator_decision_ps": 30.0,
    "noise_v": 1.0e-3,
}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$")


class FitError(Exception):
    pass


def read_figures(paths):
    """Every `name = value ...` line of the given bench outputs; other lines are ignored."""
    figures = {}
    for path in paths:
        text = Path(path).read_text()
        for line in text.splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                continue
            name, rest = match.groups()
            try:
                values = [float(word) for word in rest.split()]
            except ValueError:
                raise FitError(f"{path}: {name} = {rest!r} is not a list of numbers") from None
            if not values or not all(math.isfinite(value) for value in values):
                raise FitError(f"{path}: {name} has no finite value")
            if name in figures and figures[name] != values:
                raise FitError(f"{name} is given twice with different values")
            figures[name] = values
    return figures


def scalar(figures, name):
    if name not in figures:
        raise FitError(f"missing figure {name}")
    if len(figures[name]) != 1:
        raise FitError(f"{name} has {len(figures[name])} values, expected 1")
    return figures[name][0]


def response(path):
    """Sorted pulse positions and phase shifts of one prc_table.txt, both in degrees.

    Positions are taken after the rising I crossing and wrapped into one cycle.
    """
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split()[:2] != ["position_deg", "shift_deg"]:
        raise FitError(f"{path}: no position_deg shift_deg header")
    points = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise FitError(f"{path}: line {number} is not a row of numbers") from None
        if len(values) < 2 or not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}: line {number} needs a position and a shift")
        points.append((values[0] % 360.0, values[1]))
    if len(points) < 4:
        raise FitError(f"{path}: {len(points)} points, the response needs 4 or more")
    points.sort()
    positions = [point[0] for point in points]
    if any(b - a < 1e-6 for a, b in zip(positions, positions[1:])):
        raise FitError(f"{path}: two points share a position")
    return positions, [point[1] for point in points]


def fit(figures, prc_dir, frequency):
    if frequency not in FREQUENCIES:
        raise FitError(f"frequency {frequency} is not one of {', '.join(FREQUENCIES)}")
    mhz = FREQUENCIES[frequency]
    params = {}

    # ring, bank and DAC
    for band in range(BANDS):
        table = [scalar(figures, f"band{band}_{end}_ghz") for end in ("low", "mid", "high")]
        if not 0 < table[0] < table[1] < table[2]:
            raise FitError(f"band {band} does not rise with the code: {table}")
        params[f"frequency_band{band}_ghz"] = table
    params["carry_step_lsb"] = [scalar(figures, "dac_carry_step_lsb")]
    for edge in EDGES:
        positions, shifts = response(Path(prc_dir) / f"{frequency}_{edge}" / "prc_table.txt")
        params[f"response_{edge}_position_deg"] = positions
        params[f"response_{edge}_shift_deg"] = shifts

    # slimmer, pulse centres after the pick
    widths = [scalar(figures, f"width_{edge}_ps") for edge in EDGES]
    params["pulse_width_ps"] = [sum(widths) / 2]
    params["pick_latency_ps"] = [scalar(figures, "pick_latency_ps")]
    params["injection_rise_ps"] = [scalar(figures, f"inj_minus_pick_code{code}_ps")
                                   for code in range(CODES)]
    params["injection_fall_ps"] = [scalar(figures, f"inj_minus_pick_fall_code{code}_ps")
                                   for code in range(CODES)]

    # sampler, zero after the pick and the ring's slope at the crossing
    # The bench's zero is taken from the pick's centre and the model decides that long after
    # the pick's rising edge, so half the model's pulse is added.
    zeros = [scalar(figures, f"sampler_zero_{edge}_ps") for edge in EDGES]
    params["decision_ps"] = [sum(zeros) / 2 + params["pulse_width_ps"][0] / 2]
    mv_per_deg = scalar(figures, "sampler_mv_per_deg")
    if mv_per_deg <= 0:
        raise FitError("sampler_mv_per_deg must be positive")
    params["amplitude_v"] = [mv_per_deg * 1e-3 * 180.0 / math.pi]
    step = scalar(figures, "sampler_trim_step_mv")
    if step <= 0:
        raise FitError("sampler_trim_step_mv must be positive")
    params["trim_step_v"] = [step * 1e-3]
    params["t0_true"] = [scalar(figures, "sampler_t0_true")]
    return params


def write(path, params, corner, frequency, command=None):
    lines = [f"# generated by {command}"] if command else []
    lines.append(f"# suwquad model at {corner}, phase responses at {FREQUENCIES[frequency]} MHz")
    lines += [f"{name} = " + " ".join(f"{value:.9g}" for value in values)
              for name, values in params.items()]
    lines.append("# nominal, not from a block run")
    lines += [f"{name} = {value:.9g}" for name, value in NOMINAL.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", nargs="+", required=True,
                        help="outputs of the blocks bench")
    parser.add_argument("--prc-dir", required=True,
                        help="run folder of the phase-response bench, with FREQ_EDGE/prc_table.txt")
    parser.add_argument("--frequency", choices=sorted(FREQUENCIES), default="4g8")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", help="the command named on the file's first line")
    args = parser.parse_args(argv)
    try:
        params = fit(read_figures(args.figures), args.prc_dir, args.frequency)
    except (FitError, OSError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    write(args.out, params, args.corner, args.frequency, args.command)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
