#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  Closed transistor loop from preset codes at N = 16
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kohlinkclock import calibration, measure, ringsim, spice  # noqa: E402

ROOT = spice.ROOT
F_REF = calibration.REF_HZ
T_REF = 1 / F_REF

BLOCKS = ("bias", "regulator", "pfd", "pump", "filter", "ring", "prescaler", "counter", "buffer")
MODULUS_CODES = {6: (0, 0), 7: (1, 0), 8: (0, 1)}

# Run length and steps
RELEASE = 100e-9
SETTLE_CYCLES = 40
SETTLE_LIMITS = (60, 75)

# The transistors' lock offset differs from the model's by the pump's charge error, so
# their start error and acquisition run longer than the model's own settling
SETTLE_MARGIN = 25
SETTLED_WITHIN = 5e-12
WINDOW_CYCLES = 10
STEP_CYCLES = 20
STEPS_PER_RING_CYCLE = 50
PHASE_ERROR = 1e-9
REFERENCE_STEP = 0.5e-9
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
# Deck
# ------------------------------------------------------------------------------

def loop_netlist(behavioural=()):
    """kc_loop text, with the named blocks swapped for behavioural stand-ins."""
    text = (ROOT / "cells" / "kc_loop.sp").read_text()
    for block in behavioural:
        if block not in BLOCKS:
            raise ValueError(f"unknown block {block!r}")
        text = text.replace(f" kc_{block}\n", f" kc_{block}_beh\n")
    return text


def reference_edges(first, stop, step_at=None, step=0.0):
    """Rising edges of the reference, each one delayed by step from cycle step_at on."""
    count = int(math.ceil((stop - first) / T_REF)) + 1
    edges = first + T_REF * np.arange(count)
    if step_at is not None:
        edges[step_at:] += step
    return edges


def reference_source(edges, vdd):
    """PWL text of a 50 % clock with EDGE-long ramps at the given rising edges."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + T_REF / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    body = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"Vref ref_src 0 pwl({body})"


def deck(header, cells, loop_text, corner_vdd, band, trim, n, vmid, edges, stop,
         ring_hz, behavioural=(), extra_ic="", steps=STEPS_PER_RING_CYCLE):
    modulus = n // 2
    nsel0, nsel1 = MODULUS_CODES[modulus]
    logic = {"en": 1, "ss0": 1, "ss1": 1, "psel0": 0, "psel1": 0, "nsel0": nsel0, "nsel1": nsel1}
    for k, b in enumerate(bits(band, 5)):
        logic[f"band{k}"] = b
    for k, b in enumerate(bits(trim, 5)):
        logic[f"trim{k}"] = b
    step = 1 / (ring_hz * steps)

    lines = [".title Kohlinkclock closed loop", f".include {header}", f".include {cells}"]
    if behavioural:
        lines.append(f".include {ROOT / 'benches' / 'dev' / 'behavioural.sp'}")
        lines.append(f".param beh_modulus={modulus} beh_vmid={vmid}")
    lines.append(loop_text)
    lines += [
        "",
        "* Supply and static logic",
        f"Vsupply vdd 0 {corner_vdd}",
    ]
    for name, value in logic.items():
        lines.append(f"V{name} {name}_src 0 {value * corner_vdd}")
        lines.append(f"R{name} {name}_src {name} 1k")
    lines += [
        "",
        "* Preset released into closed loop",
        f"Vpreset preset_src 0 pwl(0 {corner_vdd} {RELEASE} {corner_vdd} {RELEASE + 100e-12} 0)",
        "Rpreset preset_src preset 1k",
        f"Vpump_en pump_en_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + 100e-12} {corner_vdd})",
        "Rpump_en pump_en_src pump_en 1k",
        "",
        "* Reference through its source impedance",
        reference_source(edges, corner_vdd),
        "Rref ref_src ref 200",
        "",
        "Cload clk_out 0 200f",
        "Xloop vdd 0 ref en ss0 ss1 psel0 psel1 pump_en preset band0 band1 band2 band3 band4",
        "+ trim0 trim1 trim2 trim3 trim4 nsel0 nsel1 clk_out div_vdd kc_loop",
        "",
        f".ic v(xloop.vctrl)={vmid} v(xloop.xfilter.zero)={vmid} v(xloop.xpump.cs)={vmid} v(xloop.xpump.dummy)={vmid} {extra_ic}",
        # The ring's DC point is a balanced state that a noiseless run can hold at slow and cold, so it starts from a kick as in the ring runs
        ".ic v(xloop.xring.p1)=0 v(xloop.xring.n1)=1",
        # KLU solves this matrix faster than the default; the run has no .noise
        ".option method=trap klu",
        ".save v(ref) v(xloop.div) v(xloop.up) v(xloop.rst) v(xloop.vctrl) i(vsupply) v(xloop.vreg) v(clk_out)",
        ".control",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "wrdata loop.txt v(ref) v(xloop.div) v(xloop.up) v(xloop.rst) v(xloop.vctrl) i(vsupply) v(xloop.vreg) v(clk_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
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
    axis.plot(cycles, measured * 1e12, "o-", markersize=3, linewidth=0.8, label="transistors (schematic)")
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
# Model of the step
# ------------------------------------------------------------------------------

def model_params(corner, rundir, n):
    """The model's loop at this corner, calibrated by the sequencer's rule on block runs."""
    from kohlinkclock import params

    return params.loop_params(corner, rundir, n=n, noise=False)


def model_start(loop_params, phase_error=PHASE_ERROR, cycles=200):
    """Sign of the start error and settling cycles, from the model's acquisition at preset.

    The loop is released at vmid, so it starts with the band's frequency error as well as
    the phase error. One sign of phase error works against the frequency error and settles
    sooner; the run starts with that one, and lasts as long as the model needs to settle.
    """
    from kohlinkclock import model

    lock = loop_params.lock_offset_s
    best = None
    for sign in (1, -1):
        loop = model.SampledLoop(loop_params, vctrl=loop_params.vmid_v, offset_s=lock + sign * phase_error)
        offsets = np.empty(cycles)
        for k in range(cycles):
            loop.step()
            offsets[k] = loop.offset_s
        away = np.nonzero(np.abs(offsets - lock) > SETTLED_WITHIN)[0]
        settle = int(away[-1]) + 1 if away.size else 0
        if best is None or settle < best[1]:
            best = (sign, settle)
    return best


def model_step(loop_params):
    """The model's offset change, cycle by cycle, after the reference step."""
    from kohlinkclock import model

    lock = float(np.asarray(model.step_response(loop_params, 0.0, 1))[0])
    return np.asarray(model.step_response(loop_params, REFERENCE_STEP, STEP_CYCLES)) - lock


