import bisect
import json
import math
from collections import deque
from dataclasses import dataclass, field, fields

import numpy as np

from laitra import measure, model

DIVIDE = 32
RESTART_CYCLES = 28  # oscillator cycles from restart falling to the first feedback edge, before the delays
TARGET_HZ = 4.0e9
CODES = 32
TRIMS = 16
DAC_CODES = 128
DAC_RESET = 64  # the logic's DAC register after reset
CACHE_SIZE = 4096
SHIFT_TOLERANCE_HZ = 1e3  # shift allowed at the reset code, to which the table is relative


# PARAMETERS

def _number(data, key, low=-math.inf, strict=False):
    if key not in data:
        raise ValueError(f"corner parameters lack {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{key} must be a finite number, not {value!r}")
    if value < low or (strict and value == low):
        raise ValueError(f"{key} must be {'above' if strict else 'at least'} {low:g}, not {value:g}")
    return float(value)


def _code(text):
    code = int(text)
    if not 0 <= code < CODES:
        raise ValueError(f"band code {text} lies outside 0 to {CODES - 1}")
    return code


def _currents(data, key):
    if key not in data:
        raise ValueError(f"corner parameters lack {key}")
    values = np.asarray(data[key], float)
    if values.shape != (TRIMS,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{key} needs {TRIMS} finite positive currents, one a trim code")
    return tuple(values.tolist())


def _charges(data, key):
    # Corners characterised before the charge was measured carry no key and are taken as free of it.
    if key not in data:
        return (0.0,) * TRIMS
    try:
        values = np.asarray(data[key], float)
    except (TypeError, ValueError):
        values = np.array([])
    if values.shape != (TRIMS,) or not np.all(np.isfinite(values)):
        raise ValueError(f"{key} needs {TRIMS} finite charges, one a trim code")
    return tuple(values.tolist())


def _charge_table(data, vdd):
    if "zero_error_charge_slope_f" in data:
        raise ValueError("zero_error_charge_table has replaced zero_error_charge_slope_f: characterise again")
    if "zero_error_charge_table" not in data:
        # Corners characterised before the table was measured carry neither key and are taken as free of it.
        if "zero_error_charge_v" in data:
            raise ValueError("zero_error_charge_v needs a zero_error_charge_table")
        return None, 0.0
    table = data["zero_error_charge_table"]
    if not isinstance(table, dict) or not {"vctrl_v", "charge_c"} <= table.keys():
        raise ValueError("zero_error_charge_table needs vctrl_v and charge_c")
    found = model.ChargeTable(table["vctrl_v"], table["charge_c"])
    if not (0 <= found.vctrl_v[0] and found.vctrl_v[-1] <= vdd):
        raise ValueError("zero_error_charge_table's vctrl points must lie between the rails")
    centre = _number(data, "zero_error_charge_v", 0.0)
    if not found.vctrl_v[0] <= centre <= found.vctrl_v[-1]:
        raise ValueError(f"zero_error_charge_v at {centre:g} V lies outside its table")
    return found, centre


def _finite_list(values, length, name):
    try:
        found = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a list of numbers") from None
    if len(found) != length or not all(math.isfinite(value) for value in found):
        raise ValueError(f"{name} needs {length} finite numbers")
    return found


def _window(data, vdd):
    try:
        low, high = (float(value) for value in data)
    except (TypeError, ValueError):
        raise ValueError("window_v must be two thresholds, low then high") from None
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high < vdd):
        raise ValueError(f"window_v needs 0 < low < high < vdd, not {low:g} and {high:g}")
    return low, high


def _pump(data, vdd):
    if not isinstance(data, dict) or not data:
        raise ValueError("pump must map temperature to a table")
    tables = {}
    for temperature, table in data.items():
        try:
            key = float(temperature)
        except (TypeError, ValueError):
            raise ValueError(f"pump has a temperature {temperature!r} that is no number") from None
        if not math.isfinite(key):
            raise ValueError("pump temperatures must be finite")
        tables[key] = PumpTable.from_dict(table, vdd, f"{temperature} C")
    return tables


def _temperature_share(temperatures, temperature):
    """(lower index, upper index, share of the upper) of TEMPERATURE in a sorted list, raising outside it."""
    if not temperatures[0] <= temperature <= temperatures[-1]:
        raise ValueError(f"{temperature:g} C lies outside the measured {temperatures[0]:g} to {temperatures[-1]:g} C")
    upper = min(bisect.bisect_left(temperatures, temperature), len(temperatures) - 1)
    lower = max(upper - 1, 0) if temperatures[upper] != temperature else upper
    share = 0.0 if upper == lower else (temperature - temperatures[lower]) / (temperatures[upper] - temperatures[lower])
    return lower, upper, share


