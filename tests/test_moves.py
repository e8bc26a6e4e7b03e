import pytest

from bodlyn import moves

NOISE = """Front end noise cascade

| corner | LNA NF (dB) | held mixer at the IF (nV/rtHz) | cascaded NF (dB) |
|---|---|---|---|
| tt | 1.5 | 16 | 2.449 |
| ss_cold | 1.2 | 12 | 2.325 |
"""


def sign_off_run(folder, gains, margin, power, agreement):
    (folder / "spec").mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    for corner, (gain_i, gain_q) in gains.items():
        (folder / "spec" / "top" / corner).mkdir(parents=True)
        (folder / "spec" / "top" / corner / "post.log").write_text(
            f"power_mw = {power}\ngain_i_db = {gain_i}\ngain_q_db = {gain_q}\nsw_margin_v = {margin}\n")
        rows.append(f"model_agreement,{corner},{agreement},dB,schematic")
    rows += ["iq_imbalance,tt sample 1,0.12,dB,schematic", "iq_imbalance,tt sample 2,0.31,dB,schematic"]
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


def test_figures_of_a_run(tmp_path):
    run = sign_off_run(tmp_path / "run", {"tt": (30.0, 29.5), "ss_cold": (28.0, 28.25)}, 0.25, 6.8, 0.04)
    (tmp_path / "noise.txt").write_text(NOISE)
    found = moves.run_figures(run, tmp_path / "noise.txt", ("tt", "ss_cold"))
    print(found)
    assert found["tt"]["iq_gain_db"] == pytest.approx(0.5)
    assert found["ss_cold"]["iq_gain_db"] == pytest.approx(0.25)
    assert found["ss_cold"]["cascade_nf_db"] == pytest.approx(2.325)
    assert found["tt"]["model_agreement_db"] == pytest.approx(0.04)
    assert moves.worst_sample(run, "iq_imbalance") == pytest.approx(0.31)


@pytest.mark.parametrize("name, before, after, flagged", [
    ("gain_i_db", 30.0, 30.31, True), ("gain_i_db", 30.31, 30.0, True), ("gain_i_db", 30.0, 29.75, False),
    ("sw_margin_v", 0.25, 0.239, True), ("sw_margin_v", 0.239, 0.25, True), ("sw_margin_v", 0.25, 0.245, False),
    ("power_mw", 6.8, 6.9, True), ("power_mw", 6.9, 6.8, True), ("power_mw", 6.8, 6.85, False),
])
def test_moves_over_their_line_are_marked_either_way(name, before, after, flagged):
    assert moves.notable(name, before, after) is flagged


def test_the_table_gives_the_move_after_less_before(tmp_path):
    before = {"tt": {name: 1.0 for name, *_ in moves.FIGURES}}
    after = {"tt": {name: 1.0 for name, *_ in moves.FIGURES} | {"gain_q_db": 0.5}}
    lines, marked = moves.table(before, after, ("tt",))
    assert "| Q conversion gain (dB) | tt | 1 | 0.5 | -0.5000 (over its line) |" in lines
    assert marked == [("Q conversion gain", "tt", -0.5, "dB")]


def test_a_missing_corner_or_figure_fails(tmp_path):
    run = sign_off_run(tmp_path / "run", {"tt": (30.0, 29.5)}, 0.25, 6.8, 0.04)
    (tmp_path / "noise.txt").write_text(NOISE)
    with pytest.raises(KeyError, match="ss_cold"):
        moves.run_figures(run, tmp_path / "noise.txt", ("tt", "ss_cold"))
    (run / "spec" / "top" / "tt" / "post.log").write_text("power_mw = 6.8\ngain_i_db = 30\n")
    with pytest.raises(KeyError, match="gain_q_db"):
        moves.run_figures(run, tmp_path / "noise.txt", ("tt",))


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("no table\n")
    with pytest.raises(ValueError, match="no cascaded NF"):
        moves.cascade(tmp_path / "noise.txt")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("a;b\n1;2\n")
    with pytest.raises(ValueError, match="not a table"):
        moves.row_values(tmp_path, "model_agreement")


