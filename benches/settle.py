#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settle.py  Settling run with a fitted behavioural oscillator and dividers
# ------------------------------------------------------------------------------

import argparse
import math
import os
import shlex
import sys
import time as clock
import traceback
from concurrent import futures
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kohlinkclock import calibration, measure, model, params, settling, spice, supply  # noqa: E402

ROOT = spice.ROOT
F_REF = calibration.REF_HZ
T_REF = 1 / F_REF
NS = (12, 14, 16)
PLOT_N = 16
LIMITS = ROOT / "signoff" / "kohlinkclock.limits.toml"
OSCILLATOR = ROOT / "benches" / "settle_oscillator.sp"
LOOP = ROOT / "cells" / "kc_loop.sp"

# Start and length
FIRST_EDGE = 5e-9
REFERENCE_EDGE = 80e-12
PRESET_CYCLES = 2
RELEASE_DELAY = 0.5e-9
PHASE_ERROR = 1e-9
ZERO_TIME_CONSTANTS = 5
WINDOW_CYCLES = 10
SETTLED_WITHIN = 20e-12


@dataclass(frozen=True)
class Numerics:
    trtol:    float
    reltol:   float
    chgtol:   float
    max_step: float


# Numerics of the window run. At the default chgtol of 1e-14 C the charges of the detector's
# and pump's small devices fall below it and set their own time steps loosely: at slow_cold the
# reset width then scattered by 0.4 ps from cycle to cycle and sat 0.6 ps short. 3e-15 C keeps
# the scatter within 0.07 ps on about 0.7 of the time points of 1e-15 C
FULL = Numerics(trtol=1, reltol=1e-4, chgtol=3e-15, max_step=400e-12)

# The half-step run halves the maximum step and cuts trtol to a quarter, because the error
# control sets most steps and trap's truncation error grows as the step cubed
HALF_STEP = Numerics(trtol=0.25, reltol=1e-4, chgtol=3e-15, max_step=200e-12)

# The approach to lock runs at reltol=1e-3 on about 0.46 of the time points a cycle. Its offset
# then sits up to 10 ps off the window run's, and at the default chgtol of 1e-14 C up to 20 ps,
# which moved the settling time by 1.4 us at slow_cold. The default trtol of 7 steps over whole reset
# pulses. The window run restarts from its every node voltage WINDOW_RUN_ZERO_CONSTANTS time
# constants of the filter's zero before the window, by which time that error has died out
APPROACH = Numerics(trtol=1, reltol=1e-3, chgtol=3e-15, max_step=400e-12)
WINDOW_RUN_ZERO_CONSTANTS = 2

# Seam, a quiet time after the falling edges of ref and div
SEAM_BEFORE_EDGE = 4e-9
SEAM_VCTRL_V     = 50e-6
SEAM_LEAD_NS     = 1e-5

DIVIDER_HIGH_MIN = 2e-9
OSCILLATOR_NODES = ["xosc.lead", "xosc.div_src"]

# Divider fit: the ring, prescaler and counter on transistors, the detector as the counter's load
FIT_STOP = 85e-9
FIT_AFTER = 25e-9
FIT_MAX_STEP = 10e-12
FIT_AC_HZ = 10e6
MODULUS_CODES = {6: (0, 0), 7: (1, 0), 8: (0, 1)}

# kc_loop instances that the run keeps on transistors
TRANSISTOR_BLOCKS = ("Xbias", "Xregulator", "Xpfd", "Xpump", "Xfilter")

# Inputs of the ring and buffer, which are not in the run, loaded by their own input diodes
BIAS_LOADS = [
    "Xdring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "Xdbuf  ib_buf  ib_buf  0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
]

WAVES = ["ref", "div", "up", "rst", "vctrl", "vreg", "lead"]
FIT_WAVES = ["outp", "outn", "div", "vreg", "iring", "idividers", "ibuffer"]


class BenchError(RuntimeError):
    pass


FAILURES = (spice.SimulationError, measure.MeasurementError, model.ModelError, calibration.CalibrationError,
            BenchError, ValueError, OSError)


def bits(value, width=calibration.BAND_BITS):
    return [(value >> k) & 1 for k in range(width)]


# ------------------------------------------------------------------------------
# Divider fit on transistors
# ------------------------------------------------------------------------------

