# ----------------------------------------------------------------------
# test_logic.py  logic bench output parsing and the Icarus reset test
# ----------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import BenchError  # noqa: E402


def bench_output(failed=(), count=None, skip=()):
    lines = []
    for name in logic.CASES:
        if name in skip:
            continue
        verdict = "fail" if name in failed else "pass"
        lines.append(f"case {name}: {verdict} (read 0, expected 0)")
    lines.append(f"failures = {len(failed) if count is None else count}")
    return "\n".join(lines) + "\n"


def reset_output(unknown=(), count=None):
    lines = [f"output {name}: {'unknown' if name in unknown else '  known'}" for name in logic.OUTPUTS]
    lines += ["samples = 4793", f"reset_x = {len(unknown) if count is None else count}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------
def test_cases_all_pass():
    results = logic.parse_cases(bench_output())
    assert sorted(results) == sorted(logic.CASES)
    assert all(passed for passed, _ in results.values())


def test_failed_cases_are_counted():
    results = logic.parse_cases(bench_output(failed=("saturate", "stuck_low")))
    assert [name for name, (passed, _) in results.items() if not passed] == ["saturate", "stuck_low"]


def test_missing_case_fails():
    with pytest.raises(BenchError, match="stuck_high"):
        logic.parse_cases(bench_output(skip=("stuck_high",)))


def test_count_against_case_lines_fails():
    with pytest.raises(BenchError, match="counts 0 failures"):
        logic.parse_cases(bench_output(failed=("div64",), count=0))


def test_missing_count_fails():
    text = bench_output().replace("failures = 0\n", "")
    with pytest.raises(BenchError, match="no failure count"):
        logic.parse_cases(text)


def test_garbled_count_fails():
    text = bench_output().replace("failures = 0", "failures = none")
    with pytest.raises(BenchError, match="unreadable"):
        logic.parse_cases(text)


def test_repeated_case_fails():
    text = bench_output() + "case clean: pass (again)\n"
    with pytest.raises(BenchError, match="twice"):
        logic.parse_cases(text)


def test_empty_output_fails():
    with pytest.raises(BenchError):
        logic.parse_cases("")


# ----------------------------------------------------------------------
# Reset test output
# ----------------------------------------------------------------------
def test_reset_clean():
    count, states = logic.parse_reset(reset_output())
    assert count == 0 and not any(states.values())


def test_reset_unknown_output_counts():
    count, states = logic.parse_reset(reset_output(unknown=("div64_out",)))
    assert count == 1 and states["div64_out"] and not states["scan_out"]


def test_reset_count_against_output_lines_fails():
    with pytest.raises(BenchError, match="counts 0 unknown"):
        logic.parse_reset(reset_output(unknown=("scan_out",), count=0))


def test_reset_missing_output_fails():
    text = reset_output().replace("output scan_out:   known\n", "")
    with pytest.raises(BenchError, match="reported outputs"):
        logic.parse_reset(text)


def test_reset_without_samples_fails():
    text = reset_output().replace("samples = 4793", "samples = 0")
    with pytest.raises(BenchError, match="no samples"):
        logic.parse_reset(text)


# ----------------------------------------------------------------------
# Reset test in Icarus
# ----------------------------------------------------------------------
def test_reset_test_of_lane_test(tmp_path):
    count, states = logic.reset_test(tmp_path)
    assert count == 0 and sorted(states) == sorted(logic.OUTPUTS)


def test_reset_test_sees_a_register_without_reset(tmp_path, monkeypatch):
    text = (ROOT / "rtl" / "lane_test.sv").read_text()
    line = "if (!run_n) divider <= 4'd0;"
    assert line in text
    copy = tmp_path / "lane_test.sv"
    copy.write_text(text.replace(line, "if (1'b0) divider <= 4'd0;"))
    monkeypatch.setattr(logic, "RTL", copy)
    count, states = logic.reset_test(tmp_path)
    assert count == 1 and states["div64_out"] and not states["scan_out"]
