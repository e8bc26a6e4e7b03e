"""Model bench: block runs at the corner and the top transient."""

import ast
import json
import math
import operator
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import figures, kit, model, raw, tone, top_post, typical

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ("lna_core", "mixer", "cmfb", "bias_core", "trim_mirror")
DRIVE = ("prf_dbm", "vsrc_peak", "frf", "tlo", "tedge")
LNA_LEVELS_DBM = tuple(range(-50, -9, 5))
MIXER_LEVELS_DBM = tuple(np.arange(-60, -22.4, 2.5))
RF_PHASES = (0, 90, 180, 270)
SETTLE = 4e-9
STOP = 12e-9
RF_PERIODS = 12
SWITCHING_STOP = 10e-9
LO_PERIODS = 8
LOAD_STOP = 60e-9
LOAD_CURRENTS = (10e-6, -10e-6)
BRANCHES = ("i", "q")
IQ_SEEDS = tuple(range(1, 31))
MISMATCH_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


class BenchError(RuntimeError):
    pass


# drive settings of the top bench

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?[a-z]*", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt, "pow": math.pow, "exp": math.exp, "log10": math.log10}


def _number(match):
    value = float(match[1] + (match[2] or ""))
    if match[3]:
        value *= SUFFIXES[match[3].lower()]
    return repr(value)


