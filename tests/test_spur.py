# ------------------------------------------------------------------------------
# test_spur.py  Known-answer tests of the control ripple and spur
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from kohlinkclock import spur

REF = 50e6
PERIOD = 1 / REF


def ripple(first, third, drift=0.0, cycles=12, step=5e-12):
    time = np.arange(0, cycles * PERIOD, step)
    value = 0.8 + first * np.cos(2 * math.pi * REF * time) + third * np.sin(2 * math.pi * 3 * REF * time + 1) \
        + drift * time
    return time, value


# ------------------------------------------------------------------------------
# Harmonics
# ------------------------------------------------------------------------------

def test_harmonics_read_known_amplitudes_beside_a_drift():
    time, value = ripple(1e-3, 0.3e-3, drift=2e3)
    amplitudes = spur.harmonic_amplitudes(time, value, REF, 2 * PERIOD, 8, count=4)
    assert amplitudes[0] == pytest.approx(1e-3, rel=0.01)
    assert amplitudes[2] == pytest.approx(0.3e-3, rel=0.01)
    assert amplitudes[1] < 1e-6 and amplitudes[3] < 1e-6


def test_harmonics_keep_their_order():
    time, value = ripple(0.2e-3, 2e-3)
    amplitudes = spur.harmonic_amplitudes(time, value, REF, 2 * PERIOD, 8, count=3)
    assert amplitudes[0] == pytest.approx(0.2e-3, rel=0.01)
    assert amplitudes[2] == pytest.approx(2e-3, rel=0.01)


def test_a_pulse_train_gives_its_fourier_series():
    time = np.arange(0, 12 * PERIOD, 2e-12)
    value = np.where((time % PERIOD) < 2e-9, 0.09, 0.0)
    amplitudes = spur.harmonic_amplitudes(time, value, REF, 2 * PERIOD, 8, count=2)
    expected = [2 * 0.09 / (math.pi * k) * math.sin(math.pi * k * 0.1) for k in (1, 2)]
    assert amplitudes == pytest.approx(expected, rel=0.01)


def test_harmonics_reject_garbled_input():
    time, value = ripple(1e-3, 0.0)
    with pytest.raises(spur.SpurError):
        spur.harmonic_amplitudes(time, value[:-1], REF, 2 * PERIOD, 8)
    with pytest.raises(spur.SpurError):
        spur.harmonic_amplitudes(time, value, REF, 2 * PERIOD, 20)
    with pytest.raises(spur.SpurError):
        spur.harmonic_amplitudes(time, np.full(time.size, np.nan), REF, 2 * PERIOD, 8)
    with pytest.raises(spur.SpurError):
        spur.harmonic_amplitudes(time[::-1], value, REF, 2 * PERIOD, 8)


# ------------------------------------------------------------------------------
# Drift and the run at lock
# ------------------------------------------------------------------------------

def test_drift_and_zero_drift_weight():
    time, rising = ripple(1e-3, 0.0, drift=3e3)
    _, falling = ripple(1e-3, 0.0, drift=-1e3)
    slopes = [spur.drift(time, v, 2 * PERIOD, PERIOD, 8) for v in (rising, falling)]
    assert slopes == pytest.approx([3e3, -1e3], rel=1e-3)
    weight = spur.zero_drift_weight(*slopes)
    assert weight == pytest.approx(0.75, rel=1e-3)
    assert spur.zero_drift_weight(slopes[1], slopes[0]) == pytest.approx(0.25, rel=1e-3)
    locked = rising + weight * (falling - rising)
    assert spur.drift(time, locked, 2 * PERIOD, PERIOD, 8) == pytest.approx(0.0, abs=1.0)


def test_lock_offset_estimate_follows_the_drift():
    # 1 fC a cycle too much on 17.7 pF at 20 uA: 50 ps less UP
    slope = 1e-15 / 17.7e-12 / PERIOD
    assert spur.lock_offset_estimate(1.5e-9, slope, PERIOD, 17.7e-12, 20e-6, 10e-12) == pytest.approx(1.45e-9)
    assert spur.lock_offset_estimate(1.5e-9, -slope, PERIOD, 17.7e-12, 20e-6, 10e-12) == pytest.approx(1.55e-9)
    assert spur.lock_offset_estimate(1.5e-9, 0.0, PERIOD, 17.7e-12, 20e-6, 10e-12) == pytest.approx(1.51e-9)
    with pytest.raises(spur.SpurError):
        spur.lock_offset_estimate(1.5e-9, 1e3 * slope, PERIOD, 17.7e-12, 20e-6, 10e-12)
    with pytest.raises(spur.SpurError):
        spur.lock_offset_estimate(1.5e-9, math.nan, PERIOD, 17.7e-12, 20e-6, 10e-12)


def test_zero_drift_weight_refuses_what_it_cannot_place():
    with pytest.raises(spur.SpurError):
        spur.zero_drift_weight(1.0, 1.0)
    with pytest.raises(spur.SpurError):
        spur.zero_drift_weight(10.0, 9.0)
    with pytest.raises(spur.SpurError):
        spur.zero_drift_weight(math.nan, 1.0)


# ------------------------------------------------------------------------------
# Narrowband FM
# ------------------------------------------------------------------------------

