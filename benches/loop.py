"""Closed loop on transistors: ring band and code, preset logic, lock from a phase error."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_fit  # noqa: E402
import ringdeck  # noqa: E402
import spice  # noqa: E402
import step_response  # noqa: E402

ROOT = spice.ROOT
TARGET_HZ = 4.8e9
FORWARDED_HZ = TARGET_HZ / 2

def rtl_sources(makefile=ROOT / "rtl" / "rtl.mk"):
    """The logic's sources in the order rtl.mk gives them."""
    text = Path(makefile).read_text().replace("\\\n", " ")
    match = re.search(r"^RTL_SOURCES\s*:=\s*\$\(addprefix\s+\$\(RTL_ROOT\)/rtl/,([^)]*)\)", text, re.M)
    if not match:
        raise spice.SimError(f"{makefile}: no RTL_SOURCES")
    return [ROOT / "rtl" / name for name in match.group(1).split()]


def build_logic(workdir, band, code, t0, delay, control=0b1011, locked=False, name="logic"):
    """The d_cosim library with the preset codes as reset values, and the locked state with
    locked set."""
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".so").unlink(missing_ok=True)
    sources = [str(path) for path in rtl_sources()]
    args = ["ngspice", "vlnggen", "--", "--top-module", "suwquad_cosim",
            f"-GCONTROL_RESET={control}", f"-GBAND_RESET={band}", f"-GCODE_RESET={code}",
            f"-GT0_RESET={t0}", f"-GDELAY_RESET={delay}"]
    if locked:
        args.append("-GLOCKED_RESET=1")
    args += sources
    with open(folder / "vlnggen.log", "w") as log:
        subprocess.run(args, cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=False)
    library = folder / ".so"
    if not library.exists():
        raise spice.SimError(f"logic build failed; see {folder / 'vlnggen.log'}")
    target = folder / "suwquad_logic.so"
    library.replace(target)
    return target


def logic_glue(library):
    """benches/logic.sp with its library path set to this run's library."""
    text = (ROOT / "benches" / "logic.sp").read_text()
    lines = [line for line in text.splitlines() if not line.startswith(".include")]
    return f'.param logic_lib="{library}"\n' + "\n".join(lines) + "\n"


def subckt_ports(path, name):
    """Port names of a .subckt line, continuation lines joined."""
    lines, found = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not found and words[:2] == [".subckt", name]:
            found = True
            lines += words[2:]
        elif found and line.startswith("+"):
            lines += words[1:]
        elif found:
            break
    if not found:
        raise spice.SimError(f"{path}: no .subckt {name}")
    return [word for word in lines if "=" not in word]


# logic inputs that the loop run holds low: standby and the register port
HELD_LOW = ("standby", "reg_we", "reg_addr", "reg_wdata")


def instance_nodes(ports):
    """Top-level node for each port: the same name, ground for vss and the held-low inputs."""
    return " ".join("0" if port == "vss" or port.startswith(HELD_LOW) else port for port in ports)


# forwarded clock levels and edge time
CLOCK_LOW, CLOCK_HIGH, CLOCK_EDGE = 0.275, 0.425, 40e-12

# Lock is judged up to the phase step, with the code held over its last 20 ns. The slowest lock
# at a sign-off corner takes 18 ns (ss, after a coarse delay step at 16.5 ns), so the step at
# 45 ns leaves that hold and a level before the step. The period change of 0.2% (9.6 MHz at the ring) stays under half of
# what the ring holds while pull-in gating blanks every other group of pulses. A level is the
# mean over WINDOW_CYCLES forwarded cycles, two gating periods of pull-in, and the run ends when
# the static phase after the frequency step has settled and been averaged.
PHASE_STEP_NS = 45.0
FREQUENCY_STEP_NS = 60.0
STOP_NS = 85.0
PHASE_STEP_SHARE = 1.0 / 16.0
PERIOD_CHANGE = -0.002
WINDOW_CYCLES = 16
ALIGN_RUNS = 3


# Fixed cases: at a case's corner the bench runs the case as it stands, with the case's preset
# codes and the bench's own steps, which must be the case's.
CASES = ROOT / "tests" / "cases" / "loop_cases.toml"
DEFAULT_T0, DEFAULT_DELAY = 32, 3


class Case(NamedTuple):
    name: str
    corner: str
    band: int
    code: int
    t0: int
    delay: int
    steps_ns: tuple
    frequency_step_pct: float


CASE_CODES = {"band": 7, "code": 511, "t0": 63, "delay": 7}
CASE_STEPS = ("phase_step_ns", "frequency_step_ns", "stop_ns")


def read_cases(path=CASES):
    """The fixed cases of a cases file, at most one a corner; anything missing or garbled fails."""
    cases = []
    for entry in measure.case_tables(path, "loop cases"):
        name, corner = entry["name"], entry.get("corner")
        if not isinstance(corner, str) or not corner.isidentifier():
            raise measure.MeasureError(f"loop case {name}: corner {corner!r} is not a plain name")
        codes = {}
        for key, top in CASE_CODES.items():
            value = entry.get(key)
            if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= top:
                raise measure.MeasureError(f"loop case {name}: {key} {value!r} is not a whole "
                                           f"number from 0 to {top}")
            codes[key] = value
        numbers = [entry.get(key) for key in CASE_STEPS + ("frequency_step_pct",)]
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                   for value in numbers):
            raise measure.MeasureError(f"loop case {name}: {', '.join(CASE_STEPS)} and "
                                       "frequency_step_pct must be positive numbers")
        extra = set(entry) - {"name", "corner", *CASE_CODES, *CASE_STEPS, "frequency_step_pct"}
        if extra:
            raise measure.MeasureError(f"loop case {name}: unknown {', '.join(sorted(extra))}")
        cases.append(Case(name, corner, steps_ns=tuple(float(v) for v in numbers[:3]),
                          frequency_step_pct=float(numbers[3]), **codes))
    if len({case.corner for case in cases}) != len(cases):
        raise measure.MeasureError(f"loop cases {path}: two cases at one corner")
    return cases


def case_preset(case, steps, stop_ns, given):
    """The preset codes of a case, which runs only as it stands.

    steps and stop_ns are the bench's, given holds the codes set on the command line (None where
    not set); a step, a stop or a code that differs from the case's fails.
    """
    step_pct = -100.0 * PERIOD_CHANGE
    if (*steps, stop_ns) != case.steps_ns or abs(step_pct - case.frequency_step_pct) > 1e-9:
        raise measure.MeasureError(
            f"loop case {case.name}: steps at {steps[0]} and {steps[1]} ns, a stop at {stop_ns} ns "
            f"and a frequency step of {step_pct:g}% against the case's "
            f"{case.steps_ns[0]}, {case.steps_ns[1]} and {case.steps_ns[2]} ns and "
            f"{case.frequency_step_pct:g}%")
    codes = {key: getattr(case, key) for key in CASE_CODES}
    for key, value in given.items():
        if value is not None and value != codes[key]:
            raise measure.MeasureError(f"loop case {case.name}: {key} {value} against the case's "
                                       f"{codes[key]}")
    return codes


def clock_edges(stop_ns, clock_start_ps, duty=0.5, steps=None):
    """Edge start times and polarities of the forwarded clock, steps as (phase ns, frequency ns)."""
    period = 1.0 / FORWARDED_HZ
    phase_at, frequency_at = (None, None) if steps is None else (steps[0] * 1e-9, steps[1] * 1e-9)
    return step_response.clock_edges(clock_start_ps * 1e-12, stop_ns * 1e-9, period, duty,
                                     phase_at, PHASE_STEP_SHARE * period, frequency_at,
                                     PERIOD_CHANGE)


def clock_lines(edges):
    times, rising = edges
    plus = step_response.pwl_points(times, rising, CLOCK_LOW, CLOCK_HIGH, CLOCK_EDGE)
    minus = [(t, CLOCK_LOW + CLOCK_HIGH - v) for t, v in plus]
    return (step_response.pwl_source("vsp", "sp", plus) + "\n"
            + step_response.pwl_source("vsn", "sn", minus))


CODE_PROBES = (" ".join(f"v(dac_u{i})" for i in range(15)) + " "
               + " ".join(f"v(dac_b{i})" for i in range(5)))
