"""Measurements on simulated waveforms, in SI units; every failure raises MeasurementError."""

import math

import numpy as np


class MeasurementError(RuntimeError):
    pass


def _samples(time, values, name="voltage"):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"time or {name} is not numeric") from None
    if time.ndim != 1 or values.ndim != 1:
        raise MeasurementError(f"time and {name} must be one-dimensional")
    if len(time) != len(values):
        raise MeasurementError(f"time has {len(time)} samples but {name} has {len(values)}")
    if len(time) < 2:
        raise MeasurementError(f"{len(time)} samples are too few to measure")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"time or {name} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase at every sample")
    return time, values


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def _count(value, name, smallest):
    try:
        whole = int(value)
    except (TypeError, ValueError):
        whole = None
    if isinstance(value, bool) or whole is None or whole != value or whole < smallest:
        raise MeasurementError(f"{name} must be a whole number of at least {smallest}, not {value!r}")
    return whole


def crossings(time, voltage, level, edge="rise"):
    """Times where voltage crosses level on the given edge, linearly interpolated."""
    time, voltage = _samples(time, voltage)
    level = _finite(level, "level")
    above = voltage >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _whole_cycles(time, voltage, level, skip, minimum_cycles):
    skip = _count(skip, "skip", 0)
    minimum_cycles = _count(minimum_cycles, "minimum_cycles", 1)
    rises = crossings(time, voltage, level, "rise")[skip:]
    cycles = len(rises) - 1
    if cycles < minimum_cycles:
        raise MeasurementError(f"{max(cycles, 0)} whole cycles after skipping {skip} edges, "
                               f"fewer than the {minimum_cycles} asked: the waveform is short or stopped")

    # a steady wave rises within a period of the record's end, so a longer tail means it stopped
    period = (rises[-1] - rises[0]) / cycles
    tail = np.asarray(time, dtype=float)[-1] - rises[-1]
    if tail > 2 * period:
        raise MeasurementError(f"no rising edge in the last {tail / period:.1f} periods: the waveform stopped")
    return rises


def frequency(time, voltage, level, skip=0, minimum_cycles=8, tolerance=None):
    """Mean frequency over the whole cycles between the first and last rising crossing.

    skip drops that many start-up rising crossings. tolerance, when given, is the
    largest deviation of any period from the mean, as a fraction of the mean.
    """
    rises = _whole_cycles(time, voltage, level, skip, minimum_cycles)
    periods = np.diff(rises)
    mean = periods.mean()
    if tolerance is not None:
        tolerance = _finite(tolerance, "tolerance")
        deviation = np.max(np.abs(periods - mean)) / mean
        if deviation > tolerance:
            raise MeasurementError(f"period varies by {100 * deviation:.3g}% of its mean, "
                                   f"more than {100 * tolerance:.3g}%")
    return 1 / mean


def cycles_between(time, voltage, level, start, stop):
    """Fractional number of cycles between start and stop, from phase interpolated between rising crossings."""
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if stop <= start:
        raise MeasurementError(f"window ends at {stop:.6g} s, not after its start at {start:.6g} s")
    rises = crossings(time, voltage, level, "rise")
    if len(rises) < 2 or start < rises[0] or stop > rises[-1]:
        raise MeasurementError("the window is not inside the rising crossings, so its phase is unknown")
    phase = np.interp([start, stop], rises, np.arange(len(rises)))
    return float(phase[1] - phase[0])


def duty(time, voltage, level, skip=0, minimum_cycles=8):
    """High time over period in percent, over whole cycles from a rising crossing to the next."""
    rises = _whole_cycles(time, voltage, level, skip, minimum_cycles)
    falls = crossings(time, voltage, level, "fall")

    # rises and falls of one level alternate, so each cycle holds one fall
    falls = falls[np.searchsorted(falls, rises[0]):][:len(rises) - 1]
    high = np.sum(falls - rises[:-1])
    return 100 * high / (rises[-1] - rises[0])


def worst_duty(duties):
    """The duty cycle farthest from 50% and its index, as (percent, index)."""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or len(duties) == 0:
        raise MeasurementError("no duty cycles to compare")
    if not np.all(np.isfinite(duties)):
        raise MeasurementError("a duty cycle is not finite")
    index = int(np.argmax(np.abs(duties - 50)))
    return float(duties[index]), index


