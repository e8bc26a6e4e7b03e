import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("extract", Path(__file__).parent.parent / "layout" / "extract.py")
extract = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extract)

MAGIC = """* NGSPICE file created from lna_core.ext - technology: ihp-sg13g2

.subckt lna_core ib vcas d_p g_p s_p vss
X0 s_p g_p d_p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
+ M=64
X1 g_p s_p cap_cmim l=9.4u w=9.4u
X2 g_p a_168_n1400# vss rppd l=46u w=0.5u
X3 vss ib a_9_n20# vss sg13_lv_nmos ad=0.37p pd=2.33u as=0.37p ps=2.33u w=1.95u l=0.13u M=4 pre_layout=1
C0 s_p a_254_n1400# 0.03084f
C1 a_254_n1400# a_1_n5# 0.1f
C2 a_168_n1400# vss 0.2f
C3 d_p vss 1f
.ends
"""


def test_every_mos_gets_pre_layout_off():
    netlist, _ = extract.mend(MAGIC, "lna_core", "vss")
    devices = [line for line in netlist.splitlines() if line.startswith("X")]
    assert devices[0].endswith("M=64 pre_layout=0")
    assert devices[3].count("pre_layout") == 1 and devices[3].endswith("pre_layout=0")
    assert "pre_layout" not in devices[1] and "pre_layout" not in devices[2]


def test_capacitor_only_nets_leak_to_ground():
    netlist, loose = extract.mend(MAGIC, "lna_core", "vss")
    assert loose == ["a_1_n5#", "a_254_n1400#"]
    assert "Rleak0 a_1_n5# vss 1e15" in netlist and "Rleak1 a_254_n1400# vss 1e15" in netlist
    assert netlist.count("Rleak") == 2


def test_netlist_keeps_ports_and_capacitors():
    netlist, _ = extract.mend(MAGIC, "lna_core", "vss")
    lines = netlist.splitlines()
    assert lines[1] == ".subckt lna_core ib vcas d_p g_p s_p vss"
    assert lines[-1] == ".ends lna_core"
    assert "C1 a_254_n1400# a_1_n5# 0.1f" in lines
    assert sum(line.startswith("C") for line in lines) == 5


def totals(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc":
            for net in words[1:3]:
                found[net] = found.get(net, 0.0) + extract.femtofarads(words[3])
    return found


def test_tiny_couplings_fold_to_ground_and_each_net_keeps_its_total():
    capacitors = [line.split() for line in MAGIC.splitlines() if line.startswith("C")]
    folded = extract.fold(capacitors, "vss")
    print("\n".join(folded))
    assert "C1 a_254_n1400# a_1_n5# 0.1f" in folded
    assert "Cg3 s_p vss 0.03084f" in folded and "Cg1 a_254_n1400# vss 0.03084f" in folded
    assert not [line for line in folded if "s_p a_254_n1400#" in line]
    before, after = totals(" ".join(words) for words in capacitors), totals(folded)
    for net in before:
        if net != "vss":
            assert after[net] == pytest.approx(before[net]), net


def test_a_coupling_at_the_fold_line_stays_and_zero_values_go():
    folded = extract.fold([["C0", "a", "b", "0.05f"], ["C1", "a", "vss", "0"], ["C2", "b", "a", "1.5p"]], "vss")
    assert folded == ["C0 a b 0.05f", "C2 b a 1500f"]


@pytest.mark.parametrize("value, femtofarads", [("0.03084f", 0.03084), ("1.2p", 1200), ("5a", 0.005), ("2e-15", 2), ("0", 0)])
def test_capacitance_units(value, femtofarads):
    assert extract.femtofarads(value) == pytest.approx(femtofarads)


def test_a_garbled_capacitance_fails():
    with pytest.raises(ValueError, match="not a number"):
        extract.femtofarads("0.1ff")


def test_missing_cell_or_ground_fails():
    with pytest.raises(RuntimeError, match="no .subckt"):
        extract.mend(MAGIC, "mixer", "vss")
    with pytest.raises(RuntimeError, match="no port gnd"):
        extract.mend(MAGIC, "lna_core", "gnd")
