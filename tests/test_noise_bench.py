import math

import numpy as np
import pytest

from bench import measure, noise
from model.noise import NoiseError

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


# pumps' on-time, the ring's gains and the sources at the trim

def test_on_time_takes_the_longer_pulse_at_the_offset_in_both_orders():
    assert noise.on_time(30e-12, 36e-12, 0.0) == pytest.approx(36e-12, abs=1e-18)
    assert noise.on_time(36e-12, 30e-12, 0.0) == pytest.approx(36e-12, abs=1e-18)
    assert noise.on_time(30e-12, 36e-12, 8e-12) == pytest.approx(38e-12, abs=1e-18)
    assert noise.on_time(30e-12, 36e-12, -2e-12) == pytest.approx(38e-12, abs=1e-18)


@pytest.mark.parametrize("up, dn, offset", [(0.0, 30e-12, 0.0), (-30e-12, 30e-12, 0.0), (30e-12, math.nan, 0.0),
                                            (30e-12, 30e-12, None), ("30p", 30e-12, 0.0)])
def test_on_time_refuses_a_missing_or_broken_pulse(up, dn, offset):
    with pytest.raises(measure.MeasurementError):
        noise.on_time(up, dn, offset)


def test_held_slopes_of_known_gains_keep_their_sign():
    points = noise.gain_points(0.33, 0.35, 0.12)
    assert [point[1] for point in points] == pytest.approx([0.325, 0.375, 0.35, 0.35])
    assert [point[2] for point in points] == pytest.approx([0.12, 0.12, 0.11, 0.13])
    frequencies = [6.4e9 - 0.025 * 1.5e9, 6.4e9 + 0.025 * 1.5e9, 6.4e9 + 0.01 * 2.33e9, 6.4e9 - 0.01 * 2.33e9]
    gains = noise.held_slopes(points, frequencies)
    assert gains["kvp"] == pytest.approx(1.5e9, rel=1e-9)
    assert gains["kvbp"] == pytest.approx(-2.33e9, rel=1e-9)


def test_held_slopes_refuse_a_short_or_broken_run():
    points = noise.gain_points(0.33, 0.35, 0.12)
    with pytest.raises(measure.MeasurementError):
        noise.held_slopes(points[:3], [6.4e9] * 3)
    with pytest.raises(measure.MeasurementError):
        noise.held_slopes(points, [6.4e9, math.nan, 6.4e9, 6.4e9])


class SourceCorner:
    vdd = 0.7
    vcm = 0.35


def test_sources_take_vbp_the_locked_kvp_the_measured_pulses_and_the_pfd_gain(monkeypatch):
    from tests.test_model_bench import committed_blocks
    from model import trim
    from model.plant import Plant
    blocks = committed_blocks()
    result = trim.calibrate(Plant(blocks, 1))
    section = {"gains": [{"n": 16, "icode": result.icode, "pcode": result.pcode, "int": 1.1, "prop": 1.1,
                          "int_local": 1.25, "prop_local": 1.4, "offset_s": 2e-12}]}
    blocks = blocks.replaced(pfd=section)
    frequency = np.geomspace(1e3, 1e9, 31)
    flat = np.full_like(frequency, 1e-16)
    held = {}

    def ring_noise(corner, band, vint, vprop, target, tag):
        return {"white": 1e-30, "flicker": 1e-26, "cpu_s": 1.0,
                "voltages": {"ring_out": np.array([0.1, 0.6]), "ring_node1": np.array([0.6, 0.1]),
                             "ring_node2": np.array([0.1, 0.6]), noise.VBP: np.array([0.12, 0.14])}}

    def ring_gains(corner, band, vint, vprop, vbp, estimate, name):
        held.update(vint=vint, vbp=vbp)
        return {"kvp": 2e9, "kvbp": -3e9, "cpu_s": 1.0}

    monkeypatch.setattr(noise, "ring_noise", ring_noise)
    monkeypatch.setattr(noise, "ring_gains", ring_gains)
    monkeypatch.setattr(noise, "vprop_noise", lambda corner, name: (frequency, flat, 1.0))
    monkeypatch.setattr(noise, "vbp_noise", lambda *arguments: (frequency, 4 * flat, 1.0))
    monkeypatch.setattr(noise, "pump_noise", lambda corner, which, code, voltage, name: (frequency, flat, 1.0))
    monkeypatch.setattr(noise.edges, "measure_edges", lambda *arguments: (
        {name: {"white_s2": 1e-28, "flicker_s2": 0.0} for name in ("divider", "pfd", "buffer")}, 1.0))
    pulses = {"int": (30e-12, 33e-12), "prop": (35e-12, 34e-12)}
    found, details = noise.sources(SourceCorner(), blocks, 1, result, pulses)
    gains = details["gains"]
    sources = {source.name: source for source in found}
    at = np.array([1e6])

    assert held["vint"] == pytest.approx(gains.vint) and held["vbp"] == pytest.approx(0.13)
    assert sources["vprop"].density(at) == pytest.approx((2e9 / 6.4e9) ** 2 * 1e-16 / (2 * np.pi * 1e6) ** 2)
    assert sources["vbp"].density(at) == pytest.approx((3e9 / 6.4e9) ** 2 * 4e-16 / (2 * np.pi * 1e6) ** 2)
    assert details["on_time_s"] == pytest.approx({"int": 33e-12, "prop": 37e-12}, rel=1e-9)
    for name, path, current, gain in (("pump_int", "integral", gains.current_int, 1.25),
                                      ("pump_prop", "proportional", gains.current_prop, 1.4)):
        share = details["on_time_s"][name[5:]] / gains.period
        white, flicker = noise.flat_and_flicker(frequency, flat)
        expected = (gains.period / (current * gain)) ** 2 * (share * white + share ** 2 * flicker / at)
        assert sources[name].path == path
        assert sources[name].density(at) == pytest.approx(expected, rel=1e-9)


def test_sources_need_the_static_offset(monkeypatch):
    from tests.test_model_bench import committed_blocks
    from model import trim
    from model.plant import Plant
    blocks = committed_blocks()
    result = trim.calibrate(Plant(blocks, 1))
    with pytest.raises(NoiseError, match="static offset"):
        noise.sources(SourceCorner(), blocks, 1, result, {"int": (30e-12, 30e-12), "prop": (30e-12, 30e-12)})
