import copy
import json
import math
import pathlib

import control
import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

from model import loop, trim
from model.blocks import Blocks, BlocksError, Curve, filter_from_netlist
from model.plant import Plant, PlantError, Sample

CASES = ROOT / "tests" / "cases"
PERIOD = 2.5e-9


def synthetic(kvi=2e9, kvp=3e9, unit_int=1.2e-6, unit_prop=8e-6, rout=0.0, cint=1e-30, cprop=1e-30):
    """Linear bands 150 MHz apart, linear pumps with flat compliance, nominal filter."""
    bands = [{"band": band, "fit": {"f0_hz": 9.6e9 - 150e6 * band, "kvi_hz_per_v": kvi, "kvi2_hz_per_v2": 0.0,
                                    "kvp_hz_per_v": kvp, "span_v": 0.12}} for band in range(32)]
    codes = [1, 31]

    def pump(unit):
        return {"codes": codes, "code_voltage_v": 0.35, "source_a": [unit * code for code in codes],
                "sink_a": [unit * code for code in codes], "voltage_v": [0.0, 0.7], "source_shape_a": [1.0, 1.0],
                "sink_shape_a": [1.0, 1.0], "compliance_v": [0.05, 0.65]}

    return {
        "format": 1,
        "generated_by": "tests/test_model.py",
        "corner": {"name": "test", "vdd_v": 0.7},
        "reference_hz": 1 / PERIOD,
        "ring": {"vcm_v": 0.35, "bands": bands,
                 "varactor": [{"band": 0, "vint_v": [0.35], "cint_f": [cint], "vprop_v": [0.35],
                               "cprop_f": [cprop]}]},
        "pumps": {"int": pump(unit_int), "prop": pump(unit_prop)},
        "filter": {"r_ohm": 1500.0, "cp_f": 0.8e-12, "ci_f": 10e-12, "vcm_rout_ohm": rout, "vcm_v": 0.35,
                   "vlo_v": 0.23, "vcm_tap_v": 0.35, "vhi_v": 0.47},
        "divider": {"delay_s": 40e-12, "fmax_hz": 20e9},
    }


def loop_of(zeta, fn, tau=1e-13, delay=1e-13):
    omega = 2 * math.pi * fn
    return loop.Gains(n=16, period=PERIOD, kprop=2 * zeta * omega, omega_n2=omega ** 2, tau=tau, delay=delay)


def continuous_figures(zeta, fn):
    """Bandwidth and peaking of the continuous type-2 loop, read off a dense grid."""
    omega = 2 * math.pi * fn
    frequencies = np.geomspace(fn / 100, fn * 100, 400001)
    s = 2j * np.pi * frequencies
    magnitude = np.abs((2 * zeta * omega * s + omega ** 2) / (s * s + 2 * zeta * omega * s + omega ** 2))
    top = int(np.argmax(magnitude))
    edge = frequencies[top + np.flatnonzero(magnitude[top:] < 1 / math.sqrt(2))[0]]
    return edge, 20 * math.log10(magnitude[top])


# closed-loop response

@pytest.mark.parametrize("zeta", [0.7, 1.0, 1.3])
def test_second_order_formulas_match_the_continuous_loop(zeta):
    edge, peak = continuous_figures(zeta, 1e6)
    assert loop.second_order_bandwidth(zeta, 2 * math.pi * 1e6) == pytest.approx(edge, rel=1e-4)
    assert loop.second_order_peaking(zeta) == pytest.approx(peak, abs=1e-4)


@pytest.mark.parametrize("zeta,fn", [(0.7, 200e3), (1.0, 300e3), (1.3, 250e3)])
def test_sampled_loop_gives_the_known_bandwidth_and_peaking(zeta, fn):
    bandwidth, peaking = loop.response_figures(loop_of(zeta, fn))
    edge, peak = continuous_figures(zeta, fn)
    assert bandwidth == pytest.approx(edge, rel=0.02)
    assert peaking == pytest.approx(peak, rel=0.02)


