import math
from pathlib import Path

import pytest

from bodlyn import records


def gains(i_high, q_high, i_low, q_low):
    return {-65: {"gain_i_db": i_high, "gain_q_db": q_high}, -71: {"gain_i_db": i_low, "gain_q_db": q_low}}


def test_levels_that_agree_pass():
    passed, lines = records.compare_levels(gains(30.18, 30.17, 30.181, 30.179))
    assert passed
    assert lines[-1].startswith("PASS")


@pytest.mark.parametrize("table", [gains(30.0, 30.2, 30.2, 30.2), gains(30.2, 30.2, 30.0, 30.2),
                                   gains(30.2, 30.0, 30.2, 30.2), gains(30.2, 30.2, 30.2, 30.35)])
def test_compression_in_either_branch_or_order_fails(table):
    passed, lines = records.compare_levels(table)
    assert not passed
    assert lines[-1].startswith("FAIL")


def test_missing_level_fails():
    with pytest.raises(KeyError):
        records.compare_levels({-65: {"gain_i_db": 30.0, "gain_q_db": 30.0}})


def test_dead_core_with_no_figure_passes():
    passed, line = records.judge_dead({"i_mix_ma": 0.005, "i_bias_ma": 0.0}, "imbalance_db")
    assert passed and "not printed" in line


def test_dead_core_that_prints_its_figure_fails():
    passed, line = records.judge_dead({"i_mix_ma": 0.005, "imbalance_db": 0.08}, "imbalance_db")
    assert not passed and "PRINTED" in line


def test_run_with_no_currents_fails():
    passed, line = records.judge_dead({}, "phase_margin_deg")
    assert not passed and "no currents" in line


def test_compression_point_of_a_known_curve():
    # gain 30 dB flat, then falling 0.2 dB a dB of drive from -50 dBm: 1 dB under at -45 dBm
    curve = {level: 30.0 - max(0.0, level + 50) * 0.2 for level in (-65, -55, -50, -47, -44, -41)}
    point, small = records.compression_point(curve)
    assert small == 30.0
    assert point == pytest.approx(-45.0, abs=1e-9)


def test_compression_point_interpolates_between_levels():
    point, small = records.compression_point({-65: 30.0, -50: 29.5, -40: 28.5})
    assert small == 30.0
    assert point == pytest.approx(-45.0, abs=1e-9)


def test_compression_point_reads_levels_in_either_order():
    ascending = {-65: 30.0, -50: 29.5, -40: 28.5, -30: 24.0}
    descending = dict(reversed(list(ascending.items())))
    assert records.compression_point(ascending) == records.compression_point(descending)


def test_compression_point_takes_the_first_crossing():
    point, _ = records.compression_point({-65: 30.0, -50: 28.0, -40: 29.5, -30: 25.0})
    assert point == pytest.approx(-57.5, abs=1e-9)


def test_gain_expansion_is_not_compression():
    with pytest.raises(ValueError, match="never"):
        records.compression_point({-65: 30.0, -50: 30.5, -40: 31.0})


def test_sweep_that_never_compresses_fails():
    with pytest.raises(ValueError, match="never"):
        records.compression_point({-65: 30.0, -50: 29.8, -40: 29.2, -30: 29.05})


@pytest.mark.parametrize("curve", [{}, {-65: 30.0}, {-65: 30.0, -50: float("nan")}, {-65: 30.0, -50: "29.1.4"}])
def test_garbled_sweep_fails(curve):
    with pytest.raises(ValueError):
        records.compression_point(curve)


def test_sweep_gains_reads_each_level_folder(tmp_path):
    for name, gain in (("tt_prf_dbm_-65.0", 30.2), ("tt_prf_dbm_-35.0", 27.9), ("tt", 99.0)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "post.log").write_text(f"gain_i_db = {gain}\ngain_q_db = {gain}\n")
    gains = records.sweep_gains(tmp_path)
    assert gains == {-65.0: {"gain_i_db": 30.2, "gain_q_db": 30.2}, -35.0: {"gain_i_db": 27.9, "gain_q_db": 27.9}}


