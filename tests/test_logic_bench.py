# ----------------------------------------------------------------------
# test_logic_bench.py  Verilator testbench around a loop that cannot lock
# ----------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import BenchError  # noqa: E402


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return logic.build_bench(tmp_path_factory.mktemp("lane_bench"))


# A ring 2 % slow is beyond the proportional path's reach, and the
# integral path has not pulled it in by the end of the lock window.
def test_loop_that_slips_fails_the_lock_case(binary, tmp_path):
    text = logic.PARAMS.read_text()
    assert "frequency_offset -0.002\n" in text
    params = tmp_path / "slipping.par"
    params.write_text(text.replace("frequency_offset -0.002\n", "frequency_offset -0.02\n"))
    results = logic.run_bench(binary, tmp_path, params)
    passed, detail = results["lock"]
    assert not passed
    phase, slipped = re.search(r"spread ([\d.]+) UI .* (\d+) bits slipped", detail).groups()
    assert float(phase) > 0.4 or int(slipped) > 0


def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(BenchError, match="parameter file"):
        logic.run_bench(binary, tmp_path, tmp_path / "absent.par")


def test_parameter_file_without_a_block_fails(binary, tmp_path):
    lines = [line for line in logic.PARAMS.read_text().splitlines() if not line.startswith("filter_r1_ohm")]
    params = tmp_path / "short.par"
    params.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="exited"):
        logic.run_bench(binary, tmp_path, params)
