import math

import numpy as np
import pytest

from model import loop, noise

F0 = 6.4e9


def nominal():
    return loop.Gains(n=16, period=2.5e-9, kprop=3.8e7, omega_n2=2.4e14, tau=1.2e-9, delay=45e-12)


def test_white_through_first_order_high_pass():
    corner, level = 2e6, 3e-30
    frequency = noise.grid(1e4, 2e8, 20000)
    density = level * frequency ** 2 / (frequency ** 2 + corner ** 2)
    exact = level * ((2e8 - 1e4) - corner * (math.atan(2e8 / corner) - math.atan(1e4 / corner)))
    assert noise.integrated(frequency, density) == pytest.approx(math.sqrt(exact), rel=1e-4)


def test_white_source_in_band_through_low_pass():
    # far below the loop's bandwidth the integral path carries the whole input to the output
    frequency = noise.grid(1e4, 1e5, 500)
    source = noise.Source("flat", "integral", lambda f: np.full_like(f, 1e-30))
    total, shares = noise.jitter(nominal(), [source], frequency)
    assert total == pytest.approx(math.sqrt(1e-30 * (1e5 - 1e4)), rel=0.01)
    assert shares["flat"] == total


def test_doubled_source_moves_jitter_by_root_two():
    base = noise.ring_source(3e-17, 1e-10)
    doubled = noise.ring_source(6e-17, 2e-10)
    single, _ = noise.jitter(nominal(), [base])
    double, _ = noise.jitter(nominal(), [doubled])
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)


def test_shares_add_in_quadrature():
    sources = [noise.ring_source(3e-17, 0.0, "ring"),
               noise.pump_source("pump", "integral", 1e-22, 0.0, 20e-6, 2.5e-9, 40e-12)]
    total, shares = noise.jitter(nominal(), sources)
    assert total == pytest.approx(math.hypot(shares["ring"], shares["pump"]), rel=1e-12)
    assert abs(shares["ring"] - shares["pump"]) > 0.1 * total


def test_ring_high_pass_and_low_pass_paths():
    low = noise.transfers(nominal(), [1e4])
    assert low["ring"][0] < 1e-4
    assert low["integral"][0] == pytest.approx(1.0, rel=1e-3)
    high = noise.transfers(nominal(), [1.9e8])
    assert high["ring"][0] == pytest.approx(1.0, abs=0.3)
    assert high["integral"][0] < 1e-3


def test_ring_coefficients_of_flat_tables():
    phases = np.arange(8) / 8
    up = phases < 0.5
    white, flicker = noise.ring_coefficients(phases, np.full(8, 200.0), phases, np.full(8, 2e-22),
                                             np.full(8, 1e-15), up, stages=3)
    assert white == pytest.approx(3 * 200.0 ** 2 * 2e-22, rel=1e-9)
    # each half carries half the mean, and the halves add as independent sources
    assert flicker == pytest.approx(3 * 2 * (200.0 * math.sqrt(1e-15) / 2) ** 2, rel=1e-2)


def test_ring_flicker_cancels_with_an_odd_sensitivity_in_one_group():
    phases = np.arange(16) / 16
    sensitivity = 300 * np.sin(2 * np.pi * phases)
    white, flicker = noise.ring_coefficients(phases, sensitivity, phases, np.full(16, 1e-22),
                                             np.full(16, 1e-15), np.ones(16, dtype=bool))
    assert flicker < 1e-3 * 3 * 300 ** 2 * 1e-15
    assert white == pytest.approx(3 * 300 ** 2 / 2 * 1e-22, rel=1e-2)


def test_ring_flicker_follows_its_modulation_in_both_orders():
    phases = np.arange(16) / 16
    sensitivity = 300 * np.sin(2 * np.pi * phases)
    positive = np.where(phases < 0.5, 1e-15, 0.0)
    negative = positive[::-1].copy()
    first = noise.ring_coefficients(phases, sensitivity, phases, np.full(16, 1e-22), positive, phases < 0.5)[1]
    second = noise.ring_coefficients(phases, sensitivity, phases, np.full(16, 1e-22), negative, phases < 0.5)[1]
    assert first == pytest.approx(second, rel=0.05)
    assert first > 0.1 * 3 * (300 * math.sqrt(1e-15) / math.pi) ** 2


def test_pump_share_scales_white_and_flicker():
    source = noise.pump_source("pump", "integral", 1e-22, 1e-16, 20e-6, 2.5e-9, 250e-12)
    scale = (2.5e-9 / 20e-6) ** 2
    assert source.density(np.array([1e6]))[0] == pytest.approx(scale * (0.1 * 1e-22 + 0.01 * 1e-16 / 1e6))


