"""Noise budget from device noise."""

import concurrent.futures
import json
import math
import os
import resource

import numpy as np

from boltmodepll import fit as blockfit
from boltmodepll import loopmodel, pump, spice, waves

BOLTZMANN = 1.380649e-23
BAND = (10e3, 100e6)
GRID_POINTS = 400
TERMS = ("vco", "pump", "resistor", "detdiv", "bias")

# charge kicks of the impulse sensitivity run
KICK_CHARGE = 4e-15
KICK_RAMP = 3e-12
KICKS = 20
DOUBLED = (3, 9, 16)
EMPTY_AFTER = (6, 13)
SPACING = 1.6e-9
SETTLE = 2.5e-9
LEAD = 0.1e-9
SKIP = 0.9e-9
STEPS_PER_CYCLE = 100
SEED = 29
HARMONICS = 4
LINEARITY_TOLERANCE = 0.15
FLOOR_TOLERANCE = 0.15

# tail current step at the end of the kicked run
PUSH_CURRENT = 2e-6
PUSH_SETTLE = 1.5e-9
PUSH_MEASURE = 2.0e-9

# bias points across the cycle
BIAS_POINTS = 8
PHASE_GRID = 720

# devices that carry the oscillator's tail current; their noise is counted through the tail's pushing
TAIL_DEVICES = ("xcore.xmtail", "xcore.xmdxc", "xcore.xmtgm", "xcore.xmdgm", "xcore.xmoffxc", "xcore.xmoffgm")

# gate-equivalent stages on each reference cycle's edges: ref path (refbuf, pfd) and fb path
# (div23_cml, cml2cmos, two TSPC cells, refbuf, pfd)
REF_STAGES = 4
FB_STAGES = 10


class BudgetError(RuntimeError):
    pass


def _finite(name, value, positive=False):
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise BudgetError(f"{name} is not finite: {value!r}")
    if positive and np.any(array < 0):
        raise BudgetError(f"{name} is negative: {value!r}")
    return array


# ngspice raw files

def read_raw(path):
    """Names and real values of an ASCII raw file: {name: array over its points}."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}")
    count = points = None
    names = []
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [entry.split()[1] for entry in lines[index + 1:index + 1 + count]]
        elif line.startswith("Values:"):
            words = [text.split()[-1].split(",")[0] for text in lines[index + 1:] if text.strip()]
            break
    else:
        raise BudgetError(f"{path} holds no values")
    if not names or count is None or points is None or len(words) != count * points:
        raise BudgetError(f"{path} is garbled: {len(words)} values for {count} vectors of {points} points")
    try:
        values = np.array([float(word) for word in words]).reshape(points, count)
    except ValueError as error:
        raise BudgetError(f"{path} is garbled: {error}")
    return {name: values[:, column] for column, name in enumerate(names)}


def device_densities(raw):
    """Per-device output noise powers (unit^2/Hz) and each MOS device's flicker part.

    ngspice lists every device's total as onoise_<device> and each of its generators as
    onoise_<device>_<generator>; a name is a total when no shorter listed name plus '_' starts it.
    """
    names = [name for name in raw if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals, flicker = {}, {}
    for name in names:
        cuts = [i for i, c in enumerate(name) if c == "_" and i > len("onoise_")]
        parent = next((name[:i] for i in cuts if name[:i] in known), None)
        if parent is None:
            totals[name[len("onoise_"):]] = raw[name] ** 2
        elif name.endswith("_flicker"):
            device = parent[len("onoise_"):]
            flicker[device] = flicker.get(device, 0) + raw[name] ** 2
    if not totals:
        raise BudgetError("the noise output lists no device")
    for device, value in list(totals.items()) + list(flicker.items()):
        _finite(f"noise of {device}", value, positive=True)
    return totals, flicker


def instance(device):
    """Instance path of a device entry such as 'n.xcore.xmtail.nsg13_lv_nmos' or 'r.xcoil.r1a'."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1 and parts[-1].startswith("n"):
        parts = parts[:-1]
    return ".".join(parts)


# impulse sensitivity function

def kick_schedule(period, crossings=None):
    """Windows of the kicked run: dicts of start, stop, kick time, kind (single, double or empty),
    charge and the single kick it repeats.

    The single kicks take KICKS evenly spaced phases in a fixed shuffled order, and a doubled kick
    repeats its single's phase in the next window. With the kick-free run's rising crossings the
    kicks are timed on them, so every phase is exact; without, on the nominal period.
    """
    order = np.random.default_rng(SEED).permutation(KICKS)
    windows = []
    for k in range(KICKS):
        windows.append(("single", KICK_CHARGE, k))
        if k in DOUBLED:
            windows.append(("double", 2 * KICK_CHARGE, k))
        if k in EMPTY_AFTER:
            windows.append(("empty", 0.0, None))
    length = round(SPACING / period) * period
    schedule = []
    for index, (kind, charge, single) in enumerate(windows):
        start = SETTLE + index * length
        time = start + LEAD
        if single is not None:
            phase = (order[single] + 0.5) / KICKS
            if crossings is None:
                time += ((phase - (start + LEAD) / period) % 1.0) * period
            else:
                later = np.nonzero(crossings >= start + LEAD)[0]
                if later.size < 2:
                    raise BudgetError("the kick-free run ends before the kicks")
                first, second = crossings[later[0]], crossings[later[0] + 1]
                time = first + phase * (second - first) - KICK_RAMP
        schedule.append(dict(start=start, stop=start + length + LEAD, time=time, kind=kind, charge=charge,
                             single=single))
    return schedule


