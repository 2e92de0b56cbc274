"""RTL trim and mode arithmetic against fit.py."""

import random
import subprocess

import pytest

from boltmodepll import fit

ROOT = fit.ROOT
TESTBENCH = ROOT / "tb" / "trim_check_tb.sv"
TABLE, FULL, HALF, GAIN = 0, 1, 2, 3
TARGET = 5647718
SEED = 20261220


class TrimCheckError(RuntimeError):
    pass


def expected(table, n, mode, source, count=0):
    """One vector line: the register inputs, then what fit.py's rules give."""
    if source == TABLE:
        delta = fit.table_delta(table, mode, n)
    elif source == FULL:
        delta = fit.count_delta(n, count)
    else:
        delta = fit.half_count_delta(n, count)
    gain = fit.trim_gain(fit.rtl_trim_line(), mode, delta)
    code = fit.trim_code(fit.rtl_trim_line(), n, count, mode=mode) if source == FULL else -1
    return ([n - 16, *table.f0, *table.gain0, *table.slope, table.span_up, table.span_down, table.reserve,
             mode, source, count, delta, gain, int(fit.reaches(table, mode, delta, False)),
             int(fit.reaches(table, mode, delta, True)), code])


def gain_line(n, gain):
    """A vector that feeds trim_search the gain alone."""
    return [n - 16, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, GAIN, 0, 0, gain, 0, 0, fit.code_for_gain(gain, n)]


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

    # Gains either side of every code threshold, and at or below zero
    for n in (16, 29, 30, 31):
        for j in range(1, 15):
            for gain in (threshold_gain(n, j), threshold_gain(n, j) + 1):
                lines.append(gain_line(n, gain))
        for gain in (0, -1, -(1 << 25), 1, (1 << 25) - 1):
            lines.append(gain_line(n, gain))

    # The trim line on both sides of vmid in every mode, and far-off counts
    for n in (16, 29, 30, 31):
        for mode in fit.MODES:
            for count in range(236, 281, 3):
                lines.append(expected(reset, n, mode, FULL, count))
            for count in (0, 1023):
                lines.append(expected(reset, n, mode, FULL, count))
                lines.append(expected(reset, n, mode, HALF, count))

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
    line = fit.rtl_trim_line()
    assert {entry[-1] for entry in lines if entry[14] == GAIN} == set(range(1, 16))
    full_codes = {entry[-1] for entry in lines if entry[14] == FULL}
    assert 15 in full_codes and len(full_codes) >= 10
    for mode in fit.MODES:
        full = [entry for entry in lines if entry[14] == FULL and entry[13] == mode]
        assert any(entry[16] > 0 for entry in full) and any(entry[16] < 0 for entry in full)
    assert any(slope < 0 for slope in line.up + line.down) and any(slope > 0 for slope in line.up + line.down)
    assert any(entry[17] <= 0 for entry in lines if entry[14] == FULL)
    assert {entry[15] for entry in lines if entry[14] == FULL} >= {0, 1023}
    assert {entry[15] for entry in lines if entry[14] == HALF} >= {0, 1023}
    assert {(entry[18], entry[19]) for entry in lines if entry[14] != GAIN} == {(0, 0), (1, 0), (1, 1)}
    assert ({(entry[18], entry[19]) for entry in lines if entry[14] != GAIN and on_boundary(entry)}
            == {(1, 0), (1, 1)})
    assert 300 <= len(lines) <= 1000


def test_rtl_follows_fit_rule(image, tmp_path):
    lines = vectors()
    cases, details = run_check(image, lines, tmp_path)
    print(f"trim_check: {cases} cases, {len(details)} mismatches", flush=True)
    assert cases == len(lines)
    assert details == []


def test_known_answer_from_doc(image, tmp_path):
    # Mode 1 reading 252 at N = 30 gives delta 120, G = 512 x 141 - 92 x 120 = 61152 and code 9
    line = expected(fit.rtl_table(), 30, 1, FULL, 252)
    assert line[16:18] == [120, 61152] and line[-1] == 9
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
    assert lines[3][14] == TABLE and lines[50][14] in (FULL, HALF)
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
