import math

import numpy as np
import pytest

from bodlyn import figures, image, raw, tone, top_post
from rawfile import write

L1_LOG = "frf = 1.575420000000e+09\nflo = 1.571328000000e+09\n"
IMAGE_LOG = "frf = 1.567236000000e+09\nflo = 1.571328000000e+09\n"


def textbook_db(gain_ratio, phase_deg):
    cosine = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * gain_ratio * cosine + gain_ratio ** 2) / (1 - 2 * gain_ratio * cosine + gain_ratio ** 2))


def uneven_time(stop, count, seed=11):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time * stop / time[-1]


def pair(q_gain=1.0, q_phase_deg=90.0, stop=tone.T_IF, count=200000, amplitude=0.03):
    """I = a cos(w t + 0.3), Q = g a cos(w t + 0.3 + q_phase), on an uneven time grid."""
    time = uneven_time(stop, count)
    phase = 2 * math.pi * tone.F_IF * time + 0.3
    return time, amplitude * np.cos(phase), q_gain * amplitude * np.cos(phase + math.radians(q_phase_deg))


def irr_of(time, i_signal, q_signal, start=0.0):
    return image.irr_db(*image.sequences(time, i_signal, q_signal, start, 1, tone.N_L1 * tone.IF_POINTS_PER_RF))


def test_wanted_sequence_reads_high():
    time = np.linspace(0, tone.T_IF, 100001)
    phase = 2 * math.pi * tone.F_IF * time
    print("I = cos, Q = -sin, which is cos(w t + 90 deg)")
    assert irr_of(time, np.cos(phase), -np.sin(phase)) >= 100


def test_negated_q_reads_low():
    time = np.linspace(0, tone.T_IF, 100001)
    phase = 2 * math.pi * tone.F_IF * time
    assert irr_of(time, np.cos(phase), np.sin(phase)) <= -100


def test_sequences_scale_and_sign():
    time, i_signal, q_signal = pair()
    wanted, unwanted = image.sequences(time, i_signal, q_signal, 0, 1, tone.N_L1 * tone.IF_POINTS_PER_RF)
    assert abs(wanted) == pytest.approx(0.03, rel=1e-3)
    assert abs(unwanted) < 1e-6
    assert math.degrees(np.angle(wanted)) == pytest.approx(math.degrees(0.3), abs=0.05)


@pytest.mark.parametrize("gain_ratio, phase_deg", [(1.015, 0.5), (1 / 1.015, 0.5), (1.015, -0.5), (1 / 1.015, -0.5),
                                                    (1.2, 5.0), (0.5, 0.0), (1.0, 2.0)])
def test_gain_and_phase_error_give_the_textbook_ratio(gain_ratio, phase_deg):
    time, i_signal, q_signal = pair(gain_ratio, 90 + phase_deg)
    assert irr_of(time, i_signal, q_signal) == pytest.approx(textbook_db(gain_ratio, phase_deg), abs=0.1)


def test_known_ratios():
    assert textbook_db(0.5, 0.0) == pytest.approx(20 * math.log10(3), abs=1e-9)
    time, i_signal, q_signal = pair(0.5, 90)
    assert irr_of(time, i_signal, q_signal) == pytest.approx(9.542, abs=0.01)
    time, i_signal, q_signal = pair(0.5, -90)
    assert irr_of(time, i_signal, q_signal) == pytest.approx(-9.542, abs=0.01)
    assert textbook_db(1.015, 0.5) == pytest.approx(41.4, abs=0.2)


def test_ratio_order_and_extremes():
    assert image.irr_db(1.0, 0.01) == pytest.approx(40.0)
    assert image.irr_db(0.01, 1.0) == pytest.approx(-40.0)
    assert image.irr_db(1.0, 0.0) == math.inf
    assert image.irr_db(0.0, 1.0) == -math.inf


