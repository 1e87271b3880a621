# ------------------------------------------------------------------------------
# measure.py  Edges, offsets, pulse widths and power from waveforms
# ------------------------------------------------------------------------------

import numpy as np


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise MeasurementError("time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasurementError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, value


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value crosses level on the given edge."""
    time, value = _waveform(time, value)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return t0 + fraction * (t1 - t0)


def edge_offsets(ref_edges, div_edges):
    """Divider edge time less the nearest reference edge, one value per divider edge.

    Positive means the reference leads. Divider edges before the first or after the
    last reference edge by more than half a period are dropped.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasurementError("fewer than two reference edges")
    if div_edges.size < 1:
        raise MeasurementError("no divider edges")
    period = np.median(np.diff(ref_edges))
    index = np.clip(np.searchsorted(ref_edges, div_edges), 1, ref_edges.size - 1)
    before = ref_edges[index - 1]
    after = ref_edges[index]
    nearest = np.where(div_edges - before <= after - div_edges, before, after)
    offset = div_edges - nearest
    keep = np.abs(offset) <= period / 2
    return div_edges[keep], offset[keep]


def last_cycles(times, values, count, period):
    """Values whose times fall in the last count periods of the record."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size == 0:
        raise MeasurementError("no values to window")
    start = times[-1] - (count - 0.5) * period
    keep = times >= start
    if np.count_nonzero(keep) < count:
        raise MeasurementError(f"only {np.count_nonzero(keep)} values in the last {count} cycles")
    return values[keep]


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values for peak-to-peak")
    return float(values.max() - values.min())


def cycle_counts(ref_edges, out_edges):
    """Output edges in each whole reference cycle, from one reference edge to the next."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasurementError("fewer than two reference edges")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(out_edges) <= 0):
        raise MeasurementError("edges are not in time order")
    below = np.searchsorted(out_edges, ref_edges, side="left")
    return np.diff(below)


def count_error(counts, n):
    """Largest difference between a cycle's count and N."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasurementError("no cycles to count")
    return int(np.max(np.abs(counts - n)))


def step_error(measured, predicted, step):
    """Largest difference of two step responses, as a share of the step."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.size == 0 or measured.size != predicted.size:
        raise MeasurementError(f"responses of {measured.size} and {predicted.size} cycles")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise MeasurementError("response holds NaN or infinite values")
    if step == 0:
        raise MeasurementError("step of zero")
    return float(np.max(np.abs(measured - predicted)) / abs(step))


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def pulses(time, value, level):
    """Start times and widths of every complete high pulse."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    starts, widths = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            starts.append(rise)
            widths.append(later[0] - rise)
    return np.array(starts), np.array(widths)


def wide_pulse_starts(time, value, level, min_width):
    """Start times of the high pulses at least min_width wide.

    A single output row of the simulator that jumps across the level at a time-step
    breakpoint reads as a pulse of zero width, which a clock edge count must not take.
    """
    if not min_width > 0:
        raise MeasurementError(f"minimum pulse width must be positive, not {min_width}")
    starts, widths = pulses(time, value, level)
    if starts.size == 0:
        return starts
    return starts[widths >= min_width]


def reset_delays(ref_edges, div_edges, up_falls):
    """Time from the later of the two input edges to each end of UP."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    delays = []
    for fall in np.asarray(up_falls, dtype=float):
        ref_before = ref_edges[ref_edges < fall]
        div_before = div_edges[div_edges < fall]
        if ref_before.size and div_before.size:
            delays.append(fall - max(ref_before[-1], div_before[-1]))
    if not delays:
        raise MeasurementError("no UP pulse follows both a reference and a divider edge")
    return np.array(delays)


def pulse_ratio(up_widths, rst_widths):
    """Mean UP width over mean reset width."""
    up_widths = np.asarray(up_widths, dtype=float)
    rst_widths = np.asarray(rst_widths, dtype=float)
    if up_widths.size == 0 or rst_widths.size == 0:
        raise MeasurementError("no UP or reset pulses")
    if np.mean(rst_widths) <= 0:
        raise MeasurementError("reset pulses have no width")
    return float(np.mean(up_widths) / np.mean(rst_widths))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def mean_power(time, current, supply, start, stop):
    """Mean of supply times current between start and stop (current drawn is positive)."""
    time, current = _waveform(time, current)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start}..{stop} is not inside the record")
    grid = np.linspace(start, stop, 20001)
    drawn = np.interp(grid, time, current)
    return float(supply * np.trapezoid(drawn, grid) / (stop - start))
