from types import SimpleNamespace

import numpy as np
import pytest


from bench import ring
from bench.measure import MeasurementError

GHZ = 1e9
VDD = 0.7
PERIOD = 1 / 6.4e9
EDGE = 10e-12


def band_table(centres, below, above):
    """Band table in the ring bench's form, from vcm frequencies and spans below and above them, in GHz."""
    below = np.broadcast_to(below, len(centres))
    above = np.broadcast_to(above, len(centres))
    return {band: {-ring.WINDOW: (centre - down) * GHZ, 0.0: centre * GHZ, ring.WINDOW: (centre + up) * GHZ}
            for band, (centre, down, up) in enumerate(zip(centres, below, above))}


def pulses(duties, period=PERIOD, edge=EDGE, level=VDD):
    """A clock whose cycle k rises through level/2 at k periods and falls duties[k] of a period later."""
    times, values = [0.0], [0.0]
    for cycle, duty in enumerate(duties):
        rise = (cycle + 0.5) * period
        fall = rise + duty * period
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, level, level, 0.0]
    times.append((len(duties) + 0.5) * period)
    values.append(0.0)
    return np.array(times), np.array(values)


# overlap, range and centre band

def test_overlap_picks_the_smallest_pair_with_steps_shrinking():
    # steps 0.3, 0.2, 0.1 GHz: pairs read 0.25/0.3, 0.35/0.2 and 0.45/0.1
    result = ring.figures(band_table([7.0, 6.7, 6.5, 6.4], 0.25, 0.3))
    assert result["overlap_ratio"] == pytest.approx(0.25 / 0.3, rel=1e-9)
    assert result["overlap_band"] == 0


def test_overlap_picks_the_smallest_pair_with_steps_growing():
    # steps 0.1, 0.2, 0.3 GHz: pairs read 0.45/0.2, 0.35/0.3 and 0.25/0.3
    result = ring.figures(band_table([7.0, 6.9, 6.7, 6.4], 0.25, 0.3))
    assert result["overlap_ratio"] == pytest.approx(0.25 / 0.3, rel=1e-9)
    assert result["overlap_band"] == 2


def test_overlap_reads_the_slower_band_top_against_the_faster_band_bottom():
    # each band reaches 0.05 GHz above and 0.35 GHz below its vcm frequency, so a reversed
    # overlap (top of the faster band against the bottom of the slower) would read 0.5/0.2 instead
    result = ring.figures(band_table([7.0, 6.8, 6.6], 0.35, 0.05))
    assert result["overlap_ratio"] == pytest.approx(0.2 / 0.2, rel=1e-9)


def test_bands_with_a_gap_read_negative():
    result = ring.figures(band_table([7.0, 6.7, 6.4], 0.1, 0.1))
    assert result["overlap_ratio"] == pytest.approx(-1 / 3, rel=1e-9)


def test_range_and_centre_band():
    result = ring.figures(band_table([8.0, 7.1, 6.5, 6.2], [0.3, 0.2, 0.2, 0.4], [0.5, 0.3, 0.2, 0.1]))
    assert result["fmin_ghz"] == pytest.approx(5.8, rel=1e-9)
    assert result["fmax_ghz"] == pytest.approx(8.5, rel=1e-9)
    assert result["centre_band"] == 2
    assert np.allclose(result["steps"], np.array([0.9, 0.6, 0.3, 0.3]) * GHZ, rtol=1e-9)


# end-band margins and reach

def test_end_band_margins_use_the_step_at_each_end():
    # steps 0.3 GHz at the top and 0.7 GHz at the bottom
    result = ring.figures(band_table([7.8, 7.5, 6.0, 5.3], 1.0, 1.0))
    assert result["margin_high_steps"] == pytest.approx((7.8 - 7.2) / 0.3, rel=1e-9)
    assert result["margin_low_steps"] == pytest.approx((5.6 - 5.3) / 0.7, rel=1e-9)


def test_end_band_margin_is_negative_when_the_band_falls_short():
    result = ring.figures(band_table([7.1, 6.8, 6.5, 5.9], 0.4, 0.4))
    assert result["margin_high_steps"] == pytest.approx((7.1 - 7.2) / 0.3, rel=1e-9)
    assert result["margin_low_steps"] == pytest.approx((5.6 - 5.9) / 0.6, rel=1e-9)


def test_reach_takes_the_short_side_upward():
    # band 1 reaches 0.1 GHz up against a step of 0.2 GHz to its faster neighbour and 0.3 GHz to its slower
    result = ring.figures(band_table([7.0, 6.8, 6.5, 6.4], 0.4, [0.4, 0.1, 0.4, 0.4]))
    assert result["reach_steps"] == pytest.approx(0.5, rel=1e-9)
    assert result["reach_band"] == 1


