# ------------------------------------------------------------------------------
# test_model.py  Sampled loop model against known answers
# ------------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from kohlinkclock import calibration, model


def straight_ring(params, gain_hz_per_v=550e6):
    """One band whose frequency at vmid is exactly N times the reference."""
    target = params.n * params.ref_hz
    return lambda band, vctrl: target + gain_hz_per_v * (vctrl - params.vmid_v)


def scaled(params, factor):
    """The same loop with the reference and every detector time scaled by factor."""
    faster = replace(params, ref_hz=params.ref_hz * factor, t_rst_s=params.t_rst_s / factor,
                     reset_delay_s=params.reset_delay_s / factor, guard_s=params.guard_s / factor)
    faster.frequency = straight_ring(faster)
    faster.kvco_hz_per_v = 550e6
    return faster


def continuous_loop(params):
    """Open loop Icp Kvco Z(s) / (N s) of the averaged continuous-time loop."""
    c1 = params.c1_f + params.cs_f

    def gain(f):
        s = 2j * math.pi * f
        z = 1 / (s * c1 + 1 / (params.r_ohm + 1 / (s * params.c2_f)))
        return params.icp_a * params.kvco_hz_per_v * z / (params.n * s)
    return gain


def solve(function, low, high):
    from scipy import optimize
    return optimize.brentq(function, low, high, xtol=1e-3)


# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

def test_nominal_parameters_follow_the_architecture():
    params = model.LoopParams.nominal(16)
    assert params.icp_a == pytest.approx(0.75e-6 * (params.trim + 12))
    assert params.irst_a == pytest.approx(10 * params.icp_a)
    assert params.c1_f + params.cs_f == pytest.approx(0.69e-12)
    assert params.kvco_hz_per_v == pytest.approx(550e6, rel=1e-3)
    assert params.frequency(0, 0.8) > params.frequency(31, 0.8)
    assert 390e6 < params.frequency(31, 0.55) < 410e6
    assert 1.3e9 < params.frequency(0, 1.05) < 1.4e9
    assert params.calibration.band == params.band and not params.calibration.failed
    # 10 t_rst less one reset delay
    assert params.lock_offset_s == pytest.approx(1.8e-9)


def test_trim_override_and_n():
    assert model.LoopParams.nominal(16, trim=3).icp_a == pytest.approx(0.75e-6 * 15)
    assert model.LoopParams.nominal(12).trim < model.LoopParams.nominal(16).trim


def test_missing_or_bad_parameters_fail():
    params = model.LoopParams.nominal(16)
    with pytest.raises(model.ModelError):
        model.SampledLoop(replace(params, icp_a=float("nan")))
    with pytest.raises(model.ModelError):
        model.SampledLoop(replace(params, cs_f=0.0))
    with pytest.raises(model.ModelError):
        model.SampledLoop(replace(params, n=13))
    with pytest.raises(model.ModelError):
        # reset delay beyond ten reset widths leaves no linear range
        model.SampledLoop(replace(params, reset_delay_s=3e-9))
    with pytest.raises(model.ModelError):
        model.SampledLoop(replace(params, band=40, frequency=lambda band, v: 1e8 + 0 * v))


# ------------------------------------------------------------------------------
# Event model
# ------------------------------------------------------------------------------

def test_lock_holds_without_a_step():
    params = model.LoopParams.nominal(16)
    loop = model.SampledLoop(params)
    for _ in range(30):
        period, vctrl = loop.step()
        assert period == pytest.approx(20e-9, abs=1e-15)
        assert loop.offset_s == pytest.approx(params.lock_offset_s, abs=1e-15)
    assert vctrl == pytest.approx(model.lock_vctrl(params), abs=1e-9)


