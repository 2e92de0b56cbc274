"""First divider cell bench."""

import concurrent.futures
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
NETLISTS = HERE.parent / "build" / "netlist"
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from boltmodepll import spice  # noqa: E402
from boltmodepll.waves import WaveformError, read_wrdata  # noqa: E402
from divider import BIAS_LOADS, SOURCE_MEAN, counts_from_waves, settle_bias, source_swing  # noqa: E402

LOWEST = 5.0e9
HIGHEST = 9.0e9
STEP = 0.1e9
SWING_CEILING = 6.6e9
START_CYCLES = 24
MEASURED_PERIODS = 16
SPARE_PERIODS = 2
STEPS_PER_CYCLE = 50
WORKERS = 4

# The cell's source and load, from their schematic netlists, so that the row judges div23_cml alone
FIXTURES = ("vco_buf", "bias", "cml2cmos", "div23_tspc_first", "clkout")

# p and modin of each modulus, p low holding l4 so that l1 never swallows
LEVELS = {2: dict(p=0, modin=1), 3: dict(p=1, modin=1)}
LATCH_NODES = ("l1p", "l1n", "outp", "outn", "modout", "l3n", "l4p", "l4n")


def defined(text):
    """Names of the subcircuits a netlist defines, in lower case."""
    return {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ")
            and len(line.split()) > 1}


def with_fixtures(ctx, folder=NETLISTS):
    """A context whose netlist is signoff's cells followed by the fixtures it lacks, from build/netlist.

    signoff gives the bench div23_cml alone (extracted, or its schematic with --schematic); the source
    and load around it stay schematics that `make netlist` writes.
    """
    text = ctx.netlist.read_text()
    if "div23_cml" not in defined(text):
        raise ValueError(f"no div23_cml subcircuit in {ctx.netlist}")
    parts = [text]
    for name in FIXTURES:
        if name in defined("\n".join(parts)):
            continue
        path = pathlib.Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise ValueError(f"fixture {path} is missing: run make netlist")
        fixture = path.read_text()
        if name not in defined(fixture):
            raise ValueError(f"fixture {path} defines no {name}")
        parts.append(f"* fixture {name}, schematic, from {path}\n{fixture}")
    combined = ctx.folder / "cells_with_fixtures.spice"
    ctx.folder.mkdir(parents=True, exist_ok=True)
    combined.write_text("\n".join(parts) + "\n")
    return spice.Context(ctx.corner, ctx.vdd, ctx.temp, ctx.header, combined, ctx.folder, ctx.seed)


