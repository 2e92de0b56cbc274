"""Reference spur and static phase error bench."""

import concurrent.futures
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import fit as blockfit  # noqa: E402
from boltmodepll import pump, spice, tuning, waves  # noqa: E402

REFERENCE = 200e6
PERIOD = 1 / REFERENCE
MODES = (0, 1, 2)
RINGS = {0: (0, 0), 1: (1, 0), 2: (1, 1)}
WORKERS = 2

# oscillator runs
TUNE_STOP = 5e-9
TUNE_MEASURE = 2e-9
TUNE_STEP = 3e-12
KICK = 0.05
MIN_SWING = 0.05
KVCO_SPAN = 0.025
# vco_buf's input, 14.5 fF a side in an AC run at 6 GHz (typ, clkout on its outputs);
# vco_buf is not a cell of this bench
BUFFER_LOAD = 15e-15
CAP_FREQUENCY = 10e6
CAP_SIDE = 27.0

# detector and pump runs
FIRST = 2e-9
SKEWS = (-20e-12, 0.0, 20e-12)
SKIP = 2
STEP = 2e-12
RIPPLE_CYCLES = 2

# Mismatch draws follow the order of the instances in a deck, so every deck of a sample
# starts with the same blocks in the same order: oscillator and bias in the oscillator
# decks, bias, pump and filter in the pump decks. Whatever differs comes after them.
OSCILLATOR = """pfdcp {name}
{includes}
.global sub!
vsub sub! 0 0
vsupply vdd 0 {{vdd}}

xvco p1p p1n vctrl ring_a ring_b ib_xc ib_gm vco_en vdd 0 vco
xbias en ib_xc ib_gm ib_buf ib_cml iref vmid vdd 0 bias

* estimated vco_buf input on the tank
xload_p p1p 0 cap_cmim w={side:.2f}u l={side:.2f}u m=1
xload_n p1n 0 cap_cmim w={side:.2f}u l={side:.2f}u m=1

* receiving diodes of the bias outputs
xd_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xd_cml ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xd_iref iref iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* control bits from kit inverters; each logic_* source is the inverse of its bit
{controls}
"""

TUNE = """* control voltage through a small rppd, so that vctrl settles within the run
vcontrol control 0 {vctrl:.5f}
xrcontrol control vctrl 0 rppd w=1u l=4u m=1 b=0

.ic v(p1p)={{vdd+{kick}}} v(p1n)={{vdd-{kick}}}
.options method=trap
.tran {step} {stop} 0 {step}
.control
run
wrdata {name}.dat v(p1p) v(p1n)
.endc
.end
"""

# The oscillator stays at rest, so the operating point and a small-signal run give its
# leakage and capacitance on vctrl.
VARACTOR = """vcontrol vctrl 0 dc {vctrl:.5f} ac 1
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w={unit}u l={unit}u m=1

.options method=trap
.control
op
let leak = i(vcontrol)
echo leak $&leak
ac lin 1 {frequency} {frequency}
let vctrl_g = real(i(vcontrol))
let vctrl_b = imag(i(vcontrol))
let unit_b = imag(i(vunit))
echo susceptance $&vctrl_b $&unit_b
echo conductance $&vctrl_g
.endc
.end
"""

PUMP = """pfdcp {name}
{includes}
.global sub!
vsub sub! 0 0
vsupply vdd 0 {{vdd}}

xbias en ib_xc ib_gm ib_buf ib_cml iref vmid vdd 0 bias
vm_iref iref iref_cp 0
xcp up upb dn dnb code3 code2 code1 code0 preset vmid iref_cp pump_out vdd 0 cp
vm_pump pump_out vctrl 0
xlpf vctrl 0 lpf

* receiving diodes of the bias outputs
xd_xc ib_xc ib_xc 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xd_gm ib_gm ib_gm 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xd_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xd_cml ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* control bits from kit inverters; each logic_* source is the inverse of its bit
{controls}
"""

DC = """vctrl vctrl 0 {vctrl:.5f}

.options method=trap
.control
op
echo bias
print v(vmid) i(vm_iref)
{steps}
.endc
.end
"""

