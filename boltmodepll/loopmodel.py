"""Linear loop model."""

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar


class LoopError(ValueError):
    pass


# Closed-loop bandwidth row
BANDWIDTH_MIN = 2.5e6
BANDWIDTH_MAX = 6e6

GRID_LOW = 1e3
GRID_POINTS = 2000


@dataclasses.dataclass(frozen=True)
class Loop:
    """Charge pump, filter, oscillator and divider of one operating point, in SI units.

    c2_F sits on the pump node. cvar_F is everything behind the oscillator's series resistor
    r3_ohm, and the oscillator tunes on the far side of it. delay_s is the detector's
    sampling delay; None takes half a reference period.
    """
    icp_A: float
    kvco_Hz_per_V: float
    n: int
    r1_ohm: float
    c1_F: float
    c2_F: float
    cvar_F: float = 0.0
    r3_ohm: float = 0.0
    ref_Hz: float = 200e6
    delay_s: float = None

    def __post_init__(self):
        for name in ("icp_A", "kvco_Hz_per_V", "r1_ohm", "c1_F", "c2_F", "ref_Hz"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise LoopError(f"{name} = {value!r}: must be a positive number")
        for name in ("cvar_F", "r3_ohm"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
                raise LoopError(f"{name} = {value!r}: must be a number of zero or more")
        if not isinstance(self.n, int) or isinstance(self.n, bool) or self.n < 1:
            raise LoopError(f"n = {self.n!r}: must be a whole number of one or more")
        if self.delay_s is not None and (not isinstance(self.delay_s, (int, float))
                                         or not math.isfinite(self.delay_s) or self.delay_s < 0):
            raise LoopError(f"delay_s = {self.delay_s!r}: must be a number of zero or more")

    @property
    def delay(self):
        return 0.5 / self.ref_Hz if self.delay_s is None else float(self.delay_s)

    @property
    def shunt_F(self):
        """Every capacitance to ground outside the R1-C1 branch, on either side of R3."""
        return self.c2_F + self.cvar_F

    @property
    def r3_pole_Hz(self):
        """Pole of R3 with the capacitance behind it; infinite without R3."""
        product = self.r3_ohm * self.cvar_F
        return math.inf if product == 0 else 1 / (2 * math.pi * product)


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise LoopError("frequencies must be positive and finite")
    return f


def pump_impedance(loop, f):
    """Impedance at the pump node: R1 + 1/(s C1) beside C2 and beside R3 in series with Cvar."""
    s = 2j * np.pi * _frequencies(f)
    series = loop.r1_ohm + 1 / (s * loop.c1_F)

    # Write the R3 branch as a capacitance, so that R3 = 0 gives C2 + Cvar exactly
    behind = loop.cvar_F / (1 + s * loop.r3_ohm * loop.cvar_F)
    shunt = 1 / (s * (loop.c2_F + behind))
    return series * shunt / (series + shunt)


def tuning_ratio(loop, f):
    """Tuning voltage over pump-node voltage, the pole of R3 with Cvar."""
    s = 2j * np.pi * _frequencies(f)
    return 1 / (1 + s * loop.r3_ohm * loop.cvar_F)


def impedance(loop, f):
    """Tuning voltage over pump current, the pump-node impedance through R3's pole."""
    return pump_impedance(loop, f) * tuning_ratio(loop, f)


def open_loop(loop, f):
    """Icp/(2 pi) Z(s) 2 pi Kvco / s / N exp(-s T/2)."""
    s = 2j * np.pi * _frequencies(f)
    pump = loop.icp_A / (2 * np.pi)
    oscillator = 2 * np.pi * loop.kvco_Hz_per_V / s
    return pump * impedance(loop, f) * oscillator / loop.n * np.exp(-s * loop.delay)


def closed_loop(loop, f):
    """Output phase over reference phase, N G / (1 + G)."""
    g = open_loop(loop, f)
    return loop.n * g / (1 + g)


def _relative_db(loop, f):
    return 20 * np.log10(np.abs(closed_loop(loop, f)) / loop.n)


def _grid(loop):
    return np.geomspace(GRID_LOW, loop.ref_Hz / 2, GRID_POINTS)


def bandwidth(loop):
    """Closed-loop -3 dB frequency in Hz, the first fall below -3 dB from DC."""
    grid = _grid(loop)
    level = 20 * np.log10(1 / math.sqrt(2))
    below = np.nonzero(_relative_db(loop, grid) < level)[0]
    if below.size == 0:
        raise LoopError(f"the closed loop stays above -3 dB up to {grid[-1] / 1e6:.0f} MHz")
    first = below[0]
    if first == 0:
        raise LoopError(f"the closed loop is below -3 dB at {grid[0]:.0f} Hz")
    return float(brentq(lambda f: _relative_db(loop, f) - level, grid[first - 1], grid[first], xtol=1e-3))


def peaking_db(loop):
    """Largest closed-loop gain over its DC value, in dB."""
    grid = _grid(loop)
    values = _relative_db(loop, grid)
    top = int(np.argmax(values))
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)]
    found = minimize_scalar(lambda x: -_relative_db(loop, math.exp(x)), bounds=(math.log(low), math.log(high)),
                            method="bounded", options={"xatol": 1e-9})
    return float(max(values[top], -found.fun, 0.0))


