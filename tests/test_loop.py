import pathlib
import types

import numpy as np
import pytest

from bench import measure
from bench import transistor_loop as loop
from bench.measure import MeasurementError
from model import loop as model_loop
from model import trim
from model.blocks import Blocks
from model.plant import Plant

PS = 1e-12
T = loop.T_REF
VDD = 0.7
CASES = pathlib.Path(__file__).parent / "cases"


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


@pytest.mark.parametrize("fitted, message", [(True, "still moves"), (False, "drifts")])
def test_settle_figures_fails_on_drift_after_settling(fitted, message):
    errors = decay(300, -625 * PS, 0.0, 20.0)
    errors[-60:] += 0.07 * PS * np.arange(60)
    with pytest.raises(MeasurementError, match=message):
        loop.settle_figures(errors, fitted=fitted)


def test_settle_figures_unfitted_reads_the_median_of_a_held_tail():
    errors = decay(300, 625 * PS, 0.2 * PS, 20.0)
    errors[-32::2] += 0.1 * PS
    result = loop.settle_figures(errors, held=32, tolerance=0.25 * PS, fitted=False)
    assert result["offset"] == pytest.approx(0.25 * PS, abs=1e-15)
    assert not result["tail"]["fitted"]


def test_settle_figures_fails_on_an_error_that_grows():
    errors = -625 * PS * 1.02 ** np.arange(200)
    with pytest.raises(MeasurementError):
        loop.settle_figures(errors)


def test_settle_figures_fails_on_a_reversed_record():
    with pytest.raises(MeasurementError):
        loop.settle_figures(decay(300, -625 * PS, 0.0, 20.0)[::-1])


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


# static offset on the tail

def tail(cycles, offset, amplitude, tau):
    k = np.arange(cycles)
    return offset + amplitude * np.exp(-k / tau)


def test_tail_end_of_a_held_tail_is_its_median():
    errors = np.full(40, 1.5 * PS)
    errors[::2] += 0.2 * PS
    result = loop.tail_end(errors)
    assert not result["fitted"]
    assert result["offset"] == pytest.approx(1.6 * PS, abs=1e-15)


@pytest.mark.parametrize("offset, amplitude, tau", [(0.5, 1.5, 40.0), (0.5, -1.5, 40.0), (-1.4, 0.9, 25.0),
                                                     (1.0, -3.0, 15.0)])
def test_tail_end_of_a_moving_tail_is_its_fitted_end(offset, amplitude, tau):
    errors = tail(48, offset * PS, amplitude * PS, tau)
    errors[::2] += 0.02 * PS
    result = loop.tail_end(errors)
    assert result["fitted"]
    assert result["offset"] == pytest.approx((offset + 0.01) * PS, abs=0.02 * PS)
    assert result["tau"] == pytest.approx(tau, rel=0.1)
    # the median of the last cycles is further off than the tolerance
    assert abs(np.median(errors[-32:]) - offset * PS) > loop.OFFSET_TOLERANCE


def overshoot(cycles, offset, peak, tau):
    """A 625 ps step answered within about 50 cycles, then the integral path's slow tail from its overshoot."""
    k = np.arange(cycles)
    return offset + np.where(k < 50, 625 * PS * np.cos(np.pi * k / 50) * np.exp(-k / 25),
                             peak * np.exp(-(k - 50) / tau))


@pytest.mark.parametrize("offset, peak", [(0.6, -75.0), (-1.1, 60.0)])
def test_settle_figures_reads_the_end_of_a_tail_that_still_moves(offset, peak):
    errors = overshoot(300, offset * PS, peak * PS, 45.0)
    result = loop.settle_figures(errors)
    assert result["tail"]["fitted"]
    assert result["tail"]["tau"] == pytest.approx(45.0, rel=0.02)
    assert result["offset"] == pytest.approx(offset * PS, abs=0.02 * PS)
    # the median of the held cycles lies further off than the tolerance, on the side of the tail
    assert (result["held_median"] - offset * PS) * np.sign(peak) > loop.OFFSET_TOLERANCE


def quickening(cycles, offset, start, gain):
    """A tail whose time constant falls from 35 + gain x 70 cycles at 70 ps to 35 cycles near its end."""
    errors = np.empty(cycles)
    left = start
    for k in range(cycles):
        errors[k] = offset + left
        left -= left / (35.0 + gain * abs(left) / PS)
    return errors


