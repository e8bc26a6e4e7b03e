import contextlib
import math
import tempfile
from pathlib import Path

import numpy as np
import pytest

from bodlyn import figures, raw, tone, top_post
from rawfile import write


def uneven_time(stop, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time * stop / time[-1]


def test_known_amplitude_is_peak():
    time = uneven_time(2 * tone.T_IF, 40000)
    signal = 0.3 * np.sin(2 * math.pi * tone.F_IF * time + 0.4) + 0.9
    amplitude, _ = tone.amplitude(time, signal, tone.F_IF, 0, 2, 385 * 16)
    assert amplitude == pytest.approx(0.3, rel=2e-3)


def test_feedthrough_is_rejected():
    time = uneven_time(2 * tone.T_IF, 400000)
    signal = 0.02 * np.cos(2 * math.pi * tone.F_IF * time) + 0.5 * np.sin(2 * math.pi * tone.F_RF * time) \
        + 0.3 * np.sin(2 * math.pi * tone.F_LO * time)
    amplitude, _ = tone.amplitude(time, signal, tone.F_IF, 0, 2, 385 * 16)
    assert amplitude == pytest.approx(0.02, rel=5e-3)


def test_rf_tone_over_the_same_window():
    time = uneven_time(tone.T_IF, 400000)
    signal = 1e-3 * np.sin(2 * math.pi * tone.F_RF * time)
    amplitude, _ = tone.amplitude(time, signal, tone.F_RF, 0, 385, 32)
    assert amplitude == pytest.approx(1e-3, rel=5e-3)


def test_gain_sign_and_scale():
    assert tone.gain_db(0.03, 1e-3) == pytest.approx(29.542, abs=1e-3)
    assert tone.gain_db(1e-3, 0.03) == pytest.approx(-29.542, abs=1e-3)
    assert tone.gain_db(2, 1) == pytest.approx(6.0206, abs=1e-4)


def test_bad_inputs_fail():
    time = np.linspace(0, tone.T_IF, 100)
    with pytest.raises(tone.ToneError):
        tone.amplitude(time, np.zeros(100), tone.F_IF, 0, 2)
    with pytest.raises(tone.ToneError):
        tone.amplitude(time, np.zeros(99), tone.F_IF, 0, 1)
    with pytest.raises(tone.ToneError):
        tone.gain_db(0.0, 1.0)


THRESHOLDS = "vth_i1 = 4.5e-01\nvth_i4 = 4.4e-01\nvth_q2 = 4.6e-01\nvth_q3 = 4.7e-01\n"
L1_LOG = THRESHOLDS + "frf = 1.575420000000e+09\nflo = 1.571328000000e+09\n"
L2_LOG = THRESHOLDS + "frf = 1.227600000000e+09\nflo = 1.223508000000e+09\n"
IMAGE_LOG = THRESHOLDS + "frf = 1.567236000000e+09\nflo = 1.571328000000e+09\n"


def top_stop():
    return top_post.SETTLE + top_post.PERIODS * tone.T_IF + 1e-9


def top_raw(path, i_amplitude, q_amplitude, stop=None, rf_amplitude=1e-3, currents=(3e-3, 2.5e-3, 0.3e-3), early=1.0,
            cut=0, rf_periods=tone.N_L1):
    """A top run: the IF tones carry `early` times their amplitude before the last IF period."""
    stop = top_stop() if stop is None else stop
    time = np.linspace(0, stop, 200001)
    late = np.where(time >= stop - tone.T_IF, 1.0, early)
    rf = rf_amplitude * np.sin(2 * math.pi * rf_periods * tone.F_IF * time) / 2
    if_i = late * i_amplitude * np.sin(2 * math.pi * tone.F_IF * time) / 2
    if_q = late * q_amplitude * np.cos(2 * math.pi * tone.F_IF * time) / 2
    lo = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * tone.F_LO * time))
    names = ["time", "v(rf_p)", "v(rf_n)", "v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)",
             "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)", "i(vlna)", "i(vmix)", "i(vbias)", "v(vdd_lna)"]
    columns = [time, 0.5 + rf, 0.5 - rf, 0.9 + if_i, 0.9 - if_i, 0.9 + if_q, 0.9 - if_q, lo, 1.2 - lo, lo, 1.2 - lo,
               -currents[0] + 0 * time, -currents[1] + 1e-4 * np.sin(2 * math.pi * tone.F_LO * time), -currents[2] + 0 * time,
               1.2 + 0 * time]
    write(path, names, columns, cut=cut)


