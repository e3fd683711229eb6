#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic.py  Verilator testbench and Icarus reset test of lane_test
# ----------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

from cdr_bench import cpu_seconds

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lane_test.sv"
SOURCES = ROOT / "benches" / "logic"
MODEL = [ROOT / "model" / name for name in ("wavcdr_pkg.sv", "prbs7_source.sv", "phase_detector.sv",
         "charge_pump.sv", "loop_filter.sv", "ring_oscillator.sv", "quarter_rate.sv", "wavcdr_model.sv")]
PARAMS = SOURCES / "model_tt.par"

# every case that lane_bench.sv must report
CASES = ("lock", "clean", "one_error", "saturate", "bit_order", "frozen", "stuck_low", "stuck_high",
         "slip", "fresh_start", "scan_matches_counter", "div64")
OUTPUTS = ("scan_out", "div64_out")
CASE_LINE = re.compile(r"^case (\w+): (pass|fail)\b(.*)$")
OUTPUT_LINE = re.compile(r"^output (\w+):\s*(known|unknown)$")


class BenchError(Exception):
    """A tool that failed or printed less than expected."""


def tool(command, folder, log_name):
    """Run one tool in the run folder; its output goes to a log and is returned."""
    log = folder / log_name
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, env=dict(os.environ, OBJCACHE=""))
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {result.returncode}; see {log}")
    return result.stdout


# ----------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------
def lint(folder):
    text = tool(["verilator", "--lint-only", "-Wall", str(RTL)], folder, "lint.log")
    warnings = [line for line in text.splitlines() if line.startswith("%Warning")]
    return not warnings, f"{len(warnings)} warnings from verilator -Wall"


# ----------------------------------------------------------------------
# Verilator testbench
# ----------------------------------------------------------------------
def build_bench(folder):
    sources = MODEL + [RTL, SOURCES / "qrate_source.sv", SOURCES / "lane_bench.sv"]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    tool(["verilator", "--binary", "--timing", "-j", "2", "--Mdir", "lane_bench", "--top-module", "lane_bench",
          "-o", "lane_bench"] + [str(path) for path in sources], folder, "verilator_build.log")
    return folder / "lane_bench" / "lane_bench"


def run_bench(binary, folder, params=PARAMS):
    if not pathlib.Path(params).exists():
        raise BenchError(f"missing the model parameter file {params}")
    text = tool([str(binary), f"+params={params}"], folder, "lane_bench.log")
    return parse_cases(text)


def count_from(line):
    match = re.match(r"^(\w+) = (\d+)$", line.strip())
    if not match:
        raise BenchError(f"unreadable count line {line.strip()!r}")
    return int(match.group(2))


def parse_cases(text):
    """Case results and the bench's own failure count from its output."""
    results, count = {}, None
    for line in text.splitlines():
        match = CASE_LINE.match(line.strip())
        if match:
            name, verdict, detail = match.groups()
            if name in results:
                raise BenchError(f"case {name} is reported twice")
            results[name] = (verdict == "pass", detail.strip(" ()"))
        elif line.startswith("failures ="):
            count = count_from(line)
    missing = [name for name in CASES if name not in results]
    if missing:
        raise BenchError(f"the testbench did not report {', '.join(missing)}")
    unknown = [name for name in results if name not in CASES]
    if unknown:
        raise BenchError(f"the testbench reported unknown cases {', '.join(unknown)}")
    if count is None:
        raise BenchError("the testbench printed no failure count")
    if count != sum(not passed for passed, _ in results.values()):
        raise BenchError(f"the testbench counts {count} failures against its case lines")
    return results


# ----------------------------------------------------------------------
# Icarus reset test
# ----------------------------------------------------------------------
def reset_test(folder):
    tool(["iverilog", "-g2012", "-o", "reset_test.vvp", str(RTL), str(SOURCES / "qrate_source.sv"),
          str(SOURCES / "reset_test.sv")], folder, "iverilog.log")
    text = tool(["vvp", "-n", "reset_test.vvp"], folder, "reset_test.log")
    return parse_reset(text)


def parse_reset(text):
    """Count of outputs seen unknown after reset, checked against the per-output lines."""
    states, count, samples = {}, None, None
    for line in text.splitlines():
        match = OUTPUT_LINE.match(line.strip())
        if match:
            states[match.group(1)] = match.group(2) == "unknown"
        elif line.startswith("reset_x ="):
            count = count_from(line)
        elif line.startswith("samples ="):
            samples = count_from(line)
    if sorted(states) != sorted(OUTPUTS):
        raise BenchError(f"the reset test reported outputs {sorted(states)}, expected {sorted(OUTPUTS)}")
    if count is None or not samples:
        raise BenchError("the reset test printed no count or took no samples")
    if count != sum(states.values()):
        raise BenchError(f"the reset test counts {count} unknown outputs against its output lines")
    return count, states


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set; run this bench through signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    results = {"lint": lint(folder)}
    results.update(run_bench(build_bench(folder), folder))
    for name, (passed, detail) in results.items():
        print(f"# {name:22s} {'pass' if passed else 'FAIL'}  {detail}")
    count, states = reset_test(folder)
    for name, unknown in states.items():
        print(f"# {name:22s} {'unknown after reset' if unknown else 'known after reset'}")

    print(f"failures = {sum(not passed for passed, _ in results.values())}")
    print(f"reset_x = {count}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as failure:
        print(f"logic bench: {failure}", file=sys.stderr)
        sys.exit(1)
