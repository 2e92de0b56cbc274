"""Oscillator mode predictions."""

import dataclasses
import math
import numbers

import numpy as np
from scipy import optimize

RINGS_SHORTED = {0: (False, False), 1: (True, False), 2: (True, True)}
SCAN_POINTS = 4000


def _positive(name, value):
    if not (isinstance(value, numbers.Real) and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value!r}")


def _non_negative(name, value):
    if not (isinstance(value, numbers.Real) and value >= 0 and math.isfinite(value)):
        raise ValueError(f"{name} must be a finite number of zero or more, got {value!r}")


def _coupling(name, value):
    if not (isinstance(value, numbers.Real) and abs(value) < 1):
        raise ValueError(f"{name} must lie strictly between -1 and 1, got {value!r}")


def _mode(mode):
    if mode not in RINGS_SHORTED or isinstance(mode, bool):
        raise ValueError(f"mode must be 0, 1 or 2, got {mode!r}")


@dataclasses.dataclass(frozen=True)
class Transformer:
    """Primary, secondary and two floating rings; q = inf makes the coils lossless."""

    l1: float
    l2: float
    la: float
    lb: float
    kp: float
    k12: float = 0.0
    q: float = 10.0
    f_q: float = 6e9

    def __post_init__(self):
        for name in ("l1", "l2", "la", "lb", "q", "f_q"):
            _positive(name, getattr(self, name))
        _coupling("kp", self.kp)
        _coupling("k12", self.k12)
        if np.linalg.eigvalsh(self.inductance).min() <= 0:
            raise ValueError(f"kp = {self.kp} and k12 = {self.k12} give no passive inductance matrix")

    @property
    def inductance(self):
        """Inductance matrix over primary, secondary, ring A and ring B."""
        kp, k12 = self.kp, self.k12
        coupling = np.array([
            [1.0, k12, kp, kp],
            [k12, 1.0, kp, -kp],
            [kp, kp, 1.0, 0.0],
            [kp, -kp, 0.0, 1.0],
        ])
        inductances = np.array([self.l1, self.l2, self.la, self.lb])
        return coupling * np.sqrt(np.outer(inductances, inductances))

    @property
    def resistance(self):
        """Series resistance of each coil, in the order of the inductance matrix."""
        return 2 * math.pi * self.f_q * np.diag(self.inductance) / self.q


@dataclasses.dataclass(frozen=True)
class Root:
    """One solution of det(Ypas + Yact) = 0 at a real frequency."""

    frequency: float
    conductance: float
    ratio: float
    growth: float


def equal_tank(l, c, k):
    """Coupled equal tanks, 1 / (2 pi sqrt(L C (1 +- k))), lower root first."""
    _positive("l", l)
    _positive("c", c)
    _coupling("k", k)
    return tuple(1 / (2 * math.pi * math.sqrt(l * c * (1 + sign * abs(k)))) for sign in (1, -1))


def unequal_tank(l1, c1, l2, c2, k):
    """Roots of (1 - k^2) w^4 - (w1^2 + w2^2) w^2 + w1^2 w2^2 = 0 in Hz, lower first."""
    for name, value in (("l1", l1), ("c1", c1), ("l2", l2), ("c2", c2)):
        _positive(name, value)
    _coupling("k", k)
    w1_squared = 1 / (l1 * c1)
    w2_squared = 1 / (l2 * c2)

    # Solve the quadratic in w^2
    # Analysis and Design of Multi-Port Oscillators for mm-Wave Imaging Systems, eq. 3.10 and 3.11.
    # The lower root comes from the product of the roots, which avoids cancellation at small k.
    total = w1_squared + w2_squared
    sigma = math.sqrt((w1_squared - w2_squared) ** 2 + 4 * k * k * w1_squared * w2_squared)
    high = (total + sigma) / (2 * (1 - k * k))
    low = 2 * w1_squared * w2_squared / (total + sigma)
    return math.sqrt(low) / (2 * math.pi), math.sqrt(high) / (2 * math.pi)


def winding_impedance(transformer, mode, r_on, c_off, s):
    """Impedance of the windings (2x2, stacked over an array s) with each ring closed by its switch.

    A shorted ring is closed through r_on; an open one through c_off in series, and c_off = 0
    leaves it truly open.
    """
    _mode(mode)
    _non_negative("r_on", r_on)
    _non_negative("c_off", c_off)
    s = np.asarray(s, dtype=complex)
    impedance = np.diag(transformer.resistance) + s[..., None, None] * transformer.inductance

    # Collect carrying rings
    rings, loads = [], []
    for index, shorted in enumerate(RINGS_SHORTED[mode]):
        if shorted:
            rings.append(2 + index)
            loads.append(np.full(s.shape, r_on, dtype=complex))
        elif c_off > 0:
            rings.append(2 + index)
            loads.append(1 / (s * c_off))
    if not rings:
        return impedance[..., :2, :2]

    # Reduce the ring ports
    # Analysis and Design of Multi-Port Oscillators for mm-Wave Imaging Systems, eq. 3.14, prints
    # the reflected term with a plus sign; the ring current opposes the winding's, so it subtracts.
    terminations = np.stack(loads, axis=-1)[..., None] * np.eye(len(rings))
    ring_loop = impedance[..., rings, :][..., rings] + terminations
    reflected = impedance[..., :2, rings] @ np.linalg.solve(ring_loop, impedance[..., rings, :2])
    return impedance[..., :2, :2] - reflected


