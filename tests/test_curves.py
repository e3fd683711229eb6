# ----------------------------------------------------------------------
# test_curves.py  readers and plots of the datasheet curves
# ----------------------------------------------------------------------
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import curves  # noqa: E402
from curves import CurveError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sheet_run"
UI = 1e-9
RELEASE = 30e-9
DATA_START = 0.55e-9


# ----------------------------------------------------------------------
# Synthetic loop runs
# ----------------------------------------------------------------------
def ramp_then_hold(count, start=0.4, final=0.2, settle=100):
    index = np.arange(count)
    return np.where(index < settle, start + (final - start) * index / settle, final)


def write_loop(folder, phase_after_release, vdd=1.2, start_ps=550, note=True):
    """main.txt with rclk rising at DATA_START + n UI + phase, as wrdata writes it."""
    folder.mkdir(parents=True, exist_ok=True)
    before = round(RELEASE / UI)
    phase = np.concatenate([np.full(before, phase_after_release[0]), phase_after_release])
    rises = start_ps * 1e-12 + np.arange(phase.size) * UI + phase * UI
    points = []
    for rise in rises:
        fall = rise + UI / 2
        points += [(rise - 10e-12, 0.0), (rise + 10e-12, vdd), (fall - 10e-12, vdd), (fall + 10e-12, 0.0)]
    time = np.array([t for t, _ in points])
    rclk = np.array([v for _, v in points])
    vctrl = 0.48 + 0.01 * np.exp(-time / 100e-9)
    columns = [rclk, rclk, np.full(time.size, vdd), np.full(time.size, 0.01), rclk, vdd - rclk, vctrl]
    if folder.parent.name == "loop":
        columns += [np.zeros(time.size)] * 2      # clk_q, data_q
    table = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(folder / "main.txt", table, fmt="%.9e")
    (folder / "header.spice").write_text(f"* corner\n.temp 27\n.param vdd={vdd}\n")
    log = f"# trim: vctrl_force 0.4817 V, KVCO 3.023 GHz/V, data start {start_ps} ps\n" if note else ""
    (folder / "command.log").write_text(log + "lock_ui = 25\n")
    return rises


