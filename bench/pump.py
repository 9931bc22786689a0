"""Charge pump and bias bench."""

import sys

import numpy as np

from bench.measure import MeasurementError
from bench.spicerun import Corner, SimulationError, figure, note, run

INT_CODE = 16
PROP_CODE = 17
DAC_CODES = (1, 2, 4, 8, 16, 31)
PUMPS = ("int", "prop")
HALVES = ("source", "sink")
TOLERANCE = 0.05
WINDOW = 0.12
SWEEP_STEP = 0.01
SWEEP_MARGIN = 0.10

PERIOD = 2.5e-9
EDGE = 20e-12
RESET = 40e-12
STEP_PULSE = 625e-12
QUIET_CYCLES = 3
DRIVE_OHMS = 250

RAMP = 2e-9
RAMP_STOP = 100e-9
RAMP_SETTLED = 10e-9

# with ngspice's default voltage tolerance of 1 uV the operating point of the bias and both pumps
# ends in NaN at ff_m40c. 10 uV converges at every corner and lies far below the offsets read here.
OPTIONS = ".option gminsteps=0 vntol=1e-5"

integrate = getattr(np, "trapezoid", None) or np.trapz


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def static_line(name, level, wire):
    """A static control line: a source through 1 kOhm, about a logic gate's output."""
    return [f"V{name}_src {name}_src 0 {level}", f"R{name}_src {name}_src {name} 1k", f"Cw_{name} {name} 0 {wire}"]


def wire_load(corner):
    return f"{0.15e-15 * corner.wire_scale * corner.cfactor:.6g}"


def logic(high, supply):
    return supply if high else "0"


def pump_block(tag, steering, codes, outputs, wire, supply):
    """Bias and both pumps as in the analog top, with static lines from sources."""
    lines = static_line(f"en_{tag}", supply, wire)
    lines += static_line(f"cal_{tag}", "0", wire)
    lines.append(f"Xbias_{tag} en_{tag} iref_i_{tag} iref_p_{tag} vdd 0 bias")
    for pump in PUMPS:
        bits = []
        for k in range(5):
            bit = f"code_{pump}{k}_{tag}"
            lines += static_line(bit, logic((codes[pump] >> k) & 1, supply), wire)
            bits.append(bit)
        reference = f"iref_{pump[0]}_{tag}" if pump == "int" else f"iref_pump_{tag}"
        lines.append(f"X{pump}_{tag} {steering} cal_{tag} cal_{tag} {' '.join(bits)} "
                     f"{reference} out_{pump}_{tag} vdd 0 cpump")
        lines.append(f"vm_{pump}_{tag} {outputs} out_{pump}_{tag} 0")
    lines.append(f"vm_bias_{tag} iref_pump_{tag} iref_p_{tag} 0")
    for net in (f"iref_i_{tag}", f"iref_p_{tag}", f"iref_pump_{tag}"):
        lines.append(f"Cw_{net} {net} 0 {wire}")
    return lines


def static_slice(tag, up, dn, codes, wire):
    steering = []
    lines = []
    for name, high in (("up", up), ("upb", not up), ("dn", dn), ("dnb", not dn)):
        lines += static_line(f"{name}_{tag}", logic(high, "{vdd}"), wire)
        steering.append(f"{name}_{tag}")
    return lines + pump_block(tag, " ".join(steering), codes, "sweep", wire, "{vdd}")


def sweep_grid(voltages):
    """Uniform DC sweep that covers the asked voltages."""
    voltages = np.asarray(voltages, dtype=float)
    if voltages.ndim != 1 or len(voltages) == 0 or not np.all(np.isfinite(voltages)):
        raise SimulationError("the output voltages to sweep are empty or not finite")
    low = float(np.min(voltages))
    high = max(float(np.max(voltages)), low + SWEEP_STEP)
    count = int(np.ceil((high - low) / SWEEP_STEP - 1e-6))
    return low, low + count * SWEEP_STEP, count + 1


