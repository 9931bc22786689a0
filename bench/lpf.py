"""Loop filter bench: the vcm buffer, the tap ladders, the hold switch and the vint monitor."""

import concurrent.futures
import sys

import numpy as np

from bench import measure, spicerun
from bench.spicerun import figure, note

TRIM = 32e-6
TRIM_MOST = 40e-6
R_NOMINAL = 1.5e3
PUMP_PULSE = 136e-6
F_REF = 400e6
T_REF = 1 / F_REF
RAMP_SPAN = 2e-3
RAMP_TIME = 80e-9
HOLD_WAIT = 3e-6
COUNT_TIME = 2048 * T_REF
SETTLED = 1e-3
SUPPLY_RAMP = 1e-6
POWER_UP_RUN = 50e-6
POWER_UP_HOLD = 10e-6
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
NOISE_FREQUENCY = 1e6
NOISE_MARKER = "athryn_noise"
FLAG_OVERDRIVE = 0.15
FLAG_HOLD = 60e-9


def wire(net):
    return f"Cw_{net} {net} 0 {{0.15f*wire_scale*cfactor}}"


def driver(name, source, node):
    """A clock through a kit inverter, so the source drives an inverted copy."""
    return "\n".join([
        f"X{name} 0 vdd_bench {source} {node} INVx2_ASAP7_75t_L",
        wire(node),
    ])


def logic_load(net):
    return "\n".join([
        f"X{net}_load 0 vdd_bench {net} {net}_n INVx2_ASAP7_75t_L",
        wire(f"{net}_n"),
    ])


def supplies(corner):
    return "\n".join([
        f"Vdd_lpf vdd_lpf 0 {corner.vdd}",
        f"Vdd_vmon vdd_vmon 0 {corner.vdd}",
        f"Vdd_bench vdd_bench 0 {corner.vdd}",
    ])


def control(name, wave):
    """A static or slow line: a source through 1 kOhm, the size of a logic gate's output."""
    return "\n".join([
        f"V{name}_src {name}_src 0 {wave}",
        f"R{name}_src {name}_src {name} 1k",
        wire(name),
    ])


def static_hold(corner, hold1, hold0):
    return "\n".join(control(name, corner.vdd if level else 0)
                     for name, level in (("hold1", hold1), ("hold0", hold0)))


def filter_instance(corner, ring_mean=None):
    # the ring's varactors load vint and vprop, their gates held at the ring nodes' mean
    varactors = []
    for stage in range(1, 4):
        varactors.append(f"Nload_varint{stage} vint ring_mean vint 0 nmos_lvt l=40n nfin=6 nf=250")
        varactors.append(f"Nload_varprop{stage} vprop ring_mean vprop 0 nmos_lvt l=40n nfin=8 nf=150")
    return "\n".join([
        "Xlpf vint vprop hold0 hold1 vlo vhi vdd_lpf 0 lpf",
        *varactors,
        control("ring_mean", corner.vcm if ring_mean is None else ring_mean),
        wire("vint"),
        wire("vprop"),
        wire("vlo"),
        wire("vhi"),
    ])


def trim_resistance(corner):
    return R_NOMINAL * corner.rfactor


# measurement

