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
LEAVES = ("lna_core", "mixer", "cmfb", "bias_core", "trim_mirror")
DRAWN = LEAVES
UNDRAWN = ()
NAMES = {"lna_core": "core", "mixer": "mixers", "cmfb": "loops", "bias_core": "bias core", "trim_mirror": "trim mirror"}
HOLDS = {"bodlyn": LEAVES, "lna": ("lna_core",), "lna_core": ("lna_core",), "mixer": ("mixer",), "cmfb": ("cmfb",),
         "bias_core": ("bias_core",), "trim_mirror": ("trim_mirror",)}
BANDS = (("bodlyn", "L1, 1575.42 MHz"), ("bodlyn_l2", "L2, 1227.60 MHz"))
WORST = re.compile(r"(?P<value>\S+) (?P<unit>\S+) \((?P<limit>at (?:least|most) \S+)\) at (?P<where>[^;]+)(?:;|$)")
TOP_COLUMNS = (("gain_i_db", "I gain (dB)"), ("gain_q_db", "Q gain (dB)"), ("power_mw", "power (mW)"),
               ("i_lna_ma", "LNA (mA)"), ("i_mix_ma", "mixers (mA)"), ("i_bias_ma", "bias (mA)"),
               ("trim_code", "fused code"), ("sw_margin_v", "switch margin (V)"), ("irr_db", "image rejection (dB)"))


def configuration(path, root=ROOT):
    """The configuration's kind, specs, benches, cells and library, with its included files."""
    config = crossings.load(root / path, root)
    found = {"kind": config.get("kind"), **{key: config.get(key, []) for key in ("spec", "bench", "cell")}}
    found["library"] = config.get("library", {})
    return found


def drawn_cells(config):
    """The leaves that the configuration simulates from a layout: a [[cell]] layout, else the [library] default."""
    default = config.get("library", {}).get("layout", "")
    listed = config.get("library", {}).get("cells", [])
    entries = {cell["name"]: cell for cell in config["cell"] if "name" in cell}
    drawn = set()
    for name in set(listed) | set(entries):
        if entries.get(name, {}).get("layout", default):
            drawn.add(name)
    return drawn


def held(bench, root=ROOT):
    """The leaves a bench simulates: its command's cells, or the blocks its deck includes."""
    if "command" in bench:
        cells = bench.get("cell", [])
        return set([cells] if isinstance(cells, str) else cells)
    deck = (root / bench["deck"]).read_text()
    found = set()
    for name in re.findall(r"^\s*\.include\s+\S*?(\w+)\.spice", deck, flags=re.M | re.I):
        found.update(HOLDS.get(name.lower(), ()))
    return found


def listing(words):
    """Words joined as a list in a sentence: a, b and c."""
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def netlist_kind(cells, drawn):
    """What a bench holding these leaves simulates: the schematic, every leaf extracted, or some of them."""
    extracted = [NAMES[name] for name in LEAVES if name in cells and name in drawn]
    if not extracted:
        return "schematic"
    if set(cells) <= set(drawn):
        return "extracted"
    return f"schematic, {listing(extracted)} extracted"


def netlists(config, root=ROOT):
    """{row's about text: what the row's figures were simulated on}."""
    drawn = drawn_cells(config)
    benches = {bench["name"]: bench for bench in config["bench"]}
    found = {}
    for spec in config["spec"]:
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            kind = "no bench yet"
        else:
            kind = netlist_kind(held(benches[bench], root), drawn)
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


def worst(item):
    """(value, unit, limit, where) of a row that gave a figure; a row without one raises ValueError."""
    match = WORST.match(item.get("text", ""))
    if not match:
        raise ValueError(f"row {item.get('name')!r} gave no figure: {item.get('text')!r}")
    return float(match["value"]), match["unit"], match["limit"], match["where"].strip()


