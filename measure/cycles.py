"""Cycle measurements of the converter bench.

A cycle runs from one rising clock edge to the next. Window figures are
taken over the last whole cycles of the run.
"""
import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, wanted):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in wanted if name.lower() not in names]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values where {len(names)} were named")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = data[:, names.index(wanted[0].lower())]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time falls back")
    # ngspice can write two rows at one breakpoint; the later row stands
    keep = np.append(np.diff(time) > 0, True)
    data = data[keep]
    if len(data) < 2:
        raise MeasureError(f"{path} holds fewer than two distinct time points")
    return {name: data[:, names.index(name.lower())] for name in wanted}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, instant):
    return float(np.interp(instant, time, value))


def mean(time, value, start, stop):
    """Time average of a sampled signal between two instants, trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([at(time, value, start)], value[inside], [at(time, value, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def cycle_edges(time, clock, level):
    edges = crossings(time, clock, level, rising=True)
    if len(edges) < 2:
        raise MeasureError("fewer than two rising clock edges")
    return edges


def settling(codes, tail_length=8, band_limit=2):
    """First cycle from which the code stays in the band of the last cycles, or None if the band is too wide."""
    if not codes:
        raise MeasureError("no cycles to judge settling")
    tail = codes[-tail_length:]
    low, high = min(tail), max(tail)
    if high - low + 1 > band_limit:
        return None
    first = len(codes)
    for index in range(len(codes) - 1, -1, -1):
        if not low <= codes[index] <= high:
            break
        first = index
    return first


def code_of(bits, threshold):
    return sum((1 << index) for index, bit in enumerate(bits) if bit > threshold)


def worst_residual(cycles):
    """Largest |current at turn-off| as a share of that cycle's peak, in percent, with its cycle."""
    worst = None
    for number, (peak, turn_off_current) in cycles:
        if not peak > 0:
            raise MeasureError(f"cycle {number} has no positive current peak")
        share = 100 * abs(turn_off_current) / peak
        if worst is None or share > worst[0]:
            worst = (share, number)
    if worst is None:
        raise MeasureError("no turn-off in the window")
    return worst


def efficiency(p_load, p_store, p_vctl, p_source, p_input_cap):
    delivered = p_source - p_input_cap
    if not delivered > 0:
        raise MeasureError("the converter drew no power from the source")
    return 100 * (p_load + p_store - p_vctl) / delivered


def available_power(open_voltage, resistance):
    return open_voltage ** 2 / (4 * resistance)


def finite(value, name):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return value
