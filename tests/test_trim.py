import json
import math
import pathlib
import re
from types import SimpleNamespace

import pytest

from model import trim
from model.blocks import Blocks, BlocksError
from model.plant import Plant

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 2.5e-9


def committed():
    return json.loads((CASES / "blocks_tt_25c.json").read_text())


# targets and register defaults

def test_targets_by_hand():
    assert trim.kprop_target(1353) == pytest.approx(1353 / (2 * 4 * 2048 * PERIOD), rel=1e-12)
    assert trim.omega_n2_target(128) == pytest.approx(128 / (6 * 16384 * PERIOD ** 2), rel=1e-12)


def test_defaults_centre_the_loop_with_the_pfd_gain():
    assert trim.kprop_target() * trim.PFD_GAIN_PROP == pytest.approx(trim.LOOP_KPROP, rel=0.001)
    assert trim.omega_n2_target() * trim.PFD_GAIN_INT == pytest.approx(trim.LOOP_OMEGA_N2, rel=0.005)
    assert (trim.Registers().kp, trim.Registers().ki) == (trim.KP_DEFAULT, trim.KI_DEFAULT) == (1330, 122)


def rtl_localparams(path):
    text = path.read_text()
    pattern = re.compile(r"localparam\s+(?:logic\s+\[\d+:0\]|int\s+unsigned)\s+(\w+)\s*=\s*(?:\d+'d)?(\d+)\s*;")
    return {name: int(value) for name, value in pattern.findall(text)}


def test_rtl_defaults_equal_the_model_registers():
    package = rtl_localparams(ROOT / "rtl" / "athryn_pkg.sv")
    registers = trim.Registers()
    assert package["KpDefault"] == registers.kp
    assert package["KiDefault"] == registers.ki
    assert package["PcodeDefault"] == registers.pcode
    assert package["IcodeDefault"] == registers.icode
    assert package["TestCycles"] == trim.TEST_CYCLES
    assert package["IntWindow"] == trim.INT_WINDOW
    sequencer = rtl_localparams(ROOT / "rtl" / "cal_sequencer.sv")
    assert sequencer["PowerUpWait"] == trim.POWER_UP_WAIT
    assert sequencer["Window"] == trim.WINDOW
    assert sequencer["LockWait"] == trim.LOCK_WAIT


def test_rtl_defaults_fit_their_registers():
    text = (ROOT / "rtl" / "athryn_pkg.sv").read_text()
    widths = {name: int(top) + 1 for top, name in re.findall(r"localparam logic \[(\d+):0\]\s+(\w+)", text)}
    assert trim.Registers().kp < 2 ** widths["KpDefault"]
    assert trim.Registers().ki < 2 ** widths["KiDefault"]

    # any ki times any icode must fit the divider's numerator
    sequencer = (ROOT / "rtl" / "cal_sequencer.sv").read_text()
    top = int(re.search(r"logic \[(\d+):0\]\s+divider_numerator;", sequencer).group(1))
    assert (2 ** widths["KiDefault"] - 1) * trim.CODE_MAX < 2 ** (top + 1)


def test_rtl_localparam_reader_needs_the_names():
    with pytest.raises(KeyError):
        rtl_localparams(ROOT / "rtl" / "fb_counter.sv")["KpDefault"]


# side of the lock and the integral code

def test_lock_below_from_the_search_count():
    taken = [(16, 1900), (8, 2200), (12, 2100), (14, 2000), (13, 2060), (13, 2030)]
    assert trim.lock_below(taken, 13, 13) is False
    taken[-1] = (13, 2070)
    assert trim.lock_below(taken, 13, 13) is True
    assert trim.lock_below([(13, 2048)], 13, 13) is False


def test_lock_below_from_the_reach_move():
    taken = [(13, 2030)]
    assert trim.lock_below(taken, 13, 14) is True
    assert trim.lock_below(taken, 13, 12) is False


def test_lock_below_needs_a_count_at_the_band():
    with pytest.raises(trim.TrimError):
        trim.lock_below([(12, 2030)], 13, 13)


@pytest.mark.parametrize("first,second,below,expected", [
    (16384, 16484, False, 10),   # 1024 / 100 = 10.24
    (16484, 16384, True, 10),
    (16384, 16432, False, 21),   # 21.33
    (16384, 16896, False, 2),    # 2.0
    (16384, 16400, False, 31),   # 64 clamps
])
def test_integral_code(first, second, below, expected):
    assert trim.integral_code(first, second, 8, 128, below) == expected


@pytest.mark.parametrize("first,second,below", [(16384, 16484, True), (16484, 16384, False),
                                                (16384, 16384, False), (16384, 16384, True)])
def test_integral_code_fails_against_the_side(first, second, below):
    assert trim.integral_code(first, second, 8, 128, below) is None


