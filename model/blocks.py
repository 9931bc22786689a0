"""Block tables of the loop at one corner, as the model and the plant read them.

The tables are kept as JSON. Every value is in SI units (V, A, F, Ohm, Hz, s).

    {
      "format": 1,
      "generated_by": "the command or source that made the file",
      "corner": {"name": "tt_25c", "vdd_v": 0.7, "temp_c": 25.0,
                 "rfactor": 1.0, "cfactor": 1.0, "wire_scale": 1.0},
      "reference_hz": 4e8,
      "ring": {
        "vcm_v": 0.35,
        "bands": [
          {"band": 0, "vint_v": [...], "frequency_hz": [...]},
          {"band": 14, "fit": {"f0_hz": ..., "kvi_hz_per_v": ..., "kvi2_hz_per_v2": ...,
                               "kvp_hz_per_v": ..., "span_v": 0.12}},
          ...
        ],
        "prop": [{"band": 14, "vprop_v": [...], "frequency_hz": [...]}, ...],
        "varactor": [{"band": 14, "vint_v": [...], "cint_f": [...],
                      "vprop_v": [...], "cprop_f": [...]}, ...]
      },
      "pumps": {
        "int": {"codes": [...], "code_voltage_v": 0.35, "source_a": [...], "sink_a": [...],
                "voltage_v": [...], "source_shape_a": [...], "sink_shape_a": [...],
                "compliance_v": [0.18, 0.52], "idle_voltage_v": [...], "idle_a": [...]},
        "prop": {...}
      },
      "filter": {"r_ohm": ..., "cp_f": ..., "ci_f": ..., "vcm_rout_ohm": ..., "vcm_v": ...,
                 "vlo_v": ..., "vcm_tap_v": ..., "vhi_v": ..., "hold_tau_s": ...},
      "divider": {"delay_s": ..., "fmax_hz": ...},
      "pfd": {"gains": [{"n": 16, "icode": 7, "pcode": 16, "int": 1.15, "prop": 1.14,
                         "int_local": 1.21, "prop_local": 1.30, "offset_s": 1.2e-12}, ...]}
    }

A band is either a table of frequency against vint with vprop at ring.vcm_v, or a fit about
ring.vcm_v (f0 + kvi dv + kvi2 dv^2 + kvp (vprop - vcm), quadratic within +-span_v and
linear beyond). A table band takes its vprop term from the prop table of the nearest band
that has one, scaled by the square of the two bands' frequencies at vcm, since a varactor's
share of the ring's load moves the frequency in proportion to f^2. Prop tables are
measured with vint at ring.vcm_v. Varactor capacitance (the ring's whole load on vint and
on vprop, added to Ci and Cp) comes from the nearest band that has an entry.

Pump currents are magnitudes: code tables at code_voltage_v, and the voltage shape at one
code, which scales the code table by shape(v) / shape(code_voltage_v). The pumps cannot
drive their node beyond compliance_v. The filter's R, Cp and Ci are the netlist's values
with the corner's factors; vcm_rout_ohm is the vcm buffer's output resistance in series
with R. The divider's delay runs from a ring edge to the fb edge, and fmax_hz is the
highest ring frequency at which the dividers were shown to count.

Two entries are optional, and only hand-written tables leave them out. A pump's idle_a is
its current into the output node with every steering and cal line low, against
idle_voltage_v, and without it an idle pump carries nothing. filter.hold_tau_s is the time
constant with which vint settles onto a tap through the hold switch, and without it vint
takes the tap at once.

The PFD's gain of each pump is the slope of its net charge against phase error, as a width
over the pump's current, measured at the trimmed codes of each N. int and prop are the
least-squares slopes over +-10 ps, which a large step sees, and int_local and prop_local the
slopes within 3 ps of the lock's static offset offset_s, which set the small-signal loop.
The local entries are optional together, and without them the least-squares slopes stand in.
The section is optional, and tables without it take an ideal PFD (1) for both pumps.
"""

import ast
import bisect
import json
import math
import pathlib
import re

FORMAT = 1
PUMPS = ("int", "prop")
HALVES = ("source", "sink")


class BlocksError(ValueError):
    pass


