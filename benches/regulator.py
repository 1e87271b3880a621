# ------------------------------------------------------------------------------
# regulator.py  Regulator with its bias: loop, rejection, steps, taps
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kohlinkclock import spice

ROOT = Path(__file__).resolve().parent.parent
LOADS_MA = (0.5, 2.4, 4.0)
KINDS = ("res", "sink")
LOOP_KIND = "sink"
PRESET_MA = 1.8
STEP_MA = (0.5, 4.0)
SOFT_START_MA = 2.4
TAP_PERIOD = 2.56e-6
SETTLE_BAND_MV = 5.0
SWEEP = (1e3, 1e9, 20)

# Consumer diodes on the other kc_bias outputs, as in the bias bench
BIAS_LOADS = (
    ("icp", "w=8 l=2", 2.32, 16.58),
    ("pfd", "w=1 l=0.5", 0.29, 2.58),
    ("buf", "w=2 l=0.5", 0.58, 4.58),
    ("ring", "w=2 l=4", 0.58, 4.58),
)


class MeasurementError(ValueError):
    pass


def load_name(current_ma):
    return f"{current_ma:g}".replace(".", "p") + "ma"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def loop_gain(tv, iy):
    """Return ratio from Middlebrook's double injection at one break point.

    tv is -v(y)/v(x) with a series voltage source between the return side y
    and the forward side x. iy is the current from y into x through that
    source, dc 0, while 1 A (ac) is pushed into x. The result is positive
    for negative feedback.
    """
    tv = np.asarray(tv, dtype=complex)
    iy = np.asarray(iy, dtype=complex)
    if tv.shape != iy.shape or tv.size == 0:
        raise MeasurementError("injection vectors are empty or of unequal length")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(iy))):
        raise MeasurementError("injection vectors hold nan or inf")
    ix = 1 + iy
    if np.any(ix == 0):
        raise MeasurementError("no current reaches the forward side")
    ti = -iy / ix
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, loop):
    """Worst phase margin over every unity crossing, and the first crossing.

    loop is the complex return ratio, above unity at the first frequency,
    with a phase there between that of one integrator and zero.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.shape != loop.shape or freq.size < 3:
        raise MeasurementError("loop gain and frequency vectors do not match")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(loop)):
        raise MeasurementError("garbled loop gain sweep")
    gain = 20 * np.log10(np.abs(loop))
    if gain[0] <= 0:
        raise MeasurementError("loop gain below unity at the start of the sweep")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if not -135 < phase[0] < 45:
        raise MeasurementError(f"loop phase {phase[0]:.0f} deg at the start of the sweep is not negative feedback")
    crossings = np.nonzero(np.sign(gain[:-1]) != np.sign(gain[1:]))[0]
    if crossings.size == 0:
        raise MeasurementError("loop gain never falls to unity")
    margins, frequencies = [], []
    for i in crossings:
        frac = gain[i] / (gain[i] - gain[i + 1])
        logf = np.log10(freq[i]) + frac * (np.log10(freq[i + 1]) - np.log10(freq[i]))
        frequencies.append(10 ** logf)
        margins.append(180 + phase[i] + frac * (phase[i + 1] - phase[i]))
    return frequencies[0], min(margins)


def log_interp(freq, values, at):
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at:g} Hz outside the sweep")
    return float(np.interp(np.log10(at), np.log10(freq), values))


def settle_time(time, wave, start, end, final, band=SETTLE_BAND_MV * 1e-3):
    """Time after start until wave stays within band of final.

    A wave still outside the band at end gives the whole window.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or np.any(np.diff(time) < 0) or not np.all(np.isfinite(wave)):
        raise MeasurementError("garbled waveform")
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 10:
        raise MeasurementError("settling window holds too few points")
    outside = np.nonzero(window & (np.abs(wave - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > end:
        return end - start
    return float(time[last + 1] - start)


def worst(values, pick):
    """Worst of named figures; pick is min or max."""
    if not values:
        raise MeasurementError("no figures to choose from")
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise MeasurementError(f"figure not finite: {', '.join(bad)}")
    return pick(values.values())


# ------------------------------------------------------------------------------
# Probe copy of the cell
# ------------------------------------------------------------------------------

def probe_subckt(netlist_text):
    """kc_regulator with the gate of Xpair_fb on a net of its own.

    The copy, kc_regulator_probe, brings out fb (divider side) and fb_amp
    (gate of Xpair_fb) as two more ports. A dc 0 source between them keeps
    every DC path and carries the injections.
    """
    match = re.search(r"^\.subckt\s+kc_regulator\s+(.*?)$(.*?)^\.ends\s+kc_regulator\b",
                      netlist_text, flags=re.M | re.S | re.I)
    if not match:
        raise MeasurementError("kc_regulator subcircuit not found in the netlist")
    ports, body = match.group(1).strip(), match.group(2)
    pair = re.search(r"^(Xpair_fb\s+\S+\s+)fb(\s)", body, flags=re.M | re.I)
    if not pair:
        raise MeasurementError("Xpair_fb with gate fb not found in kc_regulator")
    body = body[:pair.start()] + pair.group(1) + "fb_amp" + pair.group(2) + body[pair.end():]
    return f".subckt kc_regulator_probe {ports} fb fb_amp{body}.ends kc_regulator_probe\n"


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def supply(tag, vdd, ac=0, enable=True, ss1="vdd", ss0="vdd"):
    """Supply, kc_bias with its other consumers, and logic for one copy.

    Vmb and Vmr split the vdd current between kc_bias and kc_regulator.
    """
    en = f"vdd_{tag}" if enable else "0"
    lines = [f"Vdd_{tag}  vdd_{tag}  0  dc {vdd} ac {ac}",
             f"Vmb_{tag}  vdd_{tag}  vddb_{tag}  0",
             f"Vmr_{tag}  vdd_{tag}  vddr_{tag}  0",
             f"Renb_{tag} vdd_{tag}  enb_{tag}  1k",
             f"Xb_{tag}   vddb_{tag} 0 enb_{tag} vref_{tag} icp_{tag} ib_{tag} pfd_{tag} buf_{tag} 0 0 "
             f"vpre_{tag} ring_{tag} kc_bias",
             f"Cpre_{tag} vpre_{tag} 0  50f",
             f"Ren_{tag}  {en}  en_{tag}  1k"]
    for name, size, area, perimeter in BIAS_LOADS:
        lines.append(f"Xd{name}_{tag} {name}_{tag} {name}_{tag} 0 0 sky130_fd_pr__nfet_01v8 {size} "
                     f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    for bit, value in (("ss1", ss1), ("ss0", ss0)):
        node = f"vdd_{tag}" if value == "vdd" else value
        lines.append(f"R{bit}_{tag} {node} {bit}_{tag} 1k")
    return "\n".join(lines) + "\n"


def pins(tag):
    return f"vddr_{tag} 0 en_{tag} vref_{tag} ib_{tag} ss0_{tag} ss1_{tag} vreg_{tag}"


def load(tag, kind, current_ma, vnom):
    if kind == "res":
        return f"Rload_{tag} vreg_{tag} 0 {vnom / (current_ma * 1e-3):.4f}\n"
    return f"Iload_{tag} vreg_{tag} 0 {current_ma * 1e-3:g}\n"


def read_print(path):
    """Name and value pairs from an ngspice print of single values."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no print file {path}")
    values = {}
    for line in path.read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            values[parts[0].strip().lower()] = float(parts[1].split()[0])
    if not values:
        raise MeasurementError(f"no values in {path}")
    return values


# ------------------------------------------------------------------------------
# Small-signal run: DC, taps, loop gain, rejection, output capacitance
# ------------------------------------------------------------------------------

def small_signal(rundir, header, cells, vdd, corner):
    vnom = vdd * 5 / 6
    deck = [f"* regulator small signal, {corner}", f".include {header}", f".include {cells}",
            probe_subckt(Path(cells).read_text())]
    cases = [(k, kind) for k in range(len(LOADS_MA)) for kind in KINDS]
    for k, kind in cases:
        current = LOADS_MA[k]

        # rejection copy, ac on vdd
        tag = f"p{kind}{k}"
        deck.append(supply(tag, vdd, ac=1) + f"X{tag} {pins(tag)} kc_regulator\n" + load(tag, kind, current, vnom))

        # loop gain with the current-sink load only, which damps the least
        if kind != LOOP_KIND:
            continue

        # voltage injection
        tag = f"v{kind}{k}"
        deck.append(supply(tag, vdd) + load(tag, kind, current, vnom))
        deck.append(f"X{tag} {pins(tag)} fby_{tag} fbx_{tag} kc_regulator_probe")
        deck.append(f"Vinj_{tag} fby_{tag} fbx_{tag} dc 0 ac 1")

        # current injection
        tag = f"i{kind}{k}"
        deck.append(supply(tag, vdd) + load(tag, kind, current, vnom))
        deck.append(f"X{tag} {pins(tag)} fby_{tag} fbx_{tag} kc_regulator_probe")
        deck.append(f"Vinj_{tag} fby_{tag} fbx_{tag} dc 0")
        deck.append(f"Iinj_{tag} 0 fbx_{tag} dc 0 ac 1")

    # disabled copy; the loop must not mask the capacitors
    deck.append(supply("c", vdd, enable=False))
    deck.append(f"Xc {pins('c')} kc_regulator")
    deck.append(f"Vhold_c hold_c 0 {vnom:.4f}")
    deck.append("Rhold_c hold_c vreg_c 1k")
    deck.append("Iout_c 0 vreg_c dc 0 ac 1")

    # preset copy, the loop bench's load
    deck.append(supply("o", vdd) + f"Xo {pins('o')} kc_regulator\n" + load("o", "sink", PRESET_MA, vnom))

    # soft-start taps at the soft-start load
    for code in range(4):
        tag = f"t{code}"
        deck.append(supply(tag, vdd, ss1="vdd" if code >> 1 else "0", ss0="vdd" if code & 1 else "0"))
        deck.append(f"X{tag} {pins(tag)} kc_regulator\n" + load(tag, "res", SOFT_START_MA, vnom))

    vectors = []
    lets = []
    for k, kind in cases:
        pr = f"rej{kind}{k}"
        lets.append(f"let {pr} = db(v(vreg_p{kind}{k}))")
        vectors.append(pr)
        if kind == LOOP_KIND:
            tv, ti = f"tv{kind}{k}", f"iy{kind}{k}"
            lets += [f"let {tv} = -v(fby_v{kind}{k})/v(fbx_v{kind}{k})",
                     f"let {tv}_re = real({tv})", f"let {tv}_im = imag({tv})",
                     f"let {ti}_re = real(i(vinj_i{kind}{k}))", f"let {ti}_im = imag(i(vinj_i{kind}{k}))"]
            vectors += [f"{tv}_re", f"{tv}_im", f"{ti}_re", f"{ti}_im"]
    operating = []
    for k, kind in cases:
        tag = f"p{kind}{k}"
        operating += [f"v(vreg_{tag})", f"i(vmr_{tag})", f"i(vmb_{tag})"]
    operating += ["v(vreg_o)", "v(xo.gate)", "v(xo.comp)"] + [f"v(vreg_t{code})" for code in range(4)]
    vdsat = " ".join(f"@m.xp{kind}{k}.xpass.msky130_fd_pr__pfet_01v8[vdsat]" for k, kind in cases)
    deck.append(f"""
.option method=trap
.control
op
print {' '.join(operating)} > op.txt
print {vdsat} > vdsat.txt
ac dec {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}
{chr(10).join(lets)}
let cout = imag(1/v(vreg_c))/(2*pi*real(frequency))
wrdata ac.txt {' '.join(vectors)} cout
.endc
.end
""")
    spice.run("\n".join(deck), rundir, "small_signal")

    op = read_print(rundir / "op.txt")
    sat = read_print(rundir / "vdsat.txt")
    data = spice.read_wrdata(rundir / "ac.txt", vectors + ["cout"])
    freq = data["time"]
    results, curves = {}, {"freq": freq}
    for k, kind in cases:
        name = load_name(LOADS_MA[k]) + ("" if kind == "res" else "_sink")
        tag = f"p{kind}{k}"
        vreg = op[f"v(vreg_{tag})"]
        load_current = LOADS_MA[k] * 1e-3 if kind == "sink" else vreg / (vnom / (LOADS_MA[k] * 1e-3))
        results[f"vreg_v_{name}"] = vreg
        results[f"vreg_error_mv_{name}"] = (vreg - vnom) * 1e3
        results[f"quiescent_ua_{name}"] = (op[f"i(vmr_{tag})"] - load_current) * 1e6
        vdsat_value = abs(sat[f"@m.x{tag}.xpass.msky130_fd_pr__pfet_01v8[vdsat]"])
        results[f"pass_margin_mv_{name}"] = ((vdd - vreg) - vdsat_value) * 1e3
        rejection = data[f"rej{kind}{k}"]
        results[f"psrr_5mhz_db_{name}"] = -log_interp(freq, rejection, 5e6)
        results[f"psrr_100mhz_db_{name}"] = -log_interp(freq, rejection, 100e6)
        curves[f"rejection_{name}"] = -rejection
        if kind != LOOP_KIND:
            continue
        tv = data[f"tv{kind}{k}_re"] + 1j * data[f"tv{kind}{k}_im"]
        iy = data[f"iy{kind}{k}_re"] + 1j * data[f"iy{kind}{k}_im"]
        loop = loop_gain(tv, iy)
        crossover, margin = phase_margin(freq, loop)
        results[f"crossover_mhz_{name}"] = crossover / 1e6
        results[f"pm_deg_{name}"] = margin
        results[f"dc_loop_gain_db_{name}"] = 20 * np.log10(abs(loop[0]))
        curves[f"loop_{name}"] = loop
    results["bias_ua"] = op["i(vmb_psink0)"] * 1e6
    results["cout_pf"] = log_interp(freq, data["cout"], 20e6) * 1e12
    preset = load_name(PRESET_MA)
    results[f"preset_vreg_v_{preset}"] = op["v(vreg_o)"]
    results[f"preset_gate_v_{preset}"] = op["v(xo.gate)"]
    results[f"preset_comp_v_{preset}"] = op["v(xo.comp)"]
    for code in range(4):
        results[f"vreg_ss{code >> 1}{code & 1}_v"] = op[f"v(vreg_t{code})"]
    return results, curves


# ------------------------------------------------------------------------------
# Transient run: soft start and load step
# ------------------------------------------------------------------------------

def transient(rundir, header, cells, vdd, corner, levels):
    """Taps stepped every 2.56 us from 00 to 11, and a 0.5 to 4 mA sink step and back."""
    vnom = vdd * 5 / 6
    edge = 100e-12
    starts = [1e-6 + n * TAP_PERIOD for n in range(4)]
    stop = starts[-1] + TAP_PERIOD
    waves = {}
    for bit, shift in (("ss1", 1), ("ss0", 0)):
        points = ["0 0"]
        level = 0
        for code, start in enumerate(starts[1:], start=1):
            new_level = vdd * ((code >> shift) & 1)
            points.append(f"{start:.5e} {level:g}")
            points.append(f"{start + edge:.5e} {new_level:g}")
            level = new_level
        waves[bit] = " ".join(points)

    low, high = (current * 1e-3 for current in STEP_MA)
    up, down = 2e-6, 6e-6
    deck = [f"* regulator soft start and load step, {corner}", f".include {header}", f".include {cells}",
            supply("r", vdd, ss1="ss1src_r", ss0="ss0src_r"),
            f"Vss1_r ss1src_r 0 pwl({waves['ss1']})",
            f"Vss0_r ss0src_r 0 pwl({waves['ss0']})",
            f"Xr {pins('r')} kc_regulator",
            load("r", "res", SOFT_START_MA, vnom),
            supply("k", vdd),
            f"Xk {pins('k')} kc_regulator",
            f"Iload_k vreg_k 0 pwl(0 {low:g} {up:g} {low:g} {up + 1e-9:g} {high:g} "
            f"{down:g} {high:g} {down + 1e-9:g} {low:g})",
            f"""
.option method=trap
.control
tran 1n {stop:.5e} 0 2n
wrdata tran.txt v(vreg_r) v(vreg_k)
.endc
.end
"""]
    spice.run("\n".join(deck), rundir, "transient")
    data = spice.read_wrdata(rundir / "tran.txt", ["soft", "step"])
    time = data["time"]
    if time[-1] < stop * 0.999:
        raise MeasurementError("transient stopped early")
    results = {}

    for code, start in enumerate(starts):
        end = start + TAP_PERIOD
        tag = f"ss{code >> 1}{code & 1}"
        value = float(np.interp(end, time, data["soft"]))
        results[f"softstart_shortfall_mv_{tag}"] = (levels[code] - value) * 1e3
        if code > 0:
            results[f"settle_ns_{tag}"] = settle_time(time, data["soft"], start, end, levels[code]) * 1e9

    vreg = data["step"]
    for name, start, end in (("up", up, down), ("down", down, stop)):
        before = (time > start - 0.5e-6) & (time < start)
        tail = (time > end - 0.5e-6) & (time <= end)
        if np.count_nonzero(before) < 10 or np.count_nonzero(tail) < 10:
            raise MeasurementError("load step waveform too short")
        if np.ptp(vreg[tail]) > 1e-3:
            raise MeasurementError(f"vreg still moving at the end of the {name} step")
        initial = float(vreg[before].mean())
        final = float(vreg[tail].mean())
        window = (time >= start) & (time <= end)
        results[f"step_settle_ns_{name}"] = settle_time(time, vreg, start, end, final) * 1e9
        results[f"load_step_mv_{name}"] = float(np.max(np.abs(vreg[window] - initial))) * 1e3
        results[f"step_final_mv_{name}"] = (final - initial) * 1e3
    return results


# ------------------------------------------------------------------------------
# Bode plot
# ------------------------------------------------------------------------------

def plot(curves, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = curves["freq"]
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(5.5, 6.5))
    for current in LOADS_MA:
        name = load_name(current) + "_sink"
        loop = curves[f"loop_{name}"]
        phase = np.degrees(np.unwrap(np.angle(loop)))
        phase -= 360 * np.round(phase[0] / 360)
        top.semilogx(freq, curves[f"rejection_{name}"], label=f"{current:g} mA")
        middle.semilogx(freq, 20 * np.log10(np.abs(loop)), label=f"{current:g} mA")
        bottom.semilogx(freq, phase, label=f"{current:g} mA")
    for frequency, floor in ((5e6, 15), (100e6, 25)):
        top.plot([frequency], [floor], "kv", label="budget" if frequency == 5e6 else None)
    top.set_ylabel("rejection (dB)")
    middle.set_ylabel("loop gain (dB)")
    middle.axhline(0, color="k", linewidth=0.5)
    bottom.set_ylabel("loop phase (deg)")
    bottom.axhline(-135, color="k", linewidth=0.5, linestyle=":")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(f"kc_regulator with kc_bias, {corner}, current-sink loads (schematic)", fontsize=9)
    top.legend(fontsize=8)
    for axis in (top, middle, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    bottom.set_xlim(1e4, 1e9)
    middle.set_ylim(-40, 70)
    bottom.set_ylim(-270, 30)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def summary(results):
    names = [load_name(load) + suffix for load in LOADS_MA for suffix in ("", "_sink")]
    pick = lambda prefix: {n: results[f"{prefix}_{n}"] for n in names}
    results["vreg_v"] = results[f"vreg_v_{load_name(2.4)}"]
    results["vreg_error_mv"] = max(pick("vreg_error_mv").values(), key=abs)
    results["psrr_5mhz_db"] = worst(pick("psrr_5mhz_db"), min)
    results["psrr_100mhz_db"] = worst(pick("psrr_100mhz_db"), min)
    results["pm_deg"] = worst({n: results[f"pm_deg_{n}"] for n in names if n.endswith("_sink")}, min)
    results["pass_margin_mv"] = worst({n: results[f"pass_margin_mv_{n}"] for n in names if "4ma" in n}, min)
    results["settle_ns"] = worst({c: results[f"settle_ns_{c}"] for c in ("ss01", "ss10", "ss11")}, max)
    results["load_step_mv"] = worst({d: results[f"load_step_mv_{d}"] for d in ("up", "down")}, max)
    results["step_settle_ns"] = worst({d: results[f"step_settle_ns_{d}"] for d in ("up", "down")}, max)
    quiescent = results[f"quiescent_ua_{load_name(0.5)}_sink"]
    bias = results["bias_ua"]
    results["quiescent_ua"] = quiescent
    results["quiescent_uw"] = quiescent * results["vdd_v"]
    results["bias_uw"] = bias * results["vdd_v"]
    results["bias_regulator_uw"] = (quiescent + bias) * results["vdd_v"]
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(spice.CORNERS))
    parser.add_argument("--plot", help="Bode plot of rejection and loop gain (PNG)")
    args = parser.parse_args()

    rundir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "regulator" / args.corner)
    rundir.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(rundir, args.corner)
    cells = spice.cells_netlist(rundir, ["kc_bias", "kc_regulator"])
    vdd = spice.corner_vdd(args.corner)

    try:
        results, curves = small_signal(rundir, header, cells, vdd, args.corner)
        levels = [results[f"vreg_ss{code >> 1}{code & 1}_v"] for code in range(4)]
        results.update(transient(rundir, header, cells, vdd, args.corner, levels))
        results["vdd_v"] = vdd
        summary(results)
        if args.plot:
            plot(curves, args.corner, args.plot)
    except (spice.SimulationError, MeasurementError, KeyError, ValueError) as error:
        print(f"regulator bench failed: {error!r}", file=sys.stderr)
        return 1

    for name in sorted(results):
        print(f"{name} = {results[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
