"""Block fit measurements, search mirror and files."""

import dataclasses
import math
import types

import numpy as np
import pytest

from boltmodepll import charge, fit, looprun, spice

R1, C1, C2, R3 = 11e3, 33e-12, 0.1e-12, 995.0

# reset values of the register block when these tests were written
TABLE = fit.Table(f0=(67, 83, 117), gain0=(96, 100, 131), slope=(0, 26, 0), span_up=174, span_down=151,
                  reserve=53)


def linear_curves(shift=0.0):
    """Straight tuning curves over 0.25 to 0.90 V, the typical first-cut ranges moved by shift."""
    ends = {0: (5.40e9, 5.90e9), 1: (5.60e9, 6.12e9), 2: (5.95e9, 6.63e9)}
    voltages = np.linspace(0.25, 0.90, 6)
    return {m: [(v, low + shift + (high - low) * (v - 0.25) / 0.65) for v in voltages]
            for m, (low, high) in ends.items()}


def line_charge(skew, current=41e-6, static=3e-12, deficit=0.2, knee=20e-12):
    """Net charge per cycle of a pump whose slope falls by deficit beyond knee either side of static."""
    lone = skew - static
    extra = max(abs(lone) - knee, 0.0)
    return current * (lone - math.copysign(deficit * extra, lone))


def charge_table(skews=(-100e-12, -25e-12, -5e-12, 3e-12, 10e-12, 40e-12, 250e-12), code=8):
    return {"n": 30, "mode": 1, "vctrl_V": 0.65, "code": code, "static_s": 3e-12, "slope_A": 41e-6,
            "path_s": 18e-12, "points": [[skew, line_charge(skew)] for skew in skews]}


def synthetic_fit(curves=None, **changes):
    curves = curves or linear_curves()
    up = {code: 5e-6 * code * 1.02 for code in fit.CODES}
    down = {code: 5e-6 * code * 0.98 for code in fit.CODES}
    values = dict(corner="typ", vdd=1.2, temp=27.0, curves=curves, cvar_F=1.1e-12, div_delay_s=230e-12,
                  div_fmax_Hz=7.0e9, icp_up_A=up, icp_dn_A=down, leak_A=-0.1e-9, pfd_reset_s=190e-12,
                  pfd_offset_s=-1e-12, lockdet_window_s=230e-12, vwin_lo_V=0.355, vwin_hi_V=0.795,
                  vmid_V=0.552, r1_ohm=R1, c1_F=C1, c2_F=C2, r3_ohm=R3, bias_start_s=63e-9, icp_vctrl_V=0.65,
                  cload_F=0.28e-12, pump_boost=0.17, charge=charge_table())
    values.update(changes)
    result = fit.Fit(**values)
    for n in (29, 30):
        for mode in fit.MODES:
            vctrl = fit.lock_voltage(result, mode, n)
            if vctrl is not None:
                result.lock_points[f"{n}/{mode}"] = {"vctrl_V": vctrl, "cvar_F": 1.1e-12,
                                                     "icp_up_A": dict(up), "icp_dn_A": dict(down)}
    return result


# filter

def test_filter_fit_recovers_the_parts():
    print("admittance of 11 kohm, 33 pF and 0.4 pF")
    freqs = np.array(fit.FILTER_FREQUENCIES)
    values = fit.filter_admittance(freqs, R1, C1, C2)
    r1, c1, c2 = fit.fit_filter(freqs, values)
    assert r1 == pytest.approx(R1, rel=1e-4)
    assert c1 == pytest.approx(C1, rel=1e-4)
    assert c2 == pytest.approx(C2, rel=1e-4)


def test_filter_admittance_lines_are_read():
    log = "\n".join(["Circuit: loop filter admittance"]
                    + [f"admittance {f:g} {y.real:.6e} {y.imag:.6e}"
                       for f, y in zip(fit.FILTER_FREQUENCIES,
                                       fit.filter_admittance(fit.FILTER_FREQUENCIES, R1, C1, C2))])
    freqs, values = fit.parse_admittance(log)
    print(f"{freqs.size} admittances read")
    assert fit.fit_filter(freqs, values)[0] == pytest.approx(R1, rel=1e-4)


def test_garbled_filter_input_raises():
    print("a pure resistor, too few points, a missing imaginary part and a short log")
    freqs = np.array(fit.FILTER_FREQUENCIES)
    with pytest.raises(fit.FitError):
        fit.fit_filter(freqs, np.full(freqs.size, 1 / R1, dtype=complex))
    with pytest.raises(fit.FitError):
        fit.fit_filter(freqs[:2], fit.filter_admittance(freqs[:2], R1, C1, C2))
    with pytest.raises(fit.FitError):
        fit.parse_admittance("admittance 1000 4.69e-10")
    with pytest.raises(fit.FitError):
        fit.parse_admittance("admittance 1000 4.69e-10 2.09e-07")


