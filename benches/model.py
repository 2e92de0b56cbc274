"""Loop model, loop bench and noise budget."""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import fit as blockfit  # noqa: E402
from boltmodepll import budget, loopmodel, spice, tuning, waves  # noqa: E402

MODULI = (29, 30)

# Parts of the block fit that a stage leaves out because it never reads them. The loop stage's
# model step reads a complete parameter file, so it keeps every part.
SKIPPED = {"model": (), "loop": (), "budget": ("divider", "bias", "lockdet", "leak")}
LOOP_FIGURES = ("settle_ns", "count_error", "correction_mv", "duty_pct", "swing_pct", "power_mw", "dj_pp_ps",
                "agreement_pct", "settled_error_ps", "model_settled_error_ps", "ripple_2f0_mv")


class BenchError(RuntimeError):
    pass


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description="block fit, then the loop model, the loop runs or the noise budget "
                                                 "at one corner")
    parser.add_argument("--stage", choices=("model", "loop", "budget"), required=True)
    return parser.parse_args(argv)


def top_frequency(fit):
    """Highest frequency that any mode reaches inside the control window."""
    return max(blockfit.curve(fit, mode).frequency_points.max() for mode in blockfit.MODES)


def div_margin_pct(fit):
    return 100.0 * (fit.div_fmax_Hz / top_frequency(fit) - 1)


def loop_at(fit, n, mode, code):
    """The loop's linear model at the lock point of (n, mode) with the pump at code.

    The oscillator's gain and the pump's charge per ps of skew are the lock point's own runs
    (fit.local_fit), and the pump's output adds cload to the pump node.
    """
    if blockfit.lock_voltage(fit, mode, n) is None:
        raise BenchError(f"mode {mode} does not reach N = {n} in the control window")
    point = blockfit.lock_point(fit, n, mode)
    if fit.cload_F is None:
        raise BenchError("the fit has no pump load")
    try:
        local = blockfit.local_point(fit, n, mode)
        icp = blockfit.local_pump_gain(fit, n, mode, code)
    except blockfit.FitError as error:
        raise BenchError(str(error))
    return loopmodel.Loop(icp_A=icp, kvco_Hz_per_V=local["gain_Hz_per_V"], n=n, r1_ohm=fit.r1_ohm,
                          c1_F=fit.c1_F, c2_F=fit.c2_F + fit.cload_F, cvar_F=point["cvar_F"], r3_ohm=fit.r3_ohm,
                          ref_Hz=blockfit.REFERENCE)


def local_cases(fit, line=None):
    """(n, mode, code) of every closable mode at both moduli, the code the trim gives at vmid's reading."""
    line = line or blockfit.rtl_trim_line()
    return [(n, mode, blockfit.trim_rule(line, mode, n, blockfit.count_reading(fit, mode, n)))
            for n in MODULI for mode in blockfit.closable_modes(fit, n)]


def trimmed_cases(fit, n, table, line=None):
    """Bandwidth and peaking at the trim's code in every mode the search can close at n.

    A mode can be closed when its lock point lies in the pump window. Each is judged for the
    reading at vmid and one count either side. The choice is the search as the logic runs it.
    line is the trim line, mode_math's by default.
    """
    line = line or blockfit.rtl_trim_line()
    choice = blockfit.choose(fit, n, table, line)
    for step in choice["steps"]:
        print(f"model: N = {n}: {step}", flush=True)
    if choice["mode"] is None:
        raise BenchError(f"the search sets no_mode at N = {n}")
    modes = blockfit.closable_modes(fit, n)
    standing = blockfit.standing_modes(fit, n)
    if choice["mode"] not in modes:
        raise BenchError(f"the search closes mode {choice['mode']} at N = {n}, whose lock point is outside the window")
    cases = []
    for mode in modes:
        count = blockfit.count_reading(fit, mode, n)
        for reading in (count - 1, count, count + 1):
            code = blockfit.trim_rule(line, mode, n, reading)
            figures = loopmodel.figures(loop_at(fit, n, mode, code))
            cases.append(dict(n=n, mode=mode, count256=reading, code=code, chosen=mode == choice["mode"],
                              stands=mode in standing, **figures))
    return choice, cases


def neighbour_codes(fit, n, mode, code):
    """Figures one code step either side of the trim's choice, for information."""
    result = []
    for other in (code - 1, code + 1):
        if other in blockfit.CODES:
            result.append(dict(code=other, **loopmodel.figures(loop_at(fit, n, mode, other))))
    return result


