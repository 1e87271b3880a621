#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  Locked transistor loop against the model
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kohlinkclock import calibration, measure, ringsim, spice  # noqa: E402

ROOT = spice.ROOT
F_REF = calibration.REF_HZ
T_REF = 1 / F_REF

BLOCKS = ("bias", "regulator", "pfd", "pump", "filter", "ring", "prescaler", "counter", "buffer")
MODULUS_CODES = {6: (0, 0), 7: (1, 0), 8: (0, 1)}

# ------------------------------------------------------------------------------
# Ten-cycle run
# ------------------------------------------------------------------------------

MAIN_N = 16

# The first half starts with the reference late, so the divider nears it, and the second
# half, whose error is nearly twice as large, with the reference early. The pump's linear
# range ends where the divider leads, which is only the lock offset away, while the other
# side has no such limit
PHASE_ERROR = 0.35e-9
PHASE_ERROR_RANGE = (0.3e-9, 0.5e-9)
HALF_CYCLES = 5
CYCLES = 2 * HALF_CYCLES

# Runs end this long after the last reference edge, once its divider and reset pulses
# are whole
TAIL = 5e-9

# Ring and dividers start from a kick and run with the detector held cleared; the
# preset runs time the divider there at two control voltages about the model's lock
PRESET_STOP = 70e-9
PRESET_SPAN_V = 0.01
SETTLED_AFTER = 25e-9

# A preset run halts once the first divider edge after one whole period past
# SETTLED_AFTER has stayed high for PRESET_HOLD. That edge is the first one compared
# after release, so nothing later is simulated. The reference's edges couple up to 0.7 V
# onto the divider's output at slow, so the halt level sits above that
PRESET_HALT_AFTER = SETTLED_AFTER + T_REF
PRESET_HALT_LEVEL = 1.0
PRESET_HOLD       = 2.5e-9

# Charge windows open a quarter period before each reference edge, where the sample
# switch has long been closed
WINDOW_LEAD = T_REF / 4
QUIET_START = T_REF / 2
QUIET_END = 1e-9

# The detector and pump alone give the lock offset, at which the hold run starts. The
# offset alternates about the model's lock offset, because a run of one sign walks the
# pump's dummy node away from vctrl, and that moves the charge a pulse
PLACEMENT_OFFSETS = (0.3e-9, -0.3e-9)
PLACEMENT_CYCLES = 8
PLACEMENT_SKIPPED = 2
PLACEMENT_START = 45e-9

# Sign-off counts a command bench as one core, so its runs go one at a time
PROCESSES = 1
SOURCE_OHM = 200

# Nearly every charge in the loop lies below chgtol, so chgtol sets most of the steps.
# 3e-14 C in place of the default 1e-14 C took a quarter fewer Newton iterations in the
# error run and moved the figures by under 1 %. The placement run keeps the default, as
# its zero-charge offset places every reference edge of the ten cycles
NUMERICS           = ".option method=trap trtol=1 reltol=1e-4 chgtol=3e-14 klu"
PLACEMENT_NUMERICS = ".option method=trap trtol=1 reltol=1e-4 klu"
WHOLE_NUMERICS     = ".option method=trap klu trtol=1 reltol=1e-4"

# At the default chgtol, caps of 7 to 20 ps took within 5 % of the 10 ps cap's Newton
# iterations. The preset runs keep the ten cycles' numerics. The ring's
# frequency moves by tens of ppm with the numerics, and the model takes the start frequency
# error as it is read
TEN_CYCLE_MAX_STEP = 10e-12

# Probes: instance, port index, net the port is tied to, probe name. A vdd pin takes a
# source of its own at the supply's voltage, and the others a zero-volt source in series,
# positive into the block. KLU took about ten times the Newton iterations a time point with
# a zero-volt source between vdd and a block. On the pump's side of vctrl a probe stopped
# KLU's first time step, so the filter's probe sits on vctrl, where it also carries the
# pump's charge
SUPPLY_NET = "vdd"
PROBES = (
    ("Xbias", 0, "vdd", "bias"),
    ("Xregulator", 0, "vdd", "regulator"),
    ("Xpfd", 0, "vreg", "detector"),
    ("Xpump", 0, "vdd", "pump"),
    ("Xpump", 1, "vreg", "pump_vreg"),
    ("Xcounter", 1, "vdd", "counter"),
    ("Xbuffer", 0, "vreg", "buffer_vreg"),
    ("Xbuffer", 1, "vdd", "buffer"),
    ("Xfilter", 0, "vctrl", "filter"),
)
PUMP_PRESET_PORT = 12
RING_PRESET_PORT = 11

# ------------------------------------------------------------------------------
# Whole loop from preset
# ------------------------------------------------------------------------------

RELEASE = 100e-9
WHOLE_PHASE_ERROR = 1e-9
ZERO_TIME_CONSTANTS = 5
WINDOW_CYCLES = 10
STEP_CYCLES = 20
REFERENCE_STEP = 0.5e-9
STEPS_PER_RING_CYCLE = 50
EDGE = 80e-12

# The divider's output is high for half of a reference cycle; anything far shorter is a
# single simulator row across the level at a breakpoint
DIVIDER_HIGH_MIN = 2e-9

WAVES = ["ref", "div", "up", "rst", "vctrl", "isupply", "vreg", "clk_out"]

# Detector clear as kc_loop connects it, and as the preset run ties it
DETECTOR_CLEAR = " up rst preset kc_pfd"
DETECTOR_RUNNING = " up rst 0 kc_pfd"


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def loop_netlist(behavioural=()):
    """kc_loop text, with the named blocks swapped for behavioural stand-ins."""
    text = (ROOT / "cells" / "kc_loop.sp").read_text()
    # Every run here is the closed loop after calibration, so the ring's bias filters stay
    # in circuit while the run's preset is high
    text = rewire(text, "Xring", RING_PRESET_PORT, "preset", "vss")
    for block in behavioural:
        if block not in BLOCKS:
            raise ValueError(f"unknown block {block!r}")
        text = text.replace(f" kc_{block}\n", f" kc_{block}_beh\n")
    return text


