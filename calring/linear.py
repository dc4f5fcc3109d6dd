# ==============================================================================
# linear.py                Linear loop: bandwidth, crossover, phase margin
# ==============================================================================

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

GRID_LOW   = 1e3      # Hz
GRID_HIGH  = 1e9      # Hz
GRID_COUNT = 4000


class LinearError(Exception):
    pass


@dataclasses.dataclass
class LoopPoint:
    n:              int     # feedback ratio
    code:           int     # band the model's search chose
    crossover:      float   # open-loop unity-gain frequency, Hz
    bandwidth:      float   # closed-loop -3 dB frequency, Hz
    phase_margin:   float   # deg
    peaking:        float   # closed-loop peaking, dB


@dataclasses.dataclass
class LoopFigures:
    points:         dict    # n -> LoopPoint
    bw_min:         float   # Hz, least closed-loop bandwidth, and its n
    bw_min_n:       int
    bw_max:         float   # Hz
    bw_max_n:       int
    pm_min:         float   # deg
    pm_min_n:       int
    crossover_min:  float   # Hz
    crossover_max:  float   # Hz


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

class LinearLoop:
    """L(s) = (K_ico/N)[I_P R_P G_p/((1 + s/w_r)(1 + s/w_p)) + I_I G_i/(s C_I (1 + s/w_i))]/s
    times exp(-s T_ref/2), on code at its lock point for n (vint where the band
    meets n * f_ref). K_ico is in Hz/A and s in rad/s, because the detector's
    1/(2 pi) and the oscillator's 2 pi cancel.

    K_ico is the slope of the ring table at the lock point's current, G_p and
    G_i the converters' small-signal gains, w_r = 1/(R_P C_r) the ripple pole
    and w_p, w_i the converters' output poles.
    """

    def __init__(self, parameters, n, code):
        if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
            raise LinearError(f"n {n!r} is not a ratio")
        offset = parameters.vint_offset_for(code, n * parameters.f_ref)
        current = parameters.ring_current_at(code, offset)
        self._set(k_ico=parameters.k_ico(current), n=int(n),
                  i_p=parameters.pump_p_current[code], r_p=parameters.r_p, g_p=parameters.g_p,
                  i_i=parameters.pump_i_current[code], g_i=parameters.g_i, c_i=parameters.c_i,
                  ripple_pole=1.0 / (2 * math.pi * parameters.r_p * parameters.c_r),
                  pole_p=parameters.pole_p, pole_i=parameters.pole_i,
                  delay=0.5 / parameters.f_ref)
        self.code = code

    @classmethod
    def from_values(cls, k_ico, n, i_p, r_p, g_p, i_i, g_i, c_i, ripple_pole, pole_p, pole_i,
                    delay):
        """A loop from explicit values (Hz/A, A, ohm, S, F, poles in Hz, delay in s)."""
        loop = cls.__new__(cls)
        loop._set(k_ico=k_ico, n=n, i_p=i_p, r_p=r_p, g_p=g_p, i_i=i_i, g_i=g_i, c_i=c_i,
                  ripple_pole=ripple_pole, pole_p=pole_p, pole_i=pole_i, delay=delay)
        loop.code = None
        return loop

    def _set(self, **values):
        for name, value in values.items():
            if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
                raise LinearError(f"{name} is not a finite number ({value!r})")
            if value < 0 or (value == 0 and name != "delay"):
                raise LinearError(f"{name} must be positive, not {value}")
            setattr(self, name, float(value))
        self.n = int(self.n)

    def open_loop(self, frequency):
        """L(j 2 pi f) at the given frequencies (Hz), complex."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        ripple = 1 + s / (2 * math.pi * self.ripple_pole)
        pole_p = 1 + s / (2 * math.pi * self.pole_p)
        pole_i = 1 + s / (2 * math.pi * self.pole_i)
        path = (self.i_p * self.r_p * self.g_p / (ripple * pole_p)
                + self.i_i * self.g_i / (s * self.c_i * pole_i))
        return self.k_ico / self.n * path / s * np.exp(-s * self.delay)

    def closed_loop(self, frequency):
        """L/(1 + L), output phase over N times reference phase."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def error(self, frequency):
        """1/(1 + L), output phase over the ring's own phase."""
        return 1 / (1 + self.open_loop(frequency))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _grid(low, high):
    if not 0 < low < high:
        raise LinearError(f"frequency range {low} to {high} Hz")
    return np.logspace(math.log10(low), math.log10(high), GRID_COUNT)


