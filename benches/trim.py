#!/usr/bin/env python3
"""Phase-spacing trim over mismatch seeds at one corner."""

import argparse
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import detector_offsets
import measure
import ringdeck
import sampler_offset
import spice
import trim_measure

NS = 1e-9
SEEDS = (1, 2, 3, 4, 5)
SIGMA_V = sampler_offset.SIGMA_V
CASES = spice.ROOT / "tests" / "cases" / "trim_cases.toml"

# Settings nearest each target, from the ring bench's mismatched start in the sign-off run of
# ca0ef5c and, for the wire corners, its margins run. Mismatch moves a seed's ring by up to about
# 4% at these settings; a seed more than MAX_OFF from its target fails the bench rather than
# trimming at another frequency.
SETTINGS = {
    "tt": {"4p8": (2, 124), "3p2": (6, 205)},
    "ss": {"4p8": (1, 234), "3p2": (5, 242)},
    "ff": {"4p8": (3, 146), "3p2": (7, 283)},
    "ss_wires": {"4p8": (0, 293), "3p2": (4, 239)},
    "ff_wires": {"4p8": (3, 227), "3p2": (6, 189)},
}
TARGETS = {"4p8": 4.8e9, "3p2": 3.2e9}
MAX_OFF = 0.05
NICE = 5

DUTY_BITS, SKEW_BITS = 5, 6
DUTY_MID, SKEW_MID = 16, 32
# second code set of the characterising run, near the middle of where the searches end
DUTY_STEP, SKEW_STEP = 8, 16

# The self-bias of the buffers settles with a time constant of 0.8 to 1 ns, the skew loads near 1 ns
# and the ring's supply near 0.9 ns, but from the preset the outputs' delay behind the ring moves
# 2.3 degrees between 5 and 9 ns at ss and 0.25 degrees more by 13 ns. That drift would enter
# every output's edge slope, so the first window is read after 9 ns. Every code step is read 3 ns
# after it, which leaves the slopes within about 5%; the trimmed outputs are read 4.5 ns after
# their codes.
FIRST_NS = 9.0
STEP_NS = 3.0
WINDOW_CYCLES = 4
STEPS_PER_PERIOD = 50

PROBES = trim_measure.OUTPUTS + ("ri_p", "ri_n", "rq_p", "rq_n")


@dataclass(frozen=True)
class Codes:
    duty: tuple = (DUTY_MID,) * 4
    skew: int = SKEW_MID

    def shifted(self, duty, skew):
        return Codes(tuple(code + duty for code in self.duty), self.skew + skew)


def bits(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} outside {width} bits")
    return [(code >> index) & 1 for index in range(width)]


EDGE_S = 20e-12


def code_sources(schedule):
    """Sources of every code bit, from a list of (start time, Codes) beginning at time 0.

    Each change is a 20 ps ramp that begins at its start time.
    """
    if not schedule or schedule[0][0] != 0:
        raise ValueError("a code schedule starts at time 0")
    names = [f"{prefix}{i}" for prefix in ("dip", "din", "dqp", "dqn") for i in range(DUTY_BITS)]
    names += [f"sk{i}" for i in range(SKEW_BITS)]
    levels = []
    for start, codes in schedule:
        found = [bit for code in codes.duty for bit in bits(code, DUTY_BITS)]
        levels.append((start, found + bits(codes.skew, SKEW_BITS)))

    lines = []
    for index, name in enumerate(names):
        points = [(0.0, levels[0][1][index])]
        for start, found in levels[1:]:
            if found[index] != points[-1][1]:
                points += [(start, points[-1][1]), (start + EDGE_S, found[index])]
        if len(points) == 1:
            lines.append(f"v{name} {name} 0 {{vdd*{points[0][1]}}}")
        else:
            pwl = " ".join(f"{t:.6g} {{vdd*{v}}}" for t, v in points)
            lines.append(f"v{name} {name} 0 pwl({pwl})")
    return "\n".join(lines)


@dataclass
class Draw:
    """A seed's mismatched cells."""
    text: str
    ring: str
    bank: str
    buffer_i: str
    buffer_q: str
    detector: str


