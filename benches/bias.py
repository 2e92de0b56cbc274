"""Bias start-up bench."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import spice, waves  # noqa: E402

RAMP_START = 10e-9
RAMP = 100e-9
EN_FALL = 150e-9
STOP = 2e-6
SETTLE_TOLERANCE = 0.05
FINAL_WINDOW = 200e-9

# R_ref is ten filter-resistor segments, rppd w = 1 um, l = 10.4 um
SEGMENT_OHM = 70.0 + 260.0 * 10.4 / 1.006
R_REF_NOMINAL = 10 * SEGMENT_OHM

OUTPUTS = ["ib_xc", "ib_gm", "ib_buf", "ib_cml", "iref"]

DECK = """bias start-up
{includes}
.global sub!
vsub sub! 0 0

* supply ramp through a small source resistance
vsupply supply 0 pwl(0 0 {ramp_start} 0 {ramp_end} {{vdd}})
rsupply supply vdd 0.5
cdecouple vdd 0 100p

* enable from a kit inverter, its input through 50 ohm with a 50 ps edge
vlogic logic 0 pwl(0 {{vdd}} {en_fall} {{vdd}} {en_fall_end} 0)
rlogic logic en_in 50
xinv en en_in vdd 0 sg13g2_inv_1

xbias en ib_xc ib_gm ib_buf ib_cml iref vmid vdd 0 bias

* receiving diodes and the gates they mirror into, metered by zero-volt sources
vm_xc ib_xc d_xc 0
xd_xc d_xc d_xc 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xg_xc 0 d_xc 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=30
vm_gm ib_gm d_gm 0
xd_gm d_gm d_gm 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xg_gm 0 d_gm 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=30
vm_buf ib_buf d_buf 0
xd_buf d_buf d_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xg_buf 0 d_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=20
vm_cml ib_cml d_cml 0
xd_cml d_cml d_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xg_cml 0 d_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=15
vm_iref iref d_iref 0
xd_iref d_iref d_iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xg_iref 0 d_iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=15
xg_vmid 0 vmid 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* replica of R_ref at this corner
vreplica rtop 0 {{vdd}}
vm_replica rtop r0 0
{replica}

.options method=trap
.tran 0.2n {stop} 0 0.5n
.control
run
wrdata bias.dat v(vdd) v(en) v(vmid) i(vm_xc) i(vm_gm) i(vm_buf) i(vm_cml) i(vm_iref) i(vm_replica)
.endc
.end
"""

NAMES = ["vdd", "en", "vmid", "ib_xc", "ib_gm", "ib_buf", "ib_cml", "iref", "replica"]


def replica_lines():
    lines = []
    for i in range(10):
        end = "0" if i == 9 else f"r{i + 1}"
        lines.append(f"xrr{i} r{i} {end} sub! rppd w=1e-6 l=10.4e-6 m=1 b=0")
    return "\n".join(lines)


def settle_time(time, value, start, tolerance, final):
    """Time after start from which value stays within tolerance of final; inf if it never does."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise waves.WaveformError("time and value must be equal arrays of two points or more")
    if not final:
        raise waves.WaveformError("final value is zero")
    outside = np.nonzero((np.abs(value - final) > tolerance * abs(final)) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return float("inf")
    return float(time[last + 1] - start)


def main():
    context = spice.context()
    vdd = context.vdd
    deck = DECK.format(includes=context.include_lines(), ramp_start=RAMP_START,
                       ramp_end=RAMP_START + RAMP, en_fall=EN_FALL, en_fall_end=EN_FALL + 50e-12,
                       stop=STOP, replica=replica_lines())
    print(f"bias bench at {context.corner}, vdd {vdd} V, {context.temp} C", flush=True)
    spice.run(deck, context.folder, "bias", timeout=900)
    data = waves.read_wrdata(context.folder / "bias.dat", NAMES)
    time = data["time"]

    # reference instant: later of supply at 95% and en at half supply
    supply_up = waves.crossings(time, data["vdd"], 0.95 * vdd, "rise")
    en_up = waves.crossings(time, data["en"], vdd / 2, "rise")
    if supply_up.size == 0 or en_up.size == 0:
        raise spice.SimulationError("supply or enable never rose")
    start = max(supply_up[0], en_up[0])

    # final values from the last window, then settling of each current
    tail = time >= time[-1] - FINAL_WINDOW
    worst = 0.0
    finals = {}
    for name in OUTPUTS:
        current = data[name]
        finals[name] = float(np.mean(current[tail]))
        if finals[name] <= 0:
            raise spice.SimulationError(f"{name} settles at {finals[name]:.3e} A, not a sourced current")
        settle = settle_time(time, current, start, SETTLE_TOLERANCE, finals[name])
        print(f"  {name}: {finals[name] * 1e6:.2f} uA, settled {settle * 1e9:.1f} ns", flush=True)
        worst = max(worst, settle)
    if not np.isfinite(worst):
        raise spice.SimulationError("an output current was still moving at the end of the run")

    vmid = float(np.mean(data["vmid"][tail]))
    replica_ohm = vdd / float(np.mean(data["replica"][tail]))
    print(f"start_ns = {worst * 1e9:.1f}")
    for name in OUTPUTS[:4]:
        print(f"{name}_ua = {finals[name] * 1e6:.2f}")
    print(f"iref_ua = {finals['iref'] * 1e6:.3f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"vmid_ratio = {vmid / vdd:.4f}")
    print(f"iref_ratio = {finals['iref'] * R_REF_NOMINAL / vmid:.4f}")
    print(f"iref_replica_ratio = {finals['iref'] * replica_ohm / vmid:.4f}")
    print(f"r_ref_kohm = {replica_ohm / 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