# ------------------------------------------------------------------------------
# Run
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
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(rundir, corner)
    real = [f"kc_{b}" for b in BLOCKS if b not in behavioural]
    cells = spice.cells_netlist(rundir, real if behavioural else None)
    corner_vdd = spice.corner_vdd(corner)
    loop_text = loop_netlist(behavioural)

    loop_model = None
    sign, model_settle, settle_cycles = -1, None, SETTLE_CYCLES
    if band is None and compare:
        loop_model = model_params(corner, rundir / "model", n)
        if loop_model.calibration.failed:
            raise calibration.CalibrationError(loop_model.calibration.reason)
        band, trim, vmid = loop_model.band, loop_model.trim, loop_model.vmid_v
        sign, model_settle = model_start(loop_model)
        settle_cycles = min(SETTLE_LIMITS[1], max(SETTLE_LIMITS[0], model_settle + SETTLE_MARGIN))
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

    # First reference edge after release placed PHASE_ERROR off the lock offset
    next_edge = div_edges[-1] + float(np.median(np.diff(div_edges[-4:])))
    target = next_edge - lock_offset - sign * PHASE_ERROR
    first = target - T_REF * math.floor(target / T_REF)
    release_cycle = int(math.ceil((RELEASE - first) / T_REF))
    step_cycle = release_cycle + settle_cycles + WINDOW_CYCLES
    edges = reference_edges(first, RELEASE + (settle_cycles + WINDOW_CYCLES + STEP_CYCLES + 1) * T_REF,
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
    values.update({"band": band, "trim": trim, "vmid_v": vmid, "settle_cycles": settle_cycles,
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
    if plot_path:
        plot(wave, edge_record, plot_path,
             f"Closed transistor loop, {corner}, N = {n}, band {band}, trim {trim} (schematic)")
    if step_plot_path:
        plot_step(response, predicted, step_plot_path,
                  f"0.5 ns reference step, {corner}, N = {n}: schematic and model")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--rundir")
    parser.add_argument("--plot")
    parser.add_argument("--step-plot")
    parser.add_argument("--steps", type=int, default=STEPS_PER_RING_CYCLE,
                        help="time steps per ring cycle (the sign-off run uses the default)")
    parser.add_argument("--no-model", action="store_true", help="skip the model's step response")
    args = parser.parse_args()
    rundir = args.rundir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "loop" / args.corner
    try:
        values = run_loop(args.corner, rundir, plot_path=args.plot, step_plot_path=args.step_plot,
                          steps=args.steps, compare=not args.no_model)
    except (spice.SimulationError, measure.MeasurementError, calibration.CalibrationError) as error:
        print(f"# failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