def kick_pwl(schedule):
    points = ["0 0"]
    for entry in schedule:
        if entry["kind"] == "empty":
            continue
        peak = entry["charge"] / KICK_RAMP
        t = entry["time"]
        points += [f"{t:.6e} 0", f"{t + KICK_RAMP:.6e} {peak:.6e}", f"{t + 2 * KICK_RAMP:.6e} 0"]
    return " ".join(points)


ISF_TRAN = """
* control voltage through the oscillator bench's stand-in for the loop filter
vcontrol control 0 {vctrl:.4f}
xrcontrol control vctrl sub! rppd w=0.5e-6 l=20e-6 m=1 b=0

xvco p1p p1n vctrl ring_a ring_b ib_xc ib_gm en vdd 0 vco

* charge kicks across the primary and a step into the tail's bias, both current sources
ikick p1n p1p pwl({kicks})
ipush 0 ib_xc pwl(0 0 {push:.6e} 0 {push_end:.6e} {push_current:.6e})

.ic v(p1p)={{vdd+0.3}} v(p1n)={{vdd-0.3}}
.options method=trap
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
run
wrdata {data} v(p1p) v(p1n) v(xvco.p2p) v(xvco.p2n)
.endc
.end
"""


def isf_deck(ctx, name, mode, vctrl, schedule, period, kicked):
    vco = blockfit.bench_module("vco")
    loads, _ = vco.load_lines(vco.netlist_cells(ctx.netlist))
    ring_a, ring_b = blockfit.RINGS[mode]
    deck = vco.HEADER.format(name=name, includes=ctx.include_lines("transformer.spice", "vco.spice"),
                             ring_a_in=f"{{vdd*{1 - ring_a}}}", ring_b_in=f"{{vdd*{1 - ring_b}}}", loads=loads)
    push = schedule[-1]["stop"]
    kicks = kick_pwl(schedule) if kicked else "0 0 1e-9 0"
    deck += ISF_TRAN.format(vctrl=vctrl, kicks=kicks, push=push,
                            push_end=push + 10e-12, push_current=PUSH_CURRENT if kicked else 0.0,
                            step=period / STEPS_PER_CYCLE, stop=push + PUSH_SETTLE + PUSH_MEASURE + period,
                            data=f"{name}.dat")
    return deck, push


def matched_crossings(kicked, reference, period):
    """Rising zero crossings of both runs, paired by count; the kicks must move none by a quarter period."""
    count = min(kicked.size, reference.size)
    if count < 20:
        raise BudgetError(f"only {count} crossings in the impulse sensitivity runs")
    a, b = kicked[:count], reference[:count]
    if np.max(np.abs(a - b)) > period / 4:
        raise BudgetError("the kicks moved a crossing by more than a quarter period")
    return a, b


def phase_offsets(kicked, reference):
    """Phase of the kicked run ahead of the reference at each reference crossing (rad)."""
    local = np.gradient(reference)
    return -2 * np.pi * (kicked - reference) / local


def window_mean(times, offsets, start, stop):
    chosen = (times >= start) & (times < stop)
    if np.count_nonzero(chosen) < 2:
        raise BudgetError(f"fewer than two crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.mean(offsets[chosen]))


def kick_results(kicked, reference, schedule):
    """Phase shift of each window and the phase of its kick in the cycle (rad).

    Each shift is the change of the mean phase offset between the settled ends of two windows.
    """
    period = float(np.median(np.diff(reference)))
    a, b = matched_crossings(kicked, reference, period)
    offsets = phase_offsets(a, b)
    previous = window_mean(b, offsets, schedule[0]["start"] - SPACING + SKIP, schedule[0]["start"] + LEAD)
    results = []
    for entry in schedule:
        after = window_mean(b, offsets, entry["time"] + SKIP, entry["stop"])
        before = a[a < entry["time"]]
        if before.size < 2:
            raise BudgetError("no crossing before a kick")
        x = 2 * np.pi * ((entry["time"] + KICK_RAMP - before[-1]) / period % 1.0)
        results.append(dict(entry, phase=x, shift=after - previous))
        previous = after
    return results


def fourier_fit(x, values, harmonics=HARMONICS):
    """Least-squares Fourier coefficients [a0, a1, b1, a2, b2, ...] of periodic samples."""
    x = np.asarray(x, dtype=float)
    columns = [np.ones_like(x)]
    for m in range(1, harmonics + 1):
        columns += [np.cos(m * x), np.sin(m * x)]
    matrix = np.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1] + 2:
        raise BudgetError(f"{matrix.shape[0]} kicks are too few for {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(matrix, np.asarray(values, dtype=float), rcond=None)
    return coefficients


def fourier_value(coefficients, x):
    x = np.asarray(x, dtype=float)
    value = np.full_like(x, coefficients[0])
    for m in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * m - 1] * np.cos(m * x) + coefficients[2 * m] * np.sin(m * x)
    return value


