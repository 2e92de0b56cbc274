"""Block fit at one corner."""

import concurrent.futures
import dataclasses
import importlib.util
import json
import math
import os
import pathlib
import re
import resource
import types

import numpy as np
from scipy.optimize import least_squares

from boltmodepll import pump, spice, tuning, waves
from boltmodepll.counting import cycle_counts

ROOT = pathlib.Path(__file__).resolve().parent.parent

REFERENCE = 200e6
MODES = (0, 1, 2)
RINGS = {0: (0, 0), 1: (1, 0), 2: (1, 1)}
MODULI = (29, 30)
CODES = tuple(range(1, 16))
WINDOW_LOW = 0.25
WINDOW_HEADROOM = 0.30
# BOLTMODEPLL_WORKERS caps the parallel ngspice runs on a shared machine
WORKERS = int(os.environ.get("BOLTMODEPLL_WORKERS", "3"))

# oscillator
TUNING_POINTS = 8
CVAR_FREQUENCY = 10e6

# filter fit, admittance of the lpf cell at these frequencies
FILTER_FREQUENCIES = (1e3, 1e5, 1e6, 1e7, 1e8, 1e9)

# divider search on the modulus that swallows in every cell
SEARCH_MODULUS = 31
SEARCH_FIRST = 1.05
SEARCH_STEP = 0.05
SEARCH_HIGHEST = 1.10
SEARCH_LOWEST = 0.90
DIVIDER_START_PERIODS = 1
DIVIDER_MEASURED_PERIODS = 4

# divider delay run, input frequency switched once
DELAY_MODULUS = 30
DELAY_FREQUENCIES = (6.0e9, 5.3e9)
DELAY_PERIODS = 2

# detector and pump runs at the lock voltage
PERIOD = 1 / REFERENCE
FIRST = 2e-9
OFFSET_CODE = 8
# Skews of fb behind ref on the cp bench's inputs, for the reset overlap
OFFSET_SKEWS = (0.0, 30e-12, -30e-12)
OFFSET_INNER = 30e-12
OFFSET_SKIP = 2
OFFSET_CYCLES = 3
OFFSET_STEP = "2p"
# cap_cmim per square micrometre, for the oscillator's stand-in capacitance
CMIM_DENSITY = 1.5e-15
# pump and window comparator load on vctrl
LOAD_FREQUENCY = 1e6
LEAK_CODE = 15
LEAK_LEAD = 300e-12
LEAK_SKIP = 2
LEAK_CYCLES = 6

# frequency span either side of vmid for the table's gain line
K1_SPAN = 200e6


class FitError(RuntimeError):
    pass


@dataclasses.dataclass
class Fit:
    """Fitted block behaviour at one corner, in SI units."""
    corner: str
    vdd: float
    temp: float
    curves: dict
    cvar_F: float
    div_delay_s: float
    div_fmax_Hz: float
    icp_up_A: dict
    icp_dn_A: dict
    leak_A: float
    pfd_reset_s: float
    pfd_offset_s: float
    lockdet_window_s: float
    vwin_lo_V: float
    vwin_hi_V: float
    vmid_V: float
    r1_ohm: float
    c1_F: float
    c2_F: float
    bias_start_s: float
    icp_vctrl_V: float = None
    r3_ohm: float = None
    cload_F: float = None
    pump_boost: float = None
    charge: dict = None
    lock_points: dict = dataclasses.field(default_factory=dict)
    div_runs: list = dataclasses.field(default_factory=list)
    div_fmax_note: str = ""
    missing: str = ""


# modules of the benches

_MODULES = {}


def bench_module(name):
    """A bench script loaded as a module of its own, so its constants can be set for the fit."""
    if name not in _MODULES:
        path = ROOT / "benches" / f"{name}.py"
        spec = importlib.util.spec_from_file_location(f"fit_{name}_bench", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        _MODULES[name] = module
    return _MODULES[name]


def subcontext(ctx, name):
    return spice.Context(ctx.corner, ctx.vdd, ctx.temp, ctx.header, ctx.netlist, ctx.folder / name, ctx.seed)


def window(vdd):
    return WINDOW_LOW, round(vdd - WINDOW_HEADROOM, 4)


# tuning curves

def tuning_point(ctx, mode, vctrl, folder="tuning"):
    """Oscillator frequency with the real bias, buffer and loads at one control voltage.

    vctrl is held at the source. Behind the vco bench's resistor, with no capacitor, the varactors'
    rectified charge lifts vctrl by about 20 mV as the swing builds, and it falls back over about
    10 ns, so a 7 ns run there reads about 10 MHz high and its gain up to 14% high.
    """
    vco = bench_module("vco")
    cells = vco.netlist_cells(ctx.netlist)
    loads, _ = vco.load_lines(cells)
    ring_a, ring_b = RINGS[mode]
    name = f"mode{mode}_{vctrl:.4f}"
    deck = vco.HEADER.format(name=name, includes=ctx.include_lines("transformer.spice", "vco.spice"),
                             ring_a_in=f"{{vdd*{1 - ring_a}}}", ring_b_in=f"{{vdd*{1 - ring_b}}}", loads=loads)
    deck += vco.TRAN.format(control=vco.DIRECT_CONTROL.format(vctrl=vctrl), kick_p="p1p", kick_n="p1n",
                            kick=vco.KICK, step=vco.STEP, stop=vco.STOP, data=f"{name}.dat")
    folder = ctx.folder / folder
    spice.run(deck, folder, name)
    frequency, swing, _ = vco.measure(folder / f"{name}.dat")
    print(f"fit: mode {mode} at {vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz, swing {swing:.2f} V", flush=True)
    return frequency


CVAR_DECK = """
vcontrol vctrl 0 dc {first} ac 1
xvco p1p p1n vctrl ring_a ring_b ib_xc ib_gm en vdd 0 vco
.control
foreach v {voltages}
  alter vcontrol dc = $v
  ac lin 1 {f} {f}
  let yr = real(-i(vcontrol))
  let yi = imag(-i(vcontrol))
  echo "port $v" $&yr $&yi
end
.endc
.end
"""


def parse_tagged(log, tag, count, width=2):
    """Tuples of width numbers printed as 'TAG x value ...', in order; the count must match."""
    pairs = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != width + 1:
                raise FitError(f"unreadable line {line!r}")
            try:
                pairs.append(tuple(float(word) for word in words[1:]))
            except ValueError:
                raise FitError(f"unreadable line {line!r}")
    if len(pairs) != count:
        raise FitError(f"{len(pairs)} '{tag}' lines, {count} expected")
    if not all(math.isfinite(x) for pair in pairs for x in pair):
        raise FitError(f"a '{tag}' value is not finite")
    return pairs


def behind_series(frequency, admittance):
    """Resistance and capacitance of R + 1/(sC) that has this admittance at one frequency."""
    if not math.isfinite(frequency) or frequency <= 0 or not np.isfinite(admittance) or admittance == 0:
        raise FitError(f"admittance {admittance!r} at {frequency!r} Hz cannot be read as R + 1/(sC)")
    z = 1 / complex(admittance)
    if z.imag >= 0:
        raise FitError(f"admittance {admittance!r} at {frequency:g} Hz is not capacitive")
    return z.real, -1 / (2 * math.pi * frequency * z.imag)


def cvar_run(ctx, voltages, mode):
    """Capacitance behind the oscillator's series resistor, at each control voltage.

    The port admittance is read as R3 + 1/(s Cvar), so R3 does not shrink Cvar.
    """
    vco = bench_module("vco")
    loads, _ = vco.load_lines(vco.netlist_cells(ctx.netlist))
    ring_a, ring_b = RINGS[mode]
    deck = vco.HEADER.format(name="varactor capacitance", includes=ctx.include_lines("transformer.spice", "vco.spice"),
                             ring_a_in=f"{{vdd*{1 - ring_a}}}", ring_b_in=f"{{vdd*{1 - ring_b}}}", loads=loads)
    deck += CVAR_DECK.format(first=voltages[0], voltages=" ".join(f"{v:.4f}" for v in voltages), f=CVAR_FREQUENCY)
    log = spice.run(deck, ctx.folder / "cvar", "cvar")
    values = []
    for vctrl, real, imaginary in parse_tagged(log, "port", len(voltages), width=3):
        resistance, value = behind_series(CVAR_FREQUENCY, complex(real, imaginary))
        if not 0 < value < 1e-9:
            raise FitError(f"vctrl capacitance {value:.3e} F at {vctrl} V is not a plausible capacitance")
        print(f"fit: oscillator port at {vctrl:.4f} V: {value * 1e12:.4f} pF behind {resistance:.0f} ohm "
              f"at {CVAR_FREQUENCY / 1e6:g} MHz", flush=True)
        values.append(value)
    return values


# oscillator's series resistor

R3_DECK = """series resistor of the oscillator's control input
{includes}
.global sub!
vsub sub! 0 0
vhigh high 0 {high:.5f}
vlow low 0 {low:.5f}
xr3 high low 0 {device}
.control
op
let r3 = {step} / (-i(vhigh))
echo "r3 {vctrl:.4f}" $&r3
.endc
.end
"""
R3_STEP = 0.01


def series_resistor(netlist):
    """The rppd that joins vco_core's vctrl port to its varactors, as 'rppd w=... l=...'."""
    try:
        return pump.series_rppd(netlist)
    except spice.SimulationError as error:
        raise FitError(str(error))


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def series_size(netlist):
    """Width and length in metres of vco_core's series rppd, which must be a single device."""
    device = series_resistor(netlist)
    values = {}
    for word in device.split()[1:]:
        name, _, text = word.partition("=")
        match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
        if not match:
            raise FitError(f"unreadable value {word!r} in {device!r}")
        values[name.lower()] = float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)
    if not ("w" in values and "l" in values) or values.get("m", 1) != 1 or values.get("b", 0) != 0:
        raise FitError(f"{device!r} is not one plain rppd with w and l")
    return values["w"], values["l"]


