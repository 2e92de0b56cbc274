"""Divider bench."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from boltmodepll import spice
from boltmodepll.counting import count_error, cycle_counts
from boltmodepll.waves import WaveformError, crossings, read_wrdata

MODULI = (16, 29, 30, 31)
START_PERIODS = 2
MEASURED_PERIODS = 6
STEPS_PER_CYCLE = 50
SOURCE_MEAN = 0.9
SOURCE_AMPLITUDE = 0.35

# The source follows the smallest primary swing a side in the block fits: 0.15 V at the bottom of
# mode 2 at the slow corner, and more than 0.15 V plus 0.125 V/GHz above 6.2 GHz in every mode and
# corner. A fixed 0.35 V hid a chain that never toggles on the slow tank.
LOW_SWING = 0.15
LOW_SWING_TOP = 6.2e9
SWING_SLOPE = 0.125e-9
FREQUENCIES = (6.6e9, 6.2e9)

# Each corner's lowest oscillator frequency, the bottom of mode 0 (vco bench, schematic, design runs
# on c4647e8 for typ, slow and fast, on 6587a1b for slow_cold and fast_hot), and the point 3% below
# it that the chain must still divide: the cell's self-oscillation and the tank's small swing there
# set the lowest input it divides.
LOWEST_MODE = {"typ": 5.376e9, "slow": 5.274e9, "fast": 5.483e9, "slow_cold": 5.2588e9, "fast_hot": 5.5055e9}
LOW_MARGIN = 0.03


def low_point(corner):
    """The lowest input the chain must divide at a corner, in hertz, rounded to 1 MHz."""
    if corner not in LOWEST_MODE:
        raise ValueError(f"no lowest mode frequency for corner {corner!r}")
    return round(LOWEST_MODE[corner] * (1 - LOW_MARGIN) / 1e6) * 1e6


def frequencies_at(corner):
    """The row's inputs at a corner: 6.6 and 6.2 GHz, then the low point."""
    return (*FREQUENCIES, low_point(corner))


def source_swing(frequency):
    """Source amplitude a side, in volts, for an input frequency in hertz."""
    if not frequency > 0:
        raise ValueError(f"input frequency {frequency} Hz is not positive")
    return LOW_SWING + SWING_SLOPE * max(0.0, frequency - LOW_SWING_TOP)


def subcircuits(ctx):
    text = ctx.netlist.read_text().lower()
    return {name for name in ("clkout", "div2_tspc") if f".subckt {name} " in text}


def internal_nodes(ctx, cell):
    """Internal nets of one subcircuit, from its netlist."""
    nodes, inside = set(), False
    ports = []
    for line in ctx.netlist.read_text().lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside, ports = True, words[2:]
        elif inside and words and words[0] == ".ends":
            break
        elif inside and words and words[0].startswith("x"):
            nets = [w for w in words[1:] if "=" not in w][:-1]
            nodes.update(n for n in nets if n not in ports and n != "sub!")
    if not ports:
        raise spice.SimulationError(f"no {cell} subcircuit in {ctx.netlist}")
    return sorted(nodes)


def settle_bias(ctx):
    """Ramp the supply with the bias and clock buffer and return their settled node voltages."""
    nodes = ["ib_xc", "ib_gm", "ib_buf", "ib_cml", "iref", "vmid", "bias_en"] + [f"xbias.{n}" for n in internal_nodes(ctx, "bias")]
    nodes += ["inp", "inn", "ckp", "ckn"] + [f"xbuf.{n}" for n in internal_nodes(ctx, "vco_buf")]
    text = "\n".join([
        "* divider bench, bias start", ctx.include_lines(), ".options method=trap", ".global sub!",
        "vsup vdd 0 pwl(0 0 10n {vdd})", "vgnd vss 0 0", "vsub sub! 0 0",
        "vbias_off bias_off 0 0", "xbias_en bias_en bias_off vdd vss sg13g2_inv_1",
        "xbias bias_en ib_xc ib_gm ib_buf ib_cml iref vmid vdd vss bias",
        *BIAS_LOADS[:3], BIAS_LOADS[4],
        f"vsrc_p src_p 0 {SOURCE_MEAN}", f"vsrc_n src_n 0 {SOURCE_MEAN}", "rsrc_p src_p inp 50", "rsrc_n src_n inn 50",
        "xbuf inp inn ckp ckn ib_buf vdd vss vco_buf",
        ".tran 0.2n 1u 0 0.5n", ".control", "run",
        "wrdata bias.txt " + " ".join(f"v({n})" for n in nodes), ".endc", ".end", ""])
    folder = ctx.folder / "bias_start"
    spice.run(text, folder, name="bias")
    waves = read_wrdata(folder / "bias.txt", nodes)
    return {n: waves[n][-1] for n in nodes}