def crossover(loop):
    """Frequency in Hz at which the open-loop gain falls through one."""
    grid = _grid(loop)
    magnitude = np.log(np.abs(open_loop(loop, grid)))
    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("the open-loop gain does not cross one inside the model's frequency range")
    first = below[0]
    return float(brentq(lambda f: np.log(np.abs(open_loop(loop, f))), grid[first - 1], grid[first], xtol=1e-3))


def phase_margin(loop):
    """180 degrees plus the open-loop phase at crossover.

    The phase is summed from its parts (-90 from the pump's integration, the filter's angle,
    R3's pole, -90 from the oscillator, the delay) so that it never wraps.
    """
    f = crossover(loop)
    angle_z = math.degrees(float(np.angle(pump_impedance(loop, f))) + float(np.angle(tuning_ratio(loop, f))))
    delay = math.degrees(2 * math.pi * f * loop.delay)
    return 90.0 + angle_z - delay


def bandwidth_margin(bw_hz, low=BANDWIDTH_MIN, high=BANDWIDTH_MAX):
    """Distance of a bandwidth from the nearer end of its window, as a log ratio; negative outside."""
    if not math.isfinite(bw_hz) or bw_hz <= 0:
        raise LoopError(f"bandwidth {bw_hz!r} is not a positive number")
    return min(math.log(bw_hz / low), math.log(high / bw_hz))


def worst_bandwidth(cases, low=BANDWIDTH_MIN, high=BANDWIDTH_MAX):
    """The case whose bandwidth lies nearest an end of the window (or furthest outside it).

    cases is a list of dicts, each with a "bw_hz" entry.
    """
    if not cases:
        raise LoopError("no cases to pick the worst bandwidth from")
    return min(cases, key=lambda case: bandwidth_margin(case["bw_hz"], low, high))


def worst_peaking(cases):
    """The case with the largest peaking; cases carry a "peaking_db" entry."""
    if not cases:
        raise LoopError("no cases to pick the worst peaking from")
    for case in cases:
        if not math.isfinite(case["peaking_db"]):
            raise LoopError(f"peaking {case['peaking_db']!r} is not finite")
    return max(cases, key=lambda case: case["peaking_db"])


def figures(loop):
    """Bandwidth, peaking, crossover and phase margin of one operating point."""
    return {"bw_hz": bandwidth(loop), "peaking_db": peaking_db(loop), "crossover_hz": crossover(loop),
            "phase_margin_deg": phase_margin(loop)}


def _filter_modes(loop):
    """Eigenvalues of the node equations, the pump's drive of each mode and its share of the tuning node.

    The nodes are the pump node and C1's, and with R3 the tuning node behind it.
    """
    r1, c1, c2, cvar, r3 = loop.r1_ohm, loop.c1_F, loop.c2_F, loop.cvar_F, loop.r3_ohm
    if r3 == 0 or cvar == 0:
        c = c2 + cvar
        a = np.array([[-1 / (r1 * c), 1 / (r1 * c)], [1 / (r1 * c1), -1 / (r1 * c1)]])
        drive, tuning = np.array([1 / c, 0]), np.array([1.0, 0])
    else:
        a = np.array([[-(1 / r1 + 1 / r3) / c2, 1 / (r1 * c2), 1 / (r3 * c2)],
                      [1 / (r1 * c1), -1 / (r1 * c1), 0],
                      [1 / (r3 * cvar), 0, -1 / (r3 * cvar)]])
        drive, tuning = np.array([1 / c2, 0, 0]), np.array([0, 0, 1.0])
    values, vectors = np.linalg.eig(a)
    if np.max(np.abs(np.imag(values))) > 0:
        raise LoopError("the filter's node equations have complex eigenvalues")
    return np.real(values), np.real(np.linalg.solve(vectors, drive)), np.real(tuning @ vectors)


def _phi(x):
    """(e^x - 1)/x and (e^x - 1 - x)/x^2, with their series near zero."""
    x = np.asarray(x, dtype=float)
    small = np.abs(x) < 1e-4
    safe = np.where(small, 1.0, x)
    first = np.where(small, 1 + x / 2 + x * x / 6, np.expm1(safe) / safe)
    second = np.where(small, 0.5 + x / 6 + x * x / 24, (np.expm1(safe) - safe) / (safe * safe))
    return first, second


def step_response(loop, error_s=250e-12, cycles=300):
    """Phase error (fb minus ref) at each reference edge after a step, the pump's pulses in full.

    The fb edge moves by Kvco/N times the tuning node's integral over each period, to first order.
    """
    if (not isinstance(error_s, (int, float)) or not math.isfinite(error_s) or not isinstance(cycles, int)
            or isinstance(cycles, bool) or cycles < 1):
        raise LoopError(f"step {error_s!r} over {cycles!r} cycles")
    values, drive, share = _filter_modes(loop)
    period = 1 / loop.ref_Hz

    def advance(modes, current, dt):
        """Modal state after dt at a constant current, and the tuning node's integral over dt."""
        first, second = _phi(values * dt)
        integral = modes * dt * first + drive * current * dt * dt * second
        modes = np.exp(values * dt) * modes + drive * current * dt * first
        return modes, float(np.dot(share, integral))

    # solve the filter over the pulse, then over the rest of the period
    modes = np.zeros(values.size)
    error = float(error_s)
    errors = [error]
    for _ in range(cycles):
        width = min(abs(error), period)
        modes, pulse = advance(modes, loop.icp_A * math.copysign(1.0, error), width)
        modes, rest = advance(modes, 0.0, period - width)
        error -= period * loop.kvco_Hz_per_V / loop.n * (pulse + rest)
        errors.append(error)
    return np.array(errors)
