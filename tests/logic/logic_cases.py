# ==============================================================================
# logic_cases.py           Logic cases of calring_ctrl around the loop model
# ==============================================================================

import functools
import os
import traceback

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

import bringup
import harness
from harness import BAND, COUNT, CTRL, DIVN, ID, STATUS, VCOUNT, level, now_ps

US = 1000000
CASE_LIMIT_US = 600

# Lock needs 4 exact windows and 64 narrow cycles, a fresh calibration at
# least the bias wait, 6 search steps and the verify, each after 6 settling
# cycles.
CALIBRATION_MIN_CYCLES = 25 + 6 * 38 + 70

# Eight empty reads at a locked div_clk and the synchronisers take about
# 0.4 us, so lock may outlive the last compared reference edge by this much.
STALE_LIMIT_S = 1e-6

# Loss of lock takes four wide cycles, two more through the wide synchroniser
# and one to leave LOCKED; one more is allowed for the edge that starts a run.
WIDE_S = 1e-9
STALE_WIDE_CYCLES = 8


# ------------------------------------------------------------------------------
# Bench of one case
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.problems = []
        self.notes = []
        self.lock_changes = []
        self.out_en_changes = []
        self.lock = None
        self.out_en = None
        self.check_model = True
        self.pump_en = 0
        self.compared = 0
        self.wide_run = 0
        self.verify_counts = []

    def fail(self, text):
        self.problems.append(text)

    def expect(self, condition, text):
        if not condition:
            self.fail(text)
        return condition

    def note(self, text):
        self.notes.append(text)

    async def start(self, corner="tt", seed=1, period_ps=harness.REF_PERIOD_PS,
                    reference_running=True, parameters=None, pclk_ps=harness.PCLK_PS):
        dut = self.dut
        self.parameters = parameters or harness.parameters(corner)
        dut.presetn.value = 0
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.wide.value = 0
        self.clock = Clock(dut.pclk, pclk_ps, unit="ps")
        self.clock.start()
        self.reference = harness.Reference(period_ps, seed)
        self.reference.running = reference_running
        self.reference.last_ps = now_ps()
        self.driver = harness.LoopDriver(dut, self.parameters, seed, self.reference)
        self.apb = harness.Apb(dut, self.driver)
        self.apb.idle()
        for _ in range(4):
            await RisingEdge(dut.pclk)
        dut.presetn.value = 1
        await RisingEdge(dut.pclk)
        self.started = now_ps()
        self.driver.loop = harness.Loop(self.parameters, seed=seed, time=now_ps() * 1e-12)
        self.driver.watchers.append(self.watch)
        self.apb.watchers.append(self.watch_bus)
        self.software = harness.Software(self.apb, LIBRARY)
        cocotb.start_soon(self.run_driver())

    # Verify count as the window counter reports it with cal_done
    async def watch_verify(self):
        while True:
            await RisingEdge(self.dut.ref_cal_done)
            await ReadOnly()
            self.verify_counts.append(level(self.dut.report_count))

    async def run_driver(self):
        try:
            await self.driver.run()
        except Exception as error:
            self.fail(f"loop driver stopped: {type(error).__name__}: {error}")

    # Every boundary: outputs gated until lock, no stale lock
    def watch(self, time_ps):
        dut = self.dut
        lock = level(dut.lock)
        out_en = level(dut.out_en)
        if lock is None or out_en is None:
            self.fail(f"lock or out_en unknown at {time_ps / US:.3f} us")
            return
        if lock != self.lock:
            self.lock_changes.append((time_ps, lock))
            self.lock = lock
        if out_en != self.out_en:
            self.out_en_changes.append((time_ps, out_en))
            self.out_en = out_en
        if out_en and not lock:
            self.fail(f"out_en without lock at {time_ps / US:.3f} us")
        if lock and not out_en:
            self.fail(f"lock without out_en at {time_ps / US:.3f} us")
        if lock and not (level(dut.pump_en) == 1 and level(dut.int_preset) == 0
                         and level(dut.core_en) == 1):
            self.fail(f"lock with the loop open at {time_ps / US:.3f} us")
        pump_en = level(dut.pump_en)
        if pump_en and not self.pump_en:
            if self.reference.level != 0 or level(dut.int_preset) != 0:
                self.fail(f"pumps released off a falling reference edge at {time_ps / US:.3f} us")
        self.pump_en = pump_en
        if self.check_model and self.reference.level == 1:
            self.watch_model(time_ps, lock)

    # Lock may outlast a wide phase error only as long as the loss-of-lock rule
    # and its synchronisers take, and a stopped reference only as long as
    # loss of reference takes.
    def watch_model(self, time_ps, lock):
        compared = self.driver.loop.comparisons()
        for _, error in compared[self.compared:]:
            self.wide_run = self.wide_run + 1 if abs(error) > WIDE_S else 0
        self.compared = len(compared)
        if not lock:
            return
        if not compared or compared[-1][0] < time_ps * 1e-12 - STALE_LIMIT_S:
            self.fail(f"lock with no compared reference edge at {time_ps / US:.3f} us")
        elif self.wide_run > STALE_WIDE_CYCLES:
            self.fail(f"lock after {self.wide_run} compared edges over 1 ns "
                      f"({compared[-1][1] * 1e12:.0f} ps) at {time_ps / US:.3f} us")

    # Every STATUS read: no stale or contradictory bits
    def watch_bus(self, offset, write, word):
        if write or offset != STATUS or word is None:
            return
        lock = word & bringup.STATUS_LOCK
        done = word & bringup.STATUS_CAL_DONE
        failed = word & bringup.STATUS_CAL_FAIL
        busy = word & bringup.STATUS_BUSY
        if (lock and (failed or busy or not done)) or (done and failed) or (busy and (done or failed)):
            self.fail(f"STATUS 0x{word:02x} read at {now_ps() / US:.3f} us")

    # Waits, bounded by reference cycles of simulated time
    async def cycles(self, count):
        await Timer(count * harness.REF_PERIOD_PS, unit="ps")

    async def wait_for(self, predicate, limit_cycles):
        for cycle in range(limit_cycles):
            if predicate():
                return cycle
            await self.cycles(1)
        return None

    async def status(self):
        error, word = await self.apb.read(STATUS)
        if error:
            self.fail("STATUS read answered pslverr")
        return word

    async def power_up(self, n=32, post=0):
        result = await self.software.call("power_up", n, post)
        self.note(f"power_up({n}, {post}) {self.software.name(result)} after "
                  f"{self.software.bring.polls} polls, {(now_ps() - self.started) / US:.2f} us "
                  "into the case")
        return result

    def lock_rises(self):
        return [time for time, value in self.lock_changes if value == 1]

    def lock_falls(self):
        return [time for time, value in self.lock_changes if value == 0]


