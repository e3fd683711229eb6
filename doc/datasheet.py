#!/usr/bin/env python3
# ----------------------------------------------------------------------
# datasheet.py  datasheet of wavcdr from a template and a run
# ----------------------------------------------------------------------
"""Writes doc/datasheet.rst from doc/datasheet.rst.in and one signoff run.

RUN is the root of a whole run (holding build/signoff/wavcdr, build/signoff/pd
and build/layout/pd.gds) and RUN_NAME names it in the text, for example
"clean-clone CI run of commit abc1234". --from BENCHES RUN NAME takes the
benches named (comma-separated) from another run, a signoff output folder
or the root of a run, and the text names that run for them.
"""

import argparse
import csv
import inspect
import json
import pathlib
import re
import sys
import textwrap
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import curves  # noqa: E402
from records import printed  # noqa: E402
from results import CORNERS, limit_text, meets, rows_of  # noqa: E402

CONFIG = "signoff/wavcdr.toml"
PENDING = ROOT / "signoff" / "pending"
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Rows whose figure the model makes. signoff names them after the netlist
# of the block runs that feed the model.
MODEL_ROWS = {
    "jtol": "model",
    "model_lock": "model against schematic",
    # signoff names the figures of commands without corners "configured"
    "logic_bench": "register-transfer level",
    "logic_reset": "register-transfer level",
    "setup_slack": "routed lane logic",
    "hold_slack": "routed lane logic",
    "route_violations": "routed lane logic",
}
PLACEHOLDER = re.compile(r"\{\{\s*(\w+)((?:\s+[^\s{}]+)*)\s*\}\}")


class SheetError(Exception):
    """A run, template or list that cannot give the datasheet."""


# ----------------------------------------------------------------------
# Run inputs
# ----------------------------------------------------------------------
def read_values(path):
    """Figures of values.csv as {row: {corner or 'tt sample n': [(value, netlist)]}}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise SheetError(f"{path}: header {header}, expected {COLUMNS}")
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise SheetError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            row, where, value, _, netlist = fields
            try:
                number_value = float(value)
            except ValueError:
                raise SheetError(f"{path}:{number}: value {value!r} is not a number")
            if netlist not in ("model", "schematic", "extracted", "configured"):
                raise SheetError(f"{path}:{number}: netlist {netlist!r} is not model, schematic, extracted or configured")
            values.setdefault(row, {}).setdefault(where, []).append((number_value, netlist))
    return values


def read_report(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as failure:
        raise SheetError(f"{path}: not JSON ({failure})")
    if "verdict" not in report or "checks" not in report:
        raise SheetError(f"{path}: no verdict or checks")
    return report


def read_pending(path=PENDING):
    """Reasons of the pending list, by key."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    reasons = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise SheetError(f"{path}: row {fields[0]!r} has no reason")
        reasons[fields[0]] = fields[1].strip()
    return reasons


def check_item(report, check, name):
    for item in report["checks"].get(check, {}).get("items", []):
        if item.get("name") == name:
            return item
    raise SheetError(f"the report has no {check} item {name!r}")


def layout_size(path):
    import gdstk
    path = pathlib.Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    tops = gdstk.read_gds(str(path)).top_level()
    if len(tops) != 1 or tops[0].bounding_box() is None:
        raise SheetError(f"{path}: expected one top cell with shapes")
    (left, bottom), (right, top) = tops[0].bounding_box()
    return right - left, top - bottom


class Run:
    def __init__(self, path, name):
        self.path = pathlib.Path(path)
        self.name = name
        try:
            self.spec = curves.spec_folder(self.path)
        except curves.CurveError as failure:
            raise SheetError(str(failure))


class Sheet:
    def __init__(self, run, overrides=()):
        self.run = run
        self.overrides = {}
        for benches, other in overrides:
            for bench in benches:
                if bench in self.overrides:
                    raise SheetError(f"the {bench} bench is taken from two runs")
                self.overrides[bench] = other
        build = run.path / "build"
        if self.run.spec != build / "signoff" / "wavcdr" / "spec":
            raise SheetError(f"{run.path}: the datasheet's run must hold build/signoff/wavcdr/spec")
        self.values = read_values(run.spec / "values.csv")
        self.report = read_report(build / "signoff" / "wavcdr" / "report.json")
        self.pd_report = read_report(build / "signoff" / "pd" / "report.json")
        self.gds = build / "layout" / "pd.gds"
        self.pending = read_pending()
        self.rows = rows_of(CONFIG)
        self.locked = rows_of(limits_file(CONFIG))
        locked = {row["name"] for row in self.locked}
        self.own = [row for row in self.rows if row["name"] not in locked]

    # runs and benches
    def source(self, bench, corners=CORNERS):
        run = self.overrides.get(bench, self.run)
        return run if curves.has_bench(run.spec, bench, corners) else None

    def printed_figure(self, bench, name, corner):
        run = self.source(bench, [corner])
        if run is None:
            raise SheetError(f"no run holds the {bench} bench at {corner}")
        figures = printed(run.spec / bench / corner)
        if figures is None or name not in figures:
            raise SheetError(f"{run.spec / bench / corner}: no printed figure {name}")
        return figures[name]

    # figures of a row
    def corners_of(self, row):
        return ["tt"] if "samples" in row else row.get("corners", CORNERS)

    def worst(self, row, corner):
        found = self.values.get(row["name"], {}).get(corner)
        if not found:
            samples = [v for where, v in self.values.get(row["name"], {}).items()
                       if where.startswith(corner + " sample")]
            found = [pair for group in samples for pair in group]
        if not found:
            return None
        numbers = [value for value, _ in found]
        worst = min(numbers) if "min" in row else max(numbers)
        return worst, sorted({netlist for _, netlist in found})

    def sampled(self, row):
        """Figures that the samples of a mismatch row printed, and their count."""
        bench, name = row["figure"].split(".", 1)
        folders = sorted((self.run.spec / bench).glob("tt_sample_*"))
        numbers = []
        for folder in folders:
            figures = printed(folder) or {}
            if name in figures:
                try:
                    numbers.append(float(figures[name]))
                except ValueError:
                    raise SheetError(f"{folder}: {name} = {figures[name]!r} is not a number")
        return numbers, len(folders)

    def cell(self, row, corner):
        if corner not in self.corners_of(row):
            return "-"
        found = self.worst(row, corner)
        if found is None:
            if "samples" in row:
                numbers, count = self.sampled(row)
                if numbers:
                    value = min(numbers) if "min" in row else max(numbers)
                    mark = "" if meets(row, value) else " unmet"
                    return f"{value:.4g}{mark} ({len(numbers)} of {count})"
            return "no figure"
        value, _ = found
        return f"{value:.4g}" + ("" if meets(row, value) else " unmet")

    def sources(self, row):
        names = set()
        for corner in self.corners_of(row):
            found = self.worst(row, corner)
            if found:
                names.update(found[1])
            elif "(" in self.cell(row, corner):
                names.add("not recorded")
        if row["name"] in MODEL_ROWS and names - {"not recorded"}:
            return MODEL_ROWS[row["name"]]
        return ", ".join(sorted(names)) or "none"

    def missed(self, row):
        cells = [self.cell(row, corner) for corner in self.corners_of(row)]
        return any(text.endswith("unmet") or text == "no figure" or "(" in text for text in cells)

    def reason(self, row):
        key = f"wavcdr:spec:{row['name']}"
        if key in self.pending:
            return self.pending[key]
        if row.get("stretch"):
            for note in self.report["checks"].get("spec", {}).get("notes", []):
                if note.startswith(f"stretch row {row['name']}"):
                    return "stretch row, gates nothing; " + note.split(": ", 1)[1].split("; see ")[0]
            return "stretch row, gates nothing"
        return "no reason stands in signoff/pending"


def limits_file(config):
    """The locked limits file that a configuration includes."""
    text = tomllib.loads((ROOT / config).read_text())
    included = text.get("include")
    if not isinstance(included, str):
        raise SheetError(f"{config}: expected one included limits file")
    return included


# ----------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------
def simple_table(header, rows):
    """A simple table with every column as wide as its widest cell."""
    rows = [[str(cell) for cell in row] for row in rows]
    for row in rows:
        if len(row) != len(header):
            raise SheetError(f"table row {row} has {len(row)} cells, expected {len(header)}")
        if not row[0]:
            raise SheetError("a table row has an empty first cell")
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def row_table(sheet, rows):
    body = []
    for row in rows:
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        body.append([label, limit_text(row)] + [sheet.cell(row, corner) for corner in CORNERS]
                    + [sheet.sources(row), row.get("about", "")])
    return simple_table(["Row", "Limit"] + CORNERS + ["Source", "Condition"], body)


