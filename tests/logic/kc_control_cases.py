# ------------------------------------------------------------------------------
# kc_control_cases.py  Self-checking cocotb cases of kc_control
# ------------------------------------------------------------------------------

import json
import math
import os
from collections import deque

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from kohlinkclock import calibration
from plant import Plant, scaled, steeper

PICOSECOND = 1e-12
REF_PERIOD_S = 1 / calibration.REF_HZ

SCALARS = ["en", "ss0", "ss1", "psel0", "psel1", "pump_en", "preset",
           "band0", "band1", "band2", "band3", "band4",
           "trim0", "trim1", "trim2", "trim3", "trim4",
           "nsel0", "nsel1", "locked"]

# Register map
CONTROL, BAND, TRIM, STATUS, COUNT = range(5)
ENABLE, AUTO, RELOCK = 0x01, 0x02, 0x10
OVERRIDE = 0x20
READY, DONE, FAILED, LOCKED, LOSS, REFERENCE_LOST = (1 << bit for bit in range(6))
NSEL_CODES = {12: 0b00, 14: 0b01, 16: 0b10}

# Sequence timing in reference cycles
TAP_CYCLES = 128
SOFT_START_CYCLES = 4 * TAP_CYCLES
SYNC_CYCLES = 2
SEARCH_HOLD = calibration.SETTLE_CYCLES + SYNC_CYCLES + calibration.SEARCH_CYCLES
GAIN_HOLD = calibration.SETTLE_CYCLES + SYNC_CYCLES + calibration.GAIN_CYCLES
LOCK_CYCLES = 256
LOCK_WINDOWS = 4
TRIM_SCAN_MAX = 34

# Bounds of every wait, in reference cycles
CALIBRATION_LIMIT = 2600
LOCK_LIMIT = 12 * LOCK_CYCLES
DETECT_LIMIT = 50
LOSS_LIMIT = 3 * LOCK_CYCLES

# Counts closer than this to a whole number leave the expected calibration open
COUNT_MARGIN_LOW = 0.01
COUNT_MARGIN_HIGH = 0.95
OPEN_COUNT_LIMIT = 14


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

class Case:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.unknown_outputs = None
        self.failure_reported = None
        self.summary = ""

    def check(self, label, passed, detail=""):
        self.checks.append({"name": label, "passed": bool(passed), "detail": str(detail)})
        if not passed:
            cocotb.log.error("%s: %s failed (%s)", self.name, label, detail)
        return bool(passed)

    def write(self):
        path = os.environ.get("KC_LOGIC_RECORDS")
        if not path:
            raise RuntimeError("KC_LOGIC_RECORDS is not set, so the case record has nowhere to go")
        record = {"case": self.name, "checks": self.checks, "unknown_outputs": self.unknown_outputs,
                  "calibration_failure_reported": self.failure_reported, "summary": self.summary}
        with open(path, "a") as handle:
            handle.write(json.dumps(record) + "\n")

    def finish(self):
        failed = [check["name"] for check in self.checks if not check["passed"]]
        assert not failed, f"{self.name}: failed checks {failed}"


def run_case(name):
    """Wrap a case so that its record is written even when it stops on an exception."""
    def decorate(body):
        async def case_test(dut):
            case = Case(name)
            try:
                await body(dut, case)
                case.check("case ran to its end", True)
            except Exception as error:
                case.check("case ran to its end", False, f"{type(error).__name__}: {error}")
                raise
            finally:
                case.write()
            case.finish()
        case_test.__name__ = name
        case_test.__qualname__ = name
        return cocotb.test(case_test)
    return decorate


# ------------------------------------------------------------------------------
# Driver: reference, divider and registers, one reference cycle a step
# ------------------------------------------------------------------------------

