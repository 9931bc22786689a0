import math
import pathlib

import numpy as np
import pytest

from model import loop, ssc, ssc_loop, trim
from model.blocks import Blocks
from model.plant import Plant

CASES = pathlib.Path(__file__).resolve().parent / "cases"
REFERENCE = 400e6


@pytest.fixture(scope="module")
def tt_gains():
    blocks = Blocks.load(CASES / "blocks_tt_25c.json")
    result = trim.calibrate(Plant(blocks, 1))
    assert not result.cal_fail
    return loop.gains(blocks, 1, result.band, result.icode, result.pcode)


# modulator

@pytest.mark.parametrize("n", [14, 16, 18])
def test_step_codes_run_from_minus_two_to_plus_one_over_a_profile(n):
    codes = ssc.step_codes(n, 15, ssc.PROFILE)
    assert set(np.unique(codes)) <= {-2, -1, 0, 1}
    assert codes.min() == -2 and codes.max() == 1


@pytest.mark.parametrize("n", [14, 16, 18])
def test_mean_code_over_a_profile_is_the_triangles_mean(n):
    codes = ssc.step_codes(n, 15, ssc.PROFILE)
    inputs = ssc.modulator_inputs(n, 15, ssc.PROFILE)
    expected = -(inputs.mean() + ssc_loop.DITHER_MEAN) / (1 << ssc.ACC_BITS)
    # the quantisation's running sum stays within two steps
    assert abs(codes.mean() - expected) <= 2 / ssc.PROFILE
    # half the peak, since the triangle runs from zero to its peak and back
    mean_ppm = codes.mean() / ssc.STEPS_PER_PERIOD / n * 1e6
    assert mean_ppm == pytest.approx(ssc.peak_spread_ppm(n, 15) / 2, rel=0.01)


def test_profile_repeats_every_12800_cycles():
    inputs = ssc.modulator_inputs(16, 15, 3 * ssc.PROFILE)
    assert ssc.PROFILE == 12800
    assert inputs[0] == 0 and inputs[ssc.PROFILE] == 0 and inputs[2 * ssc.PROFILE] == 0
    assert np.array_equal(inputs[:ssc.PROFILE], inputs[ssc.PROFILE:2 * ssc.PROFILE])
    assert int(np.argmax(inputs[:ssc.PROFILE])) == ssc.HALF_PROFILE
    assert REFERENCE / ssc.PROFILE == pytest.approx(31.25e3)


@pytest.mark.parametrize("n", [14, 16, 18])
def test_peak_spread_of_code_15(n):
    nominal = ssc.peak_spread_ppm(n, 15)
    assert nominal == pytest.approx(-15 * ssc.PPM_PER_CODE, rel=3e-4)
    codes, _ = ssc_loop.profile(n)
    peak = ssc_loop.peak_spread_ppm(n, codes)
    assert peak == pytest.approx(nominal, abs=5.0)
    assert -5000 <= peak <= -4500


@pytest.mark.parametrize("spread", [0, 4, 8])
def test_peak_spread_follows_the_spread_code(spread):
    codes = ssc.step_codes(16, spread, ssc.PROFILE)
    assert ssc_loop.peak_spread_ppm(16, codes) == pytest.approx(-spread * ssc.PPM_PER_CODE, abs=5.0)


def test_peak_spread_needs_a_whole_profile():
    with pytest.raises(ssc_loop.SscLoopError):
        ssc_loop.peak_spread_ppm(16, np.zeros(ssc.PROFILE - 1))


# modulator's jitter

def test_modulator_share_matches_the_quantisation_formula(tt_gains):
    timed = ssc_loop.deterministic_jitter(tt_gains, 16)
    formula = ssc_loop.formula_jitter(tt_gains, 16)
    assert timed == pytest.approx(formula, rel=0.10)
    assert 0.5e-12 < formula < 2e-12


def test_formula_by_hand_on_a_flat_band(monkeypatch, tt_gains):
    # through a flat transfer 2 s^2/fref |2 sin(pi f/fref)|^2 integrates to 2 s^2 over 0 to fref/2,
    # with s^2 = (T0/3)^2/12, and the part below 10 kHz is negligible
    monkeypatch.setattr(ssc_loop.noise, "transfers", lambda gains, frequency: {"reference": np.ones(len(frequency))})
    frequency = np.geomspace(1e4, 200e6, 20000)
    value = ssc_loop.formula_jitter(tt_gains, 16, frequency=frequency)
    period = 1 / (16 * REFERENCE)
    assert value == pytest.approx(math.sqrt(2 * (period / 3) ** 2 / 12), rel=1e-3)


def test_tracking_lag_follows_the_ramp_over_omega_n_squared(tt_gains):
    # 2 pi ramp / wn^2 each way at the turning points
    peak = ssc.peak_spread_ppm(16, 15) * 1e-6
    ramp = abs(peak) * 16 * REFERENCE / (ssc.HALF_PROFILE / REFERENCE)
    expected = 2 * 2 * math.pi * ramp / tt_gains.omega_n2 / (2 * math.pi * 16 * REFERENCE)
    assert ssc_loop.tracking_lag(tt_gains, 16) == pytest.approx(expected, rel=0.25)


# steps

def test_positions_wrap_both_ways():
    assert list(ssc_loop.positions([1, 1, -2, -2, 1, -1, 1])) == [1, 2, 0, 4, 5, 4, 5]