BIAS_LOADS = ["xload_xc ib_xc ib_xc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
              "xload_gm ib_gm ib_gm vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
              "xload_ref iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
              "xload_buf ib_buf ib_buf vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
              "xload_cml ib_cml ib_cml vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1"]


def deck(ctx, modulus, frequency, present, settled, amplitude=SOURCE_AMPLITUDE):
    period = 1 / frequency
    stop = (START_PERIODS + MEASURED_PERIODS + 0.5) * modulus * period
    step = period / STEPS_PER_CYCLE
    bits = [(modulus - 16) >> k & 1 for k in range(4)]
    lines = [f"* divider bench, N = {modulus}, {frequency / 1e9:.2f} GHz, {amplitude:.3f} V a side",
             ctx.include_lines("mmd.spice"),
             ".options method=trap", ".global sub!",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", "vsub sub! 0 0", ""]

    # bias on from the start, unused outputs into diode loads like their blocks
    lines += ["vbias_off bias_off 0 0", "xbias_en bias_en bias_off vdd vss sg13g2_inv_1",
              "xbias bias_en ib_xc ib_gm ib_buf ib_cml iref vmid vdd vss bias", *BIAS_LOADS[:3]]

    # hold the settled bias and buffer nodes during the operating point, which fails at the slow corner with
    # .nodeset alone; .ic without uic pins them for the operating point only. ib_cml and the CML cell's clock
    # bias stay free: the stand-in diode of settle_bias sits 15 mV off the drawn cell's, and a pinned clock
    # bias would relax through 31 kohm and 0.3 pF over about 10 ns, longer than a run
    lines += [".ic " + " ".join(f"v({n})={v:.5f}" for n, v in settled.items() if n != "ib_cml")]

    # start the TSPC chain with its clocks low
    lines += [".ic " + " ".join(f"v({n})=0" for n in ("xmmd.clk1", "xmmd.clk2", "xmmd.clk3", "xmmd.clk4",
                                                     "xmmd.mod1", "xmmd.mod3", "fb")), ""]

    # oscillator-like clock through 50 ohm into the real buffer
    lines += [f"vsrc_p src_p 0 sin({SOURCE_MEAN} {amplitude:.4f} {frequency:g})",
              f"vsrc_n src_n 0 sin({SOURCE_MEAN} {-amplitude:.4f} {frequency:g})",
              "rsrc_p src_p inp 50", "rsrc_n src_n inn 50",
              "xbuf inp inn ckp ckn ib_buf vdd vss vco_buf"]
    if "clkout" in present:
        lines += ["xclkout ckp ckn clk_out vdd vss clkout", "cspine clk_out 0 200f"]
    else:
        lines += ["cclkout_estimate_p ckp 0 10f", "cclkout_estimate_n ckn 0 10f"]
    lines.append("")

    # logic-driven controls through kit inverters
    for k, bit in enumerate(bits):
        lines += [f"vp{k}_in p{k}_in 0 {{vdd*{1 - bit}}}", f"xp{k} p{k} p{k}_in vdd vss sg13g2_inv_1"]
    lines += ["ven_in en_in 0 0", "xen en en_in vdd vss sg13g2_inv_1",
              "xmmd ckp ckn p0 p1 p2 p3 fb ib_cml en vdd vss mmd", ""]

    # feedback loads: the halver and the detector input
    if "div2_tspc" in present:
        lines.append("xhalver fb fbclk vdd vss div2_tspc")
    else:
        lines.append("chalver_estimate fb 0 4f")
    lines += ["cpfd_estimate fb 0 3f", "",
              f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              ".control", "run", "wrdata waves.txt v(ckp) v(ckn) v(fb)", ".endc", ".end", ""]
    return "\n".join(lines), period


def counting_sign(time, clock, divided, level):
    """+1 to count rising clock crossings, -1 for falling ones, whichever lies farther from every divided edge.

    A divided edge that sits on a clock crossing can land on either side of it from one period to the
    next, which counts N + 1 and then N - 1 on a divider that divides right.
    """
    edges = crossings(time, divided, level, "rise")
    if edges.size == 0:
        raise WaveformError("no divided edges to place against the clock")
    margins = []
    for direction in ("rise", "fall"):
        clock_edges = crossings(time, clock, 0.0, direction)
        if clock_edges.size == 0:
            raise WaveformError(f"the clock has no {direction} crossings")
        index = np.clip(np.searchsorted(clock_edges, edges), 1, clock_edges.size - 1)
        nearest = np.minimum(np.abs(edges - clock_edges[index - 1]), np.abs(edges - clock_edges[index]))
        margins.append(nearest.min())
    return 1 if margins[0] >= margins[1] else -1


def count(ctx, modulus, frequency, present, settled, amplitude):
    text, period = deck(ctx, modulus, frequency, present, settled, amplitude)
    folder = ctx.folder / f"n{modulus}_{frequency / 1e6:.0f}mhz_{amplitude * 1e3:.0f}mv"
    spice.run(text, folder, name="divider")
    waves = read_wrdata(folder / "waves.txt", ["ckp", "ckn", "fb"])
    try:
        return counts_from_waves(waves, modulus, period, ctx.vdd)
    except WaveformError as error:
        raise WaveformError(f"N = {modulus} at {frequency / 1e9:.2f} GHz and {amplitude:.3f} V a side: {error}")


def counts_from_waves(waves, modulus, period, vdd):
    """Input cycles between fb rising edges after the start-up periods."""
    start = START_PERIODS * modulus * period
    measured = waves["time"] >= start
    if not np.any(measured) or np.ptp(waves["fb"][measured]) < vdd / 2:
        raise WaveformError("fb does not toggle")
    clock = waves["ckp"] - waves["ckn"]
    sign = counting_sign(waves["time"][measured], clock[measured], waves["fb"][measured], vdd / 2)

    # count only fb edges with a clock crossing after them, since the record can stop just after an fb edge
    clock_edges = crossings(waves["time"], sign * clock, 0.0, "rise")
    if clock_edges.size == 0:
        raise WaveformError("the clock does not toggle")
    last = clock_edges[-1]
    kept = waves["time"] <= last
    counts = cycle_counts(waves["time"], sign * clock, 0.0, np.where(kept, waves["fb"], 0.0), vdd / 2,
                          start=start)
    if counts.size < MEASURED_PERIODS - 2:
        raise WaveformError(f"only {counts.size} periods counted")
    return counts


def main():
    ctx = spice.context()
    chosen = spice.parameter("fin_mhz")
    frequencies = frequencies_at(ctx.corner) if chosen is None else (chosen * 1e6,)
    swing_mv = spice.parameter("swing_mv")
    single = spice.parameter("n", allowed=MODULI)
    moduli = MODULI if single is None else (single,)
    present = subcircuits(ctx)
    for name in ("clkout", "div2_tspc"):
        if name not in present:
            print(f"{name} not in the netlist: an estimated capacitance stands in", flush=True)

    # settle the bias, then count every modulus at each input
    settled = settle_bias(ctx)
    print(f"bias settled: ib_cml at {settled['ib_cml']:.3f} V, ib_buf at {settled['ib_buf']:.3f} V", flush=True)
    error = 0
    for frequency in frequencies:
        amplitude = source_swing(frequency) if swing_mv is None else swing_mv / 1e3
        counts = {}
        for modulus in moduli:
            counts[modulus] = count(ctx, modulus, frequency, present, settled, amplitude)
            print(f"N = {modulus} at {frequency / 1e9:.2f} GHz, {amplitude:.3f} V a side ({ctx.corner}): counted "
                  + " ".join(str(c) for c in counts[modulus]), flush=True)
        error = max(error, count_error(counts))

    # name the figure after any setting that differs from the row's
    label = []
    if chosen is not None:
        label.append("7g2" if chosen == 7200 and swing_mv is None else f"{chosen}mhz")
    if swing_mv is not None:
        label.append(f"{swing_mv}mv")
    if single is not None:
        label.append(f"n{single}")
    print(f"count_error{''.join('_' + part for part in label)} = {error}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, WaveformError, OSError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
