"""Closed-loop lock bench."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import fit, phase, spice, tuning, waves  # noqa: E402

REFERENCE = 200e6
PERIOD = 1 / REFERENCE
STEP_ERROR = 250e-12
TOLERANCE = 10e-12
HOLD = 300e-9
MAX_STEP = 3.3e-12
WINDOW_LOW = 0.25
WINDOW_HEADROOM = 0.30
SWEEP_POINTS = 5
SWEEP_STOP = 8e-9
SWEEP_MEASURE = 5e-9
EDGE = 50e-12
CP_CODE = 8
SWEEP_WORKERS = int(os.environ.get("BOLTMODEPLL_WORKERS", "3"))

# the logic's count: fbclk edges of both polarities over 128 cycles of the 100 MHz clk
VMID_SHARE = 0.46
COUNT_WINDOW = 1.28e-6
START_KICK = 0.02
SPINE_LOAD = 200e-15

# pre-run and step
PRE_DELAY = 3e-9
PRE_SETTLED = 14e-9
ALIGNED_CYCLES = 6
PRE_STOP = PRE_SETTLED + (ALIGNED_CYCLES + 2) * PERIOD
# pre-runs repeat until the oscillator starts this close to the target
START_TOLERANCE = 0.5e6
PRE_RUNS = 5
RELEASE_LEAD = 20e-9

# main run length after the step
SETTLE_LIMIT = 1000e-9
STOP_MARGIN = 20e-9
CEILING = SETTLE_LIMIT + HOLD + STOP_MARGIN
SEGMENT = 50e-9

BLOCKS = ("vco", "mmd", "refbuf", "pfd", "cp", "lpf", "bias", "vco_buf", "clkout", "div2_tspc")
LEVELS = {"vco": ["transformer.spice", "vco.spice"], "mmd": ["mmd.spice"]}

CONTROL_PORTS = ("bias_en", "vco_en", "ring_a", "ring_b", "p0", "p1", "p2", "p3",
                 "code3", "code2", "code1", "code0", "hold", "preset")
MODES = (0, 1, 2)
RINGS = {0: (0, 0), 1: (1, 0), 2: (1, 1)}

DECK = """lock_tr {title}
{includes}
.global sub!
vsub sub! 0 0

* The dynamic divider and detector nodes leave the operating point without a DC path,
* and Newton from the initial guess can run into NaN there. A 1 Gohm shunt on every node
* (under 1 nA on vctrl) and gmin stepping alone find it.
.option method=trap noopiter rshunt=1e9

vsupply vdd 0 {{vdd}}

* reference: CMOS levels, 50 ps edges, 50 ohm source
{reference}
rref ref_src ref_in 50

* control bits through kit inverters
{controls}

xpll ref_in clk_out clk fbclk vctrl phase_ok in_lo in_hi {control_ports} vdd 0 pll

* loads: output spine, then the logic's clock, counter clock and status inputs
xspine clk_out 0 cparasitic c={spine}
xclk_load clk_load clk vdd 0 sg13g2_inv_1
xfbclk_load fbclk_load fbclk vdd 0 sg13g2_inv_1
xphase_ok_load phase_ok_load phase_ok vdd 0 sg13g2_inv_1
xin_lo_load in_lo_load in_lo vdd 0 sg13g2_inv_1
xin_hi_load in_hi_load in_hi vdd 0 sg13g2_inv_1

* filter and oscillator start
.ic v(xpll.xlpf.vz)={vlock} v(vctrl)={vlock}{kick}

