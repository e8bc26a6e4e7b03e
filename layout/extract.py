"""Extraction of a drawn cell with merged fingers"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

MAGIC_SCRIPT = """\
crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o {cell}_fingers.spice
ext2spice merge aggressive
ext2spice -o {cell}_magic.spice
puts "extraction finished"
quit -noprompt
"""
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
LEAK_OHMS = "1e15"
FOLD_FF = 0.05
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}
METRES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
JUNCTIONS = (("ad", "pd"), ("as", "ps"))
SOURCE_FLOOR_M2 = 1e-18


def flatten(gds, cell, flat):
    """Write the cell as one flat cell, so that Magic sees every PCell's fingers side by side."""
    library = gdstk.read_gds(str(gds))
    found = [one for one in library.cells if one.name == cell]
    if not found:
        raise RuntimeError(f"{gds} holds no cell {cell}")
    out = gdstk.Library(unit=library.unit, precision=library.precision)
    out.add(found[0].copy(cell).flatten())
    out.write_gds(str(flat))


def run_magic(gds, cell, work):
    """Extract the flattened cell, capacitance only: (netlist with parallel fingers folded, netlist finger by finger)."""
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    work.mkdir(parents=True, exist_ok=True)
    flat = work / f"{cell}_flat.gds"
    flatten(gds, cell, flat)
    script = work / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=flat.resolve(), cell=cell))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())],
                          cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (work / "extract.log").write_text(done.stdout + done.stderr)
    netlists = (work / f"{cell}_magic.spice", work / f"{cell}_fingers.spice")
    if done.returncode or "extraction finished" not in done.stdout or not all(path.is_file() for path in netlists):
        raise RuntimeError(f"Magic did not extract {cell}; see {work / 'extract.log'}")
    return tuple(path.read_text() for path in netlists)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def femtofarads(value):
    """A capacitance as Magic writes it (0.0308f, 1.2p, 0) in fF."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpn]?)", value, flags=re.I)
    if not match:
        raise ValueError(f"capacitance {value!r} is not a number")
    return float(match[1]) * (SCALE[match[2].lower()] if match[2] else 1e15)


def metres(value):
    """A SPICE length or area as Magic writes it (3.38u, 0.57p, 0) in metres or square metres."""
    match = re.fullmatch(r"((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", value, flags=re.I)
    if not match:
        raise ValueError(f"size {value!r} is not a number")
    return float(match[1]) * METRES[match[2].lower()]


def transistors(text, cell):
    """(line, nets, model, parameters) of every MOS in the cell's .subckt, with its line's index among the joined lines."""
    found, inside = [], False
    for index, line in enumerate(joined_lines(text)):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            if not MOS.match(nets[-1]):
                continue
            if len(nets) != 5:
                raise ValueError(f"{cell}: MOS line without four nets: {line!r}")
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            found.append((index, nets[:4], nets[4].lower(), parameters))
    return found


def size(parameters, name, where):
    """One parameter of a MOS line in metres (w, l, pd, ps) or square metres (ad, as); m as a bare count, 1 if absent."""
    if name == "m" and name not in parameters:
        return 1.0
    try:
        return float(parameters[name]) if name == "m" else metres(parameters[name])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{where}: no readable {name} ({error})") from None


def with_parameters(line, values):
    """The line with each named parameter's value replaced, refused if the line lacks one."""
    words, done = line.split(), set()
    for position, word in enumerate(words):
        name = word.split("=", 1)[0].lower()
        if "=" in word and name in values:
            words[position] = f"{word.split('=', 1)[0]}={values[name]}"
            done.add(name)
    if missing := sorted(set(values) - done):
        raise RuntimeError(f"{line!r}: Magic wrote no {', '.join(missing)}")
    return " ".join(words)


def sum_fingers(merged, fingers, cell):
    """(netlist, count): Magic's merged netlist with each MOS's ad, as, pd and ps summed over the fingers it folds.

    Magic keeps one finger's junctions on a merged device, and ngspice multiplies a line's
    junctions by its M. Each line therefore gets the sum over its fingers divided by M, so the
    instance carries the whole device's junctions. A finger drawn the other way round adds its
    drain junction to the merged line's source. count is the number of lines with more than one finger.
    """
    lines, finger_lines = joined_lines(merged), joined_lines(fingers)
    devices = transistors(merged, cell)
    if not devices:
        raise RuntimeError(f"Magic's merged netlist holds no MOS in .subckt {cell}")

    # Group the fingers as Magic folds them: model, gate, bulk, length and the drain-source pair.
    groups = {}
    for index, nets, model, parameters in transistors(fingers, cell):
        drain, gate, source, bulk = nets
        where = f"{cell}: finger {finger_lines[index]!r}"
        key = (model, gate, bulk, frozenset((drain, source)), size(parameters, "l", where))
        groups.setdefault(key, []).append((nets, parameters, where))

    summed = 0
    for index, nets, model, parameters in devices:
        drain, gate, source, bulk = nets
        where = f"{cell}: {lines[index]!r}"
        members = groups.pop((model, gate, bulk, frozenset((drain, source)), size(parameters, "l", where)), None)
        if not members:
            raise RuntimeError(f"{where}: no finger of Magic's unmerged netlist folds into it")

        # Refuse a grouping that is not Magic's: the fingers' widths must add up to M times w.
        count = size(parameters, "m", where)
        width = count * size(parameters, "w", where)
        drawn = sum(size(finger, "w", place) * size(finger, "m", place) for _, finger, place in members)
        if abs(drawn - width) > 1e-3 * width:
            raise RuntimeError(f"{where}: its {len(members)} fingers are {drawn * 1e6:.4g} um wide, "
                               f"not M times w ({width * 1e6:.4g} um)")

        totals = dict.fromkeys(("ad", "pd", "as", "ps"), 0.0)
        for finger_nets, finger, place in members:
            sides = JUNCTIONS if finger_nets[0] == drain else JUNCTIONS[::-1]
            for own, side in zip(JUNCTIONS, sides):
                for name, finger_name in zip(own, side):
                    totals[name] += size(finger, finger_name, place) * size(finger, "m", place)

        # Keep as above zero: at as=0 the kit's MOS drops ad, pd and ps and estimates all four from w.
        # Magic puts a shared node's whole area on one device, so another's source can be zero.
        totals["as"] = totals["as"] or SOURCE_FLOOR_M2 * count
        lines[index] = with_parameters(lines[index], {
            "ad": f"{totals['ad'] / count * 1e12:.6g}p", "as": f"{totals['as'] / count * 1e12:.6g}p",
            "pd": f"{totals['pd'] / count * 1e6:.6g}u", "ps": f"{totals['ps'] / count * 1e6:.6g}u"})
        summed += len(members) > 1

    if groups:
        left = "; ".join(members[0][2] for members in groups.values())
        raise RuntimeError(f"{cell}: {len(groups)} groups of fingers fold into no merged MOS ({left})")
    return "\n".join(lines) + "\n", summed


