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
    assert sum(line.startswith("C") for line in lines) == 4


def test_missing_cell_or_ground_fails():
    with pytest.raises(RuntimeError, match="no .subckt"):
        extract.mend(MAGIC, "mixer", "vss")
    with pytest.raises(RuntimeError, match="no port gnd"):
        extract.mend(MAGIC, "lna_core", "gnd")
