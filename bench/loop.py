"""Closed-loop bench: the transistor loop at N = 16 in two runs, and its comparison with the model."""

import concurrent.futures
import math
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

from bench import measure, spicerun
from bench.spicerun import figure, note

N = 16
MODE = 1
MODES = {14: 0, 16: 1, 18: 2}
F_REF = 400e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
KPROP = 3.8e7
OMEGA_N2 = 2.4e14
LOAD = 10e-15
BANDS = 32

# phase steps
STEP = 625e-12
LEAD = 300e-12
WARM = 6
TEN = 10
HELD_CYCLES = 32
TOLERANCE = 2e-12

# settling run: maximum steps tried in turn, since at ff_m40c ngspice stalls at a reference
# edge with 5 ps and runs with 3 ps
SETTLE_STEPS = (5e-12, 3e-12, 2e-12)
FIRST_CHUNK = 96
CHUNK = 16
MAX_CYCLES = 640
TWO_RUN_MINUTES = 15

# whole transistor deck
CPU_SPAN = 20e-9
RAMP = 1e-9
STARTUP = 16e-9
UPPER_LEVELS = ["ring_stage.sp", "ring.sp", "div789.sp", "athryn.sp"]
DUMMY = "dummy"

# ring fit, vprop over the swing of a phase step
INT_SWING = 0.12
PROP_SWING = 0.2
INT_LEVELS = 7
PROP_LEVELS = 9
PLATEAU = 2e-9
AVERAGED_CYCLES = 6

WORKERS = 3
RING_PERIODS = 6


# the operating point of the bias and both pumps at ff_m40c needs vntol raised to 10 uV, and the
# held operating point of the whole core there converges only at 100 uV
OPTIONS = ".option gminsteps=0 vntol=1e-5"
HELD_OPTIONS = (OPTIONS, ".option gminsteps=0 vntol=1e-4")


def bits(prefix, value, width=5):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def wire(net):
    return f"Cw_{net} {net} 0 {{0.15f*wire_scale*cfactor}}"


def static_controls(settings, ramp=None):
    """Every static line from a source through 1 kOhm, ramped with the supply when asked."""
    lines = []
    for name, level in settings.items():
        value = "{vdd}" if level else "0"
        if ramp and level:
            value = f"pwl(0 0 {ramp:.3e} {{vdd}})"
        lines += [f"V{name} {name}_source 0 {value}", f"R{name} {name}_source {name} 1k"]
    return "\n".join(lines)


def reference_edges(edges):
    """A reference source whose rising edges fall at the given times, each high for half a period."""
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge - 5e-12:.6e} 0 {edge + 5e-12:.6e} {{vdd}}")
        fall = edge + T_REF / 2
        points.append(f"{fall - 5e-12:.6e} {{vdd}} {fall + 5e-12:.6e} 0")
    return "Vref_source ref_source 0 pwl(" + " ".join(points) + ")\nRref ref_source ref 1k"


def enable_source(time_on):
    return (f"Ven_source pfd_en_source 0 pwl(0 0 {time_on:.6e} 0 {time_on + 20e-12:.6e} {{vdd}})\n"
            "Ren pfd_en_source pfd_en 1k")


# block fits at this corner

def choose_band(corner, frequency_of):
    """Band whose vcm frequency lies nearest the target, by bisection on the falling band curve."""
    vcm = corner.vcm
    cache = {}

    def at(band):
        if band not in cache:
            cache[band] = frequency_of(corner, band, vcm, vcm)
        return cache[band]

    low, high = 0, BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) >= F_TARGET:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda band: abs(at(band) - F_TARGET))


def plateau_averages(time_s, ring_out, currents, windows, level):
    """Frequency and mean delivered charge of each source over the last whole cycles of each window."""
    charges = {}
    for name, current in currents.items():
        step = np.diff(time_s) * (current[1:] + current[:-1]) / 2
        charges[name] = -np.concatenate(([0.0], np.cumsum(step)))
    rises = measure.crossings(time_s, ring_out, level, "rise")
    results = []
    for start, stop in windows:
        inside = rises[(rises > start) & (rises < stop)]
        if len(inside) < AVERAGED_CYCLES + 2:
            raise measure.MeasurementError(f"{len(inside)} ring cycles in a plateau, too few to average")
        first, last = inside[-AVERAGED_CYCLES - 1], inside[-1]
        span = (time_s >= first) & (time_s <= last)
        row = {"frequency": AVERAGED_CYCLES / (last - first)}
        for name, charge in charges.items():
            row[name] = float(np.trapezoid(charge[span], time_s[span]) / (time_s[span][-1] - time_s[span][0]))
        results.append(row)
    return results


def fit_charge(voltages, charges, vcm):
    """Capacitance against voltage, the slope of a cubic fitted to the averaged charge."""
    offsets = np.asarray(voltages) - vcm
    cubic = np.polyfit(offsets, np.asarray(charges), 3)
    slope = np.polyder(cubic)
    values = np.polyval(slope, offsets)
    if np.any(values <= 0):
        raise measure.MeasurementError("a fitted varactor capacitance is not positive")
    return slope[::-1].tolist(), values.tolist()