NOISE = {"nf_db": 1.5289, "lna_gain_db": 14.554, "source_gain_db": 8.1549}


def test_cascade_row_of_a_corner():
    row = records.cascade_row(NOISE, {"held_if_nv": 16.039, "held_nv": 4.6177})
    assert row["mixer_nv"] == pytest.approx(7.2535, abs=1e-4)
    assert row["cascade_nf_db"] == pytest.approx(2.4908, abs=2e-3)


@pytest.mark.parametrize("lna, mixer", [({}, {"held_if_nv": 16.0, "held_nv": 4.6}), (NOISE, {}),
                                        (NOISE, {"held_if_nv": 16.0}), (NOISE, {"held_nv": 4.6}),
                                        ({"nf_db": 1.5, "lna_gain_db": 14.5}, {"held_if_nv": 16.0, "held_nv": 4.6})])
def test_cascade_row_with_a_missing_figure_fails(lna, mixer):
    with pytest.raises(KeyError):
        records.cascade_row(lna, mixer)


def cap_tree(tmp_path, spice_side="9.4", layout_side="9.4"):
    (tmp_path / "ip").mkdir()
    (tmp_path / "layout").mkdir()
    (tmp_path / "ip" / "lna_core.spice").write_text(
        f"XCex1 g_p s_p cap_cmim w={spice_side}u l={spice_side}u\nXCex2 g_n s_n cap_cmim w={spice_side}u l={spice_side}u\n")
    (tmp_path / "layout" / "lna_core.py").write_text(f"CEX_SIDE = {layout_side}\nCEX = {{}}\n")
    return tmp_path


def test_cap_side_is_set_in_schematic_and_layout(tmp_path):
    tree = cap_tree(tmp_path)
    records.set_cap_side(tree, 8.55)
    spice = (tree / "ip" / "lna_core.spice").read_text()
    print(spice)
    assert spice.count("w=8.55u l=8.55u") == 2 and "9.4" not in spice
    assert (tree / "layout" / "lna_core.py").read_text().startswith("CEX_SIDE = 8.55\n")


def test_cap_side_refuses_a_tree_without_both_caps(tmp_path):
    tree = cap_tree(tmp_path)
    (tree / "ip" / "lna_core.spice").write_text("XCex1 g_p s_p cap_cmim w=9.4u l=9.4u\n")
    with pytest.raises(RuntimeError, match="1 cap sizes found, not 2"):
        records.set_cap_side(tree, 8.7)
# model bench against its Python-built decks

OLD_MODEL = {"gain_db": 30.2197, "r_if_i_ohm": 3524.66, "mixer_i_k_per_v2": -23.4447, "p1db_dbm": -41.5599, "i_lna_ma": 3.03}


def test_models_that_agree_pass():
    new = {"gain_db": 30.2247, "r_if_i_ohm": 3524.66 * 10 ** (0.009 / 20), "mixer_i_k_per_v2": -23.4447,
           "p1db_cubic_dbm": -41.5599, "p1db_dbm": -43.0}
    rows, failures = records.compare_models(OLD_MODEL, new)
    assert not failures
    assert rows["gain_db"][2] == pytest.approx(0.005, abs=1e-9)
    assert rows["r_if_i_ohm"][2] == pytest.approx(0.009, abs=1e-9)
    assert rows["p1db_dbm"][1] == -41.5599 and "i_lna_ma" not in rows


@pytest.mark.parametrize("name, value", [("gain_db", 30.2317), ("gain_db", 30.2077), ("r_if_i_ohm", 3524.66 * 1.002),
                                         ("r_if_i_ohm", 3524.66 / 1.002), ("mixer_i_k_per_v2", 23.4447),
                                         ("p1db_cubic_dbm", -41.58)])
