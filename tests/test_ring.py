# ------------------------------------------------------------------------------
# test_ring.py  Ring measurements, tuning figures and the side-by-side search
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from kohlinkclock import calibration, ringsim, spice


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def write_wave(path, freq_hz, stop=30e-9, step=5e-12, current=1e-3, chirp=0.0, amplitude=0.5):
    time = np.arange(0, stop, step)
    phase = 2 * math.pi * freq_hz * (time + chirp * time ** 2 / stop)
    outp = 0.5 + amplitude * np.sin(phase)
    outn = 0.5 - amplitude * np.sin(phase)
    columns = [time, outp, time, outn, time, np.full_like(time, current)]
    np.savetxt(path, np.column_stack(columns))


def test_oscillation_reads_a_known_frequency(tmp_path):
    write_wave(tmp_path / "wave.txt", 700e6)
    result = ringsim.oscillation(tmp_path / "wave.txt")
    assert result["f_mhz"] == pytest.approx(700.0, rel=2e-3)
    assert result["current_ma"] == pytest.approx(1.0)
    assert result["high_v"] == pytest.approx(1.0, abs=1e-3)


def test_oscillation_fails_without_a_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        ringsim.oscillation(tmp_path / "none.txt")


def test_oscillation_fails_on_missing_columns(tmp_path):
    np.savetxt(tmp_path / "wave.txt", np.ones((10, 4)))
    with pytest.raises(spice.SimulationError):
        ringsim.oscillation(tmp_path / "wave.txt")


def test_oscillation_fails_when_the_ring_stops(tmp_path):
    write_wave(tmp_path / "wave.txt", 700e6, amplitude=0.0)
    with pytest.raises(spice.SimulationError):
        ringsim.oscillation(tmp_path / "wave.txt")


def test_oscillation_fails_while_the_period_moves(tmp_path):
    write_wave(tmp_path / "wave.txt", 300e6, chirp=0.5)
    with pytest.raises(spice.SimulationError):
        ringsim.oscillation(tmp_path / "wave.txt")


def test_ring_runs_hold_the_bias_filters_in_circuit():
    ring = next(line.split() for line in ringsim.ring_lines() if line.startswith("Xring"))
    cell = (spice.ROOT / "cells" / "kc_ring.sp").read_text()
    ports = next(line.split()[2:] for line in cell.splitlines() if line.startswith(".subckt kc_ring"))
    assert len(ring) - 2 == len(ports)
    assert ports[-1] == "preset" and ring[-2:] == ["0", "kc_ring"]


def test_time_step_follows_the_guess():
    step, stop = (float(x) for x in ringsim.tran_line(4, 1000.0).split()[1:3])
    assert step == pytest.approx(1 / (50 * 1.15e9), rel=1e-3)
    # 3.7 cycles at 1000/1.15 MHz, so a ring 6 % slower than its guess still gives four crossings
    assert (stop - ringsim.SETTLE) * 1e9 == pytest.approx(3.7 * 1.15, rel=1e-3)
    assert (stop - ringsim.SETTLE) * 0.945e9 > 4
    step_generic, stop_generic = (float(x) for x in ringsim.tran_line(4).split()[1:3])
    high = ringsim.band_frequency_guess(4) * 1e6
    assert step_generic == pytest.approx(1 / (50 * high), rel=1e-3)
    assert (stop_generic - ringsim.SETTLE) * high / 3.2 == pytest.approx(4.5, rel=1e-3)


# ------------------------------------------------------------------------------
# Start state and retries
# ------------------------------------------------------------------------------

RAW = """Title: * ring sweep
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(outp)\tvoltage
\t2\tv(xring.vring)\tvoltage
\t3\tv(m.xring.xi1pn.msky130_fd_pr__nfet_01v8_lvt#body)\tvoltage
\t4\ti(vmeter)\tcurrent
Values:
 0\t0.000000000000000e+00
\t1.250000000000000e-01
\t9.810000000000000e-01
\t1.000000000000000e-03
\t-8.700000000000000e-04

 1\t1.000000000000000e-13
\t1.300000000000000e-01
\t9.800000000000000e-01
\t1.000000000000000e-03
\t-8.700000000000000e-04
"""


def test_start_state_reads_the_first_point(tmp_path):
    (tmp_path / "start.raw").write_text(RAW)
    lines = ringsim.read_start(tmp_path / "start.raw")
    assert lines == [".nodeset v(outp)=0.125", ".nodeset v(xring.vring)=0.981"]


def test_start_state_fails_without_a_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        ringsim.read_start(tmp_path / "start.raw")


