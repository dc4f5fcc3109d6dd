# ==============================================================================
# measure.py               Frequency and phase from ngspice waveforms
# ==============================================================================

import math

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the header names, time under "time".
    With names given, only time and those vectors are returned.
    """
    try:
        with open(path, encoding="ascii", errors="strict") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0][1]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is '{header[0]}', not time")
    if len(set(header)) != len(header):
        # Without wr_singlescale ngspice repeats the time column for every vector.
        raise MeasureError(f"{path}: repeated vector names in the header")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    # Column count
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} values for "
                               f"{len(header)} columns")

    # Conversion
    try:
        table = np.array([fields for _, fields in lines[1:]], dtype=float)
    except ValueError:
        for number, fields in lines[1:]:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: '{field}' is not a number") from None
        raise MeasureError(f"{path}: data rows could not be converted") from None
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise MeasureError(f"{path}:{lines[row + 1][0]}: value is not finite")

    time = table[:, 0]
    step = np.diff(time)
    if np.any(step <= 0):
        row = int(np.argmax(step <= 0)) + 1
        raise MeasureError(f"{path}:{lines[row + 1][0]}: time does not increase")

    columns = {name: table[:, index] for index, name in enumerate(header)}
    if names is None:
        return columns
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} "
                           f"(present: {' '.join(header)})")
    return {name: columns[name] for name in ["time", *names]}


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or len(time) != len(value):
        raise MeasureError(f"time and value differ in shape ({time.shape}, {value.shape})")
    if len(time) < 2:
        raise MeasureError(f"{len(time)} samples, at least 2 needed")
    if np.any(np.isnan(time)) or np.any(np.isnan(value)):
        raise MeasureError("waveform contains NaN")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def edges(time, value, level, edge="rise"):
    """Linearly interpolated times at which value crosses level."""
    time, value = _waveform(time, value)
    level = float(level)
    if math.isnan(level):
        raise MeasureError("level is NaN")
    before, after = value[:-1], value[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif edge == "fall":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _window(times, start, stop):
    keep = np.ones(len(times), dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep]


def frequency(time, value, level, start=None, stop=None, edge="rise"):
    """Mean frequency in Hz over the edges inside [start, stop]."""
    crossings = _window(edges(time, value, level, edge), start, stop)
    if len(crossings) < 3:
        raise MeasureError(f"{len(crossings)} {edge} edges in the window, at least 3 needed")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def periods(time, value, level, start=None, stop=None, edge="rise"):
    """Edge-to-edge periods in seconds over the edges inside [start, stop]."""
    crossings = _window(edges(time, value, level, edge), start, stop)
    if len(crossings) < 2:
        raise MeasureError(f"{len(crossings)} {edge} edges in the window, at least 2 needed")
    return np.diff(crossings)


def mean(time, value, start, stop):
    """Time average of value from start to stop, both ends interpolated."""
    time, value = _waveform(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"mean window {start:.4g} to {stop:.4g} s is empty or outside the wave")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(points, time, value), points) / (stop - start))


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

def phase_errors(ref_edges, div_edges):
    """Nearest divider edge minus reference edge, positive when the divider lags.

    Reference edges before the first divider edge are skipped.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError(f"{ref_edges.size} reference and {div_edges.size} divider edges")
    for label, times in (("reference", ref_edges), ("divider", div_edges)):
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise MeasureError(f"{label} edges are not a finite list")
        if np.any(np.diff(times) <= 0):
            raise MeasureError(f"{label} edges are not in increasing order")

    ref_edges = ref_edges[ref_edges >= div_edges[0]]
    if ref_edges.size == 0:
        raise MeasureError("no reference edge after the first divider edge")

    later = np.searchsorted(div_edges, ref_edges)
    earlier = np.maximum(later - 1, 0)
    later = np.minimum(later, len(div_edges) - 1)
    lag = div_edges[later] - ref_edges
    lead = div_edges[earlier] - ref_edges
    return np.where(np.abs(lag) < np.abs(lead), lag, lead)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("no values")
    if np.any(np.isnan(values)):
        raise MeasureError("values contain NaN")
    return float(values[np.argmax(np.abs(values))])
