import json
import math
import pathlib

import numpy as np
import pytest

from bench import model_bench, pfd, pump, transistor_loop
from bench.measure import MeasurementError
from model import loop, trim
from model.blocks import Blocks
from model.plant import RATIOS, Plant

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


# trim and preset

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def committed_blocks():
    return Blocks.load(CASES / "blocks_tt_25c.json")


@pytest.fixture(scope="module")
def committed_results():
    blocks = committed_blocks()
    return {mode: trim.calibrate(Plant(blocks, mode)) for mode in RATIOS}


def test_loop_preset_is_the_trims_choice(committed_results):
    blocks = committed_blocks()
    result = committed_results[1]
    preset = model_bench.loop_preset(blocks, 1, result)
    assert not result.cal_fail
    assert (preset["mode"], preset["n"]) == (1, 16)
    assert (preset["band"], preset["icode"], preset["pcode"]) == (result.band, result.icode, result.pcode)
    assert preset["vint"] == pytest.approx(loop.locked_vint(blocks, 1, result.band), abs=1e-9)
    assert preset["vprop"] == blocks.filter.vcm_v


def test_loop_preset_refuses_a_failed_trim():
    failed = trim.Calibration(cal_fail=True, failure="no band brackets the target")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.loop_preset(committed_blocks(), 1, failed)


def linear_tables(bands):
    """Linear bands 150 MHz apart, linear pumps and the nominal filter, holding only the given bands."""
    codes = [1, 31]

    def pump_table(unit):
        return {"codes": codes, "code_voltage_v": 0.35, "source_a": [unit * code for code in codes],
                "sink_a": [unit * code for code in codes], "voltage_v": [0.0, 0.7], "source_shape_a": [1.0, 1.0],
                "sink_shape_a": [1.0, 1.0], "compliance_v": [0.05, 0.65]}

    return {
        "format": 1,
        "generated_by": "tests/test_model_bench.py",
        "corner": {"name": "test", "vdd_v": 0.7},
        "reference_hz": 400e6,
        "ring": {"vcm_v": 0.35,
                 "bands": [{"band": band, "fit": {"f0_hz": 9.6e9 - 150e6 * band, "kvi_hz_per_v": 2e9,
                                                  "kvi2_hz_per_v2": 0.0, "kvp_hz_per_v": 3e9, "span_v": 0.12}}
                           for band in sorted(bands)],
                 "varactor": [{"band": min(bands), "vint_v": [0.35], "cint_f": [1e-30], "vprop_v": [0.35],
                               "cprop_f": [1e-30]}]},
        "pumps": {"int": pump_table(1.2e-6), "prop": pump_table(8e-6)},
        "filter": {"r_ohm": 1500.0, "cp_f": 0.8e-12, "ci_f": 10e-12, "vcm_rout_ohm": 0.0, "vcm_v": 0.35,
                   "vlo_v": 0.23, "vcm_tap_v": 0.35, "vhi_v": 0.47},
        "divider": {"delay_s": 40e-12, "fmax_hz": 20e9},
    }


def test_trim_on_demand_measures_only_the_bands_that_the_trim_visits():
    full = trim.calibrate(Plant(Blocks(linear_tables(range(32))), 1))
    visited = {trim.RESET_BAND} | {band for band, _ in full.search} | {entry[0] for entry in full.reach}
    measured, detailed = [], []

    def measure_band(band, sweep):
        measured.append(band)
        return {0.0: 1.0}

    def measure_detail(band, sweep):
        detailed.append(band)
        return {}

    sweep = {trim.RESET_BAND: {0.0: 1.0}}
    details = {trim.RESET_BAND: {}}
    blocks, result = model_bench.trim_on_demand(1, lambda sweep, details: linear_tables(sweep), measure_band,
                                                measure_detail, sweep, details)
    assert result.band == full.band == 21
    assert (result.icode, result.pcode) == (full.icode, full.pcode)
    assert set(sweep) == visited
    assert len(measured) == len(set(measured)) == len(visited) - 1
    assert detailed == [21]
    assert set(blocks.ring.bands) == visited


def test_run_estimate_follows_the_period_between_bands():
    slowest = {10: 1 / 150e-12, 20: 1 / 200e-12}
    assert model_bench.run_estimate(slowest, 15) == pytest.approx(0.9 / 175e-12)
    assert model_bench.run_estimate(slowest, 30) == pytest.approx(0.9 / 250e-12)
    assert model_bench.run_estimate({20: 1 / 200e-12, 10: 1 / 150e-12}, 15) == pytest.approx(0.9 / 175e-12)
    assert model_bench.run_estimate({10: 1 / 150e-12}, 15) is None


