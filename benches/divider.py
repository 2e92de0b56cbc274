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


def deck(ctx, modulus, frequency, present, settled):
    period = 1 / frequency
    stop = (START_PERIODS + MEASURED_PERIODS + 0.5) * modulus * period
    step = period / STEPS_PER_CYCLE
    bits = [(modulus - 16) >> k & 1 for k in range(4)]
    lines = [f"* divider bench, N = {modulus}, {frequency / 1e9:.2f} GHz", ctx.include_lines("mmd.spice"),
             ".options method=trap", ".global sub!",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", "vsub sub! 0 0", ""]

    # bias on from the start, unused outputs into diode loads like their blocks
    lines += ["vbias_off bias_off 0 0", "xbias_en bias_en bias_off vdd vss sg13g2_inv_1",
              "xbias bias_en ib_xc ib_gm ib_buf ib_cml iref vmid vdd vss bias", *BIAS_LOADS[:3]]

    # hold the settled bias and buffer nodes during the operating point, which fails at the slow corner with
    # .nodeset alone; .ic without uic pins them for the operating point only
    lines += [".ic " + " ".join(f"v({n})={v:.5f}" for n, v in settled.items())]
    lines += [".ic " + " ".join(f"v(xmmd.xcell0.{n})={settled['ib_cml']:.5f}" for n in ("kp", "kn"))]

    # start the TSPC chain with its clocks low
    lines += [".ic " + " ".join(f"v({n})=0" for n in ("xmmd.clk1", "xmmd.clk2", "xmmd.clk3", "xmmd.clk4",
                                                     "xmmd.mod1", "xmmd.mod3", "fb")), ""]

    # oscillator-like clock through 50 ohm into the real buffer
    lines += [f"vsrc_p src_p 0 sin({SOURCE_MEAN} 0.35 {frequency:g})", f"vsrc_n src_n 0 sin({SOURCE_MEAN} -0.35 {frequency:g})",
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


def count(ctx, modulus, frequency, present, settled):
    text, period = deck(ctx, modulus, frequency, present, settled)
    folder = ctx.folder / f"n{modulus}_{frequency / 1e6:.0f}mhz"
    spice.run(text, folder, name="divider")
    waves = read_wrdata(folder / "waves.txt", ["ckp", "ckn", "fb"])
    start = START_PERIODS * modulus * period
    measured = waves["time"] >= start
    clock = waves["ckp"] - waves["ckn"]
    sign = counting_sign(waves["time"][measured], clock[measured], waves["fb"][measured], ctx.vdd / 2)
    counts = cycle_counts(waves["time"], sign * clock, 0.0, waves["fb"], ctx.vdd / 2, start=start)
    if counts.size < MEASURED_PERIODS - 2:
        raise WaveformError(f"only {counts.size} periods counted for N = {modulus}")
    return counts


def main():
    ctx = spice.context()
    frequency = spice.parameter("fin_mhz", 6600) * 1e6
    present = subcircuits(ctx)
    for name in ("clkout", "div2_tspc"):
        if name not in present:
            print(f"{name} not in the netlist: an estimated capacitance stands in", flush=True)

    # settle the bias, then count every modulus
    settled = settle_bias(ctx)
    print(f"bias settled: ib_cml at {settled['ib_cml']:.3f} V, ib_buf at {settled['ib_buf']:.3f} V", flush=True)
    counts = {}
    for modulus in MODULI:
        counts[modulus] = count(ctx, modulus, frequency, present, settled)
        print(f"N = {modulus} at {frequency / 1e9:.2f} GHz ({ctx.corner}): counted "
              + " ".join(str(c) for c in counts[modulus]), flush=True)

    error = count_error(counts)
    if round(frequency) == round(6.6e9):
        print(f"count_error = {error}")
    elif round(frequency) == round(7.2e9):
        print(f"count_error_7g2 = {error}")
    else:
        print(f"count_error_{frequency / 1e6:.0f}mhz = {error}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, WaveformError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
