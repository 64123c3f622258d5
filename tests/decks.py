# ----------------------------------------------------------------------------
# decks.py    run a bench deck around a stand-in channel
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

HEADER = """.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.option method=gear reltol=1e-4
"""

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s+=\s+([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$",
                    re.IGNORECASE)


def assemble(bench, standin, edits=(), cell="sabinamp"):
    """The bench deck with the cell replaced by a stand-in from tests/cases, and its
    shared bench files written in, so that edits reach them. The channel with its
    core in Icarus, cell "sabinamp_icarus", is the bench file channel_icarus.inc."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    text = "\n".join([lines[0], HEADER.rstrip(), *expand(lines[1:], standin, cell)]) + "\n"
    for old, new in edits:
        if old not in text:
            raise ValueError(f"edit does not apply: {old!r}")
        text = text.replace(old, new)
    return text


def expand(lines, standin, cell):
    """Lines with the cell's file replaced by the stand-in, the other cells' files
    dropped and the shared bench files written in, at any depth."""
    stand_for = {f".include spice/{cell}.spice"}
    if cell == "sabinamp_icarus":
        stand_for.add(".include benches/channel_icarus.inc")
    deck = []
    for line in lines:
        if line.strip() in stand_for:
            deck.append(f".include {CASES / standin}")
        elif line.startswith(".include spice/"):
            continue
        elif line.startswith(".include benches/"):
            included = (ROOT / line.split()[1]).read_text().splitlines()
            deck.extend(expand(included, standin, cell))
        else:
            deck.append(line)
    return deck


def run(bench, standin, folder, edits=(), cell="sabinamp"):
    """Figures printed as 'name = value', and the whole output."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(assemble(bench, standin, edits, cell))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    return figures_of(output), output


def figures_of(output):
    """Every 'name = value' line of a run's output."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures
