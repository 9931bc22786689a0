"""Closed-loop bench: the transistor loop at N = 16 and the settling run."""

import math
import re
import resource
import sys
import time

import numpy as np

import measure
import spicerun
from spicerun import figure, note

N = 16
F_REF = 400e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
STEP = 625e-12
KPROP = 3.8e7
OMEGA_N2 = 2.4e14
R_NOMINAL = 1.5e3
CI_NOMINAL = 10e-12
LOAD = 10e-15
LEAD = 60e-12
WARM = 6
SETTLE_CYCLES = 288
HELD_CYCLES = 32
TWO_RUN_MINUTES = 15
CPU_SPAN = 20e-9
RAMP = 1e-9
STARTUP = 16e-9
MODES = {14: 0, 16: 1, 18: 2}
UPPER_LEVELS = ["ring_stage.sp", "ring.sp", "div789.sp", "athryn.sp"]


def bits(prefix, value, width=5):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def wire(net):
    return f"Cw_{net} {net} 0 {{0.15f*wire_scale*cfactor}}"


def driver(name, source, node, supply="vdd_bench"):
    """A clock or control line through two kit inverters, for real edges and impedance."""
    return "\n".join([
        f"X{name}_a 0 {supply} {source} {name}_n INVx2_ASAP7_75t_L",
        f"X{name}_b 0 {supply} {name}_n {node} INVx2_ASAP7_75t_L",
        wire(f"{name}_n"),
    ])


def reference_source(delay, cycles):
    width = T_REF / 2 - 10e-12
    return f"Vref_src ref_src 0 pulse(0 {{vdd}} {delay:.6e} 10p 10p {width:.6e} {T_REF:.6e} {cycles})"


def reference_edges(edges, high_level="{vdd}"):
    """A reference whose rising edges fall at the given times, each high for half a period."""
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge - 5e-12:.6e} 0 {edge + 5e-12:.6e} {high_level}")
        fall = edge + T_REF / 2
        points.append(f"{fall - 5e-12:.6e} {high_level} {fall + 5e-12:.6e} 0")
    return "Vref_src ref_src 0 pwl(" + " ".join(points) + ")"


def enable_source(time_on):
    if time_on <= 0:
        return "Ven_src pfd_en_src 0 {vdd}"
    return f"Ven_src pfd_en_src 0 pwl(0 0 {time_on:.6e} 0 {time_on + 20e-12:.6e} {{vdd}})"


def static_controls(settings, ramp=None):
    high = f"pwl(0 0 {ramp:.3e} {{vdd}})" if ramp else "{vdd}"
    return "\n".join(f"V{name} {name} 0 {high if level else 0}" for name, level in settings.items())


def transistor_deck(corner, preset, tstop, reference, enable_at):
    """The whole analog top on transistors, with its bench drivers and loads.

    No operating point converges with the TSPC dividers' dynamic nodes, so the
    run starts from zero with the supply ramped over RAMP. vint and vprop start
    at their presets, the PFD, pumps, bias, filter and monitor at their own
    operating point, and the PFD is held off until the ring has started.
    """
    controls = {}
    controls.update(bits("band", preset["band"]))
    controls.update(bits("icode", preset["icode"]))
    controls.update(bits("pcode", preset["pcode"]))
    mode0, mode1 = MODES[N] & 1, MODES[N] >> 1
    controls.update({"mode0": mode0, "mode1": mode1, "hold0": 0, "hold1": 0,
                     "cal_up_i": 0, "cal_dn_i": 0, "cal_up_p": 0, "cal_dn_p": 0})
    ports = " ".join(["ref", "out", "fb"] + [f"band{i}" for i in range(5)]
                     + [f"icode{i}" for i in range(5)] + [f"pcode{i}" for i in range(5)]
                     + ["mode0", "mode1", "hold0", "hold1", "pfd_en", "cal_up_i", "cal_dn_i",
                        "cal_up_p", "cal_dn_p", "vint_low", "vint_high", "vdd_ip", "0"])
    return f"""
Vsupply vdd_ip 0 pwl(0 0 {RAMP:.3e} {{vdd}})
Vbench vdd_bench 0 {{vdd}}
{reference}
{driver("ref", "ref_src", "ref")}
{enable_source(enable_at)}
{driver("en", "pfd_en_src", "pfd_en")}
{static_controls(controls, RAMP)}
Xdut {ports} athryn
Cload out 0 {LOAD:.3e}
Xfb_load 0 vdd_bench fb fb_n INVx2_ASAP7_75t_L
Xlow_load 0 vdd_bench vint_low low_n INVx2_ASAP7_75t_L
Xhigh_load 0 vdd_bench vint_high high_n INVx2_ASAP7_75t_L
.ic v(xdut.vint)={preset['vint']:.6f} v(xdut.vprop)={corner.vcm:.6f}
{chr(10).join(".ic " + setting for setting in preset["rest"])}
.tran 2p {tstop:.6e} uic
"""


