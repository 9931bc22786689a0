"""Ring oscillator bench: band table, gains, supply sensitivity, power and the buffer's duty."""

import concurrent.futures
import math
import resource
import sys
import time

import numpy as np

from bench import measure, spicerun
from bench.spicerun import figure, note

UPPER_LEVELS = ["ring_stage.sp", "ring.sp"]
BANDS = 32
WINDOW = 0.12
PROP_OFFSET = 0.06
F_LOW = 5.6e9
F_HIGH = 7.2e9
F_CENTRE = 6.4e9
LOAD = 10e-15
WORKERS = 2

# start-up and counting
SKIP_EDGES = 1
CYCLES = 4
START = 0.3e-9

# the slowest band at the slowest corner runs near 3.3 GHz
F_FLOOR_TOP = 7.0e9
F_FLOOR_BOTTOM = 3.0e9

# supply step and duty run
SUPPLY_STEP = 0.01
DUTY_RUN = 30e-9
DUTY_WINDOW = 5e-9
DUTY_SETTLED = 0.1
DUTY_CYCLES = 16


class CounterError(RuntimeError):
    pass


def floor_frequency(band):
    """A frequency below that of the band at any corner, which sets the run length."""
    top, bottom = 1 / F_FLOOR_TOP, 1 / F_FLOOR_BOTTOM
    return 1 / (top + (bottom - top) * band / (BANDS - 1))


def count_frequency(time_s, voltage, level):
    """Mean frequency over whole cycles after start-up."""
    try:
        return measure.frequency(time_s, voltage, level, skip=SKIP_EDGES, minimum_cycles=CYCLES)
    except measure.MeasurementError as error:
        raise CounterError(str(error)) from None


def staircase(times, values):
    """PWL that holds each value from its start time, with 10 ps steps between."""
    points = [f"0 {values[0]:.6f}"]
    for start, before, value in zip(times[1:], values, values[1:]):
        points.append(f"{start - 10e-12:.6e} {before:.6f} {start:.6e} {value:.6f}")
    return "pwl(" + " ".join(points) + ")"


def supply_of(corner, point):
    return point[2] if len(point) > 2 else corner.vdd


RETRY_OPTIONS = ".option gminsteps=0 vntol=1e-5"

# a 2 ps maximum step halves the CPU time of the runs that only fit or count; against 1 ps it moved
# the ring frequency by 0.1% and the divider delay by 0.2 ps at band 0 and tt_25c, with the same counts
COARSE_STEP = 2e-12


def band_lines(band):
    """The band code's five static lines, each driven through 1 kOhm."""
    lines = []
    for index in range(5):
        lines.append(f"Vband{index} band{index}_source 0 {'{vdd}' if (band >> index) & 1 else 0}")
        lines.append(f"Rband{index} band{index}_source band{index} 1k")
    return lines


def deck_body(corner, band, points, starts, tstop, options="", max_step=1e-12, copies=None):
    """One loaded ring in one band, stepped through (vint, vprop) or (vint, vprop, ring supply) points.

    copies, when given, holds subcircuit definitions and the names that stand for ring and buffer.
    """
    definitions, cells = copies or ("", {})
    levels = " ".join(f"band{index}" for index in range(5))
    if all(len(point) == 2 for point in points):
        supply = "{vdd}"
    else:
        supply = staircase(starts, [supply_of(corner, point) for point in points])
    lines = [
        "Vsupply vdd 0 {vdd}",
        f"Vring vdd_ring 0 {supply}",
        f"Vint vint 0 {staircase(starts, [point[0] for point in points])}",
        f"Vprop vprop 0 {staircase(starts, [point[1] for point in points])}",
    ]
    lines += band_lines(band)
    lines += [
        "",
        definitions,
        f"Xring vint vprop {levels} ring_out ring_node1 ring_node2 vdd_ring 0 {cells.get('ring', 'ring')}",
        "Xdiv2 ring_out half halfb vdd 0 div2",
        f"Xbuffer ring_out clk_out vdd 0 {cells.get('buffer', 'buffer')}",
        f"Cload clk_out 0 {LOAD:.3e}",
        "",
    ]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire_scale*cfactor}}" for net in ("ring_out", "ring_node1", "ring_node2", "half", "halfb", "clk_out")]
    lines += [
        "",
        "* start from the dc point with a kick, since an operating point held by .ic can fail to converge",
        "Ikick ring_out 0 pulse(0 200u 0 5p 5p 20p 1u)",
        options,
        f".tran {round(max_step * 1e12)}p {round(tstop * 1e12)}p",
    ]
    return "\n".join(lines)


def segment_length(frequency, skip=SKIP_EDGES):
    return float(f"{(skip + CYCLES + 1) / frequency:.3e}")


