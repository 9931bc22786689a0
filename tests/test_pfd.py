
import numpy as np
import pytest


from bench import pfd
from bench.measure import MeasurementError

VDD = 0.7
FULL = 20e-6
RAMP = 4e-12
STEP = 0.5e-12


def trapezoid(time, start, width, amount=1.0, ramp=RAMP):
    """A pulse with linear edges whose half-amplitude points lie width apart, from start."""
    rise = np.clip((time - start + ramp / 2) / ramp, 0.0, 1.0)
    fall = np.clip((time - start - width + ramp / 2) / ramp, 0.0, 1.0)
    return amount * (rise - fall)


def grid(stop, start=0.0):
    return np.arange(start, stop + STEP / 2, STEP)


# pulse width and half width

def test_pulse_width_known_answer():
    time = grid(1e-9)
    current = 3e-6 + trapezoid(time, 400e-12, 40e-12, FULL)
    width = pfd.pulse_width(time, current, (350e-12, 700e-12), (50e-12, 300e-12), FULL)
    assert width == pytest.approx(40e-12, abs=0.01e-12)


def test_pulse_width_scales_with_charge():
    time = grid(1e-9)
    single = pfd.pulse_width(time, trapezoid(time, 400e-12, 40e-12, FULL), (350e-12, 700e-12), (50e-12, 300e-12), FULL)
    double = pfd.pulse_width(time, trapezoid(time, 400e-12, 40e-12, 2 * FULL), (350e-12, 700e-12),
                             (50e-12, 300e-12), FULL)
    assert double == pytest.approx(2 * single, rel=1e-6)
    assert pfd.pulse_width(time, trapezoid(time, 400e-12, 40e-12, FULL), (350e-12, 700e-12), (50e-12, 300e-12),
                           2 * FULL) == pytest.approx(single / 2, rel=1e-6)


def test_pulse_width_keeps_the_sign_of_a_reversed_pulse():
    time = grid(1e-9)
    current = -trapezoid(time, 400e-12, 40e-12, FULL)
    width = pfd.pulse_width(time, current, (350e-12, 700e-12), (50e-12, 300e-12), FULL)
    assert width == pytest.approx(-40e-12, abs=0.01e-12)


def test_pulse_width_rejects_a_truncated_record():
    time = grid(0.6e-9)
    with pytest.raises(MeasurementError):
        pfd.pulse_width(time, trapezoid(time, 400e-12, 40e-12, FULL), (350e-12, 700e-12), (50e-12, 300e-12), FULL)


def test_half_width_known_answer():
    time = grid(1e-9)
    current = 1e-6 + trapezoid(time, 400e-12, 37e-12, FULL)
    assert pfd.half_width(time, current, (350e-12, 700e-12), (50e-12, 300e-12), FULL) == pytest.approx(
        37e-12, abs=0.01e-12)


def test_half_width_rejects_a_pulse_below_half_current():
    time = grid(1e-9)
    current = trapezoid(time, 400e-12, 40e-12, 0.4 * FULL)
    with pytest.raises(MeasurementError):
        pfd.half_width(time, current, (350e-12, 700e-12), (50e-12, 300e-12), FULL)


@pytest.mark.parametrize("full", [0.0, np.nan])
def test_pulse_width_rejects_a_zero_or_missing_current(full):
    time = grid(1e-9)
    with pytest.raises(MeasurementError):
        pfd.pulse_width(time, trapezoid(time, 400e-12, 40e-12, FULL), (350e-12, 700e-12), (50e-12, 300e-12), full)


# line load

def swings(time, capacitance, resistance=1e3, times=(300e-12, 900e-12)):
    """Current that a source draws through a resistor into a capacitor, rising then falling."""
    current = np.zeros_like(time)
    for number, when in enumerate(times):
        sign = -1 if number % 2 == 0 else 1
        after = np.clip(time - when, 0, None)
        current += np.where(time > when, sign * VDD / resistance * np.exp(-after / (resistance * capacitance)), 0.0)
    return current


def test_line_load_known_answer():
    time = grid(1.4e-9)
    assert pfd.line_load(time, swings(time, 4e-15), (300e-12, 900e-12), VDD) == pytest.approx(4e-15, rel=2e-3)
    assert pfd.line_load(time, swings(time, 8e-15), (300e-12, 900e-12), VDD) == pytest.approx(8e-15, rel=2e-3)


