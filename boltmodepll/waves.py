"""Waveform reading, edge times and frequency."""

import pathlib
import warnings

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors into a dict of time and named arrays."""
    path = pathlib.Path(path)
    if not path.exists():
        raise WaveformError(f"{path} is missing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path} is garbled: {error}")
    if data.shape[0] < 2:
        raise WaveformError(f"{path} holds {data.shape[0]} rows, too few for a waveform")
    if data.shape[1] != 2 * len(names):
        raise WaveformError(f"{path} has {data.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path} has time running backwards")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated; direction is rise, fall or both."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two points or more")
    if direction not in ("rise", "fall", "both"):
        raise WaveformError(f"unknown direction {direction!r}")
    above = value >= level
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    if direction == "rise":
        index = rising
    elif direction == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency from rising crossings between start and stop."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise WaveformError(f"only {edges.size} rising edges to measure a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential_frequency(time, positive, negative, start=None, stop=None):
    """Mean frequency of a differential signal from its zero crossings."""
    return frequency(time, np.asarray(positive) - np.asarray(negative), 0.0, start, stop)