def test_control_gain_doubles_jitter():
    table_f, table_v = [1e3, 1e9], [1e-16, 1e-16]
    single = noise.control_source("vprop", table_f, table_v, 3e9, F0)
    double = noise.control_source("vprop", table_f, table_v, 6e9, F0)
    assert noise.jitter(nominal(), [double])[0] / noise.jitter(nominal(), [single])[0] == pytest.approx(2.0)


def test_phase_noise_of_a_known_density():
    # 1 ps^2/Hz at 1 GHz is (2 pi 1e9 1e-12)^2 / 2 rad^2/Hz
    value = noise.phase_noise_dbc([1e-24], 1e9)[0]
    assert value == pytest.approx(10 * math.log10((2 * math.pi * 1e-3) ** 2 / 2))


@pytest.mark.parametrize("phases", [[0.0, 0.5], [0.0, 0.5, 0.4], [0.0, 0.5, 1.0], [0.0, 0.3, float("nan")]])
def test_bad_cycle_tables_fail(phases):
    values = np.ones(len(phases))
    with pytest.raises(noise.NoiseError):
        noise.ring_coefficients(phases, values, [0.0, 0.3, 0.6], [1, 1, 1], [1, 1, 1], [True, False, False])


def test_negative_or_garbled_inputs_fail():
    with pytest.raises(noise.NoiseError):
        noise.control_source("vprop", [1e3, 1e9], [1e-16, -1e-16], 3e9, F0)
    with pytest.raises(noise.NoiseError):
        noise.pump_source("pump", "integral", 1e-22, 0.0, 20e-6, 2.5e-9, 3e-9)
    with pytest.raises(noise.NoiseError):
        noise.Source("pump", "sideways", lambda f: f)
    with pytest.raises(noise.NoiseError):
        noise.jitter(nominal(), [noise.ring_source(1e-17, 0.0)], noise.grid(1e4, 3e8))
    with pytest.raises(noise.NoiseError):
        noise.integrated([1e4, 1e5], [1e-30, float("nan")])


def test_edge_sigma_into_phase_noise_and_back():
    sigma, rate = 0.3e-12, 400e6
    level = noise.edge_phase_noise(sigma, rate)
    assert level == pytest.approx((2 * math.pi * 400e6 * 0.3e-12) ** 2 / 400e6, rel=1e-12)
    # 0.754 mrad of phase a reference edge, spread over 400 MHz
    assert 10 * math.log10(level) == pytest.approx(-148.47, abs=0.01)
    assert noise.edge_sigma(level, rate) == pytest.approx(sigma, rel=1e-12)


def test_edge_density_holds_the_variance_below_half_the_rate():
    sigma, rate = 0.3e-12, 400e6
    source = noise.edge_source("edges", "reference", sigma, 0.0, rate)
    frequency = noise.grid(1.0, rate / 2, 4000)
    assert noise.integrated(frequency, source.density(frequency)) == pytest.approx(sigma, rel=1e-4)


def test_reference_low_pass_at_dc_gives_n_squared():
    gains = nominal()
    sigma, rate = 0.3e-12, 1 / gains.period
    source = noise.edge_source("edges", "reference", sigma, 0.0, rate)
    frequency, densities = noise.output_densities(gains, [source], np.array([1e3, 2e3]))
    carrier = gains.n * rate
    at_output = noise.phase_noise_dbc(densities["edges"], carrier)
    reference = noise.edge_phase_noise(sigma, rate)
    expected = 10 * np.log10(noise.output_phase_noise(reference, gains.n, 1.0))
    assert at_output == pytest.approx(np.full(2, expected), abs=0.01)
    assert expected - 10 * math.log10(reference) == pytest.approx(20 * math.log10(16), abs=1e-9)


def test_reference_path_rolls_off_above_the_loop():
    high = noise.transfers(nominal(), [1.9e8])
    assert high["reference"][0] < 0.05
    assert noise.transfers(nominal(), [1e4])["output"][0] == 1.0


def test_output_edges_keep_their_share_of_the_band():
    # white edges at the output rate put (200 MHz - 10 kHz) / (rate / 2) of their variance in the band
    sigma, rate = 0.1e-12, 6.4e9
    source = noise.edge_source("buffer", "output", sigma, 0.0, rate)
    total, _ = noise.jitter(nominal(), [source])
    assert total == pytest.approx(sigma * math.sqrt((2e8 - 1e4) / (rate / 2)), rel=1e-3)