def sensitivity(results):
    """Phase per charge h(x) = Gamma(x)/q_max (rad/C) from the single kicks, with the checks.

    Doubled kicks must shift twice as far as the fit predicts, and windows without a kick must
    stay within FLOOR_TOLERANCE of the typical shift.
    """
    singles = [r for r in results if r["kind"] == "single"]
    x = np.array([r["phase"] for r in singles])
    h = np.array([r["shift"] / r["charge"] for r in singles])
    _finite("phase shift", h)
    coefficients = fourier_fit(x, h)
    typical = float(np.sqrt(np.mean(h ** 2))) * KICK_CHARGE
    checks = []
    for r in results:
        if r["kind"] == "double":
            single = next(s for s in singles if s["single"] == r["single"])
            moved = float(fourier_value(coefficients, r["phase"]) - fourier_value(coefficients, single["phase"]))
            predicted = 2 * single["shift"] + moved * r["charge"]
            error = abs(r["shift"] - predicted) / (2 * typical)
            checks.append(f"doubled kick {r['single']}: {r['shift'] * 1e3:+.3f} mrad against twice the single's "
                          f"{single['shift'] * 1e3:+.3f} ({predicted * 1e3:+.3f} at the double's phase, "
                          f"{r['phase'] - single['phase']:+.3f} rad on)")
            if error > LINEARITY_TOLERANCE:
                raise BudgetError(f"twice the charge did not give twice the shift: {checks[-1]}")
        elif r["kind"] == "empty":
            checks.append(f"window without a kick: {r['shift'] * 1e3:+.4f} mrad")
            if abs(r["shift"]) > FLOOR_TOLERANCE * typical:
                raise BudgetError(f"the phase moved without a kick: {checks[-1]} against {typical * 1e3:.3f} typical")
    residual = h - fourier_value(coefficients, x)
    return coefficients, checks, float(np.sqrt(np.mean(residual ** 2)) / np.sqrt(np.mean(h ** 2)))


def pushing(kicked, reference, push):
    """Frequency change per ampere into ib_xc, from the phase slope after the step."""
    period = float(np.median(np.diff(reference)))
    a, b = matched_crossings(kicked, reference, period)
    offsets = phase_offsets(a, b)
    chosen = (b >= push + PUSH_SETTLE) & (b < push + PUSH_SETTLE + PUSH_MEASURE)
    if np.count_nonzero(chosen) < 5:
        raise BudgetError("too few crossings after the tail step")
    slope = np.polyfit(b[chosen], offsets[chosen], 1)[0]
    return float(slope / (2 * np.pi) / PUSH_CURRENT)


def bias_points(data, push, period):
    """Tank voltages at BIAS_POINTS phases of the last whole cycle before the tail step."""
    time = data["time"]
    rising = waves.crossings(time, data["p1p"] - data["p1n"], 0.0, "rise")
    rising = rising[rising < push]
    if rising.size < 2:
        raise BudgetError("no whole cycle before the tail step")
    start = rising[-2]
    points = []
    for j in range(BIAS_POINTS):
        t = start + j * period / BIAS_POINTS
        points.append({node: float(np.interp(t, time, data[node])) for node in ("p1p", "p1n", "p2p", "p2n")})
    return points


def reference_deck(ctx, name, mode, vctrl, frequency):
    """The kick-free transient at the lock point, with the tail step's source at zero."""
    period = 1 / frequency
    deck, push = isf_deck(ctx, f"{name}_reference", mode, vctrl, kick_schedule(period), period, False)
    return deck


def kicked_deck(ctx, name, mode, vctrl, frequency, folder):
    """The kicked transient, its kicks timed on the kick-free run's crossings."""
    period = 1 / frequency
    data = waves.read_wrdata(folder / f"{name}_reference.dat", ["p1p", "p1n", "p2p", "p2n"])
    crossings = waves.crossings(data["time"], data["p1p"] - data["p1n"], 0.0, "rise")
    schedule = kick_schedule(period, crossings)
    deck, push = isf_deck(ctx, f"{name}_kicked", mode, vctrl, schedule, period, True)
    return deck, schedule, push


def isf_analysis(folder, name, schedule, push):
    data = {kind: waves.read_wrdata(folder / f"{name}_{kind}.dat", ["p1p", "p1n", "p2p", "p2n"])
            for kind in ("kicked", "reference")}
    kicked, reference = (waves.crossings(data[kind]["time"], data[kind]["p1p"] - data[kind]["p1n"], 0.0, "rise")
                         for kind in ("kicked", "reference"))
    measured = float(np.median(np.diff(reference)))
    results = kick_results(kicked, reference, schedule)
    coefficients, checks, residual = sensitivity(results)
    push_gain = pushing(kicked, reference, push)
    points = bias_points(data["reference"], push, measured)
    late = data["reference"]["time"] >= push - 4 * measured
    swing = float(np.ptp((data["reference"]["p1p"] - data["reference"]["p1n"])[late]) / 2)
    return dict(results=results, coefficients=coefficients, checks=checks, residual=residual, pushing=push_gain,
                points=points, period=measured, swing=swing)


# noise at bias points across the cycle

