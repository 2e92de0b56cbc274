"""Closed-loop lock bench."""

import argparse
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import phase, spice, tuning, waves  # noqa: E402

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
PRE_STOP = 24e-9
PRE_SETTLED = 14e-9
RELEASE_LEAD = 1e-9
MAIN_AFTER = 1.2e-6
CP_CODE = 8
START_KICK = 0.02
SPINE_LOAD = 200e-15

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
vref ref_src 0 pulse(0 {{vdd}} {ref_delay} 50p 50p {ref_high} {period})
rref ref_src ref_in 50

* control bits through kit inverters
{controls}

xpll ref_in clk_out clk fbclk vctrl {control_ports} vdd 0 pll

* loads: output spine, logic clock and counter clock inputs
xspine clk_out 0 cparasitic c={spine}
xclk_load clk_load clk vdd 0 sg13g2_inv_1
xfbclk_load fbclk_load fbclk vdd 0 sg13g2_inv_1

* filter and oscillator start
.ic v(xpll.xlpf.vz)={vlock} v(vctrl)={vlock}{kick}

.tran 1p {stop} 0 {max_step}
.control
save {saves}
run
rusage time
rusage tranpoints
wrdata {data} {vectors}
.endc
.end
"""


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

    def run(self, name, mode, vlock, stop, ref_delay, vectors, hold_release=None, max_step=MAX_STEP):
        deck = DECK.format(
            title=name, includes=self.includes, ref_delay=f"{ref_delay:.6e}", ref_high=f"{PERIOD / 2 - 50e-12:.6e}",
            period=f"{PERIOD:.6e}", controls=control_lines(levels_for(self.n, mode), hold_release),
            control_ports=control_ports(levels_for(self.n, mode)),
            spine=f"{SPINE_LOAD:.3e}", vlock=f"{vlock:.5f}", kick=self.kick, stop=f"{stop:.6e}",
            max_step=f"{max_step:.3e}", saves=" ".join(vectors.values()), data=f"{name}.dat",
            vectors=" ".join(vectors.values()))
        log = spice.run(deck, self.context.folder, name)
        data = waves.read_wrdata(self.context.folder / f"{name}.dat", list(vectors))
        return data, log

    def oscillator_frequency(self, mode, vctrl):
        name = f"sweep_m{mode}_{vctrl * 1000:.0f}mv"
        data, _ = self.run(name, mode, vctrl, SWEEP_STOP, 1e-9, OSCILLATOR, max_step=MAX_STEP)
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
    ranges = {}
    for mode in MODES:
        ranges[mode] = (bench.oscillator_frequency(mode, low), bench.oscillator_frequency(mode, high))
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
    points = [(low, ends[0])]
    for vctrl in voltages[1:-1]:
        points.append((vctrl, bench.oscillator_frequency(mode, vctrl)))
        print(f"lock_tr: {vctrl:.3f} V gives {points[-1][1] / 1e9:.4f} GHz", flush=True)
    points.append((high, ends[1]))
    curve = tuning.TuningCurve(points)
    vlock = curve.voltage_for(target)
    gain = curve.gain(vlock)
    print(f"lock_tr: lock voltage {vlock:.4f} V, oscillator gain {gain / 1e9:.3f} GHz/V", flush=True)
    return mode, vlock, gain


def align(bench, mode, vlock, half):
    """Pre-run in hold: time of the step, reference delay that puts it there, starting frequency."""
    pre_delay = 3e-9
    data, _ = bench.run("pre", mode, vlock, PRE_STOP, pre_delay, PRE)
    fb_edges = waves.crossings(data["time"], data["fb"], half, "rise")
    ref_edges = waves.crossings(data["time"], data["ref"], half, "rise")
    late_fb = fb_edges[fb_edges >= PRE_SETTLED]
    if late_fb.size == 0 or ref_edges.size == 0:
        raise phase.PhaseError(f"pre-run: {fb_edges.size} feedback and {ref_edges.size} reference edges, "
                               f"none usable after {PRE_SETTLED * 1e9:.0f} ns")
    t_fb = late_fb[0]
    start_frequency = waves.differential_frequency(data["time"], data["p1p"], data["p1n"],
                                                   start=PRE_SETTLED - 6e-9, stop=t_fb)
    # check the modulus before aligning on the divider's edges
    counted = fb_edges[fb_edges >= PRE_SETTLED - 6e-9]
    if counted.size < 2:
        raise phase.PhaseError(f"pre-run: {counted.size} feedback edges after {(PRE_SETTLED - 6e-9) * 1e9:.0f} ns")
    modulus = start_frequency * np.mean(np.diff(counted))
    if round(modulus) != bench.n:
        raise phase.PhaseError(f"pre-run: the divider divides by {modulus:.2f}, not {bench.n}")
    nearest_ref = ref_edges[np.argmin(np.abs(ref_edges - t_fb))]
    shift = (t_fb - STEP_ERROR) - nearest_ref

    # The detector keeps the order of the first edges it saw, so the reference train starts
    # in the first period: its first edge then precedes the first feedback edge.
    ref_delay = (pre_delay + shift) % PERIOD
    print(f"lock_tr: feedback edge at {t_fb * 1e9:.4f} ns, oscillator at {start_frequency / 1e9:.5f} GHz, "
          f"reference moved by {shift * 1e12:.1f} ps", flush=True)
    return t_fb - STEP_ERROR, ref_delay, start_frequency


def step_response(bench, mode, vlock, t_apply, ref_delay, half, after=MAIN_AFTER):
    """Main run from the step; phase error from the reference edge at the step onwards."""
    stop = t_apply + after
    print(f"lock_tr: main run to {stop * 1e6:.3f} us at steps of {MAX_STEP * 1e12:.1f} ps or less", flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    data, log = bench.run("main", mode, vlock, stop, ref_delay, MAIN, hold_release=t_apply - RELEASE_LEAD)
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lock_tr: main run took {child.ru_utime + child.ru_stime - used.ru_utime - used.ru_stime:.1f} s "
          f"of CPU by the operating system's count", flush=True)
    ref_edges = waves.crossings(data["time"], data["ref"], half, "rise")
    fb_edges = waves.crossings(data["time"], data["fb"], half, "rise")
    before = np.searchsorted(data["time"], t_apply - 50e-12)
    if data["dn"][before] > half or data["up"][before] > half:
        raise phase.PhaseError(f"the detector holds up or down just before the step at {t_apply * 1e9:.3f} ns, "
                               f"so it does not see the reference leading")
    t, error = phase.error_series(ref_edges, fb_edges)
    after_step = t >= t_apply - 20e-12
    t, error = t[after_step], error[after_step]
    if t.size == 0 or abs(t[0] - t_apply) > 20e-12:
        raise phase.PhaseError(f"no reference edge at the step, {t_apply * 1e9:.3f} ns")
    vctrl = np.interp(t, data["time"], data["vctrl"])
    np.savetxt(bench.context.folder / "phase_error.txt", np.column_stack([t - t_apply, error, vctrl]),
               header="time from step (s), feedback minus reference (s), vctrl (V)")
    print(f"lock_tr: error {error[0] * 1e12:.1f} ps at the step, {error[-1] * 1e12:.2f} ps at the end, "
          f"vctrl ends at {data['vctrl'][-1]:.4f} V", flush=True)
    return t, error, log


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

    mode, vlock, _ = tune(bench, mode, target, WINDOW_LOW, context.vdd - WINDOW_HEADROOM)
    t_apply, ref_delay, start_frequency = align(bench, mode, vlock, half)
    t, error, log = step_response(bench, mode, vlock, t_apply, ref_delay, half)
    settled = phase.settle_time(t, error, TOLERANCE, HOLD)

    print(f"settle_ns = {(settled - t_apply) * 1e9:.2f}")
    print(f"initial_error_ps = {error[0] * 1e12:.2f}")
    print(f"freq_error_mhz = {(start_frequency - target) / 1e6:.3f}")
    print(f"lock_v = {vlock:.4f}")
    print(f"cpu_s = {cpu_seconds(log):.1f}")
    print(f"steps = {time_points(log)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, phase.PhaseError, tuning.TuningError) as error:
        print(f"lock_tr failed: {error}", file=sys.stderr)
        sys.exit(1)
