"""Charge pump and detector bench."""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import spice, waves  # noqa: E402

CODES = (1, 8, 15)
TARGET_UA = 40.0
WINDOW_LOW = 0.25
WINDOW_MID = 0.55
WINDOW_HEADROOM = 0.30
PERIOD = 5e-9
EDGE = 50e-12
OFFSET = 300e-12
CYCLES = 12
SKIP = 1
PRESET_START = 5e-9
PRESET_TIME = 1.5e-6
PRESET_EARLY = 160e-9
PRESET_FROM = 0.25

COMMON = """{includes}
.global sub!
vsub sub! 0 0
vsupply vdd 0 {{vdd}}

* bias, enabled by a kit inverter
vlogic_en logic_en 0 0
xinv_en en logic_en vdd 0 sg13g2_inv_1
xbias en ib_xc ib_gm ib_buf ib_cml iref vmid vdd 0 bias

* receiving diodes of the other blocks on the bias outputs
xd_xc ib_xc ib_xc 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xd_gm ib_gm ib_gm 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xd_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xd_cml ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* control bits from kit inverters; each logic_* source is the inverse of its bit
{controls}
"""

DC_DECK = """charge pump currents
{common}
vm_iref iref iref_cp 0
xcp up upb dn dnb code3 code2 code1 code0 hold preset vmid iref_cp vctrl vdd 0 cp
vctrl vctrl 0 {window_low}

.options method=trap
.control
op
echo bias
print v(vmid) i(vm_iref)
{steps}
.endc
.end
"""

PFD_DECK = """detector and pump transient
{common}
* reference and feedback clocks through 50 ohm, fb through a kit inverter
vref_src ref_src 0 pwl({ref_pwl})
rref ref_src ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
vfb_src fb_src 0 pwl({fb_pwl})
rfb fb_src fb_in 50
xinv_fb fb fb_in vdd 0 sg13g2_inv_1

* the second refbuf load stands in for the div2_tspc clock input
xload_ref1 nc_ref1 ref vdd 0 sg13g2_inv_1
xload_ref2 nc_ref2 ref vdd 0 sg13g2_inv_1

xpfd ref fb up upb dn dnb vdd 0 pfd
* lockdet inputs
xload_up nc_up up vdd 0 sg13g2_inv_1
xload_dn nc_dn dn vdd 0 sg13g2_inv_1

xcp up upb dn dnb code3 code2 code1 code0 hold preset vmid iref vctrl vdd 0 cp
xlpf vctrl 0 lpf
.ic v(vctrl)={window_mid} v(xlpf.vz)={window_mid}

.options method=trap
.tran 2p {stop} 0 2p
.control
run
wrdata pfd.dat v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(vctrl)
.endc
.end
"""

PRESET_DECK = """preset transient
{common}
* up and dn idle, as with both clocks stopped
vlogic_up logic_up 0 {{vdd}}
xinv_up up logic_up vdd 0 sg13g2_inv_1
vlogic_upb logic_upb 0 0
xinv_upb upb logic_upb vdd 0 sg13g2_inv_1
vlogic_dn logic_dn 0 {{vdd}}
xinv_dn dn logic_dn vdd 0 sg13g2_inv_1
vlogic_dnb logic_dnb 0 0
xinv_dnb dnb logic_dnb vdd 0 sg13g2_inv_1

xcp up upb dn dnb code3 code2 code1 code0 hold preset vmid iref vctrl vdd 0 cp
xlpf vctrl 0 lpf
.ic v(vctrl)={preset_from} v(xlpf.vz)={preset_from}

.options method=trap
.tran 0.2n {stop} 0 0.2n
.control
run
wrdata preset.dat v(vctrl) v(vmid) v(xlpf.vz) v(preset)
.endc
.end
"""


def control_lines(levels, vdd):
    """Kit inverters for each control bit; levels maps a bit to 0, 1 or a pwl of the inverter input."""
    lines = []
    for name, level in levels.items():
        if isinstance(level, str):
            source = f"pwl({level})"
        else:
            source = f"{0.0 if level else vdd}"
        lines.append(f"vlogic_{name} logic_{name} 0 {source}")
        lines.append(f"xinv_{name} {name} logic_{name} vdd 0 sg13g2_inv_1")
    return "\n".join(lines)


