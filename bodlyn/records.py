"""Recorded runs outside CI: the top bench's drive level and compression, the noise cascade, the dead-core benches,
the model bench against its Python-built decks, the drawn mixer's pin capacitances, the merged MOS junctions
and the image rejection with the LO running and with the RF at the image."""

import argparse
import cmath
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import figures, image, model, raw, sim_cost, tone

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
LEVELS_DBM = (-65, -71)
LEVEL_TOLERANCE_DB = 0.1
P1DB_LEVELS_DBM = (-65, -55, -50, -47, -44, -41, -38, -35, -32, -30)
COMPRESSION_DB = 1.0
NOISE_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CAP_SIDES_UM = (8.4, 8.55, 8.7, 8.85, 9.0, 9.4)
MATCH_CENTRE_TOLERANCE_DB = 0.2
MODEL_BASE = "3c603cf"
MODEL_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
MODEL_TOLERANCE_DB = 0.01
MODEL_RENAMED = {"p1db_dbm": "p1db_cubic_dbm"}
MODEL_SHOWN = ("gain_db", "lna_gain_db", "divider_i_db", "mixer_i_gain_db", "gm_eff_i_ms", "r_if_i_ohm", "p1db_dbm")
MODEL_LIMITS = ("if_clip_i_mv", "if_clip_q_mv", "p1db_cubic_dbm", "p1db_if_dbm", "p1db_dbm")
MODEL_JOBS = 2


def run(argv, cwd=ROOT):
    print("running:", " ".join(argv), flush=True)
    done = subprocess.run(argv, cwd=cwd, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def printed(path):
    return figures.figures(path.read_text(errors="replace")) if path.is_file() else {}


def level_check(out):
    """Top at -65 and -71 dBm at tt: the gain must agree within 0.1 dB, so -65 dBm is small-signal."""
    levels = ",".join(str(level) for level in LEVELS_DBM)
    argv = ["signoff", "sim", "signoff/bodlyn.toml", "top", "--corner", "tt", "--at", f"prf_dbm={levels}",
            "--out", str(out.relative_to(ROOT)), "-j", "2"]
    code, text = run(argv)
    gains = {}
    for level in LEVELS_DBM:
        found = [printed(path) for path in (out / "spec" / "top").glob(f"*prf_dbm*{level}*/post.log")]
        if len(found) != 1 or not {"gain_i_db", "gain_q_db"} <= found[0].keys():
            raise RuntimeError(f"no gain at {level} dBm; signoff sim exited {code}:\n{text}")
        gains[level] = found[0]
    passed, lines = compare_levels(gains)
    return passed, [f"Top bench drive level check at tt (every leaf extracted), run by `make level-check`: {' '.join(argv)}", "", *lines]


def compare_levels(gains):
    """(passed, lines): the I and Q gains at the two drive levels agree within the tolerance."""
    lines, worst = [], 0.0
    for branch in ("i", "q"):
        values = [gains[level][f"gain_{branch}_db"] for level in LEVELS_DBM]
        worst = max(worst, abs(values[0] - values[1]))
        lines.append(f"gain_{branch}_db: " + ", ".join(f"{value:.4f} dB at {level} dBm" for value, level in zip(values, LEVELS_DBM))
                     + f"; difference {abs(values[0] - values[1]):.4f} dB")
    passed = worst <= LEVEL_TOLERANCE_DB
    lines += ["", f"{'PASS' if passed else 'FAIL'}: largest difference {worst:.4f} dB against {LEVEL_TOLERANCE_DB} dB"]
    return passed, lines


def p1db(out):
    """Top at tt from -65 dBm up past compression: the input level where the gain is 1 dB under its small-signal value."""
    shutil.rmtree(out, ignore_errors=True)
    levels = ",".join(str(level) for level in P1DB_LEVELS_DBM)
    argv = ["signoff", "sim", "signoff/bodlyn.toml", "top", "--corner", "tt", "--at", f"prf_dbm={levels}",
            "--out", str(out.relative_to(ROOT)), "-j", "2"]
    code, text = run(argv)
    lines = [f"Transistor 1 dB compression of the top bench at tt (every leaf extracted), run by `make p1db`: {' '.join(argv)}",
             "", "| input (dBm) | gain_i_db | gain_q_db |", "|---|---|---|"]
    gains = sweep_gains(out / "spec" / "top")
    for level in P1DB_LEVELS_DBM:
        found = gains.get(float(level), {})
        cells = [f"{found[name]:.4f}" if name in found else "no figure" for name in ("gain_i_db", "gain_q_db")]
        lines.append(f"| {level} | {cells[0]} | {cells[1]} |")
    lines.append("")
    missing = [level for level in P1DB_LEVELS_DBM if not {"gain_i_db", "gain_q_db"} <= gains.get(float(level), {}).keys()]
    if missing:
        lines += [f"FAIL: no gain at {', '.join(f'{level} dBm' for level in missing)}; signoff sim exited {code}", "", text.strip()]
        return False, lines
    points = {}
    for branch in ("i", "q"):
        curve = {level: gains[float(level)][f"gain_{branch}_db"] for level in P1DB_LEVELS_DBM}
        try:
            points[branch], small = compression_point(curve)
            lines.append(f"gain_{branch}_db: {small:.4f} dB at {P1DB_LEVELS_DBM[0]} dBm, 1 dB under it at {points[branch]:.2f} dBm")
        except ValueError as error:
            lines.append(f"gain_{branch}_db: {error}")
    passed = len(points) == 2
    if passed:
        lines += ["", f"PASS: input 1 dB compression point {min(points.values()):.2f} dBm, the lesser of I and Q"]
    else:
        lines += ["", "FAIL: the sweep gives no compression point"]
    return passed, lines


def sweep_gains(folder):
    """{level in dBm: figures} of each top run under folder, from the level in the run's folder name."""
    gains = {}
    for log in folder.glob("*/post.log"):
        match = re.search(r"prf_dbm[=_](-?\d+(?:\.\d+)?)", log.parent.name)
        if match:
            gains[float(match[1])] = printed(log)
    return gains


def compression_point(curve, drop_db=COMPRESSION_DB):
    """(level, small-signal gain): the level where the gain first falls drop_db under its value at the lowest level.

    Interpolated linearly in dB between the two levels around the crossing. Raises ValueError for fewer than two
    levels, a gain that is not a finite number, or a sweep that never compresses.
    """
    if len(curve) < 2:
        raise ValueError(f"{len(curve)} levels, too few for a sweep")
    points = sorted((float(level), float(gain)) for level, gain in curve.items())
    if not all(math.isfinite(level) and math.isfinite(gain) for level, gain in points):
        raise ValueError("a level or gain is not a finite number")
    small = points[0][1]
    target = small - drop_db
    for (low, low_gain), (high, high_gain) in zip(points, points[1:]):
        if high_gain <= target:
            return low + (low_gain - target) / (low_gain - high_gain) * (high - low), small
    raise ValueError(f"never {drop_db} dB under {small:.4f} dB up to {points[-1][0]} dBm")


def noise_cascade(out):
    """The LNA noise bench and the held mixer at each corner, and the front end's cascaded NF."""
    shutil.rmtree(out, ignore_errors=True)
    argv = ["signoff", "sim", "signoff/bodlyn.toml", "noise", "mixer_noise", "--corner", ",".join(NOISE_CORNERS),
            "--out", str(out.relative_to(ROOT)), "-j", "1"]
    code, text = run(argv)
    lines = [f"Front end noise cascade (every leaf extracted), run by `make noise-estimate`: "
             f"{' '.join(argv)}", "",
             "The mixer's noise is an estimate. ngspice has no periodic noise analysis, so .noise runs on one mixer",
             "with its switches held, driven from the tank's real part. The held input-referred noise at the tank",
             "is read at 4.092 MHz and at 300 MHz, and the 300 MHz floor is scaled by pi/2 to the switching mixer,",
             "because at the IF the gate feed's noise and the flicker that commutation moves away dominate. The",
             "cascade is one channel's (I or Q): the source and the LNA count in the signal band, the image band",
             "being rejected after the IF, and the mixer's whole IF noise counts against that channel's gain.",
             "The NF is at the 290 K convention of the noise bench.", "",
             "| corner | LNA NF (dB) | held mixer at the IF (nV/rtHz) | held mixer floor (nV/rtHz) | mixer estimate (nV/rtHz) "
             "| LNA gain, pins to tank (dB) | source to pins (dB) | cascaded NF (dB) |", "|---|---|---|---|---|---|---|---|"]
    passed, failures = True, []
    for corner in NOISE_CORNERS:
        lna = printed(out / "spec" / "noise" / corner / "run.log")
        mixer = printed(out / "spec" / "mixer_noise" / corner / "run.log")
        try:
            row = cascade_row(lna, mixer)
        except (KeyError, ValueError) as error:
            passed = False
            failures.append(f"{corner}: {error}")
            lines.append(f"| {corner} | no figure | | | | | | |")
            continue
        lines.append(f"| {corner} | {row['nf_db']:.3f} | {row['held_if_nv']:.3f} | {row['held_nv']:.3f} | {row['mixer_nv']:.3f} "
                     f"| {row['lna_gain_db']:.3f} | {row['source_gain_db']:.3f} | {row['cascade_nf_db']:.3f} |")
    lines.append("")
    if passed:
        lines.append("PASS: a cascaded NF at every corner")
    else:
        lines += [f"FAIL: {failure}" for failure in failures] + [f"signoff sim exited {code}", "", text.strip()]
    return passed, lines


def cascade_row(lna, mixer):
    """One corner's figures and cascaded NF from the noise bench's and the mixer deck's printed figures."""
    needed = {"noise": (lna, ("nf_db", "lna_gain_db", "source_gain_db")), "mixer_noise": (mixer, ("held_if_nv", "held_nv"))}
    for bench, (found, names) in needed.items():
        if missing := [name for name in names if name not in found]:
            raise KeyError(f"{bench} printed no {', '.join(missing)}")
    row = {name: found[name] for found, names in needed.values() for name in names}
    row["mixer_nv"] = model.mixer_noise_nv(row["held_nv"])
    row["cascade_nf_db"] = model.cascade_nf_db(row["nf_db"], row["mixer_nv"], row["lna_gain_db"], row["source_gain_db"])
    return row


def merged_core(out, jobs=3):
    """match, noise and top at the four corners on the merged extraction and on signoff's own."""
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    own = out / "own.toml"
    own.write_text(sim_cost.own_extraction((ROOT / "signoff" / "bodlyn.toml").read_text()))
    runs, codes = {}, {}
    for name, config in (("merged", "signoff/bodlyn.toml"), ("own", str(own.relative_to(ROOT)))):
        runs[name] = argv = ["signoff", "sim", config, "match", "noise", "top", "--corner", ",".join(NOISE_CORNERS),
                             "--out", str((out / name).relative_to(ROOT)), "-j", str(jobs)]
        codes[name], _ = run(argv)
    lines = ["LNA core merged against signoff's own extraction (transistors), run by `make merged-check`:", "",
             *(f"    {' '.join(argv)}" for argv in runs.values()), "",
             "The merged netlist is build/pex/lna_core.spice from make layout (layout/extract.py); own.toml is",
             "signoff/bodlyn.toml without its extracted key, so signoff extracts the core itself. i_lna_ma is the",
             "LNA current at the match bench's operating point after the in-deck trim.", "",
             "| corner | netlist | s11_db | nf_db | gain_i_db | gain_q_db | i_lna_ma | trim_code |", "|---|---|---|---|---|---|---|---|"]
    names = (("match", "s11_db"), ("noise", "nf_db"), ("top", "gain_i_db"), ("top", "gain_q_db"), ("match", "i_lna_ma"),
             ("match", "trim_code"))
    passed, worst = True, {}
    for corner in NOISE_CORNERS:
        found = {}
        for name in runs:
            logs = {bench: printed(out / name / "spec" / bench / corner / "run.log") | printed(out / name / "spec" / bench / corner / "post.log")
                    for bench in ("match", "noise", "top")}
            found[name] = [logs[bench].get(figure) for bench, figure in names]
            cells = ["no figure" if value is None else f"{value:.4f}" if figure != "trim_code" else f"{value:.0f}"
                     for value, (_, figure) in zip(found[name], names)]
            lines.append(f"| {corner} | {name} | {' | '.join(cells)} |")
        if any(value is None for values in found.values() for value in values):
            passed = False
            continue
        for (bench, figure), merged, own_value in zip(names, found["merged"], found["own"]):
            move = abs(merged / own_value - 1) * 100 if figure == "i_lna_ma" else abs(merged - own_value)
            worst[figure] = max(worst.get(figure, 0.0), move)
    lines.append("")
    if passed:
        lines.append("Largest difference, merged against own, over the four corners: "
                     + ", ".join(f"{figure} {move:.4f}{' %' if figure == 'i_lna_ma' else ''}" for figure, move in worst.items()) + ".")
        lines += ["", "PASS: every figure on both netlists at the four corners"]
    else:
        lines += [f"FAIL: a figure is missing; signoff sim exited {codes}"]
    return passed, lines


def copy_tree(out):
    """A fresh copy of every file git tracks, as the working tree holds it, in out."""
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        (out / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, out / name)


def dead_core(out):
    """iq, cmfb and mixer_noise in a copy whose bias core is held off: none may print its figure."""
    copy_tree(out)
    patch = "tests/cases/core_held_off.patch"
    code, text = run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=out)
    if code:
        raise RuntimeError(f"{patch} does not apply:\n{text}")
    code, text = run(["make", "layout"], cwd=out)
    if code:
        raise RuntimeError(f"make layout failed in {out}:\n{text}")
    argv = ["signoff", "sim", "signoff/bodlyn.toml", "iq", "cmfb", "mixer_noise", "--corner", "tt", "--samples", "0",
            "--out", "sim", "-j", "1"]
    code, text = run(argv, cwd=out)
    lines = [f"Dead-core check at tt (every leaf extracted), run by `make dead-core`: tests/cases/core_held_off.patch "
             f"applied to a copy, make layout there, then {' '.join(argv)}", ""]
    passed = True
    for bench, figure in (("iq", "imbalance_db"), ("cmfb", "phase_margin_deg"), ("mixer_noise", "held_nv")):
        logs = sorted((out / "sim" / "spec" / bench).glob("*/run.log"))
        if not logs:
            raise RuntimeError(f"bench {bench} left no run log; signoff sim exited {code}:\n{text}")
        for log in logs:
            silent, line = judge_dead(printed(log), figure)
            passed &= silent
            lines.append(f"{bench} {log.parent.name}: {line}")
    lines += ["", f"{'PASS' if passed else 'FAIL'}: " + ("no figure from a dead core" if passed else "a dead core gave a figure")]
    return passed, lines