@pytest.mark.parametrize("gain", [0.5, 1.0, 2.0])
def test_settling_stops_on_a_quickening_tail_near_its_end(gain):
    errors = np.concatenate((overshoot(50, 0.9 * PS, 70 * PS, 40.0), quickening(400, 0.9 * PS, 70 * PS, gain)))
    for cycles in range(96, len(errors), 16):
        try:
            result = loop.settle_figures(errors[:cycles])
            break
        except MeasurementError:
            continue
    else:
        pytest.fail("the record never gave a static offset")
    assert result["tail"]["fitted"]
    assert result["offset"] == pytest.approx(0.9 * PS, abs=0.25 * PS)
    assert abs(errors[cycles - 1] - result["offset"]) <= loop.FIT_REACH


def test_a_fit_far_from_the_end_of_a_quickening_tail_is_refused():
    errors = quickening(400, 0.9 * PS, 70 * PS, 2.0)[200:248]
    with pytest.raises(MeasurementError, match="lies"):
        loop.decay_fit(errors)


def test_settle_figures_of_a_converged_tail_reads_the_held_value():
    result = loop.settle_figures(decay(300, 625 * PS, -1.2 * PS, 15.0))
    assert not result["tail"]["fitted"]
    assert result["offset"] == pytest.approx(-1.2 * PS, abs=1e-15)


@pytest.mark.parametrize("errors", [
    0.5 * PS + 0.03 * PS * np.arange(48),
    tail(48, 0.5 * PS, 0.1 * PS, -30.0),
    tail(48, 0.5 * PS, 1.5 * PS, 40.0)[::-1],
    tail(48, 0.5 * PS, 1.5 * PS, 200.0),
])
def test_tail_end_refuses_a_tail_that_still_moves(errors):
    with pytest.raises(MeasurementError, match="still moves"):
        loop.tail_end(errors)


def test_tail_end_refuses_a_tail_that_is_no_decay():
    errors = 0.5 * PS + 0.8 * PS * np.sin(2 * np.pi * np.arange(48) / 12)
    with pytest.raises(MeasurementError):
        loop.tail_end(errors)


@pytest.mark.parametrize("errors", [np.zeros(31), np.array([np.nan] * 48), np.zeros((8, 8)), np.array([])])
def test_tail_end_bad_record_raises(errors):
    with pytest.raises(MeasurementError):
        loop.tail_end(errors)


def test_a_settling_record_whose_tail_still_moves_is_refused():
    k = np.arange(200)
    errors = 0.5 * PS - 625 * PS * np.exp(-k / 5.0) + 0.06 * PS * np.maximum(k - 150, 0)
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

def model_response(cycles=100):
    errors = decay(cycles, -625 * PS, 0.0, 15.0)
    vints = 0.33 - 1e-3 * (1 - np.exp(-np.arange(cycles) / 30.0))
    return errors, vints


def test_agreement_known_answer_both_orders():
    model_errors, model_vints = model_response()
    phase, vint = loop.agreement(1.1 * model_errors, model_vints, 0.33, model_errors, model_vints)
    assert phase == pytest.approx(10.0)
    assert vint == pytest.approx(0.0, abs=1e-9)
    changed = 0.33 + 0.75 * (model_vints - 0.33)
    phase, vint = loop.agreement(model_errors, changed, 0.33, model_errors, model_vints)
    assert phase == pytest.approx(0.0, abs=1e-9)
    assert vint == pytest.approx(25.0, rel=1e-3)


def test_agreement_sign_flip_reads_double():
    model_errors, model_vints = model_response()
    phase, vint = loop.agreement(-model_errors, model_vints, 0.33, model_errors, model_vints)
    assert phase == pytest.approx(200.0)
    _, vint = loop.agreement(model_errors, 0.66 - model_vints, 0.33, model_errors, model_vints)
    assert vint == pytest.approx(200.0)


def test_agreement_of_a_reversed_trace_fails_the_row():
    model_errors, model_vints = model_response()
    phase, vint = loop.agreement(model_errors[::-1], model_vints[::-1], 0.33, model_errors, model_vints)
    assert phase > 90
    assert vint > 90


@pytest.mark.parametrize("cut", [1, 0])
def test_agreement_too_short_raises(cut):
    model_errors, model_vints = model_response()
    with pytest.raises(MeasurementError):
        loop.agreement(model_errors[:cut], model_vints[:cut], 0.33, model_errors, model_vints)


def test_agreement_garbled_raises():
    model_errors, model_vints = model_response()
    garbled = model_errors.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasurementError):
        loop.agreement(garbled, model_vints, 0.33, model_errors, model_vints)
    with pytest.raises(MeasurementError):
        loop.agreement(model_errors, model_vints[:10], 0.33, model_errors, model_vints)


