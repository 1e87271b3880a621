# ------------------------------------------------------------------------------
# model.py  Sampled phase-domain model of the Kohlinkclock loop
# ------------------------------------------------------------------------------

"""Phase-domain model of the unipolar-pump, sample-hold loop, stepped once per reference cycle.

Times are in seconds, and phases are kept as edge times: an offset is the divider edge less the
reference edge (positive while the reference leads, as kohlinkclock.measure.edge_offsets). Noise
densities are one-sided, in s^2/Hz of edge timing.
"""

import math
import tomllib
from dataclasses import dataclass, field
from typing import Callable, Optional

import numpy as np
from scipy import linalg, optimize

from kohlinkclock import calibration


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Design values (Kohlinkclock architecture, section 4)
# ------------------------------------------------------------------------------

NOMINAL_BAND0_HZ = 1.2e9
NOMINAL_BAND31_HZ = 0.54e9
NOMINAL_GAIN_HZ_PER_V = 550e6
NOMINAL_VMID_V = 0.8


def nominal_frequency(band, vctrl):
    """Design tuning family: 32 bands spaced by a fixed ratio, one gain, band 0 fastest.

    At vmid the bands run from 1.2 GHz to 540 MHz, so the window of vmid +-0.25 V spans
    about 400 MHz to 1.34 GHz.
    """
    ratio = (NOMINAL_BAND0_HZ / NOMINAL_BAND31_HZ - 1) / 31
    return NOMINAL_BAND0_HZ / (1 + ratio * band) + NOMINAL_GAIN_HZ_PER_V * (vctrl - NOMINAL_VMID_V)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class LoopParams:
    """One loop at one corner and N.

    c1_f is every capacitance on vctrl apart from Cs (the filter's C1, the ring's input and
    wires); Cs joins it through r_switch_ohm while the sample switch is closed. guard_s is
    the time from the end of the later pulse to the switch closing.
    """
    n: int
    ref_hz: float
    icp_a: float
    irst_a: float
    t_rst_s: float
    reset_delay_s: float
    cs_f: float
    c1_f: float
    c2_f: float
    r_ohm: float
    vmid_v: float
    window_v: float
    band: int
    kvco_hz_per_v: float
    frequency: Callable = field(repr=False, default=nominal_frequency)
    trim: Optional[int] = None
    guard_s: float = 100e-12
    r_switch_ohm: float = 0.0
    calibration: Optional[object] = field(repr=False, default=None)
    noise: dict = field(repr=False, default_factory=dict)
    source: str = "design values"

    @classmethod
    def nominal(cls, n=16, trim=None):
        """Design values of the architecture, with band and trim from the sequencer's rule."""
        result = calibration.calibrate(nominal_frequency, n, NOMINAL_VMID_V)
        code = result.trim if trim is None else trim
        icp = calibration.icp_of_code(code)
        params = cls(n=n, ref_hz=calibration.REF_HZ, icp_a=icp, irst_a=10 * icp,
                     t_rst_s=0.2e-9, reset_delay_s=0.2e-9, cs_f=0.5e-12, c1_f=0.19e-12,
                     c2_f=17e-12, r_ohm=20e3, vmid_v=NOMINAL_VMID_V, window_v=0.25,
                     band=result.band, kvco_hz_per_v=0.0, frequency=nominal_frequency,
                     trim=code, calibration=result)
        params.kvco_hz_per_v = gain_at_lock(params)
        return params

    @property
    def lock_offset_s(self):
        """Offset at which the net charge is zero: Icp (offset + delay) = Irst t_rst."""
        return self.irst_a * self.t_rst_s / self.icp_a - self.reset_delay_s

    @property
    def vco_hz(self):
        return self.n * self.ref_hz

    def check(self):
        positive = ("ref_hz", "icp_a", "irst_a", "t_rst_s", "cs_f", "c1_f", "c2_f", "r_ohm")
        for name in positive:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive and finite, not {value!r}")
        if self.n not in calibration.MODULI:
            raise ModelError(f"N must be one of {sorted(calibration.MODULI)}, not {self.n}")
        if not self.reset_delay_s >= 0:
            raise ModelError(f"reset delay must not be negative, not {self.reset_delay_s}")
        if self.lock_offset_s <= 0:
            raise ModelError(f"lock offset {self.lock_offset_s:.3e} s is not positive, the loop has no linear range")
        return self