def r3_run(ctx, vctrl):
    """Small-signal resistance of the oscillator's series rppd at vctrl, from an operating point."""
    deck = R3_DECK.format(includes=ctx.include_lines(), high=vctrl + R3_STEP / 2, low=vctrl - R3_STEP / 2,
                          device=series_resistor(ctx.netlist), step=R3_STEP, vctrl=vctrl)
    log = spice.run(deck, ctx.folder / "r3", "r3")
    (_, value), = parse_tagged(log, "r3", 1)
    if not 10 < value < 1e6:
        raise FitError(f"series resistance {value:.3e} ohm at {vctrl} V is not plausible")
    print(f"fit: oscillator series resistor {value:.1f} ohm at {vctrl:.4f} V", flush=True)
    return value


# loop filter

FILTER_DECK = """loop filter admittance
{includes}
.global sub!
vsub sub! 0 0
vfilter vin 0 dc 0 ac 1
xlpf vin 0 lpf
.control
op
{steps}
.endc
.end
"""


def filter_run(ctx):
    steps = []
    for f in FILTER_FREQUENCIES:
        steps += [f"ac lin 1 {f:g} {f:g}", "let yr = real(-i(vfilter))", "let yi = imag(-i(vfilter))",
                  f"echo \"admittance {f:g}\" $&yr $&yi"]
    log = spice.run(FILTER_DECK.format(includes=ctx.include_lines(), steps="\n".join(steps)),
                    ctx.folder / "filter", "filter")
    return fit_filter(*parse_admittance(log))


def parse_admittance(log):
    """Frequencies and complex admittances from 'admittance f re im' lines."""
    freqs, values = [], []
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["admittance"]:
            continue
        if len(words) != 4:
            raise FitError(f"unreadable admittance line {line!r}")
        try:
            freqs.append(float(words[1]))
            values.append(complex(float(words[2]), float(words[3])))
        except ValueError:
            raise FitError(f"unreadable admittance line {line!r}")
    if len(freqs) != len(FILTER_FREQUENCIES):
        raise FitError(f"{len(freqs)} admittance lines, {len(FILTER_FREQUENCIES)} expected")
    return np.array(freqs), np.array(values)


def filter_admittance(f, r1, c1, c2):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * c2 + 1 / (r1 + 1 / (s * c1))


def fit_filter(freqs, values):
    """R1, C1 and C2 of R1 + 1/(s C1) in parallel with C2, fitted to measured admittances."""
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freqs.size < 3 or freqs.shape != values.shape or not np.all(np.isfinite(values)) or np.any(freqs <= 0):
        raise FitError("the filter fit needs three or more finite admittances at positive frequencies")
    omega = 2 * np.pi * freqs

    # start from the low and high ends
    low, high = np.argmin(freqs), np.argmax(freqs)
    c_total = values[low].imag / omega[low]
    r_guess = 1 / values[high].real if values[high].real > 0 else 0.0
    c2_guess = values[high].imag / omega[high]
    if not (c_total > 0 and r_guess > 0 and 0 < c2_guess < c_total):
        raise FitError("the admittances do not look like a series R-C beside a shunt C")

    def residual(x):
        model = filter_admittance(freqs, *np.exp(x))
        error = (model - values) / np.abs(values)
        return np.concatenate([error.real, error.imag])

    start = np.log([r_guess, c_total - c2_guess, c2_guess])
    result = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    r1, c1, c2 = np.exp(result.x)
    worst = float(np.max(np.abs(residual(result.x))))
    if worst > 0.02:
        raise FitError(f"the filter fit leaves a {worst:.1%} error in the admittance")
    return float(r1), float(c1), float(c2)


# pump currents and vmid

PUMP_DC_DECK = """charge pump currents at the lock voltages
{common}
vm_iref iref iref_cp 0
xcp up upb dn dnb code3 code2 code1 code0 preset vmid iref_cp vctrl vdd 0 cp
vctrl vctrl 0 {first}

.options method=trap
.control
op
echo bias
print v(vmid) i(vm_iref)
{steps}
.endc
.end
"""


def pump_run(ctx, voltages):
    """Up and down currents per code at each voltage: {vctrl: (up, down)} and vmid."""
    vdd = ctx.vdd
    cases = [(vctrl, code, state) for vctrl in voltages for code in CODES for state in ("up", "dn")]
    steps = []
    for vctrl, code, state in cases:
        bits = pump.code_levels(code, up=int(state == "up"), upb=int(state != "up"),
                                dn=int(state == "dn"), dnb=int(state != "dn"))
        steps += [f"alter vlogic_{name} dc = {0.0 if level else vdd}" for name, level in bits.items()]
        steps += [f"alter vctrl dc = {vctrl:.4f}", "op", "echo point", "print i(vctrl)"]
    levels = pump.code_levels(0, preset=0, up=0, upb=1, dn=0, dnb=1)
    common = pump.COMMON.format(includes=ctx.include_lines(), controls=pump.control_lines(levels, vdd))
    log = spice.run(PUMP_DC_DECK.format(common=common, first=f"{voltages[0]:.4f}", steps="\n".join(steps)),
                    ctx.folder / "pump", "pump")
    pump.check_bias(log)
    found = re.search(r"^v\(vmid\)\s*=\s*(\S+)", log, re.M)
    vmid = float(found.group(1))
    values = dict(zip(cases, pump.parse_points(log, len(cases))))

    # up current flows into the vctrl source, down current out of it
    table = {}
    for vctrl in voltages:
        up = {code: values[(vctrl, code, "up")] for code in CODES}
        down = {code: -values[(vctrl, code, "dn")] for code in CODES}
        for code in CODES:
            if not (up[code] > 0 and down[code] > 0):
                raise FitError(f"code {code} at {vctrl:.3f} V: up {up[code]:.3e} A, down {down[code]:.3e} A")
        table[vctrl] = (up, down)
    return table, vmid


# detector and pump transients

HELD_DECK = """{title}
{common}
{loop}
vctrl vctrl 0 {vctrl:.4f}

.options method=trap
.tran {step} {stop:.6e} 0 {step}
.control
run
wrdata {name}.dat v(ref) v(fb) v(up) v(dn) i(vctrl)
.endc
.end
"""


def held_run(ctx, name, title, levels, ref_offsets, fb_offsets, vctrl, stop, step):
    """Detector, pump and filter (pump.LOOP) on two clocks with vctrl held by a source."""
    vdd = ctx.vdd
    sources = [f"pwl({pump.clock_pwl(pump.clock_edges(FIRST, offsets), vdd, stop=stop)})"
               for offsets in (ref_offsets, fb_offsets)]
    deck = HELD_DECK.format(title=title, common=pump.COMMON.format(includes=ctx.include_lines(),
                                                                   controls=pump.control_lines(levels, vdd)),
                            loop=pump.LOOP.format(ref_source=sources[0], fb_source=sources[1]),
                            vctrl=vctrl, step=step, stop=stop, name=name)
    folder = ctx.folder / name
    spice.run(deck, folder, name)
    return waves.read_wrdata(folder / f"{name}.dat", ["ref", "fb", "up", "dn", "ivctrl"])


def overlap_per_cycle(time, up, down, level, start, cycles, period=PERIOD):
    """Time per cycle during which up and down are both above level, over whole cycles from start."""
    time, up = pump.series(time, up)
    _, down = pump.series(time, down)
    if cycles != int(cycles) or cycles < 1:
        raise FitError(f"{cycles} cycles: need a whole number of one or more")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise FitError(f"the record does not cover {start:.4e} to {stop:.4e} s")

    # integrate the product of the two logic levels on a fine grid
    grid = np.linspace(start, stop, int(cycles * period / 0.1e-12) + 1)
    both = (np.interp(grid, time, up) > level) & (np.interp(grid, time, down) > level)
    return float(np.count_nonzero(both[:-1]) * (grid[1] - grid[0]) / cycles)


