"""Closed loop on transistors: ring band and code, preset logic, lock from a phase error."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
TARGET_HZ = 4.8e9
FORWARDED_HZ = TARGET_HZ / 2

# preset state of the ring at t = 0, a quarter cycle from the state the injection holds it in
RING_START = {"ri_p": 0.0, "ri_n": "vv0", "rq_p": "vv0", "rq_n": 0.0}


def code_lines(code):
    """Thermometer MSBs and binary LSBs of a 9-bit code, as the logic decodes them."""
    unary = [1 if (code >> 5) > i else 0 for i in range(15)]
    binary = [(code >> i) & 1 for i in range(5)]
    return unary, binary


# the ring's supply settles within about 3 ns of a preset start, so periods are counted after it
SETTLE_NS = 3.5


def ring_deck(band, code, stop_ns=6.5, first=1, last=5):
    unary, binary = code_lines(code)
    sources = [f"vbt{i} bt{i} 0 {{vdd*{1 if band > i else 0}}}" for i in range(7)]
    sources += [f"vu{i} du{i} 0 {{vdd*{bit}}}" for i, bit in enumerate(unary)]
    sources += [f"vb{i} db{i} 0 {{vdd*{bit}}}" for i, bit in enumerate(binary)]
    dac_nodes = " ".join([f"du{i}" for i in range(15)] + [f"db{i}" for i in range(5)])
    band_nodes = " ".join(f"bt{i}" for i in range(7))
    return f"""ring frequency at band {band} code {code}
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
vrun run 0 {{vdd}}
vinj inj 0 0
vinjb injb 0 {{vdd}}
* one release pulse sets the latch; a periodic source here ends the run on a tiny step
vrel rel 0 pwl(0 0 5p 0 10p {{vdd}} 30p {{vdd}} 35p 0)
vrelb relb 0 pwl(0 {{vdd}} 5p {{vdd}} 10p 0 30p 0 35p {{vdd}})
xring inj injb rel relb bt2 run ri_p ri_n rq_p rq_n vv en vdd 0 ring
xbank ri_p ri_n rq_p rq_n {band_nodes} vdd 0 bank
xdac vv en vbp {dac_nodes} vdd 0 dac
xbias vv en vbp vdd 0 bias
xbuf_i ri_p ri_n ip in en 0 0 0 0 vdd 0 0 0 0 vdd vdd 0 buffer
xbuf_q rq_p rq_n qp qn en 0 0 0 0 vdd 0 0 0 0 vdd vdd 0 buffer
xsampler ri_p ri_n rq_p rq_n 0 0 0 0 0 0 0 0 vdd bb qpol vdd 0 sampler
xdiv ip 0 vdd c0 c0n vdd 0 div2
cip ip 0 10f
cin in 0 10f
cqp qp 0 10f
cqn qn 0 10f
{chr(10).join(sources)}
.ic v(ri_p)=0 v(ri_n)=0.45 v(rq_p)=0.45 v(rq_n)=0 v(en)={{vdd}} v(xring.en_b)=0 v(xring.l_x)=0
.ic v(vv)=0.46 v(xring.vr)=0.46
* a 2 ps step ended some of these runs on a vanishing step exactly at the stop time
.option method=trap
.tran 2.5p {stop_ns}n uic
.control
run
let vi = v(ri_p) - v(ri_n)
meas tran t1 when vi=0 rise={first} td={SETTLE_NS}n
meas tran t2 when vi=0 rise={last} td={SETTLE_NS}n
let f = {last - first}/(t2 - t1)
echo "f_hz = $&f"
meas tran vv_settled avg v(vv) from={SETTLE_NS}n to={stop_ns}n
meas tran vr_settled avg v(xring.vr) from={SETTLE_NS}n to={stop_ns}n
echo "vv_settled = $&vv_settled"
echo "vr_settled = $&vr_settled"
echo run_done
.endc
.end
"""


def ring_run(workdir, band, code, stop_ns=6.5, last=5, corner=None):
    """Frequency and settled supplies of the free-running ring."""
    folder = Path(workdir) / f"ring_b{band}_c{code}"
    spice.prepare(folder, corner)
    deck = folder / "ring.sp"
    deck.write_text(ring_deck(band, code, stop_ns, last=last))
    figures = spice.figures(spice.run(deck, folder))
    missing = [name for name in ("f_hz", "vv_settled", "vr_settled") if name not in figures]
    if missing or figures["f_hz"] <= 0:
        raise spice.SimError(f"ring at band {band} code {code}: no {', '.join(missing) or 'frequency'}")
    return figures


def ring_frequency(workdir, band, code, stop_ns=6.5, last=5, corner=None):
    return ring_run(workdir, band, code, stop_ns, last, corner)["f_hz"]


def nearest_setting(workdir, target=TARGET_HZ, tries=4, corner=None):
    """The band whose mid-scale frequency is nearest the target, then the code nearest it.

    Band frequency falls with the band number, so the search walks from the middle band.
    """
    mids = {}
    band = 3
    while True:
        mids[band] = ring_frequency(workdir, band, 256, corner=corner)
        step = 1 if mids[band] > target else -1
        neighbour = band + step
        if not 0 <= neighbour <= 7:
            break
        if neighbour in mids:
            break
        mids[neighbour] = ring_frequency(workdir, neighbour, 256, corner=corner)
        if (mids[neighbour] > target) != (mids[band] > target):
            break
        band = neighbour
    band = min(mids, key=lambda b: abs(math.log(mids[b] / target)))

    # secant on the code, starting from a 30% span over the full scale
    known = {256: mids[band]}
    code = int(round(256 + (target / mids[band] - 1) / 0.3 * 511))
    for _ in range(tries):
        code = min(max(code, 0), 511)
        if code in known:
            break
        known[code] = ring_frequency(workdir, band, code, corner=corner)
        points = sorted(known.items(), key=lambda item: abs(item[1] - target))[:2]
        (c1, f1), (c2, f2) = points
        if f1 == f2:
            break
        code = int(round(c1 + (target - f1) * (c2 - c1) / (f2 - f1)))
    code = min(known, key=lambda c: abs(known[c] - target))
    return band, code, mids, known


def rtl_sources(makefile=ROOT / "rtl" / "rtl.mk"):
    """The logic's sources in the order rtl.mk gives them."""
    text = Path(makefile).read_text().replace("\\\n", " ")
    match = re.search(r"^RTL_SOURCES\s*:=\s*\$\(addprefix\s+\$\(RTL_ROOT\)/rtl/,([^)]*)\)", text, re.M)
    if not match:
        raise spice.SimError(f"{makefile}: no RTL_SOURCES")
    return [ROOT / "rtl" / name for name in match.group(1).split()]


