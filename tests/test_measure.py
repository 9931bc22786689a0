import math

import numpy as np
import pytest


from bench import measure, spicerun
from bench.measure import MeasurementError
from bench.spicerun import SimulationError, read_wrdata

VDD = 0.7
F_OUT = 6.4e9
F_REF = 400e6


def uneven_time(stop, points_per_second, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(stop * points_per_second) + 10) / points_per_second
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def square(time, frequency, duty=0.5, delay=0.0, edge=0.1):
    """Trapezoid wave crossing vdd/2 rising at delay + n/frequency and falling duty later."""
    low = (1 - duty) / 2
    phase = np.mod((time - delay) * frequency + low, 1) - low
    shape = np.minimum(phase / edge + 0.5, (duty - phase) / edge + 0.5)
    return VDD * np.clip(shape, 0, 1)


def sine(time, frequency):
    return VDD / 2 + VDD / 2 * np.sin(2 * np.pi * frequency * time)


# crossings

def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    voltage = np.array([0.0, 0.2, 0.6, 0.7])
    assert measure.crossings(time, voltage, 0.35) == pytest.approx([1.375e-9], rel=1e-12)
    assert measure.crossings(time, voltage[::-1], 0.35, "fall") == pytest.approx([1.625e-9], rel=1e-12)
    assert len(measure.crossings(time, voltage, 0.35, "fall")) == 0


def test_crossings_tell_rise_from_fall():
    time = uneven_time(2e-9, 200 * F_OUT)
    voltage = square(time, F_OUT, duty=0.3, delay=20e-12)
    period = 1 / F_OUT
    rises = measure.crossings(time, voltage, VDD / 2, "rise")
    falls = measure.crossings(time, voltage, VDD / 2, "fall")
    assert np.allclose(rises, 20e-12 + period * np.arange(len(rises)), rtol=0, atol=1e-16)
    assert np.allclose(falls, 20e-12 + 0.3 * period + period * np.arange(len(falls)), rtol=0, atol=1e-16)


GARBLED = {
    "nan": (np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, np.nan, 0.7, 0.0])),
    "infinite": (np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, np.inf, 0.7, 0.0])),
    "unequal lengths": (np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 0.7, 0.0])),
    "time backwards": (np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.0, 0.7, 0.0, 0.7])),
    "time repeated": (np.array([0.0, 1.0, 1.0, 3.0]), np.array([0.0, 0.7, 0.0, 0.7])),
    "one sample": (np.array([0.0]), np.array([0.7])),
    "two-dimensional": (np.zeros((2, 2)), np.zeros((2, 2))),
    "text": (np.array(["0", "1", "x"]), np.array([0.0, 0.7, 0.0])),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_raises(case):
    time, voltage = GARBLED[case]
    with pytest.raises(MeasurementError):
        measure.crossings(time, voltage, 0.35)
    with pytest.raises(MeasurementError):
        measure.frequency(time, voltage, 0.35, minimum_cycles=1)
    with pytest.raises(MeasurementError):
        measure.duty(time, voltage, 0.35, minimum_cycles=1)
    with pytest.raises(MeasurementError):
        measure.reference_spur_dbc(time, voltage, 1.0, 1.0, periods=1)
    with pytest.raises(MeasurementError):
        measure.supply_power(time, -voltage, VDD)


def test_unknown_edge_raises():
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 0.7, 0.0], 0.35, "both")


# frequency counter

def test_frequency_of_sine():
    time = uneven_time(5e-9, 50 * F_OUT)
    assert measure.frequency(time, sine(time, F_OUT), VDD / 2, minimum_cycles=30) == pytest.approx(F_OUT, rel=1e-5)


def test_frequency_of_square():
    time = uneven_time(5e-9, 200 * F_OUT)
    voltage = square(time, F_OUT, duty=0.3, delay=37e-12)
    assert measure.frequency(time, voltage, VDD / 2, tolerance=1e-6) == pytest.approx(F_OUT, rel=1e-9)


