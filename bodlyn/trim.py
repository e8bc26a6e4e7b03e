"""Bias trim: ib = I_u (33 + code), picked from the LNA current at the nominal code."""

from pathlib import Path

FIXED_UNITS = 33
NOMINAL_CODE = 13
CODES = range(32)
BITS = ("t4", "t3", "t2", "t1", "t0")


class TrimRangeError(ValueError):
    pass


def units(code):
    return FIXED_UNITS + code


def ideal_code(measured, target, code=NOMINAL_CODE):
    """The code, as a real number, that scales the current measured at `code` onto the target."""
    if not (measured > 0 and target > 0):
        raise TrimRangeError(f"the trim needs positive currents, not {measured!r} measured and {target!r} target")
    return target / measured * units(code) - FIXED_UNITS


def pick(measured, target, code=NOMINAL_CODE):
    """The code whose current lies nearest the target; a target the range can't reach is refused."""
    wanted = ideal_code(measured, target, code)
    chosen = round(wanted)
    if chosen not in CODES:
        low = measured * units(CODES[0]) / units(code)
        high = measured * units(CODES[-1]) / units(code)
        raise TrimRangeError(f"target {target:.4g} needs code {wanted:.2f}; codes 0 to 31 reach only {low:.4g} to {high:.4g}")
    return chosen


def step(code, measured, target):
    """One code toward the target when the current read back at `code` is more than half a step off it.

    The linear rule of pick() is about 2 % off near the ends of the range, so the
    read-back, not the prediction, decides the last code. An end code stays put.
    """
    if code not in CODES:
        raise TrimRangeError(f"code {code} is outside 0 to 31")
    if not (measured > 0 and target > 0):
        raise TrimRangeError(f"the trim needs positive currents, not {measured!r} measured and {target!r} target")
    half_step = measured / units(code) / 2
    if abs(measured - target) <= half_step:
        return code
    nearer = code + 1 if measured < target else code - 1
    return nearer if nearer in CODES else code


def accepted(measured, target):
    """Whether the current read back at the fused code lies within one step of the target."""
    if not (measured > 0 and target > 0):
        return False
    return abs(measured / target - 1) <= 1 / units(NOMINAL_CODE)


def procedure(read, target):
    """Pick from the read at code 13, read back, step once if needed; return (code, current at code, read at 13).

    `read(code)` gives the current at that code. A part that the check rejects raises TrimRangeError.
    """
    nominal = read(NOMINAL_CODE)
    code = pick(nominal, target)
    current = read(code)
    stepped = step(code, current, target)
    if stepped != code:
        code, current = stepped, read(stepped)
    if not accepted(current, target):
        raise TrimRangeError(f"the current at code {code} is {current:.4g}, more than one step from the target {target:.4g}")
    return code, current, nominal


def bits(code):
    if code not in CODES:
        raise TrimRangeError(f"code {code} is outside 0 to 31")
    return {name: (code >> (len(BITS) - 1 - index)) & 1 for index, name in enumerate(BITS)}


def write_fuse_map(path, code, nominal, fused, target):
    lines = [
        "# Bodlyn trim fuse map, written by bodlyn.trim",
        f"code {code}",
        *(f"{name} {value}" for name, value in bits(code).items()),
        f"i_lna_at_code_{NOMINAL_CODE}_a {nominal:.6g}",
        f"i_lna_at_code_{code}_a {fused:.6g}",
        f"i_lna_target_a {target:.6g}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
