# ------------------------------------------------------------------------------
# supply.py  Supply ripple runs and their jitter through the loop
# ------------------------------------------------------------------------------

"""Open-loop transistor runs under a sine on vdd, and the closed loop's share of each path.

Edge timings are in seconds, positive when an edge is late. The detector's offset is
referred to the reference edge, as the model's input noise is: a charge Q in one cycle
acts as a reference edge Q / Icp early.
"""

import math
from pathlib import Path

import numpy as np

from kohlinkclock import calibration, measure, params, ringsim, spice

RIPPLE_PP_V = 0.02
REF_PERIOD_S = 1 / calibration.REF_HZ

# Run lengths and steps
SETTLE_S = 20e-9
RING_STEPS_PER_CYCLE = 50
PUMP_STEP_S = 25e-12
TREND_ORDER = 2

# The detector's running charge: a cubic trend is a quadratic drift of the charge a cycle
CHARGE_TREND_ORDER = 3
CHARGE_GRID_S = 0.1e-9

# The quiet twin's charge a cycle may wander by this share of one reset pulse's, and sit
# this far from zero
STEADY_SHARE = 0.25


class RippleError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tone fits
# ------------------------------------------------------------------------------

def tone_fit(times, values, freqs, trend=TREND_ORDER):
    """Peak amplitude of a sine at each frequency in samples, fitted together with a polynomial trend.

    The trend takes up what is left of the start: the bias and regulator settle over
    microseconds, far slower than any tone here.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if times.ndim != 1 or times.shape != values.shape:
        raise RippleError("times and values must be 1-D arrays of one length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise RippleError("samples hold NaN or infinite values")
    if freqs.size == 0 or not np.all(freqs > 0) or np.unique(freqs).size != freqs.size:
        raise RippleError(f"tone frequencies must be positive and distinct, not {freqs}")
    # Even samples stand for a window one sample longer than the span of their times
    span = (times[-1] - times[0]) * times.size / (times.size - 1) if times.size > 1 else 0.0
    if times.size < 2 * (trend + 1 + 2 * freqs.size) or span * freqs.min() < 0.999:
        raise RippleError(f"{times.size} samples over {span * freqs.min():.2f} periods cannot hold a tone fit")
    scaled = (times - 0.5 * (times[0] + times[-1])) / span
    columns = [scaled ** k for k in range(trend + 1)]
    for freq in freqs:
        columns += [np.cos(2 * math.pi * freq * times), np.sin(2 * math.pi * freq * times)]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise RippleError("the tones and the trend cannot be told apart in these samples")
    pairs = solution[trend + 1:].reshape(-1, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1])


def edge_deviation(edges):
    """Edge times less the straight line through them, for a free-running clock."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise RippleError("edges must be at least three rising times")
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    return edges - (intercept + slope * index)


def charge_tones(time, current, edges, freqs, trend=CHARGE_TREND_ORDER, grid_s=CHARGE_GRID_S):
    """Charge a cycle that a slow current at each frequency carries, peak coulombs, over edges.

    The running charge is fitted with a sine at each frequency and a polynomial trend on a
    fine grid. Cutting the current into reference cycles instead would fold a current at the
    tone itself, which the filter sees as a fast ripple, onto the tone's alias.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise RippleError("time and current must be 1-D arrays of one length")
    if not np.all(np.isfinite(current)):
        raise RippleError("samples hold NaN or infinite values")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise RippleError("charges need at least two rising edge times")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise RippleError("edges fall outside the waveform")
    running = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    grid = np.arange(edges[0], edges[-1], grid_s)
    amplitude = tone_fit(grid, np.interp(grid, time, running), freqs, trend)

    # Running charge to current, then to the charge of one cycle of that current
    period = float(np.median(np.diff(edges)))
    return 2 * math.pi * freqs * amplitude * period * np.sinc(freqs * period)


def cycle_charges(time, current, edges):
    """Charge of a current between each pair of successive edges, by trapezoids."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise RippleError("time and current must be 1-D arrays of one length")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise RippleError("charges need at least two rising edge times")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise RippleError("edges fall outside the waveform")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    at_edges = np.interp(edges, time, cumulative)
    return np.diff(at_edges)


