"""Datasheet plots: match and noise against frequency, IF waveforms and the trim curve (schematic runs)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import kit, raw, tone, trim_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"
BUILD = ROOT / "build" / "plots"
SPOT = "lin 1 1575.42e6 1575.42e6"
SWEEP = "lin 36 1.40e9 1.75e9"


def swept(bench, printed, table, more=()):
    """The bench deck at tt with its spot frequency swept; the figure vector goes to a table."""
    text = (ROOT / "bench" / bench).read_text()
    for old, new in (*more, (SPOT, SWEEP), (f"print {printed}", f"wrdata {table} {printed}"),
                     ("../ip/", f"{ROOT}/ip/"), (".include network.spice", f".include {ROOT}/bench/network.spice")):
        if old not in text:
            raise ValueError(f"bench/{bench} no longer holds {old!r}")
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    folder = BUILD / bench.removesuffix(".sp")
    kit.run(f"{title}\n{kit.header('tt')}.option reltol=1e-4\n{body}", folder, "sweep")
    data = np.loadtxt(folder / table)
    return data[:, 0], data[:, 1]


def match_and_noise():
    frequency, s11 = swept("match.sp", "s11_db", "s11.txt")
    # A swept .noise leaves its integrated plot current, so name the spectrum's plot.
    frequency_nf, nf = swept("noise.sp", "nf_db", "nf.txt", (("  let nf_db", "  setplot noise1\n  let nf_db"),))
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(frequency / 1e9, s11, label="S11 (dB)")
    axis.plot(frequency_nf / 1e9, nf, label="LNA NF (dB)")
    axis.axvline(1.57542, color="grey", linestyle=":")
    axis.axhline(-10, color="C0", linestyle="--", linewidth=0.8)
    axis.axhline(3.8, color="C1", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("S11 and LNA noise figure, tt 1.2 V 27 C (schematic)")
    axis.legend()
    axis.grid(alpha=0.3)
    save(figure, "match_noise.png")


def if_waveforms(path):
    plot = raw.last_plot(path, "transient")
    time = plot["time"].real
    inside = time >= time[-1] - tone.T_IF
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for branch, label in (("i", "I"), ("q", "Q")):
        out = plot[f"v(if_{branch}p)"].real - plot[f"v(if_{branch}n)"].real
        axis.plot((time[inside] - time[inside][0]) * 1e9, out[inside] * 1e3, label=f"{label} output")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential IF (mV)")
    axis.set_title("IF outputs over one IF period, -65 dBm, tt (schematic transient)")
    axis.legend()
    axis.grid(alpha=0.3)
    save(figure, "if_waveforms.png")


def trim_curve():
    corners = {"tt": ("tt", "typ", "typ"), "ss, wcs": ("ss", "wcs", "wcs"), "ff, bcs": ("ff", "bcs", "bcs")}
    codes = (0, 5, 10, 13, 16, 21, 26, 31)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for label, corner in corners.items():
        folder = BUILD / "trim" / corner[0]
        currents = [trim_bench.simulate(code, trim_bench.TRIM_VDD, folder, corner)["i_lna_run"] * 1e3 for code in codes]
        axis.plot(codes, currents, marker="o", label=label)
    axis.axhline(trim_bench.TARGET_LNA_A * 1e3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("LNA current (mA)")
    axis.set_title("LNA current against trim code, 1.2 V 27 C (schematic)")
    axis.legend()
    axis.grid(alpha=0.3)
    save(figure, "trim_curve.png")


def save(figure, name):
    OUT.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)
    print(f"wrote doc/plots/{name}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top-raw", default="build/signoff/bodlyn.sim.top/spec/top/tt/top.raw")
    args = parser.parse_args(argv)
    match_and_noise()
    trim_curve()
    if_waveforms(args.top_raw)
    return 0


if __name__ == "__main__":
    sys.exit(main())
