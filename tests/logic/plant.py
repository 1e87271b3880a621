# ------------------------------------------------------------------------------
# plant.py  Loop model around kc_control for the logic testbench
# ------------------------------------------------------------------------------

"""Analog side of the loop as kc_control sees it. Times are in seconds."""

import math
from collections import deque
from dataclasses import replace

from kohlinkclock import calibration, model

# Preset buffer settling, far shorter than the 64-cycle wait
PRESET_TAU_S = 0.2e-6

# Pump compliance: past vmid +-window_v the ring keeps only this share of its gain
COMPLIANCE_SLOPE = 0.02

# A divider edge is placed this far ahead of the first counted reference edge
ALIGN_LEAD_S = 200e-12
SETTLE_CYCLES = calibration.SETTLE_CYCLES


class PlantError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def window_limited(frequency, vmid, window):
    """Curve whose control range ends at the pump's compliance, still rising so the model accepts it."""
    def limited(band, vctrl):
        excess = abs(vctrl - vmid) - window
        if excess > 0:
            vctrl = vmid + math.copysign(window + COMPLIANCE_SLOPE * excess, vctrl - vmid)
        return frequency(band, vctrl)
    return limited


def scaled(frequency, factor):
    """Every band slower or faster by one factor."""
    return lambda band, vctrl: factor * frequency(band, vctrl)


def steeper(frequency, vmid, factor):
    """The same band centres with the gain multiplied by factor."""
    return lambda band, vctrl: frequency(band, vmid) + factor * (frequency(band, vctrl) - frequency(band, vmid))


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

