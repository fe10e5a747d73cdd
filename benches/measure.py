import numpy as np


def read_wrdata(path, count):
    """The columns of an ngspice wrdata file holding count vectors: time, then each vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns and two or more rows, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return [time] + [table[:, 2 * index + 1] for index in range(count)]


def _checked(time, values):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("time and values must be finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Times at which values cross level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    time, values = _checked(time, values)
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:] if edge == "rise" else above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def _window(start, stop):
    if not stop > start:
        raise ValueError(f"empty window {start} to {stop}")


def frequency(time, values, level, start, stop):
    """Mean frequency over the whole periods between rising crossings inside the window."""
    _window(start, stop)
    edges = crossings(time, values, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"fewer than three rising crossings of {level} between {start} and {stop}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def swing_pp(time, values, start, stop):
    """Peak-to-peak of values inside the window."""
    time, values = _checked(time, values)
    _window(start, stop)
    inside = values[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise ValueError(f"no samples between {start} and {stop}")
    return float(inside.max() - inside.min())


def average(time, values, start, stop):
    """Time average of a piecewise-linear waveform over the window."""
    time, values = _checked(time, values)
    _window(start, stop)
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start} to {stop} lies outside the run ({time[0]} to {time[-1]})")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def average_power(time, current, vdd, start, stop):
    """Power drawn from a supply whose source current (ngspice sign: negative when it delivers) is given."""
    return -vdd * average(time, current, start, stop)


def phase_errors(time, ref, fb, level):
    """For each rising edge of ref, the time from it to the nearest rising edge of fb (positive: fb lags)."""
    ref_edges = crossings(time, ref, level)
    fb_edges = crossings(time, fb, level)
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise ValueError("ref and fb each need two or more rising edges")
    nearest = np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    return ref_edges, fb_edges[nearest] - ref_edges