def test_fm_spur_level():
    assert spur.fm_spur_dbc(500e6, 1e-3, 50e6) == pytest.approx(20 * math.log10(0.005), abs=1e-9)
    assert spur.fm_spur_dbc(500e6, 2e-3, 50e6) - spur.fm_spur_dbc(500e6, 1e-3, 50e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(spur.SpurError):
        spur.fm_spur_dbc(500e6, 0.0, 50e6)
    with pytest.raises(spur.SpurError):
        spur.fm_spur_dbc(-500e6, 1e-3, 50e6)


def test_worst_spur_in_both_orders():
    level, harmonic, levels = spur.worst_spur(500e6, [1e-3, 0.1e-3], REF)
    assert harmonic == 1 and level == pytest.approx(levels[0])
    level, harmonic, _ = spur.worst_spur(500e6, [0.1e-3, 3e-3], REF)
    assert harmonic == 2 and level == pytest.approx(20 * math.log10(500e6 * 3e-3 / 100e6 / 2))
    with pytest.raises(spur.SpurError):
        spur.worst_spur(500e6, [], REF)


# ------------------------------------------------------------------------------
# Sample capacitor slope
# ------------------------------------------------------------------------------

def test_source_slope_ratio_reads_the_current_drop():
    time = np.arange(0, 3e-9, 5e-12)
    up_start, knee, peak = 0.4e-9, 1.5e-9, 2.5e-9
    slope_early, slope_late = 60e6, 48e6
    rise = np.where(time < knee, slope_early * (time - up_start),
                    slope_early * (knee - up_start) + slope_late * (time - knee))
    cs = 0.8 + np.where(time < up_start, 0.0, np.where(time > peak, rise[np.searchsorted(time, peak)], rise))
    assert spur.source_slope_ratio(time, cs, 0.0, peak) == pytest.approx(0.8, rel=0.01)
    flipped = 0.8 + np.where(time < up_start, 0.0, np.where(time < knee, slope_late * (time - up_start),
                             slope_late * (knee - up_start) + slope_early * (time - knee)))
    assert spur.source_slope_ratio(time, flipped, 0.0, peak) == pytest.approx(1.25, rel=0.01)
    with pytest.raises(spur.SpurError):
        spur.source_slope_ratio(time, 0.8 - 0 * time, 0.0, peak)
    with pytest.raises(spur.SpurError):
        spur.source_slope_ratio(time, cs, peak, up_start)


# ------------------------------------------------------------------------------
# Bench deck and run order
# ------------------------------------------------------------------------------

def spur_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "spur.py"
    spec = importlib.util.spec_from_file_location("spur_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_spur_deck_uses_klu_at_fifty_steps_a_ring_cycle():
    from kohlinkclock import model

    bench = spur_bench()
    loop = model.LoopParams.nominal(16)
    text, edges = bench.deck("header.spice", "cells.spice", 1.8, loop, 0.8, 1.5e-9, 195e-9)
    assert [line for line in text.splitlines() if line.startswith(".option")] == [".option method=trap klu"]
    tran = next(line for line in text.splitlines() if line.startswith("tran")).split()
    step = 1 / (50 * 1.1 * loop.vco_hz)
    assert float(tran[1]) == pytest.approx(step, rel=1e-3)
    assert float(tran[4]) == pytest.approx(step, rel=1e-3)
    assert edges[1] - edges[0] == pytest.approx(PERIOD)


def test_spur_cases_run_in_turn_and_follow_the_first_drift(monkeypatch, tmp_path):
    from kohlinkclock import model

    bench = spur_bench()
    slopes = {"low": 2e3, "high": -3e3}
    calls = []

    def fake_run(corner, rundir, loop, vctrl, offset, hold_closed):
        case, run = rundir.parts[-2:]
        calls.append((case, run, offset))
        time = np.arange(0, 196e-9, 10e-12)
        phase = (time - bench.FIRST_EDGE) % PERIOD
        ref = np.where((time >= bench.FIRST_EDGE) & (phase < PERIOD / 2), 1.8, 0.0)
        vctrl = 0.75 + slopes[case] * time * (1 if run == "offset0" else -1)
        wave = {"time": time, "ref": ref, "up": ref, "vctrl": vctrl, "cs": vctrl, "vreg": np.full(time.size, 1.5)}
        edges = bench.FIRST_EDGE + PERIOD * np.arange(10)
        return wave, edges

    def fake_figures(loop, waves, offsets, window_start):
        return {"offset_ps": offsets[1] * 1e12, "model_offset_ps": offsets[0] * 1e12, "ref_spur_dbc": -50.0,
                "harmonic": 1}, np.zeros(3)

    monkeypatch.setattr(bench, "run_offset", fake_run)
    monkeypatch.setattr(bench, "case_figures", fake_figures)
    picks = {"low": model.LoopParams.nominal(12, trim=15), "high": model.LoopParams.nominal(16, trim=16)}
    results = bench.run_cases("tt", tmp_path, picks, False, lambda text: None)

    assert [(case, run) for case, run, _ in calls] == [("low", "offset0"), ("low", "offset1"),
                                                       ("high", "offset0"), ("high", "offset1")]
    for case, loop in picks.items():
        total = loop.c1_f + loop.cs_f + loop.c2_f
        expected = spur.lock_offset_estimate(loop.lock_offset_s, slopes[case], PERIOD, total, loop.icp_a, 100e-12)
        second = next(offset for name, run, offset in calls if name == case and run == "offset1")
        assert second == pytest.approx(expected, rel=1e-6)
        assert results[case]["offset_ps"] == pytest.approx(expected * 1e12, rel=1e-6)
    # a rising drift asks for a shorter UP pulse, a falling one for a longer
    assert calls[1][2] < picks["low"].lock_offset_s
    assert calls[3][2] > picks["high"].lock_offset_s
