"""Timing noise of the dividers', the PFD's and the buffer's edges, for the jitter estimate."""

import concurrent.futures
import dataclasses
import math

import numpy as np

from bench import divider, measure, pfd, spicerun

NOISE_FROM = 1e3
NOISE_TO = 1e12
NOISE_PER_DECADE = 5
TRIP_STEP = 2e-3
TRIP_SETTLE = 1e-9
TRIP_RAMP = 10e-9
TRIP_RAMP_STEP = 5e-12
HOLD_RESISTANCE = 1.0

# the divider's and the buffer's transient runs the ring from its supply ramp for three fb periods
CHAIN_MODE = 1
CHAIN_PERIODS = 3
CHAIN_STEP = 1e-12
CHAIN_SETTLED = 3e-9

# one PFD cycle at zero phase error, with the pumps and bias on up, upb, dn and dnb as in the PFD bench
PFD_CYCLES = [(0.0, True)]

CHAIN_OPTIONS = ("", ".option rshunt=1e12", ".option rshunt=1e12 gminsteps=0 vntol=1e-5")
# the last line keeps ngspice's gmin stepping, which found the up predriver's .noise operating point
# at ff_m40c where every line with gminsteps=0 failed
GMIN_STEPPING = ".option vntol=1e-4"
PFD_OPTIONS = (pfd.OPTIONS, f"{pfd.OPTIONS} rshunt=1e12") + pfd.RETRY_OPTIONS + (GMIN_STEPPING,)

# Some PFD decks find no operating point with the options ahead of the one that carries them, and each
# failed attempt spends about four CPU minutes on a transient operating point, so at a corner where
# that was seen a deck starts with the option line that carried it there.
# The first entry comes from an earlier CI run. In the CI run on a clean clone of 46e1bd4 the next six
# failed at ff_m40c with each of the first three option lines, at about four CPU minutes each, before
# '.option gminsteps=0 vntol=1e-4'; the last three ran with that line when run alone.
CARRIED = {
    "ff_m40c": {("ref flop q", "noise"): ".option gminsteps=0 vntol=1e-4",
                ("ref flop q", "trip"): ".option gminsteps=0 vntol=1e-4",
                ("ref flop s2", "trip"): ".option gminsteps=0 vntol=1e-4",
                ("ref flop s2", "noise"): ".option gminsteps=0 vntol=1e-4",
                ("fb flop s2", "trip"): ".option gminsteps=0 vntol=1e-4",
                ("fb flop s2", "noise"): ".option gminsteps=0 vntol=1e-4",
                ("fb flop q", "trip"): ".option gminsteps=0 vntol=1e-4",
                # run one at a time outside signoff on the netlist of e1ebe44, with the trip from the ramp
                ("up driver", "noise"): ".option gminsteps=0 vntol=1e-4",
                ("dn predriver", "noise"): ".option gminsteps=0 vntol=1e-4",
                ("dn driver", "noise"): ".option gminsteps=0 vntol=1e-4",
                # run alone outside signoff on the netlist of e1ebe44, whose circuits 6e3ddc3 keeps, with
                # the trip from the ramp (0.358 V); every line with gminsteps=0 failed, and this one took
                # 23 CPU s
                ("up predriver", "noise"): GMIN_STEPPING},
}

# PFD stages whose DC trip sweep stalled at a corner: at ff_m40c the up predriver's and up driver's
# with every option line near 0.35 V on the up flop's s1 node (CI runs on clean clones of 46e1bd4 and
# e1ebe44), and the dn predriver's with the option line that had carried it before (e1ebe44); the dn
# driver's, whose sweep that run did not finish, joins them, since its ramp ran through alone; their
# trip point comes from a ramp there (trip_point)
RAMPED = {"ff_m40c": ("up predriver", "up driver", "dn predriver", "dn driver")}

WORKERS = 6


@dataclasses.dataclass(frozen=True)
class Stage:
    block: str
    name: str
    input: str
    output: str
    edge: str
    free: tuple = ()
    clocked: bool = False
    gate: str = ""


