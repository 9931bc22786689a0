"""Charge pump and bias bench."""

import concurrent.futures
import pathlib
import re
import sys

import numpy as np

from bench.measure import MeasurementError
from bench.spicerun import Corner, SimulationError, figure, note, read_wrdata, run, run_options

INT_CODE = 16
PROP_CODE = 17
DAC_CODES = (1, 2, 4, 8, 16, 31)
INT_CODES = (3, 7, 12)
PROP_CODES = (10, 16, 21)
PUMPS = ("int", "prop")
CELLS = {"int": "cpump_int", "prop": "cpump"}
HALVES = ("source", "sink")
TOLERANCE = 0.05
WINDOW = 0.12
SWEEP_STEP = 0.01
SWEEP_MARGIN = 0.10

PERIOD = 2.5e-9
EDGE = 20e-12
RESET = 40e-12
STEP_PULSE = 625e-12
QUIET_CYCLES = 2
DRIVE_OHMS = 250
PULSE_STEP = 2e-12
RESET_CYCLES = 2

SEEDS = tuple(range(8))
SIGMA_VT = 0.010

AC_START = 1e5
AC_STOP = 1e11
AC_PER_DECADE = 40
BREAK_HENRY = 1e3
BREAK_FARAD = 1.0
STATES = {"idle": (False, False), "up on": (True, False), "dn on": (False, True), "both on": (True, True)}

# every measurement of the bench at once; the run slots hold them to the cores
WORKERS = 12

RAMP = 2e-9
RAMP_STOP = 100e-9
RAMP_SETTLED = 10e-9

# with ngspice's default voltage tolerance of 1 uV the operating point of the bias and both pumps
# ends in NaN at ff_m40c. 10 uV converges at every corner and lies far below the offsets read here.
OPTIONS = ".option gminsteps=0 vntol=1e-5"
# a broken-loop deck at ff_m40c (codes 7 and 16, idle, vcm + 0.12 V) ends in NaN with these, and at
# 1 or 100 uV too; it converges with gmin stepping or at 30 uV, to the same margins, so a deck that
# fails is repeated with those in turn. The static sweeps at ss_m40c converge only at 30 uV.
RETRY_OPTIONS = (".option vntol=1e-5", ".option gminsteps=0 vntol=3e-5")

integrate = getattr(np, "trapezoid", None) or np.trapz


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def static_line(name, level, wire):
    """A static control line: a source through 1 kOhm, about a logic gate's output."""
    return [f"V{name}_src {name}_src 0 {level}", f"R{name}_src {name}_src {name} 1k", f"Cw_{name} {name} 0 {wire}"]


def wire_load(corner):
    return f"{0.15e-15 * corner.wire_scale * corner.cfactor:.6g}"


def logic(high, supply):
    return supply if high else "0"


def pump_block(tag, steering, codes, outputs, wire, supply, cells=None):
    """Bias and both pumps as in the analog top, with static lines from sources.

    cells maps a pump to the name of a copy of its cell and the nodes of its extra ports.
    """
    cells = cells or {}
    lines = static_line(f"en_{tag}", supply, wire)
    lines += static_line(f"cal_{tag}", "0", wire)
    lines.append(f"Xbias_{tag} en_{tag} iref_i_{tag} iref_p_{tag} vdd 0 bias")
    for pump in PUMPS:
        bits = []
        for k in range(5):
            bit = f"code_{pump}{k}_{tag}"
            lines += static_line(bit, logic((codes[pump] >> k) & 1, supply), wire)
            bits.append(bit)
        reference = f"iref_{pump[0]}_{tag}" if pump == "int" else f"iref_pump_{tag}"
        cell, extra = cells.get(pump, (CELLS[pump], ""))
        lines.append(f"X{pump}_{tag} {steering} cal_{tag} cal_{tag} {' '.join(bits)} "
                     f"{reference} out_{pump}_{tag} vdd 0 {extra} {cell}".replace("  ", " "))
        lines.append(f"vm_{pump}_{tag} {outputs} out_{pump}_{tag} 0")
    lines.append(f"vm_bias_{tag} iref_pump_{tag} iref_p_{tag} 0")
    for net in (f"iref_i_{tag}", f"iref_p_{tag}", f"iref_pump_{tag}"):
        lines.append(f"Cw_{net} {net} 0 {wire}")
    return lines


def static_slice(tag, up, dn, codes, wire, cells=None):
    steering = []
    lines = []
    for name, high in (("up", up), ("upb", not up), ("dn", dn), ("dnb", not dn)):
        lines += static_line(f"{name}_{tag}", logic(high, "{vdd}"), wire)
        steering.append(f"{name}_{tag}")
    return lines + pump_block(tag, " ".join(steering), codes, "sweep", wire, "{vdd}", cells)


def sweep_grid(voltages):
    """Uniform DC sweep that covers the asked voltages."""
    voltages = np.asarray(voltages, dtype=float)
    if voltages.ndim != 1 or len(voltages) == 0 or not np.all(np.isfinite(voltages)):
        raise SimulationError("the output voltages to sweep are empty or not finite")
    low = float(np.min(voltages))
    high = max(float(np.max(voltages)), low + SWEEP_STEP)
    count = int(np.ceil((high - low) / SWEEP_STEP - 1e-6))
    return low, low + count * SWEEP_STEP, count + 1