def test_line_load_rejects_a_swing_outside_the_record():
    time = grid(1.0e-9)
    with pytest.raises(MeasurementError):
        pfd.line_load(time, swings(time, 4e-15), (300e-12, 900e-12), VDD)


# voltage widths, overlap and edges

def test_overlap_time_in_both_orders():
    time = grid(1e-9)
    first = VDD * trapezoid(time, 400e-12, 60e-12)
    second = VDD * trapezoid(time, 430e-12, 60e-12)
    forward = pfd.overlap_time(time, first, second, VDD / 2, 300e-12, 700e-12)
    backward = pfd.overlap_time(time, second, first, VDD / 2, 300e-12, 700e-12)
    assert forward == pytest.approx(30e-12, abs=0.1e-12)
    assert backward == pytest.approx(forward, abs=0.05e-12)
    apart = VDD * trapezoid(time, 500e-12, 60e-12)
    assert pfd.overlap_time(time, first, apart, VDD / 2, 300e-12, 700e-12) == 0.0


def test_high_time_known_answer():
    time = grid(1e-9)
    assert pfd.high_time(time, VDD * trapezoid(time, 400e-12, 45e-12), VDD / 2, 300e-12, 700e-12) == pytest.approx(
        45e-12, abs=0.1e-12)


def test_transition_time_takes_the_slower_edge_in_both_orders():
    time = grid(1e-9)
    slow_rise = VDD * np.interp(time, [390e-12, 410e-12, 500e-12, 505e-12], [0, 1, 1, 0])
    slow_fall = VDD * np.interp(time, [395e-12, 400e-12, 500e-12, 520e-12], [0, 1, 1, 0])
    assert pfd.transition_time(time, slow_rise, 0.0, VDD, 300e-12, 700e-12) == pytest.approx(12e-12, rel=1e-6)
    assert pfd.transition_time(time, slow_fall, 0.0, VDD, 300e-12, 700e-12) == pytest.approx(12e-12, rel=1e-6)


def test_transition_time_rejects_a_missing_edge():
    time = grid(1e-9)
    step = VDD * np.clip((time - 400e-12) / 10e-12, 0, 1)
    with pytest.raises(MeasurementError):
        pfd.transition_time(time, step, 0.0, VDD, 300e-12, 700e-12)


# net gain

def test_net_gain_of_an_ideal_detector():
    offsets = [-40e-12, -10e-12, -2e-12, 0.0, 2e-12, 10e-12, 40e-12]
    assert pfd.net_gain(offsets, offsets) == pytest.approx((1.0, 1.0))


def test_net_gain_finds_a_dead_zone_in_either_order():
    offsets = np.array([-20e-12, -5e-12, -2e-12, 0.0, 2e-12, 5e-12, 20e-12])
    nets = np.where(np.abs(offsets) > 3e-12, offsets - np.sign(offsets) * 3e-12, 0.0)
    low, high = pfd.net_gain(offsets, nets)
    assert low == pytest.approx(0.0, abs=1e-9)
    assert high == pytest.approx(1.0)
    assert pfd.net_gain(offsets[::-1], nets[::-1]) == pytest.approx((low, high))


def test_net_gain_of_swapped_outputs_is_negative():
    offsets = [-10e-12, 0.0, 10e-12, 20e-12]
    assert pfd.net_gain(offsets, [-o for o in offsets]) == pytest.approx((-1.0, -1.0))


@pytest.mark.parametrize("offsets", [[0.0, 2e-12, 5e-12], [-2e-12, 0.0, 0.0, 2e-12], [-2e-12, np.nan, 2e-12]])
def test_net_gain_rejects_a_bad_sweep(offsets):
    with pytest.raises(MeasurementError):
        pfd.net_gain(offsets, [0.0] * len(offsets))


# whole schedule

RESET = 40e-12


