# ==============================================================================
# locktime.py              Reset to lock on the loop model
# ==============================================================================

import bisect
import dataclasses
import math

from calring.model import CODES, Loop, LoopParameters, ModelError

# ------------------------------------------------------------------------------
# Sequencer constants
# ------------------------------------------------------------------------------

START_CYCLES     = 3        # enable synchroniser and the OFF state
BIAS_CYCLES      = 25       # reference cycles
SEARCH_STEPS     = 6
SETTLE_CYCLES    = 6        # reference cycles from a code update to the divider restart
SEARCH_WINDOW    = 32       # reference cycles
VERIFY_WINDOW    = 64       # reference cycles
VERIFY_TOP_MIN   = 62       # least verify count accepted at code 63
COUNT_FULL       = 255      # saturated window count
READ_LATENCY     = 2        # reference cycles from a window's end to its decision
WIDE_LATENCY     = 2        # synchroniser stages on wide
LOCK_WINDOW      = 16       # reference cycles
LOCK_WINDOWS     = 4
NARROW_CYCLES    = 64
WIDE_LOSS        = 4
TRACK_TIMEOUT    = 1024     # reference cycles
DEFAULT_CODE     = 32

PHASE_LIMIT      = 300e-12  # s
HOLD_CYCLES      = 128      # reference cycles the phase error must stay under the limit
BUDGET           = 20.4e-6  # s
LIMIT            = 30e-6    # s


class LockTimeError(Exception):
    pass


@dataclasses.dataclass
class Calibration:
    n:          int
    code:       int         # code at the end of the search
    counts:     list        # window count of each search step
    verify:     int         # verify count over 64 cycles
    cal_fail:   bool
    time:       float       # decision time of the verify, s from reset


@dataclasses.dataclass
class LockResult:
    n:          int
    code:       int
    cal_fail:   bool
    lock_bit:   float       # time the lock bit was set, s (nan if never)
    time:       float       # lock time, s (nan if never)
    state:      str         # sequencer state at the end
    calibration: Calibration


@dataclasses.dataclass
class LockTimes:
    worst_n:    int
    worst_time: float       # s, inf when some n does not lock
    results:    dict        # n -> LockResult
    failures:   list        # n that failed to calibrate or lock


# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

