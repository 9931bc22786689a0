"""Random jitter of the locked loop from its noise sources, each through its own path to the output.

Densities are one-sided, in s^2/Hz of timing error: at the open ring's output for the ring and
vprop, at the phase detector's input for a pump, the dividers and the PFD, and at the output for
the buffer.
"""

import dataclasses
import math

import numpy as np

from . import loop

F_LOW = 1e4
F_HIGH = 200e6
POINTS = 2000
PATHS = ("ring", "proportional", "integral", "reference", "output")


class NoiseError(ValueError):
    pass


@dataclasses.dataclass
class Source:
    name: str
    path: str
    density: object

    def __post_init__(self):
        if self.path not in PATHS:
            raise NoiseError(f"source {self.name} names the path {self.path!r}, not one of {', '.join(PATHS)}")


def _periodic(phases, values, grid):
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or len(phases) < 3:
        raise NoiseError("a cycle table needs three or more phases, each with one value")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise NoiseError("a cycle table holds a value that is not finite")
    if np.any(phases < 0) or np.any(phases >= 1) or np.any(np.diff(phases) <= 0):
        raise NoiseError("the phases of a cycle table must rise within [0, 1)")
    return np.interp(grid, phases, values, period=1.0)


def ring_coefficients(isf_phases, isf, noise_phases, white, flicker, pull_up, stages=3, points=720):
    """White and flicker coefficients of the ring's timing noise, from its ISF and its node noise.

    isf is the edge shift in s/C of a charge into one node, white (A^2/Hz) and flicker (A^2, the
    density times the frequency) the node's current noise with its devices held at each phase,
    and pull_up marks the phases whose noise the pull-up devices carry. White noise spreads over
    every harmonic, so it enters as the cycle's mean of isf^2 white. Flicker noise enters through
    the mean of isf sqrt(flicker), taken separately over the pull-up and the pull-down phases,
    since the two groups' devices are independent while each device's noise is one source
    modulated over the cycle. Every stage adds the same, independently.

    Returns (white, flicker) such that the open ring's timing density is
    (white + flicker / f) / (2 pi f)^2 in s^2/Hz.
    """
    if stages < 1:
        raise NoiseError("the ring needs at least one stage")
    grid = (np.arange(points) + 0.5) / points
    sensitivity = _periodic(isf_phases, isf, grid)
    density = _periodic(noise_phases, white, grid)
    coefficient = _periodic(noise_phases, flicker, grid)
    if np.any(density < 0) or np.any(coefficient < 0):
        raise NoiseError("a noise density is negative")
    nearest = np.rint(np.asarray(noise_phases, dtype=float) * points).astype(int) % points
    group = np.asarray(pull_up, dtype=bool)
    if group.shape != np.asarray(noise_phases).shape:
        raise NoiseError("pull_up needs one flag for each noise phase")
    # each grid point takes the group of the noise phase nearest it on the circle
    distance = np.abs(np.arange(points)[:, None] - nearest[None, :])
    distance = np.minimum(distance, points - distance)
    upper = group[np.argmin(distance, axis=1)]
    white_term = stages * float(np.mean(sensitivity ** 2 * density))
    modulated = sensitivity * np.sqrt(coefficient)
    flicker_term = stages * sum(float(np.sum(modulated[mask]) / points) ** 2 for mask in (upper, ~upper))
    return white_term, flicker_term


def ring_source(white, flicker, name="ring"):
    def density(frequency):
        frequency = np.asarray(frequency, dtype=float)
        return (white + flicker / frequency) / (2 * np.pi * frequency) ** 2
    return Source(name, "ring", density)


def control_source(name, frequency_table, voltage_density, gain, f0):
    """Voltage noise on a control node (V^2/Hz against Hz) through the ring's gain in Hz/V.

    The ring's frequency moves by gain v, so its timing error at f0 is the integral of gain v / f0.
    """
    table_f = np.asarray(frequency_table, dtype=float)
    table_v = np.asarray(voltage_density, dtype=float)
    if table_f.ndim != 1 or table_f.shape != table_v.shape or len(table_f) < 2 or np.any(np.diff(table_f) <= 0):
        raise NoiseError(f"the {name} density needs rising frequencies, each with one value")
    if np.any(table_v <= 0) or not np.all(np.isfinite(table_v)):
        raise NoiseError(f"the {name} density is not positive and finite")
    if not (gain > 0 and f0 > 0):
        raise NoiseError(f"the {name} source needs a positive gain and frequency")

    def density(frequency):
        frequency = np.asarray(frequency, dtype=float)
        voltage = np.exp(np.interp(np.log(frequency), np.log(table_f), np.log(table_v)))
        return (gain / f0) ** 2 * voltage / (2 * np.pi * frequency) ** 2
    return Source(name, "ring", density)