def test_tagged_lines_need_their_count():
    print("two cvar lines read, a third missing, a garbled one")
    log = "cvar 0.45 1.1e-12\nnoise\ncvar 0.65 1.0e-12\n"
    assert fit.parse_tagged(log, "cvar", 2) == [(0.45, 1.1e-12), (0.65, 1.0e-12)]
    with pytest.raises(fit.FitError):
        fit.parse_tagged(log, "cvar", 3)
    with pytest.raises(fit.FitError):
        fit.parse_tagged("cvar 0.45 nan-ish\n", "cvar", 1)
    print("three numbers a line, and a short line among them")
    assert fit.parse_tagged("port 0.45 1e-6 8e-5\n", "port", 1, width=3) == [(0.45, 1e-6, 8e-5)]
    with pytest.raises(fit.FitError):
        fit.parse_tagged("port 0.45 1e-6 8e-5\nport 0.65 1e-6\n", "port", 2, width=3)


# oscillator port

def test_capacitance_behind_the_series_resistor():
    print("1 kohm and 1.4 pF at 10 MHz read back, where -Im(Y)/w would give 1% less")
    s = 2j * math.pi * 10e6
    admittance = 1 / (1e3 + 1 / (s * 1.4e-12))
    resistance, capacitance = fit.behind_series(10e6, admittance)
    assert resistance == pytest.approx(1e3, rel=1e-9)
    assert capacitance == pytest.approx(1.4e-12, rel=1e-9)
    assert -admittance.imag / (2 * math.pi * 10e6) < 0.995 * 1.4e-12
    for garbled in (0j, complex(1e-6, -8e-5), complex(float("nan"), 1e-4)):
        with pytest.raises(fit.FitError):
            fit.behind_series(10e6, garbled)
    with pytest.raises(fit.FitError):
        fit.behind_series(0.0, admittance)


VCO_NETLIST = """* vco_core
.subckt lpf vctrl vss
XR1 vctrl r1 vss rppd w=1u l=10.4u m=1 b=0
.ends
.subckt vco_core p1p p1n vctrl ring_a vss
XRGPH vgph vbh vss rppd w=5e-07 l=4e-05 m=1 b=0
XRSV vctrl vvar vss rppd w=1e-6 l=3.6e-6 m=1 b=0
XCV2 vvar vss cap_cmim w=14.1e-6 l=14.1e-6 m=1
.ends
"""


def test_series_resistor_found_in_the_oscillator(tmp_path):
    print("the rppd on vctrl inside vco_core, not lpf's or the gate bias")
    path = tmp_path / "cells.spice"
    path.write_text(VCO_NETLIST)
    assert fit.series_resistor(path) == "rppd w=1e-6 l=3.6e-6 m=1 b=0"
    print("none, and two")
    path.write_text(VCO_NETLIST.replace("XRSV vctrl vvar", "XRSV vctrlx vvar"))
    with pytest.raises(fit.FitError):
        fit.series_resistor(path)
    path.write_text(VCO_NETLIST.replace("XCV2", "XRSW vvar vctrl vss rppd w=1e-6 l=3.6e-6 m=1 b=0\nXCV2"))
    with pytest.raises(fit.FitError):
        fit.series_resistor(path)



def test_series_resistor_size(tmp_path):
    print("w and l in metres, in both notations; a multiplied or garbled device raises")
    path = tmp_path / "cells.spice"
    path.write_text(VCO_NETLIST)
    assert fit.series_size(path) == pytest.approx((1e-6, 3.6e-6))
    path.write_text(VCO_NETLIST.replace("w=1e-6 l=3.6e-6", "w=1u l=3.6u"))
    assert fit.series_size(path) == pytest.approx((1e-6, 3.6e-6))
    for garbled in ("w=1e-6 l=3.6e-6 m=2", "w=1e-6 l=3.6x", "l=3.6e-6"):
        path.write_text(VCO_NETLIST.replace("w=1e-6 l=3.6e-6 m=1", garbled))
        with pytest.raises(fit.FitError):
            fit.series_size(path)


# detector overlap

def test_overlap_of_up_and_down_pulses():
    print("up from 0 to 300 ps, down from 150 to 340 ps, each cycle: 150 ps of overlap")
    time = np.arange(0, 21e-9, 1e-12)
    phase = time % fit.PERIOD
    up = np.where(phase < 300e-12, 1.2, 0.0)
    down = np.where((phase >= 150e-12) & (phase < 340e-12), 1.2, 0.0)
    assert fit.overlap_per_cycle(time, up, down, 0.6, 0.0, 4) == pytest.approx(150e-12, abs=2e-12)
    assert fit.overlap_per_cycle(time, down, up, 0.6, 0.0, 4) == pytest.approx(150e-12, abs=2e-12)
    with pytest.raises(fit.FitError):
        fit.overlap_per_cycle(time, up, down, 0.6, 0.0, 6)
    with pytest.raises(fit.FitError):
        fit.overlap_per_cycle(time, up, down, 0.6, 0.0, 1.5)


# divider

def search(threshold):
    """Run the search against a divider that passes below threshold (a ratio to the top mode)."""
    results = {}
    for _ in range(10):
        ratio = fit.next_search_ratio(results)
        if ratio is None:
            return results
        assert ratio not in results
        results[ratio] = ratio < threshold
    raise AssertionError("the search did not end within ten runs")


def test_search_brackets_the_highest_input():
    print("a divider good to 1.08 of the top mode")
    results = search(1.08)
    assert sorted(results) == [1.05, 1.075, 1.10]
    fmax, note = fit.search_result(results, 6.6e9)
    assert fmax == pytest.approx(1.075 * 6.6e9)
    assert "fails" in note


