"""Model bench: block runs at the corner and the top transient."""

import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import figures, kit, model, raw, tone, top_post, typical

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ("lna_core", "mixer", "cmfb", "bias_core", "trim_mirror")
BLOCK_RUNS = ("lna", "mixer", "switching", "load")
DRIVE = ("prf_dbm", "vsrc_peak", "frf", "tlo", "tedge")
RF_PHASES = (0, 90, 180, 270)
SETTLE = 4e-9
RF_PERIODS = 12
SWITCHING_SETTLE = 4e-9
LO_PERIODS = 8
# The block runs have fixed lengths, so L2's longer periods fit fewer of them after the settle.
LEAST_PERIODS = 6
LOAD_SETTLE = 48e-9
CLIP_SETTLE = 30e-9
BRANCHES = ("i", "q")
IQ_SEEDS = tuple(range(1, 31))
# The top transient, the load run (the longest block run) and the other runs go side by side, one
# ngspice thread each: run one after another they made the bench the longest chain of the CI run.
RUNS_AT_ONCE = 4
MISMATCH_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


class BenchError(RuntimeError):
    pass


# deck pieces

def macro(path=ROOT / "ip" / "bodlyn.spice", leaves=LEAF_CELLS):
    """A SPICE file with its includes of other levels inlined and those of leaf cells dropped."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            included = path.parent / words[1].strip('"')
            if included.stem not in leaves:
                lines.append(macro(included, leaves))
            continue
        lines.append(line)
    return "\n".join(lines)


SIGNOFF_SETTINGS = {"CORNER", "PROCESS", "VDD", "TEMP", "SEED", "DIR", "HEADER", "NETLIST", "RES", "CAP", "HBT"}


def overrides(environment=None):
    """Deck parameters that the sign-off tool sets for this run (signoff sim --at), by name."""
    environment = os.environ if environment is None else environment
    found = {}
    for key, value in environment.items():
        if key.startswith("SIGNOFF_") and key[8:] not in SIGNOFF_SETTINGS:
            if not re.fullmatch(r"[A-Za-z]\w*", key[8:]) or not re.fullmatch(r"[-+.\w]+", value):
                raise BenchError(f"cannot pass {key}={value!r} to the decks")
            found[key[8:].lower()] = value
    return found


def override_lines():
    # Put these after every other .param line, because the last definition of a name wins.
    return [f".param {name}={value}" for name, value in overrides().items()]


def corner_includes(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{folder / "macro.spice"}"']


def deck_lines(body, own_include):
    """Lines of a bench/ deck, each .include made absolute or replaced by own_include(name) where that gives a list,
    the sign-off tool's parameters ahead of .control."""
    lines = []
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".include":
            included = words[1].strip('"')
            own = own_include(included)
            lines += own if own is not None else [f'.include "{(ROOT / "bench" / included).resolve()}"']
            continue
        if line.strip().lower() == ".control":
            lines += override_lines()
        lines.append(line)
    return lines


def bench_deck(folder, name):
    """A deck of bench/ on the corner's header and cells, its own includes made absolute, the sign-off tool's parameters last."""
    body = (ROOT / "bench" / name).read_text().splitlines()
    lines = deck_lines(body, lambda included: corner_includes(folder) if Path(included).name == "bodlyn.spice" else None)
    return "\n".join(lines) + "\n"


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and the given seed."""
    lines, sections, seeds = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_FILES:
            line = f"{words[0]} {words[1]} {words[2].removesuffix('_mismatch')}_mismatch"
            sections += 1
        elif words and words[0].lower() == ".option" and re.search(r"\bseed=\d+", line):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            seeds += 1
        lines.append(line)
    if not sections or seeds != 1:
        raise BenchError(f"the header has {sections} MOS or passive sections and {seeds} seed options")
    return "\n".join(lines) + "\n"


def iq_deck(header, netlist):
    """bench/iq.sp on the given header and cells, without its own copies of the cells, its other includes made absolute."""
    title, *body = (ROOT / "bench" / "iq.sp").read_text().splitlines()
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += deck_lines(body, lambda included: [] if "../ip/" in included else None)
    return "\n".join(lines) + "\n"


def iq_difference(folder, corner, netlist, seed):
    """G_I - G_Q of the iq bench's block run at one fixed mismatch seed."""
    header = folder / f"iq_header_{seed:02d}.spice"
    header.write_text(mismatch_header(corner, seed))
    log = kit.run(iq_deck(header, netlist), folder, f"iq_{seed:02d}")
    found = printed(log, ["gain_i_db", "gain_q_db"])
    return found["gain_i_db"] - found["gain_q_db"]