# cycle table of a settling record

def clock(time_s, edges, period=T):
    """Square clock through 10 ps ramps with rising edges at the given times."""
    voltage = np.zeros_like(time_s)
    for edge in edges:
        rise = np.clip((time_s - edge) / (10 * PS) + 0.5, 0, 1)
        fall = np.clip((time_s - edge - period / 2) / (10 * PS) + 0.5, 0, 1)
        voltage += VDD * (rise - fall)
    return voltage


def settling_record(errors, enable=20e-9, end_cycles=None, drop=None):
    first = enable + T / 2
    refs = first + T * np.arange(len(errors))
    fbs = refs + np.asarray(errors)
    earlier = fbs[0] - T * np.arange(1, 6)[::-1]
    if drop is not None:
        refs = np.delete(refs, drop)
    cycles = len(errors) if end_cycles is None else end_cycles
    time_s = np.arange(0, first + cycles * T, 1 * PS)
    vint = 0.33 + 1e-6 * time_s / T
    vprop = np.full_like(time_s, 0.35)
    return {"time": time_s, "v(ref)": clock(time_s, [8e-9] + list(refs)), "v(fb)": clock(time_s, list(earlier) + list(fbs)),
            "v(vint)": vint, "v(vprop)": vprop}


def test_cycle_table_known_answer():
    errors = np.array([-625, -500, -380, -250, -120, -40, 0, 20]) * PS
    table = loop.cycle_table(settling_record(errors), VDD, 20e-9)
    assert table["errors"] == pytest.approx(errors, abs=0.05 * PS)
    assert table["time"][0] == pytest.approx(20e-9 + T / 2, abs=0.05 * PS)
    # vint is read half a period after each reference edge, and at enable for the start
    assert table["vint"][0] == pytest.approx(0.33 + 1e-6 * (20e-9 + T) / T, abs=1e-9)
    assert table["vint_start"] == pytest.approx(0.33 + 1e-6 * 20e-9 / T, abs=1e-9)


def test_cycle_table_keeps_the_sign_of_the_error():
    errors = np.array([300, 200, 100, 50]) * PS
    table = loop.cycle_table(settling_record(errors), VDD, 20e-9)
    assert np.all(table["errors"] > 0)
    assert table["errors"][0] == pytest.approx(300 * PS, abs=0.05 * PS)


def test_cycle_table_leaves_out_the_probe_before_enable():
    errors = np.full(6, -100 * PS)
    table = loop.cycle_table(settling_record(errors), VDD, 20e-9)
    assert len(table["errors"]) == 6
    assert table["time"][0] > 20e-9


def test_cycle_table_miscounted_period_raises():
    errors = np.full(8, -100 * PS)
    with pytest.raises(MeasurementError, match="period"):
        loop.cycle_table(settling_record(errors, drop=4), VDD, 20e-9)


def test_cycle_table_truncated_record_raises():
    errors = np.full(8, -100 * PS)
    record = settling_record(errors)
    short = {name: values[record["time"] < 19e-9] for name, values in record.items()}
    with pytest.raises(MeasurementError):
        loop.cycle_table(short, VDD, 20e-9)


def test_cycle_table_reversed_time_raises():
    errors = np.full(8, -100 * PS)
    record = settling_record(errors)
    record["time"] = record["time"][::-1].copy()
    with pytest.raises(MeasurementError):
        loop.cycle_table(record, VDD, 20e-9)


# alignment at enable

def test_align_known_answer():
    fb = 1e-9 + 2.51e-9 * np.arange(6)
    placed = loop.align(fb, 2.51e-9, 20e-9, [loop.STEP] * 4, T, 7 * PS)
    # the first fb edge whose stepped reference leaves half a period after 20 ns
    assert placed["fb"] == pytest.approx(1e-9 + 2.51e-9 * 8)
    assert placed["nodes"] == pytest.approx(placed["fb"] + loop.STEP + T * np.arange(4))
    assert placed["sources"] == pytest.approx(placed["nodes"] - 7 * PS)
    assert placed["enable"] == pytest.approx(placed["nodes"][0] - T / 2)
    assert placed["enable"] >= 20e-9


