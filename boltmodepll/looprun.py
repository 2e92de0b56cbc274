"""Loop stage transistor runs."""

import contextlib
import math
import pathlib
import sys

import numpy as np

from boltmodepll import fit as blockfit
from boltmodepll import phase, spice, tuning, waves

sys.path.insert(0, str(spice.ROOT / "benches"))
import lock_tr  # noqa: E402

REFERENCE = lock_tr.REFERENCE
PERIOD = lock_tr.PERIOD
STEP_ERROR = lock_tr.STEP_ERROR
TOLERANCE = lock_tr.TOLERANCE
HOLD = lock_tr.HOLD

# ten-cycle runs
CYCLES = 10
LAG = 20e-12
ALIGN_TOLERANCE = 5e-12
START_LIMIT = 1e6
LATE_SPAN = 15e-9
STOP_AFTER = 0.5e-9
QUIET_START = 1e-9
QUIET_LENGTH = 3.5e-9
SAMPLES_PER_PERIOD = 16

# fitted oscillator and divider
FITTED_MAX_STEP = 20e-12
DIVIDER_EDGE = 60e-12
DIVIDER_DRIVE = 200
TABLE_EXTENSION = 0.3

# The model's parameter file samples its curves the same way, so both oscillators agree.
TABLE_POINTS = 25
FITTED_SPICE = spice.ROOT / "spice" / "fitted" / "loop.spice"

CYCLE_VECTORS = dict(lock_tr.MAIN, p1p="v(xpll.p1p)", p1n="v(xpll.p1n)", clk_out="v(clk_out)",
                     supply="i(vsupply)")
FITTED_PRE = {"ref": "v(xpll.ref)", "fb": "v(xpll.fb)", "excess": "v(xpll.excess)"}

FITTED_DECK = """loop settling {title}
.include {tuning}
{includes}
.include {inputs}
.include {fitted}
.global sub!
vsub sub! 0 0

* The detector's dynamic nodes have no DC path, so the operating point needs the same
* 1 Gohm shunt and gmin stepping as the whole loop.
.option method=trap noopiter rshunt=1e9

vsupply vdd 0 {{vdd}}

* reference: CMOS levels, 50 ps edges, 50 ohm source
{reference}
rref ref_src ref_in 50

* control bits through kit inverters
{controls}

xpll ref_in clk fbclk vctrl static_high {codes} hold static_low vdd 0 fitted_loop
+ n={n} reference={frequency:.6e} cvar={cvar:.5e} delay={delay:.5e} sharp={sharp:.4f} drive={drive}{series}

* logic clock and counter clock loads
xclk_load clk_load clk vdd 0 sg13g2_inv_1
xfbclk_load fbclk_load fbclk vdd 0 sg13g2_inv_1

* filter at the lock voltage, oscillator phase at zero
.ic v(xpll.xlpf.vz)={vlock:.5f} v(vctrl)={vlock:.5f} v(xpll.excess)=0

.tran 1p {stop:.9e} 0 {max_step:.3e}
{control}
.end
"""


class LoopError(RuntimeError):
    """A loop run failed; figures holds what was measured before the failure."""

    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = dict(figures or {})


RUN_ERRORS = (LoopError, spice.SimulationError, waves.WaveformError, phase.PhaseError, tuning.TuningError)


# measurements

