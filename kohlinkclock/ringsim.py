# ------------------------------------------------------------------------------
# ringsim.py  Ring runs at band and control-voltage points
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from kohlinkclock import spice

SETTLE = 4e-9
GUESSED_CYCLES = 3.7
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
        "Xbias     vdd 0 en vref icp_ref ib_reg ib_pfd ib_buf psel0 psel1 vpreset ib_ring kc_bias",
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
        "* Bias filters in circuit, as in closed loop",
        "Xring     vring_supply 0 vctrl band0 band1 band2 band3 band4 outp outn ib_ring 0 kc_ring",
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


def tran_line(band, guess_mhz=None):
    """About 50 steps a cycle at the top of the expected range, and enough cycles after settling.

    Without a guess the range is the band's over every corner and the window, about three to one,
    with 4.5 cycles at its bottom. A guess from an earlier run of the same corner narrows it to 1.15
    either way, and the run then holds four rising crossings for a ring up to 6 % slower than its
    guess. A slower ring is run again without the guess (run_points).
    """
    if guess_mhz is None:
        high = band_frequency_guess(band) * 1e6
        stop = SETTLE + 4.5 * 3.2 / high
    else:
        high = 1.15 * guess_mhz * 1e6
        stop = SETTLE + GUESSED_CYCLES * 1.15 / (guess_mhz * 1e6)
    step = 1 / (50 * high)
    return f"tran {step:.3e} {stop:.3e} 0 {step:.3e}"


