# ------------------------------------------------------------------------------
# settling.py  Fits and lock figures of the settling run
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kohlinkclock import measure

# 10 to 90 % of a tanh edge spans 2 atanh(0.8) over its slope
TANH_RISE = 2 * math.atanh(0.8)


# ------------------------------------------------------------------------------
# Fits of the behavioural oscillator and dividers
# ------------------------------------------------------------------------------

def tuning_quadratic(volts, hertz):
    """Quadratic through three tuning points, about the middle one: (centre V, f Hz, Hz/V, Hz/V^2)."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.shape != (3,) or hertz.shape != (3,):
        raise measure.MeasurementError("the tuning fit needs exactly three points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
        raise measure.MeasurementError("tuning points hold NaN or infinite values")
    order = np.argsort(volts)
    volts, hertz = volts[order], hertz[order]
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0) or hertz[0] <= 0:
        raise measure.MeasurementError(f"tuning points do not rise with vctrl: {hertz / 1e6} MHz")
    centre = float(volts[1])
    curvature, slope, value = np.polyfit(volts - centre, hertz, 2)
    # The curve must keep rising over the points, or the loop has no single lock voltage
    for volt in (volts[0], volts[-1]):
        if slope + 2 * curvature * (volt - centre) <= 0:
            raise measure.MeasurementError("fitted tuning curve does not rise over its points")
    return centre, float(value), float(slope), float(curvature)


def quadratic_at(fit, vctrl):
    centre, value, slope, curvature = fit
    offset = np.asarray(vctrl, dtype=float) - centre
    return value + slope * offset + curvature * offset ** 2


def rise_times(time, value, low, high):
    """10 to 90 % times of every whole rising edge between the low and high levels."""
    if not low < high:
        raise measure.MeasurementError(f"low level {low} is not below high level {high}")
    starts = measure.crossings(time, value, low, "rise")
    ends = measure.crossings(time, value, high, "rise")
    widths = []
    previous = -math.inf
    for end in ends:
        before = starts[(starts < end) & (starts > previous)]
        if before.size:
            widths.append(end - before[-1])
        previous = end
    if not widths:
        raise measure.MeasurementError("no whole rising edge")
    return np.array(widths)


def edge_delays(clock_edges, later_edges):
    """Time from the latest clock edge before each later edge; later edges with none before are dropped."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    later_edges = np.asarray(later_edges, dtype=float)
    if clock_edges.size == 0 or later_edges.size == 0:
        raise measure.MeasurementError("no edges to time")
    if np.any(np.diff(clock_edges) <= 0):
        raise measure.MeasurementError("clock edges are not in time order")
    index = np.searchsorted(clock_edges, later_edges, side="left") - 1
    keep = index >= 0
    if not np.any(keep):
        raise measure.MeasurementError("no clock edge precedes the later edges")
    return later_edges[keep] - clock_edges[index[keep]]


def clock_shape(rise_s, high_s, period_s):
    """Gain K and threshold c of (1 + tanh(K (sin(2 pi phase) - c))) / 2 for a clock of that rise and high time.

    The clock is high while the sine is above c, so c = cos(pi d) for a duty d, and near a
    crossing the sine moves at 2 pi sin(pi d) per period, which sets K for the rise time.
    """
    if not (rise_s > 0 and high_s > 0 and period_s > 0):
        raise measure.MeasurementError(f"rise {rise_s}, high {high_s} and period {period_s} must be positive")
    duty = high_s / period_s
    if not 0.05 <= duty <= 0.95:
        raise measure.MeasurementError(f"duty {duty:.3f} is outside 0.05 to 0.95")
    if rise_s > 0.05 * period_s:
        raise measure.MeasurementError(f"rise {rise_s:.3e} s is over 5 % of the period")
    gain = TANH_RISE * period_s / (2 * math.pi * math.sin(math.pi * duty) * rise_s)
    return gain, math.cos(math.pi * duty)


def divider_fit(time, ring, div, rail, n, after, min_high):
    """Divider delay, edge and high time, and ring frequency, over the whole divider periods after a time.

    ring is the ring's differential output and div the counter's output on a rail of that
    voltage, timed at mid-rail. The delay runs from the latest rising ring crossing before each
    divider edge, and every divider period must hold exactly n ring cycles.
    """
    level = rail / 2
    time = np.asarray(time, dtype=float)
    div = np.asarray(div, dtype=float)
    ring_edges = measure.crossings(time, ring, 0.0, "rise")
    rises = measure.wide_pulse_starts(time, div, level, min_high)
    rises = rises[rises > after]
    if rises.size < 3:
        raise measure.MeasurementError(f"{rises.size} divider edges after {after * 1e9:.1f} ns, expected at least 3")
    counts = measure.cycle_counts(rises, ring_edges)
    if measure.count_error(counts, n):
        raise measure.MeasurementError(f"divider periods hold {counts.tolist()} ring cycles, not {n}")
    starts, highs = measure.pulses(time, div, level)
    highs = highs[(starts > after) & (highs >= min_high)]
    late = time > after
    edges = rise_times(time[late], div[late], 0.1 * rail, 0.9 * rail)
    inside = ring_edges[(ring_edges >= rises[0]) & (ring_edges <= rises[-1])]
    return {
        "delay_s": float(np.median(edge_delays(ring_edges, rises))),
        "rise_s": float(np.median(edges)),
        "high_s": float(np.median(highs)),
        "ring_hz": float((inside.size - 1) / (inside[-1] - inside[0])),
        "start_s": float(rises[0]),
        "stop_s": float(rises[-1]),
    }


