# ------------------------------------------------------------------------------
# spur.py  Control ripple harmonics and the reference spur
# ------------------------------------------------------------------------------

import math

import numpy as np

# Harmonics of the reference taken from the ripple
HARMONICS = 10

# Offset weights beyond this reach are an extrapolation too far to trust
WEIGHT_REACH = (-2.0, 3.0)


class SpurError(ValueError):
    pass


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise SpurError("time and value must be 1-D arrays of one length, at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpurError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time does not rise")
    return time, value


# ------------------------------------------------------------------------------
# Drift and its removal
# ------------------------------------------------------------------------------

def cycle_samples(time, value, start, period, cycles):
    """Value at start and at each of the following cycles, cycles + 1 points."""
    time, value = _waveform(time, value)
    if cycles < 2 or not period > 0:
        raise SpurError("drift needs at least two whole cycles")
    points = start + period * np.arange(cycles + 1)
    if points[0] < time[0] or points[-1] > time[-1]:
        raise SpurError("the cycles run outside the waveform")
    return points, np.interp(points, time, value)


def drift(time, value, start, period, cycles):
    """Slope in V/s of the line through the value once a cycle."""
    points, samples = cycle_samples(time, value, start, period, cycles)
    return float(np.polyfit(points, samples, 1)[0])


def zero_drift_weight(slope_a, slope_b):
    """Weight w for which run a plus w times (b - a) has no drift.

    The pump's charge is linear in the UP width over a step of tens of picoseconds and the
    filter is linear, so two runs at two offsets combine into the run at the offset of lock.
    """
    if not (math.isfinite(slope_a) and math.isfinite(slope_b)):
        raise SpurError("drifts must be finite")
    if slope_a == slope_b:
        raise SpurError("the two runs drift alike, so the offset does not move the charge")
    weight = slope_a / (slope_a - slope_b)
    if not WEIGHT_REACH[0] <= weight <= WEIGHT_REACH[1]:
        raise SpurError(f"lock lies at weight {weight:.2f}, too far outside the two runs")
    return weight


def lock_offset_estimate(offset_s, slope_v_per_s, period_s, capacitance_f, icp_a, least_s):
    """Offset at which a run drifting by slope would not drift, at least least_s away.

    A net charge Q a cycle raises the node of total capacitance C by Q / C a cycle, and one
    second more of UP brings Icp more charge.
    """
    if not (period_s > 0 and capacitance_f > 0 and icp_a > 0 and least_s > 0):
        raise SpurError("period, capacitance, Icp and the least step must be positive")
    if not math.isfinite(slope_v_per_s):
        raise SpurError("drift must be finite")
    step = -slope_v_per_s * period_s * capacitance_f / icp_a
    if abs(step) > period_s / 4:
        raise SpurError(f"the drift points {step * 1e9:.2f} ns away, out of any lock")
    if abs(step) < least_s:
        step = least_s if step >= 0 else -least_s
    return offset_s + step


# ------------------------------------------------------------------------------
# Harmonics
# ------------------------------------------------------------------------------

def harmonic_amplitudes(time, value, fundamental, start, cycles, count=HARMONICS):
    """Peak amplitude of each harmonic 1..count over whole cycles, under a Hann window.

    The line through the value once a cycle is removed first, so a slow drift does not leak
    into the harmonics. Each harmonic falls on a bin, where the window's gain is one half.
    """
    time, value = _waveform(time, value)
    if not fundamental > 0:
        raise SpurError(f"fundamental must be positive, not {fundamental}")
    period = 1 / fundamental
    points, samples = cycle_samples(time, value, start, period, cycles)
    stop = points[-1]
    slope, intercept = np.polyfit(points - start, samples, 1)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    if grid.size < 8 * count:
        raise SpurError(f"{grid.size} points over the window cannot give {count} harmonics")
    v = np.interp(grid, time, value) - (intercept + slope * (grid - start))
    span = stop - start
    window = 0.5 * (1 - np.cos(2 * math.pi * (grid - start) / span))
    amplitudes = np.empty(count)
    for k in range(1, count + 1):
        phasor = v * window * np.exp(-2j * math.pi * k * fundamental * (grid - start))
        integral = np.trapezoid(phasor, grid)
        amplitudes[k - 1] = 2 * abs(integral) / (0.5 * span)
    return amplitudes


# ------------------------------------------------------------------------------
# Narrowband FM
# ------------------------------------------------------------------------------

def fm_spur_dbc(gain_hz_per_v, amplitude_v, offset_hz):
    """Level of each sideband of a carrier whose control carries a sine of amplitude_v at offset_hz.

    The modulation index is K A / f_m, and for a small index each sideband stands at half of
    it against the carrier (Haykin, Communication Systems, its section on narrow-band
    frequency modulation).
    """
    if not (gain_hz_per_v > 0 and offset_hz > 0):
        raise SpurError("gain and offset must be positive")
    if not amplitude_v > 0:
        raise SpurError(f"ripple amplitude must be positive, not {amplitude_v}")
    index = gain_hz_per_v * amplitude_v / offset_hz
    return 20 * math.log10(index / 2)


def worst_spur(gain_hz_per_v, amplitudes, fundamental):
    """Highest spur over the harmonics: (dBc, harmonic number, every level)."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size == 0:
        raise SpurError("no harmonics")
    levels = [fm_spur_dbc(gain_hz_per_v, a, k * fundamental) for k, a in enumerate(amplitudes, start=1)]
    worst = int(np.argmax(levels))
    return levels[worst], worst + 1, levels


# ------------------------------------------------------------------------------
# Sample capacitor during UP
# ------------------------------------------------------------------------------

def source_slope_ratio(time, cs, start, peak_time, early=(0.2, 0.4), late=(0.8, 0.95)):
    """Cs slope just before its peak over its slope early in its rise, from level crossings.

    Cs is isolated while UP charges it, so its slope is the source's current over Cs. The
    levels are shares of the rise from Cs at start to its peak, so the steering edges at
    both ends stay out.
    """
    time, cs = _waveform(time, cs)
    if not start < peak_time <= time[-1]:
        raise SpurError("the peak must follow the start within the waveform")
    keep = (time >= start) & (time <= peak_time)
    t, v = time[keep], cs[keep]
    base, top = float(np.interp(start, time, cs)), float(np.interp(peak_time, time, cs))
    if not top > base or t.size < 8:
        raise SpurError("Cs does not rise to its peak")
    slopes = []
    for low, high in (early, late):
        times = []
        for share in (low, high):
            level = base + share * (top - base)
            above = np.nonzero(v >= level)[0]
            k = int(above[0])
            if k == 0:
                raise SpurError(f"Cs starts above {share:.0%} of its rise")
            times.append(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
        slopes.append((high - low) * (top - base) / (times[1] - times[0]))
    return slopes[1] / slopes[0]
