"""Band table, oscillator gain, start-up and rotation figures of the quadrature oscillator."""

import numpy as np

from laitra import waves


def _table(*columns):
    arrays = [np.asarray(column, float) for column in columns]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise ValueError("band columns need one value a code, all of the same length")
    if arrays[0].size < 2:
        raise ValueError("a band table needs two codes or more")
    if not all(np.all(np.isfinite(array)) and np.all(array > 0) for array in arrays):
        raise ValueError("band frequencies must be finite and positive")
    return arrays


def band_edges(f_at_low_vctrl, f_at_high_vctrl):
    """(lowest, highest) frequency of the whole bank.

    The lowest is the last code at the high end of the control range, the highest is code 0 at the low end.
    """
    low_vctrl, high_vctrl = _table(f_at_low_vctrl, f_at_high_vctrl)
    if np.any(high_vctrl >= low_vctrl):
        raise ValueError("a band runs upwards with vctrl: the oscillator gain must be negative")
    return high_vctrl[-1], low_vctrl[0]


def band_steps(f_at_mid):
    """Step from each code to the next at mid-rail, f(c) - f(c + 1)."""
    (mid,) = _table(f_at_mid)
    steps = mid[:-1] - mid[1:]
    if np.any(steps <= 0):
        raise ValueError("the frequency does not fall at every code step")
    return steps


def overlap_pct(f_at_low_vctrl, f_at_mid, f_at_high_vctrl):
    """(least overlap in % of the step, the code c of the pair c, c + 1 where it falls)."""
    low_vctrl, mid, high_vctrl = _table(f_at_low_vctrl, f_at_mid, f_at_high_vctrl)
    overlap = low_vctrl[1:] - high_vctrl[:-1]
    share = 100 * overlap / band_steps(mid)
    worst = int(np.argmin(share))
    return float(share[worst]), worst


def lock_band(f_at_mid, target):
    """The code whose mid-rail frequency is nearest TARGET."""
    (mid,) = _table(f_at_mid)
    return int(np.argmin(np.abs(mid - target)))


def kvco(f_below, f_above, step):
    """Signed gain (f_above - f_below) / step from two points STEP apart in vctrl."""
    if not step > 0:
        raise ValueError("the vctrl step must be positive")
    f_below, f_above = float(f_below), float(f_above)
    if not (np.isfinite(f_below) and np.isfinite(f_above) and f_below > 0 and f_above > 0):
        raise ValueError("the frequencies must be finite and positive")
    return (f_above - f_below) / step


def spread_pct(gains):
    """Largest deviation of the gains from their mean, in % of the mean's size."""
    gains = np.asarray(gains, float)
    if gains.ndim != 1 or gains.size < 2 or not np.all(np.isfinite(gains)):
        raise ValueError("the spread needs two finite gains or more")
    mean = gains.mean()
    if mean == 0:
        raise ValueError("the gains have a zero mean")
    return float(100 * np.max(np.abs(gains - mean)) / abs(mean))


def cycle_amplitudes(time, value):
    """(time, amplitude) of every whole cycle between rising zero crossings, amplitude as half the peak-to-peak."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    edges = waves.crossings(time, value, 0.0)
    if edges.size < 2:
        raise ValueError("the signal makes no whole cycle")
    bounds = np.searchsorted(time, edges)
    amplitudes = np.array([np.ptp(value[start:stop]) / 2 if stop > start else 0.0
                           for start, stop in zip(bounds[:-1], bounds[1:])])
    return (edges[:-1] + edges[1:]) / 2, amplitudes


def startup_time(time, value, enable, settled, fraction=0.9):
    """(time from ENABLE until a cycle first reaches FRACTION of the final amplitude, the final amplitude).

    The final amplitude is the mean over the cycles after SETTLED.
    """
    centres, amplitudes = cycle_amplitudes(time, value)
    final_cycles = amplitudes[centres >= settled]
    if final_cycles.size < 4:
        raise ValueError("fewer than four cycles after the settling time")
    final = float(final_cycles.mean())
    if not final > 0:
        raise ValueError("the oscillation has no amplitude")
    reached = np.nonzero((amplitudes >= fraction * final) & (centres >= enable))[0]
    if reached.size == 0:
        raise ValueError("the amplitude never reaches its share of the final value")
    return float(centres[reached[0]] - enable), final


def iq_lag_deg(time, i_value, q_value, start, stop):
    """Mean phase by which Q lags I between START and STOP, in degrees from -180 to 180.

    Every rising zero crossing of I is paired with the next rising crossing of Q, so a lag of 90 and a
    lead of 90 (the wrong rotation) come out as +90 and -90.
    """
    i_edges = waves.crossings(time, i_value, 0.0)
    q_edges = waves.crossings(time, q_value, 0.0)
    i_edges = i_edges[(i_edges >= start) & (i_edges <= stop)]
    q_edges = q_edges[q_edges >= start]
    if i_edges.size < 3:
        raise ValueError("fewer than three cycles of I in the window")
    period = (i_edges[-1] - i_edges[0]) / (i_edges.size - 1)
    paired = np.searchsorted(q_edges, i_edges)
    usable = paired < q_edges.size
    if np.count_nonzero(usable) < 2:
        raise ValueError("Q makes no rising crossing after those of I")
    delay = q_edges[paired[usable]] - i_edges[usable]
    if np.any(delay > 1.5 * period):
        raise ValueError("Q misses cycles of I")
    angle = np.angle(np.mean(np.exp(2j * np.pi * delay / period)), deg=True)
    return float(angle)
