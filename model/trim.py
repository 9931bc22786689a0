"""Calibration arithmetic: band search, reach check, gain trims and lock detection.

The RTL implements the same arithmetic and is checked against these functions. Every
count is the number of fb rising edges in WINDOW reference cycles, except the two integral
counts, which run over INT_WINDOW.
"""

import dataclasses
from fractions import Fraction

WINDOW = 2048
INT_WINDOW = 16384
TARGET = 2048
POWER_UP_WAIT = 16384
HOLD_WAIT = 1200
SETTLE_WAIT = 32
LOCK_WAIT = 1024
TEST_CYCLES = 6
BANDS = 32
CODE_MIN, CODE_MAX = 1, 31
PROP_TEST_CODE = 4
RESET_BAND = 16
LOCK_SAMPLE = 256
LOCK_WINDOWS = 16

HOLD_FREE, HOLD_LOW, HOLD_CM, HOLD_HIGH = 0, 1, 2, 3

REFERENCE_PERIOD = 1 / 400e6

# the trim's currents bypass the PFD, so its targets carry each pump's nominal local gain about the
# lock's static offset, which the small-signal loop sees
PFD_GAIN_PROP = 1.17
PFD_GAIN_INT = 1.21
LOOP_KPROP = 3.8e7
LOOP_OMEGA_N2 = 2.4e14

KP_DEFAULT = round(LOOP_KPROP / PFD_GAIN_PROP * 2 * PROP_TEST_CODE * WINDOW * REFERENCE_PERIOD)
KI_DEFAULT = round(LOOP_OMEGA_N2 / PFD_GAIN_INT * TEST_CYCLES * INT_WINDOW * REFERENCE_PERIOD ** 2)


class TrimError(ValueError):
    pass


@dataclasses.dataclass
class Registers:
    kp: int = KP_DEFAULT
    ki: int = KI_DEFAULT
    pcode: int = 16
    icode: int = 8
    band_min: int = 0
    restart: int = 0


def round_half_away(numerator, denominator):
    """Nearest whole number to numerator / denominator, halves away from zero."""
    if denominator == 0:
        raise TrimError("division by zero")
    value = Fraction(numerator) / Fraction(denominator)
    whole = (2 * abs(value.numerator) + value.denominator) // (2 * value.denominator)
    return whole if value >= 0 else -whole


def clamp(value, low=CODE_MIN, high=CODE_MAX):
    return min(max(value, low), high)


def kprop_target(kp=Registers.kp, period=REFERENCE_PERIOD):
    """Kprop in 1/s that pcode = KP / D_p gives, since D_p counts twice Ip(4) R Kvp / N over WINDOW periods.

    The PFD's gain is not in it: the loop's Kprop is this times that gain.
    """
    return kp / (2 * PROP_TEST_CODE * WINDOW * period)


def omega_n2_target(ki=Registers.ki, period=REFERENCE_PERIOD):
    """omega_n^2 in 1/s^2 that icode = KI c / D_i gives.

    D_i counts, over INT_WINDOW periods, the change that TEST_CYCLES periods of Ii(c) make.

    The PFD's gain is not in it: the loop's omega_n^2 is this times that gain.
    """
    return ki / (TEST_CYCLES * INT_WINDOW * period ** 2)


def search_band(count, band_min=0):
    """Five successive-approximation steps, then the compare with the slower neighbour.

    count(band) returns the count at that band with vint on the vcm tap. The band's
    own count is the one the search took at that code; a band that the search never
    counted (band 0 after every trial read slow, or band_min after trials below it)
    is counted before its neighbour. Returns the band and the counts in the order taken.
    """
    taken = []
    counted = {}

    def measure(band):
        value = count(band)
        taken.append((band, value))
        counted[band] = value
        return value

    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if trial < band_min:
            code = trial
        elif measure(trial) >= TARGET:
            code = trial
    band = max(code, band_min)
    if band < BANDS - 1:
        own = counted[band] if band in counted else measure(band)
        slower = measure(band + 1)
        if abs(slower - TARGET) < abs(own - TARGET):
            band += 1
    return band, taken


