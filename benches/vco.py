"""Oscillator tuning bench."""

import csv
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import modes, spice, waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRANSFORMER = ROOT / "spice" / "transformer.spice"

MODES = (0, 1, 2)
RINGS = {0: (0, 0), 1: (1, 0), 2: (1, 1)}
POINTS = 7
WINDOW_LOW = 0.25
WINDOW_HEADROOM = 0.30
STOP = 7e-9
MEASURE = 2e-9
STEP = 3e-12
KICK = 0.05
MIN_SWING = 0.05
F_EXTRACT = 5.8e9
F_VCTRL = 10e6
CURVES = "tuning.csv"
SWING_TARGETS = (5.8e9, 6.0e9)

# A tuning point whose swing still moves by more than SWING_DRIFT a ns over the last two ns of its
# run is run again to LONG_STOP for its swing.
SETTLE_WINDOW = 1e-9
SWING_DRIFT = 0.02
LONG_STOP = 28e-9

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}

# Estimated input load of div23_cml's clock pair until its netlist exists
DIV23_CML_ESTIMATE_FF = 20.0

HEADER = """oscillator {name}
{includes}
.global sub!
vsub sub! 0 0
vsupply vdd 0 {{vdd}}

* bias, its unused outputs into their receivers' diodes
vlogic_en en_in 0 0
xinv_en en en_in vdd 0 sg13g2_inv_1
xbias en ib_xc ib_gm ib_buf ib_cml iref vmid vdd 0 bias
xd_iref iref iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* ring controls from kit inverters
vlogic_a ring_a_in 0 {ring_a_in}
xinv_a ring_a ring_a_in vdd 0 sg13g2_inv_1
vlogic_b ring_b_in 0 {ring_b_in}
xinv_b ring_b ring_b_in vdd 0 sg13g2_inv_1

* buffer and its loads
xbuf p1p p1n outp outn ib_buf vdd 0 vco_buf
{loads}
"""

# The bench's control: a resistor standing in for the loop filter
RESISTOR_CONTROL = """* control voltage through a resistor standing in for the loop filter
vcontrol control 0 {vctrl}
xrcontrol control vctrl sub! rppd w=0.5e-6 l=20e-6 m=1 b=0"""

# The block fit's control: vctrl held at the source, as the loop filter's capacitors hold it
DIRECT_CONTROL = """* control voltage held at vctrl, as the loop filter's capacitors hold it
vcontrol vctrl 0 {vctrl}"""

TRAN = """
{control}

xvco p1p p1n vctrl ring_a ring_b ib_xc ib_gm en vdd 0 vco

.ic v({kick_p})={{vdd+{kick}}} v({kick_n})={{vdd-{kick}}}
.options method=trap
.tran {step} {stop} 0 {step}
.control
run
wrdata {data} v(p1p) v(p1n) v(xvco.p2p) v(xvco.p2n)
.endc
.end
"""

