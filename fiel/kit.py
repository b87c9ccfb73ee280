"""The kit and the corners, for runs made outside `signoff` (tables, `make`, exploration).

Sign-off runs get their header from `signoff` itself ($SIGNOFF_HEADER); this module writes the same
lines from the locked limits file so that the project's own runs use the same models and corners.
"""
import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fiel.limits.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise RuntimeError("PDK_ROOT must point at a folder that holds ihp-sg13g2")
    return Path(root)


def corners():
    """The specification's corners, by name, as written in the locked limits file."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner_name, seed=None):
    """Model and parameter lines for one corner, as `signoff` writes them into $SIGNOFF_HEADER."""
    corner = corners()[corner_name]
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    res, cap, hbt = (corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    lines = [
        f"* {corner_name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    if seed is not None:
        lines.insert(1, f".option seed={seed}")
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write the .spiceinit that ngspice needs (kit OSDI models, one thread) into folder."""
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck, folder, timeout_steps=None):
    """Run ngspice in batch mode on deck inside folder; return its log text. Raises on a failed run.

    A run that prints an error, aborts or exits non-zero raises: a check that can't run fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / (Path(deck).stem + ".log")
    done = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} (see {log}): {bad[:2] or done.returncode}")
    return done.stdout
