# ------------------------------------------------------------------------------
# test_params.py  Measurements that turn block runs into model parameters
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from kohlinkclock import measure, model, params, spice


# ------------------------------------------------------------------------------
# Filter fit
# ------------------------------------------------------------------------------

def node_impedance(c1=0.22e-12, r_switch=15e3, cs=0.5e-12, r=20e3, c2=17e-12):
    freqs = np.geomspace(1e3, 1e9, 61)
    y = params.node_admittance(freqs, c1, r_switch, cs, r, c2) + 1 / params.HOLD_OHM
    return freqs, 1 / y


def test_filter_fit_recovers_known_values():
    values = params.filter_fit(*node_impedance())
    assert values["c1_f"] == pytest.approx(0.22e-12, rel=0.01)
    assert values["r_switch_ohm"] == pytest.approx(15e3, rel=0.01)
    assert values["cs_f"] == pytest.approx(0.5e-12, rel=0.01)
    assert values["r_ohm"] == pytest.approx(20e3, rel=0.01)
    assert values["c2_f"] == pytest.approx(17e-12, rel=0.01)


def test_filter_fit_sees_a_factor_of_two():
    values = params.filter_fit(*node_impedance(r=40e3, cs=0.25e-12))
    assert values["r_ohm"] == pytest.approx(40e3, rel=0.01)
    assert values["cs_f"] == pytest.approx(0.25e-12, rel=0.01)


def test_filter_fit_refuses_bad_input():
    freqs, z = node_impedance()
    with pytest.raises(spice.SimulationError):
        params.filter_fit(freqs[:5], z[:5])
    with pytest.raises(spice.SimulationError):
        params.filter_fit(freqs, np.r_[z[:-1], np.nan])
    with pytest.raises(spice.SimulationError):
        # an inductor does not fit an RC node
        params.filter_fit(freqs, 2j * math.pi * freqs * 1e-6 + 1.0)


def test_impedance_file_is_read_and_checked(tmp_path):
    freqs, z = node_impedance()
    path = tmp_path / "closed.txt"
    np.savetxt(path, np.c_[freqs, z.real, z.imag])
    read_freqs, read_z = params._impedance(path)
    assert np.allclose(read_z, z)
    np.savetxt(path, np.c_[freqs, z.real])
    with pytest.raises(spice.SimulationError):
        params._impedance(path)
    with pytest.raises(spice.SimulationError):
        params._impedance(tmp_path / "missing.txt")


# ------------------------------------------------------------------------------
# Detector timing
# ------------------------------------------------------------------------------

def square(time, rises, falls, high):
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value[(time >= rise) & (time < fall)] = high
    return value


def detector_wave(t_rst=0.44e-9, lag=2e-9, up_delay=0.2e-9, reset_delay=0.8e-9, guard=0.5e-9, vdd=1.8, vreg=1.5):
    time = np.arange(0, 60e-9, 1e-12)
    refs = np.array([5e-9, 25e-9, 45e-9])
    divs = refs + lag
    up_falls = divs + reset_delay
    return {
        "time": time,
        "ref": square(time, refs, refs + 10e-9, vdd),
        "div": square(time, divs, divs + 10e-9, vreg),
        "up": square(time, refs + up_delay, up_falls, vreg),
        "rst": square(time, up_falls - t_rst, up_falls, vreg),
        "sw_open": square(time, refs + 0.3e-9, up_falls + guard, vreg),
        "vreg": np.full_like(time, vreg),
    }


def test_detector_figures_known_answer():
    values = params.detector_figures(detector_wave(), 1.8, 20e-9)
    assert values["t_rst_s"] == pytest.approx(0.44e-9, abs=2e-12)
    # UP width at zero offset: 0.8 ns after the later edge less 0.2 ns after the reference
    assert values["reset_delay_s"] == pytest.approx(0.6e-9, abs=2e-12)
    assert values["guard_s"] == pytest.approx(0.5e-9, abs=2e-12)


def test_detector_figures_follow_each_input():
    doubled = params.detector_figures(detector_wave(t_rst=0.88e-9, guard=1e-9, up_delay=0.4e-9), 1.8, 20e-9)
    assert doubled["t_rst_s"] == pytest.approx(0.88e-9, abs=2e-12)
    assert doubled["guard_s"] == pytest.approx(1e-9, abs=2e-12)
    assert doubled["reset_delay_s"] == pytest.approx(0.4e-9, abs=2e-12)


def test_detector_figures_fail_without_pulses():
    wave = detector_wave()
    wave["rst"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasurementError):
        params.detector_figures(wave, 1.8, 20e-9)
    wave = detector_wave()
    wave["sw_open"] = np.full_like(wave["time"], 1.5)
    with pytest.raises(measure.MeasurementError):
        params.detector_figures(wave, 1.8, 20e-9)


# ------------------------------------------------------------------------------
# Ring impulse sensitivity
# ------------------------------------------------------------------------------

