"""Runs a small ngspice deck on the kit's models at one corner, for the sizing sweeps."""

import os
import subprocess
import tempfile
from pathlib import Path

CORNERS = {
    "tt": ("tt", "typ", 2.5),
    "slow_cold": ("ss", "wcs", 2.375),
    "fast_hot": ("ff", "bcs", 2.625),
}


def header(corner, temp):
    process, passive, _ = CORNERS[corner]
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{passive}",
                "CAP": f"cap_{passive}", "HBT": f"hbt_{passive}"}
    return "\n".join([f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()] + [f".temp {temp}"])


def run(body, corner="tt", temp=27):
    """The text that ngspice printed for a deck body at a corner and temperature."""
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
        deck = Path(folder, "sweep.sp")
        deck.write_text(f"* sizing sweep\n{header(corner, temp)}\n{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600,
                              env=os.environ | {"SPICE_USERINIT_DIR": folder})
    if done.returncode or "Error" in done.stdout:
        raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return done.stdout


def values(text, prefix):
    """Rows of numbers from lines that start with prefix."""
    return [[float(word) for word in line.split()[1:]] for line in text.split("\n") if line.startswith(prefix)]
