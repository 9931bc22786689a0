"""Charge pump and bias bench: current against code and output voltage, overlap charge, power."""

import sys

import numpy as np

from spicerun import Corner, SimulationError, figure, note, run

INT_CODE = 16
PROP_CODE = 17
DAC_CODES = (1, 2, 4, 8, 16, 31)
PUMPS = ("int", "prop")
HALVES = ("source", "sink")
TOLERANCE = 0.05

RAMP = 2e-9
SETTLE = 60e-9
START = 12e-9
EDGE = 20e-12
SLOW_EDGE = 200e-12
STEP = 0.1e-9
CODE_DWELL = 6e-9
VOLTAGE_DWELL = 2e-9
PERIOD = 2.5e-9
OVERLAP = 40e-12
CYCLES = 4
DRIVERS = 4

# every run starts from zero with uic and a supply ramp, because the operating point fails at
# ff_m40c; 100 GOhm on every node, gear and more iterations help it through the ramp
OPTIONS = ".option rshunt=1e11 method=gear itl4=100"

integrate = getattr(np, "trapezoid", None) or np.trapz


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def steps(times, values):
    points = [(0.0, values[0])]
    for t, value in zip(times[1:], values[1:]):
        points += [(t, points[-1][1]), (t + SLOW_EDGE, value)]
    return points


def inverter(name, a, y, count=1):
    return [f"X{name}_{k} 0 vdrv {a} {y} INVx2_ASAP7_75t_L" for k in range(count)]


def supplies(corner):
    ramp = pwl([(0, 0), (RAMP, corner.vdd)])
    return [f"vpump vdd 0 {ramp}", f"vdrv vdrv 0 {ramp}", "vlow low 0 0", f"vhigh high 0 {corner.vdd}"]


def level(high):
    """Inverter input for a static logic level at its output."""
    return "low" if high else "high"


def loop_slice(tag, up, dn, codes, wire):
    """Bias and both pumps as in the loop, with static up and dn."""
    lines = []
    for name, high in (("up", up), ("upb", not up), ("dn", dn), ("dnb", not dn), ("cal", False)):
        lines += inverter(f"{name}_{tag}", level(high), f"{name}_{tag}")
    lines += inverter(f"en_{tag}", "low", f"en_{tag}")
    lines.append(f"Xbias_{tag} en_{tag} iref_i_{tag} iref_p_{tag} vdd 0 bias")
    for pump in PUMPS:
        bits = " ".join(f"{codes}_{pump}{k}" for k in range(5))
        lines.append(f"X{pump}_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} cal_{tag} cal_{tag} {bits} "
                     f"iref_{pump[0]}_{tag} out_{pump}_{tag} vdd 0 cpump")
        lines.append(f"vm_{pump}_{tag} hold out_{pump}_{tag} 0")
    for net in (f"iref_i_{tag}", f"iref_p_{tag}", f"up_{tag}", f"upb_{tag}", f"dn_{tag}", f"dnb_{tag}"):
        lines.append(f"Cw_{net} {net} 0 {wire}")
    return lines


