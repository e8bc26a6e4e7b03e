"""Image rejection of the I/Q pair."""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

from . import figures, raw, tone

RAW = "iq_transient.raw"


def phasor(time, signal, start, periods, points_per_period):
    """Complex peak phasor at +f_IF, from the project's DFT: signal = Re(phasor e^(j w_IF t))."""
    amplitude, degrees = tone.amplitude(time, signal, tone.F_IF, start, periods, points_per_period)
    return cmath.rect(amplitude, math.radians(degrees))


def sequences(time, i_signal, q_signal, start, periods, points_per_period):
    """(W, U): DFTs at +f_IF of I - jQ, the wanted sequence, and of I + jQ, the image's."""
    i_phasor = phasor(time, i_signal, start, periods, points_per_period)
    q_phasor = phasor(time, q_signal, start, periods, points_per_period)
    return (i_phasor - 1j * q_phasor) / 2, (i_phasor + 1j * q_phasor) / 2


def irr_db(wanted, image):
    """20 log10 |W| / |U|; a pair with no tone in either sequence raises ToneError."""
    wanted, image = abs(wanted), abs(image)
    if not (math.isfinite(wanted) and math.isfinite(image)) or (wanted == 0 and image == 0):
        raise tone.ToneError(f"no tone at the IF to judge (|W| = {wanted!r}, |U| = {image!r})")
    if image == 0:
        return math.inf
    if wanted == 0:
        return -math.inf
    return 20 * math.log10(wanted / image)


def measure(plot, rf_periods, start, periods=1):
    """irr_db and the two sequences' amplitudes (mV) of a transient plot's IF pair over `periods` IF periods from start."""
    time = plot["time"].real
    i_signal = (plot["v(if_ip)"] - plot["v(if_in)"]).real
    q_signal = (plot["v(if_qp)"] - plot["v(if_qn)"]).real
    wanted, image = sequences(time, i_signal, q_signal, start, periods, rf_periods * tone.IF_POINTS_PER_RF)
    return {"irr_db": irr_db(wanted, image), "wanted_mv": abs(wanted) * 1e3, "image_mv": abs(image) * 1e3}


def q_error(plot, rf_periods, start, periods=1):
    """(gain error dB, phase error deg) of Q against jI, the wanted sequence's Q, over `periods` IF periods from start."""
    time = plot["time"].real
    points = rf_periods * tone.IF_POINTS_PER_RF
    i_phasor = phasor(time, (plot["v(if_ip)"] - plot["v(if_in)"]).real, start, periods, points)
    q_phasor = phasor(time, (plot["v(if_qp)"] - plot["v(if_qn)"]).real, start, periods, points)
    if not (abs(i_phasor) > 0 and abs(q_phasor) > 0):
        raise tone.ToneError("no tone in I or Q to compare")
    ratio = q_phasor / (1j * i_phasor)
    return 20 * math.log10(abs(ratio)), math.degrees(cmath.phase(ratio))


def last_periods(plot, periods=1):
    """Start of the last `periods` IF periods of a plot."""
    time = plot["time"].real
    start = time[-1] - periods * tone.T_IF
    if start < time[0]:
        raise tone.ToneError(f"the run ends at {time[-1] * 1e6:.3f} us, short of {periods} IF periods")
    return start


def printed_band(log):
    """(frf, flo) that a deck printed in its log."""
    found = figures.figures(Path(log).read_text(errors="replace"))
    missing = [name for name in ("frf", "flo") if name not in found]
    if missing:
        raise KeyError(f"{log} prints no {', '.join(missing)}")
    return found["frf"], found["flo"]


def image_band(frf, flo):
    """LO periods in one IF period for an RF at the image of a band, one IF under the LO; any other RF raises ToneError."""
    lo_periods = round(flo / tone.F_IF)
    if lo_periods + 1 not in tone.BANDS or abs(flo / tone.F_IF - lo_periods) > 1e-6:
        raise tone.ToneError(f"the LO at {flo / 1e6:.6f} MHz is one IF under neither band")
    if abs(frf / tone.F_IF - (lo_periods - 1)) > 1e-6:
        raise tone.ToneError(f"the RF at {frf / 1e6:.6f} MHz is not the image, one IF under the LO at {flo / 1e6:.6f} MHz")
    return lo_periods


def transient(folder):
    """Post step of the running I/Q pair: irr_db over the last IF period."""
    frf, flo = printed_band(folder / "run.log")
    rf_periods = tone.band(frf, flo)
    plot = raw.last_plot(folder / RAW, "transient")
    found = measure(plot, rf_periods, last_periods(plot))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args([] if argv is None else argv)
    transient(Path(os.environ.get("SIGNOFF_DIR", ".")))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
