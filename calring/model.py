# ==============================================================================
# model.py                 Loop parameters and the edge-by-edge loop model
# ==============================================================================

import bisect
import copy
import dataclasses
import json
import math
import random

import numpy as np

CODES = 64


class ParameterError(Exception):
    pass


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

NOISE_POINTS = {
    "ring":      "dBc/Hz",   # ring's own phase noise, free running, at the output
    "ring_node": "A^2/Hz",   # current into the ring's supply node (DAC, bias, converters)
    "vprop":     "V^2/Hz",   # voltage at vprop (R_P and the proportional pump)
    "vint":      "V^2/Hz",   # voltage at vint (integral pump)
    "pump_p":    "A^2/Hz",   # proportional pump current into vprop
    "pump_i":    "A^2/Hz",   # integral pump current into C_I
    "reference": "dBc/Hz",   # reference buffer and detector, referred to f_ref
}


@dataclasses.dataclass
class NoiseSource:
    """One simulated noise source of the jitter estimate.

    psd is one-sided, in the unit that its injection point takes (NOISE_POINTS):
    A^2/Hz for a current, V^2/Hz for a voltage and dBc/Hz for a phase noise.
    The values come from .noise runs at the cycle's bias points and from the
    ring's impulse sensitivity; ngspice devices are silent in transient.
    """
    name:      str            # source name, e.g. "dac", "v2i_i", "r_p"
    point:     str            # injection point, a key of NOISE_POINTS
    unit:      str            # must equal NOISE_POINTS[point]
    frequency: list           # offset frequencies, Hz, increasing
    psd:       list           # one-sided PSD at each frequency, in unit

    def validate(self):
        if not isinstance(self.name, str) or not self.name:
            raise ParameterError("noise source without a name")
        if self.point not in NOISE_POINTS:
            raise ParameterError(f"noise source {self.name}: unknown point {self.point!r}")
        if self.unit != NOISE_POINTS[self.point]:
            raise ParameterError(f"noise source {self.name}: unit {self.unit!r} at {self.point}, "
                                 f"{NOISE_POINTS[self.point]!r} expected")
        frequency = _array(f"noise {self.name} frequency", self.frequency, 2)
        psd = _array(f"noise {self.name} psd", self.psd, len(frequency))
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise ParameterError(f"noise source {self.name}: frequencies not positive and increasing")
        if self.unit != "dBc/Hz" and np.any(psd < 0):
            raise ParameterError(f"noise source {self.name}: negative PSD")

    def density(self, frequency):
        """The PSD at the given frequencies, log-log interpolated, in unit."""
        grid = np.log(np.asarray(self.frequency, dtype=float))
        wanted = np.log(np.asarray(frequency, dtype=float))
        if self.unit == "dBc/Hz":
            return np.interp(wanted, grid, np.asarray(self.psd, dtype=float))
        floor = np.log(np.maximum(np.asarray(self.psd, dtype=float), 1e-300))
        return np.exp(np.interp(wanted, grid, floor))