@pytest.mark.parametrize("i_amplitude, q_amplitude", [(0.03, 0.02), (0.02, 0.03)])
def test_top_gain_picks_the_lesser(tmp_path, i_amplitude, q_amplitude):
    path = tmp_path / "top.raw"
    top_raw(path, i_amplitude, q_amplitude)
    figures = top_post.measure(raw.last_plot(path, "transient"), tone.N_L1)
    assert figures["gain_i_db"] == pytest.approx(tone.gain_db(i_amplitude, 1e-3), abs=0.02)
    assert figures["gain_q_db"] == pytest.approx(tone.gain_db(q_amplitude, 1e-3), abs=0.02)
    assert figures["gain_min_db"] == pytest.approx(tone.gain_db(0.02, 1e-3), abs=0.02)
    assert figures["rf_pin_mv"] == pytest.approx(1.0, rel=5e-3)
    assert figures["sw_vgd_max_v"] == pytest.approx(1.2 - (0.9 - 0.015), abs=0.01)


def test_top_gain_falls_with_twice_the_input(tmp_path):
    top_raw(tmp_path / "one.raw", 0.03, 0.03)
    top_raw(tmp_path / "two.raw", 0.03, 0.03, rf_amplitude=2e-3)
    one = top_post.measure(raw.last_plot(tmp_path / "one.raw", "transient"), tone.N_L1)
    two = top_post.measure(raw.last_plot(tmp_path / "two.raw", "transient"), tone.N_L1)
    assert one["gain_i_db"] - two["gain_i_db"] == pytest.approx(6.0206, abs=0.01)


def test_top_reads_the_last_period_alone(tmp_path):
    path = tmp_path / "top.raw"
    top_raw(path, 0.03, 0.02, early=2.0)
    figures = top_post.measure(raw.last_plot(path, "transient"), tone.N_L1)
    assert figures["gain_i_db"] == pytest.approx(tone.gain_db(0.03, 1e-3), abs=0.02)
    assert figures["sw_vgd_max_v"] == pytest.approx(1.2 - (0.9 - 0.015), abs=0.01)


def test_top_window_from_a_given_start(tmp_path):
    path = tmp_path / "top.raw"
    top_raw(path, 0.03, 0.02, stop=top_stop() + tone.T_IF, early=2.0)
    plot = raw.last_plot(path, "transient")
    early = top_post.measure(plot, tone.N_L1, 1, top_post.SETTLE)
    assert early["gain_i_db"] == pytest.approx(tone.gain_db(0.06, 1e-3), abs=0.02)
    assert early["sw_vgd_max_v"] == pytest.approx(1.2 - (0.9 - 0.03), abs=0.01)
    with pytest.raises(tone.ToneError, match="outside the data"):
        top_post.measure(plot, tone.N_L1, 1, top_stop() + tone.T_IF / 2)


def test_top_too_short_fails(tmp_path):
    path = tmp_path / "top.raw"
    top_raw(path, 0.03, 0.02, stop=top_post.SETTLE + 0.9 * tone.T_IF)
    with pytest.raises(tone.ToneError, match="too short"):
        top_post.measure(raw.last_plot(path, "transient"), tone.N_L1)


def test_top_missing_node_fails(tmp_path):
    path = tmp_path / "top.raw"
    time = np.linspace(0, top_stop(), 1000)
    write(path, ["time", "v(rf_p)"], [time, time])
    with pytest.raises(KeyError):
        top_post.measure(raw.last_plot(path, "transient"), tone.N_L1)


