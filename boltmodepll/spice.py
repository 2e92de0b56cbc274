"""ngspice runs for the benches."""

import atexit
import os
import pathlib
import re
import resource
import subprocess
import threading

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
    "slow_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "fast_hot": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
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
    atexit.register(print_cpu, env["SIGNOFF_CORNER"])
    return Context(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                   env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                   env.get("SIGNOFF_SEED") or None)


def print_cpu(corner):
    """CPU time of the bench's simulators, for the README's run-time table."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {used.ru_utime + used.ru_stime:.0f} s in child processes at {corner}", flush=True)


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


def write_once(path, text):
    """Write path atomically unless it already holds text.

    Threads of one bench share a run folder and its .spiceinit; rewriting it in place
    let an ngspice start while the file was empty, without the OSDI models.
    """
    if path.exists() and path.read_text() == text:
        return
    partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)


def _prepare(deck, folder, name):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_once(folder / ".spiceinit", SPICEINIT.format(osdi=OSDI))
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    return deck_path, env


def fatal_lines(lines):
    """Lines of an ngspice log that mean the run cannot be trusted."""
    return [line for line in lines
            if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
            or "timestep too small" in line.lower() or "could not find" in line.lower()]


def run(deck, folder, name="run", timeout=None):
    """Write a deck into folder, run ngspice in batch mode on one thread, return the log text."""
    deck_path, env = _prepare(deck, folder, name)
    log_path = deck_path.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path} ran past {timeout} s")
    log = result.stdout + result.stderr
    log_path.write_text(log)
    fatal = fatal_lines(log.splitlines())
    if result.returncode != 0 or fatal:
        raise SimulationError(f"ngspice failed on {deck_path} (see {log_path}): "
                              + "; ".join(fatal[:3]))
    return log


# Interactive commands report some failures without an error prefix. A bare "failed" is
# not one of them: gmin stepping prints it and then goes on to a good operating point.
COMMAND_FAILURES = ("no such", "' failed", "pperror", "due to error", "not available")
PROMPT = re.compile(r"^(ngspice \d+ -> )+")


class Session:
    """ngspice in pipe mode (-p) on one thread, driven one command at a time.

    Each command is followed by an echo of a numbered marker, and its answer is every line
    up to that marker. The whole exchange goes to NAME.log in the run folder.
    """

    def __init__(self, deck, folder, name="session"):
        self.deck_path, env = _prepare(deck, folder, name)
        self.log_path = self.deck_path.with_suffix(".log")
        self.log = self.log_path.open("w")
        self.count = 0
        self.started = False
        self.ended = False
        self.process = subprocess.Popen(["ngspice", "-p", self.deck_path.name], cwd=self.deck_path.parent,
                                        env=env, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)

        # check the load
        try:
            fatal = fatal_lines(self._exchange(""))
            if fatal:
                self._fail("loading", fatal)
        except SimulationError:
            self.__exit__(SimulationError, None, None)
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()
        return False

    def _fail(self, text, lines):
        raise SimulationError(f"ngspice failed on {text!r} in {self.deck_path} (see {self.log_path}): "
                              + "; ".join(line.strip() for line in lines[:3]))

    def _exchange(self, text):
        self.count += 1
        marker = f"command_done_{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n" if text else f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice had stopped before {text or 'the load'!r} (see {self.log_path})")
        answer = []
        for line in self.process.stdout:
            self.log.write(line)
            self.log.flush()
            text_only = PROMPT.sub("", line.strip())
            if text_only == marker:
                return answer
            if text_only != f"echo {marker}":
                answer.append(line.rstrip("\n"))
        raise SimulationError(f"ngspice stopped during {text or 'the load'!r} (see {self.log_path})")

    def command(self, text):
        """Send one command and return the lines of its answer; any failure raises."""
        answer = self._exchange(text)
        fatal = fatal_lines(answer) + [line for line in answer
                                       if any(word in line.lower() for word in COMMAND_FAILURES)]
        if fatal:
            self._fail(text, fatal)
        return answer

    def advance(self, stop=None):
        """Run or resume the transient until just past stop, or to its end; True once it has ended."""
        if self.ended:
            raise SimulationError(f"the transient of {self.deck_path} has already ended")
        self.command("delete all")
        if stop is not None:
            self.command(f"stop when time > {stop:.9e}")
        action = "resume" if self.started else "run"
        answer = self.command(action)
        self.started = True

        # ngspice reports a stop by its condition and the end by the row count.
        paused = [line for line in answer if "condition met: stop" in line]
        finished = [line for line in answer if line.strip().startswith("No. of Data Rows")]
        if paused and not finished and stop is not None:
            return False
        if finished and not paused:
            self.ended = True
            return True
        self._fail(action, ["neither a stop nor the end in its answer"] + answer[-2:])

    def write_data(self, path, vectors):
        """Write vectors with wrdata into path, relative to the run folder."""
        path = self.deck_path.parent / path
        path.unlink(missing_ok=True)
        self.command(f"wrdata {path.name} {' '.join(vectors)}")
        if not path.exists():
            raise SimulationError(f"ngspice wrote no {path} (see {self.log_path})")
        return path

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            for line in self.process.stdout:
                self.log.write(line)
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise SimulationError(f"ngspice ended with code {code} (see {self.log_path})")