def draw(seed, sigma=SIGMA_V):
    """Ring and bank drawn first, as in the ring bench's mismatched start, then the buffers; the
    detector is the one its offset bench draws for the same seed."""
    text = sampler_offset.inline_includes(spice.cells_text())
    rng = np.random.default_rng(seed)
    copies = []
    for cell, suffix in (("ring", f"seed{seed}"), ("bank", f"seed{seed}"),
                         ("buffer", f"seed{seed}_i"), ("buffer", f"seed{seed}_q")):
        copy_text, name = sampler_offset.mismatched(text, cell, suffix, rng, sigma)
        copies.append((copy_text, name))
    detector_text, detector, _ = detector_offsets.cells(seed, sigma)
    copies.append((detector_text, detector))
    return Draw("\n".join(text for text, _ in copies), *(name for _, name in copies))


@dataclass(frozen=True)
class Case:
    """A fixed draw: delvtrand in volts by instance path inside one buffer, all else nominal."""
    name: str
    buffer: str
    targets: tuple
    offsets: dict

    @property
    def label(self):
        return f"case_{self.name}"


def read_cases(path=CASES):
    """The fixed draws of a cases file; anything missing or garbled fails."""
    cases = []
    for entry in measure.case_tables(path, "trim cases"):
        name, buffer = entry["name"], entry.get("buffer")
        targets, offsets = entry.get("targets"), entry.get("offsets_mv")
        if buffer not in ("i", "q"):
            raise measure.MeasureError(f"trim case {name}: buffer {buffer!r}, not i or q")
        if not targets or any(target not in TARGETS for target in targets):
            raise measure.MeasureError(f"trim case {name}: targets {targets!r} not among "
                                       f"{sorted(TARGETS)}")
        if not offsets or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                  for value in offsets.values()):
            raise measure.MeasureError(f"trim case {name}: offsets_mv must map devices to numbers")
        cases.append(Case(name, buffer, tuple(targets),
                          {path: value * 1e-3 for path, value in offsets.items()}))
    return cases


def case_draw(case):
    """The cells of a fixed draw: its buffer's copy with the offsets, every other cell as drawn."""
    text = sampler_offset.inline_includes(spice.cells_text())
    copy_text, name = sampler_offset.offset_copy(text, "buffer", case.label, case.offsets)
    buffers = {"i": "buffer", "q": "buffer"}
    buffers[case.buffer] = name
    return Draw(copy_text, "ring", "bank", buffers["i"], buffers["q"], "detector")


def output_lines(cells, detector=True):
    """Both buffers on the code sources, I's skew held at mid-scale, and the detector's load."""
    duty = lambda prefix: " ".join(f"{prefix}{i}" for i in range(5))
    skew_mid = " ".join(["0"] * 5 + ["vdd"])
    skew = " ".join(f"sk{i}" for i in range(6))
    lines = (f"xbuf_i ri_p ri_n ip in en {skew_mid} {duty('dip')} {duty('din')} vdd 0 "
             f"{cells.buffer_i}\n"
             f"xbuf_q rq_p rq_n qp qn en {skew} {duty('dqp')} {duty('dqn')} vdd 0 "
             f"{cells.buffer_q}")
    if detector:
        lines += ("\n* detector in its state after calibration, mode 5 with chop high\n"
                  f"xdetector ip in qp qn vdd 0 vdd vdd det_p det_n vdd 0 {cells.detector}")
    return lines


SENSE_IC = (".ic v(xbuf_i.xpath_p.sense)={vdd/2} v(xbuf_i.xpath_n.sense)={vdd/2}\n"
            ".ic v(xbuf_q.xpath_p.sense)={vdd/2} v(xbuf_q.xpath_n.sense)={vdd/2}")


def trim_deck(setting, cells, schedule, stop_s, step_ps, state=None, detector=True):
    band, code = setting
    ring_cells = ringdeck.Cells(cells.text, cells.ring, cells.bank)
    body = ringdeck.netlist(band, code, cells=ring_cells, outputs=output_lines(cells, detector))
    body += code_sources(schedule) + "\n"
    if state is None:
        body += SENSE_IC + "\n"
    title = f"trim at band {band} code {code}"
    return ringdeck.deck(title, body, stop_s, state=state, probes=PROBES, step_ps=step_ps)


def max_step_ps(target_hz):
    return int(1e12 / target_hz / STEPS_PER_PERIOD)


