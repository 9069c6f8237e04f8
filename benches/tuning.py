"""Ring frequency at chosen bands and DAC codes, and the DAC's steps at its unary carries."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

# Periods are counted from 8 to 10 ns, after the ring's frequency has settled as in the loop
# bench's ring decks.
SETTLE_NS = 8.0
STOP_NS = 10.0
ENDS = (0, 256, 511)
CARRIES = (32, 256, 480)
NODES = ("ri_p", "ri_n", "rq_p", "rq_n")


def frequency(time, vi, start):
    """Mean frequency of the rising zero crossings of vi after start, three or more of them."""
    rises = measure.crossings(time, vi, 0.0, "rise")
    rises = rises[rises >= start]
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} rising crossings after {start * 1e9:.3g} ns, need 3")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def ring_deck(band, code, stop_ns=STOP_NS):
    """The loop bench's oscillator deck, writing the ring's nodes instead of measuring them."""
    text = loop.ring_deck(band, code, stop_ns)
    if ".control" not in text:
        raise spice.SimError("the loop bench's ring deck has no .control block")
    probes = " ".join(f"v({node})" for node in NODES)
    return text.split(".control")[0] + (".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
                                        f"wrdata ring.txt {probes}\necho run_done\n.endc\n.end\n")


def ring_run(workdir, band, code, corner, stop_ns=STOP_NS):
    """Frequency of the free-running ring, and the time and node voltages of the run."""
    folder = spice.prepare(Path(workdir) / f"ring_b{band}_c{code}", corner)
    (folder / "ring.sp").write_text(ring_deck(band, code, stop_ns))
    spice.run(folder / "ring.sp", folder)
    time, signals = measure.read_wrdata(folder / "ring.txt", list(NODES))
    return frequency(time, signals["ri_p"] - signals["ri_n"], SETTLE_NS * 1e-9), time, signals


def nearest_band(middles, target):
    """The band whose code-256 frequency is nearest the target on a log scale."""
    if not middles:
        raise MeasureError("no band frequencies")
    return min(middles, key=lambda band: abs(np.log(middles[band] / target)))


def carry_steps(frequencies):
    """Step at each unary carry in LSB of its half of the DAC range.

    frequencies maps codes to frequencies of one band and must hold 0, 256, 511 and both
    codes of every carry. The LSB below code 256 is (f256 - f0) / 256 and above it
    (f511 - f256) / 255, the same split as the model's frequency table.
    """
    needed = set(ENDS) | set(CARRIES) | {code - 1 for code in CARRIES}
    missing = sorted(needed - set(frequencies))
    if missing:
        raise MeasureError(f"no frequency at codes {missing}")
    lower = (frequencies[256] - frequencies[0]) / 256
    upper = (frequencies[511] - frequencies[256]) / 255
    if lower <= 0 or upper <= 0:
        raise MeasureError("the ring does not speed up with the code")
    return {code: (frequencies[code] - frequencies[code - 1]) / (lower if code <= 256 else upper)
            for code in CARRIES}


def worst_carry(steps):
    """The carry step farthest from one LSB, sign kept."""
    if not steps:
        raise MeasureError("no carry steps")
    return steps[max(steps, key=lambda code: abs(steps[code] - 1.0))]
