# ------------------------------------------------------------------------------
# test_loop.py  Loop bench decks, power by block, charges and model start
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

from kohlinkclock import measure, model, spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

PERIOD = loop.T_REF


def instance(text, name):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1
    return lines[0]


# ------------------------------------------------------------------------------
# Deck edits
# ------------------------------------------------------------------------------

def test_probes_sit_on_the_named_pins():
    text = loop.probed_loop(loop.loop_netlist(), 1.71)
    assert instance(text, "Xbias")[1] == "vdd_bias"
    assert instance(text, "Xpfd")[1] == "vreg_detector"
    pump = instance(text, "Xpump")
    assert pump[1:3] == ["vdd_pump", "vreg_pump_vreg"]
    assert pump[1 + loop.PUMP_PRESET_PORT] == "vss"
    assert pump[15] == "vctrl"
    assert instance(text, "Xring")[1 + loop.RING_PRESET_PORT:] == ["vss", "kc_ring"]
    assert instance(text, "Xcounter")[2] == "vdd_counter"
    assert instance(text, "Xbuffer")[1:3] == ["vreg_buffer_vreg", "vdd_buffer"]
    assert instance(text, "Xfilter")[1:3] == ["vctrl_filter", "vss"]
    assert loop.DETECTOR_CLEAR in text
    for _, _, net, name in loop.PROBES:
        if net == "vdd":
            assert f"Vp_{name} vdd_{name} vss 1.71" in text
        else:
            assert f"Vp_{name} {net} {net}_{name} 0" in text
    assert text.index("Vp_filter") < text.index(".ends kc_loop")
    assert sorted(name for _, _, net, name in loop.PROBES if net == "vdd") == sorted(measure.VDD_PROBES)


def test_probed_loop_refuses_a_supply_of_zero():
    with pytest.raises(ValueError):
        loop.probed_loop(loop.loop_netlist(), 0.0)


def test_rewire_refuses_an_unexpected_net():
    text = loop.loop_netlist()
    with pytest.raises(ValueError):
        loop.rewire(text, "Xpump", 0, "vreg", "vdd_pump")
    with pytest.raises(ValueError):
        loop.rewire(text, "Xnothing", 0, "vdd", "vdd_x")


