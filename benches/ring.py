#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring.py  Ring tuning, rail sensitivity and band hold per corner
# ------------------------------------------------------------------------------

import argparse
import csv
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kohlinkclock import calibration, spice
from kohlinkclock.ringsim import (PointCache, best_band, find_band, gain_figures, measure_vmid,
                                  run_points, search_bands, smallest_overlap, window_margin)

ROOT = spice.ROOT
WINDOW = 0.25
EDGES = (-WINDOW, WINDOW)
CURVE = (-WINDOW, 0.0, WINDOW)
GAIN_STEP = calibration.GAIN_STEP_V
INNER_OFFSETS = (-0.15, -0.075, 0.0, 0.075, 0.15)
MODULI = (12, 14, 16)
TARGETS_MHZ = {n: n * calibration.REF_HZ / 1e6 for n in MODULI}
BANDS = tuple(range(calibration.BANDS))
RAIL_STEP = 0.05
TEMPERATURES = (-40, 125)


# ------------------------------------------------------------------------------
# Tuning at the corner
# ------------------------------------------------------------------------------

def reach_figures(cache, low, high):
    """Best band and margin for each target, from bands whose window spans it."""
    spans = {}
    for n, target in TARGETS_MHZ.items():
        spanning = [b for b in BANDS if low[b] <= target <= high[b]]
        if not spanning:
            spanning = [min(BANDS, key=lambda b: min(abs(low[b] - target), abs(high[b] - target)))]
        spans[n] = spanning
    cache.ensure([(b, 0.0) for n in MODULI for b in spans[n]], "reach")
    reaches = {}
    for n, target in TARGETS_MHZ.items():
        curves = {b: cache.curve(b, CURVE) for b in spans[n]}
        reaches[n] = best_band(curves, CURVE, target, WINDOW)
    return reaches


def write_csv(path, cache):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "offset_v", "vctrl_v", "f_mhz", "high_v", "low_v", "cm_v", "ring_ma"])
        for (band, offset), item in sorted(cache.results.items()):
            writer.writerow([band, f"{offset:+.3f}", f"{cache.vmid + offset:.4f}", f"{item['f_mhz']:.2f}",
                             f"{item['high_v']:.3f}", f"{item['low_v']:.3f}", f"{item['cm_v']:.3f}",
                             f"{item['current_ma']:.4f}"])


