# ----------------------------------------------------------------------
# test_datasheet.py  tables and template of the datasheet generator
# ----------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import Sheet, SheetError  # noqa: E402

CASES = ROOT / "tests" / "cases"
ROWS = [
    {"name": "jitter", "max": 40, "unit": "ps", "about": "locked jitter"},
    {"name": "vco_fmax", "min": 1.15, "unit": "GHz", "about": "ring at the top of the window"},
    {"name": "power", "max": 15, "unit": "mW", "corners": ["tt"], "about": "supply power"},
    {"name": "jtol", "max": 0, "unit": "bits", "about": "model errors"},
    {"name": "spo", "figure": "spo.offset_ui", "max": 0.1, "unit": "UI", "samples": 3, "stretch": True,
     "about": "offset"},
    {"name": "ring_tail", "figure": "vco.tail_v", "min": 0.15, "unit": "V", "samples": 3, "about": "tail voltage"},
]


class FakeRun:
    def __init__(self, spec, name="test run"):
        self.spec = spec
        self.path = spec.parent
        self.name = name


def sheet_of(values, tmp_path):
    sheet = Sheet.__new__(Sheet)
    sheet.run = FakeRun(tmp_path / "spec")
    sheet.overrides = {}
    sheet.values = values
    sheet.rows = ROWS
    sheet.locked = ROWS[:4]
    sheet.own = ROWS[4:]
    sheet.pending = datasheet.read_pending(CASES / "sheet_pending")
    sheet.report = {"verdict": "OPEN", "checks": {"spec": {"notes": [
        "stretch row spo, not measured: 1 of 3 runs gave no value"]}}}
    return sheet


@pytest.fixture
def sheet(tmp_path):
    return sheet_of(datasheet.read_values(CASES / "sheet_values.csv"), tmp_path)


# ----------------------------------------------------------------------
# values.csv and the pending list
# ----------------------------------------------------------------------
def test_values_by_row_and_corner():
    values = datasheet.read_values(CASES / "sheet_values.csv")
    assert values["jitter"]["ss_cold"] == [(16.0, "extracted")]
    assert values["spo"]["tt sample 2"] == [(0.08, "schematic")]


@pytest.mark.parametrize("text", [
    "row,where,value,unit\njitter,tt,12,ps\n",
    "row,where,value,unit,netlist\njitter,tt,twelve,ps,schematic\n",
    "row,where,value,unit,netlist\njitter,tt,12,ps,layout\n",
    "row,where,value,unit,netlist\njitter,tt,12,ps\n",
])
def test_values_refuse_garbled_files(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SheetError):
        datasheet.read_values(path)


