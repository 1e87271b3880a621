# ------------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the waveform measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from kohlinkclock import measure

PERIOD = 20e-9


def clock(edges_rise, width, stop, step=1e-12, high=1.5, edge=50e-12):
    """Trapezoidal clock with given rising edges and high width."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise in edges_rise:
        ramp_up = np.clip((time - rise) / edge, 0, 1)
        ramp_down = np.clip((time - rise - width) / edge, 0, 1)
        value += high * (ramp_up - ramp_down)
    return time, value


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_crossings_find_mid_rail_edges():
    time, value = clock([1e-9, 3e-9], 0.5e-9, 5e-9)
    rises = measure.crossings(time, value, 0.75, "rise")
    falls = measure.crossings(time, value, 0.75, "fall")
    assert rises == pytest.approx([1.025e-9, 3.025e-9], abs=1e-13)
    assert falls == pytest.approx([1.525e-9, 3.525e-9], abs=1e-13)


def test_crossings_reject_garbled_input():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1], [0, 1], 0.5, edge="both")


def test_offset_sign_follows_the_leading_edge():
    ref = np.arange(10) * PERIOD
    _, lagging = measure.edge_offsets(ref, ref + 2e-9)
    _, leading = measure.edge_offsets(ref[1:], ref[1:] - 3e-9)
    assert lagging == pytest.approx(np.full(10, 2e-9))
    assert leading == pytest.approx(np.full(9, -3e-9))


def test_offset_needs_edges():
    with pytest.raises(measure.MeasurementError):
        measure.edge_offsets([0.0], [1e-9])
    with pytest.raises(measure.MeasurementError):
        measure.edge_offsets(np.arange(5) * PERIOD, [])


def test_wander_over_last_ten_cycles():
    times = np.arange(30) * PERIOD
    offsets = np.full(30, 2e-9)
    offsets[:20] += np.linspace(1e-9, 0, 20)
    offsets[25] += 6e-12
    offsets[27] -= 4e-12
    window = measure.last_cycles(times, offsets, 10, PERIOD)
    assert window.size == 10
    assert measure.peak_to_peak(window) == pytest.approx(10e-12, rel=1e-6)


def test_peak_to_peak_in_both_orders():
    assert measure.peak_to_peak([3.0, -1.0, 2.0]) == 4.0
    assert measure.peak_to_peak([2.0, -1.0, 3.0]) == 4.0
    with pytest.raises(measure.MeasurementError):
        measure.peak_to_peak([])


def test_last_cycles_refuses_a_short_record():
    with pytest.raises(measure.MeasurementError):
        measure.last_cycles(np.arange(5) * PERIOD, np.zeros(5), 10, PERIOD)


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def test_pulse_ratio_of_known_widths():
    rises = np.arange(5) * PERIOD + 1e-9
    time, up = clock(rises, 2.0e-9, 5 * PERIOD)
    _, rst = clock(rises + 2.0e-9, 0.2e-9, 5 * PERIOD)
    _, up_widths = measure.pulses(time, up, 0.75)
    _, rst_widths = measure.pulses(time, rst, 0.75)
    assert up_widths == pytest.approx(np.full(5, 2.0e-9), abs=1e-12)
    assert rst_widths == pytest.approx(np.full(5, 0.2e-9), abs=1e-12)
    assert measure.pulse_ratio(up_widths, rst_widths) == pytest.approx(10.0, rel=1e-3)
    assert measure.pulse_ratio(rst_widths, up_widths) == pytest.approx(0.1, rel=1e-3)


def test_reset_delay_counts_from_the_later_edge():
    ref = np.arange(4) * PERIOD
    div = ref + 2e-9
    falls = div + 0.8e-9
    assert measure.reset_delays(ref, div, falls) == pytest.approx(np.full(4, 0.8e-9))
    assert measure.reset_delays(div, ref, falls) == pytest.approx(np.full(4, 0.8e-9))
    leading = ref - 1e-9
    assert measure.reset_delays(ref, leading, ref + 0.6e-9) == pytest.approx(np.full(4, 0.6e-9))


def test_reset_delay_needs_both_edges():
    with pytest.raises(measure.MeasurementError):
        measure.reset_delays([5e-9], [6e-9], [1e-9])
    with pytest.raises(measure.MeasurementError):
        measure.reset_delays([], [1e-9], [2e-9])


def test_pulse_ratio_needs_pulses():
    with pytest.raises(measure.MeasurementError):
        measure.pulse_ratio([], [1e-10])
    with pytest.raises(measure.MeasurementError):
        measure.pulse_ratio([1e-9], [0.0])


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_mean_power_of_a_square_current():
    time = np.linspace(0, 40e-9, 40001)
    current = np.where((time % PERIOD) < PERIOD / 4, 4e-3, 0.0)
    power = measure.mean_power(time, current, 1.8, 0.0, 40e-9)
    assert power == pytest.approx(1.8e-3, rel=2e-3)


def test_mean_power_window_must_lie_in_the_record():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.mean_power(time, np.ones(11), 1.8, 5e-9, 20e-9)
    with pytest.raises(measure.MeasurementError):
        measure.mean_power(time, np.ones(11), 1.8, 5e-9, 5e-9)


# ------------------------------------------------------------------------------
# Cycle counts and step responses
# ------------------------------------------------------------------------------

def test_cycle_counts_count_edges_between_reference_edges():
    ref = np.arange(5) * PERIOD
    out = np.arange(0.1e-9, 4 * PERIOD, PERIOD / 16)
    counts = measure.cycle_counts(ref, out)
    assert list(counts) == [16, 16, 16, 16]
    assert measure.count_error(counts, 16) == 0
    assert measure.count_error(counts, 8) == 8


def test_a_divide_by_seven_counter_is_caught():
    ref = np.arange(5) * PERIOD
    out = np.arange(0.1e-9, 4 * PERIOD, PERIOD / 14)
    assert measure.count_error(measure.cycle_counts(ref, out), 16) == 2


def test_count_error_picks_the_worst_cycle_in_either_order():
    assert measure.count_error([16, 17, 14], 16) == 2
    assert measure.count_error([14, 17, 16], 16) == 2


def test_cycle_counts_reject_bad_edges():
    with pytest.raises(measure.MeasurementError):
        measure.cycle_counts([0.0], [1e-9])
    with pytest.raises(measure.MeasurementError):
        measure.cycle_counts([0.0, 20e-9, 10e-9], [1e-9])
    with pytest.raises(measure.MeasurementError):
        measure.count_error([], 16)


def test_step_error_is_a_share_of_the_step():
    measured = np.array([-0.5e-9, -0.3e-9, -0.1e-9])
    predicted = np.array([-0.5e-9, -0.25e-9, -0.1e-9])
    assert measure.step_error(measured, predicted, 0.5e-9) == pytest.approx(0.1)
    assert measure.step_error(predicted, measured, -0.5e-9) == pytest.approx(0.1)
    assert measure.step_error(measured, 2 * measured, 0.5e-9) == pytest.approx(1.0)


def test_step_error_rejects_mismatched_or_garbled_input():
    with pytest.raises(measure.MeasurementError):
        measure.step_error([1.0, 2.0], [1.0], 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.step_error([1.0, np.nan], [1.0, 1.0], 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.step_error([1.0], [1.0], 0.0)


def test_wide_pulses_drop_breakpoint_glitches():
    time, value = clock([5e-9, 25e-9, 45e-9], 10e-9, 60e-9)
    # one row across the level, and a 0.5 ns runt
    value[np.searchsorted(time, 17e-9)] = 1.5
    value[(time > 36e-9) & (time < 36.5e-9)] = 1.5
    starts = measure.wide_pulse_starts(time, value, 0.75, 2e-9)
    assert starts == pytest.approx([5.025e-9, 25.025e-9, 45.025e-9], abs=2e-12)
    assert measure.crossings(time, value, 0.75, "rise").size == 5
    # a limit above the real pulses' width drops them too
    assert measure.wide_pulse_starts(time, value, 0.75, 20e-9).size == 0


def test_wide_pulses_refuse_a_bad_limit():
    time, value = clock([5e-9], 10e-9, 20e-9)
    with pytest.raises(measure.MeasurementError):
        measure.wide_pulse_starts(time, value, 0.75, 0.0)
