"""What drawing a block moved: the macro's figures at each corner from two sign-off runs"""

import argparse
import csv
import re
import sys
from pathlib import Path

from . import figures

ROOT = Path(__file__).resolve().parent.parent
START = "<!-- moves: written by python3 -m bodlyn.moves -->"
END = "<!-- end of moves -->"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
# name, title, unit, the move that needs a design note
FIGURES = (("gain_i_db", "I conversion gain", "dB", 0.3),
           ("gain_q_db", "Q conversion gain", "dB", 0.3),
           ("iq_gain_db", "I/Q gain difference", "dB", 0.3),
           ("sw_margin_v", "switch margin, Vth - Vgd", "V", 0.010),
           ("power_mw", "power", "mW", None),
           ("model_agreement_db", "model against transistors", "dB", 0.3),
           ("cascade_nf_db", "cascaded NF estimate", "dB", 0.3))
POWER_SHARE = 0.01
# a row's move that needs a design note, by its unit; other units by 1 % of the figure
ROW_LINES = {"dB": 0.3, "V": 0.010, "mV": 10.0}
ROW_SHARE = 0.01


def top_figures(run, corner):
    log = run / "spec" / "top" / corner / "post.log"
    found = figures.figures(log.read_text(errors="replace"))
    missing = [name for name in ("gain_i_db", "gain_q_db", "sw_margin_v", "power_mw") if name not in found]
    if missing:
        raise KeyError(f"{log} prints no {', '.join(missing)}")
    return {name: found[name] for name in ("gain_i_db", "gain_q_db", "sw_margin_v", "power_mw")} | {
        "iq_gain_db": abs(found["gain_i_db"] - found["gain_q_db"])}


def values_table(run, columns=("row", "where", "value")):
    """The path and lines of a run's spec/values.csv, refused unless it holds the columns."""
    path = Path(run) / "spec" / "values.csv"
    with path.open() as table:
        lines = list(csv.DictReader(table))
    if not lines or not set(columns) <= set(lines[0]):
        raise ValueError(f"{path} is not a table of {', '.join(columns)}")
    return path, lines


def row_values(run, row):
    """{where: value} of one row in the run's spec/values.csv."""
    path, rows = values_table(run)
    found = {line["where"]: float(line["value"]) for line in rows if line["row"] == row}
    if not found:
        raise KeyError(f"{path} holds no row {row}")
    return found


def cascade(record):
    """{corner: cascaded NF} from a noise cascade record's table, whose last column is the cascaded NF."""
    found = {}
    for line in Path(record).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] in CORNERS:
            found[cells[0]] = float(cells[-1])
    if not found:
        raise ValueError(f"{record} holds no cascaded NF table")
    return found


def run_figures(run, record, corners=CORNERS):
    """{corner: {figure: value}} of one sign-off run of the macro and its noise cascade record."""
    run = Path(run)
    agreement, noise = row_values(run, "model_agreement"), cascade(record)
    found = {}
    for corner in corners:
        if corner not in agreement or corner not in noise:
            raise KeyError(f"no model agreement or cascaded NF at {corner}")
        found[corner] = top_figures(run, corner) | {"model_agreement_db": agreement[corner], "cascade_nf_db": noise[corner]}
    return found


def rows_by_place(run):
    """{(row, where): (value, unit)} of a run's spec/values.csv, each row's samples folded into the greatest."""
    _, lines = values_table(run, ("row", "where", "value", "unit"))
    found = {}
    for line in lines:
        where = re.sub(r"\s*sample \d+$", " worst sample", line["where"])
        value = float(line["value"])
        key = (line["row"], where)
        if key not in found or value > found[key][0]:
            found[key] = (value, line["unit"])
    return found


def row_notable(unit, before, after):
    """Whether a row's figure moved by more than 0.3 dB, 10 mV, or 1 % of its size in any other unit."""
    if unit in ROW_LINES:
        return abs(after - before) > ROW_LINES[unit]
    return abs(after - before) > ROW_SHARE * max(abs(before), abs(after))


