# ==============================================================================
# jitter.py                Integrated jitter from simulated noise sources
# ==============================================================================

import dataclasses
import math

import numpy as np

from calring.linear import LinearLoop
from calring.model import ModelError

RING_NOISE_CARRIER = 800e6   # Hz, carrier at which ring_noise_1mhz is given


class JitterError(Exception):
    pass


@dataclasses.dataclass
class JitterEstimate:
    total:      float       # rms jitter, s
    shares:     dict        # source name -> rms jitter of that source alone, s
    frequency:  np.ndarray  # offset frequencies, Hz
    output:     dict        # source name -> output L(f), dBc/Hz
    f0:         float       # carrier, Hz
    n:          int
    code:       int


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def integrated_jitter(frequency, l_dbc, f0, f_low=1e4, f_high=12.5e6):
    """rms jitter (s) of a phase noise L(f) in dBc/Hz: sqrt(2 int L df)/(2 pi f0).

    L(f) is interpolated in log frequency over [f_low, f_high], which the
    given frequencies must span.
    """
    frequency = np.asarray(frequency, dtype=float)
    l_dbc = np.asarray(l_dbc, dtype=float)
    if frequency.ndim != 1 or frequency.shape != l_dbc.shape or len(frequency) < 2:
        raise JitterError("frequency and L(f) must be flat arrays of one length, 2 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(l_dbc))):
        raise JitterError("frequency or L(f) is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise JitterError("frequencies must be positive and increasing")
    if not (math.isfinite(f0) and f0 > 0):
        raise JitterError(f"carrier {f0!r} is not a positive frequency")
    if not 0 < f_low < f_high:
        raise JitterError(f"band {f_low} to {f_high} Hz")
    if frequency[0] > f_low * (1 + 1e-9) or frequency[-1] < f_high * (1 - 1e-9):
        raise JitterError(f"L(f) covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                          f"not {f_low:.3g} to {f_high:.3g} Hz")

    # L(f) is a power law between points, integrated exactly on each piece
    inside = frequency[(frequency > f_low) & (frequency < f_high)]
    grid = np.concatenate(([f_low], inside, [f_high]))
    level = np.interp(np.log(grid), np.log(frequency), l_dbc)
    start = 10 ** (level[:-1] / 10)
    ratio = grid[1:] / grid[:-1]
    slope = np.diff(level) / 10 / np.log10(ratio)
    power = slope + 1
    with np.errstate(divide="ignore", invalid="ignore"):
        pieces = np.where(np.abs(power) < 1e-9, start * grid[:-1] * np.log(ratio),
                          start * grid[:-1] * (ratio ** power - 1) / power)
    area = float(np.sum(pieces))
    return math.sqrt(2 * area) / (2 * math.pi * f0)


# ------------------------------------------------------------------------------
# Transfers
# ------------------------------------------------------------------------------

def _ring_phase_noise(parameters, frequency, f0):
    """The ring's own L(f), dBc/Hz: 1/f^2 from L(1 MHz), 1/f^3 below the flicker corner."""
    return (parameters.ring_noise_1mhz + 20 * np.log10(1e6 / frequency)
            + 10 * np.log10(1 + parameters.ring_flicker_corner / frequency)
            + 20 * math.log10(f0 / RING_NOISE_CARRIER))


def output_phase_psd(parameters, loop, point, frequency, psd):
    """One-sided output phase PSD (rad^2/Hz) of a source at its injection point.

    psd is in the unit of the point (calring.model.NOISE_POINTS); dBc/Hz is
    L(f), so the phase PSD is 2 * 10^(L/10).
    """
    s = 2j * math.pi * frequency
    error = loop.error(frequency)
    oscillator = 2 * math.pi * loop.k_ico / s            # ring current to output phase
    prop = parameters.g_p / (1 + s / (2 * math.pi * parameters.pole_p))
    integral = parameters.g_i / (1 + s / (2 * math.pi * parameters.pole_i))
    ripple = parameters.r_p / (1 + s * parameters.r_p * parameters.c_r)

    if point == "ring":
        transfer = error
    elif point == "ring_node":
        transfer = oscillator * error
    elif point == "vprop":
        transfer = prop * oscillator * error
    elif point == "vint":
        transfer = integral * oscillator * error
    elif point == "pump_p":
        transfer = ripple * prop * oscillator * error
    elif point == "pump_i":
        transfer = integral / (s * parameters.c_i) * oscillator * error
    elif point == "reference":
        transfer = loop.n * loop.closed_loop(frequency)
    else:
        raise JitterError(f"unknown injection point {point!r}")

    if point in ("ring", "reference"):
        psd = 2 * 10 ** (np.asarray(psd, dtype=float) / 10)
    return np.abs(transfer) ** 2 * psd


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def estimate(parameters, n=32, code=None, f_low=1e4, f_high=12.5e6, points=400, loop=None):
    """Jitter at n * f_ref from every source of parameters.noise and the ring.

    This is an estimate: ngspice devices are silent in transient, so each
    source is its simulated PSD (.noise at the cycle's bias points, the ring
    from its impulse sensitivity) taken through its own linear transfer to
    the output. The ring's own noise is built from ring_noise_1mhz and
    ring_flicker_corner unless a source at point "ring" replaces it. The
    loop is the linear loop on code (the model's search for n when None),
    or the given loop.
    """
    if points < 50:
        raise JitterError(f"{points} points are too few")
    if parameters.ring_noise_1mhz is None or parameters.ring_flicker_corner is None:
        raise JitterError(f"{parameters.label}: the ring's noise was not measured")
    if loop is None:
        if code is None:
            from calring.locktime import calibrate
            calibration = calibrate(parameters, n)
            if calibration.cal_fail:
                raise JitterError(f"n = {n} does not calibrate on {parameters.label}")
            code = calibration.code
        try:
            loop = LinearLoop(parameters, n, code)
        except ModelError as error:
            raise JitterError(str(error)) from None
    n = loop.n
    f0 = n * parameters.f_ref
    frequency = np.logspace(math.log10(f_low), math.log10(f_high), points)

    for source in parameters.noise:
        if source.frequency[0] > f_low * (1 + 1e-9) or source.frequency[-1] < f_high * (1 - 1e-9):
            raise JitterError(f"source {source.name} covers {source.frequency[0]:.3g} to "
                              f"{source.frequency[-1]:.3g} Hz, not {f_low:.3g} to {f_high:.3g} Hz")
    sources = [(source.name, source.point, source.density(frequency)) for source in parameters.noise]
    if not any(point == "ring" for _, point, _ in sources):
        sources.insert(0, ("ring", "ring", _ring_phase_noise(parameters, frequency, f0)))

    output, shares = {}, {}
    for name, point, density in sources:
        if name in output:
            raise JitterError(f"source {name} listed twice")
        phase = output_phase_psd(parameters, loop, point, frequency, density)
        if not np.all(np.isfinite(phase)):
            raise JitterError(f"source {name} gives a non-finite output")
        output[name] = 10 * np.log10(np.maximum(phase / 2, 1e-300))
        shares[name] = integrated_jitter(frequency, output[name], f0, f_low, f_high)

    total = math.sqrt(sum(share ** 2 for share in shares.values()))
    return JitterEstimate(total=total, shares=shares, frequency=frequency, output=output, f0=f0,
                          n=n, code=loop.code)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot_phase_noise(estimate, path, title=None):
    """Draw the output L(f) of every source and the total with matplotlib."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    total = np.zeros_like(estimate.frequency)
    for name, level in estimate.output.items():
        total += 10 ** (level / 10)
        axes.semilogx(estimate.frequency, level,
                      label=f"{name} ({estimate.shares[name] * 1e12:.2f} ps)")
    axes.semilogx(estimate.frequency, 10 * np.log10(total), color="black", linewidth=2,
                  label=f"total ({estimate.total * 1e12:.2f} ps)")
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title or f"Output phase noise by source, {estimate.f0 / 1e6:.0f} MHz (model)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
