"""Loop filter bench: the vcm buffer, the tap ladder, the hold switch and the vint monitor."""

import sys

import numpy as np

import measure
import spicerun
from spicerun import figure, note

TRIM = 32e-6
TRIM_MOST = 40e-6
R_NOMINAL = 1.5e3
PUMP_PULSE = 136e-6
F_REF = 400e6
T_REF = 1 / F_REF
RAMP_SPAN = 3e-3
RAMP_TIME = 120e-9


def wire(net):
    return f"Cw_{net} {net} 0 {{0.15f*wire_scale*cfactor}}"


def driver(name, source, node):
    """A clock through a kit inverter, so the source drives an inverted copy."""
    return "\n".join([
        f"X{name} 0 vdd_bench {source} {node} INVx2_ASAP7_75t_L",
        wire(node),
    ])


def supplies(corner):
    return "\n".join([
        f"Vdd_lpf vdd_lpf 0 {corner.vdd}",
        f"Vdd_vmon vdd_vmon 0 {corner.vdd}",
        f"Vdd_bench vdd_bench 0 {corner.vdd}",
    ])


def control(name, wave):
    """A static or slow control line: a source through 1 kOhm, the size of a logic gate's output."""
    return "\n".join([
        f"V{name}_src {name}_src 0 {wave}",
        f"R{name}_src {name}_src {name} 1k",
        wire(name),
    ])


def static_hold(corner, hold1, hold0):
    return "\n".join(control(name, corner.vdd if level else 0)
                     for name, level in (("hold1", hold1), ("hold0", hold0)))


def filter_instance():
    return "\n".join([
        "Xlpf vint vprop hold0 hold1 vlo vhi vdd_lpf 0 lpf",
        wire("vint"),
        wire("vprop"),
        wire("vlo"),
        wire("vhi"),
    ])


def trim_resistance(corner):
    return R_NOMINAL * corner.rfactor


def measure_vcm_buffer(corner):
    """vcm against a DC trim current into vprop, with vint held on the vcm tap as in the trim."""
    body = "\n".join([
        supplies(corner),
        static_hold(corner, 1, 0),
        filter_instance(),
        "Itrim 0 vprop 0",
        f".dc Itrim {-TRIM_MOST} {TRIM_MOST} 1u",
    ])
    data = spicerun.run(corner, "lpf_vcm_dc", body,
                        vectors=["v(xlpf.vcm)", "v(xlpf.vcm_tap)", "v(vlo)", "v(vhi)", "v(vint)", "i(Vdd_lpf)"])
    current = data[[name for name in data if name not in ("cpu_s", "wall_s")][0]]
    vcm = data["v(xlpf.vcm)"]
    zero = int(np.argmin(np.abs(current)))
    if abs(current[zero]) > 1e-9:
        raise spicerun.SimulationError("the trim sweep holds no zero-current point")
    vcm_zero = vcm[zero]

    def moved(amount):
        return float(np.interp(amount, current, vcm)) - vcm_zero

    resistance = trim_resistance(corner)
    shift = max(abs(moved(TRIM)), abs(moved(-TRIM))) / (TRIM * resistance)
    shift_most = max(abs(moved(TRIM_MOST)), abs(moved(-TRIM_MOST))) / (TRIM_MOST * resistance)
    rout = (moved(1e-6) - moved(-1e-6)) / 2e-6
    return {
        "vcm_v": float(vcm_zero),
        "vcm_error_mv": 1e3 * float(vcm_zero - corner.vcm),
        "vcm_tap_v": float(data["v(xlpf.vcm_tap)"][zero]),
        "vlo_v": float(data["v(vlo)"][zero]),
        "vhi_v": float(data["v(vhi)"][zero]),
        "rout_ohm": float(rout),
        "shift_pct": 100 * shift,
        "shift_most_pct": 100 * shift_most,
        "power_uw": -1e6 * corner.vdd * float(data["i(Vdd_lpf)"][zero]),
        "cpu_s": data["cpu_s"],
    }


def vcm_output_resistance(corner):
    """The vcm buffer's DC output resistance at this corner, in ohms, for the loop model."""
    return measure_vcm_buffer(corner)["rout_ohm"]