def schedule_waves(up_extra=0.0, dn_extra=0.0, swap=False, dead=0.0, stop=None, idle_shift=0.0):
    """Waves that an ideal PFD and pumps would give for the bench's schedule.

    Each current pulse lasts the reset plus the time by which its own input comes first, and phase errors
    of dead or less give no such time at all. Each steering pair's idle branch loses what its switch to
    out carries, with its dip narrowed by idle_shift at both ends.
    """
    cycles = pfd.schedule()
    stop = stop or pfd.START + len(cycles) * pfd.PERIOD
    time = grid(stop)
    waves = {"time": time}
    for net in ("up", "dn"):
        waves[f"v({net})"] = np.zeros_like(time)
        for pump in pfd.PUMPS:
            waves[f"{net}_{pump}"] = np.zeros_like(time)
            waves[f"{pump}_{net}_on"] = np.zeros_like(time)
            waves[f"{pump}_{net}_off"] = FULL * np.ones_like(time)
    for k, (offset, enabled) in enumerate(cycles):
        if not enabled:
            continue
        ref = pfd.START + k * pfd.PERIOD
        fb = ref + offset
        end = max(ref, fb) + RESET
        starts = {"up": ref, "dn": fb} if abs(offset) > dead else {"up": end - RESET, "dn": end - RESET}
        widths = {"up": end - starts["up"] + up_extra, "dn": end - starts["dn"] + dn_extra}
        for net in ("up", "dn"):
            source = {"up": "dn", "dn": "up"}[net] if swap else net
            waves[f"v({source})"] += VDD * trapezoid(time, starts[net], widths[net])
            for number, pump in enumerate(pfd.PUMPS):
                waves[f"{source}_{pump}"] += trapezoid(time, starts[net], widths[net], FULL * (1 + 6 * number))
                waves[f"{pump}_{source}_on"] += trapezoid(time, starts[net], widths[net], FULL)
                waves[f"{pump}_{source}_off"] -= trapezoid(time, starts[net] + idle_shift,
                                                           widths[net] - 2 * idle_shift, FULL)
    waves["v(upb)"] = VDD - waves["v(up)"]
    waves["v(dnb)"] = VDD - waves["v(dn)"]
    return waves, cycles


