import math

import numpy as np
import pytest

from bench import measure, spur
from bench.measure import MeasurementError

F_REF = 400e6
KVI = 3e9
KVP = 2e9
VCM = 0.35


def uneven_time(periods, seed=3):
    rng = np.random.default_rng(seed)
    points = 600 * periods
    steps = rng.uniform(0.5, 1.5, points + 10) / (600 * F_REF)
    time = 0.41e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= 0.41e-9 + periods / F_REF]


def tone(time, amplitude, degrees, k=1):
    return amplitude * np.cos(2 * np.pi * k * F_REF * time + np.radians(degrees))


def dbc(fm_hz, k=1):
    return 20 * math.log10(abs(fm_hz) / (2 * k * F_REF))


def row(rows, k=1):
    return next(entry for entry in rows if entry["k"] == k)


# one path

def test_integral_path_alone():
    time = uneven_time(24)
    rows = measure.reference_sidebands(time, VCM + tone(time, 1e-3, 30), np.full(len(time), VCM), F_REF, KVI, KVP)

    # 3 GHz/V x 1 mV / (2 x 400 MHz) is 3.75e-3, -48.52 dBc
    assert row(rows)["dbc"] == pytest.approx(-48.5194, abs=0.01)
    assert row(rows)["int_dbc"] == pytest.approx(-48.5194, abs=0.01)
    assert row(rows)["prop_dbc"] == -math.inf
    assert abs(row(rows)["vint"]) == pytest.approx(1e-3, rel=1e-3)


def test_proportional_path_at_a_harmonic():
    time = uneven_time(24)
    rows = measure.reference_sidebands(time, np.full(len(time), VCM), VCM + tone(time, 5e-3, -70, k=3), F_REF,
                                       KVI, KVP)

    # 2 GHz/V x 5 mV / (2 x 3 x 400 MHz) is 4.17e-3, -47.60 dBc
    assert row(rows, 3)["dbc"] == pytest.approx(dbc(KVP * 5e-3, 3), abs=0.01)
    assert row(rows, 3)["dbc"] == pytest.approx(-47.6042, abs=0.01)
    for k in (1, 2, 4):
        assert row(rows, k)["dbc"] < -100


# both paths

@pytest.mark.parametrize("degrees", [0.0, 45.0, 120.0, 180.0, -90.0])
def test_paths_sum_as_phasors(degrees):
    time = uneven_time(24)
    vint = VCM + tone(time, 1e-3, 10)
    vprop = VCM + tone(time, 2e-3, 10 + degrees)
    rows = measure.reference_sidebands(time, vint, vprop, F_REF, KVI, KVP)
    expected = abs(KVI * 1e-3 + KVP * 2e-3 * np.exp(1j * np.radians(degrees)))
    assert row(rows)["dbc"] == pytest.approx(dbc(expected), abs=0.01)
    assert np.angle(row(rows)["vprop"] / row(rows)["vint"], deg=True) == pytest.approx(
        (degrees + 180) % 360 - 180, abs=0.1)


def test_paths_in_either_order():
    time = uneven_time(24)
    vint = VCM + tone(time, 1e-3, 25) + tone(time, 0.3e-3, 80, k=2)
    vprop = VCM + tone(time, 4e-3, -60) + tone(time, 1e-3, 170, k=2)
    forward = measure.reference_sidebands(time, vint, vprop, F_REF, KVI, KVP)
    backward = measure.reference_sidebands(time, vprop, vint, F_REF, KVP, KVI)
    for first, second in zip(forward, backward):
        assert first["dbc"] == pytest.approx(second["dbc"], abs=1e-9)
        assert first["int_dbc"] == pytest.approx(second["prop_dbc"], abs=1e-9)


def test_antiphase_contributions_cancel():
    time = uneven_time(24)

    # 3 GHz/V x 2 mV against 2 GHz/V x 3 mV, half a turn apart
    vint = VCM + tone(time, 2e-3, 40)
    vprop = VCM + tone(time, 3e-3, 220)
    rows = measure.reference_sidebands(time, vint, vprop, F_REF, KVI, KVP)
    share = 10 ** (row(rows)["int_dbc"] / 20)
    assert row(rows)["int_dbc"] == pytest.approx(row(rows)["prop_dbc"], abs=0.01)
    assert row(rows)["relative"] < 1e-4 * share


