import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bodlyn import model, model_bench, raw, typical
from rawfile import write

ROOT = Path(__file__).resolve().parent.parent
FRF = 1575.42e6
TLO = 1 / 1571.328e6
MODEL_DECKS = ("model_lna.sp", "model_mixer.sp", "model_switching.sp", "model_load.sp")


def chain_parameters(gm_q=1e-3):
    mixer = {"divider": 1.0, "gm_eff": 1e-3, "fundamental": 4 / math.pi, "r_if": 1000.0, "c_if": 0.0, "k": -10.0}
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


def test_coupling_divider_is_gate_over_tank():
    tank = -3 + 4j
    assert model.coupling_divider(0.95 * tank * complex(math.cos(0.2), math.sin(0.2)), tank) == pytest.approx(0.95)
    assert model.coupling_divider(tank, 2 * tank) == pytest.approx(0.5)
    assert model.coupling_divider(2 * tank, tank) == pytest.approx(2)


@pytest.mark.parametrize("gate, tank", [(1, 0), (complex("nan"), 1), (1, complex(math.inf, 0))])
def test_coupling_divider_refuses_a_bad_phasor(gate, tank):
    with pytest.raises(model.ModelError):
        model.coupling_divider(gate, tank)


@pytest.mark.parametrize("divider_i, divider_q", [(0.9, 0.8), (0.8, 0.9)])
def test_each_branch_takes_its_own_divider(divider_i, divider_q):
    parameters = chain_parameters()
    parameters["mixer_i"] = dict(parameters["mixer_i"], divider=divider_i)
    parameters["mixer_q"] = dict(parameters["mixer_q"], divider=divider_q)
    for branch, divider in (("i", divider_i), ("q", divider_q)):
        expected = 20 * math.log10(5 * divider * 2 / math.pi)
        assert model.conversion_gain_db(*model.chain(parameters, branch)) == pytest.approx(expected, abs=1e-9)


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
    assert model.cubic_p1db_dbm(chain_parameters()) == pytest.approx(expected, abs=1e-3)
    assert expected == pytest.approx(-35.66, abs=0.01)


def test_p1db_needs_compression():
    parameters = chain_parameters()
    parameters["mixer_i"]["k"] = 0.0
    assert model.cubic_p1db_dbm(parameters) is None
    with pytest.raises(model.ModelError):
        model.p1db_dbm(parameters)


def clipped(gate, k=-10.0):
    """chain_parameters with the IF clipping level that the model's IF reaches at this gate amplitude."""
    parameters = chain_parameters()
    parameters["mixer_i"]["k"] = k
    parameters["mixer_i"]["if_clip"] = gate * 2 / math.pi * (1 + k * gate ** 2)
    return parameters


def test_if_limit_binds_below_the_cubic_point():
    # gate 0.05 V: pins 0.01 V, source 0.005 V peak, 0.005^2 / 400 ohm = 62.5 nW
    parameters = clipped(0.05)
    assert model.if_limit_dbm(parameters) == pytest.approx(10 * math.log10(62.5e-6), abs=1e-3)
    assert model.if_limit_dbm(parameters) == pytest.approx(-42.04, abs=0.01)
    assert model.cubic_p1db_dbm(parameters) == pytest.approx(-35.66, abs=0.01)
    assert model.p1db_dbm(parameters) == pytest.approx(-42.04, abs=0.01)


def test_cubic_point_binds_below_the_if_limit():
    # gate 0.15 V: pins 0.03 V, source 0.015 V peak, 0.015^2 / 400 ohm = 562.5 nW
    parameters = clipped(0.15)
    assert model.if_limit_dbm(parameters) == pytest.approx(10 * math.log10(562.5e-6), abs=1e-3)
    assert model.p1db_dbm(parameters) == pytest.approx(-35.66, abs=0.01)


def test_if_limit_alone_without_a_cubic_term():
    parameters = clipped(0.05, k=0.0)
    assert model.cubic_p1db_dbm(parameters) is None
    assert model.p1db_dbm(parameters) == pytest.approx(10 * math.log10(0.005 ** 2 / 400 / 1e-3), abs=1e-3)


def test_if_limit_never_reached_past_the_cubic_peak():
    # The cubic IF amplitude peaks at gate 1/sqrt(30) V, 0.0775 V at the IF.
    parameters = chain_parameters()
    parameters["mixer_i"]["if_clip"] = 0.08
    assert model.if_limit_dbm(parameters) is None
    assert model.p1db_dbm(parameters) == pytest.approx(-35.66, abs=0.01)