def static_currents(corner, name, code_int, code_prop, voltages):
    """Source and sink current of both pumps at fixed codes, one value for each output voltage.

    One slice holds up high and another dn high, so both halves come from one run. Codes stay
    fixed in a run, because a code change in transient stalls ngspice's time step on ASAP7.
    The integral pump's mirror gates charge from a few microamperes, so the run settles for
    SETTLE before the first reading. The sweep runs from vcm down and then from vcm up, so
    that neither half starts a branch out of saturation. Each voltage is held for a dwell and
    read over its last third.
    """
    wire = f"{0.15e-15 * corner.wire_scale * corner.cfactor:.6g}"
    voltages = np.asarray(voltages, dtype=float)
    order = np.argsort(np.abs(voltages - corner.vcm) + 1e-9 * (voltages > corner.vcm))
    below = [i for i in order if voltages[i] <= corner.vcm]
    above = [i for i in order if voltages[i] > corner.vcm]
    sequence = [(i, index == 0) for part in (below, above) for index, i in enumerate(part)]
    times, holds, windows = [0.0], [corner.vcm], {}
    t = SETTLE
    for i, first in sequence:
        dwell = CODE_DWELL if first else VOLTAGE_DWELL
        if first and t > SETTLE:
            times.append(t)
            holds.append(corner.vcm)
            t += dwell
        times.append(t)
        holds.append(voltages[i])
        windows[i] = (t + 0.67 * dwell, t + dwell)
        t += dwell
    tstop = t

    lines = supplies(corner)
    lines.append(f"vhold hold 0 {pwl(steps(times, holds))}")
    for pump, code in (("int", code_int), ("prop", code_prop)):
        for k in range(5):
            lines += inverter(f"code_{pump}{k}", level((code >> k) & 1), f"code_{pump}{k}")
    lines += loop_slice("s", True, False, "code", wire)
    lines += loop_slice("k", False, True, "code", wire)
    lines += [OPTIONS, f".tran {STEP:.6g} {tstop:.6g} uic"]
    vectors = [f"i(vm_{pump}_{tag})" for pump in PUMPS for tag in "sk"]
    data = run(corner, name, "\n".join(lines), vectors=vectors, tstop=tstop)

    time = data["time"]
    result = {pump: {half: [] for half in HALVES} for pump in PUMPS}
    for i in range(len(voltages)):
        start, stop = windows[i]
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise SimulationError(f"{name}: too few points in a hold window")
        for pump in PUMPS:
            result[pump]["source"].append(-np.mean(data[f"i(vm_{pump}_s)"][inside]))
            result[pump]["sink"].append(np.mean(data[f"i(vm_{pump}_k)"][inside]))
    for pump in PUMPS:
        for half in HALVES:
            result[pump][half] = np.array(result[pump][half])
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
        raw = static_currents(corner, f"{name}_{code}", code, code, voltages)
        table["cpu_s"] += raw["cpu_s"]
        for pump in PUMPS:
            for half in HALVES:
                rows[pump][half].append(raw[pump][half])
    for pump in PUMPS:
        table[pump] = {half: np.array(rows[pump][half]) for half in HALVES}
    return table


def compliance(voltages, current, center):
    """Outer ends of the contiguous range around center where current stays within TOLERANCE."""
    reference = np.interp(center, voltages, current)
    error = np.abs(current / reference - 1) - TOLERANCE
    index = int(np.argmin(np.abs(voltages - center)))
    if error[index] > 0:
        raise SimulationError("current at vcm is outside its own tolerance band")
    low = index
    while low > 0 and error[low - 1] <= 0:
        low -= 1
    high = index
    while high < len(voltages) - 1 and error[high + 1] <= 0:
        high += 1
    low_v = voltages[low] if low == 0 else np.interp(0, [error[low], error[low - 1]], [voltages[low], voltages[low - 1]])
    high_v = voltages[high] if high == len(voltages) - 1 else np.interp(0, [error[high], error[high + 1]], [voltages[high], voltages[high + 1]])
    return low_v, high_v