def test_pump_source_reads_the_netlist(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* cells\n* kc_pump, extracted by Magic\n.subckt kc_pump vdd\n.ends kc_pump\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* cells\n* kc_pump.sp  Unipolar cascode pump\n.subckt kc_pump vdd\n.ends kc_pump\n")
    assert loop.pump_source(extracted) == "extracted"
    assert loop.pump_source(schematic) == "schematic"
    none = tmp_path / "none.spice"
    none.write_text("* cells\n.subckt kc_ring vreg\n.ends kc_ring\n")
    with pytest.raises(Exception):
        loop.pump_source(none)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(loop_text, numerics=loop.NUMERICS, step=25e-12):
    edges = loop.reference_edges(5e-9, 60e-9)
    return loop.ten_cycle_deck("header.spice", "cells.spice", loop_text, 1.8, 16, 4, 16, 0.75, edges, 60e-9,
                               step, numerics=numerics)


def test_ten_cycle_deck_saves_every_probe_with_klu():
    text = deck(loop.probed_loop(loop.loop_netlist(), 1.8))
    assert loop.NUMERICS in text
    assert "trtol=1 reltol=1e-4" in loop.NUMERICS and "klu" in loop.NUMERICS
    wrdata = [line for line in text.splitlines() if line.startswith("wrdata")][0].split()
    assert wrdata[2:] == ["v(ref)", "v(xloop.div)", "v(xloop.up)", "v(xloop.rst)", "v(xloop.vctrl)",
                          "v(xloop.vreg)", "v(clk_out)", "i(vsupply)"] + [f"i(v.xloop.vp_{name})"
                                                                          for _, _, _, name in loop.PROBES]
    assert len(wrdata) - 2 == len(loop.TEN_WAVES)
    assert "tran 2.5e-11 6e-08 0 2.5e-11" in text


def test_preset_deck_is_unprobed():
    text = deck(loop.held_loop(loop.loop_netlist()))
    assert loop.NUMERICS in text
    assert "vp_" not in text.lower()
    wrdata = [line for line in text.splitlines() if line.startswith("wrdata")][0].split()
    assert len(wrdata) - 2 == len(loop.PRESET_WAVES)


def test_preset_deck_halts_after_the_compared_edge():
    edges = loop.reference_edges(5e-9, loop.PRESET_STOP)
    text = loop.ten_cycle_deck("header.spice", "cells.spice", loop.held_loop(loop.loop_netlist()), 1.8, 16, 4, 16,
                               0.75, edges, loop.PRESET_STOP, 10e-12, halt=True)
    control = text[text.index(".control"):].splitlines()
    assert control[1] == "stop when v(xloop.div) > 1 when time > 4.500000e-08"
    assert control[2] == "tran 1e-11 7e-08 0 1e-11"
    assert "while edge_time < 7.000000e-08" in control
    assert "  let hold_time = edge_time + 2.500000e-09" in control
    assert control.index("  delete all") < control.index("  stop when time > $&hold_time") < control.index("  resume")
    assert "  if v(xloop.div)[length(time) - 1] > 1" in control
    assert "    stop when v(xloop.div) > 1 when time > $&edge_time" in control
    assert control[-3].startswith("wrdata loop.txt")
    # the compared edge needs a whole divider period after SETTLED_AFTER before it
    assert loop.PRESET_HALT_AFTER - PERIOD >= loop.SETTLED_AFTER
    assert loop.PRESET_HOLD > loop.DIVIDER_HIGH_MIN
    assert "stop when" not in deck(loop.probed_loop(loop.loop_netlist(), 1.8))


def halted(tmp_path, divider):
    control = "\n".join(line.format(step="1e-11") for line in loop.halt_lines(loop.PRESET_STOP))
    text = (f"* halt\nVdiv xloop.div 0 pwl({divider})\nRdiv xloop.div 0 1k\n.control\n{control}\n"
            "wrdata halt.txt v(xloop.div)\n.endc\n.end\n")
    spice.run(text, tmp_path, "halt")
    return spice.read_wrdata(tmp_path / "halt.txt", ["div"])


def test_preset_halt_passes_glitches_and_holds_the_edge(tmp_path):
    glitches = "0 0 45.2n 0 45.25n 0.7 45.3n 0 46n 0 46.1n 1.5 46.2n 1.5 46.3n 0"
    wave = halted(tmp_path, glitches + " 52n 0 52.1n 1.5 62n 1.5 62.1n 0")
    assert wave["time"][-1] == pytest.approx(52.0e-9 + 0.1e-9 / 1.5 + loop.PRESET_HOLD, abs=30e-12)
    starts = measure.wide_pulse_starts(wave["time"], wave["div"], 0.75, loop.DIVIDER_HIGH_MIN, open_end=True)
    assert starts[-1] == pytest.approx(52.05e-9, abs=2e-12)


def test_preset_halt_runs_to_the_end_without_an_edge(tmp_path):
    wave = halted(tmp_path, "0 0 40n 0 40.1n 1.5 44n 1.5 44.1n 0")
    assert wave["time"][-1] == pytest.approx(loop.PRESET_STOP)


def test_placement_keeps_its_own_numerics():
    text, refs, stop = loop.placement_deck("header.spice", "cells.spice", 1.8, 16, 0.75,
                                           [1.9e-9, 1.3e-9], loop.PLACEMENT_START, 1e3)
    assert loop.PLACEMENT_NUMERICS in text and loop.NUMERICS not in text
    assert refs.size == 3 and stop == pytest.approx(refs[-1] + 1e-9)


def test_ten_cycle_step_is_capped_at_ten_picoseconds():
    assert loop.ten_cycle_step(800e6, loop.STEPS_PER_RING_CYCLE) == pytest.approx(10e-12)
    assert loop.ten_cycle_step(600e6, loop.STEPS_PER_RING_CYCLE) == pytest.approx(10e-12)
    assert loop.ten_cycle_step(800e6, 350) == pytest.approx(1 / (800e6 * 350))
    assert loop.ten_cycle_step(800e6, 100) == pytest.approx(10e-12)


def test_ten_cycle_deck_refuses_a_partly_probed_loop():
    text = loop.probed_loop(loop.loop_netlist(), 1.8).replace("Vp_filter vctrl vctrl_filter 0\n", "")
    with pytest.raises(ValueError):
        deck(text)


def test_processes_below_one_fail(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["loop.py", "--processes", "0"])
    with pytest.raises(SystemExit):
        loop.main()
    assert loop.PROCESSES == 1


# ------------------------------------------------------------------------------
# Power by block
# ------------------------------------------------------------------------------

DRAWN = {"bias": 80e-6, "regulator": 1.1e-3, "counter": 40e-6, "pump": 300e-6, "buffer": 500e-6,
         "detector": 25e-6, "pump_vreg": 90e-6, "buffer_vreg": 120e-6, "filter": 2e-9}


def supply_wave(rest=0.0):
    time = np.linspace(0, 100e-9, 1001)
    wave = {"time": time, "vctrl": np.full(time.size, 0.8), "isupply": np.full(time.size, -rest)}
    for _, _, net, name in loop.PROBES:
        wave[name] = np.full(time.size, -DRAWN[name] if net == "vdd" else DRAWN[name])
    return wave


def test_supply_powers_add_each_block_at_vdd():
    power, powers = loop.supply_powers(supply_wave(), 1.8, 10e-9, 90e-9)
    total = sum(DRAWN[name] for name in measure.VDD_PROBES)
    assert power == pytest.approx(1.8 * total, rel=1e-9)
    assert powers["bias"] == pytest.approx(1.8 * 80e-6, rel=1e-9)
    assert powers["pump"] == pytest.approx(1.8 * 390e-6, rel=1e-9)
    assert powers["buffer"] == pytest.approx(1.8 * 620e-6, rel=1e-9)
    assert powers["detector"] == pytest.approx(1.8 * 25e-6, rel=1e-9)
    assert powers["regulator"] == pytest.approx(1.8 * (1.14e-3 - 235e-6), rel=1e-9)
    assert powers["filter"] == pytest.approx(0.8 * 2e-9, rel=1e-9)
    assert sum(v for k, v in powers.items() if k != "filter") == pytest.approx(power, rel=1e-9)


def test_supply_powers_fail_on_current_no_probe_sees():
    total = sum(DRAWN[name] for name in measure.VDD_PROBES)
    loop.supply_powers(supply_wave(rest=0.5e-3 * total), 1.8, 10e-9, 90e-9)
    with pytest.raises(measure.MeasurementError):
        loop.supply_powers(supply_wave(rest=0.02 * total), 1.8, 10e-9, 90e-9)


def test_supply_powers_fail_on_a_missing_probe():
    wave = supply_wave()
    del wave["counter"]
    with pytest.raises(measure.MeasurementError):
        loop.supply_powers(wave, 1.8, 10e-9, 90e-9)
    with pytest.raises(measure.MeasurementError):
        loop.supply_powers(supply_wave(), 1.8, 10e-9, 120e-9)


# ------------------------------------------------------------------------------
# Charge a cycle
# ------------------------------------------------------------------------------

def test_cycle_charges_recover_each_dump():
    near, dumps = 0.7e-12, [12e-15, -8e-15, 5e-15]
    refs = 5e-9 + PERIOD * np.arange(len(dumps) + 1)
    time = np.linspace(0, refs[-1] + 2e-9, 200001)
    voltage = np.full(time.size, 0.75)
    current = np.full(time.size, 1e-9)
    for ref, charge in zip(refs, dumps):
        late = time >= ref + 4e-9
        decay = np.exp(-(time[late] - ref - 4e-9) / 12e-9)
        voltage[late] += charge / near * decay
        current[late] += charge / near * decay * near / 12e-9
    charges = loop.cycle_charges(time, current, voltage, refs)
    leak = 1e-9 * PERIOD
    assert charges == pytest.approx(np.array(dumps) + leak, abs=0.05e-15)


# ------------------------------------------------------------------------------
# Model start
# ------------------------------------------------------------------------------

def test_model_removes_an_error_of_either_sign():
    params = model.LoopParams.nominal(n=16)
    shifts = np.r_[np.zeros(loop.HALF_CYCLES), np.full(loop.HALF_CYCLES + 1, -2 * loop.PHASE_ERROR)]
    errors = loop.model_errors(params, -loop.PHASE_ERROR, shifts, 0.0)
    assert errors[0] == pytest.approx(-loop.PHASE_ERROR, abs=1e-15)
    first, second = measure.half_corrections(errors, loop.HALF_CYCLES, -2 * loop.PHASE_ERROR)
    assert -loop.PHASE_ERROR < first < 0
    assert errors[loop.HALF_CYCLES] > loop.PHASE_ERROR and second > 0
    # a start frequency error moves the model's offsets the way a fast ring would
    fast = loop.model_errors(params, -loop.PHASE_ERROR, shifts, 200e3)
    assert fast[-1] < errors[-1]
