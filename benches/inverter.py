"""Inverter delay and gain at 6 GHz."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import spice, waves  # noqa: E402

FREQUENCY = 6e9
STEPS_PER_CYCLE = 200
SETTLE_PERIODS = 20
MEASURED_PERIODS = 4
AMPLITUDES = (0.05, 0.15, 0.3, 0.45)
FANOUTS = (1, 2)
EDGE = 30e-12

# unit inverter of the output chain, 2:1 as its stages
INVERTER = """.subckt unit_inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends unit_inv
"""

# The kit's header and the cells' netlist are included as in every bench; the unit is local.
HEADER = """inverter {title}
{includes}
.option method=trap
{inverter}
vsup vdd 0 {vdd}
vgnd vss 0 0
"""


def load_lines(fanout, node):
    """fanout copies of the unit inverter on node, each loaded by one more."""
    lines = []
    for index in range(fanout):
        lines += [f"xload{index} {node} mid{index} vdd vss unit_inv",
                  f"xnext{index} mid{index} end{index} vdd vss unit_inv"]
    return lines


def trip_point(context, folder):
    """Input voltage at which the unit inverter's output equals its input."""
    deck = HEADER.format(title="trip point", includes=context.include_lines(), inverter=INVERTER, vdd=context.vdd) + "\n".join([
        "xdut trip trip vdd vss unit_inv",
        ".control", "op", "print v(trip)", ".endc", ".end", ""])
    log = spice.run(deck, folder, name="trip")
    for line in log.splitlines():
        if line.strip().startswith("v(trip)"):
            return float(line.split("=")[1])
    raise spice.SimulationError("no trip point in the log")


def delay(context, fanout, folder):
    """Mean of the rise and fall delays at vdd/2 through the unit inverter at a fanout."""
    period = 1 / FREQUENCY
    vdd = context.vdd
    deck = HEADER.format(title=f"delay fanout {fanout}", includes=context.include_lines(), inverter=INVERTER, vdd=vdd)
    deck += "\n".join([
        f"vsrc src 0 pulse(0 {vdd} {period / 4} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
        "rsrc src s0 50",
        "xshape s0 in vdd vss unit_inv",
        "xdut in out vdd vss unit_inv",
        *load_lines(fanout, "out"),
        f".tran {period / STEPS_PER_CYCLE} {4 * period}",
        ".control", "run", "wrdata delay.txt v(in) v(out)", ".endc", ".end", ""])
    spice.run(deck, folder, name=f"delay{fanout}")
    data = waves.read_wrdata(folder / "delay.txt", ["in", "out"])
    half = vdd / 2
    start = period
    fall_in = waves.crossings(data["time"], data["in"], half, "fall")
    rise_in = waves.crossings(data["time"], data["in"], half, "rise")
    rise_out = waves.crossings(data["time"], data["out"], half, "rise")
    fall_out = waves.crossings(data["time"], data["out"], half, "fall")
    fall_in, rise_in = fall_in[fall_in > start], rise_in[rise_in > start]
    rise = rise_out[rise_out > fall_in[0]][0] - fall_in[0]
    fall = fall_out[fall_out > rise_in[0]][0] - rise_in[0]
    return rise, fall


def fundamental(grid, sample):
    """Amplitude of the FREQUENCY component of a sample over whole periods on a uniform grid."""
    grid = np.asarray(grid, dtype=float)
    sample = np.asarray(sample, dtype=float)
    if grid.ndim != 1 or grid.shape != sample.shape or grid.size < 2:
        raise waves.WaveformError("grid and sample must be equal series of two points or more")
    periods = (grid[-1] + (grid[1] - grid[0]) - grid[0]) * FREQUENCY
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise waves.WaveformError(f"the grid spans {periods:.4f} periods, not a whole number")
    return 2 * abs(np.mean(sample * np.exp(-2j * np.pi * FREQUENCY * grid)))


def gains(context, fanout, trip, folder):
    """Small-signal gain at 6 GHz and large-signal fundamental gain at each amplitude."""
    vdd = context.vdd
    period = 1 / FREQUENCY
    base = HEADER.format(title=f"gain fanout {fanout}", includes=context.include_lines(), inverter=INVERTER, vdd=vdd)
    ac_deck = base + "\n".join([
        f"vin in 0 dc {trip:.5f} ac 1",
        "xdut in out vdd vss unit_inv",
        *load_lines(fanout, "out"),
        f".ac lin 1 {FREQUENCY} {FREQUENCY}",
        ".control", "run", "print vm(out)", ".endc", ".end", ""])
    log = spice.run(ac_deck, folder, name=f"ac{fanout}")
    small = None
    for line in log.splitlines():
        if line.strip().startswith("vm(out) ="):
            small = float(line.split("=")[1])
    if small is None:
        raise spice.SimulationError(f"no AC gain in {folder}")

    large = {}
    stop = (SETTLE_PERIODS + MEASURED_PERIODS) * period
    for amplitude in AMPLITUDES:
        deck = base + "\n".join([
            f"vin in 0 sin({trip:.5f} {amplitude} {FREQUENCY})",
            "xdut in out vdd vss unit_inv",
            *load_lines(fanout, "out"),
            f".tran {period / STEPS_PER_CYCLE} {stop} 0 {period / STEPS_PER_CYCLE}",
            ".control", "run", "wrdata large.txt v(out)", ".endc", ".end", ""])
        spice.run(deck, folder, name=f"large{fanout}_{int(amplitude * 1e3)}")
        data = waves.read_wrdata(folder / "large.txt", ["out"])
        time, out = data["time"], data["out"]
        grid = np.linspace(SETTLE_PERIODS * period, stop, MEASURED_PERIODS * STEPS_PER_CYCLE, endpoint=False)
        sample = np.interp(grid, time, out)
        large[amplitude] = (fundamental(grid, sample) / amplitude, float(np.ptp(sample)), float(np.mean(sample)))
    return small, large


def main():
    context = spice.context()
    folder = context.folder
    print(f"inverter: corner {context.corner}, vdd {context.vdd:.3f} V, {context.temp:.0f} C, "
          f"unit 4/0.13 PMOS and 2/0.13 NMOS", flush=True)
    trip = trip_point(context, folder / "trip")
    print(f"inverter: trip point {trip:.4f} V", flush=True)
    print(f"trip_v = {trip:.4f}")
    for fanout in FANOUTS:
        rise, fall = delay(context, fanout, folder / f"delay{fanout}")
        print(f"inverter: fanout {fanout}, rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps", flush=True)
        print(f"delay_fo{fanout}_ps = {(rise + fall) / 2 * 1e12:.2f}")
        small, large = gains(context, fanout, trip, folder / f"gain{fanout}")
        print(f"gain_small_fo{fanout} = {small:.3f}")
        for amplitude, (gain, swing, mean) in large.items():
            label = int(round(amplitude * 1e3))
            print(f"inverter: fanout {fanout}, {label} mV peak in, fundamental gain {gain:.3f}, "
                  f"output {swing:.3f} V peak-to-peak around {mean:.3f} V", flush=True)
            print(f"gain_fo{fanout}_{label}mv = {gain:.3f}")
            print(f"swing_fo{fanout}_{label}mv_pct = {100 * swing / context.vdd:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, IndexError) as error:
        print(f"inverter: failed: {error}", flush=True)
        sys.exit(1)