def settling_deck(corner, preset, tstop):
    """PFD, pumps, bias, filter and monitor on transistors; ring and dividers behavioural.

    The ring and dividers are one phase integrator in fb cycles, fitted to the
    ring bench at this corner. The reference and fb reach the PFD through 1 kOhm,
    since inverter chains stalled ngspice at steps of 3 ps or more in the divider
    bench, and this run needs a 5 ps step to stay short. The divider's delay is left
    out: it is a constant phase offset that the step response does not see.
    """
    fit = preset["fit"]
    vcm = corner.vcm
    frequency = (f"({fit['f0']:.6e} + {fit['kvi']:.6e}*(v(vint)-{vcm:.6f}) "
                 f"+ {fit['kvi2']:.6e}*(v(vint)-{vcm:.6f})^2 + {fit['kvp']:.6e}*(v(vprop)-{vcm:.6f}))")
    codes_i = " ".join(f"icode{i}" for i in range(5))
    codes_p = " ".join(f"pcode{i}" for i in range(5))
    controls = {}
    controls.update(bits("icode", preset["icode"]))
    controls.update(bits("pcode", preset["pcode"]))
    nets = ["up", "upb", "dn", "dnb", "iref_i", "iref_p", "vint", "vprop", "vlo", "vhi", "fb", "ref"]
    return f"""
Vsupply vdd_ip 0 {{vdd}}
Vbench vdd_bench 0 {{vdd}}
{reference_source(T_REF / 4 + STEP, int(tstop / T_REF) + 2)}
Rref_source ref_src ref 1k
{static_controls(controls)}
Xpfd ref fb vdd_ip up upb dn dnb vdd_ip 0 pfd
Xpump_int up upb dn dnb 0 0 {codes_i} iref_i vint vdd_ip 0 cpump
Xpump_prop up upb dn dnb 0 0 {codes_p} iref_p vprop vdd_ip 0 cpump
Xbias vdd_ip iref_i iref_p vdd_ip 0 bias
Xlpf vint vprop 0 0 vlo vhi vdd_ip 0 lpf
Xvmon ref vint vlo vhi low high vdd_ip 0 vmon
{chr(10).join(wire(net) for net in nets)}
Xlow_load 0 vdd_bench low low_n INVx2_ASAP7_75t_L
Xhigh_load 0 vdd_bench high high_n INVx2_ASAP7_75t_L

* behavioural ring and dividers, settling run only
Bphase 0 phase i = max({frequency}, 1e9)/{N}
Cphase phase 0 1
Bfb fb_src 0 v = {{vdd}}/2*(1 + tanh(40*sin(6.283185307*v(phase))))
Rfb_source fb_src fb 1k
.ic v(phase)=-0.25 v(vint)={preset['vint']:.6f} v(vprop)={vcm:.6f}
.tran 5p {tstop:.6e}
"""


def ring_fit(corner, band, frequency_of):
    """Frequency of one band against vint (quadratic) and vprop (linear)."""
    vcm = corner.vcm
    low, centre, high = (frequency_of(corner, band, vcm + offset, vcm) for offset in (-0.12, 0, 0.12))
    prop_low, prop_high = (frequency_of(corner, band, vcm, vcm + offset) for offset in (-0.06, 0.06))
    kvi = (high - low) / 0.24
    kvi2 = (high + low - 2 * centre) / (2 * 0.12 ** 2)
    kvp = (prop_high - prop_low) / 0.12
    return {"f0": centre, "flo": low, "fhi": high, "kvi": kvi, "kvi2": kvi2, "kvp": kvp}


def vint_for(fit, target, vcm):
    """vint that puts the fitted band on target, with vprop at vcm."""
    a, b, c = fit["kvi2"], fit["kvi"], fit["f0"] - target
    if abs(a) < 1e-3 * abs(b) / 0.12:
        return vcm - c / b
    root = math.sqrt(max(b * b - 4 * a * c, 0.0))
    return vcm + min(((-b + root) / (2 * a), (-b - root) / (2 * a)), key=abs)