HELD_DECK = """oscillator held at one instant of its cycle
{includes}
.global sub!
vsub sub! 0 0
vsupply vdd 0 {vdd:.4f}

* bias and the oscillator's controls as in the oscillator bench
vlogic_en en_in 0 0
xinv_en en en_in vdd 0 sg13g2_inv_1
xbias en ib_xc ib_gm ib_buf ib_cml iref vmid vdd 0 bias
xd_iref iref iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vlogic_a ring_a_in 0 {ring_a_in:.4f}
xinv_a ring_a ring_a_in vdd 0 sg13g2_inv_1
vlogic_b ring_b_in 0 {ring_b_in:.4f}
xinv_b ring_b ring_b_in vdd 0 sg13g2_inv_1
xbuf p1p p1n outp outn ib_buf vdd 0 vco_buf
{loads}

vcontrol vctrl 0 {vctrl:.4f}
xcore p1p p1n p2p p2n rap ran rbp rbn vctrl ring_a ring_b ib_xc ib_gm en vdd 0 vco_core
xcoil p1p p1n p2p p2n rap ran rbp rbn vdd vdd 0 transformer

* tank nodes held; the differential and common-mode currents into them sensed as voltages
vhp p1p 0 {p1p:.5f}
vhn p1n 0 {p1n:.5f}
vh2p p2p 0 {p2p:.5f}
vh2n p2n 0 {p2n:.5f}
iinject 0 ib_xc dc 0 ac 1
hdp dma 0 vhp 0.5
hdn dm dma vhn -0.5
hcp cma 0 vhp 1
hcn cm cma vhn 1
.control
set filetype=ascii
op
noise v(dm) iinject lin 2 {f0:.6e} {f1:.6e} 1
setplot noise1
write {name}_white.raw
noise v(dm) iinject dec 2 1e4 1e8 1
setplot noise3
write {name}_flicker.raw
noise v(cm) iinject dec 2 1e4 1e8 1
setplot noise5
write {name}_tail.raw
.endc
.end
"""


def held_run(ctx, name, mode, vctrl, point, frequency):
    vco = blockfit.bench_module("vco")
    loads, _ = vco.load_lines(vco.netlist_cells(ctx.netlist))
    ring_a, ring_b = blockfit.RINGS[mode]
    folder = ctx.folder / "budget"
    deck = HELD_DECK.format(includes=ctx.include_lines("transformer.spice"), vdd=ctx.vdd,
                            ring_a_in=ctx.vdd * (1 - ring_a), ring_b_in=ctx.vdd * (1 - ring_b), loads=loads,
                            vctrl=vctrl, f0=frequency, f1=frequency * 1.001, name=name, **point)
    spice.run(deck, folder, name)
    return {part: read_raw(folder / f"{name}_{part}.raw") for part in ("white", "flicker", "tail")}


def oscillator_noise(points_raw):
    """White densities at f0 and flicker densities at the low frequencies per device and bias point.

    Returns white[device][point], flicker[device][point][frequency] and the tail current noise
    referred to ib_xc per frequency (mean over the bias points).
    """
    white, flicker, tail, block = {}, {}, [], []
    for j, raw in enumerate(points_raw):
        totals, _ = device_densities(raw["white"])
        for device, value in totals.items():
            white.setdefault(device, np.zeros(len(points_raw)))[j] = value[0]
        _, parts = device_densities(raw["flicker"])
        frequencies = _finite("noise frequencies", raw["flicker"]["frequency"])
        for device, value in parts.items():
            flicker.setdefault(device, np.zeros((len(points_raw), frequencies.size)))[j] = value
        tail_totals, _ = device_densities(raw["tail"])
        gain2 = _finite("tail gain", raw["tail"]["onoise_spectrum"] ** 2 / raw["tail"]["inoise_spectrum"] ** 2,
                        positive=True)
        chosen = sum(value for device, value in tail_totals.items() if is_tail(device))
        tail.append(chosen / gain2)
        block.append(sum(value for device, value in tail_totals.items()
                         if instance(device).startswith("xbias.")) / gain2)
    middle = int(np.argmin(np.abs(np.log(frequencies / 1e6))))
    share = float(np.mean(block, axis=0)[middle] / np.mean(tail, axis=0)[middle])
    return white, flicker, frequencies, np.mean(tail, axis=0), share


def is_tail(device):
    path = instance(device)
    return path.startswith("xbias.") or path in TAIL_DEVICES


def oscillator_phase_noise(coefficients, white, flicker, frequencies, grid):
    """One-sided phase noise S_phi(f) of the free-running oscillator (rad^2/Hz) on grid.

    Hajimiri and Lee's expression L = Gamma_rms^2/q_max^2 * (i_n^2/df) / (2 (2 pi f)^2), after
    the multi-port oscillator thesis, Section 2.5, equation 2.31, with Gamma(x)/q_max taken as the
    measured h(x). Each source's density follows the cycle (bias points), so its white part enters
    as mean(h^2 S) and its flicker part as (mean(h sqrt(S)))^2, Gamma's DC value weighted by the
    source. S_phi = 2 L.
    """
    x_points = 2 * np.pi * np.arange(len(next(iter(white.values())))) / len(next(iter(white.values())))
    x = np.linspace(0, 2 * np.pi, PHASE_GRID, endpoint=False)
    h = fourier_value(coefficients, x)

    def on_grid(samples):
        return np.interp(x, x_points, samples, period=2 * np.pi)

    white_sum = sum(on_grid(values) for values in white.values())
    white_term = float(np.mean(h ** 2 * white_sum))
    flicker_dc = np.zeros(frequencies.size)
    for device, values in flicker.items():
        if is_tail(device):
            continue
        for k in range(frequencies.size):
            flicker_dc[k] += float(np.mean(h * np.sqrt(on_grid(values[:, k])))) ** 2
    flicker_on_grid = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(flicker_dc, 1e-300))))
    omega2 = (2 * np.pi * grid) ** 2
    return (white_term + flicker_on_grid) / omega2, white_term, flicker_dc


