# ------------------------------------------------------------------------------
# test_buffer_bench.py  Known-answer runs of the buffer deck
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess

import pytest

from kohlinkclock import spice

DECK = spice.ROOT / "benches" / "buffer.sp"
STANDIN = spice.ROOT / "tests" / "cases" / "buffer_standin.sp"
LOAD = 200e-15

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def run_deck(tmp_path, overrides=None):
    """Buffer deck around the stand-in cells; returns every printed figure as a list and the log."""
    standin = STANDIN.read_text()
    for name, value in (overrides or {}).items():
        standin, count = re.subn(rf"(\.param .*\b{name}=)\S+", rf"\g<1>{value}", standin, count=1)
        assert count == 1, name
    deck = DECK.read_text().split("\n", 1)[1]
    text = "* buffer deck around a stand-in\n.param vdd=1.8\n" + standin + "\n" + deck
    (tmp_path / "deck.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)$", line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, log


def edge_delay(conductance):
    return math.log(2) * LOAD / conductance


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
    # inp - inn is sin(phase), so the output is high while sin(phase) > 0.2
    expected = 100 * (0.5 - math.asin(0.2) / math.pi)
    assert figures["duty_pct"] == pytest.approx([expected, expected], abs=0.15)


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
    assert log.count("Initial Transient Solution") <= 2 + 2 * 5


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
