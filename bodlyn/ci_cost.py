"""Core-seconds of a CI run by configuration and bench"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "records" / "sim_cost.txt"
SECTION = "## Core-seconds by bench"
STARTS = ("run.log.cmd", "command.log.cmd")


class CostError(ValueError):
    pass


def run_seconds(folder):
    """Wall seconds of one run: from its command file, written at launch, to the last file that the run wrote."""
    folder = Path(folder)
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    if len(starts) != 1:
        raise CostError(f"{folder} holds {len(starts)} launch files, not one")
    written = [path.stat().st_mtime for path in folder.iterdir() if path.is_file() and path != starts[0]]
    if not written:
        raise CostError(f"{folder} holds nothing but its launch file")
    seconds = max(written) - starts[0].stat().st_mtime
    if seconds < 0:
        raise CostError(f"{folder} was written before its launch")
    return seconds


def run_folders(tree):
    """Every run folder under `tree`: those holding a launch file."""
    return sorted({path.parent for name in STARTS for path in Path(tree).rglob(name)})


def configuration_costs(folder):
    """{item: (runs, seconds, longest)} of one configuration's sign-off folder.

    A bench's runs sit under spec/BENCH/; each fault's runs, its own run and the spec runs of its copy, count
    as one item "fault NAME".
    """
    folder = Path(folder)
    if not (folder / "report.json").is_file():
        raise CostError(f"{folder} holds no report.json, so it is no finished sign-off run")
    costs = {}
    for run in run_folders(folder):
        parts = run.relative_to(folder).parts
        if parts[0] == "spec" and len(parts) >= 3:
            item = parts[1]
        elif parts[0] == "faults" and len(parts) >= 2:
            item = f"fault {parts[1]}"
        else:
            item = "/".join(parts)
        seconds = run_seconds(run)
        runs, total, longest = costs.get(item, (0, 0.0, 0.0))
        costs[item] = (runs + 1, total + seconds, max(longest, seconds))
    if not costs:
        raise CostError(f"{folder} holds no run")
    return costs


def ci_costs(signoff_folder):
    """{configuration: {item: (runs, seconds, longest)}} of every configuration under build/signoff."""
    folders = sorted(path for path in Path(signoff_folder).iterdir() if path.is_dir()) if Path(signoff_folder).is_dir() else []
    if not folders:
        raise CostError(f"{signoff_folder} holds no configuration's folder")
    return {path.name: configuration_costs(path) for path in folders}


def section(before, after, before_name, after_name):
    """The record's table: each configuration and bench, its runs and core-seconds before and after."""
    lines = [SECTION, "",
             "Each figure is the sum of the wall times of a bench's runs, each run one ngspice thread. Where more runs "
             "go at once than the machine has cores, a run's wall time also counts the time it waited for a core, so a "
             "sum is the most core-seconds that the bench can have used, and it grows with the number of runs beside it. "
             f"Before: {before_name}. After: {after_name}. Written by "
             "`python3 -m bodlyn.ci_cost` from the build/signoff folders that the two runs left.", "",
             "| configuration | bench or fault | runs before | core-s before | runs after | core-s after | longest run after (s) |",
             "|---|---|---|---|---|---|---|"]
    totals = [0.0, 0.0]
    for config in sorted(set(before) | set(after)):
        items = sorted(set(before.get(config, {})) | set(after.get(config, {})))
        for item in items:
            old = before.get(config, {}).get(item)
            new = after.get(config, {}).get(item)
            totals[0] += old[1] if old else 0
            totals[1] += new[1] if new else 0
            lines.append(f"| {config} | {item} | {old[0] if old else '-'} | {f'{old[1]:.0f}' if old else '-'} | "
                         f"{new[0] if new else '-'} | {f'{new[1]:.0f}' if new else '-'} | {f'{new[2]:.0f}' if new else '-'} |")
    lines += [f"| all | all | | {totals[0]:.0f} | | {totals[1]:.0f} | |", ""]
    return lines


def write_section(lines, record=RECORD):
    """Put the section in the record in place of an older one, ahead of the CI runs."""
    record = Path(record)
    text = record.read_text()
    if SECTION in text:
        head, rest = text.split(SECTION, 1)
        tail = rest[rest.index("\n## "):] if "\n## " in rest else ""
        text = head.rstrip("\n") + "\n\n" + "\n".join(lines) + tail
    elif "\n## CI runs" in text:
        head, tail = text.split("\n## CI runs", 1)
        text = head.rstrip("\n") + "\n\n" + "\n".join(lines) + "\n## CI runs" + tail
    else:
        text = text.rstrip("\n") + "\n\n" + "\n".join(lines)
    record.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", type=Path, help="build/signoff of the run before")
    parser.add_argument("after", type=Path, help="build/signoff of the run after")
    parser.add_argument("--before-name", required=True, help="the run before, as words")
    parser.add_argument("--after-name", required=True, help="the run after, as words")
    parser.add_argument("--record", type=Path, default=RECORD)
    args = parser.parse_args(argv)
    print(f"ci cost: reading {args.before} and {args.after}", flush=True)
    lines = section(ci_costs(args.before), ci_costs(args.after), args.before_name, args.after_name)
    write_section(lines, args.record)
    print("\n".join(lines))
    print(f"recorded in {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