# pump, filter and gate noise

PUMP_NOISE_DECK = """charge pump output noise at the lock voltage
{common}
xcp up upb dn dnb code3 code2 code1 code0 preset vmid iref vctrl vdd 0 cp
vctrl vctrl 0 dc {vctrl:.4f} ac 1
hsense sense 0 vctrl 1
.control
set filetype=ascii
op
noise v(sense) vctrl dec 2 1e4 1e8 1
setplot noise1
write {name}.raw
.endc
.end
"""


def pump_noise_run(ctx, vctrl, code, state):
    """Output current noise of the pump into a held vctrl, both switches off or both on."""
    on = int(state == "on")
    levels = pump.code_levels(code, preset=0, up=on, upb=1 - on, dn=on, dnb=1 - on)
    common = pump.COMMON.format(includes=ctx.include_lines(), controls=pump.control_lines(levels, ctx.vdd))
    name = f"pump_{state}_{vctrl:.4f}_{code}"
    spice.run(PUMP_NOISE_DECK.format(common=common, vctrl=vctrl, name=name), ctx.folder / "budget", name)
    return read_raw(ctx.folder / "budget" / f"{name}.raw")


def split_bias(raw):
    """Pump-node current noise split into the bias block's share and the rest, per frequency."""
    totals, _ = device_densities(raw)
    bias = sum((value for device, value in totals.items() if instance(device).startswith("xbias.")),
               np.zeros_like(raw["frequency"]))
    rest = sum((value for device, value in totals.items() if not instance(device).startswith("xbias.")),
               np.zeros_like(raw["frequency"]))
    return _finite("pump frequencies", raw["frequency"]), rest, bias


FILTER_NOISE_DECK = """loop filter and oscillator series resistor noise
{includes}
.global sub!
vsub sub! 0 0
vfilter vin 0 dc {vctrl:.4f} ac 1
xlpf vin 0 lpf
hfilter sfilter 0 vfilter 1
vseries rin 0 dc {vctrl:.4f} ac 1
xseries rin 0 sub! {device}
hseries sseries 0 vseries 1
.control
set filetype=ascii
op
noise v(sfilter) vfilter dec 2 1e4 1e8 1
setplot noise1
write filter_noise.raw
noise v(sseries) vseries dec 2 1e4 1e8 1
setplot noise3
write series_noise.raw
.endc
.end
"""


def filter_noise_run(ctx, vctrl):
    deck = FILTER_NOISE_DECK.format(includes=ctx.include_lines(), vctrl=vctrl,
                                    device=blockfit.series_resistor(ctx.netlist))
    spice.run(deck, ctx.folder / "budget", "filter_noise")
    return (read_raw(ctx.folder / "budget" / "filter_noise.raw"),
            read_raw(ctx.folder / "budget" / "series_noise.raw"))


GATE_DECK = """refbuf output stage at the middle of a falling edge
{includes}
.global sub!
vsub sub! 0 0
vsupply vdd 0 {vdd:.4f}
vin in 0 0
xgate in out vdd 0 refbuf
* the reference edge's loads in the PLL: detector, logic clock divider, lock detector
xpfd out fb_tie hold up upb dn dnb vdd 0 pfd
vfb fb_tie 0 0
vhold hold 0 0
xhalf out clk vdd 0 div2_tspc
xlockdet up dn out phase_ok vdd 0 lockdet
vout out 0 dc {half:.4f} ac 1
hsense sense 0 vout 1
.control
set filetype=ascii
op
print i(vout)
noise v(sense) vout lin 2 1e9 1.001e9 1
setplot noise1
write gate_noise.raw
ac lin 1 1e9 1e9
let yi = imag(-i(vout))
echo "gate_admittance" $&yi
.endc
.end
"""


def gate_run(ctx):
    """Per-edge jitter of refbuf's output stage: sigma^2 = S_i C vdd / (4 I^3).

    The node's charge integrates the switching device's white current noise over the edge's
    first half, tau = C (vdd/2) / I, so sigma_v^2 = S_i tau / (2 C^2) and sigma_t = sigma_v C / I.
    """
    half = ctx.vdd / 2
    deck = GATE_DECK.format(includes=ctx.include_lines(), vdd=ctx.vdd, half=half)
    log = spice.run(deck, ctx.folder / "budget", "gate_noise")
    raw = read_raw(ctx.folder / "budget" / "gate_noise.raw")
    totals, _ = device_densities(raw)
    own = sum(value[0] for device, value in totals.items() if instance(device).startswith("xgate."))
    current = None
    admittance = None
    for line in log.splitlines():
        words = line.split()
        if line.strip().startswith("i(vout)") and len(words) >= 3:
            current = abs(float(words[-1]))
        if words and words[0] == "gate_admittance" and len(words) == 2:
            admittance = float(words[1])
    if current is None or admittance is None:
        raise BudgetError("the gate run printed no current or admittance")
    capacitance = admittance / (2 * np.pi * 1e9)
    _finite("gate noise", own, positive=True)
    if not (current > 0 and capacitance > 0):
        raise BudgetError(f"gate current {current!r} A and capacitance {capacitance!r} F")
    sigma2 = own * capacitance * ctx.vdd / (4 * current ** 3)
    return dict(noise_A2=float(own), current_A=current, capacitance_F=capacitance, sigma_s=math.sqrt(sigma2))