.tran 1p {stop} 0 {max_step}
{control}
.end
"""

BATCH = """.control
save {saves}
run
rusage time
rusage tranpoints
wrdata {data} {saves}
.endc"""


def parse_arguments():
    parser = argparse.ArgumentParser(description="closed-loop lock from a 250 ps phase error")
    parser.add_argument("--stand-in", default="",
                        help="comma-separated blocks replaced by spice/behavioural models, for bring-up only")
    arguments = parser.parse_args()
    stand_ins = [name for name in arguments.stand_in.split(",") if name]
    unknown = [name for name in stand_ins if name not in BLOCKS]
    if unknown:
        parser.error(f"unknown block {', '.join(unknown)}; blocks are {', '.join(BLOCKS)}")
    return stand_ins


def include_lines(context, stand_ins):
    """Stand-ins come first: ngspice keeps the first definition of a subcircuit."""
    lines = [f".include {spice.ROOT / 'spice' / 'behavioural' / (name + '.spice')}" for name in stand_ins]
    lines.append(context.include_lines())
    for block, files in LEVELS.items():
        if block not in stand_ins:
            lines += [f".include {spice.ROOT / 'spice' / name}" for name in files]
    lines.append(f".include {spice.ROOT / 'spice' / 'pll.spice'}")
    return "\n".join(lines)


def pulse_reference(delay):
    """200 MHz reference whose first edge starts rising at delay."""
    return (f"vref ref_src 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})")


def pwl_reference(rises):
    """Reference with its rising edges centred on the given times, each high for half a reference period."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size == 0 or not np.all(np.isfinite(rises)):
        raise phase.PhaseError("the reference needs one or more finite edge times")
    if rises[0] < EDGE or np.any(np.diff(rises) < PERIOD / 2 + 2 * EDGE):
        raise phase.PhaseError("reference edges must start after one edge time and leave room for the high half")
    points = [(0.0, "0")]
    for rise in rises:
        points += [(rise - EDGE / 2, "0"), (rise + EDGE / 2, "{vdd}"),
                   (rise + PERIOD / 2 - EDGE / 2, "{vdd}"), (rise + PERIOD / 2 + EDGE / 2, "0")]
    pairs = [f"{time:.9e} {value}" for time, value in points]
    lines = ["vref ref_src 0 pwl("]
    lines += ["+ " + " ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    lines.append("+ )")
    return "\n".join(lines)


def reference_plan(fb_edges, delay, after=CEILING):
    """Step time at the detector and the source's rising edges for the main run.

    The reference sits on the last ALIGNED_CYCLES feedback edges of fb_edges before the final
    one, then leads that final edge by STEP_ERROR and runs at the reference period for after.
    delay is the reference path's delay from the source to the detector.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.ndim != 1 or fb_edges.size < ALIGNED_CYCLES + 1:
        raise phase.PhaseError(f"{fb_edges.size} feedback edges to plan the reference, "
                               f"need {ALIGNED_CYCLES + 1}")
    if not np.all(np.isfinite(fb_edges)) or np.any(np.diff(fb_edges) <= 0) or not 0 <= delay < PERIOD:
        raise phase.PhaseError("feedback edges must increase and the path delay must lie within a period")
    if after <= 0:
        raise phase.PhaseError("the reference must run on after the step")
    aligned = fb_edges[-ALIGNED_CYCLES - 1:-1]
    t_step = fb_edges[-1] - STEP_ERROR
    stepped = t_step + PERIOD * np.arange(math.ceil(after / PERIOD) + 1)
    return t_step, np.concatenate([aligned, stepped]) - delay


def control_lines(levels, hold_release=None):
    """Kit inverters drive the control bits: hold has its own, the static bits share one per level."""
    lines = []
    if hold_release is None:
        lines.append("vdrive_hold drive_hold 0 " + ("0" if levels["hold"] else "{vdd}"))
    else:
        lines.append(f"vdrive_hold drive_hold 0 pwl(0 0 {hold_release:.6e} 0 {hold_release + 50e-12:.6e} {{vdd}})")
    lines.append("xdrive_hold hold drive_hold vdd 0 sg13g2_inv_1")

    # tie the static bits to the two shared drivers
    lines.append("vdrive_high drive_high 0 0")
    lines.append("xdrive_high static_high drive_high vdd 0 sg13g2_inv_1")
    lines.append("vdrive_low drive_low 0 {vdd}")
    lines.append("xdrive_low static_low drive_low vdd 0 sg13g2_inv_1")
    return "\n".join(lines)


def control_ports(levels):
    """Nodes on the pll's control ports, in its port order."""
    return " ".join("hold" if name == "hold" else ("static_high" if levels[name] else "static_low")
                    for name in CONTROL_PORTS)


