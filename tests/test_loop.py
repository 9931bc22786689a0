
import numpy as np
import pytest


from bench import loop
from bench.measure import MeasurementError

PS = 1e-12


def decay(cycles, start, offset, tau):
    k = np.arange(cycles)
    return offset + (start - offset) * np.exp(-k / tau)


# settling figures

def test_settle_figures_known_answer():
    errors = decay(300, -625 * PS, 1.5 * PS, 20.0)
    result = loop.settle_figures(errors)
    first = int(np.ceil(20.0 * np.log(626.5 / 2)))
    assert result["settle"] == pytest.approx(first * loop.T_REF)
    assert result["offset"] == pytest.approx(1.5 * PS, abs=1e-15)
    assert result["lock_error"] == pytest.approx(1.5 * PS, abs=1e-15)


def test_settle_figures_keeps_sign_of_offset():
    result = loop.settle_figures(decay(300, 625 * PS, -3 * PS, 20.0))
    assert result["offset"] == pytest.approx(-3 * PS, abs=1e-15)
    assert result["lock_error"] == pytest.approx(3 * PS, abs=1e-15)


def test_settle_figures_fails_on_drift_after_settling():
    errors = decay(300, -625 * PS, 0.0, 20.0)
    errors[-60:] += 0.07 * PS * np.arange(60)
    with pytest.raises(MeasurementError, match="drifts"):
        loop.settle_figures(errors)


def test_settle_figures_fails_before_held_cycles():
    # the error steps into the 2 ps band 21 cycles before the record ends
    errors = np.zeros(150)
    errors[:129] = 5 * PS
    with pytest.raises(MeasurementError, match="held"):
        loop.settle_figures(errors)


@pytest.mark.parametrize("errors", [np.zeros(40), np.array([np.nan] * 100), np.zeros((10, 10))])
def test_settle_figures_bad_record_raises(errors):
    with pytest.raises(MeasurementError):
        loop.settle_figures(errors)


# correction over the ten cycles after a step

def ten_cycles(start=300 * PS, ratio=0.9):
    return start * ratio ** np.arange(loop.TEN + 1)


def predicted_change(errors, current=10e-6, capacitance=10e-12):
    return current * np.sum(errors[:loop.TEN]) / capacitance


def test_correction_right_paths():
    errors = ten_cycles()
    change = predicted_change(errors)
    result = loop.correction(errors, 0.33, 0.33 + change, 10e-6, 10e-12, errors[-1])
    assert result["sign"] == 1
    assert result["integral_ratio"] == pytest.approx(1.0)
    assert result["proportional_ratio"] == pytest.approx(1.0)


def test_correction_reversed_vint_fails():
    errors = ten_cycles()
    change = predicted_change(errors)
    result = loop.correction(errors, 0.33, 0.33 - change, 10e-6, 10e-12, errors[-1])
    assert result["sign"] == -1
    assert result["integral_ratio"] == pytest.approx(-1.0)


def test_correction_growing_error_fails():
    # a reversed proportional path grows the error by about a tenth a cycle
    errors = ten_cycles(ratio=1.095)
    change = predicted_change(errors)
    model_after = 300 * PS * 0.9 ** loop.TEN
    result = loop.correction(errors, 0.33, 0.33 + change, 10e-6, 10e-12, model_after)
    assert result["sign"] == -1
    assert result["proportional_ratio"] > 2


@pytest.mark.parametrize("factor, sign", [(2.5, -1), (1.9, 1), (0.4, -1), (0.55, 1)])
def test_correction_integral_factor_of_two(factor, sign):
    errors = ten_cycles()
    change = factor * predicted_change(errors)
    assert loop.correction(errors, 0.33, 0.33 + change, 10e-6, 10e-12, errors[-1])["sign"] == sign


@pytest.mark.parametrize("factor, sign", [(2.5, -1), (1.9, 1), (0.4, -1), (0.55, 1)])
def test_correction_proportional_factor_of_two(factor, sign):
    errors = ten_cycles()
    change = predicted_change(errors)
    assert loop.correction(errors, 0.33, 0.33 + change, 10e-6, 10e-12, errors[-1] / factor)["sign"] == sign


def test_correction_swapped_error_sign_fails():
    errors = ten_cycles()
    change = predicted_change(errors)
    assert loop.correction(-errors, 0.33, 0.33 + change, 10e-6, 10e-12, errors[-1])["sign"] == -1