# the edges that reach the PFD (fb rising), the pumps (up and dn rising) and the load (clk_out rising)
STAGES = (
    Stage("divider", "div2 discharge", "ring_out", "xdiv2.x", "fall", clocked=True),
    Stage("divider", "div2 output", "xdiv2.x", "half", "rise"),
    Stage("divider", "flop4 discharge", "half", "xdiv789.xflop4.x", "fall", clocked=True),
    Stage("divider", "flop4 q", "xdiv789.xflop4.x", "xdiv789.q4", "rise"),
    Stage("divider", "flop4 qb", "xdiv789.q4", "xdiv789.qb4", "fall"),
    Stage("divider", "fb driver", "xdiv789.qb4", "fb", "rise"),
    Stage("pfd", "ref flop s2", "ref", "xpfd.s2_up", "fall"),
    Stage("pfd", "ref flop q", "xpfd.s2_up", "xpfd.q_up", "rise"),
    Stage("pfd", "up predriver", "xpfd.q_up", "xpfd.up_n", "fall", ("xpfd.up_pass",)),
    Stage("pfd", "up driver", "xpfd.up_n", "up", "rise", ("xpfd.up_pass",)),
    Stage("pfd", "fb flop s2", "fb", "xpfd.s2_dn", "fall"),
    Stage("pfd", "fb flop q", "xpfd.s2_dn", "xpfd.q_dn", "rise"),
    Stage("pfd", "dn predriver", "xpfd.q_dn", "xpfd.dn_n", "fall", ("xpfd.dn_pass",)),
    Stage("pfd", "dn driver", "xpfd.dn_n", "dn", "rise", ("xpfd.dn_pass",)),
    # control feeds bias_in through rbias, so the first stage carries rbias's noise as well
    Stage("buffer", "buffer first", "xbuffer.control", "xbuffer.first", "rise", ("xbuffer.bias_in",),
          gate="xbuffer.bias_in"),
    Stage("buffer", "buffer second", "xbuffer.first", "xbuffer.second", "fall"),
    Stage("buffer", "buffer output", "xbuffer.second", "clk_out", "rise"),
)
BLOCKS = ("divider", "pfd", "buffer")

# every node of a block but the series nodes inside its stacks; a stage's deck holds all of them at
# their voltages in the transient except its own input, output and inner nodes, since the TSPC
# flops' dynamic nodes and the PFD's latches give no operating point when left free
FLOP = ("s1", "s2", "x")
STATE = {
    "divider": ("ring_out", "half", "halfb", "fb", "xdiv789.d0",
                *(f"xdiv2.{node}" for node in FLOP),
                *(f"xdiv789.xflop{index}.{node}" for index in range(5) for node in FLOP),
                *(f"xdiv789.{node}{index}" for index in range(5) for node in ("q", "qb"))),
    "pfd": ("ref", "fb", "up", "upb", "dn", "dnb", "xpfd.rb", "xpfd.reset_n", "xpfd.reset_en",
            *(f"xpfd.{node}_{side}" for side in ("up", "dn") for node in ("s1", "s2", "s3", "s4", "q", "qb")),
            *(f"xpfd.{side}_{node}" for side in ("up", "dn") for node in ("n", "pass", "mid"))),
    "buffer": ("ring_out", "clk_out", *(f"xbuffer.{node}" for node in ("bias_in", "first", "second", "control"))),
}


def held_nodes(stage):
    return [node for node in STATE[stage.block] if node not in (stage.input, stage.output, *stage.free)]


def transient_nodes(block):
    nodes = list(STATE[block])
    if block == "divider":
        nodes += STATE["buffer"]
    return list(dict.fromkeys(nodes))


