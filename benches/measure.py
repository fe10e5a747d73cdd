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


def read_raw(path):
    """Vectors of the first plot of an ngspice raw file, ascii or binary, real or complex, by name."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    binary = data.find(b"Binary:\n")
    ascii_start = data.find(b"Values:\n")
    marker = binary if binary >= 0 else ascii_start
    if marker < 0:
        raise ValueError(f"{path}: no values section")
    header = data[:marker].decode(errors="replace").splitlines()
    fields, names = {}, []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1] for row in header[number + 1:] if len(row.split()) >= 2]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    flags = fields.get("Flags", "")
    if flags not in ("real", "complex") or len(names) != count or points < 1:
        raise ValueError(f"{path}: expected {count} real or complex variables, found {len(names)} ({flags})")
    width = 2 if flags == "complex" else 1
    if binary >= 0:
        body = data[binary + len(b"Binary:\n"):]
        if len(body) < 8 * width * count * points:
            raise ValueError(f"{path}: {len(body)} bytes for {points} points of {count} variables")
        numbers = np.frombuffer(body[:8 * width * count * points], dtype="<f8")
    else:
        try:
            numbers = np.array([float(part) for line in data[ascii_start + 8:].decode().splitlines() if line.strip()
                                for part in line.split()[-1].split(",")])
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        numbers = numbers[:width * count * points]
        if numbers.size < width * count * points:
            raise ValueError(f"{path}: {numbers.size} values for {points} points of {count} variables")
    table = numbers.reshape(points, count, width)
    table = table[..., 0] + 1j * table[..., 1] if width == 2 else table[..., 0]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    if names[0] == "time" and np.any(np.diff(table[:, 0].real) < 0):
        raise ValueError(f"{path}: time runs backwards")
    vectors = {}
    for index, name in enumerate(names):
        vectors[name] = table[:, index].copy()
        # a vector made by let keeps the type of its source, so ngspice may write yr as i(yr)
        if name[:2] in ("v(", "i(") and name.endswith(")"):
            vectors.setdefault(name[2:-1], vectors[name])
    return vectors


def _errors(edges, errors):
    edges, errors = np.asarray(edges, float), np.asarray(errors, float)
    if edges.ndim != 1 or edges.shape != errors.shape:
        raise ValueError("edges and errors must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(errors))):
        raise ValueError("edges and errors must be finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must rise")
    return edges, errors


def settle_drift(errors, cycles=20):
    """Mean error of the last cycles minus that of the cycles before."""
    errors = np.asarray(errors, float)
    if errors.size < 2 * cycles:
        raise ValueError(f"{errors.size} cycles, {2 * cycles} needed")
    return float(errors[-cycles:].mean() - errors[-2 * cycles:-cycles].mean())


def settled_at(edges, errors, judged_from, cycles=20, tolerance=1e-12):
    """Index of the first reference edge at which the settling rule holds, or None.

    The rule is judged only once both windows lie after judged_from, since two window means are
    also equal at the undershoot of the loop's step response.
    """
    edges, errors = _errors(edges, errors)
    sums = np.concatenate(([0.0], np.cumsum(errors)))
    for last in range(2 * cycles - 1, edges.size):
        first = last - 2 * cycles + 1
        if edges[first] < judged_from:
            continue
        earlier = sums[first + cycles] - sums[first]
        later = sums[last + 1] - sums[first + cycles]
        if abs(later - earlier) / cycles <= tolerance:
            return last
    return None


def settling(edges, errors, judged_from, cycles=20, tolerance=1e-12):
    """Drift between the last two windows of a run, and whether the run ends settled."""
    edges, errors = _errors(edges, errors)
    drift = settle_drift(errors, cycles)
    judged = edges[-2 * cycles] >= judged_from
    return drift, bool(judged and abs(drift) <= tolerance)


def step_error_pct(edges, errors, response, start, final):
    """Largest gap between a measured phase-error trajectory and final + (start - final) response(t).

    response gives the model's error after a unit phase step at times from the first edge. The gap
    is a share of the step, start - final.
    """
    edges, errors = _errors(edges, errors)
    step = start - final
    if step == 0:
        raise ValueError("no phase step")
    model = final + step * np.asarray(response(edges - edges[0]), float)
    if model.shape != errors.shape or not np.all(np.isfinite(model)):
        raise ValueError("the model response does not match the edges")
    return float(100 * np.abs(errors - model).max() / abs(step))


def divide_ratio(time, difference, ref_edges, first, cycles=10):
    """Rising zero crossings of the tank difference per reference cycle, from ref edge first on."""
    ref_edges = np.asarray(ref_edges, float)
    if first < 0 or first + cycles >= ref_edges.size:
        raise ValueError(f"reference edges {first} to {first + cycles} are not in the run")
    start, stop = ref_edges[first], ref_edges[first + cycles]
    if start < time[0] or stop > time[-1]:
        raise ValueError("the counting window lies outside the run")
    rises = crossings(time, difference, 0.0)
    return float(np.count_nonzero((rises >= start) & (rises < stop)) / cycles)


def correction_sign(start_error, vctrl_before, vctrl_after, gain):
    """1 when the tuning voltage moved so as to shrink the phase error, given the VCO gain's sign.

    A lagging feedback edge (positive error) needs a faster VCO.
    """
    values = np.array([start_error, vctrl_before, vctrl_after, gain], float)
    if not np.all(np.isfinite(values)):
        raise ValueError("values must be finite")
    change = np.sign(vctrl_after - vctrl_before) * np.sign(gain)
    return int(start_error != 0 and change == np.sign(start_error))


def pump_current(time, current, edges, errors, cycles, settled):
    """Pump current from the charge of each reference cycle against its phase error less the settled error.

    current is the net pump current into vctrl. The charge is taken from half a cycle before each
    reference edge to half a cycle after, so a pulse on either side of the edge is counted whole. A
    cycle at the settled error carries no net charge, so the fit goes through that point. A free
    intercept fitted over the first cycles, whose errors lie close together, read 153 uA at tt
    against about 200 uA from the charge of each cycle.
    """
    time, current = _checked(time, current)
    edges, errors = _errors(edges, errors)
    if edges.size < cycles + 2 or cycles < 3:
        raise ValueError(f"{cycles} cycles asked of {edges.size} edges")
    if not np.isfinite(settled):
        raise ValueError("the settled error is not a number")
    half = np.diff(edges).mean() / 2
    charge = np.array([_integral(time, current, edge - half, edge + half) for edge in edges[1:cycles + 1]])
    offsets = errors[1:cycles + 1] - settled
    if not np.any(offsets):
        raise ValueError("every fitted cycle lies at the settled error")
    return float(np.sum(charge * offsets) / np.sum(offsets ** 2))


def _integral(time, values, start, stop):
    return average(time, values, start, stop) * (stop - start)