# Drives the core's ports with the transformer taken out, so every admittance is the core's
EXTRACT = """
vcontrol vctrl 0 dc {vctrl_first} ac 0
xcore p1p p1n p2p p2n rap ran rbp rbn vctrl ring_a ring_b ib_xc ib_gm en vdd 0 vco_core
vp1p p1p 0 dc {{vdd}} ac 0
vp1n p1n 0 dc {{vdd}} ac 0
vp2p p2p 0 dc {{vdd}} ac 0
vp2n p2n 0 dc {{vdd}} ac 0
vrap rap 0 dc 0 ac 0
vran ran 0 dc 0 ac 0
vrbp rbp 0 dc 0 ac 0
vrbn rbn 0 dc 0 ac 0
.control
foreach v {vctrl_list}
  alter vcontrol dc = $v
  alter vp1p acmag = 0.5
  alter vp1n acmag = 0.5
  alter vp1n acphase = 180
  ac lin 1 {f} {f}
  let b11 = imag((i(vp1n) - i(vp1p)) / 2)
  echo "primary $v" $&b11
  alter vp1p acmag = 0
  alter vp1n acmag = 0
  alter vp2p acmag = 0.5
  alter vp2n acmag = 0.5
  alter vp2n acphase = 180
  ac lin 1 {f} {f}
  let g12 = real((i(vp1n) - i(vp1p)) / 2)
  let b22 = imag((i(vp2n) - i(vp2p)) / 2)
  echo "secondary $v" $&g12 $&b22
  alter vp2p acmag = 0
  alter vp2n acmag = 0
  alter vcontrol acmag = 1
  ac lin 1 {f_vctrl} {f_vctrl}
  let bctrl = imag(i(vcontrol))
  echo "vctrl $v" $&bctrl
  alter vcontrol acmag = 0
end
alter vrap acmag = 1
ac lin 1 {f} {f}
let gon = real(i(vrap))
echo "ring_on" $&gon
alter vrap acmag = 0
alter vrbp acmag = 0.5
alter vrbn acmag = 0.5
alter vrbn acphase = 180
ac lin 1 {f} {f}
let boff = imag((i(vrbn) - i(vrbp)) / 2)
echo "ring_off" $&boff
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def spice_number(text):
    """Value of a SPICE number such as 0.5n, 30f, 6e9 or 2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_parameters(text, name):
    """Default parameters of .subckt name, from its line and its + continuations."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE):
            break
    else:
        raise BenchError(f"no .subckt {name}")
    words = lines[index].split()[2:]
    for line in lines[index + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = spice_number(value)
    if not values:
        raise BenchError(f".subckt {name} has no parameters")
    return values


def extracted_values(log, vctrl_list):
    """Per-point (c1, c2, gm_pair, c_vctrl) and the switch's (r_on, c_off) from the echo lines."""
    omega = 2 * math.pi * F_EXTRACT
    points = {}
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "primary" and len(words) == 3:
                points.setdefault(float(words[1]), {})["c1"] = float(words[2]) / omega
            elif words[0] == "secondary" and len(words) == 4:
                entry = points.setdefault(float(words[1]), {})
                entry["gm_pair"] = float(words[2])
                entry["c2"] = float(words[3]) / omega
            elif words[0] == "vctrl" and len(words) == 3:
                points.setdefault(float(words[1]), {})["c_vctrl"] = (
                    -float(words[2]) / (2 * math.pi * F_VCTRL))
            elif words[0] == "ring_on" and len(words) == 2:
                found["r_on"] = -1 / float(words[1])
            elif words[0] == "ring_off" and len(words) == 2:
                found["c_off"] = float(words[1]) / omega
        except ValueError:
            raise BenchError(f"unreadable extraction line: {line!r}")
    for vctrl in vctrl_list:
        entry = points.get(round(vctrl, 4), {})
        if set(entry) != {"c1", "c2", "gm_pair", "c_vctrl"}:
            raise BenchError(f"extraction at vctrl {vctrl} is incomplete: {sorted(entry)}")
    if set(found) != {"r_on", "c_off"}:
        raise BenchError(f"switch extraction is incomplete: {sorted(found)}")
    if not (found["r_on"] > 0 and found["c_off"] > 0):
        raise BenchError(f"switch extraction gave r_on {found['r_on']}, c_off {found['c_off']}")
    return {v: points[round(v, 4)] for v in vctrl_list}, found["r_on"], found["c_off"]


def overlap(ranges):
    """Smallest fmax(m) - fmin(m + 1) over adjacent modes, from {mode: (fmin, fmax)}."""
    ordered = sorted(ranges)
    if ordered != list(MODES):
        raise BenchError(f"overlap needs modes {list(MODES)}, got {ordered}")
    return min(ranges[m][1] - ranges[m + 1][0] for m in ordered[:-1])