FREE_DECK = """{title}
{common}
{inputs}
xcp up upb dn dnb code3 code2 code1 code0 preset vmid iref pump_out vdd 0 cp
vm_pump pump_out vctrl 0
xlpf vctrl 0 lpf

* the oscillator's capacitance at the lock voltage, behind its own series rppd
xrvco vctrl vco_tune 0 rppd w={series_w:.4e} l={series_l:.4e} m=1 b=0
xcvco vco_tune 0 cap_cmim w={side:.3f}u l={side:.3f}u m=1

.ic v(vctrl)={vctrl:.5f} v(xlpf.vz)={vctrl:.5f} v(vco_tune)={vctrl:.5f}
.options method=trap
.tran {step} {stop:.6e} 0 {step}
.control
run
wrdata {name}.dat v(ref) v(fb) v(up) v(dn) i(vm_pump)
.endc
.end
"""


def free_run(ctx, name, title, levels, ref_offsets, fb_offsets, vctrl, cvar, stop, step):
    """Detector, pump and filter on two clocks with vctrl free, loaded as in the loop.

    Holding vctrl with a source hides the charge that the pump's switch and dump nodes trade
    with vctrl as it moves within a cycle, which changes the charge per ps of skew.
    """
    vdd = ctx.vdd
    sources = [f"pwl({pump.clock_pwl(pump.clock_edges(FIRST, offsets), vdd, stop=stop)})"
               for offsets in (ref_offsets, fb_offsets)]
    series_w, series_l = series_size(ctx.netlist)
    deck = FREE_DECK.format(title=title, common=pump.COMMON.format(includes=ctx.include_lines(),
                                                                   controls=pump.control_lines(levels, vdd)),
                            inputs=pump.INPUTS.format(ref_source=sources[0], fb_source=sources[1]),
                            series_w=series_w, series_l=series_l, side=math.sqrt(cvar / CMIM_DENSITY) * 1e6,
                            vctrl=vctrl, step=step, stop=stop, name=name)
    folder = ctx.folder / name
    spice.run(deck, folder, name)
    return waves.read_wrdata(folder / f"{name}.dat", ["ref", "fb", "up", "dn", "ipump"])


def offset_run(ctx, index, vctrl, cvar):
    """One skew of fb against ref with vctrl free: (skew at the detector, charge per cycle, overlap or None)."""
    cycles = OFFSET_SKIP + OFFSET_CYCLES + 1
    stop = FIRST + cycles * PERIOD
    start = FIRST + OFFSET_SKIP * PERIOD - PERIOD / 2
    skew = OFFSET_SKEWS[index]
    data = free_run(ctx, f"offset{index}", "static offset", pump.code_levels(OFFSET_CODE, hold=0, preset=0),
                    [0.0] * cycles, [skew] * cycles, vctrl, cvar, stop, OFFSET_STEP)
    measured = pump.group_skew(data["time"], data["ref"], data["fb"], ctx.vdd / 2, start,
                               start + OFFSET_CYCLES * PERIOD)
    # the ammeter's current flows from the pump into vctrl
    charge = pump.charge_per_cycle(data["time"], data["ipump"], start, OFFSET_CYCLES)
    reset = None
    if skew == 0.0:
        reset = overlap_per_cycle(data["time"], data["up"], data["dn"], ctx.vdd / 2, start, OFFSET_CYCLES)
    print(f"fit: skew {measured * 1e12:+.2f} ps at the detector gives {charge * 1e15:+.4f} fC a cycle", flush=True)
    return measured, charge, reset


def offset_figures(results):
    """Skew of zero net charge and the reset overlap from the offset runs."""
    skews = np.array([skew for skew, _, _ in results])
    charges = np.array([charge for _, charge, _ in results])
    inner = np.abs(skews) <= 1.5 * OFFSET_INNER
    offset, gain, _ = pump.zero_crossing(skews[inner], charges[inner])
    if gain <= 0:
        raise FitError(f"the net charge falls as fb lags more ({gain * 1e6:.2f} uA): the detector's sign is wrong")
    resets = [reset for _, _, reset in results if reset is not None]
    if len(resets) != 1 or not resets[0] > 0:
        raise FitError("up and dn never overlap at zero skew, so the detector has no reset pulse")
    return offset, resets[0]


LOAD_DECK = """pump and window comparator load on vctrl
{common}
xcp up upb dn dnb code3 code2 code1 code0 preset vmid iref vctrl vdd 0 cp
xvwin vctrl en in_lo in_hi vdd 0 vwin
vctrl vctrl 0 dc {vctrl:.4f} ac 1
.control
op
ac lin 1 {f:g} {f:g}
let yi = imag(-i(vctrl))
echo "load {vctrl:.4f}" $&yi
.endc
.end
"""


def load_run(ctx, vctrl):
    """Capacitance that the pump, between pulses, and vwin put on vctrl, from their admittance."""
    levels = pump.code_levels(OFFSET_CODE, preset=0, up=0, upb=1, dn=0, dnb=1)
    common = pump.COMMON.format(includes=ctx.include_lines(), controls=pump.control_lines(levels, ctx.vdd))
    log = spice.run(LOAD_DECK.format(common=common, vctrl=vctrl, f=LOAD_FREQUENCY), ctx.folder / "load", "load")
    (_, susceptance), = parse_tagged(log, "load", 1)
    value = susceptance / (2 * math.pi * LOAD_FREQUENCY)
    if not 0 < value < 1e-11:
        raise FitError(f"pump and vwin load of {value:.3e} F at {vctrl:.4f} V is not a plausible capacitance")
    print(f"fit: pump and vwin load {value * 1e15:.1f} fF on vctrl at {vctrl:.4f} V", flush=True)
    return value


def leak_run(ctx, vctrl):
    """Current into vctrl in hold at the highest code with both clocks running, positive when it charges vctrl."""
    cycles = LEAK_SKIP + LEAK_CYCLES + 1
    stop = FIRST + cycles * PERIOD
    data = held_run(ctx, "leak", "pump leakage in hold", pump.code_levels(LEAK_CODE, hold=1, preset=0),
                    [0.0] * cycles, [LEAK_LEAD] * cycles, vctrl, stop, "5p")
    start = FIRST + LEAK_SKIP * PERIOD - PERIOD / 2
    return pump.charge_per_cycle(data["time"], data["ivctrl"], start, LEAK_CYCLES) / PERIOD


# divider

def divider_bench():
    """The divider bench's deck, shortened to the fit's periods."""
    divider = bench_module("divider")
    divider.START_PERIODS = DIVIDER_START_PERIODS
    divider.MEASURED_PERIODS = DIVIDER_MEASURED_PERIODS
    return divider


def divider_run(ctx, frequency, settled):
    """Whether the chain divides SEARCH_MODULUS correctly at one input frequency."""
    divider = divider_bench()
    present = divider.subcircuits(ctx)
    # Drive the tank's smallest swing at that frequency, as the divider bench does, so the
    # highest input is not overstated by a stronger source than the oscillator gives.
    text, period = divider.deck(ctx, SEARCH_MODULUS, frequency, present, settled,
                                amplitude=divider.source_swing(frequency))
    folder = ctx.folder / "divider" / f"f{frequency / 1e6:.0f}mhz"
    spice.run(text, folder, name="divider")
    data = waves.read_wrdata(folder / "waves.txt", ["ckp", "ckn", "fb"])
    try:
        counts = cycle_counts(data["time"], data["ckp"] - data["ckn"], 0.0, data["fb"], ctx.vdd / 2,
                              start=DIVIDER_START_PERIODS * SEARCH_MODULUS * period)
    except waves.WaveformError as error:
        print(f"fit: {frequency / 1e9:.3f} GHz fails to divide: {error}", flush=True)
        return False
    passed = counts.size >= DIVIDER_MEASURED_PERIODS - 1 and bool(np.all(counts == SEARCH_MODULUS))
    print(f"fit: {frequency / 1e9:.3f} GHz divided by {SEARCH_MODULUS}: counted "
          + " ".join(str(c) for c in counts) + (" (pass)" if passed else " (fail)"), flush=True)
    return passed


def next_search_ratio(results):
    """Next input frequency (as a ratio to the top mode frequency) of the search, or None when done.

    results maps each ratio run so far to its pass or fail. The search steps up from SEARCH_FIRST while
    the divider passes, or down while it fails, then halves the step once between a pass and a fail.
    """
    if not results:
        return SEARCH_FIRST
    passed = sorted(r for r, ok in results.items() if ok)
    failed = sorted(r for r, ok in results.items() if not ok)
    if passed and failed and failed[0] < passed[-1]:
        raise FitError("the divider failed below a frequency at which it passed")
    if passed and failed:
        low, high = passed[-1], failed[0]
        return round((low + high) / 2, 6) if high - low > SEARCH_STEP / 2 + 1e-9 else None
    if passed:
        highest = passed[-1]
        return None if highest >= SEARCH_HIGHEST - 1e-9 else round(highest + SEARCH_STEP, 6)
    lowest = failed[0]
    return None if lowest <= SEARCH_LOWEST + 1e-9 else round(lowest - SEARCH_STEP, 6)