# dividers and filter

def test_proven_limit_is_the_slowest_ring_when_every_mode_counts():
    counts = [{"error": 0, "frequency": 7.1e9}, {"error": 0, "frequency": 6.9e9}, {"error": 0, "frequency": 7.0e9}]
    assert model_bench.proven_limit(counts) == 6.9e9
    assert model_bench.proven_limit(counts[::-1]) == 6.9e9


@pytest.mark.parametrize("error", [1, -1])
def test_proven_limit_refuses_a_miscount(error):
    counts = [{"error": 0, "frequency": 7.1e9}, {"error": error, "frequency": 6.9e9}]
    assert model_bench.proven_limit(counts) is None
    assert model_bench.proven_limit(counts[::-1]) is None


@pytest.mark.parametrize("counts", [[], [{"error": 0, "frequency": math.nan}], [{"error": 0, "frequency": 0.0}]])
def test_proven_limit_needs_counts(counts):
    with pytest.raises(MeasurementError):
        model_bench.proven_limit(counts)


def test_hold_time_constant_of_a_known_exponential():
    tau = 0.4e-6
    settle = tau * math.log(0.12 / 1e-3)
    assert model_bench.hold_time_constant(settle, [0.24, 0.12], 1e-3) == pytest.approx(tau)
    assert model_bench.hold_time_constant(settle, [0.12, 0.24], 1e-3) == pytest.approx(tau)
    assert model_bench.hold_time_constant(settle, [-0.12], 1e-3) == pytest.approx(tau)


@pytest.mark.parametrize("settle,steps,band", [
    (0.0, [0.12], 1e-3), (2e-6, [0.12], 0.2), (2e-6, [], 1e-3), (math.nan, [0.12], 1e-3), ("slow", [0.12], 1e-3),
])
def test_hold_time_constant_needs_a_settling(settle, steps, band):
    with pytest.raises(MeasurementError):
        model_bench.hold_time_constant(settle, steps, band)


# stand-ins for the pump and PFD runs, which need ngspice

class StandInCorner:
    vdd = 0.7
    vcm = 0.35


def test_idle_tables_take_each_pump_at_its_register_code(monkeypatch):
    calls = []

    def idle_current(corner, code, voltages, name):
        calls.append(code)
        return {"int": [1e-9 * code["int"]] * len(voltages), "prop": [-2e-9 * code["prop"]] * len(voltages)}

    monkeypatch.setattr(pump, "idle_current", idle_current)
    tables = model_bench.idle_tables(StandInCorner())
    assert calls == [{"int": trim.Registers.icode, "prop": trim.Registers.pcode}]
    voltages = tables["int"]["idle_voltage_v"]
    assert voltages[0] == pytest.approx(0.23) and voltages[-1] == pytest.approx(0.47) and len(voltages) == 13
    assert tables["int"]["idle_a"] == pytest.approx([1e-9 * trim.Registers.icode] * 13)
    assert tables["prop"]["idle_a"] == pytest.approx([-2e-9 * trim.Registers.pcode] * 13)


@pytest.mark.parametrize("values", [lambda count: [1e-9] * (count - 1), lambda count: [math.nan] * count])
def test_idle_tables_refuse_a_short_or_broken_run(monkeypatch, values):
    monkeypatch.setattr(pump, "idle_current", lambda corner, code, voltages, name:
                        {"int": values(len(voltages)), "prop": values(len(voltages))})
    with pytest.raises(MeasurementError):
        model_bench.idle_tables(StandInCorner())


