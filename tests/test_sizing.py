# ----------------------------------------------------------------------
# test_sizing.py  netlist sizes agree with the sizing scripts
# ----------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# each sizing script and the netlists whose devices it sizes
SCRIPTS = {
    "size_bias.py": ["bias"],
    "size_buffers.py": ["mcml2cmos", "qrate"],
    "size_decap.py": ["decap"],
    "size_mcml.py": ["mcml_bias", "mcml_latch", "mcml_xor", "mcml_and", "mcml_buf", "pd"],
    "size_pump.py": ["pump"],
    "size_ring.py": ["v2i", "vco_bias", "vco_cell", "vco", "loop_filter", "force_switch"],
}

NUMBER = r"([0-9]*\.?[0-9]+)"
PRINTED_W = re.compile(r"\bw\s*=\s*" + NUMBER + r"\s*u", re.IGNORECASE)
PRINTED_L = re.compile(r"\bl\s*=\s*" + NUMBER + r"\s*u", re.IGNORECASE)
DEVICE = re.compile(r"^x\S+\s.*?\bw=" + NUMBER + r"u\s+l=" + NUMBER + r"u", re.IGNORECASE)


def printed_sizes(script):
    run = subprocess.run([sys.executable, str(ROOT / "sizing" / script)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    sizes = []
    for line in run.stdout.splitlines():
        widths, lengths = PRINTED_W.findall(line), PRINTED_L.findall(line)
        if len(widths) == 1 and len(lengths) == 1:
            sizes.append((float(widths[0]), float(lengths[0]), line.strip()))
    return sizes


def netlist_sizes(blocks):
    sizes = set()
    for block in blocks:
        for line in (ROOT / "spice" / f"{block}.sp").read_text().splitlines():
            match = DEVICE.match(line.strip())
            if match:
                sizes.add((round(float(match.group(1)), 2), round(float(match.group(2)), 2)))
    return sizes


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_printed_sizes_are_drawn(script):
    printed = printed_sizes(script)
    assert printed, f"{script} printed no device size"
    drawn = netlist_sizes(SCRIPTS[script])
    missing = [line for width, length, line in printed if (round(width, 2), round(length, 2)) not in drawn]
    assert not missing, f"{script} prints sizes that no device in {SCRIPTS[script]} has: {missing}"


def test_every_script_is_checked():
    scripts = {path.name for path in (ROOT / "sizing").glob("size_*.py")}
    assert scripts == set(SCRIPTS)