def _number(value, where, positive=False, allow_zero=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BlocksError(f"{where} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise BlocksError(f"{where} is not finite")
    if positive and (value < 0 or (value == 0 and not allow_zero)):
        raise BlocksError(f"{where} must be positive, not {value}")
    return value


def _numbers(values, where, length=None, minimum=2, positive=False):
    if not isinstance(values, list):
        raise BlocksError(f"{where} is not a list")
    if len(values) < minimum:
        raise BlocksError(f"{where} holds {len(values)} values, fewer than {minimum}")
    if length is not None and len(values) != length:
        raise BlocksError(f"{where} holds {len(values)} values, not {length}")
    return [_number(value, f"{where}[{index}]", positive) for index, value in enumerate(values)]


def _rising(values, where):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise BlocksError(f"{where} does not rise at every point")


def _section(data, key, where):
    if not isinstance(data, dict):
        raise BlocksError(f"{where} is not an object")
    if key not in data:
        raise BlocksError(f"{where} has no '{key}'")
    return data[key]


class Curve:
    """Monotone cubic through rising points, extended by straight lines beyond the ends."""

    def __init__(self, x, y, where):
        _rising(x, f"{where} abscissa")
        _rising(y, where)
        self.x, self.y = list(x), list(y)
        secants = [(y1 - y0) / (x1 - x0) for x0, x1, y0, y1 in zip(x, x[1:], y, y[1:])]
        if len(x) == 2:
            slopes = [secants[0]] * 2
        else:
            slopes = [self._end(x[0], x[1], x[2], secants[0], secants[1])]
            for k in range(1, len(x) - 1):
                h0, h1 = x[k] - x[k - 1], x[k + 1] - x[k]
                w0, w1 = 2 * h1 + h0, h1 + 2 * h0
                slopes.append((w0 + w1) / (w0 / secants[k - 1] + w1 / secants[k]))
            slopes.append(self._end(x[-1], x[-2], x[-3], secants[-1], secants[-2]))
        self.slopes = slopes

    @staticmethod
    def _end(x0, x1, x2, near, far):
        h0, h1 = abs(x1 - x0), abs(x2 - x1)
        slope = ((2 * h0 + h1) * near - h0 * far) / (h0 + h1)
        if slope <= 0:
            return near / 3
        if slope > 3 * near:
            return 3 * near
        return slope

    def _piece(self, value):
        k = bisect.bisect_right(self.x, value) - 1
        return min(max(k, 0), len(self.x) - 2)

    def __call__(self, value):
        x, y = self.x, self.y
        if value <= x[0]:
            return y[0] + self.slopes[0] * (value - x[0])
        if value >= x[-1]:
            return y[-1] + self.slopes[-1] * (value - x[-1])
        k = self._piece(value)
        h = x[k + 1] - x[k]
        s = (value - x[k]) / h
        h00 = (1 + 2 * s) * (1 - s) ** 2
        h10 = s * (1 - s) ** 2
        h01 = s * s * (3 - 2 * s)
        h11 = s * s * (s - 1)
        return h00 * y[k] + h10 * h * self.slopes[k] + h01 * y[k + 1] + h11 * h * self.slopes[k + 1]

    def slope(self, value):
        x, y = self.x, self.y
        if value <= x[0]:
            return self.slopes[0]
        if value >= x[-1]:
            return self.slopes[-1]
        k = self._piece(value)
        h = x[k + 1] - x[k]
        s = (value - x[k]) / h
        d00 = 6 * s * s - 6 * s
        d10 = 3 * s * s - 4 * s + 1
        d01 = -d00
        d11 = 3 * s * s - 2 * s
        return (d00 * y[k] + d01 * y[k + 1]) / h + d10 * self.slopes[k] + d11 * self.slopes[k + 1]


class Linear:
    """Piecewise-linear table held flat beyond its ends."""

    def __init__(self, x, y, where):
        _rising(x, f"{where} abscissa")
        self.x, self.y = list(x), list(y)

    def __call__(self, value):
        x, y = self.x, self.y
        if value <= x[0]:
            return y[0]
        if value >= x[-1]:
            return y[-1]
        k = bisect.bisect_right(x, value) - 1
        return y[k] + (y[k + 1] - y[k]) * (value - x[k]) / (x[k + 1] - x[k])


class TableBand:
    def __init__(self, number, entry, where):
        vint = _numbers(_section(entry, "vint_v", where), f"{where}.vint_v")
        frequency = _numbers(_section(entry, "frequency_hz", where), f"{where}.frequency_hz", len(vint),
                             positive=True)
        self.number = number
        self.vint = Curve(vint, frequency, f"{where}.frequency_hz against vint")
        self.prop = None
        self.prop_scale = 1.0

    def frequency(self, vint, vprop):
        return self.vint(vint) + self.prop_scale * self.prop(vprop)

    def kvi(self, vint):
        return self.vint.slope(vint)

    def kvp(self, vprop):
        return self.prop_scale * self.prop.slope(vprop)


class FitBand:
    def __init__(self, number, fit, vcm, where):
        self.number = number
        self.vcm = vcm
        self.f0 = _number(_section(fit, "f0_hz", where), f"{where}.f0_hz", positive=True)
        self.k1 = _number(_section(fit, "kvi_hz_per_v", where), f"{where}.kvi_hz_per_v")
        self.k2 = _number(_section(fit, "kvi2_hz_per_v2", where), f"{where}.kvi2_hz_per_v2")
        self.kp = _number(_section(fit, "kvp_hz_per_v", where), f"{where}.kvp_hz_per_v")
        self.span = _number(fit.get("span_v", 0.12), f"{where}.span_v", positive=True, allow_zero=False)
        if self.kp <= 0:
            raise BlocksError(f"{where}: kvp_hz_per_v must be positive")
        for side in (-1, 1):
            if self.k1 + 2 * self.k2 * side * self.span <= 0:
                raise BlocksError(f"{where}: the fit does not rise with vint over +-span_v")

    def _quadratic(self, offset):
        return self.f0 + self.k1 * offset + self.k2 * offset * offset

    def frequency(self, vint, vprop):
        offset = vint - self.vcm
        edge = max(-self.span, min(self.span, offset))
        value = self._quadratic(edge) + (self.k1 + 2 * self.k2 * edge) * (offset - edge)
        return value + self.kp * (vprop - self.vcm)

    def kvi(self, vint):
        offset = max(-self.span, min(self.span, vint - self.vcm))
        return self.k1 + 2 * self.k2 * offset

    def kvp(self, vprop):
        return self.kp


class PropCurve:
    """Frequency change against vprop, zero at the ring's vcm."""

    def __init__(self, vprop, frequency, vcm, where):
        self.curve = Curve(vprop, frequency, where)
        self.base = self.curve(vcm)

    def __call__(self, vprop):
        return self.curve(vprop) - self.base

    def slope(self, vprop):
        return self.curve.slope(vprop)


class Varactor:
    def __init__(self, entry, where):
        vint = _numbers(_section(entry, "vint_v", where), f"{where}.vint_v", minimum=1)
        cint = _numbers(_section(entry, "cint_f", where), f"{where}.cint_f", len(vint), minimum=1, positive=True)
        vprop = _numbers(_section(entry, "vprop_v", where), f"{where}.vprop_v", minimum=1)
        cprop = _numbers(_section(entry, "cprop_f", where), f"{where}.cprop_f", len(vprop), minimum=1,
                         positive=True)
        self.cint = Linear(vint, cint, f"{where}.cint_f") if len(vint) > 1 else (lambda value, c=cint[0]: c)
        self.cprop = Linear(vprop, cprop, f"{where}.cprop_f") if len(vprop) > 1 else (lambda value, c=cprop[0]: c)


class Ring:
    def __init__(self, data):
        where = "ring"
        self.vcm = _number(_section(data, "vcm_v", where), "ring.vcm_v", positive=True)
        entries = _section(data, "bands", where)
        if not isinstance(entries, list) or not entries:
            raise BlocksError("ring.bands holds no band")
        self.bands = {}
        for index, entry in enumerate(entries):
            place = f"ring.bands[{index}]"
            number = _section(entry, "band", place)
            if isinstance(number, bool) or not isinstance(number, int) or not 0 <= number <= 31:
                raise BlocksError(f"{place}.band must be a code from 0 to 31, not {number!r}")
            if number in self.bands:
                raise BlocksError(f"ring.bands names band {number} twice")
            if "fit" in entry:
                self.bands[number] = FitBand(number, entry["fit"], self.vcm, f"{place}.fit")
            else:
                self.bands[number] = TableBand(number, entry, place)
        codes = sorted(self.bands)
        centre = [self.centre(code) for code in codes]
        for (a, fa), (b, fb) in zip(zip(codes, centre), zip(codes[1:], centre[1:])):
            if fb >= fa:
                raise BlocksError(f"band {b} is not slower than band {a} at vcm")

        self.prop = {}
        for index, entry in enumerate(data.get("prop", [])):
            place = f"ring.prop[{index}]"
            number = _section(entry, "band", place)
            if number not in self.bands:
                raise BlocksError(f"{place} names band {number!r}, which has no table")
            vprop = _numbers(_section(entry, "vprop_v", place), f"{place}.vprop_v")
            frequency = _numbers(_section(entry, "frequency_hz", place), f"{place}.frequency_hz", len(vprop),
                                 positive=True)
            self.prop[number] = PropCurve(vprop, frequency, self.vcm, f"{place}.frequency_hz against vprop")
        tables = [band for band in self.bands.values() if isinstance(band, TableBand)]
        if tables and not self.prop:
            raise BlocksError("ring.prop holds no band, so the table bands have no vprop gain")
        for band in tables:
            source = self._nearest(self.prop, band.number)
            band.prop = self.prop[source]
            band.prop_scale = (self.centre(band.number) / self.centre(source)) ** 2

        self.varactor = {}
        for index, entry in enumerate(data.get("varactor", [])):
            place = f"ring.varactor[{index}]"
            number = _section(entry, "band", place)
            if number not in self.bands:
                raise BlocksError(f"{place} names band {number!r}, which has no table")
            self.varactor[number] = Varactor(entry, place)
        if not self.varactor:
            raise BlocksError("ring.varactor holds no band")

    @staticmethod
    def _nearest(table, number):
        return min(table, key=lambda code: (abs(code - number), code))

    def band(self, number):
        try:
            return self.bands[number]
        except KeyError:
            raise BlocksError(f"band {number} has no table") from None

    def centre(self, number):
        band = self.bands[number]
        if isinstance(band, FitBand):
            return band.f0
        return band.vint(self.vcm)

    def frequency(self, number, vint, vprop):
        return self.band(number).frequency(vint, vprop)

    def varactor_of(self, number):
        return self.varactor[self._nearest(self.varactor, number)]


class Pump:
    def __init__(self, name, data):
        where = f"pumps.{name}"
        codes = _section(data, "codes", where)
        if not isinstance(codes, list) or len(codes) < 2:
            raise BlocksError(f"{where}.codes must list at least two codes")
        for code in codes:
            if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
                raise BlocksError(f"{where}.codes holds {code!r}, not a code from 0 to 31")
        _rising(codes, f"{where}.codes")
        if codes[0] > 1 or codes[-1] < 31:
            raise BlocksError(f"{where}.codes must span 1 to 31")
        self.code_voltage = _number(_section(data, "code_voltage_v", where), f"{where}.code_voltage_v",
                                    positive=True)
        voltage = _numbers(_section(data, "voltage_v", where), f"{where}.voltage_v")
        _rising(voltage, f"{where}.voltage_v")
        self.tables = {}
        for half in HALVES:
            current = _numbers(_section(data, f"{half}_a", where), f"{where}.{half}_a", len(codes), positive=True)
            shape = _numbers(_section(data, f"{half}_shape_a", where), f"{where}.{half}_shape_a", len(voltage),
                             positive=True)
            if codes[0] != 0:
                code_axis, current = [0] + list(codes), [0.0] + current
            else:
                code_axis = list(codes)
            by_code = Linear(code_axis, current, f"{where}.{half}_a")
            by_voltage = Linear(voltage, shape, f"{where}.{half}_shape_a")
            reference = by_voltage(self.code_voltage)
            if reference <= 0:
                raise BlocksError(f"{where}.{half}_shape_a is zero at code_voltage_v")
            self.tables[half] = (by_code, by_voltage, reference)
        limits = _numbers(_section(data, "compliance_v", where), f"{where}.compliance_v", 2)
        if not limits[0] < self.code_voltage < limits[1]:
            raise BlocksError(f"{where}.compliance_v does not hold code_voltage_v")
        self.low, self.high = limits
        self.idle_table = None
        if "idle_voltage_v" in data or "idle_a" in data:
            idle_voltage = _numbers(_section(data, "idle_voltage_v", where), f"{where}.idle_voltage_v")
            idle = _numbers(_section(data, "idle_a", where), f"{where}.idle_a", len(idle_voltage))
            self.idle_table = Linear(idle_voltage, idle, f"{where}.idle_a")

    def idle(self, voltage):
        """Current into the output node with every line low; held at its ends beyond the table."""
        return 0.0 if self.idle_table is None else self.idle_table(voltage)

    def current(self, half, code, voltage):
        by_code, by_voltage, reference = self.tables[half]
        return by_code(code) * by_voltage(voltage) / reference


class Filter:
    KEYS = ("r_ohm", "cp_f", "ci_f", "vcm_rout_ohm", "vcm_v", "vlo_v", "vcm_tap_v", "vhi_v")

    def __init__(self, data):
        for key in self.KEYS:
            setattr(self, key, _number(_section(data, key, "filter"), f"filter.{key}", positive=True))
        if not self.vlo_v < self.vcm_tap_v < self.vhi_v:
            raise BlocksError("filter taps are not in the order vlo, vcm, vhi")
        if min(self.r_ohm, self.cp_f, self.ci_f) <= 0:
            raise BlocksError("filter R, Cp and Ci must be above zero")
        self.hold_tau_s = None
        if "hold_tau_s" in data:
            self.hold_tau_s = _number(data["hold_tau_s"], "filter.hold_tau_s", positive=True, allow_zero=False)

    def tap(self, hold):
        return {1: self.vlo_v, 2: self.vcm_tap_v, 3: self.vhi_v}[hold]


class Divider:
    def __init__(self, data, period):
        self.delay = _number(_section(data, "delay_s", "divider"), "divider.delay_s", positive=True)
        self.fmax = _number(_section(data, "fmax_hz", "divider"), "divider.fmax_hz", positive=True,
                            allow_zero=False)
        if self.delay >= period / 2:
            raise BlocksError("divider.delay_s must be under half a reference period")


class Pfd:
    def __init__(self, data):
        entries = _section(data, "gains", "pfd")
        if not isinstance(entries, list) or not entries:
            raise BlocksError("pfd.gains holds no entry")
        self.gains = {}
        self.locals = {}
        self.offsets = {}
        for index, entry in enumerate(entries):
            where = f"pfd.gains[{index}]"
            n = _section(entry, "n", where)
            if isinstance(n, bool) or not isinstance(n, int) or n <= 0:
                raise BlocksError(f"{where}.n must be a division ratio, not {n!r}")
            if n in self.gains:
                raise BlocksError(f"pfd.gains names N {n} twice")
            for key in ("icode", "pcode"):
                code = _section(entry, key, where)
                if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
                    raise BlocksError(f"{where}.{key} must be a code from 0 to 31, not {code!r}")
            self.gains[n] = tuple(_number(_section(entry, name, where), f"{where}.{name}", positive=True,
                                          allow_zero=False) for name in PUMPS)
            local = [f"{name}_local" for name in PUMPS]
            present = [key in entry for key in local]
            if any(present) and not all(present):
                raise BlocksError(f"{where} holds one local slope without the other")
            self.locals[n] = tuple(_number(entry[key], f"{where}.{key}", positive=True, allow_zero=False)
                                   for key in local) if all(present) else self.gains[n]
            self.offsets[n] = _number(entry["offset_s"], f"{where}.offset_s") if "offset_s" in entry else None

    def gain(self, n):
        try:
            return self.gains[n]
        except KeyError:
            raise BlocksError(f"pfd.gains has no entry for N {n}") from None

    def local(self, n):
        try:
            return self.locals[n]
        except KeyError:
            raise BlocksError(f"pfd.gains has no entry for N {n}") from None


class Blocks:
    """Validated block tables; the plant and the loop model read them."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise BlocksError("the tables are not a JSON object")
        if data.get("format") != FORMAT:
            raise BlocksError(f"format must be {FORMAT}, not {data.get('format')!r}")
        self.data = data
        self.generated_by = str(_section(data, "generated_by", "tables"))
        corner = _section(data, "corner", "tables")
        self.corner = dict(corner)
        self.vdd = _number(_section(corner, "vdd_v", "corner"), "corner.vdd_v", positive=True, allow_zero=False)
        self.reference_hz = _number(_section(data, "reference_hz", "tables"), "reference_hz", positive=True,
                                    allow_zero=False)
        self.period = 1 / self.reference_hz
        self.ring = Ring(_section(data, "ring", "tables"))
        pumps = _section(data, "pumps", "tables")
        self.pumps = {name: Pump(name, _section(pumps, name, "pumps")) for name in PUMPS}
        self.filter = Filter(_section(data, "filter", "tables"))
        self.divider = Divider(_section(data, "divider", "tables"), self.period)
        self.pfd = Pfd(data["pfd"]) if "pfd" in data else None

    def pfd_gain(self, n):
        """The PFD's least-squares gain of the integral and the proportional pump at N, 1 and 1 without a
        pfd section."""
        if self.pfd is None:
            return 1.0, 1.0
        return self.pfd.gain(n)

    def pfd_offset(self, n):
        """The lock's static offset in s at N that the PFD's gain runs found, None where the tables hold none."""
        if self.pfd is None:
            return None
        self.pfd.gain(n)
        return self.pfd.offsets[n]

    def pfd_local(self, n):
        """The PFD's local gain of the integral and the proportional pump at N about the static offset."""
        if self.pfd is None:
            return 1.0, 1.0
        return self.pfd.local(n)

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise BlocksError(f"{path}: {error.strerror}") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise BlocksError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None
        try:
            return cls(data)
        except BlocksError as error:
            raise BlocksError(f"{path}: {error}") from None

    def save(self, path):
        pathlib.Path(path).write_text(json.dumps(self.data, indent=1) + "\n")

    def replaced(self, **sections):
        """A copy with whole sections replaced, validated again."""
        data = json.loads(json.dumps(self.data))
        data.update(sections)
        return Blocks(data)


# netlist values

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                    re.IGNORECASE)


def spice_value(text, parameters):
    """Value of a SPICE number or brace expression, with the given parameters."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    elif expression.startswith("'") and expression.endswith("'"):
        expression = expression[1:-1]

    def scaled(match):
        value = float(match.group(1))
        suffix = (match.group(2) or "").lower()
        return repr(value * SUFFIXES.get(suffix, 1.0))

    python = NUMBER.sub(scaled, expression)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        raise BlocksError(f"cannot read the value '{text}'") from None

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in parameters:
                raise BlocksError(f"the value '{text}' uses {node.id}, which is not a corner parameter")
            return float(parameters[node.id.lower()])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = evaluate(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = evaluate(node.left), evaluate(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            return left / right
        raise BlocksError(f"cannot read the value '{text}'")

    return evaluate(tree)


def subcircuit_values(netlist, subcircuit, names, parameters):
    """Values of the named elements of one subcircuit in netlist text."""
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside = False
    found = {}
    for line in lines:
        fields = line.split("$")[0].split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == subcircuit.lower()
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and fields[0] in names:
            if fields[0] in found:
                raise BlocksError(f"subcircuit {subcircuit} defines {fields[0]} twice")
            if len(fields) < 4:
                raise BlocksError(f"{fields[0]} in subcircuit {subcircuit} has no value")
            found[fields[0]] = spice_value(" ".join(fields[3:]), parameters)
    missing = [name for name in names if name not in found]
    if missing:
        raise BlocksError(f"subcircuit {subcircuit} has no {', '.join(missing)}")
    return found


def filter_from_netlist(netlist, rfactor, cfactor, wire_scale=1.0):
    """R, Cp and Ci of the lpf subcircuit at the corner's factors."""
    parameters = {"rfactor": rfactor, "cfactor": cfactor, "wire_scale": wire_scale}
    values = subcircuit_values(netlist, "lpf", ("Rprop", "Cp", "Ci"), parameters)
    return {"r_ohm": values["Rprop"], "cp_f": values["Cp"], "ci_f": values["Ci"]}