def unmet_table(sheet):
    body = []
    for row in sheet.rows:
        if sheet.missed(row):
            worst = [sheet.cell(row, corner) for corner in sheet.corners_of(row)]
            figure = ", ".join(f"{corner} {text}" for corner, text in zip(sheet.corners_of(row), worst)
                               if text.endswith("unmet") or text == "no figure" or "(" in text)
            body.append([row["name"], figure, sheet.reason(row)])
    if not body:
        return "Every row meets its limit at every corner in this run."
    return simple_table(["Row", "Missed at", "Reason"], body)


def corner_table():
    limits = tomllib.loads((ROOT / limits_file(CONFIG)).read_text())
    body = []
    for corner in limits.get("corner", []):
        passives = corner.get("res", "typical")
        body.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    return simple_table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Passives"], body)


def records_table(sheet, bench, names):
    run = sheet.source(bench, ["tt"])
    body = []
    for corner in CORNERS:
        figures = printed(run.spec / bench / corner) if run and (run.spec / bench / corner).is_dir() else None
        if figures is None:
            body.append([corner] + ["not run"] * len(names))
        else:
            body.append([corner] + [figures.get(name, "none") for name in names])
    return simple_table(["Corner"] + names, body)


# ----------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------
CAPTIONS = {
    "vco": ("ring frequency curve",
            "The ring frequency against the control voltage forced through the test path is shown below, "
            "from the vco bench of the {run}. The points are the seven forced runs of the bench from 0.3 V "
            "to vdd - 0.3 V, counted on the ring's own stage nodes. A cross on the axis marks a point at "
            "which the ring does not run, and the dashed lines mark 0.85 and 1.15 GHz."),
    "pump": ("pump current curve",
             "The pump currents over the control window are shown below, from the pump bench of the {run}. "
             "The lines are Ip, an eighth of the converter current, from a static sweep. The markers are the "
             "mean current of one half-UI up or down pulse through the detector's gates and buffers at "
             "0.3 V, mid-window and vdd - 0.3 V."),
    "lock": ("lock transient",
             "The lock at tt is shown below, from the loop bench of the {run}. The upper plot is the phase "
             "of each rising rclk edge against the data transitions, with the lock band of 0.15 UI about "
             "the final phase dashed and the lock time marked. The lower plot is vctrl, whose spikes are "
             "the proportional steps of single pulses."),
    "tie": ("locked phase error",
            "The locked phase error is shown below as the time interval error of rclk against the ideal "
            "data clock over the last 150 UI, about its mean, from the loop bench (without ripple) and "
            "the ripple bench (30 mVpp, 50 MHz ripple through the bond wire) of the {run}. The legends "
            "give each corner's peak-to-peak figure."),
    "jtol": ("jitter tolerance curve",
             "The jitter tolerance of the model is shown below as the largest sinusoidal amplitude that "
             "gives no error against the jitter frequency, from the jtol bench of the {run}. The cross "
             "marks 0.5 UIpp at 1 MHz."),
}


def curve_text(sheet, name, draw=True):
    benches, _, png = curves.CURVES[name]
    title, caption = CAPTIONS[name]
    corners = ["tt"] if name == "lock" else CORNERS
    sources = {sheet.overrides.get(bench, sheet.run).name: sheet.source(bench, corners) for bench in benches}
    if len(sources) > 1:
        raise SheetError(f"the benches of the {title} are taken from different runs")
    (run_name, run), = sources.items()
    if run is None:
        return (f"The {title} is not drawn, because the {run_name} holds no "
                f"{' and '.join(benches)} run at {'tt' if name == 'lock' else 'every corner'}.")
    if draw:
        try:
            curves.draw(name, run.path, HERE / png)
        except curves.CurveError as failure:
            raise SheetError(f"{name} curve: {failure}")
    return f"{caption.format(run=run.name)}\n\n.. image:: {png}\n   :alt: {title}"


