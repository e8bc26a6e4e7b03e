"""Crossings of each block's shortest bench."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "bodlyn.toml"
OUT = ROOT / "build" / "crossings"
RECORDS = ROOT / "doc" / "records"
BENCHES = ("startup", "cmfb", "match", "noise", "iq", "trim")

# name, process, vdd, temp, passives (None follows the kit's typical)
CROSSINGS = (
    ("ss_bcs", "ss", 1.2, 27, "bcs"),
    ("ff_wcs", "ff", 1.2, 27, "wcs"),
    ("ff_low_hot", "ff", 1.08, 85, "bcs"),
    ("ss_high_cold", "ss", 1.32, -40, "wcs"),
    ("ss_low_cold_bcs", "ss", 1.08, -40, "bcs"),
    ("ff_high_cold", "ff", 1.32, -40, "bcs"),
    ("sf_low_cold", "sf", 1.08, -40, None),
    ("fs_high_hot", "fs", 1.32, 85, None),
    ("sf_cold", "sf", 1.2, -40, None),
    ("sf_hot", "sf", 1.2, 85, None),
    ("fs_cold", "fs", 1.2, -40, None),
    ("fs_hot", "fs", 1.2, 85, None),
)

# The in-deck trim must refuse this part: a 4.5 mA target needs a code past 31.
REFUSAL = {"name": "tt_refuse", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"trim_target_ma": 4.5}}
REFUSAL_BENCH = "match"
REFUSAL_FIGURES = ("s11_db", "m1_vds_v")


def value(item):
    """One TOML value as text."""
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    raise TypeError(f"no TOML form for {item!r}")


def table(name, entries, array=False):
    head = f"[[{name}]]" if array else f"[{name}]"
    return [head, *(f"{key} = {value(entry)}" for key, entry in entries.items()), ""]


def load(path=CONFIG, root=ROOT):
    """The configuration with its included files merged, as signoff reads it."""
    config = tomllib.loads(path.read_text())
    included = config.pop("include", None)
    if included:
        base = load(root / included, root)
        for key, entry in base.items():
            if isinstance(entry, list) and key in config:
                config[key] = entry + config[key]
            else:
                config.setdefault(key, entry)
    return config


def rows(config, benches=BENCHES):
    """The rows that judge a figure of one of the benches."""
    return [row for row in config.get("spec", []) if row["figure"].split(".")[0] in benches]


def corners(config):
    """The crossing corners, each with the parameters of the typical corner."""
    typical = next((corner for corner in config["corner"] if corner["name"] == "tt"), {})
    made = []
    for name, process, vdd, temp, passives in CROSSINGS:
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp}
        if passives:
            corner |= {"res": passives, "cap": passives, "hbt": passives}
        if "params" in typical:
            corner["params"] = typical["params"]
        made.append(corner)
    return made


def refused(found):
    """(failed, text): the in-deck trim printed a code outside 0 to 31 and the bench no figure."""
    code = found.get("trim_code")
    if code is None:
        return True, "refusal: MISSING trim_code, the in-deck trim printed no code"
    leaked = [name for name in REFUSAL_FIGURES if name in found]
    if 0 <= code <= 31:
        return True, f"refusal: FAIL, code {code:g} lies inside 0 to 31"
    if leaked:
        return True, f"refusal: FAIL, code {code:g} but {', '.join(leaked)} printed"
    return False, f"refusal: code {code:g} is outside 0 to 31 and no figure was printed: pass"


def configuration_name(config, path):
    """The configuration's name as signoff gives it: its name key, else its file's stem."""
    return re.sub(r"\W+", "_", config.get("name") or Path(path).stem)


def record_path(config_name, benches, records=None):
    """crossings.txt for every bench of the macro's configuration; other configurations and subsets name theirs."""
    records = RECORDS if records is None else records
    stem = "crossings" if config_name == CONFIG.stem else f"crossings_{config_name}"
    if tuple(benches) != BENCHES:
        stem += "_" + "_".join(benches)
    return records / f"{stem}.txt"