def test_schedule_known_answer():
    waves, cycles = schedule_waves(up_extra=3e-12)
    rows, full = pfd.cycle_rows(waves, cycles, VDD)
    assert full["up_int"] == pytest.approx(FULL, rel=1e-3)
    assert full["dn_prop"] == pytest.approx(7 * FULL, rel=1e-3)
    result = pfd.figures(rows, VDD)
    for pump in pfd.PUMPS:
        assert result["up_pulse_ps"][pump] == pytest.approx(43.0, abs=0.1)
        assert result["dn_pulse_ps"][pump] == pytest.approx(40.0, abs=0.1)
        assert result["pulse_difference_ps"][pump] == pytest.approx(3.0, abs=0.1)
    assert result["reset_ps"] == pytest.approx(40.0, abs=0.2)
    assert result["en_off_ok"] == 1.0
    assert result["complement_width_error_ps"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("shift", [1.5e-12, -1.5e-12])
def test_schedule_complement_reads_the_branch_overlap_in_both_signs(shift):
    waves, cycles = schedule_waves(idle_shift=shift)
    result = pfd.figures(pfd.cycle_rows(waves, cycles, VDD)[0], VDD)
    assert result["complement_width_error_ps"] == pytest.approx(3.0, abs=0.05)


def test_schedule_difference_is_a_magnitude_in_both_orders():
    longer_up = pfd.figures(pfd.cycle_rows(*schedule_waves(up_extra=3e-12), VDD)[0], VDD)
    longer_dn = pfd.figures(pfd.cycle_rows(*schedule_waves(dn_extra=3e-12), VDD)[0], VDD)
    for pump in pfd.PUMPS:
        assert longer_dn["dn_pulse_ps"][pump] == pytest.approx(43.0, abs=0.1)
        assert longer_dn["pulse_difference_ps"][pump] == pytest.approx(
            longer_up["pulse_difference_ps"][pump], abs=0.01)


def test_schedule_with_swapped_outputs_fails():
    waves, cycles = schedule_waves(swap=True)
    with pytest.raises(MeasurementError):
        pfd.cycle_rows(waves, cycles, VDD)


def test_schedule_truncated_raises():
    cycles = pfd.schedule()
    waves, _ = schedule_waves(stop=pfd.START + (len(cycles) - 1.5) * pfd.PERIOD)
    with pytest.raises(MeasurementError):
        pfd.cycle_rows(waves, cycles, VDD)


def test_schedule_with_a_garbled_sample_raises():
    waves, cycles = schedule_waves()
    waves["up_int"][5000] = np.nan
    with pytest.raises(MeasurementError):
        pfd.cycle_rows(waves, cycles, VDD)


# least-squares gain

def test_gain_slope_known_answer():
    offsets = np.array([-10e-12, -5e-12, 0.0, 5e-12, 10e-12])
    assert pfd.gain_slope(offsets, 1.15 * offsets + 2e-12) == pytest.approx(1.15, rel=1e-9)


def test_gain_slope_ignores_the_order_and_averages_scatter():
    offsets = np.array([0.0, 2.5e-12, -2.5e-12, 5e-12, -5e-12])
    nets = 0.9 * offsets + np.array([0.1e-12, -0.1e-12, -0.1e-12, 0.1e-12, 0.0])
    assert pfd.gain_slope(offsets, nets) == pytest.approx(0.9, abs=0.01)
    assert pfd.gain_slope(offsets[::-1], nets[::-1]) == pytest.approx(pfd.gain_slope(offsets, nets))


def test_gain_slope_of_reversed_outputs_is_negative():
    offsets = np.array([-10e-12, 0.0, 10e-12])
    assert pfd.gain_slope(offsets, -1.15 * offsets) == pytest.approx(-1.15, rel=1e-9)


@pytest.mark.parametrize("offsets, nets", [
    ([-1e-12, 1e-12], [-1e-12, 1e-12]),
    ([-1e-12, 1e-12, 1e-12], [-1e-12, 1e-12, 1e-12]),
    ([-1e-12, 0.0, np.nan], [-1e-12, 0.0, 1e-12]),
    ([-1e-12, 0.0, 1e-12], [-1e-12, 0.0]),
])
def test_gain_slope_rejects_too_few_or_bad_points(offsets, nets):
    with pytest.raises(MeasurementError):
        pfd.gain_slope(offsets, nets)


def slope_waves(gain=1.15, swap=False, scale=1.0, stop=None, cycles=None, dead=0.0):
    """Output currents of ideal pumps for the gain run's schedule, up and dn of equal current.

    The half whose input comes first stays on for the reset plus gain times the phase error beyond dead.
    """
    cycles = cycles or pfd.slope_schedule()
    stop = stop or pfd.START + len(cycles) * pfd.PERIOD
    time = grid(stop)
    waves = {"time": time}
    for number, pump in enumerate(pfd.PUMPS):
        full = FULL * (1 + 6 * number) * scale
        current = 0.5e-6 * np.ones_like(time)
        for k, (offset, _) in enumerate(cycles):
            ref = pfd.START + k * pfd.PERIOD
            fb = ref + offset
            if abs(offset) >= pfd.LONG:
                widths = (fb - ref, 0.0) if offset > 0 else (0.0, ref - fb)
                widths = (widths[0] + RESET, widths[1] + RESET)
            else:
                lead = gain * max(abs(offset) - dead, 0.0)
                widths = (RESET + lead, RESET) if offset > 0 else (RESET, RESET + lead)
            sign = -1 if swap else 1
            current += sign * trapezoid(time, ref, widths[0], full)
            current -= sign * trapezoid(time, fb, widths[1], full)
        waves[pump] = current
    return waves, cycles


def test_slope_nets_known_answer():
    result = pfd.slope_nets(*slope_waves())
    assert result["offsets_s"] == sorted(pfd.SLOPE_OFFSETS)
    for pump in pfd.PUMPS:
        assert result[pump] == pytest.approx(1.15, abs=0.005)
        assert result[f"{pump}_net_s"][-1] == pytest.approx(11.5e-12, abs=0.05e-12)
        assert result[f"{pump}_net_s"][0] == pytest.approx(-11.5e-12, abs=0.05e-12)


def test_slope_nets_does_not_depend_on_the_current():
    result = pfd.slope_nets(*slope_waves(gain=0.95, scale=3.0))
    for pump in pfd.PUMPS:
        assert result[pump] == pytest.approx(0.95, abs=0.005)


def test_slope_nets_with_swapped_outputs_fails():
    with pytest.raises(MeasurementError):
        pfd.slope_nets(*slope_waves(swap=True))


def test_slope_nets_truncated_raises():
    cycles = pfd.slope_schedule()
    waves, _ = slope_waves(stop=pfd.START + (len(cycles) - 1.5) * pfd.PERIOD)
    with pytest.raises(MeasurementError):
        pfd.slope_nets(waves, cycles)


def test_slope_nets_with_a_garbled_sample_raises():
    waves, cycles = slope_waves()
    waves["prop"][3000] = np.nan
    with pytest.raises(MeasurementError):
        pfd.slope_nets(waves, cycles)


def test_sweep_known_answer():
    waves, cycles = slope_waves(gain=1.0, cycles=pfd.sweep_schedule())
    result = pfd.slope_nets(waves, cycles)
    assert len(result["offsets_s"]) == 11
    for pump in pfd.PUMPS:
        assert result[pump] == pytest.approx(1.0, abs=0.005)
        assert pfd.net_gain(result["offsets_s"], result[f"{pump}_net_s"]) == pytest.approx((1.0, 1.0), abs=0.01)


def test_sweep_least_squares_uses_the_slope_offsets_alone():
    cycles = pfd.sweep_schedule()
    waves, _ = slope_waves(gain=1.0, cycles=cycles, dead=12e-12)
    result = pfd.slope_nets(waves, cycles)
    for pump in pfd.PUMPS:
        assert result[pump] == pytest.approx(0.0, abs=0.005)
        low, high = pfd.net_gain(result["offsets_s"], result[f"{pump}_net_s"])
        assert low == pytest.approx(0.0, abs=0.01)
        assert high == pytest.approx(1.0, abs=0.01)


def test_sweep_with_a_dead_zone_shows_low_gain():
    cycles = pfd.sweep_schedule()
    result = pfd.slope_nets(*slope_waves(gain=1.0, cycles=cycles, dead=3e-12))
    for pump in pfd.PUMPS:
        assert pfd.net_gain(result["offsets_s"], result[f"{pump}_net_s"])[0] < 0.5
        assert result[pump] < 0.8


# steering pair overlap

def test_branch_overlap_known_answer_in_both_signs():
    time = grid(1e-9)
    on = trapezoid(time, 400e-12, 40e-12, FULL)
    late = FULL - trapezoid(time, 401e-12, 38e-12, FULL)
    early = FULL - trapezoid(time, 399e-12, 42e-12, FULL)
    assert pfd.branch_overlap(time, on, late, (350e-12, 700e-12), (50e-12, 300e-12)) == pytest.approx(
        2e-12, abs=0.05e-12)
    assert pfd.branch_overlap(time, -on, -early, (350e-12, 700e-12), (50e-12, 300e-12)) == pytest.approx(
        -2e-12, abs=0.05e-12)


def test_branch_overlap_rejects_a_pair_that_never_hands_over():
    time = grid(1e-9)
    with pytest.raises(MeasurementError):
        pfd.branch_overlap(time, np.zeros_like(time), FULL * np.ones_like(time), (350e-12, 700e-12),
                           (50e-12, 300e-12))
    with pytest.raises(MeasurementError):
        pfd.branch_overlap(time, trapezoid(time, 400e-12, 40e-12, FULL), np.zeros_like(time), (350e-12, 700e-12),
                           (50e-12, 300e-12))


class FolderCorner:
    def __init__(self, folder):
        self.folder = folder


def stalled_run(folder, log_text, bodies, failures=1):
    def run(corner, name, body, **settings):
        bodies.append(body)
        if len(bodies) <= failures:
            (folder / f"{name}.log").write_text(log_text)
            raise pfd.SimulationError(f"{name}: ngspice stopped early")
        return {"body": body}
    return run


def test_run_held_adds_a_shunt_and_halves_the_step_once_the_transient_stalls(monkeypatch, tmp_path):
    bodies = []
    monkeypatch.setattr(pfd, "run", stalled_run(tmp_path, "doAnalyses: TRAN:  Timestep too small", bodies))
    result = pfd.run_held(FolderCorner(tmp_path), "deck", f"V1 a 0 1\n{pfd.OPTIONS}\n.tran 1p 3.6e-08 0 2e-12\n.end")
    assert "rshunt=1e+12" not in bodies[0] and ".tran 1p 3.6e-08 0 2e-12" in bodies[0]
    assert f"{pfd.OPTIONS} rshunt=1e+12" in result["body"]
    assert ".tran 1p 3.6e-08 0 1e-12" in result["body"]


def test_run_held_gives_up_on_a_second_stall(monkeypatch, tmp_path):
    bodies = []
    monkeypatch.setattr(pfd, "run", stalled_run(tmp_path, "Timestep too small", bodies, failures=5))
    with pytest.raises(pfd.SimulationError):
        pfd.run_held(FolderCorner(tmp_path), "deck", f"{pfd.OPTIONS}\n.tran 1p 1n 0 2e-12")
    assert len(bodies) == 2


def test_run_held_raises_other_failures_at_once(monkeypatch, tmp_path):
    bodies = []
    monkeypatch.setattr(pfd, "run", stalled_run(tmp_path, "Error: unknown model", bodies))
    with pytest.raises(pfd.SimulationError):
        pfd.run_held(FolderCorner(tmp_path), "deck", f"{pfd.OPTIONS}\n.tran 1p 1n")
    assert len(bodies) == 1


def test_pump_copy_puts_each_pump_on_its_own_cell():
    lines = pfd.pump_copy("s", ("up", "upb", "dn", "dnb"), ("up_i", "upb_i", "dn_i", "dnb_i"), vint="0.3", vprop="0.4")
    cells = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("X")}
    assert cells == {"Xbias_s": "bias", "Xpump_int_s": "cpump_int", "Xpump_prop_s": "cpump"}
    steering = {line.split()[0]: line.split()[1:5] for line in lines if line.startswith("Xpump")}
    assert steering == {"Xpump_int_s": ["up_i", "upb_i", "dn_i", "dnb_i"], "Xpump_prop_s": ["up", "upb", "dn", "dnb"]}
    holds = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("Vout")}
    assert holds == {"Vout_int_s": "0.3", "Vout_prop_s": "0.4"}