class Driver:
    def __init__(self, dut, plant=None):
        self.dut = dut
        self.plant = plant
        self.handles = [getattr(dut, name) for name in SCALARS]
        self.period_s = REF_PERIOD_S
        self.next_rise_s = self.now_s() + 0.5 * REF_PERIOD_S
        self.cycle = 0
        self.reference_running = True
        self.stop_level = 0
        self.divider_running = True
        self.trace = []
        self.last = None
        self.unknown = set()
        self.writes = deque()
        self.writing = False

    @staticmethod
    def now_s():
        return get_sim_time("ps") * PICOSECOND

    async def _at(self, time_s):
        target = round(time_s / PICOSECOND)
        now = round(get_sim_time("ps"))
        if target > now:
            await Timer(target - now, unit="ps")

    async def _divider_until(self, time_s):
        if self.plant is None:
            return
        for when, level in self.plant.pop_until(time_s):
            await self._at(when)
            self.dut.div_vdd.value = level

    def sample(self):
        values = {}
        for name, handle in zip(SCALARS, self.handles):
            value = handle.value
            if value.is_resolvable:
                values[name] = int(value)
            else:
                values[name] = None
                self.unknown.add(name)
        values["band"] = sum((values[f"band{bit}"] or 0) << bit for bit in range(5))
        values["trim"] = sum((values[f"trim{bit}"] or 0) << bit for bit in range(5))
        return values

    async def step(self):
        rise_s = self.next_rise_s
        period_s = self.period_s
        await self._divider_until(rise_s)
        await self._at(rise_s)
        self.dut.reference.value = 1 if self.reference_running else self.stop_level

        fall_s = rise_s + 0.5 * period_s
        await self._divider_until(fall_s)
        await self._at(fall_s)
        if self.reference_running:
            self.dut.reference.value = 0

        outputs = self.sample()
        key = tuple(outputs[name] for name in SCALARS)
        if key != self.last:
            self.trace.append((self.cycle, outputs))
            self.last = key

        if self.writing:
            self.dut.reg_write.value = 0
            self.writing = False
        if self.writes and self.reference_running:
            address, data = self.writes.popleft()
            self.dut.reg_address.value = address
            self.dut.reg_write_data.value = data
            self.dut.reg_write.value = 1
            self.writing = True

        self.next_rise_s = rise_s + period_s
        if self.plant is not None:
            self.plant.cycle(outputs, self.cycle, fall_s, self.next_rise_s, period_s,
                             self.reference_running, self.divider_running)
        self.cycle += 1
        return outputs

    async def run(self, cycles):
        outputs = None
        for _ in range(cycles):
            outputs = await self.step()
        return outputs

    async def run_until(self, condition, limit):
        """Cycle at which condition(outputs) first holds, or None within limit cycles."""
        for _ in range(limit):
            outputs = await self.step()
            if condition(outputs):
                return self.cycle - 1
        return None

    async def write(self, address, data):
        self.writes.append((address, data))
        while self.writes or self.writing:
            await self.step()

    async def read(self, address):
        """Combinational read between reference edges; the write bus is left as it was."""
        saved = self.dut.reg_address.value
        self.dut.reg_address.value = address
        await Timer(1, unit="ps")
        value = self.dut.reg_read_data.value
        self.dut.reg_address.value = saved
        await Timer(1, unit="ps")
        if not value.is_resolvable:
            return None
        return int(value)

    # Trace queries
    def changes(self, name):
        out = []
        previous = object()
        for cycle, outputs in self.trace:
            if outputs[name] != previous:
                out.append((cycle, outputs[name]))
                previous = outputs[name]
        return out

    def first(self, name, value, after=0):
        for cycle, level in self.changes(name):
            if cycle >= after and level == value:
                return cycle
        return None


async def start(dut, plant=None, reset_cycles=4):
    dut.reference.value = 0
    dut.div_vdd.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.reset_n.value = 0
    await Timer(1, unit="ns")
    driver = Driver(dut, plant)
    await driver.run(reset_cycles)
    dut.reset_n.value = 1
    await driver.run(4)
    return driver


# ------------------------------------------------------------------------------
# Expected calibration
# ------------------------------------------------------------------------------

def expected_calibration(frequency, n, vmid, ref_hz=calibration.REF_HZ):
    """calibration.calibrate() on the counts that a reference of ref_hz gives."""
    ratio = calibration.REF_HZ / ref_hz
    return calibration.calibrate(lambda band, vctrl: ratio * frequency(band, vctrl), n, vmid)