def judge_dead(values, figure):
    """(passed, line): a dead-core run printed its currents and not its figure."""
    currents = {name: value for name, value in values.items() if name.startswith("i_")}
    gave = figure in values
    line = ("currents " + ", ".join(f"{name} {value:.4g}" for name, value in currents.items()) if currents else "no currents printed") \
        + f"; {figure} " + (f"PRINTED {values[figure]:.4g}" if gave else "not printed")
    return bool(currents) and not gave, line


def set_cap_side(tree, side):
    """Draw and describe the PCSNIM caps at one side in a copy: the schematic and the layout script alike."""
    edits = ((tree / "ip" / "lna_core.spice", r"(XCex\d \S+ \S+ cap_cmim) w=\S+ l=\S+", rf"\g<1> w={side:g}u l={side:g}u", 2),
             (tree / "layout" / "lna_core.py", r"^CEX_SIDE = \S+$", f"CEX_SIDE = {side:g}", 1))
    for path, pattern, replacement, count in edits:
        text, made = re.subn(pattern, replacement, path.read_text(), flags=re.M)
        if made != count:
            raise RuntimeError(f"{path.relative_to(tree)}: {made} cap sizes found, not {count}")
        path.write_text(text)


def match_centre(out):
    """S11 at the four corners and the twelve crossings for each PCSNIM cap side, on the drawn core."""
    from . import crossings

    tree = out / "tree"
    copy_tree(tree)
    config = crossings.load(tree / "signoff" / "bodlyn.toml", tree)
    names = [corner["name"] for corner in config["corner"]] + [name for name, *_ in crossings.CROSSINGS]
    path = crossings.write_config(config, tree / "build" / "match_centre.toml")
    extra = [line for corner in config["corner"] for line in crossings.table("corner", corner, array=True)]
    path.write_text(path.read_text() + "\n" + "\n".join(extra))
    product = float(re.search(r"^CEX_SIDE = (\S+)$", (ROOT / "layout" / "lna_core.py").read_text(), re.M)[1])
    lines = [f"PCSNIM cap side against S11 at 1575.42 MHz on the drawn core ({crossings.netlists(config)}), run by "
             f"`make match-centre`: for each side, layout/lna_core.py and ip/lna_core.spice set to it in a copy, "
             f"`make layout`, then signoff sim {path.relative_to(tree)} match --corner {','.join(names)} --samples 0",
             "", "| side (um) | worst S11 (dB) | where | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    worst_by_side, failures = {}, []
    for side in CAP_SIDES_UM:
        set_cap_side(tree, side)
        code, text = run(["make", "layout"], cwd=tree)
        if code:
            failures.append(f"{side:g} um: make layout exited {code}")
            continue
        runs = out / f"side_{side:g}"
        code, text = run(["signoff", "sim", str(path.relative_to(tree)), "match", "--corner", ",".join(names),
                          "--samples", "0", "--out", str(runs), "-j", "2"], cwd=tree)
        found = {name: printed(runs / "spec" / "match" / name / "run.log").get("s11_db") for name in names}
        if missing := [name for name, value in found.items() if value is None]:
            failures.append(f"{side:g} um: no s11_db at {', '.join(missing)}; signoff sim exited {code}")
            continue
        where = max(found, key=found.get)
        worst_by_side[side] = found[where]
        lines.append(f"| {side:g} | {found[where]:.2f} | {where} | " + " | ".join(f"{found[name]:.1f}" for name in names) + " |")
    lines.append("")
    if failures or product not in worst_by_side:
        lines += [f"FAIL: {failure}" for failure in failures] or [f"FAIL: the product's side {product:g} um was not run"]
        return False, lines
    best = min(worst_by_side, key=worst_by_side.get)
    lines.append(f"The product draws {product:g} um: worst {worst_by_side[product]:.2f} dB; the least worst of the sweep is "
                 f"{worst_by_side[best]:.2f} dB at {best:g} um.")
    passed = worst_by_side[product] <= worst_by_side[best] + MATCH_CENTRE_TOLERANCE_DB
    lines.append(f"{'PASS' if passed else 'FAIL'}: the product's worst S11 is within {MATCH_CENTRE_TOLERANCE_DB} dB of the sweep's least")
    return passed, lines


def model_decks(out):
    """The model bench of MODEL_BASE against this commit's at each corner, both stopped before the top transient."""
    shutil.rmtree(out, ignore_errors=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    runs = {}
    for name, commit in (("old", MODEL_BASE), ("new", head)):
        copy = out / name
        copy.mkdir(parents=True)
        archive = subprocess.run(["git", "archive", commit], cwd=ROOT, capture_output=True, check=True).stdout
        subprocess.run(["tar", "-x", "-C", str(copy)], input=archive, check=True)
        without_top(copy / "bodlyn" / "model_bench.py")
        code, text = run(["make", "layout"], cwd=copy)
        if code:
            raise RuntimeError(f"the layout of {commit} failed:\n{text}")
        argv = ["signoff", "sim", "signoff/bodlyn.toml", "model", "--corner", ",".join(MODEL_CORNERS), "--out", "sim", "-j", str(MODEL_JOBS)]
        code, text = run(argv, cwd=copy)
        runs[name] = {corner: printed(copy / "sim" / "spec" / "model" / corner / "command.log") for corner in MODEL_CORNERS}
        runs[name]["exit"] = (code, text)
    lines = [f"Model bench of {MODEL_BASE} (decks built in Python) against {head} (decks in bench/), model parameters at each corner "
             "(schematic, core extracted), run by `make model-decks`: each commit in a copy whose model bench stops before the "
             f"top transient, then `signoff sim signoff/bodlyn.toml model --corner {','.join(MODEL_CORNERS)} -j {MODEL_JOBS}`.", "",
             f"Every parameter line of {MODEL_BASE} is compared; its p1db_dbm holds the cubic terms only and is compared with "
             f"p1db_cubic_dbm. Figures in dB or dBm must agree within {MODEL_TOLERANCE_DB} dB, other figures within "
             f"{MODEL_TOLERANCE_DB} dB as a ratio.", ""]
    passed = True
    for corner in MODEL_CORNERS:
        if not runs["old"][corner] or not runs["new"][corner]:
            passed = False
            for name in ("old", "new"):
                code, text = runs[name]["exit"]
                lines += [f"FAIL: {corner}: the {name} run printed no figures; signoff sim exited {code}", "", text.strip(), ""]
            continue
        rows, failures = compare_models(runs["old"][corner], runs["new"][corner])
        passed &= not failures
        worst = max(rows.values(), key=lambda row: row[2])
        lines += [f"{corner}: {len(rows)} figures, largest difference {worst[2]:.4f} dB ({max(rows, key=lambda name: rows[name][2])})", "",
                  "| figure | old | new | difference (dB) |", "|---|---|---|---|"]
        lines += [f"| {name} | {rows[name][0]:.6g} | {rows[name][1]:.6g} | {rows[name][2]:.4f} |" for name in MODEL_SHOWN if name in rows]
        lines += [""] + [f"FAIL: {corner}: {failure}" for failure in failures] + ([""] if failures else [])
    lines += ["IF clipping limit of the new model bench:", "", "| corner | " + " | ".join(MODEL_LIMITS) + " |",
              "|---" * (len(MODEL_LIMITS) + 1) + "|"]
    for corner in MODEL_CORNERS:
        found = runs["new"][corner]
        lines.append(f"| {corner} | " + " | ".join(f"{found[name]:.2f}" if name in found else "no figure" for name in MODEL_LIMITS) + " |")
    lines += ["", f"{'PASS' if passed else 'FAIL'}: " + ("every figure within the tolerance at every corner" if passed
                                                         else "a figure is missing or outside the tolerance")]
    return passed, lines


def without_top(path):
    """Make a copy's model bench skip its top transient, which the comparison leaves out."""
    text, count = re.subn(r'(def transistor_gain\(.*?\):\n    """.*?"""\n)', r"\1    return math.nan\n", path.read_text(), flags=re.S)
    if count != 1:
        raise RuntimeError(f"{path} holds no single transistor_gain to stop")
    path.write_text(text)


def compare_models(old, new):
    """({figure: (old, new, difference in dB)}, failures) over every figure that the old run printed."""
    rows, failures = {}, []
    for name, before in old.items():
        if name.startswith(("i_", "trim_", "gain_transistor", "gain_error")):
            continue
        after = new.get(MODEL_RENAMED.get(name, name))
        if after is None:
            failures.append(f"{name} missing from the new run")
            continue
        if name.endswith(("_db", "_dbm")):
            difference = abs(after - before)
        elif before * after > 0:
            difference = abs(20 * math.log10(after / before))
        else:
            failures.append(f"{name} changes sign or reaches zero, {before:.6g} against {after:.6g}")
            continue
        rows[name] = (before, after, difference)
        if difference > MODEL_TOLERANCE_DB:
            failures.append(f"{name} differs by {difference:.4f} dB, {before:.6g} against {after:.6g}")
    if not rows:
        failures.append("no figure to compare")
    return rows, failures


ATTEMPT_PATCHES = ("doc/records/p1db_attempt_1.patch", "doc/records/p1db_attempt_2.patch", "doc/records/p1db_attempt_3.patch")
ATTEMPT_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
ATTEMPT_BENCHES = ("model", "match", "noise", "mixer_noise", "iq", "cmfb")
ATTEMPT_SAMPLED = ("iq", "cmfb")
ATTEMPT_JOBS = 2
# fewer levels than make p1db, around the compression points that the designs reach
ATTEMPT_LEVELS_DBM = (-65, -50, -44, -41, -38, -35, -32, -29)
NF_GROWTH_DB = 0.2
STRETCH_ROWS = ("p1db", "trim_spread")
TT_ROWS = ("function_tt", "power")
ATTEMPT_ROWS = ("function_tt", "function", "gain", "power", "switch_headroom", "model_agreement", "nf", "s11", "lna_headroom",
                "iq_imbalance", "cmfb_stability", "cm_error")
MODEL_FIGURES = ("p1db_dbm", "p1db_cubic_dbm", "p1db_if_dbm", "gain_db", "gain_transistor_db")


def design_runs(tree):
    """The benches that a change to the mixer or the tank can move, and the transistor P1dB sweep, in a copy.

    (calls, outputs): signoff sim judges a row at every corner it is given, also a row that the specification holds at
    tt alone, so the top bench at tt runs in a call of its own, and TT_ROWS are read from that call only.
    """
    levels = ",".join(str(level) for level in ATTEMPT_LEVELS_DBM)
    others = [corner for corner in ATTEMPT_CORNERS if corner != "tt"]
    calls = (["signoff", "sim", "signoff/bodlyn.toml", *ATTEMPT_BENCHES, "--corner", ",".join(ATTEMPT_CORNERS),
              "--samples", "0", "--out", "sim", "-j", str(ATTEMPT_JOBS)],
             ["signoff", "sim", "signoff/bodlyn.toml", "top", "--corner", ",".join(others), "--out", "top", "-j", str(ATTEMPT_JOBS)],
             ["signoff", "sim", "signoff/bodlyn.toml", *ATTEMPT_SAMPLED, "top", "--corner", "tt", "--out", "tt", "-j", str(ATTEMPT_JOBS)],
             ["signoff", "sim", "signoff/bodlyn.toml", "top", "--corner", "tt", "--at", f"prf_dbm={levels}",
              "--out", "p1db", "-j", str(ATTEMPT_JOBS)])
    outputs = []
    for argv in calls:
        code, text = run(argv, cwd=tree)
        outputs.append(text)
        if code:
            print(f"signoff sim exited {code} in {tree.name}", flush=True)
    return calls, outputs


def design_figures(tree):
    """Model, top and noise cascade at each corner, and the transistor P1dB at tt, from a copy's runs."""
    figures_by_corner = {}
    for corner in ATTEMPT_CORNERS:
        found = {name: value for name, value in printed(tree / "sim" / "spec" / "model" / corner / "command.log").items()
                 if name in MODEL_FIGURES}
        top = printed(tree / ("tt" if corner == "tt" else "top") / "spec" / "top" / corner / "post.log")
        found |= {name: top[name] for name in ("gain_min_db", "sw_margin_v") if name in top}
        try:
            found["cascade_nf_db"] = cascade_row(printed(tree / "sim" / "spec" / "noise" / corner / "run.log"),
                                                 printed(tree / "sim" / "spec" / "mixer_noise" / corner / "run.log"))["cascade_nf_db"]
        except (KeyError, ValueError) as error:
            print(f"{tree.name} {corner}: no cascaded NF: {error}", flush=True)
        figures_by_corner[corner] = found
    gains = sweep_gains(tree / "p1db" / "spec" / "top")
    points = {}
    for branch in ("i", "q"):
        curve = {level: gains[level][f"gain_{branch}_db"] for level in gains if f"gain_{branch}_db" in gains[level]}
        if len(curve) == len(ATTEMPT_LEVELS_DBM):
            try:
                points[branch] = compression_point(curve)[0]
            except ValueError as error:
                print(f"{tree.name}: gain_{branch}_db: {error}", flush=True)
    return figures_by_corner, (min(points.values()) if len(points) == 2 else None)


def row_verdicts(text, skipped=()):
    """{row: (met, line)} from the row lines that signoff sim prints, but for skipped rows; of a row printed twice, the unmet line wins."""
    verdicts = {}
    for line in text.splitlines():
        if (match := re.match(r"row (\w+), ([^:]+):", line)) and match[1] not in skipped:
            met = match[2].startswith("met")
            if match[1] not in verdicts or (verdicts[match[1]][0] and not met):
                verdicts[match[1]] = (met, line)
    return verdicts


def keep_attempt(verdicts, nf_by_corner, product_nf_by_corner, rows=ATTEMPT_ROWS, corners=ATTEMPT_CORNERS):
    """(kept, reasons): every row that is not a stretch row met, and the cascaded NF at most NF_GROWTH_DB over the product's."""
    reasons = [f"row {name} not met" for name, (met, _) in verdicts.items() if not met and name not in STRETCH_ROWS]
    reasons += [f"row {name} not printed" for name in rows if name not in verdicts]
    for corner in corners:
        if corner not in nf_by_corner or corner not in product_nf_by_corner:
            reasons.append(f"no cascaded NF at {corner}")
            continue
        growth = nf_by_corner[corner] - product_nf_by_corner[corner]
        if growth > NF_GROWTH_DB:
            reasons.append(f"cascaded NF {growth:+.2f} dB at {corner}, over {NF_GROWTH_DB} dB")
    return not reasons, reasons


def cascade_nf(figures_by_corner):
    """{corner: cascaded NF} of a design, for the corners that gave one."""
    return {corner: found["cascade_nf_db"] for corner, found in figures_by_corner.items() if "cascade_nf_db" in found}


def cell(found, name, digits=2):
    return f"{found[name]:.{digits}f}" if name in found else "no figure"


def p1db_attempts(out):
    """The product and each P1dB attempt in a copy: model, rows, noise cascade and transistor P1dB."""
    shutil.rmtree(out, ignore_errors=True)
    designs = [("Product", None)] + [(f"Attempt {index}", patch) for index, patch in enumerate(ATTEMPT_PATCHES, 1)]
    # copy, patch and draw each design in turn, since layouts drawn side by side failed
    prepared = []
    for title, patch in designs:
        tree = out / title.lower().replace(" ", "_")
        print(f"p1db attempts: {title} in {tree.relative_to(ROOT)}", flush=True)
        copy_tree(tree)
        about = ["the product as committed"]
        if patch:
            code, text = run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=tree)
            if code:
                raise RuntimeError(f"{patch} does not apply:\n{text}")
            about = (ROOT / patch).read_text().split("\n\n")[0].splitlines()
        code, text = run(["make", "layout"], cwd=tree)
        if code:
            raise RuntimeError(f"make layout failed in {tree}:\n{text}")
        prepared.append((tree, about))

    def run_design(prepared_design):
        tree, about = prepared_design
        calls, outputs = design_runs(tree)
        figures_by_corner, transistor_p1db = design_figures(tree)
        verdicts = row_verdicts("\n".join(outputs[:2]), skipped=TT_ROWS)
        for name, verdict in row_verdicts(outputs[2]).items():
            if name not in verdicts or (verdicts[name][0] and not verdict[0]):
                verdicts[name] = verdict
        return calls, (tree, about, figures_by_corner, transistor_p1db, verdicts)

    # run the designs side by side, each with ATTEMPT_JOBS cores
    with ThreadPoolExecutor(len(designs)) as pool:
        done = list(pool.map(run_design, prepared))
    calls = done[0][0]
    results = {title: found for (title, _), (_, found) in zip(designs, done)}
    lines = ["Design attempts at the P1dB stretch row (the model, against its limit of -25 dBm), each beside the product, "
             "run by `make p1db-attempts`. Each design is a copy of the tree with its patch applied (patch -p1), in "
             f"{out.relative_to(ROOT)}/NAME, where `make layout` is run and then:", "",
             *(f"    {' '.join(argv)}" for argv in calls), "",
             "The first call gives the model (its P1dB is the lesser of the cubic and IF clipping limits) and the rows of the "
             "other benches at the four corners, the second the top bench away from tt, the third the top bench at tt and the "
             "rows over 30 mismatch samples there, the fourth the transistors' P1dB at tt (top "
             f"from {ATTEMPT_LEVELS_DBM[0]} to {ATTEMPT_LEVELS_DBM[-1]} dBm at {len(ATTEMPT_LEVELS_DBM)} levels). signoff sim judges every row at each corner it runs, also "
             f"the rows that the specification holds at tt alone ({', '.join(TT_ROWS)}), so those are read from the third call "
             "only. The cascaded NF is the noise estimate of `make noise-estimate` "
             "from the first call's noise and mixer_noise runs. Trim and start-up are not run, because no design changes the "
             "bias core, the trim mirror or the LNA current. Every figure is from the schematic with the LNA core extracted.", "",
             f"An attempt is kept only where every row holds at the four corners and its cascaded NF is at most {NF_GROWTH_DB} dB "
             "over the product's at each corner.", ""]
    product_nf = cascade_nf(results["Product"][2])
    best = []
    for title, (tree, about, figures_by_corner, transistor_p1db, verdicts) in results.items():
        lines += [f"## {title}", "", *about, "",
                  "| corner | model P1dB (dBm) | cubic limit (dBm) | IF limit (dBm) | model gain (dB) | top gain, lesser of I and Q (dB) "
                  "| switch margin (V) | cascaded NF (dB) | NF over the product (dB) |", "|---|---|---|---|---|---|---|---|---|"]
        for corner, found in figures_by_corner.items():
            growth = (f"{found['cascade_nf_db'] - product_nf[corner]:+.2f}"
                      if "cascade_nf_db" in found and corner in product_nf else "no figure")
            lines.append(f"| {corner} | {cell(found, 'p1db_dbm')} | {cell(found, 'p1db_cubic_dbm')} | {cell(found, 'p1db_if_dbm')} "
                         f"| {cell(found, 'gain_db')} | {cell(found, 'gain_min_db')} | {cell(found, 'sw_margin_v', 3)} "
                         f"| {cell(found, 'cascade_nf_db')} | {growth} |")
        lines += ["", "Transistors' P1dB at tt: " + (f"{transistor_p1db:.2f} dBm" if transistor_p1db is not None else "no figure")
                  + f" ({tree.relative_to(ROOT)}/p1db).", "", "Rows, as signoff sim judged them:", ""]
        lines += [f"    {line}" for _, line in verdicts.values()] or ["    no row printed"]
        lines.append("")
        model_p1db = [found["p1db_dbm"] for found in figures_by_corner.values() if "p1db_dbm" in found]
        if len(model_p1db) == len(ATTEMPT_CORNERS):
            best.append((min(model_p1db), title, transistor_p1db))
        if title != "Product":
            kept, reasons = keep_attempt(verdicts, cascade_nf(figures_by_corner), product_nf)
            lines += ["Kept: yes, every row holds and the cascaded NF stays within its margin." if kept
                      else "Kept: no: " + "; ".join(reasons) + ".", ""]
    lines.append("## Best figure")
    lines.append("")
    if len(best) != len(designs):
        lines.append("FAIL: a design gave no model P1dB at some corner, so no best figure is given.")
        return False, lines
    worst, title, transistor = max(best)
    lines.append(f"The best model P1dB, taken as its worst over the four corners, is {worst:.2f} dBm ({title}); "
                 f"the transistors give {transistor:.2f} dBm at tt for that design. The stretch row asks for -25 dBm, so it "
                 f"stays unmet by {-25 - worst:.1f} dB." if transistor is not None else
                 f"The best model P1dB, taken as its worst over the four corners, is {worst:.2f} dBm ({title}).")
    return True, lines


PIN_FIGURES = (("lo_p_on_ff", "lo_p, its switches held on"), ("lo_p_off_ff", "lo_p, its switches held off"),
               ("lo_n_on_ff", "lo_n, its switches held on"), ("lo_n_off_ff", "lo_n, its switches held off"),
               ("if_ff", "if_p and if_n, each, driven differentially"))


def pin_caps(out):
    """The drawn mixer's pin capacitances at the four corners, from its extraction."""
    shutil.rmtree(out, ignore_errors=True)
    argv = ["signoff", "sim", "signoff/mixer.toml", "pins", "--corner", ",".join(NOISE_CORNERS),
            "--out", str(out.relative_to(ROOT)), "-j", "2"]
    code, text = run(argv)
    found = {corner: printed(out / "spec" / "pins" / corner / "run.log") for corner in NOISE_CORNERS}
    lines = [f"Pin capacitances of the drawn mixer (every leaf extracted), "
             f"run by `make pin-caps`: {' '.join(argv)}", "",
             "Each LO pin is held high or low through 1 Mohm and driven by a unit AC current at 1571.328 MHz; its",
             "capacitance is the imaginary part of the pin's admittance over omega. The IF pair is driven",
             "differentially at 4.092 MHz, so that the common-mode loop stays out, and the figure is per pin to",
             "ground, with the loop's sense strings on the pins. The IF load of the bench is left off.", "",
             "| pin | " + " | ".join(NOISE_CORNERS) + " | largest |", "|---" * (len(NOISE_CORNERS) + 2) + "|"]
    passed = code == 0
    for name, title in PIN_FIGURES:
        values = [found[corner].get(name) for corner in NOISE_CORNERS]
        if None in values:
            passed = False
        cells = [f"{value:.1f} fF" if value is not None else "no figure" for value in values]
        largest = f"{max(values):.1f} fF" if None not in values else "no figure"
        lines.append(f"| {title} | " + " | ".join(cells) + f" | {largest} |")
    lines.append("")
    lines += ["PASS: every pin at every corner"] if passed else [f"FAIL: signoff sim exited {code} or a figure is missing", "", text.strip()]
    return passed, lines


L2_CONFIG = "signoff/bodlyn_l2.toml"
L2_BENCHES = ("match", "noise", "top")
L2_FIGURES = (("match", "s11_db"), ("noise", "nf_db"), ("match", "m1_vds_v"), ("top", "gain_i_db"), ("top", "gain_q_db"),
              ("top", "power_mw"), ("top", "sw_margin_v"), ("noise", "lna_gain_db"), ("match", "trim_code"))
L2_ROWS = ("function_tt", "function", "gain", "power", "switch_headroom", "nf", "s11", "lna_headroom")
MODEL_AGREEMENT_DB = 1.0


def band_of(log):
    """The band name that a run log's printed frf and flo give; ValueError when it gives none."""
    from . import tone

    found = printed(log)
    if not {"frf", "flo"} <= found.keys():
        raise ValueError(f"{log} prints no frf and flo")
    return tone.BANDS[tone.band(found["frf"], found["flo"])]


def l2_core(out):
    """The L2 rows on the L1 drawn core at the four corners, and whether every one holds."""
    shutil.rmtree(out, ignore_errors=True)
    others = [corner for corner in NOISE_CORNERS if corner != "tt"]
    calls = (["signoff", "sim", L2_CONFIG, *L2_BENCHES, "--corner", "tt", "--out", str((out / "tt").relative_to(ROOT)), "-j", "2"],
             ["signoff", "sim", L2_CONFIG, *L2_BENCHES, "--corner", ",".join(others), "--out", str((out / "other").relative_to(ROOT)),
              "-j", "2"])
    outputs = [run(argv) for argv in calls]
    lines = [f"L2 rows of {L2_CONFIG} on the L1 drawn core, LNA core and every other leaf extracted, run by `make l2-core`:", "",
             *(f"    {' '.join(argv)}" for argv in calls), "",
             "The core (ip/lna_core.spice, layout/lna_core.py) is the one drawn for L1, with its PCSNIM caps, and only the",
             "band file ip/band_l2.spice sets the off-chip network and the tank. signoff sim judges every row at each corner",
             f"it runs, so the rows held at tt alone ({', '.join(TT_ROWS)}) are read from the first call only. Each other",
             "row's line is the second call's, or the first call's where the row is missed at tt.", "",
             "| corner | " + " | ".join(figure for _, figure in L2_FIGURES) + " | band |", "|---|" + "---|" * (len(L2_FIGURES) + 1)]
    failures = []
    for corner in NOISE_CORNERS:
        folder = out / ("tt" if corner == "tt" else "other") / "spec"
        logs = {bench: printed(folder / bench / corner / "run.log") | printed(folder / bench / corner / "post.log") for bench in L2_BENCHES}
        cells = []
        for bench, figure in L2_FIGURES:
            value = logs[bench].get(figure)
            if value is None:
                failures.append(f"{corner}: {bench} printed no {figure}")
            cells.append("no figure" if value is None else f"{value:.0f}" if figure == "trim_code" else f"{value:.4f}")
        bands = set()
        for bench in L2_BENCHES:
            try:
                bands.add(band_of(folder / bench / corner / "run.log"))
            except (KeyError, ValueError) as error:
                failures.append(f"{corner}: {bench}: {error}")
        if bands != {"L2"}:
            failures.append(f"{corner}: the runs are at {', '.join(sorted(bands)) or 'no band'}, not L2 alone")
        lines.append(f"| {corner} | {' | '.join(cells)} | {', '.join(sorted(bands)) or 'none'} |")
    verdicts = row_verdicts(outputs[1][1], skipped=TT_ROWS)
    for name, verdict in row_verdicts(outputs[0][1]).items():
        if name not in verdicts or (verdicts[name][0] and not verdict[0]):
            verdicts[name] = verdict
    lines += ["", "Rows, as signoff sim judged them:", ""]
    lines += [f"    {verdicts[name][1]}" for name in L2_ROWS if name in verdicts]
    failures += [f"row {name} not printed" for name in L2_ROWS if name not in verdicts]
    missed = [name for name in L2_ROWS if name in verdicts and not verdicts[name][0]]
    lines.append("")
    if failures:
        lines += [f"FAIL: {failure}" for failure in failures]
        lines += [f"signoff sim exited {code}" for code, _ in outputs]
        return False, lines
    if missed:
        lines.append(f"The L1 drawn core misses {', '.join(missed)} at L2, so an L2 core with its own PCSNIM caps is needed.")
        return False, lines
    lines.append("PASS: every L2 row holds at the four corners on the L1 drawn core, so no L2 core is drawn.")
    return True, lines


def model_l2(out):
    """The model bench at L2 at the four corners: the model's conversion gain against the top transient's."""
    shutil.rmtree(out, ignore_errors=True)
    argv = ["signoff", "sim", "signoff/bodlyn.toml", "model", "--corner", ",".join(MODEL_CORNERS), "--at", "band=2",
            "--out", str(out.relative_to(ROOT)), "-j", str(MODEL_JOBS)]
    code, text = run(argv)
    return model_l2_lines(out, argv, code, text)


def model_l2_lines(out, argv, code, text):
    """(passed, lines) of the record, from the model bench's run folders at L2."""
    lines = [f"Model against transistors at L2 (every leaf extracted), run by `make model-l2`: {' '.join(argv)}", "",
             "The model bench of signoff/bodlyn.toml runs with band 2 set in every deck it builds, so its block runs, its",
             "parameters and its top transient are all at 1227.60 MHz. The band of each run is read from the frf and flo",
             f"that its block runs print. Agreement is judged at the L1 row's limit of {MODEL_AGREEMENT_DB} dB.", "",
             "| corner | model gain (dB) | transistor gain (dB) | difference (dB) | LNA, pins to tank (dB) | divider I (dB) "
             "| mixer I (dB) | model P1dB (dBm) | band |", "|---|---|---|---|---|---|---|---|---|"]
    names = ("gain_db", "gain_transistor_db", "gain_error_db", "lna_gain_db", "divider_i_db", "mixer_i_gain_db", "p1db_dbm")
    failures, worst = [], None
    for corner in MODEL_CORNERS:
        folders = sorted((out / "spec" / "model").glob(f"{corner}*"))
        if len(folders) != 1:
            failures.append(f"{corner}: {len(folders)} run folders, not one")
            lines.append(f"| {corner} |" + " no figure |" * (len(names) + 1))
            continue
        found = printed(folders[0] / "command.log")
        try:
            bands = {band_of(folders[0] / f"{block}.log") for block in ("lna", "mixer", "switching", "load", "top")}
        except (KeyError, ValueError) as error:
            bands = set()
            failures.append(f"{corner}: {error}")
        if bands != {"L2"}:
            failures.append(f"{corner}: the runs are at {', '.join(sorted(bands)) or 'no band'}, not L2 alone")
        if missing := [name for name in names if name not in found]:
            failures.append(f"{corner}: no {', '.join(missing)}")
        elif worst is None or found["gain_error_db"] > worst[0]:
            worst = (found["gain_error_db"], corner)
        lines.append(f"| {corner} | " + " | ".join(f"{found[name]:.3f}" if name in found else "no figure" for name in names)
                     + f" | {', '.join(sorted(bands)) or 'none'} |")
    lines.append("")
    if failures:
        lines += [f"FAIL: {failure}" for failure in failures] + [f"signoff sim exited {code}", "", text.strip()]
        return False, lines
    passed = worst[0] <= MODEL_AGREEMENT_DB
    lines.append(f"{'PASS' if passed else 'FAIL'}: the model and the transistors differ by at most {worst[0]:.3f} dB ({worst[1]}), "
                 f"against {MODEL_AGREEMENT_DB} dB")
    return passed, lines


AREAS_BASE = "2647d8c"
AREAS_ROWS = (("gain", "gain, I (dB)"), ("switch_headroom", "switch margin (V)"), ("s11", "S11 (dB)"), ("nf", "NF (dB)"))


def load_extract():
    """layout/extract.py as a module, for its netlist readers."""
    import importlib.util

    spec = importlib.util.spec_from_file_location("extract", ROOT / "layout" / "extract.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def area_moves(before, after, rows=AREAS_ROWS, corners=NOISE_CORNERS):
    """Markdown lines: each named row at each corner before and after, and its move; refused if a run lacks one."""
    lines = ["| row | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for row, title in rows:
        cells = []
        for corner in corners:
            if (row, corner) not in before or (row, corner) not in after:
                raise KeyError(f"row {row} at {corner} is not in both runs")
            old, new = before[row, corner][0], after[row, corner][0]
            cells.append(f"{old:.4g} -> {new:.4g} ({new - old:+.3g})")
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    return lines


def bare_sources(text, cell, extract):
    """(lines with as=0, MOS lines) of a cell's netlist, shorted dummies left out."""
    devices = [(nets, parameters) for _, nets, _, parameters in extract.transistors(text, cell) if len(set(nets)) > 1]
    bare = sum(extract.size(parameters, "as", cell) == 0 for _, parameters in devices)
    return bare, len(devices)


def unmet_rows(run):
    """[(row, worst, where, status)] of each row that a signoff sim table gives as other than met; refused if garbled."""
    path = Path(run) / "spec" / "table.md"
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    head = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if not {"Row", "Worst", "Unit", "Where", "Status"} <= set(head) or len(lines) < 3:
        raise ValueError(f"{path} is not a table of rows with their status")
    found = []
    for line in lines[2:]:
        words = [cell.strip() for cell in line.strip("|").split("|")]
        cells = dict(zip(head, words))
        if len(words) != len(head) or not cells["Status"]:
            raise ValueError(f"{path}: garbled line {line!r}")
        if cells["Status"] != "met":
            found.append((cells["Row"], f"{cells['Worst']} {cells['Unit']}", cells["Where"], cells["Status"]))
    return found


def merged_areas(out):
    """top, match and noise at the four corners with each merged MOS keeping one finger's junctions, then with their sum."""
    from . import moves

    extract = load_extract()
    shutil.rmtree(out, ignore_errors=True)
    kept = out / "pex_kept"
    kept.mkdir(parents=True)

    # Extract the same GDS with the script that kept one finger's junctions
    script = out / "extract_kept.py"
    script.write_text(subprocess.run(["git", "show", f"{AREAS_BASE}:layout/extract.py"], cwd=ROOT, capture_output=True,
                                     text=True, check=True).stdout)
    text = (ROOT / "signoff" / "bodlyn.toml").read_text()
    cells = re.findall(r'(?m)^extracted = "build/pex/(\w+)\.spice"$', text)
    if len(cells) != 5:
        raise RuntimeError(f"signoff/bodlyn.toml names {len(cells)} extracted netlists in build/pex, not 5")
    for cell in cells:
        code, log = run([sys.executable, str(script), f"build/gds/{cell}.gds", "--out", str(kept / f"{cell}.spice")])
        if code:
            raise RuntimeError(f"the extraction of {AREAS_BASE} failed on {cell}:\n{log}")
    config = out / "kept.toml"
    config.write_text(text.replace('extracted = "build/pex/', f'extracted = "{kept.relative_to(ROOT)}/'))

    # Run both, one after the other
    argvs, codes = {}, {}
    for name, path in (("kept", config.relative_to(ROOT)), ("summed", "signoff/bodlyn.toml")):
        argvs[name] = ["signoff", "sim", str(path), "top", "match", "noise", "--corner", ",".join(NOISE_CORNERS),
                       "--out", str((out / name).relative_to(ROOT)), "-j", "2"]
        codes[name], _ = run(argvs[name])

    lines = ["Junctions of the merged MOS summed over their fingers: the macro's rows before and after, written by "
             "python3 -m bodlyn.records merged_areas (`make merged-areas`), every leaf extracted:", "",
             *(f"    {' '.join(argv)}" for argv in argvs.values()), "",
             f"Before, each leaf is extracted from the same GDS by layout/extract.py of commit {AREAS_BASE}, which keeps",
             "the junctions (ad, as, pd, ps) that Magic writes on the merged line. After, make layout gives each",
             "merged line the sum over its fingers divided by its M. Only the junctions differ between the two",
             "netlists. signoff sim exited " + ", ".join(f"{codes[name]} ({name})" for name in argvs) + ".", ""]

    # Junctions net by net
    bare = [bare_sources((kept / f"{cell}.spice").read_text(), cell, extract) for cell in cells]
    lines += [f"Before, {sum(count for count, _ in bare)} of {sum(total for _, total in bare)} MOS lines (shorted "
              "dummies left out) carry as=0, on which the kit's MOS ignores ad, pd and ps and estimates all four",
              "from w. After, such a source gets 1e-6 um2, so the extracted junctions stand.", "",
              "Drain and source area on each net that moved by more than 1 %, M times each line's, shorted dummies",
              "left out:", "", "| leaf | net | before (um2) | after (um2) |", "|---|---|---|---|"]
    for cell in cells:
        before = extract.junction_totals((kept / f"{cell}.spice").read_text(), cell)
        after = extract.junction_totals((ROOT / "build" / "pex" / f"{cell}.spice").read_text(), cell)
        if before.keys() != after.keys():
            raise RuntimeError(f"{cell}: the two extractions put junctions on different nets")
        lines += [f"| {cell} | {net} | {before[net]:.3f} | {after[net]:.3f} |" for net in sorted(before)
                  if abs(after[net] - before[net]) > 0.01 * max(before[net], after[net])]

    # The four rows at each corner, then every row of the three benches
    try:
        before, after = moves.rows_by_place(out / "kept"), moves.rows_by_place(out / "summed")
        focus = area_moves(before, after)
        table, marked = moves.row_table(out / "kept", out / "summed")
    except (OSError, KeyError, ValueError) as error:
        return False, lines + ["", f"FAIL: {error}"]
    lines += ["", "Gain, switch margin, S11 and NF at each corner, before -> after (move):", "", *focus, "",
              "Every row of the top, match and noise benches at each corner:", "", *table, ""]
    lines += ([f"- {row} at {where}: {move:+.4g} {unit}, over its line" for row, where, move, unit in marked]
              or ["No row moved by more than 0.3 dB, 10 mV or 1 %."])

    # Summing must leave every verdict of signoff sim where it was
    try:
        unmet = {name: unmet_rows(out / name) for name in argvs}
    except (OSError, ValueError) as error:
        return False, lines + ["", f"FAIL: {error}"]
    lines += ["", "Rows that signoff sim gives as not met, with the worst place (it judges every row at each corner",
              "named on its command line, a row held to typical as well):", ""]
    lines += [f"- {name}: {row}, {worst} at {where}, {status}" for name in argvs for row, worst, where, status in unmet[name]]
    lines += [f"- {name}: none" for name in argvs if not unmet[name]]
    verdicts = {name: {(row, status) for row, _, _, status in unmet[name]} for name in argvs}
    passed = verdicts["kept"] == verdicts["summed"]
    lines += ["", "PASS: every row in both runs, and summing changed no verdict of signoff sim" if passed else
              "FAIL: summing changed the verdict of a row"]

IRR_TOLERANCE_DB = 1.0
IRR_SAMPLES = 30
IRR_JOBS = 6
# The running deck's LO starts with Q's switches the other way round, so only the I side and the
# core are held alike at both operating points.
IRR_CURRENTS = ("i_mix_i_ma", "i_cmfb_i_ma", "i_bias_ma")
IRR_CURRENT_TOLERANCE = 1e-5
IRR_CONFIG = """# I/Q pair with the LO running: the configuration of a recorded run, not a sign-off
include = "signoff/bodlyn.toml"
name = "irr_transient"

[[bench]]
name = "iq_transient"
deck = "bench/iq_transient.sp"
post = "python3 -m bodlyn.image"
minutes = 30

[[spec]]
name = "irr_transient"
figure = "iq_transient.irr_db"
min = 35
unit = "dB"
samples = {samples}
about = "Image rejection with the LO running over fixed-seed mismatch samples at typical (transistors)"
"""


def irr_transient(out):
    """The iq bench and the LO-running I/Q pair over the same mismatch samples at tt: the worst irr_db of the samples must agree within 1 dB."""
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    config = out / "irr_transient.toml"
    config.write_text(IRR_CONFIG.format(samples=IRR_SAMPLES))
    argv = ["signoff", "sim", str(config.relative_to(ROOT)), "iq", "iq_transient", "--corner", "tt",
            "--samples", str(IRR_SAMPLES), "--out", str((out / "sim").relative_to(ROOT)), "-j", str(IRR_JOBS)]
    started = time.monotonic()
    code, text = run(argv)
    return irr_lines(out, config, argv, code, text, time.monotonic() - started)


def irr_lines(out, config, argv, code, text, wall):
    """(passed, lines) of the record, from the run folders of make irr-transient."""
    held = {log.parent.name: printed(log) for log in (out / "sim" / "spec" / "iq").glob("*/run.log")}
    running = {log.parent.name: printed(log) | printed(log.parent / "post.log")
               for log in (out / "sim" / "spec" / "iq_transient").glob("*/run.log")}
    for name, found in held.items():
        if {"chan_i_db", "chan_q_db", "chan_i_deg", "chan_q_deg"} <= found.keys():
            found["q_gain_db"] = found["chan_q_db"] - found["chan_i_db"]
            found["q_phase_deg"] = (found["chan_q_deg"] - found["chan_i_deg"] + 180) % 360 - 180
    for name, found in running.items():
        try:
            plot = raw.last_plot(out / "sim" / "spec" / "iq_transient" / name / image.RAW, "transient")
            band = tone.band(found["frf"], found["flo"])
            found["q_gain_db"], found["q_phase_deg"] = image.q_error(plot, band, image.last_periods(plot))
        except (KeyError, ValueError) as error:
            print(f"irr transient {name}: no gain and phase error: {error}", flush=True)
    passed, lines = compare_irr(held, running)
    seconds = [sim_cost.rusage((out / "sim" / "spec" / "iq_transient" / name / "run.log").read_text(errors="replace"))
               .get("analysis_s") for name in running]
    cost = (f"ngspice's total analysis time over the {len(seconds)} transients: {sum(seconds):.0f} core-seconds "
            f"(one thread each, {IRR_JOBS} at once); the whole call took {wall:.0f} s of wall time."
            if seconds and None not in seconds else "ngspice printed no analysis time for some transient.")
    head = [f"Image rejection with the switches held (iq bench) against the LO running (bench/iq_transient.sp), "
            f"{IRR_SAMPLES} fixed-seed mismatch samples at tt, every leaf extracted, run by `make irr-transient`:", "",
            f"    {' '.join(argv)}", "",
            f"{config.relative_to(ROOT)} is written by the target: signoff/bodlyn.toml with the transient bench and a "
            "row over the samples, so that signoff draws the same seeds for both benches. Both decks include "
            "bench/iq_circuit.spice, so each seed draws the same devices in the same order. To show it, the I mixer's, "
            "the I loop's and the core's currents at the two operating points are compared (within 1e-5); the Q "
            "side is left out, because the running LO starts with Q's switches the other way round. The transient's "
            "irr_db is |W| / |U| over its last IF period (bodlyn/image.py). The Q error is Q's gain and phase against "
            "jI: from chan_q over chan_i for the held bench, and from the last IF period's phasors for the "
            "running one.", "", cost, ""]
    tail = [] if code == 0 else ["", f"signoff sim exited {code}:", "", text.strip()]
    return passed, head + lines + tail


def compare_irr(held, running, tolerance=IRR_TOLERANCE_DB):
    """(passed, lines): per-sample table of both irr_db figures. The verdict is on the row's figure, the worst of the
    samples from each bench, which must agree within the tolerance; every sample must give both figures, with the same
    currents. A sample whose two figures are further apart is listed as a miss with the gap between the two Q errors,
    the error vector that one bench sees and the other does not."""
    lines = ["| sample | held irr_db | running irr_db | difference (dB) | held Q error (dB, deg) | running Q error (dB, deg) "
             "| Q error gap (dB re the wanted) | currents agree |", "|---|---|---|---|---|---|---|---|"]
    failures, misses, worst = [], [], None
    for name in sorted(set(held) | set(running), key=sample_order):
        pair = [found.get(name, {}).get("irr_db") for found in (held, running)]
        currents = [[found.get(name, {}).get(current) for current in IRR_CURRENTS] for found in (held, running)]
        same = None not in currents[0] + currents[1] and all(
            math.isclose(a, b, rel_tol=IRR_CURRENT_TOLERANCE) for a, b in zip(*currents))
        errors = [error_cell(found.get(name, {})) for found in (held, running)]
        gap = cell_value(error_gap_db(held.get(name, {}), running.get(name, {})))
        if None in pair:
            failures.append(f"{name}: no irr_db from the {'held' if pair[0] is None else 'running'} bench")
            lines.append(f"| {name} | {cell_value(pair[0])} | {cell_value(pair[1])} | no figure | {errors[0]} | {errors[1]} "
                         f"| {gap} | {'yes' if same else 'no'} |")
            continue
        difference = abs(pair[1] - pair[0])
        if worst is None or difference > worst[0]:
            worst = (difference, name)
        if not same:
            failures.append(f"{name}: the two benches' block currents differ, so the draws are not the same")
        if difference > tolerance:
            misses.append(f"{name}: {difference:.2f} dB apart at held {pair[0]:.2f} dB, Q error gap {gap} dB re the wanted")
        lines.append(f"| {name} | {pair[0]:.2f} | {pair[1]:.2f} | {difference:.2f} | {errors[0]} | {errors[1]} "
                     f"| {gap} | {'yes' if same else 'no'} |")
    count = len([name for name in held if name in running])
    if count < IRR_SAMPLES:
        failures.append(f"{count} samples with both figures, not {IRR_SAMPLES}")
    lines.append("")
    lowest = {}
    for title, found in (("held", held), ("running", running)):
        figures = [(found[name]["irr_db"], name) for name in sorted(found, key=sample_order) if found[name].get("irr_db") is not None]
        if figures:
            lowest[title] = min(figures, key=lambda figure: figure[0])
    if worst is not None:
        lines.append(f"Worst per-sample difference {worst[0]:.2f} dB ({worst[1]}); worst of the samples: " +
                     ", ".join(f"{title} {value:.2f} dB ({name})" for title, (value, name) in lowest.items()) + ".")
        lines.append("")
    if len(lowest) == 2:
        gap = abs(lowest["held"][0] - lowest["running"][0])
        if gap > tolerance:
            failures.append(f"the worst of the samples is {gap:.2f} dB apart between the two benches")
    else:
        failures.append("no irr_db figure from the " + " or the ".join(title for title in ("held", "running") if title not in lowest) + " bench")
    lines += [f"MISS: {miss}" for miss in misses]
    lines += [f"FAIL: {failure}" for failure in failures] or [
        f"PASS: the worst of the {count} samples agrees within {tolerance} dB between the two benches"
        + (f"; {len(misses)} samples are further apart, listed as misses above" if misses else
           f"; every sample within {tolerance} dB")]
    return not failures, lines


def sample_order(name):
    """Sort key that puts tt_sample_2 before tt_sample_10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def error_gap_db(held, running):
    """|g_r e^(j phi_r) - g_h e^(j phi_h)| / 2 in dB: the part of the image vector, relative to the wanted, that the
    two benches' Q errors do not share; None without both errors."""
    try:
        vectors = [cmath.rect(10 ** (found["q_gain_db"] / 20), math.radians(found["q_phase_deg"])) for found in (held, running)]
    except KeyError:
        return None
    gap = abs(vectors[1] - vectors[0]) / 2
    return 20 * math.log10(gap) if gap > 0 else float("-inf")


def error_cell(found):
    """Q's gain and phase error against jI, as a table cell."""
    if "q_gain_db" not in found or "q_phase_deg" not in found:
        return "no figure"
    return f"{found['q_gain_db']:+.4f}, {found['q_phase_deg']:+.3f}"


def cell_value(value):
    return "no figure" if value is None else f"{value:.2f}"


IMAGE_RF = "1567.236e6"
IMAGE_LIMIT_DB = -35


def image_tone(out):
    """Top at tt with the RF at the image: no gain figure, and irr_db of the IF pair at most -35 dB."""
    argv = ["signoff", "sim", "signoff/bodlyn.toml", "top", "--corner", "tt", "--at", f"frf={IMAGE_RF}",
            "--out", str(out.relative_to(ROOT))]
    code, text = run(argv)
    runs = sorted((out / "spec" / "top").glob("*/top.raw"))
    if len(runs) != 1:
        return False, [f"FAIL: {len(runs)} top raw files under {out.relative_to(ROOT)}; signoff sim exited {code}", "", text.strip()]
    folder = runs[0].parent
    frf, flo = image.printed_band(folder / "run.log")
    image.image_band(frf, flo)
    posted = printed(folder / "post.log")
    plot = raw.last_plot(runs[0], "transient")
    found = image.measure(plot, round(frf / tone.F_IF), image.last_periods(plot))
    gains = sorted(name for name in posted if name.startswith("gain"))
    lines = ["Top transient at tt with the RF at the image (383 f_IF), every leaf extracted, run by `make image-tone`:", "",
             f"    {' '.join(argv)}", "",
             f"The deck printed frf = {frf:.7g} Hz and flo = {flo:.7g} Hz. bodlyn/image.py reads "
             f"{folder.relative_to(ROOT)}/top.raw over its last IF period.", "",
             "| figure | value |", "|---|---|",
             f"| I - jQ at +f_IF, W (mV) | {found['wanted_mv']:.4g} |",
             f"| I + jQ at +f_IF, U (mV) | {found['image_mv']:.4g} |",
             f"| irr_db = 20 log10 (W / U) | {found['irr_db']:.2f} |", "",
             "The top post step printed " + ("no gain figure." if not gains else f"{', '.join(gains)}."), ""]
    passed = found["irr_db"] <= IMAGE_LIMIT_DB and not gains
    lines.append(f"PASS: irr_db at most {IMAGE_LIMIT_DB} dB and no gain figure" if passed else
                 f"FAIL: irr_db {found['irr_db']:.2f} dB against at most {IMAGE_LIMIT_DB} dB"
                 + (f", and the post step printed {', '.join(gains)}" if gains else ""))
    return passed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("level_check", "dead_core", "p1db", "noise_cascade", "match_centre", "model_decks",
                                           "merged_core", "p1db_attempts", "pin_caps", "l2_core", "model_l2", "merged_areas",
                                           "irr_transient", "image_tone"))
    parser.add_argument("--jobs", type=int, default=3, help="cores for merged_core's runs")
    args = parser.parse_args(argv)
    out = ROOT / "build" / args.record
    if args.record == "merged_core":
        passed, lines = merged_core(out, args.jobs)
    else:
        passed, lines = {"level_check": level_check, "dead_core": dead_core, "p1db": p1db, "noise_cascade": noise_cascade,
                         "match_centre": match_centre, "model_decks": model_decks, "p1db_attempts": p1db_attempts,
                         "pin_caps": pin_caps, "l2_core": l2_core, "model_l2": model_l2, "merged_areas": merged_areas,
                         "irr_transient": irr_transient, "image_tone": image_tone}[args.record](out)
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / f"{args.record}.txt"
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"recorded in {path.relative_to(ROOT)}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