def band_table(build, bands=BANDS):
    """The second band's rows beside the same rows of the first, each its worst and where, from the run's reports."""
    (first, first_name), (second, second_name) = bands
    reports = {name: verdict(build / name) for name in (first, second)}
    rows = {name: {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
            for name, report in reports.items()}
    if not rows[second]:
        raise ValueError(f"{build / second}/report.json holds no row")
    lines = [f"| Row | Limit | {first_name} worst | where | {second_name} worst | where | Unit | {second_name.split(',')[0]} status |",
             "|---|---|---|---|---|---|---|---|"]
    for name, item in rows[second].items():
        value, unit, limit, where = worst(item)
        if name in rows[first]:
            old_value, old_unit, old_limit, old_where = worst(rows[first][name])
            if (old_unit, old_limit) != (unit, limit):
                raise ValueError(f"row {name!r} has {old_limit} {old_unit} in {first} and {limit} {unit} in {second}")
            old = f"{old_value:.5g} | {old_where}"
        else:
            old = "- | -"
        status = "met" if item["status"] == "pass" else item["status"]
        lines.append(f"| {name} | {limit} | {old} | {value:.5g} | {where} | {unit} | {status} |")
    return reports[second]["verdict"], lines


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


def drawn_tables(build, root=ROOT, names=DRAWN):
    """Each drawn block's own sign-off: verdict, area, wiring capacitance and its row, extracted."""
    lines = []
    for name in names:
        report = verdict(build / name)
        area, wiring = report["figures"][f"{name}.area_um2"], report["figures"][f"{name}.wiring_fF"]
        lines += [f"signoff/{name}.toml, SIGNOFF {report['verdict']} ({area:.0f} um2, {wiring:.0f} fF of wiring capacitance):", "",
                  *marked((build / name / "spec" / "table.md").read_text(),
                          netlists(configuration(f"signoff/{name}.toml", root), root)), ""]
    return lines


def drawn_words(drawn):
    """What the README says of the drawn leaves and of what stays schematic."""
    names = [NAMES[name] for name in LEAVES if name in drawn]
    if not names:
        raise ValueError("no leaf is drawn")
    listed = listing(names)
    if set(drawn) >= set(LEAVES):
        return [f"Every leaf is drawn ({listed}), and every bench simulates their extractions with merged",
                "fingers. Only the wiring between blocks keeps its estimated loads in ip/bodlyn.spice, since",
                "the macro is not assembled."]
    others = listing([NAMES[name] for name in LEAVES if name not in drawn])
    return [f"The {listed} are drawn, and every bench that holds them simulates their extractions ({listed}",
            f"extracted in the Netlist column). The {others} are simulated from their SPICE netlists with",
            "estimated wire loads, as is the wiring between blocks."]


def section(build, run_name, wall_seconds, root=ROOT, drawn=DRAWN, undrawn=UNDRAWN):
    macro = build / "bodlyn"
    macro_report = verdict(macro)
    undrawn_lines = []
    if undrawn:
        undrawn_lines = ["The blocks not drawn yet have configurations of their own, each with its row on the schematic until",
                         "the block is drawn:", "", *undrawn_table(build, undrawn), ""]
    band_lines = []
    if (root / "signoff" / f"{BANDS[1][0]}.toml").is_file():
        band_verdict, table = band_table(build)
        band_lines = [f"The L2 variant (signoff/{BANDS[1][0]}.toml) runs the same drawn leaves, currents and trim code with",
                      f"the L2 band file, and ended in SIGNOFF {band_verdict}. Its rows beside the same rows at L1:", "",
                      *table, ""]
    lines = [
        START,
        f"Run: `{run_name}`.",
        "",
        f"The macro's sign-off (signoff/bodlyn.toml) ended in SIGNOFF {macro_report['verdict']}.",
        *drawn_words(drawn),
        "Rows that are not met, and parts not built yet, are listed in `signoff/pending`.",
        "",
        *marked((macro / "spec" / "table.md").read_text(), netlists(configuration("signoff/bodlyn.toml", root), root)),
        "",
        *band_lines,
        "The drawn blocks on their own, each with DRC, LVS and its row on its extraction:",
        "",
        *drawn_tables(build, root, drawn),
        *undrawn_lines,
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
    parser.add_argument("build", help="the run's sign-off folder, such as build/signoff, with a folder for each configuration")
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