def test_search_steps_down_when_the_first_run_fails():
    print("a divider good to 0.97 of the top mode")
    results = search(0.97)
    assert sorted(results) == [0.95, 0.975, 1.0, 1.05]
    assert fit.search_result(results, 6.0e9)[0] == pytest.approx(0.95 * 6.0e9)


def test_search_ends_at_its_ceiling_and_floor():
    print("a divider that never fails, and one that always fails")
    results = search(10.0)
    assert max(results) == pytest.approx(fit.SEARCH_HIGHEST)
    assert fit.search_result(results, 6.0e9)[1].startswith("at least")
    with pytest.raises(fit.FitError):
        fit.search_result(search(0.0), 6.0e9)
    with pytest.raises(fit.FitError):
        fit.next_search_ratio({1.05: False, 1.10: True})


def switched_edges(delay_before, delay_after, modulus=30, high=6.0e9, low=5.3e9, periods=3, trigger=7):
    """Crossings of a clock whose frequency drops once, and divided edges a delay after every 2N-th."""
    switch = (1 + periods) * modulus / high
    count = int(2 * ((1 + periods) * modulus + (periods + 2) * modulus)) + 20
    phase = np.arange(count) / 2 + 0.013
    clock = np.where(phase < high * switch, phase / high, switch + (phase - high * switch) / low)
    triggers = trigger + 2 * modulus * np.arange(2 * periods + 2)
    triggers = triggers[triggers < count]
    delay = np.where(clock[triggers] < switch, delay_before, delay_after)
    return clock, clock[triggers] + delay, switch, modulus, modulus / high


def test_divider_delay_from_a_frequency_switch():
    print("a 396 ps delay, over four input half-periods, before and after a 6.0 to 5.3 GHz switch")
    assert fit.delay_from_switch(*switched_edges(396e-12, 397.5e-12)) == pytest.approx(396e-12, abs=0.01e-12)
    assert fit.delay_from_switch(*switched_edges(150e-12, 150e-12, trigger=3)) == pytest.approx(150e-12)


def test_divider_delay_takes_the_trigger_that_moves_least():
    print("a delay that moves 3 ps with the frequency still finds its trigger, and a near tie is reported")
    assert fit.delay_from_switch(*switched_edges(396e-12, 399e-12)) == pytest.approx(396e-12, abs=0.01e-12)
    shift = 0.5 / 5.3e9 - 0.5 / 6.0e9
    assert fit.delay_from_switch(*switched_edges(527e-12, 527e-12 + 0.45 * shift)) == pytest.approx(527e-12)


def test_divider_delay_rejects_garbled_runs():
    print("a miscount, edges out of order, one frequency only and too few edges")
    clock, divided, switch, modulus, first = switched_edges(396e-12, 396e-12)
    with pytest.raises(fit.FitError):
        fit.delay_from_switch(clock, np.delete(divided, 2), switch, modulus, first)
    with pytest.raises(fit.FitError):
        fit.delay_from_switch(clock[::-1], divided, switch, modulus, first)
    with pytest.raises(fit.FitError):
        fit.delay_from_switch(*switched_edges(396e-12, 396e-12, low=6.0e9))
    with pytest.raises(fit.FitError):
        fit.delay_from_switch(clock, divided[:2], switch, modulus, first)


# register table and search

def test_table_from_localparams():
    print("localparams with a signed slope")
    text = {"F0_MODE0": "8'd67", "F0_MODE1": "8'd83", "F0_MODE2": "8'd117", "GAIN0_MODE0": "8'd96",
            "GAIN0_MODE1": "8'd100", "GAIN0_MODE2": "8'h83", "SLOPE_MODE0": "8'd0", "SLOPE_MODE1": "8'd26",
            "SLOPE_MODE2": "8'd250", "SPAN_UP_RESET": "8'd174", "SPAN_DOWN_RESET": "151", "RESERVE_RESET": "8'd53"}
    table = fit.parse_table(text)
    assert table.gain0 == (96, 100, 131)
    assert table.slope == (0, 26, -6)
    assert table.span_down == 151
    del text["RESERVE_RESET"]
    with pytest.raises(fit.FitError):
        fit.parse_table(text)
    text["RESERVE_RESET"] = "8'dz"
    with pytest.raises(fit.FitError):
        fit.parse_table(text)


def test_register_block_has_the_table():
    table = fit.rtl_table()
    print(f"register block table: {table}")
    assert len(table.f0) == 3


# a trim line with a gain0 and a slope of its own below vmid, up to the knee and beyond it
LINE = fit.TrimLine(gain0_up=(175, 141, 114), gain0_down=(175, 98, 114), up=(-188, -92, 0), down=(0, 24, -4),
                    gain0_far=(175, 132, 114), far=(-188, -124, 0), knee=(65535, 160, 65535))