def measure_vcm_transient(corner):
    """vcm after a trim-sized current step into vprop, then under pump pulses of a phase step."""
    step_on, step_off, pulses_on = 20e-9, 120e-9, 220e-9
    pulse_count = 8
    tstop = pulses_on + (pulse_count + 8) * T_REF
    body = "\n".join([
        supplies(corner),
        static_hold(corner, 1, 0),
        filter_instance(),
        f"Istep 0 vprop pwl(0 0 {step_on:.6e} 0 {step_on + 20e-12:.6e} {TRIM} "
        f"{step_off:.6e} {TRIM} {step_off + 20e-12:.6e} 0)",
        f"Ipulse 0 vprop pulse(0 {PUMP_PULSE} {pulses_on:.6e} 10p 10p 625p {T_REF:.6e} {pulse_count})",
        f".tran 10p {tstop:.6e} 0 10p",
    ])
    data = spicerun.run(corner, "lpf_vcm_tran", body, vectors=["v(xlpf.vcm)"], tstop=tstop)
    time, vcm = data["time"], data["v(xlpf.vcm)"]

    def window(start, stop):
        inside = (time >= start) & (time <= stop)
        return time[inside], vcm[inside]

    _, before = window(step_on - 10e-9, step_on)
    base = before.mean()
    step_time, step_vcm = window(step_on, step_off)
    final = window(step_off - 10e-9, step_off)[1].mean()
    excursion = step_vcm - base
    peak = excursion[np.argmax(np.abs(excursion))]
    after_peak = excursion[np.argmax(np.abs(excursion)):] - (final - base)
    overshoot = max(0.0, float(np.max(-np.sign(peak) * after_peak)))
    outside = np.flatnonzero(np.abs(step_vcm - final) > 0.05 * abs(peak))
    settle = step_time[outside[-1]] - step_on if len(outside) else 0.0
    _, pulsed = window(pulses_on, tstop)
    return {
        "step_mv": 1e3 * abs(peak),
        "overshoot_pct": 100 * overshoot / abs(peak),
        "settle_ns": 1e9 * settle,
        "pulse_mv": 1e3 * float(np.max(np.abs(pulsed - base))),
        "cpu_s": data["cpu_s"],
    }


def measure_hold(corner):
    """vint on each tap in turn from the operating point on vlo, then released."""
    segment = 8e-6
    start_cm, start_hi, start_free = 1e-6, 1e-6 + segment, 1e-6 + 2 * segment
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
        bit_source("hold1", [(0, 0), (start_cm, 1), (start_hi, 1), (start_free, 0)]),
        bit_source("hold0", [(0, 1), (start_cm, 0), (start_hi, 1), (start_free, 0)]),
        filter_instance(),
        "Ipump 0 vprop 0",
        f".tran 1n {tstop:.6e} 0 2n",
    ])
    data = spicerun.run(corner, "lpf_hold", body,
                        vectors=["v(vint)", "v(vlo)", "v(vhi)", "v(xlpf.vcm_tap)"], tstop=tstop)
    time, vint = data["time"], data["v(vint)"]
    taps = {"lo": data["v(vlo)"], "cm": data["v(xlpf.vcm_tap)"], "hi": data["v(vhi)"]}
    segments = {"lo": (0.0, start_cm), "cm": (start_cm, start_hi), "hi": (start_hi, start_free)}
    errors, settles = {}, {}
    for tap, (start, stop) in segments.items():
        inside = (time >= start) & (time <= stop)
        difference = vint[inside] - taps[tap][inside]
        tail = time[inside] >= stop - 0.2e-6
        errors[tap] = float(np.max(np.abs(difference[tail])))
        outside = np.flatnonzero(np.abs(difference) > 1e-3)
        settles[tap] = float(time[inside][outside[-1]] - start) if len(outside) else 0.0
    free = time >= start_free + 0.2e-6
    drift = (vint[free][-1] - vint[free][0]) / (time[free][-1] - time[free][0])
    return {
        "error_mv": 1e3 * max(errors.values()),
        "errors_mv": {tap: 1e3 * value for tap, value in errors.items()},
        "settle_us": 1e6 * max(settles["cm"], settles["hi"]),
        "free_drift_mv_per_us": 1e3 * 1e-6 * float(drift),
        "cpu_s": data["cpu_s"],
    }