def static_run(corner, name, tag, up, dn, codes, low, high, count, vectors, cells=None, copies=()):
    """One DC sweep of the output of a bias and both pumps with static up and dn."""
    wire = wire_load(corner)
    lines = list(copies) + [f"vpump vdd 0 {corner.vdd}", f"vsweep sweep 0 {corner.vcm}"]
    lines += static_slice(tag, up, dn, codes, wire, cells)
    lines += [f".dc vsweep {low:.6g} {high:.6g} {SWEEP_STEP:.6g}"]
    data = run_options(corner, name, "\n".join(lines), (OPTIONS,) + RETRY_OPTIONS, vectors=vectors)
    sweep = data["v-sweep"]
    if len(sweep) != count or abs(sweep[-1] - high) > 1e-6:
        raise SimulationError(f"{name}: the sweep stopped at {sweep[-1]:.4g} V of {high:.4g} V")
    return data


def static_currents(corner, name, code_int, code_prop, voltages, idle=True):
    """DC current of each pump and half, and each idle dummy, at each output voltage.

    The bias and both pumps are swept once with up high, once with dn high and, when idle is
    set, once with both low. Returns {'int': {'source', 'sink', 'dummy'}, 'prop': {...}, 'cpu_s'},
    currents in amperes and dummy voltages in volts, with the idle run's start node ('start_v',
    highest) and proportional reference current ('bias_a', at vcm).
    """
    codes = {"int": code_int, "prop": code_prop}
    low, high, count = sweep_grid(voltages)
    voltages = np.asarray(voltages, dtype=float)
    source = static_run(corner, f"{name}_source", "s", True, False, codes, low, high, count,
                        [f"i(vm_{pump}_s)" for pump in PUMPS])
    sink = static_run(corner, f"{name}_sink", "k", False, True, codes, low, high, count,
                      [f"i(vm_{pump}_k)" for pump in PUMPS])
    result = {"cpu_s": source["cpu_s"] + sink["cpu_s"]}
    for pump in PUMPS:
        result[pump] = {"source": np.interp(voltages, source["v-sweep"], -source[f"i(vm_{pump}_s)"]),
                        "sink": np.interp(voltages, sink["v-sweep"], sink[f"i(vm_{pump}_k)"])}
    if idle:
        rest = static_run(corner, f"{name}_idle", "i", False, False, codes, low, high, count,
                          [f"v(x{pump}_i.dummy)" for pump in PUMPS] + ["v(xbias_i.start)", "i(vm_bias_i)"])
        result["cpu_s"] += rest["cpu_s"]
        for pump in PUMPS:
            result[pump]["dummy"] = np.interp(voltages, rest["v-sweep"], rest[f"v(x{pump}_i.dummy)"])
        result["start_v"] = float(np.max(rest["v(xbias_i.start)"]))
        result["bias_a"] = float(np.interp(corner.vcm, rest["v-sweep"], rest["i(vm_bias_i)"]))
    return result


def output_current(data, vector, voltages):
    """Current of a DC sweep's meter vector at each voltage, positive out of the pump into its output."""
    if "v-sweep" not in data or vector not in data:
        raise MeasurementError(f"the sweep holds no {vector}")
    sweep, current = _curve(data["v-sweep"], data[vector], vector)
    voltages = np.asarray(voltages, dtype=float)
    if voltages.ndim != 1 or len(voltages) == 0 or not np.all(np.isfinite(voltages)):
        raise MeasurementError("the output voltages are empty or not finite")
    if np.min(voltages) < sweep[0] - 1e-9 or np.max(voltages) > sweep[-1] + 1e-9:
        raise MeasurementError(f"the sweep from {sweep[0]:.4g} V to {sweep[-1]:.4g} V does not cover the voltages")
    # the meter runs from the swept source into the output, so a sourcing pump reads negative
    return -np.interp(voltages, sweep, current)


def idle_current(corner, code, voltages, name="pump_idle_current"):
    """Current in amperes that each pump drives into its output with up, dn, cal_up and cal_dn low.

    code is one code for both pumps or {'int': code, 'prop': code}. Returns {'int': [...],
    'prop': [...]} with one current for each voltage, positive into the output node, and 'cpu_s'.
    """
    codes = dict(code) if isinstance(code, dict) else {pump: code for pump in PUMPS}
    for pump in PUMPS:
        if not isinstance(codes.get(pump), (int, np.integer)) or not 0 <= codes[pump] <= 31:
            raise ValueError(f"the {pump} code {codes.get(pump)!r} is not a code from 0 to 31")
    low, high, count = sweep_grid(voltages)
    vectors = [f"i(vm_{pump}_i)" for pump in PUMPS]
    data = static_run(corner, name, "i", False, False, codes, low, high, count, vectors)
    result = {pump: [float(value) for value in output_current(data, f"i(vm_{pump}_i)", voltages)]
              for pump in PUMPS}
    result["cpu_s"] = data["cpu_s"]
    return result