def test_reach_takes_the_short_side_downward():
    # band 2 reaches 0.03 GHz down against a step of 0.1 GHz to its slower neighbour and 0.3 GHz to its faster
    result = ring.figures(band_table([7.0, 6.8, 6.5, 6.4], [0.4, 0.4, 0.03, 0.4], 0.4))
    assert result["reach_steps"] == pytest.approx(0.3, rel=1e-9)
    assert result["reach_band"] == 2


# tables that must not give figures

def test_a_missing_band_raises():
    table = band_table([7.0, 6.8, 6.6, 6.4], 0.3, 0.3)
    del table[2]
    with pytest.raises(MeasurementError, match="consecutive"):
        ring.figures(table)


def test_a_missing_offset_raises():
    table = band_table([7.0, 6.8, 6.6], 0.3, 0.3)
    del table[1][ring.WINDOW]
    with pytest.raises(MeasurementError, match="lacks"):
        ring.figures(table)


def test_a_single_band_raises():
    with pytest.raises(MeasurementError):
        ring.figures(band_table([6.4], 0.3, 0.3))


def test_a_frequency_that_is_not_finite_raises():
    table = band_table([7.0, 6.8, 6.6], 0.3, 0.3)
    table[1][0.0] = float("nan")
    with pytest.raises(MeasurementError, match="finite"):
        ring.figures(table)


def test_bands_out_of_order_raise():
    with pytest.raises(MeasurementError, match="band 2 is not slower"):
        ring.figures(band_table([7.0, 6.6, 6.8], 0.3, 0.3))


def test_a_band_falling_with_vint_raises():
    with pytest.raises(MeasurementError, match="rise with vint"):
        ring.figures(band_table([7.0, 6.8, 6.6], -0.3, -0.3))


# gains from stepped runs

def fake_corner():
    return SimpleNamespace(vdd=VDD, vcm=VDD / 2, name="tt_25c")


def test_supply_gain_divides_by_the_whole_step(monkeypatch):
    # the ring runs 6.40 GHz at vdd and rises 3.9 GHz/V with its own supply
    def runs(corner, band, points, estimate=None):
        assert all(point[:2] == (corner.vcm, corner.vcm) for point in points)
        return [(6.4e9 + 3.9e9 * (point[2] - corner.vdd), 1e-3) for point in points]

    monkeypatch.setattr(ring, "ring_runs", runs)
    assert ring.supply_gain(fake_corner(), 14) == pytest.approx(3.9e9, rel=1e-9)
    assert ring.supply_gain(fake_corner(), 14, step=0.02) == pytest.approx(3.9e9, rel=1e-9)


def test_supply_gain_keeps_its_sign(monkeypatch):
    def runs(corner, band, points, estimate=None):
        return [(6.4e9 - 1.5e9 * (point[2] - corner.vdd), 1e-3) for point in points]

    monkeypatch.setattr(ring, "ring_runs", runs)
    assert ring.supply_gain(fake_corner(), 14) == pytest.approx(-1.5e9, rel=1e-9)


def test_slope_rejects_a_bad_input():
    assert ring.slope(6.473e9, 6.511e9, 0.01) == pytest.approx(3.8e9, rel=1e-9)
    for low, high, span in ((6.4e9, float("nan"), 0.02), (6.4e9, 6.5e9, 0.0), (6.4e9, 6.5e9, -0.02),
                            (None, 6.5e9, 0.02), ("6.4e9", "garbled", 0.02)):
        with pytest.raises(MeasurementError):
            ring.slope(low, high, span)


def test_gains_read_kvi_from_the_table_and_kvp_from_the_run(monkeypatch):
    table = band_table([7.0, 6.4, 6.0], [0.6, 0.5, 0.4], [0.3, 0.25, 0.2])

    def runs(corner, band, points, estimate=None):
        return [(6.4e9 + 3.0e9 * (point[1] - corner.vcm), 1.8e-3 + point[1]) for point in points]

    monkeypatch.setattr(ring, "ring_runs", runs)
    kvi, kvp, power = ring.gains(fake_corner(), 1, table)
    assert kvi == pytest.approx(0.75e9 / (2 * ring.WINDOW), rel=1e-9)
    assert kvp == pytest.approx(3.0e9, rel=1e-9)
    assert power == pytest.approx(1.8e-3 + VDD / 2, rel=1e-9)


# duty reading and its settling

def test_duty_of_a_steady_clock():
    time, voltage = pulses([0.48] * 400)
    late, early = ring.settled_duty(time, voltage, VDD / 2, time[-1] - PERIOD)
    assert late == pytest.approx(48.0, abs=1e-6)
    assert early == pytest.approx(48.0, abs=1e-6)


def test_duty_is_the_high_share_not_the_low_share():
    time, voltage = pulses([0.3] * 400)
    assert ring.settled_duty(time, voltage, VDD / 2, time[-1] - PERIOD)[0] == pytest.approx(30.0, abs=1e-6)


