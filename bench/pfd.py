import concurrent.futures
import os
import re
import sys

import numpy as np

from bench.measure import MeasurementError, crossings
from bench.spicerun import Corner, SimulationError, figure, note, run

PERIOD = 2.5e-9
EDGE = 20e-12
START = 1e-9
OFFSETS = (2e-12, 5e-12, 10e-12, 20e-12, 40e-12)
LONG = 1e-9
RESOLUTION = 0.02e-12
INT_CODE = 16
PROP_CODE = 17
STEP = 2e-12

# ends and middle of the codes that the trim chooses, integral and proportional
CODES = ((3, 10), (7, 16), (12, 21))
# every run of the code pairs at once; the run slots hold them to the cores
WORKERS = int(os.environ.get("PFD_WORKERS", "7"))
PUMPS = ("int", "prop")
HALVES = ("up", "dn")
LINES = ("up", "upb", "dn", "dnb")
INT_LINES = tuple(f"{line}_int" for line in LINES)
WIRE = "{0.15f*wire_scale*cfactor}"

# charge of a pulse is taken from just before the earlier edge to after the pump's tail has settled
LEAD = 60e-12
TAIL = 300e-12
QUIET = (400e-12, 100e-12)

# gmin stepping never converges with the pumps and bias, so go straight to source stepping; the
# operating point of the bias and both pumps at ff_m40c also needs vntol raised to 10 uV
OPTIONS = ".option gminsteps=0 vntol=1e-5"

# at ff_m40c the transient's operating point fails at some codes, singular at the pumps' cancellation
# devices, and converges with other options, so such a run is repeated with each of these in turn
RETRY_OPTIONS = (".option gminsteps=0", ".option gminsteps=0 vntol=1e-4")
SHUNT = 1e12

# the pump outputs are held through 100 Ohm, because an ideal source right on a capacitive node leaves
# trapezoidal ringing of several uA in its current that never decays
HOLD = 100.0

# the gain run offsets ref against fb over +-10 ps with signs alternating, so that a slow drift of the
# pumps reads as scatter rather than as slope; a cycle's net width repeats within 0.003 ps, so each
# offset is read once
SLOPE_OFFSETS = (0.0, 5e-12, -5e-12, 10e-12, -10e-12)
SLOPE_WARM = 2
SLOPE_STEP = 2e-12

# the local run steps 1.5 ps about the static offset, which leaves its slope within about 0.001
LOCAL_OFFSETS = (0.0, 1.5e-12, -1.5e-12, 3e-12, -3e-12)
LOCAL_SPAN = 3e-12


def schedule():
    """One (offset, enabled) pair for each reference cycle; a positive offset puts ref first.

    The last two cycles hold dn and then up on for LONG, so that each half shows its DC current.
    """
    return [(0.0, True)] * 4 + [(30e-12, False), (-30e-12, False), (0.0, True), (-LONG, True), (LONG, True)]


def sweep_schedule():
    """Cycles of the gain sweep: warm cycles, one cycle at each offset with signs alternating, DC cycles.

    The offsets hold those of the least-squares slope, whose cycles repeat within 0.003 ps.
    """
    offsets = sorted(set(SLOPE_OFFSETS) | {sign * offset for offset in OFFSETS for sign in (1, -1)} | {0.0},
                     key=lambda offset: (abs(offset), -offset))
    return [(0.0, True)] * SLOPE_WARM + [(offset, True) for offset in offsets] + [(-LONG, True), (LONG, True)]


def source(name, node, rises, level):
    """PWL source whose inverse has rising edges at the given times."""
    points = [(0.0, level)]
    for rise in rises:
        points += [(rise - EDGE / 2, level), (rise + EDGE / 2, 0.0),
                   (rise + PERIOD / 2 - EDGE / 2, 0.0), (rise + PERIOD / 2 + EDGE / 2, level)]
    text = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    return f"V{name} {node} 0 pwl({text})"


def enable_source(cycles, level):
    """PWL for en_source, inverted by its driver, switched midway between two ref edges.

    en starts low, so that the operating point holds both flops in reset.
    """
    points = [(0.0, level), (START / 2 - EDGE / 2, level), (START / 2 + EDGE / 2, 0.0 if cycles[0][1] else level)]
    for k in range(1, len(cycles)):
        if cycles[k][1] != cycles[k - 1][1]:
            middle = START + (k - 0.5) * PERIOD
            before, after = points[-1][1], 0.0 if cycles[k][1] else level
            points += [(middle - EDGE / 2, before), (middle + EDGE / 2, after)]
    text = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    return f"Ven en_source 0 pwl({text})"


def static_line(name, level):
    """A static control line: a source through 1 kOhm, about a logic gate's output."""
    return "\n".join([f"V{name}_src {name}_src 0 {level:.4g}", f"R{name}_src {name}_src {name} 1k",
                      f"Cw_{name} {name} 0 {WIRE}"])


