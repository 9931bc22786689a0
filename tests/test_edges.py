import math
import types

import numpy as np
import pytest

from bench import edges, measure, spicerun


def test_split_of_a_single_pole_and_flicker():
    frequency = np.geomspace(1e3, 1e12, 10 * 9 + 1)
    level, pole, flicker = 3e-15, 2e9, 5e-9
    density = level / (1 + (frequency / pole) ** 2) + flicker / frequency
    variance, found = edges.split(frequency, density)
    assert found == pytest.approx(flicker, rel=1e-3)
    assert variance == pytest.approx(level * pole * math.pi / 2, rel=0.01)


def test_clocked_timing_of_a_known_discharge():
    # 30 uA at 40 V/ns over 0.7 V lasts 17.5 ps
    white, flicker = 4e-24, 1e-17
    variance, coefficient = edges.clocked_timing(white, flicker, 30e-6, 40e9, 0.7)
    assert variance == pytest.approx(4e-24 * 17.5e-12 / (2 * 30e-6 ** 2), rel=1e-9)
    assert coefficient == pytest.approx(1e-17 * (17.5e-12 / 30e-6) ** 2, rel=1e-9)


def test_crossing_takes_the_last_edge_and_its_slope():
    time = np.arange(0, 400e-12, 1e-12)
    voltage = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * time / 100e-12 + 0.1)) * np.minimum(
        1, np.abs(np.sin(2 * np.pi * time / 100e-12 + 0.1)) * 5)
    moment, slope = edges.crossing(time, voltage, 0.35, "rise", 50e-12)
    rises = measure.crossings(time, voltage, 0.35, "rise")
    assert moment == pytest.approx(rises[-1])
    assert slope > 0
    with pytest.raises(measure.MeasurementError):
        edges.crossing(time, voltage, 0.35, "rise", 400e-12)


def test_every_stage_holds_its_block_but_its_own_nodes():
    for stage in edges.STAGES:
        held = edges.held_nodes(stage)
        assert stage.input not in held and stage.output not in held
        assert not set(stage.free) & set(held)
        assert set(held) <= set(edges.transient_nodes(stage.block))
        assert stage.output in edges.transient_nodes(stage.block)


def test_block_sums_add_variances():
    results = [{"stage": stage, "white_s2": 1e-26, "flicker_s2": 2e-30} for stage in edges.STAGES]
    sums = edges.block_sums(results)
    counts = {block: sum(stage.block == block for stage in edges.STAGES) for block in edges.BLOCKS}
    for block in edges.BLOCKS:
        assert sums[block]["white_s2"] == pytest.approx(counts[block] * 1e-26)
        assert sums[block]["flicker_s2"] == pytest.approx(counts[block] * 2e-30)


def test_a_deck_starts_with_the_options_that_carried_it_at_its_corner(monkeypatch):
    from types import SimpleNamespace
    stage = next(stage for stage in edges.STAGES if stage.name == "ref flop q")
    options = edges.PFD_OPTIONS
    monkeypatch.setattr(edges, "CARRIED", {"ff_m40c": {("ref flop q", "noise"): options[3],
                                                       ("ref flop q", "trip"): options[1]}})
    cold, typical = SimpleNamespace(name="ff_m40c"), SimpleNamespace(name="tt_25c")
    assert edges.pfd_options(cold, stage, "noise") == (options[3], options[0], options[1], options[2], *options[4:])
    assert edges.pfd_options(cold, stage, "trip") == (options[1], options[0], *options[2:])
    assert edges.pfd_options(typical, stage, "noise") == options
    other = next(stage for stage in edges.STAGES if stage.name == "up driver")
    assert edges.pfd_options(cold, other, "noise") == options


def test_the_carried_options_name_pfd_decks_and_their_retries():
    names = {stage.name for stage in edges.STAGES if stage.block == "pfd"}
    for decks in edges.CARRIED.values():
        for (name, analysis), line in decks.items():
            assert name in names and analysis in ("trip", "noise")
            assert line in edges.PFD_OPTIONS[1:]


def test_a_divider_deck_keeps_its_own_options():
    from types import SimpleNamespace
    stage = edges.STAGES[0]
    _, _, options = edges.block_deck(SimpleNamespace(name="ff_m40c", vdd=0.735), stage, "noise")
    assert options == edges.CHAIN_OPTIONS


def test_trip_point_ramps_a_pfd_stage_listed_at_its_corner_or_whose_sweep_fails(monkeypatch):
    calls = []
    monkeypatch.setattr(edges, "block_deck", lambda corner, stage, analysis: ([], (), ("opt",)))
    monkeypatch.setattr(edges, "ramped_trip", lambda corner, stage, lines, includes, name: calls.append(("ramp", name)) or (0.3, 1.0))

    def failing_sweep(corner, stage, lines, includes, options, name):
        calls.append(("sweep", name))
        raise spicerun.SimulationError("no operating point")
    monkeypatch.setattr(edges, "swept_trip", failing_sweep)
    monkeypatch.setattr(spicerun, "note", lambda text: None)
    fast = types.SimpleNamespace(name="ff_m40c")
    typical = types.SimpleNamespace(name="tt_25c")
    driver = next(stage for stage in edges.STAGES if stage.name == "up driver")
    assert edges.trip_point(fast, driver, {}, "a") == (0.3, 1.0)
    assert calls == [("ramp", "a")]
    calls.clear()
    assert edges.trip_point(typical, driver, {}, "b") == (0.3, 1.0)
    assert calls == [("sweep", "b"), ("ramp", "b_ramp")]
