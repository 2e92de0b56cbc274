"""Pump and detector measurements shared by the benches."""

import pathlib
import re

import numpy as np

from boltmodepll import phase, spice, waves

PERIOD = 5e-9
EDGE = 50e-12
WINDOW_LOW = 0.25
WINDOW_HEADROOM = 0.30

INPUTS = """* reference and feedback through identical paths, each loaded by a div2_tspc clock input
vref_src ref_src 0 {ref_source}
rref ref_src ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
xload_ref1 nc_ref1 ref vdd 0 sg13g2_inv_1
xload_ref2 nc_ref2 ref vdd 0 sg13g2_inv_1
vfb_src fb_src 0 {fb_source}
rfb fb_src fb_in 50
xfbbuf fb_in fb vdd 0 refbuf
xload_fb1 nc_fb1 fb vdd 0 sg13g2_inv_1
xload_fb2 nc_fb2 fb vdd 0 sg13g2_inv_1

xpfd ref fb hold up upb dn dnb vdd 0 pfd
* lock detector on up, dn and ref, as in the PLL
xlockdet up dn ref phase_ok vdd 0 lockdet
xload_phase_ok nc_phase_ok phase_ok vdd 0 sg13g2_inv_1
"""

LOOP = INPUTS + """
xcp up upb dn dnb code3 code2 code1 code0 preset vmid iref vctrl vdd 0 cp
xlpf vctrl 0 lpf
"""


COMMON = """{includes}
.global sub!
vsub sub! 0 0
vsupply vdd 0 {{vdd}}

* bias, enabled by a kit inverter
vlogic_en logic_en 0 0
xinv_en en logic_en vdd 0 sg13g2_inv_1
xbias en ib_xc ib_gm ib_buf ib_cml iref vmid vdd 0 bias

* receiving diodes of the other blocks on the bias outputs
xd_xc ib_xc ib_xc 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xd_gm ib_gm ib_gm 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xd_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xd_cml ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* control bits from kit inverters; each logic_* source is the inverse of its bit
{controls}
"""


def window_points(vdd):
    """Bottom, middle and top of the control window."""
    top = round(vdd - WINDOW_HEADROOM, 4)
    return WINDOW_LOW, round((WINDOW_LOW + top) / 2, 4), top


def control_lines(levels, vdd):
    """Kit inverters for each control bit; levels maps a bit to 0, 1 or a pwl of the inverter input."""
    lines = []
    for name, level in levels.items():
        if isinstance(level, str):
            source = f"pwl({level})"
        else:
            source = f"{0.0 if level else vdd}"
        lines.append(f"vlogic_{name} logic_{name} 0 {source}")
        lines.append(f"xinv_{name} {name} logic_{name} vdd 0 sg13g2_inv_1")
    return "\n".join(lines)


def code_levels(code, **others):
    levels = {f"code{bit}": (code >> bit) & 1 for bit in (3, 2, 1, 0)}
    levels.update(others)
    return levels


def clock_pwl(edges, vdd, stop=None):
    """Piecewise-linear clock with EDGE-long ramps starting at each rise and fall time."""
    low, high = 0.0, vdd
    points = [(0.0, low)]
    level = low
    for time, rising in edges:
        target = high if rising else low
        points.append((time, level))
        points.append((time + EDGE, target))
        level = target
    if stop is not None:
        points.append((stop, level))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def clock_edges(first, offsets):
    """Rise and fall times of a 50% clock whose rising edge in cycle k is shifted by offsets[k]."""
    edges = []
    for k, shift in enumerate(offsets):
        rise = first + k * PERIOD + shift
        edges.append((rise, True))
        edges.append((rise + PERIOD / 2, False))
    return edges


