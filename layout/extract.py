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
ext2spice merge aggressive
ext2spice -o {cell}_magic.spice
puts "extraction finished"
quit -noprompt
"""
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
LEAK_OHMS = "1e15"
FOLD_FF = 0.05
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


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
    """Extract the flattened cell, capacitance only, with parallel fingers folded into one device."""
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    work.mkdir(parents=True, exist_ok=True)
    flat = work / f"{cell}_flat.gds"
    flatten(gds, cell, flat)
    script = work / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=flat.resolve(), cell=cell))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())],
                          cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (work / "extract.log").write_text(done.stdout + done.stderr)
    netlist = work / f"{cell}_magic.spice"
    if done.returncode or "extraction finished" not in done.stdout or not netlist.is_file():
        raise RuntimeError(f"Magic did not extract {cell}; see {work / 'extract.log'}")
    return netlist.read_text()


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


def fold(capacitors, ground, least=FOLD_FF):
    """Capacitor lines with each coupling under `least` fF moved to ground at both its ends.

    A coupling capacitor adds a matrix entry that a grounded one does not, and the hundreds
    of tiny ones cost about a third of a top transient's time. Each net keeps its total.
    """
    grounded, kept = {}, []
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
            kept.append(f"{words[0]} {first} {second} {value:.6g}f")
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
    header = [f"* {cell}, extracted by Magic with merged fingers (layout/extract.py)", f".subckt {cell} {' '.join(ports)}"]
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
    text = run_magic(args.gds, args.cell, args.out.parent / f"{args.cell}_work")
    netlist, loose = mend(text, args.cell, args.ground)
    args.out.write_text(netlist)
    devices = sum(1 for line in netlist.splitlines() if line[:1] in "Xx")
    print(f"extract: {devices} devices, {len(loose)} floating nets tied to {args.ground}, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