def peak_gain(vctrl, frequency):
    """Largest |df/dv| between neighbouring points."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.size < 2 or vctrl.shape != frequency.shape or np.any(np.diff(vctrl) <= 0):
        raise BenchError("peak gain needs two or more points in rising vctrl")
    return float(np.max(np.abs(np.diff(frequency) / np.diff(vctrl))))


def netlist_cells(path):
    text = pathlib.Path(path).read_text()
    return {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def load_lines(cells):
    """Loads on the buffer: the real next stages where their netlists exist."""
    lines = []
    if "div23_cml" in cells:
        if "div_buf" not in cells:
            raise BenchError("div23_cml is in the netlist without div_buf, its clock buffer")
        lines += ["vlogic_p p_in 0 {vdd}", "xinv_p div_p p_in vdd 0 sg13g2_inv_1",
                  "vlogic_mod mod_in 0 {vdd}", "xinv_mod div_mod mod_in vdd 0 sg13g2_inv_1",
                  "xdivbuf outp outn dkp dkn vdd 0 div_buf",
                  "xdiv dkp dkn div_p div_mod divp divn divmod ib_cml vdd 0 div23_cml",
                  "* estimated cml2cmos input on the divider outputs",
                  "xcdivp divp 0 cap_cmim w=5u l=5u m=1",
                  "xcdivn divn 0 cap_cmim w=5u l=5u m=1",
                  "xcdivmod divmod 0 cap_cmim w=3u l=3u m=1"]
        source = "div_buf and div23_cml"
    else:
        side = math.sqrt(DIV23_CML_ESTIMATE_FF / 1.5)
        lines += ["xd_cml ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1",
                  f"* estimated div23_cml clock input, {DIV23_CML_ESTIMATE_FF:.0f} fF a side",
                  f"xcdiv_estp outp 0 cap_cmim w={side:.2f}u l={side:.2f}u m=1",
                  f"xcdiv_estn outn 0 cap_cmim w={side:.2f}u l={side:.2f}u m=1"]
        source = f"estimated {DIV23_CML_ESTIMATE_FF:.0f} fF for div23_cml"
    if "clkout" not in cells:
        raise BenchError("clkout is not in the netlist")
    lines += ["xclkout outp outn clk_out vdd 0 clkout",
              "* 200 fF of clock spine",
              "xcspine clk_out 0 cap_cmim w=11.55u l=11.55u m=1"]
    return "\n".join(lines), source


def measure(path):
    data = waves.read_wrdata(path, ["p1p", "p1n", "p2p", "p2n"])
    time = data["time"]
    start = time[-1] - MEASURE
    window = time >= start
    swing = np.ptp((data["p1p"] - data["p1n"])[window]) / 2
    if swing < MIN_SWING:
        raise BenchError(f"{path}: primary swing {swing * 1e3:.1f} mV, the oscillator did not start")
    secondary = np.ptp((data["p2p"] - data["p2n"])[window]) / 2
    return waves.differential_frequency(time, data["p1p"], data["p1n"], start=start), swing, secondary


def side_swing(path):
    """Smaller of the primary's two sides' peak swings (half peak to peak) over the measured window,
    and its drift: the change from the nanosecond before the last to the last, as a share per ns."""
    data = waves.read_wrdata(path, ["p1p", "p1n", "p2p", "p2n"])
    time = data["time"]

    def swing(start, stop):
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 2:
            raise BenchError(f"{path}: no samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        return float(min(np.ptp(data[side][window]) / 2 for side in ("p1p", "p1n")))

    end = time[-1]
    last, before = swing(end - SETTLE_WINDOW, end), swing(end - 2 * SETTLE_WINDOW, end - SETTLE_WINDOW)
    if not before > 0:
        raise BenchError(f"{path}: the primary does not swing")
    return swing(end - MEASURE, end), (last - before) / before / (SETTLE_WINDOW * 1e9)


def dies(drift, tolerance=SWING_DRIFT):
    """Whether a swing falling by drift a ns (after the long run) is a ring-down, not an oscillation."""
    if not math.isfinite(drift):
        raise BenchError(f"a drift of {drift} a ns is not a number")
    return drift < -tolerance


def crossing_brackets(points, targets=SWING_TARGETS):
    """Pairs of neighbouring tuning points of one mode whose frequencies bracket a target.

    points holds (mode, vctrl, frequency) tuples; returns (mode, target, lower point, upper point),
    each point a (vctrl, frequency) tuple in rising vctrl.
    """
    by_mode = {}
    for mode, vctrl, frequency in points:
        if not (math.isfinite(vctrl) and math.isfinite(frequency)):
            raise BenchError(f"mode {mode} at {vctrl} V holds {frequency} Hz")
        by_mode.setdefault(mode, []).append((vctrl, frequency))
    found = []
    for mode, rows in sorted(by_mode.items()):
        rows.sort()
        for low, high in zip(rows, rows[1:]):
            for target in targets:
                if min(low[1], high[1]) <= target <= max(low[1], high[1]) and low[1] != high[1]:
                    found.append((mode, target, low, high))
    return found


def swing_crossings(points, targets=SWING_TARGETS):
    """Side swing wherever a mode's measured curve reaches a target frequency.

    points holds (mode, vctrl, frequency, side swing, drift) tuples. Between the two tuning points that
    bracket a target the swing is interpolated linearly in frequency. Returns (mode, target, vctrl,
    swing, drift) tuples, one for each crossing, the drift being the larger of the two points'.
    """
    swings = {}
    for mode, vctrl, frequency, swing, drift in points:
        if not all(math.isfinite(value) for value in (swing, drift)) or swing < 0:
            raise BenchError(f"mode {mode} at {vctrl} V holds a swing of {swing} V drifting {drift} a ns")
        swings[(mode, vctrl)] = (swing, drift)
    found = []
    for mode, target, (v0, f0), (v1, f1) in crossing_brackets([p[:3] for p in points], targets):
        (s0, d0), (s1, d1) = swings[(mode, v0)], swings[(mode, v1)]
        share = (target - f0) / (f1 - f0)
        found.append((mode, target, v0 + share * (v1 - v0), s0 + share * (s1 - s0), max(d0, d1, key=abs)))
    return found


def smallest_swing(crossings, tolerance=SWING_DRIFT):
    """The crossing with the smallest side swing.

    No crossing fails, and so does any crossing whose swing still moves by more than tolerance a ns,
    because the smallest settled swing is then unknown.
    """
    if not crossings:
        raise BenchError("no mode reaches 5.8 or 6.0 GHz inside the control window, so the swing there is unknown")
    moving = [c for c in crossings if abs(c[4]) > tolerance]
    if moving:
        raise BenchError("the swing is still moving at " + ", ".join(
            f"mode {c[0]} {c[1] / 1e9:.1f} GHz ({c[3]:.3f} V a side, {100 * c[4]:+.1f}% a ns)" for c in moving))
    return min(crossings, key=lambda crossing: crossing[3])


def predictions(transformer, values, mode, r_on, c_off, frequency):
    roots = modes.multiport_roots(transformer, values["c1"], values["c2"], mode, r_on, c_off,
                                  values["gm_pair"])
    if not roots:
        raise BenchError(f"mode {mode}: det(Ypas + Yact) has no root")
    det = roots[modes.which_root(roots)].frequency
    l1, l2, k = modes.ring_state(transformer, mode, r_on, c_off, frequency)
    unequal = modes.unequal_tank(l1, values["c1"], l2, values["c2"], k)[0]
    equal = modes.equal_tank(l1, values["c1"], k)[0]
    return det, unequal, equal, roots


def write_curves(path, points):
    """Tuning points as mode, vctrl_v, frequency_ghz, swing_v, side_swing_v for the datasheet plot."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mode", "vctrl_v", "frequency_ghz", "swing_v", "side_swing_v"])
        for mode, vctrl, frequency, swing, side in points:
            writer.writerow([mode, f"{vctrl:.4f}", f"{frequency / 1e9:.5f}", f"{swing:.4f}", f"{side:.4f}"])