def simulate(corner, name, band, points, length, vectors, max_step=1e-12, copies=None):
    """Run the points in turn, each held for length after a first one that also covers start-up.

    Returns the vectors and each point's start and end time.
    """
    starts = [0.0] + [START + number * length for number in range(1, len(points))]
    ends = starts[1:] + [START + len(points) * length]
    # ngspice can stall on a last step shorter than the maximum, so the run ends on a whole number
    # of maximum steps and, should it stall all the same, is repeated a little longer; some operating
    # points at ff_m40c converge only with vntol raised to 10 uV, and others only without it
    steps = round(max_step * 1e12)
    attempts = ((20, ""), (33, ""), (33, RETRY_OPTIONS))
    for number, (margin, options) in enumerate(attempts):
        tstop = steps * (round(ends[-1] * 1e12 / steps) + margin) * 1e-12
        try:
            data = spicerun.run(corner, name, deck_body(corner, band, points, starts, tstop, options, max_step, copies),
                                UPPER_LEVELS, vectors, tstop)
            return data, starts, ends
        except spicerun.SimulationError:
            if number == len(attempts) - 1:
                raise


def ring_runs(corner, band, points, estimate=None, max_step=1e-12):
    """Frequency in Hz and ring power in W of one band at each (vint, vprop) point.

    A point may name the ring's supply as a third value. The points are held in
    turn in one run. estimate, when given, is a frequency a little below the
    slowest point's, which shortens the run; a run that holds too few cycles is
    repeated twice as long.
    """
    vint, vprop = points[0][:2]
    name = f"ring_b{band:02d}_i{round(vint * 1e4):04d}_p{round(vprop * 1e4):04d}_{len(points)}"
    if len(points[0]) > 2:
        name += f"_s{round(points[0][2] * 1e4):04d}"
    length = segment_length(estimate or floor_frequency(band))
    for attempt in range(3):
        data, starts, ends = simulate(corner, name, band, points, length, ["v(ring_out)", "i(vring)"], max_step)
        try:
            windows = [START] + starts[1:]
            return [segment(corner, data, start, end, supply_of(corner, point))
                    for start, end, point in zip(windows, ends, points)]
        except CounterError as error:
            if attempt == 2:
                raise spicerun.SimulationError(f"{name}: {error}") from None
            length = float(f"{2 * length:.3e}")


def segment(corner, data, start, end, supply=None):
    """Frequency and ring power over the whole cycles of one held point."""
    time_s = data["time"]
    inside = (time_s >= start) & (time_s <= end)
    frequency = count_frequency(time_s[inside], data["v(ring_out)"][inside], corner.vcm)
    late = inside & (time_s >= end - CYCLES / frequency)
    current = -np.trapezoid(data["i(vring)"][late], time_s[late]) / (time_s[late][-1] - time_s[late][0])
    return frequency, current * (corner.vdd if supply is None else supply)


def band_frequency(corner, band, vint, vprop, estimate=None):
    """Frequency in Hz of one band at the given vint and vprop."""
    return ring_runs(corner, band, [(vint, vprop)], estimate)[0][0]


def band_frequencies(corner, band, vints, vprop, estimate=None, max_step=1e-12):
    """Frequencies in Hz of one band at several vint, in one run."""
    return [result[0] for result in ring_runs(corner, band, [(vint, vprop) for vint in vints], estimate, max_step)]


def prop_frequencies(corner, band, vprops, vint=None, estimate=None):
    """Frequencies in Hz of one band at several vprop, with vint at vcm unless given, in one run."""
    vint = corner.vcm if vint is None else vint
    return [result[0] for result in ring_runs(corner, band, [(vint, vprop) for vprop in vprops], estimate)]


def sweep_estimate(table, first, last, band):
    """A frequency a little below a band's slowest point, between the end bands' slowest points.

    1/f is close to linear in the band code. This sets the length of the band's run in the sweep.
    """
    fast, slow = 1 / table[first][min(table[first])], 1 / table[last][min(table[last])]
    share = (band - first) / max(last - first, 1)
    return 0.9 / (fast + (slow - fast) * share)


def sweep(corner, bands=range(BANDS), offsets=(-WINDOW, 0.0, WINDOW), workers=WORKERS, max_step=1e-12):
    """Frequency table {band: {offset: Hz}} with vint at vcm + offset and vprop at vcm.

    The end bands run first, and the run lengths of the others follow from
    them, since 1/f is close to linear in the band code.
    """
    bands = sorted(bands)
    offsets = sorted(offsets)
    first, last = bands[0], bands[-1]
    vints = [corner.vcm + offset for offset in offsets]
    table = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        ends = {band: pool.submit(band_frequencies, corner, band, vints, corner.vcm, None, max_step)
                for band in {first, last}}
        for band, future in ends.items():
            table[band] = dict(zip(offsets, future.result()))
        futures = {pool.submit(band_frequencies, corner, band, vints, corner.vcm,
                               sweep_estimate(table, first, last, band), max_step): band
                   for band in bands if band not in table}
        for future in concurrent.futures.as_completed(futures):
            table[futures[future]] = dict(zip(offsets, future.result()))
    return table