def reach(count, band, band_min=0):
    """Move band by band until vint's window brackets the target.

    count(band, hold) returns the count with vint held on vlo (HOLD_LOW) or vhi
    (HOLD_HIGH). Returns the band, whether it brackets, and the (band, low, high)
    counts in the order taken.
    """
    taken = []
    direction = 0
    while True:
        low = count(band, HOLD_LOW)
        high = count(band, HOLD_HIGH)
        taken.append((band, low, high))
        if low <= TARGET <= high:
            return band, True, taken
        move = -1 if high < TARGET else 1
        if direction and move != direction:
            return band, False, taken
        if not 0 <= band + move < BANDS or band + move < band_min:
            return band, False, taken
        direction = move
        band += move


def lock_below(search_taken, search_band, band):
    """Whether the lock sits below vcm in the band that the reach kept.

    A band that the search kept is fast at vcm when its count there lies above the target,
    so its lock sits below vcm. A band that the reach moved to lies on the side it moved from:
    one band slower when even vlo read fast.
    """
    if band != search_band:
        return band > search_band
    counts = [count for number, count in search_taken if number == band]
    if not counts:
        raise TrimError(f"the search took no count at band {band}")
    return counts[-1] > TARGET


def proportional_code(count_up, count_down, kp):
    """pcode from the counts at code 4 with the whole current up and then down; None on failure."""
    difference = count_up - count_down
    if difference <= 0:
        return None
    return clamp(round_half_away(kp, difference))


def integral_code(count_first, count_second, code, ki, below=False):
    """icode from the counts at the locked vint and after the test charge moved it away from vcm.

    Below vcm the charge is removed, so the second count is the lower one.
    """
    difference = count_second - count_first
    if below:
        difference = -difference
    if difference <= 0:
        return None
    return clamp(round_half_away(ki * code, difference))


class LockDetector:
    """Free-running reference and fb counters compared every LOCK_SAMPLE reference cycles.

    The first sample after closing is the reference difference. Lock is declared at the
    first sample, LOCK_WINDOWS or more successive samples within one count of it, that
    equals it again, so a drift of a whole count over the windows is never lock; before
    lock, a sample further off becomes the new reference. Once locked, a change of two or
    more, or a vmon flag, is loss of lock.
    """

    def __init__(self):
        self.cycles = 0
        self.fb = 0
        self.reference = None
        self.good = 0
        self.locked = False
        self.lost = False

    def update(self, sample):
        self.cycles += 1
        self.fb += sample.fb_edges
        if self.locked and (sample.vint_low or sample.vint_high):
            self.locked, self.lost = False, True
            return
        if self.cycles % LOCK_SAMPLE:
            return
        difference = self.cycles - self.fb
        if self.reference is None:
            self.reference = difference
            return
        if self.locked:
            if abs(difference - self.reference) >= 2:
                self.locked, self.lost = False, True
            return
        if abs(difference - self.reference) <= 1:
            self.good = min(self.good + 1, LOCK_WINDOWS)
            self.locked = self.good >= LOCK_WINDOWS and difference == self.reference
        else:
            self.reference = difference
            self.good = 0


@dataclasses.dataclass
class Calibration:
    band: int = RESET_BAND
    pcode: int = 16
    icode: int = 8
    cal_fail: bool = False
    failure: str = ""
    search: list = dataclasses.field(default_factory=list)
    reach: list = dataclasses.field(default_factory=list)
    count_up: int = 0
    count_down: int = 0
    count_first: int = 0
    count_second: int = 0
    test_code: int = 0
    below: bool = False
    locked: bool = False
    lock_cycles: int = 0
    cycles: int = 0


