
import numpy as np
import pytest


from bench import pump
from bench.measure import MeasurementError

VDD = 0.7
VCM = 0.35
GRID = np.round(np.arange(0.10, 0.60 + 0.005, 0.01), 4)


def falling_at(edge, width=0.05, level=100e-6):
    """Flat current that falls linearly from edge, reaching 10% low at edge + width."""
    return level * (1 - 0.10 * np.clip((GRID - edge) / width, 0, None))


def rising_at(edge, width=0.05, level=100e-6):
    """Flat current that falls linearly below edge, reaching 10% low at edge - width."""
    return level * (1 - 0.10 * np.clip((edge - GRID) / width, 0, None))


# compliance

def test_compliance_known_answer():
    # 5% low is reached halfway down each 0.05 V slope
    low, high = pump.compliance(GRID, rising_at(0.20) * falling_at(0.50) / 100e-6, VCM)
    assert low == pytest.approx(0.175, abs=1e-9)
    assert high == pytest.approx(0.525, abs=1e-9)


def test_compliance_catches_a_slope_twice_as_steep():
    low, high = pump.compliance(GRID, falling_at(0.50, width=0.025), VCM)
    assert high == pytest.approx(0.5125, abs=1e-9)
    assert high != pytest.approx(0.525, abs=5e-3)


def test_compliance_flat_curve_reports_its_ends():
    low, high = pump.compliance(GRID, np.full(len(GRID), 20e-6), VCM)
    assert (low, high) == (pytest.approx(0.10), pytest.approx(0.60))


def test_compliance_negative_current_reads_the_same():
    low, high = pump.compliance(GRID, -rising_at(0.20), VCM)
    assert low == pytest.approx(0.175, abs=1e-9)


def test_compliance_stops_at_the_first_excursion_from_the_center():
    # a second band further out must not widen the range
    current = falling_at(0.45) + np.where(GRID > 0.55, 10e-6, 0.0)
    _, high = pump.compliance(GRID, current, VCM)
    assert high == pytest.approx(0.475, abs=1e-9)


def test_worst_compliance_takes_the_worse_half_in_both_orders():
    source = falling_at(0.48)
    sink = rising_at(0.22)
    for curves in ({"source": source, "sink": sink}, {"sink": sink, "source": source}):
        low, headroom, low_name, high_name = pump.worst_compliance(GRID, curves, VCM, VDD)
        assert low == pytest.approx(0.195, abs=1e-9)
        assert headroom == pytest.approx(VDD - 0.505, abs=1e-9)
        assert (low_name, high_name) == ("sink", "source")


def test_worst_compliance_picks_the_worse_of_two_equal_kinds():
    early, late = falling_at(0.40), falling_at(0.50)
    for curves in ({"a": early, "b": late}, {"b": late, "a": early}):
        _, headroom, _, name = pump.worst_compliance(GRID, curves, VCM, VDD)
        assert headroom == pytest.approx(VDD - 0.425, abs=1e-9)
        assert name == "a"


@pytest.mark.parametrize("voltages, current", [
    (GRID[:2], np.full(2, 1e-6)),
    (GRID, np.full(len(GRID) - 1, 1e-6)),
    (GRID[::-1], np.full(len(GRID), 1e-6)),
    (GRID, np.where(GRID > 0.3, np.nan, 1e-6)),
    (GRID, ["1e-6"] * (len(GRID) - 1) + ["garbled"]),
    (GRID[GRID < 0.3], np.full(np.count_nonzero(GRID < 0.3), 1e-6)),
    (GRID, np.zeros(len(GRID))),
])
def test_compliance_rejects_bad_curves(voltages, current):
    with pytest.raises(MeasurementError):
        pump.compliance(voltages, current, VCM)


def test_compliance_rejects_a_center_outside_its_band():
    # a step between 0.35 and 0.36 V puts the interpolated center 40% above its nearest point
    current = np.where(GRID > 0.355, 200e-6, 100e-6)
    with pytest.raises(MeasurementError):
        pump.compliance(GRID, current, 0.354)


