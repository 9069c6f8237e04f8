"""Corner headers and batch ngspice runs for the benches."""

import os
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the sign-off corners and the doubled-wire corners of the margins run
LIMITS = (ROOT / "signoff" / "suwquad.limits.toml", ROOT / "signoff" / "suwquad_wires.limits.toml")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimError(RuntimeError):
    pass


def corner_header(name):
    corners = {c["name"]: c for path in LIMITS for c in tomllib.loads(path.read_text())["corner"]}
    if name not in corners:
        raise SimError(f"unknown corner {name}")
    corner = corners[name]
    model = PDK_ROOT / "asap7" / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    lines = [f"* {name}", f".include {model}", ".option seed=1", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def header_path(workdir, corner=None):
    """The header signoff gave this run, or one written from the locked corners."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    path = Path(workdir) / "header.spice"
    path.write_text(corner_header(corner or os.environ.get("SIGNOFF_CORNER", "tt")))
    return path


CELLS = ["rx", "slimmer", "ring", "bank", "dac", "bias", "div2", "sampler", "detector",
         "comparator", "buffer"]


_CELLS = {}


def cells_text():
    """The cell netlists, read once per process so that every run of a bench sees the same cells.

    Signoff's netlist is copied as given. Otherwise the project's cells are copied in, not
    included, so a cell edited while a bench runs does not reach its later runs.
    """
    if "text" not in _CELLS:
        if os.environ.get("SIGNOFF_NETLIST"):
            _CELLS["text"] = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            paths = [ROOT / "spice" / (cell + ".sp") for cell in CELLS]
            _CELLS["text"] = "".join(f"* {path.name}\n{path.read_text()}\n" for path in paths
                                     if path.exists())
    return _CELLS["text"]


def prepare(workdir, corner=None):
    """Lay header.spice, cells.spice and .spiceinit in a run folder, as signoff gives them."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = header_path(workdir, corner)
    if header != workdir / "header.spice":
        (workdir / "header.spice").write_text(header.read_text())
    (workdir / "cells.spice").write_text(cells_text())
    spiceinit(workdir)
    return workdir


def corner_value(workdir, name):
    """A .param of the header laid in a run folder."""
    text = (Path(workdir) / "header.spice").read_text()
    match = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not match:
        raise SimError(f"no .param {name} in {workdir}/header.spice")
    return float(match.group(1))


def spiceinit(workdir):
    Path(workdir, ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {OSDI}\n")


# core seconds of every ngspice run of this process, by deck name, for the benches' budget lines
CORE_SECONDS = {}
_CORE_LOCK = threading.Lock()


def run(deck, workdir):
    """Run one deck in batch mode; fail on any error or an analysis that did not end."""
    workdir = Path(workdir)
    spiceinit(workdir)
    log = workdir / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", str(Path(deck).resolve())], cwd=workdir,
                                stdout=out, stderr=subprocess.STDOUT)
        # wait4 reports the processor time of this one child, whatever else the bench runs
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        used = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    with _CORE_LOCK:
        CORE_SECONDS[Path(deck).stem] = CORE_SECONDS.get(Path(deck).stem, 0.0) + used
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small", line, re.I)
           and "no error" not in line.lower()]
    bad += [line for line in text.splitlines()
            if "failed to load simulation binary" in line or "Cannot open shared library" in line]
    if proc.returncode != 0 or bad or "run_done" not in text:
        raise SimError(f"{deck}: ngspice failed (exit {proc.returncode}); see {log}\n"
                       + "\n".join(bad[:5]))
    return text


def core_minutes_lines():
    """One 'core_minutes_DECK = x' line for each deck name this process ran."""
    with _CORE_LOCK:
        return [f"core_minutes_{name} = {seconds / 60:.2f}"
                for name, seconds in sorted(CORE_SECONDS.items())]


def figures(text):
    """'name = number' lines of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(description="run one ngspice deck at one corner")
    parser.add_argument("deck", nargs="?")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR or build/run/DECK/CORNER)")
    parser.add_argument("--header", action="store_true", help="print the corner header and stop")
    args = parser.parse_args(argv)
    if args.header or not args.deck:
        sys.stdout.write(corner_header(args.corner))
        return 0
    workdir = Path(args.dir or os.environ.get("SIGNOFF_DIR")
                   or ROOT / "build" / "run" / Path(args.deck).stem / args.corner)
    prepare(workdir, args.corner)
    try:
        text = run(args.deck, workdir)
    except SimError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures(text).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
