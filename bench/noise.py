"""Noise runs for the jitter estimate, and as a bench the check of its method on the ring."""

import concurrent.futures
import math
import sys

import numpy as np

from bench import edges, lpf, measure, pump, ring, spicerun
from model import loop, noise

KICKS = 32
KICK_CHARGE = 0.2e-15
KICK_WIDTH = 2e-12
KICK_EDGE = 0.5e-12
KICK_SPACING = 5
SETTLE_PERIODS = 2
START_PERIODS = 12
PERIOD_RUN = 8
ISF_STEP = 0.25e-12
KICKED_NODES = ("ring_node1",)
# vbp is held with the ring's nodes, so that the bias devices' noise reaches the estimate once, as vbp's
# own source common to the three headers
RING_NODES = ("ring_out", "ring_node1", "ring_node2", "xring.vbp")
VBP = "xring.vbp"

NOISE_POINTS = 12
NOISE_FROM = 1e3
NOISE_TO = 1e10
NOISE_PER_DECADE = 5
HOLD_RESISTANCE = 1.0
FLICKER_AT = 1e3
CONTROL_TO = 1e9
PUMP_FLAT_AT = 100e6

# the known-answer check of the method: band 14 is the tt_25c trim's band at N = 16
CHECK_BAND = 14
CHECK_FREQUENCY = 6.4e9
CHECK_STEP = 1e-12
CHECK_JITTER = 0.2e-12
CHECK_PERIODS = 200
CHECK_LAGS = (1, 2, 3, 4)
CHECK_TOLERANCE = 0.3

# the ring's gains to vprop and vbp, each from two held points, vbp forced through 1 Ohm
PROP_STEP = 0.025
VBP_STEP = 0.01

NODE_RETRY_OPTIONS = ("", ".option rshunt=1e12", ".option gminsteps=0 vntol=1e-5 rshunt=1e12",
                      ".option gmin=1e-15 rshunt=1e10")

WORKERS = 6


def ring_lines(corner, band, vint, vprop):
    """The loaded ring in one band with vint and vprop held, as the ring bench loads it."""
    levels = " ".join(f"band{index}" for index in range(5))
    lines = [
        "Vsupply vdd 0 {vdd}",
        f"Vint vint 0 {vint:.6f}",
        f"Vprop vprop 0 {vprop:.6f}",
    ]
    lines += ring.band_lines(band)
    lines += [
        f"Xring vint vprop {levels} ring_out ring_node1 ring_node2 vdd 0 ring",
        "Xdiv2 ring_out half halfb vdd 0 div2",
        "Xbuffer ring_out clk_out vdd 0 buffer",
        f"Cload clk_out 0 {ring.LOAD:.3e}",
    ]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire_scale*cfactor}}" for net in ("ring_out", "ring_node1", "ring_node2", "half", "halfb", "clk_out")]
    return lines


def kick_times(period, start, kicks=KICKS, spacing=KICK_SPACING):
    """Kick instants spacing periods apart, each a further 1/kicks of a period into the cycle."""
    return [start + (number * spacing + number / kicks) * period for number in range(kicks)]


def kick_source(name, node, times, charge, width=KICK_WIDTH, edge=KICK_EDGE):
    """A current source that puts charge into node at each time, as trapezoids of the given width."""
    level = charge / (width - edge)
    points = ["0 0"]
    for time in times:
        points.append(f"{time:.6e} 0 {time + edge:.6e} {level:.6e} {time + width - edge:.6e} {level:.6e} "
                      f"{time + width:.6e} 0")
    return f"{name} 0 {node} pwl(" + " ".join(points) + ")"


def whole_steps(time):
    steps = round(ISF_STEP * 1e15)
    return steps * math.ceil(time * 1e15 / steps) * 1e-15


