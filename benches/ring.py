"""Ring tuning: every band at both ends of the DAC, coverage and band overlap, the supply steps
and the mismatched starts."""

import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring_start  # noqa: E402
import ringdeck  # noqa: E402
import spice  # noqa: E402


def overlaps(bands):
    """Overlap of each band with the next slower one, as a share of the slower band's span.

    bands maps the band number to (frequency at code 0, frequency at code 511); band 0 is the
    fastest.
    """
    if sorted(bands) != list(range(len(bands))) or len(bands) < 2:
        raise ValueError(f"bands must be numbered from 0 without gaps, got {sorted(bands)}")
    shares = {}
    for band in range(len(bands) - 1):
        fast_low, fast_high = bands[band]
        slow_low, slow_high = bands[band + 1]
        if not (slow_low < slow_high and fast_low < fast_high):
            raise ValueError(f"band {band} or {band + 1} does not rise with the code")
        shares[band] = 100.0 * (slow_high - fast_low) / (slow_high - slow_low)
    return shares


SUPPLY_TARGET_HZ = 4.8e9
SUPPLY_STEP_MV = 10.0


def supply_setting(bands, target=SUPPLY_TARGET_HZ):
    """The band and code that reach the target, on a line between the band's two ends.

    Of the bands that reach it, the one where it sits nearest the middle of the code range is
    taken, as the calibration's band search would; the code is only a first guess, since a band's
    tuning bends. Raises ValueError if no band reaches it.
    """
    best = None
    for band, (low, high) in bands.items():
        if not low <= target <= high:
            continue
        code = int(round(511 * (target - low) / (high - low)))
        if best is None or abs(code - 255.5) < abs(best[1] - 255.5):
            best = (band, code)
    if best is None:
        raise ValueError(f"no band reaches {target / 1e9:.3g} GHz")
    return best


def supply_shifts(nominal_hz, plus_hz, minus_hz):
    """Frequency moves for the supply's step up and down, and the larger of the two, in MHz."""
    plus = (plus_hz - nominal_hz) / 1e6
    minus = (minus_hz - nominal_hz) / 1e6
    return plus, minus, max(abs(plus), abs(minus))


def start_setting(ring, name, target, bands=None):
    """The settled run at the setting nearest the target, for the start runs there.

    With the band table at hand, the band is taken from it as for the supply steps, which saves
    the walk over the bands' mid-scale runs.
    """
    band = supply_setting(bands, target)[0] if bands else None
    band, code, _ = ringdeck.nearest_setting(ring, target, band=band)
    return ring_start.Setting(name, ring.run(band, code), target)


def print_cost():
    for line in spice.core_minutes_lines():
        print(line)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_core_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


