
import numpy as np
import pytest


from bench import lpf
from bench.measure import MeasurementError

VCM = 0.35
R = 1.5e3


def sweep(rout, curvature, most=40e-6, step=1e-6):
    current = np.arange(-most, most + step / 2, step)
    return current, VCM + rout * current + curvature * current ** 2


def exponential(time, start, amount, tau):
    return np.where(time > start, amount * np.exp(-(time - start) / tau), 0.0)


# trim sweep

def test_trim_figures_known_answer():
    current, vcm = sweep(4.0, 5e4)
    figures = lpf.trim_figures(current, vcm, 32e-6, 40e-6, R)

    # the rise at +32 uA is 128 uV plus 51.2 uV of curvature, the fall at -32 uA only 76.8 uV
    assert figures["shift_pct"] == pytest.approx(100 * 179.2e-6 / (32e-6 * R), rel=1e-9)
    assert figures["shift_most_pct"] == pytest.approx(100 * 240e-6 / (40e-6 * R), rel=1e-9)
    assert figures["rout_ohm"] == pytest.approx(4.0, rel=1e-9)
    assert current[figures["zero"]] == pytest.approx(0.0, abs=1e-12)


def test_trim_figures_take_the_worse_side_in_both_orders():
    rising = lpf.trim_figures(*sweep(4.0, 5e4), 32e-6, 40e-6, R)
    falling = lpf.trim_figures(*sweep(4.0, -5e4), 32e-6, 40e-6, R)
    assert rising["shift_pct"] == pytest.approx(falling["shift_pct"], rel=1e-9)
    assert rising["shift_pct"] > 1.3 * lpf.trim_figures(*sweep(4.0, 0.0), 32e-6, 40e-6, R)["shift_pct"]


def test_trim_figures_scale_with_resistance():
    current, vcm = sweep(8.0, 0.0)
    assert lpf.trim_figures(current, vcm, 32e-6, 40e-6, R)["rout_ohm"] == pytest.approx(8.0, rel=1e-9)
    assert lpf.trim_figures(current, vcm, 32e-6, 40e-6, R)["shift_pct"] == pytest.approx(
        2 * lpf.trim_figures(current, vcm, 32e-6, 40e-6, 2 * R)["shift_pct"], rel=1e-9)


def test_trim_figures_keep_the_sign_of_the_output_resistance():
    current, vcm = sweep(-4.0, 0.0)
    assert lpf.trim_figures(current, vcm, 32e-6, 40e-6, R)["rout_ohm"] == pytest.approx(-4.0, rel=1e-9)


@pytest.mark.parametrize("case", ["short at the top", "short at the bottom", "no zero", "nan", "reversed"])
def test_trim_figures_reject_a_bad_sweep(case):
    current, vcm = sweep(4.0, 0.0)
    if case == "short at the top":
        current, vcm = current[:-15], vcm[:-15]
    elif case == "short at the bottom":
        current, vcm = current[15:], vcm[15:]
    elif case == "no zero":
        current = current + 0.5e-6
    elif case == "nan":
        vcm = vcm.copy()
        vcm[10] = np.nan
    elif case == "reversed":
        current, vcm = current[::-1], vcm[::-1]
    with pytest.raises(MeasurementError):
        lpf.trim_figures(current, vcm, 32e-6, 40e-6, R)


# current step

STEP_ON, STEP_OFF, PULSES_ON, STOP = 20e-9, 120e-9, 220e-9, 260e-9


def step_record(amount=8e-3, tau=4e-9, pulse=12e-3):
    time = np.linspace(0, STOP, 26001)
    rise = np.where(time > STEP_ON, amount * (1 - np.exp(-(time - STEP_ON) / tau)), 0.0)
    fall = np.where(time > STEP_OFF, amount * (1 - np.exp(-(time - STEP_OFF) / tau)), 0.0)
    bump = np.where((time > PULSES_ON + 5e-9) & (time < PULSES_ON + 6e-9), pulse, 0.0)
    return time, VCM + rise - fall + bump


