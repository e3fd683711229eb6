#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cosim.py  lane_test in ngspice through d_cosim, and its scan reader
# ----------------------------------------------------------------------
import argparse
import dataclasses
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasurementError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.prbs import prbs7  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

SOURCES = [ROOT / "rtl" / "lane_test.sv", ROOT / "benches" / "logic" / "lane_cosim.sv"]
VVP = "lane_cosim.vvp"

CLK_Q_PERIOD = 4e-9
SCAN_BITS = 8
FREEZE_PERIODS = 3          # chk_en low to a frozen counter, with margin
EDGE = 50e-12

# nets that the scan reader needs, and the divider output
SAVED = ("scan_clk", "scan_out", "div64_out")


class CosimError(Exception):
    """A build of the co-simulated logic that failed."""


# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------
def build(folder):
    """Compile lane_test and its wrapper for Icarus in the run folder; return the .vvp path."""
    folder = pathlib.Path(folder)
    target = folder / VVP
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(source) for source in SOURCES]
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise CosimError("iverilog is not installed")
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0 or not target.exists():
        raise CosimError(f"iverilog exited with {result.returncode}; see {folder / 'iverilog.log'}")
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


def pwl(points, per_line=6):
    pairs = [f"{t * 1e12:.1f}p {v:.4f}" for t, v in points]
    lines = ["  ".join(pairs[start:start + per_line]) for start in range(0, len(pairs), per_line)]
    return "pwl(\n+ " + "\n+ ".join(lines) + ")"


def step(vdd, when, rising=True):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(0.0, low), (when, low), (when + EDGE, high)]


def pulse_train(vdd, edges, width):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + width, vdd), (edge + width + EDGE, 0.0)]
    return points


def control_points(schedule, vdd):
    """PWL points of rst_n, chk_en, scan_en and scan_clk."""
    period = schedule.scan_period
    edges = [schedule.scan_start + index * period for index in range(SCAN_BITS)]
    enable_on = schedule.scan_start + period / 4
    enable_off = schedule.scan_end() + period / 4
    return {
        "rst_n": step(vdd, schedule.reset_release),
        "chk_en": [(0.0, 0.0), (schedule.check_start, 0.0), (schedule.check_start + EDGE, vdd),
                   (schedule.check_stop, vdd), (schedule.check_stop + EDGE, 0.0)],
        "scan_en": [(0.0, 0.0), (enable_on, 0.0), (enable_on + EDGE, vdd), (enable_off, vdd),
                    (enable_off + EDGE, 0.0)],
        "scan_clk": pulse_train(vdd, edges, period / 2),
    }


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------
def netlist(schedule, vdd, vvp, stop, clk_q="clk_q", data_q="data_q"):
    """Netlist lines that put lane_test on the analog nets clk_q and data_q.

    scan_clk, scan_out and div64_out are analog nets of these names, for
    wrdata. The bridges switch at vdd/2, the logic's outputs follow after
    1 ps (d_cosim's own default is 1 ns, half the scan period), and
    scan_out and div64_out rise and fall in 20 ps, at vdd/2 while unknown.
    """
    schedule.validate(stop)
    points = control_points(schedule, vdd)
    # order of pins_in in lane_cosim.sv, top bit first
    inputs = ["lane_rst_n", clk_q, data_q, "lane_chk_en", "scan_clk", "lane_scan_en"]
    digital = ["lane_d_rst_n", "lane_d_clk_q", "lane_d_data_q", "lane_d_chk_en", "lane_d_scan_clk",
               "lane_d_scan_en"]
    return "\n".join([
        "* lane logic, co-simulated in Icarus",
        f"vlane_rst_n lane_rst_n 0 {pwl(points['rst_n'])}",
        f"vlane_chk_en lane_chk_en 0 {pwl(points['chk_en'])}",
        f"vlane_scan_en lane_scan_en 0 {pwl(points['scan_en'])}",
        f"vlane_scan_clk scan_clk 0 {pwl(points['scan_clk'])}",
        f"alane_in [{' '.join(inputs)}] [{' '.join(digital)}] lane_adc",
        f".model lane_adc adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12",
        f"alane [{' '.join(digital)}] [lane_d_scan_out lane_d_div64_out] lane_logic",
        f'.model lane_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        "alane_out [lane_d_scan_out lane_d_div64_out] [scan_out div64_out] lane_dac",
        f".model lane_dac dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
        "t_rise=20e-12 t_fall=20e-12",
    ])