def rewire(text, instance, port, expected, net):
    """kc_loop text with one port of one instance tied to another net."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise ValueError(f"kc_loop holds {len(found)} lines for {instance}")
    words = lines[found[0]].split()
    if words[1 + port] != expected:
        raise ValueError(f"{instance} port {port} is {words[1 + port]!r}, expected {expected!r}")
    words[1 + port] = net
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def held_loop(text):
    """kc_loop with the pump's preset switch held open, so vctrl keeps its initial value
    until release."""
    text = rewire(text, "Xpump", PUMP_PRESET_PORT, "preset", "vss")
    if DETECTOR_CLEAR not in text:
        raise ValueError(f"kc_loop has no detector line with {DETECTOR_CLEAR!r}")
    if text.count(".ends kc_loop") != 1:
        raise ValueError("kc_loop text has no single .ends")
    return text


def probed_loop(text, vdd):
    """Held kc_loop with a source on each vdd pin and zero-volt probes on the vreg pins and
    the filter's input."""
    if not vdd > 0:
        raise ValueError(f"supply must be positive, not {vdd}")
    sources = []
    for instance, port, net, name in PROBES:
        inner = f"{net}_{name}"
        text = rewire(text, instance, port, net, inner)
        if net == SUPPLY_NET:
            sources.append(f"Vp_{name} {inner} vss {vdd}")
        else:
            sources.append(f"Vp_{name} {net} {inner} 0")
    text = held_loop(text)
    return text.replace(".ends kc_loop", "* Supply sources and probes\n" + "\n".join(sources) + "\n.ends kc_loop")


def drawn_currents(wave):
    """Current into each block from its probe's waveform, drawn positive."""
    missing = [name for _, _, _, name in PROBES if name not in wave]
    if missing:
        raise measure.MeasurementError(f"no waveform for the probes {', '.join(missing)}")
    return {name: -wave[name] if net == SUPPLY_NET else wave[name] for _, _, net, name in PROBES}


def pump_source(cells):
    """'extracted' or 'schematic', from the cell netlist's kc_pump."""
    text = Path(cells).read_text(errors="replace")
    start = text.lower().find(".subckt kc_pump ")
    if start < 0:
        raise spice.SimulationError(f"{cells} holds no kc_pump")
    before = text[max(0, text.rfind("\n", 0, max(0, start - 1)) - 200):start].lower()
    return "extracted" if "extracted" in before else "schematic"


def cells_with_pump(rundir, pump_path):
    """Cell netlist of cells/ with kc_pump taken from another netlist (an extraction)."""
    names = sorted(p.stem for p in (ROOT / "cells").glob("kc_*.sp") if p.stem not in ("kc_loop", "kc_pump"))
    pump = Path(pump_path).read_text()
    if ".subckt kc_pump " not in pump.lower():
        raise spice.SimulationError(f"{pump_path} holds no kc_pump")
    path = Path(rundir).resolve() / "cells_pump.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* cells\n" + "".join((ROOT / "cells" / f"{n}.sp").read_text() + "\n" for n in names) + pump)
    return path


