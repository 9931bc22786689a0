"""Time-stepped loop plant, called once a reference period."""

import collections
import dataclasses
import math

from .blocks import Blocks, BlocksError

RATIOS = {0: 14, 1: 16, 2: 18}
STEP_CODES = (-2, -1, 0, 1)
STEPS_PER_PERIOD = 3
GAIN_SPAN = 10e-12
HOLD_FREE, HOLD_LOW, HOLD_CM, HOLD_HIGH = 0, 1, 2, 3

# a held vint this close to its tap is taken as on it
HOLD_SETTLED_V = 1e-6


class PlantError(RuntimeError):
    pass


def ratio(mode):
    try:
        return RATIOS[mode]
    except KeyError:
        raise PlantError(f"mode must be 0, 1 or 2, not {mode!r}") from None


@dataclasses.dataclass
class Sample:
    """What one reference period shows: fb edges, phase error, node voltages and vmon flags."""

    fb_edges: int
    fb_period_s: float
    phase_error_s: float
    vint: float
    vprop: float
    vint_low: int
    vint_high: int
    time_s: float
    frequency_hz: float

    def __getitem__(self, key):
        return getattr(self, key)


def _flag(value, name):
    if isinstance(value, bool):
        return int(value)
    if value not in (0, 1):
        raise PlantError(f"{name} must be 0 or 1, not {value!r}")
    return int(value)


def _code(value, name, top=31):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise PlantError(f"{name} must be a whole number from 0 to {top}, not {value!r}")
    return value