class Plant:
    """Divider edge source for one N and one set of tuning curves."""

    def __init__(self, n, frequency=None):
        self.base = model.LoopParams.nominal(n)
        self.n = n
        self.vmid = self.base.vmid_v
        curve = frequency if frequency is not None else self.base.frequency
        self.frequency = window_limited(curve, self.vmid, self.base.window_v)

        self.vctrl = self.vmid
        self.band = 0
        self.psel = (0, 0)
        self.loop = None
        self.loop_zero_s = 0.0
        self.loop_edges_used = 0
        self.period_s = None
        self.next_rise_s = None
        self.last_rise_s = None
        self.level = 0
        self.events = deque()
        self.align_cycle = None
        self.forced_ratio = None
        self.forced_applied = None

    # Preset voltages
    def vpreset(self, psel0, psel1):
        if psel0 and psel1:
            raise PlantError("psel0 and psel1 are both high")
        if psel0:
            return self.vmid - calibration.GAIN_STEP_V
        if psel1:
            return self.vmid + calibration.GAIN_STEP_V
        return self.vmid

    def divider_period(self):
        hz = self.frequency(self.band, self.vctrl)
        if not hz > 0:
            raise PlantError(f"ring frequency {hz} Hz at band {self.band}, vctrl {self.vctrl:.3f} V")
        return self.n / hz

    # Edge queue
    def _cut(self, now_s):
        """Forget every edge still to come; a divider left high falls at once."""
        self.events.clear()
        if self.level == 1:
            self.events.append((now_s + 1e-12, 0))

    def _push_rise(self, rise_s, period_s):
        self.events.append((rise_s, 1))
        self.events.append((rise_s + 0.5 * period_s, 0))

    def pop_until(self, time_s):
        """Queued divider levels due before time_s, in order."""
        out = []
        while self.events and self.events[0][0] < time_s:
            time, value = self.events.popleft()
            self.level = value
            if value == 1:
                self.last_rise_s = time
            out.append((time, value))
        return out

    # Open loop
    def _open_loop(self, now_s, horizon_s, period_s=None):
        self.period_s = self.divider_period() if period_s is None else period_s
        if self.next_rise_s is None or self.next_rise_s <= now_s:
            self.next_rise_s = now_s + self.period_s
        while self.next_rise_s < horizon_s:
            self._push_rise(self.next_rise_s, self.period_s)
            self.next_rise_s += self.period_s
        self.events = deque(sorted(self.events))

    def _align(self, count_start_s, now_s):
        """Phase jump before a counting window, so every window reads the floor of its count.

        calibration.divider_count takes the floor of the ideal count. A window of whole
        reference cycles reads that floor or one more, depending on the divider's phase at
        its start, and an edge just ahead of the first counted reference edge gives the floor.
        """
        self._cut(now_s)
        self.next_rise_s = count_start_s - ALIGN_LEAD_S

    # Closed loop
    def _close(self, band, trim, now_s, zero_s, ref_period_s):
        icp = calibration.icp_of_code(trim)
        params = replace(self.base, band=band, trim=trim, icp_a=icp, irst_a=10 * icp,
                         frequency=self.frequency, ref_hz=1 / ref_period_s)
        period = self.divider_period()
        rise = self.next_rise_s if self.next_rise_s is not None else now_s + period
        if rise - now_s < 1e-12:
            rise += period
        gap = min(rise - now_s, period * (1 - 1e-6))
        offset = gap - (zero_s - now_s)
        self._cut(now_s)
        self.loop = model.SampledLoop(params, vctrl=self.vctrl, offset_s=offset)
        # Edge times and the reference rate are read from the model directly, because the
        # period that step() returns cannot place edges while the loop is acquiring
        if not (isinstance(getattr(self.loop, "div_edges", None), list) and hasattr(self.loop, "ref_hz")):
            raise PlantError("SampledLoop no longer keeps div_edges and ref_hz, which the plant needs")
        self.loop_zero_s = zero_s
        self.loop_edges_used = 1

    def _closed_loop(self, ref_period_s):
        self.loop.ref_hz = 1 / ref_period_s
        period, self.vctrl = self.loop.step()
        self.period_s = period
        edges = self.loop.div_edges
        for index in range(self.loop_edges_used, len(edges)):
            self._push_rise(self.loop_zero_s + edges[index], edges[index] - edges[index - 1])
        self.loop_edges_used = len(edges)
        self.events = deque(sorted(self.events))

    def _leave_closed_loop(self, now_s):
        # The model has no pump compliance, so vctrl is brought back inside the window
        window = self.base.window_v
        self.vctrl = min(max(self.vctrl, self.vmid - window), self.vmid + window)
        self._cut(now_s)
        self.loop = None
        self.next_rise_s = None if self.last_rise_s is None else self.last_rise_s + self.period_s

    # One reference cycle
    def cycle(self, outputs, cycle, now_s, next_rise_s, ref_period_s, reference_running, divider_running):
        """Advance from the middle of one reference cycle to the middle of the next.

        outputs holds the logic's outputs during this cycle, now_s is the middle of this cycle,
        next_rise_s the next reference edge and ref_period_s the period of this cycle.
        """
        horizon_s = next_rise_s + 0.5 * ref_period_s

        if not divider_running or not outputs["en"]:
            self.loop = None
            self._cut(now_s)
            self.next_rise_s = None
            return

        # A forced ratio replaces ring and loop with a fixed number of divider edges a cycle
        if self.forced_ratio is not None:
            if self.forced_applied != (self.forced_ratio, ref_period_s):
                self._cut(now_s)
                self.next_rise_s = next_rise_s + ref_period_s / 3
                self.forced_applied = (self.forced_ratio, ref_period_s)
            self._open_loop(now_s, horizon_s, ref_period_s / self.forced_ratio)
            return

        psel = (outputs["psel0"], outputs["psel1"])
        target = self.vpreset(*psel)
        if outputs["band"] != self.band or psel != self.psel:
            self.align_cycle = cycle + SETTLE_CYCLES - 1
        self.band = outputs["band"]
        self.psel = psel

        closing = outputs["pump_en"] and not outputs["preset"] and reference_running
        if closing:
            if self.loop is None:
                self._close(self.band, outputs["trim"], now_s, next_rise_s, ref_period_s)
            self._closed_loop(ref_period_s)
            return

        if self.loop is not None:
            self._leave_closed_loop(now_s)
        if outputs["preset"]:
            self.vctrl = target + (self.vctrl - target) * math.exp(-ref_period_s / PRESET_TAU_S)
        if self.align_cycle == cycle and outputs["preset"] and reference_running:
            self._align(next_rise_s, now_s)
            self.align_cycle = None
        self._open_loop(now_s, horizon_s)