def levels_for(n, mode):
    p = n - 16
    ring_a, ring_b = RINGS[mode]
    levels = {"bias_en": 1, "vco_en": 1, "ring_a": ring_a, "ring_b": ring_b,
              "p0": p & 1, "p1": p >> 1 & 1, "p2": p >> 2 & 1, "p3": p >> 3 & 1,
              "code3": CP_CODE >> 3 & 1, "code2": CP_CODE >> 2 & 1, "code1": CP_CODE >> 1 & 1,
              "code0": CP_CODE & 1, "hold": 1, "preset": 0}
    return levels


class Bench:
    def __init__(self, context, stand_ins, n):
        self.context = context
        self.stand_ins = stand_ins
        self.n = n
        self.includes = include_lines(context, stand_ins)
        self.kick = "" if "vco" in stand_ins else \
            f" v(xpll.p1p)={context.vdd + START_KICK:.4f} v(xpll.p1n)={context.vdd - START_KICK:.4f}"

    def deck(self, name, mode, vlock, stop, reference, control, hold_release=None, max_step=MAX_STEP):
        levels = levels_for(self.n, mode)
        return DECK.format(
            title=name, includes=self.includes, reference=reference,
            controls=control_lines(levels, hold_release), control_ports=control_ports(levels),
            spine=f"{SPINE_LOAD:.3e}", vlock=f"{vlock:.5f}", kick=self.kick, stop=f"{stop:.9e}",
            max_step=f"{max_step:.3e}", control=control)

    def run(self, name, mode, vlock, stop, reference, vectors, hold_release=None, max_step=MAX_STEP):
        """Batch run to stop; returns the saved vectors and the log."""
        control = BATCH.format(saves=" ".join(vectors.values()), data=f"{name}.dat")
        deck = self.deck(name, mode, vlock, stop, reference, control, hold_release, max_step)
        log = spice.run(deck, self.context.folder, name)
        data = waves.read_wrdata(self.context.folder / f"{name}.dat", list(vectors))
        return data, log

    def session(self, name, mode, vlock, stop, reference, vectors, hold_release=None):
        """Interactive run to stop, paused and resumed by the caller."""
        control = ".save " + " ".join(vectors.values())
        deck = self.deck(name, mode, vlock, stop, reference, control, hold_release)
        return spice.Session(deck, self.context.folder, name)

    def oscillator_frequency(self, mode, vctrl):
        name = f"sweep_m{mode}_{vctrl * 1000:.0f}mv"
        data, _ = self.run(name, mode, vctrl, SWEEP_STOP, pulse_reference(1e-9), OSCILLATOR)
        return waves.differential_frequency(data["time"], data["p1p"], data["p1n"],
                                            start=SWEEP_STOP - SWEEP_MEASURE)


OSCILLATOR = {"p1p": "v(xpll.p1p)", "p1n": "v(xpll.p1n)"}
PRE = {"ref": "v(xpll.ref)", "fb": "v(xpll.fb)", "p1p": "v(xpll.p1p)", "p1n": "v(xpll.p1n)"}
MAIN = {"ref": "v(xpll.ref)", "fb": "v(xpll.fb)", "vctrl": "v(vctrl)", "up": "v(xpll.up)", "dn": "v(xpll.dn)"}


