# ------------------------------------------------------------------------------
# test_startup_bench.py  Known-answer runs of the start-up deck
# ------------------------------------------------------------------------------

import math
import re
import shutil

import pytest

from kohlinkclock import spice
from tests import standin

DECK = spice.ROOT / "benches" / "startup.sp"
STANDIN = spice.ROOT / "tests" / "cases" / "startup_standin.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

# Sequence
TEN = 20e-9
WINDOWS = [(TEN + 11.56e-6 + 2.6e-6 * k, TEN + 12.84e-6 + 2.6e-6 * k) for k in range(5)] + [
    (TEN + 24.56e-6, TEN + 25.84e-6), (TEN + 27.16e-6, TEN + 32.28e-6), (TEN + 33.60e-6, TEN + 38.72e-6)]
PSEL = (0, 0, 0, 0, 0, 0, 1, 2)
ERRORS = ("trial1_pct", "trial2_pct", "trial3_pct", "trial4_pct", "trial5_pct", "check_pct",
          "gain_low_pct", "gain_high_pct")

# The stand-in's drivers follow preset and psel linearly through their 80 ps
# ramps, so each step acts at the middle of its ramp
EDGE = 40e-12
ENABLE = TEN + EDGE
LOW = TEN + 25.84e-6 + EDGE
HIGH = TEN + 32.28e-6 + EDGE

STANDIN_PARAMS = dict(p0=0.2775e-9, pb=0.15e-9, kv=0.8, vm=0.78, stepl=0.15, steph=0.15, tpre=1e-9,
                      pcas0=0, pcas1=0.9, tpcas=1e-9, kpcas=0.5, nref0=0, nref1=0.6, tnref=1e-9, knref=0.3)
# the deck's 50 fF on vpreset adds to the stand-in's filter behind 1 kOhm
PRESET_CAP_TAU = 1e3 * 50e-15
TOLERANCE_PCT = 0.01


def run_deck(tmp_path, overrides=None):
    """Start-up deck around the stand-in cells; returns the printed figures and the log."""
    standin_text = standin.set_params(STANDIN.read_text(), overrides)
    log = standin.run(tmp_path, DECK.read_text(), standin_text, "start-up deck around a stand-in")
    return standin.last_printed(log), log


def mean_decay(window, step, tau):
    """Mean of exp(-(t - step)/tau) over a window that starts after step."""
    start, stop = window
    return tau / (stop - start) * (math.exp(-(start - step) / tau) - math.exp(-(stop - step) / tau))


def expected(band=7, **overrides):
    """Window errors in percent and the first trial's pcas and nref offsets in mV, from the stand-in's law."""
    p = dict(STANDIN_PARAMS, **overrides)
    f0 = 1 / (p["p0"] + p["pb"] * band)
    levels = (p["vm"], p["vm"] - p["stepl"], p["vm"] + p["steph"])
    tau_pre = p["tpre"] + PRESET_CAP_TAU
    errors = []
    offsets = []
    for window, psel in zip(WINDOWS, PSEL):
        pcas_offset = (p["pcas0"] - p["pcas1"]) * mean_decay(window, ENABLE, p["tpcas"])
        nref_offset = (p["nref0"] - p["nref1"]) * mean_decay(window, ENABLE, p["tnref"])
        vpreset = levels[0]
        if window[0] > LOW:
            vpreset += (levels[1] - levels[0]) * (1 - mean_decay(window, LOW, tau_pre))
        if window[0] > HIGH:
            vpreset += (levels[2] - levels[1]) * (1 - mean_decay(window, HIGH, tau_pre))
        settled = f0 * (1 + p["kv"] * (levels[psel] - p["vm"]))
        f = f0 * (1 + p["kv"] * (vpreset - p["vm"]))

        # pcas and nref relax from the window's means during the short run, which
        # reads 8 cycles from the first rising crossing after 20 ns
        middle = math.ceil(20e-9 * f) / f + 4 / f
        f *= 1 + p["kpcas"] * pcas_offset * math.exp(-middle / p["tpcas"]) + p["knref"] * nref_offset * math.exp(-middle / p["tnref"])
        errors.append(100 * (f / settled - 1))
        offsets.append((1e3 * pcas_offset, 1e3 * nref_offset))
    return errors, offsets[0]


def printed_errors(figures):
    return [figures[name] for name in ERRORS]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("law, band", [
    # the line puts 800 MHz at band 6.48, and band 7 (753.3 MHz) lies nearer
    # than band 6 (849.3 MHz), so the neighbour replaces the line's band
    ({}, 7),
    # the line gives band 4 (814.3 MHz), nearer than band 5 (769.2 MHz)
    ({"p0": 0.94e-9, "pb": 0.072e-9}, 4),
])
def test_settled_filters_give_no_error(tmp_path, law, band):
    figures, log = run_deck(tmp_path, law)
    p = dict(STANDIN_PARAMS, **law)
    f0 = 1e-6 / (p["p0"] + p["pb"] * band)
    assert figures["band"] == band, log[-3000:]
    assert figures["settled_mhz"] == pytest.approx(f0, rel=1e-3)
    assert figures["settled_low_mhz"] == pytest.approx(f0 * (1 - 0.8 * 0.15), rel=1e-3)
    assert figures["settled_high_mhz"] == pytest.approx(f0 * (1 + 0.8 * 0.15), rel=1e-3)
    assert figures["band_error_pct"] == pytest.approx(0, abs=TOLERANCE_PCT)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=TOLERANCE_PCT)
    assert printed_errors(figures) == pytest.approx([0] * 8, abs=TOLERANCE_PCT)
    assert figures["trial1_mhz"] == pytest.approx(f0, rel=1e-3)
    assert figures["vring_v"] == pytest.approx(0.75, abs=1e-3)


