"""Writes the README's results section from a sign-off run's tables."""

import argparse
import json
import re
import sys
from pathlib import Path

from . import crossings, figures

ROOT = Path(__file__).resolve().parent.parent
START = "<!-- results: written by python3 -m bodlyn.results -->"
END = "<!-- end of results -->"
DRAWN = "lna_core"
UNDRAWN = ("mixer", "cmfb", "bias_core", "trim_mirror")
TOP_COLUMNS = (("gain_i_db", "I gain (dB)"), ("gain_q_db", "Q gain (dB)"), ("power_mw", "power (mW)"),
               ("i_lna_ma", "LNA (mA)"), ("i_mix_ma", "mixers (mA)"), ("i_bias_ma", "bias (mA)"),
               ("trim_code", "fused code"), ("sw_margin_v", "switch margin (V)"))


def configuration(path, root=ROOT):
    """The configuration's kind, specs, benches and cells, with its included files."""
    config = crossings.load(root / path, root)
    return {"kind": config.get("kind"), **{key: config.get(key, []) for key in ("spec", "bench", "cell")}}


def holds_core(bench, root=ROOT):
    """Whether a bench simulates the drawn core: its deck includes the LNA, or its command lists the core."""
    if "command" in bench:
        cells = bench.get("cell", [])
        return DRAWN in ([cells] if isinstance(cells, str) else cells)
    deck = (root / bench["deck"]).read_text()
    return bool(re.search(r"^\s*\.include\s+\S*(bodlyn|lna|lna_core)\.spice", deck, flags=re.M | re.I))


def netlists(config, root=ROOT):
    """{row's about text: what the row's figures were simulated on}."""
    drawn = config["kind"] == "analog" or any(cell.get("name") == DRAWN and cell.get("layout") for cell in config["cell"])
    benches = {bench["name"]: bench for bench in config["bench"]}
    found = {}
    for spec in config["spec"]:
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            kind = "no bench yet"
        elif config["kind"] == "analog":
            kind = "extracted core"
        elif drawn and holds_core(benches[bench], root):
            kind = "schematic, core extracted"
        else:
            kind = "schematic"
        if bench in benches and spec["about"].endswith("(model)"):
            kind = f"model, against {kind}"
        found[spec["about"]] = kind
    return found


def marked(table, kinds):
    """The sign-off table with a column that says which netlist each row was simulated on."""
    lines = table.strip().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise ValueError("the sign-off table has no header row")
    out = [lines[0] + " Netlist |", lines[1] + "---|"]
    for line in lines[2:]:
        row = line.split("|")[1].strip()
        if row not in kinds:
            raise ValueError(f"no configuration row is about '{row}'")
        out.append(f"{line} {kinds[row]} |")
    return out


def verdict(folder):
    report = json.loads((folder / "report.json").read_text())
    if not report.get("verdict"):
        raise ValueError(f"{folder}/report.json has no verdict")
    return report


def top_table(folder):
    logs = sorted((folder / "spec" / "top").glob("*/post.log"))
    if not logs:
        raise ValueError(f"{folder} holds no top bench run")
    lines = ["| corner | " + " | ".join(title for _, title in TOP_COLUMNS) + " |", "|---" * (len(TOP_COLUMNS) + 1) + "|"]
    for log in logs:
        found = figures.figures((log.parent / "run.log").read_text(errors="replace"))
        found.update(figures.figures(log.read_text()))
        lines.append(f"| {log.parent.name} | " + " | ".join(f"{found[name]:.4g}" if name in found else "none" for name, _ in TOP_COLUMNS) + " |")
    return lines


def undrawn_table(build, names=UNDRAWN):
    """Each undrawn block's verdict and its row's figure on the schematic, from the run's reports."""
    lines = ["| configuration | verdict | row | on the schematic |", "|---|---|---|---|"]
    for name in names:
        report = verdict(build / name)
        items = report["checks"].get("spec", {}).get("items", [])
        rows = [item for item in items if item["name"].endswith("/schematic")]
        if not rows:
            raise ValueError(f"{build / name}/report.json holds no row run on the schematic")
        for item in rows:
            lines.append(f"| signoff/{name}.toml | {report['verdict']} | {item['name'].split('/')[0]} | {item['text']} |")
    return lines


def section(build, run_name, wall_seconds, root=ROOT):
    macro, core = build / "bodlyn", build / DRAWN
    macro_report, core_report = verdict(macro), verdict(core)
    area = core_report["figures"][f"{DRAWN}.area_um2"]
    wiring = core_report["figures"][f"{DRAWN}.wiring_fF"]
    lines = [
        START,
        f"Run: `{run_name}`.",
        "",
        f"The macro's sign-off (signoff/bodlyn.toml) ended in SIGNOFF {macro_report['verdict']}, and the drawn LNA",
        f"core's (signoff/lna_core.toml) in SIGNOFF {core_report['verdict']}. The core is drawn and extracted; every",
        "other block is simulated from its SPICE netlist with estimated wire loads, so the macro's rows are",
        "schematic figures, with the extracted core wherever the bench holds the LNA. Rows that are not met, and",
        "parts not built yet, are listed in `signoff/pending`.",
        "",
        *marked((macro / "spec" / "table.md").read_text(), netlists(configuration("signoff/bodlyn.toml", root), root)),
        "",
        f"The drawn core on its own, extracted ({area:.0f} um2, {wiring:.0f} fF of wiring capacitance):",
        "",
        *marked((core / "spec" / "table.md").read_text(), netlists(configuration("signoff/lna_core.toml", root), root)),
        "",
        "The blocks not drawn yet have configurations of their own, each with its row on the schematic until",
        "the block is drawn:",
        "",
        *undrawn_table(build),
        "",
        "The top bench at each corner, from the same run, after the in-deck trim (switch margin is Vth - Vgd",
        "of a held switch):",
        "",
        *top_table(macro),
        "",
        f"That CI run took {wall_seconds} s of wall time on 8 cores.",
        END,
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="the run's sign-off folder, such as build/signoff, holding bodlyn and lna_core")
    parser.add_argument("--run", required=True, help="the run's name, as the README should give it")
    parser.add_argument("--wall", required=True, help="the CI run's wall time in seconds")
    args = parser.parse_args(argv)
    readme = ROOT / "README.md"
    text = readme.read_text()
    if START not in text:
        raise ValueError("README.md has no results section to fill")
    new = section(Path(args.build), args.run, args.wall)
    text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda match: new, text, flags=re.S)
    readme.write_text(text)
    print(f"wrote the results section of README.md from {args.build}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
