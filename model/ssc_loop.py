"""Spread-spectrum mode on the sampled loop, driven by the fb edges' timing error.

An fb edge carries the modulator's quantisation, cumsum(k - k_ideal) T0/3, and d[p], the sum of the
step errors between the selector's position 0 and its position p.
"""

import fractions
import itertools
import math
import pathlib
import re

import numpy as np
from scipy import signal

from . import loop, noise, ssc
from .plant import Plant, PlantError, ratio

POSITIONS = 2 * ssc.STEPS_PER_PERIOD
SPREAD_CODE = 15
PROFILES = 2
SPUR_CYCLES = 1 << 16
SPUR_SETTLE = 2048
SPUR_PPM = (-100, -200, -400, -700, -1000, -1500, -2500, -3500, -5000)
RATIONAL_DENOMINATOR = 32
SPUR_LOW_HZ = 50e3
SPUR_LIMIT_DBC = -50.0
SEEDS = tuple(range(1, 21))
DITHER_MEAN = ((1 << ssc.DITHER_BITS) - 1) / 2

# threshold sigma of one fin, and the fractional delay change of a transition for 1 V of its driver's
# threshold: 1/vdd + Kvdd/f of the ring (3.96 GHz/V at 6.4 GHz, tt_25c), about 2.0 per volt
SIGMA_ONE_FIN = 10e-3
DELAY_PER_VOLT = 2.0
RING_STAGE = pathlib.Path(__file__).resolve().parent.parent / "spice" / "ring_stage.sp"


class SscLoopError(ValueError):
    pass


# loop

def closed_loop(gains):
    """Numerator and denominator in z^-1 of the sampled transfer from fb timing error to output timing."""
    proportional, integral, denominator = loop.open_loop_paths(gains)
    forward = np.polyadd(proportional, integral)
    whole = np.polyadd(denominator, forward)
    forward = np.concatenate((np.zeros(len(whole) - len(forward)), forward))
    return forward / whole[0], whole / whole[0]


def output_timing(gains, timing):
    """Output timing error at each fb edge from the fb edges' timing error, from rest."""
    forward, whole = closed_loop(gains)
    return signal.lfilter(forward, whole, np.asarray(timing, dtype=float))


# fb timing

def output_period(n, reference_hz):
    return 1 / (n * reference_hz)


def positions(codes):
    """The selector's position after each fb period's move, from position 0."""
    return np.cumsum(np.asarray(codes, dtype=np.int64)) % POSITIONS


def offsets(errors):
    """Each position's timing offset d[p] from the six step errors, position 0 at zero."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (POSITIONS,) or not np.all(np.isfinite(errors)):
        raise SscLoopError(f"the step errors must be {POSITIONS} finite values")
    # the six steps make up two output periods exactly, so their errors sum to zero
    if abs(errors.sum()) > 1e-16:
        raise SscLoopError(f"the step errors sum to {errors.sum():.3g} s, not zero")
    return np.concatenate(([0.0], np.cumsum(errors[:-1])))


def quantisation_timing(codes, ideal, period):
    """fb timing error of the modulator's quantisation: cumsum(k - k_ideal) T0/3."""
    codes = np.asarray(codes, dtype=float)
    return np.cumsum(codes - np.asarray(ideal, dtype=float)) * period / ssc.STEPS_PER_PERIOD


def step_timing(codes, errors):
    return offsets(errors)[positions(codes)]


def profile(n, spread=SPREAD_CODE, profiles=PROFILES):
    """Step codes over whole profiles from a restart, and each cycle's ideal (unquantised) code."""
    cycles = profiles * ssc.PROFILE
    inputs = ssc.modulator_inputs(n, spread, cycles)
    codes = ssc.step_codes(n, spread, cycles)
    ideal = -(inputs + DITHER_MEAN) / (1 << ssc.ACC_BITS)
    return codes, ideal


# peak spread

