"""Charge pump and detector bench."""

import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import spice, waves  # noqa: E402
from boltmodepll.pump import (COMMON, EDGE, INPUTS, LOOP, PERIOD, charge_per_cycle, check_bias,  # noqa: E402
                              clock_edges, clock_pwl, code_levels, control_lines, group_skew,
                              mismatch_pct, parse_points, series, series_rppd, window_points,
                              worst_magnitude, zero_crossing)

CODES = (1, 8, 15)
TARGET_UA = 40.0
FIRST = 2e-9
OFFSET = 300e-12
CYCLES = 12
SKIP = 1
PRESET_START = 5e-9
PRESET_TIME = 1.5e-6
PRESET_EARLY = 160e-9
PRESET_FROM = 0.25
WORKERS = 3

# release from hold
RELEASE_CYCLES = 2
RELEASE_LEAD = 1e-9
RELEASE_RUN = 30e-9
RELEASE_FINAL = 5e-9
RELEASE_TOLERANCE = 0.05

# leakage in hold
LEAK_LEAD = 300e-12
LEAK_SKIP = 2
LEAK_CYCLES = 6

# static offset
# doc/vco.md gives the 6.0 GHz lock voltage at the typical corner only, so slow and fast
# take the middle of their control windows. slow_cold and fast_hot take the 6.0 GHz point of the
# mode whose range is centred nearest it, as the block fit holds it, on the vco bench's curves
# there (design runs on 6587a1b: mode 2 at 0.412 V and mode 1 at 0.561 V).
LOCK_VCTRL = {"typ": 0.67, "slow": 0.545, "fast": 0.605, "slow_cold": 0.41, "fast_hot": 0.56}
OFFSET_CODE = 8
OFFSET_SKEWS = (-30e-12, 0.0, 30e-12)
OFFSET_SKIP = 3
OFFSET_CYCLES = 5

# settling after a steering edge: a lone up pulse, then a lone dn pulse, at the lock voltage
SETTLE_LEAD = 1.5e-9
SETTLE_SKEWS = (0.0, 0.0, SETTLE_LEAD, 0.0, -SETTLE_LEAD, 0.0)
SETTLE_SPAN = 1.2e-9
SETTLE_TOLERANCE = 0.05

# Charge per ps of skew near lock, vctrl free on the filter and an oscillator stand-in. These
# runs take 1 ps steps because at 2 ps ngspice stopped on a timestep too small at the fb edge.
GAIN_SKEWS = (-20e-12, -5e-12, 0.0, 5e-12, 20e-12)
GAIN_SKIP = 2
GAIN_CYCLES = 3
# oscillator capacitance behind its series rppd, near the fitted values at the N = 30 lock voltage
STANDIN_PF = 0.8
CMIM_DENSITY = 1.5e-15

DC_DECK = """charge pump currents
{common}
vm_iref iref iref_cp 0
xcp up upb dn dnb code3 code2 code1 code0 preset vmid iref_cp vctrl vdd 0 cp
vctrl vctrl 0 {window_low}

.options method=trap
.control
op
echo bias
print v(vmid) i(vm_iref)
{steps}
.endc
.end
"""

PFD_DECK = """detector and pump transient
{common}
{loop}
.ic v(vctrl)={window_mid} v(xlpf.vz)={window_mid}

.options method=trap
.tran 2p {stop} 0 2p
.control
run
wrdata pfd.dat v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(vctrl)
.endc
.end
"""

# The filter stays on vctrl, but the source holds it, so it draws no current once the
# operating point has charged it.
HELD_DECK = """{title}
{common}
{loop}
vctrl vctrl 0 {vctrl}

.options method=trap
.tran {step} {stop} 0 {step}
.control
run
wrdata {name}.dat {vectors}
.endc
.end
"""