def test_start_state_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "start.raw").write_text(RAW.replace("No. Variables: 5", "No. Variables: 9"))
    with pytest.raises(spice.SimulationError):
        ringsim.read_start(tmp_path / "start.raw")
    (tmp_path / "start.raw").write_text(RAW.split("Values:")[0])
    with pytest.raises(spice.SimulationError):
        ringsim.read_start(tmp_path / "start.raw")


@pytest.fixture
def fake_decks(monkeypatch):
    """spice.run stand-in writing each point's waveform; the frequencies are given per deck."""
    decks = []
    plans = []

    def run(deck, rundir, name="run"):
        decks.append(deck)
        plan = plans.pop(0)
        for index, (freq, stop) in enumerate(plan):
            write_wave(Path(rundir) / f"wave{index}.txt", freq, stop=stop)
        return ""
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "corner_header", lambda rundir, corner, temp=None: Path(rundir) / "header.spice")
    monkeypatch.setattr(spice, "cells_netlist", lambda rundir, names: Path(rundir) / "cells.spice")
    return decks, plans


def test_slow_point_runs_again_without_its_guess(fake_decks, tmp_path):
    decks, plans = fake_decks
    # the first point's run ends after three periods, the second's after many
    plans.append([(300e6, ringsim.SETTLE + 3.2 / 300e6), (700e6, 30e-9)])
    plans.append([(300e6, 40e-9)])
    results = ringsim.run_points("tt", tmp_path, [(20, 0.8), (8, 0.8)], "sweep", 1.8,
                                 guesses=[330.0, 700.0], start=[])
    assert [round(r["f_mhz"]) for r in results] == [300, 700]
    assert len(decks) == 2
    retry = [line for line in decks[1].splitlines() if line.startswith("tran ")]
    assert retry == [ringsim.tran_line(20)]


def test_slow_point_without_a_guess_fails(fake_decks, tmp_path):
    _, plans = fake_decks
    plans.append([(300e6, ringsim.SETTLE + 3.2 / 300e6)])
    with pytest.raises(spice.SimulationError):
        ringsim.run_points("tt", tmp_path, [(20, 0.8)], "sweep", 1.8, start=[])


def test_start_state_goes_into_every_deck(fake_decks, tmp_path):
    decks, plans = fake_decks
    plans.append([(700e6, 30e-9)])
    ringsim.run_points("tt", tmp_path, [(8, 0.8)], "sweep", 1.8, start=[".nodeset v(outp)=0.125"])
    lines = decks[0].splitlines()
    assert lines.index(".nodeset v(outp)=0.125") < lines.index(".control")


# ------------------------------------------------------------------------------
# Tuning figures
# ------------------------------------------------------------------------------

LINE = ([0.55, 0.8, 1.05], [650.0, 800.0, 950.0])


def test_crossing_inside_and_past_both_ends():
    assert ringsim.crossing_voltage(*LINE, 860.0) == pytest.approx(0.9)
    assert ringsim.crossing_voltage(*LINE, 590.0) == pytest.approx(0.45)
    assert ringsim.crossing_voltage(*LINE, 1010.0) == pytest.approx(1.15)


def test_crossing_rejects_bad_curves():
    with pytest.raises(ValueError):
        ringsim.crossing_voltage([0.55, 0.8, 1.05], [950.0, 800.0, 650.0], 800.0)
    with pytest.raises(ValueError):
        ringsim.crossing_voltage([0.55, 0.8, 1.05], [650.0, float("nan"), 950.0], 800.0)
    with pytest.raises(ValueError):
        ringsim.crossing_voltage([0.8], [800.0], 800.0)


def test_window_margin_counts_from_the_nearer_edge():
    assert ringsim.window_margin(*LINE, 860.0, 0.8, 0.25) == pytest.approx(0.15)
    assert ringsim.window_margin(*LINE, 710.0, 0.8, 0.25) == pytest.approx(0.10)
    assert ringsim.window_margin(*LINE, 1010.0, 0.8, 0.25) == pytest.approx(-0.1)


def test_best_band_in_either_order():
    offsets = (-0.25, 0.0, 0.25)
    near = [650.0, 780.0, 910.0]
    far = [700.0, 830.0, 960.0]
    for curves in ({3: near, 4: far}, {4: far, 3: near}):
        band, margin, offset = ringsim.best_band(curves, offsets, 800.0, 0.25)
        assert band == 3
        assert offset == pytest.approx(20 / 520)
        assert margin == pytest.approx(0.25 - 20 / 520)