def test_offsets_sum_the_errors_past_position_zero():
    errors = np.array([1, -2, 3, -4, 5, -3]) * 1e-13
    assert ssc_loop.offsets(errors) == pytest.approx(np.array([0, 1, -1, 2, -2, 3]) * 1e-13)


@pytest.mark.parametrize("errors", [np.ones(6) * 1e-13, np.zeros(5), [0, 0, 0, 0, 0, math.nan]])
def test_offsets_refuse_errors_that_do_not_close_the_circle(errors):
    with pytest.raises(ssc_loop.SscLoopError):
        ssc_loop.offsets(errors)


def test_balanced_patterns_are_the_twenty_corners():
    patterns = ssc_loop.balanced_patterns()
    assert len(patterns) == 20
    assert len({tuple(pattern) for pattern in patterns}) == 20
    assert all(pattern.sum() == 0 and set(np.abs(pattern)) == {1.0} for pattern in patterns)


def test_ring_errors_repeat_the_three_spacings():
    errors = ssc_loop.ring_errors(1e-13, 3)
    assert np.array_equal(errors[:3], errors[3:])
    assert abs(errors.sum()) < 1e-27


def test_ring_spacing_sigma_by_hand():
    netlist = ("Nheader supply vbp vdd vdd pmos_lvt l=40n nfin=8 nf=72\n"
               "Nup out in supply vdd pmos_lvt l=20n nfin=8 nf=36\n"
               "Ndown out in vss vss nmos_lvt l=40n nfin=8 nf=12\n")
    sigma = ssc_loop.ring_spacing_sigma(16, REFERENCE, netlist)
    fall = 10e-3 / math.sqrt(96)
    rise = math.hypot(10e-3 / math.sqrt(288), 10e-3 / math.sqrt(576))
    expected = 1 / (16 * REFERENCE) / 6 * ssc_loop.DELAY_PER_VOLT * math.hypot(fall, rise)
    assert sigma == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ssc_loop.SscLoopError):
        ssc_loop.ring_spacing_sigma(16, REFERENCE, "Nup out in supply vdd pmos_lvt\n")


# spurs

@pytest.mark.parametrize("frequency", [1.0e6, 3.3337e6, 17.77e6])
def test_a_known_timing_tone_reads_as_its_sideband(frequency):
    amplitude = 0.3e-12
    cycles = 1 << 14
    timing = amplitude * np.sin(2 * np.pi * frequency * np.arange(cycles) / REFERENCE)
    level, found = ssc_loop.spectrum_dbc(timing, 6.4e9, REFERENCE)
    assert level == pytest.approx(20 * math.log10(math.pi * 6.4e9 * amplitude), abs=0.05)
    assert found == pytest.approx(frequency, abs=REFERENCE / cycles)


def test_steps_spur_scales_with_the_error(tt_gains):
    fraction = ssc_loop.FixedFraction(tt_gains, 16, -400)
    small, _ = fraction.spur(ssc_loop.alternating(0.05e-12), with_modulator=False)
    large, _ = fraction.spur(ssc_loop.alternating(0.5e-12), with_modulator=False)
    assert large - small == pytest.approx(20.0, abs=0.01)


def test_step_limit_puts_the_worst_pattern_on_the_spur_limit(tt_gains):
    fractions = ssc_loop.fixed_fractions(tt_gains, 16, (-100, -400, -2500))
    limit, where = ssc_loop.step_limit(fractions)
    pattern = np.array([1.0 if sign == "+" else -1.0 for sign in where["pattern"].split()])
    worst = max(fraction.spur(pattern * limit, with_modulator=False)[0] for fraction in fractions)
    assert worst == pytest.approx(ssc_loop.SPUR_LIMIT_DBC, abs=1e-6)
    # alternating steps at the limit stay within it
    for fraction in fractions:
        assert fraction.spur(ssc_loop.alternating(limit), with_modulator=False)[0] <= ssc_loop.SPUR_LIMIT_DBC + 1e-9


def test_spur_fractions_hold_the_listed_ones_and_stay_in_range():
    for n in (14, 16, 18):
        ppms = ssc_loop.spur_ppms(n)
        assert set(ssc_loop.SPUR_PPM) <= set(ppms)
        assert all(-5000 <= ppm <= -100 for ppm in ppms)
    assert -0.12 / 48 * 1e6 in ssc_loop.spur_ppms(16)


# plant against the linear loop

def test_plant_with_the_step_codes_follows_the_linear_loop():
    blocks = Blocks.load(CASES / "blocks_tt_25c.json")
    result = trim.calibrate(Plant(blocks, 1))
    gains = loop.gains(blocks, 1, result.band, result.icode, result.pcode)
    cycles = 1200
    codes = ssc.fixed_step_codes(ssc.fraction_for_ppm(16, -2500), cycles)
    errors = ssc_loop.plant_errors(blocks, 1, result.band, result.icode, result.pcode, codes)
    sequence = np.cumsum(codes) / 3 / (16 * REFERENCE)
    linear = sequence - ssc_loop.output_timing(gains, sequence)
    tail = slice(400, None)
    plant = errors[tail] - errors[tail].mean()
    model = linear[tail] - linear[tail].mean()
    assert np.std(plant - model) < 0.01 * np.std(model)


def test_dither_mean_is_the_one_the_ideal_code_takes():
    values = ssc.dither_values(1 << 15)
    assert values.min() == 0 and values.max() == (1 << ssc.DITHER_BITS) - 1
    assert values.mean() == pytest.approx(ssc_loop.DITHER_MEAN, abs=0.01)
