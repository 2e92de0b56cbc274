"""Worst bandwidth and peaking against the trim's target, on saved model bench fits.

Usage: build/venv/bin/python tools/trim_sweep.py START:STOP:STEP CORNER=FIT_JSON [CORNER=FIT_JSON ...]

Each FIT_JSON is the fit.json of a `signoff sim signoff/boltmodepll.toml model --corner CORNER` run.
For each target the model bench's own trimmed cases (N = 29 and 30, the reading at vmid and one
count either side) are evaluated with fit.TRIM_TARGET set to it; no simulation is run.
"""

import contextlib
import io
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from boltmodepll import fit as blockfit  # noqa: E402
import model as bench  # noqa: E402

# the target is 2 x 64 x I x 886 MHz/V, so this converts it back to the current I in uA
UA_PER_TARGET = 1 / (2 * 64 * 886)


def main(argv):
    targets = range(*map(int, argv[0].split(":")))
    fits = {corner: blockfit.load(pathlib.Path(path)) for corner, path in (a.split("=", 1) for a in argv[1:])}
    table = blockfit.rtl_table()
    for target in targets:
        blockfit.TRIM_TARGET = target
        row = []
        for corner, fit in fits.items():
            with contextlib.redirect_stdout(io.StringIO()):
                cases = [case for n in bench.MODULI for case in bench.trimmed_cases(fit, n, table)[1]]
            bws = [case["bw_hz"] / 1e6 for case in cases]
            peaking = max(case["peaking_db"] for case in cases)
            row.append(f"{corner} {min(bws):.3f} to {max(bws):.3f} MHz, peaking {peaking:.2f} dB")
        print(f"{target} ({target * UA_PER_TARGET:.2f} uA): " + "; ".join(row))


if __name__ == "__main__":
    main(sys.argv[1:])
