#!/usr/bin/env python3
# ----------------------------------------------------------------------
# main_job.py  whole loop at tt, its rows and lock plot
# ----------------------------------------------------------------------
import csv
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/wavcdr.toml"
CORNER = "tt"
RUN = ROOT / "build/signoff/wavcdr.sim.loop/spec"
WAVE = RUN / "loop" / CORNER / "main.txt"
PLOT = ROOT / "doc/lock_tt.png"


def loop_rows():
    """Rows of the configuration whose figure the loop bench prints."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    specs = list(config.get("spec", []))
    included = config.get("include")
    for path in [included] if isinstance(included, str) else included or []:
        specs += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return [(spec["name"], spec["figure"]) for spec in specs
            if spec["figure"].startswith("loop.") and CORNER in spec.get("corners", [CORNER])]


def measured_rows():
    table = RUN / "values.csv"
    if not table.exists():
        return {}
    with table.open() as handle:
        return {row["row"]: row for row in csv.DictReader(handle) if row["where"] == CORNER}


def main():
    simulation = subprocess.run(["signoff", "sim", CONFIG, "loop", "--corner", CORNER], cwd=ROOT)
    rows = loop_rows()
    measured = measured_rows()
    if not WAVE.exists() or not measured:
        print(f"main: the loop run at {CORNER} failed (signoff sim exit {simulation.returncode}); "
              f"see {RUN / 'loop' / CORNER}", file=sys.stderr)
        return 1

    print(f"\nmain: rows of the loop bench at {CORNER}")
    missing = []
    for name, figure in rows:
        if name in measured:
            row = measured[name]
            print(f"  {name:<14} {figure:<28} {row['value']:>10} {row['unit']}")
        else:
            missing.append(name)
            print(f"  {name:<14} {figure:<28} {'not measured':>10}")
    if missing:
        print(f"main: the loop bench left {', '.join(missing)} unmeasured; "
              "signoff/pending gives the reason")

    plot = subprocess.run([sys.executable, str(ROOT / "benches/plot_lock.py"), str(WAVE), str(PLOT)], cwd=ROOT)
    if plot.returncode:
        print("main: the lock plot failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
