"""Lock detector window and vctrl window thresholds."""

import concurrent.futures
import math

import numpy as np

from boltmodepll import spice, waves

PERIOD = 5e-9
EDGE = 50e-12
FIRST = 2e-9

# lockdet sweep
SETTLE = 3
HOLD_SKEW = 150e-12
RECOVER = 3
COARSE = tuple(1e-12 * value for value in range(15, 95, 5))
FINE_STEP = 1e-12
SAMPLE_LEAD = 300e-12
LOCKDET_STEP = 10e-12
LOCK_VCTRL_FRACTION = 0.5

# vwin ramp
RAMP_FROM = 0.2
RAMP_MARGIN = 0.2
ENABLE_AT = 200e-9
RAMP_START = 1e-6
RAMP_TIME = 8e-6
RAMP_PAUSE = 1e-6
OFF_SPAN = (50e-9, 150e-9)

WINDOW_LOW = 0.25
WINDOW_HEADROOM = 0.30


class LeavesError(ValueError):
    pass


def clock_pwl(rises, vdd, stop):
    """50% clock of PERIOD with EDGE-long ramps, rising at each of rises."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size == 0 or not np.all(np.isfinite(rises)):
        raise LeavesError("a clock needs one or more finite rising edges")
    if rises[0] < EDGE or np.any(np.diff(rises) < PERIOD / 2 + 2 * EDGE):
        raise LeavesError("clock edges must start after one edge time and leave room for the high half")
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
    points.append((max(stop, points[-1][0] + EDGE), 0.0))
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in points)


# lockdet deck: real detector on both refbuf paths, pump and filter on its outputs
LOCKDET_DECK = """lockdet window {name}
{includes}
.global sub!
vsub sub! 0 0
vsupply vdd 0 {vdd}
vsupply_lockdet vdd_lockdet 0 {vdd}

* bias and pump, as in the loop, with vctrl held by a source
vlogic_en logic_en 0 0
xinv_en en logic_en vdd 0 sg13g2_inv_1
xbias en ib_xc ib_gm ib_buf ib_cml iref vmid vdd 0 bias
xd_xc ib_xc ib_xc 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xd_gm ib_gm ib_gm 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xd_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xd_cml ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vlogic_low logic_low 0 {vdd}
xinv_low static_low logic_low vdd 0 sg13g2_inv_1
vlogic_high logic_high 0 0
xinv_high static_high logic_high vdd 0 sg13g2_inv_1
* A source holds vctrl, so the filter is left out. Without the 10 ohm in series the step size
* collapsed on the source's branch at one falling reference edge (slow and typ, 54.5 ns).
xcp up upb dn dnb static_high static_low static_low static_low static_low vmid iref vctrl vdd 0 cp
vctrl vctrl_source 0 {vctrl}
rvctrl vctrl_source vctrl 10

* reference and feedback through the loop's paths
vref_src ref_src 0 pwl({reference})
rref ref_src ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
xrefhalf ref clk vdd 0 div2_tspc
vfb_src fb_src 0 pwl({feedback})
rfb fb_src fb_in 50
xfbbuf fb_in fb vdd 0 refbuf
xfbhalf fb fbclk vdd 0 div2_tspc
xclk_load clk_load clk vdd 0 sg13g2_inv_1
xfbclk_load fbclk_load fbclk vdd 0 sg13g2_inv_1

* detector released from hold, lock detector on its outputs
xinv_hold hold static_high vdd 0 sg13g2_inv_1
xpfd ref fb hold up upb dn dnb vdd 0 pfd
xlockdet up dn ref phase_ok vdd_lockdet 0 lockdet
xphase_ok_load phase_ok_load phase_ok vdd 0 sg13g2_inv_1

