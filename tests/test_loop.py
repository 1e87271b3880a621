# ------------------------------------------------------------------------------
# test_loop.py  Loop bench deck edits, charges and model start
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

from kohlinkclock import measure, model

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
    text = loop.probed_loop(loop.loop_netlist())
    assert instance(text, "Xbias")[1] == "vdd_bias"
    assert instance(text, "Xpfd")[1] == "vreg_detector"
    pump = instance(text, "Xpump")
    assert pump[1:3] == ["vdd_pump", "vreg_pump_vreg"]
    assert pump[1 + loop.PUMP_PRESET_PORT] == "vss"
    assert pump[15] == "vctrl"
    assert instance(text, "Xcounter")[2] == "vdd_counter"
    assert instance(text, "Xbuffer")[1:3] == ["vreg_buffer_vreg", "vdd_buffer"]
    assert instance(text, "Xfilter")[1:3] == ["vctrl_filter", "vss"]
    assert loop.DETECTOR_CLEAR in text
    for _, _, net, name in loop.PROBES:
        assert f"Vp_{name} {net} {net}_{name} 0" in text
    assert text.index("Vp_filter") < text.index(".ends kc_loop")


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
