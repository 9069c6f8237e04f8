"""Locked gating on the model: output excursion against the blanked count, the pace and the
ring's free-running error, at 4.8 GHz with a 48% duty forwarded clock."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_fit  # noqa: E402
import step_response  # noqa: E402

ROOT = step_response.ROOT
TARGET_GHZ = 4.8
DUTY = 0.48
CLOCK_EDGE = 40e-12
START_NS = 1.0
WINDOW_NS = (30.0, 250.0)
STOP_NS = 260.0

# lock zone register (lock_half, lock_margin, lock_probe) and pacing register (lock_period,
# pull_period), with their reset values first
CHOICES = {
    "4 pulses, pace 8": {"lock_half": 1, "lock_period": 8},
    "8 pulses, pace 8": {"lock_half": 0, "lock_period": 8},
    "4 pulses, pace 15": {"lock_half": 1, "lock_period": 15},
}
LOCK_MARGIN, LOCK_PROBE, PULL_PERIOD = 1, 3, 5
ERRORS_MHZ = (-4.5, -3.0, -1.5, 0.0, 1.5, 3.0, 4.5)


def read_params(path):
    figures = model_fit.read_figures([path])
    tables = {band: figures[f"frequency_band{band}_ghz"] for band in range(8)}
    return figures, tables


def frequency_at(table, carry_step, code):
    """The ring model's frequency of a code, as suwquad_ring_model draws it."""
    low, middle, high = table
    if code <= 256:
        lsb = (middle - low) / 256.0
        base = low + lsb * code
    else:
        lsb = (high - middle) / 255.0
        base = middle + lsb * (code - 256)
    return base + (carry_step - 1.0) * lsb * (0.5 - (code % 32) / 31.0), lsb


def nearest_setting(tables, carry_step, target):
    band = min(tables, key=lambda b: abs(math.log(frequency_at(tables[b], carry_step, 256)[0]
                                                  / target)))
    code = min(range(512), key=lambda c: abs(frequency_at(tables[band], carry_step, c)[0] - target))
    return band, code


def registers(choice, code):
    high = (choice["lock_half"] << 7) | (LOCK_MARGIN << 4) | (LOCK_PROBE << 1) | (code >> 8)
    pacing = (choice["lock_period"] << 4) | PULL_PERIOD
    return {"dac_high": f"{high:02x}", "pacing": f"{pacing:02x}"}


def run_case(binary, folder, params, forwarded_hz, settings):
    period = 1.0 / forwarded_hz
    times, _ = step_response.clock_edges(START_NS * 1e-9, (STOP_NS + 1.0) * 1e-9, period, DUTY)
    trace = step_response.run_model(binary, folder, times + CLOCK_EDGE / 2, settings, params,
                                     STOP_NS * 1e-9)
    edges = trace["ip"][:, 0]
    start, stop = (t * 1e-9 for t in WINDOW_NS)
    edges = edges[(edges >= start) & (edges <= stop)]
    spread, _ = measure.peak_to_peak_jitter(edges, 200)
    states = trace["state"]
    inside = states[(states[:, 0] >= start) & (states[:, 0] <= stop)]
    before = step_response.state_at(states, start)
    codes = {before[0]} | set(inside[:, 1].astype(int))
    locked = before[3] == 1 and np.all(inside[:, 4] == 1)
    gatings = step_response.trace_rises(trace["skip"])
    gatings = gatings[(gatings >= start) & (gatings <= stop)]
    if len(codes) != 1 or not locked or len(gatings) < 2:
        raise measure.MeasureError(f"{folder}: codes {sorted(codes)}, locked {int(locked)}, "
                                   f"{len(gatings)} gatings in the window")
    return spread * 1e12, float(np.median(np.diff(gatings))) * 1e9


def main(argv):
    parser = argparse.ArgumentParser(description="locked gating excursion on the model")
    parser.add_argument("--params", default=str(ROOT / "model" / "params_tt.txt"))
    parser.add_argument("--dir", default=str(ROOT / "build" / "gating"))
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve()

    try:
        figures, tables = read_params(args.params)
        carry = model_fit.scalar(figures, "carry_step_lsb")
        band, code = nearest_setting(tables, carry, TARGET_GHZ)
        ring_ghz, lsb_ghz = frequency_at(tables[band], carry, code)
        t0 = int(round(model_fit.scalar(figures, "t0_true")))
        preset = {"band": band, "code": code, "t0": t0, "delay": 3, "locked": 1}
        binary = step_response.build_model(folder / "build", preset)
    except (model_fit.FitError, step_response.ModelError, KeyError) as error:
        print(f"gating: {error}", file=sys.stderr)
        return 1

    # the step of the fine trim in time at the ring's crossing, from the sampler's fit
    amplitude = model_fit.scalar(figures, "amplitude_v")
    trim_step_ps = (model_fit.scalar(figures, "trim_step_v") / amplitude
                    / (2 * math.pi * ring_ghz * 1e9) * 1e12)
    print(f"gating_band = {band}")
    print(f"gating_code = {code}")
    print(f"gating_lsb_mhz = {lsb_ghz * 1e3:.4g}")
    print(f"gating_trim_step_ps = {trim_step_ps:.4g}")
    print(f"gating_lock_probe = {LOCK_PROBE}")

    status = 0
    for index, (name, choice) in enumerate(CHOICES.items()):
        spreads = []
        for number, error in enumerate(ERRORS_MHZ):
            # the ring stays at the preset code and the injection moves instead
            forwarded_hz = (ring_ghz * 1e9 - error * 1e6) / 2
            settings = {"start_deg": "8.0", "start_cycles": 0, **registers(choice, code)}
            case = folder / f"choice{index}" / f"error{number}"
            try:
                spread, pace = run_case(binary, case, args.params, forwarded_hz, settings)
            except (measure.MeasureError, step_response.ModelError) as failure:
                print(f"gating: {name}, {error:+.1f} MHz: {failure}", file=sys.stderr)
                status = 1
                spreads.append(float("nan"))
                continue
            spreads.append(spread)
            print(f"{name}, ring {error:+.1f} MHz off: {spread:.3f} ps peak to peak, gatings "
                  f"every {pace:.2f} ns")
        spreads = np.array(spreads)
        good = np.isfinite(spreads)
        if np.count_nonzero(good) >= 3:
            errors = np.array(ERRORS_MHZ)[good]
            slope = np.polyfit(np.abs(errors), spreads[good], 1)[0]
            zone = LOCK_PROBE * trim_step_ps / slope if slope > 0 else float("inf")
            print(f"{name}: {slope:.4f} ps per MHz of error, a zone of +-{zone:.2f} MHz at "
                  f"lock_probe {LOCK_PROBE}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
