"""The free-running ring with its loads, and its runs from a settled state."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import measure
import spice

STEP_PS = 2.5
NODES = ("ri_p", "ri_n", "rq_p", "rq_n")
SUPPLIES = ("vv", "xring.vr")

# The first run of a bench starts from the preset below and runs until the ring's supply (300 fF
# on vr, about 0.9 ns) and the buffers' self bias (2 fF into 0.9 Mohm, 1.8 ns) have settled.
# Every later run starts from the whole node state that an earlier run ended in.
BOOT_NS = 5.0
CYCLES = 4
# the sampler's replay takes 1.1 ns from 0.4 ns before a rising crossing
WAVE_NS = 1.6
RUNS = 4
# Frequency change between the two halves of a run's cycles that counts as settled, 0.02 LSB at
# 4.8 GHz (single cycles scatter by about 1e-5). A run whose change is larger but within TAIL is
# the last of the settling, and its frequency is extrapolated from its own cycles.
DRIFT = 2e-5
TAIL = 4e-4

# where a stop falls between two points of the step grid, tried in turn
STOP_FRACTIONS = (0.5, 0.3, 0.8)

PRESET_NODES = (".ic v(ri_p)=0 v(ri_n)=0.45 v(rq_p)=0.45 v(rq_n)=0 v(en)={vdd} v(xring.en_b)=0 "
                "v(xring.l_x)=0")
PRESET_SUPPLY_V = 0.46


def preset(vv=PRESET_SUPPLY_V, vr=PRESET_SUPPLY_V):
    """The ring's preset, with its two supplies at the given levels."""
    return f"{PRESET_NODES}\n.ic v(vv)={vv:.6g} v(xring.vr)={vr:.6g}"


PRESET = preset()

IDLE_INJECTION = """vinj inj 0 0
vinjb injb 0 {vdd}
* one release pulse sets the latch; a periodic source here ends the run on a tiny step
vrel rel 0 pwl(0 0 5p 0 10p {vdd} 30p {vdd} 35p 0)
vrelb relb 0 pwl(0 {vdd} 5p {vdd} 10p 0 30p 0 35p {vdd})"""


def code_lines(code):
    """Thermometer MSBs and binary LSBs of a 9-bit code, as the logic decodes them."""
    unary = [1 if (code >> 5) > i else 0 for i in range(15)]
    binary = [(code >> i) & 1 for i in range(5)]
    return unary, binary


@dataclass(frozen=True)
class Cells:
    """Subcircuits added to a deck, and the cells its ring and bank instances take."""
    text: str = ""
    ring: str = "ring"
    bank: str = "bank"


BUFFERS = """xbuf_i ri_p ri_n ip in en 0 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd vdd 0 buffer
xbuf_q rq_p rq_n qp qn en 0 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd vdd 0 buffer"""


def netlist(band, code, injection=IDLE_INJECTION, supply_mv=0.0, cells=Cells(), outputs=BUFFERS):
    """Ring, bank, DAC and bias at one setting, loaded by both buffers, the sampler and a divider.

    supply_mv moves the analog supply; the band and code levels stay at the corner's vdd, as the
    logic on its own supply drives them. cells puts other ring and bank cells in place, such as
    mismatched copies, and outputs the buffers with their codes.
    """
    unary, binary = code_lines(code)
    supply = f"{{vdd{supply_mv / 1000:+g}}}" if supply_mv else "{vdd}"
    sources = [f"vbt{i} bt{i} 0 {{vdd*{1 if band > i else 0}}}" for i in range(7)]
    sources += [f"vu{i} du{i} 0 {{vdd*{bit}}}" for i, bit in enumerate(unary)]
    sources += [f"vb{i} db{i} 0 {{vdd*{bit}}}" for i, bit in enumerate(binary)]
    dac_nodes = " ".join([f"du{i}" for i in range(15)] + [f"db{i}" for i in range(5)])
    band_nodes = " ".join(f"bt{i}" for i in range(7))
    added = cells.text.rstrip("\n") + "\n" if cells.text else ""
    return f""".include header.spice
.include cells.spice
vdd vdd 0 {supply}
vrun run 0 {{vdd}}
{added}{injection}
xring inj injb rel relb bt2 run ri_p ri_n rq_p rq_n vv en vdd 0 {cells.ring}
xbank ri_p ri_n rq_p rq_n {band_nodes} vdd 0 {cells.bank}
xdac vv en vbp {dac_nodes} vdd 0 dac
xbias vv en vbp vdd 0 bias
{outputs}
xsampler ri_p ri_n rq_p rq_n 0 0 0 0 0 0 0 0 vdd bb qpol vdd 0 sampler
xdiv ip 0 vdd c0 c0n vdd 0 div2
cip ip 0 10f
cin in 0 10f
cqp qp 0 10f
cqn qn 0 10f
{chr(10).join(sources)}
"""