def ring_transient(corner, band, vint, vprop, tstop, extra, name, vectors):
    lines = ring_lines(corner, band, vint, vprop) + list(extra)
    lines += [
        "* start from the dc point with a kick, since an operating point held by .ic can fail to converge",
        "Istart ring_out 0 pulse(0 200u 0 5p 5p 20p 1u)",
        ".option reltol=1e-5 chgtol=1e-18",
        f".tran {ISF_STEP * 1e12:g}p {tstop * 1e12:.3f}p",
    ]
    return spicerun.run(corner, name, "\n".join(lines), ring.UPPER_LEVELS, vectors, tstop)


def free_period(corner, band, vint, vprop, estimate, name):
    """The ring's period after START_PERIODS, from a short run with the kicked runs' step and tolerances."""
    # the estimate may run about 10% fast
    tstop = whole_steps((START_PERIODS + PERIOD_RUN) * estimate / 0.9)
    data = ring_transient(corner, band, vint, vprop, tstop, [], name, ["v(ring_out)"])
    rises = measure.crossings(data["time"], data["v(ring_out)"], corner.vcm)
    rises = rises[rises > START_PERIODS * estimate * 0.8]
    if len(rises) < 4:
        raise measure.MeasurementError(f"{name}: too few cycles to measure the period")
    return float(np.mean(np.diff(rises))), data["cpu_s"]


def isf_run(corner, band, vint, vprop, period, sign, name):
    """One transient of the ring with charge kicks of the given sign; returns the waveforms and kick times."""
    start = START_PERIODS * period
    count = len(KICKED_NODES)
    times = kick_times(period, start, KICKS * count)
    extra = [kick_source(f"Ikick{index}", node, times[index::count], sign * KICK_CHARGE)
             for index, node in enumerate(KICKED_NODES)]
    tstop = whole_steps(times[-1] + (KICK_SPACING + 1) * period)
    data = ring_transient(corner, band, vint, vprop, tstop, extra, name, [f"v({node})" for node in RING_NODES])
    return data, times


def edge_shifts(times_plus, times_minus):
    """Edge time differences of two runs, edge by edge, with both records trimmed to equal length."""
    count = min(len(times_plus), len(times_minus))
    if count < 2:
        raise measure.MeasurementError("too few edges to compare the two runs")
    plus, minus = np.asarray(times_plus[:count]), np.asarray(times_minus[:count])
    if np.max(np.abs(plus - minus)) > 0.25 * np.median(np.diff(plus)):
        raise measure.MeasurementError("the two runs' edges do not pair up")
    return plus, plus - minus


def kick_steps(edges, difference, kicks, period, settle=SETTLE_PERIODS):
    """The step in the edge difference at each kick, read between settle periods after it and the next kick.

    Returns one value a kick, the mean over the settled edges after it less that before it.
    """
    kicks = list(kicks)
    levels = []
    bounds = kicks + [edges[-1] + period]
    first = np.flatnonzero(edges < kicks[0])
    if len(first) < 2:
        raise measure.MeasurementError("no settled edges before the first kick")
    levels.append(float(np.mean(difference[first[-2:]])))
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = np.flatnonzero((edges > start + settle * period) & (edges < stop))
        if len(inside) < 1:
            raise measure.MeasurementError(f"no settled edge after the kick at {start:.4g} s")
        levels.append(float(np.mean(difference[inside])))
    return np.diff(levels)


def kick_phases(rises, kicks, period):
    """Phase in cycles of each kick's middle after the last rising crossing of the kicked node."""
    phases = []
    for time in kicks:
        before = rises[rises <= time + KICK_WIDTH / 2]
        if not len(before):
            raise measure.MeasurementError(f"no rising edge before the kick at {time:.4g} s")
        phases.append(((time + KICK_WIDTH / 2 - before[-1]) / period) % 1.0)
    return np.array(phases)