def static_run(corner, name, tag, up, dn, codes, low, high, count, vectors):
    """One DC sweep of the output of a bias and both pumps with static up and dn."""
    wire = wire_load(corner)
    lines = [f"vpump vdd 0 {corner.vdd}", f"vsweep sweep 0 {corner.vcm}"]
    lines += static_slice(tag, up, dn, codes, wire)
    lines += [OPTIONS, f".dc vsweep {low:.6g} {high:.6g} {SWEEP_STEP:.6g}"]
    data = run(corner, name, "\n".join(lines), vectors=vectors)
    sweep = data["v-sweep"]
    if len(sweep) != count or abs(sweep[-1] - high) > 1e-6:
        raise SimulationError(f"{name}: the sweep stopped at {sweep[-1]:.4g} V of {high:.4g} V")
    return data


def static_currents(corner, name, code_int, code_prop, voltages, idle=True):
    """DC current of each pump and half, and each idle dummy, at each output voltage.

    The bias and both pumps are swept once with up high, once with dn high and, when idle is
    set, once with both low. Returns {'int': {'source', 'sink', 'dummy'}, 'prop': {...}, 'cpu_s'},
    currents in amperes and dummy voltages in volts, with the idle run's start node ('start_v',
    highest) and proportional reference current ('bias_a', at vcm).
    """
    codes = {"int": code_int, "prop": code_prop}
    low, high, count = sweep_grid(voltages)
    voltages = np.asarray(voltages, dtype=float)
    source = static_run(corner, f"{name}_source", "s", True, False, codes, low, high, count,
                        [f"i(vm_{pump}_s)" for pump in PUMPS])
    sink = static_run(corner, f"{name}_sink", "k", False, True, codes, low, high, count,
                      [f"i(vm_{pump}_k)" for pump in PUMPS])
    result = {"cpu_s": source["cpu_s"] + sink["cpu_s"]}
    for pump in PUMPS:
        result[pump] = {"source": np.interp(voltages, source["v-sweep"], -source[f"i(vm_{pump}_s)"]),
                        "sink": np.interp(voltages, sink["v-sweep"], sink[f"i(vm_{pump}_k)"])}
    if idle:
        rest = static_run(corner, f"{name}_idle", "i", False, False, codes, low, high, count,
                          [f"v(x{pump}_i.dummy)" for pump in PUMPS] + ["v(xbias_i.start)", "i(vm_bias_i)"])
        result["cpu_s"] += rest["cpu_s"]
        for pump in PUMPS:
            result[pump]["dummy"] = np.interp(voltages, rest["v-sweep"], rest[f"v(x{pump}_i.dummy)"])
        result["start_v"] = float(np.max(rest["v(xbias_i.start)"]))
        result["bias_a"] = float(np.interp(corner.vcm, rest["v-sweep"], rest["i(vm_bias_i)"]))
    return result


def output_current(data, vector, voltages):
    """Current of a DC sweep's meter vector at each voltage, positive out of the pump into its output."""
    if "v-sweep" not in data or vector not in data:
        raise MeasurementError(f"the sweep holds no {vector}")
    sweep, current = _curve(data["v-sweep"], data[vector], vector)
    voltages = np.asarray(voltages, dtype=float)
    if voltages.ndim != 1 or len(voltages) == 0 or not np.all(np.isfinite(voltages)):
        raise MeasurementError("the output voltages are empty or not finite")
    if np.min(voltages) < sweep[0] - 1e-9 or np.max(voltages) > sweep[-1] + 1e-9:
        raise MeasurementError(f"the sweep from {sweep[0]:.4g} V to {sweep[-1]:.4g} V does not cover the voltages")
    # the meter runs from the swept source into the output, so a sourcing pump reads negative
    return -np.interp(voltages, sweep, current)


def idle_current(corner, code, voltages, name="pump_idle_current"):
    """Current in amperes that each pump drives into its output with up, dn, cal_up and cal_dn low.

    code is one code for both pumps or {'int': code, 'prop': code}. Returns {'int': [...],
    'prop': [...]} with one current for each voltage, positive into the output node, and 'cpu_s'.
    """
    codes = dict(code) if isinstance(code, dict) else {pump: code for pump in PUMPS}
    for pump in PUMPS:
        if not isinstance(codes.get(pump), (int, np.integer)) or not 0 <= codes[pump] <= 31:
            raise ValueError(f"the {pump} code {codes.get(pump)!r} is not a code from 0 to 31")
    low, high, count = sweep_grid(voltages)
    vectors = [f"i(vm_{pump}_i)" for pump in PUMPS]
    data = static_run(corner, name, "i", False, False, codes, low, high, count, vectors)
    result = {pump: [float(value) for value in output_current(data, f"i(vm_{pump}_i)", voltages)]
              for pump in PUMPS}
    result["cpu_s"] = data["cpu_s"]
    return result