def stop_time(stop_s, step_ps=STEP_PS, fraction=0.5):
    """A stop off the step grid, since one on it can end in a step of 1e-24 s."""
    step = step_ps * 1e-12
    return (math.floor(stop_s / step) + fraction) * step


def start_lines(state, supplies=None):
    """.ic lines of a whole node state, or the preset when there is none.

    supplies, as (vv, vr), moves the preset's supplies.
    """
    if state is None:
        return PRESET if supplies is None else preset(*supplies)
    return "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(state.items()))


def deck(title, body, stop_s, state=None, probes=NODES + SUPPLIES, step_ps=STEP_PS,
         supplies=None, final_state=True):
    """A deck of one run that writes its probes and, unless final_state is false, its final node
    state.

    stop_s is used as it is given; stop_time() takes it off the step grid. step_ps is also the
    largest step, since ngspice takes the smaller of the print step and a fiftieth of the run.

    From the preset the run starts with uic, its supplies moved by supplies (vv, vr) if given.
    From a whole node state it starts from the operating point with every node held at that
    state, so that the devices' internal nodes agree with it; with uic they would start at zero
    and pull the supply down for several cycles.
    """
    uic = " uic" if state is None else ""
    vectors = " ".join(f"v({node})" for node in probes)
    write = "set filetype=binary\nwrite state.raw\n" if final_state else ""
    return f"""{title}
{body}
{start_lines(state, supplies)}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step_ps}p {stop_s:.6e}{uic}
wrdata ring.txt {vectors}
{write}echo run_done
.endc
.end
"""


def ring_deck(band, code, stop_ns=11.0):
    """One run from the preset with a .tran card, for benches that add their own analysis."""
    vectors = " ".join(f"v({node})" for node in NODES + SUPPLIES)
    return f"""ring frequency at band {band} code {code}
{netlist(band, code)}
{PRESET}
.option method=trap
.tran {STEP_PS}p {stop_ns}n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.txt {vectors}
echo run_done
.endc
.end
"""


def ended_at_stop(log, stop_s, step_ps=STEP_PS):
    """Whether a run failed on a vanishing step within a step of its stop time."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    match = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", text)
    return bool(match) and abs(float(match.group(1)) - stop_s) < step_ps * 1e-12


def run_to_stop(folder, name, stop_s, write, step_ps=STEP_PS):
    """Write a deck with write(stop) and run it, its stop taken off the step grid.

    Some runs end on a vanishing step exactly at their stop time, though every point before it
    was computed. Such a run is made again with its stop at another place between two grid
    points; a failure anywhere else stands.
    """
    folder = Path(folder)
    for retry, fraction in enumerate(STOP_FRACTIONS):
        stop = stop_time(stop_s, step_ps, fraction)
        (folder / f"{name}.sp").write_text(write(stop))
        try:
            return spice.run(folder / f"{name}.sp", folder)
        except spice.SimError:
            last = retry == len(STOP_FRACTIONS) - 1
            if last or not ended_at_stop(folder / f"{name}.log", stop, step_ps):
                raise


def run_at_smaller_steps(folder, name, stop_s, write, step_ps):
    """run_to_stop with write(stop, step), and again at a half and a third of the step while
    ngspice gives up.

    Some mismatched draws stop on a vanishing step in the release latch at a ring run's usual
    step. Most run through at half of it; one trim draw at ff (seed 4 at 3.2 GHz) also stops at
    half and needs a third. Returns the step of the run that ended.
    """
    steps = [step_ps] + [max(step_ps // divisor, 1) for divisor in (2, 3)]
    for index, step in enumerate(steps):
        try:
            run_to_stop(folder, name, stop_s, lambda stop: write(stop, step), step)
            return step
        except spice.SimError:
            if index == len(steps) - 1:
                raise


def read_state(path, required=SUPPLIES + ("ri_p", "ri_n")):
    """Node voltages at the last point of a binary raw file, device-internal nodes left out."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasureError(f"{path}: not a binary raw file")
    head = data[:marker].decode(errors="replace")
    variables = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not variables or not points or "Variables:\n" not in head:
        raise measure.MeasureError(f"{path}: no variable or point count")
    count, rows = int(variables.group(1)), int(points.group(1))
    listed = head.split("Variables:\n")[-1].strip().splitlines()
    if len(listed) != count or rows < 1:
        raise measure.MeasureError(f"{path}: {len(listed)} variables listed against {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * rows:
        raise measure.MeasureError(f"{path}: truncated values")
    last = np.frombuffer(body, dtype="<f8", count=count, offset=8 * count * (rows - 1))
    state = {}
    for line, value in zip(listed, last):
        words = line.split()
        if len(words) < 3:
            raise measure.MeasureError(f"{path}: bad variable line {line!r}")
        name, kind = words[1], words[2]
        if kind == "voltage" and "#" not in name and name.startswith("v("):
            state[name[2:-1]] = float(value)
    missing = [node for node in required if node not in state]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}")
    if not all(np.isfinite(list(state.values()))):
        raise measure.MeasureError(f"{path}: nan or inf in the final state")
    return state


