"""Datasheet plots."""

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CURVES = """mode,vctrl_v,frequency_ghz,swing_v
0,0.2500,5.37648,0.5384
0,0.9000,5.88693,0.7475
1,0.9000,6.10000,0.7000
1,0.2500,5.58000,0.5000
2,0.2500,5.92000,0.5000
2,0.9000,6.60000,0.7000
"""


def write_corners(folder, corners=plots.CORNERS, text=CURVES):
    for corner in corners:
        path = folder / "spec" / "vco" / corner
        path.mkdir(parents=True)
        (path / "tuning.csv").write_text(text)


def test_curves_sorted_by_vctrl(tmp_path):
    write_corners(tmp_path, ["typ"])
    curves = plots.read_curves(tmp_path / "spec" / "vco" / "typ" / "tuning.csv")
    assert sorted(curves) == [0, 1, 2]
    assert curves[1][:, 0].tolist() == [0.25, 0.9]
    assert curves[1][:, 1].tolist() == [5.58, 6.1]


@pytest.mark.parametrize("old, new", [
    ("mode,vctrl_v", "vctrl_v,mode"),
    ("2,0.9000,6.60000,0.7000\n", ""),
    ("5.92000", "nan"),
    ("5.92000", "5.9.2"),
    ("2,0.2500", "3,0.2500"),
])
def test_garbled_curves_fail(tmp_path, old, new):
    write_corners(tmp_path, ["typ"], CURVES.replace(old, new))
    with pytest.raises(plots.PlotError):
        plots.read_curves(tmp_path / "spec" / "vco" / "typ" / "tuning.csv")


def test_every_corner_once(tmp_path):
    write_corners(tmp_path / "a", ["typ", "slow"])
    with pytest.raises(plots.PlotError, match="fast"):
        plots.find_curves([tmp_path / "a"])
    write_corners(tmp_path / "b", ["fast", "slow"])
    with pytest.raises(plots.PlotError, match="two runs at slow"):
        plots.find_curves([tmp_path / "a", tmp_path / "b"])
    write_corners(tmp_path / "c", ["fast"])
    with pytest.raises(plots.PlotError, match="slow_cold, fast_hot"):
        plots.find_curves([tmp_path / "a", tmp_path / "c"])
    found = plots.find_curves([tmp_path / "a", tmp_path / "c"], ("typ", "slow", "fast"))
    assert found["fast"].parent.name == "fast" and found["typ"].parent.name == "typ"
    write_corners(tmp_path / "d", ["slow_cold", "fast_hot"])
    found = plots.find_curves([tmp_path / "a", tmp_path / "c", tmp_path / "d"])
    assert sorted(found) == sorted(plots.CORNERS)


def test_curves_with_the_side_swing_column(tmp_path):
    lines = CURVES.splitlines()
    text = "\n".join([lines[0] + ",side_swing_v"] + [line + ",0.2500" for line in lines[1:]]) + "\n"
    write_corners(tmp_path, ["slow_cold"], text)
    curves = plots.read_curves(tmp_path / "spec" / "vco" / "slow_cold" / "tuning.csv")
    assert curves[2][:, 1].tolist() == [5.92, 6.6]
    write_corners(tmp_path / "short", ["slow_cold"], text.replace("0.9000,6.60000,0.7000,0.2500", "0.9000,6.60000,0.7000"))
    with pytest.raises(plots.PlotError):
        plots.read_curves(tmp_path / "short" / "spec" / "vco" / "slow_cold" / "tuning.csv")


def lock_folder(folder, log):
    folder.mkdir()
    (folder / "command.log").write_text(log)
    time = np.linspace(0, 100e-9, 11)
    columns = []
    for index in range(len(plots.MAIN_VECTORS)):
        columns += [time, np.full_like(time, 0.7 + 0.01 * index)]
    np.savetxt(folder / "main.dat", np.column_stack(columns))
    np.savetxt(folder / "phase_error.txt", [[0, 250e-12, 0.7], [5e-9, 240e-12, 0.71]])


LOG = ("lock_tr: corner typ, modulus 29, target 5.800 GHz\n"
       "lock_tr: feedback edges every 5.0 ns, step at 40.0000 ns\n"
       "lock_tr: feedback edges every 5.0 ns, step at 46.8947 ns\n"
       "settle_ns = 210.00\n")


def test_lock_run_reads_the_last_step(tmp_path):
    lock_folder(tmp_path / "run", LOG)
    lock = plots.lock_run(tmp_path / "run")
    assert lock["n"] == 29 and lock["corner"] == "typ"
    assert lock["time"][0] == pytest.approx(-46.8947e-9)
    assert lock["settle"] == pytest.approx(210e-9)
    assert lock["vctrl"][0] == pytest.approx(0.72)
    assert lock["error"].tolist() == pytest.approx([250e-12, 240e-12])


@pytest.mark.parametrize("drop", ["step at", "settle_ns", "modulus"])
def test_lock_run_without_its_lines_fails(tmp_path, drop):
    log = "\n".join(line for line in LOG.splitlines() if drop not in line)
    lock_folder(tmp_path / "run", log)
    with pytest.raises(plots.PlotError):
        plots.lock_run(tmp_path / "run")


def test_lock_run_without_waveform_fails(tmp_path):
    lock_folder(tmp_path / "run", LOG)
    (tmp_path / "run" / "main.dat").unlink()
    with pytest.raises(plots.waves.WaveformError):
        plots.lock_run(tmp_path / "run")