# Tuning curves are tabulated over vmid +- this span, twice the control window
TUNING_SPAN_V = 0.5


def lock_vctrl(params):
    """vctrl at which the band runs at N times the reference."""
    target = params.vco_hz
    low, high = params.vmid_v - TUNING_SPAN_V, params.vmid_v + TUNING_SPAN_V

    def error(v):
        return params.frequency(params.band, v) - target

    if error(low) * error(high) > 0:
        raise ModelError(f"band {params.band} does not reach {target / 1e6:.1f} MHz")
    return optimize.brentq(error, low, high, xtol=1e-9)


def gain_at_lock(params, step_v=5e-3):
    v = lock_vctrl(params)
    return (params.frequency(params.band, v + step_v) - params.frequency(params.band, v - step_v)) / (2 * step_v)


# ------------------------------------------------------------------------------
# Filter between samples
# ------------------------------------------------------------------------------

def node_matrix(params, closed):
    """d/dt of (vctrl, zero node, Cs) with the sample switch open or closed.

    With no switch resistance a closed switch merges Cs into C1, so Cs follows vctrl.
    """
    p = params
    g = 1 / p.r_ohm
    c1, c2, cs = p.c1_f, p.c2_f, p.cs_f
    if not closed:
        return np.array([[-g / c1, g / c1, 0.0], [g / c2, -g / c2, 0.0], [0.0, 0.0, 0.0]])
    if p.r_switch_ohm <= 0:
        c = c1 + cs
        return np.array([[-g / c, g / c, 0.0], [g / c2, -g / c2, 0.0], [-g / c, g / c, 0.0]])
    gs = 1 / p.r_switch_ohm
    return np.array([[-(g + gs) / c1, g / c1, gs / c1], [g / c2, -g / c2, 0.0], [gs / cs, 0.0, -gs / cs]])


class FilterMode:
    """Exact solution of one switch state from the eigenvectors of its node matrix.

    Open, Cs is left out and holds; merged, Cs follows vctrl. Either way the nodes that move
    form a system with distinct rates.
    """

    def __init__(self, matrix, merged=False):
        self.merged = merged
        self.active = [0, 1, 2] if matrix[2, 2] != 0 else [0, 1]
        rates, vectors = np.linalg.eig(matrix[np.ix_(self.active, self.active)])
        self.rates = rates.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)

    def after(self, state, dt):
        out = np.array(state, dtype=float)
        out[self.active] = self.vectors @ (np.exp(self.rates * dt) * (self.inverse @ out[self.active]))
        if self.merged:
            out[2] = out[0]
        return out

    def vctrl_at(self, state, times):
        weights = self.vectors[0] * (self.inverse @ np.asarray(state, dtype=float)[self.active])
        return np.exp(np.outer(times, self.rates)) @ weights


def share(params, state, charge_c):
    """Net pump charge onto Cs at the switch closing, merged with C1 when the switch has no resistance."""
    p = params
    v1, v2, vcs = state
    vcs = vcs + charge_c / p.cs_f
    if p.r_switch_ohm <= 0:
        v1 = vcs = (p.c1_f * v1 + p.cs_f * vcs) / (p.c1_f + p.cs_f)
    return np.array([v1, v2, vcs])


# ------------------------------------------------------------------------------
# Large-signal loop, one reference cycle a step
# ------------------------------------------------------------------------------

