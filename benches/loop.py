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
sys.path.insert(0, str(Path(__file__).resolve().parent))

from kohlinkclock import calibration, measure, ringsim, spice  # noqa: E402

ROOT = spice.ROOT
F_REF = 50e6
T_REF = 1 / F_REF

BLOCKS = ("bias", "regulator", "pfd", "pump", "filter", "ring", "prescaler", "counter", "buffer")
MODULUS_CODES = {6: (0, 0), 7: (1, 0), 8: (0, 1)}

# Run length and steps
RELEASE = 100e-9
CYCLES = 150
STEPS_PER_RING_CYCLE = 50
PHASE_ERROR = 1e-9
WINDOW_CYCLES = 10


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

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


def deck(header, cells, loop_text, corner_vdd, band, trim, n, vmid, ref_delay, stop,
         ring_hz, behavioural=(), extra_ic=""):
    modulus = n // 2
    nsel0, nsel1 = MODULUS_CODES[modulus]
    logic = {"en": 1, "ss0": 1, "ss1": 1, "psel0": 0, "psel1": 0, "nsel0": nsel0, "nsel1": nsel1}
    for k, b in enumerate(bits(band, 5)):
        logic[f"band{k}"] = b
    for k, b in enumerate(bits(trim, 5)):
        logic[f"trim{k}"] = b
    step = 1 / (ring_hz * STEPS_PER_RING_CYCLE)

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
        f"Vref ref_src 0 pulse(0 {corner_vdd} {ref_delay} 80p 80p {T_REF / 2 - 80e-12} {T_REF})",
        "Rref ref_src ref 200",
        "",
        "Cload clk_out 0 200f",
        "Xloop vdd 0 ref en ss0 ss1 psel0 psel1 pump_en preset band0 band1 band2 band3 band4",
        "+ trim0 trim1 trim2 trim3 trim4 nsel0 nsel1 clk_out div_vdd kc_loop",
        "",
        f".ic v(xloop.vctrl)={vmid} v(xloop.xfilter.zero)={vmid} v(xloop.xpump.cs)={vmid} v(xloop.xpump.dummy)={vmid} {extra_ic}",
        ".option method=trap",
        ".save v(ref) v(xloop.div) v(xloop.up) v(xloop.rst) v(xloop.vctrl) i(vsupply) v(xloop.vreg)",
        ".control",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "wrdata loop.txt v(ref) v(xloop.div) v(xloop.up) v(xloop.rst) v(xloop.vctrl) i(vsupply) v(xloop.vreg)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


