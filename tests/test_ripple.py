# ------------------------------------------------------------------------------
# test_ripple.py  Known-answer tests of the supply ripple measurements
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from kohlinkclock import supply

REF = 50e6


def flat(value):
    return lambda freqs: np.full(np.atleast_1d(freqs).shape, value, dtype=complex)


# ------------------------------------------------------------------------------
# Tone fits
# ------------------------------------------------------------------------------

def test_tone_fit_finds_two_tones_beside_a_drift():
    times = np.arange(0, 280e-9, 1.25e-9)
    values = 3e-12 * np.sin(2 * math.pi * 5e6 * times + 0.4) + 0.5e-12 * np.cos(2 * math.pi * 100e6 * times) \
        + 2e-12 * (times / 280e-9) ** 2 - 1e-12 * times / 280e-9
    amplitudes = supply.tone_fit(times, values, [5e6, 100e6])
    assert amplitudes == pytest.approx([3e-12, 0.5e-12], rel=1e-6)


def test_tone_fit_tells_the_tones_apart_in_both_orders():
    times = np.arange(0, 400e-9, 20e-9)
    values = 1.0 * np.sin(2 * math.pi * 5e6 * times) + 0.25 * np.sin(2 * math.pi * 2.5e6 * times)
    assert supply.tone_fit(times, values, [5e6, 2.5e6]) == pytest.approx([1.0, 0.25], rel=1e-6)
    assert supply.tone_fit(times, values, [2.5e6, 5e6]) == pytest.approx([0.25, 1.0], rel=1e-6)


def test_tone_fit_rejects_garbled_input():
    times = np.arange(0, 400e-9, 20e-9)
    with pytest.raises(supply.RippleError):
        supply.tone_fit(times, np.zeros(times.size - 1), [5e6])
    with pytest.raises(supply.RippleError):
        supply.tone_fit(times, np.full(times.size, np.nan), [5e6])
    with pytest.raises(supply.RippleError):
        supply.tone_fit(times, np.zeros(times.size), [1e6])
    with pytest.raises(supply.RippleError):
        supply.tone_fit(times, np.zeros(times.size), [5e6, 5e6])
    with pytest.raises(supply.RippleError):
        supply.tone_fit(times, np.zeros(times.size), [-5e6])


def test_edge_deviation_removes_the_period_and_keeps_the_modulation():
    index = np.arange(400)
    edges = 1.25e-9 * index + 2e-12 * np.sin(2 * math.pi * index / 160)
    deviation = supply.edge_deviation(edges)
    assert supply.tone_fit(edges, deviation, [800e6 / 160]) == pytest.approx([2e-12], rel=1e-3)
    with pytest.raises(supply.RippleError):
        supply.edge_deviation([1.0, 0.5, 2.0])


def test_cycle_charges_integrate_between_edges():
    time = np.linspace(0, 60e-9, 6001)
    current = np.where(time < 20e-9, 1e-6, np.where(time < 40e-9, -2e-6, 0.0))
    charges = supply.cycle_charges(time, current, [0.0, 20e-9, 40e-9, 60e-9])
    assert charges == pytest.approx([20e-15, -40e-15, 0.0], abs=0.1e-15)
    with pytest.raises(supply.RippleError):
        supply.cycle_charges(time, current, [0.0, 80e-9])
    with pytest.raises(supply.RippleError):
        supply.cycle_charges(time, current[:-1], [0.0, 20e-9])


# ------------------------------------------------------------------------------
# Aliasing and closed-loop shares
# ------------------------------------------------------------------------------

def test_aliased_folds_into_half_the_reference():
    assert supply.aliased(5e6) == pytest.approx(5e6)
    assert supply.aliased(102.5e6) == pytest.approx(2.5e6)
    assert supply.aliased(97.5e6) == pytest.approx(2.5e6)
    assert supply.aliased(40e6) == pytest.approx(10e6)


def test_ring_share_below_nyquist_goes_through_one_minus_h():
    assert supply.ring_share_pp(3e-12, 5e6, flat(0.25)) == pytest.approx(2 * 3e-12 * 0.75)
    assert supply.ring_share_pp(3e-12, 5e6, flat(-0.5)) == pytest.approx(2 * 3e-12 * 1.5)