def ring_fit(corner, ring, band):
    """Frequency of one band against vint (quadratic) and vprop (linear over the step's swing) and the
    varactors' charge on both nodes, all from one transistor ring run."""
    vcm = corner.vcm
    vints = vcm + np.linspace(-INT_SWING, INT_SWING, INT_LEVELS)
    vprops = vcm + np.linspace(-PROP_SWING, PROP_SWING, PROP_LEVELS)
    points = [(float(v), vcm) for v in vints] + [(vcm, float(v)) for v in vprops]
    data, starts, ends = ring.simulate(corner, f"loop_ring_fit_b{band:02d}", band, points, PLATEAU,
                                       ["v(ring_out)", "i(vint)", "i(vprop)"], ring.COARSE_STEP)
    windows = list(zip([ring.START] + starts[1:], ends))
    rows = plateau_averages(data["time"], data["v(ring_out)"], {"int": data["i(vint)"], "prop": data["i(vprop)"]},
                            windows, vcm)
    int_rows, prop_rows = rows[:INT_LEVELS], rows[INT_LEVELS:]
    kvi2, kvi, f0 = np.polyfit(vints - vcm, [row["frequency"] for row in int_rows], 2)
    kvp = np.polyfit(vprops - vcm, [row["frequency"] for row in prop_rows], 1)[0]
    cint_poly, cint = fit_charge(vints, [row["int"] for row in int_rows], vcm)
    cprop_poly, cprop = fit_charge(vprops, [row["prop"] for row in prop_rows], vcm)
    return {"band": band, "f0": float(f0), "kvi": float(kvi), "kvi2": float(kvi2), "kvp": float(kvp),
            "vints": vints.tolist(), "cint": cint, "cint_poly": cint_poly,
            "vprops": vprops.tolist(), "cprop": cprop, "cprop_poly": cprop_poly,
            "flo": int_rows[0]["frequency"], "fhi": int_rows[-1]["frequency"]}


def vint_for(fit, target, vcm):
    """vint that puts the fitted band on target, with vprop at vcm."""
    a, b, c = fit["kvi2"], fit["kvi"], fit["f0"] - target
    if abs(a) < 1e-3 * abs(b) / INT_SWING:
        return vcm - c / b
    root = math.sqrt(max(b * b - 4 * a * c, 0.0))
    return vcm + min(((-b + root) / (2 * a), (-b - root) / (2 * a)), key=abs)


def local_kvi(fit, vint, vcm):
    return fit["kvi"] + 2 * fit["kvi2"] * (vint - vcm)


def varactor_at(poly, offset, span):
    offset = min(max(offset, -span), span)
    return sum(coefficient * offset ** power for power, coefficient in enumerate(poly))


def pump_units(corner, pump):
    """Unit current a code step of each pump, from its source and sink at the operating codes and vcm."""
    table = pump.current_table(corner, [16, 17], [corner.vcm], name="loop_pump_units")
    integral = (table["int"]["source"][0, 0] + table["int"]["sink"][0, 0]) / 2 / 16
    proportional = (table["prop"]["source"][1, 0] + table["prop"]["sink"][1, 0]) / 2 / 17
    return proportional, integral


def filter_values(corner):
    """R, Cp and Ci of the filter at this corner, from the netlist that signoff supplies."""
    from model import blocks
    lines = []
    for line in corner.cells.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            lines.append(pathlib.Path(fields[1].strip("\"'")).read_text())
        else:
            lines.append(line)
    return blocks.filter_from_netlist("\n".join(lines), corner.rfactor, corner.cfactor, corner.wire_scale)


def trim_codes(preset, unit_prop, unit_int):
    """Pump codes that put Kprop and omega_n squared on their targets about the locked vint."""
    fit, filt = preset["fit"], preset["filter"]
    kvi = local_kvi(fit, preset["vint"], preset["vcm"])
    ci_total = filt["ci_f"] + varactor_at(fit["cint_poly"], preset["vint"] - preset["vcm"], INT_SWING)
    pcode = KPROP * N / (unit_prop * filt["r_ohm"] * fit["kvp"])
    icode = OMEGA_N2 * N * ci_total / (unit_int * kvi)
    return min(max(round(pcode), 1), 31), min(max(round(icode), 1), 31)


def model_tables(corner, preset):
    """Block tables for the model from this bench's own fits at this corner."""
    from model import blocks
    fit, filt, vcm = preset["fit"], preset["filter"], preset["vcm"]
    codes = [1, 31]
    pumps = {}
    for name, unit in (("int", preset["unit_int"]), ("prop", preset["unit_prop"])):
        current = [unit * code for code in codes]
        pumps[name] = {"codes": codes, "code_voltage_v": vcm, "source_a": current, "sink_a": current,
                       "voltage_v": [0.18, corner.vdd - 0.18], "source_shape_a": [1.0, 1.0],
                       "sink_shape_a": [1.0, 1.0], "compliance_v": [0.18, corner.vdd - 0.18]}
    data = {
        "format": 1,
        "generated_by": f"loop bench fits at {corner.name}",
        "corner": {"name": corner.name, "vdd_v": corner.vdd, "temp_c": corner.temp, "rfactor": corner.rfactor,
                   "cfactor": corner.cfactor, "wire_scale": corner.wire_scale},
        "reference_hz": F_REF,
        "ring": {
            "vcm_v": vcm,
            "bands": [{"band": fit["band"], "fit": {"f0_hz": fit["f0"], "kvi_hz_per_v": fit["kvi"],
                                                    "kvi2_hz_per_v2": fit["kvi2"], "kvp_hz_per_v": fit["kvp"],
                                                    "span_v": INT_SWING}}],
            "varactor": [{"band": fit["band"], "vint_v": fit["vints"], "cint_f": fit["cint"],
                          "vprop_v": fit["vprops"], "cprop_f": fit["cprop"]}],
        },
        "pumps": pumps,
        # the vcm buffer's output resistance, under 30 Ohm against R, is left out
        "filter": dict(filt, vcm_rout_ohm=0.0, vcm_v=vcm, vlo_v=vcm - INT_SWING, vcm_tap_v=vcm,
                       vhi_v=vcm + INT_SWING),
        "divider": {"delay_s": preset["delay"], "fmax_hz": preset["divider_top"]},
    }
    return blocks.Blocks(data)


def model_step(preset, tables, step, cycles, vint=None, vprop=None):
    """Phase errors and vint of the model after a phase step, from the preset vint and vcm unless
    the run's own starting voltages are given."""
    from model import loop as model_loop
    errors, vints = model_loop.step_errors(tables, MODE, preset["fit"]["band"], preset["icode"], preset["pcode"],
                                           step=step, cycles=cycles,
                                           vint=preset["vint"] if vint is None else vint, vprop=vprop)
    return errors, vints


