"""ngspice runs for the benches."""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

CORNERS = {
    "typ": dict(process="tt", vdd=1.20, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}


class SimulationError(RuntimeError):
    pass


class Context:
    """Corner, header and netlist of one bench run, from signoff or from a make target."""

    def __init__(self, corner, vdd, temp, header, netlist, folder, seed=None):
        self.corner = corner
        self.vdd = vdd
        self.temp = temp
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.folder = pathlib.Path(folder)
        self.seed = seed

    def include_lines(self, *spice_files):
        lines = [f".include {self.header}", f".include {self.netlist}", f".include {STDCELLS}"]
        for name in spice_files:
            lines.append(f".include {ROOT / 'spice' / name}")
        return "\n".join(lines)


def context():
    """Read the run's corner from signoff's environment."""
    env = os.environ
    missing = [k for k in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                           "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(k)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return Context(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                   env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                   env.get("SIGNOFF_SEED") or None)


def parameter(name, default=None, allowed=None):
    """Read a bench parameter passed by signoff as SIGNOFF_<NAME>."""
    text = os.environ.get("SIGNOFF_" + name.upper(), "")
    if text == "":
        return default
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{name} = {text!r} is not a number")
    if value != int(value):
        raise SimulationError(f"{name} = {text} is not a whole number")
    value = int(value)
    if allowed is not None and value not in allowed:
        raise SimulationError(f"{name} = {value} is not one of {sorted(allowed)}")
    return value


SPICEINIT = """set num_threads=1
set ngbehavior=hsa
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
osdi '{osdi}/mosvar.osdi'
"""


def run(deck, folder, name="run", timeout=None):
    """Write a deck into folder, run ngspice in batch mode on one thread, return the log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path} ran past {timeout} s")
    log = result.stdout + result.stderr
    log_path.write_text(log)
    fatal = [line for line in log.splitlines()
             if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
             or "timestep too small" in line.lower() or "could not find" in line.lower()]
    if result.returncode != 0 or fatal:
        raise SimulationError(f"ngspice failed on {deck_path} (see {log_path}): "
                              + "; ".join(fatal[:3]))
    return log
