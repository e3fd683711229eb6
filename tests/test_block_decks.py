# ----------------------------------------------------------------------
# test_block_decks.py  decks written by the block benches, figures read back
# ----------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cdr_bench  # noqa: E402
from measure import MeasurementError  # noqa: E402


@pytest.mark.parametrize("deck", ["pd.sp", "qrate.sp"])
def test_block_decks_take_their_clock_from_the_replay(deck):
    netlist, control = cdr_bench.deck_parts(ROOT / "benches" / deck)
    lines = netlist.splitlines()
    assert ".include ring_clock.sp" in lines
    assert not [line for line in lines if line.startswith(".include ../")]
    assert "tran 5p" in control and ".endc" not in control and ".end" not in lines


def test_deck_without_control_is_refused(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("bare deck\nr1 a 0 1k\n.end\n")
    with pytest.raises(cdr_bench.BenchError):
        cdr_bench.deck_parts(deck)


def test_printed_figures_by_name(tmp_path):
    log = tmp_path / "pd.log"
    log.write_text("pd decision: side -1 edge 2e-9 up on 210 ps, down on 0 ps\n"
                   "errors_10ps = 4\noffset_ps = -29.82\nunasked = 3\n")
    figures = cdr_bench.printed_figures(log, ("errors_10ps", "offset_ps", "swing_v"))
    assert figures == {"errors_10ps": 4.0, "offset_ps": -29.82}


def test_garbled_figure_is_refused(tmp_path):
    log = tmp_path / "pd.log"
    log.write_text("errors_10ps = four\n")
    with pytest.raises(MeasurementError):
        cdr_bench.printed_figures(log, ("errors_10ps",))