# operating point

def filter_controls(preset):
    controls = {}
    controls.update(bits("icode", preset["icode"]))
    controls.update(bits("pcode", preset["pcode"]))
    controls.update({"hold0": 0, "hold1": 0, "cal_up_i": 0, "cal_dn_i": 0, "cal_up_p": 0, "cal_dn_p": 0})
    return controls


def core_blocks(clock):
    """Pumps, bias, filter and monitor as the top connects them, with the monitor on clock."""
    codes_i = " ".join(f"icode{i}" for i in range(5))
    codes_p = " ".join(f"pcode{i}" for i in range(5))
    return "\n".join([
        f"Xpump_int up upb dn dnb cal_up_i cal_dn_i {codes_i} iref_i vint vdd_ip 0 cpump",
        f"Xpump_prop up upb dn dnb cal_up_p cal_dn_p {codes_p} iref_p vprop vdd_ip 0 cpump",
        "Xbias vdd_ip iref_i iref_p vdd_ip 0 bias",
        "Xlpf vint vprop hold0 hold1 vlo vhi vdd_ip 0 lpf",
        f"Xvmon {clock} vint vlo vhi low high vdd_ip 0 vmon",
    ])


def operating_point(corner, preset):
    """Node voltages of the PFD, pumps, bias, filter and monitor at rest, as .ic lines for the whole top.

    Sources hold vint and vprop at their presets here only, because .op ignores .ic. The
    transient then starts from these voltages with uic and without the sources.
    """
    controls = filter_controls(preset)
    controls.update({"ref": 0, "fb": 0, "pfd_en": 0})
    body = f"""
Vsupply vdd_ip 0 {{vdd}}
{static_controls(controls)}
Xpfd ref fb pfd_en up upb dn dnb vdd_ip 0 pfd
{core_blocks("ref")}
Vhold_int vint 0 {preset['vint']:.6f}
Vhold_prop vprop 0 {preset['vcm']:.6f}
"""
    for number, options in enumerate(HELD_OPTIONS):
        try:
            result = spicerun.run(corner, "loop_operating_point", f"{body}{options}\n.op\n", commands=["print all"])
            break
        except spicerun.SimulationError:
            if number == len(HELD_OPTIONS) - 1:
                raise
            note("held operating point: none with vntol at 10 uV, tried again at 100 uV")
    blocks = ("xpfd.", "xpump_int.", "xpump_prop.", "xbias.", "xlpf.", "xvmon.")
    nets = ("up", "upb", "dn", "dnb", "iref_i", "iref_p", "vlo", "vhi")
    settings, voltages = [], {}
    for line in result["log"].splitlines():
        match = re.fullmatch(r"\s*([\w.#]+) = ([-+0-9.eE]+)\s*", line)
        if not match:
            continue
        node, value = match.group(1), float(match.group(2))
        voltages[node] = value
        if node.startswith(blocks) or node in nets:
            settings.append(f"v(xdut.{node})={value:.6f}")
    if len(settings) < 50:
        raise spicerun.SimulationError(f"the operating point gave {len(settings)} node voltages, too few")
    offsets = {}
    for pump, out in (("int", "vint"), ("prop", "vprop")):
        node = f"xpump_{pump}.{DUMMY}"
        if node not in voltages or out not in voltages:
            raise spicerun.SimulationError(f"the operating point has no {node} or {out}")
        offsets[pump] = voltages[node] - voltages[out]
    return settings, offsets


# transistor runs

def transistor_deck(corner, preset, tstop, edges, enable_at):
    """The whole analog top on transistors, with its bench sources and loads.

    No operating point converges with the TSPC dividers' dynamic nodes, so the run starts
    with uic and the supply ramped over RAMP. vint and vprop start at their presets and
    the PFD, pumps, bias, filter and monitor at their own operating point. ngspice cannot
    set the devices' internal nodes, so the first steps still kick the pumps' mirror gates
    and leave the dummy nodes up to a few hundred millivolts from their outputs for some
    nanoseconds. The log prints both offsets after the ramp and at PFD enable.
    """
    controls = {}
    controls.update(bits("band", preset["fit"]["band"]))
    controls.update(bits("icode", preset["icode"]))
    controls.update(bits("pcode", preset["pcode"]))
    controls.update({"mode0": MODE & 1, "mode1": MODE >> 1, "hold0": 0, "hold1": 0,
                     "cal_up_i": 0, "cal_dn_i": 0, "cal_up_p": 0, "cal_dn_p": 0})
    ports = " ".join(["ref", "out", "fb"] + [f"band{i}" for i in range(5)]
                     + [f"icode{i}" for i in range(5)] + [f"pcode{i}" for i in range(5)]
                     + ["mode0", "mode1", "hold0", "hold1", "pfd_en", "cal_up_i", "cal_dn_i",
                        "cal_up_p", "cal_dn_p", "vint_low", "vint_high", "vdd_ip", "0"])
    return f"""
Vsupply vdd_ip 0 pwl(0 0 {RAMP:.3e} {{vdd}})
Vbench vdd_bench 0 {{vdd}}
{reference_edges(edges)}
{enable_source(enable_at)}
{static_controls(controls, RAMP)}
Xdut {ports} athryn
Cload out 0 {LOAD:.3e}
Xfb_load 0 vdd_bench fb fb_n INVx2_ASAP7_75t_L
Xlow_load 0 vdd_bench vint_low low_n INVx2_ASAP7_75t_L
Xhigh_load 0 vdd_bench vint_high high_n INVx2_ASAP7_75t_L
{wire("pfd_en")}
.ic v(xdut.vint)={preset['vint']:.6f} v(xdut.vprop)={preset['vcm']:.6f}
{chr(10).join(".ic " + setting for setting in preset["rest"])}
.tran 2p {tstop:.6e} uic
"""