def ring_wave(kicks, shifts, period=1.25e-9, stop=60e-9):
    """Two sine rings; after each kick the first ring's phase moves by the given time."""
    time = np.arange(0, stop, period / 400)
    delay = np.zeros_like(time)
    for kick, shift in zip(kicks, shifts):
        delay[time > kick + 0.5 * period] += shift
    w = 2 * math.pi / period
    wave = {"time": time,
            "outp": np.sin(w * (time - delay)), "outn": -np.sin(w * (time - delay)),
            "outp_q": np.sin(w * time), "outn_q": -np.sin(w * time),
            "p1_q": np.sin(w * time), "rail": np.full_like(time, 1.1)}
    for j in range(len(params.RING_NODES)):
        wave[f"node{j}"] = np.sin(w * time + j)
    return wave


def test_isf_known_shifts_and_sign():
    period = 1.25e-9
    kicks = [6e-9 + k * 3.1 * period for k in range(10)]
    shifts = [-1e-12 * (k + 1) for k in range(10)]
    result = params.isf_from_wave(ring_wave(kicks, shifts), kicks, 2e-15)
    # An earlier edge is a phase advance: -2 pi (-1 ps) / 1.25 ns / 2 fC
    expected = 2 * math.pi * 1e-12 / period / 2e-15
    phases = (np.array(kicks) + params.KICK_WIDTH_S / 2 - 0.0) / period % 1.0
    order = np.argsort(phases)
    assert result["period_s"] == pytest.approx(period, rel=1e-4)
    assert np.allclose(result["phase"], phases[order], atol=2e-3)
    assert np.allclose(result["rad_per_c"], (expected * np.arange(1, 11))[order], rtol=0.02)


def test_isf_fails_on_a_dead_ring():
    kicks = [6e-9, 10e-9]
    wave = ring_wave(kicks, [0, 0])
    wave["outp"] = np.zeros_like(wave["time"])
    wave["outn"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasurementError):
        params.isf_from_wave(wave, kicks, 2e-15)


# ------------------------------------------------------------------------------
# Noise pieces
# ------------------------------------------------------------------------------

def test_flicker_and_white_split():
    freqs = np.geomspace(1e3, 1e9, 31)
    white, flicker = params.flicker_and_white(freqs, 1e-24 + 1e-20 / freqs, white_at=1e8)
    assert white == pytest.approx(1e-24, rel=0.01)
    assert flicker == pytest.approx(1e-20, rel=0.01)
    with pytest.raises(spice.SimulationError):
        params.flicker_and_white(freqs, np.r_[np.ones(30), np.nan], white_at=1e8)
    with pytest.raises(spice.SimulationError):
        params.flicker_and_white(freqs[:10], np.ones(10), white_at=1e8)


def test_cycle_mean():
    phases = np.linspace(0, 1, 40, endpoint=False) + 0.01
    assert params.cycle_mean(phases, np.sin(2 * math.pi * phases) ** 2) == pytest.approx(0.5, rel=1e-3)
    assert params.cycle_mean(phases, 2 + np.cos(2 * math.pi * phases)) == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(model.ModelError):
        params.cycle_mean(phases[::-1], phases)


def test_ring_phase_density_known_answer():
    phases = np.linspace(0, 1, 20, endpoint=False)
    isf = {"phase": phases, "rad_per_c": np.full(20, 1e12)}
    nodes = np.column_stack([np.full(20, 1e-24), np.full(20, 4e-20)])
    rail = (np.geomspace(1e3, 1e9, 7), np.zeros(7))
    density, current, white, flicker = params.ring_phase_density(isf, nodes, rail, 0.0)
    # six nodes, white 1e24 * 1e-24 and flicker (1e12 * 2e-10)^2
    assert white == pytest.approx(6.0)
    assert flicker == pytest.approx(6 * 4e4)
    f = 1e6
    assert density(f) == pytest.approx((6 + 2.4e5 / f) / (2 * math.pi * f) ** 2, rel=1e-9)
    assert current(f) == 0.0

    rail = (np.geomspace(1e3, 1e9, 7), np.full(7, 1e-20))
    _, with_rail, _, _ = params.ring_phase_density(isf, nodes * 0, rail, 1e12)
    # 1e12 Hz/A on 1e-10 A/rtHz is 100 Hz/rtHz, so (100 / f)^2
    assert with_rail(f) == pytest.approx((100 / f) ** 2, rel=1e-6)


# ------------------------------------------------------------------------------
# Tuning and printed values
# ------------------------------------------------------------------------------

def test_tuning_interpolates_and_refuses_unrun_bands():
    tuning = params.Tuning(0.8, {3: 700e6})
    tuning.curves[3] = (np.array([0.65, 0.75, 0.8, 0.85, 0.95]), np.array([620e6, 670e6, 700e6, 725e6, 780e6]))
    assert tuning(3, 0.8) == pytest.approx(700e6)
    assert 700e6 < tuning(3, 0.82) < 725e6
    # beyond the curve the end slope carries on
    assert tuning(3, 1.05) == pytest.approx(780e6 + 0.1 * 550e6)
    with pytest.raises(model.ModelError):
        tuning(4, 0.8)
    tuning.at_vmid[5] = 650e6
    assert tuning(5, 0.8) == 650e6
    with pytest.raises(model.ModelError):
        tuning(5, 0.7)