def test_truncated_top_raw_fails(tmp_path, monkeypatch):
    top_raw(tmp_path / "top.raw", 0.03, 0.02, cut=1000)
    (tmp_path / "run.log").write_text(L1_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        top_post.main()


def test_supply_currents_and_power(tmp_path):
    path = tmp_path / "top.raw"
    top_raw(path, 0.03, 0.02, currents=(3e-3, 2.4e-3, 0.4e-3))
    currents, power = top_post.supply(raw.last_plot(path, "transient"))
    assert currents["i_lna_ma"] == pytest.approx(3.0, rel=1e-3)
    assert currents["i_mix_ma"] == pytest.approx(2.4, rel=1e-3)
    assert currents["i_bias_ma"] == pytest.approx(0.4, rel=1e-3)
    assert power == pytest.approx(5.8 * 1.2, rel=1e-3)


def test_supply_sign_and_window(tmp_path):
    path = tmp_path / "top.raw"
    top_raw(path, 0.03, 0.02, currents=(-3e-3, 2.4e-3, 0.4e-3))
    currents, power = top_post.supply(raw.last_plot(path, "transient"))
    assert currents["i_lna_ma"] == pytest.approx(-3.0, rel=1e-3)
    assert power == pytest.approx(-0.2 * 1.2, rel=1e-2)
    with pytest.raises(tone.ToneError, match="past the data"):
        top_post.supply(raw.last_plot(path, "transient"), 1, top_stop() - tone.T_IF / 2)


@pytest.mark.parametrize("currents, dead", [((3e-3, 2.5e-3, 0.3e-3), []), ((3e-3, 2.5e-3, 1e-9), ["i_bias_ma"]),
                                            ((1e-9, 2.5e-3, 0.3e-3), ["i_lna_ma"])])
def test_dead_core_gives_no_gain(tmp_path, monkeypatch, capsys, currents, dead):
    top_raw(tmp_path / "top.raw", 0.03, 0.02, currents=currents)
    (tmp_path / "run.log").write_text(L1_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert top_post.main() == 0
    printed = capsys.readouterr().out
    assert ("gain_min_db =" in printed) == (not dead)
    assert ("power_mw =" in printed) == (not dead)
    assert "i_bias_ma =" in printed
    for name in dead:
        assert name in printed.split("top post:")[-1]
    if not dead:
        assert "sw_vth_v = 0.44" in printed
        assert "sw_margin_v = 0.125" in printed


def test_switch_threshold_is_the_lowest(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vth_i1 = 0.47\nvth_i4 = 0.45\nvth_q2 = 0.43\nvth_q3 = 0.46\n")
    assert top_post.switch_threshold(log) == pytest.approx(0.43)
    log.write_text("vth_i1 = 0.43\nvth_i4 = 0.45\nvth_q2 = 0.47\nvth_q3 = 0.46\n")
    assert top_post.switch_threshold(log) == pytest.approx(0.43)
    log.write_text("vth_i1 = 0.43\nvth_i4 = 0.45\nvth_q2 = 0.47\n")
    with pytest.raises(KeyError, match="vth_q3"):
        top_post.switch_threshold(log)


def test_missing_raw_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(L1_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception, match="no such raw file"):
        top_post.main()


@contextlib.contextmanager
def tempfile_plot(rf_periods):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "top.raw"
        top_raw(path, 0.03, 0.02, rf_periods=rf_periods)
        yield raw.last_plot(path, "transient")


def test_band_from_the_drive():
    assert tone.band(1575.42e6, 1571.328e6) == 385
    assert tone.band(1227.6e6, 1223.508e6) == 300
    with pytest.raises(tone.ToneError, match="neither band"):
        tone.band(1567.236e6, 1571.328e6)
    with pytest.raises(tone.ToneError, match="neither band"):
        tone.band(2 * 1575.42e6, 1571.328e6)
    with pytest.raises(tone.ToneError, match="not one IF under"):
        tone.band(1575.42e6, 1579.512e6)
    with pytest.raises(tone.ToneError, match="numbers"):
        tone.band(None, 1571.328e6)


def test_l2_record_reads_its_own_gain(tmp_path, monkeypatch, capsys):
    top_raw(tmp_path / "top.raw", 0.03, 0.02, rf_periods=tone.N_L2)
    (tmp_path / "run.log").write_text(L2_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert top_post.main() == 0
    printed = capsys.readouterr().out
    assert "band L2, 300 RF periods" in printed
    found = figures.figures(printed)
    assert found["gain_i_db"] == pytest.approx(20 * math.log10(30), abs=1e-3)
    assert found["gain_q_db"] == pytest.approx(20 * math.log10(20), abs=1e-3)


def test_l2_tone_against_the_l1_reference_reads_far_too_high():
    with tempfile_plot(tone.N_L2) as plot:
        assert top_post.measure(plot, tone.N_L1)["gain_i_db"] > 20 * math.log10(30) + 40
        assert top_post.measure(plot, tone.N_L2)["gain_i_db"] == pytest.approx(20 * math.log10(30), abs=1e-3)


@pytest.mark.parametrize("log, missing", [(IMAGE_LOG, None), (THRESHOLDS, "frf, flo"),
                                          (THRESHOLDS + "frf = 1.2276e9\nflo = garbled\n", "flo")])
def test_off_band_or_unread_record_gives_no_figure(tmp_path, monkeypatch, capsys, log, missing):
    top_raw(tmp_path / "top.raw", 0.03, 0.02)
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if missing:
        with pytest.raises(KeyError, match=missing):
            top_post.main()
        return
    assert top_post.main() == 0
    printed = capsys.readouterr().out
    assert "neither band" in printed and "no figure" in printed
    assert "gain" not in printed and "power_mw" not in printed