class Plant:
    """Ring, dividers, PFD, pumps and filter between two reference edges.

    The reference edge sits in the middle of each period's window. Within a window
    the pump currents change only at PFD events, so the nodes follow closed forms
    between events (vint a ramp on Ci and the vint varactor, vprop an exponential on
    Cp and the vprop varactor through R and the vcm buffer), and the fb phase is
    integrated over pieces no longer than a quarter period or half the vprop time
    constant. A held vint settles onto its tap with the hold's time constant, and a floating
    vint with the PFD disabled and no cal line on the integral pump moves with that pump's
    idle current. fb reaches the PFD and the counter one divider delay after the ring
    completes N cycles. Above the dividers' proven range fb counts half the ring's
    cycles, as a divider that drops edges does.

    The PFD's gain g of each pump acts about zero error only: a PFD pulse of width e
    (positive for up) that resets is followed by a pulse of that pump of width
    (g - 1) clip(e, -10 ps, +10 ps), in the direction of its sign, so that the pump's
    net width is e + (g - 1) clip(e, -10 ps, +10 ps). Beyond 10 ps the measured slope
    falls back near 1.
    """

    def __init__(self, blocks, mode, vint=None, vprop=None, phase=0.0):
        if not isinstance(blocks, Blocks):
            raise PlantError("the plant needs a Blocks object")
        self.blocks = blocks
        self.n = ratio(mode)
        self.mode = mode
        self.period = blocks.period
        self.filter = blocks.filter
        self.ring = blocks.ring
        self.pump_int = blocks.pumps["int"]
        self.pump_prop = blocks.pumps["prop"]
        self.delay = blocks.divider.delay
        self.fmax = blocks.divider.fmax
        self.resistance = self.filter.r_ohm + self.filter.vcm_rout_ohm
        try:
            self.gains = dict(zip(("int", "prop"), blocks.pfd_gain(self.n)))
        except BlocksError as error:
            raise PlantError(str(error)) from None
        self.extra = {"int": None, "prop": None}
        self.pulse_start = 0.0
        self.vint = self.filter.vcm_tap_v if vint is None else float(vint)
        self.vprop = self.filter.vcm_v if vprop is None else float(vprop)
        self.initial_phase = float(phase)
        self.time = 0.0
        self.ref_time = self.period / 2
        self.phi = None
        self.pfd = 0
        self.arrivals = collections.deque()
        self.cycles = 0
        self.ssc_step = 0
        self.last_count = None
        self.next_count = None

    # controls

    def shift_reference(self, seconds):
        """Move every later reference edge by seconds (positive: later)."""
        if abs(seconds) >= self.period / 2:
            raise PlantError("a reference step must stay under half a period")
        self.ref_time += seconds

    def _set(self, band, icode, pcode, hold, pfd_en, cal_up_i, cal_dn_i, cal_up_p, cal_dn_p):
        self.band_number = _code(band, "band")
        try:
            self.band = self.ring.band(self.band_number)
        except BlocksError as error:
            raise PlantError(str(error)) from None
        self.varactor = self.ring.varactor_of(self.band_number)
        self.icode = _code(icode, "icode")
        self.pcode = _code(pcode, "pcode")
        self.hold = _code(hold, "hold", 3)
        self.pfd_en = _flag(pfd_en, "pfd_en")
        self.cal = tuple(_flag(value, name) for value, name in
                         ((cal_up_i, "cal_up_i"), (cal_dn_i, "cal_dn_i"), (cal_up_p, "cal_up_p"),
                          (cal_dn_p, "cal_dn_p")))

    # node physics

    def rate(self, vint, vprop):
        """fb cycles a second as the counter sees them."""
        frequency = self.band.frequency(vint, vprop)
        if frequency > self.fmax:
            frequency /= 2
        return max(frequency, 0.0) / self.n

    def _drive(self, name):
        if self.pfd:
            return self.pfd
        extra = self.extra[name]
        return extra[0] if extra else 0

    def _currents(self):
        up_i, dn_i, up_p, dn_p = self.cal
        drive_int, drive_prop = self._drive("int"), self._drive("prop")
        current_int = 0.0
        if drive_int == 1 or up_i:
            current_int += self.pump_int.current("source", self.icode, self.vint)
        if drive_int == -1 or dn_i:
            current_int -= self.pump_int.current("sink", self.icode, self.vint)
        if not (self.pfd_en or up_i or dn_i):
            current_int += self.pump_int.idle(self.vint)
        current_prop = 0.0
        if drive_prop == 1 or up_p:
            current_prop += self.pump_prop.current("source", self.pcode, self.vprop)
        if drive_prop == -1 or dn_p:
            current_prop -= self.pump_prop.current("sink", self.pcode, self.vprop)
        return current_int, current_prop

    def _pfd_to(self, state):
        """New PFD state; a pulse that resets leaves each pump its share of the PFD's gain."""
        if state == self.pfd:
            return
        if self.pfd == 0:
            self.pulse_start = self.time
        elif state == 0:
            width = self.pfd * (self.time - self.pulse_start)
            clipped = min(max(width, -GAIN_SPAN), GAIN_SPAN)
            for name, gain in self.gains.items():
                extra = (gain - 1) * clipped
                self.extra[name] = (1 if extra > 0 else -1, self.time + abs(extra)) if extra else None
        self.pfd = state

    def _piece(self):
        """Closed forms of both nodes from the present state and currents."""
        current_int, current_prop = self._currents()
        vint0, vprop0 = self.vint, self.vprop
        slope = 0.0
        settling = None
        if self.hold:
            tap = self.filter.tap(self.hold)
            if self.filter.hold_tau_s is not None and abs(vint0 - tap) > HOLD_SETTLED_V:
                settling = self.filter.hold_tau_s
            else:
                vint0 = self.vint = tap
        else:
            slope = current_int / (self.filter.ci_f + self.varactor.cint(vint0))
        tau = self.resistance * (self.filter.cp_f + self.varactor.cprop(vprop0))
        target = self.filter.vcm_v + current_prop * self.resistance
        low_i, high_i = self.pump_int.low, self.pump_int.high
        low_p, high_p = self.pump_prop.low, self.pump_prop.high

        def nodes(span):
            if settling is not None:
                vint = tap + (vint0 - tap) * math.exp(-span / settling)
            else:
                vint = min(max(vint0 + slope * span, low_i), high_i)
            vprop = target + (vprop0 - target) * math.exp(-span / tau)
            return vint, min(max(vprop, low_p), high_p)

        pinned_int = ((slope == 0.0 and settling is None) or (slope > 0 and vint0 >= high_i)
                      or (slope < 0 and vint0 <= low_i))
        pinned_prop = (abs(vprop0 - target) < 1e-12 or (vprop0 >= high_p and target >= high_p)
                       or (vprop0 <= low_p and target <= low_p))
        return nodes, tau, pinned_int and pinned_prop

    def _phase_over(self, nodes, span, start_rate):
        middle = self.rate(*nodes(span / 2))
        end = self.rate(*nodes(span))
        return span / 6 * (start_rate + 4 * middle + end), end

    def _crossing(self, nodes, span, phi0, rate0, whole):
        """Time into the piece at which the fb phase reaches the whole number."""
        phi1, rate1 = self._phase_over(nodes, span, rate0)
        guess = span * (whole - phi0) / (phi1 - phi0)
        for _ in range(3):
            phase, rate = self._phase_over(nodes, guess, rate0)
            guess = min(max(guess - (phase + phi0 - whole) / max(rate, 1e-30), 0.0), span)
        return guess

    def _advance(self, target):
        """Integrate towards target; stop early at an fb arrival that the run itself creates."""
        while self.time < target:
            # an arrival queued by an earlier piece of this call ends the integration there, so that
            # the PFD changes state at the arrival and not at the next event
            queued = self.arrivals[0] if self.arrivals else math.inf
            if queued <= self.time:
                return False
            nodes, tau, still = self._piece()
            rate0 = self.rate(self.vint, self.vprop)
            span = min(target, queued) - self.time
            if not still:
                span = min(span, self.period / 4, tau / 2)
            if still:
                phi1 = self.phi + rate0 * span
            else:
                phi1, _ = self._phase_over(nodes, span, rate0)
                phi1 += self.phi
            stop = span
            found = []
            count = self.next_count
            while count <= phi1:
                if still:
                    at = min((count - self.phi) / rate0, span)
                else:
                    at = self._crossing(nodes, span, self.phi, rate0, count)
                found.append((at, count))
                if at + self.delay < stop:
                    stop = at + self.delay
                count += self._counted()
            for at, count in found:
                if at <= stop:
                    self.arrivals.append(self.time + at + self.delay)
                    self.last_count = count
                    self.next_count = count + self._counted()
            if stop < span:
                phi1 = self.phi + (rate0 * stop if still else self._phase_over(nodes, stop, rate0)[0])
            self.vint, self.vprop = nodes(stop)
            self.phi = phi1
            self.time += stop
            if stop < span or self.time >= queued:
                return False
        return True

    def _counted(self):
        """fb phase that one fb period takes, in units of N ring cycles."""
        if not self.ssc_step:
            return 1
        return (self.n + self.ssc_step / STEPS_PER_PERIOD) / self.n

    def _initial_phi(self):
        rate = self.rate(self.vint, self.vprop)
        if rate <= 0:
            raise PlantError("the ring does not run in this band")
        crossing = self.ref_time + self.initial_phase - self.delay
        return -(crossing - self.time) * rate

    # one reference period

    def step(self, band, icode, pcode, hold=0, pfd_en=0, cal_up_i=0, cal_dn_i=0, cal_up_p=0, cal_dn_p=0,
             ssc_step=0):
        self._set(band, icode, pcode, hold, pfd_en, cal_up_i, cal_dn_i, cal_up_p, cal_dn_p)
        if isinstance(ssc_step, bool) or ssc_step not in STEP_CODES:
            raise PlantError(f"ssc_step must be one of {STEP_CODES}, not {ssc_step!r}")
        self.ssc_step = int(ssc_step)
        if self.hold and self.filter.hold_tau_s is None:
            self.vint = self.filter.tap(self.hold)
        if not self.pfd_en:
            self.pfd = 0
            self.extra = {"int": None, "prop": None}
        if self.phi is None:
            self.phi = self._initial_phi()
            self.last_count = math.floor(self.phi)
        self.next_count = self.last_count + self._counted()
        if self.next_count <= self.phi:
            raise PlantError("the step code shortens the fb period in progress to end before the call")

        start, phi_start = self.time, self.phi
        end = self.ref_time + self.period / 2
        probe = self.ref_time - self.delay
        if probe < start:
            raise PlantError("the divider delay reaches past the window's start")
        ref_done = probe_done = False
        arrived = []
        estimate = flags = None
        while True:
            arrival = self.arrivals[0] if self.arrivals else math.inf
            events = [end, arrival]
            if not ref_done:
                events.append(self.ref_time)
            if not probe_done:
                events.append(probe)
            events += [extra[1] for extra in self.extra.values() if extra]
            target = min(events)
            if not self._advance(target):
                continue
            ended = [name for name, extra in self.extra.items() if extra and extra[1] <= self.time]
            if ended:
                for name in ended:
                    self.extra[name] = None
                continue
            if arrival <= self.time and arrival < end:
                arrived.append(self.arrivals.popleft())
                if self.pfd_en:
                    self._pfd_to(0 if self.pfd == 1 else -1)
                continue
            if not probe_done and probe <= self.time:
                probe_done = True
                rate = self.rate(self.vint, self.vprop)
                nearest = min((self.last_count, self.next_count), key=lambda count: abs(count - self.phi))
                estimate = (nearest - self.phi) / rate if rate > 0 else math.nan
            if not ref_done and self.ref_time <= self.time:
                ref_done = True
                if self.pfd_en:
                    self._pfd_to(0 if self.pfd == -1 else 1)
                flags = (int(self.vint < self.filter.vlo_v), int(self.vint > self.filter.vhi_v))
                continue
            if self.time >= end:
                break

        ref_time = self.ref_time
        self.ref_time += self.period
        self.cycles += 1
        advance = self.phi - phi_start
        if arrived:
            phase_error = min(arrived, key=lambda at: abs(at - ref_time)) - ref_time
        else:
            phase_error = estimate
        return Sample(
            fb_edges=len(arrived),
            fb_period_s=(end - start) / advance if advance > 0 else math.inf,
            phase_error_s=phase_error,
            vint=self.vint,
            vprop=self.vprop,
            vint_low=flags[0],
            vint_high=flags[1],
            time_s=ref_time,
            frequency_hz=self.band.frequency(self.vint, self.vprop),
        )
