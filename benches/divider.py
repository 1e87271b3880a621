#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# divider.py  Prescaler and counter edge count, delay and power
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kohlinkclock import measure, spice  # noqa: E402

ROOT = spice.ROOT

# Operating points and counter codes (nsel0, nsel1)
MODULUS_CODES = {6: (0, 0), 7: (1, 0), 8: (0, 1)}
POINTS = ((600e6, 6), (700e6, 7), (800e6, 8))
POWER_POINT = 800e6

# Prescaler input sweep; 1.8 GHz is the fastest band at vmid + 0.15 V at fast
SWEEP_GHZ = (0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4)
REQUIRED_TOP_GHZ = 1.8

# Run length in divider cycles
SETTLE_CYCLES = 3
COUNT_CYCLES = 8
STEPS_PER_CYCLE = 50

# Stand-in ring outputs: 1 kOhm source, 60 ps edges, common mode 0.8 V
SOURCE_OHMS = 1e3
EDGE = 60e-12
SWINGS = {"full": (0.3, 1.3), "small": (0.5, 1.1)}

# Rail ramp, as the regulator's soft-start leaves it
RAMP_START_V = 1.2
RAMP_TIME = 200e-9
RAMP_DELAY = 20e-9

# Loads of the next stages when their cells are absent
PFD_LOAD = "5f"
LOGIC_LOAD = "5f"

# Ring stand-in settings when cells/kc_ring.sp drives the dividers
VMID = 0.8
TOP_STEP = 0.15


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def cell_present(name):
    return (ROOT / "cells" / f"{name}.sp").exists()


def add_drive_arguments(parser):
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--drive", choices=("auto", "standin", "ring"), default="auto")
    parser.add_argument("--swing", choices=sorted(SWINGS), default="full")


def drive_and_rundir(args, bench):
    """Resolved drive and this bench's run folder for the corner, drive and swing."""
    drive = args.drive
    if drive == "auto":
        drive = "ring" if cell_present("kc_ring") else "standin"
    suffix = "" if drive == "standin" and args.swing == "full" else f"_{drive}_{args.swing}"
    rundir = ROOT / "build" / "runs" / bench / (args.corner + suffix)
    rundir.mkdir(parents=True, exist_ok=True)
    return drive, rundir


def ps(seconds):
    """Time in ps, rounded so that pulse breakpoints stay apart."""
    return f"{seconds * 1e12:.1f}p"


def standin_source(freq, swing):
    low, high = SWINGS[swing]
    period = 1 / freq
    width = period / 2 - EDGE
    times = " ".join(ps(x) for x in (0, EDGE, EDGE, width, period))
    return "\n".join([
        "* Stand-in ring outputs",
        f"Vsp  sp  0 pulse({low} {high} {times})",
        f"Vsn  sn  0 pulse({high} {low} {times})",
        f"Rsp  sp  inp {SOURCE_OHMS}",
        f"Rsn  sn  inn {SOURCE_OHMS}",
    ])


def ring_source(band, vctrl, vdd, buffer_supply=True):
    lines = ["* Ring with bench control voltage and band code",
             "Xring vring_in vss vctrl band0 band1 band2 band3 band4 inp inn ib_ring kc_ring",
             "* Reference current of the ring's fixed share, as kc_bias gives it at tt",
             "Iib_ring vdd_ring ib_ring 3.5u",
             f"Vdd_ring vdd_ring 0 {vdd}",
             "Vring_link vreg_node vring_in dc 0",
             f"Vctrl vctrl 0 {vctrl}"]
    for k in range(5):
        lines.append(f"Vband{k} band{k} 0 {vdd if (band >> k) & 1 else 0}")
    if cell_present("kc_buffer"):
        lines += ["* Buffer as the ring's second load",
                  f"Vbufdd vdd_buf 0 {vdd}" if buffer_supply else "Vbufdd vdd_buf vdd 0",
                  "Iib_buf vdd_buf ib_buf 20u",
                  "Vbufreg vreg_buf vreg_node 0",
                  "Xbuffer vreg_buf vdd_buf vss ib_buf inp inn clk_out kc_buffer",
                  "Cclk clk_out 0 200f"]
    return "\n".join(lines)


def deck(header, cells, corner, drive, modulus, stop, max_step, vreg_source):
    vdd = spice.corner_vdd(corner)
    nsel0, nsel1 = MODULUS_CODES[modulus]
    if cell_present("kc_pfd"):
        pfd = ["* Detector as the div load, reference held low",
               "Iib_pfd vdd ib_pfd 10u",
               "Rref ref 0 1k",
               "Xpfd vreg_node vss ref div ib_pfd up rst kc_pfd"]
    else:
        pfd = [f"Cpfd div 0 {PFD_LOAD}"]
    return "\n".join([
        "* Prescaler and counter",
        f".include {header}",
        f".include {cells}",
        ".option method=trap",
        "",
        f"Vdd  vdd 0 {vdd}",
        "Vss  vss 0 0",
        vreg_source,
        "Vpre vreg_pre vreg_node 0",
        "Vcnt vreg_cnt vreg_node 0",
        f"Vnsel0 nsel0 0 {vdd * nsel0}",
        f"Vnsel1 nsel1 0 {vdd * nsel1}",
        "",
        drive,
        "",
        "Xprescaler vreg_pre vss inp inn prescaled kc_prescaler",
        "Xcounter vreg_cnt vdd vss prescaled nsel0 nsel1 div div_vdd kc_counter",
        *pfd,
        f"Clogic div_vdd 0 {LOGIC_LOAD}",
        "",
        f".tran {ps(max_step)} {ps(stop)} 0 {ps(max_step)}",
        ".control",
        "run",
        "wrdata divider.txt v(inp) v(inn) v(div) v(div_vdd) v(vreg_node) i(Vpre) i(Vcnt) i(Vdd)",
        ".endc",
        ".end",
        "",
    ])