def figures(table):
    """Range, overlap, end-band margins and reach from a band table {band: {offset: Hz}} of consecutive bands."""
    bands = sorted(table)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise measure.MeasurementError(f"the band table needs two or more consecutive bands, not {bands}")
    try:
        low, centre, high = (np.array([table[band][offset] for band in bands], dtype=float)
                             for offset in (-WINDOW, 0.0, WINDOW))
    except (KeyError, TypeError, ValueError):
        raise measure.MeasurementError("a band lacks a frequency at vlo, vcm or vhi") from None
    if not (np.all(np.isfinite([low, centre, high])) and np.all(low > 0)):
        raise measure.MeasurementError("the band table holds a frequency that is not finite and positive")
    if np.any(np.diff(centre) >= 0):
        worst = bands[int(np.argmax(np.diff(centre)))]
        raise measure.MeasurementError(f"band {worst + 1} is not slower than band {worst} at vcm")
    if np.any(low >= centre) or np.any(high <= centre):
        raise measure.MeasurementError("frequency does not rise with vint in every band")

    # steps to the faster and the slower neighbour
    gaps = centre[:-1] - centre[1:]
    faster = np.concatenate(([gaps[0]], gaps))
    slower = np.concatenate((gaps, [gaps[-1]]))
    overlap = (high[1:] - low[:-1]) / np.maximum(slower[:-1], slower[1:])
    reach = np.minimum((high - centre) / faster, (centre - low) / slower)

    slowest = int(np.argmin(centre))
    fastest = int(np.argmax(centre))
    return {
        "fmin_ghz": low.min() / 1e9,
        "fmax_ghz": high.max() / 1e9,
        "overlap_ratio": overlap.min(),
        "overlap_band": bands[int(np.argmin(overlap))],
        "margin_low_steps": (F_LOW - centre[slowest]) / slower[slowest],
        "margin_high_steps": (centre[fastest] - F_HIGH) / faster[fastest],
        "reach_steps": reach.min(),
        "reach_band": bands[int(np.argmin(reach))],
        "centre_band": bands[int(np.argmin(np.abs(centre - F_CENTRE)))],
        "steps": slower,
    }


def supply_gain(corner, band, estimate=None, step=SUPPLY_STEP):
    """Kvdd in Hz/V from the ring's own supply stepped to vdd - step and vdd + step, vint and vprop at vcm."""
    vcm = corner.vcm
    points = [(vcm, vcm, corner.vdd - step), (vcm, vcm, corner.vdd + step)]
    (low, _), (high, _) = ring_runs(corner, band, points, estimate)
    return slope(low, high, 2 * step)


def slope(low, high, span):
    """Change from low to high over a positive span."""
    try:
        values = [float(value) for value in (low, high, span)]
    except (TypeError, ValueError):
        values = [math.nan]
    if not all(math.isfinite(value) for value in values) or values[2] <= 0:
        raise measure.MeasurementError(f"cannot take a slope from {low!r} to {high!r} over {span!r}")
    return (values[1] - values[0]) / values[2]


def window_duty(time_s, voltage, level, start, stop, minimum_cycles=DUTY_CYCLES):
    """Duty in percent over the whole cycles inside one window of the record."""
    time_s, voltage = np.asarray(time_s, dtype=float), np.asarray(voltage, dtype=float)
    if len(time_s) < 2 or start < time_s[0] or stop > time_s[-1]:
        raise measure.MeasurementError(f"the record does not cover the window {start:.4g} s to {stop:.4g} s")
    inside = (time_s >= start) & (time_s <= stop)
    return measure.duty(time_s[inside], voltage[inside], level, minimum_cycles=minimum_cycles)


def settled_duty(time_s, voltage, level, stop, window=DUTY_WINDOW, tolerance=DUTY_SETTLED):
    """Duty in percent over the last window before stop, and over the window before it.

    The two must agree within tolerance (percentage points), which shows that the
    coupling and the correction loop have settled.
    """
    early = window_duty(time_s, voltage, level, stop - 2 * window, stop - window)
    late = window_duty(time_s, voltage, level, stop - window, stop)
    if abs(late - early) > tolerance:
        raise measure.MeasurementError(f"duty moved from {early:.3f}% to {late:.3f}% over the last two windows "
                                       f"of {window * 1e9:g} ns: not settled")
    return late, early