@pytest.mark.parametrize("clip", [None, 0.0, 1e-9])
def test_if_limit_needs_a_clipping_level_above_the_floor(clip):
    parameters = chain_parameters()
    if clip is not None:
        parameters["mixer_i"]["if_clip"] = clip
    with pytest.raises(model.ModelError):
        model.if_limit_dbm(parameters)


# IF clipping level

def test_if_clip_of_a_hard_limiter():
    # A hard limiter's fundamental is (2/pi)(asin r + r sqrt(1 - r^2)) of the line, r = knee / A,
    # 1 dB under the line at A = 1.25954 times the knee.
    currents = np.arange(1, 21) * 10e-6
    levels = 3500 * np.minimum(currents, 100e-6)
    assert model.if_clip_level(currents, levels) == pytest.approx(3500 * 1.25954 * 100e-6, rel=2e-3)
    assert model.if_clip_level(currents, 2 * levels) == pytest.approx(2 * 3500 * 1.25954 * 100e-6, rel=2e-3)


def test_if_clip_of_a_soft_curve_lies_below_the_static_one_db_point():
    # tanh falls 1 dB under its line at x = 0.6125 when static; a sine's fundamental falls later
    currents = np.linspace(5e-6, 300e-6, 60)
    levels = 0.3 * np.tanh(currents / 100e-6)
    clip = model.if_clip_level(currents, levels)
    slope = levels[0] / currents[0]
    assert slope * 0.6125 * 100e-6 < clip < slope * 0.8 * 100e-6


@pytest.mark.parametrize("currents, levels", [
    ([10e-6, 20e-6], [0.07, 0.14]),
    ([10e-6, 30e-6, 20e-6], [0.07, 0.2, 0.14]),
    ([10e-6, 20e-6, 30e-6], [0.07, float("nan"), 0.2]),
    ([10e-6, 20e-6, 30e-6], [-0.07, -0.14, -0.2]),
    ([10e-6, 20e-6, 30e-6], [0.07, 0.14, 0.21]),
])
def test_if_clip_refuses_a_bad_or_linear_sweep(currents, levels):
    with pytest.raises(model.ModelError):
        model.if_clip_level(currents, levels)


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
    included = [line.split()[1].strip('"') for line in deck.splitlines() if line.lower().startswith(".include")]
    assert len(included) >= 5
    for path in included[2:]:
        assert Path(path).is_absolute() and Path(path).is_file(), path

    # the bench's own includes must be found from any run folder
    includes = [line.split()[1].strip('"') for line in deck.splitlines() if line.lower().startswith(".include")]
    assert any(name.endswith("bench/drive.spice") for name in includes)
    for name in includes[2:]:
        assert Path(name).is_absolute() and Path(name).is_file(), name