def test_pfd_gains_run_at_each_trimmed_code_and_locked_vint(monkeypatch, committed_results):
    blocks = committed_blocks()
    results = committed_results
    asked = {}

    def charge_slopes(corner, icode, pcode, vint, vprop, name, bias):
        asked[name] = (icode, pcode, vint, vprop, bias)
        return {"int": 1 + icode / 100, "prop": 1 + pcode / 1000, "int_local": 1.2 + icode / 100,
                "prop_local": 1.3 + pcode / 1000, "offset_s": -bias, "offsets_s": [], "int_net_s": [],
                "prop_net_s": [], "cpu_s": 1.0}

    monkeypatch.setattr(pfd, "charge_slopes", charge_slopes, raising=False)
    section = model_bench.pfd_gains(StandInCorner(), blocks, results)
    assert [entry["n"] for entry in section["gains"]] == [14, 16, 18]
    for mode, result in results.items():
        n = RATIOS[mode]
        entry = section["gains"][mode]
        assert (entry["icode"], entry["pcode"]) == (result.icode, result.pcode)
        assert entry["int"] == pytest.approx(1 + result.icode / 100)
        assert entry["prop"] == pytest.approx(1 + result.pcode / 1000)
        icode, pcode, vint, vprop, bias = asked[f"model_pfd_n{n}"]
        assert vint == pytest.approx(loop.locked_vint(blocks, mode, result.band), abs=1e-9)
        assert vprop == blocks.filter.vcm_v
        integral = blocks.pumps["int"]
        current = (integral.current("source", icode, vint) + integral.current("sink", icode, vint)) / 2
        assert bias == pytest.approx(integral.idle(vint) * 2.5e-9 / current, rel=1e-9)
        assert entry["offset_s"] == -bias
    scaled = blocks.replaced(pfd=section)
    assert scaled.pfd_gain(16) == (1 + results[1].icode / 100, 1 + results[1].pcode / 1000)
    assert scaled.pfd_local(16) == (1.2 + results[1].icode / 100, 1.3 + results[1].pcode / 1000)
    assert scaled.pfd_offset(16) == section["gains"][1]["offset_s"]


def test_idle_width_follows_the_sign_of_the_idle_current():
    blocks = committed_blocks()
    data = json.loads(json.dumps(blocks.data))
    pumps = data["pumps"]["int"]
    pumps["idle_voltage_v"] = [0.2, 0.5]
    for sign in (1, -1):
        pumps["idle_a"] = [sign * 1e-9] * 2
        shifted = Blocks(data)
        width = model_bench.idle_width(shifted, 8, shifted.filter.vcm_v)
        integral = shifted.pumps["int"]
        current = (integral.current("source", 8, shifted.filter.vcm_v) + integral.current("sink", 8, shifted.filter.vcm_v)) / 2
        assert width == pytest.approx(sign * 1e-9 * 2.5e-9 / current, rel=1e-9)


GOOD_SLOPES = {"int": 1.1, "prop": 1.1, "int_local": 1.3, "prop_local": 1.3, "offset_s": 1e-12}


def test_pfd_entry_keeps_both_slopes_and_the_offset():
    entry = model_bench.pfd_entry(16, 7, 16, GOOD_SLOPES)
    assert entry == {"n": 16, "icode": 7, "pcode": 16, **GOOD_SLOPES}


@pytest.mark.parametrize("slopes", [{"int": 1.1}, {"int": -1.1, "prop": 1.1}, {"int": 1.1, "prop": math.nan},
                                    {"int": "steep", "prop": 1.1},
                                    {key: value for key, value in GOOD_SLOPES.items() if key != "prop_local"},
                                    dict(GOOD_SLOPES, int_local=-1.3), dict(GOOD_SLOPES, offset_s=math.nan),
                                    {key: value for key, value in GOOD_SLOPES.items() if key != "offset_s"}])
def test_pfd_entry_refuses_a_missing_or_broken_slope(slopes):
    with pytest.raises(MeasurementError):
        model_bench.pfd_entry(16, 7, 16, slopes)


class FolderCorner(StandInCorner):
    name = "tt_25c"

    def __init__(self, folder):
        self.folder = folder

    def label(self):
        return self.name


def test_loop_role_hands_the_trims_preset_to_the_transistor_loop(monkeypatch, tmp_path, committed_results):
    blocks = committed_blocks()
    blocks = blocks.replaced(pfd={"gains": [{"n": 16, "icode": 7, "pcode": 16, "int": 1.4, "prop": 1.1}]})
    result = committed_results[1]
    handed = {}

    def run(corner, tables, calibration, preset):
        handed.update(tables=tables, calibration=calibration, preset=preset)
        return []

    monkeypatch.setattr(model_bench, "measure_loop", lambda corner: (blocks, 1, result))
    monkeypatch.setattr(transistor_loop, "run", run)
    assert model_bench.loop_main(FolderCorner(tmp_path), 0.0) == 0
    assert handed["tables"] is blocks and handed["calibration"] is result
    assert handed["preset"] == model_bench.loop_preset(blocks, 1, result)
    assert Blocks.load(tmp_path / "blocks.json").pfd_gain(16) == (1.4, 1.1)


def test_loop_role_fails_when_the_transistor_loop_does(monkeypatch, tmp_path, committed_results):
    blocks = committed_blocks().replaced(pfd={"gains": [{"n": 16, "icode": 7, "pcode": 16, "int": 1.4,
                                                         "prop": 1.1}]})
    result = committed_results[1]
    monkeypatch.setattr(model_bench, "measure_loop", lambda corner: (blocks, 1, result))
    monkeypatch.setattr(transistor_loop, "run", lambda *arguments: ["settling run: no lock"])
    assert model_bench.loop_main(FolderCorner(tmp_path), 0.0) == 1