def test_step_figures_known_answer():
    figures = lpf.step_figures(*step_record(), STEP_ON, STEP_OFF, PULSES_ON, STOP)
    assert figures["step_mv"] == pytest.approx(8.0, rel=1e-6)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)

    # 5% of a first-order step is left after ln(20) time constants
    assert figures["settle_ns"] == pytest.approx(4 * np.log(20), abs=0.02)
    assert figures["pulse_mv"] == pytest.approx(12.0, rel=1e-6)


def test_step_figures_read_either_sign():
    up = lpf.step_figures(*step_record(8e-3), STEP_ON, STEP_OFF, PULSES_ON, STOP)
    time, vcm = step_record(8e-3)
    down = lpf.step_figures(time, 2 * VCM - vcm, STEP_ON, STEP_OFF, PULSES_ON, STOP)
    for name in up:
        assert down[name] == pytest.approx(up[name], rel=1e-6, abs=1e-9)


def test_step_figures_overshoot_on_the_recovery():

    # a 6 mV spike that swings 1.8 mV past its final level on the way back
    time = np.linspace(0, STOP, 26001)
    excursion = np.select([(time > STEP_ON) & (time < STEP_ON + 5e-9),
                           (time >= STEP_ON + 5e-9) & (time < STEP_ON + 10e-9)], [6e-3, -1.8e-3], 0.0)
    for sign in (1, -1):
        figures = lpf.step_figures(time, VCM + sign * excursion, STEP_ON, STEP_OFF, PULSES_ON, STOP)
        assert figures["step_mv"] == pytest.approx(6.0, rel=1e-6)
        assert figures["overshoot_pct"] == pytest.approx(30.0, rel=1e-6)
        assert figures["settle_ns"] == pytest.approx(10.0, abs=0.02)


def test_step_figures_reject_a_truncated_record():
    time, vcm = step_record()
    keep = time < 240e-9
    with pytest.raises(MeasurementError):
        lpf.step_figures(time[keep], vcm[keep], STEP_ON, STEP_OFF, PULSES_ON, STOP)


def test_step_figures_reject_a_flat_record():
    time, _ = step_record()
    with pytest.raises(MeasurementError):
        lpf.step_figures(time, np.full_like(time, VCM), STEP_ON, STEP_OFF, PULSES_ON, STOP)


# hold

CHANGE = 7e-6
EDGE = 20e-9
TAU = 0.5e-6


def hold_time(stop=17.2e-6, step=2e-9):
    return np.arange(0, stop + step / 2, step)


def test_hold_settling_against_the_settled_tap():
    time = hold_time()

    # the tap is pulled halfway towards vint, so vint against the moving tap settles sooner
    tap = VCM + exponential(time, CHANGE, 0.06, TAU)
    vint = VCM + exponential(time, CHANGE, 0.12, TAU)
    result = lpf.hold_settling(time, vint, tap, CHANGE, 16e-6)
    assert result["settle"] == pytest.approx(TAU * np.log(120), abs=4e-9)
    assert result["error"] == pytest.approx(0.0, abs=1e-8)


def test_hold_settling_scales_with_the_time_constant():
    time = hold_time()
    tap = np.full_like(time, VCM)
    fast = lpf.hold_settling(time, VCM + exponential(time, CHANGE, 0.12, TAU), tap, CHANGE, 16e-6)
    slow = lpf.hold_settling(time, VCM + exponential(time, CHANGE, 0.12, 2 * TAU), tap, CHANGE, 16e-6)
    assert slow["settle"] == pytest.approx(2 * fast["settle"], abs=8e-9)


def test_hold_settling_reads_the_error_at_the_end():
    time = hold_time()
    tap = np.full_like(time, VCM)
    result = lpf.hold_settling(time, tap + 0.4e-3, tap, CHANGE, 16e-6)
    assert result["error"] == pytest.approx(0.4e-3, rel=1e-9)
    assert result["settle"] == 0.0


