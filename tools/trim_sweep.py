"""Trim line against saved model bench fits.

Usage:
  build/venv/bin/python tools/trim_sweep.py report CORNER=FIT_JSON [CORNER=FIT_JSON ...]
  build/venv/bin/python tools/trim_sweep.py fit [--point CORNER:N:MODE:CODE:MHZ ...] CORNER=FIT_JSON [...]

Each FIT_JSON is the fit.json of a `signoff sim signoff/boltmodepll.toml model --corner CORNER` run.
report prints the model bench's bandwidth judgement with mode_math's trim line: every mode whose lock
point lies in the pump window at N = 29 and 30, for the reading at vmid and one count either side, with
the bandwidth judged where the lock can stand and the peaking everywhere.
fit searches each line of each mode (gain0 and slope) below vmid, from vmid up to the mode's knee in
mode_math and from the knee on, for the largest worst-case distance from 2.5 and 6 MHz over the
readings on that part, then over two counts either side, then for the best mean distance. A --point
adds a bandwidth measured elsewhere at one code, scaled to the other codes by the loop model. No
simulation is run.
"""

import argparse
import contextlib
import io
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from boltmodepll import fit as blockfit  # noqa: E402
from boltmodepll import loopmodel  # noqa: E402
import model as bench  # noqa: E402

GAIN0_RANGE = range(40, 256)
SLOPE_RANGE = range(-400, 401, 4)
# a margin above the log-centre of 2.5 to 6 MHz counts no further
CENTRE = 0.5 * math.log(loopmodel.BANDWIDTH_MAX / loopmodel.BANDWIDTH_MIN)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="trim line against saved model bench fits")
    parser.add_argument("action", choices=("report", "fit"))
    parser.add_argument("fits", nargs="+", metavar="CORNER=FIT_JSON")
    parser.add_argument("--point", action="append", default=[], metavar="CORNER:N:MODE:CODE:MHZ")
    arguments = parser.parse_args(argv)
    fits = {}
    for item in arguments.fits:
        corner, separator, path = item.partition("=")
        if not separator or not corner or not path:
            parser.error(f"{item!r} is not CORNER=FIT_JSON")
        fits[corner] = blockfit.load(pathlib.Path(path))
    points = []
    for item in arguments.point:
        words = item.split(":")
        try:
            corner, n, mode, code, mhz = words[0], int(words[1]), int(words[2]), int(words[3]), float(words[4])
        except (IndexError, ValueError):
            parser.error(f"{item!r} is not CORNER:N:MODE:CODE:MHZ")
        if len(words) != 5 or corner not in fits or code not in blockfit.CODES or not mhz > 0:
            parser.error(f"{item!r} names no fit, no code or no bandwidth")
        points.append((corner, n, mode, code, mhz))
    return arguments.action, fits, points


def margin(bw_mhz, peaking_db, stands=True):
    """Log distance from the nearer end of 2.5 to 6 MHz; a peaking over 2 dB counts as far outside.

    A lock that cannot stand is judged by its peaking alone, as the model bench judges it.
    """
    value = loopmodel.bandwidth_margin(bw_mhz * 1e6) if stands else CENTRE
    return value if peaking_db <= 2 else min(value, -1.0)


def report(fits):
    table = blockfit.rtl_table()
    line = blockfit.rtl_trim_line()
    print(f"trim line above vmid gain0 {line.gain0_up}, slope {line.up}; below vmid gain0 {line.gain0_down}, "
          f"slope {line.down}; from the knee {line.knee} gain0 {line.gain0_far}, slope {line.far}")
    for corner, fit in fits.items():
        cases = []
        for n in bench.MODULI:
            with contextlib.redirect_stdout(io.StringIO()):
                choice, trimmed = bench.trimmed_cases(fit, n, table, line)
            for mode in sorted({case["mode"] for case in trimmed}):
                local = blockfit.local_point(fit, n, mode)
                readings = "; ".join(f"{case['count256']}: code {case['code']} {case['bw_hz'] / 1e6:.3f} MHz "
                                     f"{case['peaking_db']:.2f} dB" for case in trimmed if case["mode"] == mode)
                role = "chosen" if mode == choice["mode"] else "closable"
                role += "" if mode in blockfit.standing_modes(fit, n) else ", peaking alone"
                print(f"{corner} N = {n} mode {mode} ({role}) at {local['vctrl_V']:.3f} V, "
                      f"{local['gain_Hz_per_V'] / 1e9:.3f} GHz/V: {readings}")
            cases += trimmed
        bandwidths = [case["bw_hz"] / 1e6 for case in cases if case["stands"]]
        worst = loopmodel.worst_bandwidth([case for case in cases if case["stands"]])
        peak = loopmodel.worst_peaking(cases)
        print(f"{corner}: {min(bandwidths):.3f} to {max(bandwidths):.3f} MHz, worst {bench.describe(worst)}; "
              f"peaking at most {peak['peaking_db']:.3f} dB")