@pytest.mark.parametrize("wanted, unwanted", [(0.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_no_tone_fails(wanted, unwanted):
    with pytest.raises(tone.ToneError):
        image.irr_db(wanted, unwanted)


def test_silent_pair_fails():
    time = np.linspace(0, tone.T_IF, 1001)
    with pytest.raises(tone.ToneError):
        irr_of(time, np.zeros_like(time), np.zeros_like(time))


def test_window_past_the_data_fails():
    time, i_signal, q_signal = pair()
    with pytest.raises(tone.ToneError, match="outside the data"):
        irr_of(time, i_signal, q_signal, start=tone.T_IF / 2)


# transient runs

NAMES = ["time", "v(rf_p)", "v(rf_n)", "v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)"]


def transient_raw(path, q_gain=1.0, q_phase_deg=90.0, early=1.0, cut=0, names=NAMES):
    """A running pair: its IF pins carry `early` times the Q error before the last IF period."""
    stop = 0.08e-6 + tone.T_IF
    time, i_signal, _ = pair(stop=stop, count=300000)
    phase = 2 * math.pi * tone.F_IF * time + 0.3
    late = time >= stop - tone.T_IF
    q_signal = np.where(late, q_gain * 0.03 * np.cos(phase + math.radians(q_phase_deg)), -early * 0.03 * np.sin(phase))
    rf = 1e-3 * np.sin(2 * math.pi * tone.F_RF * time)
    columns = [time, 1.2 + rf / 2, 1.2 - rf / 2, 0.97 + i_signal / 2, 0.97 - i_signal / 2, 0.97 + q_signal / 2, 0.97 - q_signal / 2]
    keep = [index for index, name in enumerate(NAMES) if name in names]
    write(path, [NAMES[index] for index in keep], [columns[index] for index in keep], cut=cut)


@pytest.mark.parametrize("gain_ratio, phase_deg", [(1.02, 0.7), (1 / 1.02, -0.7)])
def test_transient_post_step(tmp_path, monkeypatch, capsys, gain_ratio, phase_deg):
    transient_raw(tmp_path / image.RAW, gain_ratio, 90 + phase_deg, early=3.0)
    (tmp_path / "run.log").write_text(L1_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert image.main() == 0
    found = figures.figures(capsys.readouterr().out)
    assert found["irr_db"] == pytest.approx(textbook_db(gain_ratio, phase_deg), abs=0.1)
    assert found["wanted_mv"] == pytest.approx(30 * (1 + gain_ratio) / 2, rel=2e-3)


def test_transient_without_q_fails(tmp_path, monkeypatch):
    transient_raw(tmp_path / image.RAW, names=[name for name in NAMES if name != "v(if_qn)"])
    (tmp_path / "run.log").write_text(L1_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(KeyError, match="v\\(if_qn\\)"):
        image.main()


def test_truncated_transient_fails(tmp_path, monkeypatch):
    transient_raw(tmp_path / image.RAW, cut=5000)
    (tmp_path / "run.log").write_text(L1_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        image.main()


def test_transient_without_raw_or_band_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(L1_LOG)
    with pytest.raises(raw.RawError, match="no such raw file"):
        image.main()
    transient_raw(tmp_path / image.RAW)
    (tmp_path / "run.log").write_text("frf = 1.57542e9\nflo = garbled\n")
    with pytest.raises(KeyError, match="flo"):
        image.main()
    (tmp_path / "run.log").write_text(IMAGE_LOG)
    with pytest.raises(tone.ToneError, match="neither band"):
        image.main()


def test_image_band():
    assert image.image_band(1567.236e6, 1571.328e6) == 384
    assert image.image_band(1219.416e6, 1223.508e6) == 299
    with pytest.raises(tone.ToneError, match="not the image"):
        image.image_band(1575.42e6, 1571.328e6)
    with pytest.raises(tone.ToneError, match="neither band"):
        image.image_band(1563.144e6, 1567.236e6)


# the top post step

def top_raw(path, q_sign):
    """A top run whose Q is +-cos(w t + 90 deg) against I = cos(w t)."""
    stop = top_post.SETTLE + tone.T_IF + 1e-9
    time = np.linspace(0, stop, 200001)
    phase = 2 * math.pi * tone.F_IF * time
    rf = 1e-3 * np.sin(2 * math.pi * tone.F_RF * time) / 2
    if_i = 0.03 * np.cos(phase) / 2
    if_q = -q_sign * 0.02 * np.sin(phase) / 2
    lo = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * tone.F_LO * time))
    names = ["time", "v(rf_p)", "v(rf_n)", "v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)",
             "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)", "i(vlna)", "i(vmix)", "i(vbias)", "v(vdd_lna)"]
    flat = 0 * time
    columns = [time, 0.5 + rf, 0.5 - rf, 0.9 + if_i, 0.9 - if_i, 0.9 + if_q, 0.9 - if_q, lo, 1.2 - lo, lo, 1.2 - lo,
               flat - 3e-3, flat - 2.5e-3, flat - 0.3e-3, flat + 1.2]
    write(path, names, columns)


@pytest.mark.parametrize("q_sign, expected", [(1, textbook_db(2 / 3, 0)), (-1, -textbook_db(2 / 3, 0))])
def test_top_post_prints_irr(tmp_path, monkeypatch, capsys, q_sign, expected):
    top_raw(tmp_path / "top.raw", q_sign)
    (tmp_path / "run.log").write_text(L1_LOG + "vth_i1 = 0.45\nvth_i4 = 0.45\nvth_q2 = 0.45\nvth_q3 = 0.45\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert top_post.main() == 0
    found = figures.figures(capsys.readouterr().out)
    print(f"Q sign {q_sign}: irr_db {found['irr_db']:.3f}, expected {expected:.3f}")
    assert found["irr_db"] == pytest.approx(expected, abs=0.05)


def test_top_post_at_the_image_prints_no_irr(tmp_path, monkeypatch, capsys):
    top_raw(tmp_path / "top.raw", 1)
    (tmp_path / "run.log").write_text(IMAGE_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert top_post.main() == 0
    printed = capsys.readouterr().out
    assert "irr_db" not in printed and "gain" not in printed


@pytest.mark.parametrize("gain_ratio, phase_deg", [(1.02, 0.7), (1 / 1.02, -0.7)])
def test_q_error_sign_and_scale(tmp_path, gain_ratio, phase_deg):
    transient_raw(tmp_path / image.RAW, gain_ratio, 90 + phase_deg)
    plot = raw.last_plot(tmp_path / image.RAW, "transient")
    gain_db, phase = image.q_error(plot, tone.N_L1, image.last_periods(plot))
    assert gain_db == pytest.approx(20 * math.log10(gain_ratio), abs=1e-3)
    assert phase == pytest.approx(phase_deg, abs=0.01)
