# ------------------------------------------------------------------------------
# test_pump_bench.py  Known-answer runs of the pump deck
# ------------------------------------------------------------------------------

import math
import re
import shutil

import pytest

from kohlinkclock import spice
from tests import standin as standins

DECK = spice.ROOT / "benches" / "pump.sp"
STANDIN = spice.ROOT / "tests" / "cases" / "pump_standin.sp"
RUN = "tran 5p 135n 0 200p"
SHORT_RUN = "tran 5p 115n 0 200p"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def run_deck(tmp_path, overrides=None, standin=None, deck=None):
    """Pump deck around the stand-in pump; returns the printed figures."""
    text = STANDIN.read_text() if standin is None else standin
    for name, value in (overrides or {}).items():
        text = re.sub(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
    log = standins.run(tmp_path, DECK.read_text() if deck is None else deck, text, "pump deck around a stand-in")
    return standins.last_printed(log), log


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


def test_steady_leak_is_taken_off_over_the_whole_window(tmp_path):
    # 1 uA into vctrl adds 20 fC to every 20 ns window, about a reset's charge at code 0,
    # and the 10 ns idle window must stand for twice its own charge
    standin = STANDIN.read_text().replace("Ricp  icp_ref vss 1meg", "Ricp  icp_ref vss 1meg\nIleak vss vctrl 1u")
    assert "Ileak" in standin
    figures, log = run_deck(tmp_path, standin=standin)
    assert figures["charge_error_pct"] == pytest.approx(0, abs=2), log[-2000:]
    assert figures["charge_error_up_pct_code0"] == pytest.approx(0, abs=0.1)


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


# ------------------------------------------------------------------------------
# Reset width sweep
# ------------------------------------------------------------------------------

# rst_extra sinks its current until the stand-in's timer reaches 0.1 V of 1 V,
# 1 ns·ln(1/0.9) after the reset falls
EXTRA_TIME = 1e-9 * math.log(1 / 0.9)
# Irst and the extra current each stop between time points of about 2.5 ps, and
# half a step of Irst is up to 2.5 % of the extra charge
EXTRA_REL = 0.03
SWEEP = ("120ps", "200ps", "350ps")


def test_sweep_of_an_exact_pump_reads_no_error(tmp_path):
    figures, log = run_deck(tmp_path)
    for width in SWEEP:
        assert figures[f"reset_sweep_error_{width}_pct"] == pytest.approx(0, abs=2), log[-2000:]
    # the stand-in's input network narrows each pulse at half of vreg by 8 to 29 ps
    assert figures["reset_sweep_width_120ps_ps"] == pytest.approx(120, abs=35)
    assert figures["reset_sweep_width_200ps_ps"] == pytest.approx(200, abs=35)
    assert figures["reset_sweep_width_350ps_ps"] == pytest.approx(350, abs=35)


def test_fixed_extra_charge_falls_with_the_width(tmp_path):
    figures, _ = run_deck(tmp_path, {"rst_extra": "45u"})
    extra = 45e-6 * EXTRA_TIME
    for width in SWEEP:
        measured = 1e-12 * figures[f"reset_sweep_width_{width}_ps"]
        expected = 100 * extra / (90e-6 * measured)
        # code 0 carries the larger share, more charge leaves Cs, so the sign is positive
        assert figures[f"reset_sweep_error_{width}_pct"] == pytest.approx(expected, rel=EXTRA_REL)
        assert figures[f"reset_sweep_lo_{width}_pct_code0"] == pytest.approx(expected, rel=EXTRA_REL)
        assert figures[f"reset_sweep_hi_{width}_pct_code0"] == pytest.approx(expected, rel=EXTRA_REL)
        # the grid's own error, about 1.4 points at 120 ps, is the same at both codes
        assert figures[f"reset_sweep_lo_{width}_pct_code31"] == pytest.approx(expected * 90 / 322.5, abs=1.5)
    assert figures["reset_sweep_error_pct"] == pytest.approx(figures["reset_sweep_error_120ps_pct"])
    assert figures["reset_sweep_error_200ps_pct"] == pytest.approx(figures["charge_error_rst_pct_code0"])


def test_sweep_worst_code_is_found_in_both_orders(tmp_path):
    # with the extra charge growing as (code + 12)^2, code 31 reads 43/12 times code 0
    figures, _ = run_deck(tmp_path, {"rst_extra": "45u", "extra_power": 2})
    extra = 45e-6 * EXTRA_TIME
    for width in SWEEP:
        measured = 1e-12 * figures[f"reset_sweep_width_{width}_ps"]
        code0 = 100 * extra / (90e-6 * measured)
        assert figures[f"reset_sweep_lo_{width}_pct_code0"] == pytest.approx(code0, rel=EXTRA_REL)
        assert figures[f"reset_sweep_error_{width}_pct"] == pytest.approx(code0 * 43 / 12, rel=EXTRA_REL)


def test_sweep_worst_level_is_found_in_both_orders(tmp_path):
    # 30 % more sink current above 1.0 V reaches only the top pump; above 0.6 V
    # it reaches the DC current too, so the bottom pump reads 1/1.3 of it
    top, _ = run_deck(tmp_path, {"rst_share": 0.3, "rst_above": 1.0})
    bottom, _ = run_deck(tmp_path, {"rst_share": 0.3, "rst_above": 0.6})
    for width in SWEEP:
        assert top[f"reset_sweep_hi_{width}_pct_code0"] == pytest.approx(30, abs=2)
        assert top[f"reset_sweep_lo_{width}_pct_code0"] == pytest.approx(0, abs=2)
        assert top[f"reset_sweep_error_{width}_pct"] == pytest.approx(30, abs=2)
        assert bottom[f"reset_sweep_lo_{width}_pct_code0"] == pytest.approx(100 * (1 / 1.3 - 1), abs=2)
        assert bottom[f"reset_sweep_hi_{width}_pct_code0"] == pytest.approx(0, abs=2)
        assert bottom[f"reset_sweep_error_{width}_pct"] == pytest.approx(100 * (1 - 1 / 1.3), abs=2)


def test_short_run_withholds_every_figure(tmp_path):
    # cut both runs before the 350 ps window, whose measures then find nothing
    deck = DECK.read_text()
    assert deck.count(RUN) == 2
    figures, log = run_deck(tmp_path, deck=deck.replace(RUN, SHORT_RUN))
    assert "charge_error_pct" not in figures
    assert "reset_sweep_error_pct" not in figures
    assert re.search(r"Error: \S+ measures of the pump deck found nothing", log)


def test_short_second_run_is_not_read_from_the_first(tmp_path):
    # only the code-31 run is cut, whose failed measures would keep the code-0 values
    deck = DECK.read_text()
    first, second = deck.split(RUN, 1)
    second = second.replace(RUN, SHORT_RUN)
    figures, log = run_deck(tmp_path, deck=first + RUN + second)
    assert "charge_error_pct" not in figures
    assert re.search(r"Error: \S+ measures of the pump deck found nothing", log)


# ------------------------------------------------------------------------------
# Time-step pacer
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, window", [
    (".param f_fine  = 57g", ".param f_fine  = 28.5g", "fine"),
    (".param f_med   = 7g", ".param f_med   = 3.5g", "medium"),
])
def test_slow_pacer_withholds_every_figure(tmp_path, old, new, window):
    # half the pacer frequency doubles the step in its windows
    deck = DECK.read_text()
    assert deck.count(old) == 1
    figures, log = run_deck(tmp_path, deck=deck.replace(old, new))
    assert "charge_error_pct" not in figures
    assert "reset_sweep_error_pct" not in figures
    match = re.search(r"Error: pump deck steps of (\S+) ps in the fine windows and (\S+) ps in the medium ones", log)
    assert match, log[-2000:]
    fine, medium = float(match.group(1)), float(match.group(2))
    if window == "fine":
        assert fine == pytest.approx(5, rel=0.1) and medium < 21
    else:
        assert medium == pytest.approx(40, rel=0.1) and fine < 2.625