def row_table(before_run, after_run):
    """Markdown lines: every row at every place in both runs, before, after and the move, with the moves over their line marked."""
    before, after = rows_by_place(before_run), rows_by_place(after_run)
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise KeyError(f"rows not in both runs: {', '.join(f'{row} at {where}' for row, where in missing)}")
    lines = ["| row | where | before | after | move |", "|---|---|---|---|---|"]
    marked = []
    for key in sorted(before):
        (old, unit), (new, _) = before[key], after[key]
        flag = row_notable(unit, old, new)
        if flag:
            marked.append((*key, new - old, unit))
        lines.append(f"| {key[0]} ({unit}) | {key[1]} | {old:.5g} | {new:.5g} | {new - old:+.4g}{' (over its line)' if flag else ''} |")
    return lines, marked


def worst_sample(run, row):
    return max(row_values(Path(run), row).values())


def notable(name, before, after):
    """Whether a figure moved by more than its line: 0.3 dB, 10 mV, or 1 % of power."""
    line = next(limit for figure, _, _, limit in FIGURES if figure == name)
    if line is None:
        return abs(after - before) > POWER_SHARE * abs(before)
    return abs(after - before) > line


def table(before, after, corners=CORNERS):
    """Markdown lines: each figure at each corner, before, after and the move, with the moves over their line marked."""
    lines = ["| figure | corner | before | after | move |", "|---|---|---|---|---|"]
    marked = []
    for name, title, unit, _ in FIGURES:
        for corner in corners:
            old, new = before[corner][name], after[corner][name]
            flag = notable(name, old, new)
            if flag:
                marked.append((title, corner, new - old, unit))
            lines.append(f"| {title} ({unit}) | {corner} | {old:.4g} | {new:.4g} | {new - old:+.4f}{' (over its line)' if flag else ''} |")
    return lines, marked


def compact(before, after, corners=CORNERS):
    """Markdown lines: a row a corner, each figure as before -> after."""
    lines = ["| corner | " + " | ".join(f"{title} ({unit})" for _, title, unit, _ in FIGURES) + " |",
             "|---" * (len(FIGURES) + 1) + "|"]
    for corner in corners:
        cells = [f"{before[corner][name]:.4g} -> {after[corner][name]:.4g}" for name, *_ in FIGURES]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def readme_section(text, lines):
    """The README's text with the section between the markers replaced by the lines."""
    if START not in text or END not in text:
        raise ValueError("README.md has no moves section to fill")
    new = "\n".join([START, *lines, END])
    return re.sub(re.escape(START) + ".*?" + re.escape(END), lambda match: new, text, flags=re.S)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", required=True, type=Path, help="the macro's sign-off folder of the run before")
    parser.add_argument("--after", required=True, type=Path, help="the macro's sign-off folder of the run after")
    parser.add_argument("--before-noise", required=True, type=Path, help="the noise cascade record before")
    parser.add_argument("--after-noise", required=True, type=Path, help="the noise cascade record after")
    parser.add_argument("--title", required=True, help="the record's first line")
    parser.add_argument("--readme", action="store_true", help="also write the compact table into README.md")
    args = parser.parse_args(argv)
    print(f"moves: reading {args.before} and {args.after}", file=sys.stderr)
    before, after = run_figures(args.before, args.before_noise), run_figures(args.after, args.after_noise)
    lines, marked = table(before, after)
    if args.readme:
        readme = ROOT / "README.md"
        readme.write_text(readme_section(readme.read_text(), compact(before, after)))
        print("moves: wrote the compact table into README.md", file=sys.stderr)
    iq = (worst_sample(args.before, "iq_imbalance"), worst_sample(args.after, "iq_imbalance"))
    print(args.title)
    print()
    print("\n".join(lines))
    print()
    print(f"I/Q imbalance, worst of 30 mismatch samples at tt: {iq[0]:.4f} dB before, {iq[1]:.4f} dB after ({iq[1] - iq[0]:+.4f} dB).")
    print()
    if marked:
        print("Moves over 0.3 dB, 10 mV or 1 % of power:")
        for title, corner, move, unit in marked:
            print(f"- {title} at {corner}: {move:+.4f} {unit}")
    else:
        print("No figure moved by more than 0.3 dB, 10 mV or 1 % of power.")

    # every row of the sign-off
    lines, marked = row_table(args.before, args.after)
    print()
    print("Every row of the macro's sign-off at each place, the samples of a row as their greatest:")
    print()
    print("\n".join(lines))
    print()
    if marked:
        print("Rows that moved by more than 0.3 dB, 10 mV or 1 %:")
        for row, where, move, unit in marked:
            print(f"- {row} at {where}: {move:+.4g} {unit}")
    else:
        print("No row moved by more than 0.3 dB, 10 mV or 1 %.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