# The oscillator's capacitance stands in for it because its second harmonic on vctrl,
# at a phase that drifts from cycle to cycle while it runs free of the reference,
# would change the pump's charge from one cycle to the next.
FREE = """* the oscillator's capacitance, measured at the lock voltage, behind its own series rppd
xrvco vctrl vco_tune 0 rppd w={series_w:.4e} l={series_l:.4e} m=1 b=0
xcvco vco_tune 0 cap_cmim w={side:.3f}u l={side:.3f}u m=1

.ic v(vctrl)={vctrl:.5f} v(xlpf.vz)={vctrl:.5f}
.options method=trap
.tran 1p {stop} 0 {step}
.control
run
wrdata {name}.dat v(ref) v(fb) v(vctrl) i(vm_pump)
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def fourier_component(time, value, start, cycles, period=PERIOD):
    """Amplitude of the component at 1/period over whole periods from start.

    A polynomial drift that matches the mean of every period is taken out first, and a
    Hann window keeps the oscillator's harmonics out of the result.
    """
    time, value = pump.series(time, value)
    if cycles != int(cycles) or cycles < 2:
        raise waves.WaveformError(f"{cycles} periods: need a whole number of two or more")
    cycles = int(cycles)
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise waves.WaveformError(f"the record ({time[0]:.4e} to {time[-1]:.4e} s) does not cover "
                                  f"{start:.4e} to {stop:.4e} s")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 20 * cycles:
        raise waves.WaveformError(f"{inside} points over {cycles} periods, too few for a Fourier component")

    # resample on a uniform grid
    points = 4096 * cycles
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    sampled = np.interp(grid, time, value)

    # remove the drift
    phase = (grid - start) / period
    basis = np.vander(phase - cycles / 2, cycles)
    period_means = basis.reshape(cycles, -1, cycles).mean(axis=1)
    drift = np.linalg.solve(period_means, sampled.reshape(cycles, -1).mean(axis=1))
    residual = sampled - basis @ drift

    # windowed fundamental
    window = 0.5 - 0.5 * np.cos(2 * np.pi * phase / cycles)
    return float(2 * abs(np.sum(window * residual * np.exp(-2j * np.pi * phase))) / np.sum(window))


def spur_dbc(kvco, ripple, reference=REFERENCE):
    """Sideband of narrowband FM by a ripple of amplitude ripple (V) through gain kvco (Hz/V)."""
    if not (np.isfinite(kvco) and np.isfinite(ripple) and kvco > 0 and ripple > 0 and reference > 0):
        raise BenchError(f"a spur from gain {kvco} Hz/V and ripple {ripple} V: both must be positive")
    beta = kvco * ripple / reference
    return float(20 * math.log10(beta / 2))


def zero_skew(skews, charges):
    """Skew of zero charge, the slope there and whether two points bracket it.

    The charge bends where up and dn start together, since the two currents differ, so the
    crossing is interpolated between the neighbouring points that bracket it. Outside the
    points the nearest two are extended.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape or skews.size < 2:
        raise waves.WaveformError("need two or more (skew, charge) points")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise waves.WaveformError("a skew or charge is not finite")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if np.any(np.diff(skews) <= 0):
        raise waves.WaveformError("two points share one skew")
    if np.any(np.diff(charges) <= 0):
        raise waves.WaveformError("the charge does not rise as the feedback lags more, so the "
                                  "detector's sign is wrong or the points are noise")

    # bracketing pair, or the end pair nearest the crossing
    above = np.nonzero(charges >= 0)[0]
    if above.size == 0:
        index = skews.size - 2
    else:
        index = max(above[0] - 1, 0)
    x0, x1 = skews[index], skews[index + 1]
    y0, y1 = charges[index], charges[index + 1]
    slope = (y1 - y0) / (x1 - x0)
    return float(x0 - y0 / slope), float(slope), bool(y0 <= 0 <= y1)


def choose_mode(ranges, target):
    """Mode whose range holds target nearest its centre, from {mode: (f_window_low, f_window_high)}."""
    inside = [mode for mode, ends in ranges.items() if min(ends) <= target <= max(ends)]
    if not inside:
        raise tuning.TuningError(f"no mode reaches {target / 1e9:.3f} GHz in the control window")
    return min(inside, key=lambda mode: abs(target - 0.5 * sum(ranges[mode])))