def clock_pwl(edges, vdd, invert=False, stop=None):
    """Piecewise-linear clock with EDGE-long ramps starting at each rise and fall time."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    level = low
    for time, rising in edges:
        target = high if rising else low
        points.append((time, level))
        points.append((time + EDGE, target))
        level = target
    if stop is not None:
        points.append((stop, level))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def clock_edges(first, offsets):
    """Rise and fall times of a 50% clock whose rising edge in cycle k is shifted by offsets[k]."""
    edges = []
    for k, shift in enumerate(offsets):
        rise = first + k * PERIOD + shift
        edges.append((rise, True))
        edges.append((rise + PERIOD / 2, False))
    return edges


def mismatch_pct(up, down):
    """Up/down mismatch in percent of their mean at each point; positive when up is larger."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise waves.WaveformError("up and down currents must be equal, non-empty arrays")
    if np.any(up <= 0) or np.any(down <= 0):
        raise waves.WaveformError("a pump current is not positive")
    return 200.0 * (up - down) / (up + down)


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise waves.WaveformError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def pulses(time, value, level, start, stop):
    """(rise, fall) pairs of the high pulses that begin within [start, stop)."""
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    pairs = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size == 0:
            raise waves.WaveformError(f"pulse rising at {rise:.4e} s never falls")
        pairs.append((float(rise), float(later[0])))
    return pairs


def overlaps(up_pulses, down_pulses):
    """Time that each up pulse overlaps the down pulse nearest to it."""
    if not up_pulses or len(up_pulses) != len(down_pulses):
        raise waves.WaveformError(f"{len(up_pulses)} up pulses against {len(down_pulses)} down pulses")
    result = []
    for (up_rise, up_fall), (down_rise, down_fall) in zip(up_pulses, down_pulses):
        result.append(min(up_fall, down_fall) - max(up_rise, down_rise))
    return np.array(result)


def widths(pulse_list):
    return np.array([fall - rise for rise, fall in pulse_list])


def parse_points(log, count):
    """Values printed after each 'point' marker of the DC deck, in order."""
    values = []
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == "point":
            match = None
            for following in lines[index + 1:index + 4]:
                match = re.match(r"\s*i\(vctrl\)\s*=\s*(\S+)", following)
                if match:
                    break
            if not match:
                raise spice.SimulationError("a DC point printed no vctrl current")
            try:
                value = float(match.group(1))
            except ValueError:
                raise spice.SimulationError(f"a DC point printed {match.group(1)!r}")
            if not np.isfinite(value):
                raise spice.SimulationError("a DC point printed a current that is not finite")
            values.append(value)
    if len(values) != count:
        raise spice.SimulationError(f"{len(values)} DC points read, {count} expected")
    return values


def check_bias(log):
    """Fail unless the bias block came up with iref near vmid / R_ref."""
    vmid = re.search(r"^v\(vmid\)\s*=\s*(\S+)", log, re.M)
    iref = re.search(r"^i\(vm_iref\)\s*=\s*(\S+)", log, re.M)
    if not vmid or not iref:
        raise spice.SimulationError("the bias point was not printed")
    vmid, iref = float(vmid.group(1)), float(iref.group(1))
    print(f"  bias: vmid {vmid:.4f} V, iref {iref * 1e6:.2f} uA", flush=True)
    if not 10e-6 < iref < 40e-6:
        raise spice.SimulationError(f"iref is {iref * 1e6:.2f} uA, the bias did not start")