WAVES = ["inp", "inn", "div", "div_vdd", "vreg", "ipre", "icnt", "idd"]


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def count_edges(wave, modulus):
    """Input rising edges between successive div rising edges after settling."""
    time = wave["time"]
    differential = wave["inp"] - wave["inn"]
    inputs = measure.crossings(time, differential, 0.0, "rise")
    divs = measure.crossings(time, wave["div"] - 0.5 * wave["vreg"], 0.0, "rise")
    if divs.size < SETTLE_CYCLES + 3:
        return False, inputs, divs
    divs = divs[SETTLE_CYCLES:]
    counts = [int(np.sum((inputs > a) & (inputs <= b))) for a, b in zip(divs[:-1], divs[1:])]
    return all(c == 2 * modulus for c in counts), inputs, divs


def div_delay(inputs, divs, period):
    """Last input edge to each div rising edge; the mean and the spread."""
    delays = []
    for edge in divs:
        earlier = inputs[inputs < edge]
        if earlier.size == 0:
            continue
        delays.append(edge - earlier[-1])
    delays = np.array(delays)
    if delays.size == 0 or np.any(delays > 0.95 * period):
        raise BenchError("div edge is more than one input period from its input edge")
    return float(np.mean(delays)), float(np.ptp(delays))


def rise_time(wave, low_frac=0.1, high_frac=0.9):
    """Mean 10 to 90 % rise of div."""
    time = wave["time"]
    top = float(np.median(wave["vreg"]))
    low = measure.crossings(time, wave["div"], low_frac * top, "rise")
    high = measure.crossings(time, wave["div"], high_frac * top, "rise")
    pairs = [h - l for l in low for h in high[high > l][:1] if h - l < 1e-9]
    if not pairs:
        raise BenchError("no div rise found")
    return float(np.mean(pairs))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(rundir, header, cells, corner, name, freq, modulus, swing="full",
             ramp=False, ring=None):
    vreg = spice.corner_vdd(corner) * 5 / 6
    div_period = 2 * modulus / freq
    if ramp:
        stop = RAMP_DELAY + RAMP_TIME + (SETTLE_CYCLES + 2) * div_period
        vreg_source = (f"Vreg vreg_node 0 pwl(0 {RAMP_START_V} {RAMP_DELAY} {RAMP_START_V} "
                       f"{RAMP_DELAY + RAMP_TIME} {vreg})")
    else:
        stop = (SETTLE_CYCLES + COUNT_CYCLES + 1) * div_period
        vreg_source = f"Vreg vreg_node 0 {vreg}"
    if ring is None:
        drive = standin_source(freq, swing)
        max_step = 1 / freq / STEPS_PER_CYCLE
    else:
        band, vctrl, ring_freq = ring
        drive = ring_source(band, vctrl, spice.corner_vdd(corner))
        max_step = 1 / ring_freq / STEPS_PER_CYCLE
        stop = (SETTLE_CYCLES + COUNT_CYCLES + 1) * 2 * modulus / ring_freq
        if ramp:
            stop += RAMP_DELAY + RAMP_TIME
    run_dir = Path(rundir) / name
    run_dir.mkdir(parents=True, exist_ok=True)
    spice.run(deck(header, cells, corner, drive, modulus, stop, max_step, vreg_source),
              run_dir, "divider")
    return spice.read_wrdata(run_dir / "divider.txt", WAVES)


def mean_current(wave, key, start, stop):
    return measure.mean_power(wave["time"], -wave[key], 1.0, start, stop)


def ring_frequency(rundir, header, cells, corner, band, vctrl):
    """Free-running ring frequency for one band and control voltage."""
    vdd = spice.corner_vdd(corner)
    text = "\n".join([
        "* Ring frequency",
        f".include {header}",
        f".include {cells}",
        ".option method=trap",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vreg vreg_node 0 {vdd * 5 / 6}",
        ring_source(band, vctrl, vdd),
        ".tran 10p 40n 0 10p",
        ".control",
        "run",
        "wrdata ring.txt v(inp) v(inn)",
        ".endc",
        ".end",
        "",
    ])
    run_dir = Path(rundir) / f"ring_b{band}_{vctrl:.3f}"
    spice.run(text, run_dir, "ring")
    wave = spice.read_wrdata(run_dir / "ring.txt", ["inp", "inn"])
    edges = measure.crossings(wave["time"], wave["inp"] - wave["inn"], 0.0, "rise")
    edges = edges[edges > 10e-9]
    if edges.size < 3:
        raise BenchError(f"ring does not oscillate in band {band} at {vctrl} V")
    return (edges.size - 1) / (edges[-1] - edges[0])


