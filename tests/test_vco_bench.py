"""Oscillator bench parsing and figures."""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
vco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco)


def test_spice_numbers():
    assert vco.spice_number("0.5n") == pytest.approx(0.5e-9)
    assert vco.spice_number("30f") == pytest.approx(30e-15)
    assert vco.spice_number("6e9") == pytest.approx(6e9)
    assert vco.spice_number("2meg") == pytest.approx(2e6)
    assert vco.spice_number("1m") == pytest.approx(1e-3)
    assert vco.spice_number("-0.25") == pytest.approx(-0.25)
    for garbled in ("", "n5", "1..2", "abc"):
        with pytest.raises(vco.BenchError):
            vco.spice_number(garbled)


def test_transformer_parameters_from_the_project_file():
    values = vco.subckt_parameters(vco.TRANSFORMER.read_text(), "transformer")
    assert values["l1"] == pytest.approx(1e-9)
    assert values["la"] == pytest.approx(0.5e-9)
    assert 0.06 <= values["kp"] ** 2 <= 0.10
    assert values["k12"] == 0
    assert values["q"] == 10


def test_subckt_parameters_continuations_and_failures():
    text = "* x\n.subckt coil a b l1=2n\n+ kp=0.3 q=8\nL1 a b {l1}\n.ends\n"
    assert vco.subckt_parameters(text, "coil") == pytest.approx({"l1": 2e-9, "kp": 0.3, "q": 8})
    with pytest.raises(vco.BenchError):
        vco.subckt_parameters(text, "transformer")
    with pytest.raises(vco.BenchError):
        vco.subckt_parameters(".subckt coil a b\n.ends\n", "coil")


def extraction_log(b11=2 * math.pi * vco.F_EXTRACT * 800e-15, drop=None):
    omega = 2 * math.pi * vco.F_EXTRACT
    lines = ["Doing analysis at TEMP = 27.000000",
             f"primary 0.25 {b11:.6e}",
             f"secondary 0.25 -1.5e-3 {omega * 450e-15:.6e}",
             f"vctrl 0.25 {-2 * math.pi * vco.F_VCTRL * 600e-15:.6e}",
             f"ring_on {-1 / 0.4:.6e}",
             f"ring_off {omega * 500e-15:.6e}"]
    return "\n".join(line for line in lines if drop is None or not line.startswith(drop))


def test_extraction_known_values():
    points, r_on, c_off = vco.extracted_values(extraction_log(), [0.25])
    assert points[0.25]["c1"] == pytest.approx(800e-15, rel=1e-5)
    assert points[0.25]["c2"] == pytest.approx(450e-15, rel=1e-5)
    assert points[0.25]["gm_pair"] == pytest.approx(-1.5e-3)
    assert points[0.25]["c_vctrl"] == pytest.approx(600e-15, rel=1e-5)
    assert r_on == pytest.approx(0.4, rel=1e-5)
    assert c_off == pytest.approx(500e-15, rel=1e-5)


@pytest.mark.parametrize("drop", ["primary", "secondary", "vctrl", "ring_on", "ring_off"])
def test_extraction_missing_line_fails(drop):
    with pytest.raises(vco.BenchError):
        vco.extracted_values(extraction_log(drop=drop), [0.25])


def test_extraction_garbled_and_wrong_sign_fail():
    with pytest.raises(vco.BenchError):
        vco.extracted_values(extraction_log().replace("ring_off", "ring_off x"), [0.25])
    with pytest.raises(vco.BenchError):
        vco.extracted_values(extraction_log().replace(f"ring_on {-1 / 0.4:.6e}", "ring_on 2.5"), [0.25])