def describe(case):
    role = "" if case.get("chosen", True) else " (not the search's choice)"
    if not case.get("stands", True):
        role += " (closed only on the way to the mode on its reserve side)"
    return (f"N = {case['n']}, mode {case['mode']}{role}, count {case['count256']}, code {case['code']}: "
            f"{case['bw_hz'] / 1e6:.3f} MHz, {case['peaking_db']:.3f} dB peaking, "
            f"{case['phase_margin_deg']:.1f} deg margin")


def print_fit(fit):
    """The fitted figures, so a reader can follow the model; parts a stage left out are not printed."""
    for mode in blockfit.MODES:
        points = ", ".join(f"{v:.3f} V {f / 1e9:.4f}" for v, f in fit.curves[mode])
        print(f"model: mode {mode} curve (GHz): {points}", flush=True)
    print(f"model: filter R1 {fit.r1_ohm / 1e3:.3f} kohm, C1 {fit.c1_F * 1e12:.2f} pF, C2 {fit.c2_F * 1e12:.3f} pF; "
          f"vctrl capacitance of the oscillator {fit.cvar_F * 1e12:.3f} pF behind {fit.r3_ohm:.1f} ohm", flush=True)
    print(f"model: vmid {fit.vmid_V:.4f} V" + (f", bias start {fit.bias_start_s * 1e9:.1f} ns"
                                                if fit.bias_start_s is not None else ""), flush=True)
    print(f"model: pump at {fit.icp_vctrl_V:.4f} V, code 1 up {fit.icp_up_A[1] * 1e6:.2f} down "
          f"{fit.icp_dn_A[1] * 1e6:.2f} uA, code 8 up {fit.icp_up_A[8] * 1e6:.2f} down {fit.icp_dn_A[8] * 1e6:.2f} uA, "
          f"code 15 up {fit.icp_up_A[15] * 1e6:.2f} down {fit.icp_dn_A[15] * 1e6:.2f} uA", flush=True)
    print((f"model: hold leakage {fit.leak_A * 1e9:+.3f} nA, " if fit.leak_A is not None else "model: ")
          + f"reset overlap {fit.pfd_reset_s * 1e12:.1f} ps, static skew {fit.pfd_offset_s * 1e12:+.2f} ps",
          flush=True)
    table = fit.charge
    if table:
        points = ", ".join(f"{skew * 1e12:+.1f} ps {charge * 1e15:+.4f}" for skew, charge in table["points"])
        print(f"model: net charge per cycle (fC) at code {table['code']}, N = {table['n']}, mode {table['mode']}, "
              f"vctrl free from {table['vctrl_V']:.4f} V: {points}", flush=True)
        print(f"model: charge per ps of skew near the static skew {1 + fit.pump_boost:.3f} of the DC current",
              flush=True)
    if fit.div_fmax_Hz is not None:
        runs = ", ".join(f"{f / 1e9:.3f} GHz {'pass' if ok else 'fail'}" for f, ok in fit.div_runs)
        print(f"model: divider {runs}; delay {fit.div_delay_s * 1e12:.1f} ps", flush=True)
    if fit.vwin_lo_V is not None:
        print("model: " + (f"lockdet window {fit.lockdet_window_s * 1e12:.1f} ps, "
                           if fit.lockdet_window_s is not None else "")
              + f"vwin {fit.vwin_lo_V:.4f} and {fit.vwin_hi_V:.4f} V", flush=True)
    figures = [("vmid_v", fit.vmid_V, 1, 4), ("cvar_pf", fit.cvar_F, 1e12, 4), ("r1_kohm", fit.r1_ohm, 1e-3, 4),
               ("c1_pf", fit.c1_F, 1e12, 3), ("c2_pf", fit.c2_F, 1e12, 4), ("div_delay_ps", fit.div_delay_s, 1e12, 1),
               ("div_fmax_ghz", fit.div_fmax_Hz, 1e-9, 4), ("leak_na", fit.leak_A, 1e9, 4),
               ("pfd_reset_ps", fit.pfd_reset_s, 1e12, 1), ("pfd_offset_ps", fit.pfd_offset_s, 1e12, 2),
               ("bias_start_ns", fit.bias_start_s, 1e9, 1)]
    for name, value, scale, digits in figures:
        if value is not None:
            print(f"{name} = {value * scale:.{digits}f}")


def print_table(fit):
    """Register values fitted at this corner; the typical corner's are the logic's reset values."""
    table = blockfit.fitted_table(fit)
    for mode in blockfit.MODES:
        print(f"model: table mode {mode}: f0 = {table.f0[mode]} "
              f"({(blockfit.F0_BASE + blockfit.F0_STEP * table.f0[mode]) / 1e6:.1f} MHz), gain0 = {table.gain0[mode]} "
              f"({table.gain0[mode] * blockfit.GAIN_STEP / 1e6:.0f} MHz/V), slope = {table.slope[mode]} "
              f"({table.slope[mode] * blockfit.SLOPE_STEP / 1e6:.0f} MHz/V per 100 MHz)", flush=True)
    print(f"model: table span_up = {table.span_up}, span_down = {table.span_down}, reserve = {table.reserve} "
          f"(at {fit.corner}; the logic's reset values come from the typical corner)", flush=True)