def evaluate(text, known):
    """Value of a .param expression in the names already known; anything else raises BenchError."""
    source = NUMBER.sub(_number, text.strip().strip("{}").strip().strip("'"))

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in known:
            return known[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS and not node.keywords:
            return FUNCTIONS[node.func.id](*(walk(argument) for argument in node.args))
        raise BenchError(f"cannot evaluate {text!r}")

    try:
        return walk(ast.parse(source, mode="eval"))
    except (SyntaxError, ValueError, ZeroDivisionError, TypeError, OverflowError) as error:
        raise BenchError(f"cannot evaluate {text!r}: {error}") from None


def deck_parameters(text, names, overrides=None):
    """The named .param values of a deck, in order of definition; a missing or garbled one raises BenchError."""
    fixed = {key.lower(): value for key, value in (overrides or {}).items()}
    known = dict(fixed)
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
            if name.lower() not in fixed:
                known[name.lower()] = evaluate(value, known)
    missing = [name for name in names if name.lower() not in known]
    if missing:
        raise BenchError(f"the deck sets no {', '.join(missing)}")
    return {name: known[name.lower()] for name in names}


# deck pieces

def macro(path=ROOT / "ip" / "bodlyn.spice", leaves=LEAF_CELLS):
    """A SPICE file with its includes of other levels inlined and those of leaf cells dropped."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            included = path.parent / words[1].strip('"')
            if included.stem not in leaves:
                lines.append(macro(included, leaves))
            continue
        lines.append(line)
    return "\n".join(lines)


def top_deck():
    return (ROOT / "bench" / "top.sp").read_text()


def drive_parameter_lines(deck):
    return [line for line in deck.splitlines() if line.lower().startswith(".param")]


SIGNOFF_SETTINGS = {"CORNER", "PROCESS", "VDD", "TEMP", "SEED", "DIR", "HEADER", "NETLIST", "RES", "CAP", "HBT"}


def overrides(environment=None):
    """Deck parameters that the sign-off tool sets for this run (signoff sim --at), by name."""
    environment = os.environ if environment is None else environment
    found = {}
    for key, value in environment.items():
        if key.startswith("SIGNOFF_") and key[8:] not in SIGNOFF_SETTINGS:
            if not re.fullmatch(r"[A-Za-z]\w*", key[8:]) or not re.fullmatch(r"[-+.\w]+", value):
                raise BenchError(f"cannot pass {key}={value!r} to the decks")
            found[key[8:].lower()] = value
    return found


def override_lines():
    # Put these after every other .param line, because the last definition of a name wins.
    return [f".param {name}={value}" for name, value in overrides().items()]


def preamble(title, folder, deck):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    return [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{folder / "macro.spice"}"',
        f'.include "{ROOT / "bench" / "network.spice"}"',
        f'.include "{ROOT / "bench" / "trim_pins.spice"}"',
        *drive_parameter_lines(deck),
        *override_lines(),
    ]


SUPPLIES = """
vlna vdd_lna 0 {vsup}
vmix vdd_mix 0 {vsup}
vbias vdd_bias 0 {vsup}
"""

MACRO = """
xdut rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn t4 t3 t2 t1 t0
+ vdd_lna vdd_mix vdd_bias 0 bodlyn
.nodeset v(xdut.xbias.vn)=0.31 v(xdut.xbias.vp)=0.73 v(xdut.vcas)=1.0 v(xdut.ib)=0.57
"""


def trimmed_and_alive():
    """Control lines: the in-deck trim, the block currents, and a guard around what follows."""
    half = {name: 0.5 * value for name, value in typical.CURRENTS_MA.items()}
    return [
        f'.include "{ROOT / "bench" / "trim_control.spice"}"',
        "let i_lna_ma = -1e3 * i(vlna)",
        "let i_mix_ma = -1e3 * i(vmix)",
        "let i_bias_ma = -1e3 * i(vbias)",
        "print i_lna_ma i_mix_ma i_bias_ma",
        'echo "trim_ok = $trim_ok"',
        "let alive = 0",
        "if $trim_ok = 1",
        f"  let alive = (i_lna_ma ge {half['i_lna_ma']}) and (i_mix_ma ge {half['i_mix_ma']}) "
        f"and (i_bias_ma ge {half['i_bias_ma']})",
        "end",
        "print alive",
        "if alive = 1",
    ]


def complex_print(name, expression):
    return [f"let {name} = {expression}", f"let {name}_re = real({name})", f"let {name}_im = imag({name})",
            f"print {name}_re {name}_im"]


def level_runs(prefix, levels, saved):
    lines = []
    for index, level in enumerate(levels):
        lines += [f"alterparam prf_dbm = {level:g}", "reset",
                  f"tran 16p {STOP:g} {SETTLE:g} 16p", f"write {prefix}_{index:02d}.raw {' '.join(saved)}"]
    return lines


def lna_run(folder, deck, frf):
    """LNA with the network and both mixers as its load, LO held, trimmed first."""
    lines = preamble("Model block run: LNA into both mixers with the LO held", folder, deck)
    lines += [".param rf_ac=1 if_ac=0", SUPPLIES,
              "vrf src 0 dc 0 ac {rf_ac} sin(0 {vsrc_peak} {frf})",
              "rsrc src rf_in 50",
              "xnet rf_in rf_p rf_n network",
              *held_lo("{vsup}", "0"),
              *(f"cif{pin} if_{pin} 0 2p" for pin in ("ip", "in", "qp", "qn")),
              "iifip 0 if_ip dc 0 ac {if_ac}",
              "iifin 0 if_in dc 0 ac {if_ac} 180",
              "iifqp 0 if_qp dc 0 ac {if_ac}",
              "iifqn 0 if_qn dc 0 ac {if_ac} 180",
              MACRO, ".control", *trimmed_and_alive()]

    # read the gate capacitances at the operating point
    for branch in BRANCHES:
        mixer = f"xdut.xmix_{branch}"
        lines += [f"let cc_{branch} = @c.{mixer}.xcc_p.c1[capacitance]",
                  f"let c_wire_{branch} = @c.{mixer}.xw_gate_p.c1[capacitance]",
                  *(f"let {name}_{branch} = @n.{mixer}.xm_p.nsg13_lv_nmos[{name}]" for name in ("cgg", "cgsol", "cgdol", "cgd")),
                  f"print cc_{branch} c_wire_{branch} cgg_{branch} cgsol_{branch} cgdol_{branch} cgd_{branch}"]

    # drive the RF port at the carrier
    lines += [f"ac lin 1 {frf:.10g} {frf:.10g}",
              *complex_print("pins", "(v(rf_p) - v(rf_n)) / v(src)"),
              *complex_print("tank", "(v(xdut.lna_p) - v(xdut.lna_n)) / v(src)")]
    for branch in BRANCHES:
        mixer = f"xdut.xmix_{branch}"
        gate = f"(v({mixer}.gate_p) - v({mixer}.gate_n))"
        lines += [*complex_print(f"divider_{branch}", f"{gate} / (v(xdut.lna_p) - v(xdut.lna_n))"),
                  *complex_print(f"tail_gain_{branch}", f"(v({mixer}.tail_p) - v({mixer}.tail_n)) / {gate}")]

    # drive the IF outputs with opposite currents
    lines += ["alterparam rf_ac = 0", "alterparam if_ac = 1", "reset"]
    for tag, frequency in (("dc", 1e4), ("if", tone.F_IF)):
        lines += [f"ac lin 1 {frequency:.10g} {frequency:.10g}"]
        for branch in BRANCHES:
            lines += complex_print(f"z_{tag}_{branch}", f"(v(if_{branch}p) - v(if_{branch}n)) / 2")

    # step the RF level with the LO held
    lines += ["alterparam if_ac = 0", *level_runs("lna", LNA_LEVELS_DBM, ("v(src)", "v(rf_p)", "v(rf_n)", "v(xdut.lna_p)", "v(xdut.lna_n)")),
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_lo(high, low):
    return [f"vloip lo_ip_s 0 {high}", f"vloin lo_in_s 0 {low}", f"vloqp lo_qp_s 0 {high}", f"vloqn lo_qn_s 0 {low}",
            "rloip lo_ip_s lo_ip 50", "rloin lo_in_s lo_in 50", "rloqp lo_qp_s lo_qp 50", "rloqn lo_qn_s lo_qn 50"]


def held_if():
    """Each IF pin held at AC ground through a sense source.

    The 1 uF bench capacitor is open at DC, so the common-mode loops still set the operating point.
    """
    lines = []
    for pin in ("ip", "in", "qp", "qn"):
        lines += [f"vs{pin} if_{pin} if_{pin}_held 0", f"cheld{pin} if_{pin}_held 0 1u"]
    return lines


def mixer_run(folder, deck, frf):
    """Both mixers with the LO held and their IF outputs at AC ground, for the current into the switches."""
    lines = preamble("Model block run: mixer current into the held switches", folder, deck)
    lines += [SUPPLIES,
              "vrf src 0 dc 0 ac 1 sin(0 {vsrc_peak} {frf})",
              "rsrc src rf_in 50",
              "xnet rf_in rf_p rf_n network",
              *held_lo("{vsup}", "0"), *held_if(), MACRO, ".control", *trimmed_and_alive()]

    # drive the RF port at the carrier
    lines += [f"ac lin 1 {frf:.10g} {frf:.10g}"]
    for branch in BRANCHES:
        mixer = f"xdut.xmix_{branch}"
        lines += complex_print(f"gm_{branch}", f"(i(vs{branch}p) - i(vs{branch}n)) / (v({mixer}.gate_p) - v({mixer}.gate_n))")

    # step the RF level
    saved = [kind for branch in BRANCHES for kind in
             (f"v(xdut.xmix_{branch}.gate_p)", f"v(xdut.xmix_{branch}.gate_n)", f"i(vs{branch}p)", f"i(vs{branch}n)")]
    lines += [*level_runs("mixer", MIXER_LEVELS_DBM, saved), "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lo_drive(deck):
    """The top bench's LO sources and their 50 ohm resistors, as written there."""
    lines = [line for line in deck.splitlines() if re.match(r"[vr]lo[iq][pn]\s", line, re.I)]
    if len(lines) != 8:
        raise BenchError(f"the top bench has {len(lines)} LO source and resistor lines, not 8")
    return lines


def switching_run(folder, deck, frf):
    """Both mixers switched by the top bench's LO, with RF at the LO frequency, so the IF is at DC.

    The tail node holds its voltage through each LO crossing, so the switches see a dead time that
    a sweep of static LO levels does not show. Four RF phases give the commuted current's phasor.
    """
    lines = preamble("Model block run: mixer switched by the running LO", folder, deck)
    lines += [".param rf_phase=0", SUPPLIES,
              "vrf src 0 dc 0 sin(0 {vsrc_peak} {1/tlo} 0 0 {rf_phase})",
              "rsrc src rf_in 50",
              "xnet rf_in rf_p rf_n network",
              *lo_drive(deck), *held_if(), MACRO, ".control", *trimmed_and_alive()]
    saved = ["v(rf_p)", "v(rf_n)", "v(xdut.lna_p)", "v(xdut.lna_n)"] + [
        kind for branch in BRANCHES for kind in
        (f"v(xdut.xmix_{branch}.gate_p)", f"v(xdut.xmix_{branch}.gate_n)", f"i(vs{branch}p)", f"i(vs{branch}n)")]
    for index, phase in enumerate(RF_PHASES):
        lines += [f"alterparam rf_phase = {phase}", "reset", f"tran 16p {SWITCHING_STOP:g} 0 16p",
                  f"write switching_{index:02d}.raw {' '.join(saved)}"]
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_run(folder, deck, frf):
    """Both mixers switched by the top bench's LO with their real IF loads and opposite DC currents injected.

    A commuting quad loads its IF outputs harder than a held one, so R_L with its shunts is read
    with the LO running. The IF settles in about 8 ns, hence the longer run.
    """
    lines = preamble("Model block run: IF load with the LO running", folder, deck)
    lines += [".param if_dc=0", SUPPLIES,
              "vrf src 0 dc 0",
              "rsrc src rf_in 50",
              "xnet rf_in rf_p rf_n network",
              *lo_drive(deck),
              *(f"cif{pin} if_{pin} 0 2p" for pin in ("ip", "in", "qp", "qn")),
              *(f"iif{branch}p 0 if_{branch}p dc {{if_dc}}" for branch in BRANCHES),
              *(f"iif{branch}n if_{branch}n 0 dc {{if_dc}}" for branch in BRANCHES),
              MACRO, ".control", *trimmed_and_alive()]
    saved = [f"v(if_{branch}{side})" for branch in BRANCHES for side in ("p", "n")]
    for index, current in enumerate(LOAD_CURRENTS):
        lines += [f"alterparam if_dc = {current:g}", "reset", f"tran 16p {LOAD_STOP:g} 0 16p",
                  f"write load_{index:02d}.raw {' '.join(saved)}"]
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switched_resistance(folder, branch, tlo):
    """Each IF output's resistance with the LO running, from the DC currents injected in opposite senses."""
    levels = []
    for index in range(len(LOAD_CURRENTS)):
        plot = raw.last_plot(folder / f"load_{index:02d}.raw", "transient")
        time = plot["time"].real
        start = time[-1] - LO_PERIODS * tlo
        if start < 0.8 * LOAD_STOP:
            raise BenchError(f"the load run ends at {time[-1]:.3g} s, too short to settle")
        difference = (plot[f"v(if_{branch}p)"] - plot[f"v(if_{branch}n)"]).real
        grid = np.linspace(start, time[-1], LO_PERIODS * 64, endpoint=False)
        levels.append(np.interp(grid, time, difference).mean())
    return (levels[0] - levels[1]) / 2 / (LOAD_CURRENTS[0] - LOAD_CURRENTS[1])


def top_run(folder, deck):
    """bench/top.sp with the corner's header and cells, and its own includes made absolute."""
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip('"')
            if Path(name).name == "bodlyn.spice":
                lines += preamble("", folder, "")[1:4]
            else:
                lines.append(f'.include "{(ROOT / "bench" / name).resolve()}"')
            continue
        if line.strip().lower() == ".control":
            lines += override_lines()
        lines.append(line)
    return "\n".join(lines) + "\n"


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and the given seed."""
    lines, sections, seeds = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_FILES:
            line = f"{words[0]} {words[1]} {words[2].removesuffix('_mismatch')}_mismatch"
            sections += 1
        elif words and words[0].lower() == ".option" and re.search(r"\bseed=\d+", line):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            seeds += 1
        lines.append(line)
    if not sections or seeds != 1:
        raise BenchError(f"the header has {sections} MOS or passive sections and {seeds} seed options")
    return "\n".join(lines) + "\n"


def iq_deck(header, netlist):
    """bench/iq.sp on the given header and cells, without its own copies of the cells."""
    title, *body = (ROOT / "bench" / "iq.sp").read_text().splitlines()
    kept = [line for line in body if not (line.lower().startswith(".include") and "../ip/" in line)]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *kept]) + "\n"


def iq_spread(folder):
    """G_I - G_Q of the iq bench's block run over fixed mismatch seeds at this corner."""
    corner = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    differences = []
    for seed in IQ_SEEDS:
        header = folder / f"iq_header_{seed:02d}.spice"
        header.write_text(mismatch_header(corner, seed))
        log = kit.run(iq_deck(header, netlist), folder, f"iq_{seed:02d}")
        found = printed(log, ["gain_i_db", "gain_q_db"])
        differences.append(found["gain_i_db"] - found["gain_q_db"])
    return differences


# reading the runs

def printed(log, names):
    found = figures.figures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the run prints no {', '.join(missing)}")
    return {name: found[name] for name in names}


def phasor(found, name):
    return complex(found[f"{name}_re"], found[f"{name}_im"])


def phasors(log, names):
    found = printed(log, [f"{name}_{part}" for name in names for part in ("re", "im")])
    return {name: phasor(found, name) for name in names}


def tone_amplitude(plot, positive, negative, frf, current=False):
    time = plot["time"].real
    kind = "i" if current else "v"
    signal = (plot[f"{kind}({positive})"] - plot[f"{kind}({negative})"]).real
    start = time[-1] - RF_PERIODS / frf
    if start < SETTLE:
        raise BenchError(f"the level run ends at {time[-1]:.3g} s, too short for {RF_PERIODS} RF periods")
    amplitude, _ = tone.amplitude(time, signal, frf, start, RF_PERIODS, 64)
    return amplitude


def sweep(folder, prefix, count, stage):
    """(input amplitudes, gains) of a level sweep, each point from its own raw file."""
    inputs, gains = [], []
    for index in range(count):
        plot = raw.last_plot(folder / f"{prefix}_{index:02d}.raw", "transient")
        into, out = stage(plot)
        inputs.append(into)
        gains.append(out / into)
    return np.array(inputs), np.array(gains)


def alive(log, name):
    """True when the trim fused a code and every block draws half its typical current."""
    found = figures.figures(log)
    if found.get("trim_ok") != 1:
        print(f"model bench: the in-deck trim of the {name} run refused the part")
        return False
    currents = printed(log, list(typical.CURRENTS_MA))
    if low := typical.dead(currents):
        print(f"model bench: {', '.join(low)} under half of typical in the {name} run")
        return False
    return True


# the model's parameters

def parameters(folder, deck):
    """Block runs at this corner and sample, turned into the model's parameters; None for a dead part."""
    drive = deck_parameters(deck, DRIVE, {name: float(evaluate(value, {})) for name, value in overrides().items()
                                          if name in DRIVE})
    (folder / "macro.spice").write_text(macro() + "\n")
    logs = {}
    for name, build in (("lna", lna_run), ("mixer", mixer_run), ("switching", switching_run), ("load", load_run)):
        print(f"model bench: {name} block run", flush=True)
        logs[name] = kit.run(build(folder, deck, drive["frf"]), folder, name)
        if not alive(logs[name], name):
            return None
    found = collect(folder, drive, logs["lna"], logs["mixer"])
    print(f"model bench: iq block run over {len(IQ_SEEDS)} mismatch seeds", flush=True)
    found["iq_differences_db"] = iq_spread(folder)
    return found


def commuted(folder, branch, tlo):
    """Commuted transconductance: DC of the differential switch current over the gate amplitude at the LO frequency.

    Opposite RF phases are subtracted, so an offset of the part drops out.
    """
    currents, gates = [], []
    for index in range(len(RF_PHASES)):
        plot = raw.last_plot(folder / f"switching_{index:02d}.raw", "transient")
        time = plot["time"].real
        start = time[-1] - LO_PERIODS * tlo
        if start < 0.4 * time[-1]:
            raise BenchError(f"the switching run ends at {time[-1]:.3g} s, too short to settle and hold {LO_PERIODS} LO periods")
        difference = (plot[f"i(vs{branch}p)"] - plot[f"i(vs{branch}n)"]).real
        grid = np.linspace(start, time[-1], LO_PERIODS * 64, endpoint=False)
        currents.append(np.interp(grid, time, difference).mean())
        mixer = f"xdut.xmix_{branch}"
        gate = (plot[f"v({mixer}.gate_p)"] - plot[f"v({mixer}.gate_n)"]).real
        gates.append(tone.amplitude(time, gate, 1 / tlo, start, LO_PERIODS, 64)[0])
    in_phase = currents[0] - currents[2]
    quadrature = currents[1] - currents[3]
    return math.hypot(in_phase, quadrature) / 2 / np.mean(gates)


def switched_ratios(folder, tlo):
    """Pins to tank and tank to each gate at the LO frequency in the first switching run, as checks on the AC."""
    plot = raw.last_plot(folder / "switching_00.raw", "transient")
    time = plot["time"].real
    start = time[-1] - LO_PERIODS * tlo

    def amplitude(positive, negative):
        return tone.amplitude(time, (plot[f"v({positive})"] - plot[f"v({negative})"]).real, 1 / tlo, start, LO_PERIODS, 64)[0]

    tank = amplitude("xdut.lna_p", "xdut.lna_n")
    ratios = {"lna": tank / amplitude("rf_p", "rf_n")}
    for branch in BRANCHES:
        ratios[branch] = amplitude(f"xdut.xmix_{branch}.gate_p", f"xdut.xmix_{branch}.gate_n") / tank
    return ratios


def collect(folder, drive, lna_log, mixer_log):
    """The model's parameters from the logs and raw files of both block runs."""
    frf = drive["frf"]
    ac = phasors(lna_log, ["pins", "tank"] + [f"{kind}_{branch}" for kind in ("divider", "tail_gain", "z_dc", "z_if")
                                             for branch in BRANCHES])
    caps = printed(lna_log, [f"{name}_{branch}" for name in ("cc", "c_wire", "cgg", "cgsol", "cgdol", "cgd")
                             for branch in BRANCHES])

    # LNA from its level sweep
    def lna_stage(plot):
        return tone_amplitude(plot, "rf_p", "rf_n", frf), tone_amplitude(plot, "xdut.lna_p", "xdut.lna_n", frf)

    pins, lna_gains = sweep(folder, "lna", len(LNA_LEVELS_DBM), lna_stage)
    _, lna_k = model.cubic_fit(pins, lna_gains)
    found = {
        "drive": drive,
        "source_ohm": drive["vsrc_peak"] ** 2 / (8e-3 * 10 ** (drive["prf_dbm"] / 10)),
        "lna": {"gain": model.lna_gain(ac["tank"], ac["pins"]), "pins_ratio": abs(ac["pins"]), "k": lna_k,
                "sweep_pins_v": pins.tolist(), "sweep_gain": lna_gains.tolist()},
    }

    # each mixer from its held AC, its level sweep and the switching runs
    held = phasors(mixer_log, [f"gm_{branch}" for branch in BRANCHES])
    switched = switched_ratios(folder, drive["tlo"])
    found["lna"]["gain_switched"] = switched["lna"]
    for branch in BRANCHES:
        def mixer_stage(plot, branch=branch):
            mixer = f"xdut.xmix_{branch}"
            return (tone_amplitude(plot, f"{mixer}.gate_p", f"{mixer}.gate_n", frf),
                    tone_amplitude(plot, f"vs{branch}p", f"vs{branch}n", frf, current=True))

        gates, transconductances = sweep(folder, "mixer", len(MIXER_LEVELS_DBM), mixer_stage)
        _, mixer_k = model.cubic_fit(gates, transconductances)
        c_gate = model.gate_capacitance(caps[f"cgg_{branch}"], caps[f"cgsol_{branch}"], caps[f"cgdol_{branch}"],
                                        caps[f"cgd_{branch}"], ac[f"tail_gain_{branch}"], caps[f"c_wire_{branch}"])
        gm_eff = abs(held[f"gm_{branch}"])
        found[f"mixer_{branch}"] = {
            "cc": caps[f"cc_{branch}"],
            "c_gate": c_gate,
            "divider_ac": abs(ac[f"divider_{branch}"]),
            "divider_switched": switched[branch],
            "gm_eff": gm_eff,
            "r_if": switched_resistance(folder, branch, drive["tlo"]),
            "r_if_held": ac[f"z_dc_{branch}"].real,
            "c_if": model.if_capacitance(ac[f"z_if_{branch}"]),
            "z_if_ac": abs(ac[f"z_if_{branch}"]),
            "fundamental": model.switching_fundamental(commuted(folder, branch, drive["tlo"]), gm_eff),
            "k": mixer_k,
            "sweep_gate_v": gates.tolist(),
            "sweep_gm": transconductances.tolist(),
        }
    return found


def report(found):
    """The parameter lines, one a figure."""
    lna = found["lna"]
    lines = {
        "lna_gain_db": 20 * math.log10(lna["gain"]),
        "lna_gain_switched_db": 20 * math.log10(lna["gain_switched"]),
        "pins_ratio": lna["pins_ratio"],
        "lna_k_per_v2": lna["k"],
        "source_ohm": found["source_ohm"],
        "lo_edge_ps": found["drive"]["tedge"] * 1e12,
    }
    if (a1db := model.amplitude_at_compression(lna["k"])) is not None:
        lines["lna_a1db_cubic_mv"] = a1db * 1e3
    if (swept := model.swept_compression(lna["sweep_pins_v"], lna["sweep_gain"])) is not None:
        lines["lna_a1db_swept_mv"] = swept * 1e3
    for branch in BRANCHES:
        mixer = found[f"mixer_{branch}"]
        tag = f"mixer_{branch}"
        lines |= {
            f"cc_{branch}_ff": mixer["cc"] * 1e15,
            f"c_gate_{branch}_ff": mixer["c_gate"] * 1e15,
            f"divider_{branch}_db": 20 * math.log10(model.coupling_divider(mixer["cc"], mixer["c_gate"])),
            f"divider_{branch}_ac_db": 20 * math.log10(mixer["divider_ac"]),
            f"divider_{branch}_switched_db": 20 * math.log10(mixer["divider_switched"]),
            f"gm_eff_{branch}_ms": mixer["gm_eff"] * 1e3,
            f"r_if_{branch}_ohm": mixer["r_if"],
            f"r_if_held_{branch}_ohm": mixer["r_if_held"],
            f"c_if_{branch}_ff": mixer["c_if"] * 1e15,
            f"if_pole_{branch}_db": 20 * math.log10(model.if_impedance(mixer["r_if"], mixer["c_if"]) / mixer["r_if"]),
            f"lo_edge_{branch}_db": 20 * math.log10(mixer["fundamental"] / (4 / math.pi)),
            f"{tag}_gain_db": 20 * math.log10(model.chain(found, branch)[2]),
            f"{tag}_k_per_v2": mixer["k"],
        }
        if (a1db := model.amplitude_at_compression(mixer["k"])) is not None:
            lines[f"{tag}_a1db_cubic_mv"] = a1db * 1e3
        if (swept := model.swept_compression(mixer["sweep_gate_v"], mixer["sweep_gm"])) is not None:
            lines[f"{tag}_a1db_swept_mv"] = swept * 1e3
    lines["gain_q_db"] = model.conversion_gain_db(*model.chain(found, "q"))
    differences = np.asarray(found["iq_differences_db"])
    lines["iq_mean_db"] = float(differences.mean())
    lines["iq_sigma_db"] = float(differences.std(ddof=1))
    lines["iq_imbalance_db"] = model.iq_imbalance_db(differences)
    return lines


# the top transient

def transistor_gain(folder, deck):
    """gain_i_db of the top transient; None for a part that the trim refused or a dead core."""
    print("model bench: top transient", flush=True)
    log = kit.run(top_run(folder, deck), folder, "top")
    path = folder / "top.raw"
    if re.search(r"in-deck trim refused the part", log) or not path.exists():
        print("model bench: the in-deck trim of the top run refused the part")
        return None
    plot = raw.last_plot(path, "transient")
    currents, _ = top_post.supply(plot)
    if low := typical.dead(currents):
        print(f"model bench: {', '.join(low)} under half of typical in the top run")
        return None
    return top_post.measure(plot)["gain_i_db"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = top_deck()
    try:
        found = parameters(folder, deck)
        if found is None:
            print("model bench: no figure")
            return 0
        for name, value in report(found).items():
            print(f"{name} = {value:.6g}", flush=True)
        level = found["drive"]["prf_dbm"]
        gain = model.gain_at_level_db(found, level)
        p1db = model.p1db_dbm(found)
        (folder / "parameters.json").write_text(json.dumps(found, indent=1) + "\n")

        transistor = transistor_gain(folder, deck)
        if transistor is None:
            print("model bench: no figure")
            return 0
    except (kit.SimulationError, raw.RawError, tone.ToneError, model.ModelError, BenchError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print(f"gain_db = {gain:.6g}")
    print(f"gain_transistor_db = {transistor:.6g}")
    print(f"gain_error_db = {abs(gain - transistor):.6g}")
    print(f"p1db_dbm = {p1db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
