"""Mode prediction tests."""

import math

import pytest

from boltmodepll.modes import (Root, Transformer, equal_tank, multiport_roots, ring_state,
                               total_admittance, unequal_tank, which_root)

NH = 1e-9
PF = 1e-12
GHZ = 1e9
KP = 0.3

# Plan values: primary at 5.57 GHz in mode 0, secondary tuned 1.3 times above
C1_PLAN = 1 / ((2 * math.pi * 5.57 * GHZ) ** 2 * NH)
C2_PLAN = C1_PLAN / 1.3 ** 2


def resonance(l, c):
    return 1 / (2 * math.pi * math.sqrt(l * c))


def eq_3_10(l1, c1, l2, c2, k):
    sigma = math.sqrt((c1 * l1 - c2 * l2) ** 2 + 4 * c1 * c2 * l1 * l2 * k * k)
    return tuple(math.sqrt((c1 * l1 + c2 * l2 + sign * sigma) / (2 * l1 * l2 * c1 * c2 * (1 - k * k)))
                 / (2 * math.pi) for sign in (-1, 1))


def lossless(l1=NH, l2=NH, la=0.5 * NH, lb=0.5 * NH, k12=0.0):
    return Transformer(l1, l2, la, lb, KP, k12=k12, q=math.inf)


def test_equal_tank_closed_form():
    assert equal_tank(NH, PF, 0.0) == pytest.approx((5.0329 * GHZ, 5.0329 * GHZ), rel=1e-4)
    low, high = equal_tank(NH, PF, 0.2)
    assert low == pytest.approx(1 / (2 * math.pi * math.sqrt(1.2e-21)), rel=1e-12)
    assert high == pytest.approx(1 / (2 * math.pi * math.sqrt(0.8e-21)), rel=1e-12)
    assert equal_tank(NH, PF, -0.2) == pytest.approx((low, high), rel=1e-12)


def test_unequal_tank_reduces_to_equal_tank():
    for k in (0.1, -0.25):
        expected = (resonance(NH, PF) / math.sqrt(1 + abs(k)), resonance(NH, PF) / math.sqrt(1 - abs(k)))
        assert unequal_tank(NH, PF, NH, PF, k) == pytest.approx(expected, rel=1e-12)
        assert unequal_tank(2 * NH, 0.5 * PF, 0.5 * NH, 2 * PF, k) == pytest.approx(expected, rel=1e-12)


def test_unequal_tank_uncoupled_gives_own_frequencies_in_order():
    slow, fast = resonance(NH, PF), resonance(NH, 0.5 * PF)
    assert unequal_tank(NH, PF, NH, 0.5 * PF, 0.0) == pytest.approx((slow, fast), rel=1e-12)
    assert unequal_tank(NH, 0.5 * PF, NH, PF, 0.0) == pytest.approx((slow, fast), rel=1e-12)


def test_unequal_tank_matches_eq_3_10():
    expected = eq_3_10(0.91 * NH, C1_PLAN, 0.91 * NH, C2_PLAN, 0.09 / 0.91)
    found = unequal_tank(0.91 * NH, C1_PLAN, 0.91 * NH, C2_PLAN, -0.09 / 0.91)
    assert found == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx((5.7993 * GHZ, 7.6802 * GHZ), rel=1e-4)


