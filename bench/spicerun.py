"""ngspice runs for the command benches, at the corner that signoff sets."""

import fcntl
import hashlib
import json
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import tempfile
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
# a batch run's CPU limit in seconds; the longest batch runs take a few hundred CPU s
CPU_LIMIT = 3600


class SimulationError(RuntimeError):
    pass


# run slots

# Every ngspice, Icarus and flow run of the machine's benches takes one slot of as many as it has
# cores, since runs beyond the cores cost each other about a fifth more CPU. Runs of first priority
# ask for a free slot ten times as often as queued runs. An urgent run, the default of a bench at
# normal priority such as a step check run by itself, never waits: it takes a free slot where there
# is one and otherwise runs beside the slots, and a run that it waits for in the shared store turns
# urgent too.
SLOT_FOLDER = pathlib.Path(tempfile.gettempdir()) / f"athryn_slots_{os.getuid()}"
URGENT, FIRST, QUEUED = "urgent", "first", "queued"


def slot_count():
    text = os.environ.get("ATHRYN_SLOTS")
    if text is None:
        return len(os.sched_getaffinity(0))
    if not text.isdigit() or int(text) < 1:
        raise SimulationError(f"ATHRYN_SLOTS must be a whole number of at least 1, not {text!r}")
    return int(text)


def own_priority():
    """ATHRYN_PRIORITY where it is set, otherwise urgent at normal priority and queued under nice."""
    named = os.environ.get("ATHRYN_PRIORITY")
    if named is None:
        return URGENT if os.nice(0) <= 0 else QUEUED
    if named not in (URGENT, FIRST, QUEUED):
        raise SimulationError(f"ATHRYN_PRIORITY must be {URGENT}, {FIRST} or {QUEUED}, not {named!r}")
    return named


def unlocked(handle):
    """Release and close a locked file where there is one; returns None for the holder to keep."""
    if handle is not None:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
    return None