PRESET_DECK = """preset transient
{common}
* up and dn idle, as with both clocks stopped
vlogic_up logic_up 0 {{vdd}}
xinv_up up logic_up vdd 0 sg13g2_inv_1
vlogic_upb logic_upb 0 0
xinv_upb upb logic_upb vdd 0 sg13g2_inv_1
vlogic_dn logic_dn 0 {{vdd}}
xinv_dn dn logic_dn vdd 0 sg13g2_inv_1
vlogic_dnb logic_dnb 0 0
xinv_dnb dnb logic_dnb vdd 0 sg13g2_inv_1

xcp up upb dn dnb code3 code2 code1 code0 preset vmid iref vctrl vdd 0 cp
xlpf vctrl 0 lpf
.ic v(vctrl)={preset_from} v(xlpf.vz)={preset_from}

.options method=trap
.tran 0.2n {stop} 0 0.2n
.control
run
wrdata preset.dat v(vctrl) v(vmid) v(xlpf.vz) v(preset)
.endc
.end
"""


# vctrl free: the pump drives the filter and the stand-in through an ammeter
FREE_DECK = """{title}
{common}
{inputs}
xcp up upb dn dnb code3 code2 code1 code0 preset vmid iref pump_out vdd 0 cp
vm_pump pump_out vctrl 0
xlpf vctrl 0 lpf
xrvco vctrl vco_tune 0 {series}
xcvco vco_tune 0 cap_cmim w={side:.3f}u l={side:.3f}u m=1

.ic v(vctrl)={vctrl:.4f} v(xlpf.vz)={vctrl:.4f} v(vco_tune)={vctrl:.4f}
.options method=trap
.tran {step} {stop:.6e} 0 {step}
.control
run
wrdata {name}.dat v(ref) v(fb) i(vm_pump)
.endc
.end
"""


def lock_voltage(corner, lock_mv=None):
    """Lock voltage of a corner in volts; a corner outside LOCK_VCTRL needs lock_mv."""
    if lock_mv is not None:
        if not 0 < lock_mv < 1500:
            raise spice.SimulationError(f"lock_mv = {lock_mv} is not a control voltage in mV")
        return lock_mv / 1e3
    if corner not in LOCK_VCTRL:
        raise spice.SimulationError(f"no lock voltage for corner {corner}: give one as lock_mv")
    return LOCK_VCTRL[corner]


