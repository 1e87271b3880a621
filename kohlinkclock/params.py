# ------------------------------------------------------------------------------
# params.py  Loop model parameters from block runs at a corner
# ------------------------------------------------------------------------------

"""Every figure here is simulated at the corner each time it is asked for; nothing is cached.

In a signoff run the header and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST through
kohlinkclock.spice. Noise runs use the default solver, because KLU breaks .noise.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from kohlinkclock import calibration, measure, model, ringsim, spice

CELLS = ["kc_bias", "kc_regulator", "kc_pfd", "kc_pump", "kc_filter", "kc_ring", "kc_prescaler",
         "kc_counter", "kc_buffer"]
NS = (12, 14, 16)

# Sign-off runs the settling and ten-cycle runs at one N a corner: 16 at tt, where power
# is stated at 800 MHz, and elsewhere the N whose figures lay nearest their limits when
# every N ran at every corner, so that each N runs at one corner at least
CORNER_N = {"tt": 16, "slow": 14, "fast": 16, "slow_cold": 12, "fast_hot": 16}


def corner_n(corner):
    return CORNER_N.get(corner, max(NS))

# Ring points about vmid for the chosen bands, and the rail step
CURVE_OFFSETS_V = (-0.15, 0.15)
RAIL_STEP_V = 0.02

# Detector run
REF_PERIOD_S = 1 / calibration.REF_HZ
EDGE_S = 80e-12
SOURCE_OHM = 200
DIV_LAG_S = 2e-9

# Holding resistor for AC and noise runs: far above the filter's impedance at 10 kHz
HOLD_OHM = 1e9

# Transient decks use KLU, which gives the default solver's figures within their numerical
# noise in about four fifths of the time. Noise and AC decks keep the default, because KLU
# breaks .noise
TRAN_OPTIONS = ".option method=trap klu"


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def _bits(value):
    return [(value >> k) & 1 for k in range(calibration.BAND_BITS)]


def _supply(vdd, drop=()):
    """kc_bias and kc_regulator as the ring runs use them, less the named consumer diodes."""
    return [line for line in ringsim.supply_lines(vdd) if line.split()[0] not in drop]


def _pump_line(name, up, rst, trim_nodes, vctrl, enable="pump_en"):
    return (f"X{name} vdd vreg 0 {up} {rst} icp_ref {' '.join(trim_nodes)} {enable} preset vpreset "
            f"{vctrl} kc_pump")


def _static_pulses():
    """UP and RST held at vreg or ground, chosen by vup_on and vrst_on (0 or 1)."""
    return ["vup_on up_on 0 0", "vrst_on rst_on 0 0",
            "bup up 0 v = v(vreg) * v(up_on)", "brst rst 0 v = v(vreg) * v(rst_on)"]


def _trim_sources(code, vdd, prefix="trim"):
    lines = [f"v{prefix}{k} {prefix}{k} 0 {vdd if bit else 0}" for k, bit in enumerate(_bits(code))]
    return lines, [f"{prefix}{k}" for k in range(calibration.BAND_BITS)]


def _ring_lines(band, vctrl, vdd):
    """The ring runs' ring with its loads, at one band, without its control source."""
    lines = []
    for line in ringsim.ring_lines():
        word = line.split()[0].lower() if line.split() else ""
        if word == "vctrl":
            continue
        if word.startswith("vband"):
            k = int(word[5:])
            line = f"vband{k}    band{k}  0      {vdd if band >> k & 1 else 0}"
        if word == ".ic" or word == ".option":
            continue
        lines.append(line)
    return lines


def _deck(title, corner, rundir, body, control):
    header = spice.corner_header(rundir, corner)
    cells = spice.cells_netlist(rundir, CELLS)
    return "\n".join([f"* {title}", f".include {header}", f".include {cells}", *body,
                      ".control", *control, ".endc", ".end"]) + "\n"


def cell_views(path, names=CELLS):
    """'extracted' or 'schematic' for each named cell of a cells netlist.

    signoff writes a drawn cell's subcircuit under a comment line '* NAME, extracted by ...',
    so the line just above each .subckt tells which netlist a bench simulated.
    """
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no cells netlist {path}")
    views = {}
    previous = ""
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in names:
            if words[1] in views:
                raise spice.SimulationError(f"{path} defines {words[1]} twice")
            extracted = previous.startswith("*") and previous[1:].strip().startswith(f"{words[1]}, extracted")
            views[words[1]] = "extracted" if extracted else "schematic"
        if line.strip():
            previous = line.strip()
    missing = [name for name in names if name not in views]
    if missing:
        raise spice.SimulationError(f"{path} holds no subcircuit {', '.join(missing)}")
    return views


def view_words(views):
    """Plain words for the netlists of a run, for plot titles: 'extracted pump, schematic blocks'."""
    extracted = [name.removeprefix("kc_") for name, view in views.items() if view == "extracted"]
    if not views:
        raise spice.SimulationError("no cells to describe")
    if not extracted:
        return "schematic blocks"
    if len(extracted) == len(views):
        return "extracted blocks"
    return f"extracted {', '.join(extracted)}, schematic blocks"


