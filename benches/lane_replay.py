# ----------------------------------------------------------------------
# lane_replay.py  lane_test in Icarus on a transistor run's outputs
# ----------------------------------------------------------------------
import dataclasses
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasurementError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.waveform import check_time  # noqa: E402

SOURCES = [ROOT / "rtl" / "lane_test.sv", ROOT / "benches" / "logic" / "lane_replay.sv"]
VVP = "lane_replay.vvp"
EVENTS = "lane_events.txt"
LOG = "lane_replay.log"

CLK_Q_PERIOD = 4e-9
SCAN_BITS = 8
FREEZE_PERIODS = 3          # chk_en low to a frozen counter, with margin
EDGE = 50e-12
MIN_CLK_Q_RISES = 16
UNKNOWN_BAND = 0.1          # of vdd, either side of vdd/2, at time 0
FEMTO = 1e-15

# nets that the transistor run saves for the replay
SAVED = ("clk_q", "data_q")

# file order of the pins at time 0 and of events at the same femtosecond
PINS = ("rst_n", "chk_en", "scan_en", "scan_clk", "clk_q", "data_q")

OUTPUT_LINE = re.compile(r"^(div64|scan) (\d+) ([01xz])$")
END_LINE = re.compile(r"^end (\d+) (\d+)$")


class ReplayError(Exception):
    """A build or run of the replay bench that failed."""


# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------
def build(folder):
    """Compile lane_test and the replay bench for Icarus in folder; return the .vvp path."""
    folder = pathlib.Path(folder)
    target = folder / VVP
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(source) for source in SOURCES]
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise ReplayError("iverilog is not installed")
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0 or not target.exists():
        raise ReplayError(f"iverilog exited with {result.returncode}; see {folder / 'iverilog.log'}")
    return target


# ----------------------------------------------------------------------
# Schedule of the control pins
# ----------------------------------------------------------------------
@dataclasses.dataclass
class Schedule:
    """Times of the control pins, in seconds.

    rst_n rises at reset_release and chk_en is high from check_start to
    check_stop. The scan takes SCAN_BITS rising edges of scan_clk from
    scan_start, the first with scan_en low to load the counter.
    """
    reset_release: float = 5e-9
    check_start: float = 330e-9
    check_stop: float = 460e-9
    scan_start: float = 472e-9
    scan_period: float = 2e-9

    def scan_end(self):
        return self.scan_start + (SCAN_BITS - 0.5) * self.scan_period

    def validate(self, stop):
        if not 0 < self.reset_release < self.check_start < self.check_stop:
            raise ValueError("rst_n must rise before chk_en, and chk_en must rise before it falls")
        if self.scan_start < self.check_stop + FREEZE_PERIODS * CLK_Q_PERIOD:
            raise ValueError(f"the scan starts {(self.scan_start - self.check_stop) * 1e9:.1f} ns after chk_en "
                             f"falls; the counter needs {FREEZE_PERIODS} clk_q periods to freeze")
        if self.scan_period < 4 * EDGE:
            raise ValueError(f"scan_clk period {self.scan_period * 1e9:.3f} ns is too short for its edges")
        if self.scan_end() + EDGE > stop:
            raise ValueError(f"the scan ends at {self.scan_end() * 1e9:.1f} ns, after the run's "
                             f"{stop * 1e9:.1f} ns")


def control_edges(schedule):
    """Edges of rst_n, chk_en, scan_en and scan_clk as (time, level), all from 0.

    Each edge is at the middle of an EDGE ramp that starts at the
    scheduled time. scan_en rises a quarter period after the first rising
    edge of scan_clk and falls a quarter period after the last falling one.
    """
    period = schedule.scan_period
    enable_on = schedule.scan_start + period / 4
    enable_off = schedule.scan_end() + period / 4
    clock = []
    for index in range(SCAN_BITS):
        rise = schedule.scan_start + index * period
        clock += [(rise + EDGE / 2, 1), (rise + period / 2 + EDGE / 2, 0)]
    return {
        "rst_n":    [(schedule.reset_release + EDGE / 2, 1)],
        "chk_en":   [(schedule.check_start + EDGE / 2, 1), (schedule.check_stop + EDGE / 2, 0)],
        "scan_en":  [(enable_on + EDGE / 2, 1), (enable_off + EDGE / 2, 0)],
        "scan_clk": clock,
    }


def femtoseconds(seconds):
    return int(np.rint(seconds / FEMTO))


def scan_falls(schedule):
    """Times of the falling edges of scan_clk, in femtoseconds."""
    return [femtoseconds(edge) for edge, level in control_edges(schedule)["scan_clk"] if level == 0]


# ----------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------
def start_level(name, signal, vdd):
    level = float(signal[0])
    if abs(level - vdd / 2) < UNKNOWN_BAND * vdd:
        raise MeasurementError(f"{name} is {level:.3f} V at time 0, too close to vdd/2 to be a logic level")
    return int(level > vdd / 2)