def test_trim_line_from_localparams():
    print("trim localparams with signed slopes, one missing and one garbled")
    text = {"TRIM_GAIN0_UP_MODE0": "8'd175", "TRIM_GAIN0_UP_MODE1": "8'd141", "TRIM_GAIN0_UP_MODE2": "114",
            "TRIM_GAIN0_DOWN_MODE0": "8'd175", "TRIM_GAIN0_DOWN_MODE1": "8'd98", "TRIM_GAIN0_DOWN_MODE2": "114",
            "TRIM_UP_MODE0": "-10'sd188", "TRIM_UP_MODE1": "-10'sd92", "TRIM_UP_MODE2": "10'sd0",
            "TRIM_DOWN_MODE0": "10'sd0", "TRIM_DOWN_MODE1": "10'sd24", "TRIM_DOWN_MODE2": "-4",
            "TRIM_GAIN0_FAR_MODE0": "8'd175", "TRIM_GAIN0_FAR_MODE1": "8'd132", "TRIM_GAIN0_FAR_MODE2": "114",
            "TRIM_FAR_MODE0": "-10'sd188", "TRIM_FAR_MODE1": "-10'sd124", "TRIM_FAR_MODE2": "10'sd0",
            "TRIM_KNEE_MODE0": "16'd65535", "TRIM_KNEE_MODE1": "16'd160", "TRIM_KNEE_MODE2": "16'd65535"}
    assert fit.parse_trim_line(text) == LINE
    for name, value in (("TRIM_UP_MODE1", None), ("TRIM_GAIN0_DOWN_MODE1", None), ("TRIM_UP_MODE1", "10'sdx"),
                        ("TRIM_DOWN_MODE0", "-10'sd401"), ("TRIM_GAIN0_UP_MODE2", "9'd256"),
                        ("TRIM_KNEE_MODE1", None), ("TRIM_FAR_MODE1", "10'sd401"), ("TRIM_KNEE_MODE0", "17'd65536")):
        garbled = dict(text)
        if value is None:
            del garbled[name]
        else:
            garbled[name] = value
        with pytest.raises(fit.FitError):
            fit.parse_trim_line(garbled)


def test_mode_math_has_the_trim_line():
    line = fit.rtl_trim_line()
    print(f"mode_math trim line: {line}")
    assert line == LINE


def test_trim_gain_takes_the_line_of_its_side():
    print("gain0 and slope above vmid for delta 0 and up, those below for negative delta")
    line = fit.TrimLine(gain0_up=(100, 100, 100), gain0_down=(100, 90, 100), up=(-50, 30, 0), down=(30, -50, 0))
    assert fit.trim_gain(line, 0, 10) == 51200 - 500
    assert fit.trim_gain(line, 0, -10) == 51200 - 300
    assert fit.trim_gain(line, 1, 10) == 51200 + 300
    assert fit.trim_gain(line, 1, -10) == 46080 + 500
    assert fit.trim_gain(line, 0, 0) == fit.trim_gain(line, 1, 0) == 51200
    print("a far line from the knee on; without one the up line holds at every offset")
    far = dataclasses.replace(line, gain0_far=(100, 80, 100), far=(-50, -60, 0), knee=(fit.NO_KNEE, 200, fit.NO_KNEE))
    assert fit.trim_gain(far, 1, 199) == 51200 + 30 * 199
    assert fit.trim_gain(far, 1, 200) == 40960 - 60 * 200
    assert fit.trim_gain(far, 0, 5000) == fit.trim_gain(line, 0, 5000) == 51200 - 50 * 5000


def test_trim_rule_matches_the_worked_example_and_the_real_formula():
    print("mode 1 reading 252 at N = 30 gives code 9 and 261 at N = 29 code 12; the integer rule against the real one")
    assert fit.count_delta(30, 252) == 120
    assert fit.trim_gain(LINE, 1, 120) == 61152
    assert fit.trim_rule(LINE, 1, 30, 252) == 9
    assert fit.count_delta(29, 261) == -145
    assert fit.trim_gain(LINE, 1, -145) == 46696
    assert fit.trim_rule(LINE, 1, 29, 261) == 12
    for n in (29, 30):
        for count in range(200, 300, 3):
            for mode in fit.MODES:
                gain = fit.trim_gain(LINE, mode, fit.count_delta(n, count)) / 64 * 1e6
                ideal = 49.8e-6 * 0.886e9 * n / (30 * 5e-6 * gain) if gain > 0 else 15
                assert fit.trim_rule(LINE, mode, n, count) == min(15, max(1, math.floor(ideal + 0.5)))


def test_trim_rule_takes_the_top_code_for_no_gain():
    print("a line with no gain gives code 15, and a gain below zero too")
    line = dataclasses.replace(LINE, gain0_up=(0, 0, 0), gain0_down=(0, 0, 0))
    assert fit.trim_rule(line, 0, 30, 256) == 15
    assert fit.code_for_gain(-1, 30) == 15
    assert fit.code_for_gain(1, 30) == 15
    assert fit.code_for_gain(10 ** 7, 30) == 1


def test_trim_code_needs_the_mode_with_a_line_alone():
    with pytest.raises(fit.FitError):
        fit.trim_code(LINE, 30, 252)
    assert fit.trim_code(LINE, 30, 252, mode=1) == 9


def test_closable_modes_are_those_locking_in_the_window():
    print("straight curves: N = 30 locks in modes 1 and 2, N = 29 in modes 0 and 1")
    assert fit.closable_modes(synthetic_fit(), 30) == [1, 2]
    assert fit.closable_modes(synthetic_fit(), 29) == [0, 1]
    assert fit.closable_modes(synthetic_fit(linear_curves(-1e9)), 30) == []