@dataclasses.dataclass
class LoopParameters:
    """Everything the model needs at one corner, from short block simulations.

    Converter tables give the converter's whole output current into the ring's
    supply node against its input offset (vprop - vrefp or vint - vrefi), so
    the ring current is centre_current[code] + prop_current + int_current.
    Pump currents are the magnitudes of the up and down currents.
    """
    label:            str     # corner and run, e.g. "tt 27C 1.80V model run"
    f_ref:            float   # reference frequency, Hz

    # ring
    ring_current:     list    # ring supply current, A, increasing
    ring_frequency:   list    # ring frequency at each current, Hz, increasing

    # centre DAC and pumps, one value a code 0 to 63
    centre_current:   list    # DAC output current, A
    pump_p_current:   list    # proportional pump current, A (about I_c/32)
    pump_i_current:   list    # integral pump current, A (about I_c/64)

    # converters, large signal
    prop_offset:      list    # vprop - vrefp, V, increasing
    prop_current:     list    # v2i_p output current at each offset, A
    int_offset:       list    # vint - vrefi, V, increasing, spanning vint_min to vint_max
    int_current:      list    # v2i_i output current at each offset, A

    # converters, small signal
    g_p:              float   # v2i_p transconductance at balance, S
    g_i:              float   # v2i_i transconductance at balance, S
    pole_p:           float   # v2i_p output pole, Hz
    pole_i:           float   # v2i_i output pole, Hz

    # loop filter
    r_p:              float   # proportional resistor R_P, ohm
    c_r:              float   # ripple capacitor C_r across R_P, F
    c_i:              float   # integral capacitor C_I, F

    # references and the pump's compliance
    vrefp:            float   # proportional reference, V
    vrefi:            float   # integral reference, V
    vint_preset:      float   # vint held by int_preset, V
    vint_min:         float   # lowest vint the integral pump reaches, V
    vint_max:         float   # highest vint the integral pump reaches, V

    # detector and divider
    pfd_reset_width:  float   # up and dn pulse width at zero phase error, s
    wide_threshold:   float   # pulse width above which wide is set, s
    divider_latency:  int     # ring cycles added before the first div_clk edge after div_rst

    # noise
    ring_noise_1mhz:  float   # ring's own L(1 MHz) at 800 MHz, dBc/Hz (None if not measured)
    ring_flicker_corner: float  # 1/f^3 corner of the ring's phase noise, Hz (None if not measured)
    noise:            list = dataclasses.field(default_factory=list)  # NoiseSource entries

    def __post_init__(self):
        self.noise = [source if isinstance(source, NoiseSource) else _noise_source(source)
                      for source in self.noise]
        self.validate()

    # --------------------------------------------------------------------------
    # Validation
    # --------------------------------------------------------------------------

    def validate(self):
        """Raise ParameterError on a missing, non-finite or inconsistent field."""
        if not isinstance(self.label, str) or not self.label.strip():
            raise ParameterError("label is empty")
        for name in ("f_ref", "g_p", "g_i", "pole_p", "pole_i", "r_p", "c_r", "c_i",
                     "pfd_reset_width", "wide_threshold"):
            _positive(name, getattr(self, name))
        for name in ("vrefp", "vrefi", "vint_preset", "vint_min", "vint_max"):
            _finite(name, getattr(self, name))

        # Ring noise not measured: both fields None, and no jitter can be estimated
        unmeasured = [self.ring_noise_1mhz is None, self.ring_flicker_corner is None]
        if any(unmeasured) and not all(unmeasured):
            raise ParameterError("ring_noise_1mhz and ring_flicker_corner must both be "
                                 "measured or both be None")
        if not any(unmeasured):
            _finite("ring_noise_1mhz", self.ring_noise_1mhz)
            _finite("ring_flicker_corner", self.ring_flicker_corner)
            if self.ring_flicker_corner < 0:
                raise ParameterError("ring_flicker_corner is negative")
        if (not isinstance(self.divider_latency, (int, np.integer)) or isinstance(self.divider_latency, bool)
                or self.divider_latency < 0):
            raise ParameterError(f"divider_latency must be a whole number of ring cycles >= 0, "
                                 f"not {self.divider_latency!r}")
        if not self.vint_min < self.vint_preset < self.vint_max:
            raise ParameterError(f"vint preset {self.vint_preset} V outside "
                                 f"{self.vint_min} to {self.vint_max} V")

        current = _array("ring_current", self.ring_current, 2)
        frequency = _array("ring_frequency", self.ring_frequency, len(current))
        if np.any(current <= 0) or np.any(np.diff(current) <= 0):
            raise ParameterError("ring_current must be positive and increasing")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise ParameterError("ring_frequency must be positive and increasing with current")

        for name in ("centre_current", "pump_p_current", "pump_i_current"):
            values = _array(name, getattr(self, name), CODES)
            if np.any(values <= 0):
                raise ParameterError(f"{name} has a value <= 0")
        if self.centre_current[-1] <= self.centre_current[0]:
            raise ParameterError("centre_current must rise from code 0 to code 63")

        for offset_name, current_name in (("prop_offset", "prop_current"),
                                          ("int_offset", "int_current")):
            offset = _array(offset_name, getattr(self, offset_name), 2)
            _array(current_name, getattr(self, current_name), len(offset))
            if np.any(np.diff(offset) <= 0):
                raise ParameterError(f"{offset_name} must increase")
            if not offset[0] < 0 < offset[-1]:
                raise ParameterError(f"{offset_name} must span zero")
            currents = getattr(self, current_name)
            if currents[-1] <= currents[0]:
                raise ParameterError(f"{current_name} must rise from the lowest to the highest offset")
        if (self.int_offset[0] > self.vint_min - self.vrefi + 1e-9
                or self.int_offset[-1] < self.vint_max - self.vrefi - 1e-9):
            raise ParameterError("int_offset does not span vint_min to vint_max")

        if not isinstance(self.noise, list):
            raise ParameterError("noise must be a list of sources")
        names = set()
        for source in self.noise:
            source.validate()
            if source.name in names:
                raise ParameterError(f"noise source {source.name} listed twice")
            names.add(source.name)

    # --------------------------------------------------------------------------
    # Ring and bands
    # --------------------------------------------------------------------------

    def ring_at(self, current):
        """Ring frequency (Hz) at a supply current (A), log-log, end pieces extended."""
        log_current, log_frequency = self._log_ring()
        logarithm = math.log(max(current, 1e-9))
        index = self._piece(log_current, logarithm)
        slope = ((log_frequency[index + 1] - log_frequency[index])
                 / (log_current[index + 1] - log_current[index]))
        return float(math.exp(log_frequency[index] + slope * (logarithm - log_current[index])))

    def gamma(self, current):
        """Slope of log f against log I at a supply current."""
        log_current, log_frequency = self._log_ring()
        index = self._piece(log_current, math.log(max(current, 1e-9)))
        return float((log_frequency[index + 1] - log_frequency[index])
                     / (log_current[index + 1] - log_current[index]))

    @staticmethod
    def _piece(table, value):
        return min(max(bisect.bisect_right(table, value) - 1, 0), len(table) - 2)

    def k_ico(self, current):
        """Oscillator gain df/dI at a supply current, Hz/A."""
        return self.gamma(current) * self.ring_at(current) / current

    def prop_at(self, offset):
        """v2i_p output current (A) at vprop - vrefp (V)."""
        return float(np.interp(offset, self.prop_offset, self.prop_current))

    def int_at(self, offset):
        """v2i_i output current (A) at vint - vrefi (V)."""
        return float(np.interp(offset, self.int_offset, self.int_current))

    def ring_current_at(self, code, vint_offset=0.0, vprop_offset=0.0):
        """Total ring supply current (A) at a code and converter input offsets."""
        return (self.centre_current[_code(code)] + self.int_at(vint_offset)
                + self.prop_at(vprop_offset))

    def band_table(self, vint_offset=0.0):
        """Ring frequency (Hz) for each code 0 to 63 at vint - vrefi, vprop at vrefp."""
        return np.array([self.ring_at(self.ring_current_at(code, vint_offset))
                         for code in range(CODES)])

    def fine_limits(self):
        """vint - vrefi (V) at the pump's compliance limits, low then high."""
        return self.vint_min - self.vrefi, self.vint_max - self.vrefi

    def vint_offset_for(self, code, frequency):
        """vint - vrefi (V) at which a code runs at a frequency (Hz), vprop at vrefp.

        Raises ModelError when the band does not reach it within the vint limits.
        """
        low, high = self.fine_limits()
        lowest = self.ring_at(self.ring_current_at(code, low))
        highest = self.ring_at(self.ring_current_at(code, high))
        if not lowest <= frequency <= highest:
            raise ModelError(f"code {code} spans {lowest / 1e6:.1f} to {highest / 1e6:.1f} MHz, "
                             f"not {frequency / 1e6:.1f} MHz")
        for _ in range(100):
            middle = 0.5 * (low + high)
            if self.ring_at(self.ring_current_at(code, middle)) < frequency:
                low = middle
            else:
                high = middle
            if high - low < 1e-9:
                break
        return 0.5 * (low + high)

    def _log_ring(self):
        cache = getattr(self, "_ring_cache", None)
        if cache is None or cache[0] is not self.ring_current or cache[1] is not self.ring_frequency:
            cache = (self.ring_current, self.ring_frequency,
                     [math.log(value) for value in self.ring_current],
                     [math.log(value) for value in self.ring_frequency])
            object.__setattr__(self, "_ring_cache", cache)
        return cache[2], cache[3]

    # --------------------------------------------------------------------------
    # Run folder files
    # --------------------------------------------------------------------------

    def to_dict(self):
        result = {}
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "noise":
                value = [dataclasses.asdict(source) for source in value]
            elif isinstance(value, np.ndarray):
                value = value.tolist()
            elif isinstance(value, (list, tuple)):
                value = [float(item) for item in value]
            elif isinstance(value, np.generic):
                value = value.item()
            result[field.name] = value
        return result

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParameterError("parameters must be a JSON object")
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in data]
        if missing:
            raise ParameterError(f"missing field {', '.join(missing)}")
        unknown = sorted(set(data) - set(names))
        if unknown:
            raise ParameterError(f"unknown field {', '.join(unknown)}")
        return cls(**{name: data[name] for name in names})

    def to_json(self, path):
        """Write the parameters to a run folder as JSON."""
        with open(path, "w", encoding="ascii") as handle:
            json.dump(self.to_dict(), handle, indent=1, allow_nan=False)
            handle.write("\n")

    @classmethod
    def from_json(cls, path):
        try:
            with open(path, encoding="ascii") as handle:
                data = json.load(handle, parse_constant=_refuse_constant)
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}") from None
        try:
            return cls.from_dict(data)
        except (ParameterError, TypeError) as error:
            raise ParameterError(f"{path}: {error}") from None