def test_hold_settling_rejects_a_segment_that_never_settles():
    time = hold_time()
    tap = np.full_like(time, VCM)
    with pytest.raises(MeasurementError):
        lpf.hold_settling(time, VCM + exponential(time, CHANGE, 0.12, 5e-6), tap, CHANGE, 16e-6)


def test_hold_shift_known_answer():
    time = hold_time()
    vcm = VCM + exponential(time, CHANGE + EDGE, 0.1, 0.53e-6)
    expected = 0.1 * np.exp(-(3e-6 - EDGE) / 0.53e-6)
    assert lpf.hold_shift(time, vcm, CHANGE) == pytest.approx(expected, rel=1e-3)
    assert lpf.hold_shift(time, 2 * VCM - vcm, CHANGE) == pytest.approx(expected, rel=1e-3)


def test_hold_shift_ignores_the_wait_and_catches_a_late_move():
    time = hold_time()
    early = VCM + np.where((time > CHANGE + EDGE) & (time < CHANGE + 2.9e-6), 0.05, 0.0)
    assert lpf.hold_shift(time, early, CHANGE) == pytest.approx(0.0, abs=1e-12)
    late = VCM + np.where((time > CHANGE + 8e-6) & (time < CHANGE + 8.1e-6), 2e-3, 0.0)
    assert lpf.hold_shift(time, late, CHANGE) == pytest.approx(2e-3, rel=1e-9)


def test_hold_shift_reads_against_the_level_before_the_change():
    time = hold_time()
    vcm = VCM + np.where(time > CHANGE + EDGE, 0.5e-3, 0.0) + np.where(time < 5e-6, 2e-3, 0.0)
    assert lpf.hold_shift(time, vcm, CHANGE) == pytest.approx(0.5e-3, rel=1e-9)


def test_hold_shift_rejects_a_record_that_ends_inside_the_count():
    time = hold_time(stop=14e-6)
    with pytest.raises(MeasurementError):
        lpf.hold_shift(time, np.full_like(time, VCM), CHANGE)


def hold_case(tau_hi, tau_cm):
    time = hold_time()
    flat = np.full_like(time, VCM)
    vint = VCM - 0.12 + np.where(time > 1e-6, 0.24, 0.0) - exponential(time, 1e-6, 0.24, tau_hi)
    vint = np.where(time > CHANGE, VCM + exponential(time, CHANGE, 0.12, tau_cm), vint)
    free = time > 15.2e-6
    vint = np.where(free, VCM + 1e-3 * (time - 15.2e-6) / 1e-6, vint)
    taps = {"start": (flat - 0.12, 0.0, 1e-6), "hi": (flat + 0.12, 1e-6, CHANGE), "cm": (flat, CHANGE, 15.2e-6)}
    return lpf.hold_figures(time, vint, flat, taps, CHANGE, 15.4e-6, 17.2e-6)


def test_hold_figures_take_the_slower_change_in_both_orders():
    first = hold_case(0.6e-6, 0.3e-6)
    second = hold_case(0.3e-6, 0.6e-6)
    assert first["settle_us"] == pytest.approx(0.6 * np.log(240), abs=0.01)
    assert second["settle_us"] == pytest.approx(0.6 * np.log(120), abs=0.01)
    assert first["free_drift_mv_per_us"] == pytest.approx(1.0, rel=1e-6)
    assert first["vcm_shift_mv"] == pytest.approx(0.0, abs=1e-12)
    assert first["vcm_peak_mv"] == pytest.approx(0.0, abs=1e-12)


