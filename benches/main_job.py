#!/usr/bin/env python3
# ----------------------------------------------------------------------
# main_job.py  whole loop at tt, its rows and lock plot
# ----------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/wavcdr.toml"
CORNER = "tt"
RUN = ROOT / "build/signoff/wavcdr.sim.loop/spec"
WAVE = RUN / "loop" / CORNER / "main.txt"
PLOT = ROOT / "doc/lock_tt.png"


FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def loop_rows():
    """Rows of the configuration whose figure the loop bench prints, locked rows first."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    specs = []
    included = config.get("include")
    for path in [included] if isinstance(included, str) else included or []:
        specs += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    specs += config.get("spec", [])
    return [(spec["name"], spec["figure"].split(".", 1)[1], spec.get("unit", "")) for spec in specs
            if spec["figure"].startswith("loop.") and CORNER in spec.get("corners", [CORNER])]


def printed_figures():
    """Figures that the loop bench printed at the corner, or None if it failed."""
    log = RUN / "loop" / CORNER / "command.log"
    if not log.exists():
        return None
    text = log.read_text(errors="replace")
    if "loop bench failed" in text:
        return None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def main():
    simulation = subprocess.run(["signoff", "sim", CONFIG, "loop", "--corner", CORNER], cwd=ROOT)
    rows = loop_rows()
    figures = printed_figures()
    if not WAVE.exists() or not figures:
        print(f"main: the loop run at {CORNER} failed (signoff sim exit {simulation.returncode}); "
              f"see {RUN / 'loop' / CORNER}", file=sys.stderr)
        return 1

    print(f"\nmain: rows of the loop bench at {CORNER}")
    missing = []
    for name, figure, unit in rows:
        if figure in figures:
            print(f"  {name:<16} {figure:<24} {figures[figure]:>12} {unit}")
        else:
            missing.append(name)
            print(f"  {name:<16} {figure:<24} {'not measured':>12}")
    if missing:
        print(f"main: the loop bench left {', '.join(missing)} unmeasured; "
              "signoff/pending gives the reason")

    plot = subprocess.run([sys.executable, str(ROOT / "benches/plot_lock.py"), str(WAVE.parent), str(PLOT)],
                          cwd=ROOT)
    if plot.returncode:
        print("main: the lock plot failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