def current_table(corner, codes, voltages, name="pump_table"):
    """Current in amperes of each pump and half, shape (codes, voltages), at the corner's models.

    Returns {'int': {'source': array, 'sink': array}, 'prop': {...}, 'codes', 'voltages', 'cpu_s'}.
    """
    voltages = list(voltages)
    table = {"codes": np.array(codes), "voltages": np.array(voltages), "cpu_s": 0.0}
    rows = {pump: {half: [] for half in HALVES} for pump in PUMPS}
    for code in codes:
        raw = static_currents(corner, f"{name}_{code}", code, code, voltages, idle=False)
        table["cpu_s"] += raw["cpu_s"]
        for pump in PUMPS:
            for half in HALVES:
                rows[pump][half].append(raw[pump][half])
    for pump in PUMPS:
        table[pump] = {half: np.array(rows[pump][half]) for half in HALVES}
    return table


def _curve(voltages, values, name):
    try:
        voltages = np.asarray(voltages, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"voltages or {name} are not numeric") from None
    if voltages.ndim != 1 or values.shape != voltages.shape:
        raise MeasurementError(f"voltages and {name} must be one-dimensional and of equal length")
    if len(voltages) < 3:
        raise MeasurementError(f"{len(voltages)} points are too few for a curve")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"voltages or {name} hold a value that is not finite")
    if np.any(np.diff(voltages) <= 0):
        raise MeasurementError("voltages do not rise at every point")
    return voltages, values


def compliance(voltages, current, center):
    """Outer ends of the contiguous range around center where current stays within TOLERANCE.

    An end that stays within tolerance up to the end of the curve is given as that end.
    """
    voltages, current = _curve(voltages, current, "current")
    if not voltages[0] < center < voltages[-1]:
        raise MeasurementError(f"center {center:.4g} V lies outside the curve")
    reference = np.interp(center, voltages, current)
    if reference == 0:
        raise MeasurementError("the current at the center is zero")
    error = np.abs(current / reference - 1) - TOLERANCE
    index = int(np.argmin(np.abs(voltages - center)))
    if error[index] > 0:
        raise MeasurementError("the point nearest the center is outside the tolerance band")
    low = index
    while low > 0 and error[low - 1] <= 0:
        low -= 1
    high = index
    while high < len(voltages) - 1 and error[high + 1] <= 0:
        high += 1
    low_v = voltages[low] if low == 0 else np.interp(0, [error[low], error[low - 1]], [voltages[low], voltages[low - 1]])
    high_v = voltages[high] if high == len(voltages) - 1 else np.interp(0, [error[high], error[high + 1]], [voltages[high], voltages[high + 1]])
    return float(low_v), float(high_v)


def worst_compliance(voltages, curves, center, vdd):
    """Highest low end and largest headroom (vdd less the high end) over several curves.

    Returns (low volts, headroom volts, name of the curve with the low end, name with the headroom).
    """
    if not curves:
        raise MeasurementError("no current curves to judge")
    ends = {name: compliance(voltages, current, center) for name, current in curves.items()}
    low_name = max(ends, key=lambda name: ends[name][0])
    high_name = min(ends, key=lambda name: ends[name][1])
    return ends[low_name][0], vdd - ends[high_name][1], low_name, high_name