def events(time, clk_q, data_q, vdd, schedule):
    """Pin events of lane_test as (femtoseconds, pin, level), in time order.

    Every pin has an event at time 0 with its starting level. clk_q and
    data_q change where they cross vdd/2; the control pins follow the
    schedule.
    """
    time = np.asarray(time, dtype=float)
    clk_q = np.asarray(clk_q, dtype=float)
    data_q = np.asarray(data_q, dtype=float)
    if not time.shape == clk_q.shape == data_q.shape or time.ndim != 1:
        raise MeasurementError(f"time, clk_q and data_q have {time.shape}, {clk_q.shape} and {data_q.shape} "
                               "points")
    check_time(time)
    if time[0] != 0:
        raise MeasurementError(f"the waveform starts at {time[0] * 1e9:.4g} ns, not at 0")
    for name, signal in (("clk_q", clk_q), ("data_q", data_q)):
        if not np.all(np.isfinite(signal)):
            raise MeasurementError(f"{name} has non-finite values")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd}")

    control = control_edges(schedule)
    last = max(edge for edges in control.values() for edge, _ in edges)
    if last > time[-1]:
        raise MeasurementError(f"the scan ends at {last * 1e9:.3f} ns, after the waveform's end at "
                               f"{time[-1] * 1e9:.3f} ns")
    schedule.validate(time[-1])

    timed = {name: list(edges) for name, edges in control.items()}
    start = {name: 0 for name in control}
    for name, signal in (("clk_q", clk_q), ("data_q", data_q)):
        start[name] = start_level(name, signal, vdd)
        rises = crossings(time, signal, vdd / 2, "rise")
        falls = crossings(time, signal, vdd / 2, "fall")
        if name == "clk_q" and rises.size < MIN_CLK_Q_RISES:
            raise MeasurementError(f"{rises.size} rising edges of clk_q, fewer than {MIN_CLK_Q_RISES}")
        edges = [(edge, 1) for edge in rises] + [(edge, 0) for edge in falls]
        timed[name] = sorted(edges)

    rank = {name: index for index, name in enumerate(PINS)}
    later = sorted((femtoseconds(edge), rank[name], order, name, level)
                   for name, edges in timed.items() for order, (edge, level) in enumerate(edges))
    return [(0, name, start[name]) for name in PINS] + [(at, name, level) for at, _, _, name, level in later]


def write_events(path, pin_events):
    lines = [f"{at} {name} {level}" for at, name, level in pin_events]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------
def run(folder, events_file):
    """Run the compiled bench of folder on an events file; return its output."""
    folder = pathlib.Path(folder)
    if not (folder / VVP).exists():
        raise ReplayError(f"{folder / VVP} is not built")
    command = ["vvp", "-n", VVP, f"+events={pathlib.Path(events_file).resolve()}"]
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise ReplayError("vvp is not installed")
    (folder / LOG).write_text(result.stdout)
    if result.returncode != 0:
        refusals = [line for line in result.stdout.splitlines() if line.startswith("error ")]
        reason = f": {refusals[0][6:]}" if refusals else ""
        raise ReplayError(f"vvp exited with {result.returncode}{reason}; see {folder / LOG}")
    return result.stdout


def parse(text, schedule, pin_events):
    """Scanned counter and div64_out rising edges from the bench's output.

    The bench must have applied every one of pin_events and finished one
    femtosecond after the last.
    """
    scan, divider, end = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        output, finished = OUTPUT_LINE.match(line), END_LINE.match(line)
        if output and end is None:
            (scan if output.group(1) == "scan" else divider).append((int(output.group(2)), output.group(3)))
        elif finished and end is None:
            end = (int(finished.group(1)), int(finished.group(2)))
        else:
            raise MeasurementError(f"replay output line {number} unreadable: {line[:60]!r}")
    if end is None:
        raise MeasurementError("the replay stopped before its end line")
    if end[1] != len(pin_events):
        raise MeasurementError(f"the replay applied {end[1]} of {len(pin_events)} events")
    if end[0] != pin_events[-1][0] + 1:
        raise MeasurementError(f"the replay ended at {end[0]} fs, not 1 fs after its last event at "
                               f"{pin_events[-1][0]} fs")

    # counter, most significant bit first
    expected = scan_falls(schedule)
    if len(scan) != SCAN_BITS:
        raise MeasurementError(f"{len(scan)} falling edges of scan_clk, expected {SCAN_BITS}")
    value = 0
    for (at, bit), due in zip(scan, expected):
        if at != due:
            raise MeasurementError(f"scan_clk falls at {at * FEMTO * 1e9:.6f} ns, scheduled at "
                                   f"{due * FEMTO * 1e9:.6f} ns")
        if bit not in "01":
            raise MeasurementError(f"scan_out is {bit}, unknown, at {at * FEMTO * 1e9:.3f} ns")
        value = value << 1 | int(bit)

    # divider rising edges
    rises, before = [], None
    for at, level in divider:
        if level not in "01":
            raise MeasurementError(f"div64_out is {level}, unknown, at {at * FEMTO * 1e9:.3f} ns")
        if before == "0" and level == "1":
            rises.append(at * FEMTO)
        before = level
    return {"count": value, "div64_rises": np.array(rises)}


def replay(folder, time, clk_q, data_q, vdd, schedule):
    """lane_test on the digitised clk_q and data_q of a run, with the control pins of schedule.

    Returns the scanned error counter as count and the rising edges of
    div64_out, in seconds, as div64_rises. The bench must have been built
    in folder.
    """
    pin_events = events(time, clk_q, data_q, vdd, schedule)
    path = pathlib.Path(folder) / EVENTS
    write_events(path, pin_events)
    return parse(run(folder, path), schedule, pin_events)