def test_model_figure_off_by_more_than_the_tolerance_fails(name, value):
    new = {"gain_db": 30.2197, "r_if_i_ohm": 3524.66, "mixer_i_k_per_v2": -23.4447, "p1db_cubic_dbm": -41.5599}
    new[name] = value
    _, failures = records.compare_models(OLD_MODEL, new)
    assert len(failures) == 1


def test_model_figure_missing_from_the_new_run_fails():
    _, failures = records.compare_models(OLD_MODEL, {"gain_db": 30.2197, "r_if_i_ohm": 3524.66, "mixer_i_k_per_v2": -23.4447})
    assert failures == ["p1db_dbm missing from the new run"]
    assert records.compare_models({}, {"gain_db": 30.0})[1] == ["no figure to compare"]


def test_without_top_stops_the_bench_once(tmp_path):
    path = tmp_path / "model_bench.py"
    path.write_text('import math\n\n\ndef transistor_gain(folder):\n    """Top run."""\n    raise RuntimeError\n')
    records.without_top(path)
    namespace = {}
    exec(path.read_text(), namespace)
    assert math.isnan(namespace["transistor_gain"]("folder"))
    path.write_text("def other():\n    pass\n")
    with pytest.raises(RuntimeError):
        records.without_top(path)




CASES = Path(__file__).parent / "cases"
PRODUCT_NF = {"tt": 2.49, "ss_cold": 2.41, "ss_hot": 3.12, "ff_hot": 2.72}


def test_row_lines_give_each_row_its_verdict():
    verdicts = records.row_verdicts((CASES / "attempt_rows.txt").read_text())
    assert {name for name, (met, _) in verdicts.items() if met} == {"nf", "s11", "cmfb_stability"}
    assert {name for name, (met, _) in verdicts.items() if not met} == {"switch_headroom", "p1db", "iq_imbalance", "cm_error"}
    assert "25.1 mV" in verdicts["cm_error"][1]


@pytest.mark.parametrize("text", ["row nf, met on the schematic: 1 dB\nrow nf, missed on the schematic: 4 dB",
                                  "row nf, missed on the schematic: 4 dB\nrow nf, met on the schematic: 1 dB"])
def test_unmet_line_of_a_row_wins_in_either_order(text):
    met, line = records.row_verdicts(text)["nf"]
    assert not met and "4 dB" in line


def met(*names):
    return {name: (True, f"row {name}, met") for name in names or records.ATTEMPT_ROWS}


def test_attempt_within_every_margin_is_kept():
    nf = {corner: value + 0.19 for corner, value in PRODUCT_NF.items()}
    kept, reasons = records.keep_attempt(met() | {"p1db": (False, "row p1db, missed (stretch)")}, nf, PRODUCT_NF)
    assert kept and not reasons


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_noise_growth_over_the_margin_at_one_corner_is_not_kept(corner):
    nf = dict(PRODUCT_NF)
    nf[corner] += 0.21
    kept, reasons = records.keep_attempt(met(), nf, PRODUCT_NF)
    assert not kept and corner in reasons[0]


def test_lower_noise_than_the_product_is_kept():
    nf = {corner: value - 0.5 for corner, value in PRODUCT_NF.items()}
    assert records.keep_attempt(met(), nf, PRODUCT_NF)[0]


def test_unmet_row_is_not_kept():
    kept, reasons = records.keep_attempt(met() | {"switch_headroom": (False, "row switch_headroom, missed")},
                                         PRODUCT_NF, PRODUCT_NF)
    assert not kept and reasons == ["row switch_headroom not met"]


@pytest.mark.parametrize("rows, nf", [({}, PRODUCT_NF), (met(), {"tt": 2.49}), (met("nf", "s11"), PRODUCT_NF),
                                      ({"p1db": (False, "row p1db, missed (stretch)")}, PRODUCT_NF)])
def test_missing_rows_or_noise_is_not_kept(rows, nf):
    assert not records.keep_attempt(rows, nf, PRODUCT_NF)[0]