def iq_spread(folder, pool):
    """Futures of G_I - G_Q of the iq bench's block run over fixed mismatch seeds at this corner, in seed order."""
    corner = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    return [pool.submit(iq_difference, folder, corner, netlist, seed) for seed in IQ_SEEDS]


# reading the runs

def printed(log, names):
    found = figures.figures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the run prints no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_count(log, name, least):
    """The number of raw files that a block run reports writing, at least `least`."""
    count = printed(log, [f"{name}_runs"])[f"{name}_runs"]
    if count != int(count) or count < least:
        raise BenchError(f"the {name} run reports {count:g} runs, not a whole number of {least} or more")
    return int(count)


def common_drive(logs):
    """The drive settings that every block run prints; runs that disagree raise BenchError."""
    drives = {name: printed(log, DRIVE) for name, log in logs.items()}
    first, *others = drives
    for name in others:
        if differ := [key for key in DRIVE if not math.isclose(drives[name][key], drives[first][key], rel_tol=1e-9)]:
            raise BenchError(f"the {first} and {name} runs print different {', '.join(differ)}")
    return drives[first]


def phasor(found, name):
    return complex(found[f"{name}_re"], found[f"{name}_im"])


def phasors(log, names):
    found = printed(log, [f"{name}_{part}" for name in names for part in ("re", "im")])
    return {name: phasor(found, name) for name in names}


def dividers(log):
    """Tank to gate of each mixer, from the AC phasors of the LNA run."""
    ac = phasors(log, ["tank"] + [f"gate_{branch}" for branch in BRANCHES])
    return {branch: model.coupling_divider(ac[f"gate_{branch}"], ac["tank"]) for branch in BRANCHES}


def whole_periods(end, frequency, settle, most):
    """Whole periods of `frequency` between `settle` and `end`, at most `most`; BenchError for fewer than LEAST_PERIODS."""
    count = min(most, math.floor((end - settle) * frequency * (1 + 1e-9)))
    if count < LEAST_PERIODS:
        raise BenchError(f"a run ending at {end:.3g} s holds {max(count, 0)} whole periods of {frequency / 1e6:.6g} MHz after "
                         f"{settle:.3g} s, fewer than {LEAST_PERIODS}")
    return count


def tone_amplitude(plot, positive, negative, frf, current=False):
    time = plot["time"].real
    kind = "i" if current else "v"
    signal = (plot[f"{kind}({positive})"] - plot[f"{kind}({negative})"]).real
    periods = whole_periods(time[-1], frf, SETTLE, RF_PERIODS)
    amplitude, _ = tone.amplitude(time, signal, frf, time[-1] - periods / frf, periods, 64)
    return amplitude


def sweep(folder, prefix, count, stage):
    """(input amplitudes, gains) of a level sweep, each point from its own raw file."""
    inputs, gains = [], []
    for index in range(count):
        plot = raw.last_plot(folder / f"{prefix}_{index}.raw", "transient")
        into, out = stage(plot)
        inputs.append(into)
        gains.append(out / into)
    return np.array(inputs), np.array(gains)


def alive(log, name):
    """True when the trim fused a code and every block draws half its typical current."""
    found = figures.figures(log)
    if found.get("trim_ok") != 1:
        print(f"model bench: the in-deck trim of the {name} run refused the part")
        return False
    currents = printed(log, list(typical.CURRENTS_MA))
    if low := typical.dead(currents):
        print(f"model bench: {', '.join(low)} under half of typical in the {name} run")
        return False
    return True


# the model's parameters

def block_run(folder, name):
    print(f"model bench: {name} block run", flush=True)
    return kit.run(bench_deck(folder, f"model_{name}.sp"), folder, name)


def parameters(folder, pool):
    """Block runs at this corner and sample, side by side on pool, turned into the model's parameters; None for a dead part."""
    (folder / "macro.spice").write_text(macro() + "\n")
    # the longest first, so that it starts at once
    runs = {name: pool.submit(block_run, folder, name) for name in sorted(BLOCK_RUNS, key=lambda name: name != "load")}
    print(f"model bench: iq block run over {len(IQ_SEEDS)} mismatch seeds", flush=True)
    spread = iq_spread(folder, pool)
    logs = {}
    for name in BLOCK_RUNS:
        logs[name] = runs[name].result()
        if not alive(logs[name], name):
            return None
    found = collect(folder, logs)
    found["iq_differences_db"] = [difference.result() for difference in spread]
    return found


