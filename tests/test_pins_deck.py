import subprocess
from pathlib import Path

import pytest

from bodlyn import figures

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests/cases/pins_standin.spice"
INCLUDES = (".include ../ip/mixer.spice\n", ".include ../ip/cmfb.spice\n", ".include ../ip/bias_core.spice\n")


def run_pins(tmp_path, mixer_ma):
    text = (ROOT / "bench/pins.sp").read_text()
    for line in INCLUDES:
        assert line in text
        text = text.replace(line, "")
    for name in ("drive.spice", "drive_probes.spice", "band_control.spice"):
        assert f".include {name}\n" in text
        text = text.replace(f".include {name}\n", f".include {ROOT / 'bench' / name}\n")
    text = text.replace("\n", f"\n.include {STANDIN}\n.param vdd=1.2 mixer_ma={mixer_ma}\n", 1)
    (tmp_path / "pins.sp").write_text(text)
    print(f"running the pin deck on stand-ins drawing {mixer_ma} mA")
    done = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.returncode, figures.figures(done.stdout + done.stderr), done.stdout + done.stderr


def test_pin_capacitances_of_known_stand_ins(tmp_path):
    code, found, log = run_pins(tmp_path, 1.2)
    assert code == 0, log
    expected = {"lo_p_on_ff": 80, "lo_p_off_ff": 60, "lo_n_on_ff": 60, "lo_n_off_ff": 40, "if_ff": 30}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def test_a_dead_mixer_gives_no_figure(tmp_path):
    code, found, log = run_pins(tmp_path, 0.1)
    assert code != 0
    assert not [name for name in found if name.endswith("_ff")], log