def impulse_sensitivity(corner, band, vint, vprop, estimate, tag="noise"):
    """The edge shift per coulomb injected into each kicked node against the phase of the kick.

    Two transients with kicks of +q and -q; half the difference of their edge times keeps the
    odd part of the response, which stays linear at 0.2 fC where a single 1 fC kick does not.
    Returns {node: (phases, seconds per coulomb)} sorted by phase, the period and the record
    that the device noise is read from. The kicks fall at the period that a first, short run
    measures, so that they step evenly through the cycle.
    """
    period, first_cpu = free_period(corner, band, vint, vprop, estimate, f"{tag}_period")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {sign: pool.submit(isf_run, corner, band, vint, vprop, period, sign, f"{tag}_isf_{label}")
                for sign, label in ((1, "plus"), (-1, "minus"))}
        (plus, times), (minus, _) = (runs[1].result(), runs[-1].result())
    level = corner.vcm
    rises_plus = measure.crossings(plus["time"], plus["v(ring_out)"], level)
    rises_minus = measure.crossings(minus["time"], minus["v(ring_out)"], level)
    early = rises_plus[(rises_plus > 2 * period) & (rises_plus < times[0])]
    if len(early) < 4:
        raise measure.MeasurementError("too few cycles before the first kick to measure the period")
    measured = float(np.mean(np.diff(early)))
    edges, difference = edge_shifts(rises_plus, rises_minus)
    steps = kick_steps(edges, difference, times, measured)
    count = len(KICKED_NODES)
    result = {}
    for index, node in enumerate(KICKED_NODES):
        mine = times[index::count]
        node_rises = measure.crossings(plus["time"], plus[f"v({node})"], level)
        phases = kick_phases(node_rises, mine, measured)
        sensitivity = steps[index::count] / 2 / KICK_CHARGE
        order = np.argsort(phases)
        result[node] = (phases[order], sensitivity[order])
    return result, measured, plus, times[0], {"cpu_s": first_cpu + plus["cpu_s"] + minus["cpu_s"]}


def cycle_voltages(record, level, period, before, points=NOISE_POINTS, reference="ring_node1"):
    """The ring's node voltages at evenly spaced phases of the last whole cycle before a time.

    Phase 0 is the rising crossing of the reference node, as for the kicks.
    """
    time_s = record["time"]
    rises = measure.crossings(time_s, record[f"v({reference})"], level)
    rises = rises[rises + period < before]
    if not len(rises):
        raise measure.MeasurementError("no whole cycle before the kicks to read the bias points from")
    phases = np.arange(points) / points
    instants = rises[-1] + phases * period
    voltages = {node: np.interp(instants, time_s, record[f"v({node})"]) for node in RING_NODES}
    return phases, voltages


def held_noise_run(corner, name, lines, vector):
    """A .noise deck of the ring with held nodes, with each of NODE_RETRY_OPTIONS in turn until one runs
    through; returns the record and the name of the run that gave it."""
    for attempt, options in enumerate(NODE_RETRY_OPTIONS):
        label = f"{name}_{attempt}" if attempt else name
        try:
            data = spicerun.run(corner, label, "\n".join(lines + [options]), ring.UPPER_LEVELS, [vector],
                                commands=["setplot noise1"])
            return data, label
        except spicerun.SimulationError as error:
            if attempt == len(NODE_RETRY_OPTIONS) - 1:
                raise
            spicerun.note(f"{label} failed, repeated with '{NODE_RETRY_OPTIONS[attempt + 1]}': "
                          f"{error}".replace("=", " "))
    raise spicerun.SimulationError(f"{name}: no option set to try")