def _window(voltages, center, half_window):
    """Mask of the points within half_window of center; the curve must cover the whole window."""
    low, high = center - half_window, center + half_window
    if voltages[0] > low + 1e-9 or voltages[-1] < high - 1e-9:
        raise MeasurementError(f"the curve does not cover {low:.4g} V to {high:.4g} V")
    inside = (voltages >= low - 1e-9) & (voltages <= high + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("fewer than three points lie in the window")
    return inside


def dummy_offset(voltages, dummy, center, half_window):
    """Largest |dummy - output| over the outputs within half_window of center, in volts."""
    voltages, dummy = _curve(voltages, dummy, "dummy")
    inside = _window(voltages, center, half_window)
    return float(np.max(np.abs(dummy[inside] - voltages[inside])))


def source_sink_pct(voltages, source, sink, center, half_window):
    """Largest |source - sink| over their mean, in percent, over outputs within half_window of center."""
    voltages, source = _curve(voltages, source, "source current")
    _, sink = _curve(voltages, sink, "sink current")
    inside = _window(voltages, center, half_window)
    source, sink = np.abs(source[inside]), np.abs(sink[inside])
    mean = (source + sink) / 2
    if np.any(mean <= 0):
        raise MeasurementError("source and sink are both zero at a point of the window")
    return float(np.max(np.abs(source - sink) / mean) * 100)


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain sampled at rising frequencies.

    The gain is the loop's return ratio, positive and above 1 at the lowest frequency.
    """
    try:
        frequency = np.asarray(frequency, dtype=float)
        gain = np.asarray(gain, dtype=complex)
    except (TypeError, ValueError):
        raise MeasurementError("frequency or loop gain is not numeric") from None
    if frequency.ndim != 1 or gain.shape != frequency.shape or len(frequency) < 3:
        raise MeasurementError("frequency and loop gain must be one-dimensional, equal and of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasurementError("frequency or loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies are not positive and rising")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, not above 1")
    phase = np.unwrap(np.angle(gain))
    # a sound loop starts between its DC phase of 0 and an integrator's -90 degrees; a reversed one near +-180 or +90
    if not -0.75 * np.pi < phase[0] < 0.1:
        raise MeasurementError(f"the loop gain's phase is {np.degrees(phase[0]):.0f} degrees at the lowest "
                               "frequency, so the feedback is not negative")
    below = np.flatnonzero(magnitude < 1)
    if len(below) == 0:
        raise MeasurementError("the loop gain stays above 1 up to the highest frequency")
    k = int(below[0])
    # log magnitude against log frequency is near a line between two samples
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    log_crossing = np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1]))
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180 + np.degrees(crossing_phase)), float(np.exp(log_crossing))


def worst_case(values, highest=True):
    """The key and value of the largest (or smallest) of a mapping of figures."""
    if not values:
        raise MeasurementError("no cases to judge")
    for key, value in values.items():
        if not np.isfinite(value):
            raise MeasurementError(f"the case {key} is not finite")
    key = (max if highest else min)(values, key=lambda name: values[name])
    return key, float(values[key])


def cell_lines(corner, name):
    """Lines of a subcircuit in the corner's netlist, followed through its includes."""
    found = []

    def read(path, depth):
        if depth > 8:
            raise SimulationError(f"{path} nests includes too deep")
        try:
            text = pathlib.Path(path).read_text()
        except OSError as error:
            raise SimulationError(f"{path} cannot be read: {error}") from None
        inside = None
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".include" and len(words) > 1:
                child = pathlib.Path(words[1].strip("'\""))
                read(child if child.is_absolute() else pathlib.Path(path).parent / child, depth + 1)
            elif keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                inside = [line]
            elif inside is not None:
                inside.append(line)
                if keyword == ".ends":
                    found.append(inside)
                    inside = None
        if inside is not None:
            raise SimulationError(f"subcircuit {name} in {path} has no .ends")

    read(corner.netlist, 0)
    if len(found) != 1:
        raise SimulationError(f"the netlist defines subcircuit {name} {len(found)} times, not once")
    return found[0]


def renamed(lines, name, ports=()):
    """The subcircuit under another name, with extra ports appended."""
    words = lines[0].split()
    if words[0].lower() != ".subckt" or lines[-1].lower().split()[:1] != [".ends"]:
        raise SimulationError("the lines are not one subcircuit")
    return [" ".join([words[0], name] + words[2:] + list(ports))] + list(lines[1:-1]) + [f".ends {name}"]


def mismatched(lines, name, rng):
    """The subcircuit with every device's threshold shifted by a normal draw of SIGMA_VT over root fins."""
    copy = renamed(lines, name)
    shifted = [copy[0]]
    for line in copy[1:]:
        if line[:1].lower() in ("n", "m"):
            body, _, reason = line.partition("$")
            fins = re.search(r"\bnfin=(\d+)", body)
            fingers = re.search(r"\bnf=(\d+)", body)
            if not fins:
                raise SimulationError(f"device line without nfin: {line}")
            count = int(fins.group(1)) * (int(fingers.group(1)) if fingers else 1)
            shift = rng.normal(0.0, SIGMA_VT / np.sqrt(count))
            line = f"{body.rstrip()} delvtrand={shift:.6g}" + (f" ${reason}" if reason else "")
        shifted.append(line)
    return shifted


def open_loop(lines, name):
    """The subcircuit with the dummy amplifier's feedback gate on a port of its own.

    The copy takes two extra ports, the feedback gate and the dummy node. A replica of the input
    device with its channel ends tied to the tail keeps the gate's load on the dummy node.
    """
    copy = renamed(lines, name, ("amp_sense", "dummy"))
    gates = [index for index, line in enumerate(copy) if line.lower().split()[:1] == ["namp_in_dummy"]]
    if len(gates) != 1:
        raise SimulationError("the amplifier's feedback device Namp_in_dummy is not found once")
    words = copy[gates[0]].split()
    if words[2] != "dummy":
        raise SimulationError("Namp_in_dummy's gate is not on the dummy node")
    body = " ".join(words[5:]).partition("$")[0]
    copy[gates[0]] = " ".join(words[:2] + ["amp_sense"] + words[3:])
    copy.insert(gates[0] + 1, f"Namp_in_load {words[3]} dummy {words[3]} {words[4]} {body}")
    return copy


def loop_gain_run(corner, name, codes, up, dn, level):
    """Return ratio of each pump's dummy amplifier, broken at its feedback gate, at one steering state.

    A 1 kH choke closes the loop for the operating point, and 1 F carries the test signal onto the
    gate above a few hertz, so one .ac gives the loop gain as minus the dummy's response.
    """
    copies = []
    for pump in PUMPS:
        copies += open_loop(cell_lines(corner, CELLS[pump]), f"{CELLS[pump]}_open")
    wire = wire_load(corner)
    cells = {pump: (f"{CELLS[pump]}_open", f"sense_{pump} dummy_{pump}") for pump in PUMPS}
    lines = copies + [f"vpump vdd 0 {corner.vdd}", f"vsweep sweep 0 {level:.6g}"]
    lines += static_slice("a", up, dn, codes, wire, cells)
    for pump in PUMPS:
        lines += [f"Lbreak_{pump} dummy_{pump} sense_{pump} {BREAK_HENRY:g}",
                  f"Cbreak_{pump} sense_{pump} inject_{pump} {BREAK_FARAD:g}",
                  f"Vinject_{pump} inject_{pump} 0 dc 0 ac 1"]
    commands = []
    for pump in PUMPS:
        commands += [f"let gain_re_{pump} = real(-v(dummy_{pump}) / v(sense_{pump}))",
                     f"let gain_im_{pump} = imag(-v(dummy_{pump}) / v(sense_{pump}))"]
    vectors = [f"gain_re_{pump} gain_im_{pump}" for pump in PUMPS]
    analysis = f".ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}"
    attempts = (OPTIONS,) + RETRY_OPTIONS
    for attempt, options in enumerate(attempts):
        try:
            data = folder_run(corner, f"{name}_{attempt}" if attempt else name, lines + [options, analysis],
                              commands, vectors)
            break
        except SimulationError as error:
            if attempt == len(attempts) - 1:
                raise
            note(f"{name} failed with '{options}', repeated with '{attempts[attempt + 1]}': {error}".replace("=", " "))
    frequency = data["frequency"]
    if frequency[0] > AC_START * 1.001 or frequency[-1] < AC_STOP * 0.999:
        raise SimulationError(f"{name}: the ac run covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz only")
    result = {"cpu_s": data["cpu_s"], "frequency": frequency}
    for pump in PUMPS:
        result[pump] = data[f"gain_re_{pump}"] + 1j * data[f"gain_im_{pump}"]
    return result


def folder_run(corner, name, lines, commands, vectors):
    """A run whose vectors are made by control commands and written after them."""
    folder = corner.folder
    target = folder / f"{name}_gain.data"
    if target.exists():
        target.unlink()
    data = run(corner, name, "\n".join(lines), commands=commands + [f"wrdata {target} {' '.join(vectors)}"])
    values = read_wrdata(target)
    values["cpu_s"] = data["cpu_s"]
    return values


def margins(corner, pairs, name="pump_margin"):
    """Phase margin of each pump's dummy amplifier at each code pair, steering state and window end."""
    result = {"cpu_s": 0.0, "int": {}, "prop": {}}
    for code_int, code_prop in pairs:
        codes = {"int": code_int, "prop": code_prop}
        for state, (up, dn) in STATES.items():
            for end, level in (("vlo", corner.vcm - WINDOW), ("vhi", corner.vcm + WINDOW)):
                tag = f"{name}_{code_int}_{code_prop}_{state.replace(' ', '_')}_{end}"
                gains = loop_gain_run(corner, tag, codes, up, dn, level)
                result["cpu_s"] += gains["cpu_s"]
                for pump in PUMPS:
                    margin, crossing = phase_margin(gains["frequency"], gains[pump])
                    result[pump][(codes[pump], state, end)] = (margin, crossing)
    return result


def seeded_cells(sources, seed):
    """Both pumps' cells with the seed's threshold shifts, the integral pump's devices drawn first."""
    rng = np.random.default_rng(seed)
    copies = []
    for pump in PUMPS:
        copies += mismatched(sources[pump], f"cpump_{pump}_{seed}", rng)
    return {pump: (f"cpump_{pump}_{seed}", "") for pump in PUMPS}, copies


def seeded_runs(sources, pairs, name, simulate, reading):
    """simulate(name, codes, cells, copies) at each seed and code pair, all at once, and reading(data, pump)
    of each run by pump, seed and code; with the runs' CPU."""
    result = {"cpu_s": 0.0, "int": {}, "prop": {}}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {}
        for seed in SEEDS:
            cells, copies = seeded_cells(sources, seed)
            for code_int, code_prop in pairs:
                codes = {"int": code_int, "prop": code_prop}
                jobs[seed, code_int, code_prop] = (codes, pool.submit(
                    simulate, f"{name}_{seed}_{code_int}_{code_prop}", codes, cells, copies))
        for (seed, _, _), (codes, job) in jobs.items():
            data = job.result()
            result["cpu_s"] += data["cpu_s"]
            for pump in PUMPS:
                result[pump][(seed, codes[pump])] = reading(data, pump)
    return result


def seed_offsets(corner, pairs, voltages, name="pump_seed"):
    """Largest |dummy - output| of each pump over the voltages, at each seed and code pair.

    Every device of both pumps carries its own threshold shift; each seed draws the integral pump's
    devices first, then the proportional pump's.
    """
    sources = {pump: cell_lines(corner, CELLS[pump]) for pump in PUMPS}
    low, high, count = sweep_grid(voltages)
    center = (low + high) / 2
    half_window = (high - low) / 2

    def sweep(name, codes, cells, copies):
        return static_run(corner, name, "i", False, False, codes, low, high, count,
                          [f"v(x{pump}_i.dummy)" for pump in PUMPS], cells, copies)

    def offset(data, pump):
        return dummy_offset(data["v-sweep"], data[f"v(x{pump}_i.dummy)"], center, half_window)

    return seeded_runs(sources, pairs, name, sweep, offset)


def cycle_charges(time, current, edges, period):
    """Charge of current over each window from half a period before an edge to half a period after."""
    time, current = _curve(time, current, "current")
    charges = []
    for edge in np.asarray(edges, dtype=float):
        start, stop = edge - period / 2, edge + period / 2
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"the cycle at {edge:.4g} s runs outside the record")
        inside = (time > start) & (time < stop)
        if np.count_nonzero(inside) < 10:
            raise MeasurementError(f"the cycle at {edge:.4g} s holds too few samples")
        span = np.concatenate(([start], time[inside], [stop]))
        charges.append(integrate(np.interp(span, time, current), span))
    return np.array(charges)


