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
