"""Pump charge per cycle against skew on the settling run's circuit."""

import concurrent.futures

import numpy as np

from boltmodepll import looprun, pump, spice, waves

PERIOD = looprun.PERIOD
REFERENCE = looprun.REFERENCE

# Skews of the divider's edge behind the reference source, over what a 250 ps step passes through
SKEWS = (-100e-12, -50e-12, -25e-12, -15e-12, -5e-12, 0.0, 5e-12, 15e-12, 40e-12, 100e-12, 170e-12, 250e-12)
FIRST = 2e-9
RELEASE = 1e-9
CYCLES = 3

# The pump's charge per pulse grows over about ten cycles after hold falls, so the runs
# skip twelve before they measure.
SKIP = 12
MAX_STEP = looprun.FITTED_MAX_STEP

# Skews within this of the static skew size the slope near lock
NEAR = 20e-12

# Runs whose skews at the detector differ by less than this are the same run
SAME_SKEW = 0.05e-12

# A run must start with vctrl this near its initial condition
START_TOLERANCE = 5e-3
RETRY_SKEW = 0.5e-12

VECTORS = {"ref": "v(xpll.ref)", "fb": "v(xpll.fb)", "vctrl": "v(vctrl)", "sense": "i(v.xpll.vsense)"}


class ChargeError(RuntimeError):
    pass


def flat_table(n):
    """A tuning table that holds the fitted oscillator at n x 200 MHz, so fb keeps its set skew."""
    return [(-1.0, n * REFERENCE), (3.0, n * REFERENCE)]


def skew_deck(bench, name, vlock, skew):
    """Deck with the reference from FIRST and the divider's edges skew later; hold falls at RELEASE."""
    stop = FIRST + (SKIP + CYCLES + 0.5) * PERIOD
    control = looprun.lock_tr.BATCH.format(saves=" ".join(VECTORS.values()), data=f"{name}.dat")
    bench.delay = FIRST + skew
    return bench.deck(name, vlock, stop, looprun.lock_tr.pulse_reference(FIRST - looprun.lock_tr.EDGE / 2),
                      control, hold_release=RELEASE, max_step=MAX_STEP)


def charge_in_run(data, vdd, cload):
    """Skew at the detector and the pump's net charge per cycle over CYCLES whole cycles after SKIP.

    The ammeter sits between the pump and vctrl, so charge that the pump's own output
    capacitance takes up as vctrl moves is added back from cload.
    """
    start = FIRST + SKIP * PERIOD - PERIOD / 2
    stop = start + CYCLES * PERIOD
    skew = pump.group_skew(data["time"], data["ref"], data["fb"], vdd / 2, start, stop)
    charge = pump.charge_per_cycle(data["time"], data["sense"], start, CYCLES)
    moved = np.interp(stop, data["time"], data["vctrl"]) - np.interp(start, data["time"], data["vctrl"])
    return skew, charge + cload * moved / CYCLES


def skew_run(bench, index, vlock, skew, cload):
    """Skew at the detector and net charge per cycle of one run.

    ngspice's operating point sometimes fails on these decks: the run stops, or its transient
    starts with vctrl far from its initial condition. Such a run is repeated once with the skew
    moved by RETRY_SKEW, which changes the numerics and not the figure.
    """
    for attempt, offset in enumerate((0.0, RETRY_SKEW)):
        name = f"skew{index}" if attempt == 0 else f"skew{index}_again"
        try:
            spice.run(skew_deck(bench, name, vlock, skew + offset), bench.context.folder, name)
        except spice.SimulationError:
            print(f"charge: ngspice stopped run {name} (its log is in {bench.context.folder}), so it runs again "
                  f"{RETRY_SKEW * 1e12:.1f} ps away", flush=True)
            continue
        data = waves.read_wrdata(bench.context.folder / f"{name}.dat", list(VECTORS))
        start = float(data["vctrl"][0])
        if abs(start - vlock) <= START_TOLERANCE:
            break
        print(f"charge: run {name} starts with vctrl at {start:.4f} V, not {vlock:.4f} V, so it runs again "
              f"{RETRY_SKEW * 1e12:.1f} ps away", flush=True)
    else:
        raise ChargeError(f"the runs at {skew * 1e12:+.2f} ps failed or never started with vctrl at {vlock:.4f} V")
    measured, charge = charge_in_run(data, bench.context.vdd, cload)
    print(f"charge: fb {measured * 1e12:+.2f} ps behind ref gives {charge * 1e15:+.4f} fC a cycle", flush=True)
    return measured, charge