def test_smallest_overlap_in_either_order():
    low = {0: 900.0, 1: 800.0, 2: 700.0}
    high = {0: 1200.0, 1: 950.0, 2: 820.0}
    assert ringsim.smallest_overlap(low, high) == pytest.approx(20.0)
    low = {0: 900.0, 1: 760.0, 2: 700.0}
    high = {0: 1200.0, 1: 950.0, 2: 820.0}
    assert ringsim.smallest_overlap(low, high) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        ringsim.smallest_overlap({0: 900.0, 2: 700.0}, {0: 1200.0, 2: 820.0})


def test_gain_of_a_straight_curve():
    offsets = (-0.15, -0.075, 0.0, 0.075, 0.15)
    curve = [800 + 500 * o for o in offsets]
    gain, spread = ringsim.gain_figures(offsets, curve, 0.15)
    assert gain == pytest.approx(500.0)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_gain_spread_of_a_bent_curve():
    # f = 800 + 500 v + 200 v^2: local gains 440 and 560 against 500, 12 %
    offsets = (-0.15, -0.075, 0.0, 0.075, 0.15)
    curve = [800 + 500 * o + 200 * o * o for o in offsets]
    gain, spread = ringsim.gain_figures(offsets, curve, 0.15)
    assert gain == pytest.approx(500.0)
    assert spread == pytest.approx(12.0)


def test_gain_needs_its_end_points_and_a_rising_curve():
    with pytest.raises(ValueError):
        ringsim.gain_figures((-0.1, 0.0, 0.1), [750.0, 800.0, 850.0], 0.15)
    with pytest.raises(ValueError):
        ringsim.gain_figures((-0.15, 0.0, 0.15), [850.0, 800.0, 750.0], 0.15)


# ------------------------------------------------------------------------------
# Point cache and search
# ------------------------------------------------------------------------------

def synthetic_ring(band, vctrl, vmid=0.8):
    return 1400.0 / (1 + 0.05 * band) * (1 + 0.7 * (vctrl - vmid))


@pytest.fixture
def fake_runs(monkeypatch):
    calls = []

    def run_points(corner, rundir, points, name, vdd, ideal_vreg=None, temp=None, guesses=None, start=None):
        calls.append((points, guesses))
        return [{"f_mhz": synthetic_ring(b, v), "high_v": 1.0, "low_v": 0.0, "cm_v": 0.5, "current_ma": 0.8}
                for b, v in points]
    monkeypatch.setattr(ringsim, "run_points", run_points)
    monkeypatch.setattr(ringsim, "start_state", lambda *args, **kwargs: [])
    return calls


def test_search_side_by_side_matches_the_rule(fake_runs, tmp_path):
    cache = ringsim.PointCache("tt", tmp_path, 1.8, 0.8)
    found = ringsim.search_bands(cache, (12, 14, 16))
    for n in (12, 14, 16):
        def count_at(band, n=n):
            return calibration.divider_count(synthetic_ring(band, 0.8) * 1e6, n, calibration.SEARCH_CYCLES)
        band, count, _ = calibration.band_search(count_at)
        assert found[n][0] == band
        assert found[n][2] == calibration.band_ok(count)
    assert len(fake_runs) <= 7


def test_guess_follows_known_bands(fake_runs, tmp_path):
    cache = ringsim.PointCache("tt", tmp_path, 1.8, 0.8)
    assert cache.guess(8, 0.0) is None
    cache.ensure([(0, 0.0), (16, 0.0)], "anchor")
    assert cache.guess(8, 0.0) == pytest.approx(synthetic_ring(8, 0.8), rel=1e-6)
    assert cache.guess(8, 0.25) == pytest.approx(synthetic_ring(8, 1.05), rel=1e-6)


def test_cache_runs_each_point_once(fake_runs, tmp_path):
    cache = ringsim.PointCache("tt", tmp_path, 1.8, 0.8)
    cache.ensure([(3, 0.0), (3, 0.0), (4, 0.25)], "a")
    cache.ensure([(3, 0.0)], "b")
    assert len(fake_runs) == 1
    assert len(fake_runs[0][0]) == 2
    assert cache.f(4, 0.25) == pytest.approx(synthetic_ring(4, 1.05))


def test_search_that_cannot_finish_fails(monkeypatch, tmp_path):
    cache = ringsim.PointCache("tt", tmp_path, 1.8, 0.8)
    monkeypatch.setattr(cache, "ensure", lambda wanted, name: None)
    with pytest.raises(spice.SimulationError):
        ringsim.search_bands(cache, (16,))
