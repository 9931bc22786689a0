import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]

from bench import logic as bench
from model import ssc, trim

QUIET = (0, 0, 0, 0)
HOLD_OFFSET = {trim.HOLD_LOW: -100, trim.HOLD_CM: 0, trim.HOLD_HIGH: 100}


def band_count(band, hold=trim.HOLD_CM, slope=40, top=2300):
    return top - slope * band + HOLD_OFFSET[hold]


def record(band, hold, count, pcode=16, icode=8, cal=QUIET, pfd_en=0):
    return bench.Record(band=band, hold=hold, pcode=pcode, icode=icode, pfd_en=pfd_en, cal=cal, count=count)


def sequence(search, compare, band, prop=(2100, 2010), integral=(16484, 16384), pcode=15):
    """Records in the order the logic takes them, for a band that brackets at once."""
    records = [record(trial, trim.HOLD_CM, band_count(trial)) for trial in search]
    records += [record(trial, trim.HOLD_CM, count) for trial, count in compare]
    records += [record(band, trim.HOLD_LOW, band_count(band, trim.HOLD_LOW)),
                record(band, trim.HOLD_HIGH, band_count(band, trim.HOLD_HIGH)),
                record(band, trim.HOLD_CM, prop[0], pcode=4, cal=(0, 0, 1, 0)),
                record(band, trim.HOLD_CM, prop[1], pcode=4, cal=(0, 0, 0, 1)),
                record(band, trim.HOLD_FREE, integral[0], pcode=pcode),
                record(band, trim.HOLD_FREE, integral[1], pcode=pcode)]
    return records


def nominal():
    # counts at vcm: 16 -> 1660, 8 -> 1980, 4 -> 2140, 6 -> 2060, 7 -> 2020
    return sequence([16, 8, 4, 6, 7], [(7, 2020)], 6)


# replay of the logic's counts

def test_replay_known_answer():
    # band 6 reads 2060 at vcm, so the lock sits below vcm and the test charge lowers the count
    expected = bench.replay(nominal())
    assert (expected.band, expected.pcode, expected.icode, expected.cal_fail) == (6, 15, 10, False)


def test_replay_lock_above_vcm():
    records = sequence([16, 8, 4, 6, 7], [(7, 2040)], 7, integral=(16384, 16432))
    expected = bench.replay(records)
    # icode is 122 * 8 / 48, 20.3, with the register default
    assert (expected.band, expected.pcode, expected.icode, expected.cal_fail) == (7, 15, 20, False)


def test_replay_keeps_nearer_slower_neighbour():
    records = sequence([16, 8, 4, 6, 7], [(7, 2040)], 7)
    assert bench.replay(records).band == 7


def test_replay_keeps_own_band_when_neighbour_is_farther():
    records = sequence([16, 8, 4, 6, 7], [(7, 2000)], 6)
    assert bench.replay(records).band == 6


def test_replay_tie_keeps_own_band():
    records = sequence([16, 8, 4, 6, 7], [(7, 2036)], 6)
    assert bench.replay(records).band == 6


def test_replay_swapped_proportional_counts_fail():
    records = sequence([16, 8, 4, 6, 7], [(7, 2020)], 6, prop=(2010, 2100))
    expected = bench.replay(records[:-2])
    assert expected.cal_fail and expected.pcode is None


def test_replay_swapped_integral_counts_fail():
    records = sequence([16, 8, 4, 6, 7], [(7, 2020)], 6, integral=(16384, 16484))
    expected = bench.replay(records)
    assert expected.cal_fail and expected.icode is None


def test_replay_truncated_raises():
    with pytest.raises(bench.ReplayError):
        bench.replay(nominal()[:-1])


def test_replay_extra_count_raises():
    with pytest.raises(bench.ReplayError):
        bench.replay(nominal() + [record(6, trim.HOLD_FREE, 2050)])


def test_replay_wrong_hold_raises():
    records = nominal()
    records[6] = record(6, trim.HOLD_HIGH, records[6].count)
    with pytest.raises(bench.ReplayError):
        bench.replay(records)