QUADRATURE_NODES, QUADRATURE_WEIGHTS = np.polynomial.legendre.leggauss(6)
SPAN_S = 2e-9


class SampledLoop:
    """Event model of detector, pump, sample switch, filter, ring and divider.

    A reference edge sets UP and opens the switch, a divider edge sets DN, and one reset
    delay after both are set UP ends with an Irst pulse of t_rst before it. The net charge
    Icp t_up - Irst t_rst lands on Cs and is shared with C1 when the switch closes, one guard
    after the later pulse (A PLL with a Unipolar Charge Pump and a Loop Filter Consisting of a
    Sample-Hold Capacitor and a Second-Order RC Filter, section III.1). When the divider leads,
    UP lasts the reset delay alone, so the charge saturates near -9 Icp t_rst. Between events
    the filter is solved exactly and the ring phase is integrated from its tuning curve.
    """

    def __init__(self, params, vctrl=None, offset_s=None):
        self.params = params.check()
        self.period_s = 1 / params.ref_hz
        self.ref_hz = params.ref_hz
        start_v = lock_vctrl(params) if vctrl is None else float(vctrl)
        self.state = np.array([start_v, start_v, start_v])
        self.modes = {False: FilterMode(node_matrix(params, False)),
                      True: FilterMode(node_matrix(params, True), merged=params.r_switch_ohm <= 0)}
        offset = params.lock_offset_s if offset_s is None else float(offset_s)
        self.offset_s = offset

        # Tuning table, so the phase integral costs a lookup
        grid = np.linspace(params.vmid_v - TUNING_SPAN_V, params.vmid_v + TUNING_SPAN_V, 1001)
        self._grid = grid
        self._table = np.array([params.frequency(params.band, v) for v in grid])
        if np.any(np.diff(self._table) <= 0):
            raise ModelError(f"band {params.band} frequency is not monotonic in vctrl")

        # Start at most half a cycle before the next reference edge, which falls at zero, and
        # within one divider period of the first divider edge, which falls at the offset
        divider_period = params.n / self._freq(self.vctrl_v)
        start_gap = min(offset + 0.5 * self.period_s, 0.9 * divider_period)
        self.time_s = offset - start_gap
        self.grid_s = -self.period_s
        self.last_ref_s = -self.period_s
        if not (start_gap > 0 and self.time_s <= 0):
            raise ModelError(f"start offset {offset:.3e} s does not fit the divider period {divider_period:.3e} s")
        self.phase = 1.0 - start_gap / divider_period
        self.closed = True
        self.charge_c = 0.0
        self.up_start = None
        self.dn = False
        self.reset_at = None
        self.close_at = None
        self.div_edges = [offset - self.period_s]
        self.cycle = 0

    # Ring
    def _freq(self, v):
        return np.interp(v, self._grid, self._table)

    @property
    def vctrl_v(self):
        return float(self.state[0])

    def _voltages(self, dt):
        return self.modes[self.closed].after(self.state, dt)

    def _phase_gain(self, dt):
        """Divider cycles gained over dt, from Gauss-Legendre spans of the ring frequency."""
        if dt <= 0:
            return 0.0
        pieces = max(1, int(math.ceil(dt / SPAN_S)))
        edges = np.linspace(0.0, dt, pieces + 1)
        mid = 0.5 * (edges[:-1] + edges[1:])
        half = 0.5 * (edges[1:] - edges[:-1])
        times = (mid[:, None] + half[:, None] * QUADRATURE_NODES[None, :]).ravel()
        v1 = self.modes[self.closed].vctrl_at(self.state, times)
        weights = (half[:, None] * QUADRATURE_WEIGHTS[None, :]).ravel()
        return float(np.dot(weights, self._freq(v1))) / self.params.n

    def _advance(self, dt):
        self.phase += self._phase_gain(dt)
        self.state = self._voltages(dt)
        self.time_s += dt

    def _divider_edge_within(self, dt):
        """Time to the next divider edge if it falls within dt, else None."""
        need = 1.0 - self.phase
        if self._phase_gain(dt) < need:
            return None
        low, high = 0.0, dt
        guess = min(dt, need * self.params.n / self._freq(self.vctrl_v))
        for _ in range(60):
            gained = self._phase_gain(guess)
            if abs(gained - need) < 1e-13 or high - low < 1e-16:
                return guess
            if gained < need:
                low = guess
            else:
                high = guess
            slope = self._freq(self._voltages(guess)[0]) / self.params.n
            step = guess - (gained - need) / slope
            guess = step if low < step < high else 0.5 * (low + high)
        return guess

    # Events
    def _reference_edge(self):
        if self.up_start is None:
            self.up_start = self.time_s
            if self.closed:
                self.closed = False
                self.charge_c = 0.0
            self.close_at = None
            if self.dn and self.reset_at is None:
                self.reset_at = self.time_s + self.params.reset_delay_s

    def _divider_edge(self):
        self.phase -= 1.0
        self.div_edges.append(self.time_s)
        if not self.dn:
            self.dn = True
            if self.up_start is not None and self.reset_at is None:
                self.reset_at = self.time_s + self.params.reset_delay_s

    def _reset(self):
        p = self.params
        self.charge_c += p.icp_a * (self.time_s - self.up_start) - p.irst_a * p.t_rst_s
        self.up_start = None
        self.dn = False
        self.reset_at = None
        self.close_at = self.time_s + p.guard_s

    def _close(self):
        self.state = share(self.params, self.state, self.charge_c)
        self.closed = True
        self.close_at = None
        self.charge_c = 0.0

    def _run_until(self, stop, ref_time=None):
        for _ in range(10000):
            pending = [(stop, "stop")]
            if ref_time is not None:
                pending.append((ref_time, "ref"))
            if self.reset_at is not None:
                pending.append((self.reset_at, "reset"))
            if self.close_at is not None:
                pending.append((self.close_at, "close"))
            when, what = min(pending)
            dt = max(0.0, when - self.time_s)
            edge = self._divider_edge_within(dt)
            if edge is not None:
                self._advance(edge)
                self._divider_edge()
                continue
            self._advance(dt)
            if what == "stop":
                return
            if what == "ref":
                self._reference_edge()
                ref_time = None
            elif what == "reset":
                self._reset()
            else:
                self._close()
        raise ModelError("event limit reached within one reference cycle")

    def step(self, ref_shift_s=0.0):
        """Advance one reference cycle; the edge is ref_shift_s late against the nominal grid.

        Returns the divider period over the cycle and vctrl after the sample.
        """
        period = 1 / self.ref_hz
        self.grid_s += period
        ref_time = self.grid_s + ref_shift_s
        if ref_time < self.time_s:
            raise ModelError("reference edge moved into time already simulated")
        self._run_until(ref_time + 0.75 * period, ref_time)
        self.last_ref_s = ref_time
        self.offset_s = self.div_edges[-1] - ref_time
        self.cycle += 1
        return self.div_edges[-1] - self.div_edges[-2], self.vctrl_v


