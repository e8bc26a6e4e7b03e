"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice."""

import argparse
import csv
import math
import sys
from pathlib import Path

from . import kit

LENGTHS_UM = (0.13, 0.26, 0.5, 1.0)
WIDTH_UM = 10.0
FINGERS = 2
VDS = 0.6
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")
TARGETS = (5, 8, 10, 12, 15, 18, 20)


def deck(device, length, process, temp):
    sign = -1 if device.endswith("pmos") else 1
    probe = f"@n.xm1.n{device}"
    saves = " ".join(f"{probe}[{name}]" for name in QUANTITIES)
    return "\n".join([
        f"* gm/ID sweep of {device}, L = {length} um",
        kit.header(process, temp=temp).rstrip(),
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
        f"xm1 d g 0 0 {device} w={WIDTH_UM}u l={length}u ng={FINGERS}",
        ".control",
        f"save {saves}",
        f"dc vg 0 {sign * 1.2} {sign * 0.01}",
        f"wrdata sweep.txt {saves}",
        ".endc",
        ".end",
        "",
    ])


def read_sweep(path):
    """Rows of {vgs, quantity...}; wrdata writes a (sweep, value) pair for each vector."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(QUANTITIES):
            raise ValueError(f"{path}: a row has {len(words)} columns, not {2 * len(QUANTITIES)}")
        numbers = [float(word) for word in words]
        rows.append({"vgs": abs(numbers[0]), **{name: numbers[2 * i + 1] for i, name in enumerate(QUANTITIES)}})
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def table(rows):
    """Derived figures for each bias point in moderate and strong inversion."""
    found = []
    for row in rows:
        ids, gm = abs(row["ids"]), abs(row["gm"])
        if ids < 1e-9 * WIDTH_UM:
            continue
        cgg = abs(row["cgg"]) + abs(row["cgsol"]) + abs(row["cgdol"])
        found.append({
            "vgs": row["vgs"],
            "gm_id": gm / ids,
            "id_w": ids / WIDTH_UM,
            "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
            "gds_id": abs(row["gds"]) / ids,
            "cgg_w_ff": cgg / WIDTH_UM * 1e15,
        })
    return found


def at(points, gm_id):
    """Linear interpolation of every column at one gm/ID (gm/ID falls as Vgs rises)."""
    for low, high in zip(points, points[1:]):
        if (low["gm_id"] - gm_id) * (high["gm_id"] - gm_id) <= 0 and low["gm_id"] != high["gm_id"]:
            share = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    return None


def sweep(device, process, temp, folder):
    results = {}
    for length in LENGTHS_UM:
        run_folder = Path(folder) / f"{device}_{process}_{length}"
        kit.run(deck(device, length, process, temp), run_folder, "sweep")
        results[length] = table(read_sweep(run_folder / "sweep.txt"))
    return results


def write(device, process, results, folder):
    path = Path(folder) / f"{device}_{process}.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["l_um", "vgs", "gm_id", "id_w_a_per_um", "ft_ghz", "gds_id", "cgg_ff_per_um"])
        for length, points in results.items():
            for point in points:
                writer.writerow([length, *(f"{point[key]:.6g}" for key in ("vgs", "gm_id", "id_w", "ft_ghz", "gds_id", "cgg_w_ff"))])
    return path


def summary(device, process, results):
    lines = [f"{device} at {process}, Vds {VDS} V: ID/W (uA/um), fT (GHz), gds/ID (1/V), Cgg/W (fF/um)"]
    for length, points in results.items():
        for target in TARGETS:
            point = at(points, target)
            if point:
                lines.append(f"  L {length:4} um gm/ID {target:2}: ID/W {point['id_w'] * 1e6:8.3f}  fT {point['ft_ghz']:6.1f}"
                             f"  gds/ID {point['gds_id']:6.3f}  Cgg/W {point['cgg_w_ff']:5.2f}  Vgs {point['vgs']:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        print(f"sweeping {device} at {args.process}", flush=True)
        results = sweep(device, args.process, args.temp, Path(args.out) / "runs")
        path = write(device, args.process, results, args.out)
        text = summary(device, args.process, results)
        (Path(args.out) / f"{device}_{args.process}.txt").write_text(text + "\n")
        print(text)
        print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