def cycles(time, vi, values):
    """Whole cycles between rising crossings of vi: end times, periods and the mean of each value.

    values maps names to traces on the same time points.
    """
    rises = measure.crossings(time, vi, 0.0, "rise")
    ends, periods, means = [], [], {name: [] for name in values}
    for start, end in zip(rises[:-1], rises[1:]):
        inside = (time > start) & (time < end)
        grid = np.concatenate([[start], time[inside], [end]])
        for name, trace in values.items():
            means[name].append(np.trapezoid(np.interp(grid, time, trace), grid) / (end - start))
        ends.append(end)
        periods.append(end - start)
    return np.array(ends), np.array(periods), {name: np.array(v) for name, v in means.items()}


def extrapolate(series):
    """Settled value of a series that approaches it geometrically (Aitken's delta squared).

    The series is cut into three equal windows of whole cycles, and their means are extrapolated.
    A series that is flat, or does not shrink geometrically, gives its last window's mean.
    """
    series = np.asarray(series, dtype=float)
    size = len(series) // 3
    if size < 1:
        raise measure.MeasureError(f"{len(series)} cycles, an extrapolation needs three")
    first, second, third = (series[len(series) - (3 - k) * size:len(series) - (2 - k) * size].mean()
                            for k in range(3))
    near, far = third - second, second - first
    if far == 0 or near == 0 or near / far <= 0 or near / far >= 0.95:
        return float(third)
    return float(third - near * near / (near - far))


def read_settled(folder, band, code):
    """Settled frequency of a setting that a kept bench folder ran."""
    path = Path(folder) / f"ring_b{band}_c{code}" / "settled.txt"
    if not path.is_file():
        raise spice.SimError(f"{path}: no such file")
    found = spice.figures(path.read_text(errors="replace"))
    if found.get("f_hz", 0.0) <= 0:
        raise spice.SimError(f"{path}: no frequency")
    return found["f_hz"]


@dataclass
class Settled:
    band: int
    code: int
    f_hz: float
    vv: float
    vr: float
    state: dict = field(repr=False)
    time: np.ndarray = field(repr=False)
    signals: dict = field(repr=False)
    runs: int = 1
    drift: float = 0.0