def test_ring_state_physics():
    transformer = lossless(l1=NH, l2=2 * NH, la=0.5 * NH, lb=0.6 * NH)
    kp2 = KP ** 2

    # Rings open
    assert ring_state(transformer, 0, 0.0, 0.0, 6 * GHZ) == pytest.approx((NH, 2 * NH, 0.0), abs=1e-15)

    # Ring A shorted: mutual term -kp^2 sqrt(L1 L2), both couplings of ring A being +kp
    l1, l2, k = ring_state(transformer, 1, 0.0, 0.0, 6 * GHZ)
    assert l1 == pytest.approx(NH * (1 - kp2), rel=1e-12)
    assert l2 == pytest.approx(2 * NH * (1 - kp2), rel=1e-12)
    assert k == pytest.approx(-kp2 / (1 - kp2), rel=1e-12)

    # Both shorted: mutual terms cancel
    l1, l2, k = ring_state(transformer, 2, 0.0, 0.0, 6 * GHZ)
    assert l1 == pytest.approx(NH * (1 - 2 * kp2), rel=1e-12)
    assert l2 == pytest.approx(2 * NH * (1 - 2 * kp2), rel=1e-12)
    assert k == pytest.approx(0.0, abs=1e-12)

    # Direct coupling adds to the ring's mutual term
    _, _, k = ring_state(lossless(k12=0.05), 1, 0.0, 0.0, 6 * GHZ)
    assert k == pytest.approx((0.05 - kp2) / (1 - kp2), rel=1e-12)


def test_open_ring_capacitance_raises_inductance():
    c_off = 1 / ((2 * math.pi * 9 * GHZ) ** 2 * 0.5 * NH)
    l1, l2, k = ring_state(lossless(), 0, 0.0, c_off, 5.5 * GHZ)
    expected = NH * (1 + 2 * KP ** 2 / ((9 / 5.5) ** 2 - 1))
    assert l1 == pytest.approx(expected, rel=1e-9)
    assert l2 == pytest.approx(expected, rel=1e-9)
    assert k == pytest.approx(0.0, abs=1e-12)

    lossy = Transformer(NH, NH, 0.5 * NH, 0.5 * NH, KP)
    ideal = multiport_roots(lossy, C1_PLAN, C2_PLAN, 0, 0.5, 0.0)[0].frequency
    real = multiport_roots(lossy, C1_PLAN, C2_PLAN, 0, 0.5, 0.3 * PF)[0].frequency
    assert 0.95 * ideal < real < 0.995 * ideal


def test_shorting_raises_every_root():
    transformer = lossless()
    ideal = [unequal_tank(l1, C1_PLAN, l2, C2_PLAN, k)
             for l1, l2, k in (ring_state(transformer, mode, 0.0, 0.0, 6 * GHZ) for mode in (0, 1, 2))]
    for lower, higher in zip(ideal, ideal[1:]):
        assert higher[0] > lower[0] and higher[1] > lower[1]

    lossy = Transformer(NH, NH, 0.5 * NH, 0.5 * NH, KP)
    first = [multiport_roots(lossy, C1_PLAN, C2_PLAN, mode, 0.5, 0.3 * PF)[0].frequency
             for mode in (0, 1, 2)]
    assert first[0] < first[1] < first[2]


def test_vanishing_switch_gives_eq_3_10():
    for k12 in (0.0, 0.01, 0.05):
        transformer = lossless(k12=k12)
        for mode in (0, 1, 2):
            l1, l2, k = ring_state(transformer, mode, 0.0, 0.0, 6 * GHZ)
            if k == pytest.approx(0.0, abs=1e-12):
                expected = [resonance(l1, C1_PLAN)]
            else:
                expected = list(eq_3_10(l1, C1_PLAN, l2, C2_PLAN, k))
            for r_on, c_off in ((0.0, 0.0), (1e-9, 1e-21)):
                roots = multiport_roots(transformer, C1_PLAN, C2_PLAN, mode, r_on, c_off)
                assert [root.frequency for root in roots] == pytest.approx(expected, rel=1e-9)
                assert all(abs(root.conductance) < 1e-9 for root in roots)


def test_equal_tanks_give_eq_3_12():
    l1, _, k = ring_state(lossless(), 1, 0.0, 0.0, 6 * GHZ)
    roots = multiport_roots(lossless(), PF, PF, 1, 0.0, 0.0)
    expected = [1 / (2 * math.pi * math.sqrt(l1 * PF * (1 + sign * abs(k)))) for sign in (1, -1)]
    assert [root.frequency for root in roots] == pytest.approx(expected, rel=1e-9)


