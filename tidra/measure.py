import numpy as np


class MeasureError(ValueError):
    pass


def _samples(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D and of equal length")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, value


def edge_times(time, value, threshold, rising=True):
    """Crossing times of threshold, linearly interpolated between samples."""
    time, value = _samples(time, value)
    above = value >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency from a train of like edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a frequency needs two or more edges")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasureError("edges are not in time order")
    return (edges.size - 1) / span


def phase_errors(ref_edges, div_edges):
    """DIV minus REF at each reference edge that has a divider edge within half a period.

    Positive means the divider edge is late, so the DCO is slow.
    Returns (reference edge times, errors); reference edges with no divider edge near them are dropped.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 2 or div_edges.size < 1:
        raise MeasureError("phase errors need two reference edges and one divider edge")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(div_edges) <= 0):
        raise MeasureError("edges are not in time order")
    half = 0.5 * np.median(np.diff(ref_edges))
    nearest = np.clip(np.searchsorted(div_edges, ref_edges), 1, max(div_edges.size - 1, 1))
    before = div_edges[nearest - 1]
    after = div_edges[np.minimum(nearest, div_edges.size - 1)]
    pick = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    error = pick - ref_edges
    keep = np.abs(error) < half
    return ref_edges[keep], error[keep]


def held_cycles(ref_edges, flag_time, flag_value, threshold):
    """Reference edges at the end of the run at which the flag was high without a break."""
    flag_time, flag_value = _samples(flag_time, flag_value)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size == 0:
        raise MeasureError("no reference edges")
    inside = ref_edges[(ref_edges >= flag_time[0]) & (ref_edges <= flag_time[-1])]
    if inside.size == 0:
        raise MeasureError("no reference edge falls inside the flag waveform")
    high = np.interp(inside, flag_time, flag_value) >= threshold
    if high.all():
        return int(high.size)
    return int(high.size - 1 - np.nonzero(~high)[0][-1])


def locked(ref_edges, flag_time, flag_value, threshold, cycles):
    """1 when the lock flag has been high at each of the last `cycles` reference edges."""
    if cycles < 1:
        raise MeasureError("cycles must be positive")
    return int(held_cycles(ref_edges, flag_time, flag_value, threshold) >= cycles)


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply between start and stop, from the source's current.

    ngspice gives a source's branch current flowing into its positive terminal, so a supply that
    delivers power shows a negative current; the power returned is positive for a load.
    """
    time, current = _samples(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    charge = np.trapezoid(values, grid)
    return -volts * charge / (stop - start)


def window_peak_to_peak(times, values, start, stop):
    """Largest less smallest of the values whose times lie in [start, stop]."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasureError("times and values must be 1-D and of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("a time or value is NaN or infinite")
    if not start < stop:
        raise MeasureError("the window is empty")
    inside = values[(times >= start) & (times <= stop)]
    if inside.size < 2:
        raise MeasureError("fewer than two values in the window")
    return float(inside.max() - inside.min())


def correction(errors, drift):
    """Phase error less the open-loop trajectory, at each reference cycle.

    The open-loop trajectory starts at the first error and moves by `drift` a cycle, which is what the
    phase would do with the codes held (drift is the divider period less the reference period).
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise MeasureError("a correction needs two or more cycles")
    if not (np.all(np.isfinite(errors)) and np.isfinite(drift)):
        raise MeasureError("a phase error or the drift is NaN or infinite")
    return errors - (errors[0] + drift * np.arange(errors.size))


def model_error_pct(transistor, model):
    """Largest difference of the model's correction from the transistors', in percent of the transistors'
    correction at the end of the window."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape or transistor.size < 2:
        raise MeasureError("the two corrections must be 1-D, of equal length and two cycles or more")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("a correction is NaN or infinite")
    if transistor[-1] == 0:
        raise MeasureError("the transistor run made no correction by the end of the window")
    return float(100 * np.max(np.abs(model - transistor)) / abs(transistor[-1]))


def cycle_counts(clock_edges, div_edges):
    """Clock edges in each divider period, from one divider edge up to the next."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size < 2:
        raise MeasureError("a count needs two or more divider edges")
    if np.any(np.diff(clock_edges) <= 0) or np.any(np.diff(div_edges) <= 0):
        raise MeasureError("edges are not in time order")
    if clock_edges.size == 0 or clock_edges[0] > div_edges[0] or clock_edges[-1] < div_edges[-1]:
        raise MeasureError("the clock edges do not span the divider edges")
    return np.diff(np.searchsorted(clock_edges, div_edges))


def rise_times(time, value, low, high):
    """Time from each rising crossing of low to the next rising crossing of high."""
    if not low < high:
        raise MeasureError("the low level must lie below the high level")
    starts = edge_times(time, value, low)
    ends = edge_times(time, value, high)
    if starts.size == 0 or ends.size == 0:
        raise MeasureError("no rising edge crosses both levels")
    after = np.searchsorted(ends, starts)
    keep = after < ends.size
    if not np.any(keep):
        raise MeasureError("no rising edge crosses both levels")
    return ends[after[keep]] - starts[keep]
