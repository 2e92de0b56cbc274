"""Noise budget against closed forms."""

import math

import numpy as np
import pytest

from boltmodepll import budget, loopmodel

ICP = 40e-6
KVCO = 0.9e9
N = 30
R1 = 11e3
C1 = 33e-12
TEMPERATURE = 300.0


def second_order(**changes):
    """A loop without shunt capacitance or delay, the classic second-order type II."""
    values = dict(icp_A=ICP, kvco_Hz_per_V=KVCO, n=N, r1_ohm=R1, c1_F=C1, c2_F=1e-21, delay_s=0.0)
    values.update(changes)
    return loopmodel.Loop(**values)


def resistor_jitter(loop, low=1e-1, high=1e12, points=40000):
    grid = np.geomspace(low, high, points)
    density = 4 * budget.BOLTZMANN * TEMPERATURE * loop.r1_ohm
    phase = np.abs(budget.resistor_transfer(loop, grid)) ** 2 * density
    return budget.jitter_s(grid, phase, loop.n * loop.ref_Hz)


def closed_form_jitter(loop):
    return math.sqrt(budget.resistor_closed_form(loop, TEMPERATURE)) / (2 * math.pi * loop.n * loop.ref_Hz)


@pytest.mark.parametrize("r1", [5e3, 11e3, 22e3])
def test_resistor_noise_against_its_closed_form(r1):
    loop = second_order(r1_ohm=r1)
    found = resistor_jitter(loop)
    expected = closed_form_jitter(loop)
    print(f"R1 {r1 / 1e3:.0f} kohm: {found * 1e15:.3f} fs through the transfer, {expected * 1e15:.3f} fs closed form")
    assert found / expected == pytest.approx(1.0, rel=0.01)


def test_resistor_closed_form_catches_a_factor_of_two():
    loop = second_order()
    halved = second_order(icp_A=ICP / 2)
    assert (resistor_jitter(halved) / closed_form_jitter(loop)) ** 2 == pytest.approx(2.0, rel=0.01)
    assert (resistor_jitter(loop) / closed_form_jitter(loop)) ** 2 == pytest.approx(1.0, rel=0.01)


def test_pump_noise_at_low_offsets_is_the_reference_times_n():
    loop = second_order()
    f = np.array([100.0])
    expected = 2 * math.pi * N / ICP
    print(f"pump transfer at 100 Hz {abs(budget.pump_transfer(loop, f)[0]):.4e} rad/A, {expected:.4e} expected")
    assert abs(budget.pump_transfer(loop, f)[0]) == pytest.approx(expected, rel=1e-3)