def record(time, values, name="value"):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasurementError(f"time or {name} is not numeric") from None
    if time.ndim != 1 or values.shape != time.shape or len(time) < 2:
        raise measure.MeasurementError(f"time and {name} must be one-dimensional, of equal length and "
                                       "at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise measure.MeasurementError(f"time or {name} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("time does not increase at every sample")
    return time, values


def window(time, values, start, stop):
    """Samples from start to stop, with both ends interpolated; the record must cover the window."""
    if not stop > start or start < time[0] or stop > time[-1]:
        raise measure.MeasurementError(f"window {start:.6g} s to {stop:.6g} s is empty or outside the record "
                                       f"{time[0]:.6g} s to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    return span, np.interp(span, time, values)


def mean_over(time, values, start, stop):
    span, part = window(time, values, start, stop)
    return float(np.trapezoid(part, span) / (stop - start))


def trim_figures(current, vcm, trim, trim_most, resistance):
    """vcm's worst shift at the trim current and at the largest current, and the output resistance."""
    current, vcm = record(current, vcm, "vcm")
    reach = trim_most * (1 - 1e-6)
    if trim_most < trim or current[0] > -reach or current[-1] < reach:
        raise measure.MeasurementError(f"the sweep from {current[0]:.4g} A to {current[-1]:.4g} A does not "
                                       f"reach +-{trim_most:.4g} A")
    zero = int(np.argmin(np.abs(current)))
    if abs(current[zero]) > 1e-9:
        raise measure.MeasurementError("the trim sweep holds no zero-current point")

    def moved(amount):
        return float(np.interp(amount, current, vcm) - vcm[zero])

    return {
        "zero": zero,
        "shift_pct": 100 * max(abs(moved(trim)), abs(moved(-trim))) / (trim * resistance),
        "shift_most_pct": 100 * max(abs(moved(trim_most)), abs(moved(-trim_most))) / (trim_most * resistance),
        "rout_ohm": (moved(1e-6) - moved(-1e-6)) / 2e-6,
    }


def step_figures(time, vcm, step_on, step_off, pulses_on, stop):
    """Peak, overshoot and 5% settling of vcm after a current step, and its peak under pump pulses."""
    time, vcm = record(time, vcm, "vcm")
    base = mean_over(time, vcm, step_on - 10e-9, step_on)
    final = mean_over(time, vcm, step_off - 10e-9, step_off)
    step_time, step_vcm = window(time, vcm, step_on, step_off)
    excursion = step_vcm - base
    worst = int(np.argmax(np.abs(excursion)))
    peak = excursion[worst]
    if peak == 0:
        raise measure.MeasurementError("vcm does not move at the current step")
    overshoot = max(0.0, float(np.max(-np.sign(peak) * (excursion[worst:] - (final - base)))))
    outside = np.flatnonzero(np.abs(step_vcm - final) > 0.05 * abs(peak))
    settle = step_time[outside[-1]] - step_on if len(outside) else 0.0
    _, pulsed = window(time, vcm, pulses_on, stop)
    return {
        "step_mv": 1e3 * abs(peak),
        "overshoot_pct": 100 * overshoot / abs(peak),
        "settle_ns": 1e9 * settle,
        "pulse_mv": 1e3 * float(np.max(np.abs(pulsed - base))),
    }


def noise_densities(log, names, frequency=NOISE_FREQUENCY):
    """Noise density in V^2/Hz at each named output, from the marker lines of a .noise run's log.

    Each marker line holds the output's name, the analysis frequency and ngspice's onoise_spectrum,
    which is in V/sqrt(Hz).
    """
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != NOISE_MARKER:
            continue
        if len(fields) != 4:
            raise measure.MeasurementError(f"noise line '{line.strip()}' does not hold a name, frequency and density")
        name = fields[1]
        try:
            at, spectrum = float(fields[2]), float(fields[3])
        except ValueError:
            raise measure.MeasurementError(f"noise line '{line.strip()}' is not numeric") from None
        if name not in names:
            raise measure.MeasurementError(f"noise line names {name}, which was not asked for")
        if name in found:
            raise measure.MeasurementError(f"the log holds two noise lines for {name}")
        if not (np.isfinite(at) and np.isfinite(spectrum)) or abs(at - frequency) > 1e-6 * frequency:
            raise measure.MeasurementError(f"noise line for {name} is at {at:.6g} Hz, not {frequency:.6g} Hz")
        if not spectrum > 0:
            raise measure.MeasurementError(f"noise of {name} is {spectrum:.6g} V/sqrt(Hz), not positive")
        found[name] = spectrum ** 2
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasurementError("the log holds no noise line for " + ", ".join(missing))
    return found


def resistor_noise(resistance, temp_c):
    """4kTR of a resistor at a temperature in degrees Celsius, in V^2/Hz."""
    if not resistance > 0 or not temp_c > -KELVIN:
        raise measure.MeasurementError(f"no resistor noise for {resistance:.6g} Ohm at {temp_c:.6g} C")
    return 4 * BOLTZMANN * (temp_c + KELVIN) * resistance


def noise_ratio(density, resistance, temp_c):
    return density / resistor_noise(resistance, temp_c)


def hold_settling(time, vint, tap, start, stop, tail=0.2e-6, band=SETTLED):
    """vint's error against its tap at the segment's end, and when it last left the tap's settled value."""
    time, vint = record(time, vint, "vint")
    _, tap = record(time, tap, "tap")
    span, difference = window(time, vint - tap, stop - tail, stop)
    settled = mean_over(time, tap, stop - tail, stop)
    span, part = window(time, vint, start, stop)
    outside = np.flatnonzero(np.abs(part - settled) > band)
    if len(outside) and span[outside[-1]] > stop - tail:
        raise measure.MeasurementError(f"vint is still {1e3 * abs(part[-1] - settled):.3g} mV from its tap "
                                       "at the end of the segment")
    return {
        "error": float(np.max(np.abs(difference))),
        "settle": float(span[outside[-1]] - start) if len(outside) else 0.0,
    }


def settle_time(time, values, final, start, band=SETTLED, hold=POWER_UP_HOLD):
    """Time from start until values stay within band of final; the record must show them held for hold."""
    time, values = record(time, values)
    span, part = window(time, values, start, time[-1])
    outside = np.flatnonzero(np.abs(part - final) > band)
    settled = span[outside[-1]] if len(outside) else start
    if time[-1] - settled < hold:
        raise measure.MeasurementError(f"the record ends at {time[-1]:.6g} s, before the value has held within "
                                       f"{band:.3g} of {final:.6g} for {hold:.3g} s")
    return float(settled - start)


def hold_shift(time, vcm, change, wait=HOLD_WAIT, count=COUNT_TIME, before=1e-6):
    """vcm's largest move over a count that starts wait after a hold change, against its mean before it."""
    time, vcm = record(time, vcm, "vcm")
    reference = mean_over(time, vcm, change - before, change)
    _, counted = window(time, vcm, change + wait, change + wait + count)
    return float(np.max(np.abs(counted - reference)))


def drift(time, vint, start, stop):
    """Slope of a straight line fitted to vint over a window, in V/s."""
    time, vint = record(time, vint, "vint")
    span, part = window(time, vint, start, stop)
    return float(np.polyfit(span - start, part, 1)[0])


def hold_figures(time, vint, vcm, taps, change, free_start, free_stop):
    """The worst hold error and settling over the taps, vcm's shift after the change to the cm tap (once the
    wait is over, and its peak from the change on) and vint's drift once released.

    taps maps each tap to its waveform and segment; the segment that starts from the operating point
    is named "start" and is left out of the settling.
    """
    held = {tap: hold_settling(time, vint, values, start, stop) for tap, (values, start, stop) in taps.items()}
    if not set(held) - {"start"}:
        raise measure.MeasurementError("no hold change to measure settling from")
    return {
        "error_mv": 1e3 * max(part["error"] for part in held.values()),
        "settle_us": 1e6 * max(part["settle"] for tap, part in held.items() if tap != "start"),
        "vcm_shift_mv": 1e3 * hold_shift(time, vcm, change),
        "vcm_peak_mv": 1e3 * hold_shift(time, vcm, change, wait=0, count=HOLD_WAIT + COUNT_TIME),
        "free_drift_mv_per_us": 1e3 * 1e-6 * drift(time, vint, free_start, free_stop),
    }


def monitor_trip(time, clock, inputs, flag, tap, vdd, start, stop):
    """A clocked flag's trip level less its tap's mean, the tap's ripple and the flag's first state.

    The input is read at each rising clock edge from start to stop and the flag half a reference
    period later, once the comparator has decided.
    """
    time, clock = record(time, clock, "clock")
    _, inputs = record(time, inputs, "input")
    _, flag = record(time, flag, "flag")
    _, tap = record(time, tap, "tap")
    if stop + 0.5 * T_REF > time[-1]:
        raise measure.MeasurementError(f"the record ends at {time[-1]:.6g} s, before the last flag is read")
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    chosen = edges[(edges > start) & (edges < stop)]
    level, first = trip_level(np.interp(chosen, time, inputs),
                              np.interp(chosen + 0.5 * T_REF, time, flag) > vdd / 2)
    _, part = window(time, tap, start, time[-1])
    return {
        "error": level - mean_over(time, tap, start, time[-1]),
        "ripple": float(part.max() - part.min()),
        "first": first,
    }


def trip_level(inputs, states):
    """The input level where a clocked flag changes state, from its input and state at each clock edge."""
    inputs = np.asarray(inputs, dtype=float)
    states = np.asarray(states, dtype=bool)
    if inputs.shape != states.shape or len(inputs) < 2 or not np.all(np.isfinite(inputs)):
        raise measure.MeasurementError("the flag's samples are too few, uneven or not finite")
    changes = np.flatnonzero(states[:-1] != states[1:])
    if len(changes) != 1:
        raise measure.MeasurementError(f"the flag changes {len(changes)} times on its ramp, not once")
    k = changes[0]
    return float(0.5 * (inputs[k] + inputs[k + 1])), bool(states[0])


def flag_timing(time, clock, inputs, flag, tap, vdd, start, below):
    """Reference edges and time from each crossing of the tap to the flag's answer.

    The input leaves the window once after start and comes back. below says that the window's
    outside lies below the tap. The flag must be clear at start, rise once after the input leaves
    and fall once after it returns. The comparator samples at each rising clock edge, so a flag that
    answers within one reference cycle counts one edge from the crossing to its change.
    """
    time, clock = record(time, clock, "clock")
    _, inputs = record(time, inputs, "input")
    _, flag = record(time, flag, "flag")
    _, tap = record(time, tap, "tap")
    beyond = tap - inputs if below else inputs - tap
    after = time >= start
    leave = measure.crossings(time[after], beyond[after], 0.0, "rise")
    back = measure.crossings(time[after], beyond[after], 0.0, "fall")
    if len(leave) != 1 or len(back) != 1 or not back[0] > leave[0]:
        raise measure.MeasurementError(f"the input crosses its tap {len(leave)} times outward and {len(back)} "
                                       "times back, not once each in that order")
    if time[-1] < back[0] + 2 * T_REF:
        raise measure.MeasurementError(f"the record ends at {time[-1]:.6g} s, within two reference cycles of "
                                       "the input's return")
    if np.interp(start, time, flag) > vdd / 2:
        raise measure.MeasurementError("the flag is set before the input leaves its window")
    rises = measure.crossings(time[after], flag[after], vdd / 2, "rise")
    falls = measure.crossings(time[after], flag[after], vdd / 2, "fall")
    if len(rises) != 1 or len(falls) != 1:
        raise measure.MeasurementError(f"the flag rises {len(rises)} times and falls {len(falls)} times, "
                                       "not once each")
    if not leave[0] < rises[0] < back[0] < falls[0]:
        raise measure.MeasurementError("the flag's edges do not follow the input's crossings in turn")
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    result = {}
    for name, crossing, change in (("rise", leave[0], rises[0]), ("fall", back[0], falls[0])):
        sampled = edges[(edges > crossing) & (edges < change)]
        if not len(sampled):
            raise measure.MeasurementError(f"the flag's {name} comes before any clock edge after the crossing")
        result[name] = {
            "cycles": len(sampled),
            "lag": float(change - crossing),
            "decide": float(change - sampled[-1]),
        }
    return result


# runs

def measure_vcm_buffer(corner):
    """vcm against a DC trim current into vprop, with vint held on the vcm tap as in the trim."""
    body = "\n".join([
        supplies(corner),
        static_hold(corner, 1, 0),
        filter_instance(corner),
        "Itrim 0 vprop 0",
        f".dc Itrim {-TRIM_MOST} {TRIM_MOST} 1u",
    ])
    # at ss_m40c this sweep finds no operating point at ngspice's voltage tolerance and does at 30 uV,
    # far below the shifts read from it
    data = spicerun.run_options(corner, "lpf_vcm_dc", body, ("", ".option vntol=3e-5"),
                                vectors=["v(xlpf.vcm)", "v(xlpf.vcm_tap)", "v(xlpf.vcm_ref)", "v(vlo)",
                                         "v(vhi)", "i(Vdd_lpf)"])
    if "i-sweep" not in data:
        raise spicerun.SimulationError("lpf_vcm_dc.data holds no i-sweep column")
    trim = trim_figures(data["i-sweep"], data["v(xlpf.vcm)"], TRIM, TRIM_MOST, trim_resistance(corner))
    zero = trim["zero"]
    vcm_zero = float(data["v(xlpf.vcm)"][zero])
    return {
        "vcm_v": vcm_zero,
        "vcm_error_mv": 1e3 * (vcm_zero - corner.vcm),
        "vcm_tap_v": float(data["v(xlpf.vcm_tap)"][zero]),
        "vcm_ref_v": float(data["v(xlpf.vcm_ref)"][zero]),
        "vlo_v": float(data["v(vlo)"][zero]),
        "vhi_v": float(data["v(vhi)"][zero]),
        "rout_ohm": trim["rout_ohm"],
        "shift_pct": trim["shift_pct"],
        "shift_most_pct": trim["shift_most_pct"],
        "power_uw": -1e6 * corner.vdd * float(data["i(Vdd_lpf)"][zero]),
        "cpu_s": data["cpu_s"],
    }


def vcm_output_resistance(corner):
    """The vcm buffer's DC output resistance at this corner, in ohms, for the loop model."""
    return measure_vcm_buffer(corner)["rout_ohm"]


def measure_noise(corner):
    """Noise on vcm and on vprop at 1 MHz with the pumps open.

    vint is held on vhi, which leaves the reference filter's bypass open as it is in lock.
    """
    outputs = {"vcm": "v(xlpf.vcm)", "vprop": "v(vprop)"}
    sweep = f"dec 1 {NOISE_FREQUENCY:.6e} {NOISE_FREQUENCY:.6e}"
    commands = [f"echo {NOISE_MARKER} vcm $&frequency $&onoise_spectrum",
                f"noise {outputs['vprop']} Vnoise_input {sweep}",
                f"echo {NOISE_MARKER} vprop $&frequency $&onoise_spectrum"]
    body = "\n".join([
        supplies(corner),
        static_hold(corner, 1, 1),
        filter_instance(corner),
        # .noise needs an input source, and this one drives nothing
        "Vnoise_input noise_input 0 0 ac 1",
        "Rnoise_input noise_input 0 1k",
        # klu breaks .noise, so the deck names the sparse solver
        ".options sparse",
        f".noise {outputs['vcm']} Vnoise_input {sweep}",
    ])
    data = spicerun.run(corner, "lpf_noise", body, commands=commands)
    densities = noise_densities(data["log"], list(outputs))
    return {
        "vcm_v2_per_hz": densities["vcm"],
        "vprop_v2_per_hz": densities["vprop"],
        "vcm_ratio": noise_ratio(densities["vcm"], trim_resistance(corner), corner.temp),
        "cpu_s": data["cpu_s"],
    }


def measure_power_up(corner, final):
    """Time after a supply ramp until vcm stays within 1 mV of final, its DC operating point.

    Every node starts from zero, and vint is held on the vcm tap as in reset, which closes the
    reference filter's bypass.
    """
    tstop = SUPPLY_RAMP + POWER_UP_RUN

    def ramp(level):
        return f"pwl(0 0 {SUPPLY_RAMP:.6e} {level:.6f})"

    body = "\n".join([
        f"Vdd_lpf vdd_lpf 0 {ramp(corner.vdd)}",
        control("hold1", ramp(corner.vdd)),
        control("hold0", 0),
        filter_instance(corner, ramp(corner.vcm)),
        f".tran 1n {tstop:.6e} 0 20n uic",
    ])
    data = spicerun.run(corner, "lpf_power_up", body, vectors=["v(xlpf.vcm)"], tstop=tstop)
    return {
        "settle_us": 1e6 * settle_time(data["time"], data["v(xlpf.vcm)"], final, SUPPLY_RAMP),
        "cpu_s": data["cpu_s"],
    }


def measure_vcm_transient(corner):
    """vcm after a trim-sized current step into vprop, then under pump pulses of a phase step."""
    step_on, step_off, pulses_on = 20e-9, 120e-9, 220e-9
    pulse_count = 8
    tstop = pulses_on + (pulse_count + 8) * T_REF
    body = "\n".join([
        supplies(corner),
        static_hold(corner, 1, 0),
        filter_instance(corner),
        f"Istep 0 vprop pwl(0 0 {step_on:.6e} 0 {step_on + 20e-12:.6e} {TRIM} "
        f"{step_off:.6e} {TRIM} {step_off + 20e-12:.6e} 0)",
        f"Ipulse 0 vprop pulse(0 {PUMP_PULSE} {pulses_on:.6e} 10p 10p 625p {T_REF:.6e} {pulse_count})",
        f".tran 10p {tstop:.6e} 0 10p",
    ])
    data = spicerun.run(corner, "lpf_vcm_tran", body, vectors=["v(xlpf.vcm)"], tstop=tstop)
    figures = step_figures(data["time"], data["v(xlpf.vcm)"], step_on, step_off, pulses_on, tstop)
    figures["cpu_s"] = data["cpu_s"]
    return figures


def measure_hold(corner):
    """vint moved from vlo to vhi, then to the vcm tap as at the proportional trim, then released.

    Each change flips one hold bit, as the codes 01, 11, 10 and 00 follow each other.
    """
    start_hi = 1e-6
    start_cm = start_hi + 6e-6
    start_free = start_cm + HOLD_WAIT + COUNT_TIME + 1e-6
    tstop = start_free + 2e-6
    edge = 20e-12
    vdd = corner.vdd

    def bit_source(name, levels):
        wave = [(0.0, levels[0][1])]
        for time, level in levels[1:]:
            wave += [(time, wave[-1][1]), (time + edge, level)]
        text = " ".join(f"{t:.6e} {vdd if level else 0}" for t, level in wave)
        return control(name, f"pwl({text})")

    body = "\n".join([
        supplies(corner),
        bit_source("hold1", [(0, 0), (start_hi, 1), (start_free, 0)]),
        bit_source("hold0", [(0, 1), (start_cm, 0)]),
        filter_instance(corner),
        # at ss_125c the first hold edge stops ngspice with a timestep too small unless the truncation
        # error is held tighter; reltol=1e-4 also cures it but loses the operating point at ff_m40c
        ".options trtol=1",
        f".tran 1n {tstop:.6e} 0 2n",
    ])
    # with passives 20% high at ff_m40c the first hold edge still stops it, and gear integration
    # carries it through
    data = spicerun.run_options(corner, "lpf_hold", body, ("", ".options method=gear"),
                        vectors=["v(vint)", "v(vlo)", "v(vhi)", "v(xlpf.vcm_tap)", "v(xlpf.vcm)"], tstop=tstop)
    taps = {
        "start": (data["v(vlo)"], 0.0, start_hi),
        "hi": (data["v(vhi)"], start_hi, start_cm),
        "cm": (data["v(xlpf.vcm_tap)"], start_cm, start_free),
    }
    figures = hold_figures(data["time"], data["v(vint)"], data["v(xlpf.vcm)"], taps, start_cm,
                           start_free + 0.2e-6, tstop)
    figures["cpu_s"] = data["cpu_s"]
    return figures


def monitor_pair(corner, drive_low, drive_high, tstop, max_step):
    """Two monitors clocked at 400 MHz, one on the filter's vint against vlo and one on a 10 pF node of
    its own against vhi, each input driven by the lines given."""
    vdd = corner.vdd
    width = T_REF / 2 - 20e-12
    return "\n".join([
        supplies(corner),
        f"Vdd_vmon_high vdd_vmon_high 0 {vdd}",
        static_hold(corner, 0, 0),
        filter_instance(corner),
        drive_low,
        drive_high,
        "Cint_high vint_high 0 {10p*cfactor}",
        wire("vint_high"),
        # the clock starts at zero: a quarter-period delay put a source breakpoint a rounding
        # error from another at ff_m40c, and the run stopped with a timestep too small
        f"Vclk_src clk_src 0 pulse({vdd} 0 0 20p 20p {width:.6e} {T_REF:.6e})",
        driver("clk_driver", "clk_src", "clk"),
        "Xvmon_low clk vint vlo vhi low unused_high vdd_vmon 0 vmon",
        "Xvmon_high clk vint_high vlo vhi unused_low high vdd_vmon_high 0 vmon",
        "\n".join(wire(net) for net in ("low", "high", "unused_low", "unused_high")),
        "\n".join(logic_load(net) for net in ("low", "high", "unused_low", "unused_high")),
        # keep the 2 ps step: at ff_m40c the latches' edges do not converge at 5 ps
        f".tran 2p {tstop:.6e} 0 {max_step:.3e}",
    ])


def measure_vmon(corner, max_step=2e-12):
    """Trip points of both flags on slow vint ramps across vlo and vhi, clocked at 400 MHz.

    Two monitors run side by side on the filter's taps, one with its vint ramped across vlo and
    one across vhi, so that one ramp's time serves both.
    """
    vdd = corner.vdd
    start = 10e-9
    tstop = start + RAMP_TIME + 5e-9
    taps = {"low": vdd * 0.23 / 0.70, "high": vdd * 0.47 / 0.70}

    def ramp(name, centre, node):
        points = [(0, centre - RAMP_SPAN), (start, centre - RAMP_SPAN), (start + RAMP_TIME, centre + RAMP_SPAN)]
        text = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
        return "\n".join([
            f"Vramp_{name} ramp_{name} 0 pwl({text})",
            f"Rramp_{name} ramp_{name} {node} 1k",
        ])

    body = monitor_pair(corner, ramp("low", taps["low"], "vint"), ramp("high", taps["high"], "vint_high"), tstop,
                        max_step)
    data = spicerun.run(corner, "lpf_vmon", body,
                        vectors=["v(clk)", "v(vint)", "v(vint_high)", "v(vlo)", "v(vhi)", "v(low)", "v(high)",
                                 "i(Vdd_vmon)"],
                        tstop=tstop)
    time = data["time"]

    def trip(flag, input_name, reference):
        return monitor_trip(time, data["v(clk)"], data[input_name], data[flag], data[reference], vdd,
                            start, start + RAMP_TIME)

    low = trip("v(low)", "v(vint)", "v(vlo)")
    high = trip("v(high)", "v(vint_high)", "v(vhi)")
    if not low["first"] or high["first"]:
        raise measure.MeasurementError("a flag has the wrong sense: low must start high, high must start low")
    power = measure.supply_power(time, data["i(Vdd_vmon)"], vdd, start, time[-1])
    return {
        "low_error_mv": 1e3 * low["error"],
        "high_error_mv": 1e3 * high["error"],
        "kickback_mv": 1e3 * max(low["ripple"], high["ripple"]),
        "power_uw": 1e6 * power,
        "cpu_s": data["cpu_s"],
    }


def measure_vmon_flags(corner, max_step=2e-12):
    """Flag timing as vint steps from vcm to 150 mV beyond each threshold and back, clocked at 400 MHz.

    As in the trip run, one monitor watches the filter's vint against vlo and another a node of its
    own against vhi. Each input is driven through 1 kOhm from a source with 20 ps edges.
    """
    vdd = corner.vdd
    start = 10e-9
    leave = start + 2e-9
    back = leave + FLAG_HOLD
    tstop = back + FLAG_HOLD
    targets = {"low": vdd * 0.23 / 0.70 - FLAG_OVERDRIVE, "high": vdd * 0.47 / 0.70 + FLAG_OVERDRIVE}
    edge = 20e-12

    def step(name, target, node):
        points = [(0, corner.vcm), (leave, corner.vcm), (leave + edge, target), (back, target),
                  (back + edge, corner.vcm)]
        text = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
        return "\n".join([
            f"Vstep_{name} step_{name} 0 pwl({text})",
            f"Rstep_{name} step_{name} {node} 1k",
        ])

    body = monitor_pair(corner, step("low", targets["low"], "vint"), step("high", targets["high"], "vint_high"),
                        tstop, max_step)
    data = spicerun.run(corner, "lpf_vmon_flags", body,
                        vectors=["v(clk)", "v(vint)", "v(vint_high)", "v(vlo)", "v(vhi)", "v(low)", "v(high)"],
                        tstop=tstop)
    time = data["time"]

    def timing(flag, input_name, reference, below):
        return flag_timing(time, data["v(clk)"], data[input_name], data[flag], data[reference], vdd, start,
                           below)

    return {
        "low": timing("v(low)", "v(vint)", "v(vlo)", True),
        "high": timing("v(high)", "v(vint_high)", "v(vhi)", False),
        "cpu_s": data["cpu_s"],
    }


def main():
    corner = spicerun.Corner()
    note(f"loop filter bench at {corner.label()}")
    # the monitor's two runs take most of the bench's CPU, so they run beside the filter's runs
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        flags_run = pool.submit(measure_vmon_flags, corner)
        monitor_run = pool.submit(measure_vmon, corner)
        buffer = measure_vcm_buffer(corner)
        noise = measure_noise(corner)
        power_up = measure_power_up(corner, buffer["vcm_v"])
        transient = measure_vcm_transient(corner)
        hold = measure_hold(corner)
        monitor = monitor_run.result()
        flags = flags_run.result()

    figure("vcm_v", buffer["vcm_v"])
    figure("vcm_error_mv", buffer["vcm_error_mv"])
    figure("vcm_shift_pct", buffer["shift_pct"])
    figure("vcm_shift_40ua_pct", buffer["shift_most_pct"])
    figure("vcm_rout_ohm", buffer["rout_ohm"])
    figure("vcm_step_mv", transient["step_mv"])
    figure("vcm_overshoot_pct", transient["overshoot_pct"])
    figure("vcm_settle_ns", transient["settle_ns"])
    figure("vcm_pulse_mv", transient["pulse_mv"])
    figure("vcm_hold_shift_mv", hold["vcm_shift_mv"])
    figure("vcm_hold_peak_mv", hold["vcm_peak_mv"])
    figure("vcm_noise_v2_per_hz", noise["vcm_v2_per_hz"])
    figure("vcm_noise_ratio", noise["vcm_ratio"])
    figure("vprop_noise_v2_per_hz", noise["vprop_v2_per_hz"])
    figure("ref_settle_us", power_up["settle_us"])
    figure("vlo_v", buffer["vlo_v"])
    figure("vcm_tap_v", buffer["vcm_tap_v"])
    figure("vcm_ref_v", buffer["vcm_ref_v"])
    figure("vhi_v", buffer["vhi_v"])
    figure("hold_error_mv", hold["error_mv"])
    figure("hold_settle_us", hold["settle_us"])
    figure("free_drift_mv_per_us", hold["free_drift_mv_per_us"])
    figure("vmon_low_error_mv", monitor["low_error_mv"])
    figure("vmon_high_error_mv", monitor["high_error_mv"])
    figure("vmon_kickback_mv", monitor["kickback_mv"])
    for side in ("low", "high"):
        for edge in ("rise", "fall"):
            figure(f"vmon_{side}_flag_cycles", flags[side][edge]["cycles"])
            figure(f"vmon_{side}_{edge}_ns", 1e9 * flags[side][edge]["lag"])
    figure("vmon_decide_ps", 1e12 * max(flags[side][edge]["decide"] for side in ("low", "high")
                                        for edge in ("rise", "fall")))
    figure("filter_power_uw", buffer["power_uw"])
    figure("vmon_power_uw", monitor["power_uw"])
    figure("power_uw", buffer["power_uw"] + monitor["power_uw"])
    parts = {"dc": buffer, "noise": noise, "power_up": power_up, "step": transient, "hold": hold, "vmon": monitor,
             "vmon_flags": flags}
    cpu = sum(part["cpu_s"] for part in parts.values())
    figure("cpu_s", cpu)
    note("ngspice cpu " + ", ".join(f"{name} {part['cpu_s']:.1f} s" for name, part in parts.items())
         + f", total {cpu:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasurementError) as failure:
        note(f"failed: {failure}".replace("=", " "))
        sys.exit(1)