def startup_then_steady(time, switch=2e-9, start=5e9):
    phase = np.where(time < switch, start * time, start * switch + F_OUT * (time - switch))
    return VDD / 2 + VDD / 2 * np.sin(2 * np.pi * phase)


def test_frequency_skips_startup():
    time = uneven_time(6e-9, 50 * F_OUT)
    voltage = startup_then_steady(time)

    # 5 GHz for 2 ns gives 10 start-up cycles, so the eleventh rising edge starts the steady wave
    assert measure.frequency(time, voltage, VDD / 2, skip=10, tolerance=1e-4) == pytest.approx(F_OUT, rel=1e-5)
    assert measure.frequency(time, voltage, VDD / 2) < 0.99 * F_OUT
    with pytest.raises(MeasurementError):
        measure.frequency(time, voltage, VDD / 2, tolerance=0.01)


def test_frequency_of_truncated_wave_raises():
    time = uneven_time(5e-9, 50 * F_OUT)
    voltage = sine(time, F_OUT)
    assert measure.frequency(time, voltage, VDD / 2, minimum_cycles=30) == pytest.approx(F_OUT, rel=1e-5)
    cut = len(time) * 2 // 5
    with pytest.raises(MeasurementError):
        measure.frequency(time[:cut], voltage[:cut], VDD / 2, minimum_cycles=30)
    with pytest.raises(MeasurementError):
        measure.duty(time[:cut], voltage[:cut], VDD / 2, minimum_cycles=30)


def test_frequency_of_stopped_wave_raises():
    time = uneven_time(5e-9, 50 * F_OUT)
    voltage = np.where(time < 2.5e-9, sine(time, F_OUT), 0.0)
    with pytest.raises(MeasurementError):
        measure.frequency(time, voltage, VDD / 2, minimum_cycles=8)
    with pytest.raises(MeasurementError):
        measure.duty(time, voltage, VDD / 2, minimum_cycles=8)


def test_frequency_of_flat_wave_raises():
    time = uneven_time(5e-9, 50 * F_OUT)
    with pytest.raises(MeasurementError):
        measure.frequency(time, np.full(len(time), VDD), VDD / 2, minimum_cycles=1)


def test_cycles_between_counts_divider_cycles():
    time = uneven_time(30e-9, 50 * F_OUT)
    voltage = sine(time, F_OUT)
    start = 1e-9
    assert measure.cycles_between(time, voltage, VDD / 2, start, start + 10 / F_REF) == pytest.approx(160, abs=1e-3)
    rise = 32 / F_OUT
    assert measure.cycles_between(time, voltage, VDD / 2, rise + 0.25 / F_OUT, rise + 2.75 / F_OUT) == pytest.approx(
        2.5, abs=1e-4)


def test_cycles_between_outside_edges_raises():
    time = uneven_time(5e-9, 50 * F_OUT)
    voltage = sine(time, F_OUT)
    with pytest.raises(MeasurementError):
        measure.cycles_between(time, voltage, VDD / 2, 1e-9, 6e-9)
    with pytest.raises(MeasurementError):
        measure.cycles_between(time, voltage, VDD / 2, 3e-9, 2e-9)


# duty-cycle reader

@pytest.mark.parametrize("delay", [20e-12, 130e-12])
def test_duty_reads_high_time(delay):
    time = uneven_time(5e-9, 200 * F_OUT)
    voltage = square(time, F_OUT, duty=0.3, delay=delay)

    # at a delay of 130 ps the record starts high, so its first edge falls
    assert (voltage[0] > VDD / 2) == (delay > 0.7 / F_OUT)
    assert measure.duty(time, voltage, VDD / 2) == pytest.approx(30.0, abs=1e-6)


def test_duty_after_startup():
    time = uneven_time(5e-9, 200 * F_OUT)
    voltage = np.where(time < 1e-9, square(time, F_OUT, duty=0.6), square(time, F_OUT, duty=0.45))
    assert measure.duty(time, voltage, VDD / 2, skip=7) == pytest.approx(45.0, abs=1e-6)