def test_step_response_starts_at_the_step_and_settles_back():
    params = model.LoopParams.nominal(16)
    offsets = model.step_response(params, 0.5e-9, 300)
    # The first divider edge comes before any correction: the offset drops by the step
    assert offsets[0] == pytest.approx(params.lock_offset_s - 0.5e-9, abs=1e-15)
    assert offsets[1] > offsets[0]
    assert abs(offsets[-1] - params.lock_offset_s) < 1e-12
    later = model.step_response(params, -0.5e-9, 3)
    assert later[0] == pytest.approx(params.lock_offset_s + 0.5e-9, abs=1e-15)


def test_event_model_matches_the_small_signal_map():
    params = model.LoopParams.nominal(14)
    events = model.step_response(params, 1e-12, 120)
    linear = model.linear_step_response(params, 1e-12, 120)
    assert np.max(np.abs(events - linear)) < 1e-16


def test_divider_lead_saturates_the_charge():
    params = model.LoopParams.nominal(16)
    loop = model.SampledLoop(params, offset_s=-2e-9)
    before = loop.vctrl_v
    loop.step()
    drop = (before - loop.vctrl_v) * (params.c1_f + params.cs_f)
    # UP lasts the reset delay alone: -(Irst t_rst - Icp delay) = -9 Icp t_rst here
    assert drop == pytest.approx(9 * params.icp_a * params.t_rst_s, rel=0.02)


def test_relock_both_signs():
    params = model.LoopParams.nominal(16)
    for sign in (1, -1):
        time_s, offsets = model.relock_time(params, sign * 0.01)
        assert 0.2e-6 < time_s < 3e-6
        # A faster reference runs ahead of the divider, so the offset first grows
        assert np.sign(offsets[3] - params.lock_offset_s) == sign


# ------------------------------------------------------------------------------
# Small-signal figures against the continuous-time loop
# ------------------------------------------------------------------------------

def test_sampled_loop_approaches_the_continuous_loop():
    params = model.LoopParams.nominal(16)
    params.icp_a, params.irst_a = 21e-6, 210e-6
    fast = scaled(params, 64)
    gain = continuous_loop(fast)
    fc = solve(lambda f: abs(gain(f)) - 1, 1e5, 2e7)
    pm = 180 + math.degrees(np.angle(gain(fc)))
    bw = solve(lambda f: abs(gain(f) / (1 + gain(f))) - 1 / math.sqrt(2), 2.5e6, 2e7)
    # zero at fc/5 and pole at about 5 fc give 67 degrees
    assert pm == pytest.approx(67, abs=1.5)

    sampled_fc, sampled_pm = model.crossover(fast)
    assert sampled_fc == pytest.approx(fc, rel=0.01)
    assert sampled_pm == pytest.approx(pm, abs=0.5)
    assert model.bandwidth_hz(fast) == pytest.approx(bw, rel=0.01)

    # At the real 50 MHz reference the sampling costs phase
    slow = scaled(params, 1)
    _, margin = model.crossover(slow)
    assert pm - 6 < margin < pm - 0.5


def test_crossover_tracks_pump_current():
    params = model.LoopParams.nominal(16)
    low = replace(params, icp_a=params.icp_a / 2, irst_a=params.irst_a / 2)
    fc, _ = model.crossover(params)
    fc_low, _ = model.crossover(low)
    # Above the zero the open loop falls as 1/f, so half the current halves the crossover
    assert fc_low / fc == pytest.approx(0.5, rel=0.1)


def test_nominal_loop_meets_the_design_targets():
    for n in (12, 14, 16):
        values = model.figures(model.LoopParams.nominal(n))
        assert 2.0 < values["crossover_mhz"] < 2.7
        assert values["pm_deg"] > 60
        assert 1.3 < values["bw_mhz"] / values["crossover_mhz"] < 1.65
        assert values["relock_us"] < 5


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_integral_of_a_known_density():
    freqs = np.geomspace(10e3, 25e6, 400)
    density = 1e-30 / freqs ** 2 * 1e12
    expected = 1e-18 * (1 / 10e3 - 1 / 25e6)
    assert model.integrate(freqs, density) == pytest.approx(expected, rel=1e-3)
    assert model.integrate(freqs, np.full(400, 2e-30)) == pytest.approx(2e-30 * (25e6 - 10e3), rel=1e-3)