def test_align_follows_the_fb_period_and_the_lead():
    fb = 3e-9 + 2.49e-9 * np.arange(4)
    offsets = [0.0, 0.0, -loop.LEAD, -loop.LEAD]
    placed = loop.align(fb, 2.49e-9, 20e-9, offsets, 2.49e-9, 0.0)
    assert np.diff(placed["nodes"]) == pytest.approx([2.49e-9, 2.49e-9 - loop.LEAD, 2.49e-9])
    assert (placed["fb"] - fb[-1]) / 2.49e-9 == pytest.approx(round((placed["fb"] - fb[-1]) / 2.49e-9))


@pytest.mark.parametrize("fb, period", [([1e-9], 2.5e-9), ([1e-9, 3.5e-9], 0.0), ([3.5e-9, 1e-9], 2.5e-9),
                                        ([1e-9, np.nan], 2.5e-9)])
def test_align_bad_input_raises(fb, period):
    with pytest.raises(MeasurementError):
        loop.align(fb, period, 20e-9, [0.0], T, 0.0)


@pytest.mark.parametrize("offsets", [(loop.STEP, loop.STEP), (0.0, 0.0)])
def test_settling_alignment_after_a_computed_start(offsets):
    time_s = np.arange(0.0, loop.START_OFF - T, 0.5 * PS)
    fb_edges = 0.7e-9 + 2.51e-9 * np.arange(4)
    data = {"time": time_s, "v(ref)": clock(time_s, [loop.START_PROBE + 9 * PS]), "v(fb)": clock(time_s, fb_edges)}
    placed, lag, fb_period = loop.settling_alignment(data, VDD, offsets)
    assert lag == pytest.approx(9 * PS, abs=0.05 * PS)
    assert fb_period == pytest.approx(2.51e-9, abs=0.05 * PS)
    assert loop.START_OFF <= placed["enable"] < loop.START_OFF + 2.51e-9
    assert placed["nodes"][0] - placed["fb"] == pytest.approx(offsets[0], abs=0.05 * PS)
    assert placed["sources"][0] == pytest.approx(placed["nodes"][0] - lag)


def test_settling_alignment_with_too_few_fb_edges_raises():
    time_s = np.arange(0.0, loop.START_OFF - T, 0.5 * PS)
    data = {"time": time_s, "v(ref)": clock(time_s, [loop.START_PROBE]), "v(fb)": clock(time_s, [3e-9, 5.5e-9])}
    with pytest.raises(MeasurementError, match="too few"):
        loop.settling_alignment(data, VDD)


def test_probe_lag_known_and_two_edges_raise():
    time_s = np.arange(0, 17e-9, 1 * PS)
    assert loop.probe_lag(time_s, clock(time_s, [loop.PROBE + 6 * PS]), VDD) == pytest.approx(6 * PS, abs=0.05 * PS)
    with pytest.raises(MeasurementError):
        loop.probe_lag(time_s, clock(time_s, [loop.PROBE, loop.PROBE + 4e-9]), VDD)
    with pytest.raises(MeasurementError):
        loop.probe_lag(time_s, np.zeros_like(time_s), VDD)


def test_pulse_points_out_of_order_or_late_raise():
    assert loop.pulse_points([8e-9], VDD, 20e-9)[1] == (8e-9 - loop.EDGE / 2, 0.0)
    with pytest.raises(MeasurementError):
        loop.pulse_points([8e-9, 7e-9], VDD, 20e-9)
    with pytest.raises(MeasurementError):
        loop.pulse_points([19e-9], VDD, 20e-9)


# ring tables of the behavioural ring

@pytest.fixture(scope="module")
def blocks():
    return Blocks.load(CASES / "blocks_tt_25c.json")


def piecewise(x, xs, ys):
    return np.interp(x, xs, ys)


def test_band_tables_follow_the_plant(blocks):
    curve = blocks.ring.band(14)
    tables = loop.band_tables(blocks, 14)
    vcm = blocks.ring.vcm
    for vint, vprop in [(0.3345, 0.35), (0.30, 0.55), (0.40, 0.15), (0.3345, 0.42)]:
        value = piecewise(vint, tables["vint"], tables["f_int"]) + piecewise(vprop, tables["vprop"], tables["f_prop"])
        assert value == pytest.approx(curve.frequency(vint, vprop), rel=2e-5)
    slope = np.interp(vcm, tables["vprop"][1:], np.diff(tables["f_prop"]) / np.diff(tables["vprop"]))
    assert slope == pytest.approx(curve.kvp(vcm), rel=0.02)