def test_plan_and_reach_follow_the_logic():
    print("the typical table plans mode 1 then 2 at N = 30; slow's 5.69 GHz at vmid fails the midpoint")
    assert fit.plan(TABLE, 30) == [1, 2]
    assert fit.plan(TABLE, 29) == [1, 0]
    half = int(5.69e9 * 0.64e-6 / 30 + 0.5)
    assert not fit.reaches(TABLE, 1, fit.half_count_delta(30, half), True)
    assert fit.reaches(TABLE, 1, fit.half_count_delta(30, 125), True)


def test_search_closes_the_mode_that_holds_the_target():
    print("typical straight curves: N = 30 and N = 29 close in mode 1")
    result = fit.choose(synthetic_fit(), 30, TABLE)
    assert result["mode"] == 1
    assert result["count256"] == fit.count_reading(synthetic_fit(), 1, 30)
    assert result["code"] == fit.trim_rule(fit.rtl_trim_line(), 1, 30, result["count256"])
    assert fit.choose(synthetic_fit(), 29, TABLE)["mode"] == 1


def test_search_moves_to_the_neighbour_at_the_slow_corner():
    print("curves 110 MHz low: mode 1 fails its midpoint at N = 30 and mode 2 is closed")
    slow = synthetic_fit(linear_curves(-110e6))
    result = fit.choose(slow, 30, TABLE)
    assert result["mode"] == 2
    assert any("midpoint fails" in step for step in result["steps"])


def test_reserve_check_moves_down_a_mode():
    print("vwin's low threshold above the lock voltage moves N = 29 from mode 1 to mode 0")
    base = synthetic_fit()
    vlock = fit.lock_voltage(base, 1, 29)
    moved = fit.choose(synthetic_fit(vwin_lo_V=vlock + 0.01), 29, TABLE)
    assert moved["mode"] == 0
    stays = fit.choose(synthetic_fit(vwin_lo_V=vlock - 0.01), 29, TABLE)
    assert stays["mode"] == 1


def test_search_without_vwin_raises():
    print("the reserve check needs vwin's thresholds")
    with pytest.raises(fit.FitError):
        fit.choose(synthetic_fit(vwin_lo_V=None, vwin_hi_V=None), 30, TABLE)


def test_fitted_table_of_straight_and_bent_curves():
    print("straight curves have no slope; a bent curve has its known slope")
    table = fit.fitted_table(synthetic_fit())
    f_mid = 5.60e9 + 0.52e9 * (0.552 - 0.25) / 0.65
    assert table.f0[1] == round((f_mid - 4800e6) / 12.5e6)
    assert table.gain0[1] == round(0.52e9 / 0.65 / 8e6)
    assert table.slope == (0, 0, 0)
    assert table.span_up == 174 and table.span_down == 151

    # gain linear in frequency, K = K0 + alpha (f - f0), so f = f0 + K0 / alpha (exp(alpha (v - vmid)) - 1)
    k0, alpha = 0.9e9, -0.4
    voltages = np.linspace(0.25, 0.90, 14)
    bent = {m: [(v, 5.6e9 + 0.2e9 * m + k0 / alpha * (math.exp(alpha * (v - 0.552)) - 1)) for v in voltages]
            for m in fit.MODES}
    table = fit.fitted_table(synthetic_fit(bent))
    assert table.slope == (-20, -20, -20)
    assert table.gain0 == (112, 112, 112)
    assert table.f0[0] == 64


# files

def test_fit_survives_a_file(tmp_path):
    print("save and load")
    original = synthetic_fit()
    fit.save(original, tmp_path / "fit.json")
    again = fit.load(tmp_path / "fit.json")
    assert again.curves == original.curves
    assert again.icp_up_A == original.icp_up_A
    assert again.lock_points["30/1"]["icp_dn_A"][15] == original.lock_points["30/1"]["icp_dn_A"][15]


def test_garbled_fit_file_raises(tmp_path):
    print("a missing field, a stray field and broken JSON")
    fit.save(synthetic_fit(), tmp_path / "fit.json")
    text = (tmp_path / "fit.json").read_text()
    (tmp_path / "broken.json").write_text(text[:-20])
    with pytest.raises(fit.FitError):
        fit.load(tmp_path / "broken.json")
    (tmp_path / "stray.json").write_text(text.replace('"corner"', '"kernel"'))
    with pytest.raises(fit.FitError):
        fit.load(tmp_path / "stray.json")
    with pytest.raises(fit.FitError):
        fit.load(tmp_path / "absent.json")


def test_parameter_file_holds_every_key(tmp_path):
    print("parameter file keys")
    path = fit.params_file(synthetic_fit(), tmp_path / "model.params")
    values = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    for name in ("ref_hz", "vdd", "cvar", "r1", "c1", "c2", "r3", "leak", "pfd_reset", "pfd_offset", "div_delay",
                 "div_fmax", "lockdet_window", "vwin_lo", "vwin_hi", "vmid", "bias_start"):
        assert name in values
    for code in fit.CODES:
        assert values[f"icp_up_{code}"] == pytest.approx(5e-6 * code * 1.02)
    count = int(values["m1_points"])
    assert values[f"m1_v{count - 1}"] == pytest.approx(0.90)
    assert values["m1_f0"] == pytest.approx(5.60e9)
    assert values["r1"] == pytest.approx(R1)
    assert values["r3"] == pytest.approx(R3)
    assert values["c2"] == pytest.approx(C2)