# transfer functions to the output phase

def frequency_grid():
    return np.geomspace(BAND[0], BAND[1], GRID_POINTS)


def loop_gain(loop, f):
    return loopmodel.open_loop(loop, f)


def vco_transfer(loop, f):
    """Output phase over the free-running oscillator's phase."""
    return 1 / (1 + loop_gain(loop, f))


def control_transfer(loop, f):
    """Output phase (rad) over a voltage on the oscillator's tuning node, loop closed."""
    s = 2j * np.pi * f
    return 2 * np.pi * loop.kvco_Hz_per_V / s / (1 + loop_gain(loop, f))


def pump_transfer(loop, f):
    """Output phase over a current into the pump node (rad/A)."""
    return loopmodel.impedance(loop, f) * control_transfer(loop, f)


def resistor_transfer(loop, f):
    """Output phase over the EMF in series with R1 (rad/V)."""
    s = 2j * np.pi * f
    series = loop.r1_ohm + 1 / (s * loop.c1_F)
    return loopmodel.pump_impedance(loop, f) / series * loopmodel.tuning_ratio(loop, f) * control_transfer(loop, f)


def series_transfer(loop, f):
    """Output phase over the EMF in series with the oscillator's series resistor R3 (rad/V)."""
    s = 2j * np.pi * f
    series = loop.r1_ohm + 1 / (s * loop.c1_F)
    pump_side = 1 / (1 / series + s * loop.c2_F)
    if loop.cvar_F == 0:
        return np.zeros_like(f, dtype=complex)
    behind = 1 / (s * loop.cvar_F)
    return behind / (pump_side + loop.r3_ohm + behind) * control_transfer(loop, f)


def reference_transfer(loop, f):
    """Output phase over the detector's input phase, N G / (1 + G)."""
    return loopmodel.closed_loop(loop, f)


def on_grid(frequencies, values, grid):
    """Densities measured at a few frequencies, interpolated log-log onto grid."""
    frequencies = _finite("frequencies", frequencies, positive=True)
    values = _finite("densities", values, positive=True)
    floor = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(floor)))


def jitter_s(grid, phase_noise, output_hz):
    """RMS jitter (s) of a one-sided output phase noise S_phi(f) (rad^2/Hz) over grid."""
    grid = _finite("grid", grid, positive=True)
    phase_noise = _finite("phase noise", phase_noise, positive=True)
    if grid.size != phase_noise.size or grid.size < 2:
        raise BudgetError("phase noise and grid differ in length")
    variance = np.trapezoid(phase_noise * grid, np.log(grid))
    return math.sqrt(variance) / (2 * math.pi * output_hz)


def resistor_closed_form(loop, temperature_K):
    """Integrated output phase variance (rad^2) of R1's 4kTR through the simple loop G = a (1 + sRC)/(s^2 C).

    With C2, Cvar, R3 and the detector delay at zero, the output phase over the EMF is
    2 pi K s / (s^2 + a R s + a/C) with a = Icp K / N, whose integral over all frequencies gives
    4 pi^2 k T K N / Icp, independent of R.
    """
    return 4 * math.pi ** 2 * BOLTZMANN * temperature_K * loop.kvco_Hz_per_V * loop.n / loop.icp_A


def terms(loop, grid, parts):
    """Output phase noise of each term (rad^2/Hz, one-sided) on grid.

    parts holds the measured inputs: vco_open (S_phi), pump_A2, pump_bias_A2, resistor_V2, series_V2,
    tail_A2 (referred to ib_xc), pushing_Hz_per_A, edge_jitter2_s2.
    """
    for key in ("vco_open", "pump_A2", "pump_bias_A2", "resistor_V2", "series_V2", "tail_A2",
                "pushing_Hz_per_A", "edge_jitter2_s2"):
        if key not in parts:
            raise BudgetError(f"the budget has no {key}")
        _finite(key, parts[key], positive=key != "pushing_Hz_per_A")
    output = {}
    output["vco"] = np.abs(vco_transfer(loop, grid)) ** 2 * parts["vco_open"]
    output["pump"] = np.abs(pump_transfer(loop, grid)) ** 2 * parts["pump_A2"]
    output["resistor"] = (np.abs(resistor_transfer(loop, grid)) ** 2 * parts["resistor_V2"]
                          + np.abs(series_transfer(loop, grid)) ** 2 * parts["series_V2"])
    theta = 2 * (2 * np.pi * loop.ref_Hz) ** 2 * parts["edge_jitter2_s2"] / loop.ref_Hz
    output["detdiv"] = np.abs(reference_transfer(loop, grid)) ** 2 * theta
    frequency_noise = parts["pushing_Hz_per_A"] ** 2 * parts["tail_A2"]
    output["bias"] = (np.abs(vco_transfer(loop, grid)) ** 2 * frequency_noise / grid ** 2
                      + np.abs(pump_transfer(loop, grid)) ** 2 * parts["pump_bias_A2"])
    for name, value in output.items():
        _finite(f"{name} term", value, positive=True)
    return output


