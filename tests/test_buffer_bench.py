# ------------------------------------------------------------------------------
# test_buffer_bench.py  Known-answer runs of the buffer deck
# ------------------------------------------------------------------------------

import math
import re
import shutil

import numpy as np
import pytest

from kohlinkclock import spice
from tests import standin

DECK = spice.ROOT / "benches" / "buffer.sp"
STANDIN = spice.ROOT / "tests" / "cases" / "buffer_standin.sp"
LOAD = 200e-15

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def run_deck(tmp_path, overrides=None):
    """Buffer deck around the stand-in cells; returns every printed figure as a list and the log."""
    standin_text = standin.set_params(STANDIN.read_text(), overrides)
    log = standin.run(tmp_path, DECK.read_text(), standin_text, "buffer deck around a stand-in")
    return standin.printed(log), log


def edge_delay(conductance):
    return math.log(2) * LOAD / conductance


def offset_duty(offset):
    # inp - inn is sin(phase), so the output is high while sin(phase) > offset
    return 100 * (0.5 - math.asin(offset) / math.pi)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_even_buffer_reads_half_at_both_frequencies(tmp_path):
    figures, log = run_deck(tmp_path)
    assert figures["duty_600_pct"][0] == pytest.approx(50, abs=0.1), log[-3000:]
    assert figures["duty_800_pct"][0] == pytest.approx(50, abs=0.1)
    assert figures["ring_600_mhz"][0] == pytest.approx(600, rel=0.005)
    assert figures["ring_800_mhz"][0] == pytest.approx(800, rel=0.005)
    # stand-in periods: 600 MHz lies nearest band 10 and 800 MHz nearest band 4
    assert figures["band_600"] == [10]
    assert figures["band_800"] == [4]


def test_slow_rise_lowers_duty_with_frequency(tmp_path):
    figures, _ = run_deck(tmp_path, {"gr": "2m", "gf": "4m"})
    skew = edge_delay(4e-3) - edge_delay(2e-3)
    assert figures["duty_600_pct"][0] == pytest.approx(50 + 100 * skew * 600e6, abs=0.15)
    assert figures["duty_800_pct"][0] == pytest.approx(50 + 100 * skew * 800e6, abs=0.15)
    # every frequency's duty is printed under the judged name, in the order run
    assert figures["duty_pct"] == [figures["duty_600_pct"][0], figures["duty_800_pct"][0]]


def test_slow_fall_raises_duty(tmp_path):
    figures, _ = run_deck(tmp_path, {"gr": "4m", "gf": "2m"})
    skew = edge_delay(2e-3) - edge_delay(4e-3)
    assert figures["duty_pct"] == pytest.approx([50 + 100 * skew * 600e6, 50 + 100 * skew * 800e6], abs=0.15)


def test_comparator_offset_sets_duty(tmp_path):
    figures, _ = run_deck(tmp_path, {"offset": 0.2})
    expected = offset_duty(0.2)
    assert figures["duty_pct"] == pytest.approx([expected, expected], abs=0.15)


def test_rail_starts_where_the_running_ring_holds_it(tmp_path):
    # 2 mA per GHz through 50 Ohm sags the rail by about 80 mV at 800 MHz, over a
    # 10 ns time constant that a start from the operating point would still be in
    rreg, ia, kreg, buffer_ohm = 50, 2e-3, 2, 10e3
    figures, log = run_deck(tmp_path, {"rreg": rreg, "ia": ia, "kreg": kreg})
    for tag in ("600", "800"):
        ghz = figures[f"ring_{tag}_mhz"][0] / 1e3
        vreg = (1.5 - rreg * ia * ghz) / (1 + rreg / buffer_ohm)
        assert figures[f"duty_{tag}_pct"][0] == pytest.approx(offset_duty(kreg * (1.5 - vreg)), abs=0.15), log[-3000:]
        assert figures[f"load_run_{tag}_ua"][0] == pytest.approx(1e6 * ia * ghz, rel=0.01)
    # the 800 MHz runs start with the load per hertz that the 600 MHz duty run measured
    assert figures["load_800_ua"][0] == pytest.approx(1e6 * ia * 0.8, rel=0.01)


def test_plates_start_near_vss(tmp_path):
    # a plate following a sine of 0.5 V settles where the mean of exp(-v/Vt) is 1,
    # at Vt ln I0(0.5/Vt) - 0.5 (-62 mV) at its lowest. The law's 3.2 uA on bit 4's
    # 160 fF lowers it by up to half of its 25 to 33 mV a cycle. Left at 0 V by the
    # operating point while p2 sits at 0.5 V, the plate would reach -0.5 V.
    vt = 8.617e-5 * (27 + 273.15)
    lowest = 1e3 * (vt * math.log(np.i0(0.5 / vt)) - 0.5)
    figures, log = run_deck(tmp_path)
    for tag in ("600", "800"):
        assert lowest - 20 < figures[f"plate_{tag}_mv"][0] < lowest + 2, log[-3000:]


def test_search_follows_another_ring(tmp_path):
    figures, _ = run_deck(tmp_path, {"p0": "0.75n", "pb": "0.051n", "kv": 0.6, "vm": 0.8})
    assert figures["ring_600_mhz"][0] == pytest.approx(600, rel=0.005)
    assert figures["ring_800_mhz"][0] == pytest.approx(800, rel=0.005)


def test_search_hit_at_vmid_keeps_vmid(tmp_path):
    # band 10 gives 602.4 MHz at vm, inside the search's 0.5 %
    figures, _ = run_deck(tmp_path)
    assert figures["vctrl_600_v"] == [pytest.approx(0.78, abs=1e-6)]
    assert figures["ring_600_mhz"][0] == pytest.approx(1e3 / 1.66, rel=2e-3)


def test_search_that_cannot_reach_takes_its_last_step(tmp_path):
    # a ring that barely tunes leaves 800 MHz out of reach in band 4 (814 MHz at vm), so the
    # search ends at the window's bottom and the duty is still read there
    figures, log = run_deck(tmp_path, {"kv": 0.01})
    assert figures["band_800"] == [4]
    assert figures["vctrl_800_v"] == [pytest.approx(0.78 - 0.25, abs=1e-6)]
    assert figures["ring_800_mhz"][0] == pytest.approx(1e3 / 1.228 * (1 - 0.0025), rel=2e-3)
    assert figures["duty_800_pct"][0] == pytest.approx(50, abs=0.1)
    assert log.count("Initial Transient Solution") <= 3 + 2 * 5


# ------------------------------------------------------------------------------
# Missing signals
# ------------------------------------------------------------------------------

def test_stuck_output_fails(tmp_path):
    figures, log = run_deck(tmp_path, {"gr": 0})
    assert "duty_pct" not in figures
    assert re.search(r"^Error: .*crossings missing", log, re.MULTILINE)


def test_still_ring_fails(tmp_path):
    figures, log = run_deck(tmp_path, {"swing": 0})
    assert "duty_pct" not in figures
    assert re.search(r"^Error: ring does not oscillate", log, re.MULTILINE)


def test_plate_that_does_not_follow_its_node_fails(tmp_path):
    # plates held at vss, so that none follows p2
    figures, log = run_deck(tmp_path, {"rplate": 1})
    assert "duty_pct" not in figures
    assert re.search(r"^Error: band plate xring\.cp24 does not follow", log, re.MULTILINE)
