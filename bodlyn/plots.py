"""Datasheet plots"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import figures, kit, raw, tone, trim, trim_bench

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"
RUNS = ROOT / "build" / "plots"
CONFIG = "signoff/bodlyn.toml"
SPOT = "lin 1 $frf $frf"
SWEEP = "lin 141 1.40e9 1.75e9"
BANDS_SWEEP = "lin 101 1.15e9 1.65e9"
SPOT_TOLERANCE_DB = 0.3
TARGET_MA = trim_bench.TARGET_LNA_A * 1e3
BAND = 0.05
SIZE = (6, 3.6)
MODEL_RANGE_DB = 6
DPI = 100

# The transistor P1dB record holds a table headed "| input (dBm) | gain_i_db | gain_q_db |".
LEVEL_HEADER = re.compile(r"^\|\s*input \(dBm\)\s*\|")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class PlotError(ValueError):
    pass


def command(*words):
    return " ".join(["signoff sim", CONFIG, *words])


# readers of run outputs

def run_folder(out, bench, corner="tt"):
    """The folder of one bench's run under a `signoff sim --out` folder; it must hold the deck and its log."""
    folder = Path(out) / "spec" / bench / corner
    for name in ("run.sp", "run.log"):
        if not (folder / name).is_file():
            raise PlotError(f"{folder} holds no {name}: run {command(bench, '--corner', corner, '--out', str(out))} first")
    return folder


def swept_deck(text, cells, replacements):
    """A run deck with each (old, new) pair replaced and its cells included from `cells`."""
    for old, new in ((".include cells.spice", f".include {cells}"), *replacements):
        if old not in text:
            raise PlotError(f"the run deck no longer holds {old!r}")
        text = text.replace(old, new)
    return text


def read_table(path):
    """Frequency and value columns of a wrdata table of one real vector."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such table")
    if not path.read_text(errors="replace").strip():
        raise PlotError(f"{path}: empty table")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise PlotError(f"{path}: expected two columns and two rows or more, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: frequency does not rise")
    return data[:, 0], data[:, 1]


def printed_figure(log, name):
    found = figures.figures(Path(log).read_text(errors="replace"))
    if name not in found:
        raise PlotError(f"{log} prints no {name}")
    return found[name]


def check_spot(frequency, values, spot_value, name, spot_frequency):
    """The swept curve must pass through the figure that the run printed at its band's RF."""
    if not frequency[0] <= spot_frequency <= frequency[-1]:
        raise PlotError(f"{name} swept from {frequency[0] / 1e6:.2f} to {frequency[-1] / 1e6:.2f} MHz misses the run's "
                        f"RF at {spot_frequency / 1e6:.2f} MHz")
    swept = float(np.interp(spot_frequency, frequency, values))
    at = f"{spot_frequency / 1e6:.2f} MHz"
    if abs(swept - spot_value) > SPOT_TOLERANCE_DB:
        raise PlotError(f"{name} swept reads {swept:.3f} dB at {at}, the run printed {spot_value:.3f} dB")
    print(f"plots: {name} {swept:.3f} dB swept at {at} against {spot_value:.3f} dB printed", flush=True)


def run_band(folder):
    """(RF frequency, band name) of a run, from the frf and flo that its deck printed."""
    log = folder / "run.log"
    frf, flo = printed_figure(log, "frf"), printed_figure(log, "flo")
    try:
        periods = tone.band(frf, flo)
    except tone.ToneError as error:
        raise PlotError(f"{log}: {error}") from None
    return frf, tone.BANDS[periods]


def trim_samples(spec_folder, vdd="1.2"):
    """{sample: figures} of every mismatch sample of the trim run judged at `vdd`, in sample order."""
    found = {}
    for folder in Path(spec_folder).glob(f"*_vdd_{vdd}_sample_*"):
        number = folder.name.rsplit("_", 1)[1]
        if not number.isdigit():
            raise PlotError(f"{folder}: sample folder without a number")
        log = folder / "command.log"
        if not log.is_file():
            raise PlotError(f"{folder} holds no command.log")
        printed = figures.figures(log.read_text(errors="replace"))
        wanted = ("i_lna13_1v20_ma", "trim_code", "i_lna_trimmed_ma")
        missing = [name for name in wanted if name not in printed]
        if missing:
            raise PlotError(f"{log} prints no {', '.join(missing)}")
        found[int(number)] = {name: printed[name] for name in wanted}
    if not found:
        raise PlotError(f"{spec_folder} holds no mismatch sample judged at {vdd} V")
    return dict(sorted(found.items()))


