import cmath
import math
import subprocess
from pathlib import Path

import pytest

from bodlyn import figures

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests/cases/iq_standin.spice"
CELLS = (".include ../ip/mixer.spice\n", ".include ../ip/cmfb.spice\n", ".include ../ip/bias_core.spice\n")
SHARED = ("drive.spice", "drive_probes.spice", "band_control.spice", "iq_currents.spice")
Q_INSTANCE = "xmix_q rf_p rf_n lo_qp lo_qn "


def run_iq(tmp_path, gain_i=1.0, gain_q=1.0, quad_i=0.0, quad_q=0.0, bias_ohm="12k", swap_q_lo=False):
    """bench/iq.sp on the stand-ins, with its circuit copied into tmp_path so that a test can rewire it."""
    circuit = (ROOT / "bench/iq_circuit.spice").read_text()
    assert Q_INSTANCE in circuit
    if swap_q_lo:
        circuit = circuit.replace(Q_INSTANCE, "xmix_q rf_p rf_n lo_qn lo_qp ")
    (tmp_path / "iq_circuit.spice").write_text(circuit)
    text = (ROOT / "bench/iq.sp").read_text()
    for line in CELLS:
        assert line in text
        text = text.replace(line, "")
    for name in SHARED:
        assert f".include {name}\n" in text
        text = text.replace(f".include {name}\n", f".include {ROOT / 'bench' / name}\n")
    settings = (f".param standin_gain_i={gain_i} standin_gain_q={gain_q} standin_quad_i={quad_i} standin_quad_q={quad_q} "
                f"standin_bias_ohm={bias_ohm}")
    text = text.replace("\n", f"\n.include {STANDIN}\n{settings}\n.param vdd=1.2\n", 1)
    (tmp_path / "iq.sp").write_text(text)
    print(f"running the iq deck on stand-ins: I {gain_i} mS, quadrature {quad_i}; Q {gain_q} mS, quadrature {quad_q}"
          + (", Q's LO pins swapped" if swap_q_lo else ""))
    done = subprocess.run(["ngspice", "-b", "iq.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not [line for line in log.splitlines() if line.lstrip().lower().startswith("error")], log
    return figures.figures(log), log


def expected_irr_db(gain_i, gain_q, quad_i, quad_q):
    """|I + Q| / |I - Q| of the two held channels, which the running LO turns into W / U."""
    channel_i, channel_q = gain_i * complex(1, quad_i), gain_q * complex(1, quad_q)
    return 20 * math.log10(abs(channel_i + channel_q) / abs(channel_i - channel_q))


def load_ohm():
    """The stand-in's differential IF load at 4.092 MHz: 2 x 1 kOhm beside 2 pF a side."""
    return abs(1 / (1 / 2e3 + 1j * 2 * math.pi * 4.092e6 * 1e-12))


def test_channel_gain_scale_and_sign(tmp_path):
    found, _ = run_iq(tmp_path, 1.0, 1.2)
    # lo_p held high and low gives +-2 gm of the two pins' difference, so 2 gm Z / pi at the IF
    assert found["chan_i_db"] == pytest.approx(20 * math.log10(2e-3 * load_ohm() / math.pi), abs=0.05)
    assert found["chan_q_db"] - found["chan_i_db"] == pytest.approx(20 * math.log10(1.2), abs=0.01)
    assert found["chan_i_deg"] == pytest.approx(-math.degrees(math.atan(2 * math.pi * 4.092e6 * 1e-12 * 2e3)), abs=0.2)


@pytest.mark.parametrize("gain_i, gain_q, quad_i, quad_q", [
    (1.0, 1.015, 0.0, math.tan(math.radians(0.5))),
    (1.015, 1.0, math.tan(math.radians(0.5)), 0.0),
    (1.0, 0.985, 0.0, -math.tan(math.radians(1.0))),
    (1.0, 1.2, 0.0, math.tan(math.radians(5.0))),
])
def test_irr_from_gain_and_phase_error(tmp_path, gain_i, gain_q, quad_i, quad_q):
    found, _ = run_iq(tmp_path, gain_i, gain_q, quad_i, quad_q)
    expected = expected_irr_db(gain_i, gain_q, quad_i, quad_q)
    print(f"irr_db {found['irr_db']:.3f} against {expected:.3f}")
    assert found["irr_db"] == pytest.approx(expected, abs=0.1)
    ratio = complex(1, quad_q) * gain_q / (complex(1, quad_i) * gain_i)
    assert found["gain_error_db"] == pytest.approx(abs(20 * math.log10(abs(ratio))), abs=0.01)
    assert found["phase_error_deg"] == pytest.approx(abs(math.degrees(cmath.phase(ratio))), abs=0.01)


def test_q_with_its_lo_swapped_reads_low(tmp_path):
    found, _ = run_iq(tmp_path, 1.0, 1.015, 0.0, math.tan(math.radians(0.5)), swap_q_lo=True)
    assert found["irr_db"] == pytest.approx(-expected_irr_db(1.0, 1.015, 0.0, math.tan(math.radians(0.5))), abs=0.1)
    assert found["irr_db"] < -35


def test_dead_core_gives_no_figure(tmp_path):
    found, log = run_iq(tmp_path, 1.0, 1.015, bias_ohm="100k")
    assert "i_bias_ma" in found
    assert "irr_db" not in found and "imbalance_db" not in found
    assert "no figure" in log