def test_hold_figures_read_vcm_after_the_wait_and_from_the_change():
    time = hold_time()
    flat = np.full_like(time, VCM)
    taps = {"start": (flat - 0.12, 0.0, 1e-6), "hi": (flat + 0.12, 1e-6, CHANGE), "cm": (flat, CHANGE, 15.2e-6)}
    vint = np.select([time < 1.001e-6, time < CHANGE + 1e-9], [flat - 0.12, flat + 0.12], flat)
    for sign in (1, -1):
        vcm = VCM + sign * exponential(time, CHANGE + EDGE, 0.05, 0.4e-6)
        figures = lpf.hold_figures(time, vint, vcm, taps, CHANGE, 15.4e-6, 17.2e-6)
        assert figures["vcm_peak_mv"] == pytest.approx(50.0, rel=1e-3)
        assert figures["vcm_shift_mv"] == pytest.approx(50.0 * np.exp(-(3e-6 - EDGE) / 0.4e-6), rel=1e-3)


def test_hold_figures_take_the_larger_error_in_both_orders():
    time = hold_time()
    flat = np.full_like(time, VCM)
    taps = {"start": (flat - 0.12, 0.0, 1e-6), "hi": (flat + 0.12, 1e-6, CHANGE), "cm": (flat, CHANGE, 15.2e-6)}
    for offset_hi, offset_cm in ((0.3e-3, -0.1e-3), (0.1e-3, -0.3e-3)):
        vint = np.select([time < 1.001e-6, time < CHANGE + 1e-9, time < 15.201e-6],
                         [flat - 0.12, flat + 0.12 + offset_hi, flat + offset_cm], flat)
        figures = lpf.hold_figures(time, vint, flat, taps, CHANGE, 15.4e-6, 17.2e-6)
        assert figures["error_mv"] == pytest.approx(0.3, rel=1e-6)


def test_hold_figures_need_a_hold_change():
    time = hold_time()
    flat = np.full_like(time, VCM)
    with pytest.raises(MeasurementError):
        lpf.hold_figures(time, flat, flat, {"start": (flat, 0.0, 1e-6)}, CHANGE, 15.4e-6, 17.2e-6)


def test_hold_settling_rejects_a_truncated_record():
    time = hold_time(stop=12e-6)
    tap = np.full_like(time, VCM)
    with pytest.raises(MeasurementError):
        lpf.hold_settling(time, VCM + exponential(time, CHANGE, 0.12, TAU), tap, CHANGE, 16e-6)


# drift and means

def test_drift_known_answer_in_both_signs():
    time = hold_time()
    rising = VCM + 0.4 * time + np.where(time < 15e-6, 0.05, 0.0)
    assert lpf.drift(time, rising, 15.4e-6, 17.2e-6) == pytest.approx(0.4, rel=1e-9)
    assert lpf.drift(time, 2 * VCM - rising, 15.4e-6, 17.2e-6) == pytest.approx(-0.4, rel=1e-9)


def test_drift_rejects_a_window_past_the_record():
    time = hold_time(stop=17e-6)
    with pytest.raises(MeasurementError):
        lpf.drift(time, np.full_like(time, VCM), 15.4e-6, 17.2e-6)


def test_mean_over_weights_by_time():

    # uneven samples of a ramp: the mean over 2 s to 6 s is the ramp's value at 4 s
    time = np.array([0.0, 1.0, 1.5, 5.0, 9.0, 10.0])
    assert lpf.mean_over(time, 3 * time, 2.0, 6.0) == pytest.approx(12.0, rel=1e-12)
    step = np.where(time >= 5.0, 1.0, 0.0)
    assert lpf.mean_over(time, step, 5.0, 9.0) == pytest.approx(1.0, rel=1e-12)


# vint monitor

def test_trip_level_known_answer_in_both_senses():
    inputs = np.linspace(0.228, 0.232, 33)
    low = inputs < 0.2303
    level, first = lpf.trip_level(inputs, low)
    assert level == pytest.approx(0.5 * (inputs[18] + inputs[19]), rel=1e-12)
    assert first
    level, first = lpf.trip_level(inputs, ~low)
    assert level == pytest.approx(0.5 * (inputs[18] + inputs[19]), rel=1e-12)
    assert not first