def plot(path, cache, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for band in BANDS:
        offsets = sorted(o for b, o in cache.results if b == band)
        axes.plot([cache.vmid + o for o in offsets], [cache.f(band, o) for o in offsets],
                  color=plt.cm.viridis(band / 31), linewidth=0.9, marker=".", markersize=2)
    axes.axvspan(cache.vmid - WINDOW, cache.vmid + WINDOW, color="0.92", zorder=0)
    axes.axvline(cache.vmid, color="0.5", linestyle="--", linewidth=0.8)
    for target in TARGETS_MHZ.values():
        axes.axhline(target, color="tab:red", linewidth=0.6, linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"kc_ring tuning, 32 bands, {corner} (schematic), band 0 on top", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Band hold over temperature
# ------------------------------------------------------------------------------

def hold_figures(caches):
    """Band found by the sequencer's search at one end of the range, held at the other.

    Each direction and target gives the distance of the needed vctrl from the edge of the
    window about vmid at the holding temperature. A search that ends outside its count window
    has found no band, so its case counts as no margin at all, whatever the band it chose gives.
    """
    searches = {temp: search_bands(cache, MODULI) for temp, cache in caches.items()}
    figures = {}
    margins = []
    for found_at, held_at in ((TEMPERATURES[0], TEMPERATURES[1]), (TEMPERATURES[1], TEMPERATURES[0])):
        hold = caches[held_at]
        hold.ensure([(searches[found_at][n][0], o) for n in MODULI for o in CURVE], "hold")
        for n in MODULI:
            band, _, ok = searches[found_at][n]
            margin = window_margin(CURVE, hold.curve(band, CURVE), TARGETS_MHZ[n], 0.0, WINDOW)
            if not ok:
                margin = min(margin, 0.0)
            name = f"hold_{'cold_to_hot' if found_at < held_at else 'hot_to_cold'}_{int(TARGETS_MHZ[n])}"
            figures[f"{name}_band"] = band
            figures[f"{name}_search_ok"] = int(ok)
            figures[f"{name}_mv"] = margin * 1e3
            margins.append(margin)
    figures["drift_margin_mv"] = min(margins) * 1e3
    for temp, cache in caches.items():
        figures[f"vmid_{'cold' if temp < 0 else 'hot'}_v"] = cache.vmid
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def bench(corner, rundir, make_plot):
    vdd = spice.corner_vdd(corner)
    corner_temp = spice.CORNERS[corner][2]
    bias = measure_vmid(corner, rundir / "vmid", vdd)
    vmid = bias["vmid"]
    cache = PointCache(corner, rundir / "tuning", vdd, vmid)

    # Bands at the window's ends
    cache.ensure([(b, 0.0) for b in (0, 16, 31)], "anchor")
    cache.ensure([(b, o) for b in BANDS for o in EDGES], "edges")
    low = {b: cache.f(b, -WINDOW) for b in BANDS}
    high = {b: cache.f(b, WINDOW) for b in BANDS}
    reaches = reach_figures(cache, low, high)

    # Gain in the band for 800 MHz
    band800 = reaches[16][0]
    cache.ensure([(band800, o) for o in INNER_OFFSETS], "gain")
    gain, spread = gain_figures(INNER_OFFSETS, cache.curve(band800, INNER_OFFSETS), GAIN_STEP)
    centre = cache.item(band800, 0.0)

    # Rail sensitivity of the ring alone, from an ideal rail stepped about 5/6 of vdd
    rail = vdd * 5 / 6
    stepped = [run_points(corner, rundir / "rail", [(band800, vmid)], f"rail{sign:+d}", vdd,
                          ideal_vreg=rail + sign * RAIL_STEP, guesses=[centre["f_mhz"]])[0]["f_mhz"]
               for sign in (-1, 1)]
    rail_sensitivity = abs(stepped[1] - stepped[0]) / (2 * RAIL_STEP)

    # Band hold at the two temperature ends, with the corner's process and supply
    caches = {}
    for temp in TEMPERATURES:
        if temp == corner_temp:
            caches[temp] = cache
        else:
            vmid_t = measure_vmid(corner, rundir / f"vmid_{temp}", vdd, temp)["vmid"]
            caches[temp] = PointCache(corner, rundir / f"hold_{temp}", vdd, vmid_t, temp)
    hold = hold_figures(caches)

    write_csv(rundir / "tuning.csv", cache)
    if make_plot:
        plot(ROOT / "doc" / "plots" / f"ring_tuning_{corner}.png", cache, corner)

    figures = {
        "fmin_mhz": min(low.values()),
        "fmax_mhz": max(high.values()),
        "overlap_min_mhz": smallest_overlap(low, high),
        "reach_margin_mv": min(r[1] for r in reaches.values()) * 1e3,
        "drift_margin_mv": hold.pop("drift_margin_mv"),
        "gain_mhz_per_v": gain,
        "gain_linearity_pct": spread,
        "rail_sensitivity_mhz_per_v": rail_sensitivity,
        "power_mw": centre["current_ma"] * vdd,
        "ring_current_ma": centre["current_ma"],
        "vmid_v": vmid,
        "vpreset_low_v": bias["vlow"],
        "vpreset_high_v": bias["vhigh"],
        "vreg_v": bias["vsupply"],
        "swing_high_v": centre["high_v"],
        "swing_low_v": centre["low_v"],
        "common_mode_v": centre["cm_v"],
        "band_800": band800,
    }
    for n, (band, margin, offset) in reaches.items():
        figures[f"reach_{int(TARGETS_MHZ[n])}_band"] = band
        figures[f"reach_{int(TARGETS_MHZ[n])}_vctrl_v"] = vmid + offset
    figures.update(hold)
    figures["points"] = len(cache.results) + len(stepped) + sum(
        len(c.results) for c in caches.values() if c is not cache)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Ring tuning, rail sensitivity and band hold at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(spice.CORNERS))
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--bands-only", type=int, metavar="N",
                        help="run the sequencer's band search and gain count for N and print band, vmid and gain")
    args = parser.parse_args()
    rundir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "ring" / args.corner)
    rundir.mkdir(parents=True, exist_ok=True)
    print(f"# ring bench at {args.corner}, rail from kc_regulator, loads kc_prescaler and kc_buffer")
    start = time.time()

    try:
        if args.bands_only is not None:
            result = find_band(args.corner, args.bands_only, rundir / f"find_band_{args.bands_only}")
            figures = {"band": result["band"], "vmid_v": result["vmid"],
                       "gain_mhz_per_v": result["gain_mhz_per_v"], "f_vmid_mhz": result["f_vmid_mhz"]}
            print("# searched bands (band: MHz at vmid): "
                  + ", ".join(f"{b}: {f:.1f}" for b, f in result["searched"].items()))
        else:
            figures = bench(args.corner, rundir, args.plot)
    except (spice.SimulationError, ValueError) as error:
        print(f"# failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"# {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
