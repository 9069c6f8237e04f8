"""Self-checking bench of the logic around the real-number model, and the Icarus reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params_tt.txt"
WORKERS = 2
TOOLS = ("make", "verilator", "iverilog", "vvp")

COLD_HOLD = ["+hold_ns=10000"]
SHORT_HOLD = ["+hold_ns=2000"]
DRIFT = ["+drift_ns=10000", "+settle_ns=2000", *SHORT_HOLD]
RANGE_MHZ = (1615, 1690, 1740, 1830, 1905, 1985, 2070, 2135, 2215, 2290, 2365)

CASES = {
    "cold_1600_50": ["+case=cold", "+forwarded_mhz=1600", "+duty=0.50", *COLD_HOLD],
    "cold_1600_48": ["+case=cold", "+forwarded_mhz=1600", "+duty=0.48", *COLD_HOLD],
    "cold_2000_50": ["+case=cold", "+forwarded_mhz=2000", "+duty=0.50", *COLD_HOLD],
    "cold_2000_48": ["+case=cold", "+forwarded_mhz=2000", "+duty=0.48", *COLD_HOLD],
    "cold_2400_50": ["+case=cold", "+forwarded_mhz=2400", "+duty=0.50", *COLD_HOLD],
    "cold_2400_48": ["+case=cold", "+forwarded_mhz=2400", "+duty=0.48", *COLD_HOLD],
    # clocks off the blocks bench's 50 MHz grid
    **{f"cold_range_{mhz}": ["+case=cold", f"+forwarded_mhz={mhz}", "+duty=0.48", *COLD_HOLD]
       for mhz in RANGE_MHZ},
    "band0_top": ["+case=target", "+band=0", "+code=480", *SHORT_HOLD],
    "band4_above": ["+case=target", "+band=4", "+code=256", "+scale=1.025", *SHORT_HOLD],
    "band4_below": ["+case=target", "+band=4", "+code=256", "+scale=0.975", *SHORT_HOLD],
    "cal_fail_high": ["+case=cal_fail", "+side=high", *SHORT_HOLD],
    "cal_fail_low": ["+case=cal_fail", "+side=low", *SHORT_HOLD],
    "stop_restart": ["+case=stop_restart", "+forwarded_mhz=2000", "+second_mhz=2400",
                     *SHORT_HOLD],
    "reset_cal": ["+case=reset_cal", "+forwarded_mhz=2000", *SHORT_HOLD],
    "drift_up": ["+case=drift", "+forwarded_mhz=2000", "+drift_ppm=2500", *DRIFT],
    "drift_down": ["+case=drift", "+forwarded_mhz=2000", "+drift_ppm=-2500", *DRIFT],
    "lock_loss": ["+case=lock_loss", "+forwarded_mhz=2000", "+step_pct=3", *SHORT_HOLD],
    # a locked loop pushed beyond its lock range, as a supply step pushes the ring
    "lock_step_up": ["+case=lock_loss", "+forwarded_mhz=2400", "+step_pct=1.5", *SHORT_HOLD],
    "lock_step_down": ["+case=lock_loss", "+forwarded_mhz=2400", "+step_pct=-1.5", *SHORT_HOLD],
    "slip": ["+case=slip", "+forwarded_mhz=2400", "+settle_ns=1000", *SHORT_HOLD],
    # phase-spacing calibration after the first lock, buffer errors from fixed seeds
    "trim_2400_seed1": ["+case=trim", "+forwarded_mhz=2400", "+seed=1"],
    "trim_2400_seed2": ["+case=trim", "+forwarded_mhz=2400", "+duty=0.48", "+seed=2"],
    "trim_2400_seed3": ["+case=trim", "+forwarded_mhz=2400", "+seed=3"],
    "trim_1600_seed4": ["+case=trim", "+forwarded_mhz=1600", "+seed=4"],
    "trim_1600_seed5": ["+case=trim", "+forwarded_mhz=1600", "+duty=0.48", "+seed=5"],
    "trim_2000_offsets1": ["+case=trim", "+forwarded_mhz=2000", "+seed=6", "+offset_seed=1"],
    "trim_2400_offsets2": ["+case=trim", "+forwarded_mhz=2400", "+seed=7", "+offset_seed=2"],
    "trim_2000_offset_end": ["+case=trim", "+forwarded_mhz=2000", "+duty_steps=14",
                             "+skew_steps=30"],
    "trim_request": ["+case=trim_request", "+seed=8", "+settle=12"],
    "trim_measure": ["+case=trim_measure"],
}

# make prints the flow's own source lists and verilator command, so the bench follows them
VARIABLES_MAKEFILE = """\
include rtl/rtl.mk
include model/model.mk
print-variables:
\t@echo "MODEL_VERILATOR=$(MODEL_VERILATOR)"
\t@echo "MODEL_SOURCES=$(MODEL_SOURCES)"
\t@echo "LOGIC_SOURCES=$(filter-out %/suwquad_cosim.sv,$(RTL_SOURCES))"
"""
VARIABLES = ("MODEL_VERILATOR", "MODEL_SOURCES", "LOGIC_SOURCES")


class BenchError(RuntimeError):
    pass


def parse_variables(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name in VARIABLES:
            if name in values:
                raise BenchError(f"{name} printed twice by make")
            values[name] = value.split()
    missing = [name for name in VARIABLES if not values.get(name)]
    if missing:
        raise BenchError(f"make printed no {', '.join(missing)}")
    return values


def make_variables():
    result = subprocess.run(["make", "-s", "--no-print-directory", "-f", "-", "print-variables"],
                            cwd=ROOT, input=VARIABLES_MAKEFILE, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"make could not read the source lists: {result.stderr.strip()}")
    return parse_variables(result.stdout)


CLOSING = re.compile(r"^case (\S+): (pass|MISS)(?: (.*))?$")


def parse_case_log(text, case):
    """Pass or miss from a case's log, and its reason. A log without exactly one closing line for
    the case that was asked for is an error, because the case did not finish."""
    closings = [CLOSING.match(line) for line in text.splitlines()]
    closings = [match for match in closings if match]
    if len(closings) != 1:
        raise BenchError(f"case {case}: {len(closings)} closing lines in its log, 1 expected")
    name, verdict, reason = closings[0].groups()
    if name != case:
        raise BenchError(f"case {case}: the log closes case {name}")
    if verdict == "MISS" and not reason:
        raise BenchError(f"case {case}: a miss without its reason")
    if verdict == "pass" and reason:
        raise BenchError(f"case {case}: garbled closing line")
    return verdict == "pass", reason or ""


STEP_LINES = ("flag_ns", "relock_ns")


def parse_step_times(text, case):
    """Times to the flag and to the new lock from a lock-loss case, -1 where it never came."""
    found = {}
    for name in STEP_LINES:
        values = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(values) != 1:
            raise BenchError(f"case {case}: {name} printed {len(values)} times, 1 expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"case {case}: {name} = {values[0]} is not a number") from None
    return found


RESET_COUNT = re.compile(r"^(\d+) passed, (\d+) failed$")
RESET_UNKNOWN = re.compile(r"^FAIL unknown output (.+): ([01xXzZ]+)$")


def parse_reset_log(text):
    """Whether the reset test passed, and how many outputs were unknown. The test prints the
    default copy's outputs only, so checks that failed with no unknown bit printed count as one
    output more."""
    counts = [RESET_COUNT.match(line.strip()) for line in text.splitlines()]
    counts = [match for match in counts if match]
    if len(counts) != 1:
        raise BenchError(f"reset test: {len(counts)} count lines in its log, 1 expected")
    passed, failed = (int(group) for group in counts[0].groups())
    if passed + failed == 0:
        raise BenchError("reset test: no check ran")

    positions = set()
    unprinted = False
    for line in text.splitlines():
        if line.startswith("FAIL unknown output"):
            match = RESET_UNKNOWN.match(line.strip())
            if not match:
                raise BenchError(f"reset test: garbled line {line!r}")
            unknown = {index for index, bit in enumerate(match.group(2)) if bit in "xXzZ"}
            positions |= unknown
            unprinted = unprinted or not unknown
    unknowns = len(positions) + (1 if unprinted else 0)
    if failed == 0 and unknowns:
        raise BenchError("reset test: unknown outputs under a clean count")
    return failed == 0, unknowns


def figures(results, reset_passed, unknowns):
    """The bench's figures: one 0 or 1 (missed) for each case, then the totals."""
    lines = [f"case_{name} = {0 if passed else 1}" for name, (passed, _) in results.items()]
    lines.append(f"case_reset = {0 if reset_passed else 1}")
    failures = sum(1 for passed, _ in results.values() if not passed) + (0 if reset_passed else 1)
    lines.append(f"failures = {failures}")
    lines.append(f"reset_unknowns = {unknowns}")
    return lines