@dataclass(frozen=True)
class Tracking:
    """The tracking DAC and varactors: the lock band's frequency change at vdd/2 against the DAC code,
    relative to reset_code, by temperature. The shift is linear between the measured codes and between
    the measured temperatures, and taken as the same for every band and every vctrl."""

    codes: tuple
    vtrack_v: tuple
    reset_code: int
    shift_hz: dict  # temperature -> shift at each code

    @classmethod
    def from_dict(cls, data, vdd):
        if not isinstance(data, dict):
            raise ValueError("track must be a mapping")
        for key in ("codes", "vtrack_v", "reset_code", "shift_hz"):
            if key not in data:
                raise ValueError(f"track lacks {key}")
        codes = data["codes"]
        if (not isinstance(codes, list) or len(codes) < 2
                or not all(isinstance(code, int) and not isinstance(code, bool) for code in codes)):
            raise ValueError("track codes must be a list of two or more whole numbers")
        rising = all(later > earlier for earlier, later in zip(codes, codes[1:]))
        if codes[0] != 0 or codes[-1] != DAC_CODES - 1 or not rising:
            raise ValueError(f"track codes must rise strictly from 0 to {DAC_CODES - 1}")
        vtrack = _finite_list(data["vtrack_v"], len(codes), "track vtrack_v")
        if min(vtrack) < 0 or max(vtrack) > vdd:
            raise ValueError("track vtrack_v lies outside the rails")
        reset = data["reset_code"]
        if isinstance(reset, bool) or not isinstance(reset, int) or reset not in codes:
            raise ValueError("track reset_code must be one of the measured codes")
        if not isinstance(data["shift_hz"], dict) or not data["shift_hz"]:
            raise ValueError("track shift_hz must map temperature to one shift a code")
        shifts = {}
        for temperature, values in data["shift_hz"].items():
            try:
                key = float(temperature)
            except (TypeError, ValueError):
                raise ValueError(f"track shift_hz has a temperature {temperature!r} that is no number") from None
            values = _finite_list(values, len(codes), f"track shift_hz at {temperature} C")
            # The tracking varactors lower the frequency as vtrack rises, and the DAC's output rises with the code.
            if any(later >= earlier for earlier, later in zip(values, values[1:])):
                raise ValueError(f"track shift_hz at {temperature} C must fall at every code step")
            if abs(values[codes.index(reset)]) > SHIFT_TOLERANCE_HZ:
                raise ValueError(f"track shift_hz at {temperature} C is not relative to the reset code")
            shifts[key] = tuple(values)
        return cls(tuple(codes), tuple(vtrack), reset, shifts)

    def shift(self, code, temperature):
        """Frequency change at a code and temperature, relative to the reset code."""
        if int(code) != code or not 0 <= code < DAC_CODES:
            raise ValueError(f"DAC code {code} lies outside 0 to {DAC_CODES - 1}")
        temperatures = sorted(self.shift_hz)
        lower, upper, share = _temperature_share(temperatures, temperature)
        at = [float(np.interp(code, self.codes, self.shift_hz[temperatures[index]])) for index in (lower, upper)]
        return (1 - share) * at[0] + share * at[1]


@dataclass(frozen=True)
class PumpTable:
    """The pump at one temperature, by trim: the loop's currents, the detector and pump's own charge at zero
    error, and the compliance, the vctrl range over which both currents stay within 10 % of mid-rail."""

    icp_up_a: tuple
    icp_dn_a: tuple
    zero_error_charge_c: tuple
    compliance_v: tuple  # (low, high) a trim

    @classmethod
    def from_dict(cls, data, vdd, where):
        if not isinstance(data, dict):
            raise ValueError(f"pump at {where} must be a mapping")
        for key in ("icp_up_a", "icp_dn_a", "zero_error_charge_c", "compliance_v"):
            if key not in data:
                raise ValueError(f"pump at {where} lacks {key}")
        ranges = data["compliance_v"]
        if not isinstance(ranges, list) or len(ranges) != TRIMS:
            raise ValueError(f"pump compliance_v at {where} needs one (low, high) a trim code")
        compliance = tuple(tuple(_finite_list(pair, 2, f"pump compliance_v at {where}")) for pair in ranges)
        if not all(0 <= low < high <= vdd for low, high in compliance):
            raise ValueError(f"pump compliance_v at {where} needs 0 <= low < high <= vdd at every trim")
        return cls(_currents(data, "icp_up_a"), _currents(data, "icp_dn_a"), _charges(data, "zero_error_charge_c"),
                   compliance)

    @staticmethod
    def blend(low, high, share):
        """The table a SHARE of the way from LOW to HIGH, every entry linear."""
        def mix(first, second):
            return tuple((1 - share) * a + share * b for a, b in zip(first, second))
        return PumpTable(mix(low.icp_up_a, high.icp_up_a), mix(low.icp_dn_a, high.icp_dn_a),
                         mix(low.zero_error_charge_c, high.zero_error_charge_c),
                         tuple(mix(a, b) for a, b in zip(low.compliance_v, high.compliance_v)))


