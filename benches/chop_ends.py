#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chop_ends.py    chopped gain between the full-scale ends, core in Icarus
# ----------------------------------------------------------------------------
# Run by signoff at each corner and sample from the project's root. ngspice
# runs the core's Icarus view once a process, so each full-scale end is its
# own ngspice run of benches/chop_icarus.inc, and this script takes the gain
# between them: both runs raise chop at the same time from their own
# continuous operating point, so the step of the offset when chopping starts
# is common to both and drops out of the difference. The window opens at
# the falling edge of clk period 14, as in benches/chop.sp (12.2 us at
# 1.2 MHz, where the gain's own step of 0.06 to 0.18 % has settled).
#
#   --period SECONDS    clk period, 833.333e-9 (1.2 MHz) by default
#
# Only the figures go to stdout as "name = value"; the decks and logs stay
# in $SIGNOFF_DIR.

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from model import BenchError, simulate

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "chop_icarus.inc"
CORE = ROOT / "build" / "icarus" / "sabinamp_chopcore.vvp"
ENDS = (("low", 12.5), ("high", 38.5))
FIGURES = ["vo_mv", "bridge_mv", "ripple_mv", "split_mv", "drift_uv", "gain_end"]
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def inline(path, cells, seen):
    """The file's lines with project includes inlined, except files whose
    cells the netlist already holds (the difference amplifier is there as
    its extracted layout)."""
    lines = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include "):
            target = line.split()[1]
            if not target.startswith("/"):
                file = ROOT / target
                defined = {name.lower() for name in SUBCKT.findall(file.read_text())}
                if defined and defined <= cells:
                    continue
                if file in seen:
                    raise BenchError(f"{target} is included twice")
                seen.add(file)
                lines.extend(inline(file, cells, seen))
                continue
        lines.append(line)
    return lines


def deck_text(header, netlist, ntc, period):
    cells = {name.lower() for name in SUBCKT.findall(Path(netlist).read_text())}
    body = inline(BODY, cells, set())
    # ngspice lowers the case of a sim_args path, so the core's compiled
    # file is linked into the run folder under a lower-case name
    body = [line.replace("$ROOT/build/icarus/sabinamp_chopcore.vvp", "./chopcore.vvp")
            for line in body]
    if any("$ROOT" in line for line in body if not line.startswith("*")):
        raise BenchError("a $ROOT path other than the core's compiled file")
    return "\n".join([
        f"* chopped channel at the NTC's {ntc} C, core in Icarus",
        f".include {header}",
        f".include {netlist}",
        ".control",
        f"set ntc = {ntc}",
        f"let period = {period!r}",
        "let from_clk = 14",
        ".endc",
        *body,
        ".end",
    ]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--period", type=float, default=833.333e-9)
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if not CORE.is_file():
        raise BenchError(f"{CORE} is missing: run make icarus")
    link = folder / "chopcore.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(CORE)

    ends = {}
    for name, ntc in ENDS:
        ends[name] = simulate(f"end_{name}", folder, deck_text(header, netlist, ntc, args.period),
                              FIGURES)

    low, high = ends["low"], ends["high"]
    slope = (high["vo_mv"] - low["vo_mv"]) / (high["bridge_mv"] - low["bridge_mv"])
    if not slope > 0:
        raise BenchError(f"gain between the ends is {slope:.6g}, not positive")
    report = {
        "bridge_low_mv": low["bridge_mv"],
        "bridge_high_mv": high["bridge_mv"],
        "gain_end_low": low["gain_end"],
        "gain_end_high": high["gain_end"],
        "gain_db": 20 * math.log10(slope),
        "ripple_mv": max(low["ripple_mv"], high["ripple_mv"]),
        "split_mv": max(low["split_mv"], high["split_mv"]),
        "drift_uv": max(low["drift_uv"], high["drift_uv"]),
    }
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"chop_ends bench: {error}", file=sys.stderr)
        sys.exit(1)