def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise waves.WaveformError("time and value must be equal series of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise waves.WaveformError("a time or value is not finite")
    if np.any(np.diff(time) < 0):
        raise waves.WaveformError("time runs backwards")
    return time, value


def _span(time, start, stop):
    if not start < stop:
        raise waves.WaveformError(f"empty span {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    if start < time[0] or stop > time[-1]:
        raise waves.WaveformError(f"span {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record "
                                  f"{time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")


def duty_worst(time, value, level, start, stop):
    """Duty cycle in percent of every period from rise to rise in the span, the one furthest from 50."""
    time, value = _series(time, value)
    _span(time, start, stop)
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise waves.WaveformError(f"{rises.size} rising edges in the span, need two or more")
    duties = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise waves.WaveformError(f"{inside.size} falling edges in the period from {begin * 1e9:.4f} ns")
        duties.append(100 * (inside[0] - begin) / (end - begin))
    duties = np.array(duties)
    return float(duties[np.argmax(np.abs(duties - 50))])


def swing_share(time, value, supply, start, stop, period):
    """Smallest high level minus largest low level over whole periods in the span, in percent of supply."""
    time, value = _series(time, value)
    _span(time, start, stop)
    if supply <= 0 or period <= 0:
        raise waves.WaveformError("supply and period must be positive")
    count = int((stop - start) / period)
    if count < 1:
        raise waves.WaveformError("the span holds no whole period")
    highs, lows = [], []
    for index in range(count):
        inside = (time >= start + index * period) & (time < start + (index + 1) * period)
        if np.count_nonzero(inside) < 4:
            raise waves.WaveformError(f"period {index} holds too few points to find its levels")
        highs.append(np.max(value[inside]))
        lows.append(np.min(value[inside]))
    return float(100 * (min(highs) - max(lows)) / supply)


def edge_deviation_pp(edges):
    """Peak-to-peak deviation of edge times from a straight line fitted against edge number."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise waves.WaveformError(f"{edges.size} edges, need three or more")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise waves.WaveformError("edge times must be finite and increase")
    number = np.arange(edges.size)
    slope, offset = np.polyfit(number, edges - edges[0], 1)
    residual = edges - edges[0] - (slope * number + offset)
    return float(np.ptp(residual))


def count_error(ref_edges, osc_edges, n):
    """Largest |oscillator edges counted in a reference period - n| and the counts."""
    counts = phase.count_per_cycle(ref_edges, osc_edges)
    return int(np.max(np.abs(counts - n))), counts


def level(time, value, start, stop):
    """Mean of value over the span, weighted by time."""
    time, value = _series(time, value)
    _span(time, start, stop)
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, value)))


def correction(time, vctrl, first_edge, cycles, gain):
    """vctrl's move over cycles reference periods in the direction that speeds up the oscillator.

    The levels are averaged over the quiet part of the half period before the first edge and
    before the edge that ends the last cycle, so each holds the same phase of the cycle.
    """
    if gain == 0 or not math.isfinite(gain):
        raise waves.WaveformError("the oscillator gain must be finite and not zero")
    before = level(time, vctrl, first_edge - 0.45 * PERIOD, first_edge - 0.05 * PERIOD)
    end = first_edge + cycles * PERIOD
    after = level(time, vctrl, end - 0.45 * PERIOD, end - 0.05 * PERIOD)
    return math.copysign(1.0, gain) * (after - before)


def average_power(time, current, supply, start, stop):
    """Average power delivered by a supply source whose current ngspice reports into its positive node."""
    time, current = _series(time, current)
    _span(time, start, stop)
    grid = np.linspace(start, stop, max(2001, int((stop - start) / 1e-12)))
    power = -supply * float(np.mean(np.interp(grid, time, current)))
    if power <= 0:
        raise waves.WaveformError(f"the supply delivers {power * 1e3:.3f} mW, so its current has the wrong sign")
    return power


def harmonic_amplitude(time, value, frequency, start, stop):
    """Amplitude of value's component at frequency over whole periods from start, trend removed."""
    time, value = _series(time, value)
    _span(time, start, stop)
    if frequency <= 0:
        raise waves.WaveformError("the frequency must be positive")
    periods = math.floor((stop - start) * frequency)
    if periods < 2:
        raise waves.WaveformError("the span holds fewer than two periods")
    grid = start + np.arange(periods * SAMPLES_PER_PERIOD) / (SAMPLES_PER_PERIOD * frequency)
    sampled = np.interp(grid, time, value)
    sampled = sampled - np.polyval(np.polyfit(grid - start, sampled, 1), grid - start)
    return float(2 * abs(np.mean(sampled * np.exp(-2j * math.pi * frequency * (grid - start)))))


def ripple(time, vctrl, frequency, ref_edges):
    """Largest amplitude at frequency over the quiet part of each reference period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 1:
        raise waves.WaveformError("no reference edge to place the windows")
    return max(harmonic_amplitude(time, vctrl, frequency, edge + QUIET_START, edge + QUIET_START + QUIET_LENGTH)
               for edge in ref_edges)


def step_figures(t, error, tolerance=TOLERANCE, hold=HOLD):
    """Peak |error| from the step on and the settling time from the step.

    The step is the first edge whose |error| reaches half the 250 ps step, so a record may
    start in lock or at the step, and either sign of error counts.
    """
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    if t.ndim != 1 or t.shape != error.shape or t.size < 2:
        raise phase.PhaseError("time and error must be equal series of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(error))):
        raise phase.PhaseError("a time or error is not finite")
    stepped = np.nonzero(np.abs(error) >= STEP_ERROR / 2)[0]
    if stepped.size == 0:
        raise phase.PhaseError(f"no edge with an error of {STEP_ERROR / 2 * 1e12:.0f} ps or more: no step")
    first = stepped[0]
    peak = float(np.max(np.abs(error[first:])))
    settled = phase.settle_time(t[first:], error[first:], tolerance, hold)
    return peak, float(settled - t[first])


def settled_error(t, error, span=HOLD):
    """Mean error over the last span of the record, where a settled loop holds its static skew."""
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    if t.ndim != 1 or t.shape != error.shape or t.size < 2:
        raise phase.PhaseError("time and error must be equal series of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(error))):
        raise phase.PhaseError("a time or error is not finite")
    tail = t >= t[-1] - span
    if t[-1] - t[0] < span or np.count_nonzero(tail) < 2:
        raise phase.PhaseError(f"the record is shorter than the {span * 1e9:.0f} ns the settled error needs")
    return float(np.mean(error[tail]))


def same_span(model, transistor):
    """The model's record cut to the transistor record's length after the step.

    The settling run stops once it has held, while the model runs its full count of cycles,
    so their settled errors compare only over the same time after the step.
    """
    steps = []
    for t, error in (transistor, model):
        t = np.asarray(t, dtype=float)
        stepped = np.nonzero(np.abs(np.asarray(error, dtype=float)) >= STEP_ERROR / 2)[0]
        if t.size < 2 or stepped.size == 0:
            raise phase.PhaseError("a record without a step has no span after it")
        steps.append(t[stepped[0]])
    t, error = np.asarray(model[0], dtype=float), np.asarray(model[1], dtype=float)
    end = steps[1] + (np.asarray(transistor[0], dtype=float)[-1] - steps[0])
    keep = t <= end + 1e-12
    return t[keep], error[keep]


def agreement(transistor, model):
    """Worst relative difference of model against transistors in peak error and settling time, percent."""
    peak_transistor, settle_transistor = step_figures(*transistor)
    peak_model, settle_model = step_figures(*model)
    if peak_transistor <= 0 or settle_transistor <= 0:
        raise phase.PhaseError("the transistor step needs a positive peak and settling time")
    differences = (abs(peak_model - peak_transistor) / peak_transistor,
                   abs(settle_model - settle_transistor) / settle_transistor)
    return 100 * max(differences), (peak_transistor, settle_transistor, peak_model, settle_model)


def tuning_table(points, count=TABLE_POINTS, extension=TABLE_EXTENSION):
    """Piecewise-linear (vctrl, Hz) pairs sampled from a fitted curve, extended straight past both ends."""
    curve = tuning.TuningCurve(points)
    voltage = np.linspace(curve.voltage[0], curve.voltage[-1], count)
    frequency = np.array([curve.frequency(vctrl) for vctrl in voltage])
    low_slope = (frequency[1] - frequency[0]) / (voltage[1] - voltage[0])
    high_slope = (frequency[-1] - frequency[-2]) / (voltage[-1] - voltage[-2])
    pairs = [(voltage[0] - extension, frequency[0] - low_slope * extension)]
    pairs += list(zip(voltage, frequency))
    pairs.append((voltage[-1] + extension, frequency[-1] + high_slope * extension))
    return pairs


def table_frequency(pairs, vctrl):
    voltage, frequency = np.array(pairs).T
    return float(np.interp(vctrl, voltage, frequency))


def tuning_function(pairs):
    """The curve as the ngspice function tuning(x) that spice/fitted/loop.spice calls."""
    values = ", ".join(f"{voltage:.6f}, {frequency:.6e}" for voltage, frequency in pairs)
    return f"* Fitted tuning curve, written by boltmodepll.looprun\n.func tuning(x) = pwl(x, {values})\n"


# lockdet's input devices, the settling run's stand-in for the whole cell

LOCKDET_INPUTS = ("up", "dn", "ref")
LOCKDET_SUPPLIES = ("vdd", "vss")


def lockdet_inputs(netlist):
    """Subcircuit lockdet_inputs: the MOS devices of lockdet whose gates sit on up, dn or ref.

    Each device keeps its model and sizes, its supply terminals and the nets it shares with
    the others, so series stacks stay stacks; every other lockdet net is left out.
    """
    ports, devices, wires, inside = None, [], [], False
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "lockdet"
            if inside:
                ports = words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][:1].upper() == "X" and len(words) > 5 and words[5].startswith("sg13_lv_"):
            devices.append(words)
        elif inside and words[0][:1].upper() == "X" and "cparasitic" in words:
            wires.append(words)
    if ports is None:
        raise LoopError(f"no lockdet subcircuit in {netlist}")
    missing = [name for name in LOCKDET_INPUTS + LOCKDET_SUPPLIES if name not in ports]
    if missing:
        raise LoopError(f"lockdet in {netlist} has no port {', '.join(missing)}")

    lines = [f".subckt lockdet_inputs {' '.join(LOCKDET_INPUTS + LOCKDET_SUPPLIES)}"]
    kept = [words for words in devices if words[2] in LOCKDET_INPUTS]
    if not kept:
        raise LoopError(f"no lockdet device in {netlist} has its gate on {', '.join(LOCKDET_INPUTS)}")
    lines += [" ".join([f"{words[0]}_in"] + words[1:]) for words in kept]

    # wire estimates on the nets that the kept devices share
    nets = {net for words in kept for net in words[1:5]} - set(LOCKDET_INPUTS + LOCKDET_SUPPLIES)
    lines += [" ".join([f"{words[0]}_in"] + words[1:]) for words in wires if set(words[1:3]) <= nets | {"vss", "vdd"}]
    lines.append(".ends lockdet_inputs")
    return "* lockdet's input devices, written by boltmodepll.looprun from the netlist\n" + "\n".join(lines) + "\n"


# settling run with fitted oscillator and divider

@contextlib.contextmanager
def swapped(name, value):
    """Set one of lock_tr's module constants for the duration, since its Bench and runs read them there."""
    default = getattr(lock_tr, name)
    setattr(lock_tr, name, value)
    try:
        yield
    finally:
        setattr(lock_tr, name, default)


def code_nodes(code):
    if not 1 <= code <= 15:
        raise LoopError(f"pump code {code} lies outside 1 to 15")
    return " ".join("static_high" if code >> bit & 1 else "static_low" for bit in (3, 2, 1, 0))


class FittedBench:
    """Fitted-loop decks in the shape lock_tr's Bench gives, so its step_response can drive them."""

    def __init__(self, context, n, code, table, cvar, delay, series=None):
        self.context = context
        self.n = n
        self.code = code
        self.tuning = context.folder / "tuning.spice"
        context.folder.mkdir(parents=True, exist_ok=True)
        self.tuning.write_text(tuning_function(table))
        self.inputs = context.folder / "lockdet_inputs.spice"
        self.inputs.write_text(lockdet_inputs(context.netlist))
        self.cvar = cvar
        self.delay = delay
        self.series = series

    def deck(self, name, vlock, stop, reference, control, hold_release=None, max_step=FITTED_MAX_STEP):
        levels = {"hold": 1}
        sharp = 2 * math.atanh(0.6) / (2 * math.pi * REFERENCE * DIVIDER_EDGE)
        series = "" if self.series is None else " series_w={:.4e} series_l={:.4e}".format(*self.series)
        return FITTED_DECK.format(
            title=name, tuning=self.tuning, includes=self.context.include_lines(), inputs=self.inputs,
            fitted=FITTED_SPICE,
            reference=reference, controls=lock_tr.control_lines(levels, hold_release),
            codes=code_nodes(self.code), n=self.n, frequency=REFERENCE, cvar=self.cvar, delay=self.delay,
            sharp=sharp, drive=DIVIDER_DRIVE, series=series, vlock=vlock, stop=stop, max_step=max_step, control=control)

    def run(self, name, vlock, stop, reference, vectors):
        control = lock_tr.BATCH.format(saves=" ".join(vectors.values()), data=f"{name}.dat")
        log = spice.run(self.deck(name, vlock, stop, reference, control), self.context.folder, name)
        return waves.read_wrdata(self.context.folder / f"{name}.dat", list(vectors)), log

    def session(self, name, mode, vlock, stop, reference, vectors, hold_release=None):
        control = ".save " + " ".join(vectors.values())
        deck = self.deck(name, vlock, stop, reference, control, hold_release)
        return spice.Session(deck, self.context.folder, name)


def check_step_edges(data, t_step, half):
    """The detector is idle just before the step, and up rises first, ahead of dn by most of the step.

    lock_tr's own check looks for up 200 ps after the step, but the detector takes about 280 ps
    to answer at the slow corner, so the edges are compared instead.
    """
    time = data["time"]
    before = np.searchsorted(time, t_step - lock_tr.EDGE)
    if data["dn"][before] > half or data["up"][before] > half:
        raise phase.PhaseError(f"the detector holds up or down just before the step at {t_step * 1e9:.3f} ns, "
                               f"so it is not idle at zero phase error")
    rises = {}
    for name in ("up", "dn"):
        edges = waves.crossings(time, data[name], half, "rise")
        edges = edges[edges > t_step - lock_tr.EDGE]
        if edges.size == 0:
            raise phase.PhaseError(f"{name} never rises after the step at {t_step * 1e9:.3f} ns")
        rises[name] = edges[0]
    lead = rises["dn"] - rises["up"]
    if lead < 0.8 * STEP_ERROR or rises["up"] - t_step > PERIOD / 4:
        raise phase.PhaseError(f"the detector does not see the reference leading at the step: up rises "
                               f"{(rises['up'] - t_step) * 1e12:.0f} ps after it and {lead * 1e12:.0f} ps before dn")


def align_fitted(bench, vlock, half):
    """Pre-run in hold: step plan on the fitted divider's edges and the starting frequency error."""
    data, log = bench.run("pre", vlock, lock_tr.PRE_STOP, lock_tr.pulse_reference(lock_tr.PRE_DELAY), FITTED_PRE)
    fb_edges = waves.crossings(data["time"], data["fb"], half, "rise")
    ref_edges = waves.crossings(data["time"], data["ref"], half, "rise")
    settled = fb_edges[fb_edges >= lock_tr.PRE_SETTLED][:lock_tr.ALIGNED_CYCLES + 1]
    late_ref = ref_edges[ref_edges >= lock_tr.PRE_SETTLED]
    if settled.size < lock_tr.ALIGNED_CYCLES + 1 or late_ref.size < 2:
        raise phase.PhaseError(f"fitted pre-run: {settled.size} feedback and {late_ref.size} reference edges "
                               f"after {lock_tr.PRE_SETTLED * 1e9:.0f} ns")

    # frequency error from the excess phase between the first and last aligned edges
    excess = np.interp(settled[[0, -1]], data["time"], data["excess"])
    frequency_error = float((excess[1] - excess[0]) / (settled[-1] - settled[0]))
    modulus = (bench.n * REFERENCE + frequency_error) * np.mean(np.diff(settled))
    if round(modulus) != bench.n:
        raise phase.PhaseError(f"fitted pre-run: the divider divides by {modulus:.2f}, not {bench.n}")

    delays = (late_ref - lock_tr.PRE_DELAY - lock_tr.EDGE / 2) % PERIOD
    delay = float(np.median(delays))
    t_step, rises = lock_tr.reference_plan(settled, delay)
    print(f"looprun: fitted pre-run, feedback every {np.mean(np.diff(settled)) * 1e9:.4f} ns, frequency error "
          f"{frequency_error / 1e6:.3f} MHz, reference path delay {delay * 1e12:.1f} ps, "
          f"{lock_tr.cpu_seconds(log):.1f} s of CPU", flush=True)
    return t_step, rises, frequency_error


def settling_run(context, n, mode, vlock, code, table, cvar, delay):
    folder = context.folder / "settling"
    local = spice.Context(context.corner, context.vdd, context.temp, context.header, context.netlist,
                          folder, context.seed)
    series = blockfit.series_size(context.netlist)
    bench = FittedBench(local, n, code, table, cvar, delay, series=series)
    half = context.vdd / 2
    print(f"looprun: settling run in {folder}, fitted oscillator at "
          f"{(table_frequency(table, vlock) - n * REFERENCE) / 1e6:.3f} MHz from target by its table, "
          f"{cvar * 1e12:.3f} pF behind an rppd of {series[0] * 1e6:g} x {series[1] * 1e6:g} um", flush=True)
    t_step, rises, frequency_error = align_fitted(bench, vlock, half)
    with swapped("MAX_STEP", FITTED_MAX_STEP), swapped("check_step", check_step_edges):
        t, error, stop, cpu, points = lock_tr.step_response(bench, mode, vlock, t_step, rises, half)
    settled = phase.settle_time(t, error, TOLERANCE, HOLD)
    print(f"looprun: settling run settled {(settled - t_step) * 1e9:.1f} ns after the step, "
          f"{points} steps, {cpu:.1f} s of CPU", flush=True)
    return {"settle_ns": (settled - t_step) * 1e9, "settle_freq_error_mhz": frequency_error / 1e6,
            "settle_cpu_s": cpu}, (t, error)


# ten transistor reference cycles

class TrimmedBench(lock_tr.Bench):
    """lock_tr's whole-loop bench at a chosen pump code."""

    def __init__(self, context, n, code):
        super().__init__(context, [], n)
        self.code = code

    def deck(self, *arguments, **options):
        with swapped("CP_CODE", self.code):
            return super().deck(*arguments, **options)


def cycle_plan(t_step, rises, lag):
    """First live reference edge at the detector and the source's rising edges for a ten-cycle run.

    rises is lock_tr's plan. Its aligned edges stay, and the cycles start on the pre-run's last
    feedback edge, where lock_tr would step, with the reference lag ahead of it. The oscillator's
    start shifts vctrl through the varactors, and that shift decays through the filter resistor
    in about 15 ns, so the cycles start after it.
    """
    rises = np.asarray(rises, dtype=float)
    aligned = lock_tr.ALIGNED_CYCLES
    if rises.size < aligned + 1:
        raise phase.PhaseError(f"{rises.size} planned reference edges, need {aligned + 1}")
    delay = t_step - rises[aligned]
    start = rises[aligned] + STEP_ERROR - lag
    edges = np.concatenate([rises[:aligned], start + PERIOD * np.arange(CYCLES + 2)])
    return start + delay, edges


def pre_cpu(bench):
    return lock_tr.cpu_seconds((bench.context.folder / "pre.log").read_text())


def late_frequency(bench):
    """The tank's frequency over the end of lock_tr's pre-run, where the cycles will start."""
    data = waves.read_wrdata(bench.context.folder / "pre.dat", list(lock_tr.PRE))
    return waves.differential_frequency(data["time"], data["p1p"], data["p1n"],
                                        start=lock_tr.PRE_STOP - LATE_SPAN)


def start_voltage(vlock, frequency_error, gain):
    """vctrl that removes a frequency error above START_LIMIT at the fitted gain, otherwise vlock."""
    if abs(frequency_error) <= START_LIMIT:
        return vlock
    if gain == 0 or not math.isfinite(gain):
        raise LoopError("the oscillator gain must be finite and not zero")
    return vlock - frequency_error / gain


def check_start(t, error, first_edge, expected):
    at = np.nonzero(np.abs(t - first_edge) < 0.1 * PERIOD)[0]
    if at.size != 1:
        raise phase.PhaseError(f"no reference edge at the first cycle, {first_edge * 1e9:.3f} ns")
    if abs(error[at[0]] - expected) > ALIGN_TOLERANCE:
        raise phase.PhaseError(f"the first cycle starts at {error[at[0]] * 1e12:.2f} ps of error, "
                               f"not {expected * 1e12:.0f} ps")
    return float(error[at[0]])


def cycle_run(bench, name, mode, vlock, first_edge, source_edges, lag):
    stop = first_edge + CYCLES * PERIOD + STOP_AFTER
    release = first_edge - PERIOD / 4
    data, log = bench.run(name, mode, vlock, stop, lock_tr.pwl_reference(source_edges), CYCLE_VECTORS,
                          hold_release=release)
    half = bench.context.vdd / 2
    ref_edges = waves.crossings(data["time"], data["ref"], half, "rise")
    fb_edges = waves.crossings(data["time"], data["fb"], half, "rise")
    t, error = phase.error_series(ref_edges, fb_edges)
    start_error = check_start(t, error, first_edge, lag)
    print(f"looprun: {name} run, error {start_error * 1e12:.2f} ps at the first cycle, "
          f"{error[-1] * 1e12:.2f} ps at the end, {lock_tr.time_points(log)} steps, "
          f"{lock_tr.cpu_seconds(log):.1f} s of CPU", flush=True)
    return data, lock_tr.cpu_seconds(log)


def cycles_runs(context, n, mode, vlock, code, gain):
    folder = context.folder / "cycles"
    local = spice.Context(context.corner, context.vdd, context.temp, context.header, context.netlist,
                          folder, context.seed)
    bench = TrimmedBench(local, n, code)
    half = context.vdd / 2
    print(f"looprun: ten transistor cycles in {folder}, code {code}", flush=True)
    t_step, rises, _ = lock_tr.align(bench, mode, vlock, half)
    cpu = pre_cpu(bench)
    fit_error = late_frequency(bench) - n * REFERENCE
    print(f"looprun: transistor oscillator at {fit_error / 1e6:.3f} MHz from target at the fitted lock voltage, "
          f"over the last {LATE_SPAN * 1e9:.0f} ns of the pre-run", flush=True)

    # The fitted curve can leave the whole loop's oscillator several MHz off, which drifts the
    # phase by several ps a cycle. The start is moved once by the fitted gain and aligned again.
    vstart = start_voltage(vlock, fit_error, gain)
    start_error = fit_error
    if vstart != vlock:
        t_step, rises, _ = lock_tr.align(bench, mode, vstart, half)
        cpu += pre_cpu(bench)
        start_error = late_frequency(bench) - n * REFERENCE
        print(f"looprun: started at {vstart:.4f} V instead, {start_error / 1e6:.3f} MHz from target", flush=True)

    # in lock
    first_edge, edges = cycle_plan(t_step, rises, 0.0)
    data, cpu_lock = cycle_run(bench, "lock", mode, vstart, first_edge, edges, 0.0)
    end = first_edge + CYCLES * PERIOD
    ref_edges = waves.crossings(data["time"], data["ref"], half, "rise")
    ref_edges = ref_edges[(ref_edges > first_edge - 0.1 * PERIOD) & (ref_edges < end + 0.1 * PERIOD)]
    if ref_edges.size != CYCLES + 1:
        raise phase.PhaseError(f"{ref_edges.size} reference edges over the ten cycles, need {CYCLES + 1}")
    tank = data["p1p"] - data["p1n"]
    osc_edges = waves.crossings(data["time"], tank, 0.0, "rise")
    worst_count, counts = count_error(ref_edges, osc_edges, n)
    inside = osc_edges[(osc_edges >= ref_edges[0]) & (osc_edges <= ref_edges[-1])]
    f0 = (inside.size - 1) / (inside[-1] - inside[0])
    clk_edges = waves.crossings(data["time"], data["clk_out"], half, "rise")
    clk_edges = clk_edges[(clk_edges >= ref_edges[0]) & (clk_edges <= ref_edges[-1])]
    figures = {
        "count_error": worst_count,
        "duty_pct": duty_worst(data["time"], data["clk_out"], half, ref_edges[0], ref_edges[-1]),
        "swing_pct": swing_share(data["time"], data["clk_out"], context.vdd, ref_edges[0], ref_edges[-1], 1 / f0),
        "power_mw": 1e3 * average_power(data["time"], data["supply"], context.vdd, ref_edges[0], ref_edges[-1]),
        "dj_pp_ps": 1e12 * edge_deviation_pp(clk_edges),
        "ripple_2f0_mv": 1e3 * ripple(data["time"], data["vctrl"], 2 * f0, ref_edges[:-1]),
    }
    lock_move = correction(data["time"], data["vctrl"], first_edge, CYCLES, gain)
    print(f"looprun: counts {' '.join(str(count) for count in counts)}, oscillator at {f0 / 1e9:.5f} GHz, "
          f"vctrl moved {lock_move * 1e3:.3f} mV toward a faster oscillator", flush=True)

    # feedback behind
    first_edge, edges = cycle_plan(t_step, rises, LAG)
    data, cpu_lag = cycle_run(bench, "behind", mode, vstart, first_edge, edges, LAG)
    move = correction(data["time"], data["vctrl"], first_edge, CYCLES, gain)
    print(f"looprun: with the feedback {LAG * 1e12:.0f} ps behind, vctrl moved {move * 1e3:.3f} mV "
          f"toward a faster oscillator, {(move - lock_move) * 1e3:.3f} mV more than in lock", flush=True)

    # The zero-error run's move is what the start leaves, so it is taken off.
    figures.update({"correction_mv": (move - lock_move) * 1e3, "behind_move_mv": move * 1e3,
                    "lock_move_mv": lock_move * 1e3,
                    "cycles_freq_error_mhz": start_error / 1e6,
                    "fit_freq_error_mhz": fit_error / 1e6, "cycles_start_v": vstart,
                    "cycles_cpu_s": cpu + cpu_lock + cpu_lag})
    return figures


# model against transistors

def model_step(fit, mode, code, vlock, n, folder):
    from boltmodepll import fit as fitting
    from boltmodepll import svmodel
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "loop.params"
    fitting.params_file(fit, params)
    result = svmodel.run(params, "step", n, folder, mode=mode, code=code, vctrl=vlock, error_s=STEP_ERROR)
    missing = [key for key in ("time_s", "error_s") if key not in result]
    if missing:
        raise LoopError(f"the model's step returned no {', '.join(missing)}")
    return np.asarray(result["time_s"], dtype=float), np.asarray(result["error_s"], dtype=float)


def run(context, fit, n):
    """Loop stage at the context's corner for modulus n; returns the figures."""
    from boltmodepll import fit as fitting
    target = n * REFERENCE
    mode = fitting.choose_mode(fit, n)
    if mode is None:
        raise LoopError(f"no mode locks at N = {n} by the fit, so the loop has no start")
    vlock = fitting.lock_voltage(fit, mode, n)
    if vlock is None:
        raise LoopError(f"mode {mode} does not reach {target / 1e9:.3f} GHz in the control window")
    gain = fitting.gain(fit, mode, vlock)
    reading = fitting.count_reading(fit, mode, n)
    code = fitting.trim_code(fit, n, reading, mode=mode)
    table = tuning_table(fit.curves[mode])
    print(f"looprun: corner {context.corner}, N = {n}, target {target / 1e9:.3f} GHz, mode {mode}, "
          f"lock voltage {vlock:.4f} V, gain {gain / 1e9:.3f} GHz/V, count {reading} at vmid, code {code}",
          flush=True)

    figures, failures, transistor = {}, [], None
    try:
        settling, transistor = settling_run(context, n, mode, vlock, code, table, fit.cvar_F, fit.div_delay_s)
        figures.update(settling)
    except RUN_ERRORS as error:
        failures.append(f"settling run: {error}")
        print(f"looprun: settling run failed: {error}", flush=True)
    try:
        figures.update(cycles_runs(context, n, mode, vlock, code, gain))
    except RUN_ERRORS as error:
        failures.append(f"ten cycles: {error}")
        print(f"looprun: ten cycles failed: {error}", flush=True)

    # Any failure of the model, a missing module included, leaves the agreement unmeasured.
    if transistor is not None:
        try:
            model = model_step(fit, mode, code, vlock, n, context.folder / "model")
            percent, (peak_tr, settle_tr, peak_model, settle_model) = agreement(transistor, model)
            rest_tr, rest_model = settled_error(*transistor), settled_error(*same_span(model, transistor))
            print(f"looprun: peak error {peak_tr * 1e12:.1f} ps on transistors, {peak_model * 1e12:.1f} ps "
                  f"in the model; settling {settle_tr * 1e9:.1f} and {settle_model * 1e9:.1f} ns; settled error "
                  f"{rest_tr * 1e12:+.2f} and {rest_model * 1e12:+.2f} ps", flush=True)
            figures["agreement_pct"] = percent
            figures["settled_error_ps"] = rest_tr * 1e12
            figures["model_settled_error_ps"] = rest_model * 1e12
        except Exception as error:
            failures.append(f"the model's phase step could not be compared: {error}")
            print(f"looprun: {failures[-1]}", flush=True)

    figures.update({"code": code, "mode": mode, "lock_v": vlock})
    figures = {name: int(value) if isinstance(value, (int, np.integer)) else float(value)
               for name, value in figures.items()}
    if failures:
        raise LoopError("; ".join(failures), figures)
    return figures
