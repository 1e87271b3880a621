# ------------------------------------------------------------------------------
# test_regulator.py  Known-answer tests of the regulator bench measurements
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("regulator_bench", ROOT / "benches" / "regulator.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FREQ = np.logspace(3, 9, 241)


def broken_loop(freq, gain, pole_hz, input_c, input_r, output_r):
    """Tv and iy of an amplifier loop opened between a finite source and load.

    The forward side x is the amplifier input (input_r in parallel with
    input_c); the return side y is the amplifier output, gain times v(x)
    behind output_r. Returns Tv, iy and the true return ratio.
    """
    s = 2j * np.pi * freq
    amp = -gain / (1 + s / (2 * np.pi * pole_hz))
    z_in = 1 / (1 / input_r + s * input_c)
    tv = output_r / z_in - amp
    k = (amp - 1) * z_in / output_r
    iy = k / (1 - k)
    true = -amp * z_in / (z_in + output_r)
    return tv, iy, true


# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------

def test_double_injection_recovers_the_return_ratio():
    tv, iy, true = broken_loop(FREQ, 1000, 1e5, 1e-12, 1e6, 50e3)
    assert bench.loop_gain(tv, iy) == pytest.approx(true, rel=1e-9)


def test_voltage_injection_alone_is_wrong_where_impedances_meet():
    tv, iy, true = broken_loop(FREQ, 1000, 1e5, 1e-12, 1e6, 50e3)
    at = np.argmin(abs(FREQ - 10e6))
    assert abs(-tv[at] / true[at] - 1) > 0.2 or abs(tv[at] / true[at] - 1) > 0.2
    assert bench.loop_gain(tv, iy)[at] == pytest.approx(true[at], rel=1e-9)


def test_double_injection_is_positive_for_negative_feedback():
    tv, iy, _ = broken_loop(FREQ, 1000, 1e5, 1e-12, 1e6, 50e3)
    loop = bench.loop_gain(tv, iy)
    assert loop[0].real > 900
    tv, iy, _ = broken_loop(FREQ, -1000, 1e5, 1e-12, 1e6, 50e3)
    assert bench.loop_gain(tv, iy)[0].real < -900


def test_double_injection_rejects_garbled_vectors():
    tv, iy, _ = broken_loop(FREQ, 1000, 1e5, 1e-12, 1e6, 50e3)
    with pytest.raises(bench.MeasurementError):
        bench.loop_gain(tv, iy[:-1])
    with pytest.raises(bench.MeasurementError):
        bench.loop_gain([], [])
    bad = iy.copy()
    bad[10] = np.nan
    with pytest.raises(bench.MeasurementError):
        bench.loop_gain(tv, bad)


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def integrator_and_pole(freq, unity_hz, pole_hz):
    s = 2j * np.pi * freq
    return 2 * np.pi * unity_hz / s / (1 + s / (2 * np.pi * pole_hz))


def test_phase_margin_of_integrator_and_pole():
    # with the pole at the integrator's unity frequency, x(1 + x) = 1 for
    # x = (f/fp)^2, so f = 0.786 fp and the margin is 90 - atan(0.786)
    loop = integrator_and_pole(FREQ, 3e6, 3e6)
    crossover, margin = bench.phase_margin(FREQ, loop)
    x = (np.sqrt(5) - 1) / 2
    assert crossover == pytest.approx(3e6 * np.sqrt(x), rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(np.sqrt(x))), abs=0.3)


