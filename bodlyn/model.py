"""Behavioural model of the receive chain."""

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

def gate_capacitance(cgg, cgsol, cgdol, cgd, tail_gain, wiring):
    """Gate node capacitance: the device, its Miller share through the tail node, and the wire.

    The tail node swings against the gate (tail_gain is v(tail)/v(gate), negative in its real
    part), so the drain overlap adds to the gate capacitance.
    """
    miller = -(cgd + cgdol) * tail_gain.real
    return cgg + cgsol + cgdol + miller + wiring


def coupling_divider(cc, c_gate):
    return cc / (cc + c_gate)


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
    divider = coupling_divider(mixer["cc"], mixer["c_gate"])
    z_if = if_impedance(mixer["r_if"], mixer["c_if"])
    return parameters["lna"]["gain"], divider, mixer_gain(mixer["gm_eff"], mixer["fundamental"], z_if)


def gain_at_level_db(parameters, level_dbm, branch="i"):
    """Conversion gain, pins to IF, at an available source power, with both stages' third-order terms."""
    lna, divider, mixer = chain(parameters, branch)
    pins = parameters["lna"]["pins_ratio"] * source_amplitude(parameters, level_dbm)
    tank = pins * compressed_gain(lna, parameters["lna"]["k"], pins)
    gate = tank * divider
    out = gate * compressed_gain(mixer, parameters[f"mixer_{branch}"]["k"], gate)
    if not out > 0:
        return -math.inf
    return 20 * math.log10(out / pins)


def p1db_dbm(parameters, branch="i", low=-90.0, high=20.0):
    """Available input power where the conversion gain has fallen 1 dB under its small-signal value."""
    small = conversion_gain_db(*chain(parameters, branch))
    if small - gain_at_level_db(parameters, high, branch) < COMPRESSION_DB:
        raise ModelError(f"the gain falls less than {COMPRESSION_DB} dB up to {high} dBm")
    if small - gain_at_level_db(parameters, low, branch) >= COMPRESSION_DB:
        raise ModelError(f"the gain is already compressed at {low} dBm")
    for _ in range(60):
        middle = (low + high) / 2
        if small - gain_at_level_db(parameters, middle, branch) < COMPRESSION_DB:
            low = middle
        else:
            high = middle
    return (low + high) / 2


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