def test_pump_pulses_are_the_pfd_benchs_pulses_in_seconds(monkeypatch):
    asked = []

    def measure(corner, icode, pcode):
        asked.append((icode, pcode))
        return "rows", None, None, None, None, 12.5

    def figures(rows, vdd):
        assert rows == "rows"
        return {"up_pulse_ps": {"int": 34.6, "prop": 33.3}, "dn_pulse_ps": {"int": 36.1, "prop": 32.8}}

    monkeypatch.setattr(pfd, "measure", measure)
    monkeypatch.setattr(pfd, "figures", figures)
    result = type("Trimmed", (), {"band": 14, "pcode": 13, "icode": 6})()
    pulses, cpu = model_bench.pump_pulses(StandInCorner(), result)
    assert asked == [(6, 13)] and cpu == 12.5
    assert pulses["int"] == pytest.approx((34.6e-12, 36.1e-12), rel=1e-12)
    assert pulses["prop"] == pytest.approx((33.3e-12, 32.8e-12), rel=1e-12)


# the ring measured in the bands that the trim visits

def test_sweep_estimate_interpolates_the_period_between_the_end_bands():
    from bench import ring
    table = {0: {-0.12: 1 / 100e-12, 0.0: 11e9, 0.12: 12e9}, 31: {-0.12: 1 / 300e-12, 0.0: 4e9, 0.12: 5e9}}
    assert ring.sweep_estimate(table, 0, 31, 0) == pytest.approx(0.9 / 100e-12)
    assert ring.sweep_estimate(table, 0, 31, 31) == pytest.approx(0.9 / 300e-12)
    assert ring.sweep_estimate(table, 0, 31, 10) == pytest.approx(0.9 / (100e-12 + 200e-12 * 10 / 31))


def curved_centre(band):
    """Centre frequency of a band, falling with the code and not linear in the period."""
    return 1 / (90e-12 + 5e-12 * band + 0.08e-12 * band ** 2)


class RingStandIn:
    """ring.band_frequencies with vint at vcm +/- 0.12 V about curved_centre, and a record of its calls."""

    def __init__(self):
        self.calls = []

    def __call__(self, corner, band, vints, vprop, estimate=None, max_step=1e-12):
        self.calls.append((band, tuple(vints), vprop, estimate, max_step))
        return [curved_centre(band) * (1 + 0.2 * (vint - vprop)) for vint in vints]


def stand_in_corner():
    from types import SimpleNamespace
    return SimpleNamespace(name="tt_25c", vdd=0.7, vcm=0.35)


def test_a_band_on_demand_runs_as_in_the_whole_sweep(monkeypatch):
    from bench import ring
    runs = RingStandIn()
    monkeypatch.setattr(ring, "band_frequencies", runs)
    corner = stand_in_corner()
    whole = ring.sweep(corner, workers=1, max_step=ring.COARSE_STEP)
    in_sweep = {call[0]: call for call in runs.calls}

    runs.calls.clear()
    sweep = model_bench.BandSweep.start(corner)
    assert sorted(sweep.table) == [0, 31]
    for band in (17, 3, 30):
        assert sweep[band] == whole[band]
    assert [call[0] for call in runs.calls] == [0, 31, 17, 3, 30] or \
        [call[0] for call in runs.calls] == [31, 0, 17, 3, 30]
    for call in runs.calls:
        assert call == in_sweep[call[0]]
    # a band already measured is not run again
    sweep[17]
    assert len(runs.calls) == 5
    assert sweep.measured == [17, 3, 30]


def test_every_band_measures_the_whole_sweep_first(monkeypatch):
    from bench import ring
    runs = RingStandIn()
    monkeypatch.setattr(ring, "band_frequencies", runs)
    sweep = model_bench.BandSweep.start(stand_in_corner(), every_band=True)
    assert sorted(sweep.table) == list(range(32))
    sweep[12]
    assert len(runs.calls) == 32 and sweep.measured == []


def test_a_band_outside_the_ring_is_refused(monkeypatch):
    from bench import ring
    monkeypatch.setattr(ring, "band_frequencies", RingStandIn())
    sweep = model_bench.BandSweep.start(stand_in_corner())
    with pytest.raises(model_bench.ModelBenchError):
        sweep[32]
    with pytest.raises(model_bench.ModelBenchError):
        sweep[-1]