def test_varactor_charges_give_the_plant_capacitance(blocks):
    varactor = blocks.ring.varactor_of(14)
    charges = loop.varactor_charges(blocks, 14, {"vint": 0.3345, "vprop": 0.35}, VDD)
    for node, load, start in (("vint", varactor.cint, 0.3345), ("vprop", varactor.cprop, 0.35)):
        voltages, charge = charges[node]
        assert np.interp(start, voltages, charge) == pytest.approx(0.0, abs=1e-22)
        for v in (start - 0.05, start, start + 0.05, 0.0, 0.69):
            slope = (np.interp(v + 1e-3, voltages, charge) - np.interp(v - 1e-3, voltages, charge)) / 2e-3
            assert slope == pytest.approx(load(v), rel=0.01)


# preset against the trim

def test_run_refuses_a_preset_that_is_not_the_trim(blocks):
    result = trim.calibrate(Plant(blocks, 1))
    preset = {"mode": 1, "n": 16, "band": result.band, "icode": result.icode + 1, "pcode": result.pcode,
              "vint": 0.3345, "vprop": 0.35}
    failures = loop.run(None, blocks, result, preset)
    assert failures and "icode" in failures[0]


# model side of the ten-cycle comparison

@pytest.fixture(scope="module")
def trimmed_preset(blocks):
    result = trim.calibrate(Plant(blocks, 1))
    return {"mode": 1, "n": 16, "band": result.band, "icode": result.icode, "pcode": result.pcode,
            "vint": model_loop.locked_vint(blocks, 1, result.band), "vprop": blocks.filter.vcm_v}


def test_model_in_lock_holds_without_a_step(blocks, trimmed_preset):
    errors = loop.model_in_lock(blocks, trimmed_preset, 0.0, trimmed_preset["vprop"])
    assert len(errors) == loop.TEN + 1
    assert np.max(np.abs(errors)) < 0.05 * PS


def test_model_in_lock_follows_the_step_each_way(blocks, trimmed_preset):
    later = loop.model_in_lock(blocks, trimmed_preset, 300 * PS, trimmed_preset["vprop"])
    earlier = loop.model_in_lock(blocks, trimmed_preset, -300 * PS, trimmed_preset["vprop"])
    assert 0.35 < later[-1] / (300 * PS) < 0.45
    assert 0.32 < -earlier[-1] / (300 * PS) < 0.42
    assert np.all(np.diff(later) < 0) and np.all(np.diff(earlier) > 0)


def test_model_from_the_runs_offset_vint_is_out_of_lock(blocks, trimmed_preset):
    # the uic start leaves the transistor run's vint about 1.4 mV above the preset at tt_25c
    drifting, _ = loop.model_step(blocks, trimmed_preset, 0.0, loop.TEN + 1, trimmed_preset["vint"] + 1.4e-3,
                                  trimmed_preset["vprop"])
    assert drifting[-1] < -10 * PS


# ring edges counted in each fb period

def test_a_dropped_ring_edge_reads_as_a_count_error():
    ring = np.arange(0, 200) * (T / 16)
    fb = ring[::16][:10]
    assert measure.count_error(measure.edges_per_period(ring, fb), 16) == 0
    dropped = np.delete(ring, 40)
    assert measure.count_error(measure.edges_per_period(dropped, fb), 16) == 1


def test_window_mean_removes_the_ring_ripple():
    time_s = np.arange(0, 10e-9, 1 * PS)
    vint = 0.33 + 1e-3 * time_s / 10e-9 + 0.3e-3 * np.sin(2 * np.pi * 6.4e9 * time_s + 0.4)
    centres = np.array([2e-9, 5e-9, 7.5e-9])
    means = loop.window_mean(time_s, vint, centres, T / 4)
    assert means == pytest.approx(0.33 + 1e-3 * centres / 10e-9, abs=2e-6)
    assert np.max(np.abs(np.interp(centres, time_s, vint) - means)) > 50e-6
    with pytest.raises(MeasurementError):
        loop.window_mean(time_s, vint, [9.9e-9], T / 4)


# step check

def test_largest_differences_known_answer_both_orders():
    first = {"errors": np.linspace(-625, 0, 30) * PS, "vint": np.linspace(0.33, 0.329, 30)}
    second = {"errors": first["errors"] + np.where(np.arange(30) == 7, 0.4 * PS, 0.0), "vint": first["vint"] - 2e-6}
    for a, b in ((first, second), (second, first)):
        phase, vint, count = loop.largest_differences(a, b)
        assert phase == pytest.approx(0.4 * PS, abs=1e-17)
        assert vint == pytest.approx(2e-6, rel=1e-6)
        assert count == 30