def current_table(corner, codes, voltages, name="pump_table"):
    """Current in amperes of each pump and half, shape (codes, voltages), at the corner's models.

    Returns {'int': {'source': array, 'sink': array}, 'prop': {...}, 'codes', 'voltages', 'cpu_s'}.
    """
    voltages = list(voltages)
    table = {"codes": np.array(codes), "voltages": np.array(voltages), "cpu_s": 0.0}
    rows = {pump: {half: [] for half in HALVES} for pump in PUMPS}
    for code in codes:
        raw = static_currents(corner, f"{name}_{code}", code, code, voltages, idle=False)
        table["cpu_s"] += raw["cpu_s"]
        for pump in PUMPS:
            for half in HALVES:
                rows[pump][half].append(raw[pump][half])
    for pump in PUMPS:
        table[pump] = {half: np.array(rows[pump][half]) for half in HALVES}
    return table


def _curve(voltages, values, name):
    try:
        voltages = np.asarray(voltages, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"voltages or {name} are not numeric") from None
    if voltages.ndim != 1 or values.shape != voltages.shape:
        raise MeasurementError(f"voltages and {name} must be one-dimensional and of equal length")
    if len(voltages) < 3:
        raise MeasurementError(f"{len(voltages)} points are too few for a curve")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"voltages or {name} hold a value that is not finite")
    if np.any(np.diff(voltages) <= 0):
        raise MeasurementError("voltages do not rise at every point")
    return voltages, values


def compliance(voltages, current, center):
    """Outer ends of the contiguous range around center where current stays within TOLERANCE.

    An end that stays within tolerance up to the end of the curve is given as that end.
    """
    voltages, current = _curve(voltages, current, "current")
    if not voltages[0] < center < voltages[-1]:
        raise MeasurementError(f"center {center:.4g} V lies outside the curve")
    reference = np.interp(center, voltages, current)
    if reference == 0:
        raise MeasurementError("the current at the center is zero")
    error = np.abs(current / reference - 1) - TOLERANCE
    index = int(np.argmin(np.abs(voltages - center)))
    if error[index] > 0:
        raise MeasurementError("the point nearest the center is outside the tolerance band")
    low = index
    while low > 0 and error[low - 1] <= 0:
        low -= 1
    high = index
    while high < len(voltages) - 1 and error[high + 1] <= 0:
        high += 1
    low_v = voltages[low] if low == 0 else np.interp(0, [error[low], error[low - 1]], [voltages[low], voltages[low - 1]])
    high_v = voltages[high] if high == len(voltages) - 1 else np.interp(0, [error[high], error[high + 1]], [voltages[high], voltages[high + 1]])
    return float(low_v), float(high_v)


def worst_compliance(voltages, curves, center, vdd):
    """Highest low end and largest headroom (vdd less the high end) over several curves.

    Returns (low volts, headroom volts, name of the curve with the low end, name with the headroom).
    """
    if not curves:
        raise MeasurementError("no current curves to judge")
    ends = {name: compliance(voltages, current, center) for name, current in curves.items()}
    low_name = max(ends, key=lambda name: ends[name][0])
    high_name = min(ends, key=lambda name: ends[name][1])
    return ends[low_name][0], vdd - ends[high_name][1], low_name, high_name


def dummy_offset(voltages, dummy, center, half_window):
    """Largest |dummy - output| over the outputs within half_window of center, in volts."""
    voltages, dummy = _curve(voltages, dummy, "dummy")
    low, high = center - half_window, center + half_window
    if voltages[0] > low + 1e-9 or voltages[-1] < high - 1e-9:
        raise MeasurementError(f"the curve does not cover {low:.4g} V to {high:.4g} V")
    inside = (voltages >= low - 1e-9) & (voltages <= high + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("fewer than three points lie in the window")
    return float(np.max(np.abs(dummy[inside] - voltages[inside])))


def cycle_charges(time, current, edges, period):
    """Charge of current over each window from half a period before an edge to half a period after."""
    time, current = _curve(time, current, "current")
    charges = []
    for edge in np.asarray(edges, dtype=float):
        start, stop = edge - period / 2, edge + period / 2
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"the cycle at {edge:.4g} s runs outside the record")
        inside = (time > start) & (time < stop)
        if np.count_nonzero(inside) < 10:
            raise MeasurementError(f"the cycle at {edge:.4g} s holds too few samples")
        span = np.concatenate(([start], time[inside], [stop]))
        charges.append(integrate(np.interp(span, time, current), span))
    return np.array(charges)