# lock detector

def feed(detector, rates, windows):
    """fb edges a reference cycle from a rate in edges per cycle, phase carried over."""
    phase = 0.0
    for cycle in range(windows * trim.LOCK_SAMPLE):
        rate = rates(cycle)
        start = phase
        phase += rate
        detector.update(SimpleNamespace(fb_edges=int(math.floor(phase)) - int(math.floor(start)),
                                        vint_low=0, vint_high=0))
        if detector.locked:
            return cycle
    return None


def test_lock_detector_locks_without_error():
    detector = trim.LockDetector()
    cycle = feed(detector, lambda cycle: 1.0, 40)
    assert cycle == (trim.LOCK_WINDOWS + 1) * trim.LOCK_SAMPLE - 1


@pytest.mark.parametrize("error", [2e6, -2e6, 1.6e6, -1.6e6])
def test_lock_detector_never_locks_on_a_steady_error(error):
    # at N 16 the fb rate error is error / 16 / 400 MHz a cycle; 1.6 MHz drifts 1.02 counts over 16 windows
    detector = trim.LockDetector()
    assert feed(detector, lambda cycle: 1.0 + error / 16 / 400e6, 200) is None


def test_lock_detector_locks_on_a_small_error():
    # 0.5 MHz drifts 0.32 counts over 16 windows
    detector = trim.LockDetector()
    assert feed(detector, lambda cycle: 1.0 + 0.5e6 / 16 / 400e6, 200) is not None


def test_lock_detector_locks_with_a_count_of_sampling_jitter():
    # a window's last edge lands after the sample in some windows and is counted in the next
    detector = trim.LockDetector()
    pattern = [0, 1, 1, 0, 1, 0, 0, 1, 1] * 8
    edges = []
    carry = 0
    for late in pattern:
        window = [1] * trim.LOCK_SAMPLE
        window[0] += carry
        window[-1] -= late
        carry = late
        edges += window
    locked_at = None
    for cycle, count in enumerate(edges):
        detector.update(SimpleNamespace(fb_edges=count, vint_low=0, vint_high=0))
        if detector.locked:
            locked_at = cycle
            break
    assert locked_at is not None and locked_at < 24 * trim.LOCK_SAMPLE


# block tables: hold and idle current

def test_blocks_read_hold_and_idle_current():
    data = committed()
    data["filter"]["hold_tau_s"] = 4.28e-7
    data["pumps"]["int"]["idle_voltage_v"] = [0.2, 0.35, 0.5]
    data["pumps"]["int"]["idle_a"] = [-1e-10, -2e-10, 3e-10]
    blocks = Blocks(data)
    assert blocks.filter.hold_tau_s == 4.28e-7
    pump = blocks.pumps["int"]
    assert pump.idle(0.35) == pytest.approx(-2e-10)
    assert pump.idle(0.425) == pytest.approx(0.5e-10)
    assert pump.idle(0.6) == pytest.approx(3e-10)
    assert blocks.pumps["prop"].idle(0.35) == 0.0


def test_blocks_without_hold_or_idle_current_are_ideal():
    blocks = Blocks(committed())
    assert blocks.filter.hold_tau_s is None
    assert blocks.pumps["int"].idle(0.35) == 0.0


@pytest.mark.parametrize("change", [
    lambda data: data["filter"].update(hold_tau_s=0.0),
    lambda data: data["filter"].update(hold_tau_s=-1e-7),
    lambda data: data["filter"].update(hold_tau_s="0.4u"),
    lambda data: data["pumps"]["int"].update(idle_voltage_v=[0.2, 0.5]),
    lambda data: data["pumps"]["int"].update(idle_a=[1e-10, 2e-10]),
    lambda data: data["pumps"]["int"].update(idle_voltage_v=[0.2, 0.5], idle_a=[1e-10]),
    lambda data: data["pumps"]["int"].update(idle_voltage_v=[0.5, 0.2], idle_a=[1e-10, 2e-10]),
    lambda data: data["pumps"]["int"].update(idle_voltage_v=[0.2, 0.5], idle_a=[1e-10, None]),
])
def test_blocks_reject_a_garbled_hold_or_idle_current(change):
    data = committed()
    change(data)
    with pytest.raises(BlocksError):
        Blocks(data)


# plant: hold settling and leakage

def plant_with(hold_tau=None, idle=None):
    data = committed()
    if hold_tau is not None:
        data["filter"]["hold_tau_s"] = hold_tau
    if idle is not None:
        data["pumps"]["int"]["idle_voltage_v"] = [0.1, 0.6]
        data["pumps"]["int"]["idle_a"] = [idle, idle]
    return Blocks(data)


def steps(plant, count, **settings):
    for _ in range(count):
        sample = plant.step(band=16, icode=8, pcode=16, **settings)
    return sample