DUMMY_VECTORS = [f"v(xdut.xpump_int.{DUMMY})", f"v(xdut.xpump_prop.{DUMMY})"]


def dummy_offsets(data, at):
    """Dummy less output of both pumps at one time, in volts."""
    def value(name):
        return float(np.interp(at, data["time"], data[name]))
    return (value(DUMMY_VECTORS[0]) - value("v(xdut.vint)"), value(DUMMY_VECTORS[1]) - value("v(xdut.vprop)"))


def analysis_seconds(log, fallback):
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    return float(match.group(1)) if match else fallback


def timing_run(corner, preset):
    """20 ns of the whole transistor deck with the PFD held off: CPU time, ring frequency and fb phase."""
    ref_delay = 2e-9
    edges = [ref_delay + k * T_REF for k in range(int((CPU_SPAN - ref_delay) / T_REF) + 1)]
    body = transistor_deck(corner, preset, CPU_SPAN, edges, CPU_SPAN * 2)
    vectors = ["v(ref)", "v(fb)", "v(xdut.ring_out)", "v(xdut.vint)", "v(xdut.vprop)"] + DUMMY_VECTORS
    data = spicerun.run(corner, "loop_timing", body, UPPER_LEVELS, vectors, CPU_SPAN, commands=["rusage time"])
    level = corner.vcm
    late = data["time"] >= CPU_SPAN / 2
    frequency = measure.frequency(data["time"][late], data["v(xdut.ring_out)"][late], level, minimum_cycles=20)
    fb_edges = measure.clean_rises(data["time"], data["v(fb)"], level, 0.3 * corner.vdd)
    if len(fb_edges) < 4:
        raise measure.MeasurementError(f"the timing run gave {len(fb_edges)} fb edges, too few to place the reference")
    ref_lag = measure.crossings(data["time"], data["v(ref)"], level, "rise")[0] - ref_delay
    return {"cpu_s": analysis_seconds(data["log"], data["cpu_s"]), "frequency": frequency, "fb_edges": fb_edges,
            "ref_lag": ref_lag, "dummy": dummy_offsets(data, RAMP)}


def on_target(preset, timing):
    """The preset with vint moved by the timing run's frequency error."""
    kvi = local_kvi(preset["fit"], preset["vint"], preset["vcm"])
    return dict(preset, vint=preset["vint"] + (F_TARGET - timing["frequency"]) / kvi)


def aligned_edge(timing):
    """Predicted time of the first fb edge after start-up, once vint puts the ring on target.

    The ring runs at the timing run's frequency until then, so each edge moves by
    the period change times its count from the first edge.
    """
    fb_edges = timing["fb_edges"]
    index = int(np.searchsorted(fb_edges, STARTUP))
    if index >= len(fb_edges):
        raise measure.MeasurementError("the timing run gave no fb edge after start-up")
    count = round((fb_edges[index] - fb_edges[0]) / (N / timing["frequency"]))
    return fb_edges[index] - count * (N / timing["frequency"] - T_REF)


def nearest(edges, targets):
    """For each target time, the nearest edge."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise measure.MeasurementError(f"{len(edges)} edges are too few to pair")
    after = np.clip(np.searchsorted(edges, targets), 1, len(edges) - 1)
    late, early = edges[after], edges[after - 1]
    return np.where(np.abs(early - targets) <= np.abs(late - targets), early, late)


def correction(errors, vint_start, vint_end, current, capacitance, model_after):
    """Both paths' corrections over the ten cycles after a step, against what they should be.

    errors holds the phase error (fb less ref) at the stepped edge and at the ten after it.
    The integral path must move vint within a factor of 2 of the charge that the first ten
    errors predict, and the proportional path must leave the last error within a factor of
    2 of the model's.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) != TEN + 1 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError(f"the correction needs {TEN + 1} finite phase errors")
    for value, name in ((vint_start, "vint_start"), (vint_end, "vint_end"), (current, "current"),
                        (capacitance, "capacitance"), (model_after, "model_after")):
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{name} is not finite")
    if current <= 0 or capacitance <= 0:
        raise measure.MeasurementError("the pump current and the capacitance must be positive")
    predicted = current * float(np.sum(errors[:TEN])) / capacitance
    if predicted == 0 or model_after == 0:
        raise measure.MeasurementError("the predicted vint change or the model's error is zero")
    change = vint_end - vint_start
    integral = change / predicted
    proportional = errors[TEN] / model_after
    right = 0.5 <= integral <= 2 and 0.5 <= proportional <= 2
    return {"change": change, "predicted": predicted, "integral_ratio": integral, "after": float(errors[TEN]),
            "model_after": model_after, "proportional_ratio": proportional, "sign": 1 if right else -1}