def test_garbled_noise_input_fails():
    freqs = np.geomspace(10e3, 25e6, 10)
    with pytest.raises(model.ModelError):
        model.integrate(freqs, np.full(9, 1.0))
    with pytest.raises(model.ModelError):
        model.integrate(freqs[::-1], np.ones(10))
    with pytest.raises(model.ModelError):
        model.integrate(freqs, np.r_[np.ones(9), np.nan])
    with pytest.raises(model.ModelError):
        model.integrate(freqs, -np.ones(10))
    with pytest.raises(model.ModelError):
        model.jitter_rms(model.LoopParams.nominal(16), [])
    with pytest.raises(model.ModelError):
        model.NoiseSource("x", "vctrl", lambda f: f)


def test_ring_noise_is_shaped_by_one_minus_h_and_input_noise_by_h():
    params = model.LoopParams.nominal(16)
    white = lambda f: np.full(np.shape(f), 1e-30)
    _, ring = model.jitter_rms(params, [model.NoiseSource("ring", "ring", white)])
    _, pump = model.jitter_rms(params, [model.NoiseSource("pump", "input", white)])
    # 1 - H passes what lies above the loop's bandwidth, H what lies below it
    assert ring["ring"] > 2 * pump["pump"]

    low = lambda f: 1e-18 / np.asarray(f) ** 2 * 1e6
    _, ring = model.jitter_rms(params, [model.NoiseSource("ring", "ring", low)])
    _, pump = model.jitter_rms(params, [model.NoiseSource("pump", "input", low)])
    assert pump["pump"] > 2 * ring["ring"]


def test_timing_conversions():
    # -100 dBc/Hz at 800 MHz: 2e-10 / (2 pi 800 MHz)^2
    assert model.timing_from_phase_noise(-100, 800e6) == pytest.approx(2e-10 / (2 * math.pi * 800e6) ** 2)
    params = model.LoopParams.nominal(16)
    # Icp / T per second of offset, so Icp T of timing per ampere
    assert model.timing_from_pump_noise(1.0, params) == pytest.approx((20e-9 / params.icp_a) ** 2)
    # 1 mV at 1 MHz through 500 MHz/V is 500 Hz of frequency deviation, 5e-4 rad
    assert model.timing_from_control_noise(1e-6, 1e6, 500e6, 800e6) == pytest.approx(
        (500 / 1e6) ** 2 / (2 * math.pi * 800e6) ** 2)


def test_jitter_sums_sources_in_power():
    params = model.LoopParams.nominal(16)
    one = model.NoiseSource("a", "input", lambda f: np.full(np.shape(f), 1e-30))
    two = model.NoiseSource("b", "input", lambda f: np.full(np.shape(f), 3e-30))
    total, parts = model.jitter_rms(params, [one, two])
    assert parts["b"] == pytest.approx(math.sqrt(3) * parts["a"])
    assert total == pytest.approx(2 * parts["a"])


# ------------------------------------------------------------------------------
# Switch resistance
# ------------------------------------------------------------------------------

def test_switch_resistance_in_event_and_small_signal_models():
    params = replace(model.LoopParams.nominal(16), r_switch_ohm=15e3)
    events = model.step_response(params, 1e-12, 120)
    linear = model.linear_step_response(params, 1e-12, 120)
    assert np.max(np.abs(events - linear)) < 1e-16
    # A small switch resistance settles within the cycle and behaves as a merged Cs
    merged = model.crossover(model.LoopParams.nominal(16))
    small = model.crossover(replace(model.LoopParams.nominal(16), r_switch_ohm=10.0))
    assert small[0] == pytest.approx(merged[0], rel=1e-3)
    assert small[1] == pytest.approx(merged[1], abs=0.05)
    # Charge that reaches C1 later costs phase
    assert model.crossover(params)[1] < merged[1]