def test_overlap_smallest_of_adjacent_pairs_in_both_orders():
    assert vco.overlap({0: (5.3e9, 5.8e9), 1: (5.6e9, 6.1e9), 2: (5.9e9, 6.5e9)}) == pytest.approx(0.2e9)
    assert vco.overlap({0: (5.3e9, 5.8e9), 1: (5.5e9, 6.0e9), 2: (5.9e9, 6.5e9)}) == pytest.approx(0.1e9)
    assert vco.overlap({0: (5.3e9, 5.8e9), 1: (5.9e9, 6.1e9), 2: (5.9e9, 6.5e9)}) == pytest.approx(-0.1e9)
    with pytest.raises(vco.BenchError):
        vco.overlap({0: (5.3e9, 5.8e9), 2: (5.9e9, 6.5e9)})


def test_peak_gain_takes_the_steepest_step_either_sign():
    vctrl = [0.25, 0.5, 0.75]
    assert vco.peak_gain(vctrl, [5.0e9, 5.1e9, 5.4e9]) == pytest.approx(1.2e9)
    assert vco.peak_gain(vctrl, [5.0e9, 5.3e9, 5.4e9]) == pytest.approx(1.2e9)
    assert vco.peak_gain(vctrl, [5.4e9, 5.1e9, 5.0e9]) == pytest.approx(1.2e9)
    with pytest.raises(vco.BenchError):
        vco.peak_gain([0.5, 0.25], [5.0e9, 5.1e9])


def write_waves(path, frequency, amplitude, stop=7e-9):
    time = np.arange(0, stop, 2e-12)
    p = 1.2 + amplitude / 2 * np.sin(2 * np.pi * frequency * time)
    n = 1.2 - amplitude / 2 * np.sin(2 * np.pi * frequency * time)
    columns = []
    for wave in (p, n, np.full_like(time, 1.2), np.full_like(time, 1.2)):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def test_measure_known_frequency_and_swing(tmp_path):
    write_waves(tmp_path / "w.dat", 5.8e9, 0.6)
    frequency, swing, secondary = vco.measure(tmp_path / "w.dat")
    assert frequency == pytest.approx(5.8e9, rel=1e-3)
    assert swing == pytest.approx(0.6, rel=1e-2)
    assert secondary == pytest.approx(0.0, abs=1e-9)


def test_measure_fails_without_oscillation_or_file(tmp_path):
    write_waves(tmp_path / "w.dat", 5.8e9, 0.01)
    with pytest.raises(vco.BenchError):
        vco.measure(tmp_path / "w.dat")
    with pytest.raises(vco.waves.WaveformError):
        vco.measure(tmp_path / "missing.dat")
    (tmp_path / "bad.dat").write_text("0 1.2 x\n")
    with pytest.raises(vco.waves.WaveformError):
        vco.measure(tmp_path / "bad.dat")


def write_sides(path, p_amplitude, n_amplitude, growth=0.0, stop=7e-9):
    time = np.arange(0, stop, 2e-12)
    wave = np.sin(2 * np.pi * 5.8e9 * time) * (1 + growth * time / 1e-9)
    columns = []
    for side in (1.2 + p_amplitude * wave, 1.2 - n_amplitude * wave, np.full_like(time, 1.2), np.full_like(time, 1.2)):
        columns += [time, side]
    np.savetxt(path, np.column_stack(columns))


def test_side_swing_takes_the_smaller_side(tmp_path):
    print("0.35 V and 0.25 V a side give 0.25 V, still; a differential 0.6 V gives 0.3 V a side")
    write_sides(tmp_path / "w.dat", 0.35, 0.25)
    swing, drift = vco.side_swing(tmp_path / "w.dat")
    assert swing == pytest.approx(0.25, rel=1e-3)
    assert drift == pytest.approx(0.0, abs=1e-3)
    write_sides(tmp_path / "w.dat", 0.25, 0.35)
    assert vco.side_swing(tmp_path / "w.dat")[0] == pytest.approx(0.25, rel=1e-3)
    write_waves(tmp_path / "even.dat", 6.0e9, 0.6)
    assert vco.side_swing(tmp_path / "even.dat")[0] == pytest.approx(0.3, rel=1e-3)