def commuted(folder, branch, tlo):
    """Commuted transconductance: DC of the differential switch current over the gate amplitude at the LO frequency.

    Opposite RF phases are subtracted, so an offset of the part drops out.
    """
    currents, gates = [], []
    for index in range(len(RF_PHASES)):
        plot = raw.last_plot(folder / f"switching_{index}.raw", "transient")
        time = plot["time"].real
        periods = whole_periods(time[-1], 1 / tlo, SWITCHING_SETTLE, LO_PERIODS)
        start = time[-1] - periods * tlo
        difference = (plot[f"i(vs{branch}p)"] - plot[f"i(vs{branch}n)"]).real
        grid = np.linspace(start, time[-1], periods * 64, endpoint=False)
        currents.append(np.interp(grid, time, difference).mean())
        mixer = f"xdut.xmix_{branch}"
        gate = (plot[f"v({mixer}.gate_p)"] - plot[f"v({mixer}.gate_n)"]).real
        gates.append(tone.amplitude(time, gate, 1 / tlo, start, periods, 64)[0])
    in_phase = currents[0] - currents[2]
    quadrature = currents[1] - currents[3]
    return math.hypot(in_phase, quadrature) / 2 / np.mean(gates)


def switched_ratios(folder, tlo):
    """Pins to tank and tank to each gate at the LO frequency in the first switching run, as checks on the AC."""
    plot = raw.last_plot(folder / "switching_0.raw", "transient")
    time = plot["time"].real
    periods = whole_periods(time[-1], 1 / tlo, SWITCHING_SETTLE, LO_PERIODS)
    start = time[-1] - periods * tlo

    def amplitude(positive, negative):
        return tone.amplitude(time, (plot[f"v({positive})"] - plot[f"v({negative})"]).real, 1 / tlo, start, periods, 64)[0]

    tank = amplitude("xdut.lna_p", "xdut.lna_n")
    ratios = {"lna": tank / amplitude("rf_p", "rf_n")}
    for branch in BRANCHES:
        ratios[branch] = amplitude(f"xdut.xmix_{branch}.gate_p", f"xdut.xmix_{branch}.gate_n") / tank
    return ratios


def plateaus(path, tlo, settle):
    """(injected currents, {branch: differential IF}) at each level of the current probe in one raw file.

    Every level must hold for `settle` and LO_PERIODS LO periods after it; the IF is its mean over those periods.
    """
    plot = raw.last_plot(path, "transient")
    time = plot["time"].real
    probe = plot["v(if_dc_probe)"].real
    steady = np.abs(np.diff(probe)) <= 1e-9 * max(np.abs(probe).max(), 1e-15)
    edges = np.flatnonzero(np.diff(np.concatenate(([0], steady.astype(int), [0]))))
    currents, levels = [], {branch: [] for branch in BRANCHES}
    for first, last in zip(edges[::2], edges[1::2]):
        start, stop = time[first], time[last]
        if stop - start < settle + LO_PERIODS * tlo:
            raise BenchError(f"{Path(path).name} holds {probe[last] * 1e6:.4g} uA for {(stop - start) * 1e9:.3g} ns, "
                             f"too short to settle and hold {LO_PERIODS} LO periods")
        grid = np.linspace(stop - LO_PERIODS * tlo, stop, LO_PERIODS * 64, endpoint=False)
        currents.append(float(probe[last]))
        for branch in BRANCHES:
            difference = (plot[f"v(if_{branch}p)"] - plot[f"v(if_{branch}n)"]).real
            levels[branch].append(float(np.interp(grid, time, difference).mean()))
    if not currents:
        raise BenchError(f"{Path(path).name} holds no steady current")
    return np.array(currents), {branch: np.array(values) for branch, values in levels.items()}


ODD_TOLERANCE = 0.01


def switched_resistance(folder, branch, tlo):
    """Each IF output's resistance with the LO running, from the DC currents injected in opposite senses.

    The clipping run injects one sense only, so an IF offset over 1 % of the swing raises BenchError.
    """
    runs = [plateaus(folder / f"load_{index}.raw", tlo, LOAD_SETTLE) for index in range(2)]
    if any(len(currents) != 1 for currents, _ in runs):
        raise BenchError("a load run holds more than one level of current")
    (high_current, high), (low_current, low) = [(currents[0], levels[branch][0]) for currents, levels in runs]
    if not high_current > 0 > low_current:
        raise BenchError(f"the load runs inject {high_current:.3g} and {low_current:.3g} A, not a positive then a negative current")
    if abs(high + low) > ODD_TOLERANCE * abs(high - low):
        raise BenchError(f"the {branch} IF sits {(high + low) / 2 * 1e3:.3g} mV off centre against a swing of "
                         f"{(high - low) / 2 * 1e3:.3g} mV, so one sense of current cannot give its clipping")
    return (high - low) / 2 / (high_current - low_current)


