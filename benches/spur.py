#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spur.py  Reference spur from the control ripple in lock
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import time as clock
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kohlinkclock import calibration, measure, model, params, ringsim, spice, supply  # noqa: E402
from kohlinkclock import spur  # noqa: E402

ROOT = spice.ROOT
F_REF = calibration.REF_HZ
T_REF = 1 / F_REF

# Run length and lock offsets
FIRST_EDGE = 5e-9
SETTLE_CYCLES = 3
WINDOW_CYCLES = 6
OFFSET_STEP = 100e-12
STEPS_PER_RING_CYCLE = 50

WAVES = ["ref", "up", "vctrl", "cs", "vreg"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, cells, vdd, loop, vctrl, offset, stop, hold_closed=False):
    trims, trim_nodes = params._trim_sources(loop.trim, vdd)
    # The ring is here as the load on vctrl, so its own loads are left out to save time
    ring = []
    for line in ringsim.ring_lines():
        word = line.split()[0].lower() if line.split() else ""
        if word in ("vctrl", ".ic", ".option", "xpre", "cpre", "xbuf", "cclk"):
            continue
        if word.startswith("vband"):
            k = int(word[5:])
            line = f"vband{k}    band{k}  0      {vdd if loop.band >> k & 1 else 0}"
        ring.append(line)
    edges = FIRST_EDGE + T_REF * np.arange(SETTLE_CYCLES + WINDOW_CYCLES + 1)
    lines = ["* pump and filter in lock", f".include {header}", f".include {cells}"]
    lines += params._supply(vdd, drop=("Xdicp", "Xdpfd")) + trims + [
        f"vpump_en pump_en 0 {vdd}", "vpreset preset 0 0",
        "",
        "* Reference, and the divider at the lock offset on the counter's rail",
        supply.edge_source("ref", edges, vdd),
        f"rref ref_src ref {params.SOURCE_OHM}",
        supply.edge_source("div", edges + offset, 1, shape=True),
        "bdiv div_src 0 v = v(vreg) * v(div_shape)",
        f"rdiv div_src div {params.SOURCE_OHM}",
        "",
        "Xpfd vreg 0 ref div ib_pfd up rst preset kc_pfd",
        params._pump_line("pump", "up", "rst", trim_nodes, "vctrl"),
        "Xfilter vctrl 0 kc_filter",
        *ring,
        "Xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]
    if hold_closed:
        # Forced over the gating's own drivers, for the comparison without the sample-hold
        lines += ["bclose xpump.sw_close 0 v = v(vreg)", "vopen xpump.sw_open 0 0"]
    lines += [
        f".ic v(vctrl)={vctrl:.5f} v(xfilter.zero)={vctrl:.5f} v(xpump.cs)={vctrl:.5f} v(xpump.dummy)={vctrl:.5f}",
        ".ic v(xring.p1)=0 v(xring.n1)=1",
        params.TRAN_OPTIONS,
    ]
    step = 1 / (STEPS_PER_RING_CYCLE * loop.vco_hz * 1.1)
    lines += [".control", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              "wrdata spur.txt v(ref) v(up) v(vctrl) v(xpump.cs) v(vreg)", ".endc", ".end"]
    return "\n".join(lines) + "\n", edges


def run_offset(corner, rundir, loop, vctrl, offset, hold_closed):
    rundir = Path(rundir)
    vdd = spice.corner_vdd(corner)
    header = spice.corner_header(rundir, corner)
    cells = spice.cells_netlist(rundir, params.CELLS)
    stop = FIRST_EDGE + (SETTLE_CYCLES + WINDOW_CYCLES) * T_REF + T_REF / 2
    text, edges = deck(header, cells, vdd, loop, vctrl, offset, stop, hold_closed)
    spice.run(text, rundir, "spur")
    wave = spice.read_wrdata(rundir / "spur.txt", WAVES)
    ref_edges = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    if ref_edges.size < SETTLE_CYCLES + WINDOW_CYCLES + 1:
        raise measure.MeasurementError(f"the run gave {ref_edges.size} reference edges")
    return wave, ref_edges


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def uniform(wave, start, stop, points=8000):
    grid = np.linspace(start, stop, points)
    return grid, {name: np.interp(grid, wave["time"], wave[name]) for name in WAVES}


def case_figures(loop, waves, offsets, window_start):
    """Lock waveform from the two offsets, its ripple harmonics, the spur and the Cs peak."""
    stop = window_start + WINDOW_CYCLES * T_REF
    (grid, a), (_, b) = [uniform(w, window_start - T_REF / 4, stop + T_REF / 4) for w in waves]
    slopes = [spur.drift(grid, run["vctrl"], window_start, T_REF, WINDOW_CYCLES) for run in (a, b)]
    weight = spur.zero_drift_weight(*slopes)
    offset = offsets[0] + weight * (offsets[1] - offsets[0])
    if not offset > 0:
        total = loop.c1_f + loop.cs_f + loop.c2_f
        charges = ", ".join(f"{slope * T_REF * total * 1e15:+.1f} fC a cycle at {when * 1e12:.0f} ps"
                            for slope, when in zip(slopes, offsets))
        raise spur.SpurError(f"the pump balances at {offset * 1e12:.0f} ps, with the divider leading, outside the "
                             f"detector's linear range ({charges})")
    locked = {name: a[name] + weight * (b[name] - a[name]) for name in WAVES}

    amplitudes = spur.harmonic_amplitudes(grid, locked["vctrl"], F_REF, window_start, WINDOW_CYCLES)
    level, harmonic, levels = spur.worst_spur(loop.kvco_hz_per_v, amplitudes, F_REF)
    keep = (grid >= window_start) & (grid <= stop)
    values = {"ref_spur_dbc": level, "harmonic": harmonic, "spur_first_dbc": levels[0],
              "ripple_first_uv": amplitudes[0] * 1e6, "ripple_pp_uv": float(np.ptp(locked["vctrl"][keep])) * 1e6,
              "offset_ps": offset * 1e12,
              "model_offset_ps": loop.lock_offset_s * 1e12, "offset_weight": weight}

    # Cs during UP in each window cycle, from the run at the lock offset
    ref_edges = window_start + T_REF * np.arange(WINDOW_CYCLES)
    excursions, ratios, peaks = [], [], []
    for edge in ref_edges:
        cycle = (grid >= edge) & (grid < edge + T_REF)
        t, cs = grid[cycle], locked["cs"][cycle]
        top = int(np.argmax(cs))
        base = float(np.interp(edge, grid, locked["cs"]))
        excursions.append(cs[top] - base)
        peaks.append(cs[top])
        ratios.append(spur.source_slope_ratio(grid, locked["cs"], edge, float(t[top])))
    worst = int(np.argmax(peaks))
    values.update({"cs_peak_v": peaks[worst], "cs_excursion_mv": max(excursions) * 1e3,
                   "source_at_peak_pct": ratios[worst] * 100,
                   "vctrl_lock_v": float(np.mean(locked["vctrl"][keep]))})
    return values, amplitudes


def run_cases(corner, rundir, picks, hold_closed, say):
    """Every case at the model's offset, then at the offset that the first run's drift points to.

    The pump's charge error can move its balance by several hundred picoseconds from the
    model's offset (about 0.7 ns at slow), so a fixed second offset would leave the lock far
    outside the two runs.
    """
    rundir = Path(rundir)
    unique = {}
    for name, loop in picks.items():
        unique.setdefault(id(loop), (name, loop))

    # One run at a time, because signoff counts a command bench as one core
    first, second, offsets = {}, {}, {}
    for name, loop in unique.values():
        vctrl = model.lock_vctrl(loop)
        first[name] = run_offset(corner, rundir / name / "offset0", loop, vctrl, loop.lock_offset_s, hold_closed)
        wave, edges = first[name]
        start = float(edges[SETTLE_CYCLES])
        grid, run = uniform(wave, start - T_REF / 4, start + (WINDOW_CYCLES + 0.25) * T_REF)
        slope = spur.drift(grid, run["vctrl"], start, T_REF, WINDOW_CYCLES)
        total = loop.c1_f + loop.cs_f + loop.c2_f
        offsets[name] = spur.lock_offset_estimate(loop.lock_offset_s, slope, T_REF, total, loop.icp_a, OFFSET_STEP)
        second[name] = run_offset(corner, rundir / name / "offset1", loop, vctrl, offsets[name], hold_closed)

    results = {}
    for name, loop in unique.values():
        window_start = float(first[name][1][SETTLE_CYCLES])
        values, amplitudes = case_figures(loop, (first[name][0], second[name][0]),
                                          (loop.lock_offset_s, offsets[name]), window_start)
        say(f"N = {loop.n}, trim {loop.trim}, band {loop.band}: lock offset {values['offset_ps']:.0f} ps "
            f"(model {values['model_offset_ps']:.0f}), ripple harmonics (uV) "
            + " ".join(f"{a * 1e6:.1f}" for a in amplitudes)
            + f"; spur {values['ref_spur_dbc']:.1f} dBc at harmonic {values['harmonic']}")
        results[name] = values
    return {name: results[unique[id(loop)][0]] for name, loop in picks.items()}


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def cases(loops):
    """The smallest and largest trim code in use, each at the N of highest ring gain among its users."""
    codes = sorted({loop.trim for loop in loops.values()})
    picks = {}
    for name, code in (("low", codes[0]), ("high", codes[-1])):
        users = [loop for loop in loops.values() if loop.trim == code]
        picks[name] = max(users, key=lambda loop: loop.kvco_hz_per_v)
    return picks


def run(corner, rundir, hold_closed=False):
    start = clock.time()
    say = lambda text: print(f"# {text}", flush=True)
    rundir = Path(rundir)
    loops, _ = params.corner_params(corner, rundir / "model", noise=False, log=say)
    for loop in loops.values():
        if loop.calibration.failed:
            raise calibration.CalibrationError(f"N = {loop.n}: {loop.calibration.reason}")

    picks = cases(loops)
    by_case = run_cases(corner, rundir, picks, hold_closed, say)

    values = {"ref_spur_dbc": max(case["ref_spur_dbc"] for case in by_case.values())}
    for name, case in by_case.items():
        loop = picks[name]
        values[f"ref_spur_dbc_trim_{name}"] = case["ref_spur_dbc"]
        values[f"trim_{name}"] = loop.trim
        values[f"n_{name}"] = loop.n
        values[f"kvco_mhz_per_v_{name}"] = loop.kvco_hz_per_v / 1e6
        for key in ("harmonic", "spur_first_dbc", "ripple_first_uv", "ripple_pp_uv", "offset_ps",
                    "model_offset_ps", "offset_weight", "vctrl_lock_v"):
            values[f"{key}_{name}"] = case[key]
    high = by_case["high"]
    values["cs_peak_v"] = high["cs_peak_v"]
    values["cs_excursion_mv"] = high["cs_excursion_mv"]
    values["source_at_peak_pct"] = high["source_at_peak_pct"]
    values["hold_closed"] = int(hold_closed)
    values["minutes"] = (clock.time() - start) / 60
    return values


def main():
    parser = argparse.ArgumentParser(description="Reference spur at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(spice.CORNERS))
    parser.add_argument("--rundir")
    parser.add_argument("--hold-closed", action="store_true",
                        help="hold the sample switch closed, so Cs sits in parallel with C1")
    args = parser.parse_args()
    rundir = Path(args.rundir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "spur" / args.corner)
    try:
        values = run(args.corner, rundir, args.hold_closed)
    except (spice.SimulationError, measure.MeasurementError, model.ModelError, spur.SpurError,
            calibration.CalibrationError, ValueError, OSError) as error:
        traceback.print_exc()
        print(f"spur bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