def fit_deck(header, cells, vdd, loop, vctrl):
    nsel0, nsel1 = MODULUS_CODES[calibration.MODULI[loop.n]]
    lines = ["* settling run: divider fit", f".include {header}", f".include {cells}"]
    lines += params._supply(vdd, drop=("Xdpfd",))
    lines += [f"vband{k} band{k} 0 {vdd * bit}" for k, bit in enumerate(bits(loop.band))]
    lines += [
        f"vnsel0 nsel0 0 {vdd * nsel0}",
        f"vnsel1 nsel1 0 {vdd * nsel1}",
        f"vctrl vctrl 0 dc {vctrl:.6f} ac 1",
        "",
        "* Every vreg load that the run replaces, each on its own meter",
        "vmring vreg vreg_ring 0",
        "Xring vreg_ring 0 vctrl band0 band1 band2 band3 band4 outp outn ib_ring 0 kc_ring",
        "vmdividers vreg vreg_dividers 0",
        "Xprescaler vreg_dividers 0 outp outn prescaled kc_prescaler",
        "Xcounter vreg_dividers vdd 0 prescaled nsel0 nsel1 div div_vdd kc_counter",
        "Clogic div_vdd 0 5f",
        "vmbuffer vreg vreg_buffer 0",
        "Xbuffer vreg_buffer vdd 0 ib_buf outp outn clk_out kc_buffer",
        "Cload clk_out 0 200f",
        "",
        "* The detector as the counter's load, reference held low",
        "rref ref 0 1k",
        "Xpfd vreg 0 ref div ib_pfd up rst 0 kc_pfd",
        # The ring's DC point is a balanced state, so it starts from a kick as in the ring runs
        ".ic v(xring.p1)=0 v(xring.n1)=1",
        ".option method=trap",
        ".control",
        "op",
        f"ac lin 1 {FIT_AC_HZ:g} {FIT_AC_HZ:g}",
        f"let ring_input_f = -imag(i(vctrl)) / (2 * pi * {FIT_AC_HZ:g})",
        "print ring_input_f",
        f"tran {FIT_MAX_STEP:.3e} {FIT_STOP:.4e} 0 {FIT_MAX_STEP:.3e}",
        "wrdata fit.txt v(outp) v(outn) v(div) v(vreg) i(vmring) i(vmdividers) i(vmbuffer)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_figures(wave, n):
    """Divider fit, and the vreg currents of each load over the same whole divider periods."""
    time = wave["time"]
    vreg = float(np.median(wave["vreg"][time > FIT_AFTER]))
    values = settling.divider_fit(time, wave["outp"] - wave["outn"], wave["div"], vreg, n, FIT_AFTER,
                                  DIVIDER_HIGH_MIN)
    for name in ("ring", "dividers", "buffer"):
        values[f"{name}_a"] = measure.mean_power(time, wave[f"i{name}"], 1.0, values["start_s"], values["stop_s"])
    values["vreg_v"] = vreg
    return values


def fit_run(header, cells, vdd, loop, vctrl, rundir):
    log = spice.run(fit_deck(header, cells, vdd, loop, vctrl), rundir, "fit")
    printed = params._printed(log, ["ring_input_f"])
    if not 1e-15 < printed["ring_input_f"] < 1e-12:
        raise measure.MeasurementError(f"ring input capacitance {printed['ring_input_f']:.3e} F is not plausible")
    values = fit_figures(spice.read_wrdata(Path(rundir) / "fit.txt", FIT_WAVES), loop.n)
    values["input_f"] = printed["ring_input_f"]
    return values


def ring_current_slope(currents, band):
    """Slope of the ring's own vreg current against vctrl, from the tuning runs of its band."""
    volts = sorted(v for (b, v) in currents if b == band)
    if len(volts) < 2:
        raise measure.MeasurementError(f"band {band} has {len(volts)} ring current points")
    slope = float(np.polyfit(volts, [currents[(band, v)] for v in volts], 1)[0])
    if not slope > 0:
        raise measure.MeasurementError(f"ring current does not rise with vctrl ({slope:.3e} A/V)")
    return slope


def cells_with_pump(rundir, pump_path):
    """Cell netlist of cells/ with kc_pump taken from another netlist (an extraction)."""
    pump_path = Path(pump_path)
    if not pump_path.is_file():
        raise BenchError(f"no pump netlist {pump_path}")
    pump = pump_path.read_text()
    if ".subckt kc_pump " not in pump.lower():
        raise BenchError(f"{pump_path} holds no kc_pump")
    names = [name for name in params.CELLS if name != "kc_pump"]
    path = Path(rundir).resolve() / "cells_pump.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* cells\n" + "".join((ROOT / "cells" / f"{name}.sp").read_text() + "\n" for name in names) + pump)
    return path