# local slope about the static offset

def kinked(offsets, centre, below=1.2, above=1.5, net_at_centre=0.0):
    offsets = np.asarray(offsets, dtype=float)
    return np.where(offsets < centre, below, above) * (offsets - centre) + net_at_centre


def test_local_slope_of_a_known_kink():
    centre = 2e-12
    offsets = np.array([-10e-12, -5e-12] + [centre + step * 1e-12 for step in (-3, -1.5, 0, 1.5, 3)] + [10e-12])
    nets = kinked(offsets, centre)
    assert pfd.local_slope(offsets, nets, centre) == pytest.approx(1.35, abs=1e-9)
    assert pfd.local_slope(offsets[::-1], nets[::-1], centre) == pytest.approx(1.35, abs=1e-9)
    assert pfd.local_slope(offsets, kinked(offsets, centre, 1.5, 1.2), centre) == pytest.approx(1.35, abs=1e-9)


def test_local_slope_leaves_out_the_points_beyond_its_span():
    offsets = np.array([-10e-12, -3e-12, -1.5e-12, 0.0, 1.5e-12, 3e-12, 10e-12])
    nets = np.where(np.abs(offsets) > 5e-12, 1.1 * offsets, 1.36 * offsets)
    assert pfd.local_slope(offsets, nets, 0.0) == pytest.approx(1.36, abs=1e-9)
    assert pfd.gain_slope(offsets, nets) < 1.2


