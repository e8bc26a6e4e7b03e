import subprocess
import tomllib
from pathlib import Path

import pytest

from bodlyn import crossings

MIN_ROW = {"name": "cmfb_stability", "figure": "cmfb.phase_margin_deg", "min": 45, "unit": "deg"}
MAX_ROW = {"name": "s11", "figure": "match.s11_db", "max": -10, "unit": "dB"}
STRETCH_ROW = {"name": "trim_spread", "figure": "trim.untrimmed_pct", "stretch": True, "unit": "%"}
SWEPT_ROW = {"name": "trim", "figure": "trim.error_pct", "max": 5, "unit": "%", "at": {"temp": 27, "vdd": [1.08, 1.2]}}


def test_figures_inside_their_limits_pass():
    assert not crossings.judge(MIN_ROW, {"phase_margin_deg": 60.0})[0]
    assert not crossings.judge(MAX_ROW, {"s11_db": -20.0})[0]


def test_figures_outside_their_limits_fail():
    failed, text = crossings.judge(MIN_ROW, {"phase_margin_deg": 30.0})
    assert failed and "FAIL" in text
    failed, text = crossings.judge(MAX_ROW, {"s11_db": -5.0})
    assert failed and "FAIL" in text


def test_sign_of_a_negative_limit_is_kept():
    assert crossings.judge(MAX_ROW, {"s11_db": 20.0})[0]
    assert not crossings.judge(MAX_ROW, {"s11_db": -10.5})[0]


def test_missing_figure_fails():
    failed, text = crossings.judge(MIN_ROW, {"i_mix_ma": 1.2})
    assert failed and "MISSING" in text


def test_missing_stretch_figure_fails_and_a_printed_one_gates_nothing():
    assert crossings.judge(STRETCH_ROW, {})[0]
    assert not crossings.judge(STRETCH_ROW, {"untrimmed_pct": 40.0})[0]


def test_sweep_names_follow_the_run_folders():
    assert crossings.sweep("fs_hot", MIN_ROW) == ["fs_hot"]
    assert crossings.sweep("fs_hot", SWEPT_ROW) == ["fs_hot_temp_27_vdd_1.08", "fs_hot_temp_27_vdd_1.2"]


def test_no_crossing_name_starts_another():
    names = [name for name, *_ in crossings.CROSSINGS]
    assert len(set(names)) == len(names)
    assert not [(a, b) for a in names for b in names if a != b and b.startswith(a + "_")]


def config():
    return {
        "kind": "models", "kit": "ihp-sg13g2", "models": {"no_liberty": "none"},
        "library": {"cells": ["cmfb"], "schematic": "ip/{cell}.spice"},
        "corner": [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"itarget": 3e-3}}],
        "bench": [{"name": "cmfb", "deck": "bench/cmfb.sp"}, {"name": "top", "deck": "bench/top.sp"}],
        "spec": [dict(MIN_ROW, samples=30, corners=["tt"], reason="typical alone"),
                 {"name": "power", "figure": "top.power_mw", "max": 9}],
    }


def test_written_configuration_holds_the_crossings_and_only_their_rows(tmp_path):
    path = crossings.write_config(config(), tmp_path / "crossings.toml")
    written = tomllib.loads(path.read_text())
    print("configuration:", written["name"], [corner["name"] for corner in written["corner"]])
    assert [corner["name"] for corner in written["corner"]] == [name for name, *_ in crossings.CROSSINGS] + ["tt_refuse"]
    assert all(corner["params"] == {"itarget": 3e-3} for corner in written["corner"][:-1])
    assert written["corner"][-1]["params"] == {"itarget": 3e-3, "trim_target_ma": 4.5}
    assert [row["name"] for row in written["spec"]] == ["cmfb_stability"]
    assert "samples" not in written["spec"][0] and "corners" not in written["spec"][0]
    assert [bench["name"] for bench in written["bench"]] == ["cmfb", "top"]


def plant(out, bench, folder, text):
    path = out / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)
    if bench != "match":
        plant(out, "match", "tt_refuse", "trim_code = 35\ni_lna_ma = 3.03\n")


def test_record_passes_only_with_every_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "CROSSINGS", (("fs_hot", "fs", 1.2, 85, None),))
    monkeypatch.setattr(crossings, "BENCHES", ("cmfb",))
    plant(tmp_path, "cmfb", "fs_hot", "i_cmfb_ma = 0.03\nphase_margin_deg = 61.5\n")
    failures, lines = crossings.report(config(), tmp_path, ["signoff", "sim"], 0)
    print("\n".join(lines))
    assert failures == 0 and lines[-1].startswith("PASS")


@pytest.mark.parametrize("text", ["i_cmfb_ma = 0.01\nno figure: a block runs below half its typical current\n",
                                  "phase_margin_deg = nan\n", "phase_margin_deg = 6l.5\n"])