def test_ring_share_above_nyquist_adds_the_alias_through_the_peak():
    def peaked(freqs):
        freqs = np.atleast_1d(freqs)
        return np.where(np.abs(freqs - 2e6) < 0.5e6, 1.3, 0.5).astype(complex)
    assert supply.ring_share_pp(1e-12, 100e6, peaked) == pytest.approx(2e-12 * 2.3)


def test_detector_share_goes_through_h_and_its_peak_above_nyquist():
    def falling(freqs):
        return 1 / (1 + 1j * np.atleast_1d(freqs) / 4e6)
    at_5 = abs(falling(5e6)[0])
    assert supply.detector_share_pp(1e-12, 5e6, falling) == pytest.approx(2e-12 * at_5)
    assert supply.detector_share_pp(1e-12, 102.5e6, falling) == pytest.approx(2e-12, rel=1e-3)
    with pytest.raises(supply.RippleError):
        supply.detector_share_pp(-1e-12, 5e6, falling)


def test_deviation_of_a_frequency_modulated_carrier():
    # 100 kHz at 5 MHz on 800 MHz moves the edges by 0.02 rad, or 3.98 ps
    assert supply.deviation_hz(3.979e-12, 5e6, 800e6) == pytest.approx(100e3, rel=1e-3)
    assert supply.deviation_hz(3.979e-12, 100e6, 800e6) == pytest.approx(2e6, rel=1e-3)


# ------------------------------------------------------------------------------
# Runs read back
# ------------------------------------------------------------------------------

def ring_wave(time, f0, modulation, delay, vdd):
    phase = 2 * math.pi * f0 * (time - modulation)
    outp = np.sin(phase)
    clk = vdd * 0.5 * (1 + np.tanh(3 * np.sin(phase - 2 * math.pi * f0 * delay)))
    return outp / 2, -outp / 2, clk


def test_ring_figures_read_ring_and_buffer_modulation():
    time = np.arange(0, 230e-9, 10e-12)
    f0, tone = 800e6, 5e6
    vdd = 1.8 + 0.01 * np.sin(2 * math.pi * tone * time)
    drift = 3e-12 * (time / 230e-9) ** 2
    wave = {"time": time, "vdd": vdd}
    rippled = ring_wave(time, f0, drift + 2e-12 * np.sin(2 * math.pi * tone * time),
                        100e-12 + 1e-12 * np.cos(2 * math.pi * tone * time), vdd)
    quiet = ring_wave(time, f0, drift, 100e-12 + 0 * time, np.full(time.size, 1.8))
    for twin, signals in (("rippled", rippled), ("quiet", quiet)):
        for name, signal in zip(("outp", "outn", "clk"), signals):
            wave[f"{name}_{twin}"] = signal
    figures = supply.ring_figures(wave, 20e-9, [tone], 1.8)
    assert figures["ring_s"][0] == pytest.approx(2e-12, rel=0.02)
    assert figures["buffer_s"][0] == pytest.approx(1e-12, rel=0.05)
    assert figures["carrier_hz"] == pytest.approx(f0, rel=1e-3)

    swapped = dict(wave, **{f"{name}_rippled": wave[f"{name}_quiet"] for name in ("outp", "outn", "clk")})
    swapped.update({f"{name}_quiet": wave[f"{name}_rippled"] for name in ("outp", "outn", "clk")})
    swapped["vdd"] = np.full(time.size, 1.8)
    assert supply.ring_figures(swapped, 20e-9, [tone], 1.8)["ring_s"][0] == pytest.approx(2e-12, rel=0.02)


def test_ring_figures_need_a_running_buffer():
    time = np.arange(0, 230e-9, 10e-12)
    outp, outn, _ = ring_wave(time, 800e6, 0 * time, 100e-12, np.full(time.size, 1.8))
    wave = {"time": time, "vdd": np.full(time.size, 1.8)}
    for twin in supply.TWINS:
        wave.update({f"outp_{twin}": outp, f"outn_{twin}": outn, f"clk_{twin}": np.zeros(time.size)})
    with pytest.raises(supply.RippleError):
        supply.ring_figures(wave, 20e-9, [5e6], 1.8)