def run(folder, corner, setting, target_hz, cells, schedule, stop_s, state=None, detector=True):
    """One transistor run, as (time, traces, final state)."""
    folder = spice.prepare(folder, corner)
    ringdeck.run_at_smaller_steps(
        folder, "trim", stop_s,
        lambda stop, step: trim_deck(setting, cells, schedule, stop, step, state, detector),
        max_step_ps(target_hz))
    time, traces = measure.read_wrdata(folder / "ring.txt", list(PROBES))
    return time, traces, ringdeck.read_state(folder / "state.raw")


FINAL_NS = 4.5


def window_ends(target_hz, count):
    """End of each window of a characterising run: the first after FIRST_NS from the preset,
    each later one STEP_NS after the code step that follows the one before by a period."""
    period = 1.0 / target_hz
    ends = [FIRST_NS * NS + WINDOW_CYCLES * period]
    while len(ends) < count:
        ends.append(ends[-1] + period + STEP_NS * NS + WINDOW_CYCLES * period)
    return ends


def characterise(folder, corner, setting, target_hz, cells):
    """The outputs at mid-scale, with the duty codes stepped, and with the skew stepped as well.

    Each code step comes a period after the window before it ends, because that window's
    later edges are read up to a period past its end. The detector is left out of this run,
    which it would slow by half, and is in place for the trimmed outputs, so its load shows in
    the difference between the predicted and the trimmed figures. Returns the three windows'
    figures, the run's final state and the run itself.
    """
    period = 1.0 / target_hz
    stepped = Codes().shifted(DUTY_STEP, 0)
    schedule_codes = [Codes(), stepped, stepped.shifted(0, SKEW_STEP)]
    ends = window_ends(target_hz, len(schedule_codes))
    schedule = [(0.0, schedule_codes[0])] + [(end + period, codes) for end, codes
                                              in zip(ends[:-1], schedule_codes[1:])]
    time, traces, state = run(folder, corner, setting, target_hz, cells, schedule,
                              ends[-1] + period * 1.5, detector=False)
    level = spice.corner_value(folder, "vdd") / 2
    windows = [trim_measure.outputs(time, traces, end - WINDOW_CYCLES * period, end, level)
               for end in ends]
    return windows, state, (time, traces)


def final(folder, corner, setting, target_hz, cells, codes, state):
    """The outputs at the trimmed codes, from the characterising run's final state, or from the
    preset where the operating point from that state fails."""
    period = 1.0 / target_hz
    end = FINAL_NS * NS + WINDOW_CYCLES * period
    try:
        time, traces, _ = run(folder, corner, setting, target_hz, cells, [(0.0, codes)],
                              end + period * 1.5, state)
    except spice.SimError:
        # At ff one draw's operating point from the whole state fails in the release latch;
        # such a run starts from the preset instead and is read as the first window is.
        end = FIRST_NS * NS + WINDOW_CYCLES * period
        time, traces, _ = run(folder, corner, setting, target_hz, cells, [(0.0, codes)],
                              end + period * 1.5)
    level = spice.corner_value(folder, "vdd") / 2
    return trim_measure.outputs(time, traces, end - WINDOW_CYCLES * period, end, level)


@dataclass
class Response:
    """Each output's duty and edge phase against its codes, linear about mid-scale."""
    duty: dict
    duty_slope: dict
    edge: dict
    edge_slope: dict
    skew_slope: dict
    duty_skew_slope: dict

    @classmethod
    def fit(cls, mid, stepped, skewed):
        names = trim_measure.OUTPUTS
        return cls(
            duty={k: mid[f"duty_{k}"] for k in names},
            duty_slope={k: (stepped[f"duty_{k}"] - mid[f"duty_{k}"]) / DUTY_STEP for k in names},
            edge={k: mid[f"edge_{k}"] for k in names},
            edge_slope={k: (stepped[f"edge_{k}"] - mid[f"edge_{k}"]) / DUTY_STEP for k in names},
            skew_slope={k: (skewed[f"edge_{k}"] - stepped[f"edge_{k}"]) / SKEW_STEP
                        for k in names},
            duty_skew_slope={k: (skewed[f"duty_{k}"] - stepped[f"duty_{k}"]) / SKEW_STEP
                             for k in names})

    def predict(self, codes):
        """Duty in percent and edge phase in degrees of each output at codes."""
        duty, edge = {}, {}
        for index, name in enumerate(trim_measure.OUTPUTS):
            own = codes.duty[index] - DUTY_MID
            skew = (codes.skew - SKEW_MID) if name.startswith("q") else 0
            duty[name] = self.duty[name] + self.duty_slope[name] * own \
                + self.duty_skew_slope[name] * skew
            edge[name] = self.edge[name] + self.edge_slope[name] * own \
                + self.skew_slope[name] * skew
        return duty, edge