def after_pulse(charges, before, after):
    """Magnitude of the charge of cycle after less that of cycle before."""
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or not (0 <= before < len(charges) and 0 <= after < len(charges)):
        raise MeasurementError("the cycles asked for are not in the record")
    if not np.all(np.isfinite(charges)):
        raise MeasurementError("a cycle charge is not finite")
    return float(abs(charges[after] - charges[before]))


def steering_waves(corner):
    """Reference edges and PWL points of up and dn, with reset pulses around one long up pulse."""
    edges = [PERIOD * (k + 1) for k in range(2 * QUIET_CYCLES + 1)]
    long_cycle = QUIET_CYCLES
    up, dn = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        width = STEP_PULSE + RESET if index == long_cycle else RESET
        dn_start = edge + width - RESET
        up += [(edge, 0.0), (edge + EDGE, corner.vdd), (edge + width, corner.vdd), (edge + width + EDGE, 0.0)]
        dn += [(dn_start, 0.0), (dn_start + EDGE, corner.vdd), (edge + width, corner.vdd), (edge + width + EDGE, 0.0)]
    return edges, long_cycle, up, dn


def reset_waves(corner, cycles=RESET_CYCLES):
    """Reference edges and PWL points of up and dn, both high together for the reset pulse only."""
    edges = [PERIOD * (k + 0.5) for k in range(cycles)]
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, corner.vdd), (edge + RESET, corner.vdd), (edge + RESET + EDGE, 0.0)]
    return edges, points, list(points)