def pump_source(name, path, white, flicker, current, period, on_time):
    """A pump's current noise, on for on_time in each reference period, as a timing error at the PFD.

    A charge q into the filter acts as a phase error of q / current, so a current i averaged over
    the period acts as i period / current. Gated white noise keeps on_time / period of its
    density, while the slow flicker noise passes as its mean, the square of that share.
    """
    if not (current > 0 and period > 0 and 0 < on_time <= period):
        raise NoiseError(f"the {name} source needs a positive current and an on-time within the period")
    share = on_time / period
    scale = (period / current) ** 2

    def density(frequency):
        frequency = np.asarray(frequency, dtype=float)
        return scale * (share * white + share ** 2 * flicker / frequency)
    return Source(name, path, density)


def edge_phase_noise(sigma, rate):
    """L in rad^2/Hz of an edge train at rate whose timing error is white with sd sigma.

    Each edge's phase error 2 pi rate sigma spreads evenly over the band below rate, so that
    L = (2 pi rate sigma)^2 / rate.
    """
    if not (sigma >= 0 and rate > 0):
        raise NoiseError("an edge train needs a timing sd of zero or more and a positive rate")
    return (2 * np.pi * rate * sigma) ** 2 / rate


def edge_sigma(phase_noise, rate):
    """The timing sd of an edge train at rate from its flat L in rad^2/Hz."""
    if not (phase_noise >= 0 and rate > 0):
        raise NoiseError("a phase noise needs a level of zero or more and a positive rate")
    return math.sqrt(phase_noise * rate) / (2 * np.pi * rate)


def timing_density(phase_noise, carrier):
    """One-sided timing density in s^2/Hz from L in rad^2/Hz at a carrier."""
    return 2 * np.asarray(phase_noise, dtype=float) / (2 * np.pi * carrier) ** 2


def output_phase_noise(reference_phase_noise, n, transfer):
    """L at the output of a phase noise at the reference, multiplied by N^2 and the loop's |transfer|^2."""
    return n ** 2 * np.asarray(transfer, dtype=float) * np.asarray(reference_phase_noise, dtype=float)


def edge_source(name, path, sigma, flicker, rate):
    """Timing noise of edges sampled once a period at rate, white with sd sigma and a flicker part.

    The flicker part (s^2, the density times the frequency) is slow beside the rate, so the
    sampling keeps its density. A source on the reference path is the timing error of the edges
    that the PFD compares, and one on the output path that of the output's own edges. The loop
    takes a reference phase noise L to N^2 |H|^2 L at the output (output_phase_noise), which at
    the N times higher carrier is the same timing density through |H|^2.
    """
    if flicker < 0:
        raise NoiseError(f"the {name} source has a negative flicker coefficient")
    white = timing_density(edge_phase_noise(sigma, rate), rate)

    def density(frequency):
        frequency = np.asarray(frequency, dtype=float)
        return white + flicker / frequency
    return Source(name, path, density)


def transfers(gains, frequency):
    """|transfer|^2 of each path to the output at each frequency, from the sampled loop."""
    proportional, integral, denominator = loop.open_loop_paths(gains)
    z = np.exp(1j * 2 * np.pi * np.asarray(frequency, dtype=float) * gains.period)
    below = np.polyval(denominator, z)
    open_prop = np.polyval(proportional, z) / below
    open_int = np.polyval(integral, z) / below
    whole = 1 + open_prop + open_int
    return {
        "ring": np.abs(1 / whole) ** 2,
        "proportional": np.abs(open_prop / whole) ** 2,
        "integral": np.abs(open_int / whole) ** 2,
        "reference": np.abs((open_prop + open_int) / whole) ** 2,
        "output": np.ones_like(below, dtype=float),
    }


def grid(low=F_LOW, high=F_HIGH, points=POINTS):
    return np.geomspace(low, high, points)


def integrated(frequency, density):
    """rms of a one-sided density over the frequencies given, by the trapezoid rule in log f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("a density to integrate is negative or not finite")
    return math.sqrt(float(np.trapezoid(density * frequency, np.log(frequency))))


def output_densities(gains, sources, frequency=None):
    """Each source's timing density at the output of the closed loop."""
    frequency = grid() if frequency is None else np.asarray(frequency, dtype=float)
    if frequency[-1] > 0.5 / gains.period * (1 + 1e-9):
        raise NoiseError("the sampled loop has no response above half the reference frequency")
    shaped = transfers(gains, frequency)
    names = [source.name for source in sources]
    if len(set(names)) != len(names):
        raise NoiseError("two sources share a name")
    return frequency, {source.name: shaped[source.path] * source.density(frequency) for source in sources}


def jitter(gains, sources, frequency=None):
    """Total rms jitter in s and each source's rms, from 10 kHz to 200 MHz unless given."""
    frequency, densities = output_densities(gains, sources, frequency)
    shares = {name: integrated(frequency, density) for name, density in densities.items()}
    return math.sqrt(sum(value ** 2 for value in shares.values())), shares


def phase_noise_dbc(density, f0):
    """L(f) in dBc/Hz from a one-sided timing density at a carrier f0."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.asarray(density, dtype=float) / 2)