@pytest.mark.parametrize("duties, expected", [
    ([53.0, 46.0], (46.0, 1)),
    ([46.0, 53.0], (46.0, 0)),
    ([46.5, 54.0], (54.0, 1)),
    ([54.0, 46.5], (54.0, 0)),
    ([50.2, 48.9, 51.0, 49.5], (48.9, 1)),
])
def test_worst_duty_is_farthest_from_half(duties, expected):
    assert measure.worst_duty(duties) == expected


@pytest.mark.parametrize("duties, expected", [
    ([52.7, 49.1, 51.9, 48.2], (52.7, 0)),
    ([48.2, 51.9, 49.1, 52.7], (52.7, 3)),
    ([50.4, 47.6, 52.1, 49.8], (47.6, 1)),
])
def test_worst_duty_of_seeds(duties, expected):
    # the worst seed above half first, then last, and a worst seed below half
    assert measure.worst_duty(duties) == expected


@pytest.mark.parametrize("duties", [[], [50.0, np.nan]])
def test_worst_duty_of_bad_list_raises(duties):
    with pytest.raises(MeasurementError):
        measure.worst_duty(duties)


# phase error

@pytest.mark.parametrize("delay", [30e-12, -45e-12])
def test_phase_error_sign_and_size(delay):
    time = uneven_time(20e-9, 1000 * F_REF)
    reference = square(time, F_REF, edge=0.04)
    feedback = square(time, F_REF, delay=delay, edge=0.04)
    errors = measure.phase_errors(time, reference, feedback, VDD / 2)
    assert len(errors) >= 6
    assert np.allclose(errors, delay, rtol=0, atol=1e-15)


def test_phase_error_settles():
    time = uneven_time(20e-9, 1000 * F_REF)
    reference = square(time, F_REF, edge=0.04)

    # switch while both feedback waves are low, so no edge is made or lost
    switch = 4 / F_REF + 1.8e-9
    feedback = np.where(time < switch, square(time, F_REF, delay=60e-12, edge=0.04),
                        square(time, F_REF, delay=-10e-12, edge=0.04))
    errors = measure.phase_errors(time, reference, feedback, VDD / 2)
    assert np.allclose(errors[:4], 60e-12, rtol=0, atol=1e-15)
    assert np.allclose(errors[4:], -10e-12, rtol=0, atol=1e-15)
    assert np.array_equal(measure.phase_errors(time, reference, feedback, VDD / 2, skip=2), errors[2:])
    assert measure.settled_phase_error(errors, 3) == pytest.approx(10e-12, rel=1e-6)
    assert measure.settled_phase_error(errors, len(errors)) == pytest.approx(60e-12, rel=1e-6)


@pytest.mark.parametrize("errors", [[3e-12, -7e-12], [-7e-12, 3e-12], [7e-12, -3e-12], [-3e-12, 7e-12]])
def test_settled_phase_error_takes_magnitude(errors):
    assert measure.settled_phase_error([90e-12] + errors, 2) == pytest.approx(7e-12, rel=1e-12)


def test_settled_phase_error_too_few_cycles_raises():
    with pytest.raises(MeasurementError):
        measure.settled_phase_error([1e-12, 2e-12], 3)


def test_phase_error_without_feedback_raises():
    time = uneven_time(20e-9, 1000 * F_REF)
    with pytest.raises(MeasurementError):
        measure.phase_errors(time, square(time, F_REF), np.zeros(len(time)), VDD / 2)


# reference spur

def ripple(time, first, second, drift=0.0):
    return (VDD / 2 + drift * time + first * np.sin(2 * np.pi * F_REF * time + 0.3)
            + second * np.sin(2 * np.pi * 2 * F_REF * time + 1.1) + 1e-5 * np.sin(2 * np.pi * 3 * F_REF * time))


def spur_time(periods):
    return 0.37e-9 + uneven_time(periods / F_REF, 500 * F_REF)