def packets(time, edges, charges, width=0.5e-9):
    """A current that carries each charge as a square pulse just after its edge."""
    current = np.zeros(time.size)
    for edge, charge in zip(edges, charges):
        current[(time >= edge + 1e-9) & (time < edge + 1e-9 + width)] += charge / width
    return current


def test_charge_tones_read_a_charge_a_cycle_in_both_orders():
    period = 1 / REF
    time = np.arange(0, 860e-9, 10e-12)
    edges = 10e-9 + period * np.arange(43)
    pulses = 3e-15 + 0.4e-15 * np.sin(2 * math.pi * 2.5e6 * edges) + 0.1e-15 * np.cos(2 * math.pi * 5e6 * edges)
    current = packets(time, edges, pulses)
    window = edges[:41]
    assert supply.charge_tones(time, current, window, [2.5e6, 5e6]) == pytest.approx([0.4e-15, 0.1e-15], rel=0.05)
    assert supply.charge_tones(time, current, window, [5e6, 2.5e6]) == pytest.approx([0.1e-15, 0.4e-15], rel=0.05)


def test_charge_tones_leave_a_current_at_the_tone_itself_out_of_its_alias():
    # Cut into cycles, 0.2 fC peak of running charge at 102.5 MHz reads as 2 sin(pi / 20) times
    # that, 0.063 fC a cycle, at the 2.5 MHz alias
    period = 1 / REF
    time = np.arange(0, 860e-9, 10e-12)
    edges = 10e-9 + period * np.arange(41)
    fast = 2 * math.pi * 102.5e6 * 0.2e-15 * np.cos(2 * math.pi * 102.5e6 * time)
    binned = supply.tone_fit(edges[:-1], supply.cycle_charges(time, fast, edges), [2.5e6])[0]
    assert binned == pytest.approx(0.4e-15 * math.sin(math.pi / 20), rel=0.05)
    assert supply.charge_tones(time, fast, edges, [2.5e6])[0] < 0.05 * binned


def test_charge_tones_reject_garbled_input():
    period = 1 / REF
    time = np.arange(0, 860e-9, 10e-12)
    edges = 10e-9 + period * np.arange(41)
    current = np.sin(2 * math.pi * 2.5e6 * time) * 1e-6
    with pytest.raises(supply.RippleError):
        supply.charge_tones(time, np.where(time > 400e-9, np.nan, current), edges, [2.5e6])
    with pytest.raises(supply.RippleError):
        supply.charge_tones(time, current[:-1], edges, [2.5e6])
    with pytest.raises(supply.RippleError):
        supply.charge_tones(time, current, edges[:5], [2.5e6])
    with pytest.raises(supply.RippleError):
        supply.charge_tones(time, current, edges + 100e-9, [2.5e6])
    with pytest.raises(supply.RippleError):
        supply.charge_tones(time, current, edges, [2.5e6, 2.5e6])


def test_detector_figures_turn_charge_into_offset():
    period = 1 / REF
    time = np.arange(0, 860e-9, 50e-12)
    ref = np.where((time % period) < period / 2, 1.8, 0.0)
    icp = 20e-6
    settling = 5e-15 / period * np.exp(-time / 300e-9)
    offset = 1e-12 * np.sin(2 * math.pi * 5e6 * time) + 0.5e-12 * np.cos(2 * math.pi * 2.5e6 * time)
    wave = {"time": time, "ref": ref, "rippled": settling + icp * offset / period, "quiet": settling}
    figures = supply.detector_figures(wave, 1.8, icp, 40e-15, [5e6, 102.5e6], 40)
    assert figures["detector_s"] == pytest.approx([1e-12, 0.5e-12], rel=0.05)
    # the rippled and quiet twins swapped give the same size
    swapped = dict(wave, rippled=wave["quiet"], quiet=wave["rippled"])
    assert supply.detector_figures(swapped, 1.8, icp, 40e-15, [5e6, 102.5e6], 40)["detector_s"] == pytest.approx(
        figures["detector_s"], rel=1e-6)
    with pytest.raises(supply.RippleError):
        supply.detector_figures(wave, 1.8, icp, 40e-15, [5e6], 60)
    with pytest.raises(supply.RippleError):
        supply.detector_figures(wave, 1.8, 0.0, 40e-15, [5e6], 40)


