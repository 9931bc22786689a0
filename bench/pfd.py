import sys

import numpy as np

from measure import MeasurementError
from spicerun import Corner, SimulationError, figure, note, run

PERIOD = 2.5e-9
EDGE = 20e-12
START = 1e-9
SLOPE_OFFSETS = (10e-12, 20e-12, 40e-12)
SMALL_OFFSETS = (1e-12, 2e-12, 4e-12)
RESOLUTION = 0.02e-12
LONG = 1e-9
INT_CODE = 16
PROP_CODE = 17
PUMPS = ("int", "prop")
WIRE = "{0.15f*wire_scale*cfactor}"


def schedule():
    """One (offset, enabled) pair for each reference cycle; positive offsets put ref first.

    The last two cycles hold dn and then up on for LONG, so that each half shows its DC current.
    """
    cycles = [(0.0, True)] * 3
    for offset in SLOPE_OFFSETS + SMALL_OFFSETS:
        cycles += [(offset, True), (-offset, True)]
    cycles += [(30e-12, False), (-30e-12, False), (0.0, True), (-LONG, True), (LONG, True)]
    return cycles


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


def pump_copy(tag, up, upb, dn, dnb):
    """Bias and both pumps as in the analog top, on one set of steering lines."""
    lines = [f"Xbias_{tag} bias_en iref_i_{tag} iref_p_{tag} vdd_pump 0 bias"]
    for pump, cal in (("int", "i"), ("prop", "p")):
        codes = " ".join(f"{pump[0]}code{k}" for k in range(5))
        lines += [f"Xpump_{pump}_{tag} {up} {upb} {dn} {dnb} cal_up_{cal} cal_dn_{cal} {codes} "
                  f"iref_{cal}_{tag} out_{pump}_{tag} vdd_pump 0 cpump",
                  f"Vout_{pump}_{tag} out_{pump}_{tag} 0 {{vdd/2}}",
                  f"Cw_iref_{cal}_{tag} iref_{cal}_{tag} 0 {WIRE}"]
    return lines


def circuit(corner, cycles):
    ref_rises = [START + k * PERIOD for k in range(len(cycles))]
    fb_rises = [rise + offset for rise, (offset, _) in zip(ref_rises, cycles)]
    lines = [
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
        "Xpfd ref fb en up upb dn dnb vdd_pfd 0 pfd",
        *[f"Cw_{net} {net} 0 {WIRE}" for net in ("ref", "fb", "en", "up", "upb", "dn", "dnb")],
        "",
        "* static lines",
        static_line("bias_en", corner.vdd),
        *[static_line(f"icode{k}", corner.vdd * ((INT_CODE >> k) & 1)) for k in range(5)],
        *[static_line(f"pcode{k}", corner.vdd * ((PROP_CODE >> k) & 1)) for k in range(5)],
        *[static_line(name, 0.0) for name in ("cal_up_i", "cal_dn_i", "cal_up_p", "cal_dn_p")],
        static_line("up_off", 0.0),
        static_line("upb_off", corner.vdd),
        static_line("dn_off", 0.0),
        static_line("dnb_off", corner.vdd),
        "",
        # each half drives its own copy of the pumps, so that its current is read alone; every
        # PFD output still carries the gates of both pumps, as in the analog top
        "* pumps on up and upb",
        *pump_copy("u", "up", "upb", "dn_off", "dnb_off"),
        "",
        "* pumps on dn and dnb",
        *pump_copy("d", "up_off", "upb_off", "dn", "dnb"),
        "",
        # gmin stepping never converges with the pumps and bias, so go straight to source stepping
        ".option gminsteps=0",
        f".tran 1p {START + len(cycles) * PERIOD:.6e} 0 5p",
    ]
    return "\n".join(lines)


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


def windows(k):
    """The pulse window and the quiet window of cycle k."""
    edge = START + k * PERIOD
    return (edge - PERIOD / 4, edge + PERIOD / 4), (edge - 0.4 * PERIOD, edge - PERIOD / 4)


def full_currents(time, currents, cycles):
    """DC current of each pump's source and sink, from the cycles that hold one half on for LONG."""
    full = {}
    for half, offset, sign in (("up", LONG, 1), ("dn", -LONG, -1)):
        marked = [k for k, cycle in enumerate(cycles) if cycle[0] == offset]
        if len(marked) != 1:
            raise MeasurementError(f"the schedule holds {len(marked)} cycles of offset {offset:.3g} s, not one")
        first = START + marked[0] * PERIOD + min(offset, 0.0)
        for pump in PUMPS:
            trace = currents[f"{half}_{pump}"]
            on = mean_current(time, trace, first + 0.45 * LONG, first + 0.95 * LONG)
            baseline = mean_current(time, trace, first - 0.4 * LONG, first - 0.1 * LONG)
            full[f"{half}_{pump}"] = sign * (on - baseline)
    return full