class Sequencer:
    """The control logic's sequencer, search, verify and lock detector on the model.

    It runs on reference cycles as the RTL does: the divider restarts on the
    edge that opens a window, a window of W cycles is decided READ_LATENCY
    cycles after it closes, a search step therefore takes SETTLE_CYCLES + W +
    READ_LATENCY cycles, and int_preset and pump_en change on the falling edge.
    Lock windows run between falling edges from the first one in TRACK.
    """

    def __init__(self, parameters, n, seed=0):
        if not isinstance(parameters, LoopParameters):
            raise LockTimeError("parameters must be LoopParameters")
        if isinstance(n, bool) or not isinstance(n, int) or not 16 <= n < CODES:
            raise LockTimeError(f"n {n!r} outside 16 to 63")
        self.parameters = parameters
        self.n = n
        self.period = 1.0 / parameters.f_ref
        self.loop = Loop(parameters, seed=seed)
        self.loop.set_controls(0.0, core_en=1, code=DEFAULT_CODE, n=n, int_preset=1, pump_en=0)

        self.edge = 0
        self.state = "BIAS"
        self.phase = None
        self.timer = 0
        self.bit = 5
        self.code = DEFAULT_CODE
        self.counts = []
        self.verify = None
        self.window_open = None
        self.window_close = None
        self.decision_edge = None
        self.track_edge = None
        self.track_timer = 0
        self.window_start = None
        self.exact_run = 0
        self.narrow_run = 0
        self.wide_run = 0
        self.wide_samples = [0] * WIDE_LATENCY
        self.lock_bit = math.nan
        self.cal_fail = False
        self.cal_done = False
        self.controls = (1, 0)          # int_preset, pump_en
        self.rises = []
        self.wide = 0

    # --------------------------------------------------------------------------
    # Reference cycles
    # --------------------------------------------------------------------------

    def cycle(self):
        """Run one reference cycle: the rising edge, then the falling edge."""
        self.edge += 1
        rising = self.edge * self.period
        self._collect(self.loop.advance(rising, [rising]))
        self._rising(rising)
        falling = rising + 0.5 * self.period
        self._collect(self.loop.advance(falling))
        self._falling(falling)

    def _collect(self, events):
        for event in events:
            if event.kind == "div_clk" and event.value == 1:
                self.rises.append(event.time)
            elif event.kind == "wide":
                self.wide = event.value

    def _count(self, start, end):
        count = bisect.bisect_right(self.rises, end) - bisect.bisect_right(self.rises, start)
        return min(count, COUNT_FULL)

    def _set_code(self, time, code):
        self.code = code
        self.loop.set_controls(time, code=code)

    def _rising(self, time):
        wide_sync = self.wide_samples[0]
        self.wide_samples = self.wide_samples[1:] + [self.wide]

        if self.state == "BIAS":
            self.timer += 1
            if self.timer == START_CYCLES + BIAS_CYCLES:
                self.state, self.phase, self.timer, self.bit = "SEARCH", "SETTLE", 0, 5
                self._set_code(time, DEFAULT_CODE)
        elif self.state in ("SEARCH", "VERIFY"):
            self._search(time)
        elif self.state in ("TRACK", "LOCKED"):
            self._track(time, wide_sync)

    def _falling(self, time):
        tracking = self.state in ("TRACK", "LOCKED")
        controls = (int(not tracking), int(tracking))
        if controls != self.controls:
            self.controls = controls
            self.loop.set_controls(time, int_preset=controls[0], pump_en=controls[1])

    # --------------------------------------------------------------------------
    # Search and verify
    # --------------------------------------------------------------------------

    def _search(self, time):
        if self.phase == "SETTLE":
            self.timer += 1
            if self.timer == SETTLE_CYCLES:
                window = VERIFY_WINDOW if self.state == "VERIFY" else SEARCH_WINDOW
                self.loop.restart_divider(time)
                self.window_open = time
                self.decision_edge = self.edge + window + READ_LATENCY
                self.window_close = time + window * self.period
                self.phase = "COUNT"
            return
        if self.edge != self.decision_edge:
            return

        count = self._count(self.window_open, self.window_close)
        self.phase, self.timer = "SETTLE", 0
        if self.state == "VERIFY":
            self.verify = count
            refused = ((self.code == 63 and count < VERIFY_TOP_MIN)
                       or (self.code == 0 and count >= COUNT_FULL))
            if refused:
                self.state, self.cal_fail = "FAIL", True
                return
            self.state, self.cal_done = "TRACK", True
            self.loop.restart_divider(time)
            self.track_edge = self.edge
            self.track_timer = 0
            self.window_start = time + 0.5 * self.period
            self.exact_run = self.narrow_run = self.wide_run = 0
            return

        self.counts.append(count)
        code = self.code
        if count >= SEARCH_WINDOW:
            code &= ~(1 << self.bit)
        if self.bit == 0:
            self.state = "VERIFY"
        else:
            code |= 1 << (self.bit - 1)
            self.bit -= 1
        self._set_code(time, code)

    # --------------------------------------------------------------------------
    # Lock detector
    # --------------------------------------------------------------------------

    def _track(self, time, wide_sync):
        exact_run, narrow_run, wide_run = self.exact_run, self.narrow_run, self.wide_run
        self.track_timer = min(self.track_timer + 1, TRACK_TIMEOUT)

        if wide_sync:
            self.narrow_run = 0
            self.wide_run = min(wide_run + 1, WIDE_LOSS)
        else:
            self.wide_run = 0
            self.narrow_run = min(narrow_run + 1, NARROW_CYCLES)

        # Lock windows end on falling edges, read on the next rising edge
        window_end = False
        exact = True
        if (self.edge - self.track_edge - 1) % LOCK_WINDOW == 0 and self.edge > self.track_edge + 1:
            window_end = True
            close = time - 0.5 * self.period
            exact = self._count(self.window_start, close) == LOCK_WINDOW
            self.window_start = close
            self.exact_run = min(exact_run + 1, LOCK_WINDOWS) if exact else 0

        if self.state == "TRACK":
            if exact_run == LOCK_WINDOWS and narrow_run == NARROW_CYCLES:
                self.state = "LOCKED"
                self.lock_bit = time
            elif self.track_timer == TRACK_TIMEOUT:
                self.state, self.cal_done, self.cal_fail = "FAIL", False, True
        elif (window_end and not exact) or (wide_sync and wide_run == WIDE_LOSS - 1):
            self.state, self.phase, self.timer, self.bit = "SEARCH", "SETTLE", 0, 5
            self.cal_done = False
            self.lock_bit = math.nan
            self.counts = []
            self._set_code(time, DEFAULT_CODE)