def _checked(values, what):
    values = np.asarray(values)
    if not np.all(np.isfinite(values)):
        raise LinearError(f"{what} is not finite on the grid")
    return values


def bandwidth(open_loop, low=GRID_LOW, high=GRID_HIGH):
    """Closed-loop -3 dB frequency (Hz) of |L/(1+L)| for a callable L(f)."""
    grid = _grid(low, high)
    gain = _checked(open_loop(grid), "L(f)")
    closed = np.abs(gain / (1 + gain))
    if abs(closed[0] - 1) > 0.05:
        raise LinearError(f"|L/(1+L)| is {closed[0]:.3f}, not 1, at {low:.3g} Hz")
    peak = int(np.argmax(closed))
    below = np.nonzero(closed[peak:] < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise LinearError(f"closed loop stays above -3 dB up to {high:.3g} Hz")
    index = peak + int(below[0])

    def excess(frequency):
        value = complex(open_loop(np.array([frequency]))[0])
        return abs(value / (1 + value)) - 1 / math.sqrt(2)

    return brentq(excess, grid[index - 1], grid[index], xtol=1e-6 * grid[index])


def crossover(open_loop, low=GRID_LOW, high=GRID_HIGH):
    """Frequency (Hz) where |L| falls through 1, and the phase margin (deg)."""
    grid = _grid(low, high)
    gain = _checked(open_loop(grid), "L(f)")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LinearError(f"|L| is {magnitude[0]:.3g}, not above 1, at {low:.3g} Hz")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise LinearError(f"|L| stays above 1 up to {high:.3g} Hz")
    index = int(below[0])
    frequency = brentq(lambda f: abs(complex(open_loop(np.array([f]))[0])) - 1,
                       grid[index - 1], grid[index], xtol=1e-9 * grid[index])

    # Phase unwrapped from the low end of the grid
    phase = np.unwrap(np.angle(gain[:index + 1]))
    exact = np.angle(complex(open_loop(np.array([frequency]))[0]))
    near = phase[index - 1]
    exact += 2 * math.pi * round((near - exact) / (2 * math.pi))
    return frequency, 180.0 + math.degrees(exact)


def peaking(open_loop, low=GRID_LOW, high=GRID_HIGH):
    """Closed-loop peaking of |L/(1+L)|, dB."""
    gain = _checked(open_loop(_grid(low, high)), "L(f)")
    return float(20 * math.log10(np.max(np.abs(gain / (1 + gain)))))


def loop_point(loop):
    frequency, margin = crossover(loop.open_loop)
    return LoopPoint(n=loop.n, code=loop.code, crossover=frequency,
                     bandwidth=bandwidth(loop.open_loop), phase_margin=margin,
                     peaking=peaking(loop.open_loop))


def loop_figures(parameters, ns=range(16, 33), codes=None):
    """LoopFigures for each n at the band the model's search gives it
    (codes: n -> code to use instead)."""
    from calring.locktime import calibrate

    ns = list(ns)
    if not ns:
        raise LinearError("no n given")
    points = {}
    for n in ns:
        if codes is not None and n in codes:
            code = codes[n]
        else:
            calibration = calibrate(parameters, n)
            if calibration.cal_fail:
                raise LinearError(f"n = {n} does not calibrate on {parameters.label}")
            code = calibration.code
        points[n] = loop_point(LinearLoop(parameters, n, code))
    return figures_of(points)


def figures_of(points):
    """Worst figures over a dict n -> LoopPoint."""
    if not points:
        raise LinearError("no loop points")
    ns = list(points)
    bw_min_n = min(ns, key=lambda n: points[n].bandwidth)
    bw_max_n = max(ns, key=lambda n: points[n].bandwidth)
    pm_min_n = min(ns, key=lambda n: points[n].phase_margin)
    return LoopFigures(points=points,
                       bw_min=points[bw_min_n].bandwidth, bw_min_n=bw_min_n,
                       bw_max=points[bw_max_n].bandwidth, bw_max_n=bw_max_n,
                       pm_min=points[pm_min_n].phase_margin, pm_min_n=pm_min_n,
                       crossover_min=min(point.crossover for point in points.values()),
                       crossover_max=max(point.crossover for point in points.values()))
