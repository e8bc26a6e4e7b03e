import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("symmetry", Path(__file__).parent.parent / "layout" / "symmetry.py")
symmetry = importlib.util.module_from_spec(spec)
spec.loader.exec_module(symmetry)

CASES = Path(__file__).parent / "cases"


def listed(text):
    """The (net, net, off by) rows of a listing."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 12 and words[8:10] == ["off", "by"]:
            rows.append((words[0], words[1], float(words[10])))
    return rows


def totals(text):
    """Each side's total from the totals block."""
    rows, lines = {}, text.splitlines()
    for line in lines[lines.index("totals") + 1:]:
        words = line.split()
        if len(words) == 10 and words[6:8] == ["off", "by"]:
            rows[words[0]], rows[words[3]] = float(words[1]), float(words[4])
    return rows


def test_values_in_femtofarads():
    assert symmetry.farads("4.1f") == pytest.approx(4.1)
    assert symmetry.farads("1.7e-15") == pytest.approx(1.7)
    assert symmetry.farads("0.3p") == pytest.approx(300.0)
    assert symmetry.farads("25a") == pytest.approx(0.025)
    assert symmetry.farads("0") == 0.0
    for text in ("seven", "1.7x", "2meg", ""):
        with pytest.raises(ValueError):
            symmetry.farads(text)


def test_swap_takes_each_side_to_the_other():
    assert symmetry.swap("lo_p") == "lo_n"
    assert symmetry.swap("tail_n") == "tail_p"
    assert symmetry.swap("vss") == "vss"
    assert symmetry.swap("(internal)") == "(internal)"


def test_skewed_pairs_are_listed_with_their_sign(capsys):
    assert symmetry.main([str(CASES / "symmetry_skewed.spice")]) == 1
    out = capsys.readouterr().out
    print(out)
    rows = listed(out)
    assert rows[0] == ("lo_n", "vss", pytest.approx(-2.4))
    assert ("tail_n", "vss", pytest.approx(-0.6)) in rows
    # 0.05 fF apart, but 17 % of the larger
    assert ("if_n", "lo_n", pytest.approx(-0.05)) in rows
    assert len(rows) == 3
    total = totals(out)
    assert total["lo_p"] == pytest.approx(7.8)
    assert total["lo_n"] == pytest.approx(5.35)
    assert total["tail_p"] - total["tail_n"] == pytest.approx(0.5)


def test_mirror_lists_the_same_pairs_the_other_way(capsys):
    symmetry.main([str(CASES / "symmetry_skewed.spice")])
    skewed = listed(capsys.readouterr().out)
    assert symmetry.main([str(CASES / "symmetry_mirror.spice")]) == 1
    out = capsys.readouterr().out
    print(out)
    assert listed(out) == [(first, second, pytest.approx(-off)) for first, second, off in skewed]
    assert totals(out)["lo_n"] == pytest.approx(7.8)
    assert totals(out)["lo_p"] == pytest.approx(5.35)


def test_diffusion_is_summed_over_the_merged_fingers(capsys):
    _, _, diffusion = symmetry.couplings(CASES / "symmetry_skewed.spice")
    assert diffusion["tail_p"] == (pytest.approx(6.12), pytest.approx(40.08))
    assert diffusion["tail_n"] == (pytest.approx(3.42), pytest.approx(20.28))
    assert diffusion["if_p"] == diffusion["if_n"] == (pytest.approx(3.42), pytest.approx(20.28))
    symmetry.main([str(CASES / "symmetry_mirror.spice")])
    out = capsys.readouterr().out
    assert "1 sides with unequal diffusion" in out
    assert [line.split()[0] for line in out.splitlines() if line.endswith("unequal")] == ["tail_p"]


def test_mos_line_without_its_areas_fails(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text(".subckt mixer tail_p tail_n vss\nX0 tail_p tail_n vss vss sg13_lv_nmos w=1u l=0.13u\n"
                       "C0 tail_p vss 1f\n.ends\n")
    with pytest.raises(ValueError, match="ad, as"):
        symmetry.couplings(netlist)


def test_swap_of_some_stems_only():
    assert symmetry.swap("lo_p", {"lo", "if"}) == "lo_n"
    assert symmetry.swap("tail_p", {"lo", "if"}) == "tail_p"
    pairs, _, _ = symmetry.couplings(CASES / "symmetry_skewed.spice")
    # the LO phases alone swapped: tail_p meets lo_p at 1.5 fF but lo_n not at all
    rows = symmetry.asymmetries(pairs, stems={"lo"})
    assert (("lo_n", "tail_p"), 0.0, ("lo_p", "tail_p"), pytest.approx(1.5)) in rows
    assert all("if_p" not in key and "if_n" not in key for key, _, _, _ in rows if "lo_p" not in key and "lo_n" not in key)


def test_wide_limits_list_nothing(capsys):
    assert symmetry.main([str(CASES / "symmetry_skewed.spice"), "--absolute", "3", "--relative", "1"]) == 0
    assert listed(capsys.readouterr().out) == []


@pytest.mark.parametrize("name", ["symmetry_garbled.spice", "no_such_netlist.spice"])
def test_unreadable_netlist_fails(name, capsys):
    assert symmetry.main([str(CASES / name)]) == 2
    assert "symmetry:" in capsys.readouterr().err


def test_netlist_without_the_cell_or_capacitors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt mixer lo_p lo_n vss\nX0 lo_p lo_n vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(ValueError):
        symmetry.couplings(empty)
    with pytest.raises(ValueError):
        symmetry.couplings(CASES / "symmetry_skewed.spice", cell="lna_core")