def test_values_refuse_missing_file(tmp_path):
    with pytest.raises(SheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_pending_reasons_by_key(tmp_path):
    reasons = datasheet.read_pending(CASES / "sheet_pending")
    assert reasons["wavcdr:spec:jtol"] == "the model is not built yet"
    assert reasons["lane_logic"] == "not built yet"
    path = tmp_path / "pending"
    path.write_text("wavcdr:spec:jitter\n")
    with pytest.raises(SheetError):
        datasheet.read_pending(path)
    with pytest.raises(SheetError):
        datasheet.read_pending(tmp_path / "none")


# ----------------------------------------------------------------------
# Figures of a row
# ----------------------------------------------------------------------
def test_cells_mark_unmet_and_missing(sheet):
    jitter, fmax, power, jtol = ROWS[:4]
    assert [sheet.cell(jitter, c) for c in datasheet.CORNERS] == ["12.5", "41 unmet", "16", "22"]
    assert sheet.cell(fmax, "ss_hot") == "1.1 unmet"
    assert sheet.cell(fmax, "ff_cold") == "3.6"
    assert [sheet.cell(power, c) for c in datasheet.CORNERS] == ["12.5", "-", "-", "-"]
    assert sheet.cell(jtol, "tt") == "no figure"
    assert sheet.sources(jitter) == "extracted, schematic"
    assert sheet.sources(jtol) == "none"
    assert sheet.sources(fmax) != "model"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_either_order(tmp_path, order):
    values = {"spo": {}, "ring_tail": {}}
    for index, (offset, tail) in enumerate([(0.02, 0.30), (0.08, 0.12), (0.05, 0.25)][::order]):
        values["spo"][f"tt sample {index + 1}"] = [(offset, "schematic")]
        values["ring_tail"][f"tt sample {index + 1}"] = [(tail, "schematic")]
    sheet = sheet_of(values, tmp_path)
    assert sheet.worst(ROWS[4], "tt")[0] == pytest.approx(0.08)
    assert sheet.worst(ROWS[5], "tt")[0] == pytest.approx(0.12)
    assert sheet.cell(ROWS[5], "tt") == "0.12 unmet"


@pytest.mark.parametrize("order", [1, -1])
def test_sample_figures_from_the_logs(tmp_path, order):
    logs = [("offset_ui = 0.03\n", "tail_v = 0.2\n"), ("spo bench failed\n", "vco failed\n"),
            ("offset_ui = 0.16\n", "tail_v = 0.1\n")][::order]
    for index, (offset, tail) in enumerate(logs):
        for bench, text in (("spo", offset), ("vco", tail)):
            folder = tmp_path / "spec" / bench / f"tt_sample_{index + 1}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(text)
    sheet = sheet_of({}, tmp_path)
    assert sheet.cell(ROWS[4], "tt") == "0.16 unmet (2 of 3)"
    assert sheet.cell(ROWS[5], "tt") == "0.1 unmet (2 of 3)"


def test_unmet_rows_carry_their_reasons(sheet):
    table = datasheet.unmet_table(sheet).splitlines()
    jitter = next(line for line in table if line.startswith("jitter"))
    assert "ss_hot 41 unmet" in jitter and "41 ps at ss_hot against 40 ps (loop bench)" in jitter
    jtol = next(line for line in table if line.startswith("jtol"))
    assert "the model is not built yet" in jtol
    fmax = next(line for line in table if line.startswith("vco_fmax"))
    assert "no reason stands in signoff/pending" in fmax
    tail = next(line for line in table if line.startswith("ring_tail"))
    assert "tt 0.12 unmet" in tail
    assert not any(line.startswith("power") for line in table)
    assert not any(line.startswith("spo") for line in table)


def test_stretch_reason_from_the_report(tmp_path):
    sheet = sheet_of({}, tmp_path)
    assert sheet.reason(ROWS[4]) == "stretch row, gates nothing; 1 of 3 runs gave no value"


# ----------------------------------------------------------------------
# Tables and template
# ----------------------------------------------------------------------
def test_simple_table_aligns_columns():
    text = datasheet.simple_table(["Row", "tt"], [["jitter", "12.5"], ["lock", "39.9 unmet"]])
    assert text.splitlines() == [
        "======  ==========",
        "Row     tt",
        "======  ==========",
        "jitter  12.5",
        "lock    39.9 unmet",
        "======  ==========",
    ]


def test_simple_table_refuses_ragged_rows():
    with pytest.raises(SheetError):
        datasheet.simple_table(["Row", "tt"], [["jitter"]])
    with pytest.raises(SheetError):
        datasheet.simple_table(["Row", "tt"], [["", "12"]])


def test_row_table_has_every_corner(sheet):
    lines = datasheet.row_table(sheet, ROWS[:3]).splitlines()
    assert lines[1].split() == ["Row", "Limit", "tt", "ss_hot", "ss_cold", "ff_cold", "Source", "Condition"]
    power = next(line for line in lines if line.startswith("power"))
    assert power.split()[:7] == ["power", "<=", "15", "mW", "12.5", "-", "-"]


def test_template_fills_figures(sheet):
    text = datasheet.fill(sheet, "Jitter {{value jitter ss_cold}} ps in the {{run}}.", draw=False)
    assert text == "Jitter 16 ps in the test run."


@pytest.mark.parametrize("template", ["{{colour}}", "{{value jitter}}", "{{value nothing tt}}",
                                      "{{value jtol tt}}", "{{ run"])
def test_template_refuses_bad_placeholders(sheet, template):
    with pytest.raises(SheetError):
        datasheet.fill(sheet, template, draw=False)


def test_curve_not_drawn_without_its_bench(sheet):
    text = datasheet.curve_text(sheet, "jtol", draw=False)
    assert text.startswith("The jitter tolerance curve is not drawn, because the test run holds no jtol run")


def test_rewrap_fills_prose_only():
    table = datasheet.simple_table(["Row", "tt"], [["jitter", "12.5"]])
    text = "\n\n".join(["Title\n=====", "short\nlines of ``make layout-png`` prose " + "word " * 20, table,
                        ".. image:: curve.png\n   :alt: curve", "::\n\n    kept  as   is"])
    blocks = datasheet.rewrap(text, width=40).split("\n\n")
    assert blocks[0] == "Title\n====="
    assert blocks[1].splitlines()[0] == "short lines of ``make layout-png`` prose"
    assert all(len(line) <= 40 for line in blocks[1].splitlines())
    assert blocks[2] == table
    assert blocks[3] == ".. image:: curve.png\n   :alt: curve"
    assert blocks[5] == "    kept  as   is"