def case(limit_us=CASE_LIMIT_US):
    def decorate(function):
        @functools.wraps(function)
        async def run(dut):
            bench = Bench(dut, function.__name__)
            try:
                await function(bench)
            except Exception as error:
                bench.fail(f"{type(error).__name__}: {error}")
                bench.note(traceback.format_exc(limit=4).replace("\n", " | "))
            if hasattr(bench, "driver"):
                bench.driver.stop()
            harness.record(bench.name, not bench.problems,
                           "; ".join(bench.problems[:6] + bench.notes[-6:]))
        return cocotb.test(timeout_time=limit_us, timeout_unit="us")(run)
    return decorate


LIBRARY = harness.library()


# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=50, timeout_unit="us")
async def reset_unknown_outputs(dut):
    """Outputs after reset and after its release, with pclk and ref_clk running."""
    dut.presetn.value = 0
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "ref_clk", "div_clk", "wide"):
        getattr(dut, name).value = 0
    Clock(dut.pclk, harness.PCLK_PS, unit="ps").start()
    Clock(dut.ref_clk, harness.REF_PERIOD_PS, unit="ps").start()
    unknown = set()
    for _ in range(4):
        await RisingEdge(dut.ref_clk)
    await ReadOnly()
    for name in harness.OUTPUTS:
        if not getattr(dut, name).value.is_resolvable:
            unknown.add(name)
    await RisingEdge(dut.pclk)
    dut.presetn.value = 1
    for _ in range(50):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        for name in harness.OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)
    with open(os.environ["LOGIC_UNKNOWN"], "w") as handle:
        handle.write(f"{len(unknown)} {' '.join(sorted(unknown))}\n")
    harness.record("reset_unknown_outputs", not unknown,
                   "unknown: " + (", ".join(sorted(unknown)) or "none"))


# ------------------------------------------------------------------------------
# Bring-up sequences
# ------------------------------------------------------------------------------

