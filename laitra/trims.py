import math
import re
from dataclasses import dataclass
from pathlib import Path

from laitra import model
from laitra.plant import CODES, DAC_CODES, DAC_RESET, DIVIDE, TARGET_HZ, TRIMS

GROUPS = 8
GROUP_CODES = CODES // GROUPS
COUNT_S = 256 * DIVIDE / TARGET_HZ   # one search window, 256 reference cycles
COUNT_TARGET = 256
REGISTERS_SV = Path(__file__).resolve().parent.parent / "rtl" / "registers.sv"

# AIMS
LOCK_TEMPERATURES = (-40.0, 0.0, 27.0, 60.0, 90.0, 125.0)
BANDWIDTH_AIM_MHZ = (2.6, 3.4)  # centred inside the bandwidth rows' 2.4 to 3.6 MHz
SPARE_LEAST = 0.15              # share of current kept each way at the corner's trim
TRACK_SPARE_LEAST = 0.10        # tracking reach over the drift, less one


# TRIM LOGIC

@dataclass(frozen=True)
class TrimLogic:
    """The logic's pump trim: the table's entry for the band, moved with the tracked DAC code (FOLLOW).

    Entry k belongs to band 4k. With interpolate, the bands between 4k and 4k + 4 take the entries of
    groups k and k + 1 weighted by band[1:0], rounded half up, and group 7 holds its own entry.
    """

    table: tuple            # eight trims, group 0 first
    interpolate: bool = True
    follow: bool = True
    codes_a_step: int = 4   # DAC codes a trim step

    def __post_init__(self):
        table = tuple(int(entry) for entry in self.table)
        if len(table) != GROUPS or not all(0 <= entry < TRIMS for entry in table):
            raise ValueError(f"the trim table needs {GROUPS} entries from 0 to {TRIMS - 1}")
        if not 1 <= self.codes_a_step <= 8:
            raise ValueError("the follow takes 1 to 8 DAC codes a trim step")
        object.__setattr__(self, "table", table)

    @classmethod
    def from_registers(cls, words, follow):
        """From the four TRIM register bytes (TRIM0 first) and the FOLLOW byte."""
        if len(words) != GROUPS // 2 or not all(0 <= int(word) < 256 for word in words):
            raise ValueError("the trim table is four register bytes")
        table = [int(words[group // 2]) >> 4 * (group % 2) & 0xF for group in range(GROUPS)]
        return cls(tuple(table), interpolate=bool(follow & 8), follow=bool(follow & 4), codes_a_step=1 << (follow & 3))

    @classmethod
    def from_rtl(cls, path=REGISTERS_SV):
        """The logic's reset table and FOLLOW, as the register block sets them."""
        text = Path(path).read_text()
        table = re.search(r"TRIM_RESET\s*=\s*32'h([0-9A-Fa-f_]+)\s*;", text)
        follow = re.search(r"FOLLOW_RESET\s*=\s*(\d+)'b([01_]+)\s*;", text)
        if not table or not follow:
            raise ValueError(f"{path} sets no TRIM_RESET or FOLLOW_RESET")
        value = int(table.group(1).replace("_", ""), 16)
        words = [value >> 8 * index & 0xFF for index in range(GROUPS // 2)]
        return cls.from_registers(words, int(follow.group(2).replace("_", ""), 2))

    def entry(self, band):
        if not 0 <= band < CODES or int(band) != band:
            raise ValueError(f"band code {band} lies outside 0 to {CODES - 1}")
        group, place = divmod(int(band), GROUP_CODES)
        own = self.table[group]
        if not self.interpolate or group == GROUPS - 1:
            return own
        return own + (((self.table[group + 1] - own) * place + 2) >> 2)

    def trim(self, band, dac=DAC_RESET, dac_start=DAC_RESET):
        """Trim in use on BAND with the DAC at DAC, having started tracking from DAC_START."""
        entry = self.entry(band)
        if not self.follow:
            return entry
        steps = abs(int(dac) - int(dac_start)) // self.codes_a_step
        if dac > dac_start:
            return min(entry + steps, TRIMS - 1)
        return max(entry - steps, 0)

    def words(self):
        """The four TRIM register bytes."""
        return [self.table[2 * index] | self.table[2 * index + 1] << 4 for index in range(GROUPS // 2)]

    def reset_value(self):
        """TRIM_RESET as the RTL writes it, group 7 in the top nibble."""
        return sum(entry << 4 * group for group, entry in enumerate(self.table))


# SEARCH AND LOCK POINT

def window_count(frequency):
    """Feedback edges counted in one search window, with the window's phase halfway."""
    return math.floor(frequency / DIVIDE * COUNT_S + 0.5)


def search_band(params, temperature, code=DAC_RESET):
    """The band that the search picks at TEMPERATURE: c, the highest code still counting above 256, or
    c + 1, whichever counts nearer 256 (c + 1 on a tie), with vctrl at the preset voltage."""
    counts = [window_count(params.curve(band, temperature, code).frequency(params.preset_v))
              for band in range(CODES)]
    fast = [band for band in range(CODES) if counts[band] > COUNT_TARGET]
    c = max(fast) if fast else 0
    if c == CODES - 1:
        return c
    return c if abs(counts[c] - COUNT_TARGET) < abs(counts[c + 1] - COUNT_TARGET) else c + 1


def lock_vctrl(params, band, temperature, code=DAC_RESET):
    vctrl = params.curve(band, temperature, code).voltage(TARGET_HZ)
    if not 0 <= vctrl <= params.vdd:
        raise ValueError(f"band {band} reaches {TARGET_HZ / 1e9:g} GHz at {temperature:g} C only at "
                         f"{vctrl:.3f} V, off the rails")
    return vctrl


def loop_margin(params, band, trim, vctrl, temperature=None, code=None):
    """(model.LoopParameters, model.sampled_margin) with the pump at TRIM and the gain of BAND's curve at
    VCTRL, at a temperature and DAC code (the corner's and none when not given)."""
    up, dn, _ = params.currents(trim, temperature)
    loop = model.LoopParameters(curve=params.curve(band, temperature, code), icp_a=up, mismatch=dn / up - 1,
                                r1_ohm=params.r1_ohm, c1_f=params.c1_f, c2_f=params.c2_f, n=DIVIDE,
                                f_ref_hz=TARGET_HZ / DIVIDE, v0=vctrl, overlap_s=params.overlap_s,
                                divider_delay_s=params.divider_delay_s)
    return loop, model.sampled_margin(loop)


def lock_at(params, logic, temperature):
    """Band, trim, vctrl, Kvco, pump current, bandwidth and margin of a cold lock at TEMPERATURE."""
    band = search_band(params, temperature)
    vctrl = lock_vctrl(params, band, temperature)
    trim = logic.trim(band)
    loop, margins = loop_margin(params, band, trim, vctrl, temperature, DAC_RESET)
    return {"temp_c": float(temperature), "band": band, "trim": trim, "vctrl_v": vctrl,
            "kvco_mhz_v": loop.gain_hz_v / 1e6, "icp_ua": loop.icp_a * 1e6} | margins


# TRACKED SWEEP

def tracked_sweep(params, logic, first, second, step_c=0.5):
    """Start, turn and end of a sweep from a lock at FIRST to SECOND and back, with the tracker taken as
    quasi-static: at each temperature the DAC steps until the lock point lies inside the window.

    Each point holds its temperature, band, DAC code, trim, vctrl and the loop's bandwidth and margin.
    """
    if params.window_v is None or params.track is None:
        raise ValueError("the tracked sweep needs the window and the tracking table")
    low, high = params.window_v
    band = search_band(params, first)
    code = DAC_RESET
    count = max(1, math.ceil(abs(second - first) / step_c))
    path = [first + (second - first) * index / count for index in range(count + 1)]
    path += path[-2::-1]

    points = {}
    for index, temperature in enumerate(path):
        vctrl = lock_vctrl(params, band, temperature, code)
        if index:
            while vctrl < low and code > 0:
                code -= 1
                vctrl = lock_vctrl(params, band, temperature, code)
            while vctrl > high and code < DAC_CODES - 1:
                code += 1
                vctrl = lock_vctrl(params, band, temperature, code)
        label = {0: "start", count: "turn", 2 * count: "end"}.get(index)
        if label is None:
            continue
        trim = logic.trim(band, code)
        loop, margins = loop_margin(params, band, trim, vctrl, temperature, code)
        points[label] = {"temp_c": float(temperature), "band": band, "dac": code, "trim": trim, "vctrl_v": vctrl,
                         "kvco_mhz_v": loop.gain_hz_v / 1e6, "icp_ua": loop.icp_a * 1e6} | margins
    return points


# PUMP RANGE

def trim_spare(params, trim, temperature=None):
    """(share of current above trim 0, share below trim 15) at TRIM, each as current over current less one."""
    current = params.currents(trim, temperature)[0]
    return current / params.currents(0, temperature)[0] - 1, params.currents(TRIMS - 1, temperature)[0] / current - 1


# CENTRING

def temperature_label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def centring(params, logic, trim, bandwidths, temperatures=LOCK_TEMPERATURES):
    """Figures of the locks at TEMPERATURES on the bands that the search picks there, the trim's spare at the
    corner and the margins of every bandwidth (those given and the locks') to BANDWIDTH_AIM_MHZ."""
    found, values = {}, list(bandwidths)
    for temperature in temperatures:
        lock = lock_at(params, logic, temperature)
        label = temperature_label(temperature)
        found |= {f"lock_{label}c_band": lock["band"], f"lock_{label}c_trim": lock["trim"],
                  f"lock_{label}c_bandwidth_mhz": lock["bandwidth_mhz"],
                  f"lock_{label}c_phase_margin_deg": lock["phase_margin_deg"]}
        values.append(lock["bandwidth_mhz"])
    locks = [found[f"lock_{temperature_label(temperature)}c_bandwidth_mhz"] for temperature in temperatures]
    down, up = trim_spare(params, trim)
    low, high = BANDWIDTH_AIM_MHZ
    return found | {"lock_bandwidth_min_mhz": min(locks), "lock_bandwidth_max_mhz": max(locks),
                    "bandwidth_margin_low_mhz": min(values) - low, "bandwidth_margin_high_mhz": high - max(values),
                    "trim_spare_down_pct": 100 * down, "trim_spare_up_pct": 100 * up,
                    "trim_spare_margin_pct": 100 * (min(down, up) - SPARE_LEAST)}