def mismatch_pct(up, down):
    """Up/down mismatch in percent of their mean at each point; positive when up is larger."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise waves.WaveformError("up and down currents must be equal, non-empty arrays")
    if np.any(up <= 0) or np.any(down <= 0):
        raise waves.WaveformError("a pump current is not positive")
    return 200.0 * (up - down) / (up + down)


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise waves.WaveformError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise waves.WaveformError("time and value must be equal series of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise waves.WaveformError("a time or value is not finite")
    if np.any(np.diff(time) < 0):
        raise waves.WaveformError("time runs backwards")
    return time, value


def charge_per_cycle(time, current, start, cycles, period=PERIOD):
    """Charge of current over `cycles` whole periods from start, divided by the number of cycles."""
    time, current = series(time, current)
    if cycles != int(cycles) or cycles < 1:
        raise waves.WaveformError(f"{cycles} cycles: need a whole number of one or more")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise waves.WaveformError(f"the record ({time[0]:.4e} to {time[-1]:.4e} s) does not cover "
                                  f"{start:.4e} to {stop:.4e} s")

    # integrate with the ends interpolated
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.trapezoid(i, t)) / int(cycles)


def zero_crossing(x, y):
    """Fit a line to y against x; return the x at which it crosses zero, its slope and its value at x = 0."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or np.unique(x).size < 2:
        raise waves.WaveformError("a line needs two or more points at different x")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise waves.WaveformError("a point of the fit is not finite")
    slope, intercept = np.polyfit(x, y, 1)
    span = abs(slope) * np.ptp(x)
    if not span > 1e-9 * np.max(np.abs(y)):
        raise waves.WaveformError("the fitted line is flat and crosses zero nowhere")
    return float(-intercept / slope), float(slope), float(intercept)


def group_skew(time, ref, fb, level, start, stop):
    """Mean of fb minus ref rising edge times for the reference edges within [start, stop)."""
    ref_rises = waves.crossings(time, ref, level, "rise")
    fb_rises = waves.crossings(time, fb, level, "rise")
    ref_rises = ref_rises[(ref_rises >= start) & (ref_rises < stop)]
    if ref_rises.size < 2 or fb_rises.size < 1:
        raise waves.WaveformError(f"{ref_rises.size} reference and {fb_rises.size} feedback edges "
                                  f"from {start:.4e} to {stop:.4e} s")
    try:
        paired, skew = phase.error_series(ref_rises, fb_rises)
    except phase.PhaseError as error:
        raise waves.WaveformError(str(error))
    if paired.size != ref_rises.size:
        raise waves.WaveformError(f"{ref_rises.size - paired.size} reference edges have no feedback edge")
    return float(np.mean(skew))


def parse_points(log, count):
    """Values printed after each 'point' marker of the DC deck, in order."""
    values = []
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == "point":
            match = None
            for following in lines[index + 1:index + 4]:
                match = re.match(r"\s*i\(vctrl\)\s*=\s*(\S+)", following)
                if match:
                    break
            if not match:
                raise spice.SimulationError("a DC point printed no vctrl current")
            try:
                value = float(match.group(1))
            except ValueError:
                raise spice.SimulationError(f"a DC point printed {match.group(1)!r}")
            if not np.isfinite(value):
                raise spice.SimulationError("a DC point printed a current that is not finite")
            values.append(value)
    if len(values) != count:
        raise spice.SimulationError(f"{len(values)} DC points read, {count} expected")
    return values


def series_rppd(netlist):
    """The rppd that joins vco_core's vctrl port to its varactors, as 'rppd w=... l=...'."""
    inside, found = False, []
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "vco_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][:1].upper() == "X" and "rppd" in words and "vctrl" in words[1:3]:
            found.append(words[words.index("rppd"):])
    if len(found) != 1:
        raise spice.SimulationError(f"{len(found)} rppd on vctrl inside vco_core in {netlist}, one expected")
    return " ".join(found[0])


def check_bias(log):
    """Fail unless the bias block came up with iref near vmid / R_ref."""
    vmid = re.search(r"^v\(vmid\)\s*=\s*(\S+)", log, re.M)
    iref = re.search(r"^i\(vm_iref\)\s*=\s*(\S+)", log, re.M)
    if not vmid or not iref:
        raise spice.SimulationError("the bias point was not printed")
    vmid, iref = float(vmid.group(1)), float(iref.group(1))
    print(f"  bias: vmid {vmid:.4f} V, iref {iref * 1e6:.2f} uA", flush=True)
    if not 10e-6 < iref < 40e-6:
        raise spice.SimulationError(f"iref is {iref * 1e6:.2f} uA, the bias did not start")