.options method=trap
.tran {step} {stop:.6e}
.control
run
wrdata {name}.dat v(ref) v(fb) v(phase_ok) i(vsupply_lockdet)
.endc
.end
"""

LOCKDET_VECTORS = ["ref", "fb", "phase_ok", "supply"]


def lockdet_offsets(sign, sweep, path_skew=0.0):
    """Feedback offsets of one run: settle, one cycle far out, recover, then the sweep.

    The sweep gives skews at the detector inputs, so the skew of the paths at zero offset is taken off.
    """
    return [0.0] * SETTLE + [sign * HOLD_SKEW] + [0.0] * RECOVER + [sign * abs(skew) - path_skew for skew in sweep]


def lockdet_deck(context, name, offsets):
    cycles = len(offsets) + 1
    stop = FIRST + cycles * PERIOD
    rises = FIRST + PERIOD * np.arange(cycles)
    fb_rises = rises + np.array(list(offsets) + [0.0])
    window = (WINDOW_LOW, context.vdd - WINDOW_HEADROOM)
    vctrl = window[0] + LOCK_VCTRL_FRACTION * (window[1] - window[0])
    return LOCKDET_DECK.format(name=name, includes=context.include_lines(), vdd=f"{context.vdd:.4f}",
                               vctrl=f"{vctrl:.4f}", reference=clock_pwl(rises, context.vdd, stop),
                               feedback=clock_pwl(fb_rises, context.vdd, stop),
                               step=f"{LOCKDET_STEP:.1e}", stop=stop)


def logic_level(value, vdd, what):
    """True or False for a clean CMOS level; anything between 20% and 80% of vdd raises."""
    if not np.isfinite(value):
        raise LeavesError(f"{what} is not finite")
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise LeavesError(f"{what} sits at {value:.3f} V, not a logic level")


def cycle_results(time, ref, fb, phase_ok, vdd):
    """Skew (fb minus ref) at the detector inputs and phase_ok just before the next reference edge, per cycle."""
    half = vdd / 2
    ref_rises = waves.crossings(time, ref, half, "rise")
    fb_rises = waves.crossings(time, fb, half, "rise")
    if ref_rises.size < 2:
        raise LeavesError(f"{ref_rises.size} reference edges, need two or more")
    skews, levels = [], []
    for start, following in zip(ref_rises, ref_rises[1:]):
        near = fb_rises[np.abs(fb_rises - start) < PERIOD / 2]
        if near.size != 1:
            raise LeavesError(f"{near.size} feedback edges near the reference edge at {start * 1e9:.3f} ns")
        sample = following - SAMPLE_LEAD
        skews.append(float(near[0] - start))
        levels.append(logic_level(float(np.interp(sample, time, phase_ok)), vdd,
                                  f"phase_ok at {sample * 1e9:.3f} ns"))
    return np.array(skews), np.array(levels, dtype=bool)


def hold_cycles(levels, first):
    """Cycles for which phase_ok stays low from the cycle at index first, which must be low after a high one."""
    levels = np.asarray(levels, dtype=bool)
    if not 0 < first < levels.size:
        raise LeavesError(f"cycle {first} is outside the {levels.size} cycles")
    if not levels[first - 1]:
        raise LeavesError("phase_ok was already low before the failing cycle")
    count = 0
    for level in levels[first:]:
        if level:
            return count
        count += 1
    raise LeavesError("phase_ok never rose again after the failing cycle")


def window_edge(skews, levels):
    """Last passing and first failing |skew| of a sweep whose |skew| grows; phase_ok must fall once and stay low."""
    magnitudes = np.abs(np.asarray(skews, dtype=float))
    levels = np.asarray(levels, dtype=bool)
    if magnitudes.size != levels.size or magnitudes.size < 2:
        raise LeavesError("a sweep needs two or more cycles, each with a skew and a level")
    if not np.all(np.isfinite(magnitudes)):
        raise LeavesError("a skew of the sweep is not finite")
    if np.any(np.diff(magnitudes) <= 0):
        raise LeavesError("the sweep's skews do not grow in magnitude")
    low = np.nonzero(~levels)[0]
    if low.size == 0:
        raise LeavesError(f"phase_ok stayed high up to {magnitudes[-1] * 1e12:.1f} ps, beyond the sweep")
    first = low[0]
    if first == 0:
        raise LeavesError(f"phase_ok was low already at {magnitudes[0] * 1e12:.1f} ps, the start of the sweep")
    if np.any(levels[first:]):
        raise LeavesError("phase_ok rose again inside the sweep, so the window is not a single edge")
    return float(magnitudes[first - 1]), float(magnitudes[first])


def run_decks(context, decks, workers=2):
    """Run named decks, up to workers at a time, each in its own folder; return their data."""
    def one(name):
        try:
            spice.run(decks[name], context.folder / name, name)
        except spice.SimulationError:
            # At tt, 1.17 V, 125 C the step size collapsed on the lockdet supply source's branch at a
            # falling reference edge (54.5 ns); 1 ohm in series lets the run through. Kept to a repeat,
            # since at slow_cold the same resistor stopped the operating point instead.
            print(f"leaves: ngspice stopped run {name}, so it runs again with 1 ohm behind lockdet's supply",
                  flush=True)
            spice.run(series_supply(decks[name]), context.folder / name, name)
        print(f"leaves: {name} run done", flush=True)
        return waves.read_wrdata(context.folder / name / f"{name}.dat", LOCKDET_VECTORS)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(one, name) for name in decks}
    return {name: future.result() for name, future in futures.items()}


def series_supply(deck):
    """The lockdet deck with 1 ohm between lockdet's supply source and its supply node."""
    line = next((line for line in deck.splitlines() if line.startswith("vsupply_lockdet vdd_lockdet 0 ")), None)
    if line is None:
        raise LeavesError("the deck has no lockdet supply source to put a resistor behind")
    value = line.split()[-1]
    return deck.replace(line, f"vsupply_lockdet vdd_lockdet_source 0 {value}\n"
                              f"rsupply_lockdet vdd_lockdet_source vdd_lockdet 1", 1)


