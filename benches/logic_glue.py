#!/usr/bin/env python3
"""Write benches/logic.sp, the XSPICE glue of the logic, from the d_cosim wrapper's bit order."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "rtl" / "suwquad_cosim.sv"
GLUE = ROOT / "benches" / "logic.sp"

# bridge timing, kept short because the 1 ns defaults would shift every edge
INPUT_DELAY = "1p"
COSIM_DELAY = "5p"
OUTPUT_EDGE = "10p"


def concatenation(text, pattern):
    match = re.search(pattern, text, re.S)
    if not match:
        raise SystemExit(f"{WRAPPER}: no match for {pattern}")
    body = re.sub(r"//[^\n]*", "", match.group(1))
    return [re.sub(r"\[(\d+)\]", r"\1", bit.strip()) for bit in body.split(",") if bit.strip()]


def wrapped(prefix, words, width=96):
    lines, line = [], prefix
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def c_type_rank(width):
    """Verilator's port order key: 8, 16, 32 and 64-bit C types, in that order."""
    for rank, limit in enumerate((8, 16, 32, 64)):
        if width <= limit:
            return rank
    raise SystemExit(f"{WRAPPER}: a {width}-bit vector is wider than the shim handles")


def vectors(text):
    """Input bits, and the output vectors as (name, bits) in declaration order."""
    width = {name: int(msb) + 1 for msb, name in
             re.findall(r"(?:input|output)\s+logic\s+\[(\d+):0\]\s+(digital_\w+)", text)}
    inputs = concatenation(text, r"assign\s*\{(.*?)\}\s*=\s*digital_in\s*;")
    if width.get("digital_in") != len(inputs):
        raise SystemExit(f"{WRAPPER}: digital_in is {width.get('digital_in')} bits, "
                         f"the concatenation {len(inputs)}")
    names = re.findall(r"output\s+logic\s+\[\d+:0\]\s+(digital_out_\w+)", text)
    if not names:
        raise SystemExit(f"{WRAPPER}: no digital_out_* vector")
    outputs = []
    for name in names:
        bits = concatenation(text, rf"assign\s+{name}\s*=\s*\{{(.*?)\}}\s*;")
        if width[name] != len(bits):
            raise SystemExit(f"{WRAPPER}: {name} is {width[name]} bits, "
                             f"the concatenation {len(bits)}")
        # the shim builds each vector with 1 << index in an int
        if width[name] > 31:
            raise SystemExit(f"{WRAPPER}: {name} is wider than 31 bits")
        outputs.append((name, bits))
    return inputs, outputs


def cosim_order(outputs):
    """Output vectors in the order vlnggen hands them to d_cosim."""
    return sorted(outputs, key=lambda vector: c_type_rank(len(vector[1])))


def header_order(path):
    """Port names in the order of the Verilator header that vlnggen parsed."""
    ports = re.findall(r"VL_(?:IN|OUT|INOUT)\w*\(&(\w+),", Path(path).read_text())
    if not ports:
        raise SystemExit(f"{path}: no ports found")
    return [port for port in ports if port.startswith("digital_out_")]


def glue():
    text = WRAPPER.read_text()
    inputs, vectors_declared = vectors(text)
    outputs = [bit for _, bits in vectors_declared for bit in bits]
    cosim_outputs = [bit for _, bits in cosim_order(vectors_declared) for bit in bits]

    digital = lambda names: [f"{name}_d" for name in names]
    analog = lambda names: [f"%vd({name} vss)" for name in names]
    return "\n".join([
        "* logic glue, written by benches/logic_glue.py from rtl/suwquad_cosim.sv",
        "",
        "* logic_lib, the absolute path of the d_cosim library, made by make logic-lib",
        ".include ../build/logic/suwquad_logic.param",
        "",
        wrapped(".subckt logic", inputs + outputs + ["vdd", "vss"]),
        "",
        "* inputs at vdd/2",
        wrapped("ain [", analog(inputs)) + " ]",
        wrapped("+ [", digital(inputs)) + " ] logic_in",
        f".model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
        f" rise_delay={INPUT_DELAY} fall_delay={INPUT_DELAY}",
        "",
        "* logic",
        wrapped("alogic [", digital(inputs)) + " ]",
        wrapped("+ [", digital(cosim_outputs)) + " ] logic_cosim",
        f".model logic_cosim d_cosim simulation={{logic_lib}} delay={COSIM_DELAY}",
        "",
        "* outputs to 0 and vdd, a bridge for each vector, because ngspice fails to allocate",
        "* a bridge of more than about 80 ports",
        *[wrapped(f"aout_{name.rsplit('_', 1)[-1]} [", digital(bits)) + " ]\n"
          + wrapped("+ [", analog(bits)) + " ] logic_out" for name, bits in vectors_declared],
        f".model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
        f" t_rise={OUTPUT_EDGE} t_fall={OUTPUT_EDGE}",
        "",
        ".ends",
        "",
    ])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if logic.sp is stale")
    parser.add_argument("--header", help="Verilator header of a built library, to check the "
                        "order of the output vectors against")
    args = parser.parse_args(argv)
    text = glue()
    if args.header:
        expected = [name for name, _ in cosim_order(vectors(WRAPPER.read_text())[1])]
        found = header_order(args.header)
        if found != expected:
            print(f"{args.header}: output vectors in the order {found}, the glue assumes "
                  f"{expected}", file=sys.stderr)
            return 1
    if args.check:
        if not GLUE.exists() or GLUE.read_text() != text:
            print(f"{GLUE} is stale: run benches/logic_glue.py", file=sys.stderr)
            return 1
        return 0
    GLUE.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
