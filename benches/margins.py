"""Margin table of the doubled wire loads, from the reports of a sign-off run and a margins run."""

import argparse
import csv
import dataclasses
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PAIRS = (("ss", "ss_wires"), ("ff", "ff_wires"))
NOT_BUILT = re.compile(r"there is no \[\[bench\]\] named \S+ yet|the row names no figure yet")
NO_VALUE = re.compile(r"(\d+) of (\d+) runs gave no value: at (\S+?), (.*?)(?:; see \S+)?$", re.S)
STRETCH_NOTE = re.compile(r"stretch row (\S+), ([^:]+): (.*)$", re.S)


class MarginError(RuntimeError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    corners: tuple = ()
    stretch: bool = False

    @property
    def bars(self):
        pairs = ((1, self.minimum), (-1, self.maximum))
        return [(sign, bar) for sign, bar in pairs if bar is not None]

    def margin(self, value):
        """Distance to the nearer limit, positive where the row is met, as signoff takes it."""
        margin = min((sign * (value - bar) for sign, bar in self.bars), default=None)
        # adding 0.0 turns -0.0 into 0.0, which prints as +0
        return None if margin is None else margin + 0.0

    def binding(self, value):
        return min(self.bars, key=lambda pair: pair[0] * (value - pair[1]))[1]


@dataclasses.dataclass
class Cell:
    """One row at one corner: the worst figure, or why there is none."""

    values: list = ()
    state: str = ""
    reason: str = ""

    @property
    def worst(self):
        return self.values[0] if self.values else None


@dataclasses.dataclass
class Run:
    label: str
    config: Path
    report: Path
    commit: str
    version: str
    verdict: str
    corners: list
    rows: dict
    judged: dict
    values: dict


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_toml(path, parents=()):
    """A configuration with its includes, which signoff resolves from the project's root."""
    path = Path(path)
    if path.resolve() in parents:
        raise MarginError(f"{path} includes itself")
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise MarginError(f"{shown(path)}: {error}") from None
    included = config.pop("include", [])
    merged = {"corner": [], "spec": [], "name": config.get("name", path.stem)}
    for other in [included] if isinstance(included, str) else included:
        part = read_toml(ROOT / other, (*parents, path.resolve()))
        for key in ("corner", "spec"):
            merged[key] += part[key]
    for key in ("corner", "spec"):
        merged[key] += config.get(key, [])
    return merged


def load_config(path):
    config = read_toml(path)
    corners = [entry["name"] for entry in config["corner"]]
    rows = {}
    for entry in config["spec"]:
        if "name" not in entry:
            raise MarginError(f"{shown(path)}: a [[spec]] row has no name")
        rows[entry["name"]] = Row(entry["name"], entry.get("min"), entry.get("max"),
                                  entry.get("unit", ""), entry.get("about", ""),
                                  tuple(entry.get("corners") or corners),
                                  bool(entry.get("stretch", False)))
    if not corners or not rows:
        raise MarginError(f"{shown(path)} has no corners or no [[spec]] rows")
    return config["name"], corners, rows


def read_values(path, rows):
    """{row: {corner: [values]}} from the values.csv that signoff writes beside report.json."""
    values = {}
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError as error:
        raise MarginError(f"cannot read {shown(path)}: {error}") from None
    for number, line in enumerate(table, 2):
        try:
            name, corner, value = line["row"], line["where"].split()[0], float(line["value"])
        except (KeyError, AttributeError, IndexError, TypeError, ValueError):
            raise MarginError(f"{shown(path)} line {number} is not row,where,value,unit,netlist"
                              ) from None
        if name not in rows or not math.isfinite(value):
            raise MarginError(f"{shown(path)} line {number}: {name} {value} is no figure of a row")
        values.setdefault(name, {}).setdefault(corner, []).append(value)
    return values


def read_run(label, report_path, config_path, commit):
    config_name, corners, rows = load_config(config_path)
    try:
        report = json.loads(Path(report_path).read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes, figures = list(spec["notes"]), dict(report["figures"])
        version, verdict = str(report["version"]), str(report["verdict"])
    except OSError as error:
        raise MarginError(f"cannot read {shown(report_path)}: {error}") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise MarginError(f"{shown(report_path)} is not a signoff report with a spec check "
                          f"({error!r})") from None
    if report.get("name") != config_name:
        raise MarginError(f"{shown(report_path)} is the report of {report.get('name')}, "
                          f"not of {shown(config_path)}")
    values = read_values(Path(report_path).parent / "spec" / "values.csv", rows)

    judged = {}
    for note in notes:
        if match := STRETCH_NOTE.match(str(note)):
            judged[match[1]] = {"status": "stretch", "text": match[3]}
    for name, row in rows.items():
        if not row.stretch:
            if name not in items:
                raise MarginError(f"{shown(report_path)} does not judge the row {name}")
            judged[name] = items[name]
        elif name not in judged:
            raise MarginError(f"{shown(report_path)} says nothing of the stretch row {name}")

        # the worst of values.csv is the report's own figure, or the two are from different runs
        found = [value for numbers in values.get(name, {}).values() for value in numbers]
        figure = figures.get(f"spec.{name}")
        worst = min(found, key=row.margin) if found and row.bars else None
        if worst is not None and (figure is None or not math.isclose(worst, figure, rel_tol=1e-9)):
            raise MarginError(f"values.csv beside {shown(report_path)} does not match its figure "
                              f"for {name}")
        if figure is not None and not found:
            raise MarginError(f"values.csv beside {shown(report_path)} has no values for {name}")
    return Run(label, Path(config_path), Path(report_path), commit, version, verdict, corners, rows,
               judged, values)


def cell(run, name, corner):
    row = run.rows.get(name)
    if row is None:
        return Cell(state="not in this run",
                    reason=f"the {run.label} configuration has no row {name}")
    if corner not in row.corners:
        return Cell(state="not held here",
                    reason=f"the row is held at {', '.join(row.corners)} only")
    numbers = run.values.get(name, {})
    if numbers:
        if corner not in numbers:
            raise MarginError(f"{shown(run.report)}: {name} has values, but none at {corner}")
        ordered = sorted(numbers[corner], key=lambda value: (row.margin(value) or 0, value))
        return Cell(values=ordered)

    item = run.judged[name]
    text = str(item.get("text", ""))
    if NOT_BUILT.search(text):
        return Cell(state="not built", reason=text)
    if match := NO_VALUE.match(text):
        missing, total, where, reason = int(match[1]), int(match[2]), match[3], match[4]
        if where == corner:
            return Cell(state="failed" if item["status"] == "error" else "not judged",
                        reason=reason)
        if missing == total:
            return Cell(state="not judged", reason=f"no run gave a value (at {where}: {reason})")
        return Cell(state="not judged", reason=f"{missing} of {total} runs gave no value, so "
                                                f"sign-off kept none (at {where}: {reason})")
    return Cell(state="failed" if item.get("status") == "error" else "not judged", reason=text)


def number(value, signed=False):
    text = f"{value:{'+' if signed else ''}.4g}"
    if "e+" in text:
        text = f"{value:{'+' if signed else ''}.0f}"
    return text


def quantity(value, unit, signed=False):
    text = number(value, signed)
    return text + unit if unit == "%" else f"{text} {unit}".strip()


def limit_text(row):
    words = [f"at {word} {quantity(bar, row.unit)}"
             for word, bar in (("least", row.minimum), ("most", row.maximum)) if bar is not None]
    return " and ".join(words or ["none"]) + " (stretch)" * row.stretch


def margin_text(row, value):
    margin = row.margin(value)
    if margin is None:
        return quantity(value, row.unit)
    bar = row.binding(value)
    # a limit of zero has no share, and a margin in % is a share already
    share = f" ({margin / abs(bar) * 100:+.3g}%)" if bar and row.unit != "%" else ""
    word = "missed: " if margin < 0 else ""
    return f"{word}{quantity(value, row.unit)}, margin {quantity(margin, row.unit, True)}{share}"


def cell_text(row, found):
    if found.worst is None:
        return f"{found.state}: {found.reason}"
    text = margin_text(row, found.worst)
    if row.margin(found.worst) is None and len(set(found.values)) > 1:
        text = f"{quantity(min(found.values), row.unit)} to {quantity(max(found.values), row.unit)}"
    return text


def change_text(row, before, after, wires):
    if before.worst is None or after.worst is None:
        pairs = ((wires.removesuffix("_wires"), before), (wires, after))
        missing = [corner for corner, found in pairs if found.worst is None]
        return f"no comparison, no figure at {' and '.join(missing)}"
    text = f"figure {quantity(after.worst - before.worst, row.unit, True)}"
    if row.margin(before.worst) is None:
        return text
    change = row.margin(after.worst) - row.margin(before.worst)
    text += f", margin {quantity(change, row.unit, True)}"
    if (row.margin(before.worst) < 0) != (row.margin(after.worst) < 0):
        text += ", met to missed" if row.margin(after.worst) < 0 else ", missed to met"
    return text


def table(signoff, margins):
    """Every row held at one of the four corners, in the order of the sign-off configuration."""
    names = list(dict.fromkeys([*signoff.rows, *margins.rows]))
    lines, left_out = [], []
    for name in names:
        row = signoff.rows.get(name) or margins.rows[name]
        cells = {corner: cell(run, name, corner) for run, corner in
                 ((signoff, "ss"), (margins, "ss_wires"), (signoff, "ff"), (margins, "ff_wires"))}
        if all(found.state in ("not held here", "not in this run") for found in cells.values()):
            left_out.append(name)
            continue
        title = f"``{name}``, {row.about}" if row.about else f"``{name}``"
        opened = [run.label for run in (signoff, margins)
                  if run.judged.get(name, {}).get("pending")]
        if opened:
            title += f" (open in signoff/pending, {' and '.join(opened)} run)"
        line = [title, limit_text(row)]
        for base, wires in PAIRS:
            line += [cell_text(row, cells[base]), cell_text(row, cells[wires]),
                     change_text(row, cells[base], cells[wires], wires)]
        lines.append(line)
    return lines, left_out


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(map(str, widths))}")
    text.append("")
    for line in [header, *lines]:
        for index, entry in enumerate(line):
            text.append(("   * - " if index == 0 else "     - ") + " ".join(str(entry).split()))
    return "\n".join(text) + "\n"


def render(signoff, margins, command):
    wanted = ((signoff, [base for base, _ in PAIRS]), (margins, [wires for _, wires in PAIRS]))
    for run, corners in wanted:
        if missing := [corner for corner in corners if corner not in run.corners]:
            raise MarginError(f"the {run.label} configuration {shown(run.config)} has no corner "
                              f"{', '.join(missing)}")
    lines, left_out = table(signoff, margins)
    runs = [[run.label, shown(run.config), shown(run.report), run.commit,
             f"{run.verdict} (signoff {run.version})"] for run in (signoff, margins)]
    header = ["Row", "Limit", "ss", "ss_wires", "ss to ss_wires",
              "ff", "ff_wires", "ff to ff_wires"]
    parts = [
        "Margins at doubled wire loads",
        "=============================",
        "",
        "The corners ss_wires and ff_wires are ss and ff with every wire load doubled. They stand "
        "in for extraction, since ASAP7 carries no drawn analog layout, and they are judged in a "
        "margins run of their own, outside CI. The table below sets each row of the specification "
        "at ss and ff, from the sign-off run, beside the same row at ss_wires and ff_wires, from "
        "the margins run.",
        "",
        f"This file is generated by ``make margins`` with ``{command}``. It is not edited by hand.",
        "",
        list_table(["Run", "Configuration", "Report", "Commit", "Verdict"], runs),
        "A figure is the worst that its run printed at that corner. The margin is its distance to "
        "the limit in the row's unit, negative for a miss, and the share in parentheses is the "
        "margin over the limit where the limit is neither zero nor a percentage. The change "
        "columns give the figure and the margin at the doubled wire loads less those at the plain "
        "corner. Each row's description is its about text, which says whether the figure comes "
        "from the schematic (transistors) or the model. A corner with no figure says why: not "
        "built (no bench yet), failed (the run ended in an error), or not judged (a run gave no "
        "value, so sign-off kept no figure for the row).",
        "",
        list_table(header, lines, [16, 8, 12, 12, 12, 12, 12, 12]),
    ]
    if left_out:
        parts += [f"Rows held at none of these corners are left out: {', '.join(left_out)}.", ""]
    return "\n".join(parts)


def head_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MarginError(f"no commit for the runs ({error}); give --commit") from None
    return commit + " with uncommitted changes" * bool(changed)


def main(argv):
    parser = argparse.ArgumentParser(description="margin table of a sign-off run and a margins run")
    parser.add_argument("signoff_report", help="report.json of the sign-off run")
    parser.add_argument("margins_report", help="report.json of the margins run")
    parser.add_argument("--signoff-config", default="signoff/suwquad.toml")
    parser.add_argument("--margins-config", default="margins/suwquad_wires.toml")
    parser.add_argument("--commit",
                        help="commit of the sign-off run (default: git rev-parse --short HEAD)")
    parser.add_argument("--margins-commit",
                        help="commit of the margins run (default: that of --commit)")
    parser.add_argument("--out", default="doc/margins.rst")
    args = parser.parse_args(argv)
    try:
        commit = args.commit or head_commit()
        signoff = read_run("sign-off", args.signoff_report, ROOT / args.signoff_config, commit)
        margins = read_run("margins", args.margins_report, ROOT / args.margins_config,
                           args.margins_commit or commit)
        text = render(signoff, margins, "python3 benches/margins.py " + " ".join(argv))
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}: sign-off {signoff.verdict}, margins {margins.verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
