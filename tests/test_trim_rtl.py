"""RTL trim and mode arithmetic against fit.py."""

import random
import subprocess

import pytest

from boltmodepll import fit

ROOT = fit.ROOT
TESTBENCH = ROOT / "tb" / "trim_check_tb.sv"
TABLE, FULL, HALF = 0, 1, 2
TARGET = 5647718
SEED = 20261220


class TrimCheckError(RuntimeError):
    pass


def expected(table, n, mode, source, count=0):
    """One vector line: the register inputs, then what fit.py's rule gives."""
    if source == TABLE:
        delta = fit.table_delta(table, mode, n)
    elif source == FULL:
        delta = fit.count_delta(n, count)
    else:
        delta = fit.half_count_delta(n, count)
    gain = 512 * table.gain0[mode] + table.slope[mode] * delta
    code = fit.trim_code(table, n, count, mode=mode) if source == FULL else -1
    return ([n - 16, *table.f0, *table.gain0, *table.slope, table.span_up, table.span_down, table.reserve,
             mode, source, count, delta, gain, int(fit.reaches(table, mode, delta, False)),
             int(fit.reaches(table, mode, delta, True)), code])


def table_with(mode, gain0=100, slope=0, span_up=174, span_down=151, reserve=53, f0=(67, 83, 117)):
    gains = [96, 100, 131]
    slopes = [0, 26, 0]
    gains[mode] = gain0
    slopes[mode] = slope
    return fit.Table(f0=tuple(f0), gain0=tuple(gains), slope=tuple(slopes), span_up=span_up,
                     span_down=span_down, reserve=reserve)


def threshold_gain(n, j):
    """Largest gain for which threshold j still counts toward the code."""
    return TARGET * n // (150 * (2 * j + 1))