def test_worst_compliance_needs_a_curve():
    with pytest.raises(MeasurementError):
        pump.worst_compliance(GRID, {}, VCM, VDD)


# dummy offset

def test_dummy_offset_known_answer_and_window():
    dummy = GRID + 0.004 * (GRID - VCM)
    # 0.48 mV at either end of the window; the 1 mV beyond it is outside
    assert pump.dummy_offset(GRID, dummy, VCM, 0.12) == pytest.approx(0.48e-3, rel=1e-6)


def test_dummy_offset_takes_the_larger_side_in_both_orders():
    for sign in (1, -1):
        dummy = GRID + sign * np.where(GRID < VCM, 2e-3, -0.5e-3)
        assert pump.dummy_offset(GRID, dummy, VCM, 0.12) == pytest.approx(2e-3, rel=1e-9)


def test_dummy_offset_needs_the_whole_window():
    short = GRID[GRID <= 0.45]
    with pytest.raises(MeasurementError):
        pump.dummy_offset(short, short, VCM, 0.12)


def test_dummy_offset_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        pump.dummy_offset(GRID, np.where(GRID > 0.4, np.inf, GRID), VCM, 0.12)


# charge in each reference cycle

def square_pulses(time, edges, width, amplitude):
    current = np.zeros_like(time)
    for edge, height in zip(edges, amplitude):
        current[(time >= edge) & (time < edge + width)] = height
    return current


def test_cycle_charges_known_answer():
    period = 2.5e-9
    edges = [2.5e-9, 5e-9, 7.5e-9]
    time = np.arange(0, 10.001e-9, 1e-12)
    current = square_pulses(time, edges, 40e-12, [10e-6, -20e-6, 30e-6])
    charges = pump.cycle_charges(time, current, edges, period)
    assert charges == pytest.approx([0.4e-15, -0.8e-15, 1.2e-15], rel=0.01)


def test_after_pulse_is_the_difference_in_both_orders():
    charges = np.array([0.1e-15, 0.1e-15, 12e-15, 0.16e-15, 0.1e-15])
    assert pump.after_pulse(charges, 1, 3) == pytest.approx(0.06e-15, rel=1e-9)
    assert pump.after_pulse(charges[::-1], 3, 1) == pytest.approx(0.06e-15, rel=1e-9)
    assert pump.after_pulse(-charges, 1, 3) == pytest.approx(0.06e-15, rel=1e-9)


def test_cycle_charges_reject_a_cycle_past_the_record():
    time = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(MeasurementError):
        pump.cycle_charges(time, np.zeros_like(time), [2.5e-9, 5e-9], 2.5e-9)


def test_cycle_charges_reject_a_record_that_goes_backwards():
    time = np.arange(0, 10e-9, 1e-12)
    time[5000] = time[4990]
    with pytest.raises(MeasurementError):
        pump.cycle_charges(time, np.zeros_like(time), [2.5e-9], 2.5e-9)


def test_after_pulse_rejects_missing_cycles():
    with pytest.raises(MeasurementError):
        pump.after_pulse([1e-15, 2e-15], 1, 3)
    with pytest.raises(MeasurementError):
        pump.after_pulse([1e-15, np.nan, 2e-15], 0, 1)


# steering waves

class FakeCorner:
    vdd = VDD


def test_steering_waves_hold_one_long_up_pulse():
    edges, long_cycle, up, dn = pump.steering_waves(FakeCorner())
    time = np.arange(0, edges[-1] + 2e-9, 1e-12)
    up_wave = np.interp(time, *zip(*up))
    dn_wave = np.interp(time, *zip(*dn))
    high = np.diff(np.concatenate(([0], (up_wave > VDD / 2).astype(int), [0])))
    widths = (np.flatnonzero(high < 0) - np.flatnonzero(high > 0)) * 1e-12
    assert len(widths) == len(edges)
    assert widths[long_cycle] == pytest.approx(pump.STEP_PULSE + pump.RESET, abs=2e-12)
    assert np.delete(widths, long_cycle) == pytest.approx(pump.RESET, abs=2e-12)
    # dn only ever rises for the reset, at the end of the up pulse
    both = np.count_nonzero((up_wave > VDD / 2) & (dn_wave > VDD / 2)) * 1e-12
    assert both == pytest.approx(len(edges) * pump.RESET, abs=len(edges) * 2e-12)
    assert np.count_nonzero((dn_wave > VDD / 2) & (up_wave < VDD / 2)) == 0