# ------------------------------------------------------------------------------
# Worst of several N
# ------------------------------------------------------------------------------

def test_least_margin_both_orders_and_sides():
    assert model.least_margin({12: 2.5, 16: 3.8}, 2.0, 4.0) == 16
    assert model.least_margin({16: 3.8, 12: 2.5}, 2.0, 4.0) == 16
    assert model.least_margin({12: 2.1, 16: 3.5}, 2.0, 4.0) == 12
    assert model.least_margin({12: 62.0, 14: 55.0}, low=50.0) == 14
    assert model.least_margin({14: 55.0, 12: 62.0}, low=50.0) == 14
    assert model.least_margin({12: 1.0, 16: 4.9}, high=5.0) == 16
    # A figure beyond its row, or one that never came, is the worst
    assert model.least_margin({12: 1.0, 16: 5.5}, high=5.0) == 16
    assert model.least_margin({12: math.inf, 16: 4.9}, high=5.0) == 12
    with pytest.raises(model.ModelError):
        model.least_margin({}, high=5.0)
    with pytest.raises(model.ModelError):
        model.margin(1.0)


def test_loop_may_start_away_from_lock_in_a_band_that_cannot_lock():
    params = replace(model.LoopParams.nominal(16), band=31)
    loop = model.SampledLoop(params, vctrl=0.8, offset_s=0.0)
    for _ in range(4):
        _, vctrl = loop.step()
    # The band is too slow for N = 16, so the divider falls behind and UP pumps vctrl up
    assert loop.div_edges[-1] - loop.div_edges[-2] > 25e-9
    assert vctrl > 0.8


def test_row_bounds_from_a_limits_file(tmp_path):
    from pathlib import Path
    case = Path(__file__).parent / "cases" / "model_rows.toml"
    bounds = model.row_bounds(case, "model", ("bw_mhz", "pm_deg", "jitter_rms_ps"))
    assert bounds == {"bw_mhz": (2, 4), "pm_deg": (50, None), "jitter_rms_ps": (None, 15)}
    with pytest.raises(model.ModelError):
        model.row_bounds(case, "model", ("relock_us",))
    with pytest.raises(OSError):
        model.row_bounds(tmp_path / "missing.toml", "model", ("bw_mhz",))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nfigure = model.bw_mhz\n")
    with pytest.raises(ValueError):
        model.row_bounds(garbled, "model", ("bw_mhz",))


def test_project_limits_hold_every_model_row():
    from pathlib import Path
    limits = Path(__file__).resolve().parent.parent / "signoff" / "kohlinkclock.limits.toml"
    bounds = model.row_bounds(limits, "model", ("bw_mhz", "crossover_mhz", "pm_deg", "relock_us", "jitter_rms_ps"))
    assert bounds["jitter_rms_ps"] == (None, 15)


def test_start_offsets_that_cannot_be_placed_fail():
    params = model.LoopParams.nominal(16)
    with pytest.raises(model.ModelError):
        model.SampledLoop(params, offset_s=-0.6 * 20e-9)
    # A fast band at N = 12 has a divider period of 10 ns, so a start offset of 12 ns cannot be placed
    fast = replace(model.LoopParams.nominal(12), band=0)
    with pytest.raises(model.ModelError):
        model.SampledLoop(fast, vctrl=0.8, offset_s=12e-9)
    loop = model.SampledLoop(fast, vctrl=0.8, offset_s=2e-9)
    loop.step()
    # The first divider edge falls at the offset, and the fast divider gives a second within the cycle
    assert min(abs(t - 2e-9) for t in loop.div_edges) < 1e-15
    assert len([t for t in loop.div_edges if 0 < t < 15e-9]) == 2
