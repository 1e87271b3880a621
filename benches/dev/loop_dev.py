#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_dev.py  Development loop with behavioural stand-ins
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", default=",".join(loop.BLOCKS),
                        help="comma-separated blocks left behavioural")
    parser.add_argument("--band", type=int, default=18)
    parser.add_argument("--trim", type=int)
    parser.add_argument("--gain", type=float, default=500e6)
    parser.add_argument("--vmid", type=float, default=0.8)
    parser.add_argument("--ic", default="")
    parser.add_argument("--name", default="dev")
    parser.add_argument("--plot")
    args = parser.parse_args()
    behavioural = tuple(b for b in args.behavioural.split(",") if b)
    rundir = loop.ROOT / "build" / "runs" / "loop_dev" / args.name
    values = loop.run_loop(args.corner, rundir, band=args.band, trim=args.trim, vmid=args.vmid,
                           gain=args.gain, behavioural=behavioural, extra_ic=args.ic,
                           plot_path=args.plot, compare=False)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