# the logic's searches through d_cosim, against the measured responses

MODES = {0: "ip", 1: "in", 2: "qp", 3: "qn"}
QUAD_MODES = {4: ("ip", "qp"), 5: ("in", "qn")}
DEGREES_PER_PCT = 1.8


def bit_sum(prefix, width):
    """The code on a group of logic outputs, each bit read at vdd/2."""
    return "(" + "+".join(f"{2 ** i}*u(v({prefix}{i})-vdd/2)" for i in range(width)) + ")"


def linear(value, terms):
    """value plus each slope times its offset expression, as a B-source expression."""
    text = f"{value:.6g}"
    for slope, offset in terms:
        text += f"+({slope:.6g})*({offset})"
    return text


def detector_lines(response, flips):
    """The decision of the detector and comparator as B-sources on the logic's outputs.

    Each mode's measured quantity is in percent: the selected output's duty, or the XOR's duty
    (50% plus the lag beyond 90 degrees over 1.8 degrees). flips holds, for each mode and chop
    state, the quantity at which the decision changes. With chop low det is high above it, with
    chop high below it. Node voltages carry the codes and quantities as plain numbers.
    """
    lines = []
    for name in trim_measure.OUTPUTS:
        lines.append(f"bcode_{name} code_{name} 0 v={bit_sum('duty_' + name, DUTY_BITS)}-{DUTY_MID}")
    lines.append(f"bcode_skew code_skew 0 v={bit_sum('skew', SKEW_BITS)}-{SKEW_MID}")
    edge = {}
    for mode, name in MODES.items():
        terms_duty = [(response.duty_slope[name], f"v(code_{name})")]
        terms_edge = [(response.edge_slope[name], f"v(code_{name})")]
        if name.startswith("q"):
            terms_duty.append((response.duty_skew_slope[name], "v(code_skew)"))
            terms_edge.append((response.skew_slope[name], "v(code_skew)"))
        edge[name] = f"v(edge_{name})"
        lines.append(f"bedge_{name} edge_{name} 0 v={linear(response.edge[name], terms_edge)}")
        lines.append(f"bq{mode} q{mode} 0 v={linear(response.duty[name], terms_duty)}")
    for mode, (lead, lag) in QUAD_MODES.items():
        lines.append(f"bq{mode} q{mode} 0 v=50+({edge[lag]}-{edge[lead]})/{DEGREES_PER_PCT}")
    bit = lambda node: f"u(v({node})-vdd/2)"
    s0, s1, s2, chop = bit("det_sel0"), bit("det_sel1"), bit("det_sel2"), bit("chop")
    select = {0: f"(1-{s2})*(1-{s1})*(1-{s0})", 1: f"(1-{s2})*(1-{s1})*{s0}",
              2: f"(1-{s2})*{s1}*(1-{s0})", 3: f"(1-{s2})*{s1}*{s0}", 4: f"{s2}*(1-{s0})",
              5: f"{s2}*{s0}"}
    for mode in select:
        lines.append(f"bup{mode} up{mode} 0 v=(1-{chop})*u(v(q{mode})-({flips[(mode, 0)]:.6g}))"
                     f"+{chop}*u(({flips[(mode, 1)]:.6g})-v(q{mode}))")
    decision = "+".join(f"{select[mode]}*v(up{mode})" for mode in select)
    lines.append(f"bdet det_raw 0 v=vdd*({decision})")
    return "\n".join(lines)