_FIGURES = {}


def code_figures(fit, n, mode):
    """Loop figures at every code for one lock point, computed once."""
    key = (id(fit), n, mode)
    if key not in _FIGURES:
        _FIGURES[key] = {code: loopmodel.figures(bench.loop_at(fit, n, mode, code)) for code in blockfit.CODES}
    return _FIGURES[key]


def mode_cases(fits, points, mode, spread):
    """(modulus, offsets, margin by code) for each (corner, N) of the mode, readings within spread."""
    groups = []
    for corner, fit in fits.items():
        for n in bench.MODULI:
            if mode not in blockfit.closable_modes(fit, n):
                continue
            figures = code_figures(fit, n, mode)
            count = blockfit.count_reading(fit, mode, n)
            stands = mode in blockfit.standing_modes(fit, n)
            deltas = [blockfit.count_delta(n, count + step) for step in range(-spread, spread + 1)]
            margins = [margin(figures[code]["bw_hz"] / 1e6, figures[code]["peaking_db"], stands)
                       for code in blockfit.CODES]
            groups.append((n, deltas, margins))
            for point_corner, point_n, point_mode, point_code, point_mhz in points:
                if (point_corner, point_n, point_mode) == (corner, n, mode):
                    scale = point_mhz / (figures[point_code]["bw_hz"] / 1e6)
                    scaled = [margin(scale * figures[code]["bw_hz"] / 1e6, 0.0) for code in blockfit.CODES]
                    groups.append((n, deltas, scaled))
    return groups


def codes_for(gains, n):
    """fit.code_for_gain over an array of integer gains."""
    limits = np.array([blockfit.TRIM_TARGET * n // (150 * (2 * j + 1)) for j in range(1, 15)])
    codes = 1 + np.sum(gains[..., None] <= limits, axis=-1)
    return np.where(gains <= 0, 15, codes)


def side_readings(groups, side, knee):
    """(modulus, offset, margin by code) of every reading on one part: down, up (below the knee) or far."""
    def part(delta):
        return "down" if delta < 0 else ("up" if delta < knee else "far")

    return [(n, delta, margins) for n, deltas, margins in groups for delta in deltas if part(delta) == side]


def worst_margins(readings, gain0, slopes):
    """Worst margin over the readings for each slope, with gain0 on the side's line."""
    if not readings:
        return np.full(slopes.size, np.inf)
    worst = None
    for n, delta, margins in readings:
        gains = 512 * gain0 + slopes * delta
        value = np.array(margins)[codes_for(gains, n) - 1]
        worst = value if worst is None else np.minimum(worst, value)
    return worst


def mean_margins(readings, gain0, slopes):
    total = np.zeros(slopes.size)
    for n, delta, margins in readings:
        total += np.minimum(np.array(margins)[codes_for(512 * gain0 + slopes * delta, n) - 1], CENTRE)
    return total / max(len(readings), 1)


def fit_side(fits, points, mode, side, knee):
    """Best (gain0, slope) of one part of one mode's line, or None when no reading lies on that part."""
    near = side_readings(mode_cases(fits, points, mode, 1), side, knee)
    wide = side_readings(mode_cases(fits, points, mode, 2), side, knee)
    if not near:
        return None
    slopes = np.array(SLOPE_RANGE, dtype=np.int64)
    best = None
    for gain0 in GAIN0_RANGE:
        # rank by the worst case, then two counts out, then the mean, then the smaller slope
        keys = (np.round(worst_margins(near, gain0, slopes), 3), np.round(worst_margins(wide, gain0, slopes), 3),
                np.round(mean_margins(near, gain0, slopes), 3), -np.abs(slopes))
        index = np.lexsort(tuple(reversed(keys)))[-1]
        key = tuple(float(k[index]) for k in keys)
        if best is None or key > best[0]:
            best = (key, gain0, int(slopes[index]))
    return best


def main(argv):
    action, fits, points = parse_arguments(argv)
    if action == "report":
        report(fits)
        return
    knees = blockfit.rtl_trim_line().knee
    for mode in blockfit.MODES:
        for side in ("down", "up", "far"):
            print(f"trim_sweep: fitting mode {mode} {side} (knee {knees[mode]})", flush=True)
            best = fit_side(fits, points, mode, side, knees[mode])
            if best is None:
                print(f"mode {mode} {side}: no reading on this part of the line")
                continue
            (worst, wide, mean, _), gain0, slope = best
            print(f"mode {mode} {side}: gain0 {gain0}, slope {slope}: worst {100 * (math.exp(worst) - 1):+.1f}% "
                  f"inside the row, {100 * (math.exp(wide) - 1):+.1f}% two counts out, mean margin {mean:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
