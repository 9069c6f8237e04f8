"""Phase against time of a lock transient, as a small PNG."""

import numpy as np


def plot_lock(path, times, phase, final, lock_time, tolerance=5.0, start=0.0):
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
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return path