def choose_band(corner, frequency_of, bands=32):
    """Band whose vcm frequency lies nearest the target, by bisection on the falling band curve."""
    vcm = corner.vcm
    cache = {}

    def at(band):
        if band not in cache:
            cache[band] = frequency_of(corner, band, vcm, vcm)
        return cache[band]

    low, high = 0, bands - 1
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) >= F_TARGET:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda band: abs(at(band) - F_TARGET)), cache


def pump_units(corner, pump):
    """Unit current a code step of each pump, from its source and sink at the operating codes and vcm."""
    table = pump.current_table(corner, [16, 17], [corner.vcm], name="loop_pump_units")
    integral = (table["int"]["source"][0, 0] + table["int"]["sink"][0, 0]) / 2 / 16
    proportional = (table["prop"]["source"][1, 0] + table["prop"]["sink"][1, 0]) / 2 / 17
    return proportional, integral


def trim_codes(corner, fit, unit_prop, unit_int):
    """Pump codes that put Kprop and omega_n squared on their targets at this corner."""
    resistance = R_NOMINAL * corner.rfactor
    capacitance = CI_NOMINAL * corner.cfactor
    pcode = KPROP * N / (unit_prop * resistance * fit["kvp"])
    icode = OMEGA_N2 * N * capacitance / (unit_int * fit["kvi"])
    return (min(max(round(pcode), 1), 31), min(max(round(icode), 1), 31))


def edges(data, node, level):
    return measure.crossings(data["time"], data[f"v({node})"], level, "rise")


def timing_run(corner, preset):
    """20 ns of the whole transistor deck with the PFD held off: CPU time, ring frequency and fb phase."""
    ref_delay = 2e-9
    body = transistor_deck(corner, preset, CPU_SPAN, reference_source(ref_delay, int(CPU_SPAN / T_REF)), CPU_SPAN * 2)
    vectors = ["v(ref)", "v(fb)", "v(xdut.ring_out)", "v(xdut.vint)", "v(xdut.vprop)"]
    data = spicerun.run(corner, "loop_timing", body, UPPER_LEVELS, vectors, CPU_SPAN)
    level = corner.vcm
    late = data["time"] >= CPU_SPAN / 2
    frequency = measure.frequency(data["time"][late], data["v(xdut.ring_out)"][late], level, minimum_cycles=20)
    fb_edges = edges(data, "fb", level)
    if len(fb_edges) < 4:
        raise measure.MeasurementError(f"the timing run gave {len(fb_edges)} fb edges, too few to place the reference")
    ref_lag = edges(data, "ref", level)[0] - (ref_delay + 5e-12)
    return {"cpu_s": data["cpu_s"], "frequency": frequency, "fb_edges": fb_edges, "ref_lag": ref_lag}


def on_target(preset, timing, kvi_local):
    """The preset with vint moved by the timing run's frequency error."""
    return dict(preset, vint=preset["vint"] + (F_TARGET - timing["frequency"]) / kvi_local)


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


def lock_run(corner, preset, timing, kvi_local):
    """Reference cycles on transistors, started in lock, then a step of the reference LEAD early.

    WARM cycles in lock come first, so that the pumps' switching transient has
    passed. The count and vint's change are taken over the ten cycles after the
    step, less vint's drift over the last warm cycles.
    """
    preset = on_target(preset, timing, kvi_local)
    aligned = aligned_edge(timing)
    enable_at = aligned - T_REF / 2
    source_edges = [aligned + k * T_REF - timing["ref_lag"] - (LEAD if k >= WARM else 0) for k in range(WARM + 11)]
    tstop = aligned + (WARM + 10.6) * T_REF
    body = transistor_deck(corner, preset, tstop, reference_edges(source_edges), enable_at)
    vectors = ["v(ref)", "v(fb)", "v(xdut.ring_out)", "v(xdut.vint)", "v(xdut.vprop)", "i(vsupply)"]
    data = spicerun.run(corner, "loop_ten_cycles", body, UPPER_LEVELS, vectors, tstop)
    level = corner.vcm
    ref_edges = edges(data, "ref", level)
    ref_edges = ref_edges[ref_edges > enable_at]
    if len(ref_edges) < WARM + 11:
        raise measure.MeasurementError(f"the lock run gave {len(ref_edges)} reference edges, not {WARM + 11}")
    start, stop = ref_edges[WARM], ref_edges[WARM + 10]
    cycles = measure.cycles_between(data["time"], data["v(xdut.ring_out)"], level, start, stop)
    errors = measure.phase_errors(data["time"], data["v(ref)"], data["v(fb)"], level)
    errors = errors[-10:]
    if len(errors) < 10:
        raise measure.MeasurementError(f"the lock run gave {len(errors)} phase errors after the step, not 10")
    sample = ref_edges - 0.25 * T_REF
    vint_trace = np.interp(sample, data["time"], data["v(xdut.vint)"])
    drift = (vint_trace[WARM] - vint_trace[WARM - 3]) / 3
    change = vint_trace[WARM + 10] - vint_trace[WARM] - 10 * drift
    right = change != 0 and math.copysign(1, change * kvi_local) == math.copysign(1, errors.mean())
    power = measure.supply_power(data["time"], data["i(vsupply)"], corner.vdd, start, stop)
    return {"cycles": cycles, "count_error": round(cycles) - 10 * N, "errors": errors, "drift": drift,
            "vint_change": change, "sign": 1 if right else -1, "power": power, "cpu_s": data["cpu_s"],
            "vint": preset["vint"]}