# register port: a write of the request bit to the trim register starts a calibration with the
# rest of the logic idle; reading that register then shows busy (bit 6) and done (bit 7)
TRIM_ADDRESS = 0x7
TRIM_REQUEST = 0x10
SETTLE_CYCLES = 12
DECISIONS = 4 * 2 * DUTY_BITS + 2 * 2 * SKEW_BITS
# cycles from the request to the end, with a spare decision's worth for every search
SEARCH_CYCLES = (DECISIONS + 12) * (SETTLE_CYCLES + 2) + 16
RESET_CYCLES = 4
WRITE_CYCLE = 8
LOGIC_INPUTS_LOW = ("cnt0", "cnt1", "cnt2", "bb", "qpol", "standby")
OUTPUT_BITS = ([f"duty_{name}{i}" for name in trim_measure.OUTPUTS for i in range(DUTY_BITS)]
               + [f"skew{i}" for i in range(SKEW_BITS)]
               + ["det_sel0", "det_sel1", "det_sel2", "chop"]
               + [f"reg_rdata{i}" for i in range(8)])


def register_sources(ckl_period):
    """reg_we, reg_addr and reg_wdata: one write of the request, then the trim register read.

    Each input changes half a cycle away from the rising edge of ckl that takes it.
    """
    at = (WRITE_CYCLE + 0.5) * ckl_period
    end = at + ckl_period
    lines = [f"vreg_we reg_we 0 pwl(0 0 {at:.6g} 0 {at + EDGE_S:.6g} {{vdd}} "
             f"{end:.6g} {{vdd}} {end + EDGE_S:.6g} 0)"]
    for i in range(4):
        lines.append(f"vreg_addr{i} reg_addr{i} 0 {{vdd*{(TRIM_ADDRESS >> i) & 1}}}")
    for i in range(8):
        level = (TRIM_REQUEST >> i) & 1
        if level:
            lines.append(f"vreg_wdata{i} reg_wdata{i} 0 pwl(0 0 {at:.6g} 0 {at + EDGE_S:.6g} "
                         f"{{vdd}} {end:.6g} {{vdd}} {end + EDGE_S:.6g} 0)")
        else:
            lines.append(f"vreg_wdata{i} reg_wdata{i} 0 0")
    return "\n".join(lines)


def search_deck(glue_ports, response, flips, ckl_period, stop_s):
    ports = " ".join("0" if port == "vss" or port in LOGIC_INPUTS_LOW else port
                     for port in glue_ports)
    release = RESET_CYCLES * ckl_period
    saved = " ".join(f"v({name})" for name in OUTPUT_BITS)
    return f"""trim searches against the measured responses
.include header.spice
.include logic_glue.sp
vdd vdd 0 {{vdd}}
vckl ckl 0 pulse(0 {{vdd}} {ckl_period / 2:.6g} 10p 10p {ckl_period / 2 - 10e-12:.6g} {ckl_period:.6g})
vrst rst_n 0 pwl(0 0 {release:.6g} 0 {release + EDGE_S:.6g} {{vdd}})
{register_sources(ckl_period)}
xlogic {ports} logic
{detector_lines(response, flips)}
* the comparator's decision reaches det well inside a cycle
rdet det_raw det 1k
cdet det 0 20f
.save {saved}
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop_s:.6e}
wrdata search.txt {saved}
echo run_done
.endc
.end
"""


def read_codes(path, vdd):
    """Codes, mode and chop at the end of a search run, and the trim register's read value."""
    time, values = measure.read_wrdata(path, OUTPUT_BITS)
    vdd_half = vdd / 2

    def code(names):
        levels = [float(values[name][-1]) for name in names]
        if any(abs(level - vdd_half) < 0.8 * vdd_half for level in levels):
            raise measure.MeasureError(f"{path}: {names[0]} and its group not at a logic level")
        return sum((1 << i) for i, level in enumerate(levels) if level > vdd_half)

    duty = tuple(code([f"duty_{name}{i}" for i in range(DUTY_BITS)])
                 for name in trim_measure.OUTPUTS)
    found = Codes(duty, code([f"skew{i}" for i in range(SKEW_BITS)]))
    mode = code(["det_sel0", "det_sel1", "det_sel2"])
    chop = code(["chop"])
    status = code([f"reg_rdata{i}" for i in range(8)])
    return found, mode, chop, status


DONE, BUSY = 0x80, 0x40


