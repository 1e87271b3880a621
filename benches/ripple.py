#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ripple.py  Output jitter from 20 mV of supply ripple
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
import time as clock
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kohlinkclock import calibration, measure, model, params, spice, supply  # noqa: E402

ROOT = spice.ROOT
F_REF = calibration.REF_HZ

# Ripple tones, and the run lengths that hold a whole period of each
TONES_HZ = {"5mhz": 5e6, "100mhz": 100e6}
RING_SPAN_S = 200e-9

# The detector's run moves the upper tone off 100 MHz by F_REF / 20, so that its window holds
# two whole periods of the alias; exactly at 100 MHz the alias would sit at DC
DETECTOR_CYCLES = 40
DETECTOR_TONES_HZ = {"5mhz": 5e6, "100mhz": 100e6 + F_REF / 20}

# Step cap of the repeat that shows the detector's figures converged
REPEAT_STEP_S = 20e-12


def run(corner, rundir, n, repeat=False):
    start = clock.time()
    say = lambda text: print(f"# {text}", flush=True)
    rundir = Path(rundir)
    loop = params.loop_params(corner, rundir / "model", n=n)
    if loop.calibration.failed:
        raise calibration.CalibrationError(f"N = {n}: {loop.calibration.reason}")
    vctrl = model.lock_vctrl(loop)
    transfer = model.transfer_function(loop)
    say(f"N = {n}: band {loop.band}, trim {loop.trim}, lock at {vctrl:.3f} V, "
        f"offset {loop.lock_offset_s * 1e9:.3f} ns, Icp {loop.icp_a * 1e6:.2f} uA")

    # One run at a time, because signoff counts a command bench as one core
    names = list(TONES_HZ)
    ring = supply.ring_ripple(corner, rundir / "ring", loop.band, vctrl, loop.vco_hz,
                              [TONES_HZ[name] for name in names], RING_SPAN_S)
    detector_args = (loop.trim, loop.icp_a, loop.irst_a * loop.t_rst_s, vctrl, loop.lock_offset_s,
                     [DETECTOR_TONES_HZ[name] for name in names], DETECTOR_CYCLES)
    detector = supply.detector_ripple(corner, rundir / "detector", *detector_args, band=loop.band, n=n)
    say(f"ring at {ring['carrier_hz'] / 1e6:.1f} MHz over {ring['edges']} edges, buffer delay "
        f"{ring['buffer_delay_s'] * 1e12:.0f} ps; detector over {detector['cycles']} cycles, mean charge "
        f"{detector['charge_mean_c'] * 1e15:.2f} fC a cycle")

    values = {}
    for k, name in enumerate(names):
        ring_pp = supply.ring_share_pp(ring["ring_s"][k], TONES_HZ[name], transfer)
        detector_pp = supply.detector_share_pp(detector["detector_s"][k], DETECTOR_TONES_HZ[name], transfer)
        buffer_pp = 2 * ring["buffer_s"][k]
        values[f"jitter_pp_{name}_ps"] = (ring_pp + detector_pp + buffer_pp) * 1e12
        values[f"ring_pp_{name}_ps"] = ring_pp * 1e12
        values[f"detector_pp_{name}_ps"] = detector_pp * 1e12
        values[f"buffer_pp_{name}_ps"] = buffer_pp * 1e12
        values[f"ring_open_pp_{name}_ps"] = 2 * ring["ring_s"][k] * 1e12
        values[f"ring_deviation_{name}_khz"] = supply.deviation_hz(ring["ring_s"][k], TONES_HZ[name],
                                                                   ring["carrier_hz"]) / 1e3
        values[f"offset_pp_{name}_ps"] = 2 * detector["detector_s"][k] * 1e12

    # The same detector run on a finer step
    if repeat:
        finer = supply.detector_ripple(corner, rundir / "detector_finer", *detector_args, band=loop.band, n=n,
                                       step=REPEAT_STEP_S)
        for k, name in enumerate(names):
            detector_pp = supply.detector_share_pp(finer["detector_s"][k], DETECTOR_TONES_HZ[name], transfer) * 1e12
            values[f"detector_finer_pp_{name}_ps"] = detector_pp
            values[f"detector_shift_{name}_ps"] = abs(detector_pp - values[f"detector_pp_{name}_ps"])
    values.update({"charge_mean_fc": detector["charge_mean_c"] * 1e15, "n": n, "band": loop.band, "trim": loop.trim,
                   "h_peak_db": 20 * math.log10(supply.transfer_peak(transfer)),
                   "minutes": (clock.time() - start) / 60})
    return values


def main():
    parser = argparse.ArgumentParser(description="Supply ripple jitter at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(spice.CORNERS))
    parser.add_argument("--rundir")
    parser.add_argument("--n", type=int, default=16, choices=sorted(calibration.MODULI))
    parser.add_argument("--repeat-at", nargs="*", default=[], choices=sorted(spice.CORNERS), metavar="CORNER",
                        help="corners at which the detector run is repeated on a finer step")
    args = parser.parse_args()
    rundir = Path(args.rundir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "ripple" / args.corner)
    try:
        values = run(args.corner, rundir, args.n, repeat=args.corner in args.repeat_at)
    except (spice.SimulationError, measure.MeasurementError, model.ModelError, supply.RippleError,
            calibration.CalibrationError, ValueError, OSError) as error:
        traceback.print_exc()
        print(f"ripple bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