def search_result(results, f_top):
    """Highest passing frequency and how it is bounded."""
    passed = sorted(r for r, ok in results.items() if ok)
    failed = sorted(r for r, ok in results.items() if not ok)
    if not passed:
        raise FitError(f"the divider fails at every frequency down to {min(failed) * f_top / 1e9:.3f} GHz")
    if not failed:
        return passed[-1] * f_top, f"at least: passed every run up to {passed[-1]:.3f} of the top mode"
    return passed[-1] * f_top, f"passes at {passed[-1]:.4f}, fails at {failed[0]:.4f} of the top mode"


def delay_from_switch(clock, divided, switch, modulus, first_period):
    """Clock crossing to divided edge, from one run whose input frequency changes once at switch.

    The divider counts 2 modulus crossings a period across the switch, so the crossing that triggers
    divided edge j is T0 + 2 modulus j for one T0. The right T0 gives nearly the same delay before and
    after the switch, and a wrong one differs by whole half-periods. Edges before first_period, and
    within one output period after the switch, are left out. Returns the delay before the switch.
    """
    clock = np.asarray(clock, dtype=float)
    divided = np.asarray(divided, dtype=float)
    for edges in (clock, divided):
        if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise FitError("the delay run needs two or more increasing edges of each signal")
    step = 2 * modulus
    index = np.arange(divided.size)
    before = (divided >= first_period) & (divided < switch)
    after_first = np.searchsorted(divided, switch)
    after = index > after_first
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise FitError("the delay run needs two divided edges at each frequency")

    # every period at one frequency holds 2 modulus crossings
    crossings = np.searchsorted(clock, divided)
    for part in (before, after):
        if np.any(np.diff(crossings[part]) != step):
            raise FitError("the divider miscounts in the delay run")
    half_before = np.median(np.diff(clock[(clock > first_period) & (clock < switch)]))
    half_after = np.median(np.diff(clock[clock > divided[after_first]]))
    spacing = abs(half_before - half_after)
    if not spacing > 0:
        raise FitError("the delay run's two frequencies are equal")

    # try every trigger up to 40 crossings before the first divided edge used
    first = int(np.nonzero(before)[0][0])
    candidates = []
    for back in range(1, 41):
        start = crossings[first] - back - step * first
        triggers = start + step * index
        used = before | after
        if triggers[used].min() < 0 or triggers[used].max() >= clock.size:
            continue
        delay = divided - clock[np.clip(triggers, 0, clock.size - 1)]
        if np.any(delay[used] <= 0):
            continue
        candidates.append((abs(np.mean(delay[before]) - np.mean(delay[after])), float(np.mean(delay[before]))))
    # The chain's delay carries a part that follows the input period (a tenth of it at typ, a fifth
    # at slow), so the right trigger's delay moves a little with the frequency. The one that moves
    # least is taken, and a runner-up that moves nearly as little is reported.
    candidates.sort()
    if not candidates or candidates[0][0] > 0.5 * spacing:
        best = f"{candidates[0][0] * 1e12:.2f} ps" if candidates else "none"
        raise FitError(f"no clock crossing explains the divided edges at both frequencies (best mismatch {best}, "
                       f"{spacing * 1e12:.2f} ps between candidates)")
    if len(candidates) > 1 and candidates[1][0] < 1.3 * candidates[0][0]:
        print(f"fit: divider delay {candidates[0][1] * 1e12:.1f} ps moves {candidates[0][0] * 1e12:.2f} ps with "
              f"the frequency, {candidates[1][1] * 1e12:.1f} ps moves {candidates[1][0] * 1e12:.2f} ps; "
              f"the first is taken", flush=True)
    return candidates[0][1]


def delay_run(ctx, settled):
    """Divider delay at the first of DELAY_FREQUENCIES, from the divider bench's deck with its source switched."""
    divider = divider_bench()
    high, low = DELAY_FREQUENCIES
    first_period = DIVIDER_START_PERIODS * DELAY_MODULUS / high
    switch = (DIVIDER_START_PERIODS + DELAY_PERIODS) * DELAY_MODULUS / high
    stop = switch + (DELAY_PERIODS + 1.5) * DELAY_MODULUS / low
    step = 1 / (high * divider.STEPS_PER_CYCLE)
    text, _ = divider.deck(ctx, DELAY_MODULUS, high, divider.subcircuits(ctx), settled)

    # the same source, its phase running at the second frequency after the switch
    phase = f"(time < {switch:.6e} ? {high:.6e} * time : {high * switch:.6e} + {low:.6e} * (time - {switch:.6e}))"
    lines = []
    for line in text.splitlines():
        if line.startswith(("vsrc_p ", "vsrc_n ")):
            sign = "" if line.startswith("vsrc_p") else "-"
            node = line.split()[1]
            line = f"b{line.split()[0][1:]} {node} 0 v = {divider.SOURCE_MEAN} + {sign}0.35 * sin(2 * pi * {phase})"
        elif line.startswith(".tran "):
            line = f".tran {step:.4g} {stop:.4g} 0 {step:.4g}"
        lines.append(line)
    if sum(line.startswith(("bsrc_p ", "bsrc_n ", ".tran ")) for line in lines) != 3:
        raise FitError("the divider bench's deck no longer has the source and .tran lines the delay run changes")
    folder = ctx.folder / "divider" / "delay"
    spice.run("\n".join(lines), folder, name="divider")
    data = waves.read_wrdata(folder / "waves.txt", ["ckp", "ckn", "fb"])
    clock = waves.crossings(data["time"], data["ckp"] - data["ckn"], 0.0, "both")
    divided = waves.crossings(data["time"], data["fb"], ctx.vdd / 2, "rise")
    delay = delay_from_switch(clock, divided, switch, DELAY_MODULUS, first_period)
    print(f"fit: divider delay {delay * 1e12:.1f} ps at {high / 1e9:.1f} GHz, N = {DELAY_MODULUS}", flush=True)
    return delay


def divider_search(ctx, f_top, settled):
    """Highest correctly divided input, how it is bounded, and every run."""
    results = {}
    while True:
        ratio = next_search_ratio(results)
        if ratio is None:
            break
        results[ratio] = divider_run(ctx, ratio * f_top, settled)
    fmax, note = search_result(results, f_top)
    return fmax, note, sorted((r * f_top, ok) for r, ok in results.items())


# bias start

def bias_start(ctx):
    """Time from supply and enable to every bias current within 5% of final."""
    bias = bench_module("bias")
    deck = bias.DECK.format(includes=ctx.include_lines(), ramp_start=bias.RAMP_START,
                            ramp_end=bias.RAMP_START + bias.RAMP, en_fall=bias.EN_FALL,
                            en_fall_end=bias.EN_FALL + 50e-12, stop=bias.STOP, replica=bias.replica_lines())
    folder = ctx.folder / "bias"
    spice.run(deck, folder, "bias")
    data = waves.read_wrdata(folder / "bias.dat", bias.NAMES)
    time = data["time"]

    # start at the later of supply and enable
    supply_up = waves.crossings(time, data["vdd"], 0.95 * ctx.vdd, "rise")
    en_up = waves.crossings(time, data["en"], ctx.vdd / 2, "rise")
    if supply_up.size == 0 or en_up.size == 0:
        raise FitError("supply or enable never rose in the bias run")
    start = max(supply_up[0], en_up[0])
    tail = time >= time[-1] - bias.FINAL_WINDOW
    worst = 0.0
    for name in bias.OUTPUTS:
        final = float(np.mean(data[name][tail]))
        worst = max(worst, bias.settle_time(time, data[name], start, bias.SETTLE_TOLERANCE, final))
    if not math.isfinite(worst):
        raise FitError("a bias current was still moving at the end of the bias run")
    print(f"fit: bias settles {worst * 1e9:.1f} ns after supply and enable", flush=True)
    return worst


# register table and search

# register units of rtl/ctrl_registers.sv
F0_BASE = 4800e6
F0_STEP = 12.5e6
GAIN_STEP = 8e6
SLOPE_STEP = 2e6
SPAN_STEP = 2e-3
REGISTERS = ROOT / "rtl" / "ctrl_registers.sv"
MODE_MATH = ROOT / "rtl" / "mode_math.sv"
# 2 x 64 x 49.8 uA x 886 MHz/V, as rtl/trim_search.sv
TRIM_TARGET = 5647718
# trim slopes beyond this would overflow mode_math's 26-bit gain
TRIM_SLOPE_LIMIT = 400