def _printed(log, names):
    """Values of 'name = value' lines that a deck printed; every name must be there."""
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0] in names:
            values[parts[0]] = float(parts[2])
    missing = [n for n in names if n not in values]
    if missing:
        raise spice.SimulationError(f"run printed no {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Ring tuning
# ------------------------------------------------------------------------------

@dataclass
class Tuning:
    """Ring frequency: the searched bands at vmid, and whole curves for the bands that were chosen."""
    vmid_v: float
    at_vmid: dict = field(default_factory=dict)
    curves: dict = field(default_factory=dict)

    def __call__(self, band, vctrl):
        if band in self.curves:
            volts, hertz = self.curves[band]
            if vctrl < volts[0]:
                return float(hertz[0] + (vctrl - volts[0]) * (hertz[1] - hertz[0]) / (volts[1] - volts[0]))
            if vctrl > volts[-1]:
                return float(hertz[-1] + (vctrl - volts[-1]) * (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2]))
            return float(interpolate.pchip_interpolate(volts, hertz, vctrl))
        if abs(vctrl - self.vmid_v) < 1e-9 and band in self.at_vmid:
            return self.at_vmid[band]
        raise model.ModelError(f"band {band} was not run at {vctrl:.3f} V")


def ring_tuning(corner, rundir, ns=NS, extra_bands=()):
    """vmid, the band search for every N with one ring run a search step, then the chosen bands' curves.

    Each step of the five-step search runs the bands that the N values ask for in one deck,
    so the search costs five short runs rather than all 32 bands.
    """
    rundir = Path(rundir)
    vdd = spice.corner_vdd(corner)
    supply = ringsim.measure_vmid(corner, rundir / "vmid", vdd)
    vmid = supply["vmid"]
    tuning = Tuning(vmid)
    currents = {}
    codes = {n: 0 for n in ns}
    hits = set()

    # One operating point at the first trial starts every later ring run's operating point
    start = ringsim.start_state(corner, rundir / "start", (1 << (calibration.BAND_BITS - 1), vmid), vdd)

    for bit in reversed(range(calibration.BAND_BITS)):
        trials = sorted({codes[n] | (1 << bit) for n in ns} - set(tuning.at_vmid))
        if trials:
            results = ringsim.run_points(corner, rundir / "search", [(b, vmid) for b in trials], f"search{bit}", vdd,
                                         start=start)
            for band, result in zip(trials, results):
                tuning.at_vmid[band] = result["f_mhz"] * 1e6
                currents[(band, vmid)] = result["current_ma"] * 1e-3
        for n in ns:
            trial = codes[n] | (1 << bit)
            count = calibration.divider_count(tuning.at_vmid[trial], n, calibration.SEARCH_CYCLES)
            if count >= calibration.target_count():
                codes[n] = trial
                hits.add(n)

    # Check counts: the band after the last accepted trial, or band 0 where no trial was accepted
    checks = {min(codes[n] + 1, calibration.BANDS - 1) if n in hits else 0 for n in ns}
    checks = sorted(checks - set(tuning.at_vmid))
    if checks:
        results = ringsim.run_points(corner, rundir / "search", [(b, vmid) for b in checks], "check", vdd,
                                     start=start)
        for band, result in zip(checks, results):
            tuning.at_vmid[band] = result["f_mhz"] * 1e6
            currents[(band, vmid)] = result["current_ma"] * 1e-3

    def count_at(n):
        return lambda band: calibration.divider_count(tuning.at_vmid[band], n, calibration.SEARCH_CYCLES)
    codes = {n: calibration.band_search(count_at(n))[0] for n in ns}
    chosen = sorted(set(codes.values()) | set(extra_bands))
    points = [(band, vmid + offset) for band in chosen for offset in CURVE_OFFSETS_V]
    points += [(band, vmid) for band in chosen if band not in tuning.at_vmid]
    results = ringsim.run_points(corner, rundir / "curves", points, "curves", vdd, start=start)
    measured = {(band, round(v, 6)): r for (band, v), r in zip(points, results)}
    for (band, v), result in measured.items():
        currents[(band, v)] = result["current_ma"] * 1e-3
        if abs(v - round(vmid, 6)) < 1e-9:
            tuning.at_vmid[band] = result["f_mhz"] * 1e6
    for band in chosen:
        volts = [vmid] + [vmid + o for o in CURVE_OFFSETS_V]
        hertz = [tuning.at_vmid[band]] + [measured[(band, round(vmid + o, 6))]["f_mhz"] * 1e6 for o in CURVE_OFFSETS_V]
        order = np.argsort(volts)
        volts, hertz = np.array(volts)[order], np.array(hertz)[order]
        if np.any(np.diff(hertz) <= 0):
            raise spice.SimulationError(f"band {band} frequency does not rise with vctrl: {hertz / 1e6}")
        tuning.curves[band] = (volts, hertz)
    return tuning, supply, currents


def rail_sensitivity(corner, rundir, points, rail_v):
    """Ring frequency against its rail, from an ideal rail stepped about the regulator's output."""
    vdd = spice.corner_vdd(corner)
    runs = [ringsim.run_points(corner, Path(rundir) / f"rail{sign:+d}", points, f"rail{sign:+d}", vdd,
                               ideal_vreg=rail_v + sign * RAIL_STEP_V) for sign in (-1, 1)]
    return [(high["f_mhz"] - low["f_mhz"]) * 1e6 / (2 * RAIL_STEP_V) for low, high in zip(*runs)]


# ------------------------------------------------------------------------------
# Pump currents and detector timing
# ------------------------------------------------------------------------------