def free_running_dbc(grid, vco_open, tail_A2, pushing_Hz_per_A, offset_Hz=1e6):
    """Free-running L(offset) in dBc/Hz: the oscillator's own devices plus its tail and bias path.

    The tail's current noise moves the frequency by the pushing, so its phase noise is
    pushing^2 S_i / f^2; both parts are one-sided S_phi, and L is half of S_phi.
    """
    _finite("free-running grid", grid, positive=True)
    _finite("vco_open", vco_open, positive=True)
    _finite("tail_A2", tail_A2, positive=True)
    if not math.isfinite(pushing_Hz_per_A):
        raise BudgetError(f"pushing is {pushing_Hz_per_A!r}")
    if not grid[0] <= offset_Hz <= grid[-1]:
        raise BudgetError(f"{offset_Hz:g} Hz lies outside the budget's grid")
    own = float(np.interp(offset_Hz, grid, vco_open))
    tail = pushing_Hz_per_A ** 2 * float(np.interp(offset_Hz, grid, tail_A2)) / offset_Hz ** 2
    return 10 * math.log10((own + tail) / 2)


def summary(loop, grid, output):
    """Jitter of each term and their root sum of squares, in seconds."""
    f_out = loop.n * loop.ref_Hz
    figures = {name: jitter_s(grid, value, f_out) for name, value in output.items()}
    figures["total"] = math.sqrt(sum(value ** 2 for value in figures.values()))
    return figures


def worst(cases):
    """The case with the largest total jitter; cases carry a 'figures' dict with 'total'."""
    if not cases:
        raise BudgetError("no case to pick the worst jitter from")
    for case in cases:
        total = case.get("figures", {}).get("total")
        if total is None or not math.isfinite(total) or total < 0:
            raise BudgetError(f"case N = {case.get('n')} has total {total!r}")
    return max(cases, key=lambda case: case["figures"]["total"])


# the whole budget at one corner