@dataclasses.dataclass(frozen=True)
class Table:
    """Register values of the search and trim table, as integers in the registers' units."""
    f0: tuple
    gain0: tuple
    slope: tuple
    span_up: int
    span_down: int
    reserve: int

    def __post_init__(self):
        for name in ("f0", "gain0", "slope"):
            values = getattr(self, name)
            if len(values) != len(MODES) or not all(isinstance(v, int) for v in values):
                raise FitError(f"{name} must hold one whole number a mode, got {values!r}")
            low, high = (-128, 127) if name == "slope" else (0, 255)
            if not all(low <= v <= high for v in values):
                raise FitError(f"{name} {values!r} does not fit its 8-bit register")
        for name in ("span_up", "span_down", "reserve"):
            value = getattr(self, name)
            if not isinstance(value, int) or not 0 <= value <= 255:
                raise FitError(f"{name} = {value!r} does not fit its 8-bit register")


# a knee no delta reaches: the up line holds at every offset above vmid
NO_KNEE = 65535


@dataclasses.dataclass(frozen=True)
class TrimLine:
    """Gain the trim assumes at lock, 512 gain0 + slope x delta in 1/64 MHz/V, per mode.

    A delta below zero takes gain0_down[mode] and down[mode], one from zero up to knee[mode] gain0_up[mode]
    and up[mode], and one at or above knee[mode] gain0_far[mode] and far[mode]. Without a far line a mode
    keeps its up line throughout (knee NO_KNEE).
    """
    gain0_up: tuple
    gain0_down: tuple
    up: tuple
    down: tuple
    gain0_far: tuple = None
    far: tuple = None
    knee: tuple = None

    def __post_init__(self):
        if self.knee is None:
            object.__setattr__(self, "knee", (NO_KNEE,) * len(MODES))
        if self.gain0_far is None:
            object.__setattr__(self, "gain0_far", self.gain0_up)
        if self.far is None:
            object.__setattr__(self, "far", self.up)
        for name, low, high in (("gain0_up", 0, 255), ("gain0_down", 0, 255), ("gain0_far", 0, 255),
                                ("up", -TRIM_SLOPE_LIMIT, TRIM_SLOPE_LIMIT),
                                ("down", -TRIM_SLOPE_LIMIT, TRIM_SLOPE_LIMIT),
                                ("far", -TRIM_SLOPE_LIMIT, TRIM_SLOPE_LIMIT), ("knee", 0, NO_KNEE)):
            values = getattr(self, name)
            if len(values) != len(MODES) or not all(isinstance(v, int) and low <= v <= high for v in values):
                raise FitError(f"trim {name} must hold one whole number from {low} to {high} a mode, got {values!r}")


def localparams(path):
    """Every localparam of a SystemVerilog file as NAME: text of its value."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FitError(f"{path} is missing")
    text = re.sub(r"//.*", "", path.read_text())
    values = {}
    for name, body in re.findall(r"localparam\b[^;=]*?\b(\w+)\s*=\s*([^;]+);", text):
        values[name.upper()] = body
    return values


def rtl_table(path=REGISTERS):
    """Reset values of the table, read from the localparams of the register block."""
    if not pathlib.Path(path).exists():
        raise FitError(f"{path} is missing, so the table's reset values are unknown")
    return parse_table(localparams(path), path)


def rtl_trim_line(path=MODE_MATH):
    """The trim line, read from the localparams of mode_math."""
    if not pathlib.Path(path).exists():
        raise FitError(f"{path} is missing, so the trim line is unknown")
    return parse_trim_line(localparams(path), path)


def parse_trim_line(values, source="mode_math"):
    """Trim line from localparams TRIM_GAIN0_{UP,DOWN,FAR}_MODEm, TRIM_{UP,DOWN,FAR}_MODEm and TRIM_KNEE_MODEm."""
    def one(name):
        if name not in values:
            raise FitError(f"{source} has no localparam {name}")
        return _register_number(values[name])

    def each(name):
        return tuple(one(f"{name}_MODE{m}") for m in MODES)

    return TrimLine(gain0_up=each("TRIM_GAIN0_UP"), gain0_down=each("TRIM_GAIN0_DOWN"), up=each("TRIM_UP"),
                    down=each("TRIM_DOWN"), gain0_far=each("TRIM_GAIN0_FAR"), far=each("TRIM_FAR"),
                    knee=each("TRIM_KNEE"))


def _register_number(text):
    """A SystemVerilog integer literal such as 26, -3, 8'd67 or 8'sd26."""
    match = re.fullmatch(r"\s*(-)?\s*(?:\d*'s?([dhb]))?([0-9a-fA-F_]+)\s*", text)
    if not match:
        raise FitError(f"{text.strip()!r} is not an integer literal")
    base = {"d": 10, "h": 16, "b": 2, None: 10}[match.group(2)]
    value = int(match.group(3).replace("_", ""), base)
    return -value if match.group(1) else value


def parse_table(values, source="the register block"):
    """Table from localparams F0_MODEm, GAIN0_MODEm, SLOPE_MODEm, SPAN_UP_RESET, SPAN_DOWN_RESET, RESERVE_RESET."""
    def one(name):
        if name not in values:
            raise FitError(f"{source} has no localparam {name}")
        return _register_number(values[name])

    def signed(value):
        return value - 256 if 128 <= value <= 255 else value

    return Table(f0=tuple(one(f"F0_MODE{m}") for m in MODES), gain0=tuple(one(f"GAIN0_MODE{m}") for m in MODES),
                 slope=tuple(signed(one(f"SLOPE_MODE{m}")) for m in MODES), span_up=one("SPAN_UP_RESET"),
                 span_down=one("SPAN_DOWN_RESET"), reserve=one("RESERVE_RESET"))


def table_delta(table, mode, n):
    """Offset of the target from the mode's vmid frequency by the table, in units of 100/128 MHz."""
    return 256 * n - 6144 - 16 * table.f0[mode]


def count_delta(n, count256):
    return n * (256 - count256)


def half_count_delta(n, count128):
    return n * (256 - 2 * count128)


def reaches(table, mode, delta, reserve):
    """Whether the mode reaches a target delta away, within the span less the reserve if asked."""
    mean_gain = 1024 * table.gain0[mode] + table.slope[mode] * delta
    span = table.span_up if delta >= 0 else table.span_down
    if reserve:
        span = max(span - table.reserve, 0)
    return mean_gain > 0 and 50000 * abs(delta) <= mean_gain * span


def trim_gain(line, mode, delta):
    """Gain the trim assumes at lock for an offset delta, in units of 1/64 MHz/V."""
    if delta >= line.knee[mode]:
        return 512 * line.gain0_far[mode] + line.far[mode] * delta
    if delta >= 0:
        return 512 * line.gain0_up[mode] + line.up[mode] * delta
    return 512 * line.gain0_down[mode] + line.down[mode] * delta


def code_for_gain(gain, n):
    """The integer in 1 to 15 nearest to TRIM_TARGET n / (150 gain), a tie rounding up; 15 for no gain."""
    if gain <= 0:
        return 15
    return 1 + sum(1 for j in range(1, 15) if (2 * j + 1) * 150 * gain <= TRIM_TARGET * n)


def trim_rule(line, mode, n, count256):
    """Pump code from a 128-cycle both-edge count, in the logic's integers."""
    return code_for_gain(trim_gain(line, mode, count_delta(n, count256)), n)


def plan(table, n):
    """Modes in the order the search tries them: reach with reserve first, then nearer the target."""
    candidates = [m for m in MODES if reaches(table, m, table_delta(table, m, n), False)]
    return sorted(candidates, key=lambda m: (not reaches(table, m, table_delta(table, m, n), True),
                                             abs(table_delta(table, m, n)), m))


# fitted curves

def curve(fit, mode):
    if mode not in fit.curves:
        raise FitError(f"the fit has no curve for mode {mode}")
    return tuning.TuningCurve(fit.curves[mode])


def lock_voltage(fit, mode, n):
    """Control voltage at which the mode runs at n x 200 MHz, or None outside the control window."""
    try:
        return curve(fit, mode).voltage_for(n * REFERENCE)
    except tuning.TuningError:
        return None


def closable_modes(fit, n):
    """Modes whose lock point at n lies in the pump window, each of which the search can close."""
    return [mode for mode in MODES if lock_voltage(fit, mode, n) is not None]


# A lock this close outside a vwin threshold is taken as one that can stand: vwin's thresholds move
# with its offset and the fitted lock voltage has its own error, so such a lock stands on some
# silicon. An allowance, not a measured offset.
VWIN_ALLOWANCE_V = 0.010