def operating_point(corner, preset):
    """Node voltages of the PFD, pumps, bias, filter and monitor at rest, as .ic lines for the whole top.

    These blocks converge to an operating point on their own, so the whole deck,
    which must start from zero, starts them where they would rest with the PFD off.
    """
    controls = {}
    controls.update(bits("icode", preset["icode"]))
    controls.update(bits("pcode", preset["pcode"]))
    codes_i = " ".join(f"icode{i}" for i in range(5))
    codes_p = " ".join(f"pcode{i}" for i in range(5))
    body = f"""
Vsupply vdd_ip 0 {{vdd}}
Vlow zero 0 0
{static_controls(controls)}
Xpfd zero zero zero up upb dn dnb vdd_ip 0 pfd
Xpump_int up upb dn dnb zero zero {codes_i} iref_i vint vdd_ip 0 cpump
Xpump_prop up upb dn dnb zero zero {codes_p} iref_p vprop vdd_ip 0 cpump
Xbias vdd_ip iref_i iref_p vdd_ip 0 bias
Xlpf vint vprop zero zero vlo vhi vdd_ip 0 lpf
Xvmon zero vint vlo vhi low high vdd_ip 0 vmon
.ic v(vint)={preset['vint']:.6f} v(vprop)={corner.vcm:.6f}
.op
"""
    result = spicerun.run(corner, "loop_operating_point", body, commands=["print all"])
    blocks = ("xpfd.", "xpump_int.", "xpump_prop.", "xbias.", "xlpf.", "xvmon.")
    nets = ("up", "upb", "dn", "dnb", "iref_i", "iref_p", "vlo", "vhi")
    settings = []
    for line in result["log"].splitlines():
        match = re.fullmatch(r"\s*([\w.]+) = ([-+0-9.eE]+)\s*", line)
        if not match:
            continue
        node, value = match.groups()
        if node.startswith(blocks) or node in nets:
            settings.append(f"v(xdut.{node})={float(value):.6f}")
    if len(settings) < 50:
        raise spicerun.SimulationError(f"the operating point gave {len(settings)} node voltages, too few")
    return settings


def settle_figures(errors, cpu):
    final = float(np.median(errors[-HELD_CYCLES:]))
    outside = np.flatnonzero(np.abs(errors - final) > 2e-12)
    settle = (outside[-1] + 1) * T_REF if len(outside) else 0.0
    return {"errors": errors, "lock_error": measure.settled_phase_error(errors, HELD_CYCLES),
            "offset": final, "settle": settle, "cpu_s": cpu}


def settling_run(corner, preset):
    tstop = (SETTLE_CYCLES + 1) * T_REF
    body = settling_deck(corner, preset, tstop)
    vectors = ["v(ref)", "v(fb)", "v(vint)", "v(vprop)"]
    data = spicerun.run(corner, "loop_settling", body, [], vectors, tstop)
    errors = measure.phase_errors(data["time"], data["v(ref)"], data["v(fb)"], corner.vcm, skip=1)
    return settle_figures(errors, data["cpu_s"])


