"""Sampler zero, slope and trim on a replay of the ring, and its offset over fixed mismatch seeds."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sampler  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
SEEDS = (1, 2, 3, 4, 5)
SIGMA_V = 0.012
RANGE_V = 0.12
STEPS = 12
CODE = 32
# a short ckl cycle of the offset deck; the decision is read 0.3 ns after the pick
CKL_PERIOD = 0.9 * NS
FIRST_FALL = 0.1 * NS
PICK_AT = FIRST_FALL + 0.12 * NS

# reset state held while the operating point is solved: the clock latch cleared, the cores'
# clock high and the q output latch at 1, as its fixed inputs decide
RESET_STATE = {"xdut.q": "0", "xdut.hold_n": "{vdd}", "xdut.clk": "0", "xdut.clk_n": "{vdd}",
               "xdut.idle": "{vdd}", "qpol": "{vdd}", "xdut.xlatch_q.out_n": "0"}


def set_pick_width(width):
    """The width at half supply of every pick in the sampler decks, as the slimmer makes it."""
    if not 2 * sampler.PICK_RISE < width < 0.1 * NS:
        raise MeasureError(f"a pick of {width / PS:.1f} ps cannot be drawn with "
                           f"{sampler.PICK_RISE / PS:g} ps edges")
    sampler.PICK_FLAT = width - sampler.PICK_RISE


# mismatch

def subckt_blocks(text):
    """Every .subckt in a netlist as {name: lines}, nested ones included, each with its own
    .subckt and .ends lines and without the lines of the subcircuits nested in it."""
    blocks, stack = {}, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            stack.append((words[1], [line]))
        elif words[:1] == [".ends"] and stack:
            name, lines = stack.pop()
            blocks[name] = lines + [".ends"]
        elif stack:
            stack[-1][1].append(line)
    if stack:
        raise MeasureError(f"subcircuit {stack[-1][0]} has no .ends")
    return blocks


def inline_includes(text, depth=0):
    """The netlist with every .include line replaced by the file's own text.

    Signoff gives a bench its cells as .include lines, and the mismatch copies need the
    subcircuits themselves.
    """
    if depth > 8:
        raise MeasureError("includes nested more than 8 deep")
    lines = []
    for line in text.splitlines():
        words = line.split(maxsplit=1)
        if words[:1] and words[0].lower() in (".include", ".inc") and len(words) == 2:
            path = Path(words[1].strip().strip("\"'"))
            if not path.is_file():
                raise MeasureError(f"included netlist {path} does not exist")
            lines.append(inline_includes(path.read_text(), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def strip_comment(line):
    return re.split(r"\s[;$]", line, maxsplit=1)[0].rstrip()


def joined_lines(text):
    """The netlist with each continuation line joined to the line it continues.

    An instance whose subcircuit name sits on a continuation line would otherwise keep the
    shared, unmismatched subcircuit. Comments are cut from each line before it is joined.
    """
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            previous = next((i for i in range(len(lines) - 1, -1, -1)
                             if lines[i].strip() and not lines[i].lstrip().startswith("*")), None)
            if previous is None:
                raise MeasureError(f"continuation line with nothing to continue: {stripped}")
            lines[previous] = strip_comment(lines[previous]) + " " + stripped[1:].strip()
        else:
            lines.append(line)
    return "\n".join(lines)


def instance_target(words):
    """Index of the subcircuit name in an instance line: the last word without '='."""
    positions = [i for i, word in enumerate(words) if i > 0 and "=" not in word]
    if not positions:
        raise MeasureError(f"instance {words[0]} names no subcircuit")
    return positions[-1]


def multiplier(words):
    """The m= of an instance line, 1 when it has none."""
    found = [word.split("=", 1)[1] for word in words[1:] if word.lower().startswith("m=")]
    if not found:
        return 1
    try:
        count = int(found[-1])
    except ValueError:
        raise MeasureError(f"instance {words[0]} has m={found[-1]}, not a whole number") from None
    if count < 1:
        raise MeasureError(f"instance {words[0]} has m={count}")
    return count


def mismatched(text, name, suffix, rng, sigma=SIGMA_V):
    """A copy of subcircuit name in which every FinFET has its own delvtrand.

    Each instance of a subcircuit nested in it becomes its own copy, so no two devices
    share a draw. A FinFET with m=k stands for k devices in parallel and draws sigma/sqrt(k).
    Returns the netlist text and the copy's name.
    """
    return copied(text, name, suffix,
                  lambda path, words: rng.normal(0.0, sigma / multiplier(words) ** 0.5))


def offset_copy(text, name, suffix, offsets):
    """A copy of subcircuit name whose FinFETs take the delvtrand in volts that offsets gives by
    instance path inside it ("xpath_p.N1_p"), every other FinFET none.

    A path that names no FinFET of the copy fails, so a renamed device cannot drop out of a case.
    """
    used = set()

    def value(path, words):
        if path in offsets:
            used.add(path)
            return float(offsets[path])
        return 0.0

    result = copied(text, name, suffix, value)
    missing = sorted(set(offsets) - used)
    if missing:
        raise MeasureError(f"{name} has no FinFET {', '.join(missing)}")
    return result


def copied(text, name, suffix, delvtrand):
    """A copy of subcircuit name, with its nested subcircuits copied for each instance, in which
    each FinFET gets delvtrand(path, words) volts; path is the instance path inside the copy."""
    blocks = subckt_blocks(joined_lines(text))
    if name not in blocks:
        raise MeasureError(f"no subcircuit {name}")
    out = []

    def copy(block, new_name, prefix):
        lines = [f".subckt {new_name} " + " ".join(blocks[block][0].split()[2:])]
        for line in blocks[block][1:-1]:
            body = strip_comment(line)
            words = body.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0][0] in "Nn":
                lines.append(f"{body} delvtrand={delvtrand(prefix + words[0], words):.6e}")
            elif words[0][0] in "Xx" and words[instance_target(words)] in blocks:
                index = instance_target(words)
                child = f"{words[index]}_{words[0]}_{suffix}"
                copy(words[index], child, f"{prefix}{words[0]}.")
                words[index] = child
                lines.append(" ".join(words))
            else:
                lines.append(body)
        out.append("\n".join(lines + [f".ends {new_name}"]))

    copy(name, f"{name}_{suffix}", "")
    return "\n\n".join(out) + "\n", f"{name}_{suffix}"


# offset at one trim code, input difference bisected

def offset_deck(vcm, vdd, cell="sampler", netlist="", code=CODE, previous=1):
    """The bisection deck, with bb holding the previous decision when each one starts."""
    if previous not in (0, 1):
        raise MeasureError(f"previous decision {previous!r}, it must be 0 or 1")
    read = FIRST_FALL + CKL_PERIOD / 2 - 20 * PS
    dut = sampler.DUT.replace("xsampler", "xdut").rsplit(" sampler", 1)[0] + f" {cell}"
    lines = [f"sampler split at trim code {code}", ".include header.spice", ".include cells.spice",
             netlist, "vdd vdd 0 {vdd}",
             f"vd_ip ri_p 0 dc {vcm:.6g}", f"vd_in ri_n 0 dc {vcm:.6g}",
             f"vd_qp rq_p 0 dc {vcm + 0.1:.6g}", f"vd_qn rq_n 0 dc {vcm - 0.1:.6g}",
             sampler.ckl_source(CKL_PERIOD, FIRST_FALL), "vsh short_inputs 0 0"]
    lines += [f"voff{i} offset{i} 0 {{vdd*{bit}}}" for i, bit in enumerate(sampler.code_bits(code))]
    lines += [f"vpick pick 0 pwl({sampler.pick_points([PICK_AT])})", dut, "cbb bb 0 1f",
              "cqpol qpol 0 1f"]
    state = dict(RESET_STATE, **{"bb": ("0", "{vdd}")[previous],
                                 "xdut.xlatch_i.out_n": ("{vdd}", "0")[previous]})
    lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in state.items()))

    # left free, the latches give the operating point metastable solutions, and at ff Newton,
    # gmin and source stepping all fail on some inputs. Should they fail even with the .ic
    # above, a 100 ns reset in 10 ps steps stands in for the operating point, because the
    # default transient op takes 100 ns steps and cannot follow this circuit.
    lines += [".option method=trap", ".control", "optran 1 1 1 10p 100n 0", f"let vsup = {vdd}",
              "let errors = 0", "let missing = 0"]

    # results leave the tran plot through shell variables, because destroy all drops it
    def decide(difference):
        lines.extend([f"  let vp = {vcm} + ({difference})/2", f"  let vn = {vcm} - ({difference})/2",
                      "  alter vd_ip dc = $&vp", "  alter vd_in dc = $&vn",
                      f"  tran 2p {read + 5 * PS:.6e} 0 2p"])
        # mid-supply stand-ins, so a failed run or measure reads as no decision
        for name, node in (("level", "bb"), ("above", "xdut.above_i"), ("below", "xdut.below_i")):
            lines.extend([f"  let {name} = vsup/2", f"  meas tran {name} find v({node}) at={read:.6e}",
                          f'  set {name}_value = "$&{name}"'])
        lines.extend(["  destroy all", "  let level = $level_value", "  let above = $above_value",
                      "  let below = $below_value",
                      "  if abs(above - below) lt 0.6*vsup", "    let missing = missing + 1", "  end",
                      "  if abs(level - vsup/2) lt 0.3*vsup", "    let errors = errors + 1", "  end",
                      "  let bit = level gt vsup/2",
                      "  if bit ne (above gt below)", "    let errors = errors + 1", "  end"])

    # both ends first, so a sampler that never decides cannot pass as a bracket
    for difference, want in ((-RANGE_V, 0), (RANGE_V, 1)):
        decide(f"{difference}")
        lines += [f"if bit ne {want}", "  let errors = errors + 1", "end"]
    lines += [f"let low = {-RANGE_V}", f"let high = {RANGE_V}", "let n = 0", f"while n lt {STEPS}",
              "  let mid = (low + high)/2"]
    decide("mid")
    lines += ["  if bit = 1", "    let high = mid", "  else", "    let low = mid", "  end",
              "  let n = n + 1", "end", "let split_mv = (low + high)/2*1000",
              'echo "split_mv = $&split_mv"', 'echo "split_errors = $&errors"',
              'echo "split_missing = $&missing"', "echo run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def split_mv(folder, corner, vcm, vdd, code=CODE, cell="sampler", netlist="", previous=1):
    """Input difference at which the decisions split, at one trim code and one previous decision."""
    folder = spice.prepare(folder, corner)
    (folder / "offset.sp").write_text(offset_deck(vcm, vdd, cell, netlist, code, previous))
    found = spice.figures(spice.run(folder / "offset.sp", folder))
    if found.get("split_missing") != 0:
        count = f"{found['split_missing']:g}" if "split_missing" in found else "no count of"
        raise MeasureError(f"{folder}: {count} decisions missing, the core outputs not apart "
                           "at the read")
    if found.get("split_errors") != 0:
        count = f"{found['split_errors']:g}" if "split_errors" in found else "no count of"
        raise MeasureError(f"{folder}: {count} decisions at no logic level, against the core "
                           "outputs or the wrong way at the ends")
    if "split_mv" not in found:
        raise MeasureError(f"{folder}: no split")
    if abs(found["split_mv"]) > 0.99e3 * RANGE_V:
        raise MeasureError(f"{folder}: split at the end of the {RANGE_V * 1e3:.0f} mV range")
    return found["split_mv"]


def split_both_ways(folder, corner, vcm, vdd, code=CODE, cell="sampler", netlist=""):
    """The split after a 0 and after a 1 in bb, as (their mean, after 1 minus after 0).

    The split moves by up to half a millivolt with the decision that bb still holds, so both are
    measured, and their mean is the threshold of a loop that dithers.
    """
    after = {previous: split_mv(Path(folder) / f"after{previous}", corner, vcm, vdd, code, cell,
                                netlist, previous) for previous in (0, 1)}
    return (after[0] + after[1]) / 2, after[1] - after[0]


def worst_offset(offsets):
    """The seed and the offset of largest magnitude, sign kept."""
    if not offsets:
        raise MeasureError("no seeds")
    seed = max(offsets, key=lambda key: abs(offsets[key]))
    return seed, offsets[seed]


def true_zero(split_at_code, step_mv, code=CODE):
    """The trim code at which the sampler's threshold is zero."""
    if step_mv <= 0:
        raise MeasureError(f"trim step {step_mv:g} mV, it must be positive")
    return code - split_at_code / step_mv