def standing_modes(fit, n):
    """Closable modes at n whose lock the search can leave standing.

    A lock inside vwin, or within VWIN_ALLOWANCE_V outside it, stands. A lock further outside stands
    only when the mode on its reserve side (mode - 1 below vwin_lo, mode + 1 above vwin_hi) does not
    lock inside vwin, because the search moves to that mode otherwise. Without vwin's thresholds
    every closable mode counts.
    """
    closable = closable_modes(fit, n)
    low, high = fit.vwin_lo_V, fit.vwin_hi_V
    if low is None or high is None:
        return closable

    def inside(mode):
        vlock = lock_voltage(fit, mode, n) if mode in MODES else None
        return vlock is not None and low <= vlock <= high

    standing = []
    for mode in closable:
        vlock = lock_voltage(fit, mode, n)
        if low - VWIN_ALLOWANCE_V <= vlock <= high + VWIN_ALLOWANCE_V:
            standing.append(mode)
            continue
        neighbour = mode - 1 if vlock < low else mode + 1
        if not inside(neighbour):
            standing.append(mode)
    return standing


def gain(fit, mode, vctrl):
    """Oscillator gain in Hz/V, from the fitted curve."""
    return curve(fit, mode).gain(vctrl)


def vmid_count(fit, mode, n):
    """Both-edge fbclk count over 128 clk cycles with vctrl at vmid, before rounding."""
    return curve(fit, mode).frequency(fit.vmid_V) * 1.28e-6 / n


def count_reading(fit, mode, n, cycles=128):
    """The count the search reads, the nearest whole number to the ideal count."""
    return int(math.floor(vmid_count(fit, mode, n) * cycles / 128 + 0.5))


def choose(fit, n, table=None, line=None):
    """The search as the logic runs it, on the fitted curves at vmid.

    Returns a dict with the mode closed (None for no_mode), its 128-cycle count, the code and the
    steps taken. A mode fails to lock when its fitted curve does not reach the target inside the
    control window.
    """
    table = table or rtl_table()
    line = line or rtl_trim_line()
    steps = []
    result = {"mode": None, "count256": None, "code": None, "steps": steps}
    order = plan(table, n)
    steps.append(f"plan {order}")
    if not order:
        steps.append("no candidate: no_mode")
        return result

    def locks(mode):
        return lock_voltage(fit, mode, n) is not None

    # first count with its midpoint judgment
    first = order[0]
    half = count_reading(fit, first, n, cycles=64)
    delta = half_count_delta(n, half + 1 if half > 128 else half)
    steps.append(f"mode {first}: 64-cycle count {half} (delta {delta})")
    tried = [first]
    if reaches(table, first, delta, True):
        mode, count = first, count_reading(fit, first, n)
    else:
        neighbour = first + 1 if delta > 0 else first - 1
        if neighbour not in MODES:
            steps.append("midpoint fails with no neighbour: no_mode")
            return result
        count = count_reading(fit, neighbour, n)
        steps.append(f"midpoint fails: mode {neighbour} counts {count}")
        if not reaches(table, neighbour, count_delta(n, count), False):
            steps.append("neighbour does not reach the target: no_mode")
            return result
        mode = neighbour
        tried.append(neighbour)
    steps.append(f"mode {mode} closed with count {count}")

    # lock failure moves once to the next untried candidate
    if not locks(mode):
        later = [m for m in order if m not in tried]
        if len(tried) > 1 or not later:
            steps.append(f"mode {mode} cannot lock: no_mode")
            return result
        mode = later[0]
        count = count_reading(fit, mode, n)
        steps.append(f"lock fails: mode {mode} counts {count}")
        if not reaches(table, mode, count_delta(n, count), False) or not locks(mode):
            steps.append(f"mode {mode} fails too: no_mode")
            return result

    # reserve check on vctrl after the first lock
    if fit.vwin_lo_V is None or fit.vwin_hi_V is None:
        raise FitError("the reserve check needs vwin's thresholds, which the fit lacks")
    vlock = lock_voltage(fit, mode, n)
    side = -1 if vlock < fit.vwin_lo_V else (1 if vlock > fit.vwin_hi_V else 0)
    if side:
        other = mode + side
        if other in MODES and reaches(table, other, table_delta(table, other, n), True):
            if locks(other):
                mode, count = other, count_reading(fit, other, n)
                steps.append(f"vctrl {vlock:.3f} V outside vwin: relocked in mode {mode} with count {count}")
            else:
                steps.append(f"vctrl {vlock:.3f} V outside vwin: mode {other} fails, back to mode {mode}")
        else:
            steps.append(f"vctrl {vlock:.3f} V outside vwin with no mode on that side: window_out")
    result.update(mode=mode, count256=count, code=trim_rule(line, mode, n, count))
    return result


def choose_mode(fit, n):
    """Mode the logic closes the loop in at modulus n, or None when it sets no_mode."""
    return choose(fit, n)["mode"]


def trim_code(fit_or_line, n, count256, mode=None):
    """The logic's pump code for a 128-cycle count; a Fit uses mode_math's trim line."""
    if isinstance(fit_or_line, TrimLine):
        if mode is None:
            raise FitError("a trim line alone needs the mode")
        return trim_rule(fit_or_line, mode, n, count256)
    if mode is None:
        mode = choose_mode(fit_or_line, n)
        if mode is None:
            raise FitError(f"no mode locks at N = {n}")
    return trim_rule(rtl_trim_line(), mode, n, count256)


def fitted_table(fit, reserve=None):
    """Register values from a fit, for the reset values of the table."""
    f0, gain0, slope = [], [], []
    for mode in MODES:
        fitted = curve(fit, mode)
        f_mid = fitted.frequency(fit.vmid_V)

        # The gain peaks near vmid, so a line through the gain at vmid overstates it at the lock
        # points. K0 and K1 are a least-squares line over the span that lock points occupy.
        low, high = sorted((fitted.frequency_points[0], fitted.frequency_points[-1]))
        freqs = np.linspace(max(low, f_mid - K1_SPAN), min(high, f_mid + K1_SPAN), 41)
        gains = np.array([fitted.gain(fitted.voltage_for(f)) for f in freqs])
        change, k0 = np.polyfit(freqs - f_mid, gains, 1)
        k1 = float(change) * 100e6
        f0.append(int(round((f_mid - F0_BASE) / F0_STEP)))
        gain0.append(int(round(k0 / GAIN_STEP)))
        slope.append(int(round(k1 / SLOPE_STEP)))
    top = fit.vdd - WINDOW_HEADROOM
    if reserve is None:
        reserve = int(round((fit.vwin_lo_V - WINDOW_LOW) / SPAN_STEP)) if fit.vwin_lo_V is not None else 53
    return Table(f0=tuple(f0), gain0=tuple(gain0), slope=tuple(slope),
                 span_up=int(round((top - fit.vmid_V) / SPAN_STEP)),
                 span_down=int(round((fit.vmid_V - WINDOW_LOW) / SPAN_STEP)), reserve=reserve)


def lock_point(fit, n, mode):
    """Pump currents and vctrl capacitance at the lock voltage of (n, mode)."""
    key = f"{n}/{mode}"
    if key not in fit.lock_points:
        raise FitError(f"the fit has no lock point for N = {n} in mode {mode}")
    return fit.lock_points[key]


def pump_current(fit, n, mode, code):
    """Mean of the up and down currents at a code, at the lock voltage."""
    point = lock_point(fit, n, mode)
    if code not in point["icp_up_A"]:
        raise FitError(f"no pump current for code {code}")
    return 0.5 * (point["icp_up_A"][code] + point["icp_dn_A"][code])


# the whole fit

# Parts of the fit that a stage may leave out: the divider's bias start, delay and highest input,
# the bias block's start-up time, lockdet's window and the pump's leakage in hold
PARTS = ("divider", "bias", "lockdet", "leak")


