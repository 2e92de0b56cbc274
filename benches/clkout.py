"""Output buffer bench."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import looprun, spice, waves  # noqa: E402

FREQUENCIES = (5.8e9, 6.0e9)
STEPS_PER_CYCLE = 100
STOP = 40e-9
MEASURED = 5e-9
WINDOW = 1e-9
SETTLE_BAND = 1.0
SPINE = 200e-15
RAMP = 5e-9
REFERENCE = 200e6

# The tank swings 0.33 V a side at the slow corner's lock point (doc/loop.md), the least of the
# three corners, so every corner runs with it unless swing_mv says otherwise.
SWING = 0.33

BIAS_LOADS = ["xload_xc ib_xc ib_xc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
              "xload_gm ib_gm ib_gm vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
              "xload_ref iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1"]

SAVES = ["ckp", "ckn", "clk_out", "xclkout.vt", "xclkout.avg", "xclkout.half", "fb"]
CURRENTS = ["vsense_p", "vsense_n"]


def deck(context, frequency, amplitude):
    period = 1 / frequency
    step = period / STEPS_PER_CYCLE
    lines = [f"* clkout bench, {frequency / 1e9:.2f} GHz, {amplitude:.3f} V a side",
             context.include_lines("mmd.spice"), ".options method=trap rshunt=1e9", ".global sub!",
             "vsup vdd 0 {vdd}", "vclk vdd_clk 0 {vdd}", "vgnd vss 0 0", "vsub sub! 0 0", ""]

    # bias on from the start
    lines += ["vbias_off bias_off 0 0", "xbias_en bias_en bias_off vdd vss sg13g2_inv_1",
              "xbias bias_en ib_xc ib_gm ib_buf ib_cml iref vmid vdd vss bias", *BIAS_LOADS, ""]

    # tank-like clock through 50 ohm into the real buffer, growing over RAMP as the tank does from its kick
    envelope = f"{amplitude:.4f}*min(time/{RAMP:g}, 1)*sin({2 * np.pi * frequency:.6e}*time)"
    lines += [f"bsrc_p src_p 0 v = {context.vdd:.3f} + {envelope}",
              f"bsrc_n src_n 0 v = {context.vdd:.3f} - {envelope}",
              "rsrc_p src_p inp 50", "rsrc_n src_n inn 50",
              "xbuf inp inn ckp ckn ib_buf vdd vss vco_buf", ""]

    # the divider at N = 30 on the buffer as in the loop, since its swallow disturbs the buffer once a cycle
    bits = [(round(frequency / REFERENCE) - 16) >> k & 1 for k in range(4)]
    lines += [f"vp{k} p{k} 0 {{vdd*{bit}}}" for k, bit in enumerate(bits)]
    lines += ["vsense_p ckp dp 0", "vsense_n ckn dn 0",
              "xmmd dp dn p0 p1 p2 p3 fb ib_cml vdd vdd vss mmd",
              "xfb_load fb_load fb vdd vss sg13g2_inv_1",
              ".ic " + " ".join(f"v(xmmd.{n})=0" for n in ("clk1", "clk2", "clk3", "clk4", "mod1", "mod3"))
              + " v(fb)=0", ""]

    # the buffer under test on its own supply, into the spine
    lines += ["xclkout ckp ckn clk_out vdd_clk vss clkout",
              f"xspine clk_out 0 cparasitic c={SPINE:g}", "",
              f".tran {step:.4g} {STOP:.4g} 0 {step:.4g}",
              ".control", "run",
              "wrdata waves.txt " + " ".join(f"v({name})" for name in SAVES) + " i(vclk) "
              + " ".join(f"i({name})" for name in CURRENTS),
              ".endc", ".end", ""]
    return "\n".join(lines)


def settle_time(time, value, level, period):
    """End of the last 1 ns window whose worst duty lies outside SETTLE_BAND of the final one."""
    final = looprun.duty_worst(time, value, level, STOP - MEASURED, STOP - period)
    late = 0.0
    for start in np.arange(2e-9, STOP - WINDOW, WINDOW / 2):
        try:
            duty = looprun.duty_worst(time, value, level, start, start + WINDOW)
        except waves.WaveformError:
            late = start + WINDOW
            continue
        if abs(duty - final) > SETTLE_BAND:
            late = start + WINDOW
    return late


def duty_mean(time, value, level, start, stop):
    """Mean duty cycle in percent of the periods from rise to rise in the span."""
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise waves.WaveformError(f"{rises.size} rising edges in the span, need two or more")
    duties = [(falls[falls > begin][0] - begin) / (end - begin) for begin, end in zip(rises[:-1], rises[1:])]
    return 100 * float(np.mean(duties))


def phasor(time, value, frequency, start, stop, harmonic=1):
    """Complex amplitude of value's harmonic over whole periods from start."""
    periods = int(np.floor((stop - start) * frequency + 1e-6))
    grid = start + np.arange(periods * STEPS_PER_CYCLE) / (STEPS_PER_CYCLE * frequency)
    sampled = np.interp(grid, time, value)
    return 2 * np.mean(sampled * np.exp(-2j * np.pi * harmonic * frequency * (grid - start)))


