"""Closed loop on transistors: ring band and code, preset logic, lock from a phase error."""

import argparse
import math
import os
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
RTL = ["suwquad_cosim.sv", "suwquad_logic.sv", "suwquad_regs.sv", "suwquad_track.sv",
       "suwquad_dac_decode.sv"]
TARGET_HZ = 4.8e9
FORWARDED_HZ = TARGET_HZ / 2

# preset state of the ring at t = 0, a quarter cycle from the state the injection holds it in
RING_START = {"ri_p": 0.0, "ri_n": "vv0", "rq_p": "vv0", "rq_n": 0.0}


def code_lines(code):
    """Thermometer MSBs and binary LSBs of a 9-bit code, as the logic decodes them."""
    unary = [1 if (code >> 5) > i else 0 for i in range(15)]
    binary = [(code >> i) & 1 for i in range(5)]
    return unary, binary


def ring_deck(band, code, stop_ns=4.4, first=4, last=10):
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
vrel rel 0 0
vrelb relb 0 {{vdd}}
xring inj injb rel relb run ri_p ri_n rq_p rq_n vv en vdd 0 ring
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
.ic v(ri_p)=0 v(ri_n)=0.45 v(rq_p)=0.45 v(rq_n)=0 v(en)=0.65 v(xring.l_x)=0 v(xring.l_a)=0.6 v(vv)=0.45
.option method=trap
.tran 2p {stop_ns}n
.control
run
let vi = v(ri_p) - v(ri_n)
meas tran t1 when vi=0 rise={first}
meas tran t2 when vi=0 rise={last}
let f = {last - first}/(t2 - t1)
echo "f_hz = $&f"
echo run_done
.endc
.end
"""


def ring_frequency(workdir, band, code, stop_ns=4.4, last=10, corner=None):
    folder = Path(workdir) / f"ring_b{band}_c{code}"
    spice.prepare(folder, corner)
    deck = folder / "ring.sp"
    deck.write_text(ring_deck(band, code, stop_ns, last=last))
    text = spice.run(deck, folder)
    figures = spice.figures(text)
    if "f_hz" not in figures or figures["f_hz"] <= 0:
        raise spice.SimError(f"ring at band {band} code {code}: no frequency")
    return figures["f_hz"]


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


def build_logic(workdir, band, code, zero=32, control=0b011):
    """The d_cosim library with the preset codes as reset values."""
    folder = Path(workdir) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".so").unlink(missing_ok=True)
    sources = [str(ROOT / "rtl" / name) for name in RTL]
    args = ["ngspice", "vlnggen", "--", "--top-module", "suwquad_cosim",
            f"-GCONTROL_RESET={control}", f"-GBAND_RESET={band}", f"-GCODE_RESET={code}",
            f"-GZERO_RESET={zero}"] + sources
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


def loop_deck(stop_ns, delay_ps, duty=0.5):
    period = 1.0 / FORWARDED_HZ
    high = duty * period - 40e-12
    controls = (" ".join(f"band_t{i}" for i in range(7)) + " "
                + " ".join(f"dac_u{i}" for i in range(15)) + " "
                + " ".join(f"dac_b{i}" for i in range(5))
                + " pick_edge " + " ".join(f"offset{i}" for i in range(6))
                + " short_inputs gate prst_n det_sel0 det_sel1 chop "
                + " ".join(f"skew{i}" for i in range(5)) + " "
                + " ".join(f"duty_i{i}" for i in range(5)) + " "
                + " ".join(f"duty_q{i}" for i in range(5)))
    logic_ports = ("ckl cnt0 cnt1 cnt2 bb det rst_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 run "
                   + controls + " locked cal_fail clock_lost vdd 0")
    analog_ports = "ckin_p ckin_n ip in qp qn ckl cnt0 cnt1 cnt2 bb det run " + controls + " rst_n vdd 0"
    probes = ("v(ip) v(in) v(xdut.ri_p) v(xdut.ri_n) v(xdut.rq_p) v(xdut.rq_n) v(xdut.inj) v(xdut.pick) "
              "v(xdut.vv) v(ckin_p) v(ckin_n) v(bb) "
              + " ".join(f"v(dac_u{i})" for i in range(15)) + " "
              + " ".join(f"v(dac_b{i})" for i in range(5)) + " v(locked) v(ckl)")
    return f"""suwquad closed loop