@pytest.mark.parametrize("case", ["never", "twice", "uneven", "nan"])
def test_trip_level_rejects_a_bad_flag(case):
    inputs = np.linspace(0.228, 0.232, 33)
    states = inputs > 0.23
    if case == "never":
        states = np.zeros_like(states)
    elif case == "twice":
        states = states.copy()
        states[25] = False
    elif case == "uneven":
        states = states[:-3]
    elif case == "nan":
        inputs = inputs.copy()
        inputs[3] = np.nan
    with pytest.raises(MeasurementError):
        lpf.trip_level(inputs, states)


# records

GARBLED = {
    "nan": (np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, np.nan, 0.7, 0.0])),
    "unequal lengths": (np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 0.7, 0.0])),
    "time backwards": (np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.0, 0.7, 0.0, 0.7])),
    "one sample": (np.array([0.0]), np.array([0.7])),
    "text": (np.array(["0", "1", "x"]), np.array([0.0, 0.7, 0.0])),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_record_raises(case):
    time, values = GARBLED[case]
    with pytest.raises(MeasurementError):
        lpf.record(time, values)
    with pytest.raises(MeasurementError):
        lpf.drift(time, values, 0.5, 2.5)


def test_window_must_lie_inside_the_record():
    time = np.linspace(0, 1, 11)
    span, values = lpf.window(time, 2 * time, 0.25, 0.75)
    assert span[0] == 0.25 and span[-1] == 0.75
    assert values[0] == pytest.approx(0.5) and values[-1] == pytest.approx(1.5)
    for start, stop in ((-0.1, 0.5), (0.5, 1.1), (0.6, 0.4)):
        with pytest.raises(MeasurementError):
            lpf.window(time, time, start, stop)


# monitor trip

T_REF = 2.5e-9
RAMP_START, RAMP_STOP = 10e-9, 90e-9


def monitor_record(trip, sense_low=True, ripple=0.2e-3, stop=95e-9):
    """A 400 MHz clock, a slow ramp across trip and a flag that takes 100 ps to follow the input read at
    each rising edge."""
    time = np.arange(0, stop, 2e-12)
    clock = np.where((time % T_REF) < T_REF / 2, 0.7, 0.0)
    inputs = 0.228 + 4e-3 * np.clip((time - RAMP_START) / (RAMP_STOP - RAMP_START), 0, 1)
    read = np.floor((time - 100e-12) / T_REF) * T_REF
    below = np.interp(read, time, inputs) < trip
    flag = np.where(below == sense_low, 0.7, 0.0)
    tap = 0.23 + 0.5 * ripple * np.sin(2 * np.pi * time / T_REF)
    return time, clock, inputs, flag, tap


def read_monitor(*values):
    return lpf.monitor_trip(*values, 0.7, RAMP_START, RAMP_STOP)


def test_monitor_trip_known_answer():
    time, clock, inputs, flag, tap = monitor_record(0.2312)
    result = read_monitor(time, clock, inputs, flag, tap)

    # the input rises 125 uV a clock, so the trip is read to within half of that
    assert result["error"] == pytest.approx(1.2e-3, abs=70e-6)
    assert result["ripple"] == pytest.approx(0.2e-3, rel=0.01)
    assert result["first"]


def test_monitor_trip_reads_offsets_of_either_sign():
    above = read_monitor(*monitor_record(0.2312))["error"]
    below = read_monitor(*monitor_record(0.2288))["error"]
    assert above == pytest.approx(1.2e-3, abs=70e-6)
    assert below == pytest.approx(-1.2e-3, abs=70e-6)


def test_monitor_trip_reports_the_sense_and_scales_the_ripple():
    result = read_monitor(*monitor_record(0.2312, sense_low=False, ripple=0.4e-3))
    assert not result["first"]
    assert result["ripple"] == pytest.approx(0.4e-3, rel=0.01)


def test_monitor_trip_a_flag_one_clock_late_reads_one_step_high():
    time, clock, inputs, flag, tap = monitor_record(0.2312)
    late = np.interp(time - T_REF, time, flag)
    assert read_monitor(time, clock, inputs, late, tap)["error"] == pytest.approx(
        read_monitor(time, clock, inputs, flag, tap)["error"] + 125e-6, abs=5e-6)


