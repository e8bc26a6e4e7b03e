"""Top transient cost"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import figures, raw, tone, top_post

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "sim_cost"
RECORD = ROOT / "doc" / "records" / "sim_cost.txt"
OLD_COMMIT = "3c603cf"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RUSAGE = "rusage time tranpoints accept rejected trantime"


@dataclass(frozen=True)
class Deck:
    """A top deck: the old one from git, or bench/top.sp with its own transient lines."""

    name: str
    tran: str = ""
    options: str = ""
    old: bool = False
    periods: int = 1

    def text(self):
        if self.old:
            return old_deck(self.tran)
        return current_deck(self.tran, self.options)


@dataclass(frozen=True)
class Side:
    """One timed run: a deck on a core at some corners."""

    name: str
    deck: Deck
    core: str
    corners: tuple = ("tt",)
    cores: int = 1


@dataclass(frozen=True)
class Stage:
    name: str
    about: str
    sides: tuple = field(default_factory=tuple)


def git_show(commit, path):
    return subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def rooted_includes(text):
    """Make every .include of a deck under bench/ relative to the project's root."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {os.path.normpath('bench/' + words[1].strip(chr(34)))}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def old_deck(tran=""):
    """The top deck as it stood at OLD_COMMIT, with ngspice's counts printed after its transient."""
    text = rooted_includes(git_show(OLD_COMMIT, "bench/top.sp"))
    lines = []
    for line in text.splitlines():
        if tran and re.match(r"\s*tran\s", line):
            line = f"  {tran}"
        lines.append(line)
        if re.match(r"\s*write\s+top\.raw", line):
            lines.append(f"  {RUSAGE}")
    return "\n".join(lines) + "\n"


def current_deck(tran="", options=""):
    """bench/top.sp with its transient and option lines replaced where given; a new transient drops the deck's own options."""
    text = rooted_includes((ROOT / "bench" / "top.sp").read_text())
    lines = []
    for line in text.splitlines():
        indent = line[: len(line) - len(line.lstrip())]
        if tran and re.match(r"\s*option\s", line):
            continue
        if tran and re.match(r"\s*tran\s", line):
            lines += [f"{indent}{option}" for option in options.split(";") if option.strip()]
            line = f"{indent}{tran}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def own_extraction(text):
    """A configuration's text without its extracted keys, so that signoff extracts the drawn core itself."""
    if not re.search(r"(?m)^extracted\s*=", text):
        raise RuntimeError("the configuration names no extracted netlist")
    return re.sub(r"(?m)^extracted\s*=.*\n", "", text)


def configuration(deck_path, periods, core):
    """signoff/bodlyn.toml with the top bench on the given deck; signoff's own extraction of lna_core for core 'signoff'."""
    text = (ROOT / "signoff" / "bodlyn.toml").read_text()
    if core == "signoff":
        text = own_extraction(text)
    text = text.replace('deck = "bench/top.sp"', f'deck = "{deck_path.relative_to(ROOT)}"')
    text = text.replace('post = "python3 -m bodlyn.top_post"', f'post = "python3 -m bodlyn.top_post --periods {periods}"')
    if f'deck = "{deck_path.relative_to(ROOT)}"' not in text or f"--periods {periods}" not in text:
        raise RuntimeError("signoff/bodlyn.toml has no top bench on bench/top.sp with the plain post step")
    return text


def tran(step, settle=None):
    """A transient that settles and then holds one IF period, with its end rounded up to the next whole ns."""
    settle = top_post.SETTLE if settle is None else settle
    stop = math.ceil((settle + tone.T_IF) * 1e9 + 0.5) * 1e-9
    return f"tran {step} {stop * 1e6:.3f}u {settle * 1e6:.3f}u {step}"