def steering_run(corner, name, codes, up, dn, tstop, cells=None, copies=(), options=(OPTIONS,)):
    """Transient of the bias and both pumps with out held at vcm and up and dn from PWL points.

    Each line of options is tried in turn until one runs through.
    """
    wire = wire_load(corner)
    lines = list(copies) + [f"vpump vdd 0 {corner.vdd}", f"vhold hold 0 {corner.vcm}"]
    for signal, points, inverse in (("up", up, False), ("upb", up, True), ("dn", dn, False), ("dnb", dn, True)):
        if inverse:
            points = [(t, corner.vdd - v) for t, v in points]
        lines += [f"V{signal}_src {signal}_src 0 {pwl(points)}", f"R{signal}_src {signal}_src {signal} {DRIVE_OHMS}",
                  f"Cw_{signal} {signal} 0 {wire}"]
    lines += pump_block("o", "up upb dn dnb", codes, "hold", wire, f"{corner.vdd}", cells)
    body = "\n".join(lines + [f".tran {PULSE_STEP:.6g} {tstop:.6g} 0 {PULSE_STEP:.6g}"])
    vectors = [f"i(vm_{pump}_o)" for pump in PUMPS] + ["i(vpump)"]
    return run_options(corner, name, body, options, vectors=vectors, tstop=tstop)


def pulse_run(corner, name="pump_pulse", codes=None):
    """Charge on each output in every reference cycle around one long up pulse, and supply power."""
    edges, long_cycle, up, dn = steering_waves(corner)
    codes = codes or {"int": INT_CODE, "prop": PROP_CODE}
    data = steering_run(corner, name, codes, up, dn, edges[-1] + PERIOD)

    time = data["time"]
    result = {"cpu_s": data["cpu_s"], "edges": edges, "long": long_cycle}
    for pump in PUMPS:
        result[pump] = cycle_charges(time, -data[f"i(vm_{pump}_o)"], edges, PERIOD)
    quiet = cycle_charges(time, -data["i(vpump)"], edges[:QUIET_CYCLES], PERIOD)
    result["power_w"] = float(np.mean(quiet[1:])) / PERIOD * corner.vdd
    return result


def seed_resets(corner, pairs, name="pump_reset"):
    """Net charge on each output in the last of RESET_CYCLES reset-only cycles, at each seed and code pair.

    The seeds draw the same threshold shifts as seed_offsets.
    """
    sources = {pump: cell_lines(corner, CELLS[pump]) for pump in PUMPS}
    edges, up, dn = reset_waves(corner)

    def steer(name, codes, cells, copies):
        return steering_run(corner, name, codes, up, dn, edges[-1] + PERIOD / 2, cells, copies,
                            (OPTIONS,) + RETRY_OPTIONS)

    def charge(data, pump):
        return float(cycle_charges(data["time"], -data[f"i(vm_{pump}_o)"], edges, PERIOD)[-1])

    return seeded_runs(sources, pairs, name, steer, charge)


def reset_offsets(charges, currents):
    """Static phase offset in seconds that each reset-only charge implies, charge over the pump's current.

    charges maps (pump, seed, code) to coulombs a cycle, positive into the output; currents maps
    (pump, code) to the pump's current in amperes. A positive offset is a net up charge, which the
    loop cancels by leading fb by that time.
    """
    if not charges:
        raise MeasurementError("no reset-only charges to judge")
    offsets = {}
    for (pump, seed, code), charge in charges.items():
        if (pump, code) not in currents:
            raise MeasurementError(f"no current for the {pump} pump at code {code}")
        current = currents[(pump, code)]
        if not (np.isfinite(charge) and np.isfinite(current)):
            raise MeasurementError(f"the {pump} pump's charge or current at code {code} is not finite")
        if current <= 0:
            raise MeasurementError(f"the {pump} pump's current at code {code} is {current:.3g} A, not positive")
        offsets[(pump, seed, code)] = charge / current
    return offsets