def test_spur_second_harmonic_worst():
    time = spur_time(24)

    # 2 GHz/V x 1 mV / (2 x 400 MHz) is 2.5e-3, -52.04 dBc; 2 GHz/V x 4 mV / (2 x 800 MHz) is 5e-3, -46.02 dBc
    assert measure.reference_spur_dbc(time, ripple(time, 1e-3, 4e-3), F_REF, 2e9) == pytest.approx(
        (-46.0206, 2), abs=0.01)
    assert measure.reference_spur_dbc(time, ripple(time, 1e-3, 4e-3), F_REF, 2e9, harmonics=1) == pytest.approx(
        (-52.0412, 1), abs=0.01)


def test_spur_first_harmonic_worst():
    time = spur_time(24)

    # 2 GHz/V x 4 mV / (2 x 400 MHz) is 1e-2, -40 dBc; 2 GHz/V x 1 mV / (2 x 800 MHz) is 1.25e-3, -58.06 dBc
    assert measure.reference_spur_dbc(time, ripple(time, 4e-3, 1e-3), F_REF, 2e9) == pytest.approx(
        (-40.0, 1), abs=0.01)


def test_spur_ignores_drift():
    time = spur_time(24)
    control = ripple(time, 1e-3, 4e-3, drift=0.5e6)
    assert control[-1] - control[0] > 0.02
    assert measure.reference_spur_dbc(time, control, F_REF, 2e9) == pytest.approx((-46.0206, 2), abs=0.01)


def test_spur_of_short_record_raises():
    time = spur_time(10)
    with pytest.raises(MeasurementError):
        measure.reference_spur_dbc(time, ripple(time, 1e-3, 4e-3), F_REF, 2e9, periods=16)


def test_spur_of_flat_control_raises():
    time = spur_time(24)
    with pytest.raises(MeasurementError):
        measure.reference_spur_dbc(time, np.full(len(time), VDD / 2), F_REF, 2e9)


# supply power

def test_supply_power_over_window():
    time = uneven_time(10e-9, 200 * F_REF)
    branch = -(1e-3 + 0.4e-3 * np.sin(2 * np.pi * F_REF * time) + 2e-4 * (time > 8e-9))

    # 1.0 to 6.0 ns is two whole periods of the ripple, so the mean is 1 mA
    assert measure.supply_power(time, branch, VDD, 1.0e-9, 6.0e-9) == pytest.approx(0.7e-3, rel=1e-4)
    assert measure.supply_power(time, branch, VDD) > 0.7e-3


def test_supply_power_wrong_sign_raises():
    time = uneven_time(10e-9, 200 * F_REF)
    with pytest.raises(MeasurementError):
        measure.supply_power(time, np.full(len(time), 1e-3), VDD)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9)])
def test_supply_power_window_outside_record_raises(start, stop):
    time = uneven_time(10e-9, 200 * F_REF)
    with pytest.raises(MeasurementError):
        measure.supply_power(time, np.full(len(time), -1e-3), VDD, start, stop)


# wrdata reader

def wrdata_text(stop=1e-9, count=11):
    lines = [" time            v(in)           v(out)         "]
    for time in np.linspace(0, stop, count):
        lines.append(f" {time:.8e}  {VDD:.8e}  {0.25 * time / stop:.8e} ")
    return "\n".join(lines) + "\n"


def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "good.data"
    path.write_text(wrdata_text())
    columns = read_wrdata(path, tstop=1e-9)
    assert list(columns) == ["time", "v(in)", "v(out)"]
    assert columns["time"][-1] == pytest.approx(1e-9, rel=1e-12)
    assert columns["v(out)"][5] == pytest.approx(0.125, rel=1e-12)


def test_wrdata_ending_before_tstop_raises(tmp_path):
    path = tmp_path / "early.data"
    path.write_text(wrdata_text(stop=0.8e-9))
    with pytest.raises(SimulationError):
        read_wrdata(path, tstop=1e-9)


def test_wrdata_short_line_raises(tmp_path):
    lines = wrdata_text().splitlines()
    lines[4] = lines[4][:30]
    path = tmp_path / "short.data"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        read_wrdata(path, tstop=1e-9)


