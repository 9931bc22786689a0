import math

import numpy as np
import pytest

from bench import model_bench
from bench.measure import MeasurementError

FREQUENCY = 6.4e9
PERIOD = 1 / FREQUENCY


def staircase_record(levels, capacitance, swing_charge=20e-15, length=12 * PERIOD, step=1e-12):
    """Source current of a node held at each level in turn, with a charge that swings at the ring's rate."""
    time_s = np.arange(0, len(levels) * length + 2 * step, step)
    voltage = np.full_like(time_s, levels[0])
    for index, level in enumerate(levels[1:], start=1):
        start = index * length
        ramp = np.clip((time_s - start) / 10e-12, 0, 1)
        voltage = voltage + ramp * (level - levels[index - 1])
    charge = capacitance * voltage + swing_charge * np.sin(2 * np.pi * FREQUENCY * time_s + 0.3)
    current = -np.gradient(charge, time_s)
    windows = [(index * length, (index + 1) * length) for index in range(len(levels))]
    return time_s, current, windows


def test_capacitance_of_a_known_capacitor():
    levels = [0.23, 0.27, 0.31, 0.35]
    time_s, current, windows = staircase_record(levels, 0.3e-12)
    charges = model_bench.segment_charges(time_s, current, windows, [PERIOD] * len(levels))
    middle, values = model_bench.capacitance(levels, charges)
    assert middle == pytest.approx([0.25, 0.29, 0.33])
    assert values == pytest.approx([0.3e-12] * 3, rel=0.01)


def test_charge_sign_follows_the_source_current():
    levels = [0.30, 0.40]
    time_s, current, windows = staircase_record(levels, 0.5e-12, swing_charge=0.0)
    charges = model_bench.segment_charges(time_s, current, windows, [PERIOD] * 2)
    assert charges[1] - charges[0] == pytest.approx(0.05e-12, rel=0.01)
    flipped = model_bench.segment_charges(time_s, -current, windows, [PERIOD] * 2)
    with pytest.raises(MeasurementError):
        model_bench.capacitance(levels, flipped)


def test_a_wrong_period_leaves_the_swing_in():
    levels = [0.30, 0.32]
    time_s, current, windows = staircase_record(levels, 0.3e-12, swing_charge=100e-15, length=12.3 * PERIOD)
    right = model_bench.capacitance(levels, model_bench.segment_charges(time_s, current, windows, [PERIOD] * 2))
    wrong = model_bench.capacitance(levels, model_bench.segment_charges(time_s, current, windows,
                                                                        [PERIOD * 1.37] * 2))
    assert right[1][0] == pytest.approx(0.3e-12, rel=0.01)
    assert abs(wrong[1][0] / 0.3e-12 - 1) > 0.05


def test_capacitance_needs_rising_voltages_and_equal_lists():
    with pytest.raises(MeasurementError):
        model_bench.capacitance([0.35, 0.31], [1e-14, 2e-14])
    with pytest.raises(MeasurementError):
        model_bench.capacitance([0.31, 0.35, 0.39], [1e-14, 2e-14])
    with pytest.raises(MeasurementError):
        model_bench.capacitance([0.31], [1e-14])


def test_truncated_or_garbled_record_raises():
    levels = [0.30, 0.32, 0.34]
    time_s, current, windows = staircase_record(levels, 0.3e-12)
    cut = len(time_s) * 2 // 3
    with pytest.raises(MeasurementError):
        model_bench.segment_charges(time_s[:cut], current[:cut], windows, [PERIOD] * 3)
    broken = current.copy()
    broken[100] = math.nan
    with pytest.raises(MeasurementError):
        model_bench.segment_charges(time_s, broken, windows, [PERIOD] * 3)
    with pytest.raises(MeasurementError):
        model_bench.segment_charges(time_s, current[:-1], windows, [PERIOD] * 3)
    with pytest.raises(MeasurementError):
        model_bench.segment_charges(time_s, current, windows, [PERIOD] * 2)
    with pytest.raises(MeasurementError):
        model_bench.segment_charges(time_s, current, windows, [PERIOD, 0.0, PERIOD])


def test_a_window_shorter_than_two_periods_raises():
    levels = [0.30, 0.32]
    time_s, current, _ = staircase_record(levels, 0.3e-12)
    with pytest.raises(MeasurementError):
        model_bench.segment_charges(time_s, current, [(0.0, 1.5 * PERIOD)], [PERIOD])


def test_candidate_bands_are_the_nearest_and_the_neighbour_towards_the_target():
    centre = {band: 9.6e9 - 150e6 * band for band in range(32)}
    # 5.6 GHz lies between band 26 (5.7) and band 27 (5.55), nearer 27; 7.22 GHz lies just above band 16
    assert model_bench.candidate_bands(centre, [5.6e9, 7.22e9]) == [15, 16, 26, 27]
    assert model_bench.candidate_bands(centre, [5.64e9]) == [26, 27]
    assert model_bench.candidate_bands(centre, [20e9]) == [0]
    assert model_bench.candidate_bands(centre, [1e9]) == [31]


def test_netlist_text_follows_includes(tmp_path):
    cell = tmp_path / "lpf.sp"
    cell.write_text(".subckt lpf a b\nCp a b {0.8p*cfactor}\n.ends lpf\n")
    text = model_bench.netlist_text(f"* cells\n.include \"{cell}\"\n")
    assert "Cp a b {0.8p*cfactor}" in text
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.netlist_text(f".include {tmp_path / 'none.sp'}\n")