def build_logic(workdir, band, code, t0, delay, control=0b1011):
    """The d_cosim library with the preset codes as reset values."""
    folder = Path(workdir) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".so").unlink(missing_ok=True)
    sources = [str(path) for path in rtl_sources()]
    args = ["ngspice", "vlnggen", "--", "--top-module", "suwquad_cosim",
            f"-GCONTROL_RESET={control}", f"-GBAND_RESET={band}", f"-GCODE_RESET={code}",
            f"-GT0_RESET={t0}", f"-GDELAY_RESET={delay}"] + sources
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


def loop_deck(stop_ns, clock_start_ps, rx_ic, supplies, duty=0.5):
    period = 1.0 / FORWARDED_HZ
    high = duty * period - 40e-12
    analog = instance_nodes(subckt_ports(ROOT / "spice" / "suwquad_analog.sp", "suwquad_analog"))
    logic = instance_nodes(subckt_ports(ROOT / "benches" / "logic.sp", "logic"))
    probes = ("v(ip) v(in) v(xdut.ri_p) v(xdut.ri_n) v(xdut.rq_p) v(xdut.rq_n) v(xdut.inj) v(xdut.pick) "
              "v(xdut.vv) v(ckin_p) v(ckin_n) v(bb) v(qpol) v(skip) "
              + " ".join(f"v(dac_u{i})" for i in range(15)) + " "
              + " ".join(f"v(dac_b{i})" for i in range(5)) + " "
              + " ".join(f"v(offset{i})" for i in range(6)) + " "
              + " ".join(f"v(delay{i})" for i in range(3)) + " v(locked) v(ckl)")
    return f"""suwquad closed loop
.include header.spice
.include cells.spice
.include suwquad_analog.sp
.include logic_glue.sp
vdd vdd 0 {{vdd}}

* forwarded clock, 50 ohm a side, 40 ps edges, 300 mVppd
vsp sp 0 pulse(0.275 0.425 {clock_start_ps:.3f}p 40p 40p {high} {period})
vsn sn 0 pulse(0.425 0.275 {clock_start_ps:.3f}p 40p 40p {high} {period})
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
.option method=trap
.tran 2p {stop_ns}n uic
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


RX_NODES = ("in_p", "in_n", "amp_n", "amp_p", "mid_p", "mid_n", "out_n", "out_p")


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


def plan_clock_start(crossings, latency, earliest, before_deg=45.0):
    """Clock start that puts the first pulse before_deg ahead of a rising I crossing.

    crossings are rising I crossings of the free-running ring, latency the time from the
    start of the first clock edge to the centre of the first pulse. The ring's crossings are
    continued at their mean period, and the earliest start is kept.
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