def measure(ctx, skip=()):
    """Fit every block at ctx's corner, up to WORKERS ngspice runs at a time.

    The parts named in skip are not run, and their fields stay None.
    """
    unknown = sorted(set(skip) - set(PARTS))
    if unknown:
        raise FitError(f"{', '.join(unknown)} is not a part of the fit that can be left out")
    runs = [part for part in PARTS if part not in skip]
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = ctx.vdd
    low, high = window(vdd)
    voltages = [round(v, 4) for v in np.linspace(low, high, TUNING_POINTS)]
    print(f"fit at {ctx.corner}: vdd {vdd} V, {ctx.temp} C, window {low} to {high} V, "
          f"{TUNING_POINTS} points a mode, up to {WORKERS} runs at a time"
          + (f"; {', '.join(sorted(skip))} left out" if skip else ""), flush=True)

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # independent runs first
        if "divider" in runs:
            settled_job = pool.submit(bench_module("divider").settle_bias, subcontext(ctx, "divider"))
        points = {(m, v): pool.submit(tuning_point, ctx, m, v) for m in MODES for v in voltages}
        if "bias" in runs:
            jobs["bias"] = pool.submit(bias_start, ctx)
        filter_job = pool.submit(filter_run, ctx)
        leaves, missing = leaves_module()
        if leaves:
            if "lockdet" in runs:
                jobs["lockdet"] = pool.submit(lockdet_run, ctx)
            vwin_job = pool.submit(vwin_run, ctx)
        if "divider" in runs:
            settled = settled_job.result()
            jobs["delay"] = pool.submit(delay_run, ctx, settled)
        curves = {m: [(v, points[(m, v)].result()) for v in voltages] for m in MODES}
        for mode in MODES:
            frequencies = [f for _, f in curves[mode]]
            print(f"fit: mode {mode} spans {min(frequencies) / 1e9:.4f} to {max(frequencies) / 1e9:.4f} GHz",
                  flush=True)
            tuning.TuningCurve(curves[mode])
        f_top = max(f for mode in MODES for _, f in curves[mode])

        # lock voltages of every mode that reaches each modulus
        probe = types.SimpleNamespace(curves=curves)
        lock = {(n, m): lock_voltage(probe, m, n) for n in MODULI for m in MODES}
        lock = {key: v for key, v in lock.items() if v is not None}
        if not any(n == 30 for n, _ in lock):
            raise FitError("no mode reaches N = 30 in the control window")
        near = {n: min((m for (k, m) in lock if k == n),
                       key=lambda m: abs(n * REFERENCE - 0.5 * (curves[m][0][1] + curves[m][-1][1])))
                for n in MODULI if any(k == n for k, _ in lock)}
        held = lock[(30, near[30])]
        lock_list = sorted(set(round(v, 4) for v in lock.values()))
        print("fit: lock voltages " + ", ".join(f"N = {n} mode {m} {v:.4f} V" for (n, m), v in sorted(lock.items())),
              flush=True)

        # runs at the lock voltages and the divider search
        if "divider" in runs:
            jobs["divider"] = pool.submit(divider_search, ctx, f_top, settled)
        pump_job = pool.submit(pump_run, ctx, lock_list)
        cvar_job = pool.submit(cvar_run, ctx, lock_list, near[30])

        def offset_at(index):
            """Offset run with the oscillator's capacitance at the held voltage; cvar_job started first."""
            cvar_held = dict(zip(lock_list, cvar_job.result()))[round(held, 4)]
            return offset_run(ctx, index, held, cvar_held)

        offset_jobs = [pool.submit(offset_at, index) for index in range(len(OFFSET_SKEWS))]
        if "leak" in runs:
            jobs["leak"] = pool.submit(leak_run, ctx, held)
        r3_job = pool.submit(r3_run, ctx, held)
        load_job = pool.submit(load_run, ctx, held)

        # collect
        fmax, note, div_runs = jobs["divider"].result() if "divider" in jobs else (None, "", [])
        delay = jobs["delay"].result() if "delay" in jobs else None
        pump_table, vmid = pump_job.result()
        cvar = dict(zip(lock_list, cvar_job.result()))
        offset_results = [job.result() for job in offset_jobs]
        offset, reset = offset_figures(offset_results)
        leak = jobs["leak"].result() if "leak" in jobs else None
        bias_time = jobs["bias"].result() if "bias" in jobs else None
        r1, c1, c2 = filter_job.result()
        r3 = r3_job.result()
        cload = load_job.result()
        window_s = jobs["lockdet"].result() if "lockdet" in jobs else None
        vwin = vwin_job.result() if leaves else (None, None)

    lock_points = {}
    for (n, mode), vctrl in lock.items():
        up, down = pump_table[round(vctrl, 4)]
        lock_points[f"{n}/{mode}"] = {"vctrl_V": vctrl, "cvar_F": cvar[round(vctrl, 4)],
                                      "icp_up_A": dict(up), "icp_dn_A": dict(down)}
    fit = Fit(corner=ctx.corner, vdd=vdd, temp=ctx.temp, curves=curves, cvar_F=None, div_delay_s=delay,
              div_fmax_Hz=fmax, icp_up_A=None, icp_dn_A=None, leak_A=leak, pfd_reset_s=reset,
              pfd_offset_s=offset, lockdet_window_s=window_s, vwin_lo_V=vwin[0], vwin_hi_V=vwin[1],
              vmid_V=vmid, r1_ohm=r1, c1_F=c1, c2_F=c2, r3_ohm=r3, bias_start_s=bias_time, icp_vctrl_V=held,
              lock_points=lock_points, div_runs=div_runs, div_fmax_note=note, missing=missing)

    # single values at N = 30 in the mode nearest its centre; cvar the larger of the two moduli
    point = lock_point(fit, 30, near[30])
    fit.cload_F = cload
    fit.icp_up_A, fit.icp_dn_A = dict(point["icp_up_A"]), dict(point["icp_dn_A"])
    fit.cvar_F = max(lock_point(fit, n, mode)["cvar_F"] for n, mode in near.items())
    print(f"fit: static skew {offset * 1e12:+.2f} ps on the cp bench's input paths at code {OFFSET_CODE}", flush=True)
    charge_fit(ctx, fit)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
    print(f"fit: done in {cpu:.0f} s of ngspice CPU", flush=True)
    return fit


def charge_fit(ctx, fit, n=30):
    """Net charge per cycle against skew on the settling run's circuit, at the loop's start for n."""
    from boltmodepll import charge
    mode = choose_mode(fit, n)
    if mode is None:
        raise FitError(f"no mode locks at N = {n}, so the charge sweep has no lock voltage")
    vlock = lock_voltage(fit, mode, n)
    code = trim_code(fit, n, count_reading(fit, mode, n), mode=mode)
    try:
        fit.charge = charge.sweep(ctx, fit, n, mode, vlock, code, workers=WORKERS)
    except (charge.ChargeError, waves.WaveformError) as error:
        raise FitError(f"charge sweep: {error}")
    fit.pfd_offset_s = fit.charge["static_s"]
    fit.pump_boost = fit.charge["slope_A"] / pump_current(fit, n, mode, code) - 1
    print(f"fit: static skew {fit.pfd_offset_s * 1e12:+.2f} ps, charge per ps of skew near it "
          f"{1 + fit.pump_boost:.3f} of the DC current at code {code}", flush=True)


# each lock point's own gains

# tuning points 5 mV apart about the lock voltage, moved once when the lock lies outside them
LOCAL_STEP = 5e-3
LOCAL_OFFSETS = (-1, 0, 1)
LOCAL_MOVES = 1


def local_quadratic(points, target):
    """Voltage at which a quadratic through (vctrl, frequency) points reaches target, and its slope there."""
    voltages = np.array([v for v, _ in points], dtype=float)
    frequencies = np.array([f for _, f in points], dtype=float)
    if voltages.size < 3 or not np.all(np.isfinite(frequencies)):
        raise FitError("a lock point's gain needs three or more finite tuning points")
    centre = float(voltages.mean())
    a, b, c = np.polyfit(voltages - centre, frequencies - target, 2)
    if abs(a) * LOCAL_STEP < 1e-6 * abs(b):
        roots = [-c / b] if b else []
    else:
        discriminant = b * b - 4 * a * c
        roots = [] if discriminant < 0 else [(-b + sign * math.sqrt(discriminant)) / (2 * a) for sign in (1, -1)]
    if not roots:
        raise FitError(f"the tuning points near {centre:.4f} V never reach {target / 1e9:.4f} GHz")
    root = min(roots, key=abs)
    slope = 2 * a * root + b
    if not slope > 0:
        raise FitError(f"the tuning points near {centre:.4f} V give a gain of {slope / 1e9:.3f} GHz/V")
    return centre + root, float(slope)