def test_replay_swapped_cal_lines_raise():
    records = nominal()
    records[8] = record(6, trim.HOLD_CM, 2100, pcode=4, cal=(0, 0, 0, 1))
    with pytest.raises(bench.ReplayError):
        bench.replay(records)


def test_compare_both_directions():
    expected = bench.Expected(band=6, pcode=17, icode=9, cal_fail=False)
    assert bench.compare(expected, 6, 17, 9, 0) == []
    assert len(bench.compare(expected, 7, 17, 9, 0)) == 1
    assert len(bench.compare(expected, 6, 9, 17, 0)) == 2
    assert len(bench.compare(expected, 6, 17, 9, 1)) == 1
    failed = bench.Expected(band=0, pcode=None, icode=None, cal_fail=True)
    assert bench.compare(failed, 0, 16, 8, 1) == []
    assert len(bench.compare(failed, 0, 16, 8, 0)) == 1


# trim budgets

@pytest.mark.parametrize("kprop_scale, omega_scale, misses", [
    (1.0, 1.0, 0), (1.09, 0.76, 0), (0.91, 1.24, 0), (1.11, 1.0, 1), (0.89, 1.0, 1),
    (1.0, 1.26, 1), (1.0, 0.74, 1), (2.0, 0.5, 2), (0.5, 2.0, 2)])
def test_gain_errors(kprop_scale, omega_scale, misses):
    problems = bench.gain_errors(trim.kprop_target() * kprop_scale, trim.omega_n2_target() * omega_scale)
    assert len(problems) == misses


def test_gain_errors_reject_nan():
    assert len(bench.gain_errors(float("nan"), trim.omega_n2_target())) == 1


# results of the simulators

RESULTS = """<testsuites><testsuite name="all">
<testcase name="first" classname="logic_cases"/>
<testcase name="second" classname="logic_cases"><failure message="band"/></testcase>
</testsuite></testsuites>"""


def test_read_results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert bench.read_results(path, ["first", "second", "third"]) == {"first": True, "second": False,
                                                                      "third": False}


def test_read_results_garbled_or_missing(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:60])
    with pytest.raises(bench.BenchError):
        bench.read_results(path, ["first"])
    with pytest.raises(bench.BenchError):
        bench.read_results(tmp_path / "absent.xml", ["first"])


def reset_log(values):
    lines = [f"reset_tb port {name} {values.get(name, 0)}" for name in bench.OUTPUTS]
    return "\n".join(lines + ["reset_tb done"]) + "\n"


def test_read_reset_log():
    assert bench.read_reset_log(reset_log({})) == []
    assert bench.read_reset_log(reset_log({"band": 1, "locked": 1})) == ["band", "locked"]


@pytest.mark.parametrize("text", [
    reset_log({}).replace("reset_tb done\n", ""),
    reset_log({}).replace("reset_tb port band 0\n", ""),
    reset_log({"pcode": "x"}),
    reset_log({}) + "reset_tb port band 0\n",
])
def test_read_reset_log_rejects(text):
    with pytest.raises(bench.BenchError):
        bench.read_reset_log(text)


# case module

CASE_MODULE = '''
import cocotb

MISSES = {"second": "a reason"}


@cocotb.test()
async def first(dut):
    pass


@cocotb.test()
async def second(dut):
    pass


async def helper(dut):
    pass
'''


def test_case_names(tmp_path):
    path = tmp_path / "cases.py"
    path.write_text(CASE_MODULE)
    assert bench.case_names(path) == (["first", "second"], {"second": "a reason"})


@pytest.mark.parametrize("text", [
    CASE_MODULE.replace('MISSES = {"second": "a reason"}', ""),
    CASE_MODULE.replace('"second": "a reason"', '"third": "a reason"'),
    CASE_MODULE.replace("@cocotb.test()", ""),
    CASE_MODULE[:120],
])
def test_case_names_rejects(tmp_path, text):
    path = tmp_path / "cases.py"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.case_names(path)


def test_case_module_lists_its_misses():
    names, misses = bench.case_names(ROOT / "tests" / "logic" / "logic_cases.py")
    assert len(names) == len(set(names)) >= 20
    assert all(reason for reason in misses.values())