def outcome_is_firm(frequency, n, vmid, ref_hz=calibration.REF_HZ):
    """Whether counts one off at a near-whole ideal count would change band, trim or failure.

    The plant gives the floor of each ideal count, but a count whose fraction is below
    COUNT_MARGIN_LOW or above COUNT_MARGIN_HIGH could come out one off from settling residue
    or the plant's edge lead. Every such combination is run through the rule and must give
    the same outcome.
    """
    def ideal(band, vctrl, cycles):
        return cycles * frequency(band, vctrl) / (n * ref_hz)

    def choices(value):
        base = math.floor(value)
        fraction = value - base
        if fraction > COUNT_MARGIN_HIGH:
            return (base, base + 1)
        if fraction < COUNT_MARGIN_LOW:
            return (base, base - 1)
        return (base,)

    tables = {
        "search": lambda band: ideal(band, vmid, calibration.SEARCH_CYCLES),
        "low": lambda band: ideal(band, vmid - calibration.GAIN_STEP_V, calibration.GAIN_CYCLES),
        "high": lambda band: ideal(band, vmid + calibration.GAIN_STEP_V, calibration.GAIN_CYCLES),
    }
    counts = {(name, band): choices(value(band)) for name, value in tables.items()
              for band in range(calibration.BANDS)}
    open_counts = [key for key, options in counts.items() if len(options) > 1]
    if len(open_counts) > OPEN_COUNT_LIMIT:
        return False, f"{len(open_counts)} counts near a whole number"

    outcomes = set()
    for pattern in range(1 << len(open_counts)):
        pick = {key: (pattern >> index) & 1 for index, key in enumerate(open_counts)}

        def count(name, band):
            return counts[(name, band)][pick.get((name, band), 0)]

        band, band_count, _ = calibration.band_search(lambda b: count("search", b))
        trim, in_table = calibration.trim_from_counts(count("low", band), count("high", band))
        outcomes.add((band, trim, not (calibration.band_ok(band_count) and in_table)))
    return len(outcomes) == 1, f"{len(open_counts)} counts near a whole number, outcomes {sorted(outcomes)}"


def check_margins(case, plant, ref_hz=calibration.REF_HZ):
    firm, detail = outcome_is_firm(plant.frequency, plant.n, plant.vmid, ref_hz)
    case.check("expected calibration firm against one-count slips", firm, detail)


# ------------------------------------------------------------------------------
# Shared case steps
# ------------------------------------------------------------------------------

def control_word(n, auto=True, relock=False):
    return ENABLE | (AUTO if auto else 0) | (NSEL_CODES[n] << 2) | (RELOCK if relock else 0)


def check_no_double_psel(case, driver):
    both = [cycle for cycle, outputs in driver.trace if outputs["psel0"] and outputs["psel1"]]
    case.check("psel0 and psel1 never high together", not both, f"first at cycle {both[:1]}")


def check_soft_start(case, driver, enable_cycle):
    taps = [(cycle, (outputs["ss1"] << 1) | outputs["ss0"]) for cycle, outputs in driver.trace
            if cycle >= enable_cycle and outputs["ss0"] is not None and outputs["ss1"] is not None]
    steps = []
    previous = None
    for cycle, tap in taps:
        if tap != previous:
            steps.append((cycle - enable_cycle, tap))
            previous = tap
    wanted = [(TAP_CYCLES * tap, tap) for tap in range(4)]
    case.check("soft-start taps 00, 01, 10, 11 at 2.56 us each", steps[:4] == wanted and len(steps) == 4,
               f"taps at {steps[:6]}")


def check_search(case, driver, start_cycle, expected):
    """Band trials in binary-search order, each held for settling and a 64-cycle window."""
    trials = [(cycle, value) for cycle, value in driver.changes("band") if cycle >= start_cycle]
    wanted = [band for band, _ in expected.search_counts]
    seen = [value for _, value in trials[:len(wanted)]]
    case.check("band trials follow the binary search", seen == wanted, f"trials {seen}, rule {wanted}")
    holds = [trials[k + 1][0] - trials[k][0] for k in range(min(len(wanted), len(trials) - 1))]
    case.check("each band trial held for settling and its window",
               holds and all(hold == SEARCH_HOLD for hold in holds[:len(wanted) - 1]),
               f"holds {holds}, expected {SEARCH_HOLD}")


def check_gain_phases(case, driver, after):
    low = driver.first("psel0", 1, after)
    low_end = driver.first("psel0", 0, low) if low is not None else None
    high = driver.first("psel1", 1, after)
    high_end = driver.first("psel1", 0, high) if high is not None else None
    found = None not in (low, low_end, high, high_end)
    case.check("gain counts at vmid - 0.15 V then vmid + 0.15 V", found and low < high,
               f"psel0 {low}..{low_end}, psel1 {high}..{high_end}")
    if not found:
        return None
    case.check("each gain step held for settling and its window",
               low_end - low == GAIN_HOLD and high_end - high == GAIN_HOLD and high == low_end,
               f"psel0 {low_end - low}, psel1 {high_end - high} cycles, expected {GAIN_HOLD}")
    return high_end


