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
                   {"cvar_F": -1e-12}, {"delay_s": -1e-9}, {"r1_ohm": "11k"}):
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