def model_stage(ctx, fit):
    table = blockfit.rtl_table()
    print(f"model: logic table f0 {table.f0}, gain0 {table.gain0}, slope {table.slope}, span_up {table.span_up}, "
          f"span_down {table.span_down}, reserve {table.reserve}", flush=True)
    print_table(fit)

    # bandwidth and peaking at the trimmed code, both moduli, every mode that can be closed
    line = blockfit.rtl_trim_line()
    print(f"model: trim line above vmid gain0 {line.gain0_up}, slope {line.up}; below vmid gain0 {line.gain0_down}, "
          f"slope {line.down}", flush=True)
    blockfit.local_fit(ctx, fit, local_cases(fit, line))
    blockfit.save(fit, ctx.folder / "fit.json")
    cases = []
    for n in MODULI:
        choice, trimmed = trimmed_cases(fit, n, table)
        for mode in sorted({case["mode"] for case in trimmed}):
            local = blockfit.local_point(fit, n, mode)
            role = "the search's choice" if mode == choice["mode"] else "closable"
            print(f"model: N = {n}: mode {mode} ({role}), lock_v {local['vctrl_V']:.4f} V, gain at lock "
                  f"{local['gain_Hz_per_V'] / 1e9:.4f} GHz/V, charge per ps of skew {local['charge_A'] * 1e6:.2f} uA "
                  f"at code {local['code']}, vctrl capacitance "
                  f"{blockfit.lock_point(fit, n, mode)['cvar_F'] * 1e12:.3f} pF", flush=True)
        for case in trimmed:
            print(f"model: {describe(case)}", flush=True)
        for other in neighbour_codes(fit, n, choice["mode"], choice["code"]):
            print(f"model: N = {n}, mode {choice['mode']}, code {other['code']} (information, one step from the "
                  f"trim): {other['bw_hz'] / 1e6:.3f} MHz, {other['peaking_db']:.3f} dB peaking", flush=True)
        cases += trimmed

    # A mode that the search closes only on its way to the mode on its reserve side must still settle
    # stably, so peaking is judged in every closable mode; the bandwidth row holds where the lock stands.
    standing = [case for case in cases if case["stands"]]
    if not standing:
        raise BenchError("no mode's lock can stand at N = 29 or 30")
    worst_bw = loopmodel.worst_bandwidth(standing)
    worst_peak = loopmodel.worst_peaking(cases)
    print(f"model: worst bandwidth at {describe(worst_bw)}", flush=True)
    print(f"model: worst peaking at {describe(worst_peak)}", flush=True)
    print(f"bw_mhz = {worst_bw['bw_hz'] / 1e6:.3f}")
    print(f"peaking_db = {worst_peak['peaking_db']:.3f}")

    # divider against the top mode
    print(f"model: divider {fit.div_fmax_note}; top mode reaches {top_frequency(fit) / 1e9:.4f} GHz", flush=True)
    print(f"div_margin_pct = {div_margin_pct(fit):.2f}")

    # cold start in the real-number model at each of the oscillator's start phases
    if fit.lockdet_window_s is None:
        print(f"model: cold start not run at {ctx.corner}: lockdet gives no window, so the model has no lock flag "
              f"and lock_us is not printed", flush=True)
        return
    params = blockfit.params_file(fit, ctx.folder / "model.params")
    from boltmodepll import svmodel
    lock, distance, slowest = {}, {}, {}
    for n in MODULI:
        try:
            results = svmodel.cold_starts(params, n, ctx.folder / f"cold_n{n}")
        except svmodel.ModelError as error:
            raise BenchError(f"the model's cold start at N = {n} failed: {error}")
        distances = []
        for result in results:
            lock_s, gap = cold_figures(result, n)
            distances.append(gap)
            print(f"model: cold start N = {n}, start {result['start_cycles']} cycles: locked after "
                  f"{lock_s * 1e6:.3f} us in mode {result['mode']} at code {result['code']}, error "
                  f"{result['error_at_lock_s'] * 1e12:.2f} ps at lock, {result['settled_error_s'] * 1e12:.2f} ps "
                  f"settled", flush=True)
        worst_start = svmodel.slowest(results)
        lock[n], distance[n], slowest[n] = worst_start["lock_s"], max(distances), worst_start["start_cycles"]
        print(f"model: cold start N = {n}: slowest at start {slowest[n]} cycles, {lock[n] * 1e6:.3f} us", flush=True)
    worst = max(lock, key=lock.get)
    print(f"model: worst cold start at N = {worst}, start {slowest[worst]} cycles", flush=True)
    print(f"lock_us = {lock[worst] * 1e6:.3f}")
    print(f"lock_error_ps = {max(distance.values()) * 1e12:.2f}")


