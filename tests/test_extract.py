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
    assert "C0 a_1_n5# a_254_n1400# 0.1f" in lines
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
    assert "C0 a_1_n5# a_254_n1400# 0.1f" in folded
    assert "Cg3 s_p vss 0.03084f" in folded and "Cg1 a_254_n1400# vss 0.03084f" in folded
    assert not [line for line in folded if "s_p a_254_n1400#" in line]
    before, after = totals(" ".join(words) for words in capacitors), totals(folded)
    for net in before:
        if net != "vss":
            assert after[net] == pytest.approx(before[net]), net


def test_a_coupling_at_the_fold_line_stays_and_zero_values_go():
    folded = extract.fold([["C0", "a", "b", "0.05f"], ["C1", "a", "vss", "0"], ["C2", "c", "a", "1.5p"]], "vss")
    assert folded == ["C0 a b 0.05f", "C1 a c 1500f"]


def test_couplings_come_out_alike_in_any_order_and_either_end_first():
    capacitors = [["C0", "b", "a", "2f"], ["C1", "c", "a", "1f"], ["C2", "a", "b", "0.5f"], ["C3", "c", "vss", "3f"]]
    folded = extract.fold(capacitors, "vss")
    assert folded == ["C0 a b 2.5f", "C1 a c 1f", "Cg0 c vss 3f"]
    for order in (capacitors[::-1], [capacitors[2], capacitors[0], capacitors[3], capacitors[1]]):
        swapped = [[words[0], words[2], words[1], words[3]] for words in order]
        assert extract.fold(order, "vss") == folded and extract.fold(swapped, "vss") == folded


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


CASES = Path(__file__).parent / "cases"


def summed(merged="fingers_merged.spice", fingers="fingers_apart.spice"):
    text, count = extract.sum_fingers((CASES / merged).read_text(), (CASES / fingers).read_text(), "pair")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    return lines, count


def junctions(line):
    values = dict(word.split("=", 1) for word in line.split() if "=" in word)
    return {name: extract.metres(values[name]) for name in ("ad", "as", "pd", "ps")}


@pytest.mark.parametrize("device, ad_um2, as_um2, pd_um, ps_um", [
    ("X0", 2.49 / 3, 1.89 / 3, 15.06 / 3, 12.06 / 3),
    ("X1", 1.9 / 2, 2.65 / 2, 10.76 / 2, 16.06 / 2),
    ("X2", 1.06 / 2, 2.5 / 2, 7.06 / 2, 12 / 2),
    ("X3", 0.2, 0.2, 1.8, 1.8),
])
def test_merged_junctions_are_the_fingers_sum_over_m(device, ad_um2, as_um2, pd_um, ps_um):
    lines, _ = summed()
    found = junctions(lines[device])
    assert found["ad"] == pytest.approx(ad_um2 * 1e-12, rel=1e-5)
    assert found["as"] == pytest.approx(as_um2 * 1e-12, rel=1e-5)
    assert found["pd"] == pytest.approx(pd_um * 1e-6, rel=1e-5)
    assert found["ps"] == pytest.approx(ps_um * 1e-6, rel=1e-5)


def test_summing_keeps_everything_else_of_the_line():
    lines, count = summed()
    assert count == 3
    assert lines["X0"] == "X0 tail in out vss sg13_lv_nmos ad=0.83p pd=5.02u as=0.63p ps=4.02u w=3u l=0.13u M=3"
    assert lines["X1"].endswith("w=5u l=0.26u M=2")
    assert lines["X4"] == "X4 out in rppd l=10u w=1u"


def test_a_source_without_area_keeps_a_trace_so_the_kit_takes_the_drain():
    merged, fingers = (CASES / "fingers_merged.spice").read_text(), (CASES / "fingers_apart.spice").read_text()
    bare = fingers.replace("as=2.5p ps=12u", "as=0 ps=12u")
    text, _ = extract.sum_fingers(merged, bare, "pair")
    line = next(line for line in text.splitlines() if line.startswith("X2 "))
    found = junctions(line)
    assert 0 < found["as"] <= 1e-18 and found["ad"] == pytest.approx(1.06e-12 / 2, rel=1e-5)
    assert found["ps"] == pytest.approx(6e-6, rel=1e-5)


def test_a_garbled_finger_fails():
    with pytest.raises(ValueError, match="no readable ad"):
        summed(fingers="fingers_garbled.spice")


def test_fingers_that_do_not_add_up_to_m_fail(tmp_path):
    short = (CASES / "fingers_apart.spice").read_text().replace("X2 out in tail", "X2 out vb tail")
    (tmp_path / "short.spice").write_text(short)
    with pytest.raises(RuntimeError, match="not M times w"):
        extract.sum_fingers((CASES / "fingers_merged.spice").read_text(), short, "pair")


def test_a_finger_left_over_or_a_device_without_fingers_fails():
    merged, fingers = (CASES / "fingers_merged.spice").read_text(), (CASES / "fingers_apart.spice").read_text()
    extra = fingers.replace("X8 out", "X9 vb in vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.5u\nX8 out")
    with pytest.raises(RuntimeError, match="fold into no merged MOS"):
        extract.sum_fingers(merged, extra, "pair")
    with pytest.raises(RuntimeError, match="no finger"):
        extract.sum_fingers(merged, fingers.replace("X4 vb vb vss", "X4 vb vdd vss"), "pair")
    with pytest.raises(RuntimeError, match="no MOS"):
        extract.sum_fingers(merged, fingers, "mixer")


@pytest.mark.parametrize("value, metres", [("3.38u", 3.38e-6), ("0.57p", 0.57e-12), ("0.15232n", 0.15232e-9),
                                           ("0.74382m", 0.74382e-3), ("0", 0.0), ("2e-6", 2e-6)])
def test_sizes(value, metres):
    assert extract.metres(value) == pytest.approx(metres)


@pytest.mark.parametrize("value", ["0.5q", "-1u", "u", "3.38uu"])
def test_a_garbled_size_fails(value):
    with pytest.raises(ValueError, match="not a number"):
        extract.metres(value)


def test_summed_lines_carry_each_net_s_junctions_as_the_fingers_do():
    merged, fingers = (CASES / "fingers_merged.spice").read_text(), (CASES / "fingers_apart.spice").read_text()
    text, _ = extract.sum_fingers(merged, fingers, "pair")
    after, apart, kept = (extract.junction_totals(netlist, "pair") for netlist in (text, fingers, merged))
    print("summed", after, "fingers", apart, "kept", kept)
    assert after.keys() == apart.keys() == {"tail", "out", "vdd", "vb", "vss"}
    for net in apart:
        assert after[net] == pytest.approx(apart[net], rel=1e-5), net
    assert after["tail"] == pytest.approx(2.49) and after["out"] == pytest.approx(1.89 + 1.9)
    assert kept["tail"] == pytest.approx(1.71) and kept["vdd"] == pytest.approx(3.4)