def step_response(params, step_s, cycles):
    """Offset per reference cycle from lock, with every reference edge delayed by step_s."""
    loop = SampledLoop(params)
    offsets = np.empty(cycles)
    for k in range(cycles):
        loop.step(step_s)
        offsets[k] = loop.offset_s
    return offsets


def settling_cycles(params, phase_error_s, cycles=200, within_s=5e-12):
    """Reference cycles until the offset stays within within_s of lock, from a release at vmid.

    The loop is released at vmid with the reference phase_error_s off the lock offset (positive
    while the reference leads by more than in lock), so it starts with the band's frequency
    error as well. A loop still outside at the end gives cycles.
    """
    lock = params.lock_offset_s
    loop = SampledLoop(params, vctrl=params.vmid_v, offset_s=lock + phase_error_s)
    offsets = np.empty(cycles)
    for k in range(cycles):
        loop.step()
        offsets[k] = loop.offset_s
    away = np.nonzero(np.abs(offsets - lock) > within_s)[0]
    return int(away[-1]) + 1 if away.size else 0


def later_settling_sign(params, phase_error_s, cycles=200, within_s=5e-12):
    """Sign of the start error that settles later from vmid, and its settling cycles.

    One sign works with the band's frequency error and the other against it. With a one-sided
    pump the downward charge a cycle saturates, so the sign that needs it recovers more slowly.
    """
    found = {sign: settling_cycles(params, sign * phase_error_s, cycles, within_s) for sign in (1, -1)}
    sign = max(found, key=lambda s: (found[s], s))
    return sign, found[sign]


