# p/n symmetry of an extraction

import argparse
import re
import sys
from itertools import combinations
from pathlib import Path

from extract import femtofarads as farads, joined_lines

INTERNAL = "(internal)"
MOS = re.compile(r"\bsg13_(lv|hv)_(nmos|pmos)\b", re.I)
DIMENSION = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([mpnu]?)$", re.I)
METRES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def swap(net, stems=None):
    """The net's image under the p/n swap of the named stems (every stem if None); any other net is its own."""
    stem, side = net[:-2], net[-2:]
    if side not in ("_p", "_n") or (stems is not None and stem not in stems):
        return net
    return stem + ("_n" if side == "_p" else "_p")


def couplings(path, cell=None):
    """Capacitance between each unordered pair of nets in fF, with nets other than ports lumped together."""
    lines = joined_lines(Path(path).read_text())

    ports, inside, pairs, read = None, False, {}, 0
    diffusion = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and (cell is None or words[1] == cell) and ports is None:
            ports, inside = set(words[2:]), True
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head[0] == "x" and MOS.search(line):
            add_diffusion(diffusion, words, path, number)
            continue
        if not inside or head[0] != "c":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}:{number}: capacitor line without a value: {line!r}")
        first, second = (net if net in ports else INTERNAL for net in words[1:3])
        if words[1] == words[2] or first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + farads(words[3])
        read += 1
    if ports is None:
        raise ValueError(f"{path}: no .subckt{' ' + cell if cell else ''}")
    if not read:
        raise ValueError(f"{path}: no capacitor between two nets")
    return pairs, ports, diffusion


def add_diffusion(diffusion, words, path, number):
    """Add a MOS line's drain and source area (um2) and perimeter (um), times its M, to their nets."""
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    try:
        count = float(values.get("m", "1"))
        for net, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
            old = diffusion.get(net, (0.0, 0.0))
            diffusion[net] = (old[0] + length(values[area], 2) * count, old[1] + length(values[perimeter], 1) * count)
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}:{number}: MOS line without a readable ad, as, pd or ps: {error}")


def length(text, power):
    """A SPICE length (power 1, in um) or area (power 2, in um2)."""
    match = DIMENSION.match(text)
    if not match:
        raise ValueError(f"unreadable size {text!r}")
    return float(match.group(1)) * METRES[match.group(2).lower()] * 10.0 ** (6 * power)


def totals(pairs):
    """Each net's whole capacitance, to every other net."""
    total = {}
    for (first, second), value in pairs.items():
        total[first] = total.get(first, 0.0) + value
        total[second] = total.get(second, 0.0) + value
    return total


def asymmetries(pairs, absolute=0.2, relative=0.05, stems=None):
    """Net pairs whose coupling differs from their swapped pair's by more than either limit, each once."""
    nets = sorted({net for pair in pairs for net in pair})
    found, seen = [], set()
    for first, second in combinations(nets, 2):
        key = tuple(sorted((first, second)))
        image = tuple(sorted((swap(first, stems), swap(second, stems))))
        if key == image or image in seen:
            continue
        seen.add(key)
        value, mirror = pairs.get(key, 0.0), pairs.get(image, 0.0)
        difference = abs(value - mirror)
        if difference > absolute or difference > relative * max(value, mirror):
            found.append((key, value, image, mirror))
    return sorted(found, key=lambda row: -abs(row[1] - row[3]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="list the couplings of an extracted netlist that break its p/n symmetry")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell")
    parser.add_argument("--absolute", type=float, default=0.2, help="fF")
    parser.add_argument("--relative", type=float, default=0.05)
    parser.add_argument("--floor", type=float, default=0.0,
                        help="fF; pairs whose couplings are both below it are not listed")
    parser.add_argument("--swap", help="comma-separated stems to swap, such as lo,if (default: every p/n pair)")
    args = parser.parse_args(argv)
    try:
        pairs, _, diffusion = couplings(args.netlist, args.cell)
    except (OSError, ValueError) as error:
        print(f"symmetry: {error}", file=sys.stderr)
        return 2

    # list the pairs off their images
    stems = set(args.swap.split(",")) if args.swap else None
    found = [row for row in asymmetries(pairs, args.absolute, args.relative, stems) if max(row[1], row[3]) >= args.floor]
    print(f"symmetry: {args.netlist}, {len(pairs)} coupled pairs, nets other than ports lumped as {INTERNAL}, "
          f"swapping {args.swap or 'every p/n pair'}")
    for (first, second), value, (image_first, image_second), mirror in found:
        print(f"  {first:>10} {second:<10} {value:8.3f} fF   {image_first:>10} {image_second:<10} {mirror:8.3f} fF"
              f"   off by {value - mirror:+.3f} fF")

    # give each side's whole capacitance beside its image's
    total = totals(pairs)
    print("totals")
    for net in sorted(total):
        if swap(net) != net and net.endswith("_p"):
            image = swap(net)
            print(f"  {net:>10} {total[net]:8.3f} fF   {image:>10} {total.get(image, 0.0):8.3f} fF"
                  f"   off by {total[net] - total.get(image, 0.0):+.3f} fF")

    # compare the drain and source diffusion that the MOS lines give each side
    unequal = 0
    if diffusion:
        print("diffusion")
    for net in sorted(diffusion):
        if swap(net) != net and net.endswith("_p"):
            (area, perimeter), (image_area, image_perimeter) = diffusion[net], diffusion.get(swap(net), (0.0, 0.0))
            off = (abs(area - image_area) > args.relative * max(area, image_area)
                   or abs(perimeter - image_perimeter) > args.relative * max(perimeter, image_perimeter))
            unequal += off
            print(f"  {net:>10} {area:8.2f} um2 {perimeter:7.1f} um   {swap(net):>10} {image_area:8.2f} um2 "
                  f"{image_perimeter:7.1f} um{'   unequal' if off else ''}")
    print(f"symmetry: {len(found)} pairs off by more than {args.absolute} fF or {args.relative:.0%}, "
          f"{unequal} sides with unequal diffusion")
    return 1 if found or unequal else 0


if __name__ == "__main__":
    sys.exit(main())