def test_lossy_primary_conductance_and_growth():
    transformer = Transformer(NH, NH, 0.5 * NH, 0.5 * NH, KP, q=10.0, f_q=6 * GHZ)
    resistance = 2 * math.pi * 6 * GHZ * NH / 10
    root = multiport_roots(transformer, C1_PLAN, C2_PLAN, 0, 0.0, 0.0)[0]
    assert root.frequency == pytest.approx(
        math.sqrt(1 / (NH * C1_PLAN) - (resistance / NH) ** 2) / (2 * math.pi), rel=1e-9)
    assert root.conductance == pytest.approx(resistance * C1_PLAN / NH, rel=1e-9)

    ideal = multiport_roots(lossless(), C1_PLAN, C2_PLAN, 0, 0.0, 0.0)[0]
    assert ideal.growth == pytest.approx(1 / (2 * C1_PLAN), rel=1e-4)


def test_gm_pair_acts_only_through_coupling():
    transformer = Transformer(NH, NH, 0.5 * NH, 0.5 * NH, KP)
    plain = multiport_roots(transformer, C1_PLAN, C2_PLAN, 2, 0.5, 0.3 * PF)[0]
    pulled = multiport_roots(transformer, C1_PLAN, C2_PLAN, 2, 0.5, 0.3 * PF, gm_pair=1e-3)[0]
    assert pulled.frequency == pytest.approx(plain.frequency, rel=1e-9)
    assert pulled.conductance == pytest.approx(plain.conductance, rel=1e-9)


def test_gm_pair_known_answer():
    # Lossless, ring A shorted: L = L1 (1 - kp^2), M = -kp^2 L1
    inductance = NH * (1 - KP ** 2)
    mutual = -KP ** 2 * NH
    inverse_self = inductance / (inductance ** 2 - mutual ** 2)
    inverse_mutual = -mutual / (inductance ** 2 - mutual ** 2)
    plain = multiport_roots(lossless(), C1_PLAN, C2_PLAN, 1, 0.0, 0.0)
    for gm_pair in (2e-3, -2e-3):
        pulled = multiport_roots(lossless(), C1_PLAN, C2_PLAN, 1, 0.0, 0.0, gm_pair=gm_pair)
        for before, after in zip(plain, pulled):
            omega = 2 * math.pi * after.frequency
            swing = -inverse_mutual / (inverse_self - omega ** 2 * C2_PLAN)
            assert after.frequency == pytest.approx(before.frequency, rel=1e-9)
            assert after.ratio == pytest.approx(abs(swing), rel=1e-6)
            assert after.conductance == pytest.approx(gm_pair * swing, rel=1e-6)


def test_roots_leaving_the_right_half_plane_are_dropped():
    transformer = Transformer(NH, 1.5 * NH, 0.5 * NH, 0.5 * NH, 0.36, k12=0.33, q=30.0)
    roots = multiport_roots(transformer, 0.8 * PF, 0.6 * PF, 0, 0.5, 0.3 * PF)
    assert len(roots) == 2

    # Track each natural frequency at G slightly above the root by Newton steps on det = 0
    def determinant(s, g):
        y = total_admittance(transformer, 0.8 * PF, 0.6 * PF, 0, 0.5, 0.3 * PF, 0.0, s)
        return y[0, 0] * y[1, 1] - y[0, 1] * y[1, 0] - g * y[1, 1]

    for root in roots:
        s = 2j * math.pi * root.frequency
        g = root.conductance + 1e-4
        for _ in range(30):
            step = 1e-7 * abs(s)
            s -= determinant(s, g) * 2 * step / (determinant(s + step, g) - determinant(s - step, g))
        assert s.real == pytest.approx(root.growth * 1e-4, rel=0.02)
        assert s.real > 0