def test_parameter_file_needs_the_leaves(tmp_path):
    print("a fit without lockdet's window cannot write the model's parameters")
    with pytest.raises(fit.FitError):
        fit.params_file(synthetic_fit(lockdet_window_s=None, missing="leaves"), tmp_path / "model.params")


def test_parameter_file_needs_the_series_resistor(tmp_path):
    print("a fit saved before r3_ohm loads, but cannot write the model's parameters")
    fit.save(synthetic_fit(r3_ohm=None), tmp_path / "fit.json")
    older = fit.load(tmp_path / "fit.json")
    assert older.r3_ohm is None
    with pytest.raises(fit.FitError):
        fit.params_file(older, tmp_path / "model.params")


def test_offset_from_the_charge_line():
    print("charge crossing zero 2 ps after zero skew, in either order of the runs")
    runs = [(-30e-12, 41e-6 * -32e-12, None), (0.0, 41e-6 * -2e-12, 190e-12), (30e-12, 41e-6 * 28e-12, None)]
    offset, reset = fit.offset_figures(runs)
    assert offset == pytest.approx(2e-12, abs=1e-15)
    assert reset == pytest.approx(190e-12)
    assert fit.offset_figures(runs[::-1])[0] == pytest.approx(2e-12, abs=1e-15)
    flipped = [(skew, -charge, reset) for skew, charge, reset in runs]
    with pytest.raises(fit.FitError):
        fit.offset_figures(flipped)
    with pytest.raises(fit.FitError):
        fit.offset_figures([(skew, charge, None) for skew, charge, _ in runs])


# charge per cycle against skew

def test_zero_of_the_charge_between_its_bracketing_points():
    print("charge crossing zero 3 ps behind, from points in any order")
    points = [(skew, line_charge(skew)) for skew in (-40e-12, -5e-12, 10e-12, 40e-12)]
    assert charge.zero_skew(points) == pytest.approx(3e-12, abs=1e-16)
    assert charge.zero_skew(points[::-1]) == pytest.approx(3e-12, abs=1e-16)


def test_zero_needs_a_rising_charge_of_both_signs():
    print("charge that falls, keeps one sign or repeats a skew has no single zero")
    points = [(skew, line_charge(skew)) for skew in (-40e-12, -5e-12, 10e-12, 40e-12)]
    with pytest.raises(charge.ChargeError, match="negative to positive"):
        charge.zero_skew([(skew, -value) for skew, value in points])
    with pytest.raises(charge.ChargeError, match="negative to positive"):
        charge.zero_skew([(skew, value) for skew, value in points if skew > 5e-12])
    with pytest.raises(charge.ChargeError, match="3 times"):
        charge.zero_skew(points[:2] + [(0.0, 1e-16), (2e-12, -1e-16)] + points[2:])
    with pytest.raises(charge.ChargeError, match="same skew"):
        charge.zero_skew(points + [points[0]])
    with pytest.raises(charge.ChargeError):
        charge.zero_skew([(0.0, float("nan")), (1e-12, 1.0)])


def test_zero_through_a_stall():
    print("charge that rests for a few ps beyond the zero still has its one zero")
    points = [(-10e-12, -0.8e-15), (1e-12, -0.43e-15), (11e-12, 0.32e-15), (15e-12, 0.736e-15),
              (21e-12, 0.7376e-15), (31e-12, 1.41e-15)]
    assert charge.zero_skew(points) == pytest.approx(1e-12 + 0.43 * 10e-12 / 0.75, rel=1e-9)


def test_monotone_holds_a_dip_at_its_inner_neighbour():
    print("a dip on either side of the zero is held at the level nearer the zero")
    points = [(-50e-12, -2.0e-15), (-30e-12, -0.9e-15), (-10e-12, -1.0e-15), (10e-12, 0.5e-15),
              (20e-12, 0.45e-15), (40e-12, 1.5e-15)]
    held = charge.monotone(points, 0.0)
    assert [skew for skew, _ in held] == [skew for skew, _ in points]
    assert held[1][1] == pytest.approx(-1.0e-15)
    assert held[4][1] == pytest.approx(0.5e-15)
    assert held[0][1] == pytest.approx(-2.0e-15) and held[5][1] == pytest.approx(1.5e-15)
    assert all(b[1] >= a[1] for a, b in zip(held, held[1:]))
    assert charge.monotone(points[::-1], 0.0) == held


def test_slope_near_the_zero_ignores_the_far_points():
    print("slope within 20 ps of the zero is the current near lock, not the deficit beyond the knee")
    points = [(skew, line_charge(skew)) for skew in (-100e-12, -15e-12, -5e-12, 3e-12, 10e-12, 20e-12, 250e-12)]
    assert charge.near_slope(points, 3e-12) == pytest.approx(41e-6, rel=1e-9)
    with pytest.raises(charge.ChargeError, match="either side"):
        charge.near_slope([p for p in points if p[0] >= 3e-12], 3e-12)