def duty_run(corner, band, length=DUTY_RUN):
    """Settled duty of the buffer output and of ring_out, in percent, with vint and vprop at vcm."""
    vcm = corner.vcm
    data, _, ends = simulate(corner, f"duty_b{band:02d}", band, [(vcm, vcm)], length, ["v(clk_out)", "v(ring_out)"])
    output, output_early = settled_duty(data["time"], data["v(clk_out)"], vcm, ends[-1])
    ring_out = window_duty(data["time"], data["v(ring_out)"], vcm, ends[-1] - DUTY_WINDOW, ends[-1])
    return output, output_early, ring_out


def gains(corner, band, table):
    """Kvi over the vint window and Kvp about vcm, in Hz/V, and the ring power at vcm."""
    kvi = (table[band][WINDOW] - table[band][-WINDOW]) / (2 * WINDOW)
    vcm = corner.vcm
    points = [(vcm, vcm - PROP_OFFSET), (vcm, vcm + PROP_OFFSET), (vcm, vcm)]
    (prop_low, _), (prop_high, _), (_, power) = ring_runs(corner, band, points, 0.9 * table[band][-WINDOW])
    kvp = (prop_high - prop_low) / (2 * PROP_OFFSET)
    return kvi, kvp, power


def write_table(corner, table):
    """The band table as CSV in the run folder, for the datasheet plots."""
    lines = ["band,vint_low,vint_mid,vint_high,f_low,f_mid,f_high"]
    for number in sorted(table):
        row = table[number]
        vints = [corner.vcm + offset for offset in (-WINDOW, 0.0, WINDOW)]
        frequencies = [row[offset] for offset in (-WINDOW, 0.0, WINDOW)]
        lines.append(",".join([str(number)] + [f"{value:.6g}" for value in vints + frequencies]))
    (corner.folder / "ring_table.csv").write_text("\n".join(lines) + "\n")


def band_plan_only(corner):
    """True where no row reads the gains, supply sensitivity, power or duty: every wire load scaled."""
    return corner.wire_scale != 1.0


def operating_figures(corner, table, band):
    """Kvi, Kvp, Kvdd, power and duty in one band."""
    estimate = 0.9 * table[band][-WINDOW]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        duty = pool.submit(duty_run, corner, band)
        kvi, kvp, power = gains(corner, band, table)
        kvdd = supply_gain(corner, band, estimate)
        output, output_early, ring_out = duty.result()
    return {"kvi": kvi, "kvp": kvp, "kvdd": kvdd, "power": power, "duty": output, "duty_early": output_early,
            "ring_out_duty": ring_out}


def main():
    started = time.process_time()
    corner = spicerun.Corner()
    note(f"ring bench at {corner.name}, wire scale {corner.wire_scale:g}: {BANDS} bands, vint at vcm and vcm +/- {WINDOW} V, vprop at vcm")
    try:
        table = sweep(corner)
        result = figures(table)
        band = result["centre_band"]
        operating = None if band_plan_only(corner) else operating_figures(corner, table, band)
    except (spicerun.SimulationError, measure.MeasurementError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1

    write_table(corner, table)
    for number in sorted(table):
        row = table[number]
        note(f"band {number}: {row[-WINDOW] / 1e9:.3f} {row[0.0] / 1e9:.3f} {row[WINDOW] / 1e9:.3f} GHz "
             f"at vlo vcm vhi, step {result['steps'][number] / 1e9:.3f} GHz")
    note(f"smallest overlap after band {result['overlap_band']}, smallest reach in band {result['reach_band']}")
    for name in ("fmin_ghz", "fmax_ghz", "overlap_ratio", "margin_low_steps", "margin_high_steps", "reach_steps"):
        figure(name, result[name])
    if operating is None:
        note(f"wire scale {corner.wire_scale:g}: band table only, since no row reads the gains, supply "
             "sensitivity, power or duty with the wire loads scaled")
    else:
        note(f"gains, supply step of {SUPPLY_STEP * 1e3:g} mV, power and duty in band {band}, "
             f"{table[band][0.0] / 1e9:.3f} GHz at vcm")
        note(f"duty over the window before the last {operating['duty_early']:.3f}%, ring_out at vcm "
             f"{operating['ring_out_duty']:.3f}%")
        figure("kvi_ghz_per_v", operating["kvi"] / 1e9)
        figure("kvp_ghz_per_v", operating["kvp"] / 1e9)
        figure("kvdd_ghz_per_v", operating["kvdd"] / 1e9)
        figure("power_mw", operating["power"] * 1e3)
        figure("duty_pct", operating["duty"])
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", time.process_time() - started + children.ru_utime + children.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
