import math

import numpy as np
import pytest

from bodlyn import raw, sim_cost, tone, top_post
from rawfile import write

RUSAGE_LOG = """No. of Data Rows : 88495
Total analysis time (seconds) = 538.11

Transient timepoints = 202098

Accepted timepoints = 177085

Rejected timepoints = 25013

Transient analysis time = 537.52
"""


def test_rusage_counts():
    found = sim_cost.rusage(RUSAGE_LOG)
    assert found == {"analysis_s": 538.11, "timepoints": 202098, "accepted": 177085, "rejected": 25013, "transient_s": 537.52}


def test_rusage_missing_gives_nothing():
    assert sim_cost.rusage("Transient timepoints: 12\n") == {}


def test_old_deck_prints_its_counts():
    deck = sim_cost.old_deck()
    lines = deck.splitlines()
    written = next(index for index, line in enumerate(lines) if line.strip().startswith("write top.raw"))
    assert lines[written + 1].strip() == sim_cost.RUSAGE
    assert "tran 16p 1u 0.5u 16p" in deck
    assert ".include ip/bodlyn.spice" in deck and ".include bench/trim_control.spice" in deck
    assert "tran 16p 1u 0 16p" in sim_cost.old_deck("tran 16p 1u 0 16p")


def test_current_deck_takes_its_transient_and_options():
    deck = sim_cost.current_deck("tran 32p 0.5u 0.2u 32p", "option trtol=9")
    lines = [line.strip() for line in deck.splitlines()]
    assert lines.index("option trtol=9") + 1 == lines.index("tran 32p 0.5u 0.2u 32p")
    assert sum(line.startswith("option ") for line in lines) == 1
    assert sum(line.startswith("tran ") for line in lines) == 1


def test_own_extraction_drops_the_key():
    text = '[[cell]]\nname = "lna_core"\nlayout = "a.gds"\nextracted = "build/pex/lna_core.spice"\n'
    assert "extracted" not in sim_cost.own_extraction(text)
    with pytest.raises(RuntimeError):
        sim_cost.own_extraction('[[cell]]\nname = "lna_core"\n')


def figures(gain_i=30.0, gain_q=30.0, margin=0.2, power=7.0):
    return {"gain_i_db": gain_i, "gain_q_db": gain_q, "sw_margin_v": margin, "power_mw": power}


def test_differences_scale_and_sign():
    moves = sim_cost.differences(figures(30.1, 29.9, 0.202, 7.07), figures())
    assert moves["gain_i_db"] == pytest.approx(0.1)
    assert moves["gain_q_db"] == pytest.approx(-0.1)
    assert moves["sw_margin_mv"] == pytest.approx(2.0)
    assert moves["power_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("moved, inside", [(figures(), True), (figures(gain_i=30.011), False), (figures(gain_q=29.989), False),
                                           (figures(margin=0.2011), False), (figures(margin=0.1989), False),
                                           (figures(power=7.0071), False), (figures(power=6.9929), False)])
def test_within_every_figure_both_ways(moved, inside):
    assert sim_cost.within(sim_cost.differences(moved, figures()), (0.01, 1.0, 0.1)) is inside


def rows(moves):
    return [(start, {}, sim_cost.differences(figures(gain_i=30 + move), figures())) for start, move in moves]


def test_earliest_settled_needs_every_later_start_and_corner():
    settling = rows([(0.1, 0.5), (0.2, 0.005), (0.3, 0.02), (0.4, 0.001), (0.5, 0.0)])
    settled = rows([(0.1, 0.005), (0.2, 0.005), (0.3, 0.0), (0.4, 0.0), (0.5, 0.0)])
    assert sim_cost.earliest_settled({"tt": settling, "ff_hot": settled}, (0.01, 1.0, 0.1)) == 0.4
    assert sim_cost.earliest_settled({"tt": settled, "ff_hot": settling}, (0.01, 1.0, 0.1)) == 0.4
    assert sim_cost.earliest_settled({"tt": settled}, (0.01, 1.0, 0.1)) == 0.1
    assert sim_cost.earliest_settled({"tt": rows([(0.1, 0.0), (0.2, 0.3)])}, (0.01, 1.0, 0.1)) is None


def stepped_raw(path, stop, step_time):
    """I tone and LNA current twice as large before step_time as after; Q steady."""
    time = np.linspace(0, stop, 400001)
    early = np.where(time < step_time, 2.0, 1.0)
    rf = 1e-3 * np.sin(2 * math.pi * tone.F_RF * time) / 2
    if_i = 0.03 * early * np.sin(2 * math.pi * tone.F_IF * time) / 2
    if_q = 0.02 * np.cos(2 * math.pi * tone.F_IF * time) / 2
    lo = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * tone.F_LO * time))
    names = ["time", "v(rf_p)", "v(rf_n)", "v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)",
             "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)", "i(vlna)", "i(vmix)", "i(vbias)", "v(vdd_lna)"]
    columns = [time, 0.5 + rf, 0.5 - rf, 0.9 + if_i, 0.9 - if_i, 0.9 + if_q, 0.9 - if_q, lo, 1.2 - lo, lo, 1.2 - lo,
               -3e-3 * early, -2.5e-3 + 0 * time, -0.3e-3 + 0 * time, 1.2 + 0 * time]
    write(path, names, columns)