def gain_solutions(target, n):
    """(gain0, slope, count) with 512 gain0 + slope n (256 - count) equal to target, one each slope sign."""
    found = {}
    for slope in list(range(-128, 0)) + list(range(1, 128)):
        sign = slope < 0
        if sign in found:
            continue
        for count in range(0, 1024):
            rest = target - slope * n * (256 - count)
            if rest % 512 == 0 and 0 <= rest // 512 <= 255:
                found[sign] = (rest // 512, slope, count)
                break
    return list(found.values())


def reach_boundary(n, count, source):
    """(gain0, slope, span) with 50000 |delta| equal to the mean gain times the span."""
    delta = fit.count_delta(n, count) if source == FULL else fit.half_count_delta(n, count)
    needed = 50000 * abs(delta)
    for span in range(200, 0, -1):
        if needed % span:
            continue
        mean = needed // span
        for gain0 in range(255, -1, -1):
            rest = mean - 1024 * gain0
            if delta and rest % delta == 0 and -128 <= rest // delta <= 127:
                return gain0, rest // delta, span
    return None


def vectors():
    rng = random.Random(SEED)
    lines = []
    reset = fit.rtl_table()

    # Reset table by the table and by counts near the target
    for n in range(16, 32):
        for mode in fit.MODES:
            lines.append(expected(reset, n, mode, TABLE))
    for n in (29, 30):
        for mode in fit.MODES:
            for count in range(240, 273, 4):
                lines.append(expected(reset, n, mode, FULL, count))
            lines.append(expected(reset, n, mode, HALF, 124))

    # Gains either side of every code threshold
    for n in (16, 29, 30, 31):
        for j in range(1, 15):
            for target in (threshold_gain(n, j), threshold_gain(n, j) + 1):
                for gain0, slope, count in gain_solutions(target, n):
                    mode = rng.randrange(3)
                    lines.append(expected(table_with(mode, gain0, slope), n, mode, FULL, count))

    # Gain at or below zero, and far-off counts at the slope limits
    for n in (16, 30, 31):
        for mode in fit.MODES:
            lines.append(expected(table_with(mode, 0, 0), n, mode, FULL, 256))
            lines.append(expected(table_with(mode, 10, -100), n, mode, FULL, 100))
            for gain0 in (0, 255):
                for slope in (-128, 127):
                    for count in (0, 1023):
                        lines.append(expected(table_with(mode, gain0, slope), n, mode, FULL, count))
                        lines.append(expected(table_with(mode, gain0, slope), n, mode, HALF, count))

    # Reach exactly at the span, one below, and through the reserve
    for n, count, source in ((30, 250, FULL), (29, 262, FULL), (31, 120, HALF), (16, 140, HALF),
                             (30, 200, FULL), (30, 300, FULL)):
        gain0, slope, span = reach_boundary(n, count, source)
        up = count <= 256 if source == FULL else count <= 128
        for width, reserve in ((span, 0), (span - 1, 0), (span + 20, 20), (span + 20, 21), (span, span + 5)):
            if 0 <= width <= 255 and reserve <= 255:
                spans = dict(span_up=width, span_down=151) if up else dict(span_up=174, span_down=width)
                table = table_with(1, gain0, slope, reserve=reserve, **spans)
                lines.append(expected(table, n, 1, source, count))

    # No offset, with a zero span and with the gain at zero
    for gain0 in (0, 1):
        for source, count in ((FULL, 256), (HALF, 128)):
            lines.append(expected(table_with(0, gain0, 0, span_up=0, reserve=10), 30, 0, source, count))

    # Random tables and readings
    for _ in range(150):
        table = fit.Table(f0=tuple(rng.randrange(256) for _ in fit.MODES),
                          gain0=tuple(rng.randrange(256) for _ in fit.MODES),
                          slope=tuple(rng.randrange(-128, 128) for _ in fit.MODES),
                          span_up=rng.randrange(256), span_down=rng.randrange(256), reserve=rng.randrange(256))
        n = rng.randrange(16, 32)
        mode = rng.randrange(3)
        source = rng.choice((TABLE, FULL, FULL, HALF))
        if source == FULL:
            count = min(max(int(rng.gauss(256, 40)), 0), 1023)
        elif source == HALF:
            count = min(max(int(rng.gauss(128, 20)), 0), 1023)
        else:
            count = 0
        lines.append(expected(table, n, mode, source, count))
    return lines


def write_vectors(lines, path):
    path.write_text("".join(" ".join(str(value) for value in line) + "\n" for line in lines))


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim_check")
    image = folder / "trim_check.vvp"
    sources = [str(TESTBENCH)] + [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    print(f"trim_check: compiling {len(sources)} files", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-s", "trim_check_tb", "-o", str(image)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise TrimCheckError(f"iverilog failed:\n{result.stderr}")
    return image


def run_check(image, lines, folder, name="vectors.txt", text=None):
    """Run the testbench on the vectors and return (cases, mismatch lines)."""
    path = folder / name
    if text is None:
        write_vectors(lines, path)
    else:
        path.write_text(text)
    print(f"trim_check: running {path.name}", flush=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+vectors={path}"], capture_output=True, text=True,
                            cwd=folder)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "done" not in output.splitlines():
        raise TrimCheckError(f"trim_check_tb failed (exit {result.returncode}):\n{output[-2000:]}")
    summary = [line.split() for line in output.splitlines() if line.startswith("trim_check cases ")]
    if len(summary) != 1 or len(summary[0]) != 5:
        raise TrimCheckError("trim_check_tb printed no summary line")
    cases, mismatches = int(summary[0][2]), int(summary[0][4])
    details = [line for line in output.splitlines() if line.startswith("mismatch ")]
    if mismatches != len(details):
        raise TrimCheckError(f"summary gives {mismatches} mismatches, {len(details)} printed")
    return cases, details


def on_boundary(line):
    """Whether 50000 |delta| equals the mean gain times the span, with or without the reserve."""
    mode, delta = line[13], line[16]
    mean = 1024 * line[4 + mode] + line[7 + mode] * delta
    span = line[10] if delta >= 0 else line[11]
    return delta != 0 and 50000 * abs(delta) in (mean * span, mean * max(span - line[12], 0))


def test_vectors_cover_every_code_and_edge():
    lines = vectors()
    codes = {line[-1] for line in lines if line[14] == FULL}
    assert codes == set(range(1, 16))
    assert any(line[7 + line[13]] < 0 and line[16] > 0 for line in lines)
    assert any(line[7 + line[13]] < 0 and line[16] < 0 for line in lines)
    assert any(line[17] <= 0 for line in lines)
    assert {line[15] for line in lines if line[14] == FULL} >= {0, 1023}
    assert {line[15] for line in lines if line[14] == HALF} >= {0, 1023}
    assert {(line[18], line[19]) for line in lines} == {(0, 0), (1, 0), (1, 1)}
    assert {(line[18], line[19]) for line in lines if on_boundary(line)} == {(1, 0), (1, 1)}
    assert 300 <= len(lines) <= 1000


def test_rtl_follows_fit_rule(image, tmp_path):
    lines = vectors()
    cases, details = run_check(image, lines, tmp_path)
    print(f"trim_check: {cases} cases, {len(details)} mismatches", flush=True)
    assert cases == len(lines)
    assert details == []


def test_known_answer_from_doc(image, tmp_path):
    # Mode 1 of the first-cut table reading 249 at N = 30 gives G = 56660 and code 10
    table = table_with(1, 100, 26)
    line = expected(table, 30, 1, FULL, 249)
    assert line[16:] == [210, 56660, 1, 1, 10]
    cases, details = run_check(image, [line], tmp_path)
    assert (cases, details) == (1, [])


def test_wrong_expectations_are_caught(image, tmp_path):
    lines = vectors()[:60]
    lines = [line[:] for line in lines]
    lines[3][16] = -lines[3][16] or 1
    lines[50][17] *= 2
    lines[50][18] = 1 - lines[50][18]
    full = next(k for k, line in enumerate(lines) if line[14] == FULL and line[-1] < 15)
    lines[full][-1] += 1
    cases, details = run_check(image, lines, tmp_path)
    assert cases == 60
    fields = sorted((int(line.split()[2]), line.split()[3]) for line in details)
    assert fields == sorted([(4, "delta"), (51, "gain"), (51, "reach"), (full + 1, "code")])


@pytest.mark.parametrize("text", ["", "14 67 83 117 96 100 131 0 26 0 174 151 53 1 1 249 210 56660 1 1\n",
                                  "14 67 83 117 96 100 131 0 26 0 174 151 53 1 1 249 210 56660 1 1 ten\n",
                                  "14 67 83 117 96 100 131 0 26 0 174 151 53 3 1 249 210 56660 1 1 10\n"])
def test_garbled_vectors_fail(image, tmp_path, text):
    with pytest.raises(TrimCheckError):
        run_check(image, None, tmp_path, text=text)
