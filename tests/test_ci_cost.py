import os

import pytest

from bodlyn import ci_cost


def run(folder, launch, end, start_name="run.log.cmd", extra=()):
    """A run folder launched at `launch` whose last file was written at `end` (seconds since the epoch)."""
    folder.mkdir(parents=True)
    start = folder / start_name
    start.write_text("ngspice -b deck.sp\n")
    os.utime(start, (launch, launch))
    for index, name in enumerate(("run.log", "deck.raw", *extra)):
        path = folder / name
        path.write_text("x\n")
        stamp = launch + (end - launch) * (index + 1) / (2 + len(extra))
        os.utime(path, (stamp, stamp))
    last = folder / "figures.txt"
    last.write_text("gain = 1\n")
    os.utime(last, (end, end))


def configuration(folder, runs):
    (folder).mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text("{}\n")
    for relative, launch, end in runs:
        run(folder / relative, launch, end)


def test_run_seconds_from_launch_to_last_file(tmp_path):
    run(tmp_path / "one", 1000.0, 1123.0)
    assert ci_cost.run_seconds(tmp_path / "one") == pytest.approx(123.0)


def test_command_file_counts_as_launch(tmp_path):
    run(tmp_path / "one", 50.0, 80.0, start_name="command.log.cmd")
    assert ci_cost.run_seconds(tmp_path / "one") == pytest.approx(30.0)


def test_no_launch_file_fails(tmp_path):
    folder = tmp_path / "one"
    folder.mkdir()
    (folder / "run.log").write_text("x\n")
    with pytest.raises(ci_cost.CostError):
        ci_cost.run_seconds(folder)


def test_two_launch_files_fail(tmp_path):
    run(tmp_path / "one", 10.0, 20.0)
    (tmp_path / "one" / "command.log.cmd").write_text("again\n")
    with pytest.raises(ci_cost.CostError):
        ci_cost.run_seconds(tmp_path / "one")


def test_end_before_launch_fails(tmp_path):
    run(tmp_path / "one", 100.0, 100.0)
    for path in (tmp_path / "one").iterdir():
        os.utime(path, (90.0, 90.0))
    os.utime(tmp_path / "one" / "run.log.cmd", (100.0, 100.0))
    with pytest.raises(ci_cost.CostError):
        ci_cost.run_seconds(tmp_path / "one")


@pytest.mark.parametrize("order", [(10.0, 300.0), (300.0, 10.0)])
def test_bench_sums_runs_and_keeps_the_longest(tmp_path, order):
    first, second = order
    configuration(tmp_path / "bodlyn", [("spec/top/tt", 0.0, first), ("spec/top/ss_hot", 0.0, second),
                                        ("spec/match/tt", 0.0, 7.0)])
    costs = ci_cost.configuration_costs(tmp_path / "bodlyn")
    assert costs["top"] == (2, pytest.approx(310.0), pytest.approx(300.0))
    assert costs["match"] == (1, pytest.approx(7.0), pytest.approx(7.0))


def test_fault_runs_count_as_one_item(tmp_path):
    configuration(tmp_path / "bodlyn", [("faults/tank/run", 0.0, 5.0), ("faults/tank/spec/top/tt", 0.0, 40.0)])
    assert ci_cost.configuration_costs(tmp_path / "bodlyn") == {"fault tank": (2, pytest.approx(45.0), pytest.approx(40.0))}


def test_unfinished_configuration_fails(tmp_path):
    run(tmp_path / "bodlyn" / "spec" / "top" / "tt", 0.0, 10.0)
    with pytest.raises(ci_cost.CostError):
        ci_cost.configuration_costs(tmp_path / "bodlyn")


def test_configuration_without_runs_fails(tmp_path):
    configuration(tmp_path / "bodlyn", [])
    with pytest.raises(ci_cost.CostError):
        ci_cost.configuration_costs(tmp_path / "bodlyn")


def test_empty_signoff_folder_fails(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.ci_costs(tmp_path)
    with pytest.raises(ci_cost.CostError):
        ci_cost.ci_costs(tmp_path / "absent")


def test_section_lines_up_before_and_after(tmp_path):
    before = {"bodlyn": {"top": (4, 600.0, 170.0)}}
    after = {"bodlyn": {"top": (4, 620.0, 180.0)}, "bodlyn_l2": {"top": (4, 640.0, 175.0)}}
    lines = ci_cost.section(before, after, "run A", "run B")
    assert "| bodlyn | top | 4 | 600 | 4 | 620 | 180 |" in lines
    assert "| bodlyn_l2 | top | - | - | 4 | 640 | 175 |" in lines
    assert "| all | all | | 600 | | 1260 | |" in lines
    assert any("Before: run A. After: run B." in line for line in lines)


def test_section_replaces_an_older_one_ahead_of_ci_runs(tmp_path):
    record = tmp_path / "sim_cost.txt"
    record.write_text("Head\n\n## CI runs\nrun 1\n")
    ci_cost.write_section([ci_cost.SECTION, "", "first", ""], record)
    ci_cost.write_section([ci_cost.SECTION, "", "second", ""], record)
    text = record.read_text()
    assert text.count(ci_cost.SECTION) == 1 and "second" in text and "first" not in text
    assert text.index(ci_cost.SECTION) < text.index("## CI runs") and text.endswith("run 1\n")


def test_launch_file_alone_fails(tmp_path):
    folder = tmp_path / "one"
    folder.mkdir()
    (folder / "run.log.cmd").write_text("ngspice\n")
    with pytest.raises(ci_cost.CostError):
        ci_cost.run_seconds(folder)