def buffer_figures(data, frequency, start, stop):
    """vco_buf's outputs and the divider's clock input capacitance on each phase."""
    time = data["time"]
    omega = 2 * np.pi * frequency
    figures = {}
    voltage = {side: phasor(time, data[f"ck{side}"], frequency, start, stop) for side in "pn"}
    for side in "pn":
        current = phasor(time, data[f"vsense_{side}"], frequency, start, stop)
        figures[f"cin_{side}_ff"] = 1e15 * (current / voltage[side]).imag / omega
    for side in "pn":
        figures[f"buf_amp_{side}_mv"] = 1e3 * abs(voltage[side])
    common = (data["ckp"] + data["ckn"]) / 2
    figures["buf_cm_v"] = looprun.level(time, common, start, stop)
    figures["buf_cm2_mv"] = 1e3 * abs(phasor(time, common, 2 * frequency, start, stop))
    # time by which ckp leads the inverse of ckn
    lead = np.angle(voltage["p"] / -voltage["n"])
    figures["buf_skew_ps"] = 1e12 * lead / omega
    figures["buf_duty_pct"] = duty_mean(time, data["ckp"] - data["ckn"], 0.0, start, stop)
    return figures


def measure(context, frequency, amplitude):
    folder = context.folder / f"f{frequency / 1e6:.0f}mhz_{amplitude * 1e3:.0f}mv"
    spice.run(deck(context, frequency, amplitude), folder, name="clkout")
    names = SAVES + ["supply"] + CURRENTS
    data = waves.read_wrdata(folder / "waves.txt", names)
    time, clock = data["time"], data["clk_out"]
    half = context.vdd / 2
    period = 1 / frequency
    start, stop = STOP - MEASURED, STOP - period
    edges = waves.crossings(time, clock, half, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    late = time >= start
    return {
        "duty_pct": looprun.duty_worst(time, clock, half, start, stop),
        "duty_mean_pct": duty_mean(time, clock, half, start, stop),
        "swing_pct": looprun.swing_share(time, clock, context.vdd, start, stop, period),
        "power_mw": 1e3 * looprun.average_power(time, data["supply"], context.vdd, start, stop),
        "dj_pp_ps": 1e12 * looprun.edge_deviation_pp(edges),
        "settle_ns": 1e9 * settle_time(time, clock, half, period),
        "mean_v": looprun.level(time, clock, start, stop),
        "vt_v": float(np.mean(data["xclkout.vt"][late])),
        "avg_ripple_mv": 1e3 * float(np.ptp(data["xclkout.avg"][late])),
        **buffer_figures(data, frequency, start, STOP),
    }


def main():
    context = spice.context()
    swing_mv = spice.parameter("swing_mv")
    amplitude = SWING if swing_mv is None else swing_mv / 1e3
    print(f"clkout: corner {context.corner}, {amplitude:.3f} V a side from the tank, 200 fF spine", flush=True)
    for frequency in FREQUENCIES:
        figures = measure(context, frequency, amplitude)
        label = f"{frequency / 1e9:.1f}".replace(".", "g")
        print(f"clkout: {frequency / 1e9:.2f} GHz: " + ", ".join(f"{k} {v:.3f}" for k, v in figures.items()),
              flush=True)
        for name, value in figures.items():
            print(f"{name}_{label} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, OSError, ValueError) as error:
        print(f"clkout bench failed: {error}", file=sys.stderr)
        sys.exit(1)