# ----------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------
def fill(sheet, template, draw=True):
    def value(row_name, corner):
        rows = [row for row in sheet.rows if row["name"] == row_name]
        if not rows:
            raise SheetError(f"no row named {row_name}")
        found = sheet.worst(rows[0], corner)
        if found is None:
            raise SheetError(f"row {row_name} has no figure at {corner}")
        return found[0]

    def span(row_name):
        numbers = [value(row_name, corner) for corner in CORNERS]
        return f"{min(numbers):.3g} to {max(numbers):.3g}"

    def run_of(bench):
        run = sheet.source(bench, ["tt"])
        if run is None:
            raise SheetError(f"no run holds the {bench} bench")
        return run.name

    def pd_check(check):
        item = check_item(sheet.pd_report, check, "pd")
        return f"{item['text']} ({item['status']})"

    def pd_size():
        width, height = layout_size(sheet.gds)
        return f"{width:.0f} x {height:.0f} um"

    handlers = {
        "run": lambda: sheet.run.name,
        "verdict": lambda: sheet.report["verdict"],
        "pd_verdict": lambda: sheet.pd_report["verdict"],
        "corners": corner_table,
        "locked": lambda: row_table(sheet, sheet.locked),
        "own": lambda: row_table(sheet, sheet.own),
        "unmet": lambda: unmet_table(sheet),
        "records": lambda bench, *names: records_table(sheet, bench, list(names)),
        "value": lambda row, corner: f"{value(row, corner):.4g}",
        "span": span,
        "printed": lambda bench, name, corner: sheet.printed_figure(bench, name, corner),
        "run_of": run_of,
        "curve": lambda name: curve_text(sheet, name, draw),
        "pd_drc": lambda: pd_check("drc"),
        "pd_lvs": lambda: pd_check("lvs"),
        "pd_size": pd_size,
    }

    def replace(match):
        name, arguments = match.group(1), match.group(2).split()
        if name not in handlers:
            raise SheetError(f"unknown placeholder {match.group(0)!r}")
        try:
            inspect.signature(handlers[name]).bind(*arguments)
        except TypeError:
            raise SheetError(f"placeholder {match.group(0)!r} has the wrong number of arguments")
        return str(handlers[name](*arguments))

    text = PLACEHOLDER.sub(replace, template)
    if "{{" in text or "}}" in text:
        raise SheetError("a placeholder was left unfilled")
    return rewrap(text)


def rewrap(text, width=78):
    """Fills prose paragraphs again after the figures went in.

    Tables, headings, directives and indented blocks are left as they are.
    """
    blocks = text.split("\n\n")
    for index, block in enumerate(blocks):
        lines = block.splitlines()
        if not lines or any(line[:1] in ("", " ", "=", "-", ".", ":") for line in lines):
            continue
        if len(lines) > 1 and set(lines[1]) <= set("=-"):
            continue
        # spaces inside inline literals are held, so that no literal is split
        joined = re.sub(r"``[^`]*``", lambda match: match.group(0).replace(" ", "\0"), " ".join(lines))
        filled = textwrap.fill(joined, width, break_long_words=False, break_on_hyphens=False)
        blocks[index] = filled.replace("\0", " ")
    return "\n\n".join(blocks)


def header(sheet):
    lines = [f".. Generated by doc/datasheet.py from doc/datasheet.rst.in and the {sheet.run.name}"]
    taken = {}
    for bench, run in sheet.overrides.items():
        taken.setdefault(run.name, []).append(bench)
    for name, benches in taken.items():
        plural = "bench" if len(benches) == 1 else "benches"
        lines.append(f"   with the {' and '.join(benches)} {plural} from the {name}")
    lines.append("   Edit the template and run make datasheet rather than editing this file.")
    return "\n".join(lines) + "\n\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", help="root of the run")
    parser.add_argument("run_name", help="name of the run in the text")
    parser.add_argument("--from", nargs=3, action="append", default=[], dest="overrides",
                        metavar=("BENCHES", "RUN", "NAME"), help="benches taken from another run")
    parser.add_argument("--template", default=str(HERE / "datasheet.rst.in"))
    parser.add_argument("--out", default=str(HERE / "datasheet.rst"))
    arguments = parser.parse_args()
    try:
        overrides = [(benches.split(","), Run(path, name)) for benches, path, name in arguments.overrides]
        sheet = Sheet(Run(arguments.run, arguments.run_name), overrides)
        template = pathlib.Path(arguments.template)
        if not template.is_file():
            raise SheetError(f"{template}: no such file")
        text = header(sheet) + fill(sheet, template.read_text())
    except SheetError as failure:
        sys.exit(f"datasheet: {failure}")
    pathlib.Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