def test_record_fails_on_a_missing_or_garbled_figure(tmp_path, monkeypatch, text):
    monkeypatch.setattr(crossings, "CROSSINGS", (("fs_hot", "fs", 1.2, 85, None),))
    monkeypatch.setattr(crossings, "BENCHES", ("cmfb",))
    plant(tmp_path, "cmfb", "fs_hot", text)
    failures, lines = crossings.report(config(), tmp_path, ["signoff", "sim"], 0)
    assert failures == 1 and lines[-1].startswith("FAIL")
    assert any("MISSING" in line for line in lines)


def test_record_fails_on_a_run_that_never_happened(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "CROSSINGS", (("fs_hot", "fs", 1.2, 85, None), ("sf_cold", "sf", 1.2, -40, None)))
    monkeypatch.setattr(crossings, "BENCHES", ("cmfb",))
    plant(tmp_path, "cmfb", "fs_hot", "phase_margin_deg = 61.5\n")
    failures, lines = crossings.report(config(), tmp_path, ["signoff", "sim"], 0)
    assert failures == 1
    assert any("MISSING run sf_cold" in line for line in lines)


@pytest.mark.parametrize("found, passes", [
    ({"trim_code": 35, "i_lna_ma": 3.03}, True),
    ({"trim_code": -2, "i_lna_ma": 3.03}, True),
    ({"trim_code": 31, "i_lna_ma": 3.03}, False),
    ({"trim_code": 0, "i_lna_ma": 3.03, "s11_db": -22.0}, False),
    ({"trim_code": 35, "s11_db": -22.0}, False),
    ({"trim_code": 35, "m1_vds_v": 0.43}, False),
    ({"i_lna_ma": 3.03}, False),
])
def test_refusing_case_passes_only_with_a_code_out_of_range_and_no_figure(found, passes):
    failed, text = crossings.refused(found)
    print(text)
    assert failed is not passes


def test_record_fails_when_the_refusing_case_never_ran(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "CROSSINGS", (("fs_hot", "fs", 1.2, 85, None),))
    monkeypatch.setattr(crossings, "BENCHES", ("cmfb",))
    plant(tmp_path, "cmfb", "fs_hot", "phase_margin_deg = 61.5\n")
    failures, lines = crossings.report(config(), tmp_path, ["signoff", "sim"], 0, tmp_path / "none")
    assert failures == 1 and any("MISSING run tt_refuse" in line for line in lines)


def test_written_configuration_keeps_the_drawn_cells(tmp_path):
    drawn = config() | {"cell": [{"name": "lna_core", "layout": "build/gds/lna_core.gds",
                                  "extracted": "build/pex/lna_core.spice"}]}
    written = tomllib.loads(crossings.write_config(drawn, tmp_path / "crossings.toml").read_text())
    print("cells:", written["cell"])
    assert written["cell"] == drawn["cell"]
    assert crossings.netlists(drawn) == "schematic, lna_core extracted"


def test_a_layout_for_the_whole_library_draws_every_cell_but_one_taken_away():
    drawn = config() | {"library": {"cells": ["cmfb", "mixer"], "layout": "build/gds/{cell}.gds"}}
    assert crossings.netlists(drawn) == "every leaf extracted: cmfb, mixer"
    drawn["cell"] = [{"name": "mixer", "layout": ""}]
    assert crossings.netlists(drawn) == "schematic, cmfb extracted"
    assert crossings.netlists(crossings.load()).startswith("every leaf extracted: lna_core, mixer")


def test_configuration_without_drawn_cells_runs_the_schematic(tmp_path):
    written = tomllib.loads(crossings.write_config(config(), tmp_path / "crossings.toml").read_text())
    assert "cell" not in written
    assert crossings.netlists(config()) == "schematic"


@pytest.mark.parametrize("name, benches, record", [
    ("bodlyn", crossings.BENCHES, "crossings.txt"),
    ("bodlyn", ("match", "noise"), "crossings_match_noise.txt"),
    ("bodlyn_l2", ("match", "noise"), "crossings_bodlyn_l2_match_noise.txt"),
    ("bodlyn_l2", crossings.BENCHES, "crossings_bodlyn_l2.txt"),
])
def test_record_is_named_from_the_configuration_and_its_benches(name, benches, record, tmp_path):
    assert crossings.record_path(name, benches, tmp_path) == tmp_path / record


def test_configuration_name_is_its_name_key_or_its_file():
    assert crossings.configuration_name({}, "signoff/bodlyn.toml") == "bodlyn"
    assert crossings.configuration_name({"name": "bodlyn-l2"}, "signoff/other.toml") == "bodlyn_l2"