@pytest.mark.parametrize("case", ["truncated", "no clock", "flag never trips", "garbled"])
def test_monitor_trip_rejects_a_bad_record(case):
    time, clock, inputs, flag, tap = monitor_record(0.2312)
    if case == "truncated":
        keep = time < 88e-9
        time, clock, inputs, flag, tap = time[keep], clock[keep], inputs[keep], flag[keep], tap[keep]
    elif case == "no clock":
        clock = np.zeros_like(clock)
    elif case == "flag never trips":
        flag = np.full_like(flag, 0.7)
    elif case == "garbled":
        tap = tap.copy()
        tap[100] = np.nan
    with pytest.raises(MeasurementError):
        read_monitor(time, clock, inputs, flag, tap)



# monitor flag timing

FLAG_START, FLAG_LEAVE, FLAG_BACK, FLAG_STOP = 10e-9, 12e-9, 72e-9, 132e-9


def flag_record(below=True, rise_delay=100e-12, fall_delay=100e-12, stop=FLAG_STOP):
    """A 400 MHz clock, vint stepped through 10 ns from 0.35 V to 150 mV beyond a tap and back, and a
    flag that answers the input read at each rising edge after a delay of its own for each edge."""
    time = np.arange(0, stop, 2e-12)
    clock = np.where((time % T_REF) < T_REF / 2, 0.7, 0.0)
    tap = np.full_like(time, 0.23 if below else 0.47)
    target = tap[0] - 0.15 if below else tap[0] + 0.15
    inputs = np.where(time < FLAG_LEAVE, 0.35, target + (0.35 - target) * np.exp(-(time - FLAG_LEAVE) / 10e-9))
    turn = target + (0.35 - target) * np.exp(-(FLAG_BACK - FLAG_LEAVE) / 10e-9)
    inputs = np.where(time < FLAG_BACK, inputs, 0.35 + (turn - 0.35) * np.exp(-(time - FLAG_BACK) / 10e-9))

    def answer(delay):
        read = np.floor((time - delay) / T_REF) * T_REF
        beyond = np.interp(read, time, inputs) < tap[0] if below else np.interp(read, time, inputs) > tap[0]
        return np.where(beyond, 0.7, 0.0)

    # the rise's delay holds until the input returns, the fall's after it
    flag = np.where(time < FLAG_BACK, answer(rise_delay), answer(fall_delay))
    return time, clock, inputs, flag, tap


def read_flags(time, clock, inputs, flag, tap, below=True):
    return lpf.flag_timing(time, clock, inputs, flag, tap, 0.7, FLAG_START, below)


def test_flag_timing_known_answer():
    result = read_flags(*flag_record())

    # vint crosses 0.23 V at 17.878 ns, read at 20 ns, and again at 80.085 ns, read at 82.5 ns
    assert result["rise"]["cycles"] == 1
    assert result["fall"]["cycles"] == 1
    assert result["rise"]["lag"] == pytest.approx(2.222e-9, abs=5e-12)
    assert result["fall"]["lag"] == pytest.approx(2.515e-9, abs=5e-12)
    assert result["rise"]["decide"] == pytest.approx(100e-12, abs=5e-12)
    assert result["fall"]["decide"] == pytest.approx(100e-12, abs=5e-12)


def test_flag_timing_reads_the_high_side():
    result = read_flags(*flag_record(below=False), below=False)
    assert result["rise"]["cycles"] == 1
    assert result["fall"]["cycles"] == 1
    assert result["rise"]["lag"] == pytest.approx(2.222e-9, abs=5e-12)
    assert result["fall"]["lag"] == pytest.approx(2.515e-9, abs=5e-12)