def run(command, log, cwd=None):
    with open(log, "w") as handle:
        return subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT).returncode


def build_bench(variables, folder):
    objects = folder / "tb_logic_obj"
    command = [*variables["MODEL_VERILATOR"], "--top-module", "tb_logic", "-Mdir", str(objects),
               "-o", "../tb_logic", str(ROOT / "tb" / "tb_logic.sv"), *variables["MODEL_SOURCES"],
               *variables["LOGIC_SOURCES"]]
    log = folder / "tb_logic_build.log"
    binary = folder / "tb_logic"
    if binary.exists():
        binary.unlink()
    if run(command, log) != 0 or not binary.exists():
        tail = log.read_text().splitlines()[-10:]
        raise BenchError("verilator build of tb_logic failed:\n" + "\n".join(tail))
    shutil.rmtree(objects)
    return binary


def run_case(binary, name, arguments, params, folder):
    command = [str(binary), *arguments, f"+trace={folder / f'trace_{name}.txt'}"]
    if params:
        command.append(f"+model_params={params}")
    log = folder / f"case_{name}.log"
    code = run(command, log, cwd=folder)
    text = log.read_text()
    case = next(argument.split("=", 1)[1] for argument in arguments
                if argument.startswith("+case="))
    try:
        passed, reason = parse_case_log(text, case)
    except BenchError as error:
        tail = "\n".join(text.splitlines()[-6:])
        raise BenchError(f"{error}, exit code {code}, log {log} ends:\n{tail}") from None
    if code != 0:
        raise BenchError(f"case {name} exited with {code} after its closing line (see {log})")
    return passed, reason