# ------------------------------------------------------------------------------
# Closed-loop shares
# ------------------------------------------------------------------------------

def aliased(freq, ref_hz=calibration.REF_HZ):
    """Frequency at which a detector sampling at ref_hz sees a tone, within 0 to ref_hz / 2."""
    folded = math.fmod(abs(freq), ref_hz)
    return min(folded, ref_hz - folded)


def transfer_peak(transfer, ref_hz=calibration.REF_HZ, points=400):
    """Largest |H| from 1 kHz to half the reference, the loop's peaking included."""
    freqs = np.geomspace(1e3, ref_hz / 2, points)
    return float(np.max(np.abs(transfer(freqs))))


def ring_share_pp(amplitude_s, freq, transfer, ref_hz=calibration.REF_HZ):
    """Output jitter pp from the ring's open-loop edge modulation of peak amplitude_s at freq.

    Below half the reference the loop takes the ring's modulation through 1 - H. Above, the
    loop cannot follow the tone, which reaches the output unchanged, and the detector samples
    it once a reference cycle, so it aliases (Oppenheim and Schafer, Discrete-Time Signal
    Processing, its section on the frequency-domain representation of sampling) and returns
    through H at an alias frequency that an unlocked ripple sets anywhere in the band. Both
    parts are added at their worst phase.
    """
    if not amplitude_s >= 0:
        raise RippleError(f"ring amplitude must not be negative, not {amplitude_s}")
    if freq < ref_hz / 2:
        return 2 * amplitude_s * float(abs(1 - transfer(np.array([freq]))[0]))
    return 2 * amplitude_s * (1 + transfer_peak(transfer, ref_hz))


def detector_share_pp(amplitude_s, freq, transfer, ref_hz=calibration.REF_HZ):
    """Output jitter pp from the detector's offset modulation, sampled once a reference cycle.

    Below half the reference the offset reaches the output through H at the tone. Above, only
    its samples reach the loop, at the alias, and the peak of H bounds it.
    """
    if not amplitude_s >= 0:
        raise RippleError(f"detector amplitude must not be negative, not {amplitude_s}")
    if freq < ref_hz / 2:
        return 2 * amplitude_s * float(abs(transfer(np.array([freq]))[0]))
    return 2 * amplitude_s * transfer_peak(transfer, ref_hz)


def deviation_hz(amplitude_s, freq, carrier_hz):
    """Peak frequency deviation of a carrier whose edges move by amplitude_s at freq.

    A sine of peak deviation in frequency gives a phase of that deviation over the
    modulating frequency (Haykin, Communication Systems, its section on narrow-band
    frequency modulation), and a phase is edge timing times 2 pi f0.
    """
    return amplitude_s * 2 * math.pi * carrier_hz * freq


# ------------------------------------------------------------------------------
# Twin benches
# ------------------------------------------------------------------------------

# Each run holds two copies of its blocks, one on the rippled supply and one on a clean one,
# and reads their difference. The blocks' own start-up, which lasts far longer than the run,
# and the error of the shared time grid then cancel.
TWINS = ("rippled", "quiet")


def ripple_sources(vdd, freqs, pp=RIPPLE_PP_V, node="vdd_rippled"):
    """A supply at vdd with one sine of pp at each frequency, in series."""
    nodes = [node] + [f"{node}_tone{k}" for k in range(1, len(freqs))] + ["0"]
    lines = []
    for k, freq in enumerate(freqs):
        level = vdd if k == 0 else 0
        lines.append(f"vripple{k} {nodes[k]} {nodes[k + 1]} sin({level:.6g} {pp / 2:.6g} {freq:.6g} 0 0 0)")
    return lines