def test_factor_of_two_in_kprop_moves_bandwidth_and_peaking():
    edge, peak = continuous_figures(1.0, 300e3)
    doubled = loop_of(1.0, 300e3)
    doubled.kprop *= 2
    bandwidth, peaking = loop.response_figures(doubled)
    assert abs(bandwidth / edge - 1) > 0.2
    assert abs(peaking / peak - 1) > 0.2


def test_unstable_sampled_loop_raises():
    # a proportional gain of about 3 / T puts a pole outside the unit circle
    with pytest.raises(loop.LoopError):
        loop.response_figures(loop.Gains(n=16, period=PERIOD, kprop=3 / PERIOD, omega_n2=1e14, tau=1e-13,
                                         delay=1e-13))


def test_gains_by_hand():
    blocks = Blocks(synthetic(rout=20.0, cint=1e-12, cprop=0.2e-12))
    gains = loop.gains(blocks, 1, 21, 16, 17)
    # band 21 runs at 6.45 GHz at vcm, so 6.4 GHz lies 25 mV below it at 2 GHz/V
    assert gains.vint == pytest.approx(0.325, abs=1e-9)
    assert gains.kprop == pytest.approx(17 * 8e-6 * 1520 * 3e9 / 16, rel=1e-9)
    assert gains.omega_n2 == pytest.approx(16 * 1.2e-6 * 2e9 / (16 * 11e-12), rel=1e-9)
    assert gains.tau == pytest.approx(1520 * 1e-12, rel=1e-9)


def test_gains_at_nominal_codes_meet_the_loop_targets_before_the_pfd_gain():
    gains = loop.gains(Blocks(synthetic()), 1, 21, 16, 17)
    assert gains.kprop / trim.LOOP_KPROP == pytest.approx(1.007, abs=0.01)
    assert gains.omega_n2 / trim.LOOP_OMEGA_N2 == pytest.approx(1.0, abs=0.01)


def test_trim_targets_by_hand():
    assert trim.kprop_target() == pytest.approx(1330 / (8 * 2048 * 2.5e-9))
    assert trim.omega_n2_target() == pytest.approx(122 / (6 * 16384 * 2.5e-9 ** 2))


# settling

def test_settling_time_of_a_known_decay():
    cycles = np.arange(400)
    errors = 625e-12 * np.exp(-cycles / 20)
    # 625 ps falls to 2 ps after 20 ln(312.5) = 114.9 cycles
    assert loop.settling_time(errors, PERIOD) == pytest.approx(115 * PERIOD)
    assert loop.settling_time(errors + 3e-12, PERIOD) == pytest.approx(115 * PERIOD)


def test_settling_time_needs_the_held_cycles():
    errors = 625e-12 * np.exp(-np.arange(140) / 20)
    assert loop.settling_time(errors, PERIOD) is None
    with pytest.raises(loop.LoopError):
        loop.settling_time(errors[:20], PERIOD)
    broken = errors.copy()
    broken[50] = np.nan
    with pytest.raises(loop.LoopError):
        loop.settling_time(broken, PERIOD)


def test_plant_follows_the_sampled_loop_after_a_small_step():
    blocks = Blocks(synthetic())
    step = 20e-12
    errors, _ = loop.step_errors(blocks, 1, 21, 16, 17, step=step, cycles=300)
    gains = loop.gains(blocks, 1, 21, 16, 17)
    _, expected = control.step_response(control.feedback(1, loop.open_loop(gains)), T=np.arange(300) * PERIOD)
    expected = np.squeeze(expected) * step
    assert np.max(np.abs(errors - expected)) < 0.002 * step
    # one period after the step the fb edge has moved by T h(T - D) of the continuous loop
    remaining = PERIOD - gains.delay
    first = PERIOD * (gains.kprop * (1 - math.exp(-remaining / gains.tau)) + gains.omega_n2 * remaining)
    assert errors[1] / step == pytest.approx(1 - first, abs=1e-3)