def wired_cell(netlist_text, wire_ff):
    """A copy of div23_cml's subcircuit named div23_cml_wired with wire_ff of the kit's cap_cpara on each latch output.

    Design work only: it shows what wiring the latches can afford before a layout adds it.
    """
    if not wire_ff > 0:
        raise ValueError(f"wire_ff = {wire_ff} is not a positive capacitance")
    lines = netlist_text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "div23_cml"]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} div23_cml subcircuits in the netlist, not one")
    start = starts[0]
    ends = [k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")]
    if not ends:
        raise ValueError("div23_cml's subcircuit has no .ends")
    words = lines[start].split()
    if "vss" not in [w.lower() for w in words]:
        raise ValueError("div23_cml has no vss port")
    body = lines[start + 1:ends[0]]
    body = [line for line in body if not line.lower().startswith((".subckt", ".ends"))]
    caps = [f"xcwire_{node} {node} vss cparasitic c={wire_ff}f" for node in LATCH_NODES]
    return "\n".join([" ".join([words[0], "div23_cml_wired", *words[2:]]), *body, *caps, ".ends", ""])


def grid(lowest=LOWEST, highest=HIGHEST, step=STEP):
    """Input frequencies of the sweep in hertz, counted in whole steps to avoid rounding drift."""
    if not 0 < lowest <= highest or not step > 0:
        raise ValueError(f"no sweep from {lowest} to {highest} Hz in steps of {step} Hz")
    count = int(round((highest - lowest) / step)) + 1
    return [lowest + k * step for k in range(count)]


def source_amplitude(frequency):
    """Amplitude a side of the oscillator-like source, in volts.

    The swing follows the divider bench's smallest tank swing up to the row's 6.6 GHz and is
    held at its 6.6 GHz value (0.20 V) above it. The fit's slope would otherwise keep raising
    the drive, and the cell would be credited with swing the tank never gives beyond the row.
    """
    return source_swing(min(frequency, SWING_CEILING))


def highest_passing(points):
    """Top of the passing range that starts at the lowest point; 0 if the lowest point fails.

    points is a list of (frequency, passed) in rising frequency. A pass above the first
    failure does not count.
    """
    if not points:
        raise ValueError("no sweep points")
    frequencies = [frequency for frequency, _ in points]
    if any(not upper > lower for lower, upper in zip(frequencies, frequencies[1:])):
        raise ValueError("sweep points are not in rising frequency")
    top = 0.0
    for frequency, passed in points:
        if passed not in (True, False):
            raise ValueError(f"point at {frequency} Hz has no verdict")
        if not passed:
            break
        top = frequency
    return top


def deck(ctx, modulus, frequency, settled, start_cycles=START_CYCLES, wire_ff=None):
    period = 1 / frequency
    amplitude = source_amplitude(frequency)
    # two spare output periods, so that a late first edge still leaves the measured count complete
    stop = start_cycles * period + (2 + MEASURED_PERIODS + SPARE_PERIODS + 1.5) * modulus * period
    step = period / STEPS_PER_CYCLE
    levels = LEVELS[modulus]
    rail = {0: "vss", 1: "vdd"}
    lines = [f"* div23_cml bench, divide by {modulus}, {frequency / 1e9:.2f} GHz, {amplitude:.3f} V a side",
             ctx.include_lines(), ".options method=trap", ".global sub!",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", "vsub sub! 0 0", ""]
    cell = "div23_cml"
    if wire_ff is not None:
        lines += [f"* design run: {wire_ff} fF of cap_cpara on each latch output", wired_cell(ctx.netlist.read_text(), wire_ff)]
        cell = "div23_cml_wired"

    # start the bias, unused outputs into diode loads
    lines += ["vbias_off bias_off 0 0", "xbias_en bias_en bias_off vdd vss sg13g2_inv_1",
              "xbias bias_en ib_xc ib_gm ib_buf ib_cml iref vmid vdd vss bias", *BIAS_LOADS[:3]]

    # Pin the settled bias for the operating point, but leave ib_cml and the clock bias free. The
    # stand-in diode of settle_bias is not the drawn cell's (15 mV apart at slow), and a pinned clock
    # bias then recovers through 31 kohm and 0.3 pF over about 10 ns, longer than a run.
    lines += [".ic " + " ".join(f"v({node})={value:.5f}" for node, value in settled.items() if node != "ib_cml"), ""]

    # drive the buffer through 50 ohm, with clkout and its spine on its outputs
    lines += [f"vsrc_p src_p 0 sin({SOURCE_MEAN} {amplitude:.4f} {frequency:g})",
              f"vsrc_n src_n 0 sin({SOURCE_MEAN} {-amplitude:.4f} {frequency:g})",
              "rsrc_p src_p inp 50", "rsrc_n src_n inn 50",
              "xbuf inp inn ckp ckn ib_buf vdd vss vco_buf",
              "xclkout ckp ckn clk_out vdd vss clkout", "cspine clk_out 0 200f", ""]

    # set the controls from the rails through kit inverters
    lines += [f"xp p {rail[1 - levels['p']]} vdd vss sg13g2_inv_1",
              f"xmodin modin {rail[1 - levels['modin']]} vdd vss sg13g2_inv_1",
              "xen en vss vdd vss sg13g2_inv_1", ""]

    # wire the cell, its converter and the converter's load as mmd.spice does, modout open
    lines += [f"xcell ckp ckn p modin outp outn modout ib_cml vdd vss {cell}",
              "xconv outn outp clk1 en vdd vss cml2cmos",
              "xnext clk1 vss vdd next_out next_modout vdd vss div23_tspc_first", ""]

    probes = " ".join(f"v(xcell.{node})" if node not in ("outp", "outn", "modout") else f"v({node})"
                      for node in LATCH_NODES)
    lines += [f".tran {step:.4g} {stop:.4g} 0 {step:.4g}", ".control", "run",
              "wrdata waves.txt v(ckp) v(ckn) v(clk1) " + probes, ".endc", ".end", ""]
    return "\n".join(lines), period


def count(ctx, modulus, frequency, settled, start_cycles=START_CYCLES, wire_ff=None):
    """Counted periods and a verdict; a cell that does not divide is a miscount, a failed run raises."""
    text, period = deck(ctx, modulus, frequency, settled, start_cycles, wire_ff)
    folder = ctx.folder / f"n{modulus}_{frequency / 1e6:.0f}mhz"
    spice.run(text, folder, name="cml")
    waves = read_wrdata(folder / "waves.txt", ["ckp", "ckn", "clk1", *LATCH_NODES])
    return judge(waves, modulus, period, ctx.vdd, start_cycles)


def judge(waves, modulus, period, vdd, start_cycles=START_CYCLES):
    """Counts after the start-up cycles and whether each of a fixed number of periods equals the modulus."""
    # drop the start-up, after which counts_from_waves skips two more output periods
    start = start_cycles * period
    kept = waves["time"] >= start
    shifted = {"time": waves["time"][kept] - start, "ckp": waves["ckp"][kept], "ckn": waves["ckn"][kept],
               "fb": waves["clk1"][kept]}
    try:
        counts = counts_from_waves(shifted, modulus, period, vdd)
    except WaveformError as error:
        return [], False, str(error)
    counts = list(counts[:MEASURED_PERIODS])
    if len(counts) < MEASURED_PERIODS:
        return counts, False, f"only {len(counts)} of {MEASURED_PERIODS} periods"
    if any(value != modulus for value in counts):
        return counts, False, "miscount"
    return counts, True, ""


def sweep(ctx, frequencies, settled, start_cycles=START_CYCLES, wire_ff=None, workers=WORKERS):
    """Run both moduli at every point, skipping points above a known failure, in workers threads."""
    results = {}
    jobs = [(frequency, modulus) for frequency in frequencies for modulus in sorted(LEVELS)]
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    futures = {pool.submit(count, ctx, modulus, frequency, settled, start_cycles, wire_ff): (frequency, modulus)
               for frequency, modulus in jobs}
    lowest_failure = None
    try:
        for future in concurrent.futures.as_completed(futures):
            frequency, modulus = futures[future]
            if future.cancelled():
                continue
            counts, passed, reason = future.result()
            results[frequency, modulus] = passed
            print(f"divide by {modulus} at {frequency / 1e9:.2f} GHz, {source_amplitude(frequency):.3f} V a side "
                  f"({ctx.corner}): counted {' '.join(str(c) for c in counts) or 'nothing'}"
                  + (f" ({reason})" if reason else ""), flush=True)

            # cancel points above the lowest failure seen so far
            if not passed and (lowest_failure is None or frequency < lowest_failure):
                lowest_failure = frequency
                for other, (other_frequency, _) in futures.items():
                    if other_frequency > lowest_failure:
                        other.cancel()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    return ordered_points(frequencies, results)


def ordered_points(frequencies, results):
    """(frequency, passed) in sweep order, ending where a modulus was not run.

    results maps (frequency, modulus) to a verdict in whatever order the threads finished.
    """
    points = []
    for frequency in frequencies:
        verdicts = [results.get((frequency, modulus)) for modulus in sorted(LEVELS)]
        if None in verdicts:
            break
        points.append((frequency, all(verdicts)))
    return points


def main():
    ctx = with_fixtures(spice.context())
    chosen = spice.parameter("fin_mhz")
    frequencies = grid() if chosen is None else [chosen * 1e6]
    start_cycles = spice.parameter("start_cycles", START_CYCLES)
    if start_cycles < 1:
        raise ValueError(f"start_cycles = {start_cycles} leaves no start-up")
    wire_ff = spice.parameter("wire_ff")
    workers = spice.parameter("workers", WORKERS)
    if workers < 1:
        raise ValueError(f"workers = {workers} runs nothing")
    print(f"div23_cml from {ctx.netlist}", flush=True)

    # settle the bias and the buffer
    settled = settle_bias(ctx)
    print(f"bias settled: ib_cml at {settled['ib_cml']:.3f} V, ib_buf at {settled['ib_buf']:.3f} V", flush=True)

    # sweep upward to the first miscount
    points = sweep(ctx, frequencies, settled, start_cycles, wire_ff, workers)
    top = highest_passing(points)
    failed = [frequency for frequency, passed in points if not passed]
    if top == 0:
        print(f"the cell miscounts at the lowest point, {frequencies[0] / 1e9:.2f} GHz", flush=True)
    elif failed:
        print(f"first miscount at {failed[0] / 1e9:.2f} GHz", flush=True)
    else:
        print(f"no miscount up to the top of the sweep, {frequencies[-1] / 1e9:.2f} GHz", flush=True)

    # name the figure after any setting that differs from the row's
    label = "" if chosen is None else f"_{chosen}mhz"
    label += "" if start_cycles == START_CYCLES else f"_start{start_cycles}"
    label += "" if wire_ff is None else f"_wire{wire_ff}ff"
    name = f"fmax{label}_ghz"
    print(f"{name} = {top / 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, WaveformError, OSError, ValueError) as error:
        print(f"cml bench failed: {error}", file=sys.stderr)
        sys.exit(1)
