"""Tests of the first divider cell bench."""

import importlib.util
import pathlib

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "cml.py"
spec = importlib.util.spec_from_file_location("cml_bench", BENCH)
cml = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cml)

GHZ = 1e9


def points(top, failures=(), highest=9.0):
    """Sweep points from 5.0 GHz that pass up to top and fail at the given frequencies."""
    result = []
    for frequency in cml.grid(5.0 * GHZ, highest * GHZ):
        passed = frequency <= top * GHZ + 1 and all(abs(frequency - f * GHZ) > 1 for f in failures)
        result.append((frequency, passed))
    return result


def test_grid_has_exact_steps():
    print("sweep grid from 5.0 to 9.0 GHz")
    frequencies = cml.grid()
    assert len(frequencies) == 41
    assert frequencies[0] == pytest.approx(5.0 * GHZ)
    assert frequencies[-1] == pytest.approx(9.0 * GHZ)
    assert np.allclose(np.diff(frequencies), 0.1 * GHZ)


def test_grid_refuses_an_empty_range():
    print("a sweep that runs downward raises")
    with pytest.raises(ValueError):
        cml.grid(9.0 * GHZ, 5.0 * GHZ)


def test_highest_passing_known_answer():
    print("passes to 7.8 GHz, fails above")
    assert cml.highest_passing(points(7.8)) == pytest.approx(7.8 * GHZ)


def test_whole_sweep_passes():
    print("no failure up to the ceiling")
    assert cml.highest_passing(points(9.0)) == pytest.approx(9.0 * GHZ)


def test_lowest_point_failing_gives_zero():
    print("a failure at 5.0 GHz gives 0")
    assert cml.highest_passing(points(9.0, failures=(5.0,))) == 0


def test_pass_above_a_failure_does_not_count():
    print("a hole at 6.3 GHz ends the range though 6.4 to 9.0 GHz pass")
    assert cml.highest_passing(points(9.0, failures=(6.3,))) == pytest.approx(6.2 * GHZ)


def test_lower_of_two_failures_wins():
    print("failures at 6.1 and 7.5 GHz end the range at 6.0 GHz")
    assert cml.highest_passing(points(9.0, failures=(6.1, 7.5))) == pytest.approx(6.0 * GHZ)


def test_thread_order_does_not_change_the_result():
    print("verdicts finished in rising and in falling order give the same points")
    frequencies = cml.grid(5.0 * GHZ, 5.4 * GHZ)
    verdicts = {(f, m): not (m == 3 and f > 5.25 * GHZ) for f in frequencies[:4] for m in (2, 3)}
    rising = dict(sorted(verdicts.items()))
    falling = dict(sorted(verdicts.items(), reverse=True))
    assert cml.ordered_points(frequencies, rising) == cml.ordered_points(frequencies, falling)
    assert cml.highest_passing(cml.ordered_points(frequencies, falling)) == pytest.approx(5.2 * GHZ)


def test_one_failed_modulus_fails_the_point():
    print("divide by 2 failing alone fails the point, and so does divide by 3")
    frequencies = cml.grid(5.0 * GHZ, 5.1 * GHZ)
    for failing in (2, 3):
        results = {(f, m): not (m == failing and f > 5.05 * GHZ) for f in frequencies for m in (2, 3)}
        assert cml.ordered_points(frequencies, results) == [(frequencies[0], True), (frequencies[1], False)]


def test_cancelled_points_end_the_list():
    print("a point with a modulus not run ends the ordered list")
    frequencies = cml.grid(5.0 * GHZ, 5.3 * GHZ)
    results = {(frequencies[0], 2): True, (frequencies[0], 3): True, (frequencies[1], 2): False,
               (frequencies[1], 3): True, (frequencies[3], 2): True, (frequencies[3], 3): True}
    assert cml.ordered_points(frequencies, results) == [(frequencies[0], True), (frequencies[1], False)]


def test_garbled_points_raise():
    print("empty, unordered or undecided points raise")
    with pytest.raises(ValueError):
        cml.highest_passing([])
    with pytest.raises(ValueError):
        cml.highest_passing([(5.1 * GHZ, True), (5.0 * GHZ, True)])
    with pytest.raises(ValueError):
        cml.highest_passing([(5.0 * GHZ, True), (5.1 * GHZ, None)])


def test_amplitude_follows_the_fit_to_6g6_and_holds():
    print("0.15 V to 6.2 GHz, 0.20 V at 6.6 GHz and above")
    assert cml.source_amplitude(5.0 * GHZ) == pytest.approx(0.150)
    assert cml.source_amplitude(6.4 * GHZ) == pytest.approx(0.175)
    assert cml.source_amplitude(6.6 * GHZ) == pytest.approx(0.200)
    assert cml.source_amplitude(7.5 * GHZ) == pytest.approx(0.200)
    assert cml.source_amplitude(9.0 * GHZ) == pytest.approx(0.200)


def test_amplitude_refuses_a_bad_frequency():
    print("a zero input frequency raises")
    with pytest.raises(ValueError):
        cml.source_amplitude(0.0)


def clock_and_output(modulus_pattern, frequency=7.0 * GHZ, vdd=1.2):
    """A sine clock and a rail output that rises after each group of cycles in the pattern."""
    period = 1 / frequency
    cycles = cml.START_CYCLES + sum(modulus_pattern) + 8
    time = np.arange(0, cycles * period, period / 50)
    clock = 0.3 * np.sin(2 * np.pi * time / period)
    output = np.zeros_like(time)
    edge = 0
    for modulus in modulus_pattern:
        start = edge * period + 0.3 * period
        output[(time >= start) & (time < start + period)] = vdd
        edge += modulus
    waves = {"time": time, "ckp": clock / 2, "ckn": -clock / 2, "clk1": output}
    return waves, period