@pytest.mark.parametrize("targets", [[5.6e9, 6.4e9, 7.2e9], [7.2e9, 5.6e9], [8.9e9], [3.3e9], [20e9], [1e9],
                                     [curved_centre(9)], [curved_centre(9) * 1.0001, curved_centre(9) * 0.9999]])
def test_bracketing_gives_the_candidates_of_the_whole_sweep(monkeypatch, targets):
    from bench import ring
    runs = RingStandIn()
    monkeypatch.setattr(ring, "band_frequencies", runs)
    centre = {band: curved_centre(band) for band in range(32)}
    sweep = model_bench.BandSweep.start(stand_in_corner())
    nearest = {}
    for target in targets:
        nearest.update(model_bench.bracketing_bands(sweep, target))
    assert model_bench.candidate_bands(nearest, targets) == model_bench.candidate_bands(centre, targets)
    assert len(runs.calls) <= 2 + 5 * len(targets)


def test_trimmed_on_demand_matches_the_trim_on_every_band():
    full = model_bench.trimmed(Blocks(linear_tables(range(32))))
    measured = {trim.RESET_BAND}

    class Sweep(dict):
        def __missing__(self, band):
            measured.add(band)
            self[band] = {}
            return self[band]

    sweep = Sweep({trim.RESET_BAND: {}})
    blocks, results = model_bench.trimmed_on_demand(lambda: linear_tables(sorted(measured)), sweep)
    assert set(results) == set(full)
    for mode, result in results.items():
        assert (result.band, result.icode, result.pcode, result.cal_fail) == \
            (full[mode].band, full[mode].icode, full[mode].pcode, full[mode].cal_fail)
    assert set(blocks.ring.bands) == measured
    assert len(measured) < 32


@pytest.mark.parametrize("text, expected", [("0", False), ("1", True)])
def test_every_band_follows_its_variable(monkeypatch, text, expected):
    monkeypatch.setenv("ATHRYN_MODEL_EVERY_BAND", text)
    assert model_bench.every_band() is expected


def test_every_band_refuses_another_value(monkeypatch):
    monkeypatch.setenv("ATHRYN_MODEL_EVERY_BAND", "yes")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.every_band()


# spread-spectrum rows

def stand_in_figures(gains):
    return {"peak_ppm": -4686.8, "spur_dbc": -55.0, "deterministic_s": 1.2e-12, "step_limit_ps": 0.115,
            "details": {"sigma_s": 6.5e-14, "spur": (-55.0, "ring seed 3", -100.0, 1e6),
                        "ideal_spur": (-58.0, 2e6, -400.0),
                        "limit": {"pattern": "+ + - - - +", "ppm": -400.0, "level_at_1ps": -31.2,
                                  "frequency_hz": 1.28e6},
                        "ideal_deterministic_s": 1.1e-12, "formula_s": 1.1e-12, "lag_s": 3e-12, "fractions": 85}}


def printed_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_ssc_rows_print_the_four_figures(monkeypatch, capsys, committed_results):
    monkeypatch.setattr(model_bench.ssc_loop, "figures", stand_in_figures)
    monkeypatch.setattr(model_bench.ssc_loop, "plant_jitter", lambda *arguments: (1.3e-12, 5e-14, 2.2e-11))
    assert model_bench.ssc_rows(committed_blocks(), 1, committed_results[1], 0.7e-12) == []
    values = printed_figures(capsys.readouterr().out)
    assert values["ssc_peak_ppm"] == pytest.approx(-4686.8)
    assert values["ssc_spur_dbc"] == pytest.approx(-55.0)
    assert values["ssc_step_limit_ps"] == pytest.approx(0.115)
    # the larger of the linear loop's and the plant's deterministic share, with the random jitter
    assert values["ssc_jitter_ps"] == pytest.approx(math.hypot(0.7, 1.3), rel=1e-5)


def test_ssc_rows_without_the_random_jitter_fail_the_jitter_row(monkeypatch, capsys, committed_results):
    monkeypatch.setattr(model_bench.ssc_loop, "figures", stand_in_figures)
    monkeypatch.setattr(model_bench.ssc_loop, "plant_jitter", lambda *arguments: (1.0e-12, 5e-14, 2.2e-11))
    problems = model_bench.ssc_rows(committed_blocks(), 1, committed_results[1], None)
    assert len(problems) == 1 and "random jitter" in problems[0]
    values = printed_figures(capsys.readouterr().out)
    assert "ssc_jitter_ps" not in values and "ssc_spur_dbc" in values