def collect(folder, logs):
    """The model's parameters from the logs and raw files of the block runs."""
    drive = common_drive(logs)
    frf, tlo = drive["frf"], drive["tlo"]
    lna_log, mixer_log = logs["lna"], logs["mixer"]
    ac = phasors(lna_log, ["pins", "tank"] + [f"{kind}_{branch}" for kind in ("z_dc", "z_if") for branch in BRANCHES])
    divider = dividers(lna_log)
    if (count := run_count(logs["switching"], "switching", len(RF_PHASES))) != len(RF_PHASES):
        raise BenchError(f"the switching run reports {count} phases, not {len(RF_PHASES)}")
    run_count(logs["load"], "load", 2)

    # LNA from its level sweep
    def lna_stage(plot):
        return tone_amplitude(plot, "rf_p", "rf_n", frf), tone_amplitude(plot, "xdut.lna_p", "xdut.lna_n", frf)

    pins, lna_gains = sweep(folder, "lna", run_count(lna_log, "lna", 3), lna_stage)
    _, lna_k = model.cubic_fit(pins, lna_gains)
    found = {
        "drive": drive,
        "source_ohm": drive["vsrc_peak"] ** 2 / (8e-3 * 10 ** (drive["prf_dbm"] / 10)),
        "lna": {"gain": model.lna_gain(ac["tank"], ac["pins"]), "pins_ratio": abs(ac["pins"]), "k": lna_k,
                "sweep_pins_v": pins.tolist(), "sweep_gain": lna_gains.tolist()},
    }

    # IF clipping from the one-sense current steps
    clip_currents, clip_levels = plateaus(folder / "clip.raw", tlo, CLIP_SETTLE)

    # each mixer from its held AC, its level sweep, the switching runs and the load runs
    held = phasors(mixer_log, [f"gm_{branch}" for branch in BRANCHES])
    switched = switched_ratios(folder, tlo)
    found["lna"]["gain_switched"] = switched["lna"]
    mixer_count = run_count(mixer_log, "mixer", 3)
    for branch in BRANCHES:
        def mixer_stage(plot, branch=branch):
            mixer = f"xdut.xmix_{branch}"
            return (tone_amplitude(plot, f"{mixer}.gate_p", f"{mixer}.gate_n", frf),
                    tone_amplitude(plot, f"vs{branch}p", f"vs{branch}n", frf, current=True))

        gates, transconductances = sweep(folder, "mixer", mixer_count, mixer_stage)
        _, mixer_k = model.cubic_fit(gates, transconductances)
        gm_eff = abs(held[f"gm_{branch}"])
        found[f"mixer_{branch}"] = {
            "divider": divider[branch],
            "divider_switched": switched[branch],
            "gm_eff": gm_eff,
            "r_if": switched_resistance(folder, branch, tlo),
            "r_if_held": ac[f"z_dc_{branch}"].real,
            "c_if": model.if_capacitance(ac[f"z_if_{branch}"]),
            "z_if_ac": abs(ac[f"z_if_{branch}"]),
            "fundamental": model.switching_fundamental(commuted(folder, branch, tlo), gm_eff),
            "k": mixer_k,
            "if_clip": model.if_clip_level(clip_currents, clip_levels[branch]),
            "sweep_gate_v": gates.tolist(),
            "sweep_gm": transconductances.tolist(),
            "clip_currents_a": clip_currents.tolist(),
            "clip_levels_v": clip_levels[branch].tolist(),
        }
    return found