def centre_currents(minimum, bits):
    """DAC current (A) for each code from its minimum current and six bit currents, LSB first."""
    if len(bits) != 6:
        raise ParameterError(f"{len(bits)} bit currents, 6 expected")
    return [minimum + sum(bits[bit] for bit in range(6) if code >> bit & 1)
            for code in range(CODES)]


def _refuse_constant(name):
    raise ParameterError(f"non-finite value {name}")


def _noise_source(data):
    if not isinstance(data, dict):
        raise ParameterError("noise source must be an object")
    names = [field.name for field in dataclasses.fields(NoiseSource)]
    missing = [name for name in names if name not in data]
    if missing:
        raise ParameterError(f"noise source missing {', '.join(missing)}")
    return NoiseSource(**{name: data[name] for name in names})


def _code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ModelError(f"code {code!r} outside 0 to {CODES - 1}")
    return int(code)


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"{name} is not a number ({value!r})")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")


def _positive(name, value):
    _finite(name, value)
    if value <= 0:
        raise ParameterError(f"{name} must be positive, not {value}")


def _array(name, values, length):
    if isinstance(values, (str, bytes, dict)) or not hasattr(values, "__len__"):
        raise ParameterError(f"{name} is not a list")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} holds a value that is not a number") from None
    if array.ndim != 1:
        raise ParameterError(f"{name} is not a flat list")
    if length == CODES and len(array) != CODES:
        raise ParameterError(f"{name} has {len(array)} values, {CODES} expected")
    if len(array) < length:
        raise ParameterError(f"{name} has {len(array)} values, at least {length} expected")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a value that is not finite")
    return array


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Event:
    """An output change of the model: div_clk (1 rising, 0 falling) or wide."""
    time:  float   # s
    kind:  str     # "div_clk" or "wide"
    value: int     # new level