def divider_lines(corner):
    """div2 and div789 with fb's loads, as the divider bench's ring run has them."""
    vdd = corner.vdd
    return [
        f"Vsupply vdd 0 {vdd}",
        f"Vbench vdd_bench 0 {vdd}",
        f"Vmode0 mode0_source 0 {vdd * (CHAIN_MODE & 1)}",
        "Rmode0 mode0_source mode0 1k",
        f"Vmode1 mode1_source 0 {vdd * (CHAIN_MODE >> 1)}",
        "Rmode1 mode1_source mode1 1k",
        "Xdiv2 ring_out half halfb vdd 0 div2",
        "Xdiv789 half mode0 mode1 fb vdd 0 div789",
        "Xpfd_load 0 vdd_bench fb pfd_load INVx2_ASAP7_75t_L",
        "Xcounter_load 0 vdd_bench fb counter_load INVx2_ASAP7_75t_L",
        *[f"Cwire_{net} {net} 0 {{0.15f*wire_scale*cfactor}}" for net in ("ring_out", "half", "halfb", "fb")],
    ]


def buffer_lines(corner):
    return [
        f"Vsupply vdd 0 {corner.vdd}",
        "Xbuffer ring_out clk_out vdd 0 buffer",
        f"Cload clk_out 0 {divider.LOAD:.3e}",
        *[f"Cwire_{net} {net} 0 {{0.15f*wire_scale*cfactor}}" for net in ("ring_out", "clk_out")],
    ]


def pfd_lines(corner):
    """The PFD with both pumps and the bias on its outputs, as in the PFD bench, with en high."""
    lines = [
        f"Vpfd vdd_pfd 0 {corner.vdd}",
        f"Vpump vdd_pump 0 {corner.vdd}",
        f"Ven en 0 {corner.vdd}",
        f"Xpfd ref fb en {' '.join(pfd.LINES + pfd.INT_LINES)} vdd_pfd 0 pfd",
        *[f"Cw_{net} {net} 0 {pfd.WIRE}" for net in ("ref", "fb", "en", *pfd.LINES, *pfd.INT_LINES)],
        *pfd.control_lines(corner.vdd),
        pfd.static_line("up_off", 0.0),
        pfd.static_line("upb_off", corner.vdd),
        pfd.static_line("dn_off", 0.0),
        pfd.static_line("dnb_off", corner.vdd),
        *pfd.pump_copy("u", ("up", "upb", "dn_off", "dnb_off"), ("up_int", "upb_int", "dn_off", "dnb_off")),
        *pfd.pump_copy("d", ("up_off", "upb_off", "dn", "dnb"), ("up_off", "upb_off", "dn_int", "dnb_int")),
    ]
    return lines


def chain_transient(corner, band, vint, frequency, name):
    """The ring in one band driving the dividers and the buffer, from the divider bench's ring run."""
    tstop = divider.RING_RAMP + CHAIN_PERIODS * divider.ratio(CHAIN_MODE) / frequency
    tstop = CHAIN_STEP * math.ceil(tstop / CHAIN_STEP)
    body = divider.ring_circuit(corner, band, vint, CHAIN_MODE, tstop, CHAIN_STEP)
    nodes = transient_nodes("divider")
    return spicerun.run(corner, name, body, divider.RING_LEVELS, [f"v({node})" for node in nodes], tstop)


def pfd_transient(corner, name):
    body = pfd.circuit(corner, PFD_CYCLES)
    tstop = pfd.START + len(PFD_CYCLES) * pfd.PERIOD
    nodes = transient_nodes("pfd")
    # the PFD bench's own retries: at ff_m40c the transient operating point of this deck fails with
    # the plain options
    return pfd.run_held(corner, name, body, held=pfd.starts_held(corner), vectors=[f"v({node})" for node in nodes],
                        tstop=tstop)


def crossing(time_s, voltage, level, edge, after):
    """The last crossing of level on the given edge after a time, with the slope there.

    The slope is the difference across the two samples that bracket the crossing.
    """
    time_s, voltage = np.asarray(time_s, dtype=float), np.asarray(voltage, dtype=float)
    times = measure.crossings(time_s, voltage, level, edge)
    times = times[times > after]
    if not len(times):
        raise measure.MeasurementError(f"no {edge} crossing of {level:.3f} V after {after:.3g} s")
    index = int(np.searchsorted(time_s, times[-1]))
    slope = (voltage[index] - voltage[index - 1]) / (time_s[index] - time_s[index - 1])
    return float(times[-1]), float(slope)


