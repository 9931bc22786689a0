"""Transistor runs of the loop bench at the trim's preset, and their comparison with the model."""

import concurrent.futures
import math
import os
import re
import subprocess

import numpy as np

from bench import divider, measure, ring, spicerun
from bench.spicerun import figure, note
from model import loop as model_loop

T_REF = 1 / 400e6
LOAD = 10e-15
BANDS = 32
MODES = {14: 0, 16: 1, 18: 2}

# phase steps
STEP = 625e-12
LEAD = 300e-12
WARM = 3
TEN = 10
# cycles after enable before the reference is placed again, at fb's mean period over its last
# RELOCK_INTERVALS periods
MEASURED = 4
RELOCK_INTERVALS = 2
HELD_CYCLES = 32
TOLERANCE = 2e-12
# static offset: the integral path's tail decays over 35 to 60 cycles, so a tail that still moves
# gives its offset as the end value of a fitted decay. The decay quickens as the loop nears lock (49
# to 35 cycles at tt_25c), which puts a fit far from the end too low, so the fit must end within
# FIT_REACH of the last error.
OFFSET_TOLERANCE = 0.25e-12
FIT_RESIDUAL = 0.05e-12
FIT_REACH = 1.5e-12
FIT_LONGEST = 20
FIT_SKIP = 4
FIT_SPAN = 1.5

# start: the supply ramps, then pfd_en stays low while the pumps' internal nodes settle after the
# uic start; one reference pulse in that interval times the reference path through its 1 kOhm
RAMP = 1e-9
PFD_OFF = 20e-9
PROBE = 8e-9
EDGE = 10e-12
FB_LOW = 0.3
NEVER = 1e6

# the settling deck starts from its computed operating point, so pfd_en waits only for the probe
# pulse that times the reference path and for three fb edges to place the reference on
START_PROBE = 2e-9
START_OFF = 12e-9

# maximum step and integration method, each tried where the one before stalls with a timestep too small;
# the quiet part of each cycle runs at the maximum step, so gear at 10 ps takes fewer steps than at 5 ps;
# trap at 5 ps stalls on a reference edge at ff_m40c, where gear at 5 ps runs on; the ten-cycle run stays
# at 2 ps, because 5 ps slows the transistor ring by 0.075% (make step-check)
STEPS = ((10e-12, "gear"), (5e-12, "gear"), (5e-12, "trap"), (3e-12, "trap"))
# the step and method that carried the settling deck in CI where the ones before them stalled; none
# since vmon's latches start resolved (resolved_monitor)
STEPS_CARRIED = {}
TEN_STEPS = ((2e-12, "trap"),)
CHARGE_TOLERANCE = 1e-17
FIRST_CHUNK = 96
CHUNK = 16
# a run that has not settled and held by 810 ns fails. From the computed start the model's own step
# response settles and holds by cycles 240, 256 and 272 at ff_m40c, tt_25c and ss_125c, since its tail
# decays over 41 to 57 cycles. The bound leaves 48 cycles beyond the slowest of them and keeps CI inside
# its 120 minutes where the loop does not settle
MAX_CYCLES = 320
CPU_SPAN = 20e-9

UPPER_LEVELS = ["ring_stage.sp", "ring.sp", "div789.sp", "athryn.sp"]
DUMMY = "dummy"

# tables of the behavioural ring, sampled finely enough that linear pieces follow the model's cubics
TABLE_STEP = 2e-3
FAR = 1.0

WORKERS = 3
RING_PERIODS = 6

# the settling runs are the longest single runs of CI and never wait for a slot, while the ten-cycle
# and spur lock runs take the next free slot before the niced benches' runs and yield their cores to
# the settling runs where runs outnumber the cores
SHORTER_RUN = 4

# the operating point of the bias and both pumps at ff_m40c needs vntol raised to 10 uV. The held
# operating point of the whole core there converged at 100 uV before the sink trim loops, and with
# them at 30 uV but not at 10 or 100 uV, and also with gmin stepping at 100 uV, so it is tried at each
# in turn.
OPTIONS = ".option gminsteps=0 vntol=1e-5"
HELD_OPTIONS = (OPTIONS, ".option gminsteps=0 vntol=3e-5", ".option gminsteps=0 vntol=1e-4", ".option vntol=1e-4")
# the held operating point's option set that carried it in CI where the ones before it failed, each
# failure costing minutes of CPU; operating_point starts there at that corner
HELD_CARRIED = {"ff_m40c": ".option gminsteps=0 vntol=1e-4"}


def bits(prefix, value, width=5):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def wire(net):
    return f"Cw_{net} {net} 0 {{0.15f*wire_scale*cfactor}}"


def static_controls(settings, ramp=None):
    """Every static line from a source through 1 kOhm, ramped with the supply when asked."""
    lines = []
    for name, level in settings.items():
        value = "{vdd}" if level else "0"
        if ramp and level:
            value = f"pwl(0 0 {ramp:.3e} {{vdd}})"
        lines += [f"V{name} {name}_source 0 {value}", f"R{name} {name}_source {name} 1k"]
    return "\n".join(lines)


# sources that the runs move once they are stopped at the end of the PFD-off interval

def pulse_points(edges, vdd, until):
    """PWL points of a clock whose rising edges fall at the given times, each high for half a period."""
    points = [(0.0, 0.0)]
    for edge in edges:
        fall = edge + T_REF / 2
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    if points[-1][0] >= until:
        raise measure.MeasurementError("a reference edge falls after the end of the run")
    points.append((until, 0.0))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise measure.MeasurementError("the reference edges are not in order or lie closer than their ramps")
    return points


def enable_points(at, vdd, until):
    if at is None:
        return [(0.0, 0.0), (until, 0.0)]
    return [(0.0, 0.0), (at, 0.0), (at + 2 * EDGE, vdd), (until, vdd)]


def pwl_text(points):
    return " ".join(f"{t:.9e} {v:.6g}" for t, v in points)


def stepped_sources(vdd, until, probe=PROBE):
    """Reference and pfd_en as the runs start: the reference low but for its probe pulse, pfd_en low.

    ngspice sets no breakpoints for a PWL or PULSE source altered in a stopped run, and the
    5 ps runs then stalled at a reference edge with 10 ps ramps. So the reference is a smooth
    wave like fb's, whose start, period and step the run sets by altering DC sources, and
    which stays low until its gate opens at the lowest point of a cycle. Times are in ns.
    """
    pulse = pwl_text(pulse_points([probe], vdd, until))
    enable = pwl_text(enable_points(None, vdd, until))
    phase = "(time*1e9 - v(ref_start))/v(ref_period) + v(ref_lead)*u(time*1e9 - v(ref_step))"
    return f"""Vref_start ref_start 0 0
Vref_period ref_period 0 {T_REF * 1e9:.6f}
Vref_lead ref_lead 0 0
Vref_step ref_step 0 {NEVER:g}
Vref_gate ref_gate 0 {NEVER:g}
Bref ref_wave 0 v = {{vdd}}/2*(1 + tanh(40*sin(6.283185307*({phase}))))*u(time*1e9 - v(ref_gate))
Vref_probe ref_source ref_wave pwl({pulse})
Rref ref_source ref 1k
Ven_source pfd_en_source 0 pwl({enable})
Ren pfd_en_source pfd_en 1k"""


def reference_settings(first, period, lead=0.0, step_at=None):
    """DC values of the reference's sources, in ns: rising source edges at first + k period, lead
    seconds earlier from step_at on, the gate open a quarter period before the first edge."""
    return {"vref_start": first * 1e9, "vref_period": period * 1e9, "vref_lead": lead / period,
            "vref_step": NEVER if step_at is None else step_at * 1e9, "vref_gate": (first - period / 4) * 1e9}


def probe_lag(time_s, reference, vdd, probe=PROBE):
    """Delay of the reference node's first rising edge after the probe edge of its source."""
    edges = measure.clean_rises(time_s, reference, vdd / 2, FB_LOW * vdd)
    if len(edges) != 1:
        raise measure.MeasurementError(f"the reference shows {len(edges)} edges before enable, not its one probe")
    lag = float(edges[0] - probe)
    if not 0 <= lag < T_REF / 4:
        raise measure.MeasurementError(f"the reference path delays its probe edge by {lag * 1e12:.1f} ps")
    return lag