def test_iq_deck_includes_the_drive_by_its_full_path_and_takes_the_band(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_BAND", "2")
    lines = [line.strip() for line in model_bench.iq_deck(tmp_path / "header.spice", tmp_path / "cells.spice").splitlines()]
    included = [line.split()[1].strip('"') for line in lines if line.lower().startswith(".include")]
    print(f"iq deck includes {len(included)} files")
    assert all(Path(name).is_absolute() and Path(name).is_file() for name in included[2:])
    assert {Path(name).name for name in included} >= {"drive.spice", "drive_probes.spice", "band_control.spice"}
    assert lines.index(".param band=2") < lines.index(".control")
    drive = next(index for index, line in enumerate(lines) if line.endswith('drive.spice"'))
    assert drive < lines.index(".param band=2")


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


AC_LOG = """tank_re = -3
tank_im = 4
gate_i_re = -2.7
gate_i_im = 3.6
gate_q_re = 3.2
gate_q_im = 2.4
"""


def test_dividers_read_gate_over_tank():
    assert model_bench.dividers(AC_LOG) == {"i": pytest.approx(0.9), "q": pytest.approx(0.8)}
    swapped = AC_LOG.replace("gate_i", "gate_x").replace("gate_q", "gate_i").replace("gate_x", "gate_q")
    assert model_bench.dividers(swapped) == {"i": pytest.approx(0.8), "q": pytest.approx(0.9)}


@pytest.mark.parametrize("log", [
    AC_LOG.replace("gate_q_im = 2.4", ""),
    AC_LOG.replace("tank_re = -3", ""),
    AC_LOG.replace("gate_i_re = -2.7", "gate_i_re = -2.7e"),
    AC_LOG.replace("gate_i_re = -2.7", "gate_i_re = nan"),
    "",
])
def test_dividers_fail_on_a_missing_or_garbled_phasor(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.dividers(log)


def test_dividers_fail_on_a_dead_tank():
    with pytest.raises(model.ModelError):
        model_bench.dividers(AC_LOG.replace("tank_re = -3", "tank_re = 0").replace("tank_im = 4", "tank_im = 0"))


def test_alive(capsys):
    assert model_bench.alive(LOG, "lna")
    assert not model_bench.alive(LOG.replace("trim_ok = 1", "trim_ok = 0"), "lna")
    assert not model_bench.alive(LOG.replace("i_mix_ma = 2.51", "i_mix_ma = 0.2"), "lna")
    assert not model_bench.alive(LOG.replace("trim_ok = 1", ""), "lna")
    with pytest.raises(model_bench.BenchError):
        model_bench.alive(LOG.replace("i_bias_ma = 0.25", ""), "lna")


def level_raw(path, pins, tank, cut=0):
    time = np.arange(0, 12e-9, 4e-12)
    phase = 2 * math.pi * FRF * time
    write(path, ["time", "v(rf_p)", "v(rf_n)", "v(xdut.lna_p)", "v(xdut.lna_n)"],
          [time, pins / 2 * np.sin(phase), -pins / 2 * np.sin(phase), tank / 2 * np.sin(phase + 1), -tank / 2 * np.sin(phase + 1)],
          cut=cut)


def lna_stage(plot):
    return (model_bench.tone_amplitude(plot, "rf_p", "rf_n", FRF),
            model_bench.tone_amplitude(plot, "xdut.lna_p", "xdut.lna_n", FRF))


def test_sweep_reads_gain_from_each_raw(tmp_path):
    level_raw(tmp_path / "lna_0.raw", 0.01, 0.05)
    level_raw(tmp_path / "lna_1.raw", 0.02, 0.08)
    pins, gains = model_bench.sweep(tmp_path, "lna", 2, lna_stage)
    assert pins == pytest.approx([0.01, 0.02], rel=1e-3)
    assert gains == pytest.approx([5, 4], rel=1e-3)


def test_sweep_fails_on_a_missing_or_cut_raw(tmp_path):
    level_raw(tmp_path / "lna_0.raw", 0.01, 0.05)
    with pytest.raises(raw.RawError):
        model_bench.sweep(tmp_path, "lna", 2, lna_stage)
    level_raw(tmp_path / "lna_1.raw", 0.02, 0.08, cut=100)
    with pytest.raises(raw.RawError):
        model_bench.sweep(tmp_path, "lna", 2, lna_stage)


# drive and run counts from the logs

DRIVE_LOG = """prf_dbm = -6.500000000000e+01
vsrc_peak = 3.556558820078e-04
frf = 1.575420000000e+09
tlo = 6.364043662431e-10
tedge = 6.000000000000e-11
lna_runs = 9
"""


def test_common_drive_reads_every_setting():
    drive = model_bench.common_drive({"lna": DRIVE_LOG, "load": DRIVE_LOG})
    assert drive == {"prf_dbm": -65, "vsrc_peak": pytest.approx(3.556558820078e-4, rel=1e-12), "frf": 1575.42e6,
                     "tlo": pytest.approx(TLO, rel=1e-12), "tedge": pytest.approx(60e-12, rel=1e-12)}


@pytest.mark.parametrize("other", [
    DRIVE_LOG.replace("prf_dbm = -6.500000000000e+01", "prf_dbm = -7.100000000000e+01"),
    DRIVE_LOG.replace("tedge = 6.000000000000e-11", "tedge = 8.000000000000e-11"),
    DRIVE_LOG.replace("tedge = 6.000000000000e-11", ""),
    DRIVE_LOG.replace("tedge = 6.000000000000e-11", "tedge = 6.0e-11.5"),
])
def test_common_drive_fails_on_a_disagreeing_missing_or_garbled_run(other):
    with pytest.raises(model_bench.BenchError):
        model_bench.common_drive({"lna": DRIVE_LOG, "load": other})


def test_run_count():
    assert model_bench.run_count(DRIVE_LOG, "lna", 3) == 9
    for log in ("", DRIVE_LOG.replace("lna_runs = 9", "lna_runs = 2"), DRIVE_LOG.replace("lna_runs = 9", "lna_runs = 4.5")):
        with pytest.raises(model_bench.BenchError):
            model_bench.run_count(log, "lna", 3)


STANDIN = ROOT / "tests" / "cases" / "drive_standin.sp"


def run_drive_standin(tmp_path, extra=""):
    text = STANDIN.read_text().replace("../../bench/", f"{ROOT}/bench/").replace(".control\n", f"{extra}.control\n")
    (tmp_path / "standin.sp").write_text(text)
    print(f"running the drive stand-in {extra.strip() or 'as written'}")
    done = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    return log


def test_drive_probes_print_the_drive_file(tmp_path):
    log = run_drive_standin(tmp_path)
    drive = model_bench.common_drive({"standin": log})
    assert drive["prf_dbm"] == -65 and drive["frf"] == 1575.42e6
    assert drive["vsrc_peak"] == pytest.approx(math.sqrt(8 * 50 * 1e-3 * 10 ** -6.5), rel=1e-9)
    assert drive["tlo"] == pytest.approx(TLO, rel=1e-9)
    assert drive["tedge"] == pytest.approx(60e-12, rel=1e-9)
    assert model_bench.alive(log, "standin")


def test_drive_probes_follow_a_later_parameter(tmp_path):
    drive = model_bench.common_drive({"standin": run_drive_standin(tmp_path, ".param prf_dbm=-71\n")})
    assert drive["prf_dbm"] == -71
    assert drive["vsrc_peak"] == pytest.approx(math.sqrt(8 * 50 * 1e-3 * 10 ** -7.1), rel=1e-9)


# deck text

def test_macro_inlines_levels_and_drops_leaf_cells():
    text = model_bench.macro()
    assert ".include" not in text.lower()
    assert ".subckt bodlyn " in text and ".subckt lna " in text and ".subckt inductor " in text
    assert ".subckt mixer " not in text and ".subckt lna_core " not in text


@pytest.mark.parametrize("name", ("top.sp",) + MODEL_DECKS)
def test_bench_deck_keeps_no_relative_include(tmp_path, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")
    text = model_bench.bench_deck(tmp_path, name)
    includes = [line.split()[1].strip('"') for line in text.splitlines() if line.lower().startswith(".include")]
    assert "/header.spice" in includes and "/cells.spice" in includes
    assert all(name.startswith("/") for name in includes)
    assert not any(name.endswith("bodlyn.spice") for name in includes)
    assert any(name.endswith("/bench/drive.spice") for name in includes)


def test_decks_need_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.bench_deck(tmp_path, "model_lna.sp")


def deck_lines(name, prefix):
    return [line for line in (ROOT / "bench" / name).read_text().splitlines() if line.lower().startswith(prefix)]


@pytest.mark.parametrize("name", ("model_switching.sp", "model_load.sp"))
def test_running_lo_is_the_top_bench_lo(name):
    lines = deck_lines(name, ("vlo", "rlo"))
    assert len(lines) == 8 and lines == deck_lines("top.sp", ("vlo", "rlo"))


@pytest.mark.parametrize("name", MODEL_DECKS)
def test_model_decks_trim_and_guard(name):
    text = (ROOT / "bench" / name).read_text()
    for fragment in ("../ip/bodlyn.spice", "network.spice", "trim_pins.spice", "drive.spice", "drive_probes.spice",
                     "trim_control.spice", "model_control.spice"):
        assert f".include {fragment}\n" in text
    assert text.index(".include trim_control.spice") < text.index(".include model_control.spice") < text.index("if alive = 1")


def test_alive_guard_of_the_decks_is_half_typical():
    text = (ROOT / "bench" / "model_control.spice").read_text()
    for name, value in typical.CURRENTS_MA.items():
        assert f"({name} ge {value / 2:g})" in text


MIXER_LABELLED = {"rf_p", "rf_n", "lo_p", "lo_n", "if_p", "if_n", "vbp", "ib", "vdd", "vss", "gate_p", "gate_n", "tail_p", "tail_n"}


def mixer_reads(text):
    """(names read inside a mixer instance, lines with a device probe) of a deck's text, comments left out."""
    names, probes = set(), []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        names |= set(re.findall(r"xdut\.xmix_[iq]\.([\w.]+)", line, re.IGNORECASE))
        if "@" in line:
            probes.append(line.strip())
    return names, probes


def test_mixer_reads_find_devices_and_inner_nets():
    names, probes = mixer_reads("* @c.x.c1 in a comment\nlet a = @n.xdut.xmix_q.xm_p.nsg13_lv_nmos[cgg]\n"
                                "write a.raw v(xdut.xmix_i.gate_p) v(xdut.XMIX_I.bias_p1)\n")
    assert names == {"xm_p.nsg13_lv_nmos", "gate_p", "bias_p1"}
    assert probes == ["let a = @n.xdut.xmix_q.xm_p.nsg13_lv_nmos[cgg]"]


@pytest.mark.parametrize("name", MODEL_DECKS + ("model_op.spice", "model_control.spice"))
def test_model_decks_read_only_labelled_nets_of_the_mixer(name):
    print(f"scanning {name} for reads inside the mixer")
    names, probes = mixer_reads((ROOT / "bench" / name).read_text())
    assert names <= MIXER_LABELLED, sorted(names - MIXER_LABELLED)
    assert not probes


def test_model_decks_read_the_gates():
    names = set().union(*(mixer_reads((ROOT / "bench" / name).read_text())[0] for name in MODEL_DECKS))
    assert {"gate_p", "gate_n"} <= names


def switching_raws(folder, commuted, gate, theta=0.7, cut=0):
    time = np.arange(0, 10e-9, 4e-12)
    for index, phase in enumerate(model_bench.RF_PHASES):
        current = commuted * gate * math.cos(math.radians(phase) + theta) + 20e-6 * np.sin(4 * math.pi * time / TLO)
        drive = gate / 2 * np.sin(2 * math.pi * time / TLO + math.radians(phase))
        names = ["time", "v(xdut.xmix_i.gate_p)", "v(xdut.xmix_i.gate_n)", "i(vsip)", "i(vsin)"]
        write(folder / f"switching_{index}.raw", names, [time, drive, -drive, current / 2 + 51e-6, -current / 2 + 51e-6],
              cut=cut if index == 3 else 0)


def test_commuted_transconductance(tmp_path):
    switching_raws(tmp_path, 1.8e-3, 0.004)
    assert model_bench.commuted(tmp_path, "i", TLO) == pytest.approx(1.8e-3, rel=1e-3)


def test_commuted_fails_on_a_cut_raw(tmp_path):
    switching_raws(tmp_path, 1.8e-3, 0.004, cut=64)
    with pytest.raises(raw.RawError):
        model_bench.commuted(tmp_path, "i", TLO)


def dc_raw(path, steps, level, stop=60e-9, cut=0):
    """A DC run: the probe's current in steps of (start time, current), IF pins around 0.97 V with LO ripple."""
    time = np.arange(0, stop, 8e-12)
    ripple = 0.01 * np.sin(4 * math.pi * time / TLO)
    current = np.zeros_like(time)
    for start, value in steps:
        current[time >= start] = value
    difference = np.vectorize(level)(current)
    names = ["time", "v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)", "v(if_dc_probe)"]
    write(path, names, [time, 0.97 + difference / 2 + ripple, 0.97 - difference / 2 + ripple, 0.9 + ripple, 0.9 + ripple, current],
          cut=cut)


def load_raws(folder, level, currents=(10e-6, -10e-6), cut=0):
    for index, current in enumerate(currents):
        dc_raw(folder / f"load_{index}.raw", [(0, current)], level, cut=cut if index == 1 else 0)


def test_switched_resistance_cancels_the_offset(tmp_path):
    load_raws(tmp_path, lambda current: 2 * 3500 * current + 0.0004)
    assert model_bench.switched_resistance(tmp_path, "i", TLO) == pytest.approx(3500, rel=1e-6)


def test_switched_resistance_fails_on_an_offset_or_a_cut_raw(tmp_path):
    load_raws(tmp_path, lambda current: 2 * 3500 * current + 0.004)
    with pytest.raises(model_bench.BenchError):
        model_bench.switched_resistance(tmp_path, "i", TLO)
    load_raws(tmp_path, lambda current: 2 * 3500 * current, cut=200)
    with pytest.raises(raw.RawError):
        model_bench.switched_resistance(tmp_path, "i", TLO)


@pytest.mark.parametrize("currents", [(10e-6, 10e-6), (-10e-6, 10e-6)])
def test_switched_resistance_needs_a_positive_then_a_negative_current(tmp_path, currents):
    load_raws(tmp_path, lambda current: 2 * 3500 * current, currents)
    with pytest.raises(model_bench.BenchError):
        model_bench.switched_resistance(tmp_path, "i", TLO)


def clip_level(current):
    return 0.3 * math.tanh(current / 50e-6)


def test_plateaus_read_each_step(tmp_path):
    steps = [(0, 10e-6), (40.1e-9, 40e-6), (80.1e-9, 70e-6)]
    dc_raw(tmp_path / "clip.raw", steps, clip_level, stop=120e-9)
    currents, levels = model_bench.plateaus(tmp_path / "clip.raw", TLO, model_bench.CLIP_SETTLE)
    assert currents == pytest.approx([10e-6, 40e-6, 70e-6], rel=1e-12)
    assert levels["i"] == pytest.approx([clip_level(current) for _, current in steps], rel=1e-6)
    assert levels["q"] == pytest.approx([0, 0, 0], abs=1e-9)


def test_plateaus_fail_on_a_short_step_or_a_cut_raw(tmp_path):
    dc_raw(tmp_path / "clip.raw", [(0, 10e-6), (40.1e-9, 40e-6), (60e-9, 70e-6)], clip_level, stop=100e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.plateaus(tmp_path / "clip.raw", TLO, model_bench.CLIP_SETTLE)
    dc_raw(tmp_path / "clip.raw", [(0, 10e-6), (40.1e-9, 40e-6)], clip_level, stop=80e-9, cut=300)
    with pytest.raises(raw.RawError):
        model_bench.plateaus(tmp_path / "clip.raw", TLO, model_bench.CLIP_SETTLE)


def test_overrides_pass_only_deck_parameters():
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": "/run", "SIGNOFF_TRIM_TARGET_MA": "4.5",
                   "SIGNOFF_PRF_DBM": "-71", "PATH": "/bin"}
    assert model_bench.overrides(environment) == {"trim_target_ma": "4.5", "prf_dbm": "-71"}
    with pytest.raises(model_bench.BenchError):
        model_bench.overrides({"SIGNOFF_PRF_DBM": "-71 dc 0"})


@pytest.mark.parametrize("name", ("top.sp",) + MODEL_DECKS)
def test_overrides_come_after_the_deck_parameters(tmp_path, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")
    monkeypatch.setenv("SIGNOFF_TRIM_TARGET_MA", "4.5")
    lines = [line.strip().lower() for line in model_bench.bench_deck(tmp_path, name).splitlines()]
    override = lines.index(".param trim_target_ma=4.5")
    control = lines.index(".control")
    included = [index for index, line in enumerate(lines) if line.endswith(('trim_pins.spice"', 'drive.spice"'))]
    parameters = [index for index, line in enumerate(lines) if line.startswith(".param") and index != override]
    assert len(included) == 2 and max(included + parameters) < override < control


@pytest.mark.parametrize("frequency, most, count", [(1575.42e6, 12, 12), (1227.6e6, 12, 9), (1571.328e6, 8, 8), (1223.508e6, 8, 9)])
def test_whole_periods_of_each_band_after_the_settle(frequency, most, count):
    end = 12e-9 if most == 12 else 11.4e-9
    found = model_bench.whole_periods(end, frequency, 4e-9, most)
    print(f"{frequency / 1e6} MHz: {found} periods")
    assert found == min(count, most)


def test_whole_periods_refuses_a_run_too_short():
    assert model_bench.whole_periods(10e-9, 1 / (1 / 1223.508e6), 4e-9, 8) == 7
    with pytest.raises(model_bench.BenchError):
        model_bench.whole_periods(8e-9, 1223.508e6, 4e-9, 8)
    with pytest.raises(model_bench.BenchError):
        model_bench.whole_periods(3e-9, 1223.508e6, 4e-9, 8)


def test_tone_amplitude_at_l2_over_the_periods_that_fit():
    frequency = 1227.6e6
    time = np.linspace(0, 12e-9, 12001)
    wave = 0.3 * np.sin(2 * math.pi * frequency * time) + 0.1 * np.sin(2 * math.pi * 3 * frequency * time)
    plot = {"time": time, "v(a)": wave, "v(b)": -wave}
    assert model_bench.tone_amplitude(plot, "a", "b", frequency) == pytest.approx(0.6, rel=1e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.tone_amplitude({"time": time[:7001], "v(a)": wave[:7001], "v(b)": -wave[:7001]}, "a", "b", frequency)
