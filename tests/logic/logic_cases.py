import json
import math
import pathlib
import random

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, Timer
from scipy import signal

from bench import logic as bench
from model import loop, ssc, trim
from model.plant import Plant

# probe fields, lowest bit first
FIELDS = (("band", 5), ("icode", 5), ("pcode", 5), ("mode", 2), ("hold", 2), ("pfd_en", 1),
          ("cal_up_i", 1), ("cal_dn_i", 1), ("cal_up_p", 1), ("cal_dn_p", 1), ("locked", 1), ("lost", 1),
          ("cal_fail", 1), ("rdata", 8), ("step", 3), ("done", 1), ("count", 15), ("ssc_step", 2),
          ("ssc_en", 1))

STEP_START, STEP_INTEGRAL, STEP_CLOSED, STEP_FAILED = 1, 5, 6, 7

# the logic leaves reset about two cycles before the harness's first cycle
RELEASE_LEAD = 2

# cases known to fail, with the reason; the bench prints them and leaves them out of its failures
MISSES = {}

CORNERS = ("tt_25c", "ss_125c", "ff_m40c")
MODES = (0, 1, 2)

# registers
CONTROL, MODE, STATUS, BAND_MIN = 0x0, 0x1, 0x2, 0x3
SEED = 20251

# one calibration from reset with its lock takes about 84000 cycles
CALIBRATION_CYCLES = 120000
LOCK_CYCLES = 12000
HALF_MAX_FS = 4_000_000_000

# while a count runs with the PFD off the plant steps a chunk at a time and the fb oscillator
# runs at the chunk's mean rate, so that cocotb wakes once a chunk rather than every cycle
CHUNK = 256
REF_PERIOD_PS = 2500
METER_WAIT, METER_COUNT = 1, 2
SYNC_LATENCY = 3


class CaseError(AssertionError):
    pass


def decode(word):
    fields = {}
    for name, width in FIELDS:
        fields[name] = word & ((1 << width) - 1)
        word >>= width
    return fields