def twin_lines(name, ports, body, vdd, freqs):
    """The body as one subcircuit on vdd, placed on the rippled and on the quiet supply."""
    lines = [f".subckt {name} vdd {' '.join(ports)}"]
    for line in body:
        word = line.split()[0].lower() if line.split() else ""
        if word in ("vvdd", ".ic", ".option"):
            continue
        lines.append(line)
    lines.append(f".ends {name}")
    lines += ripple_sources(vdd, freqs)
    lines.append(f"vquiet vdd_quiet 0 {vdd}")
    for twin in TWINS:
        nets = " ".join(f"{port}_{twin}" if port in ("vctrl",) else port for port in ports)
        lines.append(f"x{twin} vdd_{twin} {nets} {name}")
    return lines


# ------------------------------------------------------------------------------
# Ring, regulator and buffer under ripple
# ------------------------------------------------------------------------------

def ring_deck(header, cells, vdd, band, vctrl, freqs, stop, step):
    body = ringsim.supply_lines(vdd)
    for line in ringsim.ring_lines():
        word = line.split()[0].lower() if line.split() else ""
        if word == "vctrl":
            line = f"vctrl     vctrl  0      {vctrl:.5f}"
        elif word.startswith("vband"):
            k = int(word[5:])
            line = f"vband{k}    band{k}  0      {vdd if band >> k & 1 else 0}"
        body.append(line)
    lines = ["* ring under supply ripple", f".include {header}", f".include {cells}"]
    lines += twin_lines("ripple_ring", [], body, vdd, freqs)
    lines += [".ic " + " ".join(f"v(x{twin}.xring.p1)=0 v(x{twin}.xring.n1)=1" for twin in TWINS),
              params.TRAN_OPTIONS]
    probes = [f"v(x{twin}.{node})" for twin in TWINS for node in ("outp", "outn", "clk_out")]
    lines += [".control", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              "wrdata ring.txt " + " ".join(probes) + " v(vdd_rippled)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


RING_WAVES = [f"{node}_{twin}" for twin in TWINS for node in ("outp", "outn", "clk")] + ["vdd"]


def ring_ripple(corner, rundir, band, vctrl, carrier_hz, freqs, span_s):
    """Ring edge modulation and buffer delay modulation, peak seconds at each ripple frequency.

    vctrl is held at its lock value, so this is the ring's open-loop response through the
    regulator, its bias on vdd and its own devices. The buffer's delay runs from the ring's
    differential crossing to clk_out crossing half of its vdd, where the link's clock driver,
    on the same supply, switches.
    """
    rundir = Path(rundir)
    vdd = spice.corner_vdd(corner)
    header = spice.corner_header(rundir, corner)
    cells = spice.cells_netlist(rundir, ringsim.CELLS)
    stop = SETTLE_S + span_s
    step = 1 / (RING_STEPS_PER_CYCLE * carrier_hz * 1.1)
    spice.run(ring_deck(header, cells, vdd, band, vctrl, freqs, stop, step), rundir, "ring")
    wave = spice.read_wrdata(rundir / "ring.txt", RING_WAVES)
    return ring_figures(wave, SETTLE_S, freqs, vdd)


def _ring_edges(time, outp, outn, clk, supply, start):
    """Ring edges after start, each with the buffer's delay to the next clk_out edge."""
    ring = measure.crossings(time, outp - outn, 0.0, "rise")
    out = measure.crossings(time, clk - supply / 2, 0.0, "rise")
    if out.size == 0:
        raise RippleError("the buffer's output never crosses half of vdd")
    ring = ring[(ring > start) & (ring < out[-1])]
    if ring.size < 20:
        raise RippleError(f"the ring gave {ring.size} edges after {start * 1e9:.0f} ns")
    period = float(np.median(np.diff(ring)))
    delays = np.array([float(out[out > edge][0]) - edge for edge in ring])
    if np.ptp(delays) > period / 2:
        raise RippleError("the buffer's delay jumps by over half a period; its edges are not paired")
    return ring, delays, period


def ring_figures(wave, start, freqs, vdd):
    time = wave["time"]
    rippled, rippled_delay, period = _ring_edges(time, wave["outp_rippled"], wave["outn_rippled"],
                                                 wave["clk_rippled"], wave["vdd"], start)
    quiet, quiet_delay, _ = _ring_edges(time, wave["outp_quiet"], wave["outn_quiet"], wave["clk_quiet"],
                                        np.full(time.size, vdd), start)
    count = min(rippled.size, quiet.size)
    rippled, quiet = rippled[:count], quiet[:count]
    if np.max(np.abs(rippled - quiet)) > period / 4:
        raise RippleError("the twin rings' edges are over a quarter period apart")
    return {"ring_s": tone_fit(quiet, rippled - quiet, freqs),
            "buffer_s": tone_fit(quiet, rippled_delay[:count] - quiet_delay[:count], freqs),
            "carrier_hz": 1 / period, "buffer_delay_s": float(np.mean(quiet_delay)), "edges": int(count)}


# ------------------------------------------------------------------------------
# Detector and pump under ripple
# ------------------------------------------------------------------------------

def edge_source(name, edges, high, edge_s=80e-12, shape=False):
    """PWL of a 50 % clock rising at the given times, to high, or to 1 as a shape for a B source."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + REF_PERIOD_S / 2
        points += [(rise, 0.0), (rise + edge_s, high), (fall, high), (fall + edge_s, 0.0)]
    body = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    node = f"{name}_shape" if shape else f"{name}_src"
    return f"v{name} {node} 0 pwl({body})"


# Counter select inputs (nsel0, nsel1) for each N
MODULUS_CODES = {12: (0, 0), 14: (1, 0), 16: (0, 1)}


def rail_loads(band, n, vdd):
    """Ring with its prescaler and buffer, and the counter, as the loop places them on vreg.

    They are there for their current alone. With only the detector and the pump's drivers on
    it, the regulator carries tens of microamperes, and its output sagged by 45 mV over the
    run at slow_cold, which starved the reset pulse.
    """
    if n not in MODULUS_CODES:
        raise RippleError(f"N must be one of {sorted(MODULUS_CODES)}, not {n}")
    nsel = MODULUS_CODES[n]
    return params._ring_lines(band, 0.0, vdd) + [
        *(f"vnsel{k} nsel{k} 0 {vdd if bit else 0}" for k, bit in enumerate(nsel)),
        "Xcounter vreg vdd 0 prescaled nsel0 nsel1 div_load div_vdd_load kc_counter",
    ]


def detector_deck(header, cells, vdd, trim, band, n, vctrl, freqs, ref_edges, offset_s, stop, step=PUMP_STEP_S):
    trims, trim_nodes = params._trim_sources(trim, vdd)
    body = params._supply(vdd, drop=("Xdicp", "Xdpfd")) + trims + [
        f"vpump_en pump_en 0 {vdd}", "vpreset preset 0 0",
        f"rref ref_src ref {params.SOURCE_OHM}",
        "bdiv div_src 0 v = v(vreg) * v(div_shape)",
        f"rdiv div_src div {params.SOURCE_OHM}",
        "Xpfd vreg 0 ref div ib_pfd up rst preset kc_pfd",
        params._pump_line("pump", "up", "rst", trim_nodes, "vctrl"),
        "Xfilter vctrl 0 kc_filter",
    ] + rail_loads(band, n, vdd)
    lines = ["* detector and pump under supply ripple", f".include {header}", f".include {cells}"]
    lines += twin_lines("ripple_detector", ["ref_src", "div_shape", "vctrl"], body, vdd, freqs)
    lines += [
        "* Reference from off chip, divider at the rail of the counter",
        edge_source("ref", ref_edges, vdd),
        edge_source("div", np.asarray(ref_edges) + offset_s, 1, shape=True),
    ]
    nodes = []
    for twin in TWINS:
        lines.append(f"vhold_{twin} vctrl_{twin} 0 {vctrl:.5f}")
        nodes += [f"v(x{twin}.xfilter.zero)={vctrl:.5f}", f"v(x{twin}.xpump.cs)={vctrl:.5f}",
                  f"v(x{twin}.xpump.dummy)={vctrl:.5f}", f"v(x{twin}.xring.p1)=0", f"v(x{twin}.xring.n1)=1"]
    lines += [".ic " + " ".join(nodes), params.TRAN_OPTIONS,
              ".control", f"tran {step / 2:.4e} {stop:.4e} 0 {step:.4e}",
              "wrdata detector.txt v(ref_src) " + " ".join(f"i(vhold_{twin})" for twin in TWINS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def detector_stop(ref_edges, cycles):
    """End of the detector run: half a period after the last reference edge of its window.

    The window's last edge opens the sample switch, so the run goes on to the reference's
    fall rather than ending inside that switching.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    window = ref_edges[ref_edges > SETTLE_S - REF_PERIOD_S / 2]
    if cycles < 1 or window.size < cycles + 1:
        raise RippleError(f"{window.size} reference edges after settling cannot bound {cycles} cycles")
    return float(window[cycles]) + REF_PERIOD_S / 2


def detector_ripple(corner, rundir, trim, icp_a, reset_charge_c, vctrl, offset_s, freqs, cycles, *, band, n,
                    step=PUMP_STEP_S):
    """Peak modulation of the detector's offset, in seconds at the reference, at each ripple frequency.

    vctrl is held at its lock value by a source that takes the pump's charge, and the charge
    of each reference cycle over Icp is that cycle's offset change. Above half the reference
    the cycles' charges hold the tone's alias, and the fit is made there.
    """
    rundir = Path(rundir)
    vdd = spice.corner_vdd(corner)
    header = spice.corner_header(rundir, corner)
    cells = spice.cells_netlist(rundir, params.CELLS)
    first = 5e-9
    count = int(math.ceil((SETTLE_S - first) / REF_PERIOD_S)) + cycles + 2
    ref_edges = first + REF_PERIOD_S * np.arange(count)
    stop = detector_stop(ref_edges, cycles)
    deck = detector_deck(header, cells, vdd, trim, band, n, vctrl, freqs, ref_edges, offset_s, stop, step)
    spice.run(deck, rundir, "detector")
    wave = spice.read_wrdata(rundir / "detector.txt", ["ref", "rippled", "quiet"])
    return detector_figures(wave, vdd, icp_a, reset_charge_c, freqs, cycles)


def detector_figures(wave, vdd, icp_a, reset_charge_c, freqs, cycles):
    """Offset modulation from the twins' charges; the quiet twin must hold a steady charge a cycle."""
    if not (icp_a > 0 and reset_charge_c > 0):
        raise RippleError(f"Icp and the reset charge must be positive, not {icp_a} and {reset_charge_c}")
    time = wave["time"]
    edges = measure.crossings(time, wave["ref"], vdd / 2, "rise")
    edges = edges[edges > SETTLE_S - REF_PERIOD_S / 2]
    if edges.size < cycles + 1:
        raise RippleError(f"detector run gave {edges.size} reference edges after settling, {cycles + 1} wanted")
    edges = edges[:cycles + 1]
    quiet = cycle_charges(time, wave["quiet"], edges)
    if np.ptp(quiet) > STEADY_SHARE * reset_charge_c:
        raise RippleError(f"the quiet pump's charge a cycle moves by {np.ptp(quiet) * 1e15:.1f} fC over the "
                          f"window, over {STEADY_SHARE:.0%} of a reset pulse's {reset_charge_c * 1e15:.1f} fC")
    if abs(np.mean(quiet)) > STEADY_SHARE * reset_charge_c:
        raise RippleError(f"the quiet pump delivers {np.mean(quiet) * 1e15:.1f} fC a cycle at this offset, over "
                          f"{STEADY_SHARE:.0%} of a reset pulse's {reset_charge_c * 1e15:.1f} fC, so it is not near lock")
    seen = [aliased(freq) for freq in freqs]
    charges = charge_tones(time, wave["rippled"] - wave["quiet"], edges, seen)
    return {"detector_s": charges / icp_a,
            "charge_mean_c": float(np.mean(quiet)), "alias_hz": seen, "cycles": int(quiet.size)}