def dc_currents(context, window):
    """Up, down and hold currents into the vctrl source at each code and window point."""
    vdd = context.vdd
    levels = {"code3": 0, "code2": 0, "code1": 0, "code0": 0, "hold": 0, "preset": 0,
              "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    cases = []
    for code in CODES:
        for state in ("up", "dn"):
            cases += [(code, state, 0, v) for v in window]
    cases += [(15, state, 1, v) for state in ("up", "dn", "idle") for v in window]

    # alter each kit inverter input and take an operating point
    steps = []
    for code, state, hold, vctrl in cases:
        bits = {f"code{b}": (code >> b) & 1 for b in range(4)}
        bits.update(hold=hold, up=int(state == "up"), upb=int(state != "up"),
                    dn=int(state == "dn"), dnb=int(state != "dn"))
        for name, level in bits.items():
            steps.append(f"alter vlogic_{name} dc = {0.0 if level else vdd}")
        steps.append(f"alter vctrl dc = {vctrl:.4f}")
        steps.append("op")
        steps.append("echo point")
        steps.append("print i(vctrl)")
    deck = DC_DECK.format(common=COMMON.format(includes=context.include_lines(),
                                               controls=control_lines(levels, vdd)),
                          window_low=window[0], steps="\n".join(steps))
    log = spice.run(deck, context.folder, "dc", timeout=600)
    check_bias(log)

    # up current flows into the vctrl source, down current out of it
    values = dict(zip(cases, parse_points(log, len(cases))))
    up = {(c, v): values[(c, "up", 0, v)] for c in CODES for v in window}
    down = {(c, v): -values[(c, "dn", 0, v)] for c in CODES for v in window}
    leak = [values[(15, s, 1, v)] for s in ("up", "dn", "idle") for v in window]
    return up, down, leak


def detector_run(context):
    """ref and fb aligned, then ref leading, then fb leading, with the pump and filter attached."""
    vdd = context.vdd
    third = CYCLES // 3
    ref_offsets = [0.0] * CYCLES
    fb_offsets = [0.0] * third + [OFFSET] * third + [-OFFSET] * third
    first = 2e-9
    stop = first + CYCLES * PERIOD
    levels = {"code3": 1, "code2": 0, "code1": 0, "code0": 0, "hold": 0, "preset": 0}
    deck = PFD_DECK.format(
        common=COMMON.format(includes=context.include_lines(), controls=control_lines(levels, vdd)),
        ref_pwl=clock_pwl(clock_edges(first, ref_offsets), vdd, stop=stop),
        fb_pwl=clock_pwl(clock_edges(first, fb_offsets), vdd, invert=True, stop=stop),
        window_mid=WINDOW_MID, stop=stop)
    spice.run(deck, context.folder, "pfd", timeout=900)
    data = waves.read_wrdata(context.folder / "pfd.dat",
                             ["ref", "fb", "up", "upb", "dn", "dnb", "vctrl"])
    time = data["time"]
    half = vdd / 2

    # split the run into the three phase settings, skipping the first cycles of each
    results = {}
    for index, name in enumerate(("aligned", "ref_leads", "fb_leads")):
        start = first + (index * third + SKIP) * PERIOD - PERIOD / 2
        stop_window = first + (index + 1) * third * PERIOD - PERIOD / 2
        up = pulses(time, data["up"], half, start, stop_window)
        down = pulses(time, data["dn"], half, start, stop_window)
        results[name] = (up, down)

    # complements: each upb fall against the up rise nearest to it
    skews = []
    for true, complement in (("up", "upb"), ("dn", "dnb")):
        rises = waves.crossings(time, data[true], half, "rise")
        falls = waves.crossings(time, data[complement], half, "fall")
        if rises.size == 0 or falls.size == 0:
            raise waves.WaveformError(f"{true} or {complement} never switched")
        for rise in rises:
            skews.append(falls[np.argmin(np.abs(falls - rise))] - rise)
    return results, np.array(skews)


def preset_run(context):
    vdd = context.vdd
    stop = PRESET_START + PRESET_TIME
    levels = {"code3": 1, "code2": 0, "code1": 0, "code0": 0, "hold": 0,
              "preset": f"0 {vdd} {PRESET_START:.4e} {vdd} {PRESET_START + EDGE:.4e} 0"}
    controls = control_lines(levels, vdd)
    deck = PRESET_DECK.format(common=COMMON.format(includes=context.include_lines(), controls=controls),
                              preset_from=PRESET_FROM, stop=stop)
    spice.run(deck, context.folder, "preset", timeout=600)
    data = waves.read_wrdata(context.folder / "preset.dat", ["vctrl", "vmid", "vz", "preset"])
    if data["time"][-1] < stop * 0.999:
        raise spice.SimulationError("preset run stopped early")
    if data["preset"][-1] < vdd / 2:
        raise spice.SimulationError("preset never rose")
    error = data["vctrl"] - data["vmid"]
    early = float(np.interp(PRESET_START + PRESET_EARLY, data["time"], error))
    return float(error[-1]), early, float(data["vz"][-1] - data["vmid"][-1])


def main():
    context = spice.context()
    vdd = context.vdd
    window = (WINDOW_LOW, WINDOW_MID, round(vdd - WINDOW_HEADROOM, 4))
    print(f"cp bench at {context.corner}, vdd {vdd} V, {context.temp} C", flush=True)

    # pump currents from operating points
    print("  operating points: codes 1, 8, 15, window " + ", ".join(f"{v} V" for v in window), flush=True)
    up, down, leak = dc_currents(context, window)
    worst = 0.0
    for code in CODES:
        ups = [up[(code, v)] for v in window]
        downs = [down[(code, v)] for v in window]
        errors = mismatch_pct(ups, downs)
        print(f"  code {code:2d}: up " + " ".join(f"{i * 1e6:7.3f}" for i in ups)
              + " uA, down " + " ".join(f"{i * 1e6:7.3f}" for i in downs)
              + " uA, mismatch " + " ".join(f"{e:+.2f}" for e in errors) + " %", flush=True)
        worst = worst_magnitude([worst, worst_magnitude(errors)])
    nearest = min(CODES, key=lambda c: abs(5.0 * c - TARGET_UA))
    up_nominal = up[(nearest, WINDOW_MID)] * 1e6
    down_nominal = down[(nearest, WINDOW_MID)] * 1e6

    # detector reset pulse and sign
    print("  detector transient", flush=True)
    results, skews = detector_run(context)
    reset = overlaps(*results["aligned"])
    lead_up = widths(results["ref_leads"][0]) - widths(results["ref_leads"][1])
    lead_down = widths(results["fb_leads"][1]) - widths(results["fb_leads"][0])
    print(f"  reset pulse {reset.min() * 1e12:.1f} to {reset.max() * 1e12:.1f} ps over {reset.size} cycles",
          flush=True)
    print(f"  ref leads by {OFFSET * 1e12:.0f} ps: up minus dn width {np.mean(lead_up) * 1e12:.1f} ps", flush=True)
    print(f"  fb leads by {OFFSET * 1e12:.0f} ps: dn minus up width {np.mean(lead_down) * 1e12:.1f} ps", flush=True)

    # preset onto the filter
    print(f"  preset for {PRESET_TIME * 1e9:.0f} ns from vctrl = {PRESET_FROM} V", flush=True)
    preset_error, preset_early, vz_error = preset_run(context)
    print(f"  vctrl - vmid after {PRESET_EARLY * 1e9:.0f} ns: {preset_early * 1e3:.1f} mV, "
          f"vz - vmid at the end: {vz_error * 1e3:.1f} mV", flush=True)

    print(f"icp_code = {nearest}")
    print(f"icp_up_ua = {up_nominal:.3f}")
    print(f"icp_dn_ua = {down_nominal:.3f}")
    print(f"icp_ratio = {(up_nominal + down_nominal) / 2 / (5.0 * nearest):.4f}")
    print(f"mismatch_pct = {worst:.3f}")
    print(f"leak_na = {worst_magnitude(leak) * 1e9:.3f}")
    print(f"reset_ps = {np.mean(reset) * 1e12:.1f}")
    print(f"reset_min_ps = {reset.min() * 1e12:.1f}")
    print(f"reset_max_ps = {reset.max() * 1e12:.1f}")
    print(f"ref_lead_ps = {np.mean(lead_up) * 1e12:.1f}")
    print(f"fb_lead_ps = {np.mean(lead_down) * 1e12:.1f}")
    print(f"complement_skew_ps = {worst_magnitude(skews) * 1e12:.1f}")
    print(f"preset_mv = {preset_error * 1e3:.2f}")
    print(f"preset_early_mv = {preset_early * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError) as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
