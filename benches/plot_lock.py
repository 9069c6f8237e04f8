"""Phase against time of a lock transient, as a small PNG."""

import argparse
import sys
from pathlib import Path

import numpy as np


def plot_lock(path, times, phase, final, lock_time, tolerance=5.0, start=0.0, title=None):
    """Write the phase (degrees) against time (s) with the lock band and the lock time marked.

    lock_time is absolute, and its label counts from start.
    """
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3), dpi=100)
    nanoseconds = np.asarray(times) * 1e9
    axes.plot(nanoseconds, phase, lw=1, color="tab:blue")
    axes.axhspan(final - tolerance, final + tolerance, color="tab:green", alpha=0.2,
                 label=f"final +-{tolerance:g} deg")
    axes.axvline(lock_time * 1e9, color="tab:red", lw=1, label=f"lock {(lock_time - start) * 1e9:.1f} ns")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("phase (deg)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    if title:
        axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return path


def main(argv):
    """The lock transient of a kept loop bench folder, up to its phase step."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import loop
    import measure
    import spice
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("folder", help="loop bench folder, holding loop/loop.txt")
    parser.add_argument("--plot", required=True)
    parser.add_argument("--phase-step-ns", type=float, default=loop.PHASE_STEP_NS)
    parser.add_argument("--run", help="the run, named in the title")
    args = parser.parse_args(argv)
    run_dir = Path(args.folder) / "loop"
    try:
        vdd = spice.corner_value(run_dir, "vdd")
        corner = loop.kept_corner(run_dir)
        figures, (times, phase, final, settled) = loop.evaluate(run_dir / "loop.txt", vdd,
                                                                end=args.phase_step_ns * 1e-9)
    except (spice.SimError, measure.MeasureError, OSError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    title = f"output phase against the forwarded clock, {corner}, schematic"
    plot_lock(args.plot, times, phase, final, settled, title=f"{title}\n{args.run}" if args.run else title)
    print(f"lock_ns = {figures['lock_ns']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