def echo_values(log, label, count):
    """Numbers after the one echo line that starts with label."""
    found = re.findall(rf"^{label}((?:[ \t]+\S+)+)[ \t]*$", log, re.M)
    if len(found) != 1:
        raise spice.SimulationError(f"{len(found)} '{label}' lines in the log, one expected")
    words = found[0].split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise spice.SimulationError(f"'{label}' printed {' '.join(words)!r}")
    if len(values) != count or not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"'{label}' printed {' '.join(words)!r}, {count} finite numbers expected")
    return values


class Bench:
    """Decks of one corner and sample, each on one ngspice thread."""

    def __init__(self, context, n, code):
        self.context = context
        self.vdd = context.vdd
        self.n = n
        self.code = code
        self.workers = WORKERS
        self.target = n * REFERENCE
        self.window = (pump.WINDOW_LOW, round(self.vdd - pump.WINDOW_HEADROOM, 4))
        self.half = self.vdd / 2
        self.mode = None

    def oscillator_controls(self, mode):
        ring_a, ring_b = RINGS[mode]
        return pump.control_lines({"en": 1, "vco_en": 1, "ring_a": ring_a, "ring_b": ring_b}, self.vdd)

    def pump_controls(self, **others):
        return pump.control_lines(pump.code_levels(self.code, en=1, hold=0, preset=0, **others), self.vdd)

    def run(self, name, deck):
        log = spice.run(deck, self.context.folder / name, name)
        print(f"  {name} run done", flush=True)
        return log

    def parallel(self, jobs):
        """Run {name: deck} up to WORKERS at a time; return the logs."""
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {name: pool.submit(self.run, name, deck) for name, deck in jobs.items()}
        return {name: future.result() for name, future in futures.items()}

    def data(self, name, vectors):
        return waves.read_wrdata(self.context.folder / name / f"{name}.dat", vectors)

    # oscillator

    def oscillator(self, name, mode):
        return OSCILLATOR.format(name=name, includes=self.context.include_lines("transformer.spice", "vco.spice"),
                                 side=math.sqrt(BUFFER_LOAD * 1e15 / 1.5), controls=self.oscillator_controls(mode))

    def frequencies(self, points):
        """Oscillator frequency at each (mode, vctrl)."""
        names = {(mode, vctrl): f"tune_m{mode}_{vctrl * 1000:.1f}mv" for mode, vctrl in points}
        jobs = {name: self.oscillator(name, key[0]) + TUNE.format(
                    vctrl=key[1], kick=KICK, step=f"{TUNE_STEP:.3e}", stop=f"{TUNE_STOP:.4e}", name=name)
                for key, name in names.items()}
        self.parallel(jobs)
        result = {}
        for key, name in names.items():
            data = self.data(name, ["p1p", "p1n"])
            time = data["time"]
            start = time[-1] - TUNE_MEASURE
            swing = np.ptp((data["p1p"] - data["p1n"])[time >= start]) / 2
            if swing < MIN_SWING:
                raise BenchError(f"{name}: swing {swing * 1e3:.1f} mV, the oscillator did not start")
            result[key] = waves.differential_frequency(time, data["p1p"], data["p1n"], start=start)
            print(f"  mode {key[0]} at {key[1]:.4f} V: {result[key] / 1e9:.4f} GHz, swing {swing:.2f} V",
                  flush=True)
        return result

    def tune(self):
        """Mode, lock voltage and oscillator gain."""
        low, high = self.window
        ends = self.frequencies([(mode, v) for mode in MODES for v in (low, high)])
        ranges = {mode: (ends[(mode, low)], ends[(mode, high)]) for mode in MODES}
        self.mode = choose_mode(ranges, self.target)
        print(f"  mode {self.mode} chosen for {self.target / 1e9:.3f} GHz", flush=True)

        # secant from the window's ends, then a pair around the refined estimate
        f_low, f_high = ranges[self.mode]
        margin = (low + KVCO_SPAN, high - KVCO_SPAN)
        guess = float(np.clip(round(low + (self.target - f_low) * (high - low) / (f_high - f_low), 4), *margin))
        middle = self.frequencies([(self.mode, guess)])[(self.mode, guess)]
        curve = tuning.TuningCurve([(low, f_low), (guess, middle), (high, f_high)])
        estimate = float(np.clip(round(curve.voltage_for(self.target), 4), *margin))
        below, above = round(estimate - KVCO_SPAN, 4), round(estimate + KVCO_SPAN, 4)
        pair = self.frequencies([(self.mode, below), (self.mode, above)])
        kvco = (pair[(self.mode, above)] - pair[(self.mode, below)]) / (above - below)
        if kvco <= 0:
            raise BenchError(f"oscillator gain {kvco / 1e9:.3f} GHz/V is not positive")
        vlock = below + (self.target - pair[(self.mode, below)]) / kvco
        if not below - KVCO_SPAN <= vlock <= above + KVCO_SPAN:
            raise BenchError(f"lock voltage {vlock:.4f} V lies far outside the pair at {below} and {above} V")
        return vlock, kvco

    def varactor_deck(self, vlock):
        return self.oscillator("varactor", self.mode) + VARACTOR.format(
            vctrl=vlock, unit=CAP_SIDE, frequency=CAP_FREQUENCY)

    def varactor(self, log):
        """Leakage at rest, capacitance behind the series rppd, and the side of an equal cap_cmim."""
        leak = -echo_values(log, "leak", 1)[0]
        vctrl_b, unit_b = echo_values(log, "susceptance", 2)
        vctrl_g = echo_values(log, "conductance", 1)[0]
        omega = 2 * math.pi * CAP_FREQUENCY
        try:
            _, capacitance = blockfit.behind_series(CAP_FREQUENCY, -complex(vctrl_g, vctrl_b))
        except blockfit.FitError as error:
            raise BenchError(str(error))
        unit = -unit_b / omega
        if not (0 < capacitance < 10e-12 and 0 < unit < 10e-12):
            raise BenchError(f"capacitance {capacitance:.3e} F on vctrl, {unit:.3e} F of the unit cap_cmim")
        return leak, capacitance, CAP_SIDE * math.sqrt(capacitance / unit)

    # detector and pump

    def pump_head(self, name, **levels):
        return PUMP.format(name=name, includes=self.context.include_lines(), controls=self.pump_controls(**levels))

    def dc_deck(self, vlock):
        """Up current, down current and both off, at vlock."""
        steps = []
        for up, down in ((1, 0), (0, 1), (0, 0)):
            for bit, level in (("up", up), ("upb", 1 - up), ("dn", down), ("dnb", 1 - down)):
                steps.append(f"alter vlogic_{bit} dc = {0.0 if level else self.vdd}")
            steps += ["op", "echo point", "print i(vctrl)"]
        steps += ["let dump_offset = v(xcp.dump) - v(vctrl)", "echo dump $&dump_offset"]
        return (self.pump_head("dc", up=0, upb=1, dn=0, dnb=1)
                + DC.format(vctrl=vlock, steps="\n".join(steps)))

    def pump_deck(self, name, tail, ref_offsets, fb_offsets, stop):
        head = self.pump_head(name)
        sources = [f"pwl({pump.clock_pwl(pump.clock_edges(FIRST, offsets), self.vdd, stop=stop)})"
                   for offsets in (ref_offsets, fb_offsets)]
        return head + pump.INPUTS.format(ref_source=sources[0], fb_source=sources[1]) + tail

    def free_deck(self, name, vlock, skew, side, cycles):
        """Detector, pump and filter with vctrl free, fb at skew, for SKIP and then cycles reference cycles."""
        edges = SKIP + cycles
        stop = FIRST + (edges - 0.5) * PERIOD + PERIOD / 10
        series_w, series_l = blockfit.series_size(self.context.netlist)
        tail = FREE.format(side=side, series_w=series_w, series_l=series_l, vctrl=vlock, step=f"{STEP:.3e}",
                           stop=f"{stop:.6e}", name=name)
        return self.pump_deck(name, tail, [0.0] * edges, [skew] * edges, stop)

    def free(self, name, cycles):
        """Skew at the detector inputs, the pump's charge in each measured cycle, and the record."""
        data = self.data(name, ["ref", "fb", "vctrl", "ipump"])
        start = FIRST + SKIP * PERIOD - PERIOD / 2
        at_detector = pump.group_skew(data["time"], data["ref"], data["fb"], self.half,
                                      FIRST - PERIOD / 2, start + cycles * PERIOD)
        # the ammeter's current flows from the pump into vctrl
        charges = [pump.charge_per_cycle(data["time"], data["ipump"], start + k * PERIOD, 1)
                   for k in range(cycles)]
        return at_detector, charges, data