# ----------------------------------------------------------------------
# Scan reader
# ----------------------------------------------------------------------
def read_scan(time, scan_clk, scan_out, vdd):
    """Counter value shifted out on scan_out, most significant bit first.

    Each bit is read at the falling edge of scan_clk that follows one of
    its SCAN_BITS rising edges. A level between a quarter and three
    quarters of vdd is an unknown bit.
    """
    time = np.asarray(time, dtype=float)
    scan_out = np.asarray(scan_out, dtype=float)
    rises = crossings(time, scan_clk, vdd / 2, "rise")
    falls = crossings(time, scan_clk, vdd / 2, "fall")
    if rises.size != SCAN_BITS:
        raise MeasurementError(f"{rises.size} rising edges of scan_clk, expected {SCAN_BITS}")
    value = 0
    for index, rise in enumerate(rises):
        following = falls[falls > rise]
        limit = rises[index + 1] if index + 1 < rises.size else time[-1]
        if not following.size or following[0] > limit:
            raise MeasurementError(f"scan_clk does not fall after its rising edge at {rise * 1e9:.3f} ns")
        level = float(np.interp(following[0], time, scan_out))
        if level < 0.25 * vdd:
            bit = 0
        elif level > 0.75 * vdd:
            bit = 1
        else:
            raise MeasurementError(f"scan_out is {level:.3f} V, unknown, at {following[0] * 1e9:.3f} ns")
        value = value << 1 | bit
    return value


def read_scan_file(path, vdd):
    """Counter value from a wrdata file of v(scan_clk) and v(scan_out), in that order first."""
    wave = read_wrdata(path, list(SAVED))
    return read_scan(wave["time"], wave["scan_clk"], wave["scan_out"], vdd)


# ----------------------------------------------------------------------
# Test deck
# ----------------------------------------------------------------------
CASE_VDD = 1.2
CASE_STOP = 490e-9
CASE_FLIPS = (50, 95, 100, 108)     # quarter-rate bits captured at 204, 384, 404 and 436 ns
CASE_COUNT = 3                      # the first comes while chk_en is low
LAUNCH = 0.16e-9


def quarter_rate_bits(count, flips=()):
    """Every fourth bit of serial PRBS7, with the given bits inverted."""
    bits = prbs7(4 * count)[::4].copy()
    bits[list(flips)] ^= 1
    return bits


def data_points(bits, vdd):
    """data_q from 0 V, each bit launched LAUNCH after the falling edge of clk_q."""
    points, level = [(0.0, 0.0)], 0.0
    for index, bit in enumerate(bits):
        launch = index * CLK_Q_PERIOD + CLK_Q_PERIOD / 2 + EDGE / 2 + LAUNCH
        new = vdd if bit else 0.0
        if new != level:
            points += [(launch, level), (launch + EDGE, new)]
            level = new
    return points


def case_deck():
    """Text of tests/cases/cosim_scan.sp."""
    schedule = Schedule()
    bits = quarter_rate_bits(int(CASE_STOP / CLK_Q_PERIOD), CASE_FLIPS)
    flips = ", ".join(str(index) for index in CASE_FLIPS)
    return "\n".join([
        "cosim_scan: lane_test through d_cosim on quarter-rate PRBS7",
        "* ----------------------------------------------------------------------",
        "* cosim_scan.sp  scanned error count of lane_test, generated",
        "* ----------------------------------------------------------------------",
        "* Written by python3 benches/cosim.py --case tests/cases/cosim_scan.sp.",
        f"* data_q is every fourth bit of PRBS7 with quarter-rate bits {flips}",
        "* inverted. The first comes while chk_en is low, so the scanned count",
        f"* is {CASE_COUNT}. {VVP} must be built beside the deck.",
        "",
        f"vclk_q clk_q 0 pulse(0 {CASE_VDD} 0 {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
        f"{(CLK_Q_PERIOD / 2 - EDGE) * 1e9:.3f}n {CLK_Q_PERIOD * 1e9:.0f}n)",
        f"vdata_q data_q 0 {pwl(data_points(bits, CASE_VDD))}",
        "cclk_q clk_q 0 10f",
        "cdata_q data_q 0 10f",
        "",
        netlist(schedule, CASE_VDD, VVP, CASE_STOP),
        "",
        ".control",
        "set num_threads=1",
        f"tran 10p {CASE_STOP * 1e9:.0f}n",
        "wrdata cosim_scan.txt " + " ".join(f"v({name})" for name in SAVED),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="write the co-simulation test deck")
    parser.add_argument("--case", type=pathlib.Path, required=True, help="deck to write")
    arguments = parser.parse_args()
    arguments.case.write_text(case_deck())


if __name__ == "__main__":
    main()
