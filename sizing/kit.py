"""Kit models and ngspice runs for hand simulations"""

import os
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"

# Locked corners: process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ", "typ"),
    "ss_hot": ("ss", 1.08, 105, "wcs", "wcs"),
    "ss_hot_lowres": ("ss", 1.08, 105, "bcs", "wcs"),
    "ss_cold": ("ss", 1.08, -40, "bcs", "wcs"),
    "ff_cold": ("ff", 1.32, -40, "bcs", "bcs"),
    # crossing corner of fast devices, low supply and high-resistance poly
    "ff_hot_low_wcs": ("ff", 1.08, 105, "wcs", "bcs"),
}


def model_lines(corner):
    process, _, temp, res, cap = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
    ])


def prepare(folder):
    """Make a run folder with the kit's start-up file beside the decks."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Write the file once and rename it, so that a run in parallel never reads half of it
    if not (folder / ".spiceinit").exists():
        staged = folder / f".spiceinit.{os.getpid()}"
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", staged)
        with open(staged, "a") as init:
            init.write("set num_threads=1\n")
        os.replace(staged, folder / ".spiceinit")
    return folder


def run(deck_text, folder, name="run"):
    """Run one deck in batch mode on one thread and return its log."""
    folder = prepare(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    # The kit's start-up file finds the OSDI models through PDK_ROOT, which an empty environment lacks
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=None)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "Error" in log and "simulation(s) aborted" in log:
        raise RuntimeError(f"ngspice failed on {deck}: see {folder / (name + '.log')}")
    return log