WAVES = ["ref", "div", "up", "rst", "vctrl", "isupply", "vreg"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(wave, corner_vdd, start):
    """Wander, pulse ratio and power over the last ten reference cycles."""
    time = wave["time"]
    vreg = float(np.median(wave["vreg"][time > start]))
    ref_edges = measure.crossings(time, wave["ref"], corner_vdd / 2, "rise")
    div_edges = measure.crossings(time, wave["div"], vreg / 2, "rise")
    ref_edges = ref_edges[ref_edges > start]
    div_edges = div_edges[div_edges > start]
    edge_times, offsets = measure.edge_offsets(ref_edges, div_edges)
    window = measure.last_cycles(edge_times, offsets, WINDOW_CYCLES, T_REF)

    stop = time[-1]
    window_start = stop - WINDOW_CYCLES * T_REF
    up_starts, up_widths = measure.pulses(time, wave["up"], vreg / 2)
    rst_starts, rst_widths = measure.pulses(time, wave["rst"], vreg / 2)
    up_widths = up_widths[up_starts > window_start]
    rst_widths = rst_widths[rst_starts > window_start]

    power = measure.mean_power(time, -wave["isupply"], corner_vdd, window_start, stop)
    final = float(np.mean(window))
    settled = edge_times[np.abs(offsets - final) > 20e-12]
    return {
        "phase_wander_ps": measure.peak_to_peak(window) * 1e12,
        "up_reset_ratio": measure.pulse_ratio(up_widths, rst_widths),
        "power_mw": power * 1e3,
        "lock_offset_ps": final * 1e12,
        "settle_us": (float(settled[-1]) - start) * 1e6 if settled.size else 0.0,
        "vctrl_v": float(np.mean(wave["vctrl"][time > window_start])),
    }, (edge_times, offsets)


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


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def preset_run(header, cells, loop_text, corner_vdd, band, trim, n, vmid, ring_hz,
               rundir, behavioural, extra_ic):
    """Pump off and vctrl preset: divider edges, and the lock offset the detector will settle to.

    In lock the UP pulse is ten reset widths long, and it ends one reset delay after the
    divider edge, so the reference leads by ten reset widths less that delay.
    """
    text = deck(header, cells, loop_text, corner_vdd, band, trim, n, vmid, 5e-9, RELEASE,
                ring_hz, behavioural, extra_ic)
    spice.run(text, rundir, "prerun")
    wave = spice.read_wrdata(Path(rundir) / "loop.txt", WAVES)
    time = wave["time"]
    vreg = float(np.median(wave["vreg"]))
    div_edges = measure.crossings(time, wave["div"], vreg / 2, "rise")
    ref_edges = measure.crossings(time, wave["ref"], corner_vdd / 2, "rise")
    up_falls = measure.crossings(time, wave["up"], vreg / 2, "fall")
    _, rst_widths = measure.pulses(time, wave["rst"], vreg / 2)
    settled = RELEASE / 2
    div_edges = div_edges[div_edges > settled]
    if div_edges.size < 2 or rst_widths.size < 2:
        raise measure.MeasurementError(
            f"preset run gave {div_edges.size} divider edges and {rst_widths.size} reset pulses")
    delays = measure.reset_delays(ref_edges, div_edges, up_falls[up_falls > settled])
    t_rst = float(np.median(rst_widths[-4:]))
    reset_delay = float(np.median(delays))
    return div_edges, 10 * t_rst - reset_delay


def run_loop(corner, rundir, n=16, band=None, trim=None, vmid=None, gain=None, ring_hz=None,
             behavioural=(), extra_ic="", plot_path=None):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(rundir, corner)
    real = [f"kc_{b}" for b in BLOCKS if b not in behavioural]
    cells = spice.cells_netlist(rundir, real if behavioural else None)
    corner_vdd = spice.corner_vdd(corner)
    loop_text = loop_netlist(behavioural)

    if band is None:
        found = ringsim.find_band(corner, n, rundir / "band")
        band, vmid, gain = found["band"], found["vmid"], found["gain_hz_per_v"]
        trim = found["trim"] if trim is None else trim
    if trim is None:
        trim = calibration.trim_from_gain(n, gain)
    ring_hz = ring_hz or n * F_REF

    edges, lock_offset = preset_run(header, cells, loop_text, corner_vdd, band, trim, n, vmid, ring_hz,
                                    rundir, behavioural, extra_ic)
    # Put a reference edge 1 ns later than lock would place it before the first divider edge after release
    next_edge = edges[-1] + float(np.median(np.diff(edges[-4:])))
    target = next_edge - lock_offset + PHASE_ERROR
    ref_delay = target - T_REF * math.floor(target / T_REF)
    stop = RELEASE + CYCLES * T_REF
    text = deck(header, cells, loop_text, corner_vdd, band, trim, n, vmid, ref_delay, stop,
                ring_hz, behavioural, extra_ic)
    spice.run(text, rundir, "loop")
    wave = spice.read_wrdata(rundir / "loop.txt", WAVES)
    values, edges = figures(wave, corner_vdd, RELEASE)
    values.update({"band": band, "trim": trim, "vmid_v": vmid,
                   "start_error_ps": edges[1][0] * 1e12 - values["lock_offset_ps"]})
    if plot_path:
        plot(wave, edges, plot_path, f"Closed transistor loop, {corner}, N = {n}, band {band}, trim {trim} (schematic)")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--rundir")
    parser.add_argument("--plot")
    args = parser.parse_args()
    rundir = args.rundir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "loop" / args.corner
    values = run_loop(args.corner, rundir, plot_path=args.plot)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