def overlap_charge(corner, name="pump_overlap"):
    """Net charge a reference cycle into vcm for up and dn high together for OVERLAP, and power.

    The run starts after START, when the proportional pump has settled. The integral pump is
    there as the bias block's second load, and its own charge is not read because its mirror
    gates are still charging at that time.
    """
    wire = f"{0.15e-15 * corner.wire_scale * corner.cfactor:.6g}"
    first = START
    tstop = first + (CYCLES + 1) * PERIOD
    rise, fall = first, first + OVERLAP
    pulse_low = f"pulse({corner.vdd} 0 {rise:.6g} {EDGE} {EDGE} {OVERLAP - EDGE:.6g} {PERIOD})"
    pulse_high = f"pulse(0 {corner.vdd} {rise:.6g} {EDGE} {EDGE} {OVERLAP - EDGE:.6g} {PERIOD})"

    lines = supplies(corner)
    lines += [f"vhold hold 0 {corner.vcm}", f"vpfd_on pfd_on 0 {pulse_low}", f"vpfd_off pfd_off 0 {pulse_high}"]
    for signal, a in (("up", "pfd_on"), ("upb", "pfd_off"), ("dn", "pfd_on"), ("dnb", "pfd_off")):
        lines += inverter(f"pfd_{signal}", a, f"{signal}_o", DRIVERS)
    lines += inverter("cal_o", "high", "cal_o")
    lines += inverter("en_o", "low", "en_o")
    lines.append("Xbias_o en_o iref_i_o iref_p_o vdd 0 bias")
    for pump, code in (("int", INT_CODE), ("prop", PROP_CODE)):
        for k in range(5):
            lines += inverter(f"code_{pump}{k}", level((code >> k) & 1), f"code_{pump}{k}")
        bits = " ".join(f"code_{pump}{k}" for k in range(5))
        lines.append(f"X{pump}_o up_o upb_o dn_o dnb_o cal_o cal_o {bits} iref_{pump[0]}_o out_{pump}_o vdd 0 cpump")
        lines.append(f"vm_{pump}_o hold out_{pump}_o 0")
    for net in ("iref_i_o", "iref_p_o", "up_o", "upb_o", "dn_o", "dnb_o"):
        lines.append(f"Cw_{net} {net} 0 {wire}")
    # the dummy nodes start at vcm, so that the amplifiers need not slew there from ground
    lines.append(f".ic v(xprop_o.dummy)={corner.vcm:.6g} v(xint_o.dummy)={corner.vcm:.6g}")
    lines += [OPTIONS, f".tran 2p {tstop:.6g} uic"]
    vectors = ["i(vm_prop_o)", "i(vpump)", "v(xprop_o.dummy)", "v(up_o)", "v(dn_o)"]
    data = run(corner, name, "\n".join(lines), vectors=vectors, tstop=tstop)

    time = data["time"]
    baseline = (time >= first - PERIOD) & (time <= first)
    pulsing = (time >= first + PERIOD) & (time <= tstop)
    result = {"cpu_s": data["cpu_s"]}
    current = -data["i(vm_prop_o)"]
    idle = np.mean(current[baseline])
    result["prop_charge_fc"] = integrate(current[pulsing] - idle, time[pulsing]) / CYCLES * 1e15
    supply = -data["i(vpump)"]
    result["power_mw"] = integrate(supply[pulsing], time[pulsing]) / (time[pulsing][-1] - time[pulsing][0]) * corner.vdd * 1e3
    result["dummy_offset_mv"] = (np.mean(data["v(xprop_o.dummy)"][baseline]) - corner.vcm) * 1e3
    width = []
    for node in ("v(up_o)", "v(dn_o)"):
        high = data[node] > corner.vcm
        width.append(integrate(high[pulsing].astype(float), time[pulsing]) / CYCLES * 1e12)
    result["pulse_ps"] = max(width)
    return result


def main():
    corner = Corner()
    note(f"pump bench at {corner.label()}")
    step = 0.01
    voltages = list(np.round(np.arange(0.10, corner.vdd - 0.10 + step / 2, step), 4))
    code_table = current_table(corner, DAC_CODES, [corner.vcm], "pump_code")
    sweep = static_currents(corner, "pump_output", INT_CODE, PROP_CODE, voltages)
    charge = overlap_charge(corner)

    at_code = {pump: {half: code_table[pump][half][:, 0] for half in HALVES} for pump in PUMPS}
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
            current = np.append(at_code[pump][half], vcm[pump][half])
            unit = np.sum(codes * current) / np.sum(codes * codes)
            if half == "source":
                figure(f"{pump}_unit_ua", unit * 1e6)
            worst = max(worst, np.max(np.abs(current / (codes * unit) - 1)) * 100)
    figure("dac_error_pct", worst)

    lows, highs = [], []
    for pump in PUMPS:
        for half in HALVES:
            low, high = compliance(grid, sweep[pump][half], corner.vcm)
            note(f"{pump} {half} within 5 percent from {low:.3f} V to {high:.3f} V")
            lows.append(low)
            highs.append(high)
    figure("compliance_low_v", max(lows))
    figure("compliance_high_v", min(highs))

    mismatch = [abs(vcm[pump]["source"] / vcm[pump]["sink"] - 1) * 100 for pump in PUMPS]
    figure("mismatch_pct", max(mismatch))
    figure("net_charge_fc", charge["prop_charge_fc"])
    figure("pulse_ps", charge["pulse_ps"])
    figure("dummy_offset_mv", charge["dummy_offset_mv"])
    figure("power_mw", charge["power_mw"])
    figure("cpu_s", code_table["cpu_s"] + sweep["cpu_s"] + charge["cpu_s"])


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"# {error}".replace("=", " "), file=sys.stderr)
        sys.exit(1)