class Ring:
    """Runs of the free-running ring at one corner, every setting run once.

    The first setting starts from the preset and runs BOOT_NS. Every other setting starts from the
    final state of the nearest setting run so far, with its supplies moved to where that run's
    supplies were heading, and runs a few cycles. A run is repeated from its own final state until
    its frequency drifts by less than TAIL over its cycles, or DRIFT for a strict run.
    """

    def __init__(self, workdir, corner=None, supply_mv=0.0, start_from=None):
        self.workdir = Path(workdir)
        self.corner = corner
        self.supply_mv = supply_mv
        # runs of another Ring (at another supply) that the first run here may start from
        self.start_from = list(start_from or [])
        self.done = {}

    def nearest(self, band, code):
        """The run to start from: the same code in the nearest band, else the nearest code.

        The supply settles mostly with the DAC's current, which follows the code, while a band
        step moves it by well under a millivolt.
        """
        runs = list(self.done.values()) or self.start_from
        if not runs:
            return None
        return min(runs,
                   key=lambda run: abs(run.code - code) + 8 * abs(run.band - band))

    def predicted(self, band, code):
        """Supplies at a setting, on a line through the runs of its band or else of every band.

        Returns None where fewer than two codes are known.
        """
        for runs in ([run for run in self.done.values() if run.band == band], list(self.done.values())):
            codes = np.array([run.code for run in runs], dtype=float)
            if len(set(codes)) < 2:
                continue
            return {name: float(np.polyval(np.polyfit(codes, [getattr(run, attr) for run in runs], 1),
                                           code))
                    for name, attr in (("vv", "vv"), ("xring.vr", "vr"))}
        return None

    def simulate(self, folder, band, code, stop_s, state):
        folder = spice.prepare(folder, self.corner)
        title = f"ring at band {band} code {code}"
        if self.supply_mv:
            title += f", supply {self.supply_mv:+g} mV"
        run_to_stop(folder, "ring", stop_s, lambda stop: deck(
            title, netlist(band, code, supply_mv=self.supply_mv), stop, state))
        time, signals = measure.read_wrdata(folder / "ring.txt", list(NODES + SUPPLIES))
        final = read_state(folder / "state.raw")
        (folder / "state.raw").unlink()
        return time, signals, final

    def run(self, band, code, strict=False, wave=False):
        """Settled frequency and supplies at a setting, with the nodes of its last run.

        A strict run must drift by at most DRIFT, for benches that continue the ring from its
        final state; otherwise a run within TAIL gives its extrapolated frequency. A wave is a run
        of at least WAVE_NS, for the sampler's replay.
        """
        limit = DRIFT if strict else TAIL
        shortest = WAVE_NS * 1e-9 if wave else 0.0
        known = self.done.get((band, code))
        if known is not None and known.drift <= limit and known.time[-1] >= 0.99 * shortest:
            return known
        if known is not None:
            start, state, stop, first = known, dict(known.state), known.time[-1], known.runs
        else:
            start, state, stop, first = self.first_run(band, code)
        stop = max(stop, shortest)
        for attempt in range(first, first + RUNS):
            folder = self.workdir / f"ring_b{band}_c{code}" / f"run{attempt}"
            time, signals, final = self.simulate(folder, band, code, stop, state)
            vi = signals["ri_p"] - signals["ri_n"]
            ends, periods, means = cycles(time, vi, {name: signals[name] for name in SUPPLIES})
            if len(periods) < 3:
                stop *= 2
                state = final
                continue
            half = len(periods) // 2
            drift = abs(periods[:half].mean() / periods[-half:].mean() - 1.0)
            if (start is not None or attempt > 0) and drift <= limit:
                measured = float(len(periods) / (ends[-1] - ends[0] + periods[0]))
                if drift > DRIFT:
                    # the last of the settling, extrapolated from the cycles' own frequencies
                    measured = extrapolate(1.0 / periods)
                result = Settled(band, code, measured, float(means["vv"][-1]),
                                 float(means["xring.vr"][-1]), final, time, signals,
                                 attempt + 1, drift)
                self.done[(band, code)] = result
                (folder.parent / "settled.txt").write_text(
                    f"f_hz = {result.f_hz:.9g}\nvv = {result.vv:.6g}\nvr = {result.vr:.6g}\n"
                    f"runs = {result.runs}\ndrift = {drift:.3g}\n")
                return result
            # continue from the final state, its supplies moved to their extrapolated level
            state = dict(final)
            for name in SUPPLIES:
                state[name] += extrapolate(means[name][-9:]) - means[name][-1]
            stop = max(1.15 * (CYCLES + 1) * periods.mean(), shortest)
        raise spice.SimError(f"ring at band {band} code {code} did not settle in {RUNS} runs "
                             f"(last drift {drift:.2e} against {limit:.1e})")

    def first_run(self, band, code):
        """Start state and length of a setting's first run."""
        start = self.nearest(band, code)
        if start is None:
            return None, None, BOOT_NS * 1e-9, 0
        state = dict(start.state)
        # a band is about 19% and the whole DAC about 30% away in frequency
        guess = start.f_hz * 1.19 ** (start.band - band) * (1 + 0.3 * (code - start.code) / 511)
        supplies = self.predicted(band, code)
        if supplies is not None:
            for name, value in supplies.items():
                state[name] += value - (start.vv if name == "vv" else start.vr)
        return start, state, 1.15 * (CYCLES + 1) / guess, 0

    def frequency(self, band, code):
        return self.run(band, code).f_hz


def nearest_setting(ring, target, tries=4, start_band=3, band=None):
    """The band whose mid-scale frequency is nearest the target, then the code nearest it.

    Band frequency falls with the band number, so the search walks from start_band; a band given
    skips the walk. The code is found by secant steps from a 30% span over the full scale.
    Returns the band, the code and the mid-scale frequency of every band visited.
    """
    mids = {}
    if band is None:
        band = start_band
        while True:
            mids[band] = ring.frequency(band, 256)
            neighbour = band + (1 if mids[band] > target else -1)
            if not 0 <= neighbour <= 7 or neighbour in mids:
                break
            mids[neighbour] = ring.frequency(neighbour, 256)
            if (mids[neighbour] > target) != (mids[band] > target):
                break
            band = neighbour
        band = min(mids, key=lambda b: abs(math.log(mids[b] / target)))
    else:
        mids[band] = ring.frequency(band, 256)

    known = {256: mids[band]}
    code = int(round(256 + (target / mids[band] - 1) / 0.3 * 511))
    for _ in range(tries):
        code = min(max(code, 0), 511)
        if code in known:
            break
        known[code] = ring.frequency(band, code)
        (c1, f1), (c2, f2) = sorted(known.items(), key=lambda item: abs(item[1] - target))[:2]
        if f1 == f2:
            break
        code = int(round(c1 + (target - f1) * (c2 - c1) / (f2 - f1)))
    code = min(known, key=lambda c: abs(known[c] - target))
    return band, code, mids
