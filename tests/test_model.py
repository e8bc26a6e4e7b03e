import math

import numpy as np
import pytest

from bodlyn import model, model_bench, raw
from rawfile import write

FRF = 1575.42e6


def chain_parameters(gm_q=1e-3):
    mixer = {"cc": 1e-12, "c_gate": 0.0, "gm_eff": 1e-3, "fundamental": 4 / math.pi, "r_if": 1000.0, "c_if": 0.0, "k": -10.0}
    return {
        "source_ohm": 50.0,
        "lna": {"gain": 5.0, "pins_ratio": 2.0, "k": 0.0},
        "mixer_i": mixer,
        "mixer_q": dict(mixer, gm_eff=gm_q),
    }


# stage equations

def test_lna_gain_is_tank_over_pins():
    assert model.lna_gain(-3 + 4j, 1) == pytest.approx(5)
    assert model.lna_gain(1, 2j) == pytest.approx(0.5)
    with pytest.raises(model.ModelError):
        model.lna_gain(1, 0)


def test_gate_capacitance_adds_miller_share():
    # 20 + 5 + 5 fF of device, (1 + 5) fF times 2 through the tail, 10 fF of wire
    value = model.gate_capacitance(20e-15, 5e-15, 5e-15, 1e-15, -2 + 1j, 10e-15)
    assert value == pytest.approx(52e-15)
    assert model.gate_capacitance(20e-15, 5e-15, 5e-15, 1e-15, 2 + 1j, 10e-15) == pytest.approx(28e-15)


def test_coupling_divider():
    assert model.coupling_divider(1e-12, 50e-15) == pytest.approx(0.952381, rel=1e-6)
    assert model.coupling_divider(1e-12, 1e-12) == pytest.approx(0.5)


def test_ideal_commutation_gives_four_over_pi():
    assert model.switching_fundamental(2 / math.pi * 3e-3, 3e-3) == pytest.approx(4 / math.pi)
    assert model.switching_fundamental(1e-3, 3e-3) == pytest.approx(2 / 3)


def test_switching_fundamental_needs_a_held_transconductance():
    with pytest.raises(model.ModelError):
        model.switching_fundamental(1e-3, 0)


def test_if_pole():
    # 2 pi 4.092 MHz 4 kOhm 2 pF = 0.20568
    assert model.if_impedance(4e3, 2e-12) == pytest.approx(4e3 / math.sqrt(1 + 0.20568 ** 2), rel=1e-4)
    assert model.if_impedance(4e3, 4e-12) < 3800