def peak_spread_ppm(n, codes):
    """Peak down-spread over the first profile of the codes, from the fb periods' sequence.

    The cumulative code over each half of the profile is fitted with a parabola, whose slope is the
    mean code at each cycle; the peak is the lower of the two slopes at the turning point.
    """
    codes = np.asarray(codes, dtype=float)
    if len(codes) < ssc.PROFILE:
        raise SscLoopError(f"a profile needs {ssc.PROFILE} codes, not {len(codes)}")
    phase = np.concatenate(([0.0], np.cumsum(codes[:ssc.PROFILE])))
    turn = ssc.HALF_PROFILE
    slopes = []
    for start, end in ((0, turn), (turn, ssc.PROFILE)):
        index = np.arange(start, end + 1)
        fit = np.polynomial.Polynomial.fit(index, phase[start:end + 1], 2)
        slopes.append(fit.deriv()(turn))
    return min(slopes) / ssc.STEPS_PER_PERIOD / n * 1e6


# jitter

def deterministic_jitter(gains, n, errors=None, spread=SPREAD_CODE):
    """rms output timing error of the modulator over one profile period, after one profile from rest.

    The loop's lag behind the triangle is taken out with the triangle: it rounds the profile's
    turning points and is reported by tracking_lag.
    """
    codes, ideal = profile(n, spread)
    period = output_period(n, 1 / gains.period)
    timing = quantisation_timing(codes, ideal, period)
    if errors is not None:
        timing = timing + step_timing(codes, errors)
    last = output_timing(gains, timing)[-ssc.PROFILE:]
    return float(np.std(last))


def tracking_lag(gains, n, spread=SPREAD_CODE):
    """Peak-to-peak of the output's lag behind the ideal triangle's timing over the second profile."""
    _, ideal = profile(n, spread)
    period = output_period(n, 1 / gains.period)
    timing = np.cumsum(ideal) * period / ssc.STEPS_PER_PERIOD
    lag = (timing - output_timing(gains, timing))[-ssc.PROFILE:]
    return float(lag.max() - lag.min())


def formula_jitter(gains, n, step=1 / ssc.STEPS_PER_PERIOD, frequency=None):
    """rms of the MASH 1-1's timing density 2 (step T0)^2 / (12 fref) |2 sin(pi f / fref)|^2 through the loop."""
    frequency = noise.grid() if frequency is None else np.asarray(frequency, dtype=float)
    reference = 1 / gains.period
    period = output_period(n, reference)
    density = 2 * (step * period) ** 2 / (12 * reference) * np.abs(2 * np.sin(np.pi * frequency / reference)) ** 2
    return noise.integrated(frequency, noise.transfers(gains, frequency)["reference"] * density)


# spurs

def window_spectrum(timing):
    """Amplitude spectrum of a timing record through a flat-top window, its mean taken out.

    The flat-top window reads a line's amplitude within a few hundredths of a dB wherever it falls
    between bins.
    """
    timing = np.asarray(timing, dtype=float)
    window = signal.windows.flattop(len(timing), sym=False)
    return np.fft.rfft((timing - timing.mean()) * window) * 2 / window.sum()


def line_dbc(spectrum, carrier, reference, low=SPUR_LOW_HZ):
    """Largest line of an output timing spectrum as a sideband in dBc, and its frequency.

    A timing tone of amplitude A gives sidebands of pi f0 A at the carrier f0.
    """
    frequency = np.fft.rfftfreq(2 * (len(spectrum) - 1), 1 / reference)
    keep = frequency >= low
    values = np.abs(spectrum[keep])
    index = int(np.argmax(values))
    level = math.pi * carrier * values[index]
    return 20 * math.log10(max(level, 1e-30)), float(frequency[keep][index])


def spectrum_dbc(timing, carrier, reference, low=SPUR_LOW_HZ):
    if len(timing) % 2:
        raise SscLoopError("a spur record needs an even number of cycles")
    return line_dbc(window_spectrum(timing), carrier, reference, low)


def fixed_codes(n, ppm, cycles=SPUR_CYCLES + SPUR_SETTLE):
    fraction = ssc.fraction_for_ppm(n, ppm)
    codes = ssc.fixed_step_codes(fraction, cycles)
    ideal = -(round(fraction * (1 << ssc.ACC_BITS)) + DITHER_MEAN) / (1 << ssc.ACC_BITS)
    return codes, np.full(cycles, ideal)