def settle_time(time, current, start, stop, final, tolerance=SETTLE_TOLERANCE):
    """Time from start until current enters and stays within tolerance of final, up to stop."""
    time, current = series(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise waves.WaveformError(f"{start:.4e} to {stop:.4e} s is not inside the record "
                                  f"({time[0]:.4e} to {time[-1]:.4e} s)")
    if not final > 0:
        raise waves.WaveformError(f"the DC current {final!r} A is not positive")

    # last excursion outside the band
    inside = (time >= start) & (time <= stop)
    t, excess = time[inside], np.abs(current[inside] - final) - tolerance * final
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise waves.WaveformError(f"the current is still {current[inside][-1] * 1e6:.2f} uA against "
                                  f"{final * 1e6:.2f} uA at {stop:.4e} s")
    t0, t1 = t[last], t[last + 1]
    e0, e1 = excess[last], excess[last + 1]
    return float(t0 + e0 * (t1 - t0) / (e0 - e1) - start)


def skew_gain(skews, charges, inner, current):
    """Charge per second of skew between the two skews nearest -inner and +inner, over current."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != charges.shape or not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise waves.WaveformError("skews and charges must be equal, finite arrays")
    if not current > 0:
        raise waves.WaveformError(f"the DC current {current!r} A is not positive")
    low = int(np.argmin(np.abs(skews + inner)))
    high = int(np.argmin(np.abs(skews - inner)))
    if not skews[high] - skews[low] > inner:
        raise waves.WaveformError(f"no pair of skews about {inner * 1e12:.1f} ps either side")
    return float((charges[high] - charges[low]) / (skews[high] - skews[low]) / current)


def clock_source(offsets, vdd, stop):
    return f"pwl({clock_pwl(clock_edges(FIRST, offsets), vdd, stop=stop)})"


def pulses(time, value, level, start, stop):
    """(rise, fall) pairs of the high pulses that begin within [start, stop)."""
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    pairs = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size == 0:
            raise waves.WaveformError(f"pulse rising at {rise:.4e} s never falls")
        pairs.append((float(rise), float(later[0])))
    return pairs


def overlaps(up_pulses, down_pulses):
    """Time that each up pulse overlaps the down pulse nearest to it."""
    if not up_pulses or len(up_pulses) != len(down_pulses):
        raise waves.WaveformError(f"{len(up_pulses)} up pulses against {len(down_pulses)} down pulses")
    result = []
    for (up_rise, up_fall), (down_rise, down_fall) in zip(up_pulses, down_pulses):
        result.append(min(up_fall, down_fall) - max(up_rise, down_rise))
    return np.array(result)


def widths(pulse_list):
    return np.array([fall - rise for rise, fall in pulse_list])


def release_time(time, current, start, final_span, tolerance=RELEASE_TOLERANCE):
    """Time from start until current is and stays within tolerance of its mean over the last final_span."""
    time, current = series(time, current)
    end = time[-1]
    if final_span <= 0 or not time[0] <= start < end - final_span:
        raise waves.WaveformError(f"start at {start:.4e} s and a final span of {final_span:.4e} s "
                                  f"do not fit a record ending at {end:.4e} s")

    # final value
    tail = time >= end - final_span
    final = float(np.trapezoid(current[tail], time[tail]) / (time[tail][-1] - time[tail][0]))
    if final == 0.0:
        raise waves.WaveformError("the final current is zero")
    excess = np.abs(current - final) - tolerance * abs(final)

    # last excursion outside the band
    outside = np.nonzero((time >= start) & (excess > 0))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= end - final_span:
        raise waves.WaveformError(f"the current leaves the {tolerance:.0%} band at {time[last]:.4e} s, "
                                  "inside the final span")
    t0, t1 = time[last], time[last + 1]
    e0, e1 = excess[last], excess[last + 1]
    return float(t0 + e0 * (t1 - t0) / (e0 - e1) - start)


class Bench:
    """Decks of one corner, each run in its own folder on one ngspice thread."""

    def __init__(self, context):
        self.context = context
        self.vdd = context.vdd
        self.window = window_points(context.vdd)
        self.decks = {}
        self.vectors = {}
        self.dc_cases = []

    def common(self, levels):
        return COMMON.format(includes=self.context.include_lines(), controls=control_lines(levels, self.vdd))

    def loop(self, ref_offsets, fb_offsets, stop):
        """Detector, pump and filter on two clocks; None for a clock that stays low."""
        sources = [clock_source(offsets, self.vdd, stop) if offsets is not None else "0"
                   for offsets in (ref_offsets, fb_offsets)]
        return LOOP.format(ref_source=sources[0], fb_source=sources[1])

    def add_held(self, name, title, levels, ref_offsets, fb_offsets, vctrl, stop, step, vectors):
        """A transient with vctrl held by a source."""
        self.decks[name] = HELD_DECK.format(
            title=title, common=self.common(levels), loop=self.loop(ref_offsets, fb_offsets, stop),
            vctrl=f"{vctrl:.4f}", stop=f"{stop:.6e}", step=step, name=name,
            vectors=" ".join(f"v({v})" if v != "ivctrl" else "i(vctrl)" for v in vectors))
        self.vectors[name] = vectors

    def add_dc(self):
        """Up and down currents into the vctrl source at each code and window point."""
        levels = code_levels(0, preset=0, up=0, upb=1, dn=0, dnb=1)
        self.dc_cases = [(code, state, v) for code in CODES for state in ("up", "dn") for v in self.window]
        self.dc_cases += [(OFFSET_CODE, state, self.lock_vctrl()) for state in ("up", "dn")]

        # alter each kit inverter input and take an operating point
        steps = []
        for code, state, vctrl in self.dc_cases:
            bits = code_levels(code, up=int(state == "up"), upb=int(state != "up"),
                               dn=int(state == "dn"), dnb=int(state != "dn"))
            for name, level in bits.items():
                steps.append(f"alter vlogic_{name} dc = {0.0 if level else self.vdd}")
            steps.append(f"alter vctrl dc = {vctrl:.4f}")
            steps.append("op")
            steps.append("echo point")
            steps.append("print i(vctrl)")
        self.decks["dc"] = DC_DECK.format(common=self.common(levels), window_low=self.window[0],
                                          steps="\n".join(steps))

    def add_detector(self):
        """ref and fb aligned, then ref leading, then fb leading, with the pump and filter attached."""
        third = CYCLES // 3
        fb_offsets = [0.0] * third + [OFFSET] * third + [-OFFSET] * third
        stop = FIRST + CYCLES * PERIOD
        self.decks["pfd"] = PFD_DECK.format(
            common=self.common(code_levels(8, hold=0, preset=0)),
            loop=self.loop([0.0] * CYCLES, fb_offsets, stop),
            window_mid=self.window[1], stop=f"{stop:.6e}")

    def add_preset(self):
        stop = PRESET_START + PRESET_TIME
        preset = f"0 {self.vdd} {PRESET_START:.4e} {self.vdd} {PRESET_START + EDGE:.4e} 0"
        self.decks["preset"] = PRESET_DECK.format(common=self.common(code_levels(8, preset=preset)),
                                                  preset_from=PRESET_FROM, stop=stop)

    def add_release(self):
        """Hold falls ahead of a reference edge while fb stays low, so up rises and stays high."""
        release = FIRST + RELEASE_CYCLES * PERIOD - RELEASE_LEAD
        stop = release + RELEASE_RUN
        cycles = int(np.ceil((stop - FIRST) / PERIOD)) + 1
        hold = f"0 0 {release:.6e} 0 {release + EDGE:.6e} {self.vdd}"
        self.add_held("release", "release from hold", code_levels(8, hold=hold, preset=0),
                      [0.0] * cycles, None, self.window[1], stop, "2p", ["hold", "up", "ivctrl"])

    def add_leak(self):
        """Hold high with both clocks running and ref leading, at each window point."""
        cycles = LEAK_SKIP + LEAK_CYCLES + 1
        stop = FIRST + cycles * PERIOD
        for index, vctrl in enumerate(self.window):
            self.add_held(f"leak{index}", "pump leakage in hold", code_levels(15, hold=1, preset=0),
                          [0.0] * cycles, [LEAK_LEAD] * cycles, vctrl, stop, "5p", ["ref", "ivctrl"])

    def add_offset(self):
        """One run for each skew of fb against ref, at the lock voltage."""
        cycles = OFFSET_SKIP + OFFSET_CYCLES + 1
        stop = FIRST + cycles * PERIOD
        for index, skew in enumerate(OFFSET_SKEWS):
            self.add_held(f"offset{index}", "static offset", code_levels(OFFSET_CODE, hold=0, preset=0),
                          [0.0] * cycles, [skew] * cycles, self.lock_vctrl(), stop, "1p",
                          ["ref", "fb", "up", "dn", "ivctrl"])

    def lock_vctrl(self):
        return lock_voltage(self.context.corner, spice.parameter("lock_mv"))

    def add_settle(self):
        """A lone up pulse and a lone dn pulse, each longer than SETTLE_SPAN, at the lock voltage."""
        stop = FIRST + len(SETTLE_SKEWS) * PERIOD
        self.add_held("settle", "pump settling", code_levels(OFFSET_CODE, hold=0, preset=0),
                      [0.0] * len(SETTLE_SKEWS), list(SETTLE_SKEWS), self.lock_vctrl(), stop, "1p",
                      ["up", "dn", "ivctrl"])

    def add_gain(self):
        """One run for each skew near lock with vctrl free, loaded by the filter and an oscillator stand-in."""
        cycles = GAIN_SKIP + GAIN_CYCLES + 1
        stop = FIRST + cycles * PERIOD
        levels = code_levels(OFFSET_CODE, hold=0, preset=0)
        side = np.sqrt(STANDIN_PF * 1e-12 / CMIM_DENSITY) * 1e6
        for index, skew in enumerate(GAIN_SKEWS):
            sources = [clock_source(offsets, self.vdd, stop) for offsets in ([0.0] * cycles, [skew] * cycles)]
            name = f"gain{index}"
            self.decks[name] = FREE_DECK.format(
                title="charge per skew with vctrl free", common=self.common(levels),
                inputs=INPUTS.format(ref_source=sources[0], fb_source=sources[1]),
                series=series_rppd(self.context.netlist), side=side, vctrl=self.lock_vctrl(),
                step="1p", stop=stop, name=name)
            self.vectors[name] = ["ref", "fb", "ipump"]

    def run(self):
        """Run every deck, up to WORKERS at a time; return the logs."""
        def one(name):
            log = spice.run(self.decks[name], self.context.folder / name, name)
            print(f"  {name} run done", flush=True)
            return log

        workers = spice.parameter("workers", WORKERS, {1, 2, 3})
        print(f"  {len(self.decks)} runs: {', '.join(self.decks)}, {workers} at a time", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {name: pool.submit(one, name) for name in self.decks}
        return {name: future.result() for name, future in futures.items()}

    def data(self, name, vectors=None):
        return waves.read_wrdata(self.context.folder / name / f"{name}.dat", vectors or self.vectors[name])

    def dc_currents(self, log):
        """Up and down currents keyed by (code, vctrl)."""
        check_bias(log)
        values = dict(zip(self.dc_cases, parse_points(log, len(self.dc_cases))))

        # up current flows into the vctrl source, down current out of it
        up = {(c, v): values[(c, "up", v)] for c in CODES for v in self.window}
        down = {(c, v): -values[(c, "dn", v)] for c in CODES for v in self.window}
        lock = self.lock_vctrl()
        up[(OFFSET_CODE, lock)] = values[(OFFSET_CODE, "up", lock)]
        down[(OFFSET_CODE, lock)] = -values[(OFFSET_CODE, "dn", lock)]
        return up, down

    def detector(self):
        data = self.data("pfd", ["ref", "fb", "up", "upb", "dn", "dnb", "vctrl"])
        time = data["time"]
        half = self.vdd / 2
        third = CYCLES // 3

        # split the run into the three phase settings, skipping the first cycles of each
        results = {}
        for index, name in enumerate(("aligned", "ref_leads", "fb_leads")):
            start = FIRST + (index * third + SKIP) * PERIOD - PERIOD / 2
            stop = FIRST + (index + 1) * third * PERIOD - PERIOD / 2
            up = pulses(time, data["up"], half, start, stop)
            down = pulses(time, data["dn"], half, start, stop)
            results[name] = (up, down)

        # complements: each upb fall against the up rise nearest to it
        skews = []
        for true, complement in (("up", "upb"), ("dn", "dnb")):
            rises = waves.crossings(time, data[true], half, "rise")
            falls = waves.crossings(time, data[complement], half, "fall")
            if rises.size == 0 or falls.size == 0:
                raise waves.WaveformError(f"{true} or {complement} never switched")
            for rise in rises:
                skews.append(falls[np.argmin(np.abs(falls - rise))] - rise)
        return results, np.array(skews)

    def preset(self):
        stop = PRESET_START + PRESET_TIME
        data = self.data("preset", ["vctrl", "vmid", "vz", "preset"])
        if data["time"][-1] < stop * 0.999:
            raise spice.SimulationError("preset run stopped early")
        if data["preset"][-1] < self.vdd / 2:
            raise spice.SimulationError("preset never rose")
        error = data["vctrl"] - data["vmid"]
        early = float(np.interp(PRESET_START + PRESET_EARLY, data["time"], error))
        return float(error[-1]), early, float(data["vz"][-1] - data["vmid"][-1])

    def release(self):
        """Time from hold falling at the detector to the up current within its band, and to up rising."""
        data = self.data("release")
        time = data["time"]
        half = self.vdd / 2
        falls = waves.crossings(time, data["hold"], half, "fall")
        if falls.size != 1:
            raise waves.WaveformError(f"hold fell {falls.size} times, once expected")
        rises = waves.crossings(time, data["up"], half, "rise")
        rises = rises[rises > falls[0]]
        if rises.size == 0:
            raise waves.WaveformError("up never rose after the release")
        if data["up"][-1] < half:
            raise waves.WaveformError("up fell again with no feedback edge")
        final = np.mean(data["ivctrl"][time >= time[-1] - RELEASE_FINAL])
        if final <= 0:
            raise waves.WaveformError(f"the current into vctrl after the release is {final * 1e6:.2f} uA")
        settled = release_time(time, data["ivctrl"], falls[0], RELEASE_FINAL)
        return settled, rises[0] - falls[0], final

    def leak(self):
        """Average current into the vctrl source over whole reference cycles, at each window point."""
        result = []
        for index in range(len(self.window)):
            data = self.data(f"leak{index}")
            start = FIRST + LEAK_SKIP * PERIOD - PERIOD / 2
            charge = charge_per_cycle(data["time"], data["ivctrl"], start, LEAK_CYCLES)
            result.append(charge / PERIOD)
        return result

    def settle(self, up_dc, down_dc):
        """Time from each lone pulse's steering edge until its current stays within the band of DC."""
        data = self.data("settle")
        time = data["time"]
        half = self.vdd / 2
        result = {}
        for name, index, dc, sign in (("up", 2, up_dc, 1.0), ("dn", 4, down_dc, -1.0)):
            start = FIRST + index * PERIOD + min(SETTLE_SKEWS[index], 0.0) - PERIOD / 10
            rises = waves.crossings(time, data[name], half, "rise")
            rises = rises[(rises > start) & (rises < start + PERIOD / 2)]
            if rises.size != 1:
                raise waves.WaveformError(f"{rises.size} {name} edges for the lone {name} pulse, one expected")
            edge = float(rises[0])
            current = sign * data["ivctrl"]
            settled = settle_time(time, current, edge, edge + SETTLE_SPAN, dc)
            late = float(np.mean(current[(time > edge + SETTLE_SPAN - 200e-12) & (time <= edge + SETTLE_SPAN)]))
            result[name] = (settled, late / dc,
                            [float(np.interp(edge + x, time, current)) / dc for x in (50e-12, 100e-12, 200e-12)])
        return result

    def gain(self):
        """Charge per cycle into vctrl at each skew near lock, vctrl free."""
        skews, charges = [], []
        for index in range(len(GAIN_SKEWS)):
            data = self.data(f"gain{index}")
            start = FIRST + GAIN_SKIP * PERIOD - PERIOD / 2
            stop = start + GAIN_CYCLES * PERIOD
            skews.append(group_skew(data["time"], data["ref"], data["fb"], self.vdd / 2, start, stop))
            charges.append(charge_per_cycle(data["time"], data["ipump"], start, GAIN_CYCLES))
        return np.array(skews), np.array(charges)

    def offset(self):
        """Charge per cycle at each skew measured at the detector inputs."""
        skews, charges = [], []
        for index in range(len(OFFSET_SKEWS)):
            data = self.data(f"offset{index}")
            start = FIRST + OFFSET_SKIP * PERIOD - PERIOD / 2
            stop = start + OFFSET_CYCLES * PERIOD
            skews.append(group_skew(data["time"], data["ref"], data["fb"], self.vdd / 2, start, stop))
            charges.append(charge_per_cycle(data["time"], data["ivctrl"], start, OFFSET_CYCLES))
        return np.array(skews), np.array(charges)


def main():
    context = spice.context()
    vdd = context.vdd
    bench = Bench(context)
    window = bench.window
    print(f"cp bench at {context.corner}, vdd {vdd} V, {context.temp} C, "
          f"window {', '.join(f'{v} V' for v in window)}", flush=True)

    # decks
    bench.add_dc()
    bench.add_detector()
    bench.add_preset()
    bench.add_release()
    bench.add_leak()
    bench.add_offset()
    bench.add_settle()
    bench.add_gain()
    logs = bench.run()

    # pump currents from operating points
    up, down = bench.dc_currents(logs["dc"])
    worst = 0.0
    for code in CODES:
        ups = [up[(code, v)] for v in window]
        downs = [down[(code, v)] for v in window]
        print(f"  code {code:2d}: up " + " ".join(f"{i * 1e6:7.3f}" for i in ups)
              + " uA, down " + " ".join(f"{i * 1e6:7.3f}" for i in downs) + " uA", flush=True)
        errors = mismatch_pct(ups, downs)
        print("           mismatch " + " ".join(f"{e:+.2f}" for e in errors) + " %", flush=True)
        worst = worst_magnitude([worst, worst_magnitude(errors)])
    nearest = min(CODES, key=lambda c: abs(5.0 * c - TARGET_UA))
    up_nominal = up[(nearest, window[1])] * 1e6
    down_nominal = down[(nearest, window[1])] * 1e6

    # detector reset pulse and sign
    results, skews = bench.detector()
    reset = overlaps(*results["aligned"])
    lead_up = widths(results["ref_leads"][0]) - widths(results["ref_leads"][1])
    lead_down = widths(results["fb_leads"][1]) - widths(results["fb_leads"][0])
    print(f"  reset pulse {reset.min() * 1e12:.1f} to {reset.max() * 1e12:.1f} ps over {reset.size} cycles",
          flush=True)
    print(f"  ref leads by {OFFSET * 1e12:.0f} ps: up minus dn width {np.mean(lead_up) * 1e12:.1f} ps", flush=True)
    print(f"  fb leads by {OFFSET * 1e12:.0f} ps: dn minus up width {np.mean(lead_down) * 1e12:.1f} ps", flush=True)

    # preset onto the filter
    preset_error, preset_early, vz_error = bench.preset()
    print(f"  preset from {PRESET_FROM} V: vctrl - vmid after {PRESET_EARLY * 1e9:.0f} ns "
          f"{preset_early * 1e3:.1f} mV, vz - vmid at {PRESET_TIME * 1e9:.0f} ns {vz_error * 1e3:.1f} mV",
          flush=True)

    # release from hold
    release, wait, final = bench.release()
    print(f"  release at vctrl {window[1]} V: up rises {wait * 1e9:.3f} ns after hold falls, "
          f"current within {RELEASE_TOLERANCE:.0%} of {final * 1e6:.2f} uA after {release * 1e9:.3f} ns",
          flush=True)

    # leakage in hold
    leak = bench.leak()
    print("  hold with ref leading: " + ", ".join(f"{i * 1e9:+.3f} nA at {v} V" for i, v in zip(leak, window)),
          flush=True)

    # static offset
    offset_skews, charges = bench.offset()
    for skew, charge in zip(offset_skews, charges):
        print(f"  skew at the detector {skew * 1e12:+7.2f} ps: {charge * 1e15:+.4f} fC a cycle", flush=True)
    offset, gain, charge_zero = zero_crossing(offset_skews, charges)
    if gain <= 0:
        raise waves.WaveformError(f"charge falls as fb lags more ({gain * 1e6:.2f} uA): the detector's sign is wrong")
    residual = charges - (gain * offset_skews + charge_zero)
    print(f"  lock voltage {bench.lock_vctrl()} V, code {OFFSET_CODE}, "
          f"largest residual of the fit {np.max(np.abs(residual)) * 1e15:.4f} fC", flush=True)

    # settling after a steering edge, vctrl held
    lock = bench.lock_vctrl()
    up_dc, down_dc = up[(OFFSET_CODE, lock)], down[(OFFSET_CODE, lock)]
    settle = bench.settle(up_dc, down_dc)
    for name, dc in (("up", up_dc), ("dn", down_dc)):
        settled, late, early = settle[name]
        print(f"  lone {name} pulse at {lock} V, code {OFFSET_CODE}: within {SETTLE_TOLERANCE:.0%} of "
              f"{dc * 1e6:.2f} uA after {settled * 1e12:.1f} ps; "
              + ", ".join(f"{ratio:.3f}" for ratio in early) + " of DC at 50, 100, 200 ps; "
              f"{late:.3f} at {SETTLE_SPAN * 1e12:.0f} ps", flush=True)
    settle_worst = max(settle["up"][0], settle["dn"][0])

    # charge per ps of skew near lock, vctrl free
    gain_skews, gain_charges = bench.gain()
    for skew, charge in zip(gain_skews, gain_charges):
        print(f"  vctrl free, skew at the detector {skew * 1e12:+7.2f} ps: {charge * 1e15:+.4f} fC a cycle", flush=True)
    dc_mean = (up_dc + down_dc) / 2
    gain_ratio_5 = skew_gain(gain_skews, gain_charges, 5e-12, dc_mean)
    gain_ratio_20 = skew_gain(gain_skews, gain_charges, 20e-12, dc_mean)
    print(f"  charge per ps of skew over the DC current {dc_mean * 1e6:.2f} uA: {gain_ratio_5:.3f} within "
          f"+-5 ps, {gain_ratio_20:.3f} within +-20 ps", flush=True)

    print(f"icp_code = {nearest}")
    print(f"icp_up_ua = {up_nominal:.3f}")
    print(f"icp_dn_ua = {down_nominal:.3f}")
    print(f"icp_ratio = {(up_nominal + down_nominal) / 2 / (5.0 * nearest):.4f}")
    print(f"mismatch_pct = {worst:.3f}")
    print(f"reset_ps = {np.mean(reset) * 1e12:.1f}")
    print(f"reset_min_ps = {reset.min() * 1e12:.1f}")
    print(f"reset_max_ps = {reset.max() * 1e12:.1f}")
    print(f"ref_lead_ps = {np.mean(lead_up) * 1e12:.1f}")
    print(f"fb_lead_ps = {np.mean(lead_down) * 1e12:.1f}")
    print(f"complement_skew_ps = {worst_magnitude(skews) * 1e12:.1f}")
    print(f"preset_mv = {preset_error * 1e3:.2f}")
    print(f"preset_early_mv = {preset_early * 1e3:.2f}")
    print(f"release_ns = {release * 1e9:.3f}")
    print(f"hold_leak_na = {abs(worst_magnitude(leak)) * 1e9:.3f}")
    print(f"offset_ps = {offset * 1e12:.2f}")
    print(f"charge_fc = {charge_zero * 1e15:.4f}")
    print(f"offset_gain_ua = {gain * 1e6:.2f}")
    print(f"settle_up_ps = {settle['up'][0] * 1e12:.1f}")
    print(f"settle_dn_ps = {settle['dn'][0] * 1e12:.1f}")
    print(f"settle_ps = {settle_worst * 1e12:.1f}")
    print(f"settle_share = {settle_worst / reset.min():.3f}")
    print(f"skew_gain_5 = {gain_ratio_5:.4f}")
    print(f"skew_gain_20 = {gain_ratio_20:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError) as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