def test_if_capacitance_from_impedance():
    omega = 2 * math.pi * model.F_IF
    z_if = 4e3 / (1 + 1j * omega * 4e3 * 2e-12)
    assert model.if_capacitance(z_if) == pytest.approx(2e-12, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.if_capacitance(0)


def test_mixer_gain_is_two_over_pi_gm_r_when_square():
    assert model.mixer_gain(3e-3, 4 / math.pi, 4e3) == pytest.approx(2 / math.pi * 12, rel=1e-9)


def test_conversion_gain_db():
    assert model.conversion_gain_db(5, 0.95, 2 / math.pi * 12) == pytest.approx(31.195, abs=1e-3)
    with pytest.raises(model.ModelError):
        model.conversion_gain_db(5, -0.95, 7.6)


# compression

def test_cubic_fit_recovers_the_third_order_term():
    amplitudes = np.linspace(0.01, 0.1, 10)
    gains = 2 * (1 - 10 * amplitudes ** 2)
    g1, k = model.cubic_fit(amplitudes, gains)
    assert g1 == pytest.approx(2, rel=1e-9)
    assert k == pytest.approx(-10, rel=1e-9)


def test_cubic_fit_ignores_recovery_past_the_limit():
    amplitudes = np.linspace(0.01, 0.2, 20)
    gains = 2 * (1 - 10 * amplitudes ** 2)
    gains[amplitudes > 0.16] = 2.0
    _, k = model.cubic_fit(amplitudes, gains)
    assert k == pytest.approx(-10, rel=1e-6)


@pytest.mark.parametrize("amplitudes, gains", [
    ([0.01, 0.02], [1, 1]),
    ([0.02, 0.01, 0.03], [1, 1, 1]),
    ([0.01, 0.02, 0.03], [1, -1, 1]),
])
def test_cubic_fit_refuses_a_bad_sweep(amplitudes, gains):
    with pytest.raises(model.ModelError):
        model.cubic_fit(amplitudes, gains)


def test_amplitude_at_compression():
    assert model.amplitude_at_compression(-10) == pytest.approx(math.sqrt((1 - 10 ** -0.05) / 10), rel=1e-9)
    assert model.amplitude_at_compression(0.5) is None


def test_swept_compression_interpolates():
    gains = [1, 1, 10 ** (-0.5 / 20), 10 ** (-1.5 / 20)]
    assert model.swept_compression([1, 2, 3, 4], gains) == pytest.approx(3.5)
    assert model.swept_compression([1, 2, 3], [1, 1.1, 1]) is None


def test_small_signal_gain_at_level():
    # LNA 5 and mixer 2/pi, no divider loss
    expected = 20 * math.log10(5 * 2 / math.pi)
    assert model.gain_at_level_db(chain_parameters(), -90) == pytest.approx(expected, abs=1e-4)


def test_p1db_refers_the_gate_back_to_the_source():
    # 1 dB at the gate: 0.10428 V; pins 0.020857 V; source 0.010428 V; 50 ohm
    gate = math.sqrt((1 - 10 ** -0.05) / 10)
    expected = 10 * math.log10((gate / 5 / 2) ** 2 / (8 * 50) / 1e-3)
    assert model.p1db_dbm(chain_parameters()) == pytest.approx(expected, abs=1e-3)
    assert expected == pytest.approx(-35.66, abs=0.01)


def test_p1db_needs_compression():
    parameters = chain_parameters()
    parameters["mixer_i"]["k"] = 0.0
    with pytest.raises(model.ModelError):
        model.p1db_dbm(parameters)


def test_iq_imbalance_is_mean_plus_three_sigma():
    differences = [0.1, -0.1, 0.1, -0.1]
    sigma = math.sqrt(4 * 0.01 / 3)
    assert model.iq_imbalance_db(differences) == pytest.approx(3 * sigma, rel=1e-9)
    assert model.iq_imbalance_db([0.3, 0.1]) == pytest.approx(0.2 + 3 * math.sqrt(0.02), rel=1e-9)


def test_iq_imbalance_either_sign():
    assert model.iq_imbalance_db([0.3, 0.1]) == pytest.approx(model.iq_imbalance_db([-0.1, -0.3]), rel=1e-12)


@pytest.mark.parametrize("differences", [[], [0.1], [0.1, float("nan")]])
def test_iq_imbalance_refuses_a_bad_spread(differences):
    with pytest.raises(model.ModelError):
        model.iq_imbalance_db(differences)


def test_mismatch_header_names_the_kit_sections_and_seed():
    header = ".lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerRES.lib res_wcs\n.lib /k/cornerDIO.lib dio_ss\n" \
             ".option seed=1 reltol=1e-4\n.temp 85\n"
    text = model_bench.mismatch_header(header, 7)
    assert ".lib /k/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /k/cornerRES.lib res_wcs_mismatch" in text
    assert ".lib /k/cornerDIO.lib dio_ss\n" in text
    assert ".option seed=7 reltol=1e-4" in text and "seed=1 " not in text


def test_mismatch_header_needs_a_seed_and_sections():
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(".lib /k/cornerMOSlv.lib mos_tt\n.temp 27\n", 3)
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(".option seed=1\n.temp 27\n", 3)


def test_iq_deck_drops_its_own_cells(tmp_path):
    deck = model_bench.iq_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "../ip/" not in deck
    assert deck.splitlines()[0].startswith("Bodlyn I/Q")
    assert f'.include "{tmp_path / "cells.spice"}"' in deck


# drive settings

DECK = """title
.param prf_dbm=-65
.param vsrc_peak={sqrt(8*50*1e-3*pow(10,prf_dbm/10))}
.param tlo={1/1571.328e6} tedge=60p
.param fmeg=1.5meg
"""


def test_deck_parameters():
    found = model_bench.deck_parameters(DECK, ["vsrc_peak", "tedge", "tlo", "fmeg"])
    assert found["vsrc_peak"] == pytest.approx(math.sqrt(8 * 50 * 1e-3 * 10 ** -6.5))
    assert found["tedge"] == pytest.approx(60e-12)
    assert found["tlo"] == pytest.approx(1 / 1571.328e6)
    assert found["fmeg"] == pytest.approx(1.5e6)


def test_deck_parameters_override():
    found = model_bench.deck_parameters(DECK, ["vsrc_peak"], {"prf_dbm": -45})
    assert found["vsrc_peak"] == pytest.approx(math.sqrt(8 * 50 * 1e-3 * 10 ** -4.5))


@pytest.mark.parametrize("text", [
    DECK.replace("tedge=60p", "tedge={60p +* 2}"),
    DECK.replace("tedge=60p", "tedge={edge*2}"),
    DECK.replace("tedge=60p", "tedge={__import__('os')}"),
    DECK.replace(".param tlo={1/1571.328e6} tedge=60p", ""),
])
def test_garbled_or_missing_drive_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.deck_parameters(text, ["vsrc_peak", "tedge"])


# bench parsing

LOG = """trim_ok = 1
i_lna_ma = 3.03
i_mix_ma = 2.51
i_bias_ma = 0.25
pins_re = -2.4
pins_im = -0.7
"""


def test_phasors_read_from_the_log():
    assert model_bench.phasors(LOG, ["pins"])["pins"] == pytest.approx(-2.4 - 0.7j)


@pytest.mark.parametrize("log", [
    LOG.replace("pins_im = -0.7", ""),
    LOG.replace("pins_im = -0.7", "pins_im = -0.7.3"),
    LOG.replace("pins_im = -0.7", "pins_im = nan"),
    "",
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.phasors(log, ["pins"])


def test_alive(capsys):
    assert model_bench.alive(LOG, "lna")
    assert not model_bench.alive(LOG.replace("trim_ok = 1", "trim_ok = 0"), "lna")
    assert not model_bench.alive(LOG.replace("i_mix_ma = 2.51", "i_mix_ma = 0.2"), "lna")
    assert not model_bench.alive(LOG.replace("trim_ok = 1", ""), "lna")
    with pytest.raises(model_bench.BenchError):
        model_bench.alive(LOG.replace("i_bias_ma = 0.25", ""), "lna")


def level_raw(path, pins, tank, cut=0):
    time = np.arange(0, model_bench.STOP, 4e-12)
    phase = 2 * math.pi * FRF * time
    write(path, ["time", "v(rf_p)", "v(rf_n)", "v(xdut.lna_p)", "v(xdut.lna_n)"],
          [time, pins / 2 * np.sin(phase), -pins / 2 * np.sin(phase), tank / 2 * np.sin(phase + 1), -tank / 2 * np.sin(phase + 1)],
          cut=cut)


def lna_stage(plot):
    return (model_bench.tone_amplitude(plot, "rf_p", "rf_n", FRF),
            model_bench.tone_amplitude(plot, "xdut.lna_p", "xdut.lna_n", FRF))


def test_sweep_reads_gain_from_each_raw(tmp_path):
    level_raw(tmp_path / "lna_00.raw", 0.01, 0.05)
    level_raw(tmp_path / "lna_01.raw", 0.02, 0.08)
    pins, gains = model_bench.sweep(tmp_path, "lna", 2, lna_stage)
    assert pins == pytest.approx([0.01, 0.02], rel=1e-3)
    assert gains == pytest.approx([5, 4], rel=1e-3)


def test_sweep_fails_on_a_missing_or_cut_raw(tmp_path):
    level_raw(tmp_path / "lna_00.raw", 0.01, 0.05)
    with pytest.raises(raw.RawError):
        model_bench.sweep(tmp_path, "lna", 2, lna_stage)
    level_raw(tmp_path / "lna_01.raw", 0.02, 0.08, cut=100)
    with pytest.raises(raw.RawError):
        model_bench.sweep(tmp_path, "lna", 2, lna_stage)


# deck text

def test_macro_inlines_levels_and_drops_leaf_cells():
    text = model_bench.macro()
    assert ".include" not in text.lower()
    assert ".subckt bodlyn " in text and ".subckt lna " in text and ".subckt inductor " in text
    assert ".subckt mixer " not in text and ".subckt lna_core " not in text


def test_top_deck_keeps_no_relative_include(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")
    text = model_bench.top_run(tmp_path, model_bench.top_deck())
    includes = [line.split()[1].strip('"') for line in text.splitlines() if line.lower().startswith(".include")]
    assert "/header.spice" in includes and "/cells.spice" in includes
    assert all(name.startswith("/") for name in includes)
    assert not any(name.endswith("bodlyn.spice") for name in includes)


def test_decks_need_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.lna_run(tmp_path, model_bench.top_deck(), FRF)


def switching_raws(folder, commuted, gate, theta=0.7, cut=0):
    tlo = 1 / 1571.328e6
    time = np.arange(0, model_bench.SWITCHING_STOP, 4e-12)
    for index, phase in enumerate(model_bench.RF_PHASES):
        current = commuted * gate * math.cos(math.radians(phase) + theta) + 20e-6 * np.sin(4 * math.pi * time / tlo)
        drive = gate / 2 * np.sin(2 * math.pi * time / tlo + math.radians(phase))
        names = ["time", "v(xdut.xmix_i.gate_p)", "v(xdut.xmix_i.gate_n)", "i(vsip)", "i(vsin)"]
        write(folder / f"switching_{index:02d}.raw", names, [time, drive, -drive, current / 2 + 51e-6, -current / 2 + 51e-6],
              cut=cut if index == 3 else 0)


def test_commuted_transconductance(tmp_path):
    switching_raws(tmp_path, 1.8e-3, 0.004)
    assert model_bench.commuted(tmp_path, "i", 1 / 1571.328e6) == pytest.approx(1.8e-3, rel=1e-3)


def test_commuted_fails_on_a_cut_raw(tmp_path):
    switching_raws(tmp_path, 1.8e-3, 0.004, cut=64)
    with pytest.raises(raw.RawError):
        model_bench.commuted(tmp_path, "i", 1 / 1571.328e6)


def test_lo_drive_is_read_from_the_top_bench():
    lines = model_bench.lo_drive(model_bench.top_deck())
    assert len(lines) == 8 and any("pulse" in line for line in lines)
    with pytest.raises(model_bench.BenchError):
        model_bench.lo_drive("title\nvloip lo_ip_s 0 1.2\n")


def load_raws(folder, resistance, offset=0.004, cut=0):
    tlo = 1 / 1571.328e6
    time = np.arange(0, model_bench.LOAD_STOP, 8e-12)
    for index, current in enumerate(model_bench.LOAD_CURRENTS):
        level = 2 * current * resistance + offset
        ripple = 0.01 * np.sin(4 * math.pi * time / tlo)
        names = ["time", "v(if_ip)", "v(if_in)"]
        write(folder / f"load_{index:02d}.raw", names, [time, 0.97 + level / 2 + ripple, 0.97 - level / 2 + ripple],
              cut=cut if index == 1 else 0)


def test_switched_resistance_cancels_the_offset(tmp_path):
    load_raws(tmp_path, 3500)
    assert model_bench.switched_resistance(tmp_path, "i", 1 / 1571.328e6) == pytest.approx(3500, rel=1e-6)


def test_switched_resistance_fails_on_a_cut_raw(tmp_path):
    load_raws(tmp_path, 3500, cut=200)
    with pytest.raises(raw.RawError):
        model_bench.switched_resistance(tmp_path, "i", 1 / 1571.328e6)


def test_overrides_pass_only_deck_parameters():
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": "/run", "SIGNOFF_TRIM_TARGET_MA": "4.5",
                   "SIGNOFF_PRF_DBM": "-71", "PATH": "/bin"}
    assert model_bench.overrides(environment) == {"trim_target_ma": "4.5", "prf_dbm": "-71"}
    with pytest.raises(model_bench.BenchError):
        model_bench.overrides({"SIGNOFF_PRF_DBM": "-71 dc 0"})


def test_overrides_come_after_the_deck_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")
    monkeypatch.setenv("SIGNOFF_TRIM_TARGET_MA", "4.5")
    for text in (model_bench.top_run(tmp_path, model_bench.top_deck()), model_bench.lna_run(tmp_path, model_bench.top_deck(), FRF)):
        lines = [line.strip().lower() for line in text.splitlines()]
        override = lines.index(".param trim_target_ma=4.5")
        pins = next(index for index, line in enumerate(lines) if line.endswith('trim_pins.spice"'))
        drive = max(index for index, line in enumerate(lines) if line.startswith((".param prf_dbm", ".param tlo")))
        assert pins < override and drive < override < lines.index(".control")