def test_detector_figures_refuse_a_pump_that_jumps():
    period = 1 / REF
    time = np.arange(0, 460e-9, 50e-12)
    ref = np.where((time % period) < period / 2, 1.8, 0.0)
    jump = np.where(time > 300e-9, 40e-15 / period, 5e-15 / period)
    wave = {"time": time, "ref": ref, "rippled": jump, "quiet": jump}
    with pytest.raises(supply.RippleError):
        supply.detector_figures(wave, 1.8, 20e-6, 45e-15, [5e6], 20)


def test_detector_figures_refuse_a_pump_far_from_lock():
    period = 1 / REF
    time = np.arange(0, 460e-9, 50e-12)
    ref = np.where((time % period) < period / 2, 1.8, 0.0)
    steady = np.full(time.size, 40e-15 / period)
    wave = {"time": time, "ref": ref, "rippled": steady, "quiet": steady}
    with pytest.raises(supply.RippleError):
        supply.detector_figures(wave, 1.8, 20e-6, 45e-15, [5e6], 20)
    near = dict(wave, rippled=steady / 10, quiet=steady / 10)
    assert supply.detector_figures(near, 1.8, 20e-6, 45e-15, [5e6], 20)["detector_s"][0] < 1e-15


# ------------------------------------------------------------------------------
# Detector run's deck
# ------------------------------------------------------------------------------

def test_detector_deck_loads_each_twin_rail_with_ring_and_counter():
    edges = 5e-9 + 20e-9 * np.arange(3)
    deck = supply.detector_deck("header.spice", "cells.spice", 1.8, 19, 5, 16, 0.78, [5e6], edges, 1.8e-9, 60e-9)
    body = deck.split(".ends ripple_detector")[0]
    assert "Xring     vring_supply 0 vctrl band0 band1 band2 band3 band4 outp outn ib_ring 0 kc_ring" in body
    assert "Xcounter vreg vdd 0 prescaled nsel0 nsel1 div_load div_vdd_load kc_counter" in body
    # band 5 is bits 0 and 2; N = 16 selects nsel1 alone
    for k, level in enumerate((1.8, 0, 1.8, 0, 0)):
        assert f"vband{k}    band{k}  0      {level}" in body
    assert "vnsel0 nsel0 0 0" in body and "vnsel1 nsel1 0 1.8" in body
    ic = next(line for line in deck.splitlines() if line.startswith(".ic"))
    for twin in supply.TWINS:
        assert f"v(x{twin}.xring.p1)=0" in ic and f"v(x{twin}.xring.n1)=1" in ic
    for twin in supply.TWINS:
        assert f"x{twin} vdd_{twin} ref_src div_shape vctrl_{twin} ripple_detector" in deck


def test_rail_loads_follow_n_and_refuse_an_unknown_one():
    assert "vnsel0 nsel0 0 1.8" in supply.rail_loads(0, 14, 1.8)
    assert "vnsel1 nsel1 0 0" in supply.rail_loads(0, 14, 1.8)
    with pytest.raises(supply.RippleError):
        supply.rail_loads(0, 13, 1.8)


def test_ripple_decks_use_klu_with_trap():
    edges = 5e-9 + 20e-9 * np.arange(3)
    detector = supply.detector_deck("header.spice", "cells.spice", 1.8, 19, 5, 16, 0.78, [5e6], edges, 1.8e-9, 60e-9)
    ring = supply.ring_deck("header.spice", "cells.spice", 1.8, 5, 0.78, [5e6], 220e-9, 25e-12)
    for deck in (detector, ring):
        options = [line for line in deck.splitlines() if line.startswith(".option")]
        assert options == [".option method=trap klu"]


def test_detector_run_stops_just_after_its_window():
    edges = 5e-9 + 20e-9 * np.arange(23)
    assert supply.detector_stop(edges, 20) == pytest.approx(435e-9)
    assert supply.detector_stop(edges, 10) == pytest.approx(235e-9)
    # the edge at 5 ns falls in the settling time, so it never opens the window
    assert supply.detector_stop(edges[1:], 20) == pytest.approx(435e-9)
    with pytest.raises(supply.RippleError):
        supply.detector_stop(edges[:21], 20)
    with pytest.raises(supply.RippleError):
        supply.detector_stop(edges, 0)