@case()
async def bringup_power_up(bench):
    """Power up, wait for lock, read the lock bit (tt model)."""
    await bench.start("tt", seed=1)
    result = await bench.power_up(32, 0)
    bench.expect(result == bringup.OK, f"power_up gave {bench.software.name(result)}")
    status = await bench.status()
    bench.expect(status & bringup.STATUS_LOCK, f"lock bit clear after power-up (0x{status:02x})")
    bench.expect(status & bringup.STATUS_CAL_DONE, "cal_done clear after power-up")
    bench.expect(not status & (bringup.STATUS_CAL_FAIL | bringup.STATUS_BUSY | bringup.STATUS_LOR),
                 f"STATUS 0x{status:02x} after power-up")
    rises = bench.lock_rises()
    if rises:
        bench.note(f"lock {(rises[0] - bench.started) / US:.2f} us after reset")


@case()
async def bringup_new_ratio(bench):
    """Program N = 24 and /2, watch the search, confirm relock (tt model)."""
    await bench.start("tt", seed=2)
    bench.expect(await bench.power_up(32, 0) == bringup.OK, "no first lock")
    codes = []

    def watch_search(time_ps):
        code = level(bench.dut.dac_code)
        if not codes or codes[-1] != code:
            codes.append(code)

    bench.driver.watchers.append(watch_search)
    first_rises = len(bench.lock_rises())
    result = await bench.software.call("set_ratio", 24, 1)
    bench.expect(result == bringup.OK, f"set_ratio gave {bench.software.name(result)}")
    bench.expect(len(codes) >= 4, f"search visited only codes {codes}")
    bench.expect(len(bench.lock_rises()) == first_rises + 1, "lock did not rise exactly once")
    _, band = await bench.apb.read(BAND)
    _, count = await bench.apb.read(COUNT)
    bench.expect(level(bench.dut.div_n) == 24, "div_n is not 24")
    bench.expect(level(bench.dut.post_sel) == 1, "post_sel is not 1")
    bench.expect(band == codes[-1], f"BAND {band} is not the code in use {codes[-1]}")
    bench.note(f"search codes {codes}, BAND {band}, COUNT {count}")


@case()
async def bringup_n48_slow(bench):
    """N = 48 on the slow-corner model ends in calibration failed, lock clear."""
    await bench.start("ss", seed=3)
    result = await bench.power_up(48, 0)
    bench.expect(result == bringup.ERR_CAL_FAILED, f"power_up(48) gave {bench.software.name(result)}")
    status = await bench.status()
    bench.expect(status & bringup.STATUS_CAL_FAIL, f"cal_fail clear (0x{status:02x})")
    bench.expect(not status & (bringup.STATUS_LOCK | bringup.STATUS_CAL_DONE),
                 f"lock or cal_done set with cal_fail (0x{status:02x})")
    await bench.cycles(100)
    bench.expect(not bench.lock_rises(), "lock rose")
    _, band = await bench.apb.read(BAND)
    bench.note(f"BAND {band}")


@case()
async def bringup_reference_stop(bench):
    """Stop the reference in lock: loss of reference is raised, reported and cleared."""
    await bench.start("tt", seed=4)
    bench.expect(await bench.power_up(32, 0) == bringup.OK, "no first lock")
    stop = now_ps()
    bench.reference.stop()
    await bench.cycles(250)
    result = await bench.software.call("check_reference")
    bench.expect(result == bringup.ERR_NO_REFERENCE,
                 f"check_reference gave {bench.software.name(result)} with the reference stopped")
    bench.expect(level(bench.dut.lock) == 0 and level(bench.dut.out_en) == 0,
                 "lock or out_en still set with the reference stopped")
    falls = [time for time in bench.lock_falls() if time > stop]
    if falls:
        bench.note(f"lock fell {(falls[0] - stop) / 1000:.0f} ns after the stop")
    bench.reference.start(now_ps())
    await bench.cycles(20)
    result = await bench.software.call("clear_reference")
    bench.expect(result == bringup.OK, f"clear_reference gave {bench.software.name(result)}")
    result = await bench.software.call("wait_lock")
    bench.expect(result == bringup.OK, f"no relock after the reference returned "
                 f"({bench.software.name(result)})")
    result = await bench.software.call("check_reference")
    bench.expect(result == bringup.OK, "loss of reference set again after relock")


# ------------------------------------------------------------------------------
# Search and lock detector
# ------------------------------------------------------------------------------