def shown(path):
    """A path as a command line gives it: from the project's root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_config(config, path, benches=BENCHES):
    """A configuration of the project's benches at the crossings, with the rows that judge them."""
    lines = ["# Crossings of the Bodlyn benches: a recorded run, not a sign-off", "", 'name = "crossings"']
    lines += [f"{key} = {value(config[key])}" for key in ("kind", "kit") if key in config]
    lines.append("")
    for key in ("vars", "models", "library", "spice"):
        if key in config:
            lines += table(key, config[key])

    # keep each drawn cell, so the crossings run on the netlists of the sign-off
    for cell in config.get("cell", []):
        lines += table("cell", cell, array=True)
    for corner in corners(config):
        lines += table("corner", corner, array=True)
    typical = next((corner for corner in config["corner"] if corner["name"] == "tt"), {})
    refusal = dict(REFUSAL, params=typical.get("params", {}) | REFUSAL["params"])
    lines += table("corner", refusal, array=True)
    for bench in config["bench"]:
        lines += table("bench", bench, array=True)

    # Keep each row's limit and sweep, and drop its own corners and samples:
    # every crossing runs once, without mismatch.
    for row in rows(config, benches):
        kept = {key: entry for key, entry in row.items() if key not in ("corners", "samples", "reason")}
        lines += table("spec", kept, array=True)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def netlists(config):
    """Which netlists the crossings run on: the schematic, with each drawn cell named."""
    library = config.get("library", {})
    own = {cell["name"]: cell for cell in config.get("cell", [])}
    names = list(dict.fromkeys([*library.get("cells", []), *own]))
    drawn = [name for name in names if own.get(name, {}).get("layout", library.get("layout"))]
    if drawn and drawn == names:
        return f"every leaf extracted: {', '.join(drawn)}"
    return "schematic" + "".join(f", {name} extracted" for name in drawn)


def judge(row, found):
    """(failed, text) for one row against the figures of one run; a missing figure fails."""
    name = row["figure"].split(".", 1)[1]
    limit = " and ".join(part for part in (f"at least {row['min']:g}" if "min" in row else "",
                                           f"at most {row['max']:g}" if "max" in row else "") if part)
    unit = row.get("unit", "")
    if name not in found:
        return True, f"{row['name']}: MISSING {name}, no figure printed (limit {limit or 'none'} {unit})"
    figure = found[name]
    if not limit:
        return False, f"{row['name']}: {figure:.5g} {unit} (reported, no limit)"
    failed = ("min" in row and not figure >= row["min"]) or ("max" in row and not figure <= row["max"])
    if row.get("stretch"):
        return False, f"{row['name']}: {figure:.5g} {unit} against {limit} ({'unmet' if failed else 'met'}, stretch)"
    return failed, f"{row['name']}: {figure:.5g} {unit} against {limit}: {'FAIL' if failed else 'pass'}"


def runs(out, bench, corner):
    """Each run folder of a bench at one crossing, one for each point of a row's sweep (tt_vdd_1.08)."""
    folder = out / "spec" / bench
    return sorted(path for path in folder.glob(f"{corner}*") if path.is_dir() and "_sample_" not in path.name
                  and (path.name == corner or path.name.startswith(corner + "_")))


def sweep(corner, row):
    """The run folder names that a row's sweep (`at`) gives at one corner, in signoff's naming."""
    names = [corner]
    for key, points in row.get("at", {}).items():
        points = points if isinstance(points, list) else [points]
        names = [f"{name}_{key}_{point:g}" if isinstance(point, (int, float)) else f"{name}_{key}_{point}"
                 for name in names for point in points]
    return names


def printed(folder):
    logs = (folder / "run.log", folder / "command.log", folder / "post.log")
    return figures.figures("\n".join(path.read_text(errors="replace") for path in logs if path.is_file()))