def worst_offset(offsets):
    """The key and signed value of the offset of largest magnitude."""
    key, _ = worst_case({key: abs(value) for key, value in offsets.items()})
    return key, float(offsets[key])


def ramp_run(corner, name="pump_ramp"):
    """Bias and both pumps started by a supply ramp from zero, read over the last RAMP_SETTLED."""
    wire = wire_load(corner)
    supply = pwl([(0.0, 0.0), (RAMP, corner.vdd)])
    lines = [f"vpump vdd 0 {supply}", f"vhold hold 0 {corner.vcm}"]
    for signal, level in (("up", "0"), ("upb", supply), ("dn", "0"), ("dnb", supply)):
        lines += static_line(f"{signal}_r", level, wire)
    codes = {"int": INT_CODE, "prop": PROP_CODE}
    lines += pump_block("r", "up_r upb_r dn_r dnb_r", codes, "hold", wire, supply)
    lines += [OPTIONS, f".tran 10p {RAMP_STOP:.6g} uic"]
    vectors = ["v(xbias_r.start)", "i(vm_bias_r)"]
    data = run(corner, name, "\n".join(lines), vectors=vectors, tstop=RAMP_STOP)

    time = data["time"]
    settled = time >= RAMP_STOP - RAMP_SETTLED
    return {"cpu_s": data["cpu_s"], "start_v": float(np.max(data["v(xbias_r.start)"][settled])),
            "start_peak_v": float(np.max(data["v(xbias_r.start)"])),
            "current_a": float(np.mean(data["i(vm_bias_r)"][settled]))}


