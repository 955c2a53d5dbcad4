"""Locked corners, and plain ngspice runs on them for the sizing tables."""

import os
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sar_adc.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
PROCESS_LIB = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
PASSIVE_LIB = {None: "typ", "wcs": "wcs", "bcs": "bcs"}


def corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


def header(corner):
    pdk = Path(os.environ["PDK_ROOT"])
    passive = PASSIVE_LIB[corner.get("res")]
    return "\n".join([
        f".lib {pdk / MODELS / 'cornerMOSlv.lib'} {PROCESS_LIB[corner['process']]}",
        f".lib {pdk / MODELS / 'cornerRES.lib'} res_{passive}",
        f".lib {pdk / MODELS / 'cornerCAP.lib'} cap_{PASSIVE_LIB[corner.get('cap')]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])


def run(deck, outputs):
    """Runs a deck in a scratch folder with the kit's .spiceinit; returns the named output files' text."""
    pdk = Path(os.environ["PDK_ROOT"])
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(pdk / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
        (Path(folder) / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=600)
        if result.returncode != 0 or "Error" in result.stdout:
            raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        return {name: (Path(folder) / name).read_text() for name in outputs}