# ------------------------------------------------------------------------------
# Lock figures over the window
# ------------------------------------------------------------------------------

def drift_per_cycle(offsets):
    """Slope of a straight line through the offsets against their cycle number."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3:
        raise measure.MeasurementError("a drift needs at least three offsets")
    if not np.all(np.isfinite(offsets)):
        raise measure.MeasurementError("offsets hold NaN or infinite values")
    slope, _ = np.polyfit(np.arange(offsets.size), offsets, 1)
    return float(slope)


def settle_time(edge_times, offsets, lock, tolerance, release):
    """Time from release to the last edge whose offset is more than tolerance from lock; zero if none."""
    edge_times = np.asarray(edge_times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if edge_times.size == 0 or edge_times.shape != offsets.shape:
        raise measure.MeasurementError("edge times and offsets must be non-empty and of one length")
    after = edge_times > release
    if not np.any(after):
        raise measure.MeasurementError("no divider edge after release")
    away = edge_times[after][np.abs(offsets[after] - lock) > tolerance]
    return float(away[-1] - release) if away.size else 0.0


def window_offsets(edge_times, offsets, start, stop, count):
    """Exactly count offsets whose edges fall in [start, stop)."""
    edge_times = np.asarray(edge_times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    keep = (edge_times >= start) & (edge_times < stop)
    if np.count_nonzero(keep) != count:
        raise measure.MeasurementError(f"{np.count_nonzero(keep)} divider edges in the window, expected {count}")
    return edge_times[keep], offsets[keep]


def margin_to_window(value, low, high):
    """Distance of value inside low..high, negative outside."""
    if not low < high:
        raise measure.MeasurementError(f"window {low}..{high} is empty")
    return float(min(value - low, high - value))


@dataclass
class Schedule:
    """Reference edges as placed, the release, and the edges that mark the start and the window.

    The divider edge nearest edges[placed] plus the lock offset carries the start error, the
    one after edges[placed + 1] is the detector's first, and the window runs from
    edges[window_first] to the last edge.
    """
    edges: np.ndarray
    release: float
    placed: int
    window_first: int

    @property
    def window(self):
        period = float(np.median(np.diff(self.edges)))
        return self.edges[self.window_first] - period / 2, self.edges[-1] + period / 2

    @property
    def window_cycles(self):
        return len(self.edges) - self.window_first


def lock_figures(wave, ref_level, rail, schedule, lock_model, control_low, control_high, settled_within):
    """Lock figures of a settling run, and its divider edges after release with their offsets.

    wave holds time, ref, div, up, rst and vctrl; the detector's outputs and the divider swing
    on the rail, the reference to twice ref_level. Every placed reference edge must be in the
    run, and the window must hold exactly one divider edge, UP pulse and reset pulse a cycle.
    """
    time = np.asarray(wave["time"], dtype=float)
    edges = np.asarray(schedule.edges, dtype=float)
    period = float(np.median(np.diff(edges)))
    ref_edges = measure.crossings(time, wave["ref"], ref_level, "rise")
    if ref_edges.size != edges.size or np.max(np.abs(ref_edges - edges)) > period / 4:
        raise measure.MeasurementError(f"{ref_edges.size} reference edges in the run, expected {edges.size}")
    div_edges = measure.crossings(time, wave["div"], rail / 2, "rise")
    edge_times, offsets = measure.edge_offsets(ref_edges, div_edges)

    def near(index):
        pick = np.abs(edge_times - offsets - ref_edges[index]) < period / 4
        if np.count_nonzero(pick) != 1:
            raise measure.MeasurementError(f"{np.count_nonzero(pick)} divider edges at reference edge {index}")
        return float(offsets[pick][0])

    start, stop = schedule.window
    count = schedule.window_cycles
    _, window = window_offsets(edge_times, offsets, start, stop, count)
    lock = float(np.mean(window))

    up_starts, up_widths = measure.pulses(time, wave["up"], rail / 2)
    rst_starts, rst_widths = measure.pulses(time, wave["rst"], rail / 2)
    up_window = up_widths[(up_starts >= start) & (up_starts < stop)]
    rst_window = rst_widths[(rst_starts >= start) & (rst_starts < stop)]
    if up_window.size != count or rst_window.size != count:
        raise measure.MeasurementError(f"{up_window.size} UP and {rst_window.size} reset pulses in the window, "
                                       f"expected {count} of each")
    vctrl = float(np.mean(np.asarray(wave["vctrl"], dtype=float)[(time >= start) & (time < stop)]))

    values = {
        "phase_wander_ps": measure.peak_to_peak(window) * 1e12,
        "up_reset_ratio": measure.pulse_ratio(up_window, rst_window),
        "drift_ps_per_cycle": drift_per_cycle(window) * 1e12,
        "lock_offset_ps": lock * 1e12,
        "model_lock_offset_ps": lock_model * 1e12,
        "vctrl_margin_mv": margin_to_window(vctrl, control_low, control_high) * 1e3,
        "settle_us": settle_time(edge_times, offsets, lock, settled_within, schedule.release) * 1e6,
        "vctrl_v": vctrl,
        "reset_ps": float(np.mean(rst_window)) * 1e12,
        "reset_spread_ps": measure.peak_to_peak(rst_window) * 1e12,
        "up_ps": float(np.mean(up_window)) * 1e12,
        "start_error_ps": (near(schedule.placed) - lock_model) * 1e12,
        "first_cycle_error_ps": (near(schedule.placed + 1) - lock_model) * 1e12,
    }
    after = edge_times > schedule.release
    return values, (edge_times[after], offsets[after])


# ------------------------------------------------------------------------------
# Restart at the seam
# ------------------------------------------------------------------------------

def read_last_point(path):
    """Every variable of a binary ngspice rawfile of real data, by name, at its last point."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"no rawfile {path}")
    with open(path, "rb") as raw:
        head = b""
        while b"Binary:\n" not in head:
            chunk = raw.read(1 << 16)
            if not chunk:
                raise measure.MeasurementError(f"{path} is not a binary rawfile")
            head += chunk
        header = head[:head.index(b"Binary:\n")].decode(errors="replace").splitlines()
        data_start = head.index(b"Binary:\n") + len(b"Binary:\n")
        fields = {}
        for line in header:
            key, _, value = line.partition(":")
            if key in ("Flags", "No. Variables", "No. Points"):
                fields[key] = value.strip()
        if len(fields) != 3 or "complex" in fields["Flags"]:
            raise measure.MeasurementError(f"{path} has no real data header")
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = next((k for k, line in enumerate(header) if line.startswith("Variables:")), None)
        if start is None:
            raise measure.MeasurementError(f"{path} lists no variables")
        variables = [line.split() for line in header[start + 1:start + 1 + count]]
        if len(variables) != count or any(len(words) < 3 or words[0] != str(k) for k, words in enumerate(variables)):
            raise measure.MeasurementError(f"{path} has a garbled variable list")
        size = path.stat().st_size
        if points < 1 or size != data_start + 8 * count * points:
            raise measure.MeasurementError(f"{path} holds {size - data_start} bytes of data, expected "
                                           f"{count} x {points} values")
        raw.seek(size - 8 * count)
        last = np.frombuffer(raw.read(8 * count), dtype="<f8")
    if not np.all(np.isfinite(last)):
        raise measure.MeasurementError(f"{path} ends on NaN or infinite values")
    return {words[1]: (words[2], float(value)) for words, value in zip(variables, last)}