# ------------------------------------------------------------------------------
# Settling deck
# ------------------------------------------------------------------------------

def loop_lines():
    """kc_loop's lines for the blocks that stay on transistors, with vss as ground."""
    found = {}
    for line in LOOP.read_text().splitlines():
        words = line.split()
        if words and words[0] in TRANSISTOR_BLOCKS:
            found[words[0]] = " ".join("0" if word == "vss" else word for word in words)
    missing = [name for name in TRANSISTOR_BLOCKS if name not in found]
    if missing:
        raise BenchError(f"{LOOP} has no {', '.join(missing)}")
    return [found[name] for name in TRANSISTOR_BLOCKS]


def reference_edges(count):
    return FIRST_EDGE + T_REF * np.arange(count)


def start_state(loop, tuning, edges, sign, preset_v):
    """Grid origin and the phase lead at time zero that put the divider edge of the release's reference
    edge PHASE_ERROR of the given sign off the model's lock offset.

    The phase lead is zero where the divider sits at the model's lock offset. Before release
    vctrl is held at the preset voltage, so the phase lead runs at the band's frequency error there.
    """
    # The reference crosses mid-rail halfway up its ramp
    lock = loop.lock_offset_s + REFERENCE_EDGE / 2
    target_time = edges[PRESET_CYCLES] + lock + sign * PHASE_ERROR
    target_lead_ns = -sign * PHASE_ERROR * 1e9
    rate = (settling.quadratic_at(tuning, preset_v) / (loop.n * F_REF) - 1) * 1e9
    return edges[0] + lock, target_lead_ns - rate * target_time


def oscillator_lines(loop, fit, tuning, divider_grid, held, start=0.0):
    """The behavioural oscillator's instance, or with held its loads alone and the clock low."""
    loads = [f"+ cinput={fit['input_f']:.6e} iload={fit['load_a']:.6e} islope={fit['load_slope']:.6e} "
             f"vload={fit['vctrl_v']:.6f} rsource={params.SOURCE_OHM}"]
    if held:
        return ["Xosc vreg 0 vctrl div settle_oscillator_held", *loads]
    gain, high = settling.clock_shape(fit["rise_s"], fit["high_s"], T_REF)
    centre, value, slope, curvature = tuning
    return [
        "Xosc vreg 0 vctrl div settle_oscillator",
        f"+ fref={F_REF:.10g} modulus={loop.n} vcentre={centre:.7f} foffset={value - loop.n * F_REF:.6e}",
        f"+ fslope={slope:.6e} fcurve={curvature:.6e}",
        f"+ origin={divider_grid - fit['delay_s'] - start:.12e} delay={fit['delay_s']:.6e}",
        f"+ chigh={high:.9f} gain={gain:.6f}",
        *loads,
    ]


def pwl(points, start=0.0):
    """PWL of corner points on a time axis that begins at start."""
    times = [time for time, _ in points]
    values = [value for _, value in points]
    body = [(0.0, float(np.interp(start, times, values)))] + [(time - start, value) for time, value in points
                                                              if time > start]
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in body) + ")"


def reference_source(edges, vdd, start):
    """The reference's PWL from start, which must fall where the reference is low."""
    before = edges[edges <= start]
    if before.size and start < before[-1] + T_REF / 2 + REFERENCE_EDGE:
        raise BenchError(f"a run cannot start at {start:.6e} s, inside a high reference half")
    return supply.edge_source("ref", edges[edges > start] - start, vdd, REFERENCE_EDGE)


def state_lines(state, per_line=4):
    names = sorted(state)
    return [".ic " + " ".join(f"v({name})={state[name]!r}" for name in names[k:k + per_line])
            for k in range(0, len(names), per_line)]


def save_lines(nodes, per_line=8):
    names = [f"v({node})" for node in nodes]
    return [".save " + " ".join(names[:per_line])] + ["+ " + " ".join(names[k:k + per_line])
                                                       for k in range(per_line, len(names), per_line)]