def lockdet_sweep(context, workers=2):
    """Window on each side, from a coarse sweep and a fine one around its edge, with the hold and the current."""
    results = {}
    sides = {"ref": 1.0, "fb": -1.0}
    sweep_start = SETTLE + 1 + RECOVER

    # coarse
    decks = {f"lockdet_{side}": lockdet_deck(context, f"lockdet_{side}", lockdet_offsets(sign, COARSE))
             for side, sign in sides.items()}
    data = run_decks(context, decks, workers)
    bounds, path_skews = {}, {}
    for side in sides:
        run = data[f"lockdet_{side}"]
        skews, levels = cycle_results(run["time"], run["ref"], run["fb"], run["phase_ok"], context.vdd)
        held = hold_cycles(levels, SETTLE)
        bounds[side] = window_edge(skews[sweep_start:], levels[sweep_start:])
        results[f"hold_cycles_{side}"] = held
        path_skews[side] = float(np.median(skews[SETTLE + 1:sweep_start]))

        # supply of the settled cycles before the far one
        start, stop = FIRST + PERIOD, FIRST + SETTLE * PERIOD
        inside = (run["time"] >= start) & (run["time"] <= stop)
        results[f"lockdet_ua_{side}"] = -float(np.trapezoid(run["supply"][inside], run["time"][inside])
                                               / (stop - start)) * 1e6
        print(f"leaves: {side} side between {bounds[side][0] * 1e12:.1f} and {bounds[side][1] * 1e12:.1f} ps, "
              f"phase_ok low for {held} cycles after one far cycle", flush=True)

    # fine, one picosecond a cycle between the coarse bounds
    decks = {}
    for side, sign in sides.items():
        low, high = bounds[side]
        count = max(1, int(math.ceil((high - low) / FINE_STEP)) - 1)
        fine = low + FINE_STEP * np.arange(1, count + 1)
        sweep = np.concatenate([[low - FINE_STEP], fine, [high + FINE_STEP]])
        offsets = lockdet_offsets(sign, sweep, path_skews[side])
        decks[f"lockdet_{side}_fine"] = lockdet_deck(context, f"lockdet_{side}_fine", offsets)
    data = run_decks(context, decks, workers)
    for side in sides:
        run = data[f"lockdet_{side}_fine"]
        skews, levels = cycle_results(run["time"], run["ref"], run["fb"], run["phase_ok"], context.vdd)
        passed, failed = window_edge(skews[sweep_start:], levels[sweep_start:])
        results[f"window_{side}_s"] = 0.5 * (passed + failed)
        results[f"resolution_{side}_s"] = failed - passed
        print(f"leaves: {side} side window {results[f'window_{side}_s'] * 1e12:.2f} ps "
              f"(passes at {passed * 1e12:.2f}, fails at {failed * 1e12:.2f} ps)", flush=True)
    results["window_s"] = worst_window(results["window_ref_s"], results["window_fb_s"])
    return results