# ------------------------------------------------------------------------------
# Calibration and lock time
# ------------------------------------------------------------------------------

def _calibration(sequencer):
    return Calibration(n=sequencer.n, code=sequencer.code, counts=list(sequencer.counts),
                       verify=sequencer.verify, cal_fail=sequencer.cal_fail,
                       time=sequencer.edge * sequencer.period)


def calibrate(parameters, n, seed=0):
    """The sequencer's bias wait, search and verify for n on the model."""
    sequencer = Sequencer(parameters, n, seed)
    limit = START_CYCLES + BIAS_CYCLES + (SEARCH_STEPS + 1) * (SETTLE_CYCLES + VERIFY_WINDOW + READ_LATENCY)
    for _ in range(limit):
        sequencer.cycle()
        if sequencer.verify is not None:
            return _calibration(sequencer)
    raise LockTimeError(f"n = {n}: no verify after {limit} reference cycles")


def lock_time(parameters, n, seed=0, stop=80e-6):
    """Reset to lock for one n on the model.

    The lock time is the later of the lock bit and the first compared
    reference edge from which every phase error stays under 300 ps, held for
    HOLD_CYCLES cycles after both. It is nan when calibration fails or lock
    is not reached and held by stop (s).
    """
    sequencer = Sequencer(parameters, n, seed)
    cycles = int(math.ceil(stop * parameters.f_ref))
    calibration = None
    for _ in range(cycles):
        sequencer.cycle()
        if calibration is None and sequencer.verify is not None:
            calibration = _calibration(sequencer)
        if sequencer.state == "FAIL":
            break
        if sequencer.state == "LOCKED":
            settled = _settled(sequencer)
            start = max(sequencer.lock_bit, settled)
            if sequencer.edge * sequencer.period >= start + HOLD_CYCLES * sequencer.period:
                return LockResult(n, sequencer.code, False, sequencer.lock_bit, start, "LOCKED",
                                  calibration)
    return LockResult(n, sequencer.code, sequencer.cal_fail, sequencer.lock_bit, math.nan,
                      sequencer.state, calibration)


def _settled(sequencer):
    """First compared edge after the last phase error at or over the limit."""
    comparisons = sequencer.loop.comparisons()
    settled = math.inf
    for index in range(len(comparisons) - 1, -1, -1):
        if abs(comparisons[index][1]) >= PHASE_LIMIT:
            break
        settled = comparisons[index][0]
    return settled


def lock_times(parameters, ns=range(16, 33), seed=0):
    """LockTimes over every n; an n that fails to calibrate or lock is the worst."""
    ns = list(ns)
    if not ns:
        raise LockTimeError("no n given")
    results = {}
    for n in ns:
        try:
            results[n] = lock_time(parameters, n, seed)
        except ModelError as error:
            raise LockTimeError(f"n = {n}: {error}") from None
    failures = [n for n in ns if math.isnan(results[n].time)]
    if failures:
        return LockTimes(failures[0], math.inf, results, failures)
    worst = max(ns, key=lambda n: results[n].time)
    return LockTimes(worst, results[worst].time, results, failures)
