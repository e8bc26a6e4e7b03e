import json

import numpy as np
import pytest

from bodlyn import plots


def write_sample(spec, vdd, number, text):
    folder = spec / f"tt_temp_27_vdd_{vdd}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def trim_log(untrimmed, code, trimmed):
    return (f"trim bench: code picked at 1.2 V, judged at 1.2 V\ni_lna13_1v20_ma = {untrimmed}\n"
            f"trim_code = {code}\ni_lna_trimmed_ma = {trimmed}\nerror_pct = 1.0\n")


def test_table_of_a_sweep_reads_both_columns(tmp_path):
    path = tmp_path / "s11_db.txt"
    path.write_text(" 1.40e9  -8.5\n 1.50e9 -14.25\n 1.60e9 -20.0\n")
    frequency, values = plots.read_table(path)
    print(f"read {len(values)} points")
    assert frequency == pytest.approx([1.40e9, 1.50e9, 1.60e9])
    assert values == pytest.approx([-8.5, -14.25, -20.0])


@pytest.mark.parametrize("text", ["", "1.4e9 -8.5\n", "1.4e9 -8.5 0\n1.5e9 -9 0\n", "1.4e9 -8.5\n1.5e9 nan\n",
                                  "1.4e9 -8.5\n1.5e9 bad\n", "1.5e9 -8.5\n1.4e9 -9\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_table(tmp_path / "none.txt")


def test_spot_check_catches_a_curve_off_the_printed_figure():
    frequency = np.array([1.5e9, 1.6e9])
    plots.check_spot(frequency, np.array([-20.0, -22.0]), -20 - 2 * 0.7542, "s11_db", 1575.42e6)
    for printed in (-20.0, -23.0):
        with pytest.raises(plots.PlotError):
            plots.check_spot(frequency, np.array([-20.0, -22.0]), printed, "s11_db", 1575.42e6)


def test_spot_check_reads_the_curve_at_the_band_it_is_given():
    frequency = np.array([1.2e9, 1.3e9])
    plots.check_spot(frequency, np.array([-20.0, -10.0]), -17.24, "s11_db", 1227.6e6)
    with pytest.raises(plots.PlotError):
        plots.check_spot(frequency, np.array([-20.0, -10.0]), -17.24, "s11_db", 1257.6e6)
    with pytest.raises(plots.PlotError, match="misses"):
        plots.check_spot(frequency, np.array([-20.0, -10.0]), -17.24, "s11_db", 1575.42e6)


@pytest.mark.parametrize("frf, flo, band", [(1575.42e6, 1571.328e6, "L1"), (1227.6e6, 1223.508e6, "L2")])
def test_run_band_from_the_printed_frequencies(tmp_path, frf, flo, band):
    (tmp_path / "run.log").write_text(f"frf = {frf:.12e}\nflo = {flo:.12e}\ns11_db = -20\n")
    assert plots.run_band(tmp_path) == (pytest.approx(frf), band)


@pytest.mark.parametrize("text", ["s11_db = -20\n", "frf = 1.2276e9\n", "frf = 1.567236e9\nflo = 1.571328e9\n",
                                  "frf = 1.2276e9\nflo = 1.571328e9\n"])
def test_run_band_refuses_a_log_without_a_band(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.run_band(tmp_path)


def test_trim_samples_in_sample_order(tmp_path):
    write_sample(tmp_path, "1.2", 10, trim_log(3.20, 9, 3.01))
    write_sample(tmp_path, "1.2", 2, trim_log(2.80, 17, 2.98))
    write_sample(tmp_path, "1.08", 2, trim_log(2.75, 17, 2.93))
    samples = plots.trim_samples(tmp_path)
    assert list(samples) == [2, 10]
    assert samples[2] == {"i_lna13_1v20_ma": 2.80, "trim_code": 17, "i_lna_trimmed_ma": 2.98}
    assert samples[10]["i_lna13_1v20_ma"] == pytest.approx(3.20)
    assert list(plots.trim_samples(tmp_path, "1.08")) == [2]


def test_trim_sample_without_its_trimmed_current_fails(tmp_path):
    write_sample(tmp_path, "1.2", 1, trim_log(3.0, 13, 3.0))
    write_sample(tmp_path, "1.2", 2, "trim bench: the part is rejected, so no figure is given\ni_lna13_1v20_ma = 2.1\n")
    with pytest.raises(plots.PlotError, match="i_lna_trimmed_ma"):
        plots.trim_samples(tmp_path)


def test_trim_run_without_samples_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.trim_samples(tmp_path)


def test_level_record_reads_each_figure_and_level(tmp_path):
    path = tmp_path / "p1db.txt"
    path.write_text("Transistor 1 dB compression at tt\n\n| input (dBm) | gain_i_db | gain_q_db |\n|---|---|---|\n"
                    "| -65 | 30.21 | 30.20 |\n| -35.5 | 29.2 | 29.1 |\n\ngain_i_db: 30.21 dB at -65 dBm\n")
    gains = plots.level_gains(path)
    assert gains == {"gain_i_db": {-65.0: 30.21, -35.5: 29.2}, "gain_q_db": {-65.0: 30.20, -35.5: 29.1}}


@pytest.mark.parametrize("row", ["| -65 | 30.2x | 30.1 |", "| -65 | | 30.1 |", "| -65 | 30.2 |", "| minus | 30.2 | 30.1 |"])
def test_garbled_level_row_fails(tmp_path, row):
    path = tmp_path / "p1db.txt"
    path.write_text(f"| input (dBm) | gain_i_db | gain_q_db |\n|---|---|---|\n{row}\n")
    with pytest.raises(plots.PlotError):
        plots.level_gains(path)


@pytest.mark.parametrize("text", ["no levels here\n", "", "| input (dBm) | gain_i_db |\n|---|---|\n"])
def test_empty_level_record_fails(tmp_path, text):
    path = tmp_path / "p1db.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.level_gains(path)


def test_missing_level_record_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.level_gains(tmp_path / "p1db.txt")


def test_model_parameters_from_folder_and_garbled_file(tmp_path):
    (tmp_path / "parameters.json").write_text(json.dumps({"lna_gain_db": 14.0}))
    assert plots.model_parameters(tmp_path) == {"lna_gain_db": 14.0}
    (tmp_path / "parameters.json").write_text("{ lna_gain_db: ")
    with pytest.raises(plots.PlotError):
        plots.model_parameters(tmp_path)
    with pytest.raises(plots.PlotError):
        plots.model_parameters(tmp_path / "elsewhere")


def test_swept_deck_refuses_a_deck_that_lost_its_spot_line():
    deck = "title\n.include cells.spice\nac lin 1 $frf $frf\nprint s11_db\n"
    swept = plots.swept_deck(deck, "/runs/cells.spice", ((plots.SPOT, plots.SWEEP), ("print s11_db", "wrdata t s11_db")))
    assert ".include /runs/cells.spice" in swept and plots.SWEEP in swept and "wrdata t s11_db" in swept
    with pytest.raises(plots.PlotError):
        plots.swept_deck(deck.replace("lin 1", "dec 1"), "/runs/cells.spice", ((plots.SPOT, plots.SWEEP),))
