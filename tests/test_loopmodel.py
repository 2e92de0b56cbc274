"""Loop model against closed forms."""

import math

import numpy as np
import pytest

from boltmodepll import loopmodel

ICP = 40e-6
KVCO = 0.9e9
N = 30
R1 = 11e3
C1 = 33e-12


def second_order(**changes):
    """A loop without shunt capacitance or delay, which is the classic second-order type II."""
    values = dict(icp_A=ICP, kvco_Hz_per_V=KVCO, n=N, r1_ohm=R1, c1_F=C1, c2_F=1e-21, delay_s=0.0)
    values.update(changes)
    return loopmodel.Loop(**values)


def natural():
    wn = math.sqrt(ICP * KVCO / (N * C1))
    zeta = R1 / 2 * math.sqrt(ICP * KVCO * C1 / N)
    return wn, zeta


def test_bandwidth_of_a_second_order_loop():
    wn, zeta = natural()
    a = 1 + 2 * zeta ** 2
    expected = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    found = loopmodel.bandwidth(second_order())
    print(f"bandwidth {found / 1e6:.4f} MHz, closed form {expected / 1e6:.4f} MHz (zeta {zeta:.3f})")
    assert found == pytest.approx(expected, rel=2e-3)


def test_peaking_of_a_second_order_loop():
    _, zeta = natural()
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    expected = 10 * math.log10(peak)
    found = loopmodel.peaking_db(second_order())
    print(f"peaking {found:.4f} dB, closed form {expected:.4f} dB")
    assert found == pytest.approx(expected, abs=2e-3)


def test_phase_margin_of_a_second_order_loop():
    a = ICP * KVCO / (N * C1)
    b = R1 * C1
    w = math.sqrt((a ** 2 * b ** 2 + math.sqrt(a ** 4 * b ** 4 + 4 * a ** 2)) / 2)
    loop = second_order()
    print(f"crossover {loopmodel.crossover(loop) / 1e6:.4f} MHz, closed form {w / 2 / math.pi / 1e6:.4f} MHz")
    assert loopmodel.crossover(loop) == pytest.approx(w / (2 * math.pi), rel=1e-4)
    assert loopmodel.phase_margin(loop) == pytest.approx(math.degrees(math.atan(w * b)), abs=0.05)


def test_delay_takes_its_phase_at_crossover():
    plain = second_order()
    delayed = second_order(delay_s=None)
    f = loopmodel.crossover(plain)
    print(f"half a reference period at {f / 1e6:.3f} MHz")
    assert loopmodel.crossover(delayed) == pytest.approx(f, rel=1e-6)
    lost = 360 * f * 0.5 / 200e6
    assert loopmodel.phase_margin(plain) - loopmodel.phase_margin(delayed) == pytest.approx(lost, abs=1e-3)


def test_shunt_capacitance_adds_the_varactors():
    print("C2 of 0.4 pF plus 1.1 pF of varactor against C2 of 1.5 pF")
    split = second_order(c2_F=0.4e-12, cvar_F=1.1e-12)
    whole = second_order(c2_F=1.5e-12)
    f = np.geomspace(1e5, 1e8, 7)
    assert np.allclose(loopmodel.impedance(split, f), loopmodel.impedance(whole, f))
    assert loopmodel.peaking_db(split) > loopmodel.peaking_db(second_order())


def filter_loop(**changes):
    values = dict(icp_A=ICP, kvco_Hz_per_V=KVCO, n=N, r1_ohm=R1, c1_F=C1, c2_F=0.1e-12, cvar_F=1.4e-12)
    values.update(changes)
    return loopmodel.Loop(**values)


def test_no_series_resistor_gives_the_two_node_filter():
    print("R3 = 0 against R1 + 1/(s C1) beside 1/(s (C2 + Cvar)), bit for bit")
    loop = filter_loop(r3_ohm=0.0)
    f = np.geomspace(1e3, 1e9, 25)
    s = 2j * np.pi * f
    series = R1 + 1 / (s * C1)
    shunt = 1 / (s * (0.1e-12 + 1.4e-12))
    np.testing.assert_array_equal(loopmodel.impedance(loop, f), series * shunt / (series + shunt))
    assert loopmodel.figures(loop) == loopmodel.figures(filter_loop())
    assert loop.r3_pole_Hz == math.inf


def test_series_resistor_against_nodal_analysis():
    print("three-node filter against a 2x2 nodal solve, pump into A, tuning on B")
    r3, c2, cvar = 1e3, 0.1e-12, 1.4e-12
    loop = filter_loop(r3_ohm=r3, c2_F=c2, cvar_F=cvar)
    f = np.array([1e4, 1e6, 4e6, 1e8, 1e9])
    found = loopmodel.impedance(loop, f)
    for frequency, value in zip(f, found):
        s = 2j * np.pi * frequency
        g3 = 1 / r3
        a = np.array([[s * c2 + 1 / (R1 + 1 / (s * C1)) + g3, -g3], [-g3, g3 + s * cvar]])
        v = np.linalg.solve(a, np.array([1.0, 0.0]))
        assert value == pytest.approx(v[1], rel=1e-9)
        assert complex(loopmodel.pump_impedance(loop, frequency)) == pytest.approx(v[0], rel=1e-9)


