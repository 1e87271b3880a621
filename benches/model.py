#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  Loop model figures from block runs at one corner
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
import time
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kohlinkclock import model, params, spice  # noqa: E402

ROOT = spice.ROOT

LIMITS = ROOT / "signoff" / "kohlinkclock.limits.toml"
FIGURES = ("bw_mhz", "crossover_mhz", "pm_deg", "relock_us", "jitter_rms_ps")


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(path, loop, sources, corner, netlists):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    freqs = np.geomspace(model.JITTER_LOW_HZ, model.JITTER_HIGH_HZ, 300)
    out = model.output_noise(loop, freqs, sources)
    scale = (2 * math.pi * loop.vco_hz) ** 2 / 2
    fig, axis = plt.subplots(figsize=(5.6, 3.6))
    total = sum(out.values())
    for name, density in out.items():
        axis.semilogx(freqs, 10 * np.log10(density * scale), linewidth=1, label=name)
    axis.semilogx(freqs, 10 * np.log10(total * scale), "k", linewidth=1.5, label="total")
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) at the output (dBc/Hz)")
    axis.set_title(f"Closed-loop phase noise by source, {corner}, N = {loop.n}\n(model, {netlists})", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(corner, rundir, plot_path=None):
    start = time.time()
    say = lambda text: print(f"# {text}", flush=True)
    loops, extras = params.corner_params(corner, rundir, noise=True, log=say)
    main_n = max(loops)
    runs = params.corner_noise(corner, Path(rundir) / "noise", loops[main_n], extras, say)

    by_n = {}
    sources_by_n = {}
    for n, loop in loops.items():
        sources = params.noise_sources(loop, runs)
        sources_by_n[n] = sources
        by_n[n] = model.figures(loop, sources)
        by_n[n]["band"] = loop.band
        by_n[n]["trim"] = loop.trim
        by_n[n]["calibration_failed"] = int(loop.calibration.failed)
        by_n[n]["kvco_mhz_per_v"] = loop.kvco_hz_per_v / 1e6
        by_n[n]["icp_ua"] = loop.icp_a * 1e6
    say(f"jitter sources included: {', '.join(s.name for s in sources_by_n[main_n])}; "
        f"not included: {', '.join(params.NOT_RUN)} (no noise run yet)")
    main = loops[main_n]
    say(f"one loop: t_rst {main.t_rst_s * 1e12:.0f} ps, reset delay {main.reset_delay_s * 1e12:.0f} ps, "
        f"lock offset {main.lock_offset_s * 1e9:.2f} ns")

    values = {}
    for name, (low, high) in model.row_bounds(LIMITS, "model", FIGURES).items():
        worst = model.least_margin({n: figures[name] for n, figures in by_n.items()}, low, high)
        values[name] = by_n[worst][name]
        values[f"{name}_n"] = worst
    for n, figures in sorted(by_n.items()):
        for name, value in figures.items():
            values[f"{name}_n{n}"] = value
    nodes, current = runs["ring_phase"]
    values["ring_l1mhz_dbc"] = 10 * math.log10((nodes(1e6) + current(1e6)) / 2)
    values["rail_sensitivity_mhz_per_v"] = runs["rail_hz_per_v"] / 1e6
    values["minutes"] = (time.time() - start) / 60
    if plot_path:
        worst = values["jitter_rms_ps_n"]
        views = params.cell_views(spice.cells_netlist(rundir, params.CELLS))
        plot(plot_path, loops[worst], sources_by_n[worst], corner, params.view_words(views))
    return values


def main():
    parser = argparse.ArgumentParser(description="Loop model at one corner, parameters from block runs")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(spice.CORNERS))
    parser.add_argument("--rundir")
    parser.add_argument("--plot")
    args = parser.parse_args()
    rundir = Path(args.rundir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "model" / args.corner)
    try:
        values = run(args.corner, rundir, args.plot)
    except (spice.SimulationError, model.ModelError, ValueError, OSError) as error:
        traceback.print_exc()
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