def test_step_from_vprop_off_vcm_moves_the_first_error():
    blocks = Blocks(synthetic())
    vcm = blocks.filter.vcm_v
    vint = loop.locked_vint(blocks, 1, 21)
    level, _ = loop.step_errors(blocks, 1, 21, 16, 17, step=0.0, cycles=3, vint=vint)
    low, _ = loop.step_errors(blocks, 1, 21, 16, 17, step=0.0, cycles=3, vint=vint, vprop=vcm - 0.02)
    high, _ = loop.step_errors(blocks, 1, 21, 16, 17, step=0.0, cycles=3, vint=vint, vprop=vcm + 0.02)
    # vprop away from vcm moves the ring for the first cycle, opposite ways for the two starts
    assert abs(level[0]) < 1e-13
    assert low[0] < -2e-12
    assert high[0] > 2e-12
    assert low[0] == pytest.approx(-high[0], rel=0.05)


def test_settling_of_the_nominal_loop_takes_both_signs():
    worst, results = loop.settling(Blocks(synthetic()), 1, 21, 16, 17)
    assert set(results) == {1, -1}
    assert 400e-9 < worst < 1000e-9
    assert worst == max(results[1][0], results[-1][0])


# trim arithmetic

@pytest.mark.parametrize("numerator,denominator,expected", [
    (5, 2, 3), (-5, 2, -3), (7, 2, 4), (-7, 2, -4), (9, 4, 2), (11, 4, 3), (1556, 100, 16), (1556, 104, 15),
])
def test_round_half_away_from_zero(numerator, denominator, expected):
    assert trim.round_half_away(numerator, denominator) == expected


def test_round_by_zero_raises():
    with pytest.raises(trim.TrimError):
        trim.round_half_away(1, 0)


@pytest.mark.parametrize("up,down,expected", [
    (2100, 2000, 16),   # 15.56
    (2100, 2004, 16),   # 16.21
    (2150, 2050, 16),   # a half rounds up
    (2010, 2000, 31),   # 155.6 clamps
    (3000, 100, 1),     # 0.54 rounds to 1
    (4000, 100, 1),     # 0.40 rounds to 0 and clamps
])
def test_proportional_code(up, down, expected):
    kp = 1550 if (up, down) == (2150, 2050) else 1556
    assert trim.proportional_code(up, down, kp) == expected


@pytest.mark.parametrize("up,down", [(2000, 2000), (2000, 2040)])
def test_proportional_code_fails_without_a_rising_count(up, down):
    assert trim.proportional_code(up, down, 1556) is None


@pytest.mark.parametrize("first,second,expected", [
    (2028, 2068, 9),    # 344 / 40 = 8.6
    (2040, 2056, 22),   # 21.5 rounds away
    (2040, 2046, 31),   # 57.3 clamps
    (1000, 2000, 1),    # 0.34 clamps
])
def test_integral_code(first, second, expected):
    assert trim.integral_code(first, second, 8, 43) == expected


@pytest.mark.parametrize("first,second", [(2050, 2050), (2060, 2040)])
def test_integral_code_fails_without_a_rising_count(first, second):
    assert trim.integral_code(first, second, 8, 43) is None


def counts(table):
    return lambda band: table[band]


def test_band_search_takes_the_nearer_slower_neighbour():
    table = {band: 3000 - 60 * band for band in range(32)}
    band, taken = trim.search_band(counts(table))
    assert band == 16
    assert [entry[0] for entry in taken] == [16, 8, 12, 14, 15, 16]


def test_band_search_keeps_its_band_on_a_tie_or_a_farther_neighbour():
    table = {band: 3000 - 60 * band for band in range(32)}
    table[16] = 2048 - 52
    assert trim.search_band(counts(table))[0] == 15
    table[16] = 2048 - 60
    assert trim.search_band(counts(table))[0] == 15


def test_band_search_counts_band_zero_when_every_trial_reads_slow():
    table = {band: 2000 - band for band in range(32)}
    band, taken = trim.search_band(counts(table))
    assert band == 0
    assert taken[-2:] == [(0, 2000), (1, 1999)]


def test_band_search_respects_band_min():
    table = {band: 3000 - 60 * band for band in range(32)}
    band, taken = trim.search_band(counts(table), band_min=20)
    assert band == 20
    assert [entry[0] for entry in taken] == [24, 20, 21]
    assert all(entry[0] >= 20 for entry in taken)


