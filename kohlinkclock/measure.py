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


def output_cycles(ref_edges, out_edges):
    """Output cycles in each reference cycle, to a fraction of a cycle.

    The output's phase at each reference edge is interpolated between the output edges
    around it, so an output edge that moves across a reference edge while the loop corrects
    its phase does not read as a whole cycle gained or lost.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if ref_edges.size < 2 or out_edges.size < 2:
        raise MeasurementError("need at least two reference edges and two output edges")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(out_edges) <= 0):
        raise MeasurementError("edges are not in time order")
    if ref_edges[0] < out_edges[0] or ref_edges[-1] >= out_edges[-1]:
        raise MeasurementError("reference edges reach beyond the output edges")
    phase = np.interp(ref_edges, out_edges, np.arange(out_edges.size, dtype=float))
    return np.diff(phase)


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


def wide_pulse_starts(time, value, level, min_width, open_end=False):
    """Start times of the high pulses at least min_width wide.

    A single output row of the simulator that jumps across the level at a time-step
    breakpoint reads as a pulse of zero width, which a clock edge count must not take.
    With open_end, a pulse still high at the end of the record counts once it has lasted
    min_width.
    """
    if not min_width > 0:
        raise MeasurementError(f"minimum pulse width must be positive, not {min_width}")
    starts, widths = pulses(time, value, level)
    starts = starts[widths >= min_width] if starts.size else starts
    if open_end:
        time, value = _waveform(time, value)
        rises = crossings(time, value, level, "rise")
        if value[-1] >= level and rises.size and time[-1] - rises[-1] >= min_width:
            starts = np.r_[starts, rises[-1]]
    return starts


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


# ------------------------------------------------------------------------------
# Locked runs: edge pairs, charge a cycle, lock offset and correction
# ------------------------------------------------------------------------------

def paired_offsets(ref_edges, div_edges):
    """Offset of the one divider edge within half a period of each reference edge.

    Every reference edge must find exactly one, so a slipped or doubled divider edge fails.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 2 or np.any(np.diff(ref_edges) <= 0):
        raise MeasurementError("need at least two reference edges in time order")
    if div_edges.size == 0 or np.any(np.diff(div_edges) <= 0):
        raise MeasurementError("divider edges are missing or out of time order")
    half = np.min(np.diff(ref_edges)) / 2
    offsets = np.empty(ref_edges.size)
    for k, ref in enumerate(ref_edges):
        near = div_edges[np.abs(div_edges - ref) < half]
        if near.size != 1:
            raise MeasurementError(f"{near.size} divider edges within half a period of the reference edge "
                                   f"at {ref * 1e9:.3f} ns")
        offsets[k] = near[0] - ref
    return offsets


def last_period(edges, intervals):
    """Mean interval over the last given number of intervals between edges."""
    edges = np.asarray(edges, dtype=float)
    if intervals < 1 or edges.size < intervals + 1:
        raise MeasurementError(f"{edges.size} edges hold fewer than {intervals} intervals")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges are not in time order")
    return float((edges[-1] - edges[-1 - intervals]) / intervals)


def interpolate_voltage(volts, hertz, target):
    """Voltage at which the line through two (voltage, frequency) points reaches the target."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.shape != (2,) or hertz.shape != (2,) or not np.all(np.isfinite(np.r_[volts, hertz])):
        raise MeasurementError("need two finite voltages and two finite frequencies")
    slope = (hertz[1] - hertz[0]) / (volts[1] - volts[0]) if volts[1] != volts[0] else 0.0
    if not slope > 0:
        raise MeasurementError(f"frequency does not rise with voltage ({hertz} Hz at {volts} V)")
    return float(volts[0] + (target - hertz[0]) / slope)


def interpolate_edges(edges_a, edges_b, weight, limit):
    """Edge times between two runs that differ in one input, edge by edge.

    The runs must hold the same edges, each moved by less than limit, or the edges do not
    correspond and the result fails.
    """
    edges_a = np.asarray(edges_a, dtype=float)
    edges_b = np.asarray(edges_b, dtype=float)
    if edges_a.size == 0 or edges_a.shape != edges_b.shape:
        raise MeasurementError(f"runs hold {edges_a.size} and {edges_b.size} edges")
    if np.max(np.abs(edges_b - edges_a)) >= limit:
        raise MeasurementError(f"edges of the two runs move by up to {np.max(np.abs(edges_b - edges_a)) * 1e9:.3f} ns")
    return edges_a + weight * (edges_b - edges_a)


def delivered_charges(time, current, voltage, bounds, capacitance=0.0):
    """Charge through a probe between consecutive bounds, plus the change of charge on a
    capacitance that sits between the source and the probe."""
    time, current = _waveform(time, current)
    _, voltage = _waveform(time, voltage)
    bounds = np.asarray(bounds, dtype=float)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasurementError("need at least two bounds in time order")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise MeasurementError("bounds are not inside the record")
    if not (np.isfinite(capacitance) and capacitance >= 0):
        raise MeasurementError(f"capacitance must be finite and not negative, not {capacitance}")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    charge = np.diff(np.interp(bounds, time, cumulative))
    return charge + capacitance * np.diff(np.interp(bounds, time, voltage))


def quiet_capacitance(time, current, voltage, spans):
    """Capacitance behind a probe, from spans in which nothing but that capacitance moves
    charge through it: the probe's charge over each span against the voltage's change, fitted
    with a steady leakage beside it."""
    time, current = _waveform(time, current)
    _, voltage = _waveform(time, voltage)
    spans = np.asarray(spans, dtype=float)
    if spans.ndim != 2 or spans.shape[1] != 2 or spans.shape[0] < 3:
        raise MeasurementError("need at least three (start, stop) spans")
    if np.any(spans[:, 1] <= spans[:, 0]) or spans.min() < time[0] or spans.max() > time[-1]:
        raise MeasurementError("spans must be rising and inside the record")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    charge = np.interp(spans[:, 1], time, cumulative) - np.interp(spans[:, 0], time, cumulative)
    change = np.interp(spans[:, 1], time, voltage) - np.interp(spans[:, 0], time, voltage)
    matrix = np.column_stack([-change, spans[:, 1] - spans[:, 0]])
    if np.linalg.matrix_rank(matrix) < 2:
        raise MeasurementError("the voltage does not move over the spans, so they give no capacitance")
    (capacitance, _), *_ = np.linalg.lstsq(matrix, charge, rcond=None)
    if not (np.isfinite(capacitance) and capacitance > 0):
        raise MeasurementError(f"spans give a capacitance of {capacitance:.3e} F")
    return float(capacitance)


def zero_charge_offset(offsets, charges, bracket=True):
    """Offset at which a straight line through (offset, charge) crosses zero, and its slope.

    The charge must rise with the offset, as the reference's lead lengthens UP. With bracket
    the zero must lie within the offsets, so it is never extrapolated.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasurementError("need offsets and charges of one length, at least two")
    if not np.all(np.isfinite(np.r_[offsets, charges])):
        raise MeasurementError("offsets or charges hold NaN or infinite values")
    if np.ptp(offsets) == 0:
        raise MeasurementError("every offset is the same")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise MeasurementError(f"net charge does not rise with the offset (slope {slope:.3e} C/s)")
    zero = -intercept / slope
    if bracket and not offsets.min() <= zero <= offsets.max():
        raise MeasurementError(f"zero charge at {zero * 1e12:.1f} ps lies outside the offsets "
                               f"{offsets.min() * 1e12:.1f} to {offsets.max() * 1e12:.1f} ps")
    return float(zero), float(slope)