def test_plan_values_give_three_primary_modes():
    ring_a = eq_3_10(0.91 * NH, C1_PLAN, 0.91 * NH, C2_PLAN, 0.09 / 0.91)[0]
    hand = [5.57 * GHZ, ring_a, 5.57 * GHZ / math.sqrt(0.82)]
    assert hand == pytest.approx([5.57 * GHZ, 5.815 * GHZ, 6.22 * GHZ], rel=0.015)

    ideal = [multiport_roots(lossless(), C1_PLAN, C2_PLAN, mode, 0.0, 0.0) for mode in (0, 1, 2)]
    assert [roots[0].frequency for roots in ideal] == pytest.approx(hand, rel=1e-9)
    assert ideal[1][0].ratio < 1 < ideal[1][1].ratio

    lossy = Transformer(NH, NH, 0.5 * NH, 0.5 * NH, KP)
    for mode in (0, 1, 2):
        roots = multiport_roots(lossy, C1_PLAN, C2_PLAN, mode, 0.5, 0.3 * PF)
        start = roots[which_root(roots)]
        print(f"mode {mode}: {start.frequency / GHZ:.3f} GHz, G {start.conductance * 1e3:.2f} mS")
        assert start is roots[0]
        assert start.ratio < 1
        assert start.frequency == pytest.approx(hand[mode], rel=0.03)
        assert 1e-3 < start.conductance < 10e-3


def test_which_root_takes_least_conductance():
    weak = Root(5.6 * GHZ, 3e-3, 0.2, 6e11)
    strong = Root(7.6 * GHZ, 9e-3, 7.0, 2e10)
    assert which_root([weak, strong]) == 0
    assert which_root([strong, weak]) == 1


@pytest.mark.parametrize("call", [
    pytest.param(lambda: Transformer(-NH, NH, 0.5 * NH, 0.5 * NH, KP), id="negative l1"),
    pytest.param(lambda: Transformer(NH, NH, 0.0, 0.5 * NH, KP), id="zero la"),
    pytest.param(lambda: Transformer(NH, NH, 0.5 * NH, 0.5 * NH, 1.0), id="kp of one"),
    pytest.param(lambda: Transformer(NH, NH, 0.5 * NH, 0.5 * NH, 0.8), id="not passive"),
    pytest.param(lambda: Transformer(NH, NH, 0.5 * NH, 0.5 * NH, KP, k12=-1.2), id="k12 below -1"),
    pytest.param(lambda: equal_tank(NH, 0.0, 0.1), id="zero c"),
    pytest.param(lambda: equal_tank(NH, PF, 1.0), id="k of one"),
    pytest.param(lambda: unequal_tank(NH, PF, -NH, PF, 0.1), id="negative l2"),
    pytest.param(lambda: unequal_tank(NH, PF, NH, PF, -1.0), id="k of minus one"),
    pytest.param(lambda: unequal_tank(NH, PF, NH, PF, "0.1"), id="k as text"),
    pytest.param(lambda: ring_state(lossless(), 3, 0.0, 0.0, 6 * GHZ), id="mode 3"),
    pytest.param(lambda: ring_state(lossless(), 1, -1.0, 0.0, 6 * GHZ), id="negative r_on"),
    pytest.param(lambda: ring_state(lossless(), 1, 0.0, 0.0, 0.0), id="zero frequency"),
    pytest.param(lambda: multiport_roots(lossless(), PF, PF, 3, 0.0, 0.0), id="roots in mode 3"),
    pytest.param(lambda: multiport_roots(lossless(), PF, 0.0, 1, 0.0, 0.0), id="zero c2"),
    pytest.param(lambda: multiport_roots(lossless(), PF, PF, 1, 0.0, -PF), id="negative c_off"),
    pytest.param(lambda: multiport_roots(lossless(), PF, PF, 1, 0.0, 0.0, gm_pair=math.nan),
                 id="gm_pair nan"),
    pytest.param(lambda: which_root([]), id="no roots"),
])
def test_bad_inputs_raise(call):
    with pytest.raises(ValueError):
        call()
