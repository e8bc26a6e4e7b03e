import subprocess
from pathlib import Path

import pytest

from bodlyn import figures, trim

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests/cases/trim_standin.sp"
TARGET = 3.0e-3


def standin_current(code, scale, temp=27.0, vdd=1.2):
    """The stand-in's vdd_lna current, as its deck writes it."""
    offset = trim.NOMINAL_CODE - code
    return scale * TARGET / 46 * (trim.units(code) + 0.006 * offset * abs(offset)) * (1 + 2e-3 * (temp - 27)) * (1 + 0.2 * (vdd - 1.2))


def run_standin(tmp_path, scale, temp, vdd, drop_temp=False):
    text = STANDIN.read_text().replace("../../bench/", f"{ROOT}/bench/")
    text = text.replace(".param part_scale=1\n", f".param part_scale={scale}\n")
    text = text.replace(".temp -40\n", "" if drop_temp else f".temp {temp}\n").replace(".param vdd=1.08\n", f".param vdd={vdd}\n")
    deck = tmp_path / "standin.sp"
    deck.write_text(text)
    print(f"running the stand-in at scale {scale}, {temp} C, {vdd} V")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not [line for line in log.splitlines() if line.lstrip().lower().startswith("error")], log
    return figures.figures(log), log


@pytest.mark.parametrize("scale, temp, vdd", [
    (46 / 35, -40, 1.08),
    (46 / 35, 85, 1.32),
    (46 / 63, -40, 1.08),
    (46 / 63, 85, 1.32),
    (1.08, 27, 1.2),
    (0.95, -40, 1.32),
])
def test_in_deck_trim_fuses_the_procedure_code_and_returns_to_the_corner(tmp_path, scale, temp, vdd):
    code, _, _ = trim.procedure(lambda code: standin_current(code, scale), TARGET)
    found, log = run_standin(tmp_path, scale, temp, vdd)
    assert found["trim_ok"] == 1, log
    assert found["trim_code"] == code, log
    assert found["standin_code"] == pytest.approx(code, abs=1e-6)
    assert found["trim_temp_c"] == pytest.approx(27, abs=1e-6)
    assert found["corner_temp_c"] == temp
    assert found["run_temp_c"] == pytest.approx(temp, abs=1e-6)
    assert found["run_vdd_v"] == pytest.approx(vdd, abs=1e-9)
    assert found["standin_ma"] == pytest.approx(standin_current(code, scale, temp, vdd) * 1e3, rel=1e-6)


def test_stand_in_cases_step_both_ways(tmp_path):
    high, low = (lambda code, scale=scale: standin_current(code, scale) for scale in (46 / 35, 46 / 63))
    assert trim.procedure(high, TARGET)[0] == trim.pick(high(13), TARGET) - 1
    assert trim.procedure(low, TARGET)[0] == trim.pick(low(13), TARGET) + 1


def test_in_deck_trim_refuses_a_code_outside_the_range(tmp_path):
    found, log = run_standin(tmp_path, 1.6, -40, 1.08)
    assert found["trim_ok"] == 0, log
    assert "outside 0 to 31" in log
    assert found["standin_code"] == pytest.approx(13, abs=1e-6)


def test_in_deck_trim_refuses_a_deck_without_its_temperature(tmp_path):
    found, log = run_standin(tmp_path, 1.0, 27, 1.2, drop_temp=True)
    assert found["trim_ok"] == 0, log
    assert "no .temp" in log