def test_skipped_rows_are_left_out():
    text = "row power, missed on the schematic: 10.5 mW (at most 9) at ff_hot\nrow nf, met on the schematic: 1.7 dB"
    assert set(records.row_verdicts(text, skipped=records.TT_ROWS)) == {"nf"}
    assert not records.row_verdicts(text)["power"][0]


@pytest.mark.parametrize("frf, flo, band", [(1575.42e6, 1571.328e6, "L1"), (1227.6e6, 1223.508e6, "L2")])
def test_band_of_a_run_log(tmp_path, frf, flo, band):
    log = tmp_path / "run.log"
    log.write_text(f"frf = {frf:.12e}\nflo = {flo:.12e}\nnf_db = 1.5\n")
    assert records.band_of(log) == band


@pytest.mark.parametrize("text", ["nf_db = 1.5\n", "flo = 1.223508e9\n", "frf = 1.219416e9\nflo = 1.223508e9\n",
                                  "frf = 1.2276e9\nflo = 1.571328e9\n"])
def test_band_of_a_log_without_a_band_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        records.band_of(log)


def model_runs(root, errors, frf=1227.6e6, flo=1223.508e6):
    """Model bench folders at the four corners, each corner's gain error as given, every block log at one band."""
    for corner, error in errors.items():
        folder = root / "spec" / "model" / f"{corner}_band_2.0"
        folder.mkdir(parents=True)
        for block in ("lna", "mixer", "switching", "load", "top"):
            (folder / f"{block}.log").write_text(f"frf = {frf:.12e}\nflo = {flo:.12e}\n")
        (folder / "command.log").write_text(
            f"gain_db = 32.1\ngain_transistor_db = 32.6\ngain_error_db = {error}\nlna_gain_db = 16.7\n"
            "divider_i_db = -0.6\nmixer_i_gain_db = 16.0\np1db_dbm = -43.0\n")


def test_model_l2_record_passes_within_a_db_and_fails_past_it_in_either_order(tmp_path):
    model_runs(tmp_path / "near", {"tt": 0.5, "ss_cold": 0.9, "ss_hot": 0.2, "ff_hot": 0.3})
    passed, lines = records.model_l2_lines(tmp_path / "near", ["signoff"], 0, "")
    assert passed and lines[-1].startswith("PASS") and "0.900 dB (ss_cold)" in lines[-1]
    for name, errors in (("far", {"tt": 1.2, "ss_cold": 0.5, "ss_hot": 0.2, "ff_hot": 0.3}),
                         ("far_last", {"tt": 0.3, "ss_cold": 0.5, "ss_hot": 0.2, "ff_hot": 2.4})):
        model_runs(tmp_path / name, errors)
        passed, lines = records.model_l2_lines(tmp_path / name, ["signoff"], 0, "")
        assert not passed and lines[-1].startswith("FAIL")


def test_model_l2_record_refuses_an_l1_run_or_a_missing_corner(tmp_path):
    model_runs(tmp_path / "l1", {corner: 0.1 for corner in records.MODEL_CORNERS}, frf=1575.42e6, flo=1571.328e6)
    passed, lines = records.model_l2_lines(tmp_path / "l1", ["signoff"], 0, "")
    assert not passed and any("not L2 alone" in line for line in lines)
    model_runs(tmp_path / "three", {"tt": 0.1, "ss_cold": 0.1, "ss_hot": 0.1})
    passed, lines = records.model_l2_lines(tmp_path / "three", ["signoff"], 1, "crash")
    assert not passed and any("ff_hot: 0 run folders" in line for line in lines)


def test_band_of_a_missing_log_fails(tmp_path):
    with pytest.raises(ValueError):
        records.band_of(tmp_path / "run.log")


AREA_ROWS = (("gain", "gain"), ("nf", "NF"))


def places(gain, nf):
    return {("gain", "tt"): (gain, "dB"), ("gain", "ss_hot"): (gain - 2, "dB"),
            ("nf", "tt"): (nf, "dB"), ("nf", "ss_hot"): (nf + 0.5, "dB")}


