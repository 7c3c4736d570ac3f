"""Raw-file access and waveform measurements."""

import numpy as np
from spicelib import RawRead


class MeasurementError(RuntimeError):
    pass


class Waveforms:
    """Traces of one ngspice transient raw file, checked for completeness."""

    def __init__(self, path, stop=None):
        try:
            # Every trace in one pass: read one at a time, each keeps a view of the whole data section, and the
            # read bench's 500 traces then hold over 13 GB.
            raw = RawRead(str(path), traces_to_read="*", verbose=False, dialect="ngspice")
            self.names = {name.lower(): name for name in raw.get_trace_names()}
            self.time = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
        except Exception as error:
            raise MeasurementError(f"cannot read {path}: {error}") from error
        self._raw = raw
        if len(self.time) < 2 or np.any(np.diff(self.time) < 0):
            raise MeasurementError(f"{path}: time axis is empty or not monotonic")
        if stop is not None and self.time[-1] < stop * (1 - 1e-6):
            raise MeasurementError(f"{path}: ends at {self.time[-1]:.4g} s, before {stop:.4g} s")

    def __contains__(self, name):
        return name.lower() in self.names

    def trace(self, name):
        key = name.lower()
        if key not in self.names:
            raise MeasurementError(f"trace {name} is not in the raw file")
        return np.asarray(self._raw.get_trace(self.names[key]).get_wave(), dtype=float)

    def voltage(self, node):
        return self.trace(f"v({node})")


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def crossings(time, signal, level, start=-np.inf, stop=np.inf, direction=0):
    """Times where signal crosses level inside [start, stop], linearly interpolated.

    direction 1 keeps the rising crossings only, -1 the falling ones, 0 both.
    """
    above = signal - level
    if direction > 0:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    elif direction < 0:
        index = np.nonzero((above[:-1] >= 0) & (above[1:] < 0))[0]
    else:
        index = np.nonzero((above[:-1] < 0) != (above[1:] < 0))[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = above[index], above[index + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        at = np.where(y1 != y0, t0 - y0 * (t1 - t0) / (y1 - y0), t0)
    return at[(at >= start) & (at <= stop)]


def first_crossing(time, signal, level, start=-np.inf, stop=np.inf, direction=0):
    found = crossings(time, signal, level, start, stop, direction)
    return float(found[0]) if len(found) else None


def last_crossing(time, signal, level, start=-np.inf, stop=np.inf):
    found = crossings(time, signal, level, start, stop)
    return float(found[-1]) if len(found) else None


def mean_over(time, signal, start, stop):
    """Time-weighted mean of signal over [start, stop]."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def worst(items):
    """Largest (value, key) pair; ties go to the smallest key, so input order never matters."""
    items = list(items)
    if not items:
        raise MeasurementError("nothing to pick a worst case from")
    return min(items, key=lambda item: (-item[0], item[1]))


def smallest(items):
    """Smallest (value, key) pair; ties go to the smallest key."""
    value, key = worst((-value, key) for value, key in items)
    return -value, key


def largest_magnitude(items):
    """(value, key) pair of largest magnitude, sign kept; ties go to the smallest key."""
    items = list(items)
    signed = {key: value for value, key in items}
    if len(signed) != len(items):
        raise MeasurementError("two candidates share a key")
    _, key = worst((abs(value), key) for key, value in signed.items())
    return signed[key], key