async def calibrate_and_lock(case, driver, plant, n, relock=False):
    """Enable with auto calibration and follow the sequence to lock. Returns the lock cycle."""
    expected = expected_calibration(plant.frequency, n, plant.vmid)
    check_margins(case, plant)

    await driver.write(CONTROL, control_word(n, relock=relock))
    enable = await driver.run_until(lambda o: o["en"] == 1, 4)
    case.check("en follows the enable bit", enable is not None)
    if enable is None:
        return None, expected
    outputs = driver.trace[-1][1]
    case.check("nsel pins carry the code of N", (outputs["nsel1"] << 1 | outputs["nsel0"]) == NSEL_CODES[n],
               f"pins {outputs['nsel1']}{outputs['nsel0']}")

    ready = await driver.run_until(lambda o: o["band"] == 16, SOFT_START_CYCLES + 8)
    status = await driver.read(STATUS)
    case.check("regulator ready after four taps",
               ready == enable + SOFT_START_CYCLES and status is not None and status & READY,
               f"search at cycle {None if ready is None else ready - enable}, status {status}")
    check_soft_start(case, driver, enable)

    closed = await driver.run_until(lambda o: o["pump_en"] == 1 or o["en"] == 0, CALIBRATION_LIMIT)
    case.check("loop closes after calibration", closed is not None)
    if closed is None:
        return None, expected

    check_no_double_psel(case, driver)
    preset_low = driver.first("preset", 0, enable)
    case.check("preset held from enable until the pump starts", preset_low == closed
               and driver.first("preset", 1, enable - 1) == enable, f"preset released at {preset_low}, pump at {closed}")
    check_search(case, driver, ready, expected)
    gain_end = check_gain_phases(case, driver, ready)
    if gain_end is not None:
        wait = closed - gain_end
        case.check("64 cycles at vmid before the pump starts",
                   calibration.SETTLE_CYCLES <= wait <= calibration.SETTLE_CYCLES + TRIM_SCAN_MAX,
                   f"{wait} cycles")
    outputs = driver.trace[-1][1]
    band, trim = outputs["band"], outputs["trim"]
    case.check("band equals calibration.calibrate()", band == expected.band, f"logic {band}, rule {expected.band}")
    case.check("trim equals calibration.calibrate()", trim == expected.trim, f"logic {trim}, rule {expected.trim}")
    case.check("the rule expects success", not expected.failed, expected.reason)

    locked = await driver.run_until(lambda o: o["locked"] == 1, LOCK_LIMIT)
    case.check("lock declared", locked is not None, f"within {LOCK_LIMIT} cycles")
    if locked is None:
        return None, expected
    since = locked - closed
    case.check("lock after four whole windows", since >= LOCK_WINDOWS * LOCK_CYCLES and since % LOCK_CYCLES == 0,
               f"{since} cycles after the pump started")
    status = await driver.read(STATUS)
    case.check("status ready, done and locked only", status == READY | DONE | LOCKED, f"status {status:#04x}")
    count = await driver.read(COUNT)
    case.check("lock window count within one of 256", count is not None and abs(count - LOCK_CYCLES) <= 1,
               f"count {count}")
    case.summary = (f"band {band} (rule {expected.band}), trim {trim} (rule {expected.trim}), "
                    f"pump on {closed - enable} cycles after en, locked {since} cycles later")
    return locked, expected