def test_slow_pcas_sets_trial_errors(tmp_path):
    # pcas rises from 0 to 0.9 V with a 5 us time constant, so the ring runs
    # slow in every window, by 3.9 % in the first trial
    figures, log = run_deck(tmp_path, {"tpcas": 5e-6})
    errors, (pcas_mv, nref_mv) = expected(tpcas=5e-6)
    assert printed_errors(figures) == pytest.approx(errors, abs=TOLERANCE_PCT), log[-3000:]
    assert all(error < 0 for error in printed_errors(figures))
    assert figures["trial1_pct"] == pytest.approx(-3.91, abs=0.01)
    assert figures["band_error_pct"] == pytest.approx(-figures["trial1_pct"], abs=1e-5)
    assert figures["gain_error_pct"] == pytest.approx(abs(errors[6]), abs=TOLERANCE_PCT)
    assert figures["trial1_pcas_mv"] == pytest.approx(pcas_mv, abs=0.1)
    assert figures["trial1_nref_mv"] == pytest.approx(0, abs=0.1)
    assert figures["trial1_vctrl_mv"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("steps, worst", [
    # psel1 steps up from the low level, twice as far as psel0 stepped down
    ({"stepl": 0.15, "steph": 0.15}, "gain_high_pct"),
    # psel1 only returns to vmid, so the low count is the worse
    ({"stepl": 0.15, "steph": 0}, "gain_low_pct"),
])
def test_slow_preset_sets_gain_errors(tmp_path, steps, worst):
    overrides = dict(steps, tpre=2e-6)
    figures, log = run_deck(tmp_path, overrides)
    errors, _ = expected(**overrides)
    assert printed_errors(figures) == pytest.approx(errors, abs=TOLERANCE_PCT), log[-3000:]
    assert figures["gain_low_pct"] > 2
    assert figures["gain_high_pct"] < -2
    assert figures["gain_error_pct"] == pytest.approx(abs(figures[worst]), abs=1e-5)
    assert figures["gain_error_pct"] == pytest.approx(max(abs(errors[6]), abs(errors[7])), abs=TOLERANCE_PCT)
    assert figures["band_error_pct"] == pytest.approx(0, abs=TOLERANCE_PCT)


def test_late_band_window_holds_the_worst(tmp_path):
    # pcas (4 us, negative gain) makes the first trial 1.7 % fast, and nref
    # (80 us) then leaves the later windows slow, the check most at -2.0 %
    overrides = {"kpcas": -1, "tpcas": 4e-6, "knref": 0.05, "tnref": 80e-6}
    figures, log = run_deck(tmp_path, overrides)
    errors, (pcas_mv, nref_mv) = expected(**overrides)
    assert printed_errors(figures) == pytest.approx(errors, abs=TOLERANCE_PCT), log[-3000:]
    assert figures["trial1_pct"] > 1.5
    assert figures["check_pct"] < figures["trial5_pct"] - 0.05
    assert figures["band_error_pct"] == pytest.approx(-figures["check_pct"], abs=1e-5)
    assert figures["band_error_pct"] == pytest.approx(max(abs(error) for error in errors[:6]), abs=TOLERANCE_PCT)
    assert figures["trial1_pcas_mv"] == pytest.approx(pcas_mv, abs=0.1)
    assert figures["trial1_nref_mv"] == pytest.approx(nref_mv, abs=0.1)


# ------------------------------------------------------------------------------
# Missing readings
# ------------------------------------------------------------------------------

def test_still_ring_fails(tmp_path):
    figures, log = run_deck(tmp_path, {"swing": 0})
    assert "band_error_pct" not in figures
    assert "gain_error_pct" not in figures
    assert re.search(r"^Error: ring does not oscillate in band 2$", log, re.MULTILINE)
    assert re.search(r"^Error: ring does not oscillate in window 0$", log, re.MULTILINE)
    # two band runs, two picks, three settled runs and eight windows
    assert re.search(r"^Error: 15 start-up readings missing$", log, re.MULTILINE)


def test_level_held_at_zero_fails(tmp_path):
    figures, log = run_deck(tmp_path, {"nref1": 0})
    assert "band_error_pct" not in figures
    assert re.search(r"^Error: trajectory run gives no level in window 0$", log, re.MULTILINE)
    assert re.search(r"^Error: 8 start-up readings missing$", log, re.MULTILINE)