def added(points, point):
    """points with point added, sorted; a run that lands on a skew already run adds nothing."""
    if any(abs(point[0] - skew) < SAME_SKEW for skew, _ in points):
        print(f"charge: {point[0] * 1e12:+.2f} ps was already run", flush=True)
        return sorted(points)
    return sorted(points + [point])


def zero_skew(points):
    """Skew of zero net charge, interpolated between the pair of points that brackets it."""
    points = sorted(points)
    skews = np.array([skew for skew, _ in points])
    charges = np.array([charge for _, charge in points])
    if skews.size < 2 or not np.all(np.isfinite(skews)) or not np.all(np.isfinite(charges)):
        raise ChargeError("the zero needs two or more finite points")
    if np.any(np.diff(skews) <= 0):
        raise ChargeError("two runs gave the same skew")
    if not charges[0] < 0 < charges[-1]:
        raise ChargeError(f"the net charge does not rise from negative to positive between "
                          f"{skews[0] * 1e12:+.1f} and {skews[-1] * 1e12:+.1f} ps")
    crossings = np.nonzero(np.diff(np.signbit(charges).astype(int)))[0]
    if crossings.size != 1:
        raise ChargeError(f"the net charge changes sign {crossings.size} times, so the characteristic has "
                          f"no single zero")
    low, high = crossings[0], crossings[0] + 1
    return float(skews[low] - charges[low] * (skews[high] - skews[low]) / (charges[high] - charges[low]))


def monotone(points, zero):
    """The points with each charge held at least at its neighbour's nearer the zero, sorted by skew.

    The measured charge can stall for a few ps (at fast it rests at 0.72 fC from 15 to 21 ps),
    and the model's table must not fall anywhere, because a falling stretch reverses the pump.
    """
    points = sorted(points)
    above = [(skew, charge) for skew, charge in points if skew > zero]
    below = [(skew, charge) for skew, charge in points if skew <= zero][::-1]
    held = []
    for side, sign in ((above, 1.0), (below, -1.0)):
        level = 0.0
        for skew, charge in side:
            level = max(level, sign * charge)
            held.append((skew, sign * level))
    return sorted(held)


def near_slope(points, zero, near=NEAR):
    """Charge per second of skew near the zero, from a line over the points within near of it."""
    skews = np.array([skew for skew, _ in points])
    charges = np.array([charge for _, charge in points])
    inside = np.abs(skews - zero) <= near
    if np.count_nonzero(skews[inside] < zero) < 1 or np.count_nonzero(skews[inside] > zero) < 1:
        raise ChargeError(f"the slope near {zero * 1e12:+.2f} ps needs a point either side within "
                          f"{near * 1e12:.0f} ps")
    slope, _ = np.polyfit(skews[inside], charges[inside], 1)
    return float(slope)