def transistor_settling_run(corner, preset, timing, kvi_local):
    """The whole loop on transistors from the phase step, where its CPU time allows."""
    preset = on_target(preset, timing, kvi_local)
    aligned = aligned_edge(timing)
    ref_delay = aligned + STEP - timing["ref_lag"] - 5e-12
    tstop = aligned + (SETTLE_CYCLES + 1) * T_REF
    reference = reference_source(ref_delay, SETTLE_CYCLES + 2)
    body = transistor_deck(corner, preset, tstop, reference, aligned - T_REF / 2)
    data = spicerun.run(corner, "loop_settling", body, UPPER_LEVELS, ["v(ref)", "v(fb)"], tstop)
    errors = measure.phase_errors(data["time"], data["v(ref)"], data["v(fb)"], corner.vcm, skip=1)
    return settle_figures(errors, data["cpu_s"])


def main():
    corner = spicerun.Corner()
    import divider
    import pump
    import ring

    # block measurements at this corner
    band, _ = choose_band(corner, ring.band_frequency)
    fit = ring_fit(corner, band, ring.band_frequency)
    vint = vint_for(fit, F_TARGET, corner.vcm)
    unit_prop, unit_int = pump_units(corner, pump)
    pcode, icode = trim_codes(corner, fit, unit_prop, unit_int)
    preset = {"band": band, "icode": icode, "pcode": pcode, "vint": vint, "fit": fit}
    preset["rest"] = operating_point(corner, preset)
    note(f"preset from block runs at {corner.label()}: band {band}, f(vcm) {fit['f0'] / 1e9:.4f} GHz, "
         f"Kvi {fit['kvi'] / 1e9:.3f} GHz/V, Kvp {fit['kvp'] / 1e9:.3f} GHz/V, vint {vint:.4f} V, "
         f"icode {icode}, pcode {pcode}, pump units {unit_int * 1e6:.3f} and {unit_prop * 1e6:.3f} uA")
    figure("band", band)
    figure("icode", icode)
    figure("pcode", pcode)

    # dividers at the top band, every mode
    top = ring.band_frequency(corner, 0, corner.vcm + 0.12, corner.vcm)
    note(f"divider runs at the top band frequency {top / 1e9:.3f} GHz, driven through kit inverters")
    for division, mode in MODES.items():
        error = divider.count_error(corner, top, mode)
        note(f"divider run N {division}: count error {error}")
        figure("count_error", abs(error))

    # cpu time of the whole transistor deck
    timing = timing_run(corner, preset)
    projected = timing["cpu_s"] * (SETTLE_CYCLES + 1) * T_REF / CPU_SPAN / 60
    figure("cpu_20ns_s", timing["cpu_s"])
    figure("projected_settling_min", projected)
    two_run = projected > TWO_RUN_MINUTES
    note(f"timing run on transistors: {timing['cpu_s']:.1f} s of CPU for 20 ns, so a transistor settling run "
         f"would take about {projected:.0f} min; " + ("two runs serve" if two_run else "the whole run serves"))

    # ten cycles on transistors
    kvi_local = fit["kvi"] + 2 * fit["kvi2"] * (vint - corner.vcm)
    ten = lock_run(corner, preset, timing, kvi_local)
    note(f"ten-cycle run on transistors: {ten['cycles']:.3f} ring cycles in ten reference cycles after a "
         f"{LEAD * 1e12:.0f} ps early step of the reference, mean phase error {ten['errors'].mean() * 1e12:.2f} ps, "
         f"vint moved {ten['vint_change'] * 1e3:.3f} mV beyond its drift of {ten['drift'] * 1e3:.4f} mV a cycle")
    figure("count_error", abs(ten["count_error"]))
    figure("correction_sign", ten["sign"])
    figure("power_mw", ten["power"] * 1e3)

    # settling from the phase step
    if two_run:
        settled = settling_run(corner, preset)
        note("settling run: transistor pfd, pumps, bias, filter and monitor with a behavioural ring and "
             "dividers fitted to this corner's ring bench")
    else:
        settled = transistor_settling_run(corner, preset, timing, kvi_local)
        note("settling run: the whole loop on transistors")
    figure("lock_error_ps", settled["lock_error"] * 1e12)
    figure("static_offset_ps", settled["offset"] * 1e12)
    figure("settle_ns", settled["settle"] * 1e9)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", time.process_time() + children.ru_utime + children.ru_stime)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, measure.MeasurementError) as failure:
        print(f"loop bench failed: {failure}".replace("=", " "), file=sys.stderr)
        sys.exit(1)