class Loop:
    """Edge-to-edge model of the loop, from reference, divider and reset edges.

    Between edges the pump currents are constant, so vprop (R_P with C_r),
    vint (C_I, clipped at vint_min and vint_max) and both converter currents
    (first-order output poles) follow in closed form, and the ring phase is
    their integral through the ring's f(I) table, linearised over the step.
    One step is one edge. The detector is a tri-state PFD whose up and dn are
    cleared pfd_reset_width after both are set. The divider counts ring rising
    edges: after a restart its first div_clk rising edge is ring edge
    N + divider_latency, then every N edges, and div_clk is high for N // 2
    ring cycles. A restart pulls div_clk low at once. A new N is taken at the
    next divider cycle boundary, or at once by a restart.

    Inputs are given in time order, never before the model's time:

        loop = Loop(parameters, seed=3)
        loop.set_controls(0.0, core_en=1, code=32, n=32, int_preset=1, pump_en=0)
        events = loop.advance(2e-6, reference_edges=[40e-9, 80e-9, ...])
        loop.restart_divider(2e-6)

    set_controls and restart_divider queue changes that advance applies at
    their times. Events returned by advance are final, because any change
    arriving later is at or after `until`, so a bench that follows an RTL
    should advance no further than the next edge at which the RTL may change
    a control (each reference edge, both polarities, and the register clock's
    edges for core_en). At equal times the model's own edges come first,
    then the reference edge, then queued changes in the order given.

    The wide level is that of the detector's lock-window flop: at the end of
    every detector pulse it is set when the pulse lasted longer than
    wide_threshold and cleared when it did not, and it is cleared while the
    detector is off. The detector and both pumps run only with core_en and
    pump_en set.

    An oscillator, when given, stands in for the ring table: it is called as
    oscillator(code, current) with the ring's supply current (A) and returns
    the frequency (Hz) and its slope df/dI (Hz/A). It may change between
    calls to advance, and takes effect from the next edge.
    """

    MAX_STEPS = 50_000_000

    def __init__(self, parameters, seed=0, time=0.0, oscillator=None):
        """A loop at rest: core_en 0, code 32, n 32, int_preset 1, pump_en 0.

        seed sets the ring's start phase and the divider's state each time
        core_en rises.
        """
        if not isinstance(parameters, LoopParameters):
            raise ModelError("parameters must be LoopParameters")
        if oscillator is not None and not callable(oscillator):
            raise ModelError("oscillator must be callable")
        parameters.validate()
        _finite_time("time", time)
        self.parameters = parameters
        self.oscillator = oscillator
        self._random = random.Random(seed)

        # Tables as plain lists for the inner loop
        self._log_current = [math.log(value) for value in parameters.ring_current]
        self._log_frequency = [math.log(value) for value in parameters.ring_frequency]
        self._prop_offset = [float(value) for value in parameters.prop_offset]
        self._prop_current = [float(value) for value in parameters.prop_current]
        self._int_offset = [float(value) for value in parameters.int_offset]
        self._int_current = [float(value) for value in parameters.int_current]
        self._centre = [float(value) for value in parameters.centre_current]
        self._pump_p = [float(value) for value in parameters.pump_p_current]
        self._pump_i = [float(value) for value in parameters.pump_i_current]
        self._tau_r = parameters.r_p * parameters.c_r
        self._tau_p = 1.0 / (2.0 * math.pi * parameters.pole_p)
        self._tau_i = 1.0 / (2.0 * math.pi * parameters.pole_i)
        if abs(self._tau_p - self._tau_r) < 1e-6 * self._tau_r:
            self._tau_p = self._tau_r * (1.0 + 1e-6)
        self._int_low, self._int_high = parameters.fine_limits()
        self._preset_offset = parameters.vint_preset - parameters.vrefi

        # Controls
        self._time = float(time)
        self._core_en = 0
        self._code = 32
        self._n = 32
        self._n_next = None
        self._preset = 1
        self._pump_en = 0
        self._restart_pending = False

        # Analog state
        self._theta = 0.0
        self._xp = 0.0
        self._xi = self._preset_offset
        self._ip = self._table(self._prop_offset, self._prop_current, 0.0)[0]
        self._ii = self._table(self._int_offset, self._int_current, self._xi)[0]

        # Divider, in ring cycles
        self._div = 0
        self._next_rise = math.inf
        self._next_fall = math.inf

        # Detector
        self._up = 0
        self._dn = 0
        self._up_time = math.nan
        self._dn_time = math.nan
        self._pulse_start = math.nan
        self._reset_time = math.inf
        self._wide = 0
        self._comparisons = []

        self._queue = []
        self._order = 0

    # --------------------------------------------------------------------------
    # Inputs
    # --------------------------------------------------------------------------

    def set_controls(self, time, *, core_en=None, code=None, n=None, int_preset=None,
                     pump_en=None):
        """Queue a change of the controls at time (s); None leaves one as it is.

        core_en starts (seeded phase) or stops the ring; code (0 to 63) sets
        the centre current at once; n (2 to 63) is taken at the next divider
        cycle boundary; int_preset 1 holds vint at vint_preset; pump_en 0
        clears the detector and turns both pumps off.
        """
        changes = {}
        for name, value in (("core_en", core_en), ("int_preset", int_preset),
                            ("pump_en", pump_en)):
            if value is not None:
                if value not in (0, 1) or isinstance(value, float):
                    raise ModelError(f"{name} must be 0 or 1, not {value!r}")
                changes[name] = int(value)
        if code is not None:
            changes["code"] = _code(code)
        if n is not None:
            if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 2 <= n < CODES:
                raise ModelError(f"n {n!r} outside 2 to 63")
            changes["n"] = int(n)
        self._enqueue(time, "controls", changes)

    def restart_divider(self, time):
        """Queue a divider restart (a div_rst rising edge) at time (s)."""
        self._enqueue(time, "restart", None)

    def advance(self, until, reference_edges=()):
        """Run to until (s) with the given reference rising edges; return events.

        reference_edges are the reference's rising edge times (s) in
        (time, until], increasing; a stopped reference gives none. Returns
        the Event list of div_clk edges and wide changes in (time, until].
        """
        _finite_time("until", until)
        until = float(until)
        if until < self._time:
            raise ModelError(f"until {until:.6e} s is before the model time {self._time:.6e} s")
        references = [float(edge) for edge in reference_edges]
        previous = self._time
        for edge in references:
            if not math.isfinite(edge):
                raise ModelError("reference edge is not finite")
            if edge <= previous:
                raise ModelError(f"reference edge {edge:.6e} s is not after {previous:.6e} s")
            previous = edge
        if references and references[-1] > until:
            raise ModelError(f"reference edge {references[-1]:.6e} s is after until {until:.6e} s")

        events = []
        reference_index = 0
        for _ in range(self.MAX_STEPS):
            segment = self._segment()
            next_reference = (references[reference_index] if reference_index < len(references)
                              else math.inf)
            next_queued = self._queue[0][0] if self._queue else math.inf
            clip_time = self._time + segment["clip"]
            other = min(next_reference, next_queued, self._reset_time, clip_time, until)

            # Divider edge before any other event
            if self._core_en:
                target = min(self._next_rise, self._next_fall)
                if self._phase(segment, other - self._time) >= target:
                    step = self._solve(segment, target, other - self._time)
                    self._move(segment, step)
                    self._theta = target
                    self._divider_edge(target, events)
                    continue

            self._move(segment, other - self._time)
            self._time = other
            if other == self._reset_time:
                self._reset(events)
            elif other == clip_time and segment["clip"] != math.inf:
                self._xi = self._int_high if segment["rate"] > 0 else self._int_low
            elif other == next_reference:
                reference_index += 1
                self._reference_edge()
            elif other == next_queued:
                _, _, kind, changes = self._queue.pop(0)
                if kind == "restart":
                    self._restart(events)
                else:
                    self._apply(changes, events)
            else:
                return events
        raise ModelError(f"no end after {self.MAX_STEPS} steps")

    def place_in_lock(self, time, code, n, vint_offset=None):
        """Set the loop locked on code and n with a divider rising edge at time (s).

        core_en and pump_en are set and int_preset cleared, vprop sits at
        vrefp and vint where the code runs at n * f_ref. div_clk is high
        after the call and that edge is not compared, so reference edges at
        time + k / f_ref follow a locked loop. Queued changes are dropped.
        vint_offset (vint - vrefi, V) is given with an oscillator, whose band
        the parameters do not hold.
        """
        _finite_time("time", time)
        if time < self._time:
            raise ModelError(f"time {time:.6e} s is before the model time {self._time:.6e} s")
        if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 2 <= n < CODES:
            raise ModelError(f"n {n!r} outside 2 to 63")
        code = _code(code)
        if vint_offset is None:
            offset = self.parameters.vint_offset_for(code, n * self.parameters.f_ref)
        else:
            _finite_time("vint_offset", vint_offset)
            if not self._int_low <= vint_offset <= self._int_high:
                raise ModelError(f"vint offset {vint_offset:+.3f} V outside the pump's range")
            offset = float(vint_offset)
        self._queue = []
        self._time = float(time)
        self._core_en, self._code, self._n, self._n_next = 1, code, int(n), None
        self._preset, self._pump_en, self._restart_pending = 0, 1, False
        self._xp, self._xi = 0.0, offset
        self._ip = self._table(self._prop_offset, self._prop_current, 0.0)[0]
        self._ii = self._table(self._int_offset, self._int_current, offset)[0]
        self._theta = 0.0
        self._div, self._next_rise, self._next_fall = 1, float(n), float(n // 2)
        self._up = self._dn = 0
        self._reset_time = math.inf
        self._wide = 0

    # --------------------------------------------------------------------------
    # State
    # --------------------------------------------------------------------------

    @property
    def time(self):
        """Model time, s."""
        return self._time

    def frequency(self):
        """Ring frequency at the model's time, Hz (0 with core_en low)."""
        if not self._core_en:
            return 0.0
        return self._ring(self._centre[self._code] + self._ip + self._ii)[0]

    def state(self):
        """Present state: time, frequency (Hz), phase (ring cycles), vprop, vint (V),
        prop_current, int_current (A), controls and the div_clk and wide levels."""
        return {
            "time":       self._time,
            "frequency":  self.frequency(),
            "phase":      self._theta,
            "vprop":      self.parameters.vrefp + self._xp,
            "vint":       self.parameters.vrefi + self._xi,
            "prop_current": self._ip,
            "int_current":  self._ii,
            "core_en":    self._core_en,
            "code":       self._code,
            "n":          self._n if self._n_next is None else self._n_next,
            "int_preset": self._preset,
            "pump_en":    self._pump_en,
            "div_clk":    self._div,
            "wide":       self._wide,
        }

    def comparisons(self):
        """(reference edge time, phase error) for every compared reference edge, s.

        The phase error is the divider edge minus the reference edge, positive
        when the divider lags, as in calring.measure.phase_errors.
        """
        return list(self._comparisons)

    def copy(self):
        """An independent copy, to try a horizon and roll back."""
        return copy.deepcopy(self)

    # --------------------------------------------------------------------------
    # Tables
    # --------------------------------------------------------------------------

    def _ring(self, current):
        """Ring frequency (Hz) and gain df/dI (Hz/A), log-log, ends extrapolated."""
        if self.oscillator is not None:
            return self.oscillator(self._code, current)
        current = max(current, 1e-9)
        logarithm = math.log(current)
        table = self._log_current
        index = min(max(bisect.bisect_right(table, logarithm) - 1, 0), len(table) - 2)
        slope = ((self._log_frequency[index + 1] - self._log_frequency[index])
                 / (table[index + 1] - table[index]))
        frequency = math.exp(self._log_frequency[index] + slope * (logarithm - table[index]))
        return frequency, slope * frequency / current

    @staticmethod
    def _table(offsets, currents, offset):
        """Converter current (A) and its slope (S), held flat outside the table."""
        if offset <= offsets[0]:
            return currents[0], 0.0
        if offset >= offsets[-1]:
            return currents[-1], 0.0
        index = bisect.bisect_right(offsets, offset) - 1
        slope = (currents[index + 1] - currents[index]) / (offsets[index + 1] - offsets[index])
        return currents[index] + slope * (offset - offsets[index]), slope

    # --------------------------------------------------------------------------
    # Closed-form step
    # --------------------------------------------------------------------------

    def _segment(self):
        sign = 0
        if self._core_en and self._pump_en:
            sign = (self._up and not self._dn) - (self._dn and not self._up)
        pump_p = sign * self._pump_p[self._code]
        pump_i = sign * self._pump_i[self._code]

        # vprop and the proportional converter
        asymptote = self.parameters.r_p * pump_p
        start, slope = self._table(self._prop_offset, self._prop_current, self._xp)
        if abs(asymptote - self._xp) > 1e-12:
            # Secant slope, so the current is right at both ends of the decay
            end = self._table(self._prop_offset, self._prop_current, asymptote)[0]
            slope = (end - start) / (asymptote - self._xp)
        c0 = start + slope * (asymptote - self._xp)
        c1 = slope * (self._xp - asymptote)
        p1 = c1 * self._tau_r / (self._tau_r - self._tau_p)
        p0, p2 = c0, self._ip - c0 - p1

        # vint and the integral converter
        rate = 0.0
        if self._core_en and not self._preset:
            rate = pump_i / self.parameters.c_i
            if (rate > 0 and self._xi >= self._int_high) or (rate < 0 and self._xi <= self._int_low):
                rate = 0.0
        clip = math.inf
        if rate > 0:
            clip = (self._int_high - self._xi) / rate
        elif rate < 0:
            clip = (self._int_low - self._xi) / rate
        start, slope = self._table(self._int_offset, self._int_current, self._xi)
        q1 = slope * rate
        q0 = start - q1 * self._tau_i
        q2 = self._ii - q0

        # Ring frequency, linear in the converter currents over the step
        if self._core_en:
            frequency, gain = self._ring(self._centre[self._code] + self._ip + self._ii)
        else:
            frequency, gain = 0.0, 0.0
        return {
            "asymptote": asymptote, "rate": rate, "clip": clip,
            "p": (p0, p1, p2), "q": (q0, q1, q2),
            "constant": frequency + gain * (p0 + q0 - self._ip - self._ii),
            "linear": gain * q1,
            "terms": ((gain * p1, self._tau_r), (gain * p2, self._tau_p), (gain * q2, self._tau_i)),
        }

    def _phase(self, segment, step):
        phase = self._theta + segment["constant"] * step + 0.5 * segment["linear"] * step * step
        for amplitude, tau in segment["terms"]:
            phase += amplitude * tau * -math.expm1(-step / tau)
        return phase

    def _rate(self, segment, step):
        rate = segment["constant"] + segment["linear"] * step
        for amplitude, tau in segment["terms"]:
            rate += amplitude * math.exp(-step / tau)
        return rate

    def _solve(self, segment, target, limit):
        """Step (s) at which the phase reaches target, within [0, limit]."""
        low, high = 0.0, limit
        rate = max(self._rate(segment, 0.0), 1.0)
        step = min(max((target - self._theta) / rate, 0.0), limit)
        for _ in range(200):
            error = self._phase(segment, step) - target
            if error >= 0:
                high = step
            else:
                low = step
            if high - low < 1e-16 or abs(error) < 1e-9:
                break
            rate = self._rate(segment, step)
            guess = step - error / rate if rate > 0 else -1.0
            step = guess if low < guess < high else 0.5 * (low + high)
        return high if self._phase(segment, high) - target < 1e-9 else step

    def _move(self, segment, step):
        if step <= 0:
            return
        self._theta = self._phase(segment, step)
        decay_r = math.exp(-step / self._tau_r)
        decay_p = math.exp(-step / self._tau_p)
        decay_i = math.exp(-step / self._tau_i)
        self._xp = segment["asymptote"] + (self._xp - segment["asymptote"]) * decay_r
        self._xi = min(max(self._xi + segment["rate"] * step, self._int_low), self._int_high)
        p0, p1, p2 = segment["p"]
        q0, q1, q2 = segment["q"]
        self._ip = p0 + p1 * decay_r + p2 * decay_p
        self._ii = q0 + q1 * step + q2 * decay_i
        self._time += step

    # --------------------------------------------------------------------------
    # Edges
    # --------------------------------------------------------------------------

    def _divider_edge(self, target, events):
        if target == self._next_fall:
            self._next_fall = math.inf
            self._div = 0
            events.append(Event(self._time, "div_clk", 0))
            return
        if self._n_next is not None:
            self._n, self._n_next = self._n_next, None
        self._next_rise = target + self._n
        self._next_fall = target + self._n // 2
        self._div = 1
        events.append(Event(self._time, "div_clk", 1))
        if self._detector_on() and self._reset_time == math.inf and not self._dn:
            self._dn, self._dn_time = 1, self._time
            self._pulse_edge()

    def _reference_edge(self):
        if self._detector_on() and self._reset_time == math.inf and not self._up:
            self._up, self._up_time = 1, self._time
            self._pulse_edge()

    def _pulse_edge(self):
        if self._up and self._dn:
            self._reset_time = self._time + self.parameters.pfd_reset_width
        else:
            self._pulse_start = self._time

    def _reset(self, events):
        width = self._reset_time - self._pulse_start
        self._comparisons.append((self._up_time, self._dn_time - self._up_time))
        self._up = self._dn = 0
        self._reset_time = math.inf
        self._set_wide(int(width > self.parameters.wide_threshold), events)

    def _set_wide(self, level, events):
        if self._wide != level:
            self._wide = level
            events.append(Event(self._time, "wide", level))

    def _detector_on(self):
        return self._core_en and self._pump_en

    def _clear_detector(self, events):
        self._up = self._dn = 0
        self._reset_time = math.inf
        self._set_wide(0, events)

    def _restart(self, events):
        if self._div:
            self._div = 0
            events.append(Event(self._time, "div_clk", 0))
        if self._n_next is not None:
            self._n, self._n_next = self._n_next, None
        if not self._core_en:
            self._restart_pending = True
            return
        self._next_rise = math.floor(self._theta) + self._n + self.parameters.divider_latency
        self._next_fall = math.inf

    def _apply(self, changes, events):
        if "code" in changes:
            self._code = changes["code"]
        if "n" in changes:
            if self._core_en:
                self._n_next = changes["n"]
            else:
                self._n, self._n_next = changes["n"], None
        if "int_preset" in changes:
            self._preset = changes["int_preset"]
            if self._preset:
                self._xi = self._preset_offset
        if "pump_en" in changes:
            self._pump_en = changes["pump_en"]
            if not self._pump_en:
                self._clear_detector(events)
        if "core_en" in changes and changes["core_en"] != self._core_en:
            self._core_en = changes["core_en"]
            if self._core_en:
                self._start_ring()
            else:
                self._clear_detector(events)
                if self._div:
                    self._div = 0
                    events.append(Event(self._time, "div_clk", 0))
                self._next_rise = self._next_fall = math.inf

    def _start_ring(self):
        # The first ring edge after the start is at phase 0. The divider powers
        # up low at a random count unless a restart came while the ring was off.
        self._theta = self._random.random() - 1.0
        if self._restart_pending:
            count = -self.parameters.divider_latency
            self._restart_pending = False
        else:
            count = self._random.randrange(self._n)
        self._next_rise = float(self._n - count - 1)
        self._next_fall = math.inf

    def _enqueue(self, time, kind, changes):
        _finite_time("time", time)
        time = float(time)
        last = self._queue[-1][0] if self._queue else self._time
        if time < max(last, self._time):
            raise ModelError(f"change at {time:.6e} s comes before {max(last, self._time):.6e} s")
        self._order += 1
        self._queue.append((time, self._order, kind, changes))


def _finite_time(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} is not a number ({value!r})")
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")


# ------------------------------------------------------------------------------
# Step of N
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class StepResponse:
    time:       np.ndarray   # reference edge at the end of each cycle, s
    frequency:  np.ndarray   # mean ring frequency over each reference cycle, Hz
    step_time:  float        # first divider edge counted with the new N, s
    window_end: float        # end of the last cycle outside the settling band, s
    code:       int          # band used


def step_response(parameters, n_from=32, n_to=31, step_time=1e-6, stop=None, code=None,
                  band=0.1):
    """Ring frequency each reference cycle after N steps from n_from to n_to.

    The loop starts locked at time 0 on code (the model's own search for
    n_from when None), with reference edges at k / f_ref. The first divider
    cycle counted with n_to ends at the divider edge nearest step_time. The
    window ends when the frequency last leaves n_to * f_ref within band times
    the step (band 0.1 of a 25 MHz step is 775 +- 2.5 MHz); stop (s) bounds
    the run, by default step_time + 6 us.
    """
    if n_from == n_to:
        raise ModelError("n_from equals n_to")
    period = 1.0 / parameters.f_ref
    boundary = int(round(step_time / period))
    if boundary < 2:
        raise ModelError(f"step time {step_time:.3e} s leaves no locked cycle before the step")
    if stop is None:
        stop = step_time + 6e-6
    cycles = int(math.ceil(stop / period))
    if cycles <= boundary + 2:
        raise ModelError("stop is not after the step")
    if code is None:
        from calring.locktime import calibrate
        calibration = calibrate(parameters, n_from)
        if calibration.cal_fail:
            raise ModelError(f"n = {n_from} does not calibrate on {parameters.label}")
        code = calibration.code

    loop = Loop(parameters)
    loop.place_in_lock(0.0, code, n_from)

    # n is taken at the boundary that starts the cycle ending near step_time
    change = (boundary - 1.5) * period
    times, phases, rises = [0.0], [loop.state()["phase"]], []
    for cycle in range(1, cycles + 1):
        edge = cycle * period
        if change is not None and change < edge:
            rises += [event.time for event in loop.advance(change) if event.kind == "div_clk"
                      and event.value == 1]
            loop.set_controls(change, n=n_to)
            change = None
            marker = len(rises)
        rises += [event.time for event in loop.advance(edge, [edge]) if event.kind == "div_clk"
                  and event.value == 1]
        times.append(edge)
        phases.append(loop.state()["phase"])

    times = np.array(times)
    frequency = np.diff(np.array(phases)) / period
    times = times[1:]
    if len(rises) < marker + 2:
        raise ModelError("no divider edge counted with the new n")
    step_edge = rises[marker + 1]

    settled_band = band * abs(n_from - n_to) * parameters.f_ref
    after = times > step_edge
    outside = np.nonzero(after & (np.abs(frequency - n_to * parameters.f_ref) > settled_band))[0]
    if len(outside) == 0:
        raise ModelError("the frequency never left the settling band")
    if outside[-1] == len(times) - 1:
        raise ModelError(f"the frequency had not settled by {stop:.3e} s")
    return StepResponse(times, frequency, step_edge, float(times[outside[-1]]), code)