def test_settle_rows_of_a_known_step(tmp_path):
    path = tmp_path / "top.raw"
    stepped_raw(path, 1e-6, 0.5e-6)
    plot = raw.last_plot(path, "transient")
    last, found = sim_cost.settle_rows(plot, 0.5, (0.2e-6, 0.6e-6))
    assert last["gain_i_db"] == pytest.approx(tone.gain_db(0.03, 1e-3), abs=0.02)
    assert last["sw_margin_v"] == pytest.approx(0.5 - (1.2 - (0.9 - 0.015)), abs=0.005)
    assert last["power_mw"] == pytest.approx(5.8 * 1.2, rel=1e-3)
    (_, _, before), (_, _, after) = found
    assert before["gain_i_db"] == pytest.approx(6.0206, abs=0.02)
    assert before["gain_q_db"] == pytest.approx(0, abs=1e-3)
    assert before["sw_margin_mv"] == pytest.approx(-15, abs=1)
    assert before["power_pct"] == pytest.approx(3 / 5.8 * 100, rel=1e-3)
    assert max(abs(value) for value in after.values()) < 1e-3


def test_settle_rows_of_a_truncated_run_fail(tmp_path):
    path = tmp_path / "top.raw"
    stepped_raw(path, 1e-6, 0.5e-6)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 5000])
    with pytest.raises(raw.RawError):
        raw.last_plot(path, "transient")


def test_transient_ends_past_one_period():
    assert sim_cost.tran("16p", 0.08e-6) == "tran 16p 0.325u 0.080u 16p"
    assert sim_cost.tran("32p", 0.12e-6) == "tran 32p 0.365u 0.120u 32p"
    settle, stop = 0.0e-6, float(sim_cost.tran("16p", 0.0).split()[2].removesuffix("u")) * 1e-6
    assert tone.T_IF < stop - settle < tone.T_IF + 2e-9


def test_run_tran_reads_the_kept_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(sim_cost, "RUNS", tmp_path)
    folder = tmp_path / "period" / "one_period"
    folder.mkdir(parents=True)
    (folder / "top.sp").write_text("title\n.control\n  option trtol=10\n  tran 16p 0.325u 0.080u 16p\n.endc\n")
    assert sim_cost.run_tran("period", "one_period") == "tran 16p 0.325u 0.080u 16p"
    assert sim_cost.settle_of("period", "one_period") == pytest.approx(0.08e-6)
    (folder / "top.sp").write_text("title\n.control\n  tran 16p 1u\n  tran 16p 2u\n.endc\n")
    with pytest.raises(ValueError, match="2 transient lines"):
        sim_cost.run_tran("period", "one_period")
    assert sim_cost.settle_of("period", "missing") is None


CI_LOG = """signoff/pending:
============================= 289 passed in 5.27s ==============================
signoff run signoff/mixer.toml: exit 0
SIGNOFF OPEN mixer (not signed off): 1 passed; open: spec
signoff run signoff/lna_core.toml: exit 0
SIGNOFF PASS lna_core: 6 passed; not applicable: lef
CI wall time: 3512 s
"""


def test_ci_summary_of_a_known_log():
    wall, verdicts, tests = sim_cost.ci_summary(CI_LOG)
    print(wall, verdicts, tests)
    assert wall == 3512
    assert verdicts == [("mixer", "OPEN"), ("lna_core", "PASS")]
    assert tests == "289 passed"


@pytest.mark.parametrize("cut", ["CI wall time: 3512 s\n", "SIGNOFF OPEN mixer (not signed off): 1 passed; open: spec\n"
                                 "signoff run signoff/lna_core.toml: exit 0\nSIGNOFF PASS lna_core: 6 passed; not applicable: lef\n",
                                 "============================= 289 passed in 5.27s ==============================\n"])
def test_ci_summary_of_a_cut_log_fails(cut):
    with pytest.raises(ValueError):
        sim_cost.ci_summary(CI_LOG.replace(cut, ""))


def test_ci_section_replaces_an_older_one(tmp_path):
    record, log = tmp_path / "record.txt", tmp_path / "ci.log"
    record.write_text("Top transient cost\n\n## Result\n\nPASS\n")
    log.write_text(CI_LOG)
    sim_cost.write_ci_section(log, "abc1234", "cores 0 and 1", record)
    sim_cost.write_ci_section(log, "def5678", "cores 0 and 1", record)
    text = record.read_text()
    assert text.startswith("Top transient cost\n\n## Result\n\nPASS\n\n## CI runs")
    assert text.count("## CI runs") == 1 and "def5678" in text and "abc1234" not in text
    assert "| lna_core | SIGNOFF PASS |" in text and "3512 s" in text