def cpu_seconds(log):
    """ngspice times its analysis with getrusage, so this is CPU time, not wall time."""
    found = re.findall(r"(?im)^\s*total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not found:
        raise spice.SimulationError("ngspice reported no CPU time")
    return float(found[-1])


def time_points(log):
    found = re.findall(r"(?im)^\s*transient timepoints\s*=\s*([0-9.eE+-]+)", log)
    if not found:
        raise spice.SimulationError("ngspice reported no time-point count")
    return int(float(found[-1]))


def choose_mode(bench, target, low, high):
    """Mode whose measured range holds the target nearest its centre."""
    jobs = [(mode, vctrl) for mode in MODES for vctrl in (low, high)]
    found = sweep(bench, jobs)
    ranges = {mode: (found[(mode, low)], found[(mode, high)]) for mode in MODES}
    for mode in MODES:
        print(f"lock_tr: mode {mode} spans {ranges[mode][0] / 1e9:.4f} to {ranges[mode][1] / 1e9:.4f} GHz",
              flush=True)
    inside = [mode for mode, (f_low, f_high) in ranges.items() if min(f_low, f_high) <= target <= max(f_low, f_high)]
    if not inside:
        raise tuning.TuningError(f"no mode reaches {target / 1e9:.3f} GHz in the control window")
    best = min(inside, key=lambda mode: abs(target - 0.5 * sum(ranges[mode])))
    return best, ranges[best]


def tune(bench, mode, target, low, high):
    """Lock voltage and oscillator gain from a sweep of the control window in hold."""
    if mode is None:
        mode, ends = choose_mode(bench, target, low, high)
    else:
        ends = (bench.oscillator_frequency(mode, low), bench.oscillator_frequency(mode, high))
    print(f"lock_tr: mode {mode} chosen", flush=True)
    voltages = np.linspace(low, high, SWEEP_POINTS)
    inner = sweep(bench, [(mode, vctrl) for vctrl in voltages[1:-1]])
    points = [(low, ends[0])]
    for vctrl in voltages[1:-1]:
        points.append((vctrl, inner[(mode, vctrl)]))
        print(f"lock_tr: {vctrl:.3f} V gives {points[-1][1] / 1e9:.4f} GHz", flush=True)
    points.append((high, ends[1]))
    curve = tuning.TuningCurve(points)
    vlock = curve.voltage_for(target)
    gain = curve.gain(vlock)
    print(f"lock_tr: lock voltage {vlock:.4f} V, oscillator gain {gain / 1e9:.3f} GHz/V", flush=True)
    return mode, vlock, gain, curve


def sweep(bench, jobs):
    """Oscillator frequency at each (mode, vctrl), SWEEP_WORKERS ngspice runs at a time."""
    with concurrent.futures.ThreadPoolExecutor(SWEEP_WORKERS) as pool:
        futures = {job: pool.submit(bench.oscillator_frequency, *job) for job in jobs}
        return {job: future.result() for job, future in futures.items()}


def trimmed_code(curve, mode, n, vdd):
    """Pump code that the logic's trim picks from its 128-cycle count at vmid, with its trim line."""
    f_vmid = curve.frequency(VMID_SHARE * vdd)
    count256 = int(math.floor(f_vmid * COUNT_WINDOW / n + 0.5))
    code = fit.trim_rule(fit.rtl_trim_line(), mode, n, count256)
    print(f"lock_tr: {f_vmid / 1e9:.4f} GHz at vmid reads {count256} of 256, trim code {code}", flush=True)
    return code


def align(bench, mode, vlock, half, name="pre"):
    """Pre-run in hold: step time, reference edges for the main run and the starting frequency."""
    data, _ = bench.run(name, mode, vlock, PRE_STOP, pulse_reference(PRE_DELAY), PRE)
    fb_edges = waves.crossings(data["time"], data["fb"], half, "rise")
    ref_edges = waves.crossings(data["time"], data["ref"], half, "rise")
    settled = fb_edges[fb_edges >= PRE_SETTLED][:ALIGNED_CYCLES + 1]
    late_ref = ref_edges[ref_edges >= PRE_SETTLED]
    if settled.size < ALIGNED_CYCLES + 1 or late_ref.size < 2:
        raise phase.PhaseError(f"pre-run: {settled.size} feedback and {late_ref.size} reference edges "
                               f"after {PRE_SETTLED * 1e9:.0f} ns, need {ALIGNED_CYCLES + 1} and 2")
    start_frequency = waves.differential_frequency(data["time"], data["p1p"], data["p1n"],
                                                   start=settled[0], stop=settled[-1])

    # check the modulus before aligning on the divider's edges
    modulus = start_frequency * np.mean(np.diff(settled))
    if round(modulus) != bench.n:
        raise phase.PhaseError(f"pre-run: the divider divides by {modulus:.2f}, not {bench.n}")

    # reference path delay
    delays = (late_ref - PRE_DELAY - EDGE / 2) % PERIOD
    delay = float(np.median(delays))

    # Until the first aligned reference edge the detector sees feedback edges alone and holds dn.
    # That edge clears it two cycles before the release, so the pump starts from an idle detector.
    t_step, rises = reference_plan(settled, delay)
    print(f"lock_tr: feedback edges every {np.mean(np.diff(settled)) * 1e9:.4f} ns, oscillator at "
          f"{start_frequency / 1e9:.5f} GHz, reference path delay {delay * 1e12:.1f} ps "
          f"(spread {np.ptp(delays) * 1e12:.2f} ps), step at {t_step * 1e9:.4f} ns", flush=True)
    return t_step, rises, start_frequency


def settle_start(bench, mode, vlock, gain, target, half):
    """Pre-runs until the oscillator starts within START_TOLERANCE of the target."""
    # The oscillator's start moves vctrl through the varactors, so the sweep's short runs miss
    # the settled frequency. Each new start takes the gain from the last two pre-runs.
    tried = []
    for index in range(1, PRE_RUNS + 1):
        t_step, rises, start_frequency = align(bench, mode, vlock, half, name=f"pre{index}")
        error = start_frequency - target
        print(f"lock_tr: pre-run {index} at {vlock:.4f} V runs {error / 1e6:+.3f} MHz from the target",
              flush=True)
        if abs(error) <= START_TOLERANCE:
            return vlock, t_step, rises, start_frequency
        tried.append((vlock, start_frequency))
        if len(tried) >= 2 and tried[-1][0] != tried[-2][0]:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            if slope > 0:
                gain = slope
        vlock -= error / gain
    raise phase.PhaseError(f"the oscillator still starts {error / 1e6:+.3f} MHz from the target after "
                           f"{PRE_RUNS} pre-runs, more than {START_TOLERANCE / 1e6:.1f} MHz")


def check_step(data, t_step, half):
    """The detector must be idle just before the step and see the reference leading just after it."""
    before = np.searchsorted(data["time"], t_step - EDGE)
    if data["dn"][before] > half or data["up"][before] > half:
        raise phase.PhaseError(f"the detector holds up or down just before the step at {t_step * 1e9:.3f} ns, "
                               f"so it is not idle at zero phase error")
    leading = np.searchsorted(data["time"], t_step + 0.8 * STEP_ERROR)
    if data["up"][leading] < half or data["dn"][leading] > half:
        raise phase.PhaseError(f"the detector does not see the reference leading at the step: up "
                               f"{data['up'][leading]:.2f} V, dn {data['dn'][leading]:.2f} V "
                               f"{0.8 * STEP_ERROR * 1e12:.0f} ps after it")


def phase_error(data, t_step, half):
    """Phase error before the step and from the reference edge at the step onwards."""
    ref_edges = waves.crossings(data["time"], data["ref"], half, "rise")
    fb_edges = waves.crossings(data["time"], data["fb"], half, "rise")
    t, error = phase.error_series(ref_edges, fb_edges)
    after_step = t >= t_step - 20e-12
    if not np.any(after_step) or abs(t[after_step][0] - t_step) > 20e-12:
        raise phase.PhaseError(f"no reference edge at the step, {t_step * 1e9:.3f} ns")
    return (t[~after_step], error[~after_step]), (t[after_step], error[after_step])


def step_response(bench, mode, vlock, t_step, rises, half):
    """Main run in segments until the error has settled and held, or to the ceiling."""
    ceiling = t_step + CEILING
    segments = math.ceil((ceiling - t_step) / SEGMENT)
    print(f"lock_tr: main run with hold released at {(t_step - RELEASE_LEAD) * 1e9:.3f} ns, "
          f"to {ceiling * 1e6:.3f} us at most in {segments} segments, "
          f"steps of {MAX_STEP * 1e12:.1f} ps or less", flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = 0.0
    with bench.session("main", mode, vlock, ceiling, pwl_reference(rises), MAIN,
                       hold_release=t_step - RELEASE_LEAD) as session:
        for index in range(1, segments + 1):
            stop = t_step + index * SEGMENT
            ended = session.advance(None if index == segments else stop)
            path = session.write_data("main.dat", MAIN.values())
            data = waves.read_wrdata(path, list(MAIN))
            reached = ceiling if ended else stop
            if data["time"][-1] < reached - MAX_STEP:
                raise spice.SimulationError(f"{path} ends at {data['time'][-1] * 1e9:.3f} ns, "
                                            f"short of {reached * 1e9:.3f} ns")

            # ngspice's analysis time runs on over the segments, so its last value is the total.
            total = cpu_seconds("\n".join(session.command("rusage time")))
            if total < cpu:
                raise spice.SimulationError(f"ngspice's analysis time fell from {cpu:.1f} to {total:.1f} s")
            cpu = total
            points = time_points("\n".join(session.command("rusage tranpoints")))

            # check the start once, then the settling
            before, (t, error) = phase_error(data, t_step, half)
            if index == 1:
                check_step(data, t_step, half)
                if before[1].size == 0:
                    raise phase.PhaseError("no reference edge reached the detector before the step")
                print(f"lock_tr: error before the step {np.mean(before[1]) * 1e12:.2f} ps on average, "
                      f"{np.max(np.abs(before[1])) * 1e12:.2f} ps at worst over {before[1].size} edges",
                      flush=True)
            done = phase.has_settled(t, error, TOLERANCE, HOLD)
            print(f"lock_tr: segment {index} to {data['time'][-1] * 1e9:.1f} ns, error {error[-1] * 1e12:.2f} ps, "
                  f"{cpu:.1f} s of CPU{', settled' if done else ''}", flush=True)
            if done or ended:
                break
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lock_tr: main run took {child.ru_utime + child.ru_stime - used.ru_utime - used.ru_stime:.1f} s "
          f"of CPU by the operating system's count", flush=True)

    vctrl = np.interp(t, data["time"], data["vctrl"])
    np.savetxt(bench.context.folder / "phase_error.txt", np.column_stack([t - t_step, error, vctrl]),
               header="time from step (s), feedback minus reference (s), vctrl (V)")
    print(f"lock_tr: error {error[0] * 1e12:.1f} ps at the step, {error[-1] * 1e12:.2f} ps at the end, "
          f"vctrl ends at {data['vctrl'][-1]:.4f} V", flush=True)
    return t, error, data["time"][-1], cpu, points


def main():
    stand_ins = parse_arguments()
    context = spice.context()
    n = spice.parameter("n", 30, {29, 30})
    mode = spice.parameter("mode", None, set(MODES))
    target = n * REFERENCE
    half = context.vdd / 2
    print(f"lock_tr: corner {context.corner}, modulus {n}, "
          f"target {target / 1e9:.3f} GHz, stand-ins: {', '.join(stand_ins) or 'none'}", flush=True)
    bench = Bench(context, stand_ins, n)

    global CP_CODE
    mode, vlock, gain, curve = tune(bench, mode, target, WINDOW_LOW, context.vdd - WINDOW_HEADROOM)
    CP_CODE = trimmed_code(curve, mode, n, context.vdd)
    vlock, t_step, rises, start_frequency = settle_start(bench, mode, vlock, gain, target, half)
    t, error, main_stop, cpu, points = step_response(bench, mode, vlock, t_step, rises, half)
    settled = phase.settle_time(t, error, TOLERANCE, HOLD)

    print(f"settle_ns = {(settled - t_step) * 1e9:.2f}")
    print(f"initial_error_ps = {error[0] * 1e12:.2f}")
    print(f"freq_error_mhz = {(start_frequency - target) / 1e6:.3f}")
    print(f"lock_v = {vlock:.4f}")
    print(f"cp_code = {CP_CODE}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"steps = {points}")
    print(f"main_stop_ns = {main_stop * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, phase.PhaseError, tuning.TuningError) as error:
        print(f"lock_tr failed: {error}", file=sys.stderr)
        sys.exit(1)