def control_lines(vdd, icode=INT_CODE, pcode=PROP_CODE):
    lines = [static_line("bias_en", vdd)]
    lines += [static_line(f"icode{k}", vdd * ((icode >> k) & 1)) for k in range(5)]
    lines += [static_line(f"pcode{k}", vdd * ((pcode >> k) & 1)) for k in range(5)]
    lines += [static_line(name, 0.0) for name in ("cal_up_i", "cal_dn_i", "cal_up_p", "cal_dn_p")]
    return lines


def pump_copy(tag, prop_lines, int_lines, vint="{vdd/2}", vprop="{vdd/2}"):
    """Bias and both pumps as in the analog top, each on its own up, upb, dn and dnb, outputs held at vint and vprop."""
    lines = [f"Xbias_{tag} bias_en iref_i_{tag} iref_p_{tag} vdd_pump 0 bias"]
    for pump, cal, level, cell, steering in (("int", "i", vint, "cpump_int", int_lines),
                                             ("prop", "p", vprop, "cpump", prop_lines)):
        codes = " ".join(f"{pump[0]}code{k}" for k in range(5))
        lines += [f"Xpump_{pump}_{tag} {' '.join(steering)} cal_up_{cal} cal_dn_{cal} {codes} "
                  f"iref_{cal}_{tag} out_{pump}_{tag} vdd_pump 0 {cell}",
                  f"Vout_{pump}_{tag} hold_{pump}_{tag} 0 {level}",
                  f"Rout_{pump}_{tag} hold_{pump}_{tag} out_{pump}_{tag} {HOLD:g}",
                  f"Cw_out_{pump}_{tag} out_{pump}_{tag} 0 {WIRE}",
                  f"Cw_iref_{cal}_{tag} iref_{cal}_{tag} 0 {WIRE}"]
    return lines


def detector(corner, cycles):
    """Supplies, the ref, fb and en sources through kit inverters, and the PFD with its wires."""
    ref_rises = [START + k * PERIOD for k in range(len(cycles))]
    fb_rises = [rise + offset for rise, (offset, _) in zip(ref_rises, cycles)]
    return [
        f"Vpfd vdd_pfd 0 {corner.vdd}",
        f"Vpump vdd_pump 0 {corner.vdd}",
        f"Vbench vdd_bench 0 {corner.vdd}",
        source("ref", "ref_source", ref_rises, corner.vdd),
        source("fb", "fb_source", fb_rises, corner.vdd),
        enable_source(cycles, corner.vdd),
        "",
        "* clock and enable drivers",
        "Xref_driver 0 vdd_bench ref_source ref INVx2_ASAP7_75t_L",
        "Xfb_driver 0 vdd_bench fb_source fb INVx2_ASAP7_75t_L",
        "Xen_driver 0 vdd_bench en_source en INVx2_ASAP7_75t_L",
        "",
        f"Xpfd ref fb en {' '.join(LINES + INT_LINES)} vdd_pfd 0 pfd",
        *[f"Cw_{net} {net} 0 {WIRE}" for net in ("ref", "fb", "en", *LINES, *INT_LINES)],
    ]


def branch_vectors():
    """Channel currents of each steering pair: the switch to out, then the idle switch beside it."""
    names = {}
    for pump in PUMPS:
        names[f"{pump}_up_on"] = f"@n.xpump_{pump}_u.nsw_up[ids]"
        names[f"{pump}_up_off"] = f"@n.xpump_{pump}_u.nsw_idle_up[ids]"
        names[f"{pump}_dn_on"] = f"@n.xpump_{pump}_d.nsw_dn[ids]"
        names[f"{pump}_dn_off"] = f"@n.xpump_{pump}_d.nsw_idle_dn[ids]"
    return names


def circuit(corner, cycles, icode=INT_CODE, pcode=PROP_CODE):
    lines = [
        *detector(corner, cycles),
        "",
        "* static lines",
        *control_lines(corner.vdd, icode, pcode),
        static_line("up_off", 0.0),
        static_line("upb_off", corner.vdd),
        static_line("dn_off", 0.0),
        static_line("dnb_off", corner.vdd),
        "",
        # each half drives its own copy of the pumps, so that its current is read alone; every
        # PFD output still carries the gates of both pumps, as in the analog top
        "* pumps on up and upb",
        *pump_copy("u", ("up", "upb", "dn_off", "dnb_off"), ("up_int", "upb_int", "dn_off", "dnb_off")),
        "",
        "* pumps on dn and dnb",
        *pump_copy("d", ("up_off", "upb_off", "dn", "dnb"), ("up_off", "upb_off", "dn_int", "dnb_int")),
        "",
        ".save all " + " ".join(branch_vectors().values()),
        OPTIONS,
        f".tran 1p {START + len(cycles) * PERIOD:.6e} 0 {STEP:.3g}",
    ]
    return "\n".join(lines)


