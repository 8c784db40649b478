"""Waveforms from ngspice and the figures taken from them"""

from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read(path, columns):
    """A wrdata file with one time column, as a dict of arrays; every column must be there"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise WaveError(f"{path}: ngspice wrote no waveforms") from None
    if not lines:
        raise WaveError(f"{path}: empty")
    header = lines[0].split()
    expected = ["time"] + list(columns)
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise WaveError(f"{path}: columns {' '.join(header[:4])} ... differ from the deck's")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: cannot read a number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(expected):
        raise WaveError(f"{path}: {data.shape[0] if data.ndim else 0} rows of the wrong width")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return {name.lower(): data[:, index] for index, name in enumerate(expected)}


def crossing(time, value, level, rising, start, stop):
    """Last time in [start, stop] at which value passes level in the given direction, linearly interpolated"""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    if len(t) < 2:
        raise WaveError(f"no samples between {start:g} and {stop:g} s")
    above = v >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(edges):
        sense = "rise through" if rising else "fall through"
        raise WaveError(f"the signal does not {sense} {level:g} V between {start:g} and {stop:g} s")
    k = edges[-1]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], with the ends interpolated"""
    if stop <= start:
        raise WaveError(f"empty window {start:g} to {stop:g} s")
    # let the window end on the last sample when ngspice stopped a rounding step short
    if time[-1] < stop <= time[-1] + 1e-13:
        stop = time[-1]
    if start < time[0] or stop > time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def edge(time, stimulus, response, vdd, rising_in, rising_out, start, stop, slew_low=0.2, slew_high=0.8):
    """Delay from the stimulus' 50% to the response's 50%, and the response's slew, in s"""
    t_in = crossing(time, stimulus, vdd / 2, rising_in, start, stop)
    t_out = crossing(time, response, vdd / 2, rising_out, start, stop)
    t_low = crossing(time, response, slew_low * vdd, rising_out, start, stop)
    t_high = crossing(time, response, slew_high * vdd, rising_out, start, stop)
    return t_out - t_in, abs(t_high - t_low)


def settled(time, value, target, vdd, at, share=0.02):
    """The value at time at lies within share of vdd of target"""
    level = float(np.interp(at, time, value))
    if abs(level - target) > share * vdd:
        raise WaveError(f"the output stands at {level:.4g} V at {at:g} s, not at {target:g} V: it has not settled")
    return level