def sweep(ctx, fit, n, mode, vlock, code, workers=1):
    """Net charge per cycle at each of SKEWS and at the static skew; a dict for the fit."""
    folder = ctx.folder / f"charge_n{n}"
    series = looprun.blockfit.series_size(ctx.netlist)
    cload = fit.cload_F or 0.0
    print(f"charge: N = {n}, mode {mode}, code {code}, vctrl free from {vlock:.4f} V, {len(SKEWS)} skews "
          f"of {SKIP} + {CYCLES} cycles, {workers} at a time", flush=True)

    def one(index, skew):
        sub = spice.Context(ctx.corner, ctx.vdd, ctx.temp, ctx.header, ctx.netlist, folder / f"skew{index}",
                            ctx.seed)
        bench = looprun.FittedBench(sub, n, code, flat_table(n), fit.cvar_F, FIRST, series=series)
        return skew_run(bench, index, vlock, skew, cload)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        points = list(pool.map(lambda item: one(*item), enumerate(SKEWS)))

    # The feedback path adds its own delay, so the run at the static skew aims through it.
    path = float(np.median([measured - skew for (measured, _), skew in zip(points, SKEWS)]))
    guess = zero_skew(points)
    points = added(points, one(len(SKEWS), guess - path))
    static = zero_skew(points)
    slope = near_slope(points, static)
    held = monotone(points, static)
    for (skew, measured), (_, kept) in zip(points, held):
        if kept != measured:
            print(f"charge: {measured * 1e15:+.4f} fC at {skew * 1e12:+.2f} ps held at {kept * 1e15:+.4f} fC, "
                  f"its neighbour's nearer the zero", flush=True)
    print(f"charge: zero net charge at {static * 1e12:+.2f} ps, {slope * 1e3:.4f} fC a cycle per ps of skew "
          f"near it", flush=True)
    return {"n": n, "mode": mode, "vctrl_V": vlock, "code": code, "points": [list(p) for p in held],
            "measured": [list(p) for p in points], "static_s": static, "slope_A": slope, "path_s": path}


# Skews either side of the fit's static skew, then either side of the zero they point to
FIRST_SPREAD = 10e-12
SECOND_SPREAD = 8e-12


def slope_at(ctx, fit, n, mode, vlock, code, cvar):
    """Static skew and charge per second of skew near it at one lock point, vctrl free from vlock.

    The runs aim through the feedback path's delay that the fit's sweep found. Each runs one after
    another, so a caller can run several lock points side by side.
    """
    if not fit.charge:
        raise ChargeError("the lock-point runs need the fit's charge sweep for their first skews")
    folder = ctx.folder / f"local_n{n}_mode{mode}"
    series = looprun.blockfit.series_size(ctx.netlist)
    cload = fit.cload_F or 0.0
    guess, path = fit.charge["static_s"], fit.charge["path_s"]
    print(f"charge: N = {n}, mode {mode}, code {code}, vctrl free from {vlock:.4f} V, skews near the zero",
          flush=True)

    def one(index, skew):
        sub = spice.Context(ctx.corner, ctx.vdd, ctx.temp, ctx.header, ctx.netlist, folder / f"skew{index}",
                            ctx.seed)
        bench = looprun.FittedBench(sub, n, code, flat_table(n), cvar, FIRST, series=series)
        return skew_run(bench, index, vlock, skew - path, cload)

    # find the zero from two runs, then bracket it
    points = sorted([one(0, guess - FIRST_SPREAD), one(1, guess + FIRST_SPREAD)])
    (low_skew, low_charge), (high_skew, high_charge) = points
    if not (high_skew > low_skew and high_charge > low_charge):
        raise ChargeError(f"the net charge does not rise with skew at N = {n}, mode {mode}, {vlock:.4f} V")
    first = low_skew - low_charge * (high_skew - low_skew) / (high_charge - low_charge)
    for index, step in enumerate((-SECOND_SPREAD, SECOND_SPREAD)):
        points = added(points, one(2 + index, first + step))
    static = zero_skew(points)
    slope = near_slope(points, static)
    print(f"charge: N = {n}, mode {mode}: zero net charge at {static * 1e12:+.2f} ps, {slope * 1e3:.4f} fC a cycle "
          f"per ps of skew near it", flush=True)
    return {"n": n, "mode": mode, "vctrl_V": vlock, "code": code, "static_s": static, "slope_A": slope,
            "measured": [list(point) for point in points]}