LOOP_PROBES = ("v(ip) v(in) v(xdut.ri_p) v(xdut.ri_n) v(xdut.rq_p) v(xdut.rq_n) v(xdut.inj) "
               "v(xdut.pick) v(xdut.vv) v(ckin_p) v(ckin_n) v(bb) v(qpol) v(skip) "
               + CODE_PROBES + " "
               + " ".join(f"v(offset{i})" for i in range(6)) + " "
               + " ".join(f"v(delay{i})" for i in range(3)) + " v(locked) v(ckl)")
JITTER_PROBES = ("v(ip) v(in) v(qp) v(qn) v(xdut.inj) v(skip) v(locked) " + CODE_PROBES + " "
                 + " ".join(f"v(delay{i})" for i in range(3)))


def loop_deck(stop_ns, clock_start_ps, rx_ic, supplies, duty=0.5, steps=None, max_step_ps=None,
              probes=LOOP_PROBES):
    """The closed-loop deck; with max_step_ps its time step is held to that, else to 2 ps."""
    clock = clock_lines(clock_edges(stop_ns, clock_start_ps, duty, steps))
    analog = instance_nodes(subckt_ports(ROOT / "spice" / "suwquad_analog.sp", "suwquad_analog"))
    logic = instance_nodes(subckt_ports(ROOT / "benches" / "logic.sp", "logic"))
    if max_step_ps is None:
        tran = f".tran 2p {stop_ns}n uic"
    else:
        tran = f".tran {max_step_ps:g}p {stop_ns}n 0 {max_step_ps:g}p uic"
    return f"""suwquad closed loop
.include header.spice
.include cells.spice
.include suwquad_analog.sp
.include logic_glue.sp
vdd vdd 0 {{vdd}}

* forwarded clock, 50 ohm a side, 40 ps edges, 300 mVppd
{clock}
rsp sp ckin_p 50
rsn sn ckin_n 50

* reset pulse wakes the logic at its preset codes
vrst rst_n 0 pwl(0 {{vdd}} 2p {{vdd}} 4p 0 300p 0 320p {{vdd}})

xdut {analog} suwquad_analog
xlogic {logic} logic
cip ip 0 10f
cin in 0 10f
cqp qp 0 10f
cqn qn 0 10f

* preset voltages: ring state, supply and the receiver's bias, so the run starts from them
.ic v(xdut.ri_p)=0 v(xdut.ri_n)=0.45 v(xdut.rq_p)=0.45 v(xdut.rq_n)=0 v(xdut.en)=0.65
.ic v(xdut.vv)={supplies[0]:.6g} v(xdut.xring.vr)={supplies[1]:.6g}
{rx_ic}
* only the probes are kept, which runs about 6% faster
.save {probes}
.option method=trap
{tran}
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints trantime
wrdata loop.txt {probes}
echo run_done
.endc
.end
"""


RX_NODES = ("in_p", "in_n", "amp_n", "amp_p", "tail1_p", "tail1_n", "tail2_p", "tail2_n", "mid_p",
            "mid_n", "out_n")


def rx_bias(workdir, corner):
    """Operating point of the receiver with the forwarded clock parked, for the loop's .ic.

    The loop run starts with uic, so the receiver's coupling capacitors and self-biased stages
    would otherwise start at zero and take several of their 6 ns time constants to recover.
    """
    run_dir = spice.prepare(workdir, corner)
    deck = run_dir / "rx.sp"
    deck.write_text(f"""receiver bias with the forwarded clock parked
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
vsp sp 0 0.275
vsn sn 0 0.425
rsp sp ckin_p 50
rsn sn ckin_n 50
xrx ckin_p ckin_n ck vdd 0 rx
Nload_p ck_b ck vdd vdd pmos_lvt nfin=8
Nload_n ck_b ck 0 0 nmos_lvt nfin=8
.control
op
echo "ckin_p = $&v(ckin_p)"
echo "ckin_n = $&v(ckin_n)"
{chr(10).join(f'echo "{node} = $&v(xrx.{node})"' for node in RX_NODES)}
echo run_done
.endc
.end
""")
    found = spice.figures(spice.run(deck, run_dir))
    missing = [node for node in ("ckin_p", "ckin_n") + RX_NODES if node not in found]
    if missing:
        raise spice.SimError(f"receiver bias: no value for {', '.join(missing)}")
    return found


def bias_lines(bias):
    """.ic lines that start the loop deck's receiver at its operating point."""
    values = [f"v(ckin_p)={bias['ckin_p']:.6g}", f"v(ckin_n)={bias['ckin_n']:.6g}"]
    values += [f"v(xdut.xrx.{node})={bias[node]:.6g}" for node in RX_NODES]
    return ".ic " + " ".join(values)


_TOP = {}


def lay_top(run_dir, glue):
    """The analog top, read once per bench like the cells, and the logic glue in a run folder."""
    if "text" not in _TOP:
        _TOP["text"] = (ROOT / "spice" / "suwquad_analog.sp").read_text()
    (Path(run_dir) / "suwquad_analog.sp").write_text(_TOP["text"])
    (Path(run_dir) / "logic_glue.sp").write_text(glue)


def first_pulse(time_s, inj, after, vdd):
    """Centre of the first injection pulse that starts after a given time."""
    later = time_s > after
    rises = measure.crossings(time_s[later], inj[later], vdd / 2, "rise")
    falls = measure.crossings(time_s[later], inj[later], vdd / 2, "fall")
    if len(rises) == 0:
        raise measure.MeasureError(f"no injection pulse after {after * 1e9:.3g} ns")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise measure.MeasureError("the first injection pulse does not end")
    return 0.5 * (rises[0] + falls[0])


def settled_latency(time_s, inj, clock, after, vdd, count=4):
    """Mean time from the start of a clock edge to its pulse's centre, over the first count
    pulses after a time, count even so that both edges weigh alike."""
    if count < 2 or count % 2:
        raise ValueError(f"{count} pulses, the mean needs an even number")
    crossings = measure.crossings(time_s, clock, 0.0, "both")
    centres, _ = step_response.pulses(time_s, inj, vdd)
    centres = centres[centres > after][:count]
    if len(centres) < count:
        raise measure.MeasureError(f"{len(centres)} pulses after {after * 1e9:.4g} ns, the mean "
                                   f"needs {count}")
    latencies = step_response.paired_latencies(crossings, centres, PAIRING_GUESS)
    if len(latencies) != count:
        raise measure.MeasureError("a pulse after the settling has no clock crossing of its own")
    return float(np.mean(latencies)) + CLOCK_EDGE / 2


def plan_clock_start(crossings, latency, earliest, before_deg=45.0):
    """Clock start that puts the first pulse before_deg ahead of a rising I crossing.

    crossings are rising I crossings of the free-running ring, latency the time from the
    start of a clock edge to the centre of its pulse. The ring's crossings are continued at
    their mean period, and the earliest start is kept.
    """
    crossings = np.asarray(crossings, dtype=float)
    if len(crossings) < 3:
        raise measure.MeasureError(f"{len(crossings)} ring crossings, the plan needs three")
    period = float(np.mean(np.diff(crossings[-3:])))
    target = crossings[-1] - before_deg / 360.0 * period
    turns = math.ceil((earliest + latency - target) / period)
    return target + turns * period - latency, period


def bus_value(data, prefix, width, vdd):
    """Value of a bus from its lines, bit 0 first."""
    return sum((data[f"{prefix}{i}"] > vdd / 2).astype(int) << i for i in range(width))


def dac_code(data, vdd):
    """Code from the dac lines as the logic drives them."""
    unary = sum((data[f"dac_u{i}"] > vdd / 2).astype(int) for i in range(15))
    return unary * 32 + bus_value(data, "dac_b", 5, vdd)


def read_until(path, names, end=None):
    """Columns of a loop run, up to a time when one is given."""
    time_s, data = measure.read_wrdata(path, names)
    if end is None:
        return time_s, data
    if end > time_s[-1]:
        raise measure.MeasureError(f"{path}: the run ends before {end * 1e9:.4g} ns")
    keep = time_s < end
    return time_s[keep], {name: values[keep] for name, values in data.items()}