def load_circuit(corner, toggles):
    """Both pumps and the bias, each steering line driven through 1 kOhm with real edges.

    Lines switch in complementary pairs, as the PFD drives them, at the given times.
    """
    lines = [f"Vpump vdd_pump 0 {corner.vdd}"]
    for line in LINES + INT_LINES:
        rest = 0.0 if line.split("_")[0] in ("up", "dn") else corner.vdd
        points = [(0.0, rest)]
        for time, half in toggles:
            if line.startswith(half):
                level = points[-1][1]
                points += [(time - EDGE / 2, level), (time + EDGE / 2, corner.vdd - level)]
        text = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
        lines += [f"V{line}_src {line}_src 0 pwl({text})", f"R{line}_src {line}_src {line} 1k",
                  f"Cw_{line} {line} 0 {WIRE}"]
    lines += [*control_lines(corner.vdd), *pump_copy("l", LINES, INT_LINES), OPTIONS,
              f".tran 1p {toggles[-1][0] + 2 * TAIL:.6e} 0 {STEP:.3g}"]
    return "\n".join(lines)


def starts_held(corner):
    """True where the gain runs stall at their first maximum step, at the fast corner when cold."""
    return corner.process.lower().startswith("ff") and corner.temp < 0


def run_held(corner, name, body, held=False, **settings):
    """run(), repeated with the next options of RETRY_OPTIONS while the operating point fails, and
    with a shunt on every node and half the maximum step once the transient stalls.

    With held, the first run already takes the shunt, the half step and the last option set,
    which carried every PFD deck at ff_m40c in CI after the first two found no operating point;
    the other sets follow it in turn.
    """
    choices = (OPTIONS,) + RETRY_OPTIONS
    number, shunt = 0, ""
    if held:
        choices = choices[-1:] + choices[:-1]
        shunt = f" rshunt={SHUNT:.0e}"
        body = halved_step(body)
    while True:
        try:
            return run(corner, name, body.replace(OPTIONS, choices[number] + shunt), **settings)
        except SimulationError:
            log = corner.folder / f"{name}.log"
            text = log.read_text() if log.exists() else ""
            # at some codes the step collapses at a reference edge, with the cancellation devices'
            # internal nodes reported singular; 1 TOhm from every node (0.7 pA at vdd) and a 1 ps
            # step carry the run through at tt_25c and ff_m40c
            if "Timestep too small" in text and not shunt:
                shunt = f" rshunt={SHUNT:.0e}"
                body = halved_step(body)
                note(f"{name} stalled with a timestep too small, repeated with rshunt at {SHUNT:.0e} Ohm and "
                     "half the maximum step")
                continue
            if number == len(choices) - 1 or "Transient op failed" not in text:
                raise
            number += 1
            note(f"{name} found no operating point with '{choices[number - 1]}', repeated with "
                 f"'{choices[number]}'".replace("=", " "))


def halved_step(body):
    return re.sub(r"^(\.tran \S+ \S+ 0 )(\S+)$", lambda match: f"{match[1]}{float(match[2]) / 2:.3g}", body,
                  flags=re.MULTILINE)


def _record(time, value):
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("time or value is not numeric") from None
    if time.ndim != 1 or value.shape != time.shape or len(time) < 2:
        raise MeasurementError("time and value must be one-dimensional, of equal length and at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("time or value holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase at every sample")
    return time, value


def _inside(time, start, stop):
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.6g} s to {stop:.6g} s is empty or outside the record "
                               f"{time[0]:.6g} s to {time[-1]:.6g} s")


def high_time(time, value, threshold, start, stop):
    """Time that a waveform spends above threshold within [start, stop)."""
    time, value = _record(time, value)
    _inside(time, start, stop)
    grid = np.arange(start, stop, RESOLUTION)
    return np.count_nonzero(np.interp(grid, time, value) > threshold) * RESOLUTION


def overlap_time(time, first, second, threshold, start, stop):
    """Time that two waveforms spend above threshold together within [start, stop)."""
    time, first = _record(time, first)
    _, second = _record(time, second)
    _inside(time, start, stop)
    grid = np.arange(start, stop, RESOLUTION)
    both = (np.interp(grid, time, first) > threshold) & (np.interp(grid, time, second) > threshold)
    return np.count_nonzero(both) * RESOLUTION


def mean_current(time, current, start, stop):
    """Mean of a current over [start, stop], by the trapezoid rule."""
    time, current = _record(time, current)
    _inside(time, start, stop)
    span = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.trapezoid(np.interp(span, time, current), span) / (stop - start)


def pulse_width(time, current, window, quiet, full):
    """Charge of one current pulse over its half's DC current, in seconds.

    window holds the whole pulse, quiet is a span before it whose mean current is
    taken as the baseline, and full is the DC current of the half, measured from the
    same baseline and with the pulse's sign.
    """
    if not np.isfinite(full) or full == 0:
        raise MeasurementError(f"the DC current {full!r} A is zero or not finite")
    baseline = mean_current(time, current, *quiet)
    charge = (mean_current(time, current, *window) - baseline) * (window[1] - window[0])
    return charge / full


