"""Bodlyn behavioural model."""

import math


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