def node_noise_run(corner, band, vint, vprop, held, node, name):
    """Current noise into one ring node with every ring node held at the given voltages.

    Each node is held through a noiseless 1 Ohm resistor, and the noise is read as the input
    noise of a current source into the node, which is the device noise current that reaches it.
    Returns the frequencies and the density in A^2/Hz.
    """
    lines = ring_lines(corner, band, vint, vprop)
    for index, net in enumerate(RING_NODES):
        lines.append(f"Vhold{index} hold{index} 0 {held[net]:.6f}")
        lines.append(f"Rhold{index} {net} hold{index} {HOLD_RESISTANCE:g} noisy=0")
    lines += [
        f"Iinject 0 {node} dc 0 ac 1",
        # klu breaks .noise, so the deck names the sparse solver
        ".options sparse",
        f".noise v({node}) Iinject dec {NOISE_PER_DECADE} {NOISE_FROM:g} {NOISE_TO:g}",
    ]
    # at some held points of the cycle at ff_m40c the operating point finds the off capacitor bits'
    # internal nodes singular; 1 TOhm from every node converges there and moves the density by under
    # 1e-7 where both converge
    data, name = held_noise_run(corner, name, lines, "inoise_spectrum")
    frequency = data.get("frequency")
    if frequency is None or len(frequency) < 2:
        raise spicerun.SimulationError(f"{name}: the noise record holds no frequency column")
    if frequency[0] > NOISE_FROM * 1.001 or frequency[-1] < NOISE_TO * 0.999:
        raise spicerun.SimulationError(f"{name}: the noise record runs from {frequency[0]:.4g} to "
                                       f"{frequency[-1]:.4g} Hz, short of the sweep")
    density = data["inoise_spectrum"] ** 2
    if not np.all(density > 0):
        raise spicerun.SimulationError(f"{name}: a current noise density is not positive")
    return frequency, density, data["cpu_s"]


def split_density(frequency, density, f0, flicker_at=FLICKER_AT):
    """White density near f0 and flicker coefficient (A^2, density times frequency) of one spectrum.

    The flicker term comes from the two lowest frequencies, as B / f + W.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency[0] > flicker_at * 1.001 or frequency[-1] < f0:
        raise measure.MeasurementError("the noise sweep does not reach from the flicker point to f0")
    white = float(np.exp(np.interp(math.log(f0), np.log(frequency), np.log(density))))
    low, next_low = density[0], density[1]
    flicker = (low - next_low) / (1 / frequency[0] - 1 / frequency[1])
    return white, max(float(flicker), 0.0)


def node_noise(corner, band, vint, vprop, phases, voltages, f0, node="ring_node1", tag="noise"):
    """White density at f0 and flicker coefficient at each phase of the cycle, into one node."""
    count = len(phases)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(node_noise_run, corner, band, vint, vprop,
                            {net: float(voltages[net][index]) for net in RING_NODES}, node,
                            f"{tag}_device_{index:02d}") for index in range(count)]
        results = [run.result() for run in runs]
    white, flicker = zip(*(split_density(frequency, density, f0) for frequency, density, _ in results))
    return np.array(white), np.array(flicker), sum(result[2] for result in results)




def ring_noise(corner, band, vint, vprop, frequency, tag="noise"):
    """The ring's timing-noise coefficients in one band, from the kicks and the node noise over a cycle."""
    isf, period, record, first_kick, info = impulse_sensitivity(corner, band, vint, vprop, 1 / frequency, tag)
    phases, voltages = cycle_voltages(record, corner.vcm, period, first_kick)
    white, flicker, cpu = node_noise(corner, band, vint, vprop, phases, voltages, 1 / period, tag=tag)
    # the stage that drives node1 takes ring_out at its input, so a low input leaves the pull-up on
    pull_up = voltages["ring_out"] < corner.vcm
    isf_phases, sensitivity = isf["ring_node1"]
    white_term, flicker_term = noise.ring_coefficients(isf_phases, sensitivity, phases, white, flicker, pull_up)
    return {
        "frequency_hz": 1 / period,
        "white": white_term,
        "flicker": flicker_term,
        "isf_phases": isf_phases,
        "isf_s_per_c": sensitivity,
        "noise_phases": phases,
        "white_a2_per_hz": white,
        "flicker_a2": flicker,
        "pull_up": pull_up,
        "voltages": voltages,
        "cpu_s": info["cpu_s"] + cpu,
    }