class FixedFraction:
    """The loop at one fixed fraction: the quantisation's output and each step's unit response."""

    def __init__(self, gains, n, ppm):
        self.n = n
        self.ppm = ppm
        self.reference = 1 / gains.period
        self.carrier = n * self.reference
        codes, ideal = fixed_codes(n, ppm)
        period = output_period(n, self.reference)
        keep = slice(SPUR_SETTLE, None)
        quantisation = output_timing(gains, quantisation_timing(codes, ideal, period))[keep]
        place = positions(codes)
        # d[p] and the window are linear in the errors, so each step's share is the spectrum of the
        # response to the positions past it
        self.quantisation = window_spectrum(quantisation)
        self.units = np.array([window_spectrum(output_timing(gains, (place > step).astype(float))[keep])
                               for step in range(POSITIONS - 1)])

    def spur(self, errors=None, with_modulator=True):
        spectrum = self.quantisation if with_modulator else np.zeros_like(self.quantisation)
        if errors is not None:
            errors = np.asarray(errors, dtype=float)
            offsets(errors)
            # an elementwise sum, since a matrix product may spread over every core
            for error, unit in zip(errors[:-1], self.units):
                spectrum = spectrum + error * unit
        return line_dbc(spectrum, self.carrier, self.reference)


def spur_ppms(n, denominator=RATIONAL_DENOMINATOR):
    """The listed spreads and every fraction a/b with b up to denominator between them.

    The modulator's idle tones are strongest where the fraction is a ratio of small numbers.
    """
    low, high = min(SPUR_PPM), max(SPUR_PPM)
    found = set(SPUR_PPM)
    for below in range(2, denominator + 1):
        for above in range(1, below):
            value = fractions.Fraction(above, below)
            ppm = -float(value) / ssc.STEPS_PER_PERIOD / n * 1e6
            if low <= ppm <= high:
                found.add(ppm)
    return sorted(found, reverse=True)


def fixed_fractions(gains, n, ppms=None):
    return [FixedFraction(gains, n, ppm) for ppm in (spur_ppms(n) if ppms is None else ppms)]


# step errors