def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(ctx, fit, points, workers=None):
    """Budget at each lock point; points is a list of dicts with n, mode, vctrl, code and loop."""
    workers = workers or int(os.environ.get("BOLTMODEPLL_WORKERS", blockfit.WORKERS))
    started = cpu_seconds()
    grid = frequency_grid()
    temperature = ctx.temp + 273.15
    duty = fit.pfd_reset_s / (1 / blockfit.REFERENCE)
    if not 0 < duty < 0.5:
        raise BudgetError(f"reset pulse {fit.pfd_reset_s!r} s is not a duty the pump noise can use")
    print(f"budget: estimate from device noise at {ctx.corner}; the reference's own noise is left out", flush=True)

    # Every run goes through one pool, so no more than workers ngspice runs are ever at once
    folder = ctx.folder / "budget"
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        names = {p["n"]: f"isf_n{p['n']}" for p in points}
        references = {p["n"]: pool.submit(spice.run, reference_deck(ctx, names[p["n"]], p["mode"], p["vctrl"],
                                                                     p["n"] * blockfit.REFERENCE),
                                          folder, f"{names[p['n']]}_reference") for p in points}
        filter_job = pool.submit(filter_noise_run, ctx, points[0]["vctrl"])
        gate_job = pool.submit(gate_run, ctx)
        pump_jobs = {(p["n"], state): pool.submit(pump_noise_run, ctx, p["vctrl"], p["code"], state)
                     for p in points for state in ("off", "on")}
        plans, kicked_jobs = {}, []
        for p in points:
            references[p["n"]].result()
            deck, schedule, push = kicked_deck(ctx, names[p["n"]], p["mode"], p["vctrl"],
                                               p["n"] * blockfit.REFERENCE, folder)
            plans[p["n"]] = (schedule, push)
            kicked_jobs.append(pool.submit(spice.run, deck, folder, f"{names[p['n']]}_kicked"))
        for job in kicked_jobs:
            job.result()
        isf = {p["n"]: isf_analysis(folder, f"isf_n{p['n']}", *plans[p["n"]]) for p in points}
        held_jobs = {(p["n"], j): pool.submit(held_run, ctx, f"held_n{p['n']}_{j}", p["mode"], p["vctrl"],
                                              isf[p["n"]]["points"][j], p["n"] * blockfit.REFERENCE)
                     for p in points for j in range(BIAS_POINTS)}
        filter_raw, series_raw = filter_job.result()
        gate = gate_job.result()
        pump_raw = {key: job.result() for key, job in pump_jobs.items()}
        held = {key: job.result() for key, job in held_jobs.items()}

    # filter resistor EMF from the kit's own noise
    frequencies = _finite("filter frequencies", filter_raw["frequency"], positive=True)
    series_impedance = np.abs(fit.r1_ohm + 1 / (2j * np.pi * frequencies * fit.c1_F))
    resistor_V2 = filter_raw["onoise_spectrum"] ** 2 * series_impedance ** 2
    series_V2 = series_raw["onoise_spectrum"] ** 2 * fit.r3_ohm ** 2
    ratio = resistor_V2[-1] / (4 * BOLTZMANN * temperature * fit.r1_ohm)
    print(f"budget: filter resistor EMF {math.sqrt(resistor_V2[-1]) * 1e9:.2f} nV/rtHz at "
          f"{frequencies[-1] / 1e6:.0f} MHz, {ratio:.3f} of 4kTR1; series resistor "
          f"{math.sqrt(series_V2[-1]) * 1e9:.2f} nV/rtHz", flush=True)
    print(f"budget: refbuf edge: {math.sqrt(gate['noise_A2']) * 1e12:.2f} pA/rtHz, {gate['current_A'] * 1e6:.1f} uA, "
          f"{gate['capacitance_F'] * 1e15:.1f} fF, {gate['sigma_s'] * 1e15:.1f} fs per edge; "
          f"{REF_STAGES} + {FB_STAGES} such stages a cycle", flush=True)
    edge_jitter2 = (REF_STAGES + FB_STAGES) * gate["sigma_s"] ** 2

    cases = []
    for p in points:
        n = p["n"]
        result = isf[n]
        for line in result["checks"]:
            print(f"budget: N = {n}: {line}", flush=True)
        h_rms = math.sqrt(float(np.mean(fourier_value(result["coefficients"],
                                                       np.linspace(0, 2 * np.pi, PHASE_GRID)) ** 2)))
        print(f"budget: N = {n}: impulse sensitivity over {KICKS} kicks at {KICK_CHARGE * 1e15:.0f} fC, "
              f"Gamma_rms/q_max {h_rms * 1e-12:.3f} rad/pC, Gamma_dc/q_max "
              f"{result['coefficients'][0] * 1e-12:+.4f} rad/pC, fit residual {100 * result['residual']:.1f}%, "
              f"swing {result['swing']:.3f} V, pushing {result['pushing'] * 1e-6 * 1e-6:+.2f} MHz/uA into ib_xc",
              flush=True)
        white, flicker, low, tail, share = oscillator_noise([held[(n, j)] for j in range(BIAS_POINTS)])
        print(f"budget: N = {n}: tail current noise referred to ib_xc {math.sqrt(tail[0]) * 1e12:.1f} pA/rtHz at "
              f"{low[0] / 1e3:.0f} kHz, {math.sqrt(tail[-1]) * 1e12:.2f} pA/rtHz at {low[-1] / 1e6:.0f} MHz, "
              f"{100 * share:.0f}% of it from the bias block at 1 MHz", flush=True)
        vco_open, white_term, flicker_dc = oscillator_phase_noise(result["coefficients"], white, flicker, low, grid)
        at_1mhz = 10 * math.log10(float(np.interp(1e6, grid, vco_open)) / 2)
        with_tail = free_running_dbc(grid, vco_open, on_grid(low, tail, grid), result["pushing"])
        print(f"budget: N = {n}: free-running L(1 MHz) {at_1mhz:.1f} dBc/Hz from the oscillator's own devices, "
              f"{with_tail:.1f} dBc/Hz with its tail and bias path (estimates from device noise)", flush=True)

        off_f, off_rest, off_bias = split_bias(pump_raw[(n, "off")])
        on_f, on_rest, on_bias = split_bias(pump_raw[(n, "on")])
        pump_A2 = on_grid(on_f, duty * on_rest + (1 - duty) * off_rest, grid)
        pump_bias_A2 = on_grid(on_f, duty * on_bias + (1 - duty) * off_bias, grid)
        parts = dict(vco_open=vco_open, pump_A2=pump_A2, pump_bias_A2=pump_bias_A2,
                     resistor_V2=on_grid(frequencies, resistor_V2, grid), series_V2=on_grid(frequencies, series_V2, grid),
                     tail_A2=on_grid(low, tail, grid), pushing_Hz_per_A=result["pushing"],
                     edge_jitter2_s2=edge_jitter2)
        output = terms(p["loop"], grid, parts)
        figures = summary(p["loop"], grid, output)
        cases.append(dict(n=n, mode=p["mode"], code=p["code"], vctrl=p["vctrl"], figures=figures, output=output,
                          vco_white=white_term, vco_flicker=flicker_dc.tolist(), l_1mhz=at_1mhz,
                          l_1mhz_total=with_tail))
        print(f"budget: N = {n}, mode {p['mode']}, code {p['code']}: " + ", ".join(
            f"{name} {figures[name] * 1e12:.3f} ps" for name in TERMS) + f", total {figures['total'] * 1e12:.3f} ps",
            flush=True)
    cpu = cpu_seconds() - started
    return dict(cases=cases, grid=grid, cpu_s=cpu, duty=duty, gate=gate, worst=worst(cases))


def save(result, ctx, path):
    """Each case's output phase noise by term, for the plot."""
    cases = []
    for case in result["cases"]:
        cases.append(dict(n=case["n"], mode=case["mode"], code=case["code"], vctrl_V=case["vctrl"],
                          l_1mhz_dbc=case["l_1mhz"], l_1mhz_total_dbc=case["l_1mhz_total"], jitter_ps={k: v * 1e12 for k, v in case["figures"].items()},
                          phase_noise={k: v.tolist() for k, v in case["output"].items()}))
    document = dict(corner=ctx.corner, vdd=ctx.vdd, temp=ctx.temp, grid_hz=result["grid"].tolist(),
                    worst_n=result["worst"]["n"], cpu_s=result["cpu_s"], reset_duty=result["duty"], cases=cases)
    path.write_text(json.dumps(document, indent=1))