def align(fb_edges, fb_period, earliest, offsets, spacing, lag, period=T_REF):
    """Enable time, reference node edges and the source edges that give them.

    fb runs on from its last measured edge at fb_period. The first reference edge sits at
    offsets[0] from the first fb edge that leaves at least half a period between earliest and
    enable, and enable half a period before that reference edge. Edge k follows at k spacings
    from that fb edge plus offsets[k]. The source leads each node edge by the path's lag.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.ndim != 1 or len(fb_edges) < 2 or not np.all(np.isfinite(fb_edges)):
        raise measure.MeasurementError(f"{np.size(fb_edges)} fb edges are too few to align the reference")
    if np.any(np.diff(fb_edges) <= 0):
        raise measure.MeasurementError("the fb edges do not rise in time")
    for value, name in ((fb_period, "fb period"), (spacing, "reference spacing"), (period, "period")):
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasurementError(f"the {name} {value!r} is not a positive time")
    if not math.isfinite(lag) or not math.isfinite(earliest):
        raise measure.MeasurementError("the lag or the earliest enable is not finite")
    if len(offsets) < 1 or not all(math.isfinite(value) for value in offsets):
        raise measure.MeasurementError("the reference needs finite offsets")
    last = fb_edges[-1]
    count = max(math.ceil((earliest + period / 2 - offsets[0] - last) / fb_period), 1)
    first = last + count * fb_period
    nodes = np.array([first + k * spacing + offset for k, offset in enumerate(offsets)])
    enable = float(nodes[0] - period / 2)
    return {"enable": enable, "fb": float(first), "nodes": nodes, "sources": nodes - lag}


# ring and loop values from the block tables

def band_tables(blocks, band):
    """Frequency against vint (vprop at the ring's vcm) and the frequency change against vprop,
    sampled over the pumps' compliance, as the plant reads them."""
    curve = blocks.ring.band(band)
    vcm = blocks.ring.vcm
    pumps = blocks.pumps
    vint = np.arange(pumps["int"].low, pumps["int"].high + TABLE_STEP / 2, TABLE_STEP)
    vprop = np.arange(pumps["prop"].low, pumps["prop"].high + TABLE_STEP / 2, TABLE_STEP)
    centre = curve.frequency(vcm, vcm)
    return {"vint": vint, "f_int": np.array([curve.frequency(v, vcm) for v in vint]),
            "vprop": vprop, "f_prop": np.array([curve.frequency(vcm, v) - centre for v in vprop])}


def varactor_charges(blocks, band, starts, vdd):
    """Charge that the varactors take on vint and vprop, against each node's voltage, zero at its start.

    The capacitance is the plant's, flat beyond the measured points. A voltage-dependent
    capacitor in ngspice starts a uic run with no charge, which pulled vint 6 mV and vprop
    55 mV down in the first step at tt_25c, so the charge is given relative to the start.
    """
    varactor = blocks.ring.varactor_of(band)
    tables = {}
    for node, load in (("vint", varactor.cint), ("vprop", varactor.cprop)):
        inner = list(getattr(load, "x", [])) or [vdd / 2]
        grid = np.arange(inner[0], inner[-1] + TABLE_STEP / 2, TABLE_STEP) if len(inner) > 1 else np.array(inner)
        voltages = np.concatenate(([-FAR], grid, [vdd + FAR]))
        capacitance = np.array([load(v) for v in voltages])
        charge = np.concatenate(([0.0], np.cumsum(np.diff(voltages) * (capacitance[1:] + capacitance[:-1]) / 2)))
        tables[node] = (voltages, charge - np.interp(starts[node], voltages, charge))
    return tables


def pwl_function(node, voltages, values):
    pairs = ", ".join(f"{v:.5f}, {y:.7e}" for v, y in zip(voltages, values))
    return f"pwl(v({node}), {pairs})"


def model_step(blocks, preset, step, cycles, vint, vprop):
    """Phase errors and vint of the model after a phase step, from the given node voltages."""
    try:
        return model_loop.step_errors(blocks, preset["mode"], preset["band"], preset["icode"], preset["pcode"],
                                      step=step, cycles=cycles, vint=vint, vprop=vprop)
    except model_loop.LoopError as error:
        raise measure.MeasurementError(f"model: {error}") from None


def model_in_lock(blocks, preset, first_error, vprop):
    """Model errors over the ten cycles after a step of first_error, started in the model's own lock.

    The transistor run holds lock at the ring's own fb period with whatever vint its uic start
    left (1.4 mV above the preset at tt_25c). The model at that vint runs off its reference
    by about 1.5 ps a cycle, so it starts at the trim's locked vint, with the run's vprop.
    """
    errors, _ = model_step(blocks, preset, first_error, TEN + 1, preset["vint"], vprop)
    return errors


# operating point

def filter_controls(preset):
    controls = {}
    controls.update(bits("icode", preset["icode"]))
    controls.update(bits("pcode", preset["pcode"]))
    controls.update({"hold0": 0, "hold1": 0, "cal_up_i": 0, "cal_dn_i": 0, "cal_up_p": 0, "cal_dn_p": 0})
    return controls


def core_blocks(clock):
    """Pumps, bias, filter and monitor as the top connects them, with the monitor on clock."""
    codes_i = " ".join(f"icode{i}" for i in range(5))
    codes_p = " ".join(f"pcode{i}" for i in range(5))
    return "\n".join([
        f"Xpump_int up_int upb_int dn_int dnb_int cal_up_i cal_dn_i {codes_i} iref_i vint vdd_ip 0 cpump_int",
        f"Xpump_prop up upb dn dnb cal_up_p cal_dn_p {codes_p} iref_p vprop vdd_ip 0 cpump",
        "Xbias vdd_ip iref_i iref_p vdd_ip 0 bias",
        "Xlpf vint vprop hold0 hold1 vlo vhi vdd_ip 0 lpf",
        f"Xvmon {clock} vint vlo vhi low high vdd_ip 0 vmon",
    ])


def held_order(corner):
    """HELD_OPTIONS in the order tried at this corner: the one that carried it first, where one did."""
    first = HELD_CARRIED.get(corner.name)
    if first is None:
        return HELD_OPTIONS
    return (first,) + tuple(options for options in HELD_OPTIONS if options != first)


def resolved_monitor(voltages, vdd):
    """vmon's set-reset latches with both flags low, as in lock, in place of the operating point's.

    The operating point leaves each latch at its metastable point (q and qb at 0.336 V at ff_m40c,
    nodesets or not), and the latches then resolve within the first 35 ps of every run that starts
    there, which stalled the settling run at ff_m40c with gear at 5 ps."""
    resolved = dict(voltages)
    for flag in ("low", "high"):
        resolved.update({f"xvmon.q_{flag}": 0.0, f"xvmon.qb_{flag}": vdd, f"xvmon.q_stack_{flag}": vdd,
                         f"xvmon.qb_stack_{flag}": vdd})
    return resolved


def operating_point(corner, preset):
    """Node voltages of the PFD, pumps, bias, filter and monitor at rest, as .ic lines for the whole top.

    Sources hold vint and vprop at their presets here only, because .op ignores .ic. The
    transients then start from these voltages with uic and without the sources.
    """
    controls = filter_controls(preset)
    controls.update({"ref": 0, "fb": 0, "pfd_en": 0})
    body = f"""
Vsupply vdd_ip 0 {{vdd}}
{static_controls(controls)}
Xpfd ref fb pfd_en up upb dn dnb up_int upb_int dn_int dnb_int vdd_ip 0 pfd
{core_blocks("ref")}
Vhold_int vint 0 {preset['vint']:.6f}
Vhold_prop vprop 0 {preset['vprop']:.6f}
"""
    order = held_order(corner)
    for number, options in enumerate(order):
        try:
            result = spicerun.run(corner, "loop_operating_point", f"{body}{options}\n.op\n", commands=["print all"])
            break
        except spicerun.SimulationError:
            if number == len(order) - 1:
                raise
            note(f"held operating point: none with '{options}', tried again with '{order[number + 1]}'"
                 .replace("=", " "))
    blocks = ("xpfd.", "xpump_int.", "xpump_prop.", "xbias.", "xlpf.", "xvmon.")
    nets = ("up", "upb", "dn", "dnb", "up_int", "upb_int", "dn_int", "dnb_int", "iref_i", "iref_p", "vlo", "vhi")
    voltages = {}
    for line in result["log"].splitlines():
        match = re.fullmatch(r"\s*([\w.#]+) = ([-+0-9.eE]+)\s*", line)
        if match:
            voltages[match.group(1)] = float(match.group(2))
    voltages = resolved_monitor(voltages, corner.vdd)
    settings = [f"v(xdut.{node})={value:.6f}" for node, value in voltages.items()
                if node.startswith(blocks) or node in nets]
    if len(settings) < 50:
        raise spicerun.SimulationError(f"the operating point gave {len(settings)} node voltages, too few")
    offsets = {}
    for pump, out in (("int", "vint"), ("prop", "vprop")):
        node = f"xpump_{pump}.{DUMMY}"
        if node not in voltages or out not in voltages:
            raise spicerun.SimulationError(f"the operating point has no {node} or {out}")
        offsets[pump] = voltages[node] - voltages[out]
    return settings, offsets


# ngspice in pipe mode

class PipeRun:
    """One ngspice deck in pipe mode, run in chunks with stop and resume."""

    ERRORS = (r"^Error", r"\berror:", r"Timestep too small", r"aborted")

    def __init__(self, corner, name, body, includes=(), niceness=0, priority=None):
        self.folder = corner.folder
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.data = self.folder / f"{name}.data"
        self.log_path = self.folder / f"{name}.log"
        path = self.folder / f"{name}.sp"
        path.write_text(spicerun.deck(corner, name, body, includes))
        if self.data.exists():
            self.data.unlink()
        self.log = []
        self.started = False
        self.markers = 0
        self.cpu = math.nan
        self.slot = spicerun.Slot(priority=priority).acquire()
        try:
            self.process = subprocess.Popen(["ngspice", "-p", str(path)], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError:
            self.slot.release()
            raise
        if niceness:
            try:
                os.setpriority(os.PRIO_PROCESS, self.process.pid, os.getpriority(os.PRIO_PROCESS, 0) + niceness)
            except ProcessLookupError:
                pass
        for setting in ("set wr_singlescale", "set wr_vecnames", "set numdgt=12"):
            self.command(setting)

    def command(self, text):
        self.markers += 1
        marker = f"athryn_done_{self.markers}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise spicerun.SimulationError(f"{self.name}: ngspice ended during '{text}'; see {self.log_path}")
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.append(f"> {text}\n{output}")
        for pattern in self.ERRORS:
            match = re.search(pattern, output, re.MULTILINE | re.IGNORECASE)
            if match:
                self.close()
                found = output[match.start():output.find("\n", match.start())]
                raise spicerun.SimulationError(f"{self.name}: ngspice reported '{found.strip()}'; see {self.log_path}")
        return output

    def advance(self, until, vectors, read=True):
        """Run to until and return every vector from the start, when asked to read them."""
        self.command(f"stop when time > {until:.9e}")
        self.command("resume" if self.started else "run")
        self.started = True
        self.command("delete all")
        if not read:
            return None
        self.command(f"wrdata {self.data} " + " ".join(vectors))
        return spicerun.read_wrdata(self.data, until)

    def alter(self, source, function, values):
        """A new waveform for a source, from the stopped time on.

        ngspice refuses a vector of more than about a thousand values with a message and
        no error, so any message fails the run.
        """
        text = " ".join(f"{value:.9e}" for value in values)
        output = self.command(f"alter @{source.lower()}[{function}] = [ {text} ]")
        if re.search(r"alter:|warning|too many", output, re.IGNORECASE):
            self.close()
            raise spicerun.SimulationError(f"{self.name}: ngspice did not alter {source}: {output.strip()[-200:]}")

    def set_values(self, values):
        """New DC values of sources, from the stopped time on."""
        for source, value in values.items():
            output = self.command(f"alter @{source}[dc] = {value:.12g}")
            if re.search(r"alter:|warning|error", output, re.IGNORECASE):
                self.close()
                raise spicerun.SimulationError(f"{self.name}: ngspice did not alter {source}: {output.strip()[-200:]}")

    def close(self):
        """End ngspice and return the CPU seconds that it used."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            self.cpu = spicerun.reap(self.process, 60)
        self.slot.release()
        self.log_path.write_text("".join(self.log))
        return self.cpu


def settling_steps(corner):
    """STEPS in the order tried at this corner: the step and method that carried it first, where they did."""
    first = STEPS_CARRIED.get(corner.name)
    if first is None:
        return STEPS
    return (first,) + tuple(step for step in STEPS if step != first)


def with_steps(label, attempt, steps=STEPS):
    """attempt(step, method) at each maximum step and method in turn, moving on only where ngspice stalls."""
    failures = []
    for index, (step, method) in enumerate(steps):
        try:
            result = attempt(step, method)
        except spicerun.SimulationError as error:
            failures.append(f"{step * 1e12:.0f} ps {method}: {error}")
            if "Timestep too small" in str(error) and index < len(steps) - 1:
                following, then = steps[index + 1]
                note(f"{label}: timestep too small with a {step * 1e12:.0f} ps maximum step and {method}, started "
                     f"again at {following * 1e12:.0f} ps with {then}")
                continue
            raise spicerun.SimulationError(f"{label}: " + "; ".join(failures)) from None
        result["step"] = step
        result["method"] = method
        return result
    raise spicerun.SimulationError(f"{label} failed at every maximum step: " + "; ".join(failures))


def run_options(step, method="trap", options=OPTIONS):
    return f"{options}\n.option method={method} chgtol={CHARGE_TOLERANCE:.0e}\n.tran {step:.3e}"


# ten cycles on transistors

def transistor_deck(corner, preset, tstop, step):
    """The whole analog top on transistors, with its bench sources and loads.

    No operating point converges with the TSPC dividers' dynamic nodes, so the run starts
    with uic and the supply ramped over RAMP, vint and vprop at their presets and the PFD,
    pumps, bias, filter and monitor at their own held operating point. ngspice cannot set the
    devices' internal nodes, so pfd_en stays low until the pumps have settled.
    """
    controls = {}
    controls.update(bits("band", preset["band"]))
    controls.update(bits("icode", preset["icode"]))
    controls.update(bits("pcode", preset["pcode"]))
    controls.update({"mode0": preset["mode"] & 1, "mode1": preset["mode"] >> 1, "hold0": 0, "hold1": 0,
                     "cal_up_i": 0, "cal_dn_i": 0, "cal_up_p": 0, "cal_dn_p": 0})
    ports = " ".join(["ref", "out", "fb"] + [f"band{i}" for i in range(5)]
                     + [f"icode{i}" for i in range(5)] + [f"pcode{i}" for i in range(5)]
                     + ["mode0", "mode1", "hold0", "hold1", "pfd_en", "cal_up_i", "cal_dn_i",
                        "cal_up_p", "cal_dn_p", "vint_low", "vint_high", "vdd_ip", "0"])
    return f"""
Vsupply vdd_ip 0 pwl(0 0 {RAMP:.3e} {{vdd}})
Vbench vdd_bench 0 {{vdd}}
{stepped_sources(corner.vdd, tstop)}
{static_controls(controls, RAMP)}
Xdut {ports} athryn
Cload out 0 {LOAD:.3e}
Xfb_load 0 vdd_bench fb fb_n INVx2_ASAP7_75t_L
Xlow_load 0 vdd_bench vint_low low_n INVx2_ASAP7_75t_L
Xhigh_load 0 vdd_bench vint_high high_n INVx2_ASAP7_75t_L
{wire("pfd_en")}
.ic v(xdut.vint)={preset['vint']:.6f} v(xdut.vprop)={preset['vprop']:.6f}
{chr(10).join(".ic " + setting for setting in preset["rest"])}
{run_options(step)} {tstop:.6e} uic
"""


DUMMY_VECTORS = [f"v(xdut.xpump_int.{DUMMY})", f"v(xdut.xpump_prop.{DUMMY})"]
TEN_VECTORS = ["v(ref)", "v(fb)", "v(xdut.ring_out)", "v(xdut.vint)", "v(xdut.vprop)", "i(vsupply)"] + DUMMY_VECTORS


def dummy_offsets(data, at, prefix="xdut."):
    """Dummy less output of both pumps at one time, in volts."""
    def value(name):
        return float(np.interp(at, data["time"], data[name]))
    return (value(f"v({prefix}xpump_int.{DUMMY})") - value(f"v({prefix}vint)"),
            value(f"v({prefix}xpump_prop.{DUMMY})") - value(f"v({prefix}vprop)"))


def nearest(edges, targets):
    """For each target time, the nearest edge."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise measure.MeasurementError(f"{len(edges)} edges are too few to pair")
    after = np.clip(np.searchsorted(edges, targets), 1, len(edges) - 1)
    late, early = edges[after], edges[after - 1]
    return np.where(np.abs(early - targets) <= np.abs(late - targets), early, late)


def correction(errors, vint_start, vint_end, current, capacitance, model_after):
    """Both paths' corrections over the ten cycles after a step, against what they should be.

    errors holds the phase error (fb less ref) at the stepped edge and at the ten after it.
    The integral path must move vint within a factor of 2 of the charge that the first ten
    errors predict, and the proportional path must leave the last error within a factor of
    2 of the model's.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) != TEN + 1 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError(f"the correction needs {TEN + 1} finite phase errors")
    for value, name in ((vint_start, "vint_start"), (vint_end, "vint_end"), (current, "current"),
                        (capacitance, "capacitance"), (model_after, "model_after")):
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{name} is not finite")
    if current <= 0 or capacitance <= 0:
        raise measure.MeasurementError("the pump current and the capacitance must be positive")
    predicted = current * float(np.sum(errors[:TEN])) / capacitance
    if predicted == 0 or model_after == 0:
        raise measure.MeasurementError("the predicted vint change or the model's error is zero")
    change = vint_end - vint_start
    integral = change / predicted
    proportional = errors[TEN] / model_after
    right = 0.5 <= integral <= 2 and 0.5 <= proportional <= 2
    return {"change": change, "predicted": predicted, "integral_ratio": integral, "after": float(errors[TEN]),
            "model_after": model_after, "proportional_ratio": proportional, "sign": 1 if right else -1}


def window_mean(time_s, values, centres, span):
    """Mean of values over span about each centre.

    The ring couples a ripple of about 0.6 mV peak to peak onto vint at tt_25c, which a
    single sample aliases into the integral check; a span of whole ring periods removes it.
    """
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    means = []
    for centre in np.atleast_1d(centres):
        start, stop = centre - span / 2, centre + span / 2
        if not (time_s[0] <= start and stop <= time_s[-1]) or span <= 0:
            raise measure.MeasurementError("an averaging window lies outside the record")
        grid = np.linspace(start, stop, 201)
        means.append(float(np.trapezoid(np.interp(grid, time_s, values), grid) / span))
    return np.array(means)


def ring_period(time_s, ring_out, level, start, stop, division):
    """fb period that the ring gives over whole cycles between start and stop."""
    inside = (time_s >= start) & (time_s <= stop)
    frequency = measure.frequency(time_s[inside], ring_out[inside], level, minimum_cycles=20)
    return division / frequency, frequency


def relock(ref_edges, fb_edges, count, last_source, period=T_REF):
    """Period and next source edge that keep the reference in lock with fb after count reference edges.

    The reference's remaining edges follow its last edge at fb's own period, the mean of its
    last RELOCK_INTERVALS periods, so the error holds at its last value. drift is the error's
    mean change a cycle over the count edges.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    for edges, name in ((ref_edges, "reference"), (fb_edges, "fb")):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasurementError(f"the {name} edges are not finite times in order")
    if count < RELOCK_INTERVALS + 1 or len(ref_edges) < count:
        raise measure.MeasurementError(f"{len(ref_edges)} reference edges after enable are too few to relock, "
                                       f"which takes {max(count, RELOCK_INTERVALS + 1)}")
    if not math.isfinite(last_source):
        raise measure.MeasurementError("the last source edge is not a finite time")
    measured = ref_edges[:count]
    paired = nearest(fb_edges, measured)
    errors = paired - measured
    if np.any(np.abs(errors) > period / 4) or len(np.unique(paired)) < count:
        raise measure.MeasurementError("fb is not near lock with the reference after enable: errors "
                                       + " ".join(f"{e * 1e12:.1f}" for e in errors) + " ps")
    fb_period = float(paired[-1] - paired[-1 - RELOCK_INTERVALS]) / RELOCK_INTERVALS
    drift = float(np.polyfit(np.arange(count), errors, 1)[0])
    return {"period": fb_period, "error": float(errors[-1]), "drift": drift, "errors": errors,
            "first": last_source + fb_period}


def ten_cycle_run(corner, blocks, preset, step, tstop=None):
    """Reference cycles on transistors, started in lock, then a step of the reference LEAD early.

    The run stops before the end of the PFD-off interval, reads the fb edges and the ring's
    frequency, and places the reference edges on the coming fb edges at the ring's own fb
    period. Enabling the PFD moves fb's period by a few ps, so the run stops again at the
    lowest point of the reference after MEASURED cycles and places the reference's remaining
    edges at fb's period since enable, keeping the last error (relock). WARM cycles in lock
    follow before the step. Ring edges are counted in each of the ten fb periods after the
    step, and vint's change over those ten cycles is taken as it is.
    """
    n, level, vdd = preset["n"], corner.vcm, corner.vdd
    stop = PFD_OFF - T_REF
    end = tstop or PFD_OFF + (MEASURED + WARM + TEN + 2) * T_REF
    body = transistor_deck(corner, preset, end + T_REF, step)
    run = PipeRun(corner, f"loop_ten_cycles_{step * 1e12:.0f}ps", body, UPPER_LEVELS, niceness=SHORTER_RUN,
                  priority=spicerun.FIRST)
    try:
        early = run.advance(stop, TEN_VECTORS)
        time_s = early["time"]
        lag = probe_lag(time_s, early["v(ref)"], vdd)
        fb_period, frequency = ring_period(time_s, early["v(xdut.ring_out)"], level, stop - 8e-9, stop, n)
        fb_edges = measure.clean_rises(time_s, early["v(fb)"], level, FB_LOW * vdd)
        count = int((end - PFD_OFF) / T_REF) - 1
        placed = align(fb_edges[fb_edges > RAMP], fb_period, PFD_OFF, [0.0] * count, fb_period, lag)
        run.set_values(reference_settings(placed["sources"][0], fb_period))
        run.alter("ven_source", "pwl", [value for point in enable_points(placed["enable"], vdd, end + T_REF)
                                        for value in point])

        # relock at the lowest point of the reference, where the altered wave stays low
        last_source = placed["sources"][MEASURED - 1]
        middle = run.advance(last_source + 0.75 * fb_period, TEN_VECTORS)
        ref_edges = measure.clean_rises(middle["time"], middle["v(ref)"], level, FB_LOW * vdd)
        ref_edges = ref_edges[ref_edges > placed["enable"]]
        fb_edges = measure.clean_rises(middle["time"], middle["v(fb)"], level, FB_LOW * vdd)
        relocked = relock(ref_edges, fb_edges, MEASURED, last_source)
        first, period = relocked["first"], relocked["period"]
        settings = reference_settings(first, period, LEAD, first + (WARM - 0.25) * period)
        del settings["vref_gate"]
        run.set_values(settings)

        stepped = ref_edges[MEASURED - 1] + (WARM + 1) * period - LEAD
        tstop = stepped + (TEN + 0.6) * period if tstop is None else tstop
        data = run.advance(tstop, TEN_VECTORS)
    finally:
        cpu = run.close()
    return {"data": data, "placed": placed, "relocked": relocked, "lag": lag, "frequency": frequency,
            "fb_period": fb_period, "tstop": tstop, "cpu_s": cpu, "dummy_start": dummy_offsets(early, RAMP),
            "dummy_enable": dummy_offsets(data, placed["enable"])}


def lock_figures(corner, blocks, preset, ran):
    """Counts, both paths' corrections and power of the ten-cycle run."""
    data, placed, n = ran["data"], ran["placed"], preset["n"]
    level, low = corner.vcm, FB_LOW * corner.vdd
    time_s = data["time"]
    enable = placed["enable"]
    ref_edges = measure.clean_rises(time_s, data["v(ref)"], level, low)
    ref_edges = ref_edges[ref_edges > enable]
    at = MEASURED + WARM
    if len(ref_edges) < at + TEN + 1:
        raise measure.MeasurementError(f"the ten-cycle run gave {len(ref_edges)} reference edges, not {at + TEN + 1}")
    fb_edges = measure.clean_rises(time_s, data["v(fb)"], level, low)
    fb_paired = nearest(fb_edges, ref_edges)
    errors = fb_paired - ref_edges

    # ring edges in each fb period after the step
    ring_edges = measure.crossings(time_s, data["v(xdut.ring_out)"], level, "rise")
    window = fb_paired[at:at + TEN + 1]
    counts = measure.edges_per_period(ring_edges, window)

    # a quarter period holds N / 4 ring periods at lock
    sample = window_mean(time_s, data["v(xdut.vint)"], ref_edges - T_REF / 4, T_REF / 4)
    warm_steps = np.diff(sample[:at + 1])
    gains = model_loop.gains(blocks, preset["mode"], preset["band"], preset["icode"], preset["pcode"],
                             vint=preset["vint"])
    stepped = errors[at:at + TEN + 1]
    start_vint = float(window_mean(time_s, data["v(xdut.vint)"], ref_edges[at] - T_REF / 2, T_REF / 4)[0])
    start_vprop = float(window_mean(time_s, data["v(xdut.vprop)"], ref_edges[at] - T_REF / 2, T_REF / 4)[0])
    model_errors = model_in_lock(blocks, preset, float(stepped[0]), start_vprop)
    checked = correction(stepped, sample[at], sample[at + TEN], gains.current_int, gains.ci_total,
                         float(model_errors[TEN]))
    power = measure.supply_power(time_s, data["i(vsupply)"], corner.vdd, window[0], window[-1])
    return {"counts": counts, "count_error": measure.count_error(counts, n), "errors": errors,
            "stepped": stepped, "model_errors": model_errors, "warm_steps": warm_steps, "check": checked,
            "power": power, "start_vint": start_vint, "start_vprop": start_vprop}


# settling run

def settling_deck(corner, blocks, preset, tstop, step, method="trap", options=OPTIONS):
    """PFD, pumps, bias, filter and monitor on transistors; ring and dividers behavioural.

    The ring and dividers are one phase integrator in fb cycles that follows the band's
    tables against vint and vprop, with the varactors' tabled charge on both nodes.
    fb follows the ring's phase by the divider delay. The reference and fb reach the PFD
    through 1 kOhm, since inverter chains stalled ngspice at steps of 3 ps or more.

    The transient starts from a computed operating point: ngspice solves it with the phase,
    vint, vprop and the held operating point's nodes forced to their .ic values, then
    releases them, so the pumps' internal nodes start settled.
    """
    tables = band_tables(blocks, preset["band"])
    loads = varactor_charges(blocks, preset["band"], {"vint": preset["vint"], "vprop": preset["vprop"]}, corner.vdd)
    frequency = (f"({pwl_function('vint', tables['vint'], tables['f_int'])} + "
                 f"{pwl_function('vprop', tables['vprop'], tables['f_prop'])})")
    varactors = "\n".join(f"Cvaractor_{node} {node} 0 Q='{pwl_function(node, *loads[node])}'" for node in loads)
    nets = ["up", "upb", "dn", "dnb", "up_int", "upb_int", "dn_int", "dnb_int", "iref_i", "iref_p", "vint", "vprop",
            "vlo", "vhi", "fb", "ref"]
    rest = "\n".join(".ic " + setting.replace("v(xdut.", "v(", 1) for setting in preset["rest"])
    shift = blocks.divider.delay / T_REF
    return f"""
Vsupply vdd_ip 0 {{vdd}}
Vbench vdd_bench 0 {{vdd}}
{stepped_sources(corner.vdd, tstop, START_PROBE)}
{static_controls(filter_controls(preset))}
Xpfd ref fb pfd_en up upb dn dnb up_int upb_int dn_int dnb_int vdd_ip 0 pfd
{core_blocks("ref")}
{chr(10).join(wire(net) for net in nets)}
Xlow_load 0 vdd_bench low low_n INVx2_ASAP7_75t_L
Xhigh_load 0 vdd_bench high high_n INVx2_ASAP7_75t_L

* behavioural ring and dividers
Bphase 0 phase i = max({frequency}, 1e9)/{preset['n']}
Cphase phase 0 1
Bfb fb_source 0 v = {{vdd}}/2*(1 + tanh(40*sin(6.283185307*(v(phase)-{shift:.6f}))))
Rfb fb_source fb 1k
{varactors}
.ic v(phase)=-0.25 v(vint)={preset['vint']:.6f} v(vprop)={preset['vprop']:.6f}
{rest}
{run_options(step, method, options)} {tstop:.6e}
"""


SETTLING_VECTORS = ["v(ref)", "v(fb)", "v(vint)", "v(vprop)", f"v(xpump_int.{DUMMY})", f"v(xpump_prop.{DUMMY})"]


def settle_figures(errors, period=T_REF, held=HELD_CYCLES, tolerance=TOLERANCE, fitted=True):
    """Lock error, static offset and settling time of a phase error record.

    Fails when the record ends before the error has settled within tolerance of the median
    of its last `held` cycles and held there for `held` cycles. The offset is then the tail's
    end value (tail_end), which fails on a tail that still moves, or, unless fitted, that
    median, which fails while the last cycles slope by more than half the tolerance.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 * held:
        raise measure.MeasurementError(f"{np.size(errors)} phase errors, fewer than {2 * held}")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("a phase error is not finite")
    last = errors[-held:]
    final = float(np.median(last))
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    settled = int(outside[-1]) + 1 if len(outside) else 0
    if len(errors) - settled < held:
        raise measure.MeasurementError(f"the error has held within {tolerance * 1e12:.0f} ps for "
                                       f"{len(errors) - settled} cycles, fewer than {held}")
    slope = float(np.polyfit(np.arange(held), last, 1)[0])
    if fitted:
        end = tail_end(errors[settled:], held)
    else:
        if abs(slope) * held > tolerance / 2:
            raise measure.MeasurementError(f"the error still drifts by {slope * 1e12:.3f} ps a cycle after settling")
        end = {"offset": final, "fitted": False, "tau": math.nan, "residual": math.nan}
    return {"errors": errors, "lock_error": float(np.max(np.abs(last))), "offset": end["offset"],
            "settle": settled * period, "slope": slope, "held_median": final, "tail": end}


def tail_end(tail, held=HELD_CYCLES, tolerance=OFFSET_TOLERANCE):
    """End value of a settled error record: the median of the last `held` cycles where they hold within
    tolerance of it with less than half of it in slope, or else the end value of one exponential fitted
    to the whole tail.

    The fit begins at the tail's start, or FIT_SKIP cycles later at a time while the faster
    modes have not died out, and keeps at least `held` cycles. A fit is refused when its time
    constant exceeds FIT_SPAN times the cycles fitted, when it leaves more than FIT_RESIDUAL rms,
    or when its end value lies further than FIT_REACH from the last error. The first refusal is
    raised when no start gives a fit.
    """
    tail = np.asarray(tail, dtype=float)
    if tail.ndim != 1 or len(tail) < held or held < 3:
        raise measure.MeasurementError(f"a tail of {np.size(tail)} phase errors, fewer than {held}")
    if not np.all(np.isfinite(tail)):
        raise measure.MeasurementError("a phase error of the tail is not finite")
    last = tail[-held:]
    median = float(np.median(last))
    slope = float(np.polyfit(np.arange(held), last, 1)[0])
    if np.max(np.abs(last - median)) <= tolerance and abs(slope) * held <= tolerance / 2:
        return {"offset": median, "fitted": False, "tau": math.nan, "residual": math.nan}

    failure = None
    for begin in range(0, len(tail) - held + 1, FIT_SKIP):
        try:
            end = decay_fit(tail[begin:])
            end.update({"begin": begin, "cycles": len(tail) - begin})
            return end
        except measure.MeasurementError as error:
            failure = failure or error
    raise failure


def decay_fit(tail):
    """End value of one exponential decay fitted to the tail, refused where the tail does not follow one."""
    cycles = np.arange(len(tail), dtype=float)

    def fit(tau):
        basis = np.column_stack([np.ones_like(cycles), np.exp(-cycles / tau)])
        values, *_ = np.linalg.lstsq(basis, tail, rcond=None)
        return float(np.sqrt(np.mean((basis @ values - tail) ** 2))), values

    taus = np.geomspace(0.5, FIT_LONGEST * len(tail), 400)
    residuals = [fit(tau)[0] for tau in taus]
    best = int(np.argmin(residuals))
    low, high = taus[max(best - 1, 0)], taus[min(best + 1, len(taus) - 1)]
    for _ in range(60):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if fit(first)[0] < fit(second)[0]:
            high = second
        else:
            low = first
    tau = (low + high) / 2
    residual, (offset, amplitude) = fit(tau)
    if tau > FIT_SPAN * len(tail):
        raise measure.MeasurementError(f"the tail still moves: it fits a decay over {tau:.0f} cycles, against "
                                       f"{len(tail)} cycles fitted")
    if residual > FIT_RESIDUAL:
        raise measure.MeasurementError(f"the tail is no single decay: {residual * 1e12:.3f} ps rms from the fit")
    if abs(offset - tail[-1]) > FIT_REACH:
        raise measure.MeasurementError(f"the fitted end value lies {abs(offset - tail[-1]) * 1e12:.2f} ps from the "
                                       "last error")
    return {"offset": float(offset), "fitted": True, "tau": float(tau), "residual": residual,
            "amplitude": float(amplitude)}


def cycle_table(data, vdd, enable, period=T_REF, vint_name="v(vint)", vprop_name="v(vprop)", spread=0.01):
    """Phase error at each reference edge after enable, vint and vprop half a period after it, and
    both nodes at enable.

    Fails on a record that does not rise in time, ends before enable or holds a reference
    period more than spread (a share of the period) from the reference's.
    """
    time_s = np.asarray(data["time"], dtype=float)
    if time_s.ndim != 1 or len(time_s) < 2 or np.any(np.diff(time_s) <= 0):
        raise measure.MeasurementError("the record's time does not rise")
    if not time_s[0] <= enable < time_s[-1]:
        raise measure.MeasurementError("the record does not hold the enable edge")
    ref_edges = measure.clean_rises(time_s, data["v(ref)"], vdd / 2, FB_LOW * vdd)
    fb_edges = measure.clean_rises(time_s, data["v(fb)"], vdd / 2, FB_LOW * vdd)
    if len(fb_edges) < 2:
        raise measure.MeasurementError(f"the settling run gave {len(fb_edges)} fb edges")
    inside = ref_edges[(ref_edges > enable) & (ref_edges + period / 2 <= time_s[-1])]
    if len(inside) < 2:
        raise measure.MeasurementError("the settling run holds too few reference edges after enable")
    spacing = np.diff(inside)
    if np.any(np.abs(spacing - period) > spread * period):
        raise measure.MeasurementError(f"a reference period differs from the reference's by more than "
                                       f"{spread * 100:.0f}%")
    errors = nearest(fb_edges, inside) - inside
    if np.any(np.abs(errors) >= period / 2):
        raise measure.MeasurementError("an fb edge lies half a period or more from its reference edge")
    vint = np.interp(inside + period / 2, time_s, data[vint_name])
    vprop = np.interp(inside + period / 2, time_s, data[vprop_name])
    return {"time": inside, "errors": errors, "vint": vint, "vprop": vprop,
            "vint_start": float(np.interp(enable, time_s, data[vint_name])),
            "vprop_start": float(np.interp(enable, time_s, data[vprop_name]))}


def settling_alignment(data, vdd, offsets=(STEP, STEP)):
    """Enable and reference edges at offsets from the coming fb edges, STEP late unless asked."""
    time_s = data["time"]
    lag = probe_lag(time_s, data["v(ref)"], vdd, START_PROBE)
    fb_edges = measure.clean_rises(time_s, data["v(fb)"], vdd / 2, FB_LOW * vdd)
    fb_edges = fb_edges[fb_edges > START_PROBE / 2]
    if len(fb_edges) < 3:
        raise measure.MeasurementError(f"{len(fb_edges)} fb edges before enable, too few to align the reference")
    fb_period = float(np.mean(np.diff(fb_edges[-4:])))
    placed = align(fb_edges, fb_period, START_OFF, list(offsets), T_REF, lag)
    return placed, lag, fb_period


def computed_start(corner, label, deck, stop, vectors=SETTLING_VECTORS, niceness=0, priority=None):
    """The deck from deck(options) run to stop, with each of HELD_OPTIONS in turn until its operating
    point converges; returns the run, the record to stop, the options and the CPU of failed tries."""
    spent = 0.0
    for number, options in enumerate(HELD_OPTIONS):
        run = PipeRun(corner, label, deck(options), niceness=niceness, priority=priority)
        try:
            return run, run.advance(stop, vectors), options, spent
        except spicerun.SimulationError as error:
            spent += run.close()
            if "Timestep too small" in str(error) or number == len(HELD_OPTIONS) - 1:
                raise
            note(f"{label}: no start with '{options}' ({error}), tried again with '{HELD_OPTIONS[number + 1]}'"
                 .replace("=", " "))


def settling_run(corner, blocks, preset, step, cycles_limit=MAX_CYCLES, settle=True, method="trap"):
    """The behavioural settling run, stopped once the error has settled and held."""
    stop = START_OFF - T_REF
    tstop = START_OFF + (MAX_CYCLES + 4) * T_REF
    label = f"loop_settling_{step * 1e12:.0f}ps" + ("" if method == "trap" else f"_{method}")
    run, early, options, spent = computed_start(
        corner, label, lambda options: settling_deck(corner, blocks, preset, tstop, step, method, options), stop)
    vdd = corner.vdd
    failure = None
    try:
        placed, lag, fb_period = settling_alignment(early, vdd)
        run.alter("ven_source", "pwl", [value for point in enable_points(placed["enable"], vdd, tstop)
                                        for value in point])
        enable = placed["enable"]
        dummy = dummy_offsets(early, stop, prefix="")
        start_dummy = dummy_offsets(early, 0.0, prefix="")
        run.set_values(reference_settings(placed["sources"][0], T_REF))
        cycles = min(FIRST_CHUNK, cycles_limit)
        while True:
            data = run.advance(enable + (cycles + 0.75) * T_REF, SETTLING_VECTORS)
            table = cycle_table(data, vdd, enable)
            if not settle:
                settled = {}
                break
            try:
                settled = settle_figures(table["errors"])
                break
            except measure.MeasurementError as error:
                failure = error
            if cycles >= cycles_limit:
                raise measure.MeasurementError(f"after {cycles} cycles: {failure}")
            cycles = min(cycles + CHUNK, cycles_limit)
    finally:
        cpu = run.close() + spent
    settled.update(table)
    settled.update({"dummy": dummy, "dummy_start": start_dummy, "dummy_enable": dummy_offsets(data, enable, prefix=""),
                    "cycles": cycles, "cpu_s": cpu, "enable": enable, "lag": lag, "fb_period": fb_period,
                    "data": data, "options": options})
    return settled


def write_cycles(corner, table):
    lines = ["cycle,time_s,phase_error_s,vint_v,vprop_v"]
    for index, row in enumerate(zip(table["time"], table["errors"], table["vint"], table["vprop"])):
        lines.append(f"{index}," + ",".join(f"{value:.9g}" for value in row))
    (corner.folder / "lock_transient.csv").write_text("\n".join(lines) + "\n")


def agreement(errors, vints, vint_start, model_errors, model_vints):
    """Largest difference of the phase and of the vint response from the model's, each in percent of the
    model's peak, over the cycles that both records hold; both responses start from vint_start."""
    count = min(len(errors), len(model_errors))
    if count < 2:
        raise measure.MeasurementError("too few cycles to compare with the model")
    if len(vints) < count or len(model_vints) < count:
        raise measure.MeasurementError("a vint record is shorter than its phase record")
    model_errors = np.asarray(model_errors[:count], dtype=float)
    model_change = np.asarray(model_vints[:count], dtype=float) - vint_start
    change = np.asarray(vints[:count], dtype=float) - vint_start
    errors = np.asarray(errors[:count], dtype=float)
    if not all(np.all(np.isfinite(values)) for values in (model_errors, model_change, change, errors)):
        raise measure.MeasurementError("a response holds a value that is not finite")
    phase_peak, vint_peak = np.max(np.abs(model_errors)), np.max(np.abs(model_change))
    if phase_peak == 0 or vint_peak == 0:
        raise measure.MeasurementError("the model's response is flat")
    phase = 100 * np.max(np.abs(errors - model_errors)) / phase_peak
    vint = 100 * np.max(np.abs(change - model_change)) / vint_peak
    return float(phase), float(vint)


# divider counts on the transistor ring

def divider_counts(corner, jobs, max_step):
    """Dividers driven by the transistor ring in each band at its vint, in every mode."""
    results = []
    for band, vint, f_floor, where in jobs:
        for division, mode in MODES.items():
            result = divider.ring_count(corner, band, vint, mode, f_floor, RING_PERIODS,
                                        name=f"loop_divider_b{band:02d}_n{division}", max_step=max_step)
            results.append((band, division, where, result))
    return results


# report

def report_preset(blocks, preset):
    curve = blocks.ring.band(preset["band"])
    varactor = blocks.ring.varactor_of(preset["band"])
    vint, vprop = preset["vint"], preset["vprop"]
    note(f"trim's preset: N {preset['n']}, band {preset['band']}, icode {preset['icode']}, pcode {preset['pcode']}, "
         f"locked vint {vint:.4f} V, vprop {vprop:.4f} V; the band runs at {curve.frequency(vint, vprop) / 1e9:.4f} GHz "
         f"there with Kvi {curve.kvi(vint) / 1e9:.3f} and Kvp {curve.kvp(vprop) / 1e9:.3f} GHz/V, varactor load "
         f"{varactor.cint(vint) * 1e15:.0f} fF on vint and {varactor.cprop(vprop) * 1e15:.0f} fF on vprop")
    figure("band", preset["band"])
    figure("icode", preset["icode"])
    figure("pcode", preset["pcode"])


def report_dividers(results):
    for band, division, where, result in results:
        note(f"dividers on the ring, band {band} with vint at {where}, N {division}: ring at "
             f"{result['frequency'] / 1e9:.3f} GHz, count error {result['error']}")
        figure("count_error", result["error"])
    tops = [result["frequency"] for _, _, where, result in results if where == "vhi"]
    bottoms = [result["frequency"] for _, _, where, result in results if where == "vlo"]
    figure("divider_top_ghz", min(tops) / 1e9)
    figure("divider_bottom_ghz", max(bottoms) / 1e9)


def report_lock(ran, locked):
    check = locked["check"]
    cpu_span = ran["cpu_s"] * CPU_SPAN / ran["tstop"]
    projected = ran["cpu_s"] / ran["tstop"] * (PFD_OFF + (MAX_CYCLES + 1) * T_REF) / 60
    note(f"ten-cycle run: {ran['cpu_s']:.0f} s of CPU for {ran['tstop'] * 1e9:.1f} ns at a {ran['step'] * 1e12:.0f} ps "
         f"maximum step, so 20 ns cost {cpu_span:.0f} s and a transistor settling run of {MAX_CYCLES} cycles "
         f"would take about {projected:.0f} min")
    figure("cpu_20ns_s", cpu_span)
    figure("projected_settling_min", projected)
    figure("ten_cycle_step_ps", ran["step"] * 1e12)
    placed = ran["placed"]
    note(f"ten-cycle run: ring at {ran['frequency'] / 1e9:.4f} GHz before enable, reference placed at its fb "
         f"period {ran['fb_period'] * 1e12:.1f} ps with the reference path's lag {ran['lag'] * 1e12:.1f} ps, "
         f"PFD enabled at {placed['enable'] * 1e9:.3f} ns")
    note(f"ten-cycle run: dummy less out {ran['dummy_start'][0] * 1e3:.2f} and {ran['dummy_start'][1] * 1e3:.2f} mV "
         f"after the ramp, {ran['dummy_enable'][0] * 1e3:.2f} and {ran['dummy_enable'][1] * 1e3:.2f} mV at PFD "
         "enable (integral, proportional)")
    note("ten-cycle run, vint change each warm cycle in uV: "
         + " ".join(f"{step * 1e6:.1f}" for step in locked["warm_steps"])
         + ", errors in ps: " + " ".join(f"{e * 1e12:.1f}" for e in locked["errors"][:MEASURED + WARM]))
    relocked = ran["relocked"]
    held = locked["errors"][MEASURED - 1:MEASURED + WARM]
    after = float(np.polyfit(np.arange(len(held)), held, 1)[0])
    note(f"ten-cycle run: relocked after {MEASURED} cycles at fb's period {relocked['period'] * 1e12:.2f} ps, "
         f"holding {relocked['error'] * 1e12:.2f} ps of error, after which the error moved {after * 1e12:.2f} ps a "
         f"cycle against {relocked['drift'] * 1e12:.2f} ps before")
    figure("warm_drift_ps", after * 1e12)
    note(f"ten-cycle run: vint {locked['start_vint']:.6f} V and vprop {locked['start_vprop']:.6f} V before the step, "
         "the model from the trim's locked vint and that vprop")
    note("ten-cycle run after the step, errors in ps: " + " ".join(f"{e * 1e12:.1f}" for e in locked["stepped"])
         + ", model: " + " ".join(f"{e * 1e12:.1f}" for e in locked["model_errors"]))
    note("ring edges in each fb period: " + " ".join(str(count) for count in locked["counts"]))
    note(f"integral path: vint moved {check['change'] * 1e3:.4f} mV against {check['predicted'] * 1e3:.4f} mV "
         f"from 10 Ii mean(error) / Ci, ratio {check['integral_ratio']:.3f}")
    note(f"proportional path: error after ten cycles {check['after'] * 1e12:.2f} ps against the model's "
         f"{check['model_after'] * 1e12:.2f} ps, ratio {check['proportional_ratio']:.3f}")
    figure("count_error", locked["count_error"])
    figure("correction_sign", check["sign"])
    figure("integral_ratio", check["integral_ratio"])
    figure("proportional_ratio", check["proportional_ratio"])
    figure("power_mw", locked["power"] * 1e3)


def report_settling(corner, blocks, preset, settled):
    write_cycles(corner, settled)
    options = settled["options"].replace("=", " ")
    note(f"settling run: transistor PFD, pumps, bias, filter and monitor, behavioural ring and dividers on the "
         f"band's tables, from the operating point with the held nodes forced and '{options}'; dummy "
         f"less out {settled['dummy_start'][0] * 1e3:.2f} and {settled['dummy_start'][1] * 1e3:.2f} mV at the start, "
         f"{settled['dummy'][0] * 1e3:.2f} and {settled['dummy'][1] * 1e3:.2f} mV just before enable, PFD enabled at "
         f"{settled['enable'] * 1e9:.3f} ns; "
         f"{settled['cycles']} cycles at a {settled['step'] * 1e12:.0f} ps maximum step with {settled['method']} in "
         f"{settled['cpu_s']:.0f} s of CPU, settled after {settled['settle'] * 1e9:.0f} ns, slope "
         f"{settled['slope'] * 1e12:.4f} ps a cycle over the last {HELD_CYCLES}")
    tail = settled["tail"]
    if tail["fitted"]:
        note(f"static offset: the tail from {settled['settle'] * 1e9:.0f} ns still moves, and one decay over "
             f"{tail['tau']:.1f} cycles, fitted to its last {tail['cycles']} cycles, leaves {tail['residual'] * 1e12:.4f} ps "
             f"rms and ends at {tail['offset'] * 1e12:.3f} ps, against a median of "
             f"{settled['held_median'] * 1e12:.3f} ps over the last {HELD_CYCLES} cycles")
    else:
        note(f"static offset: the last {HELD_CYCLES} cycles hold within {OFFSET_TOLERANCE * 1e12:.2f} ps of their "
             f"median, {tail['offset'] * 1e12:.3f} ps")
    figure("settling_step_ps", settled["step"] * 1e12)
    figure("settling_cpu_s", settled["cpu_s"])
    figure("lock_error_ps", settled["lock_error"] * 1e12)
    figure("offset_ps", settled["offset"] * 1e12)
    figure("settle_ns", settled["settle"] * 1e9)
    errors = settled["errors"]
    start_vint, start_vprop = settled["vint_start"], settled["vprop_start"]
    model_errors, model_vints = model_step(blocks, preset, float(errors[0]), len(errors), start_vint, start_vprop)
    phase, vint_share = agreement(errors, settled["vint"], start_vint, model_errors, model_vints)
    note(f"model agreement: both start from the run's state at enable, vint {start_vint:.6f} V and vprop "
         f"{start_vprop:.6f} V ({(start_vint - preset['vint']) * 1e3:.3f} and {(start_vprop - preset['vprop']) * 1e3:.3f} mV "
         f"from the preset), and from the first error "
         f"{errors[0] * 1e12:.1f} ps; phase {phase:.1f} percent and vint {vint_share:.1f} percent of the model's peak, "
         f"final vint {(settled['vint'][-1] - start_vint) * 1e3:.3f} mV from the start against the model's "
         f"{(model_vints[len(errors) - 1] - start_vint) * 1e3:.3f} mV")
    figure("agreement_phase_pct", phase)
    figure("agreement_vint_pct", vint_share)
    figure("agreement_pct", max(phase, vint_share))


def outcome(future, label, failures):
    """The future's result, or None with the failure noted."""
    try:
        return future.result()
    except (spicerun.SimulationError, measure.MeasurementError) as error:
        failures.append(f"{label}: {error}")
        return None


def run(corner, blocks, result, preset):
    """Settling run, ten-cycle run and divider counts at the trim's preset; returns the failures."""
    failures = []
    if result.cal_fail:
        return [f"the trim failed ({result.failure}), so the transistor loop has no preset"]
    for key in ("band", "icode", "pcode"):
        if preset[key] != getattr(result, key):
            return [f"the preset's {key} {preset[key]} is not the trim's {getattr(result, key)}"]
    report_preset(blocks, preset)
    filt = blocks.filter
    jobs = [(0, filt.vhi_v, ring.floor_frequency(0), "vhi"),
            (BANDS - 1, filt.vlo_v, ring.floor_frequency(BANDS - 1), "vlo")]
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    try:
        counts = pool.submit(divider_counts, corner, jobs, ring.COARSE_STEP)
        try:
            preset = dict(preset)
            preset["rest"], offsets = operating_point(corner, preset)
            note(f"operating point with vint and vprop held: dummy less out {offsets['int'] * 1e3:.2f} mV "
                 f"integral, {offsets['prop'] * 1e3:.2f} mV proportional")
        except (spicerun.SimulationError, measure.MeasurementError) as error:
            failures.append(f"operating point: {error}")
            counted = outcome(counts, "divider counts", failures)
            if counted:
                report_dividers(counted)
            return failures
        settling = pool.submit(with_steps, "settling run",
                               lambda step, method: settling_run(corner, blocks, preset, step, method=method),
                               settling_steps(corner))
        ten = pool.submit(with_steps, "ten-cycle run", lambda step, _: ten_cycle_run(corner, blocks, preset, step),
                          TEN_STEPS)

        ran = outcome(ten, "ten-cycle run", failures)
        if ran:
            try:
                report_lock(ran, lock_figures(corner, blocks, preset, ran))
            except (measure.MeasurementError, model_loop.LoopError) as error:
                failures.append(f"ten-cycle run: {error}")
        counted = outcome(counts, "divider counts", failures)
        if counted:
            report_dividers(counted)
        settled = outcome(settling, "settling run", failures)
        if settled:
            try:
                report_settling(corner, blocks, preset, settled)
            except measure.MeasurementError as error:
                failures.append(f"model agreement: {error}")
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return failures


# step check: the first 80 ns of each deck at its steps, the last of them the reference

CHECK_SPAN = 80e-9
CHECK_STEPS = {"settling": (STEPS[0][0], 2e-12), "ten-cycle": (5e-12, 2e-12)}
CHECK_WORKERS = 4


def ten_cycle_table(ran, vdd):
    """Phase error at each reference edge after enable in the ten-cycle run, and vint half a period on."""
    table = cycle_table(ran["data"], vdd, ran["placed"]["enable"], ran["fb_period"], "v(xdut.vint)",
                        "v(xdut.vprop)", spread=2 * LEAD / T_REF)
    return table


def largest_differences(first, second, least=10):
    """Largest difference of the phase error and of vint between two runs over the cycles that both hold."""
    count = min(len(first["errors"]), len(second["errors"]))
    if count < least:
        raise measure.MeasurementError(f"the runs share {count} cycles, fewer than {least}")
    values = []
    for key in ("errors", "vint"):
        a, b = np.asarray(first[key][:count], dtype=float), np.asarray(second[key][:count], dtype=float)
        if len(a) < count or len(b) < count or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
            raise measure.MeasurementError(f"the {key} records are short or not finite")
        values.append(float(np.max(np.abs(a - b))))
    return values[0], values[1], count


def step_check(corner, blocks, preset):
    """Both decks to CHECK_SPAN at each step of CHECK_STEPS, and the largest differences from the last."""
    preset = dict(preset)
    preset["rest"], _ = operating_point(corner, preset)
    cycles = int((CHECK_SPAN - PFD_OFF) / T_REF) - 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=CHECK_WORKERS) as pool:
        runs = {("ten-cycle", step): pool.submit(ten_cycle_run, corner, blocks, preset, step, CHECK_SPAN)
                for step in CHECK_STEPS["ten-cycle"]}
        for step in CHECK_STEPS["settling"]:
            method = STEPS[0][1] if step == STEPS[0][0] else "trap"
            runs["settling", step] = pool.submit(settling_run, corner, blocks, preset, step, cycles, False, method)
        results = {key: future.result() for key, future in runs.items()}
    failures = []
    for deck in ("settling", "ten-cycle"):
        tables = {}
        for step in CHECK_STEPS[deck]:
            ran = results[deck, step]
            tables[step] = ran if deck == "settling" else ten_cycle_table(ran, corner.vdd)
        reference = CHECK_STEPS[deck][-1]
        for step in CHECK_STEPS[deck][:-1]:
            phase, vint, count = largest_differences(tables[step], tables[reference])
            cpu, cpu_reference = results[deck, step]["cpu_s"], results[deck, reference]["cpu_s"]
            name = deck.replace("-", "_")
            note(f"{deck} deck to {CHECK_SPAN * 1e9:.0f} ns, {step * 1e12:.0f} ps against {reference * 1e12:.0f} ps, "
                 f"both with chgtol {CHARGE_TOLERANCE:g} C: largest differences {phase * 1e12:.3f} ps of phase error "
                 f"and {vint * 1e3:.4f} mV of vint over {count} cycles, {cpu:.0f} s against {cpu_reference:.0f} s "
                 "of CPU")
            figure(f"{name}_phase_difference_ps", phase * 1e12)
            figure(f"{name}_vint_difference_mv", vint * 1e3)
            figure(f"{name}_cpu_s", cpu)
            figure(f"{name}_reference_cpu_s", cpu_reference)
            used = (STEPS if deck == "settling" else TEN_STEPS)[0][0]
            if used == step and phase > TOLERANCE / 10:
                failures.append(f"{deck}: the {step * 1e12:.0f} ps run is {phase * 1e12:.3f} ps from the "
                                f"{reference * 1e12:.0f} ps run, over a tenth of the settling tolerance")
    return failures


def main():
    """The step check at signoff's corner, on the committed block tables of that corner."""
    import sys

    from model import trim
    from model.blocks import Blocks, BlocksError
    from model.plant import Plant

    corner = spicerun.Corner()
    try:
        blocks = Blocks.load(spicerun.ROOT / "tests" / "cases" / f"blocks_{corner.name}.json")
        result = trim.calibrate(Plant(blocks, 1))
        preset = {"mode": 1, "n": 16, "band": result.band, "icode": result.icode, "pcode": result.pcode,
                  "vint": model_loop.locked_vint(blocks, 1, result.band), "vprop": blocks.filter.vcm_v}
        failures = step_check(corner, blocks, preset)
    except (spicerun.SimulationError, measure.MeasurementError, BlocksError, model_loop.LoopError) as error:
        failures = [str(error)]
    for failure in failures:
        print(f"step check: {failure}".replace("=", " "), file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    raise SystemExit(main())