def test_series_resistor_pole():
    print("v(B)/v(A) is 1/(1 + j) at 1/(2 pi R3 Cvar), 113.7 MHz for 1 kohm and 1.4 pF")
    loop = filter_loop(r3_ohm=1e3, cvar_F=1.4e-12)
    assert loop.r3_pole_Hz == pytest.approx(113.68e6, rel=1e-4)
    ratio = complex(loopmodel.tuning_ratio(loop, loop.r3_pole_Hz))
    assert abs(ratio) == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-45.0, abs=1e-9)

    # check margin against the nodal phase at crossover
    plain = filter_loop(delay_s=0.0)
    resisted = filter_loop(delay_s=0.0, r3_ohm=1e3)
    fc = loopmodel.crossover(resisted)
    s = 2j * np.pi * fc
    a = np.array([[s * 0.1e-12 + 1 / (R1 + 1 / (s * C1)) + 1e-3, -1e-3], [-1e-3, 1e-3 + s * 1.4e-12]])
    tuning = np.linalg.solve(a, np.array([1.0, 0.0]))[1]
    lost = loopmodel.phase_margin(plain) - loopmodel.phase_margin(resisted)
    print(f"crossover {fc / 1e6:.3f} MHz, margin lost {lost:.3f} deg")
    assert loopmodel.phase_margin(resisted) == pytest.approx(90 + math.degrees(np.angle(tuning)), abs=1e-6)
    assert 0.5 < lost < math.degrees(math.atan(fc / loop.r3_pole_Hz))


def test_first_cycle_of_a_small_step():
    print("1 ps step: charge on C2 + Cvar, relaxing into C1 with R1 C C1/(C + C1)")
    loop = filter_loop()
    errors = loopmodel.step_response(loop, error_s=1e-12, cycles=1)
    c = 0.1e-12 + 1.4e-12
    q = ICP * 1e-12
    tau = R1 * c * C1 / (c + C1)
    period = 5e-9
    area = q / (c + C1) * period + (q / c - q / (c + C1)) * tau * (1 - math.exp(-period / tau))
    expected = 1e-12 - period * KVCO / N * area
    print(f"after one cycle {errors[1] * 1e15:.3f} fs, closed form {expected * 1e15:.3f} fs")
    assert errors[1] == pytest.approx(expected, rel=2e-3)
    assert errors[1] < errors[0]


def test_step_settles_with_and_without_the_series_resistor():
    print("250 ps step settles to zero either way; R3 moves it by under 2% of the step")
    lumped = loopmodel.step_response(filter_loop(), cycles=300)
    split = loopmodel.step_response(filter_loop(r3_ohm=1e3), cycles=300)
    tiny = loopmodel.step_response(filter_loop(r3_ohm=1e-3), cycles=300)
    assert abs(lumped[-1]) < 1e-12 and abs(split[-1]) < 1e-12
    assert lumped.min() < 0
    difference = np.max(np.abs(split - lumped)) / 250e-12
    print(f"largest difference {difference:.3%}")
    assert 1e-3 < difference < 0.02
    assert np.max(np.abs(tiny - lumped)) < 1e-15
    print("a negative step mirrors a positive one")
    np.testing.assert_allclose(loopmodel.step_response(filter_loop(r3_ohm=1e3), error_s=-250e-12), -split,
                               atol=1e-18)


def test_garbled_step_raises():
    for error_s, cycles in ((float("nan"), 10), (250e-12, 0), (250e-12, 2.5), ("250p", 10)):
        with pytest.raises(loopmodel.LoopError):
            loopmodel.step_response(filter_loop(), error_s=error_s, cycles=cycles)


def test_gain_scales_bandwidth_the_right_way():
    print("doubling the pump current raises the bandwidth, doubling N lowers it")
    base = loopmodel.bandwidth(second_order())
    assert loopmodel.bandwidth(second_order(icp_A=2 * ICP)) > 1.3 * base
    assert loopmodel.bandwidth(second_order(n=2 * N)) < base / 1.3


def test_worst_bandwidth_in_both_orders():
    print("worst bandwidth is the one nearest an end of 2.5 to 6 MHz")
    low, middle, high = {"bw_hz": 2.6e6}, {"bw_hz": 3.9e6}, {"bw_hz": 5.95e6}
    assert loopmodel.worst_bandwidth([low, middle]) is low
    assert loopmodel.worst_bandwidth([middle, low]) is low
    assert loopmodel.worst_bandwidth([middle, high]) is high
    assert loopmodel.worst_bandwidth([high, middle]) is high
    outside = {"bw_hz": 7e6}
    assert loopmodel.worst_bandwidth([outside, high]) is outside
    assert loopmodel.worst_bandwidth([high, outside]) is outside


def test_worst_peaking_in_both_orders():
    print("worst peaking is the largest")
    small, large = {"peaking_db": 0.4}, {"peaking_db": 1.7}
    assert loopmodel.worst_peaking([small, large]) is large
    assert loopmodel.worst_peaking([large, small]) is large


def test_garbled_parameters_raise():
    print("negative, missing, fractional and not-a-number parameters")
    for change in ({"icp_A": -40e-6}, {"kvco_Hz_per_V": float("nan")}, {"n": 29.5}, {"c1_F": 0},
                   {"cvar_F": -1e-12}, {"delay_s": -1e-9}, {"r1_ohm": "11k"}, {"r3_ohm": -1e3},
                   {"r3_ohm": float("inf")}, {"r3_ohm": "1k"}, {"r3_ohm": None}, {"r3_ohm": True}):
        with pytest.raises(loopmodel.LoopError):
            second_order(**change)
    with pytest.raises(loopmodel.LoopError):
        loopmodel.worst_bandwidth([])
    with pytest.raises(loopmodel.LoopError):
        loopmodel.worst_peaking([{"peaking_db": float("nan")}])
    with pytest.raises(loopmodel.LoopError):
        loopmodel.bandwidth_margin(0.0)
    with pytest.raises(loopmodel.LoopError):
        loopmodel.open_loop(second_order(), [1e6, -1e6])