def report(config, out, argv, code, refusal_out=None, benches=None, by="`make crossings`"):
    """(failures, lines) of the record from the run folders under out, and the refusing case's under refusal_out."""
    benches = BENCHES if benches is None else benches
    lines = [f"Crossings of each block's shortest bench ({netlists(config)}), run by {by}: {' '.join(argv)}",
             f"signoff sim exited {code}. Each row is judged against the specification's limit at every crossing,",
             "without the row's own corners and samples. A missing figure or run is a failure.", ""]
    failures = 0
    for corner in corners(config):
        lines.append(f"{corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                     f"passives {corner.get('res', 'typical')}")
        for bench in benches:
            for folder in runs(out, bench, corner["name"]):
                found = printed(folder)
                shown = ", ".join(f"{name} {figure:.5g}" for name, figure in found.items()) or "nothing printed"
                lines.append(f"  {bench} {folder.name}: {shown}")
            for row in rows(config, (bench,)):
                for name in sweep(corner["name"], row):
                    folder = out / "spec" / bench / name
                    if folder.is_dir():
                        failed, text = judge(row, printed(folder))
                    else:
                        failed, text = True, f"{row['name']}: MISSING run {name}"
                    failures += failed
                    lines.append(f"    {name} {text}")
        lines.append("")

    lines.append(f"{REFUSAL['name']}: {REFUSAL['process']}, {REFUSAL['vdd']} V, {REFUSAL['temp']} C, "
                 f"trim target {REFUSAL['params']['trim_target_ma']} mA, where the in-deck trim must refuse")
    folder = (refusal_out or out) / "spec" / REFUSAL_BENCH / REFUSAL["name"]
    found = printed(folder) if folder.is_dir() else {}
    shown = ", ".join(f"{name} {figure:.5g}" for name, figure in found.items()) or "nothing printed"
    lines.append(f"  {REFUSAL_BENCH} {REFUSAL['name']}: {shown}")
    failed, text = refused(found) if folder.is_dir() else (True, f"refusal: MISSING run {REFUSAL['name']}")
    failures += failed
    lines += [f"    {text}", ""]
    lines.append(f"{'PASS' if not failures else 'FAIL'}: {failures} failure{'s' if failures != 1 else ''} "
                 f"over {len(CROSSINGS)} crossings and {len(benches)} benches")
    return failures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", "-j", type=int, default=2)
    parser.add_argument("--out", type=Path, help="run folders (default: build/crossings, and a folder in it named like the record for "
                        "another configuration or a subset)")
    parser.add_argument("--config", type=Path, default=CONFIG, help="the configuration whose benches are crossed")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), help="a subset of its benches")
    args = parser.parse_args(argv)
    config_path = (ROOT / args.config).resolve()

    config = load(config_path)
    config_name = configuration_name(config, config_path)
    benches = tuple(args.benches)
    known = [bench["name"] for bench in config.get("bench", [])]
    if unknown := [bench for bench in benches if bench not in known]:
        parser.error(f"{shown(config_path)} has no bench {', '.join(unknown)}")
    record = record_path(config_name, benches)
    out = (args.out or (OUT if record.stem == "crossings" else OUT / record.stem.removeprefix("crossings_"))).resolve()
    by = "`make crossings`" if record.stem == "crossings" else "`python3 -m bodlyn.crossings " + " ".join(
        ["--config", shown(config_path), "--benches", *benches]) + "`"

    path = write_config(config, out / "crossings.toml", benches)
    print(f"crossings: {config_name}, benches {' '.join(benches)}; wrote {shown(path)}", flush=True)

    names = ",".join(name for name, *_ in CROSSINGS)
    command = ["signoff", "sim", shown(path), *benches, "--corner", names, "--samples", "0",
               "--out", shown(out / "sim"), "-j", str(args.jobs)]
    print("running:", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)
    refusal = ["signoff", "sim", shown(path), REFUSAL_BENCH, "--corner", REFUSAL["name"],
               "--samples", "0", "--out", shown(out / "refusal"), "-j", "1"]
    print("running:", " ".join(refusal), flush=True)
    subprocess.run(refusal, cwd=ROOT)

    failures, lines = report(config, out / "sim", command + ["and"] + refusal, done.returncode, out / "refusal", benches, by)
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"recorded in {shown(record)}")
    return 1 if failures or done.returncode else 0


if __name__ == "__main__":
    sys.exit(main())