def vbp_noise(corner, band, vint, vprop, held, name):
    """Voltage noise on vbp from the header bias, with ring_out, node1 and node2 held at the given voltages.

    Returns the frequencies and the density in V^2/Hz.
    """
    lines = ring_lines(corner, band, vint, vprop)
    for index, net in enumerate(node for node in RING_NODES if node != VBP):
        lines.append(f"Vhold{index} hold{index} 0 {held[net]:.6f}")
        lines.append(f"Rhold{index} {net} hold{index} {HOLD_RESISTANCE:g} noisy=0")
    lines += [
        # .noise needs an input source, and this one drives nothing
        "Vnoise_input noise_input 0 0 ac 1",
        "Rnoise_input noise_input 0 1k",
        # klu breaks .noise, so the deck names the sparse solver
        ".options sparse",
        f".noise v({VBP}) Vnoise_input dec {NOISE_PER_DECADE} {NOISE_FROM:g} {CONTROL_TO:g}",
    ]
    data, label = held_noise_run(corner, name, lines, "onoise_spectrum")
    frequency, density = edges.noise_spectrum(data, label, "onoise_spectrum", NOISE_FROM, CONTROL_TO)
    return frequency, density, data["cpu_s"]


def held_slopes(points, frequencies):
    """The ring's gain to vprop and to vbp in Hz/V from the four held points of ring_gains."""
    if len(points) != 4 or len(frequencies) != 4:
        raise measure.MeasurementError("the ring's gain run needs four points, each with one frequency")
    return {"kvp": ring.slope(frequencies[0], frequencies[1], points[1][1] - points[0][1]),
            "kvbp": ring.slope(frequencies[2], frequencies[3], points[3][2] - points[2][2])}


def gain_points(vint, vprop, vbp):
    """(vint, vprop, vbp) points of ring_gains: vprop below and above, then vbp below and above."""
    return [(vint, vprop - PROP_STEP, vbp), (vint, vprop + PROP_STEP, vbp),
            (vint, vprop, vbp - VBP_STEP), (vint, vprop, vbp + VBP_STEP)]


def ring_gains(corner, band, vint, vprop, vbp, estimate, name):
    """The ring's gain to vprop and to vbp in Hz/V at the given vint, each over two held points in one run."""
    points = gain_points(vint, vprop, vbp)
    length = ring.segment_length(0.9 * estimate)
    starts = [0.0] + [ring.START + number * length for number in range(1, len(points))]
    ends = starts[1:] + [ring.START + len(points) * length]
    steps = 1
    tstop = steps * (round(ends[-1] * 1e12 / steps) + 20) * 1e-12
    body = ring.deck_body(corner, band, [point[:2] for point in points], starts, tstop)
    body += "\n" + "\n".join([f"Vforce force 0 {ring.staircase(starts, [point[2] for point in points])}",
                               f"Rforce force {VBP} 1 noisy=0"])
    data = spicerun.run(corner, name, body, ring.UPPER_LEVELS, ["v(ring_out)", f"v({VBP})"], tstop)
    frequencies = []
    for start, end in zip([ring.START] + starts[1:], ends):
        inside = (data["time"] >= start) & (data["time"] <= end)
        try:
            frequencies.append(ring.count_frequency(data["time"][inside], data["v(ring_out)"][inside], corner.vcm))
        except ring.CounterError as error:
            raise measure.MeasurementError(f"{name}: {error}") from None
    return {**held_slopes(points, frequencies), "frequencies_hz": frequencies, "cpu_s": data["cpu_s"]}


def vprop_noise(corner, name="noise_vprop"):
    """Voltage noise on vprop from R, the vcm buffer and its reference, with the pumps' outputs open."""
    body = "\n".join([
        lpf.supplies(corner),
        lpf.static_hold(corner, 1, 1),
        lpf.filter_instance(corner),
        # .noise needs an input source, and this one drives nothing
        "Vnoise_input noise_input 0 0 ac 1",
        "Rnoise_input noise_input 0 1k",
        # klu breaks .noise, so the deck names the sparse solver
        ".options sparse",
        f".noise v(vprop) Vnoise_input dec {NOISE_PER_DECADE} {NOISE_FROM:g} {CONTROL_TO:g}",
    ])
    data = spicerun.run(corner, name, body, vectors=["onoise_spectrum"], commands=["setplot noise1"])
    frequency, density = edges.noise_spectrum(data, name, "onoise_spectrum", NOISE_FROM, CONTROL_TO)
    return frequency, density, data["cpu_s"]


