import pytest

from bodlyn import figures, typical


def test_printed_values_are_read():
    text = "i_lna_run = 3.000000e-03\nnoise line\nerror_pct=1.5\nlna_avg = -3e-3 from= 1.3e-05 to= 1.4e-05\n"
    found = figures.figures(text)
    assert found == {"i_lna_run": 3e-3, "error_pct": 1.5}


def test_nan_and_garbled_values_are_passed_over():
    found = figures.figures("a = nan\nb = 1.2.3\nc = 4e\nd = 5\n")
    assert found == {"d": 5.0}


def test_last_value_wins():
    assert figures.figures("x = 1\nx = 2\n") == {"x": 2.0}


def test_dead_core_names_each_low_current():
    alive = {"i_lna_ma": 3.0, "i_mix_ma": 2.4, "i_bias_ma": 0.3}
    assert typical.dead(alive) == []
    assert typical.dead(alive | {"i_bias_ma": 0.1}) == ["i_bias_ma"]
    assert typical.dead(alive | {"i_lna_ma": 1.0, "i_mix_ma": 0.0}) == ["i_lna_ma", "i_mix_ma"]


def test_missing_current_fails():
    with pytest.raises(KeyError):
        typical.dead({"i_lna_ma": 3.0, "i_mix_ma": 2.4})