def test_local_slope_of_reversed_outputs_is_negative():
    offsets = np.array([-3e-12, -1.5e-12, 0.0, 1.5e-12, 3e-12]) + 1e-12
    assert pfd.local_slope(offsets, -kinked(offsets, 1e-12, 1.3, 1.3), 1e-12) == pytest.approx(-1.3, abs=1e-9)


@pytest.mark.parametrize("offsets, centre", [
    ([-3e-12, -1.5e-12, 0.0, 6e-12], 0.0),
    ([0.0, 1e-12, 2e-12, 3e-12], 0.0),
    ([-3e-12, -2e-12, -1e-12, 0.0], 0.0),
    ([-3e-12, -1.5e-12, 0.0, 1.5e-12, 3e-12], 8e-12),
    ([-3e-12, -1.5e-12, 0.0, 1.5e-12, np.nan], 0.0),
    ([-3e-12, -1.5e-12, 0.0, 1.5e-12, 3e-12], np.nan),
])
def test_local_slope_rejects_too_few_or_one_sided_points(offsets, centre):
    with pytest.raises(MeasurementError):
        pfd.local_slope(offsets, 1.3 * np.nan_to_num(np.asarray(offsets)), centre)


def test_static_offset_known_answer_in_both_orders():
    offsets = np.array([-10e-12, -5e-12, 0.0, 5e-12, 10e-12])
    nets = 1.2 * (offsets - 3e-12)
    assert pfd.static_offset(offsets, nets) == pytest.approx(3e-12, abs=1e-16)
    assert pfd.static_offset(offsets[::-1], nets[::-1]) == pytest.approx(3e-12, abs=1e-16)
    assert pfd.static_offset(offsets, 1.2 * (offsets + 4e-12)) == pytest.approx(-4e-12, abs=1e-16)


