"""Conversion gain of the top transient: DFT over whole IF periods after the loops have settled."""

import os
import sys
from pathlib import Path

import numpy as np

from . import figures, raw, tone, typical

PERIODS = 2
SETTLE = 0.45e-6
RF_POINTS = 32
IF_POINTS = 385 * 16
SWITCHES = ("vth_i1", "vth_i4", "vth_q2", "vth_q3")
HEADROOM_V = 0.15
SUPPLIES = {"i_lna_ma": "vlna", "i_mix_ma": "vmix", "i_bias_ma": "vbias"}


def differential(plot, positive, negative):
    return plot[f"v({positive})"] - plot[f"v({negative})"]


def measure(plot, periods=PERIODS):
    """Gains and switch Vgd headroom over the last `periods` IF periods of the top transient."""
    time = plot["time"].real
    start = time[-1] - periods * tone.T_IF
    if start < SETTLE:
        raise tone.ToneError(f"the run ends at {time[-1] * 1e6:.3f} us, too short to settle and hold {periods} IF periods")
    rf, _ = tone.amplitude(time, differential(plot, "rf_p", "rf_n").real, tone.F_RF, start, periods * 385, RF_POINTS)
    found = {}
    for branch in ("i", "q"):
        out, _ = tone.amplitude(time, differential(plot, f"if_{branch}p", f"if_{branch}n").real, tone.F_IF, start, periods, IF_POINTS)
        found[f"gain_{branch}_db"] = tone.gain_db(out, rf)
    found["gain_min_db"] = min(found["gain_i_db"], found["gain_q_db"])
    found["rf_pin_mv"] = rf * 1e3
    inside = time >= start
    worst = max(
        (plot[f"v(lo_{branch}{lo})"].real[inside] - plot[f"v(if_{branch}{out})"].real[inside]).max()
        for branch in ("i", "q") for lo in ("p", "n") for out in ("p", "n"))
    found["sw_vgd_max_v"] = worst
    return found


def supply(plot, periods=PERIODS):
    """Mean current drawn from each supply pin (mA) and the total power (mW) over the DFT window."""
    time = plot["time"].real
    inside = time >= time[-1] - periods * tone.T_IF
    volts = plot["v(vdd_lna)"].real[inside].mean()
    currents = {}
    for name, source in SUPPLIES.items():
        current = -plot[f"i({source})"].real
        currents[name] = float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * 1e3)
    return currents, sum(currents.values()) * volts


def switch_threshold(log):
    """The lowest threshold among the switches held on at the operating point."""
    printed = figures.figures(Path(log).read_text(errors="replace"))
    missing = [name for name in SWITCHES if name not in printed]
    if missing:
        raise KeyError(f"{log} prints no {', '.join(missing)}")
    return min(printed[name] for name in SWITCHES)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "top.raw"
    plot = raw.last_plot(path, "transient")
    currents, power = supply(plot)
    for name, value in currents.items():
        print(f"{name} = {value:.5g}")
    if low := typical.dead(currents):
        print(f"top post: {', '.join(low)} under half of typical, so the core is taken as dead and no figure is given")
        return 0
    print(f"power_mw = {power:.5g}")
    found = measure(plot)
    found["sw_vth_v"] = switch_threshold(path.parent / "run.log")
    found["sw_margin_v"] = found["sw_vth_v"] - found["sw_vgd_max_v"]
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if found["sw_margin_v"] < HEADROOM_V:
        print(f"top post: switch Vgd margin {found['sw_margin_v']:.3f} V is under the {HEADROOM_V} V headroom line")
    return 0


if __name__ == "__main__":
    sys.exit(main())
