"""Sampled loop: gains about the locked vint, z-domain response and settling."""

import dataclasses
import math

import control
import numpy as np
from scipy import optimize

from .blocks import BlocksError
from .plant import Plant, PlantError, ratio

STEP = 625e-12
TOLERANCE = 2e-12
HELD_CYCLES = 32
SETTLE_CYCLES = 800
F_LOW = 1e4


class LoopError(RuntimeError):
    pass


@dataclasses.dataclass
class Gains:
    n: int
    period: float
    kprop: float
    omega_n2: float
    tau: float
    delay: float
    vint: float = math.nan
    kvi: float = math.nan
    kvp: float = math.nan
    current_int: float = math.nan
    current_prop: float = math.nan
    resistance: float = math.nan
    ci_total: float = math.nan
    cp_total: float = math.nan
    pfd_int: float = 1.0
    pfd_prop: float = 1.0

    @property
    def zeta(self):
        return self.kprop / (2 * math.sqrt(self.omega_n2))


def locked_vint(blocks, mode, band):
    """vint at which the band runs at N times the reference with vprop at rest."""
    n = ratio(mode)
    target = n * blocks.reference_hz
    vprop = blocks.filter.vcm_v
    curve = blocks.ring.band(band)
    pump = blocks.pumps["int"]
    low, high = pump.low, pump.high

    def error(vint):
        return curve.frequency(vint, vprop) - target

    if error(low) > 0 or error(high) < 0:
        raise LoopError(f"band {band} does not reach {target / 1e9:.3f} GHz within the integral pump's compliance")
    return optimize.brentq(error, low, high, xtol=1e-9)


def gains(blocks, mode, band, icode, pcode, vint=None, local=True):
    """Loop gains about the locked vint of the band, with both varactors' load.

    Kprop carries the PFD's gain of the proportional pump and omega_n^2 that of the integral
    pump, from the tables' entry for this N: the local slopes about the static offset, or with
    local false the least-squares slopes over +-10 ps.
    """
    n = ratio(mode)
    if vint is None:
        vint = locked_vint(blocks, mode, band)
    filt = blocks.filter
    vprop = filt.vcm_v
    curve = blocks.ring.band(band)
    varactor = blocks.ring.varactor_of(band)
    kvi = curve.kvi(vint)
    kvp = curve.kvp(vprop)
    integral, proportional = blocks.pumps["int"], blocks.pumps["prop"]
    current_int = (integral.current("source", icode, vint) + integral.current("sink", icode, vint)) / 2
    current_prop = (proportional.current("source", pcode, vprop) + proportional.current("sink", pcode, vprop)) / 2
    resistance = filt.r_ohm + filt.vcm_rout_ohm
    ci_total = filt.ci_f + varactor.cint(vint)
    cp_total = filt.cp_f + varactor.cprop(vprop)
    if kvi <= 0 or kvp <= 0:
        raise LoopError(f"band {band} has a gain that does not rise with its control voltage")
    try:
        pfd_int, pfd_prop = blocks.pfd_local(n) if local else blocks.pfd_gain(n)
    except BlocksError as error:
        raise LoopError(str(error)) from None
    return Gains(n=n, period=blocks.period, kprop=pfd_prop * current_prop * resistance * kvp / n,
                 omega_n2=pfd_int * current_int * kvi / (n * ci_total), tau=resistance * cp_total,
                 delay=blocks.divider.delay, vint=vint, kvi=kvi, kvp=kvp, current_int=current_int,
                 current_prop=current_prop, resistance=resistance, ci_total=ci_total, cp_total=cp_total,
                 pfd_int=pfd_int, pfd_prop=pfd_prop)


def open_loop(loop):
    """Open-loop transfer from phase error to fb phase, sampled at the reference edges.

    Each PFD pulse is taken as a charge at its reference edge, and fb is read one
    divider delay after the ring, so the sum runs over h(kT - D) of the continuous
    loop Kprop / (s (1 + s tau)) + omega_n^2 / s^2.
    """
    proportional, integral, denominator = open_loop_paths(loop)
    return control.tf(np.polyadd(proportional, integral), denominator, loop.period)


def open_loop_paths(loop):
    """Numerators of the proportional and integral parts of the open loop, and their denominator."""
    t, d = loop.period, loop.delay
    a = math.exp(-t / loop.tau)
    c = math.exp(-(t - d) / loop.tau)
    pole = np.array([1.0, -1.0])
    lag = np.array([1.0, -a])
    prop = loop.kprop * (np.polymul(pole, lag) - c * np.polymul(pole, pole))
    integral = loop.omega_n2 * (t * np.polymul([1.0, 0.0], lag) - d * np.polymul(pole, lag))
    denominator = np.polymul(np.polymul(pole, pole), lag)
    return t * prop, t * integral, denominator