def test_largest_differences_short_or_garbled_raises():
    first = {"errors": np.zeros(30), "vint": np.zeros(30)}
    with pytest.raises(MeasurementError):
        loop.largest_differences(first, {"errors": np.zeros(5), "vint": np.zeros(5)})
    with pytest.raises(MeasurementError):
        loop.largest_differences(first, {"errors": np.zeros(30), "vint": np.zeros(8)})
    garbled = {"errors": np.zeros(30), "vint": np.full(30, np.nan)}
    with pytest.raises(MeasurementError):
        loop.largest_differences(first, garbled)


# behavioural reference, as the deck's B source computes it from the DC settings (ns)

def reference_wave(time_s, settings):
    ns = time_s * 1e9
    phase = (ns - settings["vref_start"]) / settings["vref_period"] + settings["vref_lead"] * (ns > settings["vref_step"])
    return VDD / 2 * (1 + np.tanh(40 * np.sin(2 * np.pi * phase))) * (ns > settings["vref_gate"])


def test_reference_settings_place_the_edges_and_the_step():
    first, period = 21.3e-9, 2.502e-9
    settings = loop.reference_settings(first, period, loop.LEAD, first + (loop.WARM - 0.25) * period)
    time_s = np.arange(15e-9, first + 12 * period, 0.5 * PS)
    wave = reference_wave(time_s, settings)
    edges = measure.clean_rises(time_s, wave, VDD / 2, 0.3 * VDD)
    # the early step brings a thirteenth edge inside the record
    expected = first + period * np.arange(13) - loop.LEAD * (np.arange(13) >= loop.WARM)
    assert edges == pytest.approx(expected, abs=0.2 * PS)
    # the gate opens and the step comes in while the wave is low
    for at in (settings["vref_gate"], settings["vref_step"]):
        near = np.abs(time_s * 1e9 - at) < 0.01
        assert np.max(wave[near]) < 1e-9


def test_reference_settings_without_a_step():
    settings = loop.reference_settings(21.3e-9, loop.T_REF)
    time_s = np.arange(15e-9, 60e-9, 0.5 * PS)
    edges = measure.clean_rises(time_s, reference_wave(time_s, settings), VDD / 2, 0.3 * VDD)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, loop.T_REF), abs=0.2 * PS)
    assert edges[0] == pytest.approx(21.3e-9, abs=0.2 * PS)


# relock after enable

def drifting(drift, count=loop.MEASURED, period=2.5015e-9, first=21.3e-9, start=0.4 * PS):
    """Reference node edges at period, and fb edges whose error grows by drift a cycle."""
    refs = first + period * np.arange(count)
    fbs = refs + start + drift * np.arange(count)
    earlier = fbs[0] - (period + drift) * np.arange(1, 4)[::-1]
    return refs, np.concatenate((earlier, fbs))


@pytest.mark.parametrize("drift", [1.3 * PS, -3.0 * PS, 0.6 * PS])
def test_relock_removes_a_warm_drift_exactly(drift):
    refs, fbs = drifting(drift)
    last_source = refs[-1] - 1.2 * PS
    relocked = loop.relock(refs, fbs, loop.MEASURED, last_source)
    assert relocked["period"] == pytest.approx(2.5015e-9 + drift, abs=1e-6 * PS)
    assert relocked["drift"] == pytest.approx(drift, abs=1e-6 * PS)
    assert relocked["error"] == pytest.approx(0.4 * PS + drift * (loop.MEASURED - 1), abs=1e-6 * PS)
    assert relocked["first"] == pytest.approx(last_source + 2.5015e-9 + drift, abs=1e-6 * PS)

    # fb runs on at its period, and the reference from its last edge at the relocked period
    following = refs[-1] + relocked["period"] * np.arange(1, 8)
    fb_following = fbs[-1] + (2.5015e-9 + drift) * np.arange(1, 8)
    assert fb_following - following == pytest.approx(np.full(7, relocked["error"]), abs=1e-6 * PS)


def test_relock_keeps_the_sign_of_the_drift_both_ways():
    later = loop.relock(*drifting(2 * PS), loop.MEASURED, 30e-9)
    earlier = loop.relock(*drifting(-0.5 * PS), loop.MEASURED, 30e-9)
    assert later["period"] - earlier["period"] == pytest.approx(2.5 * PS, abs=1e-6 * PS)
    assert later["drift"] > 0 > earlier["drift"]


