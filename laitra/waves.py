"""Edges and frequencies of sampled waveforms."""

import numpy as np


def trace(time, value, name="value"):
    """TIME and VALUE as float arrays, refused unless they form one finite trace on strictly rising time."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError(f"time and {name} need the same length, two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"time and {name} must be finite")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which VALUE crosses LEVEL on the given edge, by linear interpolation between samples."""
    time, value = trace(time, value)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency over whole periods of rising crossings between START and STOP."""
    edges = crossings(time, value, level)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising crossings of {level} in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def rising_samples(time, *values):
    """Drop the samples whose time does not rise, as ngspice repeats a time point at a breakpoint."""
    time = np.asarray(time, float)
    keep = np.concatenate([[True], np.diff(time) > 0])
    return (time[keep], *(np.asarray(value)[keep] for value in values))