def test_band_search_at_the_slowest_band_has_no_neighbour():
    table = {band: 5000 for band in range(32)}
    band, taken = trim.search_band(counts(table))
    assert band == 31
    assert taken[-1][0] == 31


def reach_counts(windows):
    return lambda band, hold: windows[band][0 if hold == trim.HOLD_LOW else 1]


def test_reach_done_when_the_first_band_brackets():
    windows = {10: (2000, 2100)}
    assert trim.reach(reach_counts(windows), 10) == (10, True, [(10, 2000, 2100)])


def test_reach_moves_faster_until_it_brackets():
    windows = {12: (1900, 2000), 11: (1950, 2040), 10: (2000, 2100)}
    band, bracketed, taken = trim.reach(reach_counts(windows), 12)
    assert (band, bracketed) == (10, True)
    assert [entry[0] for entry in taken] == [12, 11, 10]


def test_reach_moves_slower_when_the_low_count_is_above_target():
    windows = {12: (2100, 2200), 13: (2000, 2100)}
    assert trim.reach(reach_counts(windows), 12)[:2] == (13, True)


def test_reach_fails_on_a_reversal():
    windows = {12: (1900, 2000), 11: (2060, 2160)}
    band, bracketed, taken = trim.reach(reach_counts(windows), 12)
    assert not bracketed
    assert [entry[0] for entry in taken] == [12, 11]


def test_reach_fails_past_an_end_band_or_band_min():
    assert trim.reach(reach_counts({0: (1900, 2000)}), 0)[1] is False
    assert trim.reach(reach_counts({31: (2100, 2200)}), 31)[1] is False
    band, bracketed, taken = trim.reach(reach_counts({5: (1900, 2000)}), 5, band_min=5)
    assert (band, bracketed, len(taken)) == (5, False, 1)


def test_calibration_on_a_linear_plant_reaches_its_targets():
    blocks = Blocks(synthetic())
    result = trim.calibrate(Plant(blocks, 1))
    assert not result.cal_fail and result.locked
    assert result.band == 21
    gains = loop.gains(blocks, 1, result.band, result.icode, result.pcode)
    assert gains.kprop / trim.kprop_target() == pytest.approx(1, abs=0.1)
    assert gains.omega_n2 / trim.omega_n2_target() == pytest.approx(1, abs=0.25)


def test_calibration_fails_where_no_band_reaches():
    data = synthetic()
    for entry in data["ring"]["bands"]:
        entry["fit"]["f0_hz"] += 20e9
    result = trim.calibrate(Plant(Blocks(data), 1), close_cycles=256)
    assert result.cal_fail and not result.locked


# block tables

def committed(corner="tt_25c"):
    return json.loads((CASES / f"blocks_{corner}.json").read_text())


@pytest.mark.parametrize("corner", ["tt_25c", "ss_125c", "ff_m40c"])
def test_committed_tables_load(corner):
    blocks = Blocks.load(CASES / f"blocks_{corner}.json")
    assert blocks.corner["name"] == corner
    assert 32 == len(blocks.ring.bands)


def test_truncated_file_raises(tmp_path):
    text = (CASES / "blocks_tt_25c.json").read_text()
    path = tmp_path / "blocks.json"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(BlocksError, match="not valid JSON"):
        Blocks.load(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(BlocksError):
        Blocks.load(tmp_path / "none.json")


def garble(change):
    data = committed()
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data.pop("pumps"),
    lambda data: data.update(format=2),
    lambda data: data["ring"]["bands"][3].update(frequency_hz="fast"),
    lambda data: data["ring"]["bands"][3]["frequency_hz"].pop(),
    lambda data: data["ring"]["bands"][3]["frequency_hz"].reverse(),
    lambda data: data["ring"]["bands"][3].update(band=40),
    lambda data: data["ring"]["bands"].append(copy.deepcopy(data["ring"]["bands"][3])),
    lambda data: data["ring"].update(varactor=[]),
    lambda data: data["pumps"]["int"]["codes"].__setitem__(-1, 30),
    lambda data: data["pumps"]["prop"]["source_a"].__setitem__(2, float("nan")),
    lambda data: data["pumps"]["prop"]["sink_a"].__setitem__(2, -1e-6),
    lambda data: data["pumps"]["int"].update(compliance_v=[0.4, 0.6]),
    lambda data: data["filter"].update(vlo_v=0.5),
    lambda data: data["filter"].pop("cp_f"),
    lambda data: data["divider"].update(delay_s=2e-9),
], ids=["no pumps", "format", "text", "short table", "falling table", "band code", "band twice",
        "no varactor", "codes short of 31", "nan", "negative current", "compliance", "taps", "no cp",
        "delay"])
