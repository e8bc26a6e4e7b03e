"""Typical block currents at tt, 1.2 V, 27 C, code 13, from the schematic runs named in the datasheet."""

# A bench prints no figure when a current is under half of these.
CURRENTS_MA = {
    "i_lna_ma": 3.03,
    "i_mix_ma": 2.5,
    "i_bias_ma": 0.3,
}


def dead(currents, typical=CURRENTS_MA):
    """Names of the currents under half their typical value; a missing one raises KeyError."""
    return [name for name, value in typical.items() if not abs(currents[name]) >= 0.5 * value]