def pump_currents(corner, rundir, codes, vctrl):
    """Icp and Irst at each trim code, with Cs held at vctrl and the currents steered onto it."""
    vdd = spice.corner_vdd(corner)
    trims, trim_nodes = _trim_sources(0, vdd)
    body = _supply(vdd, drop=("Xdicp",)) + trims + [
        *_static_pulses(), f"vpump_en pump_en 0 {vdd}", "vpreset preset 0 0",
        f"vctrl vctrl 0 {vctrl:.5f}",
        _pump_line("pump", "up", "rst", trim_nodes, "vctrl"),
        f"vcs xpump.cs 0 {vctrl:.5f}",
    ]
    control = []
    for code in codes:
        for k, bit in enumerate(_bits(code)):
            control.append(f"alter vtrim{k} dc={vdd if bit else 0}")
        control += ["alter vup_on dc=1", "op", f"let icp{code} = i(vcs)", f"print icp{code}",
                    "alter vup_on dc=0", "alter vrst_on dc=1", "op", f"let irst{code} = -i(vcs)",
                    f"print irst{code}", "alter vrst_on dc=0"]
    log = spice.run(_deck("pump currents", corner, rundir, body, control), rundir, "pump_dc")
    values = _printed(log, [f"icp{c}" for c in codes] + [f"irst{c}" for c in codes])
    out = {}
    for code in codes:
        icp, irst = values[f"icp{code}"], values[f"irst{code}"]
        if not (icp > 0 and irst > 0):
            raise spice.SimulationError(f"pump currents at code {code} are {icp:.3e} and {irst:.3e} A")
        out[code] = (icp, irst)
    return out


def detector_timing(corner, rundir, code, vctrl):
    """Reset width, reset delay and switch guard from kc_pfd driving kc_pump and kc_filter."""
    vdd = spice.corner_vdd(corner)
    trims, trim_nodes = _trim_sources(code, vdd)
    high = REF_PERIOD_S / 2 - EDGE_S
    start = 5e-9
    stop = start + REF_PERIOD_S + 12e-9
    body = _supply(vdd, drop=("Xdicp", "Xdpfd")) + trims + [
        f"vpump_en pump_en 0 {vdd}", "vpreset preset 0 0",
        f"vref ref_src 0 pulse(0 {vdd} {start} {EDGE_S} {EDGE_S} {high} {REF_PERIOD_S})",
        f"rref ref_src ref {SOURCE_OHM}",
        f"bdiv div_src 0 v = v(vreg) * v(div_shape)",
        f"vdiv div_shape 0 pulse(0 1 {start + DIV_LAG_S} {EDGE_S} {EDGE_S} {high} {REF_PERIOD_S})",
        f"rdiv div_src div {SOURCE_OHM}",
        "Xpfd vreg 0 ref div ib_pfd up rst preset kc_pfd",
        _pump_line("pump", "up", "rst", trim_nodes, "vctrl"),
        "Xfilter vctrl 0 kc_filter",
        f".ic v(vctrl)={vctrl:.5f} v(xfilter.zero)={vctrl:.5f} v(xpump.cs)={vctrl:.5f} v(xpump.dummy)={vctrl:.5f}",
        TRAN_OPTIONS,
    ]
    control = [f"tran 8p {stop:.4e} 0 12p",
               "wrdata detector.txt v(ref) v(div) v(up) v(rst) v(xpump.sw_open) v(vreg)"]
    rundir = Path(rundir)
    spice.run(_deck("detector timing", corner, rundir, body, control), rundir, "detector")
    wave = spice.read_wrdata(rundir / "detector.txt", ["ref", "div", "up", "rst", "sw_open", "vreg"])
    return detector_figures(wave, vdd, start + REF_PERIOD_S)


def detector_figures(wave, vdd, after):
    """Reset width, reset delay and switch guard, medians over the pulses after a time.

    The model starts UP at the reference edge, so its reset delay is the UP width at zero
    offset: UP's fall after the later input edge less UP's rise after the reference edge.
    """
    time = wave["time"]
    vreg = float(np.median(wave["vreg"]))
    ref_edges = measure.crossings(time, wave["ref"], vdd / 2, "rise")
    div_edges = measure.crossings(time, wave["div"], vreg / 2, "rise")
    up_starts, up_widths = measure.pulses(time, wave["up"], vreg / 2)
    rst_starts, rst_widths = measure.pulses(time, wave["rst"], vreg / 2)
    closes = measure.crossings(time, wave["sw_open"], vreg / 2, "fall")
    keep = rst_starts > after
    up_keep = up_starts > after
    if np.count_nonzero(keep) < 1 or np.count_nonzero(up_keep) < 1:
        raise measure.MeasurementError(f"detector run gave {np.count_nonzero(keep)} reset pulses and "
                                       f"{np.count_nonzero(up_keep)} UP pulses after {after * 1e9:.0f} ns")
    up_starts, up_widths = up_starts[up_keep], up_widths[up_keep]
    up_falls = up_starts + up_widths
    delays = measure.reset_delays(ref_edges, div_edges, up_falls)
    rises = []
    for start in up_starts:
        before = ref_edges[ref_edges < start]
        if before.size == 0:
            raise measure.MeasurementError(f"no reference edge before the UP pulse at {start * 1e9:.2f} ns")
        rises.append(start - before[-1])
    rst_end = rst_starts[keep] + rst_widths[keep]
    guards = []
    for fall in up_falls:
        near = rst_end[np.abs(rst_end - fall) < 2e-9]
        if near.size == 0:
            raise measure.MeasurementError(f"no reset pulse ends near the UP fall at {fall * 1e9:.2f} ns")
        later = max(fall, float(near[0]))
        closing = closes[closes > later - 1e-9]
        if closing.size == 0:
            raise measure.MeasurementError(f"the switch does not close after {later * 1e9:.2f} ns")
        guards.append(float(closing[0]) - later)
    return {"t_rst_s": float(np.median(rst_widths[keep])),
            "reset_delay_s": float(np.median(delays) - np.median(rises)),
            "up_rise_s": float(np.median(rises)), "guard_s": float(np.median(guards))}


# ------------------------------------------------------------------------------
# Filter, sample capacitor and control node noise
# ------------------------------------------------------------------------------