def test_garbled_tables_raise(change):
    data = garble(change)
    with pytest.raises(BlocksError):
        Blocks(data)


def test_band_order_is_checked():
    data = committed()
    bands = data["ring"]["bands"]
    bands[4]["frequency_hz"], bands[5]["frequency_hz"] = bands[5]["frequency_hz"], bands[4]["frequency_hz"]
    with pytest.raises(BlocksError, match="not slower"):
        Blocks(data)


def test_filter_from_netlist_scales_by_the_corner():
    netlist = "\n".join([
        ".subckt lpf vint vprop hold0 hold1 vlo vhi vdd vss",
        "Ci vint vss {10p*cfactor}",
        "Rprop vprop vcm {1.5k*rfactor}",
        "Cp vprop vss {0.8p*cfactor} $ prop capacitor",
        ".ends lpf",
        ".subckt other a b",
        "Cp a b 1n",
        ".ends other",
    ])
    values = filter_from_netlist(netlist, 1.2, 0.8)
    assert values == {"r_ohm": pytest.approx(1800.0), "cp_f": pytest.approx(0.64e-12), "ci_f": pytest.approx(8e-12)}
    with pytest.raises(BlocksError):
        filter_from_netlist(netlist.replace("Ci vint", "Cx vint"), 1, 1)
    with pytest.raises(BlocksError):
        filter_from_netlist(netlist.replace("{10p*cfactor}", "{10p*tfactor}"), 1, 1)


def test_filter_from_the_project_netlist():
    values = filter_from_netlist((ROOT / "spice" / "lpf.sp").read_text(), 1.0, 1.0)
    assert values["r_ohm"] > 0 and values["cp_f"] > 0 and values["ci_f"] > values["cp_f"]


def test_replaced_sections_are_validated_again():
    blocks = Blocks(committed())
    filt = copy.deepcopy(blocks.data["filter"])
    filt["r_ohm"] = -1.0
    with pytest.raises(BlocksError):
        blocks.replaced(filter=filt)


class CountingPlant:
    """fb rate set by band, hold and the cal lines, with the proportional or integral lines reversed on request."""

    def __init__(self, reversed_line=None):
        self.reversed_line = reversed_line
        self.phase = 0.0

    def step(self, band, icode, pcode, hold=0, pfd_en=0, cal_up_i=0, cal_dn_i=0, cal_up_p=0, cal_dn_p=0):
        rate = 1 + 0.01 * (16 - band) + {0: 0.0, 1: -0.02, 2: 0.0, 3: 0.02}[hold]
        sign = -1 if self.reversed_line == "prop" else 1
        rate += sign * 0.02 * (cal_up_p - cal_dn_p)
        if self.reversed_line != "int":
            rate += 0.0005 * (cal_up_i - cal_dn_i)
        start = self.phase
        self.phase += rate
        return trim_sample(int(self.phase) - int(start))


def trim_sample(edges):
    return Sample(fb_edges=edges, fb_period_s=PERIOD, phase_error_s=0.0, vint=0.35, vprop=0.35, vint_low=0,
                  vint_high=0, time_s=0.0, frequency_hz=6.4e9)


def test_calibration_fails_on_a_reversed_proportional_count():
    result = trim.calibrate(CountingPlant("prop"), close_cycles=256)
    assert result.cal_fail and result.band == 16
    assert result.count_up < result.count_down
    assert "proportional" in result.failure


