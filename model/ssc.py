"""Spread-spectrum sequence: the triangle, the MASH 1-1 modulator and the selector's step code.

This is the model's copy of the logic on fb_clk, bit for bit, so that the logic bench and the
divider bench take their expected sequences from here and never from the RTL's own output.

One fb cycle n, from the state that the previous cycle registered:

    x[n]      = tri[n-1] >> 10                          the modulator's input, 22 bits
    d[n]      = the four new bits of a 15-bit LFSR (x^15 + x^14 + 1) shifted four times,
                that is its bits 3 to 0 afterwards, 0 to 15    the dither on the low bits
    s1        = a1 + x[n] + d[n]          c1 = s1 >> 22,  a1 = s1 mod 2^22
    s2        = a2 + a1                   c2 = s2 >> 22,  a2 = s2 mod 2^22
    y[n]      = c1 + c2 - c2[n-1]                        -1 to 2 steps
    k[n]      = -y[n]                                    the step code, -2 to +1 steps of T0/3
    tri[n]    = tri[n-1] + step  while the profile count t < 6400, else tri[n-1] - step
    t         = (t + 1) mod 12800                        12800 cycles: 31.25 kHz at 400 MHz

with step = TRI_SCALE N s for the spread code s (peak down-spread s 312.5 ppm). A step code k
makes that fb period N + k/3 output periods long, so the mean of k is the fraction -x/2^22 and the
output's mean frequency is (N - x/(3 2^22)) fref. The dither d[n] averages 7.5, so the modulator's
mean is (x + 7.5)/2^22, 1.8e-6 of a step above its input. A one-bit dither left idle tones of -45 dBc
at fractions such as 3/25 of a step, so the dither is four bits wide.

A restart sets tri, t, a1, a2 and c2[n-1] to zero and the LFSR to LFSR_SEED; the first cycle
after it is n = 0.
"""

import numpy as np

ACC_BITS = 22
TRI_BITS = 32
TRI_SHIFT = TRI_BITS - ACC_BITS
HALF_PROFILE = 6400
PROFILE = 2 * HALF_PROFILE
PPM_PER_CODE = 312.5
SPREAD_CODES = 16
LFSR_BITS = 15
LFSR_SEED = 0x0001
DITHER_BITS = 4
STEPS_PER_PERIOD = 3

# 3 N (312.5e-6 s) 2^32 / 6400 = 629.15 N s, so 629 sets the peak within 0.03% of s 312.5 ppm
TRI_SCALE = 629


class SscError(ValueError):
    pass


def triangle_step(n, spread):
    """The triangle's increment a cycle for division ratio n and spread code s."""
    if n not in (14, 16, 18):
        raise SscError(f"N must be 14, 16 or 18, not {n!r}")
    if not 0 <= spread < SPREAD_CODES:
        raise SscError(f"the spread code must be 0 to {SPREAD_CODES - 1}, not {spread!r}")
    return TRI_SCALE * n * spread


def dither_values(cycles, seed=LFSR_SEED):
    """The dither of each cycle: four shifts left, each new bit bit 14 xor bit 13, then bits 3 to 0."""
    state = seed
    values = np.empty(cycles, dtype=np.int64)
    mask = (1 << LFSR_BITS) - 1
    for index in range(cycles):
        for _ in range(DITHER_BITS):
            new = ((state >> 14) ^ (state >> 13)) & 1
            state = ((state << 1) | new) & mask
        values[index] = state & ((1 << DITHER_BITS) - 1)
    return values


def mash(inputs, dither=True, seed=LFSR_SEED):
    """MASH 1-1 output y (-1 to 2) for a 22-bit input a cycle, from a restart."""
    inputs = np.asarray(inputs, dtype=np.int64)
    if len(inputs) and (inputs.min() < 0 or inputs.max() >= 1 << ACC_BITS):
        raise SscError("the modulator's input must lie in 0 to 2^22 - 1")
    bits = dither_values(len(inputs), seed) if dither else np.zeros(len(inputs), dtype=np.int64)
    top = 1 << ACC_BITS
    a1 = a2 = c2_last = 0
    out = np.empty(len(inputs), dtype=np.int64)
    for index, (x, d) in enumerate(zip(inputs, bits)):
        s1 = a1 + int(x) + int(d)
        c1, a1 = s1 >> ACC_BITS, s1 & (top - 1)
        s2 = a2 + a1
        c2, a2 = s2 >> ACC_BITS, s2 & (top - 1)
        out[index] = c1 + c2 - c2_last
        c2_last = c2
    return out


def triangle(n, spread, cycles):
    """The triangle's 32-bit value before each cycle's update, from a restart."""
    step = triangle_step(n, spread)
    t = np.arange(cycles) % PROFILE
    # the value before cycle i is the sum of the increments of cycles 0 to i-1
    increments = np.where(t < HALF_PROFILE, step, -step)
    return np.concatenate(([0], np.cumsum(increments)[:-1])).astype(np.int64) if cycles else increments


def modulator_inputs(n, spread, cycles):
    return triangle(n, spread, cycles) >> TRI_SHIFT


def step_codes(n, spread, cycles, dither=True, seed=LFSR_SEED):
    """The selector's step code k (-2 to +1) of each fb cycle over the profile, from a restart."""
    return -mash(modulator_inputs(n, spread, cycles), dither, seed)


def fixed_step_codes(fraction, cycles, dither=True, seed=LFSR_SEED):
    """Step codes for a fixed fraction (0 to 1 of a T0/3 step, taken off each period on average)."""
    x = int(round(fraction * (1 << ACC_BITS)))
    return -mash(np.full(cycles, x, dtype=np.int64), dither, seed)


def fraction_for_ppm(n, ppm):
    """The fixed fraction that moves the output by ppm (negative: down) at ratio n."""
    return -ppm * 1e-6 * STEPS_PER_PERIOD * n


def peak_spread_ppm(n, spread):
    """Nominal peak down-spread (negative) of the triangle, from its largest value."""
    peak = (HALF_PROFILE * triangle_step(n, spread)) >> TRI_SHIFT
    return -peak / (1 << ACC_BITS) / (STEPS_PER_PERIOD * n) * 1e6


def periods(n, codes):
    """Each fb period in output periods: N + k/3."""
    return n + np.asarray(codes, dtype=float) / STEPS_PER_PERIOD