def test_judge_counts_divide_by_three():
    print("a clean divide by 3 passes")
    count = cml.START_CYCLES // 3 + 2 + cml.MEASURED_PERIODS + 3
    waves, period = clock_and_output([3] * count)
    counts, passed, reason = cml.judge(waves, 3, period, 1.2)
    assert passed, reason
    assert counts == [3] * cml.MEASURED_PERIODS


def test_judge_catches_a_swallowed_cycle():
    print("one period of 2 in a divide by 3 fails")
    count = cml.START_CYCLES // 3 + 2 + cml.MEASURED_PERIODS + 3
    pattern = [3] * count
    pattern[cml.START_CYCLES // 3 + 6] = 2
    waves, period = clock_and_output(pattern)
    counts, passed, _ = cml.judge(waves, 3, period, 1.2)
    assert not passed
    assert 2 in counts


def test_judge_catches_the_wrong_modulus():
    print("divide by 2 where 3 was asked fails, and the reverse")
    count = cml.START_CYCLES // 2 + 2 + cml.MEASURED_PERIODS + 4
    waves, period = clock_and_output([2] * count)
    assert not cml.judge(waves, 3, period, 1.2)[1]
    waves, period = clock_and_output([3] * count)
    assert not cml.judge(waves, 2, period, 1.2)[1]


def test_judge_calls_a_silent_output_a_miscount():
    print("an output that never toggles is a miscount, not a crash")
    waves, period = clock_and_output([3] * 30)
    waves["clk1"] = np.full_like(waves["time"], 0.6)
    counts, passed, reason = cml.judge(waves, 3, period, 1.2)
    assert not passed and counts == [] and "toggle" in reason


class FakeContext:
    vdd = 1.2

    def include_lines(self, *names):
        return "* models and cells"


SETTLED = {"ib_cml": 0.602, "ib_buf": 0.552, "ckp": 0.71, "ckn": 0.71}


def test_deck_sets_p_and_modin_per_modulus():
    print("p low for divide by 2, p and modin high for divide by 3")
    two, _ = cml.deck(FakeContext(), 2, 6.6 * GHZ, SETTLED)
    three, _ = cml.deck(FakeContext(), 3, 6.6 * GHZ, SETTLED)
    assert "xp p vdd vdd vss sg13g2_inv_1" in two
    assert "xp p vss vdd vss sg13g2_inv_1" in three
    assert "xmodin modin vss vdd vss sg13g2_inv_1" in two
    assert "xmodin modin vss vdd vss sg13g2_inv_1" in three


def test_deck_leaves_the_clock_bias_free():
    print("ib_cml and the clock bias are not pinned")
    text, period = cml.deck(FakeContext(), 3, 7.0 * GHZ, SETTLED)
    pins = " ".join(line for line in text.splitlines() if line.startswith(".ic"))
    assert "v(ib_buf)=0.55200" in pins
    assert "v(ib_cml)" not in pins and "xcell." not in pins
    assert period == pytest.approx(1 / (7.0 * GHZ))


def test_deck_refuses_an_unknown_modulus():
    print("a modulus other than 2 or 3 raises")
    with pytest.raises(KeyError):
        cml.deck(FakeContext(), 4, 6.6 * GHZ, SETTLED)


def test_longer_start_skips_a_slow_settling():
    print("divide by 2 for 36 cycles, then by 3: fails after 24 start cycles, passes after 48")
    pattern = [2] * 18 + [3] * (2 + cml.MEASURED_PERIODS + 12)
    waves, period = clock_and_output(pattern)
    assert not cml.judge(waves, 3, period, 1.2, start_cycles=24)[1]
    counts, passed, reason = cml.judge(waves, 3, period, 1.2, start_cycles=48)
    assert passed, reason


def test_wired_cell_adds_one_wire_load_a_latch_output():
    text = "\n".join([".subckt div23_cml ckp ckn p modin outp outn modout ib vdd vss",
                      "XM1 l1p outn wL1 vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1", ".ends", ""])
    wired = cml.wired_cell(text, 6)
    assert wired.splitlines()[0] == ".subckt div23_cml_wired ckp ckn p modin outp outn modout ib vdd vss"
    caps = [line for line in wired.splitlines() if line.startswith("xcwire_")]
    assert sorted(line.split()[1] for line in caps) == sorted(cml.LATCH_NODES)
    assert all(line.endswith("cparasitic c=6f") for line in caps)


def test_wired_cell_refuses_a_missing_cell():
    with pytest.raises(ValueError):
        cml.wired_cell(".subckt other a vss\n.ends\n", 4)


def test_fixtures_follow_the_cell(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt div23_cml ckp ckn p modin outp outn modout ib vdd vss\n.ends\n")
    folder = tmp_path / "netlist"
    folder.mkdir()
    for name in cml.FIXTURES:
        (folder / f"{name}.spice").write_text(f".subckt {name} a b\n.ends\n")
    ctx = cml.spice.Context("typ", 1.2, 27, tmp_path / "header.spice", cells, tmp_path / "run")
    text = cml.with_fixtures(ctx, folder).netlist.read_text()
    assert cml.defined(text) == {"div23_cml", *cml.FIXTURES}
    assert text.index("div23_cml") < text.index("vco_buf")


def test_fixtures_refuse_a_missing_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt div23_cml a\n.ends\n")
    ctx = cml.spice.Context("typ", 1.2, 27, tmp_path / "header.spice", cells, tmp_path / "run")
    with pytest.raises(ValueError):
        cml.with_fixtures(ctx, tmp_path / "nowhere")