def test_calibration_fails_on_a_flat_integral_count():
    result = trim.calibrate(CountingPlant("int"), close_cycles=256)
    assert result.cal_fail
    assert result.pcode == trim.round_half_away(trim.Registers.kp, result.count_up - result.count_down)
    assert result.count_first == result.count_second
    assert "integral" in result.failure


def test_factor_of_two_in_omega_n2_moves_bandwidth_and_peaking():
    edge, peak = continuous_figures(1.0, 300e3)
    doubled = loop_of(1.0, 300e3)
    doubled.omega_n2 *= 2
    bandwidth, peaking = loop.response_figures(doubled)
    assert abs(bandwidth / edge - 1) > 0.1
    assert abs(peaking / peak - 1) > 0.2


# PFD gain

def with_pfd(data, entries):
    data = copy.deepcopy(data)
    data["pfd"] = {"gains": entries}
    return data


def gain_entry(n=16, integral=1.15, proportional=1.30):
    return {"n": n, "icode": 16, "pcode": 17, "int": integral, "prop": proportional}


def test_gains_carry_each_pumps_pfd_gain():
    plain = loop.gains(Blocks(synthetic()), 1, 21, 16, 17)
    scaled = loop.gains(Blocks(with_pfd(synthetic(), [gain_entry()])), 1, 21, 16, 17)
    assert scaled.kprop == pytest.approx(1.30 * plain.kprop, rel=1e-12)
    assert scaled.omega_n2 == pytest.approx(1.15 * plain.omega_n2, rel=1e-12)
    assert (scaled.pfd_int, scaled.pfd_prop) == (1.15, 1.30)
    assert (plain.pfd_int, plain.pfd_prop) == (1.0, 1.0)


def test_gains_look_the_pfd_gain_up_by_n():
    blocks = Blocks(with_pfd(synthetic(), [gain_entry(14, 1.05, 1.06), gain_entry(16, 1.15, 1.30),
                                           gain_entry(18, 1.25, 1.26)]))
    assert blocks.pfd_gain(16) == (1.15, 1.30)
    assert blocks.pfd_gain(18) == (1.25, 1.26)
    with pytest.raises(loop.LoopError):
        loop.gains(Blocks(with_pfd(synthetic(), [gain_entry(14)])), 1, 21, 16, 17)


def test_gains_take_the_local_slope_and_the_settling_the_least_squares_one():
    local = dict(gain_entry(), int_local=1.21, prop_local=1.37, offset_s=1.5e-12)
    blocks = Blocks(with_pfd(synthetic(), [local]))
    plain = loop.gains(Blocks(synthetic()), 1, 21, 16, 17)
    small = loop.gains(blocks, 1, 21, 16, 17)
    large = loop.gains(blocks, 1, 21, 16, 17, local=False)
    assert (small.pfd_int, small.pfd_prop) == (1.21, 1.37)
    assert small.kprop == pytest.approx(1.37 * plain.kprop, rel=1e-12)
    assert small.omega_n2 == pytest.approx(1.21 * plain.omega_n2, rel=1e-12)
    assert (large.pfd_int, large.pfd_prop) == (1.15, 1.30)
    assert blocks.pfd_gain(16) == (1.15, 1.30) and blocks.pfd_local(16) == (1.21, 1.37)
    assert blocks.pfd_offset(16) == 1.5e-12
    # the plant, and so the settling, keeps the least-squares slope
    assert Plant(blocks, 1).gains == {"int": 1.15, "prop": 1.30}


def test_tables_without_local_slopes_take_the_least_squares_ones():
    blocks = Blocks(with_pfd(synthetic(), [gain_entry()]))
    assert blocks.pfd_local(16) == blocks.pfd_gain(16) == (1.15, 1.30)
    assert blocks.pfd_offset(16) is None
    assert Blocks(synthetic()).pfd_local(16) == (1.0, 1.0)


