"""Conversion gain and image rejection of the top transient: DFT over whole IF periods after the loops have settled."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import figures, image, raw, tone, typical

PERIODS = 1
SETTLE = 0.08e-6
RF_POINTS = 32
SWITCHES = ("vth_i1", "vth_i4", "vth_q2", "vth_q3")
HEADROOM_V = 0.15
SUPPLIES = {"i_lna_ma": "vlna", "i_mix_ma": "vmix", "i_bias_ma": "vbias"}


def differential(plot, positive, negative):
    return plot[f"v({positive})"] - plot[f"v({negative})"]


def window(time, periods, start=None):
    """Start of the DFT window: the last `periods` IF periods of the run, after the settle, unless a start is given."""
    if start is not None:
        return start
    start = time[-1] - periods * tone.T_IF
    if start < SETTLE * (1 - 1e-9):
        raise tone.ToneError(f"the run ends at {time[-1] * 1e6:.3f} us, too short to settle and hold {periods} IF periods")
    return start


def band(log):
    """RF periods in one IF period, from the frf and flo that the deck printed in its log."""
    printed = figures.figures(Path(log).read_text(errors="replace"))
    missing = [name for name in ("frf", "flo") if name not in printed]
    if missing:
        raise KeyError(f"{log} prints no {', '.join(missing)}")
    return tone.band(printed["frf"], printed["flo"])


def measure(plot, rf_periods, periods=PERIODS, start=None):
    """Gains and switch Vgd headroom over `periods` IF periods of the top transient, by default the last ones.

    rf_periods is the band's count of RF periods in one IF period (tone.band).
    """
    if rf_periods not in tone.BANDS:
        raise tone.ToneError(f"{rf_periods!r} RF periods in an IF period is neither band")
    time = plot["time"].real
    start = window(time, periods, start)
    rf, _ = tone.amplitude(time, differential(plot, "rf_p", "rf_n").real, rf_periods * tone.F_IF, start,
                           periods * rf_periods, RF_POINTS)
    found = {}
    for branch in ("i", "q"):
        out, _ = tone.amplitude(time, differential(plot, f"if_{branch}p", f"if_{branch}n").real, tone.F_IF, start, periods,
                                rf_periods * tone.IF_POINTS_PER_RF)
        found[f"gain_{branch}_db"] = tone.gain_db(out, rf)
    found["gain_min_db"] = min(found["gain_i_db"], found["gain_q_db"])
    found["irr_db"] = image.measure(plot, rf_periods, start, periods)["irr_db"]
    found["rf_pin_mv"] = rf * 1e3
    inside = (time >= start) & (time <= start + periods * tone.T_IF * (1 + 1e-9))
    worst = max(
        (plot[f"v(lo_{branch}{lo})"].real[inside] - plot[f"v(if_{branch}{out})"].real[inside]).max()
        for branch in ("i", "q") for lo in ("p", "n") for out in ("p", "n"))
    found["sw_vgd_max_v"] = worst
    return found


def supply(plot, periods=PERIODS, start=None):
    """Mean current drawn from each supply pin (mA) and the total power (mW) over the DFT window."""
    time = plot["time"].real
    start = window(time, periods, start)
    stop = start + periods * tone.T_IF
    if stop > time[-1] * (1 + 1e-9):
        raise tone.ToneError(f"window {start:.4g} s to {stop:.4g} s runs past the data's end at {time[-1]:.4g} s")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    volts = np.trapezoid(np.interp(grid, time, plot["v(vdd_lna)"].real), grid) / (stop - start)
    currents = {}
    for name, source in SUPPLIES.items():
        current = np.interp(grid, time, -plot[f"i({source})"].real)
        currents[name] = float(np.trapezoid(current, grid) / (stop - start) * 1e3)
    return currents, sum(currents.values()) * volts


def switch_threshold(log):
    """The lowest threshold among the switches held on at the operating point."""
    printed = figures.figures(Path(log).read_text(errors="replace"))
    missing = [name for name in SWITCHES if name not in printed]
    if missing:
        raise KeyError(f"{log} prints no {', '.join(missing)}")
    return min(printed[name] for name in SWITCHES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--periods", type=int, default=PERIODS, help="IF periods at the end of the run that the DFT takes")
    args = parser.parse_args([] if argv is None else argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "top.raw"
    try:
        rf_periods = band(path.parent / "run.log")
    except tone.ToneError as error:
        print(f"top post: {error}, so no figure is given")
        return 0
    print(f"top post: band {tone.BANDS[rf_periods]}, {rf_periods} RF periods in an IF period")
    plot = raw.last_plot(path, "transient")
    currents, power = supply(plot, args.periods)
    for name, value in currents.items():
        print(f"{name} = {value:.5g}")
    if low := typical.dead(currents):
        print(f"top post: {', '.join(low)} under half of typical, so the core is taken as dead and no figure is given")
        return 0
    print(f"power_mw = {power:.5g}")
    found = measure(plot, rf_periods, args.periods)
    found["sw_vth_v"] = switch_threshold(path.parent / "run.log")
    found["sw_margin_v"] = found["sw_vth_v"] - found["sw_vgd_max_v"]
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if found["sw_margin_v"] < HEADROOM_V:
        print(f"top post: switch Vgd margin {found['sw_margin_v']:.3f} V is under the {HEADROOM_V} V headroom line")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