def search(folder, corner, library, response, flips, target_hz):
    """The logic's trim searches through d_cosim; the codes it ends on, and its final mode."""
    import loop
    folder = spice.prepare(folder, corner)
    (folder / "logic_glue.sp").write_text(loop.logic_glue(library))
    ports = loop.subckt_ports(loop.ROOT / "benches" / "logic.sp", "logic")
    ckl_period = 8.0 / target_hz
    stop = (RESET_CYCLES + WRITE_CYCLE + SEARCH_CYCLES) * ckl_period
    (folder / "search.sp").write_text(search_deck(ports, response, flips, ckl_period, stop))
    spice.run(folder / "search.sp", folder)
    codes, mode, chop, status = read_codes(folder / "search.txt",
                                           spice.corner_value(folder, "vdd"))
    if status & (DONE | BUSY) != DONE:
        raise measure.MeasureError(f"{folder}: the trim register reads {status:#04x} at the end, "
                                   "not done")
    return codes, mode, chop


@dataclass
class Trim:
    label: str
    target: str
    untrimmed: dict = None
    trimmed: dict = None
    predicted: dict = None
    codes: Codes = None
    mode: int = None
    chop: int = None
    frequency: float = None


def trim_one(workdir, corner, library, label, target, cells, flips):
    """Characterise one draw (seedN or case_NAME) at one setting, search, and read the trimmed
    outputs."""
    setting = SETTINGS[corner][target]
    hz = TARGETS[target]
    folder = Path(workdir) / f"{target}_{label}"
    windows, state, (time, traces) = characterise(folder / "characterise", corner, setting, hz,
                                                  cells)
    frequency = trim_measure.frequency(time, traces["ri_p"], traces["ri_n"])
    if abs(frequency / hz - 1) > MAX_OFF:
        raise measure.MeasureError(f"{label} runs at {frequency / 1e9:.4f} GHz at band "
                                   f"{setting[0]} code {setting[1]}, over {MAX_OFF:.0%} from "
                                   f"{hz / 1e9:g} GHz")
    response = Response.fit(*windows)
    codes, mode, chop = search(folder / "search", corner, library, response, flips, hz)
    duty, edge = response.predict(codes)
    trimmed = final(folder / "final", corner, setting, hz, cells, codes, state)
    return Trim(label, target, windows[0], trimmed, {"duty": duty, "edge": edge}, codes, mode, chop,
                frequency)


def predicted_quad(predicted):
    edge = predicted["edge"]
    return (edge["qp"] + edge["qn"]) / 2 - (edge["ip"] + edge["in"]) / 2