# ------------------------------------------------------------------------------
# Relock
# ------------------------------------------------------------------------------

RELOCK_TOLERANCE_S = 20e-12
RELOCK_STEP = 0.01


def relock_time(params, fraction=RELOCK_STEP, cycles=600, tolerance_s=RELOCK_TOLERANCE_S):
    """Time after a reference frequency step until the offset stays within tolerance of lock.

    Returns the time and the offsets. A loop still outside at the end of the run gives inf.
    """
    loop = SampledLoop(params)
    loop.ref_hz = params.ref_hz * (1 + fraction)
    start = loop.grid_s
    times = np.empty(cycles)
    offsets = np.empty(cycles)
    for k in range(cycles):
        loop.step()
        times[k] = loop.last_ref_s - start
        offsets[k] = loop.offset_s
    outside = np.nonzero(np.abs(offsets - params.lock_offset_s) > tolerance_s)[0]
    if outside.size == 0:
        return 0.0, offsets
    if outside[-1] >= cycles - 20:
        return math.inf, offsets
    return float(times[outside[-1] + 1]), offsets


# ------------------------------------------------------------------------------
# Small-signal sampled loop
# ------------------------------------------------------------------------------

def linear_map(params):
    """One-cycle map x' = A x + B s about lock, sampled at the divider edge.

    x is (vctrl, zero node, Cs voltage, divider edge delay), s the reference edge delay.
    From the divider edge the switch stays open for the reset delay and the guard, the
    charge Icp (delay - s) lands on Cs and is shared with C1 (A PLL with a Unipolar Charge
    Pump and a Loop Filter Consisting of a Sample-Hold Capacitor and a Second-Order RC
    Filter, section III.1), the filter runs closed to the next reference edge and open to
    the next divider edge. The divider period shrinks by Kvco / f0 times the integral of
    vctrl over it (Gardner, Charge-Pump Phase-Lock Loops, its discrete-time analysis of the
    sampled loop, with the impulse taken at the switch closing rather than at the edge).
    """
    p = params.check()
    period = 1 / p.ref_hz
    offset = p.lock_offset_s
    open_after_edge = p.reset_delay_s + p.guard_s
    closed_span = period - offset - open_after_edge
    if closed_span <= 0:
        raise ModelError("the switch never closes within the reference cycle")

    # State (v1, v2, vcs, delay, integral of v1, s)
    size = 6
    nodes = [0, 1, 2, 4]

    def run(closed, span):
        augmented = np.zeros((4, 4))
        augmented[:3, :3] = node_matrix(p, closed)
        augmented[3, 0] = 1.0
        stage = np.eye(size)
        stage[np.ix_(nodes, nodes)] = linalg.expm(augmented * span)
        return stage

    dump = np.eye(size)
    dump[2, 3] += p.icp_a / p.cs_f
    dump[2, 5] -= p.icp_a / p.cs_f
    if p.r_switch_ohm <= 0:
        merge = np.eye(size)
        total = p.c1_f + p.cs_f
        for row in (0, 2):
            merge[row, :] = 0.0
            merge[row, 0] = p.c1_f / total
            merge[row, 2] = p.cs_f / total
        dump = merge @ dump

    divide = np.eye(size)
    divide[3, 4] = -p.kvco_hz_per_v / p.vco_hz

    cycle = divide @ run(False, offset) @ run(True, closed_span) @ dump @ run(False, open_after_edge)
    keep = [0, 1, 2, 3]
    return cycle[np.ix_(keep, keep)], cycle[np.ix_(keep, [5])][:, 0]