def test_relock_follows_the_last_periods():
    refs, fbs = drifting(0.0)
    fbs[-1] += 3 * PS
    relocked = loop.relock(refs, fbs, loop.MEASURED, 30e-9)
    assert relocked["period"] == pytest.approx(2.5015e-9 + 3 * PS / loop.RELOCK_INTERVALS, abs=1e-6 * PS)
    assert relocked["error"] == pytest.approx(3.4 * PS, abs=1e-6 * PS)


def test_relock_with_too_few_cycles_raises():
    refs, fbs = drifting(1.3 * PS)
    with pytest.raises(MeasurementError):
        loop.relock(refs, fbs, loop.RELOCK_INTERVALS, 30e-9)
    with pytest.raises(MeasurementError):
        loop.relock(refs[:-1], fbs, loop.MEASURED, 30e-9)


def test_relock_garbled_or_unlocked_raises():
    refs, fbs = drifting(1.3 * PS)
    with pytest.raises(MeasurementError):
        loop.relock(refs, np.where(np.arange(len(fbs)) == 4, np.nan, fbs), loop.MEASURED, 30e-9)
    with pytest.raises(MeasurementError):
        loop.relock(refs[::-1], fbs, loop.MEASURED, 30e-9)
    with pytest.raises(MeasurementError):
        loop.relock(refs, fbs + T / 2, loop.MEASURED, 30e-9)
    with pytest.raises(MeasurementError):
        loop.relock(refs, fbs, loop.MEASURED, np.nan)


def test_relocked_reference_wave_stays_low_at_the_stop_and_steps_later():
    period, drift, lag = 2.5015e-9, 1.3 * PS, 1.2 * PS
    sources = 21.3e-9 + period * np.arange(loop.MEASURED)
    before = loop.reference_settings(sources[0], period)
    refs, fbs = drifting(drift, first=sources[0] + lag)
    relocked = loop.relock(refs, fbs, loop.MEASURED, sources[-1])
    first, new_period = relocked["first"], relocked["period"]
    after = loop.reference_settings(first, new_period, loop.LEAD, first + (loop.WARM - 0.25) * new_period)
    after["vref_gate"] = before["vref_gate"]
    stop = sources[-1] + 0.75 * period

    time_s = np.arange(15e-9, first + (loop.WARM + 4) * new_period, 0.5 * PS)
    wave = np.where(time_s <= stop, reference_wave(time_s, before), reference_wave(time_s, after))
    near = np.abs(time_s - stop) < 20 * PS
    assert np.max(wave[near]) < 1e-9
    edges = measure.clean_rises(time_s, wave, VDD / 2, 0.3 * VDD)
    # the early step brings one more edge inside the record
    k = np.arange(loop.WARM + 5)
    expected = np.concatenate((sources, first + new_period * k - loop.LEAD * (k >= loop.WARM)))
    assert edges == pytest.approx(expected, abs=0.2 * PS)


def test_a_stalled_settling_run_moves_on_to_the_next_step_and_method():
    tried = []

    def attempt(step, method):
        tried.append((step, method))
        if step > 3e-12:
            raise loop.spicerun.SimulationError("ngspice reported 'Timestep too small; time = 9.5e-08'")
        return {}

    result = loop.with_steps("settling run", attempt)
    assert tried == [(10e-12, "gear"), (5e-12, "gear"), (5e-12, "trap"), (3e-12, "trap")]
    assert (result["step"], result["method"]) == (3e-12, "trap")


def test_a_settling_run_that_fails_otherwise_is_not_tried_again():
    tried = []

    def attempt(step, method):
        tried.append((step, method))
        raise loop.spicerun.SimulationError("ngspice stopped early (exit 1)")

    with pytest.raises(loop.spicerun.SimulationError, match="exit 1"):
        loop.with_steps("settling run", attempt)
    assert tried == [(10e-12, "gear")]


class StartRun:
    """PipeRun stand-in whose first advance fails for the options listed in `failing`."""

    started = []
    failing = {}

    def __init__(self, corner, name, body, niceness=0, priority=None):
        self.body = body
        StartRun.started.append(body)

    def advance(self, until, vectors):
        message = StartRun.failing.get(self.body)
        if message:
            raise loop.spicerun.SimulationError(message)
        return {"time": np.array([0.0, until])}

    def close(self):
        return 2.0


@pytest.fixture
def start_runs(monkeypatch):
    monkeypatch.setattr(loop, "PipeRun", StartRun)
    monkeypatch.setattr(loop, "note", lambda text: None)
    StartRun.started = []
    return StartRun