def alternating(amplitude):
    return np.array([amplitude, -amplitude] * (POSITIONS // 2))


def ring_errors(sigma, seed):
    """Step errors of a three-stage ring's rising edges with mismatch: the three spacings twice.

    sigma is that of one spacing, a falling and a rising transition of two stages; the spacings
    sum to one period, so each seed's are taken about their mean.
    """
    spacing = np.random.default_rng(seed).normal(0.0, sigma, ssc.STEPS_PER_PERIOD)
    spacing -= spacing.mean()
    return np.tile(spacing, 2)


def fins(text, device):
    match = re.search(rf"^{device}\s.*?\bnfin=(\d+)(?:\s+nf=(\d+))?", text, re.MULTILINE)
    if not match:
        raise SscLoopError(f"the ring stage has no device {device} with its fins")
    return int(match.group(1)) * int(match.group(2) or 1)


def ring_spacing_sigma(n, reference_hz, netlist=None):
    """Sigma of one rising-edge spacing of the ring from its devices' threshold mismatch.

    A spacing is a falling transition, driven by a stage's pull-down, and a rising one, driven by
    the next stage's pull-up through its header, each about T0/6 long.
    """
    text = RING_STAGE.read_text() if netlist is None else netlist
    falling = SIGMA_ONE_FIN / math.sqrt(fins(text, "Ndown"))
    rising = math.hypot(SIGMA_ONE_FIN / math.sqrt(fins(text, "Nup")), SIGMA_ONE_FIN / math.sqrt(fins(text, "Nheader")))
    transition = output_period(n, reference_hz) / 6
    return transition * DELAY_PER_VOLT * math.hypot(falling, rising)


def balanced_patterns():
    """Every set of six step errors of +-1 that sums to zero: three steps long and three short."""
    found = []
    for long_steps in itertools.combinations(range(POSITIONS), POSITIONS // 2):
        errors = -np.ones(POSITIONS)
        errors[list(long_steps)] = 1.0
        found.append(errors)
    return found


def step_limit(fractions, limit_dbc=SPUR_LIMIT_DBC):
    """Largest step error E that keeps the steps' spur within the limit at every fraction, for any errors.

    Each line of the output is linear in the six errors, so over all errors within +-E that sum to
    zero its level is largest at a corner of that set, where three steps are E long and three E
    short. The steps' spur scales with E, so the 20 such patterns at 1 ps give the limit. Returns it
    in s and the pattern, fraction and level at 1 ps that set it.
    """
    worst = None
    for errors in balanced_patterns():
        for fraction in fractions:
            level, frequency = fraction.spur(errors * 1e-12, with_modulator=False)
            if worst is None or level > worst[0]:
                worst = (level, errors, fraction.ppm, frequency)
    level, errors, ppm, frequency = worst
    pattern = " ".join("+" if error > 0 else "-" for error in errors)
    return 1e-12 * 10 ** ((limit_dbc - level) / 20), {"pattern": pattern, "ppm": ppm, "level_at_1ps": level,
                                                      "frequency_hz": frequency}


def worst_spur(fractions, sigma, seeds=SEEDS):
    """Largest spur over the fractions, ideal steps and the ring's seeds at sigma, with where it lies."""
    worst = None
    cases = {"ideal steps": None, **{f"ring seed {seed}": ring_errors(sigma, seed) for seed in seeds}}
    for name, errors in cases.items():
        for fraction in fractions:
            level, frequency = fraction.spur(errors)
            if worst is None or level > worst[0]:
                worst = (level, name, fraction.ppm, frequency)
    return worst


# plant

def plant_errors(blocks, mode, band, icode, pcode, codes):
    """PFD error of the plant in each reference cycle with the step codes, from the locked vint."""
    vint = loop.locked_vint(blocks, mode, band)
    plant = Plant(blocks, mode, vint=vint)
    errors = np.empty(len(codes))
    try:
        for index, code in enumerate(codes):
            # the code of call m sets the fb period that ends in call m
            errors[index] = plant.step(band=band, icode=icode, pcode=pcode, pfd_en=1,
                                       ssc_step=int(code)).phase_error_s
    except PlantError as error:
        raise SscLoopError(f"the plant with the profile's codes: {error}") from None
    return errors


def plant_jitter(blocks, mode, band, icode, pcode, gains):
    """The deterministic jitter over the second profile on the plant, ideal steps.

    The output's timing is the fb sequence less the PFD error; the triangle's share is taken out
    through the linear loop, as deterministic_jitter does.
    """
    n = ratio(mode)
    codes, ideal = profile(n)
    period = output_period(n, 1 / gains.period)
    sequence = np.cumsum(codes) * period / ssc.STEPS_PER_PERIOD
    errors = plant_errors(blocks, mode, band, icode, pcode, codes)
    if not np.all(np.isfinite(errors)):
        raise SscLoopError("the plant lost an fb edge with the profile's codes")
    triangle = np.cumsum(ideal) * period / ssc.STEPS_PER_PERIOD
    output = sequence - errors - output_timing(gains, triangle)
    linear = sequence - output_timing(gains, sequence)
    last = slice(-ssc.PROFILE, None)
    difference = errors[last] - errors[last].mean() - (linear[last] - linear[last].mean())
    return float(np.std(output[last])), float(np.std(difference)), float(np.std(errors[last]))


# figures

def figures(gains, seeds=SEEDS):
    """The spread-spectrum figures of one N on its trimmed loop, and the details behind them."""
    n = gains.n
    codes, _ = profile(n)
    sigma = ring_spacing_sigma(n, 1 / gains.period)
    fixed = fixed_fractions(gains, n)
    limit, where = step_limit(fixed)
    spur = worst_spur(fixed, sigma, seeds)
    ideal_spur = max((fraction.spur() + (fraction.ppm,) for fraction in fixed), key=lambda row: row[0])
    ideal = deterministic_jitter(gains, n)
    seeded = max(deterministic_jitter(gains, n, ring_errors(sigma, seed)) for seed in seeds)
    return {
        "peak_ppm": peak_spread_ppm(n, codes),
        "spur_dbc": spur[0],
        "deterministic_s": seeded,
        "step_limit_ps": limit * 1e12,
        "details": {"sigma_s": sigma, "limit": where, "spur": spur, "ideal_spur": ideal_spur,
                    "ideal_deterministic_s": ideal,
                    "formula_s": formula_jitter(gains, n), "lag_s": tracking_lag(gains, n),
                    "fractions": len(fixed)},
    }