def preset_bands(parameters):
    """Band centres (Hz) with vint held at its preset, as during the search."""
    return list(parameters.band_table(parameters.vint_preset - parameters.vrefi))


def period_for(frequency_hz):
    """Reference period (ps, even) for a reference frequency."""
    return 2 * int(round(0.5e12 / frequency_hz))


@case()
async def midway_repeated(bench):
    """Target midway between two codes, six calibrations from seeded ring phases."""
    parameters = harness.parameters("tt")
    bands = preset_bands(parameters)
    code = max(c for c in range(63) if bands[c] < 32 * 25e6 <= bands[c + 1])
    target = 0.5 * (bands[code] + bands[code + 1])
    await bench.start("tt", seed=11, period_ps=period_for(target / 32))
    chosen = []
    for attempt in range(6):
        result = await bench.power_up(32, 0)
        _, band = await bench.apb.read(BAND)
        chosen.append(band)
        bench.expect(result == bringup.OK, f"attempt {attempt}: {bench.software.name(result)}")
        await bench.software.call("power_down")
        await bench.cycles(10)
    bench.expect(all(band == code for band in chosen), f"codes {chosen}, {code} expected")
    bench.note(f"target {target / 1e6:.2f} MHz between codes {code} and {code + 1}, chosen {chosen}")


async def stimulus_clock(bench, period_ps, cycles):
    """div_clk from the bench at a fixed period, in place of the model."""
    dut = bench.dut
    half = period_ps // 2
    for _ in range(cycles):
        dut.div_clk.value = 1
        await Timer(half, unit="ps")
        dut.div_clk.value = 0
        await Timer(period_ps - half, unit="ps")


async def enable(bench, n=32, post=0):
    bench.expect(await bench.apb.write(DIVN, n) == 0, "DIVN write refused")
    bench.expect(await bench.apb.write(STATUS, bringup.STATUS_LOR) == 0, "STATUS write refused")
    bench.expect(await bench.apb.write(CTRL, 1 | post << 2) == 0, "CTRL write refused")