def level_gains(path):
    """{figure: {level in dBm: gain in dB}} from the table of a transistor P1dB record."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such record")
    gains, names = {}, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if LEVEL_HEADER.match(line):
            names = [name.lower() for name in cells[1:]]
        elif names is not None and line.startswith("|") and not set(line) <= set("|-: "):
            if len(cells) != len(names) + 1 or not all(NUMBER.fullmatch(cell) for cell in cells):
                raise PlotError(f"{path}:{number}: garbled level row {line[:60]!r}")
            for name, value in zip(names, cells[1:]):
                gains.setdefault(name, {})[float(cells[0])] = float(value)
        elif names is not None and not line.startswith("|"):
            names = None
    if not gains:
        raise PlotError(f"{path}: holds no table headed '| input (dBm) | gain_i_db | ...'")
    return gains


def model_parameters(run):
    """The model's parameters.json, from a model run folder or the file itself."""
    path = Path(run)
    if path.is_dir():
        path = path / "parameters.json"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    if not isinstance(parameters, dict) or not parameters:
        raise PlotError(f"{path}: holds no parameters")
    return parameters


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(plt, figure, name):
    OUT.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {OUT / name}, {(OUT / name).stat().st_size // 1024} kB", flush=True)


def sweep(folder, name, replacements, work, span=SWEEP):
    """Rerun a bench's own deck with its spot frequency swept; return the figure against frequency."""
    table = Path(work).resolve() / f"{name}.txt"
    table.unlink(missing_ok=True)
    text = swept_deck((folder / "run.sp").read_text(), (folder / "cells.spice").resolve(),
                      ((SPOT, span), (f"print {name}", f"wrdata {table} {name}"), *replacements))
    print(f"plots: sweeping {name} from {folder}", flush=True)
    kit.run(text, work, name)
    frequency, values = read_table(table)
    check_spot(frequency, values, printed_figure(folder / "run.log", name), name, run_band(folder)[0])
    return frequency, values


# A swept .noise leaves its integrated plot current, and the spectrum is the plot before it.
NOISE_SPECTRUM = (("let nf_db", "setplot previous\n    let nf_db"),)


def match_and_noise(out):
    s11_run, nf_run = run_folder(out, "match"), run_folder(out, "noise")
    work = Path(out) / "swept"
    frequency, s11 = sweep(s11_run, "s11_db", (), work)
    frequency_nf, nf = sweep(nf_run, "nf_db", NOISE_SPECTRUM, work)

    # draw S11 above the noise figure
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    upper.plot(frequency / 1e9, s11, color="C0")
    upper.axhline(-10, color="C0", linestyle="--", linewidth=0.8)
    upper.set_ylabel("S11 (dB)")
    lower.plot(frequency_nf / 1e9, nf, color="C1")
    lower.axhline(3.8, color="C1", linestyle="--", linewidth=0.8)
    lower.set_ylim(0, 4.5)
    lower.set_ylabel("LNA NF (dB)")
    lower.set_xlabel("frequency (GHz)")
    for axis in (upper, lower):
        axis.axvline(run_band(s11_run)[0] / 1e9, color="grey", linestyle=":")
        axis.grid(alpha=0.3)
    upper.set_title("S11 and LNA NF at tt, runs match and noise (every leaf extracted)", fontsize=9)
    save(plt, figure, "match_noise.png")


def bands(outs):
    """S11 and NF of each band's match and noise runs at tt over one span that holds both bands."""
    curves = {}
    for out in outs:
        s11_run, nf_run = run_folder(out, "match"), run_folder(out, "noise")
        frf, name = run_band(s11_run)
        if run_band(nf_run) != (frf, name):
            raise PlotError(f"{out}: the match and noise runs are at different bands")
        if name in curves:
            raise PlotError(f"{out}: a second set of {name} runs")
        work = Path(out) / "swept_bands"
        curves[name] = (frf, sweep(s11_run, "s11_db", (), work, BANDS_SWEEP), sweep(nf_run, "nf_db", NOISE_SPECTRUM, work, BANDS_SWEEP))
    if set(curves) != set(tone.BANDS.values()):
        raise PlotError(f"the runs hold the bands {', '.join(sorted(curves)) or 'none'}, not L1 and L2")

    # draw S11 above the noise figure, one colour a band
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for (name, (frf, (frequency, s11), (frequency_nf, nf))), color in zip(sorted(curves.items()), ("C0", "C3")):
        upper.plot(frequency / 1e9, s11, color=color, label=f"{name} network and tank")
        lower.plot(frequency_nf / 1e9, nf, color=color)
        for axis in (upper, lower):
            axis.axvline(frf / 1e9, color=color, linestyle=":", linewidth=0.8)
    upper.axhline(-10, color="grey", linestyle="--", linewidth=0.8)
    lower.axhline(3.8, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("S11 (dB)")
    upper.legend(fontsize=7, loc="lower right")
    lower.set_ylim(0, 6)
    lower.set_ylabel("LNA NF (dB)")
    lower.set_xlabel("frequency (GHz)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.set_title("S11 and LNA NF at tt, runs match and noise of bodlyn and bodlyn_l2 (every leaf extracted)", fontsize=8)
    save(plt, figure, "bands.png")


def trim_mismatch(out):
    # gather each sample at the three supplies
    spec = Path(out) / "spec" / "trim"
    samples = trim_samples(spec)
    low, high = trim_samples(spec, "1.08"), trim_samples(spec, "1.32")
    if not samples.keys() == low.keys() == high.keys():
        raise PlotError(f"{spec}: the samples at 1.08, 1.2 and 1.32 V differ")
    numbers = list(samples)
    untrimmed = [samples[number]["i_lna13_1v20_ma"] for number in numbers]
    trimmed = [samples[number]["i_lna_trimmed_ma"] for number in numbers]
    spread = np.array([[low[number]["i_lna_trimmed_ma"], high[number]["i_lna_trimmed_ma"]] for number in numbers])
    print(f"plots: {len(numbers)} samples, untrimmed {min(untrimmed):.3f} to {max(untrimmed):.3f} mA, "
          f"trimmed {min(trimmed):.3f} to {max(trimmed):.3f} mA at 1.2 V", flush=True)

    # draw the band, then each sample before and after trim
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    axis.axhspan(TARGET_MA * (1 - BAND), TARGET_MA * (1 + BAND), color="C2", alpha=0.12, label="target +-5 %")
    axis.axhline(TARGET_MA, color="C2", linewidth=0.8)
    axis.vlines(numbers, spread.min(axis=1), spread.max(axis=1), color="C1", linewidth=1, label="trimmed, 1.08 to 1.32 V")
    axis.plot(numbers, untrimmed, "o", mfc="none", color="C0", label="code 13, 1.2 V")
    axis.plot(numbers, trimmed, "o", color="C1", markersize=4, label="fused code, 1.2 V")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("LNA current (mA)")
    axis.set_title("Trim over 30 mismatch samples at tt, 27 C, run trim (every leaf extracted)", fontsize=9)
    low_edge = min(min(untrimmed), TARGET_MA * (1 - BAND))
    axis.set_ylim(low_edge - 0.35, max(max(untrimmed), TARGET_MA * (1 + BAND)) + 0.05)
    axis.legend(fontsize=7, ncol=4, loc="lower center")
    axis.grid(alpha=0.3)
    save(plt, figure, "trim_mismatch.png")


def code_current(folder, code, work):
    """The LNA current (mA) at one code, 1.2 V, on the header and cells that the trim run used."""
    deck = "\n".join(["* trim code sweep", f'.include "{(folder / "header.spice").resolve()}"',
                      f'.include "{(folder / "cells.spice").resolve()}"', f'.include "{ROOT}/bench/drive.spice"', f'.include "{ROOT}/ip/inductors.spice"',
                      f'.include "{ROOT}/ip/lna.spice"', trim_bench.circuit(code, trim_bench.TRIM_VDD)])
    log = kit.run(deck, work, f"code{code:02d}")
    printed = figures.figures(log)
    if "i_lna_run" not in printed:
        raise PlotError(f"the run at code {code} prints no i_lna_run")
    return printed["i_lna_run"] * 1e3


def trim_curve(out):
    folder = Path(out) / "spec" / "trim" / "tt_temp_27_vdd_1.2"
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise PlotError(f"{folder} holds no {name}: run {command('trim', '--corner', 'tt', '--out', str(out))} first")
    print(f"plots: LNA current at codes 0 to 31 on {folder}", flush=True)
    currents = [code_current(folder, code, Path(out) / "codes") for code in trim.CODES]
    linear = [currents[trim.NOMINAL_CODE] * trim.units(code) / trim.units(trim.NOMINAL_CODE) for code in trim.CODES]

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    axis.axhspan(TARGET_MA * (1 - BAND), TARGET_MA * (1 + BAND), color="C2", alpha=0.12, label="target +-5 %")
    axis.plot(list(trim.CODES), currents, "o-", markersize=3, label="transistors")
    axis.plot(list(trim.CODES), linear, ":", color="grey", label="linear rule from code 13")
    axis.set_xlabel("trim code")
    axis.set_ylabel("LNA current (mA)")
    axis.set_title("LNA current against code at tt, 1.2 V, 27 C, run trim (every leaf extracted)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(plt, figure, "trim_curve.png")


def if_waveforms(out):
    path = run_folder(out, "top") / "top.raw"
    plot = raw.last_plot(path, "transient")

    # keep the last IF period
    time = plot["time"].real
    inside = time >= time[-1] - tone.T_IF
    if np.count_nonzero(inside) < 100:
        raise PlotError(f"{path}: fewer than 100 points in the last IF period")

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    for branch in ("i", "q"):
        signal = plot[f"v(if_{branch}p)"].real - plot[f"v(if_{branch}n)"].real
        axis.plot((time[inside] - time[inside][0]) * 1e9, signal[inside] * 1e3, label=f"{branch.upper()} output")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential IF (mV)")
    axis.set_title("IF outputs over one IF period at tt, -65 dBm, run top (every leaf extracted)", fontsize=9)
    axis.legend(loc="upper right")
    axis.grid(alpha=0.3)
    save(plt, figure, "if_waveforms.png")


def gain_against_level(record, model_run):
    """Model gain against input level beside the transistor points of the P1dB sweep."""
    from . import model

    gains = level_gains(record)
    parameters = model_parameters(model_run)
    levels = sorted({level for points in gains.values() for level in points})
    sweep_levels = np.linspace(levels[0] - 5, levels[-1] + 5, 61)
    modelled = np.array([model.gain_at_level_db(parameters, level) for level in sweep_levels])

    # Draw the cubic only to 6 dB of compression, past which it no longer describes a limiter.
    inside = modelled >= modelled[0] - MODEL_RANGE_DB
    sweep_levels, modelled = sweep_levels[inside], modelled[inside]

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(sweep_levels, modelled, label="model")
    for (name, points), marker in zip(gains.items(), ("o", "x", "+")):
        axis.plot(list(points), list(points.values()), marker, label=f"{name} (transistors)")
    axis.set_xlabel("RF input level (dBm)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Gain against input level at tt: model line, top transient points (every leaf extracted)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(plt, figure, "gain_level.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots from runs of signoff sim.")
    parser.add_argument("--runs", default=str(RUNS), help="folder holding the match_noise, trim and top runs")
    parser.add_argument("--only", nargs="+", choices=("match_noise", "trim", "top", "gain_level", "bands"))
    parser.add_argument("--p1db-record", default=str(ROOT / "doc" / "records" / "p1db.txt"))
    parser.add_argument("--model-run", help="a model run folder holding parameters.json, for the gain_level plot")
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    wanted = args.only or ("match_noise", "trim", "top", "gain_level", "bands")

    try:
        if "match_noise" in wanted:
            match_and_noise(runs / "match_noise")
        if "trim" in wanted:
            trim_mismatch(runs / "trim")
            trim_curve(runs / "trim")
        if "top" in wanted:
            if_waveforms(runs / "top")
        if "bands" in wanted:
            bands((runs / "match_noise", runs / "match_noise_l2"))
        if "gain_level" in wanted:
            if not args.model_run:
                parser.error("the gain_level plot needs --model-run")
            gain_against_level(args.p1db_record, args.model_run)
    except (PlotError, raw.RawError, kit.SimulationError) as error:
        print(f"plots: FAIL: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