SETTLE_STARTS = tuple(start * 1e-6 for start in (0.02, 0.05, 0.08, 0.1, 0.12, 0.156, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.511, 0.6, 0.7))
TOLERANCE_BOUNDS = (0.02, 2.0, 0.5)
SETTLE_BOUNDS = tuple(bound / 2 for bound in TOLERANCE_BOUNDS)
GAIN_BOUND_DB = 0.05
TIME_RATIO = 0.25
CORE_NAMES = {"schematic": "schematic", "signoff": "signoff's extraction", "merged": "merged extraction"}
MERGED_RUNS = ROOT / "build" / "merged_core" / "merged"

OLD = Deck("old", old=True, periods=2)
OLD_FROM_ZERO = Deck("old, saved from 0", tran="tran 16p 1u 0 16p", old=True, periods=2)
ONE_PERIOD = Deck("settle, one period", tran=tran("16p"))
TRY_DECKS = {
    "step_32p": Deck("step 32p", tran=tran("32p")),
    "trtol_20": Deck("trtol 20", tran=tran("16p"), options="option trtol=20"),
    "reltol_3e-4": Deck("reltol 3e-4", tran=tran("16p"), options="option reltol=3e-4"),
    "trtol_10": Deck("trtol 10", tran=tran("16p"), options="option trtol=10"),
}
FINAL = Deck("new")
OTHER_CORNERS = CORNERS[1:]

STAGES = {
    "baseline": Stage("baseline", "old deck on the schematic and on signoff's extracted core", (
        Side("schematic", OLD, "schematic"), Side("extracted", OLD, "signoff"))),
    **{f"settle_{corner}": Stage(f"settle_{corner}", f"old deck saved from 0 at {corner} on signoff's extracted core", (
        Side("from_zero", OLD_FROM_ZERO, "signoff", (corner,)),)) for corner in CORNERS},
    "period": Stage("period", "one IF period after the settle, and the first loosening, beside the old deck", (
        Side("old", OLD, "signoff"), Side("one_period", ONE_PERIOD, "signoff"), Side("step_32p", TRY_DECKS["step_32p"], "signoff"))),
    "tolerance": Stage("tolerance", "two more loosenings beside the old deck", (
        Side("old", OLD, "signoff"), Side("trtol_20", TRY_DECKS["trtol_20"], "signoff"),
        Side("reltol_3e-4", TRY_DECKS["reltol_3e-4"], "signoff"))),
    "try_trtol_20": Stage("try_trtol_20", "trtol 20 at the other corners", (
        Side("corners", TRY_DECKS["trtol_20"], "signoff", OTHER_CORNERS, 2),)),
    "try_trtol_10": Stage("try_trtol_10", "trtol 10 at the four corners", (
        Side("corners", TRY_DECKS["trtol_10"], "signoff", CORNERS, 2),)),
    "merged": Stage("merged", "the new deck on the merged core beside the old deck on signoff's", (
        Side("old", OLD, "signoff"), Side("new", FINAL, "merged"))),
}
TIMED = ("baseline", "period", "tolerance", "merged")
TRIES = {"step_32p": ("period", "step_32p"), "trtol_20": ("tolerance", "trtol_20"), "reltol_3e-4": ("tolerance", "reltol_3e-4"),
         "trtol_10": ("try_trtol_10", "corners")}