async def calibrate_to_failure(case, driver, plant, n):
    expected = expected_calibration(plant.frequency, n, plant.vmid)
    check_margins(case, plant)
    case.check("the rule expects failure", expected.failed, "calibration.calibrate() succeeds")

    await driver.write(CONTROL, control_word(n))
    enable = await driver.run_until(lambda o: o["en"] == 1, 4)
    ready = await driver.run_until(lambda o: o["band"] == 16, SOFT_START_CYCLES + 8)
    case.check("band search starts after soft-start",
               None not in (enable, ready) and ready - enable == SOFT_START_CYCLES, f"en {enable}, search {ready}")
    done = None
    for _ in range(CALIBRATION_LIMIT // 16):
        await driver.run(16)
        status = await driver.read(STATUS)
        if status is not None and status & DONE:
            done = driver.cycle
            break
    case.check("calibration ends", done is not None, f"within {CALIBRATION_LIMIT} cycles")
    await driver.run(LOCK_CYCLES)
    status = await driver.read(STATUS)
    outputs = driver.trace[-1][1]
    reported = status is not None and status & (DONE | FAILED) == DONE | FAILED
    case.check("status says calibration failed", reported, f"status {status}")
    case.check("not locked", status is not None and not status & LOCKED and not outputs["locked"])
    case.check("pump never enabled", driver.first("pump_en", 1, 0) is None)
    case.check("preset still held", outputs["preset"] == 1)
    if ready is not None:
        check_search(case, driver, ready, expected)
        check_gain_phases(case, driver, ready)
    check_no_double_psel(case, driver)
    case.check("band equals calibration.calibrate()", outputs["band"] == expected.band,
               f"logic {outputs['band']}, rule {expected.band}")
    case.check("trim equals calibration.calibrate()", outputs["trim"] == expected.trim,
               f"logic {outputs['trim']}, rule {expected.trim}")
    case.failure_reported = bool(reported and expected.failed)
    case.summary = f"failed as the rule does ({expected.reason}), band {outputs['band']}, trim {outputs['trim']}"


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@run_case("reset_unknowns")
async def reset_unknowns(dut, case):
    dut.reference.value = 0
    dut.div_vdd.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.reset_n.value = 0
    await Timer(1, unit="ns")
    driver = Driver(dut)
    driver.sample()
    await driver.run(8)
    dut.reset_n.value = 1
    await driver.run(8)
    unknown = set(driver.unknown)
    for address in range(8):
        if await driver.read(address) is None:
            unknown.add("reg_read_data")
    case.unknown_outputs = len(unknown)
    outputs = driver.trace[-1][1]
    idle = all(outputs[name] == 0 for name in SCALARS)
    case.check("every output low after reset", idle, {name: outputs[name] for name in SCALARS if outputs[name]})
    case.summary = f"{len(unknown)} unknown outputs after reset" + (f" ({sorted(unknown)})" if unknown else "")


@run_case("registers")
async def registers(dut, case):
    driver = await start(dut)
    for n, code in NSEL_CODES.items():
        await driver.write(CONTROL, code << 2 | RELOCK)
        await driver.run(1)
        outputs = driver.trace[-1][1]
        read = await driver.read(CONTROL)
        case.check(f"nsel for N = {n}", (outputs["nsel1"] << 1 | outputs["nsel0"]) == code and read == code << 2 | RELOCK,
                   f"pins {outputs['nsel1']}{outputs['nsel0']}, read {read}")
    await driver.write(CONTROL, 0)

    await driver.write(BAND, OVERRIDE | 21)
    await driver.write(TRIM, OVERRIDE | 6)
    await driver.run(1)
    outputs = driver.trace[-1][1]
    band, trim = await driver.read(BAND), await driver.read(TRIM)
    case.check("band and trim overrides drive the pins", outputs["band"] == 21 and outputs["trim"] == 6,
               f"band {outputs['band']}, trim {outputs['trim']}")
    case.check("band and trim read back", band == OVERRIDE | 21 and trim == OVERRIDE | 6, f"band {band}, trim {trim}")

    await driver.write(BAND, 21)
    await driver.write(TRIM, 6)
    await driver.run(1)
    outputs = driver.trace[-1][1]
    case.check("without override the pins hold the calibrated codes", outputs["band"] == 0 and outputs["trim"] == 0,
               f"band {outputs['band']}, trim {outputs['trim']}")

    await driver.write(COUNT, 0x155)
    await driver.write(STATUS, 0x3F)
    count, status, spare = await driver.read(COUNT), await driver.read(STATUS), await driver.read(5)
    case.check("COUNT and STATUS ignore writes", count == 0 and status == 0, f"count {count}, status {status}")
    case.check("unused address reads zero", spare == 0, f"read {spare}")
    case.summary = "register map, overrides and nsel codes"


@run_case("calibrate_n12_reference_stopped_high")
async def calibrate_n12_reference_stopped_high(dut, case):
    await reference_stop_case(dut, case, 12, level=1)


@run_case("calibrate_n14_reference_stopped_low")
async def calibrate_n14_reference_stopped_low(dut, case):
    await reference_stop_case(dut, case, 14, level=0)


async def reference_stop_case(dut, case, n, level):
    plant = Plant(n)
    driver = await start(dut, plant)
    locked, _ = await calibrate_and_lock(case, driver, plant, n)
    if locked is None:
        return
    await driver.run(64)
    status = await driver.read(STATUS)
    case.check("no reference lost while the reference runs", status is not None and not status & REFERENCE_LOST,
               f"status {status}")

    driver.reference_running = False
    driver.stop_level = level
    stop_s = driver.next_rise_s
    seen = await driver.run_until(lambda o: o["locked"] == 0, DETECT_LIMIT)
    status = await driver.read(STATUS)
    delay_ns = None if seen is None else (driver.now_s() - stop_s) * 1e9
    case.check(f"locked cleared with the reference stopped {'high' if level else 'low'}", seen is not None,
               f"within {DETECT_LIMIT} reference periods")
    case.check("status reads reference lost and not locked",
               status is not None and status & REFERENCE_LOST and not status & LOCKED, f"status {status}")

    driver.reference_running = True
    driver.stop_level = 0
    relocked = await driver.run_until(lambda o: o["locked"] == 1, 3 * LOCK_CYCLES)
    status = await driver.read(STATUS)
    case.check("locked stays low for a fresh set of windows after the reference returns", relocked is None,
               f"locked again at cycle {relocked}")
    case.check("reference lost is sticky", status is not None and status & REFERENCE_LOST, f"status {status}")
    await driver.write(STATUS, REFERENCE_LOST)
    status = await driver.read(STATUS)
    case.check("reference lost clears on a write of one", status is not None and not status & REFERENCE_LOST,
               f"status {status}")
    case.summary += f"; reference lost seen after {delay_ns:.0f} ns" if delay_ns is not None else "; reference lost not seen"


@run_case("calibrate_n16_divider_stopped")
async def calibrate_n16_divider_stopped(dut, case):
    plant = Plant(16)
    driver = await start(dut, plant)
    locked, _ = await calibrate_and_lock(case, driver, plant, 16)
    if locked is None:
        return
    await driver.run(64)
    driver.divider_running = False
    stop = driver.cycle
    lost = await driver.run_until(lambda o: o["locked"] == 0, LOSS_LIMIT)
    status = await driver.read(STATUS)
    case.check("locked cleared with the divider stopped", lost is not None, f"within {LOSS_LIMIT} cycles")
    case.check("status reads loss of lock, not reference lost",
               status is not None and status & LOSS and not status & (LOCKED | REFERENCE_LOST), f"status {status}")
    outputs = driver.trace[-1][1]
    case.check("loop stays closed with relock off", outputs["pump_en"] == 1 and outputs["preset"] == 0)
    await driver.write(STATUS, LOSS)
    status = await driver.read(STATUS)
    case.check("loss of lock clears on a write of one", status is not None and not status & LOSS, f"status {status}")
    if lost is not None:
        case.summary += f"; lock lost {lost - stop} cycles after the divider stopped"


@run_case("reference_step_relock")
async def reference_step_relock(dut, case):
    n = 16
    plant = Plant(n)
    driver = await start(dut, plant)
    locked, _ = await calibrate_and_lock(case, driver, plant, n, relock=True)
    if locked is None:
        return
    summary = case.summary
    await driver.run(64)

    # 30 % up: the ring would need vctrl beyond the pump's compliance in this band
    step_hz = 1.3 * calibration.REF_HZ
    driver.period_s = 1 / step_hz
    step = driver.cycle
    lost = await driver.run_until(lambda o: o["locked"] == 0, LOSS_LIMIT)
    case.check("lock lost after the reference step", lost is not None, f"within {LOSS_LIMIT} cycles")
    if lost is None:
        return
    outputs = driver.trace[-1][1]
    case.check("relock restarts the band search with the pump off",
               outputs["preset"] == 1 and outputs["pump_en"] == 0 and outputs["band"] == 16,
               f"preset {outputs['preset']}, pump_en {outputs['pump_en']}, band {outputs['band']}")
    status = await driver.read(STATUS)
    case.check("status reads loss of lock", status is not None and status & LOSS and not status & LOCKED,
               f"status {status}")

    expected = expected_calibration(plant.frequency, n, plant.vmid, step_hz)
    check_margins(case, plant, step_hz)
    closed = await driver.run_until(lambda o: o["pump_en"] == 1, CALIBRATION_LIMIT)
    case.check("loop closes again", closed is not None)
    if closed is None:
        return
    outputs = driver.trace[-1][1]
    case.check("relock band equals calibration.calibrate() at the new reference", outputs["band"] == expected.band,
               f"logic {outputs['band']}, rule {expected.band}")
    case.check("relock trim equals calibration.calibrate() at the new reference", outputs["trim"] == expected.trim,
               f"logic {outputs['trim']}, rule {expected.trim}")
    relocked = await driver.run_until(lambda o: o["locked"] == 1, LOCK_LIMIT)
    await driver.run(LOCK_CYCLES)
    status = await driver.read(STATUS)
    case.check("locked again at the new reference", relocked is not None and status is not None and status & LOCKED)
    case.check("loss of lock stays set after relock", status is not None and status & LOSS, f"status {status}")
    case.summary = (f"{summary}; lost {lost - step} cycles after a 30 % step, "
                    f"relocked in band {outputs['band']} trim {outputs['trim']}")


@run_case("reference_stopped_in_search")
async def reference_stopped_in_search(dut, case):
    n = 14
    plant = Plant(n)
    driver = await start(dut, plant)
    expected = expected_calibration(plant.frequency, n, plant.vmid)
    check_margins(case, plant)
    await driver.write(CONTROL, control_word(n))
    ready = await driver.run_until(lambda o: o["band"] == 16, SOFT_START_CYCLES + 8)
    case.check("band search starts", ready is not None)
    if ready is None:
        return

    # Stop in the second trial's counting window for 40 reference periods
    await driver.run(SEARCH_HOLD + SEARCH_HOLD // 2)
    driver.reference_running = False
    await driver.run(40)
    driver.reference_running = True
    resume = driver.cycle
    restart = await driver.run_until(lambda o: o["band"] == 16, 8)
    status = await driver.read(STATUS)
    case.check("band search restarts once the reference returns", restart is not None,
               f"within 8 cycles of cycle {resume}")
    case.check("status reads reference lost", status is not None and status & REFERENCE_LOST, f"status {status}")
    if restart is None:
        return

    closed = await driver.run_until(lambda o: o["pump_en"] == 1, CALIBRATION_LIMIT)
    case.check("loop closes after the repeated calibration", closed is not None)
    if closed is None:
        return
    check_search(case, driver, restart, expected)
    check_gain_phases(case, driver, restart)
    outputs = driver.trace[-1][1]
    case.check("band equals calibration.calibrate()", outputs["band"] == expected.band,
               f"logic {outputs['band']}, rule {expected.band}")
    case.check("trim equals calibration.calibrate()", outputs["trim"] == expected.trim,
               f"logic {outputs['trim']}, rule {expected.trim}")
    locked = await driver.run_until(lambda o: o["locked"] == 1, LOCK_LIMIT)
    case.check("lock declared", locked is not None)
    case.summary = (f"reference stopped 40 periods in the second band trial, search restarted "
                    f"{restart - resume} cycles after it returned, band {outputs['band']}, trim {outputs['trim']}")


@run_case("manual_codes")
async def manual_codes(dut, case):
    n = 14
    plant = Plant(n)
    driver = await start(dut, plant)
    band, trim = plant.base.band, plant.base.trim
    await driver.write(BAND, OVERRIDE | band)
    await driver.write(TRIM, OVERRIDE | trim)
    await driver.write(CONTROL, control_word(n, auto=False))
    enable = await driver.run_until(lambda o: o["en"] == 1, 4)
    closed = await driver.run_until(lambda o: o["pump_en"] == 1, SOFT_START_CYCLES + 2 * calibration.SETTLE_CYCLES)
    case.check("loop closes after soft-start and settling with auto calibration off",
               closed is not None and enable is not None
               and closed - enable == SOFT_START_CYCLES + calibration.SETTLE_CYCLES,
               f"pump at {None if closed is None or enable is None else closed - enable} cycles after en")
    case.check("no gain steps without auto calibration", driver.first("psel0", 1) is None and driver.first("psel1", 1) is None)
    codes = {(outputs["band"], outputs["trim"]) for cycle, outputs in driver.trace if cycle >= (enable or 0)}
    case.check("band and trim pins hold the written codes", codes == {(band, trim)}, f"codes {sorted(codes)}")
    locked = await driver.run_until(lambda o: o["locked"] == 1, LOCK_LIMIT)
    case.check("lock declared with written codes", locked is not None)
    case.summary = f"band {band} and trim {trim} written, locked {None if locked is None or closed is None else locked - closed} cycles after closing"


@run_case("lock_window_edges")
async def lock_window_edges(dut, case):
    """Lock detector against fixed counts a window: 258 never locks, 257 and 255 lock,
    254 and 258 keep lock, 259 and 253 lose it."""
    n = 16
    plant = Plant(n)
    plant.forced_ratio = 1.0
    driver = await start(dut, plant)
    await driver.write(BAND, OVERRIDE | plant.base.band)
    await driver.write(TRIM, OVERRIDE | plant.base.trim)
    await driver.write(CONTROL, control_word(n, auto=False))
    closed = await driver.run_until(lambda o: o["pump_en"] == 1, SOFT_START_CYCLES + 2 * calibration.SETTLE_CYCLES)
    case.check("loop closes with written codes", closed is not None)
    if closed is None:
        return

    def set_count(count):
        plant.forced_ratio = count / LOCK_CYCLES

    async def locked_within(windows):
        return await driver.run_until(lambda o: o["locked"] == 1, windows * LOCK_CYCLES)

    async def unlocked_within(windows):
        return await driver.run_until(lambda o: o["locked"] == 0, windows * LOCK_CYCLES)

    set_count(258)
    case.check("258 a window never locks", await locked_within(6) is None)
    set_count(255)
    lock = await locked_within(LOCK_WINDOWS + 1)
    case.check("255 a window locks", lock is not None and (lock - closed) % LOCK_CYCLES == 0)
    set_count(257)
    case.check("257 a window keeps lock", await unlocked_within(3) is None)
    set_count(258)
    case.check("258 a window keeps lock", await unlocked_within(3) is None)
    set_count(254)
    case.check("254 a window keeps lock", await unlocked_within(3) is None)
    count = await driver.read(COUNT)
    case.check("COUNT reads the last window", count == 254, f"count {count}")
    set_count(259)
    lost = await unlocked_within(2)
    status = await driver.read(STATUS)
    case.check("259 a window loses lock", lost is not None and status is not None and status & LOSS, f"status {status}")

    await driver.write(STATUS, LOSS)
    set_count(257)
    lock = await locked_within(LOCK_WINDOWS + 1)
    case.check("257 a window locks", lock is not None)
    set_count(253)
    lost = await unlocked_within(2)
    status = await driver.read(STATUS)
    case.check("253 a window loses lock", lost is not None and status is not None and status & LOSS, f"status {status}")
    case.summary = "lock windows of 253 to 259 counts against the one-count and two-count limits"


@run_case("reference_lost_divider_range")
async def reference_lost_divider_range(dut, case):
    # 0.75 and 3 edges a cycle are the divider at 37.5 MHz and at the fastest band (150 MHz);
    # 1 edge a cycle would hide a reference sampled at its own frequency
    n = 12
    plant = Plant(n)
    plant.forced_ratio = 1.0
    driver = await start(dut, plant)
    await driver.write(BAND, OVERRIDE | plant.base.band)
    await driver.write(TRIM, OVERRIDE | plant.base.trim)
    await driver.write(CONTROL, control_word(n, auto=False))
    for ratio in (0.75, 1.0, 2.0, 3.0):
        plant.forced_ratio = ratio
        await driver.run(LOCK_CYCLES)
        status = await driver.read(STATUS)
        case.check(f"no reference lost with {ratio:g} divider edges a cycle",
                   status is not None and not status & REFERENCE_LOST, f"status {status}")
    driver.reference_running = False
    seen = None
    for period in range(DETECT_LIMIT):
        await driver.step()
        status = await driver.read(STATUS)
        if status is not None and status & REFERENCE_LOST:
            seen = period + 1
            break
    case.check("reference lost with the divider at 150 MHz", seen is not None,
               f"within {DETECT_LIMIT} reference periods")
    case.summary = "reference-lost detector quiet with the divider at 0.75 to 3 times the reference, set once it stops"


@run_case("unreachable_band")
async def unreachable_band(dut, case):
    n = 16
    plant = Plant(n, scaled(Plant(n).base.frequency, 0.55))
    driver = await start(dut, plant)
    await calibrate_to_failure(case, driver, plant, n)


@run_case("gain_outside_table")
async def gain_outside_table(dut, case):
    n = 16
    base = Plant(n).base
    plant = Plant(n, steeper(base.frequency, base.vmid_v, 3.0))
    driver = await start(dut, plant)
    await calibrate_to_failure(case, driver, plant, n)