@dataclass(frozen=True)
class LinearOscillator:
    """Oscillator with no measured curves: f = lock_hz - step_hz (code - lock_band) + kvco_hz_v (v - vdd/2),
    scaled by 1 + drift_ppm_c 1e-6 (T - temp_c)."""

    lock_hz: float
    step_hz: float
    kvco_hz_v: float
    drift_ppm_c: float = 0.0


@dataclass(frozen=True)
class PlantParameters:
    """One corner's block measurements, in SI units, as the characterisation bench writes them.

    The oscillator comes from measured curves (`curves`, `mid_rail_hz`) or, for cases without them,
    from `oscillator`, a LinearOscillator. A code without a curve takes the bank as linear in
    capacitance, so 1/f^2 at mid-rail is linear in the code between the codes known at the corner
    temperature, and it borrows the shape of the nearest measured code's curve, scaled to its own
    mid-rail frequency, at every temperature. Temperatures between the measured ones are
    interpolated linearly, and a temperature outside them raises.

    Codes measured at the corner temperature alone take the share by which the frequency moves with
    temperature from the nearest code measured at every temperature.

    With `track` (a Tracking) every band's curve moves by the tracking shift at the DAC code and the
    temperature. `window_v` holds the thresholds of the vctrl window comparators. Without them the DAC
    code changes nothing and the comparators never set.

    `pump` maps temperatures to PumpTables, interpolated linearly between them, and then takes the place
    of the corner's currents and charges, which it must repeat at the corner temperature. Without it the
    pump is the same at every temperature and its compliance is unknown.
    """

    corner: str
    vdd: float
    temp_c: float
    lock_band: int
    curves: dict  # temperature -> code -> model.Curve
    mid_rail_hz: dict  # code -> frequency at vdd/2 and temp_c, measured codes included
    oscillator: LinearOscillator | None
    icp_up_a: tuple  # by trim, sunk from vctrl
    icp_dn_a: tuple  # by trim, into vctrl
    r1_ohm: float
    c1_f: float
    c2_f: float
    overlap_s: float
    late_window_s: float
    hold_delay_s: float
    divider_delay_s: float
    restart_latency_s: float  # restart falling to the first feedback edge at TARGET_HZ
    preset_v: float
    preset_ohm: float
    startup_s: float
    source: str = ""
    zero_error_charge_c: tuple = (0.0,) * TRIMS  # by trim, into vctrl at each comparison
    zero_error_charge_table: model.ChargeTable | None = None  # its change with vctrl, read from zero_error_charge_v
    zero_error_charge_v: float = 0.0
    track: Tracking | None = None
    window_v: tuple | None = None  # (low, high) thresholds on vctrl
    pump: dict | None = None  # temperature -> PumpTable

    @classmethod
    def from_json(cls, path):
        with open(path) as stream:
            return cls.from_dict(json.load(stream))

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ValueError("corner parameters must be a mapping")
        vdd = _number(data, "vdd", 0.0, strict=True)
        temp_c = _number(data, "temp_c")
        if "lock_band" not in data:
            raise ValueError("corner parameters lack lock_band")
        lock_band = _code(data["lock_band"])

        # Oscillator
        curves, mid_rail, oscillator = {}, {}, None
        if ("curves" in data) == ("oscillator" in data):
            raise ValueError("give either measured curves or a linear oscillator")
        if "oscillator" in data:
            linear = data["oscillator"]
            if not isinstance(linear, dict):
                raise ValueError("oscillator must be a mapping")
            oscillator = LinearOscillator(_number(linear, "lock_hz", 0.0, strict=True),
                                          _number(linear, "step_hz", 0.0, strict=True),
                                          _number(linear, "kvco_hz_v"),
                                          _number(linear, "drift_ppm_c") if "drift_ppm_c" in linear else 0.0)
            if oscillator.kvco_hz_v == 0:
                raise ValueError("kvco_hz_v must not be zero")
        else:
            try:
                for temperature, table in data["curves"].items():
                    curves[float(temperature)] = {_code(code): model.Curve(curve["vctrl_v"], curve["freq_hz"])
                                                  for code, curve in table.items()}
            except (AttributeError, KeyError, TypeError) as error:
                raise ValueError(f"curves must map temperature to code to vctrl_v and freq_hz: {error!r}") from None
            if temp_c not in curves or not curves[temp_c]:
                raise ValueError(f"no curves at the corner temperature {temp_c:g} C")
            for temperature, table in curves.items():
                if not table or not set(table) <= set(curves[temp_c]):
                    raise ValueError(f"curves at {temperature:g} C are for codes not measured at {temp_c:g} C")
            if not set.intersection(*(set(table) for table in curves.values())):
                raise ValueError("no code has curves at every temperature")
            mids = {float(temperature): table for temperature, table in data.get("mid_rail_hz", {}).items()}
            if temp_c not in mids:
                raise ValueError(f"mid_rail_hz has no table at the corner temperature {temp_c:g} C")
            for code in mids[temp_c]:
                mid_rail[_code(code)] = _number(mids[temp_c], code, 0.0, strict=True)
            for code, curve in curves[temp_c].items():
                mid_rail[code] = curve.frequency(vdd / 2)
            if 0 not in mid_rail or CODES - 1 not in mid_rail:
                raise ValueError(f"mid_rail_hz needs codes 0 and {CODES - 1} for the codes between")
            frequencies = [mid_rail[code] for code in sorted(mid_rail)]
            if not all(later < earlier for earlier, later in zip(frequencies, frequencies[1:])):
                raise ValueError("mid-rail frequency must fall at every known code step")

        params = cls(
            corner=str(data.get("corner", "")), vdd=vdd, temp_c=temp_c, lock_band=lock_band,
            curves=curves, mid_rail_hz=mid_rail, oscillator=oscillator,
            icp_up_a=_currents(data, "icp_up_a"), icp_dn_a=_currents(data, "icp_dn_a"),
            r1_ohm=_number(data, "r1_ohm", 0.0, strict=True), c1_f=_number(data, "c1_f", 0.0, strict=True),
            c2_f=_number(data, "c2_f", 0.0, strict=True), overlap_s=_number(data, "overlap_s", 0.0),
            late_window_s=_number(data, "late_window_s", 0.0, strict=True),
            hold_delay_s=_number(data, "hold_delay_s", 0.0, strict=True),
            divider_delay_s=_number(data, "divider_delay_s", 0.0),
            restart_latency_s=_number(data, "restart_latency_s", RESTART_CYCLES / TARGET_HZ),
            preset_v=_number(data, "preset_v", 0.0), preset_ohm=_number(data, "preset_ohm", 0.0, strict=True),
            startup_s=_number(data, "startup_s", 0.0), source=str(data.get("source", "")),
            zero_error_charge_c=_charges(data, "zero_error_charge_c"),
            **dict(zip(("zero_error_charge_table", "zero_error_charge_v"), _charge_table(data, vdd))),
            track=Tracking.from_dict(data["track"], vdd) if "track" in data else None,
            window_v=_window(data["window_v"], vdd) if "window_v" in data else None,
            pump=_pump(data["pump"], vdd) if "pump" in data else None)
        if params.pump is not None:
            if temp_c not in params.pump:
                raise ValueError(f"pump has no table at the corner temperature {temp_c:g} C")
            corner = params.pump[temp_c]
            for key in ("icp_up_a", "icp_dn_a", "zero_error_charge_c"):
                if not np.allclose(getattr(corner, key), getattr(params, key), rtol=1e-9, atol=1e-21):
                    raise ValueError(f"pump's {key} at {temp_c:g} C differs from the corner's")
        if params.preset_v > vdd:
            raise ValueError("preset_v lies above vdd")
        for band in (0, lock_band, CODES - 1):
            params.curve(band)
        if params.track is not None:
            for temperature in params.temperatures:
                params.track.shift(0, temperature)
        return params

    @property
    def restart_extra_s(self):
        """Restart falling to the first feedback edge, less the RESTART_CYCLES oscillator cycles."""
        return self.restart_latency_s - RESTART_CYCLES / TARGET_HZ

    @property
    def temperatures(self):
        return sorted(self.curves) if self.curves else [self.temp_c]

    def pump_at(self, temperature=None):
        """The PumpTable at a temperature, linear between the measured ones, or None without a pump table."""
        if self.pump is None:
            return None
        temperature = self.temp_c if temperature is None else float(temperature)
        cache = self.__dict__.setdefault("_pumps", {})
        if temperature not in cache:
            temperatures = sorted(self.pump)
            lower, upper, share = _temperature_share(temperatures, temperature)
            if len(cache) >= CACHE_SIZE:
                cache.clear()
            cache[temperature] = PumpTable.blend(self.pump[temperatures[lower]], self.pump[temperatures[upper]], share)
        return cache[temperature]

    def currents(self, trim, temperature=None):
        """(up, dn, charge at zero error) of a trim at a temperature."""
        table = self.pump_at(temperature)
        if table is None:
            return self.icp_up_a[trim], self.icp_dn_a[trim], self.zero_error_charge_c[trim]
        return table.icp_up_a[trim], table.icp_dn_a[trim], table.zero_error_charge_c[trim]

    def compliance(self, trim, temperature=None):
        """(low, high) vctrl over which the pump keeps its current at a trim and temperature."""
        table = self.pump_at(temperature)
        if table is None:
            raise ValueError("the corner parameters carry no pump table, so the pump's compliance is unknown")
        return table.compliance_v[trim]

    def measured_range(self, band):
        """(low, high) vctrl over which the curve of a band was measured at every temperature, or the whole
        supply for a linear oscillator. A code without a curve takes the range of the curve it borrows."""
        if self.oscillator is not None:
            return 0.0, self.vdd
        source, full = self._sources(band)
        grids = [self.curves[self.temp_c][source].vctrl_v] + [self.curves[temperature][full].vctrl_v
                                                               for temperature in self.temperatures]
        return max(grid[0] for grid in grids), min(grid[-1] for grid in grids)

    def _sources(self, band):
        """(nearest code measured at the corner temperature, nearest to that measured at every temperature)."""
        measured = sorted(self.curves[self.temp_c])
        nearest = min(measured, key=lambda code: (abs(code - band), code))
        everywhere = sorted(set.intersection(*(set(table) for table in self.curves.values())))
        full = min(everywhere, key=lambda code: (abs(code - nearest), code))
        return nearest, full

    def mid_rail(self, band):
        """Mid-rail frequency of a code at the corner temperature."""
        if self.oscillator is not None:
            return self.oscillator.lock_hz - self.oscillator.step_hz * (band - self.lock_band)
        if band in self.mid_rail_hz:
            return self.mid_rail_hz[band]
        known = sorted(self.mid_rail_hz)
        above = known[bisect.bisect_left(known, band)]
        below = known[bisect.bisect_left(known, band) - 1]
        share = (band - below) / (above - below)
        inverse_square = (1 - share) * self.mid_rail_hz[below] ** -2 + share * self.mid_rail_hz[above] ** -2
        return inverse_square ** -0.5

    def curve(self, band, temperature=None, code=None):
        """Frequency against vctrl of a band code at a temperature, as a model.Curve.

        CODE is the DAC code; None, or any code without a tracking table, leaves the curve unshifted.
        """
        temperature = self.temp_c if temperature is None else float(temperature)
        if code is not None and self.track is not None:
            key = (band, temperature, int(code))
            cache = self.__dict__.setdefault("_cache", {})
            if key not in cache:
                plain = self.curve(band, temperature)
                shift = self.track.shift(code, temperature)
                if len(cache) >= CACHE_SIZE:
                    cache.clear()
                cache[key] = model.Curve(plain.vctrl_v, [value + shift for value in plain.freq_hz])
            return cache[key]
        key = (band, temperature)
        cache = self.__dict__.setdefault("_cache", {})
        if key in cache:
            return cache[key]
        if not 0 <= band < CODES or int(band) != band:
            raise ValueError(f"band code {band} lies outside 0 to {CODES - 1}")
        if not math.isfinite(temperature):
            raise ValueError("the temperature must be finite")

        if self.oscillator is not None:
            linear = self.oscillator
            scale = 1 + 1e-6 * linear.drift_ppm_c * (temperature - self.temp_c)
            ends = np.array([0.0, self.vdd])
            found = model.Curve(ends, scale * (self.mid_rail(band) + linear.kvco_hz_v * (ends - self.vdd / 2)))
        else:
            temperatures = self.temperatures
            lower, upper, share = _temperature_share(temperatures, temperature)
            nearest, full = self._sources(band)
            ratio = self.mid_rail(band) / self.mid_rail_hz[nearest]
            own = self.curves[self.temp_c][nearest]
            low, high = (self.curves[temperatures[index]][full] for index in (lower, upper))
            grids = {own.vctrl_v, low.vctrl_v, high.vctrl_v}
            grid = own.vctrl_v if len(grids) == 1 else sorted(set().union(*grids))
            if nearest == full:
                found = model.Curve(grid, [ratio * ((1 - share) * low.frequency(v) + share * high.frequency(v))
                                           for v in grid])
            else:
                # The code's own curve, moved by the share that the fully measured code moves from the corner
                centre = self.curves[self.temp_c][full]
                found = model.Curve(grid, [ratio * own.frequency(v) * ((1 - share) * low.frequency(v)
                                                                       + share * high.frequency(v))
                                           / centre.frequency(v) for v in grid])

        if len(cache) >= CACHE_SIZE:
            cache.clear()
        cache[key] = found
        return found

    def loop_parameters(self, band, trim, temperature=None, code=None):
        """model.LoopParameters of the loop locked on a band at a trim (and DAC code), with v0 where the band
        runs at TARGET_HZ."""
        curve = self.curve(band, temperature, code)
        v_lock = curve.voltage(TARGET_HZ)
        if not 0 <= v_lock <= self.vdd:
            raise ValueError(f"band {band} reaches {TARGET_HZ / 1e9:g} GHz only at {v_lock:.3g} V, off the rails")
        up, dn, charge = self.currents(trim, temperature)
        return model.LoopParameters(curve=curve, icp_a=up, mismatch=dn / up - 1, r1_ohm=self.r1_ohm,
                                    c1_f=self.c1_f, c2_f=self.c2_f, n=DIVIDE, f_ref_hz=TARGET_HZ / DIVIDE,
                                    v0=v_lock, overlap_s=self.overlap_s, divider_delay_s=self.divider_delay_s,
                                    zero_error_charge_c=charge,
                                    zero_error_charge_table=self.zero_error_charge_table,
                                    zero_error_charge_v=self.zero_error_charge_v)