def test_flag_timing_counts_a_flag_late_by_more_than_a_cycle_on_either_edge():
    late_rise = read_flags(*flag_record(rise_delay=T_REF + 100e-12))
    late_fall = read_flags(*flag_record(fall_delay=T_REF + 300e-12))
    assert (late_rise["rise"]["cycles"], late_rise["fall"]["cycles"]) == (2, 1)
    assert (late_fall["rise"]["cycles"], late_fall["fall"]["cycles"]) == (1, 2)
    assert late_rise["rise"]["lag"] == pytest.approx(2.222e-9 + T_REF, abs=5e-12)
    assert late_fall["fall"]["decide"] == pytest.approx(300e-12, abs=5e-12)


def test_flag_timing_reads_a_slow_decision_within_the_cycle():
    result = read_flags(*flag_record(rise_delay=2.2e-9))
    assert result["rise"]["cycles"] == 1
    assert result["rise"]["decide"] == pytest.approx(2.2e-9, abs=5e-12)


@pytest.mark.parametrize("case", ["never falls", "never rises", "swapped edges", "wrong side", "truncated",
                                  "no clock", "transparent", "glitch", "garbled"])
def test_flag_timing_rejects_a_bad_record(case):
    time, clock, inputs, flag, tap = flag_record()
    below = True
    if case == "never falls":
        flag = np.where(time < FLAG_BACK, flag, 0.7)
    elif case == "never rises":
        flag = np.zeros_like(flag)
    elif case == "swapped edges":
        flag = 0.7 - flag
    elif case == "wrong side":
        below = False
    elif case == "truncated":
        keep = time < 84e-9
        time, clock, inputs, flag, tap = time[keep], clock[keep], inputs[keep], flag[keep], tap[keep]
    elif case == "no clock":
        clock = np.zeros_like(clock)
    elif case == "transparent":
        flag = np.where(inputs < tap, 0.7, 0.0)
    elif case == "glitch":
        flag = np.where((time > 40e-9) & (time < 40.2e-9), 0.0, flag)
    elif case == "garbled":
        inputs = inputs.copy()
        inputs[100] = np.nan
    with pytest.raises(MeasurementError):
        read_flags(time, clock, inputs, flag, tap, below)


# noise

