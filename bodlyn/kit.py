"""Kit model headers and ngspice runs."""

import os
import subprocess
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


class SimulationError(RuntimeError):
    pass


def header(process="tt", res="typ", cap="typ", temp=27.0, vdd=1.2):
    models = MODELS / "models"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    # Write one .spiceinit per run folder so that runs never share state.
    folder = Path(folder)
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run"):
    """Run a deck text in folder; return the log. Any ngspice error raises SimulationError.

    There is no time-out here: a run's length depends on the machine's load, so the sign-off
    tool's bench time-out is the only one.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(folder))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lstrip().startswith(("Error", "ERROR", "Fatal")) or "Timestep too small" in line
           or "simulation(s) aborted" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path}: ngspice failed: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log