def ring_state(transformer, mode, r_on, c_off, f):
    """Effective (l1, l2, k) of the windings at frequency f, from the reactive part."""
    _positive("f", f)
    omega = 2 * math.pi * f
    inductance = winding_impedance(transformer, mode, r_on, c_off, 1j * omega).imag / omega
    l1, l2 = inductance[0, 0], inductance[1, 1]
    return float(l1), float(l2), float(inductance[0, 1] / math.sqrt(l1 * l2))


def total_admittance(transformer, c1, c2, mode, r_on, c_off, gm_pair, s):
    """Ypas with the gm pair's transadmittance (secondary voltage to primary current) added to Y12."""
    s = np.asarray(s, dtype=complex)
    admittance = np.linalg.inv(winding_impedance(transformer, mode, r_on, c_off, s))
    admittance = admittance + s[..., None, None] * np.diag([c1, c2])
    admittance[..., 0, 1] += gm_pair
    return admittance


def multiport_roots(transformer, c1, c2, mode, r_on, c_off, gm_pair=0.0):
    """Roots of det(Ypas + Yact) = 0 with Yact = [[-G, gm_pair], [0, 0]], lowest frequency first.

    Each root gives the G needed, the swing ratio |V2 / V1| and the growth rate d(Re s)/dG.
    A root where the growth rate is negative is a mode going back into the left half-plane as G
    rises, not a start, and is left out. The scan runs from a fifth of the lower winding
    resonance to five times the higher one.
    """
    _positive("c1", c1)
    _positive("c2", c2)
    if not (isinstance(gm_pair, numbers.Real) and math.isfinite(gm_pair)):
        raise ValueError(f"gm_pair must be a finite number, got {gm_pair!r}")

    # Solve det(Y - G E11) = det(Y) - G Y22 = 0 for G
    def admittance(s):
        return total_admittance(transformer, c1, c2, mode, r_on, c_off, gm_pair, s)

    def determinant(s, g):
        y = admittance(s)
        return np.linalg.det(y) - g * y[..., 1, 1]

    def secondary(omega):
        return admittance(1j * np.asarray(omega))[..., 1, 1].imag

    def balance(omega):
        y = admittance(1j * np.asarray(omega))
        return (np.linalg.det(y) * np.conj(y[..., 1, 1])).imag

    resonances = [1 / math.sqrt(transformer.l1 * c1), 1 / math.sqrt(transformer.l2 * c2)]
    omegas = np.geomspace(min(resonances) / 5, max(resonances) * 5, SCAN_POINTS)

    # Split the grid just either side of each zero of Im(Y22)
    # With weak coupling and no loss a root lies within about k^2 of a zero of Y22, closer than a
    # grid step, and the two sign changes would cancel.
    zeros = _sign_changes(secondary, omegas)
    splits = [zero * factor for zero in zeros for factor in (1 - 1e-9, 1 + 1e-9)]
    omegas = np.sort(np.concatenate([omegas, splits]))

    # Scan Im(det(Y) conj(Y22)), which has the sign of Im(G) without its poles
    roots = []
    for omega in _sign_changes(balance, omegas):
        y = admittance(1j * omega)

        # Skip zeros of Y22, where G would be infinite
        with np.errstate(divide="ignore", invalid="ignore"):
            needed = complex(np.linalg.det(y) / y[1, 1])
        if not (math.isfinite(abs(needed)) and abs(needed.imag) <= 1e-6 * omega * c1):
            continue

        # Take the growth rate from ds/dG = Y22 / (d det / ds)
        step = 1e-6 * omega
        slope = (determinant(1j * omega + step, needed.real)
                 - determinant(1j * omega - step, needed.real)) / (2 * step)
        growth = complex(y[1, 1] / slope).real
        if growth > 0:
            roots.append(Root(omega / (2 * math.pi), needed.real, float(abs(y[1, 0] / y[1, 1])), growth))
    return roots


def _sign_changes(function, grid):
    signs = np.sign(function(grid))
    return [optimize.brentq(function, grid[index], grid[index + 1], xtol=1e-6, rtol=1e-15)
            for index in np.nonzero(signs[:-1] * signs[1:] < 0)[0]]


def which_root(roots):
    """Index of the root that needs the least negative conductance, so starts first."""
    if not roots:
        raise ValueError("no root to choose from")
    return min(range(len(roots)), key=lambda index: roots[index].conductance)
