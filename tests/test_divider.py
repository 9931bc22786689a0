
import numpy as np
import pytest


from bench import divider
from bench.measure import MeasurementError

VDD = 0.7


def clock_edges(count, period=156e-12, start=100e-12):
    return start + period * np.arange(count)


def divided_edges(clock, ratio, delay=40e-12, periods=10):
    return clock[1::ratio][:periods + 1] + delay


@pytest.mark.parametrize("mode, ratio", [(0, 14), (1, 16), (2, 18)])
def test_right_count_reads_zero(mode, ratio):
    clock = clock_edges(12 * ratio)
    assert divider.counted_error(clock, divided_edges(clock, ratio), mode) == 0


def test_dropped_edge_reads_one():
    clock = clock_edges(12 * 16)
    out = divided_edges(clock, 16)
    clock = np.delete(clock, 40)
    assert divider.counted_error(clock, out, 1) == 1


def test_doubled_edge_reads_one():
    clock = clock_edges(12 * 16)
    out = divided_edges(clock, 16)
    clock = np.sort(np.append(clock, clock[70] + 20e-12))
    assert divider.counted_error(clock, out, 1) == 1


def test_wrong_ratio_reads_two():
    clock = clock_edges(12 * 16)
    out = divided_edges(clock, 16)
    assert divider.counted_error(clock, out, 0) == 2
    assert divider.counted_error(clock, out, 2) == 2


def test_stalled_divider_reads_ratio():
    clock = clock_edges(12 * 16)
    out = divided_edges(clock, 16)[:4]
    assert divider.counted_error(clock, out, 1) == 16


def test_out_edges_beyond_clock_raise():
    clock = clock_edges(12 * 16)
    out = divided_edges(clock, 16)
    with pytest.raises(MeasurementError):
        divider.counted_error(clock[:100], out, 1)


def wave(time, period, high=VDD):
    phase = np.mod(time / period, 1)
    return np.where(phase < 0.5, high, 0.0)


def test_rising_edges_ignore_a_glitch():
    time = np.arange(0, 2e-9, 1e-12)
    value = wave(time, 500e-12)
    glitch = (time > 1100e-12) & (time < 1120e-12)
    value[glitch] = 0.3
    value = np.convolve(value, np.ones(5) / 5, mode="same")
    edges = divider.rising_edges(time, value, VDD)
    assert len(edges) == 3
    assert np.allclose(np.diff(edges), 500e-12, atol=2e-12)