def after_pulse(charges, before, after):
    """Magnitude of the charge of cycle after less that of cycle before."""
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or not (0 <= before < len(charges) and 0 <= after < len(charges)):
        raise MeasurementError("the cycles asked for are not in the record")
    if not np.all(np.isfinite(charges)):
        raise MeasurementError("a cycle charge is not finite")
    return float(abs(charges[after] - charges[before]))


def steering_waves(corner):
    """Reference edges and PWL points of up and dn, with reset pulses around one long up pulse."""
    edges = [PERIOD * (k + 1) for k in range(2 * QUIET_CYCLES + 1)]
    long_cycle = QUIET_CYCLES
    up, dn = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        width = STEP_PULSE + RESET if index == long_cycle else RESET
        dn_start = edge + width - RESET
        up += [(edge, 0.0), (edge + EDGE, corner.vdd), (edge + width, corner.vdd), (edge + width + EDGE, 0.0)]
        dn += [(dn_start, 0.0), (dn_start + EDGE, corner.vdd), (edge + width, corner.vdd), (edge + width + EDGE, 0.0)]
    return edges, long_cycle, up, dn


def pulse_run(corner, name="pump_pulse"):
    """Charge on each output in every reference cycle around one long up pulse, and supply power."""
    wire = wire_load(corner)
    edges, long_cycle, up, dn = steering_waves(corner)
    tstop = edges[-1] + PERIOD
    lines = [f"vpump vdd 0 {corner.vdd}", f"vhold hold 0 {corner.vcm}"]
    for signal, points, inverse in (("up", up, False), ("upb", up, True), ("dn", dn, False), ("dnb", dn, True)):
        if inverse:
            points = [(t, corner.vdd - v) for t, v in points]
        lines += [f"V{signal}_src {signal}_src 0 {pwl(points)}", f"R{signal}_src {signal}_src {signal} {DRIVE_OHMS}",
                  f"Cw_{signal} {signal} 0 {wire}"]
    codes = {"int": INT_CODE, "prop": PROP_CODE}
    lines += pump_block("o", "up upb dn dnb", codes, "hold", wire, f"{corner.vdd}")
    lines += [OPTIONS, f".tran 1p {tstop:.6g}"]
    vectors = [f"i(vm_{pump}_o)" for pump in PUMPS] + ["i(vpump)"]
    data = run(corner, name, "\n".join(lines), vectors=vectors, tstop=tstop)

    time = data["time"]
    result = {"cpu_s": data["cpu_s"], "edges": edges, "long": long_cycle}
    for pump in PUMPS:
        result[pump] = cycle_charges(time, -data[f"i(vm_{pump}_o)"], edges, PERIOD)
    quiet = cycle_charges(time, -data["i(vpump)"], edges[:QUIET_CYCLES], PERIOD)
    result["power_w"] = float(np.mean(quiet[1:])) / PERIOD * corner.vdd
    return result


def ramp_run(corner, name="pump_ramp"):
    """Bias and both pumps started by a supply ramp from zero, read over the last RAMP_SETTLED."""
    wire = wire_load(corner)
    supply = pwl([(0.0, 0.0), (RAMP, corner.vdd)])
    lines = [f"vpump vdd 0 {supply}", f"vhold hold 0 {corner.vcm}"]
    for signal, level in (("up", "0"), ("upb", supply), ("dn", "0"), ("dnb", supply)):
        lines += static_line(f"{signal}_r", level, wire)
    codes = {"int": INT_CODE, "prop": PROP_CODE}
    lines += pump_block("r", "up_r upb_r dn_r dnb_r", codes, "hold", wire, supply)
    lines += [OPTIONS, f".tran 10p {RAMP_STOP:.6g} uic"]
    vectors = ["v(xbias_r.start)", "i(vm_bias_r)"]
    data = run(corner, name, "\n".join(lines), vectors=vectors, tstop=RAMP_STOP)

    time = data["time"]
    settled = time >= RAMP_STOP - RAMP_SETTLED
    return {"cpu_s": data["cpu_s"], "start_v": float(np.max(data["v(xbias_r.start)"][settled])),
            "start_peak_v": float(np.max(data["v(xbias_r.start)"])),
            "current_a": float(np.mean(data["i(vm_bias_r)"][settled]))}