def test_hold_settles_with_its_time_constant():
    blocks = plant_with(hold_tau=4.28e-7)
    tap = blocks.filter.vcm_tap_v
    plant = Plant(blocks, 1, vint=blocks.filter.vhi_v)
    cycles = round(4.28e-7 / PERIOD)
    sample = steps(plant, cycles, hold=trim.HOLD_CM)
    start = blocks.filter.vhi_v - tap
    assert sample.vint - tap == pytest.approx(start * math.exp(-cycles * PERIOD / 4.28e-7), rel=1e-6)
    sample = steps(plant, 20 * cycles, hold=trim.HOLD_CM)
    assert sample.vint == tap


def test_hold_without_time_constant_is_immediate():
    blocks = plant_with()
    plant = Plant(blocks, 1, vint=blocks.filter.vhi_v)
    assert steps(plant, 1, hold=trim.HOLD_LOW).vint == blocks.filter.vlo_v


@pytest.mark.parametrize("idle", [-1e-10, 2e-10])
def test_idle_current_moves_a_floating_vint(idle):
    blocks = plant_with(idle=idle)
    plant = Plant(blocks, 1)
    start = plant.vint
    capacitance = blocks.filter.ci_f + blocks.ring.varactor_of(16).cint(start)
    sample = steps(plant, 1000)
    assert sample.vint - start == pytest.approx(idle * 1000 * PERIOD / capacitance, rel=2e-3)


def test_idle_current_stops_while_a_cal_line_drives_the_pump():
    blocks = plant_with(idle=-1e-8)
    plant = Plant(blocks, 1)
    start = plant.vint
    capacitance = blocks.filter.ci_f + blocks.ring.varactor_of(16).cint(start)
    current = blocks.pumps["int"].current("source", 8, start)
    sample = steps(plant, 2, cal_up_i=1)
    assert sample.vint - start == pytest.approx(current * 2 * PERIOD / capacitance, rel=2e-3)


def test_no_idle_current_while_held():
    blocks = plant_with(idle=-1e-8)
    plant = Plant(blocks, 1)
    assert steps(plant, 100, hold=trim.HOLD_CM).vint == blocks.filter.vcm_tap_v


# sequencer

class RecordingPlant:
    """One fb edge a cycle, a little faster at vcm and with the integral pump's charge; records settings."""

    def __init__(self, fast):
        self.fast = fast
        self.settings = []
        self.charge = 0
        self.phase = 0.0

    def step(self, **settings):
        self.settings.append(settings)
        self.charge += settings["cal_up_i"] - settings["cal_dn_i"]
        rate = 1 + 0.01 * (16 - settings["band"]) + {0: 0.0, 1: -0.02, 2: 0.0, 3: 0.02}[settings["hold"]]
        rate += 0.02 * (settings["cal_up_p"] - settings["cal_dn_p"])
        if not settings["hold"]:
            rate += self.fast + 0.0005 * self.charge
        start = self.phase
        self.phase += rate
        return SimpleNamespace(fb_edges=int(self.phase) - int(start), vint_low=0, vint_high=0)


def test_first_count_waits_for_power_up():
    plant = RecordingPlant(0.0)
    sequencer = trim.Sequencer(plant, trim.Registers())
    sequencer.count()
    assert sequencer.cycle == trim.POWER_UP_WAIT + trim.WINDOW
    sequencer.set(hold=trim.HOLD_LOW)
    sequencer.count()
    assert sequencer.cycle == trim.POWER_UP_WAIT + trim.WINDOW + trim.HOLD_WAIT + trim.WINDOW


def test_integral_trim_moves_away_from_vcm_on_the_lock_side():
    plant = RecordingPlant(0.0)
    result = trim.calibrate(plant, close_cycles=0)
    lines = [(s["cal_up_i"], s["cal_dn_i"]) for s in plant.settings if s["cal_up_i"] or s["cal_dn_i"]]
    assert len(lines) == 2 * trim.TEST_CYCLES
    away = (0, 1) if result.below else (1, 0)
    assert lines[:trim.TEST_CYCLES] == [away] * trim.TEST_CYCLES
    assert lines[trim.TEST_CYCLES:] == [away[::-1]] * trim.TEST_CYCLES
    assert plant.charge == 0


def test_integral_counts_run_over_the_long_window():
    plant = RecordingPlant(0.0)
    result = trim.calibrate(plant, close_cycles=0)
    assert abs(result.count_first - trim.INT_WINDOW) < 0.02 * trim.INT_WINDOW
    difference = result.count_second - result.count_first
    assert abs(difference) == pytest.approx(0.0005 * trim.TEST_CYCLES * trim.INT_WINDOW, abs=1)
    assert (difference < 0) == result.below