def lock_run(corner, preset, timing, tables):
    """Reference cycles on transistors, started in lock, then a step of the reference LEAD early.

    WARM cycles in lock come first, so that the PFD's enable has passed. Ring edges are
    counted in each of the ten fb periods after the step, and vint's change over those
    ten cycles is taken as it is.
    """
    preset = on_target(preset, timing)
    aligned = aligned_edge(timing)
    enable_at = aligned - T_REF / 2
    source_edges = [aligned + k * T_REF - timing["ref_lag"] - (LEAD if k >= WARM else 0) for k in range(WARM + TEN + 1)]
    tstop = aligned + (WARM + TEN + 0.6) * T_REF
    body = transistor_deck(corner, preset, tstop, source_edges, enable_at)
    vectors = ["v(ref)", "v(fb)", "v(xdut.ring_out)", "v(xdut.vint)", "v(xdut.vprop)", "i(vsupply)"] + DUMMY_VECTORS
    data = spicerun.run(corner, "loop_ten_cycles", body, UPPER_LEVELS, vectors, tstop)
    level, low = corner.vcm, 0.3 * corner.vdd
    time_s = data["time"]
    ref_edges = measure.clean_rises(time_s, data["v(ref)"], level, low)
    ref_edges = ref_edges[ref_edges > enable_at]
    if len(ref_edges) < WARM + TEN + 1:
        raise measure.MeasurementError(f"the lock run gave {len(ref_edges)} reference edges, not {WARM + TEN + 1}")
    fb_edges = measure.clean_rises(time_s, data["v(fb)"], level, low)
    fb_paired = nearest(fb_edges, ref_edges)
    errors = fb_paired - ref_edges

    # ring edges in each fb period after the step
    ring_edges = measure.crossings(time_s, data["v(xdut.ring_out)"], level, "rise")
    window = fb_paired[WARM:WARM + TEN + 1]
    counts = measure.edges_per_period(ring_edges, window)

    sample = np.interp(ref_edges - T_REF / 4, time_s, data["v(xdut.vint)"])
    warm_steps = np.diff(sample[:WARM + 1])
    current = preset["unit_int"] * preset["icode"]
    capacitance = preset["filter"]["ci_f"] + varactor_at(preset["fit"]["cint_poly"], preset["vint"] - preset["vcm"],
                                                         INT_SWING)
    stepped = errors[WARM:WARM + TEN + 1]
    model_errors, _ = model_step(preset, tables, float(stepped[0]), TEN + 1)
    checked = correction(stepped, sample[WARM], sample[WARM + TEN], current, capacitance, float(model_errors[TEN]))
    power = measure.supply_power(time_s, data["i(vsupply)"], corner.vdd, window[0], window[-1])
    return {"counts": counts, "count_error": measure.count_error(counts, N), "errors": errors,
            "stepped": stepped, "model_errors": model_errors, "warm_steps": warm_steps, "check": checked,
            "power": power, "dummy_start": dummy_offsets(data, RAMP), "dummy_enable": dummy_offsets(data, enable_at),
            "vint": preset["vint"], "cpu_s": data["cpu_s"]}


# settling run

def settling_deck(corner, preset, tstop, from_rest=False, step=SETTLE_STEPS[0]):
    """PFD, pumps, bias, filter and monitor on transistors; ring and dividers behavioural.

    The ring and dividers are one phase integrator in fb cycles, fitted to a ring run at
    this corner, with the varactors' fitted capacitance on vint and vprop. fb follows the
    ring's phase by the measured divider delay. The reference and fb reach the PFD through
    1 kOhm, since inverter chains stalled ngspice at steps of 3 ps or more.
    """
    fit = preset["fit"]
    vcm = preset["vcm"]
    frequency = (f"({fit['f0']:.6e} + {fit['kvi']:.6e}*(v(vint)-{vcm:.6f}) "
                 f"+ {fit['kvi2']:.6e}*(v(vint)-{vcm:.6f})^2 + {fit['kvp']:.6e}*(v(vprop)-{vcm:.6f}))")

    def capacitance(node, poly, span):
        offset = f"min(max(v({node})-{vcm:.6f},{-span:.4f}),{span:.4f})"
        terms = " + ".join(f"{value:.6e}*{offset}^{power}" if power else f"{value:.6e}"
                           for power, value in enumerate(poly))
        return f"Cvaractor_{node} {node} 0 C='{terms}'"

    nets = ["up", "upb", "dn", "dnb", "iref_i", "iref_p", "vint", "vprop", "vlo", "vhi", "fb", "ref"]
    rest, start = "", ""
    if from_rest:
        rest = "\n".join(".ic " + setting.replace("v(xdut.", "v(", 1) for setting in preset["rest"])
        start = " uic"
    shift = preset["delay"] * F_REF
    edges = [T_REF / 4 + preset["delay"] + STEP + k * T_REF for k in range(int(tstop / T_REF) + 1)]
    return f"""
Vsupply vdd_ip 0 {{vdd}}
Vbench vdd_bench 0 {{vdd}}
{reference_edges(edges)}
{static_controls(dict(filter_controls(preset), pfd_en=1))}
Xpfd ref fb pfd_en up upb dn dnb vdd_ip 0 pfd
{core_blocks("ref")}
{chr(10).join(wire(net) for net in nets)}
Xlow_load 0 vdd_bench low low_n INVx2_ASAP7_75t_L
Xhigh_load 0 vdd_bench high high_n INVx2_ASAP7_75t_L

* behavioural ring and dividers
Bphase 0 phase i = max({frequency}, 1e9)/{N}
Cphase phase 0 1
Bfb fb_source 0 v = {{vdd}}/2*(1 + tanh(40*sin(6.283185307*(v(phase)-{shift:.6f}))))
Rfb fb_source fb 1k
{capacitance("vint", fit["cint_poly"], INT_SWING)}
{capacitance("vprop", fit["cprop_poly"], PROP_SWING)}
.ic v(phase)=-0.25 v(vint)={preset['vint']:.6f} v(vprop)={vcm:.6f}
{rest}
{OPTIONS}
.tran {step:.3e} {tstop:.6e}{start}
"""