def linear_step_response(params, step_s, cycles):
    """Offsets of the small-signal map for a reference delay step, for checking the event model."""
    a, b = linear_map(params)
    x = np.zeros(4)
    out = np.empty(cycles)
    for k in range(cycles):
        out[k] = params.lock_offset_s + x[3] - step_s
        x = a @ x + b * step_s
    return out


def transfer_function(params):
    """H(f) from reference edge delay to divider edge delay, at z = exp(j 2 pi f / f_ref)."""
    a, b = linear_map(params)
    c = np.array([0.0, 0.0, 0.0, 1.0])
    eye = np.eye(4)

    def h(freqs):
        z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(freqs, dtype=float)) / params.ref_hz)
        return np.array([c @ np.linalg.solve(zk * eye - a, b) for zk in z])
    return h


def jitter_transfer(params, freqs):
    return transfer_function(params)(freqs)


def open_loop(params, freqs):
    """Sampled open loop; the loop is single with unity feedback, so G = H / (1 - H)."""
    h = jitter_transfer(params, freqs)
    return h / (1 - h)


def _first_crossing(function, level, low, high, points=600):
    """Lowest frequency in (low, high) where function falls through level."""
    freqs = np.geomspace(low, high, points)
    values = np.array([function(f) for f in freqs])
    below = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    if below.size == 0:
        return None
    k = below[0]
    return optimize.brentq(lambda f: function(f) - level, freqs[k], freqs[k + 1], xtol=1.0)


def bandwidth_hz(params):
    """-3 dB frequency of the sampled jitter transfer, past any peaking."""
    nyquist = params.ref_hz / 2
    h = transfer_function(params)
    magnitude = lambda f: abs(h(f)[0])
    freqs = np.geomspace(1e3, nyquist, 600)
    values = np.array([magnitude(f) for f in freqs])
    peak = int(np.argmax(values))
    found = _first_crossing(magnitude, 1 / math.sqrt(2), freqs[peak], nyquist)
    if found is None:
        raise ModelError("the jitter transfer does not fall by 3 dB below half the reference")
    return found


def crossover(params):
    """Unity-gain frequency and phase margin in degrees of the sampled open loop."""
    nyquist = params.ref_hz / 2
    h = transfer_function(params)
    gain = lambda f: h(f)[0] / (1 - h(f)[0])
    found = _first_crossing(lambda f: abs(gain(f)), 1.0, 1e3, nyquist)
    if found is None:
        raise ModelError("the open loop has no unity-gain crossing below half the reference")
    phase = math.degrees(np.angle(gain(found)))
    margin = 180 + phase if phase <= 0 else phase - 180
    return found, margin


# ------------------------------------------------------------------------------
# Noise (one-sided, seconds^2 per Hz of edge timing)
# ------------------------------------------------------------------------------

JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 25e6


@dataclass
class NoiseSource:
    """A noise density at its entry: 'ring' sources add at the ring, 'input' at the reference."""
    name: str
    entry: str
    density: Callable
    run: str = ""

    def __post_init__(self):
        if self.entry not in ("ring", "input"):
            raise ModelError(f"noise entry must be 'ring' or 'input', not {self.entry!r}")


def timing_from_phase_noise(dbc_per_hz, carrier_hz):
    """Open-loop phase noise L(f) in dBc/Hz as edge timing; S_phi = 2 L."""
    return 2 * 10 ** (np.asarray(dbc_per_hz, dtype=float) / 10) / (2 * math.pi * carrier_hz) ** 2