def half_width(time, current, window, quiet, full):
    """Full width at half of the DC current, from the first to the last crossing in window."""
    time, current = _record(time, current)
    _inside(time, *window)
    baseline = mean_current(time, current, *quiet)
    inside = (time >= window[0]) & (time <= window[1])
    rises = crossings(time[inside], current[inside] - baseline, full / 2, "rise")
    falls = crossings(time[inside], current[inside] - baseline, full / 2, "fall")
    if len(rises) == 0 or len(falls) == 0 or falls[-1] <= rises[0]:
        raise MeasurementError("the current pulse never reaches half of its DC current")
    return falls[-1] - rises[0]


def transition_time(time, value, low, high, start, stop):
    """Slowest 20 to 80% transition of a waveform, rising or falling, within [start, stop]."""
    time, value = _record(time, value)
    _inside(time, start, stop)
    inside = (time >= start) & (time <= stop)
    time, value = time[inside], value[inside]
    swing = high - low
    slowest = 0.0
    for first, second, edge in ((0.2, 0.8, "rise"), (0.8, 0.2, "fall")):
        begin = crossings(time, value, low + first * swing, edge)
        end = crossings(time, value, low + second * swing, edge)
        if len(begin) == 0 or len(end) == 0 or end[-1] <= begin[0]:
            raise MeasurementError(f"no full {edge} between {start:.6g} s and {stop:.6g} s")
        slowest = max(slowest, end[np.searchsorted(end, begin[0])] - begin[0])
    return slowest


def branch_overlap(time, on, off, window, quiet):
    """Width error of a steering pair within window, positive where both branches conduct together.

    It is the time that the switch to out carries over half the pair's current less the time that
    the idle switch carries under half; the idle switch carries all of it over quiet.
    """
    time, on = _record(time, on)
    _, off = _record(time, off)
    _inside(time, *window)
    full = mean_current(time, np.abs(off), *quiet)
    if not full > 0:
        raise MeasurementError(f"the idle branch carries {full:.4g} A before the pulse, not a current")
    grid = np.arange(window[0], window[1], RESOLUTION)
    on_time = np.count_nonzero(np.abs(np.interp(grid, time, on)) > full / 2) * RESOLUTION
    off_time = np.count_nonzero(np.abs(np.interp(grid, time, off)) < full / 2) * RESOLUTION
    if on_time == 0 or off_time == 0:
        raise MeasurementError("the steering pair never hands its current over")
    return on_time - off_time


def windows(k, offset):
    """The pulse window and the quiet window of cycle k."""
    ref = START + k * PERIOD
    earlier, later = min(ref, ref + offset), max(ref, ref + offset)
    return (earlier - LEAD, later + TAIL), (earlier - QUIET[0], earlier - QUIET[1])


def full_currents(time, currents, cycles):
    """DC current of each pump's source and sink, from the cycles that hold one half on for LONG."""
    full = {}
    for half, offset in (("up", LONG), ("dn", -LONG)):
        marked = [k for k, cycle in enumerate(cycles) if cycle[0] == offset]
        if len(marked) != 1:
            raise MeasurementError(f"the schedule holds {len(marked)} cycles of offset {offset:.3g} s, not one")
        first = START + marked[0] * PERIOD + min(offset, 0.0)
        for pump in PUMPS:
            trace = currents[f"{half}_{pump}"]
            on = mean_current(time, trace, first + 0.45 * LONG, first + 0.95 * LONG)
            baseline = mean_current(time, trace, first - 0.4 * LONG, first - 0.1 * LONG)
            full[f"{half}_{pump}"] = on - baseline
            if not full[f"{half}_{pump}"] > 0:
                raise MeasurementError(f"the DC current of {half}_{pump} reads {full[f'{half}_{pump}']:.4g} A, "
                                       "not positive")
    return full


def cycle_rows(waves, cycles, vdd):
    """Voltage and current widths of up and dn in every cycle, and the DC currents.

    waves holds time, v(up), v(upb), v(dn), v(dnb), the currents up_int, up_prop, dn_int and dn_prop,
    each positive when its half drives the output, and the branch currents of each steering pair,
    int_up_on and int_up_off and so on.
    """
    time = waves["time"]
    currents = {f"{half}_{pump}": waves[f"{half}_{pump}"] for half in HALVES for pump in PUMPS}
    full = full_currents(time, currents, cycles)
    threshold = vdd / 2
    rows = []
    for k, (offset, enabled) in enumerate(cycles):
        if abs(offset) >= LONG:
            continue
        window, quiet = windows(k, offset)
        row = {"offset": offset, "enabled": enabled}
        inside = (time >= window[0]) & (time < window[1])
        for net in HALVES:
            row[net] = high_time(time, waves[f"v({net})"], threshold, *window)
            row[net + "b"] = (window[1] - window[0]) - high_time(time, waves[f"v({net}b)"], threshold, *window)
            row[net + "_peak"] = np.max(waves[f"v({net})"][inside])
        row["overlap"] = overlap_time(time, waves["v(up)"], waves["v(dn)"], threshold, *window)
        for name, trace in currents.items():
            row[name] = pulse_width(time, trace, window, quiet, full[name])
        if enabled:
            for pump in PUMPS:
                for half in HALVES:
                    row[f"{pump}_{half}_overlap"] = branch_overlap(time, waves[f"{pump}_{half}_on"],
                                                                   waves[f"{pump}_{half}_off"], window, quiet)
        rows.append(row)
    return rows, full


