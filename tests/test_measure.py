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


# ------------------------------------------------------------------------------
# Locked runs
# ------------------------------------------------------------------------------

def test_paired_offsets_keep_sign_and_order():
    ref = np.arange(4) * PERIOD
    offsets = np.array([2e-9, -1e-9, 0.5e-9, 3e-9])
    assert measure.paired_offsets(ref, ref + offsets) == pytest.approx(offsets)
    assert measure.paired_offsets(ref, ref + offsets[::-1]) == pytest.approx(offsets[::-1])


def test_paired_offsets_catch_a_slip_or_a_double_edge():
    ref = np.arange(4) * PERIOD
    div = ref + 2e-9
    with pytest.raises(measure.MeasurementError):
        measure.paired_offsets(ref, np.delete(div, 2))
    with pytest.raises(measure.MeasurementError):
        measure.paired_offsets(ref, np.sort(np.r_[div, div[1] + 4e-9]))
    with pytest.raises(measure.MeasurementError):
        measure.paired_offsets(ref, div[::-1])


def test_last_period_of_known_edges():
    edges = np.array([0.0, 20e-9, 40.1e-9, 60.3e-9])
    assert measure.last_period(edges, 1) == pytest.approx(20.2e-9)
    assert measure.last_period(edges, 3) == pytest.approx(20.1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.last_period(edges, 4)
    with pytest.raises(measure.MeasurementError):
        measure.last_period(edges[::-1], 1)


def test_voltage_for_a_target_frequency():
    assert measure.interpolate_voltage([0.7, 0.8], [750e6, 810e6], 800e6) == pytest.approx(0.78333333)
    assert measure.interpolate_voltage([0.8, 0.7], [810e6, 750e6], 800e6) == pytest.approx(0.78333333)
    with pytest.raises(measure.MeasurementError):
        measure.interpolate_voltage([0.7, 0.8], [810e6, 750e6], 800e6)
    with pytest.raises(measure.MeasurementError):
        measure.interpolate_voltage([0.7, 0.7], [750e6, 810e6], 800e6)
    with pytest.raises(measure.MeasurementError):
        measure.interpolate_voltage([0.7], [750e6], 800e6)


def test_edges_between_two_runs():
    low = np.array([10e-9, 30e-9, 50e-9])
    high = low - np.array([0.0, 1e-9, 2e-9])
    assert measure.interpolate_edges(low, high, 0.25, 5e-9) == pytest.approx(low - 0.25 * np.array([0, 1e-9, 2e-9]))
    with pytest.raises(measure.MeasurementError):
        measure.interpolate_edges(low, high[:2], 0.5, 5e-9)
    with pytest.raises(measure.MeasurementError):
        measure.interpolate_edges(low, high, 0.5, 1.5e-9)


def quiet_node(capacitance=0.8e-12, leak=2e-9, pulses=((2e-9, 10e-15), (22e-9, -6e-15), (42e-9, 4e-15))):
    """A node behind a probe that relaxes by 30 % a cycle, with charge pulses onto it."""
    time = np.linspace(0, 60e-9, 60001)
    voltage = np.full(time.size, 0.75)
    current = np.full(time.size, leak)
    for start, charge in pulses:
        late = time >= start
        step = charge / capacitance
        decay = np.exp(-(time[late] - start) / 15e-9)
        voltage[late] += step * decay
        current[late] += capacitance * step * decay / 15e-9
    return time, current, voltage


def test_quiet_capacitance_is_recovered():
    time, current, voltage = quiet_node()
    spans = [(10e-9, 19e-9), (30e-9, 39e-9), (50e-9, 59e-9)]
    assert measure.quiet_capacitance(time, current, voltage, spans) == pytest.approx(0.8e-12, rel=1e-3)
    time, current, voltage = quiet_node(capacitance=0.4e-12)
    assert measure.quiet_capacitance(time, current, voltage, spans) == pytest.approx(0.4e-12, rel=1e-3)


def test_quiet_capacitance_needs_moving_voltage_and_spans():
    time = np.linspace(0, 60e-9, 601)
    spans = [(10e-9, 19e-9), (30e-9, 39e-9), (50e-9, 59e-9)]
    with pytest.raises(measure.MeasurementError):
        measure.quiet_capacitance(time, np.zeros(601), np.full(601, 0.75), spans)
    time, current, voltage = quiet_node()
    with pytest.raises(measure.MeasurementError):
        measure.quiet_capacitance(time, current, voltage, spans[:2])
    with pytest.raises(measure.MeasurementError):
        measure.quiet_capacitance(time, current, voltage, [(19e-9, 10e-9)] + spans[1:])
    with pytest.raises(measure.MeasurementError):
        measure.quiet_capacitance(time, -current, voltage, spans)


def test_delivered_charge_adds_back_the_near_capacitance():
    time = np.linspace(0, 40e-9, 40001)
    # 10 fC through the probe in the first cycle and a node that rose by 5 mV on 1 pF
    current = np.where((time > 2e-9) & (time < 3e-9), 10e-6, 0.0)
    voltage = 0.75 + 5e-3 * (time > 2.5e-9)
    charges = measure.delivered_charges(time, current, voltage, [0.0, 20e-9, 40e-9], 1e-12)
    assert charges == pytest.approx([15e-15, 0.0], abs=2e-17)
    assert measure.delivered_charges(time, current, voltage, [0.0, 20e-9, 40e-9])[0] == pytest.approx(10e-15, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.delivered_charges(time, current, voltage, [0.0, 50e-9])
    with pytest.raises(measure.MeasurementError):
        measure.delivered_charges(time, current, voltage, [20e-9, 0.0])
    with pytest.raises(measure.MeasurementError):
        measure.delivered_charges(time, current, voltage, [0.0, 20e-9], -1e-12)


def test_zero_charge_offset_of_a_known_line():
    offsets = np.array([1.9e-9, 1.8e-9, 1.0e-9, 1.1e-9])
    charges = 20e-6 * (offsets - 1.45e-9)
    zero, slope = measure.zero_charge_offset(offsets, charges)
    assert zero == pytest.approx(1.45e-9, abs=1e-15)
    assert slope == pytest.approx(20e-6)
    assert measure.zero_charge_offset(offsets[::-1], charges[::-1])[0] == pytest.approx(1.45e-9, abs=1e-15)


def test_zero_charge_offset_refuses_wrong_sign_or_extrapolation():
    offsets = np.array([1.9e-9, 1.0e-9, 1.5e-9])
    with pytest.raises(measure.MeasurementError):
        measure.zero_charge_offset(offsets, -20e-6 * (offsets - 1.45e-9))
    high = 20e-6 * (offsets - 0.5e-9)
    with pytest.raises(measure.MeasurementError):
        measure.zero_charge_offset(offsets, high)
    assert measure.zero_charge_offset(offsets, high, bracket=False)[0] == pytest.approx(0.5e-9, abs=1e-15)
    with pytest.raises(measure.MeasurementError):
        measure.zero_charge_offset(offsets, [1.0, np.nan, 2.0])
    with pytest.raises(measure.MeasurementError):
        measure.zero_charge_offset([1e-9, 1e-9], [1.0, 2.0])


def test_half_corrections_count_the_step():
    # 400 ps falling to 100 ps, then stepped back by 800 ps to -700 ps and falling to -200 ps
    errors = np.array([400, 300, 220, 160, 120, -700, -500, -380, -300, -240, -200]) * 1e-12
    errors[5] = 100e-12 - 800e-12
    first, second = measure.half_corrections(errors, 5, 800e-12)
    assert first == pytest.approx(300e-12)
    assert second == pytest.approx(-500e-12)
    # the step's sign read the wrong way round doubles the first half
    assert measure.half_corrections(errors, 5, -800e-12)[0] == pytest.approx(1900e-12)
    with pytest.raises(measure.MeasurementError):
        measure.half_corrections(errors, 10, 800e-12)
    with pytest.raises(measure.MeasurementError):
        measure.half_corrections(errors[:1], 0, 800e-12)


def test_farthest_from_one_by_factor_in_either_order():
    assert measure.farthest_from_one([0.8, 1.5]) == 1.5
    assert measure.farthest_from_one([1.5, 0.8]) == 1.5
    assert measure.farthest_from_one([0.6, 1.5]) == 0.6
    assert measure.farthest_from_one([1.5, 0.6]) == 0.6
    assert measure.farthest_from_one([1.01, -0.9]) == -0.9
    with pytest.raises(measure.MeasurementError):
        measure.farthest_from_one([])
    with pytest.raises(measure.MeasurementError):
        measure.farthest_from_one([1.0, np.inf])


def test_correction_ratios_of_known_halves():
    assert measure.correction_ratios([300e-12, -500e-12], [330e-12, -400e-12]) == pytest.approx([0.90909, 1.25], rel=1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.correction_ratios([1.0, 2.0], [1.0, 0.0])
    with pytest.raises(measure.MeasurementError):
        measure.correction_ratios([1.0], [1.0, 2.0])


# ------------------------------------------------------------------------------
# Power by block
# ------------------------------------------------------------------------------

CURRENTS = {"bias": 0.1e-3, "regulator": 1.5e-3, "counter": 0.05e-3, "pump": 0.2e-3, "buffer": 0.6e-3,
            "detector": 0.04e-3, "pump_vreg": 0.03e-3, "buffer_vreg": 0.2e-3}


def test_block_powers_of_known_currents():
    powers = measure.block_powers(1.8, CURRENTS, 2.45e-3)
    assert powers["regulator"] == pytest.approx(1.8 * 1.28e-3)
    assert powers["detector"] == pytest.approx(1.8 * 0.04e-3)
    assert powers["pump"] == pytest.approx(1.8 * 0.23e-3)
    assert powers["buffer"] == pytest.approx(1.8 * 0.8e-3)
    assert powers["bias"] == pytest.approx(1.8 * 0.1e-3)
    assert sum(powers.values()) == pytest.approx(1.8 * 2.45e-3)


def test_block_powers_need_every_probe_and_the_whole_supply():
    with pytest.raises(measure.MeasurementError):
        measure.block_powers(1.8, {k: v for k, v in CURRENTS.items() if k != "pump_vreg"}, 2.45e-3)
    with pytest.raises(measure.MeasurementError):
        measure.block_powers(1.8, CURRENTS, 2.6e-3)
    with pytest.raises(measure.MeasurementError):
        measure.block_powers(1.8, dict(CURRENTS, buffer_vreg=2e-3), 2.45e-3)
    with pytest.raises(measure.MeasurementError):
        measure.block_powers(1.8, dict(CURRENTS, bias=np.nan), 2.45e-3)


def test_output_cycles_ignore_an_edge_at_the_boundary():
    ref = np.arange(5) * PERIOD
    # the output falls behind by 30 ps a reference cycle, and one edge crosses r[2]
    index = np.arange(-2, 4 * 16 + 3)
    out = index * PERIOD / 16 - 50e-12 + 30e-12 * index / 16
    assert list(measure.cycle_counts(ref, out)) == [16, 15, 16, 16]
    cycles = measure.output_cycles(ref, out)
    assert cycles == pytest.approx(np.full(4, 16 - 30e-12 / (PERIOD / 16 + 30e-12 / 16)), abs=1e-6)
    assert measure.count_error(np.rint(cycles), 16) == 0


def test_output_cycles_catch_a_wrong_modulus():
    ref = np.arange(5) * PERIOD
    out = np.arange(-1e-9, 4 * PERIOD + 2e-9, PERIOD / 15)
    assert measure.count_error(np.rint(measure.output_cycles(ref, out)), 16) == 1
    assert measure.output_cycles(ref, out) == pytest.approx(np.full(4, 15.0))


def test_output_cycles_reject_short_or_garbled_edges():
    ref = np.arange(5) * PERIOD
    out = np.arange(-1e-9, 4 * PERIOD + 2e-9, PERIOD / 16)
    with pytest.raises(measure.MeasurementError):
        measure.output_cycles(ref, out[out < 3 * PERIOD])
    with pytest.raises(measure.MeasurementError):
        measure.output_cycles(ref[::-1], out)
    with pytest.raises(measure.MeasurementError):
        measure.output_cycles(ref[:1], out)


def test_wide_pulses_take_a_long_last_pulse_only_when_asked():
    time, value = clock([5e-9, 25e-9, 45e-9], 10e-9, 50e-9)
    assert measure.wide_pulse_starts(time, value, 0.75, 2e-9).size == 2
    assert measure.wide_pulse_starts(time, value, 0.75, 2e-9, open_end=True) == pytest.approx(
        [5.025e-9, 25.025e-9, 45.025e-9], abs=2e-12)
    # high for under 2 ns at the end of the record
    time, value = clock([5e-9, 25e-9, 45e-9], 10e-9, 46.5e-9)
    assert measure.wide_pulse_starts(time, value, 0.75, 2e-9, open_end=True).size == 2
