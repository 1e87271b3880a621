# ------------------------------------------------------------------------------
# test_bias_bench.py  Known-answer runs of the bias deck
# ------------------------------------------------------------------------------

import math
import shutil

import pytest

from kohlinkclock import spice
from tests import standin

DECK = spice.ROOT / "benches" / "bias.sp"
STANDIN = spice.ROOT / "tests" / "cases" / "bias_standin.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def run_deck(tmp_path, overrides=None):
    """Bias deck around the stand-in cell; returns the printed figures and the log."""
    standin_text = standin.set_params(STANDIN.read_text(), overrides)
    log = standin.run(tmp_path, DECK.read_text(), standin_text, "bias deck around a stand-in")
    return standin.last_printed(log), log


def settle_after_ramp(tau, ramp=2e-6, final=0.9, band=5e-3):
    """Last time an RC of tau behind a ramp to final lies more than band from it."""
    lag = final / ramp * tau * (1 - math.exp(-ramp / tau))
    return ramp + tau * math.log(lag / band)


def test_currents_and_steps(tmp_path):
    figures, log = run_deck(tmp_path)
    assert figures["icp_ref_ua"] == pytest.approx(6, rel=1e-3), log[-2000:]
    assert figures["ib_reg_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["ib_pfd_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["ib_buf_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["ib_ring_ua"] == pytest.approx(3.5, rel=1e-3)
    assert figures["vref_ratio"] == pytest.approx(0.5, rel=1e-3)
    assert figures["vpreset_mid_v"] == pytest.approx(0.78, abs=1e-4)
    # psel 01 steps down and psel 10 steps up
    assert figures["step_low_mv"] == pytest.approx(0.083 * 1.8e3, rel=1e-3)
    assert figures["step_high_mv"] == pytest.approx(0.083 * 1.8e3, rel=1e-3)
    assert figures["step_over_vdd"] == pytest.approx(0.083, rel=1e-3)
    assert figures["step_over_icp_kohm"] == pytest.approx(0.083 * 1.8e3 / 6, rel=1e-3)
    # 1 mA of load and 49.5 uA of outputs, all from vdd
    assert figures["power_mw"] == pytest.approx(1.8 * (1e-3 + 49.5e-6) * 1e3, rel=1e-3)
    assert figures["off_current_ua"] == pytest.approx(0, abs=1e-3)


def test_startup_follows_vref_filter(tmp_path):
    figures, _ = run_deck(tmp_path)
    assert figures["startup_ok"] == 1
    assert figures["startup_us"] == pytest.approx(settle_after_ramp(1e-6) * 1e6, abs=0.05)
    figures, _ = run_deck(tmp_path, {"tau": "2u"})
    assert figures["startup_us"] == pytest.approx(settle_after_ramp(2e-6) * 1e6, abs=0.05)


def test_unsettled_start_is_flagged(tmp_path):
    figures, _ = run_deck(tmp_path, {"tau": "20u"})
    assert figures["startup_ok"] == 0
