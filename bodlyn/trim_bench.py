"""Trim bench: pick the code at 1.2 V and 27 C from itest, fuse it, judge the vdd_lna current at each supply."""

import os
import sys
from pathlib import Path

from . import figures, kit, trim, typical

ROOT = Path(__file__).resolve().parent.parent
TARGET_LNA_A = 3.0e-3
REPLICA_RATIO = 15.2
TARGET_ITEST_A = TARGET_LNA_A / 2 / REPLICA_RATIO
TRIM_VDD = 1.2
SUPPLIES = (1.08, 1.2, 1.32)
RAMP = 10e-6
STOP = 14e-6
LEAF_CELLS = ("bias_core", "trim_mirror", "lna_core")


def circuit(code, vsup):
    bits = trim.bits(code)
    lines = [
        f".param vsup={vsup}",
        f"vlna vdd_lna 0 pwl(0 0 {RAMP} {{vsup}})",
        f"vbias vdd_bias 0 pwl(0 0 {RAMP} {{vsup}})",
        f"vtest itest 0 pwl(0 0 {RAMP} {{vsup}})",
        *(f"v{name} {name} 0 pwl(0 0 {RAMP} {{vsup*{value}}})" for name, value in bits.items()),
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
        f"meas tran test_avg avg i(vtest) from={STOP - 1e-6} to={STOP}",
        f"meas tran bias_avg avg i(vbias) from={STOP - 1e-6} to={STOP}",
        "let i_lna_run = -lna_avg",
        "let i_test_run = -test_avg",
        "let i_bias_run = -bias_avg",
        "print i_lna_run i_test_run i_bias_run",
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
    deck = "\n".join([f"* trim run, code {code}, {vsup} V", *header_and_netlist(corner),
                      f'.include "{ROOT}/ip/inductors.spice"', f'.include "{ROOT}/ip/lna.spice"', circuit(code, vsup)])
    log = kit.run(deck, folder, name)
    found = figures.figures(log)
    try:
        return {key: found[key] for key in ("i_lna_run", "i_test_run", "i_bias_run")}
    except KeyError as error:
        raise kit.SimulationError(f"{folder}/{name}.log prints no {error}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", TRIM_VDD))
    print(f"trim bench: code picked at {TRIM_VDD} V, judged at {vdd} V", flush=True)

    nominal = {vsup: simulate(trim.NOMINAL_CODE, vsup, folder) for vsup in SUPPLIES}
    for vsup, run in nominal.items():
        tag = f"{vsup:.2f}".replace(".", "v")
        print(f"i_lna13_{tag}_ma = {run['i_lna_run'] * 1e3:.5g}")
    at_trim = nominal[TRIM_VDD]
    print(f"i_bias_ma = {at_trim['i_bias_run'] * 1e3:.5g}")
    print(f"itest13_ua = {at_trim['i_test_run'] * 1e6:.5g}")
    if at_trim["i_bias_run"] < 0.5e-3 * typical.CURRENTS_MA["i_bias_ma"] or at_trim["i_lna_run"] < 0.5 * TARGET_LNA_A:
        print("trim bench: the bias core or the LNA is under half its typical current, so no figure is given")
        return 0

    # pick, check the picked code at the tester's supply, then fuse it
    code = trim.pick(at_trim["i_test_run"], TARGET_ITEST_A)
    print(f"trim_code = {code}")
    fused = {vsup: simulate(code, vsup, folder) for vsup in SUPPLIES}
    checked = fused[TRIM_VDD]["i_test_run"]
    print(f"itest_trimmed_ua = {checked * 1e6:.5g}")
    if not trim.accepted(checked, TARGET_ITEST_A):
        print(f"trim bench: itest at code {code} is more than one step from its target, so the part is rejected")
        return 0
    trim.write_fuse_map(folder / "fuse_map.txt", code, at_trim["i_test_run"], TARGET_ITEST_A)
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