def measure_vmon(corner, max_step=2e-12):
    """Trip points of both flags on slow vint ramps across vlo and vhi, clocked at 400 MHz.

    Two monitors run side by side on the filter's taps, one with its vint ramped across vlo and
    one across vhi, so that one ramp's time serves both.
    """
    vdd = corner.vdd
    start = 20e-9
    tstop = start + RAMP_TIME + 5e-9
    taps = {"low": vdd * 0.23 / 0.70, "high": vdd * 0.47 / 0.70}

    def ramp(name, centre):
        points = [(0, centre - RAMP_SPAN), (start, centre - RAMP_SPAN), (start + RAMP_TIME, centre + RAMP_SPAN)]
        text = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
        return f"Vramp_{name} ramp_{name} 0 pwl({text})"

    width = T_REF / 2 - 20e-12
    body = "\n".join([
        supplies(corner),
        f"Vdd_vmon_high vdd_vmon_high 0 {vdd}",
        static_hold(corner, 0, 0),
        filter_instance(),
        "Ipump 0 vprop 0",
        ramp("low", taps["low"]),
        "Rramp_low ramp_low vint 100",
        ramp("high", taps["high"]),
        "Rramp_high ramp_high vint_high 100",
        "Cint_high vint_high 0 {10p*cfactor}",
        wire("vint_high"),
        # the clock starts at zero: a quarter-period delay put a source breakpoint a rounding
        # error from another at ff_m40c, and the run stopped with a timestep too small
        f"Vclk_src clk_src 0 pulse({vdd} 0 0 20p 20p {width:.6e} {T_REF:.6e})",
        driver("clk_driver", "clk_src", "clk"),
        "Xvmon_low clk vint vlo vhi low unused_high vdd_vmon 0 vmon",
        "Xvmon_high clk vint_high vlo vhi unused_low high vdd_vmon_high 0 vmon",
        "\n".join(wire(net) for net in ("low", "high", "unused_low", "unused_high")),
        "\n".join(f"C{net}_load {net} 0 {{0.5f*cfactor}}" for net in ("low", "high", "unused_low", "unused_high")),
        # keep the 2 ps step: at ff_m40c the latches' edges do not converge at 5 ps
        f".tran 2p {tstop:.6e} 0 {max_step:.3e}",
    ])
    data = spicerun.run(corner, "lpf_vmon", body,
                        vectors=["v(clk)", "v(vint)", "v(vint_high)", "v(vlo)", "v(vhi)", "v(low)", "v(high)",
                                 "i(Vdd_vmon)"],
                        tstop=tstop)
    time = data["time"]
    edges = measure.crossings(time, data["v(clk)"], vdd / 2, "rise")
    sample_times = edges + 0.5 * T_REF

    def trip(flag, input_name, reference):
        chosen = (edges > start) & (edges < start + RAMP_TIME) & (sample_times < time[-1])
        vint = np.interp(edges[chosen], time, data[input_name])
        state = np.interp(sample_times[chosen], time, data[flag]) > vdd / 2
        changes = np.flatnonzero(state[:-1] != state[1:])
        if len(changes) != 1:
            raise measure.MeasurementError(f"{flag} changes {len(changes)} times on its ramp, not once")
        k = changes[0]
        level = 0.5 * (vint[k] + vint[k + 1])
        inside = time > start
        tap = data[reference][inside]
        return 1e3 * (level - tap.mean()), 1e3 * float(tap.max() - tap.min()), bool(state[0])

    low_error, low_ripple, low_first = trip("v(low)", "v(vint)", "v(vlo)")
    high_error, high_ripple, high_first = trip("v(high)", "v(vint_high)", "v(vhi)")
    if not low_first or high_first:
        raise measure.MeasurementError("a flag has the wrong sense: low must start high, high must start low")
    power = measure.supply_power(time, data["i(Vdd_vmon)"], vdd, start, time[-1])
    return {
        "low_error_mv": low_error,
        "high_error_mv": high_error,
        "kickback_mv": max(low_ripple, high_ripple),
        "power_uw": 1e6 * power,
        "cpu_s": data["cpu_s"],
    }


def main():
    corner = spicerun.Corner()
    note(f"loop filter bench at {corner.label()}")
    buffer = measure_vcm_buffer(corner)
    transient = measure_vcm_transient(corner)
    hold = measure_hold(corner)
    monitor = measure_vmon(corner)

    figure("vcm_v", buffer["vcm_v"])
    figure("vcm_error_mv", buffer["vcm_error_mv"])
    figure("vcm_shift_pct", buffer["shift_pct"])
    figure("vcm_shift_40ua_pct", buffer["shift_most_pct"])
    figure("vcm_rout_ohm", buffer["rout_ohm"])
    figure("vcm_step_mv", transient["step_mv"])
    figure("vcm_overshoot_pct", transient["overshoot_pct"])
    figure("vcm_settle_ns", transient["settle_ns"])
    figure("vcm_pulse_mv", transient["pulse_mv"])
    figure("vlo_v", buffer["vlo_v"])
    figure("vcm_tap_v", buffer["vcm_tap_v"])
    figure("vhi_v", buffer["vhi_v"])
    figure("hold_error_mv", hold["error_mv"])
    figure("hold_settle_us", hold["settle_us"])
    figure("free_drift_mv_per_us", hold["free_drift_mv_per_us"])
    figure("vmon_low_error_mv", monitor["low_error_mv"])
    figure("vmon_high_error_mv", monitor["high_error_mv"])
    figure("vmon_kickback_mv", monitor["kickback_mv"])
    figure("filter_power_uw", buffer["power_uw"])
    figure("vmon_power_uw", monitor["power_uw"])
    figure("power_uw", buffer["power_uw"] + monitor["power_uw"])
    parts = {"dc": buffer, "step": transient, "hold": hold, "vmon": monitor}
    note("ngspice cpu " + ", ".join(f"{name} {part['cpu_s']:.1f} s" for name, part in parts.items()))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasurementError) as failure:
        note(f"failed: {failure}".replace("=", " "))
        sys.exit(1)
