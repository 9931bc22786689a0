"""Model bench, and with --loop the loop bench: the blocks simulated at the corner, the trim on their
tables, then the loop model for each N or the transistor loop at N = 16."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import resource
import sys
import time

import numpy as np

from bench import divider, lpf, measure, noise, pfd, pump, ring, spicerun
from bench.spicerun import figure, note
from model import loop, ssc, ssc_loop, trim
from model import noise as noise_model
from model.blocks import Blocks, BlocksError, filter_from_netlist
from model.plant import RATIOS, Plant, PlantError

F_REF = 400e6
# block runs side by side; the run slots hold them to the cores
WORKERS = 6
LOOP_N = 16

# Kvi and Kvp fall by about three to one across vcm and change slope close to it, so the points are
# closest there; vprop swings about 0.2 V from vcm in the first cycles after a 625 ps step
INT_OFFSETS = (-0.12, -0.09, -0.06, -0.04, -0.03, -0.02, -0.01, 0.0, 0.01, 0.02, 0.03, 0.04, 0.06, 0.09, 0.12)
PROP_OFFSETS = (-0.2, -0.1, -0.05, -0.025, 0.0, 0.025, 0.05, 0.1, 0.2)
SWEEP_OFFSETS = (-ring.WINDOW, 0.0, ring.WINDOW)

PUMP_CODES = (1, 2, 4, 6, 8, 12, 16, 24, 31)
SHAPE_STEP = 0.02
SHAPE_MARGIN = 0.10
IDLE_STEP = 0.02

PASSES = 2

# fb periods counted on the ring at the top band, as many as the loop bench counts
COUNTED_PERIODS = 6
TOP_BAND = 0


class ModelBenchError(RuntimeError):
    pass


# ring

def candidate_bands(centre, targets):
    """For each target, the band nearest it at vcm and the neighbour on the target's side."""
    chosen = set()
    for target in targets:
        nearest = min(centre, key=lambda band: abs(centre[band] - target))
        side = nearest + 1 if centre[nearest] > target else nearest - 1
        chosen.update(band for band in (nearest, side) if band in centre)
    return sorted(chosen)


def held_points(vcm):
    """vint stepped over its window with vprop at vcm, then vprop stepped with vint at vcm."""
    points = [(vcm + offset, vcm) for offset in INT_OFFSETS]
    points += [(vcm, vcm + offset) for offset in PROP_OFFSETS]
    return points