def main():
    context = spice.context()
    n = spice.parameter("n", 30, {29, 30})
    code = spice.parameter("code", 10, set(range(1, 16)))
    bench = Bench(context, n, code)
    # ngspice runs at once within one sample; signoff's -j runs samples beside each other
    bench.workers = spice.parameter("workers", WORKERS, {1, 2, 3})
    print(f"pfdcp bench at {context.corner}, sample seed {context.seed}, vdd {context.vdd} V, "
          f"{context.temp} C, N = {n}, pump code {code}", flush=True)

    # oscillator
    vlock, kvco = bench.tune()
    print(f"  lock voltage {vlock:.4f} V, oscillator gain {kvco / 1e9:.4f} GHz/V", flush=True)

    # pump currents and the oscillator's load on vctrl
    logs = bench.parallel({"dc": bench.dc_deck(vlock), "varactor": bench.varactor_deck(vlock)})
    pump.check_bias(logs["dc"])
    up, down, idle = pump.parse_points(logs["dc"], 3)
    down = -down
    mismatch = pump.mismatch_pct([up], [down])[0]
    dump_offset = echo_values(logs["dc"], "dump", 1)[0]
    vco_leak, c_vco, side = bench.varactor(logs["varactor"])
    print(f"  at {vlock:.4f} V: up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA, mismatch {mismatch:+.2f} %, "
          f"{idle * 1e9:+.3f} nA into vctrl and dump {dump_offset * 1e3:+.3f} mV from vctrl with both off",
          flush=True)
    print(f"  oscillator at rest: {c_vco * 1e12:.4f} pF behind its series rppd, {vco_leak * 1e9:+.4f} nA into vctrl",
          flush=True)

    # pump charge per cycle against skew
    points = {}
    names = {skew: f"free_{skew * 1e12:+.1f}ps" for skew in SKEWS}
    bench.parallel({names[skew]: bench.free_deck(names[skew], vlock, skew, side, 1) for skew in SKEWS})
    for skew in SKEWS:
        points[skew] = bench.free(names[skew], 1)[:2]
    offset = float(np.mean([points[s][0] - s for s in SKEWS]))

    def report(skew):
        at_detector, charges = points[skew]
        print(f"  source skew {skew * 1e12:+7.2f} ps, {at_detector * 1e12:+7.2f} ps at the detector: "
              + ", ".join(f"{q * 1e15:+.4f}" for q in charges) + " fC a cycle", flush=True)

    def crossing():
        at_detector = [points[s][0] for s in points]
        charges = [points[s][1][0] + vco_leak * PERIOD for s in points]
        return zero_skew(at_detector, charges)

    for skew in SKEWS:
        report(skew)
    estimate, _, _ = crossing()

    # ripple at the estimated crossing, which also refines it
    refine = round(estimate - offset, 14)
    for skew in [s for s in points if abs(s - refine) < 1e-12]:
        del points[skew]
    bench.parallel({"ripple": bench.free_deck("ripple", vlock, refine, side, RIPPLE_CYCLES)})
    *points[refine], data = bench.free("ripple", RIPPLE_CYCLES)
    report(refine)
    error, slope, bracketed = crossing()
    print(f"  zero charge at {error * 1e12:+.3f} ps at the detector, slope {slope * 1e6:.2f} uA"
          + ("" if bracketed else ", extended beyond the points"), flush=True)

    # ripple and spur
    start = FIRST + SKIP * PERIOD - PERIOD / 2
    v1 = fourier_component(data["time"], data["vctrl"], start, RIPPLE_CYCLES)
    print(f"  ripple at {REFERENCE / 1e6:.0f} MHz {v1 * 1e6:.3f} uV", flush=True)

    print(f"mode = {bench.mode}")
    print(f"lock_v = {vlock:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"code = {code}")
    print(f"icp_up_ua = {up * 1e6:.3f}")
    print(f"icp_dn_ua = {down * 1e6:.3f}")
    print(f"mismatch_pct = {mismatch:.3f}")
    print(f"dump_offset_mv = {dump_offset * 1e3:.3f}")
    print(f"cvco_pf = {c_vco * 1e12:.4f}")
    print(f"slope_ua = {slope * 1e6:.2f}")
    print(f"ripple_mv = {v1 * 1e3:.5f}")
    print(f"static_error_ps = {error * 1e12:.3f}")
    print(f"spur_dbc = {spur_dbc(kvco, v1):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, tuning.TuningError, BenchError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