def test_wrdata_non_numeric_field_raises(tmp_path):
    path = tmp_path / "text.data"
    path.write_text(wrdata_text().replace("7.00000000e-01", "7.0000000oe-01", 1))
    with pytest.raises(SimulationError):
        read_wrdata(path)


def test_wrdata_nan_raises(tmp_path):
    path = tmp_path / "nan.data"
    path.write_text(wrdata_text().replace("7.00000000e-01", "nan", 1))
    with pytest.raises(SimulationError):
        read_wrdata(path)


def test_wrdata_missing_or_empty_raises(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.data")
    path = tmp_path / "header.data"
    path.write_text(wrdata_text().splitlines()[0] + "\n")
    with pytest.raises(SimulationError):
        read_wrdata(path)


def test_wrdata_last_line_cut_raises(tmp_path):
    # a cut at the exponent turns 2.5e-01 into 2.5, ten times the value, and leaves the time complete
    text = wrdata_text().rstrip()
    path = tmp_path / "cut.data"
    path.write_text(text[:text.rindex("e-01")])
    with pytest.raises(SimulationError):
        read_wrdata(path, tstop=1e-9)


def test_clean_rises_skip_a_glitch_that_stays_above_low():
    time = np.arange(0, 2e-9, 1e-12)
    wave = square(time, 2e9, delay=0.1e-9) * VDD
    plain = measure.crossings(time, wave, VDD / 2, "rise")
    glitch = (time > 0.70e-9) & (time < 0.72e-9)
    wave[glitch] = 0.3
    assert len(measure.crossings(time, wave, VDD / 2, "rise")) == len(plain) + 1
    clean = measure.clean_rises(time, wave, VDD / 2, 0.3 * VDD)
    assert np.allclose(clean, plain)


def test_clean_rises_low_above_level_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        measure.clean_rises(time, np.sin(1e10 * time), 0.35, 0.4)


def test_edges_per_period_counts_each_period():
    clock = 1e-10 * np.arange(60)
    divided = np.array([0.05, 1.65, 3.25, 4.95]) * 1e-9
    assert list(measure.edges_per_period(clock, divided)) == [16, 16, 17]


def test_edges_per_period_outside_clock_raises():
    clock = 1e-10 * np.arange(20)
    with pytest.raises(MeasurementError):
        measure.edges_per_period(clock, [0.05e-9, 1.65e-9, 3.25e-9])
    with pytest.raises(MeasurementError):
        measure.edges_per_period(clock, [0.05e-9])


@pytest.mark.parametrize("counts, expected", [([16, 16, 14, 17], 2), ([17, 14, 16, 16], 2), ([16, 16], 0)])
def test_count_error_takes_worst(counts, expected):
    assert measure.count_error(counts, 16) == expected


def test_count_error_without_periods_raises():
    with pytest.raises(MeasurementError):
        measure.count_error([], 16)


def test_run_options_repeats_with_next_line(monkeypatch):
    decks = []

    def fake_run(corner, name, body, **settings):
        decks.append(body)
        if len(decks) < 2:
            raise spicerun.SimulationError("no operating point")
        return {"ok": True}

    monkeypatch.setattr(spicerun, "run", fake_run)
    monkeypatch.setattr(spicerun, "note", lambda text: None)
    assert spicerun.run_options(None, "deck", "body", ("", ".option vntol=3e-5")) == {"ok": True}
    assert decks == ["body\n", "body\n.option vntol=3e-5"]


def test_run_options_raises_the_last_failure(monkeypatch):
    def fake_run(corner, name, body, **settings):
        raise spicerun.SimulationError(body)

    monkeypatch.setattr(spicerun, "run", fake_run)
    monkeypatch.setattr(spicerun, "note", lambda text: None)
    with pytest.raises(spicerun.SimulationError, match="gear"):
        spicerun.run_options(None, "deck", "body", ("", ".options method=gear"))
