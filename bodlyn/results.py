"""Writes the README's results section from a sign-off run's table."""

import argparse
import json
import re
import sys
from pathlib import Path

from . import figures

ROOT = Path(__file__).resolve().parent.parent
START = "<!-- results: written by python3 -m bodlyn.results -->"
END = "<!-- end of results -->"


def section(folder, run_name, wall_seconds):
    table = (folder / "spec" / "table.md").read_text().strip()
    report = json.loads((folder / "report.json").read_text())
    verdict = report.get("verdict", "")
    if not verdict:
        raise ValueError(f"{folder}/report.json has no verdict")
    lines = [
        START,
        f"Run: `{run_name}`.",
        "",
        f"The run ended in SIGNOFF {verdict}. Every figure is a schematic figure: the blocks are",
        "simulated from their SPICE netlists with estimated wire loads, since no block is drawn yet,",
        "and the model rows have no value until the model is built. Rows that are not met, and parts",
        "not built yet, are listed in `signoff/pending`.",
        "",
        table,
        "",
        "The top bench at each corner, from the same run (switch margin is Vth - Vgd of a held switch;",
        "the architecture's headroom line is 0.15 V):",
        "",
        *top_table(folder),
        "",
        f"That CI run took {wall_seconds} s of wall time on 8 cores.",
        END,
    ]
    return "\n".join(lines)


TOP_COLUMNS = (("gain_i_db", "I gain (dB)"), ("gain_q_db", "Q gain (dB)"), ("power_mw", "power (mW)"),
               ("i_lna_ma", "LNA (mA)"), ("i_mix_ma", "mixers (mA)"), ("i_bias_ma", "bias (mA)"),
               ("sw_margin_v", "switch margin (V)"))


def top_table(folder):
    logs = sorted((folder / "spec" / "top").glob("*/post.log"))
    if not logs:
        raise ValueError(f"{folder} holds no top bench run")
    lines = ["| corner | " + " | ".join(title for _, title in TOP_COLUMNS) + " |", "|---" * (len(TOP_COLUMNS) + 1) + "|"]
    for log in logs:
        found = figures.figures(log.read_text())
        lines.append(f"| {log.parent.name} | " + " | ".join(f"{found[name]:.4g}" if name in found else "none" for name, _ in TOP_COLUMNS) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run's output folder, such as build/signoff/bodlyn")
    parser.add_argument("--run", required=True, help="the run's name, as the README should give it")
    parser.add_argument("--wall", required=True, help="the CI run's wall time in seconds")
    args = parser.parse_args(argv)
    readme = ROOT / "README.md"
    text = readme.read_text()
    new = section(Path(args.folder), args.run, args.wall)
    if START not in text:
        raise ValueError("README.md has no results section to fill")
    text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda match: new, text, flags=re.S)
    readme.write_text(text)
    print(f"wrote the results section of README.md from {args.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
