"""Behavioural model of the receive chain."""

import cmath
import math

import numpy as np

F_IF = 4.092e6
COMPRESSION_DB = 1.0
FIT_LIMIT_DB = 1.5


class ModelError(ValueError):
    pass


# LNA, pins to tank

def lna_gain(tank, pins):
    """Differential voltage gain from the pins to the tank, from two AC phasors."""
    if pins == 0:
        raise ModelError("the pins carry no signal")
    return abs(tank / pins)


# coupling onto the mixer gate

def coupling_divider(gate, tank):
    """Voltage ratio from the tank to a mixer's gate, from two AC phasors.

    The AC run holds Cc, the gate's own and Miller capacitance, R_b and the wiring, so no device
    value is read.
    """
    if not (cmath.isfinite(gate) and cmath.isfinite(tank)):
        raise ModelError(f"a gate of {gate!r} over a tank of {tank!r} is not a finite ratio")
    if tank == 0:
        raise ModelError("the tank carries no signal")
    return abs(gate / tank)


# mixer

def switching_fundamental(commuted, gm_eff):
    """Fundamental of the switching function, from the commuted and the held transconductance.

    An ideal square LO commutes (2/pi) gm_eff to the IF, a fundamental of 4/pi. The commuted value
    is measured with the LO running, so it holds the finite edges and the dead time at each
    crossing, when the tail node keeps its voltage and neither switch conducts.
    """
    if not gm_eff > 0:
        raise ModelError(f"a held transconductance of {gm_eff!r}")
    return 2 * commuted / gm_eff


def if_impedance(r_if, c_if, frequency=F_IF):
    """Magnitude of each IF output's load: R_L and its shunts, with the 2 pF load and wiring."""
    return r_if / math.hypot(1, 2 * math.pi * frequency * r_if * c_if)


def if_capacitance(z_if, frequency=F_IF):
    """Shunt capacitance of an IF output from its complex impedance at `frequency`."""
    if z_if == 0:
        raise ModelError("an IF impedance of zero")
    return (1 / z_if).imag / (2 * math.pi * frequency)


def mixer_gain(gm_eff, fundamental, z_if):
    """Differential IF voltage over differential gate voltage: (a1 / 2) gm R, (2/pi) gm R when square."""
    return fundamental / 2 * gm_eff * z_if


# conversion gain

def conversion_gain_db(lna, divider, mixer):
    product = lna * divider * mixer
    if not product > 0:
        raise ModelError(f"a conversion gain of {product!r} has no dB value")
    return 20 * math.log10(product)


# compression