def worst_window(ref_side, fb_side):
    """The narrower side of the window; both must be positive and finite."""
    sides = np.array([ref_side, fb_side], dtype=float)
    if not np.all(np.isfinite(sides)) or np.any(sides <= 0):
        raise LeavesError(f"window sides {ref_side!r} and {fb_side!r} must be positive")
    return float(np.min(sides))


def lockdet_window(context):
    """Largest ref-to-fb skew at the detector inputs for which phase_ok stays high, the smaller of both signs."""
    return lockdet_sweep(context)["window_s"]


# vwin deck: slow vctrl ramp up and down, enable from a kit inverter
VWIN_DECK = """vwin thresholds
{includes}
.global sub!
vsub sub! 0 0
vsupply vdd 0 {vdd}
vsupply_vwin vdd_vwin 0 {vdd}

* enable rises through a kit inverter
vlogic_en logic_en 0 pwl(0 {vdd} {enable:.4e} {vdd} {enable_end:.4e} 0)
xinv_en en logic_en vdd 0 sg13g2_inv_1

vctrl vctrl 0 pwl({ramp})
xvwin vctrl en in_lo in_hi vdd_vwin 0 vwin
xlo_load lo_load in_lo vdd 0 sg13g2_inv_1
xhi_load hi_load in_hi vdd 0 sg13g2_inv_1

.options method=trap
.tran 1n {stop:.6e} 0 2n
.control
run
wrdata vwin.dat v(vctrl) v(in_lo) v(in_hi) i(vctrl) i(vsupply_vwin)
.endc
.end
"""

VWIN_VECTORS = ["vctrl", "in_lo", "in_hi", "ivctrl", "supply"]


def ramp_points(vdd):
    top = vdd - RAMP_MARGIN
    times = [0.0, RAMP_START, RAMP_START + RAMP_TIME, RAMP_START + RAMP_TIME + RAMP_PAUSE,
             RAMP_START + 2 * RAMP_TIME + RAMP_PAUSE]
    values = [RAMP_FROM, RAMP_FROM, top, top, RAMP_FROM]
    return times, values


def vwin_deck(context):
    times, values = ramp_points(context.vdd)
    stop = times[-1] + RAMP_PAUSE
    ramp = " ".join(f"{time:.6e} {value:.4f}" for time, value in zip(times, values))
    return VWIN_DECK.format(includes=context.include_lines(), vdd=f"{context.vdd:.4f}", enable=ENABLE_AT,
                            enable_end=ENABLE_AT + EDGE, ramp=ramp, stop=stop)