def error_before(edges, reference, pulse, final):
    """Phase error against final at the last output edge before the first injection pulse.

    The receiver can make that pulse from the clock's first edge, so the edge may come before
    the first crossing; the crossings are continued back at their own spacing for it.
    """
    edges, reference = np.asarray(edges, dtype=float), np.asarray(reference, dtype=float)
    if len(reference) < 3:
        raise measure.MeasureError("fewer than three forwarded-clock crossings")
    before = edges[edges < pulse]
    if len(before) == 0:
        raise measure.MeasureError(f"no output edge before the first pulse at {pulse * 1e9:.4g} ns")
    edge = before[-1]
    spacing = float(np.median(np.diff(reference[:8])))
    back = max(0, math.ceil((reference[0] - edge) / spacing))
    grid = np.concatenate([reference[0] - spacing * np.arange(back, 0, -1), reference])
    _, phase = measure.edge_phase([edge], grid)
    return float(measure.wrap(phase[0] - final))


def evaluate(path, vdd, tolerance=5.0, settle_tail_ns=20.0, end=None):
    names = (["ip", "in", "ckin_p", "ckin_n", "xdut.inj", "locked"]
             + [f"dac_u{i}" for i in range(15)] + [f"dac_b{i}" for i in range(5)])
    time_s, data = read_until(path, names, end)

    # output edges against both edges of the forwarded clock
    outputs = measure.crossings(time_s, data["ip"] - data["in"], 0.0, "rise")
    reference = measure.crossings(time_s, data["ckin_p"] - data["ckin_n"], 0.0, "both")
    if len(reference) < 8 or len(outputs) < 8:
        raise measure.MeasureError("too few output or forwarded-clock edges")
    start = reference[0]
    edges = outputs[outputs > start]
    times, phase = measure.edge_phase(edges, reference)
    settled, final = measure.settle_time(times, phase, tolerance, tail=32)

    # the start's error is read before the loop's first pulse acts on the ring
    pulse = first_pulse(time_s, data["xdut.inj"], start, vdd)

    code = dac_code(data, vdd)
    changes = np.flatnonzero(np.diff(code) != 0)
    last_change = time_s[changes[-1] + 1] if len(changes) else 0.0
    moving = last_change > time_s[-1] - settle_tail_ns * 1e-9
    locked = data["locked"] > vdd / 2
    return {
        "lock_ns": (settled - start) * 1e9,
        "initial_error_deg": error_before(outputs, reference, pulse, final),
        "final_phase_deg": float(measure.wrap(final)),
        "slipped": int(measure.slipped(phase)),
        "code_start": int(code[np.searchsorted(time_s, start + 1e-9)]),
        "code_end": int(code[-1]),
        "code_last_change_ns": last_change * 1e9,
        "code_moving": int(moving),
        "locked_end": int(locked[-1]),
    }, (times - start, phase, final, settled - start)


def zero_state(path, vdd, end=None):
    """Offset trim, coarse delay, qpol and gatings of a loop run, for the log."""
    names = ([f"offset{i}" for i in range(6)] + [f"delay{i}" for i in range(3)]
             + ["skip", "qpol", "bb"])
    time_s, data = read_until(path, names, end)
    offset = bus_value(data, "offset", 6, vdd)
    delay = bus_value(data, "delay", 3, vdd)
    skip = data["skip"] > vdd / 2
    return {
        "offset_end": int(offset[-1]),
        "delay_start": int(delay[0]),
        "delay_end": int(delay[-1]),
        "delay_changes": int(np.count_nonzero(np.diff(delay))),
        "gatings": int(np.count_nonzero(skip[1:] & ~skip[:-1])),
        "qpol_end": int(data["qpol"][-1] > vdd / 2),
    }


def check_tools(plot, workdir):
    """Everything the bench needs, before any simulation."""
    import shutil
    # ngspice lowercases the deck, the d_cosim library's path in it too, so a run folder with a
    # capital letter in its path would fail only at the first loop run, minutes in
    if str(workdir) != str(workdir).lower():
        raise spice.SimError(f"run folder {workdir}: ngspice lowercases the d_cosim library's "
                             "path, so the folder's path must have no capital letter")
    missing = [tool for tool in ("ngspice", "verilator") if shutil.which(tool) is None]
    if not spice.OSDI.exists():
        missing.append(str(spice.OSDI))
    if plot:
        try:
            import matplotlib  # noqa: F401
        except ImportError:
            missing.append("matplotlib (python3 -m pip install matplotlib)")
    if missing:
        raise spice.SimError("missing: " + ", ".join(missing))


PROBE_START_PS = 1000.0
EARLIEST_START_PS = 800.0

# The coupling capacitors hold the parked clock's 150 mV, so for the first 2 ns the pulses of
# one edge come up to 50 ps early and the other's late (the rising edges' early at tt and ss,
# late at ff), while the pair's mean stays within 9 ps of its settled value. The pulses are
# placed by that mean, 60 degrees ahead of a crossing: the loop locks them 7 to 10 degrees
# after one, and a coarse step of the zero moves the lock by up to 16 degrees (ss), so the
# start stays 45 degrees or more off either way.
PROBE_SETTLE_PS = 2000.0
PLAN_BEFORE_DEG = 60.0


def probe_start(workdir, corner, rx_ic, supplies, before_deg=(PLAN_BEFORE_DEG,)):
    """Clock starts for pulses each before_deg ahead of a rising I crossing, the pulses' latency
    and the ring's period, the starts in the order given.

    A short run of the same deck with the clock starting at PROBE_START_PS gives the ring's
    free-running crossings before the first edge and the pulses' settled latency after it. The
    run up to the first edge does not depend on the clock's start, so the loop run with the
    planned start sees the same ring.
    """
    run_dir = spice.prepare(workdir, corner)
    deck = run_dir / "loop.sp"
    settled = (PROBE_START_PS + PROBE_SETTLE_PS) * 1e-12
    deck.write_text(loop_deck(settled * 1e9 + 1.2, PROBE_START_PS, rx_ic, supplies))
    spice.run(deck, run_dir)
    vdd = spice.corner_value(run_dir, "vdd")
    time_s, data = measure.read_wrdata(run_dir / "loop.txt",
                                       ["xdut.ri_p", "xdut.ri_n", "xdut.inj", "ckin_p", "ckin_n"])
    before = (time_s > 0.3e-9) & (time_s < PROBE_START_PS * 1e-12)
    crossings = measure.crossings(time_s[before], (data["xdut.ri_p"] - data["xdut.ri_n"])[before],
                                  0.0, "rise")
    latency = settled_latency(time_s, data["xdut.inj"], data["ckin_p"] - data["ckin_n"], settled,
                              vdd)
    starts = [plan_clock_start(crossings, latency, EARLIEST_START_PS * 1e-12, before)
              for before in before_deg]
    return [start * 1e12 for start, _ in starts], latency * 1e12, starts[0][1]


# The jitter run starts from the preset codes in the locked state, so it blanks 4 pulses at the
# locked pace from its first logic cycles, with the zero held at the preset split. Its pulses are
# planned JITTER_AFTER_DEG after a rising I crossing, near where the ring locks at 48% duty, and
# its window opens once the receiver's coupling capacitors and the ring have settled. At ss the
# start still moved the edges by 0.5 ps at 10 ns (relock time constant 3.9 ns), and by under
# 0.1 ps from 13 ns. The window holds 202 output cycles at 4.8 GHz and three gatings or more.
JITTER_DUTY = 0.48
JITTER_AFTER_DEG = 15.0
JITTER_START_NS = 13.0
JITTER_STOP_NS = 55.4
JITTER_RUN_NS = 55.5
JITTER_STEP_PS = 1.0
JITTER_CYCLES = 200
JITTER_GATINGS = 3


def jitter_run(workdir, corner, glue, rx_ic, supplies, clock_start_ps):
    """The transistor deck at 48% duty from the locked preset, at a step of JITTER_STEP_PS."""
    run_dir = spice.prepare(workdir, corner)
    lay_top(run_dir, glue)
    deck = run_dir / "jitter.sp"
    deck.write_text(loop_deck(JITTER_RUN_NS, clock_start_ps, rx_ic, supplies,
                              duty=JITTER_DUTY, max_step_ps=JITTER_STEP_PS, probes=JITTER_PROBES))
    text = spice.run(deck, run_dir)
    stats = {line.split("=")[0].strip(): line.split("=")[1].strip()
             for line in text.splitlines() if "=" in line and "Transient" in line}
    return run_dir, float(stats.get("Transient analysis time", "nan"))