def pump_noise(corner, which, code, voltage, name):
    """Current noise of one pump into its output held at voltage, with up and dn both on as in the reset
    pulse; the other pump sits at code 0."""
    codes = {other: 0 for other in pump.PUMPS}
    codes[which] = code
    lines = [f"vpump vdd 0 {corner.vdd}"]
    lines += pump.static_slice("noise", True, True, codes, pump.wire_load(corner))
    lines += [
        f"Vhold hold 0 {voltage:.6f}",
        f"Rhold sweep hold {HOLD_RESISTANCE:g} noisy=0",
        "Iinject 0 sweep dc 0 ac 1",
        # klu breaks .noise, so the deck names the sparse solver
        ".options sparse",
        f".noise v(sweep) Iinject dec {NOISE_PER_DECADE} {NOISE_FROM:g} {CONTROL_TO:g}",
    ]
    # the pumps' operating point needs other tolerances at some corners, as in the pump bench
    attempts = (pump.OPTIONS,) + pump.RETRY_OPTIONS
    for attempt, options in enumerate(attempts):
        label = f"{name}_{attempt}" if attempt else name
        try:
            data = spicerun.run(corner, label, "\n".join(lines + [options]), vectors=["inoise_spectrum"],
                                commands=["setplot noise1"])
            frequency, density = edges.noise_spectrum(data, label, "inoise_spectrum", NOISE_FROM, CONTROL_TO)
            return frequency, density, data["cpu_s"]
        except spicerun.SimulationError as error:
            if attempt == len(attempts) - 1:
                raise
            spicerun.note(f"{label} failed with '{options}', repeated with '{attempts[attempt + 1]}': "
                          f"{error}".replace("=", " "))