def report(found):
    """The parameter lines, one a figure."""
    lna = found["lna"]
    lines = {
        "lna_gain_db": 20 * math.log10(lna["gain"]),
        "lna_gain_switched_db": 20 * math.log10(lna["gain_switched"]),
        "pins_ratio": lna["pins_ratio"],
        "lna_k_per_v2": lna["k"],
        "source_ohm": found["source_ohm"],
        "lo_edge_ps": found["drive"]["tedge"] * 1e12,
    }
    if (a1db := model.amplitude_at_compression(lna["k"])) is not None:
        lines["lna_a1db_cubic_mv"] = a1db * 1e3
    if (swept := model.swept_compression(lna["sweep_pins_v"], lna["sweep_gain"])) is not None:
        lines["lna_a1db_swept_mv"] = swept * 1e3
    for branch in BRANCHES:
        mixer = found[f"mixer_{branch}"]
        tag = f"mixer_{branch}"
        lines |= {
            f"divider_{branch}_db": 20 * math.log10(mixer["divider"]),
            f"divider_{branch}_switched_db": 20 * math.log10(mixer["divider_switched"]),
            f"gm_eff_{branch}_ms": mixer["gm_eff"] * 1e3,
            f"r_if_{branch}_ohm": mixer["r_if"],
            f"r_if_held_{branch}_ohm": mixer["r_if_held"],
            f"c_if_{branch}_ff": mixer["c_if"] * 1e15,
            f"if_pole_{branch}_db": 20 * math.log10(model.if_impedance(mixer["r_if"], mixer["c_if"]) / mixer["r_if"]),
            f"lo_edge_{branch}_db": 20 * math.log10(mixer["fundamental"] / (4 / math.pi)),
            f"{tag}_gain_db": 20 * math.log10(model.chain(found, branch)[2]),
            f"{tag}_k_per_v2": mixer["k"],
            f"if_clip_{branch}_mv": mixer["if_clip"] * 1e3,
        }
        if (a1db := model.amplitude_at_compression(mixer["k"])) is not None:
            lines[f"{tag}_a1db_cubic_mv"] = a1db * 1e3
        if (swept := model.swept_compression(mixer["sweep_gate_v"], mixer["sweep_gm"])) is not None:
            lines[f"{tag}_a1db_swept_mv"] = swept * 1e3
    lines["gain_q_db"] = model.conversion_gain_db(*model.chain(found, "q"))
    differences = np.asarray(found["iq_differences_db"])
    lines["iq_mean_db"] = float(differences.mean())
    lines["iq_sigma_db"] = float(differences.std(ddof=1))
    lines["iq_imbalance_db"] = model.iq_imbalance_db(differences)
    if (cubic := model.cubic_p1db_dbm(found)) is not None:
        lines["p1db_cubic_dbm"] = cubic
    if (limit := model.if_limit_dbm(found)) is not None:
        lines["p1db_if_dbm"] = limit
    return lines


# the top transient

def transistor_gain(folder):
    """gain_i_db of the top transient on bench/top.sp; None for a part that the trim refused or a dead core."""
    print("model bench: top transient", flush=True)
    log = kit.run(bench_deck(folder, "top.sp"), folder, "top")
    path = folder / "top.raw"
    if re.search(r"in-deck trim refused the part", log) or not path.exists():
        print("model bench: the in-deck trim of the top run refused the part")
        return None
    plot = raw.last_plot(path, "transient")
    currents, _ = top_post.supply(plot)
    if low := typical.dead(currents):
        print(f"model bench: {', '.join(low)} under half of typical in the top run")
        return None
    printed = figures.figures(log)
    if missing := [name for name in ("frf", "flo") if name not in printed]:
        raise BenchError(f"the top run prints no {', '.join(missing)}")
    return top_post.measure(plot, tone.band(printed["frf"], printed["flo"]))["gain_i_db"]


def measure(folder, pool):
    """The bench's figures, its runs side by side on pool; None for a dead part or a refused trim."""
    top = pool.submit(transistor_gain, folder)
    found = parameters(folder, pool)
    if found is None:
        return None
    lines = report(found)
    for name, value in lines.items():
        print(f"{name} = {value:.6g}", flush=True)
    if "p1db_if_dbm" not in lines:
        print("model bench: the model's IF stays under its clipping level at every input level", flush=True)
    gain = model.gain_at_level_db(found, found["drive"]["prf_dbm"])
    p1db = model.p1db_dbm(found)
    (folder / "parameters.json").write_text(json.dumps(found, indent=1) + "\n")
    transistor = top.result()
    if transistor is None:
        return None
    return {"gain_db": gain, "gain_transistor_db": transistor, "gain_error_db": abs(gain - transistor), "p1db_dbm": p1db}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # one .spiceinit for the runs that go side by side, written before any of them starts
    if not os.environ.get("SPICE_USERINIT_DIR"):
        kit.spiceinit(folder)
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        try:
            lines = measure(folder, pool)
        except (kit.SimulationError, raw.RawError, tone.ToneError, model.ModelError, BenchError, KeyError) as error:
            # the runs not yet started are dropped; the pool waits for those running
            pool.shutdown(wait=False, cancel_futures=True)
            print(f"model bench: {error}", file=sys.stderr)
            return 1
        if lines is None:
            pool.shutdown(wait=False, cancel_futures=True)
            print("model bench: no figure")
            return 0
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