def blanked_pulses(centres, start, stop, half_period):
    """Pulses missing from each gap of the injection train between start and stop."""
    centres = np.asarray(centres, dtype=float)
    centres = centres[(centres >= start) & (centres <= stop)]
    if len(centres) < 2:
        raise measure.MeasureError("fewer than two injection pulses in the jitter window")
    spacing = np.diff(centres) / half_period
    counts = np.rint(spacing).astype(int) - 1
    if np.any(np.abs(spacing - np.rint(spacing)) > 0.25) or np.any(counts < 0):
        raise measure.MeasureError("injection pulses off the forwarded clock's half periods")
    return counts[counts > 0]


# The ring relocks within about 4 ns of a gating.
GATING_SPAN = 4e-9


def gating_split(edges, gatings, span=GATING_SPAN):
    """Excursion of the edges within span after a gating from the mean of the others, and the
    peak-to-peak of the others, both against the grid fitted to all the edges, in ps."""
    residuals, _ = measure.grid_residuals(edges, JITTER_CYCLES)
    edges = np.asarray(edges, dtype=float)
    near = np.zeros(len(edges), bool)
    for start in gatings:
        near |= (edges >= start) & (edges < start + span)
    if not near.any() or near.all():
        raise measure.MeasureError("no edge near a gating, or none clear of every gating")
    level = residuals[~near].mean()
    return (float(np.max(np.abs(residuals[near] - level))) * 1e12,
            float(np.ptp(residuals[~near])) * 1e12)


def jitter_figures(path, vdd, start=JITTER_START_NS * 1e-9, stop=JITTER_STOP_NS * 1e-9):
    """dj_pp_ps of the jitter run's window, after checks that the window is the locked state.

    Locked must stay high, the code and the coarse delay must hold, and the window must hold
    JITTER_GATINGS gatings or more, each blanking the same count of pulses.
    """
    names = (["ip", "in", "qp", "qn", "xdut.inj", "skip", "locked"]
             + [f"dac_u{i}" for i in range(15)] + [f"dac_b{i}" for i in range(5)]
             + [f"delay{i}" for i in range(3)])
    time_s, data = measure.read_wrdata(path, names)
    figures = measure.deterministic_jitter(time_s, data, start, stop, JITTER_CYCLES,
                                           JITTER_STEP_PS * 1e-12)
    inside = (time_s >= start) & (time_s <= stop)
    if not np.all(data["locked"][inside] > vdd / 2):
        raise measure.MeasureError("locked is low in the jitter window")
    code = dac_code(data, vdd)[inside]
    delay = bus_value(data, "delay", 3, vdd)[inside]
    if np.ptp(code) or np.ptp(delay):
        raise measure.MeasureError(f"the code ({code.min()} to {code.max()}) or the delay "
                                   f"({delay.min()} to {delay.max()}) moves in the jitter window")
    gatings = step_response.skip_rises(time_s, data["skip"], vdd / 2)
    gatings = gatings[(gatings >= start) & (gatings <= stop)]
    if len(gatings) < JITTER_GATINGS:
        raise measure.MeasureError(f"{len(gatings)} gatings in the jitter window, "
                                   f"{JITTER_GATINGS} needed")
    centres, _ = step_response.pulses(time_s, data["xdut.inj"], vdd)
    blanked = blanked_pulses(centres, start, stop, 0.5 / FORWARDED_HZ)
    if len(blanked) != len(gatings) or np.ptp(blanked):
        raise measure.MeasureError(f"gaps of {blanked.tolist()} pulses against {len(gatings)} "
                                   "gatings in the jitter window")
    window = time_s[inside]
    for name, plus, minus in (("i", "ip", "in"), ("q", "qp", "qn")):
        edges = measure.crossings(window, (data[plus] - data[minus])[inside], 0.0, "rise")
        excursion, spread = gating_split(edges, gatings)
        figures[f"jitter_gating_excursion_{name}_ps"] = excursion
        figures[f"jitter_ungated_pp_{name}_ps"] = spread
    figures.update({
        "jitter_code": int(code[0]),
        "jitter_delay": int(delay[0]),
        "jitter_gatings": len(gatings),
        "jitter_gating_period_ns": float(np.median(np.diff(gatings))) * 1e9,
        "jitter_blanked_pulses": int(blanked[0]),
    })
    return figures