class Harness:
    """Closes the logic around the time-stepped plant, one plant step a reference cycle."""

    def __init__(self, dut, blocks, mode=1):
        self.dut = dut
        self.blocks = blocks
        self.plant = Plant(blocks, mode)
        self.cycle = 0
        self.outputs = None
        self.sample = None
        self.calibrations = []
        self.since_hold = 0
        self.since_change = 0
        self.fb_source = "plant"
        self.force_flags = None
        self.random = random.Random(SEED)
        self.watch = []
        self.register_cycles = 0
        self.counted = False
        self.steady = False
        self.ssc_reads = []
        self.samples = None

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.fb_follow.value = 0
        dut.vint_flags.value = 0
        for _ in range(4):
            await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1

        # the reset synchroniser holds the logic for two more rising edges
        for _ in range(3):
            await FallingEdge(dut.ref_clk)
        self.outputs = decode(self.read_probe())

    def read_probe(self):
        value = self.dut.probe.value
        if not value.is_resolvable:
            raise CaseError(f"an output or the count monitor is unknown at cycle {self.cycle}: {value}")
        return value.to_unsigned()

    def settings(self):
        out = self.outputs
        return {"band": out["band"], "icode": out["icode"], "pcode": out["pcode"], "hold": out["hold"],
                "pfd_en": out["pfd_en"], "cal_up_i": out["cal_up_i"], "cal_dn_i": out["cal_dn_i"],
                "cal_up_p": out["cal_up_p"], "cal_dn_p": out["cal_dn_p"], "ssc_step": signed_code(out["ssc_step"])}

    def drive_fb(self):
        dut = self.dut
        if self.fb_source == "plant":
            period = self.sample.fb_period_s
            half = HALF_MAX_FS if not math.isfinite(period) else min(round(period * 5e14), HALF_MAX_FS)
            dut.fb_half_fs.value = max(half, 1)
            dut.fb_follow.value = 0
        elif self.fb_source == "plant_edge":
            # the plant's own fb edge, one a cycle in lock, since its fb period leaves out the step codes
            if self.sample.fb_edges != 1:
                raise CaseError(f"the plant's fb gave {self.sample.fb_edges} edges in the reference cycle ending "
                                f"at cycle {self.cycle + 1}")
            dut.fb_follow.value = 1
            dut.fb_skew_fs.value = round(self.sample.phase_error_s * 1e15)
        elif self.fb_source == "coincident":
            dut.fb_follow.value = 1
            dut.fb_skew_fs.value = self.random.choice((-1, 1))

    async def cycle_once(self):
        """One reference cycle: step the plant with the outputs set at the last rising edge."""
        out = self.outputs
        if out["mode"] != self.plant.mode:
            self.plant = Plant(self.blocks, out["mode"], vint=self.plant.vint, vprop=self.plant.vprop)
        self.sample = self.plant.step(**self.settings())
        if self.samples is not None:
            self.samples.append(self.sample)
        flags = (self.sample.vint_high << 1) | self.sample.vint_low
        self.dut.vint_flags.value = flags if self.force_flags is None else self.force_flags
        self.drive_fb()

        await FallingEdge(self.dut.ref_clk)
        self.cycle += 1
        previous = self.outputs
        self.outputs = out = decode(self.read_probe())
        self.steady = out == previous
        self.ssc_reads.append((out["ssc_en"], signed_code(out["ssc_step"])))
        self.track(previous, out)

    def track(self, previous, out):
        if out["hold"] != previous["hold"]:
            self.since_hold = 0
        else:
            self.since_hold += 1
        keys = ("band", "icode", "pcode", "pfd_en", "cal_up_i", "cal_dn_i", "cal_up_p", "cal_dn_p")
        if any(out[key] != previous[key] for key in keys):
            self.since_change = 0
        else:
            self.since_change += 1
        if out["step"] == STEP_START and previous["step"] != STEP_START:
            self.calibrations.append([])
        if out["done"]:
            window = trim.INT_WINDOW if out["step"] == STEP_INTEGRAL else trim.WINDOW
            early_hold = self.since_hold < trim.HOLD_WAIT + window
            if early_hold or self.since_change < trim.SETTLE_WAIT + window:
                raise CaseError(f"a count ended {self.since_hold} cycles after a hold change and "
                                f"{self.since_change} after another change, inside its wait")
            if not self.counted and self.cycle < trim.POWER_UP_WAIT + trim.WINDOW - RELEASE_LEAD:
                raise CaseError(f"the first count ended at cycle {self.cycle}, inside the power-up wait")
            self.counted = True
            if not self.calibrations:
                self.calibrations.append([])
            self.calibrations[-1].append(bench.Record(
                band=out["band"], hold=out["hold"], pcode=out["pcode"], icode=out["icode"],
                pfd_en=out["pfd_en"], cal=(out["cal_up_i"], out["cal_dn_i"], out["cal_up_p"], out["cal_dn_p"]),
                count=out["count"]))
        for check in self.watch:
            check(out)

    def chunk_allowed(self):
        """Whether the next CHUNK cycles leave every output as it is.

        With a fixed fb the plant is not stepped at all, and any change of an output ends the case.
        """
        # rdata follows the other outputs a cycle later, and a step code holds for one cycle only
        if self.force_flags is not None or not self.steady or self.outputs["ssc_en"]:
            return False
        if self.fb_source == "fixed":
            return True
        if self.fb_source != "plant" or self.outputs["pfd_en"]:
            return False
        sequencer = self.dut.u_ctrl.u_sequencer
        state = sequencer.u_meter.state_q.value.to_unsigned()
        if state == METER_COUNT:
            return sequencer.u_meter.timer_q.value.to_unsigned() > CHUNK + 2
        if state == METER_WAIT:
            waits = (trim.POWER_UP_WAIT - sequencer.since_reset_q.value.to_unsigned(),
                     trim.HOLD_WAIT + SYNC_LATENCY - sequencer.since_hold_q.value.to_unsigned(),
                     trim.SETTLE_WAIT + SYNC_LATENCY - sequencer.since_change_q.value.to_unsigned())
            return max(waits) > CHUNK + 2
        return False

    async def chunk(self):
        if self.fb_source == "plant":
            settings = self.settings()
            rate = 0.0
            for _ in range(CHUNK):
                self.sample = self.plant.step(**settings)
                period = self.sample.fb_period_s
                rate += 1 / period if math.isfinite(period) and period > 0 else 0.0
            rate /= CHUNK
            half = HALF_MAX_FS if rate <= 0 else min(round(5e14 / rate), HALF_MAX_FS)
            self.dut.fb_half_fs.value = max(half, 1)
            self.dut.vint_flags.value = (self.sample.vint_high << 1) | self.sample.vint_low

        # one wake-up for the chunk, ending on its last falling edge of ref_clk
        await Timer((CHUNK - 1) * REF_PERIOD_PS + REF_PERIOD_PS // 2, unit="ps")
        await FallingEdge(self.dut.ref_clk)
        self.cycle += CHUNK
        previous = self.outputs
        self.outputs = out = decode(self.read_probe())
        for check in self.watch:
            check(out)
        if out != previous:
            changed = [key for key in out if out[key] != previous[key]]
            raise CaseError(f"{', '.join(changed)} changed within a chunk ending at cycle {self.cycle}")
        self.since_hold += CHUNK
        self.since_change += CHUNK

    async def advance(self, limit):
        """One cycle, or a chunk where nothing changes; returns the cycles taken."""
        # rdata follows a register write or a new address one cycle later
        if self.register_cycles:
            self.register_cycles -= 1
        elif limit >= CHUNK and self.chunk_allowed():
            await self.chunk()
            return CHUNK
        await self.cycle_once()
        return 1

    async def run(self, cycles):
        while cycles > 0:
            cycles -= await self.advance(cycles)

    async def run_until(self, condition, limit, what):
        while limit > 0:
            if condition(self.outputs):
                return
            limit -= await self.advance(limit)
        if not condition(self.outputs):
            raise CaseError(f"{what} did not happen within its limit of cycles")

    async def calibrate(self, limit=CALIBRATION_CYCLES):
        await self.run_until(lambda out: out["step"] in (STEP_CLOSED, STEP_FAILED), limit,
                             "the end of calibration")
        await self.cycle_once()
        return self.outputs

    async def write(self, address, value):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await self.cycle_once()
        dut.reg_we.value = 0
        self.register_cycles = 2

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.cycle_once()
        await self.cycle_once()
        self.register_cycles = 2
        return self.outputs["rdata"]

    def check_replay(self, band_min=0, index=-1):
        """The logic's result against the model's trim fed with the logic's own counts."""
        if not self.calibrations:
            raise CaseError("the logic took no count")
        try:
            expected = bench.replay(self.calibrations[index], band_min=band_min)
        except bench.ReplayError as error:
            raise CaseError(str(error)) from None
        out = self.outputs
        problems = bench.compare(expected, out["band"], out["pcode"], out["icode"], out["cal_fail"])
        if problems:
            raise CaseError("; ".join(problems))
        return expected

    def check_model(self, band_min=0):
        """The logic's result against the model's trim on a plant of the same tables."""
        out = self.outputs
        expected = bench.model_expected(self.blocks, out["mode"], band_min)
        problems = bench.compare(expected, out["band"], out["pcode"], out["icode"], out["cal_fail"])
        if problems:
            raise CaseError("against the model's trim: " + "; ".join(problems))
        return expected

    def check_gains(self):
        out = self.outputs
        mode = out["mode"]
        try:
            gains = loop.gains(self.blocks, mode, out["band"], out["icode"], out["pcode"])
        except loop.LoopError as error:
            raise CaseError(str(error)) from None
        # the trim's calibration currents bypass the PFD, so its gain is taken out here
        problems = bench.gain_errors(gains.kprop / gains.pfd_prop, gains.omega_n2 / gains.pfd_int)
        return gains, problems


def log(dut, text):
    dut._log.info(text)


async def calibrate_and_lock(harness, band_min=0):
    out = await harness.calibrate()
    expected = harness.check_replay(band_min)
    if out["cal_fail"]:
        raise CaseError(f"cal_fail at band {out['band']}: {expected.reason}")
    if out["pfd_en"] != 1 or out["hold"] != trim.HOLD_FREE:
        raise CaseError("the loop was not closed after calibration")
    await harness.run_until(lambda out: out["locked"], LOCK_CYCLES, "lock")
    return out


async def start(dut, blocks, mode=1):
    harness = Harness(dut, blocks, mode)
    await harness.reset()
    if mode != 1:
        await harness.write(MODE, mode)
        await expect_restart(harness)
    if harness.outputs["mode"] != mode:
        raise CaseError(f"mode reads {harness.outputs['mode']} after a write of {mode}")
    return harness


async def expect_restart(harness, band_min=0):
    """The sequence must restart within a few cycles and set every output to its reset state."""
    starts = len(harness.calibrations)
    await harness.run_until(lambda out: len(harness.calibrations) > starts, 4, "the restart")
    await harness.cycle_once()
    expected = {"band": max(trim.RESET_BAND, band_min), "hold": trim.HOLD_CM, "pfd_en": 0, "cal_up_i": 0,
                "cal_dn_i": 0, "cal_up_p": 0, "cal_dn_p": 0, "locked": 0, "cal_fail": 0, "pcode": 16,
                "icode": 8}
    out = harness.outputs
    wrong = [f"{key} {out[key]}" for key, value in expected.items() if out[key] != value]
    if wrong:
        raise CaseError(f"not at reset state after a restart: {', '.join(wrong)}")


def never(key, what):
    def check(out):
        if out[key]:
            raise CaseError(what)
    return check


# band search at each corner and mode

async def search(dut, corner, mode):
    harness = await start(dut, bench.corner_blocks(corner), mode)
    await calibrate_and_lock(harness)
    harness.check_model()
    out = harness.outputs
    log(dut, f"{corner} N {bench.RATIOS[mode]}: band {out['band']} pcode {out['pcode']} icode {out['icode']}, "
             f"locked at cycle {harness.cycle}")


@cocotb.test()
async def search_tt_25c_n14(dut):
    await search(dut, "tt_25c", 0)


@cocotb.test()
async def search_tt_25c_n16(dut):
    await search(dut, "tt_25c", 1)


@cocotb.test()
async def search_tt_25c_n18(dut):
    await search(dut, "tt_25c", 2)


@cocotb.test()
async def search_ss_125c_n14(dut):
    await search(dut, "ss_125c", 0)


@cocotb.test()
async def search_ss_125c_n16(dut):
    await search(dut, "ss_125c", 1)


@cocotb.test()
async def search_ss_125c_n18(dut):
    await search(dut, "ss_125c", 2)


@cocotb.test()
async def search_ff_m40c_n14(dut):
    await search(dut, "ff_m40c", 0)


@cocotb.test()
async def search_ff_m40c_n16(dut):
    await search(dut, "ff_m40c", 1)


@cocotb.test()
async def search_ff_m40c_n18(dut):
    await search(dut, "ff_m40c", 2)


# trim accuracy, every mode in turn through mode writes

async def trim_accuracy(dut, corner):
    harness = await start(dut, bench.corner_blocks(corner), 0)
    problems = []
    for mode in MODES:
        if mode:
            await harness.write(MODE, mode)
            await expect_restart(harness)
        await calibrate_and_lock(harness)
        harness.check_model()
        gains, errors = harness.check_gains()
        out = harness.outputs
        log(dut, f"{corner} N {gains.n}: band {out['band']} pcode {out['pcode']} icode {out['icode']}, "
                 f"Kprop {gains.kprop:.4g}, omega_n^2 {gains.omega_n2:.4g}, vint {gains.vint:.4f} V")
        problems += [f"N {gains.n}: {error}" for error in errors]
    if problems:
        raise CaseError("; ".join(problems))


@cocotb.test()
async def trim_tt_25c(dut):
    await trim_accuracy(dut, "tt_25c")


@cocotb.test()
async def trim_ss_125c(dut):
    await trim_accuracy(dut, "ss_125c")


@cocotb.test()
async def trim_ff_m40c(dut):
    await trim_accuracy(dut, "ff_m40c")


# integral trim on the steep side of vcm

STEEP_FRACTION = 0.4


def steep_blocks(blocks, mode):
    """The corner's map scaled so that the target sits 0.4 of a step below the vcm frequency of its band."""
    target = bench.RATIOS[mode] * blocks.reference_hz
    vcm = blocks.filter.vcm_v
    centres = [blocks.ring.band(number).frequency(vcm, vcm) for number in range(trim.BANDS)]
    band = min(range(trim.BANDS - 1), key=lambda number: abs(centres[number] - target))
    step = centres[band] - centres[band + 1]
    return bench.scaled_blocks(blocks, (target + STEEP_FRACTION * step) / centres[band])


async def steep(dut, corner):
    blocks = steep_blocks(bench.corner_blocks(corner), 1)
    harness = await start(dut, blocks)
    await calibrate_and_lock(harness)
    harness.check_model()
    gains, errors = harness.check_gains()
    out = harness.outputs
    log(dut, f"{corner} steep side: band {out['band']} icode {out['icode']}, vint {gains.vint:.4f} V, "
             f"Kvi {gains.kvi:.4g} Hz/V, omega_n^2 {gains.omega_n2:.4g}")
    if not gains.vint < blocks.filter.vcm_v:
        raise CaseError(f"the loop locked at vint {gains.vint:.4f} V, not below vcm")
    if errors:
        raise CaseError("; ".join(errors))


@cocotb.test()
async def steep_tt_25c(dut):
    await steep(dut, "tt_25c")


@cocotb.test()
async def steep_ss_125c(dut):
    await steep(dut, "ss_125c")


@cocotb.test()
async def steep_ff_m40c(dut):
    await steep(dut, "ff_m40c")


# hand-written maps

@cocotb.test()
async def map_boundary(dut):
    harness = await start(dut, bench.map_blocks("boundary"))
    await calibrate_and_lock(harness)
    if harness.outputs["band"] != 15:
        raise CaseError(f"the compare kept band {harness.outputs['band']}, not band 15")


@cocotb.test()
async def map_end_band(dut):
    harness = await start(dut, bench.map_blocks("end_band"))
    await calibrate_and_lock(harness)
    if harness.outputs["band"] != 0:
        raise CaseError(f"calibration ended in band {harness.outputs['band']}, not band 0")


async def failing_map(dut, name):
    harness = await start(dut, bench.map_blocks(name))
    harness.watch.append(never("locked", "locked was asserted"))
    harness.watch.append(never("pfd_en", "pfd_en was asserted"))
    out = await harness.calibrate()
    harness.check_replay()
    if not out["cal_fail"]:
        raise CaseError("cal_fail was not asserted")
    await harness.run(4 * trim.LOCK_SAMPLE * trim.LOCK_WINDOWS)
    if not harness.outputs["cal_fail"]:
        raise CaseError("cal_fail did not stay asserted")


@cocotb.test()
async def map_uncovered(dut):
    await failing_map(dut, "uncovered")


@cocotb.test()
async def map_gap(dut):
    await failing_map(dut, "gap")


# integral trim on a map whose Kvi steps 2.8 to 1 at vcm

async def kinked(dut, name, below):
    blocks = bench.map_blocks(name)
    harness = await start(dut, blocks)
    await calibrate_and_lock(harness)
    harness.check_model()
    gains, _ = harness.check_gains()
    out = harness.outputs
    offset = gains.vint - blocks.filter.vcm_v
    error = gains.omega_n2 / gains.pfd_int / trim.omega_n2_target() - 1
    log(dut, f"{name}: band {out['band']} icode {out['icode']}, lock at vcm {offset * 1e3:+.2f} mV, "
             f"local Kvi {gains.kvi:.4g} Hz/V, omega_n^2 {gains.omega_n2:.4g}, trim error {error * 100:+.1f}%")
    if (offset < 0) != below:
        raise CaseError(f"the loop locked at vcm {offset * 1e3:+.2f} mV, not on the map's side")
    if not abs(error) <= bench.OMEGA2_TOLERANCE:
        raise CaseError(f"omega_n^2 is {error * 100:+.1f}% from its target against "
                        f"+-{bench.OMEGA2_TOLERANCE * 100:.0f}%")


@cocotb.test()
async def map_kink_below(dut):
    await kinked(dut, "kink_below", True)


@cocotb.test()
async def map_kink_above(dut):
    await kinked(dut, "kink_above", False)


DIVIDER_BAND_MIN = 12


@cocotb.test()
async def map_divider(dut):
    blocks = bench.map_blocks("divider")
    harness = await start(dut, blocks)
    await harness.write(BAND_MIN, DIVIDER_BAND_MIN)
    await harness.write(CONTROL, 0b11)
    await expect_restart(harness, DIVIDER_BAND_MIN)

    def in_range(out):
        if out["band"] < DIVIDER_BAND_MIN:
            raise CaseError(f"band {out['band']} is above the dividers' range")
    harness.watch.append(in_range)
    await calibrate_and_lock(harness, DIVIDER_BAND_MIN)
    if harness.outputs["band"] != 14:
        raise CaseError(f"calibration ended in band {harness.outputs['band']}, not band 14")

    # a loss restarts the search, which must stay within range
    await harness.write(BAND_MIN, DIVIDER_BAND_MIN + 2)
    harness.force_flags = 0b10
    await expect_restart(harness, DIVIDER_BAND_MIN + 2)
    harness.force_flags = None
    if not harness.outputs["lost"]:
        raise CaseError("lost was not set")
    out = await harness.calibrate()
    harness.check_replay(DIVIDER_BAND_MIN + 2)
    log(dut, f"after the restart: band {out['band']}, cal_fail {out['cal_fail']}")


# lock detector

async def closed_loop(dut):
    """Calibrate at tt_25c and N 16 and return as soon as the loop closes."""
    harness = await start(dut, bench.corner_blocks("tt_25c"))
    out = await harness.calibrate()
    harness.check_replay()
    if out["cal_fail"] or not out["pfd_en"]:
        raise CaseError("the loop did not close")
    return harness


async def frequency_error(dut, error, windows):
    harness = await closed_loop(dut)
    harness.watch.append(never("locked", f"locked was asserted with a {error / 1e6:+.0f} MHz frequency error"))
    harness.fb_source = "fixed"
    fb = harness.plant.blocks.reference_hz + error / harness.plant.n
    dut.fb_half_fs.value = round(5e14 / fb)
    await harness.run(windows * trim.LOCK_SAMPLE)


@cocotb.test()
async def lock_fast_5mhz(dut):
    await frequency_error(dut, 5e6, 3 * trim.LOCK_WINDOWS)


@cocotb.test()
async def lock_slow_5mhz(dut):
    await frequency_error(dut, -5e6, 3 * trim.LOCK_WINDOWS)


# 2 MHz at the output drifts 1.28 counts over 16 windows, so only the drift rule keeps it from lock
@cocotb.test()
async def lock_fast_2mhz(dut):
    await frequency_error(dut, 2e6, 5 * trim.LOCK_WINDOWS)


@cocotb.test()
async def lock_slow_2mhz(dut):
    await frequency_error(dut, -2e6, 5 * trim.LOCK_WINDOWS)


@cocotb.test()
async def lock_coincident_edges(dut):
    harness = await closed_loop(dut)
    harness.fb_source = "coincident"
    await harness.run_until(lambda out: out["locked"], LOCK_CYCLES, "lock")

    def held(out):
        if not out["locked"]:
            raise CaseError(f"lock was lost at cycle {harness.cycle} with coincident edges")
    harness.watch.append(held)
    await harness.run(3 * trim.LOCK_SAMPLE * trim.LOCK_WINDOWS)
    if harness.outputs["lost"]:
        raise CaseError("lost was set")


@cocotb.test()
async def lock_drift(dut):
    blocks = bench.corner_blocks("tt_25c")
    harness = await start(dut, blocks)
    await calibrate_and_lock(harness)
    band = harness.outputs["band"]

    # the ring slows by 0.5% every window until vint leaves its window
    scale = 1.0
    while harness.outputs["locked"]:
        if scale < 0.8:
            raise CaseError("lock was never lost while the ring drifted")
        scale -= 0.005
        harness.blocks = bench.scaled_blocks(blocks, scale)
        harness.plant.ring = harness.blocks.ring
        for _ in range(trim.LOCK_SAMPLE):
            await harness.cycle_once()
            if not harness.outputs["locked"]:
                break
    log(dut, f"lock lost at a scale of {scale:.3f}")
    await expect_restart(harness)
    if not harness.outputs["lost"]:
        raise CaseError("lost was not set")
    await calibrate_and_lock(harness)
    if harness.outputs["band"] == band:
        raise CaseError(f"the restart kept band {band}")
    if not harness.outputs["lost"]:
        raise CaseError("lost did not stay set")
    await harness.write(STATUS, 0b10)
    await harness.run(2)
    if harness.outputs["lost"]:
        raise CaseError("lost was not cleared by a write")


@cocotb.test()
async def lock_slip(dut):
    blocks = bench.corner_blocks("tt_25c")
    harness = await start(dut, blocks)
    await harness.write(CONTROL, 0b00)
    await calibrate_and_lock(harness)
    closed = dict(harness.outputs)

    # vmon flags are held low, so only the phase can show the loss
    harness.force_flags = 0
    harness.plant.ring = bench.scaled_blocks(blocks, 0.85).ring
    await harness.run_until(lambda out: not out["locked"], 4 * trim.LOCK_SAMPLE, "loss of lock")
    await harness.run(4 * trim.LOCK_SAMPLE)
    out = harness.outputs
    if not out["lost"]:
        raise CaseError("lost was not set")
    if out["step"] != STEP_CLOSED or out["band"] != closed["band"]:
        raise CaseError("the sequence restarted with restart on loss disabled")


# mode writes and registers

@cocotb.test()
async def mode_restart(dut):
    harness = await start(dut, bench.corner_blocks("tt_25c"))
    await harness.run_until(lambda out: out["step"] == 4, CALIBRATION_CYCLES, "the proportional trim")
    await harness.write(MODE, 2)
    await expect_restart(harness)
    if harness.outputs["mode"] != 2:
        raise CaseError(f"mode reads {harness.outputs['mode']} after a write of 2")
    await calibrate_and_lock(harness)
    step = harness.outputs["step"]
    for value in (2, 3):
        await harness.write(MODE, value)
        await harness.run(2)
        out = harness.outputs
        if out["mode"] != 2 or out["step"] != step or not out["locked"]:
            raise CaseError(f"a write of mode {value} disturbed a locked loop at mode 2")


RESET = trim.Registers()
DEFAULTS = {0x0: 0x02, 0x1: 0x79, 0x3: 0x00, 0x4: RESET.kp & 0xFF, 0x5: RESET.kp >> 8, 0x6: RESET.ki,
            0x7: RESET.pcode, 0x8: RESET.icode, 0x9: 0x10, 0xA: RESET.pcode, 0xB: RESET.icode, 0xC: 0x00,
            0xD: 0x00, 0xE: 0x00, 0xF: 0x00}
WRITABLE = {0x0: 0x02, 0x1: 0x7F, 0x3: 0x1F, 0x4: 0xFF, 0x5: 0x0F, 0x6: 0xFF, 0x7: 0x1F, 0x8: 0x1F}


@cocotb.test()
async def registers(dut):
    harness = await start(dut, bench.corner_blocks("tt_25c"))
    problems = []
    for address, value in DEFAULTS.items():
        read = await harness.read(address)
        if read != value:
            problems.append(f"register {address:#x} reads {read:#04x} after reset, not {value:#04x}")
    status = await harness.read(STATUS)
    if status & 0x0F or not 1 <= status >> 4 <= 5:
        problems.append(f"status reads {status:#04x} during the search")

    for address, mask in WRITABLE.items():
        for pattern in (0x55, 0xAA):
            # both patterns hold a mode other than 3, and the spread-spectrum fields
            if address == MODE:
                pattern = pattern & 0x7E
            await harness.write(address, pattern)
            read = await harness.read(address)
            if read != pattern & mask:
                problems.append(f"register {address:#x} reads {read:#04x} after a write of {pattern:#04x}")

    # status bits and the codes are read-only
    for address in (0x9, 0xA, 0xB, 0xC, 0xD, 0xE, 0xF):
        before = await harness.read(address)
        await harness.write(address, before ^ 0xFF)
        after = await harness.read(address)
        if after == before ^ 0xFF:
            problems.append(f"register {address:#x} took a write")
    if problems:
        raise CaseError("; ".join(problems))




# spread spectrum

SSC_ENABLE = 1 << 2
SPREAD_SHIFT = 3
SPREAD_FULL = 15
ACTIVE_BIT = 1 << 3

# the second modulator's history holds 128 cycles, each record as the last edge left it; its settings
# pass two flops, the restart holds the profile for two edges with code 0, and the MASH then primes
# its two stages for two more, so a profile's first code comes on the seventh edge after a change
HISTORY = 128
SYNC_EDGES = 2
HOLD_EDGES = 2
PRIME_EDGES = 2
PROFILE_TAIL = 256
REFERENCE_HZ = 1e12 / REF_PERIOD_PS

# the bare MASH at two fixed fractions, with the decade of its error spectrum that is fitted
DITHER_MEAN = 7.5
FRACTION_PPM = (-100, -4686)
FRACTION_CYCLES = 8192
SPECTRUM_BAND = (0.004, 0.04)
SPECTRUM_SLOPE_DB = (36.0, 44.0)

# the profile figures against the model's nominal triangle
PEAK_TOLERANCE_PPM = 1.0
MOD_TOLERANCE = 1e-4

MODE_OF = {ratio: mode for mode, ratio in bench.RATIOS.items()}


def mode_value(mode, enable, spread=SPREAD_FULL):
    return mode | (SSC_ENABLE if enable else 0) | (spread << SPREAD_SHIFT)


def signed_code(value):
    return value - 4 if value & 2 else value


def differences(codes, expected, what):
    """A sentence on where the logic's step codes leave the model's, or None when they agree."""
    codes = np.asarray(codes)
    expected = np.asarray(expected)
    if len(codes) != len(expected):
        return f"{what}: {len(codes)} codes against the model's {len(expected)}"
    wrong = np.nonzero(codes != expected)[0]
    if len(wrong):
        first = wrong[0]
        return (f"{what}: {len(wrong)} of {len(codes)} codes differ from the model's, the first at fb period "
                f"{first} ({codes[first]} against {expected[first]})")
    return None


def write_figures(values):
    path = pathlib.Path.cwd() / bench.SSC_FIGURES
    found = json.loads(path.read_text()) if path.exists() else {}
    found.update(values)
    path.write_text(json.dumps(found, indent=1))


class Alone:
    """The second modulator and the bare MASH, read 128 cycles at a time."""

    def __init__(self, dut):
        self.dut = dut
        self.records = []
        self.mash = []

    async def reset(self):
        dut = self.dut
        dut.alone_run.value = 0
        dut.alone_enable.value = 0
        dut.mash_restart.value = 1
        dut.alone_rst_n.value = 0
        await FallingEdge(dut.ref_clk)
        dut.alone_rst_n.value = 1
        await FallingEdge(dut.ref_clk)
        dut.alone_run.value = 1

    def set(self, enable, spread=SPREAD_FULL, mode=1):
        """New settings from the next rising edge; returns the index of that edge's record."""
        self.dut.alone_enable.value = int(enable)
        self.dut.alone_spread.value = spread
        self.dut.alone_mode.value = mode
        return len(self.records)

    async def run(self, cycles):
        # each wait ends on a falling edge of ref_clk, between the rising edges that move the histories
        while cycles > 0:
            block = min(cycles, HISTORY)
            cycles -= block
            await Timer(block * REF_PERIOD_PS, unit="ps")
            alone = self.dut.alone_history.value.to_unsigned()
            mash = self.dut.mash_history.value.to_unsigned()
            for index in reversed(range(block)):
                entry = (alone >> (3 * index)) & 7
                self.records.append((entry >> 2, signed_code(entry & 3)))
                self.mash.append(signed_code((mash >> (2 * index)) & 3))

    async def profile(self, n, spread, cycles):
        """Step codes of the first cycles periods after the modulator is switched on at ratio n."""
        start = self.set(True, spread, MODE_OF[n])
        await self.run(cycles + SYNC_EDGES + HOLD_EDGES + PRIME_EDGES + 1)
        return self.codes_after(start, cycles)

    def codes_after(self, start, cycles):
        restart = start + SYNC_EDGES + 1
        first = restart + HOLD_EDGES + PRIME_EDGES
        if self.records[restart:first] != [(1, 0)] * (HOLD_EDGES + PRIME_EDGES):
            raise CaseError(f"the restart's records are {self.records[restart:first]}, not enabled with code 0")
        codes = [code for _, code in self.records[first:first + cycles]]
        if any(not enabled for enabled, _ in self.records[first:first + cycles]):
            raise CaseError("ssc_en fell while the profile ran")
        if len(codes) < cycles:
            raise CaseError(f"only {len(codes)} codes were read")
        return np.array(codes)

    async def fixed(self, fraction, cycles):
        """The bare MASH's codes from a restart, at a fixed 22-bit input."""
        self.dut.mash_fraction.value = fraction
        self.dut.mash_restart.value = 1
        await self.run(HISTORY)
        self.dut.mash_restart.value = 0
        start = len(self.mash) + PRIME_EDGES
        await self.run(cycles + PRIME_EDGES)
        return np.array(self.mash[start:start + cycles])


def error_slope(codes, fraction):
    """Slope in dB a decade of the modulator's error spectrum, its output less its dithered input."""
    error = -codes - (fraction + ssc.dither_values(len(codes))) / (1 << ssc.ACC_BITS)
    frequency, density = signal.welch(error, fs=1.0, nperseg=1024, window="hann")
    band = (frequency >= SPECTRUM_BAND[0]) & (frequency <= SPECTRUM_BAND[1])
    return np.polyfit(np.log10(frequency[band]), 10 * np.log10(density[band]), 1)[0]


def input_mismatch(codes, inputs):
    """The logic's summed output less the model's summed input with its dither, in steps."""
    dither = ssc.dither_values(len(codes))
    return float(-np.sum(codes) - (np.sum(inputs) + np.sum(dither)) / (1 << ssc.ACC_BITS))


@cocotb.test()
async def ssc_known_answer(dut):
    alone = Alone(dut)
    await alone.reset()
    cycles = ssc.PROFILE + PROFILE_TAIL
    codes = await alone.profile(16, SPREAD_FULL, cycles)
    problem = differences(codes, ssc.step_codes(16, SPREAD_FULL, cycles), "N 16, spread 15")
    if problem:
        raise CaseError(problem)

    # over the whole profile the output sums to its input within the one step that the accumulators hold
    mismatch = input_mismatch(codes[:ssc.PROFILE], ssc.modulator_inputs(16, SPREAD_FULL, ssc.PROFILE))
    log(dut, f"N 16 over a profile: mean code {codes[:ssc.PROFILE].mean():.6f}, output less input "
             f"{mismatch:+.3f} steps")
    if not abs(mismatch) <= 1:
        raise CaseError(f"the output's sum is {mismatch:+.3f} steps from its input's over a profile")


@cocotb.test()
async def ssc_fixed_fraction(dut):
    alone = Alone(dut)
    await alone.reset()
    problems = []
    for ppm in FRACTION_PPM:
        fraction = round(ssc.fraction_for_ppm(16, ppm) * (1 << ssc.ACC_BITS))
        codes = await alone.fixed(fraction, FRACTION_CYCLES)
        problem = differences(codes, -ssc.mash(np.full(FRACTION_CYCLES, fraction)), f"{ppm} ppm")
        if problem:
            problems.append(problem)
        mismatch = input_mismatch(codes, np.full(FRACTION_CYCLES, fraction))
        slope = error_slope(codes, fraction)
        log(dut, f"{ppm} ppm at N 16: input {fraction}, mean code {codes.mean():.6f} against "
                 f"{-(fraction + DITHER_MEAN) / (1 << ssc.ACC_BITS):.6f}, error spectrum {slope:.1f} dB a decade")
        if not abs(mismatch) <= 1:
            problems.append(f"{ppm} ppm: the output's sum is {mismatch:+.3f} steps from its input's")
        if not SPECTRUM_SLOPE_DB[0] <= slope <= SPECTRUM_SLOPE_DB[1]:
            problems.append(f"{ppm} ppm: the error spectrum rises {slope:.1f} dB a decade, not "
                            f"{SPECTRUM_SLOPE_DB[0]:.0f} to {SPECTRUM_SLOPE_DB[1]:.0f}")
    if problems:
        raise CaseError("; ".join(problems))


@cocotb.test()
async def ssc_step_range(dut):
    alone = Alone(dut)
    await alone.reset()
    problems = []
    for n in (18, 14):
        codes = await alone.profile(n, SPREAD_FULL, ssc.PROFILE)
        alone.set(False)
        await alone.run(HISTORY)
        problem = differences(codes, ssc.step_codes(n, SPREAD_FULL, ssc.PROFILE), f"N {n}")
        if problem:
            problems.append(problem)
        counts = {value: int(np.sum(codes == value)) for value in (-2, -1, 0, 1)}
        log(dut, f"N {n} over a profile: codes -2 to +1 taken {', '.join(map(str, counts.values()))} times, "
                 f"{np.mean(codes < 0) * 100:.1f}% of periods move back")
        if codes.min() < -2 or codes.max() > 1 or min(counts.values()) == 0:
            problems.append(f"N {n}: the codes run from {codes.min()} to {codes.max()} with counts {counts}, "
                            f"not over the whole range -2 to +1")
    if problems:
        raise CaseError("; ".join(problems))


@cocotb.test()
async def ssc_profile(dut):
    alone = Alone(dut)
    await alone.reset()
    problems = []
    measured = {}
    cycles = 2 * ssc.PROFILE
    for n in bench.RATIOS.values():
        codes = await alone.profile(n, SPREAD_FULL, cycles)
        alone.set(False)
        await alone.run(HISTORY)
        try:
            peak, frequency = bench.profile_figures(codes, n, REFERENCE_HZ)
        except bench.BenchError as error:
            problems.append(f"N {n}: {error}")
            continue
        nominal_peak = ssc.peak_spread_ppm(n, SPREAD_FULL)
        nominal_frequency = REFERENCE_HZ / ssc.PROFILE
        measured[n] = (peak, frequency)
        log(dut, f"N {n}: peak {peak:.2f} ppm against the model's {nominal_peak:.2f} ppm, modulation "
                 f"{frequency / 1e3:.4f} kHz against {nominal_frequency / 1e3:.4f} kHz")
        if not abs(peak - nominal_peak) <= PEAK_TOLERANCE_PPM:
            problems.append(f"N {n}: peak {peak:.2f} ppm, the model's triangle gives {nominal_peak:.2f}")
        if not abs(frequency / nominal_frequency - 1) <= MOD_TOLERANCE:
            problems.append(f"N {n}: modulation at {frequency / 1e3:.4f} kHz, the model's triangle at "
                            f"{nominal_frequency / 1e3:.4f}")
    if len(measured) == len(bench.RATIOS):
        # the figures are the worst over N: the largest peak and the frequency farthest from its nominal
        nominal_frequency = REFERENCE_HZ / ssc.PROFILE
        peak = min(value[0] for value in measured.values())
        frequency = max((value[1] for value in measured.values()), key=lambda f: abs(f - nominal_frequency))
        notes = [f"spread spectrum N {n}: peak {value[0]:.2f} ppm, modulation {value[1] / 1e3:.4f} kHz, "
                 f"from the step codes of the logic over two profiles" for n, value in measured.items()]
        write_figures({"peak_ppm": peak, "mod_khz": frequency / 1e3, "notes": notes})
    if problems:
        raise CaseError("; ".join(problems))


# a change of any setting restarts the profile, and switching off holds the code at 0
CHANGE_CYCLES = 1024


@cocotb.test()
async def ssc_settings_change(dut):
    alone = Alone(dut)
    await alone.reset()
    problems = []
    await alone.profile(16, SPREAD_FULL, CHANGE_CYCLES)
    for n, spread in ((16, 7), (18, 7), (18, 15)):
        start = alone.set(True, spread, MODE_OF[n])
        await alone.run(CHANGE_CYCLES + SYNC_EDGES + HOLD_EDGES + PRIME_EDGES + 1)
        codes = alone.codes_after(start, CHANGE_CYCLES)
        problem = differences(codes, ssc.step_codes(n, spread, CHANGE_CYCLES),
                              f"after a change to N {n}, spread {spread}")
        if problem:
            problems.append(problem)

    if problems:
        raise CaseError("; ".join(problems))


# the codes that step the selector back to position 0 from each position before ssc_en falls
RETURN_CODES = {0: [], 1: [-1], 2: [-2], 3: [-2, -1], 4: [1, 1], 5: [1]}
SWITCH_OFF_MIN = 100


@cocotb.test()
async def ssc_switch_off(dut):
    alone = Alone(dut)
    await alone.reset()
    problems = []
    model = ssc.step_codes(16, SPREAD_FULL, ssc.HALF_PROFILE)
    sums = np.cumsum(model) % 6
    for position in RETURN_CODES:
        # profile codes before the switch-off, for the selector to stand at this position
        length = SWITCH_OFF_MIN + int(np.nonzero(sums[SWITCH_OFF_MIN - 1:] == position)[0][0])
        start = alone.set(True, SPREAD_FULL, MODE_OF[16])
        first = start + SYNC_EDGES + 1 + HOLD_EDGES + PRIME_EDGES
        await alone.run(first + length - SYNC_EDGES - 1 - start)
        off = alone.set(False)
        await alone.run(SYNC_EDGES + 8)
        codes = [code for _, code in alone.records[first:first + length]]
        problem = differences(codes, model[:length], f"before the switch-off at position {position}")
        if problem:
            problems.append(problem)
        tail = alone.records[off + SYNC_EDGES + 1:]
        expected = [(1, code) for code in RETURN_CODES[position]]
        expected += [(0, 0)] * (len(tail) - len(expected))
        log(dut, f"switch-off after {length} codes at position {position}: then {tail[:3]}")
        if tail != expected:
            problems.append(f"position {position}: the switch-off gave {tail[:4]}, not {expected[:4]}")
    if problems:
        raise CaseError("; ".join(problems))


# spread spectrum around the plant; ssc_en must fall within a few cycles of the lock or the closed
# loop, the crossing's and the return to position 0's, long before the calibration's first count
SSC_OFF_CYCLES = 8
SSC_START_CYCLES = 16
ON_OFF_CYCLES = (ssc.HALF_PROFILE + SSC_START_CYCLES, 1024, 1024, 256)


def ssc_guard(harness):
    since = [0]

    def check(out):
        since[0] = 0 if out["locked"] and out["step"] == STEP_CLOSED else since[0] + 1
        if out["ssc_en"] and since[0] > SSC_OFF_CYCLES:
            raise CaseError(f"ssc_en is up {since[0]} cycles after the lock or the closed loop ended, "
                            f"at cycle {harness.cycle}")
        if out["ssc_en"] and out["done"]:
            raise CaseError(f"a count ended with spread spectrum on at cycle {harness.cycle}")
        if out["ssc_step"] and not out["ssc_en"]:
            raise CaseError(f"a step code without ssc_en at cycle {harness.cycle}")
    return check


def lock_held(harness):
    def check(out):
        if not out["locked"] or out["lost"]:
            raise CaseError(f"lock was lost at cycle {harness.cycle} with spread spectrum")
    return check


def profile_reads(harness, start, cycles):
    """Step codes read after ssc_en's first rise since read start, past the restart's and the priming's 0."""
    reads = harness.ssc_reads[start:]
    rise = next((index for index, (enabled, _) in enumerate(reads) if enabled), None)
    if rise is None:
        raise CaseError("ssc_en did not rise")
    first = rise + HOLD_EDGES + PRIME_EDGES
    if reads[rise:first] != [(1, 0)] * (HOLD_EDGES + PRIME_EDGES):
        raise CaseError(f"ssc_en rose with the reads {reads[rise:first]}, not the restart's and the priming's 0")
    window = reads[first:first + cycles]
    if len(window) < cycles or not all(enabled for enabled, _ in window):
        raise CaseError(f"ssc_en did not stay up for {cycles} cycles")
    return np.array([code for _, code in window])


async def ssc_locked(dut, mode=1):
    """Calibrated and locked at tt_25c, with fb_clk following the plant's fb edges."""
    harness = await start(dut, bench.corner_blocks("tt_25c"), mode)
    await calibrate_and_lock(harness)
    harness.fb_source = "plant_edge"
    harness.watch.append(ssc_guard(harness))
    return harness


def plant_notes(harness, samples, n):
    """The plant's ring frequency, PFD error and vint over the cycles of samples."""
    reference = harness.blocks.reference_hz
    ppm = (np.array([sample.frequency_hz for sample in samples]) / (n * reference) - 1) * 1e6
    blocks = len(ppm) // bench.PROFILE_BLOCK
    means = ppm[:blocks * bench.PROFILE_BLOCK].reshape(blocks, -1).mean(axis=1)
    error = np.array([sample.phase_error_s for sample in samples]) * 1e12
    vint = np.array([sample.vint for sample in samples]) * 1e3
    return (f"ring frequency {means.max():+.0f} to {means.min():+.0f} ppm of N fref in means of "
            f"{bench.PROFILE_BLOCK} cycles, PFD error {error.min():+.1f} to {error.max():+.1f} ps "
            f"({error.std():.1f} ps rms), vint {vint.min():.1f} to {vint.max():.1f} mV")


@cocotb.test()
async def ssc_lock_held(dut):
    harness = await ssc_locked(dut)
    harness.watch.append(lock_held(harness))
    start = len(harness.ssc_reads)
    await harness.write(MODE, mode_value(1, True))
    harness.samples = []
    cycles = 2 * ssc.PROFILE
    await harness.run(cycles + SSC_START_CYCLES)
    codes = profile_reads(harness, start, cycles)
    problem = differences(codes, ssc.step_codes(16, SPREAD_FULL, cycles), "codes fed to the plant")
    if problem:
        raise CaseError(problem)
    text = plant_notes(harness, harness.samples[-cycles:], 16)
    log(dut, f"tt_25c N 16, two profiles at spread 15: lock held; {text}")
    write_figures({"lock_notes": [f"lock held over two profiles at tt_25c, N 16, spread 15 (model plant): {text}"]})


async def switch_off(harness, mode=1):
    """Writes the enable off; ssc_en and the code must fall within the crossing's few cycles."""
    await harness.write(MODE, mode_value(mode, False))
    await harness.run_until(lambda out: not out["ssc_en"], SSC_OFF_CYCLES, "ssc_en's fall")
    if harness.outputs["ssc_step"]:
        raise CaseError("the step code stayed up after ssc_en fell")


@cocotb.test()
async def ssc_on_off(dut):
    harness = await ssc_locked(dut)
    harness.watch.append(lock_held(harness))

    # off at the triangle's turning point, the largest step of frequency, then on again from a restart
    on, off, again, rest = ON_OFF_CYCLES
    await harness.write(MODE, mode_value(1, True))
    await harness.run(on)
    await switch_off(harness)
    await harness.run(off)
    start = len(harness.ssc_reads)
    await harness.write(MODE, mode_value(1, True))
    await harness.run(again + SSC_START_CYCLES)
    codes = profile_reads(harness, start, again)
    problem = differences(codes, ssc.step_codes(16, SPREAD_FULL, again), "after switching on again")
    if problem:
        raise CaseError(problem)
    await switch_off(harness)
    await harness.run(rest)
    status = await harness.read(STATUS)
    if status & ACTIVE_BIT:
        raise CaseError(f"status reads {status:#04x} with spread spectrum off")


@cocotb.test()
async def ssc_mode_write(dut):
    harness = await ssc_locked(dut)
    await harness.write(MODE, mode_value(1, True))
    await harness.run(SSC_START_CYCLES)
    status = await harness.read(STATUS)
    if not status & ACTIVE_BIT:
        raise CaseError(f"status reads {status:#04x} with spread spectrum running")

    # the write starts a calibration at N 18, which turns the mode off until the loop locks again
    await harness.write(MODE, mode_value(2, True))
    harness.fb_source = "plant"
    await expect_restart(harness)
    await harness.run_until(lambda out: not out["ssc_en"], SSC_OFF_CYCLES, "ssc_en's fall")
    await calibrate_and_lock(harness)
    harness.fb_source = "plant_edge"
    start = len(harness.ssc_reads)
    cycles = ssc.HALF_PROFILE // 4
    await harness.run(cycles + SSC_START_CYCLES)
    codes = profile_reads(harness, start, cycles)
    problem = differences(codes, ssc.step_codes(18, SPREAD_FULL, cycles), "after the relock at N 18")
    if problem:
        raise CaseError(problem)


@cocotb.test()
async def ssc_reset(dut):
    harness = await ssc_locked(dut)
    await harness.write(MODE, mode_value(1, True))
    await harness.run(ssc.HALF_PROFILE // 4)

    # the reset clears every flop at once, and the mode stays off after the next lock
    dut.rst_n.value = 0
    await FallingEdge(dut.ref_clk)
    out = decode(harness.read_probe())
    if out["ssc_en"] or out["ssc_step"]:
        raise CaseError(f"ssc_en {out['ssc_en']} and code {out['ssc_step']} in reset")
    harness.fb_source = "plant"
    await harness.reset()
    harness.calibrations.append([])
    mode = await harness.read(MODE)
    if mode != DEFAULTS[MODE]:
        raise CaseError(f"mode reads {mode:#04x} after the reset, not {DEFAULTS[MODE]:#04x}")
    harness.watch.append(never("ssc_en", "ssc_en rose after the reset"))
    await calibrate_and_lock(harness)
    await harness.run(2 * trim.LOCK_SAMPLE)