def cubic_fit(amplitudes, gains, limit_db=FIT_LIMIT_DB):
    """(g1, k) of gain = g1 (1 + k A^2), k = (3/4) g3 / g1, over the points up to limit_db of compression."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if amplitudes.shape != gains.shape or amplitudes.size < 3:
        raise ModelError("a cubic fit needs three sweep points or more, each with a gain")
    if np.any(amplitudes <= 0) or np.any(gains <= 0) or np.any(np.diff(amplitudes) <= 0):
        raise ModelError("the sweep needs rising positive amplitudes and positive gains")
    # Stop at the first point past the limit, because a swept gain can recover at high drive.
    beyond = np.nonzero(20 * np.log10(gains / gains[0]) <= -limit_db)[0]
    count = max(3, beyond[0] if beyond.size else gains.size)
    slope, intercept = np.polyfit(amplitudes[:count] ** 2, gains[:count], 1)
    return intercept, slope / intercept


def compressed_gain(gain, k, amplitude):
    """Gain at a drive amplitude under the third-order term, held at zero past its peak."""
    return gain * max(1 + k * amplitude ** 2, 0.0)


def amplitude_at_compression(k, compression_db=COMPRESSION_DB):
    """Drive amplitude where the cubic gain has fallen by compression_db; None when k does not compress."""
    if k >= 0:
        return None
    return math.sqrt((1 - 10 ** (-compression_db / 20)) / -k)


def swept_compression(amplitudes, gains, compression_db=COMPRESSION_DB):
    """Drive amplitude where the swept gain first falls compression_db under its first point, by interpolation."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    drop = -20 * np.log10(np.asarray(gains, dtype=float) / gains[0])
    beyond = np.nonzero(drop >= compression_db)[0]
    if beyond.size == 0:
        return None
    index = beyond[0]
    if index == 0:
        raise ModelError("the sweep starts compressed")
    fraction = (compression_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(amplitudes[index - 1] + fraction * (amplitudes[index] - amplitudes[index - 1]))


# drive level

def source_amplitude(parameters, level_dbm):
    """Peak source voltage for an available power, through the top bench's source resistance."""
    return math.sqrt(8 * parameters["source_ohm"] * 1e-3 * 10 ** (level_dbm / 10))


def chain(parameters, branch="i"):
    """Small-signal stage gains of one branch: LNA, divider, mixer."""
    mixer = parameters[f"mixer_{branch}"]
    z_if = if_impedance(mixer["r_if"], mixer["c_if"])
    return parameters["lna"]["gain"], mixer["divider"], mixer_gain(mixer["gm_eff"], mixer["fundamental"], z_if)


def if_amplitude(parameters, level_dbm, branch="i"):
    """(pins, IF): differential peak amplitudes at an available source power, with both stages' third-order terms."""
    lna, divider, mixer = chain(parameters, branch)
    pins = parameters["lna"]["pins_ratio"] * source_amplitude(parameters, level_dbm)
    tank = pins * compressed_gain(lna, parameters["lna"]["k"], pins)
    gate = tank * divider
    return pins, gate * compressed_gain(mixer, parameters[f"mixer_{branch}"]["k"], gate)


def gain_at_level_db(parameters, level_dbm, branch="i"):
    """Conversion gain, pins to IF, at an available source power, with both stages' third-order terms."""
    pins, out = if_amplitude(parameters, level_dbm, branch)
    if not out > 0:
        return -math.inf
    return 20 * math.log10(out / pins)


def cubic_p1db_dbm(parameters, branch="i", low=-90.0, high=20.0):
    """Available input power where the cubic terms take the gain 1 dB under its small-signal value; None if never."""
    small = conversion_gain_db(*chain(parameters, branch))
    if small - gain_at_level_db(parameters, high, branch) < COMPRESSION_DB:
        return None
    if small - gain_at_level_db(parameters, low, branch) >= COMPRESSION_DB:
        raise ModelError(f"the gain is already compressed at {low} dBm")
    for _ in range(60):
        middle = (low + high) / 2
        if small - gain_at_level_db(parameters, middle, branch) < COMPRESSION_DB:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# IF clipping

def if_clip_level(currents, levels, compression_db=COMPRESSION_DB, angles=256, amplitudes=400):
    """Differential IF amplitude, on the linear R_IF line, at which the IF's fundamental falls compression_db under it.

    currents are DC currents injected in opposite senses into the two IF pins with the LO running,
    rising from a small one, and levels the differential IF voltage at each. The quad is symmetric,
    so the curve is odd through the origin. A sine of current amplitude A on it gives a fundamental
    of (2/pi) times the integral over 0 to pi of f(A sin t) sin t dt, with f linear between the
    points. The line is the first point's slope, and the level returned is that slope times the
    current amplitude where the fundamental falls compression_db under the line.
    """
    currents = np.asarray(currents, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if currents.shape != levels.shape or currents.size < 3:
        raise ModelError("an IF clipping sweep needs three points or more, each with a level")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(levels))):
        raise ModelError("an IF clipping sweep holds a value that is not a finite number")
    if currents[0] <= 0 or np.any(np.diff(currents) <= 0) or levels[0] <= 0:
        raise ModelError("an IF clipping sweep needs rising positive currents from a positive first level")
    slope = levels[0] / currents[0]
    points = np.concatenate(([0.0], currents))
    values = np.concatenate(([0.0], levels))

    # fundamental against amplitude, by the midpoint rule
    sines = np.sin((np.arange(angles) + 0.5) * np.pi / angles)
    swing = np.linspace(currents[0], currents[-1], amplitudes)
    fundamental = np.array([2 / angles * np.sum(np.interp(amplitude * sines, points, values) * sines)
                            for amplitude in swing])

    # first amplitude past the compression
    drop = -20 * np.log10(np.maximum(fundamental, 1e-300) / (slope * swing))
    beyond = np.nonzero(drop >= compression_db)[0]
    if beyond.size == 0:
        raise ModelError(f"the IF falls {drop.max():.2f} dB under its line up to {currents[-1] * 1e6:.4g} uA, "
                         f"less than {compression_db} dB")
    index = beyond[0]
    if index == 0:
        raise ModelError("the IF clipping sweep starts compressed")
    fraction = (compression_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(slope * (swing[index - 1] + fraction * (swing[index] - swing[index - 1])))


def if_limit_dbm(parameters, branch="i", low=-90.0, high=20.0, step=0.25):
    """Available input power where the model's own IF amplitude reaches the IF clipping level; None if it never does.

    The IF amplitude holds the cubic terms of the LNA and the transconductor, so past the cubic's
    peak it falls again; the first crossing on a 0.25 dB grid is refined by bisection.
    """
    clip = parameters[f"mixer_{branch}"].get("if_clip")
    if clip is None or not clip > 0:
        raise ModelError(f"the {branch} mixer has no IF clipping level")

    def reached(level):
        return if_amplitude(parameters, level, branch)[1] >= clip

    if reached(low):
        raise ModelError(f"the IF is already past its clipping level at {low} dBm")
    levels = np.arange(low, high + step / 2, step)
    crossing = next((index for index, level in enumerate(levels) if reached(level)), None)
    if crossing is None:
        return None
    below, above = levels[crossing - 1], levels[crossing]
    for _ in range(40):
        middle = (below + above) / 2
        if reached(middle):
            above = middle
        else:
            below = middle
    return float((below + above) / 2)


def p1db_dbm(parameters, branch="i"):
    """Input 1 dB compression point: the lesser of the cubic compression point and the IF's clipping limit.

    Each limit is taken alone. Where both lie close together, the gain falls 1 dB somewhat earlier
    than either, so the figure reads high there.
    """
    limits = [limit for limit in (cubic_p1db_dbm(parameters, branch), if_limit_dbm(parameters, branch)) if limit is not None]
    if not limits:
        raise ModelError("neither the cubic terms nor the IF clipping compress the gain up to 20 dBm")
    return min(limits)


# I/Q error

IQ_SIGMAS = 3.0


def iq_imbalance_db(differences, sigmas=IQ_SIGMAS):
    """I/Q gain imbalance of the part: the mean of G_I - G_Q over mismatch draws, plus `sigmas` of its spread."""
    differences = np.asarray(differences, dtype=float)
    if differences.size < 2 or not np.all(np.isfinite(differences)):
        raise ModelError("an I/Q spread needs two mismatch draws or more, each with a finite gain difference")
    return abs(float(differences.mean())) + sigmas * float(differences.std(ddof=1))


# noise stage

BOLTZMANN = 1.380649e-23
NOISE_TEMP_K = 290.0
SOURCE_OHM = 50.0

# Commutation leaves the white output noise of the held mixer as it is and scales its gain by
# 2/pi, so the input-referred noise voltage grows by pi/2 (derived in bench/mixer_noise.sp).
SWITCHING_NOISE_FACTOR = math.pi / 2


def finite(name, value):
    """value as a float; a value that is not a finite number raises ValueError."""
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    return number


def mixer_noise_nv(held_nv):
    """The switching mixer's input-referred noise at the tank (nV per root Hz) from the held figure."""
    held = finite("held mixer noise", held_nv)
    if held <= 0:
        raise ValueError(f"held mixer noise must be positive, not {held_nv!r}")
    return held * SWITCHING_NOISE_FACTOR


def cascade_nf_db(lna_nf_db, mixer_nv, lna_gain_db, source_gain_db):
    """Front end's noise figure (dB, 290 K) with the mixer's noise referred to the 50 ohm source.

    lna_gain_db is the voltage gain from the pins to the tank, source_gain_db the gain from the
    source's open-circuit voltage through the input network to the pins.
    """
    lna_nf = finite("LNA noise figure", lna_nf_db)
    mixer = finite("mixer noise", mixer_nv)
    gain_db = finite("LNA gain", lna_gain_db) + finite("source gain", source_gain_db)
    if lna_nf < 0 or mixer < 0:
        raise ValueError(f"a noise figure of {lna_nf_db!r} dB or a noise of {mixer_nv!r} nV is not physical")
    source_noise = 4 * BOLTZMANN * NOISE_TEMP_K * SOURCE_OHM
    referred = mixer * 1e-9 / 10 ** (gain_db / 20)
    return 10 * math.log10(10 ** (lna_nf / 10) + referred**2 / source_noise)