def evaluate(path, vdd, tolerance=5.0, settle_tail_ns=20.0):
    names = (["ip", "in", "ckin_p", "ckin_n", "locked"]
             + [f"dac_u{i}" for i in range(15)] + [f"dac_b{i}" for i in range(5)])
    time_s, data = measure.read_wrdata(path, names)

    # output edges against both edges of the forwarded clock
    edges = measure.crossings(time_s, data["ip"] - data["in"], 0.0, "rise")
    reference = measure.crossings(time_s, data["ckin_p"] - data["ckin_n"], 0.0, "both")
    if len(reference) < 8 or len(edges) < 8:
        raise measure.MeasureError("too few output or forwarded-clock edges")
    start = reference[0]
    edges = edges[edges > start]
    times, phase = measure.edge_phase(edges, reference)
    settled, final = measure.settle_time(times, phase, tolerance, tail=32)

    code = dac_code(data, vdd)
    changes = np.flatnonzero(np.diff(code) != 0)
    last_change = time_s[changes[-1] + 1] if len(changes) else 0.0
    moving = last_change > time_s[-1] - settle_tail_ns * 1e-9
    locked = data["locked"] > vdd / 2
    return {
        "lock_ns": (settled - start) * 1e9,
        "initial_error_deg": measure.initial_error(times, phase, final),
        "final_phase_deg": float(measure.wrap(final)),
        "slipped": int(measure.slipped(phase)),
        "code_start": int(code[np.searchsorted(time_s, start + 1e-9)]),
        "code_end": int(code[-1]),
        "code_last_change_ns": last_change * 1e9,
        "code_moving": int(moving),
        "locked_end": int(locked[-1]),
    }, (times - start, phase, final, settled - start)


def zero_state(path, vdd):
    """Offset trim, coarse delay, qpol and gatings of a loop run, for the log."""
    names = ([f"offset{i}" for i in range(6)] + [f"delay{i}" for i in range(3)]
             + ["skip", "qpol", "bb"])
    time_s, data = measure.read_wrdata(path, names)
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


def check_tools(plot):
    """Everything the bench needs, before any simulation."""
    import shutil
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


def probe_start(workdir, corner, rx_ic, supplies):
    """Clock start for a first pulse 45 degrees before a rising I crossing.

    A short run of the same deck with the clock starting at PROBE_START_PS gives the ring's
    free-running crossings before the first edge and the latency from that edge to the first
    injection pulse. The run up to the first edge does not depend on the clock's start, so the
    loop run with the planned start sees the same ring.
    """
    run_dir = spice.prepare(workdir, corner)
    deck = run_dir / "loop.sp"
    deck.write_text(loop_deck(PROBE_START_PS * 1e-3 + 0.6, PROBE_START_PS, rx_ic, supplies))
    spice.run(deck, run_dir)
    vdd = spice.corner_value(run_dir, "vdd")
    time_s, data = measure.read_wrdata(run_dir / "loop.txt", ["xdut.ri_p", "xdut.ri_n", "xdut.inj"])
    before = (time_s > 0.3e-9) & (time_s < PROBE_START_PS * 1e-12)
    crossings = measure.crossings(time_s[before], (data["xdut.ri_p"] - data["xdut.ri_n"])[before],
                                  0.0, "rise")
    latency = first_pulse(time_s, data["xdut.inj"], PROBE_START_PS * 1e-12, vdd) - PROBE_START_PS * 1e-12
    start, period = plan_clock_start(crossings, latency, EARLIEST_START_PS * 1e-12)
    return start * 1e12, latency * 1e12, period


