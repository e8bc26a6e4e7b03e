"""Tone amplitudes by a DFT over whole periods."""

import math

import numpy as np

F_IF = 4.092e6
F_RF = 385 * F_IF
F_LO = 384 * F_IF
T_IF = 1 / F_IF


class ToneError(ValueError):
    pass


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