def test_duty_reads_the_late_window_of_a_settled_loop():
    # the duty falls from 46% towards 50.5% with a 3 ns time constant and has settled well before the windows
    duties = 0.505 - 0.045 * np.exp(-np.arange(1000) * PERIOD / 3e-9)
    time, voltage = pulses(duties)
    late, early = ring.settled_duty(time, voltage, VDD / 2, time[-1] - PERIOD)
    assert late == pytest.approx(50.5, abs=0.01)
    assert abs(late - early) < ring.DUTY_SETTLED


def test_duty_still_moving_raises():
    # 0.2 percentage points a window of 5 ns
    duties = 0.46 + 0.002 * np.arange(1000) * PERIOD / ring.DUTY_WINDOW
    time, voltage = pulses(duties)
    with pytest.raises(MeasurementError, match="not settled"):
        ring.settled_duty(time, voltage, VDD / 2, time[-1] - PERIOD)


def test_duty_with_a_step_between_the_windows_raises():
    # 49.0% in the window before the last and 49.2% in the last
    cycles = int(round(2 * ring.DUTY_WINDOW / PERIOD)) + 40
    duties = np.where(np.arange(cycles) < cycles - 34, 0.490, 0.492)
    time, voltage = pulses(duties)
    with pytest.raises(MeasurementError, match="not settled"):
        ring.settled_duty(time, voltage, VDD / 2, time[-1] - PERIOD)


def test_a_record_shorter_than_the_two_windows_raises():
    time, voltage = pulses([0.5] * 50)
    with pytest.raises(MeasurementError, match="does not cover"):
        ring.settled_duty(time, voltage, VDD / 2, time[-1])


def test_a_clock_that_stops_in_the_last_window_raises():
    time, voltage = pulses([0.5] * 400)
    stop = time[-1] + 3e-9
    time = np.append(time, stop)
    voltage = np.append(voltage, 0.0)
    with pytest.raises(MeasurementError, match="stopped"):
        ring.settled_duty(time, voltage, VDD / 2, stop)


def test_duty_run_reads_the_buffer_output(monkeypatch):
    clock_time, clock = pulses([0.493] * 300, period=1e-10)
    ring_time, ring_out = pulses([0.563] * 300, period=1e-10)

    def simulate(corner, name, band, points, length, vectors):
        assert points == [(corner.vcm, corner.vcm)]
        time = np.union1d(clock_time, ring_time)
        data = {"time": time, "v(clk_out)": np.interp(time, clock_time, clock),
                "v(ring_out)": np.interp(time, ring_time, ring_out)}
        return data, [0.0], [time[-1] - 1e-10]

    monkeypatch.setattr(ring, "simulate", simulate)
    output, early, ring_duty = ring.duty_run(fake_corner(), 14)
    assert output == pytest.approx(49.3, abs=1e-6)
    assert early == pytest.approx(49.3, abs=1e-6)
    assert ring_duty == pytest.approx(56.3, abs=1e-6)


# what the bench runs at each wire scale

def bench_output(monkeypatch, capsys, wire_scale):
    table = band_table(np.linspace(11.0, 4.0, 32), 0.3, 0.3)
    ran = []
    corner = SimpleNamespace(name="tt_25c", vdd=VDD, vcm=VDD / 2, wire_scale=wire_scale)

    def operating(corner, table, band):
        ran.append(band)
        return {"kvi": 2.5e9, "kvp": 1.5e9, "kvdd": 4e9, "power": 1.2e-3, "duty": 50.1, "duty_early": 50.0,
                "ring_out_duty": 50.2}

    monkeypatch.setattr(ring.spicerun, "Corner", lambda: corner)
    monkeypatch.setattr(ring, "sweep", lambda corner: table)
    monkeypatch.setattr(ring, "operating_figures", operating)
    monkeypatch.setattr(ring, "write_table", lambda corner, table: None)
    assert ring.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return ran, printed


def test_wire_loads_as_drawn_run_every_figure(monkeypatch, capsys):
    ran, printed = bench_output(monkeypatch, capsys, 1.0)
    assert len(ran) == 1
    assert float(printed["kvdd_ghz_per_v"]) == pytest.approx(4.0)
    assert float(printed["duty_pct"]) == pytest.approx(50.1)
    assert float(printed["fmax_ghz"]) == pytest.approx(11.3)


def test_doubled_wire_loads_run_the_band_table_only(monkeypatch, capsys):
    ran, printed = bench_output(monkeypatch, capsys, 2.0)
    assert ran == []
    assert not {"kvi_ghz_per_v", "kvp_ghz_per_v", "kvdd_ghz_per_v", "power_mw", "duty_pct"} & set(printed)
    for name in ("fmin_ghz", "fmax_ghz", "overlap_ratio", "margin_low_steps", "margin_high_steps", "reach_steps"):
        assert name in printed
    assert float(printed["fmin_ghz"]) == pytest.approx(3.7)
