"""Trim line against saved model bench fits.

Usage:
  build/venv/bin/python tools/trim_sweep.py report CORNER=FIT_JSON [CORNER=FIT_JSON ...]
  build/venv/bin/python tools/trim_sweep.py fit [--point CORNER:N:MODE:CODE:MHZ ...] CORNER=FIT_JSON [...]

Each FIT_JSON is the fit.json of a `signoff sim signoff/boltmodepll.toml model --corner CORNER` run.
report prints the model bench's bandwidth judgement with mode_math's trim line: every mode whose lock
point lies in the pump window at N = 29 and 30, for the reading at vmid and one count either side.
fit searches each mode's trim line (gain0, slope above and below vmid) for the largest worst-case
distance from 2.5 and 6 MHz over those readings, then over two counts either side, then for the best
mean distance. A --point adds a bandwidth measured elsewhere at one code, scaled to the other codes
by the loop model. No simulation is run.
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

GAIN0_RANGE = range(60, 220)
SLOPE_RANGE = range(-320, 321, 4)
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


def margin(bw_mhz, peaking_db):
    """Log distance from the nearer end of 2.5 to 6 MHz; a peaking over 2 dB counts as far outside."""
    value = loopmodel.bandwidth_margin(bw_mhz * 1e6)
    return value if peaking_db <= 2 else min(value, -1.0)


def report(fits):
    table = blockfit.rtl_table()
    line = blockfit.rtl_trim_line()
    print(f"trim line gain0 {line.gain0}, up {line.up}, down {line.down}")
    for corner, fit in fits.items():
        cases = []
        for n in bench.MODULI:
            with contextlib.redirect_stdout(io.StringIO()):
                choice, trimmed = bench.trimmed_cases(fit, n, table, line)
            for mode in sorted({case["mode"] for case in trimmed}):
                vlock = blockfit.lock_voltage(fit, mode, n)
                readings = "; ".join(f"{case['count256']}: code {case['code']} {case['bw_hz'] / 1e6:.3f} MHz "
                                     f"{case['peaking_db']:.2f} dB" for case in trimmed if case["mode"] == mode)
                role = "chosen" if mode == choice["mode"] else "closable"
                print(f"{corner} N = {n} mode {mode} ({role}) at {vlock:.3f} V, "
                      f"{blockfit.gain(fit, mode, vlock) / 1e9:.3f} GHz/V: {readings}")
            cases += trimmed
        bandwidths = [case["bw_hz"] / 1e6 for case in cases]
        worst = loopmodel.worst_bandwidth(cases)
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
            deltas = [blockfit.count_delta(n, count + step) for step in range(-spread, spread + 1)]
            margins = [margin(figures[code]["bw_hz"] / 1e6, figures[code]["peaking_db"])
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


def worst_margins(groups, gain0, ups, downs):
    """Worst margin of each group for every (up, down) pair, shape (groups, ups, downs)."""
    result = []
    for n, deltas, margins in groups:
        table = np.array(margins)
        worst = None
        for delta in deltas:
            slopes = ups[:, None] if delta >= 0 else downs[None, :]
            gains = 512 * gain0 + slopes * delta + np.zeros((ups.size, downs.size), dtype=np.int64)
            value = table[codes_for(gains, n) - 1]
            worst = value if worst is None else np.minimum(worst, value)
        result.append(worst)
    return np.array(result)


def fit_mode(fits, points, mode):
    near, wide = mode_cases(fits, points, mode, 1), mode_cases(fits, points, mode, 2)
    if not near:
        return None
    deltas = [delta for _, values, _ in wide for delta in values]
    ups = np.array(SLOPE_RANGE if max(deltas) >= 0 else [0], dtype=np.int64)
    downs = np.array(SLOPE_RANGE if min(deltas) < 0 else [0], dtype=np.int64)
    best = None
    for gain0 in GAIN0_RANGE:
        first = worst_margins(near, gain0, ups, downs)
        second = worst_margins(wide, gain0, ups, downs)

        # rank by the worst case, then two counts out, then the mean, then the smaller slopes
        keys = (np.round(first.min(axis=0), 3), np.round(second.min(axis=0), 3),
                np.round(np.minimum(first, CENTRE).mean(axis=0), 3),
                -(np.abs(ups)[:, None] + np.abs(downs)[None, :]))
        order = np.lexsort(tuple(reversed([key.ravel() for key in keys])))
        index = np.unravel_index(order[-1], first.shape[1:])
        key = tuple(float(k[index]) for k in keys)
        if best is None or key > best[0]:
            best = (key, gain0, int(ups[index[0]]), int(downs[index[1]]))
    return best


def main(argv):
    action, fits, points = parse_arguments(argv)
    if action == "report":
        report(fits)
        return
    for mode in blockfit.MODES:
        print(f"trim_sweep: fitting mode {mode}", flush=True)
        best = fit_mode(fits, points, mode)
        if best is None:
            print(f"mode {mode}: no fit closes it at N = 29 or 30")
            continue
        (worst, wide, mean, _), gain0, up, down = best
        print(f"mode {mode}: gain0 {gain0}, up {up}, down {down}: worst {100 * (math.exp(worst) - 1):+.1f}% "
              f"inside the row, {100 * (math.exp(wide) - 1):+.1f}% two counts out, mean margin {mean:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