def settle_deck(header, cells, vdd, loop, fit, tuning, edges, sign, stop, numerics=FULL, preset_v=None,
                start=0.0, state=None, name="settle", state_nodes=()):
    """A settling run's deck from start to stop on the bench's time axis, which begins at time zero of
    its own; without a preset voltage, the operating point before release alone, which leaves its
    nodes in preset.raw.

    A run from zero starts from the preset operating point. A later run starts from the node
    voltages of state, with every source and the oscillator's origin moved by start. The nodes
    of state_nodes are saved too and left in a rawfile for the next run's start.
    """
    release = edges[PRESET_CYCLES] + RELEASE_DELAY
    held = preset_v is None
    if (start > 0) != (state is not None) or start >= stop:
        raise BenchError(f"a run from {start:.6e} s to {stop:.6e} s needs a state exactly when it starts late")
    logic = {"en": 1, "ss0": 1, "ss1": 1, "psel0": 0, "psel1": 0}
    for k, bit in enumerate(bits(loop.trim)):
        logic[f"trim{k}"] = bit
    divider_grid, lead = (0.0, 0.0) if held else start_state(loop, tuning, edges, sign, preset_v)
    lines = ["* settling run", f".include {header}", f".include {cells}", f".include {OSCILLATOR}", ""]
    lines += ["* Supply and static logic", f"Vsupply vdd 0 {vdd}"]
    for logic_name, bit in logic.items():
        lines += [f"V{logic_name} {logic_name}_src 0 {bit * vdd}", f"R{logic_name} {logic_name}_src {logic_name} 1k"]
    release_ramp = release + 100e-12
    lines += [
        "",
        "* Preset, released just after a rising reference edge",
        f"Vpreset preset_src 0 {pwl([(0.0, vdd), (release, vdd), (release_ramp, 0.0)], start)}",
        "Rpreset preset_src preset 1k",
        f"Vpump_en pump_en_src 0 {pwl([(0.0, 0.0), (release, 0.0), (release_ramp, vdd)], start)}",
        "Rpump_en pump_en_src pump_en 1k",
        "",
        "* Reference through its source impedance",
        reference_source(edges, vdd, start),
        f"Rref ref_src ref {params.SOURCE_OHM}",
        "",
        "* Bias, regulator, detector, pump and filter as kc_loop wires them",
        *loop_lines(),
        *BIAS_LOADS,
        "",
        "* Oscillator and dividers, fitted at the corner",
        *oscillator_lines(loop, fit, tuning, divider_grid, held, start),
        "",
    ]
    if held:
        lines += [".control", "op", "write preset.raw", "let preset_vctrl = v(vctrl)", "print preset_vctrl", ".endc",
                  ".end"]
        return "\n".join(lines) + "\n", release
    if state is None:
        # The preset voltages are the operating point's, as the sequencer's long preset leaves them
        lines += [f".ic v(xosc.lead)={lead:.9f}"]
    else:
        lines += ["* Every node voltage at the start", *state_lines(state)]
    waves = [*WAVES[:-1], "xosc.lead"]
    listed = " ".join(f"v({wave})" for wave in waves)
    lines += [
        # KLU solves this matrix faster than the default; the run has no .noise
        f".option method=trap trtol={numerics.trtol:g} reltol={numerics.reltol:g} chgtol={numerics.chgtol:g} klu",
        *save_lines(waves + [node for node in state_nodes if node not in waves]),
        ".control",
        f"tran {numerics.max_step:.4e} {stop - start:.6e} 0 {numerics.max_step:.4e}",
        f"wrdata {name}.txt {listed}",
        *([f"write {name}.raw"] if state_nodes else []),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", release


# ------------------------------------------------------------------------------
# Figures of one N
# ------------------------------------------------------------------------------

def settle_figures(wave, vdd, loop, edges, release, window_first, seam):
    """Lock figures over the window of the last reference cycles, the divider's edge after the seam, and the
    edge record."""
    time = wave["time"]
    vreg = float(np.median(wave["vreg"][time > release]))
    schedule = settling.Schedule(edges, release, PRESET_CYCLES, window_first)
    values, record = settling.lock_figures(wave, vdd / 2, vreg, schedule, loop.lock_offset_s,
                                           loop.vmid_v - loop.window_v, loop.vmid_v + loop.window_v,
                                           SETTLED_WITHIN)
    if schedule.window_cycles != WINDOW_CYCLES:
        raise BenchError(f"the window has {schedule.window_cycles} cycles, not {WINDOW_CYCLES}")
    late = time >= seam
    rises = settling.rise_times(time[late], wave["div"][late], 0.1 * vreg, 0.9 * vreg)
    values["div_rise_ps"] = float(np.median(rises)) * 1e12
    return values, record


# ------------------------------------------------------------------------------
# One N: fit, then the settling run
# ------------------------------------------------------------------------------

def run_n(loop, extras, header, cells, vdd, rundir, numerics, say):
    started = clock.time()
    rundir = Path(rundir)
    sign, model_cycles = model.later_settling_sign(loop, PHASE_ERROR)
    zero_cycles = loop.r_ohm * loop.c2_f / T_REF
    settle_cycles = model_cycles + int(math.ceil(ZERO_TIME_CONSTANTS * zero_cycles))
    window_run_cycles = int(math.ceil(WINDOW_RUN_ZERO_CONSTANTS * zero_cycles))

    volts, hertz = extras["tuning"].curves[loop.band]
    tuning = settling.tuning_quadratic(volts, hertz)
    lock_v = model.lock_vctrl(loop)
    fit = fit_run(header, cells, vdd, loop, lock_v, rundir / "fit")
    fit["vctrl_v"] = lock_v
    fit["load_a"] = fit["ring_a"] + fit["dividers_a"] + fit["buffer_a"]
    fit["load_slope"] = ring_current_slope(extras["currents"], loop.band)
    fit_minutes = (clock.time() - started) / 60

    # Reference edges: the preset cycles, the first edge of the closed loop, then the run
    window_first = PRESET_CYCLES + 1 + settle_cycles
    edges = reference_edges(window_first + WINDOW_CYCLES)
    stop = edges[-1] + T_REF / 2
    seam = float(edges[max(window_first - window_run_cycles, PRESET_CYCLES + 2)] - SEAM_BEFORE_EDGE)
    text, _ = settle_deck(header, cells, vdd, loop, fit, tuning, edges, sign, stop)
    log = spice.run(text, rundir / "preset", "preset")
    preset_v = params._printed(log, ["preset_vctrl"])["preset_vctrl"]
    # The held oscillator has no nodes of its own, so the running one adds its two
    nodes = sorted(settling.node_state(settling.read_last_point(rundir / "preset" / "preset.raw")))
    nodes += OSCILLATOR_NODES

    # Approach to lock
    started_run = clock.time()
    text, release = settle_deck(header, cells, vdd, loop, fit, tuning, edges, sign, seam, APPROACH, preset_v,
                                name="approach", state_nodes=nodes)
    spice.run(text, rundir, "approach")
    approach = spice.read_wrdata(rundir / "approach.txt", WAVES)
    variables = settling.read_last_point(rundir / "approach.raw")
    if abs(variables["time"][1] - seam) > 1e-13:
        raise BenchError(f"the approach ends at {variables['time'][1]:.6e} s, not at the seam {seam:.6e} s")
    state = settling.node_state(variables)
    if sorted(state) != sorted(nodes):
        raise BenchError(f"the approach saved {len(state)} of {len(nodes)} nodes")
    (rundir / "approach.raw").unlink()
    approach_minutes = (clock.time() - started_run) / 60

    # Window run, restarted from the approach's last point
    started_window = clock.time()
    text, _ = settle_deck(header, cells, vdd, loop, fit, tuning, edges, sign, stop, numerics, preset_v,
                          start=seam, state=state, name="window")
    log = spice.run(text, rundir, "window")
    # ngspice only warns of an .ic on a node that it does not know, and ignores it
    if "ic on non-existent node" in log.lower():
        raise BenchError(f"the window run ignored part of the state: {rundir / 'window.log'}")
    window = spice.read_wrdata(rundir / "window.txt", WAVES)
    window_minutes = (clock.time() - started_window) / 60
    wave, jumps = settling.join_at_seam(approach, window, seam)
    if abs(jumps["vctrl"]) > SEAM_VCTRL_V or abs(jumps["lead"]) > SEAM_LEAD_NS:
        raise BenchError(f"the window run does not start from the approach's state: vctrl moves "
                         f"{jumps['vctrl'] * 1e6:.2f} uV and the phase lead {jumps['lead'] * 1e6:.2f} fs at the seam")
    values, record = settle_figures(wave, vdd, loop, edges, release, window_first, seam)

    centre, value, slope, curvature = tuning
    values.update({
        "band": loop.band, "trim": loop.trim, "start_sign": sign, "model_settle_cycles": model_cycles,
        "cycles_run": settle_cycles + WINDOW_CYCLES,
        "fit_ring_mhz_at_vmid": value / 1e6, "fit_gain_mhz_per_v": slope / 1e6,
        "fit_curvature_mhz_per_v2": curvature / 1e6, "lock_vctrl_v": lock_v,
        "fit_run_ring_mhz": fit["ring_hz"] / 1e6,
        "fit_curve_ring_mhz": float(settling.quadratic_at(tuning, lock_v)) / 1e6,
        "fit_div_delay_ps": fit["delay_s"] * 1e12, "fit_div_rise_ps": fit["rise_s"] * 1e12,
        "fit_div_high_ns": fit["high_s"] * 1e9, "fit_ring_input_ff": fit["input_f"] * 1e15,
        "fit_vreg_load_ma": fit["load_a"] * 1e3, "fit_ring_ma": fit["ring_a"] * 1e3,
        "fit_dividers_ma": fit["dividers_a"] * 1e3, "fit_buffer_ma": fit["buffer_a"] * 1e3,
        "preset_vctrl_v": preset_v, "fit_minutes": fit_minutes,
        "run_minutes": approach_minutes + window_minutes, "approach_minutes": approach_minutes,
        "window_minutes": window_minutes, "time_points": approach["time"].size + window["time"].size,
        "approach_time_points": approach["time"].size, "window_time_points": window["time"].size,
        "window_run_cycles": len(edges) - int(np.searchsorted(edges, seam)),
        "seam_vctrl_uv": jumps["vctrl"] * 1e6, "seam_lead_fs": jumps["lead"] * 1e6,
    })
    say(f"N = {loop.n}: band {loop.band}, trim {loop.trim}, start {sign:+d} ns, {settle_cycles} cycles "
        f"({model_cycles} model, {settle_cycles - model_cycles} zero) and {WINDOW_CYCLES} in the window, "
        f"the last {values['window_run_cycles']} restarted at {seam * 1e6:.4f} us; fit {fit_minutes:.1f} min, "
        f"approach {approach_minutes:.1f} min, window run {window_minutes:.1f} min")
    return values, wave, record


# ------------------------------------------------------------------------------
# Worst of the N
# ------------------------------------------------------------------------------

# Figures with no row of their own, and how their worst is chosen
OTHER_RULES = {"drift_ps_per_cycle": "largest_magnitude", "vctrl_margin_mv": "smallest",
               "settle_us": "largest", "reset_spread_ps": "largest"}


def combine(by_n):
    values = {}
    bounds = model.row_bounds(LIMITS, "settle", ("phase_wander_ps", "up_reset_ratio"))
    for name, (low, high) in bounds.items():
        worst = model.least_margin({n: figures[name] for n, figures in by_n.items()}, low, high)
        values[name] = by_n[worst][name]
        values[f"{name}_n"] = worst
    for name, rule in OTHER_RULES.items():
        worst = settling.worst_key({n: figures[name] for n, figures in by_n.items()}, rule)
        values[name] = by_n[worst][name]
        values[f"{name}_n"] = worst
    # The lock offset of the N farthest from the model's, beside the model's own
    apart = {n: figures["lock_offset_ps"] - figures["model_lock_offset_ps"] for n, figures in by_n.items()}
    worst = settling.worst_key(apart, "largest_magnitude")
    values["lock_offset_ps"] = by_n[worst]["lock_offset_ps"]
    values["model_lock_offset_ps"] = by_n[worst]["model_lock_offset_ps"]
    values["lock_offset_ps_n"] = worst
    for n, figures in sorted(by_n.items()):
        for name, value in figures.items():
            values[f"{name}_n{n}"] = value
    return values


def plot(wave, record, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # vctrl steps by the shared pump charge every cycle, so it is also drawn as sampled at each divider edge
    sampled = np.interp(record[0], wave["time"], wave["vctrl"])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(wave["time"] * 1e6, wave["vctrl"], color="0.75", linewidth=0.4, label="vctrl")
    top.plot(record[0] * 1e6, sampled, linewidth=0.9, label="at each divider edge")
    top.legend(fontsize=7, loc="upper right")
    top.set_ylabel("vctrl (V)")
    top.set_title(title, fontsize=7)
    bottom.plot(record[0] * 1e6, record[1] * 1e9, ".-", markersize=2, linewidth=0.6)
    bottom.set_ylabel("ref to div (ns)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(corner, rundir, ns=NS, plot_path=None, half_step=False, jobs=1):
    started = clock.time()
    say = lambda text: print(f"# {text}", flush=True)
    rundir = Path(rundir).resolve()
    loops, extras = params.corner_params(corner, rundir / "model", ns=NS, noise=False, log=say)
    for n in ns:
        if loops[n].calibration.failed:
            raise calibration.CalibrationError(f"N = {n}: {loops[n].calibration.reason}")
    calibration_minutes = (clock.time() - started) / 60

    vdd = spice.corner_vdd(corner)
    header = spice.corner_header(rundir, corner)
    cells = spice.cells_netlist(rundir, params.CELLS)
    numerics = HALF_STEP if half_step else FULL
    with futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(ns)))) as pool:
        pending = {n: pool.submit(run_n, loops[n], extras, header, cells, vdd, rundir / f"n{n}", numerics, say)
                   for n in ns}
        futures.wait(pending.values())

    # Every N runs to its end, so that one that fails does not hide the figures of the others
    results, failures = {}, {}
    for n, job in pending.items():
        error = job.exception()
        if error is None:
            results[n] = job.result()
        elif isinstance(error, FAILURES):
            failures[n] = error
        else:
            raise error
    values = combine({n: result[0] for n, result in results.items()}) if results else {}
    if failures:
        # The worst of the N that ran is not the worst of all, so only their own figures are printed
        values = {name: value for name, value in values.items() if name[-4:] in ("_n12", "_n14", "_n16")}
    values["max_step_ps"] = numerics.max_step * 1e12
    values["trtol"] = numerics.trtol
    values["calibration_minutes"] = calibration_minutes
    values["minutes"] = (clock.time() - started) / 60
    # A signoff run passes no options, so it leaves its plot in its own folder
    if plot_path is None and spice.signoff_run():
        plot_path = rundir / "lock_transient.png"
    if plot_path and results:
        n = PLOT_N if PLOT_N in results else max(results)
        pump = "the extracted pump" if os.environ.get("SIGNOFF_NETLIST") else "the schematic pump"
        try:
            where = rundir.relative_to(ROOT)
        except ValueError:
            where = rundir
        plot(results[n][1], results[n][2], plot_path,
             f"settle bench, {corner}, N = {n}, run {where}\nsettling run: oscillator and dividers "
             f"behavioural, the rest transistors with {pump}")
    return values, failures