def net_gain(offsets, nets):
    """Smallest and largest slope of net width against phase error between neighbouring offsets."""
    offsets = np.asarray(offsets, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if offsets.ndim != 1 or nets.shape != offsets.shape or len(offsets) < 3:
        raise MeasurementError("at least three offsets with one net width each are needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(nets))):
        raise MeasurementError("an offset or a net width is not finite")
    order = np.argsort(offsets)
    offsets, nets = offsets[order], nets[order]
    if np.any(np.diff(offsets) <= 0) or offsets[0] >= 0 or offsets[-1] <= 0:
        raise MeasurementError("the offsets repeat or do not span both signs")
    slopes = np.diff(nets) / np.diff(offsets)
    return float(np.min(slopes)), float(np.max(slopes))


def gain_slope(offsets, nets):
    """Least-squares slope of net width against phase error."""
    offsets = np.asarray(offsets, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if offsets.ndim != 1 or nets.shape != offsets.shape:
        raise MeasurementError("offsets and net widths must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(nets))):
        raise MeasurementError("an offset or a net width is not finite")
    if len(np.unique(offsets)) < 3:
        raise MeasurementError(f"{len(np.unique(offsets))} distinct offsets are too few for a slope")
    centred = offsets - np.mean(offsets)
    return float(np.sum(centred * (nets - np.mean(nets))) / np.sum(centred ** 2))


def slope_schedule(offsets=SLOPE_OFFSETS, dc=True):
    """Cycles of a gain run: warm cycles, one at each offset, then dn and up held on for LONG.

    Without dc the run has no DC cycles and takes its pumps' currents from another run at the same codes.
    """
    cycles = [(0.0, True)] * SLOPE_WARM + [(offset, True) for offset in offsets]
    return cycles + [(-LONG, True), (LONG, True)] if dc else cycles


def slope_circuit(corner, cycles, icode, pcode, vint, vprop, step=SLOPE_STEP):
    """The PFD driving one bias and both pumps, as in the analog top, outputs held at vint and vprop."""
    lines = [
        *detector(corner, cycles),
        "",
        "* static lines",
        *control_lines(corner.vdd, icode, pcode),
        "",
        "* pumps",
        *pump_copy("s", LINES, INT_LINES, vint=f"{vint:.6g}", vprop=f"{vprop:.6g}"),
        "",
        OPTIONS,
        f".tran 1p {START + len(cycles) * PERIOD:.6e} 0 {step:.3g}",
    ]
    return "\n".join(lines)


def net_widths(waves, cycles, full=None):
    """The offsets, each pump's mean net width at each, and the DC currents of the pumps' halves.

    waves holds time and int and prop, each pump's output current, positive into the output. The
    DC currents come from the cycles that hold a half on for LONG, or from full where the run has none.
    """
    time = waves["time"]
    currents = {}
    for pump in PUMPS:
        currents[f"up_{pump}"] = np.asarray(waves[pump], dtype=float)
        currents[f"dn_{pump}"] = -currents[f"up_{pump}"]
    if full is None:
        full = full_currents(time, currents, cycles)
    for name in currents:
        value = full.get(name) if isinstance(full, dict) else None
        if not (isinstance(value, float) and value > 0 and np.isfinite(value)):
            raise MeasurementError(f"the DC current of {name} is missing or not positive")
    offsets = sorted({offset for k, (offset, _) in enumerate(cycles) if k >= SLOPE_WARM and abs(offset) < LONG})
    if not offsets:
        raise MeasurementError("the cycles hold no offset to measure")
    nets = {}
    for pump in PUMPS:
        mean = (full[f"up_{pump}"] + full[f"dn_{pump}"]) / 2
        nets[pump] = []
        for offset in offsets:
            marked = [k for k, cycle in enumerate(cycles) if k >= SLOPE_WARM and cycle[0] == offset]
            nets[pump].append(float(np.mean([pulse_width(time, waves[pump], *windows(k, offset), mean)
                                             for k in marked])))
    return [float(offset) for offset in offsets], nets, full


def slope_nets(waves, cycles):
    """Mean net width of each pump at each offset, over the mean of its source and sink currents.

    Each pump's least-squares slope is taken over the offsets of SLOPE_OFFSETS alone.
    """
    offsets, nets, full = net_widths(waves, cycles)
    result = {"offsets_s": offsets, "full": full}
    chosen = [number for number, offset in enumerate(offsets) if offset in SLOPE_OFFSETS]
    for pump in PUMPS:
        result[f"{pump}_net_s"] = nets[pump]
        result[pump] = gain_slope([offsets[number] for number in chosen], [nets[pump][number] for number in chosen])
    return result


def static_offset(offsets, nets, bias=0.0):
    """Phase error at which a pump's net width plus bias crosses zero, between neighbouring offsets.

    In lock the integral pump's net charge over a period is zero, so its crossing is the loop's
    static offset, with bias the width that its idle current adds over a period. Of several
    crossings the one nearest zero error is taken.
    """
    offsets = np.asarray(offsets, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if offsets.ndim != 1 or nets.shape != offsets.shape or len(offsets) < 2:
        raise MeasurementError("a static offset needs at least two offsets with one net width each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(nets)) and np.isfinite(bias)):
        raise MeasurementError("an offset, a net width or the bias is not finite")
    order = np.argsort(offsets)
    offsets, values = offsets[order], nets[order] + bias
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("the offsets repeat")
    found = list(offsets[values == 0])
    for k in np.flatnonzero(values[:-1] * values[1:] < 0):
        found.append(offsets[k] - values[k] * (offsets[k + 1] - offsets[k]) / (values[k + 1] - values[k]))
    if not found:
        raise MeasurementError(f"the net width does not cross zero between {offsets[0] * 1e12:.1f} and "
                               f"{offsets[-1] * 1e12:.1f} ps")
    return float(min(found, key=abs))


def local_slope(offsets, nets, centre, span=LOCAL_SPAN):
    """Least-squares slope of net width against phase error within span of centre.

    Four or more distinct offsets must lie within the span, on both sides of centre.
    """
    offsets = np.asarray(offsets, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if offsets.ndim != 1 or nets.shape != offsets.shape:
        raise MeasurementError("offsets and net widths must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(offsets)) and np.isfinite(centre)):
        raise MeasurementError("an offset or the centre is not finite")
    inside = np.abs(offsets - centre) <= span * (1 + 1e-6)
    chosen = np.unique(offsets[inside])
    if len(chosen) < 4 or chosen[0] >= centre or chosen[-1] <= centre:
        raise MeasurementError(f"{len(chosen)} offsets within {span * 1e12:g} ps of {centre * 1e12:.2f} ps, "
                               "too few or all on one side, for a local slope")
    return gain_slope(offsets[inside], nets[inside])


def gain_run(corner, name, cycles, icode, pcode, vint, vprop, held):
    """One gain run's offsets, net widths and DC currents, and its CPU seconds."""
    vectors = [f"i(vout_{pump}_s)" for pump in PUMPS]
    waves = run_held(corner, name, slope_circuit(corner, cycles, icode, pcode, vint, vprop), held=held,
                     vectors=vectors, tstop=START + len(cycles) * PERIOD)
    currents = {"time": waves["time"], **{pump: waves[f"i(vout_{pump}_s)"] for pump in PUMPS}}
    return currents, waves["cpu_s"]


def local_slopes(corner, icode, pcode, vint, vprop, centre, full, name, held):
    """Each pump's slope within LOCAL_SPAN of centre, from one run at LOCAL_OFFSETS about it.

    The run holds no DC cycles, so full gives the DC currents of a run at the same codes and voltages.
    """
    cycles = slope_schedule([centre + offset for offset in LOCAL_OFFSETS], dc=False)
    waves, cpu = gain_run(corner, name, cycles, icode, pcode, vint, vprop, held)
    offsets, nets, _ = net_widths(waves, cycles, full)
    result = {"local_offsets_s": offsets, "cpu_s": cpu}
    for pump in PUMPS:
        result[f"{pump}_local_net_s"] = nets[pump]
        result[f"{pump}_local"] = local_slope(offsets, nets[pump], centre)
    return result


def charge_slopes(corner, icode, pcode, vint, vprop, name, bias=0.0):
    """Each pump's gain from phase error to net width, over +-10 ps and about the static offset.

    The PFD drives both pumps and the bias at icode and pcode, with the integral output held at vint
    and the proportional at vprop. The first run gives the least-squares slopes over +-10 ps and the
    static offset, where the integral pump's net width plus bias crosses zero; the second the local
    slopes about it. The result also holds cpu_s, both runs' CPU seconds.
    """
    held = starts_held(corner)
    cycles = slope_schedule()
    waves, cpu = gain_run(corner, name, cycles, icode, pcode, vint, vprop, held)
    result = slope_nets(waves, cycles)
    result["offset_s"] = static_offset(result["offsets_s"], result["int_net_s"], bias)
    result.update(local_slopes(corner, icode, pcode, vint, vprop, result["offset_s"], result["full"],
                               f"{name}_local", held))
    result["cpu_s"] += cpu
    return result


def gain_sweep(corner, icode, pcode):
    """Net widths from 0 to +-40 ps, the least-squares, neighbouring and local slopes of each pump.

    The local slopes are read about the static offset that the sweep itself gives, where the integral
    pump's net width crosses zero; the pumps' idle current is not in it.
    """
    held = starts_held(corner)
    cycles = sweep_schedule()
    waves, cpu = gain_run(corner, f"pfd_sweep_{icode}_{pcode}", cycles, icode, pcode, corner.vcm, corner.vcm,
                          held)
    result = slope_nets(waves, cycles)
    for pump in PUMPS:
        result[f"{pump}_neighbours"] = net_gain(result["offsets_s"], result[f"{pump}_net_s"])
    result["offset_s"] = static_offset(result["offsets_s"], result["int_net_s"])
    result.update(local_slopes(corner, icode, pcode, corner.vcm, corner.vcm, result["offset_s"], result["full"],
                               f"pfd_local_{icode}_{pcode}", held))
    result["cpu_s"] += cpu
    return result


def figures(rows, vdd):
    """Figures of the PFD from its cycles; the pulse figures hold one value for each pump."""
    enabled = [row for row in rows[1:] if row["enabled"]]
    aligned = [row for row in enabled if row["offset"] == 0.0]
    disabled = [row for row in rows if not row["enabled"]]
    if len(aligned) < 2 or not disabled:
        raise MeasurementError("the cycles hold too few aligned or disabled cycles to measure")
    result = {"reset_ps": np.mean([row["overlap"] for row in aligned]) * 1e12}
    for name in ("up_pulse_ps", "dn_pulse_ps", "pulse_difference_ps"):
        result[name] = {}
    for pump in PUMPS:
        up = np.mean([row[f"up_{pump}"] for row in aligned])
        dn = np.mean([row[f"dn_{pump}"] for row in aligned])
        result["up_pulse_ps"][pump] = up * 1e12
        result["dn_pulse_ps"][pump] = dn * 1e12
        result["pulse_difference_ps"][pump] = abs(up - dn) * 1e12
    quiet = all(max(row["up_peak"], row["dn_peak"]) < 0.1 * vdd
                and max(abs(row[f"{half}_{pump}"]) for half in HALVES for pump in PUMPS) < 1e-12
                for row in disabled)
    result["en_off_ok"] = 1.0 if quiet else 0.0
    result["complement_width_error_ps"] = max(abs(row[f"{pump}_{half}_overlap"]) for row in enabled
                                              for pump in PUMPS for half in HALVES) * 1e12
    return result


def line_load(time, current, toggles, vdd):
    """Mean charge that a line draws over its swings at the given times, against vdd, in farads."""
    if len(toggles) == 0:
        raise MeasurementError("a line load needs at least one swing")
    charges = []
    for when in toggles:
        quiet = (when - 2 * LEAD - QUIET[1], when - QUIET[1])
        charges.append(abs(pulse_width(time, current, (when - LEAD, when + TAIL), quiet, 1.0)))
    return float(np.mean(charges)) / vdd


def loads(corner):
    """Charge drawn by each steering line over a full swing, against vdd, in farads."""
    toggles = [(0.3e-9, "up"), (0.3e-9 + 2 * TAIL, "up"), (0.3e-9 + 4 * TAIL, "dn"), (0.3e-9 + 6 * TAIL, "dn")]
    vectors = [f"i(v{line}_src)" for line in LINES + INT_LINES]
    waves = run_held(corner, "pfd_load", load_circuit(corner, toggles), vectors=vectors,
                     tstop=toggles[-1][0] + 2 * TAIL)
    result = {}
    for line in LINES + INT_LINES:
        times = [when for when, half in toggles if line.startswith(half)]
        result[line] = line_load(waves["time"], waves[f"i(v{line}_src)"], times, corner.vdd)
    return result, waves["cpu_s"]


def measure(corner, icode, pcode):
    """Cycle rows, DC currents, edges, PFD power (W) and CPU (s) of the PFD under its pumps at the codes."""
    cycles = schedule()
    tstop = START + len(cycles) * PERIOD
    branches = branch_vectors()
    vectors = [f"v({line})" for line in LINES + INT_LINES] + ["i(vpfd)"]
    vectors += [f"i(vout_{pump}_{tag})" for tag in "ud" for pump in PUMPS]
    vectors += list(branches.values())
    waves = run_held(corner, f"pfd_{icode}_{pcode}", circuit(corner, cycles, icode, pcode), vectors=vectors,
                     tstop=tstop, held=starts_held(corner))
    for pump in PUMPS:
        waves[f"up_{pump}"] = waves[f"i(vout_{pump}_u)"]
        waves[f"dn_{pump}"] = -waves[f"i(vout_{pump}_d)"]
    for name, vector in branches.items():
        waves[name] = waves[vector]
    rows, full = cycle_rows(waves, cycles, corner.vdd)
    time = waves["time"]

    # edges and power over the aligned cycles after the first
    aligned = [k for k, (offset, enabled) in enumerate(cycles) if k > 0 and enabled and offset == 0.0]
    edges = {}
    half_widths = {name: [] for name in full}
    for k in aligned:
        window, quiet = windows(k, 0.0)
        for line in LINES + INT_LINES:
            edges[line] = max(edges.get(line, 0.0),
                              transition_time(time, waves[f"v({line})"], 0.0, corner.vdd, *window))
        for name in full:
            half_widths[name].append(half_width(time, waves[name], window, quiet, full[name]))
    power = -np.mean([mean_current(time, waves["i(vpfd)"], START + (k - 0.5) * PERIOD, START + (k + 0.5) * PERIOD)
                      for k in aligned]) * corner.vdd
    half_widths = {name: float(np.mean(values)) for name, values in half_widths.items()}
    return rows, full, edges, half_widths, power, waves["cpu_s"]


def report_codes(icode, pcode, rows, full, half_widths, values, sweep):
    """Notes and figures of one pair of codes; every printed value is judged."""
    note(f"integral code {icode}, proportional code {pcode}")
    for name, value in full.items():
        note(f"{name} DC current {value * 1e6:.2f} uA, half-current width at zero error "
             f"{half_widths[name] * 1e12:.1f} ps")
    for row in rows:
        text = (f"offset {row['offset'] * 1e12:+.1f} ps en {int(row['enabled'])}: "
                f"up {row['up'] * 1e12:.1f} ps, dn {row['dn'] * 1e12:.1f} ps, overlap {row['overlap'] * 1e12:.1f} ps, "
                + ", ".join(f"{name} {row[name] * 1e12:.2f} ps" for name in full))
        if row["enabled"]:
            text += ", branch overlap " + ", ".join(f"{pump} {half} {row[f'{pump}_{half}_overlap'] * 1e12:+.2f} ps"
                                                    for pump in PUMPS for half in HALVES)
        note(text)
    for pump in PUMPS:
        note(f"{pump} net width " + ", ".join(f"{offset * 1e12:+.0f} ps {net * 1e12:+.3f} ps" for offset, net
                                              in zip(sweep["offsets_s"], sweep[f"{pump}_net_s"])))
    for name, value in values.items():
        if isinstance(value, dict):
            for pump in PUMPS:
                note(f"{name} of the {pump} pump at code {icode if pump == 'int' else pcode} follows")
                figure(name, value[pump])
        else:
            figure(name, value)
    for pump in PUMPS:
        code = icode if pump == "int" else pcode
        note(f"least-squares slope of the {pump} pump at code {code} over +-10 ps, then its smallest and "
             "largest slope between neighbouring offsets follow")
        figure("gain_slope", sweep[pump])
        figure("gain_min", sweep[f"{pump}_neighbours"][0])
        figure("gain_max", sweep[f"{pump}_neighbours"][1])
    note(f"static offset {sweep['offset_s'] * 1e12:+.2f} ps, where the integral pump's net width crosses zero in "
         "the sweep (its idle current left out); net width at " + ", ".join(
             f"{offset * 1e12:+.2f}" for offset in sweep["local_offsets_s"]) + " ps, integral " + ", ".join(
             f"{net * 1e12:+.3f}" for net in sweep["int_local_net_s"]) + ", proportional " + ", ".join(
             f"{net * 1e12:+.3f}" for net in sweep["prop_local_net_s"]) + " ps")
    for pump in PUMPS:
        code = icode if pump == "int" else pcode
        note(f"local slope of the {pump} pump at code {code} within {LOCAL_SPAN * 1e12:g} ps of the static offset "
             f"follows, {sweep[f'{pump}_local'] / sweep[pump]:.3f} times its least-squares slope")
        figure("gain_local", sweep[f"{pump}_local"])


def main():
    corner = Corner()
    note(f"pfd at {corner.label()}, ref and fb at 400 MHz through kit inverters, both pumps on every output "
         f"at codes {', '.join(f'{icode} and {pcode}' for icode, pcode in CODES)}")
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            loading = pool.submit(loads, corner)
            runs = [(icode, pcode, pool.submit(measure, corner, icode, pcode),
                     pool.submit(gain_sweep, corner, icode, pcode)) for icode, pcode in CODES]
            load, cpu = loading.result()
            edges, power, results = {}, [], []
            for icode, pcode, measured, swept in runs:
                rows, full, edge, half_widths, watts, pulse_cpu = measured.result()
                values = figures(rows, corner.vdd)
                sweep = swept.result()
                results.append((icode, pcode, rows, full, half_widths, values, sweep))
                cpu += pulse_cpu + sweep["cpu_s"]
                power.append(watts)
                for line in LINES + INT_LINES:
                    edges[line] = max(edges.get(line, 0.0), edge[line])
    except (SimulationError, MeasurementError) as error:
        print(str(error).replace("=", " "), file=sys.stderr)
        return 1
    note("pulse widths are charge over the DC current of the half, net widths charge over the mean of both")
    for result in results:
        report_codes(*result)
    for line in LINES + INT_LINES:
        figure(f"load_{line}_ff", load[line] * 1e15)
    note("each edge figure is the proportional pump's line, then the integral pump's")
    for line in LINES:
        figure(f"edge_{line}_ps", edges[line] * 1e12)
        figure(f"edge_{line}_ps", edges[f"{line}_int"] * 1e12)
    figure("power_uw", max(power) * 1e6)
    figure("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