def test_white_phase_noise_of_a_sine_sensitivity():
    h0 = 2e13
    coefficients = np.array([0.0, 0.0, h0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    white = {"n.xcore.xmxp.nsg13_lv_nmos": np.full(8, 1e-22)}
    flicker = {"n.xcore.xmxp.nsg13_lv_nmos": np.zeros((8, 2))}
    grid = np.array([1e6])
    found, white_term, _ = budget.oscillator_phase_noise(coefficients, white, flicker, np.array([1e4, 1e8]), grid)
    expected = h0 ** 2 / 2 * 1e-22 / (2 * math.pi * 1e6) ** 2
    assert white_term == pytest.approx(h0 ** 2 / 2 * 1e-22, rel=1e-6)
    assert found[0] == pytest.approx(expected, rel=1e-6)


def test_kicks_recover_a_known_sensitivity():
    period = 1 / 6e9
    reference = np.arange(0, 60e-9, period) + 0.37 * period
    schedule = budget.kick_schedule(period)

    def h(x):
        return 1.5e12 * np.sin(x + 0.4) + 0.2e12

    # the oscillator's phase at each kick includes the shifts of the kicks before it
    kicked = reference.copy()
    advance = 0.0
    for entry in schedule:
        if entry["kind"] == "empty":
            continue
        centre = entry["time"] + budget.KICK_RAMP
        x = 2 * np.pi * ((centre - reference[0]) / period % 1.0) + advance
        shift = h(x) * entry["charge"]
        kicked[reference > centre] -= shift / (2 * np.pi) * period
        advance += shift
    results = budget.kick_results(kicked, reference, schedule)
    coefficients, checks, residual = budget.sensitivity(results)
    x = np.linspace(0, 2 * np.pi, 50)
    assert np.allclose(budget.fourier_value(coefficients, x), h(x), rtol=0.02, atol=0.02e12)
    assert len(checks) == len(budget.DOUBLED) + len(budget.EMPTY_AFTER)


def test_kicks_that_are_not_linear_fail():
    period = 1 / 6e9
    reference = np.arange(0, 60e-9, period)
    schedule = budget.kick_schedule(period)
    kicked = reference.copy()
    for entry in schedule:
        if entry["kind"] == "empty":
            continue
        shift = 1e12 * entry["charge"] ** 2 / budget.KICK_CHARGE
        kicked[reference > entry["time"] + budget.KICK_RAMP] -= shift / (2 * np.pi) * period
    with pytest.raises(budget.BudgetError, match="twice the charge"):
        budget.sensitivity(budget.kick_results(kicked, reference, schedule))


def case(n, total):
    return {"n": n, "figures": {"total": total}}


@pytest.mark.parametrize("order", [(29, 30), (30, 29)])
def test_worst_modulus_in_either_order(order):
    totals = {29: 0.61e-12, 30: 0.73e-12}
    cases = [case(n, totals[n]) for n in order]
    assert budget.worst(cases)["n"] == 30
    totals = {29: 0.91e-12, 30: 0.73e-12}
    cases = [case(n, totals[n]) for n in order]
    assert budget.worst(cases)["n"] == 29


def parts():
    grid = budget.frequency_grid()
    flat = np.full(grid.size, 1e-24)
    return grid, dict(vco_open=1e-6 / grid ** 2, pump_A2=flat, pump_bias_A2=flat, resistor_V2=flat, series_V2=flat,
                      tail_A2=flat, pushing_Hz_per_A=1e11, edge_jitter2_s2=1e-26)


def test_every_term_is_printed_and_positive():
    grid, measured = parts()
    output = budget.terms(second_order(), grid, measured)
    figures = budget.summary(second_order(), grid, output)
    assert set(output) == set(budget.TERMS)
    assert all(figures[name] > 0 for name in budget.TERMS)
    assert figures["total"] == pytest.approx(math.sqrt(sum(figures[name] ** 2 for name in budget.TERMS)))


@pytest.mark.parametrize("key", ["pump_A2", "tail_A2", "edge_jitter2_s2"])
def test_a_missing_term_fails(key):
    grid, measured = parts()
    del measured[key]
    with pytest.raises(budget.BudgetError, match=key):
        budget.terms(second_order(), grid, measured)


@pytest.mark.parametrize("value", [float("nan"), -1e-24])
def test_a_nan_or_negative_density_fails(value):
    grid, measured = parts()
    measured["pump_A2"] = measured["pump_A2"].copy()
    measured["pump_A2"][10] = value
    with pytest.raises(budget.BudgetError):
        budget.terms(second_order(), grid, measured)


def test_worst_with_a_nan_total_fails():
    with pytest.raises(budget.BudgetError):
        budget.worst([case(29, 1e-12), case(30, float("nan"))])
    with pytest.raises(budget.BudgetError):
        budget.worst([])


RAW = """Title: test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage
\t2\tonoise_n.xcore.xmxp.nsg13_lv_nmos\tvoltage
\t3\tonoise_n.xcore.xmxp.nsg13_lv_nmos_flicker\tvoltage
Values:
 0\t1e4
\t2e-9
\t{value}
\t1.5e-9
 1\t1e8
\t1e-9
\t1e-9
\t1e-11
"""


def test_raw_file_per_device(tmp_path):
    path = tmp_path / "ok.raw"
    path.write_text(RAW.format(value="2e-9"))
    totals, flicker = budget.device_densities(budget.read_raw(path))
    assert list(totals) == ["n.xcore.xmxp.nsg13_lv_nmos"]
    assert totals["n.xcore.xmxp.nsg13_lv_nmos"] == pytest.approx([4e-18, 1e-18])
    assert flicker["n.xcore.xmxp.nsg13_lv_nmos"] == pytest.approx([2.25e-18, 1e-22])
    assert budget.instance("n.xcore.xmxp.nsg13_lv_nmos") == "xcore.xmxp"


@pytest.mark.parametrize("text", ["nan", "garbled"])
def test_garbled_raw_file_fails(tmp_path, text):
    path = tmp_path / "bad.raw"
    path.write_text(RAW.format(value=text))
    with pytest.raises(budget.BudgetError):
        budget.device_densities(budget.read_raw(path))


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text(RAW.format(value="2e-9").rsplit("\n", 3)[0])
    with pytest.raises(budget.BudgetError):
        budget.read_raw(path)
    with pytest.raises(budget.BudgetError):
        budget.read_raw(tmp_path / "missing.raw")


def test_kicks_are_timed_on_the_kick_free_crossings():
    period = 1 / 5.93e9
    crossings = np.arange(0, 60e-9, period) + 0.21 * period
    schedule = budget.kick_schedule(1 / 6e9, crossings)
    phases = {}
    for entry in schedule:
        if entry["kind"] == "empty":
            continue
        centre = entry["time"] + budget.KICK_RAMP
        phase = (centre - crossings[0]) / period % 1.0
        phases.setdefault(entry["single"], []).append(phase)
    assert sorted(round(p[0] * budget.KICKS - 0.5, 6) for p in phases.values()) == list(range(budget.KICKS))
    for single in budget.DOUBLED:
        assert phases[single][1] == pytest.approx(phases[single][0], abs=1e-9)


def test_free_running_adds_the_tail_path():
    grid = np.logspace(4, 8, 81)
    own = 2 * 10 ** (-11.5) * (1e6 / grid) ** 2          # L(1 MHz) = -115 dBc/Hz from the devices alone
    assert budget.free_running_dbc(grid, own, np.full_like(grid, 1e-40), 0.0) == pytest.approx(-115, abs=0.01)

    # a tail of 10 pA/rtHz with 1 MHz/uA of pushing gives S_f = 100 Hz^2/Hz, S_phi(1 MHz) = 1e-10
    tail = np.full_like(grid, 1e-22)
    pushing = 1e6 / 1e-6
    expected = 10 * math.log10((2 * 10 ** (-11.5) + 1e-10) / 2)
    assert budget.free_running_dbc(grid, own, tail, pushing) == pytest.approx(expected, abs=0.01)
    assert budget.free_running_dbc(grid, own, tail, 2 * pushing) > expected + 4


@pytest.mark.parametrize("bad", [float("nan"), -1.0])
def test_free_running_rejects_garbled_densities(bad):
    grid = np.logspace(4, 8, 11)
    own = np.full_like(grid, 1e-12)
    tail = np.full_like(grid, 1e-22)
    tail[5] = bad
    with pytest.raises(budget.BudgetError):
        budget.free_running_dbc(grid, own, tail, 1e12)


def test_free_running_needs_its_offset_on_the_grid():
    grid = np.logspace(4, 5, 11)
    with pytest.raises(budget.BudgetError):
        budget.free_running_dbc(grid, np.full_like(grid, 1e-12), np.full_like(grid, 1e-22), 1e12)