@pytest.mark.parametrize("entries", [
    [dict(gain_entry(), int_local=1.2)],
    [dict(gain_entry(), int_local=1.2, prop_local=-1.3)],
    [dict(gain_entry(), int_local=1.2, prop_local="steep")],
    [dict(gain_entry(), int_local=1.2, prop_local=1.3, offset_s=float("nan"))],
], ids=["one local", "negative local", "local text", "offset nan"])
def test_garbled_local_slopes_raise(entries):
    with pytest.raises(BlocksError):
        Blocks(with_pfd(synthetic(), entries))


@pytest.mark.parametrize("entries", [
    [],
    [gain_entry(), gain_entry()],
    [dict(gain_entry(), prop=-1.1)],
    [dict(gain_entry(), int=0.0)],
    [{key: value for key, value in gain_entry().items() if key != "prop"}],
    [dict(gain_entry(), n="sixteen")],
    [dict(gain_entry(), icode=32)],
], ids=["empty", "n twice", "negative", "zero", "no prop", "n text", "code"])
def test_garbled_pfd_section_raises(entries):
    with pytest.raises(BlocksError):
        Blocks(with_pfd(synthetic(), entries))


@pytest.mark.parametrize("step", [5e-12, -5e-12, 8e-12, 40e-12, -40e-12, 200e-12])
def test_plant_net_charge_carries_the_pfd_gain_about_zero_error(step):
    # the integral pump's charge over one PFD event moves vint by I w / Ci, with w its net width
    blocks = Blocks(with_pfd(synthetic(), [gain_entry(16, 1.15, 1.30)]))
    vint = loop.locked_vint(blocks, 1, 21)
    plant = Plant(blocks, 1, vint=vint, phase=step)
    sample = plant.step(band=21, icode=16, pcode=17, pfd_en=1)
    error = sample.phase_error_s
    assert error == pytest.approx(step, rel=0.2)
    width = (sample.vint - vint) * 10e-12 / (16 * 1.2e-6)
    expected = error + 0.15 * min(max(error, -10e-12), 10e-12)
    assert width == pytest.approx(expected, rel=1e-6, abs=1e-18)


def test_plant_with_the_pfd_gain_follows_the_scaled_sampled_loop():
    blocks = Blocks(with_pfd(synthetic(), [gain_entry(16, 1.15, 1.30)]))
    step = 5e-12
    errors, _ = loop.step_errors(blocks, 1, 21, 16, 17, step=step, cycles=300)
    gains = loop.gains(blocks, 1, 21, 16, 17)
    _, expected = control.step_response(control.feedback(1, loop.open_loop(gains)), T=np.arange(300) * PERIOD)
    expected = np.squeeze(expected) * step
    assert np.max(np.abs(errors - expected)) < 0.005 * step
    # the unscaled loop lies clearly further off
    plain = loop.gains(Blocks(synthetic()), 1, 21, 16, 17)
    _, unscaled = control.step_response(control.feedback(1, loop.open_loop(plain)), T=np.arange(300) * PERIOD)
    assert np.max(np.abs(errors - np.squeeze(unscaled) * step)) > 0.02 * step


def test_plant_pfd_gain_below_one_shortens_the_net_width():
    blocks = Blocks(with_pfd(synthetic(), [gain_entry(16, 0.8, 0.8)]))
    vint = loop.locked_vint(blocks, 1, 21)
    plant = Plant(blocks, 1, vint=vint, phase=6e-12)
    sample = plant.step(band=21, icode=16, pcode=17, pfd_en=1)
    width = (sample.vint - vint) * 10e-12 / (16 * 1.2e-6)
    assert width == pytest.approx(0.8 * sample.phase_error_s, rel=1e-6)


# spread-spectrum step code

def locked_run(codes):
    blocks = Blocks(synthetic())
    plant = Plant(blocks, 1, vint=loop.locked_vint(blocks, 1, 21))
    return np.array([plant.step(band=21, icode=16, pcode=17, pfd_en=1, ssc_step=code).phase_error_s
                     for code in codes])