AC_POINTS = "dec 10 1e3 1e9"


def control_node(corner, rundir, band, code, vctrl, noise=True):
    """Impedance of the whole vctrl node (filter, pump with the switch closed, ring input) and,
    with noise, its voltage noise."""
    vdd = spice.corner_vdd(corner)
    trims, trim_nodes = _trim_sources(code, vdd)
    body = _supply(vdd, drop=("Xdicp",)) + trims + [
        *_static_pulses(), f"vpump_en pump_en 0 {vdd}", "vpreset preset 0 0",
        _pump_line("pump", "up", "rst", trim_nodes, "vctrl"),
        "Xfilter vctrl 0 kc_filter",
        f"vhold hold 0 dc {vctrl:.5f} ac 0",
        f"rhold hold vctrl {HOLD_OHM:g} noisy=0",
        "iprobe 0 vctrl dc 0 ac 1",
    ] + _ring_lines(band, vctrl, vdd)
    # The noise run goes first: its operating point does not converge after the AC run
    control = []
    if noise:
        control += [f"noise v(vctrl) vhold {AC_POINTS}", "setplot noise1",
                    "wrdata control_noise.txt onoise_spectrum"]
    control += ["op", f"ac {AC_POINTS}", "wrdata closed.txt v(vctrl)"]
    rundir = Path(rundir)
    spice.run(_deck("control node", corner, rundir, body, control), rundir, "control")
    freqs, z = _impedance(rundir / "closed.txt")
    values = filter_fit(freqs, z)
    values["impedance"] = (freqs, z)
    if noise:
        data = spice.read_wrdata(rundir / "control_noise.txt", ["onoise"])
        values["noise_freqs"] = data["time"]
        values["noise_v2"] = data["onoise"] ** 2
    return values


def _impedance(path):
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no AC file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3:
        raise spice.SimulationError(f"{path} has {data.shape[1]} columns, expected 3")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def node_admittance(freqs, c1_f, r_switch_ohm, cs_f, r_ohm, c2_f):
    """C1, Cs behind the switch resistance, and R in series with C2."""
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    return s * c1_f + 1 / (r_switch_ohm + 1 / (s * cs_f)) + 1 / (r_ohm + 1 / (s * c2_f))


FIT_LOW_HZ = 10e3
FIT_HIGH_HZ = 300e6
FIT_TOLERANCE = 0.05


