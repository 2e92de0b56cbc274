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

    delay_s is the detector's sampling delay; None takes half a reference period.
    """
    icp_A: float
    kvco_Hz_per_V: float
    n: int
    r1_ohm: float
    c1_F: float
    c2_F: float
    cvar_F: float = 0.0
    ref_Hz: float = 200e6
    delay_s: float = None

    def __post_init__(self):
        for name in ("icp_A", "kvco_Hz_per_V", "r1_ohm", "c1_F", "c2_F", "ref_Hz"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise LoopError(f"{name} = {value!r}: must be a positive number")
        if not isinstance(self.cvar_F, (int, float)) or not math.isfinite(self.cvar_F) or self.cvar_F < 0:
            raise LoopError(f"cvar_F = {self.cvar_F!r}: must be a number of zero or more")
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
        """Every capacitance from vctrl to ground outside the series branch."""
        return self.c2_F + self.cvar_F


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise LoopError("frequencies must be positive and finite")
    return f


def impedance(loop, f):
    """Filter impedance: R1 + 1/(s C1) in parallel with 1/(s (C2 + Cvar))."""
    s = 2j * np.pi * _frequencies(f)
    series = loop.r1_ohm + 1 / (s * loop.c1_F)
    shunt = 1 / (s * loop.shunt_F)
    return series * shunt / (series + shunt)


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
    -90 from the oscillator, the delay) so that it never wraps.
    """
    f = crossover(loop)
    angle_z = math.degrees(float(np.angle(impedance(loop, f))))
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
