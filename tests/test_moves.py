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