def test_a_computed_start_that_fails_moves_on_to_the_next_options(start_runs):
    start_runs.failing = {loop.HELD_OPTIONS[0]: "ngspice reported 'run simulation(s) aborted'",
                          loop.HELD_OPTIONS[1]: "ngspice reported 'Error: iteration limit reached'"}
    run, early, options, spent = loop.computed_start(None, "start", lambda options: options, 1e-9)
    assert start_runs.started == list(loop.HELD_OPTIONS[:3])
    assert options == loop.HELD_OPTIONS[2]
    assert spent == 4.0
    assert early["time"][-1] == 1e-9


def test_a_computed_start_that_fails_at_every_options_raises(start_runs):
    start_runs.failing = {options: "ngspice reported 'run simulation(s) aborted'" for options in loop.HELD_OPTIONS}
    with pytest.raises(loop.spicerun.SimulationError, match="aborted"):
        loop.computed_start(None, "start", lambda options: options, 1e-9)
    assert start_runs.started == list(loop.HELD_OPTIONS)


def test_a_computed_start_that_stalls_is_left_to_the_next_step(start_runs):
    start_runs.failing = {loop.HELD_OPTIONS[0]: "ngspice reported 'Timestep too small; time = 3e-09'"}
    with pytest.raises(loop.spicerun.SimulationError, match="Timestep too small"):
        loop.computed_start(None, "start", lambda options: options, 1e-9)
    assert start_runs.started == [loop.HELD_OPTIONS[0]]


def test_the_settling_deck_starts_from_its_operating_point(blocks):
    result = trim.calibrate(Plant(blocks, 1))
    preset = {"mode": 1, "n": 16, "band": result.band, "icode": result.icode, "pcode": result.pcode,
              "vint": 0.33, "vprop": blocks.filter.vcm_v, "rest": ["v(xdut.xpfd.net1)=0.1", "v(xdut.up)=0.7"]}
    corner = type("Corner", (), {"vdd": VDD})()
    deck = loop.settling_deck(corner, blocks, preset, 100e-9, 5e-12, "gear", loop.HELD_OPTIONS[2])
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert tran == [".tran 5.000e-12 1.000000e-07"]
    assert "uic" not in deck
    assert loop.HELD_OPTIONS[2] in deck
    assert ".ic v(xpfd.net1)=0.1" in deck and ".ic v(up)=0.7" in deck
    assert "v(vint)=0.330000" in deck
    probe = next(line for line in deck.splitlines() if line.startswith("Vref_probe"))
    assert f"{loop.START_PROBE - loop.EDGE / 2:.9e} 0 {loop.START_PROBE + loop.EDGE / 2:.9e} {VDD:g}" in probe


def test_held_operating_point_starts_with_the_options_that_carried_it_at_a_corner():
    fast = loop.held_order(types.SimpleNamespace(name="ff_m40c"))
    assert fast[0] == loop.HELD_CARRIED["ff_m40c"]
    assert sorted(fast) == sorted(loop.HELD_OPTIONS)
    assert loop.held_order(types.SimpleNamespace(name="tt_25c")) == loop.HELD_OPTIONS


def test_settling_deck_starts_with_the_step_that_carried_it_at_a_corner(monkeypatch):
    monkeypatch.setattr(loop, "STEPS_CARRIED", {"ff_m40c": (3e-12, "trap")})
    fast = loop.settling_steps(types.SimpleNamespace(name="ff_m40c"))
    assert fast[0] == (3e-12, "trap")
    assert sorted(fast) == sorted(loop.STEPS)
    assert loop.settling_steps(types.SimpleNamespace(name="ss_125c")) == loop.STEPS


def test_held_operating_point_starts_both_monitor_flags_low():
    held = {"xvmon.q_low": 0.336, "xvmon.qb_low": 0.336, "xvmon.q_high": 0.336, "xvmon.qb_high": 0.336,
            "xvmon.q_stack_low": 0.706, "xvmon.tail_low": 0.26, "vint": 0.33}
    resolved = loop.resolved_monitor(held, 0.7)
    assert resolved["xvmon.q_low"] == 0.0 and resolved["xvmon.qb_low"] == 0.7
    assert resolved["xvmon.q_high"] == 0.0 and resolved["xvmon.qb_high"] == 0.7
    assert resolved["xvmon.q_stack_low"] == 0.7 and resolved["xvmon.qb_stack_high"] == 0.7
    assert resolved["xvmon.tail_low"] == 0.26 and resolved["vint"] == 0.33
    assert held["xvmon.q_low"] == 0.336
