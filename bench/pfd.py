import sys

import numpy as np

from spicerun import Corner, SimulationError, figure, note, run

PERIOD = 2.5e-9
EDGE = 20e-12
START = 1e-9
SLOPE_OFFSETS = (10e-12, 20e-12, 30e-12, 40e-12)
SMALL_OFFSETS = (0.5e-12, 1e-12, 2e-12, 4e-12)
RESOLUTION = 0.02e-12


def schedule():
    """One (offset, enable) pair for each reference cycle; positive offsets put ref first."""
    cycles = [(0.0, True), (0.0, True)]
    for offset in SLOPE_OFFSETS + SMALL_OFFSETS:
        cycles += [(offset, True), (-offset, True)]
    cycles += [(0.0, True), (30e-12, False), (-30e-12, False), (0.0, False), (0.0, True)]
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
    """PWL for en_source, inverted by its driver, switched midway between two ref edges."""
    points = [(0.0, 0.0 if cycles[0][1] else level)]
    for k in range(1, len(cycles)):
        if cycles[k][1] != cycles[k - 1][1]:
            middle = START + (k - 0.5) * PERIOD
            before, after = points[-1][1], 0.0 if cycles[k][1] else level
            points += [(middle - EDGE / 2, before), (middle + EDGE / 2, after)]
    text = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    return f"Ven en_source 0 pwl({text})"


def circuit(corner, cycles):
    ref_rises = [START + k * PERIOD for k in range(len(cycles))]
    fb_rises = [rise + offset for rise, (offset, _) in zip(ref_rises, cycles)]
    return "\n".join([
        f"Vdd vdd 0 {corner.vdd}",
        f"Vpfd vdd_pfd 0 {corner.vdd}",
        source("ref", "ref_source", ref_rises, corner.vdd),
        source("fb", "fb_source", fb_rises, corner.vdd),
        enable_source(cycles, corner.vdd),
        "",
        "* drivers",
        "Xref_driver 0 vdd ref_source ref INVx2_ASAP7_75t_L",
        "Xfb_driver 0 vdd fb_source fb INVx2_ASAP7_75t_L",
        "Xen_driver 0 vdd en_source en INVx2_ASAP7_75t_L",
        "",
        "Xpfd ref fb en up upb dn dnb vdd_pfd 0 pfd",
        "",
        "* two pumps on every output",
        *[f"Cload_{net} {net} 0 {{1f*cfactor}}\nXload_{net} 0 vdd {net} load_{net} INVx2_ASAP7_75t_L"
          for net in ("up", "upb", "dn", "dnb")],
        "",
        "* wires between blocks",
        *[f"Cwire_{net} {net} 0 {{0.15f*wire_scale*cfactor}}" for net in ("ref", "fb", "en")],
        "",
        # a 2 ps step moves the widths by under 0.2 ps against 1 ps at half the cost
        f".tran 1p {START + len(cycles) * PERIOD:.6e} 0 2p",
    ])


def high_time(time, value, threshold, start, stop):
    """Time that a waveform spends above threshold within [start, stop)."""
    grid = np.arange(start, stop, RESOLUTION)
    return np.count_nonzero(np.interp(grid, time, value) > threshold) * RESOLUTION


def overlap_time(time, first, second, threshold, start, stop):
    grid = np.arange(start, stop, RESOLUTION)
    both = (np.interp(grid, time, first) > threshold) & (np.interp(grid, time, second) > threshold)
    return np.count_nonzero(both) * RESOLUTION


def measure(corner):
    """Pulse widths of up and dn in every cycle of the schedule (s), and the mean pfd supply power (W)."""
    cycles = schedule()
    tstop = START + len(cycles) * PERIOD
    waves = run(corner, "pfd", circuit(corner, cycles),
                vectors=["v(up)", "v(upb)", "v(dn)", "v(dnb)", "i(vpfd)"], tstop=tstop)
    time = waves["time"]
    power = -np.trapezoid(waves["i(vpfd)"], time) * corner.vdd / time[-1]
    threshold = corner.vdd / 2
    rows = []
    for k, (offset, enabled) in enumerate(cycles):
        start = START + k * PERIOD - PERIOD / 4
        stop = start + PERIOD / 2
        row = {"offset": offset, "enabled": enabled}
        for net in ("up", "dn"):
            row[net] = high_time(time, waves[f"v({net})"], threshold, start, stop)
            row[net + "b"] = (stop - start) - high_time(time, waves[f"v({net}b)"], threshold, start, stop)
            row[net + "_peak"] = np.max(waves[f"v({net})"][(time >= start) & (time < stop)])
        row["overlap"] = overlap_time(time, waves["v(up)"], waves["v(dn)"], threshold, start, stop)
        rows.append(row)
    return rows, power, waves["cpu_s"]


def figures(rows, vdd):
    enabled = [row for row in rows[1:] if row["enabled"]]
    aligned = [row for row in enabled if row["offset"] == 0.0]
    reset = np.mean([row["overlap"] for row in aligned])

    def net(row):
        return row["up"] - row["dn"]

    positive = [row for row in enabled if row["offset"] in SLOPE_OFFSETS]
    negative = [row for row in enabled if -row["offset"] in SLOPE_OFFSETS]
    up_slope = np.polyfit([row["offset"] for row in positive], [net(row) for row in positive], 1)[0]
    dn_slope = np.polyfit([-row["offset"] for row in negative], [-net(row) for row in negative], 1)[0]

    # the dead zone ends above the largest offset whose net width has the wrong sign
    dead_zone = 0.0
    for magnitude in sorted(SMALL_OFFSETS + SLOPE_OFFSETS):
        for row in enabled:
            if abs(row["offset"]) == magnitude and np.sign(net(row)) != np.sign(row["offset"]):
                bigger = [m for m in sorted(SMALL_OFFSETS + SLOPE_OFFSETS) if m > magnitude]
                dead_zone = bigger[0] if bigger else magnitude
    disabled = [row for row in rows if not row["enabled"]]
    en_off = all(max(row["up_peak"], row["dn_peak"]) < 0.1 * vdd for row in disabled)
    mismatch = max(max(abs(row["up"] - row["upb"]), abs(row["dn"] - row["dnb"])) for row in enabled)
    return {"reset_ps": reset * 1e12, "up_ps_per_ps": up_slope, "dn_ps_per_ps": dn_slope,
            "dead_zone_ps": dead_zone * 1e12, "en_off_ok": 1.0 if en_off else 0.0,
            "complement_width_error_ps": mismatch * 1e12}


def characterize(corner):
    """The printed figures at one corner, for the loop model."""
    rows, power, _ = measure(corner)
    return dict(figures(rows, corner.vdd), power_uw=power * 1e6)


def main():
    corner = Corner()
    note(f"pfd at {corner.label()}, ref and fb at 400 MHz through kit inverters")
    try:
        rows, power, cpu = measure(corner)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for row in rows:
        note(f"offset {row['offset'] * 1e12:+.1f} ps en {int(row['enabled'])}: up {row['up'] * 1e12:.1f} ps, "
             f"dn {row['dn'] * 1e12:.1f} ps, overlap {row['overlap'] * 1e12:.1f} ps")
    for name, value in figures(rows, corner.vdd).items():
        figure(name, value)
    figure("power_uw", power * 1e6)
    figure("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