def phase_errors(time, reference, feedback, level, skip=0):
    """For each reference rising edge, the nearest feedback rising edge less that edge.

    Positive when feedback is late. skip drops that many start-up reference edges.
    A reference edge outside the span of feedback edges is left out, because its
    nearest feedback edge may lie beyond the record. An error beyond half a period
    wraps to the neighbouring edge.
    """
    skip = _count(skip, "skip", 0)
    edges = crossings(time, reference, level, "rise")[skip:]
    returned = crossings(time, feedback, level, "rise")
    if len(returned) < 2:
        raise MeasurementError(f"the feedback has {len(returned)} rising edges, too few to compare")
    edges = edges[(edges >= returned[0]) & (edges <= returned[-1])]
    if len(edges) == 0:
        raise MeasurementError("no reference edge lies between feedback edges")
    after = np.clip(np.searchsorted(returned, edges), 1, len(returned) - 1)
    late = returned[after] - edges
    early = returned[after - 1] - edges
    return np.where(np.abs(early) <= np.abs(late), early, late)


def settled_phase_error(errors, cycles):
    """Largest magnitude of the phase error over the last cycles entries, in seconds."""
    cycles = _count(cycles, "cycles", 1)
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < cycles:
        raise MeasurementError(f"{errors.size} phase errors, fewer than the last {cycles} asked")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("a phase error is not finite")
    return float(np.max(np.abs(errors[-cycles:])))


def _reference_grid(time, f_ref, harmonics, periods, points_per_period):
    """Checked counts and a uniform grid over the record's last whole reference periods."""
    harmonics = _count(harmonics, "harmonics", 1)
    periods = _count(periods, "periods", 1)
    points_per_period = _count(points_per_period, "points_per_period", 4 * harmonics)
    whole = math.floor((time[-1] - time[0]) * f_ref + 1e-9)
    if whole < periods:
        raise MeasurementError(f"the record holds {whole} whole reference periods, fewer than the {periods} asked")
    count = periods * points_per_period
    grid = time[-1] - periods / f_ref + np.arange(count) / (points_per_period * f_ref)
    return harmonics, periods, points_per_period, grid


def reference_spur_dbc(time, control, f_ref, kvco_hz_per_v, harmonics=3, periods=16, points_per_period=2048):
    """Worst reference sideband in dBc from control ripple, as (dBc, harmonic).

    The record's final reference periods, as many as periods asks, are resampled
    onto a uniform grid, and the ripple amplitude A_k at k f_ref gives the
    narrowband FM sideband 20 log10(kvco A_k / (2 k f_ref)) for k from 1 to harmonics.
    """
    time, control = _samples(time, control, "control")
    f_ref = _finite(f_ref, "f_ref")
    kvco = _finite(kvco_hz_per_v, "kvco_hz_per_v")
    if f_ref <= 0 or kvco <= 0:
        raise MeasurementError("f_ref and kvco_hz_per_v must be positive")
    harmonics, periods, points_per_period, grid = _reference_grid(time, f_ref, harmonics, periods, points_per_period)
    count = len(grid)
    ripple = np.interp(grid, time, control)

    # remove drift through the end points: for a periodic ripple on a ramp the ends differ by the ramp alone
    ripple -= ripple[0] + (control[-1] - ripple[0]) * np.arange(count) / count

    spectrum = np.fft.rfft(ripple)
    orders = np.arange(1, harmonics + 1)
    amplitude = 2 * np.abs(spectrum[orders * periods]) / count
    if not np.any(amplitude > 0):
        raise MeasurementError("the control voltage has no ripple at the reference harmonics")
    with np.errstate(divide="ignore"):
        sideband = 20 * np.log10(kvco * amplitude / (2 * orders * f_ref))
    worst = int(np.argmax(sideband))
    return float(sideband[worst]), int(orders[worst])