def test_reset_waves_pulse_up_and_dn_together():
    edges, up, dn = pump.reset_waves(FakeCorner(), 3)
    assert up == dn
    time = np.arange(0, edges[-1] + pump.PERIOD / 2, 1e-12)
    wave = np.interp(time, *zip(*up))
    high = np.diff(np.concatenate(([0], (wave > VDD / 2).astype(int), [0])))
    starts, stops = np.flatnonzero(high > 0) * 1e-12, np.flatnonzero(high < 0) * 1e-12
    assert starts == pytest.approx(np.array(edges) + pump.EDGE / 2, abs=2e-12)
    assert stops - starts == pytest.approx(np.full(3, pump.RESET), abs=2e-12)
    # each cycle's window lies inside the record and holds its own pulse only
    assert edges[0] - pump.PERIOD / 2 >= 0
    assert np.diff(edges) == pytest.approx(np.full(2, pump.PERIOD))


# offset implied by the reset-only charge

def test_reset_offsets_known_answer_and_sign():
    # 29 aC at 3.7 uA is 7.84 ps; a net dn charge gives a negative offset
    charges = {("int", 0, 3): 29e-18, ("int", 1, 3): -14.5e-18, ("prop", 0, 10): 41e-18}
    currents = {("int", 3): 3.7e-6, ("prop", 10): 82e-6}
    offsets = pump.reset_offsets(charges, currents)
    assert offsets[("int", 0, 3)] == pytest.approx(7.838e-12, rel=1e-3)
    assert offsets[("int", 1, 3)] == pytest.approx(-3.919e-12, rel=1e-3)
    assert offsets[("prop", 0, 10)] == pytest.approx(0.5e-12, rel=1e-3)


def test_worst_offset_takes_the_largest_magnitude_in_both_orders():
    small, large = (("int", 0, 3), 2.1e-12), (("int", 5, 3), -2.6e-12)
    for offsets in (dict([small, large]), dict([large, small])):
        assert pump.worst_offset(offsets) == (("int", 5, 3), -2.6e-12)
    for offsets in ({("int", 0, 3): 2.6e-12, ("int", 5, 3): -2.1e-12}, {("int", 5, 3): -2.1e-12, ("int", 0, 3): 2.6e-12}):
        assert pump.worst_offset(offsets) == (("int", 0, 3), 2.6e-12)


@pytest.mark.parametrize("charges, currents", [
    ({}, {("int", 3): 3.7e-6}),
    ({("int", 0, 3): 29e-18}, {}),
    ({("int", 0, 3): 29e-18}, {("int", 7): 8.6e-6}),
    ({("int", 0, 3): 29e-18}, {("prop", 3): 3.7e-6}),
    ({("int", 0, 3): np.nan}, {("int", 3): 3.7e-6}),
    ({("int", 0, 3): 29e-18}, {("int", 3): 0.0}),
    ({("int", 0, 3): 29e-18}, {("int", 3): -3.7e-6}),
])
def test_reset_offsets_reject_missing_or_garbled_input(charges, currents):
    with pytest.raises(MeasurementError):
        pump.reset_offsets(charges, currents)


def test_worst_offset_needs_an_offset():
    with pytest.raises(MeasurementError):
        pump.worst_offset({})


# idle current

def idle_sweep(slope=2e-6, offset=-0.5e-6):
    sweep = np.round(np.arange(0.20, 0.50 + 0.005, 0.01), 4)
    return {"v-sweep": sweep, "i(vm_int_i)": offset + slope * (sweep - VCM)}