async def lor_within(bench, limit_cycles):
    """Time (ns) from now until STATUS shows lor, or None after limit_cycles."""
    start = now_ps()
    for _ in range(limit_cycles // 5):
        if await bench.status() & bringup.STATUS_LOR:
            return (now_ps() - start) // 1000
        await bench.cycles(5)
    return None


async def steady_divider(bench, seed, period_ps):
    await bench.start("tt", seed=seed)
    bench.check_model = False
    bench.driver.model_drives = False
    cocotb.start_soon(stimulus_clock(bench, period_ps, 60 * US // period_ps))
    await enable(bench)
    await bench.cycles(500)
    status = await bench.status()
    bench.expect(not status & bringup.STATUS_LOR, f"loss of reference at a steady reference "
                 f"(STATUS 0x{status:02x})")
    bench.reference.stop()
    took = await lor_within(bench, 250)
    bench.expect(took is not None, "no loss of reference within 10 us of a stop")
    if took is not None:
        bench.note(f"loss of reference {took} ns after the stop")
    bench.reference.start(now_ps())
    await bench.cycles(50)
    bench.expect(await bench.software.call("clear_reference") == bringup.OK,
                 "loss of reference not cleared after the reference returned")
    await bench.cycles(250)
    bench.expect(await bench.software.call("check_reference") == bringup.OK,
                 "loss of reference set again at a steady reference")


@case()
async def divider_fastest(bench):
    """div_clk at 100 MHz against a steady reference: no false loss of reference."""
    await steady_divider(bench, 12, 10000)


@case()
async def divider_slowest(bench):
    """div_clk at 3 MHz against a steady reference: no false loss of reference."""
    await steady_divider(bench, 13, 333334)


def without_tuning(parameters):
    """A copy whose converters hold their preset currents, so nothing tunes the ring.

    The detector still compares edges and reports wide pulses. The tables keep
    a slope of 1 nA/V because the parameters must increase with the offset.
    """
    data = parameters.to_dict()
    prop = parameters.prop_at(0.0)
    integral = parameters.int_at(parameters.vint_preset - parameters.vrefi)
    data["prop_current"] = [prop + 1e-9 * offset for offset in data["prop_offset"]]
    data["int_current"] = [integral + 1e-9 * offset for offset in data["int_offset"]]
    data["label"] = parameters.label + ", converters held"
    return type(parameters).from_dict(data)


@case()
async def held_off(bench):
    """Loop held 1.2 % below the target after calibration: lock never rises."""
    parameters = harness.parameters("tt")
    bands = preset_bands(parameters)
    code = max(c for c in range(1, 62) if bands[c] < 32 * 25e6)
    while bands[code + 1] < bands[code] * 1.02:
        code -= 1
    await bench.start("tt", seed=14, period_ps=period_for(bands[code] * 1.012 / 32),
                      parameters=without_tuning(parameters))
    result = await bench.power_up(32, 0)
    bench.expect(result in (bringup.ERR_CAL_FAILED, bringup.ERR_LOCK_TIMEOUT),
                 f"power_up gave {bench.software.name(result)}")
    bench.expect(not bench.lock_rises(), "lock rose with the loop held 1.2 % off")
    _, band = await bench.apb.read(BAND)
    bench.expect(band == code, f"code {band}, {code} expected")
    bench.note(f"code {band}, ring held at {bands[code] / 1e6:.2f} MHz, "
               f"target {bands[code] * 1.012 / 1e6:.2f} MHz")


@case()
async def reference_step(bench):
    """Reference stepped 3 % after lock: lock falls within three windows."""
    await bench.start("tt", seed=15)
    bench.expect(await bench.power_up(32, 0) == bringup.OK, "no first lock")
    step = now_ps()
    bench.reference.set_period(period_for(25e6 * 1.03))
    await bench.cycles(60)
    falls = [time for time in bench.lock_falls() if time > step]
    bench.expect(falls and falls[0] - step <= 48 * 40000 / 1.03,
                 "lock did not fall within three windows of the step")
    if falls:
        bench.note(f"lock fell {(falls[0] - step) / 1000:.0f} ns after the step")


# ------------------------------------------------------------------------------
# Loss of reference
# ------------------------------------------------------------------------------

@case()
async def no_reference_from_enable(bench):
    """No reference from enable: lor within 10 us, bring-up reports no reference."""
    await bench.start("tt", seed=16, reference_running=False)
    enabled = []
    bench.driver.watchers.append(
        lambda time: enabled.append(time) if not enabled and level(bench.dut.core_en) else None)
    result = await bench.power_up(32, 0)
    bench.expect(result == bringup.ERR_NO_REFERENCE, f"power_up gave {bench.software.name(result)}")
    if enabled:
        took = now_ps() - enabled[0]
        bench.expect(took <= 10 * US, f"loss of reference {took / US:.2f} us after enable")
        bench.note(f"loss of reference reported {took / US:.2f} us after enable")
    else:
        bench.fail("core_en never rose")


@case()
async def reference_gap(bench):
    """Reference stopped 5 us and restored: lock and out_en stay low until relock."""
    await bench.start("tt", seed=17)
    bench.expect(await bench.power_up(32, 0) == bringup.OK, "no first lock")
    bench.reference.stop()
    await bench.cycles(125)
    restored = now_ps()
    bench.reference.start(restored)
    await bench.cycles(5)
    bench.expect(await bench.software.call("check_reference") == bringup.ERR_NO_REFERENCE,
                 "loss of reference not reported after a 5 us stop")
    bench.expect(await bench.software.call("clear_reference") == bringup.OK,
                 "loss of reference not cleared")
    result = await bench.software.call("wait_lock")
    bench.expect(result == bringup.OK, f"no relock ({bench.software.name(result)})")
    rises = [time for time in bench.lock_rises() if time > restored - 125 * 40000]
    if rises:
        bench.expect(rises[0] - restored >= CALIBRATION_MIN_CYCLES * 40000,
                     f"lock back {(rises[0] - restored) / US:.2f} us after the reference, "
                     "before a fresh calibration could end")
        bench.note(f"relock {(rises[0] - restored) / US:.2f} us after the reference returned")


@case()
async def stop_during_restart(bench):
    """Reference stopped while div_rst is high: the divider runs, lor is raised."""
    await bench.start("tt", seed=18)
    stopped = []

    def stop_on_restart(time):
        if not stopped and level(bench.dut.div_rst) == 1:
            stopped.append(time)
            bench.reference.stop()

    bench.driver.watchers.append(stop_on_restart)
    await enable(bench)
    await bench.wait_for(lambda: stopped, 400)
    if not bench.expect(stopped, "div_rst never rose"):
        return
    await bench.cycles(2)
    bench.expect(level(bench.dut.div_rst) == 1, "div_rst fell with the reference stopped")
    edges = len(bench.driver.div_edges)
    took = await lor_within(bench, 250)
    bench.expect(took is not None, "no loss of reference within 10 us")
    await bench.cycles(50)
    edges = len(bench.driver.div_edges) - edges
    bench.expect(edges >= 10, f"div_clk gave {edges} edges in the stop with div_rst high")
    bench.note(f"loss of reference {took} ns after the stop, {edges} divider edges")
    bench.reference.start(now_ps())
    await bench.cycles(5)
    bench.expect(await bench.software.call("clear_reference") == bringup.OK,
                 "loss of reference not cleared")
    result = await bench.software.call("wait_lock")
    bench.expect(result == bringup.OK, f"no lock after the reference returned "
                 f"({bench.software.name(result)})")


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

def stale(status):
    return status & (bringup.STATUS_LOCK | bringup.STATUS_CAL_DONE | bringup.STATUS_CAL_FAIL)


@case()
async def first_read_after_write(bench):
    """First STATUS read after good-to-48 and 48-to-good writes (slow-corner model)."""
    await bench.start("ss", seed=19)
    bench.expect(await bench.power_up(32, 0) == bringup.OK, "no first lock")
    bench.expect(await bench.apb.write(DIVN, 48) == 0, "DIVN = 48 refused")
    status = await bench.status()
    bench.expect(status & bringup.STATUS_BUSY and not stale(status),
                 f"first read after writing 48 gave 0x{status:02x}")
    result = await bench.software.call("wait_lock")
    bench.expect(result == bringup.ERR_CAL_FAILED, f"N = 48 gave {bench.software.name(result)}")
    bench.expect(await bench.apb.write(DIVN, 32) == 0, "DIVN = 32 refused")
    status = await bench.status()
    bench.expect(status & bringup.STATUS_BUSY and not stale(status),
                 f"first read after writing 32 gave 0x{status:02x}")
    result = await bench.software.call("wait_lock")
    bench.expect(result == bringup.OK, f"N = 32 after 48 gave {bench.software.name(result)}")


@case()
async def refused_writes(bench):
    """DIVN = 0, 8, 15 and post_sel = 3 are refused and change nothing."""
    await bench.start("tt", seed=20)
    bench.expect(await bench.power_up(32, 1) == bringup.OK, "no first lock")
    before = [(await bench.apb.read(offset))[1] for offset in (CTRL, DIVN, STATUS, BAND)]
    locked = len(bench.lock_falls())
    for offset, value in ((DIVN, 0), (DIVN, 8), (DIVN, 15), (CTRL, 1 | 3 << 2)):
        error = await bench.apb.write(offset, value)
        bench.expect(error == 1, f"write of {value} at 0x{offset:02x} accepted")
        after = [(await bench.apb.read(offset))[1] for offset in (CTRL, DIVN, STATUS, BAND)]
        bench.expect(after == before, f"registers moved after refused write of {value} at "
                     f"0x{offset:02x}: {before} to {after}")
    transfers = bench.apb.transfers
    result = await bench.software.call("set_ratio", 15, 0)
    bench.expect(result == bringup.ERR_ARGUMENT and bench.apb.transfers == transfers,
                 "bring-up code sent N = 15 to the bus")
    await bench.cycles(20)
    bench.expect(len(bench.lock_falls()) == locked, "lock fell after a refused write")


# ------------------------------------------------------------------------------
# Verify count and DIVN range at both bus speeds
# ------------------------------------------------------------------------------

PCLK_SLOW_PS = 200000
REGISTERS = (CTRL, DIVN, STATUS, BAND, COUNT, ID, VCOUNT)
STATUS_POLLS = 4000


async def read_registers(bench):
    return [(await bench.apb.read(offset))[1] for offset in REGISTERS]


async def verify_after_done(bench, pclk_ps, seed):
    await bench.start("tt", seed=seed, pclk_ps=pclk_ps)
    cocotb.start_soon(bench.watch_verify())
    await enable(bench)

    # STATUS polled through the bring-up code, VCOUNT read on the next access
    status = 0
    for _ in range(STATUS_POLLS):
        result, status = await bench.software.read_value("read_status")
        ended = status & (bringup.STATUS_CAL_DONE | bringup.STATUS_CAL_FAIL)
        if result != bringup.OK or (ended and not status & bringup.STATUS_BUSY):
            break
    result, vcount = await bench.software.read_value("read_verify_count")
    _, count = await bench.software.read_value("read_count")
    if not bench.expect(status & bringup.STATUS_CAL_DONE,
                        f"calibration ended with STATUS 0x{status:02x}"):
        return
    if not bench.expect(bench.verify_counts, "cal_done with no verify window seen"):
        return
    verify = bench.verify_counts[-1]
    bench.expect(result == bringup.OK and vcount == verify,
                 f"VCOUNT {vcount} after cal_done, verify counted {verify}")

    result = await bench.software.call("wait_lock")
    bench.expect(result == bringup.OK, f"wait_lock gave {bench.software.name(result)}")
    _, held = await bench.software.read_value("read_verify_count")
    bench.expect(held == verify, f"VCOUNT {held} in lock, verify counted {verify}")
    bench.note(f"pclk {1e6 / pclk_ps:.0f} MHz: VCOUNT {vcount} read after cal_done, COUNT {count} "
               f"on the read after it, verify counted {verify}")


@case()
async def vcount_pclk_5mhz(bench):
    """VCOUNT read after cal_done on a 5 MHz pclk equals the verify count."""
    await verify_after_done(bench, PCLK_SLOW_PS, 23)


@case()
async def vcount_pclk_100mhz(bench):
    """VCOUNT read after cal_done on a 100 MHz pclk equals the verify count."""
    await verify_after_done(bench, harness.PCLK_PS, 24)


async def divn_high_bits(bench, pclk_ps, seed):
    await bench.start("tt", seed=seed, pclk_ps=pclk_ps)
    bench.expect(await bench.power_up(32, 1) == bringup.OK, "no first lock")
    before = await read_registers(bench)
    falls = len(bench.lock_falls())
    for value in (64, 80, 0xFFFFFFFF):
        error = await bench.apb.write(DIVN, value)
        bench.expect(error == 1, f"DIVN = 0x{value:x} accepted")
        after = await read_registers(bench)
        bench.expect(after == before, f"registers moved after refused DIVN = 0x{value:x}: "
                     f"{before} to {after}")
        bench.expect(level(bench.dut.div_n) == 32,
                     f"div_n {level(bench.dut.div_n)} after refused DIVN = 0x{value:x}")
    transfers = bench.apb.transfers
    result = await bench.software.call("set_ratio", 80, 0)
    bench.expect(result == bringup.ERR_ARGUMENT and bench.apb.transfers == transfers,
                 "bring-up code sent N = 80 to the bus")
    await bench.cycles(20)
    bench.expect(len(bench.lock_falls()) == falls, "lock fell after a refused write")


@case()
async def divn_high_bits_pclk_5mhz(bench):
    """DIVN = 64, 80 and 0xFFFFFFFF refused on a 5 MHz pclk, registers unchanged."""
    await divn_high_bits(bench, PCLK_SLOW_PS, 25)


@case()
async def divn_high_bits_pclk_100mhz(bench):
    """DIVN = 64, 80 and 0xFFFFFFFF refused on a 100 MHz pclk, registers unchanged."""
    await divn_high_bits(bench, harness.PCLK_PS, 26)


@case()
async def vcount_reference_stop(bench):
    """Reference stopped in lock at either parity of report_toggle: VCOUNT keeps the verify count.

    Loss of reference resets report_toggle, so a stop at parity 1 makes the
    register block take the cleared report bundle again.
    """
    await bench.start("tt", seed=27)
    cocotb.start_soon(bench.watch_verify())
    bench.expect(await bench.power_up(32, 0) == bringup.OK, "no first lock")
    for parity in (0, 1):
        if not bench.expect(bench.verify_counts, "lock with no verify window seen"):
            return
        verify = bench.verify_counts[-1]
        stopped = []

        def stop_at_parity(time):
            if (not stopped and bench.reference.level == 1 and level(bench.dut.lock) == 1
                    and level(bench.dut.report_toggle) == parity):
                stopped.append(time)
                bench.reference.stop()

        bench.driver.watchers.append(stop_at_parity)
        await bench.wait_for(lambda: stopped, 100)
        bench.driver.watchers.remove(stop_at_parity)
        if not bench.expect(stopped, f"report_toggle never at {parity} in lock"):
            return
        took = await lor_within(bench, 250)
        bench.expect(took is not None, f"no loss of reference after a stop at parity {parity}")
        bench.expect(level(bench.dut.report_toggle) == 0,
                     "report_toggle not reset by loss of reference")
        _, stopped_count = await bench.software.read_value("read_verify_count")

        bench.reference.start(now_ps())
        await bench.cycles(20)
        _, returned_count = await bench.software.read_value("read_verify_count")
        bench.expect(stopped_count == verify and returned_count == verify,
                     f"parity {parity}: VCOUNT {stopped_count} with no reference and "
                     f"{returned_count} after its return, verify counted {verify}")

        bench.expect(await bench.software.call("clear_reference") == bringup.OK,
                     "loss of reference not cleared")
        result = await bench.software.call("wait_lock")
        if not bench.expect(result == bringup.OK, f"no relock after a stop at parity {parity} "
                            f"({bench.software.name(result)})"):
            return
        _, relocked_count = await bench.software.read_value("read_verify_count")
        bench.expect(relocked_count == bench.verify_counts[-1],
                     f"VCOUNT {relocked_count} after relock, verify counted "
                     f"{bench.verify_counts[-1]}")
        bench.note(f"parity {parity}: VCOUNT {stopped_count} in the stop, {returned_count} after "
                   f"the return, {relocked_count} after relock")


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

@case()
async def jitter_in_lock(bench):
    """div_clk jittering either side of ref_clk in lock: lock holds.

    The reference carries +-600 ps of seeded jitter, which the loop cannot
    follow from cycle to cycle, so the divider edges fall on both sides.
    """
    await bench.start("tt", seed=21)
    bench.expect(await bench.power_up(32, 0) == bringup.OK, "no first lock")
    start = now_ps()
    bench.reference.jitter_ps = 600
    await bench.cycles(1000)
    bench.reference.jitter_ps = 0
    bench.expect(not [time for time in bench.lock_falls() if time > start],
                 "lock fell with div_clk jittering about ref_clk")
    early = late = 0
    references = [edge for edge in bench.driver.ref_edges if edge > start]
    for edge in bench.driver.div_edges:
        if edge <= start:
            continue
        nearest = min(references, key=lambda reference: abs(reference - edge))
        if abs(nearest - edge) < 2000:
            early += edge < nearest
            late += edge > nearest
    bench.expect(min(early, late) >= 100, f"divider edges {early} early, {late} late")
    bench.note(f"divider edges {early} early and {late} late of ref_clk")


def lock_case(corner, n, seed):
    async def run(bench):
        await bench.start(corner, seed=seed)
        result = await bench.power_up(n, 0)
        bench.expect(result == bringup.OK, f"N = {n}: {bench.software.name(result)}")
        await bench.cycles(32)
        _, band = await bench.apb.read(BAND)
        _, count = await bench.apb.read(COUNT)
        frequency = bench.driver.loop.frequency()
        bench.expect(abs(frequency / (n * 25e6) - 1) < 0.005,
                     f"ring at {frequency / 1e6:.2f} MHz in lock")
        bench.expect(count == 16, f"lock window count {count}")
        rises = bench.lock_rises()
        if rises:
            bench.note(f"code {band}, ring {frequency / 1e6:.2f} MHz, lock "
                       f"{(rises[0] - bench.started) / US:.2f} us after reset")
    run.__name__ = run.__qualname__ = f"lock_{corner}_n{n}"
    return case()(run)


lock_tt_n16 = lock_case("tt", 16, 31)
lock_tt_n24 = lock_case("tt", 24, 32)
lock_tt_n32 = lock_case("tt", 32, 33)
lock_ss_n16 = lock_case("ss", 16, 34)
lock_ss_n24 = lock_case("ss", 24, 35)
lock_ss_n32 = lock_case("ss", 32, 36)
lock_ff_n16 = lock_case("ff", 16, 37)
lock_ff_n24 = lock_case("ff", 24, 38)
lock_ff_n32 = lock_case("ff", 32, 39)


@case()
async def gated_until_lock(bench):
    """out_en stays low through bias, search, verify and track, and rises with lock."""
    await bench.start("tt", seed=22)
    result = await bench.power_up(20, 2)
    bench.expect(result == bringup.OK, f"power_up gave {bench.software.name(result)}")
    out_rises = [time for time, value in bench.out_en_changes if value == 1]
    bench.expect(len(out_rises) == 1 and out_rises == bench.lock_rises(),
                 f"out_en rose at {out_rises}, lock at {bench.lock_rises()}")