def synthetic_run(skew, per_cycle, cload_move=0.0, vdd=1.2):
    """Record of ref, fb, vctrl and the ammeter: one rectangular pulse a cycle of per_cycle charge."""
    time = np.arange(0.0, charge.FIRST + (charge.SKIP + charge.CYCLES + 1) * charge.PERIOD, 1e-12)
    phase = (time - charge.FIRST) % charge.PERIOD
    ref = np.where((phase >= 0) & (phase < charge.PERIOD / 2), vdd, 0.0)
    fb = np.where(((time - charge.FIRST - skew) % charge.PERIOD) < charge.PERIOD / 2, vdd, 0.0)
    ref[time < charge.FIRST - 1e-12] = 0.0
    fb[time < charge.FIRST + skew - 1e-12] = 0.0
    width = 200e-12
    sense = np.where((phase >= 0) & (phase < width), per_cycle / width, 0.0)
    vctrl = 0.6 + cload_move * (time - time[0]) / charge.PERIOD
    return {"time": time, "ref": ref, "fb": fb, "sense": sense, "vctrl": vctrl}


@pytest.mark.parametrize("skew", [-40e-12, 0.0, 25e-12])
def test_charge_in_a_run(skew):
    print(f"1 fC a cycle read back at {skew * 1e12:+.0f} ps of skew")
    measured, value = charge.charge_in_run(synthetic_run(skew, 1e-15), 1.2, 0.0)
    assert measured == pytest.approx(skew, abs=2e-12)
    assert value == pytest.approx(1e-15, rel=2e-3)


def test_charge_adds_back_the_pump_output_capacitance():
    print("vctrl rising 1 mV a cycle on 0.5 pF of pump output adds 0.5 fC a cycle")
    measured, value = charge.charge_in_run(synthetic_run(10e-12, 1e-15, cload_move=1e-3), 1.2, 0.5e-12)
    assert value == pytest.approx(1.5e-15, rel=2e-3)


def test_flat_table_holds_the_target():
    print("the sweep's tuning table holds the oscillator at N x 200 MHz at any vctrl")
    pairs = charge.flat_table(30)
    assert looprun.table_frequency(pairs, 0.25) == pytest.approx(6e9)
    assert looprun.table_frequency(pairs, 0.95) == pytest.approx(6e9)


def test_skew_deck_sets_the_divider_delay(tmp_path):
    print("the divider's delay places fb at the skew after the reference's first edge, hold released before it")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lockdet up dn ref phase_ok vdd vss\n"
                       "xn1 a up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends\n")
    context = spice.Context("typ", 1.2, 27.0, tmp_path / "header.spice", netlist, tmp_path / "run")
    bench = looprun.FittedBench(context, 30, 8, charge.flat_table(30), 1e-12, 0.0)
    deck = charge.skew_deck(bench, "skew0", 0.65, 40e-12)
    assert f"delay={charge.FIRST + 40e-12:.5e}" in deck
    assert "i(v.xpll.vsense)" in deck
    assert f"{charge.RELEASE:.6e} 0" in deck


def test_parameter_file_writes_the_load_and_charge_table(tmp_path):
    print("cload, the pump's code and its charge table reach the parameter file, sorted by skew")
    table = charge_table()
    table["points"] = table["points"][::-1]
    path = fit.params_file(synthetic_fit(charge=table), tmp_path / "model.params")
    values = dict(line.split() for line in path.read_text().splitlines() if line and not line.startswith("#"))
    assert float(values["cload"]) == pytest.approx(0.28e-12)
    assert int(values["pump_code"]) == 8
    count = int(values["pump_points"])
    assert count == 7
    skews = [float(values[f"pump_skew{k}"]) for k in range(count)]
    assert skews == sorted(skews)
    assert float(values["pump_charge0"]) == pytest.approx(line_charge(-100e-12), rel=1e-6)
    assert "pump_boost" not in values and "pump_tail" not in values
    with pytest.raises(fit.FitError, match="charge per cycle"):
        fit.params_file(synthetic_fit(charge=None), tmp_path / "older.params")


def test_lockdet_without_a_window_leaves_it_unset(tmp_path, monkeypatch):
    from boltmodepll import leaves
    ctx = spice.Context("fast_hot", 1.14, 125, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)

    def never_low(context, workers):
        raise leaves.LeavesError("phase_ok was already low before the failing cycle")

    monkeypatch.setattr(leaves, "lockdet_sweep", never_low)
    assert fit.lockdet_run(ctx) is None

    monkeypatch.setattr(leaves, "lockdet_sweep", lambda context, workers: {"window_s": 41e-12})
    assert fit.lockdet_run(ctx) == pytest.approx(41e-12)


def test_lockdet_other_errors_still_raise(tmp_path, monkeypatch):
    from boltmodepll import leaves
    ctx = spice.Context("typ", 1.2, 27, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)

    def crash(context, workers):
        raise spice.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(leaves, "lockdet_sweep", crash)
    with pytest.raises(spice.SimulationError):
        fit.lockdet_run(ctx)


def test_standing_modes_drop_a_lock_whose_reserve_side_locks_inside_vwin():
    print("N = 30: mode 2 locks at 0.298 V under vwin_lo, mode 1 at 0.75 V inside, so only mode 1 stands")
    assert fit.standing_modes(synthetic_fit(), 30) == [1]
    assert fit.standing_modes(synthetic_fit(), 29) == [0, 1]


