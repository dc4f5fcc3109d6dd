# ==============================================================================
# harness.py               Bus, reference and loop model around calring_ctrl
# ==============================================================================

import json
import os
import random

from cocotb.task import bridge, resume
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from calring.model import Loop, LoopParameters

import bringup

PCLK_PS         = 10000
REF_PERIOD_PS   = 40000
STOPPED_STEP_PS = 20000
FINE_STEP_PS    = 5000

CTRL   = 0x00
DIVN   = 0x04
STATUS = 0x08
BAND   = 0x0C
COUNT  = 0x10
ID     = 0x14
VCOUNT = 0x18

OUTPUTS = ("prdata", "pready", "pslverr", "core_en", "dac_code", "div_n", "div_rst",
           "post_sel", "int_preset", "pump_en", "out_en", "lock")


def now_ps():
    return int(get_sim_time("ps"))


def level(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


# ------------------------------------------------------------------------------
# Bench settings from the environment
# ------------------------------------------------------------------------------

def parameters(corner):
    path = os.environ.get("LOGIC_PARAMETERS_" + corner.upper())
    if not path:
        raise RuntimeError(f"no {corner} loop parameters given (LOGIC_PARAMETERS_{corner.upper()})")
    return LoopParameters.from_json(path)


def library():
    path = os.environ.get("LOGIC_LIBRARY")
    if not path or not os.path.isfile(path):
        raise RuntimeError("bring-up library not found (LOGIC_LIBRARY)")
    return bringup.load(path)


def record(name, passed, detail):
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        raise RuntimeError("no results file given (LOGIC_RESULTS)")
    with open(path, "a") as handle:
        handle.write(json.dumps({"case": name, "passed": bool(passed), "detail": detail}) + "\n")


# ------------------------------------------------------------------------------
# APB master
# ------------------------------------------------------------------------------

class Apb:
    """Blocking AMBA APB transfers on pclk; one at a time."""

    def __init__(self, dut, loop_driver):
        self.dut = dut
        self.loop_driver = loop_driver
        self.busy = False
        self.transfers = 0
        self.watchers = []

    def idle(self):
        self.dut.psel.value = 0
        self.dut.penable.value = 0
        self.dut.pwrite.value = 0
        self.dut.paddr.value = 0
        self.dut.pwdata.value = 0

    async def transfer(self, offset, write, data=0):
        if self.busy:
            raise RuntimeError("overlapping APB transfers")
        self.busy = True
        dut = self.dut

        # A CTRL write can move core_en, so the model follows in short steps
        fine = write and offset == CTRL
        if fine:
            self.loop_driver.fine_requests += 1
            await RisingEdge(dut.pclk)

        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = offset
        dut.pwdata.value = data & 0xFFFFFFFF
        await RisingEdge(dut.pclk)
        dut.penable.value = 1

        # Sampled mid-cycle, since the registers move only on rising pclk
        for _ in range(16):
            await FallingEdge(dut.pclk)
            await ReadOnly()
            if level(dut.pready) == 1:
                break
            await RisingEdge(dut.pclk)
        else:
            raise RuntimeError("pready never rose")
        error = level(dut.pslverr)
        value = dut.prdata.value
        word = int(value) if value.is_resolvable else None

        await RisingEdge(dut.pclk)
        self.idle()
        if fine:
            self.loop_driver.fine_requests -= 1
        self.busy = False
        self.transfers += 1
        if error is None:
            raise RuntimeError(f"pslverr unknown at offset 0x{offset:02x}")
        for watcher in self.watchers:
            watcher(offset, write, data if write else word)
        return error, word

    async def read(self, offset):
        error, word = await self.transfer(offset, False)
        if word is None:
            raise RuntimeError(f"prdata unknown at offset 0x{offset:02x}")
        return error, word

    async def write(self, offset, data):
        error, _ = await self.transfer(offset, True, data)
        return error


# ------------------------------------------------------------------------------
# Reference source
# ------------------------------------------------------------------------------

class Reference:
    """ref_clk edges, with period changes, stops and seeded jitter.

    A change is taken from the next edge that is not yet scheduled. A stop
    waits for a falling edge, so a stopped reference rests low. Jitter moves
    each rising edge uniformly within +-jitter_ps of its nominal time.
    """

    def __init__(self, period_ps=REF_PERIOD_PS, seed=1):
        self.half_ps = period_ps // 2
        self.running = True
        self.level = 0
        self.last_ps = 0
        self.jitter_ps = 0
        self.random = random.Random(seed)
        self.pending = None

    def set_period(self, period_ps):
        self.half_ps = period_ps // 2

    def stop(self):
        self.running = False

    def start(self, at_ps):
        if not self.running and self.level == 0:
            self.last_ps = at_ps - self.half_ps
            self.pending = None
        self.running = True

    def next_edge(self):
        if self.level == 0 and not self.running:
            return None
        if self.pending is None:
            nominal = self.last_ps + self.half_ps
            offset = 0
            if self.jitter_ps and self.level == 0:
                offset = self.random.randint(-self.jitter_ps, self.jitter_ps)
            self.pending = (nominal + offset, nominal)
        return self.pending[0]

    def delay(self, at_ps):
        """Move an edge that fell behind the driver to at_ps."""
        self.last_ps = at_ps - self.half_ps
        self.pending = None

    def take(self):
        self.level ^= 1
        self.last_ps = self.pending[1]
        self.pending = None


# ------------------------------------------------------------------------------
# Loop driver
# ------------------------------------------------------------------------------

class LoopDriver:
    """Closes calring_ctrl's loop around calring.model.Loop.

    At every reference edge (both polarities) the RTL's controls are read
    after the edge has settled and given to the model at that time, and the
    model is advanced to the next edge. Its div_clk and wide events are then
    driven at their own times. With the reference stopped the model moves in
    steps of STOPPED_STEP_PS, and while a CTRL write is on the bus in steps
    of FINE_STEP_PS, so core_en reaches it within one step.
    """

    def __init__(self, dut, parameters, seed, reference):
        self.dut = dut
        self.parameters = parameters
        self.reference = reference
        self.loop = Loop(parameters, seed=seed, time=now_ps() * 1e-12)
        self.fine_requests = 0
        self.div_rst = 0
        self.controls = None
        self.model_drives = True
        self.div_edges = []
        self.ref_edges = []
        self.watchers = []
        self.running = True

    def sample(self):
        dut = self.dut
        values = dict(core_en=level(dut.core_en), code=level(dut.dac_code), n=level(dut.div_n),
                      int_preset=level(dut.int_preset), pump_en=level(dut.pump_en))
        unknown = [name for name, value in values.items() if value is None]
        if unknown:
            raise RuntimeError(f"model inputs unknown: {', '.join(unknown)}")
        return values

    def apply_controls(self, time_s):
        values = self.sample()
        if values != self.controls:
            changed = {name: value for name, value in values.items()
                       if self.controls is None or self.controls[name] != value}
            self.loop.set_controls(time_s, **changed)
            self.controls = values
        div_rst = level(self.dut.div_rst)
        if div_rst is None:
            raise RuntimeError("div_rst unknown")
        if div_rst and not self.div_rst:
            self.loop.restart_divider(time_s)
        self.div_rst = div_rst

    def drive(self, event):
        if event.kind == "div_clk":
            self.dut.div_clk.value = event.value
            if event.value:
                self.div_edges.append(now_ps())
        elif event.kind == "wide":
            self.dut.wide.value = event.value

    async def run(self):
        dut = self.dut
        reference = self.reference
        while self.running:
            await ReadOnly()
            start = now_ps()
            self.apply_controls(start * 1e-12)
            for watcher in self.watchers:
                watcher(start)

            # Next boundary
            edge = reference.next_edge()
            if edge is not None and edge <= start:
                reference.delay(start + 1000)
                edge = reference.next_edge()
            step = FINE_STEP_PS if self.fine_requests else STOPPED_STEP_PS
            until = start + step
            if edge is not None and edge <= until:
                until = edge
            rising = [until * 1e-12] if edge == until and reference.level == 0 else []
            events = self.loop.advance(until * 1e-12, reference_edges=rising)

            # Model events, then the reference edge
            pending = []
            for event in events:
                at = int(round(event.time * 1e12))
                pending.append((min(max(at, start + 1), until), event))
            pending.sort(key=lambda item: item[0])
            for at, event in pending:
                if at > now_ps():
                    await Timer(at - now_ps(), unit="ps")
                if self.model_drives:
                    self.drive(event)
            if until > now_ps():
                await Timer(until - now_ps(), unit="ps")
            if edge == until:
                reference.take()
                dut.ref_clk.value = reference.level
                if reference.level:
                    self.ref_edges.append(until)

    def stop(self):
        self.running = False


# ------------------------------------------------------------------------------
# Bring-up code on the bus
# ------------------------------------------------------------------------------

class Software:
    """The C bring-up code, run in a bridge thread with its bus on the APB."""

    def __init__(self, apb, library_handle):
        read_blocking = resume(apb.read)
        write_blocking = resume(apb.write)
        self.bring = bringup.BringUp(library_handle, read_blocking, write_blocking)

    async def call(self, function, *arguments):
        return await bridge(self.bring.call)(function, *arguments)

    async def read_value(self, function):
        return await bridge(self.bring.read_value)(function)

    def name(self, result):
        return self.bring.name(result)