def test_output_current_known_answer_and_sign():
    # the meter reads -0.5 uA at vcm, so the pump drives +0.5 uA into its output there
    currents = pump.output_current(idle_sweep(), "i(vm_int_i)", [VCM, 0.455, 0.245])
    assert currents == pytest.approx([0.5e-6, 0.29e-6, 0.71e-6], rel=1e-9)


def test_output_current_reverses_with_the_meter():
    currents = pump.output_current(idle_sweep(slope=-2e-6, offset=0.5e-6), "i(vm_int_i)", [0.455, 0.245])
    assert currents == pytest.approx([-0.29e-6, -0.71e-6], rel=1e-9)


@pytest.mark.parametrize("vector, voltages", [
    ("i(vm_prop_i)", [VCM]),
    ("i(vm_int_i)", [0.19, VCM]),
    ("i(vm_int_i)", [VCM, 0.51]),
    ("i(vm_int_i)", []),
    ("i(vm_int_i)", [np.nan]),
])
def test_output_current_rejects_what_the_sweep_cannot_answer(vector, voltages):
    with pytest.raises(MeasurementError):
        pump.output_current(idle_sweep(), vector, voltages)


def test_output_current_rejects_a_garbled_sweep():
    data = idle_sweep()
    data["i(vm_int_i)"] = np.where(data["v-sweep"] > 0.4, np.nan, data["i(vm_int_i)"])
    with pytest.raises(MeasurementError):
        pump.output_current(data, "i(vm_int_i)", [VCM])
    with pytest.raises(MeasurementError):
        pump.output_current({"v-sweep": idle_sweep()["v-sweep"][:2], "i(vm_int_i)": [0.0, 0.0]},
                            "i(vm_int_i)", [0.205])


@pytest.mark.parametrize("code", [32, -1, 7.0, "7", {"int": 7}])
def test_idle_current_rejects_a_code_outside_the_dac(code):
    with pytest.raises(ValueError):
        pump.idle_current(None, code, [VCM])


# source against sink

def test_source_sink_known_answer_and_window():
    source = np.full(len(GRID), 101e-6)
    sink = np.where(GRID > 0.475, 90e-6, 99e-6)
    # 2% inside vcm +- 0.12 V; the 11% step beyond it is outside
    assert pump.source_sink_pct(GRID, source, sink, VCM, 0.12) == pytest.approx(2.0, rel=1e-9)


def test_source_sink_takes_the_larger_difference_in_both_orders():
    small = np.full(len(GRID), 100e-6)
    large = np.where(GRID < 0.30, 103e-6, 100.5e-6)
    expected = 3e-6 / 101.5e-6 * 100
    assert pump.source_sink_pct(GRID, small, large, VCM, 0.12) == pytest.approx(expected, rel=1e-9)
    assert pump.source_sink_pct(GRID, large, small, VCM, 0.12) == pytest.approx(expected, rel=1e-9)
    assert pump.source_sink_pct(GRID, -large, small, VCM, 0.12) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("voltages, source, sink", [
    (GRID[GRID < 0.4], np.full(np.count_nonzero(GRID < 0.4), 1e-6), np.full(np.count_nonzero(GRID < 0.4), 1e-6)),
    (GRID, np.full(len(GRID), 1e-6), np.full(len(GRID) - 1, 1e-6)),
    (GRID, np.full(len(GRID), 1e-6), np.where(GRID > 0.3, np.nan, 1e-6)),
    (GRID, np.zeros(len(GRID)), np.zeros(len(GRID))),
])
def test_source_sink_rejects_bad_curves(voltages, source, sink):
    with pytest.raises(MeasurementError):
        pump.source_sink_pct(voltages, source, sink, VCM, 0.12)


# phase margin

FREQUENCY = np.logspace(5, 11, 241)


def delayed_integrator(crossing, margin):
    """crossing / jf with a delay: unity gain at crossing, phase -90 degrees less the delay's."""
    delay = np.radians(90 - margin) / (2 * np.pi * crossing)
    return crossing / (1j * FREQUENCY) * np.exp(-2j * np.pi * FREQUENCY * delay)