def test_standing_modes_keep_both_when_neither_lies_inside_vwin():
    print("vwin_hi under mode 1's lock: both locks lie outside vwin, so either can stand")
    assert fit.standing_modes(synthetic_fit(vwin_hi_V=0.70), 30) == [1, 2]
    assert fit.standing_modes(synthetic_fit(vwin_lo_V=0.20, vwin_hi_V=0.70), 30) == [2]


def test_standing_modes_keep_a_lock_just_outside_vwin():
    vlock = fit.lock_voltage(synthetic_fit(), 2, 30)
    print(f"N = 30: mode 2 locks at {vlock:.3f} V; vwin_lo 5 mV above it stands, 15 mV above it does not")
    assert fit.standing_modes(synthetic_fit(vwin_lo_V=vlock + 0.005), 30) == [1, 2]
    assert fit.standing_modes(synthetic_fit(vwin_lo_V=vlock + 0.015), 30) == [1]


def test_standing_modes_without_vwin_are_the_closable_ones():
    assert fit.standing_modes(synthetic_fit(vwin_lo_V=None, vwin_hi_V=None), 30) == [1, 2]


def test_local_quadratic_finds_the_lock_and_its_gain():
    print("a bent curve through 5 mV points: the lock at 0.450 V with 0.70 GHz/V, one outside the points, none")
    def frequency(v):
        return 5.8e9 + 0.7e9 * (v - 0.45) - 3e9 * (v - 0.45) ** 2
    points = [(0.44 + 0.005 * k, frequency(0.44 + 0.005 * k)) for k in range(5)]
    vlock, gain = fit.local_quadratic(points, 5.8e9)
    assert vlock == pytest.approx(0.45, abs=1e-6)
    assert gain == pytest.approx(0.7e9, rel=1e-6)
    vlock, _ = fit.local_quadratic(points, frequency(0.47))
    assert vlock == pytest.approx(0.47, abs=1e-6)
    with pytest.raises(fit.FitError, match="never reach"):
        fit.local_quadratic(points, 7e9)


def test_a_run_on_a_skew_already_run_adds_nothing():
    print("the aimed run lands 0.01 ps from a swept skew and is dropped; one 1 ps away is kept in order")
    points = [(-10e-12, -1e-15), (0.0, 0.1e-15), (10e-12, 1e-15)]
    assert charge.added(points, (0.01e-12, 0.1e-15)) == sorted(points)
    assert charge.added(points, (-1e-12, -0.05e-15)) == sorted(points + [(-1e-12, -0.05e-15)])


def test_a_skew_run_whose_operating_point_failed_runs_again(monkeypatch, tmp_path):
    print("the first run starts with vctrl at 0.16 V, its repeat at 0.565 V; two such runs fail")
    starts = []
    monkeypatch.setattr(charge, "skew_deck", lambda bench, name, vlock, skew: name)
    monkeypatch.setattr(charge.spice, "run", lambda deck, folder, name: starts.append(name))
    levels = iter([0.16, 0.565, 0.16, 0.16])

    def read(path, names):
        level = next(levels)
        time = np.linspace(0, 80e-9, 801)
        return {"time": time, "ref": time * 0, "fb": time * 0, "vctrl": time * 0 + level, "sense": time * 0}

    monkeypatch.setattr(charge.waves, "read_wrdata", read)
    monkeypatch.setattr(charge, "charge_in_run", lambda data, vdd, cload: (float(data["vctrl"][0]), 0.0))
    bench = types.SimpleNamespace(context=types.SimpleNamespace(folder=tmp_path, vdd=1.14))
    assert charge.skew_run(bench, 4, 0.565, 28e-12, 0.0) == (0.565, 0.0)
    assert starts == ["skew4", "skew4_again"]
    with pytest.raises(charge.ChargeError, match="never started"):
        charge.skew_run(bench, 5, 0.565, 28e-12, 0.0)


def test_a_skew_run_that_ngspice_stops_runs_again(monkeypatch, tmp_path):
    print("ngspice stops the first run with 'timestep too small'; its repeat 0.5 ps away is taken")
    calls = []
    monkeypatch.setattr(charge, "skew_deck", lambda bench, name, vlock, skew: (name, skew))

    def run(deck, folder, name):
        calls.append(deck)
        if len(calls) == 1:
            raise charge.spice.SimulationError("Transient op failed, timestep too small")

    monkeypatch.setattr(charge.spice, "run", run)
    time = np.linspace(0, 80e-9, 801)
    monkeypatch.setattr(charge.waves, "read_wrdata", lambda path, names: {
        "time": time, "ref": time * 0, "fb": time * 0, "vctrl": time * 0 + 0.6, "sense": time * 0})
    monkeypatch.setattr(charge, "charge_in_run", lambda data, vdd, cload: (1e-12, 2e-16))
    bench = types.SimpleNamespace(context=types.SimpleNamespace(folder=tmp_path, vdd=1.26))
    assert charge.skew_run(bench, 1, 0.6, 10e-12, 0.0) == (1e-12, 2e-16)
    assert calls == [("skew1", 10e-12), ("skew1_again", pytest.approx(10.5e-12))]