def closed_loop(loop):
    forward = open_loop(loop)
    return control.feedback(forward, 1)


def magnitude(system, frequencies):
    z = np.exp(1j * 2 * np.pi * np.asarray(frequencies) * system.dt)
    return np.abs(system(z))


def response_figures(loop):
    """Closed-loop -3 dB bandwidth in Hz and peaking in dB of the phase transfer."""
    system = closed_loop(loop)
    poles = control.poles(system)
    if np.any(np.abs(poles) >= 1):
        raise LoopError("the sampled loop is unstable")
    nyquist = 0.5 / loop.period
    grid = np.geomspace(F_LOW, 0.95 * nyquist, 4000)
    values = magnitude(system, grid)
    top = int(np.argmax(values))
    if top + 1 < len(grid):
        span = (grid[max(top - 1, 0)], grid[top + 1])
        best = optimize.minimize_scalar(lambda f: -magnitude(system, [f])[0], bounds=span, method="bounded",
                                        options={"xatol": span[0] * 1e-6})
        peak = max(values[top], -best.fun)
    else:
        peak = values[top]
    below = np.flatnonzero(values[top:] < 1 / math.sqrt(2))
    if not len(below):
        raise LoopError("the closed loop does not fall 3 dB below Nyquist")
    k = top + below[0]
    edge = optimize.brentq(lambda f: magnitude(system, [f])[0] - 1 / math.sqrt(2), grid[k - 1], grid[k],
                           xtol=1.0)
    return edge, 20 * math.log10(peak)


def second_order_bandwidth(zeta, omega_n):
    """-3 dB bandwidth in Hz of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    b = 1 + 2 * zeta ** 2
    return omega_n * math.sqrt(b + math.sqrt(b * b + 1)) / (2 * math.pi)


def second_order_peaking(zeta):
    """Peaking in dB of the same type-2 second-order loop."""
    z2 = zeta ** 2
    x = (math.sqrt(1 + 8 * z2) - 1) / (4 * z2)
    value = (1 + 4 * z2 * x) / ((1 - x) ** 2 + 4 * z2 * x)
    return 10 * math.log10(value)


def step_errors(blocks, mode, band, icode, pcode, step=STEP, cycles=SETTLE_CYCLES, vint=None, vprop=None):
    """Phase error in every reference cycle after a phase step, from lock, on the plant."""
    if vint is None:
        vint = locked_vint(blocks, mode, band)
    if vprop is None:
        vprop = blocks.filter.vcm_v
    plant = Plant(blocks, mode, vint=vint, vprop=vprop, phase=step)
    errors, vints = [], []
    try:
        for _ in range(cycles):
            sample = plant.step(band=band, icode=icode, pcode=pcode, pfd_en=1)
            errors.append(sample.phase_error_s)
            vints.append(sample.vint)
    except PlantError as error:
        raise LoopError(str(error)) from None
    return np.array(errors), np.array(vints)


def settling_time(errors, period, tolerance=TOLERANCE, held=HELD_CYCLES):
    """Time from the step until the error stays within tolerance of its final value.

    Returns None when the record ends before the error has held for `held` cycles, or
    when it still drifts over them.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) <= held or not np.all(np.isfinite(errors)):
        raise LoopError("the error record is too short or holds a value that is not finite")
    final = float(np.median(errors[-held:]))
    # a record that still drifts has not settled, even when its tail fits within the tolerance
    trend = np.polyfit(np.arange(held), errors[-held:], 1)[0] * held
    if abs(trend) > tolerance / 4:
        return None
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    last = outside[-1] + 1 if len(outside) else 0
    if last > len(errors) - held:
        return None
    return last * period


def settling(blocks, mode, band, icode, pcode, step=STEP, cycles=SETTLE_CYCLES):
    """Worse settling time of a step each way, and both records, on the plant with its clipping."""
    results = {}
    for sign in (1, -1):
        errors, vints = step_errors(blocks, mode, band, icode, pcode, sign * step, cycles)
        results[sign] = (settling_time(errors, blocks.period), errors, vints)
    times = [value[0] for value in results.values()]
    worst = None if any(value is None for value in times) else max(times)
    return worst, results