def test_phase_margin_takes_the_worst_crossing():
    # a sharp resonance lifts the gain back over unity after the first crossing
    def loop_at(freq):
        s = 2j * np.pi * freq
        w0 = 2 * np.pi * 5e6
        return integrator_and_pole(freq, 1e6, 1e12) * w0 ** 2 / (s ** 2 + s * w0 / 8 + w0 ** 2)

    sweep = np.logspace(3, 9, 2401)
    crossover, margin = bench.phase_margin(sweep, loop_at(sweep))
    dense = np.logspace(3, 9, 2_000_001)
    loop = loop_at(dense)
    gain = 20 * np.log10(abs(loop))
    edges = np.nonzero(np.sign(gain[:-1]) != np.sign(gain[1:]))[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    assert edges.size == 3
    assert crossover == pytest.approx(dense[edges[0]], rel=0.01)
    assert margin == pytest.approx(min(180 + phase[edges]), abs=3)
    assert margin < 0


def test_phase_margin_rejects_positive_feedback_and_garbled_sweeps():
    loop = integrator_and_pole(FREQ, 3e6, 3e6)
    with pytest.raises(bench.MeasurementError):
        bench.phase_margin(FREQ, -loop)
    with pytest.raises(bench.MeasurementError):
        bench.phase_margin(FREQ, loop / 1e9)
    with pytest.raises(bench.MeasurementError):
        bench.phase_margin(FREQ[::-1], loop)
    with pytest.raises(bench.MeasurementError):
        bench.phase_margin(FREQ[:-1], loop)


def test_phase_margin_is_not_reduced_by_a_slow_start_phase():
    # an integrator starts at -90 deg; the margin must not be shifted by 360
    loop = integrator_and_pole(FREQ, 1e6, 1e9)
    _, margin = bench.phase_margin(FREQ, loop)
    assert margin == pytest.approx(90, abs=0.5)


# ------------------------------------------------------------------------------
# Settling and worst
# ------------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 5e-6, 50001)
    start, tau, final = 1e-6, 200e-9, 1.5
    wave = np.where(time < start, 1.375, final - 0.125 * np.exp(-(time - start) / tau))
    settle = bench.settle_time(time, wave, start, 5e-6, final, band=5e-3)
    assert settle == pytest.approx(tau * np.log(0.125 / 5e-3), rel=0.01)
    falling = np.where(time < start, 1.625, final + 0.125 * np.exp(-(time - start) / tau))
    assert bench.settle_time(time, falling, start, 5e-6, final, band=5e-3) == pytest.approx(settle, rel=0.01)


def test_settle_time_gives_the_window_when_never_settled():
    time = np.linspace(0, 5e-6, 5001)
    wave = np.full_like(time, 1.49)
    assert bench.settle_time(time, wave, 1e-6, 4e-6, 1.5, band=5e-3) == pytest.approx(3e-6)


def test_settle_time_rejects_garbled_waves():
    time = np.linspace(0, 5e-6, 5001)
    with pytest.raises(bench.MeasurementError):
        bench.settle_time(time, np.ones(10), 1e-6, 4e-6, 1.0)
    with pytest.raises(bench.MeasurementError):
        bench.settle_time(time[::-1], np.ones_like(time), 1e-6, 4e-6, 1.0)
    with pytest.raises(bench.MeasurementError):
        bench.settle_time(time, np.ones_like(time), 6e-6, 7e-6, 1.0)


def test_worst_picks_in_both_orders():
    assert bench.worst({"a": 15.0, "b": 21.0}, min) == 15.0
    assert bench.worst({"a": 21.0, "b": 15.0}, min) == 15.0
    assert bench.worst({"a": 300.0, "b": 800.0}, max) == 800.0
    assert bench.worst({"a": 800.0, "b": 300.0}, max) == 800.0
    with pytest.raises(bench.MeasurementError):
        bench.worst({}, min)
    with pytest.raises(bench.MeasurementError):
        bench.worst({"a": 1.0, "b": float("nan")}, min)


def test_log_interp_reads_inside_the_sweep_only():
    assert bench.log_interp([1e3, 1e9], [0.0, 60.0], 1e6) == pytest.approx(30.0)
    with pytest.raises(bench.MeasurementError):
        bench.log_interp([1e3, 1e9], [0.0, 60.0], 2e9)


# ------------------------------------------------------------------------------
# Probe copy
# ------------------------------------------------------------------------------

def test_probe_copy_opens_only_the_feedback_gate():
    text = (ROOT / "cells" / "kc_regulator.sp").read_text()
    probe = bench.probe_subckt(text)
    assert probe.startswith(".subckt kc_regulator_probe vdd vss en vref ib_reg ss0 ss1 vreg fb fb_amp")
    pair = [line for line in probe.splitlines() if line.startswith("Xpair_fb")]
    assert len(pair) == 1 and pair[0].split()[2] == "fb_amp"
    gates = [line.split()[2] for line in probe.splitlines() if line.startswith("X") and "fet_" in line]
    assert "fb" not in gates
    assert probe.count(" fb ") >= 3


def test_probe_copy_needs_the_cell_and_its_pair():
    with pytest.raises(bench.MeasurementError):
        bench.probe_subckt(".subckt other a b\n.ends other\n")
    with pytest.raises(bench.MeasurementError):
        bench.probe_subckt(".subckt kc_regulator vdd vss\nXpair_ref a b c d m\n.ends kc_regulator\n")