# band maps

def test_map_blocks_and_scaling():
    blocks = bench.map_blocks("boundary")
    vcm = blocks.ring.vcm
    assert blocks.ring.band(15).frequency(vcm, vcm) == pytest.approx(6.364e9)
    scaled = bench.scaled_blocks(blocks, 1.01)
    assert scaled.ring.band(15).frequency(vcm, vcm) == pytest.approx(6.364e9 * 1.01)
    assert scaled.ring.band(15).kvi(vcm) == pytest.approx(blocks.ring.band(15).kvi(vcm) * 1.01)


def test_map_blocks_missing_file():
    with pytest.raises(bench.BlocksError):
        bench.map_blocks("absent")


# probe word of the cocotb testbench

def case_module():
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import logic_cases
    return logic_cases


def test_decode_known_word():
    cases = case_module()
    values = {"band": 22, "icode": 9, "pcode": 17, "mode": 2, "hold": 3, "pfd_en": 1, "cal_up_i": 0,
              "cal_dn_i": 1, "cal_up_p": 0, "cal_dn_p": 1, "locked": 1, "lost": 0, "cal_fail": 1,
              "rdata": 0x3C, "step": 5, "done": 1, "count": 2071, "ssc_step": 2, "ssc_en": 1}
    word, shift = 0, 0
    for name, width in cases.FIELDS:
        word |= values[name] << shift
        shift += width
    assert cases.decode(word) == values


def test_probe_layout_matches_testbench():
    cases = case_module()
    text = (ROOT / "tests" / "logic" / "logic_tb.sv").read_text()
    body = text.split("assign probe = {", 1)[1].split("};", 1)[0]
    signals = [item.strip() for item in body.split(",")]
    renamed = {"u_ctrl.u_sequencer.u_meter.count_o": "count", "u_ctrl.u_sequencer.u_meter.done_o": "done",
               "u_ctrl.u_sequencer.step_o": "step", "reg_rdata": "rdata", "hold_sel": "hold"}
    assert [renamed.get(signal, signal) for signal in reversed(signals)] == [name for name, _ in cases.FIELDS]
    width = sum(width for _, width in cases.FIELDS)
    assert f"logic [{width - 1}:0] probe;" in text


def test_kinked_map_steps_its_slope_at_vcm():
    blocks = bench.map_blocks("kink_below")
    vcm = blocks.ring.vcm
    band = blocks.ring.band(15)
    scale = (6.428e9 / 6.4e9) ** 2
    assert band.frequency(vcm, vcm) == pytest.approx(6.428e9)
    assert band.kvi(vcm - 0.005) == pytest.approx(5.6e9 * scale, rel=1e-6)
    assert band.kvi(vcm + 0.005) == pytest.approx(2.0e9 * scale, rel=1e-6)
    assert band.kvp(vcm) == pytest.approx(3.1e9 * scale, rel=1e-6)
    assert band.frequency(vcm - 0.005, vcm) == pytest.approx(6.428e9 - 0.005 * 5.6e9 * scale)


def test_maps_carry_the_hold_and_idle_current():
    blocks = bench.map_blocks("boundary")
    assert blocks.filter.hold_tau_s == pytest.approx(4.28e-7)
    assert blocks.pumps["int"].idle(0.3325) == pytest.approx(-1.087e-10)
    assert "ss_125c" in blocks.generated_by


@pytest.mark.parametrize("drop", ["kvi_above_hz_per_v", "generated_by", "idle_a"])
def test_map_blocks_rejects_an_incomplete_map(tmp_path, monkeypatch, drop):
    data = json.loads((bench.CASES / "map_kink_below.json").read_text())
    del data[drop]
    (tmp_path / "map_broken.json").write_text(json.dumps(data))
    (tmp_path / data["base"]).write_text((bench.CASES / data["base"]).read_text())
    monkeypatch.setattr(bench, "CASES", tmp_path)
    with pytest.raises(bench.BlocksError):
        bench.map_blocks("broken")


