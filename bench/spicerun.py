"""ngspice runs for the command benches, at the corner that signoff sets."""

import os
import pathlib
import re
import resource
import signal
import subprocess
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
# a batch run's CPU limit in seconds; the longest batch runs take a few hundred CPU s
CPU_LIMIT = 3600


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner of this run, read from signoff's environment."""

    def __init__(self):
        try:
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run the bench through signoff") from None
        self.name = os.environ.get("SIGNOFF_CORNER", "unknown")
        self.process = os.environ.get("SIGNOFF_PROCESS", "tt")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.rfactor = float(os.environ.get("SIGNOFF_RFACTOR", "1"))
        self.cfactor = float(os.environ.get("SIGNOFF_CFACTOR", "1"))
        self.wire_scale = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1"))
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        # read once so that signoff sees the netlist used
        self.cells = self.netlist.read_text()

    @property
    def vcm(self):
        return self.vdd / 2

    def label(self):
        text = self.name
        if self.wire_scale != 1.0:
            text += f" with wire scale {self.wire_scale:g}"
        return text


def deck(corner, title, body, includes=()):
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {SPICE / name}" for name in includes]
    lines.append(body.strip())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(corner, name, body, includes=(), vectors=(), tstop=None, cpu_limit=CPU_LIMIT, commands=()):
    """Write and run one deck; return its vectors as a dict of arrays.

    The body holds the circuit and its analysis line. The vectors are written
    with wrdata on one time scale, and the run fails unless that file reaches
    tstop, because ngspice can abort on ASAP7 and still exit with code 0.

    The run is limited by its own CPU time (cpu_limit seconds), not by the wall clock, since a run
    under nice can wait for a core for most of a CI run.
    """
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"{name}.data"
    log = folder / f"{name}.log"
    if data.exists():
        data.unlink()
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run"]
    control += list(commands)
    if vectors:
        control.append(f"wrdata {data} " + " ".join(vectors))
    control += ["echo athryn_run_complete", ".endc"]
    text = deck(corner, name, body + "\n" + "\n".join(control), includes)
    path = folder / f"{name}.sp"
    path.write_text(text)
    started = time.time()
    # the run's own CPU from wait4, since runs side by side share RUSAGE_CHILDREN
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        # set from here rather than in a preexec_fn, which is unsafe in the benches' worker threads
        try:
            resource.prlimit(process.pid, resource.RLIMIT_CPU, (int(cpu_limit), int(cpu_limit) + 5))
        except ProcessLookupError:
            pass
        cpu = reap(process)
    output = log.read_text()
    if process.returncode == -signal.SIGXCPU or cpu >= cpu_limit:
        raise SimulationError(f"{name}: ngspice used its {cpu_limit} s of CPU without finishing")
    if process.returncode != 0 or "athryn_run_complete" not in output:
        raise SimulationError(f"{name}: ngspice stopped early (exit {process.returncode}); see {log}")
    for pattern in (r"^Error", r"\berror:", r"doAnalyses: TRAN:  Timestep too small", r"aborted"):
        match = re.search(pattern, output, re.MULTILINE | re.IGNORECASE)
        if match:
            line = output[match.start():output.find("\n", match.start())]
            raise SimulationError(f"{name}: ngspice reported '{line.strip()}'; see {log}")
    values = {"cpu_s": cpu, "wall_s": time.time() - started, "log": output}
    if vectors:
        values.update(read_wrdata(data, tstop))
    return values



def run_options(corner, name, body, options, **settings):
    """run() with each option line of options in turn, until one runs through; each repeat keeps its own log."""
    for number, line in enumerate(options):
        label = f"{name}_{number}" if number else name
        try:
            return run(corner, label, f"{body}\n{line}", **settings)
        except SimulationError as error:
            if number == len(options) - 1:
                raise
            note(f"{label} failed with '{line}', repeated with '{options[number + 1]}': {error}".replace("=", " "))

def cpu_limited(seconds):
    """A preexec_fn that limits the child's CPU time; the kernel ends it with SIGXCPU past the limit."""
    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (int(seconds), int(seconds) + 5))
    return limit


def reap(process, timeout=None):
    """Wait for the process and return its CPU seconds, killing it after timeout seconds of wall time
    where one is given."""
    limit = None if timeout is None else time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return usage.ru_utime + usage.ru_stime
        if limit is not None and time.monotonic() > limit:
            process.kill()
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            return usage.ru_utime + usage.ru_stime
        time.sleep(0.05)


def read_wrdata(path, tstop=None):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    text = path.read_text()
    if not text.endswith("\n"):
        raise SimulationError(f"{path.name} does not end with a newline, so its last line may be cut")
    with open(path) as handle:
        names = handle.readline().split()
        if len(set(names)) != len(names):
            raise SimulationError(f"{path.name} names a vector twice")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise SimulationError(f"{path.name}: line {number} has {len(fields)} fields, not {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SimulationError(f"{path.name}: line {number} is not numeric") from None
    if not names or len(rows) < 2:
        raise SimulationError(f"{path.name} holds no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    # ngspice can print one time point twice at a breakpoint; keep the later row
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise SimulationError(f"{path.name}: time goes backwards at row {int(np.argmax(step < 0)) + 2}")
    table = table[np.concatenate((step > 0, [True]))]
    columns = {name: table[:, index] for index, name in enumerate(names)}
    if tstop is not None:
        end = columns[names[0]][-1]
        if end < tstop * (1 - 1e-6):
            raise SimulationError(f"{path.name} ends at {end:.4g} s, before {tstop:.4g} s")
    return columns


def figure(name, value):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    """Print a line that signoff keeps in the log but does not read as a figure."""
    if "=" in text:
        raise ValueError("a note must not hold '=', which signoff reads as a figure")
    print(f"# {text}", flush=True)