def crossed(monkeypatch, tmp_path, argv, text):
    """main on a configuration with signoff sim replaced: each call is kept and plants the figures as its runs."""
    calls = []

    def fake_run(command, cwd):
        calls.append(command)
        out = Path(command[command.index("--out") + 1])
        for bench in command[3:command.index("--corner")]:
            for corner in command[command.index("--corner") + 1].split(","):
                folder = out / "spec" / bench / corner
                folder.mkdir(parents=True)
                (folder / "run.log").write_text(text if corner != "tt_refuse" else "trim_code = 35\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    monkeypatch.setattr(crossings, "RECORDS", tmp_path / "records")
    code = crossings.main(argv + ["--out", str(tmp_path / "out")])
    return code, calls


def test_a_subset_of_the_macro_s_benches_is_crossed_and_recorded_apart(monkeypatch, tmp_path):
    argv = ["--config", "signoff/bodlyn.toml", "--benches", "match", "noise"]
    code, calls = crossed(monkeypatch, tmp_path, argv, "s11_db = -20.5\nm1_vds_v = 0.45\nnf_db = 1.6\n")
    record = (tmp_path / "records" / "crossings_match_noise.txt").read_text()
    print(record)
    assert code == 0 and record.rstrip().endswith("over 12 crossings and 2 benches")
    assert calls[0][3:6] == ["match", "noise", "--corner"] and calls[1][3] == "match"
    written = tomllib.loads((tmp_path / "out" / "crossings.toml").read_text())
    assert sorted(row["name"] for row in written["spec"]) == ["lna_headroom", "nf", "s11"]
    assert "python3 -m bodlyn.crossings --config signoff/bodlyn.toml --benches match noise" in record
    assert " cmfb " not in record and record.count("s11: -20.5 dB against at most -10: pass") == 12


def test_a_crossing_that_fails_its_row_fails_the_subset(monkeypatch, tmp_path):
    argv = ["--config", "signoff/bodlyn.toml", "--benches", "noise"]
    code, _ = crossed(monkeypatch, tmp_path, argv, "nf_db = 4.1\n")
    record = (tmp_path / "records" / "crossings_noise.txt").read_text()
    assert code == 1 and "12 failures" in record


def test_a_bench_the_configuration_lacks_is_refused(monkeypatch, tmp_path):
    with pytest.raises(SystemExit):
        crossed(monkeypatch, tmp_path, ["--config", "signoff/bodlyn.toml", "--benches", "match", "nokit"], "")


SYNTHETIC = """name = "synthetic-l2"
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {band = 2}

[[bench]]
name = "match"
deck = "bench/match.sp"

[[bench]]
name = "noise"
deck = "bench/noise.sp"

[[bench]]
name = "top"
deck = "bench/top.sp"

[[spec]]
name = "s11_l2"
figure = "match.s11_db"
max = -10
unit = "dB"

[[spec]]
name = "nf_l2"
figure = "noise.nf_db"
max = 3.8
unit = "dB"
corners = ["tt"]

[[spec]]
name = "gain_l2"
figure = "top.gain_i_db"
min = 24
unit = "dB"
"""


def test_another_configuration_is_crossed_at_its_own_band_and_recorded_under_its_name(monkeypatch, tmp_path):
    path = tmp_path / "synthetic_l2.toml"
    path.write_text(SYNTHETIC)
    argv = ["--config", str(path), "--benches", "match", "noise"]
    code, calls = crossed(monkeypatch, tmp_path, argv, "s11_db = -14.2\nnf_db = 3.9\n")
    record = (tmp_path / "records" / "crossings_synthetic_l2_match_noise.txt").read_text()
    print(record)
    assert code == 1 and "FAIL: 12 failures over 12 crossings and 2 benches" in record
    assert record.count("s11_l2: -14.2 dB against at most -10: pass") == 12
    assert record.count("nf_l2: 3.9 dB against at most 3.8: FAIL") == 12
    assert "gain_l2" not in record and f"--config {path} --benches match noise" in record
    assert calls[0][2] == str((tmp_path / "out" / "crossings.toml").resolve())
    written = tomllib.loads((tmp_path / "out" / "crossings.toml").read_text())
    assert all(corner["params"]["band"] == 2 for corner in written["corner"])
    assert written["corner"][-1]["params"] == {"band": 2, "trim_target_ma": 4.5}
    assert sorted(row["name"] for row in written["spec"]) == ["nf_l2", "s11_l2"]
    assert "corners" not in written["spec"][0] | written["spec"][1]


def test_a_configuration_that_cannot_be_read_fails(monkeypatch, tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(SYNTHETIC.replace('max = -10', 'max = -10 dB'))
    with pytest.raises(tomllib.TOMLDecodeError):
        crossed(monkeypatch, tmp_path, ["--config", str(path), "--benches", "match"], "")
    with pytest.raises(FileNotFoundError):
        crossed(monkeypatch, tmp_path, ["--config", str(tmp_path / "none.toml")], "")