@pytest.fixture
def loop_run(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    phase = ramp_then_hold(460)
    phase[-150:] += np.where(np.arange(150) % 2, 0.004, -0.004)
    phase[-40] += 0.01
    write_loop(folder, phase)
    return folder


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------
def test_table_reads_numbers_and_skips_comments(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# header\n1 2\n\n3 4  # note\n")
    assert curves.read_table(path, 2).tolist() == [[1, 2], [3, 4]]


@pytest.mark.parametrize("text", ["1 2\n3\n", "1 2\n3 x\n", "1 2\n3 nan\n", "1 2 3\n"])
def test_table_refuses_garbled_rows(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(CurveError):
        curves.read_table(path, 2)


def test_table_refuses_missing_and_short_files(tmp_path):
    with pytest.raises(CurveError):
        curves.read_table(tmp_path / "none.txt", 2)
    (tmp_path / "short.txt").write_text("# only a comment\n")
    with pytest.raises(CurveError):
        curves.read_table(tmp_path / "short.txt", 2)


def test_run_folder_of_either_layout(tmp_path):
    (tmp_path / "build" / "signoff" / "wavcdr" / "spec").mkdir(parents=True)
    assert curves.spec_folder(tmp_path).name == "spec"
    assert curves.spec_folder(CASES) == CASES / "spec"
    with pytest.raises(CurveError):
        curves.spec_folder(tmp_path / "none")


# ----------------------------------------------------------------------
# Ring and pump
# ----------------------------------------------------------------------
def test_vco_points_sorted_in_hertz():
    curve = curves.read_vco(CASES / "spec" / "vco" / "tt")
    assert curve["vctrl"].tolist() == pytest.approx([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    assert curve["frequency"].tolist() == pytest.approx([0.4e9, 0.55e9, 0.7e9, 0.85e9, 1.0e9, 1.15e9, 1.3e9])
    assert curve["running"].all()


def test_vco_stopped_point_is_not_running():
    curve = curves.read_vco(CASES / "spec" / "vco" / "ff_cold")
    assert curve["running"].tolist() == [True] * 6 + [False]
    assert curve["vctrl"][~curve["running"]] == pytest.approx([1.02])


def test_vco_refuses_missing_point_and_negative_frequency(tmp_path):
    path = tmp_path / "vco_curve.txt"
    path.write_text("0 0.3 0.4\n1 0.9 1.3\n2 0.54 0.76\n")
    with pytest.raises(CurveError):
        curves.read_vco(tmp_path)
    path.write_text("0 0.3 0.4\n1 0.9 -1\n2 0.54 0.76\n3 0.5 0.7\n")
    with pytest.raises(CurveError):
        curves.read_vco(tmp_path)
    path.write_text("0 0.3 0.4\n0 0.9 1.3\n2 0.54 0.76\n3 0.5 0.7\n")
    with pytest.raises(CurveError):
        curves.read_vco(tmp_path)
    path.write_text("0 0.3 0.4\n1 0.9 1.3\n2 0.54 0.76\n4 0.5 0.7\n")
    with pytest.raises(CurveError):
        curves.read_vco(tmp_path)


def test_pump_pulse_current_is_charge_over_half_ui():
    curve = curves.read_pump(CASES / "spec" / "pump" / "tt")
    assert curve["expected"][0] == pytest.approx(10e-6)
    assert curve["up"][0] == pytest.approx(9.5e-6)
    assert curve["down"][0] == pytest.approx(10.3e-6)
    assert curve["ip"][0] == pytest.approx(10e-6)
    assert curve["vctrl"][-1] == pytest.approx(0.9)


def test_pump_refuses_wrong_sign_and_missing_window(tmp_path):
    shutil.copytree(CASES / "spec" / "pump" / "tt", tmp_path / "pump")
    pulses = tmp_path / "pump" / "pump_pulses.txt"
    pulses.write_text(pulses.read_text().replace("4.75", "-4.75"))
    with pytest.raises(CurveError):
        curves.read_pump(tmp_path / "pump")
    (tmp_path / "pump" / "pump_window.txt").unlink()
    with pytest.raises(CurveError):
        curves.read_pump(tmp_path / "pump")


# ----------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------
def test_lock_curve_returns_the_phase_ramp(loop_run):
    curve = curves.lock_curve(curves.read_loop(loop_run))
    assert curve["phase"][0] == pytest.approx(0.4, abs=1e-6)
    assert curve["phase"][50] == pytest.approx(0.3, abs=1e-6)
    assert curve["phase"][200] == pytest.approx(0.2, abs=1e-6)
    assert curve["final"] == pytest.approx(0.2, abs=1e-3)
    assert curve["lock_time"] == pytest.approx(25.9e-9, abs=1e-12)
    assert curve["edge_time"][0] == pytest.approx(0.55e-9 + 0.4e-9, abs=1e-15)


def test_lock_curve_rises_with_a_rising_phase(tmp_path):
    folder = tmp_path / "loop"
    write_loop(folder, ramp_then_hold(460, start=0.0, final=0.2))
    curve = curves.lock_curve(curves.read_loop(folder))
    assert curve["phase"][0] == pytest.approx(0.0, abs=1e-6)
    assert curve["phase"][50] == pytest.approx(0.1, abs=1e-6)


def test_lock_curve_of_a_drifting_clock_has_no_lock_time(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    write_loop(folder, 0.3 + 0.001 * np.arange(460))
    curve = curves.lock_curve(curves.read_loop(folder))
    assert curve["lock_time"] is None
    assert curve["final"] == pytest.approx(0.3 + 0.001 * 384.5, abs=1e-6)
    curves.draw("lock", tmp_path, tmp_path / "lock.png")
    small_png(tmp_path / "lock.png")


def test_tie_curve_peak_to_peak_and_sign(loop_run):
    curve = curves.tie_curve(curves.read_loop(loop_run))
    assert curve["pp"] == pytest.approx(10e-12, abs=1e-15)
    assert curve["tie"].size == 150
    assert int(np.argmax(curve["tie"])) == 110
    assert curve["tie"].max() == pytest.approx(5.93e-12, abs=0.01e-12)
    assert abs(curve["tie"].mean()) < 1e-18


def test_loop_refuses_missing_note_and_header(tmp_path):
    folder = tmp_path / "loop"
    write_loop(folder, ramp_then_hold(460), note=False)
    with pytest.raises(CurveError):
        curves.read_loop(folder)
    write_loop(folder, ramp_then_hold(460))
    (folder / "command.log").write_text("# data start 550 ps\n# data start 600 ps\n")
    with pytest.raises(CurveError):
        curves.read_loop(folder)
    (folder / "header.spice").write_text(".param vdd=1.2V\n")
    with pytest.raises(CurveError):
        curves.read_loop(folder)
    (folder / "header.spice").unlink()
    with pytest.raises(CurveError):
        curves.read_loop(folder)


def test_loop_refuses_garbled_and_truncated_waveforms(loop_run):
    text = (loop_run / "main.txt").read_text().splitlines()
    (loop_run / "main.txt").write_text("\n".join(text[:1000] + ["1.0e-9 garbage"] + text[1000:]))
    with pytest.raises(CurveError):
        curves.read_loop(loop_run)
    (loop_run / "main.txt").write_text("\n".join(text[:400]))
    with pytest.raises(CurveError):
        curves.read_loop(loop_run)
    (loop_run / "main.txt").unlink()
    with pytest.raises(CurveError):
        curves.read_loop(loop_run)


# ----------------------------------------------------------------------
# Jitter tolerance
# ----------------------------------------------------------------------
def test_jtol_reads_the_synthetic_curve():
    curve = curves.read_jtol(CASES / "spec" / "jtol" / "tt" / "jtol_curve.txt")
    assert curve["frequency"].tolist() == pytest.approx([1e5, 3e5, 1e6, 3e6, 1e7, 3e7])
    assert curve["amplitude"][2] == pytest.approx(2.1)


@pytest.mark.parametrize("text", ["1e6 0.5\n1e5 2\n", "1e5 2\n1e6 -0.5\n", "1e5 2\n1e6\n", "1e5 2 3\n1e6 1 1\n",
                                  "1e5 two\n1e6 1\n", "0 2\n1e6 1\n", "1e5 2\n"])
def test_jtol_refuses_garbled_curves(tmp_path, text):
    path = tmp_path / "jtol_curve.txt"
    path.write_text(text)
    with pytest.raises(CurveError):
        curves.read_jtol(path)


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------
def small_png(path):
    from PIL import Image
    with Image.open(path) as image:
        assert image.size == (640, 400)
    assert path.stat().st_size < 100_000


@pytest.mark.parametrize("name", ["vco", "pump", "jtol"])
def test_case_curves_draw_small(tmp_path, name):
    out = tmp_path / f"{name}.png"
    curves.draw(name, CASES, out)
    small_png(out)


def test_loop_curves_draw_small(tmp_path):
    for bench in ("loop", "ripple"):
        for corner in curves.CORNERS:
            phase = ramp_then_hold(460) + 0.003 * np.sin(np.arange(460))
            write_loop(tmp_path / "spec" / bench / corner, phase)
    curves.draw("lock", tmp_path, tmp_path / "lock.png")
    curves.draw("tie", tmp_path, tmp_path / "tie.png")
    small_png(tmp_path / "lock.png")
    small_png(tmp_path / "tie.png")


def test_draw_refuses_missing_corner_and_unknown_curve(tmp_path):
    shutil.copytree(CASES / "spec", tmp_path / "spec")
    shutil.rmtree(tmp_path / "spec" / "vco" / "ss_cold")
    with pytest.raises(CurveError):
        curves.draw("vco", tmp_path, tmp_path / "vco.png")
    with pytest.raises(CurveError):
        curves.draw("eye", CASES, tmp_path / "eye.png")