def main(argv):
    parser = argparse.ArgumentParser(description="ring tuning curves")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="write a PNG of the tuning ranges")
    parser.add_argument("--kept", help="read the settled runs of a kept bench folder instead of "
                        "simulating (for the plot)")
    parser.add_argument("--run", help="the run, named in the plot's title")
    parser.add_argument("--start-seeds", type=int, default=len(ring_start.SEEDS),
                        help="mismatch seeds 1 to N of the ring's start at each setting")
    parser.add_argument("--jobs", type=int, default=1, help="start runs at once")
    parser.add_argument("--start-only", action="store_true",
                        help="only the mismatched start, without the band table and supply steps")
    args = parser.parse_args(argv)
    if args.start_seeds < 1 or args.jobs < 1:
        parser.error("--start-seeds and --jobs must be at least 1")
    if args.start_only and (args.kept or args.plot):
        parser.error("--start-only reads no kept folder and draws no tuning plot")
    workdir = Path(args.dir or spice.ROOT / "build" / "ring" / args.corner).resolve()
    seeds = tuple(range(1, args.start_seeds + 1))

    ring = ringdeck.Ring(workdir, args.corner)
    if args.start_only:
        try:
            settings = [start_setting(ring, name, target)
                        for name, target in ring_start.TARGETS.items()]
            ring_start.run_starts(workdir, args.corner, settings, seeds, args.jobs)
            lines = ring_start.figure_lines(settings, seeds)
        except (spice.SimError, measure.MeasureError, ValueError) as error:
            print(f"ring: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        print(f"ring_runs = {sum(run.runs for run in ring.done.values())}")
        print_cost()
        return 0

    try:
        # every band at one end of the DAC, then at the other, so each run starts from the same
        # code in the band before
        if args.kept:
            ends = {(band, code): ringdeck.read_settled(args.kept, band, code)
                    for code in (0, 511) for band in range(8)}
        else:
            ends = {(band, code): ring.frequency(band, code) for code in (0, 511) for band in range(8)}
        bands = {band: (ends[(band, 0)], ends[(band, 511)]) for band in range(8)}
        shares = overlaps(bands)
        # The free-running frequency at the setting nearest 4.8 GHz, with the supply stepped up
        # and down from the nominal run's settled state (design review R28).
        supply = None
        supply_runs = 0
        if not args.kept:
            band, _ = supply_setting(bands)
            band, code, _ = ringdeck.nearest_setting(ring, SUPPLY_TARGET_HZ, band=band)
            nominal = ring.run(band, code)
            moved = {}
            for sign, name in ((1, "plus"), (-1, "minus")):
                shifted = ringdeck.Ring(workdir / f"supply_{name}", args.corner,
                                        supply_mv=sign * SUPPLY_STEP_MV, start_from=[nominal])
                moved[name] = shifted.run(band, code).f_hz
                supply_runs += sum(run.runs for run in shifted.done.values())
            supply = (band, code, nominal.f_hz, *supply_shifts(nominal.f_hz, moved["plus"],
                                                                moved["minus"]))

            # mismatched starts at the supply setting and the one nearest 3.2 GHz
            settings = [ring_start.Setting("4p8", nominal, SUPPLY_TARGET_HZ),
                        start_setting(ring, "3p2", ring_start.TARGETS["3p2"], bands)]
            ring_start.run_starts(workdir, args.corner, settings, seeds, args.jobs)
            start_lines = ring_start.figure_lines(settings, seeds)
    except (spice.SimError, measure.MeasureError, ValueError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1

    for band, (low, high) in bands.items():
        print(f"band{band}_low_ghz = {low / 1e9:.4f}")
        print(f"band{band}_high_ghz = {high / 1e9:.4f}")
        print(f"dac_span_band{band} = {high / low:.4f}")
    for band, share in shares.items():
        print(f"overlap_band{band}_pct = {share:.2f}")
    if supply is not None:
        band, code, nominal_hz, plus, minus, worst = supply
        print(f"supply_band = {band}")
        print(f"supply_code = {code}")
        print(f"supply_nominal_ghz = {nominal_hz / 1e9:.4f}")
        print(f"supply_plus_{SUPPLY_STEP_MV:g}mv_mhz = {plus:+.2f}")
        print(f"supply_minus_{SUPPLY_STEP_MV:g}mv_mhz = {minus:+.2f}")
        print(f"supply_sensitivity_mhz = {worst:.2f}")
    if not args.kept:
        print("\n".join(start_lines))
        print(f"ring_runs = {sum(run.runs for run in ring.done.values()) + supply_runs}")
        print_cost()
    print(f"f_low_ghz = {bands[7][0] / 1e9:.4f}")
    print(f"f_high_ghz = {bands[0][1] / 1e9:.4f}")
    print(f"overlap_min_pct = {min(shares.values()):.2f}")

    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
        for band, (low, high) in bands.items():
            axes.plot([0, 511], [low / 1e9, high / 1e9], marker="o", label=f"band {band}")
        axes.axhspan(3.2, 4.8, color="0.9")
        axes.set_xlabel("DAC code")
        axes.set_ylabel("frequency (GHz)")
        title = f"ring tuning, {args.corner}, schematic"
        axes.set_title(f"{title}, {args.run}" if args.run else title, fontsize=8 if args.run else 10)
        axes.legend(fontsize=6, ncol=2)
        figure.tight_layout()
        figure.savefig(args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