def segment_charges(time_s, current, windows, periods):
    """Charge delivered into a node, averaged over whole ring periods in the second half of each window.

    current is the node's source current as ngspice prints it (positive out of the node).
    Averaging over whole periods removes the part that the ring's swing couples in.
    """
    try:
        time_s = np.asarray(time_s, dtype=float)
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasurementError("time or current is not numeric") from None
    if time_s.ndim != 1 or current.shape != time_s.shape or len(time_s) < 2:
        raise measure.MeasurementError("time and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(current))) or np.any(np.diff(time_s) <= 0):
        raise measure.MeasurementError("time or current is not finite, or time does not rise")
    if len(windows) != len(periods):
        raise measure.MeasurementError("every window needs its period")
    charge = -np.concatenate(([0.0], np.cumsum(np.diff(time_s) * (current[1:] + current[:-1]) / 2)))
    values = []
    for (start, end), period in zip(windows, periods):
        if not (period > 0 and math.isfinite(period)):
            raise measure.MeasurementError(f"the period {period!r} is not a positive number")
        whole = math.floor((end - start) / period / 2)
        if whole < 1 or start < time_s[0] or end > time_s[-1]:
            raise measure.MeasurementError(f"window {start:.4g} s to {end:.4g} s holds no whole period "
                                           "inside the record")
        first = end - whole * period
        span = np.linspace(first, end, 100 * whole + 1)
        values.append(float(np.trapezoid(np.interp(span, time_s, charge), span) / (end - first)))
    return values


def capacitance(voltages, charges):
    """Small-signal capacitance between neighbouring held voltages, at their midpoints."""
    voltages = np.asarray(voltages, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if voltages.shape != charges.shape or len(voltages) < 2:
        raise measure.MeasurementError("voltages and charges must be equal lists of at least two")
    step = np.diff(voltages)
    if np.any(step <= 0):
        raise measure.MeasurementError("the held voltages do not rise")
    values = np.diff(charges) / step
    if np.any(values <= 0):
        raise measure.MeasurementError("the charge does not rise with the voltage")
    return list((voltages[1:] + voltages[:-1]) / 2), list(values)


def run_estimate(slowest, band):
    """A frequency a little below the slowest point of a band, from the two nearest measured bands.

    The period is close to linear in the band code. None with fewer than two bands, which
    leaves the run its floor length.
    """
    if len(slowest) < 2:
        return None
    (near, f_near), (far, f_far) = sorted(slowest.items(), key=lambda item: (abs(item[0] - band), item[0]))[:2]
    period = 1 / f_near + (1 / f_far - 1 / f_near) * (band - near) / (far - near)
    return 0.9 / period if period > 0 else None


class BandSweep:
    """The ring sweep's band table, measured one band at a time as it is asked for.

    Each band runs exactly as in the whole sweep (ring.sweep): the end bands first, and every other
    band with the run length that they give, so its figures do not depend on which bands were
    measured before it.
    """

    def __init__(self, corner, table):
        self.corner = corner
        self.table = table
        self.first, self.last = 0, ring.BANDS - 1
        self.measured = []

    @classmethod
    def start(cls, corner, every_band=False):
        bands = range(ring.BANDS) if every_band else (0, ring.BANDS - 1)
        return cls(corner, ring.sweep(corner, bands, workers=1, max_step=ring.COARSE_STEP))

    def __getitem__(self, band):
        if band not in self.table:
            if not 0 <= band < ring.BANDS:
                raise ModelBenchError(f"band {band} is not a band of the ring")
            estimate = ring.sweep_estimate(self.table, self.first, self.last, band)
            self.table[band] = dict(zip(SWEEP_OFFSETS, ring.band_frequencies(
                self.corner, band, [self.corner.vcm + offset for offset in SWEEP_OFFSETS], self.corner.vcm,
                estimate, ring.COARSE_STEP)))
            self.measured.append(band)
        return self.table[band]

    def centre(self, band):
        return self[band][0.0]


def bracketing_bands(sweep, target):
    """The bands that candidate_bands picks for one target, found by measuring few bands.

    The centre frequency falls with the band code, so the search keeps a band above the target
    and one at or below it and closes in by the period, which is close to linear in the code.
    """
    low, high = sweep.first, sweep.last
    if sweep.centre(low) <= target:
        return {low: sweep.centre(low)}
    if sweep.centre(high) > target:
        return {high: sweep.centre(high)}
    while high - low > 1:
        share = (1 / target - 1 / sweep.centre(low)) / (1 / sweep.centre(high) - 1 / sweep.centre(low))
        guess = min(max(round(low + share * (high - low)), low + 1), high - 1)
        if sweep.centre(guess) > target:
            low = guess
        else:
            high = guess
    return {low: sweep.centre(low), high: sweep.centre(high)}


def band_points(corner, band, estimate=None):
    """Frequency of one band with vint at vlo, vcm and vhi and vprop at vcm, as {offset: Hz}."""
    vints = [corner.vcm + offset for offset in SWEEP_OFFSETS]
    values = ring.band_frequencies(corner, band, vints, corner.vcm, estimate, ring.COARSE_STEP)
    return dict(zip(SWEEP_OFFSETS, values))


def ring_detail(corner, band, slowest):
    """Frequency, and the load of the varactors, of one band against vint and against vprop."""
    points = held_points(corner.vcm)
    name = f"model_ring_b{band:02d}"
    length = ring.segment_length(0.85 * slowest)
    vectors = ["v(ring_out)", "i(vint)", "i(vprop)"]
    for attempt in range(3):
        data, starts, ends = ring.simulate(corner, name, band, points, length, vectors, ring.COARSE_STEP)
        windows = list(zip([ring.START] + starts[1:], ends))
        try:
            frequencies = []
            for start, end in windows:
                inside = (data["time"] >= start) & (data["time"] <= end)
                frequencies.append(ring.count_frequency(data["time"][inside], data["v(ring_out)"][inside],
                                                        corner.vcm))
            break
        except ring.CounterError as error:
            if attempt == 2:
                raise spicerun.SimulationError(f"{name}: {error}") from None
            length = float(f"{2 * length:.3e}")

    periods = [1 / value for value in frequencies]
    count = len(INT_OFFSETS)
    int_charge = segment_charges(data["time"], data["i(vint)"], windows[:count], periods[:count])
    prop_charge = segment_charges(data["time"], data["i(vprop)"], windows[count:], periods[count:])
    vint = [point[0] for point in points[:count]]
    vprop = [point[1] for point in points[count:]]
    int_middle, cint = capacitance(vint, int_charge)
    prop_middle, cprop = capacitance(vprop, prop_charge)
    return {
        "band": {"band": band, "vint_v": vint, "frequency_hz": frequencies[:count]},
        "prop": {"band": band, "vprop_v": vprop, "frequency_hz": frequencies[count:]},
        "varactor": {"band": band, "vint_v": int_middle, "cint_f": cint, "vprop_v": prop_middle,
                     "cprop_f": cprop},
    }


# pumps

def window_voltages(corner, step):
    offsets = np.arange(-ring.WINDOW, ring.WINDOW + step / 2, step)
    return [float(value) for value in np.round(corner.vcm + offsets, 4)]


def idle_tables(corner):
    """Idle current of each pump at its register default code over the vint window."""
    voltages = window_voltages(corner, IDLE_STEP)
    codes = {"int": trim.Registers.icode, "prop": trim.Registers.pcode}
    run = pump.idle_current(corner, codes, voltages, "model_pump_idle")
    tables = {}
    for name in codes:
        current = np.asarray(run[name], dtype=float)
        if current.shape != (len(voltages),) or not np.all(np.isfinite(current)):
            raise measure.MeasurementError(f"the idle current of the {name} pump is not one finite value "
                                           "a voltage")
        tables[name] = {"idle_voltage_v": voltages, "idle_a": [float(value) for value in current]}
    return tables


def pump_tables(corner):
    codes = pump.current_table(corner, PUMP_CODES, [corner.vcm], "model_pump_code")
    voltages = list(np.round(np.arange(SHAPE_MARGIN, corner.vdd - SHAPE_MARGIN + SHAPE_STEP / 2, SHAPE_STEP), 4))
    shape = pump.static_currents(corner, "model_pump_shape", pump.INT_CODE, pump.PROP_CODE, voltages)
    idle = idle_tables(corner)
    grid = np.array(voltages)
    tables = {}
    for name in ("int", "prop"):
        lows, highs = [], []
        for half in ("source", "sink"):
            low, high = pump.compliance(grid, shape[name][half], corner.vcm)
            lows.append(float(low))
            highs.append(float(high))
        tables[name] = {
            "codes": list(PUMP_CODES),
            "code_voltage_v": corner.vcm,
            "source_a": [float(value) for value in codes[name]["source"][:, 0]],
            "sink_a": [float(value) for value in codes[name]["sink"][:, 0]],
            "voltage_v": [float(value) for value in voltages],
            "source_shape_a": [float(value) for value in shape[name]["source"]],
            "sink_shape_a": [float(value) for value in shape[name]["sink"]],
            "compliance_v": [max(lows), min(highs)],
            **idle[name],
        }
    return tables


# filter

def netlist_text(text):
    """The netlist with each .include line replaced by the file it names, one level deep."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            path = pathlib.Path(fields[1].strip("\"'"))
            try:
                lines.append(path.read_text())
            except OSError as error:
                raise ModelBenchError(f"the netlist includes {path}, which cannot be read ({error.strerror})") from None
        else:
            lines.append(line)
    return "\n".join(lines)


def hold_time_constant(settle, steps, band):
    """Time constant of an exponential that takes the smallest of the steps to within band in settle seconds.

    measure_hold gives the slowest segment's settling time but not the step it followed, so the
    smallest step, which gives the longest time constant, is taken.
    """
    try:
        settle, band = float(settle), float(band)
        steps = [float(step) for step in steps]
    except (TypeError, ValueError):
        raise measure.MeasurementError("the hold settling time, its band or a step is not a number") from None
    if not steps or not all(math.isfinite(value) for value in [settle, band, *steps]):
        raise measure.MeasurementError("the hold settling time, its band or a step is missing or not finite")
    smallest = min(abs(step) for step in steps)
    if settle <= 0 or band <= 0 or smallest <= band:
        raise measure.MeasurementError(f"no time constant from {settle:.4g} s to {band:.4g} V after a "
                                       f"{smallest:.4g} V step")
    return settle / math.log(smallest / band)


def filter_values(corner):
    buffer = lpf.measure_vcm_buffer(corner)
    hold = lpf.measure_hold(corner)
    values = filter_from_netlist(netlist_text(corner.cells), corner.rfactor, corner.cfactor, corner.wire_scale)
    values.update({
        "vcm_rout_ohm": float(buffer["rout_ohm"]),
        "vcm_v": float(buffer["vcm_v"]),
        "vlo_v": float(buffer["vlo_v"]),
        "vcm_tap_v": float(buffer["vcm_tap_v"]),
        "vhi_v": float(buffer["vhi_v"]),
    })
    # vint steps from vlo to vhi and then from vhi to the vcm tap in the hold run
    steps = [values["vhi_v"] - values["vlo_v"], values["vhi_v"] - values["vcm_tap_v"]]
    values["hold_tau_s"] = hold_time_constant(hold["settle_us"] * 1e-6, steps, lpf.SETTLED)
    return values


# dividers

def divider_delay(corner):
    """Ring edge to fb edge at 6.4 GHz."""
    waves = divider.simulate(corner, divider.TIMING_HZ, divider.TIMING_MODE, divider.TIMING_CYCLES,
                             name="model_divider_timing")
    delay, _ = divider.delay_and_power(waves, corner.vdd)
    if not math.isfinite(delay):
        raise ModelBenchError("the divider timing run shows no output edge to time")
    return delay


def swept_limit(corner):
    """The highest swept clock at which every mode counts right."""
    # a divider that drops edges does so at the top of the sweep, so the sweep runs down from there
    for frequency in sorted(divider.SWEEP_HZ, reverse=True):
        if all(divider.count_error(corner, frequency, mode, COUNTED_PERIODS) == 0 for mode in divider.RATIOS):
            return frequency
    lowest = min(divider.SWEEP_HZ)
    raise ModelBenchError(f"the dividers miscount at every swept clock down to {lowest / 1e9:.1f} GHz")


def proven_limit(counts):
    """The slowest ring of the counts when every mode counted right, else None."""
    if not counts:
        raise measure.MeasurementError("no divider count to judge")
    for result in counts:
        if not (result["frequency"] > 0 and math.isfinite(result["frequency"])):
            raise measure.MeasurementError(f"a ring frequency of {result['frequency']!r} Hz is not a count")
    if any(result["error"] != 0 for result in counts):
        return None
    return float(min(result["frequency"] for result in counts))


def divider_values(corner, vhi=None):
    """Divider delay and proven limit, and a note on where the limit comes from.

    With vhi the dividers are counted on the transistor ring at the top band with vint at vhi in
    every mode; the limit falls back to the sweep when they miscount there.
    """
    delay = divider_delay(corner)
    if vhi is None:
        fmax = swept_limit(corner)
        return {"delay_s": float(delay), "fmax_hz": float(fmax)}, \
            f"divider limit {fmax / 1e9:.2f} GHz from the sweep"
    counts = [divider.ring_count(corner, TOP_BAND, vhi, mode, ring.floor_frequency(TOP_BAND), COUNTED_PERIODS,
                                 name=f"model_divider_b{TOP_BAND:02d}_n{n}", max_step=ring.COARSE_STEP)
              for mode, n in divider.RATIOS.items()]
    ring_text = ", ".join(f"N {n} count error {result['error']} at {result['frequency'] / 1e9:.3f} GHz"
                          for n, result in zip(divider.RATIOS.values(), counts))
    fmax = proven_limit(counts)
    if fmax is not None:
        return {"delay_s": float(delay), "fmax_hz": fmax}, \
            f"divider limit {fmax / 1e9:.3f} GHz, the ring at band {TOP_BAND} with vint at vhi ({ring_text})"
    fmax = swept_limit(corner)
    return {"delay_s": float(delay), "fmax_hz": float(fmax)}, \
        (f"the dividers miscount on the ring at band {TOP_BAND} with vint at vhi ({ring_text}), so the limit "
         f"falls back to the sweep: {fmax / 1e9:.2f} GHz")


def side_blocks(corner, ring_limit):
    pumps = pump_tables(corner)
    filt = filter_values(corner)
    dividers, text = divider_values(corner, filt["vhi_v"] if ring_limit else None)
    return pumps, filt, dividers, text


# PFD gain

def pfd_entry(n, icode, pcode, slopes):
    entry = {"n": n, "icode": icode, "pcode": pcode}
    for name in ("int", "prop", "int_local", "prop_local"):
        try:
            value = float(slopes[name])
        except (KeyError, TypeError, ValueError):
            raise measure.MeasurementError(f"the PFD run at N {n} gives no {name} slope") from None
        if not (value > 0 and math.isfinite(value)):
            raise measure.MeasurementError(f"the PFD's {name} slope at N {n} is {value!r}, not a positive gain")
        entry[name] = value
    try:
        entry["offset_s"] = float(slopes["offset_s"])
    except (KeyError, TypeError, ValueError):
        raise measure.MeasurementError(f"the PFD run at N {n} gives no static offset") from None
    if not math.isfinite(entry["offset_s"]):
        raise measure.MeasurementError(f"the static offset at N {n} is not finite")
    return entry


def idle_width(blocks, icode, vint):
    """Width that the integral pump's idle current adds to its net width over a reference period."""
    integral = blocks.pumps["int"]
    current = (integral.current("source", icode, vint) + integral.current("sink", icode, vint)) / 2
    return integral.idle(vint) * blocks.period / current


def pfd_gains(corner, blocks, results):
    """The PFD's gain of each pump at each N's trimmed codes, locked vint and vprop at vcm, side by side."""
    vprop = blocks.filter.vcm_v
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {}
        for mode, result in sorted(results.items()):
            if result.cal_fail:
                continue
            n = RATIOS[mode]
            vint = loop.locked_vint(blocks, mode, result.band)
            runs[n] = (result, pool.submit(pfd.charge_slopes, corner, result.icode, result.pcode, vint, vprop,
                                           f"model_pfd_n{n}", idle_width(blocks, result.icode, vint)))
        slopes = {n: future.result() for n, (_, future) in runs.items()}
    entries = [pfd_entry(n, runs[n][0].icode, runs[n][0].pcode, slopes[n]) for n in runs]
    for n, values in slopes.items():
        for label, keys in (("", ("offsets_s", "int_net_s", "prop_net_s")),
                            (" about the static offset", ("local_offsets_s", "int_local_net_s", "prop_local_net_s"))):
            offsets, integral, proportional = (" ".join(f"{value * 1e12:.3f}" for value in values.get(key, []))
                                               for key in keys)
            note(f"N {n}: PFD net width in ps{label} at {offsets} ps of phase error, integral {integral}, "
                 f"proportional {proportional}")
        note(f"N {n}: static offset {values['offset_s'] * 1e12:+.3f} ps, where the integral pump's net width and "
             f"its idle current's share cross zero; PFD runs {values['cpu_s']:.0f} CPU s")
    if not entries:
        raise ModelBenchError("no N was trimmed, so the PFD has no codes to be measured at")
    return {"gains": entries}


# tables and model

def assemble(corner, sweep, details, pumps, filt, dividers, pfd_section=None):
    bands = []
    for number in sorted(sweep):
        if number in details:
            bands.append(details[number]["band"])
        else:
            offsets = sorted(sweep[number])
            bands.append({"band": number, "vint_v": [corner.vcm + offset for offset in offsets],
                          "frequency_hz": [sweep[number][offset] for offset in offsets]})
    data = {
        "format": 1,
        "generated_by": f"bench/model_bench.py at {corner.label()}, from its own ngspice runs of the ring, pumps, "
                        "vcm buffer, hold switch, dividers and PFD and the lpf netlist's R, Cp and Ci",
        "corner": {"name": corner.name, "vdd_v": corner.vdd, "temp_c": corner.temp, "rfactor": corner.rfactor,
                   "cfactor": corner.cfactor, "wire_scale": corner.wire_scale},
        "reference_hz": F_REF,
        "ring": {
            "vcm_v": corner.vcm,
            "bands": bands,
            "prop": [details[number]["prop"] for number in sorted(details)],
            "varactor": [details[number]["varactor"] for number in sorted(details)],
        },
        "pumps": pumps,
        "filter": filt,
        "divider": dividers,
    }
    if pfd_section is not None:
        data["pfd"] = pfd_section
    return data


def trimmed(blocks, modes=RATIOS):
    """The trim's result for each mode, on the plant."""
    results = {}
    for mode in modes:
        try:
            results[mode] = trim.calibrate(Plant(blocks, mode))
        except PlantError as error:
            raise ModelBenchError(f"N {RATIOS[mode]}: {error}") from None
    return results


def trimmed_on_demand(tables, sweep, modes=RATIOS):
    """The trim's result for each mode, with each band that it asks for measured into sweep first.

    tables() gives the tables' data from the bands measured so far. Returns the blocks with every
    band that the trims visited, and the results.
    """
    results = {}
    for mode in modes:
        while True:
            blocks = Blocks(tables())
            try:
                results[mode] = trim.calibrate(VisitingPlant(blocks, mode))
                break
            except MissingBand as missing:
                # the lookup measures the band
                sweep[missing.band]
            except PlantError as error:
                raise ModelBenchError(f"N {RATIOS[mode]}: {error}") from None
    return Blocks(tables()), results


class MissingBand(Exception):
    def __init__(self, band):
        super().__init__(f"band {band} has no table yet")
        self.band = band


class VisitingPlant(Plant):
    """The plant, stopped at the first band that the trim asks for and the tables lack."""

    def step(self, band, *arguments, **settings):
        if band not in self.blocks.ring.bands:
            raise MissingBand(band)
        return super().step(band, *arguments, **settings)


def trim_on_demand(mode, tables, measure_band, measure_detail, sweep, details):
    """The trim on tables that hold only the bands it visits.

    Each band that the trim asks for is measured with measure_band(band, sweep) and the trim
    starts again; the band it ends in is measured in full with measure_detail(band, sweep),
    and the trim runs again on the tables with that detail. tables(sweep, details) gives the
    tables' data. Returns the blocks and the trim's result.
    """
    while True:
        blocks = Blocks(tables(sweep, details))
        try:
            result = trim.calibrate(VisitingPlant(blocks, mode))
        except MissingBand as missing:
            sweep[missing.band] = measure_band(missing.band, sweep)
            continue
        except PlantError as error:
            raise ModelBenchError(f"N {RATIOS[mode]}: {error}") from None
        if result.cal_fail or result.band in details:
            return blocks, result
        details[result.band] = measure_detail(result.band, sweep)


def loop_preset(blocks, mode, result):
    """The band, codes and locked vint that the trim chose, with vprop at the filter's vcm."""
    if result.cal_fail:
        raise ModelBenchError(f"N {RATIOS[mode]}: the trim failed ({result.failure}), so the loop has no preset")
    return {"mode": mode, "n": RATIOS[mode], "band": result.band, "icode": result.icode, "pcode": result.pcode,
            "vint": loop.locked_vint(blocks, mode, result.band), "vprop": blocks.filter.vcm_v}


def loop_figures(blocks, mode, result):
    """Bandwidth, peaking, settling and trim errors of one mode, and what kept any figure from being made."""
    figures = {"band": result.band, "pcode": result.pcode, "icode": result.icode}
    problems = []
    gains = loop.gains(blocks, mode, result.band, result.icode, result.pcode)
    figures["kprop_error_pct"] = 100 * (gains.kprop / trim.LOOP_KPROP - 1)
    figures["wn2_error_pct"] = 100 * (gains.omega_n2 / trim.LOOP_OMEGA_N2 - 1)
    figures["pfd_local_int"] = gains.pfd_int
    figures["pfd_local_prop"] = gains.pfd_prop
    figures["pfd_gain_int"], figures["pfd_gain_prop"] = blocks.pfd_gain(gains.n)
    figures["zeta"] = gains.zeta
    try:
        bandwidth, peaking = loop.response_figures(gains)
        figures["bw_mhz"] = bandwidth / 1e6
        figures["peaking_db"] = peaking
    except loop.LoopError as error:
        problems.append(f"response: {error}")
    try:
        settle, _ = loop.settling(blocks, mode, result.band, result.icode, result.pcode)
        if settle is None:
            problems.append(f"settling: the error has not held within {loop.TOLERANCE * 1e12:g} ps for "
                            f"{loop.HELD_CYCLES} cycles by the end of the {loop.SETTLE_CYCLES}-cycle record")
        else:
            figures["settle_ns"] = settle * 1e9
    except loop.LoopError as error:
        problems.append(f"settling: {error}")
    return figures, problems


BENCH_ERRORS = (spicerun.SimulationError, measure.MeasurementError, ModelBenchError, BlocksError, loop.LoopError,
                noise_model.NoiseError, ssc_loop.SscLoopError)


# jitter

def write_phase_noise(path, gains, sources):
    """Each source's phase noise at the output and the total, in dBc/Hz, as CSV for the datasheet plot."""
    frequency, densities = noise_model.output_densities(gains, sources, noise_model.grid(points=200))
    carrier = gains.n / gains.period
    names = list(densities)
    total = sum(densities.values())
    lines = ["frequency_hz," + ",".join(names) + ",total"]
    for index, value in enumerate(frequency):
        row = [noise_model.phase_noise_dbc(densities[name][index], carrier) for name in names]
        row.append(noise_model.phase_noise_dbc(total[index], carrier))
        lines.append(f"{value:.6g}," + ",".join(f"{float(level):.3f}" for level in row))
    path.write_text("\n".join(lines) + "\n")


EDGE_NAMES = {"divider": "divider fb rising", "pfd": "PFD up and dn rising", "buffer": "buffer output rising"}


def edge_text(name, entry):
    """One block's edge timing noise and its largest stage, for the jitter note."""
    largest = max(entry["stages"], key=lambda result: result["white_s2"])
    return (f"{EDGE_NAMES[name]} {math.sqrt(entry['white_s2']) * 1e15:.0f} fs rms over {len(entry['stages'])} "
            f"stages, largest {largest['stage'].name} {math.sqrt(largest['white_s2']) * 1e15:.0f} fs")


def pump_pulses(corner, result):
    """Each pump's up and dn pulse widths in s at zero phase error, from the PFD bench's run at the codes."""
    rows, _, _, _, _, cpu = pfd.measure(corner, result.icode, result.pcode)
    values = pfd.figures(rows, corner.vdd)
    pulses = {name: (values["up_pulse_ps"][name] * 1e-12, values["dn_pulse_ps"][name] * 1e-12) for name in pfd.PUMPS}
    return pulses, cpu


def jitter_figures(corner, blocks, mode, result):
    """Random jitter at N = 16 from the ring's, vbp's, vprop's, the pumps' and the edges' noise through the loop."""
    pulses, pulse_cpu = pump_pulses(corner, result)
    sources, details = noise.sources(corner, blocks, mode, result, pulses, "model_noise")
    gains = details["gains"]
    total, shares = noise_model.jitter(gains, sources)
    write_phase_noise(corner.folder / "phase_noise.csv", gains, sources)
    ring_values = details["ring"]
    noise.write_isf(corner.folder / "ring_isf.csv", ring_values["isf_phases"], ring_values["isf_s_per_c"])
    white, flicker = ring_values["white"], ring_values["flicker"]
    carrier = gains.n / gains.period
    at_megahertz = noise_model.phase_noise_dbc(sources[0].density(np.array([1e6])), carrier)[0]
    note(f"N {gains.n}: random jitter from 10 kHz to 200 MHz " + ", ".join(
        f"{name} {value * 1e12:.3f} ps ({100 * value ** 2 / total ** 2:.1f}% of the power)"
        for name, value in shares.items()) + "; the reference is taken as noiseless")
    note("edges: " + ", ".join(edge_text(name, entry) for name, entry in details["edges"].items())
         + "; each static stage's output noise at its trip point over its slew, each TSPC discharge's current "
         "noise over its edge, the stages adding independently")
    note(f"ring in band {result.band} at {ring_values['frequency_hz'] / 1e9:.3f} GHz with vint and vprop at vcm: "
         f"{len(ring_values['isf_phases'])} kicks of +/-{noise.KICK_CHARGE * 1e15:g} fC into one stage's output, "
         f"device noise held at {len(ring_values['noise_phases'])} points of the cycle, free-running phase noise "
         f"{at_megahertz:.1f} dBc/Hz at 1 MHz, 1/f^3 corner {flicker / white / 1e3:.1f} kHz")
    note("flicker noise comes from the BSIM-CMG model's default parameters, which the kit's cards do not set, "
         "so it is not calibrated")
    ring_gain = details["ring_gains"]
    note(f"ring in band {result.band} with vint at the locked {gains.vint:.4f} V: Kvp {ring_gain['kvp'] / 1e9:.3f} "
         f"GHz/V (the tables give {gains.kvp / 1e9:.3f} with vint at vcm), gain to vbp "
         f"{ring_gain['kvbp'] / 1e9:.3f} GHz/V about vbp {details['vbp_v']:.4f} V; vbp noise "
         f"{vbp_level(details['vbp'], 10e6) * 1e9:.2f} nV/rtHz at 10 MHz and "
         f"{vbp_level(details['vbp'], 1e3) * 1e9:.1f} nV/rtHz at 1 kHz")
    note("pumps conduct " + ", ".join(
        f"{name} {details['on_time_s'][name] * 1e12:.1f} ps (up {pulses[name][0] * 1e12:.1f}, dn "
        f"{pulses[name][1] * 1e12:.1f} ps at zero error)" for name in pfd.PUMPS)
        + f" a reference period at a static offset of {details['offset_s'] * 1e12:+.2f} ps, their noise taken "
        f"through the PFD's gain {gains.pfd_int:.3f} and {gains.pfd_prop:.3f}; pulse run {pulse_cpu:.0f} CPU s, "
        f"noise runs {details['cpu_s']:.0f} CPU s")
    return total


def vbp_level(density, frequency):
    """The vbp noise in V/rtHz at one frequency of its spectrum."""
    table_f, table_v = np.asarray(density[0], dtype=float), np.asarray(density[1], dtype=float)
    return float(np.sqrt(np.exp(np.interp(math.log(frequency), np.log(table_f), np.log(table_v)))))


def ssc_rows(blocks, mode, result, random_jitter):
    """The spread-spectrum rows of one N, and what kept a row from being made."""
    n = RATIOS[mode]
    gains = loop.gains(blocks, mode, result.band, result.icode, result.pcode)
    values = ssc_loop.figures(gains)
    details = values["details"]
    plant, difference, spread = ssc_loop.plant_jitter(blocks, mode, result.band, result.icode, result.pcode, gains)
    deterministic = max(values["deterministic_s"], plant)
    note(f"N {n}: peak spread {values['peak_ppm']:.1f} ppm from parabolas fitted to the cumulative step code over "
         f"each half of the profile, the triangle's nominal {ssc.peak_spread_ppm(n, ssc_loop.SPREAD_CODE):.1f} ppm")
    note(f"N {n}: ring spacing sigma {details['sigma_s'] * 1e12:.4f} ps from {ssc_loop.SIGMA_ONE_FIN * 1e3:g} mV over "
         "root fins on a stage's pull-down and on the next stage's pull-up and header, "
         f"{ssc_loop.DELAY_PER_VOLT:g} of a transition's delay per volt of threshold, each transition T0/6")
    level, name, ppm, frequency = details["spur"]
    ideal_level, ideal_frequency, ideal_ppm = details["ideal_spur"]
    note(f"N {n}: largest spur over {details['fractions']} fixed fractions (the listed "
         f"{', '.join(str(value) for value in ssc_loop.SPUR_PPM)} ppm and every a/b with b up to "
         f"{ssc_loop.RATIONAL_DENOMINATOR} between them), {ssc_loop.SPUR_CYCLES} cycles each, ideal steps and "
         f"{len(ssc_loop.SEEDS)} ring seeds: {level:.2f} dBc at {frequency / 1e6:.2f} MHz, {ppm:.1f} ppm, {name}; "
         f"ideal steps alone {ideal_level:.2f} dBc at {ideal_frequency / 1e6:.2f} MHz, {ideal_ppm:.1f} ppm")
    where = details["limit"]
    note(f"N {n}: step-error limit {values['step_limit_ps']:.4f} ps: each line of the steps' spur is linear in the six "
         "errors, so within +-E it is largest with three steps E long and three E short; the worst of those 20, "
         f"{where['pattern']}, gives {where['level_at_1ps']:.2f} dBc at 1 ps ({where['ppm']:.1f} ppm, "
         f"{where['frequency_hz'] / 1e6:.2f} MHz), so {ssc_loop.SPUR_LIMIT_DBC:g} dBc at the limit")
    note(f"N {n}: modulator's deterministic jitter over one profile after one from rest, "
         f"{details['ideal_deterministic_s'] * 1e12:.3f} ps with ideal steps (formula "
         f"{details['formula_s'] * 1e12:.3f} ps), {values['deterministic_s'] * 1e12:.3f} ps with the worst ring seed, "
         f"plant with ideal steps {plant * 1e12:.3f} ps (its PFD error, {spread * 1e12:.1f} ps rms, within "
         f"{difference * 1e12:.3f} ps rms of the linear loop's); the lag behind the triangle, "
         f"{details['lag_s'] * 1e12:.2f} ps peak to peak, rounds the profile and is not counted")
    figure("ssc_peak_ppm", values["peak_ppm"])
    figure("ssc_spur_dbc", values["spur_dbc"])
    figure("ssc_step_limit_ps", values["step_limit_ps"])
    if random_jitter is None:
        return [f"N {n}: no spread-spectrum jitter, since the random jitter was not made"]
    note(f"N {n}: jitter in the mode, the larger deterministic share {deterministic * 1e12:.3f} ps and the random "
         f"jitter of N {LOOP_N} {random_jitter * 1e12:.3f} ps in quadrature")
    figure("ssc_jitter_ps", math.hypot(random_jitter, deterministic) * 1e12)
    return []


def cpu_seconds(started):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() - started + children.ru_utime + children.ru_stime


def measure_model(corner, every_band=False):
    """For every N, the tables of the bands that the trim visits, with the PFD's gain, and the trim's result.

    The ring is measured in the bands nearest each N's target and in the bands that the trims ask
    for; every_band measures all of them first, for tables that other benches read.
    """
    targets = [ratio * F_REF for ratio in RATIOS.values()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweeping = pool.submit(BandSweep.start, corner, every_band)
        side = pool.submit(side_blocks, corner, True)
        sweep = sweeping.result()
        pumps, filt, dividers, divider_text = side.result()
    note(divider_text)
    note(f"hold time constant {filt['hold_tau_s'] * 1e9:.1f} ns from the hold run's settling time")

    nearest = {}
    for target in targets:
        nearest.update(bracketing_bands(sweep, target))
    details = {}
    wanted = candidate_bands(nearest, targets)

    def tables(section=None):
        return assemble(corner, sweep.table, details, pumps, filt, dividers, section)

    for _ in range(PASSES):
        missing = [band for band in wanted if band not in details]
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = {band: pool.submit(ring_detail, corner, band, min(sweep[band].values())) for band in missing}
            for band, future in runs.items():
                details[band] = future.result()
        blocks, results = trimmed_on_demand(tables, sweep)
        wanted = sorted({result.band for result in results.values() if not result.cal_fail} - set(details))
        if not wanted:
            break
    if wanted:
        note("the trim ended in band " + " ".join(str(band) for band in wanted)
             + ", which has only the three-point table of the sweep")
    note("ring detail in bands " + " ".join(str(band) for band in sorted(details)))

    gains = pfd_gains(corner, blocks, results)
    blocks, again = trimmed_on_demand(lambda: tables(gains), sweep,
                                      [mode for mode, result in results.items() if not result.cal_fail])
    results.update(again)
    note("ring table in bands " + " ".join(str(band) for band in sorted(sweep.table)) + " of " + str(ring.BANDS))
    measured = {entry["n"]: (entry["icode"], entry["pcode"]) for entry in gains["gains"]}
    for mode, result in results.items():
        n = RATIOS[mode]
        if not result.cal_fail and measured.get(n) != (result.icode, result.pcode):
            note(f"N {n}: the trim with the PFD's gain chose icode {result.icode} and pcode {result.pcode}, "
                 f"and the PFD was measured at {measured.get(n)}")
    return blocks, results


def every_band():
    """True when ATHRYN_MODEL_EVERY_BAND is 1, for block tables with all bands (tools/cases.py)."""
    text = os.environ.get("ATHRYN_MODEL_EVERY_BAND", "0")
    if text not in ("0", "1"):
        raise ModelBenchError(f"ATHRYN_MODEL_EVERY_BAND must be 0 or 1, not {text!r}")
    return text == "1"


def model_main(corner, started):
    try:
        every = every_band()
        note(f"model bench at {corner.label()}: ring in {'every band' if every else 'the bands that the trim visits'}, "
             "pumps, vcm buffer, hold switch, dividers and PFD, then the model")
        blocks, results = measure_model(corner, every)
    except BENCH_ERRORS as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    blocks.save(corner.folder / "blocks.json")
    note(f"block tables in {corner.folder / 'blocks.json'}")
    failed = []
    for mode, result in results.items():
        n = RATIOS[mode]
        if result.cal_fail:
            failed.append(f"N {n}: calibration failed ({result.failure})")
            continue
        if not result.locked:
            failed.append(f"N {n}: no lock within {result.lock_cycles} cycles after the trim")
        try:
            values, problems = loop_figures(blocks, mode, result)
        except loop.LoopError as error:
            failed.append(f"N {n}: {error}")
            continue
        failed += [f"N {n}: {problem}" for problem in problems]
        note(f"N {n}: band {result.band}, pcode {result.pcode}, icode {result.icode}, PFD gain about the static "
             f"offset {values['pfd_local_int']:.3f} integral and {values['pfd_local_prop']:.3f} proportional for "
             f"the bandwidth, peaking, trim errors and jitter, over +-10 ps {values['pfd_gain_int']:.3f} and "
             f"{values['pfd_gain_prop']:.3f} for the settling, zeta {values['zeta']:.2f}, lock declared "
             f"{result.lock_cycles} cycles after closing")
        for name in ("bw_mhz", "peaking_db", "settle_ns", "kprop_error_pct", "wn2_error_pct", "band", "pcode",
                     "icode", "pfd_local_int", "pfd_local_prop", "pfd_gain_int", "pfd_gain_prop"):
            if name in values:
                figure(name, values[name])

    mode = next(mode for mode, n in RATIOS.items() if n == LOOP_N)
    random_jitter = None
    if results[mode].cal_fail:
        failed.append(f"N {LOOP_N}: no jitter estimate, since the trim failed")
    else:
        try:
            random_jitter = jitter_figures(corner, blocks, mode, results[mode])
            figure("rj_ps", random_jitter * 1e12)
        except BENCH_ERRORS as error:
            failed.append(f"N {LOOP_N}: jitter: {error}")

    note("spread-spectrum rows, spread code 15: the linear sampled loop of the bandwidth and jitter figures, "
         "with the PFD's local gain, driven by the fb edges' timing error (the modulator's quantisation and the "
         "selector's step errors); the plant on the same profile with ideal steps checks it")
    for mode, result in results.items():
        if result.cal_fail:
            failed.append(f"N {RATIOS[mode]}: no spread-spectrum figures, since the trim failed")
            continue
        try:
            failed += ssc_rows(blocks, mode, result, random_jitter)
        except BENCH_ERRORS as error:
            failed.append(f"N {RATIOS[mode]}: spread spectrum: {error}")

    figure("divider_fmax_ghz", blocks.divider.fmax / 1e9)
    figure("hold_tau_ns", blocks.data["filter"]["hold_tau_s"] * 1e9)
    figure("cpu_s", cpu_seconds(started))
    for text in failed:
        print(f"model bench: {text}", file=sys.stderr)
    return 1 if failed else 0


def measure_loop(corner):
    """The tables for N = 16 in the bands that the trim visits, the chosen band in full, and the trim."""
    mode = next(mode for mode, n in RATIOS.items() if n == LOOP_N)
    first = trim.RESET_BAND

    def measure_band(band, sweep):
        slowest = {number: min(row.values()) for number, row in sweep.items()}
        return band_points(corner, band, run_estimate(slowest, band))

    def measure_detail(band, sweep):
        return ring_detail(corner, band, min(sweep[band].values()))

    # the trim counts the reset band first, and its detail gives the table bands their vprop gain and
    # varactor load until the chosen band has its own
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        side = pool.submit(side_blocks, corner, False)
        sweep = {first: band_points(corner, first)}
        details = {first: measure_detail(first, sweep)}
        pumps, filt, dividers, divider_text = side.result()
    note(divider_text)

    def tables(sweep, details, section=None):
        return assemble(corner, sweep, details, pumps, filt, dividers, section)

    blocks, result = trim_on_demand(mode, tables, measure_band, measure_detail, sweep, details)
    if result.cal_fail:
        raise ModelBenchError(f"N {LOOP_N}: calibration failed ({result.failure})")
    gains = pfd_gains(corner, blocks, {mode: result})
    blocks, result = trim_on_demand(mode, lambda sweep, details: tables(sweep, details, gains), measure_band,
                                    measure_detail, sweep, details)
    if result.cal_fail:
        raise ModelBenchError(f"N {LOOP_N}: calibration failed with the PFD's gain ({result.failure})")
    entry = gains["gains"][0]
    if (entry["icode"], entry["pcode"]) != (result.icode, result.pcode):
        note(f"N {LOOP_N}: the trim with the PFD's gain chose icode {result.icode} and pcode {result.pcode}, "
             f"and the PFD was measured at icode {entry['icode']} and pcode {entry['pcode']}")
    note(f"N {LOOP_N}: the trim visits bands " + " ".join(str(band) for band in sorted(sweep))
         + f" and chose band {result.band}, ring detail in bands " + " ".join(str(band) for band in sorted(details)))
    return blocks, mode, result


def loop_main(corner, started):
    note(f"loop bench at {corner.label()}: blocks for N {LOOP_N} in the bands that the trim visits, the trim, "
         "then the transistor loop from its band, codes and locked vint")
    try:
        blocks, mode, result = measure_loop(corner)
        preset = loop_preset(blocks, mode, result)
    except BENCH_ERRORS as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    blocks.save(corner.folder / "blocks.json")
    entry = blocks.pfd_gain(LOOP_N)
    note(f"preset: band {preset['band']}, icode {preset['icode']}, pcode {preset['pcode']}, vint "
         f"{preset['vint']:.4f} V, vprop {preset['vprop']:.4f} V, PFD gain {entry[0]:.3f} integral and "
         f"{entry[1]:.3f} proportional")
    figure("tables_cpu_s", cpu_seconds(started))

    from bench import transistor_loop
    failures = transistor_loop.run(corner, blocks, result, preset)
    figure("cpu_s", cpu_seconds(started))
    for failure in failures:
        print(f"loop bench: {failure}".replace("=", " "), file=sys.stderr)
    return 1 if failures else 0


def main(arguments=None):
    started = time.process_time()
    parser = argparse.ArgumentParser(description="model bench, or with --loop the loop bench")
    parser.add_argument("--loop", action="store_true", help="the loop bench at N 16")
    options = parser.parse_args(arguments)
    corner = spicerun.Corner()
    return loop_main(corner, started) if options.loop else model_main(corner, started)


if __name__ == "__main__":
    sys.exit(main())