def test_side_swing_drift_of_a_growing_swing(tmp_path):
    print("a swing growing by 0.05 of its start each ns ends its two last ns at 1.30 and 1.35 times the start")
    write_sides(tmp_path / "w.dat", 0.2, 0.2, growth=0.05)
    _, drift = vco.side_swing(tmp_path / "w.dat")
    assert drift == pytest.approx(0.05 / 1.30, rel=0.06)
    write_sides(tmp_path / "w.dat", 0.2, 0.2, growth=-0.05)
    _, drift = vco.side_swing(tmp_path / "w.dat")
    assert drift == pytest.approx(-0.05 / 0.70, rel=0.06)
    with pytest.raises(vco.waves.WaveformError):
        vco.side_swing(tmp_path / "missing.dat")


def test_swing_interpolated_where_each_mode_reaches_a_target():
    print("mode 1 crosses 5.8 GHz halfway from 0.30 to 0.40 V, 6.0 GHz a quarter of the way from 0.50 to 0.60 V")
    points = [(1, 0.3, 5.7e9, 0.40, 0.0), (1, 0.4, 5.9e9, 0.30, -0.01), (1, 0.5, 5.96e9, 0.20, 0.0),
              (1, 0.6, 6.12e9, 0.40, 0.005), (0, 0.3, 5.5e9, 0.10, 0.0), (0, 0.4, 5.7e9, 0.12, 0.0)]
    crossings = vco.swing_crossings(points)
    assert [(mode, target) for mode, target, *_ in crossings] == [(1, 5.8e9), (1, 6.0e9)]
    assert crossings[0][2:] == pytest.approx((0.35, 0.35, -0.01))
    assert crossings[1][2:] == pytest.approx((0.525, 0.25, 0.005))
    assert vco.smallest_swing(crossings)[3] == pytest.approx(0.25)
    assert [(low[0], high[0]) for _, _, low, high in vco.crossing_brackets([p[:3] for p in points])] == \
        [(0.3, 0.4), (0.5, 0.6)]


def test_smallest_swing_in_both_orders_and_none_fails():
    low, high = (2, 6.0e9, 0.45, 0.12, 0.0), (1, 5.8e9, 0.60, 0.31, 0.0)
    assert vco.smallest_swing([low, high]) == low
    assert vco.smallest_swing([high, low]) == low
    with pytest.raises(vco.BenchError):
        vco.smallest_swing(vco.swing_crossings([(0, 0.3, 5.5e9, 0.1, 0.0), (0, 0.4, 5.7e9, 0.1, 0.0)]))
    with pytest.raises(vco.BenchError):
        vco.swing_crossings([(0, 0.3, 5.5e9, float("nan"), 0.0), (0, 0.4, 5.9e9, 0.1, 0.0)])


def test_a_swing_still_moving_is_not_a_figure():
    print("a crossing whose swing still falls 5% a ns leaves the smallest swing unknown")
    settled, falling = (1, 5.8e9, 0.60, 0.31, 0.01), (2, 5.8e9, 0.27, 0.04, -0.05)
    with pytest.raises(vco.BenchError, match="still moving"):
        vco.smallest_swing([settled, falling])
    with pytest.raises(vco.BenchError, match="still moving"):
        vco.smallest_swing([falling, settled])
    assert vco.smallest_swing([settled, (2, 6.0e9, 0.4, 0.2, -0.019)])[3] == pytest.approx(0.2)


def test_a_ring_down_is_told_from_a_settled_swing(tmp_path):
    print("a swing falling 5% of its start a ns dies; one within 2% a ns either way oscillates")
    write_sides(tmp_path / "falling.dat", 0.1, 0.1, growth=-0.05, stop=14e-9)
    assert vco.dies(vco.side_swing(tmp_path / "falling.dat")[1])
    write_sides(tmp_path / "steady.dat", 0.1, 0.1, growth=0.0, stop=14e-9)
    assert not vco.dies(vco.side_swing(tmp_path / "steady.dat")[1])
    assert not vco.dies(0.05) and not vco.dies(-0.019) and vco.dies(-0.021)
    with pytest.raises(vco.BenchError):
        vco.dies(float("nan"))