def print_jitter(run_dir):
    """The jitter figures of a jitter run folder, or an error; True when they were printed."""
    try:
        vdd = spice.corner_value(run_dir, "vdd")
        found = jitter_figures(Path(run_dir) / "loop.txt", vdd)
    except (spice.SimError, measure.MeasureError, OSError) as error:
        print(f"loop: jitter run: {error}", file=sys.stderr)
        return False
    print("jitter_preset_locked = 1")
    print(f"jitter_duty_pct = {100 * JITTER_DUTY:.4g}")
    print(f"jitter_max_step_ps = {JITTER_STEP_PS:.4g}")
    print(f"jitter_window_start_ns = {JITTER_START_NS:.4g}")
    print(f"jitter_window_stop_ns = {JITTER_STOP_NS:.4g}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return True


def parked_error(ring, band, code):
    """Free-running frequency of the parked code against the injection, in LSB of the local slope."""
    low, high = parked_neighbours(code)
    return parked_slope(band, code, ring.frequency(band, low), ring.run(band, code, strict=True).f_hz,
                        ring.frequency(band, high))


def parked_neighbours(code):
    return max(code - 8, 0), min(code + 8, 511)


def parked_slope(band, code, f_low, f_code, f_high):
    low, high = parked_neighbours(code)
    lsb = (f_high - f_low) / (high - low)
    if lsb <= 0:
        raise spice.SimError(f"band {band}: frequency does not rise with the code near {code}")
    return (f_code - 2 * FORWARDED_HZ) / lsb, lsb, f_code


def output_phase(edges, crossings):
    """Phase of the output's rising edges against both edges of the forwarded clock."""
    if len(crossings) < 8 or len(edges) < 8:
        raise measure.MeasureError("too few output or forwarded-clock edges")
    edges = np.asarray(edges)
    return measure.edge_phase(edges[edges > crossings[0]], crossings)


def step_figures(edges, crossings, steps, stop_ns, gatings):
    """Relock after the phase step and static phase change after the frequency step.

    The relock is timed from the first delayed crossing, and the level before the steps ends at
    the crossing before it, because an output edge between the two is measured against a
    stretched half period. gatings are the run's own gating starts. Their median spacing from
    as long before the phase step as the steps last sets the whole periods that every level is
    averaged over.
    """
    crossings = np.asarray(crossings)
    times, phase = output_phase(edges, crossings)
    phase_at, frequency_at, stop = steps[0] * 1e-9, steps[1] * 1e-9, stop_ns * 1e-9
    period = 1.0 / FORWARDED_HZ
    delayed = np.flatnonzero(crossings > phase_at + CLOCK_EDGE / 2 + PHASE_STEP_SHARE * period / 2)
    if len(delayed) == 0 or delayed[0] == 0:
        raise measure.MeasureError("no forwarded-clock crossing on both sides of the phase step")
    first, before = crossings[delayed[0]], crossings[delayed[0] - 1]
    window = WINDOW_CYCLES * period
    gating = step_response.gating_period(gatings, 2 * phase_at - stop, stop)
    step_deg = -720.0 * PHASE_STEP_SHARE
    figures = step_response.phase_step(times, phase, before, first, frequency_at, step_deg, window,
                                       gating)
    figures.update(step_response.frequency_step(times, phase, before, frequency_at, stop, window,
                                                period=gating))
    if gating is not None:
        figures["gating_period_ns"] = gating * 1e9
    return figures


def run_steps(path, vdd, steps, stop_ns):
    time_s, data = measure.read_wrdata(path, ["ip", "in", "ckin_p", "ckin_n", "skip"])
    edges = measure.crossings(time_s, data["ip"] - data["in"], 0.0, "rise")
    reference = measure.crossings(time_s, data["ckin_p"] - data["ckin_n"], 0.0, "both")
    gatings = step_response.skip_rises(time_s, data["skip"], vdd / 2)
    return step_figures(edges, reference, steps, stop_ns, gatings)


# The receiver and the slimmer take well under half a forwarded period, so each pulse belongs
# to the latest clock crossing before it.
PAIRING_GUESS = 0.25 / FORWARDED_HZ


def check_pairing(path, vdd, steps, guess):
    """Fail when a pulse around the phase step does not follow its paired crossing in time.

    A pairing one edge off holds until the step, and then leaves the pulses between the first
    delayed crossing and its own pulse a whole step off their latency.
    """
    at = steps[0] * 1e-9
    time_s, data = read_until(path, ["ckin_p", "ckin_n", "xdut.inj"], steps[1] * 1e-9)
    near = time_s >= at - WINDOW_CYCLES / FORWARDED_HZ
    crossings = measure.crossings(time_s[near], (data["ckin_p"] - data["ckin_n"])[near], 0.0, "both")
    centres, _ = step_response.pulses(time_s[near], data["xdut.inj"][near], vdd)
    latencies = step_response.paired_latencies(crossings, centres, guess)
    spread = float(np.ptp(latencies))
    if spread > PHASE_STEP_SHARE / FORWARDED_HZ / 2:
        raise measure.MeasureError(f"pulse latencies spread over {spread * 1e12:.1f} ps across the "
                                   "phase step, so pulses are paired with the wrong clock edge")


def ungated_sample(time_s, skip, logic_clock):
    """Index of a sample at which the trim shows the zero itself, not a gated split.

    The split can stand until the logic clock's edge after skip falls, half a cycle later, and
    a bus that changes as skip rises can show the next split a time step early. The sample is
    therefore taken in the last stretch that runs from half a logic cycle after skip falls to
    skip's next rise, and a stretch shorter than a quarter cycle is passed over. The trim moves
    only at rising logic clock edges, so the sample lies half a cycle after the latest edge that
    leaves it a quarter cycle clear of the stretch's end, or in the middle of a stretch without
    one. The latest sample is taken, because a run that has not gated yet may still have been
    acquiring early in its one long stretch.
    """
    time_s = np.asarray(time_s, dtype=float)
    skip = np.asarray(skip, dtype=bool)
    if time_s.shape != skip.shape or len(time_s) < 2:
        raise measure.MeasureError(f"{time_s.shape} times against {skip.shape} skip samples")
    if len(logic_clock) < 2:
        raise measure.MeasureError("fewer than two logic clock edges")
    cycle = float(np.median(np.diff(logic_clock)))
    if not cycle > 0:
        raise measure.MeasureError(f"logic clock period {cycle}")
    falls = time_s[1:][skip[:-1] & ~skip[1:]] + cycle / 2
    rises = time_s[1:][~skip[:-1] & skip[1:]]
    if not skip[0]:
        falls = np.concatenate([[time_s[0]], falls])
    ends = [rises[rises > start][0] if np.any(rises > start) else time_s[-1] for start in falls]
    stretches = [(start, end) for start, end in zip(falls, ends) if end - start >= cycle / 4]
    if not stretches:
        raise measure.MeasureError("no stretch clear of gating before the step")
    start, end = stretches[-1]
    middles = np.asarray(logic_clock, dtype=float) + cycle / 2
    middles = middles[(middles >= start) & (middles <= end - cycle / 4)]
    return int(np.searchsorted(time_s, middles[-1] if len(middles) else (start + end) / 2))


def lock_state(path, vdd, at, latency_guess):
    """What the model needs of the transistor run in lock, read over the windows before at, and
    of its start: the first pulse's position on the ring and the clock cycles that the logic
    clock misses."""
    names = (["ip", "in", "ckin_p", "ckin_n", "xdut.ri_p", "xdut.ri_n", "xdut.inj", "xdut.pick",
              "skip", "ckl"]
             + [f"offset{i}" for i in range(6)] + [f"delay{i}" for i in range(3)]
             + [f"dac_u{i}" for i in range(15)] + [f"dac_b{i}" for i in range(5)])
    time_s, data = read_until(path, names, at)
    window = WINDOW_CYCLES / FORWARDED_HZ
    late = time_s >= at - 2 * window
    if np.count_nonzero(late) < 100:
        raise measure.MeasureError("too few points in the lock window")

    def rises(trace, edge="rise"):
        return measure.crossings(time_s[late], trace[late], 0.0, edge)

    clock = data["ckin_p"] - data["ckin_n"]
    ring = rises(data["xdut.ri_p"] - data["xdut.ri_n"])
    centres, widths = step_response.pulses(time_s[late], data["xdut.inj"][late], vdd)
    rise_latency, fall_latency = step_response.injection_latency(
        rises(clock), rises(clock, "fall"), centres, latency_guess)
    picks, _ = step_response.pulses(time_s[late], data["xdut.pick"][late], vdd)
    pick_latency = step_response.paired_latencies(rises(clock, "both"), picks, latency_guess)
    logic_clock = measure.crossings(time_s[late], data["ckl"][late], vdd / 2, "rise")

    last = ungated_sample(time_s, data["skip"] > vdd / 2, logic_clock)
    half = 0.5 / FORWARDED_HZ
    all_centres, _ = step_response.pulses(time_s, data["xdut.inj"], vdd)

    # A pulse that the start of the run makes before the first clock edge is passed over.
    first_edge = measure.crossings(time_s, clock, 0.0, "both")[0]
    all_ring = measure.crossings(time_s, data["xdut.ri_p"] - data["xdut.ri_n"], 0.0, "rise")
    start_deg = step_response.first_pulse_position(all_ring, all_centres, first_edge)
    start_delay = int(bus_value(data, "delay", 3, vdd)[np.searchsorted(time_s, first_edge)])
    missed = step_response.missed_cycles(measure.crossings(time_s, clock, 0.0, "rise"),
                                         measure.crossings(time_s, data["ckl"], vdd / 2, "rise"))
    return {
        "code": int(dac_code(data, vdd)[-1]),
        "t0": int(bus_value(data, "offset", 6, vdd)[last]),
        "delay": int(bus_value(data, "delay", 3, vdd)[last]),
        "lock_deg": step_response.pulse_position(ring, centres),
        "rise_latency": rise_latency,
        "fall_latency": fall_latency,
        "pick_latency": float(np.mean(pick_latency)),
        "pick_deg": step_response.pulse_position(ring, picks),
        "pulse_width": float(np.mean(widths)),
        "logic_delay": step_response.following_delay(rises(clock), logic_clock),
        "output_delay": step_response.output_delay(ring, rises(data["ip"] - data["in"])),
        "gating": step_response.gating_phase(all_centres, at, 4 * window, half),
        "start_deg": start_deg,
        "free_ring": step_response.free_ring(all_ring, all_centres, first_edge),
        "start_delay": start_delay,
        "missed_cycles": missed,
    }


# the model's own defaults for what this bench does not measure, since the parameter file
# must carry every entry
SAMPLER_DEFAULTS = {"carry_step_lsb": 1.0, "decision_ps": 15.0, "amplitude_v": 0.5,
                    "trim_step_v": 3.05e-3, "t0_true": 32.0}


def default_band(band):
    low = 5.0 / 1.19 ** band
    return [low, low * (1.0 + 0.29 * 256.0 / 511.0), low * 1.29]


def model_params(path, state, band, frequency, slope, tables, injection, title):
    """Parameter file of the model at this run's corner, band and code.

    The band's table is the line through the parked code's measured frequency at the measured
    slope, and the other bands keep the model's default tables. The responses are the ring's
    own at the preset code. The injection and output delays are those of the transistor run,
    so a period change moves both runs' phase alike. injection holds the slimmer's injection
    centres after the pick for the eight coarse codes, measured at the run's corner.
    """
    entries = {f"frequency_band{b}_ghz": default_band(b) for b in range(8)}
    entries[f"frequency_band{band}_ghz"] = np.array(
        step_response.line_through(frequency, slope, state["code"])) / 1e9
    for edge, table in tables.items():
        positions, shifts = model_fit.response(table)
        entries[f"response_{edge}_position_deg"] = positions
        entries[f"response_{edge}_shift_deg"] = shifts
    # The receiver's delay puts ckl, and with it skip, where the transistor run has them, so
    # that gating blanks the same pulses. The rest of the pick's latency is the pick's own.
    coarse = np.asarray(injection, dtype=float)
    if coarse.shape != (8,) or np.any(np.diff(coarse) <= 0):
        raise step_response.ModelError(f"injection positions {coarse} do not rise over eight codes")
    divider = model_fit.NOMINAL["div2_delay_ps"]
    rx_delay = state["logic_delay"] * 1e12 - 2 * divider
    pick_latency = state["pick_latency"] * 1e12 - rx_delay

    # The pulse table's steps are kept and its offset is taken from the run, because on the
    # receiver's edges the slimmer puts the injection 5.4 ps further after the pick than on the
    # table's ideal clock (ss), 9 degrees of the ring at the sampler.
    rise = coarse + (state["rise_latency"] - state["pick_latency"]) * 1e12 - coarse[state["delay"]]
    entries.update({
        "pulse_width_ps": state["pulse_width"] * 1e12,
        "pick_latency_ps": pick_latency,
        "rx_delay_ps": rx_delay,
        "div2_delay_ps": divider,
        "injection_rise_ps": rise,
        "injection_fall_ps": rise + (state["fall_latency"] - state["rise_latency"]) * 1e12,
        "buffer_delay_ps": state["output_delay"] * 1e12,
    })
    if rx_delay <= 0 or pick_latency <= entries["pulse_width_ps"] / 2:
        raise step_response.ModelError(f"ckl {state['logic_delay'] * 1e12:.1f} ps and the pick "
                                       f"{state['pick_latency'] * 1e12:.1f} ps after the clock "
                                       "leave no receiver or pick delay")
    # the sampler's split sits at the run's zero trim, with the ring where the run's picks find
    # it at the decision
    ahead = (SAMPLER_DEFAULTS["decision_ps"] - entries["pulse_width_ps"] / 2) * 1e-12
    decision_deg = state["pick_deg"] + 360.0 * frequency * ahead
    swing = SAMPLER_DEFAULTS["amplitude_v"] * math.sin(math.radians(decision_deg))
    entries["t0_true"] = state["t0"] - swing / SAMPLER_DEFAULTS["trim_step_v"]

    # The transistor run's transient carries no noise, and sampler noise alone can tip a
    # tracking decision that the transistors leave in the dead zone.
    entries["noise_v"] = 0.0
    nominal = {name: value for name, value in SAMPLER_DEFAULTS.items() if name not in entries}
    nominal.update({name: value for name, value in model_fit.NOMINAL.items()
                    if name not in entries})
    step_response.write_params(path, entries, title, nominal)
    return entries


def response_table(folder, ring, band, code, edge):
    """The ring's phase response to one pulse at the preset, in the phase-response table format."""
    import prc
    curve = prc.curve(folder, ring, band, code, edge)
    return prc.write_table(Path(folder) / "prc_table.txt", curve)


def injection_positions(figures):
    """Injection centres after the pick for the eight coarse codes, from pulse table figures."""
    names = [f"inj_minus_pick_code{code}_ps" for code in range(8)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasureError(f"no {', '.join(missing)} in the pulse table")
    values = np.array([figures[name] for name in names], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise measure.MeasureError(f"injection positions {np.round(values, 2)} ps do not rise "
                                   "with the coarse code")
    return values


def slimmer_positions(folder, corner):
    import pulse_table
    return injection_positions(pulse_table.measure_table(folder, corner))


def kept_positions(kept, folder, corner):
    """Injection positions of a kept bench folder, measured again if it holds no pulse table.

    A new measurement takes the kept run's own header and cells.
    """
    import pulse_table
    import slimmer
    table = kept / "model" / "pulses"
    if (table / "pulses.txt").is_file():
        vdd = spice.corner_value(table, "vdd")
        return injection_positions(pulse_table.table_figures(*slimmer.read(table / "pulses.txt"),
                                                             vdd))
    os.environ["SIGNOFF_HEADER"] = str(kept / "loop" / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(kept / "loop" / "cells.spice")
    return slimmer_positions(folder, corner)


def side_runs(workdir, corner, ring, preset):
    """The model's build, the ring's responses and the slimmer's injection positions, one
    ngspice run at a time beside the loop run. The responses start from the preset's settled
    run, which the ring already holds, so this thread runs no ring setting of its own."""
    band, code = preset["band"], preset["code"]
    binary = step_response.build_model(workdir / "build", preset)
    tables = {edge: response_table(workdir / f"4g8_{edge}", ring, band, code, edge)
              for edge in ("rise", "fall")}
    return binary, tables, slimmer_positions(workdir / "pulses", corner)


def model_start(state, entries, first_crossing):
    """Position of the model's first pulse on the transistor run's free-running ring.

    The transistor receiver's first pulses come tens of ps early or late while its coupling
    capacitors leave the parked clock's level, and the model's come at their settled latency
    from the first. The model's ring is therefore placed by time against the clock: its first
    pulse finds it where the transistor ring stood at that time.
    """
    latency = (entries["rx_delay_ps"] + entries["pick_latency_ps"]
               + entries["injection_rise_ps"][state["start_delay"]]) * 1e-12
    return step_response.free_position(state["free_ring"], first_crossing + latency)


def align_gating(run, transistor_gating, forwarded_period, runs=ALIGN_RUNS):
    """The model run whose gating falls closest to the transistor run's, as (shift, trace,
    gating).

    run(shift, name) runs the model with its start delayed by shift forwarded cycles and returns
    its trace and gating phase. A later start does not always move the model's gating by as
    many cycles, so the shift is corrected from each run's own offset, up to runs times.
    """
    shift = 0
    trace, gating = run(shift, "first")
    if gating is None or transistor_gating is None:
        return shift, trace, gating
    cycles = max(1, int(round(gating[1] / forwarded_period)))
    offset = step_response.gating_offset(transistor_gating[0], gating[0], gating[1])
    best = (abs(offset), shift, trace, gating)
    for attempt in range(runs):
        more = step_response.start_shift(transistor_gating[0], gating[0], forwarded_period,
                                         gating[1])
        if not more:
            break
        shift = (shift + more) % cycles
        trace, gating = run(shift, "aligned" if attempt == 0 else f"aligned{attempt + 1}")
        if gating is None:
            break
        offset = step_response.gating_offset(transistor_gating[0], gating[0], gating[1])
        if abs(offset) < best[0]:
            best = (abs(offset), shift, trace, gating)
    return best[1:]


def model_steps(binary, folder, edges, state, params, steps, stop_ns, start_deg):
    """The model on the transistor run's clock, its gating moved onto the transistor run's.

    The model starts as the transistor run does: its logic leaves reset at the preset codes,
    its logic clock misses the same clock cycles, and its ring stands where the transistor
    ring stood when the model's first pulse comes. Its zero then acquires alike, and gating
    begins at about the same time.
    """
    crossings = edges[0] + CLOCK_EDGE / 2
    missed = state["missed_cycles"]
    settings = {"start_deg": f"{start_deg:.4f}", "start_cycles": missed}
    at = steps[0] * 1e-9
    span = 4 * WINDOW_CYCLES / FORWARDED_HZ
    half = 0.5 / FORWARDED_HZ

    # a later start can leave one gating before the step, read on the transistors' period
    known = state["gating"][1] if state["gating"] is not None else None

    def run(shift, name):
        settings["start_cycles"] = missed + shift
        trace = step_response.run_model(binary, folder / name, crossings, settings, params,
                                         stop_ns * 1e-9)
        return trace, step_response.gating_phase(trace["kick"][:, 0], at, span, half,
                                                 known if shift else None)

    shift, trace, gating = align_gating(run, state["gating"], 2 * half)
    figures = step_figures(trace["ip"][:, 0], crossings, steps, stop_ns,
                           step_response.trace_rises(trace["skip"]))
    code, offset, delay, locked = step_response.state_at(trace["state"], at)
    extra = {"start_cycles": shift, "gated": int(gating is not None), "code_at_step": code,
             "offset_at_step": offset, "delay_at_step": delay, "locked_at_step": locked,
             "code_end": step_response.state_at(trace["state"], stop_ns * 1e-9)[0]}
    if gating is not None and state["gating"] is not None:
        extra["gating_offset_ps"] = 1e12 * step_response.gating_offset(
            state["gating"][0], gating[0], gating[1])
    return figures, extra


def main(argv):
    parser = argparse.ArgumentParser(description="closed-loop lock on transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stop-ns", type=float, default=STOP_NS)
    parser.add_argument("--phase-step-ns", type=float, default=PHASE_STEP_NS,
                        help="phase step of the forwarded clock; lock is judged before it")
    parser.add_argument("--frequency-step-ns", type=float, default=FREQUENCY_STEP_NS)
    parser.add_argument("--plot", help="write a PNG of the output phase")
    parser.add_argument("--band", type=int, help="skip the ring search")
    parser.add_argument("--code", type=int, help="skip the ring search")
    parser.add_argument("--t0", type=int, help=f"split code of the sampler's trim (default "
                        f"{DEFAULT_T0})")
    parser.add_argument("--delay", type=int, help=f"coarse delay at reset (default {DEFAULT_DELAY})")
    parser.add_argument("--cases", default=str(CASES),
                        help="fixed cases; at a case's corner the bench runs the case")
    parser.add_argument("--kept", help="a kept bench folder: run only the model side of the step "
                        "comparison against its transistor run, at its corner")
    parser.add_argument("--logic", help="folder with rtl.mk and the logic's sources for the model "
                        "(default rtl)")
    parser.add_argument("--kept-jitter", help="a kept bench folder: read its jitter run again")
    args = parser.parse_args(argv)
    steps = (args.phase_step_ns, args.frequency_step_ns)
    window_ns = WINDOW_CYCLES / FORWARDED_HZ * 1e9
    if not (2 * window_ns <= steps[0] and steps[0] + 2 * window_ns <= steps[1]
            and steps[1] + 2 * window_ns <= args.stop_ns):
        print(f"loop: steps at {steps[0]} and {steps[1]} ns and the stop at {args.stop_ns} ns "
              f"must lie two windows of {window_ns:.3g} ns apart", file=sys.stderr)
        return 2

    case = None
    if not (args.kept or args.kept_jitter):
        given = {"band": args.band, "code": args.code, "t0": args.t0, "delay": args.delay}
        try:
            case = next((case for case in read_cases(args.cases) if case.corner == args.corner),
                        None)
            if case is not None:
                given = case_preset(case, steps, args.stop_ns, given)
        except measure.MeasureError as error:
            print(f"loop: {error}", file=sys.stderr)
            return 2
        if case is not None:
            args.band, args.code, args.t0, args.delay = (given[key] for key in CASE_CODES)
            print(f"case = {case.name}")
    args.t0 = DEFAULT_T0 if args.t0 is None else args.t0
    args.delay = DEFAULT_DELAY if args.delay is None else args.delay

    workdir = Path(args.dir or ROOT / "build" / "loop" / args.corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if args.kept:
        return 0 if kept_comparison(args.kept, workdir, steps, args.stop_ns, args.logic) else 1
    if args.kept_jitter:
        return 0 if print_jitter(Path(args.kept_jitter).resolve() / "jitter") else 1

    started = time.time()
    side = ThreadPoolExecutor(max_workers=1)
    jitter = ThreadPoolExecutor(max_workers=1)
    jitter_job = None
    try:
        check_tools(args.plot, workdir)
        ring = ringdeck.Ring(workdir / "ring", args.corner)
        # A case's run searches as the bench does at every corner, so that the ring's runs, from
        # which the preset's settled run starts, are the same, and then takes the case's codes.
        if args.band is None or args.code is None or case is not None:
            band, code, mids = ringdeck.nearest_setting(ring, TARGET_HZ)
            for b, f in mids.items():
                print(f"ring_mid_band{b}_ghz = {f / 1e9:.4f}")
            if case is not None:
                print(f"search_band = {band}")
                print(f"search_code = {code}")
        if args.band is not None and args.code is not None:
            band, code = args.band, args.code
        # the loop deck's supplies and the phase response start from this run
        preset = ring.run(band, code, strict=True)
        (workdir / "preset.txt").write_text(f"band = {band}\ncode = {code}\n")
        print(f"ring_preset_ghz = {preset.f_hz / 1e9:.4f}")
        print(f"preset_band = {band}")
        print(f"preset_code = {code}")
        print(f"preset_t0 = {args.t0}")
        print(f"preset_delay = {args.delay}")

        # the model's build and the ring's responses, beside the runs below
        start_codes = {"band": band, "code": code, "t0": args.t0, "delay": args.delay}
        side_job = side.submit(side_runs, workdir / "model", args.corner, ring, start_codes)

        library = build_logic(workdir, band, code, args.t0, args.delay)
        glue = logic_glue(library)
        jitter_glue = logic_glue(build_logic(workdir, band, code, args.t0, args.delay, locked=True,
                                             name="jitter_logic"))
        rx_ic = bias_lines(rx_bias(workdir / "rx", args.corner))
        supplies = (preset.vv, preset.vr)
        probe_dir = spice.prepare(workdir / "probe", args.corner)
        lay_top(probe_dir, glue)
        (clock_start_ps, jitter_start_ps), latency_ps, period = probe_start(
            probe_dir, args.corner, rx_ic, supplies, (PLAN_BEFORE_DEG, -JITTER_AFTER_DEG))
        print(f"clock_start_ps = {clock_start_ps:.2f}")
        print(f"pulse_latency_ps = {latency_ps:.2f}")
        print(f"free_running_ghz = {1e-9 / period:.4f}")

        # the jitter run, beside the lock run
        jitter_job = jitter.submit(jitter_run, workdir / "jitter", args.corner, jitter_glue, rx_ic,
                                   supplies, jitter_start_ps)

        run_dir = spice.prepare(workdir / "loop", args.corner)
        lay_top(run_dir, glue)
        deck = run_dir / "loop.sp"
        deck.write_text(loop_deck(args.stop_ns, clock_start_ps, rx_ic, supplies, steps=steps))
        text = spice.run(deck, run_dir)

        # ngspice's analysis time is elapsed time, so the processor time is the run's own
        stats = {line.split("=")[0].strip(): line.split("=")[1].strip()
                 for line in text.splitlines() if "=" in line and "Transient" in line}
        points = float(stats.get("Transient timepoints", "nan"))
        loop_cpu = spice.CORE_SECONDS.get("loop", float("nan"))

        vdd = spice.corner_value(run_dir, "vdd")
        path = run_dir / "loop.txt"
        phase_at = steps[0] * 1e-9
        figures, trace = evaluate(path, vdd, end=phase_at)
        figures.update(zero_state(path, vdd, end=phase_at))
        error_lsb, lsb, f_code = parked_error(ring, band, figures["code_end"])
        print(f"ring_runs = {sum(run.runs for run in ring.done.values())}")
        figures["parked_error_lsb"] = float(error_lsb)
        figures["lsb_mhz"] = lsb / 1e6
    except (spice.SimError, measure.MeasureError, subprocess.SubprocessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        side.shutdown(cancel_futures=True)
        jitter.shutdown(cancel_futures=True)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"loop_timepoints = {points:.0f}")
    print(f"loop_step_ms = {1e3 * loop_cpu / points:.4g}")
    print(f"loop_run_core_minutes = {loop_cpu / 60:.3g}")
    print(f"loop_core_minutes = {(time.time() - started) / 60:.3g}")

    # A step comparison that cannot finish prints no error figure, so its two rows fail
    # unjudged while the lock figures above still reach sign-off.
    try:
        compared = step_comparison(args.corner, side_job.result, workdir / "model", run_dir, vdd,
                                   steps, args.stop_ns, band, lsb, f_code, clock_start_ps)
    finally:
        side.shutdown(cancel_futures=True)

    # A jitter run that cannot finish or fails a check prints no dj_pp_ps, so its row fails
    # unjudged.
    try:
        jitter_dir, jitter_cpu = jitter_job.result()
    except (spice.SimError, subprocess.SubprocessError) as error:
        print(f"loop: jitter run: {error}", file=sys.stderr)
    else:
        print(f"jitter_clock_start_ps = {jitter_start_ps:.2f}")
        if print_jitter(jitter_dir):
            print(f"jitter_run_core_minutes = {jitter_cpu / 60:.3g}")
    finally:
        jitter.shutdown(cancel_futures=True)

    for line in spice.core_minutes_lines():
        print(line)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    print(f"bench_core_minutes = {sum(u.ru_utime + u.ru_stime for u in used) / 60:.3g}")

    if args.plot:
        from plot_lock import plot_lock
        times, phase, final, settled = trace
        plot_lock(args.plot, times + 0.0, phase, final, settled, 5.0, 0.0)

    failed = figures["slipped"] or figures["code_moving"]
    if failed:
        print("loop: the code was still moving at the end of the run or a cycle slipped",
              file=sys.stderr)
    if not compared:
        print("loop: no step comparison, so model_phase_step and model_frequency_step have no "
              "figure", file=sys.stderr)
    return 1 if failed else 0


def step_comparison(corner, side_result, folder, run_dir, vdd, steps, stop_ns, band, lsb, f_code,
                    clock_start_ps):
    """Steps on transistors, then the model from the same lock on the same clock.

    side_result gives the model's binary, the ring's response tables and the slimmer's
    injection positions.
    """
    path = run_dir / "loop.txt"
    phase_at = steps[0] * 1e-9
    try:
        transistors = run_steps(path, vdd, steps, stop_ns)
        state = lock_state(path, vdd, phase_at, PAIRING_GUESS)
        check_pairing(path, vdd, steps, PAIRING_GUESS)
        binary, tables, injection = side_result()
        params = folder / "model_params.txt"
        entries = model_params(params, state, band, f_code, lsb, tables, injection,
                               f"suwquad model for the step comparison, {corner}, from {run_dir}")
        edges = clock_edges(stop_ns + 1.0, clock_start_ps, steps=steps)
        start_deg = model_start(state, entries, edges[0][0] + CLOCK_EDGE / 2)
        model, extra = model_steps(binary, folder, edges, state, params, steps, stop_ns, start_deg)
        phase_error = step_response.error_pct(model["tau_ns"], transistors["tau_ns"])
        frequency_error = step_response.error_pct(model["shift_deg"], transistors["shift_deg"])
    except (spice.SimError, measure.MeasureError, step_response.ModelError, model_fit.FitError,
            subprocess.SubprocessError, OSError) as error:
        print(f"loop: step comparison: {error}", file=sys.stderr)
        return False

    print(f"phase_step_deg = {720.0 * PHASE_STEP_SHARE:.4g}")
    print(f"frequency_step_pct = {-100.0 * PERIOD_CHANGE:.4g}")
    print(f"step_lock_position_deg = {state['lock_deg']:.2f}")
    print(f"step_start_position_deg = {state['start_deg']:.2f}")
    print(f"model_start_position_deg = {start_deg:.2f}")
    print(f"step_missed_cycles = {state['missed_cycles']}")
    print(f"step_rise_latency_ps = {state['rise_latency'] * 1e12:.2f}")
    print(f"step_fall_latency_ps = {state['fall_latency'] * 1e12:.2f}")
    print(f"step_pick_latency_ps = {state['pick_latency'] * 1e12:.2f}")
    print(f"step_pick_position_deg = {state['pick_deg']:.2f}")
    print(f"step_output_delay_ps = {state['output_delay'] * 1e12:.2f}")
    print(f"step_pulse_width_ps = {state['pulse_width'] * 1e12:.2f}")
    print(f"step_zero_trim = {state['t0']}")
    print(f"step_gated = {int(state['gating'] is not None)}")
    for name, value in extra.items():
        print(f"model_{name} = {value:.4g}" if isinstance(value, float) else f"model_{name} = {value}")
    for prefix, found in (("", transistors), ("model_", model)):
        for name, value in found.items():
            if name == "gating_period_ns":
                print(f"{prefix}step_gating_period_ns = {value:.4g}")
                continue
            step = "phase_step" if name in ("tau_ns", "t63_ns", "overshoot_pct") else "frequency_step"
            print(f"{prefix}{step}_{name} = {value:.4g}")
    print(f"phase_step_error_pct = {phase_error:.4g}")
    print(f"frequency_step_error_pct = {frequency_error:.4g}")
    return True


# kept transistor runs

def kept_corner(run_dir):
    """Corner name on the first line of a run folder's header."""
    lines = (Path(run_dir) / "header.spice").read_text().splitlines()
    if not lines or not lines[0].startswith("* ") or len(lines[0].split()) != 2:
        raise spice.SimError(f"{run_dir}/header.spice does not start with a corner name")
    return lines[0].split()[1]


def kept_setting(folder):
    """Band and code of a kept bench folder's preset."""
    path = Path(folder) / "preset.txt"
    if not path.is_file():
        raise spice.SimError(f"{path}: no such file")
    found = spice.figures(path.read_text(errors="replace"))
    if set(found) != {"band", "code"}:
        raise spice.SimError(f"{path}: expected a band and a code")
    return int(found["band"]), int(found["code"])


def reset_codes(path, vdd, band, code, clock_start):
    """Preset codes of a loop run, read from the logic's outputs before the first clock edge.

    The logic leaves reset only at its second ckl edge, so its code, trim and coarse delay show
    the reset values of its library until then. The code must be the preset's.
    """
    names = ([f"offset{i}" for i in range(6)] + [f"delay{i}" for i in range(3)]
             + [f"dac_u{i}" for i in range(15)] + [f"dac_b{i}" for i in range(5)])
    time_s, data = read_until(path, names, clock_start)
    if len(time_s) < 2:
        raise measure.MeasureError(f"{path}: no sample before the first clock edge")
    found = {"band": band, "code": int(dac_code(data, vdd)[-1]),
             "t0": int(bus_value(data, "offset", 6, vdd)[-1]),
             "delay": int(bus_value(data, "delay", 3, vdd)[-1])}
    if found["code"] != code:
        raise measure.MeasureError(f"{path}: code {found['code']} before the first clock edge, "
                                   f"the preset is {code}")
    return found


def kept_clock_start(deck, stop_ns, steps):
    """Start of the first forwarded-clock edge of a kept loop deck, in ps.

    The clock is drawn again from that start, and every breakpoint of the deck's own source
    must match it.
    """
    text = Path(deck).read_text()
    match = re.search(r"^vsp sp 0 pwl\(\n((?:\+ .*\n)+)", text, re.M)
    if not match:
        raise spice.SimError(f"{deck}: no forwarded-clock source")
    words = match.group(1).replace("+", " ").replace(")", " ").split()
    try:
        times = np.array([float(word.removesuffix("p")) for word in words[0::2]])
    except ValueError:
        raise spice.SimError(f"{deck}: the clock source holds a non-number") from None
    if len(times) < 3:
        raise spice.SimError(f"{deck}: the clock source has no edge")
    start = times[1]
    drawn = step_response.pwl_points(*clock_edges(stop_ns, start, steps=steps), CLOCK_LOW,
                                     CLOCK_HIGH, CLOCK_EDGE)
    drawn = np.array([t for t, _ in drawn]) * 1e12
    if len(drawn) != len(times) or np.max(np.abs(drawn - times)) > 1e-3:
        raise spice.SimError(f"{deck}: its clock is not the one drawn from {start:.4f} ps with "
                             f"steps at {steps[0]} and {steps[1]} ns and a stop at {stop_ns} ns")
    return start


def kept_comparison(kept, workdir, steps, stop_ns, logic):
    """The model side of the step comparison, from a kept loop bench folder.

    The transistor run, the parked ring runs and the ring's response tables are read as the
    bench left them. The preset codes are read from the logic's outputs before the first clock
    edge. The model is built and run, and the slimmer's pulse table is measured when the folder
    has none.
    """
    kept = Path(kept).resolve()
    run_dir = kept / "loop"
    try:
        corner = kept_corner(run_dir)
        vdd = spice.corner_value(run_dir, "vdd")
        band, preset_code = kept_setting(kept)
        _, data = read_until(run_dir / "loop.txt",
                             [f"dac_u{i}" for i in range(15)] + [f"dac_b{i}" for i in range(5)],
                             steps[0] * 1e-9)
        code = int(dac_code(data, vdd)[-1])
        low, high = parked_neighbours(code)
        frequencies = [ringdeck.read_settled(kept / "ring", band, c) for c in (low, code, high)]
        _, lsb, f_code = parked_slope(band, code, *frequencies)
        clock_start_ps = kept_clock_start(run_dir / "loop.sp", stop_ns, steps)
        start_codes = reset_codes(run_dir / "loop.txt", vdd, band, preset_code,
                                  clock_start_ps * 1e-12)
    except (spice.SimError, measure.MeasureError, OSError) as error:
        print(f"loop: kept run: {error}", file=sys.stderr)
        return False
    print(f"preset_band = {band}")
    print(f"code_end = {code}")
    print(f"lsb_mhz = {lsb / 1e6:.6g}")
    print(f"clock_start_ps = {clock_start_ps:.2f}")
    print(f"preset_t0 = {start_codes['t0']}")
    print(f"preset_delay = {start_codes['delay']}")

    def side_result():
        binary = step_response.build_model(workdir / "build", start_codes, logic)
        tables = {edge: kept / "model" / f"4g8_{edge}" / "prc_table.txt" for edge in ("rise", "fall")}
        return binary, tables, kept_positions(kept, workdir / "pulses", corner)

    return step_comparison(corner, side_result, workdir, run_dir, vdd, steps, stop_ns, band, lsb,
                           f_code, clock_start_ps)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