def reference_sidebands(time, vint, vprop, f_ref, kvi, kvp, harmonics=4, periods=20, points_per_period=2048):
    """Reference sidebands at the output from the ripple on vint and vprop, one dict for each harmonic k.

    The record's final reference periods, as many as periods asks, are resampled onto a
    uniform grid. Each node then loses the straight line through its means over the first
    and the last period, which removes a drift and leaves a periodic ripple as it was, even
    where a window's end falls on a narrow pulse. The complex coefficients V_k,
    with x = |V_k| cos(2 pi k f_ref t + arg V_k) from the window's start, give the frequency
    modulation kvi Vint_k + kvp Vprop_k in Hz, and the narrow-band sideband relative to the
    carrier is its magnitude over 2 k f_ref.
    """
    time, vint = _samples(time, vint, "vint")
    _, vprop = _samples(time, vprop, "vprop")
    f_ref = _finite(f_ref, "f_ref")
    kvi = _finite(kvi, "kvi")
    kvp = _finite(kvp, "kvp")
    if f_ref <= 0:
        raise MeasurementError("f_ref must be positive")
    if kvi == 0 and kvp == 0:
        raise MeasurementError("kvi and kvp are both zero")
    harmonics, periods, points_per_period, grid = _reference_grid(time, f_ref, harmonics, periods, points_per_period)
    count = len(grid)
    orders = np.arange(1, harmonics + 1)
    coefficients = {}
    for name, values in (("vint", vint), ("vprop", vprop)):
        wave = np.interp(grid, time, values)
        if periods > 1:
            first, last = np.mean(wave[:points_per_period]), np.mean(wave[-points_per_period:])
            wave = wave - (last - first) * np.arange(count) / (count - points_per_period)
        spectrum = np.fft.rfft(wave)
        coefficients[name] = 2 * spectrum[orders * periods] / count

    rows = []
    for index, k in enumerate(orders):
        scale = 2 * k * f_ref
        integral = kvi * coefficients["vint"][index]
        proportional = kvp * coefficients["vprop"][index]
        total = integral + proportional
        with np.errstate(divide="ignore"):
            decibels = [float(20 * np.log10(abs(value) / scale)) for value in (total, integral, proportional)]
        rows.append({"k": int(k), "vint": complex(coefficients["vint"][index]),
                     "vprop": complex(coefficients["vprop"][index]), "fm_hz": complex(total),
                     "relative": float(abs(total) / scale), "dbc": decibels[0], "int_dbc": decibels[1],
                     "prop_dbc": decibels[2]})
    return rows


def _window(time, values, start, stop):
    start = time[0] if start is None else _finite(start, "start")
    stop = time[-1] if stop is None else _finite(stop, "stop")
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.6g} s to {stop:.6g} s is empty or outside the record "
                               f"{time[0]:.6g} s to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    return span, np.interp(span, time, values)


def supply_power(time, branch_current, supply_voltage, start=None, stop=None):
    """Average power that a supply delivers over a window, in watts, by the trapezoid rule.

    branch_current is ngspice's i(Vname): current into the source's positive node, negative while it delivers.
    """
    time, branch_current = _samples(time, branch_current, "branch_current")
    supply_voltage = _finite(supply_voltage, "supply_voltage")
    span, current = _window(time, branch_current, start, stop)
    power = -supply_voltage * np.trapezoid(current, span) / (span[-1] - span[0])
    if power <= 0:
        raise MeasurementError(f"the supply absorbs {-power:.4g} W on average: the current has the wrong sign")
    return float(power)


def clean_rises(time, voltage, level, low):
    """Rising crossings of level, each counted only once the signal has fallen below low since the last.

    A glitch that returns above level without reaching low adds no edge.
    """
    time, voltage = _samples(time, voltage)
    level = _finite(level, "level")
    low = _finite(low, "low")
    if low >= level:
        raise MeasurementError(f"low {low:.4g} V must lie below level {level:.4g} V")
    rises = crossings(time, voltage, level, "rise")
    dips = time[:-1][voltage[:-1] < low]
    kept = []
    armed_after = -math.inf
    for edge in rises:
        position = np.searchsorted(dips, edge) - 1
        if position >= 0 and dips[position] > armed_after:
            kept.append(edge)
            armed_after = edge
    return np.array(kept)


def edges_per_period(clock_edges, divided_edges):
    """Clock edges in each period of the divided clock, from one divided edge up to the next."""
    clock = np.asarray(clock_edges, dtype=float)
    divided = np.asarray(divided_edges, dtype=float)
    if clock.ndim != 1 or divided.ndim != 1:
        raise MeasurementError("edge lists must be one-dimensional")
    if len(divided) < 2:
        raise MeasurementError(f"{len(divided)} divided edges hold no whole period")
    if not (np.all(np.isfinite(clock)) and np.all(np.isfinite(divided))):
        raise MeasurementError("an edge time is not finite")
    if np.any(np.diff(divided) <= 0) or np.any(np.diff(clock) <= 0):
        raise MeasurementError("edge times do not increase")
    if len(clock) == 0 or clock[0] > divided[0] or clock[-1] < divided[-1]:
        raise MeasurementError("the clock edges do not span the divided periods")
    counts = np.searchsorted(clock, divided[1:]) - np.searchsorted(clock, divided[:-1])
    return counts.astype(int)


def count_error(counts, ratio):
    """Worst difference between a period's clock edge count and the ratio, as a whole number."""
    ratio = _count(ratio, "ratio", 1)
    counts = np.asarray(counts)
    if counts.ndim != 1 or len(counts) == 0:
        raise MeasurementError("no periods were counted")
    return int(np.max(np.abs(counts.astype(int) - ratio)))