def static_logic(vdd, n, band, trim, pump_enabled=False):
    nsel0, nsel1 = MODULUS_CODES[n // 2]
    logic = {"en": 1, "ss0": 1, "ss1": 1, "psel0": 0, "psel1": 0, "nsel0": nsel0, "nsel1": nsel1}
    logic.update({f"band{k}": b for k, b in enumerate(bits(band, 5))})
    logic.update({f"trim{k}": b for k, b in enumerate(bits(trim, 5))})
    if pump_enabled:
        logic["pump_en"] = 1
    lines = []
    for name, value in logic.items():
        lines.append(f"V{name} {name}_src 0 {value * vdd}")
        lines.append(f"R{name} {name}_src {name} 1k")
    return lines


def reference_edges(first, stop, step_at=None, step=0.0):
    """Rising edges of the reference, each one delayed by step from cycle step_at on."""
    count = int(math.ceil((stop - first) / T_REF)) + 1
    edges = first + T_REF * np.arange(count)
    if step_at is not None:
        edges[step_at:] += step
    return edges


def clock_points(edges, high):
    """PWL points of a 50 % clock with EDGE-long ramps at the given rising edges."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + T_REF / 2
        points += [(rise, 0.0), (rise + EDGE, high), (fall, high), (fall + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def reference_source(edges, vdd):
    return f"Vref ref_src 0 pwl({clock_points(edges, vdd)})"


def tran_step(ring_hz, steps):
    return 1 / (ring_hz * steps)


def ten_cycle_step(ring_hz, steps):
    return min(TEN_CYCLE_MAX_STEP, tran_step(ring_hz, steps))


# ------------------------------------------------------------------------------
# Ten-cycle run: decks
# ------------------------------------------------------------------------------

PRESET_WAVES = ["ref", "div", "up", "rst", "vctrl", "vreg", "clk_out", "isupply"]
TEN_WAVES = PRESET_WAVES + [name for _, _, _, name in PROBES]


def halt_lines(stop):
    """Control lines that end a run PRESET_HOLD after the divider's first edge past
    PRESET_HALT_AFTER, or at stop. A crossing that is low again after PRESET_HOLD was a
    glitch, and the run goes on to the next one."""
    arm = f"stop when v(xloop.div) > {PRESET_HALT_LEVEL:g} when time > {{after}}"
    return [
        arm.format(after=f"{PRESET_HALT_AFTER:.6e}"),
        f"tran {{step}} {stop:.6g} 0 {{step}}",
        "let edge_time = time[length(time) - 1]",
        f"while edge_time < {stop:.6e}",
        f"  let hold_time = edge_time + {PRESET_HOLD:.6e}",
        "  delete all",
        "  stop when time > $&hold_time",
        "  resume",
        "  let edge_time = time[length(time) - 1]",
        f"  if v(xloop.div)[length(time) - 1] > {PRESET_HALT_LEVEL:g}",
        "    break",
        "  end",
        f"  if edge_time < {stop:.6e}",
        "    delete all",
        "    " + arm.format(after="$&edge_time"),
        "    resume",
        "    let edge_time = time[length(time) - 1]",
        "  end",
        "end",
    ]


def ten_cycle_deck(header, cells, loop_text, vdd, n, band, trim, vstart, edges, stop, step,
                   release=None, numerics=NUMERICS, halt=False):
    """The whole loop held with its detector cleared, released at release if given, or
    halted after the first compared divider edge with halt. The probes' currents are saved
    where loop_text holds them."""
    if release is None:
        preset = f"Vpreset preset_src 0 {vdd}"
    else:
        preset = f"Vpreset preset_src 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 100e-12:.6e} 0)"
    probed = [name for _, _, _, name in PROBES if f"Vp_{name} " in loop_text]
    if probed and len(probed) != len(PROBES):
        raise ValueError(f"kc_loop text holds {len(probed)} of the {len(PROBES)} probes")
    probes = " ".join(f"i(v.xloop.vp_{name})" for name in probed)
    nodes = "v(ref) v(xloop.div) v(xloop.up) v(xloop.rst) v(xloop.vctrl) v(xloop.vreg) v(clk_out) i(vsupply)"
    lines = [
        ".title Kohlinkclock loop on every transistor, started in lock",
        f".include {header}",
        f".include {cells}",
        loop_text,
        "* Supply and static logic",
        f"Vsupply vdd 0 {vdd}",
        *static_logic(vdd, n, band, trim, pump_enabled=True),
        "",
        "* Detector cleared until release",
        preset,
        "Rpreset preset_src preset 1k",
        "",
        "* Reference through its source impedance",
        reference_source(edges, vdd),
        f"Rref ref_src ref {SOURCE_OHM}",
        "Cload clk_out 0 200f",
        "Xloop vdd 0 ref en ss0 ss1 psel0 psel1 pump_en preset band0 band1 band2 band3 band4",
        "+ trim0 trim1 trim2 trim3 trim4 nsel0 nsel1 clk_out div_vdd kc_loop",
        "",
        # The pump's dummy node is left to its operating point. Started at vctrl it walked
        # tens of mV away over 20 ns and moved vctrl through the steering devices
        f".ic v(xloop.vctrl)={vstart:.6f} v(xloop.xfilter.zero)={vstart:.6f}",
        # A noiseless ring can hold its balanced DC point, so it starts from a kick
        ".ic v(xloop.xring.p1)=0 v(xloop.xring.n1)=1",
        numerics,
        f".save {nodes} {probes}".rstrip(),
        ".control",
        *([line.format(step=f"{step:.4g}") for line in halt_lines(stop)] if halt
          else [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"]),
        f"wrdata loop.txt {nodes} {probes}".rstrip(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def supply_lines(vdd, load_ohm):
    """Bias and regulator as the ring runs use them, with the detector's and pump's own
    references, and a resistor for the ring and dividers' load on vreg."""
    keep = [line for line in ringsim.supply_lines(vdd) if line.split()[0] not in ("Xdicp", "Xdpfd")]
    return keep + [f"Rring vreg 0 {load_ohm:.6g}"]


def placement_deck(header, cells, vdd, trim, vctrl, offsets, first, load_ohm):
    """Detector, pump and filter on transistors, clocked by a reference and a divider at set
    offsets, with the filter's current probed."""
    refs = first + T_REF * np.arange(len(offsets) + 1)
    divs = refs[:-1] + np.asarray(offsets)
    stop = refs[-1] + 1e-9
    trims = [f"Vtrim{k} trim{k} 0 {vdd * b}" for k, b in enumerate(bits(trim, 5))]
    lines = [
        ".title Kohlinkclock detector and pump lock offset",
        f".include {header}",
        f".include {cells}",
        *supply_lines(vdd, load_ohm),
        *trims,
        f"Vpump_en pump_en 0 {vdd}",
        "Vpreset preset 0 0",
        f"Vref ref_src 0 pwl({clock_points(refs, vdd)})",
        f"Rref ref_src ref {SOURCE_OHM}",
        f"Vdiv_shape div_shape 0 pwl({clock_points(divs, 1.0)})",
        "Bdiv div_src 0 v = v(vreg) * v(div_shape)",
        f"Rdiv div_src div {SOURCE_OHM}",
        "Xpfd vreg 0 ref div ib_pfd up rst 0 kc_pfd",
        "Xpump vdd vreg 0 up rst icp_ref trim0 trim1 trim2 trim3 trim4 pump_en preset vpreset vctrl kc_pump",
        "Vcharge vctrl vctrl_filter 0",
        "Xfilter vctrl_filter 0 kc_filter",
        f".ic v(vctrl)={vctrl:.6f} v(xfilter.zero)={vctrl:.6f}",
        PLACEMENT_NUMERICS,
        ".control",
        f"tran 5p {stop:.6e} 0 25p",
        "wrdata placement.txt v(ref) v(div) v(vctrl) i(vcharge) v(vreg)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", refs, stop


# ------------------------------------------------------------------------------
# Ten-cycle run: sub-runs
# ------------------------------------------------------------------------------

def cycle_charges(time, current, vctrl, refs):
    """Net charge the pump delivers in each reference cycle, from a probe into the filter.

    Cs, the pump's own capacitance and the ring's input on vctrl lie before the probe, so
    the charge they hold is added back. Their capacitance comes from the quiet second half
    of each cycle, where the switch has long been closed and only they move charge through
    the probe.
    """
    spans = np.column_stack([refs[:-1] + QUIET_START, refs[1:] - QUIET_END])
    capacitance = measure.quiet_capacitance(time, current, vctrl, spans)
    return measure.delivered_charges(time, current, vctrl, refs - WINDOW_LEAD, capacitance)


@dataclass
class Corner:
    corner: str
    rundir: Path
    header: Path
    cells: Path
    vdd: float
    pump: str
    steps: int
    slots: threading.BoundedSemaphore


def simulate(setup, text, rundir, name):
    """One ngspice run, once a slot is free."""
    with setup.slots:
        return spice.run(text, rundir, name)


def placement_offset(setup, loop_params, ring_load, vctrl, rundir):
    """Offset at which the detector and pump give no net charge, and the charge's slope,
    from cycles at two offsets about the model's lock offset."""
    guess = loop_params.lock_offset_s
    offsets = [guess + PLACEMENT_OFFSETS[k % 2] for k in range(PLACEMENT_CYCLES)]
    text, refs, stop = placement_deck(setup.header, setup.cells, setup.vdd, loop_params.trim, vctrl,
                                      offsets, PLACEMENT_START, ring_load)
    simulate(setup, text, rundir, "placement")
    wave = spice.read_wrdata(Path(rundir) / "placement.txt", ["ref", "div", "vctrl", "icharge", "vreg"])
    time = wave["time"]
    vreg = float(np.median(wave["vreg"]))
    ref_edges = measure.crossings(time, wave["ref"], setup.vdd / 2, "rise")
    div_edges = measure.crossings(time, wave["div"], vreg / 2, "rise")
    if ref_edges.size != len(offsets) + 1:
        raise measure.MeasurementError(f"placement run gave {ref_edges.size} reference edges")
    measured = measure.paired_offsets(ref_edges[:-1], div_edges)
    charges = cycle_charges(time, wave["icharge"], wave["vctrl"], ref_edges)
    zero, slope = measure.zero_charge_offset(measured[PLACEMENT_SKIPPED:], charges[PLACEMENT_SKIPPED:], bracket=False)
    return zero, slope


def preset_edges(setup, n, band, trim, vctrl, rundir, name):
    """Divider edges with the detector held cleared and vctrl held at a value."""
    edges = reference_edges(5e-9, PRESET_STOP)
    text = ten_cycle_deck(setup.header, setup.cells, held_loop(loop_netlist()), setup.vdd, n, band, trim, vctrl,
                          edges, PRESET_STOP, ten_cycle_step(n * F_REF, setup.steps), halt=True)
    simulate(setup, text, rundir, name)
    wave = spice.read_wrdata(Path(rundir) / "loop.txt", PRESET_WAVES)
    vreg = float(np.median(wave["vreg"][wave["time"] > SETTLED_AFTER]))
    return measure.wide_pulse_starts(wave["time"], wave["div"], vreg / 2, DIVIDER_HIGH_MIN, open_end=True)


@dataclass
class Plan:
    n: int
    vstart: float
    volts: tuple
    ring_hz: tuple
    placement_s: float
    placement_gain: float
    release: float
    hold_edges: np.ndarray
    error_edges: np.ndarray
    stop: float


def plan_run(setup, loop_params, ring_load, n, rundir):
    """Start voltage from two preset runs, the divider's edges there, and the reference's
    edges of the two ten-cycle runs."""
    from kohlinkclock import model

    lock_v = model.lock_vctrl(loop_params)
    volts = (lock_v - PRESET_SPAN_V, lock_v + PRESET_SPAN_V)
    band, trim = loop_params.band, loop_params.trim
    jobs = [lambda: placement_offset(setup, loop_params, ring_load, lock_v, rundir / "placement")]
    jobs += [lambda v=v, k=k: preset_edges(setup, n, band, trim, v, rundir / f"preset{k}", f"preset{k}")
             for k, v in enumerate(volts)]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        (placement, gain), low, high = [job.result() for job in [pool.submit(job) for job in jobs]]

    # Edges taken from the start, as far as both runs reach. The divider's last period there
    # ends at the first edge compared after release
    common = min(low.size, high.size)
    low, high = low[:common], high[:common]
    for edges in (low, high):
        if edges.size < 2 or edges[-2] < SETTLED_AFTER:
            raise measure.MeasurementError(f"preset run has no whole divider period after {SETTLED_AFTER * 1e9:.0f} ns")
    hertz = tuple(n / measure.last_period(edges, 1) for edges in (low, high))
    vstart = measure.interpolate_voltage(volts, hertz, n * F_REF)
    weight = (vstart - volts[0]) / (volts[1] - volts[0])
    predicted = measure.interpolate_edges(low, high, weight, T_REF / 4)

    # The hold run's reference meets the divider at the lock offset; the error run's lags
    # it by PHASE_ERROR for half the cycles, then leads it by as much. Each ramp starts
    # half an edge before the reference crosses mid-level
    first = float(predicted[-1]) - placement - EDGE / 2
    release = first - WINDOW_LEAD
    if release < predicted[-2] + T_REF / 4:
        raise measure.MeasurementError("release falls too close to the divider edge before it")
    lead = int(math.floor((first - 5e-9) / T_REF))
    hold = first + T_REF * np.arange(-lead, CYCLES + 1)
    error = hold.copy()
    error[lead:lead + HALF_CYCLES] += PHASE_ERROR
    error[lead + HALF_CYCLES:] -= PHASE_ERROR
    return Plan(n=n, vstart=vstart, volts=volts, ring_hz=hertz, placement_s=placement, placement_gain=gain,
                release=release, hold_edges=hold, error_edges=error, stop=float(error[-1]) + TAIL)


# ------------------------------------------------------------------------------
# Ten-cycle run: figures
# ------------------------------------------------------------------------------

def model_errors(loop_params, start_error, shifts, ring_error_hz):
    """The model's error each cycle from the same start error, frequency error and reference edges."""
    from kohlinkclock import model

    vctrl = model.lock_vctrl(loop_params) + ring_error_hz / loop_params.kvco_hz_per_v
    loop = model.SampledLoop(loop_params, vctrl=vctrl, offset_s=loop_params.lock_offset_s + start_error)
    errors = np.empty(len(shifts))
    for k, shift in enumerate(shifts):
        loop.step(float(shift))
        errors[k] = loop.offset_s - loop_params.lock_offset_s
    return errors


def run_edges(wave, vdd, release):
    """Reference edges after release, divider edges and output edges of one ten-cycle run."""
    time = wave["time"]
    vreg = float(np.median(wave["vreg"][time > SETTLED_AFTER]))
    refs = measure.crossings(time, wave["ref"], vdd / 2, "rise")
    refs = refs[refs > release]
    if refs.size != CYCLES + 1:
        raise measure.MeasurementError(f"{refs.size} reference edges after release, expected {CYCLES + 1}")
    divs = measure.wide_pulse_starts(time, wave["div"], vreg / 2, DIVIDER_HIGH_MIN, open_end=True)
    outs = measure.crossings(time, wave["clk_out"], vdd / 2, "rise")
    return refs, divs, outs, vreg


def supply_powers(wave, vdd, start, stop):
    """Mean power from vdd and power by block between start and stop."""
    time = wave["time"]
    mean = lambda current: measure.mean_power(time, current, 1.0, start, stop)
    drawn = drawn_currents(wave)

    # The vdd pins' own sources carry the blocks' current, so vsupply keeps only what no
    # probe sees, and the balance in block_powers holds that under 0.1 %
    total = mean(-wave["isupply"] + sum(drawn[name] for name in measure.VDD_PROBES))
    names = measure.VDD_PROBES + measure.VREG_PROBES
    powers = measure.block_powers(vdd, {name: mean(drawn[name]) for name in names}, total)
    powers["filter"] = mean(drawn["filter"] * wave["vctrl"])
    return vdd * total, powers


def ten_cycle_figures(error_wave, hold_wave, vdd, plan, loop_params):
    """Figures of the error run against the hold run, which shares its start and every
    slow drift of the transistors, so their offsets' difference is the response to the
    phase error alone."""
    n = plan.n
    refs, divs, outs, vreg = run_edges(error_wave, vdd, plan.release)
    hold_refs, hold_divs, hold_outs, _ = run_edges(hold_wave, vdd, plan.release)
    offsets = measure.paired_offsets(refs, divs[divs > plan.release])
    hold_offsets = measure.paired_offsets(hold_refs, hold_divs[hold_divs > plan.release])
    errors = offsets - hold_offsets
    shifts = (refs - hold_refs) - (refs[0] - hold_refs[0])
    step = float(shifts[HALF_CYCLES])
    if not (np.allclose(shifts[:HALF_CYCLES], 0, atol=2e-12) and np.allclose(shifts[HALF_CYCLES:], step, atol=2e-12)):
        raise measure.MeasurementError("the two runs' reference edges do not differ by one step at the half")

    # Start frequency over the divider's last period before the first compared edge
    before = divs[divs < refs[0] + T_REF / 2]
    ring_hz = n / measure.last_period(before, 1)
    ring_error = ring_hz - n * F_REF
    drift = abs(ring_error) / (n * F_REF) * CYCLES * T_REF
    if drift >= 0.1 * abs(errors[0]):
        raise measure.MeasurementError(f"start frequency error {ring_error / (n * F_REF) * 1e6:.0f} ppm drifts "
                                       f"{drift * 1e12:.1f} ps over the ten cycles, a tenth of the phase error or more")

    # The start error against the detector and pump's own zero-charge offset
    start_error = offsets[0] - plan.placement_s
    if not PHASE_ERROR_RANGE[0] <= -start_error <= PHASE_ERROR_RANGE[1]:
        raise measure.MeasurementError(f"start error {start_error * 1e12:.1f} ps from the lock offset is outside "
                                       f"-{PHASE_ERROR_RANGE[1] * 1e12:.0f} to -{PHASE_ERROR_RANGE[0] * 1e12:.0f} ps")

    predicted = model_errors(loop_params, float(errors[0]), shifts, ring_error)
    measured_halves = measure.half_corrections(errors, HALF_CYCLES, step)
    model_halves = measure.half_corrections(predicted, HALF_CYCLES, step)
    ratios = measure.correction_ratios(measured_halves, model_halves)

    # Output cycles a reference cycle, rounded to whole cycles. The error run's step cycle
    # lasts T + 2 PHASE_ERROR, so it is left out
    cycles = np.r_[np.delete(measure.output_cycles(refs, outs), HALF_CYCLES - 1),
                   measure.output_cycles(hold_refs, hold_outs)]
    counts = np.rint(cycles).astype(int)

    power, powers = supply_powers(error_wave, vdd, refs[0], refs[CYCLES])

    # The first reset after the clear is short in both runs, so the numerical check takes
    # the cycle-to-cycle change of the later ones
    hold_time = hold_wave["time"]
    rst_starts, rst_widths = measure.pulses(hold_time, hold_wave["rst"], vreg / 2)
    widths = rst_widths[(rst_starts > hold_refs[0]) & (rst_starts < hold_refs[CYCLES] + T_REF / 2)]
    if widths.size != CYCLES + 1:
        raise measure.MeasurementError(f"{widths.size} reset pulses in the hold run's {CYCLES + 1} cycles")

    values = {
        "count_error": measure.count_error(counts, n),
        "correction_ratio": measure.farthest_from_one(ratios),
        "step_error_pct": measure.step_error(errors, predicted, errors[0]) * 100,
        "power_mw": power * 1e3,
    }
    values.update({f"power_{block}_mw": power * 1e3 for block, power in powers.items()})
    values.update({
        "correction_ratio_first": ratios[0],
        "correction_ratio_second": ratios[1],
        "correction_first_ps": measured_halves[0] * 1e12,
        "correction_second_ps": measured_halves[1] * 1e12,
        "model_correction_first_ps": model_halves[0] * 1e12,
        "model_correction_second_ps": model_halves[1] * 1e12,
        "count_spread": float(np.max(np.abs(cycles - n))),
        "phase_error_ps": errors[0] * 1e12,
        "start_error_ps": start_error * 1e12,
        "second_start_error_ps": errors[HALF_CYCLES] * 1e12,
        "hold_start_error_ps": (hold_offsets[0] - plan.placement_s) * 1e12,
        "hold_drift_ps": (hold_offsets[-1] - hold_offsets[0]) * 1e12,
        "start_frequency_error_ppm": ring_error / (n * F_REF) * 1e6,
        "drift_ps": drift * 1e12,
        "lock_offset_ps": plan.placement_s * 1e12,
        "model_lock_offset_ps": loop_params.lock_offset_s * 1e12,
        "pump_gain_ua": plan.placement_gain * 1e6,
        "model_icp_ua": loop_params.icp_a * 1e6,
        "first_reset_width_ps": widths[0] * 1e12,
        "reset_width_ps": float(np.mean(widths[1:])) * 1e12,
        "reset_width_step_ps": float(np.max(np.abs(np.diff(widths[1:])))) * 1e12,
        "vstart_v": plan.vstart,
        "model_lock_vctrl_v": float(np.mean(plan.volts)),
        "band": loop_params.band,
        "trim": loop_params.trim,
    })
    return values, errors, predicted


def plot_ten_cycles(path, results, corner, pump):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(6.0, 3.4))
    for n, (_, measured, predicted) in sorted(results.items()):
        cycles = np.arange(measured.size)
        line, = axis.plot(cycles, measured * 1e12, "o-", markersize=3, linewidth=0.8,
                          label=f"N = {n}, transistors")
        axis.plot(cycles, predicted * 1e12, "s--", markersize=3, linewidth=0.8, color=line.get_color(),
                  label=f"N = {n}, model")
    axis.axvline(HALF_CYCLES - 0.5, color="0.6", linewidth=0.6)
    axis.axhline(0, color="0.6", linewidth=0.6)
    axis.set_xlabel("reference cycle after release")
    axis.set_ylabel("phase error (ps)")
    ns = ", ".join(str(n) for n in sorted(results))
    axis.set_title(f"Ten-cycle run on every transistor, {pump} pump, {corner}, N = {ns}", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


# ------------------------------------------------------------------------------
# Ten-cycle run
# ------------------------------------------------------------------------------

def block_runs(setup, n, say):
    """The model's loop for one N from block runs at the corner."""
    from kohlinkclock import params

    started = clock.time()
    loops, extras = params.corner_params(setup.corner, setup.rundir / f"n{n}" / "model", ns=(n,), noise=False)
    loop_params = loops[n]
    if loop_params.calibration.failed:
        raise calibration.CalibrationError(loop_params.calibration.reason)
    # The ring's current at vmid loads vreg in the placement run
    ring_load = extras["supply"]["vsupply"] / extras["currents"][(loop_params.band, loop_params.vmid_v)]
    say(f"N = {n}: band {loop_params.band}, trim {loop_params.trim}, model lock offset "
        f"{loop_params.lock_offset_s * 1e12:.1f} ps, block runs {(clock.time() - started) / 60:.1f} min")
    return loop_params, ring_load


def ten_cycles(setup, n, loop_params, ring_load, say):
    rundir = setup.rundir / f"n{n}"
    loop_text = probed_loop(loop_netlist(), setup.vdd)
    started = clock.time()
    plan = plan_run(setup, loop_params, ring_load, n, rundir)
    say(f"N = {n}: {plan.ring_hz[0] / 1e6:.3f} and {plan.ring_hz[1] / 1e6:.3f} MHz at {plan.volts[0]:.4f} and "
        f"{plan.volts[1]:.4f} V, start at {plan.vstart:.4f} V, detector and pump zero charge at "
        f"{plan.placement_s * 1e12:.1f} ps, preset runs {(clock.time() - started) / 60:.1f} min")

    started = clock.time()
    runs = {"error": plan.error_edges, "hold": plan.hold_edges}

    def run(name):
        text = ten_cycle_deck(setup.header, setup.cells, loop_text, setup.vdd, n, loop_params.band, loop_params.trim,
                              plan.vstart, runs[name], plan.stop, ten_cycle_step(n * F_REF, setup.steps),
                              release=plan.release)
        simulate(setup, text, rundir / name, name)
        return spice.read_wrdata(rundir / name / "loop.txt", TEN_WAVES)

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        error_wave, hold_wave = pool.map(run, runs)
    values, errors, predicted = ten_cycle_figures(error_wave, hold_wave, setup.vdd, plan, loop_params)
    say(f"N = {n}: ten-cycle runs {(clock.time() - started) / 60:.1f} min")
    return values, errors, predicted


def run_ten_cycles(corner, rundir, ns=None, steps=STEPS_PER_RING_CYCLE, plot_path=None, say=None,
                   processes=PROCESSES):
    say = say or (lambda text: None)
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    from kohlinkclock import params
    ns = ns or (params.corner_n(corner),)
    cells = spice.cells_netlist(rundir)
    setup = Corner(corner=corner, rundir=rundir, header=spice.corner_header(rundir, corner), cells=cells,
                   vdd=spice.corner_vdd(corner), pump=pump_source(cells), steps=steps,
                   slots=threading.BoundedSemaphore(processes))

    # Block runs first, one process each, then every transient through the shared slots
    with ThreadPoolExecutor(max_workers=min(len(ns), processes)) as pool:
        models = dict(zip(ns, pool.map(lambda n: block_runs(setup, n, say), ns)))
    with ThreadPoolExecutor(max_workers=len(ns)) as pool:
        jobs = {n: pool.submit(ten_cycles, setup, n, *models[n], say) for n in ns}
        results = {n: job.result() for n, job in jobs.items()}

    values = {}
    worst = max(ns, key=lambda n: results[n][0]["power_mw"])
    values["count_error"] = max(results[n][0]["count_error"] for n in ns)
    values["correction_ratio"] = measure.farthest_from_one([results[n][0]["correction_ratio"] for n in ns])
    values["step_error_pct"] = max(results[n][0]["step_error_pct"] for n in ns)
    values["power_mw"] = results[worst][0]["power_mw"]
    for name, value in results[worst][0].items():
        if name.startswith("power_") and name != "power_mw":
            values[name] = value
    for n in ns:
        values.update({f"{name}_n{n}": value for name, value in results[n][0].items()})
    if plot_path:
        plot_ten_cycles(plot_path, results, corner, setup.pump)
    return values


# ------------------------------------------------------------------------------
# Whole loop from preset: deck
# ------------------------------------------------------------------------------

def deck(header, cells, loop_text, corner_vdd, band, trim, n, vmid, edges, stop,
         ring_hz, behavioural=(), extra_ic="", steps=STEPS_PER_RING_CYCLE):
    step = tran_step(ring_hz, steps)
    lines = [".title Kohlinkclock closed loop", f".include {header}", f".include {cells}"]
    if behavioural:
        lines.append(f".include {ROOT / 'benches' / 'dev' / 'behavioural.sp'}")
        lines.append(f".param beh_modulus={n // 2} beh_vmid={vmid}")
    lines.append(loop_text)
    lines += [
        "",
        "* Supply and static logic",
        f"Vsupply vdd 0 {corner_vdd}",
        *static_logic(corner_vdd, n, band, trim),
        "",
        "* Preset released into closed loop",
        f"Vpreset preset_src 0 pwl(0 {corner_vdd} {RELEASE} {corner_vdd} {RELEASE + 100e-12} 0)",
        "Rpreset preset_src preset 1k",
        f"Vpump_en pump_en_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + 100e-12} {corner_vdd})",
        "Rpump_en pump_en_src pump_en 1k",
        "",
        "* Reference through its source impedance",
        reference_source(edges, corner_vdd),
        f"Rref ref_src ref {SOURCE_OHM}",
        "",
        "Cload clk_out 0 200f",
        "Xloop vdd 0 ref en ss0 ss1 psel0 psel1 pump_en preset band0 band1 band2 band3 band4",
        "+ trim0 trim1 trim2 trim3 trim4 nsel0 nsel1 clk_out div_vdd kc_loop",
        "",
        f".ic v(xloop.vctrl)={vmid} v(xloop.xfilter.zero)={vmid} v(xloop.xpump.cs)={vmid} v(xloop.xpump.dummy)={vmid} {extra_ic}",
        # A noiseless ring can hold its balanced DC point, so it starts from a kick
        ".ic v(xloop.xring.p1)=0 v(xloop.xring.n1)=1",
        WHOLE_NUMERICS,
        ".save v(ref) v(xloop.div) v(xloop.up) v(xloop.rst) v(xloop.vctrl) i(vsupply) v(xloop.vreg) v(clk_out)",
        ".control",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "wrdata loop.txt v(ref) v(xloop.div) v(xloop.up) v(xloop.rst) v(xloop.vctrl) i(vsupply) v(xloop.vreg) v(clk_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Whole loop from preset: figures
# ------------------------------------------------------------------------------

def figures(wave, corner_vdd, n, window_start, step_time, window_low, window_high):
    """Lock figures over the window of reference cycles before the step."""
    time = wave["time"]
    vreg = float(np.median(wave["vreg"][time > RELEASE]))
    ref_edges = measure.crossings(time, wave["ref"], corner_vdd / 2, "rise")
    div_edges = measure.wide_pulse_starts(time, wave["div"], vreg / 2, DIVIDER_HIGH_MIN)
    out_edges = measure.crossings(time, wave["clk_out"], corner_vdd / 2, "rise")
    edge_times, offsets = measure.edge_offsets(ref_edges[ref_edges > RELEASE], div_edges[div_edges > RELEASE])

    in_window = (edge_times > window_start) & (edge_times < step_time)
    window = offsets[in_window]
    if window.size < WINDOW_CYCLES - 1:
        raise measure.MeasurementError(f"only {window.size} divider edges in the lock window")
    window_refs = ref_edges[(ref_edges > window_start - T_REF) & (ref_edges < step_time)]
    counts = measure.cycle_counts(window_refs, out_edges)

    up_starts, up_widths = measure.pulses(time, wave["up"], vreg / 2)
    rst_starts, rst_widths = measure.pulses(time, wave["rst"], vreg / 2)
    pick = lambda starts: (starts > window_start) & (starts < step_time)
    power = measure.mean_power(time, -wave["isupply"], corner_vdd, window_start, step_time)
    keep = (time > window_start) & (time < step_time)
    vctrl = float(np.mean(wave["vctrl"][keep]))
    out_in_window = out_edges[(out_edges > window_start) & (out_edges < step_time)]
    lock = float(np.mean(window))
    before = edge_times[edge_times < step_time]
    unsettled = before[np.abs(offsets[edge_times < step_time] - lock) > 20e-12]
    values = {
        "phase_wander_ps": measure.peak_to_peak(window) * 1e12,
        "count_error": measure.count_error(counts, n),
        "up_reset_ratio": measure.pulse_ratio(up_widths[pick(up_starts)], rst_widths[pick(rst_starts)]),
        "power_mw": power * 1e3,
        "f_out_mhz": (out_in_window.size - 1) / (out_in_window[-1] - out_in_window[0]) / 1e6,
        "vctrl_v": vctrl,
        "vctrl_window_low_v": window_low,
        "vctrl_window_high_v": window_high,
        "vctrl_margin_mv": min(vctrl - window_low, window_high - vctrl) * 1e3,
        "lock_offset_ps": lock * 1e12,
        "settle_us": (float(unsettled[-1]) - RELEASE) * 1e6 if unsettled.size else 0.0,
    }
    after = edge_times > step_time
    response = offsets[after][:STEP_CYCLES] - lock
    return values, (edge_times, offsets), response


def plot(wave, edges, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(wave["time"] * 1e6, wave["vctrl"], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(title, fontsize=9)
    bottom.plot(edges[0] * 1e6, edges[1] * 1e9, ".-", markersize=2, linewidth=0.6)
    bottom.set_ylabel("ref to div (ns)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def plot_step(measured, predicted, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(6.4, 3.2))
    cycles = np.arange(measured.size)
    axis.plot(cycles, measured * 1e12, "o-", markersize=3, linewidth=0.8, label="transistors")
    if predicted is not None:
        axis.plot(cycles, predicted * 1e12, "s--", markersize=3, linewidth=0.8, label="model")
    axis.set_xlabel("reference cycles after the step")
    axis.set_ylabel("offset change (ps)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


# ------------------------------------------------------------------------------
# Whole loop from preset: model
# ------------------------------------------------------------------------------

def model_params(corner, rundir, n):
    """The model's loop at this corner, calibrated by the sequencer's rule on block runs."""
    from kohlinkclock import params

    return params.loop_params(corner, rundir, n=n, noise=False)


def settle_cycles(loop_params, model_settle):
    """The model's settling plus five time constants of the filter's zero."""
    zero = loop_params.r_ohm * loop_params.c2_f
    return model_settle + int(math.ceil(ZERO_TIME_CONSTANTS * zero / T_REF))


def model_step(loop_params):
    """The model's offset change, cycle by cycle, after the reference step."""
    from kohlinkclock import model

    lock = float(np.asarray(model.step_response(loop_params, 0.0, 1))[0])
    return np.asarray(model.step_response(loop_params, REFERENCE_STEP, STEP_CYCLES)) - lock


# ------------------------------------------------------------------------------
# Whole loop from preset: run
# ------------------------------------------------------------------------------

def preset_run(header, cells, loop_text, corner_vdd, band, trim, n, vmid, ring_hz,
               rundir, behavioural, extra_ic, steps):
    """Pump off and vctrl preset: divider edges, and the lock offset the detector will settle to.

    In lock the UP pulse is ten reset widths long, and it ends one reset delay after the
    divider edge, so the reference leads by ten reset widths less that delay.
    """
    # The detector's clear is preset, which would hold it for the whole run, so here it
    # is tied low to let the detector give its reset width and delay
    if DETECTOR_CLEAR not in loop_text:
        raise ValueError(f"kc_loop has no detector line with {DETECTOR_CLEAR!r}")
    running = loop_text.replace(DETECTOR_CLEAR, DETECTOR_RUNNING)
    edges = reference_edges(5e-9, RELEASE)
    text = deck(header, cells, running, corner_vdd, band, trim, n, vmid, edges, RELEASE,
                ring_hz, behavioural, extra_ic, steps)
    spice.run(text, rundir, "prerun")
    wave = spice.read_wrdata(Path(rundir) / "loop.txt", WAVES)
    time = wave["time"]
    vreg = float(np.median(wave["vreg"]))
    div_edges = measure.wide_pulse_starts(time, wave["div"], vreg / 2, DIVIDER_HIGH_MIN)
    ref_edges = measure.crossings(time, wave["ref"], corner_vdd / 2, "rise")
    up_falls = measure.crossings(time, wave["up"], vreg / 2, "fall")
    _, rst_widths = measure.pulses(time, wave["rst"], vreg / 2)
    # The second half of the preset run can hold a single whole divider pulse; the
    # last three reference periods hold two at any phase
    settled = RELEASE / 2
    if np.count_nonzero(div_edges > settled) < 2:
        settled = RELEASE - 3 * T_REF
    div_edges = div_edges[div_edges > settled]
    if div_edges.size < 2 or rst_widths.size < 2:
        raise measure.MeasurementError(
            f"preset run gave {div_edges.size} divider edges and {rst_widths.size} reset pulses")
    delays = measure.reset_delays(ref_edges, div_edges, up_falls[up_falls > settled])
    t_rst = float(np.median(rst_widths[-4:]))
    reset_delay = float(np.median(delays))
    return div_edges, 10 * t_rst - reset_delay


def run_loop(corner, rundir, n=16, band=None, trim=None, vmid=None, gain=None, ring_hz=None,
             behavioural=(), extra_ic="", plot_path=None, step_plot_path=None,
             steps=STEPS_PER_RING_CYCLE, compare=True):
    """The whole loop from preset: released at vmid with the start error that the model
    says settles later, run as long as the model settles plus five time constants of the
    filter's zero, ten cycles of lock figures, then the reference step."""
    from kohlinkclock import model

    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(rundir, corner)
    real = [f"kc_{b}" for b in BLOCKS if b not in behavioural]
    cells = spice.cells_netlist(rundir, real if behavioural else None)
    corner_vdd = spice.corner_vdd(corner)
    loop_text = loop_netlist(behavioural)

    loop_model = None
    sign, model_settle, cycles = -1, None, 40
    if band is None and compare:
        loop_model = model_params(corner, rundir / "model", n)
        if loop_model.calibration.failed:
            raise calibration.CalibrationError(loop_model.calibration.reason)
        band, trim, vmid = loop_model.band, loop_model.trim, loop_model.vmid_v
        sign, model_settle = model.later_settling_sign(loop_model, WHOLE_PHASE_ERROR)
        cycles = settle_cycles(loop_model, model_settle)
    elif band is None:
        found = ringsim.find_band(corner, n, rundir / "band")
        if found["calibration"].failed:
            raise calibration.CalibrationError(found["calibration"].reason)
        band, vmid, trim = found["band"], found["vmid"], found["trim"] if trim is None else trim
    if trim is None:
        trim = calibration.trim_from_gain(n, gain)
    window_low, window_high = vmid - 0.25, vmid + 0.25
    ring_hz = ring_hz or n * F_REF

    div_edges, lock_offset = preset_run(header, cells, loop_text, corner_vdd, band, trim, n, vmid,
                                        ring_hz, rundir, behavioural, extra_ic, steps)

    # First reference edge after release placed the phase error off the lock offset
    next_edge = div_edges[-1] + float(np.median(np.diff(div_edges[-4:])))
    target = next_edge - lock_offset - sign * WHOLE_PHASE_ERROR
    first = target - T_REF * math.floor(target / T_REF)
    release_cycle = int(math.ceil((RELEASE - first) / T_REF))
    step_cycle = release_cycle + cycles + WINDOW_CYCLES
    edges = reference_edges(first, RELEASE + (cycles + WINDOW_CYCLES + STEP_CYCLES + 1) * T_REF,
                            step_cycle, REFERENCE_STEP)
    step_time = first + step_cycle * T_REF - T_REF / 2
    window_start = step_time - WINDOW_CYCLES * T_REF
    stop = first + (step_cycle + STEP_CYCLES) * T_REF + REFERENCE_STEP + T_REF / 2

    text = deck(header, cells, loop_text, corner_vdd, band, trim, n, vmid, edges, stop,
                ring_hz, behavioural, extra_ic, steps)
    spice.run(text, rundir, "loop")
    wave = spice.read_wrdata(rundir / "loop.txt", WAVES)
    values, edge_record, response = figures(wave, corner_vdd, n, window_start, step_time,
                                            window_low, window_high)
    values.update({"band": band, "trim": trim, "vmid_v": vmid, "settle_cycles": cycles,
                   "start_sign": sign,
                   "start_error_ps": edge_record[1][0] * 1e12 - values["lock_offset_ps"],
                   "estimated_lock_offset_ps": lock_offset * 1e12})
    if model_settle is not None:
        values["model_settle_cycles"] = model_settle
        values["model_lock_offset_ps"] = loop_model.lock_offset_s * 1e12

    predicted = None
    if compare:
        if loop_model is None:
            from kohlinkclock import params
            loop_model = params.loop_params(corner, rundir / "model", n=n, band=band, trim=trim, noise=False)
        predicted = model_step(loop_model)[:response.size]
        values["step_error_pct"] = measure.step_error(response, predicted, REFERENCE_STEP) * 100
    pump = pump_source(cells)
    if plot_path:
        plot(wave, edge_record, plot_path,
             f"Whole transistor loop from preset, {pump} pump, {corner}, N = {n}, band {band}, trim {trim}")
    if step_plot_path:
        plot_step(response, predicted, step_plot_path,
                  f"0.5 ns reference step, whole loop from preset, {pump} pump, {corner}, N = {n}")
    return values


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Locked loop on every transistor against the model")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(spice.CORNERS))
    parser.add_argument("--rundir")
    parser.add_argument("--n", type=int, action="append", choices=sorted(calibration.MODULI),
                        help="run these N in place of the corner's own")
    parser.add_argument("--every-n", action="store_true", help="N = 12, 14 and 16 in place of the corner's own")
    parser.add_argument("--steps", type=int, default=STEPS_PER_RING_CYCLE,
                        help="largest time step as a fraction of the ring cycle, and 10 ps at most in the ten-cycle "
                             "runs (the sign-off run uses the default)")
    parser.add_argument("--step-plot", help="PNG of the ten cycles, transistors against the model")
    parser.add_argument("--whole", action="store_true", help="the whole loop from preset, at N = 16")
    parser.add_argument("--plot", help="with --whole, PNG of vctrl and the offset over the run")
    parser.add_argument("--pump-netlist", help="kc_pump from this netlist (an extraction) in place of cells/")
    parser.add_argument("--processes", type=int, default=int(os.environ.get("LOOP_PROCESSES", PROCESSES)),
                        help=f"ngspice runs at once (default {PROCESSES}, or $LOOP_PROCESSES)")
    args = parser.parse_args()
    if args.plot and not args.whole:
        parser.error("--plot draws the whole-loop run; the ten-cycle run takes --step-plot")
    if args.processes < 1:
        parser.error(f"--processes must be at least 1, not {args.processes}")
    default = ROOT / "build" / "runs" / ("lock-corners" if args.whole else "loop") / args.corner
    rundir = Path(args.rundir or os.environ.get("SIGNOFF_DIR") or default)
    say = lambda text: print(f"# {text}", flush=True)
    started = clock.time()
    try:
        if args.pump_netlist:
            # Every deck of the run, the model's block runs too, reads the cells from here
            os.environ["SIGNOFF_NETLIST"] = str(cells_with_pump(rundir, args.pump_netlist))
        if args.whole:
            values = run_loop(args.corner, rundir, n=(args.n or [MAIN_N])[-1], plot_path=args.plot,
                              step_plot_path=args.step_plot, steps=args.steps)
        else:
            ns = tuple(sorted(calibration.MODULI)) if args.every_n else tuple(args.n or ())
            values = run_ten_cycles(args.corner, rundir, ns=ns or None, steps=args.steps,
                                    plot_path=args.step_plot, say=say, processes=args.processes)
    except (spice.SimulationError, measure.MeasurementError, calibration.CalibrationError, ValueError) as error:
        print(f"# failed: {error}", file=sys.stderr)
        return 1
    say(f"bench {(clock.time() - started) / 60:.1f} min")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