def filter_fit(freqs, z):
    """C1, switch resistance, Cs, R and C2 fitted to the node's admittance from 10 kHz to 300 MHz.

    The fit starts from several switch resistances and Cs values and keeps the best; it fails
    when the best misses any point by more than 5 % in magnitude or 0.05 rad in phase.
    """
    freqs = np.asarray(freqs, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != z.shape or freqs.size < 10 or not np.all(np.isfinite(z)):
        raise spice.SimulationError("impedance run is short, misshapen or holds NaN")
    keep = (freqs >= FIT_LOW_HZ) & (freqs <= FIT_HIGH_HZ)
    if np.count_nonzero(keep) < 10:
        raise spice.SimulationError("impedance run does not span 10 kHz to 300 MHz")
    f, y = freqs[keep], 1 / z[keep] - 1 / HOLD_OHM
    w = 2 * math.pi * f
    high = float(y[-1].imag / w[-1])
    low = float(y[0].imag / w[0])
    if not (high > 0 and low > high):
        raise spice.SimulationError(f"the node's capacitance is not physical: {high:.3e} F high, {low:.3e} F low")

    def residual(x):
        ratio = node_admittance(f, *np.exp(x)) / y
        return np.r_[np.log(np.abs(ratio)), np.angle(ratio)]

    lower = np.log([1e-16, 1.0, 1e-16, 1.0, 1e-15])
    upper = np.log([1e-9, 1e8, 1e-9, 1e8, 1e-8])
    best = None
    for share_cs in (0.3, 1.0, 3.0):
        for r_switch in (1e3, 4e3, 1.6e4, 6.4e4):
            for r in (5e3, 2e4, 8e4):
                start = np.clip(np.log([high, r_switch, share_cs * high, r, low]), lower + 1e-6, upper - 1e-6)
                fit = optimize.least_squares(residual, start, bounds=(lower, upper))
                if best is None or fit.cost < best.cost:
                    best = fit
    c1, r_switch, cs, r, c2 = np.exp(best.x)
    # The two series branches are interchangeable in the fit; Cs is the smaller capacitor
    if cs > c2:
        r_switch, cs, r, c2 = r, c2, r_switch, cs
    error = float(np.max(np.abs(residual(best.x))))
    if error > FIT_TOLERANCE:
        raise spice.SimulationError(f"the vctrl node does not fit C1, switch, Cs, R and C2 (worst {error:.3f})")
    return {"c1_f": float(c1), "r_switch_ohm": float(r_switch), "cs_f": float(cs), "r_ohm": float(r),
            "c2_f": float(c2), "fit_error": error}


# ------------------------------------------------------------------------------
# Whole set at a corner
# ------------------------------------------------------------------------------

def corner_params(corner, rundir, ns=NS, noise=True, log=None, band=None, trim=None):
    """LoopParams for each N after the sequencer's calibration on this corner's ring runs.

    A band or trim given here replaces the calibration's, for comparison with a loop run
    at those codes.
    """
    rundir = Path(rundir)
    say = log or (lambda text: None)
    tuning, supply, currents = ring_tuning(corner, rundir / "ring", ns, extra_bands=() if band is None else (band,))
    vmid = supply["vmid"]
    calibrations = {n: calibration.calibrate(tuning, n, vmid) for n in ns}
    for result in calibrations.values():
        if band is not None:
            result.band = band
        if trim is not None:
            result.trim = trim
    for n, result in calibrations.items():
        failed = f", failed: {result.reason}" if result.failed else ""
        say(f"N = {n}: band {result.band}, trim {result.trim}{failed}")

    codes = sorted({c.trim for c in calibrations.values()})
    pump = pump_currents(corner, rundir / "pump", codes, vmid)
    main_n = max(ns)
    main = calibrations[main_n]
    timing = detector_timing(corner, rundir / "detector", main.trim, vmid)
    node = control_node(corner, rundir / "node", main.band, main.trim, vmid, noise=noise)
    say(f"detector: t_rst {timing['t_rst_s'] * 1e12:.0f} ps, reset delay {timing['reset_delay_s'] * 1e12:.0f} ps, "
        f"guard {timing['guard_s'] * 1e12:.0f} ps")
    say(f"vctrl node: C1 {node['c1_f'] * 1e15:.0f} fF, Cs {node['cs_f'] * 1e15:.0f} fF behind "
        f"{node['r_switch_ohm'] / 1e3:.1f} kOhm, R {node['r_ohm'] / 1e3:.2f} kOhm, C2 {node['c2_f'] * 1e12:.2f} pF "
        f"(fit within {node['fit_error'] * 100:.1f} %)")

    out = {}
    for n in ns:
        result = calibrations[n]
        icp, irst = pump[result.trim]
        params = model.LoopParams(
            n=n, ref_hz=calibration.REF_HZ, icp_a=icp, irst_a=irst, t_rst_s=timing["t_rst_s"],
            reset_delay_s=timing["reset_delay_s"], cs_f=node["cs_f"], c1_f=node["c1_f"],
            c2_f=node["c2_f"], r_ohm=node["r_ohm"], vmid_v=vmid, window_v=0.25, band=result.band,
            kvco_hz_per_v=0.0, frequency=tuning, trim=result.trim, guard_s=timing["guard_s"],
            r_switch_ohm=node["r_switch_ohm"], calibration=result, source=f"block runs at {corner}")
        params.kvco_hz_per_v = model.gain_at_lock(params)
        out[n] = params
    extras = {"tuning": tuning, "supply": supply, "currents": currents, "node": node, "timing": timing,
              "pump": pump}
    return out, extras


def loop_params(corner, rundir, n=16, noise=False, band=None, trim=None):
    """LoopParams for one N from this corner's block runs, without noise runs unless asked.

    Pass the band and trim of a transistor loop run to compare the two at the same codes.
    """
    params, _ = corner_params(corner, rundir, ns=(n,), noise=noise, band=band, trim=trim)
    return params[n]


# ------------------------------------------------------------------------------
# Noise runs
# ------------------------------------------------------------------------------

NOISE_POINTS = "dec 5 1e3 1e9"


def flicker_and_white(freqs, density, white_at, flicker_at=(1e4, 1e6)):
    """Split a density into a white floor read at white_at and a 1/f part fitted between two points."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.size < 3 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise spice.SimulationError("noise run is short or holds bad values")

    def at(f):
        if not freqs[0] <= f <= freqs[-1]:
            raise spice.SimulationError(f"noise run does not reach {f:.3g} Hz")
        return float(np.exp(np.interp(np.log(f), np.log(freqs), np.log(np.maximum(density, 1e-300)))))

    low, high = flicker_at
    flicker = max(0.0, (at(low) - at(high)) / (1 / low - 1 / high))
    return at(white_at), flicker


def pump_noise(corner, rundir, code, vctrl):
    """Current noise onto Cs with UP on, with the reset sink on, and with both, Cs held at vctrl.

    The run with both on gives the correlation of the two, which share the trim mirror and
    its reference.
    """
    vdd = spice.corner_vdd(corner)
    trims, trim_nodes = _trim_sources(code, vdd)
    body = _supply(vdd, drop=("Xdicp",)) + trims + [
        *_static_pulses(), f"vpump_en pump_en 0 {vdd}", "vpreset preset 0 0",
        f"vctrl vctrl 0 dc {vctrl:.5f} ac 0",
        _pump_line("pump", "up", "rst", trim_nodes, "vctrl"),
        f"vcs xpump.cs 0 {vctrl:.5f}",
        "hsense sense 0 vcs 1",
    ]
    control = ["alter vup_on dc=1", f"noise v(sense) vctrl {NOISE_POINTS}", "setplot noise1",
               "wrdata pump_up.txt onoise_spectrum",
               "alter vrst_on dc=1", f"noise v(sense) vctrl {NOISE_POINTS}", "setplot noise3",
               "wrdata pump_both.txt onoise_spectrum",
               "alter vup_on dc=0", f"noise v(sense) vctrl {NOISE_POINTS}", "setplot noise5",
               "wrdata pump_rst.txt onoise_spectrum"]
    rundir = Path(rundir)
    spice.run(_deck("pump noise", corner, rundir, body, control), rundir, "pump_noise")
    out = {}
    for name in ("up", "rst", "both"):
        data = spice.read_wrdata(rundir / f"pump_{name}.txt", ["onoise"])
        out[name] = (data["time"], data["onoise"] ** 2)
    return out


def regulator_noise(corner, rundir, load_a):
    """vreg noise with the bias and regulator alone, loaded by the ring's current, and its rejection."""
    vdd = spice.corner_vdd(corner)
    body = []
    for line in _supply(vdd):
        if line.split()[0].lower() == "vvdd":
            line = f"vvdd      vdd    0      dc {vdd} ac 1"
        body.append(line)
    body.append(f"iload vreg 0 dc {load_a:.6g}")
    control = [f"noise v(vreg) vvdd {NOISE_POINTS}", "setplot noise1", "wrdata regulator_noise.txt onoise_spectrum",
               "op", "ac lin 20 5e6 100e6", "let rejection = -db(v(vreg))",
               "let rejection_5mhz = rejection[0]", "let rejection_100mhz = rejection[19]",
               "print rejection_5mhz", "print rejection_100mhz"]
    rundir = Path(rundir)
    log = spice.run(_deck("regulator noise", corner, rundir, body, control), rundir, "regulator_noise")
    data = spice.read_wrdata(rundir / "regulator_noise.txt", ["onoise"])
    printed = _printed(log, ["rejection_5mhz", "rejection_100mhz"])
    return data["time"], data["onoise"] ** 2, [printed["rejection_5mhz"], printed["rejection_100mhz"]]


# ------------------------------------------------------------------------------
# Ring impulse sensitivity and node noise
# ------------------------------------------------------------------------------

KICKS = 20
KICK_SPACING_CYCLES = 3
KICK_CHARGE_C = 2e-15
KICK_WIDTH_S = 10e-12
ISF_SETTLE_S = 6e-9
# The twin rings share one time grid, so its error cancels in their difference and 80 steps do
ISF_STEPS_PER_CYCLE = 80
RING_NODES = ("xring.p1", "xring.n1", "xring.p2", "xring.n2", "outp", "outn")
RING_RAIL = "xring.vring"


SHARED_NETS = {"0", "vdd", "en", "psel0", "psel1", "vctrl"} | {f"band{k}" for k in range(calibration.BAND_BITS)}


def _twin(lines):
    """A copy of the lines with every instance and every net that is not a shared input renamed.

    Subcircuit and device lines keep their model name and parameters; sources that drive only
    shared inputs are left out, because the first copy already has them.
    """
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            plain = [k for k, w in enumerate(words) if "=" not in w]
            nets = range(1, plain[-1])
        elif kind in "vicr":
            nets = range(1, 3)
        else:
            raise spice.SimulationError(f"cannot copy the line {line!r}")
        if kind in "vi" and all(words[k] in SHARED_NETS for k in nets):
            continue
        words = [words[0] + "q"] + [w + "_q" if k in nets and w not in SHARED_NETS else w
                                    for k, w in enumerate(words[1:], start=1)]
        out.append(" ".join(words))
    return out


def _twin_ring_lines(band, vctrl, vdd, rail_v):
    """Bias, ideal rail and ring with its loads twice: 'Xring' takes the kicks, 'Xringq' stays quiet."""
    lines = ringsim.supply_lines(vdd, ideal_vreg=rail_v) + _ring_lines(band, vctrl, vdd)
    return lines + _twin(lines)


def _kick_source(times):
    points = ["0 0"]
    for t in times:
        peak = 2 * KICK_CHARGE_C / KICK_WIDTH_S
        points += [f"{t:.6e} 0", f"{t + KICK_WIDTH_S / 2:.6e} {peak:.6e}", f"{t + KICK_WIDTH_S:.6e} 0"]
    return "ikick 0 xring.p1 pwl(" + " ".join(points) + ")"


def ring_isf(corner, rundir, band, vctrl, rail_v, f_hz):
    """Phase shift per coulomb at p1 against the phase of p1's rising crossing, from small charge kicks.

    The kicked ring runs beside an identical quiet one, so the shift is the difference of their
    output edges. Returns the phases, the sensitivity in rad/C, the period and the quiet ring's
    node voltages at each phase.
    """
    vdd = spice.corner_vdd(corner)
    period = 1 / f_hz
    kicks = [ISF_SETTLE_S + k * (KICK_SPACING_CYCLES + 1 / KICKS) * period for k in range(KICKS)]
    stop = kicks[-1] + (KICK_SPACING_CYCLES + 1) * period
    step = period / ISF_STEPS_PER_CYCLE
    body = _twin_ring_lines(band, vctrl, vdd, rail_v) + [
        f"vctrl vctrl 0 {vctrl:.5f}",
        _kick_source(kicks),
        ".ic v(xring.p1)=0 v(xring.n1)=1 v(xringq.p1)=0 v(xringq.n1)=1",
        TRAN_OPTIONS,
    ]
    quiet_nodes = [n.replace("xring.", "xringq.") if n.startswith("xring.") else n + "_q" for n in RING_NODES]
    probes = ["v(outp)", "v(outn)", "v(outp_q)", "v(outn_q)", "v(xringq.p1)"] + \
             [f"v({n})" for n in quiet_nodes] + [f"v({RING_RAIL.replace('xring.', 'xringq.')})"]
    control = [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", "wrdata isf.txt " + " ".join(probes)]
    rundir = Path(rundir)
    spice.run(_deck("ring isf", corner, rundir, body, control), rundir, "isf")
    names = ["outp", "outn", "outp_q", "outn_q", "p1_q"] + [f"node{k}" for k in range(len(RING_NODES))] + ["rail"]
    wave = spice.read_wrdata(rundir / "isf.txt", names)
    return isf_from_wave(wave, kicks, KICK_CHARGE_C)


def isf_from_wave(wave, kicks, charge_c):
    """Phases and rad/C from the kicked and quiet rings' output edges."""
    time = wave["time"]
    kicked = measure.crossings(time, wave["outp"] - wave["outn"], 0.0, "rise")
    quiet = measure.crossings(time, wave["outp_q"] - wave["outn_q"], 0.0, "rise")
    count = min(kicked.size, quiet.size)
    if count < 10:
        raise measure.MeasurementError(f"rings gave {count} edges")
    kicked, quiet = kicked[:count], quiet[:count]
    if np.max(np.abs(kicked - quiet)) > 0.25 * np.median(np.diff(quiet)):
        raise measure.MeasurementError("kicked ring's edges drifted from the quiet ring's by over a quarter period")
    period = float(np.median(np.diff(quiet)))
    shift = kicked - quiet
    p1 = wave["p1_q"]
    mid = 0.5 * (p1[time > kicks[0] - 2 * period].max() + p1[time > kicks[0] - 2 * period].min())
    p1_rises = measure.crossings(time, p1, mid, "rise")
    phases, gains, states = [], [], []
    for k, t in enumerate(kicks):
        end = kicks[k + 1] if k + 1 < len(kicks) else quiet[-1] + 1e-15
        before = shift[(quiet > t - 2 * period) & (quiet < t)]
        after = shift[(quiet > t + 1.5 * period) & (quiet < end)]
        if before.size == 0 or after.size == 0:
            raise measure.MeasurementError(f"no edges around kick {k} at {t * 1e9:.2f} ns")
        prior = p1_rises[p1_rises <= t]
        if prior.size == 0:
            raise measure.MeasurementError(f"no p1 edge before kick {k}")
        centre = t + KICK_WIDTH_S / 2
        phases.append(((centre - prior[-1]) / period) % 1.0)
        gains.append(-2 * math.pi * (after.mean() - before.mean()) / period / charge_c)
        states.append([float(np.interp(centre, time, wave[f"node{j}"])) for j in range(len(RING_NODES))]
                      + [float(np.interp(centre, time, wave["rail"]))])
    order = np.argsort(phases)
    return {"phase": np.array(phases)[order], "rad_per_c": np.array(gains)[order], "period_s": period,
            "states": np.array(states)[order], "rail_mean_v": float(np.mean(wave["rail"][time > kicks[0]]))}


def ring_node_noise(corner, rundir, band, vctrl, rail_v, states, rail_mean_v, f_hz):
    """Noise current into p1 with every ring node and the ring's rail held at each state, and the
    rail current's noise with the ring's devices off."""
    vdd = spice.corner_vdd(corner)
    body = ringsim.supply_lines(vdd, ideal_vreg=rail_v) + _ring_lines(band, vctrl, vdd)
    body.append(f"vctrl vctrl 0 dc {vctrl:.5f} ac 0")
    forced = list(RING_NODES) + [RING_RAIL]
    for k, node in enumerate(forced):
        body.append(f"vforce{k} {node} 0 {states[0][k]:.5f}")
    body += ["hnode sense_node 0 vforce0 1", f"hrail sense_rail 0 vforce{len(forced) - 1} 1"]
    control = []
    plot = 1
    for index, state in enumerate(states):
        control += [f"alter vforce{k} dc={value:.5f}" for k, value in enumerate(state)]
        control += [f"noise v(sense_node) vctrl {NOISE_POINTS}", f"setplot noise{plot}",
                    f"wrdata node{index}.txt onoise_spectrum"]
        plot += 2
    # Every ring node at the rail voltage turns the ring's PMOS off, so the rail current's noise is the mirror's
    control += [f"alter vforce{k} dc={rail_mean_v:.5f}" for k in range(len(forced))]
    control += [f"noise v(sense_rail) vctrl {NOISE_POINTS}", f"setplot noise{plot}", "wrdata rail.txt onoise_spectrum"]
    rundir = Path(rundir)
    spice.run(_deck("ring node noise", corner, rundir, body, control), rundir, "ring_noise")
    nodes = []
    for index in range(len(states)):
        data = spice.read_wrdata(rundir / f"node{index}.txt", ["onoise"])
        nodes.append(flicker_and_white(data["time"], data["onoise"] ** 2, white_at=min(f_hz, 9.9e8)))
    data = spice.read_wrdata(rundir / "rail.txt", ["onoise"])
    return np.array(nodes), (data["time"], data["onoise"] ** 2)


# ------------------------------------------------------------------------------
# Noise sources for the model
# ------------------------------------------------------------------------------

def cycle_mean(phases, values):
    """Mean over one cycle of samples at sorted phases in [0, 1), by periodic trapezoids."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 4 or phases.shape != values.shape or np.any(np.diff(phases) <= 0) \
            or phases[0] < 0 or phases[-1] >= 1:
        raise model.ModelError("cycle samples must be at least four rising phases within one cycle")
    x = np.r_[phases, phases[0] + 1]
    y = np.r_[values, values[0]]
    return float(np.trapezoid(y, x) / (x[-1] - x[0]))


def _density(freqs, values):
    """Log-log interpolation of a simulated density, flat beyond its ends."""
    logf = np.log(np.asarray(freqs, dtype=float))
    logv = np.log(np.maximum(np.asarray(values, dtype=float), 1e-300))
    return lambda f: np.exp(np.interp(np.log(np.asarray(f, dtype=float)), logf, logv))


def ring_phase_density(isf, nodes, rail, rail_gain_hz_per_a):
    """Open-loop phase noise densities S_phi(f) of the ring in rad^2/Hz: its nodes, and its current.

    The node sources enter through the impulse sensitivity function, white ones through its
    rms and 1/f ones through its mean weighted by their cycle (Hajimiri and Lee, A General
    Theory of Phase Noise in Electrical Oscillators, its sections on the impulse sensitivity
    function, 1/f upconversion and cyclostationary sources). The six ring nodes
    are alike, so p1's share is counted six times. The noise of the current that feeds the
    ring's rail moves the frequency by the ring's gain per ampere.
    """
    phase, gain = isf["phase"], isf["rad_per_c"]
    white = 6 * cycle_mean(phase, gain ** 2 * nodes[:, 0])
    flicker = 6 * cycle_mean(phase, gain * np.sqrt(nodes[:, 1])) ** 2
    rail_density = _density(*rail)

    def node_density(f):
        f = np.asarray(f, dtype=float)
        return (white + flicker / f) / (2 * math.pi * f) ** 2

    def current_density(f):
        f = np.asarray(f, dtype=float)
        return (rail_gain_hz_per_a / f) ** 2 * rail_density(f)
    return node_density, current_density, white, flicker


def pump_charge_noise(params, spectra):
    """Pump noise as a mean current density on the filter: white part and 1/f coefficient.

    White noise of the two pulses is independent and scales with each pulse's share of the
    cycle. Slow noise is sampled once a cycle as t_up i_up - t_rst i_rst, so the part that the
    source and sink share through their mirror cancels in lock; its cross density comes from
    the run with both on, (S_up + S_rst - S_both) / 2.
    """
    parts = {name: flicker_and_white(*spectra[name], white_at=1e8) for name in ("up", "rst", "both")}
    t_up = params.irst_a * params.t_rst_s / params.icp_a
    d_up, d_rst = t_up * params.ref_hz, params.t_rst_s * params.ref_hz
    white = d_up * parts["up"][0] + d_rst * parts["rst"][0]
    cross = (parts["up"][1] + parts["rst"][1] - parts["both"][1]) / 2
    flicker = d_up ** 2 * parts["up"][1] + d_rst ** 2 * parts["rst"][1] - 2 * d_up * d_rst * cross
    return max(flicker, 0.0), white


def noise_sources(params, runs):
    """The model's noise sources for one N from the corner's noise runs."""
    f0 = params.vco_hz
    nodes, current = runs["ring_phase"]
    sources = [model.NoiseSource("ring", "ring", lambda f: nodes(f) / (2 * math.pi * f0) ** 2,
                                 run="ring impulse sensitivity and node noise"),
               model.NoiseSource("ring_current", "ring", lambda f: current(f) / (2 * math.pi * f0) ** 2,
                                 run="ring rail current noise")]

    flicker, white = pump_charge_noise(params, runs["pump"])

    def pump(f):
        return model.timing_from_pump_noise(white + flicker / np.asarray(f, dtype=float), params)
    sources.append(model.NoiseSource("pump", "input", pump, run="pump noise"))

    node_noise = _density(runs["node"]["noise_freqs"], runs["node"]["noise_v2"])
    freqs, z = runs["node"]["impedance"]
    impedance = _density(freqs, np.abs(z) ** 2)
    sources.append(model.NoiseSource("filter", "input",
                                     lambda f: model.timing_from_pump_noise(node_noise(f) / impedance(f), params),
                                     run="control node"))

    regulator = _density(*runs["regulator"])
    rail_gain = runs["rail_hz_per_v"]
    sources.append(model.NoiseSource("regulator", "ring",
                                     lambda f: model.timing_from_control_noise(regulator(f), f, rail_gain, f0),
                                     run="regulator noise"))
    return sources


NOT_RUN = ("detector", "divider")


def corner_noise(corner, rundir, params, extras, say=None):
    """Noise runs at the corner for the band of the largest N; other N reuse its phase noise."""
    say = say or (lambda text: None)
    rundir = Path(rundir)
    vmid = params.vmid_v
    lock_v = model.lock_vctrl(params)
    rail_v = extras["supply"]["vsupply"]
    f0 = params.frequency(params.band, lock_v)

    isf = ring_isf(corner, rundir / "isf", params.band, lock_v, rail_v, f0)
    nodes, rail = ring_node_noise(corner, rundir / "ring_noise", params.band, lock_v, rail_v, isf["states"],
                                  isf["rail_mean_v"], f0)
    currents = extras["currents"]
    volts = sorted(v for (b, v) in currents if b == params.band)
    amps = [currents[(params.band, v)] for v in volts]
    current_slope = float(np.polyfit(volts, amps, 1)[0])
    if not current_slope > 0:
        raise spice.SimulationError(f"ring current does not rise with vctrl ({current_slope:.3e} A/V)")
    rail_gain = params.kvco_hz_per_v / current_slope
    node_density, current_density, white, flicker = ring_phase_density(isf, nodes, rail, rail_gain)
    say(f"ring: ISF from {len(isf['phase'])} kicks, {f0 / 1e6:.1f} MHz, L(1 MHz) "
        f"{10 * math.log10((node_density(1e6) + current_density(1e6)) / 2):.1f} dBc/Hz, of which its nodes "
        f"{10 * math.log10(node_density(1e6) / 2):.1f} and its current {10 * math.log10(current_density(1e6) / 2):.1f}")

    pump = pump_noise(corner, rundir / "pump_noise", params.trim, vmid)
    load = float(np.interp(lock_v, volts, amps))
    regulator_freqs, regulator_v2, rejection = regulator_noise(corner, rundir / "regulator_noise", load)
    say(f"regulator: rejection {rejection[0]:.1f} dB at 5 MHz, {rejection[1]:.1f} dB at 100 MHz, "
        f"load {load * 1e3:.2f} mA")
    rail_sens = rail_sensitivity(corner, rundir / "rail", [(params.band, lock_v)], rail_v)[0]
    say(f"ring rail sensitivity {rail_sens / 1e6:.0f} MHz/V")
    return {"ring_phase": (node_density, current_density), "ring_carrier_hz": f0,
            "pump": pump, "node": extras["node"], "regulator": (regulator_freqs, regulator_v2),
            "rail_hz_per_v": rail_sens, "rejection_db": rejection, "isf": isf,
            "ring_white": white, "ring_flicker": flicker}