def launch(stage, side):
    folder = RUNS / stage.name / side.name
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "top.sp"
    deck_path.write_text(side.deck.text())
    config = folder / "bodlyn.toml"
    config.write_text(configuration(deck_path, side.deck.periods, side.core))
    argv = ["signoff", "sim", str(config.relative_to(ROOT)), "top", "--corner", ",".join(side.corners),
            "--out", str((folder / "sim").relative_to(ROOT)), "-j", str(side.cores)]
    if side.core == "schematic":
        argv.append("--schematic")
    print(f"{stage.name}/{side.name}: {' '.join(argv)}", flush=True)
    log = open(folder / "signoff.log", "w")
    return argv, subprocess.Popen(argv, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def run_stage(stage):
    """Start every side of a stage at once and keep each one's wall time."""
    print(f"{stage.name}: {stage.about}", flush=True)
    started = time.monotonic()
    running = [(side, *launch(stage, side)) for side in stage.sides]
    threads = [threading.Thread(target=finish, args=(stage, started, *one)) for one in running]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def finish(stage, started, side, argv, process):
    code = process.wait()
    seconds = time.monotonic() - started
    print(f"{stage.name}/{side.name}: exit {code} after {seconds:.0f} s", flush=True)
    facts = {"argv": argv, "exit": code, "wall_s": seconds, "deck": side.deck.name, "core": side.core,
             "corners": list(side.corners)}
    (RUNS / stage.name / side.name / "run.json").write_text(json.dumps(facts, indent=1))


# figures of the runs

def rusage(text):
    """ngspice's transient counts and times from a run log, as the rusage line prints them."""
    names = {"Transient timepoints": "timepoints", "Accepted timepoints": "accepted", "Rejected timepoints": "rejected",
             "Transient analysis time": "transient_s", "Total analysis time (seconds)": "analysis_s"}
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in names:
            found[names[name.strip()]] = float(value)
    return found


def side_results(stage, side):
    """{corner: figures} of one side, with its wall time; a missing log gives no figures for that corner."""
    folder = RUNS / stage / side
    facts = json.loads((folder / "run.json").read_text()) if (folder / "run.json").is_file() else {}
    results = {}
    for corner in facts.get("corners", []):
        run = folder / "sim" / "spec" / "top" / corner
        found = {}
        for name in ("run.log", "post.log"):
            if (run / name).is_file():
                text = (run / name).read_text(errors="replace")
                found |= rusage(text) | figures.figures(text)
        results[corner] = found
    return facts, results


def one_period(plot, threshold, start):
    """The post step's figures over one IF period from start, of an L1 run."""
    found = top_post.measure(plot, tone.N_L1, 1, start)
    _, found["power_mw"] = top_post.supply(plot, 1, start)
    found["sw_margin_v"] = threshold - found["sw_vgd_max_v"]
    return found


def settle_rows(plot, threshold, starts):
    """(start, figures, differences from the last period) for each candidate start of a run saved from 0."""
    time = plot["time"].real
    last = one_period(plot, threshold, time[-1] - tone.T_IF)
    rows = []
    for start in starts:
        found = one_period(plot, threshold, start)
        rows.append((start, found, differences(found, last)))
    return last, rows


def differences(found, reference):
    """Moves against a reference: gains in dB, switch margin in mV, power in %."""
    return {"gain_i_db": found["gain_i_db"] - reference["gain_i_db"], "gain_q_db": found["gain_q_db"] - reference["gain_q_db"],
            "sw_margin_mv": (found["sw_margin_v"] - reference["sw_margin_v"]) * 1e3,
            "power_pct": (found["power_mw"] / reference["power_mw"] - 1) * 100}


def within(moves, bounds):
    return (max(abs(moves["gain_i_db"]), abs(moves["gain_q_db"])) < bounds[0] and abs(moves["sw_margin_mv"]) < bounds[1]
            and abs(moves["power_pct"]) < bounds[2])


def earliest_settled(rows_by_corner, bounds):
    """The earliest start from which every later candidate lies within bounds at every corner; None if none does."""
    starts = [start for start, *_ in next(iter(rows_by_corner.values()))]
    chosen = None
    for index in reversed(range(len(starts))):
        if not all(within(rows[index][2], bounds) for rows in rows_by_corner.values()):
            break
        chosen = starts[index]
    return chosen


# the record

def cell(value, form):
    return "no figure" if value is None else format(value, form)


def settle_section(lines):
    """Settle tables from the runs saved from 0: the rows by corner, the chosen start and whether the bench settles that long."""
    rows_by_corner, failures = {}, []
    same = side_results("settle_tt", "from_zero")[1].get("tt", {}), side_results("baseline", "extracted")[1].get("tt", {})
    names = ("timepoints", "rejected", "gain_i_db", "gain_q_db", "sw_margin_v", "power_mw")
    if all(name in one for one in same for name in names):
        agree = all(same[0][name] == same[1][name] for name in names)
        lines += [f"At tt the run saved from 0 took {same[0]['timepoints']:.0f} timepoints ({same[0]['rejected']:.0f} rejected) against "
                  f"{same[1]['timepoints']:.0f} ({same[1]['rejected']:.0f}) for the old deck in the baseline stage, and its post step "
                  f"printed {'the same' if agree else 'other'} gains, switch margin and power.", ""]
    for corner in CORNERS:
        run = RUNS / f"settle_{corner}" / "from_zero" / "sim" / "spec" / "top" / corner
        try:
            plot = raw.last_plot(run / "top.raw", "transient")
            last, rows_by_corner[corner] = settle_rows(plot, top_post.switch_threshold(run / "run.log"), SETTLE_STARTS)
        except (OSError, KeyError, ValueError) as error:
            failures.append(f"{corner}: {error}")
            continue
        lines += [f"At {corner} the last IF period ({(plot['time'].real[-1] - tone.T_IF) * 1e6:.4f} to "
                  f"{plot['time'].real[-1] * 1e6:.4f} us) gives gain_i_db {last['gain_i_db']:.4f}, gain_q_db {last['gain_q_db']:.4f}, "
                  f"sw_margin_v {last['sw_margin_v']:.4f} and power_mw {last['power_mw']:.4f}. Moves of one IF period from each start:", "",
                  "| start (us) | gain_i_db | gain_q_db | sw_margin (mV) | power (%) |", "|---|---|---|---|---|"]
        lines += [f"| {start * 1e6:.3f} | {moves['gain_i_db']:+.4f} | {moves['gain_q_db']:+.4f} | {moves['sw_margin_mv']:+.3f} "
                  f"| {moves['power_pct']:+.4f} |" for start, _, moves in rows_by_corner[corner]]
        lines.append("")
    chosen = earliest_settled(rows_by_corner, SETTLE_BOUNDS) if not failures else None
    lines += [f"FAIL: no settle table at {failure}" for failure in failures]
    if chosen is None:
        lines.append("FAIL: no start settles within the bounds at every corner")
    else:
        lines.append(f"From {chosen * 1e6:.3f} us on, every start gives both gains within {SETTLE_BOUNDS[0]} dB, the switch margin "
                     f"within {SETTLE_BOUNDS[1]} mV and the power within {SETTLE_BOUNDS[2]} % of the last period at all four "
                     f"corners. The top bench settles for {top_post.SETTLE * 1e6:.3f} us and takes one IF period after it.")
        if chosen > top_post.SETTLE + 1e-12:
            lines.append(f"FAIL: the top bench's settle of {top_post.SETTLE * 1e6:.3f} us is shorter than the record supports")
    return rows_by_corner, chosen, not failures and chosen is not None and chosen <= top_post.SETTLE + 1e-12


def timing_row(stage, side, facts, found, reference):
    wall = facts.get("wall_s")
    ratio = f"{wall / reference:.3f}" if wall and reference and side != "old" else ""
    try:
        deck = f"{facts.get('deck', '')}: {run_tran(stage, side)}"
    except ValueError:
        deck = "no deck"
    return (f"| {stage} | {side} | {deck} | {CORE_NAMES.get(facts.get('core'), '')} | {cell(wall, '.0f')} "
            f"| {cell(found.get('transient_s'), '.0f')} | {cell(found.get('timepoints'), '.0f')} | {cell(found.get('rejected'), '.0f')} "
            f"| {cell(found.get('gain_min_db'), '.4f')} | {cell(found.get('sw_margin_v'), '.4f')} | {cell(found.get('power_mw'), '.4f')} "
            f"| {ratio} |")


def timing_section(lines):
    """One row a timed run at tt, with its wall time against the old deck that ran beside it."""
    lines += ["| stage | run | deck | core | wall (s) | ngspice transient (s) | timepoints | rejected | gain_min_db | sw_margin_v "
              "| power_mw | wall against the old deck |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    walls, missing = {}, []
    for stage in TIMED:
        sides = {side.name: side_results(stage, side.name) for side in STAGES[stage].sides}
        reference = sides.get("old", ({}, {}))[0].get("wall_s") or sides.get("extracted", ({}, {}))[0].get("wall_s")
        for name, (facts, results) in sides.items():
            found = results.get("tt", {})
            if not facts or "gain_min_db" not in found or "timepoints" not in found:
                missing.append(f"{stage}/{name}")
            walls[stage, name] = (facts.get("wall_s"), reference, found)
            lines.append(timing_row(stage, name, facts, found, reference))
    lines.append("")
    earlier = sorted({start for stage in TIMED for side in STAGES[stage].sides if not side.deck.old
                      for start in [settle_of(stage, side.name)] if start is not None and abs(start - top_post.SETTLE) > 1e-12})
    if earlier:
        lines += [f"Runs that start their output at {', '.join(f'{start * 1e6:.3f}' for start in earlier)} us ran before the settle was "
                  f"last chosen; the bench now settles for {top_post.SETTLE * 1e6:.3f} us.", ""]
    lines += [f"FAIL: {name} gave no gain or no ngspice counts" for name in missing]
    return walls, not missing


def settle_of(stage, side):
    try:
        return float(run_tran(stage, side).split()[3].removesuffix("u")) * 1e-6
    except (ValueError, IndexError):
        return None


def tolerance_section(lines):
    """Each loosening at the four corners against the same IF period of the runs saved from 0."""
    lines += ["| try | corner | gain_i_db | gain_q_db | sw_margin (mV) | power (%) | accepted timepoints | at 16 ps | kept |",
              "|---|---|---|---|---|---|---|---|---|"]
    kept, passed, notes = [], True, []
    plain = side_results("period", "one_period")[1].get("tt", {})
    for name, (stage, side) in TRIES.items():
        cells, good = [], True
        for corner in CORNERS:
            where = (stage, side) if corner == "tt" or stage.startswith("try_") else (f"try_{name}", "corners")
            found = side_results(*where)[1].get(corner, {})
            if corner != "tt" and not found and where[0] not in STAGES:
                cells.append(f"| {name} | {corner} | not run | | | | | |")
                good = False
                continue
            try:
                reference, points = reference_period(corner, run_tran(*where))
                moves = differences(found, reference)
            except (OSError, KeyError, ValueError):
                cells.append(f"| {name} | {corner} | no figure | | | | | |")
                good = passed = False
                continue
            fewer = found.get("accepted", points) < points
            if corner == "tt" and plain and run_tran(*where).split()[2] == run_tran("period", "one_period").split()[2]:
                fewer &= found.get("timepoints", math.inf) < plain.get("timepoints", 0)
            good &= within(moves, TOLERANCE_BOUNDS) and fewer
            cells.append(f"| {name} | {corner} | {moves['gain_i_db']:+.4f} | {moves['gain_q_db']:+.4f} | {moves['sw_margin_mv']:+.3f} "
                         f"| {moves['power_pct']:+.4f} | {cell(found.get('accepted'), '.0f')} | {points} |")
            if corner == "tt" and (not fewer or not within(moves, TOLERANCE_BOUNDS)) and f"try_{name}" not in STAGES:
                reason = "moves a figure past its bound" if fewer else (
                    f"takes {found.get('timepoints', 0):.0f} timepoints with the rejected ones against {plain.get('timepoints', 0):.0f} at 16 ps")
                notes.append(f"{name} {reason} at tt, so it was not run at the other corners.")
        lines += [f"{row} {'yes' if good else 'no'} |" for row in cells]
        if good:
            kept.append(name)
    lines += ["", *notes, f"A loosening is kept where it takes fewer timepoints and both gains move under {TOLERANCE_BOUNDS[0]} dB, "
              f"the switch margin under {TOLERANCE_BOUNDS[1]} mV and the power under {TOLERANCE_BOUNDS[2]} % at every corner. Kept: "
              f"{', '.join(kept) if kept else 'none'}.", ""]
    return passed


def run_tran(stage, side):
    """The transient line of the deck that a run simulated, as kept in its folder."""
    deck = RUNS / stage / side / "top.sp"
    found = re.findall(r"(?m)^\s*(tran\s.*?)\s*$", deck.read_text()) if deck.is_file() else []
    if len(found) != 1:
        raise ValueError(f"{deck} holds {len(found)} transient lines")
    return found[0]


def reference_period(corner, tran_line):
    """The one-period figures of the run saved from 0 over the window that a deck's last IF period covers, and its
    accepted timepoints up to that window's end, which the same transient at 16 ps would take."""
    run = RUNS / f"settle_{corner}" / "from_zero" / "sim" / "spec" / "top" / corner
    stop = float(tran_line.split()[2].removesuffix("u")) * 1e-6
    plot = raw.last_plot(run / "top.raw", "transient")
    points = int((plot["time"].real <= stop * (1 + 1e-9)).sum()) + 1
    return one_period(plot, top_post.switch_threshold(run / "run.log"), stop - tone.T_IF), points


def result_section(lines, walls):
    """The new deck on the merged core against the old deck on signoff's core: a quarter of the time, the gains within bound."""
    wall, reference, found = walls.get(("merged", "new"), (None, None, {}))
    passed = bool(wall and reference)
    if passed:
        ratio = wall / reference
        passed = ratio <= TIME_RATIO
        lines.append(f"{'PASS' if passed else 'FAIL'}: at tt the new deck on the merged core took {wall:.0f} s against {reference:.0f} s "
                     f"for the old deck on signoff's own extraction beside it, {ratio:.3f} of its time (at most {TIME_RATIO}).")
    else:
        lines.append("FAIL: the merged stage has no timed pair")
    lines += ["", f"Gains of the new deck on the merged core against the old deck on signoff's own extraction (at most "
              f"{GAIN_BOUND_DB} dB apart). At tt both come from the merged stage; at the other corners the old deck's are its "
              "runs saved from 0, which differ from it only in where the output starts, and the new deck's are the top runs of "
              "`make merged-check`.", "", "| corner | old gain_i_db | old gain_q_db | new gain_i_db | new gain_q_db | largest move (dB) |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner == "tt":
            old = side_results("merged", "old")[1].get("tt", {})
            new = found
        else:
            old = side_results(f"settle_{corner}", "from_zero")[1].get(corner, {})
            new = figures.figures(log.read_text(errors="replace")) if (log := MERGED_RUNS / "spec" / "top" / corner / "post.log").is_file() else {}
        names = ("gain_i_db", "gain_q_db")
        if not all(name in old and name in new for name in names):
            lines.append(f"| {corner} | no figure | | | | |")
            passed = False
            continue
        move = max(abs(new[name] - old[name]) for name in names)
        passed &= move <= GAIN_BOUND_DB
        lines.append(f"| {corner} | {old['gain_i_db']:.4f} | {old['gain_q_db']:.4f} | {new['gain_i_db']:.4f} | {new['gain_q_db']:.4f} "
                     f"| {move:.4f} |")
    lines += ["", "PASS: every gain within the bound" if passed else "FAIL: a gain is missing or outside the bound"]
    return passed


def write_record():
    lines = [f"Top transient cost, written by `make sim-cost` (python3 -m bodlyn.sim_cost) from the runs under build/sim_cost.",
             "Every run is one `signoff sim` of the top bench with one core (-j 1), so its wall time holds the in-deck trim,",
             "the transient and the post step. The runs of a stage started at one moment on the shared machine, so compare",
             "wall times within a stage only. The old deck is bench/top.sp of commit 3c603cf, which the generator takes from git",
             "and gives an rusage line after its transient; its post step reads the last two IF periods as it did then.",
             "Cores: the schematic (--schematic), signoff's own extraction of the drawn core (147 PSP instances), and the",
             "merged extraction of make layout (layout/extract.py, 11 instances).", "", "## Timed runs at tt", ""]
    walls, passed = timing_section(lines)
    lines += ["## Settle", "", "One run of the old deck saved from t = 0 at each corner, on signoff's own extraction. Each start is",
              "judged by the DFT over one IF period from it against the last IF period of the same run.", ""]
    _, _, settled = settle_section(lines)
    passed &= settled
    lines += ["", "## Tolerances", "", "Each try runs the settle and one IF period on signoff's own extraction, and is compared",
              "with the same IF period of the runs saved from 0 (16 ps maximum step). The deck saves the fourteen vectors that",
              "the post step reads and no other, as it did before.", ""]
    passed &= tolerance_section(lines)
    lines += ["## Result", ""]
    passed &= result_section(lines, walls)
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"recorded in {RECORD.relative_to(ROOT)}")
    return passed


CI_START = "## CI runs"
CI_LINE = re.compile(r"^CI wall time: (\d+) s$", re.M)
VERDICT_LINE = re.compile(r"^SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL) ([^\s:]+)", re.M)
PYTEST_LINE = re.compile(r"^=+ (\d+ passed[^=]*?) in [\d.]+s =+$", re.M)


def ci_summary(text):
    """(wall seconds, [(configuration, verdict)], pytest summary) from the output of .ci/run; a missing part raises ValueError."""
    walls = CI_LINE.findall(text)
    if len(walls) != 1:
        raise ValueError(f"the log gives {len(walls)} CI wall times, not one")
    verdicts = [(name, verdict) for verdict, name in VERDICT_LINE.findall(text)]
    if not verdicts:
        raise ValueError("the log holds no SIGNOFF verdict")
    tests = PYTEST_LINE.findall(text)
    if len(tests) != 1:
        raise ValueError(f"the log gives {len(tests)} pytest summaries, not one")
    return int(walls[0]), verdicts, tests[0]


def ci_section(log, commit, cores):
    """The record's section on one CI run, from its log."""
    wall, verdicts, tests = ci_summary(Path(log).read_text(errors="replace"))
    return [CI_START, "", f"`bash .ci/run` on a clean clone of commit {commit}, with CI=true and no HOME, held to {cores}: "
            f"{wall} s of wall time ({wall / 60:.1f} minutes). Written by `python3 -m bodlyn.sim_cost --ci LOG --commit "
            f"{commit} --cores '{cores}'` from that run's output.", "", f"Unit tests: {tests}.", "",
            "| configuration | verdict |", "|---|---|", *(f"| {name} | SIGNOFF {verdict} |" for name, verdict in verdicts), ""]


def write_ci_section(log, commit, cores, record=None):
    """Put the CI section at the end of the record, in place of an older one."""
    record = Path(record or RECORD)
    text = record.read_text()
    kept = text.split(CI_START)[0].rstrip("\n") + "\n\n"
    section = ci_section(log, commit, cores)
    record.write_text(kept + "\n".join(section))
    print("\n".join(section))
    print(f"recorded in {record}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stages", nargs="*", help="stages to run; with none, the record is written from the runs in build/sim_cost")
    parser.add_argument("--all", action="store_true", help="run every stage in turn")
    parser.add_argument("--ci", type=Path, help="the output of a .ci/run, for the record's section on CI runs")
    parser.add_argument("--commit", help="with --ci: the commit that CI ran on")
    parser.add_argument("--cores", help="with --ci: the cores that CI ran on, as words")
    args = parser.parse_args(argv)
    if args.ci:
        if not (args.commit and args.cores):
            parser.error("--ci needs --commit and --cores")
        write_ci_section(args.ci, args.commit, args.cores)
        return 0
    unknown = [name for name in args.stages if name not in STAGES]
    if unknown:
        parser.error(f"no stage {', '.join(unknown)}; stages are {', '.join(STAGES)}")
    for name in STAGES if args.all else args.stages:
        run_stage(STAGES[name])
    if args.stages and not args.all:
        return 0
    return 0 if write_record() else 1


if __name__ == "__main__":
    sys.exit(main())