def test_phase_margin_known_answer():
    margin, crossing = pump.phase_margin(FREQUENCY, delayed_integrator(300e6, 50.0))
    assert margin == pytest.approx(50.0, abs=0.2)
    assert crossing == pytest.approx(300e6, rel=1e-3)


def test_phase_margin_of_two_poles():
    # poles at 1 MHz and at the 1 GHz crossing, with the gain that puts the crossing there
    gain = np.sqrt(2) * np.sqrt(1 + 1e6) / (1 + 1j * FREQUENCY / 1e6) / (1 + 1j * FREQUENCY / 1e9)
    margin, crossing = pump.phase_margin(FREQUENCY, gain)
    assert crossing == pytest.approx(1e9, rel=2e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(1e3)) - 45, abs=0.2)


def test_phase_margin_rejects_positive_feedback():
    with pytest.raises(MeasurementError):
        pump.phase_margin(FREQUENCY, -delayed_integrator(300e6, 50.0))


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY, np.full(len(FREQUENCY), 10.0 + 0j)),
    (FREQUENCY, np.full(len(FREQUENCY), 0.5 + 0j)),
    (FREQUENCY[:2], np.array([10.0, 0.1])),
    (FREQUENCY[::-1], delayed_integrator(300e6, 50.0)),
    (FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, delayed_integrator(300e6, 50.0))),
    (FREQUENCY, delayed_integrator(300e6, 50.0)[:-1]),
])
def test_phase_margin_rejects_bad_input(frequency, gain):
    with pytest.raises(MeasurementError):
        pump.phase_margin(frequency, gain)


def test_worst_case_in_both_orders():
    for cases in ({"a": 52.0, "b": 48.5}, {"b": 48.5, "a": 52.0}):
        assert pump.worst_case(cases, highest=False) == ("b", 48.5)
        assert pump.worst_case(cases) == ("a", 52.0)
    with pytest.raises(MeasurementError):
        pump.worst_case({})
    with pytest.raises(MeasurementError):
        pump.worst_case({"a": np.nan, "b": 1.0})


# netlist copies

CELL = """.subckt cpump a dummy out vdd vss
Nin_dummy_like mirror dummy tail vss nmos_lvt l=40n nfin=16 $ pair
Namp_in_dummy amp_mirror dummy amp_tail vss nmos_lvt l=40n nfin=192 $ input
Nfingers x y z vss nmos_lvt l=20n nfin=4 nf=4 $ fingers

Cw_x x vss {0.15f*cfactor}
.ends cpump
"""


class FakeNetlist:
    def __init__(self, path):
        self.netlist = path


def write_cells(tmp_path, text=CELL):
    (tmp_path / "cell.sp").write_text(text)
    (tmp_path / "cells.spice").write_text('.include "cell.sp"\n')
    return FakeNetlist(tmp_path / "cells.spice")


def test_cell_lines_follows_includes(tmp_path):
    lines = pump.cell_lines(write_cells(tmp_path), "cpump")
    assert lines[0].startswith(".subckt cpump") and lines[-1] == ".ends cpump"
    assert len(lines) == 6


@pytest.mark.parametrize("text", ["", CELL + CELL, CELL.replace(".ends cpump\n", "")])
def test_cell_lines_needs_one_whole_subcircuit(tmp_path, text):
    with pytest.raises(pump.SimulationError):
        pump.cell_lines(write_cells(tmp_path, text), "cpump")


def test_cell_lines_tells_the_two_pumps_apart(tmp_path):
    integral = CELL.replace("cpump", "cpump_int").replace("nfin=16", "nfin=2")
    for text in (CELL + integral, integral + CELL):
        netlist = write_cells(tmp_path, text)
        assert pump.cell_lines(netlist, "cpump")[1].split()[-3] == "nfin=16"
        assert pump.cell_lines(netlist, "cpump_int")[1].split()[-3] == "nfin=2"