def edge_points(corner, data, block, after):
    """For each stage of a block, its output's slew at vdd/2 and every node's voltage at that moment."""
    points = {}
    for stage in STAGES:
        if stage.block != block:
            continue
        time_s = data["time"]
        moment, slope = crossing(time_s, data[f"v({stage.output})"], corner.vcm, stage.edge, after)
        held = {node: float(np.interp(moment, time_s, data[f"v({node})"]))
                for node in (stage.input, *held_nodes(stage))}
        points[stage.name] = {"time_s": moment, "slew_v_per_s": abs(slope), "held": held}
    return points


def pfd_options(corner, stage, analysis):
    """The PFD's option lines for one deck (analysis trip or noise), in the order tried at this corner."""
    first = CARRIED.get(corner.name, {}).get((stage.name, analysis))
    if first is None:
        return PFD_OPTIONS
    return (first,) + tuple(line for line in PFD_OPTIONS if line != first)


def block_deck(corner, stage, analysis):
    if stage.block == "pfd":
        return pfd_lines(corner), (), pfd_options(corner, stage, analysis)
    if stage.block == "buffer":
        return buffer_lines(corner), (), CHAIN_OPTIONS
    return divider_lines(corner), ["div789.sp"], CHAIN_OPTIONS


def held_lines(levels):
    return [f"Vheld{index} {node} 0 {level:.6f}" for index, (node, level) in enumerate(levels.items())]


def trip_point(corner, stage, held, name):
    """Input level at which the stage's output crosses vdd/2.

    A PFD stage is swept in DC, except where its sweep stalled with every option line at the
    corner (RAMPED); there, and wherever the sweep fails with every option line, the trip point
    comes from a slow ramp in a transient from rest, as for the dividers and the buffer.
    """
    lines, includes, options = block_deck(corner, stage, "trip")
    context = {node: level for node, level in held.items() if node != stage.input}
    lines = lines + held_lines(context)
    if stage.block != "pfd" or stage.name in RAMPED.get(corner.name, ()):
        return ramped_trip(corner, stage, lines, includes, name)
    try:
        return swept_trip(corner, stage, lines, includes, options, name)
    except spicerun.SimulationError as error:
        spicerun.note(f"{name}: no DC sweep with any option line ({error}), so the trip point comes from a "
                      "slow ramp in a transient from rest".replace("=", " "))
        return ramped_trip(corner, stage, lines, includes, f"{name}_ramp")


def swept_trip(corner, stage, lines, includes, options, name):
    lines = lines + [f"Vstage {stage.input} 0 0", f".dc Vstage 0 {corner.vdd:.4f} {TRIP_STEP:g}"]
    data = spicerun.run_options(corner, name, "\n".join(lines), options, includes=includes,
                                vectors=[f"v({stage.output})"])
    sweep = data.get("v-sweep")
    if sweep is None or len(sweep) < 3:
        raise spicerun.SimulationError(f"{name}: the DC sweep holds no input column")
    return single_crossing(sweep, data[f"v({stage.output})"], corner.vcm, name), data["cpu_s"]


def ramped_trip(corner, stage, lines, includes, name):
    """The trip point from a slow ramp of the input in a transient from rest.

    At ff_m40c the DC sweeps of the divider's decks stall after their first point, and a transient
    from rest needs no operating point. The ramp moves 0.07 V a nanosecond, so the output lags
    its gate by well under a millivolt. The level is read at the gate, which rbias and the coupling
    capacitor put 0.6 ns behind control in the buffer's first stage and which sits at control's
    level in DC.
    """
    tstop = TRIP_SETTLE + TRIP_RAMP
    gate = stage.gate or stage.input
    lines = lines + [
        f"Vstage {stage.input} 0 pwl(0 0 {TRIP_SETTLE:.4e} 0 {tstop:.4e} {corner.vdd:.4f})",
        f".tran {TRIP_RAMP_STEP:.3e} {tstop:.4e} 0 {TRIP_RAMP_STEP:.3e} uic",
    ]
    data = spicerun.run(corner, name, "\n".join(lines), includes, [f"v({gate})", f"v({stage.output})"], tstop)
    late = data["time"] > TRIP_SETTLE
    time_s, output = data["time"][late], data[f"v({stage.output})"][late]
    moment = single_crossing(time_s, output, corner.vcm, name)
    return float(np.interp(moment, time_s, data[f"v({gate})"][late])), data["cpu_s"]


