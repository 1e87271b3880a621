# ------------------------------------------------------------------------------
# test_pump_bench.py  Known-answer runs of the pump deck
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from kohlinkclock import spice

DECK = spice.ROOT / "benches" / "pump.sp"
STANDIN = spice.ROOT / "tests" / "cases" / "pump_standin.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def run_deck(tmp_path, overrides=None, standin=None):
    """Pump deck around the stand-in pump; returns the printed figures."""
    standin = STANDIN.read_text() if standin is None else standin
    for name, value in (overrides or {}).items():
        standin = re.sub(rf"\b{name}=\S+", f"{name}={value}", standin, count=1)
    deck = DECK.read_text().split("\n", 1)[1]
    text = "* pump deck around a stand-in\n.param vdd=1.8\n" + standin + "\n" + deck
    (tmp_path / "deck.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_exact_pump_reads_no_error(tmp_path):
    figures, log = run_deck(tmp_path)
    # the stand-in's current steps land on the time grid, about 2 ps on a 0.2 ns pulse
    assert figures["charge_error_pct"] == pytest.approx(0, abs=2), log[-2000:]
    assert figures["charge_error_up_pct_code31"] == pytest.approx(0, abs=0.1)
    assert figures["dummy_error_mv"] == pytest.approx(0, abs=0.01)
    assert figures["icp_ua_code0"] == pytest.approx(9.0, rel=1e-3)
    assert figures["icp_ua_code31"] == pytest.approx(32.25, rel=1e-3)
    assert figures["ratio_code31"] == pytest.approx(10, rel=1e-3)
    assert figures["cs_excursion_mv"] == pytest.approx(32.25e-6 * 2.5e-9 / 0.5e-12 * 1e3, rel=0.03)
    assert figures["source_current_top_pct"] == pytest.approx(100, abs=0.1)
    # 1.8 mA in the stand-in's load and the bench's 6 uA for icp_ref, both from vdd
    assert figures["power_mw_code0"] == pytest.approx(1.8 * (1.8e-3 + 6e-6) * 1e3, rel=1e-3)
    # the stand-in steers 69 ps after the switch opens and closes the switch at once
    assert figures["guard_open_ps"] > 30
    assert figures["guard_close_ps"] < -30


def test_current_tilt_against_dc_current(tmp_path):
    # the DC current doubles with the pulse, so only the reset stays as a check
    figures, _ = run_deck(tmp_path, {"rst_gain": 2})
    assert figures["charge_error_pct"] == pytest.approx(0, abs=2)
    figures, _ = run_deck(tmp_path, {"tilt": 1.0, "pivot": 0.45})
    # lo reads exact, mid +35 %, hi +70 %, against the DC current at 0.8 V (+35 %)
    assert figures["charge_error_pct"] == pytest.approx(100 * (1.70 / 1.35 - 1), rel=0.02)


def test_worst_level_is_found_in_both_orders(tmp_path):
    high, _ = run_deck(tmp_path, {"tilt": 0.2, "pivot": 0.7})
    low, _ = run_deck(tmp_path, {"tilt": 0.2, "pivot": 0.9})
    # pivot 0.7: hi is 9 % up and lo 5 % down; pivot 0.9: lo is 9 % down and hi 5 % up
    assert high["charge_error_pct"] == pytest.approx(100 * (1.09 / 1.02 - 1), rel=0.03)
    assert low["charge_error_pct"] == pytest.approx(100 * (1 - 0.91 / 0.98), rel=0.03)


def test_dummy_offset_is_read_with_its_size(tmp_path):
    figures, _ = run_deck(tmp_path, {"offset": "-3m"})
    assert figures["dummy_error_mv"] == pytest.approx(3.0, abs=0.05)


def test_garbled_pump_fails(tmp_path):
    # a pump without its dummy node leaves the deck without its figures
    standin = STANDIN.read_text().replace("Vdm   dummy dummy_b {offset}", "Vdm   dummx dummy_b {offset}")
    standin = standin.replace("Rdm   dummy vss 1meg", "Rdm   dummx vss 1meg")
    figures, log = run_deck(tmp_path, standin=standin)
    assert "charge_error_pct" not in figures or "dummy_error_mv" not in figures
    assert re.search(r"error", log, re.IGNORECASE)
