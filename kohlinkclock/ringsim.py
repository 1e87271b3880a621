# ------------------------------------------------------------------------------
# ringsim.py  Ring runs at band and control-voltage points
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from kohlinkclock import spice

SETTLE = 4e-9
CELLS = ["kc_bias", "kc_ring", "kc_prescaler", "kc_buffer", "kc_regulator"]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def supply_lines(vdd, ideal_vreg=None):
    """Bias, supply and rail of the ring; an ideal vreg only when asked."""
    lines = [
        f"vvdd      vdd    0      {vdd}",
        f"ven       en     0      {vdd}",
        "vpsel0    psel0  0      0",
        "vpsel1    psel1  0      0",
        "Xbias     vdd 0 en vref icp_ref ib_reg ib_pfd ib_buf psel0 psel1 vpreset kc_bias",
        "* Consumer diodes",
        "Xdicp     icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xdpfd     ib_pfd  ib_pfd  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]
    if ideal_vreg is None:
        lines.append("Xreg      vdd 0 en vref ib_reg en en vreg kc_regulator")
    else:
        lines += [
            "Xdreg     ib_reg  ib_reg  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"vvreg     vreg   0      {ideal_vreg:.6g}",
        ]
    return lines


def ring_lines():
    """Ring with its loads; the meter source carries the ring's own rail current."""
    lines = [
        "vmeter    vreg   vring_supply 0",
        "vctrl     vctrl  0      0.8",
    ]
    lines += [f"vband{k}    band{k}  0      0" for k in range(5)]
    lines += [
        "Xring     vring_supply 0 vctrl band0 band1 band2 band3 band4 outp outn kc_ring",
        "Xpre      vreg 0 outp outn prescaled kc_prescaler",
        "Cpre      prescaled 0 25f",
        "Xbuf      vreg vdd 0 ib_buf outp outn clk_out kc_buffer",
        "Cclk      clk_out 0 200f",
        "* Start from a kick",
        ".ic v(Xring.p1)=0 v(Xring.n1)=1",
        ".option method=trap",
    ]
    return lines


def band_frequency_guess(band):
    """Upper estimate of a band's frequency in MHz, for the time step only."""
    return 1500.0 / (1 + 0.075 * band)


def tran_line(band):
    """About 50 steps a cycle at the band's top, and 4 ns of settling plus 8 cycles at its bottom."""
    high = band_frequency_guess(band) * 1e6
    step = 1 / (50 * high)
    stop = SETTLE + 8 / (0.7 * high)
    return f"tran {step:.3e} {stop:.3e} 0 {step:.3e}"


def sweep_deck(header, cells, vdd, points, ideal_vreg=None):
    """One deck running every (band, vctrl) point as its own transient."""
    lines = ["* ring sweep", f".include {header}", f".include {cells}"]
    lines += supply_lines(vdd, ideal_vreg)
    lines += ring_lines()
    lines += [".control"]
    for index, (band, vctrl) in enumerate(points):
        for k in range(5):
            lines.append(f"alter vband{k} dc={vdd if band >> k & 1 else 0}")
        lines.append(f"alter vctrl dc={vctrl:.5f}")
        lines.append(tran_line(band))
        lines.append(f"wrdata wave{index}.txt v(outp) v(outn) i(vmeter)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def oscillation(path):
    """Frequency, swing, common mode and ring current after the settling time."""
    data = spice.read_wrdata(path, ["outp", "outn", "current"])
    time = data["time"]
    keep = time > SETTLE
    t = time[keep]
    diff = data["outp"][keep] - data["outn"][keep]
    rising = np.where((diff[:-1] < 0) & (diff[1:] >= 0))[0]
    if len(rising) < 4:
        raise spice.SimulationError(f"{path}: ring did not oscillate ({len(rising)} edges)")
    crossings = t[rising] - diff[rising] * (t[rising + 1] - t[rising]) / (diff[rising + 1] - diff[rising])
    periods = np.diff(crossings)
    if periods.max() > 1.05 * periods.min():
        raise spice.SimulationError(f"{path}: period not settled ({periods.min():.3e} to {periods.max():.3e} s)")
    window = (t >= crossings[0]) & (t <= crossings[-1])
    outp = data["outp"][keep][window]
    outn = data["outn"][keep][window]
    current = data["current"][keep][window]
    return {
        "f_mhz": (len(crossings) - 1) / (crossings[-1] - crossings[0]) / 1e6,
        "high_v": float(outp.max()),
        "low_v": float(outp.min()),
        "cm_v": float(np.mean((outp + outn) / 2)),
        "current_ma": float(np.mean(current)) * 1e3,
    }


def run_points(corner, rundir, points, name, vdd, ideal_vreg=None, temp=None):
    """Oscillation figures at each (band, vctrl) point, in one ngspice run."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(rundir, corner, temp=temp)
    cells = spice.cells_netlist(rundir, CELLS)
    spice.run(sweep_deck(header, cells, vdd, points, ideal_vreg), rundir, name)
    results = []
    for index in range(len(points)):
        path = rundir / f"wave{index}.txt"
        results.append(oscillation(path))
        path.unlink()
    return results


def measure_vmid(corner, rundir, vdd, temp=None):
    """vpreset for the three psel codes, and the rail, from kc_bias."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(rundir, corner, temp=temp)
    cells = spice.cells_netlist(rundir, CELLS)
    lines = ["* vmid", f".include {header}", f".include {cells}"]
    lines += supply_lines(vdd)
    lines += [
        ".control",
        "op", "let vmid = v(vpreset)", "let vsupply = v(vreg)", "print vmid vsupply",
        f"alter vpsel0 dc={vdd}", "op", "let vlow = v(vpreset)", "print vlow",
        "alter vpsel0 dc=0", f"alter vpsel1 dc={vdd}", "op", "let vhigh = v(vpreset)", "print vhigh",
        ".endc",
        ".end",
    ]
    log = spice.run("\n".join(lines) + "\n", rundir, "vmid")
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0] in ("vmid", "vlow", "vhigh", "vsupply"):
            values[parts[0]] = float(parts[2])
    if len(values) != 4:
        raise spice.SimulationError(f"vmid run gave only {sorted(values)}")
    return values


# ------------------------------------------------------------------------------
# Calibration on the ring's own runs
# ------------------------------------------------------------------------------

def find_band(corner, n, rundir, temp=None):
    """The sequencer's calibration, with each count taken from a ring run at that point."""
    from kohlinkclock import calibration

    rundir = Path(rundir)
    vdd = spice.corner_vdd(corner)
    vmid = measure_vmid(corner, rundir / "vmid", vdd, temp)["vmid"]
    measured = {}

    def frequency(band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in measured:
            result = run_points(corner, rundir / "search", [(band, vctrl)], f"point{len(measured)}", vdd, temp=temp)
            measured[key] = result[0]["f_mhz"] * 1e6
        return measured[key]

    result = calibration.calibrate(frequency, n, vmid)
    return {"calibration": result, "band": result.band, "trim": result.trim, "vmid": vmid,
            "gain_hz_per_v": result.gain_hz_per_v, "gain_mhz_per_v": result.gain_hz_per_v / 1e6,
            "f_vmid_mhz": frequency(result.band, vmid) / 1e6, "target_mhz": n * 50.0,
            "searched": {b: f / 1e6 for (b, v), f in sorted(measured.items()) if v == round(vmid, 6)}}