def measure(corner):
    """Voltage and current widths of up and dn in every cycle, the DC currents, PFD power (W) and CPU (s)."""
    cycles = schedule()
    tstop = START + len(cycles) * PERIOD
    vectors = ["v(up)", "v(upb)", "v(dn)", "v(dnb)", "i(vpfd)"]
    vectors += [f"i(vout_{pump}_{tag})" for tag in "ud" for pump in PUMPS]
    waves = run(corner, "pfd", circuit(corner, cycles), vectors=vectors, tstop=tstop)
    time = waves["time"]
    currents = {}
    for pump in PUMPS:
        currents[f"up_{pump}"] = waves[f"i(vout_{pump}_u)"]
        currents[f"dn_{pump}"] = -waves[f"i(vout_{pump}_d)"]
    full = full_currents(time, currents, cycles)
    for name, value in full.items():
        if not value > 0:
            raise MeasurementError(f"the DC current of {name} reads {value:.4g} A, not positive")
    power = -mean_current(time, waves["i(vpfd)"], time[0], time[-1]) * corner.vdd
    threshold = corner.vdd / 2
    rows = []
    for k, (offset, enabled) in enumerate(cycles):
        if abs(offset) >= LONG:
            continue
        window, quiet = windows(k)
        row = {"offset": offset, "enabled": enabled}
        inside = (time >= window[0]) & (time < window[1])
        for net in ("up", "dn"):
            row[net] = high_time(time, waves[f"v({net})"], threshold, *window)
            row[net + "b"] = (window[1] - window[0]) - high_time(time, waves[f"v({net}b)"], threshold, *window)
            row[net + "_peak"] = np.max(waves[f"v({net})"][inside])
        row["overlap"] = overlap_time(time, waves["v(up)"], waves["v(dn)"], threshold, *window)
        for name, trace in currents.items():
            row[name] = pulse_width(time, trace, window, quiet, full[name])
        rows.append(row)
    return rows, full, power, waves["cpu_s"]


def figures(rows, vdd):
    """Figures of the PFD from its cycles; the pulse figures hold one value for each pump."""
    enabled = [row for row in rows[1:] if row["enabled"]]
    aligned = [row for row in enabled if row["offset"] == 0.0]
    disabled = [row for row in rows if not row["enabled"]]
    if not aligned or not disabled or len(enabled) < 3:
        raise MeasurementError("the cycles hold too few aligned, offset or disabled cycles to measure")
    result = {"reset_ps": np.mean([row["overlap"] for row in aligned]) * 1e12}
    for name in ("up_pulse_ps", "dn_pulse_ps", "pulse_difference_ps", "up_ps_per_ps", "dn_ps_per_ps"):
        result[name] = {}
    dead_zone = 0.0
    magnitudes = sorted(SMALL_OFFSETS + SLOPE_OFFSETS)
    for pump in PUMPS:
        up = np.mean([row[f"up_{pump}"] for row in aligned])
        dn = np.mean([row[f"dn_{pump}"] for row in aligned])
        result["up_pulse_ps"][pump] = up * 1e12
        result["dn_pulse_ps"][pump] = dn * 1e12
        result["pulse_difference_ps"][pump] = abs(up - dn) * 1e12

        # gain of the net width about zero error
        def gain(row):
            return (row[f"up_{pump}"] - row[f"dn_{pump}"] - (up - dn)) / row["offset"]

        positive = [row for row in enabled if row["offset"] in SLOPE_OFFSETS]
        negative = [row for row in enabled if -row["offset"] in SLOPE_OFFSETS]
        if len(positive) < 2 or len(negative) < 2:
            raise MeasurementError("too few offset cycles to fit the slopes")
        result["up_ps_per_ps"][pump] = np.polyfit([row["offset"] for row in positive],
                                                  [row[f"up_{pump}"] - row[f"dn_{pump}"] for row in positive], 1)[0]
        result["dn_ps_per_ps"][pump] = np.polyfit([-row["offset"] for row in negative],
                                                  [row[f"dn_{pump}"] - row[f"up_{pump}"] for row in negative], 1)[0]

        # the dead zone ends above the largest offset whose gain falls below one half
        for row in enabled:
            magnitude = abs(row["offset"])
            if magnitude in magnitudes and gain(row) < 0.5:
                bigger = [m for m in magnitudes if m > magnitude]
                dead_zone = max(dead_zone, bigger[0] if bigger else magnitude)
    result["dead_zone_ps"] = dead_zone * 1e12
    quiet = all(max(row["up_peak"], row["dn_peak"]) < 0.1 * vdd
                and max(abs(row[f"{half}_{pump}"]) for half in ("up", "dn") for pump in PUMPS) < 1e-12
                for row in disabled)
    result["en_off_ok"] = 1.0 if quiet else 0.0
    result["complement_width_error_ps"] = max(max(abs(row["up"] - row["upb"]), abs(row["dn"] - row["dnb"]))
                                              for row in enabled) * 1e12
    return result


def main():
    corner = Corner()
    note(f"pfd at {corner.label()}, ref and fb at 400 MHz through kit inverters, "
         f"both pumps at codes {INT_CODE} and {PROP_CODE} on every output")
    try:
        rows, full, power, cpu = measure(corner)
        values = figures(rows, corner.vdd)
    except (SimulationError, MeasurementError) as error:
        print(str(error).replace("=", " "), file=sys.stderr)
        return 1
    for name, value in full.items():
        note(f"{name} DC current {value * 1e6:.2f} uA")
    for row in rows:
        note(f"offset {row['offset'] * 1e12:+.1f} ps en {int(row['enabled'])}: "
             f"up {row['up'] * 1e12:.1f} ps, dn {row['dn'] * 1e12:.1f} ps, overlap {row['overlap'] * 1e12:.1f} ps, "
             + ", ".join(f"{name} {row[name] * 1e12:.2f} ps" for name in full))
    for name, value in values.items():
        if isinstance(value, dict):
            for pump in PUMPS:
                note(f"{name} of the {pump} pump follows")
                figure(name, value[pump])
        else:
            figure(name, value)
    figure("power_uw", power * 1e6)
    figure("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