def main():
    corner = Corner()
    note(f"pump bench at {corner.label()}")
    voltages = list(np.round(np.arange(SWEEP_MARGIN, corner.vdd - SWEEP_MARGIN + SWEEP_STEP / 2, SWEEP_STEP), 4))
    window = list(np.round(corner.vcm + np.arange(-WINDOW, WINDOW + SWEEP_STEP / 2, SWEEP_STEP), 4))
    pairs = list(zip(INT_CODES, PROP_CODES))
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        code_job = pool.submit(current_table, corner, DAC_CODES, [corner.vcm], "pump_code")
        sweep_job = pool.submit(static_currents, corner, "pump_output", INT_CODE, PROP_CODE, voltages)
        trimmed_jobs = {pair: pool.submit(static_currents, corner, f"pump_codes_{pair[0]}_{pair[1]}", *pair, window)
                        for pair in pairs}
        seeds_job = pool.submit(seed_offsets, corner, pairs, window)
        loop_job = pool.submit(margins, corner, pairs)
        pulse_jobs = {pair: pool.submit(pulse_run, corner, f"pump_pulse_{pair[0]}_{pair[1]}", dict(zip(PUMPS, pair)))
                      for pair in pairs}
        resets_job = pool.submit(seed_resets, corner, pairs)
        ramp_job = pool.submit(ramp_run, corner)
        code_table, sweep, seeds, loop = code_job.result(), sweep_job.result(), seeds_job.result(), loop_job.result()
        trimmed = {pair: job.result() for pair, job in trimmed_jobs.items()}
        pulses = {pair: job.result() for pair, job in pulse_jobs.items()}
        resets, ramp = resets_job.result(), ramp_job.result()

    grid = np.array(voltages)
    operating = {"int": INT_CODE, "prop": PROP_CODE}
    vcm = {pump: {half: np.interp(corner.vcm, grid, sweep[pump][half]) for half in HALVES} for pump in PUMPS}
    figure("int_ua_code16", vcm["int"]["source"] * 1e6)
    figure("prop_ua_code17", vcm["prop"]["source"] * 1e6)
    figure("int_sink_ua_code16", vcm["int"]["sink"] * 1e6)
    figure("prop_sink_ua_code17", vcm["prop"]["sink"] * 1e6)

    worst = 0.0
    for pump in PUMPS:
        for half in HALVES:
            codes = np.array(DAC_CODES + (operating[pump],), dtype=float)
            current = np.append(code_table[pump][half][:, 0], vcm[pump][half])
            unit = np.sum(codes * current) / np.sum(codes * codes)
            if half == "source":
                figure(f"{pump}_unit_ua", unit * 1e6)
            errors = np.abs(current / (codes * unit) - 1) * 100
            note(f"{pump} {half} dac error by code " + ", ".join(f"{int(c)}: {e:.2f}%" for c, e in zip(codes, errors)))
            worst = max(worst, float(np.max(errors)))
    figure("dac_error_pct", worst)

    curves = {f"{pump} {half}": sweep[pump][half] for pump in PUMPS for half in HALVES}
    for curve, current in curves.items():
        low, high = compliance(grid, current, corner.vcm)
        note(f"{curve} within 5 percent from {low:.3f} V to {high:.3f} V")
    low, headroom, low_name, high_name = worst_compliance(grid, curves, corner.vcm, corner.vdd)
    note(f"lowest compliance set by the {low_name}, headroom by the {high_name}")
    figure("compliance_low_v", low)
    figure("compliance_headroom_v", headroom)

    mismatch = [abs(vcm[pump]["source"] / vcm[pump]["sink"] - 1) * 100 for pump in PUMPS]
    figure("mismatch_pct", max(mismatch))

    balance, offsets = {}, {}
    for pair, raw in trimmed.items():
        for pump, code in zip(PUMPS, pair):
            balance[f"{pump} code {code}"] = source_sink_pct(window, raw[pump]["source"], raw[pump]["sink"],
                                                             corner.vcm, WINDOW)
            offsets[f"{pump} code {code}"] = dummy_offset(window, raw[pump]["dummy"], corner.vcm, WINDOW) * 1e3
    note("source against sink over vcm +/- 0.12 V in percent: "
         + ", ".join(f"{case} {value:.2f}" for case, value in balance.items()))
    case, value = worst_case(balance)
    note(f"largest source and sink difference at the {case}")
    figure("source_sink_pct", value)

    note("phase margin of the dummy amplifier in degrees, then unity-gain frequency in MHz:")
    margin_cases = {}
    for pump in PUMPS:
        for (code, state, end), (margin, crossing) in loop[pump].items():
            margin_cases[f"{pump} code {code} {state} at {end}"] = margin
            note(f"{pump} code {code} {state} at {end}: {margin:.1f}, {crossing / 1e6:.0f}")
    case, value = worst_case(margin_cases, highest=False)
    note(f"smallest phase margin at the {case}")
    figure("dummy_phase_margin_deg", value)

    note(f"dummy offset without mismatch over vcm +/- {WINDOW} V in mV: "
         + ", ".join(f"{case} {value:.3f}" for case, value in offsets.items()))
    note(f"mismatch: every device of both pumps has its threshold shifted by a normal draw of sigma "
         f"{SIGMA_VT * 1e3:.0f} mV over the root of nfin times nf, seeds {SEEDS[0]} to {SEEDS[-1]}")
    for pump in PUMPS:
        for (seed, code), offset in seeds[pump].items():
            offsets[f"{pump} code {code} seed {seed}"] = offset * 1e3
        worst_seed = max(seeds[pump].values())
        note(f"{pump} dummy offset over the seeds is {worst_seed * 1e3:.3f} mV at most")
    case, value = worst_case(offsets)
    note(f"largest dummy offset at the {case}")
    figure("dummy_offset_mv", value)

    for pair, result in pulses.items():
        long = result["long"]
        for pump, code in zip(PUMPS, pair):
            charges = result[pump]
            note(f"{pump} code {code} charge by cycle in fC: " + ", ".join(f"{q * 1e15:.4f}" for q in charges))
            figure("after_pulse_fc", after_pulse(charges, long - 1, long + 1) * 1e15)
    middle = pairs[len(pairs) // 2]
    note(f"net charge and power at codes {middle[0]} and {middle[1]}")
    figure("net_charge_fc", pulses[middle]["prop"][pulses[middle]["long"] - 1] * 1e15)
    figure("power_mw", pulses[middle]["power_w"] * 1e3)

    # only the integral pump's net charge sets a static phase offset in lock, because the proportional
    # pump's returns to vcm through R and moves vprop, which the integral path then cancels
    currents = {}
    for pair, raw in trimmed.items():
        middle_current = [abs(np.interp(corner.vcm, window, raw["int"][half])) for half in HALVES]
        currents[("int", pair[0])] = float(np.mean(middle_current))
    charges = {("int", seed, code): charge for (seed, code), charge in resets["int"].items()}
    reset = reset_offsets(charges, currents)
    note(f"reset-only cycle, up and dn on together for {RESET * 1e12:g} ps, net charge in aC, seeds {SEEDS[0]} "
         f"to {SEEDS[-1]}, with the integral pump's static offset in ps:")
    for pump, code in currents:
        note(f"{pump} code {code} at {currents[(pump, code)] * 1e6:.3f} uA: " + ", ".join(
            f"seed {seed} {charges[(pump, seed, code)] * 1e18:.2f} aC {reset[(pump, seed, code)] * 1e12:.2f} ps"
            for seed in SEEDS))
    for code in PROP_CODES:
        note(f"prop code {code}: " + ", ".join(f"seed {seed} {resets['prop'][(seed, code)] * 1e18:.2f} aC"
                                               for seed in SEEDS))
    (pump, seed, code), value = worst_offset(reset)
    note(f"largest reset-only offset {value * 1e12:.3f} ps at the {pump} code {code} seed {seed}")
    figure("reset_offset_ps", abs(value) * 1e12)

    note(f"bias start node peaks at {ramp['start_peak_v']:.3f} V during the supply ramp")
    figure("bias_start_mv", max(ramp["start_v"], sweep["start_v"]) * 1e3)
    figure("bias_ua", sweep["bias_a"] * 1e6)
    figure("bias_ramp_ratio", ramp["current_a"] / sweep["bias_a"])
    spent = code_table["cpu_s"] + sweep["cpu_s"] + seeds["cpu_s"] + loop["cpu_s"] + ramp["cpu_s"]
    spent += sum(raw["cpu_s"] for raw in trimmed.values()) + sum(result["cpu_s"] for result in pulses.values())
    spent += resets["cpu_s"]
    figure("cpu_s", spent)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"# {error}".replace("=", " "), file=sys.stderr)
        sys.exit(1)