# replay on the ring's waveform

def replay(folder, corner, time, signals, vdd, settle):
    """The sampler bench's replay on one stretch of a ring run, for the decision zeros."""
    ring = sampler.ring_figures(time, signals, settle)
    ckl_period = 8 / ring["frequency"]
    edges = sampler.crossing_list(time, signals["ri_p"] - signals["ri_n"])
    rise_time = next((edge[0] for edge in edges if edge[1] > 0 and edge[0] > settle), None)
    if rise_time is None:
        raise MeasureError("no rising I crossing after the ring settled")
    fall_time = next((edge[0] for edge in edges if edge[1] < 0 and edge[0] > rise_time), None)
    if fall_time is None or fall_time + 0.5 * NS > time[-1]:
        raise MeasureError("the ring run ends too soon after its first settled crossing")
    shifted, window = sampler.window_from(time, signals, rise_time, 1.1 * NS)
    shift = rise_time - 0.4 * NS
    text = sampler.build_replay((shifted, window, rise_time - shift, fall_time - shift), ckl_period,
                                ring["level"], vdd, {"rise": 12 * PS, "fall": 12 * PS}, False)
    folder = spice.prepare(folder, corner)
    (folder / "replay.sp").write_text(text)
    found = spice.figures(spice.run(folder / "replay.sp", folder))
    if "replay_zero_open" in found:
        raise MeasureError(f"{folder}: the zero search did not close")
    if found.get("replay_errors") != 0:
        raise MeasureError(f"{folder}: bb at no logic level in {found.get('replay_errors')} decisions")
    missing = [name for name in ("replay_zero_rise_ps", "replay_zero_fall_ps") if name not in found]
    if missing:
        raise MeasureError(f"{folder}: no {', '.join(missing)}")
    return ring, found