def sweep_deck(header, cells, vdd, points, ideal_vreg=None, guesses=None, start=None):
    """One deck running every (band, vctrl) point as its own transient."""
    lines = ["* ring sweep", f".include {header}", f".include {cells}"]
    lines += supply_lines(vdd, ideal_vreg)
    lines += ring_lines()
    lines += list(start or []) + [".option klu"]
    lines += [".control"]
    for index, (band, vctrl) in enumerate(points):
        for k in range(5):
            lines.append(f"alter vband{k} dc={vdd if band >> k & 1 else 0}")
        lines.append(f"alter vctrl dc={vctrl:.5f}")
        lines.append(tran_line(band, None if guesses is None else guesses[index]))
        lines.append(f"wrdata wave{index}.txt v(outp) v(outn) i(vmeter)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

class ShortRun(spice.SimulationError):
    """Fewer than four rising crossings after settling."""


def oscillation(path):
    """Frequency, swing, common mode and ring current after the settling time."""
    data = spice.read_wrdata(path, ["outp", "outn", "current"])
    time = data["time"]
    keep = time > SETTLE
    t = time[keep]
    diff = data["outp"][keep] - data["outn"][keep]
    rising = np.where((diff[:-1] < 0) & (diff[1:] >= 0))[0]
    if len(rising) < 4:
        raise ShortRun(f"{path}: ring did not oscillate ({len(rising)} edges)")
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


def read_start(path):
    """Node voltages at the first point of an ASCII raw file, as .nodeset lines.

    Nodes inside a device model (names with #) are left out, because a nodeset cannot
    reach them.
    """
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no start state {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()[1:count + 1]
        values = [float(v) for v in values]
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path}: garbled raw file ({error})") from None
    if len(values) != count or names[0] != "time":
        raise spice.SimulationError(f"{path}: garbled raw file")
    nodes = [f".nodeset {n}={v:.9g}" for n, v in zip(names, values)
             if n.startswith("v(") and "#" not in n and np.isfinite(v)]
    if not nodes:
        raise spice.SimulationError(f"{path}: no node voltages")
    return nodes


def start_state(corner, rundir, point, vdd, ideal_vreg=None, temp=None):
    """Operating point of the kicked ring at one point, for the nodesets of later decks.

    The kick holds the first stage apart, which leaves the prescaler's dynamic nodes without
    a DC path, so every transient's operating point otherwise needs about 700 iterations of
    gmin stepping. Started from this state it takes about 50, and reaches the same point.
    """
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(rundir, corner, temp=temp)
    cells = spice.cells_netlist(rundir, CELLS)
    deck = sweep_deck(header, cells, vdd, [point], ideal_vreg).splitlines()
    at = next(k for k, line in enumerate(deck) if line.startswith("tran "))
    deck[at:at + 2] = ["tran 1e-13 1e-13 0 1e-13", "set filetype=ascii", "write start.raw"]
    path = rundir / "start.raw"
    path.unlink(missing_ok=True)
    spice.run("\n".join(deck) + "\n", rundir, "start")
    return read_start(path)


def run_points(corner, rundir, points, name, vdd, ideal_vreg=None, temp=None, guesses=None, start=None):
    """Oscillation figures at each (band, vctrl) point, in one ngspice run.

    start holds nodesets from start_state. Without them, a batch of three or more points
    finds its own first.
    """
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    if start is None and len(points) >= 3:
        start = start_state(corner, rundir, points[0], vdd, ideal_vreg, temp)
    header = spice.corner_header(rundir, corner, temp=temp)
    cells = spice.cells_netlist(rundir, CELLS)
    spice.run(sweep_deck(header, cells, vdd, points, ideal_vreg, guesses, start), rundir, name)
    results = []
    again = []
    for index in range(len(points)):
        path = rundir / f"wave{index}.txt"
        try:
            results.append(oscillation(path))
        except ShortRun:
            if guesses is None or guesses[index] is None:
                raise
            again.append(index)
            results.append(None)
        path.unlink()

    # Points slower than their guess, without it
    if again:
        retried = run_points(corner, rundir / "again", [points[k] for k in again], f"{name}_again", vdd,
                             ideal_vreg, temp, start=start or [])
        for index, item in zip(again, retried):
            results[index] = item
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


# ------------------------------------------------------------------------------
# Points kept per corner and temperature
# ------------------------------------------------------------------------------

# Relative gain used only to guess a time step, never as a figure
GUESS_GAIN_PER_V = 0.7


class PointCache:
    """Ring runs of one corner at one temperature, kept by band and offset from vmid.

    Missing points are simulated in one deck per request. Once two bands are known, the
    time step of later points comes from a fit of 1/f against the band code.
    """

    def __init__(self, corner, rundir, vdd, vmid, temp=None):
        self.corner = corner
        self.rundir = Path(rundir)
        self.vdd = vdd
        self.vmid = vmid
        self.temp = temp
        self.results = {}
        self.batches = 0
        self.start = None

    @staticmethod
    def key(band, offset):
        return (int(band), round(float(offset), 4))

    def guess(self, band, offset):
        known = {}
        for (b, o), item in self.results.items():
            known.setdefault(b, []).append(item["f_mhz"] / (1 + GUESS_GAIN_PER_V * o))
        if band in known:
            centre = float(np.mean(known[band]))
        elif len(known) >= 2:
            bands = np.array(sorted(known), dtype=float)
            inverse = np.array([1 / np.mean(known[b]) for b in sorted(known)])
            slope, intercept = np.polyfit(bands, inverse, 1)
            if intercept + slope * band <= 0:
                return None
            centre = 1 / (intercept + slope * band)
        else:
            return None
        return centre * (1 + GUESS_GAIN_PER_V * offset)

    def ensure(self, wanted, name):
        missing = []
        for band, offset in wanted:
            key = self.key(band, offset)
            if key not in self.results and key not in missing:
                missing.append(key)
        if not missing:
            return
        guesses = [self.guess(b, o) for b, o in missing]
        points = [(b, self.vmid + o) for b, o in missing]
        self.batches += 1
        if self.start is None:
            self.start = start_state(self.corner, self.rundir / "start", points[0], self.vdd, temp=self.temp)
        results = run_points(self.corner, self.rundir / f"{name}{self.batches}", points, name, self.vdd,
                             temp=self.temp, guesses=guesses, start=self.start)
        for key, item in zip(missing, results):
            self.results[key] = item

    def item(self, band, offset):
        return self.results[self.key(band, offset)]

    def f(self, band, offset):
        return self.item(band, offset)["f_mhz"]

    def curve(self, band, offsets):
        return [self.f(band, o) for o in offsets]


class _Missing(Exception):
    pass


def search_bands(cache, moduli, rounds=8):
    """The sequencer's band search for each N at vmid, run side by side on one cache.

    Each round runs every band that some search still needs in one deck, so three searches
    cost about six decks. Returns {n: (band, counts seen, band within the count window)}.
    """
    from kohlinkclock import calibration

    found = {}
    for _ in range(rounds):
        needed = []
        for n in moduli:
            if n in found:
                continue

            def count_at(band):
                key = cache.key(band, 0.0)
                if key not in cache.results:
                    raise _Missing(band)
                return calibration.divider_count(cache.results[key]["f_mhz"] * 1e6, n,
                                                 calibration.SEARCH_CYCLES)
            try:
                band, count, trials = calibration.band_search(count_at)
                found[n] = (band, trials, calibration.band_ok(count))
            except _Missing as missing:
                needed.append((missing.args[0], 0.0))
        if not needed:
            return found
        cache.ensure(needed, "search")
    raise spice.SimulationError(f"band search did not finish in {rounds} rounds")


# ------------------------------------------------------------------------------
# Tuning figures
# ------------------------------------------------------------------------------

def crossing_voltage(vctrl, freq, target):
    """Control voltage where a rising tuning curve meets target, extrapolated past its ends."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if len(vctrl) < 2 or len(vctrl) != len(freq) or not np.all(np.isfinite(freq)):
        raise ValueError("tuning curve needs at least two finite points of equal length")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("tuning curve is not monotonic")
    if target <= freq[0]:
        slope = (freq[1] - freq[0]) / (vctrl[1] - vctrl[0])
        return float(vctrl[0] + (target - freq[0]) / slope)
    if target >= freq[-1]:
        slope = (freq[-1] - freq[-2]) / (vctrl[-1] - vctrl[-2])
        return float(vctrl[-1] + (target - freq[-1]) / slope)
    return float(np.interp(target, freq, vctrl))


def window_margin(vctrl, freq, target, vmid, window):
    """Distance in V of the voltage for target from the nearer edge of vmid +- window."""
    return window - abs(crossing_voltage(vctrl, freq, target) - vmid)


def best_band(curves, offsets, target, window):
    """Band whose curve meets target farthest inside the window: (band, margin in V, offset in V)."""
    if not curves:
        raise ValueError("no tuning curves")
    best = None
    for band in sorted(curves):
        offset = crossing_voltage(offsets, curves[band], target)
        margin = window - abs(offset)
        if best is None or margin > best[1]:
            best = (band, margin, offset)
    return best


def smallest_overlap(low, high):
    """Least overlap of adjacent bands, from each band's frequency at the window's bottom and top.

    Band b + 1 is slower than band b, so the pair overlaps by high[b + 1] - low[b].
    """
    bands = sorted(low)
    if sorted(high) != bands or len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError("overlap needs both ends of a run of adjacent bands")
    return min(high[b + 1] - low[b] for b in bands[:-1])


def gain_figures(offsets, curve, step):
    """Gain over vmid -+ step, and the largest departure of the local gain from it in percent.

    The local gain is the slope of a quadratic fitted to every point, because differences of
    short transients carry a few percent of measurement noise.
    """
    points = dict(zip([round(o, 4) for o in offsets], curve))
    if len(points) < 3 or round(step, 4) not in points or round(-step, 4) not in points:
        raise ValueError("gain needs points at both ends of the step and one between")
    gain = (points[round(step, 4)] - points[round(-step, 4)]) / (2 * step)
    if not gain > 0:
        raise ValueError(f"gain is not positive ({gain})")
    quadratic, linear, _ = np.polyfit(offsets, curve, 2)
    local = [linear + 2 * quadratic * v for v in (-step, step)]
    spread = max(abs(g - gain) for g in local) / gain * 100
    return gain, spread