class Slot:
    """One of the machine's run slots, held from acquire to release; an urgent run that finds none
    free holds none. wanted, where given, makes the run urgent once it returns true."""

    def __init__(self, folder=None, priority=None, wanted=None):
        self.folder = pathlib.Path(folder or os.environ.get("ATHRYN_SLOT_FOLDER") or SLOT_FOLDER)
        self.priority = priority or own_priority()
        if self.priority not in (URGENT, FIRST, QUEUED):
            raise ValueError(f"unknown slot priority {self.priority!r}")
        self.wanted = wanted
        self.handle = None
        self.number = None

    def acquire(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        count = slot_count()
        interval = 0.05 if self.priority == FIRST else 0.5
        while True:
            for number in range(count):
                handle = open(self.folder / f"slot_{number}", "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.handle, self.number = handle, number
                return self
            if self.priority == URGENT or (self.wanted is not None and self.wanted()):
                return self
            time.sleep(interval)

    def release(self):
        self.handle = unlocked(self.handle)

    def __enter__(self):
        return self.acquire()

    def __exit__(self, *exception):
        self.release()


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


def run(corner, name, body, includes=(), vectors=(), tstop=None, cpu_limit=CPU_LIMIT, commands=(), priority=None):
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
    with SharedRun(corner, name, text, cpu_limit) as store:
        if store.found:
            return store.replay(data, log, vectors, tstop)
        try:
            values = batch_run(path, folder, name, log, cpu_limit, store.wanted, priority)
        except SimulationError as error:
            store.save_error(error)
            raise
        store.save(values, data if vectors else None, log)
    if vectors:
        values.update(read_wrdata(data, tstop))
    return values


def batch_run(path, folder, name, log, cpu_limit, wanted=None, priority=None):
    started = time.time()
    # the run's own CPU from wait4, since runs side by side share RUSAGE_CHILDREN
    with Slot(priority=priority, wanted=wanted), open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        # set from here rather than in a preexec_fn, which is unsafe in the benches' worker threads
        try:
            resource.prlimit(process.pid, resource.RLIMIT_CPU, (int(cpu_limit), int(cpu_limit) + 5))
        except ProcessLookupError:
            pass
        cpu = reap(process)
    output = log.read_text()
    check_output(name, log, output, process.returncode, cpu, cpu_limit)
    return {"cpu_s": cpu, "wall_s": time.time() - started, "log": output}


def check_output(name, log, output, returncode, cpu, cpu_limit):
    if returncode == -signal.SIGXCPU or cpu >= cpu_limit:
        raise SimulationError(f"{name}: ngspice used its {cpu_limit} s of CPU without finishing")
    if returncode != 0 or "athryn_run_complete" not in output:
        raise SimulationError(f"{name}: ngspice stopped early (exit {returncode}); see {log}")
    for pattern in (r"^Error", r"\berror:", r"doAnalyses: TRAN:  Timestep too small", r"aborted"):
        match = re.search(pattern, output, re.MULTILINE | re.IGNORECASE)
        if match:
            line = output[match.start():output.find("\n", match.start())]
            raise SimulationError(f"{name}: ngspice reported '{line.strip()}'; see {log}")


# shared runs

# The loop, spur and model benches measure many of the same blocks with the same decks at a corner.
# A batch run is keyed by its deck, with the run folder's path taken out, and by the contents of every
# file that the deck names, and the first bench to ask runs it while the others wait for its result.
PATH_PATTERN = re.compile(r"(/[^\s\"'(),=]+)")
SPICE_SUFFIXES = (".sp", ".spice", ".pm", ".lib", ".inc")


def without_comments(text):
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def run_key(corner, name, text, cpu_limit):
    """The key of a batch deck: its text less comments, the run folder and the run's name, and what
    each file that it names holds (SPICE files less their comments, such as the bench's name atop its
    cells)."""
    digest = hashlib.sha256()
    own = without_comments(text).replace(str(corner.folder / name), "<run>")
    digest.update(own.replace(str(corner.folder), "<folder>").encode())
    digest.update(f"cpu limit {cpu_limit}".encode())
    seen = {corner.folder / f"{name}.data"}
    pending = PATH_PATTERN.findall(text)
    while pending:
        path = pathlib.Path(pending.pop(0))
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        content = path.read_bytes()
        if path.suffix in SPICE_SUFFIXES:
            text_read = without_comments(content.decode(errors="replace"))
            content = text_read.replace(str(corner.folder), "<folder>").encode()
            # netlists can include further files
            pending += PATH_PATTERN.findall(text_read)
        digest.update(str(path).replace(str(corner.folder), "<folder>").encode() + b"\0" + content)
    return digest.hexdigest()


def store_folder(corner):
    """build/signoff/NAME/shared_runs beside spec/, or None where the run folder is not signoff's."""
    folder = corner.folder
    if len(folder.parents) < 3 or folder.parents[1].name != "spec":
        return None
    return folder.parents[2] / "shared_runs"


class SharedRun:
    """One key's entry in the store, locked while it is read or run."""

    def __init__(self, corner, name, text, cpu_limit):
        self.name = name
        self.bench = corner.folder.parent.name
        folder = store_folder(corner)
        self.base = None if folder is None else folder / run_key(corner, name, text, cpu_limit)
        self.handle = None

    @property
    def found(self):
        return self.base is not None and (self.base.with_suffix(".json").exists()
                                          or self.base.with_suffix(".error").exists())

    def __enter__(self):
        if self.base is not None:
            self.base.parent.mkdir(parents=True, exist_ok=True)
            self.handle = open(self.base.with_suffix(".lock"), "a")
            try:
                fcntl.flock(self.handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                # another bench holds the key: an urgent bench marks it wanted, then waits
                if own_priority() == URGENT:
                    self.base.with_suffix(".wanted").touch()
                fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self

    def wanted(self):
        return self.base is not None and self.base.with_suffix(".wanted").exists()

    def __exit__(self, *exception):
        self.handle = unlocked(self.handle)

    def save(self, values, data, log):
        if self.base is None:
            return
        if data is not None:
            shutil.copyfile(data, self.base.with_suffix(".data"))
        shutil.copyfile(log, self.base.with_suffix(".log"))
        record = {"bench": self.bench, "name": self.name, "cpu_s": values["cpu_s"], "wall_s": values["wall_s"]}
        written = self.base.with_suffix(".part")
        written.write_text(json.dumps(record))
        written.rename(self.base.with_suffix(".json"))

    def save_error(self, error):
        if self.base is not None:
            self.base.with_suffix(".error").write_text(json.dumps({"bench": self.bench, "error": str(error)}))

    def replay(self, data, log, vectors, tstop):
        """The stored run's outcome, as if this bench had run the deck: its log and data in the run folder."""
        failed = self.base.with_suffix(".error")
        if failed.exists():
            record = json.loads(failed.read_text())
            note(f"{self.name}: failed in the {record['bench']} bench's run of the same deck")
            raise SimulationError(record["error"])
        record = json.loads(self.base.with_suffix(".json").read_text())
        shutil.copyfile(self.base.with_suffix(".log"), log)
        if vectors:
            shutil.copyfile(self.base.with_suffix(".data"), data)
        note(f"{self.name}: taken from the {record['bench']} bench's run of the same deck, "
             f"{record['cpu_s']:.0f} CPU s there")
        values = {"cpu_s": 0.0, "wall_s": 0.0, "log": log.read_text(), "shared_from": record["bench"]}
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