NOISE_LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Warning: Noise measurement at a single frequency 1e+06 only!
athryn_noise vcm 1E+06 4.96946E-09
No. of Data Rows : 1
athryn_noise vprop 1E+06 6.2E-09
athryn_run_complete
"""


def test_resistor_noise_known_answer():

    # 4kTR of 1.5 kOhm at 25 C and of 1.8 kOhm at 125 C
    assert lpf.resistor_noise(1.5e3, 25) == pytest.approx(2.46984e-17, rel=1e-5, abs=0)
    assert lpf.resistor_noise(1.8e3, 125) == pytest.approx(3.95788e-17, rel=1e-5, abs=0)


def test_noise_ratio_scales_with_density_resistance_and_temperature():
    assert lpf.noise_ratio(2.46984e-17, 1.5e3, 25) == pytest.approx(1.0, rel=1e-5)
    assert lpf.noise_ratio(4.93968e-17, 1.5e3, 25) == pytest.approx(2.0, rel=1e-5)
    assert lpf.noise_ratio(2.46984e-17, 3e3, 25) == pytest.approx(0.5, rel=1e-5)
    assert lpf.noise_ratio(2.46984e-17, 1.5e3, -40) == pytest.approx(298.15 / 233.15, rel=1e-5)


@pytest.mark.parametrize("resistance, temp_c", [(0.0, 25), (-1.5e3, 25), (1.5e3, -300)])
def test_resistor_noise_rejects_a_bad_resistor(resistance, temp_c):
    with pytest.raises(MeasurementError):
        lpf.resistor_noise(resistance, temp_c)


def test_noise_densities_known_answer_in_both_orders():
    densities = lpf.noise_densities(NOISE_LOG, ["vcm", "vprop"])
    assert densities["vcm"] == pytest.approx(2.46955e-17, rel=1e-5, abs=0)
    assert densities["vprop"] == pytest.approx(3.844e-17, rel=1e-9, abs=0)
    lines = NOISE_LOG.splitlines()
    swapped = "\n".join([lines[0], lines[1], lines[4], lines[3], lines[2], lines[5]])
    assert lpf.noise_densities(swapped, ["vcm", "vprop"]) == densities


@pytest.mark.parametrize("case", ["missing", "empty", "not numeric", "short", "long", "other frequency", "zero",
                                  "negative", "nan", "twice", "unknown name"])
def test_noise_densities_reject_a_bad_log(case):
    text = {
        "missing": NOISE_LOG.replace("athryn_noise vprop 1E+06 6.2E-09\n", ""),
        "empty": "",
        "not numeric": NOISE_LOG.replace("6.2E-09", "6.2E-O9"),
        "short": NOISE_LOG.replace("vprop 1E+06 6.2E-09", "vprop 6.2E-09"),
        "long": NOISE_LOG.replace("6.2E-09", "6.2E-09 7.1E-09"),
        "other frequency": NOISE_LOG.replace("vprop 1E+06", "vprop 1E+07"),
        "zero": NOISE_LOG.replace("6.2E-09", "0"),
        "negative": NOISE_LOG.replace("6.2E-09", "-6.2E-09"),
        "nan": NOISE_LOG.replace("6.2E-09", "nan"),
        "twice": NOISE_LOG + "athryn_noise vcm 1E+06 4.9E-09\n",
        "unknown name": NOISE_LOG.replace("vprop 1E+06", "vint 1E+06"),
    }[case]
    with pytest.raises(MeasurementError):
        lpf.noise_densities(text, ["vcm", "vprop"])


# power-up settling

RAMP = 1e-6


def power_up_record(amount, tau, stop=50e-6):
    time = np.arange(0, stop + 1e-9, 10e-9)
    return time, VCM + np.where(time < RAMP, -VCM, amount * np.exp(-(time - RAMP) / tau))


def test_settle_time_known_answer_in_both_signs():
    for sign in (1, -1):
        time, vcm = power_up_record(sign * 20e-3, 4e-6)
        assert lpf.settle_time(time, vcm, VCM, RAMP) == pytest.approx(4e-6 * np.log(20), abs=20e-9)


def test_settle_time_scales_with_the_time_constant():
    fast = lpf.settle_time(*power_up_record(20e-3, 2e-6), VCM, RAMP)
    slow = lpf.settle_time(*power_up_record(20e-3, 4e-6), VCM, RAMP)
    assert slow == pytest.approx(2 * fast, abs=40e-9)


def test_settle_time_takes_the_last_exit():
    time, vcm = power_up_record(0.5e-3, 4e-6)
    vcm = vcm + np.where((time > 12e-6) & (time < 12.5e-6), 2e-3, 0.0)
    assert lpf.settle_time(time, vcm, VCM, RAMP) == pytest.approx(11.5e-6, abs=20e-9)


def test_settle_time_is_zero_when_settled_at_the_ramp_end():
    time, vcm = power_up_record(0.5e-3, 4e-6)
    assert lpf.settle_time(time, vcm, VCM, RAMP) == 0.0


def test_settle_time_reads_against_the_given_final_value():
    time, vcm = power_up_record(0.0, 4e-6)
    with pytest.raises(MeasurementError):
        lpf.settle_time(time, vcm, VCM + 2e-3, RAMP)


@pytest.mark.parametrize("case", ["slow", "short", "nan"])
def test_settle_time_rejects_a_record_that_ends_before_it_holds(case):
    time, vcm = power_up_record(20e-3, 4e-6)
    if case == "slow":
        time, vcm = power_up_record(20e-3, 14e-6)
    elif case == "short":
        keep = time < 18e-6
        time, vcm = time[keep], vcm[keep]
    elif case == "nan":
        vcm = vcm.copy()
        vcm[-5] = np.nan
    with pytest.raises(MeasurementError):
        lpf.settle_time(time, vcm, VCM, RAMP)