def timing_from_control_noise(volts2_per_hz, freqs, gain_hz_per_v, carrier_hz):
    """Ring edge timing from voltage noise at a tuning input: S_phi = (K / f)^2 S_v."""
    freqs = np.asarray(freqs, dtype=float)
    return (gain_hz_per_v / freqs) ** 2 * np.asarray(volts2_per_hz) / (2 * math.pi * carrier_hz) ** 2


def timing_from_pump_noise(amps2_per_hz, params):
    """Pump current noise referred to the reference edge: the detector gives Icp / T per second."""
    return np.asarray(amps2_per_hz, dtype=float) / (params.icp_a * params.ref_hz) ** 2


def integrate(freqs, density):
    """Integral of a density over its frequency grid, trapezoids in log frequency."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.ndim != 1 or freqs.shape != density.shape or freqs.size < 2:
        raise ModelError("frequency and density must be 1-D arrays of one length, at least two points")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(density))):
        raise ModelError("noise density holds NaN or infinite values")
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise ModelError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise ModelError("noise density is negative")
    logf = np.log(freqs)
    return float(np.trapezoid(density * freqs, logf))


def output_noise(params, freqs, sources):
    """Each source's density at the output: ring sources through 1 - H, the rest through H."""
    h = jitter_transfer(params, freqs)
    out = {}
    for source in sources:
        density = np.asarray(source.density(np.asarray(freqs)), dtype=float)
        shape = np.abs(1 - h) ** 2 if source.entry == "ring" else np.abs(h) ** 2
        out[source.name] = density * shape
    return out


def jitter_rms(params, sources, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ, points=400):
    """rms jitter from low to high, total and by source."""
    if not sources:
        raise ModelError("no noise source to integrate")
    freqs = np.geomspace(low, high, points)
    out = output_noise(params, freqs, sources)
    by_source = {name: math.sqrt(integrate(freqs, density)) for name, density in out.items()}
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    return total, by_source


# ------------------------------------------------------------------------------
# Figures of one loop
# ------------------------------------------------------------------------------

def figures(params, sources=None):
    """Bandwidth, crossover, phase margin, relock of both signs and, with sources, jitter."""
    bw = bandwidth_hz(params)
    fc, pm = crossover(params)
    relock = [relock_time(params, sign * RELOCK_STEP)[0] for sign in (1, -1)]
    values = {"bw_mhz": bw / 1e6, "crossover_mhz": fc / 1e6, "pm_deg": pm,
              "relock_us": max(relock) * 1e6}
    if sources:
        total, by_source = jitter_rms(params, sources)
        values["jitter_rms_ps"] = total * 1e12
        for name, value in by_source.items():
            values[f"jitter_{name}_ps"] = value * 1e12
    return values


# ------------------------------------------------------------------------------
# Worst of several N
# ------------------------------------------------------------------------------

def margin(value, low=None, high=None):
    """Distance inside a row's bounds, negative outside; a value that is not finite has none."""
    if low is None and high is None:
        raise ModelError("a row needs a bound")
    if not math.isfinite(value):
        return -math.inf
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


def least_margin(values, low=None, high=None):
    """Key of the value with the least margin to the bounds."""
    if not values:
        raise ModelError("no values to choose from")
    return min(values, key=lambda key: margin(values[key], low, high))


def row_bounds(path, bench, names):
    """(min, max) of each named figure's binding row in a limits file; stretch rows are skipped."""
    with open(path, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    bounds = {}
    for spec in specs:
        prefix, _, name = str(spec.get("figure", "")).partition(".")
        if prefix == bench and name in names and not spec.get("stretch"):
            bounds[name] = (spec.get("min"), spec.get("max"))
    missing = [name for name in names if name not in bounds]
    if missing:
        raise ModelError(f"{path} has no binding row for {', '.join(missing)}")
    return bounds
