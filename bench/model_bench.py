"""Model bench: ring, pumps, filter and dividers simulated at the corner, then the loop model for each N."""

import concurrent.futures
import math
import pathlib
import resource
import sys
import time

import numpy as np

from bench import divider, lpf, measure, pump, ring, spicerun
from bench.spicerun import figure, note
from model import loop, trim
from model.blocks import Blocks, BlocksError, filter_from_netlist
from model.plant import RATIOS, Plant, PlantError

F_REF = 400e6
WORKERS = 2

# Kvi and Kvp fall by about three to one across vcm, so the points are closest there; vprop swings
# about 0.2 V from vcm in the first cycles after a 625 ps step
INT_OFFSETS = (-0.12, -0.09, -0.06, -0.04, -0.02, 0.0, 0.02, 0.04, 0.06, 0.09, 0.12)
PROP_OFFSETS = (-0.2, -0.1, -0.05, -0.025, 0.0, 0.025, 0.05, 0.1, 0.2)

PUMP_CODES = (1, 2, 4, 6, 8, 12, 16, 24, 31)
SHAPE_STEP = 0.02
SHAPE_MARGIN = 0.10

PASSES = 2

# fb periods counted at the top of the divider sweep, as many as the loop bench counts on the ring
COUNTED_PERIODS = 6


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


# pumps, filter and dividers

def pump_tables(corner):
    codes = pump.current_table(corner, PUMP_CODES, [corner.vcm], "model_pump_code")
    voltages = list(np.round(np.arange(SHAPE_MARGIN, corner.vdd - SHAPE_MARGIN + SHAPE_STEP / 2, SHAPE_STEP), 4))
    shape = pump.static_currents(corner, "model_pump_shape", pump.INT_CODE, pump.PROP_CODE, voltages)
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
        }
    return tables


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


def filter_values(corner):
    buffer = lpf.measure_vcm_buffer(corner)
    values = filter_from_netlist(netlist_text(corner.cells), corner.rfactor, corner.cfactor, corner.wire_scale)
    values.update({
        "vcm_rout_ohm": float(buffer["rout_ohm"]),
        "vcm_v": float(buffer["vcm_v"]),
        "vlo_v": float(buffer["vlo_v"]),
        "vcm_tap_v": float(buffer["vcm_tap_v"]),
        "vhi_v": float(buffer["vhi_v"]),
    })
    return values


def divider_values(corner):
    """Ring edge to fb edge at 6.4 GHz, and the highest swept clock at which every mode counts right."""
    waves = divider.simulate(corner, divider.TIMING_HZ, divider.TIMING_MODE, divider.TIMING_CYCLES,
                             name="model_divider_timing")
    delay, _ = divider.delay_and_power(waves, corner.vdd)
    if not math.isfinite(delay):
        raise ModelBenchError("the divider timing run shows no output edge to time")
    # a divider that drops edges does so at the top of the sweep, so the sweep runs down from there
    fmax = 0.0
    for frequency in sorted(divider.SWEEP_HZ, reverse=True):
        if all(divider.count_error(corner, frequency, mode, COUNTED_PERIODS) == 0 for mode in divider.RATIOS):
            fmax = frequency
            break
    if fmax <= 0:
        lowest = min(divider.SWEEP_HZ)
        raise ModelBenchError(f"the dividers miscount at every swept clock down to {lowest / 1e9:.1f} GHz")
    return {"delay_s": float(delay), "fmax_hz": float(fmax)}


def side_blocks(corner):
    pumps = pump_tables(corner)
    filt = filter_values(corner)
    dividers = divider_values(corner)
    return pumps, filt, dividers


# tables and model

def assemble(corner, sweep, details, pumps, filt, dividers):
    bands = []
    for number in sorted(sweep):
        if number in details:
            bands.append(details[number]["band"])
        else:
            offsets = sorted(sweep[number])
            bands.append({"band": number, "vint_v": [corner.vcm + offset for offset in offsets],
                          "frequency_hz": [sweep[number][offset] for offset in offsets]})
    return {
        "format": 1,
        "generated_by": f"bench/model_bench.py at {corner.label()}, from its own ngspice runs of the ring, pumps, "
                        "vcm buffer and dividers and the lpf netlist's R, Cp and Ci",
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


def trimmed(blocks):
    """The trim's result for each mode, on the plant."""
    results = {}
    for mode in RATIOS:
        try:
            results[mode] = trim.calibrate(Plant(blocks, mode))
        except PlantError as error:
            raise ModelBenchError(f"N {RATIOS[mode]}: {error}") from None
    return results


def loop_figures(blocks, mode, result):
    """Bandwidth, peaking, settling and trim errors of one mode, and what kept any figure from being made."""
    figures = {"band": result.band, "pcode": result.pcode, "icode": result.icode}
    problems = []
    gains = loop.gains(blocks, mode, result.band, result.icode, result.pcode)
    figures["kprop_error_pct"] = 100 * (gains.kprop / trim.kprop_target(period=blocks.period) - 1)
    figures["wn2_error_pct"] = 100 * (gains.omega_n2 / trim.omega_n2_target(period=blocks.period) - 1)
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


def main():
    started = time.process_time()
    corner = spicerun.Corner()
    note(f"model bench at {corner.label()}: ring in every band, pumps, vcm buffer and dividers, then the model")
    targets = [ratio * F_REF for ratio in RATIOS.values()]
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            sweeping = pool.submit(ring.sweep, corner, workers=1, max_step=ring.COARSE_STEP)
            side = pool.submit(side_blocks, corner)
            sweep = sweeping.result()
            pumps, filt, dividers = side.result()

        centre = {band: row[0.0] for band, row in sweep.items()}
        slowest = {band: min(row.values()) for band, row in sweep.items()}
        details = {}
        wanted = candidate_bands(centre, targets)
        for _ in range(PASSES):
            missing = [band for band in wanted if band not in details]
            with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
                runs = {band: pool.submit(ring_detail, corner, band, slowest[band]) for band in missing}
                for band, future in runs.items():
                    details[band] = future.result()
            data = assemble(corner, sweep, details, pumps, filt, dividers)
            blocks = Blocks(data)
            results = trimmed(blocks)
            wanted = sorted({result.band for result in results.values() if not result.cal_fail} - set(details))
            if not wanted:
                break
    except (spicerun.SimulationError, measure.MeasurementError, ModelBenchError, BlocksError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    blocks.save(corner.folder / "blocks.json")
    if wanted:
        note("the trim ended in band " + " ".join(str(band) for band in wanted)
             + ", which has only the three-point table of the sweep")
    note(f"block tables in {corner.folder / 'blocks.json'}, ring detail in bands "
         + " ".join(str(band) for band in sorted(details)))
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
        note(f"N {n}: band {result.band}, pcode {result.pcode}, icode {result.icode}, zeta {values['zeta']:.2f}, "
             f"lock declared {result.lock_cycles} cycles after closing")
        for name in ("bw_mhz", "peaking_db", "settle_ns", "kprop_error_pct", "wn2_error_pct", "band", "pcode",
                     "icode"):
            if name in values:
                figure(name, values[name])

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", time.process_time() - started + children.ru_utime + children.ru_stime)
    for text in failed:
        print(f"model bench: {text}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