def parked_error(workdir, band, code, corner):
    """Free-running frequency of the parked code against the injection, in LSB of the local slope."""
    low, high = max(code - 8, 0), min(code + 8, 511)
    f_code = ring_frequency(workdir, band, code, corner=corner)
    f_low = ring_frequency(workdir, band, low, corner=corner)
    f_high = ring_frequency(workdir, band, high, corner=corner)
    lsb = (f_high - f_low) / (high - low)
    if lsb <= 0:
        raise spice.SimError(f"band {band}: frequency does not rise with the code near {code}")
    return (f_code - 2 * FORWARDED_HZ) / lsb, lsb


def main(argv):
    parser = argparse.ArgumentParser(description="closed-loop lock on transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stop-ns", type=float, default=120.0)
    parser.add_argument("--plot", help="write a PNG of the output phase")
    parser.add_argument("--band", type=int, help="skip the ring search")
    parser.add_argument("--code", type=int, help="skip the ring search")
    parser.add_argument("--t0", type=int, default=32, help="split code of the sampler's trim")
    parser.add_argument("--delay", type=int, default=3, help="coarse delay at reset")
    args = parser.parse_args(argv)

    workdir = Path(args.dir or ROOT / "build" / "loop" / args.corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        check_tools(args.plot)
        if args.band is None or args.code is None:
            band, code, mids, _ = nearest_setting(workdir / "ring", corner=args.corner)
            for b, f in mids.items():
                print(f"ring_mid_band{b}_ghz = {f / 1e9:.4f}")
        else:
            band, code = args.band, args.code
        preset = ring_run(workdir / "preset", band, code, corner=args.corner)
        print(f"ring_preset_ghz = {preset['f_hz'] / 1e9:.4f}")
        print(f"preset_band = {band}")
        print(f"preset_code = {code}")
        print(f"preset_t0 = {args.t0}")
        print(f"preset_delay = {args.delay}")

        library = build_logic(workdir, band, code, args.t0, args.delay)
        glue = logic_glue(library)
        rx_ic = bias_lines(rx_bias(workdir / "rx", args.corner))
        supplies = (preset["vv_settled"], preset["vr_settled"])
        probe_dir = spice.prepare(workdir / "probe", args.corner)
        lay_top(probe_dir, glue)
        clock_start_ps, latency_ps, period = probe_start(probe_dir, args.corner, rx_ic, supplies)
        print(f"clock_start_ps = {clock_start_ps:.2f}")
        print(f"pulse_latency_ps = {latency_ps:.2f}")
        print(f"free_running_ghz = {1e-9 / period:.4f}")

        run_dir = spice.prepare(workdir / "loop", args.corner)
        lay_top(run_dir, glue)
        deck = run_dir / "loop.sp"
        deck.write_text(loop_deck(args.stop_ns, clock_start_ps, rx_ic, supplies))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        text = spice.run(deck, run_dir)
        loop_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - usage
        stats = {line.split("=")[0].strip(): line.split("=")[1].strip()
                 for line in text.splitlines() if "=" in line and "Transient" in line}
        points = float(stats.get("Transient timepoints", "nan"))

        vdd = spice.corner_value(run_dir, "vdd")
        figures, trace = evaluate(run_dir / "loop.txt", vdd)
        figures.update(zero_state(run_dir / "loop.txt", vdd))
        error_lsb, lsb = parked_error(workdir / "parked", band, figures["code_end"], args.corner)
        figures["parked_error_lsb"] = float(error_lsb)
        figures["lsb_mhz"] = lsb / 1e6
    except (spice.SimError, measure.MeasureError, subprocess.SubprocessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"loop_timepoints = {points:.0f}")
    print(f"loop_step_ms = {1e3 * loop_cpu / points:.4g}")
    print(f"loop_run_core_minutes = {loop_cpu / 60:.3g}")
    print(f"loop_core_minutes = {(time.time() - started) / 60:.3g}")

    if args.plot:
        from plot_lock import plot_lock
        times, phase, final, settled = trace
        plot_lock(args.plot, times + 0.0, phase, final, settled, 5.0, 0.0)

    failed = figures["slipped"] or figures["code_moving"]
    if failed:
        print("loop: the code was still moving at the end of the run or a cycle slipped",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
