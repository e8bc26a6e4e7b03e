import json

import pytest

from bodlyn import results

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain row | at least 24 | 28 | dB | ss_cold | 28 | 30 | met on the schematic |
| loop row | at least 45 | 70 | deg | ff_hot | 70 | 73 | met on the schematic |
"""


def project(tmp_path, drawn):
    (tmp_path / "bench").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "bench/top.sp").write_text("Top\n.include ../ip/bodlyn.spice\n.end\n")
    (tmp_path / "bench/cmfb.sp").write_text("Loop\n.include ../ip/mixer.spice\n.include ../ip/cmfb.spice\n.end\n")
    (tmp_path / "signoff/x.limits.toml").write_text(
        'kind = "models"\n[[spec]]\nname = "gain"\nfigure = "top.gain_db"\nabout = "gain row"\n'
        '[[spec]]\nname = "loop"\nfigure = "cmfb.pm_deg"\nabout = "loop row"\n')
    cell = '[[cell]]\nname = "lna_core"\nlayout = "build/gds/lna_core.gds"\n' if drawn else ""
    (tmp_path / "signoff/x.toml").write_text(
        'include = "signoff/x.limits.toml"\n' + cell +
        '[[bench]]\nname = "top"\ndeck = "bench/top.sp"\n[[bench]]\nname = "cmfb"\ndeck = "bench/cmfb.sp"\n')
    return results.configuration("signoff/x.toml", tmp_path)


def test_rows_with_the_drawn_core_are_marked_apart(tmp_path):
    kinds = results.netlists(project(tmp_path, drawn=True), tmp_path)
    assert kinds == {"gain row": "schematic, core extracted", "loop row": "schematic"}
    lines = results.marked(TABLE, kinds)
    assert lines[2].endswith("| schematic, core extracted |")
    assert lines[3].endswith("| met on the schematic | schematic |")


def test_a_model_row_is_marked_as_the_model(tmp_path):
    config = project(tmp_path, drawn=True)
    config["spec"].append({"figure": "model.gain_error_db", "about": "agreement row (model)"})
    config["bench"].append({"name": "model", "command": "python3 -m x", "cell": ["lna_core", "mixer"]})
    kinds = results.netlists(config, tmp_path)
    assert kinds["agreement row (model)"] == "model, against schematic, core extracted"
    assert kinds["gain row"] == "schematic, core extracted"
    config["bench"][-1]["cell"] = ["mixer"]
    assert results.netlists(config, tmp_path)["agreement row (model)"] == "model, against schematic"


def test_no_row_is_extracted_before_the_core_is_drawn(tmp_path):
    kinds = results.netlists(project(tmp_path, drawn=False), tmp_path)
    assert set(kinds.values()) == {"schematic"}


def test_a_row_the_configuration_does_not_hold_fails(tmp_path):
    kinds = results.netlists(project(tmp_path, drawn=True), tmp_path)
    del kinds["loop row"]
    with pytest.raises(ValueError, match="loop row"):
        results.marked(TABLE, kinds)


def test_a_garbled_table_fails():
    with pytest.raises(ValueError, match="header"):
        results.marked("no table here", {})


def report(folder, verdict, items):
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "checks": {"spec": {"items": items}}}))


def test_undrawn_blocks_give_their_rows_on_the_schematic(tmp_path):
    report(tmp_path / "mixer", "OPEN", [{"name": "iq_imbalance", "text": "no layout yet"},
                                        {"name": "iq_imbalance/schematic", "text": "0.18 dB (at most 0.5)"}])
    report(tmp_path / "cmfb", "FAIL", [{"name": "cmfb_stability/schematic", "text": "40 deg (at least 45)"}])
    lines = results.undrawn_table(tmp_path, ("mixer", "cmfb"))
    print("\n".join(lines))
    assert lines[2] == "| signoff/mixer.toml | OPEN | iq_imbalance | 0.18 dB (at most 0.5) |"
    assert lines[3] == "| signoff/cmfb.toml | FAIL | cmfb_stability | 40 deg (at least 45) |"


def test_an_undrawn_block_without_its_report_or_row_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.undrawn_table(tmp_path, ("mixer",))
    report(tmp_path / "mixer", "OPEN", [{"name": "iq_imbalance", "text": "no layout yet"}])
    with pytest.raises(ValueError, match="no row run on the schematic"):
        results.undrawn_table(tmp_path, ("mixer",))


def test_drawn_leaves_come_from_cell_entries_over_the_library_default():
    config = {"library": {"cells": ["mixer", "cmfb", "bias_core"], "layout": "build/gds/{cell}.gds"},
              "cell": [{"name": "mixer", "extracted": "build/pex/mixer.spice"}, {"name": "cmfb", "layout": ""},
                       {"name": "bias_core", "layout": ""}]}
    assert results.drawn_cells(config) == {"mixer"}
    config["library"]["layout"] = ""
    assert results.drawn_cells(config) == set()
    config["cell"][0]["layout"] = "build/gds/mixer.gds"
    assert results.drawn_cells(config) == {"mixer"}


@pytest.mark.parametrize("cells, drawn, kind", [
    ({"lna_core", "mixer", "cmfb"}, {"lna_core", "mixer"}, "schematic, core and mixers extracted"),
    ({"mixer", "lna_core", "cmfb"}, {"mixer"}, "schematic, mixers extracted"),
    ({"mixer"}, {"mixer", "lna_core"}, "extracted"),
    ({"cmfb", "bias_core"}, {"mixer", "lna_core"}, "schematic"),
    ({"lna_core", "mixer", "cmfb", "bias_core"}, {"lna_core", "mixer", "bias_core"},
     "schematic, core, mixers and bias core extracted"),
])
def test_netlist_kind_names_the_extracted_leaves(cells, drawn, kind):
    assert results.netlist_kind(cells, drawn) == kind


def test_a_deck_holds_the_blocks_it_includes(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench/iq.sp").write_text("IQ\n.include ../ip/mixer.spice\n.include ../ip/cmfb.spice\n.include network.spice\n.end\n")
    (tmp_path / "bench/top.sp").write_text("Top\n.include ../ip/bodlyn.spice\n.end\n")
    assert results.held({"deck": "bench/iq.sp"}, tmp_path) == {"mixer", "cmfb"}
    assert results.held({"deck": "bench/top.sp"}, tmp_path) == set(results.LEAVES)
    assert results.held({"command": "x", "cell": "trim_mirror"}, tmp_path) == {"trim_mirror"}


def test_a_drawn_block_without_its_area_fails(tmp_path):
    (tmp_path / "mixer").mkdir()
    (tmp_path / "mixer/report.json").write_text(json.dumps({"verdict": "PASS", "figures": {"mixer.wiring_fF": 90.0}}))
    with pytest.raises(KeyError, match="area_um2"):
        results.drawn_tables(tmp_path, names=("mixer",))


def test_words_follow_the_drawn_leaves():
    every = " ".join(results.drawn_words(results.LEAVES))
    assert every.startswith("Every leaf is drawn (core, mixers, loops, bias core and trim mirror)")
    some = " ".join(results.drawn_words({"mixer", "lna_core"}))
    assert some.startswith("The core and mixers are drawn")
    assert "The loops, bias core and trim mirror are simulated from their SPICE netlists" in some
    with pytest.raises(ValueError, match="no leaf"):
        results.drawn_words(set())


def band_reports(tmp_path, first, second):
    for name, items in (("bodlyn", first), ("bodlyn_l2", second)):
        (tmp_path / name).mkdir()
        report = {"verdict": "PASS", "checks": {"spec": {"items": [
            {"name": row, "status": status, "text": text} for row, status, text in items]}}}
        (tmp_path / name / "report.json").write_text(json.dumps(report))


def test_band_table_sets_each_l2_row_beside_its_l1_row(tmp_path):
    band_reports(tmp_path,
                 [("gain", "pass", "28.58 dB (at least 24) at ss_hot; 4 values from 28.58 to 29.66"),
                  ("nf", "pass", "1.714 dB (at most 3.8) at ff_hot; 4 values from 1.26 to 1.714")],
                 [("nf", "pass", "2.1 dB (at most 3.8) at ss_hot; 4 values from 1.5 to 2.1"),
                  ("gain", "fail", "23.5 dB (at least 24) at ss_cold; 4 values from 23.5 to 27")])
    verdict, lines = results.band_table(tmp_path)
    assert verdict == "PASS"
    assert lines[2] == "| nf | at most 3.8 | 1.714 | ff_hot | 2.1 | ss_hot | dB | met |"
    assert lines[3] == "| gain | at least 24 | 28.58 | ss_hot | 23.5 | ss_cold | dB | fail |"


def test_band_table_gives_a_dash_for_a_row_of_l2_alone(tmp_path):
    band_reports(tmp_path, [], [("irr", "pass", "40.5 dB (at least 35) at tt sample 3; 30 values from 40.5 to 60")])
    _, lines = results.band_table(tmp_path)
    assert lines[2] == "| irr | at least 35 | - | - | 40.5 | tt sample 3 | dB | met |"


@pytest.mark.parametrize("text", ["4 of 4 runs gave no value: at tt", "", "abc dB (at least 24) at tt"])
def test_band_table_fails_on_a_row_without_a_figure(tmp_path, text):
    band_reports(tmp_path, [], [("gain", "error", text)])
    with pytest.raises(ValueError):
        results.band_table(tmp_path)


def test_band_table_fails_on_rows_with_different_limits(tmp_path):
    band_reports(tmp_path, [("gain", "pass", "28 dB (at least 24) at tt")], [("gain", "pass", "28 dB (at least 20) at tt")])
    with pytest.raises(ValueError):
        results.band_table(tmp_path)


def test_band_table_fails_without_the_l2_report(tmp_path):
    (tmp_path / "bodlyn").mkdir()
    (tmp_path / "bodlyn" / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    with pytest.raises((ValueError, FileNotFoundError)):
        results.band_table(tmp_path)
