"""Tone amplitudes by a DFT over whole periods."""

import math

import numpy as np

# RF periods in one IF period, by band; the LO holds one fewer
N_L1 = 385
N_L2 = 300
BANDS = {N_L1: "L1", N_L2: "L2"}

F_IF = 4.092e6
F_RF = N_L1 * F_IF
F_LO = (N_L1 - 1) * F_IF
T_IF = 1 / F_IF

# DFT points in one IF period, for each RF period in it
IF_POINTS_PER_RF = 16


class ToneError(ValueError):
    pass


def band(frf, flo):
    """RF periods in one IF period (385 at L1, 300 at L2), from the drive's RF and LO frequencies.

    Any other RF, the image among them, raises ToneError, so that no figure is read against a wrong reference.
    """
    if not (isinstance(frf, (int, float)) and isinstance(flo, (int, float)) and math.isfinite(frf) and math.isfinite(flo)):
        raise ToneError(f"the band needs the RF and LO frequencies as numbers, not {frf!r} and {flo!r}")
    periods = round(frf / F_IF)
    if periods not in BANDS or abs(frf / F_IF - periods) > 1e-6:
        raise ToneError(f"the RF at {frf / 1e6:.6f} MHz is {frf / F_IF:.4f} f_IF, neither band (300 or 385 f_IF)")
    if abs(flo / F_IF - (periods - 1)) > 1e-6:
        raise ToneError(f"the LO at {flo / 1e6:.6f} MHz is not one IF under the RF at {frf / 1e6:.6f} MHz")
    return periods


def amplitude(time, signal, frequency, start, periods, points_per_period=64):
    """Peak amplitude and phase of one tone over `periods` whole periods of `frequency` from `start`.

    The waveform is resampled uniformly; over whole periods the single DFT bin has no leakage from
    the window, and it rejects every other multiple of the window frequency.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise ToneError("time and signal must be arrays of one length, two points or more")
    if np.any(np.diff(time) < 0):
        raise ToneError("time must not run backwards")
    window = periods / frequency
    stop = start + window
    if start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9) + 1e-15:
        raise ToneError(f"window {start:.4g} s to {stop:.4g} s lies outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")
    count = int(round(periods * points_per_period))
    grid = start + np.arange(count) * (window / count)
    samples = np.interp(grid, time, signal)
    phasor = np.sum(samples * np.exp(-2j * math.pi * frequency * (grid - start))) * 2 / count
    return abs(phasor), math.degrees(math.atan2(phasor.imag, phasor.real))


def gain_db(output_amplitude, input_amplitude):
    if not (output_amplitude > 0 and input_amplitude > 0):
        raise ToneError(f"gain needs two positive amplitudes, not {output_amplitude!r} and {input_amplitude!r}")
    return 20 * math.log10(output_amplitude / input_amplitude)