# CONTROLS

@dataclass(frozen=True)
class Controls:
    """The logic's outputs to the analog loop, held over one step."""

    band: int
    trim: int
    osc_en: int = 1
    preset: int = 0
    clear: int = 0
    restart: int = 0
    arm: int = 0
    dac: int = DAC_RESET

    def __post_init__(self):
        if not 0 <= self.band < CODES or not 0 <= self.trim < TRIMS:
            raise ValueError(f"band {self.band} or trim {self.trim} out of range")
        if not 0 <= self.dac < DAC_CODES:
            raise ValueError(f"DAC code {self.dac} out of range")
        for item in fields(self)[2:-1]:
            if getattr(self, item.name) not in (0, 1):
                raise ValueError(f"{item.name} must be 0 or 1")

    @classmethod
    def of(cls, value):
        return value if isinstance(value, cls) else cls(**value)


OFF = dict(osc_en=0, preset=0, clear=1, restart=1, arm=0)


@dataclass
class StepResult:
    fb_edges: list  # feedback rising edges in the step
    late_changes: list  # (time, new value) of `late`
    low_changes: list = field(default_factory=list)  # (time, new value) of the window comparators
    high_changes: list = field(default_factory=list)


# PLANT

class Plant:
    """Event model of the analog loop: oscillator, dividers, PFD with hold and lock window, pump and filter.

    The plant starts off at TIME (oscillator stopped, divider in restart, PFD cleared) with the filter
    settled at VCTRL (the preset voltage when not given). Each call of `step` carries it from the end of
    the last step to T_STOP with the logic's controls held, and with the reference rising edges that fall
    in (t_start, t_stop]. Controls act from t_start, so an edge at t_stop still sees them, as the PFD
    sees a reference edge before the logic answers it.

    Between events the pump current is constant and the filter's update is exact. The oscillator is
    linearised about each interval's mean vctrl on the band's curve, and its crossing of the divider's
    target is found by Newton steps on that piece. A feedback edge follows a crossing by the divider
    delay, and the first edge after restart falls comes RESTART_CYCLES oscillator cycles and restart_extra_s
    after it.

    The PFD is tri-state: up is set by a reference edge, dn by a feedback edge, and both reset one
    overlap after the later of the two. At that reset `late` takes |t_fb - t_ref| > late_window_s.
    Each reset also puts the detector's own charge at zero error (zero_error_charge_c at the trim, moved
    by the change along zero_error_charge_table from zero_error_charge_v to the vctrl that the comparison
    began with) onto C2, unless preset holds the pump. While armed, dn alone for hold_delay_s sets the
    hold, which stops the pump until the next reference edge or until arm falls. Preset holds the pump
    and pulls vctrl through preset_ohm to preset_v. Clear holds the PFD in reset and clears `late`. vctrl is clamped to the rails.

    The window comparators take vctrl against window_v at every reference rising edge, whatever the
    controls, and hold their outputs (`low`, `high`) until the next one. The DAC code shifts the
    oscillator through the tracking table from the start of the step that carries it.
    """

    def __init__(self, params, vctrl=None, time=0.0):
        self.params = params
        self.time = float(time)
        self.vctrl = params.preset_v if vctrl is None else float(vctrl)
        if not 0 <= self.vctrl <= params.vdd:
            raise ValueError("vctrl must lie between the rails")
        self.vc1 = self.vctrl
        self.controls = Controls(params.lock_band, 0, **OFF)
        self.temperature = params.temp_c
        self.curve = params.curve(params.lock_band)
        self.pump = self._pump_at(params.temp_c)  # (up, dn, charge at zero error) by trim
        self.vctrl_low = self.vctrl_high = self.vctrl  # within the present step
        self.off_curve_steps = 0  # steps in which the running oscillator left its measured curve
        self.first_off_curve = None  # (time, vctrl) of the first

        self.running = False
        self.start_at = None
        self.phase = 0.0  # oscillator cycles counted by the divider
        self.counting = False
        self.first_edge = False
        self.recount_at = None
        self.pending = deque()  # feedback edges after a crossing, within the divider delay

        self.up_at = None
        self.dn_at = None
        self.begins = self.vctrl  # vctrl when the comparison's first edge came
        self.reset_at = None
        self.hold_at = None
        self.hold = False
        self.late = False
        self.low = False
        self.high = False
        self.comparisons = deque(maxlen=measure.LOCK_CYCLES + 1)  # (t_ref, t_fb)

        self._preset_modes()

    def _preset_modes(self):
        """Spectral projectors and rates of the filter pulled to the preset voltage."""
        p = self.params
        a = 1 / (p.r1_ohm * p.c1_f)
        b = 1 / (p.r1_ohm * p.c2_f)
        c = 1 / (p.preset_ohm * p.c2_f)
        matrix = np.array([[-a, a], [b, -b - c]])
        rates, vectors = np.linalg.eig(matrix)
        inverse = np.linalg.inv(vectors)
        self.preset_modes = [(float(rates[k].real), (np.outer(vectors[:, k], inverse[k]).real).tolist())
                             for k in range(2)]

    # Filter and oscillator

    def _filter(self, current, duration):
        """(vc1, vctrl, integral of vctrl) after DURATION under the present drive."""
        p = self.params
        if not self.controls.preset:
            return model.pump(p.r1_ohm, p.c1_f, p.c2_f, self.vc1, self.vctrl, current, duration)
        start = (self.vc1 - p.preset_v, self.vctrl - p.preset_v)
        vc1 = vctrl = p.preset_v
        area = p.preset_v * duration
        for rate, projector in self.preset_modes:
            decay = math.exp(rate * duration)
            share = math.expm1(rate * duration) / rate
            first = projector[0][0] * start[0] + projector[0][1] * start[1]
            second = projector[1][0] * start[0] + projector[1][1] * start[1]
            vc1 += first * decay
            vctrl += second * decay
            area += second * share
        return vc1, vctrl, area

    def _evolve(self, current, duration):
        """(vc1, vctrl, phase) after DURATION, with the oscillator linearised about the mean vctrl."""
        vc1, vctrl, area = self._filter(current, duration)
        phase = self.phase
        if self.running and duration > 0:
            phase += duration * self.curve.frequency(area / duration)
        return vc1, vctrl, phase

    def _settle(self, state, duration):
        vdd = self.params.vdd
        vc1, vctrl, phase = state
        self.vc1 = min(max(vc1, 0.0), vdd)
        self.vctrl = min(max(vctrl, 0.0), vdd)
        self.phase = phase
        self.time += duration
        self._extremes()

    def _extremes(self):
        self.vctrl_low = min(self.vctrl_low, self.vctrl)
        self.vctrl_high = max(self.vctrl_high, self.vctrl)

    def _pump_at(self, temperature):
        table = self.params.pump_at(temperature)
        if table is None:
            return self.params.icp_up_a, self.params.icp_dn_a, self.params.zero_error_charge_c
        return table.icp_up_a, table.icp_dn_a, table.zero_error_charge_c

    @property
    def frequency(self):
        """Oscillator frequency now, 0 while stopped."""
        return self.curve.frequency(self.vctrl) if self.running else 0.0

    def _current(self):
        c = self.controls
        if c.preset or c.clear or self.hold:
            return 0.0
        current = 0.0
        if self.up_at is not None:
            current -= self.pump[0][c.trim]
        if self.dn_at is not None:
            current += self.pump[1][c.trim]
        return current

    # Controls

    def _apply(self, controls, changes):
        before = self.controls
        self.controls = controls
        now = self.time
        if not controls.osc_en:
            self.running, self.start_at = False, None
        elif not before.osc_en:
            self.start_at = now + self.params.startup_s
        if controls.restart:
            self.counting, self.recount_at = False, None
            self.pending.clear()
        elif before.restart:
            self.counting, self.phase, self.first_edge = True, float(DIVIDE - RESTART_CYCLES), True
        if controls.clear:
            self.up_at = self.dn_at = self.reset_at = self.hold_at = None
            self.hold = False
            if self.late:
                self.late = False
                changes.append((now, False))
        if not controls.arm:
            self.hold, self.hold_at = False, None

    # Window comparators

    def _compare(self, time, result):
        if self.params.window_v is None:
            return
        low, high = self.vctrl < self.params.window_v[0], self.vctrl > self.params.window_v[1]
        if low != self.low:
            self.low = low
            result.low_changes.append((time, low))
        if high != self.high:
            self.high = high
            result.high_changes.append((time, high))

    # Detector events

    def _reference_edge(self, time):
        self.hold, self.hold_at = False, None
        if self.controls.clear or self.up_at is not None:
            return
        if self.dn_at is None:
            self.begins = self.vctrl
        self.up_at = time
        if self.dn_at is not None:
            self.reset_at = time + self.params.overlap_s

    def _feedback_edge(self, time):
        if self.controls.clear or self.dn_at is not None:
            return
        if self.up_at is None:
            self.begins = self.vctrl
        self.dn_at = time
        if self.up_at is not None:
            self.reset_at = time + self.params.overlap_s
        elif self.controls.arm:
            self.hold_at = time + self.params.hold_delay_s

    def _reset(self, changes):
        self.comparisons.append((self.up_at, self.dn_at))
        if not self.controls.preset:
            charge = self.pump[2][self.controls.trim]
            table = self.params.zero_error_charge_table
            if table is not None:
                charge += table.charge(self.begins) - table.charge(self.params.zero_error_charge_v)
            self.vctrl = min(max(self.vctrl + charge / self.params.c2_f, 0.0), self.params.vdd)
            self._extremes()
        late = abs(self.dn_at - self.up_at) > self.params.late_window_s
        self.up_at = self.dn_at = self.reset_at = None
        if late != self.late:
            self.late = late
            changes.append((self.time, late))

    # Step

    def step(self, t_start, t_stop, controls, ref_edges=(), temperature=None):
        """Advance to T_STOP with CONTROLS (a Controls or a mapping of its fields) held.

        Returns the feedback rising edges and the changes of `late` within the step.
        """
        if abs(t_start - self.time) > 1e-15:
            raise ValueError(f"step starts at {t_start:.6g} s, the plant is at {self.time:.6g} s")
        if not t_stop > t_start:
            raise ValueError("a step must move forward in time")
        edges = sorted(float(edge) for edge in ref_edges)
        if edges and not (t_start < edges[0] and edges[-1] <= t_stop):
            raise ValueError("reference edges must lie within (t_start, t_stop]")
        controls = Controls.of(controls)
        self.temperature = self.params.temp_c if temperature is None else float(temperature)
        self.curve = self.params.curve(controls.band, self.temperature, controls.dac)
        self.pump = self._pump_at(self.temperature)
        self.time = t_start
        self.vctrl_low = self.vctrl_high = self.vctrl
        running = self.running

        fb_edges, changes = [], []
        result = StepResult(fb_edges, changes)
        self._apply(controls, changes)
        edges = deque(edges)
        while True:
            following = min(edges[0] if edges else math.inf,
                            self.pending[0] if self.pending else math.inf,
                            math.inf if self.reset_at is None else self.reset_at,
                            math.inf if self.hold_at is None else self.hold_at,
                            math.inf if self.start_at is None else self.start_at,
                            math.inf if self.recount_at is None else self.recount_at,
                            t_stop)
            duration = max(following - self.time, 0.0)
            current = self._current()
            end = self._evolve(current, duration)

            # Divider target within the interval
            if self.counting and self.running and end[2] >= DIVIDE:
                crossing = model.reach(lambda time: self._phase_at(current, time), self.phase,
                                       self.curve.frequency(self.vctrl), DIVIDE, duration)
                self._settle(self._evolve(current, crossing), crossing)
                self.phase -= DIVIDE
                if self.first_edge:
                    self._first_edge()
                else:
                    self.pending.append(self.time + self.params.divider_delay_s)
                continue
            self._settle(end, duration)
            self.time = following

            # Events due now, oscillator start first and the detector's reset last
            if self.start_at is not None and self.start_at <= following:
                self.running, self.start_at = True, None
            if self.recount_at is not None and self.recount_at <= following:
                self.phase, self.recount_at = 0.0, None
            while self.pending and self.pending[0] <= following:
                edge = self.pending.popleft()
                fb_edges.append(edge)
                self._feedback_edge(edge)
            while edges and edges[0] <= following:
                edge = edges.popleft()
                self._compare(edge, result)
                self._reference_edge(edge)
            if self.hold_at is not None and self.hold_at <= following:
                self.hold, self.hold_at = self.dn_at is not None and self.up_at is None, None
            if self.reset_at is not None and self.reset_at <= following:
                self._reset(changes)
            if following >= t_stop and not self._due(t_stop, edges):
                break

        # The curve is extended along its end segments beyond its levels; count each step that needs it.
        if (running or self.running) and (self.vctrl_low < self.curve.vctrl_v[0] or
                                          self.vctrl_high > self.curve.vctrl_v[-1]):
            self.off_curve_steps += 1
            if self.first_off_curve is None:
                outside = self.vctrl_low if self.vctrl_low < self.curve.vctrl_v[0] else self.vctrl_high
                self.first_off_curve = (t_start, outside)
        return result

    def _first_edge(self):
        """Schedule the first edge after restart, and restart the count a divider delay before it.

        Later edges then come 32 cycles apart. A restart latency shorter than the divider delay puts
        the count's start in the past, which is taken at the present frequency.
        """
        extra = self.params.restart_extra_s
        lead = extra - self.params.divider_delay_s
        self.first_edge = False
        self.pending.append(self.time + extra)
        if lead >= 0:
            self.recount_at = self.time + lead
        else:
            self.phase -= self.curve.frequency(self.vctrl) * lead

    def _phase_at(self, current, time):
        _, vctrl, phase = self._evolve(current, time)
        return phase, self.curve.frequency(vctrl)

    def _due(self, time, edges):
        times = [self.reset_at, self.hold_at, self.start_at, self.recount_at, self.pending[0] if self.pending else None,
                 edges[0] if edges else None]
        return any(value is not None and value <= time for value in times)

    # Lock

    @property
    def errors(self):
        """t_fb - t_ref of the latest comparisons, oldest first."""
        return [t_fb - t_ref for t_ref, t_fb in self.comparisons]

    def lock_state(self):
        """(locked, figures) over the last 32 comparisons by the project's lock definition."""
        if len(self.comparisons) < self.comparisons.maxlen:
            return False, {"reason": f"{len(self.comparisons)} comparisons so far"}
        reference, feedback = zip(*self.comparisons)
        try:
            return measure.lock_state(reference, feedback)
        except ValueError as error:
            return False, {"reason": str(error)}