class PipeRun:
    """One ngspice deck in pipe mode, run in chunks with stop and resume."""

    ERRORS = (r"^Error", r"\berror:", r"Timestep too small", r"aborted")

    def __init__(self, corner, name, body, includes=()):
        self.folder = corner.folder
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.data = self.folder / f"{name}.data"
        self.log_path = self.folder / f"{name}.log"
        path = self.folder / f"{name}.sp"
        path.write_text(spicerun.deck(corner, name, body, includes))
        if self.data.exists():
            self.data.unlink()
        self.log = []
        self.started = False
        self.markers = 0
        self.process = subprocess.Popen(["ngspice", "-p", str(path)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        for setting in ("set wr_singlescale", "set wr_vecnames", "set numdgt=12"):
            self.command(setting)

    def command(self, text):
        self.markers += 1
        marker = f"athryn_done_{self.markers}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise spicerun.SimulationError(f"{self.name}: ngspice ended during '{text}'; see {self.log_path}")
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.append(output)
        for pattern in self.ERRORS:
            match = re.search(pattern, output, re.MULTILINE | re.IGNORECASE)
            if match:
                self.close()
                found = output[match.start():output.find("\n", match.start())]
                raise spicerun.SimulationError(f"{self.name}: ngspice reported '{found.strip()}'; see {self.log_path}")
        return output

    def advance(self, until, vectors):
        """Run to until and return every vector from the start."""
        self.command(f"stop when time > {until:.6e}")
        self.command("resume" if self.started else "run")
        self.started = True
        self.command("delete all")
        self.command(f"wrdata {self.data} " + " ".join(vectors))
        return spicerun.read_wrdata(self.data, until)

    def close(self):
        if self.process.poll() is None:
            try:
                self.log.append(self.command_quietly("rusage time"))
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log_path.write_text("".join(self.log))
        return analysis_seconds("".join(self.log), math.nan)

    def command_quietly(self, text):
        self.process.stdin.write(f"{text}\necho athryn_quiet\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip() == "athryn_quiet":
                break
            lines.append(line)
        return "".join(lines)


def settle_figures(errors, period=T_REF, held=HELD_CYCLES, tolerance=TOLERANCE):
    """Lock error, static offset and settling time of a phase error record.

    Fails when the record ends before the error has settled within tolerance of its final
    value and held there for `held` cycles, or when it still slopes over those cycles.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 * held:
        raise measure.MeasurementError(f"{np.size(errors)} phase errors, fewer than {2 * held}")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("a phase error is not finite")
    last = errors[-held:]
    final = float(np.median(last))
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    settled = int(outside[-1]) + 1 if len(outside) else 0
    if len(errors) - settled < held:
        raise measure.MeasurementError(f"the error has held within {tolerance * 1e12:.0f} ps for "
                                       f"{len(errors) - settled} cycles, fewer than {held}")
    slope = float(np.polyfit(np.arange(held), last, 1)[0])
    if abs(slope) * held > tolerance / 2:
        raise measure.MeasurementError(f"the error still drifts by {slope * 1e12:.3f} ps a cycle after settling")
    return {"errors": errors, "lock_error": float(np.max(np.abs(last))), "offset": final,
            "settle": settled * period, "slope": slope}


def cycle_table(data, vdd, vint_name="v(vint)", vprop_name="v(vprop)"):
    """Per-cycle phase error with vint and vprop half a period after each reference edge."""
    time_s = data["time"]
    ref_edges = measure.clean_rises(time_s, data["v(ref)"], vdd / 2, 0.3 * vdd)
    fb_edges = measure.clean_rises(time_s, data["v(fb)"], vdd / 2, 0.3 * vdd)
    if len(fb_edges) < 2:
        raise measure.MeasurementError(f"the settling run gave {len(fb_edges)} fb edges")
    inside = ref_edges[(ref_edges >= fb_edges[0]) & (ref_edges + T_REF / 2 <= time_s[-1])]
    if len(inside) < 2:
        raise measure.MeasurementError("the settling run holds too few reference edges")
    errors = nearest(fb_edges, inside) - inside
    vint = np.interp(inside + T_REF / 2, time_s, data[vint_name])
    vprop = np.interp(inside + T_REF / 2, time_s, data[vprop_name])
    vint_before = float(np.interp(inside[0] - T_REF / 4, time_s, data[vint_name]))
    vprop_before = float(np.interp(inside[0] - T_REF / 4, time_s, data[vprop_name]))
    return {"time": inside, "errors": errors, "vint": vint, "vprop": vprop, "vint_before": vint_before,
            "vprop_before": vprop_before}


SETTLING_DUMMY = [f"v(xpump_int.{DUMMY})", f"v(xpump_prop.{DUMMY})"]


def settling_run(corner, preset):
    """The settling run from its operating point, or from the held operating point's node voltages
    with uic where ngspice finds no operating point (seen at ff_m40c); with the next smaller
    maximum step where ngspice stalls with a timestep too small."""
    from_rest = False
    failures = []
    for step in SETTLE_STEPS:
        while True:
            try:
                settled = settling_chunks(corner, preset, from_rest, step)
            except spicerun.SimulationError as error:
                failures.append(f"{step * 1e12:.0f} ps{' from rest' if from_rest else ''}: {error}")
                if "op failed" in str(error) and not from_rest and "rest" in preset:
                    note("settling run: no operating point, started again from the held operating point "
                         "with uic")
                    from_rest = True
                    continue
                if "Timestep too small" in str(error):
                    note(f"settling run: timestep too small with a {step * 1e12:.0f} ps maximum step, "
                         "started again with the next smaller one")
                    break
                raise
            settled["step"] = step
            settled["from_rest"] = from_rest
            return settled
    raise spicerun.SimulationError("the settling run failed at every maximum step: " + "; ".join(failures))


def settling_chunks(corner, preset, from_rest, step):
    """The behavioural settling run, stopped once the error has settled and held."""
    tstop = (MAX_CYCLES + 2) * T_REF
    run = PipeRun(corner, "loop_settling", settling_deck(corner, preset, tstop, from_rest, step))
    vectors = ["v(ref)", "v(fb)", "v(vint)", "v(vprop)"] + SETTLING_DUMMY
    cycles = FIRST_CHUNK
    failure = dummy = None
    try:
        while True:
            data = run.advance((cycles + 0.5) * T_REF, vectors)
            if dummy is None:
                dummy = (float(data[SETTLING_DUMMY[0]][0] - data["v(vint)"][0]),
                         float(data[SETTLING_DUMMY[1]][0] - data["v(vprop)"][0]))
            table = cycle_table(data, corner.vdd)
            try:
                settled = settle_figures(table["errors"])
                break
            except measure.MeasurementError as error:
                failure = error
            if cycles >= MAX_CYCLES:
                raise measure.MeasurementError(f"after {cycles} cycles: {failure}")
            cycles = min(cycles + CHUNK, MAX_CYCLES)
    finally:
        cpu = run.close()
    settled.update(table)
    settled["dummy"] = dummy
    settled["cycles"] = cycles
    settled["cpu_s"] = cpu
    return settled


def write_cycles(corner, table):
    lines = ["cycle,time_s,phase_error_s,vint_v,vprop_v"]
    for index, row in enumerate(zip(table["time"], table["errors"], table["vint"], table["vprop"])):
        lines.append(f"{index}," + ",".join(f"{value:.9g}" for value in row))
    (corner.folder / "lock_transient.csv").write_text("\n".join(lines) + "\n")


def agreement(errors, vints, vint_before, model_errors, model_vints, model_vint_before):
    """Largest difference of the phase and of the vint response from the model's, each in percent of the
    model's peak, over the cycles that both records hold."""
    count = min(len(errors), len(model_errors))
    if count < 2:
        raise measure.MeasurementError("too few cycles to compare with the model")
    model_errors = np.asarray(model_errors[:count])
    model_change = np.asarray(model_vints[:count]) - model_vint_before
    change = np.asarray(vints[:count]) - vint_before
    phase_peak, vint_peak = np.max(np.abs(model_errors)), np.max(np.abs(model_change))
    if phase_peak == 0 or vint_peak == 0:
        raise measure.MeasurementError("the model's response is flat")
    phase = 100 * np.max(np.abs(np.asarray(errors[:count]) - model_errors)) / phase_peak
    vint = 100 * np.max(np.abs(change - model_change)) / vint_peak
    return float(phase), float(vint)


# bench

def block_fits(corner, ring):
    band = choose_band(corner, ring.band_frequency)
    return ring_fit(corner, ring, band)


def divider_counts(corner, divider, jobs, max_step):
    """Dividers driven by the transistor ring at the top band with vint at vhi and the bottom band
    with vint at vlo, in every mode."""
    results = []
    for band, vint, f_floor in jobs:
        for division, mode in MODES.items():
            result = divider.ring_count(corner, band, vint, mode, f_floor, RING_PERIODS,
                                        name=f"loop_divider_b{band:02d}_n{division}", max_step=max_step)
            results.append((band, division, result))
    return results


def report_preset(corner, preset):
    fit, vint, vcm = preset["fit"], preset["vint"], preset["vcm"]
    note(f"preset at {corner.label()}: band {fit['band']}, f(vcm) {fit['f0'] / 1e9:.4f} GHz, "
         f"Kvi {fit['kvi'] / 1e9:.3f} GHz/V over the window and {local_kvi(fit, vint, vcm) / 1e9:.3f} at vint, "
         f"Kvp {fit['kvp'] / 1e9:.3f} GHz/V over +/-{PROP_SWING} V, vint {vint:.4f} V, "
         f"icode {preset['icode']}, pcode {preset['pcode']}, pump units {preset['unit_int'] * 1e6:.3f} and "
         f"{preset['unit_prop'] * 1e6:.3f} uA")
    note("varactor load from the ring run: vint " + " ".join(f"{c * 1e15:.0f}" for c in fit["cint"])
         + " fF, vprop " + " ".join(f"{c * 1e15:.0f}" for c in fit["cprop"]) + " fF")
    figure("band", fit["band"])
    figure("icode", preset["icode"])
    figure("pcode", preset["pcode"])


def report_dividers(results, where):
    for band, division, result in results:
        note(f"dividers on the ring, band {band} with vint at {where}, N {division}: ring at "
             f"{result['frequency'] / 1e9:.3f} GHz, count error {result['error']}")
        figure("count_error", result["error"])


def report_timing(timed):
    projected = timed["cpu_s"] * (MAX_CYCLES + 1) * T_REF / CPU_SPAN / 60
    figure("cpu_20ns_s", timed["cpu_s"])
    figure("projected_settling_min", projected)
    verdict = "the two runs serve" if projected > TWO_RUN_MINUTES else "a whole transistor run would fit"
    note(f"timing run on transistors: {timed['cpu_s']:.1f} s of CPU for 20 ns, so a transistor settling run "
         f"of {MAX_CYCLES} cycles would take about {projected:.0f} min and {verdict}")
    note(f"timing run after the ramp: dummy less out {timed['dummy'][0] * 1e3:.2f} mV integral, "
         f"{timed['dummy'][1] * 1e3:.2f} mV proportional")


def report_lock(locked):
    check = locked["check"]
    note(f"ten-cycle run: dummy less out {locked['dummy_start'][0] * 1e3:.2f} and "
         f"{locked['dummy_start'][1] * 1e3:.2f} mV after the ramp, {locked['dummy_enable'][0] * 1e3:.2f} and "
         f"{locked['dummy_enable'][1] * 1e3:.2f} mV at PFD enable (integral, proportional)")
    note("ten-cycle run, vint change each warm cycle in uV: "
         + " ".join(f"{step * 1e6:.1f}" for step in locked["warm_steps"])
         + ", errors in ps: " + " ".join(f"{e * 1e12:.1f}" for e in locked["errors"][:WARM]))
    note("ten-cycle run after the step, errors in ps: " + " ".join(f"{e * 1e12:.1f}" for e in locked["stepped"])
         + ", model: " + " ".join(f"{e * 1e12:.1f}" for e in locked["model_errors"]))
    note("ring edges in each fb period: " + " ".join(str(count) for count in locked["counts"]))
    note(f"integral path: vint moved {check['change'] * 1e3:.4f} mV against {check['predicted'] * 1e3:.4f} mV "
         f"from 10 Ii mean(error) / Ci, ratio {check['integral_ratio']:.3f}")
    note(f"proportional path: error after ten cycles {check['after'] * 1e12:.2f} ps against the model's "
         f"{check['model_after'] * 1e12:.2f} ps, ratio {check['proportional_ratio']:.3f}")
    figure("count_error", locked["count_error"])
    figure("correction_sign", check["sign"])
    figure("integral_ratio", check["integral_ratio"])
    figure("proportional_ratio", check["proportional_ratio"])
    figure("power_mw", locked["power"] * 1e3)


def report_settling(corner, preset, tables, settled):
    write_cycles(corner, settled)
    note(f"settling run: transistor PFD, pumps, bias, filter and monitor, behavioural ring and dividers, "
         f"dummy less out {settled['dummy'][0] * 1e3:.2f} and {settled['dummy'][1] * 1e3:.2f} mV at the start, "
         f"{settled['cycles']} cycles at a {settled['step'] * 1e12:.0f} ps maximum step"
         f"{' from the held operating point' if settled['from_rest'] else ''}, settled after {settled['settle'] * 1e9:.0f} ns, "
         f"slope {settled['slope'] * 1e12:.4f} ps a cycle over the last {HELD_CYCLES}")
    figure("lock_error_ps", settled["lock_error"] * 1e12)
    figure("offset_ps", settled["offset"] * 1e12)
    figure("settle_ns", settled["settle"] * 1e9)
    # the model starts where the run stands before its first counted edge, since a start from rest
    # with uic can leave vint and vprop some millivolts from their presets
    errors = settled["errors"]
    start_vint, start_vprop = settled["vint_before"], settled["vprop_before"]
    model_errors, model_vints = model_step(preset, tables, float(errors[0]), len(errors), start_vint, start_vprop)
    phase, vint_share = agreement(errors, settled["vint"], start_vint, model_errors, model_vints, start_vint)
    note(f"model agreement: both start at vint {(start_vint - preset['vint']) * 1e3:.3f} mV and vprop "
         f"{(start_vprop - preset['vcm']) * 1e3:.3f} mV from their presets; phase {phase:.1f} percent and vint "
         f"{vint_share:.1f} percent of the model's peak, final vint {(settled['vint'][-1] - start_vint) * 1e3:.3f} mV "
         f"from the start against the model's {(model_vints[-1] - start_vint) * 1e3:.3f} mV")
    figure("agreement_phase_pct", phase)
    figure("agreement_vint_pct", vint_share)
    figure("agreement_pct", max(phase, vint_share))


def outcome(future, label, failures):
    """The future's result, or None with the failure noted."""
    try:
        return future.result()
    except (spicerun.SimulationError, measure.MeasurementError) as error:
        failures.append(f"{label}: {error}")
        return None


def main():
    corner = spicerun.Corner()
    from bench import divider, pump, ring

    vcm = corner.vcm
    failures = []
    main_pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS - 1)
    side_pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    try:
        # block fits and divider counts
        fits = main_pool.submit(block_fits, corner, ring)
        units = main_pool.submit(pump_units, corner, pump)
        tops = side_pool.submit(divider_counts, corner, divider, [(0, vcm + INT_SWING, ring.floor_frequency(0))],
                                ring.COARSE_STEP)
        bottoms = side_pool.submit(divider_counts, corner, divider,
                                   [(BANDS - 1, vcm - INT_SWING, ring.floor_frequency(BANDS - 1))], ring.COARSE_STEP)
        fit = fits.result()
        unit_prop, unit_int = units.result()
        preset = {"fit": fit, "vcm": vcm, "vint": vint_for(fit, F_TARGET, vcm), "filter": filter_values(corner),
                  "unit_int": unit_int, "unit_prop": unit_prop}
        preset["pcode"], preset["icode"] = trim_codes(preset, unit_prop, unit_int)
        report_preset(corner, preset)

        # dividers at the operating point give the delay
        operating = divider.ring_count(corner, fit["band"], preset["vint"], MODE, 0.9 * F_TARGET, RING_PERIODS,
                                       name="loop_divider_operating", max_step=ring.COARSE_STEP)
        preset["delay"] = operating["delay"]
        note(f"divider at the operating point: count error {operating['error']}, "
             f"delay {operating['delay'] * 1e12:.1f} ps")
        figure("count_error", operating["error"])

        # the held operating point, then two runs side by side
        try:
            preset["rest"], offsets = operating_point(corner, preset)
            note(f"operating point with vint and vprop held: dummy less out {offsets['int'] * 1e3:.2f} mV "
                 f"integral, {offsets['prop'] * 1e3:.2f} mV proportional")
        except (spicerun.SimulationError, measure.MeasurementError) as error:
            failures.append(f"operating point: {error}")
        settling = main_pool.submit(settling_run, corner, dict(preset))
        timing = main_pool.submit(timing_run, corner, preset) if "rest" in preset else None

        # the divider top frequency goes into the model's table
        top = tops.result()
        report_dividers(top, "vhi")
        preset["divider_top"] = min(result["frequency"] for _, _, result in top)
        figure("divider_top_ghz", preset["divider_top"] / 1e9)
        tables = model_tables(corner, preset)

        # ten cycles on transistors
        timed = outcome(timing, "timing run", failures) if timing else None
        if timed:
            report_timing(timed)
            locked = outcome(main_pool.submit(lock_run, corner, preset, timed, tables), "ten-cycle run", failures)
            if locked:
                report_lock(locked)

        bottom = bottoms.result()
        report_dividers(bottom, "vlo")
        figure("divider_bottom_ghz", max(result["frequency"] for _, _, result in bottom) / 1e9)

        # settling and the model
        settled = outcome(settling, "settling run", failures)
        if settled:
            report_settling(corner, preset, tables, settled)
    finally:
        main_pool.shutdown(wait=True, cancel_futures=True)
        side_pool.shutdown(wait=True, cancel_futures=True)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", time.process_time() + children.ru_utime + children.ru_stime)
    for failure in failures:
        print(f"loop bench: {failure}".replace("=", " "), file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, measure.MeasurementError) as failure:
        print(f"loop bench failed: {failure}".replace("=", " "), file=sys.stderr)
        sys.exit(1)