# faults that the extractor must not make

def test_doubled_amplitude_reads_six_db_higher():
    time = uneven_time(24)
    flat = np.full(len(time), VCM)
    single = measure.reference_sidebands(time, VCM + tone(time, 1e-3, 0), flat, F_REF, KVI, KVP)
    double = measure.reference_sidebands(time, VCM + tone(time, 2e-3, 0), flat, F_REF, KVI, KVP)
    assert row(double)["dbc"] - row(single)["dbc"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert row(single)["dbc"] == pytest.approx(dbc(KVI * 1e-3), abs=0.01)


def test_swapped_sign_gives_the_difference():
    time = uneven_time(24)
    vint = VCM + tone(time, 1e-3, 0)
    vprop = VCM + tone(time, 1e-3, 0)
    summed = measure.reference_sidebands(time, vint, vprop, F_REF, KVI, KVP)
    swapped = measure.reference_sidebands(time, vint, vprop, F_REF, KVI, -KVP)
    inverted = measure.reference_sidebands(time, vint, 2 * VCM - vprop, F_REF, KVI, KVP)
    assert row(summed)["dbc"] == pytest.approx(dbc((KVI + KVP) * 1e-3), abs=0.01)
    assert row(swapped)["dbc"] == pytest.approx(dbc((KVI - KVP) * 1e-3), abs=0.01)
    assert row(inverted)["dbc"] == pytest.approx(row(swapped)["dbc"], abs=0.01)


def test_record_shorter_than_a_period_raises():
    time = uneven_time(24)
    short = time[time < time[0] + 0.8 / F_REF]
    with pytest.raises(MeasurementError):
        measure.reference_sidebands(short, VCM + tone(short, 1e-3, 0), VCM + tone(short, 1e-3, 0), F_REF, KVI,
                                    KVP, periods=1)


def test_record_shorter_than_the_periods_asked_raises():
    time = uneven_time(10)
    with pytest.raises(MeasurementError):
        measure.reference_sidebands(time, VCM + tone(time, 1e-3, 0), VCM + tone(time, 1e-3, 0), F_REF, KVI, KVP,
                                    periods=20)


def test_drift_is_removed():
    time = uneven_time(24)
    vint = VCM + tone(time, 1e-3, 0) + 2e5 * (time - time[0])
    rows = measure.reference_sidebands(time, vint, np.full(len(time), VCM), F_REF, KVI, KVP)
    assert vint[-1] - vint[0] > 0.01
    assert row(rows)["dbc"] == pytest.approx(dbc(KVI * 1e-3), abs=0.01)


def test_narrow_pulses_read_as_their_charge():
    time = np.linspace(0, 24 / F_REF, 24 * 2500 + 1)

    # a 40 ps, 10 mV pulse each period holds 0.4 pV s, so each harmonic's amplitude is 2 x 0.4e-12 x 400 MHz
    # within its sinc; the 1 ps samples of its edges add about 1%
    vprop = VCM + 10e-3 * (np.mod(time * F_REF, 1) < 40e-12 * F_REF)
    rows = measure.reference_sidebands(time, np.full(len(time), VCM), vprop, F_REF, KVI, KVP)
    for k in range(1, 5):
        amplitude = 2 * 10e-3 * 40e-12 * F_REF * abs(np.sinc(k * 40e-12 * F_REF))
        assert abs(row(rows, k)["vprop"]) == pytest.approx(amplitude, rel=0.02)


@pytest.mark.parametrize("case", ["nan", "length", "time", "zero_gain"])
def test_garbled_input_raises(case):
    time = uneven_time(24)
    vint = VCM + tone(time, 1e-3, 0)
    vprop = VCM + tone(time, 1e-3, 0)
    gains = (KVI, KVP)
    if case == "nan":
        vint[100] = np.nan
    elif case == "length":
        vprop = vprop[:-1]
    elif case == "time":
        time = time[::-1]
    else:
        gains = (0.0, 0.0)
    with pytest.raises(MeasurementError):
        measure.reference_sidebands(time, vint, vprop, F_REF, *gains)


# the bench's own steps

def test_bench_records_whole_periods():
    assert spur.RECORD_CYCLES >= 20
    assert spur.HARMONICS >= 4