def figure_lines(trims):
    lines = []
    for trim in trims:
        key = f"trim_{trim.target}_{trim.label}"
        for index, name in enumerate(trim_measure.OUTPUTS):
            lines.append(f"{key}_duty_{name}_code = {trim.codes.duty[index]}")
        lines.append(f"{key}_skew_code = {trim.codes.skew}")
        lines.append(f"{key}_ghz = {trim.frequency / 1e9:.4f}")
        for label, figures in (("untrimmed", trim.untrimmed), ("trimmed", trim.trimmed)):
            for name in trim_measure.OUTPUTS:
                lines.append(f"{key}_{label}_duty_{name}_pct = {figures[f'duty_{name}']:.3f}")
            lines.append(f"{key}_{label}_quad_deg = {figures['quad']:.3f}")
        lines.append(f"{key}_predicted_quad_deg = {predicted_quad(trim.predicted):.3f}")

    def duties(label):
        return [getattr(trim, label)[f"duty_{name}"] for trim in trims
                for name in trim_measure.OUTPUTS]

    def quads(label):
        return [getattr(trim, label)["quad"] for trim in trims]

    duty_error = max(abs(trim.trimmed[f"duty_{name}"] - trim.predicted["duty"][name])
                     for trim in trims for name in trim_measure.OUTPUTS)
    quad_error = max(abs(trim.trimmed["quad"] - predicted_quad(trim.predicted)) for trim in trims)
    lines += [f"trim_prediction_duty_error_pct = {duty_error:.3f}",
              f"trim_prediction_quad_error_deg = {quad_error:.3f}",
              f"quad_error_deg = {max(abs(q) for q in quads('trimmed')):.3f}",
              f"quad_error_untrimmed_deg = {max(abs(q) for q in quads('untrimmed')):.3f}",
              f"duty_min_pct = {min(duties('trimmed')):.3f}",
              f"duty_max_pct = {max(duties('trimmed')):.3f}",
              f"duty_untrimmed_min_pct = {min(duties('untrimmed')):.3f}",
              f"duty_untrimmed_max_pct = {max(duties('untrimmed')):.3f}"]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR or build/trim/CORNER)")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--targets", nargs="+", default=list(TARGETS), choices=list(TARGETS))
    parser.add_argument("--jobs", type=int, default=1, help="draws run at once")
    parser.add_argument("--cases", default=str(CASES),
                        help="file of fixed draws run beside the seeds, or 'none'")
    args = parser.parse_args(argv)
    if args.corner not in SETTINGS:
        print(f"trim: no settings for corner {args.corner}", file=sys.stderr)
        return 2
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    workdir = Path(args.dir or os.environ.get("SIGNOFF_DIR")
                   or spice.ROOT / "build" / "trim" / args.corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = clock.time()

    # the ring bench has a short time-out and the loop bench the longest run, so this bench
    # takes what their runs leave
    os.nice(NICE)

    import loop
    try:
        cases = [] if args.cases == "none" else read_cases(args.cases)
        library = loop.build_logic(workdir, *SETTINGS[args.corner]["4p8"], 32, 3, control=0)
        # each draw as (cells, the detector's seed, targets); a case's detector is as drawn
        draws = {f"seed{seed}": (draw(seed), seed, args.targets) for seed in args.seeds}
        for case in cases:
            targets = [target for target in args.targets if target in case.targets]
            if targets:
                draws[case.label] = (case_draw(case), None, targets)
        tasks = [(label, target) for target in args.targets for label, (_, _, targets)
                 in draws.items() if target in targets]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            flips = dict(zip(draws, pool.map(
                lambda label: detector_flips(workdir / f"detector_{label}", args.corner,
                                             draws[label][1], draws[label][2]), draws)))
            trims = list(pool.map(
                lambda task: trim_one(workdir, args.corner, library, task[0], task[1],
                                      draws[task[0]][0], flips[task[0]][task[1]]), tasks))
    except (spice.SimError, measure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    seeds = " ".join(str(seed) for seed in args.seeds)
    print(f"# trim: delvtrand of {SIGMA_V * 1e3:g} mV sigma on every FinFET of the ring, bank, "
          f"both buffers, detector and comparator, seeds {seeds}")
    for case in cases:
        if case.label in draws:
            print(f"# trim: {case.label}, delvtrand from {Path(args.cases).name} on "
                  f"{len(case.offsets)} FinFETs of the {case.buffer.upper()} buffer, every other "
                  f"device nominal, at {' and '.join(draws[case.label][2])}")
    print("# trim: the searches ran through d_cosim against each draw's measured responses and "
          "detector offsets; the trimmed figures are transistor runs at the codes found")
    for line in figure_lines(trims) + residual_lines(flips):
        print(line)
    for line in spice.core_minutes_lines():
        print(line)
    print(f"bench_core_minutes = {sum(spice.CORE_SECONDS.values()) / 60:.2f}")
    print(f"bench_wall_minutes = {(clock.time() - started) / 60:.2f}")
    return 0


def residual_lines(flips):
    """Each draw's worst detector residual after the chop, duty and quadrature modes apart."""
    lines, worst = [], {"duty_pct": 0.0, "quad_deg": 0.0}
    for draw_label, targets in sorted(flips.items()):
        for target, found in targets.items():
            for label, modes in (("duty_pct", MODES), ("quad_deg", QUAD_MODES)):
                value = max((found["residual"][mode] for mode in modes), key=abs)
                lines.append(f"detector_residual_{target}_{draw_label}_{label} = {value:.3f}")
                worst[label] = max(worst[label], value, key=abs)
    lines += [f"detector_residual_{label}_worst = {value:.3f}" for label, value in worst.items()]
    return lines


def detector_flips(folder, corner, seed, targets=tuple(TARGETS)):
    """The decision points of this seed's detector and comparator (None for the cells as drawn)
    at each target, in percent.

    The offset bench gives each mode's and chop state's offset in % of duty or in degrees; a
    quadrature mode's decision point is on the XOR's duty.
    """
    flips = {}
    for target in targets:
        found = detector_offsets.offsets(folder, corner, seed, TARGETS[target])
        flips[target] = {(mode, chop): 50.0 + found[(mode, chop)] / (DEGREES_PER_PCT if mode in
                                                                      QUAD_MODES else 1.0)
                         for mode in range(6) for chop in (0, 1)}
        flips[target]["residual"] = {mode: found[(mode, "residual")] for mode in range(6)}
    return flips


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