.include header.spice
.include cells.spice
.include {ROOT / 'spice' / 'suwquad_analog.sp'}
.include logic_glue.sp
vdd vdd 0 {{vdd}}

* forwarded clock, 50 ohm a side, 40 ps edges, 300 mVppd
vsp sp 0 pulse(0.275 0.425 {delay_ps}p 40p 40p {high} {period})
vsn sn 0 pulse(0.425 0.275 {delay_ps}p 40p 40p {high} {period})
rsp sp ckin_p 50
rsn sn ckin_n 50

* reset pulse wakes the logic at its preset codes
vrst rst_n 0 pwl(0 {{vdd}} 2p {{vdd}} 4p 0 300p 0 320p {{vdd}})

xdut {analog_ports} suwquad_analog
xlogic {logic_ports} logic
cip ip 0 10f
cin in 0 10f
cqp qp 0 10f
cqn qn 0 10f

* preset voltages: ring state, supply and the receiver's bias, so the run starts from them
.ic v(xdut.ri_p)=0 v(xdut.ri_n)=0.45 v(xdut.rq_p)=0.45 v(xdut.rq_n)=0 v(xdut.en)=0.65
.ic v(xdut.vv)=0.46 v(xdut.xring.vr)=0.46
.ic v(xdut.xrx.in_p)=0.35 v(xdut.xrx.in_n)=0.35 v(xdut.xrx.amp_n)=0.35 v(xdut.xrx.amp_p)=0.35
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


def dac_code(data, vdd):
    """Code from the dac lines as the logic drives them."""
    unary = sum((data[f"dac_u{i}"] > vdd / 2).astype(int) for i in range(15))
    binary = sum((data[f"dac_b{i}"] > vdd / 2).astype(int) << i for i in range(5))
    return unary * 32 + binary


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


def main(argv):
    parser = argparse.ArgumentParser(description="closed-loop lock on transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stop-ns", type=float, default=100.0)
    parser.add_argument("--plot", help="write a PNG of the output phase")
    parser.add_argument("--band", type=int, help="skip the ring search")
    parser.add_argument("--code", type=int, help="skip the ring search")
    args = parser.parse_args(argv)

    workdir = Path(args.dir or ROOT / "build" / "loop" / args.corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        if args.band is None or args.code is None:
            band, code, mids, known = nearest_setting(workdir / "ring", corner=args.corner)
            for b, f in mids.items():
                print(f"ring_mid_band{b}_ghz = {f / 1e9:.4f}")
            print(f"ring_preset_ghz = {known[code] / 1e9:.4f}")
        else:
            band, code = args.band, args.code
        print(f"preset_band = {band}")
        print(f"preset_code = {code}")

        library = build_logic(workdir, band, code)
        run_dir = spice.prepare(workdir / "loop", args.corner)
        (run_dir / "logic_glue.sp").write_text(logic_glue(library))
        deck = run_dir / "loop.sp"
        deck.write_text(loop_deck(args.stop_ns, delay_ps=60))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        text = spice.run(deck, run_dir)
        loop_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - usage
        stats = {line.split("=")[0].strip(): line.split("=")[1].strip()
                 for line in text.splitlines() if "=" in line and "Transient" in line}
        points = float(stats.get("Transient timepoints", "nan"))

        vdd = spice.corner_value(run_dir, "vdd")
        figures, trace = evaluate(run_dir / "loop.txt", vdd)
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
