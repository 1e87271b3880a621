# ------------------------------------------------------------------------------
# calibration.py  Band search and pump trim rule of the sequencer
# ------------------------------------------------------------------------------

"""The one calibration rule, shared by kc_control's reference, the model and the loop bench.

Counts are divider edges over whole reference cycles, as the logic sees them. The
rule is written in counts so that the logic, which has no multiplier or divider, can
be checked against it bit for bit.
"""

import math
from dataclasses import dataclass, field

# Reference and counting windows (Kohlinkclock architecture, section 3)
REF_HZ = 50e6
SEARCH_CYCLES = 64
GAIN_CYCLES = 256
SETTLE_CYCLES = 64
BAND_BITS = 5
BANDS = 1 << BAND_BITS
MODULI = {12: 6, 14: 7, 16: 8}

# The search accepts a final band whose count at vmid is at most this far from the target
BAND_WINDOW_COUNTS = 4

# Gain step, pump trim and crossover target (Kohlinkclock architecture, section 4)
GAIN_STEP_V = 0.15
CROSSOVER_HZ = 2.35e6
FILTER_R = 20e3
TRIM_UNIT_A = 0.75e-6
TRIM_OFFSET = 12
TRIM_CODES = 32

# Icp = 2 pi fc * GAIN_CYCLES * 2 * GAIN_STEP / (F_REF * R * delta_count), N cancels.
# In trim units this is TRIM_NUMERATOR / delta_count.
TRIM_NUMERATOR = (2 * math.pi * CROSSOVER_HZ * GAIN_CYCLES * 2 * GAIN_STEP_V
                  / (REF_HZ * FILTER_R * TRIM_UNIT_A))


class CalibrationError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def divider_count(ring_hz, n, cycles):
    """Whole divider edges in a window of reference cycles."""
    if n not in MODULI:
        raise CalibrationError(f"N must be one of {sorted(MODULI)}, not {n}")
    if not ring_hz > 0:
        raise CalibrationError(f"ring frequency must be positive, not {ring_hz}")
    return int(math.floor(cycles * ring_hz / (n * REF_HZ)))


def target_count(cycles=SEARCH_CYCLES):
    return cycles


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

def band_search(count_at):
    """Five-step binary search, then the nearer of the two bands about the target.

    Band 0 is the fastest. The search finds the slowest band whose count at vmid reaches the
    target and the next slower band, whose count a check window takes unless the last trial
    was that band, and keeps the one whose count lies nearer the target, the slower one on a
    tie. count_at(band) returns the count over SEARCH_CYCLES at vmid. Returns the band, its
    count and the counts taken, as (band, count) in order.
    """
    trials = []
    code = 0
    fast_count = None
    for bit in reversed(range(BAND_BITS)):
        trial = code | (1 << bit)
        count = count_at(trial)
        trials.append((trial, count))
        if count >= target_count():
            code = trial
            fast_count = count

    if fast_count is None:
        # No trial reached the target: band 1 was the last trial, band 0 is counted
        slow_band, slow_count = trials[-1]
        fast_count = count_at(0)
        trials.append((0, fast_count))
        if fast_count < target_count():
            return 0, fast_count, trials
    elif code == BANDS - 1:
        return code, fast_count, trials
    else:
        slow_band = code + 1
        if trials[-1][0] == slow_band:
            slow_count = trials[-1][1]
        else:
            slow_count = count_at(slow_band)
            trials.append((slow_band, slow_count))

    if target_count() - slow_count <= fast_count - target_count():
        return slow_band, slow_count, trials
    return slow_band - 1, fast_count, trials


def band_ok(count):
    """The search's band brings the count within the window about the target."""
    return abs(count - target_count()) <= BAND_WINDOW_COUNTS


def trim_from_counts(count_low, count_high):
    """Trim code from the counts over GAIN_CYCLES at vmid - and + GAIN_STEP_V.

    Returns (code, in_table). Out of the table the code is clamped and in_table is False.
    """
    delta = count_high - count_low
    if delta <= 0:
        return TRIM_CODES - 1, False
    # Round half up, in integers: code + offset = floor((2 * numerator / delta + 1) / 2)
    units = math.floor(TRIM_NUMERATOR / delta + 0.5)
    code = units - TRIM_OFFSET
    if 0 <= code < TRIM_CODES:
        return code, True
    return min(TRIM_CODES - 1, max(0, code)), False


def trim_thresholds():
    """Smallest delta count that gives each code or lower: the table that the logic holds.

    Code c is chosen while delta >= thresholds[c], scanning from the highest code down;
    thresholds[31] is the least delta in the table.
    """
    table = []
    for code in range(TRIM_CODES):
        units = code + TRIM_OFFSET
        # floor(K / d + 0.5) <= units  <=>  K / d < units + 0.5  <=>  d > K / (units + 0.5)
        table.append(math.floor(TRIM_NUMERATOR / (units + 0.5)) + 1)
    return table


def trim_from_gain(n, gain_hz_per_v):
    """Trim for the crossover target from N and a ring gain (the continuous form of the rule)."""
    icp = n * 2 * math.pi * CROSSOVER_HZ / (gain_hz_per_v * FILTER_R)
    return int(min(TRIM_CODES - 1, max(0, round(icp / TRIM_UNIT_A - TRIM_OFFSET))))


def icp_of_code(code):
    return TRIM_UNIT_A * (code + TRIM_OFFSET)


# ------------------------------------------------------------------------------
# Whole sequence
# ------------------------------------------------------------------------------

@dataclass
class Calibration:
    n: int
    band: int
    trim: int
    failed: bool
    reason: str = ""
    search_counts: list = field(default_factory=list)
    gain_counts: tuple = (0, 0)

    @property
    def gain_hz_per_v(self):
        low, high = self.gain_counts
        return (high - low) * self.n * REF_HZ / (GAIN_CYCLES * 2 * GAIN_STEP_V)


def calibrate(frequency, n, vmid):
    """Band search at vmid, then the gain count and trim, from frequency(band, vctrl) in Hz."""
    band, count, trials = band_search(lambda b: divider_count(frequency(b, vmid), n, SEARCH_CYCLES))
    low = divider_count(frequency(band, vmid - GAIN_STEP_V), n, GAIN_CYCLES)
    high = divider_count(frequency(band, vmid + GAIN_STEP_V), n, GAIN_CYCLES)
    trim, in_table = trim_from_counts(low, high)
    reasons = []
    if not band_ok(count):
        reasons.append(f"no band brings the count within the window (band {band}, count {count})")
    if not in_table:
        reasons.append(f"gain count {high - low} is outside the trim table")
    return Calibration(n=n, band=band, trim=trim, failed=bool(reasons), reason="; ".join(reasons),
                       search_counts=trials, gain_counts=(low, high))