def test_static_offset_takes_the_bias():
    offsets = np.array([-10e-12, -5e-12, 0.0, 5e-12, 10e-12])
    assert pfd.static_offset(offsets, 1.0 * offsets, bias=2e-12) == pytest.approx(-2e-12, abs=1e-16)


def test_static_offset_rejects_a_curve_that_never_crosses():
    offsets = np.array([-10e-12, -5e-12, 0.0, 5e-12, 10e-12])
    with pytest.raises(MeasurementError):
        pfd.static_offset(offsets, offsets + 20e-12)
    with pytest.raises(MeasurementError):
        pfd.static_offset(offsets[:1], offsets[:1])
    with pytest.raises(MeasurementError):
        pfd.static_offset(offsets, np.where(offsets > 0, np.nan, offsets))


def test_local_run_takes_its_currents_from_the_first_run():
    first_waves, first_cycles = slope_waves(gain=1.0)
    full = pfd.slope_nets(first_waves, first_cycles)["full"]
    cycles = pfd.slope_schedule([1e-12 + offset for offset in pfd.LOCAL_OFFSETS], dc=False)
    waves, _ = slope_waves(gain=1.3, cycles=cycles)
    offsets, nets, _ = pfd.net_widths(waves, cycles, full)
    assert len(offsets) == len(pfd.LOCAL_OFFSETS)
    for pump in pfd.PUMPS:
        assert pfd.local_slope(offsets, nets[pump], 1e-12) == pytest.approx(1.3, abs=0.005)
        assert nets[pump][-1] == pytest.approx(1.3 * 4e-12, abs=0.02e-12)
    with pytest.raises(MeasurementError):
        pfd.net_widths(waves, cycles)
    with pytest.raises(MeasurementError):
        pfd.net_widths(waves, cycles, {**full, "dn_prop": float("nan")})


class HeldCorner:
    def __init__(self, process, temp):
        self.process, self.temp = process, temp


def test_gain_runs_start_held_at_the_cold_fast_corner_alone():
    assert pfd.starts_held(HeldCorner("ff", -40.0))
    for process, temp in (("ff", 125.0), ("tt", 25.0), ("ss", -40.0)):
        assert not pfd.starts_held(HeldCorner(process, temp))


def test_run_held_can_start_with_the_shunt_and_half_the_step(monkeypatch, tmp_path):
    bodies = []
    monkeypatch.setattr(pfd, "run", stalled_run(tmp_path, "Timestep too small", bodies, failures=0))
    result = pfd.run_held(FolderCorner(tmp_path), "deck", f"{pfd.OPTIONS}\n.tran 1p 3.6e-08 0 2e-12", held=True)
    assert len(bodies) == 1
    assert f"{pfd.RETRY_OPTIONS[-1]} rshunt=1e+12" in result["body"] and ".tran 1p 3.6e-08 0 1e-12" in result["body"]


def test_held_run_tries_the_other_option_sets_after_the_last(monkeypatch, tmp_path):
    bodies = []
    monkeypatch.setattr(pfd, "run", stalled_run(tmp_path, "Error: Transient op failed", bodies, failures=2))
    result = pfd.run_held(FolderCorner(tmp_path), "deck", f"{pfd.OPTIONS}\n.tran 1p 3.6e-08 0 2e-12", held=True)
    assert [body.splitlines()[0] for body in bodies] == [
        f"{pfd.RETRY_OPTIONS[-1]} rshunt=1e+12", f"{pfd.OPTIONS} rshunt=1e+12", f"{pfd.RETRY_OPTIONS[0]} rshunt=1e+12"]
    assert result["body"] == bodies[-1]
