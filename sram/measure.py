"""Crossing, split and access-time measurements on sampled waveforms."""

from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


class Split(NamedTuple):
    split: float
    column: str
    time: float


class Access(NamedTuple):
    access: float
    bit: str
    clock_time: float


def crossing(time, values, level, direction, start=None):
    """First time after start at which values cross level in the given direction.

    direction is "rise" or "fall". The crossing is linearly interpolated
    between the two samples around it.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError("time and values must be 1-D arrays of one length")

    before, after = values[:-1], values[1:]
    if direction == "rise":
        edges = np.flatnonzero((before < level) & (after >= level))
    elif direction == "fall":
        edges = np.flatnonzero((before > level) & (after <= level))
    else:
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")

    fraction = (level - before[edges]) / (after[edges] - before[edges])
    times = time[edges] + fraction * (time[edges + 1] - time[edges])
    if start is not None:
        times = times[times >= start]
    if times.size == 0:
        where = "" if start is None else f" after {start:g} s"
        raise MeasureError(f"no {direction} crossing of {level:g}{where}")
    return float(times[0])


def value_at(time, values, moment):
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s is outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(moment, time, values))


def sense_split(time, sae, bitlines, vdd, start=None):
    """Least bitline split at the first rising crossing of SAE at vdd/2 after start.

    bitlines maps a column name to (bl, blb, bit), where bit is the value read.
    The split is V(BL) - V(BLB) for a 1 and V(BLB) - V(BL) for a 0, which is
    |V(BL) - V(BLB)| on a correct read. A column that splits the wrong way
    gives a negative split, so a swapped pair is never taken for a good one.
    """
    if not bitlines:
        raise MeasureError("no columns given")
    fire = crossing(time, sae, vdd / 2, "rise", start)

    splits = []
    for column, (bl, blb, bit) in bitlines.items():
        if bit not in (0, 1):
            raise MeasureError(f"column {column}: expected bit must be 0 or 1, not {bit!r}")
        difference = value_at(time, bl, fire) - value_at(time, blb, fire)
        splits.append(Split(difference if bit == 1 else -difference, column, fire))
    return min(splits, key=lambda item: item.split)


def settle_time(time, values, rail, band, start):
    """Moment after start from which values stay within band of rail to the end."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    window = time >= start
    t, v = time[window], values[window]
    if t.size == 0:
        raise MeasureError(f"no samples after {start:g} s")

    outside = np.flatnonzero(np.abs(v - rail) > band)
    if outside.size == 0:
        return float(start)
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError(f"ends at {v[-1]:g} V, outside {band:g} V of {rail:g} V")

    edge = rail - band if v[last] < rail else rail + band
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def access_time(time, clk, dout, vdd, start=None, stop=None):
    """Greatest delay from CLK rising through vdd/2 to a DOUT bit settling.

    dout maps a bit name to (values, bit), where bit gives the final rail.
    A bit settles when it enters within 10% of vdd of its rail and stays
    there until stop (the end of the waveform by default). A bit that never
    leaves its band counts as zero, but at least one bit must switch.
    """
    if not dout:
        raise MeasureError("no DOUT bits given")
    time = np.asarray(time, dtype=float)
    window = slice(None) if stop is None else time <= stop
    time = time[window]
    edge = crossing(time, np.asarray(clk, dtype=float)[window], vdd / 2, "rise", start)

    delays = []
    for name, (values, bit) in dout.items():
        if bit not in (0, 1):
            raise MeasureError(f"{name}: expected bit must be 0 or 1, not {bit!r}")
        try:
            settled = settle_time(time, np.asarray(values, dtype=float)[window], bit * vdd, 0.1 * vdd, edge)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        delays.append(Access(settled - edge, name, edge))

    worst = max(delays, key=lambda item: item.access)
    if worst.access <= 0:
        raise MeasureError("no DOUT bit switched after the clock edge")
    return worst