def reset_test(variables, folder):
    binary = folder / "test_reset"
    build_log = folder / "test_reset_build.log"
    command = ["iverilog", "-g2012", "-s", "test_reset", "-o", str(binary),
               str(ROOT / "tests" / "test_reset.sv"), *variables["LOGIC_SOURCES"]]
    if run(command, build_log) != 0:
        raise BenchError("icarus build of test_reset failed:\n" + build_log.read_text()[-2000:])
    log = folder / "test_reset.log"
    code = run(["vvp", "-n", str(binary)], log)
    passed, unknowns = parse_reset_log(log.read_text())
    if passed != (code == 0):
        raise BenchError(f"reset test exited with {code} against its own count (see {log})")
    return passed, unknowns


def printable(text):
    return text.replace("=", ":")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--case", action="append", choices=sorted(CASES),
                        help="run only this case (repeatable)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"missing tools: {', '.join(missing)}")
        variables = make_variables()
        params = PARAMS if PARAMS.exists() else None
        print(f"model parameters from {PARAMS.relative_to(ROOT)}" if params
              else f"model parameters: the models' defaults, no {PARAMS.relative_to(ROOT)}",
              flush=True)

        binary = build_bench(variables, folder)
        selected = {name: CASES[name] for name in (args.case or CASES)}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {name: pool.submit(run_case, binary, name, arguments, params, folder)
                       for name, arguments in selected.items()}
            results = {name: future.result() for name, future in futures.items()}
        reset_passed, unknowns = reset_test(variables, folder)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    for name, (passed, reason) in results.items():
        print(f"{name} passed" if passed else f"{name} missed: {printable(reason)}")
    try:
        for name in results:
            if "+case=lock_loss" in selected[name]:
                text = (folder / f"case_{name}.log").read_text()
                for figure, value in parse_step_times(text, name).items():
                    print(f"{name}_{figure} = {value:.1f}")
    except (BenchError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    print("reset test passed" if reset_passed else "reset test failed")
    for line in figures(results, reset_passed, unknowns):
        print(line)
    print(f"wall time {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