def main():
    parser = argparse.ArgumentParser(description="Settling run at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(spice.CORNERS))
    parser.add_argument("--rundir")
    parser.add_argument("--plot", help="PNG of the lock transient at N = 16")
    parser.add_argument("--half-step", action="store_true",
                        help="half the maximum step and a quarter of trtol in the window run")
    parser.add_argument("--n", type=int, choices=NS, help="one N in place of the corner's own")
    parser.add_argument("--every-n", action="store_true", help="N = 12, 14 and 16 in place of the corner's own")
    parser.add_argument("--jobs", type=int, default=1, help="settling runs side by side, one ngspice each")
    parser.add_argument("--pump-netlist", help="kc_pump from this netlist (an extraction) in place of cells/")
    # signoff passes no options to a command bench, so hand runs under signoff sim give them here
    args = parser.parse_args(sys.argv[1:] + shlex.split(os.environ.get("SETTLE_OPTIONS", "")))
    rundir = Path(args.rundir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "settle" / args.corner)
    ns = NS if args.every_n else (args.n or params.corner_n(args.corner),)
    try:
        if args.pump_netlist:
            # Every deck of the run, the calibration's block runs too, reads the cells from here
            os.environ["SIGNOFF_NETLIST"] = str(cells_with_pump(rundir, args.pump_netlist))
        values, failures = run(args.corner, rundir, ns, args.plot, args.half_step,
                               args.jobs)
    except FAILURES as error:
        traceback.print_exc()
        print(f"settle bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for n, error in sorted(failures.items()):
        print(f"settle bench failed at N = {n}: {error}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