def ring_band(rundir, header, cells, corner, target):
    """Band nearest the target at vmid, by binary search (a higher code is slower)."""
    low, high = 0, 31
    best = None
    while low <= high:
        band = (low + high) // 2
        freq = ring_frequency(rundir, header, cells, corner, band, VMID)
        if best is None or abs(freq - target) < abs(best[2] - target):
            best = (band, VMID, freq)
        if freq > target:
            low = band + 1
        else:
            high = band - 1
    return best


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    add_drive_arguments(parser)
    args = parser.parse_args()

    drive, rundir = drive_and_rundir(args, "divider")
    header = spice.corner_header(rundir, args.corner)
    names = ["kc_prescaler", "kc_counter"] + [n for n in ("kc_pfd", "kc_ring", "kc_buffer")
                                               if cell_present(n)]
    cells = spice.cells_netlist(rundir, names)
    vdd = spice.corner_vdd(args.corner)
    print(f"divider bench: corner {args.corner}, drive {drive}, swing {args.swing}", file=sys.stderr)

    # Operating points
    all_ok = True
    figures = {}
    for freq, modulus in POINTS:
        ring = ring_band(rundir, header, cells, args.corner, freq) if drive == "ring" else None
        wave = simulate(rundir, header, cells, args.corner, f"op_{modulus}", freq, modulus,
                        args.swing, ring=ring)
        actual = ring[2] if ring else freq
        ok, inputs, divs = count_edges(wave, modulus)
        all_ok &= ok
        delay, spread = div_delay(inputs, divs, 1 / actual)
        tag = int(round(freq / 1e6))
        figures[f"div_delay_{tag}_ps"] = delay * 1e12
        figures[f"div_delay_spread_{tag}_ps"] = round(spread * 1e12, 2)
        if freq == POWER_POINT:
            figures["div_period_ns"] = float(np.mean(np.diff(divs))) * 1e9
            figures["div_delay_ps"] = delay * 1e12
            figures["div_rise_ps"] = rise_time(wave) * 1e12
            start, stop = divs[0], divs[-1]
            prescaler = mean_current(wave, "ipre", start, stop)
            counter = mean_current(wave, "icnt", start, stop)
            shifter = mean_current(wave, "idd", start, stop)
            figures["prescaler_ua"] = prescaler * 1e6
            figures["counter_ua"] = (counter + shifter) * 1e6
            figures["power_mw"] = (prescaler + counter + shifter) * vdd * 1e3
            if drive == "ring":
                figures["ring_mhz"] = actual / 1e6

    # Prescaler input sweep at N = 16
    top = 0.0
    sweep_ok = True
    if drive == "standin":
        for ghz in SWEEP_GHZ:
            wave = simulate(rundir, header, cells, args.corner, f"sweep_{ghz:.1f}",
                            ghz * 1e9, 8, args.swing)
            ok = count_edges(wave, 8)[0]
            if ok and sweep_ok:
                top = ghz
            sweep_ok &= ok
            if ghz <= REQUIRED_TOP_GHZ:
                all_ok &= ok
    else:
        ring = (0, VMID + TOP_STEP, ring_frequency(rundir, header, cells, args.corner, 0,
                                                   VMID + TOP_STEP))
        wave = simulate(rundir, header, cells, args.corner, "top", ring[2], 8, ring=ring)
        ok = count_edges(wave, 8)[0]
        all_ok &= ok
        top = ring[2] / 1e9 if ok else 0.0
        figures["top_band_ghz"] = ring[2] / 1e9
    figures["max_input_ghz"] = top

    # Rail ramp at 800 MHz and at the top of the required range
    ramp_ok = True
    for freq, name in ((POWER_POINT, "ramp_800"), (REQUIRED_TOP_GHZ * 1e9, "ramp_top")):
        if drive == "ring":
            if name == "ramp_top":
                ring = (0, VMID + TOP_STEP, figures["top_band_ghz"] * 1e9)
            else:
                ring = ring_band(rundir, header, cells, args.corner, freq)
        else:
            ring = None
        wave = simulate(rundir, header, cells, args.corner, name, freq, 8, args.swing,
                        ramp=True, ring=ring)
        ramp_ok &= count_edges(wave, 8)[0]
    all_ok &= ramp_ok

    figures["edges_ok"] = int(all_ok)
    figures["ramp_edges_ok"] = int(ramp_ok)
    for key in ("edges_ok", "ramp_edges_ok", "div_period_ns", "div_delay_ps", "div_rise_ps",
                "max_input_ghz", "power_mw", "prescaler_ua", "counter_ua"):
        print(f"{key} = {figures.pop(key):.4g}")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, BenchError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(2)