def test_pump_block_puts_each_pump_on_its_own_cell():
    lines = pump.pump_block("t", "up upb dn dnb", {"int": 7, "prop": 16}, "hold", "0.15f", "0.7")
    cells = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("X")}
    assert cells == {"Xbias_t": "bias", "Xint_t": "cpump_int", "Xprop_t": "cpump"}
    copies = pump.pump_block("t", "up upb dn dnb", {"int": 7, "prop": 16}, "hold", "0.15f", "0.7",
                             {"int": ("cpump_int_open", "sense_int dummy_int")})
    named = {line.split()[0]: line.split()[-3:] for line in copies if line.startswith("X")}
    assert named["Xint_t"] == ["sense_int", "dummy_int", "cpump_int_open"]
    assert named["Xprop_t"][-1] == "cpump"


class FixedDraw:
    """Stands in for a generator: every draw is 2 sigma."""

    def normal(self, mean, sigma):
        return mean + 2 * sigma


def test_mismatched_scales_sigma_by_root_fins():
    lines = pump.mismatched(CELL.splitlines(), "cpump_int_0", FixedDraw())
    assert lines[0] == ".subckt cpump_int_0 a dummy out vdd vss"
    assert "delvtrand=0.005 $ pair" in lines[1]
    assert f"delvtrand={2 * 0.01 / np.sqrt(192):.6g} $ input" in lines[2]
    assert "delvtrand=0.005 $ fingers" in lines[3]
    assert "delvtrand" not in lines[5]


def test_mismatched_is_fixed_by_its_seed():
    first = pump.mismatched(CELL.splitlines(), "copy", np.random.default_rng(3))
    again = pump.mismatched(CELL.splitlines(), "copy", np.random.default_rng(3))
    other = pump.mismatched(CELL.splitlines(), "copy", np.random.default_rng(4))
    assert first == again and first != other


def test_mismatched_needs_fins():
    with pytest.raises(pump.SimulationError):
        pump.mismatched(CELL.replace("nfin=16", "w=16n").splitlines(), "copy", FixedDraw())


def test_open_loop_moves_the_feedback_gate():
    lines = pump.open_loop(CELL.splitlines(), "cpump_open")
    assert lines[0] == ".subckt cpump_open a dummy out vdd vss amp_sense dummy"
    assert lines[2].startswith("Namp_in_dummy amp_mirror amp_sense amp_tail vss")
    assert lines[3].split()[:5] == ["Namp_in_load", "amp_tail", "dummy", "amp_tail", "vss"]
    assert "nfin=192" in lines[3]
    assert lines[1] == CELL.splitlines()[1]


@pytest.mark.parametrize("text", [CELL.replace("Namp_in_dummy amp_mirror dummy", "Namp_in_dummy amp_mirror out"),
                                  CELL.replace("Namp_in_dummy", "Namp_input")])
def test_open_loop_needs_the_feedback_device(text):
    with pytest.raises(pump.SimulationError):
        pump.open_loop(text.splitlines(), "cpump_open")


def test_seeded_runs_file_each_reading_by_pump_seed_and_code(monkeypatch):
    monkeypatch.setattr(pump, "SEEDS", (0, 1))
    monkeypatch.setattr(pump, "seeded_cells", lambda sources, seed: ({"seed": seed}, []))
    names = []

    def simulate(name, codes, cells, copies):
        names.append(name)
        return {"cpu_s": 2.0, "int": 100 * cells["seed"] + codes["int"], "prop": 100 * cells["seed"] + codes["prop"]}

    result = pump.seeded_runs({}, [(3, 10), (7, 16)], "deck", simulate, lambda data, which: data[which])
    assert sorted(names) == ["deck_0_3_10", "deck_0_7_16", "deck_1_3_10", "deck_1_7_16"]
    assert result["cpu_s"] == 8.0
    assert result["int"] == {(0, 3): 3, (0, 7): 7, (1, 3): 103, (1, 7): 107}
    assert result["prop"] == {(0, 10): 10, (0, 16): 16, (1, 10): 110, (1, 16): 116}
