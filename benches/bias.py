#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bias.py  Bias outputs, presets, start-up and power
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from kohlinkclock import spice

ROOT = spice.ROOT
RAMP = 2e-6
SETTLE = 20e-6

# Consumer diodes, copied from the consuming cells' own bias inputs
LOADS = (
    ("icp_ref", "w=8 l=2", 2.32, 16.58),
    ("ib_reg", "w=10 l=1", 2.9, 20.58),
    ("ib_pfd", "w=1 l=0.5", 0.29, 2.58),
    ("ib_buf", "w=2 l=0.5", 0.58, 4.58),
    ("ib_ring", "w=2 l=4", 0.58, 4.58),
)
CURRENTS = ("icp_ref", "ib_reg", "ib_pfd", "ib_buf")


def netlist(header, cells, supply, enable, psel0, psel1):
    lines = [
        "* bias bench",
        f".include {header}",
        f".include {cells}",
        f"vvdd      vdd     0  {supply}",
        f"ven       en      0  {enable}",
        f"vpsel0    psel0   0  {psel0}",
        f"vpsel1    psel1   0  {psel1}",
        "Xbias     vdd 0 en vref node_icp_ref node_ib_reg node_ib_pfd node_ib_buf psel0 psel1 vpreset node_ib_ring kc_bias",
        "Cpreset   vpreset 0  50f",
    ]
    for name, size, area, perimeter in LOADS:
        lines.append(f"vm_{name:<8} node_{name} load_{name} 0")
        lines.append(f"Xd_{name:<8} load_{name} load_{name} 0 0 sky130_fd_pr__nfet_01v8 {size} "
                     f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    return lines


def values(log, names):
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0] in names:
            found[parts[0]] = float(parts[2])
    missing = [n for n in names if n not in found]
    if missing:
        raise spice.SimulationError(f"missing values: {', '.join(missing)}")
    return found


def static(corner, rundir, vdd):
    """Operating points for each psel code and with en low."""
    header = spice.corner_header(rundir, corner)
    cells = spice.cells_netlist(rundir, ["kc_bias"])
    lines = netlist(header, cells, vdd, vdd, 0, 0)
    lines += [".control", "op"]
    lines += [f"let {name}_ua = i(vm_{name})*1e6" for name in CURRENTS]
    lines += ["let vref_v = v(vref)", "let vmid_v = v(vpreset)", "let supply_ma = -i(vvdd)*1e3",
              "print " + " ".join(f"{n}_ua" for n in CURRENTS) + " vref_v vmid_v supply_ma",
              f"alter vpsel0 dc={vdd}", "op", "let vlow_v = v(vpreset)", "print vlow_v",
              "alter vpsel0 dc=0", f"alter vpsel1 dc={vdd}", "op", "let vhigh_v = v(vpreset)", "print vhigh_v",
              "alter vpsel1 dc=0", "alter ven dc=0", "op",
              "let off_ua = (-i(vvdd))*1e6", "let off_vref = v(vref)", "let off_vpreset = v(vpreset)",
              "print off_ua off_vref off_vpreset",
              ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", rundir, "static")
    names = [f"{n}_ua" for n in CURRENTS] + ["vref_v", "vmid_v", "supply_ma", "vlow_v", "vhigh_v",
                                             "off_ua", "off_vref", "off_vpreset"]
    return values(log, names)


def startup(corner, rundir, vdd):
    """vdd ramp from 0 V with en tied to vdd; currents and presets at the end."""
    header = spice.corner_header(rundir, corner)
    cells = spice.cells_netlist(rundir, ["kc_bias"])
    ramp = f"pwl(0 0 {RAMP:.3e} {vdd})"
    lines = netlist(header, cells, ramp, ramp, 0, 0)
    lines += [".option method=trap",
              ".control",
              f"tran 20n {SETTLE:.3e} uic",
              "wrdata startup.txt " + " ".join(f"i(vm_{n})" for n in CURRENTS) + " v(vref) v(vpreset)",
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", rundir, "startup")
    columns = list(CURRENTS) + ["vref", "vpreset"]
    return spice.read_wrdata(rundir / "startup.txt", columns)


def settle_time(time, trace, final, tolerance):
    """Last time the trace was outside final -+ tolerance."""
    outside = np.where(np.abs(trace - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(trace) - 1:
        return float("inf")
    return float(time[outside[-1] + 1])


def main():
    parser = argparse.ArgumentParser(description="kc_bias bench")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    args = parser.parse_args()
    rundir = ROOT / "build" / "runs" / "bias" / args.corner
    rundir.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_vdd(args.corner)

    try:
        point = static(args.corner, rundir, vdd)
        wave = startup(args.corner, rundir, vdd)
    except spice.SimulationError as error:
        print(f"# failed: {error}", file=sys.stderr)
        return 1

    # Start-up: each output within 2 % of its operating point, presets within 5 mV
    time = wave["time"]
    settled = []
    for name in CURRENTS:
        final = point[f"{name}_ua"] * 1e-6
        settled.append(settle_time(time, wave[name], final, 0.02 * final))
    settled.append(settle_time(time, wave["vref"], point["vref_v"], 5e-3))
    settled.append(settle_time(time, wave["vpreset"], point["vmid_v"], 5e-3))
    startup_us = max(settled) * 1e6

    icp = point["icp_ref_ua"]
    step_low = (point["vmid_v"] - point["vlow_v"]) * 1e3
    step_high = (point["vhigh_v"] - point["vmid_v"]) * 1e3
    figures = {
        "icp_ref_ua": icp,
        "ib_reg_ua": point["ib_reg_ua"],
        "ib_pfd_ua": point["ib_pfd_ua"],
        "ib_buf_ua": point["ib_buf_ua"],
        "vref_v": point["vref_v"],
        "vref_ratio": point["vref_v"] / vdd,
        "vpreset_mid_v": point["vmid_v"],
        "vpreset_low_v": point["vlow_v"],
        "vpreset_high_v": point["vhigh_v"],
        "step_low_mv": step_low,
        "step_high_mv": step_high,
        "step_over_icp_kohm": (step_low + step_high) / 2 / icp,
        "step_over_vdd": (step_low + step_high) / 2e3 / vdd,
        "power_mw": point["supply_ma"] * vdd,
        "off_current_ua": point["off_ua"],
        "off_vref_v": point["off_vref"],
        "off_vpreset_v": point["off_vpreset"],
        "startup_us": startup_us,
        "startup_ok": 1 if np.isfinite(startup_us) else 0,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if figures["startup_ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
