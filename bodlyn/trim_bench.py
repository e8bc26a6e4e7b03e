"""Trim bench: pick the code at 1.2 V and 27 C from the vdd_lna current, fuse it, judge it at each supply."""

import os
import sys
from pathlib import Path

from . import figures, kit, trim, typical

ROOT = Path(__file__).resolve().parent.parent
TARGET_LNA_A = 3.0e-3
TRIM_VDD = 1.2
SUPPLIES = (1.08, 1.2, 1.32)
RAMP = 10e-6
STOP = 14e-6
LEAF_CELLS = ("bias_core", "trim_mirror", "lna_core")


def circuit(code, vsup):
    # Keep every run's text the same but for this .param line, so that each run of one
    # mismatch sample draws its devices in the same order and gets the same part.
    levels = " ".join(f"trim_{name}={value}" for name, value in trim.bits(code).items())
    lines = [
        f".param vsup={vsup} {levels}",
        f"vlna vdd_lna 0 pwl(0 0 {RAMP} {{vsup}})",
        f"vbias vdd_bias 0 pwl(0 0 {RAMP} {{vsup}})",
        *(f"v{name} {name} 0 pwl(0 0 {RAMP} {{vsup*trim_{name}}})" for name in trim.BITS),
        "vimixi imix_i 0 0.6",
        "vimixq imix_q 0 0.6",
        "vicmi icm_i 0 0.6",
        "vicmq icm_q 0 0.6",
        "xbias iref imix_i imix_q icm_i icm_q vcas vdd_bias 0 bias_core",
        "xtrim iref ib t4 t3 t2 t1 t0 vdd_bias 0 trim_mirror",
        "xlna g_p g_n out_p out_n ib vcas vdd_lna 0 lna",
        ".control",
        f"tran 20n {STOP} 0 20n",
        f"meas tran lna_avg avg i(vlna) from={STOP - 1e-6} to={STOP}",
        f"meas tran bias_avg avg i(vbias) from={STOP - 1e-6} to={STOP}",
        "let i_lna_run = -lna_avg",
        "let i_bias_run = -bias_avg",
        "print i_lna_run i_bias_run",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def header_and_netlist(corner=None):
    """The sign-off tool's header and cells where it runs this bench; else the kit at `corner` and the ip files."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist and corner is None:
        return [f'.include "{header}"', f'.include "{netlist}"']
    process, res, cap = corner or ("tt", "typ", "typ")
    return [kit.header(process, res, cap, temp=27).rstrip()] + [f'.include "{ROOT}/ip/{cell}.spice"' for cell in LEAF_CELLS]


def simulate(code, vsup, folder, corner=None):
    name = f"code{code:02d}_{vsup:.2f}v".replace(".", "v", 1)
    deck = "\n".join(["* trim run", *header_and_netlist(corner),
                      f'.include "{ROOT}/bench/drive.spice"', f'.include "{ROOT}/ip/inductors.spice"', f'.include "{ROOT}/ip/lna.spice"', circuit(code, vsup)])
    log = kit.run(deck, folder, name)
    found = figures.figures(log)
    try:
        return {key: found[key] for key in ("i_lna_run", "i_bias_run")}
    except KeyError as error:
        raise kit.SimulationError(f"{folder}/{name}.log prints no {error}") from None


def tag(vsup):
    return f"{vsup:.2f}".replace(".", "v")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", TRIM_VDD))
    print(f"trim bench: code picked at {TRIM_VDD} V, judged at {vdd} V", flush=True)

    # read the part at code 13 at each supply
    nominal = {vsup: simulate(trim.NOMINAL_CODE, vsup, folder) for vsup in SUPPLIES}
    for vsup, run in nominal.items():
        print(f"i_lna13_{tag(vsup)}_ma = {run['i_lna_run'] * 1e3:.5g}")
    at_trim = nominal[TRIM_VDD]
    print(f"i_bias_ma = {at_trim['i_bias_run'] * 1e3:.5g}")
    if at_trim["i_bias_run"] < 0.5e-3 * typical.CURRENTS_MA["i_bias_ma"] or at_trim["i_lna_run"] < 0.5 * TARGET_LNA_A:
        print("trim bench: the bias core or the LNA is under half its typical current, so no figure is given")
        return 0

    # pick, read back and step at the tester's supply
    reads = {trim.NOMINAL_CODE: at_trim}

    def read(code):
        if code not in reads:
            reads[code] = simulate(code, TRIM_VDD, folder)
        print(f"trim bench: {reads[code]['i_lna_run'] * 1e3:.5g} mA at code {code}", flush=True)
        return reads[code]["i_lna_run"]

    try:
        code, fused_current, _ = trim.procedure(read, TARGET_LNA_A)
    except trim.TrimRangeError as error:
        print(f"trim bench: the part is rejected, so no figure is given: {error}")
        return 0
    print(f"picked_code = {trim.pick(at_trim['i_lna_run'], TARGET_LNA_A)}")
    print(f"trim_code = {code}")
    print(f"i_lna_fused_1v20_ma = {fused_current * 1e3:.5g}")
    trim.write_fuse_map(folder / "fuse_map.txt", code, at_trim["i_lna_run"], fused_current, TARGET_LNA_A)

    # hold the fused code at every supply
    fused = {vsup: reads[code] if vsup == TRIM_VDD else simulate(code, vsup, folder) for vsup in SUPPLIES}
    judged = fused.get(vdd) or simulate(code, vdd, folder)
    untrimmed = nominal.get(vdd) or simulate(trim.NOMINAL_CODE, vdd, folder)
    spread = max(abs(run["i_lna_run"] / fused[TRIM_VDD]["i_lna_run"] - 1) for run in fused.values())
    print(f"supply_pct = {spread * 100:.4g}")
    print(f"i_lna_trimmed_ma = {judged['i_lna_run'] * 1e3:.5g}")
    print(f"error_pct = {abs(judged['i_lna_run'] / TARGET_LNA_A - 1) * 100:.4g}")
    print(f"untrimmed_pct = {abs(untrimmed['i_lna_run'] / TARGET_LNA_A - 1) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