def node_state(variables):
    """Node voltages that .ic can set, by node name: no branch currents, device-internal nodes or scale."""
    state = {}
    for name, (kind, value) in variables.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind == "voltage" and "#" not in node and node != "time":
            state[node] = value
    if not state:
        raise measure.MeasurementError("no node voltages in the state")
    return state


def join_at_seam(first, second, seam):
    """One record of a run that ends at seam and of its restart there, and every wave's jump at the seam.

    The restart's time runs from zero at the seam. Its first point, the restart's operating
    point, is dropped from the record.
    """
    if set(first) != set(second) or "time" not in first:
        raise measure.MeasurementError("the two runs hold different waves")
    first_time = np.asarray(first["time"], dtype=float)
    second_time = np.asarray(second["time"], dtype=float)
    if first_time.size < 2 or second_time.size < 2:
        raise measure.MeasurementError("a run holds fewer than two points")
    # wrdata gives nine digits, so the times of the two records meet to within 0.1 ps
    if abs(first_time[-1] - seam) > 1e-13 or second_time[0] != 0.0:
        raise measure.MeasurementError(f"the runs do not meet at {seam:.6e} s: the first ends at "
                                       f"{first_time[-1]:.6e} s and the second starts at {second_time[0]:.6e} s")
    jumps = {name: float(second[name][0] - first[name][-1]) for name in first if name != "time"}
    record = {name: np.concatenate([np.asarray(first[name], dtype=float), np.asarray(second[name], dtype=float)[1:]])
              for name in first if name != "time"}
    record["time"] = np.concatenate([first_time, second_time[1:] + seam])
    return record, jumps


# ------------------------------------------------------------------------------
# Worst of several N
# ------------------------------------------------------------------------------

WORST_RULES = ("largest", "smallest", "largest_magnitude")


def worst_key(values, rule):
    """Key of the worst value: the largest, the smallest or the largest in magnitude."""
    if not values:
        raise measure.MeasurementError("no values to choose from")
    if rule not in WORST_RULES:
        raise measure.MeasurementError(f"unknown rule {rule!r}")
    for key, value in values.items():
        if not math.isfinite(value):
            return key
    if rule == "largest":
        return max(values, key=lambda key: values[key])
    if rule == "smallest":
        return min(values, key=lambda key: values[key])
    return max(values, key=lambda key: abs(values[key]))
