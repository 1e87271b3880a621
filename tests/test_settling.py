# ------------------------------------------------------------------------------
# test_settling.py  Known-answer tests of the settling run's fits and figures
# ------------------------------------------------------------------------------

import inspect
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kohlinkclock import measure, settling

PERIOD = 20e-9


def trapezoid(rises, high, stop, edge, step=1e-12, level=1.5):
    """Clock with linear edges of the given 0 to 100 % time, high for high between mid-points."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise in rises:
        value += level * (np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - high) / edge + 0.5, 0, 1))
    return time, value


# ------------------------------------------------------------------------------
# Tuning fit
# ------------------------------------------------------------------------------

def test_tuning_quadratic_recovers_a_known_curve():
    volts = [0.65, 0.8, 0.95]
    hertz = [700e6 + 550e6 * (v - 0.8) + 40e6 * (v - 0.8) ** 2 for v in volts]
    centre, value, slope, curvature = settling.tuning_quadratic(volts, hertz)
    assert centre == pytest.approx(0.8)
    assert value == pytest.approx(700e6)
    assert slope == pytest.approx(550e6)
    assert curvature == pytest.approx(40e6)
    fit = (centre, value, slope, curvature)
    assert settling.quadratic_at(fit, 0.9) == pytest.approx(700e6 + 55e6 + 0.4e6)


def test_tuning_quadratic_takes_points_in_any_order():
    first = settling.tuning_quadratic([0.65, 0.8, 0.95], [600e6, 680e6, 770e6])
    second = settling.tuning_quadratic([0.95, 0.65, 0.8], [770e6, 600e6, 680e6])
    assert first == pytest.approx(second)


def test_tuning_quadratic_rejects_bad_points():
    with pytest.raises(measure.MeasurementError):
        settling.tuning_quadratic([0.65, 0.8], [600e6, 680e6])
    with pytest.raises(measure.MeasurementError):
        settling.tuning_quadratic([0.65, 0.8, 0.95], [600e6, np.nan, 770e6])
    with pytest.raises(measure.MeasurementError):
        settling.tuning_quadratic([0.65, 0.8, 0.95], [700e6, 680e6, 770e6])
    with pytest.raises(measure.MeasurementError):
        settling.tuning_quadratic([0.65, 0.65, 0.95], [600e6, 680e6, 770e6])


# ------------------------------------------------------------------------------
# Divider edge fits
# ------------------------------------------------------------------------------

def test_rise_times_of_a_linear_edge():
    time, value = trapezoid([2e-9, 22e-9], 10e-9, 40e-9, edge=100e-12)
    widths = settling.rise_times(time, value, 0.15, 1.35)
    assert widths == pytest.approx([80e-12, 80e-12], abs=2e-12)


def test_rise_times_skip_an_edge_cut_by_the_record():
    time, value = trapezoid([2e-9, 22e-9], 10e-9, 40e-9, edge=100e-12)
    late = time > 2.0e-9
    widths = settling.rise_times(time[late], value[late], 0.15, 1.35)
    assert widths == pytest.approx([80e-12], abs=2e-12)


def test_rise_times_reject_missing_edges_and_levels():
    time, value = trapezoid([], 10e-9, 20e-9, edge=100e-12)
    with pytest.raises(measure.MeasurementError):
        settling.rise_times(time, value, 0.15, 1.35)
    time, value = trapezoid([2e-9], 10e-9, 20e-9, edge=100e-12)
    with pytest.raises(measure.MeasurementError):
        settling.rise_times(time, value, 1.35, 0.15)


def test_edge_delays_take_the_latest_earlier_clock_edge():
    clock_edges = np.arange(0, 40) * 1.25e-9
    later = np.array([10e-9 + 0.6e-9, 30e-9 + 0.6e-9])
    assert settling.edge_delays(clock_edges, later) == pytest.approx([0.6e-9, 0.6e-9])
    # A delay of one and a half clock periods reads modulo the clock period
    assert settling.edge_delays(clock_edges, [10e-9 + 1.875e-9]) == pytest.approx([0.625e-9])


def test_edge_delays_drop_edges_before_the_clock_and_fail_on_none():
    assert settling.edge_delays([5e-9, 6e-9], [1e-9, 5.5e-9]) == pytest.approx([0.5e-9])
    with pytest.raises(measure.MeasurementError):
        settling.edge_delays([5e-9], [1e-9])
    with pytest.raises(measure.MeasurementError):
        settling.edge_delays([], [1e-9])
    with pytest.raises(measure.MeasurementError):
        settling.edge_delays([6e-9, 5e-9], [7e-9])


@pytest.mark.parametrize("rise, high", [(50e-12, 10e-9), (80e-12, 8.57e-9), (30e-12, 12e-9)])
def test_clock_shape_gives_the_rise_and_high_time(rise, high):
    gain, threshold = settling.clock_shape(rise, high, PERIOD)
    time = np.arange(-2e-9, PERIOD - 2e-9, 0.1e-12)
    phase = 2 * math.pi * time / PERIOD + math.asin(threshold)
    value = 1.5 * (1 + np.tanh(gain * (np.sin(phase) - threshold))) / 2
    starts, widths = measure.pulses(time, value, 0.75)
    assert starts == pytest.approx([0.0], abs=0.2e-12)
    assert widths == pytest.approx([high], rel=1e-4)
    assert settling.rise_times(time, value, 0.15, 1.35) == pytest.approx([rise], rel=0.01)


def test_clock_shape_rejects_impossible_clocks():
    with pytest.raises(measure.MeasurementError):
        settling.clock_shape(0.0, 10e-9, PERIOD)
    with pytest.raises(measure.MeasurementError):
        settling.clock_shape(50e-12, 19.5e-9, PERIOD)
    with pytest.raises(measure.MeasurementError):
        settling.clock_shape(2e-9, 10e-9, PERIOD)


# ------------------------------------------------------------------------------
# Lock figures
# ------------------------------------------------------------------------------

def test_drift_is_the_slope_a_cycle_with_its_sign():
    offsets = 1.8e-9 + 0.3e-12 * np.arange(10)
    assert settling.drift_per_cycle(offsets) == pytest.approx(0.3e-12)
    assert settling.drift_per_cycle(offsets[::-1]) == pytest.approx(-0.3e-12)


def test_drift_rejects_short_or_garbled_offsets():
    with pytest.raises(measure.MeasurementError):
        settling.drift_per_cycle([1e-9, 2e-9])
    with pytest.raises(measure.MeasurementError):
        settling.drift_per_cycle([1e-9, np.nan, 2e-9])


def test_settle_time_is_the_last_edge_away_from_lock():
    times = 100e-9 + PERIOD * np.arange(10)
    offsets = np.array([2.5, 2.2, 2.05, 1.95, 2.03, 2.01, 2.0, 2.0, 2.0, 2.0]) * 1e-9
    assert settling.settle_time(times, offsets, 2e-9, 20e-12, 95e-9) == pytest.approx(times[4] - 95e-9)
    assert settling.settle_time(times, np.full(10, 2e-9), 2e-9, 20e-12, 95e-9) == 0.0
    # Edges before release do not count
    early = offsets.copy()
    early[0] = 5e-9
    assert settling.settle_time(times, early, 2e-9, 20e-12, 105e-9) == pytest.approx(times[4] - 105e-9)


def test_settle_time_rejects_missing_edges():
    with pytest.raises(measure.MeasurementError):
        settling.settle_time([], [], 2e-9, 20e-12, 0.0)
    with pytest.raises(measure.MeasurementError):
        settling.settle_time([1e-9], [2e-9], 2e-9, 20e-12, 5e-9)


def test_window_offsets_need_exactly_the_count():
    times = PERIOD * np.arange(20) + 2e-9
    offsets = np.full(20, 2e-9)
    picked, _ = settling.window_offsets(times, offsets, 10 * PERIOD - PERIOD / 2, 20 * PERIOD, 10)
    assert picked == pytest.approx(times[10:])
    with pytest.raises(measure.MeasurementError):
        settling.window_offsets(times[:-1], offsets[:-1], 10 * PERIOD - PERIOD / 2, 20 * PERIOD, 10)


def test_margin_to_window_from_either_side():
    assert settling.margin_to_window(0.70, 0.55, 1.05) == pytest.approx(0.15)
    assert settling.margin_to_window(0.95, 0.55, 1.05) == pytest.approx(0.10)
    assert settling.margin_to_window(1.10, 0.55, 1.05) == pytest.approx(-0.05)
    with pytest.raises(measure.MeasurementError):
        settling.margin_to_window(0.8, 1.05, 0.55)


# ------------------------------------------------------------------------------
# Worst of several N
# ------------------------------------------------------------------------------

def test_worst_key_in_both_orders():
    assert settling.worst_key({12: 3.0, 16: 5.0}, "largest") == 16
    assert settling.worst_key({16: 5.0, 12: 3.0}, "largest") == 16
    assert settling.worst_key({12: 3.0, 16: 5.0}, "smallest") == 12
    assert settling.worst_key({16: 5.0, 12: 3.0}, "smallest") == 12
    assert settling.worst_key({12: -0.4, 14: 0.3}, "largest_magnitude") == 12
    assert settling.worst_key({14: 0.3, 12: -0.4}, "largest_magnitude") == 12


def test_worst_key_takes_a_value_that_is_not_finite():
    assert settling.worst_key({12: 1.0, 14: math.nan, 16: 2.0}, "smallest") == 14


def test_worst_key_rejects_no_values_or_an_unknown_rule():
    with pytest.raises(measure.MeasurementError):
        settling.worst_key({}, "largest")
    with pytest.raises(measure.MeasurementError):
        settling.worst_key({12: 1.0}, "median")


# ------------------------------------------------------------------------------
# Restart at the seam
# ------------------------------------------------------------------------------

RAW_VARIABLES = [("time", "time"), ("v(vctrl)", "voltage"), ("xpump.cs", "voltage"), ("i(vsupply)", "current"),
                 ("v(m.xpump.x3.msky130_fd_pr__pfet_01v8#body)", "voltage")]


def write_raw(path, rows, variables=RAW_VARIABLES, flags="real", points=None):
    rows = np.asarray(rows, dtype="<f8")
    lines = ["Title: * settling run", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(variables)}", f"No. Points: {rows.shape[0] if points is None else points}",
             "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(variables)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + rows.tobytes())
    return path


def test_read_last_point_takes_every_variable_of_the_last_row(tmp_path):
    rows = [[0.0, 0.70, 0.60, -1e-3, 1.5], [1e-9, 0.75, 0.65, -2e-3, 1.6], [2e-9, 0.76, 0.66, -3e-3, 1.7]]
    last = settling.read_last_point(write_raw(tmp_path / "run.raw", rows))
    assert last["time"] == ("time", 2e-9)
    assert last["v(vctrl)"] == ("voltage", 0.76)
    assert last["xpump.cs"] == ("voltage", 0.66)
    assert last["i(vsupply)"] == ("current", -3e-3)


def test_node_state_keeps_nodes_that_ic_can_set(tmp_path):
    rows = [[2e-9, 0.76, 0.66, -3e-3, 1.7]]
    state = settling.node_state(settling.read_last_point(write_raw(tmp_path / "run.raw", rows)))
    assert state == {"vctrl": 0.76, "xpump.cs": 0.66}
    with pytest.raises(measure.MeasurementError):
        settling.node_state({"time": ("time", 1e-9), "vsupply#branch": ("current", 1e-3)})


def test_read_last_point_fails_on_a_missing_or_garbled_rawfile(tmp_path):
    rows = [[0.0, 0.70, 0.60, -1e-3, 1.5], [1e-9, 0.75, 0.65, -2e-3, 1.6]]
    with pytest.raises(measure.MeasurementError):
        settling.read_last_point(tmp_path / "missing.raw")
    short = write_raw(tmp_path / "short.raw", rows, points=3)
    with pytest.raises(measure.MeasurementError):
        settling.read_last_point(short)
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nNo. Variables: 2\nValues:\n 0 0.0 1.0\n")
    with pytest.raises(measure.MeasurementError):
        settling.read_last_point(text)
    with pytest.raises(measure.MeasurementError):
        settling.read_last_point(write_raw(tmp_path / "complex.raw", rows, flags="complex"))
    with pytest.raises(measure.MeasurementError):
        settling.read_last_point(write_raw(tmp_path / "nan.raw", [[0.0, np.nan, 0.6, 0.0, 1.5]]))


def split_wave(seam):
    time = np.arange(1001) * 0.1e-9
    wave = {"time": time, "vctrl": 0.7 + 1e6 * time, "lead": -0.5 + 1e7 * time}
    index = int(np.argmin(np.abs(time - seam)))
    first = {name: values[:index + 1] for name, values in wave.items()}
    second = {name: values[index:] for name, values in wave.items()}
    second["time"] = time[index:] - time[index]
    return wave, first, second


def test_join_at_seam_rebuilds_one_record():
    wave, first, second = split_wave(40e-9)
    joined, jumps = settling.join_at_seam(first, second, first["time"][-1])
    for name in wave:
        assert joined[name] == pytest.approx(wave[name], abs=1e-15)
    assert jumps == pytest.approx({"vctrl": 0.0, "lead": 0.0}, abs=1e-12)


def test_join_at_seam_gives_each_jump_with_its_sign():
    _, first, second = split_wave(40e-9)
    second["vctrl"] = second["vctrl"] + 2e-3
    second["lead"] = second["lead"] - 5e-3
    _, jumps = settling.join_at_seam(first, second, first["time"][-1])
    assert jumps["vctrl"] == pytest.approx(2e-3) and jumps["lead"] == pytest.approx(-5e-3)


def test_join_at_seam_fails_where_the_runs_do_not_meet():
    _, first, second = split_wave(40e-9)
    with pytest.raises(measure.MeasurementError):
        settling.join_at_seam(first, second, first["time"][-1] + 1e-12)
    seam = first["time"][-1]
    late = dict(second, time=second["time"] + 1e-12)
    with pytest.raises(measure.MeasurementError):
        settling.join_at_seam(first, late, seam)
    with pytest.raises(measure.MeasurementError):
        settling.join_at_seam(first, {name: values for name, values in second.items() if name != "lead"}, seam)


# ------------------------------------------------------------------------------
# Divider fit and lock figures on made-up waveforms
# ------------------------------------------------------------------------------

def pulse_train(time, starts, widths, edge, level):
    """Pulses with linear edges of the given 0 to 100 % time, starting and ending at mid-level."""
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        value += level * (np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - start - width) / edge + 0.5, 0, 1))
    return value


def divider_waves(ring_hz=800e6, n=16, delay=600e-12, high=10e-9, edge=60e-12, stop=85e-9):
    time = np.arange(0.0, stop, 1e-12)
    ring = np.sin(2 * math.pi * ring_hz * time)
    ring_edges = np.arange(1, int(stop * ring_hz)) / ring_hz
    starts = ring_edges[3::n] + delay
    return time, ring, pulse_train(time, starts, np.full(starts.size, high), edge, 1.5)


def test_divider_fit_reads_delay_edge_high_time_and_frequency():
    time, ring, div = divider_waves()
    fit = settling.divider_fit(time, ring, div, 1.5, 16, 10e-9, 2e-9)
    assert fit["delay_s"] == pytest.approx(600e-12, abs=1e-12)
    assert fit["rise_s"] == pytest.approx(48e-12, abs=1e-12)
    assert fit["high_s"] == pytest.approx(10e-9, abs=1e-12)
    assert fit["ring_hz"] == pytest.approx(800e6, rel=1e-5)
    assert fit["stop_s"] - fit["start_s"] == pytest.approx(2 * 16 / 800e6, rel=1e-5)


def test_divider_fit_fails_on_a_wrong_count_or_too_few_edges():
    time, ring, div = divider_waves()
    with pytest.raises(measure.MeasurementError):
        settling.divider_fit(time, ring, div, 1.5, 14, 10e-9, 2e-9)
    with pytest.raises(measure.MeasurementError):
        settling.divider_fit(time, ring, div, 1.5, 16, 50e-9, 2e-9)
    with pytest.raises(measure.MeasurementError):
        settling.divider_fit(time, ring, np.where(time > 40e-9, np.nan, div), 1.5, 16, 10e-9, 2e-9)


LOCK = 2.0e-9
SETTLING = [3.0, 3.0, 3.0, 2.6, 2.3, 2.1, 2.05, 2.015, 2.005, 2.0, 2.0, 2.0]


def loop_waves(window_offsets, settling_offsets=SETTLING, drop_window_edge=False):
    """Reference, divider, UP and reset of a loop settling to lock, and its schedule.

    UP starts at the reference edge and lasts the offset plus 0.4 ns, and the reset pulse of
    0.24 ns starts 0.3 ns after the divider edge.
    """
    offsets = np.array(list(settling_offsets) + list(window_offsets)) * 1e-9
    edges = 5e-9 + PERIOD * np.arange(offsets.size)
    time = np.arange(0.0, edges[-1] + PERIOD / 2, 1e-12)
    div_starts = edges + offsets
    if drop_window_edge:
        div_starts = np.delete(div_starts, -3)
    wave = {
        "time": time,
        "ref": pulse_train(time, edges, np.full(edges.size, PERIOD / 2), 80e-12, 1.8),
        "div": pulse_train(time, div_starts, np.full(div_starts.size, 10e-9), 60e-12, 1.5),
        "up": pulse_train(time, edges, offsets + 0.4e-9, 30e-12, 1.5),
        "rst": pulse_train(time, div_starts + 0.3e-9, np.full(div_starts.size, 0.24e-9), 30e-12, 1.5),
        "vctrl": np.full(time.size, 0.75),
    }
    schedule = settling.Schedule(edges, edges[2] + 0.5e-9, 2, len(settling_offsets))
    return wave, schedule


def test_lock_figures_of_a_known_settling():
    window = 2.0 + 0.3e-3 * np.arange(10)
    wave, schedule = loop_waves(window)
    values, (times, offsets) = settling.lock_figures(wave, 0.9, 1.5, schedule, LOCK, 0.55, 1.05, 20e-12)
    lock = LOCK + 1.35e-12
    assert values["phase_wander_ps"] == pytest.approx(2.7, abs=0.01)
    assert values["drift_ps_per_cycle"] == pytest.approx(0.3, abs=0.01)
    assert values["lock_offset_ps"] == pytest.approx(lock * 1e12, abs=0.01)
    assert values["model_lock_offset_ps"] == pytest.approx(2000.0)
    assert values["up_reset_ratio"] == pytest.approx((lock + 0.4e-9) / 0.24e-9, rel=1e-4)
    assert values["reset_ps"] == pytest.approx(240.0, abs=0.01)
    assert values["reset_spread_ps"] == pytest.approx(0.0, abs=0.01)
    assert values["vctrl_margin_mv"] == pytest.approx(200.0)
    assert values["start_error_ps"] == pytest.approx(1000.0, abs=0.01)
    assert values["first_cycle_error_ps"] == pytest.approx(600.0, abs=0.01)
    # The last edge more than 20 ps from lock is that of reference edge 6, at 2.05 ns
    assert values["settle_us"] * 1e-6 == pytest.approx(schedule.edges[6] + 2.05e-9 - schedule.release, abs=1e-12)
    # The divider edge of the release edge falls 3 ns after it, so after release
    assert times[0] > schedule.release and times.size == offsets.size == schedule.edges.size - 2


def test_lock_figures_keep_the_sign_of_a_leading_start():
    window = 2.0 - 0.2e-3 * np.arange(10)
    early = [1.0, 1.0, 1.0, 1.5, 1.8, 1.95, 1.99, 2.0, 2.0, 2.0, 2.0, 2.0]
    wave, schedule = loop_waves(window, early)
    values, _ = settling.lock_figures(wave, 0.9, 1.5, schedule, LOCK, 0.55, 1.05, 20e-12)
    assert values["start_error_ps"] == pytest.approx(-1000.0, abs=0.01)
    assert values["first_cycle_error_ps"] == pytest.approx(-500.0, abs=0.01)
    assert values["drift_ps_per_cycle"] == pytest.approx(-0.2, abs=0.01)


def test_lock_figures_fail_on_a_missing_edge_or_a_short_run():
    wave, schedule = loop_waves(np.full(10, 2.0), drop_window_edge=True)
    with pytest.raises(measure.MeasurementError):
        settling.lock_figures(wave, 0.9, 1.5, schedule, LOCK, 0.55, 1.05, 20e-12)
    wave, schedule = loop_waves(np.full(10, 2.0))
    short = {name: values[wave["time"] < schedule.edges[-2]] for name, values in wave.items()}
    with pytest.raises(measure.MeasurementError):
        settling.lock_figures(short, 0.9, 1.5, schedule, LOCK, 0.55, 1.05, 20e-12)


# ------------------------------------------------------------------------------
# Bench deck and pump netlist
# ------------------------------------------------------------------------------

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import settle  # noqa: E402


def bench_inputs():
    loop = SimpleNamespace(n=16, band=4, trim=16, lock_offset_s=1.4e-9)
    fit = {"input_f": 31e-15, "load_a": 1.2e-3, "load_slope": 0.9e-3, "vctrl_v": 0.75, "rise_s": 57e-12,
           "high_s": 10.1e-9, "delay_s": 0.6e-9}
    tuning = (0.78, 817e6, 571e6, 22e6)
    edges = settle.reference_edges(20)
    return loop, fit, tuning, edges


def option_words(text):
    line = next(line for line in text.splitlines() if line.startswith(".option"))
    return dict(word.split("=") for word in line.split()[1:] if "=" in word)


def test_settle_deck_keeps_the_numerics_and_the_given_step():
    loop, fit, tuning, edges = bench_inputs()
    text, release = settle.settle_deck("header.spice", "cells.spice", 1.8, loop, fit, tuning, edges, -1,
                                       edges[-1], settle.FULL, 0.7775)
    options = option_words(text)
    assert options["method"] == "trap"
    assert float(options["trtol"]) == 1
    assert float(options["reltol"]) == pytest.approx(1e-4)
    assert float(options["chgtol"]) == pytest.approx(settle.FULL.chgtol)
    assert 1e-15 <= settle.FULL.chgtol < 1e-14
    tran = next(line for line in text.splitlines() if line.startswith("tran ")).split()
    assert float(tran[1]) == pytest.approx(400e-12) and float(tran[4]) == pytest.approx(400e-12)
    assert float(tran[2]) == pytest.approx(edges[-1])
    assert release == pytest.approx(edges[settle.PRESET_CYCLES] + settle.RELEASE_DELAY)


def pwl_points(line):
    words = line[line.index("pwl(") + 4:line.index(")")].split()
    return [(float(words[k]), float(words[k + 1])) for k in range(0, len(words), 2)]


def deck_line(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


def test_approach_deck_keeps_every_node_at_loose_numerics():
    loop, fit, tuning, edges = bench_inputs()
    seam = edges[12] - settle.SEAM_BEFORE_EDGE
    nodes = ["vctrl", "xpump.cs", *settle.OSCILLATOR_NODES]
    text, _ = settle.settle_deck("header.spice", "cells.spice", 1.8, loop, fit, tuning, edges, -1, seam,
                                 settle.APPROACH, 0.7775, name="approach", state_nodes=nodes)
    assert "\nwrite approach.raw\n" in text
    saved = " ".join(line for line in text.splitlines() if line.startswith((".save", "+ v("))).split()
    assert sorted(set(saved) - {".save", "+"}) == sorted({f"v({wave})" for wave in settle.WAVES[:-1]}
                                                         | {f"v({node})" for node in nodes})
    assert float(option_words(text)["reltol"]) == pytest.approx(1e-3)
    assert float(deck_line(text, "tran ").split()[2]) == pytest.approx(seam)
    assert deck_line(text, ".ic ").startswith(".ic v(xosc.lead)=")


def test_window_deck_moves_every_source_by_its_start():
    loop, fit, tuning, edges = bench_inputs()
    seam = edges[12] - settle.SEAM_BEFORE_EDGE
    stop = edges[-1] + settle.T_REF / 2
    whole, release = settle.settle_deck("header.spice", "cells.spice", 1.8, loop, fit, tuning, edges, -1, stop,
                                        settle.FULL, 0.7775)
    state = {"vctrl": 0.75, "xosc.lead": -0.002, "xpump.cs": 0.7}
    late, _ = settle.settle_deck("header.spice", "cells.spice", 1.8, loop, fit, tuning, edges, -1, stop,
                                 settle.FULL, 0.7775, start=seam, state=state, name="window")
    assert float(deck_line(late, "tran ").split()[2]) == pytest.approx(stop - seam)
    # The reference's edges, the release and the divider grid all move by the seam
    assert [t for t, v in pwl_points(deck_line(late, "vref ")) if t > 0] == \
        pytest.approx([t - seam for t, v in pwl_points(deck_line(whole, "vref ")) if t > seam], abs=1e-15)
    assert pwl_points(deck_line(late, "Vpreset "))[0] == (0.0, 0.0)
    assert pwl_points(deck_line(late, "Vpump_en "))[0] == (0.0, 1.8)
    origin = {words.split("=")[0]: float(words.split("=")[1]) for words in deck_line(whole, "+ origin").split()[1:]}
    moved = {words.split("=")[0]: float(words.split("=")[1]) for words in deck_line(late, "+ origin").split()[1:]}
    assert moved["origin"] == pytest.approx(origin["origin"] - seam, abs=1e-18)
    settings = [line for line in late.splitlines() if line.startswith(".ic ")]
    assert " ".join(settings) == ".ic v(vctrl)=0.75 v(xosc.lead)=-0.002 v(xpump.cs)=0.7"
    assert release == pytest.approx(edges[settle.PRESET_CYCLES] + settle.RELEASE_DELAY)


def test_window_deck_needs_a_state_and_a_quiet_start():
    loop, fit, tuning, edges = bench_inputs()
    stop = edges[-1] + settle.T_REF / 2
    seam = edges[12] - settle.SEAM_BEFORE_EDGE
    with pytest.raises(settle.BenchError):
        settle.settle_deck("header.spice", "cells.spice", 1.8, loop, fit, tuning, edges, -1, stop, settle.FULL,
                           0.7775, start=seam)
    # Halfway through the reference's high half
    with pytest.raises(settle.BenchError):
        settle.settle_deck("header.spice", "cells.spice", 1.8, loop, fit, tuning, edges, -1, stop, settle.FULL,
                           0.7775, start=edges[12] + settle.T_REF / 4, state={"vctrl": 0.75})


def test_preset_deck_is_an_operating_point_alone():
    loop, fit, tuning, edges = bench_inputs()
    text, _ = settle.settle_deck("header.spice", "cells.spice", 1.8, loop, fit, tuning, edges, 1, edges[-1])
    assert "\nop\n" in text and "tran " not in text and "settle_oscillator_held" in text
    assert "\nwrite preset.raw\n" in text


def test_bench_runs_one_ngspice_at_a_time_by_default():
    assert inspect.signature(settle.run).parameters["jobs"].default == 1


def test_cells_with_pump_takes_the_pump_from_the_netlist(tmp_path):
    extracted = tmp_path / "kc_pump.spice"
    extracted.write_text(".subckt kc_pump vdd vreg vss\nRdrawn vdd vss 1k\n.ends kc_pump\n")
    text = settle.cells_with_pump(tmp_path / "run", extracted).read_text()
    assert text.count(".subckt kc_pump ") == 1 and "Rdrawn" in text
    for name in ("kc_bias", "kc_regulator", "kc_pfd", "kc_filter"):
        assert f".subckt {name} " in text


def test_cells_with_pump_fails_on_a_missing_or_wrong_netlist(tmp_path):
    with pytest.raises(settle.BenchError):
        settle.cells_with_pump(tmp_path / "run", tmp_path / "missing.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt kc_filter vctrl vss\n.ends kc_filter\n")
    with pytest.raises(settle.BenchError):
        settle.cells_with_pump(tmp_path / "run", other)


def test_half_step_deck_cuts_trtol_only():
    loop, fit, tuning, edges = bench_inputs()
    full, _ = settle.settle_deck("header.spice", "cells.spice", 1.8, loop, fit, tuning, edges, -1, edges[-1],
                                 settle.FULL, 0.7775)
    half, _ = settle.settle_deck("header.spice", "cells.spice", 1.8, loop, fit, tuning, edges, -1, edges[-1],
                                 settle.HALF_STEP, 0.7775)
    assert float(option_words(half)["trtol"]) == pytest.approx(0.25)
    assert settle.HALF_STEP.max_step == pytest.approx(settle.FULL.max_step / 2)
    assert {key: value for key, value in option_words(half).items() if key != "trtol"} == \
        {key: value for key, value in option_words(full).items() if key != "trtol"}