@pytest.mark.parametrize("first, second, move", [((30.0, 1.5), (29.75, 1.62), "-0.25"), ((29.75, 1.62), (30.0, 1.5), "+0.25")])
def test_area_moves_give_each_row_s_move_in_its_sign(first, second, move):
    lines = records.area_moves(places(*first), places(*second), AREA_ROWS, ("tt", "ss_hot"))
    print("\n".join(lines))
    assert lines[0] == "| row | tt | ss_hot |"
    assert lines[2].startswith(f"| gain | {first[0]:.4g} -> {second[0]:.4g} ({move}) |")
    nf_move = second[1] - first[1]
    assert f"({nf_move:+.3g})" in lines[3]


def test_area_moves_refuse_a_row_missing_from_either_run():
    short = places(30.0, 1.5)
    del short["nf", "ss_hot"]
    for before, after in ((short, places(30.0, 1.5)), (places(30.0, 1.5), short)):
        with pytest.raises(KeyError, match="nf at ss_hot"):
            records.area_moves(before, after, AREA_ROWS, ("tt", "ss_hot"))


def test_bare_sources_count_lines_with_as_zero_but_no_shorted_dummy():
    extract = records.load_extract()
    text = (Path(__file__).parent / "cases" / "fingers_apart.spice").read_text()
    assert records.bare_sources(text, "pair", extract) == (0, 6)
    assert records.bare_sources(text.replace("as=0.9p", "as=0"), "pair", extract) == (1, 6)
    with pytest.raises(ValueError, match="no readable as"):
        records.bare_sources(text.replace("as=0.9p", "as=zero"), "pair", extract)


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain (transistors, transient) | at least 24 | 28.519 | dB | ss_hot | 28.519 | 29.607 | met |
| Total power at typical (transistors, transient) | at most 9 | 10.503 | mW | ff_hot | 4.3202 | 10.503 | missed |
"""


def test_unmet_rows_are_read_from_the_table(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(TABLE)
    assert records.unmet_rows(tmp_path) == [("Total power at typical (transistors, transient)", "10.503 mW", "ff_hot", "missed")]
    (tmp_path / "spec" / "table.md").write_text(TABLE.replace("| missed |", "| met |"))
    assert records.unmet_rows(tmp_path) == []


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n|---|---|\n| gain | 24 |\n", TABLE.replace("| ss_hot |", ""),
                                  TABLE.replace("| ff_hot |", "| ff_hot | 1 |"),
                                  TABLE.splitlines()[0] + "\n"])
def test_a_missing_or_garbled_table_fails(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(text)
    with pytest.raises(ValueError):
        records.unmet_rows(tmp_path)
    with pytest.raises(OSError):
        records.unmet_rows(tmp_path / "none")


CURRENTS = {"i_mix_i_ma": 1.22, "i_mix_q_ma": 1.23, "i_cmfb_i_ma": 0.0335, "i_cmfb_q_ma": 0.0336, "i_bias_ma": 0.111}


def irr_runs(held, running, count=30):
    """Per-sample figures of the two benches, sample n reading the n-th value of each list (the last repeated)."""
    def runs(values):
        return {f"tt_sample_{index + 1}": dict(CURRENTS, irr_db=values[min(index, len(values) - 1)]) for index in range(count)}
    return runs(held), runs(running)


def test_irr_samples_that_agree_pass():
    passed, lines = records.compare_irr(*irr_runs([41.0, 52.3, 35.2], [41.4, 51.5, 35.9]))
    assert passed, lines
    assert lines[-1].startswith("PASS") and "every sample within 1.0 dB" in lines[-1]
    assert any("Worst per-sample difference 0.80 dB (tt_sample_2)" in line for line in lines)
    assert any("held 35.20 dB (tt_sample_3), running 35.90 dB (tt_sample_3)" in line for line in lines)
    assert lines[2].startswith("| tt_sample_1 |") and lines[3].startswith("| tt_sample_2 |")


@pytest.mark.parametrize("held, running", [([41.0, 52.3], [41.0, 53.4]), ([41.0, 53.4], [41.0, 52.3])])
def test_irr_sample_over_the_tolerance_is_a_listed_miss_in_either_order(held, running):
    passed, lines = records.compare_irr(*irr_runs(held, running))
    assert passed, lines
    assert any(line.startswith("MISS: tt_sample_2: 1.10 dB apart") for line in lines)
    assert "29 samples are further apart" in lines[-1]


@pytest.mark.parametrize("held, running", [([41.0, 52.3], [39.9, 52.3]), ([39.9, 52.3], [41.0, 52.3]),
                                           ([35.2, 41.0], [41.0, 36.5]), ([41.0, 36.5], [35.2, 41.0])])
def test_irr_worst_over_the_tolerance_fails_in_either_order(held, running):
    passed, lines = records.compare_irr(*irr_runs(held, running))
    assert not passed
    assert any(line.startswith("FAIL") and "worst of the samples" in line and "apart" in line for line in lines)


def test_irr_error_gap_reads_a_known_vector():
    # A gain gap of 0.1 dB alone: |10^(0.1/20) - 1| / 2 = 0.005790, -44.75 dB; a phase gap of 1 deg alone:
    # 2 sin(0.5 deg) / 2 = 0.008727, -41.18 dB; the same errors on both sides give no gap at all.
    assert math.isclose(records.error_gap_db({"q_gain_db": 0.0, "q_phase_deg": 0.0},
                                             {"q_gain_db": 0.1, "q_phase_deg": 0.0}), -44.75, abs_tol=0.01)
    assert math.isclose(records.error_gap_db({"q_gain_db": 0.0, "q_phase_deg": 0.5},
                                             {"q_gain_db": 0.0, "q_phase_deg": -0.5}), -41.18, abs_tol=0.01)
    assert records.error_gap_db({"q_gain_db": 0.2, "q_phase_deg": 1.0}, {"q_gain_db": 0.2, "q_phase_deg": 1.0}) == float("-inf")
    assert records.error_gap_db({"q_gain_db": 0.2}, {"q_gain_db": 0.2, "q_phase_deg": 1.0}) is None


def test_irr_sample_missing_a_figure_fails():
    held, running = irr_runs([41.0], [41.2])
    del running["tt_sample_7"]["irr_db"]
    passed, lines = records.compare_irr(held, running)
    assert not passed
    assert any("tt_sample_7: no irr_db from the running bench" in line for line in lines)


def test_irr_samples_with_other_draws_fail():
    held, running = irr_runs([41.0], [41.2])
    running["tt_sample_3"]["i_mix_i_ma"] = 1.2201
    passed, lines = records.compare_irr(held, running)
    assert not passed
    assert any("tt_sample_3" in line and "currents differ" in line for line in lines)


def test_irr_too_few_samples_fail():
    passed, lines = records.compare_irr(*irr_runs([41.0], [41.2], count=29))
    assert not passed
    assert any("29 samples with both figures, not 30" in line for line in lines)


def test_irr_q_side_held_the_other_way_passes():
    held, running = irr_runs([41.0], [41.2])
    running["tt_sample_3"]["i_mix_q_ma"] = 1.25
    running["tt_sample_3"]["i_cmfb_q_ma"] = 0.034
    passed, lines = records.compare_irr(held, running)
    assert passed, lines


def test_irr_table_gives_both_errors():
    held, running = irr_runs([41.0], [41.2])
    held["tt_sample_1"] |= {"q_gain_db": 0.0701, "q_phase_deg": 0.317}
    running["tt_sample_1"] |= {"q_gain_db": 0.048, "q_phase_deg": -0.255}
    _, lines = records.compare_irr(held, running)
    assert lines[2].startswith("| tt_sample_1 | 41.00 | 41.20 | 0.20 | +0.0701, +0.317 | +0.0480, -0.255 | ")
    assert lines[2].endswith(" | yes |")
    assert lines[3].endswith("| no figure | no figure | no figure | yes |")