def test_codes_within_a_count():
    codes = bench.codes_within_a_count(lambda up, down: trim.proportional_code(up, down, 1353), 2100, 2018)
    # 1353 / 80 to 1353 / 84 is 16.9 to 16.1
    assert codes == {16, 17}
    assert bench.codes_within_a_count(lambda up, down: trim.proportional_code(up, down, 1353), 2000, 2000) == {
        trim.CODE_MAX}
    assert bench.codes_within_a_count(lambda up, down: trim.proportional_code(up, down, 1353), 2000, 2010) == set()


def test_compare_accepts_a_code_within_a_count():
    expected = bench.Expected(band=6, pcode=17, icode=9, cal_fail=False, pcodes=frozenset({16, 17}),
                              icodes=frozenset({9}))
    assert bench.compare(expected, 6, 16, 9, 0) == []
    assert len(bench.compare(expected, 6, 18, 9, 0)) == 1
    assert len(bench.compare(expected, 6, 17, 10, 0)) == 1


# spread-spectrum profile

@pytest.mark.parametrize("n", [14, 16, 18])
def test_profile_figures_of_the_model_sequence(n):
    codes = ssc.step_codes(n, 15, 2 * ssc.PROFILE)
    peak, frequency = bench.profile_figures(codes, n, 400e6)
    assert peak == pytest.approx(ssc.peak_spread_ppm(n, 15), abs=0.5)
    assert frequency == pytest.approx(400e6 / ssc.PROFILE, rel=1e-5)


def test_profile_figures_follow_the_spread_code():
    peak, _ = bench.profile_figures(ssc.step_codes(16, 8, 2 * ssc.PROFILE), 16, 400e6)
    assert peak == pytest.approx(ssc.peak_spread_ppm(16, 8), abs=0.5)


def test_profile_turns_alternate():
    turns = bench.profile_turns(ssc.step_codes(16, 15, 2 * ssc.PROFILE), 16)
    assert [turn.lower for turn in turns] == [True, False, True]
    assert [turn.cycle for turn in turns] == pytest.approx([6400.5, 12800.5, 19200.5], abs=1)


def test_a_stretched_profile_reads_a_lower_frequency():
    # each code repeated: the same triangle over twice the fb periods
    codes = np.repeat(ssc.step_codes(16, 15, ssc.PROFILE + ssc.HALF_PROFILE), 2)
    _, frequency = bench.profile_figures(codes, 16, 400e6)
    assert frequency == pytest.approx(400e6 / (2 * ssc.PROFILE), rel=1e-3)


@pytest.mark.parametrize("codes", [np.zeros(2 * ssc.PROFILE, dtype=int), ssc.step_codes(16, 15, 512),
                                   ssc.step_codes(16, 15, ssc.HALF_PROFILE)])
def test_profile_figures_reject_a_sequence_without_a_profile(codes):
    with pytest.raises(bench.BenchError):
        bench.profile_figures(codes, 16, 400e6)


def test_read_ssc_figures(tmp_path):
    (tmp_path / "worker0").mkdir()
    (tmp_path / "worker2").mkdir()
    (tmp_path / "worker0" / bench.SSC_FIGURES).write_text(json.dumps({"mod_khz": 31.25, "notes": ["a"]}))
    (tmp_path / "worker2" / bench.SSC_FIGURES).write_text(json.dumps({"lock_notes": ["b"]}))
    assert bench.read_ssc_figures(tmp_path) == {"mod_khz": 31.25, "notes": ["a"], "lock_notes": ["b"]}
    (tmp_path / "worker2" / bench.SSC_FIGURES).write_text("{")
    with pytest.raises(bench.BenchError):
        bench.read_ssc_figures(tmp_path)


def test_case_module_holds_the_spread_spectrum_cases():
    names, _ = bench.case_names(ROOT / "tests" / "logic" / "logic_cases.py")
    assert {"ssc_known_answer", "ssc_fixed_fraction", "ssc_step_range", "ssc_profile", "ssc_settings_change",
            "ssc_switch_off", "ssc_lock_held", "ssc_on_off", "ssc_mode_write", "ssc_reset"} <= set(names)