def test_compact_rows_give_before_then_after():
    before = {"tt": {name: 1.0 for name, *_ in moves.FIGURES}}
    after = {"tt": {name: 2.0 for name, *_ in moves.FIGURES}}
    lines = moves.compact(before, after, ("tt",))
    assert lines[2].startswith("| tt | 1 -> 2 | 1 -> 2 |")
    assert lines[0].count("|") == len(moves.FIGURES) + 2


def test_readme_section_is_replaced_between_its_markers():
    text = f"intro\n{moves.START}\nold\n{moves.END}\nrest\n"
    assert moves.readme_section(text, ["new"]) == f"intro\n{moves.START}\nnew\n{moves.END}\nrest\n"
    with pytest.raises(ValueError, match="no moves section"):
        moves.readme_section("no markers", ["new"])


def values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("first, second", [("0.12", "0.31"), ("0.31", "0.12")])
def test_samples_fold_into_their_greatest_in_either_order(tmp_path, first, second):
    run = values(tmp_path / "run", [f"iq_imbalance,tt sample 1,{first},dB,x", f"iq_imbalance,tt sample 2,{second},dB,x",
                                    "trim,tt temp=27 vdd=1.08,2.9,%,x"])
    found = moves.rows_by_place(run)
    assert found[("iq_imbalance", "tt worst sample")] == (0.31, "dB")
    assert found[("trim", "tt temp=27 vdd=1.08")] == (2.9, "%")


@pytest.mark.parametrize("unit, before, after, flagged", [
    ("dB", 28.0, 28.31, True), ("dB", 28.31, 28.0, True), ("dB", 28.0, 28.2, False),
    ("V", 0.175, 0.164, True), ("V", 0.164, 0.175, True), ("V", 0.175, 0.170, False),
    ("mV", 8.0, 19.0, True), ("mV", 19.0, 8.0, True), ("mV", 8.0, 12.0, False),
    ("deg", 60.0, 59.0, True), ("deg", 59.0, 60.0, True), ("deg", 60.0, 59.5, False),
    ("us", 0.0, 0.0775, True), ("us", 0.0, 0.0, False),
])
def test_row_moves_over_their_line_are_marked_either_way(unit, before, after, flagged):
    assert moves.row_notable(unit, before, after) is flagged


def test_row_table_gives_after_less_before(tmp_path):
    before = values(tmp_path / "before", ["gain,tt,30.0,dB,x", "cmfb_stability,tt,60.3,deg,x"])
    after = values(tmp_path / "after", ["gain,tt,29.5,dB,x", "cmfb_stability,tt,60.2,deg,x"])
    lines, marked = moves.row_table(before, after)
    assert "| gain (dB) | tt | 30 | 29.5 | -0.5 (over its line) |" in lines
    assert "| cmfb_stability (deg) | tt | 60.3 | 60.2 | -0.1 |" in lines
    assert marked == [("gain", "tt", pytest.approx(-0.5), "dB")]


def test_a_row_in_one_run_only_or_a_garbled_table_fails(tmp_path):
    before = values(tmp_path / "before", ["gain,tt,30.0,dB,x", "nf,tt,1.5,dB,x"])
    after = values(tmp_path / "after", ["gain,tt,29.5,dB,x"])
    with pytest.raises(KeyError, match="nf at tt"):
        moves.row_table(before, after)
    garbled = tmp_path / "garbled"
    (garbled / "spec").mkdir(parents=True)
    (garbled / "spec" / "values.csv").write_text("row;where;value\ngain;tt;30\n")
    with pytest.raises(ValueError, match="not a table"):
        moves.rows_by_place(garbled)
    with pytest.raises(FileNotFoundError):
        moves.rows_by_place(tmp_path / "nothing")