def junction_totals(text, cell):
    """{net: drain and source area in um2} over the cell's MOS lines, each line's times its M, without shorted dummies."""
    totals = {}
    for index, nets, _, parameters in transistors(text, cell):
        if len(set(nets)) == 1:
            continue
        where = f"{cell}: MOS line {index + 1}"
        for net, area in ((nets[0], "ad"), (nets[2], "as")):
            totals[net] = totals.get(net, 0.0) + size(parameters, area, where) * size(parameters, "m", where) * 1e12
    return totals


def fold(capacitors, ground, least=FOLD_FF):
    """Capacitor lines with each coupling under `least` fF moved to ground at both its ends.

    A coupling capacitor adds a matrix entry that a grounded one does not, and the hundreds
    of tiny ones cost about a third of a top transient's time. Each net keeps its total.
    Magic writes the same couplings in another order, and with either end first, from one
    run to the next, and the matrix order that follows moved a top transient's time step
    from converging to failing; so each pair is written once, its two nets in sorted order,
    with its parallel couplings summed, and the pairs in sorted order.
    """
    grounded, coupled = {}, {}
    for words in capacitors:
        first, second, value = words[1], words[2], femtofarads(words[3])
        if value == 0:
            continue
        if ground in (first, second):
            net = second if first == ground else first
            grounded[net] = grounded.get(net, 0.0) + value
        elif value < least:
            for net in (first, second):
                grounded[net] = grounded.get(net, 0.0) + value
        else:
            pair = tuple(sorted((first, second)))
            coupled[pair] = coupled.get(pair, 0.0) + value
    kept = [f"C{index} {first} {second} {value:.6g}f" for index, ((first, second), value) in enumerate(sorted(coupled.items()))]
    kept += [f"Cg{index} {net} {ground} {value:.6g}f" for index, (net, value) in enumerate(sorted(grounded.items()))]
    return kept


def mend(text, cell, ground):
    """Set pre_layout=0 on every MOS, fold the tiny couplings to ground and give each capacitor-only net a leak to ground."""
    lines, inside, ports = joined_lines(text), False, []
    device_nets, capacitor_nets, body, capacitors = set(), set(), [], []
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1] == cell:
            inside, ports = True, words[2:]
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if head[0] == "c":
            capacitor_nets.update(nets[:2])
            capacitors.append(words)
            continue
        if head[0] == "x":
            device_nets.update(nets[:-1])
            if MOS.match(nets[-1]):
                words = [word for word in words if not word.lower().startswith("pre_layout=")] + ["pre_layout=0"]
        else:
            device_nets.update(nets[:2])
        body.append(" ".join(words))
    if not ports:
        raise RuntimeError(f"Magic's netlist holds no .subckt {cell}")
    if ground not in ports:
        raise RuntimeError(f"{cell} has no port {ground} to tie floating nets to")

    body += fold(capacitors, ground)

    # Tie metal that only capacitors reach, or .op is singular.
    loose = sorted(capacitor_nets - device_nets - set(ports) - {"0"})
    body += [f"Rleak{index} {net} {ground} {LEAK_OHMS}" for index, net in enumerate(loose)]
    header = [f"* {cell}, extracted by Magic with merged fingers, junctions summed over them (layout/extract.py)", f".subckt {cell} {' '.join(ports)}"]
    return "\n".join(header + body + [f".ends {cell}", ""]), loose


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="top cell (default: the GDS file's name)")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--out", type=Path, help="netlist (default: build/pex/CELL.spice)")
    args = parser.parse_args(argv)
    args.cell = args.cell or args.gds.stem
    args.out = args.out or Path("build/pex") / f"{args.cell}.spice"
    print(f"extract: {args.gds} with Magic, merged fingers", flush=True)
    merged, fingers = run_magic(args.gds, args.cell, args.out.parent / f"{args.cell}_work")
    text, summed = sum_fingers(merged, fingers, args.cell)
    netlist, loose = mend(text, args.cell, args.ground)
    args.out.write_text(netlist)
    devices = sum(1 for line in netlist.splitlines() if line[:1] in "Xx")
    print(f"extract: {devices} devices, junctions summed over the fingers of {summed}, "
          f"{len(loose)} floating nets tied to {args.ground}, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