def budget_stage(ctx, fit, table):
    """Noise budget at the trimmed lock point of each modulus.

    The worst total is the jitter row, and the worst free-running L(1 MHz) the oscillator's row.
    """
    points = []
    for n in MODULI:
        choice = blockfit.choose(fit, n, table)
        if choice["mode"] is None:
            raise BenchError(f"the search sets no_mode at N = {n}")
        points.append(dict(n=n, mode=choice["mode"], code=choice["code"]))
    blockfit.local_fit(ctx, fit, [(point["n"], point["mode"], point["code"]) for point in points])
    for point in points:
        point.update(vctrl=blockfit.local_point(fit, point["n"], point["mode"])["vctrl_V"],
                     loop=loop_at(fit, point["n"], point["mode"], point["code"]))
    try:
        result = budget.run(ctx, fit, points)
    except (budget.BudgetError, loopmodel.LoopError) as error:
        raise BenchError(f"the noise budget failed: {error}")
    budget.save(result, ctx, ctx.folder / "budget.json")
    worst = result["worst"]
    print(f"budget: worst jitter at N = {worst['n']}; every jitter figure is an estimate from device noise "
          f"(.noise and the impulse sensitivity function), the reference's own noise left out", flush=True)
    print(f"budget: the budget's own runs took {result['cpu_s']:.0f} s of CPU", flush=True)
    for name in budget.TERMS:
        print(f"budget_{name}_ps = {worst['figures'][name] * 1e12:.4f}")
    print(f"jitter_ps = {worst['figures']['total'] * 1e12:.4f}")

    # free-running oscillator at the lock points of both moduli
    try:
        noisiest = budget.worst_phase_noise(result["cases"])
    except budget.BudgetError as error:
        raise BenchError(f"the free-running phase noise failed: {error}")
    print(f"budget: highest free-running L(1 MHz) at N = {noisiest['n']}, mode {noisiest['mode']}, "
          f"{noisiest['vctrl']:.4f} V, with the tail and bias path (estimate from device noise)", flush=True)
    print(f"osc_pn_dbc = {noisiest['l_1mhz']:.2f}")


def cold_figures(result, n):
    """Time to locked and the phase error's distance from its settled value when locked rose."""
    where = f"N = {n}" if result.get("start_cycles") is None else f"N = {n}, start {result['start_cycles']} cycles,"
    if result.get("no_mode"):
        raise BenchError(f"the model's cold start at {where} ends in no_mode")
    values = [result.get(key) for key in ("lock_s", "error_at_lock_s", "settled_error_s")]
    if any(value is None or not math.isfinite(value) for value in values):
        raise BenchError(f"the model's cold start at {where} never set locked")
    return values[0], abs(values[1] - values[2])


def loop_stage(ctx, fit):
    from boltmodepll import looprun
    n = spice.parameter("n", 30, set(MODULI))
    print(f"model: loop runs at N = {n}", flush=True)

    # The static skew moves with the lock voltage, so the model's charge table is measured
    # again at this modulus's start when the fit took it at another.
    if fit.charge and fit.charge["n"] != n:
        blockfit.charge_fit(ctx, fit, n)
        blockfit.save(fit, ctx.folder / "fit.json")
    try:
        figures = looprun.run(ctx, fit, n)
    except looprun.LoopError as error:
        print_figures(error.figures)
        raise BenchError(f"the loop runs failed: {error}")
    missing = [name for name in LOOP_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the loop runs returned no {', '.join(missing)}")
    print_figures(figures)


def print_figures(figures):
    """Print each figure as name = number; anything else fails the bench."""
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"the loop runs returned {name} = {value!r}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")


def main(argv=None):
    arguments = parse_arguments(argv)
    ctx = spice.context()
    print(f"model bench, stage {arguments.stage}, at {ctx.corner}", flush=True)
    fit = blockfit.measure(ctx, skip=SKIPPED[arguments.stage])
    blockfit.save(fit, ctx.folder / "fit.json")
    print_fit(fit)
    if fit.missing:
        raise BenchError(fit.missing)
    if arguments.stage == "model":
        model_stage(ctx, fit)
    elif arguments.stage == "budget":
        budget_stage(ctx, fit, blockfit.rtl_table())
    else:
        loop_stage(ctx, fit)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, tuning.TuningError, blockfit.FitError,
            loopmodel.LoopError, BenchError, ImportError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
