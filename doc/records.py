#!/usr/bin/env python3
# ----------------------------------------------------------------------
# records.py  bench figures per corner from a signoff run
# ----------------------------------------------------------------------
"""Usage: python3 doc/records.py RUN_SPEC_FOLDER BENCH NAME [NAME ...]

Prints a Markdown table with one line per corner and one column per
figure that the bench printed as 'name = number' in that corner's log.
A figure that a corner did not print shows 'none'.
"""

import pathlib
import re
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def printed(folder):
    """Figures printed by one run, from its command or deck log."""
    for log in ("command.log", "run.log"):
        path = folder / log
        if path.exists():
            figures = {}
            for line in path.read_text(errors="replace").splitlines():
                match = LINE.match(line.strip())
                if match:
                    figures[match.group(1)] = match.group(2)
            return figures
    return None


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    spec, bench, names = pathlib.Path(sys.argv[1]), sys.argv[2], sys.argv[3:]
    print("| Corner | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for corner in CORNERS:
        figures = printed(spec / bench / corner)
        if figures is None:
            print(f"| {corner} | " + " | ".join("not run" for _ in names) + " |")
            continue
        print(f"| {corner} | " + " | ".join(figures.get(name, "none") for name in names) + " |")


if __name__ == "__main__":
    main()