def main():
    ctx = spice.context()
    only = spice.parameter("mode", None, allowed=set(MODES))
    run_modes = list(MODES) if only is None else [only]
    vdd = ctx.vdd
    high = vdd - WINDOW_HEADROOM
    vctrl_list = [round(v, 4) for v in np.linspace(WINDOW_LOW, high, POINTS)]
    centre = vctrl_list[POINTS // 2]
    cells = netlist_cells(ctx.netlist)
    for cell in ("vco_core", "vco_buf", "bias"):
        if cell not in cells:
            raise BenchError(f"{cell} is not in {ctx.netlist}")
    loads, load_source = load_lines(cells)
    includes = ctx.include_lines("transformer.spice", "vco.spice")
    print(f"vco bench at {ctx.corner}: vdd {vdd:.2f} V, {ctx.temp:.0f} C, buffer load {load_source}",
          flush=True)

    # Read the coil values
    coil = subckt_parameters(TRANSFORMER.read_text(), "transformer")
    transformer = modes.Transformer(coil["l1"], coil["l2"], coil["la"], coil["lb"], coil["kp"],
                                    coil["k12"], coil["q"], coil["fq"])

    # Extract the tank capacitances and the switch
    deck = HEADER.format(name="extraction", includes=includes, ring_a_in=0, ring_b_in="{vdd}",
                         loads=loads)
    deck += EXTRACT.format(vctrl_first=vctrl_list[0], vctrl_list=" ".join(map(str, vctrl_list)),
                           f=F_EXTRACT, f_vctrl=F_VCTRL)
    log = spice.run(deck, ctx.folder, "extract")
    extracted, r_on, c_off = extracted_values(log, vctrl_list)
    for values in extracted.values():
        values["c1"] += coil["c1sub"] / 2
        values["c2"] += coil["c2sub"] / 2
    c_off_ring = c_off + coil["casub"] / 2
    ring_q = 2 * math.pi * coil["fq"] * coil["la"] / (2 * math.pi * coil["fq"] * coil["la"] / coil["q"] + r_on)
    ring_f = 1 / (2 * math.pi * math.sqrt(coil["la"] * c_off_ring))
    print(f"switch: r_on {r_on:.3f} ohm, c_off {c_off_ring * 1e15:.0f} fF across the ring; "
          f"shorted-ring Q {ring_q:.1f}, open-ring resonance {ring_f / 1e9:.2f} GHz", flush=True)

    # Sweep each mode
    ranges = {}
    gains = []
    points = []

    def long_run(mode, vctrl):
        """Swing a side and drift of one point run to LONG_STOP; a swing that dies drifts by -1 a ns."""
        ring_a, ring_b = RINGS[mode]
        name = f"mode{mode}_{vctrl:.3f}_long"
        deck = HEADER.format(name=name, includes=includes, ring_a_in=f"{{vdd*{1 - ring_a}}}",
                             ring_b_in=f"{{vdd*{1 - ring_b}}}", loads=loads)
        deck += TRAN.format(control=RESISTOR_CONTROL.format(vctrl=vctrl), kick_p="p1p", kick_n="p1n", kick=KICK, step=STEP,
                            stop=LONG_STOP, data=f"{name}.dat")
        spice.run(deck, ctx.folder, name)
        try:
            side, drift = side_swing(pathlib.Path(ctx.folder) / f"{name}.dat")
        except BenchError:
            side, drift = 0.0, -1.0
        print(f"mode {mode} vctrl {vctrl:.3f} V run to {LONG_STOP * 1e9:.0f} ns: {side:.3f} V a side "
              f"({100 * drift:+.1f}% a ns)", flush=True)
        return side, drift

    for mode in run_modes:
        ring_a, ring_b = RINGS[mode]
        kept = []
        for vctrl in vctrl_list:
            name = f"mode{mode}_{vctrl:.3f}"
            deck = HEADER.format(name=name, includes=includes, ring_a_in=f"{{vdd*{1 - ring_a}}}",
                                 ring_b_in=f"{{vdd*{1 - ring_b}}}", loads=loads)
            deck += TRAN.format(control=RESISTOR_CONTROL.format(vctrl=vctrl), kick_p="p1p", kick_n="p1n", kick=KICK, step=STEP,
                                stop=STOP, data=f"{name}.dat")
            spice.run(deck, ctx.folder, name)
            frequency, swing, _ = measure(pathlib.Path(ctx.folder) / f"{name}.dat")
            side, drift = side_swing(pathlib.Path(ctx.folder) / f"{name}.dat")
            values = extracted[vctrl]
            det, unequal, equal, _ = predictions(transformer, values, mode, r_on, c_off_ring, frequency)
            print(f"mode {mode} vctrl {vctrl:.3f} V: {frequency / 1e9:.3f} GHz (det {det / 1e9:.2f}, "
                  f"unequal {unequal / 1e9:.2f}, equal {equal / 1e9:.2f}), swing {swing:.2f} V, "
                  f"{side:.3f} V a side ({100 * drift:+.1f}% a ns), C1 {values['c1'] * 1e15:.0f} fF, "
                  f"C2 {values['c2'] * 1e15:.0f} fF", flush=True)

            # A swing still moving at 7 ns is run longer; one still falling then does not oscillate,
            # so its frequency is a ring-down's and stays out of the mode's range.
            if abs(drift) > SWING_DRIFT:
                side, drift = long_run(mode, vctrl)
                if dies(drift):
                    print(f"mode {mode} vctrl {vctrl:.3f} V: the oscillation dies, so the point is left out",
                          flush=True)
                    continue
            kept.append((mode, vctrl, frequency, swing, side, drift))
        if len(kept) < 2:
            raise BenchError(f"mode {mode} oscillates at {len(kept)} of its {len(vctrl_list)} points")
        points += kept
        write_curves(pathlib.Path(ctx.folder) / CURVES, [point[:5] for point in points])
        frequencies = [point[2] for point in kept]
        ranges[mode] = (min(frequencies), max(frequencies))
        gains.append(peak_gain([point[1] for point in kept], frequencies))
        print(f"mode {mode}: {ranges[mode][0] / 1e9:.3f} to {ranges[mode][1] / 1e9:.3f} GHz over {len(kept)} "
              f"points, peak gain {gains[-1] / 1e9:.2f} GHz/V", flush=True)

        # Start once from the secondary
        name = f"mode{mode}_secondary"
        deck = HEADER.format(name=name, includes=includes, ring_a_in=f"{{vdd*{1 - ring_a}}}",
                             ring_b_in=f"{{vdd*{1 - ring_b}}}", loads=loads)
        deck += TRAN.format(control=RESISTOR_CONTROL.format(vctrl=centre), kick_p="xvco.p2p", kick_n="xvco.p2n", kick=KICK,
                            step=STEP, stop=STOP, data=f"{name}.dat")
        spice.run(deck, ctx.folder, name)
        frequency, swing, secondary = measure(pathlib.Path(ctx.folder) / f"{name}.dat")
        _, _, _, roots = predictions(transformer, extracted[centre], mode, r_on, c_off_ring, frequency)
        nearest = min(range(len(roots)), key=lambda i: abs(roots[i].frequency - frequency))
        listed = ", ".join(f"{r.frequency / 1e9:.2f} GHz needs {r.conductance * 1e3:.2f} mS"
                           for r in roots)
        print(f"mode {mode} kick on the secondary at vctrl {centre:.3f} V: {frequency / 1e9:.3f} GHz, "
              f"root {nearest + 1} of {len(roots)} oscillated ({listed}); swing {swing:.2f} V "
              f"primary, {secondary:.2f} V secondary", flush=True)

    # swing a side where the loop locks, interpolated between the oscillating points
    crossings = swing_crossings([(mode, vctrl, f, side, drift) for mode, vctrl, f, _, side, drift in points])
    for mode, target, vctrl, side, drift in crossings:
        print(f"mode {mode} reaches {target / 1e9:.1f} GHz at {vctrl:.3f} V with {side:.3f} V a side "
              f"({100 * drift:+.1f}% a ns)", flush=True)

    c_vctrl = max(values["c_vctrl"] for values in extracted.values())
    print(f"fmin_ghz = {min(r[0] for r in ranges.values()) / 1e9:.4f}")
    print(f"fmax_ghz = {max(r[1] for r in ranges.values()) / 1e9:.4f}")
    if only is None:
        print(f"overlap_mhz = {overlap(ranges) / 1e6:.1f}")
    print(f"kvco_peak_ghz_per_v = {max(gains) / 1e9:.3f}")
    print(f"cvctrl_ff = {c_vctrl * 1e15:.1f}")

    # An unknown swing leaves swing_v out, so that its row reads not measured while the other
    # figures of the run still count.
    try:
        lowest = smallest_swing(crossings)
    except BenchError as error:
        print(f"vco: swing_v is not printed: {error}", flush=True)
        return
    print(f"vco: smallest swing a side in mode {lowest[0]} at {lowest[1] / 1e9:.1f} GHz", flush=True)
    print(f"swing_v = {lowest[3]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, BenchError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