def half_corrections(errors, step_at, shift):
    """Phase error removed over the two halves of a run whose reference is delayed by shift
    from cycle step_at on.

    errors[k] is cycle k's error against its own reference edge, so just before the shift
    the error is errors[step_at] + shift. The second half ends at the last cycle.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not 1 <= step_at < errors.size - 1:
        raise MeasurementError(f"a shift at cycle {step_at} does not split {errors.size} cycles in two")
    if not np.all(np.isfinite(errors)) or not np.isfinite(shift):
        raise MeasurementError("errors hold NaN or infinite values")
    return float(errors[0] - errors[step_at] - shift), float(errors[step_at] - errors[-1])


def farthest_from_one(ratios):
    """The ratio farthest from 1 by factor; a ratio of zero or the wrong sign is the farthest."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise MeasurementError("no ratios, or ratios that are not finite")
    distance = np.where(ratios > 0, np.abs(np.log(np.where(ratios > 0, ratios, 1.0))), np.inf)
    return float(ratios[int(np.argmax(distance))])


def correction_ratios(measured, predicted):
    """Measured over predicted correction for each half."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.size == 0 or measured.shape != predicted.shape:
        raise MeasurementError(f"{measured.size} measured and {predicted.size} predicted corrections")
    if not np.all(np.isfinite(np.r_[measured, predicted])) or np.any(predicted == 0):
        raise MeasurementError("a predicted correction is zero or not finite")
    return measured / predicted


# ------------------------------------------------------------------------------
# Power by block
# ------------------------------------------------------------------------------

# Mean probe currents, drawn positive: vdd pins, and the vreg pins of the blocks that the
# regulator feeds beside the ring and dividers
VDD_PROBES = ("bias", "regulator", "counter", "pump", "buffer")
VREG_PROBES = ("detector", "pump_vreg", "buffer_vreg")
BALANCE_TOLERANCE = 1e-3


def block_powers(vdd, currents, total):
    """Power from vdd by block; the vdd probes must account for the whole supply current.

    Current a block draws from vreg is counted at vdd, because the regulator passes it from
    vdd. The regulator's share keeps the ring and dividers, which are the rest of vreg's load.
    """
    missing = [name for name in VDD_PROBES + VREG_PROBES if name not in currents]
    if missing:
        raise MeasurementError(f"no probe current for {', '.join(missing)}")
    values = [currents[name] for name in VDD_PROBES + VREG_PROBES] + [total, vdd]
    if not all(np.isfinite(v) for v in values) or not vdd > 0 or not total > 0:
        raise MeasurementError("probe currents, supply current or vdd not finite and positive")
    drawn = sum(currents[name] for name in VDD_PROBES)
    if abs(drawn - total) > BALANCE_TOLERANCE * total:
        raise MeasurementError(f"vdd probes carry {drawn * 1e3:.4f} mA of the supply's {total * 1e3:.4f} mA")
    regulated = sum(currents[name] for name in VREG_PROBES)
    rest = currents["regulator"] + currents["counter"] - regulated
    if rest < 0:
        raise MeasurementError(f"vreg probes carry more than the regulator draws ({rest * 1e3:.4f} mA short)")
    return {"regulator": vdd * rest,
            "bias": vdd * currents["bias"],
            "detector": vdd * currents["detector"],
            "pump": vdd * (currents["pump"] + currents["pump_vreg"]),
            "buffer": vdd * (currents["buffer"] + currents["buffer_vreg"])}