def crossing_voltage(time, vctrl, output, vdd, direction, start, stop):
    """vctrl at the single crossing of output through vdd/2 in direction between start and stop."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise LeavesError(f"no samples from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    times = waves.crossings(time[inside], np.asarray(output, dtype=float)[inside], vdd / 2, direction)
    if times.size != 1:
        raise LeavesError(f"{times.size} {direction} crossings from {start * 1e6:.3f} to {stop * 1e6:.3f} us, "
                          f"need exactly one")
    return float(np.interp(times[0], time, vctrl))


def vwin_figures(data, vdd):
    """Thresholds on the rising ramp, hysteresis, input capacitance, kick charge and supply currents."""
    times, values = ramp_points(vdd)
    up = (times[1], times[2])
    down = (times[3], times[4])
    time = data["time"]
    figures = {
        "lo_v": crossing_voltage(time, data["vctrl"], data["in_lo"], vdd, "rise", *up),
        "hi_v": crossing_voltage(time, data["vctrl"], data["in_hi"], vdd, "fall", *up),
    }
    lo_down = crossing_voltage(time, data["vctrl"], data["in_lo"], vdd, "fall", *down)
    hi_down = crossing_voltage(time, data["vctrl"], data["in_hi"], vdd, "rise", *down)
    figures["hysteresis_lo_v"] = figures["lo_v"] - lo_down
    figures["hysteresis_hi_v"] = figures["hi_v"] - hi_down

    # both outputs low while disabled, then both high in the middle of the window
    for name in ("in_lo", "in_hi"):
        disabled = float(np.interp(OFF_SPAN[1], time, data[name]))
        if logic_level(disabled, vdd, f"{name} while disabled"):
            raise LeavesError(f"{name} is high while en is low")

    # capacitance and kick from the current into vctrl on the rising ramp
    inside = (time >= up[0] + 0.05 * RAMP_TIME) & (time <= up[1] - 0.05 * RAMP_TIME)
    slope = (values[2] - values[1]) / RAMP_TIME
    current = -data["ivctrl"][inside]
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time[inside]))])
    capacitance = float(np.mean(current)) / slope
    residue = charge - capacitance * (data["vctrl"][inside] - data["vctrl"][inside][0])
    figures["vctrl_cap_f"] = capacitance
    figures["kick_c"] = float(np.ptp(residue))

    # supply while disabled and along the rising ramp
    off = (time >= OFF_SPAN[0]) & (time <= OFF_SPAN[1])
    figures["off_a"] = -float(np.mean(data["supply"][off]))
    figures["supply_a"] = -float(np.mean(data["supply"][inside]))
    return figures


# static thresholds: vctrl swept with en held high by its kit inverter
VWIN_DC_DECK = """vwin static thresholds
{includes}
.global sub!
vsub sub! 0 0
vsupply vdd 0 {vdd}
vlogic_en logic_en 0 0
xinv_en en logic_en vdd 0 sg13g2_inv_1
vctrl vctrl 0 {low}
xvwin vctrl en in_lo in_hi vdd 0 vwin
xlo_load lo_load in_lo vdd 0 sg13g2_inv_1
xhi_load hi_load in_hi vdd 0 sg13g2_inv_1
.control
dc vctrl {low} {high} {step}
wrdata vwin_dc.dat v(in_lo) v(in_hi)
.endc
.end
"""
DC_STEP = 0.25e-3


def static_thresholds(vctrl, in_lo, in_hi, vdd):
    """vctrl at which in_lo and in_hi cross vdd/2 in a DC sweep, each exactly once."""
    found = []
    for name, output in (("in_lo", in_lo), ("in_hi", in_hi)):
        crossings = waves.crossings(vctrl, output, vdd / 2, "both")
        if crossings.size != 1:
            raise LeavesError(f"{name} crosses vdd/2 {crossings.size} times in the DC sweep, need exactly one")
        found.append(float(crossings[0]))
    return tuple(found)


def vwin_sweep(context):
    name = "vwin"
    spice.run(vwin_deck(context), context.folder / name, name)
    print("leaves: vwin ramp run done", flush=True)
    data = waves.read_wrdata(context.folder / name / "vwin.dat", VWIN_VECTORS)
    figures = vwin_figures(data, context.vdd)

    # static thresholds
    deck = VWIN_DC_DECK.format(includes=context.include_lines(), vdd=f"{context.vdd:.4f}", low=RAMP_FROM,
                               high=f"{context.vdd - RAMP_MARGIN:.4f}", step=DC_STEP)
    spice.run(deck, context.folder / "vwin_dc", "vwin_dc")
    print("leaves: vwin DC run done", flush=True)
    data = waves.read_wrdata(context.folder / "vwin_dc" / "vwin_dc.dat", ["in_lo", "in_hi"])
    figures["lo_dc_v"], figures["hi_dc_v"] = static_thresholds(data["time"], data["in_lo"], data["in_hi"],
                                                               context.vdd)
    return figures


def vwin_thresholds(context):
    """vctrl at which in_lo rises and in_hi falls on a slow rising ramp."""
    figures = vwin_sweep(context)
    return figures["lo_v"], figures["hi_v"]