def flat_and_flicker(frequency, density, flat_at=PUMP_FLAT_AT):
    """White density at flat_at and the flicker coefficient from the two lowest frequencies."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    white = float(np.exp(np.interp(math.log(flat_at), np.log(frequency), np.log(density))))
    flicker = (density[0] - density[1]) / (1 / frequency[0] - 1 / frequency[1])
    return white, max(float(flicker), 0.0)


def on_time(up, dn, offset):
    """Time a reference period that a pump conducts in lock, from its up and dn pulses at zero error.

    At a static offset (positive with ref first) the up pulse runs that much longer, and at a
    negative one the dn pulse. The longer pulse is taken, since the noise run holds both halves on.
    """
    values = [up, dn, offset]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise measure.MeasurementError(f"pulses {up!r} and {dn!r} s at an offset of {offset!r} s are not numbers")
    if up <= 0 or dn <= 0:
        raise measure.MeasurementError(f"pulses of {up * 1e12:.2f} and {dn * 1e12:.2f} ps are not both positive")
    return max(up + max(offset, 0.0), dn + max(-offset, 0.0))


def sources(corner, blocks, mode, result, pulses, tag="noise"):
    """The loop's noise sources at the trim's band and codes and the locked vint, and a note on each.

    pulses holds each pump's up and dn pulse widths in seconds at zero phase error from the PFD
    bench's schedule at the trimmed codes, and the PFD section of the tables the static offset.
    """
    gains = loop.gains(blocks, mode, result.band, result.icode, result.pcode)
    offset = blocks.pfd_offset(gains.n)
    if offset is None:
        raise noise.NoiseError(f"the tables hold no static offset for N {gains.n}, so the pumps have no on-time")
    vcm = blocks.filter.vcm_v
    target = gains.n * blocks.reference_hz
    ring_values = ring_noise(corner, result.band, corner.vcm, corner.vcm, target, tag)
    vbp = float(np.mean(ring_values["voltages"][VBP]))
    held = {net: float(values[0]) for net, values in ring_values["voltages"].items()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(vprop_noise, corner, f"{tag}_vprop"),
                pool.submit(pump_noise, corner, "int", result.icode, gains.vint, f"{tag}_pump_int"),
                pool.submit(pump_noise, corner, "prop", result.pcode, vcm, f"{tag}_pump_prop"),
                pool.submit(vbp_noise, corner, result.band, corner.vcm, corner.vcm, held, f"{tag}_vbp"),
                pool.submit(ring_gains, corner, result.band, gains.vint, vcm, vbp, target, f"{tag}_ring_gains")]
        vprop, pump_int, pump_prop, vbp_density, ring_gain = (run.result() for run in runs)
    timing, edge_cpu = edges.measure_edges(corner, result.band, corner.vcm, target, f"{tag}_edges")
    conducting = {name: on_time(*pulses[name], offset) for name in ("int", "prop")}
    int_white, int_flicker = flat_and_flicker(*pump_int[:2])
    prop_white, prop_flicker = flat_and_flicker(*pump_prop[:2])
    # a pump's charge acts at the PFD's input through the PFD's gain, so its noise is referred there
    # through the current times that gain
    found = [
        noise.ring_source(ring_values["white"], ring_values["flicker"], "ring"),
        noise.control_source("vprop", vprop[0], vprop[1], ring_gain["kvp"], target),
        noise.control_source("vbp", vbp_density[0], vbp_density[1], abs(ring_gain["kvbp"]), target),
        noise.pump_source("pump_int", "integral", int_white, int_flicker, gains.current_int * gains.pfd_int,
                          gains.period, conducting["int"]),
        noise.pump_source("pump_prop", "proportional", prop_white, prop_flicker, gains.current_prop * gains.pfd_prop,
                          gains.period, conducting["prop"]),
    ]
    # the dividers' fb edge and the PFD's up and dn edges fall once a reference period, and the
    # buffer's output edge once an output period
    for block, path, rate in (("divider", "reference", 1 / gains.period), ("pfd", "reference", 1 / gains.period),
                              ("buffer", "output", target)):
        found.append(noise.edge_source(block, path, math.sqrt(timing[block]["white_s2"]),
                                       timing[block]["flicker_s2"], rate))
    details = {
        "gains": gains,
        "ring": ring_values,
        "vprop": vprop,
        "vbp": vbp_density,
        "vbp_v": vbp,
        "ring_gains": ring_gain,
        "pump_int": (int_white, int_flicker),
        "pump_prop": (prop_white, prop_flicker),
        "on_time_s": conducting,
        "offset_s": offset,
        "edges": timing,
        "cpu_s": (ring_values["cpu_s"] + vprop[2] + pump_int[2] + pump_prop[2] + vbp_density[2] + ring_gain["cpu_s"]
                  + edge_cpu),
    }
    return found, details


def noise_current_run(corner, band, vint, vprop, period, sigma, name):
    """The ring with a seeded white current of sd sigma, held for each CHECK_STEP, into node1.

    A second source of the same kind drives a 1 Ohm resistor, whose voltage shows that the
    source is live and of the asked size.
    """
    start = START_PERIODS * period
    # trrandom draws from the seed that the header sets, so the run repeats exactly; a delay before
    # its first draw left it at zero, so it runs from the start and the early edges are dropped
    random = f"trrandom(2 {CHECK_STEP * 1e12:g}p 0 {sigma * 1e6:.4f}u 0)"
    extra = [f"Inoise 0 ring_node1 dc 0 {random}", f"Iprobe 0 probe dc 0 {random}", "Rprobe probe 0 1 noisy=0"]
    tstop = whole_steps(start + CHECK_PERIODS * period)
    data = ring_transient(corner, band, vint, vprop, tstop, extra, name, ["v(ring_out)", "v(probe)"])
    inside = data["time"] > start
    drawn = float(np.std(data["v(probe)"][inside]))
    if abs(drawn / sigma - 1) > 0.1:
        raise measure.MeasurementError(f"{name}: the noise source's sd is {drawn * 1e6:.2f} uA, not "
                                       f"{sigma * 1e6:.2f} uA")
    rises = measure.crossings(data["time"], data["v(ring_out)"], corner.vcm)
    return rises[rises > start], data["cpu_s"]


def accumulated_variance(rises, lags=CHECK_LAGS):
    """Variance of the time over k periods less its mean, for each lag k, and its least-squares slope
    through the origin, in s^2 a period."""
    rises = np.asarray(rises, dtype=float)
    if len(rises) < 4 * max(lags):
        raise measure.MeasurementError(f"{len(rises)} edges are too few for lags up to {max(lags)}")
    variances = np.array([float(np.var(rises[lag:] - rises[:-lag])) for lag in lags])
    lags = np.asarray(lags, dtype=float)
    return variances, float(np.sum(lags * variances) / np.sum(lags * lags))


def write_isf(path, phases, sensitivity):
    lines = ["phase,edge_shift_s_per_c"] + [f"{phase:.6f},{value:.6g}" for phase, value in zip(phases, sensitivity)]
    path.write_text("\n".join(lines) + "\n")


def isf_check(corner, band):
    """Timing variance a period of the ring with a seeded noise current, measured and predicted from the ISF."""
    vcm = corner.vcm
    isf, period, record, first_kick, info = impulse_sensitivity(corner, band, vcm, vcm, 1 / CHECK_FREQUENCY,
                                                                "isf_check")
    phases, sensitivity = isf["ring_node1"]
    write_isf(corner.folder / "isf.csv", phases, sensitivity)
    # white current of one-sided density 2 sigma^2 step, sized to a period jitter near CHECK_JITTER
    mean_square = float(np.mean(sensitivity ** 2))
    sigma = math.sqrt(CHECK_JITTER ** 2 / (mean_square * CHECK_STEP * period))
    rises, cpu = noise_current_run(corner, band, vcm, vcm, period, sigma, "isf_check_noise")
    variances, slope = accumulated_variance(rises)
    predicted = mean_square * sigma ** 2 * CHECK_STEP * period
    return {"measured": slope, "predicted": predicted, "variances": variances, "sigma": sigma, "period": period,
            "edges": len(rises), "cpu_s": info["cpu_s"] + cpu}


def main():
    corner = spicerun.Corner()
    spicerun.note(f"ISF check at {corner.label()}: band {CHECK_BAND} with vint and vprop at vcm, a seeded "
                  "white current into node1 against the ISF's prediction")
    try:
        values = isf_check(corner, CHECK_BAND)
    except (spicerun.SimulationError, measure.MeasurementError, noise.NoiseError) as error:
        print(f"ISF check failed: {error}", file=sys.stderr)
        return 1
    ratio = math.sqrt(values["measured"] / values["predicted"])
    spicerun.note(f"{values['edges']} rising edges at {1 / values['period'] / 1e9:.3f} GHz, noise current sd "
                  f"{values['sigma'] * 1e6:.1f} uA held {CHECK_STEP * 1e12:g} ps, variance over "
                  + " ".join(f"{lag} {value ** 0.5 * 1e15:.1f}" for lag, value in zip(CHECK_LAGS, values["variances"]))
                  + " periods in fs rms")
    spicerun.figure("measured_fs", math.sqrt(values["measured"]) * 1e15)
    spicerun.figure("predicted_fs", math.sqrt(values["predicted"]) * 1e15)
    spicerun.figure("ratio", ratio)
    spicerun.figure("cpu_s", values["cpu_s"])
    if abs(ratio - 1) > CHECK_TOLERANCE:
        print(f"ISF check: the measured jitter is {ratio:.3f} of the prediction, outside "
              f"{CHECK_TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
