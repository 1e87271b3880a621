#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring.py  Ring oscillator tuning per band and corner
# ------------------------------------------------------------------------------

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kohlinkclock import spice
from kohlinkclock.ringsim import find_band, measure_vmid, run_points

ROOT = spice.ROOT
OFFSETS = (-0.25, -0.15, 0.0, 0.15, 0.25)
INNER_OFFSETS = (-0.15, -0.10, -0.05, 0.0, 0.05, 0.10, 0.15)
WINDOW = 0.25
GAIN_STEP = 0.15
TARGETS_MHZ = (600.0, 700.0, 800.0)
BANDS = tuple(range(32))
RAIL_STEP = 0.05


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def crossing_voltage(vctrl, freq, target):
    """Control voltage where a monotonic tuning curve meets target, extrapolated past its ends."""
    vctrl = np.asarray(vctrl)
    freq = np.asarray(freq)
    if np.any(np.diff(freq) <= 0):
        raise ValueError("tuning curve is not monotonic")
    if target <= freq[0]:
        slope = (freq[1] - freq[0]) / (vctrl[1] - vctrl[0])
        return vctrl[0] + (target - freq[0]) / slope
    if target >= freq[-1]:
        slope = (freq[-1] - freq[-2]) / (vctrl[-1] - vctrl[-2])
        return vctrl[-1] + (target - freq[-1]) / slope
    return float(np.interp(target, freq, vctrl))


def reach(table, vmid, target):
    """Best band for a target and its distance in V from the nearer window edge."""
    best = None
    for band, curve in table.items():
        voltage = crossing_voltage([vmid + o for o in OFFSETS], curve, target)
        margin = WINDOW - abs(voltage - vmid)
        if best is None or margin > best[1]:
            best = (band, margin, voltage)
    return best


def gain_figures(curve):
    """Gain over vmid -+ 0.15 V, and the largest departure of the local gain from it in percent.

    The local gain is the slope of a quadratic fitted to the seven points, because 50 mV
    differences of short transients carry a few percent of measurement noise.
    """
    points = dict(zip(INNER_OFFSETS, curve))
    gain = (points[GAIN_STEP] - points[-GAIN_STEP]) / (2 * GAIN_STEP)
    quadratic, linear, _ = np.polyfit(INNER_OFFSETS, curve, 2)
    local = [linear + 2 * quadratic * v for v in (-GAIN_STEP, GAIN_STEP)]
    spread = max(abs(g - gain) for g in local) / gain * 100
    return gain, spread


def tuning_figures(table, vmid):
    low = min(curve[0] for curve in table.values())
    high = max(curve[-1] for curve in table.values())
    overlap = min(table[b + 1][-1] - table[b][0] for b in BANDS[:-1])
    reaches = {t: reach(table, vmid, t) for t in TARGETS_MHZ}
    return low, high, overlap, reaches


def write_csv(path, table, vmid, details):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "offset_v", "f_mhz", "high_v", "low_v", "cm_v", "ring_ma"])
        for band in BANDS:
            for offset, item in zip(OFFSETS, details[band]):
                writer.writerow([band, f"{vmid + offset:.4f}", f"{offset:+.2f}", f"{item['f_mhz']:.2f}",
                                 f"{item['high_v']:.3f}", f"{item['low_v']:.3f}", f"{item['cm_v']:.3f}",
                                 f"{item['current_ma']:.4f}"])