def main():
    corner = Corner()
    note(f"pump bench at {corner.label()}")
    voltages = list(np.round(np.arange(SWEEP_MARGIN, corner.vdd - SWEEP_MARGIN + SWEEP_STEP / 2, SWEEP_STEP), 4))
    code_table = current_table(corner, DAC_CODES, [corner.vcm], "pump_code")
    sweep = static_currents(corner, "pump_output", INT_CODE, PROP_CODE, voltages)
    pulses = pulse_run(corner)
    ramp = ramp_run(corner)

    grid = np.array(voltages)
    operating = {"int": INT_CODE, "prop": PROP_CODE}
    vcm = {pump: {half: np.interp(corner.vcm, grid, sweep[pump][half]) for half in HALVES} for pump in PUMPS}
    figure("int_ua_code16", vcm["int"]["source"] * 1e6)
    figure("prop_ua_code17", vcm["prop"]["source"] * 1e6)
    figure("int_sink_ua_code16", vcm["int"]["sink"] * 1e6)
    figure("prop_sink_ua_code17", vcm["prop"]["sink"] * 1e6)

    worst = 0.0
    for pump in PUMPS:
        for half in HALVES:
            codes = np.array(DAC_CODES + (operating[pump],), dtype=float)
            current = np.append(code_table[pump][half][:, 0], vcm[pump][half])
            unit = np.sum(codes * current) / np.sum(codes * codes)
            if half == "source":
                figure(f"{pump}_unit_ua", unit * 1e6)
            errors = np.abs(current / (codes * unit) - 1) * 100
            note(f"{pump} {half} dac error by code " + ", ".join(f"{int(c)}: {e:.2f}%" for c, e in zip(codes, errors)))
            worst = max(worst, float(np.max(errors)))
    figure("dac_error_pct", worst)

    curves = {f"{pump} {half}": sweep[pump][half] for pump in PUMPS for half in HALVES}
    for curve, current in curves.items():
        low, high = compliance(grid, current, corner.vcm)
        note(f"{curve} within 5 percent from {low:.3f} V to {high:.3f} V")
    low, headroom, low_name, high_name = worst_compliance(grid, curves, corner.vcm, corner.vdd)
    note(f"lowest compliance set by the {low_name}, headroom by the {high_name}")
    figure("compliance_low_v", low)
    figure("compliance_headroom_v", headroom)

    mismatch = [abs(vcm[pump]["source"] / vcm[pump]["sink"] - 1) * 100 for pump in PUMPS]
    figure("mismatch_pct", max(mismatch))

    offsets = {pump: dummy_offset(grid, sweep[pump]["dummy"], corner.vcm, WINDOW) for pump in PUMPS}
    for pump in PUMPS:
        note(f"{pump} dummy offset over vcm +/- {WINDOW} V is {offsets[pump] * 1e3:.3f} mV at most")
    figure("dummy_offset_mv", max(offsets.values()) * 1e3)

    long = pulses["long"]
    for pump in PUMPS:
        charges = pulses[pump]
        note(f"{pump} charge by cycle in fC: " + ", ".join(f"{q * 1e15:.4f}" for q in charges))
        figure("after_pulse_fc", after_pulse(charges, long - 1, long + 1) * 1e15)
    figure("net_charge_fc", pulses["prop"][long - 1] * 1e15)
    figure("power_mw", pulses["power_w"] * 1e3)

    note(f"bias start node peaks at {ramp['start_peak_v']:.3f} V during the supply ramp")
    figure("bias_start_mv", max(ramp["start_v"], sweep["start_v"]) * 1e3)
    figure("bias_ua", sweep["bias_a"] * 1e6)
    figure("bias_ramp_ratio", ramp["current_a"] / sweep["bias_a"])
    figure("cpu_s", code_table["cpu_s"] + sweep["cpu_s"] + pulses["cpu_s"] + ramp["cpu_s"])


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"# {error}".replace("=", " "), file=sys.stderr)
        sys.exit(1)