def test_printed_values_must_all_be_there():
    log = "icp16 = 2.1e-05\nirst16 = 2.0e-04\n"
    assert params._printed(log, ["icp16", "irst16"]) == {"icp16": 2.1e-05, "irst16": 2.0e-04}
    with pytest.raises(spice.SimulationError):
        params._printed(log, ["icp16", "icp31"])
    with pytest.raises(ValueError):
        params._printed("icp16 = garbled\n", ["icp16"])


def test_pump_noise_shared_by_source_and_sink_cancels_in_lock():
    loop = model.LoopParams.nominal(16)
    freqs = np.geomspace(1e3, 1e9, 31)
    flicker = 1e-20
    shared = {"up": (freqs, 1e-26 + flicker / freqs), "rst": (freqs, 1e-26 + 100 * flicker / freqs),
              "both": (freqs, 2e-26 + 81 * flicker / freqs)}
    slow, white = params.pump_charge_noise(loop, shared)
    assert slow == pytest.approx(0.0, abs=1e-3 * flicker)
    # white parts weighted by the pulse shares, 2 ns and 0.2 ns of 20 ns
    assert white == pytest.approx(1e-26 * (2e-9 + 0.2e-9) / 20e-9, rel=0.02)

    apart = {"up": shared["up"], "rst": shared["rst"], "both": (freqs, 2e-26 + 101 * flicker / freqs)}
    slow, _ = params.pump_charge_noise(loop, apart)
    d_up, d_rst = 2e-9 * 50e6, 0.2e-9 * 50e6
    assert slow == pytest.approx(flicker * (d_up ** 2 + 100 * d_rst ** 2), rel=0.02)


def test_filter_fit_keeps_cs_on_the_switch_branch():
    # The same node seen with its branches listed the other way round
    freqs, z = node_impedance()
    values = params.filter_fit(freqs, z)
    assert values["cs_f"] < values["c2_f"]
    start = np.geomspace(1e3, 1e9, 61)
    swapped = 1 / (params.node_admittance(start, 0.22e-12, 20e3, 17e-12, 15e3, 0.5e-12) + 1 / params.HOLD_OHM)
    values = params.filter_fit(start, swapped)
    assert values["cs_f"] == pytest.approx(0.5e-12, rel=0.01)
    assert values["r_switch_ohm"] == pytest.approx(15e3, rel=0.01)
    assert values["r_ohm"] == pytest.approx(20e3, rel=0.01)


# ------------------------------------------------------------------------------
# Netlist views
# ------------------------------------------------------------------------------

def write_cells(path, pump_comment):
    text = "* The cells of bench model\n"
    for name in params.CELLS:
        comment = pump_comment if name == "kc_pump" else f"* {name}"
        text += f"{comment}\n.subckt {name} a b\nR1 a b 1k\n.ends {name}\n"
    path.write_text(text)
    return path


def test_cell_views_tell_the_extracted_pump(tmp_path):
    views = params.cell_views(write_cells(tmp_path / "cells.spice", "* kc_pump, extracted by Magic"))
    assert views["kc_pump"] == "extracted"
    assert all(view == "schematic" for name, view in views.items() if name != "kc_pump")
    assert params.view_words(views) == "extracted pump, schematic blocks"


def test_cell_views_of_a_schematic_netlist(tmp_path):
    views = params.cell_views(write_cells(tmp_path / "cells.spice", "* kc_pump"))
    assert set(views.values()) == {"schematic"}
    assert params.view_words(views) == "schematic blocks"
    # another cell's extraction comment does not mark the pump
    views = params.cell_views(write_cells(tmp_path / "cells.spice", "* kc_ring, extracted by Magic"))
    assert views["kc_pump"] == "schematic"
    assert params.view_words({"kc_pump": "extracted", "kc_ring": "extracted"}) == "extracted blocks"


def test_cell_views_fail_on_a_missing_or_short_netlist(tmp_path):
    with pytest.raises(spice.SimulationError):
        params.cell_views(tmp_path / "missing.spice")
    path = write_cells(tmp_path / "cells.spice", "* kc_pump")
    path.write_text(path.read_text().replace(".subckt kc_filter", ".subckt kc_filterx"))
    with pytest.raises(spice.SimulationError):
        params.cell_views(path)
    with pytest.raises(spice.SimulationError):
        params.view_words({})


# ------------------------------------------------------------------------------
# Solver of the transient decks
# ------------------------------------------------------------------------------

def test_transient_options_use_klu_and_trap():
    words = params.TRAN_OPTIONS.split()
    assert words[0] == ".option" and "klu" in words and "method=trap" in words