class Sequencer:
    """Drives a plant with the sequencer's outputs and counts fb edges as the logic does."""

    def __init__(self, plant, registers):
        self.plant = plant
        self.registers = registers
        self.settings = {"band": RESET_BAND, "icode": registers.icode, "pcode": registers.pcode,
                         "hold": HOLD_CM, "pfd_en": 0, "cal_up_i": 0, "cal_dn_i": 0,
                         "cal_up_p": 0, "cal_dn_p": 0}
        self.cycle = 0
        self.last_hold = 0
        self.last_change = 0
        self.detector = None

    def set(self, **changes):
        for key, value in changes.items():
            if self.settings[key] == value:
                continue
            self.settings[key] = value
            if key == "hold":
                self.last_hold = self.cycle
            else:
                self.last_change = self.cycle

    def run(self, cycles):
        edges = 0
        for _ in range(cycles):
            sample = self.plant.step(**self.settings)
            edges += sample.fb_edges
            self.cycle += 1
            if self.detector is not None:
                self.detector.update(sample)
        return edges

    def count(self, window=WINDOW):
        start = max(self.last_hold + HOLD_WAIT, self.last_change + SETTLE_WAIT, POWER_UP_WAIT)
        if start > self.cycle:
            self.run(start - self.cycle)
        return self.run(window)

    def count_band(self, band):
        self.set(band=band, hold=HOLD_CM)
        return self.count()

    def count_reach(self, band, hold):
        self.set(band=band, hold=hold)
        return self.count()


def calibrate(plant, registers=None, close_cycles=16384):
    """The whole sequence from reset against a plant, then the closed loop until lock.

    close_cycles bounds the run after closing; Calibration.locked tells whether the
    lock detector declared lock within it.
    """
    registers = registers or Registers()
    sequencer = Sequencer(plant, registers)
    result = Calibration(pcode=registers.pcode, icode=registers.icode)

    def fail(reason):
        result.cal_fail = True
        result.failure = reason
        result.cycles = sequencer.cycle
        sequencer.set(pfd_en=0)
        return result

    # band search and reach
    searched, result.search = search_band(sequencer.count_band, registers.band_min)
    band, bracketed, result.reach = reach(sequencer.count_reach, searched, registers.band_min)
    result.band = band
    if not bracketed:
        return fail("no band brackets the target")
    result.below = lock_below(result.search, searched, band)

    # proportional trim
    sequencer.set(hold=HOLD_CM, pcode=PROP_TEST_CODE, cal_up_p=1)
    result.count_up = sequencer.count()
    sequencer.set(cal_up_p=0, cal_dn_p=1)
    result.count_down = sequencer.count()
    sequencer.set(cal_dn_p=0)
    pcode = proportional_code(result.count_up, result.count_down, registers.kp)
    if pcode is None:
        return fail("the proportional counts do not rise with the pump")
    result.pcode = pcode

    # integral trim about the locked vint
    sequencer.set(icode=registers.icode, pcode=pcode, hold=HOLD_FREE, pfd_en=1)
    sequencer.run(LOCK_WAIT)
    sequencer.set(pfd_en=0)
    code = registers.icode
    result.test_code = code
    away, back = ("cal_dn_i", "cal_up_i") if result.below else ("cal_up_i", "cal_dn_i")
    result.count_first = sequencer.count(INT_WINDOW)
    sequencer.set(**{away: 1})
    sequencer.run(TEST_CYCLES)
    sequencer.set(**{away: 0})
    result.count_second = sequencer.count(INT_WINDOW)
    sequencer.set(**{back: 1})
    sequencer.run(TEST_CYCLES)
    sequencer.set(**{back: 0})
    icode = integral_code(result.count_first, result.count_second, code, registers.ki, result.below)
    if icode is None:
        return fail("the integral counts do not rise with the pump")
    result.icode = icode

    # close and wait for lock
    sequencer.set(icode=icode, pfd_en=1)
    sequencer.detector = LockDetector()
    closed = sequencer.cycle
    while sequencer.cycle - closed < close_cycles and not sequencer.detector.locked:
        sequencer.run(LOCK_SAMPLE)
    result.locked = sequencer.detector.locked
    result.lock_cycles = sequencer.cycle - closed
    result.cycles = sequencer.cycle
    return result
