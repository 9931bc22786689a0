import math

import numpy as np
import pytest

from bench import measure, noise

PERIOD = 155e-12


def test_kick_steps_read_each_step():
    edges = np.arange(80) * PERIOD
    kicks = [10.3 * PERIOD, 25.7 * PERIOD, 41.1 * PERIOD, 60.5 * PERIOD]
    steps = [2e-13, -1e-13, 5e-14, 3e-13]
    difference = np.zeros_like(edges)
    for kick, step in zip(kicks, steps):
        difference[edges > kick + PERIOD] += step
    assert noise.kick_steps(edges, difference, kicks, PERIOD) == pytest.approx(steps, abs=1e-20)


def test_kick_steps_fail_without_settled_edges():
    edges = np.arange(20) * PERIOD
    with pytest.raises(measure.MeasurementError):
        noise.kick_steps(edges, np.zeros(20), [0.5 * PERIOD, 6.5 * PERIOD], PERIOD)
    with pytest.raises(measure.MeasurementError):
        noise.kick_steps(edges, np.zeros(20), [5.5 * PERIOD, 6.5 * PERIOD], PERIOD)


def test_kick_phases_in_both_orders():
    rises = np.arange(40) * PERIOD
    middle = noise.KICK_WIDTH / 2
    kicks = np.array([5.25 * PERIOD, 12.75 * PERIOD]) - middle
    assert noise.kick_phases(rises, kicks, PERIOD) == pytest.approx([0.25, 0.75])
    assert noise.kick_phases(rises, kicks[::-1], PERIOD) == pytest.approx([0.75, 0.25])
    with pytest.raises(measure.MeasurementError):
        noise.kick_phases(rises + 10 * PERIOD, kicks, PERIOD)


def test_edge_shifts_pair_the_runs():
    plus = np.arange(10) * PERIOD
    edges, difference = noise.edge_shifts(plus, plus - 1e-13)
    assert difference == pytest.approx(np.full(10, 1e-13))
    with pytest.raises(measure.MeasurementError):
        noise.edge_shifts(plus, plus + 0.5 * PERIOD)
    with pytest.raises(measure.MeasurementError):
        noise.edge_shifts(plus[:1], plus[:1])


def test_accumulated_variance_of_a_random_walk():
    rng = np.random.default_rng(3)
    step = 0.2e-12
    rises = np.cumsum(PERIOD + step * rng.standard_normal(20000))
    variances, slope = noise.accumulated_variance(rises)
    assert slope == pytest.approx(step ** 2, rel=0.05)
    assert variances[3] / variances[0] == pytest.approx(4, rel=0.1)
    doubled = noise.accumulated_variance(np.cumsum(PERIOD + 2 * step * rng.standard_normal(20000)))[1]
    assert doubled / slope == pytest.approx(4, rel=0.1)
    with pytest.raises(measure.MeasurementError):
        noise.accumulated_variance(rises[:10])


def test_split_density_of_a_known_spectrum():
    frequency = np.geomspace(1e3, 1e10, 36)
    white, flicker = 2e-22, 1e-15
    found = noise.split_density(frequency, white + flicker / frequency, 6.4e9)
    assert found[0] == pytest.approx(white + flicker / 6.4e9, rel=1e-6)
    assert found[1] == pytest.approx(flicker, rel=1e-6)
    with pytest.raises(measure.MeasurementError):
        noise.split_density(frequency[3:], white + flicker / frequency[3:], 6.4e9)


def test_flat_and_flicker_reads_the_flat_part():
    frequency = np.geomspace(1e3, 1e9, 31)
    white, flicker = noise.flat_and_flicker(frequency, 1e-22 + 1e-18 / frequency)
    assert white == pytest.approx(1e-22 + 1e-18 / 1e8, rel=1e-6)
    assert flicker == pytest.approx(1e-18, rel=1e-6)


def test_kick_times_step_evenly_through_the_cycle():
    times = np.array(noise.kick_times(PERIOD, 0.0, 32))
    assert (times / PERIOD) % 1.0 == pytest.approx(np.arange(32) / 32, abs=1e-9)
    assert np.diff(times) == pytest.approx(np.full(31, (noise.KICK_SPACING + 1 / 32) * PERIOD))


def test_kick_source_carries_its_charge():
    line = noise.kick_source("Ikick", "node", [1e-9], 0.2e-15)
    fields = line[line.index("(") + 1:-1].split()
    points = np.array([float(value) for value in fields]).reshape(-1, 2)
    charge = np.trapezoid(points[:, 1], points[:, 0])
    assert charge == pytest.approx(0.2e-15, rel=1e-6)
    assert math.isclose(points[-1, 1], 0.0)
