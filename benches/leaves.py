"""Lock detector and vctrl window bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import leaves, spice, waves  # noqa: E402


def main():
    context = spice.context()
    print(f"leaves: corner {context.corner}, vdd {context.vdd:.3f} V, {context.temp:.0f} C", flush=True)

    # window comparators on a slow ramp
    print("leaves: vwin ramp from 0.2 V to vdd - 0.2 V and back, 8 us each way", flush=True)
    ramp = leaves.vwin_sweep(context)

    # lock detector on the real detector, pump and filter
    workers = spice.parameter("workers", 2, {1, 2})
    print(f"leaves: lockdet sweeps with ref leading and with fb leading, {workers} at a time", flush=True)
    window = leaves.lockdet_sweep(context, workers)

    print(f"window_ps = {window['window_s'] * 1e12:.2f}")
    print(f"window_ref_ps = {window['window_ref_s'] * 1e12:.2f}")
    print(f"window_fb_ps = {window['window_fb_s'] * 1e12:.2f}")
    print(f"hold_cycles = {min(window['hold_cycles_ref'], window['hold_cycles_fb'])}")
    print(f"lockdet_ua = {max(window['lockdet_ua_ref'], window['lockdet_ua_fb']):.2f}")
    print(f"vwin_lo_v = {ramp['lo_v']:.4f}")
    print(f"vwin_hi_v = {ramp['hi_v']:.4f}")
    print(f"vwin_lo_dc_v = {ramp['lo_dc_v']:.4f}")
    print(f"vwin_hi_dc_v = {ramp['hi_dc_v']:.4f}")
    print(f"vwin_hysteresis_lo_mv = {ramp['hysteresis_lo_v'] * 1e3:.2f}")
    print(f"vwin_hysteresis_hi_mv = {ramp['hysteresis_hi_v'] * 1e3:.2f}")
    print(f"vwin_cap_ff = {ramp['vctrl_cap_f'] * 1e15:.2f}")
    print(f"vwin_kick_fc = {ramp['kick_c'] * 1e15:.3f}")
    print(f"vwin_ua = {ramp['supply_a'] * 1e6:.2f}")
    print(f"vwin_off_na = {ramp['off_a'] * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, leaves.LeavesError) as error:
        print(f"leaves failed: {error}", file=sys.stderr)
        sys.exit(1)