def test_step_code_of_a_call_sets_the_fb_period_that_ends_in_it():
    plain = locked_run([0] * 8)
    for code in (-2, -1, 1):
        moved = locked_run([0] * 5 + [code] + [0] * 2)
        assert np.array_equal(moved[:5], plain[:5])
        # the fb period ending in call 5 is N + k/3 ring periods long
        assert moved[5] - plain[5] == pytest.approx(code * PERIOD / 16 / 3, rel=1e-3)


def test_zero_step_codes_leave_the_plant_as_in_integer_mode():
    blocks = Blocks(synthetic())
    vint = loop.locked_vint(blocks, 1, 21)
    first, second = Plant(blocks, 1, vint=vint, phase=30e-12), Plant(blocks, 1, vint=vint, phase=30e-12)
    for _ in range(40):
        a = first.step(band=21, icode=16, pcode=17, pfd_en=1)
        b = second.step(band=21, icode=16, pcode=17, pfd_en=1, ssc_step=0)
        assert a == b


@pytest.mark.parametrize("code", [2, -3, 0.5, True, None])
def test_plant_refuses_a_step_code_outside_minus_two_to_one(code):
    plant = Plant(Blocks(synthetic()), 1)
    with pytest.raises(PlantError):
        plant.step(band=21, icode=16, pcode=17, pfd_en=1, ssc_step=code)


# ring curve near vcm

def test_curve_through_the_detail_points_keeps_a_change_of_slope_at_vcm():
    # 5.6 GHz/V below vcm and 2.0 above, as a band whose varactor stops tuning above vcm
    from bench.model_bench import INT_OFFSETS
    vint = [0.35 + offset for offset in INT_OFFSETS]
    frequency = [6.4e9 + (5.6e9 if offset < 0 else 2.0e9) * offset for offset in INT_OFFSETS]
    curve = Curve(vint, frequency, "test")
    assert [curve(v) for v in vint] == pytest.approx(frequency, rel=1e-12)
    assert curve.slope(0.33) == pytest.approx(5.6e9, rel=0.01)
    assert curve.slope(0.37) == pytest.approx(2.0e9, rel=0.01)
    # three points straddle the change, so the slopes either side come out nearly equal
    three = Curve([0.23, 0.35, 0.47], [6.4e9 - 5.6e9 * 0.12, 6.4e9, 6.4e9 + 2.0e9 * 0.12], "three points")
    assert three.slope(0.37) / three.slope(0.33) > 0.6


def test_first_pulse_of_a_step_keeps_its_width_with_vprop_just_off_its_target():
    # vprop a few microvolts off its target shortens the integration pieces, and an fb arrival
    # queued just past a piece's end must still end the pulse where it falls
    blocks = Blocks(synthetic())
    vcm = blocks.filter.vcm_v
    vint = loop.locked_vint(blocks, 1, 21)
    changes = []
    for vprop in (vcm, vcm + 28e-6, vcm - 28e-6):
        _, vints = loop.step_errors(blocks, 1, 21, 16, 17, step=625e-12, cycles=1, vint=vint, vprop=vprop)
        changes.append(vints[0] - vint)
    expected = 16 * 1.2e-6 * 625e-12 / 10e-12
    for change in changes:
        assert abs(change) == pytest.approx(expected, rel=0.05)


PEAKING_LIMIT_DB = 1.5


def test_committed_ss_tables_with_the_netlist_filter_keep_the_peaking():
    blocks = Blocks.load(CASES / "blocks_ss_125c.json")
    corner = blocks.data["corner"]
    filt = copy.deepcopy(blocks.data["filter"])
    filt.update(filter_from_netlist((ROOT / "spice" / "lpf.sp").read_text(), corner["rfactor"], corner["cfactor"],
                                    corner.get("wire_scale", 1.0)))
    blocks = blocks.replaced(filter=filt)
    for mode in (0, 1, 2):
        result = trim.calibrate(Plant(blocks, mode))
        assert not result.cal_fail
        gains = loop.gains(blocks, mode, result.band, result.icode, result.pcode)
        _, peaking = loop.response_figures(gains)
        assert peaking <= PEAKING_LIMIT_DB, f"peaking {peaking:.2f} dB in mode {mode} over {PEAKING_LIMIT_DB} dB"
