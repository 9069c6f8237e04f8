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


def glue():
    text = WRAPPER.read_text()
    inputs = concatenation(text, r"assign\s*\{(.*?)\}\s*=\s*digital_in\s*;")
    outputs = (concatenation(text, r"assign\s+digital_out_a\s*=\s*\{(.*?)\}\s*;")
               + concatenation(text, r"assign\s+digital_out_b\s*=\s*\{(.*?)\}\s*;"))
    width = {name: int(msb) + 1 for msb, name in
             re.findall(r"(?:input|output)\s+logic\s+\[(\d+):0\]\s+(digital_\w+)", text)}
    if width.get("digital_in") != len(inputs):
        raise SystemExit(f"{WRAPPER}: digital_in is {width.get('digital_in')} bits, "
                         f"the concatenation {len(inputs)}")
    if width.get("digital_out_a", 0) + width.get("digital_out_b", 0) != len(outputs):
        raise SystemExit(f"{WRAPPER}: output vectors and concatenations differ in width")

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
        wrapped("+ [", digital(outputs)) + " ] logic_cosim",
        f".model logic_cosim d_cosim simulation={{logic_lib}} delay={COSIM_DELAY}",
        "",
        "* outputs to 0 and vdd",
        wrapped("aout [", digital(outputs)) + " ]",
        wrapped("+ [", analog(outputs)) + " ] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
        f" t_rise={OUTPUT_EDGE} t_fall={OUTPUT_EDGE}",
        "",
        ".ends",
        "",
    ])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if logic.sp is stale")
    args = parser.parse_args(argv)
    text = glue()
    if args.check:
        if not GLUE.exists() or GLUE.read_text() != text:
            print(f"{GLUE} is stale: run benches/logic_glue.py", file=sys.stderr)
            return 1
        return 0
    GLUE.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