@pytest.mark.parametrize("errors", [ten_cycles()[:-1], np.append(ten_cycles()[:-1], np.nan)])
def test_correction_truncated_or_garbled_raises(errors):
    with pytest.raises(MeasurementError):
        loop.correction(errors, 0.33, 0.331, 10e-6, 10e-12, 100 * PS)


def test_correction_zero_model_raises():
    with pytest.raises(MeasurementError):
        loop.correction(ten_cycles(), 0.33, 0.331, 10e-6, 10e-12, 0.0)


# model agreement

def test_agreement_known_answer_both_orders():
    model_errors = decay(100, -625 * PS, 0.0, 15.0)
    model_vints = 0.33 - 1e-3 * (1 - np.exp(-np.arange(100) / 30.0))
    phase, vint = loop.agreement(1.1 * model_errors, model_vints, 0.33, model_errors, model_vints, 0.33)
    assert phase == pytest.approx(10.0)
    assert vint == pytest.approx(0.0, abs=1e-9)
    changed = 0.33 + 0.75 * (model_vints - 0.33)
    phase, vint = loop.agreement(model_errors, changed, 0.33, model_errors, model_vints, 0.33)
    assert phase == pytest.approx(0.0, abs=1e-9)
    assert vint == pytest.approx(25.0, rel=1e-3)


def test_agreement_sign_flip_reads_double():
    model_errors = decay(100, -625 * PS, 0.0, 15.0)
    vints = np.full(100, 0.33) + np.linspace(0, 1e-3, 100)
    phase, _ = loop.agreement(-model_errors, vints, 0.33, model_errors, vints, 0.33)
    assert phase == pytest.approx(200.0)


def test_agreement_too_short_raises():
    with pytest.raises(MeasurementError):
        loop.agreement([1e-12], [0.33], 0.33, [1e-12], [0.33], 0.33)


# pairing and varactor charge

def test_nearest_pairs_each_target():
    edges = np.array([0.0, 2.5, 5.0, 7.5]) * 1e-9
    targets = np.array([2.4, 5.2, 7.6]) * 1e-9
    assert np.allclose(loop.nearest(edges, targets), [2.5e-9, 5.0e-9, 7.5e-9])


def staircase_ring(capacitance, levels, plateau=2e-9, frequency=6e9, sign=1):
    time = np.arange(0, plateau * len(levels), 1e-12)
    index = np.minimum((time // plateau).astype(int), len(levels) - 1)
    voltage = np.asarray(levels)[index]
    ring_out = 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time)
    charge = capacitance * (voltage - levels[0]) + 5e-15 * np.sin(2 * np.pi * frequency * time)
    current = -sign * np.gradient(charge, time)
    windows = [(k * plateau + 0.3e-9, (k + 1) * plateau) for k in range(len(levels))]
    return time, ring_out, current, windows


def test_varactor_charge_known_capacitance():
    levels = list(0.35 + np.linspace(-0.12, 0.12, 7))
    time, ring_out, current, windows = staircase_ring(200e-15, levels)
    rows = loop.plateau_averages(time, ring_out, {"int": current}, windows, 0.35)
    assert [row["frequency"] for row in rows] == pytest.approx([6e9] * 7, rel=1e-3)
    _, values = loop.fit_charge(levels, [row["int"] for row in rows], 0.35)
    assert values == pytest.approx([200e-15] * 7, rel=0.02)


def test_varactor_charge_wrong_sign_raises():
    levels = list(0.35 + np.linspace(-0.12, 0.12, 7))
    time, ring_out, current, windows = staircase_ring(200e-15, levels, sign=-1)
    rows = loop.plateau_averages(time, ring_out, {"int": current}, windows, 0.35)
    with pytest.raises(MeasurementError):
        loop.fit_charge(levels, [row["int"] for row in rows], 0.35)


def test_varactor_short_plateau_raises():
    levels = [0.3, 0.35, 0.4]
    time, ring_out, current, windows = staircase_ring(200e-15, levels, plateau=0.8e-9)
    with pytest.raises(MeasurementError):
        loop.plateau_averages(time, ring_out, {"int": current}, windows, 0.35)


def test_vint_for_lands_on_target():
    fit = {"f0": 6.45e9, "kvi": 3.7e9, "kvi2": -1.05e10}
    vint = loop.vint_for(fit, 6.4e9, 0.35)
    offset = vint - 0.35
    assert fit["f0"] + fit["kvi"] * offset + fit["kvi2"] * offset ** 2 == pytest.approx(6.4e9, rel=1e-9)
    assert offset < 0