def local_fit(ctx, fit, cases):
    """Lock voltage, oscillator gain and pump gain at each (n, mode, code) of cases.

    The oscillator's gain comes from a quadratic through three tuning points 5 mV apart, and the
    pump's from its net charge per cycle against skew near the zero at the fitted curve's lock voltage,
    with the pump at code. The results go into the lock points as "local".
    """
    from boltmodepll import charge
    target = {(n, mode): n * REFERENCE for n, mode, _ in cases}
    centres = {(n, mode): lock_point(fit, n, mode)["vctrl_V"] for n, mode, _ in cases}
    codes = {(n, mode): code for n, mode, code in cases}
    tuned = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        charges = {key: pool.submit(charge.slope_at, ctx, fit, key[0], key[1], centres[key], codes[key],
                                    lock_point(fit, *key)["cvar_F"]) for key in centres}
        pending = dict(centres)
        for move in range(LOCAL_MOVES + 1):
            jobs = {key: [(round(centre + step * LOCAL_STEP, 4),
                           pool.submit(tuning_point, ctx, key[1], round(centre + step * LOCAL_STEP, 4),
                                       f"local_n{key[0]}")) for step in LOCAL_OFFSETS]
                    for key, centre in pending.items()}
            moved = {}
            for key, runs in jobs.items():
                points = [(v, job.result()) for v, job in runs]
                vlock, slope = local_quadratic(points, target[key])
                low, high = points[0][0], points[-1][0]
                if low <= vlock <= high:
                    tuned[key] = (vlock, slope, points)
                elif move < LOCAL_MOVES:
                    print(f"fit: N = {key[0]}, mode {key[1]} locks at {vlock:.4f} V, outside {low:.4f} to "
                          f"{high:.4f} V, so its points move there", flush=True)
                    moved[key] = round(vlock, 4)
                else:
                    raise FitError(f"N = {key[0]}, mode {key[1]} locks at {vlock:.4f} V, outside the tuning points "
                                   f"{low:.4f} to {high:.4f} V after {LOCAL_MOVES} move")
            pending = moved
            if not pending:
                break
        try:
            slopes = {key: job.result() for key, job in charges.items()}
        except (charge.ChargeError, waves.WaveformError) as error:
            raise FitError(f"lock-point charge runs: {error}")
    for key in centres:
        vlock, kvco, points = tuned[key]
        result = slopes[key]
        lock_point(fit, *key)["local"] = {
            "vctrl_V": vlock, "gain_Hz_per_V": kvco, "tuning": [list(point) for point in points],
            "code": result["code"], "charge_vctrl_V": result["vctrl_V"], "charge_A": result["slope_A"],
            "static_s": result["static_s"], "charge_measured": result["measured"]}
        print(f"fit: N = {key[0]}, mode {key[1]}: lock {vlock:.4f} V (curve {centres[key]:.4f}), gain "
              f"{kvco / 1e9:.4f} GHz/V (curve {gain(fit, key[1], centres[key]) / 1e9:.4f}), charge per ps "
              f"of skew {result['slope_A'] * 1e6:.2f} uA at code {result['code']} "
              f"({result['slope_A'] / pump_current(fit, key[0], key[1], result['code']):.3f} of the DC current)",
              flush=True)


def local_point(fit, n, mode):
    """The lock point's own runs, from local_fit."""
    point = lock_point(fit, n, mode)
    if "local" not in point:
        raise FitError(f"the fit has no lock-point runs for N = {n} in mode {mode}")
    return point["local"]


def local_pump_gain(fit, n, mode, code):
    """Charge per second of skew at code, scaled from the lock point's run by the DC currents."""
    local = local_point(fit, n, mode)
    return local["charge_A"] * pump_current(fit, n, mode, code) / pump_current(fit, n, mode, local["code"])


def leaves_module():
    """boltmodepll.leaves, or None with the reason when it is missing."""
    try:
        from boltmodepll import leaves
    except ImportError as error:
        return None, f"boltmodepll.leaves is missing ({error})"
    return leaves, ""


def lockdet_run(ctx):
    """lockdet's window, its decks one at a time so that the fit keeps to WORKERS runs."""
    leaves, _ = leaves_module()

    # A lockdet that never raises phase_ok leaves the model without a lock flag, not the loop without
    # its other figures: the window stays unset and only the cold start, which needs it, fails.
    try:
        window_s = leaves.lockdet_sweep(subcontext(ctx, "lockdet"), workers=1)["window_s"]
    except leaves.LeavesError as error:
        print(f"fit: lockdet gives no window at {ctx.corner}: {error}", flush=True)
        return None
    print(f"fit: lockdet window {window_s * 1e12:.1f} ps", flush=True)
    return window_s


def vwin_run(ctx):
    leaves, _ = leaves_module()
    low, high = leaves.vwin_thresholds(subcontext(ctx, "vwin"))
    print(f"fit: vwin thresholds {low:.4f} V and {high:.4f} V", flush=True)
    return low, high


# files

def save(fit, path):
    data = dataclasses.asdict(fit)
    data["curves"] = {str(m): [list(p) for p in points] for m, points in fit.curves.items()}
    pathlib.Path(path).write_text(json.dumps(data, indent=1, sort_keys=True))


def load(path):
    """Read a fit written by save; a missing or unknown field raises."""
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read a fit from {path}: {error}")
    names = {field.name for field in dataclasses.fields(Fit)}
    required = {field.name for field in dataclasses.fields(Fit)
                if field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING}
    if not isinstance(data, dict) or set(data) - names or required - set(data):
        raise FitError(f"{path} does not hold the fields of a fit")
    try:
        data["curves"] = {int(m): [tuple(p) for p in points] for m, points in data["curves"].items()}
        for key in ("icp_up_A", "icp_dn_A"):
            data[key] = {int(code): value for code, value in data[key].items()}
        for point in data.get("lock_points", {}).values():
            for key in ("icp_up_A", "icp_dn_A"):
                point[key] = {int(code): value for code, value in point[key].items()}
    except (AttributeError, TypeError, ValueError) as error:
        raise FitError(f"{path} holds a garbled table: {error}")
    return Fit(**data)


PARAMETER_POINTS = 25


def params_file(fit, path):
    """Write the real-number model's parameters, one 'name value' a line in SI units."""
    needed = {"lockdet_window_s": fit.lockdet_window_s, "vwin_lo_V": fit.vwin_lo_V, "vwin_hi_V": fit.vwin_hi_V,
              "cvar_F": fit.cvar_F, "div_delay_s": fit.div_delay_s, "div_fmax_Hz": fit.div_fmax_Hz,
              "leak_A": fit.leak_A, "pfd_reset_s": fit.pfd_reset_s, "pfd_offset_s": fit.pfd_offset_s,
              "vmid_V": fit.vmid_V, "r1_ohm": fit.r1_ohm, "c1_F": fit.c1_F, "c2_F": fit.c2_F, "r3_ohm": fit.r3_ohm,
              "bias_start_s": fit.bias_start_s, "cload_F": fit.cload_F}
    absent = [name for name, value in needed.items() if value is None or not math.isfinite(value)]
    if absent:
        raise FitError(f"the fit lacks {', '.join(absent)}" + (f" ({fit.missing})" if fit.missing else ""))
    if sorted(fit.icp_up_A) != list(CODES) or sorted(fit.icp_dn_A) != list(CODES):
        raise FitError("the fit lacks pump currents for codes 1 to 15")
    if not fit.charge or fit.charge.get("code") not in CODES or len(fit.charge.get("points", [])) < 2:
        raise FitError("the fit lacks the pump's charge per cycle against skew")
    lines = [f"# boltmodepll real-number model parameters at {fit.corner}, written by boltmodepll/fit.py",
             f"# from the block fit at vdd {fit.vdd} V, {fit.temp} C; pump currents at {fit.icp_vctrl_V:.4f} V",
             f"ref_hz {REFERENCE:.6e}", f"vdd {fit.vdd:.6e}"]

    # tuning curves sampled from the fitted monotone cubic
    for mode in MODES:
        fitted = curve(fit, mode)
        voltages = np.linspace(fitted.voltage[0], fitted.voltage[-1], PARAMETER_POINTS)
        lines.append(f"m{mode}_points {PARAMETER_POINTS}")
        for index, vctrl in enumerate(voltages):
            lines.append(f"m{mode}_v{index} {vctrl:.6e}")
            lines.append(f"m{mode}_f{index} {fitted.frequency(vctrl):.9e}")
    lines += ["# c2 on the pump node; cvar behind r3, on the oscillator's tuning node",
              f"cvar {fit.cvar_F:.6e}", f"r1 {fit.r1_ohm:.6e}", f"c1 {fit.c1_F:.6e}", f"c2 {fit.c2_F:.6e}",
              f"r3 {fit.r3_ohm:.6e}", "# cload: pump and vwin on the pump node",
              f"cload {fit.cload_F:.6e}"]
    for code in CODES:
        lines.append(f"icp_up_{code} {fit.icp_up_A[code]:.6e}")
        lines.append(f"icp_dn_{code} {fit.icp_dn_A[code]:.6e}")
    lines += ["# leak: positive charges vctrl; pfd_offset: fb minus ref skew of zero net charge",
              f"leak {fit.leak_A:.6e}", f"pfd_reset {fit.pfd_reset_s:.6e}", f"pfd_offset {fit.pfd_offset_s:.6e}",
              f"div_delay {fit.div_delay_s:.6e}", f"div_fmax {fit.div_fmax_Hz:.6e}",
              f"lockdet_window {fit.lockdet_window_s:.6e}", f"vwin_lo {fit.vwin_lo_V:.6e}",
              f"vwin_hi {fit.vwin_hi_V:.6e}", f"vmid {fit.vmid_V:.6e}", f"bias_start {fit.bias_start_s:.6e}",
              "# net charge per cycle against fb-minus-ref skew, at pump_code and vctrl free",
              f"pump_code {fit.charge['code']}", f"pump_points {len(fit.charge['points'])}"]
    for index, (skew, charge) in enumerate(sorted(fit.charge["points"])):
        lines += [f"pump_skew{index} {skew:.6e}", f"pump_charge{index} {charge:.6e}"]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return pathlib.Path(path)