def single_crossing(scale, output, vcm, name):
    """Where on the scale the output crosses vcm, which it must do once."""
    edge = "fall" if output[0] > output[-1] else "rise"
    levels = measure.crossings(scale, output, vcm, edge)
    if len(levels) != 1:
        raise measure.MeasurementError(f"{name}: the output crosses vdd/2 {len(levels)} times over the sweep")
    return float(levels[0])


def noise_spectrum(data, name, column, start=NOISE_FROM, stop=NOISE_TO):
    """Frequency and density of one .noise record, which must cover start to stop."""
    frequency = data.get("frequency")
    if frequency is None or len(frequency) < 2 or column not in data:
        raise spicerun.SimulationError(f"{name}: the noise record holds no {column} against frequency")
    if frequency[0] > start * 1.001 or frequency[-1] < stop * 0.999:
        raise spicerun.SimulationError(f"{name}: the noise record runs from {frequency[0]:.4g} to "
                                       f"{frequency[-1]:.4g} Hz, short of the sweep")
    density = data[column] ** 2
    if not np.all(density > 0):
        raise spicerun.SimulationError(f"{name}: a noise density is not positive")
    return frequency, density


def split(frequency, density):
    """Flicker coefficient (density times frequency) from the two lowest points, and the variance of the rest.

    The rest is integrated over the whole sweep, so the stage's own output pole sets its bandwidth.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    flicker = max(float((density[0] - density[1]) / (1 / frequency[0] - 1 / frequency[1])), 0.0)
    white = np.maximum(density - flicker / frequency, 0.0)
    return float(np.trapezoid(white * frequency, np.log(frequency))), flicker


def static_noise(corner, stage, held, trip, name):
    """Output noise voltage of a stage held at its trip point: white variance in V^2 and flicker in V^2.

    Over its slew at vdd/2 in the transient it gives the stage's timing noise.
    """
    lines, includes, options = block_deck(corner, stage, "noise")
    context = {node: level for node, level in held.items() if node != stage.input}
    lines = lines + held_lines(context) + [
        f"Vstage {stage.input} 0 dc {trip:.6f} ac 1",
        # klu breaks .noise, so the deck names the sparse solver
        ".options sparse",
        f".noise v({stage.output}) Vstage dec {NOISE_PER_DECADE} {NOISE_FROM:g} {NOISE_TO:g}",
    ]
    data = spicerun.run_options(corner, name, "\n".join(lines), options, includes=includes,
                                vectors=["onoise_spectrum"], commands=["setplot noise1"])
    variance, flicker = split(*noise_spectrum(data, name, "onoise_spectrum"))
    return variance, flicker, data["cpu_s"]


def held_output_lines(corner, stage, held):
    return held_lines(held) + [
        f"Vhold hold 0 {corner.vcm:.6f}",
        f"Rhold {stage.output} hold {HOLD_RESISTANCE:g} noisy=0",
        f"Iinject 0 {stage.output} dc 0 ac 1",
    ]


def clocked_noise(corner, stage, held, name):
    """Current noise into a clocked discharge held at vdd/2 with its gates as in the transient there.

    A TSPC flop's clocked discharge has its pull-up off, so it has no trip point to be held at.
    Returns the white density in A^2/Hz read at the top of its flat part, the flicker coefficient in
    A^2 and the DC current that the devices draw from the held output.
    """
    lines, includes, options = block_deck(corner, stage, "noise")
    lines = lines + held_output_lines(corner, stage, held)
    deck = lines + [
        ".options sparse",
        f".noise v({stage.output}) Iinject dec {NOISE_PER_DECADE} {NOISE_FROM:g} {NOISE_TO:g}",
    ]
    data = spicerun.run_options(corner, name, "\n".join(deck), options, includes=includes,
                                vectors=["inoise_spectrum"], commands=["setplot noise1"])
    frequency, density = noise_spectrum(data, name, "inoise_spectrum")
    flicker = max(float((density[0] - density[1]) / (1 / frequency[0] - 1 / frequency[1])), 0.0)
    white = float(np.median(np.maximum(density - flicker / frequency, 0.0)[frequency >= 1e8]))
    sweep = lines + [f".dc Vhold {corner.vcm:.6f} {corner.vcm + TRIP_STEP:.6f} {TRIP_STEP:g}"]
    current = spicerun.run_options(corner, f"{name}_current", "\n".join(sweep), options, includes=includes,
                                   vectors=["i(vhold)"])
    drawn = abs(float(current["i(vhold)"][0]))
    if not drawn > 0:
        raise measure.MeasurementError(f"{name}: the held discharge draws no current")
    return white, flicker, drawn, data["cpu_s"] + current["cpu_s"]


def clocked_timing(white, flicker, current, slew, vdd):
    """Timing variance and flicker coefficient of a discharge from its current noise.

    The edge lasts about vdd over its slew; over that time the noise adds a charge of variance
    white / 2 times the duration, which delays the edge by that charge over the current.
    """
    duration = vdd / slew
    return white * duration / (2 * current ** 2), flicker * (duration / current) ** 2


def stage_timing(corner, stage, point, tag):
    """White timing variance in s^2 and flicker coefficient in s^2 of one stage, with its figures."""
    name = f"{tag}_{stage.name.replace(' ', '_')}"
    slew = point["slew_v_per_s"]
    if not slew > 0:
        raise measure.MeasurementError(f"{name}: the output has no slew at vdd/2")
    if stage.clocked:
        white, flicker, current, cpu = clocked_noise(corner, stage, point["held"], name)
        variance, coefficient = clocked_timing(white, flicker, current, slew, corner.vdd)
        level = current
    else:
        trip, cpu = trip_point(corner, stage, point["held"], f"{name}_trip")
        voltage, flicker, more = static_noise(corner, stage, point["held"], trip, name)
        variance, coefficient = voltage / slew ** 2, flicker / slew ** 2
        level, cpu = trip, cpu + more
    return {"stage": stage, "white_s2": variance, "flicker_s2": coefficient, "slew_v_per_s": slew,
            "level": level, "cpu_s": cpu}


def block_sums(stages):
    """Each block's white timing variance and flicker coefficient, its stages adding independently."""
    sums = {block: {"white_s2": 0.0, "flicker_s2": 0.0, "stages": []} for block in BLOCKS}
    for result in stages:
        entry = sums[result["stage"].block]
        entry["white_s2"] += result["white_s2"]
        entry["flicker_s2"] += result["flicker_s2"]
        entry["stages"].append(result)
    return sums


def measure_edges(corner, band, vint, frequency, tag="edges"):
    """The dividers', the PFD's and the buffer's timing noise, each summed over its stages."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        chain = pool.submit(chain_transient, corner, band, vint, frequency, f"{tag}_chain")
        detector = pool.submit(pfd_transient, corner, f"{tag}_pfd")
        chain_data, detector_data = chain.result(), detector.result()
    points = edge_points(corner, chain_data, "divider", CHAIN_SETTLED)
    points.update(edge_points(corner, chain_data, "buffer", CHAIN_SETTLED))
    points.update(edge_points(corner, detector_data, "pfd", pfd.START - pfd.EDGE))
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(stage_timing, corner, stage, points[stage.name], tag) for stage in STAGES]
        results = [run.result() for run in runs]
    sums = block_sums(results)
    cpu = chain_data["cpu_s"] + detector_data["cpu_s"] + sum(result["cpu_s"] for result in results)
    return sums, cpu