def plot(path, table, vmid, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    voltages = [vmid + o for o in OFFSETS]
    for band in BANDS:
        axes.plot(voltages, table[band], color=plt.cm.viridis(band / 31), linewidth=0.9)
    axes.axvspan(vmid - WINDOW, vmid + WINDOW, color="0.92", zorder=0)
    axes.axvline(vmid, color="0.5", linestyle="--", linewidth=0.8)
    for target in TARGETS_MHZ:
        axes.axhline(target, color="tab:red", linewidth=0.6, linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"kc_ring tuning, 32 bands, {corner} (schematic), band 0 on top", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Temperature drift with a fixed band
# ------------------------------------------------------------------------------

DRIFT_OFFSETS = tuple(round(-0.45 + 0.05 * k, 2) for k in range(19))


def drift_case(rundir, vdd, calibrate_temp, hold_temp, target=800.0):
    base = Path(rundir)
    vmid_cal = measure_vmid("tt", base / f"vmid_{calibrate_temp}", vdd, calibrate_temp)["vmid"]
    vmid_hold = measure_vmid("tt", base / f"vmid_{hold_temp}", vdd, hold_temp)["vmid"]
    scan = run_points("tt", base / f"scan_{calibrate_temp}", [(b, vmid_cal) for b in BANDS],
                      "scan", vdd, temp=calibrate_temp)
    band = min(BANDS, key=lambda b: abs(scan[b]["f_mhz"] - target))
    sweep = run_points("tt", base / f"hold_{hold_temp}", [(band, vmid_hold + o) for o in DRIFT_OFFSETS],
                       "hold", vdd, temp=hold_temp)
    freq = [s["f_mhz"] for s in sweep]
    voltage = crossing_voltage([vmid_hold + o for o in DRIFT_OFFSETS], freq, target)
    reached = min(freq) <= target <= max(freq)
    # Outside the sweep the voltage is a straight-line extrapolation and only shows the direction
    return {"band": band, "f_cal_mhz": scan[band]["f_mhz"], "vmid_cal": vmid_cal, "vmid_hold": vmid_hold,
            "f_hold_low_mhz": freq[0], "f_hold_mid_mhz": freq[DRIFT_OFFSETS.index(0.0)],
            "f_hold_high_mhz": freq[-1], "reached": int(reached), "vctrl": voltage,
            "margin_mv": (WINDOW - abs(voltage - vmid_hold)) * 1e3}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def tuning(corner, rundir, make_plot):
    vdd = spice.corner_vdd(corner)
    bias = measure_vmid(corner, rundir / "vmid", vdd)
    vmid = bias["vmid"]
    points = [(band, vmid + offset) for band in BANDS for offset in OFFSETS]
    results = run_points(corner, rundir, points, "tuning", vdd)
    details = {band: results[i * len(OFFSETS):(i + 1) * len(OFFSETS)] for i, band in enumerate(BANDS)}
    table = {band: [item["f_mhz"] for item in details[band]] for band in BANDS}
    write_csv(rundir / "tuning.csv", table, vmid, details)
    if make_plot:
        plot(ROOT / "doc" / "plots" / f"ring_tuning_{corner}.png", table, vmid, corner)

    low, high, overlap, reaches = tuning_figures(table, vmid)
    band800 = reaches[800.0][0]
    inner = run_points(corner, rundir / "gain", [(band800, vmid + o) for o in INNER_OFFSETS], "gain", vdd)
    gain, spread = gain_figures([item["f_mhz"] for item in inner])
    centre = inner[INNER_OFFSETS.index(0.0)]

    # Rail sensitivity of the ring alone, from an ideal rail stepped about 5/6 of vdd
    rail = vdd * 5 / 6
    stepped = []
    for sign in (-1, 1):
        stepped.append(run_points(corner, rundir / "rail", [(band800, vmid)], f"rail{sign:+d}", vdd,
                                  ideal_vreg=rail + sign * RAIL_STEP)[0]["f_mhz"])
    rail_sensitivity = abs(stepped[1] - stepped[0]) / (2 * RAIL_STEP)

    figures = {
        "fmin_mhz": low,
        "fmax_mhz": high,
        "overlap_min_mhz": overlap,
        "reach_margin_mv": min(r[1] for r in reaches.values()) * 1e3,
        "gain_mhz_per_v": gain,
        "gain_linearity_pct": spread,
        "rail_sensitivity_mhz_per_v": rail_sensitivity,
        "power_mw": centre["current_ma"] * vdd,
        "vmid_v": vmid,
        "ring_current_ma": centre["current_ma"],
        "swing_high_v": centre["high_v"],
        "swing_low_v": centre["low_v"],
        "common_mode_v": centre["cm_v"],
        "band_800": band800,
        "vreg_v": bias["vsupply"],
        "vpreset_low_v": bias["vlow"],
        "vpreset_high_v": bias["vhigh"],
    }
    for target, (band, margin, voltage) in reaches.items():
        figures[f"reach_{int(target)}_band"] = band
        figures[f"reach_{int(target)}_vctrl_v"] = voltage
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(spice.CORNERS))
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--bands-only", type=int, metavar="N",
                        help="run the sequencer's band search for N and print band, vmid and gain")
    parser.add_argument("--temp-drift", action="store_true",
                        help="calibrate at one temperature extreme at tt and hold the band at the other")
    args = parser.parse_args()
    rundir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "ring" / args.corner)
    rundir.mkdir(parents=True, exist_ok=True)
    print(f"# ring bench at {args.corner}, rail from kc_regulator, loads kc_prescaler and kc_buffer")

    try:
        if args.bands_only is not None:
            result = find_band(args.corner, args.bands_only, rundir / f"find_band_{args.bands_only}")
            figures = {"band": result["band"], "vmid_v": result["vmid"],
                       "gain_mhz_per_v": result["gain_mhz_per_v"], "f_vmid_mhz": result["f_vmid_mhz"]}
            print("# searched bands (band: MHz at vmid): "
                  + ", ".join(f"{b}: {f:.1f}" for b, f in result["searched"].items()))
        elif args.temp_drift:
            if args.corner != "tt":
                parser.error("--temp-drift runs at the tt process only")
            vdd = spice.corner_vdd("tt")
            figures = {}
            for name, cal, hold in (("cold_to_hot", -40, 125), ("hot_to_cold", 125, -40)):
                case = drift_case(rundir / "drift" / name, vdd, cal, hold)
                for key, value in case.items():
                    figures[f"{name}_{key}"] = value
        else:
            figures = tuning(args.corner, rundir, args.plot)
    except (spice.SimulationError, ValueError) as error:
        print(f"# failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
